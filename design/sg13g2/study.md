<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the design choices of `sg13g2.toml` and for each alternative of its `[[study]]` list, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. Where no divider keeps the output noise within the noise row, the least noisy one is taken, and the headroom bound at which `godwit size` stops (below) does not stop the sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as specified | none | 98 of 462 | 92.5 | 256.3 | 53.0 | 41.3 | 116838 |
| K = 2 | k = 2 | 96 of 462 | 87.5 | 204.2 | 52.6 | 41.5 | 88539 |
| K = 4 | k = 4 | 99 of 462 | 95.0 | 308.3 | 53.2 | 41.1 | 145137 |
| Ib 17 uA | ib = 1.7e-05 | 94 of 462 | 139.4 | 111.6 | 65.7 | 41.0 | 51874 |
| Ib 65 uA | ib = 6.5e-05 | 103 of 462 | 73.7 | 414.1 | 44.1 | 41.4 | 188406 |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 6.0} | 126 of 462 | 44.0 | 256.3 | 52.4 | 31.1 | 116922 |
| short mirror | ota.mirror = {'l': 0.2, 'gm_id': 10.0} | 69 of 462 | 113.3 | 256.3 | 53.3 | 42.1 | 129599 |
| mirror of 1 um | ota.mirror = {'l': 1.0, 'gm_id': 6.0} | 116 of 462 | 52.3 | 256.3 | 52.9 | 31.1 | 116857 |
| crossover 1 MHz | crossover = 1000000.0 | stopped | | | | | |
| legs of 8 um | bias.leg_l = 8.0; bias.vbp2_l = 1.5 | 99 of 462 | 92.7 | 256.3 | 53.0 | 41.2 | 116898 |
| legs of 0.5 um | bias.leg_l = 0.5 | 92 of 462 | 90.3 | 256.3 | 53.0 | 41.4 | 116819 |
| chosen for noise | k = 2; ib = 5e-05; ota.input = {'l': 1.0, 'gm_id': 26.0}; ota.mirror = {'l': 0.7, 'gm_id': 10.0} | 102 of 462 | 53.0 | 254.3 | 31.7 | 42.8 | 112251 |
| load near weak inversion | ota.load_cascode = {'l': 0.5, 'gm_id': 24.0}; ota.load = {'l': 0.35, 'gm_id': 20.0} | 94 of 462 | 91.2 | 256.3 | 52.9 | 41.0 | 117274 |

## The bound from the tables

For the choices as specified: at each corner, what MP leaves between vdd and ng at 1 mA, against what M10 and M8 above ng need at the least saturation voltage that the pfet table of the corner holds, with their two saturation margins. No width, length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.

| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |
|---|---|---|---|---|
| tt | 0.353 | 0.101 | 0.303 | 51 |
| slow_hot | 0.333 | 0.134 | 0.369 | -35 |
| fast_cold | 0.343 | 0.079 | 0.257 | 86 |

## What each choice misses

