<!-- written by godwit char-doc from char/sky130 and char/sg13g2 -->
# Device characterisation

The sizing tool reads device data that it measures itself in ngspice. `godwit char --kit K` sweeps each core device of a kit at every condition and writes `char/<kit>/<condition>/<device>.csv` and `char/<kit>/summary.csv`. `godwit compare --kit K` holds each kind of figure against a second simulation at one point and writes `char/<kit>/comparisons.csv`. Every figure below is read from those files, so it comes from the last `godwit char` and `godwit compare` runs of the kit.

## Method

Each device is drawn 10 um wide in one finger. The conditions are the three corners of the locked limits file and the process corners tt, ss, ff, sf and fs at nominal supply and 27 C. Every voltage is a magnitude referred to the source, so PMOS figures read as VSG, VSD and VBS.

The threshold VTH is where the tangent to the square root of the drain current, at its steepest point, meets zero. The drain current comes from a 1 mV sweep of VGS with VSB = 0 and VDS at half the nominal supply (0.9 V on SKY130, 0.6 V on SG13G2), and the steepest point is checked to lie in saturation. beta-prime is 2 ID L / (W VOV^2) from one operating point at VOV = 0.2 V above that threshold, with the drawn W and L. At the same bias a .noise run gives the input-referred density S(f), and the flicker coefficient kf and exponent af fit S(f) = kf / (W L f^af) at 10 Hz and 1 kHz after the white floor at 100 MHz is removed. The drain current is read through a current-controlled source, which adds no noise.

The gm/ID tables hold ID/W, gm/ID, gds/ID, the model's vth and its saturation voltage against VGS in 25 mV steps, at each tabled length, drain voltage and source-bulk voltage. The lookup reads the eight tabled curves around a query in log L, VDS and VSB at the same distance above each curve's own constant-current threshold (ID = 100 nA W/L), and blends them linearly. A query outside the grid is refused.

A finger narrower than the tables' 10 um carries a different ID/W. `godwit char` measures one finger at 13 widths spaced in log from the kit's least width to 10 um, at every tabled length and condition, VSB 0 and the tables' drain voltages from 0.15 V, near the saturation edge, to the threshold VDS, deep in saturation, and writes `char/<kit>/<condition>/<device>_widths.csv`. The correction is a VGS shift at equal ID/W: at each of the overdrives -0.2, -0.15, -0.1, -0.05, +0, +0.05, +0.1, +0.15, +0.2, +0.25, +0.3, +0.4, +0.5, +0.6 V about the 10 um finger's constant-current threshold, the VGS that the narrower finger needs for the same ID/W, less the 10 um finger's VGS. The gm/ID path reads a finger's shift in log W and log L between the measured widths and lengths, linearly in VDS and in overdrive, raises VGS and VTH by it, and divides gm/ID by one plus its slope against the overdrive; the square-law path raises VTH by the shift at the threshold and scales beta-prime by the current that the shifted curve carries 0.2 V above it. Where the kit's model refuses a width and length at a condition, ngspice stops on its parameter check; that pair has no row, the file names it, and a finger read from it is refused.

A factor on ID/W with one threshold shift, fitted by least squares for each finger, was tried first and does not fit: the VGS shift at equal current changes along the curve, because a narrow finger's subthreshold slope and its loss of current in strong inversion differ from the wide one's. The comparison Two forms of the width correction (written by `doc/width_forms.py`, run on commit 84148f8) held both forms to the measured current of the 2304 narrower fingers of the four devices at tt, from 0.1 V below threshold to a gm/ID of 5 1/V: the factor and shift missed it by more than 3 % on 542 of them, by up to 17.6 % (nfet_01v8, L 0.15 um, VDS 0.9 V, W 4.53 um), and the shift curve on none, by up to 1.8 %.

## SKY130

Lengths 0.15, 0.18, 0.22, 0.27, 0.35, 0.5, 0.7, 1, 1.4, 2, 4, 8 um; VDS 0.05, 0.15, 0.3, 0.6, 1, 1.9 V; VSB 0, 0.3, 0.6 V; VGS 0 to 1.9 V. The summary holds every length; the tables below show six.

