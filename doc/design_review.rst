Design review
=============

The PUF tile plan was reviewed before design work started, by reviewers who saw
only the requirements and the plan, and a second reading of the plan added the
S cases. The reasoning behind each case is kept in the review record of the
architecture and in the study documents. This table keeps the failing case with
its deciding figure, the fix and the test or run that covers it. When the
architecture changes, have it reviewed by one reviewer who sees only the
requirements and the new plan, and add the findings as new rows.

sigma_D is the spread of the current difference at an amplifier's inputs with
8 rows active.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With M6 at the common source, a cell started from idle reaches 90 % of
       its current 19 to 21 ns after the row edge at ss_hot, so the 10 ns
       decision row fails.
     - blocker
     - The loops are biased while PEN is high and M6 switches only M5's
       branch, so no read contains a start-up. t_pu is a datasheet figure.
     - LVS of puf_cell with the VLOOP port. ``make study KIT=sky130``: the
       powerup, powerup_high and switch benches (doc/puf/cell_study.md,
       power-up and output switch). The output switch misses 1 ns there.
       ``signoff sim signoff/puf_sky130.toml read``: the decision at ss_hot
       is 5.91 to 6.10 ns on the extracted tile (doc/puf/tile.md).
   * - R2
     - Under tt_mm mismatch, ideal comparators on random 8-cell columns flip
       about 10 % of bits between 1.8 V, 27 C and 1.62 V, -40 C.
     - blocker
     - Each candidate is judged by a cell Monte Carlo of at least 100 fixed
       seeds, at most 2 % at each box corner.
     - ``make study KIT=sky130``: the cell_mc bench, 100 seeds of 16 cells at
       tt and four other processes (doc/puf/cell_study.md, bit error). The
       mc bench of ``signoff run`` on the extracted tile, 16 samples of 4
       chips at each box corner: reliability 95.5 % at -40 C and 1.62 V,
       the worst point (doc/puf/statistics.md).
   * - R3
     - At tt, 1.62 V and -40 C, M2 has 129 mV of V_DS against 151 mV of
       V_DSAT and sits in triode.
     - serious
     - A headroom item of 50 mV for the 3-sigma cell at the low supply, and a
       pfet_01v8_lvt PMOS mirror.
     - ``make study KIT=sky130``: the headroom bench at tt and ss, 1.62 V,
       -40 and 125 C, 100 seeds (doc/puf/cell_study.md, headroom).
   * - R4
     - With diode input loads the bitline rises to 0.76 V on SKY130 at
       ss_cold, and a latch whose sources sit there makes no decision in
       59 ns.
     - blocker
     - Linear loads, the bitline at most 100 mV on SKY130 and 50 mV on
       SG13G2, and a latch time constant of at most 0.3 ns at ss_cold and
       ss_hot.
     - ``make amplifier-study KIT=sky130``: the decision bench at ss_cold and
       ss_hot, 2 nA to 0.2 uA (doc/puf/amplifier.md, figures); the trip bench
       prints the bitline level at the seven corners. The read bench on the
       extracted tile decides within 4.73 to 6.10 ns at the seven corners
       (doc/puf/tile.md).
   * - R5
     - A minimum latch pair has 31 mV of offset sigma against a 1 to 2 mV
       column difference, so the bit follows the larger column in 52 % of
       decisions.
     - serious
     - An entropy floor of 15 %, an offset budget of sigma_D / 3, the
       challenge_distance row and the correct_8rows stretch row.
     - The cell_mc bench's spread (doc/puf/cell_study.md); the amplifier
       study's offset bench, 32 samples at four corners; the pair bench of
       ``signoff run`` (correct_8rows, 64 samples). The chal bench of
       ``signoff run``, 8 samples of 4 chips: challenge distance 30.1 %
       against 33.2 % for ideal comparators on the same chips.
   * - R6
     - A shared imbalance of 0.1 sigma_D moves every bit to 54 % and fails a
       per-bit uniformity row one time in five.
     - serious
     - An imbalance budget of 0.03 sigma_D, equal output loads and dummy
       inputs loaded like inner ones.
     - The amplifier study's trip bench, beside a dummy and inner, at the
       seven corners (doc/puf/amplifier.md, figures). The bits bench of
       ``signoff run``, 256 chips: every bit between 41.8 % (bit 7) and
       55.5 % (bit 5).
   * - R7
     - The thesis form moves -52 % and +77 % over the supply on SG13G2, and
       two of three length-ratio sizings had a second operating point.
     - serious
     - The thesis form is dropped, and the SG13G2 cell must show no second
       operating point and no dead cell to 3 sigma.
     - The SG13G2 cell study, to come.
   * - R8
     - The amplifier's own rings tie its n-well, so deleting the tile's ring
       leaves LVS passing.
     - serious
     - The fault removes puf_sa's own n-tap ring, the only tie of its
       isolated n-well.
     - The no_guard_ring fault in ``signoff run`` (caught by lvs of puf_sa),
       and tests/test_amplifier.py, which checks that the amplifier's n-well
       is one region inside the cell, tied by exactly one n-tap ring.
   * - R9
     - 8 samples of 4 chips give 256 comparisons, and a truly 96 % reliable
       tile reads under 95 % 21 % of the time.
     - serious
     - 16 samples of 4 chips and a design target of 97.5 %.
     - The mc bench of ``signoff run``: 95.5 % at -40 C and 1.62 V,
       95.7 % at -40 C and 1.98 V, 97.3 % and 97.5 % at 125 C, so the
       row holds and the target does not at -40 C.
   * - R10
     - The CI estimate left out the mirror fault's 256 evaluations and
       assumed 3 s per evaluation where a probe took 12 s.
     - serious
     - About 1,150 evaluations per kit at 3 s each, from the biased operating
       point with coarse steps.
     - Fresh clone, empty HOME, ``CI=true``, ``/usr/bin/time -v bash
       .ci/run`` on 8 cores. Before (commit f6e4515, Sparse, no statistics
       benches): 8 min 1 s and 53.6 CPU minutes. After (this change, KLU
       and ``set ngbehavior=hsa``, with the mc, bits and chal benches and the
       mirror fault, commit 9dacee9): 36 min 38 s and 234 CPU minutes, of
       which signoff's spec check took 1,377 s, its faults check 779 s and
       DRC 92 s. The wall time is under the hour of the requirement. Per chip with 8 processes at once (the
       command logs of that run): an mc chip, one load and two reads,
       20.2 s on average (256 chips, 5,175 CPU seconds); a bits chip 12.9 s
       (256 chips, 3,304 s, and as much again for the mirror fault); a chal
       chip 20.4 s (32 chips, 654 s). One read
       is about 9 s of analysis with the 20 ps step that the trip-point
       check needs, and loading the tile takes about 5 s. The SKY130 part
       misses its 22-minute share of the 45-minute budget. The operating
       point takes about 1.3 s of a read (0.6 s with ``option noopiter``,
       same solution). Starting it from a stored solution and giving the
       read bench a short settled read were not tried.
   * - R11
     - ff_cold, not ff_hot, is the energy corner, with 2.05 to 2.2 times the
       tt cell current.
     - minor
     - The energy budget is worked at ff_cold and 1.98 V with the loops'
       static current in every cycle.
     - ``signoff sim signoff/puf_sky130.toml read``: 4.22 to 4.33 pJ a bit
       at ff_cold in a 10 ns cycle, the highest of the seven corners
       (doc/puf/tile.md). The cell_mc bench gives the cell current at every
       corner.

