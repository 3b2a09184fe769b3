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
   * - R2
     - Under tt_mm mismatch, ideal comparators on random 8-cell columns flip
       about 10 % of bits between 1.8 V, 27 C and 1.62 V, -40 C.
     - blocker
     - Each candidate is judged by a cell Monte Carlo of at least 100 fixed
       seeds, at most 2 % at each box corner.
     - ``make study KIT=sky130``: the cell_mc bench, 100 seeds of 16 cells at
       tt and four other processes (doc/puf/cell_study.md, bit error). The
       mc bench's reliability row follows with the tile.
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
     - The amplifier sweep bench (2 nA to 0.2 uA) and the read bench's
       decision row, both to come.
   * - R5
     - A minimum latch pair has 31 mV of offset sigma against a 1 to 2 mV
       column difference, so the bit follows the larger column in 52 % of
       decisions.
     - serious
     - An entropy floor of 15 %, an offset budget of sigma_D / 3, the
       challenge_distance row and the correct_8rows stretch row.
     - The cell_mc bench's spread (doc/puf/cell_study.md), the pair bench and
       the chal bench, the last two to come.
   * - R6
     - A shared imbalance of 0.1 sigma_D moves every bit to 54 % and fails a
       per-bit uniformity row one time in five.
     - serious
     - An imbalance budget of 0.03 sigma_D, equal output loads and dummy
       inputs loaded like inner ones.
     - The trip-point bench and the bits bench, to come.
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
     - The no_guard_ring fault and a layout test of the amplifier n-wells,
       to come.
   * - R9
     - 8 samples of 4 chips give 256 comparisons, and a truly 96 % reliable
       tile reads under 95 % 21 % of the time.
     - serious
     - 16 samples of 4 chips and a design target of 97.5 %.
     - The mc bench, to come.
   * - R10
     - The CI estimate left out the mirror fault's 256 evaluations and
       assumed 3 s per evaluation where a probe took 12 s.
     - serious
     - About 1,150 evaluations per kit at 3 s each, from the biased operating
       point with coarse steps.
     - A timed one-sample run of the mc and bits benches, to come.
   * - R11
     - ff_cold, not ff_hot, is the energy corner, with 2.05 to 2.2 times the
       tt cell current.
     - minor
     - The energy budget is worked at ff_cold and 1.98 V with the loops'
       static current in every cycle.
     - The read bench's energy row, to come. The cell_mc bench gives the
       cell current at every corner.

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
       8.04 % against 8.00 % in closed form. The amplifier's repeated-read
       bench and the mc bench's noise sources are to come.
   * - S2
     - After 0.5 ns of equalization with a 0.1 ns time constant, 12 mV is
       left between the latch outputs against a 3 mV spread, so a read can
       repeat the last response.
     - serious
     - t_eq is a datasheet figure set at ss_cold and ss_hot from a read that
       follows an opposite one.
     - The read bench, which prints the bits that differ from a settled
       start, to come.
   * - S3
     - A column bench on a fixed regulated rail reads about 0 % whatever the
       regulator does, while the SG13G2 cell moves 3 % per 1 % of rail.
     - serious
     - With a regulated rail the column bench holds the regulator and the PEN
       footer under the whole tile load.
     - The SG13G2 column bench, to come. SG13G2 takes the reverse
       short-channel loop, so the rail is only the fallback.