### nfet_01v8

VTH in V:

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 0.615 | 0.627 | 0.597 | 0.569 | 0.546 | 0.519 |
| slow_hot | 0.581 | 0.577 | 0.552 | 0.521 | 0.489 | 0.465 |
| fast_cold | 0.644 | 0.666 | 0.633 | 0.606 | 0.586 | 0.562 |
| ss | 0.645 | 0.641 | 0.613 | 0.584 | 0.561 | 0.534 |
| ff | 0.588 | 0.614 | 0.581 | 0.554 | 0.531 | 0.505 |
| sf | 0.577 | 0.595 | 0.568 | 0.541 | 0.518 | 0.493 |
| fs | 0.653 | 0.660 | 0.627 | 0.597 | 0.573 | 0.546 |
| ff_hot_low | 0.500 | 0.549 | 0.520 | 0.491 | 0.459 | 0.435 |
| ss_cold | 0.701 | 0.694 | 0.665 | 0.636 | 0.616 | 0.591 |
| sf_hot | 0.499 | 0.530 | 0.506 | 0.478 | 0.447 | 0.424 |
| sf_cold | 0.638 | 0.647 | 0.619 | 0.594 | 0.574 | 0.550 |
| fs_hot | 0.576 | 0.595 | 0.566 | 0.534 | 0.501 | 0.476 |
| fs_cold | 0.714 | 0.712 | 0.679 | 0.649 | 0.628 | 0.603 |

beta-prime in uA/V^2:

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 181.2 | 223.0 | 229.5 | 238.8 | 248.3 | 232.3 |
| slow_hot | 134.2 | 155.6 | 157.9 | 169.5 | 169.0 | 159.0 |
| fast_cold | 360.6 | 309.4 | 327.4 | 338.0 | 351.2 | 337.7 |
| ss | 170.0 | 213.3 | 223.3 | 234.6 | 245.2 | 230.1 |
| ff | 227.4 | 233.4 | 235.8 | 243.0 | 251.5 | 234.4 |
| sf | 182.1 | 223.0 | 230.3 | 239.9 | 249.6 | 233.6 |
| fs | 179.9 | 222.6 | 228.4 | 237.5 | 246.9 | 230.8 |
| ff_hot_low | 137.0 | 171.3 | 166.9 | 175.9 | 173.4 | 161.7 |
| ss_cold | 220.2 | 284.2 | 310.8 | 326.8 | 342.1 | 330.8 |
| sf_hot | 135.6 | 163.6 | 162.8 | 173.9 | 171.9 | 161.1 |
| sf_cold | 256.9 | 296.0 | 320.4 | 333.5 | 348.8 | 336.8 |
| fs_hot | 132.8 | 162.5 | 161.7 | 171.3 | 170.4 | 159.5 |
| fs_cold | 257.4 | 296.2 | 317.1 | 331.0 | 344.3 | 331.5 |

Flicker coefficient kf in 1e-10 V^2 um^2 (af in the summary):

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 1.89 | 1.82 | 2.62 | 3.18 | 3.23 | 3.30 |
| slow_hot | 1.62 | 1.88 | 2.63 | 3.18 | 3.17 | 3.28 |
| fast_cold | 1.87 | 1.64 | 2.41 | 3.03 | 3.27 | 3.27 |
| ss | 1.61 | 1.82 | 2.60 | 3.17 | 3.23 | 3.31 |
| ff | 2.06 | 1.83 | 2.64 | 3.19 | 3.23 | 3.28 |
| sf | 1.87 | 1.82 | 2.61 | 3.17 | 3.23 | 3.29 |
| fs | 1.90 | 1.83 | 2.63 | 3.19 | 3.24 | 3.30 |
| ff_hot_low | 2.23 | 1.90 | 2.67 | 3.20 | 3.17 | 3.25 |
| ss_cold | 1.43 | 1.64 | 2.39 | 3.02 | 3.28 | 3.30 |
| sf_hot | 1.95 | 1.88 | 2.64 | 3.18 | 3.17 | 3.26 |
| sf_cold | 1.56 | 1.63 | 2.39 | 3.01 | 3.27 | 3.28 |
| fs_hot | 1.97 | 1.90 | 2.66 | 3.20 | 3.18 | 3.27 |
| fs_cold | 1.60 | 1.65 | 2.41 | 3.04 | 3.28 | 3.29 |

