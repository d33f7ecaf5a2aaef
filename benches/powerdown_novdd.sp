* Ophmix analog supply current with the logic supply absent, vcc ramped up
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include build/rtl/wake_sequencer.sp
.include circuits/ophmix_core.sp
.include benches/board.sp

* vcc rises over 200 ns from ground, so a level shifter that settles by mismatch as its
* supply comes up would show; every logic pin sits at the absent logic supply's 0 V
vsupply vcc 0 pwl(0 0 200n {vdd})
vlogic vdd 0 0
vrf src 0 0
xrf src port rf_in 0 rf_board
* LO source off, its 50 ohm a side left on the pins
rlop lo_p 0 50
rlon lo_n 0 50
xnext if_p if_n if_next

xcore rf_in lo_p lo_n if_p if_n 0 0 0 0 0 0 0 0 ready vcc vdd 0 ophmix_core

.control
save i(vsupply) v(xcore.en) v(xcore.clamp_off)
tran 10p 500n 0 5n
meas tran i_novdd avg i(vsupply) from=300n to=500n
meas tran en_novdd find v(xcore.en) at=500n
meas tran clamp_novdd find v(xcore.clamp_off) at=500n
let novdd_ua = -i_novdd*1e6
echo "novdd_current_ua = $&novdd_ua"
echo "novdd_bias_en_v = $&en_novdd"
echo "novdd_clamp_off_v = $&clamp_novdd"
.endc
.end
