# L-match against the thesis

The L-match calculator (`lemur_quad.lmatch`, the method of the thesis on a 5 GHz WLAN passive mixer, section 4.1.3) is run on every row of the thesis's Tables 5 and 7 at 5.25 GHz. The tables are read from `data/thesis/`, which `studies/thesis_tables.py` extracts from the thesis's text. This report is written by `python3 studies/match_vs_thesis.py`. Nothing is simulated, so no corner applies.

The on-chip rows (Table 5) use the inductor that the thesis chose, with its series R and its reactance at 5.25 GHz from Table 4, and the calculator returns C for it. The co-package rows (Table 7) have a 50 ohm source and inductors of Q = 30 (section 4.2.2). There the calculator solves the least L that brings Re(Zin || ZL) to 50 ohm, and returns C at the thesis's L, which the thesis rounds to 0.1 nH, and at its own L. A row is reproduced within a bound when its C at the thesis's inductor and, on a co-package row, the solved L lie within that bound of the thesis's values.

| Bound | On-chip rows | Co-package rows | All rows |
|---|---|---|---|
| within 2% | 9 of 12 | 8 of 12 | 17 of 24 |
| within 5% | 12 of 12 | 11 of 12 | 23 of 24 |

Outside 2%: Table 5 at Lbond 0.635 nH (2.05%), Table 5 at Lbond 0.83 nH (2.01%), Table 5 at Lbond 1.025 nH (2.02%), Table 7 at Lbond 0.635 nH (2.71%, adjusted by hand in the thesis), Table 7 at Lbond 0.83 nH (17.19%, adjusted by hand in the thesis), Table 7 at Lbond 1.22 nH (2.72%, adjusted by hand in the thesis), Table 7 at Lbond 1.805 nH (2.73%, adjusted by hand in the thesis).

Outside 5%: Table 7 at Lbond 0.83 nH (17.19%, adjusted by hand in the thesis).

The thesis took Im(Zin || ZL) from a simulation with the chosen inductor in place, not from the series model of Table 4, so the on-chip C can differ a little from the calculator's.

## On-chip, Table 5

| Lbond (nH) | L, Table 4 (nH) | Re(Zin \|\| ZL) (ohm) | Rout (ohm) | C, thesis (fF) | C (fF) | C error |
|---|---|---|---|---|---|---|
| 0.05 | 2.5 | 44.4 | 49.3 | 317 | 314.1 | -0.91% |
| 0.1 | 2.5 | 44.1 | 49.7 | 312 | 308.7 | -1.07% |
| 0.245 | 2.5 | 44.0 | 51 | 298 | 294.7 | -1.10% |
| 0.44 | 2.5 | 44.1 | 52.8 | 280 | 278.3 | -0.62% |
| 0.635 | 3.1 | 60.3 | 54.7 | 186 | 182.2 | -2.05% |
| 0.83 | 3.1 | 59.2 | 56.7 | 178 | 174.4 | -2.01% |
| 1.025 | 3.1 | 59.5 | 58.9 | 171 | 167.5 | -2.02% |
| 1.22 | 3.1 | 60.3 | 61.1 | 163 | 161.5 | -0.94% |
| 1.415 | 3.1 | 56.2 | 63.5 | 153 | 151.3 | -1.09% |
| 1.61 | 3.1 | 67.1 | 66 | 142 | 141.0 | -0.71% |
| 1.805 | 3.1 | 66.9 | 68.6 | 143 | 141.8 | -0.82% |
| 2 | 3.1 | 67.0 | 71.4 | 139 | 137.9 | -0.82% |

Re(Zin || ZL) differs from Rout because the thesis's inductors come in fixed values, and the thesis accepts that mismatch.

## Co-package, Table 7

| Lbond (nH) | L, thesis (nH) | L (nH) | L error | C, thesis (fF) | C at the thesis's L (fF) | C error | C at own L (fF) | adjusted by hand in the thesis |
|---|---|---|---|---|---|---|---|---|
| 0.05 | 2.9 | 2.936 | +1.25% | 156 | 155.5 | -0.35% | 151.7 | no |
| 0.1 | 2.9 | 2.918 | +0.61% | 155 | 154.5 | -0.33% | 152.7 | no |
| 0.245 | 2.9 | 2.868 | -1.12% | 152 | 151.6 | -0.24% | 155.0 | no |
| 0.44 | 2.8 | 2.810 | +0.35% | 159 | 158.9 | -0.08% | 157.8 | C |
| 0.635 | 2.7 | 2.653 | -1.74% | 167 | 162.5 | -2.71% | 168.1 | C |
| 0.83 | 2.6 | 2.585 | -0.57% | 206 | 170.6 | -17.19% | 172.5 | L and C |
| 1.025 | 2.5 | 2.519 | +0.77% | 178 | 179.0 | +0.54% | 176.3 | C |
| 1.22 | 2.4 | 2.465 | +2.72% | 185 | 187.3 | +1.26% | 177.8 | L and C |
| 1.415 | 2.4 | 2.436 | +1.49% | 176 | 177.5 | +0.87% | 172.2 | C |
| 1.61 | 2.4 | 2.389 | -0.47% | 151 | 152.9 | +1.28% | 154.7 | C |
| 1.805 | 2 | 2.030 | +1.48% | 207 | 212.6 | +2.73% | 206.6 | C |
| 2 | 1.9 | 1.928 | +1.46% | 242 | 244.7 | +1.13% | 238.6 | C |

The thesis marks values adjusted by hand for a good match with an asterisk, because the mixer's Zin moved once the match was tuned.