![gm/ID of nfet_01v8 at tt](char/sky130_nfet_01v8_gmid.svg)

Width correction at tt and VDS 0.3 V: the threshold shift in mV of a finger of each measured width (um) against the 10 um finger of the tables:

| L (um) | W 0.42 | W 0.55 | W 0.71 | W 0.93 | W 1.21 | W 1.57 | W 2.05 | W 2.67 | W 3.48 | W 4.53 | W 5.9 | W 7.68 | W 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | +52 | +50 | +43 | +44 | +39 | +33 | +29 | +26 | +23 | +22 | +5 | +0 | +0 |
| 0.5 | +5 | +6 | +11 | +14 | +13 | +12 | +10 | +9 | +6 | +3 | +1 | +0 | +0 |
| 1 | -0 | +5 | +3 | +4 | +3 | +3 | +3 | +3 | +2 | +2 | +1 | +0 | +0 |
| 8 | +10 | +12 | +15 | +16 | +14 | +11 | +9 | +8 | +6 | +4 | +2 | +0 | +0 |

![VGS shift of a narrower nfet_01v8 finger at tt](char/sky130_nfet_01v8_widths.svg)

### pfet_01v8

VTH in V:

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 0.651 | 0.883 | 0.954 | 0.995 | 1.015 | 1.026 |
| slow_hot | 0.518 | 0.716 | 0.788 | 0.841 | 0.861 | 0.877 |
| fast_cold | 0.710 | 0.990 | 1.062 | 1.096 | 1.115 | 1.123 |
| ss | 0.733 | 0.907 | 0.968 | 1.007 | 1.026 | 1.036 |
| ff | 0.540 | 0.858 | 0.939 | 0.983 | 1.004 | 1.016 |
| sf | 0.728 | 0.942 | 1.002 | 1.037 | 1.054 | 1.062 |
| fs | 0.575 | 0.824 | 0.905 | 0.953 | 0.976 | 0.990 |
| ff_hot_low | 0.292 | 0.666 | 0.759 | 0.817 | 0.839 | 0.857 |
| ss_cold | 0.882 | 1.038 | 1.091 | 1.119 | 1.136 | 1.143 |
| sf_hot | 0.497 | 0.750 | 0.822 | 0.871 | 0.889 | 0.904 |
| sf_cold | 0.888 | 1.075 | 1.125 | 1.150 | 1.165 | 1.169 |
| fs_hot | 0.348 | 0.633 | 0.725 | 0.787 | 0.811 | 0.831 |
| fs_cold | 0.732 | 0.955 | 1.028 | 1.065 | 1.087 | 1.097 |

beta-prime in uA/V^2:

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 44.7 | 59.0 | 62.7 | 65.1 | 64.9 | 63.1 |
| slow_hot | 35.9 | 45.1 | 47.6 | 48.0 | 48.7 | 48.2 |
| fast_cold | 53.6 | 76.1 | 81.6 | 85.9 | 84.9 | 81.8 |
| ss | 45.7 | 56.7 | 61.0 | 63.9 | 64.1 | 62.5 |
| ff | 40.8 | 61.3 | 64.5 | 66.3 | 65.8 | 63.7 |
| sf | 45.6 | 58.4 | 62.0 | 64.2 | 64.1 | 62.4 |
| fs | 43.3 | 59.3 | 63.3 | 65.8 | 65.7 | 63.8 |
| ff_hot_low | 30.0 | 49.0 | 50.5 | 49.8 | 50.0 | 49.1 |
| ss_cold | 58.0 | 70.8 | 77.4 | 82.8 | 82.7 | 80.4 |
| sf_hot | 35.0 | 46.5 | 48.3 | 48.4 | 48.7 | 48.1 |
| sf_cold | 58.8 | 72.9 | 78.9 | 83.1 | 82.8 | 80.2 |
| fs_hot | 33.6 | 47.4 | 49.7 | 49.4 | 50.0 | 49.3 |
| fs_cold | 55.4 | 73.6 | 79.9 | 85.5 | 84.7 | 81.9 |

