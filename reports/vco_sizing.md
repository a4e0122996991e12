# VCO sizing against the tuning bench

`lemur-quad size-vco` chose a load of 0.95 um, varactors of 6 um, a 1.74 um square unit capacitor in 4 bits and VCTRL from 0 to 0.8 V. Its model gives the frequency as 1 / (2 N a R C) with the delay stretched by the pair's overdrive over the swing. R comes from the rppd model card, C from the switch tables' Cgg of the next pair, the varactor at the common mode that the bias model gives, the bank with its off switches and the head of the output chain. The fit of its four constants (a = 0.352, stretch 1.343, parasitic share 0.691, load scale 0.938) misses the calibration runs of the cell report by 9.5% at most.

Each row below is a point that the tuning bench ran, with typical passives, beside the model. The bench points come from `signoff sim signoff/ring_vco.toml tuning --schematic -j 1 (design, netlist and bench of commit de376f2)`. Over every point the model misses by 9.0% at most (ss_hot_low), and over the points of the code that each corner chose by 9.0% (ss_hot_low). The calibration runs lie at the ends of the whole range, so the points of the chosen codes were not fitted.

| Corner | Code | VCTRL (V) | Bench (GHz) | Model (GHz) | Model error |
|---|---|---|---|---|---|
| tt | 0 | 0.0000 | 5.8980 | 5.7560 | -2.4% |
| tt | 0 | 0.8000 | 6.8811 | 6.5034 | -5.5% |
| tt | 15 | 0.8000 | 4.1607 | 4.1693 | +0.2% |
| tt | 8 | 0.8000 | 5.1273 | 5.0081 | -2.3% |
| tt | 4 | 0.8000 | 5.8905 | 5.6586 | -3.9% |
| tt | 6 | 0.8000 | 5.4871 | 5.3135 | -3.2% |
| tt | 7 | 0.8000 | 5.3108 | 5.1563 | -2.9% |
| tt | 6 | 0.0000 | 4.8265 | 4.8039 | -0.5% |
| tt | **5** | 0.0000 | 4.9859 | 4.9401 | -0.9% |
| tt | **5** | 0.8000 | 5.6907 | 5.4806 | -3.7% |
| tt | 4 | 0.0000 | 5.1415 | 5.0842 | -1.1% |
| tt | **5** | 0.2000 | 5.0744 | 4.9746 | -2.0% |
| tt | **5** | 0.4000 | 5.3168 | 5.0711 | -4.6% |
| tt | **5** | 0.6000 | 5.6095 | 5.4515 | -2.8% |
| tt | **5** | 0.3023 | 5.1771 | 5.0083 | -3.3% |
| tt | **5** | 0.2782 | 5.1487 | 4.9986 | -2.9% |
| tt | **5** | 0.3264 | 5.2080 | 5.0198 | -3.6% |
| tt | **5** | 0.3505 | 5.2414 | 5.0334 | -4.0% |
| tt | **5** | 0.3745 | 5.2770 | 5.0497 | -4.3% |
| tt | **5** | 0.3986 | 5.3146 | 5.0698 | -4.6% |
| tt | **5** | 0.3494 | 5.2400 | 5.0327 | -4.0% |
| ss_hot_low | 0 | 0.0000 | 5.5599 | 5.2730 | -5.2% |
| ss_hot_low | 0 | 0.8000 | 6.4484 | 5.9208 | -8.2% |
| ss_hot_low | 15 | 0.8000 | 4.0016 | 3.7316 | -6.7% |
| ss_hot_low | 8 | 0.8000 | 4.9004 | 4.5097 | -8.0% |
| ss_hot_low | **4** | 0.8000 | 5.5930 | 5.1198 | -8.5% |
| ss_hot_low | 6 | 0.8000 | 5.2310 | 4.7954 | -8.3% |
| ss_hot_low | 5 | 0.8000 | 5.4173 | 4.9523 | -8.6% |
| ss_hot_low | 5 | 0.0000 | 4.7531 | 4.4909 | -5.5% |
| ss_hot_low | **4** | 0.0000 | 4.8917 | 4.6282 | -5.4% |
| ss_hot_low | 3 | 0.0000 | 5.0567 | 4.7742 | -5.6% |
| ss_hot_low | 3 | 0.8000 | 5.8047 | 5.2990 | -8.7% |
| ss_hot_low | **4** | 0.2000 | 4.9556 | 4.6666 | -5.8% |
| ss_hot_low | **4** | 0.4000 | 5.1821 | 4.7649 | -8.1% |
| ss_hot_low | **4** | 0.6000 | 5.5347 | 5.0756 | -8.3% |
| ss_hot_low | **4** | 0.3817 | 5.1489 | 4.7499 | -7.7% |
| ss_hot_low | **4** | 0.4007 | 5.1833 | 4.7655 | -8.1% |
| ss_hot_low | **4** | 0.4196 | 5.2199 | 4.7834 | -8.4% |
| ss_hot_low | **4** | 0.4385 | 5.2580 | 4.8041 | -8.6% |
| ss_hot_low | **4** | 0.4574 | 5.2969 | 4.8278 | -8.9% |
| ss_hot_low | **4** | 0.4763 | 5.3359 | 4.8551 | -9.0% |
| ss_hot_low | **4** | 0.4296 | 5.2399 | 4.7940 | -8.5% |
| ss_cold_low | 0 | 0.0000 | 5.4779 | 5.6976 | +4.0% |
| ss_cold_low | 0 | 0.8000 | 6.3599 | 6.4298 | +1.1% |
| ss_cold_low | 15 | 0.8000 | 3.8847 | 4.1094 | +5.8% |
| ss_cold_low | 8 | 0.8000 | 4.7775 | 4.9416 | +3.4% |
| ss_cold_low | 4 | 0.8000 | 5.4755 | 5.5884 | +2.1% |
| ss_cold_low | 6 | 0.8000 | 5.1082 | 5.2451 | +2.7% |
| ss_cold_low | 5 | 0.8000 | 5.2946 | 5.4113 | +2.2% |
| ss_cold_low | 4 | 0.0000 | 4.7894 | 5.0269 | +5.0% |
| ss_cold_low | **3** | 0.0000 | 4.9555 | 5.1793 | +4.5% |
| ss_cold_low | **3** | 0.8000 | 5.6884 | 5.7774 | +1.6% |
| ss_cold_low | 2 | 0.0000 | 5.1149 | 5.3412 | +4.4% |
| ss_cold_low | 2 | 0.8000 | 5.8923 | 5.9796 | +1.5% |
| ss_cold_low | **3** | 0.4000 | 5.4614 | 5.5389 | +1.4% |
| ss_cold_low | **3** | 0.2000 | 5.0810 | 5.2314 | +3.0% |
| ss_cold_low | **3** | 0.6000 | 5.6781 | 5.7774 | +1.7% |
| ss_cold_low | **3** | 0.2626 | 5.1739 | 5.2684 | +1.8% |
| ss_cold_low | **3** | 0.2468 | 5.1475 | 5.2570 | +2.1% |
| ss_cold_low | **3** | 0.2784 | 5.2023 | 5.2817 | +1.5% |
| ss_cold_low | **3** | 0.2941 | 5.2325 | 5.2976 | +1.2% |
| ss_cold_low | **3** | 0.3099 | 5.2643 | 5.3166 | +1.0% |
| ss_cold_low | **3** | 0.3257 | 5.2976 | 5.3400 | +0.8% |
| ss_cold_low | **3** | 0.2979 | 5.2399 | 5.3018 | +1.2% |
| ff_cold_high | 0 | 0.0000 | 6.2507 | 6.0015 | -4.0% |
| ff_cold_high | 0 | 0.8000 | 7.3478 | 6.8017 | -7.4% |
| ff_cold_high | 15 | 0.8000 | 4.3886 | 4.4300 | +0.9% |
| ff_cold_high | 8 | 0.8000 | 5.4292 | 5.2910 | -2.5% |
| ff_cold_high | 12 | 0.8000 | 4.7822 | 4.7621 | -0.4% |
| ff_cold_high | 10 | 0.8000 | 5.0876 | 5.0127 | -1.5% |
| ff_cold_high | 9 | 0.8000 | 5.2592 | 5.1481 | -2.1% |
| ff_cold_high | 8 | 0.0000 | 4.7861 | 4.7938 | +0.2% |
| ff_cold_high | **7** | 0.0000 | 4.9406 | 4.9175 | -0.5% |
| ff_cold_high | **7** | 0.8000 | 5.6261 | 5.4421 | -3.3% |
| ff_cold_high | 6 | 0.0000 | 5.0912 | 5.0477 | -0.9% |
| ff_cold_high | 6 | 0.8000 | 5.8186 | 5.6021 | -3.7% |
| ff_cold_high | **7** | 0.2000 | 5.0474 | 4.9496 | -1.9% |
| ff_cold_high | **7** | 0.4000 | 5.2662 | 5.0593 | -3.9% |
| ff_cold_high | **7** | 0.6000 | 5.5242 | 5.4421 | -1.5% |
| ff_cold_high | **7** | 0.3362 | 5.1843 | 5.0027 | -3.5% |
| ff_cold_high | **7** | 0.3104 | 5.1542 | 4.9881 | -3.2% |
| ff_cold_high | **7** | 0.3619 | 5.2162 | 5.0209 | -3.7% |
| ff_cold_high | **7** | 0.3877 | 5.2497 | 5.0451 | -3.9% |
| ff_cold_high | **7** | 0.4135 | 5.2845 | 5.0774 | -3.9% |
| ff_cold_high | **7** | 0.4392 | 5.3202 | 5.1218 | -3.7% |
| ff_cold_high | **7** | 0.3802 | 5.2398 | 5.0374 | -3.9% |

The chosen code of each corner is in bold.
