* Ophmix gain-mode change while awake, RF 1.02 GHz, LO 1 GHz, started awake
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/awake_core.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}

vrf src 0 sin(0 6.32m 1.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=1e9 vpp=0.5
xnext if_p if_n if_next

* gain_low up at 20 ns and down at 270 ns, 100 ps edges through 50 ohm
vgain gain_src 0 pwl(0 0 20n 0 20.1n {vlogic} 270n {vlogic} 270.1n 0)
rgain gain_src gain_low 50

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

.control
save v(if_p) v(if_n) v(rf_in)

* Each change has 250 ns, so the reader can place a settling time at the 200 ns limit and
* still confirm it over one more IF period.
tran 2p 520n 0 20p
write mode_change.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
