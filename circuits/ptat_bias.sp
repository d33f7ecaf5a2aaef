* PTAT delta-Vbe bias cell

.subckt ptat_bias vcc gnd en en_b pgate pgate_loop ib_cb ib_ce ib_tail ib_lo

* delta-Vbe core, 40 uA per branch at 27 C
* Two unit devices against sixteen, because the kit draws area mismatch once per instance.
* Their ratio then spreads by 7.5 %, which moves every output by 3.6 %.
xq1a base base gnd gnd npn13G2 Nx=1 $ 20 uA each, sets the common base
xq1b base base gnd gnd npn13G2 Nx=1 $ as xq1a
xq8a pgate base emit gnd npn13G2 Nx=1 $ eight times the area of xq1 for Vt ln(8)
xq8b pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8c pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8d pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8e pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8f pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8g pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8h pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8i pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8j pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8k pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8l pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8m pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8n pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8o pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xq8p pgate base emit gnd npn13G2 Nx=1 $ as xq8a
xr1 emit gnd gnd rppd w=2u l=10.55u b=0 $ about 1.35 kohm, trimmed for 52 uA a CB replica unit

* mirror diode and loop device
* The core runs at 40 uA because the mirror gates load pgate, and the cell settles with
* C / (gm (1 - loop gain)); at 20 uA start-up took twice as long.
* The mirror runs at twice the first cut's current density, so that ib_cb's 156 uA for three
* replica units costs less gate area than its 52 uA for one did. Start-up stays under 65 ns.
xpd pgate pgate vcc vcc sg13_hv_pmos w=80u l=1u ng=10 as=17.9p ad=15.2p ps=100.3u pd=84u $ moderate inversion, Vsg 0.88 V at ss_cold
xpl base pgate_loop vcc vcc sg13_hv_pmos w=80u l=1u ng=10 as=17.9p ad=15.2p ps=100.3u pd=84u $ matches the diode, 1:1 loop

* outputs
* Every output has the diode's current density, and L = 1 um holds each within 3% from 0.3 V to vcc - 0.22 V.
xpcb ib_cb pgate_loop vcc vcc sg13_hv_pmos w=312u l=1u ng=39 as=60p ad=60p ps=334.4u pd=334.4u $ 156 uA, 52 uA for each CB replica unit
xpce ib_ce pgate_loop vcc vcc sg13_hv_pmos w=136u l=1u ng=17 as=27p ad=27p ps=150.5u pd=150.5u $ 68 uA, 17 uA for each CE replica unit
xptail ib_tail pgate_loop vcc vcc sg13_hv_pmos w=64u l=1u ng=8 as=13.4p ad=12.2p ps=75.2u pd=67.2u $ 32 uA, tails of 0.32 mA
xplo ib_lo pgate_loop vcc vcc sg13_hv_pmos w=80u l=1u ng=10 as=17.9p ad=15.2p ps=100.3u pd=84u $ 40 uA, so the LO bias node charges within the wake-up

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
