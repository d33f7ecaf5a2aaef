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
SystemVerilog sequencer wakes it on a count of reference-clock cycles.

```
                 +-----------------+  out_cb  +------------------+
  rf_in ---+-----| lna             |--cmim--->| quad             |--+-- if_p
           |     | CB npn13G2      |          | 4 x npn13G2      |  |
     off-chip    | CE 3 x npn13G2  |--cmim--->| NMOS tails       |--+-- if_n
     choke       | rppd loads      |  out_ce  | LO via cmim      |  |
                 +-----------------+          +------------------+  if_load:
                          ^                      ^        ^        rppd || cmim,
                          | ib_cb, ib_ce         |   lo_p, lo_n    PMOS clamp
                 +-----------------+  ib_tail,   |
                 | ptat_bias       |--ib_lo------+
                 | dVbe, start-up  |
                 +-----------------+
                          ^ en, en_b                 clamp_off
  enable, rst_n,  +----------------+   +----------------+
  ref_clk, -----> | wake_sequencer |-->| level_shifter  |--> en, en_b, clamp_off (1.5 V)
  count[3:0]      | 1.2 V          |   | x 2            |
                  +----------------+   +----------------+
```

## Results

Every figure below comes from the schematic (transistors with estimated wire
loads, since nothing is drawn yet), in one whole run of `signoff run
signoff/ophmix.toml` at the corners of the specification. The model, the
layout, the sequencer testbench and its flow are not built yet, and their rows
stand in signoff/pending.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Conversion gain, RF 2.02 GHz, LO 2 GHz | at least 14 dB | 19.3 dB | 18.7 dB (ss_hot) |
| Conversion gain at 0.3 and 0.8 V of LO | at least 14 dB | | 18.2 dB (ss_hot, 0.3 V) |
| S11, 0.7 to 3 GHz | at most -8 dB | -17.2 dB | -14.7 dB (ss_hot) |
| LNA noise figure at 2 GHz (.noise) | at most 4 dB | 3.06 dB | 3.65 dB (ss_hot) |
| LNA noise figure, 10 mismatch samples | at most 4 dB | | 3.15 dB (tt) |
| Noise figure drop from cancellation (stretch) | at least 2 dB | 7.9 dB | |
| Power, both supplies, LO drive excluded | at most 10 mW | 2.75 mW | |
| Power-down current, both supplies | at most 2 uA | | 0.86 uA (ff_hot) |
| vcc current with the logic supply at 0 V | at most 2 uA | | 0.035 uA (ff_hot) |
| Wake-up to within 1 dB, count 5 | at most 200 ns | 200 ns | 200 ns (every corner) |
| Bias start-up | at most 100 ns | 36 ns | 54 ns (ss_hot) |
| Bias loop gain, peak | at most -3 dB | -9.3 dB | -9.2 dB (ss_cold) |

The corners are tt (1.5 V, 27 C), ss_cold (1.425 V, -40 C), ss_hot
(1.425 V, 85 C) and ff_hot (1.575 V, 85 C), with the resistor, capacitor and
HBT corners that go with them. The LNA noise figure is the LNA's own: the quad
switches' noise, which .noise lists separately, is left out of it and belongs
to the mixer's DSB figure. Wake-up reads the gain in windows of one IF period
from enable, so with the clamp released at 118.5 ns the window from 150 to
200 ns is the first that can count. The power-down current is almost all the
sequencer's clock gate with ref_clk running (0.86 uA of logic supply at
ff_hot), above the 0.7 uA share that the power-down budget gives the logic,
but within the limit. The DSB noise figure, the model's agreement, IIP3, the
sequencer's testbench and its flow have no figures yet. CI's run of the same
command on a clean clone gave the same figures.

## Ports

| Pin | Dir | Domain | Description |
|---|---|---|---|
| rf_in | in | RF | single-ended 50 ohm input, DC return through the off-chip choke (68 nH), fed through a DC block |
| lo_p, lo_n | in | RF | LO, differential, AC-coupled on chip, high impedance (about 2 kohm a side); 0.3 to 0.8 V peak to peak differential at the pins, 0.5 V nominal |
| if_p, if_n | out | 1.5 V | differential IF, for a next stage of 10 kohm in parallel with 1 pF |
| ref_clk | in | 1.2 V | 50 MHz reference |
| enable | in | 1.2 V | wake request, high to run, asynchronous |
| rst_n | in | 1.2 V | reset, low forces sleep, asynchronous |
| count0 to count3 | in | 1.2 V | wake-up count in reference cycles, static while enabled; 0 and 1 run as 2 |
| ready | out | 1.2 V | high once the IF clamp is released |
| vcc, vdd, gnd | supply | | 1.5 V analog, 1.2 V logic, common ground |

The LO swing is the open-circuit swing of a 50 ohm source a side, which the
pins see almost unloaded. Conversion gain is checked at both ends of the range
at ss_cold and ss_hot.

## Operation

When enable rises (with rst_n high), the bias starts at once and the IF clamp
stays closed. The sequencer's first gated reference edge catches enable, the
following edges count, and the clamp is released on edge count + 1. With a
count of 5 and enable 2 ns after a reference edge, ready rises 118.5 ns after
enable and the gain is within 1 dB of its final value by 200 ns. enable low
or rst_n low cuts every bias branch, pulls every npn13G2 base and tail gate
low, closes the clamp and clears the sequencer. With the logic supply absent
both level shifters read asleep.

## Use

Two commands, from the project's root, after `make all` has synthesised the
sequencer:

    make typical     # the whole macro at the typical corner, every bench, figures printed
    make test        # the gain extractor's tests (pytest)

The project needs these tools: ngspice, yosys (with read_slang), Icarus
Verilog, Python 3.11 with numpy and scipy (pinned in requirements.txt, with
pytest), and `signoff`, the sign-off command. `signoff run
signoff/ophmix.toml` runs every bench at every corner and judges each figure
against the specification's limits. Its last line is the verdict, and only a
last line of SIGNOFF PASS is signed off. Items not met yet are listed in
signoff/pending and are still run and printed. CI (`.ci/run`) builds from
source, runs the tests and runs `signoff run` on every configuration in
signoff/.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: ptat_bias, lna, quad, if_load, level_shifter, and the analog top ophmix_core |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer and the SPICE netlist writer |
| benches/ | ngspice decks, one a figure group, and the board parts they share |
| ophmix/ | the gain extractor, which reads ngspice waveform files |
| tests/ | the gain extractor's tests; tests/cases holds the case generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review table and the design failures met |
