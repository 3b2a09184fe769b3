# SKY130 PUF statistics

The statistics benches measure the response quality of the extracted tile as section 2.4 of the thesis *Current Mode, Array-Based Physical Unclonable Function Circuit* defines it, with rows 0 to 7 active. A chip is one mismatch draw of the whole extracted tile. Every chip is simulated in an ngspice process of its own, because the kit's models make a deck of several tiles load far more slowly than the same tiles one by one, and each process reads its chip once or twice.

| bench | chips a run | runs | reads of each chip | prints | rows |
|---|---|---|---|---|---|
| mc | 4 | 16 samples at each corner of the supply and temperature box (tt) | at the point, then at 1.8 V and 27 C | reliability_pct, uniqueness_pct, uniformity_pct | reliability, uniqueness, uniformity |
| bits | 16 | 16 samples at tt | one, at 1.8 V and 27 C | uniformity_bit0_pct to uniformity_bit7_pct | uniformity_bit0 to uniformity_bit7 |
| chal | 4 | 8 samples at tt | challenge A (rows 0 to 7), then challenge B (rows 4 to 11) | challenge_distance_pct | challenge_distance |

Every bench also prints min_dv_uv, the smallest bitline difference at the sense edge among its chips' first reads, and unsettled_bits, the number of outputs that are not within 10 % of a rail at the end of the read. The figures are computed by `daedal.studies.metrics` from the responses. Uniqueness is the average Hamming distance between every pair of chips of a run, reliability is 100 % less the average distance between a chip's response at the point and at the nominal, and the challenge distance is the average distance between one chip's responses to A and to B, each over the 8 bits.

## The read

Each chip's deck holds the extracted tile, the run's model header inlined with the seed of that chip (100 times the run's seed plus the chip's number), a 2 fF register load on every response bit, and the controls. The read starts from the operating point of the idle tile (EQ and SAEN high, every row off), which is the state before the challenge edge of the read bench's settled read, and then follows the read bench's timing:

| time | event |
|---|---|
| 0.05 ns | the challenge rows rise (50 ps edges throughout) |
| 0.55 ns | EQ falls |
| 4.05 ns | SAEN falls |
| 6.60 ns | the response bits are read, and the transient ends |

The largest time step is 20 ps. The bit is the level of the R output, and the bitline levels are recorded at the sense edge. The second read of an mc chip is reached with `option temp = 27` and an `alter` of the supply to the nominal, without `reset`, so the deck is loaded once and the mismatch stays. A transistor at 125 C reached this way gave the same drain current as a fresh run with `.temp 125` to seven digits, and an `alter` of the supply to 1.62 V the same as a fresh run at 1.62 V.

PEN is tied to the supply, and the challenge rows, EQ and SAEN come from plain pulse sources whose levels each read sets to its own supply with `alter`. An earlier form of the same edges, a B-source that multiplied the supply by a PWL source, stalled the time step at the EQ edge in 3 of the 64 mc runs at -40 C and 1.62 V; the pulse sources completed all 16 samples of that point (`signoff sim signoff/puf_sky130.toml mc --corner tt --at vdd=1.62 --at temp=-40 --samples 16`).

The command is `python -m daedal.studies.reads BENCH --chips N --config signoff/puf_sky130.toml --noise benches/sky130/noise_sources.csv`. signoff runs it once for every corner and sample, with the run's header and extracted netlist. It writes the configuration's `[spice]` init lines to the run folder's `.spiceinit`, because signoff does not give a command those lines, and a seed option inside an included file is ignored by ngspice (each run would then draw new mismatch), so the header is inlined. It fails when a deck does not finish, when ngspice reports an error, or when a bit or a bitline level is missing or garbled, and it writes every chip's responses and bitline levels to `responses.csv` in the run folder.

## Noise

A plain transient has no device noise, so the deck adds one Gaussian value for each read at every bitline and at both latch inputs (P and Q) of every amplifier. Each source is a unit `trrandom` voltage, held for longer than the read, that drives a transconductance whose gain is the rms current of that source at the read's supply and temperature. A new `tran` draws new values, and the same seed draws the same values, so the two reads of an mc chip see independent noise on the same mismatch, and a run repeats exactly. The value drawn at the first time step holds through the read. The operating point sees the previous value, which does not matter because EQ holds the bitlines and shorts P to Q until 0.55 ns.

The rms currents come from the amplifier study's noise bench (`.noise` from 1 MHz to 100 GHz on two extracted columns and an amplifier, with the lone amplifier's inputs held at the bitline level), divided by the resistance that the node sees. `scripts/noise_table.sh sky130` runs the bench at tt at three supplies and three temperatures and writes `benches/sky130/noise_sources.csv`. At tt, 1.8 V and 125 C the sources are 61.8 nA at a bitline and 12.3 nA at a latch input, the same as in the amplifier study, whose repeated reads with these sources gave an input-referred noise of 35 nA against 37.3 nA from `.noise`.

## Checks of the method

Each check below was run once, through `signoff sim` on the extracted tile, and `make statistics-study KIT=sky130` runs them all again.

