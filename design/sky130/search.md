<!-- written by godwit search --kit sky130 --seed 1 (count 6000) -->
# Search of the free choices on SKY130

`godwit search --kit sky130 --seed 1 (count 6000)` searched the free choices of `specs/sky130.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 1. It made 6000 evaluations on 6 worker(s) in 784 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sky130/choices.toml` held before the run.

The best point meets every one of its 462 checks.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 3.346e-05 | 1e-05 to 4e-05 |
| crossover | 1.895e+06 | 1.2e+06 to 2.5e+06 |
| divider.units | 9 | 6 to 12 |
| divider.units_in | 3 | 1 to 5 |
| pass.l | 0.18 | among 0.15, 0.18, 0.22 |
| bias.leg_l | 2 | among 1, 1.4, 2, 4, 8 |
| bias.vbp2_l | 2 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.35 | among 0.35, 0.5, 0.7, 1, 1.4 |
| ota.input.gm_id | 15.89 | 8 to 24 |
| ota.mirror.l | 4 | among 1, 1.4, 2, 4, 8 |
| ota.mirror.gm_id | 10.22 | 8 to 24 |
| ota.mirror_cascode.l | 2 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 20.34 | 8 to 24 |
| ota.fold_cascode.l | 2 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 22.56 | 8 to 24 |
| ota.load_cascode.l | 0.5 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 17.28 | 8 to 24 |
| ota.load.l | 1.4 | among 1, 1.4, 2, 4 |
| ota.load.gm_id | 9.821 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 78.3 | 45.1 |  | 133.8 |
| tt | 5 | 110.4 | 45.1 |  | 133.8 |
| tt | 20 | 119.0 | 44.9 | 52.0 | 133.8 |
| slow_hot | 1 | 79.7 | 43.3 |  | 146.2 |
| slow_hot | 5 | 113.0 | 43.2 |  | 146.2 |
| slow_hot | 20 | 121.6 | 42.8 | 57.8 | 146.2 |
| fast_cold | 1 | 75.8 | 47.8 |  | 134.0 |
| fast_cold | 5 | 108.0 | 47.8 |  | 134.0 |
| fast_cold | 20 | 118.0 | 47.7 | 46.8 | 134.0 |
| ff_hot_low | 1 | 61.9 | 48.1 |  |  |
| ff_hot_low | 5 | 97.3 | 48.0 |  |  |
| ff_hot_low | 20 | 114.7 | 47.6 |  |  |
| ss_cold | 1 | 93.0 | 43.0 |  |  |
| ss_cold | 5 | 117.1 | 43.0 |  |  |
| ss_cold | 20 | 121.6 | 42.7 |  |  |
| sf_hot | 1 | 62.3 | 48.2 |  |  |
| sf_hot | 5 | 97.6 | 48.1 |  |  |
| sf_hot | 20 | 115.1 | 47.7 |  |  |
| sf_cold | 1 | 93.7 | 42.9 |  |  |
| sf_cold | 5 | 117.4 | 42.8 |  |  |
| sf_cold | 20 | 122.2 | 42.7 |  |  |
| fs_hot | 1 | 61.5 | 48.2 |  |  |
| fs_hot | 5 | 96.3 | 48.2 |  |  |
| fs_hot | 20 | 114.3 | 47.7 |  |  |
| fs_cold | 1 | 92.1 | 42.9 |  |  |
| fs_cold | 5 | 116.6 | 42.9 |  |  |
| fs_cold | 20 | 121.7 | 42.8 |  |  |
| slow_hot_low | 1 | 62.0 | 48.4 |  |  |
| slow_hot_low | 5 | 96.8 | 48.3 |  |  |
| slow_hot_low | 20 | 114.7 | 47.8 |  |  |
| fast_cold_high | 1 | 93.1 | 42.7 |  |  |
| fast_cold_high | 5 | 116.8 | 42.7 |  |  |
| fast_cold_high | 20 | 121.7 | 42.6 |  |  |

