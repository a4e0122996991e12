# Noise figure

The noise bench (`benches/noise.py`, with the deck `benches/noise.sp`) gives
`noise.nf_dsb_db`, the figure of the stretch row `nf_dsb` (at most 12 dB, tt only, gates
nothing). It is the output noise density at the 10 MHz IF over the part that the
source's own noise would give through the conversion gain:

    NF = S_out / (G^2 x 4 k T0 x 50 ohm),  T0 = 290 K

S_out is the differential IF noise density, the mean of the periodogram bins of 2 to
18 MHz (0.5 MHz apart over the 2 us record) less the tone's bin and its two neighbours,
30 bins in all. G is the gain from the source emf to the IF, read from a -40 dBm tone at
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
| transient | `benches/noise.sp` on a copy of the netlist with a noise voltage in series with each switch at its IF end, 2.02 us at the 4 ps step, only v(ifp) and v(ifn) saved | `nf_dsb_db` and the figures below |

Each noise voltage is a baseband trnoise (1 ns samples) for the IF band, plus an i and a
q trnoise moved to 1, 3 and 5 times the LO by a behavioural source, each sized
NA = sqrt(S / (2 NT)) for the one-sided density S of its band. The source halves take
4 k T0 x 25 ohm in every band. A white trnoise at the 4 ps step would be simpler, but
ngspice puts a breakpoint at each sample and restarts after it with a tenth of the step.
`python3 studies/noise_check.py --runs 4 --jobs 3` counted the time points of 200 ns of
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
runs the three decks in `$SIGNOFF_DIR` (`drive/`, `static/`, `transient/`), and fails on
a netlist without the four RF-to-IF switch pairs of equal width, on missing or garbled
`.noise` output and on any ngspice error. Its `[[bench]]` sets `minutes = 45`.

## Result at tt

From `/usr/bin/time -v signoff sim signoff/passive_mixer.toml noise --corner tt --out build/sim_noise2`
(extracted netlist, committed design with 9.68 um switches in 2 fingers):

| Figure | Value |
|---|---|
| `nf_dsb_db` | 8.02 dB, standard error 0.60 dB |
| `emf_gain_db` | -6.47 dB |
| `output_nv` (output density) | 1.070 nV/rtHz |
| `source_part_nv` (G x source density) | 0.425 nV/rtHz |
| `gate_peak_v` | 1.169 V |
| `channel_dc_v` | 0.23 mV |
| transient time points | 511 070 |
| ngspice CPU (drive, transient) | 8.9 s, 752.8 s (`cpu_s` 761.7 s) |
| `/usr/bin/time -v` | user 765.2 s, system 2.2 s, wall 12 min 46 s, peak resident set 116 864 kB |

The emf gain lies 1.1 dB under the conversion bench's -5.36 dB at the pins
(`signoff sim signoff/passive_mixer.toml conversion --corner tt --out build/sim_conv`),
which is the loss of the 50 ohm source into the mixer's input. The row `nf_dsb` is met,
8.02 dB against at most 12 dB.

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

Each source half takes 6.3276e-10 V/rtHz (4 k T0 x 25 ohm), NA 1.4149e-05 V at 1 ns. No
note was printed.

The `.noise` density of a finger, 1.506 nV/rtHz, is 1.3% above 4 k T Ron at 27 C with
its Ron of 133.3 ohm (1.487 nV/rtHz). With a switch's Ron of 66.7 ohm (two fingers), the
sizing model's `switch.noise_figure_db` gives 8.65 dB.

An earlier run of the same command (to `build/sim_noise`, before the generator nodes
were renamed, which changes no figure) gave 9.29 dB, standard error 0.93 dB, with
919.8 s of ngspice CPU, 923.9 s user time, 15 min 25 s of wall time and a peak resident
set of 117 692 kB. The two runs differ by 1.3 dB, about what their standard errors
allow, and their mean of 8.7 dB lies near the model's 8.65 dB.

## Check against noiseless mixers

