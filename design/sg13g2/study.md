<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the design choices of `sg13g2.toml` and for each alternative of its `[[study]]` list, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. Where no divider keeps the output noise within the noise row, the least noisy one is taken, and the headroom bound at which `godwit size` stops (below) does not stop the sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as specified | none | 37 of 166 | 94.5 | 256.3 | 53.0 | 34.5 | 116832 |
| K = 2 | k = 2 | 37 of 166 | 89.3 | 204.2 | 52.6 | 35.0 | 88534 |
| K = 4 | k = 4 | 38 of 166 | 97.0 | 308.3 | 53.2 | 34.2 | 145132 |
| Ib 17 uA | ib = 1.7e-05 | 38 of 166 | 142.6 | 111.6 | 65.7 | 36.2 | 51872 |
| Ib 65 uA | ib = 6.5e-05 | 40 of 166 | 75.3 | 414.1 | 43.9 | 34.5 | 187123 |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 6.0} | 44 of 166 | 44.5 | 256.3 | 52.4 | 29.8 | 116920 |
| short mirror | ota.mirror = {'l': 0.2, 'gm_id': 10.0} | 31 of 166 | 116.5 | 256.3 | 53.3 | 40.5 | 129587 |
| mirror of 1 um | ota.mirror = {'l': 1.0, 'gm_id': 6.0} | 42 of 166 | 53.0 | 256.3 | 52.9 | 29.8 | 116855 |
| crossover 1 MHz | crossover = 1000000.0 | stopped | | | | | |
| legs of 8 um | bias.leg_l = 8.0; bias.vbp2_l = 1.5 | 37 of 166 | 94.5 | 256.3 | 53.0 | 33.1 | 116882 |
| legs of 0.5 um | bias.leg_l = 0.5 | 38 of 166 | 92.9 | 256.3 | 53.0 | 41.3 | 116818 |
| chosen for noise | k = 2; ib = 5e-05; ota.input = {'l': 1.0, 'gm_id': 26.0}; ota.mirror = {'l': 0.7, 'gm_id': 10.0} | 38 of 166 | 54.0 | 254.3 | 31.5 | 41.3 | 110964 |
| load near weak inversion | ota.load_cascode = {'l': 0.5, 'gm_id': 24.0}; ota.load = {'l': 0.35, 'gm_id': 20.0} | stopped | | | | | |

## The bound from the tables

For the choices as specified: at each corner, what MP leaves between vdd and ng at 1 mA, against what M10 and M8 above ng need at the least saturation voltage that the pfet table of the corner holds, with their two saturation margins. No width, length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.

| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |
|---|---|---|---|---|
| tt | 0.353 | 0.101 | 0.303 | 51 |
| slow_hot | 0.333 | 0.134 | 0.369 | -35 |
| fast_cold | 0.343 | 0.079 | 0.257 | 86 |

## What each choice misses

