Ophmix datasheet
================

Ophmix is a wideband receive front end for IHP SG13G2, delivered as a hard
macro. It takes a single-ended 50 ohm input from 0.7 to 3 GHz through a
noise-cancelling balun LNA into a double-balanced npn13G2 mixer, and gives a
differential IF of 20 MHz. A PTAT bias cell holds the LNA's transconductance,
and so the input match, over temperature. A low-gain mode for strong
signals, set by gain_low, gives up about 10 dB of gain for about 8 dB more
input compression point and keeps the match. The macro sleeps between bursts
and wakes on a pin-set count of reference-clock cycles, through a small
sequencer on the 1.2 V logic supply.

Block diagram
-------------

::

                 +------------------+          +------------------+
  rf_in ---+-----| lna              |--cmim--->| quad             |--+-- if_p
           |     | CB 10 x npn13G2  |          | 4 x npn13G2      |  |
     off-chip    | CE 5 x npn13G2   |--cmim--->| NMOS tails       |--+-- if_n
     choke       | low gain: CB 5,  |          | LO via cmim      |  |
                 | CE 4, shunt      |          +------------------+  if_load:
                 +------------------+             ^        ^        rppd || cmim,
                      ^        ^ gl, gl_b         |   lo_p, lo_n    PMOS clamp
                 +-----------------+              |
                 | ptat_bias       |--------------+
                 | dVbe, start-up  |
                 +-----------------+
                          ^                          clamp
  enable, rst_n,  +----------------+   +----------------+
  ref_clk, -----> | wake_sequencer |-->| level_shifter  |--> bias enable, clamp, gain mode (1.5 V)
  count[3:0]      | 1.2 V          |   | x 3            |
                  +----------------+   +----------------+
  gain_low ------------------------------------^

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - Pin
     - Dir
     - Domain
     - Description
   * - rf_in
     - in
     - RF
     - single-ended 50 ohm input; DC return through an off-chip choke
       (68 nH, Q 20), fed through a DC block
   * - lo_p, lo_n
     - in
     - RF
     - LO, differential, AC-coupled on chip, about 2 kohm a side; 0.3 to
       0.8 V peak to peak differential at the pins, 0.5 V nominal
   * - if_p, if_n
     - out
     - 1.5 V
     - differential IF, for a next stage of 10 kohm in parallel with 1 pF
   * - ref_clk
     - in
     - 1.2 V
     - 50 MHz reference; asleep it reaches the sequencer's clock gate alone
   * - enable
     - in
     - 1.2 V
     - wake request, high to run, asynchronous
   * - rst_n
     - in
     - 1.2 V
     - reset, low forces sleep, asynchronous
   * - count0 to count3
     - in
     - 1.2 V
     - wake-up count in reference cycles, count0 the least significant,
       static while enabled; 0 and 1 run as 2
   * - gain_low
     - in
     - 1.2 V
     - high for low gain, static during a burst; no pull inside the macro,
       and without the logic supply the macro reads high gain
   * - ready
     - out
     - 1.2 V
     - high once the IF clamp is released
   * - vcc, vdd, gnd
     - supply
     -
     - 1.5 V analog, 1.2 V logic, common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - Analog supply vcc
     - 1.425 V
     - 1.5 V
     - 1.575 V
   * - Logic supply vdd
     -
     - 1.2 V
     -
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - RF input
     - 0.7 GHz
     -
     - 3 GHz
   * - LO swing at the pins, differential peak to peak
     - 0.3 V
     - 0.5 V
     - 0.8 V
   * - IF
     -
     - 20 MHz
     -
   * - Reference clock
     -
     - 50 MHz
     -

Electrical characteristics
--------------------------

