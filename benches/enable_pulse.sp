* Ophmix enable pulse: awake, 8 ns low on enable, gain regained, RF 1.02 GHz, LO 1 GHz, count 5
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
xnext if_p if_n if_next
xclk ref_clk 0 ref_clock vlogic={vlogic}

* Wake at 22 ns as in the wakeup bench, so the gain has settled by 184 ns at every corner.
* enable is low from 194 to 202 ns and returns 2 ns after the 200 ns clock edge, the
* wakeup bench's phase, so the second wake reads like the first.
ven en 0 pwl(0 0 21.985n 0 22.015n {vlogic} 193.985n {vlogic} 194.015n 0 201.985n 0 202.015n {vlogic})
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
save v(if_p) v(if_n) v(rf_in) v(ready) v(xcore.clamp_off)

* The record runs 250 ns past the return, so the gain reader can place a wake-up at the
* 200 ns limit and still confirm it over one more IF period. Anything later fails the read.
* The LO is at 1 GHz, so a 20 ps step limit still gives 50 points a period: against 10 ps
* it read the same recovery (159 ns at ss_cold) and a final gain within 0.01 dB.
tran 2p 452n 0 20p

* ready high when the pulse starts, below half the logic supply within it
let ready_half = @vlogic[dc]/2
meas tran ready_at_fall find v(ready) at=194n
meas tran ready_least min v(ready) from=194n to=202n
let ready_fell = (ready_at_fall gt ready_half) and (ready_least lt ready_half)

* The clamp counts as closed once its gate is below a tenth of vcc. Its PMOS then has more
* than 1.1 V of Vsg from the IF common mode (about vcc - 0.2 V), far above threshold. It must
* also have been released, with the gate within 0.1 V of vcc, when the pulse starts.
let clamp_closed_level = @vsupply[dc]/10
let clamp_open_level = @vsupply[dc] - 0.1
meas tran clamp_at_fall find v(xcore.clamp_off) at=194n
meas tran clamp_least min v(xcore.clamp_off) from=194n to=202n
let clamp_closed = (clamp_at_fall gt clamp_open_level) and (clamp_least lt clamp_closed_level)

echo "ready_fell = $&ready_fell"
echo "clamp_closed = $&clamp_closed"
write enable_pulse.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
