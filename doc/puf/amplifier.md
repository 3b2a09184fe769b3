# SKY130 sense amplifier and row buffer

The sense amplifier puf_sa sits between two neighbouring bitlines and decides which carries the larger current. Each of its inputs has its own linear load, an nfet_01v8 with its gate on VDD, so a bitline shared by two amplifiers sees two loads in parallel and splits its current evenly between them. The bitline voltage that the loads develop drives a static PMOS preamplifier, whose outputs P and Q are the inputs of a StrongARM latch with a PMOS input pair. The latch is the only part that switches, and its kick lands on the preamplifier outputs, so the bitlines see neither a turn-on kick nor the latch's regeneration. Two inverters, one on each latch node, give OUT and OUTB, and both latch nodes carry the same load.

The preamplifier is biased all the time, because a gate that forms its channel at the sense edge kicks its bitline by more than the 100 mV that a SKY130 bitline may carry. While EQ is high, a switch shorts P to Q, so the preamplifier's own offset and the memory of the last read start from zero at the same moment as the signal.

| port | direction | meaning |
|---|---|---|
| INL, INR | input | left and right bitline |
| EQ | input | active high: discharge the inputs and equalize the preamplifier |
| SAEN | input | active low: fire the latch; high resets it |
| OUT | output | 1 when INR carries the larger current; high while the latch is reset |
| OUTB | output | the complement; high while the latch is reset |
| VDD, VSS | supply | 1.8 V |

| device | type | W/L (um) | role |
|---|---|---|---|
| M1, M2 | nfet_01v8 | 0.84/1.5 | input loads, gate on VDD |
| M3, M4 | nfet_01v8 | 1/0.15 | input discharge, gate on EQ |
| M5 | pfet_01v8 | 1.26/2.5 | preamplifier tail, gate on VSS |
| M6, M7 | pfet_01v8 | 16/1, two fingers | preamplifier input pair |
| M8 to M11 | nfet_01v8 | 0.42/2, two in series on each side | preamplifier loads, gate on VDD |
| M12 | nfet_01v8 | 0.42/0.15 | equalizer of P and Q, gate on EQ |
| M13 | pfet_01v8_lvt | 2/0.35 | latch tail, gate on SAEN |
| M14, M15 | pfet_01v8 | 4/0.5, two fingers | latch input pair |
| M16, M17 | pfet_01v8_lvt | 1/0.35, two fingers | latch PMOS cross pair |
| M18, M19 | nfet_01v8 | 0.84/0.3, two fingers | latch NMOS cross pair |
| M20 to M23 | nfet_01v8 | 0.42/0.15 | latch reset, gate on SAEN |
| M24 to M27 | pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15 | | output inverters |

The layout draws the preamplifier input pair as a common-centroid row (ABBA halves) with a shorted dummy at each end, and the three latch pairs as mirror-symmetric rows (AABB, B the mirror image of A) with dummies. Every right-hand device is the mirror image of its left-hand partner. The latch rows gave up the common centroid because an ABBA latch row puts one net of each pair on the outer strips and its partner on the inner ones: the first extracted layout coupled b to x with 0.60 fF and a to y with 0.10 fF, and b's swing decided the latch whatever its input. The cell is 16.0 by 29.9 um. Every PMOS sits in one n-well that stays 0.635 um inside the cell and is tied to VDD only by the amplifier's own n-tap guard ring. The tile places the amplifiers in two rows, the even ones under the columns and the odd ones above them, because one amplifier is wider than a column.

## Read timing

| phase | EQ | SAEN | challenge | length |
|---|---|---|---|---|
| discharge and equalize | 1 | 1 | 0 | t_eq |
| activate | 1 for the first 0.5 ns, then 0 | 1 | on | t_act = 4 ns |
| sense | 0 | 0 | on | until the outputs settle |
| release | 0 | 0 | 0 | the latch keeps the response |