Flicker coefficient kf in 1e-10 V^2 um^2 (af in the summary):

| condition | L 0.15 | L 0.27 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 0.55 | 0.82 | 1.30 | 1.82 | 2.16 | 1.96 |
| slow_hot | 0.58 | 0.95 | 1.50 | 2.15 | 2.61 | 2.34 |
| fast_cold | 0.51 | 0.77 | 1.23 | 1.69 | 1.93 | 1.73 |
| ss | 0.52 | 0.82 | 1.29 | 1.82 | 2.16 | 1.97 |
| ff | 0.55 | 0.81 | 1.30 | 1.83 | 2.16 | 1.96 |
| sf | 0.56 | 0.82 | 1.30 | 1.82 | 2.16 | 1.96 |
| fs | 0.53 | 0.81 | 1.30 | 1.82 | 2.16 | 1.97 |
| ff_hot_low | 0.64 | 0.94 | 1.51 | 2.16 | 2.61 | 2.33 |
| ss_cold | 0.49 | 0.78 | 1.22 | 1.68 | 1.93 | 1.74 |
| sf_hot | 0.63 | 0.95 | 1.50 | 2.15 | 2.61 | 2.33 |
| sf_cold | 0.52 | 0.78 | 1.22 | 1.68 | 1.94 | 1.73 |
| fs_hot | 0.59 | 0.93 | 1.50 | 2.15 | 2.61 | 2.34 |
| fs_cold | 0.50 | 0.77 | 1.22 | 1.68 | 1.93 | 1.74 |

![gm/ID of pfet_01v8 at tt](char/sky130_pfet_01v8_gmid.svg)

Width correction at tt and VDS 0.3 V: the threshold shift in mV of a finger of each measured width (um) against the 10 um finger of the tables:

| L (um) | W 0.42 | W 0.55 | W 0.71 | W 0.93 | W 1.21 | W 1.57 | W 2.05 | W 2.67 | W 3.48 | W 4.53 | W 5.9 | W 7.68 | W 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | -61 | -70 | -68 | -58 | -46 | -35 | -26 | -20 | -12 | -6 | -3 | -2 | +0 |
| 0.5 | -112 | -103 | -85 | -70 | -54 | -41 | -30 | -22 | -15 | -10 | -5 | -2 | +0 |
| 1 | -113 | -106 | -90 | -76 | -60 | -45 | -33 | -25 | -18 | -13 | -7 | -2 | +0 |
| 8 | -154 | -116 | -100 | -87 | -70 | -55 | -42 | -32 | -23 | -14 | -7 | -2 | +0 |

![VGS shift of a narrower pfet_01v8 finger at tt](char/sky130_pfet_01v8_widths.svg)

### Against a second simulation

| device | figure | point | tabled | simulated | error | bound |
|---|---|---|---|---|---|---|
| nfet_01v8 | vth | L 1 um, VDS 0.9 V, against ngspice's vth at VGS = VTH + 0.2 V | 0.5689 | 0.5872 | -18.28 mV | 50 mV |
| nfet_01v8 | beta_prime | ID at L 1 um, W 10 um, VGS = VTH + 0.3 V | 0.0001075 | 0.0001071 | +0.35 % | 10 % |
| nfet_01v8 | gm_id | L 0.84 um, VDS 0.45 V, VSB 0.15 V, VGS 0.6812 V | 18.04 | 18.15 | -0.58 % | 2 % |
| nfet_01v8 | flicker | S at 10 Hz, W 4 um, L 1.5 um, VGS = VTH + 0.2 V | 7.77e-12 | 7.767e-12 | +0.03 % | 20 % |
| pfet_01v8 | vth | L 1 um, VDS 0.9 V, against ngspice's vth at VGS = VTH + 0.2 V | 0.9952 | 1.03 | -35.31 mV | 50 mV |
| pfet_01v8 | beta_prime | ID at L 1 um, W 10 um, VGS = VTH + 0.3 V | 2.928e-05 | 2.887e-05 | +1.44 % | 10 % |
| pfet_01v8 | gm_id | L 0.84 um, VDS 0.45 V, VSB 0.15 V, VGS 1.1075 V | 14.74 | 14.87 | -0.92 % | 2 % |
| pfet_01v8 | flicker | S at 10 Hz, W 4 um, L 1.5 um, VGS = VTH + 0.2 V | 3.403e-12 | 3.596e-12 | -5.37 % | 20 % |

