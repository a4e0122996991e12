# Delay cells of the ring VCO

Each candidate runs as an unloaded four-stage ring, with no bank, varactor or buffer, for 12 ns at a 1.5 ps step. The frequency comes from the rising zero crossings of the last stage's differential output over 20 periods after 1 ns, the current is the mean supply current over those periods, and the swing is half the peak-to-peak of one side.

The runs were made with `python3 studies/vco_cells.py --jobs 2` on commit 839805a with the changes of the commit that adds these rows (the CML chain, its design and the chain column), 2026-12-25, with ngspice-45.

| Cell | Corner | Resistors | Frequency (GHz) | Current (mA) | Swing (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| inverter | tt | res_typ | 3.120 | 0.99 | 632 | 2.6 |
| inverter | ss_hot_low | res_typ | 1.989 | 0.55 | 568 | 2.4 |
| inverter | ss_cold_low | res_typ | 2.083 | 0.55 | 576 | 2.4 |
| inverter | ff_cold_high | res_typ | 4.628 | 1.71 | 693 | 2.6 |
| multipath | tt | res_typ | 4.505 | 1.95 | 593 | 3.9 |
| multipath | ss_hot_low | res_typ | 2.865 | 1.08 | 535 | 3.7 |
| multipath | ss_cold_low | res_typ | 2.968 | 1.08 | 539 | 3.4 |
| multipath | ff_cold_high | res_typ | 6.714 | 3.35 | 650 | 3.9 |
| cml | tt | res_typ | 9.898 | 10.85 | 376 | 1.3 |
| cml | tt | res_wcs | 9.392 | 10.30 | 381 | 1.4 |
| cml | tt | res_bcs | 10.478 | 11.46 | 368 | 1.3 |
| cml | ss_hot_low | res_typ | 9.235 | 7.36 | 237 | 1.4 |
| cml | ss_hot_low | res_wcs | 8.714 | 7.07 | 254 | 1.3 |
| cml | ss_hot_low | res_bcs | 9.841 | 7.67 | 217 | 1.3 |
| cml | ss_cold_low | res_typ | 8.952 | 7.97 | 306 | 1.3 |
| cml | ss_cold_low | res_wcs | 8.445 | 7.62 | 317 | 1.3 |
| cml | ss_cold_low | res_bcs | 9.535 | 8.36 | 294 | 1.3 |
| cml | ff_cold_high | res_typ | 10.725 | 14.19 | 453 | 1.3 |
| cml | ff_cold_high | res_wcs | 10.197 | 13.40 | 456 | 1.2 |
| cml | ff_cold_high | res_bcs | 11.323 | 15.08 | 449 | 1.3 |

Runs of the CML core at tt with capacitors added to every node calibrate the sizing model's delay factor and drain capacitance (`data/vco/unloaded_rings.csv`).

| Added per node (fF) | Frequency (GHz) |
|---|---|
| 0 | 9.898 |
| 5 | 9.201 |
| 10 | 8.593 |

- inverter: 1.989 to 4.628 GHz, a spread of 2.327
- multipath: 2.865 to 6.714 GHz, a spread of 2.344
- cml: 8.445 to 11.323 GHz, a spread of 1.341

## Choice

The CML cell is chosen. Unloaded, the inverter ring runs at 1.99 GHz and the multipath ring at 2.86 GHz at the slower ss corner, both under the band's 5.35 GHz before any bank, varactor or buffer is added, while the CML ring runs at 8.45 GHz there. Its frequency is set by its load resistance and node capacitance, so its spread over the corners is well under the inverter rings' and a four-bit bank can take it. The cost is current, because the tails run all the time, and a swing of a few hundred millivolts, which needs the output buffer to reach the mixer's LO port.

The whole block, loaded by the mixer as in the tuning bench, ran at both ends of its range, the first code at the top of VCTRL and the last code at its bottom, with a load of 0.95 um, varactors of 7 um and 1.74 um units. These runs calibrate the sizing model's share of the bank, varactor and buffer (`data/vco/loaded_rings.csv`). A point that gives no frequency is left out of that file.

| Corner | Code | VCTRL (V) | Frequency (GHz) | CPU (s) |
|---|---|---|---|---|
| tt | 0 | 0.8 | 6.770 | 6.1 |
| tt | 15 | 0 | 3.665 | 5.8 |
| ss_hot_low | 0 | 0.8 | 6.345 | 6.2 |
| ss_hot_low | 15 | 0 | 3.529 | 6.5 |
| ss_cold_low | 0 | 0.8 | 6.261 | 6.5 |
| ss_cold_low | 15 | 0 | 3.427 | 6.4 |
| ff_cold_high | 0 | 0.8 | 7.223 | 6.9 |
| ff_cold_high | 15 | 0 | 3.850 | 6.7 |