Over the four sign-off corners: tt (1.5 V, 27 C), ss_cold (1.425 V, -40 C),
ss_hot (1.425 V, 85 C) and ff_hot (1.575 V, 85 C), LO 0.5 V, RF 2.02 GHz and
LO 2 GHz unless stated. Min and max are over the corners that the row runs
at. The source column says whether a figure comes from the model or from
transistors. "Leaf cells extracted" means all five analog blocks extracted
from their layouts and joined by the schematic's wiring, with the sequencer as its
routed netlist; "whole macro extracted" means the assembled macro extracted
from its own layout, every top-level wire and the sequencer's standard cells
included. The figures marked ophmix and ophmix_core are from the last whole
CI run, of 794d913 (``signoff run signoff/ophmix.toml`` and ``signoff run
signoff/ophmix_core.toml``), on a clean clone. Those marked mismatch come
from ``make mismatch``'s commands outside CI on the circuits of 1f49fc1, all
five blocks extracted (doc/mismatch.rst), except the CB current and S11
spreads, which come from its match command on 794d913 with the low-gain
devices drawn. The minimum compression point is
the mean minus three sigma of 20 mismatch samples at ss_cold, its lowest
corner; without mismatch it is -22.4 dBm there. Those marked records come
from ``make records`` outside CI and are described in the model's notes
(doc/model.rst): the band at tt and ss_hot on 794d913 with all five blocks
extracted, and the flicker corner from a record run before the bias cell,
the IF load and the level shifter were drawn, and before the bias currents
were built from unit devices. The LO levels at
the RF port are power into the 50 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 30

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Conversion gain, IF differential over RF pin voltage
     - 18.3
     - 18.9
     - 19.3
     - dB
     - leaf cells extracted, ophmix
   * - Conversion gain, whole macro extracted
     - 18.2
     - 18.9
     - 19.3
     - dB
     - whole macro extracted, ophmix_core
   * - Conversion gain at 0.3 and 0.8 V of LO, ss_cold and ss_hot
     - 17.8
     - 
     - 18.4
     - dB
     - leaf cells extracted, ophmix
   * - Conversion gain, model
     - 18.2
     - 18.8
     - 19.3
     - dB
     - model, ophmix
   * - Model against transistors, conversion gain
     - 0.04
     - 
     - 0.11
     - dB
     - model and leaf cells extracted, ophmix
   * - Conversion gain over 0.7 to 3 GHz, tt
     - 18.4
     - 
     - 19.2
     - dB
     - model, records
   * - S11, worst over 0.7 to 3 GHz
     - -16.4
     - -15.0
     - -13.3
     - dB
     - leaf cells extracted, ophmix
   * - LNA noise figure at 2 GHz, from .noise
     - 2.62
     - 3.11
     - 3.70
     - dB
     - leaf cells extracted, ophmix
   * - DSB noise figure at 20 MHz IF, estimate from .noise
     - 3.94
     - 4.58
     - 5.37
     - dB
     - model, ophmix
   * - Input 1 dB compression point, available power
     - -23.9
     - -19.5
     - -17.2
     - dBm
     - leaf cells extracted, ophmix; min from mismatch
   * - IIP3, two tones at 2.02 and 2.025 GHz, -35 dBm a tone
     - -12.3
     - -9.0
     - -6.6
     - dBm
     - leaf cells extracted, ophmix
   * - IIP3, model
     - -12.9
     - -9.6
     - -7.3
     - dBm
     - model, ophmix
   * - Input 1 dB compression point, model
     - -22.8
     - -20.0
     - -18.0
     - dBm
     - model, ophmix
   * - LO at the RF port, 2 GHz, LO 0.5 / 0.8 V
     - -101.7 / -97.1
     - -98.9 / -94.7
     - -96.4 / -92.3
     - dBm
     - leaf cells extracted, without the top-level wiring, ophmix
   * - LO second harmonic at the RF port, 4 GHz, LO 0.5 / 0.8 V
     - -59.6 / -56.3
     - -58.5 / -55.0
     - -57.8 / -54.1
     - dBm
     - leaf cells extracted, ophmix
   * - LO third harmonic at the RF port, 6 GHz, LO 0.5 / 0.8 V
     - -93.2 / -88.9
     - -91.3 / -87.1
     - -89.7 / -85.5
     - dBm
     - leaf cells extracted, without the top-level wiring, ophmix
   * - Flicker corner of the DSB noise figure, tt
     - 
     - 3 to 6
     - 
     - kHz
     - model, records
   * - Power, both supplies, LO drive excluded, tt
     - 
     - 2.94
     - 
     - mW
     - leaf cells extracted, ophmix
   * - Power-down current, both supplies, ff_hot
     - 
     - 
     - 0.89
     - uA
     - leaf cells extracted, the sequencer's cells without their layout capacitance, ophmix
   * - vcc current with vdd at 0 V, ff_hot
     - 
     - 
     - 0.080
     - uA
     - leaf cells extracted, ophmix
   * - Wake-up, enable to gain within 1 dB, count 5
     - 159
     - 160
     - 161
     - ns
     - leaf cells extracted, ophmix
   * - Wake-up after an 8 ns enable pulse, ss_cold
     - 
     - 
     - 158
     - ns
     - leaf cells extracted, ophmix
   * - Bias start-up, from enable or a supply ramp
     - 48
     - 49
     - 63
     - ns
     - leaf cells extracted, ophmix
   * - IF DC offset, untrimmed, sigma of 10 samples, tt
     - 
     - 6.6
     - 
     - mV
     - leaf cells extracted, ophmix
   * - LO at the IF pins, untrimmed, sigma of 10 samples, tt
     - 
     - 0.036
     - 
     - mV
     - leaf cells extracted, ophmix
   * - CB bias current, sigma over mean, 30 mismatch samples, ss_hot
     - 
     - 6.2
     - 
     - %
     - leaf cells extracted, mismatch
   * - S11, mean plus three sigma, 30 mismatch samples, ss_hot
     - 
     - 
     - -11.8
     - dB
     - leaf cells extracted, mismatch

