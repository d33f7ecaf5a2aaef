* Ophmix model block: LNA output current over RF amplitude
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/level_shifter.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
.param gain_mode=0

.param f_rf=2.02G
.csparam f_rf={f_rf}
.csparam lna_stop={3n + 4.5/f_rf}

vrf src 0 sin(0 1m {f_rf})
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

* outputs into an RF short, as the quad's low emitter impedance would take them
cshort_cb out_cb short_cb 1u
vshort_cb short_cb 0 0
cshort_ce out_ce short_ce 1u
vshort_ce short_ce 0 0

.control
* source amplitudes in volts; the available power is amplitude^2/400 W
set appendwrite
set index = 0
foreach level 4m 12m 20m
  alter @vrf[sin] = [ 0 $level $&f_rf ]
  tran 0.5p $&lna_stop 3n 2p
  linearize i(vshort_cb) i(vshort_ce) v(rf_in)
  write lna_large.raw i(vshort_cb) i(vshort_ce) v(rf_in)
  echo "lna_large $index $level"
  destroy all
  let next = $index + 1
  set index = $&next
end
.endc
.end
