# Sizing model

`lemur-quad size` chooses the switch width, length and fingers and the replica feed
resistor, which sets the switch gate DC. It rewrites only the `[switch]`, `[replica]` (its
length follows the switch) and `[replica_feed]` tables of `design/passive_mixer.toml`, and
leaves the LO path as the LO path report chose it. `make mixer` runs it before the
netlist, the layout and the sign-off, and the design file keeps its date when the sizes
do not change. The design file's own size is kept while its score lies within 0.05 dB of
the search's best, because the model is no closer than that to the benches and a smaller
move would redraw the layout for nothing. With the body effect in the model the search
finds W 18.04 um with a 27.5 um feed at 7.756 dBm, and the committed 18 um switches with
their 24.5 um feed score 7.754 dBm, so they stay (`lemur-quad size` on the merge of the
body effect with the batched search).

## Model of the quad

Each switch is a charge-sheet channel whose threshold follows the channel level. At a
point of the channel at level v against the bulk (VSS), the local overdrive is
u = VG - Vth - n v, with n = 1.19 below the bulk and 1.17 above it. The current from
terminal a to terminal b is the integral of the conductance along the channel,
(F(VG - Vth) - F(ua)) / na - (F(VG - Vth) - F(ub)) / nb times the width, where F is the
integral over overdrive of the channel conductance per um that the lookup tables give
(1 / Ron x W at 2 mV drain bias, with source and bulk at 0 V). For a small drain voltage
this is the table's Ron at the mid-point overdrive, and for a large one the current
saturates as a channel does. Below the table the conductance falls on the subthreshold
slope of its first five rows, and above it rises on the slope of its last five. The two
slopes are fitted to dc sweeps of the kit's switch at the four sign-off corners, which
the report Model gaps holds with the runs that set them.

The four switches, the two 25 ohm source halves, the 1 kohm IF load and the four
common-mode resistors form a resistive network with no charge, so every time point of a
window is solved on its own by Newton steps, with each step halved where it would raise
the node residual. A window is 16 LO periods of 32 points each, and the tones lie on the
grid of 1/16 of the LO frequency, in the same order as in the benches. Gain is the
differential IF over the differential RF at the pins at -30 dBm. IIP3 comes from two
tones at -20 dBm per tone, two and three grid steps above the LO, from the lower
fundamental and the higher IM3 product. P1dB is found by bisection to 0.05 dB between
-30 and +10 dBm. Each time point stops when its own Newton step falls under 1e-12 V, so
a drive gets the same figures alone as in a batch with others.

| Input | Source |
|---|---|
| Ron and Cgg of the switch | lookup tables in `data/lut/`, by process, temperature and length |
| gate DC | replica diode curves in `data/lut/replica_*.csv`, solved against the feed resistor at 260 ohm/sq |
| LO swing and current | `data/lo_path/drive.csv`: the LO path bench at switch widths of 10, 20 and 40 um, and the delivered swing and current after extraction at the width of the extracted layout |

The swing at a width W is A0 / (1 + k W), fitted to the bench rows of each sign-off
corner, times the share of the swing that survived extraction at that corner. That share,
and the current that the extracted layout adds, are taken against the fit at the extracted
width, so the model gives back the extracted run's own figures at that width. A longer
gate counts as a wider one in proportion to its Cgg per um. A grid point takes the
sign-off corners of its own process, interpolated in temperature where there are two
(ss), and scales the swing and the current with its supply. The area estimate is the box
that `lemur-quad gds` draws at a reference size, widened by the quad's rows and lengthened
by the switch fingers and the resistors and the replica diode on the mirror axis, which
set the layout's width and height. The tests hold that width and height to within 0.01 um
of the box that `lemur-quad gds` draws, at five sizes from 2 to 12 fingers and from L 0.13
to 0.25 um.

## Search

The search is scipy's differential evolution with seed 7, 20 generations and a
population of 6 per variable, over the fingers (2 to 12, even), the finger width (4.5 to
5.5 um, because the tables hold Cgg of 5 um fingers), the length (0.13 to 0.25 um in
10 nm steps) and the feed resistor length (10 to 80 um in 0.5 um steps). The layout draws
each switch as two halves of equal fingers and refuses an odd count, so the search runs
over the fingers of one half (1 to 6). It maximises the
worst IIP3 over the 27 grid points, and each estimate past its bound costs 100 dB per dB
of gain under the -6 dB floor, per mA over 6 mA and per 1000 um2 over 20000 um2. The
floor keeps 1 dB above the specification's -7 dB for what the model leaves out.

Each generation is scored as one batch, with its candidates at all 27 grid points solved
together. The population is updated only after the whole generation is scored, so the
trials are the same as when each candidate is scored on its own.

## What the model leaves out

- the charge of the switches (Cgs, Cgd and the junctions), so the LO feedthrough and the
  capacitive part of the distortion are not predicted
- the 10 pF DC blocks of the bench, whose reactance at 5.25 GHz is 3 ohm
- the forward bias of the source and drain junctions at large signals, so P1dB above
  about 0 dBm is optimistic
- the gate's own response: the gate is a sine of the delivered swing about the replica's
  DC. After extraction this holds to about 1% in the third harmonic, but on the schematic
  the split-gate inverter drives a flattened sine whose third harmonic raises the bench's
  IIP3 over that of sine gates, so the model reads the schematic's IIP3 low (report Model
  gaps, section Gate waveform on the schematic)
- the resistance of the RF and IF wiring, which the report Wiring resistance of the
  switches reads from the extracted netlist of the whole signoff run of the 18 um
  switches: 10.9 ohm from the pins to M1 and M4, and 18.4 ohm to M2 and M3, mostly
  because IFN's route past the devices on the axis is longer than IFP's (8.8 against
  3.9 ohm)

Lumped into the source in that report, which uses the model before the body effect, the
wiring lowers the model's gain by 0.54 to 0.57 dB and raises its IIP3 by 0.35 to
0.38 dB. The wiring resistance therefore does not explain why the mirror layout's IIP3 on the
extracted netlist lay 0.60 to 1.53 dB under that model. The body effect does, and with it
the model's P1dB, which lay about 2 dB over the extracted bench (report Model gaps). The layout before the mirror had more of it, 20.7 to 21.9 ohm at
the 9.68 um switches, against 11.9 and 18.9 ohm in the mirror layout at the same sizes.

## Checks

`reports/width_sweep.md` sets the model's gain and IIP3 beside the conversion and
two-tone benches on the schematic at switch widths of 10 to 60 um, at tt and ss_hot_low.

The extracted rows of the drive table come from the conversion bench on the layout of the
committed sizes once the sizing loop has stopped, so at those sizes the model gives back
the extracted swing and current. The extracted current rows of the report Model against
the benches then agree by construction.