The macro's top-level LO wiring raises the LO at the RF port at 2 and 6 GHz
above the table's two rows at those frequencies, which were not run on the
whole macro.

The IF offset and the LO feedthrough are untrimmed. With a sigma of 6.6 mV,
three sigma (20 mV) is about 6 % of the 0.32 V peak differential IF range.
The LO residue's three sigma (0.11 mV) lies about 69 dB under it. Over 100
samples at tt the two sigmas are 4.96 mV and 0.052 mV. The drawn cells
alone give an S11 of -14.8 dB at tt and -13.1 dB at ss_hot (lna), a
conversion gain of 19.1 dB at tt and 18.5 dB at ss_hot (quad) and of 19.3
and 18.7 dB (if_load), a bias start-up of 63 ns at ss_hot (ptat_bias) and a
power-down current of 1.00 uA at ff_hot (level_shifter), each with the other
blocks as schematics.

Over mismatch the CB bias current spreads by 6.2 % (sigma) at ss_hot and
S11 stays under -12.4 dB in every one of 30 samples (794d913), and the
conversion gain stays between 17.6 and 19.4 dB (1f49fc1). Every bias current is set by ratios of unit
npn13G2 devices, so no trim is needed for the match.

The model's IIP3 lies within 0.61 dB of the transistor two-tone at ss_cold,
where both read lowest, 0.62 dB at tt and within 0.75 dB at every corner; its
compression point lies 0.3 to 0.8 dB under the compression bench's. The
transistor figures are the ones to design with. The whole macro extracted
reads 0.05 to 0.06 dB less conversion gain than its leaf cells extracted at
every corner, the cost of the top-level wiring.

The sequencer meets its timing at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate: setup slack 18.66 and
19.45 ns, hold slack 0.40 and 0.17 ns, after the stock OpenROAD flow with no
routing or antenna violation. Its testbench and reset test report no failure
on the RTL or the routed netlist.

Low-gain mode
-------------

With gain_low high, a degenerated CB and CE pair of their own and a switched
shunt at rf_in take over from the high-gain devices, whose bias feeds are
steered away. The match is kept, and the RF current into each quad pair per
volt at the pin falls to about a third, so the quad's tails and the CB branch
clip about 8 dB later. Each mode's figures, from the CI run of 794d913
(leaf cells extracted) unless marked records:

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Characteristic, tt (worst corner)
     - High gain
     - Low gain
     - Unit
     - Source, run
   * - Conversion gain, small-signal, 2.02 GHz
     - 18.9 (18.3, ss_hot)
     - 8.5 (8.1, ss_cold)
     - dB
     - leaf cells extracted, ophmix
   * - Gain step, high less low
     - 
     - 10.39 (10.17, ss_hot)
     - dB
     - leaf cells extracted, ophmix
   * - S11, worst over 0.7 to 3 GHz
     - -15.0 (-13.3, ss_hot)
     - -17.4 (-12.8, ss_hot)
     - dB
     - leaf cells extracted, ophmix
   * - LNA noise figure at 2 GHz, from .noise
     - 3.11 (3.70, ss_hot)
     - 10.69 (11.07, ff_hot)
     - dB
     - leaf cells extracted, ophmix
   * - DSB noise figure at 20 MHz IF, estimate from .noise
     - 4.58 (5.37, ss_hot)
     - 12.86 (13.35, ff_hot)
     - dB
     - model, ophmix
   * - Input 1 dB compression point
     - -19.5 (-22.4, ss_cold)
     - -11.3 (-14.0, ss_cold)
     - dBm
     - leaf cells extracted, ophmix
   * - IIP3, transistor two-tone (-35 and -28 dBm a tone)
     - -9.0 (-12.3, ss_cold)
     - -1.5 (-4.3, ss_cold)
     - dBm
     - leaf cells extracted, ophmix and records
   * - IIP3, model
     - -9.6 (-12.9, ss_cold)
     - -1.1 (-4.3, ss_cold)
     - dBm
     - model, ophmix
   * - Power, both supplies, LO drive excluded
     - 2.94
     - 3.61
     - mW
     - leaf cells extracted, ophmix
   * - Power-down current, ff_hot
     - 0.89
     - 0.89
     - uA
     - leaf cells extracted, the sequencer's cells without their layout capacitance, ophmix
   * - Blocker 100 MHz above a -50 dBm wanted that moves its gain 1 dB
     - -19.0 (-21.8, ss_cold)
     - -13.9 (-16.6, ss_cold)
     - dBm
     - leaf cells extracted, records