The reviewers found sound the return to nominal conditions inside one run, the
tt-only rows, the SG13_dev PCells in plain Python, the mirror fault's effect
on bit 3, the leakage of a disabled cell, and the settling, latch and
statistics arithmetic. Kickback between the two amplifiers on one bitline
waits for the amplifier.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Thermal noise on a 30 fF bitline is 0.53 mV on a difference, 0.18 of
       a 3 mV sigma_D, so two reads of one chip differ in 8.0 % of bits.
     - blocker
     - An input-referred noise budget of 0.02 sigma_D, about 1 % of bits
       between two reads.
     - ``python3 scripts/noise_flip.py 0.18`` (10^6 bits, seed 1) gives
       8.04 % against 8.00 % in closed form. The amplifier study's noise
       bench (.noise) and its noisereads bench at tt and 125 C
       (doc/puf/amplifier.md, noise). The mc, bits and chal benches hold a
       seeded source at every bitline and latch input; two noisy reads of
       64 chips at tt, 1.62 V and 125 C differ in 2.15 +- 0.64 % of bits
       (the repeat bench, doc/puf/statistics.md).
   * - S2
     - After 0.5 ns of equalization with a 0.1 ns time constant, 12 mV is
       left between the latch outputs against a 3 mV spread, so a read can
       repeat the last response.
     - serious
     - t_eq is a datasheet figure set at ss_cold and ss_hot from a read that
       follows an opposite one.
     - The amplifier study's backtoback bench, 16 samples at ss_cold and
       ss_hot, t_eq from 0.25 to 2 ns (doc/puf/amplifier.md, t_eq). The read
       bench on the extracted tile with t_eq = 2 ns: one bit differs in 3 of
       28 runs, so the case stays open (doc/puf/tile.md, back-to-back
       reads).
   * - S3
     - A column bench on a fixed regulated rail reads about 0 % whatever the
       regulator does, while the SG13G2 cell moves 3 % per 1 % of rail.
     - serious
     - With a regulated rail the column bench holds the regulator and the PEN
       footer under the whole tile load.
     - The SG13G2 column bench, to come. SG13G2 takes the reverse
       short-channel loop, so the rail is only the fallback.

