<!-- written by godwit search --kit sky130 --seed 1 (count 6000) -->
# Search of the free choices on SKY130

`godwit search --kit sky130 --seed 1 (count 6000)` searched the free choices of `specs/sky130.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 1. It made 6000 evaluations on 4 worker(s) in 796 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sky130/choices.toml` held before the run.

The best point misses 2 of its 462 checks (summed shortfall 1.272 scales), every one of them listed below.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 3.472e-05 | 1e-05 to 4e-05 |
| crossover | 1.834e+06 | 1.2e+06 to 2.5e+06 |
| divider.units | 9 | 6 to 12 |
| divider.units_in | 3 | 1 to 5 |
| pass.l | 0.18 | among 0.15, 0.18, 0.22 |
| bias.leg_l | 2 | among 1, 1.4, 2, 4, 8 |
| bias.vbp2_l | 0.5 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.35 | among 0.35, 0.5, 0.7, 1, 1.4 |
| ota.input.gm_id | 14.36 | 8 to 24 |
| ota.mirror.l | 4 | among 1, 1.4, 2, 4, 8 |
| ota.mirror.gm_id | 12.58 | 8 to 24 |
| ota.mirror_cascode.l | 0.5 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 20.71 | 8 to 24 |
| ota.fold_cascode.l | 1 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 21.89 | 8 to 24 |
| ota.load_cascode.l | 1 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 16.57 | 8 to 24 |
| ota.load.l | 1 | among 1, 1.4, 2, 4 |
| ota.load.gm_id | 11.07 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 79.7 | 44.7 |  | 138.1 |
| tt | 5 | 111.0 | 44.6 |  | 138.1 |
| tt | 20 | 118.7 | 44.4 | 59.2 | 138.1 |
| slow_hot | 1 | 81.4 | 42.7 |  | 151.0 |
| slow_hot | 5 | 114.0 | 42.7 |  | 151.0 |
| slow_hot | 20 | 120.9 | 42.2 | 65.6 | 151.0 |
| fast_cold | 1 | 77.2 | 47.2 |  | 138.2 |
| fast_cold | 5 | 108.6 | 47.2 |  | 138.2 |
| fast_cold | 20 | 117.2 | 47.1 | 54.4 | 138.2 |
| ff_hot_low | 1 | 64.1 | 47.3 |  |  |
| ff_hot_low | 5 | 101.0 | 47.2 |  |  |
| ff_hot_low | 20 | 115.4 | 46.8 |  |  |
| ss_cold | 1 | 93.7 | 42.7 |  |  |
| ss_cold | 5 | 116.7 | 42.6 |  |  |
| ss_cold | 20 | 120.7 | 42.4 |  |  |
| sf_hot | 1 | 64.3 | 47.4 |  |  |
| sf_hot | 5 | 101.3 | 47.3 |  |  |
| sf_hot | 20 | 115.6 | 46.9 |  |  |
| sf_cold | 1 | 94.1 | 42.5 |  |  |
| sf_cold | 5 | 116.9 | 42.5 |  |  |
| sf_cold | 20 | 121.4 | 42.4 |  |  |
| fs_hot | 1 | 63.8 | 47.4 |  |  |
| fs_hot | 5 | 100.5 | 47.4 |  |  |
| fs_hot | 20 | 115.1 | 46.9 |  |  |
| fs_cold | 1 | 93.0 | 42.6 |  |  |
| fs_cold | 5 | 116.5 | 42.6 |  |  |
| fs_cold | 20 | 121.2 | 42.5 |  |  |
| slow_hot_low | 1 | 64.2 | 47.5 |  |  |
| slow_hot_low | 5 | 100.8 | 47.4 |  |  |
| slow_hot_low | 20 | 115.3 | 46.9 |  |  |
| fast_cold_high | 1 | 93.8 | 42.4 |  |  |
| fast_cold_high | 5 | 116.7 | 42.4 |  |  |
| fast_cold_high | 20 | 121.2 | 42.3 |  |  |

Area estimate 30665 um2.

## Missed checks

