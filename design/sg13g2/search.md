<!-- written by godwit search --kit sg13g2 --seed 2 (count 6000) -->
# Search of the free choices on SG13G2

`godwit search --kit sg13g2 --seed 2 (count 6000)` searched the free choices of `specs/sg13g2.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 2. It made 6000 evaluations on 4 worker(s) in 854 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sg13g2/choices.toml` held before the run.

The best point misses 51 of its 462 checks (summed shortfall 114.256 scales), every one of them listed below.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 2.368e-05 | 1e-05 to 6e-05 |
| crossover | 2.272e+06 | 1e+06 to 2.5e+06 |
| divider.units | 7 | 6 to 12 |
| divider.units_in | 4 | 1 to 5 |
| pass.l | 0.13 | among 0.13, 0.16, 0.2 |
| bias.leg_l | 0.5 | among 0.5, 1, 2, 4, 8 |
| bias.vbp2_l | 0.7 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 1 | among 0.35, 0.5, 0.7, 1, 1.4, 2 |
| ota.input.gm_id | 20.66 | 8 to 24 |
| ota.mirror.l | 0.7 | among 0.25, 0.35, 0.5, 0.7, 1, 2 |
| ota.mirror.gm_id | 10.41 | 8 to 24 |
| ota.mirror_cascode.l | 0.5 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 22.4 | 8 to 24 |
| ota.fold_cascode.l | 2 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 17.25 | 8 to 24 |
| ota.load_cascode.l | 1 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 21.78 | 8 to 24 |
| ota.load.l | 0.5 | among 0.25, 0.35, 0.5, 1, 2 |
| ota.load.gm_id | 20.81 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 63.7 | 46.0 |  | 95.6 |
| tt | 5 | 84.1 | 45.8 |  | 95.6 |
| tt | 20 | 89.7 | 45.6 | 49.3 | 95.6 |
| slow_hot | 1 | 67.5 | 44.8 |  | 122.8 |
| slow_hot | 5 | 89.4 | 44.5 |  | 122.8 |
| slow_hot | 20 | 95.2 | 43.1 | 56.5 | 122.8 |
| fast_cold | 1 | 60.1 | 47.7 |  | 82.5 |
| fast_cold | 5 | 80.4 | 47.5 |  | 82.5 |
| fast_cold | 20 | 86.1 | 47.4 | 42.6 | 82.5 |
| ff_hot_low | 1 | 57.1 | 45.8 |  |  |
| ff_hot_low | 5 | 83.5 | 47.6 |  |  |
| ff_hot_low | 20 | 92.7 | 47.1 |  |  |
| ss_cold | 1 | 70.5 | 44.3 |  |  |
| ss_cold | 5 | 84.4 | 44.1 |  |  |
| ss_cold | 20 | 87.9 | 43.6 |  |  |
| sf_hot | 1 | 57.0 | 47.0 |  |  |
| sf_hot | 5 | 83.9 | 47.7 |  |  |
| sf_hot | 20 | 93.2 | 47.1 |  |  |
| sf_cold | 1 | 67.5 | 44.4 |  |  |
| sf_cold | 5 | 82.3 | 44.3 |  |  |
| sf_cold | 20 | 86.0 | 44.1 |  |  |
| fs_hot | 1 | 58.5 | 47.8 |  |  |
| fs_hot | 5 | 85.3 | 47.5 |  |  |
| fs_hot | 20 | 94.2 | 45.6 |  |  |
| fs_cold | 1 | 69.8 | 44.3 |  |  |
| fs_cold | 5 | 83.7 | 44.2 |  |  |
| fs_cold | 20 | 87.3 | 44.0 |  |  |
| slow_hot_low | 1 | 59.1 | 47.9 |  |  |
| slow_hot_low | 5 | 85.9 | 47.6 |  |  |
| slow_hot_low | 20 | 94.7 | 42.5 |  |  |
| fast_cold_high | 1 | 66.8 | 44.3 |  |  |
| fast_cold_high | 5 | 81.8 | 44.2 |  |  |
| fast_cold_high | 20 | 85.5 | 44.0 |  |  |

