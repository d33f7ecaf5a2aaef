* Ophmix conversion gain, RF 2.02 GHz, LO 2 GHz, started awake
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/awake_core.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
.param gain_mode=0

* LO swing at the pins, differential peak to peak; the rows sweep it over its range
.param lo_vpp=0.5

* -40 dBm available at 2.02 GHz
vrf src 0 sin(0 6.32m 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp={lo_vpp}
xnext if_p if_n if_next

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

.control
save v(if_p) v(if_n) v(rf_in)

* The LO start settles within 20 ns (0.005 dB), and the reader takes the two whole IF
* periods after it and prints both, so a run that had not settled would show.
tran 2p 120n 0 10p
write conversion.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
