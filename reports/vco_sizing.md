# VCO sizing against the tuning bench

`lemur-quad size-vco` chose a load of 1 um, varactors of 8 um, a 1.74 um square unit capacitor in 4 bits and VCTRL from 0 to 0.8 V. Its model gives the frequency as 1 / (2 N a R C) with the delay stretched by the pair's overdrive over the swing. R comes from the rppd model card, C from the switch tables' Cgg of the next pair, the varactor at the common mode that the bias model gives, the bank with its off switches and the buffer's input. The fit of its four constants (a = 0.341, stretch 1.219, parasitic share 0.830, load scale 0.900) misses the calibration runs of the cell report by 9.8% at most.

Each row below is a point that the tuning bench ran, with typical passives, beside the model. The bench points come from `signoff sim signoff/ring_vco.toml tuning --schematic -j 3 (commit 323a78d)`. Over every point the model misses by 10.7% at most (ss_cold_low), and over the points of the code that each corner chose by 10.1% (ss_cold_low). The calibration runs lie at the ends of the whole range, so the points of the chosen codes were not fitted.

| Corner | Code | VCTRL (V) | Bench (GHz) | Model (GHz) | Model error |
|---|---|---|---|---|---|
| tt | 0 | 0.0000 | 5.4749 | 5.5670 | +1.7% |
| tt | 0 | 0.8000 | 6.6520 | 6.4443 | -3.1% |
| tt | 15 | 0.8000 | 4.1185 | 4.1352 | +0.4% |
| tt | 8 | 0.8000 | 5.0898 | 4.9655 | -2.4% |
| tt | **4** | 0.8000 | 5.8032 | 5.6091 | -3.3% |
| tt | 6 | 0.8000 | 5.4312 | 5.2677 | -3.0% |
| tt | 7 | 0.8000 | 5.2616 | 5.1121 | -2.8% |
| tt | 6 | 0.0000 | 4.5595 | 4.6666 | +2.3% |
| tt | 5 | 0.0000 | 4.6997 | 4.7959 | +2.0% |
| tt | 5 | 0.8000 | 5.6182 | 5.4330 | -3.3% |
| tt | **4** | 0.0000 | 4.8392 | 4.9325 | +1.9% |
| tt | **4** | 0.2000 | 4.9495 | 4.9758 | +0.5% |
| tt | **4** | 0.4000 | 5.2720 | 5.1003 | -3.3% |
| tt | **4** | 0.6000 | 5.6840 | 5.5813 | -1.8% |
| tt | **4** | 0.3352 | 5.1398 | 5.0396 | -1.9% |
| tt | **4** | 0.3523 | 5.1724 | 5.0526 | -2.3% |
| tt | **4** | 0.3695 | 5.2068 | 5.0676 | -2.7% |
| tt | **4** | 0.3866 | 5.2428 | 5.0847 | -3.0% |
| tt | **4** | 0.4037 | 5.2801 | 5.1049 | -3.3% |
| tt | **4** | 0.4208 | 5.3185 | 5.1287 | -3.6% |
| tt | **4** | 0.3852 | 5.2399 | 5.0833 | -3.0% |
| ss_hot_low | 0 | 0.0000 | 5.1691 | 5.1609 | -0.2% |
| ss_hot_low | 0 | 0.8000 | 6.2595 | 5.9308 | -5.3% |
| ss_hot_low | 15 | 0.8000 | 4.1412 | 3.7404 | -9.7% |
| ss_hot_low | 8 | 0.8000 | 5.0145 | 4.5193 | -9.9% |
| ss_hot_low | 4 | 0.8000 | 5.6134 | 5.1298 | -8.6% |
| ss_hot_low | 6 | 0.8000 | 5.3094 | 4.8052 | -9.5% |
| ss_hot_low | 5 | 0.8000 | 5.4672 | 4.9622 | -9.2% |
| ss_hot_low | 5 | 0.0000 | 4.5592 | 4.4116 | -3.2% |
| ss_hot_low | 4 | 0.0000 | 4.6708 | 4.5435 | -2.7% |
| ss_hot_low | **3** | 0.0000 | 4.7974 | 4.6836 | -2.4% |
| ss_hot_low | **3** | 0.8000 | 5.7827 | 5.3090 | -8.2% |
| ss_hot_low | **3** | 0.2000 | 4.8793 | 4.7323 | -3.0% |
| ss_hot_low | **3** | 0.4000 | 5.1767 | 4.8599 | -6.1% |
| ss_hot_low | **3** | 0.6000 | 5.6975 | 5.2609 | -7.7% |
| ss_hot_low | **3** | 0.3884 | 5.1471 | 4.8471 | -5.8% |
| ss_hot_low | **3** | 0.4014 | 5.1803 | 4.8616 | -6.2% |
| ss_hot_low | **3** | 0.4144 | 5.2154 | 4.8775 | -6.5% |
| ss_hot_low | **3** | 0.4275 | 5.2521 | 4.8951 | -6.8% |
| ss_hot_low | **3** | 0.4405 | 5.2900 | 4.9146 | -7.1% |
| ss_hot_low | **3** | 0.4535 | 5.3289 | 4.9361 | -7.4% |
| ss_hot_low | **3** | 0.4232 | 5.2398 | 4.8892 | -6.7% |
| ss_cold_low | 0 | 0.0000 | 5.0323 | 5.5721 | +10.7% |
| ss_cold_low | 0 | 0.8000 | 6.0808 | 6.4357 | +5.8% |
| ss_cold_low | 15 | 0.8000 | 3.8838 | 4.1196 | +6.1% |
| ss_cold_low | 8 | 0.8000 | 4.7482 | 4.9511 | +4.3% |
| ss_cold_low | 4 | 0.8000 | 5.3689 | 5.5966 | +4.2% |
| ss_cold_low | 6 | 0.8000 | 5.0481 | 5.2541 | +4.1% |
| ss_cold_low | 5 | 0.8000 | 5.2111 | 5.4200 | +4.0% |
| ss_cold_low | 4 | 0.0000 | 4.4919 | 4.9319 | +9.8% |
| ss_cold_low | 3 | 0.0000 | 4.6246 | 5.0777 | +9.8% |
| ss_cold_low | 3 | 0.8000 | 5.5466 | 5.7852 | +4.3% |
| ss_cold_low | **2** | 0.0000 | 4.7532 | 5.2325 | +10.1% |
| ss_cold_low | **2** | 0.8000 | 5.7154 | 5.9869 | +4.8% |
| ss_cold_low | **2** | 0.2000 | 4.9025 | 5.3053 | +8.2% |
| ss_cold_low | **2** | 0.4000 | 5.3904 | 5.7798 | +7.2% |
| ss_cold_low | **2** | 0.6000 | 5.6995 | 5.9869 | +5.0% |
| ss_cold_low | **2** | 0.3097 | 5.1309 | 5.4376 | +6.0% |
| ss_cold_low | **2** | 0.3220 | 5.1642 | 5.4667 | +5.9% |
| ss_cold_low | **2** | 0.3343 | 5.1986 | 5.5010 | +5.8% |
| ss_cold_low | **2** | 0.3466 | 5.2339 | 5.5410 | +5.9% |
| ss_cold_low | **2** | 0.3589 | 5.2697 | 5.5875 | +6.0% |
| ss_cold_low | **2** | 0.3711 | 5.3060 | 5.6407 | +6.3% |
| ss_cold_low | **2** | 0.3527 | 5.2517 | 5.5636 | +5.9% |
| ss_cold_low | **2** | 0.3487 | 5.2400 | 5.5481 | +5.9% |
| ff_cold_high | 0 | 0.0000 | 5.7546 | 5.7847 | +0.5% |
| ff_cold_high | 0 | 0.8000 | 7.1129 | 6.7170 | -5.6% |
| ff_cold_high | 15 | 0.8000 | 4.2376 | 4.3795 | +3.3% |
| ff_cold_high | 8 | 0.8000 | 5.2946 | 5.2287 | -1.2% |
| ff_cold_high | 4 | 0.8000 | 6.1105 | 5.8801 | -3.8% |
| ff_cold_high | **6** | 0.8000 | 5.6805 | 5.5353 | -2.6% |
| ff_cold_high | 7 | 0.8000 | 5.4856 | 5.3776 | -2.0% |
| ff_cold_high | 7 | 0.0000 | 4.5806 | 4.7630 | +4.0% |
| ff_cold_high | **6** | 0.0000 | 4.7210 | 4.8863 | +3.5% |
| ff_cold_high | 5 | 0.0000 | 4.8742 | 5.0162 | +2.9% |
| ff_cold_high | 5 | 0.8000 | 5.8942 | 5.7025 | -3.3% |
| ff_cold_high | **6** | 0.2000 | 4.8487 | 4.9294 | +1.7% |
| ff_cold_high | **6** | 0.4000 | 5.1435 | 5.0951 | -0.9% |
| ff_cold_high | **6** | 0.6000 | 5.5141 | 5.5353 | +0.4% |
| ff_cold_high | **6** | 0.4139 | 5.1699 | 5.1259 | -0.9% |
| ff_cold_high | **6** | 0.4302 | 5.2013 | 5.1685 | -0.6% |
| ff_cold_high | **6** | 0.4464 | 5.2331 | 5.2202 | -0.2% |
| ff_cold_high | **6** | 0.4627 | 5.2652 | 5.2793 | +0.3% |
| ff_cold_high | **6** | 0.4789 | 5.2974 | 5.3419 | +0.8% |
| ff_cold_high | **6** | 0.4952 | 5.3293 | 5.4020 | +1.4% |
| ff_cold_high | **6** | 0.4499 | 5.2400 | 5.2320 | -0.2% |

The chosen code of each corner is in bold.
