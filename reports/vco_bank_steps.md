# Steps of the coarse bank

The bank's steps were run on the schematic with `python3 studies/vco_bank_steps.py --jobs 3` on commit 07e17a9, each point as the tuning bench runs it. A step is the frequency of the lower code over that of the higher, less one. The first step and the step into the top bit are the ones that a binary bank makes largest; the rule is at most 5%.

| Corner | VCTRL (V) | Codes | Frequencies (GHz) | Step |
|---|---|---|---|---|
| tt | 0 | 0 to 1 | 5.4749 to 5.3105 | 3.10% |
| tt | 0 | 7 to 8 | 4.4315 to 4.3032 | 2.98% |
| tt | 0.8 | 0 to 1 | 6.6520 to 6.4333 | 3.40% |
| tt | 0.8 | 7 to 8 | 5.2616 to 5.0898 | 3.38% |
| ss_hot_low | 0 | 0 to 1 | 5.1691 to 5.0463 | 2.43% |
| ss_hot_low | 0 | 7 to 8 | 4.3358 to 4.2228 | 2.68% |
| ss_hot_low | 0.8 | 0 to 1 | 6.2595 to 6.1050 | 2.53% |
| ss_hot_low | 0.8 | 7 to 8 | 5.1695 to 5.0145 | 3.09% |
| ss_cold_low | 0 | 0 to 1 | 5.0323 to 4.8949 | 2.81% |
| ss_cold_low | 0 | 7 to 8 | 4.1386 to 4.0246 | 2.83% |
| ss_cold_low | 0.8 | 0 to 1 | 6.0808 to 5.9028 | 3.02% |
| ss_cold_low | 0.8 | 7 to 8 | 4.9012 to 4.7482 | 3.22% |
| ff_cold_high | 0 | 0 to 1 | 5.7546 to 5.5631 | 3.44% |
| ff_cold_high | 0 | 7 to 8 | 4.5806 to 4.4439 | 3.08% |
| ff_cold_high | 0.8 | 0 to 1 | 7.1129 to 6.8500 | 3.84% |
| ff_cold_high | 0.8 | 7 to 8 | 5.4856 to 5.2946 | 3.61% |

The largest step is 3.84%.
