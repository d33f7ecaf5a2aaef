* Ophmix double-balanced npn13G2 switching quad
.subckt quad in_p in_n lo_p lo_n if_p if_n ib_tail ib_lo en_b vcc gnd

* RF current into the emitters
xcinp in_p ep cap_cmim w=58u l=58u                $ 5 pF: 45 ohm at 0.7 GHz against the 86 ohm pair input
xcinn in_n en cap_cmim w=58u l=58u                $ equal to xcinp

* switches, collectors crossed
xq1 if_p bp ep gnd npn13G2 Nx=1                   $ Nx 1: least capacitance at 0.3 mA a pair
xq2 if_n bn ep gnd npn13G2 Nx=1                   $ as xq1
xq3 if_p bn en gnd npn13G2 Nx=1                   $ as xq1
xq4 if_n bp en gnd npn13G2 Nx=1                   $ as xq1

* tail sinks, 10 x the mirror diode
xmtp ep ng gnd gnd sg13_hv_nmos w=70u l=0.6u ng=7 as=14.7p ad=14.7p ps=84u pd=84u      $ Vov near 0.2 V: Vdsat stays under the emitter voltage, and the noise conductance stays low
xmtn en ng gnd gnd sg13_hv_nmos w=70u l=0.6u ng=7 as=14.7p ad=14.7p ps=84u pd=84u $ equal to xmtp
xmtd ib_tail ib_tail gnd gnd sg13_hv_nmos w=7u l=0.6u ng=1 as=2.4p ad=2.4p ps=14.4u pd=14.4u  $ 30 uA diode, 1/10 of each tail
xrtg ib_tail ng gnd rppd w=0.5u l=7.6u b=0    $ 4 kohm: filters the diode's noise at RF, settles in 5 ns
xctg ng gnd cap_cmim w=18u l=18u                  $ 0.5 pF, with the tail gates a corner near 40 MHz

* LO bias replica and base feed. The LO is antiphase on bp and bn and cancels at ib_lo,
* so the node has no decoupling: its wake-up slew is set by 40 uA into the LO coupling caps.
xrlo ib_lo nlod gnd rppd w=0.5u l=17u b=0    $ 8.8 kohm at 40 uA: emitters near 0.3 V
xqlo nlod nlod gnd gnd npn13G2 Nx=1               $ density reference for the switches
xrbp ib_lo bp gnd rppd w=0.5u l=4u b=0        $ 2 kohm: light load on the LO
xrbn ib_lo bn gnd rppd w=0.5u l=4u b=0        $ equal to xrbp
xclp lo_p bp cap_cmim w=16u l=16u                 $ 0.4 pF: 400 ohm at 1 GHz against the 2 kohm base feed
xcln lo_n bn cap_cmim w=16u l=16u                 $ equal to xclp

* sleep pull-downs
xmpt ng en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small: leakage only
xmpl ib_lo en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the LO bias node asleep
.ends quad