## IHP SG13G2

Lengths 0.13, 0.16, 0.2, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 4, 8 um; VDS 0.05, 0.15, 0.3, 0.45, 0.6, 0.9, 1.3 V; VSB 0, 0.3, 0.6 V; VGS 0 to 1.3 V. The summary holds every length; the tables below show six.

### sg13_lv_nmos

VTH in V:

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 0.407 | 0.294 | 0.240 | 0.212 | 0.195 | 0.172 |
| slow_hot | 0.374 | 0.257 | 0.202 | 0.172 | 0.151 | 0.120 |
| fast_cold | 0.408 | 0.297 | 0.246 | 0.221 | 0.207 | 0.191 |
| ss | 0.451 | 0.339 | 0.284 | 0.254 | 0.233 | 0.202 |
| ff | 0.359 | 0.246 | 0.196 | 0.172 | 0.159 | 0.143 |
| sf | 0.429 | 0.316 | 0.262 | 0.233 | 0.214 | 0.187 |
| fs | 0.383 | 0.270 | 0.218 | 0.192 | 0.177 | 0.157 |
| ff_hot_low | 0.278 | 0.159 | 0.112 | 0.089 | 0.076 | 0.061 |
| ss_cold | 0.496 | 0.386 | 0.331 | 0.301 | 0.281 | 0.250 |
| sf_hot | 0.351 | 0.233 | 0.179 | 0.150 | 0.132 | 0.105 |
| sf_cold | 0.476 | 0.365 | 0.310 | 0.281 | 0.262 | 0.235 |
| fs_hot | 0.303 | 0.184 | 0.134 | 0.109 | 0.094 | 0.075 |
| fs_cold | 0.432 | 0.320 | 0.268 | 0.241 | 0.225 | 0.205 |

beta-prime in uA/V^2:

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 211.3 | 264.4 | 312.7 | 338.7 | 352.9 | 365.8 |
| slow_hot | 143.3 | 164.4 | 184.2 | 194.2 | 200.0 | 205.8 |
| fast_cold | 264.5 | 366.1 | 465.5 | 525.4 | 559.4 | 589.2 |
| ss | 191.9 | 246.1 | 295.9 | 324.8 | 340.8 | 355.0 |
| ff | 226.4 | 277.0 | 325.2 | 350.5 | 364.5 | 377.6 |
| sf | 201.1 | 255.2 | 304.3 | 331.8 | 346.8 | 360.4 |
| fs | 219.2 | 270.9 | 319.1 | 344.6 | 358.7 | 371.7 |
| ff_hot_low | 169.0 | 178.8 | 197.0 | 206.2 | 211.8 | 218.0 |
| ss_cold | 225.5 | 316.3 | 412.2 | 477.2 | 515.7 | 549.3 |
| sf_hot | 150.6 | 169.0 | 188.0 | 197.5 | 202.9 | 208.7 |
| sf_cold | 235.7 | 329.8 | 426.6 | 490.0 | 526.8 | 558.8 |
| fs_hot | 164.1 | 176.3 | 194.5 | 203.4 | 208.8 | 214.7 |
| fs_cold | 256.2 | 355.4 | 453.6 | 514.2 | 548.7 | 578.8 |

