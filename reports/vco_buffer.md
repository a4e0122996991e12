# Output chain of the ring VCO

The ring's last stage drives the output chain, and the chain drives one whole mixer at LOP and LON. Each candidate chain below ran through the tuning bench at the four sign-off corners, so its figures come from the code and VCTRL that the bench chose for 5.24 GHz, and one more run at that point saved the amplitude at each node of the chain. The chain has a supply pin of its own (VDDLO), so the ring's and the chain's currents are read apart.

| Candidate | Chain |
|---|---|
| baseline | one split-gate inverter per side on the last stage, as signed off on 1da96f0 |
| longer ring load | the baseline with ring loads of 1.2 um |
| cml stage | a CML stage on the last stage ahead of a larger split-gate inverter |
| cml stage, longer ring load | the CML stage and larger inverter with ring loads of 1.2 um, the bank as in the baseline |
| committed | the committed design, a CML stage ahead of the larger inverter with the sizes of its design file and the ring load, varactor and bank that size-vco wrote for them |

## Results

| Candidate | Corner | Code | Covers the band | Range (GHz) | Points in band | Tuning-gain deviation (%) | LO amplitude (mV) | LO frequency (GHz) | Ring (mA) | Chain (mA) | VCO (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | tt | 4 | yes | 4.839 to 5.803 | 6 | 5.7 | 355 | 5.240 | 10.37 | 4.14 | 14.51 |
| baseline | ss_hot_low | 3 | yes | 4.797 to 5.783 | 7 | 9.1 | 164 | 5.240 | 7.01 | 2.92 | 9.93 |
| baseline | ss_cold_low | 2 | yes | 4.753 to 5.715 | 6 | 3.0 | 247 | 5.240 | 7.50 | 2.69 | 10.20 |
| baseline | ff_cold_high | 6 | yes | 4.721 to 5.681 | 7 | 2.9 | 522 | 5.240 | 13.56 | 5.33 | 18.88 |
| longer ring load | tt | 1 | yes | 4.741 to 5.773 | 7 | 3.7 | 385 | 5.240 | 9.69 | 4.09 | 13.78 |
| longer ring load | ss_hot_low | 0 | yes | 4.625 to 5.578 | 6 | 4.6 | 209 | 5.240 | 6.78 | 2.90 | 9.68 |
| longer ring load | ss_cold_low | 0 | yes | 4.440 to 5.369 | 6 | 52.4 | 276 | 5.241 | 7.10 | 2.66 | 9.77 |
| longer ring load | ff_cold_high | 3 | no | 4.785 to 5.329 | 1 | none | 527 | 5.212 | 12.18 | 5.25 | 17.44 |
| cml stage | tt | 5 | yes | 4.820 to 5.791 | 7 | 8.1 | 555 | 5.240 | 10.49 | 9.26 | 19.75 |
| cml stage | ss_hot_low | 4 | yes | 4.789 to 5.799 | 7 | 8.6 | 313 | 5.240 | 7.08 | 7.33 | 14.40 |
| cml stage | ss_cold_low | 3 | yes | 4.769 to 5.772 | 6 | 5.6 | 410 | 5.240 | 7.61 | 6.43 | 14.04 |
| cml stage | ff_cold_high | 7 | yes | 4.748 to 5.674 | 7 | 3.9 | 682 | 5.240 | 13.79 | 11.27 | 25.06 |
| cml stage, longer ring load | tt | 2 | yes | 4.739 to 5.768 | 7 | 5.1 | 557 | 5.240 | 9.87 | 8.93 | 18.80 |
| cml stage, longer ring load | ss_hot_low | 0 | yes | 4.749 to 5.780 | 7 | 5.8 | 356 | 5.240 | 6.88 | 6.97 | 13.85 |
| cml stage, longer ring load | ss_cold_low | 0 | yes | 4.616 to 5.626 | 6 | 2.2 | 406 | 5.240 | 7.30 | 6.18 | 13.48 |
| cml stage, longer ring load | ff_cold_high | 4 | yes | 4.711 to 5.716 | 7 | 3.5 | 681 | 5.240 | 12.70 | 10.94 | 23.65 |
| committed | tt | 5 | yes | 4.986 to 5.691 | 7 | 15.5 | 558 | 5.240 | 10.68 | 9.85 | 20.52 |
| committed | ss_hot_low | 4 | yes | 4.892 to 5.593 | 7 | 8.5 | 328 | 5.240 | 7.18 | 7.98 | 15.16 |
| committed | ss_cold_low | 3 | yes | 4.956 to 5.688 | 6 | 12.1 | 441 | 5.240 | 7.72 | 6.94 | 14.66 |
| committed | ff_cold_high | 7 | yes | 4.941 to 5.626 | 7 | 9.4 | 684 | 5.240 | 14.06 | 11.79 | 25.85 |

Where no code covers the band, the figures come from the code nearest to it, and an LO amplitude of none means that no two points bracket 5.24 GHz or that the ring gives no frequency there. The search's notes are in each run's figures file.

## Where the amplitude goes

Fundamental amplitude per side at each node of the chain, in mV, at the LO point of each corner. The ring node is the third stage's output, and the last stage is the fourth, which drives the chain.

| Candidate | Corner | ring node | last stage | cml output | inverter nmos gate | inverter pmos gate | LOP |
|---|---|---|---|---|---|---|---|
| baseline | tt | 360 | 232 | none | 181 | 142 | 355 |
| baseline | ss_hot_low | 196 | 132 | none | 105 | 82 | 164 |
| baseline | ss_cold_low | 276 | 182 | none | 143 | 112 | 247 |
| baseline | ff_cold_high | 445 | 292 | none | 222 | 169 | 522 |
| longer ring load | tt | 393 | 253 | none | 198 | 155 | 385 |
| longer ring load | ss_hot_low | 275 | 171 | none | 136 | 107 | 209 |
| longer ring load | ss_cold_low | 307 | 207 | none | 163 | 128 | 276 |
| longer ring load | ff_cold_high | 422 | 296 | none | 225 | 172 | 527 |
| cml stage | tt | 355 | 282 | 270 | 243 | 213 | 555 |
| cml stage | ss_hot_low | 203 | 163 | 165 | 150 | 134 | 313 |
| cml stage | ss_cold_low | 274 | 221 | 210 | 190 | 170 | 410 |
| cml stage | ff_cold_high | 441 | 357 | 325 | 288 | 247 | 682 |
| cml stage, longer ring load | tt | 392 | 313 | 272 | 244 | 214 | 557 |
| cml stage, longer ring load | ss_hot_low | 280 | 217 | 193 | 176 | 157 | 356 |
| cml stage, longer ring load | ss_cold_low | 320 | 262 | 205 | 186 | 165 | 406 |
| cml stage, longer ring load | ff_cold_high | 462 | 377 | 326 | 290 | 247 | 681 |
| committed | tt | 363 | 269 | 277 | 249 | 219 | 558 |
| committed | ss_hot_low | 203 | 153 | 175 | 159 | 142 | 328 |
| committed | ss_cold_low | 278 | 207 | 238 | 216 | 192 | 441 |
| committed | ff_cold_high | 453 | 344 | 329 | 292 | 250 | 684 |

## Choice

The committed chain is a CML stage of 40 um with a 320 um tail ahead of the larger inverter, with bank switches of 1 um, the ring load of 0.95 um and the bank that size-vco sized for it. The CML stage with ring loads of 1.2 um gives more amplitude, but it reaches the band at the ss corners only with code 0 of the bank, so its fastest end has nothing left for the slow points of the 27-point grid. size-vco takes the load of the largest loop gain whose bank still covers the band at every point of the grid with its resistor and capacitor corners, and with this chain that is 0.95 um.

The longer ring load alone leaves the one inverter at 209 mV at ss_hot_low, and no code covers the band at ff_cold_high.

## Current

| Corner | LO amplitude, baseline (mV) | LO amplitude, committed (mV) | VCO, baseline (mA) | VCO, committed (mA) | Added (mA) |
|---|---|---|---|---|---|
| tt | 355 | 558 | 14.51 | 20.52 | 6.01 |
| ss_hot_low | 164 | 328 | 9.93 | 15.16 | 5.23 |
| ss_cold_low | 247 | 441 | 10.20 | 14.66 | 4.46 |
| ff_cold_high | 522 | 684 | 18.88 | 25.85 | 6.97 |

The committed chain's least amplitude is 328 mV at ss_hot_low. At ff_cold_high it gives 684 mV, 2.1 times as much, for 25.9 mA, because the ring's tails and the CML stage's tail mirror a resistor-fed reference whose current rises with the supply and falls with temperature. A bias that held the ring's swing over supply and temperature, such as a replica of one stage with a loop that sets the tails, would keep every corner near the least amplitude and give back that surplus current at tt and ff_cold_high. Such a bias was not built or run here.

## Least amplitude

| Candidate | Least LO amplitude (mV) | Corner |
|---|---|---|
| baseline | 164 | ss_hot_low |
| longer ring load | 209 | ss_hot_low |
| cml stage | 313 | ss_hot_low |
| cml stage, longer ring load | 356 | ss_hot_low |
| committed | 328 | ss_hot_low |

The runs were made with `python3 studies/vco_buffer.py --jobs 2` and ngspice-45. `baseline`, `longer ring load`, `cml stage` and `cml stage, longer ring load` ran on commit 839805a. `committed` ran on commit de376f2.
