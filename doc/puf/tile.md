# SKY130 PUF tile

puf_tile holds 16 challenge rows by 9 columns of current cells, 16 row buffers, 10 sense amplifiers and the PEN footer. A challenge turns on a set of rows, every enabled cell adds its current to its column's bitline, and each of the 8 inner amplifiers decides which of its two bitlines carries more current. Bit b is 1 when column b+1 carries the larger current.

![puf_tile](../images/puf_tile.png)

Every bitline feeds exactly two amplifier inputs, so every column splits its current in two. The two amplifiers at the ends are dummies: amplifier 0 compares BLD with BL0 and amplifier 9 compares BL8 with BLD, where BLD is a net that joins only the two dummies' outer inputs. BLD therefore carries two input loads as every bitline does, and about 34 fF of wire against 26.3 fF for a bitline, but no column current. The dummies' outputs are not used.

While PEN is high, the footer (nfet_01v8, 120/0.15 in 24 fingers) ties the loop ground VLOOP of every cell to VSS, so every loop is biased and a challenge only switches the cells' output branches. EQ and SAEN each pass through a buffer of the row buffer's size (puf_rowbuf), which drives all ten amplifiers.

## Ports

| port | direction | meaning |
|---|---|---|
| PEN | input | active high: bias every cell's loop |
| C0 to C15 | input | challenge, one row each, active high |
| EQ | input | active high: discharge the bitlines and equalize the amplifiers |
| SAEN | input | active low: fire the amplifiers; high resets them |
| R0 to R7 | output | response; valid from the decision until SAEN rises, all 1 while the amplifiers are reset |
| VDD, VSS | supply | 1.8 V |

## Read cycle

You raise PEN once before the first read and keep it high. A read then takes 10 ns, idle to idle:

| phase | from | length | EQ | SAEN | C |
|---|---|---|---|---|---|
| idle, equalize (t_eq) | start of cycle | 2 ns | 1 | 1 | 0 |
| activate (t_act) | challenge edge | 4 ns | 1 for the first 0.5 ns, then 0 | 1 | challenge |
| sense | challenge edge + 4 ns | 3 ns | 0 | 0 | challenge |
| release | challenge edge + 7 ns | 1 ns | 0 | 0 | 0 |

The next cycle starts with EQ and SAEN high. Sample R before SAEN rises. EQ overlaps the challenge by 0.5 ns, so the bitlines are still held at VSS while the row lines rise.

t_eq is 2 ns. At ff_hot, samples 1 and 2, t_eq of 1, 2 and 3 ns gave the same responses after an opposite read as from a long idle (`signoff sim ... read --corner ff_hot --samples 2 --at teq=1n,2n,3n`). The shortest t_eq that holds at every corner has not been searched, so 2 ns carries margin of unknown size. The back-to-back section below gives the runs where a bit differs. With the supply already up, every bitline of the extracted tile is within 1 % of its final level 38 ns after PEN rises at ss_hot, 19 ns at ss_cold and 25 ns at tt, with 8 rows enabled and no mismatch (`signoff sim signoff/puf_sky130.toml penup --corner ss_hot,ss_cold,tt`). A start from a supply ramp rests on leakage and is much slower. The cell study's figure of about 6 us at ss_cold holds for cells whose row is enabled. An idle tile, with every row off, read 6 us after a supply ramp at ss_cold gave a wrong response, and the tile's own t_pu has not been measured.

## Figures

All figures come from the extracted tile (`signoff sim signoff/puf_sky130.toml read -j 7`, 4 mismatch samples at each corner, seeds 1 to 4), except where a row says otherwise.

| corner | decision (ns) | energy (pJ a bit) | reads that differ after an opposite read |
|---|---|---|---|
| tt | 5.14 to 5.39 | 2.58 to 2.64 | 0 of 4 |
| ss_cold | 5.97 to 6.06 | 2.36 to 2.42 | 1 of 4 |
| ss_hot | 5.91 to 6.10 | 1.63 to 1.66 | 0 of 4 |
| ff_cold | 4.73 to 5.01 | 4.22 to 4.33 | 0 of 4 |
| ff_hot | 4.89 to 5.23 | 3.14 to 3.20 | 0 of 4 |
| sf | 5.25 to 6.05 | 2.14 to 2.19 | 1 of 4 |
| fs | 5.10 to 5.35 | 3.07 to 3.13 | 1 of 4 |

The specification allows 10 ns for the decision and 5 pJ a bit. The decision time is measured from the 50 % point of the challenge edge to the moment the last of the 8 response bits is within 10 % of the supply of its final rail. The energy is the charge drawn from VDD over one whole cycle, idle to idle, times VDD, over 8 bits.

| item | figure | run |
|---|---|---|
| area | 101.7 x 123.4 um, 12,600 um2 (the stretch row asks for 5,000 um2) | `signoff run signoff/puf_sky130.toml` (lvs) |
| VLOOP above VSS, ff_cold, every loop biased | 4.0 mV (ff_hot 5.0 mV, tt 3.9 mV), limit 10 mV | `signoff sim signoff/puf_sky130.toml footer --corner ff_cold,ff_hot,tt` |
| bitline wiring | 26.3 fF each, BLD 34 fF | extracted netlist |
| tile supply current at ff_cold | 1.18 mA idle, 1.48 mA with 8 rows enabled | read bench, ff_cold sample 2 |

