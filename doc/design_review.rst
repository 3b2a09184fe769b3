Design review
=============

The PUF tile architecture was reviewed before any design work started. Three
reviewers, who saw only the requirements and the plan, each looked for one kind
of failure across the whole tile: ordinary operation, limits and mode changes,
and the budgets. They worked concrete cases, several of them with small ngspice
decks of their own on the kits' models. Findings that two reviewers reached
separately are merged into one row. The ss_hot start-up case was rerun before
the plan changed and gave 21 ns. The plan now carries every fix below, and no
requirement was eased.

When you change the architecture, have it reviewed by one reviewer who has not
worked on the tile and who sees only the requirements and the new plan. Add
that reviewer's findings to this document as new rows, and leave the earlier
rows as they are.

Parts of the work
-----------------

The last column of each table names the test or run meant for a row, and the
part of the work that builds it. The cell views are the current part, and the
later parts have not started.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Contents
   * - Cell views
     - ``blocks/puf/sky130/puf_cell.sch`` and ``puf_column.sch`` in xschem, the
       layouts from ``daedal/blocks/puf/cell.py`` and
       ``daedal/blocks/puf/column.py``, and DRC, LVS and PEX by
       ``signoff run signoff/puf_sky130.toml``
   * - SKY130 cell study
     - the benches in ``benches/sky130/study/``, run by
       ``make study KIT=sky130`` (cell Monte Carlo of at least 100 seeds, bit
       error, headroom, power-up, output switch, entropy), and
       ``benches/sky130/column.sp`` with the current_change row
   * - SG13G2 library and cell study
     - the SG13G2 devices and primitives, and the same cell study on SG13G2
   * - Sense amplifier and row buffer
     - ``benches/sky130/pair.sp``, an amplifier sweep bench, a trip-point
       bench, a kickback bench, the no_guard_ring fault patch, and a layout
       test that every amplifier n-well touches no other n-well and holds one
       tie ring
   * - Tile
     - the mc, bits, chal and read benches, and timed one-sample runs for the
       CI budget

The SKY130 cell in the cell views is the threshold-difference loop with a
low-threshold PMOS mirror:

.. list-table::
   :header-rows: 1
   :widths: 15 30 20 35

   * - Device
     - Type
     - W/L (um)
     - Role
   * - M1
     - nfet_01v8
     - 0.84/1.0
     - NMOS mirror diode
   * - M2
     - nfet_01v8_lvt
     - 0.42/2.0
     - NMOS mirror output
   * - M3 to M5
     - pfet_01v8_lvt
     - 0.84/1.0
     - PMOS mirror and output copy
   * - M6
     - nfet_01v8
     - 0.42/0.15
     - row switch from M5's drain to the bitline

The sources of M1 and M2 go to the cell port VLOOP, which the tile's PEN
footer connects to VSS. The loops therefore stay biased while PEN is high, and
M6 switches only the output branch. This is the fix for R1.

First review
------------

