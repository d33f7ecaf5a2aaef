* Ophmix two-tone intermodulation, RF 2.02 and 2.025 GHz, LO 2 GHz, started awake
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

* available power of each tone at the 50 ohm source; -35 dBm is the level read in sign-off
.param pin_dbm=-35
.param tone_dbm={pin_dbm}
.param tone_amplitude={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}

* A second level, where a row asks for the third-order slope; 0 leaves it out
.param check_dbm=0
.csparam check_dbm={check_dbm}

* both tones in series behind the board's one 50 ohm source resistor
vtone_low src tone_mid sin(0 {tone_amplitude} 2.02G)
vtone_high tone_mid 0 sin(0 {tone_amplitude} 2.025G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

.control
save v(if_p) v(if_n) v(src)

* The IF tones at 15, 20, 25 and 30 MHz all repeat every 200 ns. scripts/two_tone.py reads
* one such window from 20 ns, once the LO start has settled.
tran 2p 220n 0 10p
write two_tone.raw v(if_p) v(if_n) v(src)

if check_dbm < 0
  set appendwrite
  alterparam pin_dbm = $&check_dbm
  reset
  tran 2p 220n 0 10p
  write two_tone.raw v(if_p) v(if_n) v(src)
end
.endc
.end
