# Ophmix

Ophmix is a wideband receive front end for a software-defined radio on IHP
SG13G2, delivered as a hard macro. A single-ended 50 ohm input from 0.7 to
3 GHz enters a noise-cancelling balun LNA. A common-base npn13G2 sets the
match and a common-emitter npn13G2, driven from the same node, cancels the
common-base device's noise. The two antiphase LNA currents are carried through
MIM capacitors into a double-balanced npn13G2 quad with its own NMOS tails, so
the quad never stacks on the LNA, and the quad gives a differential 20 MHz IF.
A PTAT bias cell holds the transconductance, and so the match, over
temperature. The radio sleeps the macro between bursts, and a small
SystemVerilog sequencer wakes it on a count of reference-clock cycles. For
strong signals, the radio's gain control sets gain_low, and a low-gain mode
gives up about 10 dB of gain for about 8 dB more input compression point,
with the 50 ohm match kept.

```
                 +------------------+  out_cb  +------------------+
  rf_in ---+-----| lna              |--cmim--->| quad             |--+-- if_p
           |     | CB 10 x npn13G2  |          | 4 x npn13G2      |  |
     off-chip    | CE 5 x npn13G2   |--cmim--->| NMOS tails       |--+-- if_n
     choke       | low gain: CB 5,  |  out_ce  | LO via cmim      |  |
                 | CE 4, shunt      |          +------------------+  if_load:
                 +------------------+             ^        ^        rppd || cmim,
                      ^        ^ gl, gl_b         |   lo_p, lo_n    PMOS clamp
                      | ib_cb, ib_ce              |
                 +-----------------+  ib_tail,    |
                 | ptat_bias       |--ib_lo-------+
                 | dVbe, start-up  |
                 +-----------------+
                          ^ en, en_b                 clamp_off
  enable, rst_n,  +----------------+   +----------------+
  ref_clk, -----> | wake_sequencer |-->| level_shifter  |--> en, en_b, clamp_off, gl, gl_b (1.5 V)
  count[3:0]      | 1.2 V          |   | x 3            |
                  +----------------+   +----------------+
  gain_low ------------------------------------^
```

## Results

