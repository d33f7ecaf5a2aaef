* Ophmix IF offset and LO feedthrough, awake with the clamp released, LO 2 GHz, no RF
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
save v(if_p) v(if_n) v(xcore.clamp_off) v(vcc)
tran 2p 40n 0 10p
set tran_plot = $curplot

* LO start settled by 20 ns (IF pole near 80 MHz); forty whole LO periods after it
let if_difference = v(if_p) - v(if_n)
meas tran offset_v avg if_difference from=20n to=40n
meas tran if_common_v avg v(if_p) from=20n to=40n
meas tran clamp_off_end_v find v(xcore.clamp_off) at=40n
meas tran vcc_v find v(vcc) at=40n
let offset_mv = offset_v*1e3
let drop_mv = (vcc_v - if_common_v)*1e3
let clamp_v = clamp_off_end_v
let running = (drop_mv gt 100) and (clamp_v gt vcc_v - 0.1)

* 2 GHz amplitude of the IF difference, on a uniform grid over the same window
linearize v(if_p) v(if_n)
let first = 20n/2p
let last = 40n/2p - 1
let difference = v(if_p) - v(if_n)
let window = difference[first,last]
let moment = time[first,last]
let in_phase = mean(window*cos(2*pi*2e9*moment))
let quadrature = mean(window*sin(2*pi*2e9*moment))
let feedthrough = 2*sqrt(in_phase^2 + quadrature^2)
let feedthrough_mv = feedthrough*1e3
let feedthrough_dbv = 20*log10(feedthrough)
let offset_mv = {$tran_plot}.offset_mv
let drop_mv = {$tran_plot}.drop_mv
let clamp_v = {$tran_plot}.clamp_v
let running = {$tran_plot}.running

* A sleeping quad or a closed clamp also reads a small offset, so no figure is printed then.
echo "if_common_drop_mv = $&drop_mv"
echo "clamp_off_v = $&clamp_v"
if running
  echo "offset_mv = $&offset_mv"
  echo "lo_feedthrough_mv = $&feedthrough_mv"
  echo "lo_feedthrough_dbv = $&feedthrough_dbv"
else
  echo "offset not measured: the quad is not biased or the clamp is not released"
end
.endc
.end
