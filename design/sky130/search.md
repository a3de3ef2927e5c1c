<!-- written by godwit search --kit sky130 --seed 1 (count 6000) -->
# Search of the free choices on SKY130

`godwit search --kit sky130 --seed 1 (count 6000)` searched the free choices of `specs/sky130.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 1. It made 6000 evaluations on 8 worker(s) in 371 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sky130/choices.toml` held before the run.

The best point meets every one of its 462 checks.

## Point

| choice | value | range |
|---|---|---|
| k | 2 | 2 to 4 |
| ib | 3.317e-05 | 1e-05 to 4e-05 |
| crossover | 1.859e+06 | 1.2e+06 to 2.5e+06 |
| divider.units | 9 | 6 to 12 |
| divider.units_in | 3 | 1 to 5 |
| pass.l | 0.18 | among 0.15, 0.18, 0.22 |
| bias.leg_l | 1.4 | among 1, 1.4, 2, 4, 8 |
| bias.vbp2_l | 1 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.35 | among 0.35, 0.5, 0.7, 1, 1.4 |
| ota.input.gm_id | 15.72 | 8 to 24 |
| ota.mirror.l | 4 | among 1, 1.4, 2, 4, 8 |
| ota.mirror.gm_id | 13.72 | 8 to 24 |
| ota.mirror_cascode.l | 0.5 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 20.38 | 8 to 24 |
| ota.fold_cascode.l | 1 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 22.61 | 8 to 24 |
| ota.load_cascode.l | 1 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 13.44 | 8 to 24 |
| ota.load.l | 1 | among 1, 1.4, 2, 4 |
| ota.load.gm_id | 14.95 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 77.2 | 45.0 |  | 132.2 |
| tt | 5 | 108.5 | 44.9 |  | 132.2 |
| tt | 20 | 116.8 | 44.7 | 52.4 | 132.2 |
| slow_hot | 1 | 78.9 | 43.1 |  | 144.5 |
| slow_hot | 5 | 111.3 | 43.1 |  | 144.5 |
| slow_hot | 20 | 119.5 | 42.6 | 58.6 | 144.5 |
| fast_cold | 1 | 74.6 | 47.7 |  | 132.3 |
| fast_cold | 5 | 106.0 | 47.6 |  | 132.3 |
| fast_cold | 20 | 115.5 | 47.5 | 47.3 | 132.3 |
| ff_hot_low | 1 | 61.2 | 47.9 |  |  |
| ff_hot_low | 5 | 96.4 | 47.8 |  |  |
| ff_hot_low | 20 | 112.7 | 47.4 |  |  |
| ss_cold | 1 | 91.8 | 42.9 |  |  |
| ss_cold | 5 | 115.0 | 42.9 |  |  |
| ss_cold | 20 | 119.4 | 42.6 |  |  |
| sf_hot | 1 | 61.5 | 48.0 |  |  |
| sf_hot | 5 | 96.7 | 47.9 |  |  |
| sf_hot | 20 | 113.1 | 47.5 |  |  |
| sf_cold | 1 | 92.4 | 42.7 |  |  |
| sf_cold | 5 | 115.3 | 42.7 |  |  |
| sf_cold | 20 | 120.0 | 42.6 |  |  |
| fs_hot | 1 | 60.8 | 48.0 |  |  |
| fs_hot | 5 | 95.5 | 48.0 |  |  |
| fs_hot | 20 | 112.4 | 47.5 |  |  |
| fs_cold | 1 | 90.9 | 42.8 |  |  |
| fs_cold | 5 | 114.6 | 42.8 |  |  |
| fs_cold | 20 | 119.5 | 42.6 |  |  |
| slow_hot_low | 1 | 61.3 | 48.1 |  |  |
| slow_hot_low | 5 | 95.9 | 48.1 |  |  |
| slow_hot_low | 20 | 112.7 | 47.5 |  |  |
| fast_cold_high | 1 | 91.8 | 42.6 |  |  |
| fast_cold_high | 5 | 114.9 | 42.6 |  |  |
| fast_cold_high | 20 | 119.5 | 42.5 |  |  |

