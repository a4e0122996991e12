# lemur-quad

lemur-quad is a Python sizing tool for passive CMOS mixers. It is proved on
`passive_mixer`, a double-balanced passive mixer for the 5.15-5.35 GHz WLAN band
(RF 5.25 GHz, LO 5.24 GHz, IF 10 MHz) with its LO buffer and gate bias, drawn and signed
off in IHP SG13G2 1.2 V CMOS. A four-stage differential ring VCO that supplies the LO,
`ring_vco`, is sized and simulated on its schematic and not yet laid out.

The mixer is a quad of four sg13_lv_nmos switches. Each LO side drives a split-gate
inverter, whose NMOS and PMOS gates take the LO through separate MIM capacitors. The
NMOS gates sit on a mirror reference and each PMOS gate is tied to its output through an
rppd resistor, so both devices are biased at their own threshold and the output swings
close to the rails at every corner. The inverter outputs are AC-coupled to the switch
gates. The gate DC comes from a diode-connected replica transistor (2 um wide, one
finger, at the switches' 0.13 um length) fed from VDD through an rppd resistor, so it
follows the switch threshold over the corners. It is a single transistor of its own
size, not a copy of a switch finger, which is about 5 um wide. The IF nodes sit at 0 V through
high-value rppd resistors, and the RF nodes through rppd resistors of about 0.5 kohm, so
that a 10 pF DC block before the pins charges in about 5 ns. The block has no bias pin.

| Port | Direction | Function |
|---|---|---|
| RFP, RFN | in | RF input from a 50 ohm differential source |
| LOP, LON | in | LO input, 300 mV peak per side about VDD/2 |
| IFP, IFN | out | IF output into 1 kohm differential |
| VDD, VSS | supply | 1.2 V nominal |

## Use

    make mixer    # sizing, netlist and layout from the design file, then the whole sign-off
    make test     # pytest, the whole sign-off run of each block, the pending list and the layout check

Both commands first build the project's own Python environment in `build/venv` from
`pyproject.toml` (once, and again when that file changes) and run the tool from there,
so no package has to be installed beforehand.

`make mixer` starts with `lemur-quad size`, which sizes the switches and their gate bias
over the 27-point corner grid in about half a minute of CPU and prints a line after each
generation of its search. The design file's own size is kept while it scores within
0.05 dB of the search's best, so the file is rewritten only when a size beats it by more
than that, and `doc/sizing_model.md` describes its model. `make netlist`
writes `cells/passive_mixer.spice` from `design/passive_mixer.toml`, and `make gds` writes
`build/gds/passive_mixer.gds`.

| Target | Job |
|---|---|
| `make lo-path` | the LO buffer bench at the four sign-off corners |
| `make corners` | outside CI: the conversion and feedthrough benches on the extracted netlist at the 27 grid points and the full bench set at the three crossings, into `reports/corners.md` (`JOBS=n` sets the parallel runs, default 2) |
| `make check` | after `make test` or a whole sign-off run: the layout check (`lemur-quad check`) of the built GDS, with the extracted netlist and the feedthrough record at tt of that run |
| `make prove` | after `make mixer` or `make test`: the model's gain, IIP3, P1dB and current beside the benches on the schematic and the extracted netlist, into `reports/proof.md` |
| `make lut` | the lookup tables of sg13_lv_nmos and sg13_lv_pmos and the replica diode curves in `data/lut/`, with `reports/lut.md` and its plot (`JOBS=n` caps the parallel ngspice runs) |
| `make match-thesis` | the L-match calculator (`lemur-quad match`) on the thesis's Tables 5 and 7, into `reports/match_vs_thesis.md` |
| `make package` | after `make mixer`, outside CI: the package bench (`lemur-quad package`) on the extracted netlist at tt, on-chip and co-package at the thesis's twelve bond inductances, into `reports/package.md` and its plot (two parallel ngspice runs unless `JOBS=n`) |
| `make extract` | the mixer's extracted netlist, `build/extracted/passive_mixer.spice`, from the built GDS with `signoff extract signoff/passive_mixer.toml`, which loads the VCO in its tuning bench |
| `make vco` | the ring VCO's sizing, netlist and tuning bench on the schematic (see Ring VCO) |
| `make vco-cells` | the unloaded delay cells and the whole VCO at the ends of its range, into `reports/vco_cells.md` and `data/vco/` |
| `make vco-corners` | after `make extract`, outside CI: the VCO's whole tuning bench at the four crossings and its code search (`benches/tuning.py --search-only`) at the 27 grid points with typical, bcs and wcs resistors and MIM capacitors, into `reports/vco_corners.md` (`JOBS=n` caps the parallel ngspice runs, default 2) |
| `make vco-buffer` | outside CI: the candidate output chains of the VCO through the tuning bench at the four sign-off corners, into `reports/vco_buffer.md` (`JOBS=n` sets the parallel runs, default 2) |

The thesis tables in `data/thesis/` are extracted from the thesis's text by
`python3 studies/thesis_tables.py THESIS_TEXT` on a machine that keeps that text. CI reads
the committed tables and rebuilds none of them.

## Layout

`lemur-quad gds` draws the block mirror-symmetric about one vertical axis at x = 0. The
mirror maps LOP to LON, RFP to RFN and each LO-side net to its twin (INP and INN, PINP and
PINN, ON and OP, GN and GP), while IFP, IFN, VDD, VSS, VG and VBN map onto themselves, so
M1 swaps with M4 and M2 with M3. The generator draws the left half, the LO+ side, and
places it a second time mirrored. The devices on the axis and the crossover window are
drawn once, each symmetric about the axis by itself. Outside the window the layout is
its own mirror image, shape for shape.

The switches form a common-centroid cross-quad of two rows, M1 M2 M3 M4 over M4 M3 M2 M1.
Each switch is split into two halves at p and -p from the quad's centre, each holding half
the switch's fingers, and one dummy finger with every terminal on VSS closes each end
of each row. A closed p+ guard ring of active, pSD, contacts and Metal1, tied to VSS,
surrounds the quad. The gates are contacted in the channel between the rows, where the RF
nets also run on Metal3. GP and GN, and RFP and RFN, cross the axis only in the crossover
window at the quad's centre, where each net of a pair changes tracks through one rung
near the axis and one far from it, so that both twins have the same length on each metal
and the same cuts. The IF columns run on Metal2 with Metal4 straps over them. IFP's
straps rise to a Metal4 bar over the ring and IFN's fall to one under it, and each IF
wire leaves the block on the axis.

| Part | Place |
|---|---|
| quad and guard ring | middle of the axis |
| RCM3, IFP's wire over it | axis above the ring, VSS head on the ring |
| RCM4, then MREF, RREF, RREP and MREP, with CVG over RREP | axis below the ring, IFN's wire over them |
| MPP, RSP, MNP and RBP in a row, CPINP and CINP under them | left of the axis below the quad, mirrored on the right |
| CGN with RGN beside the GN wire | left of the axis above the quad, mirrored on the right |
| RCM1 on RFP's track | left edge, mirrored as RCM2 |
| RFP and LOP, RFN and LON | left edge and right edge |
| IFP and IFN | top and bottom edge, on the axis |
| VDD and VSS | on the axis, in its lower part |

Every port carries a pin label on metal in the top cell, and INP, INN, PINP, PINN, ON,
OP, GP, GN, VG and VBN carry text labels. `lemur-quad gds` draws the design file's sizes
(18 um switches in four fingers) in 96.70 by 191.70 um (18537 um2) in about a second.
The modules are `quad.py` (the cross-quad and the crossover), `guard.py` (the ring and
its outline), `buffer.py` (the LO path of one side), `bias.py` (the devices on the
axis), `route.py` (the half, the mirror and the wires between them) and `generator.py`
(the command) in `src/lemur_quad/layout/`.

### Layout check

`lemur-quad check` holds the built layout to its mirror and to the guard ring. `make check`
runs it as the last step of `make test`, on `build/gds/passive_mixer.gds` and on the
extracted netlist and the feedthrough record at tt of the sign-off run just before it. It
prints each finding and exits with 1 on any finding, and with 2 when it cannot run, for
example on a missing GDS, netlist or record, or a netlist without its `.subckt` section.

| Part | Holds |
|---|---|
| guard ring | every side and corner of the ring closed on Activ, pSD and Metal1, and no side without a contact over 2 um |
| mirror | every shape on every layer equal to its image about x = 0, and each image on the net that the axis map gives |
| window | each pair that crosses the axis (GP and GN, RFP and RFN) of the same length and area on each metal, and the same cut count on each via layer, inside the crossover window |
| capacitance | every coupling C(X, Z) of the extracted netlist within 1% of the larger or 0.05 fF, whichever is larger, of its image C(X', Z') |

The mirror and window parts extract the nets of the flattened GDS with klayout.db over
diffusion, poly, Metal1 to TopMetal1, the MIM plate and their cuts, and name them by the
pin and text labels on the metals. Each resistor body (PolyRes) is a net of its own, as
it is in Magic's extraction. Both parts are exact, with no tolerance. The mirror is held
inside the window too, except on the crossing nets' shapes, which are held by the window
figures instead. A difference names the layer, the net and the image that the map asks
for, and a shape on no labelled net is named as unnamed. A net's length in the window is
half the edge length of its merged shapes, which for a straight wire is its length plus
its width.

The capacitance part adds up the pieces of each net (NET__...). Magic names the net of
each resistor body by the body's lower-left corner (net_19_895_n23_17 for 19.895 and
-23.17 um), so twin bodies get different names, and the check pairs them through the
PolyRes shapes of the GDS. A net that is neither on the map nor a resistor body is a
finding. The check then prints the LO side's summed differential injection, the sum over
the LO-side nets X of (C(X, IFP) - C(X, IFN)) times the LO phasor of X in the record,
and the feedthrough it implies, by the model of the LO feedthrough paths report. That
figure is printed and not held, because it misses the bench by 2.4 dB at the 18 um switches
(-92.4 dB against -90.0 dB at tt, the layout check report), outside the 2 dB that its test
allows.

