# Time step and the proof benches

Every mixer bench runs with a 4 ps maximum transient step, set once in
`benches/mixer_conditions.inc`. The step is the largest of 1, 2 and 4 ps whose figures on
the extracted netlist stay within the bounds of the 1 ps run: 0.05 dB of gain and 1% of
supply current at tt and ss_hot_low, and 0.3 dB of IIP3 at tt.

Every figure below was made on the extracted netlist of the design at commit 6d5bd13
(switches of 9.68 um in 2 fingers, replica feed of 16 um, RF common-mode rppd of 1 x
1.8 um, about 0.5 kohm). CPU seconds are the sum of ngspice's `Total analysis time` over
the analyses of a run.

## Step study

`python3 studies/step_study.py --jobs 2` runs
`signoff sim signoff/passive_mixer.toml conversion --corner C --at max_step=S -j 1` for
each corner and step, each in its own folder under `build/step_study`. Each move is taken
from the 1 ps run at the same corner.

| Corner | Step | Gain (dB) | Current (mA) | Gain move (dB) | Current move | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 ps | -5.3566 | 2.5196 | 0 | 0 | 317.6 |
| tt | 2 ps | -5.3564 | 2.5200 | +0.000 | +0.014% | 171.1 |
| tt | 4 ps | -5.3555 | 2.5215 | +0.001 | +0.072% | 82.6 |
| ss_hot_low | 1 ps | -5.9783 | 2.0905 | 0 | 0 | 275.5 |
| ss_hot_low | 2 ps | -5.9782 | 2.0908 | +0.000 | +0.012% | 138.8 |
| ss_hot_low | 4 ps | -5.9780 | 2.0918 | +0.000 | +0.060% | 72.2 |

`python3 studies/step_study.py --bench two_tone --corner tt --jobs 2` does the same for
the two-tone bench:

| Corner | Step | IIP3 at -20 dBm (dBm) | IIP3 move (dB) | CPU (s) |
|---|---|---|---|---|
| tt | 1 ps | 12.2406 | 0 | 310.8 |
| tt | 2 ps | 12.2381 | -0.003 | 155.6 |
| tt | 4 ps | 12.2209 | -0.020 | 90.2 |

The 4 ps step holds every bound, the gain by a factor of 50, the current by 14 and IIP3
by 15. The two-tone figures of this study are single windows from 20 ns, before the
bench took its longer settling time (next section). The study compares identical decks,
so the move stands, but it was not repeated on settled windows.

## Two-tone settling

A two-tone run with two windows a level checks its last two windows against 0.05 dB.
With the shared 20 ns of settling, `signoff sim signoff/passive_mixer.toml two_tone
--corner C --at windows=2 -j 1` failed that check at tt (0.541 dB) and at ss_hot_low
(0.101 dB). `python3 studies/second_simulation.py --windows RUN --every 10` on those two
runs gives the intercept over windows that start every 10 ns:

| Window (ns) | tt, -20 dBm | tt, -10 dBm | ss_hot_low, -20 dBm | ss_hot_low, -10 dBm |
|---|---|---|---|---|
| 20 to 120 | 12.218 | 11.140 | 10.017 | 8.888 |
| 30 to 130 | 12.763 | 11.187 | 10.148 | 8.901 |
| 40 to 140 | 12.756 | 11.186 | 10.120 | 8.898 |
| 70 to 170 | 12.757 | 11.186 | 10.118 | 8.898 |
| 120 to 220 | 12.759 | 11.186 | 10.118 | 8.898 |

Only the first window moves, and every window from 40 ns on lies within 0.003 dB of the
last, while the gain of the conversion bench has settled by 20 ns. The two-tone deck
therefore sets its own settling time of 40 ns after the shared one. With it,
`signoff sim signoff/passive_mixer.toml two_tone --corner tt,ss_hot_low --at windows=2
-j 2 --out build/two_tone_trust3` passes the check:

