* Ophmix power-down current, reference clock running, LO and RF off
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

vrf src 0 0
xrf src port rf_in 0 rf_board
* LO source off, its 50 ohm a side left on the pins
rlop lo_p 0 50
rlon lo_n 0 50
xnext if_p if_n if_next
xclk ref_clk 0 ref_clock vlogic={vlogic}

* asleep, count 5
ven enable 0 0
vrst rst_n 0 {vlogic}
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0

* gain_low rises at 500 ns, asleep all the while
vgain gain_src 0 pwl(0 0 500n 0 500.1n {vlogic})
rgain gain_src gain_low 50

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd 0 ophmix_core

.control
save i(vsupply) i(vlogic)
tran 10p 800n 0 5n

* ten reference cycles once settled
meas tran i_analog avg i(vsupply) from=300n to=500n
meas tran i_logic avg i(vlogic) from=300n to=500n
let current = -(i_analog + i_logic)*1e6
let analog_ua = -i_analog*1e6
let logic_ua = -i_logic*1e6
echo "current_ua = $&current"
echo "analog_current_ua = $&analog_ua"
echo "logic_current_ua = $&logic_ua"

* the same ten cycles with gain_low high
meas tran i_analog_low avg i(vsupply) from=600n to=800n
meas tran i_logic_low avg i(vlogic) from=600n to=800n
let current_low = -(i_analog_low + i_logic_low)*1e6
echo "current_gain_low_ua = $&current_low"
.endc
.end
