# Delay cells of the ring VCO

Each candidate runs as an unloaded four-stage ring, with no bank, varactor or buffer, for 12 ns at a 1.5 ps step. The frequency comes from the rising zero crossings of the last stage's differential output over 20 periods after 1 ns, the current is the mean supply current over those periods, and the swing is half the peak-to-peak of one side.

The runs were made with `python3 studies/vco_cells.py --jobs 3 --design build/pass3/ring_vco.toml` on commit 840b344, 2026-12-25, with ngspice-45.

| Cell | Corner | Resistors | Frequency (GHz) | Current (mA) | Swing (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| inverter | tt | res_typ | 3.120 | 0.99 | 632 | 3.2 |
| inverter | ss_hot_low | res_typ | 1.989 | 0.55 | 568 | 4.3 |
| inverter | ss_cold_low | res_typ | 2.083 | 0.55 | 576 | 3.4 |
| inverter | ff_cold_high | res_typ | 4.628 | 1.71 | 693 | 3.2 |
| multipath | tt | res_typ | 4.505 | 1.95 | 593 | 4.9 |
| multipath | ss_hot_low | res_typ | 2.865 | 1.08 | 535 | 5.3 |
| multipath | ss_cold_low | res_typ | 2.968 | 1.08 | 539 | 4.8 |
| multipath | ff_cold_high | res_typ | 6.714 | 3.35 | 650 | 5.2 |
| cml | tt | res_typ | 9.634 | 10.67 | 382 | 1.6 |
| cml | tt | res_wcs | 9.137 | 10.13 | 388 | 1.7 |
| cml | tt | res_bcs | 10.204 | 11.28 | 375 | 1.6 |
| cml | ss_hot_low | res_typ | 8.958 | 7.29 | 250 | 1.7 |
| cml | ss_hot_low | res_wcs | 8.449 | 7.00 | 265 | 1.6 |
| cml | ss_hot_low | res_bcs | 9.550 | 7.61 | 231 | 2.0 |
| cml | ss_cold_low | res_typ | 8.673 | 7.87 | 316 | 1.7 |
| cml | ss_cold_low | res_wcs | 8.175 | 7.51 | 326 | 1.7 |
| cml | ss_cold_low | res_bcs | 9.246 | 8.25 | 304 | 1.7 |
| cml | ff_cold_high | res_typ | 10.453 | 13.90 | 458 | 1.8 |
| cml | ff_cold_high | res_wcs | 9.932 | 13.12 | 460 | 1.6 |
| cml | ff_cold_high | res_bcs | 11.045 | 14.78 | 454 | 1.8 |

Runs of the CML core at tt with capacitors added to every node calibrate the sizing model's delay factor and drain capacitance (`data/vco/unloaded_rings.csv`).

| Added per node (fF) | Frequency (GHz) |
|---|---|
| 0 | 9.634 |
| 5 | 8.950 |
| 10 | 8.354 |

- inverter: 1.989 to 4.628 GHz, a spread of 2.327
- multipath: 2.865 to 6.714 GHz, a spread of 2.344
- cml: 8.175 to 11.045 GHz, a spread of 1.351

## Choice

The CML cell is chosen. Unloaded, the inverter ring runs at 1.99 GHz and the multipath ring at 2.86 GHz at the slower ss corner, both under the band's 5.35 GHz before any bank, varactor or buffer is added, while the CML ring runs at 8.18 GHz there. Its frequency is set by its load resistance and node capacitance, so its spread over the corners is well under the inverter rings' and a four-bit bank can take it. The cost is current, because the tails run all the time, and a swing of a few hundred millivolts, which needs the output buffer to reach the mixer's LO port.

The whole block, loaded by the mixer as in the tuning bench, ran at both ends of its range, the first code at the top of VCTRL and the last code at its bottom, with a load of 1 um, varactors of 7 um and 1.74 um units. These runs calibrate the sizing model's share of the bank, varactor and buffer (`data/vco/loaded_rings.csv`). A point that gives no frequency is left out of that file.

| Corner | Code | VCTRL (V) | Frequency (GHz) | CPU (s) |
|---|---|---|---|---|
| tt | 0 | 0.8 | 6.758 | 10.4 |
| tt | 15 | 0 | 3.665 | 8.4 |
| ss_hot_low | 0 | 0.8 | 6.363 | 9.7 |
| ss_hot_low | 15 | 0 | 3.672 | 8.7 |
| ss_cold_low | 0 | 0.8 | 6.176 | 8.6 |
| ss_cold_low | 15 | 0 | no frequency | 9.7 |
| ff_cold_high | 0 | 0.8 | 7.236 | 9.2 |
| ff_cold_high | 15 | 0 | 3.770 | 13.0 |
