| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 MHz | at least -3 | -0.91 | dB | ss_hot | -0.91 | -0.62 | met |
| Noise at 10 MHz | at most 8 | 8.2 | nV/rtHz | ff_hot | 6.4 | 8.2 | missed |
| Power at 1.8 V | at most 22 | 21.5 | mW | tt | 21.5 | 21.5 | met |
| IM3 under mismatch | at most -34 | -36.1 | dBc | tt, worst of 8 samples | -36.1 | -36.1 | met |
| Model against transistors | at most 3 |  | dB |  |  |  | not measured |
| Output offset | no limit | -7.25 | mV | tt, 3sigma of 30 samples | -7.25 | 7.85 | measured (stretch) |
| Passband ripple | at most 0.5 | 1.5 | dB | ss_cold_rlow | 0.26 | 1.5 | missed (stretch) |
