# Noise figure

The noise bench (`benches/noise.py`, with the deck `benches/noise.sp`) gives
`noise.nf_dsb_db`, the figure of the stretch row `nf_dsb` (at most 12 dB, tt only, gates
nothing). It is the output noise density at the 10 MHz IF over the part that the
source's own noise would give through the conversion gain:

    NF = S_out / (G^2 x 4 k T0 x 50 ohm),  T0 = 290 K

S_out is the differential IF noise density, the mean of the periodogram bins of 1 to
50 MHz (0.5 MHz apart over the 2 us record) less those within 0.6 MHz of the tone at
10 MHz and of its harmonics at 20, 30, 40 and 50 MHz, 85 bins in all. The output density
is flat over that band (see Scatter of the figure), so their mean is the density at the
IF. G is the gain from the source emf to the IF, read from a -40 dBm tone at
5.25 GHz in the same run. The source's noise reaches the IF from both sidebands of the LO
(and its harmonics), while the signal comes from one, so a noiseless multiplier reads
3 dB. This is the 3 dB floor of the sizing model (`switch.noise_figure_db`) and the
figure that the specification's row names double-sideband. Textbooks that count the
signal in both sidebands quote a figure 3 dB lower under that name.

## Method

| Step | Run | Result |
|---|---|---|
| drive | the conversion deck for 25 ns | LO peak at the gates (mean of the two gates' maxima over the last 2 ns) and the RF and IF dc |
| static | one `.noise` deck, an on-switch of each device card of the netlist, gate at the LO peak, drain and source at the channel dc, drain fed by a 0 A current source | output noise (V/rtHz) and Ron (output over input noise) at 10 MHz and at 1, 3 and 5 times the LO |
| transient | `benches/noise.sp` on a copy of the netlist with a noise voltage in series with each switch at its IF end, 2.02 us at the 4 ps step, only v(ifp) and v(ifn) saved | `nf_dsb_db`, its standard error `nf_error_db`, `noise_tilt_db` and the figures below |

Each noise voltage is a baseband trnoise (1 ns samples) for the IF band, plus an i and a
q trnoise moved to 1, 3 and 5 times the LO by a behavioural source, each sized
NA = sqrt(S / (2 NT)) for the one-sided density S of its band. The source halves take
4 k T0 x 25 ohm in every band. A white trnoise at the 4 ps step would be simpler, but
ngspice puts a breakpoint at each sample and restarts after it with a tenth of the step.
`python3 studies/noise_check.py --runs 4 --jobs 2` counted the time points of 200 ns of
an RC driven by the LO:

| trnoise sample | Time points over 200 ns |
|---|---|
| none | 50008 |
| 4 ps | 223634 |
| 16 ps | 87509 |
| 1 ns | 50609 |

A white source at 4 ps would take about 4.5 times the time points, an hour or more on
the extracted netlist.
The bench prints each card's sizing beside the `.noise` value that it came from, and a
note where the trnoise's density at the IF offset differs from it by more than 10%.

The standard error `nf_error_db` is 4.34 s / (m sqrt(n)) dB for the n bins of mean m and
standard deviation s, the scatter of 10 log10 of a mean of n exponential bins. The mean
of a sloped density is its value at the bins' mean frequency, 25 MHz, and not at the IF.
So the bench prints `noise_tilt_db`, the mean of the upper half of the bins over that of
the lower half, and a note when it passes three standard errors of exponential bins
(2.83 dB for a 2 us record). The figure fails on a record of fewer than 40 bins (shorter
than 0.9 us), on a tone less than 30 dB above the mean noise bin, where the noise would
move the gain by more than 0.3 dB, and on a garbled record.

The bench is a `command` bench because the trnoise amplitudes come from the `.noise`
run, and the noise voltages go into the netlist at each switch. A deck's post script
runs only after its deck. The command reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
runs the three decks in `$SIGNOFF_DIR` (`drive/`, `static/`, `transient/`), and fails on
a netlist without the four RF-to-IF switch pairs of equal width, on missing or garbled
`.noise` output and on any ngspice error. Its `[[bench]]` sets `minutes = 45`.

## Scatter of the figure

The former bench took S_out as the mean of the 30 bins of 2 to 18 MHz less the tone's bin
and its neighbours, and stated its error as 10 log10(1 + s / (m sqrt(n))). Seven earlier
runs of it, noted in issue 15, read 8.02 to 10.88 dB, a standard deviation of 1.1 dB,
against stated errors of 0.60 to 0.93 dB.

`python3 studies/noise_scatter.py` runs the bench a given number of times at tt with a
fixed number of jobs, each run in its own folder, and reads every record with the former
estimator and with the bench's. It also pools the periodograms of all records from 0.5
to 100 MHz. The records are 24 runs on the extracted netlist of commit 23499d8 (from a
whole `signoff run`, `build/noise_scatter/extracted.spice`), all with the study's tt
header (the kit's model lines, `.temp 27`, `.param vdd=1.2`, `.option reltol=1e-4`):

| Records | Made by |
|---|---|
| `before_1` to `before_8` | the bench of commit 23499d8, `python3 benches/noise.py --header build/noise_scatter/header_tt.spice --netlist build/noise_scatter/extracted.spice --out build/noise_scatter/before_K` for K = 1 to 8, four at a time |
| `run_01` to `run_16` | the present bench, `python3 studies/noise_scatter.py --netlist build/noise_scatter/extracted.spice --runs 16 --jobs 4 --out build/noise_scatter/after --also build/noise_scatter/before_1 ... build/noise_scatter/before_8` |

The same study with `--runs 0` reads a set of earlier run folders given with `--also`,
the 8 `before_K` folders apart (`--out build/noise_scatter/before_only`), the 16
`after/run_NN` folders apart and all 24 together (`--out build/noise_scatter/after`).
Every record holds 511 070 time points, because the deck is the same.

| Records | Estimator | Band (MHz) | Bins | Mean (dB) | Standard deviation (dB) | Mean stated error (dB) | ngspice a record (s) | Estimator a record (s) |
|---|---|---|---|---|---|---|---|---|
| 8 of the former bench | former | 2 to 18 | 30 | 9.59 | 0.95 | 0.71 | 724 | 0.6 |
| 8 of the former bench | present | 1 to 50 | 85 | 9.67 | 0.54 | 0.47 | 724 | 1.6 |
| 16 of the present bench | former | 2 to 18 | 30 | 10.04 | 0.80 | 0.75 | 750 | 0.6 |
| 16 of the present bench | present | 1 to 50 | 85 | 9.91 | 0.36 | 0.48 | 750 | 1.6 |
| all 24 | former | 2 to 18 | 30 | 9.89 | 0.86 | 0.73 | 741 | 0.6 |
| all 24 | present | 1 to 50 | 85 | 9.83 | 0.43 | 0.47 | 741 | 1.6 |

The 24 records took 17 789 s of ngspice CPU (`cpu_s`), 699 to 806 s each. The deck is
the same for both benches, and the spread comes from the load of the shared machine. The
estimator's column is the Python time (`time.process_time`) of reading one record, 1 s
more for 85 bins than for 30.

None of the suspected causes shows in the 24 records (the study's tables below):

- The bins are independent. Each bin is taken over its own mean across the records, so
  that the shape of the density cannot pass for correlation, and its correlation with
  the bin 1, 2, 4 and 8 bins away is +0.003, +0.032, -0.039 and 0.000, with standard
  errors of 0.016 to 0.018. The means over 1 to 100 MHz (170 bins) scatter by 0.37 dB,
  against 0.33 dB for independent bins, so a part common to a whole run, if there is
  one, is under about 0.2 dB.
- The tone does not leak. A line that every record holds would stand above the noise in
  the amplitude averaged over the records. Its power over the noise's share of it (1/24
  of the mean periodogram) is 25 for a line as strong as one bin's noise, and 1 on
  average for noise alone. It reads 0.2 to 2.7 at the tone's neighbours and harmonics.
  The gain reads -6.467 to -6.478 dB in the 16 runs of the present bench, so the gain
  run moves the figure by 0.01 dB at most.
- The density is flat. Pooled over the records, every 5 MHz group from 1 to 50 MHz lies
  within 0.53 dB of the band's mean with standard errors of 0.3 dB, and 50 to 100 MHz
  lies within 0.16 dB. The trnoise's own roll-off, sinc^4(f x 1 ns), is 0.009 dB at
  18 MHz and 0.07 dB at 50 MHz, and it lowers the mean of the 85 bins by 0.02 dB against
  its value at 10 MHz, which is left in.

| Group (MHz) | Bins a record | Pooled density over that of 1 to 50 MHz (dB) | Standard error (dB) |
|---|---|---|---|
| 0.5 to 1 | 1 | -0.52 | 0.89 |
| 1 to 5 | 8 | +0.45 | 0.31 |
| 5 to 10 | 9 | +0.24 | 0.30 |
| 10 to 15 | 8 | +0.17 | 0.31 |
| 15 to 20 | 9 | -0.45 | 0.30 |
| 20 to 25 | 8 | +0.12 | 0.31 |
| 25 to 30 | 9 | -0.06 | 0.30 |
| 30 to 35 | 8 | +0.29 | 0.31 |
| 35 to 40 | 9 | -0.24 | 0.30 |
| 40 to 45 | 8 | -0.53 | 0.31 |
| 45 to 50 | 9 | -0.04 | 0.30 |
| 50 to 75 | 42 | -0.06 | 0.14 |
| 75 to 100 | 43 | -0.16 | 0.14 |

| Frequency (MHz) | Coherent part over the noise's share |
|---|---|
| 9.5 | 2.66 |
| 10.5 | 0.28 |
| 19.5 | 2.31 |
| 20 | 1.68 |
| 20.5 | 0.69 |
| 29.5 | 0.72 |
| 30 | 0.40 |
| 30.5 | 0.21 |
| 40 | 0.55 |

The former figure scattered as its 30 bins allow, 0.86 dB over the 24 records against
4.34 / sqrt(30) = 0.79 dB. Its stated error read low for two reasons. For bins as
scattered as their mean, 10 log10(1 + 1/sqrt(30)) is 0.73 dB, while 10 log10 of their
mean scatters by 0.79 dB. And the stated error is itself estimated from 30 bins, so it
ranged from 0.59 to 0.95 dB over these records. The 1.1 dB of the seven earlier runs is
within what seven runs allow, because for a true 0.79 dB a chi-square of six degrees of
freedom puts a sample deviation of 1.09 dB or more at 8%. The cause was too few bins, in a
band much narrower than the flat density allows.

The bench now takes the 85 bins of 1 to 50 MHz, whose figure scattered by 0.43 dB over
the same 24 records against a stated 0.47 dB, at the same CPU. That meets the aim of
0.5 dB. The limit is the number of independent bins, one every 0.5 MHz of a 2 us record,
in a band where the density is known to be flat. Taking 1 to 100 MHz would give 170 bins
and about 0.33 dB, but would lean on a flat density up to ten times the IF, where the
trnoise roll-off reaches 0.29 dB. A longer record would cost CPU in proportion. ngspice 45 draws
trnoise afresh in every run, whatever `rndseed` or `.options seed` say, so the figure
stays a score, with a standard error of about 0.47 dB in one run.

## Result at tt

Every record of the study above, with the former and the present estimator side by side,
the tilt and the ngspice CPU of the record:

| Run | Former figure (dB) | Former stated error (dB) | Figure (dB) | Stated error (dB) | Tilt (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| before_1 | 9.01 | 0.65 | 9.10 | 0.40 | +1.34 | 720 |
| before_2 | 11.08 | 0.78 | 10.23 | 0.48 | -1.43 | 707 |
| before_3 | 9.02 | 0.85 | 8.96 | 0.56 | +0.48 | 717 |
| before_4 | 10.25 | 0.61 | 10.15 | 0.45 | -0.77 | 713 |
| before_5 | 7.92 | 0.83 | 9.13 | 0.51 | +1.73 | 733 |
| before_6 | 10.03 | 0.59 | 9.81 | 0.37 | +0.28 | 741 |
| before_7 | 9.84 | 0.62 | 10.26 | 0.49 | -0.46 | 733 |
| before_8 | 9.57 | 0.72 | 9.69 | 0.47 | -0.45 | 729 |
| run_01 | 10.10 | 0.73 | 10.04 | 0.42 | -1.02 | 786 |
| run_02 | 10.19 | 0.77 | 9.55 | 0.46 | -0.49 | 792 |
| run_03 | 11.32 | 0.82 | 10.55 | 0.49 | -0.75 | 806 |
| run_04 | 8.99 | 0.69 | 9.66 | 0.54 | +1.59 | 779 |
| run_05 | 11.68 | 0.64 | 10.23 | 0.45 | -2.17 | 701 |
| run_06 | 9.03 | 0.77 | 9.13 | 0.49 | -0.59 | 718 |
| run_07 | 10.81 | 0.78 | 9.95 | 0.47 | -0.96 | 705 |
| run_08 | 10.10 | 0.68 | 9.93 | 0.55 | +0.08 | 699 |
| run_09 | 9.30 | 0.67 | 9.34 | 0.49 | +0.19 | 757 |
| run_10 | 9.38 | 0.77 | 9.99 | 0.38 | +0.51 | 757 |
| run_11 | 10.63 | 0.71 | 9.89 | 0.40 | -0.97 | 739 |
| run_12 | 10.20 | 0.95 | 9.75 | 0.57 | -0.72 | 736 |
| run_13 | 9.77 | 0.79 | 10.23 | 0.50 | +0.70 | 739 |
| run_14 | 9.57 | 0.88 | 10.10 | 0.56 | -1.28 | 752 |
| run_15 | 10.33 | 0.69 | 10.16 | 0.46 | +0.30 | 771 |
| run_16 | 9.17 | 0.65 | 10.15 | 0.43 | +0.72 | 755 |

Over the 24 records `nf_dsb_db` is 9.83 dB with a standard deviation of 0.43 dB, so the
mean is known to 0.09 dB. The row `nf_dsb` is met, 9.83 dB against at most 12 dB. No run
printed a note, and none of the 24 tilts passes the note's 2.83 dB.

| Figure (16 runs of the present bench) | Value |
|---|---|
| `emf_gain_db` | -6.467 to -6.478 dB |
| `output_nv` (output density) | 1.215 to 1.432 nV/rtHz |
| `source_part_nv` (G x source density) | 0.4245 to 0.4250 nV/rtHz |
| `gate_peak_v` | 1.169 V |
| `channel_dc_v` | 0.23 mV |
| `noise_tilt_db` | -2.17 to +1.59 dB, against 2.83 dB for a note |
| transient time points | 511 070 |
| `cpu_s` (drive and transient) | 699 to 806 s |

The emf gain lies 1.1 dB under the conversion bench's -5.36 dB at the pins
(`signoff sim signoff/passive_mixer.toml conversion --corner tt --out build/sim_conv`),
which is the loss of the 50 ohm source into the mixer's input. With a switch's Ron of
66.7 ohm (two fingers), the sizing model's `switch.noise_figure_db` gives 8.65 dB, 1.2 dB
under the bench's mean. That difference was not traced here.

The bench's sizing, as printed (cards 1 and 2 are the two finger shapes of the
extracted switches, 8 fingers in all):

| Card | Band | Frequency (GHz) | Ron (ohm) | .noise (V/rtHz) | trnoise NA (V) | NT (s) | trnoise (V/rtHz) |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.010 | 133.33 | 1.5059e-09 | 3.3674e-05 | 1e-09 | 1.5054e-09 |
| 1 | 1 | 5.240 | 133.29 | 1.5055e-09 | 3.3664e-05 | 1e-09 | 1.5050e-09 |
| 1 | 3 | 15.720 | 132.98 | 1.5022e-09 | 3.3590e-05 | 1e-09 | 1.5017e-09 |
| 1 | 5 | 26.200 | 132.35 | 1.4956e-09 | 3.3442e-05 | 1e-09 | 1.4951e-09 |
| 2 | 0 | 0.010 | 133.33 | 1.5059e-09 | 3.3674e-05 | 1e-09 | 1.5054e-09 |
| 2 | 1 | 5.240 | 133.31 | 1.5056e-09 | 3.3667e-05 | 1e-09 | 1.5051e-09 |
| 2 | 3 | 15.720 | 133.07 | 1.5032e-09 | 3.3613e-05 | 1e-09 | 1.5027e-09 |
| 2 | 5 | 26.200 | 132.61 | 1.4985e-09 | 3.3507e-05 | 1e-09 | 1.4980e-09 |

Each source half takes 6.3276e-10 V/rtHz (4 k T0 x 25 ohm), NA 1.4149e-05 V at 1 ns. The 24
runs printed this sizing alike.

The `.noise` density of a finger, 1.506 nV/rtHz, is 1.3% above 4 k T Ron at 27 C with
its Ron of 133.3 ohm (1.487 nV/rtHz).

## Check against noiseless mixers

`python3 studies/noise_check.py --runs 4 --jobs 2` runs the bench with `--noiseless` (the
source's noise alone, no `.noise` and no switch noise) on two stand-ins at tt, with a
kit header of the tt models, 27 C and 1.2 V. `tests/cases/noiseless_mixer.spice`
multiplies the RF at the pins by a unit sine of the LO, at the gain of the schematic at
tt, and a hand calculation gives 10 log10(2) = 3.01 dB. `tests/cases/ideal_mixer.spice` commutes
the RF by +/-1 with ideal switches. Its harmonic k folds the source's noise with weight
8 / (pi k)^2, and the bench's bands hold k = 1, 3 and 5, so it gives
10 log10(2 (1 + 1/9 + 1/25)) = 3.62 dB (3.92 dB with every harmonic). The run below used
the present estimator (85 bins at 2 us, 867 at 20 us).

| Case | Record (us) | Run | Hand value (dB) | Figure (dB) | Standard error (dB) | Off by (dB) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| multiplier | 20 | 1 | 3.01 | 3.11 | 0.15 | +0.10 | -5.03 | 86 |
| ideal_switches | 20 | 1 | 3.62 | 3.61 | 0.15 | -0.01 | -4.38 | 102 |
| multiplier | 2 | 1 | 3.01 | 3.36 | 0.49 | +0.35 | -5.03 | 8 |
| multiplier | 2 | 2 | 3.01 | 3.29 | 0.47 | +0.28 | -5.03 | 8 |
| multiplier | 2 | 3 | 3.01 | 2.75 | 0.47 | -0.26 | -5.03 | 9 |
| multiplier | 2 | 4 | 3.01 | 3.12 | 0.44 | +0.11 | -5.03 | 8 |
| ideal_switches | 2 | 1 | 3.62 | 4.18 | 0.51 | +0.56 | -4.38 | 11 |
| ideal_switches | 2 | 2 | 3.62 | 3.42 | 0.52 | -0.20 | -4.38 | 11 |
| ideal_switches | 2 | 3 | 3.62 | 2.87 | 0.46 | -0.75 | -4.38 | 12 |
| ideal_switches | 2 | 4 | 3.62 | 3.79 | 0.43 | +0.17 | -4.38 | 10 |

The means of the four 2 us figures are 3.13 dB for the multiplier and 3.57 dB for the
ideal switches. The 20 us records hold both hand values within 0.1 dB, inside their
standard errors of 0.15 dB, so the wide band reads the density at the IF for these
flat cases too. The eight 2 us figures lie within 0.75 dB of their hand values, about
what their standard errors of 0.43 to 0.52 dB allow.

`tests/test_noise.py` holds the trnoise sizing against the hand value 14.149 uV for
25 ohm at 290 K with a 1 ns sample, and the figure's arithmetic against synthetic
records, among them a sloped density and records too short or garbled. It runs no
trnoise, because ngspice draws trnoise afresh in every run whatever its seed, so a
figure from it is a score and not a gate. The study prints, besides the table above, the
density of a trnoise source sized by the bench over a 40 us record. The same run
(`noise_check.density()`, sized for 1e-16 V^2/Hz with 1 ns samples) read 9.97e-17
V^2/Hz over 641 bins of 2 to 18 MHz, 0.3% below, against a standard error of about 4%.

## Source and switches

On the schematic at tt, over 10 us records
(`python3 benches/noise.py --header build/noise_scatter/after/header_tt.spice --netlist cells/passive_mixer.spice --out build/noise_study/schematic_10us --windows 100`,
with the study's tt header, and the same with `--noiseless` to
`build/noise_study/schematic_source_10us`), each over 432 bins of 1 to 50 MHz:

| Run | Figure (dB) | Standard error (dB) | Tilt (dB) | Output (nV/rtHz) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| switches and source | 9.57 | 0.21 | -0.48 | 1.356 | -5.96 | 723 |
| source alone | 3.18 | 0.22 | -0.63 | 0.650 | -5.96 | 669 |

The switches give 77% of the output noise. The source alone reads 3.18 dB, between the
multiplier's 3.01 dB and the ideal switches' 3.62 dB. A former run of the same command,
read with the former estimator, gave 3.67 dB with a standard error of 0.33 dB. Both
records are flat over the band, with tilts within 1.5 standard errors (0.42 dB for
216 bins a half). That former run saw 0.9 dB between 2 to 6 MHz and 14 to 18 MHz in the
record with switch noise, which lay within its own standard error of about 1 dB (40 bins
on each side).

## Accuracy and what is left out

- ngspice does not repeat a trnoise sequence for a given seed, so every run draws new
  noise. Over 85 bins the standard error is about 0.47 dB, and 24 runs of the same deck
  scattered by 0.43 dB (see Scatter of the figure).
- The figure is the mean density over 1 to 50 MHz. It is the density at the IF because
  the pooled density of 24 records is flat there within the groups' standard errors of
  0.3 dB. A design whose density slopes across the band reads its density at 25 MHz,
  and the tilt note catches that only past 2.83 dB between the halves.
- Each switch's noise is that of a static on-switch at the LO peak, in series with the
  switch. A partly-on switch during the LO edges is noisier than that, so the figure
  reads low by an amount that was not measured.
- Only the switches and the source are noisy. The RF common-mode resistors (about
  470 ohm each to VSS) would add about 0.2 dB in a hand calculation (their noise current is 5% of the
  source's), and the LO path, gate bias and IF common-mode resistors are not counted.
- Source noise folded from the 7th LO harmonic and above is left out, at most 0.3 dB
  in the hard-switching limit.

## Cost

The transient of the extracted netlist holds 511 070 time points over 2.02 us. In the 24
runs of Scatter of the figure it took 699 to 806 s of ngspice CPU (`cpu_s`, drive and
transient), four runs at a time on a machine shared with other simulations, which is
the noise bench's share of CI. The eight runs of the former bench, each under
`/usr/bin/time -v`, took 700 to 740 s of user time, 11 min 49 s to 12 min 23 s of wall
time and a peak resident set of 119 468 to 119 904 kB, small because only v(ifp) and
v(ifn) are saved. The present estimator adds about 1 s of Python to that.
