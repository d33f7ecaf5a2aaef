* Ophmix noise-cancelling balun LNA
.subckt lna rf_in out_cb out_ce ib_cb ib_ce en_b vcc gnd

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
xrbcb ib_cb bcb gnd rppd w=1u l=1.8u b=0        $ 500 ohm: isolates the replica, drop matched in the replica

* CB bias replica, three units against the CB's ten
xqrcb1 ib_cb nrcb gnd gnd npn13G2 Nx=1              $ 52 uA each: with the CB's ten, the ratio spreads by 6.6 %
xqrcb2 ib_cb nrcb gnd gnd npn13G2 Nx=1 $ as xqrcb1
xqrcb3 ib_cb nrcb gnd gnd npn13G2 Nx=1 $ as xqrcb1
xrrcb ib_cb nrcb gnd rppd w=1u l=6.3u b=0       $ 1.67 kohm: 10/3 x the CB base resistor, same IR drop

* common-emitter cancelling stage, gm_CE = gm_CB
xqce1 out_ce bce gnd gnd npn13G2 Nx=6            $ five Nx 6 in parallel: rb + re near 5 ohm
xqce2 out_ce bce gnd gnd npn13G2 Nx=6            $ repeated instance: each draws its own mismatch
xqce3 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xqce4 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xqce5 out_ce bce gnd gnd npn13G2 Nx=6 $ as xqce1
xrlce vcc out_ce gnd rppd w=2u l=5.8u b=0     $ equal to the CB load, so the output currents match
xccce rf_in bce cap_cmim w=40u l=40u              $ 2.4 pF coupling: under 35 ohm at 2 GHz
xrbce ib_ce bce gnd rppd w=1u l=19u b=0         $ 5 kohm: its noise current sees about 50 ohm, F-1 near 0.035

* CE bias replica, four units against the CE's thirty emitters
xqrce1 ib_ce nrce gnd gnd npn13G2 Nx=1              $ 17 uA each: the CE current density, four between the five CE devices
xqrce2 ib_ce nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xqrce3 ib_ce nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xqrce4 ib_ce nrce gnd gnd npn13G2 Nx=1 $ as xqrce1
xrrce ib_ce nrce gnd rppd w=0.5u l=71.2u b=0    $ 37.5 kohm: 7.5 x the CE base resistor

* sleep pull-downs
xmpcb ib_cb en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small: leakage only
xmpce ib_ce en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmpcb
.ends lna
