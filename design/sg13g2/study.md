<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the free choices of `choices.toml` (the searched point) and for each alternative of the `[[study]]` list of `sg13g2.toml`, its neighbours, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. The headroom bound at which `godwit size` stops (below) does not stop the sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as searched | none | 40 of 462 | 56.6 | 122.1 | 60.0 | 42.8 | 39666 |
| K = 3 | k = 3 | 41 of 462 | 59.6 | 152.7 | 60.7 | 42.6 | 53622 |
| Ib 15 uA | ib = 1.5e-05 | 57 of 462 | 69.5 | 78.9 | 65.4 | 43.2 | 25090 |
| Ib 30 uA | ib = 3e-05 | 46 of 462 | 50.9 | 153.7 | 56.8 | 41.7 | 50987 |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 9.423} | 50 of 462 | 37.6 | 122.1 | 59.3 | 43.2 | 39999 |
| short mirror | ota.mirror = {'l': 0.35, 'gm_id': 9.423} | 38 of 462 | 90.5 | 122.1 | 60.1 | 42.1 | 39611 |
| crossover 1 MHz | crossover = 1000000.0 | 61 of 462 | 56.6 | 122.1 | 75.8 | 37.0 | 82488 |
| legs of 2 um | bias.leg_l = 2.0; bias.vbp2_l = 1.0 | 49 of 462 | 56.6 | 122.1 | 60.0 | 39.8 | 39698 |
| divider 3/7 | divider.units_in = 3 | 40 of 462 | 75.7 | 122.1 | 59.9 | 41.7 | 31800 |
| load near weak inversion | ota.load_cascode = {'l': 1.0, 'gm_id': 24.0}; ota.load = {'l': 1.0, 'gm_id': 24.0} | 42 of 462 | 54.5 | 122.1 | 57.0 | 42.7 | 42506 |

## The bound from the tables

For the searched choices: at each corner, what MP leaves between vdd and ng at 1 mA, against what M10 and M8 above ng need at the least saturation voltage that the pfet table of the corner holds, with their two saturation margins at that corner. No width, length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.

| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |
|---|---|---|---|---|
| tt | 0.381 | 0.101 | 0.303 | 79 |
| slow_hot | 0.367 | 0.134 | 0.309 | 59 |
| fast_cold | 0.367 | 0.079 | 0.197 | 170 |

## What each choice misses

- as searched: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.7 mV; saturation M3b at fast_cold 1 mA by 18.5 mV; saturation M4b at fast_cold 1 mA by 18.5 mV; vbn1 window, lower edge at fast_cold by 18.3 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; saturation M9 at fast_cold 1 mA by 18.2 mV; and 32 more
- K = 3: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.6 mV; saturation M3b at fast_cold 1 mA by 18.5 mV; saturation M4b at fast_cold 1 mA by 18.5 mV; vbn1 window, lower edge at fast_cold by 18.3 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; saturation M9 at fast_cold 1 mA by 18.2 mV; and 33 more
- Ib 15 uA: vbn2 window, lower edge at fast_cold by 36.1 mV; saturation M3a at fast_cold 1 mA by 34.6 mV; saturation M4a at fast_cold 1 mA by 34.6 mV; vbn1 window, lower edge at fast_cold by 28.7 mV; saturation M3b at fast_cold 1 mA by 27.9 mV; saturation M4b at fast_cold 1 mA by 27.9 mV; saturation M10 at tt 1 mA by 48.1 mV; saturation M9 at tt 1 mA by 48.1 mV; and 49 more
- Ib 30 uA: saturation M6 at slow_hot 20 mA by 59.9 mV; OTA output, gate reserve at slow_hot 20 mA by 54.5 mV; saturation M10 at tt 1 mA by 48.2 mV; saturation M9 at tt 1 mA by 48.2 mV; vbp2 window, upper edge at tt by 47.9 mV; saturation M10 at fast_cold 1 mA by 18.1 mV; saturation M9 at fast_cold 1 mA by 18.1 mV; vbp2 window, upper edge at fast_cold by 17.8 mV; and 38 more
- long mirror: saturation M11 at slow_hot 1 mA by 20.7 mV; saturation M12 at slow_hot 1 mA by 20.7 mV; saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.7 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; saturation M9 at fast_cold 1 mA by 18.2 mV; vbp2 window, upper edge at fast_cold by 18 mV; and 42 more
- short mirror: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.7 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; saturation M9 at fast_cold 1 mA by 18.2 mV; vbp2 window, upper edge at fast_cold by 18 mV; saturation M10 at slow_hot 1 mA by 14.8 mV; saturation M9 at slow_hot 1 mA by 14.8 mV; and 30 more
- crossover 1 MHz: area at all by 4.15e+04 um2; saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.7 mV; saturation M3b at fast_cold 1 mA by 18.5 mV; saturation M4b at fast_cold 1 mA by 18.5 mV; vbn1 window, lower edge at fast_cold by 18.3 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; and 53 more
- legs of 2 um: saturation M6 at slow_hot 20 mA by 78.7 mV; OTA output, gate reserve at slow_hot 20 mA by 69.5 mV; vbn1 window, lower edge at fast_cold by 33.7 mV; saturation M3b at fast_cold 1 mA by 32.4 mV; saturation M4b at fast_cold 1 mA by 32.4 mV; vbn1 window, lower edge at tt by 50.9 mV; saturation M3b at tt 1 mA by 50.8 mV; saturation M4b at tt 1 mA by 50.8 mV; and 41 more
- divider 3/7: saturation M10 at tt 1 mA by 48 mV; saturation M9 at tt 1 mA by 48 mV; vbp2 window, upper edge at tt by 47.7 mV; saturation M3b at fast_cold 1 mA by 18.5 mV; saturation M4b at fast_cold 1 mA by 18.5 mV; vbn1 window, lower edge at fast_cold by 18.3 mV; saturation M10 at fast_cold 1 mA by 18.2 mV; saturation M9 at fast_cold 1 mA by 18.2 mV; and 32 more
- load near weak inversion: saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; vbp2 window, upper edge at tt by 47.5 mV; saturation M3b at fast_cold 1 mA by 18.5 mV; saturation M4b at fast_cold 1 mA by 18.5 mV; vbn1 window, lower edge at fast_cold by 18.3 mV; saturation M10 at fast_cold 1 mA by 16.7 mV; saturation M9 at fast_cold 1 mA by 16.7 mV; and 34 more
