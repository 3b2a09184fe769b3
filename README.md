# daedal-tile

daedal-tile is a library of analog layout primitives for SKY130 (1.8 V devices) and SG13G2 (1.2 V CMOS), written in Python on klayout.db, and the blocks that are built only from it. The first block is a current-mode array PUF tile of 16 challenge rows by 9 bitline columns with 8 response bits, after the thesis *Current Mode, Array-Based Physical Unclonable Function Circuit* (University of Ioannina, 2024), chapters 3 and 4. A 16x16 6T SRAM macro follows.

Every cell is drawn twice: as an xschem schematic with the kit's symbols, and as a layout placed and wired by the library. The layout reads each device's W, L and finger count from the netlist that xschem writes, so a size is entered once, in the schematic.

## Status

The SKY130 current cell, column, sense amplifier, row buffer and the whole tile are drawn and pass DRC, LVS and extraction, and the column meets the current_change row at all seven corners. The statistics benches (mc, bits, chal) read the extracted tile one chip at a time with seeded read noise and meet the reliability, uniqueness, uniformity, per-bit uniformity and challenge_distance rows, and the wide_bitline_mirror fault is caught by the bit-3 row (`doc/puf/statistics.md`). The read bench measures the decision and energy rows on the extracted tile, and both stay open because a read that follows an opposite read differs in one bit in 3 of 28 runs. The memory bench traces that to the amplifier's floating latch tail; a trial revision that resets the tail was drawn on the branch amp-tail-reset, which is not in this repository, and was not landed, because it fails the reliability row at one point of the supply and temperature box (`doc/puf/amplifier.md`, memory of the last read). Every open item is a row of `signoff/pending`.

| cell | schematic | layout | drc, lvs, pex |
|---|---|---|---|
| puf_cell | `blocks/puf/sky130/puf_cell.sch` | `daedal/blocks/puf/cell.py` | pass |
| puf_column | `blocks/puf/sky130/puf_column.sch` | `daedal/blocks/puf/column.py` | pass |
| puf_sa | `blocks/puf/sky130/puf_sa.sch` | `daedal/blocks/puf/amplifier.py` | pass |
| puf_rowbuf | `blocks/puf/sky130/puf_rowbuf.sch` | `daedal/blocks/puf/rowbuf.py` | pass |
| puf_tile | `blocks/puf/sky130/puf_tile.sch` (written by `scripts/tile_schematic.py`) | `daedal/blocks/puf/tile.py` | pass |

![puf_cell layout](doc/images/puf_cell.png)

The current cell is a self-biased threshold-difference loop. M1 (nfet_01v8, 0.42/0.5, diode) and M2 (nfet_01v8_lvt, 0.42/2.0) form the NMOS mirror, and M3 to M5 (pfet_01v8_lvt, 0.84/1.0) the PMOS mirror and its output copy. M6 (nfet_01v8, 0.42/0.15) switches the output branch onto the bitline when its row is enabled. The sources of M1 and M2 are the cell port VLOOP, which the tile's PEN footer connects to VSS, so the loops stay biased between reads. The sizes come from the cell study in `doc/puf/cell_study.md`, which also lists the items of the cell table that the cell does not meet.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V on SKY130 |
| VLOOP | inout | loop ground, switched to VSS by the tile's PEN footer |
| ROW | input | row enable from the row buffer, active high |
| BL | inout | bitline, summed over the column |

The sense amplifier puf_sa compares two neighbouring bitlines. Each input has its own linear load, a static PMOS preamplifier turns the bitline difference into a difference at the inputs of a StrongARM latch, and one inverter on each latch node gives OUT and OUTB. OUT is 1 when the right bitline (INR) carries the larger current. The preamplifier's input pair and the latch pairs are common-centroid rows with dummies, the right half is the mirror image of the left, and the amplifier's PMOS sit in one n-well that only its own n-tap guard ring ties to VDD. Its ports are VDD, VSS, INL, INR, EQ (high: discharge the inputs and equalize), SAEN (low: fire the latch) and OUT, OUTB. The row buffer puf_rowbuf is two inverters, one cell row tall, that drive the row switches of 9 columns. `doc/puf/amplifier.md` describes both, with the amplifier's read timing and figures.

![puf_sa layout](doc/images/puf_sa.png)

A column stacks 16 cells, mirrored in pairs so that neighbours share a supply rail, inside an n-tap ring tied to every VDD rail. The bitline, the loop ground and both supplies run through the column as second-metal straps, and the 16 row lines cross it in first metal. The pictures in `doc/images/` are made from the built GDS by `scripts/layout_png.py` (`make png`).

The tile places the 9 columns side by side at an 8.005 um pitch, where neighbours share their ring strips, with the even amplifiers abutted in a row under the columns and the odd ones mirrored above them, so that every bitline strap feeds one amplifier at each end. The row buffers stand at the left, one per cell row, with the EQ and SAEN buffers above them, and the PEN footer stands at the right. The tile is 101.7 by 123.4 um inside a p-tap ring. `doc/puf/tile.md` gives its ports, read cycle (10 ns with t_eq of 2 ns) and figures.

![puf_tile layout](doc/images/puf_tile.png)

## Tools