EQ falls 0.5 ns after the challenge edge, so that the charge that each enabled cell's output node holds while its row is off goes into the discharge switches and not onto the bitline. SAEN falls 4 ns after the challenge edge, the t_act of the tile's read cycle (SKY130 PUF tile, read cycle). The trip, decision, kickback, offset, backtoback and noisereads benches of this study fire the latch 6 ns after the challenge edge, so their figures hold for a t_act of 6 ns. The memory and imbalance benches read with the tile's 4 ns. The bitline settles with a time constant of about 1.3 ns, but the preamplifier output settles more slowly, and a shorter t_act lets the history of the bitline's first nanoseconds reach the latch as offset.

## Memory of the last read

A read must not depend on the read before it (review cases S2 and B5: a trip shift of at most 0.002 sigma_D). The memory bench (`python -m daedal.studies.trips memory`, bench memory of `signoff/puf_sky130.toml`) measures this directly on the extracted tile. It finds the trip point of each searched amplifier by bisection of a current stepped into its two bitlines (+i into the right one and -i into the left, so the four amplifiers of one parity are searched at once), first after a long idle and then after a read that left every latch at 0 and after one that left every latch at 1. The earlier read is set up as the read bench sets it up: the latch nodes are held by `.ic` with EQ and SAEN low, the reset follows at 0.5 ns and the challenge t_eq later. A bit is taken from the sign of its latch (y above x for a 1) 2.5 ns after the sense edge. The memory of an amplifier is the larger of the two shifts of its trip point, in sigma_D of the run's corner. The imbalance bench runs the same search without mismatch and after a long idle only.

The bench decides by the latch and not by the R output, because a marginal bit has not reached its rail 2.5 ns after the sense edge. At ss_cold, sample 2, bit 3, with no current stepped in, R3 was still at 1.38 V at that moment after a long idle while the latch was turning to 0 (x 0.86 V, y 0.74 V). The read bench, which samples R 3.9 ns after the sense edge, read 0 there and 1 after an opposite read, and the latch's sign gives both of these bits. The bench's own step also sets a floor: on the schematic tile (ss_cold, sample 2) the trip point after a long idle moved by up to 2.5 nA between a 10 ps largest step, a 5 ps step and a 10 ps step with reltol 1e-4, while the trip point after a read did not move between the first and the last, and edges added at the earlier read's moments to a read from a long idle moved no trip point. At 5 ps one chip of the trial revision below read 0.0004 sigma_D against 0.0014 at 10 ps, so the bench runs at 5 ps. A run of one parity then takes about 36 minutes of one core.

The latch tail s holds the memory of this amplifier. The reset pulls a, b, x and y to VSS but leaves s floating, so s discharges only through the input pair's subthreshold current. Just before the sense edge of the extracted tile (ss_cold, sample 2) s sat at 0.85 V after a long idle and at 1.13 V after a read, while every other node of the amplifier agreed within 0.2 mV except the common level of P and Q (1.4 mV) and of the bitlines (50 uV).

| item | figure | run |
|---|---|---|
| memory, chips whose bit differed in the read bench | 0.054 sigma_D (ss_cold sample 2, worst bit; bit 3 0.020), 0.020 (sf sample 1, worst bit; bit 2 0.0004), 0.0063 (fs sample 4, bit 3) | the memory bench's decks at 10 ps, decided by R outputs, on the extracted tile, run outside signoff with the read bench's model headers of those samples |
| systematic imbalance without mismatch, ss_hot | bit 0 0.23 sigma_D, bit 7 0.33 (beside the dummies), bits 1 to 6 at most 0.013 | the imbalance bench's decks at 10 ps, decided by the latch, on the extracted tile, run outside signoff with the read bench's ss_hot model header and mismatch off |

The memory figures in this table were taken before the bench's decision was moved from R to the latch, and at 10 ps, so they carry both effects above. Bit 7's amplifier leans toward 0 (its trip point is 235 nA up), which agrees with bit 7 reading 41.8 % ones in the bits bench at tt.

