* Ophmix wake-up of the assembled macro: enable to settled gain, RF 1.02 GHz, LO 1 GHz, count 5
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

vrf src 0 sin(0 6.32m 1.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=1e9 vpp=0.5
xnext if_p if_n if_stage
xclk ref_clk 0 ref_clock vlogic={vlogic}

* enable 2 ns after the rising edge at 20 ns
ven en 0 pulse(0 {vlogic} 21.985n 30p 30p 1 2)
ren en enable 50
vrst rst_n 0 {vlogic}
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd 0 ophmix_core

.control
save v(if_p) v(if_n) v(rf_in) v(ready)

* The record ends 250 ns after enable, so the gain reader can place a wake-up at the
* 200 ns limit and still confirm it over one more IF period. From 235 ns on, every end
* read the same wake-up time at the four corners as the 475 ns record did.
* The LO is at 1 GHz here, so a 20 ps step limit still gives 50 points a period: against
* 10 ps it read the same wake-up time at every corner and a final gain within 0.01 dB.
tran 2p 272n 0 20p
meas tran ready_ns when v(ready)=0.6 rise=1
let ready_after_enable = (ready_ns - 22e-9)*1e9
echo "ready_after_enable_ns = $&ready_after_enable"
write wakeup.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
