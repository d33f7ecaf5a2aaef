Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
is in the design now. Figures come from schematic runs of ``signoff sim`` at
the corner named.

Signal path
-----------

LNA off at its first operating point
   The replica collectors were internal nodes, not the ports that the bias
   cell feeds, so no current reached the LNA. The replicas now sit on
   ``ib_cb`` and ``ib_ce`` themselves.

Quad tails out of saturation
   With a W/L of 40/1 the 30 uA mirror diode ran at a Vov near 0.35 V, more
   than the 0.28 V that the emitters leave. The tails are now 70/0.6 with a
   7/0.6 diode, for a Vov near 0.2 V.

Conversion gain still rising in the measured window (tt)
   The LO bias node carried 1.9 pF and was charged by 20 uA, so the quad took
   over 100 ns to bias and the first half of the window read 1.1 dB low. The
   decoupling capacitor was removed (see the next entry).

Wake-up at 250 ns (ss_cold)
   The IF common mode did not move until 130 ns after enable. At the cold
   corner the LO bias current (14 uA) had to charge the two 1 pF LO coupling
   capacitors through the base feed, and the tail gate filter (20 kohm and
   1 pF) drew its charge from the 21 uA mirror diode. The LO bias current is
   now 40 uA with 0.4 pF coupling capacitors, the tail filter is 4 kohm and
   0.5 pF, and the CB base decoupling is 1 pF. The quad is biased 110 ns
   after enable at ss_cold.

IF clamp that did not clamp (tt)
   A 4 um clamp PMOS has about 5 kohm on, against 1.1 kohm across the IF,
   so the IF carried 14.7 dB of gain 50 to 100 ns after enable, long before
   the release. The clamp is now 120 um (about 180 ohm).

Bias cell
---------

Start-up of 63 to 80 ns with a 20 uA core
   About 2 pF of mirror gates on a 20 uA diode gives a 15 ns time constant.
   The core runs at 40 uA (9 ns).

Output compliance of -3.2 % at ff_hot
   The output mirrors at W/L = 40 and L = 1 um had too little headroom. W/L
   was doubled at the same L.

Slow kick
   A PMOS kick into the common base slewed ``pgate`` in about 30 ns, because
   the Nx = 8 device's current is limited by its emitter resistor. The kick
   now sinks ``pgate`` directly.

Base driven to -0.3 V during the kick
   The loop device's gate-drain capacitance coupled the kick edge into the
   base. An NMOS follower on the kick node now holds the base up.

Start-up hold current of 1.4 uA (ff_hot)
   The hold device at L = 2 um drew too much while running. It is now
   L = 8 um (under 300 nA). Moving its source to the base removed the current
   but left the cell in the zero state on the ss_cold supply ramp, so that
   change was not kept.

Sense coupled high during a supply ramp
   Sense rose to about 0.75 V during the ramp, which held the kick off until
   the ramp ended. A 14 fF capacitor on sense and a wider copy device fixed
   it.

Restart after a short sleep took 161 ns (ss_cold)
   Sense stayed high through a 20 ns sleep, so the kick did not fire on the
   next enable. An NMOS gated by ``en_b`` now resets sense.

Logic and level shifter
-----------------------

Level shifter delay of 2.5 to 3.3 ns (ss_hot)
   A latch followed by a buffer chain was too slow, because an sg13_hv
   stage takes about 0.5 ns per fan-out of four on vcc and 0.9 ns on 1.2 V.
   Each output is now driven by a NOR of the 1.2 V input and a latch node
   (1.8 ns).

Sleep current of the logic over its allocation (ff_hot)
   With ref_clk running, the clock gate's internal clock inverters draw
   about 0.64 uA and the leakage of six reset flops and the gate another
   0.22 uA, 0.85 uA against the 0.7 uA share of the power-down budget. A
   first netlist of 34 cells drew 0.89 uA. The specification's limit of
   2 uA for the whole macro is met (powerdown, 0.86 uA), so the share was
   left as it is.

Sequencer flow
--------------

Stock power grid on a small core
   The kit platform's own grid stops on a core of about 47 by 47 um
   (PDN-0185). The flow takes a small grid of its own
   (scripts/flow/pdn.tcl): Metal1 rails, Metal4 straps and a Metal4/Metal5
   ring.

Rails into the ring
   With the Metal1 rails running on into the ring, a VDD short to count[1]
   on Metal3 under the ring took the detailed router 27 passes to clear.
   The rails now stop at the core edge, and the router finishes clean in
   one pass.

Layout
------

