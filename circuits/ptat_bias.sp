* PTAT delta-Vbe bias cell

.subckt ptat_bias vcc gnd en en_b pgate pgate_loop ib_cb ib_ce ib_tail ib_lo

* delta-Vbe core, 40 uA per branch at 27 C
xq1 base base gnd gnd npn13G2 Nx=1 $ unit emitter, sets the common base
xq8 pgate base emit gnd npn13G2 Nx=8 $ eight emitters for Vt ln(8)
xr1 emit gnd gnd rppd w=2u l=10.55u b=0 $ about 1.35 kohm, trimmed for 52 uA at ib_cb

* mirror diode and loop device
* The core runs at 40 uA because the mirror gates put about 2 pF on pgate, and the cell settles with
* C / (gm (1 - loop gain)). At 20 uA that is 15 ns, too slow for start-up within 60 ns; at 40 uA it is 9 ns.
xpd pgate pgate vcc vcc sg13_hv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184u pd=168u $ near weak inversion, Vsg 0.83 V at ss_cold
xpl base pgate_loop vcc vcc sg13_hv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184u pd=168u $ matches the diode, 1:1 loop

* outputs
* Every output has the diode's current density, and L = 1 um holds each within 3% from 0.3 V to vcc - 0.22 V.
xpcb ib_cb pgate_loop vcc vcc sg13_hv_pmos w=208u l=1u ng=26 as=41.9p ad=39.5p ps=234u pd=218u $ 52 uA, 1.3x the core
xpce ib_ce pgate_loop vcc vcc sg13_hv_pmos w=208u l=1u ng=26 as=41.9p ad=39.5p ps=234u pd=218u $ 52 uA, equal to ib_cb
xptail ib_tail pgate_loop vcc vcc sg13_hv_pmos w=120u l=1u ng=15 as=24p ad=24p ps=134u pd=134u $ 30 uA
xplo ib_lo pgate_loop vcc vcc sg13_hv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184u pd=168u $ 40 uA, so the LO bias node charges within the wake-up

* start-up
* While the mirror is off, xnhold holds sense low and kick (sense NOR en_b) sinks pgate and lifts the base.
* Once the mirror conducts, sense rises and kick falls, leaving only the hold current (under 300 nA).
* xnhold takes its gate from pgate so that the zero state always holds sense low, even on a slow ramp.
xpsense sense pgate_loop vcc vcc sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ short, so sense trips quickly
xnhold sense pgate gnd gnd sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, under 300 nA when running
xcsense sense gnd cap_cmim w=3u l=3u $ 14 fF, keeps sense low during a supply ramp
xpnor1 norint en_b vcc vcc sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic size
xpnor2 kick sense norint vcc sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic size
xnnor1 kick sense gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, low threshold for sense
xnnor2 kick en_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, matches xnnor1
xnkick pgate kick gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slews the mirror gates in about 8 ns
xnkickb vcc kick base gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the base up against gate coupling

* power-down
xpoffd pgate en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, leakage only
xpoffl pgate_loop en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, leakage only
xnoffb base en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers the loop device at turn-off
xnoffs sense en_b gnd gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clears sense within a few ns, so a short sleep still kicks

.ends ptat_bias