In the rows below, sigma_D is the spread of the difference at an amplifier's
inputs with 8 rows active, about 3 mV at a SKY130 bitline.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - R1
     - Cell start-up. With M6 at the common source, as in figure 3.2 of the
       thesis *Current Mode, Array-Based Physical Unclonable Function
       Circuit* (University of Ioannina, 2024), a cell started from idle reaches 90 % of its current 6.1 ns after the row edge
       at tt, 11 ns at tt, 1.62 V and 125 C, and 19 to 21 ns at ss_hot. The
       idle PMOS gate rests at 1.39 V instead of VDD, and the loop grows from
       its low-current side. The 3 ns start-up item and the 10 ns decision row
       both fail.
     - blocker
     - The loops are biased while PEN is high, and M6 switches M5's branch
       onto the bitline, so no read contains a start-up. The power-up time
       t_pu is a datasheet figure at ss_hot.
     - Cell views: M6 in the output branch and the VLOOP port, which LVS of
       puf_cell compares with the layout. SKY130 cell study: power-up from a
       supply ramp and from idle at ss_hot, and the output switch to 99 %
       within 1 ns. Tile: the read bench's decision row at ss_hot.
   * - R2
     - Cell bit error. Under tt_mm mismatch (90 to 144 cells, two seeds),
       random 8-cell columns read by ideal comparators flip 9.5 to 10.2 % of
       bits between 1.8 V, 27 C and 1.62 V, -40 C. Reliability is then about
       90 % before any amplifier. The supply row and the cell items were
       judged without mismatch and could not show this.
     - blocker
     - Each cell candidate is judged by a cell Monte Carlo of at least 100
       fixed seeds, with at most 2 % cell-only bit error at each of the four
       corners of the supply and temperature box.
     - SKY130 cell study and SG13G2 cell study: the cell Monte Carlo and bit
       error benches, kept in the project. Tile: the mc bench's reliability
       row.
   * - R3
     - Headroom. At tt, 1.62 V and -40 C the PMOS diode takes 1.47 V. M2 is
       left with 129 mV of V_DS against a V_DSAT of 151 mV and is in triode.
       The 26 % supply change and the 10 % bit error both come from this.
     - serious
     - A headroom item for a cell at 3 sigma at the low supply (50 mV of V_DS
       above V_DSAT for M2 and M4). The PMOS mirror takes less V_SG, which
       the cell views meet with pfet_01v8_lvt devices.
     - SKY130 cell study: an operating point at ss and tt, 1.62 V and -40 C
       that prints V_DS minus V_DSAT of M2 and M4 over the Monte Carlo seeds.
   * - R4
     - Latch on the bitline. With diode input loads the bitline rises to
       0.53 V on SG13G2 and 0.76 V on SKY130 at ss_cold, and a latch whose
       NMOS sources sit there makes no decision within 59 ns. With linear
       loads the SG13G2 latch time constant at ss_cold is 0.33 to 0.46 ns
       instead of 50 ps, and bits under 0.11 sigma miss 10 ns.
     - blocker
     - Linear loads, with the bitline at most 50 mV on SG13G2 and 100 mV on
       SKY130. The latch is sized for a time constant of at most 0.3 ns at
       ss_cold and ss_hot, or given an input stage. The smallest of the 224
       inputs that the decision row sees needs about 11 time constants. t_act
       is set from 99 % settling at the slow corners.
     - Sense amplifier and row buffer: the amplifier sweep bench, with the
       input difference stepped from 0.2 uA down to 2 nA. Tile: the read
       bench at ss_cold and ss_hot with the decision row.
   * - R5
     - Offset decides the bit. At a 5 % cell spread the column difference at
       an amplifier is 1 to 2 mV, while a minimum latch pair has 31 mV
       (SKY130) or 40 mV (SG13G2) of offset sigma. The bit then follows the
       larger column in 52 % of decisions, and two challenges that share 4
       rows differ in 2 % of bits instead of 33 %. Uniqueness, uniformity and
       reliability all pass such a tile. Removing the offset by device area
       alone costs 43 pJ per cycle.
     - serious
     - Entropy floor raised to 15 %, and a random offset budget of sigma_D / 3.
       A new binding row, challenge_distance of at least 25 %, and a stretch
       row, correct_8rows.
     - SKY130 cell study: the entropy bench. Sense amplifier and row buffer:
       the pair bench with 8 rows. Tile: the chal bench and the
       challenge_distance row.
   * - R6
     - Systematic imbalance. With 256 chips a balanced tile fails one of the
       eight per-bit uniformity rows 1.1 % of the time. A shared imbalance of
       0.1 sigma_D moves every bit to 54 % and fails a row 20 % of the time.
       Edge dummies differ from real amplifiers by construction.
     - serious
     - A systematic imbalance budget of 0.03 sigma_D without mismatch, equal
       loads on both outputs of every amplifier, and the outer dummy inputs
       loaded like inner ones.
     - Sense amplifier and row buffer: the trip-point bench, which steps a
       current into each bitline of sample 0 until its amplifier trips. Tile:
       the bits bench.
   * - R7
     - No SG13G2 cell. The thesis form moves -52 % and +77 % over the supply
       at minimum size and about 35 % with long channels, because a loop of
       equal mirrors closes only where the two diode voltages fill the
       supply. Under mismatch some cells stay off on both kits. Two of three
       length-ratio sizings fell into a second, high-current operating point.
     - serious
     - The thesis form is dropped. The SG13G2 candidate must be shown free of
       a second operating point from a supply ramp, with no dead cell to
       3 sigma. After three recorded attempts at a six-transistor form the
       supply row stays printed as unmet with its best figure. The plan later
       added a regulated cell rail as the fallback for that case.
     - SG13G2 library and cell study: the cell study benches at three
       supplies, with a ramp from zero.
   * - R8
     - Guard-ring fault invisible. Taps are wires to LVS, and the amplifier's
       own rings tie its n-well. Deleting the tile's amplifier-row ring leaves
       every PMOS body on VDD, and LVS passes.
     - serious
     - The fault patch removes the n-tap ring of puf_sa, which is the only tie
       of its isolated n-well.
     - Sense amplifier and row buffer: the no_guard_ring patch, which must
       fail LVS, and the layout test of the amplifier n-wells and their tie
       rings.
   * - R9
     - Reliability row too coarse. 8 samples of 4 chips give 256 comparisons
       at a point. A tile that is truly 96 % reliable reads under 95 % 21 % of
       the time, and any parasitic change redraws the marginal bits.
     - serious
     - 16 samples of 4 chips (512 comparisons), and a design target of 97.5 %
       at every point.
     - Tile: the mc bench, and a second run with a new seed whose draw is
       compared with the first.
   * - R10
     - CI budget. The estimate left out the 256 evaluations of the mirror
       fault and assumed 3 s per evaluation where the only probe took 12 s. At
       12 s both kits need 41 minutes of 8 cores for simulation alone.
     - serious
     - About 1,150 evaluations per kit, each at most 3 s, starting from the
       biased operating point with coarse time steps. A 2-core machine remains
       a tracked risk.
     - Tile: a timed one-sample run of the mc and bits benches on the
       extracted tile, recorded with the first tile sign-off.
   * - R11
     - Energy corner and units. The cell draws 2.05 to 2.2 times its tt
       current at ff_cold, which is the worst energy corner instead of
       ff_hot. The plan also wrote 0.86 mA where 0.86 mW was meant.
     - minor
     - The energy budget is worked at ff_cold and 1.98 V, with the static
       current of the loops charged to every cycle. The review proposed a
       15 ns cycle, and the plan now limits the cycle to 12 ns.
     - Tile: the read bench's energy row at ff_cold.

