* Ophmix analog top, included by the benches
.subckt ophmix_core rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd gnd

* logic and its crossing to 1.5 V
xseq ref_clk enable rst_n count0 count1 count2 count3 bias_en ready vdd gnd wake_sequencer
xlsbias bias_en en en_b vcc vdd gnd level_shifter
xlsclamp ready clamp_off clamp_on vcc vdd gnd level_shifter
xlsgain gain_low gl gl_b vcc vdd gnd level_shifter

* bias, loop closed at the mirror gate
xbias vcc gnd en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

* signal path
xlna rf_in out_cb out_ce ib_cb ib_ce en_b gl gl_b vcc gnd lna
xquad out_cb out_ce lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc gnd quad
xif if_p if_n clamp_off vcc gnd if_load
.ends ophmix_core
