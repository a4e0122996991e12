# Step of the tuning bench

One tuning point (tt, code 4, VCTRL 0.385205 V) ran at three maximum steps with `python3 studies/vco_step.py --corner tt --code 4 --vctrl 0.385205 --jobs 3` on commit 0e99586. The errors are against the finest step. The bench runs at 1 ps.

| Step (ps) | Frequency (GHz) | Error (ppm) | LO amplitude (mV) | Error (mV) | CPU (s) |
|---|---|---|---|---|---|
| 0.5 | 5.24029 | +0 | 355.2 | +0.0 | 25.4 |
| 1 | 5.23995 | -65 | 355.2 | +0.0 | 11.7 |
| 2 | 5.23858 | -325 | 355.3 | +0.0 | 7.9 |
