# SKY130 current cell study

The current cell of the PUF tile is a self-biased threshold-difference loop. M1 (nfet_01v8, diode) and M2 (nfet_01v8_lvt) share a gate, and the loop closes where M2's lower threshold is used up by its smaller W/L, so the current is set by the threshold gap of the two device types and their size ratio. M3 and M4 (pfet_01v8_lvt) mirror the loop, M5 copies M4's current, and M6 connects M5's drain to the bitline while the row is enabled. This study settles the sizes by measurement on the extracted cell, at the corners and over mismatch, against the cell table of the architecture.

| device | type | W/L (um) | role |
|---|---|---|---|
| M1 | nfet_01v8 | 0.42/0.5 | NMOS mirror diode |
| M2 | nfet_01v8_lvt | 0.42/2.0 | NMOS mirror output |
| M3 to M5 | pfet_01v8_lvt | 0.84/1.0 | PMOS mirror and output copy |
| M6 | nfet_01v8 | 0.42/0.15 | row switch |

The study moved M1 from 0.84/1.0, the size drawn first, to 0.42/0.5. The first size missed the bit-error item at the ss process and left 0.15 % of margin on the supply item, and the new one meets both with margin at a cost of about 14 % more cell current at ff_cold.

## Running the study

You run the whole study with `make study KIT=sky130`. It builds the views, runs every study bench through `signoff sim`, so the models and settings are those of the sign-off, and writes the table of every figure with its verdict to `doc/puf/cell_study_sky130_results.md`, the SKY130 cell study results. The runs stay under `build/study/sky130/`. On 8 cores it takes about 15 minutes. The benches are in `benches/sky130/study/`:

| bench | cells a run | runs | what it gives |
|---|---|---|---|
| cell_mc | 16 | 100 seeds at tt, ss_hot, ff_cold, sf and fs, and one run at each of the seven corners without mismatch | bitline currents at 1.62, 1.8 and 1.98 V at the corner's temperature, at 1.8 V and 27 C and at the four box corners, and with the row disabled at 125 C |
| headroom | 16 | 100 seeds at tt and ss_cold, at 1.62 V | V_DS and V_DSAT of every transistor at -40 and 125 C |
| powerup | 16, with a PEN footer | 100 seeds at ss_hot, ss_cold and tt over 2 us, and 100 at ss_cold over 100 us | the start after a supply ramp, from the idle state, and with PEN tied to the supply |
| powerup_high | 16, with a PEN footer | as powerup | the return from PMOS gates at 0 V and NMOS gates at the supply |
| switch | 16 | 32 seeds at each of the seven corners | the bitline current after a 100 ps row edge, from the idle state |
| loop | 1 | tt | the loop current, the thresholds of M1 and M2, and the two open-loop halves of the NMOS mirror |

Every seed is signoff's fixed sample number, and the bit-error draw of column pairs uses its own fixed seed. Each cell's bitline is held at 100 mV, the most that the amplifier leaves on a SKY130 bitline, and the loop ground is tied to VSS except in the power-up benches. Within one cell_mc run the points are reached with `alter` and `option temp`, so every point sees the same mismatch draw; a tt run at 1.62 V and -40 C reached this way gave the same currents as a fresh run with `.temp -40` to seven digits, and the last point of every run repeats the nominal one, which the scoring checks. The kit's continuous models carry mismatch in the threshold voltage only.

The candidates of the sizing attempts are in `benches/sky130/study/candidates/`, each a schematic-level puf_cell netlist, and the study runs cell_mc, headroom and switch on them with `--schematic`. The `drawn` candidate is the chosen cell at schematic level, which gives the same currents as the extracted cell because the wiring adds only capacitance.

## Figures of the chosen cell

All figures below come from `make study KIT=sky130` on the extracted cell, at the commit that adds this document, unless the row says otherwise.

| item | requirement | figure | where |
|---|---|---|---|
| cell bit error | at most 2 % at each box corner | 0.89 % at tt; 1.05 % (ss), 0.78 % (ff), 1.23 % (sf), 0.79 % (fs) | worst at 1.62 V, 125 C; 100 seeds, 1,600 cells, 20,000 column pairs |
| supply | mean of 8 cells changes at most 8 % | 6.11 % | sf, no mismatch; 5.77 % for the worst of 2,000 random 8-cell groups at tt |
| headroom | 50 mV above V_DSAT for M2 and M4 at 1.62 V, 3-sigma cell | 261 mV | M2, ss_cold, -40 C; 177 mV for M4 at tt, 125 C; M3 and M5 were scored as well and have more |
| power-up from the idle state | within t_pu | 121 ns | ss_hot, slowest of 1,600 cells |
| power-up after a supply ramp | within t_pu | 310 ns at ss_hot, 155 ns at tt and 5.8 us at ss_cold | PEN raised 10 ns after a 100 ns ramp, slowest of 1,600 cells; the start rests on leakage, see below |
| no second operating point | every start lands on the operating point | met | the ends of every settled start lie within 0.9 % of the operating point |
| output switch | 99 % within 1 ns of the row edge | not met | see below |
| leakage | a disabled row adds less than 1 % at 125 C | 0.0005 % | every corner, 1.62 and 1.98 V |
| entropy | sigma over mean at least 15 % | 22.6 % | lowest of the five points, tt, 1,600 cells |