- as specified: saturation M5 at slow_hot 1 mA by 153 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M11 at slow_hot 1 mA by 145 mV; saturation M12 at slow_hot 1 mA by 145 mV; saturation M6 at slow_hot 20 mA by 135 mV; OTA output, gate reserve at slow_hot 20 mA by 120 mV; area at all by 6.68e+04 um2; and 29 more
- K = 2: saturation M5 at slow_hot 1 mA by 153 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M11 at slow_hot 1 mA by 145 mV; saturation M12 at slow_hot 1 mA by 145 mV; saturation M6 at slow_hot 20 mA by 135 mV; OTA output, gate reserve at slow_hot 20 mA by 120 mV; vbn2 window, upper edge at slow_hot by 55.3 mV; and 29 more
- K = 4: saturation M5 at slow_hot 1 mA by 153 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M11 at slow_hot 1 mA by 145 mV; saturation M12 at slow_hot 1 mA by 145 mV; saturation M6 at slow_hot 20 mA by 135 mV; OTA output, gate reserve at slow_hot 20 mA by 120 mV; area at all by 9.51e+04 um2; and 30 more
- Ib 17 uA: OTA output, headroom at slow_hot 1 mA by 149 mV; saturation M8 at slow_hot 1 mA by 149 mV; saturation M5 at slow_hot 1 mA by 140 mV; saturation M11 at slow_hot 1 mA by 140 mV; saturation M12 at slow_hot 1 mA by 140 mV; saturation M6 at slow_hot 20 mA by 123 mV; OTA output, gate reserve at slow_hot 20 mA by 110 mV; output noise at slow_hot 20 mA by 74.6 uV; and 30 more
- Ib 65 uA: saturation M5 at slow_hot 1 mA by 152 mV; saturation M11 at slow_hot 1 mA by 151 mV; saturation M12 at slow_hot 1 mA by 151 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; area at all by 1.37e+05 um2; saturation M6 at slow_hot 20 mA by 135 mV; OTA output, gate reserve at slow_hot 20 mA by 120 mV; and 32 more
- long mirror: saturation M5 at slow_hot 1 mA by 203 mV; saturation M6 at slow_hot 20 mA by 184 mV; saturation M11 at slow_hot 1 mA by 168 mV; saturation M12 at slow_hot 1 mA by 168 mV; OTA output, gate reserve at slow_hot 20 mA by 158 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; vbn2 window, upper edge at slow_hot by 97.4 mV; and 36 more
- short mirror: OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M11 at slow_hot 1 mA by 107 mV; saturation M12 at slow_hot 1 mA by 107 mV; saturation M5 at slow_hot 1 mA by 89 mV; area at all by 7.96e+04 um2; saturation M6 at slow_hot 20 mA by 74 mV; OTA output, gate reserve at slow_hot 20 mA by 69.1 mV; and 23 more
- mirror of 1 um: saturation M5 at slow_hot 1 mA by 195 mV; saturation M6 at slow_hot 20 mA by 176 mV; saturation M11 at slow_hot 1 mA by 174 mV; saturation M12 at slow_hot 1 mA by 174 mV; OTA output, gate reserve at slow_hot 20 mA by 152 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; vbn2 window, upper edge at slow_hot by 90.9 mV; and 34 more
- crossover 1 MHz: stopped: Rz: 293.3 ohm needs a rppd_w1 of 0.87 um, shorter than 1 um
- legs of 8 um: saturation M5 at slow_hot 1 mA by 162 mV; OTA output, headroom at slow_hot 1 mA by 147 mV; saturation M8 at slow_hot 1 mA by 147 mV; saturation M11 at slow_hot 1 mA by 146 mV; saturation M12 at slow_hot 1 mA by 146 mV; saturation M6 at slow_hot 20 mA by 144 mV; OTA output, gate reserve at slow_hot 20 mA by 127 mV; area at all by 6.69e+04 um2; and 29 more
- legs of 0.5 um: OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M5 at slow_hot 1 mA by 68.8 mV; area at all by 6.68e+04 um2; saturation M6 at slow_hot 20 mA by 54.8 mV; OTA output, gate reserve at slow_hot 20 mA by 50.1 mV; vbp2 window, lower edge at slow_hot by 41 mV; saturation M10 at fast_cold 1 mA by 38.2 mV; and 30 more
- chosen for noise: OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; saturation M11 at slow_hot 1 mA by 127 mV; saturation M12 at slow_hot 1 mA by 127 mV; saturation M5 at slow_hot 1 mA by 84.1 mV; saturation M6 at slow_hot 20 mA by 69.8 mV; OTA output, gate reserve at slow_hot 20 mA by 65 mV; area at all by 6.1e+04 um2; and 30 more
- load near weak inversion: stopped: M6 at slow_hot: char/sg13g2/slow_hot/sg13_lv_nmos.csv: sg13_lv_nmos vds -0.00715406 is outside the table's range 0.05 to 1.3