The reviewers found these points sound: the return to nominal conditions inside
one run (``alterparam vsel = 0``, ``reset``, ``option temp = 27``), which
matches a fresh 27 C run and keeps the mismatch on both kits, the rows with
samples and no corner list running at tt only, the SG13_dev PCells loading in a
plain Python process, the mirror fault driving bit 3 to 0 or 100 % however the
columns are counted, the leakage of a disabled cell (8 to 64 pA on SKY130 and
at most 1.8 nA on SG13G2), the settling and latch arithmetic, and the
statistics of uniqueness and uniformity at the mc sample count.

Two questions need the amplifier before they can be answered. One is kickback
between the two amplifiers that share a bitline, which is left to the kickback
bench of the sense amplifier part. The other is the amplifier's decision with the
thesis timing.

Second review
-------------

A second review read the plan and the specification and worked three cases on
paper. No circuit was simulated for it. The arithmetic of S1 was repeated with
a short numeric study, described below the table. Each case adds a rule to the
part that will build the circuit concerned, and none of those parts has
started.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 22 22 13

   * - ID
     - Failing case
     - Severity
     - Holds for the plan
     - Rule added
     - Status
   * - S1
     - Reliability is simulated without noise. A 30 fF bitline at 27 C has
       sqrt(kT/C) = 0.37 mV of thermal noise, and the difference of two
       bitlines 0.53 mV. That is r = 0.18 of the 3 mV spread sigma_D of the
       input difference. Two reads of one chip are then claimed to differ in
       about 8 % of bits, more than the 5 % that the 95 % reliability minimum
       allows. No bench would show it, because an ordinary transient has no
       noise.
     - blocker
     - Yes. The plan has no noise item, and the numeric study gives 8.0 %
       two-read disagreement at r = 0.18, as claimed. Half the noise power
       (r = 0.13) still gives 5.8 %. How much of the kT/C the latch sees
       depends on how long it integrates its input, which is not known until
       the amplifier exists.
     - The total read noise, bitline included, is referred to the input and
       budgeted at about 0.05 sigma_D. The amplifier study runs repeated reads
       with trnoise sources and reports the two-read disagreement with the
       cells' drift included.
     - Not built yet. Carried as a requirement of the sense amplifier and row
       buffer part.
   * - S2
     - No bench reads twice. A read ends with the latch a full supply apart.
       With the minimum 0.5 ns of equalize and an equalizer time constant of
       0.1 ns, 1.8 V times e^-5 leaves 12 mV (8 mV at 1.2 V), against a 3 mV
       spread of the input difference. A response can then repeat the
       previous one instead of following the cells.
     - serious
     - Yes. The plan gives the equalize phase only a minimum length, and the
       mc bench's second read starts from a fresh operating point after
       ``reset`` and cannot carry the state of the first. The 0.1 ns time
       constant is an assumption, because the equalizer is not sized yet.
     - A bench first reads so that the latch is left in the opposite state,
       then applies the minimum discharge and reads again. Every sample must
       give the same response as from a settled start, at ss_cold and ss_hot.
       The minimum discharge time of the read cycle is set from this bench.
     - Not built yet. Carried as a requirement of the sense amplifier and row
       buffer part.
   * - S3
     - If SG13G2 takes the regulated-rail fallback, the column bench (two
       columns on a fixed rail) cannot see the regulator. The current_change
       row then reads about 0 whatever the regulator does, while the cell
       current moves 3 % for every 1 % of rail.
     - serious
     - Yes. The column bench sets one column at the point's supply and one at
       the nominal, and with the cells on a rail made at the tile edge both
       would sit on the same ideal rail. With the 10 % limit of the row, the
       rail must stay within about 3.3 % of its nominal value over the supply
       range.
     - The column bench includes the real regulator and the PEN footer,
       loaded with the current of the whole tile, and sweeps the regulator's
       input over 1.08 to 1.32 V.
     - Not built yet. Carried as a requirement of the SG13G2 library and cell
       study.