Area estimate 37531 um2.

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 | 280 | +0.0221 kOhm |
| saturation MP | slow_hot, 20 mA | 52.42 | 50 | +2.42 mV |
| phase margin | fs_hot, 1 mA | 61.53 | 61 | +0.532 deg |
| PSRR at 10 kHz | fast_cold_high, 20 mA | 42.62 | 42 | +0.615 dB |
| PSRR at 10 kHz | sf_cold, 20 mA | 42.71 | 42 | +0.715 dB |
| PSRR at 10 kHz | fast_cold_high, 1 mA | 42.73 | 42 | +0.735 dB |
| PSRR at 10 kHz | ss_cold, 20 mA | 42.74 | 42 | +0.745 dB |
| PSRR at 10 kHz | slow_hot, 20 mA | 42.75 | 42 | +0.75 dB |
| PSRR at 10 kHz | fs_cold, 20 mA | 42.78 | 42 | +0.785 dB |
| PSRR at 10 kHz | sf_cold, 1 mA | 42.85 | 42 | +0.851 dB |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 183.147 | 33.9 | 35093 | 0 | 53 |
| 1 | 200 | 116.895 | 71.8 | 35174 | 0 | 52 |
| 2 | 300 | 73.794 | 98.2 | 55390 | 0 | 41 |
| 3 | 400 | 40.019 | 42.8 | 40574 | 0 | 25 |
| 4 | 500 | 40.019 | 42.8 | 40574 | 0 | 23 |
| 5 | 600 | 29.653 | 42.4 | 31871 | 0 | 18 |
| 6 | 700 | 29.653 | 42.4 | 31871 | 0 | 32 |
| 7 | 800 | 19.675 | 61.8 | 30259 | 0 | 13 |
| 8 | 900 | 9.886 | 29.2 | 33082 | 0 | 26 |
| 9 | 1000 | 9.886 | 29.2 | 33082 | 0 | 6 |
| 10 | 1100 | 0.106 | 45.5 | 40247 | 0 | 2 |
| 11 | 1200 | 0.106 | 45.5 | 40247 | 0 | 3 |
| 12 | 1300 | 0.106 | 45.5 | 40247 | 0 | 9 |
| 13 | 1400 | 0.106 | 45.5 | 40247 | 0 | 3 |
| 14 | 1500 | 0.106 | 45.5 | 40247 | 0 | 5 |
| 15 | 1600 | 0.106 | 45.5 | 40247 | 0 | 6 |
| 16 | 1700 | 0.106 | 45.5 | 40247 | 0 | 4 |
| 17 | 1800 | 0.106 | 45.5 | 40247 | 0 | 5 |
| 18 | 1900 | 0.106 | 45.5 | 40247 | 0 | 4 |
| 19 | 2000 | 0.106 | 45.5 | 40247 | 0 | 7 |
| 20 | 2100 | 0.106 | 45.5 | 40247 | 0 | 2 |
| 21 | 2200 | 0.106 | 45.5 | 40247 | 0 | 7 |
| 22 | 2300 | 0.000 | 56.5 | 29543 | 1 | 1 |
| 23 | 2400 | 0.000 | 56.5 | 29543 | 0 | 4 |
| 24 | 2500 | 0.000 | 56.5 | 29543 | 0 | 8 |
| 25 | 2600 | 0.000 | 56.5 | 29543 | 0 | 11 |
| 26 | 2700 | 0.000 | 56.5 | 29543 | 0 | 8 |
| 27 | 2800 | 0.000 | 56.5 | 29543 | 0 | 6 |
| 28 | 2900 | 0.000 | 56.5 | 29543 | 0 | 6 |
| 29 | 3000 | 0.000 | 56.5 | 29543 | 0 | 1 |
| 30 | 3100 | 0.000 | 56.5 | 29543 | 0 | 7 |
| 31 | 3200 | 0.000 | 56.5 | 29543 | 1 | 3 |
| 32 | 3300 | 0.000 | 43.7 | 27968 | 1 | 1 |
| 33 | 3400 | 0.000 | 37.0 | 32682 | 2 | 0 |
| 34 | 3500 | 0.000 | 37.0 | 32682 | 0 | 4 |
| 35 | 3600 | 0.000 | 37.0 | 32682 | 1 | 6 |
| 36 | 3700 | 0.000 | 37.0 | 32682 | 0 | 8 |
| 37 | 3800 | 0.000 | 37.0 | 32682 | 0 | 3 |
| 38 | 3900 | 0.000 | 35.6 | 26700 | 2 | 5 |
| 39 | 4000 | 0.000 | 35.6 | 26700 | 1 | 4 |
| 40 | 4100 | 0.000 | 35.6 | 26700 | 0 | 3 |
| 41 | 4200 | 0.000 | 31.6 | 29543 | 6 | 1 |
| 42 | 4300 | 0.000 | 31.6 | 29543 | 0 | 5 |
| 43 | 4400 | 0.000 | 31.6 | 29543 | 1 | 2 |
| 44 | 4500 | 0.000 | 31.6 | 29543 | 0 | 3 |
| 45 | 4600 | 0.000 | 31.6 | 29543 | 1 | 7 |
| 46 | 4700 | 0.000 | 31.6 | 29543 | 1 | 4 |
| 47 | 4800 | 0.000 | 31.6 | 29543 | 1 | 2 |
| 48 | 4900 | 0.000 | 31.6 | 29543 | 0 | 4 |
| 49 | 5000 | 0.000 | 31.6 | 29543 | 2 | 2 |
| 50 | 5100 | 0.000 | 31.6 | 29543 | 1 | 3 |
| 51 | 5200 | 0.000 | 31.6 | 29543 | 1 | 7 |
| 52 | 5300 | 0.000 | 29.5 | 32594 | 1 | 5 |
| 53 | 5400 | 0.000 | 29.5 | 32594 | 1 | 2 |
| 54 | 5500 | 0.000 | 29.1 | 37477 | 9 | 3 |
| 55 | 5600 | 0.000 | 29.1 | 37477 | 2 | 1 |
| 56 | 5700 | 0.000 | 29.1 | 37477 | 0 | 2 |
| 57 | 5800 | 0.000 | 29.1 | 37477 | 0 | 3 |
| 58 | 5900 | 0.000 | 29.1 | 37477 | 1 | 3 |
| 59 | 6000 | 0.000 | 27.8 | 37531 | 3 | 2 |