You need these tools on your PATH and the process kits under `$PDK_ROOT` (`sky130A`, and `ihp-sg13g2` once that kit's cells exist):

| tool | used for |
|---|---|
| xschem | schematics and their netlists |
| Magic | the SKY130 device generators, and extraction inside sign-off |
| netgen | LVS inside sign-off |
| KLayout (klayout.db from PyPI, and the `klayout` program) | placement and wiring, DRC inside sign-off, pictures |
| ngspice | every simulation |
| `signoff` | the project's sign-off command |

`signoff run signoff/puf_sky130.toml` runs DRC, LVS, extraction, the specification rows and the faults, and its last line is the verdict. Only a last line of `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that every check that failed is an open row of `signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not. Read `signoff help` for its checks.

## Building

```
make                  # install the package and build every layout and netlist
make views KIT=sky130 # the netlists and layouts of one kit, into build/sky130/
make test             # pytest, every view, and signoff for each kit
make png              # redraw doc/images from the built layouts
make study KIT=sky130 # the cell study, outside CI, into build/study/sky130/
make amplifier-study KIT=sky130 # the amplifier study, outside CI
make statistics-study KIT=sky130 # checks of the statistics benches, after make test
make trips-study KIT=sky130 # trip points of the tile's amplifiers, outside CI
```

`make` installs the package `daedal` into a virtual environment in `build/venv`, which sees the system's klayout module. Netlists go to `build/KIT/netlist/`, layouts to `build/KIT/gds/`, and the devices that Magic generates are kept in `build/KIT/devices/`, one file for each distinct size. `make test` is the command that CI runs (`.ci/run`), and it fails when pytest or a sign-off run fails.

xschem needs `$HOME/.xschem`, which `scripts/netlist.sh` creates when it is missing.

## Cell study

`make study KIT=sky130` runs the study benches in `benches/sky130/study/` through `signoff sim`, on the extracted cell and on the sizing candidates in `benches/sky130/study/candidates/` (schematic level), and scores them with `python -m daedal.studies.cell`. It takes about 15 minutes on 8 cores and writes `doc/puf/cell_study_sky130_results.md`, a table of every item of the cell table with its figure and verdict. The benches are listed in `signoff/puf_sky130.toml`, but no row of the specification uses them, so `signoff run` does not run them.

## Amplifier study

`make amplifier-study KIT=sky130` runs the amplifier benches of `benches/sky130/study/` (trip, decision, kickback, offset, backtoback, noise, noisereads) through `signoff sim` on the extracted amplifier and columns and scores them with `python -m daedal.studies.amplifier`. It takes about an hour on 6 cores and writes `doc/puf/amplifier_sky130_results.md`. With PARTS set in the environment to a comma-separated list (for example `PARTS=trip,offset make amplifier-study KIT=sky130`), it runs and scores only those benches. `make trips-study KIT=sky130` runs the memory and imbalance benches on the extracted tile (`scripts/trips_study.sh`). sigma_D at each corner comes from `doc/puf/sigma_d_sky130.csv`, which `python -m daedal.studies.amplifier sigma-d build/study/sky130` writes from the cell study's runs. The pair bench of the specification (`benches/sky130/pair.sp`) is run by `signoff run`.

| bench | what it measures |
|---|---|
| `cell_mc.sp` | 16 cells a sample at 1.62, 1.8 and 1.98 V, the nominal point and the four box corners, and a disabled row at 125 C |
| `headroom.sp` | V_DS and V_DSAT of every transistor at the low supply, -40 and 125 C |
| `powerup.sp` | the start after a supply ramp, from the idle state and with PEN tied to the supply |
| `powerup_high.sp` | the return from a high-current start |
| `switch.sp` | the bitline current after the row edge |
| `loop.sp` | the loop current and the two open-loop halves of the NMOS mirror |

## Library

| module | contents |
|---|---|
| `daedal.kits` | the kit object: layers, the design rules that the primitives use with the kit's rule names, and the supply |
| `daedal.devices` | MOS devices from Magic's generators, checked against the kit's minimum sizes before Magic runs |
| `daedal.primitives` | via stacks, straps, tap strips, guard rings, current mirrors with optional dummies, matched rows of devices in a letter pattern (interdigitated or common-centroid) with dummies, and cross-coupled pairs |
| `daedal.route` | straight and L-shaped wires, and paths that change layer through via stacks |
| `daedal.netlist` | device sizes read from an xschem netlist |
| `daedal.blocks.puf` | the PUF cells, built only from the modules above |
| `daedal.studies.cell` | the figures of the cell study, read from the study runs |
| `daedal.studies.amplifier` | the figures of the amplifier study, and sigma_D from the cell study |
| `daedal.studies.tile` | the read bench's decision time from its waveform, and its energy from quiet currents and switched capacitance (`python -m daedal.studies.tile RUN...`) |
| `daedal.studies.metrics` | uniqueness, uniformity, reliability, per-bit uniformity and challenge distance of a set of responses |
| `daedal.studies.reads` | the command of the mc, bits and chal benches: one ngspice process for each chip, read from the idle state with seeded noise |
| `daedal.studies.noisetable` | the noise sources of those benches, from the noise bench (`scripts/noise_table.sh sky130`) |
| `daedal.studies.shortform` | trip points of every amplifier of one chip in the statistics benches' read and in the read bench's |
| `daedal.studies.trips` | the command of the memory and imbalance benches: trip points of every amplifier of the tile by bisection, after a long idle and after a read of 0 and of 1 |
| `daedal.studies.statistics` | checks of the statistics benches from their run folders (`python -m daedal.studies.statistics CHECK RUN...`, where CHECK is chal, repeat or settled) |

A primitive takes the kit object and its sizes and returns a cell with named pins. Pins are labels on metal in the cell's own top level, because LVS reads only top-level labels.

## Design review

`doc/design_review.rst` lists every case found in the reviews of the plan, its fix, and the test or run that covers it.
