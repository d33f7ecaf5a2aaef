* Ophmix power-down current, reference clock running, LO and RF off
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include build/rtl/wake_sequencer.sp
.include circuits/ophmix_core.sp
.include benches/board.sp

* asleep with both supplies up
vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
vrf src 0 0
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0
xnext if_p if_n if_next
xclk ref_clk 0 ref_clock vlogic={vlogic}
ven enable 0 0
vrst rst_n 0 {vlogic}
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0
xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 ready vcc vdd 0 ophmix_core

* Logic supply absent, analog supply ramped up in 200 ns. The ramp starts at 0.1 V, because
* with every node of this copy at 0 V the operating point of the two copies together does
* not converge at tt. At -40 C it still does not converge.
vsupply2 vcc2 0 pwl(0 0.1 200n {vdd})
vlogic2 vdd2 0 0
vrf2 src2 0 0
xrf2 src2 port2 rf_in2 0 rf_board
xlo2 lo_p2 lo_n2 0 lo_drive freq=2e9 vpp=0
xnext2 if_p2 if_n2 if_next
xcore2 rf_in2 lo_p2 lo_n2 if_p2 if_n2 0 0 0 0 0 0 0 ready2 vcc2 vdd2 0 ophmix_core

.control
save i(vsupply) i(vlogic) i(vsupply2) v(xcore2.en) v(xcore2.clamp_off)
tran 10p 500n 0 20p
* ten reference cycles once settled
meas tran i_analog avg i(vsupply) from=300n to=500n
meas tran i_logic avg i(vlogic) from=300n to=500n
meas tran i_novdd avg i(vsupply2) from=300n to=500n
meas tran en_novdd find v(xcore2.en) at=500n
meas tran clamp_novdd find v(xcore2.clamp_off) at=500n
let current = -(i_analog + i_logic)*1e6
let analog_ua = -i_analog*1e6
let logic_ua = -i_logic*1e6
let novdd_ua = -i_novdd*1e6
echo "current_ua = $&current"
echo "analog_current_ua = $&analog_ua"
echo "logic_current_ua = $&logic_ua"
echo "novdd_current_ua = $&novdd_ua"
echo "novdd_bias_en_v = $&en_novdd"
echo "novdd_clamp_off_v = $&clamp_novdd"
.endc
.end
