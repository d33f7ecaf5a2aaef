* Ophmix input compression in both gain modes, RF 2.02 GHz stepped in level, LO 2 GHz, started awake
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

* available power at the 50 ohm source, set by the control loop below
.param pin_dbm=-40
.param rf_amplitude={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

vrf src 0 sin(0 {rf_amplitude} 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

* A copy of the quad's input capacitor on its own, so that the reader can turn the voltage
* across each input capacitor into the pair's RF current at this corner.
vcopy copy 0 sin(0 0.1 2.02G)
xcopy copy 0 cap_cmim w=58u l=58u

.control
save v(if_p) v(if_n) v(rf_in) v(src) v(xcore.out_cb) v(xcore.out_ce) v(xcore.xquad.ep) v(xcore.xquad.en) v(xrf.choke_mid) i(vcopy)
set appendwrite

* Each level starts again from the awake operating point, and ophmix.compression reads
* one IF period from 20 ns in each, the first level of each mode small-signal. At -22 dBm
* the periods from 20 and 70 ns agree within 0.01 dB at tt. Levels 3 dB apart straddle
* every corner's compression point, and the reader's interpolation is exact for a cubic.
foreach level -40 -24 -21 -18 -15
  alterparam gain_mode = 0
  alterparam pin_dbm = $level
  reset
  tran 2p 70n 0 10p
  write compression.raw v(if_p) v(if_n) v(rf_in) v(src) v(xcore.out_cb) v(xcore.out_ce) v(xcore.xquad.ep) v(xcore.xquad.en) v(xrf.choke_mid) i(vcopy)
end

* low gain, to about -9 dBm
foreach level -40 -15 -12 -9
  alterparam gain_mode = 1
  alterparam pin_dbm = $level
  reset
  tran 2p 70n 0 10p
  write compression.raw v(if_p) v(if_n) v(rf_in) v(src) v(xcore.out_cb) v(xcore.out_ce) v(xcore.xquad.ep) v(xcore.xquad.en) v(xrf.choke_mid) i(vcopy)
end
.endc
.end