LVS refused both drawn schematics
   The estimated wire loads (cparasitic) count as ideal elements in LVS.
   They were removed from the lna and quad schematics once the cells were
   drawn, since the extracted netlists now carry the wiring.

Off-grid vias in both cells (DRC, 2,520 hits in the LNA)
   Via stacks were centred on a pin's computed centre, which lies off the
   5 nm grid (y = -0.0075 um on an npn13G2 emitter). The centres are now
   rounded to the grid.

LNA substrate ring corners (DRC CntB.a, CntB.b, Cnt.b, M1.c1)
   The vertical ptap1 strips overlapped the horizontal ones and their
   contacts collided. The vertical strips now stop where the horizontal ones
   begin.

Thick-oxide spacing in the tail row (DRC TGO.e, 16 hits)
   Each single-finger nmosHV PCell draws its own ThickGateOx, and at a 2 um
   finger pitch those boxes sat 0.18 um apart against 0.86 um. One box now
   covers the whole tail row.

Small gate-contact pads (DRC M1.d)
   The pull-downs' gate pads were 0.29 by 0.30 um, under the 0.09 um² Metal1
   area. They are now 0.30 by 0.32 um.

Middle metals of one-cut via stacks (DRC M2.d, M3.d, M4.d, 8 hits in the bias cell)
   A one-cut stack from Metal1 to Metal3, and the Metal2 to TopMetal1 stack
   at the sense capacitor, left its middle metals as 0.29 by 0.20 um pads
   (0.058 um²) against the 0.144 um² minimum area. The bias cell's script
   adds a 0.8 by 0.2 um pad on each middle metal of such a stack.

pSD notch between the clamp halves (DRC pSD.b, IF load)
   The clamp PMOS is drawn as two stacked six-finger PCells, each with its
   own pSD, and 0.6 um between their active areas left a 0.24 um notch
   against 0.31 um. A pSD box now fills the gap.

Metal5 notch at the IF taps (DRC M5.b, 4 hits in the IF load)
   The Metal5 stub from each IF via stack to its MIM plate was 5 nm shorter
   than the stack's own Metal5 pad, which left slivers at both ends. The stub
   is now taller than the pad.

Diode straps beside the emitter metal (M1.e, 2 hits in the bias cell)
   In the two diode-connected units of the bias cell's npn13G2 row, the
   Metal1 strap from base to collector stood 0.20 um from the device's
   0.7 um wide emitter metal over a 1.5 um run, where M1.e asks 0.22 um
   beside a line wider than 0.3 um. The kit's KLayout deck, as ``signoff
   run`` runs it, does not report this pair. The straps now stand 0.25 um
   from the emitter metal.

Bias start-up slower once drawn
   The extracted bias cell starts in 64.1 ns at ss_cold against 51.2 ns for
   its schematic and the 60 ns that the start-up budget allows. About 350 fF
   of wiring on pgate and pgate_loop, mostly coupling to vcc over the mirror
   rows, replaced the 20 fF estimate. The row's limit of 100 ns still holds,
   so the cell stays as drawn. Shorter or wider-spaced gate tracks over the
   mirror rows would win some of it back.

rf_in over its budget in the LNA's first low-gain layout (ss_hot)
   With the low-gain part first drawn, the LNA's own match bench (``signoff
   run signoff/lna.toml``, LNA extracted) read 0.425 pF at rf_in at 3 GHz,
   over the 0.42 pF budget, with 42 fF of new wiring. rf_in now reaches the
   low-gain CB's resistors and the shunt on a 0.8 um Metal5 line, and the
   low-gain CE sits under the CE devices, its coupling MIM beside the main
   one, so the new wiring is 30 fF and the cell reads 0.413 pF (0.406 pF
   with every block extracted).

LO pair unequal once the LNA grew
   The LNA's low-gain part widened it 80 um east, over lo_n's old return at
   x 234. Taken round the LNA, lo_n was 394 um against lo_p's 277 um, far
   outside the pair's 5 % budget. lo_n now comes down 5 um east of the LNA,
   and lo_p takes a hairpin west of the IF load: each is 334.12 um, with
   32.2 and 30.9 fF of wiring (``make layout``, the macro extracted less its
   cells).

Bias over mismatch
------------------

The spreads in this section come from ``signoff sim signoff/ophmix.toml match
--corner ss_hot --samples 30 --seed 11`` and the start-up times from
``signoff sim signoff/ophmix.toml startup``, on the schematic or on the leaf
cells extracted as named.

