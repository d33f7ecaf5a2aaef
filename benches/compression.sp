* Ophmix input compression, RF 2.02 GHz stepped in level, LO 2 GHz, started awake
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/awake_core.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}

* available power at the 50 ohm source, set by the control loop below
.param pin_dbm=-40
.param rf_amplitude={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

vrf src 0 sin(0 {rf_amplitude} 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next

xcore rf_in lo_p lo_n if_p if_n vcc vdd 0 awake_core

.control
save v(if_p) v(if_n) v(rf_in) v(src)
set appendwrite

* Each level starts again from the awake operating point, and ophmix.compression reads
* one IF period from 20 ns in each, the first level small-signal. At -22 dBm the periods
* from 20 and 70 ns agree within 0.01 dB at tt. Levels 3 dB apart straddle every corner's
* compression point, and the reader's interpolation is exact for a cubic.
foreach level -40 -25 -22 -19 -16
  alterparam pin_dbm = $level
  reset
  tran 2p 70n 0 10p
  write compression.raw v(if_p) v(if_n) v(rf_in) v(src)
end
.endc
.end