| Corner | iip3_dbm, 140 to 240 ns (dBm) | iip3_previous_dbm, 40 to 140 ns (dBm) | iip3_settle_db (dB) | IIP3 at -10 dBm (dBm) | IM3 slope (dB/dB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 12.757 | 12.756 | 0.0009 | 11.185 | 3.299 | 174.2 |
| ss_hot_low | 10.117 | 10.120 | 0.0024 | 8.898 | 3.216 | 161.4 |

The cause of the transient between 20 and 40 ns was not isolated. The slowest bias
nodes of the block (the driver's input and PMOS feedback nodes) have time constants of
about 4 to 4.5 ns, so 20 ns is under five of them.

## Benches at the four corners

The conversion and compression figures come from `signoff sim signoff/passive_mixer.toml
BENCH --corner C -j 1 --out build/proof/BENCH_C` with the committed step (the tt and
ss_hot_low conversion figures are the 4 ps runs of the step study, whose decks differ only
in setting the step again). The two-tone figures, with its 40 ns of settling, come from
`signoff sim signoff/passive_mixer.toml two_tone --samples 0 -j 4 --out
build/two_tone_40b`.

| Corner | Gain (dB) | Current (mA) | Gate swing (mV peak) | IIP3 at -20 dBm (dBm) | IM3 at -20 dBm (dBc) | IIP3 at -10 dBm (dBm) | IM3 slope (dB/dB) | P1dB (dBm) | Bracket (dB) | Runs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -5.355 | 2.521 | 569 | 12.76 | -65.5 | 11.19 | 3.30 | 2.03 | 0.16 | 5 |
| ss_hot_low | -5.978 | 2.092 | 465 | 10.12 | -60.2 | 8.90 | 3.22 | -0.40 | 0.20 | 6 |
| ss_cold_low | -5.295 | 2.026 | 492 | 11.27 | -62.5 | 9.75 | 3.28 | 0.65 | 0.18 | 5 |
| ff_cold_high | -5.148 | 2.947 | 643 | 14.84 | -69.7 | 12.78 | 3.40 | 3.58 | 0.20 | 6 |

Every row holds at every corner. The gain is at least -7 dB with 1.0 dB to spare at
ss_hot_low, IIP3 at least +5 dBm with 5.1 dB to spare there, and P1dB at least -6 dBm
with 5.6 dB to spare there. The conversion bench's two windows agree within 0.0002 dB at
every corner. The IM3 slope at tt (3.299) lies inside 3 +/- 0.3 dB/dB, at its upper
edge. At ff_cold_high it is 3.40, and the bench prints a note that the intercept there is
not a third-order one. The -10 dBm level at ff_cold_high was not run with two windows, so
whether its record has settled is not known. The P1dB figure is the lower end of the last
bracket, so it reads low by at most the bracket. The compression bench counts its -30 dBm
reference among its six runs, and every corner closed its bracket within the six.

## Second simulation

P1dB at tt. `python3 studies/second_simulation.py --jobs 2 --compression
build/proof/compression_tt/spec/compression/tt/command.log --reference
build/step_study/conversion_tt_4p/spec/conversion/tt_max_step_4p/post.log` runs the
conversion bench (two windows, the last one read) at three powers 0.5 dB apart around
the middle of the bench's bracket, and reads each drop from the conversion bench's
-30 dBm gain (-5.3555 dB, the 4 ps tt run of the study).

| Run (under build/second_simulation/conversion_tt_around_p1db/spec/conversion) | Power (dBm) | Gain (dB) | Drop from -30 dBm (dB) | CPU (s) |
|---|---|---|---|---|
| tt_power_dbm_1.614 | 1.614 | -6.2346 | 0.879 | 84.3 |
| tt_power_dbm_2.114 | 2.114 | -6.3607 | 1.005 | 82.0 |
| tt_power_dbm_2.614 | 2.614 | -6.5056 | 1.150 | 86.9 |

The three runs put the 1 dB point at 2.093 dBm by linear interpolation, inside the
bench's bracket of 2.032 to 2.197 dBm and 0.061 dB above its printed 2.032 dBm. The
bench's own -30 dBm run, one window long, read -5.3554 dB against the conversion bench's
-5.3555 dB.

IIP3 at tt from the two levels. The settled windows of the tt trust run give +12.759 dBm
at -20 dBm per tone and +11.186 dBm at -10 dBm, with an IM3 slope of 3.299 dB/dB. The
1.573 dB between them is what the slope and the fundamentals predict. At 3.299 dB/dB the
intercept read at -10 dBm falls by (3.299 - 3) x 10 / 2 = 1.497 dB, and the lower
fundamental rises by only 9.846 dB for the 10 dB step (from -30.461 to -20.615 dBV),
which takes another 0.077 dB. A missing halving in the formula would put the two levels
13.2 dB apart, and a swapped sign 21.6 dB.

## Run times

Against the budgets of 100 s of one core for a single-tone run and 120 s for a two-tone
run, with ngspice runs of other work sharing the 8 cores (load average 2 to 6 during the
runs):

| Bench | tt | ss_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| conversion, 4 ps (s) | 82.6, and 84.3, 82.0, 86.9 in the second simulation | 72.2 | 84.1 | 99.1 |
| two_tone, both levels, 40 ns of settling (s) | 100.0 | 94.7 | 100.7 | 104.7 |
| compression, all runs (s) | 230.3 (5 runs) | 305.7 (6 runs) | 233.9 (5 runs) | 299.9 (6 runs) |

Every single-tone and two-tone run at the committed step holds its budget, the
conversion run at ff_cold_high by only 0.9 s. A single-window compression run took 42
to 59 s. The four corners of the three benches take about 30 CPU-minutes, of which the
compression bench takes 18.

Only runs that differ from the benches as signoff runs them went over budget. The two
trust runs carry two windows a level and took 174.2 s at tt and 161.4 s at ss_hot_low,
54.2 s and 41.4 s over the two-tone budget. The 1 ps and 2 ps study runs took 138.8 to
317.6 s.

## Shared conditions

The supply, LO, source impedance, DC blocks, IF load, power formula, time step and window
lengths of every mixer bench live in `benches/mixer_conditions.inc`, which each deck
includes by a path relative to the deck. The compression bench builds its decks from
`benches/conversion.sp` itself, with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in place of
the kit and cell lines and `power_dbm` and `windows = 1` set after the corner's
parameters, so it copies none of the conditions.

Signoff refuses a sweep (`--at power_dbm=...`) of a parameter that it cannot find in the
deck, and it reads an expression only up to its first space after an equals sign. The
expressions that use `power_dbm` and `windows` are therefore written without spaces.
