* Ophmix board parts shared by the benches

* RF port: 50 ohm source at 290 K, DC block, off-chip choke (68 nH, 0.5 ohm, Q 20 at 2 GHz)
.subckt rf_board src port rf_in gnd
rsrc src port 50 temp=16.85
cblock port rf_in 100p
lchoke rf_in choke_mid 68n
rchoke choke_mid gnd 0.5
rchoke_loss rf_in gnd 17k
.ends rf_board

* LO: differential square wave through 50 ohm a side, 30 ps edges
.subckt lo_drive lo_p lo_n gnd params: freq=2e9 vpp=0.5
vlop lop gnd pulse({-vpp/4} {vpp/4} 0 30p 30p {0.5/freq-30p} {1/freq})
vlon lon gnd pulse({vpp/4} {-vpp/4} 0 30p 30p {0.5/freq-30p} {1/freq})
rlop lop lo_p 50
rlon lon lo_n 50
.ends lo_drive

* next stage: 10 kohm in parallel with 1 pF, differential
.subckt if_stage if_p if_n
rnext if_p if_n 10k
cnext if_p if_n 1p
.ends if_stage

* The next stage behind the IF route to the macro's edge, 30 fF a side, for the decks that
* wire the blocks as the schematic does. The whole macro's extraction carries its own
* route (8.5 and 12.1 fF), so its decks take if_stage alone.
.subckt if_next if_p if_n
xstage if_p if_n if_stage
xroutep if_p 0 cparasitic c=30f
xrouten if_n 0 cparasitic c=30f
.ends if_next

* 50 MHz reference from the 1.2 V logic through 50 ohm, first rising edge at 20 ns
.subckt ref_clock ref_clk gnd params: vlogic=1.2
vclk clk gnd pulse(0 {vlogic} 19.985n 30p 30p 9.97n 20n)
rclk clk ref_clk 50
.ends ref_clock