### Planted faults

Signoff's faults check plants each fault of `signoff/passive_mixer.toml` in a copy of
the project and its build, and the fault must fail the item named below. The first lines
of each patch and script say that it is a deliberate test bug.

| Fault | Planted by | Must fail |
|---|---|---|
| M1 alone at half width in the schematic and the layout | `tests/faults/half_width_switch.patch`, then the schematic and GDS rebuilt | `spec:lo_feedthrough_corners` |
| IFP's Metal4 wire on the axis cut 1 um above the bar over the ring | `tests/faults/open_if_route.py` on the GDS | `lvs` |
| a floating Metal1 square 0.14 um from the guard ring, under the kit's 0.18 um space | `tests/faults/cut_metal1_space.py` on the GDS | `drc` (M1.b) |
| min and max swapped in the corner reduction | `tests/faults/corner_minmax_swap.patch` | `tests/test_corners.py` |
| the sign of the match reactance flipped | `tests/faults/match_reactance_sign.patch` | `tests/test_lmatch.py` |

M1 and M4 are mirror images, so a switch narrowed before the mirror narrows both, and
the two cancel at the IF port. The patch therefore narrows M1's two halves after the
mirror, with a narrower PCell at the same places and on the same strips, so that the
routes still land and LVS passes. `tests/test_layout_faults.py` applies it to a copy,
extracts that copy with `signoff extract` and finds M1 at 9 um and M4 at 18 um, against
18 um for both in a clean copy. It also holds each GDS script to the one shape that it
changes.