The figures below come from the last whole run of `.ci/run` on a clean clone
of 794d913. The run of 31353d9, alone on 8 cores, gave the same figures in
32.6 minutes and 196 CPU minutes, over the 25 minutes and 120 CPU minutes
that CI is meant to take ([doc/bench_times.rst](doc/bench_times.rst)). On
a slower machine (8 cores at 2.0 GHz) the last whole run, of 5178b65, passed
in 68.8 minutes and 402 CPU minutes. Most rows are from `signoff run
signoff/ophmix.toml`, which simulates all five analog blocks from their
extracted layouts (capacitance only) joined by the schematic's wiring, with
the sequencer as the routed netlist of the stock OpenROAD flow ("leaf cells
extracted", run ophmix). The assembled macro's row is from `signoff run
signoff/ophmix_core.toml`, which simulates the whole macro extracted from its
layout, every top-level wire and the sequencer's standard cells included
("whole macro extracted", run ophmix_core). The cell rows are from the
configurations of the drawn cells, each of which simulates its own cell
extracted and the other blocks as schematics. The
[datasheet](doc/datasheet.rst) gives the same figures with min, typ and max.

| Row | Limit | tt | Worst (corner) | Source, run |
|---|---|---|---|---|
| Conversion gain, RF 2.02 GHz, LO 2 GHz | at least 14 dB | 18.9 dB | 18.3 dB (ss_hot) | leaf cells extracted, ophmix |
| Conversion gain, whole macro extracted | at least 14 dB | 18.85 dB | 18.23 dB (ss_hot) | whole macro extracted, ophmix_core |
| Conversion gain at 0.3 and 0.8 V of LO | at least 14 dB | | 17.8 dB (ss_hot, 0.3 V) | leaf cells extracted, ophmix |
| Conversion gain, quad alone extracted | at least 14 dB | 19.1 dB | 18.5 dB (ss_hot) | quad extracted, quad |
| Conversion gain, IF load alone extracted | at least 14 dB | 19.3 dB | 18.7 dB (ss_hot) | IF load extracted, if_load |
| S11, 0.7 to 3 GHz | at most -8 dB | -15.0 dB | -13.3 dB (ss_hot) | leaf cells extracted, ophmix |
| S11, LNA alone extracted | at most -8 dB | -14.8 dB | -13.1 dB (ss_hot) | LNA extracted, lna |
| LNA noise figure at 2 GHz (.noise) | at most 4 dB | 3.11 dB | 3.70 dB (ss_hot) | leaf cells extracted, ophmix |
| LNA noise figure, 10 mismatch samples | at most 4 dB | | 3.20 dB (tt) | leaf cells extracted, ophmix |
| DSB noise figure at 20 MHz IF (estimate from .noise) | at most 7.5 dB | 4.58 dB | 5.37 dB (ss_hot) | model, ophmix |
| Model against transistor conversion gain | at most 1 dB apart | 0.05 dB | 0.11 dB (ss_hot) | model and leaf cells extracted, ophmix |
| IIP3 (stretch) | at least -15 dBm | -9.6 dBm | | model, ophmix |
| Model IIP3 against the transistor two-tone | | 0.62 dB | 0.73 dB (ff_hot), 0.61 dB (ss_cold) | model and leaf cells extracted, ophmix |
| Model compression point against the compression bench | | 0.56 dB under | 0.80 dB under (ff_hot) | model and leaf cells extracted, ophmix |
| IIP3, transistor two-tone at -35 dBm a tone (stretch, own) | at least -15 dBm | -9.0 dBm | -12.3 dBm (ss_cold) | leaf cells extracted, ophmix |
| Input 1 dB compression point (own) | at least -24.6 dBm | -19.5 dBm | -22.4 dBm (ss_cold) | leaf cells extracted, ophmix |
| LO harmonics at the RF port, worst of three, 0.5 and 0.8 V of LO (own) | at most -47 dBm | -55.0 dBm | -54.1 dBm (ff_hot, 0.8 V) | leaf cells extracted, ophmix |
| Noise figure drop from cancellation (stretch) | at least 2 dB | 7.8 dB | | leaf cells extracted, ophmix |
| Power, both supplies, LO drive excluded | at most 10 mW | 2.94 mW | | leaf cells extracted, ophmix |
| Power-down current, both supplies | at most 2 uA | | 0.89 uA (ff_hot) | leaf cells extracted, the sequencer's cells without their layout capacitance, ophmix |
| Power-down current, level shifter alone extracted | at most 2 uA | | 1.00 uA (ff_hot) | level shifter extracted, level_shifter |
| vcc current with the logic supply at 0 V (own) | at most 2 uA | | 0.080 uA (ff_hot) | leaf cells extracted, ophmix |
| Wake-up to within 1 dB, count 5 | at most 200 ns | 160 ns | 161 ns (ss_cold) | leaf cells extracted, ophmix |
| Wake-up after an 8 ns enable pulse (ready and clamp fall) (own) | at most 200 ns | | 158 ns (ss_cold) | leaf cells extracted, ophmix |
| Bias start-up | at most 100 ns | 49 ns | 63 ns (ss_hot) | leaf cells extracted, ophmix; bias cell extracted, ptat_bias |
| Bias loop gain, peak | at most -3 dB | -9.5 dB | -9.5 dB (ss_cold) | leaf cells extracted, ophmix |
| IF offset, sigma of 10 samples, untrimmed (stretch, own) | at most 10 mV | 6.6 mV | | leaf cells extracted, ophmix |
| LO at the IF, sigma of 10 samples, untrimmed (stretch, own) | at most 0.3 mV | 0.036 mV | | leaf cells extracted, ophmix |
| Sequencer testbench failures, RTL and routed netlist | 0 | 0 | | Icarus, ophmix |
| Unknown outputs after reset, RTL and routed netlist | 0 | 0 | | Icarus, ophmix |
| Routing and antenna violations after the stock flow | 0 | 0 | | OpenROAD, ophmix |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 18.66 and 0.40 ns | | OpenROAD, ophmix |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 19.45 and 0.17 ns | | OpenROAD, ophmix |

The corners are tt (1.5 V, 27 C), ss_cold (1.425 V, -40 C), ss_hot
(1.425 V, 85 C) and ff_hot (1.575 V, 85 C), with the resistor, capacitor and
HBT corners that go with them. The sequencer's slack is judged at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The LNA noise
figure is the LNA's own: the quad switches' noise, which .noise lists
separately, is left out of it and belongs to the mixer's DSB figure, which
the model gives ([doc/model.rst](doc/model.rst)). The model characterises the
blocks at each corner and runs one transistor conversion beside them, and
the two gains agree within 0.12 dB at every corner.

The steady-state benches (conversion, compression, two-tone, LO leakage, IF
offset and the model's own conversion) start awake: they instantiate the
blocks as ophmix_core does, with the level shifters' inputs held at the logic
supply and no sequencer, and read whole IF periods from 20 ns. Wake-up,
enable pulse, power and power-down keep the routed sequencer at transistor
level, because it makes their figures. Wake-up reads the gain over one IF
period slid along the record in 1 ns steps, and gives the end of the earliest
window from which every later one is within 1 dB of the final gain. The clamp
is released about 118.5 ns after enable, and the gain has settled 159 to
161 ns after enable, so the row has 39 ns of margin. The whole macro's
conversion row holds enable high from the operating point with a count of 2,
so the bias is awake at once and the sequencer releases the clamp 60.5 to
60.8 ns into the run at every corner; the bench prints that time and ready
at the end, and reads two IF periods from 70 ns. The power-down current
is almost all the sequencer's clock gate with ref_clk running (0.89 uA of
logic supply at ff_hot), above the 0.7 uA share that the power-down budget
gives the logic, but within the limit. In the whole macro the sequencer's
layout capacitance raises the clock gate's current above this figure.

The compression point is lowest at ss_cold, where the transistor two-tone
also reads lowest (-12.3 dBm), and the two lie 10.1 dB apart, near the
9.6 dB of a cubic. The model's IIP3 reads -12.9 dBm there and -9.6 dBm at
tt, within 0.61 and 0.62 dB of the transistors, and within 0.75 dB at every
corner. The term that it had left out is the quad's AM-PM: the pairs' phase
turns with RF level (0.33 degrees at tt, 0.79 at ss_cold), and the LNA's
expansion cancels most of the quad's in-phase compression, so the quadrature
part is what remains ([doc/model.rst](doc/model.rst)). The LO reaching the RF port is
almost all its second harmonic, which is common mode at the quad emitters
and does not cancel. The bias cell starts in 63 ns at ss_hot once drawn,
over the 60 ns that its budget allows but well inside the 100 ns limit
([doc/failures.rst](doc/failures.rst)).

Outside CI, each block's shortest benches were run at four crossings of the
specification's ranges, and both power-down decks at ss_cold
([doc/crossings.rst](doc/crossings.rst)); those runs predate the bias over
mismatch below. Every current ratio of the bias is built from unit npn13G2
instances on each side, because the kit draws one 10 % area factor per
instance whatever its Nx. With all five blocks extracted and their fingers
merged, `make mismatch`'s commands on the circuits of 1f49fc1 gave:

| Figure, mismatch samples | Bound | Result |
|---|---|---|
| CB current, 30 at ss_hot | sigma at most 9 % | 8.5 % (0.47 to 0.66 mA), every sample simulated |
| Worst S11, 30 at ss_hot | mean plus three sigma at most -10 dB | -11.8 dB (worst sample -12.8 dB) |
| CB current and worst S11, 30 at ss_hot, low-gain devices drawn (794d913, gain_low low) | sigma at most 9 %, mean plus three sigma at most -10 dB | 6.2 % and -11.8 dB (worst sample -12.4 dB) |
| Conversion gain, 30 at ss_hot | at least 14 dB | 17.6 to 19.4 dB |
| Compression point, 20 at ss_cold | mean minus three sigma at least -24.6 dBm | -23.9 dBm (worst sample -23.5 dBm) |
| Compression point, 20 at ss_hot | every sample at least -24.6 dBm | -18.8 dBm worst |
| LNA noise figure, 100 at tt | every sample at most 4 dB | 3.21 dB worst |
| IF offset and LO at the IF, 100 at tt | sigma at most 10 mV and 0.3 mV | 4.96 mV and 0.052 mV |

The first cut, with single instances, spread the CB current by 15 % and
the gain from 16.9 to 19.6 dB at ss_hot ([doc/mismatch.rst](doc/mismatch.rst)). The model's
records over the band, over the IF and over 100 mismatch samples are in
[doc/model.rst](doc/model.rst); they were made on the circuits before the
bias over mismatch. The top-level wiring costs 0.04 to 0.06 dB of conversion
gain at every corner (whole macro against leaf cells extracted, in the CI
run above). `make records` runs the wake-up, S11 and LNA noise figure on the
whole macro too, at tt and at each row's worst corner; on the circuits
before the bias over mismatch the wake-up read the same 160 and 162 ns, S11
at most 0.05 dB worse and the noise figure 0.001 dB better
([doc/macro_records.rst](doc/macro_records.rst)). Each bench's time per corner is in
[doc/bench_times.rst](doc/bench_times.rst).

## Low-gain mode

Two limits set the compression point in high gain, and both scale with
absolute temperature. The quad's tails clip first, because each LNA output
puts most of its RF current into a pair whose tail is 0.32 mA (about
0.21 mA at ss_cold). The CB branch clips next, because its current and its
gm are both fixed by the match. So the low-gain mode lowers the RF current
that reaches each pair per volt at rf_in, and gives its CB branch a larger
clip voltage, while the input stays matched. Raising the tails in a mode of
their own is not possible, since the IF sits 20 mV over its floor at ss_hot.

With gain_low high, a second CB and CE pair takes over from the high-gain
devices. The low-gain CB is five Nx 1 units, each with its own 750 ohm
emitter resistor to rf_in, at 156 uA a unit. The low-gain CE is four Nx 1
units with 596 ohm each, at 187 uA a unit, driven from rf_in through its own
1 pF coupling capacitor. Each branch is then about 185 ohm at 0.78 mA, so the
current per volt into each pair falls to 0.31 of high gain's at tt and 0.32
at ss_cold. The CB branch clips near an estimated 100 mV at ss_cold (its DC
current times about 185 ohm) instead of Vt. The CE stays in, degenerated and balanced against the CB branch, so the
outputs stay antiphase and equal, and the IF load's and tails' noise is
still referred through both branches. A shunt of 20 ohm of rppd and a
narrow 48 um NMOS switch at its ground end (about 60 ohm on) restores
50 ohm.

No switch sits in series with rf_in, bce or an emitter. Each mode's devices
are selected at their bias feeds: the CB line (156 uA) and the CE line
(68 uA) from the bias cell are steered by PMOS switches in the LNA to either
mode's replicas, and 2 um NMOS pull-downs ground the idle feeds, so the idle
devices sit with their bases at 0 V. The low-gain CB's replica is one unit
with its own 750 ohm at the units' current. The low-gain CE's replica runs at
the CE line's 68 uA, under the units' density, so its 2.02 kohm carries the
units' 111 mV plus Vt ln(187/68). Both terms are PTAT and set by rppd, so the
current tracks over the corners. gain_low crosses to 1.5 V through a third
level shifter, which reads high gain without the logic supply. Asleep, the
mirror is off and every feed is grounded, whatever gain_low is.

The mode costs the high-gain input about 100 fF: idle, rf_in sees the off
units' junctions, bcel's wiring and plate, the resistor heads and the switch.
In the CI run of 794d913 (leaf cells extracted), rf_in's shunt capacitance at
3 GHz is 0.406 pF at ss_hot (0.408 pF at ss_cold) against the 0.42 pF that
keeps S11 over mismatch at -10 dB, S11 in high gain is -13.3 dB at ss_hot
(-14.9 dB in the run of e427847), and the high-gain noise figure is 3.70 dB
there (3.61 dB). The rows below are the project's own, from signoff/ophmix.toml, except where
benches/records/records.toml is named (`make records`).

| Row | Bound | tt | Worst (corner) | Source, run |
|---|---|---|---|---|
| Gain step, small-signal conversion gain in high gain less low gain | at least 8 dB | 10.39 dB | 10.17 dB (ss_hot) | leaf cells extracted, ophmix |
| S11 with gain_low high, 0.7 to 3 GHz | at most -10 dB | -17.4 dB | -12.8 dB (ss_hot) | leaf cells extracted, ophmix |
| rf_in shunt capacitance at 3 GHz, high gain | at most 0.42 pF | 0.381 pF | 0.408 pF (ss_cold) | leaf cells extracted, ophmix |
| Input 1 dB compression point, low gain | at least -15 dBm | -11.3 dBm | -14.0 dBm (ss_cold) | leaf cells extracted, ophmix |
| RF current into each pair per volt at rf_in, low over high gain | at most 0.333 | 0.309 | 0.320 (ss_hot) | leaf cells extracted, ophmix |
| LNA noise figure at 2 GHz, low gain | at most 13 dB | 10.69 dB | 11.07 dB (ff_hot) | leaf cells extracted, ophmix |
| Gain within 1 dB after gain_low moves, slower way | at most 200 ns | | 134 ns (ss_cold; 64 ns into low gain) | leaf cells extracted, ophmix |
| IF common-mode move between the modes | at most 30 mV | 0.03 mV | 0.03 mV (tt) | leaf cells extracted, ophmix |
| Power, low gain, both supplies | at most 10 mW | 3.61 mW | | leaf cells extracted, ophmix |
| Power-down current with gain_low high | at most 2 uA | | 0.89 uA (ff_hot) | leaf cells extracted, the sequencer's cells without their layout capacitance, ophmix |
| IIP3, low gain, transistor two-tone at -28 dBm a tone | at least -5 dBm | -1.5 dBm | -4.3 dBm (ss_cold) | leaf cells extracted, records |
| Model against transistor conversion gain, low gain | at most 1 dB apart | 0.02 dB | 0.07 dB (ss_hot) | model and leaf cells extracted, records |

The compression bench prints each mode's CB current and each pair's RF
current at -15 dBm. At ss_cold the CB carries 0.36 mA in high gain (0.74 mA
at -15 dBm, as it rectifies) and its low-gain branch 0.53 mA (0.55 mA at
-15 dBm), and each pair's RF current at -15 dBm falls from 0.60 to 0.21 mA.
The model follows the mode from the LNA's block simulations in each mode:
its low-gain conversion gain is 8.49 dB at tt and 8.06 dB at ss_cold, its
gain step 10.36 and 10.27 dB, and its low-gain IIP3 -1.1 and -4.3 dBm (CI
run of 794d913).

The transistor two-tone in low gain reads -1.5 dBm at tt and -4.3 dBm at
ss_cold at -28 dBm a tone (`make records` on 794d913, leaf cells extracted),
and its third-order slope against -24 dBm a tone is 3.20 and 3.22, within the
3 +/- 0.3 that the records ask. On the schematic, while the mode was sized,
the slope read 3.4 at ss_cold and the IIP3 -3.5 dBm. A blocker 100 MHz above
a -50 dBm wanted moves the wanted's gain by 1 dB at -19.0 dBm at tt and
-21.8 dBm at ss_cold in high gain, and at -13.9 and -16.6 dBm in low gain
(`make records` on 794d913, leaf cells extracted). In high gain the wanted's
gain rises with the blocker, as the CB's DC current does (0.51 mA at
-40 dBm and 0.85 mA at -15 dBm at tt, in the compression bench). In low gain
it falls ([doc/datasheet.rst](doc/datasheet.rst)).

## Layout

The macro, ophmix_core, is drawn by scripts/draw_macro.py under `make layout`
(into build/gds, never committed). It places the five drawn cells, the level
shifter three times and the sequencer's routed GDS from the stock OpenROAD flow,
and wires them by explicit coordinates. The flow places filler cells but no
metal fill, and the macro keeps the filler cells for their rails and wells.
The macro is 396 x 244 um (96,624 um²). RF and LO enter on the south edge,
the IF leaves on the north edge, and the logic pins are on the east edge
beside the sequencer. Every pin is on TopMetal1 at the edge, and Magic
writes the LEF abstract (build/lef/ophmix_core.lef, `lef write -hide`).
signoff/ophmix_core.toml signs off the whole macro: DRC, LVS against
circuits/ophmix_core.sp with the blocks and the routed sequencer's netlist,
the LEF, and conversion gain at every corner on the whole macro extracted.

![Macro layout](doc/figures/ophmix_core_layout.png)

The LNA sits over rf_in, the quad above it on the same axis and the IF load
above the quad. out_cb and out_ce climb to TopMetal1 and run to the quad's
coupling plates as mirror images about its axis, about 103 um each. lo_p and
lo_n each go round their own side of the quad to the south edge. The LNA's
low-gain part widens it to the east, so lo_n passes between the LNA and the
bias cell and comes down 5 um east of the LNA, and lo_p takes a hairpin west
of the IF load to match it: each is 334.12 um. if_p and if_n leave the IF
load 6 um apart and run straight to the north edge. The bias cell, the three
level shifters and the sequencer, the latter two turned half a turn, fill the
east side. The bias currents run on Metal4 rows under the channel between the
LNA and the quad, and the LNA's feeds and mode lines (ib_cb, ib_ce, en_b, gl
and gl_b) come down east of the bias cell and reach the LNA's south ports
from below. signoff's extraction gives the whole macro 2,335 fF of wiring
capacitance (`make layout` on 794d913). The top-level wiring on each RF net
is Magic's extraction of the macro (`signoff extract` under `make layout`)
less each cell's own extraction of the same net, capacitance only:

| Net | Top-level wiring | Note |
|---|---|---|
| out_cb, out_ce | 10.7 and 10.8 fF | LNA to quad, within 2 % of each other |
| lo_p, lo_n | 32.2 and 30.9 fF | edge to quad, equal lengths; lo_n also passes ib_ce's column |
| if_p, if_n | 8.5 and 12.1 fF | quad to IF load to edge; if_n climbs to Metal5 over the quad's emitter cross-overs |
| rf_in | 4.3 fF | edge to the LNA's rf_in strap over the CB units |

Each cell takes vcc and gnd from the nearest pin of that net on the edge,
over wide metal and large via arrays, and each net's pieces are also joined
inside the macro. Every supply pin must be connected. Extraction gives no
resistance, so the layout script computes each cell's supply path from its
drawn squares and cut counts at the kit's high-corner sheet resistance
(Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021 ohm/sq) and cut
resistance (9 ohm a via, 2.2 ohm a TopVia1). At the 2.5 mA that the macro
draws at ff_hot, every drop is under 5 mV (`make layout` on 794d913):

| Cell | vcc path | gnd path | Worst drop at 2.5 mA |
|---|---|---|---|
| lna | 1.32 ohm, west pin | 0.02 ohm, south pins | 3.3 mV |
| quad | none (no device on its vcc) | 0.34 ohm, west pin | 0.9 mV |
| if_load | 0.02 ohm, north pin | 0.08 ohm, north pin | 0.2 mV |
| ptat_bias | 0.48 ohm, east pin | 0.16 ohm, east pin | 1.2 mV |
| level_shifter (bias) | 1.21 ohm, east pin | 0.44 ohm, east pin | 3.0 mV |
| level_shifter (clamp) | 1.42 ohm, east pin | 1.11 ohm, east pin | 3.6 mV |
| level_shifter (gain) | 1.36 ohm, east pin | 1.76 ohm, east pin | 4.4 mV |
| wake_sequencer | none | 1.45 ohm, east pin | 3.6 mV |

The drawn cells below are each signed off alone too. Each passes the kit's
DRC with zero errors and matches its schematic in LVS in its own
configuration (lna, quad, ptat_bias, if_load and level_shifter), and the
rows in signoff/ophmix.toml simulate all five extracted netlists
(capacitance only) with ophmix_core as the schematic's wiring ("leaf cells
extracted" below). Every row simulates Magic's extraction (written by
`signoff extract`) with alike parallel MOS fingers merged into one instance
with m set to their count (scripts/merge_fingers.py, into build/merged under
`make layout`): the bias cell's 113 MOS fingers become 20 instances. A
steady-state transient of the macro then takes about half the CPU and one
with the sequencer about three quarters, for the same figures
(doc/failures.rst, doc/bench_times.rst). The whole macro's netlist also
moves its wiring capacitors under 0.1 fF between two nets to ground, which
the sequencer's standard cells give it by the thousand. Each net keeps its
capacitance, and the conversion runs in a third of the time. The areas and
wiring capacitances below are signoff's figures from the CI run of e427847
(the wiring capacitance is the same before and after the merge, which keeps
every capacitor). The pictures are made by `make pictures`.

| Cell | Drawn area | Wiring capacitance | Arrangement |
|---|---|---|---|
| lna | 22,101 um² (276 x 80 um) | 469 fF | one npn13G2 row: a dummy, the five Nx 6 CE devices with the four CE replica units between them, the ten CB units with the three CB replica units at the 3rd, 7th and 11th places, and east of them the low-gain CB row (dummy, two units, its replica, three units, dummy) with each emitter resistor under its unit; rf_in on TopMetal1 over the CB emitters and on Metal5 to the low-gain CB's resistors and the shunt; the low-gain CE row (dummy, two units, its replica, two units, dummy) under the CE devices, its 1 pF coupling MIM beside the main one; identical loads side by side with rppd dummies; the steering PMOS in one n-well and the pull-downs on the south side |
| quad | 12,507 um² (199 x 63 um) | 211 fF | switches as a cross-quad with each emitter pair on a diagonal and dummies at the row ends; tails interleaved finger by finger with the mirror diode at the centre; coupling MIMs mirrored about the axis |
| ptat_bias | 7,676 um² (120 x 64 um) | 533 fF | PMOS mirror in two rows of single 8 um fingers, the diode and the loop device alternating about a common centre with the four output mirrors either side and a dummy finger at each row end; below them a row of eighteen Nx 1 core units with the two xq1 units at the 5th and 14th places, a dummy at each end, and the start-up devices under it, in one substrate ring |
| if_load | 3,055 um² (86 x 36 um) | 83 fF (29.1 and 29.3 fF on if_p and if_n) | the two 1.5 pF MIMs mirrored either side of the IF axis; the two loads between rppd dummies, and the clamp PMOS on the axis as two six-finger halves, if_p tapping its strips on one side and if_n on the other |
| level_shifter | 927 um² (41 x 23 um) | 58 fF | NMOS and PMOS rows facing a channel of Metal2 tracks; the latch pairs and the out and out_b stages mirrored about one axis; the vdd inverters in their own n-well 2 um from the vcc well; one cell serves both channels |

![LNA layout](doc/figures/lna_layout.png)

![Quad layout](doc/figures/quad_layout.png)

![Bias cell layout](doc/figures/ptat_bias_layout.png)

![IF load layout](doc/figures/if_load_layout.png)

![Level shifter layout](doc/figures/level_shifter_layout.png)

## Planted faults

Each is a patch in tests/faults that signoff applies to a copy of the
project, and each must make its check fail.

| Patch | Slip | Caught by |
|---|---|---|
| startup_kick_length | the bias start-up's kick device at L = 45 um for 0.45 um, in the schematic and the layout script | bias_startup on the extracted bias cell (signoff/ptat_bias.toml) |
| tail_interleave_unflipped | the quad's tail interleave does not flip at the mirror diode | LVS of the quad |
| ce_base_feed_grounded | the LNA's CE base feed resistor returned to gnd for ce_feed, in schematic and layout | lna_nf, and the model's dsb_nf |
| mode_gates_on_rails | the LNA's mode gate lines left on the rails (gl on gnd, gl_b on vcc) instead of their ports, in schematic and layout, so the mode never moves | gain_step_typical |
| release_one_early | the sequencer compares the counter's next value, so the clamp is released one cycle early | logic_bench |

## Ports

Every pin is on TopMetal1 at the macro's edge. The position is the pin's
centre along its edge, from the macro's lower left corner, and the width is
the pin shape's along the edge.

| Pin | Dir | Domain | Side | Position (um) | Width (um) | Description |
|---|---|---|---|---|---|---|
| rf_in | in | RF | south | x = 125.8 | 6.0 | single-ended 50 ohm input, DC return through the off-chip choke (68 nH), fed through a DC block |
| lo_p | in | RF | south | x = 6.0 | 2.0 | LO, differential, AC-coupled on chip, high impedance (about 2 kohm a side); 0.3 to 0.8 V peak to peak differential at the pins, 0.5 V nominal |
| lo_n | in | RF | south | x = 290.65 | 2.0 | the other LO pin |
| if_p | out | 1.5 V | north | x = 117.0 | 1.64 | differential IF, for a next stage of 10 kohm in parallel with 1 pF |
| if_n | out | 1.5 V | north | x = 123.0 | 1.64 | the other IF pin |
| gain_low | in | 1.2 V | east | y = 198.2 | 1.64 | high for low gain, static during a burst; no pull inside the macro, and without the logic supply the macro reads high gain |
| ref_clk | in | 1.2 V | east | y = 202.0 | 1.64 | 50 MHz reference |
| rst_n | in | 1.2 V | east | y = 206.2 | 1.64 | reset, low forces sleep, asynchronous |
| enable | in | 1.2 V | east | y = 211.0 | 1.64 | wake request, high to run, asynchronous |
| ready | out | 1.2 V | east | y = 214.5 | 1.64 | high once the IF clamp is released |
| count0, count1, count3, count2 | in | 1.2 V | east | y = 218.0, 221.5, 225.0, 228.5 | 1.64 | wake-up count in reference cycles, static while enabled; 0 and 1 run as 2 |
| vcc | supply | 1.5 V | west, north, east | y = 97.4; x = 95.5; y = 126.9 | 5.2, 25, 9 | analog supply, for the LNA, the IF load, and the bias cell and shifters |
| vdd | supply | 1.2 V | north | x = 360.0 | 10 | logic supply |
| gnd | supply | | south (two), west, north, east | x = 65.0, 181.0; y = 114.5; x = 145.0; y = 157.0 | 112, 100, 7, 32, 24 | common ground; the south pins flank rf_in and the north pin sits beside the IF pins |

rtl/ophmix_core.sv is the macro's black box for the chip's netlist, with the
same ports one bit each.

The LO swing is the open-circuit swing of a 50 ohm source a side, which the
pins see almost unloaded. Conversion gain is checked at both ends of the range
at ss_cold and ss_hot.

## Operation

When enable rises (with rst_n high), the bias starts at once and the IF clamp
stays closed. The sequencer's first gated reference edge catches enable, the
following edges count, and the clamp is released on edge count + 1. With a
count of 5 and enable 2 ns after a reference edge, ready rises 118.5 ns after
enable and the gain is within 1 dB of its final value by 162 ns. enable low
or rst_n low cuts every bias branch, pulls every npn13G2 base and tail gate
low, closes the clamp and clears the sequencer. With the logic supply absent
the level shifters read asleep and high gain.

gain_low selects the mode at any time while awake, and the gain is within
1 dB of its new value 134 ns after gain_low moves, either way, at worst
(ss_cold). It is meant to be static during a burst. Asleep, it changes
nothing and draws nothing beyond its shifter's leakage, and the bias cell and
the sequencer wake the same way in both modes.

## Use

Two commands, from the project's root on a fresh clone, each building what it
needs first (the venv in build/venv, the routed sequencer netlist and the
layout):

    make typical     # every bench and the model at the typical corner, and the assembled macro's conversion, four at a time; each bench's figures print as it ends, with the count left
    make test        # the tests of the gain extractor and its mode-change reader, the model, the raw-file, two-tone, compression and blocking readers, the finger merge and inert dummies, the black box's ports, make typical's runner and the bench scripts (pytest)

Other targets:

| Target | What it does |
|---|---|
| `make all` | venv, the sequencer through the stock OpenROAD flow and its routed SPICE netlist, the five drawn cells in build/gds from scripts/draw_core.py, the macro ophmix_core from scripts/draw_macro.py with its LEF in build/lef, and the extracted netlists with parallel fingers merged in build/merged |
| `make signoff` | `signoff run signoff/ophmix.toml`, every bench at every corner |
| `make layout` | the drawn cells, the macro, its LEF and the merged extracted netlists; scripts/draw_macro.py prints the macro's pins and its supply drop table |
| `make flow` | the sequencer's flow again, with its violations and slack printed |
| `make pictures` | the layout PNGs in doc/figures from the GDS (scripts/plot_layout.py); the PNGs are committed |
| `make crossings` | each block's shortest benches at four crossings of the specification's ranges, and both power-down decks at ss_cold, outside CI ([doc/crossings.rst](doc/crossings.rst)) |
| `make mismatch` | 100 mismatch samples of lna_noise and if_offset at tt (seed 1); 30 of conversion and match at ss_hot with the CB current's spread and S11's mean plus three sigma, and 20 of compression at ss_cold and ss_hot with its mean minus three sigma (seed 11); outside CI, about 2.5 CPU hours ([doc/mismatch.rst](doc/mismatch.rst)) |
| `make records` | the model over the band in both gain modes and over the IF, its LO feedthrough over 100 mismatch samples, the transistor two-tone at three levels in high gain and at -28 dBm a tone with its slope in low gain, blocking in both modes at tt and ss_cold, the model against a low-gain transistor conversion at every corner, and the wake-up, S11 and LNA noise figure of the whole macro extracted beside the leaf cells extracted, outside CI ([doc/model.rst](doc/model.rst), [doc/macro_records.rst](doc/macro_records.rst)) |
| `make figures` | the datasheet's curves in doc/figures (scripts/plot_datasheet.py), from the last `signoff run signoff/ophmix.toml` and `make records`; the PNGs are committed |

The project needs these tools: ngspice, yosys (with read_slang), Icarus
Verilog, KLayout with the kit's PCells, OpenROAD with OpenROAD-flow-scripts
(FLOW_HOME, /opt/orfs/flow by default), Magic (for the LEF, and through
signoff) and netgen (through signoff), Python 3.11 with numpy, scipy,
scikit-rf, matplotlib and spicelib (pinned in requirements.txt, with
pytest), and `signoff`, the sign-off command. `signoff
run signoff/NAME.toml` runs every check of a configuration and judges each
figure against the specification's limits. Its last line is the verdict, and
only a last line of SIGNOFF PASS is signed off. Items not met yet are listed
in signoff/pending and are still run and printed. CI (`.ci/run`) builds from
source, runs `make test` and runs `signoff run` on every configuration in
signoff/: ophmix (every row, leaf cells extracted, kind models),
ophmix_core (the assembled macro, kind analog, with DRC, LVS, its LEF and
conversion gain on the whole macro extracted), and lna, quad, ptat_bias,
if_load and level_shifter (the drawn cells, kind analog, each with DRC, LVS
and its extracted netlist). It prints each configuration's wall and CPU time
at the end.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: ptat_bias, lna, quad, if_load, level_shifter, and the analog top ophmix_core |
| rtl/ | the wake-up sequencer in SystemVerilog, the macro's black box (ophmix_core.sv), and in rtl/tb the sequencer's self-checking testbench and reset test |
| scripts/ | synthesis of the sequencer, its OpenROAD flow (flow_sequencer.py with its settings in scripts/flow), the SPICE netlist writer, the logic bench, the layout scripts (draw_core.py with one draw_CELL.py a drawn cell, and draw_macro.py for the macro, with macro_lef.tcl for its LEF), the finger merge for the extracted netlists, the two-tone reader, make typical's runner (typical.py), the pictures and the bench time table |
| benches/ | ngspice decks, one a figure group, the board parts they share, awake_core (the blocks wired as ophmix_core wires them, started awake without the sequencer), the model's block decks (benches/model), and the crossings and records configurations |
| ophmix/ | the gain extractor (with its wake-up and mode-change readers), the compression and blocking readers, which read ngspice waveform files, and the model with its bench and records |
| tests/ | the tests, tests/cases with the case generator, tests/faults with the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, model, design review, design failures, DSB noise estimate, crossings, mismatch, bench times, figures |