Area estimate 39660 um2.

## Missed checks

| check | where | value | limit | margin |
|---|---|---|---|---|
| saturation M8 | ff_hot_low, 1 mA | -135.4 | 0 | -135 mV |
| saturation M8 | sf_hot, 1 mA | -100.3 | 0 | -100 mV |
| saturation M11 | ff_hot_low, 1 mA | -66.58 | 0 | -66.6 mV |
| saturation M12 | ff_hot_low, 1 mA | -66.58 | 0 | -66.6 mV |
| vbn1 window, lower edge | tt | -2.121 | 50 | -52.1 mV |
| saturation M3b | tt, 1 mA | -1.908 | 50 | -51.9 mV |
| saturation M4b | tt, 1 mA | -1.908 | 50 | -51.9 mV |
| saturation M9 | tt, 1 mA | 2.232 | 50 | -47.8 mV |
| saturation M10 | tt, 1 mA | 2.232 | 50 | -47.8 mV |
| vbp2 window, upper edge | tt | 2.621 | 50 | -47.4 mV |
| saturation M11 | fs_hot, 1 mA | -41.96 | 0 | -42 mV |
| saturation M12 | fs_hot, 1 mA | -41.96 | 0 | -42 mV |
| saturation M7 | ff_hot_low, 1 mA | -38.3 | 0 | -38.3 mV |
| vbn1 window, lower edge | fast_cold | -3.839 | 20 | -23.8 mV |
| saturation M3b | fast_cold, 1 mA | -3.469 | 20 | -23.5 mV |
| saturation M4b | fast_cold, 1 mA | -3.469 | 20 | -23.5 mV |
| saturation M6 | slow_hot_low, 20 mA | -18.37 | 0 | -18.4 mV |
| saturation M9 | fast_cold, 1 mA | 2.709 | 20 | -17.3 mV |
| saturation M10 | fast_cold, 1 mA | 2.709 | 20 | -17.3 mV |
| vbp2 window, upper edge | fast_cold | 3.153 | 20 | -16.8 mV |
| saturation M8 | fs_hot, 1 mA | -15.91 | 0 | -15.9 mV |
| saturation M3b | slow_hot, 1 mA | 4.798 | 20 | -15.2 mV |
| saturation M4b | slow_hot, 1 mA | 4.798 | 20 | -15.2 mV |
| saturation M9 | slow_hot, 1 mA | 4.844 | 20 | -15.2 mV |
| saturation M10 | slow_hot, 1 mA | 4.844 | 20 | -15.2 mV |
| vbn1 window, lower edge | slow_hot | 5.38 | 20 | -14.6 mV |
| vbp2 window, upper edge | slow_hot | 5.777 | 20 | -14.2 mV |
| saturation M7 | sf_hot, 1 mA | -12.68 | 0 | -12.7 mV |
| saturation M3b | fast_cold_high, 1 mA | -7.876 | 0 | -7.88 mV |
| saturation M4b | fast_cold_high, 1 mA | -7.876 | 0 | -7.88 mV |
| saturation M3b | fs_cold, 1 mA | -7.237 | 0 | -7.24 mV |
| saturation M4b | fs_cold, 1 mA | -7.237 | 0 | -7.24 mV |
| saturation M3b | sf_cold, 1 mA | -6.23 | 0 | -6.23 mV |
| saturation M4b | sf_cold, 1 mA | -6.23 | 0 | -6.23 mV |
| saturation M3b | ss_cold, 1 mA | -5.917 | 0 | -5.92 mV |
| saturation M4b | ss_cold, 1 mA | -5.917 | 0 | -5.92 mV |
| output noise | slow_hot, 20 mA | 56.52 | 56 | -0.521 uV |
| saturation M0 | slow_hot_low, 1 mA | -4.951 | 0 | -4.95 mV |
| PSRR at 10 kHz | slow_hot_low, 20 mA | 42.51 | 43 | -0.486 dB |
| saturation M9 | fast_cold_high, 1 mA | -3.678 | 0 | -3.68 mV |
| saturation M10 | fast_cold_high, 1 mA | -3.678 | 0 | -3.68 mV |
| saturation M9 | sf_cold, 1 mA | -2.693 | 0 | -2.69 mV |
| saturation M10 | sf_cold, 1 mA | -2.693 | 0 | -2.69 mV |
| saturation M9 | fs_cold, 1 mA | -2.381 | 0 | -2.38 mV |
| saturation M10 | fs_cold, 1 mA | -2.381 | 0 | -2.38 mV |
| saturation M9 | ss_cold, 1 mA | -1.729 | 0 | -1.73 mV |
| saturation M10 | ss_cold, 1 mA | -1.729 | 0 | -1.73 mV |
| saturation M3b | slow_hot_low, 1 mA | -1.462 | 0 | -1.46 mV |
| saturation M4b | slow_hot_low, 1 mA | -1.462 | 0 | -1.46 mV |
| saturation M3b | sf_hot, 1 mA | -0.2361 | 0 | -0.236 mV |
| saturation M4b | sf_hot, 1 mA | -0.2361 | 0 | -0.236 mV |

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 180 | 180 | +0.00026 kOhm |
| saturation M3b | fs_hot, 1 mA | 0.8597 | 0 | +0.86 mV |
| saturation M4b | fs_hot, 1 mA | 0.8597 | 0 | +0.86 mV |
| saturation M3b | ff_hot_low, 1 mA | 1.274 | 0 | +1.27 mV |
| saturation M4b | ff_hot_low, 1 mA | 1.274 | 0 | +1.27 mV |
| PSRR at 10 kHz | slow_hot, 20 mA | 43.14 | 43 | +0.142 dB |
| saturation MP | slow_hot, 20 mA | 22.6 | 20 | +2.6 mV |
| saturation M11 | slow_hot, 1 mA | 24.16 | 20 | +4.16 mV |
| saturation M12 | slow_hot, 1 mA | 24.16 | 20 | +4.16 mV |
| saturation M3a | tt, 1 mA | 54.72 | 50 | +4.72 mV |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 282.424 | 75.8 | 66838 | 0 | 31 |
| 1 | 200 | 248.908 | 129.5 | 51633 | 0 | 21 |
| 2 | 300 | 233.250 | 42.7 | 58938 | 0 | 18 |
| 3 | 400 | 233.250 | 42.7 | 58938 | 0 | 12 |
| 4 | 500 | 214.715 | 61.4 | 57836 | 0 | 3 |
| 5 | 600 | 214.715 | 61.4 | 57836 | 0 | 6 |
| 6 | 700 | 214.715 | 61.4 | 57836 | 0 | 6 |
| 7 | 800 | 214.715 | 61.4 | 57836 | 0 | 5 |
| 8 | 900 | 214.715 | 61.4 | 57836 | 0 | 4 |
| 9 | 1000 | 183.891 | 132.3 | 58406 | 0 | 0 |
| 10 | 1100 | 183.891 | 132.3 | 58406 | 0 | 4 |
| 11 | 1200 | 183.891 | 132.3 | 58406 | 0 | 1 |
| 12 | 1300 | 166.926 | 91.1 | 62637 | 0 | 0 |
| 13 | 1400 | 166.926 | 91.1 | 62637 | 0 | 2 |
| 14 | 1500 | 166.926 | 91.1 | 62637 | 0 | 3 |
| 15 | 1600 | 166.926 | 91.1 | 62637 | 0 | 3 |
| 16 | 1700 | 166.926 | 91.1 | 62637 | 0 | 4 |
| 17 | 1800 | 166.926 | 91.1 | 62637 | 0 | 1 |
| 18 | 1900 | 162.813 | 33.8 | 51717 | 0 | 2 |
| 19 | 2000 | 158.158 | 36.6 | 41055 | 0 | 6 |
| 20 | 2100 | 158.158 | 36.6 | 41055 | 0 | 3 |
| 21 | 2200 | 142.919 | 34.3 | 39417 | 0 | 4 |
| 22 | 2300 | 142.919 | 34.3 | 39417 | 0 | 4 |
| 23 | 2400 | 142.919 | 34.3 | 39417 | 0 | 3 |
| 24 | 2500 | 142.919 | 34.3 | 39417 | 0 | 6 |
| 25 | 2600 | 142.919 | 34.3 | 39417 | 0 | 2 |
| 26 | 2700 | 142.919 | 34.3 | 39417 | 0 | 1 |
| 27 | 2800 | 142.919 | 34.3 | 39417 | 0 | 4 |
| 28 | 2900 | 142.919 | 34.3 | 39417 | 0 | 5 |
| 29 | 3000 | 131.785 | 34.9 | 38669 | 0 | 5 |
| 30 | 3100 | 131.785 | 34.9 | 38669 | 0 | 3 |
| 31 | 3200 | 131.785 | 34.9 | 38669 | 0 | 4 |
| 32 | 3300 | 131.785 | 34.9 | 38669 | 0 | 4 |
| 33 | 3400 | 131.785 | 34.9 | 38669 | 0 | 1 |
| 34 | 3500 | 131.785 | 34.9 | 38669 | 0 | 3 |
| 35 | 3600 | 131.785 | 34.9 | 38669 | 0 | 5 |
| 36 | 3700 | 131.785 | 34.9 | 38669 | 0 | 3 |
| 37 | 3800 | 131.785 | 34.9 | 38669 | 0 | 4 |
| 38 | 3900 | 131.785 | 34.9 | 38669 | 0 | 7 |
| 39 | 4000 | 131.785 | 34.9 | 38669 | 0 | 8 |
| 40 | 4100 | 128.881 | 31.7 | 43681 | 0 | 5 |
| 41 | 4200 | 128.881 | 31.7 | 43681 | 0 | 10 |
| 42 | 4300 | 128.881 | 31.7 | 43681 | 0 | 6 |
| 43 | 4400 | 128.881 | 31.7 | 43681 | 0 | 7 |
| 44 | 4500 | 126.040 | 33.2 | 42807 | 0 | 10 |
| 45 | 4600 | 126.040 | 33.2 | 42807 | 0 | 14 |
| 46 | 4700 | 126.040 | 33.2 | 42807 | 0 | 10 |
| 47 | 4800 | 126.040 | 33.2 | 42807 | 0 | 3 |
| 48 | 4900 | 126.040 | 33.2 | 42807 | 0 | 16 |
| 49 | 5000 | 123.804 | 25.3 | 41159 | 0 | 3 |
| 50 | 5100 | 117.985 | 23.9 | 39356 | 0 | 3 |
| 51 | 5200 | 117.985 | 23.9 | 39356 | 0 | 19 |
| 52 | 5300 | 117.985 | 23.9 | 39356 | 0 | 15 |
| 53 | 5400 | 117.985 | 23.9 | 39356 | 0 | 17 |
| 54 | 5500 | 117.985 | 23.9 | 39356 | 0 | 13 |
| 55 | 5600 | 117.985 | 23.9 | 39356 | 0 | 13 |
| 56 | 5700 | 117.985 | 23.9 | 39356 | 0 | 10 |
| 57 | 5800 | 114.256 | 26.5 | 39660 | 0 | 7 |
| 58 | 5900 | 114.256 | 26.5 | 39660 | 0 | 3 |
| 59 | 6000 | 114.256 | 26.5 | 39660 | 0 | 12 |