In `signoff run signoff/passive_mixer.toml --only spec,faults -j 1` on commit 7532e38,
the faulted copy read the LO feedthrough below against the -40 dB limit. The IF cut left
the switches' IFP side as a net of its own in LVS, and the Metal1 square gave one M1.b
violation and nothing else. The three faults took 44 s, 0.5 s and 15 s in their checks,
on one core.

| Corner | tt | ss_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| LO feedthrough with M1 at half width (dB) | -36.03 | -36.25 | -36.57 | -35.91 |

## Benches

Every mixer bench takes its supply, LO, 50 ohm source, 1 kohm load and 4 ps maximum step
from `benches/mixer_conditions.inc`, which signoff copies into each run. Tone amplitudes
come from a DFT over 100 ns windows after 20 ns of settling, or 40 ns in the two-tone
bench, whose IM3 products settle later than the gain.

| Bench | Kind | Figures |
|---|---|---|
| conversion | deck, one tone at -30 dBm, two windows | `gain_db`, `idd_ma`, `gate_swing_mv`, and the gain's move between the windows |
| two_tone | deck, two tones at -20 and then -10 dBm each, one window a level, with a note that the settling check of two windows runs only in the trust run at tt | `iip3_dbm` (at -20 dBm), `iip3_high_dbm`, `im3_slope` |
| compression | command, up to six single-window conversion runs | `p1db_dbm`, the lower end of a bracket of at most 0.25 dB |
| noise | command at tt only: a `.noise` of each on-switch, then four independent 500 ns transients with trnoise sources sized from it, run four at a time, whose spectra are averaged | `nf_dsb_db`, with the trnoise sizing beside the `.noise` values |

