* Ophmix model block: quad IF output over RF current
.include circuits/ptat_bias.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}

.param lo_vpp=0.5 f_rf=2.02G f_lo=2G
.csparam f_rf={f_rf}

* bias on and clamp released, from the logic level through 1 kohm in place of the sequencer
vbias_en bias_en_src 0 {vlogic}
rbias_en bias_en_src bias_en 1k
vready ready_src 0 {vlogic}
rready ready_src ready 1k
xlsbias bias_en en en_b vcc vdd 0 level_shifter
xlsclamp ready clamp_off clamp_on vcc vdd 0 level_shifter
xbias vcc 0 en en_b pgate pgate ib_cb ib_ce ib_tail ib_lo ptat_bias

* LNA outputs as antiphase Norton currents behind their 780 ohm loads
iin_p drive_p 0 sin(0 10u {f_rf})
iin_n drive_n 0 sin(0 -10u {f_rf})
rnorton_p vcc drive_p 780
rnorton_n vcc drive_n 780
vin_p drive_p in_p 0
vin_n drive_n in_n 0

xlo lo_p lo_n 0 lo_drive freq={f_lo} vpp={lo_vpp}
xquad in_p in_n lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc 0 quad
xif if_p if_n clamp_off vcc 0 if_load
xnext if_p if_n if_next

.control
* current amplitude a side, in amperes
set appendwrite
set index = 0
foreach level 30u 90u 150u
  alter @iin_p[sin] = [ 0 $level $&f_rf ]
  alter @iin_n[sin] = [ 0 -$level $&f_rf ]
  tran 2p 80n 25n 10p
  linearize v(if_p) v(if_n) i(vin_p) i(vin_n)
  write quad_large.raw v(if_p) v(if_n) i(vin_p) i(vin_n)
  echo "quad_large $index $level"
  destroy all
  let next = $index + 1
  set index = $&next
end
.endc
.end