Budget review
-------------

The tile's measured costs and the amplifier's misses changed the budgets, so
one reviewer read the requirements and the revised plan and worked each case
below as arithmetic on the plan's figures. The last column names the runs of
the statistics benches that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - About 1,150 chip reads a kit at 9 s, with a second load in every
       two-point run, put both kits' CI past the hour.
     - blocker
     - A CI budget of 45 minutes on 8 cores for both kits, KLU, the short
       read, one load for both reads of an mc chip.
     - R10 in the first table holds the measured parts.
   * - B2
     - A short read that starts from an operating point with EQ low leaves
       the reset nodes at levels set by leakage, and one chip cannot show
       an error of 0.3 sigma_D.
     - serious
     - The short read starts from the idle operating point, as the read
       bench's settled read does, and is checked by the trip points of 8
       amplifiers at three temperatures and by the read bench's chips.
     - The shortcheck bench at -40, 27 and 125 C and the settled bench on
       the read bench's 28 chips (doc/puf/statistics.md, checks).
   * - B3
     - trnoise draws new values at every run whatever the seed, and a white
       source scaled to the .noise rms injects only part of it.
     - serious
     - One trrandom value a read at every bitline and latch input, with the
       rms of the .noise analysis at that supply and temperature.
     - tests/test_study_reads.py (two reads draw different values on the
       same mismatch, and a seed run twice gives the same bits); the repeat
       bench, 2.15 +- 0.64 % against the amplifier study's 1.95 %.
   * - B4
     - The loads' thermal noise needs an averaging time of at least
       10^6 kT / (V_BL I_col) for 0.02 sigma_D, past the 10 ns read.
     - serious
     - Raise the bitline power through M5.
     - The amplifier revision, to come.
   * - B5
     - The allocations of cells, noise and memory do not add up to 97.5 %,
       and the offset drift has no budget.
     - serious
     - An allocation of cells 1.2 %, noise 0.85 %, offset drift 0.3 % and
       memory 0.2 %, and a drift budget of 3 % of sigma_D.
     - The amplifier revision, to come; the mc bench gives the total
       (doc/puf/statistics.md).
   * - B6
     - A deck of several tiles loads far more slowly than the tiles one by
       one, so a 16-tile deck spends minutes loading in every run.
     - serious
     - One ngspice process for each chip.
     - daedal.studies.reads runs one process for each chip. With the kit's
       compatibility mode (``set ngbehavior=hsa`` in the ``[spice]`` init
       lines) the extracted tile's subcircuit and parameter expansion takes
       4.2 s instead of 51.6 s (tt, seed 1, one process alone), with the same
       figures to every printed digit in the read bench.

Sense amplifier review
----------------------

