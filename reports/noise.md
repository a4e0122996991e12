# Noise figure

The noise bench (`benches/noise.py`, with the deck `benches/noise.sp`) gives
`noise.nf_dsb_db`, the figure of the stretch row `nf_dsb` (at most 12 dB, tt only, gates
nothing). It is the output noise density at the 10 MHz IF over the part that the
source's own noise would give through the conversion gain:

    NF = S_out / (G^2 x 4 k T0 x 50 ohm),  T0 = 290 K

S_out is the differential IF noise density. The bench simulates four independent records
of 500 ns after settling, 2 us in all, and averages their periodograms bin by bin. A
500 ns record has bins 2 MHz apart, and the figure takes those of 1 to 50 MHz less the
ones within 0.6 MHz of the tone at 10 MHz and of its harmonics, which leaves the 20 bins
of 2 to 48 MHz without 10, 20, 30 and 40 MHz, and 80 periodogram values in all. The
output density is flat over that band (see Records and the averaged spectrum), so the
mean of the averaged spectrum is the density at the IF. G is the gain from the source
emf to the IF, read from a -40 dBm tone at 5.25 GHz in the same records. The source's
noise reaches the IF from both sidebands of the LO (and its harmonics), while the signal
comes from one, so a noiseless multiplier reads 3 dB. This is the 3 dB floor of the
sizing model (`switch.noise_figure_db`) and the figure that the specification's row
names double-sideband. Textbooks that count the signal in both sidebands quote a figure
3 dB lower under that name.

## Method