Flicker coefficient kf in 1e-10 V^2 um^2 (af in the summary):

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 1.19 | 1.83 | 2.26 | 2.48 | 2.60 | 2.66 |
| slow_hot | 1.83 | 2.72 | 3.33 | 3.66 | 3.82 | 3.85 |
| fast_cold | 0.80 | 1.25 | 1.57 | 1.73 | 1.82 | 1.87 |
| ss | 1.29 | 1.98 | 2.44 | 2.68 | 2.80 | 2.86 |
| ff | 1.10 | 1.69 | 2.09 | 2.30 | 2.41 | 2.46 |
| sf | 1.24 | 1.90 | 2.35 | 2.58 | 2.70 | 2.76 |
| fs | 1.15 | 1.76 | 2.18 | 2.39 | 2.50 | 2.56 |
| ff_hot_low | 1.56 | 2.34 | 2.87 | 3.15 | 3.29 | 3.31 |
| ss_cold | 0.92 | 1.47 | 1.83 | 2.02 | 2.11 | 2.17 |
| sf_hot | 1.76 | 2.63 | 3.22 | 3.53 | 3.69 | 3.71 |
| sf_cold | 0.89 | 1.41 | 1.76 | 1.94 | 2.04 | 2.09 |
| fs_hot | 1.63 | 2.43 | 2.98 | 3.27 | 3.42 | 3.44 |
| fs_cold | 0.83 | 1.30 | 1.63 | 1.80 | 1.89 | 1.94 |

![gm/ID of sg13_lv_nmos at tt](char/sg13g2_sg13_lv_nmos_gmid.svg)

Width correction at tt and VDS 0.3 V: the threshold shift in mV of a finger of each measured width (um) against the 10 um finger of the tables:

| L (um) | W 0.15 | W 0.21 | W 0.3 | W 0.43 | W 0.61 | W 0.86 | W 1.22 | W 1.74 | W 2.47 | W 3.5 | W 4.97 | W 7.05 | W 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | +22 | +45 | +50 | +50 | +46 | +42 | +38 | +33 | +28 | +22 | +15 | +8 | +0 |
| 0.5 | +14 | +24 | +30 | +34 | +35 | +35 | +33 | +31 | +27 | +22 | +15 | +8 | +0 |
| 1 | +10 | +20 | +27 | +31 | +33 | +33 | +32 | +30 | +26 | +22 | +16 | +8 | +0 |
| 8 | +6 | +16 | +23 | +28 | +31 | +32 | +31 | +29 | +26 | +21 | +15 | +8 | +0 |

![VGS shift of a narrower sg13_lv_nmos finger at tt](char/sg13g2_sg13_lv_nmos_widths.svg)

### sg13_lv_pmos

VTH in V:

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 0.388 | 0.366 | 0.346 | 0.336 | 0.331 | 0.330 |
| slow_hot | 0.376 | 0.340 | 0.321 | 0.311 | 0.308 | 0.307 |
| fast_cold | 0.377 | 0.358 | 0.335 | 0.323 | 0.318 | 0.315 |
| ss | 0.454 | 0.413 | 0.393 | 0.384 | 0.380 | 0.379 |
| ff | 0.334 | 0.321 | 0.299 | 0.287 | 0.282 | 0.280 |
| sf | 0.361 | 0.343 | 0.323 | 0.312 | 0.307 | 0.305 |
| fs | 0.421 | 0.389 | 0.369 | 0.360 | 0.356 | 0.354 |
| ff_hot_low | 0.255 | 0.247 | 0.227 | 0.215 | 0.209 | 0.207 |
| ss_cold | 0.494 | 0.448 | 0.427 | 0.418 | 0.414 | 0.413 |
| sf_hot | 0.282 | 0.270 | 0.250 | 0.239 | 0.234 | 0.232 |
| sf_cold | 0.403 | 0.380 | 0.359 | 0.347 | 0.342 | 0.339 |
| fs_hot | 0.343 | 0.317 | 0.297 | 0.287 | 0.283 | 0.282 |
| fs_cold | 0.462 | 0.425 | 0.405 | 0.395 | 0.390 | 0.388 |

