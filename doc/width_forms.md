<!-- written by doc/width_forms.py -->
# Two forms of the width correction

Run of `doc/width_forms.py` on commit 84148f8b913f: the width deck of `godwit char` at tt for each device of both kits, every finger narrower than the tables' 10 um at every tabled length and each drain voltage of the correction. Each form is held to the measured drain current at every VGS of the 25 mV sweep from 0.1 V below the 10 um finger's constant-current threshold (ID = 100 nA W/L), in moderate inversion, but from at least 0.1 V above the sweep's start so that both forms read the 10 um curve inside the sweep, to where its gm/ID falls to 5 1/V. The figure of a finger is the largest misfit of its current there.

- factor and shift: ID/W(w, VGS) = factor x ID/W(10 um, VGS - shift), one factor and one shift per finger, fitted by least squares in log ID;
- shift curve: the VGS shift at equal ID/W at the overdrives -0.2, -0.15, -0.1, -0.05, +0, +0.05, +0.1, +0.15, +0.2, +0.25, +0.3, +0.4, +0.5, +0.6 V above the 10 um finger's threshold, read linearly in between, as `godwit char` writes it.

| kit | device | fingers | factor and shift: over 3% | largest | where (L, VDS, W) | shift curve: over 3% | largest | where (L, VDS, W) |
|---|---|---|---|---|---|---|---|---|
| sky130 | nfet_01v8 | 576 | 298 | 17.6 % | 0.15, 0.9, 4.53 | 0 | 1.5 % | 0.18, 0.15, 0.42 |
| sky130 | pfet_01v8 | 576 | 28 | 7.9 % | 0.15, 0.9, 0.42 | 0 | 0.8 % | 0.15, 0.15, 0.55 |
| sg13g2 | sg13_lv_nmos | 576 | 79 | 9.1 % | 0.13, 0.6, 0.15 | 0 | 1.8 % | 2, 0.45, 0.15 |
| sg13g2 | sg13_lv_pmos | 576 | 137 | 14.4 % | 0.2, 0.6, 0.21 | 0 | 1.7 % | 4, 0.6, 0.61 |

The shift curve is the form that `godwit char` writes and the sizing paths read.
