<!-- written by godwit search --kit sg13g2 --seed 2 (count 6000) -->
# Search of the free choices on SG13G2

`godwit search --kit sg13g2 --seed 2 (count 6000)` searched the free choices of `specs/sg13g2.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 2. It made 6000 evaluations on 6 worker(s) in 555 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The best point misses 46 of its 462 checks (summed shortfall 99.425 scales), every one of them listed below.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 2.57e-05 | 1e-05 to 6e-05 |
| crossover | 2.431e+06 | 1e+06 to 2.5e+06 |
| divider.units | 7 | 6 to 12 |
| divider.units_in | 4 | 1 to 5 |
| pass.l | 0.16 | among 0.13, 0.16, 0.2 |
| bias.leg_l | 0.5 | among 0.5, 1, 2, 4, 8 |
| bias.vbp2_l | 0.7 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.7 | among 0.35, 0.5, 0.7, 1, 1.4, 2 |
| ota.input.gm_id | 21.2 | 8 to 24 |
| ota.mirror.l | 0.7 | among 0.25, 0.35, 0.5, 0.7, 1, 2 |
| ota.mirror.gm_id | 9.423 | 8 to 24 |
| ota.mirror_cascode.l | 4 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 22.96 | 8 to 24 |
| ota.fold_cascode.l | 1 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 21.98 | 8 to 24 |
| ota.load_cascode.l | 1 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 22.62 | 8 to 24 |
| ota.load.l | 1 | among 0.25, 0.35, 0.5, 1, 2 |
| ota.load.gm_id | 20.52 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 65.9 | 46.5 |  | 103.4 |
| tt | 5 | 88.9 | 46.3 |  | 103.4 |
| tt | 20 | 95.5 | 46.0 | 48.6 | 103.4 |
| slow_hot | 1 | 68.8 | 45.2 |  | 132.8 |
| slow_hot | 5 | 93.4 | 44.9 |  | 132.8 |
| slow_hot | 20 | 100.1 | 43.9 | 56.1 | 132.8 |
| fast_cold | 1 | 62.5 | 48.1 |  | 89.0 |
| fast_cold | 5 | 85.1 | 48.0 |  | 89.0 |
| fast_cold | 20 | 91.8 | 47.8 | 42.2 | 89.0 |
| ff_hot_low | 1 | 57.0 | 47.1 |  |  |
| ff_hot_low | 5 | 85.5 | 47.9 |  |  |
| ff_hot_low | 20 | 96.2 | 47.3 |  |  |
| ss_cold | 1 | 74.5 | 44.8 |  |  |
| ss_cold | 5 | 90.7 | 44.6 |  |  |
| ss_cold | 20 | 94.8 | 44.2 |  |  |
| sf_hot | 1 | 57.0 | 47.8 |  |  |
| sf_hot | 5 | 85.9 | 48.0 |  |  |
| sf_hot | 20 | 96.8 | 47.0 |  |  |
| sf_cold | 1 | 71.7 | 44.9 |  |  |
| sf_cold | 5 | 88.8 | 44.8 |  |  |
| sf_cold | 20 | 93.2 | 44.6 |  |  |
| fs_hot | 1 | 58.3 | 48.1 |  |  |
| fs_hot | 5 | 87.3 | 47.8 |  |  |
| fs_hot | 20 | 97.7 | 46.3 |  |  |
| fs_cold | 1 | 73.9 | 44.8 |  |  |
| fs_cold | 5 | 90.2 | 44.7 |  |  |
| fs_cold | 20 | 94.3 | 44.5 |  |  |
| slow_hot_low | 1 | 58.8 | 48.3 |  |  |
| slow_hot_low | 5 | 87.8 | 47.8 |  |  |
| slow_hot_low | 20 | 98.3 | 45.7 |  |  |
| fast_cold_high | 1 | 71.1 | 44.7 |  |  |
| fast_cold_high | 5 | 88.2 | 44.6 |  |  |
| fast_cold_high | 20 | 92.5 | 44.5 |  |  |

Area estimate 49994 um2.

## Missed checks

| check | where | value | limit | margin |
|---|---|---|---|---|
| saturation M8 | ff_hot_low, 1 mA | -125.3 | 0 | -125 mV |
| saturation M8 | sf_hot, 1 mA | -96.3 | 0 | -96.3 mV |
| saturation M9 | tt, 1 mA | 2.063 | 50 | -47.9 mV |
| saturation M10 | tt, 1 mA | 2.063 | 50 | -47.9 mV |
| vbp2 window, upper edge | tt | 2.424 | 50 | -47.6 mV |
| saturation M7 | ff_hot_low, 1 mA | -36.35 | 0 | -36.4 mV |
| saturation M3b | ff_hot_low, 1 mA | -35.58 | 0 | -35.6 mV |
| saturation M4b | ff_hot_low, 1 mA | -35.58 | 0 | -35.6 mV |
| saturation M3b | tt, 1 mA | 16.62 | 50 | -33.4 mV |
| saturation M4b | tt, 1 mA | 16.62 | 50 | -33.4 mV |
| vbn1 window, lower edge | tt | 18.52 | 50 | -31.5 mV |
| saturation M3b | fs_hot, 1 mA | -30.56 | 0 | -30.6 mV |
| saturation M4b | fs_hot, 1 mA | -30.56 | 0 | -30.6 mV |
| saturation M8 | fs_hot, 1 mA | -27.96 | 0 | -28 mV |
| saturation M11 | ff_hot_low, 1 mA | -24.39 | 0 | -24.4 mV |
| saturation M12 | ff_hot_low, 1 mA | -24.39 | 0 | -24.4 mV |
| saturation M3b | sf_hot, 1 mA | -22.54 | 0 | -22.5 mV |
| saturation M4b | sf_hot, 1 mA | -22.54 | 0 | -22.5 mV |
| saturation M3b | slow_hot_low, 1 mA | -18.26 | 0 | -18.3 mV |
| saturation M4b | slow_hot_low, 1 mA | -18.26 | 0 | -18.3 mV |
| saturation M9 | slow_hot, 1 mA | 3.27 | 20 | -16.7 mV |
| saturation M10 | slow_hot, 1 mA | 3.27 | 20 | -16.7 mV |
| vbp2 window, upper edge | slow_hot | 3.905 | 20 | -16.1 mV |
| saturation M9 | fast_cold, 1 mA | 4.054 | 20 | -15.9 mV |
| saturation M10 | fast_cold, 1 mA | 4.054 | 20 | -15.9 mV |
| vbp2 window, upper edge | fast_cold | 4.719 | 20 | -15.3 mV |
| saturation M3b | slow_hot, 1 mA | 5.226 | 20 | -14.8 mV |
| saturation M4b | slow_hot, 1 mA | 5.226 | 20 | -14.8 mV |
| vbn1 window, lower edge | slow_hot | 5.901 | 20 | -14.1 mV |
| saturation M6 | slow_hot_low, 20 mA | -13.75 | 0 | -13.8 mV |
| saturation M7 | sf_hot, 1 mA | -11.18 | 0 | -11.2 mV |
| saturation M11 | fs_hot, 1 mA | -6.24 | 0 | -6.24 mV |
| saturation M12 | fs_hot, 1 mA | -6.24 | 0 | -6.24 mV |
| saturation M3b | fast_cold, 1 mA | 15.72 | 20 | -4.28 mV |
| saturation M4b | fast_cold, 1 mA | 15.72 | 20 | -4.28 mV |
| vbn1 window, lower edge | fast_cold | 17.41 | 20 | -2.59 mV |
| saturation M9 | fast_cold_high, 1 mA | -2.312 | 0 | -2.31 mV |
| saturation M10 | fast_cold_high, 1 mA | -2.312 | 0 | -2.31 mV |
| saturation M9 | sf_cold, 1 mA | -1.702 | 0 | -1.7 mV |
| saturation M10 | sf_cold, 1 mA | -1.702 | 0 | -1.7 mV |
| saturation M0 | slow_hot_low, 1 mA | -1.497 | 0 | -1.5 mV |
| saturation M9 | fs_cold, 1 mA | -1.351 | 0 | -1.35 mV |
| saturation M10 | fs_cold, 1 mA | -1.351 | 0 | -1.35 mV |
| output noise | slow_hot, 20 mA | 56.1 | 56 | -0.101 uV |
| saturation M9 | ss_cold, 1 mA | -0.9171 | 0 | -0.917 mV |
| saturation M10 | ss_cold, 1 mA | -0.9171 | 0 | -0.917 mV |

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 180 | 180 | +0.00026 kOhm |
| area | all | 4.999e+04 | 5e+04 | +5.54 um2 |
| saturation M8 | slow_hot_low, 1 mA | 2.414 | 0 | +2.41 mV |
| saturation MP | slow_hot, 20 mA | 23.66 | 20 | +3.66 mV |
| saturation M8 | slow_hot, 1 mA | 26.57 | 20 | +6.57 mV |
| OTA output, headroom | slow_hot, 1 mA | 26.57 | 20 | +6.57 mV |
| PSRR at 10 kHz | slow_hot, 20 mA | 43.9 | 43 | +0.904 dB |
| saturation M9 | ff_hot_low, 1 mA | 10.08 | 0 | +10.1 mV |
| saturation M10 | ff_hot_low, 1 mA | 10.08 | 0 | +10.1 mV |
| saturation M11 | slow_hot, 1 mA | 30.28 | 20 | +10.3 mV |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 273.424 | 75.8 | 66838 | 0 | 31 |
| 1 | 200 | 239.908 | 129.5 | 51633 | 0 | 21 |
| 2 | 300 | 224.250 | 42.7 | 58938 | 0 | 18 |
| 3 | 400 | 224.250 | 42.7 | 58938 | 0 | 12 |
| 4 | 500 | 205.715 | 61.4 | 57836 | 0 | 3 |
| 5 | 600 | 205.715 | 61.4 | 57836 | 0 | 6 |
| 6 | 700 | 205.715 | 61.4 | 57836 | 0 | 6 |
| 7 | 800 | 205.715 | 61.4 | 57836 | 0 | 5 |
| 8 | 900 | 205.715 | 61.4 | 57836 | 0 | 4 |
| 9 | 1000 | 174.891 | 132.3 | 58406 | 0 | 0 |
| 10 | 1100 | 174.891 | 132.3 | 58406 | 0 | 4 |
| 11 | 1200 | 174.891 | 132.3 | 58406 | 0 | 1 |
| 12 | 1300 | 157.926 | 91.1 | 62637 | 0 | 0 |
| 13 | 1400 | 157.926 | 91.1 | 62637 | 0 | 2 |
| 14 | 1500 | 157.926 | 91.1 | 62637 | 0 | 3 |
| 15 | 1600 | 157.926 | 91.1 | 62637 | 0 | 3 |
| 16 | 1700 | 157.926 | 91.1 | 62637 | 0 | 4 |
| 17 | 1800 | 157.926 | 91.1 | 62637 | 0 | 1 |
| 18 | 1900 | 153.813 | 33.8 | 51717 | 0 | 2 |
| 19 | 2000 | 153.813 | 33.8 | 51717 | 0 | 6 |
| 20 | 2100 | 153.813 | 33.8 | 51717 | 0 | 4 |
| 21 | 2200 | 153.813 | 33.8 | 51717 | 0 | 2 |
| 22 | 2300 | 153.813 | 33.8 | 51717 | 0 | 4 |
| 23 | 2400 | 153.813 | 33.8 | 51717 | 0 | 3 |
| 24 | 2500 | 151.919 | 28.7 | 44004 | 0 | 3 |
| 25 | 2600 | 136.393 | 31.0 | 46509 | 0 | 6 |
| 26 | 2700 | 136.393 | 31.0 | 46509 | 0 | 7 |
| 27 | 2800 | 122.349 | 30.1 | 54558 | 0 | 13 |
| 28 | 2900 | 122.349 | 30.1 | 54558 | 0 | 4 |
| 29 | 3000 | 122.349 | 30.1 | 54558 | 0 | 10 |
| 30 | 3100 | 122.349 | 30.1 | 54558 | 0 | 10 |
| 31 | 3200 | 119.294 | 36.1 | 55545 | 0 | 7 |
| 32 | 3300 | 119.294 | 36.1 | 55545 | 0 | 6 |
| 33 | 3400 | 119.294 | 36.1 | 55545 | 0 | 4 |
| 34 | 3500 | 119.294 | 36.1 | 55545 | 0 | 10 |
| 35 | 3600 | 119.294 | 36.1 | 55545 | 0 | 4 |
| 36 | 3700 | 119.294 | 36.1 | 55545 | 0 | 8 |
| 37 | 3800 | 119.294 | 36.1 | 55545 | 0 | 10 |
| 38 | 3900 | 119.294 | 36.1 | 55545 | 0 | 12 |
| 39 | 4000 | 114.863 | 29.7 | 50630 | 0 | 5 |
| 40 | 4100 | 114.863 | 29.7 | 50630 | 0 | 10 |
| 41 | 4200 | 114.863 | 29.7 | 50630 | 0 | 12 |
| 42 | 4300 | 114.863 | 29.7 | 50630 | 0 | 8 |
| 43 | 4400 | 114.863 | 29.7 | 50630 | 0 | 14 |
| 44 | 4500 | 114.863 | 29.7 | 50630 | 0 | 8 |
| 45 | 4600 | 114.863 | 29.7 | 50630 | 0 | 11 |
| 46 | 4700 | 114.863 | 29.7 | 50630 | 0 | 5 |
| 47 | 4800 | 114.863 | 29.7 | 50630 | 0 | 10 |
| 48 | 4900 | 114.863 | 29.7 | 50630 | 0 | 3 |
| 49 | 5000 | 113.326 | 32.7 | 52775 | 0 | 10 |
| 50 | 5100 | 112.476 | 33.8 | 48255 | 0 | 13 |
| 51 | 5200 | 100.882 | 30.6 | 47862 | 0 | 10 |
| 52 | 5300 | 100.882 | 30.6 | 47862 | 0 | 18 |
| 53 | 5400 | 100.882 | 30.6 | 47862 | 0 | 20 |
| 54 | 5500 | 100.882 | 30.6 | 47862 | 0 | 10 |
| 55 | 5600 | 100.882 | 30.6 | 47862 | 0 | 16 |
| 56 | 5700 | 100.882 | 30.6 | 47862 | 0 | 26 |
| 57 | 5800 | 99.617 | 28.5 | 50451 | 0 | 18 |
| 58 | 5900 | 99.425 | 26.1 | 49994 | 0 | 4 |
| 59 | 6000 | 99.425 | 26.1 | 49994 | 0 | 5 |