A second draw of the cell Monte Carlo (`signoff sim signoff/puf_sky130.toml cell_mc --corner tt,ss_hot,ff_cold,sf,fs --samples 100 --seed 2`, samples 20001 to 20100, scored with `python -m daedal.studies.cell --parts monte_carlo`) gave a bit error of 0.81 % at tt and at most 1.33 % (sf), so the worst figure moves by about 0.1 % between draws.

The mean cell current is 2.29 uA at tt, 1.50 uA at ss_hot and 3.55 uA at ff_cold, at 1.8 V (cell_mc without mismatch).

## Sizing attempts

The first drawn form (M1 0.84/1.0) met every MC item at tt but flipped 2.1 % of bits at the ss process, 1.62 V and 125 C, and its supply change of 7.85 % at ss_hot left almost no margin to the 8 % item. Each candidate below changes one or two sizes of that form, and each row comes from the candidate runs of `make study KIT=sky130` (schematic level, the same seeds).

| candidate | change | current at tt | worst bit error | supply | lowest sigma over mean |
|---|---|---|---|---|---|
| previous | first drawn form, M1 0.84/1.0 | 1.54 uA | 2.1 % (ss) | 7.85 % (ss_hot) | 18.8 % |
| pmos_l1p5 | PMOS 0.84/1.5 | 1.47 uA | 1.91 % (ss) | 7.36 % (ss_hot) | 15.5 % |
| pmos_l2 | PMOS 0.84/2 | 1.33 uA | 1.88 % (ss) | 5.35 % (ss_hot) | 14.8 %, unmet |
| m2_l4 | M2 0.84/4 | 1.92 uA | 1.64 % (sf) | 5.83 % (sf) | 15.0 % |
| m1_short_m2_long | M1 0.42/0.5, M2 0.63/4 | 1.55 uA | 2.25 % (sf), unmet | 6.15 % (sf) | 22.6 % |
| m1_m2_long | M1 0.5/1, M2 0.7/4 | 2.27 uA | 1.26 % (fs) | 6.19 % (sf) | 17.4 % |
| drawn | M1 0.42/0.5 | 2.30 uA | 1.21 % (sf) | 6.11 % (sf) | 22.8 % |

A longer PMOS mirror takes channel-length modulation out of the output and helps the supply item, but it also lowers the PMOS share of the mismatch and with it the spread. A longer M2 does the same for the loop. The bit error at the ss and sf processes at 1.62 V and 125 C fell most in the two candidates with the highest loop current, drawn and m1_m2_long, while a short M1 with a long, narrow M2 (m1_short_m2_long) raised it at sf. The chosen size keeps more spread than m1_m2_long and keeps M2 as it was, so the cell does not grow. Every candidate misses the output switch, as the last section shows.

The cost of the chosen size is current. Nine columns with 16 loops of two branches and 8 enabled outputs draw about 1.34 mA at ff_cold and 1.98 V (3.72 uA a branch, from the 3.55 uA at 1.8 V and the 5 % supply change), which is 32 pJ in a 12 ns cycle, or 4.0 pJ of the 5 pJ a bit of the energy row, against 3.5 pJ for the first form. The tile part therefore has about 8 pJ a cycle for the amplifiers, buffers and row lines, or more with a shorter cycle.

## Loop current against a hand estimate

At tt, 27 C and 1.8 V the extracted cell carries 2.09 uA in M2 (loop bench). BSIM gives M1 a threshold of 613 mV and M2 one of 463 mV at the operating point, a gap of 150 mV. The EKV interpolation, with n = 1.3, the kit's u0 for the two size bins (0.0228 and 0.0311 m2/Vs once each bin's length and width terms are applied) and toxe of 4.148 nm, puts the loop where M2 needs 150 mV more overdrive than M1 at equal current, which gives 2.6 uA, 1.24 times the simulated figure. The open-loop halves, M1 as a diode and M2 at the loop's drain voltage on one swept gate, carry equal currents at 2.03 uA, within 3 % of the closed loop. A factor of 2 in either the bench or the hand estimate would show in both comparisons.