Area estimate 31619 um2.

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 | 280 | +0.0221 kOhm |
| saturation MP | slow_hot, 20 mA | 52.42 | 50 | +2.42 mV |
| PSRR at 10 kHz | fast_cold_high, 20 mA | 42.49 | 42 | +0.493 dB |
| PSRR at 10 kHz | slow_hot, 20 mA | 42.56 | 42 | +0.559 dB |
| PSRR at 10 kHz | sf_cold, 20 mA | 42.58 | 42 | +0.584 dB |
| PSRR at 10 kHz | ss_cold, 20 mA | 42.6 | 42 | +0.602 dB |
| PSRR at 10 kHz | fast_cold_high, 1 mA | 42.61 | 42 | +0.612 dB |
| PSRR at 10 kHz | fs_cold, 20 mA | 42.64 | 42 | +0.643 dB |
| PSRR at 10 kHz | sf_cold, 1 mA | 42.72 | 42 | +0.719 dB |
| PSRR at 10 kHz | fs_cold, 1 mA | 42.78 | 42 | +0.778 dB |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 181.075 | 33.8 | 35086 | 0 | 49 |
| 1 | 200 | 75.014 | 71.5 | 35165 | 0 | 52 |
| 2 | 300 | 59.088 | 97.7 | 55379 | 0 | 40 |
| 3 | 400 | 18.768 | 26.8 | 37420 | 0 | 36 |
| 4 | 500 | 18.768 | 26.8 | 37420 | 0 | 25 |
| 5 | 600 | 18.768 | 26.8 | 37420 | 0 | 18 |
| 6 | 700 | 18.768 | 26.8 | 37420 | 0 | 13 |
| 7 | 800 | 8.677 | 33.2 | 21722 | 0 | 6 |
| 8 | 900 | 8.677 | 33.2 | 21722 | 0 | 20 |
| 9 | 1000 | 8.677 | 33.2 | 21722 | 0 | 11 |
| 10 | 1100 | 8.677 | 33.2 | 21722 | 0 | 19 |
| 11 | 1200 | 8.677 | 33.2 | 21722 | 0 | 8 |
| 12 | 1300 | 8.677 | 33.2 | 21722 | 0 | 7 |
| 13 | 1400 | 7.257 | 76.0 | 38762 | 0 | 8 |
| 14 | 1500 | 3.725 | 42.8 | 26418 | 0 | 15 |
| 15 | 1600 | 3.725 | 42.8 | 26418 | 0 | 13 |
| 16 | 1700 | 3.725 | 42.8 | 26418 | 0 | 11 |
| 17 | 1800 | 3.725 | 42.8 | 26418 | 0 | 6 |
| 18 | 1900 | 3.725 | 42.8 | 26418 | 0 | 2 |
| 19 | 2000 | 3.009 | 77.7 | 44816 | 0 | 3 |
| 20 | 2100 | 3.009 | 77.7 | 44816 | 0 | 9 |
| 21 | 2200 | 3.009 | 77.7 | 44816 | 0 | 5 |
| 22 | 2300 | 0.248 | 37.2 | 48437 | 0 | 6 |
| 23 | 2400 | 0.248 | 37.2 | 48437 | 0 | 0 |
| 24 | 2500 | 0.248 | 37.2 | 48437 | 0 | 5 |
| 25 | 2600 | 0.248 | 37.2 | 48437 | 0 | 0 |
| 26 | 2700 | 0.098 | 40.6 | 33181 | 0 | 8 |
| 27 | 2800 | 0.098 | 40.6 | 33181 | 0 | 2 |
| 28 | 2900 | 0.098 | 40.6 | 33181 | 0 | 4 |
| 29 | 3000 | 0.098 | 40.6 | 33181 | 0 | 6 |
| 30 | 3100 | 0.098 | 40.6 | 33181 | 0 | 3 |
| 31 | 3200 | 0.098 | 40.6 | 33181 | 0 | 5 |
| 32 | 3300 | 0.073 | 36.1 | 25360 | 0 | 3 |
| 33 | 3400 | 0.073 | 36.1 | 25360 | 0 | 6 |
| 34 | 3500 | 0.073 | 36.1 | 25360 | 0 | 13 |
| 35 | 3600 | 0.000 | 41.3 | 34020 | 2 | 5 |
| 36 | 3700 | 0.000 | 41.3 | 34020 | 0 | 17 |
| 37 | 3800 | 0.000 | 30.7 | 31093 | 2 | 7 |
| 38 | 3900 | 0.000 | 30.7 | 31093 | 0 | 6 |
| 39 | 4000 | 0.000 | 30.7 | 31093 | 1 | 15 |
| 40 | 4100 | 0.000 | 30.7 | 31093 | 1 | 15 |
| 41 | 4200 | 0.000 | 30.7 | 31093 | 0 | 5 |
| 42 | 4300 | 0.000 | 30.7 | 31093 | 1 | 11 |
| 43 | 4400 | 0.000 | 30.7 | 31093 | 0 | 10 |
| 44 | 4500 | 0.000 | 30.7 | 31093 | 1 | 15 |
| 45 | 4600 | 0.000 | 30.7 | 31093 | 1 | 9 |
| 46 | 4700 | 0.000 | 30.7 | 31093 | 1 | 12 |
| 47 | 4800 | 0.000 | 30.7 | 31093 | 0 | 8 |
| 48 | 4900 | 0.000 | 29.8 | 36297 | 1 | 11 |
| 49 | 5000 | 0.000 | 29.8 | 36297 | 0 | 21 |
| 50 | 5100 | 0.000 | 29.8 | 36297 | 0 | 10 |
| 51 | 5200 | 0.000 | 29.8 | 36297 | 0 | 8 |
| 52 | 5300 | 0.000 | 29.8 | 36297 | 1 | 10 |
| 53 | 5400 | 0.000 | 29.8 | 36297 | 0 | 13 |
| 54 | 5500 | 0.000 | 29.2 | 30191 | 3 | 3 |
| 55 | 5600 | 0.000 | 29.2 | 30191 | 1 | 2 |
| 56 | 5700 | 0.000 | 29.2 | 30191 | 0 | 4 |
| 57 | 5800 | 0.000 | 29.2 | 30191 | 1 | 7 |
| 58 | 5900 | 0.000 | 28.6 | 31619 | 2 | 5 |
| 59 | 6000 | 0.000 | 28.6 | 31619 | 1 | 9 |