beta-prime in uA/V^2:

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 76.3 | 69.1 | 72.2 | 74.5 | 75.6 | 76.0 |
| slow_hot | 56.8 | 52.2 | 53.3 | 54.5 | 55.1 | 55.6 |
| fast_cold | 99.6 | 88.3 | 93.0 | 96.3 | 97.4 | 97.1 |
| ss | 71.0 | 67.2 | 71.3 | 74.3 | 75.8 | 76.6 |
| ff | 86.8 | 73.4 | 74.5 | 76.0 | 76.5 | 76.5 |
| sf | 81.1 | 71.2 | 73.3 | 75.2 | 76.1 | 76.2 |
| fs | 73.6 | 68.2 | 71.8 | 74.4 | 75.7 | 76.3 |
| ff_hot_low | 73.0 | 58.4 | 57.0 | 56.9 | 56.9 | 56.7 |
| ss_cold | 84.7 | 82.0 | 90.3 | 95.6 | 97.7 | 98.2 |
| sf_hot | 67.4 | 56.4 | 55.8 | 56.1 | 56.3 | 56.3 |
| sf_cold | 93.9 | 86.2 | 91.9 | 95.7 | 97.0 | 96.9 |
| fs_hot | 59.7 | 53.3 | 54.0 | 54.9 | 55.4 | 55.7 |
| fs_cold | 86.9 | 83.1 | 90.6 | 95.3 | 97.2 | 97.5 |

Flicker coefficient kf in 1e-10 V^2 um^2 (af in the summary):

| condition | L 0.13 | L 0.25 | L 0.5 | L 1 | L 2 | L 8 |
|---|---|---|---|---|---|---|
| tt | 7.17 | 6.65 | 6.79 | 6.95 | 7.05 | 6.71 |
| slow_hot | 10.11 | 9.31 | 9.48 | 9.68 | 9.80 | 9.13 |
| fast_cold | 5.22 | 4.88 | 5.01 | 5.15 | 5.23 | 5.05 |
| ss | 7.67 | 7.10 | 7.24 | 7.40 | 7.50 | 7.17 |
| ff | 6.69 | 6.20 | 6.34 | 6.50 | 6.60 | 6.27 |
| sf | 6.93 | 6.42 | 6.56 | 6.72 | 6.82 | 6.49 |
| fs | 7.42 | 6.87 | 7.01 | 7.17 | 7.27 | 6.94 |
| ff_hot_low | 8.86 | 8.14 | 8.28 | 8.46 | 8.58 | 7.93 |
| ss_cold | 6.02 | 5.58 | 5.70 | 5.83 | 5.91 | 5.72 |
| sf_hot | 9.16 | 8.42 | 8.57 | 8.76 | 8.88 | 8.22 |
| sf_cold | 5.41 | 5.05 | 5.19 | 5.32 | 5.40 | 5.21 |
| fs_hot | 9.79 | 9.01 | 9.17 | 9.37 | 9.49 | 8.82 |
| fs_cold | 5.81 | 5.40 | 5.53 | 5.66 | 5.74 | 5.55 |

![gm/ID of sg13_lv_pmos at tt](char/sg13g2_sg13_lv_pmos_gmid.svg)

Width correction at tt and VDS 0.3 V: the threshold shift in mV of a finger of each measured width (um) against the 10 um finger of the tables:

| L (um) | W 0.15 | W 0.21 | W 0.3 | W 0.43 | W 0.61 | W 0.86 | W 1.22 | W 1.74 | W 2.47 | W 3.5 | W 4.97 | W 7.05 | W 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | +4 | +20 | +16 | +10 | +5 | +3 | +1 | +0 | -0 | -0 | -0 | -0 | +0 |
| 0.5 | -1 | -4 | -7 | -8 | -8 | -7 | -6 | -4 | -3 | -2 | -1 | -1 | +0 |
| 1 | -3 | -8 | -11 | -11 | -10 | -9 | -7 | -5 | -4 | -3 | -2 | -1 | +0 |
| 8 | -7 | -12 | -13 | -12 | -11 | -9 | -7 | -5 | -4 | -3 | -1 | -1 | +0 |

![VGS shift of a narrower sg13_lv_pmos finger at tt](char/sg13g2_sg13_lv_pmos_widths.svg)

### Against a second simulation

