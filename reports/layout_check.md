# Layout check

The layout check (`lemur-quad check`, described in the README under Layout check) was run
on the tree of commit e3e02f6, on the GDS of `make gds`, the netlist of
`signoff run signoff/passive_mixer.toml --only pex` and the tt record of
`signoff sim signoff/passive_mixer.toml feedthrough --corner tt --samples 0 --out build/ft_tt`.
It found nothing and took 1.3 to 1.4 s of wall time in three runs.

## Mirror layout

| Part | Result |
|---|---|
| guard ring | no gap |
| mirror | no difference on any layer |
| window, RFP and RFN | Metal3 14.45 um, Metal4 8.67 um and 36 Via3 cuts each |
| window, GN and GP | Metal1 11.04 um, Metal2 10.96 um and 4 Via1 cuts each |
| capacitance | 54 net pairs against their images, none past its bound |
| nearest its bound | C(RFN, IFN) 6.5847 fF against C(RFP, IFN) 6.5327 fF, 0.0520 fF apart where 0.0658 fF is allowed |
| LO-side twins to IFP and IFN | GN and GP differ most, by 5.8 aF to IFN and 0.6 aF to IFP |
| summed LO-side injection | 0.11 uA |
| feedthrough that the injection implies | -93.5 dB |
| bench, last 20 periods of the 24 ns record | -102.6 dB |
| bench, settled after four extensions (`signoff sim`) | -103.5 dB |

The implied figure misses the bench by 9 dB. With the twin couplings matched within a
few aF, the ten currents cancel to 0.11 uA, and what the bench reads comes by a path that
the summed injection leaves out. The LO feedthrough paths report reads the same couplings
and the same -93.5 dB, and found that the bench without any LO-to-IF capacitor reads
-96.9 dB.
The check prints the implied figure and does not hold it, and
`test_real_layout_implies_the_bench_within_two_decibels` in `tests/test_layout_check.py`
stands as a strict expected failure.

## At the 18 um switches

The sizing on the mirror layout moved the switches to 18 um in 4 fingers. `lemur-quad
check` on the GDS of commit 42b8b23 with the extracted netlist and the tt record of the
whole `signoff run signoff/passive_mixer.toml -j 4` on commit d6665b0 (the same layout)
found nothing in 1.6 s.

| Part | Result |
|---|---|
| guard ring, mirror, window | no gap, no difference, the window's figures as above |
| capacitance | 54 net pairs against their images, none past its bound |
| nearest its bound | C(RFN, VSS) 4.9488 fF against C(RFP, VSS) 4.9833 fF, 0.0346 fF apart where 0.0500 fF is allowed |
| summed LO-side injection | 0.175 uA |
| feedthrough that the injection implies | -92.4 dB |
| bench, last 20 periods of the tt record | -90.0 dB |

The implied figure is 2.4 dB from the bench here, still outside the 2 dB of the test,
which stays a strict expected failure. The planted cases below were run at the 9.68 um
switches, and their places move with the sizes.

## Planted coupling

Design review R11 reads 3.76 fF from OP to IFP alone at -38.1 dB on the schematic. The
same capacitor was added to a copy of the extracted netlist of `signoff extract`, and the
feedthrough bench ran on it at tt through ngspice, as `tests/test_layout_check.py` does.
`lemur-quad check` on that copy and its record read the following.

| Figure | Value |
|---|---|
| finding | C(OP, IFP) 3.7600 fF against C(ON, IFP) 0.0000 fF, 3.7600 fF apart where 0.0500 fF is allowed |
| summed LO-side injection | 67 uA |
| feedthrough that the injection implies | -37.7 dB |
| bench, last 20 periods of the 24 ns record | -38.6 dB |

The two agree within 0.9 dB, inside the 2 dB that the test allows.

## Planted layout cases

Each case is a change to a flattened copy of the built GDS in `tests/test_mirror_check.py`.
The check prints one line for each.

| Case | The check prints |
|---|---|
| one extra jog, 0.2 by 1 um, on ON's Metal4 lane | mirror: Metal4: ON has no image on OP over 0.2 um2 in 1 piece, within (-41.88, -5.6) to (-41.68, -4.6) um |
| one of the 28 Via4 cuts of LON's route removed | mirror: Via4: LOP has no image on LON over 0.0361 um2 in 1 piece, within (-28.03, -61.935) to (-27.84, -61.745) um |
| RFN 1 um longer inside the window | window: RFP and RFN differ on Metal3: length 14.45 against 15.45 um, area 12.3432 against 13.4532 um2 |
| one Metal4 arm of the IFP tree moved by 5 nm | mirror: Metal4: IFP has no image on IFP over 0.018 um2 in 2 pieces, within (-9.62, 9.83) to (10.22, 11.63) um |
| the same arm moved by 1 nm | mirror: Metal4: IFP has no image on IFP over 0.0036 um2 in 2 pieces, within (-9.62, 9.83) to (10.22, 11.63) um |

The via case names LOP, whose cut lost its image, and LON, the net that lacks it. The
geometry carries no tolerance, so the 1 nm move, under the 5 nm grid, is found as the
5 nm one is.