| Step | Run | Result |
|---|---|---|
| drive | the conversion deck for 25 ns | LO peak at the gates (mean of the two gates' maxima over the last 2 ns) and the RF and IF dc |
| static | one `.noise` deck, an on-switch of each device card of the netlist, gate at the LO peak, drain and source at the channel dc, drain fed by a 0 A current source | output noise (V/rtHz) and Ron (output over input noise) at 10 MHz and at 1, 3 and 5 times the LO |
| transient | `benches/noise.sp` four times on a copy of the netlist with a noise voltage in series with each switch at its IF end, each run 0.52 us at the 4 ps step with only v(ifp) and v(ifn) saved, in `transient/record_1` to `record_4` | `nf_dsb_db`, its standard error `nf_error_db`, `noise_tilt_db` and the figures below |

Each noise voltage is a baseband trnoise (1 ns samples) for the IF band, plus an i and a
q trnoise moved to 1, 3 and 5 times the LO by a behavioural source, each sized
NA = sqrt(S / (2 NT)) for the one-sided density S of its band. The source halves take
4 k T0 x 25 ohm in every band. A white trnoise at the 4 ps step would be simpler, but
ngspice puts a breakpoint at each sample and restarts after it with a tenth of the step.
`python3 studies/noise_check.py --runs 4 --jobs 1` counted the time points of 200 ns of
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

The bench is a `command` bench because the trnoise amplitudes come from the `.noise`
run, and the noise voltages go into the netlist at each switch. A deck's post script
runs only after its deck. The command reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
runs its decks in `$SIGNOFF_DIR` (`drive/`, `static/`, `transient/record_N/`), and fails
on a netlist without the four RF-to-IF switch pairs of equal width, on missing or garbled
`.noise` output and on any ngspice error. Its `[[bench]]` sets `minutes = 45`.

## Records and the averaged spectrum

The 20 windows of 100 ns are split into four records of five windows, each its own run of
the transient deck with 20 ns of settling. ngspice draws trnoise afresh in every run, so
the records are independent draws of the same noise. Each record holds whole periods of
the IF, the LO and the RF (5, 2620 and 2625), so the tone falls on a bin of every record
and leaks into none of the others. The options of the bench set the split:

| Option | Default | Meaning |
|---|---|---|
| `--windows` | 20 | length of all records together, in 100 ns windows |
| `--records` | 4 | independent records of equal length |
| `--jobs` | 4 | records simulated at once |

The averaged spectrum is the mean of the four one-sided periodograms at each 2 MHz bin,
a mean of powers and not of amplitudes. The figure's density is the mean of its 20 bins,
which equals the mean of all 80 periodogram values. G is the rms of the four records'
gains, and each record's tone must stand 30 dB above the mean noise bin, where the noise
would move the gain by 0.3 dB. In every record of the run `after_jobs2` below it stood
62 dB above.

The split changes the bins and not the band. The 2 us record had 0.5 MHz bins, of which
the guard took three about each harmonic, and 85 remained. A 500 ns record loses the
1 MHz bin, and the guard takes only the bin on each harmonic, so 20 bins a record remain,
80 values in all. They spread evenly over 2 to 48 MHz with a mean frequency of 25 MHz, as
before. Every 5 MHz group of the band holds two bins of each record, and the pooled
density of the 36 records below lies within 0.8 dB of the band's mean in every group,
against standard errors of 0.51 dB. The 24 records of one 2 us run each, pooled in the
same way, lay within 0.53 dB in every group with standard errors of 0.3 dB (see Earlier
scatter of one 2 us record).

The standard error `nf_error_db` is 4.34 s / (m sqrt(n)) dB for the n = 80 periodogram
values of mean m and standard deviation s, the scatter of 10 log10 of a mean of n
exponential values, about 0.49 dB. The mean of a sloped density is its value at the bins'
mean frequency, 25 MHz, and not at the IF. So the bench prints `noise_tilt_db`, the mean
of the upper 10 bins over that of the lower 10 across all records, and a note when it
passes three standard errors of 40 exponential values a half, 2.91 dB.

The bench fails before it simulates when the windows do not split into records of equal
length, when a record would hold fewer than 20 bins (shorter than 0.5 us), or when the
records together would hold fewer than 40. After the runs, it fails on a record that is
missing, on records of unequal length, on two records with the same periodogram (one draw
counted twice), on a tone less than 30 dB above the noise in any record, and on a
garbled record.

The four records run at once by default, which suits CI on 8 cores, because the
transient then takes the wall time of one 500 ns record. On two cores the records share
the cores with the other benches. The bench takes about 7% more CPU than one 2 us record
(Cost), and its four records should finish sooner against its 45 minutes than one record
that runs alone. CI pinned to two cores has not been run with the split bench. The
largest process of a split run peaked at 56 MB, against 77 MB for one 2 us record
(Cost).

## Scatter of the figure

`python3 studies/noise_scatter.py` runs the bench a given number of times at tt, one run
after another, each in its own folder, reads every record of every run with the bench's
estimator and pools their periodograms up to 100 MHz. It ran on the extracted netlist of
a whole `signoff run signoff/passive_mixer.toml` of commit cce36b4
(`build/noise_split/extracted.spice`) with the tt header of that run
(`build/noise_split/header_tt.spice`), with the bench of commit 74bd348 and the study of
commit 9cd1a71:

| Runs | Made by |
|---|---|
| `after_jobs2` | `python3 benches/noise.py --header build/noise_split/header_tt.spice --netlist build/noise_split/extracted.spice --out build/noise_split/after_jobs2 --jobs 2`, under `/usr/bin/time -v` |
| `run_01` to `run_08` | `python3 studies/noise_scatter.py --netlist build/noise_split/extracted.spice --header build/noise_split/header_tt.spice --runs 8 --jobs 2 --out build/noise_split/scatter` |

The tables below are the output of the same study with `--runs 0` over all nine folders
(`--out build/noise_split/all --also build/noise_split/after_jobs2 build/noise_split/scatter/run_01 ... run_08`).

| Runs | Records a run | Bins a record | Mean (dB) | Standard deviation (dB) | Mean stated error (dB) | 4.34 / sqrt(records x bins) (dB) | ngspice a run (s) | Estimator a run (s) |
|---|---|---|---|---|---|---|---|---|
| 9 | 4 | 20 | 8.30 | 0.45 | 0.50 | 0.49 | 637 | 0.3 |

The figure scattered by 0.45 dB over the nine runs against a mean stated error of
0.50 dB, so the stated error holds for the split records as it did for one 2 us record
(0.43 dB against 0.47 dB over 24 records). It meets the aim of 0.5 dB. Two runs of one
2 us record on the same netlist read 8.75 dB (the signoff run of commit cce36b4) and
8.74 dB (Cost), 0.45 dB above the mean of the nine, which is 1.2 standard errors of the
difference.

| Group (MHz) | Bins a record | Pooled density over that of 1 to 50 MHz (dB) | Standard error (dB) |
|---|---|---|---|
| 1 to 5 | 2 | +0.24 | 0.51 |
| 5 to 10 | 2 | -0.80 | 0.51 |
| 10 to 15 | 2 | +0.24 | 0.51 |
| 15 to 20 | 2 | +0.33 | 0.51 |
| 20 to 25 | 2 | -0.42 | 0.51 |
| 25 to 30 | 2 | -0.03 | 0.51 |
| 30 to 35 | 2 | -0.51 | 0.51 |
| 35 to 40 | 2 | +0.42 | 0.51 |
| 40 to 45 | 2 | +0.36 | 0.51 |
| 45 to 50 | 2 | -0.01 | 0.51 |
| 50 to 75 | 10 | -0.04 | 0.23 |
| 75 to 100 | 10 | -0.18 | 0.23 |

| Lag (bins) | Correlation of the bins | Standard error |
|---|---|---|
| 1 | -0.073 | 0.029 |
| 2 | +0.006 | 0.027 |
| 4 | +0.055 | 0.039 |
| 8 | +0.035 | 0.029 |

| Frequency (MHz) | Coherent part over the noise's share |
|---|---|
| 8 | 0.24 |
| 12 | 0.87 |
| 18 | 1.45 |
| 20 | 1.93 |
| 22 | 0.76 |
| 28 | 0.41 |
| 30 | 0.54 |
| 32 | 1.11 |
| 38 | 1.97 |
| 40 | 2.13 |
| 42 | 1.47 |

| Band (MHz) | Bins a run | Scatter of the runs' band means (dB) | 4.34 / sqrt(bins) (dB) |
|---|---|---|---|
| 1 to 50 | 80 | 0.45 | 0.49 |
| 1 to 100 | 160 | 0.22 | 0.34 |
| 50 to 100 | 80 | 0.31 | 0.49 |

The 36 records show what the 24 earlier ones showed. The pooled density is flat over the
band within 1.6 standard errors of each group. The tone leaks into no bin: a line that
every record holds would read 36 for a line as strong as one bin's noise, and the tone's
neighbours and harmonics read 0.24 to 2.13, about the 1 that noise alone gives. Adjacent
bins correlate by -0.073, 2.5 standard errors from zero. Bins of a rectangular window on
whole periods are independent for white noise, and the bins 2, 4 and 8 apart show no
correlation, so this was not traced further. The band means of 1 to 100 MHz scattered by
less than independent bins give, which nine runs allow (a chi-square of eight degrees of
freedom puts a sample deviation of 0.65 times the true one or less at about 9%).

## Earlier scatter of one 2 us record

Before the split, the bench read one 2 us record with 0.5 MHz bins. Twenty-four runs of
that deck at tt on the extracted netlist of commit 23499d8, with a tt header of the kit's
model lines, `.temp 27`, `.param vdd=1.2` and `.option reltol=1e-4`, were read by the
study as of commit 940cfed. Over 85 bins of 1 to 50 MHz, the figure read 9.83 dB with a standard deviation of
0.43 dB against a mean stated error of 0.47 dB. The former estimator's 30 bins of 2 to
18 MHz scattered by 0.86 dB on the same records, as 30 bins allow, which is why the band
was widened to 1 to 50 MHz. The bins were independent (correlations of +0.003, +0.032,
-0.039 and 0.000 at lags of 1, 2, 4 and 8 bins, with standard errors of 0.016 to 0.018),
the tone did not leak, and the pooled density lay within 0.53 dB of the band's mean in
every 5 MHz group from 1 to 50 MHz, with standard errors of 0.3 dB. The trnoise's own
roll-off, sinc^4(f x 1 ns), is 0.07 dB at 50 MHz and lowers the band's mean by 0.02 dB
against its value at 10 MHz, which is left in.

## Result at tt

The nine runs of Scatter of the figure, each the figure of four records:

| Run | Records | Figure (dB) | Stated error (dB) | Tilt (dB) | CPU (s) |
|---|---|---|---|---|---|
| after_jobs2 | 4 | 8.95 | 0.56 | -0.39 | 633 |
| run_01 | 4 | 9.05 | 0.49 | +0.71 | 608 |
| run_02 | 4 | 8.02 | 0.47 | -0.11 | 612 |
| run_03 | 4 | 8.26 | 0.50 | -1.85 | 724 |
| run_04 | 4 | 8.46 | 0.45 | +0.51 | 720 |
| run_05 | 4 | 8.03 | 0.52 | +0.72 | 625 |
| run_06 | 4 | 8.29 | 0.48 | -0.19 | 621 |
| run_07 | 4 | 7.85 | 0.52 | +0.48 | 608 |
| run_08 | 4 | 7.81 | 0.50 | +1.28 | 581 |

Over the nine runs `nf_dsb_db` is 8.30 dB with a standard deviation of 0.45 dB, so the
mean is known to 0.15 dB. The row `nf_dsb` is met, 8.30 dB against at most 12 dB. No run
printed a note, and no tilt passes the note's 2.91 dB.

| Figure (9 runs) | Value |
|---|---|
| `emf_gain_db` | -6.111 to -6.117 dB |
| `output_nv` (output density) | 1.088 to 1.254 nV/rtHz |
| `source_part_nv` (G x source density) | 0.4425 to 0.4428 nV/rtHz |
| `gate_peak_v` | 1.069 V |
| `channel_dc_v` | 13.7 mV |
| `noise_tilt_db` | -1.85 to +1.28 dB, against 2.91 dB for a note |
| transient time points | 131 569 a record |
| `cpu_s` (drive and four records) | 581 to 724 s |

The extracted quad holds 16 switch devices, four in each RF-to-IF pair, of the two device
cards below. With a switch's Ron of 42.4 ohm (four devices of 169.5 ohm), the sizing
model's `switch.noise_figure_db` gives 7.32 dB, 1.0 dB under the bench's mean. That
difference was not traced here.

The bench's sizing, as printed alike by the nine runs:

| Card | Band | Frequency (GHz) | Ron (ohm) | .noise (V/rtHz) | trnoise NA (V) | NT (s) | trnoise (V/rtHz) |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.010 | 169.54 | 1.7003e-09 | 3.8020e-05 | 1e-09 | 1.6997e-09 |
| 1 | 1 | 5.240 | 169.47 | 1.6997e-09 | 3.8005e-05 | 1e-09 | 1.6991e-09 |
| 1 | 3 | 15.720 | 168.93 | 1.6945e-09 | 3.7890e-05 | 1e-09 | 1.6940e-09 |
| 1 | 5 | 26.200 | 167.86 | 1.6844e-09 | 3.7664e-05 | 1e-09 | 1.6838e-09 |
| 2 | 0 | 0.010 | 169.54 | 1.7003e-09 | 3.8020e-05 | 1e-09 | 1.6997e-09 |
| 2 | 1 | 5.240 | 169.49 | 1.6998e-09 | 3.8009e-05 | 1e-09 | 1.6993e-09 |
| 2 | 3 | 15.720 | 169.09 | 1.6962e-09 | 3.7927e-05 | 1e-09 | 1.6956e-09 |
| 2 | 5 | 26.200 | 168.31 | 1.6889e-09 | 3.7765e-05 | 1e-09 | 1.6883e-09 |

Both cards are `w=4.5u l=0.13u`, and card 2 is card 1 with drain and source swapped.
Each source half takes 6.3276e-10 V/rtHz (4 k T0 x 25 ohm), NA 1.4149e-05 V at 1 ns. The `.noise` density of a device, 1.700 nV/rtHz, is 1.4% above
4 k T Ron at 27 C with its Ron of 169.5 ohm (1.676 nV/rtHz).

## Check against noiseless mixers

`python3 studies/noise_check.py --runs 4 --jobs 1` runs the bench with `--noiseless` (the
source's noise alone, no `.noise` and no switch noise) on two stand-ins at tt, with a
kit header of the tt models, 27 C and 1.2 V. `tests/cases/noiseless_mixer.spice`
multiplies the RF at the pins by a unit sine of the LO, at the gain of the schematic at
tt, and a hand calculation gives 10 log10(2) = 3.01 dB. `tests/cases/ideal_mixer.spice` commutes
the RF by +/-1 with ideal switches. Its harmonic k folds the source's noise with weight
8 / (pi k)^2, and the bench's bands hold k = 1, 3 and 5, so it gives
10 log10(2 (1 + 1/9 + 1/25)) = 3.62 dB (3.92 dB with every harmonic). The run below, at
commit 9cd1a71, split every record into four (20 bins a record at 2 us and 214 at 20 us)
and ran its benches one record at a time.

| Case | Record (us) | Run | Hand value (dB) | Figure (dB) | Standard error (dB) | Off by (dB) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| multiplier | 20 | 1 | 3.01 | 2.92 | 0.16 | -0.09 | -5.03 | 79 |
| ideal_switches | 20 | 1 | 3.62 | 3.52 | 0.15 | -0.10 | -4.38 | 77 |
| multiplier | 2 | 1 | 3.01 | 3.81 | 0.43 | +0.80 | -5.03 | 10 |
| multiplier | 2 | 2 | 3.01 | 3.22 | 0.44 | +0.21 | -5.03 | 7 |
| multiplier | 2 | 3 | 3.01 | 2.63 | 0.44 | -0.38 | -5.03 | 8 |
| multiplier | 2 | 4 | 3.01 | 2.94 | 0.42 | -0.07 | -5.03 | 8 |
| ideal_switches | 2 | 1 | 3.62 | 3.52 | 0.46 | -0.10 | -4.38 | 9 |
| ideal_switches | 2 | 2 | 3.62 | 2.34 | 0.49 | -1.28 | -4.38 | 9 |
| ideal_switches | 2 | 3 | 3.62 | 3.39 | 0.59 | -0.23 | -4.38 | 9 |
| ideal_switches | 2 | 4 | 3.62 | 3.99 | 0.43 | +0.37 | -4.38 | 8 |

The 20 us runs hold both hand values within 0.1 dB, inside their standard errors of
0.15 dB, so the averaged spectrum reads the density at the IF for these flat cases. The
means of the four 2 us figures are 3.15 dB for the multiplier and 3.31 dB for the ideal
switches. Seven of the eight 2 us figures lie within 0.8 dB of their hand values. The
ideal switches' second run reads 1.28 dB low, 2.6 of its standard errors, which one run
in about a hundred reaches. The single 2 us records of the same study before the split
lay within 0.75 dB.

`tests/test_noise.py` holds the trnoise sizing against the hand value 14.149 uV for
25 ohm at 290 K with a 1 ns sample, and the figure's arithmetic against synthetic
records. Among them are four records whose periodograms of 0.5, 1.5, 0.8 and 1.2 times a
density must average to that density, which a mean of amplitudes would miss by 0.17 dB,
split and whole records of the same density, a sloped density, and records too short,
of unequal length, missing, repeated or garbled. It runs no trnoise, because ngspice
draws trnoise afresh in every run whatever its seed, so a figure from it is a score and
not a gate. The study also prints the density of a trnoise source sized by the bench
over a 40 us record. The same run (`noise_check.density()`, sized for 1e-16 V^2/Hz with
1 ns samples) read 1.05e-16 V^2/Hz over 641 bins of 2 to 18 MHz, 5.0% above, against a
standard error of about 4%. The same check before the split read 0.3% below.

## Source and switches

On the schematic at tt, before the split, two runs of one 10 us record each
(`python3 benches/noise.py --header build/noise_scatter/after/header_tt.spice --netlist cells/passive_mixer.spice --out build/noise_study/schematic_10us --windows 100`,
with the tt header of the earlier scatter, and the same with `--noiseless` to
`build/noise_study/schematic_source_10us`) read 432 bins of 1 to 50 MHz each:

| Run | Figure (dB) | Standard error (dB) | Tilt (dB) | Output (nV/rtHz) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| switches and source | 9.57 | 0.21 | -0.48 | 1.356 | -5.96 | 723 |
| source alone | 3.18 | 0.22 | -0.63 | 0.650 | -5.96 | 669 |

The switches give 77% of the output noise. The source alone reads 3.18 dB, between the
multiplier's 3.01 dB and the ideal switches' 3.62 dB. Both records are flat over the
band, with tilts within 1.5 standard errors (0.42 dB for 216 bins a half). The same
command now splits the 10 us into four records of 2.5 us.

## Accuracy and what is left out

- ngspice does not repeat a trnoise sequence for a given seed, so every run draws new
  noise. Over 80 periodogram values the standard error is about 0.49 dB, and nine runs
  of the same deck scattered by 0.45 dB (see Scatter of the figure).
- The figure is the mean density over 2 to 48 MHz. It is the density at the IF because
  the pooled density of the records is flat there within the groups' standard errors. A
  design whose density slopes across the band reads its density at 25 MHz, and the tilt
  note catches that only past 2.91 dB between the halves.
- Each switch's noise is that of a static on-switch at the LO peak, in series with the
  switch. A partly-on switch during the LO edges is noisier than that, so the figure
  reads low by an amount that was not measured.
- Only the switches and the source are noisy. The RF common-mode resistors (about
  470 ohm each to VSS) would add about 0.2 dB in a hand calculation (their noise current
  is 5% of the source's), and the LO path, gate bias and IF common-mode resistors are not
  counted.
- Source noise folded from the 7th LO harmonic and above is left out, at most 0.3 dB
  in the hard-switching limit.

## Cost

One run of each bench on the extracted netlist of commit cce36b4, each under
`/usr/bin/time -v`, side by side on a machine shared with other simulations:

| Bench | Command | ngspice CPU, `cpu_s` (s) | User time (s) | Wall time | Largest resident set of one process (kB) |
|---|---|---|---|---|---|
| one 2 us record (commit cce36b4) | `python3 build/before_src/benches/noise.py --header build/noise_split/header_tt.spice --netlist build/noise_split/extracted.spice --out build/noise_split/before`, from `git archive cce36b4` | 594 | 591 | 9 min 57 s | 76 900 |
| four records of 500 ns, two at once (commit 74bd348) | the `after_jobs2` run of Scatter of the figure | 633 | 627 | 5 min 23 s | 56 416 |

The drive run takes 7 s of that and the `.noise` run well under 1 s. The four records
hold 526 276 time points against 511 069 for one 2 us record, 3% more because each record
settles for 20 ns of its own, and their CPU was 6.6% more. The eight runs of the study,
two records at a time, took 297 to 368 s of wall time each and 581 to 724 s of ngspice
CPU. Each record takes about 155 s of CPU, so four records at once, the default, should
take about 3 minutes of wall time where four cores are free. That was not measured
here, because these runs were held to three simulations at once. The whole signoff run
of commit cce36b4 took 10 min 3 s for its noise bench (`cpu_s` 599). The estimator takes
0.3 s of Python for the four records.
