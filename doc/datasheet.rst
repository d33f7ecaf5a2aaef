Ophmix datasheet
================

Ophmix is a wideband receive front end for IHP SG13G2, delivered as a hard
macro. It takes a single-ended 50 ohm input from 0.7 to 3 GHz through a
noise-cancelling balun LNA into a double-balanced npn13G2 mixer, and gives a
differential IF of 20 MHz. A PTAT bias cell holds the LNA's transconductance,
and so the input match, over temperature. The macro sleeps between bursts
and wakes on a pin-set count of reference-clock cycles, through a small
sequencer on the 1.2 V logic supply.

Block diagram
-------------

::

                 +-----------------+          +------------------+
  rf_in ---+-----| lna             |--cmim--->| quad             |--+-- if_p
           |     | CB 10 x npn13G2 |          | 4 x npn13G2      |  |
     off-chip    | CE 5 x npn13G2  |--cmim--->| NMOS tails       |--+-- if_n
     choke       | rppd loads      |          | LO via cmim      |  |
                 +-----------------+          +------------------+  if_load:
                          ^                      ^        ^        rppd || cmim,
                          |                      |   lo_p, lo_n    PMOS clamp
                 +-----------------+             |
                 | ptat_bias       |-------------+
                 | dVbe, start-up  |
                 +-----------------+
                          ^                          clamp
  enable, rst_n,  +----------------+   +----------------+
  ref_clk, -----> | wake_sequencer |-->| level_shifter  |--> bias enable, clamp (1.5 V)
  count[3:0]      | 1.2 V          |   | x 2            |
                  +----------------+   +----------------+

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
CI run, of e427847 (``signoff run signoff/ophmix.toml`` and ``signoff run
signoff/ophmix_core.toml``), on a clean clone. Those marked mismatch come
from ``make mismatch``'s commands outside CI on the circuits of 1f49fc1, all
five blocks extracted (doc/mismatch.rst). The minimum compression point is
the mean minus three sigma of 20 mismatch samples at ss_cold, its lowest
corner; without mismatch it is -22.6 dBm there. Those marked records come
from ``make records`` outside CI and are described in the model's notes
(doc/model.rst): the band at tt and ss_hot on 16631bf with all five blocks
extracted, and the flicker corner from a record run before the bias cell,
the IF load and the level shifter were drawn. Both were made before the
bias currents were built from unit devices. The LO levels at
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
     - 18.4
     - 19.0
     - 19.4
     - dB
     - leaf cells extracted, ophmix
   * - Conversion gain, whole macro extracted
     - 18.4
     - 19.0
     - 19.4
     - dB
     - whole macro extracted, ophmix_core
   * - Conversion gain at 0.3 and 0.8 V of LO, ss_cold and ss_hot
     - 18.0
     - 
     - 18.5
     - dB
     - leaf cells extracted, ophmix
   * - Conversion gain, model
     - 18.3
     - 19.0
     - 19.4
     - dB
     - model, ophmix
   * - Model against transistors, conversion gain
     - 0.03
     - 
     - 0.09
     - dB
     - model and leaf cells extracted, ophmix
   * - Conversion gain over 0.7 to 3 GHz, tt
     - 18.6
     - 
     - 19.4
     - dB
     - model, records
   * - S11, worst over 0.7 to 3 GHz
     - -19.2
     - -17.2
     - -14.9
     - dB
     - leaf cells extracted, ophmix
   * - LNA noise figure at 2 GHz, from .noise
     - 2.55
     - 3.03
     - 3.61
     - dB
     - leaf cells extracted, ophmix
   * - DSB noise figure at 20 MHz IF, estimate from .noise
     - 3.86
     - 4.50
     - 5.26
     - dB
     - model, ophmix
   * - Input 1 dB compression point, available power
     - -23.9
     - -19.6
     - -17.4
     - dBm
     - leaf cells extracted, ophmix; min from mismatch
   * - IIP3, two tones at 2.02 and 2.025 GHz, -35 dBm a tone
     - -12.4
     - -8.9
     - -6.5
     - dBm
     - leaf cells extracted, ophmix
   * - IIP3, model
     - -13.0
     - -9.7
     - -7.4
     - dBm
     - model, ophmix
   * - Input 1 dB compression point, model
     - -23.1
     - -20.3
     - -18.2
     - dBm
     - model, ophmix
   * - LO at the RF port, 2 GHz, LO 0.5 / 0.8 V
     - -102 / -98
     - -99.8 / -95.4
     - -97.4 / -93.1
     - dBm
     - leaf cells extracted, ophmix
   * - LO second harmonic at the RF port, 4 GHz, LO 0.5 / 0.8 V
     - -60.3 / -56.9
     - -59.3 / -55.8
     - -58.6 / -54.9
     - dBm
     - leaf cells extracted, ophmix
   * - LO third harmonic at the RF port, 6 GHz, LO 0.5 / 0.8 V
     - -93.7 / -89.4
     - -91.8 / -87.5
     - -90.1 / -85.9
     - dBm
     - leaf cells extracted, ophmix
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
     - leaf cells extracted, ophmix
   * - vcc current with vdd at 0 V, ff_hot
     - 
     - 
     - 0.027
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
     - 159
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
     - 5.7
     - 
     - mV
     - leaf cells extracted, ophmix
   * - LO at the IF pins, untrimmed, sigma of 10 samples, tt
     - 
     - 0.041
     - 
     - mV
     - leaf cells extracted, ophmix
   * - CB bias current, sigma over mean, 30 mismatch samples, ss_hot
     - 
     - 8.5
     - 
     - %
     - leaf cells extracted, mismatch
   * - S11, mean plus three sigma, 30 mismatch samples, ss_hot
     - 
     - 
     - -11.8
     - dB
     - leaf cells extracted, mismatch