| check | where | value | limit | margin |
|---|---|---|---|---|
| saturation M0 | ss_cold, 1 mA | -10.83 | 0 | -10.8 mV |
| phase margin | fs_hot, 1 mA | 63.81 | 64 | -0.189 deg |

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 | 280 | +0.0221 kOhm |
| phase margin | ff_hot_low, 1 mA | 64.09 | 64 | +0.0882 deg |
| PSRR at 10 kHz | slow_hot, 20 mA | 42.17 | 42 | +0.166 dB |
| phase margin | slow_hot_low, 1 mA | 64.21 | 64 | +0.215 deg |
| saturation MP | slow_hot, 20 mA | 52.42 | 50 | +2.42 mV |
| PSRR at 10 kHz | fast_cold_high, 20 mA | 42.33 | 42 | +0.328 dB |
| phase margin | sf_hot, 1 mA | 64.34 | 64 | +0.342 deg |
| PSRR at 10 kHz | ss_cold, 20 mA | 42.39 | 42 | +0.391 dB |
| PSRR at 10 kHz | sf_cold, 20 mA | 42.4 | 42 | +0.404 dB |
| PSRR at 10 kHz | fast_cold_high, 1 mA | 42.45 | 42 | +0.447 dB |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 212.166 | 33.8 | 35086 | 0 | 49 |
| 1 | 200 | 75.014 | 71.5 | 35165 | 0 | 52 |
| 2 | 300 | 75.014 | 71.5 | 35165 | 0 | 40 |
| 3 | 400 | 67.387 | 23.6 | 36814 | 0 | 42 |
| 4 | 500 | 57.939 | 73.6 | 42379 | 0 | 7 |
| 5 | 600 | 40.540 | 40.8 | 35639 | 0 | 20 |
| 6 | 700 | 40.540 | 40.8 | 35639 | 0 | 18 |
| 7 | 800 | 40.540 | 40.8 | 35639 | 0 | 19 |
| 8 | 900 | 22.400 | 40.4 | 31775 | 0 | 16 |
| 9 | 1000 | 22.400 | 40.4 | 31775 | 0 | 13 |
| 10 | 1100 | 22.400 | 40.4 | 31775 | 0 | 9 |
| 11 | 1200 | 18.460 | 40.2 | 32569 | 0 | 12 |
| 12 | 1300 | 3.872 | 56.9 | 35706 | 0 | 21 |
| 13 | 1400 | 3.872 | 56.9 | 35706 | 0 | 14 |
| 14 | 1500 | 3.872 | 56.9 | 35706 | 0 | 20 |
| 15 | 1600 | 3.872 | 56.9 | 35706 | 0 | 18 |
| 16 | 1700 | 3.872 | 56.9 | 35706 | 0 | 19 |
| 17 | 1800 | 3.872 | 56.9 | 35706 | 0 | 16 |
| 18 | 1900 | 3.872 | 56.9 | 35706 | 0 | 22 |
| 19 | 2000 | 3.872 | 56.9 | 35706 | 0 | 21 |
| 20 | 2100 | 3.872 | 56.9 | 35706 | 0 | 20 |
| 21 | 2200 | 3.872 | 56.9 | 35706 | 0 | 13 |
| 22 | 2300 | 3.872 | 56.9 | 35706 | 0 | 15 |
| 23 | 2400 | 3.872 | 56.9 | 35706 | 0 | 20 |
| 24 | 2500 | 3.872 | 56.9 | 35706 | 0 | 16 |
| 25 | 2600 | 3.872 | 56.9 | 35706 | 0 | 14 |
| 26 | 2700 | 3.872 | 56.9 | 35706 | 0 | 10 |
| 27 | 2800 | 3.872 | 56.9 | 35706 | 0 | 19 |
| 28 | 2900 | 3.872 | 56.9 | 35706 | 0 | 14 |
| 29 | 3000 | 3.872 | 56.9 | 35706 | 0 | 18 |
| 30 | 3100 | 3.872 | 56.9 | 35706 | 0 | 9 |
| 31 | 3200 | 3.872 | 56.9 | 35706 | 0 | 17 |
| 32 | 3300 | 3.872 | 56.9 | 35706 | 0 | 21 |
| 33 | 3400 | 3.872 | 56.9 | 35706 | 0 | 15 |
| 34 | 3500 | 3.872 | 56.9 | 35706 | 0 | 13 |
| 35 | 3600 | 1.990 | 49.8 | 38061 | 0 | 17 |
| 36 | 3700 | 1.990 | 49.8 | 38061 | 0 | 6 |
| 37 | 3800 | 1.990 | 49.8 | 38061 | 0 | 2 |
| 38 | 3900 | 1.990 | 49.8 | 38061 | 0 | 12 |
| 39 | 4000 | 1.990 | 49.8 | 38061 | 0 | 5 |
| 40 | 4100 | 1.990 | 49.8 | 38061 | 0 | 9 |
| 41 | 4200 | 1.990 | 49.8 | 38061 | 0 | 7 |
| 42 | 4300 | 1.990 | 49.8 | 38061 | 0 | 5 |
| 43 | 4400 | 1.990 | 49.8 | 38061 | 0 | 10 |
| 44 | 4500 | 1.990 | 49.8 | 38061 | 0 | 5 |
| 45 | 4600 | 1.990 | 49.8 | 38061 | 0 | 5 |
| 46 | 4700 | 1.990 | 49.8 | 38061 | 0 | 14 |
| 47 | 4800 | 1.272 | 36.6 | 30665 | 0 | 6 |
| 48 | 4900 | 1.272 | 36.6 | 30665 | 0 | 4 |
| 49 | 5000 | 1.272 | 36.6 | 30665 | 0 | 13 |
| 50 | 5100 | 1.272 | 36.6 | 30665 | 0 | 3 |
| 51 | 5200 | 1.272 | 36.6 | 30665 | 0 | 2 |
| 52 | 5300 | 1.272 | 36.6 | 30665 | 0 | 4 |
| 53 | 5400 | 1.272 | 36.6 | 30665 | 0 | 5 |
| 54 | 5500 | 1.272 | 36.6 | 30665 | 0 | 3 |
| 55 | 5600 | 1.272 | 36.6 | 30665 | 0 | 12 |
| 56 | 5700 | 1.272 | 36.6 | 30665 | 0 | 3 |
| 57 | 5800 | 1.272 | 36.6 | 30665 | 0 | 5 |
| 58 | 5900 | 1.272 | 36.6 | 30665 | 0 | 2 |
| 59 | 6000 | 1.272 | 36.6 | 30665 | 0 | 3 |
