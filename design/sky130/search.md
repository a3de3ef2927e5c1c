<!-- written by godwit search --kit sky130 --seed 2 (count 6000) -->
# Search of the free choices on SKY130

`godwit search --kit sky130 --seed 2 (count 6000)` searched the free choices of `specs/sky130.toml` by differential evolution (scipy 1.17.1, numpy 2.4.6, python 3.11.7) with a population of 100 points (5 per free choice), 59 generations, deferred updating and no polishing, from a Latin hypercube of seed 2. It made 6000 evaluations on 8 worker(s) in 378 s. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and quiescent current exceed their stretch rows, then by its area.

The first population does not hold the point of the choices that `design/sky130/choices.toml` held before the run.

The best point misses 4 of its 462 checks (summed shortfall 0.910 scales), every one of them listed below.

## Point

| choice | value | range |
|---|---|---|
| k | 3 | 2 to 4 |
| ib | 3.742e-05 | 1e-05 to 4e-05 |
| crossover | 1.831e+06 | 1.2e+06 to 2.5e+06 |
| divider.units | 12 | 6 to 12 |
| divider.units_in | 4 | 1 to 5 |
| pass.l | 0.18 | among 0.15, 0.18, 0.22 |
| bias.leg_l | 1.4 | among 1, 1.4, 2, 4, 8 |
| bias.vbp2_l | 1.4 | among 0.5, 0.7, 1, 1.4, 2 |
| ota.input.l | 0.35 | among 0.35, 0.5, 0.7, 1, 1.4 |
| ota.input.gm_id | 15.72 | 8 to 24 |
| ota.mirror.l | 2 | among 1, 1.4, 2, 4, 8 |
| ota.mirror.gm_id | 18.63 | 8 to 24 |
| ota.mirror_cascode.l | 1 | among 0.5, 1, 2, 4 |
| ota.mirror_cascode.gm_id | 16.38 | 8 to 24 |
| ota.fold_cascode.l | 0.5 | among 0.5, 1, 2, 4 |
| ota.fold_cascode.gm_id | 11.88 | 8 to 24 |
| ota.load_cascode.l | 0.5 | among 0.35, 0.5, 1, 2 |
| ota.load_cascode.gm_id | 15.71 | 8 to 24 |
| ota.load.l | 1 | among 1, 1.4, 2, 4 |
| ota.load.gm_id | 13.89 | 8 to 24 |

## Predicted figures

Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent current (uA) at each locked corner and load, then at each crossing.

| corner | load (mA) | PM | PSRR | noise | Iq |
|---|---|---|---|---|---|
| tt | 1 | 79.7 | 44.6 |  | 186.0 |
| tt | 5 | 109.7 | 44.5 |  | 186.0 |
| tt | 20 | 117.1 | 44.3 | 62.4 | 186.0 |
| slow_hot | 1 | 81.1 | 42.7 |  | 203.9 |
| slow_hot | 5 | 112.4 | 42.7 |  | 203.9 |
| slow_hot | 20 | 119.4 | 42.1 | 66.7 | 203.9 |
| fast_cold | 1 | 77.5 | 47.2 |  | 185.7 |
| fast_cold | 5 | 107.8 | 47.2 |  | 185.7 |
| fast_cold | 20 | 116.3 | 47.0 | 57.7 | 185.7 |
| ff_hot_low | 1 | 64.2 | 47.5 |  |  |
| ff_hot_low | 5 | 100.2 | 47.4 |  |  |
| ff_hot_low | 20 | 114.5 | 46.9 |  |  |
| ss_cold | 1 | 93.4 | 42.3 |  |  |
| ss_cold | 5 | 115.1 | 42.2 |  |  |
| ss_cold | 20 | 119.1 | 41.8 |  |  |
| sf_hot | 1 | 64.4 | 47.6 |  |  |
| sf_hot | 5 | 100.4 | 47.5 |  |  |
| sf_hot | 20 | 114.8 | 46.6 |  |  |
| sf_cold | 1 | 93.9 | 42.2 |  |  |
| sf_cold | 5 | 115.3 | 42.2 |  |  |
| sf_cold | 20 | 119.6 | 42.0 |  |  |
| fs_hot | 1 | 63.8 | 47.6 |  |  |
| fs_hot | 5 | 99.4 | 47.6 |  |  |
| fs_hot | 20 | 114.2 | 47.0 |  |  |
| fs_cold | 1 | 92.7 | 42.3 |  |  |
| fs_cold | 5 | 114.7 | 42.2 |  |  |
| fs_cold | 20 | 119.2 | 42.1 |  |  |
| slow_hot_low | 1 | 64.2 | 47.7 |  |  |
| slow_hot_low | 5 | 99.8 | 47.6 |  |  |
| slow_hot_low | 20 | 114.5 | 46.7 |  |  |
| fast_cold_high | 1 | 93.5 | 42.1 |  |  |
| fast_cold_high | 5 | 114.9 | 42.1 |  |  |
| fast_cold_high | 20 | 119.2 | 42.0 |  |  |