The amplifier form (linear loads, a static PMOS preamplifier with an output
equalizer, and a StrongARM latch, in doc/puf/amplifier.md) was reviewed by one
reviewer who saw only the requirements and the plan, with schematic-level
decks of its own on the kit's continuous models, ideal current sources for the
cells and latch sizes of its own choosing. Figures in the case column are the
reviewer's. The fix column says what was done and the last column names the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The offset (0.64 uA at tt, 0.68 uA at ss_hot over 40 samples) misses
       sigma_D / 3 when sigma_D is read as a column difference and turned
       into a bitline voltage with two loads in parallel.
     - blocker
     - None needed for the unit: sigma_D is a difference of amplifier input
       currents, and the reviewer's figures, given as column differences, are
       0.32 and 0.34 uA at the input. The measured offset is the study's
       figure against sigma_D at each corner.
     - The offset bench, 32 samples at tt, ss_cold, ss_hot and ff_cold
       (doc/puf/amplifier.md, offset).
   * - A2
     - The bitline level of 68 to 76 mV in the plan does not follow from the
       column currents in the requirements (46 mV at tt).
     - serious
     - None needed: the requirements quote the column current of an earlier
       cell (12.3 uA at tt); the drawn cell gives 18.3 uA, and the plan's
       level comes from extracted columns with both neighbours' loads.
     - The decision and pair benches print the bitline currents; the noise
       bench prints the bitline level.
   * - A3
     - The cells' own noise alone is about 0.06 sigma_D on a difference, and
       with the preamplifier's noise two reads differ in about 5 % of bits
       against the 1 % budget.
     - blocker
     - The amplifier budget stays; its own part was cut by the faster
       preamplifier, and the miss is listed with its figure. The cell's noise
       is the cell's and is not mended by the amplifier.
     - The noise bench (.noise of the amplifier with the columns) and the
       noisereads bench, 16 chips of 64 reads at tt and 125 C.
   * - A4
     - Noise sources at the bitlines and latch nodes alone would miss the
       preamplifier's noise, most of the total.
     - serious
     - The latch-node sources are placed at the preamplifier outputs P and Q,
       which are the latch's inputs, with the preamplifier's own noise.
     - The noisereads bench and its run without sources (quiet).
   * - A5
     - The latch's PMOS pair under the tail and input devices is too slow at
       ss_cold (about 1.1 ns an e-fold; no decision at 2 nA).
     - blocker
     - The latch tail and PMOS cross pair are pfet_01v8_lvt (0.35 um).
     - The decision bench at ss_cold and ss_hot, 2 nA to 0.2 uA.
   * - A6
     - t_act of 6 ns breaks the 4 ns budget of the plan, and with 4 ns the
       offset grows to about 1.5 sigma_D at ss_hot.
     - serious
     - t_act stays 6 ns with a preamplifier three times faster than the
       reviewed one; the decision row (10 ns) still holds it, and the tile
       part re-budgets the cycle.
     - The offset bench at t_act = 6 ns; the read bench of the tile.
   * - A7
     - The middle nodes of the series preamplifier loads keep the last read,
       so the trip moves by 82 nA at ss_hot after an opposite read with
       t_eq = 1 ns.
     - serious
     - None needed at the drawn size: the loads are 2 um long, not the 6 um
       that was reviewed (the 16 um width needs the shorter loads too), and
       no decision differs after an opposite read.
     - The backtoback bench, 16 samples at ss_cold and ss_hot, t_eq from
       0.1 to 2 ns, each first read forced with 10 uA.
   * - A8
     - A dummy whose outer input carries no current moves the trip of the
       amplifier beside it by 0.15 to 0.17 sigma_D.
     - serious
     - Not fixed in the amplifier: the reviewer's remedy is a half-column
       replica on the dummy's outer input, which belongs to the tile. The
       miss is listed with its figure.
     - The trip bench, beside a dummy and inner, at the seven corners.
   * - A9
     - A neighbour held in reset moves an inner trip by about 0.05 sigma_D.
     - minor
     - None needed: the dummies are full copies on the same EQ and SAEN.
     - The kickback bench, with the neighbour forced either way.
   * - A10
     - Unequal loads on OUT and OUTB move the trip by up to 0.007 sigma_D.
     - minor
     - Each latch node drives one inverter of the same size; the tile loads
       OUTB like OUT.
     - The trip bench (equal loads).
   * - A11
     - The preamplifier tail is not switched by PEN and draws about 41 uA for
       the tile while PEN is low.
     - minor
     - Not fixed in the amplifier: its tail's gate is on VSS, so the ten
       amplifiers draw their preamplifier current (about 5 uA each at tt)
       whenever VDD is up. A PEN-driven gate needs a port that the tile part
       adds with the PEN driver.
     - None yet; the tile part measures the supply current with PEN low.
   * - A12
     - The bitline level was not checked at ff_hot, sf and fs.
     - minor
     - The bitline level is printed at every corner of the trip bench.
     - The trip bench.

Tile review
-----------

