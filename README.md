# lemur-quad

lemur-quad is a Python sizing tool for passive CMOS mixers. It is proved on
`passive_mixer`, a double-balanced passive mixer for the 5.15-5.35 GHz WLAN band
(RF 5.25 GHz, LO 5.24 GHz, IF 10 MHz) with its LO buffer and gate bias, drawn and signed
off in IHP SG13G2 1.2 V CMOS. A four-stage differential ring VCO that supplies the LO
follows in a later release.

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
    make test     # pytest, the whole sign-off run, and the pending list

Both commands first build the project's own Python environment in `build/venv` from
`pyproject.toml` (once, and again when that file changes) and run the tool from there,
so no package has to be installed beforehand.

`make mixer` starts with `lemur-quad size`, which sizes the switches and their gate bias
over the 27-point corner grid in a few minutes of CPU. It rewrites the design file only
when the sizes change, and `doc/sizing_model.md` describes its model. `make netlist`
writes `cells/passive_mixer.spice` from `design/passive_mixer.toml`, and `make gds` writes
`build/gds/passive_mixer.gds`.

| Target | Job |
|---|---|
| `make lo-path` | the LO buffer bench at the four sign-off corners |
| `make prove` | after `make mixer` or `make test`: the model's gain, IIP3, P1dB and current beside the benches on the schematic and the extracted netlist, into `reports/proof.md` |
| `make lut` | the switch lookup tables and the replica diode curves in `data/lut/`, with `reports/lut.md` and its plot (`JOBS=n` caps the parallel ngspice runs) |
| `make match-thesis` | the L-match calculator (`lemur-quad match`) on the thesis's Tables 5 and 7, into `reports/match_vs_thesis.md` |

The thesis tables in `data/thesis/` are extracted from the thesis's text by
`python3 studies/thesis_tables.py THESIS_TEXT` on a machine that keeps that text. CI reads
the committed tables and rebuilds none of them.

## Benches

Every mixer bench takes its supply, LO, 50 ohm source, 1 kohm load and 4 ps maximum step
from `benches/mixer_conditions.inc`, which signoff copies into each run. Tone amplitudes
come from a DFT over 100 ns windows after 20 ns of settling.

| Bench | Kind | Figures |
|---|---|---|
| conversion | deck, one tone at -30 dBm, two windows | `gain_db`, `idd_ma`, `gate_swing_mv`, and the gain's move between the windows |
| two_tone | deck, two tones at -20 and then -10 dBm each, one window a level | `iip3_dbm` (at -20 dBm), `iip3_high_dbm`, `im3_slope` |
| compression | command, up to six single-window conversion runs | `p1db_dbm`, the lower end of a bracket of at most 0.25 dB |
| noise | command at tt only: a `.noise` of each on-switch, then a 2 us transient with trnoise sources sized from it | `nf_dsb_db`, with the trnoise sizing beside the `.noise` values |

`signoff sim signoff/passive_mixer.toml BENCH --corner tt` runs one bench at one corner
on the extracted netlist. `python3 studies/step_study.py` repeats a bench at 1, 2 and
4 ps (see `reports/step_study.md`).

The feedthrough bench (`benches/feedthrough.sp`) runs the LO alone for 24 ns, with the RF
sources at zero, and prints `lo_at_if_db` over the last of two 20-period windows. It holds
its own copy of the conditions, because its step and paths studies rewrite its lines, and
`tests/test_feedthrough.py` holds that copy equal to `benches/mixer_conditions.inc`. `studies/feedthrough_paths.py` reads the extracted
netlist, the record and the layout of a feedthrough run at tt and writes
`reports/feedthrough_paths.md`, the LO-to-IF couplings with a hand estimate beside the
bench, and `studies/feedthrough_step.py` holds the feedthrough bench's step against 1 and
2 ps in `reports/feedthrough_step.md`. CI runs neither study.

`python3 studies/width_sweep.py` runs the conversion and two-tone benches on schematics
with 10, 20, 40 and 60 um switches at tt and ss_hot_low, beside the model and the
thesis's Table 2, into `reports/width_sweep.md`. `reports/noise.md` describes the noise
bench, and `python3 studies/noise_check.py` holds it against two noiseless ideal mixers
whose figures are known by hand. `python3 studies/noise_scatter.py` runs the bench a
given number of times at tt and sets the scatter of its figure beside the stated error.
CI runs none of these studies.

## Tools

The project needs ngspice, KLayout (with its Python module), Magic, Netgen, the IHP
SG13G2 kit under `PDK_ROOT`, Python 3.11 or newer (make installs the packages of `pyproject.toml`), and
`signoff`, the project's sign-off command. A block is signed off only when the last line
of `signoff run signoff/passive_mixer.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, with its reason. `.ci/run`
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