- as specified: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; vbn1 window, lower edge at fast_cold by 79.3 mV; saturation M3b at fast_cold 1 mA by 76.5 mV; saturation M4b at fast_cold 1 mA by 76.5 mV; vbn2 window, lower edge at fast_cold by 75.9 mV; saturation M3a at fast_cold 1 mA by 73.4 mV; and 90 more
- K = 2: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; vbn1 window, lower edge at fast_cold by 79.3 mV; saturation M3b at fast_cold 1 mA by 76.5 mV; saturation M4b at fast_cold 1 mA by 76.5 mV; vbn2 window, lower edge at fast_cold by 75.9 mV; saturation M3a at fast_cold 1 mA by 73.4 mV; and 88 more
- K = 4: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; area at all by 9.51e+04 um2; vbn1 window, lower edge at fast_cold by 79.3 mV; saturation M3b at fast_cold 1 mA by 76.5 mV; saturation M4b at fast_cold 1 mA by 76.5 mV; vbn2 window, lower edge at fast_cold by 75.9 mV; and 91 more
- Ib 17 uA: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; vbn1 window, lower edge at fast_cold by 81.2 mV; saturation M3b at fast_cold 1 mA by 78.2 mV; saturation M4b at fast_cold 1 mA by 78.2 mV; vbn2 window, lower edge at fast_cold by 77.3 mV; saturation M3a at fast_cold 1 mA by 74.7 mV; and 86 more
- Ib 65 uA: area at all by 1.38e+05 um2; vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; vbn1 window, lower edge at fast_cold by 79.9 mV; saturation M3b at fast_cold 1 mA by 77 mV; saturation M4b at fast_cold 1 mA by 77 mV; vbn2 window, lower edge at fast_cold by 76.8 mV; and 95 more
- long mirror: saturation M5 at slow_hot 1 mA by 195 mV; vbn2 window, upper edge at slow_hot by 177 mV; saturation M6 at slow_hot 20 mA by 176 mV; OTA output, gate reserve at slow_hot 20 mA by 152 mV; vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; saturation M11 at slow_hot 1 mA by 113 mV; and 118 more
- short mirror: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; area at all by 7.96e+04 um2; vbn1 window, lower edge at fast_cold by 79.3 mV; saturation M3b at fast_cold 1 mA by 76.5 mV; saturation M4b at fast_cold 1 mA by 76.5 mV; vbn2 window, lower edge at fast_cold by 57.5 mV; and 61 more
- mirror of 1 um: saturation M5 at slow_hot 1 mA by 187 mV; vbn2 window, upper edge at slow_hot by 170 mV; saturation M6 at slow_hot 20 mA by 169 mV; OTA output, gate reserve at slow_hot 20 mA by 147 mV; vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; saturation M11 at slow_hot 1 mA by 85 mV; and 108 more
- crossover 1 MHz: stopped: Rz: 293.3 ohm needs a rppd_w1 of 0.87 um, shorter than 1 um
- legs of 8 um: vbp2 window, lower edge at slow_hot by 128 mV; OTA output, headroom at slow_hot 1 mA by 123 mV; saturation M8 at slow_hot 1 mA by 123 mV; vbn1 window, lower edge at fast_cold by 80.4 mV; vbn2 window, lower edge at fast_cold by 77.6 mV; saturation M3b at fast_cold 1 mA by 77.5 mV; saturation M4b at fast_cold 1 mA by 77.5 mV; saturation M3a at fast_cold 1 mA by 74.9 mV; and 91 more
- legs of 0.5 um: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; area at all by 6.68e+04 um2; vbn1 window, lower edge at fast_cold by 59 mV; vbn2 window, lower edge at fast_cold by 59 mV; saturation M3a at fast_cold 1 mA by 58.1 mV; saturation M3b at fast_cold 1 mA by 58.1 mV; and 84 more
- chosen for noise: vbp2 window, lower edge at slow_hot by 126 mV; OTA output, headroom at slow_hot 1 mA by 121 mV; saturation M8 at slow_hot 1 mA by 121 mV; vbn1 window, lower edge at fast_cold by 65.1 mV; saturation M11 at slow_hot 1 mA by 65.1 mV; saturation M12 at slow_hot 1 mA by 65.1 mV; saturation M3b at fast_cold 1 mA by 63.7 mV; saturation M4b at fast_cold 1 mA by 63.7 mV; and 94 more
- load near weak inversion: vbn1 window, lower edge at fast_cold by 79.3 mV; saturation M6 at slow_hot 20 mA by 77.8 mV; saturation M3b at fast_cold 1 mA by 76.5 mV; saturation M4b at fast_cold 1 mA by 76.5 mV; OTA output, gate reserve at slow_hot 20 mA by 72.8 mV; area at all by 6.73e+04 um2; vbn2 window, lower edge at fast_cold by 65.2 mV; saturation M3a at fast_cold 1 mA by 63.8 mV; and 86 more