The tile plan (netlist, floorplan, read cycle and read bench) was reviewed by
one reviewer who saw only the tile's requirements, the architecture, the
specification and the plan, with the figures of the finished cells. The plan
then held a tenth, dummy column driving BLD, a 6 ns t_act in a 12 ns cycle
and a conditioning read forced by currents into the bitlines.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The plan's loop figures disagreed by about 20 %, and at the larger
       one ten columns would spend 5.4 pJ a bit.
     - blocker
     - The energy is measured on the extracted tile at every corner, not
       estimated.
     - The read bench: 4.33 pJ a bit at ff_cold at most.
   * - T2
     - A conditioning read forced by 4 uA bitline steps leaves about 16 %
       of bits unflipped, and nothing checked it.
     - blocker
     - The bench holds every latch in the opposite state by .ic, from the
       settled read's decision, and refuses the figures unless all 8
       outputs started opposite.
     - The read bench prints opposite_bits, 8 in all 28 runs.
   * - T3
     - A last crossing taken over the whole cycle finds the reset edge,
       and a bit that never moves has no crossing.
     - serious
     - Each output is judged between the challenge edge and the rise of
       SAEN, and a bit that stays on its rail counts as settled at the
       edge.
     - tests/test_study_tile.py (reset after SAEN, outputs that never move);
       the waveform check in daedal.studies.tile agrees with the bench.
   * - T4
     - The tenth column contradicts the 9 columns of the requirement and
       costs about 0.37 pJ a bit.
     - serious
     - Nine columns. BLD joins only the dummies' outer inputs, so it
       carries two loads like a bitline but no current, and the
       beside-dummy imbalance of the amplifier study stays.
     - LVS of puf_tile; the bits bench of ``signoff run`` (256 chips):
       bit 0 reads 50.8 % and bit 7 41.8 % ones.
   * - T5
     - t_act of 6 ns left 1.3 ns of decision margin and cost about 2.6 pJ
       a cycle for every ns.
     - serious
     - t_act 4 ns and a 10 ns cycle.
     - The read bench: decision 6.10 ns at most, energy 4.33 pJ a bit.
   * - T6
     - The well spacing between the amplifier rows and their neighbours
       was not planned.
     - serious
     - The amplifiers abut at 16.0 um, the channels and the drivers keep
       nwell.2a, and each amplifier well stays isolated.
     - DRC of puf_tile; tests/test_tile.py (isolated amplifier wells).
   * - T7
     - An 80 um footer would take 7.9 mV of the 10 mV before the wire.
     - serious
     - The footer is 120 um in 24 fingers, fed by four 1.2 um third-metal
       lines.
     - The footer bench: 4.0 mV at ff_cold (capacitance-only extraction,
       so the wire is a hand figure, under 0.5 mV).
   * - T8
     - OUT drives the R route while OUTB is left open, against equal
       output loads.
     - serious
     - Not fixed. The output inverters isolate the latch, and the amplifier
       study bounds unequal output loads at 0.007 sigma_D (A10).
     - The bits bench of ``signoff run``: every bit between 41.8 and
       55.5 % ones over 256 chips.
   * - T9
     - The CPU time per evaluation was not addressed and the first probe
       took 12 s.
     - serious
     - Measured and recorded under R10. The read bench needs a 10 ps
       step, so it takes far more than 3 s.
     - R10.
   * - T10
     - The two cross-checks of the requirement were missing.
     - minor
     - daedal.studies.tile reads the decision from the raw waveform and counts
       the energy from quiet currents and switched capacitance.
     - tests/test_study_tile.py; four runs agree within 6 % (doc/puf/tile.md).
   * - T11
     - Power-up with the real footer is not simulated, and EQ overlaps the
       challenge by 0.5 ns.
     - minor
     - The overlap is in the read-cycle table. A PEN step with the supply
       up is a bench on the extracted tile; a supply ramp is not.
     - The penup bench: every bitline within 1 % 38 ns after PEN at ss_hot,
       19 ns at ss_cold, 25 ns at tt, no mismatch (doc/puf/tile.md). An idle
       tile read 6 us after a supply ramp at ss_cold gave a wrong response,
       so the cell study's t_pu does not hold for it. The tile's own t_pu is
       not measured.
   * - T12
     - The stretch area row cannot be met with two amplifier rows.
     - minor
     - None; the stretch row prints the area.
     - puf_tile.area_um2 = 12,600 um2.

Amplifier revision review
-------------------------

