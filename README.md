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

Every figure below is from the schematic (transistors with estimated wire
loads; nothing is drawn yet), made by `signoff run signoff/ophmix.toml` at
the corners of the specification. The model, the layout, the sequencer
testbench and its flow are not built yet, and their rows stand in
signoff/pending.

RESULTS_TABLE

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

The LO swing is the open-circuit swing of a 50 ohm source, which the pins see
almost unloaded. Below 0.3 V the quad no longer switches hard, and above 0.8 V
the base peaks rise more than 0.3 V above the IF collectors at the cold
corner.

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
