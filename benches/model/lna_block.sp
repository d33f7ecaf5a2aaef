* Ophmix model block: LNA short-circuit transadmittance, output impedance and noise
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/level_shifter.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
.param gain_mode=0

* RF at the IF above the LO; the sweeps run to the seventh LO harmonic
.param f_rf=2.02G f_lo=2G
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam f_top={f_rf + 6*f_lo}

vrf src 0 dc 0 ac 1
xrf src port rf_in 0 rf_board

* bias on, from the logic level through 1 kohm in place of the sequencer
vbias_en bias_en_src 0 {vlogic}
rbias_en bias_en_src bias_en 1k
xlsbias bias_en en en_b vcc vdd 0 level_shifter
xbias vcc 0 en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}
xlsgain gain_low gl gl_b vcc vdd 0 level_shifter
xlna rf_in out_cb out_ce ib_cb ib_ce en_b gl gl_b vcc 0 lna

* Outputs into an RF short: 1 uF to 0 V sources that read the current, and noiseless
* current-to-voltage senses for .noise.
cshort_cb out_cb short_cb 1u
vshort_cb short_cb 0 0
cshort_ce out_ce short_ce 1u
vshort_ce short_ce 0 0
hsense_cb sense_cb 0 vshort_cb 1
hsense_ce sense_ce 0 vshort_ce 1

* output impedance probes, off for the transadmittance
iprobe_cb 0 out_cb dc 0 ac 0
iprobe_ce 0 out_ce dc 0 ac 0

.control
op

* RF and the odd LO harmonics plus the IF
ac lin 4 $&f_rf $&f_top
let pin = v(rf_in)
let y_cb = -i(vshort_cb)/pin
let y_ce = -i(vshort_ce)/pin
let index = 0
while index < 4
  let f_now = real(frequency[index])
  let y_cb_re = real(y_cb[index])
  let y_cb_im = imag(y_cb[index])
  let y_ce_re = real(y_ce[index])
  let y_ce_im = imag(y_ce[index])
  echo "lna_y $&index $&f_now $&y_cb_re $&y_cb_im $&y_ce_re $&y_ce_im"
  let index = index + 1
end

* output impedance of each side, with the short lifted and the RF source quiet
alter cshort_cb = 1e-18
alter cshort_ce = 1e-18
alter @vrf[acmag] = 0
alter @iprobe_cb[acmag] = 1
ac lin 4 $&f_rf $&f_top
let z_cb = v(out_cb)
alter @iprobe_cb[acmag] = 0
alter @iprobe_ce[acmag] = 1
ac lin 4 $&f_rf $&f_top
let z_ce = v(out_ce)
let index = 0
while index < 4
  let z_cb_re = real(ac2.z_cb[index])
  let z_cb_im = imag(ac2.z_cb[index])
  let z_ce_re = real(z_ce[index])
  let z_ce_im = imag(z_ce[index])
  echo "lna_z $&index $&z_cb_re $&z_cb_im $&z_ce_re $&z_ce_im"
  let index = index + 1
end

* differential short-circuit current noise, total and from the source alone
alter @iprobe_ce[acmag] = 0
alter cshort_cb = 1u
alter cshort_ce = 1u
alter @vrf[acmag] = 1
destroy all
noise v(sense_cb, sense_ce) vrf lin 4 $&f_rf $&f_top 1
setplot noise1
let s_total = onoise_spectrum^2
let s_source = onoise_r.xrf.rsrc^2
let index = 0
while index < 4
  let total = s_total[index]
  let source = s_source[index]
  echo "lna_noise $&index $&total $&source"
  let index = index + 1
end
.endc
.end