gain_low may move at any time while awake. The gain is within 1 dB of its
new value 64 ns after gain_low rises and 134 ns after it falls, at ss_cold,
the slowest corner, and the IF common mode moves by under 0.04 mV. Asleep,
gain_low draws nothing beyond its level shifter's leakage. In high gain, the
idle low-gain devices put about 100 fF on rf_in (0.406 pF in all at 3 GHz
and ss_hot and 0.408 pF at ss_cold, within the 0.42 pF that keeps S11 over
mismatch at ss_hot under -10 dB)
and add 0.09 dB to the LNA noise figure at ss_hot.

Main curves
-----------

The curves are drawn by ``make figures`` (scripts/plot_datasheet.py), each
at tt and at the corner where its row reads worst. The S11, noise, wake-up
and compression curves come from the CI run of 794d913 (``signoff run
signoff/ophmix.toml``, leaf cells extracted), the band and blocking curves
from ``make records`` on 794d913, and the two-tone curve from ``make
records`` on 16631bf (leaf cells extracted), before the bias currents were
built from unit devices.

.. figure:: figures/s11.png

   S11 at tt and ss_hot, from the match bench's Touchstone file.

.. figure:: figures/conversion_band.png

   Conversion gain over the RF band at tt and ss_hot in both gain modes,
   model.

.. figure:: figures/lna_nf.png

   LNA noise figure over the band at tt and ss_hot, from .noise.

.. figure:: figures/compression.png

   Conversion gain over RF input power at tt and ss_cold, in high gain
   (solid) and low gain (dashed).

.. figure:: figures/two_tone.png

   IF output over RF input power, two tones at tt and ss_cold, with the
   IIP3 extrapolation from the -35 dBm level.

.. figure:: figures/blocking.png

   Change of a -50 dBm wanted's gain at 2.02 GHz against a blocker at
   2.12 GHz, at tt and ss_cold in both gain modes, transistors.

.. figure:: figures/wakeup.png

   Wake-up at tt and ss_cold: gain over one IF period slid in 1 ns steps,
   count 5, with the sequencer at transistor level.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - Layout (GDS)
     - build/gds/ophmix_core.gds, from ``make layout`` (scripts/draw_macro.py
       over the drawn cells and the sequencer's routed GDS); not committed
   * - Abstract (LEF)
     - build/lef/ophmix_core.lef, written by Magic under ``make layout``,
       pins on TopMetal1 and every metal inside under an obstruction
   * - SPICE netlists
     - circuits/ophmix_core.sp with one subcircuit a block in circuits/, and
       the sequencer's routed netlist build/rtl/wake_sequencer.sp from
       ``make all``; the extracted macro is build/merged/ophmix_core.spice
   * - Black box
     - rtl/ophmix_core.sv, the macro's ports for the chip's netlist
   * - Model
     - ophmix/model.py, with its parameters from ophmix/model_bench.py at each
       corner (doc/model.rst)

Layout
------

The macro is 396 x 244 um (96,624 um²), with RF and LO on the south edge, the
IF on the north edge and the logic pins on the east edge. The README's ports
table gives each pin's side and position, and its layout section the wiring
on each RF net and each cell's supply drop.

.. figure:: figures/ophmix_core_layout.png

   The assembled macro: the LNA over rf_in, the quad and the IF load above
   it, and the bias cell, level shifters and sequencer on the east side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn area
   * - lna
     - 15,677 um² (196 x 80 um)
   * - quad
     - 12,507 um² (199 x 63 um)
   * - ptat_bias
     - 7,676 um² (120 x 64 um)
   * - if_load
     - 3,055 um² (86 x 36 um)
   * - level_shifter
     - 927 um² (41 x 23 um), placed twice

Each cell is drawn by scripts/draw_core.py from the kit's PCells.

.. figure:: figures/lna_layout.png

   LNA.

.. figure:: figures/quad_layout.png

   Quad, with the switches as a cross-quad and interleaved tails.

.. figure:: figures/ptat_bias_layout.png

   PTAT bias cell, the mirror diode and loop device interdigitated.

.. figure:: figures/if_load_layout.png

   IF load and clamp, mirrored about the IF axis.

.. figure:: figures/level_shifter_layout.png

   Level shifter.
