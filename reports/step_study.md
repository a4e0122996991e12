# Time step and the proof benches

Every mixer bench runs with a 4 ps maximum transient step, set once in
`benches/mixer_conditions.inc`. The step was chosen by running the benches on the
extracted netlist at 1, 2 and 4 ps and taking the largest step whose figures stay within
the bounds of the 1 ps run: 0.05 dB of gain and 1% of supply current at tt and
ss_hot_low, and 0.3 dB of IIP3 at tt. The 4 ps step holds every bound by a factor of
ten or more, so the conversion bench moved from 2 to 4 ps as well.

## Step study

`python3 studies/step_study.py --jobs 3` runs
`signoff sim signoff/passive_mixer.toml conversion --corner C --at max_step=S` for each
corner and step, each in its own folder under `build/step_study`, and prints the table.
The move of each figure is taken from the 1 ps run at the same corner. CPU seconds are
ngspice's `Total analysis time` from `rusage time`. `--at` sets the step of every run,
whatever the default in the conditions file.

| Corner | Step | Gain (dB) | Current (mA) | Gain move (dB) | Current move | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 ps | -4.5186 | 2.6227 | 0 | 0 | 344.1 |
| tt | 2 ps | -4.5180 | 2.6231 | +0.001 | +0.014% | 179.1 |
| tt | 4 ps | -4.5156 | 2.6245 | +0.003 | +0.070% | 98.8 |
| ss_hot_low | 1 ps | -4.9458 | 2.1331 | 0 | 0 | 334.5 |
| ss_hot_low | 2 ps | -4.9454 | 2.1333 | +0.000 | +0.010% | 173.1 |
| ss_hot_low | 4 ps | -4.9438 | 2.1342 | +0.002 | +0.051% | 94.5 |

`python3 studies/step_study.py --bench two_tone --corner tt --jobs 3` does the same for
the two-tone bench:

| Corner | Step | IIP3 at -20 dBm (dBm) | IIP3 move (dB) | CPU (s) |
|---|---|---|---|---|
| tt | 1 ps | 11.3183 | 0 | 379.1 |
| tt | 2 ps | 11.3163 | -0.002 | 193.7 |
| tt | 4 ps | 11.3210 | +0.003 | 105.8 |

The 2 ps conversion run at tt reads exactly what the deck gave before its conditions
moved into the shared file (-4.518 dB, 2.6231 mA).

## Run times

A single-tone run (the conversion bench, 20 ns of settling and two 100 ns windows,
55 009 time points) took 98.8 s at tt and 94.5 s at ss_hot_low in the study. The same tt
deck took 114.8 s in a second run and 104.3 s in a third, made while the machine was
almost idle (load average under 2), and the cold corners took 120 to 125 s. The runs
other than the third were made while four to ten ngspice runs shared the 8 cores. The
100 s budget is therefore missed: a single-tone run takes 95 to 125 s, about 2 ms for
each 4 ps step of the extracted netlist over the 220 ns record. The two windows of the
conversion bench prove its settling at every corner (the gain moved by at most
0.0014 dB between them), and one window would take about 55 s.

| Bench | tt | ss_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| conversion (s) | 98.8, 114.8, 104.3 | 94.5 | 123.7 | 120.4, 124.5 |
| two_tone, both levels (s) | 105.8 | 115.6 | 109.3 | 116.2 |
| compression, all runs (s) | 263.2 (5 runs) | 348.3 (6 runs) | 286.1 (5 runs) | 340.1 (6 runs) |

A two-tone run held the 120 s budget at every corner in these runs, by 4 to 14 s, so
the spread seen in the single-tone runs could take one over it. A single-window
compression run takes 50 to 70 s. The four corners of the three benches take about
35 CPU-minutes, of which the compression bench takes 21.

## Benches at the four corners

Each figure below comes from `signoff sim signoff/passive_mixer.toml BENCH --corner C -j 1
--out build/proof/BENCH_C` on the extracted netlist with the committed step. The tt
two-tone run is the 4 ps run of the step study, whose deck differs only in setting the
step again.

| Corner | IIP3 at -20 dBm (dBm) | IM3 at -20 dBm (dBc) | IIP3 at -10 dBm (dBm) | IM3 slope (dB/dB) | P1dB (dBm) | Bracket (dB) | Runs |
|---|---|---|---|---|---|---|---|
| tt | 11.32 | -62.6 | 9.96 | 3.25 | 1.47 | 0.16 | 5 |
| ss_hot_low | 8.94 | -57.9 | 7.97 | 3.16 | -1.06 | 0.20 | 6 |
| ss_cold_low | 9.99 | -60.0 | 8.89 | 3.19 | 0.12 | 0.21 | 5 |
| ff_cold_high | 12.50 | -65.0 | 11.32 | 3.22 | 3.10 | 0.20 | 6 |

Both rows hold at every corner: IIP3 is at least +5 dBm with 3.9 dB to spare at
ss_hot_low, and P1dB is at least -6 dBm with 4.9 dB to spare there. Every IM3 slope lies
within 2.7 to 3.3 dB/dB. The P1dB figure is the lower end of the last bracket, so it
reads low by at most the bracket. The compression bench counts its -30 dBm reference
among its six runs, and every corner closed its bracket within the six.

The conversion bench at the two cold corners, with the 4 ps step:

| Corner | Gain (dB) | Current (mA) | Gate swing (mV peak) |
|---|---|---|---|
| ss_cold_low | -4.474 | 2.099 | 445 |
| ff_cold_high | -4.378 | 3.086 | 595 |