`signoff sim signoff/passive_mixer.toml BENCH --corner tt` runs one bench at one corner
on the extracted netlist. `python3 studies/step_study.py --jobs 2 --report` runs the
conversion and two-tone benches at tt at 1, 2 and 4 ps and writes its part of
`reports/step_study.md`, which names the largest step that holds.

The feedthrough bench is a command, `benches/feedthrough.py --simulate`, that runs the deck
`benches/feedthrough.sp` with the LO alone for 24 ns and the RF sources at zero, and
prints `lo_at_if_db` over the last of two 20-period windows. When those two windows differ
by more than 0.05 dB, it runs the deck once more to 46.9 ns, in the run's `extended`
folder, and judges the last two windows again after each of up to six further windows. It
prints the figures of the first pair that agrees and `lo_at_if_extensions`, the windows
added, and it fails when the last pair still moves. Windows that both lie under -150 dB,
the numerical floor of a balanced schematic, pass whatever they differ. Given a record,
`python3 benches/feedthrough.py RAW` judges its last two windows alone.

The feedthrough deck holds its own copy of the conditions, because its step and paths
studies rewrite its lines, and `tests/test_feedthrough.py` holds that copy equal to
`benches/mixer_conditions.inc`. `studies/feedthrough_paths.py` reads the extracted
netlist, the 24 ns record and the layout of a feedthrough run at tt and writes
`reports/feedthrough_paths.md`, the LO-to-IF couplings with a hand estimate beside the
bench, and `studies/feedthrough_step.py` holds the feedthrough bench's step against 1 and
2 ps in `reports/feedthrough_step.md`, each run taken on to the bench's longest record.
CI runs none of the three studies.

`python3 studies/width_sweep.py` runs the conversion and two-tone benches on schematics
with 10, 20, 40 and 60 um switches at tt and ss_hot_low, beside the model and the
thesis's Table 2, into `reports/width_sweep.md`. `reports/noise.md` describes the noise
bench, and `python3 studies/noise_check.py` holds it against two noiseless ideal mixers
whose figures are known by hand. `python3 studies/noise_scatter.py` runs the bench a
given number of times at tt, one run after another, and sets the scatter of its figure
beside the stated error. The noise bench's `--jobs` sets how many of its four records are
simulated at once (all four by default), and `--records` and `--windows` set the split
and the total length.
`python3 studies/wiring_resistance.py --command COMMAND` reads the extracted netlist and
the conversion and two-tone posts of a signoff run folder and writes
`reports/wiring_resistance.md`, the RF and IF wiring resistance of each switch with the
quad model's gain and IIP3 beside the benches, without and with that resistance.
`python3 studies/model_gaps.py --run-command COMMAND` runs the tries behind the model's
body effect against the benches of a signoff run folder, two ngspice runs at a time, and
writes `reports/model_gaps.md`. CI runs none of these studies.