The revision of puf_sa and the tile's dummy drive (reset of the latch tail,
PEN on the lower preamplifier loads, BLD driven by a dummy column) was
reviewed before drawing by one reviewer who saw only the requirements and the
plan. The plan then drove BLD from a column whose rows were tied on. The
revision was drawn and measured as a trial on the branch amp-tail-reset and
is not in the signed-off tile, because the tail's full swing through unequal
couplings leaves every amplifier about 0.03 sigma_D off (doc/puf/amplifier.md,
a trial revision). The runs below are of that trial unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The memory figure of the plan came from one schematic sample at one
       corner; the extracted tile adds coupling and slower nodes.
     - serious
     - The memory is measured on the extracted tile for every chip whose
       bit differed, with a step study of the bench itself.
     - The memory bench, decided by the latch at 5 ps, on the extracted
       trial: not finished within the bench's time limit. On the schematic trial,
       decided by R: 0.0010 to 0.0015 sigma_D on three chips at 10 ps, and
       0.0004 at 5 ps on one. Not met on the extracted tile as signed off (0.054 sigma_D).
   * - V2
     - With 224 decisions, a clean read bench neither proves nor disproves a
       shift of 0.002 sigma_D, and it does not measure the decision and
       energy rows of a run whose bits differ.
     - moderate
     - The trip shift is the measure of the memory. The decision and energy
       rows are judged by the read bench of ``signoff run`` on the revised
       tile, which prints them only when no bit differs.
     - The read bench of ``signoff run`` on the revised tile: no differing bit
       in 28 runs, decision 4.74 to 6.20 ns, energy 1.78 to 4.76 pJ a bit
       (doc/puf/amplifier.md, a trial revision).
   * - V3
     - The s route and PEN on the same metal could short, and s now swings
       rail to rail in every read.
     - serious
     - PEN runs across the top of the cell over the lower loads, the two s
       routes run below it from the s bar to M28, mirror images about the
       centre line, so neither crosses the other.
     - DRC and LVS of puf_sa and puf_tile in ``signoff run``.
   * - V4
     - M13 and M28 conduct together while SAEN passes mid-rail.
     - minor
     - None. The crowbar charge is the same in every read and is part of
       the measured energy.
     - The read bench's energy row.
   * - V5
     - Rows tied on make BLD conduct all cycle and start each read from a
       level no bitline has, and add energy.
     - serious
     - The dummy column xcold sits on the challenge rows, abutted to column
       8, so BLD rises and falls with the challenge as every bitline does.
     - LVS of the trial tile; the imbalance bench at tt and ss_cold (bit 7
       0.028 and 0.033 sigma_D, bit 0 0.107 and 0.094); the read bench's
       energy row (4.76 pJ a bit at ff_cold).
   * - V6
     - BLD reaches xsa0 across the tile, so its far end may lag.
     - moderate
     - None beyond the fourth-metal track. xsa9 takes BLD from the column's
       top end like any input, xsa0 through the bottom channel.
     - The imbalance bench at tt and ss_cold: bit 0 stays at about 0.1
       sigma_D while bit 7 reaches the inner amplifiers' level, so the far end
       does matter; not fixed.
   * - V7
     - Sixteen more loops on the footer raise VLOOP.
     - moderate
     - None; the footer keeps its size.
     - ``signoff sim signoff/puf_sky130.toml footer --corner ff_cold``: VLOOP
       4.44 mV at 1.58 mA (4.0 mV before the dummy column), limit 10 mV.
   * - V8
     - With PEN low P and Q float up; a read before the preamplifier has
       settled after PEN is undefined.
     - moderate
     - The preamplifier settles within the loops' own start after PEN, which
       t_pu covers.
     - ``signoff sim signoff/puf_sky130.toml penup --corner ss_hot``: every
       bitline within 1 % 37.8 ns after PEN, P of xsa4 within 1 % at 39.5 ns;
       the tile draws 1.5 uA with PEN low (about 50 uA before, from the
       preamplifier tails). No mismatch, supply already up.
   * - V9
     - PEN now drives the footer and the load gates of all ten amplifiers,
       so a fire or reset can couple into VLOOP.
     - moderate
     - None. PEN is a port held at VDD during reads, and the load gates
       couple to PEN only through the stacked loads' gate capacitance.
     - Not measured; the read bench drives PEN from an ideal source.
   * - V10
     - The dummies now sit near balance and can decide late, and the parity
       search pushes the unsearched neighbours.
     - moderate
     - None; the bench measures each amplifier with its neighbours as they
       are in the tile.
     - The imbalance bench; the search itself is checked on a toy tile with a
       planted current (tests/test_study_trips.py).
   * - V11
     - A single M28 is not mirror symmetric, and the ring fault and n-well
       test were written for the old cell.
     - moderate
     - M28 sits on the centre line with its gate across it; s reaches it on
       two fourth-metal routes that are mirror images. The inner NMOS
       sources end on the VSS bar to leave it room.
     - The no_guard_ring fault in ``signoff run``; tests/test_tile.py
       (isolated amplifier wells); tests/test_faults.py.
   * - V12
     - Added devices reorder the mismatch draws, so before and after are
       different chips.
     - minor
     - Besides the extracted figures on the same seeds, the schematic tile
       was also run with M28's gate on VSS, which keeps the draws.
     - The memory bench on the schematic tile, ss_cold sample 2, 10 ps:
       0.023 sigma_D with M28's gate on VSS, 0.0014 with M28 (doc/puf/amplifier.md,
       forms that were tried).