CB current spread of 15 % over mismatch (ss_hot)
   The kit draws one emitter-area factor per npn13G2 instance, 10 % one
   sigma whatever its Nx. The CB device (Nx 10) and its replica (Nx 1) were
   one instance each, and so were the core's 1x and 8x devices, so the CB
   current spread with two ratios of single instances (14 % and 6.7 %). An
   operating point of one sample failed in a dummy of the bias cell, whose
   self-heating network takes NaN at zero current. The CB is now ten Nx 1
   units against three replica units at 52 uA each, the CE replica is four
   Nx 1 units between five Nx 6 CE devices, and the core is two Nx 1 units
   against sixteen, each group drawn interleaved and symmetric. Every dummy
   npn13G2 gets selft=0 in the simulated netlist (scripts/merge_fingers.py).
   The extracted cells give a CB current sigma of 8.5 % and S11's mean plus
   three sigma of -11.8 dB.

Start-up of 74 ns with three CB replica units (ss_hot, schematic)
   Three replica units take 156 uA from ib_cb, and a mirror output three
   times as wide put about 40 % more gate on pgate, whose pole sets the slow
   tail of start-up. The mirror now runs at twice the current density (every
   device half as wide), which still holds each output within 3 % down to
   vcc - 0.22 V at ss_cold (a DC sweep of one diode and output pair at
   28 uA, kit models, run by hand). Start-up is 63 ns at ss_hot, extracted. The
   quad's tail reference became 32 uA, the nearest whole count of 8 um
   fingers to 30 uA.

Unit devices merged back by the extraction
   ``signoff extract`` groups the npn13G2 emitters that share their four
   nets and writes them as devices of the largest Nx that the schematic uses
   and that divides their count. With the CE drawn as three Nx 10, the ten
   separate CB units came out as one nx=10 device, and a mismatch run on the
   extracted LNA drew one factor for the whole CB. The CE is now five Nx 6,
   so the ten CB units, three CB replica units and four CE replica units come
   out as drawn. The five CE devices also average the CE ratio better.

Bias loop read by device name
   ``bias_loop`` read the core current from ``xq8``. The extraction names the
   sixteen unit devices X115 and so on, so the bench gave no figure on the
   extracted cell. It now takes the core current from the supply current
   less the four outputs.

Low-gain mode
-------------

The figures in this section come from ``signoff sim signoff/ophmix.toml`` runs
of the named bench on the schematic, while the mode was being sized.

Pair current per volt over a third of high gain's (tt)
   The first cut ran each low-gain branch at 0.52 mA with 110 ohm of emitter
   resistance, a branch of 161 ohm against the CB's 51 ohm, which should have
   given 0.32. The compression bench read 0.355 on the CB side, because the
   high-gain CB delivers less of its current into the pair than the
   degenerated branch does (0.72 of 1/r_e against 0.81). Its compression
   point was -12 dBm at tt, set by the branch's clip at 81 mV. Each branch
   now runs at 0.78 mA with 150 ohm, a ratio of 0.31 at tt and 0.32 at
   ss_cold, and -11.3 dBm at tt.

Low-gain CE 12 % weaker than its CB (tt)
   A 0.29 pF coupling capacitor made a divider with the CE units' input
   capacitance, so the CE output read 4.39 mS per volt against the CB's
   5.01 mS. The capacitor is now 1 pF. Idle, rf_in sees the off units'
   junctions in series with it, about the same whatever its size.

Low-gain devices took 128 fF at rf_in (tt)
   Ten CB units at 52 uA and eleven CE units at 68 uA, with a 60 um shunt
   switch, raised rf_in's capacitance at 3 GHz from 0.237 to 0.365 pF
   (``match``). Each off unit puts 2.8 fF on its emitter and 4.6 fF on its
   base. The low-gain CB is now five units at 156 uA and the CE four units at
   187 uA, whose replica runs at the CE line's 68 uA with its resistor
   carrying Vt ln(187/68) beside the units' drop, and the shunt switch is
   48 um. The low-gain devices now take 65 fF at tt.

Assembled macro
---------------

The macro is scripts/draw_macro.py; each entry below was found by the
ophmix_core configuration's own DRC and LVS (``signoff run
signoff/ophmix_core.toml --only drc,lvs``) or its conversion run.

DRC found npn13G2 devices it could not recognise (nSDB.e, 66 hits; CntB.h1, 148 hits)
   The first script cleared every text in the placed cells, so that only
   the macro's pins would name nets. The kit's DRC deck finds an npn13G2 by
   the text inside its device cell, so every HBT became plain diffusion
   with a bar contact in it. Only the blocks' and the standard cells' own
   port labels are cleared now, and the device cells keep theirs. Kit device
   cells also had to sit directly under the top cell, as they do in each
   block's own layout, so the blocks are flattened one level into it.