`python3 studies/klu_check.py` runs every bench of both blocks at tt and at one extreme
corner, once with ngspice's default solver and once with KLU, and writes
`reports/klu_check.md`, figure by figure with the CPU of each run. signoff gives a
block's `[spice] options` to every one of its benches, so KLU is asked for only where
each bench of the block holds equal under it. The ring VCO's configuration asks for it.
The mixer's keeps the default solver because of its noise bench. ngspice 45 runs no
`.noise` under KLU, so the bench's small `.noise` deck asks for Sparse itself, but its
transient records then stop under KLU with a time step too small at the end of the record,
at tt and at ss_hot_low. The mixer's other four benches hold equal under KLU with 24% less
CPU. CI does not run the study.

`.ci/run` ends with each bench's CPU, the sum of the ngspice runs' analysis times in
signoff's run folders (`studies/bench_times.py`). `reports/bench_cost.md` sets each bench,
the sizing, `make corners` and `make package` and CI's wall time before and after the
changes made to cut them. CPU time on a shared machine grows with its load, so a change is
judged there by runs made side by side.

`lemur-quad package` (`make package`) puts the extracted netlist of the last signoff run
behind the pads, bond wires and L-match of the thesis's on-chip and co-package designs at
its twelve bond inductances, at tt, and writes `reports/package.md` and its plot. It
fails when that netlist, or signoff's conversion and two-tone runs at tt, are missing.
With `--report-only` it writes the report again from the run folders in `build/package/`,
and `--settling CASE LBOND_NH` runs one point's match and two-tone runs with two windows
each and prints the figures of both windows. CI runs neither.

## Ring VCO

`ring_vco` is the mixer's LO source, a four-stage differential CML ring. Each stage is an
sg13_lv_nmos pair with rppd loads and a tail mirrored from a resistor-fed diode of the
block's own. VCTRL tunes the ring through an NMOS varactor on every output node, with its
source and drain on VCTRL. A coarse bank of binary-weighted MIM capacitors, each switched to
VSS by an NMOS driven from one code input, sits on every node as well. The last stage drives
the output chain, a CML stage (an sg13_lv_nmos pair with rppd loads and a tail mirrored from
the ring's reference) followed by one split-gate inverter per side, like the mixer's LO buffer,
AC-coupled to the CML stage. The inverters drive LOP and LON. The chain has a supply pin of
its own, VDDLO, so its current is read apart from the ring's, and the design file's `[chain]`
table lists its stages. `design/ring_vco.toml` holds the sizes and `cells/ring_vco.spice` is
written from it.

| Port | Direction | Function |
|---|---|---|
| VCTRL | in | fine control, from 0 V up to `vctrl_max` of the design file |
| B0 to B3 | in | coarse code, B0 the least significant bit, and a higher code is a lower frequency. The code is static in use and is set for each part and operating condition by a code search like the tuning bench's, because no one tied-off code reaches 5.24 GHz at every corner |
| LOP, LON | out | LO to one mixer LO port |
| VDD | supply | the ring, its bias and the bank, 1.2 V nominal |
| VDDLO | supply | the output chain, 1.2 V nominal, tied to VDD in use |
| VSS | supply | ground |

    make vco          # size-vco, the netlist, and the tuning bench at the four corners on the schematic, after make extract
    make vco-cells    # the cell study, which also calibrates the sizing model

`lemur-quad size-vco` picks the load resistor, the varactor width, the bank's unit
capacitor and bit count, and the top of VCTRL. Its model gives each stage a delay of
a R C, stretched by the pair's overdrive over the swing, where R comes from the rppd model
card at each resistor corner and temperature, and C from the switch tables' Cgg of the next
pair, the varactor at the common mode of a bias model built on the same tables, the bank
with its off switches, and the head of the output chain, which for a CML stage is its pair's
gates on the last stage and for an inverter its two gates (the PMOS from the sg13_lv_pmos
tables) through their coupling capacitors. Its four constants are fitted to the cell
study's runs of the unloaded core and of the whole block at the ends of its range, and it
refuses calibration rows of the whole block that were run with another output chain. Over the
27-point grid and the three resistor and capacitor corners it keeps every step of the bank
under 4.5%, the bank's range above the cell's spread, and a code at every point whose
VCTRL sweep covers 5.14-5.35 GHz, and among such sizes it takes the fewest bits and then the
largest loop gain at the weakest point. It rewrites the design file only when the sizes
change. `reports/vco_sizing.md` sets its frequency beside every point of the tuning bench.

The tuning bench, `benches/tuning.py`, is a command. At each corner it finds by bisection the
slowest code whose VCTRL sweep reaches 5.35 GHz, keeps that code or one of the two faster ones
that covers the band with its span centred nearest 5.24 GHz, sweeps VCTRL over that code at
five points and then at six inside the band, and runs once more at the VCTRL interpolated for
5.24 GHz. Each run is 8 ns at a 1 ps step into one copy of the mixer, whose RF and IF are
terminated as in the mixer benches, and a 50 ps current pulse into one ring node starts it.
The ring, the output chain and the mixer are each fed from a VDD source of their own, so the
VCO's current is read from its two sources alone and split between ring and chain.
The load is the whole `passive_mixer` subcircuit rather than a copy of its LO port, so the
port is the mixer's own split-gate inverters with their coupling capacitors and bias, and a
change of the mixer reaches the bench with nothing to keep in step.
The bench loads the VCO with the mixer's extracted netlist, `build/extracted/passive_mixer.spice`,
because the mixer's wiring moves both the LO amplitude and the frequency. `make extract`
writes it from the built GDS in seconds, and both sign-off targets wait for it, so that
`make signoff` still runs the two blocks side by side. Without that file the bench stops
before its first run with a message that names `make extract`. `--mixer` takes another
netlist of the same subcircuit. The studies that build the bench's deck (`vco_cells`,
`vco_lo_attempts`, `vco_step`, `vco_bank_steps` and `vco_buffer`) keep the schematic
mixer, `cells/passive_mixer.spice`, so that they compare with their committed runs.
The frequency comes from the rising zero crossings of LOP - LON over the last 20 periods
after 2 ns. A record with fewer periods, a swing under 20 mV, periods more than 10% apart or
a swing that falls across the window gives no frequency, and such a point is never read as
one. Every figure is printed; one that cannot be formed is printed as nan under a note.