The VLOOP figure is taken at the VLOOP net of the capacitance-only extraction, so it holds the footer and not the wire between the footer and the far column. By hand, the four 1.2 um third-metal lines that join the columns to the footer add less than 0.5 mV at 1 mA. A single footer device of the same size at 1.19 mA gives 4.8 mV in the same run, and an on-resistance of 1/(k' W/L (V_GS - V_T)), with k' = 250 uA/V2 and V_T = 0.4 V at ff_cold, gives 3.2 mV at the 1.0 mA that the tile draws. The two agree within the accuracy of k'.

## Energy budget at ff_cold

At ff_cold the tile draws 34.6 pJ a cycle (4.33 pJ a bit, sample 2). The loops and the enabled output branches draw 1.18 to 1.49 mA all cycle, which is 27.8 pJ, or 80 %. The nets that switch once a cycle (8 row lines and their buffers, EQ, SAEN and their buffers, the latch nodes and outputs of the 10 amplifiers) hold 1.38 pF, which takes 5.4 pJ. The rest, about 1.4 pJ, is the current that flows through both devices of an inverter while its input switches, which the hand count leaves out. A cycle of 12 ns would add about 0.7 pJ a bit, so the cycle was cut to 10 ns with t_act of 4 ns.

## Checks of the figures

`python -m daedal.studies.tile RUN...` reads each run folder of the read bench and computes both figures a second way. The decision time is read from the raw waveform that the bench writes (read_wave.txt). The energy is the quiet supply current of each phase, read from the same waveform, times the phase's length, plus the switched charge counted from the extracted netlist (wiring capacitance from the extraction, gate and junction capacitance from the device sizes and the zero-bias capacitances of the tt models). Both agree with the bench within 10 %:

| run | decision, bench / waveform (ns) | energy, bench / by hand (pJ a bit) |
|---|---|---|
| tt sample 1 | 5.390 / 5.390 | 2.629 / 2.503 |
| ss_cold sample 1 | 6.046 / 6.046 | 2.406 / 2.334 |
| ss_hot sample 4 | 6.099 / 6.099 | 1.642 / 1.546 |
| ff_cold sample 2 | 5.006 / 5.006 | 4.328 / 4.151 |

The hand count of the energy is 3 to 6 % low, which is the short-circuit current that it leaves out.

## Back-to-back reads

The read bench reads each chip twice. The first read starts from a long idle. The second starts with every latch held in the state opposite to the first read's response and follows it after t_eq, as a read that follows an opposite read does. The bench prints the number of bits that differ between the two reads. It prints decision_ns and energy_pj_per_bit only when none differs, so a run with a differing bit fails both rows. It also prints decision_seen_ns and energy_seen_pj, which no row judges, so that the figures of such a run are still seen.

In 3 of the 28 runs one bit differs (ss_cold sample 2 bit 3, sf sample 1 bit 2, fs sample 4 bit 3), with bitline differences of -1.95, +4.91 and -2.25 mV at the sense edge. With a largest step of 50 ps instead of 10 ps, one other run differed instead (ff_hot sample 2 bit 3, -2.21 mV). At ff_hot sample 2, t_eq of 1 ns gave no differing bit with the 50 ps step and t_eq of 3 and 4 ns gave one, so the count does not fall as t_eq grows. In the schematic, the latch tail node s is left floating by the amplifier's reset: it sat at 1.10 V after a long idle and at 1.24 V 6 ns after an opposite read (ff_cold, sample 1). A schematic trial with an added reset of s to VSS still left differing bits in 2 of 12 runs, so the floating tail is not the whole cause. If the two histories shift a bit's effective input by a small amount delta, a bit flips when its input lies within delta of zero, so 224 decisions give about 224 delta / (2.5 sigma) flips, where sigma, about 1.06 sigma_D, holds the cell spread and the amplifier's offset of 0.36 sigma_D. Three flips put delta near 0.04 sigma_D, with a wide uncertainty from so few counts. That is the size of the amplifier's read noise (0.043 sigma_D, amplifier study), so the bits that differ here are bits that noise flips too, and the reliability row of the mc bench counts them. The decision and energy rows still stay open in signoff/pending, with these figures, because the read bench must show no differing bit.

The memory bench now measures the shift directly on this tile (doc/puf/amplifier.md, memory of the last read): up to 0.054 sigma_D at ss_cold sample 2. Its latch decision of bit 3 of that chip, with no current stepped in, is 0 after a long idle and 1 after either opposite read, the read bench's two bits. A trial revision that resets the tail to VSS gave no differing bit in the 28 runs on the extracted tile, but it leaves every amplifier leaning by about 0.03 sigma_D and is not landed (same section).

## Running the benches

```
signoff sim signoff/puf_sky130.toml read -j 7
python -m daedal.studies.tile build/signoff/puf_sky130/spec/read/*/
signoff sim signoff/puf_sky130.toml footer --corner ff_cold
```

One read run holds two transients of the extracted tile. At tt, sample 1, the first transient took 29.9 s of analysis (1,114 time points with the bench's 10 ps largest step) and loading the deck took 46 s (37 s of it in subcircuit and parameter expansion), by `rusage all` after the transient in the run's own deck under `ngspice -b`. A transient with a 50 ps largest step took 8.3 s (ff_hot, sample 2). The 28 runs of the read bench took 6.5 minutes on 7 cores. Those figures were taken with the Sparse solver and without the kit's compatibility mode. The configuration now selects KLU (`options = "klu"`) and sets `set ngbehavior=hsa` in its `[spice]` init lines, which the kit's own ngspice start-up file also sets. With both, the subcircuit and parameter expansion of the extracted tile takes about 4 s instead of about 50 s, and the 28 runs give the same responses, the same differing bits and the same decision and energy figures to every printed digit as with Sparse and without the mode (`signoff sim signoff/puf_sky130.toml read`, compared run by run).
