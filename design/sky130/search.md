<!-- written by godwit search --kit sky130 --seed 1 (count 6000) -->
# Search of the free choices on SKY130

`godwit search --kit sky130 --seed 1 (count 6000)` searched the free choices of `specs/sky130.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 1. It made 6000 evaluations on 7 worker(s) in 466 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sky130/choices.toml` held before the run.

The best point meets every one of its 462 checks.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 3.135e-05 | 1e-05 to 4e-05 |
| crossover | 1.956e+06 | 1.2e+06 to 2.5e+06 |
| divider.units | 11 | 6 to 12 |
| divider.units_in | 4 | 1 to 5 |
| pass.l | 0.18 | among 0.15, 0.18, 0.22 |
| bias.leg_l | 1 | among 1, 1.4, 2, 4, 8 |
| bias.vbp2_l | 1.4 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.35 | among 0.35, 0.5, 0.7, 1, 1.4 |
| ota.input.gm_id | 16.36 | 8 to 24 |
| ota.mirror.l | 2 | among 1, 1.4, 2, 4, 8 |
| ota.mirror.gm_id | 17.83 | 8 to 24 |
| ota.mirror_cascode.l | 4 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 14.8 | 8 to 24 |
| ota.fold_cascode.l | 2 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 18.8 | 8 to 24 |
| ota.load_cascode.l | 0.35 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 11.39 | 8 to 24 |
| ota.load.l | 1 | among 1, 1.4, 2, 4 |
| ota.load.gm_id | 12.52 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 78.1 | 45.1 |  | 125.3 |
| tt | 5 | 109.9 | 45.1 |  | 125.3 |
| tt | 20 | 118.5 | 44.9 | 57.1 | 125.3 |
| slow_hot | 1 | 79.1 | 43.4 |  | 136.9 |
| slow_hot | 5 | 112.1 | 43.4 |  | 136.9 |
| slow_hot | 20 | 121.1 | 42.9 | 60.3 | 136.9 |
| fast_cold | 1 | 75.9 | 47.8 |  | 125.5 |
| fast_cold | 5 | 108.0 | 47.8 |  | 125.5 |
| fast_cold | 20 | 118.0 | 47.7 | 52.6 | 125.5 |
| ff_hot_low | 1 | 61.7 | 48.3 |  |  |
| ff_hot_low | 5 | 96.3 | 48.2 |  |  |
| ff_hot_low | 20 | 114.4 | 47.8 |  |  |
| ss_cold | 1 | 92.9 | 43.0 |  |  |
| ss_cold | 5 | 116.5 | 42.9 |  |  |
| ss_cold | 20 | 120.9 | 42.7 |  |  |
| sf_hot | 1 | 62.0 | 48.4 |  |  |
| sf_hot | 5 | 96.8 | 48.4 |  |  |
| sf_hot | 20 | 114.9 | 47.9 |  |  |
| sf_cold | 1 | 93.6 | 42.8 |  |  |
| sf_cold | 5 | 116.9 | 42.8 |  |  |
| sf_cold | 20 | 121.6 | 42.6 |  |  |
| fs_hot | 1 | 61.2 | 48.5 |  |  |
| fs_hot | 5 | 95.1 | 48.4 |  |  |
| fs_hot | 20 | 113.8 | 47.9 |  |  |
| fs_cold | 1 | 91.9 | 42.8 |  |  |
| fs_cold | 5 | 115.8 | 42.8 |  |  |
| fs_cold | 20 | 120.7 | 42.7 |  |  |
| slow_hot_low | 1 | 61.7 | 48.6 |  |  |
| slow_hot_low | 5 | 95.7 | 48.5 |  |  |
| slow_hot_low | 20 | 114.3 | 48.0 |  |  |
| fast_cold_high | 1 | 92.9 | 42.6 |  |  |
| fast_cold_high | 5 | 116.2 | 42.6 |  |  |
| fast_cold_high | 20 | 120.9 | 42.5 |  |  |

