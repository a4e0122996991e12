# LO amplitude attempts

The output buffer is a split-gate inverter per side, AC-coupled to the last stage of the ring, into one copy of the mixer's LO port. Each attempt below changes the design file and runs one tuning point, at the code and VCTRL where the tuning bench found 5.24 GHz at that corner, so its frequency moves a little with the change. The bench points come from `signoff sim signoff/ring_vco.toml tuning --schematic -j 3 (commit 323a78d)`, and the attempts from `python3 studies/vco_lo_attempts.py` on them.

| Attempt | Corner | Code | VCTRL (V) | Frequency (GHz) | LO amplitude (mV) | Supply current (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| as sized | tt | 4 | 0.3852 | 5.240 | 355 | 16.5 | 10.1 |
| as sized | ss_hot_low | 3 | 0.4232 | 5.240 | 164 | 11.6 | 9.3 |
| as sized | ss_cold_low | 2 | 0.3487 | 5.240 | 247 | 11.8 | 11.3 |
| buffer bias doubled | tt | 4 | 0.3852 | 5.170 | 363 | 17.7 | 13.3 |
| buffer bias doubled | ss_hot_low | 3 | 0.4232 | 5.201 | 167 | 12.6 | 9.6 |
| buffer bias doubled | ss_cold_low | 2 | 0.3487 | 5.185 | 254 | 12.5 | 9.4 |
| the mixer's own buffer sizes | tt | 4 | 0.3852 | 5.091 | 410 | 17.1 | 9.7 |
| the mixer's own buffer sizes | ss_hot_low | 3 | 0.4232 | 5.057 | 145 | 12.6 | 9.6 |
| the mixer's own buffer sizes | ss_cold_low | 2 | 0.3487 | 5.089 | 279 | 12.1 | 9.1 |
| ring tails 1.5 times wider | tt | 4 | 0.3852 | gives no frequency (0 whole periods after 2 ns, 20 needed) | | | 7.6 |
| ring tails 1.5 times wider | ss_hot_low | 3 | 0.4232 | 5.366 | 213 | 12.7 | 8.7 |
| ring tails 1.5 times wider | ss_cold_low | 2 | 0.3487 | gives no frequency (0 whole periods after 2 ns, 20 needed) | | | 7.0 |
