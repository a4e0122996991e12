# Bench cost

CI runs the two blocks' sign-offs side by side after pytest. The mixer's sign-off runs the
conversion, two-tone, compression and feedthrough benches at the four CI corners, the
feedthrough bench again over 40 mismatch samples at tt, and the noise bench at tt. The VCO's
sign-off runs the tuning bench at the four corners, each a search of about 21 runs. This
report gives each bench's CPU before and after the changes of the bench-cost repair, the
cost of `lemur-quad size`, `make corners` and `make package`, and CI's wall time.

## Changes

| Change | Bench | Effect on the figures |
|---|---|---|
| KLU in the VCO's `[spice] options` | tuning | every figure equal to the printed digit at tt and ss_hot_low (`reports/klu_check.md`) |
| default solver kept for the mixer | all five | none, because the noise bench's transient stops under KLU |
| noise record split into four 500 ns records run in parallel | noise | a score within its scatter of 0.45 dB over nine runs (`reports/noise.md`) |
| the two sign-offs side by side in `make test` | all | none |
| a whole generation of the sizing search solved in one batch | `lemur-quad size` | the same chosen size, the model's figures within 1.3e-11 dB |
| the VCO's output chain and the extracted mixer as its load | tuning | the design changed, see the README's tuning bench |

## CPU is read at equal load

ngspice's CPU time on this machine grows with what else runs on it. The same conversion
bench of the same netlist took 290 s over its four corners in one sign-off run and 569 s in
another with nothing changed in between, and `make package` took 71.1 and 44.1
CPU-minutes for the same sweep. A change is therefore judged by runs made side by side at
the same load, and the whole sign-off runs below show only what a CI run costs as the
machine was loaded at the time.

| Change | Runs side by side | Before (s) | After (s) | Change |
|---|---|---|---|---|
| KLU, tuning at tt | `python3 studies/klu_check.py` at cce36b4 | 148.0 | 146.7 | -1% |
| KLU, tuning at ss_hot_low | the same | 140.3 | 136.9 | -2% |
| KLU, the mixer's four other benches at two corners each | the same | 668 | 508 | -24%, not taken |
| noise split, one tt run | one 2 us record at cce36b4 against the split bench of 74bd348 with two records at a time, on the extracted netlist of cce36b4 (`reports/noise.md`, Cost) | 594 (wall 9 min 57 s) | 633 (wall 5 min 23 s) | +7% CPU, -46% wall |
| `lemur-quad size design/passive_mixer.toml` | two runs each of cce36b4 and a6424f5 under `/usr/bin/time -v` | 168.2 and 172.3 | 30.3 and 32.2 | -82% |

The split noise bench costs 7% more CPU, because each record settles on its own, and
halves the wall time with two records at a time. With the body effect of the model gaps
report in the switch model, `lemur-quad size` printed 38 s of CPU (40 s of user and
system time) at commit 63b176d on a machine loaded by other runs, under the 60 s asked for.

## Each bench in a whole sign-off run

Before is `signoff run signoff/passive_mixer.toml` on a clean clone of cce36b4, run
while other work started on the machine, and `signoff run signoff/ring_vco.toml` on
1da96f0, whose tuning bench differs from cce36b4's by the mixer's own supply source only.
The first after column is `.ci/run` on a clean clone of 94a296e pinned to cores 0 and 1
with `taskset`, while `make corners` and `make package` ran on the other six. The second is
`.ci/run` on a clean clone of bb0400e on all eight cores with nothing else running. The CPU
is the sum of the `Total analysis time` lines of every ngspice run (`studies/bench_times.py`).

| Bench | Runs | Before (s) | After, 2 cores (s) | After, 8 cores (s) |
|---|---|---|---|---|
| conversion | 4 | 290.3 | 568.8 | 368.6 |
| two_tone | 4 | 344.8 | 564.3 | 452.4 |
| compression | 4 | 1169.7 | 666.8 | 1111.9 |
| feedthrough | 44 | 837.8 | 496.8 | 681.8 |
| noise | 1 | 599.3 | 1417.8 | 700.7 |
| tuning | 4 | 1143.7 | 1396.8 | 1777.9 |

None of the mixer's benches changed between the two runs except the noise bench, so the
spread of the first five rows is the machine's load. The noise bench ran its four records
at once on two cores beside the other benches in the second run, which is where the load
told most. Until commit ea14ef9, `studies/bench_times.py` read only the run logs one level
below a corner, so CI printed the noise bench's drive run alone (6.7 s) for the split bench.

The tuning bench of 94a296e still drove the mixer through one inverter and loaded it with
the schematic mixer. That of bb0400e drives it through the CML stage and the larger
inverter and loads it with the extracted mixer. Its sign-off took 1778 s of ngspice CPU
in 86 runs in that CI run, beside the mixer's sign-off at a load average of up to 14 on the eight
cores, and 1483 s on ccf5dd4 beside other work, against 20 CPU-minutes asked for
(`lemur_quad:miss:vco_signoff_budget`). A point run alone took 12.2 and 13.0 s, which would
put the 86 runs at about 18 CPU-minutes on quiet cores, an estimate that was not run.

## Outside CI

| Command | Before | After |
|---|---|---|
| `make corners` (JOBS=2) | 77.6 CPU-minutes at ee72467, on cores 2 and 3 | 50.6 CPU-minutes at 94a296e, 27.7 min on cores 2 to 4 |
| `make package` (JOBS=2) | 71.1 CPU-minutes at fc20538 | 44.1 CPU-minutes at 94a296e, 23.6 min, on cores 5 to 7 |

Neither command's benches changed between the two runs, and their figures came out the
same. `make corners` is within its budget of 60 CPU-minutes in the second run, and
`make package` still misses its budget of 40 (`lemur_quad:miss:package_budget`).

## CI

| Run | Cores | Wall |
|---|---|---|
| cce36b4, before | 8 | 18.4 to 24.6 min |
| 6c9046d, before | 2 | 45.1 min |
| 94a296e | 2, pinned, beside `make corners` and `make package` | 28.3 min (1699 s) |
| bb0400e | 8 | 10.6 min (633 s) |

On eight cores the mixer's sign-off and the VCO's now run side by side, and the noise
bench's four records run at once, so no single record sets the wall time.
