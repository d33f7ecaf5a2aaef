* Ophmix model block: LO waveform at the switch bases
.include circuits/ptat_bias.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}

.param lo_vpp=0.5 f_lo=2G
.csparam lo_start={12/f_lo}
.csparam lo_stop={16/f_lo}

* bias on and clamp released, from the logic level through 1 kohm in place of the sequencer
vbias_en bias_en_src 0 {vlogic}
rbias_en bias_en_src bias_en 1k
vready ready_src 0 {vlogic}
rready ready_src ready 1k
xlsbias bias_en en en_b vcc vdd 0 level_shifter
xlsclamp ready clamp_off clamp_on vcc vdd 0 level_shifter
xbias vcc 0 en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

* LNA outputs idle, each behind its 780 ohm load
rnorton_p vcc in_p 780
rnorton_n vcc in_n 780

xlo lo_p lo_n 0 lo_drive freq={f_lo} vpp={lo_vpp}
xquad in_p in_n lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc 0 quad
xif if_p if_n clamp_off vcc 0 if_load
xnext if_p if_n if_next

.control
save v(xquad.bp) v(xquad.bn)
* four whole LO periods after twelve
tran 1p $&lo_stop $&lo_start 1p
linearize
write quad_lo.raw v(xquad.bp) v(xquad.bn)
.endc
.end
