* Ophmix blocks wired as ophmix_core wires them, started awake without the sequencer
*
* Once awake the sequencer's outputs are static (bias on, clamp released), so its two
* level-shifter inputs are held at the logic supply through 1 kohm and the operating point
* is the awake state. Without the sequencer's cells and ref_clk's edges a conversion runs
* about 18 times faster for the same gain; the wake-up, enable pulse, power and power-down
* benches keep the sequencer, because it makes their figures.
.subckt awake_core rf_in lo_p lo_n if_p if_n gain_low vcc vdd gnd
rbias_en vdd bias_en 1k
rready vdd ready 1k

xlsbias bias_en en en_b vcc vdd gnd level_shifter
xlsclamp ready clamp_off clamp_on vcc vdd gnd level_shifter
xlsgain gain_low gl gl_b vcc vdd gnd level_shifter

xbias vcc gnd en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

xlna rf_in out_cb out_ce ib_cb ib_ce en_b gl gl_b vcc gnd lna
xquad out_cb out_ce lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc gnd quad
xif if_p if_n clamp_off vcc gnd if_load
.ends awake_core