## Second simulation

P1dB at tt. `python3 studies/second_simulation.py --compression
build/proof/compression_tt/spec/compression/tt/command.log --reference
build/step_study/conversion_tt_4p/spec/conversion/tt_max_step_4p/post.log` runs the
conversion bench (two windows, the last one read) at three powers 0.5 dB apart around
the middle of the bench's bracket, with `--at power_dbm=1.054,1.554,2.054`, and reads
each drop from the conversion bench's -30 dBm gain (-4.5156 dB, the 4 ps tt run of the
study).

| Run (under build/second_simulation/conversion_tt_around_p1db/spec/conversion) | Power (dBm) | Gain (dB) | Drop from -30 dBm (dB) |
|---|---|---|---|
| tt_power_dbm_1.054 | 1.054 | -5.4037 | 0.888 |
| tt_power_dbm_1.554 | 1.554 | -5.5302 | 1.015 |
| tt_power_dbm_2.054 | 2.054 | -5.6764 | 1.161 |

The three runs put the 1 dB point at 1.496 dBm by linear interpolation, inside the
bench's bracket of 1.474 to 1.635 dBm and 0.023 dB above its printed 1.474 dBm. The
bench's own -30 dBm run, one window long, read -4.5155 dB against the conversion
bench's -4.5156 dB.

IIP3 at tt from the two levels. The two-tone run of the step study at 4 ps
(`build/step_study/two_tone_tt_4p`) gives +11.32 dBm at -20 dBm per tone and +9.96 dBm
at -10 dBm, with an IM3 slope of 3.25 dB/dB. The two figures differ by 1.36 dB, which
the slope and the fundamentals explain. At 3.25 dB/dB the intercept read at -10 dBm
falls by (3.25 - 3) x 10 / 2 = 1.27 dB, and the lower fundamental rises by only
9.82 dB for the 10 dB step (from -29.547 to -19.730 dBV), which takes another 0.09 dB.
Without the settling error below, the two levels read 10.90 and 9.88 dBm. A missing
halving in the formula would put the two levels 12.7 dB apart, and a swapped sign 21 dB.

## Settling of the two-tone bench

The two-tone bench reads each level over one window after 20 ns, as the budget allows,
but the IM3 products at -20 dBm per tone have not settled by then. Two runs with longer
records, tabulated by `python3 studies/second_simulation.py --windows RUN`, show the
intercept over windows that start every 50 ns:

| Window (ns) | tt, -20 dBm | tt, -10 dBm | ss_hot_low, -20 dBm | ss_hot_low, -10 dBm |
|---|---|---|---|---|
| 20 to 120 | 11.318 | 9.965 | 8.940 | 7.972 |
| 70 to 170 | 10.888 | 9.873 | 8.697 | 7.883 |
| 120 to 220 | 11.005 | 9.911 | 8.748 | 7.920 |
| 170 to 270 | 10.898 | 9.876 | 8.688 | 7.894 |
| 220 to 320 | 10.939 | 9.890 | 8.707 | 7.903 |
| 270 to 370 | 10.900 | 9.877 | | |
| 320 to 420 | 10.912 | 9.882 | | |

The runs are `signoff sim signoff/passive_mixer.toml two_tone --corner tt --at windows=4
--out build/proof/two_tone_tt_four_windows` (397 s of CPU) and the same at ss_hot_low
with `--at windows=3 --out build/proof/two_tone_ss_hot_low_three_windows` (311 s). The intercept at -20 dBm settles to 10.90 dBm at tt and
8.70 dBm at ss_hot_low, so the bench's printed figure reads 0.41 dB and 0.24 dB high.
The first two windows of a level differ by 0.31 dB at tt, against the 0.05 dB that a
trusted bench must hold. The fundamentals and the -10 dBm level move by less than 0.1 dB.
The row still holds with the settled figures, by 3.7 dB at ss_hot_low.

The cause is the common mode of the RF and IF nodes. It is set by the block's 19.8 kohm
rppd resistors (RCM1 to RCM4), and with the bench's 10 pF DC blocks it settles with a
time constant of about 100 ns (the IF common mode closes 40% of its remaining distance
every 50 ns in both runs). The settled common mode depends on the RF level, so it cannot
be carried from one level to the next. Reading -20 dBm after 70 ns instead of 20 ns
would bring the tt figure within 0.03 dB of its settled value and cost about 22 s a run,
which puts a two-tone run at about 130 to 140 s, over its 120 s budget. A common-mode
time constant under 5 ns, as planned for the bias, would need about 500 ohm of
common-mode resistance against the 10 pF, which is a change to the block and not to the
bench.

## Shared conditions

The supply, LO, source impedance, DC blocks, IF load, power formula, time step and
window lengths of every mixer bench live in `benches/mixer_conditions.inc`, and each
deck includes it by a path relative to the deck. A probe deck with includes relative to
the deck, relative to the project, through `$ROOT` and through `..` showed that signoff
reads every one of them into the run's `run.sp` and drops only the kit's `.lib` lines
and the cell's include. The compression bench builds its decks from
`benches/conversion.sp` itself, with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in place
of the kit and cell lines, the corner's parameters appended after the deck and
`power_dbm` and `windows = 1` after those, so it copies none of the conditions.

Signoff refuses a sweep (`--at power_dbm=...`) of a parameter that it cannot find in the
deck, and it reads an expression only up to its first space after an equals sign, so
`{sqrt(0.4*pow(10, power_dbm/10))/2}` hid `power_dbm`. The expressions that use
`power_dbm` and `windows` are therefore written without spaces.