| device | figure | point | tabled | simulated | error | bound |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | vth | L 1 um, VDS 0.6 V, against ngspice's vth at VGS = VTH + 0.2 V | 0.2123 | 0.2203 | -7.98 mV | 50 mV |
| sg13_lv_nmos | beta_prime | ID at L 1 um, W 10 um, VGS = VTH + 0.3 V | 0.0001524 | 0.0001471 | +3.63 % | 10 % |
| sg13_lv_nmos | gm_id | L 0.84 um, VDS 0.375 V, VSB 0.15 V, VGS 0.3246 V | 15.56 | 15.55 | +0.07 % | 2 % |
| sg13_lv_nmos | flicker | S at 10 Hz, W 4 um, L 1.5 um, VGS = VTH + 0.2 V | 4.268e-12 | 4.185e-12 | +1.97 % | 20 % |
| sg13_lv_pmos | vth | L 1 um, VDS 0.6 V, against ngspice's vth at VGS = VTH + 0.2 V | 0.3358 | 0.3542 | -18.37 mV | 50 mV |
| sg13_lv_pmos | beta_prime | ID at L 1 um, W 10 um, VGS = VTH + 0.3 V | 3.352e-05 | 3.294e-05 | +1.78 % | 10 % |
| sg13_lv_pmos | gm_id | L 0.84 um, VDS 0.375 V, VSB 0.15 V, VGS 0.4481 V | 16.65 | 16.71 | -0.35 % | 2 % |
| sg13_lv_pmos | flicker | S at 10 Hz, W 4 um, L 1.5 um, VGS = VTH + 0.2 V | 1.169e-11 | 1.177e-11 | -0.65 % | 20 % |

## How the threshold differs from ngspice's vth

The tabled VTH is a property of the drain current, while ngspice's vth is the model's own threshold at the bias. At tt and 1 um the extrapolated VTH lies -35 to -8 mV from the model's vth on the four devices. The mobility falls as the overdrive rises, so the square root of the current is steepest just above threshold and its tangent there meets zero below the model's threshold. A weak-inversion tail alone does not move the intercept. At SKY130's shortest lengths the gap grows (see the table below), because the current includes the drain's lowering of the barrier at VDS 0.9 V while the model's vth barely changes with VDS.

| nfet_01v8 at tt, L (um) | VTH (V) | vth at VDS 0.9 V (V) | table's vth at VDS 0.05 V | at VDS 1.9 V |
|---|---|---|---|---|
| 0.15 | 0.615 | 0.726 | 0.727 | 0.726 |
| 0.35 | 0.607 | 0.636 | 0.639 | 0.632 |
| 1 | 0.569 | 0.587 | 0.587 | 0.587 |
| 8 | 0.519 | 0.526 | 0.526 | 0.526 |

## Limits

The lookup is held to 2 % of a direct operating point at one off-grid point per device. A probe of the tables found four kinds of miss, each kept as failing tests and listed in `signoff/pending`:

| miss | where | largest error seen |
|---|---|---|
| `godwit:miss:gmid_short_length` | gm/ID between SKY130 lengths below 0.35 um, where the threshold moves by over 100 mV between neighbouring lengths | 3.5 % |
| `godwit:miss:gmid_vds_midpoint` | gm/ID between tabled drain voltages near the saturation edge | 6.9 % |
| `godwit:miss:narrow_width` | drain current of a width sized by the gm/ID path below the tabled 10 um finger, with the width correction, at VDS 0.45 V between the tabled drain voltages | 2.4 % |
| `godwit:miss:flicker_other_sizes` | 10 Hz density predicted by kf and af at other sizes | 23 % |

The width correction is held to ngspice by devices sized by the gm/ID path and run alone, within 3 % of current and 5 mV of VGS. The cases that it misses (fingers drawn with nf above 1 on SKY130, a body bias, drain voltages above the measured ones, overdrives beyond 0.6 V and a single finger wider than 10 um among them) are kept as failing tests and listed in `signoff/pending` under `godwit:miss:width_`.

The extracted VTH is held to ngspice's vth within 50 mV at 1 um only. At SKY130's shortest lengths the two differ by up to 112 mV (nfet_01v8 at tt and 0.15 um), for the reason given above. Far below threshold the drain current of the PMOS devices at high VBS is junction leakage, and the tabled gm/ID there is meaningless, so the gm/ID lookup only reads curves above a thousandth of the threshold current.
