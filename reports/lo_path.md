# LO path

The LO path is a split-gate inverter per side. The NMOS and the PMOS of each inverter take
the LO through separate MIM capacitors, so each gate has its own DC bias. The NMOS gates sit
on a mirror reference (a resistor-fed diode), which sets the current. Each PMOS gate is tied
to its own inverter's output through an rppd resistor, so the PMOS is a diode at DC and
carries the NMOS current. At 5.24 GHz both devices are driven by the LO about their own
thresholds, and the output swings close to the rails. The outputs are AC-coupled to the
switch gates, which take their DC (VG) from the replica bias through rppd resistors.

A self-biased inverter cannot do this at ss_cold_low. Its input sits at the trip point,
where the NMOS and PMOS thresholds at 1.08 V and -40 C leave little overdrive for either
device (review R1). A CML stage is limited by headroom instead. Each output must stay
above the tail's saturation voltage plus the pair's drop, and the load resistor with the
gate load rolls the swing off at 5.24 GHz, so a CML stage gives about 0.7 V peak-to-peak
per side at ss_cold_low (run `w20`).

## Devices

Net names and sizes follow `cells/passive_mixer.spice`. VG, GP and GN are the gate bias
and gate nets, and the replica bias (MREP, RREP, CVG) keeps its first-cut sizes, which
the bench uses. The resistances in parentheses are 260 ohm/sq times the squares. The
bench's own defaults differ only in the fingers: runs `w20` and `sizing` drew the driver
NMOS with 15 fingers, the driver PMOS with 45 and the switches with 10, and run `fingers`
repeats the path with the design's 6, 10 and 4.

| Instance | Device | Nets | Parameters |
|---|---|---|---|
| CINP | cap_cmim | INP LOP | w=25u l=25u |
| CINN | cap_cmim | INN LON | w=25u l=25u |
| CPINP | cap_cmim | PINP LOP | w=25u l=25u |
| CPINN | cap_cmim | PINN LON | w=25u l=25u |
| RREF | rppd | VDD VBN VSS | w=1u l=50u (13 kohm) |
| MREF | sg13_lv_nmos | VBN VBN VSS VSS | w=2u l=0.13u ng=1 |
| RBP | rppd | VBN INP VSS | w=0.5u l=8u (4.2 kohm) |
| RBN | rppd | VBN INN VSS | w=0.5u l=8u (4.2 kohm) |
| MNP | sg13_lv_nmos | ON INP VSS VSS | w=30u l=0.13u ng=6 |
| MNN | sg13_lv_nmos | OP INN VSS VSS | w=30u l=0.13u ng=6 |
| MPP | sg13_lv_pmos | ON PINP VDD VDD | w=90u l=0.13u ng=10 |
| MPN | sg13_lv_pmos | OP PINN VDD VDD | w=90u l=0.13u ng=10 |
| RSP | rppd | ON PINP VSS | w=0.5u l=8u (4.2 kohm) |
| RSN | rppd | OP PINN VSS | w=0.5u l=8u (4.2 kohm) |
| CGP | cap_cmim | GP OP | w=25u l=25u |
| CGN | cap_cmim | GN ON | w=25u l=25u |
| RGP | rppd | VG GP VSS | w=0.5u l=7u (3.6 kohm) |
| RGN | rppd | VG GN VSS | w=0.5u l=7u (3.6 kohm) |

The driver NMOS is 15 times as wide as the mirror reference, but at DC it carries 18.4
times the reference current at tt (845 uA against 45.8 uA, run `dc`). Each MIM capacitor is 0.94 pF, with
the top plate (the first net) on the gate side, so that the bottom plate's parasitic,
which the kit's cap_cmim model leaves out, lands on the driven node. The bias time
constants are about 4.2 ns (INP, INN), 4.5 ns (PINP, PINN) and 3.7 ns (GP, GN), which
keeps them under 5 ns. The path holds six capacitors of 625 um2 and the replica's 400 um2,
so it uses about 4200 um2 of MIM.

## Results

These figures come from run `w20` (switches W = 20 um, ng = 10, the assumed width) and
run `w10` (W = 10 um, ng = 5). The swing is the 5.24 GHz fundamental at a switch gate,
for the weaker side. The current is the mean supply current of the LO path, including the
mirror reference and the replica bias.

| Corner | Swing per side, W 20 um (mV peak) | Peak-to-peak (mV) | Current (mA) | Gate DC (V) | LO port load (fF) | Swing per side, W 10 um (mV peak) | Current, W 10 um (mA) |
|---|---|---|---|---|---|---|---|
| tt | 638 | 1136 | 1.91 | 0.571 | 204 | 669 | 1.66 |
| ss_hot_low | 557 | 1020 | 1.62 | 0.559 | 172 | 591 | 1.41 |
| ss_cold_low | 571 | 1030 | 1.57 | 0.634 | 176 | 605 | 1.34 |
| ff_cold_high | 702 | 1243 | 2.26 | 0.566 | 234 | 735 | 1.98 |

