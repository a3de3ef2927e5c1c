<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the free choices of `choices.toml` (the searched point) and for each alternative of the `[[study]]` list of `sg13g2.toml`, its neighbours, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. The headroom bound at which `godwit size` stops (below) does not stop the sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as searched | none | 46 of 462 | 56.1 | 132.8 | 62.5 | 43.9 | 49994 |
| K = 3 | k = 3 | 47 of 462 | 59.1 | 166.3 | 63.2 | 43.9 | 65132 |
| Ib 15 uA | ib = 1.5e-05 | 63 of 462 | 70.9 | 79.5 | 65.1 | 43.5 | 28905 |
| Ib 30 uA | ib = 3e-05 | 50 of 462 | 52.6 | 154.3 | 61.2 | 43.9 | 58616 |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 9.423} | 49 of 462 | 37.8 | 132.8 | 61.7 | 44.3 | 50365 |
| short mirror | ota.mirror = {'l': 0.35, 'gm_id': 9.423} | 39 of 462 | 88.0 | 132.8 | 62.6 | 43.4 | 49954 |
| crossover 1 MHz | crossover = 1000000.0 | 69 of 462 | 56.1 | 132.8 | 78.8 | 37.3 | 99809 |
| legs of 2 um | bias.leg_l = 2.0; bias.vbp2_l = 1.0 | 63 of 462 | 56.2 | 132.8 | 62.5 | 42.8 | 50033 |
| divider 3/7 | divider.units_in = 3 | 48 of 462 | 75.0 | 132.8 | 61.5 | 43.0 | 41255 |
| load near weak inversion | ota.load_cascode = {'l': 1.0, 'gm_id': 24.0}; ota.load = {'l': 1.0, 'gm_id': 24.0} | 46 of 462 | 56.0 | 132.8 | 61.1 | 43.9 | 51823 |

## The bound from the tables

For the searched choices: at each corner, what MP leaves between vdd and ng at 1 mA, against what M10 and M8 above ng need at the least saturation voltage that the pfet table of the corner holds, with their two saturation margins at that corner. No width, length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.

| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |
|---|---|---|---|---|
| tt | 0.371 | 0.101 | 0.303 | 68 |
| slow_hot | 0.343 | 0.134 | 0.309 | 35 |
| fast_cold | 0.365 | 0.079 | 0.197 | 167 |

## What each choice misses

- as searched: saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.7 mV; saturation M9 at slow_hot 1 mA by 16.7 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; saturation M10 at fast_cold 1 mA by 15.9 mV; saturation M9 at fast_cold 1 mA by 15.9 mV; and 38 more
- K = 3: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.8 mV; saturation M9 at slow_hot 1 mA by 16.8 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; saturation M10 at fast_cold 1 mA by 16 mV; saturation M9 at fast_cold 1 mA by 16 mV; and 39 more
- Ib 15 uA: vbn2 window, lower edge at slow_hot by 33.2 mV; saturation M3a at slow_hot 1 mA by 31.8 mV; saturation M4a at slow_hot 1 mA by 31.8 mV; saturation M3a at tt 1 mA by 48.7 mV; saturation M4a at tt 1 mA by 48.7 mV; vbn2 window, lower edge at tt by 48.6 mV; saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; and 55 more
- Ib 30 uA: saturation M6 at slow_hot 20 mA by 24.4 mV; OTA output, gate reserve at slow_hot 20 mA by 20.9 mV; saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.8 mV; saturation M9 at slow_hot 1 mA by 16.8 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; and 42 more
- long mirror: vbn1 window, lower edge at slow_hot by 32.9 mV; saturation M3b at slow_hot 1 mA by 31.6 mV; saturation M4b at slow_hot 1 mA by 31.6 mV; saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M11 at slow_hot 1 mA by 18.2 mV; saturation M12 at slow_hot 1 mA by 18.2 mV; and 41 more
- short mirror: saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.7 mV; saturation M9 at slow_hot 1 mA by 16.7 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; saturation M10 at fast_cold 1 mA by 15.9 mV; saturation M9 at fast_cold 1 mA by 15.9 mV; and 31 more
- crossover 1 MHz: area at all by 4.98e+04 um2; saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.7 mV; saturation M9 at slow_hot 1 mA by 16.7 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; saturation M10 at fast_cold 1 mA by 15.9 mV; and 61 more
- legs of 2 um: saturation M6 at slow_hot 20 mA by 54.3 mV; OTA output, gate reserve at slow_hot 20 mA by 48.7 mV; vbn1 window, lower edge at fast_cold by 29.9 mV; saturation M3b at fast_cold 1 mA by 28.9 mV; saturation M4b at fast_cold 1 mA by 28.9 mV; vbn1 window, lower edge at slow_hot by 22.1 mV; saturation M3b at slow_hot 1 mA by 21.8 mV; saturation M4b at slow_hot 1 mA by 21.8 mV; and 55 more
- divider 3/7: saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 16.7 mV; saturation M9 at slow_hot 1 mA by 16.7 mV; vbp2 window, upper edge at slow_hot by 16.1 mV; saturation M10 at fast_cold 1 mA by 15.9 mV; saturation M9 at fast_cold 1 mA by 15.9 mV; and 40 more
- load near weak inversion: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M10 at slow_hot 1 mA by 17.2 mV; saturation M9 at slow_hot 1 mA by 17.2 mV; vbp2 window, upper edge at slow_hot by 16.6 mV; saturation M10 at fast_cold 1 mA by 16.5 mV; saturation M9 at fast_cold 1 mA by 16.5 mV; and 38 more