Area estimate 41460 um2.

## Missed checks

| check | where | value | limit | margin |
|---|---|---|---|---|
| area | all | 4.146e+04 | 4.1e+04 | -460 um2 |
| phase margin | fs_hot, 1 mA | 63.78 | 64 | -0.224 deg |
| PSRR at 10 kHz | ss_cold, 20 mA | 41.82 | 42 | -0.181 dB |
| PSRR at 10 kHz | fast_cold_high, 20 mA | 41.96 | 42 | -0.0443 dB |

## Checks nearest their limits

The ten met checks with the least margin, each over the scale of its unit.

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280.1 | 280 | +0.0513 kOhm |
| PSRR at 10 kHz | sf_cold, 20 mA | 42.01 | 42 | +0.0114 dB |
| PSRR at 10 kHz | fs_cold, 20 mA | 42.1 | 42 | +0.0964 dB |
| PSRR at 10 kHz | fast_cold_high, 1 mA | 42.11 | 42 | +0.113 dB |
| PSRR at 10 kHz | slow_hot, 20 mA | 42.12 | 42 | +0.123 dB |
| phase margin | slow_hot_low, 1 mA | 64.15 | 64 | +0.152 deg |
| phase margin | ff_hot_low, 1 mA | 64.17 | 64 | +0.168 deg |
| PSRR at 10 kHz | sf_cold, 1 mA | 42.21 | 42 | +0.208 dB |
| saturation MP | slow_hot, 20 mA | 52.42 | 50 | +2.42 mV |
| PSRR at 10 kHz | fs_cold, 1 mA | 42.27 | 42 | +0.273 dB |

## Best rank by generation

Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and area then rank it. Stopped points ended before their analysis.

| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |
|---|---|---|---|---|---|---|
| 0 | 100 | 55.570 | 26.9 | 56732 | 0 | 49 |
| 1 | 200 | 55.570 | 26.9 | 56732 | 0 | 42 |
| 2 | 300 | 42.703 | 59.2 | 55697 | 0 | 43 |
| 3 | 400 | 42.703 | 59.2 | 55697 | 0 | 33 |
| 4 | 500 | 42.703 | 59.2 | 55697 | 0 | 21 |
| 5 | 600 | 42.204 | 42.8 | 37955 | 0 | 12 |
| 6 | 700 | 33.978 | 35.6 | 27111 | 0 | 14 |
| 7 | 800 | 30.951 | 39.5 | 26134 | 0 | 16 |
| 8 | 900 | 15.825 | 33.2 | 36155 | 0 | 18 |
| 9 | 1000 | 15.825 | 33.2 | 36155 | 0 | 7 |
| 10 | 1100 | 15.825 | 33.2 | 36155 | 0 | 16 |
| 11 | 1200 | 15.717 | 40.2 | 31749 | 0 | 4 |
| 12 | 1300 | 15.717 | 40.2 | 31749 | 0 | 6 |
| 13 | 1400 | 14.809 | 87.9 | 44302 | 0 | 0 |
| 14 | 1500 | 14.809 | 87.9 | 44302 | 0 | 11 |
| 15 | 1600 | 9.798 | 34.3 | 33675 | 0 | 5 |
| 16 | 1700 | 9.798 | 34.3 | 33675 | 0 | 9 |
| 17 | 1800 | 9.798 | 34.3 | 33675 | 0 | 9 |
| 18 | 1900 | 9.798 | 34.3 | 33675 | 0 | 9 |
| 19 | 2000 | 9.591 | 58.1 | 40225 | 0 | 11 |
| 20 | 2100 | 9.591 | 58.1 | 40225 | 0 | 19 |
| 21 | 2200 | 9.591 | 58.1 | 40225 | 0 | 14 |
| 22 | 2300 | 9.591 | 58.1 | 40225 | 0 | 20 |
| 23 | 2400 | 9.591 | 58.1 | 40225 | 0 | 5 |
| 24 | 2500 | 9.591 | 58.1 | 40225 | 0 | 13 |
| 25 | 2600 | 9.591 | 58.1 | 40225 | 0 | 13 |
| 26 | 2700 | 9.591 | 58.1 | 40225 | 0 | 12 |
| 27 | 2800 | 9.591 | 58.1 | 40225 | 0 | 20 |
| 28 | 2900 | 9.591 | 58.1 | 40225 | 0 | 17 |
| 29 | 3000 | 9.591 | 58.1 | 40225 | 0 | 15 |
| 30 | 3100 | 9.591 | 58.1 | 40225 | 0 | 16 |
| 31 | 3200 | 9.591 | 58.1 | 40225 | 0 | 18 |
| 32 | 3300 | 9.591 | 58.1 | 40225 | 0 | 16 |
| 33 | 3400 | 9.591 | 58.1 | 40225 | 0 | 12 |
| 34 | 3500 | 3.785 | 36.6 | 25196 | 0 | 14 |
| 35 | 3600 | 3.785 | 36.6 | 25196 | 0 | 7 |
| 36 | 3700 | 3.785 | 36.6 | 25196 | 0 | 7 |
| 37 | 3800 | 3.785 | 36.6 | 25196 | 0 | 5 |
| 38 | 3900 | 3.785 | 36.6 | 25196 | 0 | 9 |
| 39 | 4000 | 3.785 | 36.6 | 25196 | 0 | 3 |
| 40 | 4100 | 3.785 | 36.6 | 25196 | 0 | 4 |
| 41 | 4200 | 3.785 | 36.6 | 25196 | 0 | 6 |
| 42 | 4300 | 3.785 | 36.6 | 25196 | 0 | 4 |
| 43 | 4400 | 3.785 | 36.6 | 25196 | 0 | 5 |
| 44 | 4500 | 3.785 | 36.6 | 25196 | 0 | 2 |
| 45 | 4600 | 2.115 | 36.8 | 26393 | 0 | 3 |
| 46 | 4700 | 2.115 | 36.8 | 26393 | 0 | 16 |
| 47 | 4800 | 1.796 | 44.7 | 36350 | 0 | 8 |
| 48 | 4900 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 49 | 5000 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 50 | 5100 | 1.796 | 44.7 | 36350 | 0 | 0 |
| 51 | 5200 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 52 | 5300 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 53 | 5400 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 54 | 5500 | 1.796 | 44.7 | 36350 | 0 | 4 |
| 55 | 5600 | 1.796 | 44.7 | 36350 | 0 | 1 |
| 56 | 5700 | 0.910 | 90.6 | 41460 | 0 | 3 |
| 57 | 5800 | 0.910 | 90.6 | 41460 | 0 | 14 |
| 58 | 5900 | 0.910 | 90.6 | 41460 | 0 | 14 |
| 59 | 6000 | 0.910 | 90.6 | 41460 | 0 | 8 |
