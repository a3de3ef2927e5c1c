<!-- written by godwit study --kit sg13g2 -->
# Study of the design choices on sg13g2

`godwit study --kit sg13g2` sizes `rfc_ldo` on the gm/ID path for the design choices of `sg13g2.toml` and for each alternative of its `[[study]]` list, and holds every one to the same checks as `godwit size`, with the corners and rows of `ldo_sg13g2.limits.toml`. A row that stops before the analysis gives the reason. Figures are predictions at the worst locked corner and load: output noise (uV), quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).

| choice | changes | checks failed | noise | Iq | PM | PSRR | area |
|---|---|---|---|---|---|---|---|
| as specified | none | stopped | | | | | |
| K = 2 | k = 2 | stopped | | | | | |
| K = 4 | k = 4 | stopped | | | | | |
| Ib 17 uA | ib = 1.7e-05 | stopped | | | | | |
| Ib 65 uA | ib = 6.5e-05 | stopped | | | | | |
| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 6.0} | 44 of 166 | 44.5 | 256.3 | 52.4 | 29.8 | 116920 |
| short mirror | ota.mirror = {'l': 0.2, 'gm_id': 10.0} | stopped | | | | | |
| crossover 1 MHz | crossover = 1000000.0 | stopped | | | | | |
| Ib 65 uA, crossover 1 MHz | ib = 6.5e-05; crossover = 1000000.0 | stopped | | | | | |

## What each choice misses

- as specified: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 94.9 uV at slow_hot
- K = 2: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 89.8 uV at slow_hot
- K = 4: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 97.5 uV at slow_hot
- Ib 17 uA: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 143.2 uV at slow_hot
- Ib 65 uA: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 75.6 uV at slow_hot
- long mirror: saturation M5 at slow_hot 1 mA by 203 mV; saturation M6 at slow_hot 20 mA by 184 mV; saturation M11 at slow_hot 1 mA by 168 mV; saturation M12 at slow_hot 1 mA by 168 mV; OTA output, gate reserve at slow_hot 20 mA by 158 mV; OTA output, headroom at slow_hot 1 mA by 150 mV; saturation M8 at slow_hot 1 mA by 150 mV; vbn2 window, upper edge at slow_hot by 97.4 mV; and 36 more
- short mirror: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/9, gives 117.0 uV at slow_hot
- crossover 1 MHz: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 94.9 uV at slow_hot
- Ib 65 uA, crossover 1 MHz: stopped: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 5/10, gives 75.6 uV at slow_hot