The swing is above 0.5 V peak per side at every corner, and the path draws 2.26 mA at
ff_cold_high, against the 6 mA limit of the whole block. The LO port load is the
fundamental LO current over (2 pi f x 0.3 V) per side. It is the load the ring VCO must
drive at 300 mV, about five times the load of the CML stage.

The design file then took wider fingers (switches ng = 4, driver NMOS ng = 6, driver PMOS
ng = 10), so that the extracted netlist holds fewer devices. Run `fingers` repeats the
chosen path with those fingers, and the swing moves by at most 3 mV:

| Corner | Swing per side (mV peak) | Peak-to-peak (mV) | Current (mA) | LO port load (fF) |
|---|---|---|---|---|
| tt | 640 | 1132 | 2.00 | 214 |
| ss_hot_low | 559 | 1017 | 1.70 | 181 |
| ss_cold_low | 571 | 1025 | 1.63 | 185 |
| ff_cold_high | 705 | 1239 | 2.39 | 243 |

## Candidates

Every candidate drives its own switch quad from its own ideal LO source and supply in
one deck, with the same gate coupling (CGP, CGN, RGP, RGN) and replica bias.

| Candidate | Circuit |
|---|---|
| cml | one NMOS pair (20u, ng 10) with rppd loads (2u x 2.8u), tail 80u/0.25u ng 10 mirrored from a resistor-fed diode, inputs from a divider at 0.8 VDD |
| cml_inverter | a CML stage (pair 10u, loads 2u x 7u) into an AC-coupled self-biased inverter per side (12u/24u) |
| common_source | NMOS common-source pair (40u, ng 20) with rppd loads (2u x 2.4u) and no tail, gates on a mirror reference |
| split_inverter | the chosen path above |
| inverter_chain | the 1-2-4-8-16 chain of review R1 (unit 1u/2u), first stage self-biased |

Run `w20`, swing per side (mV peak) and current (mA):

| Candidate | tt | ss_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| cml | 380, 3.46 | 329, 2.47 | 360, 2.48 | 344, 4.53 |
| cml_inverter | 468, 2.75 | 307, 1.87 | 274, 1.78 | 499, 3.83 |
| common_source | 490, 3.58 | 424, 2.96 | 455, 3.00 | 540, 4.17 |
| split_inverter | 638, 1.91 | 557, 1.62 | 571, 1.57 | 702, 2.26 |
| inverter_chain | 421, 2.33 | under 1, 0.25 | under 1, 0.10 | 774, 4.04 |

Run `w10`, the same with W = 10 um switches:

| Candidate | tt | ss_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| cml | 419, 3.42 | 365, 2.44 | 403, 2.45 | 376, 4.50 |
| cml_inverter | 554, 2.60 | 400, 1.82 | 368, 1.75 | 573, 3.69 |
| common_source | 535, 3.48 | 461, 2.88 | 496, 2.91 | 593, 4.04 |
| split_inverter | 669, 1.66 | 591, 1.41 | 605, 1.34 | 735, 1.98 |
| inverter_chain | 503, 2.22 | under 1, 0.25 | under 1, 0.10 | 801, 3.70 |

The CML sizes are the best found for the worse of ss_cold_low and ff_cold_high within
5 mA. A longer load (l = 3.4u), a larger tail current (RREF l = 4u) or a wider pair (40u)
raises the ss_cold_low swing by 10 to 15 mV, to at most 375 mV, but lowers the
ff_cold_high swing from 344 mV to 287-319 mV, because the pair is then driven into triode
there (run `cml_sizing`). The CML path's current follows its mirror reference and grows
by 1.8 times from ss_cold_low to ff_cold_high (2.48 to 4.53 mA).

The first-cut CML of `design/passive_mixer.toml` (run `first_cut`) gives 113 mV peak
(234 mV peak-to-peak) per side at ss_cold_low and 161 mV at tt, and the whole path draws
only 1.01 mA at tt. Its tail device (16u/0.5u, fed from a 2u/0.5u diode) is starved of
headroom and delivers well under its 1.6 mA design current.

The self-biased inverter of cml_inverter loses gain at the ss corners, as in R1, so that
candidate falls below the CML stage alone at ss_cold_low. The inverter chain had not
settled at the ss corners (its swing fell by 1.6 dB and 5.0 dB between the last two
windows), so its figures there are upper bounds, and they agree with R1. At tt it moved
by -0.060 dB. Every other row moved by at most 0.011 dB between the two windows
(common_source at ss_cold_low). These drifts are the runner's last column in run `w20`.

## Sizing of the split-gate inverter

Run `sizing` (ss_cold_low and ff_cold_high, W = 20 um, the other sizes as chosen):