Area estimate 29879 um2.

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 | 280 | +0.00504 kOhm |
| phase margin | fs_hot, 1 mA | 61.19 | 61 | +0.19 deg |
| saturation MP | slow_hot, 20 mA | 52.42 | 50 | +2.42 mV |
| saturation M9 | fast_cold, 1 mA | 54.12 | 50 | +4.12 mV |
| saturation M10 | fast_cold, 1 mA | 54.12 | 50 | +4.12 mV |
| PSRR at 10 kHz | fast_cold_high, 20 mA | 42.53 | 42 | +0.53 dB |
| PSRR at 10 kHz | sf_cold, 20 mA | 42.63 | 42 | +0.63 dB |
| PSRR at 10 kHz | fast_cold_high, 1 mA | 42.65 | 42 | +0.648 dB |
| phase margin | slow_hot_low, 1 mA | 61.66 | 61 | +0.661 deg |
| phase margin | ff_hot_low, 1 mA | 61.67 | 61 | +0.674 deg |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 191.166 | 33.8 | 35086 | 0 | 49 |
| 1 | 200 | 75.014 | 71.5 | 35165 | 0 | 52 |
| 2 | 300 | 64.956 | 97.7 | 55379 | 0 | 40 |
| 3 | 400 | 24.768 | 26.8 | 37420 | 0 | 36 |
| 4 | 500 | 24.768 | 26.8 | 37420 | 0 | 25 |
| 5 | 600 | 24.768 | 26.8 | 37420 | 0 | 18 |
| 6 | 700 | 24.768 | 26.8 | 37420 | 0 | 13 |
| 7 | 800 | 14.677 | 33.2 | 21722 | 0 | 6 |
| 8 | 900 | 14.677 | 33.2 | 21722 | 0 | 20 |
| 9 | 1000 | 14.677 | 33.2 | 21722 | 0 | 12 |
| 10 | 1100 | 10.735 | 30.9 | 30557 | 0 | 20 |
| 11 | 1200 | 10.394 | 37.3 | 48097 | 0 | 6 |
| 12 | 1300 | 7.267 | 37.0 | 27250 | 0 | 5 |
| 13 | 1400 | 7.267 | 37.0 | 27250 | 0 | 5 |
| 14 | 1500 | 4.459 | 48.3 | 39766 | 0 | 7 |
| 15 | 1600 | 0.445 | 137.3 | 47515 | 0 | 7 |
| 16 | 1700 | 0.346 | 47.2 | 36011 | 0 | 14 |
| 17 | 1800 | 0.346 | 47.2 | 36011 | 0 | 3 |
| 18 | 1900 | 0.346 | 47.2 | 36011 | 0 | 6 |
| 19 | 2000 | 0.346 | 47.2 | 36011 | 0 | 2 |
| 20 | 2100 | 0.346 | 47.2 | 36011 | 0 | 0 |
| 21 | 2200 | 0.346 | 47.2 | 36011 | 0 | 5 |
| 22 | 2300 | 0.346 | 47.2 | 36011 | 0 | 7 |
| 23 | 2400 | 0.346 | 47.2 | 36011 | 0 | 4 |
| 24 | 2500 | 0.346 | 47.2 | 36011 | 0 | 0 |
| 25 | 2600 | 0.346 | 47.2 | 36011 | 0 | 2 |
| 26 | 2700 | 0.346 | 47.2 | 36011 | 0 | 6 |
| 27 | 2800 | 0.346 | 47.2 | 36011 | 0 | 3 |
| 28 | 2900 | 0.346 | 47.2 | 36011 | 0 | 2 |
| 29 | 3000 | 0.346 | 47.2 | 36011 | 0 | 2 |
| 30 | 3100 | 0.346 | 47.2 | 36011 | 0 | 3 |
| 31 | 3200 | 0.346 | 47.2 | 36011 | 0 | 0 |
| 32 | 3300 | 0.346 | 47.2 | 36011 | 0 | 0 |
| 33 | 3400 | 0.346 | 47.2 | 36011 | 0 | 1 |
| 34 | 3500 | 0.346 | 47.2 | 36011 | 0 | 1 |
| 35 | 3600 | 0.000 | 46.0 | 37054 | 1 | 5 |
| 36 | 3700 | 0.000 | 45.2 | 41724 | 1 | 3 |
| 37 | 3800 | 0.000 | 45.2 | 41724 | 0 | 3 |
| 38 | 3900 | 0.000 | 45.2 | 41724 | 0 | 1 |
| 39 | 4000 | 0.000 | 45.2 | 41724 | 0 | 3 |
| 40 | 4100 | 0.000 | 45.2 | 41724 | 0 | 2 |
| 41 | 4200 | 0.000 | 45.2 | 41724 | 0 | 3 |
| 42 | 4300 | 0.000 | 31.6 | 32107 | 1 | 7 |
| 43 | 4400 | 0.000 | 31.6 | 32107 | 0 | 2 |
| 44 | 4500 | 0.000 | 31.6 | 32107 | 0 | 5 |
| 45 | 4600 | 0.000 | 31.4 | 29876 | 2 | 4 |
| 46 | 4700 | 0.000 | 31.4 | 29876 | 0 | 11 |
| 47 | 4800 | 0.000 | 31.4 | 29876 | 2 | 4 |
| 48 | 4900 | 0.000 | 31.4 | 29876 | 0 | 5 |
| 49 | 5000 | 0.000 | 31.4 | 29876 | 0 | 13 |
| 50 | 5100 | 0.000 | 31.4 | 29876 | 1 | 11 |
| 51 | 5200 | 0.000 | 31.4 | 29876 | 1 | 5 |
| 52 | 5300 | 0.000 | 31.4 | 29876 | 0 | 5 |
| 53 | 5400 | 0.000 | 31.4 | 29876 | 1 | 6 |
| 54 | 5500 | 0.000 | 31.4 | 29876 | 1 | 6 |
| 55 | 5600 | 0.000 | 31.4 | 29876 | 0 | 6 |
| 56 | 5700 | 0.000 | 31.4 | 29876 | 2 | 7 |
| 57 | 5800 | 0.000 | 31.4 | 29876 | 2 | 7 |
| 58 | 5900 | 0.000 | 31.4 | 29876 | 2 | 8 |
| 59 | 6000 | 0.000 | 30.3 | 29879 | 2 | 6 |
