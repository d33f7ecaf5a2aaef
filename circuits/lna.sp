* Ophmix noise-cancelling balun LNA
.subckt lna rf_in out_cb out_ce ib_cb ib_ce en_b gl gl_b vcc gnd

* common-base input, gm = 1/50 ohm sets the match
* Ten unit devices, because the kit draws area mismatch once per instance
xqcb1 out_cb bcb rf_in gnd npn13G2 Nx=1             $ 52 uA a unit, the replica's density; ten give 0.52 mA
xqcb2 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb3 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb4 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb5 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb6 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb7 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb8 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb9 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xqcb10 out_cb bcb rf_in gnd npn13G2 Nx=1 $ as xqcb1
xrlcb vcc out_cb gnd rppd w=2u l=5.8u b=0     $ 780 ohm: 0.4 V drop at 0.52 mA, equal to the CE load
xcdcb bcb gnd cap_cmim w=26u l=26u                $ 1 pF: 230 ohm at 0.7 GHz, divided by beta at the emitter; charges within the wake-up
xrbcb cb_feed bcb gnd rppd w=1u l=1.8u b=0        $ 500 ohm: isolates the replica, drop matched in the replica

* CB bias replica, three units against the CB's ten
xqrcb1 cb_feed nrcb gnd gnd npn13G2 Nx=1              $ 52 uA each: with the CB's ten, the ratio spreads by 6.6 %
xqrcb2 cb_feed nrcb gnd gnd npn13G2 Nx=1 $ as xqrcb1
xqrcb3 cb_feed nrcb gnd gnd npn13G2 Nx=1 $ as xqrcb1
xrrcb cb_feed nrcb gnd rppd w=1u l=6.3u b=0       $ 1.67 kohm: 10/3 x the CB base resistor, same IR drop

* common-emitter cancelling stage, gm_CE = gm_CB
xqce1 out_ce bce gnd gnd npn13G2 Nx=6            $ five Nx 6 in parallel: rb + re near 5 ohm
xqce2 out_ce bce gnd gnd npn13G2 Nx=6            $ repeated instance: each draws its own mismatch
xqce3 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xqce4 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xqce5 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xrlce vcc out_ce gnd rppd w=2u l=5.8u b=0     $ equal to the CB load, so the output currents match
xccce rf_in bce cap_cmim w=40u l=40u              $ 2.4 pF coupling: under 35 ohm at 2 GHz
xrbce ce_feed bce gnd rppd w=1u l=19u b=0         $ 5 kohm: its noise current sees about 50 ohm, F-1 near 0.035

* CE bias replica, four units against the CE's thirty emitters
xqrce1 ce_feed nrce gnd gnd npn13G2 Nx=1              $ 17 uA each: the CE current density, four between the five CE devices
xqrce2 ce_feed nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xqrce3 ce_feed nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xqrce4 ce_feed nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xrrce ce_feed nrce gnd rppd w=0.5u l=71.2u b=0    $ 37.5 kohm: 7.5 x the CE base resistor

* Low gain: a degenerated CB and CE pair and a switched shunt take over from the
* high-gain devices, which are switched off at their bias feeds. Each low-gain branch is
* about 185 ohm, so the pair currents per volt at rf_in fall to 0.31 of high gain's, and the
* shunt restores 50 ohm. Each branch runs at 0.78 mA so that it clips above -11 dBm at ss_cold.

* low-gain CB, five units each with its emitter resistor
xqcbl1 out_cb bcbl ecbl1 gnd npn13G2 Nx=1            $ 156 uA a unit, the replica's; 0.78 mA in all
xqcbl2 out_cb bcbl ecbl2 gnd npn13G2 Nx=1 $ as xqcbl1
xqcbl3 out_cb bcbl ecbl3 gnd npn13G2 Nx=1 $ as xqcbl1
xqcbl4 out_cb bcbl ecbl4 gnd npn13G2 Nx=1 $ as xqcbl1
xqcbl5 out_cb bcbl ecbl5 gnd npn13G2 Nx=1 $ as xqcbl1
xrecbl1 ecbl1 rf_in gnd rppd w=1u l=2.65u b=0        $ 750 ohm: 150 ohm for the five, 117 mV at 156 uA
xrecbl2 ecbl2 rf_in gnd rppd w=1u l=2.65u b=0 $ as xrecbl1
xrecbl3 ecbl3 rf_in gnd rppd w=1u l=2.65u b=0 $ as xrecbl1
xrecbl4 ecbl4 rf_in gnd rppd w=1u l=2.65u b=0 $ as xrecbl1
xrecbl5 ecbl5 rf_in gnd rppd w=1u l=2.65u b=0 $ as xrecbl1
xcdcbl bcbl gnd cap_cmim w=26u l=26u                $ 1 pF, as the CB's
xrbcbl cbl_feed bcbl gnd rppd w=1u l=1.8u b=0       $ 500 ohm, as the CB's

