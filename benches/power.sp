* Ophmix power from both supplies, awake, LO and reference clock running, in both gain modes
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

vrf src 0 sin(0 6.32m 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next
xclk ref_clk 0 ref_clock vlogic={vlogic}

* awake from the operating point with enable high; the clamp is released near 120.5 ns
ven en 0 dc {vlogic}
ren en enable 50
vrst rst_n 0 {vlogic}
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0

* high gain, then low gain from 241 ns, 100 ps edge through 50 ohm
vgain gain_src 0 pwl(0 0 241n 0 241.1n {vlogic})
rgain gain_src gain_low 50

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd 0 ophmix_core

.control
save i(vsupply) i(vlogic) v(vcc) v(vdd)
tran 5p 340n 0 500p
let p_total = -(v(vcc)*i(vsupply) + v(vdd)*i(vlogic))
* two whole IF cycles after the clamp release
meas tran p_avg avg p_total from=140n to=240n
meas tran i_analog avg i(vsupply) from=140n to=240n
meas tran i_logic avg i(vlogic) from=140n to=240n
let power = p_avg*1e3
let analog_ma = -i_analog*1e3
let logic_ua = -i_logic*1e6
echo "power_mw = $&power"
echo "analog_current_ma = $&analog_ma"
echo "logic_current_ua = $&logic_ua"

* one whole IF cycle in low gain, 50 ns after the change
meas tran p_avg_low avg p_total from=290n to=340n
meas tran i_analog_low avg i(vsupply) from=290n to=340n
let power_low = p_avg_low*1e3
let analog_low_ma = -i_analog_low*1e3
echo "power_low_mw = $&power_low"
echo "analog_current_low_ma = $&analog_low_ma"
.endc
.end