Review of the mirrored reset and the SAEN stub
----------------------------------------------

The trial was redrawn with M28 and M29 mirrored and a SAEN stub over the x
trunk (doc/puf/amplifier.md, the trial revision with a mirrored reset and a
balanced crossing). One reviewer who saw only the requirements and the plan
returned the findings below. The plan went to the reviewer before the branch's
``signoff run``, whose figures the last column gives where it was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Bit 0 leans about 0.1 sigma_D on the tile, because column 0 is an
       edge column. The VLOOP lines of rows 2, 6, 10 and 14 start 0.5 um left
       of column 0's strap.
     - blocker
     - Open. Extend those lines past column 0, or add a passive dummy column
       on the left. An active one would cost a column's current against
       0.32 pJ of energy margin.
     - Not run. The tile imbalance bench at tt gave bit 0 0.107 sigma_D
       before the stub.
   * - W2
     - The 81 aF and the 0.5 mV on bitline 0 are tied to bit 0 by
       correlation only.
     - moderate
     - Open. Add the capacitance to column 0's ng nodes in the extracted
       netlist first, and check bit 0 with the imbalance bench.
     - Not run.
   * - W3
     - The stub balances a kick against a static load, which scale
       differently with the SAEN edge rate and with the tile's SAEN driver.
     - moderate
     - Open. Sweep the SAEN fall time on the trip bench and run the tile
       imbalance at seven corners.
     - Trip bench, one amplifier, ideal edge: -1.7 to +10.2 nA. The rest is
       not run.
   * - W4
     - Metal layers skew apart, which can shift the balance by about 15 nA.
     - moderate
     - Open. Scale each coupling group by plus and minus 15 % in the
       extracted netlist at ss_cold and ss_hot.
     - Not run.
   * - W5
     - The coupling test allows 30 aF and does not name the stub's
       deliberate SAEN difference.
     - minor
     - Open. Name the expected differences in the test when the branch lands.
     - tests/test_amplifier.py, a listed miss on main.
   * - W6
     - M13 conducts with M28 and M29 while SAEN passes mid-rail, and s now
       swings the whole rail at every read.
     - moderate
     - None while decision and energy hold.
     - Read bench on the branch: 4.80 to 6.53 ns and 1.74 to 4.68 pJ a bit.
       The kickback bench was not run.
   * - W7
     - Memory is 0.0038 sigma_D at ss_cold, against 0.002.
     - blocker
     - Open. Route s symmetrically about the P and Q trunks, and sweep the
       time from reset to challenge.
     - Memory bench, ss_cold sample 2, 5 ps.
   * - W8
     - The memory bench compares with a long idle and holds PEN high, so a
       read soon after PEN rises is not measured.
     - moderate
     - Open. Report the shift between opposite reads as well, and add a
       PEN-up history.
     - Not run. The shift after a 0 equals the shift after a 1.
   * - W9
     - The mc and bits benches had not been rerun after the change.
     - blocker
     - Run.
     - ``signoff run`` on the branch: reliability 94.53 % at 125 C and
       1.98 V (limit 95), 95.70 to 96.09 % at the other points. Uniformity
       48.8 to 50.4 %. The revision is not landed.
   * - W10
     - DRC and LVS of the redrawn cell were not shown.
     - minor
     - Run.
     - ``signoff run`` on the branch: DRC, LVS and PEX pass.
