* Ophmix LO leakage to the RF port, no RF, LO 2 GHz, started awake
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

.param lo_vpp=0.5

vrf src 0 0
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp={lo_vpp}
xnext if_p if_n if_next

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n gain_low vcc vdd 0 awake_core

.control
save v(port)
tran 1p 20n 0 2p

* The port sits between the 50 ohm source and the DC block, so the power into the source
* is the port voltage's over 50 ohm. The window holds 20, 40 and 60 whole periods of the
* LO's first three harmonics.
linearize v(port)
let first = 10n/1p
let last = 20n/1p - 1
let window = v(port)[first,last]
let moment = time[first,last]
let worst = -1000
foreach harmonic 1 2 3
  let in_phase = mean(window*cos(2*pi*$harmonic*2e9*moment))
  let quadrature = mean(window*sin(2*pi*$harmonic*2e9*moment))
  let amplitude = 2*sqrt(in_phase^2 + quadrature^2)
  let level = 10*log10(amplitude^2/(2*50)/1e-3)
  set name = harmonic$harmonic
  echo "{$name}_dbm = $&level"
  if level gt worst
    let worst = level
  end
end
echo "worst_dbm = $&worst"
.endc
.end