| check | result | run |
|---|---|---|
| trip points of all 8 amplifiers of one chip, short read against the read bench's settled read (10 ps step) | the largest difference over the 8 amplifiers is 2.0 and 5.9 nA at -40 C (samples 1 and 2), 3.9 and 2.0 nA at 27 C and 2.0 nA in both samples at 125 C, against 0.01 sigma_D of 10.9 nA at tt and 27 C and 8.1 nA at tt and 125 C (doc/puf/sigma_d_sky130.csv) | `signoff sim signoff/puf_sky130.toml shortcheck --corner tt --at temp=-40,27,125 --samples 2`; -40 C was run again after the search was widened to 8 uA, because bit 3 of sample 1 trips past 4 uA there |
| the read bench's 28 chips, short read without noise against the read bench's settled read | 2 of 224 bits differ: bit 3 of sample 2 at ss_cold and at ff_cold, the same amplifier of the same chip, whose bitline difference is -2.0 mV and whose output had not reached its rail 2.5 ns after the sense edge at ss_cold. The read bench's back-to-back check flags the same bit (doc/puf/tile.md). | `signoff sim signoff/puf_sky130.toml settled --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs --samples 4` against the read bench of `signoff run` |
| two reads of the same 64 chips at tt, 1.62 V and 125 C, with noise | 11 of 512 bits differ, 2.15 % with a binomial error of 0.64 %, against 1.95 % that the amplifier study's repeated reads give for its input-referred noise of 35 nA | `signoff sim signoff/puf_sky130.toml repeat --corner tt --at vdd=1.62 --at temp=125 --samples 16` |
| challenge distance against ideal comparators on the bitline levels at the sense edge, the same 32 chips | 30.08 % by the bench, 33.20 % by ideal comparators (the thesis's 33 % for independent bits); the amplifiers follow the ideal comparators in 89.5 % of bits, which is what a random offset of about 0.36 sigma_D gives | `python -m daedal.studies.statistics chal` on the chal runs of `signoff run` |
| the metrics | a 3-chip example worked by hand, and sets just inside and just outside each limit of the rows | tests/test_study_metrics.py |
| KLU and the compatibility mode against Sparse | the 28 runs of the read bench give the same responses, the same differing bits and the same decision and energy figures to every printed digit | the read bench of `.ci/run` at commit f6e4515 (Sparse), `signoff sim` of the read bench with KLU alone (a copy of the configuration, not kept), and `signoff run` with both |

At 27 C (sample 1) the short read's trip points agree with the read bench's to 0.02 nA when both take a 10 ps step, because from the idle operating point on the two decks simulate the same circuit with the same waveforms. The largest step alone sets the difference. At 100 ps the worst amplifier moved by 9.8 to 29 nA over the three temperatures, at 50 ps by 11.7 nA at 27 C, and with `trtol=1` at 100 ps by 21.5 nA at -40 C, so the benches take 20 ps, which costs about twice the analysis of 100 ps. A first short read started from the operating point with the challenge already applied and EQ high, and missed by up to 101 nA (0.09 sigma_D) at 27 C, because it skips the switch-on of the cells' output branches, which the read bench's 4 ns of activation does not finish (the output switch item of the cell study). Its error grew with the amplifier's trip point.

## Figures

The figures below come from `signoff run signoff/puf_sky130.toml` in `.ci/run` on a fresh clone of commit 9dacee9, with signoff's fixed sample numbers 1 to 16, so chip c of sample s has the seed 100 s + c. Each row is the mean over its samples, as the specification asks.

| row | limit | figure | point |
|---|---|---|---|
| reliability | at least 95 % | 95.31 % | tt, 1.62 V, -40 C (64 chips); 95.51 % at 1.98 V and -40 C, 97.27 % at 1.62 V and 125 C, 96.48 % at 1.98 V and 125 C |
| uniqueness | 40 to 60 % | 45.83 to 46.88 % | the four box corners |
| uniformity | 40 to 60 % | 48.24 to 49.22 % | the four box corners |
| uniformity_bit0 to bit7 | 40 to 60 % | 41.80 % (bit 7) to 55.47 % (bit 5); bit 0 50.78, bit 1 52.34, bit 2 44.14, bit 3 51.56, bit 4 46.09, bit 6 48.44 % | tt, 1.8 V, 27 C, 256 chips |
| challenge_distance | at least 25 % | 30.08 % | tt, 32 chips |

The wide_bitline_mirror fault (M5 of column 4 twice as wide, tests/cases/faults/wide_bitline_mirror.patch) drives bit 3 to 100 % ones, so the uniformity_bit3 row catches it.

The reliability row holds at every point, but the design target of 97.5 % does not: at -40 C only 95.3 and 95.5 % remain. Half of the 16 samples at 1.62 V and -40 C read under 95 % on their own (the lowest 87.5 %, 4 of its 32 bits flipped), so the row passes on the average of 512 comparisons with 0.3 % to spare. Two noisy reads at one point differ in about 2 % of bits at 125 C (the repeat check). How the rest splits between the cells, the offset drift and the noise at -40 C was not measured here. Bit 7 reads the fewest ones. On the four chips looked at (seeds 100, 101, 200 and 300, tt, 1.8 V, 27 C), bitline 8 sat 1.3 to 9.7 mV below bitline 7 at the sense edge, which points to a systematic deficit of the edge column. The imbalance bench later found bit 7's amplifier, beside the dummy, 0.33 sigma_D toward 0 without mismatch at ss_hot (doc/puf/amplifier.md, memory of the last read).

## Running the benches

```
signoff sim signoff/puf_sky130.toml mc -j 8
signoff sim signoff/puf_sky130.toml bits -j 8
signoff sim signoff/puf_sky130.toml chal -j 8
python -m daedal.studies.statistics chal build/signoff/puf_sky130.sim.chal/spec/chal/*/
```

`signoff run` runs the three benches for their rows, and `make statistics-study KIT=sky130` runs the checks above after it. With 8 processes at once an mc chip (one load and two reads) took 20.2 s on average, a bits chip 12.9 s and a chal chip 20.4 s, so the three benches take about 2.5 CPU hours, and the mirror fault's bits bench about one more (doc/design_review.rst, R10).
