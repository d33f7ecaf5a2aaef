* Ophmix blocking: a -50 dBm wanted at 2.02 GHz beside a blocker at 2.12 GHz stepped in level, both gain modes, started awake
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

* available power of each tone at the 50 ohm source
.param wanted_dbm=-50
.param blocker_dbm=-60
.param wanted_amplitude={sqrt(8*50*1e-3*pwr(10, wanted_dbm/10))}
.param blocker_amplitude={sqrt(8*50*1e-3*pwr(10, blocker_dbm/10))}

* both tones in series behind the board's one 50 ohm source resistor
vwanted src tone_mid sin(0 {wanted_amplitude} 2.02G)
vblocker tone_mid 0 sin(0 {blocker_amplitude} 2.12G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

.control
save v(if_p) v(if_n) v(rf_in) v(src)
set appendwrite

* Each level starts again from the awake operating point, and ophmix.blocking reads one
* IF period from 20 ns, which holds whole periods of both tones. -60 dBm is the
* reference, a blocker too small to move anything.
foreach level -60 -35 -30 -25 -20 -15
  alterparam gain_mode = 0
  alterparam blocker_dbm = $level
  reset
  tran 2p 70n 0 10p
  write blocking.raw v(if_p) v(if_n) v(rf_in) v(src)
end
foreach level -60 -25 -20 -15 -10 -5
  alterparam gain_mode = 1
  alterparam blocker_dbm = $level
  reset
  tran 2p 70n 0 10p
  write blocking.raw v(if_p) v(if_n) v(rf_in) v(src)
end
.endc
.end