### A trial revision

A revision was drawn, reviewed (doc/design_review.rst, amplifier revision review) and measured on the branch amp-tail-reset, which was not landed and is not in this repository, so the signed-off tile does not hold it. It adds M28, nfet_01v8 0.42/0.15, which resets s to VSS while SAEN is high, puts the lower preamplifier loads' gates on a new PEN port so that the preamplifier draws nothing while PEN is low, and drives BLD from a tenth, dummy column on the challenge rows. It passes DRC and LVS, and on the extracted tile:

| item | trial revision | as signed off |
|---|---|---|
| read bench, 28 runs | no differing bit; decision 4.74 to 6.20 ns, energy 1.78 to 4.76 pJ a bit | one differing bit in 3 runs; 4.73 to 6.10 ns, 1.63 to 4.33 pJ a bit |
| memory, schematic tile, ss_cold sample 2, 10 ps, R decision | 0.0014 sigma_D | 0.023 sigma_D with the trial's devices but M28's gate on VSS, which keeps the mismatch draws |
| systematic imbalance without mismatch, latch decision | every amplifier 31 nA (tt) and 42 nA (ss_cold) off, 0.029 and 0.033 sigma_D; bit 0 0.107 and 0.094 | bits 2 to 5 under 0.001 sigma_D at ss_hot |
| mc bench, reliability (limit 95 %) | 95.31, 94.14, 96.88, 95.12 % at 125 C 1.62 V, -40 C 1.62 V, -40 C 1.98 V, 125 C 1.98 V | 97.27, 95.31, 95.51, 96.48 % |
| mc bench, uniformity | 44.9 to 46.5 % | 48.2 to 49.2 % |

The read bench figures of the trial come from `signoff run signoff/puf_sky130.toml` on the branch. Its statistics benches were cut short there by the machine's memory, with other runs beside them, and were repeated with `signoff sim signoff/puf_sky130.toml mc bits chal`, whose bits runs were stopped after 4 of 16 samples (bits 0 and 5 then read 39.1 % ones, against 40 to 60 %). The imbalance figures come from `signoff sim signoff/puf_sky130.toml imbalance --corner tt,ss_cold --samples 0`, and the schematic memory from the memory bench's decks run outside signoff with the read bench's model header for ss_cold, sample 2.