* its replica, one unit with its resistor at the same drop
xqrcbl cbl_feed nrcbl erbl gnd npn13G2 Nx=1         $ the CB line's 156 uA
xrrebl erbl gnd gnd rppd w=1u l=2.65u b=0           $ as xrecbl1
xrrcbl cbl_feed nrcbl gnd rppd w=1u l=9.46u b=0      $ 2.5 kohm: five times the base resistor

* low-gain CE, four units each with its emitter resistor
xqcel1 out_ce bcel ecel1 gnd npn13G2 Nx=1           $ 187 uA a unit; 0.75 mA in all
xqcel2 out_ce bcel ecel2 gnd npn13G2 Nx=1 $ as xqcel1
xqcel3 out_ce bcel ecel3 gnd npn13G2 Nx=1 $ as xqcel1
xqcel4 out_ce bcel ecel4 gnd npn13G2 Nx=1 $ as xqcel1
xrecel1 ecel1 gnd gnd rppd w=1u l=2.05u b=0          $ 596 ohm: 149 ohm for the four, balances the CB
xrecel2 ecel2 gnd gnd rppd w=1u l=2.05u b=0 $ as xrecel1
xrecel3 ecel3 gnd gnd rppd w=1u l=2.05u b=0 $ as xrecel1
xrecel4 ecel4 gnd gnd rppd w=1u l=2.05u b=0 $ as xrecel1
xccel rf_in bcel cap_cmim w=26u l=26u               $ 1 pF: idle, rf_in sees the off units' junctions and bcel's wiring behind it
xrbcel cel_feed bcel gnd rppd w=1u l=19u b=0        $ 5 kohm, as the CE's

* Its replica is one unit at the CE line's 68 uA, under the units' density, so its
* resistor carries their drop plus Vt ln(187/68). Both terms are PTAT and set by rppd.
xqrcel cel_feed nrcel erel gnd npn13G2 Nx=1         $ 68 uA, the whole CE line
xrrel erel gnd gnd rppd w=1u l=7.59u b=0             $ 2.02 kohm: 137 mV at 68 uA
xrrcela cel_feed nrcelm gnd rppd w=0.5u l=53.9u b=0 $ 27.5 kohm, with xrrcelb 11 times the base resistor
xrrcelb nrcelm nrcel gnd rppd w=0.5u l=53.9u b=0 $ as xrrcela

* shunt, switch at its ground end
xrsh rf_in nsh gnd rppd w=10u l=0.5u b=0            $ 20 ohm, with the switch about 80 ohm
xmsh nsh gl gnd gnd sg13_hv_nmos w=48u l=0.45u ng=4 as=8.2p ad=8.2p ps=58.7u pd=49.4u  $ narrow: 22 fF off, 62 ohm on at tt

* bias steering: each line feeds the mode's replica, and the other feed is grounded
xscb cb_feed gl ib_cb vcc sg13_hv_pmos w=120u l=0.45u ng=12 as=21.4p ad=20.4p ps=146u pd=124u   $ under 80 mV at 156 uA, ss_cold
xscbl cbl_feed gl_b ib_cb vcc sg13_hv_pmos w=120u l=0.45u ng=12 as=21.4p ad=20.4p ps=146u pd=124u $ as xscb
xsce ce_feed gl ib_ce vcc sg13_hv_pmos w=60u l=0.45u ng=6 as=10.2p ad=9.6p ps=73.4u pd=63.2u     $ half of xscb for 68 uA
xscel cel_feed gl_b ib_ce vcc sg13_hv_pmos w=60u l=0.45u ng=6 as=10.2p ad=9.6p ps=73.4u pd=63.2u $ as xsce
xmgcb cb_feed gl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ empties the CB base in a few ns
xmgce ce_feed gl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xmgcb
xmgcbl cbl_feed gl_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmgcb
xmgcel cel_feed gl_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmgcb

* sleep pull-downs
xmpcb cb_feed en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small: leakage only
xmpce ce_feed en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmpcb
xmpcbl cbl_feed en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmpcb
xmpcel cel_feed en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmpcb
.ends lna