| Figure | Definition |
|---|---|
| `f_low_ghz`, `f_high_ghz` | lowest and highest frequency of the chosen code over its VCTRL points |
| `kvco_deviation_pct` | largest deviation of the local slope between neighbouring points inside the band from the slope of a straight-line fit through them |
| `lo_amplitude_mv` | the lesser fundamental amplitude of LOP and LON at the VCTRL for 5.24 GHz |
| `vco_idd_ma` | the VCO's supply current at the LO point, ring and chain together |
| `ring_idd_ma`, `chain_idd_ma` | the same from the ring's VDD source and from the chain's VDDLO source |
| `mixer_idd_ma` | the loading mixer's supply current at the LO point, from a VDD source of its own |
| `code`, `points_in_band`, `lo_frequency_ghz`, `lo_vctrl_v`, `runs`, `run_cpu_s` | the chosen code, and what the search did |

On the schematic of the VCO, loaded with the extracted mixer, `signoff run signoff/ring_vco.toml`
on commit ccf5dd4 gave the figures below. Every corner found a code that covers the band with
six or seven points inside it, and the LO amplitude meets 300 mV at all four, with 341 mV
at ss_hot_low. The tuning gain deviates by at most 12.6%, at ss_cold_low.

| Corner | Code | f_low (GHz) | f_high (GHz) | Tuning-gain deviation (%) | LO amplitude (mV) | Ring (mA) | Chain (mA) | VCO (mA) | Mixer (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 4.831 | 5.498 | 7.1 | 548 | 10.7 | 9.80 | 20.5 | 2.47 |
| ss_hot_low | 4 | 4.898 | 5.596 | 9.3 | 341 | 7.18 | 7.88 | 15.1 | 1.93 |
| ss_cold_low | 3 | 4.964 | 5.695 | 12.6 | 439 | 7.72 | 6.81 | 14.5 | 2.05 |
| ff_cold_high | 7 | 4.942 | 5.633 | 9.7 | 673 | 14.1 | 11.9 | 25.9 | 2.83 |

Against the schematic mixer (`signoff sim signoff/ring_vco.toml tuning --schematic -j 1` on
commit de376f2), the LO amplitude moves by at most 13 mV (558, 328, 441 and 684 mV), the
frequencies of a code by 0.2% or less, and the mixer draws 0.25 to 0.57 mA more. At tt the
search now keeps code 6 instead of 5, whose deviation was 15.5%. The run made 21 or 22
runs at each corner with 1483 s of ngspice CPU (354 to 381 s a corner). The bisection's
points, one at a time in each corner, took 10.8 to 14.2 s of CPU each. The in-band points,
two at a time, took up to 32.7 s, because the run's eight ngspice processes shared the
machine's cores with other work.

The output chain was chosen with the buffer bench of `reports/vco_buffer.md`, which runs each
candidate chain through the tuning bench at the four corners with the baseline of commit
1da96f0 first (164 mV at ss_hot_low). One inverter on the last stage loads it, so the last
stage swings a third less than the other ring nodes. A longer ring load raises the ring's
swing, but by size-vco's model it slows the ring past what the bank can cover over the
27-point grid. The CML stage loads the last stage like a ring pair, so the chain starts from
a larger swing, and it drives the larger inverter. The bank's switches are 1 um wide, because
the on-resistance of 0.5 um switches wastes the ring's swing in the switched units at the ss
corners. The amplitude costs current. The VCO draws 20.5 mA at tt, 6 mA more than with the one inverter,
and misses the stretch row of 10 mA at every corner.
The sizing loop (size-vco, the netlist, then `make vco-cells` for fresh calibration runs)
was run twice for this chain. Rows run on a load of 0.9 um, 8 um varactors and 1.8 um units
gave 0.95 um, 7 um and 1.74 um, and rows run on that size gave 0.95 um, 6 um and 1.74 um,
which is committed. The committed calibration rows were therefore run on the 7 um size.

The bank's largest steps, the first code step and the step into the top bit, were run on the
schematic of the previous design, with one inverter and 0.5 um bank switches, with
`python3 studies/vco_bank_steps.py --jobs 3` at both ends of VCTRL and the four corners
(`reports/vco_bank_steps.md`), and none is over 3.84%. They have not been run again on the
present design, whose size-vco model puts its largest step at 4.36%. The bench's 1 ps step
reads the frequency 65 ppm under a 0.5 ps run of the same point and the LO amplitude within
0.1 mV, and a 2 ps step would read it 325 ppm under (`python3 studies/vco_step.py`,
`reports/vco_step.md`).

`python3 benches/tuning.py --corner tt --out DIR --netlist cells/ring_vco.spice` runs it by
hand after `make extract`. `python3 studies/vco_lo_attempts.py RUNS --command ...` runs variants of the design at
the LO points of a tuning run, into `reports/vco_lo_attempts.md` (whose rows are of the
previous design), `make vco-buffer` runs the buffer bench, and
`python3 studies/vco_sizing_check.py RUNS --command ...` writes `reports/vco_sizing.md`.

## Tools

The project needs ngspice, KLayout (with its Python module), Magic, Netgen, the IHP
SG13G2 kit under `PDK_ROOT`, Python 3.11 or newer (make installs the packages of `pyproject.toml`), and
`signoff`, the project's sign-off command. A block is signed off only when the last line
of `signoff run signoff/passive_mixer.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, with its reason. `make test` runs
`signoff run signoff/ring_vco.toml` side by side with the mixer's run, and prints each run
whole when it ends. The VCO's run ends OPEN, because the VCO has no layout yet, so the LO
amplitude row, met on the schematic, stays open (rows of `signoff/pending`). `.ci/run`
installs the system packages that make cannot, checks that the tools are on PATH and runs
`make test` with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/lemur_quad/` | the tool, with the layout generators in `layout/` |
| `design/` | chosen sizes, one TOML file per block |
| `cells/` | generated schematics |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `data/` | switch lookup tables and thesis tables, each naming its generator |
| `studies/`, `reports/` | study scripts and their short reports |
| `doc/` | the design review table |
| `tests/` | pytest, with own inputs in `tests/cases/` and inputs copied from elsewhere in `tests/fixtures/` |