if_n shorted to the quad's emitter cross-over
   The quad's if_n bus sits under the Metal3 and Metal4 strips that cross
   the emitters over to the tails, and the first route left the bus on
   Metal3 beside them. if_n now climbs to Metal5, which is free over the
   quad's centre column, and joins the IF load there.

Bias cell's vcc in two pieces
   Inside the bias cell the mirror's source rail and its n-well tie are
   joined only by their shared label, which LVS of the cell alone takes as
   one net. With the labels cleared in the macro, LVS found a well of ten
   PMOS bodies apart from vcc. The macro's vcc strap now lands on the end of
   the source rail itself and reaches the rest through the cell's wiring, and
   LVS matches.

clamp_off and en_b through other nets (LVS)
   clamp_off climbed on Metal3 through one of the vcc via stacks on the
   clamp shifter's rail, and en_b crossed the bias cell on Metal3 through
   its pgate track. The rail stack at the shifter's output is left out, and
   both bias enables now run over the bias cell's edge on Metal4 and drop
   straight onto their switch gates.

One-cut stacks and wire ends (DRC M2.d, M3.d, M4.d; macro 3 um too tall)
   As in the bias cell, the middle metals of one-cut stacks were under the
   least area, and the macro's script now pads them. The RF input strip was
   drawn as a path with square ends, which put 3 um of TopMetal1 below the
   macro's edge; edge wires now end on it.

Whole-macro conversion three times slower than its leaf cells
   The conversion bench on the extracted macro took over 12 CPU minutes at
   tt, against 3.6 minutes for the same deck on the schematics. The standard
   cells and the wiring over the sequencer give the extraction 4,170
   capacitors, 3,039 of them under 0.1 fF and together 3.7 % of its
   capacitance, and their off-diagonal terms filled the matrix. The macro's
   netlist now moves every wiring capacitor under 0.1 fF between two nets to
   ground on both nets (scripts/merge_fingers.py under ``make layout``), so
   each net keeps its capacitance. The figures before and after are in
   :doc:`bench_times`.

Benches
-------

CE-grounded noise figure equal to the normal one
   A second ``noise`` run in one deck makes plots with the same names as the
   first, and ``setplot`` found the first run's. The deck now destroys the
   first run's plots before the second.

Switch noise charged to the LNA
   The LO reaches the quad bases through capacitors, so a static LO leaves
   both switches of each pair on, and their shot noise read as LNA noise
   (4.76 dB against 3.06 dB at tt). lna_noise now subtracts the four
   switches' contributions as .noise lists them.

Start-up zero-state check failed on a good start
   The first saved point of a ``uic`` transient is at 1 ps and carries about
   600 nA of displacement current. The check uses node voltages under 1 mV.

Whole-macro transients of 9.5 minutes (tt)
   The 26 sequencer cells at transistor level cost about 80 % of each time
   step. The conversion record was cut to 280 ns with a 10 ps step limit, at
   5.4 minutes.

CE rb + re probe lost on the extracted LNA
   lna_noise read the CE device's gx by name, but extraction merges the
   three parallel CE devices and renames them, so the bench stopped with an
   unknown device. The probe was dropped, and the noise figure itself still
   covers the CE's base resistance.