## Column and the current_change row

`benches/sky130/column.sp` holds two extracted puf_column with rows 0 to 7 enabled, one fed from the point's supply and one from the nominal 1.8 V, each bitline loaded by two nfet_01v8 0.42/0.6 in the linear region with their gates at their column's supply, as the two amplifier inputs on a bitline will load it. The loads keep every bitline at or under 92 mV (fs, 1.62 V). `signoff sim signoff/puf_sky130.toml column` gives a current change from 4.30 % (fs, 1.98 V) to 6.10 % (sf, 1.98 V) over the seven corners and both supply ends, against the row's 10 %, with 18.4 uA a column at tt. The cell Monte Carlo's figure without mismatch, 6.11 % at sf, agrees with it. The row is met in `signoff run`.

## Power-up from a supply ramp

From the idle state, with PEN low for long enough, every loop starts within 121 ns of PEN, because the idle loop ground floats up to 1.2 to 1.5 V (ss_cold to tt) and leaves the NMOS gates high. After a supply ramp the loop sits at zero current, and leakage alone takes it out of that state. At ss_cold the slowest of 1,600 cells needs 5.8 us when PEN rises 10 ns after the ramp and 5.9 us when PEN is tied to the supply. With a fifth of the time step (`signoff sim signoff/puf_sky130.toml powerup --corner ss_cold --at window=20u --samples 16`) the slowest start of those 16 seeds moved by less than 1.5 %, so the figure is not a numerical one, but it follows the kit's leakage at -40 C, and silicon with less leakage will start later. In a probe on the first drawn form that is not kept as a bench, a PMOS that pulled the loop ground to the supply while PEN was low did not help, because M3 stays off while pg sits near the supply, so ng is not pulled up.

A cell's t_pu is therefore about 6 us at ss_cold, not at ss_hot as the architecture assumed. This holds with the row enabled, as in the powerup bench, and not for the idle tile, whose rows are all off (SKY130 PUF tile, read cycle). Whether the datasheet asks for PEN to be held low for a time after power-up or the tile gets a start-up path is still open.

## Output switch, not met

The bitline current does not settle to within 1 % of its final value within 1 ns of the row edge at any corner. When M6 turns on, M5's drain falls from the supply to the bitline, and its gate-drain overlap pulls pg down, while the row line, which crosses the cell between the two gate lines, pushes ng and pg up through 0.58 fF and 0.60 fF of wiring. The loop then returns with its own time constant, C/g_m of the PMOS gate node divided by one minus the loop gain, which is several nanoseconds at these currents. At tt M4 has a g_m of 12.5 uS at 2.09 uA and each PMOS gate 4.6 fF, so C/g_m alone is 1.1 ns, and a 1 % error allows 1.7 mV on pg, about 25 aC, while M5's overlap and the od wiring, roughly 0.4 fF, couple in about 0.6 fC as od falls by 1.5 V. The cell has no seventh device that could hold pg.

| attempt | error 1 ns after the edge | time to stay within 1 % | where |
|---|---|---|---|
| as drawn, extracted | 9.5 % (sf) | 25.9 ns (ss_hot) | 32 seeds at each of the seven corners |
| row coupling taken out (cpg and cng equal to minus the extracted values) | 18 % (ss_hot) | 13.7 ns (ss_hot) | the seven corners, no mismatch |
| row coupling to pg alone, 0.30 fF, which cancels M5's kick at ss_hot in the first drawn form | 4.9 % (fs) | 7.5 ns (ss_hot) | the seven corners, no mismatch |

The second and third attempts are bench capacitors between the row line and the loop gates, not drawn layouts; they show what shielding the row line, or trimming its coupling, would give. Shielding makes the error larger, because the two kicks cancel in part, and a coupling trimmed to cancel M5's kick at ss_hot leaves a few percent at the other processes, since the overlap and the wiring capacitance do not track. In every candidate sizing the switch also misses. The item is therefore out of reach for a six-transistor cell with M6 at M5's drain at this current, and it stays unmet with the best figure above.

Over the 32 seeds at tt the error of one cell 1 ns after the edge ranges from 0.8 % to 4.3 % (0.8 % sigma, the switch_1ns_pct summary of the switch run), against a 22 % spread of the currents themselves, so most of the error is common to the cells of a read and moves both inputs of an amplifier alike. Whether it changes any bit is for the tile's read and mc benches, which must take t_act from these settling figures rather than from the 1 ns budget.