Clamping P and Q to VSS during EQ as well gained nothing on the schematic tile (0.0009 sigma_D against 0.0011 with the clamp's gates on VSS, same draws), so the trial does not clamp them. The revision removes the memory but cannot land as it is. With s reset to VSS, s now swings the whole supply at every firing, and the extracted cell couples s unequally to the two halves: s to x 183.5 aF against s to y 169.9 aF, and s to P 304.2 aF against s to Q 312.7 aF (the P and Q difference was already in the cell as signed off, where s rose only from about 0.85 to 1.13 V to the supply). Every amplifier then leans by about 0.03 sigma_D toward 0, the uniformity falls, and the reliability at -40 C and 1.62 V falls below its limit. Whether the reliability loss is all due to this lean or partly to the new mismatch draws that the added devices bring has not been separated. The 5 ps memory runs of the extracted revision did not finish before the bench's 30-minute limit, which is now 120 minutes. The next step is a mirror-symmetric s route and M28, so that s couples equally to x and y and to P and Q, and then the memory, imbalance and mc benches again.

### The trial revision with a mirrored reset and a balanced crossing

The trial was then taken further on the same branch. M28 became two mirrored devices, M28 and M29 (nfet_01v8 0.42/0.15 each), with their sources on the centre line, their gates joined across it and s landing on both drains. s now couples to x and to y within 3 aF. The common lean did not change on the tile (31 nA at tt and 42 nA at ss_cold), so s was not its cause.

The lean is parasitic. On the extracted amplifier alone (trip bench, no mismatch), averaging every capacitor with its mirror partner in the extracted netlist brought the trip point to -0.12 nA at all seven corners. Averaging one group at a time gave these parts at tt: SAEN to x and y +62 nA, VDD and VSS to x and y -50 nA, VDD and VSS to P and Q -22 nA, s to P and Q +15 nA, INL and INR to P and Q +8 nA, t to P and Q +7 nA. The x and y parts come from the crossing of x and y on the centre line. There y's second-metal jog lies beside the SAEN line, and x's first-metal jumper lies nearer the n-tap ring and the substrate. A crossing cannot be mirror symmetric, so a stub of the SAEN line, 0.34 by 0.52 um, is drawn over the x trunk to balance it.

| item | mirrored reset with the stub | mirrored reset without the stub | run |
|---|---|---|---|
| trip point without mismatch, amplifier alone | +1.7 (tt), +10.2 (ss_cold), +1.4 (ss_hot), -0.7 (ff_cold), -0.5 (ff_hot), +6.2 (sf), -1.7 nA (fs); at most 0.008 sigma_D | 32.5, 50.0, 20.5, 51.7, 24.3, 41.4, 24.7 nA; 0.022 to 0.040 sigma_D | `signoff sim signoff/puf_sky130.toml trip --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs` |
| imbalance on the tile, tt and ss_cold | not run | every inner amplifier 31 and 42 nA; bit 0 0.107 and 0.094 sigma_D | `signoff sim ... imbalance --corner tt,ss_cold --samples 0` |
| memory, 5 ps, latch decision | 0.0038 sigma_D (ss_cold sample 2, bit 3) | 0.0039 (ss_cold sample 2), 0.0019 (sf sample 1), 0.0019 (fs sample 4) | `signoff sim ... memory --corner C --samples 0 --at chip=N --at parity=P` |
| read bench, 28 runs | decision 4.80 to 6.53 ns, energy 1.74 to 4.68 pJ a bit, both met | | `signoff run signoff/puf_sky130.toml` with both rows out of pending |
| reliability (at least 95 %) | 95.70 (-40 C, 1.62 V), 96.09 (-40 C, 1.98 V), 96.09 (125 C, 1.62 V), 94.53 % (125 C, 1.98 V) | | the same run, 16 samples a point |
| uniformity and bits | 48.8 to 50.4 %; bits 0 to 7 read 48.4 to 54.7 % ones | | the same run |

The sign-off on the branch therefore fails on one reliability point, and the revision stays off the signed-off tile. The shortfall is within the spread between mismatch draws, since each of the three designs run so far has had one point within about 1 % of the limit, and the added devices reorder the draws. The reliability margin is the subject of the reliability issue and is not split here into its parts.

The memory that remains is the same after a read of 0 and after a read of 1, so it separates a read after a long idle from a read after any read. At the sense edge of ss_cold sample 2, the bitlines sat 67 uV lower, P and Q 0.07 to 0.19 mV higher and t 80 uV higher after a read than after a long idle, while the cells' loop nodes agreed within 1 uV. A reltol of 1e-4 moved the idle levels by 2.5 uV, so the difference is in the circuit. The reset edge kicks P, Q and t through the latch input pair, and the preamplifier has not fully recovered by the next sense edge.

Bit 0 leans on the tile and bit 7 does not, because column 0 is still an edge column. With no mismatch at tt, bitline 0 sat 0.5 mV above the other bitlines at the sense edge. Column 0's cells in rows 2, 6, 10 and 14 carry 81 aF less on node ng than the same cells of every other column. The tile's VLOOP lines of those rows start 0.5 um left of column 0's strap, which was found by reading `daedal/blocks/puf/tile.py` and not yet checked by a run.

Open weaknesses of the branch, none of them run yet:

- The stub balances a kick against a static load, which can scale differently with the SAEN edge rate and with skew between metal layers. The trip bench fires one amplifier from an ideal edge, so a SAEN slew sweep, a plus and minus 15 % scaling of each coupling group, and the tile with its own SAEN driver are still needed.
- `tests/test_amplifier.py` checks latch coupling symmetry with a 30 aF allowance as a listed miss. It does not name the stub's deliberate SAEN difference, so a later edit could drift the balance unseen.
- M13 conducts together with M28 and M29 while SAEN passes mid-rail. The read bench meets decision and energy with this, but the kickback bench has not been run on the revision.
- The memory bench compares against a long idle with PEN high all the time. A read soon after PEN rises is not measured.
- The amplifier study's decision, kickback, offset and back-to-back benches and the tile imbalance at seven corners were not run on the revision.

## Figures

The figures come from the amplifier study on the extracted cells (`doc/puf/amplifier_sky130_results.md`, the runs of `scripts/amplifier_study.sh sky130` at the commit that adds this section), with the schematic-level study beside them (`doc/puf/amplifier_sky130_results_schematic.md`, more samples). sigma_D is the spread of the current difference at an amplifier's inputs from the cell study: 1.09 uA at tt, 0.71 uA at ss_hot, 0.81 uA at tt and 125 C.

| item | budget | extracted | schematic |
|---|---|---|---|
| random offset over sigma_D | at most 1/3 | 0.36 (tt), 0.46 (ss_cold), 0.33 (ss_hot), 0.38 (ff_cold); 16 samples each | 0.29, 0.31, 0.27, 0.31; 32 samples each |
| systematic imbalance, inner amplifier | at most 0.03 sigma_D | 0.011 (ss_cold), worst of seven corners | 0.0002 |
| systematic imbalance, beside a dummy | at most 0.03 sigma_D | 0.17 (ss_hot); 0.14 at ff_hot, 0.11 at fs, 0.06 at tt | 0.15 (ss_hot) |
| trip shift by the neighbour's decision | at most 0.03 sigma_D | 0.013 (tt), 0.007 (ss_cold), 0.057 (ss_hot) | 0.005, 0.002, 0.047 |
| regeneration time constant | at most 0.3 ns | 0.10 ns (ss_cold), 0.15 ns (ss_hot) | 0.07, 0.08 ns |
| decision after the sense edge, 2 nA | | 2.3 ns (ss_cold), 2.5 ns (ss_hot, 1 nA) | 1.4 ns |
| input-referred noise, tt and 125 C | at most 0.02 sigma_D | 0.043 from repeated reads (35 nA rms); 0.046 from .noise | 0.065; 0.057 |
| bits that differ between two reads | at most 1 % | 1.95 % | 2.9 % |
| shortest t_eq with no differing decision | | 0.1 ns, the shortest tried, at ss_cold and ss_hot (8 samples each) | 0.25 ns, the shortest tried (16 samples) |
| bitline before sensing, column 3 sigma high | at most 100 mV | 113 mV at fs (93 mV without mismatch); 80 mV or less at the other corners without mismatch | 116 mV at fs |

The decision time measured from the written waveform by `daedal.studies.amplifier` agrees with the bench's own measure to 0.0001 %. The trip measurement was checked once by hand: with an extra load of one twentieth of the input load's W/L inside the right ammeter (`tests/cases/trip_planted.sp`, tt, schematic), the amplifier trips at 481 nA against 464 nA by hand (0.05 of the 9.28 uA in the left input). The noise of the latch input was checked once against 4kT gamma g_m over the node's bandwidth: at tt and 125 C the preamplifier output sees 63 uS of input-pair g_m on each side, 84.7 kOhm and a 107 MHz pole, which gives 1.41 mV rms for gamma of 0.5 and 1.59 mV for 2/3, against 1.37 mV from .noise (schematic).

### Misses

- Noise (review case S1): two reads of one chip differ in about 2 % of bits against the 1 % budget. The cells' own loop noise alone is about 0.04 sigma_D on a difference at tt and 125 C, flat to about 50 MHz, so no amplifier reaches 1 % within a 10 ns read at this cell current. The repeated-read bench on 8 mismatch chips of 64 reads counted no flip, because few chips lie near their threshold; the share above is therefore taken from the noise that the same bench resolves at set input differences.
- Offset: 0.36 to 0.46 sigma_D at three of four corners on the extracted amplifier (16 samples, about 18 % uncertainty on each), against 0.27 to 0.31 at schematic level. The wiring of the preamplifier outputs and the latch adds capacitance that slows the preamplifier, and a slower preamplifier weighs the input pair's mismatch more than the signal at the sense edge.
- Systematic imbalance beside a dummy: up to 0.17 sigma_D in this study's bench, and 0.23 (bit 0) and 0.33 sigma_D (bit 7) on the extracted tile at ss_hot. A dummy's outer input carries no column, so its preamplifier sits far from balance and the edge bitline's first nanoseconds differ from an inner one's (review case A8). The trial revision's dummy column on BLD brought bit 7 to the inner amplifiers' level, but bit 0 stayed at about 0.1 sigma_D.
- Memory of the last read: up to 0.054 sigma_D against 0.002, held by the floating latch tail (memory of the last read, above). The trial revision that resets the tail is not landed.
- Bitline level at fs with a column 3 sigma high: 113 mV. A lower load resistance would cost the offset budget, which is already missed.
- The latch couplings of the extracted layout agree with their mirror partners within 0.04 fF except VDD to x against VDD to y (1.366 against 1.324 fF), and the INL and INR pin shapes are not mirror images; both are listed misses of `tests/test_amplifier.py`.

## Forms that were tried

The form was settled by probe decks at schematic level, with two extracted columns and a dummy amplifier on each side, through `signoff sim`. The probe decks are not kept in the repository, so the figures in this section are records of those runs and no bench of the project reproduces them.

| form | what was measured | why it was dropped or changed |
|---|---|---|
| PMOS-input StrongARM with its gates on the bitlines, loads 0.84/1.0 | the bitline rose by 90 mV (8/1 inputs) to 130 mV (8/2) when the latch fired, from about 50 to 70 mV | the input channel forms at the sense edge, and two amplifiers kick every bitline, far past the 100 mV a bitline may carry |
| the same latch behind sampling switches on SAEN, with 150 fF hold capacitors | the bitline moved under 2 mV, but the floating gates rose by about 0.2 V and the offset stayed near 1.3 uA of bitline current with 32/2 inputs | a floating gate shares its own channel charge with the hold capacitor, which divides the signal at the input pair and leaves the latch's offset referred to the input with a gain below one |
| static preamplifier into a latching NMOS load and an NMOS StrongARM | P and Q parted by 8 mV in 7 ns at ss_hot | a 5 uA preamplifier cannot regenerate a load of matched 4/2 devices in time |
| static preamplifier (5 uA) and a PMOS StrongARM, all pfet_01v8 | decision 2.1 ns at 0.2 uA and none within 5 ns at 2 nA at ss_cold (time constant 0.73 ns) | three PMOS in series are slow at 1.62 V and -40 C, so the latch tail and cross pair became pfet_01v8_lvt (0.07 ns); an all-lvt latch lost 7 to 10 points of correct8_pct to offset |
| the same with the preamplifier at one, two and three times the current | beside a dummy the trip moved by -117 to -130 nA (three latch variants), -57 nA and -20 nA at tt | the slower the preamplifier, the more of the bitline's first nanoseconds it remembers at the sense edge; three times the current was kept |

The preamplifier's own offset was cut by the EQ switch between P and Q and by a t_act of 6 ns: at 4 ns, and without the switch, the preamplifier's output has not caught up with the bitlines, and the offset of the input pair counts more than the signal.

## Running the study

You run the amplifier study with `make amplifier-study KIT=sky130`, or on the schematic with `make amplifier-study KIT=sky130 LEVEL=--schematic`. It runs the benches of `benches/sky130/study/` named below through `signoff sim` and writes the table of figures to `doc/puf/amplifier_sky130_results.md`, which is generated. The benches hold two or four extracted columns with 8 rows on, the amplifier and a dummy amplifier on each side, and measure currents with ammeters at the amplifier's inputs. sigma_D at each corner is read from `doc/puf/sigma_d_sky130.csv`, which `python -m daedal.studies.amplifier sigma-d` writes from the cell study's Monte Carlo runs.

| bench | runs | what it gives |
|---|---|---|
| trip | seven corners, no mismatch | the input difference at which the amplifier beside a dummy and an inner one trip, by bisection of a current stepped into a bitline, and the bitline level |
| decision | ss_cold and ss_hot, no mismatch, 2 nA to 0.2 uA | the time from the sense edge to the first output within 10 % of ground, and the regeneration time constant fitted to it |
| kickback | tt, ss_cold, ss_hot, no mismatch | the trip point with the neighbour on the shared bitline forced to each decision |
| offset | 32 samples at tt, ss_cold, ss_hot and ff_cold | the input difference at which each sample trips |
| backtoback | 16 samples at ss_cold and ss_hot, t_eq from 0.25 to 2 ns | decisions that differ after a read forced to the opposite state, against the same two reads unforced |
| noise | tt at 125 C | .noise of the bitline and of the preamplifier output, and the sources for the repeated reads |
| noisereads | 16 samples at tt and 125 C, 64 reads each | the share of bits that differ between two reads of one chip, with and without noise sources |

The memory and imbalance benches run on the whole extracted tile and are run by `make trips-study KIT=sky130` (`scripts/trips_study.sh`), which names each chip with `--at chip=N` (the read bench's sample N, mismatch on) and the searched bits with `--at parity=0` (even) or `1` (odd). `PARTS=trip,offset make amplifier-study KIT=sky130` runs and scores only the benches named.

| bench | runs | what it gives |
|---|---|---|
| memory | the read bench's chips whose bit differed after an opposite read, 5 ps steps | the trip point of each searched amplifier after a long idle and after a read of 0 and of 1, and the larger shift in sigma_D |
| imbalance | seven corners, no mismatch | the trip point of every amplifier of the tile after a long idle, in sigma_D |

The pair bench of the specification, `benches/sky130/pair.sp`, reads 64 chips with 2 and then 8 rows active and prints correct2_pct and correct8_pct, the share of decisions that follow the larger input current. `signoff run` runs it on the extracted cells.

## Row buffer

The row buffer puf_rowbuf is two inverters that drive the row switches of 9 cells and the row wire. The first inverter is nfet_01v8 2.2/0.15 and pfet_01v8 4.8/0.15 in four fingers, the second nfet_01v8 5.5/0.15 in ten and pfet_01v8 14.4/0.15 in twelve. The cell is 16.09 um wide and 3.575 um tall, the row pitch of the column, with VSS on its bottom edge and VDD on its top edge, so buffers stack and mirror in pairs beside the column rows. Its input loads the challenge input with 11.8 fF.

The figures below are from `signoff sim signoff/puf_sky130.toml rowbuf --corner tt,ss_hot,ss_cold,ff_cold` on the extracted buffer, with the bench `benches/sky130/study/rowbuf.sp`, which loads the output with 9 row-switch gates and 20 fF for the row wire (nine columns of 2.04 fF of extracted row wiring, rounded up for the route to the buffer).

| corner | rise (ps) | fall (ps) | delay, slower edge (ps) |
|---|---|---|---|
| tt | 55.5 | 53.3 | 114.0 |
| ss_hot | 78.0 | 79.7 | 153.2 |
| ss_cold | 74.4 | 67.2 | 169.2 |
| ff_cold | 43.6 | 39.8 | 88.3 |

The first inverter is about five times the minimum width, because a minimum first stage left the output edges at about 115 ps at ss_hot whatever the second stage. Every finger is drawn as its own device, because Magic puts the gate contacts of short multi-finger devices on both sides.