`python3 studies/noise_check.py --runs 4 --jobs 3` runs the bench with `--noiseless` (the
source's noise alone, no `.noise` and no switch noise) on two stand-ins at tt, with a
kit header of the tt models, 27 C and 1.2 V. `tests/cases/noiseless_mixer.spice`
multiplies the RF at the pins by a unit sine of the LO, at the gain of the schematic at
tt, and gives 10 log10(2) = 3.01 dB by hand. `tests/cases/ideal_mixer.spice` commutes
the RF by +/-1 with ideal switches. Its harmonic k folds the source's noise with weight
8 / (pi k)^2, and the bench's bands hold k = 1, 3 and 5, so it gives
10 log10(2 (1 + 1/9 + 1/25)) = 3.62 dB (3.92 dB with every harmonic).

| Case | Record (us) | Run | Hand value (dB) | Figure (dB) | Standard error (dB) | Off by (dB) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| multiplier | 20 | 1 | 3.01 | 2.85 | 0.24 | -0.16 | -5.03 | 104 |
| ideal_switches | 20 | 1 | 3.62 | 3.79 | 0.26 | +0.17 | -4.38 | 120 |
| multiplier | 2 | 1 | 3.01 | 3.06 | 0.73 | +0.05 | -5.03 | 11 |
| multiplier | 2 | 2 | 3.01 | 4.03 | 0.65 | +1.02 | -5.03 | 12 |
| multiplier | 2 | 3 | 3.01 | 3.53 | 0.82 | +0.52 | -5.03 | 10 |
| multiplier | 2 | 4 | 3.01 | 2.60 | 0.84 | -0.41 | -5.03 | 10 |
| ideal_switches | 2 | 1 | 3.62 | 3.89 | 0.57 | +0.26 | -4.38 | 11 |
| ideal_switches | 2 | 2 | 3.62 | 4.55 | 0.90 | +0.92 | -4.38 | 11 |
| ideal_switches | 2 | 3 | 3.62 | 3.46 | 0.66 | -0.16 | -4.38 | 12 |
| ideal_switches | 2 | 4 | 3.62 | 4.03 | 0.68 | +0.41 | -4.38 | 11 |

The means of the four 2 us figures are 3.30 dB for the multiplier and 3.98 dB for the
ideal switches.

The 20 us records hold both hand values within 0.2 dB (the noiseless multiplier reads
2.85 dB against 3.01 dB). The 2 us records of the same cases spread by about 1 dB about them, as their
standard errors say. `tests/test_noise.py` holds the trnoise sizing against the hand value 14.149 uV for 25 ohm
at 290 K with a 1 ns sample, and the figure's arithmetic against synthetic records. It
runs no trnoise, because ngspice draws trnoise afresh in every run whatever its seed, so
a figure from it is a score and not a gate. The study prints, besides the table above, the
density of a trnoise source sized by the bench over a 40 us record. One such run
(`noise_check.density()`, sized for 1e-16 V^2/Hz with 1 ns samples) read 1.06e-16
V^2/Hz over 641 bins of 2 to 18 MHz, 6% above, against a standard error of about 4%.

## Source and switches

On the schematic at tt, over 10 us records
(`python3 benches/noise.py --header HEADER --netlist cells/passive_mixer.spice --out build/noise_study/schematic_10us --windows 100`,
with HEADER the tt model lines of `kit.model_lines("tt")`, `.temp 27` and
`.param vdd=1.2`, and the same with `--noiseless` to
`build/noise_study/schematic_source_10us`):

| Run | Figure (dB) | Standard error (dB) | Output (nV/rtHz) | Emf gain (dB) | CPU (s) |
|---|---|---|---|---|---|
| switches and source | 9.47 | 0.38 | 1.342 | -5.96 | 897 |
| source alone | 3.67 | 0.33 | 0.688 | -5.96 | 798 |

The switches give 74% of the output noise. The source alone reads 3.67 dB, above the
multiplier's 3.01 dB and near the ideal switches' 3.62 dB, as a quad that switches hard
folds the source's noise from the LO's harmonics too. In the record with switch noise, the mean
density over 2 to 6 MHz is 0.9 dB above that over 14 to 18 MHz, while the source-alone
record is flat. The bins lie symmetrically about 10 MHz, so a straight slope cancels in
the mean.

## Accuracy and what is left out

- ngspice does not repeat a trnoise sequence for a given seed, so every run draws new
  noise. Over 30 bins the standard error is 0.6 to 0.9 dB, and two runs of the same
  deck can differ by more than 1 dB.
- Each switch's noise is that of a static on-switch at the LO peak, in series with the
  switch. A partly-on switch during the LO edges is noisier than that, so the figure
  reads low by an amount that was not measured.
- Only the switches and the source are noisy. The RF common-mode resistors (about
  470 ohm each to VSS) would add about 0.2 dB by hand (their noise current is 5% of the
  source's), and the LO path, gate bias and IF common-mode resistors are not counted.
- Source noise folded from the 7th LO harmonic and above is left out, at most 0.3 dB
  in the hard-switching limit.

## Cost

The transient of the extracted netlist holds 511 070 time points over 2.02 us and took
13 to 15 minutes of one core in the two runs (the machine was shared with other
simulations), which is the noise bench's share of CI. Only v(ifp) and v(ifn) are saved,
so a run peaks at about 115 MiB. The CPU and memory come from `/usr/bin/time -v` around
the whole `signoff sim` command.
