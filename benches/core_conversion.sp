* Ophmix conversion gain of the assembled macro, RF 2.02 GHz, LO 2 GHz, enable held high
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include build/rtl/wake_sequencer.sp
.include circuits/ophmix_core.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
.param gain_mode=0

* -40 dBm available at 2.02 GHz
vrf src 0 sin(0 6.32m 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_stage
xclk ref_clk 0 ref_clock vlogic={vlogic}

* Enable is high from the operating point, so the bias is awake at once and only the
* clamp waits for the sequencer. The operating point leaves ready low and the counter
* at its start, and with a count of 2 the clamp is released about 60 ns into the run.
ven enable 0 {vlogic}
vrst rst_n 0 {vlogic}
vc0 count0 0 0
vc1 count1 0 {vlogic}
vc2 count2 0 0
vc3 count3 0 0

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd 0 ophmix_core

.control
save v(if_p) v(if_n) v(rf_in) v(ready)

* The reader takes the two whole IF periods from 70 ns, some ten IF time constants after
* the release, and prints both, so a clamp released late or a gain still settling would show.
tran 2p 170n 0 10p
meas tran ready_at when v(ready)=0.6 rise=1
meas tran ready_end_v find v(ready) at=169n
let release_ns = ready_at*1e9
print release_ns
write conversion.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
