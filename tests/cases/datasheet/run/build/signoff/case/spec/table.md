| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 60 | 67.959 | dB | ss_hot | 67.959 | 69.542 | met |
| unity_gain_frequency | at least 20 | 22.755 | MHz | ss_hot | 22.755 | 27.305 | met |
| loop gain broken by a probe in unity-gain feedback | at least 60 | 65.551 | deg | tt | 65.551 | 65.555 | met |
| supply_current | at most 150 | 60.353 | uA | ss_hot | 46.266 | 60.353 | met |
| from EN rising to the output within 1% of its final value | at most 1000 | 276.81 | ns | ss_hot | 184.71 | 276.81 | met |
| input_offset | at least -6, at most 6 | 4.2254 | mV | tt, 3sigma of 8 samples | -3.8454 | 4.2254 | met |
| psrr_1mhz | at least 30 | 31.956 | dB | ss_hot | 31.956 | 32.019 | met (stretch) |
| input_noise_100khz | at most 40 | 48 | nV/rtHz | ss_hot | 34.641 | 48 | missed (stretch) |
| area | at most 20000 | 15311 | um2 | the bounding box of opamp | 15311 | 15311 | met (stretch) |
| Verilog-A model against the transistor-level AC result | at least -3, at most 3 | 0.0717 | dB | tt | 0.0717 | 0.0717 | met |
