* Ophmix model block: quad input impedance, current transfer, pair transfer, IF load and noise
.include circuits/ptat_bias.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/board.sp

* RF at the IF above the LO; the sweeps run to the seventh LO harmonic
.param f_rf=2.02G f_lo=2G
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam f_top={f_rf + 6*f_lo}

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}

* bias on and clamp released, from the logic level through 1 kohm in place of the sequencer
vbias_en bias_en_src 0 {vlogic}
rbias_en bias_en_src bias_en 1k
vready ready_src 0 {vlogic}
rready ready_src ready 1k
xlsbias bias_en en en_b vcc vdd 0 level_shifter
xlsclamp ready clamp_off clamp_on vcc vdd 0 level_shifter
xbias vcc 0 en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

* LNA outputs as Norton sources with a noiseless 780 ohm, since the LNA's own noise
* is charged in the LNA block. The 0 V sources read the current into the quad.
iin_p 0 drive_p dc 0 ac 0.5
iin_n 0 drive_n dc 0 ac 0.5 180
rnorton_p vcc drive_p 780 noisy=0
rnorton_n vcc drive_n 780 noisy=0
vin_p drive_p in_p 0
vin_n drive_n in_n 0

* LO static: the pulse sources sit at their first level, and the bases see only DC
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5

xquad in_p in_n lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc 0 quad

* collector currents read between the quad and the IF load
vcol_p if_p if_p_load 0
vcol_n if_n if_n_load 0
hcol_p sense_p 0 vcol_p 1
hcol_n sense_n 0 vcol_n 1
xif if_p_load if_n_load clamp_off vcc 0 if_load
xnext if_p_load if_n_load if_next

* IF impedance probe, off until used
iif_p 0 if_p_load dc 0 ac 0
iif_n 0 if_n_load dc 0 ac 0

* pair drives: base steering current and emitter imbalance, both off at rest
isteer xquad.bn xquad.bp dc 0
iimbalance xquad.en xquad.ep dc 0

.control
* IF noise at the crossover, where a static LO leaves all four switches on
op
noise v(if_p_load, if_n_load) iin_p lin 1 20meg 20meg 1
setplot noise1
let s_total = onoise_spectrum^2
let s_switch = onoise_q.xquad.xq1.qnpn13g2^2 + onoise_q.xquad.xq2.qnpn13g2^2 + onoise_q.xquad.xq3.qnpn13g2^2 + onoise_q.xquad.xq4.qnpn13g2^2
let total = s_total
let switch = s_switch
echo "quad_if_noise $&total $&switch"

* the same over IF frequency, for the flicker corner
destroy all
noise v(if_p_load, if_n_load) iin_p dec 4 1k 200meg 1
setplot noise1
let s_total = onoise_spectrum^2
let s_switch = onoise_q.xquad.xq1.qnpn13g2^2 + onoise_q.xquad.xq2.qnpn13g2^2 + onoise_q.xquad.xq3.qnpn13g2^2 + onoise_q.xquad.xq4.qnpn13g2^2
let index = 0
while index < length(s_total)
  let f_now = real(frequency[index])
  let total = s_total[index]
  let switch = s_switch[index]
  echo "quad_if_spectrum $&f_now $&total $&switch"
  let index = index + 1
end

* pair transfer: steer the bases with the two pairs' currents 40 uA apart
destroy all
alter iimbalance dc = 20u
dc isteer -60u 60u 4u
let steer = v(xquad.bp) - v(xquad.bn)
let split = i(vcol_n) - i(vcol_p)
let index = 0
let count = length(steer)
while index < count
  let v_now = steer[index]
  let i_now = split[index]
  echo "quad_dc $&v_now $&i_now"
  let index = index + 1
end

* fully switched: q1 and q4 on
alter iimbalance dc = 0
alter isteer dc = 60u
op
let v_steer = v(xquad.bp) - v(xquad.bn)
echo "quad_switched_v $&v_steer"

* each pair's tail reaches one IF side alone, so the collector currents are alpha times the tails
let tail_p = -i(vcol_p)
let tail_n = -i(vcol_n)
echo "quad_tails $&tail_p $&tail_n"
ac lin 4 $&f_rf $&f_top
let i_in = i(vin_p) - i(vin_n)
let i_out = i(vcol_n) - i(vcol_p)
let alpha = i_out/i_in
let z_in = (v(in_p) - v(in_n))/i_in
let index = 0
while index < 4
  let f_now = real(frequency[index])
  let alpha_re = real(alpha[index])
  let alpha_im = imag(alpha[index])
  let z_re = real(z_in[index])
  let z_im = imag(z_in[index])
  echo "quad_ac $&index $&f_now $&alpha_re $&alpha_im $&z_re $&z_im"
  let index = index + 1
end

* RF noise at the collectors with the quad switched, switches excluded
destroy all
noise v(sense_n, sense_p) iin_p lin 4 $&f_rf $&f_top 1
setplot noise1
let s_total = onoise_spectrum^2
let s_switch = onoise_q.xquad.xq1.qnpn13g2^2 + onoise_q.xquad.xq2.qnpn13g2^2 + onoise_q.xquad.xq3.qnpn13g2^2 + onoise_q.xquad.xq4.qnpn13g2^2
let index = 0
while index < 4
  let total = s_total[index]
  let switch = s_switch[index]
  echo "quad_rf_noise $&index $&total $&switch"
  let index = index + 1
end

* IF load impedance at 20 MHz and at the LO, differential, with the quad switched
destroy all
alter @iin_p[acmag] = 0
alter @iin_n[acmag] = 0
alter @iif_p[acmag] = 0.5
alter @iif_n[acmag] = 0.5
alter @iif_n[acphase] = 180
ac lin 1 20meg 20meg
let z_if = v(if_p_load) - v(if_n_load)
let z_re = real(z_if)
let z_im = imag(z_if)
echo "if_z $&z_re $&z_im"
ac lin 1 $&f_lo $&f_lo
let z_lo = abs(v(if_p_load) - v(if_n_load))
echo "if_z_lo $&z_lo"
ac dec 4 1k 200meg
let z_if = v(if_p_load) - v(if_n_load)
let index = 0
while index < length(z_if)
  let f_now = real(frequency[index])
  let z_re = real(z_if[index])
  let z_im = imag(z_if[index])
  echo "if_z_spectrum $&f_now $&z_re $&z_im"
  let index = index + 1
end
.endc
.end