The IF offset and the LO feedthrough are untrimmed. With a sigma of 5.7 mV,
three sigma (17 mV) is under 6 % of the 0.32 V peak differential IF range.
The LO residue's three sigma (0.12 mV) lies about 68 dB under it. Over 100
samples at tt the two sigmas are 4.96 mV and 0.052 mV. The drawn cells
alone give an S11 of -16.9 dB at tt and -14.6 dB at ss_hot (lna), a
conversion gain of 19.2 dB at tt and 18.6 dB at ss_hot (quad) and of 19.3
and 18.8 dB (if_load), a bias start-up of 63 ns at ss_hot (ptat_bias) and a
power-down current of 1.00 uA at ff_hot (level_shifter), each with the other
blocks as schematics.

Over mismatch the CB bias current spreads by 8.5 % (sigma) at ss_hot, S11
stays under -12.8 dB in every one of 30 samples, and the conversion gain
stays between 17.6 and 19.4 dB. Every bias current is set by ratios of unit
npn13G2 devices, so no trim is needed for the match.

The model's IIP3 lies within 0.55 dB of the transistor two-tone at ss_cold,
where both read lowest, 0.75 dB at tt and within 0.9 dB at every corner; its
compression point lies 0.5 to 0.9 dB under the compression bench's. The
transistor figures are the ones to design with. The whole macro extracted
reads 0.04 to 0.06 dB less conversion gain than its leaf cells extracted at
every corner, the cost of the top-level wiring.

The sequencer meets its timing at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate: setup slack 18.66 and
19.45 ns, hold slack 0.40 and 0.17 ns, after the stock OpenROAD flow with no
routing or antenna violation. Its testbench and reset test report no failure
on the RTL or the routed netlist.

Main curves
-----------

The curves are drawn by ``make figures`` (scripts/plot_datasheet.py), each
at tt and at the corner where its row reads worst. The S11, noise, wake-up
and compression curves come from the CI run of e427847 (``signoff run
signoff/ophmix.toml``, leaf cells extracted), and the band and two-tone
curves from ``make records`` on 16631bf (the model, and leaf cells
extracted), before the bias currents were built from unit devices.

.. figure:: figures/s11.png

   S11 at tt and ss_hot, from the match bench's Touchstone file.

.. figure:: figures/conversion_band.png

   Conversion gain over the RF band at tt and ss_hot, model.

.. figure:: figures/lna_nf.png

   LNA noise figure over the band at tt and ss_hot, from .noise.

.. figure:: figures/compression.png

   Conversion gain over RF input power at the four corners.

.. figure:: figures/two_tone.png

   IF output over RF input power, two tones at tt and ss_cold, with the
   IIP3 extrapolation from the -35 dBm level.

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