Power-down operating point at -40 C
   powerdown gives no figure at ss_cold and at the ss_cold_bcs crossing.
   The operating point of its two macros together does not converge
   (ngspice's temperature limiter receives NaN in the bias cell), while each
   macro alone does. No locked row runs powerdown there, so the case is
   listed in signoff/pending with the split deck's figures. With the routed
   sequencer netlist the same happened at tt. A start of the second copy's
   supply ramp at 0.1 V mended tt but not -40 C. The bench is now two decks
   of one macro each (powerdown and powerdown_novdd), whose operating points
   converge at every corner and crossing, -40 C included
   (:doc:`crossings`).

Model windows a rounding short of the record
   The LNA's large-signal record ended at 3 ns plus four RF periods, and
   the reader's window of four periods reached 20 fs past its end at
   ss_hot, so the model bench stopped. The record now runs half a period
   longer.

Model output split by ngspice's notes
   ngspice writes its notes to stderr, and with both streams in one file a
   note landed in the middle of a printed line at ss_hot, which the model
   then refused as garbled. Each block run now keeps stderr in a file of its
   own, and both are searched for errors.

First planted LNA fault left a floating capacitor
   A CE coupling capacitor entered at a tenth of its area, in the schematic
   and the layout script alike, left the drawn straps short of the smaller
   plates. The extracted LNA then had a floating capacitor, and lna_noise
   stopped with no operating point instead of failing its row. The planted
   fault is now the CE base feed returned to gnd, which schematic and
   layout carry alike, so LVS still matches and the rows fail on their
   figures.

Shorter transistor conversion in the model bench
   To save CI time, the model bench's transistor run was tried with the
   least count (2) and enable at 2 ns, read from 120 ns over two IF
   periods. It read 19.05 dB at tt against the conversion bench's 19.10 dB,
   but 18.15 dB at ss_cold against 18.53 dB, because the macro had not
   settled by then. The model bench runs the conversion bench's own deck
   again.

Power-down decks paced by an LO that was off
   With the LO source at 0 V swing, its 2 GHz pulse still put 30 ps edges
   into the time step every 0.25 ns, so a power-down run took 130 to 200 s
   at ff_hot whatever the step limit. The power-down decks now leave the LO
   pins on the source's 50 ohm alone, and a run takes 10 s.

LO leakage figures printed under wrong names
   ngspice's echo kept the quotes of ``"harmonic$harmonic""_dbm"``, so the
   first deck printed names that no row could read. The name is now built in
   a variable and written as ``{$name}_dbm``.

Planted LNA fault's layout build failed beside another
   The kit's PCell library writes each preprocessed PCell module to a fixed
   name in TMPDIR and deletes it after loading. Two fault builds that drew
   cells at once (the LNA's two entries) removed each other's files, and one
   build stopped with a missing ``/tmp/pnpMPA_code_pre.py``. Every KLayout
   draw in the Makefile now gets a TMPDIR of its own.

CI over its time budget with every block drawn
   The first whole run with all five cells extracted took 28 minutes on
   8 cores. The model bench ran its five block decks one after another
   (lna_large at a 0.5 ps step alone took 140 s a corner), the dsb_nf fault
   ran that bench again at four corners, and enable_pulse, the longest run,
   was dispatched last because its rows came last. The block decks now run
   side by side, the large-signal sweeps take three levels at a 2 ps step
   (IIP3 at tt moved from -8.19 to -8.18 dBm), compression takes five
   levels 3 dB apart, and the enable-pulse rows come first. The CI run of
   46d2998 still took 121.3 CPU minutes, 1.3 over the budget. With the
   parallel fingers merged (below) and a 20 ps step limit for the two
   benches that run the LO at 1 GHz, the CI run of 0596454 took 19.3 minutes
   and 92.7 CPU minutes (doc/bench_times.rst).

Shorter enable-pulse and model runs, dropped
   Two further cuts were tried for the CI budget. enable_pulse started awake
   with the pulse at 134 ns read its recovery 6 ns later at ss_cold (165 ns
   against 159 ns), since the pulse then falls before the IF has settled
   from the first release. The model's large-signal sweeps at two levels
   moved its IIP3 by 0.2 dB at tt and 0.4 dB at ss_cold. Both were dropped.

Every row paid for Magic's fingers
   Magic writes each gate finger of a drawn cell as its own instance. The
   bias cell's mirrors, drawn finger by finger between dummies, came out as
   152 devices (146 of them MOS) where the schematic has 22, and every
   transient of the macro evaluated each of them. Against the bias cell as a
   schematic, the extracted cell doubled a conversion run at tt (66 s
   against 37 s) for the same gain. The rows now simulate Magic's netlist
   with alike parallel fingers merged into one instance with m set to their
   count (scripts/merge_fingers.py, under ``make layout``). The kit's MOS
   models multiply current and charge by m and scale the threshold and
   mobility mismatch by 1/sqrt(m w l), the spread of the fingers' sum; their
   3 nm width and length mismatch is drawn once an instance, so the merge
   overstates that small term (0.3 % of a 1 um length). A mismatch sample
   is a new draw. The
   bias cell's 146 MOS instances become 20, the quad's 19 become 7 and the
   IF load's 12 become 6; the conversion run at tt takes 34 s and reads
   19.1018 dB against 19.1016 dB.

Planted quad fault stopped by its own build
   With the merge in ``make layout``, the quad's planted interleave fault
   (tail_interleave_unflipped) failed in its build, not in lvs: ``signoff
   extract`` refuses a layout that does not match its schematic, so no
   merged netlist could be written, and signoff counts a failed build as no
   catch. The fault's build now makes only the GDS, and lvs judges it.
