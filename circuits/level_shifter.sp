* level_shifter: one channel from the 1.2 V logic to vcc, true and complement outputs
.subckt level_shifter in out out_b vcc vdd gnd

* complement inputs on the logic supply
xpin_b in_b_latch in vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ skewed up, the rising edge starts the out fall
xnin_b in_b_latch in gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ falling edge untimed
xpin_d in_b_drive in vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u                 $ drives the 20u of gates on the out_b side
xnin_d in_b_drive in gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u                  $ half the PMOS

* latch on vcc, q follows in
xnq_b q_b in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                          $ 1.2 V gate beats xpq_b at ss_cold
xnq q in_b_latch gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u                      $ q falls fast to open the out pull-up
xpq_b q_b q vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                         $ holds state only, loses every fight
xpq q q_b vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                           $ same as xpq_b

* Without the logic supply both latch pull-downs are off. A weak vcc inverter of vdd then
* raises asleep, which holds q low, so out comes up low and out_b high whatever the mismatch.
xpdet asleep vdd vcc vcc sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                     $ long, leaks about 1 nA at ff_hot with vdd up
xndet asleep vdd gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ any width beats xpdet
xnhold q asleep gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ twice xpq, wins if the latch came up high

* Each output is driven by a NOR of a 1.2 V input and a latch node. The 1.2 V gate gives the
* fast edge. A vcc PMOS with its gate at 1.2 V is still partly on (Vsg up to 0.375 V), so the
* latch gate in series cuts that leakage once the latch has flipped.
xpout_in out_pre_mid in vcc vcc sg13_hv_pmos w=14u l=0.45u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u            $ stack charges the last stage in 0.5 ns at ss_hot
xpout_q out_pre q out_pre_mid vcc sg13_hv_pmos w=14u l=0.45u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u          $ same as xpout_in
xnout_in out_pre in gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u                   $ no stack, straight from in
xpout out out_pre vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                    $ 200 fF under 2 ns at ss_hot
xnout out out_pre gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u                    $ half the PMOS

xpout_b_in out_b_pre_mid in_b_drive vcc vcc sg13_hv_pmos w=14u l=0.45u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ as xpout_in
xpout_b_q out_b_pre q_b out_b_pre_mid vcc sg13_hv_pmos w=14u l=0.45u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  $ as xpout_q
xnout_b_in out_b_pre in_b_drive gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ a little over xnout_in, its gate is one stage late
xnout_b_q out_b_pre q_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ holds out_b_pre low without vdd, untimed
xpout_b out_b out_b_pre vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u              $ as xpout
xnout_b out_b out_b_pre gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u              $ as xnout

.ends level_shifter