Read noise study
~~~~~~~~~~~~~~~~

The study draws an input difference D from N(0, sigma_D) for every bit and adds
independent Gaussian noise of rms r sigma_D to each of two reads. It counts the
bits whose sign differs between the two reads, and between one read and the
noiseless sign. Two reads of one bit share D, so their correlation is
1/(1 + r^2) and the share of bits that differ is arccos(1/(1 + r^2))/pi. One
read and the noiseless D have a correlation of 1/sqrt(1 + r^2), which gives
arctan(r)/pi. The results below were made with
``python3 scripts/noise_flip.py R`` (10^6 bits, seed 1), and the last row with
``python3 scripts/noise_flip.py --target 2.5``. The Monte Carlo standard error
is at most 0.03 %.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - r
     - Two reads differ, Monte Carlo
     - Two reads differ, closed form
     - Read against noiseless, Monte Carlo
     - Read against noiseless, closed form
   * - 0.18
     - 8.04 %
     - 8.00 %
     - 5.69 %
     - 5.67 %
   * - 0.13
     - 5.85 %
     - 5.81 %
     - 4.14 %
     - 4.11 %
   * - 0.05
     - 2.26 %
     - 2.25 %
     - 1.60 %
     - 1.59 %
   * - 0.0556
     - 2.50 %
     - 2.50 %
     - 1.77 %
     - 1.77 %

The reliability row compares a read at one point with a read at the nominal
point, and both reads carry noise, so the two-read figure is the one that
counts. The claim of about 8 % holds for r = 0.18, and the unrounded ratio of
0.175 gives 7.8 %. The design target of 97.5 % leaves 2.5 % of disagreement,
which noise alone reaches at r = 0.056. The suggested budget of 0.05 sigma_D
uses 2.25 % of it, and the cells are allowed 2 % by themselves. The two do not
simply add, because noise and drift both flip the bits with the smallest
difference, but their sum can exceed 2.5 %. The amplifier study must therefore
show the two-read disagreement with noise and cell drift in the same runs, and
tighten the noise budget if the result exceeds 2.5 %.