| NMOS, PMOS width (um) | Swing, ss_cold_low (mV peak) | Current, ss_cold_low (mA) | Current, ff_cold_high (mA) | LO port load, ff_cold_high (fF) |
|---|---|---|---|---|
| 20, 40 | 521 | 1.10 | 1.63 | 123 |
| 20, 60 | 541 | 1.24 | 1.77 | 156 |
| 30, 60 | 558 | 1.38 | 2.03 | 185 |
| 30, 90 | 571 | 1.57 | 2.26 | 234 |
| 40, 120 | 584 | 1.87 | 2.74 | 307 |
| 60, 180 | 593 | 2.47 | 3.76 | 442 |

The swing saturates near 1.05 V peak-to-peak at 1.08 V. The largest swing within the
current budget is about 0.6 V peak, but beyond 30/90 um each step adds under 0.2 dB,
while the ff_cold_high current grows by 0.5 to 1 mA and the LO port load by 30 to 45%,
so 30/90 um is chosen. If the ring VCO cannot drive 234 fF, 20/40 um gives 521 mV with
123 fF. The sizes were chosen with 20 um switches and are kept for 10 um.

## Runs

The bench is `benches/lo_path.sp`, and the runner `studies/lo_path.py` writes one run
folder per corner and runs the corners in parallel. Corners are tt (1.2 V, 27 C),
ss_hot_low (1.08 V, 125 C), ss_cold_low (1.08 V, -40 C) and ff_cold_high (1.32 V, -40 C),
with res_typ and cap_typ. The transient runs 30 ns with a 2 ps maximum step, and the
figures are taken over the last 32 LO periods.

| Run | Command |
|---|---|
| w20 | `python3 studies/lo_path.py` (each run writes its corners under build/lo_path) |
| w10 | `python3 studies/lo_path.py --set switch_w=10u --set switch_ng=5` |
| first_cut | `python3 studies/lo_path.py --set cml_pair_w=10u --set cml_pair_ng=5 --set cml_load_l=3.46u --set cml_tail_w=16u --set cml_tail_ng=8 --set tail_l=0.5u --set cml_reference_l=11.5u --set divider_top_l=19.2u --set divider_bottom_l=38.4u --set input_cap_w=10u --set input_res_l=19.2u --set gate_cap_w=20u --set gate_res_l=9.6u` |
| sizing | `python3 studies/lo_path.py --corner ss_cold_low --corner ff_cold_high --set split_n_w=30u --set split_n_ng=15 --set split_p_w=90u --set split_p_ng=45`, one run per row with the widths of that row and half the width in um as ng |
| cml_sizing | `python3 studies/lo_path.py --corner ss_cold_low --corner ff_cold_high --set cml_load_l=3.4u`, and the same with `--set cml_reference_l=4u` and with `--set cml_pair_w=40u --set cml_pair_ng=20` |
| fingers | `python3 studies/lo_path.py --set switch_ng=4 --set split_n_ng=6 --set split_p_ng=10` |
| dc | `ngspice -b ../../benches/lo_driver_dc.sp` in a folder under build/ with the kit's .spiceinit and PDK=ihp-sg13g2, at tt, on `cells/passive_mixer.spice` |
| step | the bench at tt run standalone with `.tran 0.5p 30n 0 1p` and `fourier 5.24g v(gp_split_inverter) v(gp_cml)` added |

Run `step` checks the runner's DFT and the time step. Its `fourier` gives 638.0 mV for
split_inverter and 380.4 mV for cml at tt, against 638 mV and 380 mV from run `w20`, and
its peak-to-peak swing (1136 mV) and mean current (1.906 mA) match run `w20` as well.

## After extraction

The conversion bench prints the swing that reaches the switch gates (`gate_swing_mv`,
the 5.24 GHz fundamental of the weaker side), so the delivered swing is measured on the
extracted netlist at every sign-off corner. The figures below come from the whole
`signoff run signoff/passive_mixer.toml` that `.ci/run` made on a clean clone of commit
863ee7c, read from each corner's post log.

| Corner | Gate swing, extracted (mV peak) | Gate swing, LO path bench (mV peak) | Conversion gain (dB) | Supply current (mA) |
|---|---|---|---|---|
| tt | 519 | 640 | -4.52 | 2.62 |
| ss_hot_low | 415 | 559 | -4.95 | 2.13 |
| ss_cold_low | 445 | 571 | -4.48 | 2.10 |
| ff_cold_high | 595 | 705 | -4.38 | 3.08 |

The wiring of the layout costs 16 to 26% of the swing (16% at ff_cold_high, 26% at
ss_hot_low) and adds 0.4 to 0.7 mA. The
driver outputs (OP, ON) still carry about 37 fF to the supplies, mostly from the gate
capacitors' bottom plates and the driver's own drain strips, so the swing falls below
0.5 V peak at both ss corners. A switch model should take these delivered figures, not
the bench's.
