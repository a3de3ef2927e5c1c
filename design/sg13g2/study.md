<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the free choices of `choices.toml` (the searched point) and for each alternative of the `[[study]]` list of `sg13g2.toml`, its neighbours, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. The headroom bound at which `godwit size` stops (below) does not stop the sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as searched | none | 51 of 462 | 56.5 | 122.8 | 60.1 | 43.1 | 39660 |
| K = 3 | k = 3 | 53 of 462 | 59.4 | 153.6 | 60.7 | 43.0 | 53614 |
| Ib 15 uA | ib = 1.5e-05 | stopped | | | | | |
| Ib 30 uA | ib = 3e-05 | 56 of 462 | 51.0 | 154.3 | 56.9 | 42.6 | 50975 |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 9.423} | 61 of 462 | 37.5 | 122.8 | 59.4 | 43.5 | 39987 |
| short mirror | ota.mirror = {'l': 0.35, 'gm_id': 9.423} | 57 of 462 | 91.6 | 122.8 | 60.2 | 42.4 | 39608 |
| crossover 1 MHz | crossover = 1000000.0 | 73 of 462 | 56.5 | 122.8 | 75.8 | 37.1 | 82483 |
| legs of 2 um | bias.leg_l = 2.0; bias.vbp2_l = 1.0 | 57 of 462 | 57.8 | 122.8 | 60.1 | 39.3 | 39689 |
| divider 3/7 | divider.units_in = 3 | 53 of 462 | 75.6 | 122.8 | 60.0 | 42.1 | 31795 |
| load near weak inversion | ota.load_cascode = {'l': 1.0, 'gm_id': 24.0}; ota.load = {'l': 1.0, 'gm_id': 24.0} | 53 of 462 | 54.4 | 122.8 | 57.1 | 43.3 | 42501 |

## The bound from the tables

For the searched choices: at each corner, what MP leaves between vdd and ng at 1 mA, against what M10 and M8 above ng need at the least saturation voltage that the pfet table of the corner holds, with their two saturation margins at that corner. No width, length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.

| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |
|---|---|---|---|---|
| tt | 0.381 | 0.101 | 0.303 | 79 |
| slow_hot | 0.367 | 0.134 | 0.309 | 59 |
| fast_cold | 0.367 | 0.079 | 0.197 | 170 |

## What each choice misses

- as searched: vbn1 window, lower edge at fast_cold by 23.8 mV; saturation M3b at fast_cold 1 mA by 23.5 mV; saturation M4b at fast_cold 1 mA by 23.5 mV; vbn1 window, lower edge at tt by 52.1 mV; saturation M3b at tt 1 mA by 51.9 mV; saturation M4b at tt 1 mA by 51.9 mV; saturation M10 at tt 1 mA by 47.8 mV; saturation M9 at tt 1 mA by 47.8 mV; and 43 more
- K = 3: vbn1 window, lower edge at fast_cold by 23.8 mV; saturation M3b at fast_cold 1 mA by 23.5 mV; saturation M4b at fast_cold 1 mA by 23.5 mV; vbn1 window, lower edge at tt by 52.1 mV; saturation M3b at tt 1 mA by 51.9 mV; saturation M4b at tt 1 mA by 51.9 mV; saturation M10 at tt 1 mA by 47.8 mV; saturation M9 at tt 1 mA by 47.8 mV; and 45 more
- Ib 15 uA: stopped: MB6: no leg of L 0.5 um and W of at least 0.15 um puts vbn2 inside 0.468 to 1.001 V at tt
- Ib 30 uA: vbn1 window, lower edge at fast_cold by 24.1 mV; saturation M3b at fast_cold 1 mA by 23.7 mV; saturation M4b at fast_cold 1 mA by 23.7 mV; vbn1 window, lower edge at tt by 52.4 mV; saturation M3b at tt 1 mA by 52.2 mV; saturation M4b at tt 1 mA by 52.2 mV; saturation M6 at slow_hot 20 mA by 20 mV; saturation M10 at tt 1 mA by 48 mV; and 48 more
- long mirror: vbn1 window, lower edge at slow_hot by 42.5 mV; saturation M3b at slow_hot 1 mA by 40.3 mV; saturation M4b at slow_hot 1 mA by 40.3 mV; vbn1 window, lower edge at tt by 54.9 mV; saturation M3b at tt 1 mA by 54.4 mV; saturation M4b at tt 1 mA by 54.4 mV; vbn1 window, lower edge at fast_cold by 20.7 mV; saturation M3b at fast_cold 1 mA by 20.6 mV; and 53 more
- short mirror: vbn1 window, lower edge at fast_cold by 32 mV; saturation M3b at fast_cold 1 mA by 30.9 mV; saturation M4b at fast_cold 1 mA by 30.9 mV; vbn1 window, lower edge at tt by 55.1 mV; saturation M3b at tt 1 mA by 54.6 mV; saturation M4b at tt 1 mA by 54.6 mV; saturation M10 at tt 1 mA by 47.8 mV; saturation M9 at tt 1 mA by 47.8 mV; and 49 more
- crossover 1 MHz: vbn1 window, lower edge at fast_cold by 23.8 mV; saturation M3b at fast_cold 1 mA by 23.5 mV; saturation M4b at fast_cold 1 mA by 23.5 mV; vbn1 window, lower edge at tt by 52.1 mV; saturation M3b at tt 1 mA by 51.9 mV; saturation M4b at tt 1 mA by 51.9 mV; area at all by 4.15e+04 um2; saturation M10 at tt 1 mA by 47.8 mV; and 65 more
- legs of 2 um: saturation M6 at slow_hot 20 mA by 83.6 mV; OTA output, gate reserve at slow_hot 20 mA by 73.4 mV; vbn1 window, lower edge at fast_cold by 39.9 mV; saturation M3b at fast_cold 1 mA by 38 mV; saturation M4b at fast_cold 1 mA by 38 mV; vbn1 window, lower edge at tt by 53.7 mV; saturation M3b at tt 1 mA by 53.3 mV; saturation M4b at tt 1 mA by 53.3 mV; and 49 more
- divider 3/7: vbn1 window, lower edge at fast_cold by 23.8 mV; saturation M3b at fast_cold 1 mA by 23.5 mV; saturation M4b at fast_cold 1 mA by 23.5 mV; vbn1 window, lower edge at tt by 52.1 mV; saturation M3b at tt 1 mA by 51.9 mV; saturation M4b at tt 1 mA by 51.9 mV; saturation M10 at tt 1 mA by 47.8 mV; saturation M9 at tt 1 mA by 47.8 mV; and 45 more
- load near weak inversion: vbn1 window, lower edge at fast_cold by 23.8 mV; saturation M3b at fast_cold 1 mA by 23.5 mV; saturation M4b at fast_cold 1 mA by 23.5 mV; vbn1 window, lower edge at tt by 52.1 mV; saturation M3b at tt 1 mA by 51.9 mV; saturation M4b at tt 1 mA by 51.9 mV; saturation M10 at tt 1 mA by 47.9 mV; saturation M9 at tt 1 mA by 47.9 mV; and 45 more
