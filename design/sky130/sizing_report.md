<!-- written by godwit size --kit sky130 -->
# Sizing of rfc_ldo on SKY130

`godwit size --kit sky130` sizes every device of `rfc_ldo` twice from the fixed choices in `specs/sky130.toml` and the free choices in `design/sky130/choices.toml`, and holds both results to the corners and limits of `signoff/ldo_sky130.limits.toml`. The gm/ID path writes `design/sky130/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sky130/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive.

Both paths read `char/sky130/summary.csv` and `char/sky130/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

## Devices

The OTA branch current Ib is 31.35 uA with K = 2, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The first cut is the hand sizing of `design/sky130/first_sizing.toml`.

| device | type | gm/ID path | square-law path | first cut | ID at tt (uA) |
|---|---|---|---|---|---|
| M0 | pfet | 78.12 / 1 / 12 | 133.92 / 1 / 12 | 60 / 1 / 12 | 62.7 |
| M1a | pfet | 59.6 / 0.35 / 5 | 12.04 / 0.35 / 2 | 60 / 1 / 6 | 15.7 |
| M1b | pfet | 59.6 / 0.35 / 5 | 12.04 / 0.35 / 2 | 60 / 1 / 6 | 15.7 |
| M2a | pfet | 59.6 / 0.35 / 5 | 12.04 / 0.35 / 2 | 60 / 1 / 6 | 15.7 |
| M2b | pfet | 59.6 / 0.35 / 5 | 12.04 / 0.35 / 2 | 60 / 1 / 6 | 15.7 |
| M3a | nfet | 65.82 / 2 / 6 | 40.16 / 2 / 4 | 36 / 6 / 3 | 31.3 |
| M3b | nfet | 32.91 / 2 / 3 | 20.08 / 2 / 2 | 12 / 6 / 1 | 15.7 |
| M4a | nfet | 65.82 / 2 / 6 | 40.16 / 2 / 4 | 36 / 6 / 3 | 31.3 |
| M4b | nfet | 32.91 / 2 / 3 | 20.08 / 2 / 2 | 12 / 6 / 1 | 15.7 |
| M11 | nfet | 34.23 / 4 / 3 | 28.32 / 4 / 3 | 12 / 3 / 1 | 15.7 |
| M12 | nfet | 34.23 / 4 / 3 | 28.32 / 4 / 3 | 12 / 3 / 1 | 15.7 |
| M5 | nfet | 42.76 / 2 / 4 | 22.32 / 2 / 2 | 24 / 3 / 2 | 15.7 |
| M6 | nfet | 42.76 / 2 / 4 | 22.32 / 2 / 2 | 24 / 3 / 2 | 15.7 |
| M7 | pfet | 7.52 / 0.35 / 1 | 5.83 / 0.35 / 1 | 60 / 1 / 4 | 15.7 |
| M8 | pfet | 7.52 / 0.35 / 1 | 5.83 / 0.35 / 1 | 60 / 1 / 4 | 15.7 |
| M9 | pfet | 26.73 / 1 / 3 | 18.9 / 1 / 2 | 60 / 2 / 4 | 15.7 |
| M10 | pfet | 26.73 / 1 / 3 | 18.9 / 1 / 2 | 60 / 2 / 4 | 15.7 |
| MB1 | nfet | 6.48 / 2 / 1 | 6.96 / 2 / 1 | 4 / 2 / 1 | 5.22 |
| MB2 | nfet | 25.92 / 2 / 4 | 27.84 / 2 / 4 | 16 / 2 / 4 | 5.22 |
| MB3 | pfet | 6.51 / 1 / 1 | 11.16 / 1 / 1 | 5 / 1 / 1 | 5.22 |
| MB4 | pfet | 6.51 / 1 / 1 | 11.16 / 1 / 1 | 5 / 1 / 1 | 5.22 |
| MB5 | pfet | 6.51 / 1 / 1 | 11.16 / 1 / 1 | 5 / 1 / 1 | 5.22 |
| MB6 | nfet | 0.43 / 1 / 1 | 0.46 / 1 / 1 | 1 / 8 / 1 | 5.22 |
| MB7 | pfet | 6.51 / 1 / 1 | 11.16 / 1 / 1 | 5 / 1 / 1 | 5.22 |
| MB8 | nfet | 0.46 / 1 / 1 | 0.46 / 1 / 1 | 1 / 8 / 1 | 5.22 |
| MB9 | nfet | 6.48 / 2 / 1 | 6.96 / 2 / 1 | 4 / 2 / 1 | 5.22 |
| MB10 | pfet | 2.38 / 1.4 / 1 | 2.07 / 1.4 / 1 | 1 / 1.5 / 1 | 5.22 |
| MS1 | pfet | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.964 |
| MS2 | nfet | 10 / 0.5 / 1 | 10 / 0.5 / 1 | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.18 / 250 | 3000 / 0.18 / 300 | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 62.66 | 1.151 | 1.115 | 36 | 0.355 | 0.149 | 206 | 206 | 126 | 707.1 | 1045 | -32 |
| M1a | 15.67 | 0.925 | 1.045 | -121 | 1.213 | 0.069 | 1144 | 1144 | 1249 | 253.5 | 256.5 | -1 |
| M1b | 15.67 | 0.930 | 1.045 | -115 | 0.818 | 0.070 | 748 | 748 | 775 | 255.2 | 256.5 | -1 |
| M2a | 15.67 | 0.925 | 1.045 | -121 | 1.213 | 0.069 | 1144 | 1144 | 1249 | 253.5 | 256.5 | -1 |
| M2b | 15.67 | 0.930 | 1.045 | -115 | 0.818 | 0.070 | 748 | 748 | 775 | 255.2 | 256.5 | -1 |
| M3a | 31.33 | 0.629 | 0.658 | -28 | 0.231 | 0.094 | 137 | 137 | 71 | 553.2 | 558.9 | -1 |
| M3b | 15.67 | 0.630 | 0.658 | -28 | 0.188 | 0.094 | 94 | 94 | 58 | 275 | 279.4 | -2 |
| M4a | 31.33 | 0.629 | 0.658 | -28 | 0.231 | 0.094 | 137 | 137 | 71 | 553.2 | 558.9 | -1 |
| M4b | 15.67 | 0.630 | 0.658 | -28 | 0.188 | 0.094 | 94 | 94 | 58 | 275 | 279.4 | -2 |
| M11 | 15.67 | 0.696 | 0.707 | -10 | 0.439 | 0.122 | 317 | 317 | 352 | 232.5 | 231.9 | +0 |
| M12 | 15.67 | 0.696 | 0.707 | -10 | 0.439 | 0.122 | 317 | 317 | 352 | 232.5 | 231.9 | +0 |
| M5 | 15.67 | 0.664 | 0.694 | -30 | 0.445 | 0.086 | 359 | 359 | 355 | 298.3 | 294.6 | +1 |
| M6 | 15.67 | 0.662 | 0.694 | -32 | 0.770 | 0.085 | 685 | 441 | 521 | 298.1 | 294.6 | +1 |
| M7 | 15.67 | 1.120 | 1.146 | -26 | 0.932 | 0.147 | 786 | 786 | 790 | 183.2 | 178.5 | +3 |
| M8 | 15.67 | 1.125 | 1.146 | -21 | 0.607 | 0.149 | 458 | 703 | 625 | 181.8 | 178.5 | +2 |
| M9 | 15.67 | 1.128 | 1.155 | -27 | 0.192 | 0.133 | 58 | 58 | 30 | 187.2 | 196.3 | -5 |
| M10 | 15.67 | 1.128 | 1.155 | -27 | 0.192 | 0.133 | 58 | 58 | 30 | 187.2 | 196.3 | -5 |
| MB1 | 5.222 | 0.658 | 0.655 | 2 | 0.659 | 0.113 | 546 | 546 | 546 | 81.12 | 94.98 | -15 |
| MB2 | 5.222 | 0.596 | 0.611 | -15 | 0.587 | 0.070 | 518 | 518 | 585 | 108.3 | 190 | -43 |
| MB3 | 5.222 | 1.148 | 1.115 | 33 | 1.141 | 0.147 | 994 | 994 | 1025 | 59.74 | 87.07 | -31 |
| MB4 | 5.222 | 1.148 | 1.115 | 33 | 1.150 | 0.147 | 1003 | 1003 | 995 | 59.74 | 87.07 | -31 |
| MB5 | 5.222 | 1.149 | 1.115 | 34 | 0.905 | 0.148 | 757 | 757 | 803 | 59.63 | 87.07 | -32 |
| MB6 | 5.222 | 0.889 | 0.877 | 12 | 0.895 | 0.302 | 593 | 593 | 569 | 32.12 | 33.87 | -5 |
| MB7 | 5.222 | 1.149 | 1.115 | 34 | 0.916 | 0.148 | 768 | 768 | 803 | 59.63 | 87.07 | -32 |
| MB8 | 5.222 | 0.878 | 0.877 | 1 | 0.884 | 0.291 | 593 | 593 | 569 | 33.33 | 33.87 | -2 |
| MB9 | 5.222 | 0.659 | 0.655 | 3 | 0.481 | 0.113 | 367 | 367 | 354 | 80.94 | 94.98 | -15 |
| MB10 | 5.222 | 1.315 | 1.336 | -21 | 1.319 | 0.276 | 1044 | 1044 | 1006 | 33.95 | 31.68 | +7 |
| MP | 1000 | 0.799 | 0.826 | -27 | 0.400 | 0.072 | 328 | 186 | 189 | 1.578e+04 | 4.243e+04 | -63 |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 69.07 | 1.035 | 0.988 | 47 | 0.434 | 0.185 | 249 | 249 | 152 | 625 | 942.1 | -34 |
| M1a | 17.27 | 0.759 | 0.902 | -143 | 0.981 | 0.088 | 893 | 893 | 1037 | 232.1 | 234.8 | -1 |
| M1b | 17.27 | 0.764 | 0.902 | -138 | 0.683 | 0.089 | 594 | 594 | 632 | 232.4 | 234.8 | -1 |
| M2a | 17.27 | 0.759 | 0.902 | -143 | 0.981 | 0.088 | 893 | 893 | 1037 | 232.1 | 234.8 | -1 |
| M2b | 17.27 | 0.764 | 0.902 | -138 | 0.683 | 0.089 | 594 | 594 | 632 | 232.4 | 234.8 | -1 |
| M3a | 34.53 | 0.595 | 0.632 | -37 | 0.295 | 0.136 | 159 | 159 | 85 | 483 | 484.1 | -0 |
| M3b | 17.27 | 0.597 | 0.632 | -35 | 0.234 | 0.138 | 97 | 97 | 64 | 237 | 242 | -2 |
| M4a | 34.53 | 0.595 | 0.632 | -37 | 0.295 | 0.136 | 159 | 159 | 85 | 483 | 484.1 | -0 |
| M4b | 17.27 | 0.597 | 0.632 | -35 | 0.234 | 0.138 | 97 | 97 | 64 | 237 | 242 | -2 |
| M11 | 17.27 | 0.688 | 0.699 | -12 | 0.359 | 0.178 | 181 | 181 | 254 | 202.8 | 200.6 | +1 |
| M12 | 17.27 | 0.688 | 0.699 | -12 | 0.359 | 0.178 | 181 | 181 | 254 | 202.8 | 200.6 | +1 |
| M5 | 17.27 | 0.642 | 0.678 | -36 | 0.414 | 0.116 | 297 | 297 | 311 | 260.4 | 255.2 | +2 |
| M6 | 17.27 | 0.640 | 0.678 | -38 | 0.773 | 0.115 | 657 | 356 | 468 | 260.5 | 255.2 | +2 |
| M7 | 17.27 | 1.003 | 1.028 | -25 | 0.769 | 0.181 | 588 | 588 | 600 | 162.9 | 163.4 | -0 |
| M8 | 17.27 | 1.011 | 1.028 | -17 | 0.410 | 0.185 | 224 | 528 | 444 | 159.6 | 163.4 | -2 |
| M9 | 17.27 | 1.007 | 1.036 | -30 | 0.233 | 0.166 | 67 | 67 | 30 | 163.2 | 177 | -8 |
| M10 | 17.27 | 1.007 | 1.036 | -30 | 0.233 | 0.166 | 67 | 67 | 30 | 163.2 | 177 | -8 |
| MB1 | 5.756 | 0.633 | 0.629 | 4 | 0.634 | 0.174 | 460 | 460 | 489 | 70.8 | 82.27 | -14 |
| MB2 | 5.756 | 0.554 | 0.572 | -18 | 0.597 | 0.094 | 503 | 503 | 596 | 93.45 | 164.5 | -43 |
| MB3 | 5.756 | 1.032 | 0.988 | 44 | 1.076 | 0.183 | 894 | 894 | 934 | 52.82 | 78.51 | -33 |
| MB4 | 5.756 | 1.032 | 0.988 | 44 | 1.034 | 0.183 | 851 | 851 | 841 | 52.81 | 78.51 | -33 |
| MB5 | 5.756 | 1.033 | 0.988 | 45 | 0.773 | 0.184 | 589 | 589 | 658 | 52.63 | 78.51 | -33 |
| MB6 | 5.756 | 0.923 | 0.906 | 18 | 0.937 | 0.409 | 528 | 528 | 521 | 27.1 | 29.95 | -9 |
| MB7 | 5.756 | 1.033 | 0.988 | 45 | 0.789 | 0.184 | 605 | 605 | 658 | 52.65 | 78.51 | -33 |
| MB8 | 5.756 | 0.910 | 0.906 | 4 | 0.921 | 0.395 | 526 | 526 | 521 | 28.26 | 29.95 | -6 |
| MB9 | 5.756 | 0.634 | 0.629 | 5 | 0.469 | 0.175 | 294 | 294 | 317 | 70.5 | 82.27 | -14 |
| MB10 | 5.756 | 1.234 | 1.253 | -19 | 1.241 | 0.334 | 907 | 907 | 852 | 30.25 | 28.69 | +5 |
| MP | 1000 | 0.642 | 0.695 | -53 | 0.310 | 0.091 | 219 | 52 | 72 | 1.254e+04 | 3.752e+04 | -67 |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 62.22 | 1.232 | 1.200 | 33 | 0.329 | 0.127 | 201 | 201 | 138 | 837.5 | 1193 | -30 |
| M1a | 15.55 | 1.040 | 1.139 | -99 | 1.367 | 0.056 | 1311 | 1311 | 1387 | 311 | 290.7 | +7 |
| M1b | 15.55 | 1.046 | 1.139 | -93 | 0.908 | 0.058 | 850 | 850 | 862 | 314.4 | 290.7 | +8 |
| M2a | 15.55 | 1.040 | 1.139 | -99 | 1.367 | 0.056 | 1311 | 1311 | 1387 | 311 | 290.7 | +7 |
| M2b | 15.55 | 1.046 | 1.139 | -93 | 0.908 | 0.058 | 850 | 850 | 862 | 314.4 | 290.7 | +8 |
| M3a | 31.11 | 0.656 | 0.680 | -24 | 0.194 | 0.074 | 120 | 120 | 61 | 650.3 | 660.4 | -2 |
| M3b | 15.55 | 0.656 | 0.680 | -23 | 0.161 | 0.074 | 86 | 86 | 53 | 324.3 | 330.2 | -2 |
| M4a | 31.11 | 0.656 | 0.680 | -24 | 0.194 | 0.074 | 120 | 120 | 61 | 650.3 | 660.4 | -2 |
| M4b | 15.55 | 0.656 | 0.680 | -23 | 0.161 | 0.074 | 86 | 86 | 53 | 324.3 | 330.2 | -2 |
| M11 | 15.55 | 0.709 | 0.717 | -9 | 0.493 | 0.095 | 397 | 397 | 421 | 272.4 | 276.5 | -1 |
| M12 | 15.55 | 0.709 | 0.717 | -9 | 0.493 | 0.095 | 397 | 397 | 421 | 272.4 | 276.5 | -1 |
| M5 | 15.55 | 0.684 | 0.709 | -25 | 0.486 | 0.067 | 419 | 419 | 413 | 349.3 | 348.1 | +0 |
| M6 | 15.55 | 0.682 | 0.709 | -27 | 0.794 | 0.066 | 728 | 526 | 593 | 348.7 | 348.1 | +0 |
| M7 | 15.55 | 1.201 | 1.225 | -24 | 1.042 | 0.125 | 917 | 917 | 913 | 216.1 | 202.3 | +7 |
| M8 | 15.55 | 1.206 | 1.225 | -19 | 0.734 | 0.127 | 607 | 810 | 733 | 214.4 | 202.3 | +6 |
| M9 | 15.55 | 1.212 | 1.234 | -22 | 0.167 | 0.113 | 54 | 54 | 30 | 225.7 | 224.1 | +1 |
| M10 | 15.55 | 1.212 | 1.234 | -22 | 0.167 | 0.113 | 54 | 54 | 30 | 225.7 | 224.1 | +1 |
| MB1 | 5.185 | 0.679 | 0.678 | 1 | 0.680 | 0.088 | 592 | 592 | 586 | 94.82 | 112.2 | -16 |
| MB2 | 5.185 | 0.627 | 0.640 | -13 | 0.606 | 0.054 | 552 | 552 | 607 | 128.3 | 224.5 | -43 |
| MB3 | 5.185 | 1.229 | 1.200 | 30 | 1.210 | 0.125 | 1084 | 1084 | 1108 | 70.82 | 99.42 | -29 |
| MB4 | 5.185 | 1.229 | 1.200 | 30 | 1.231 | 0.125 | 1106 | 1106 | 1096 | 70.83 | 99.42 | -29 |
| MB5 | 5.185 | 1.230 | 1.200 | 30 | 1.012 | 0.126 | 886 | 886 | 922 | 70.73 | 99.42 | -29 |
| MB6 | 5.185 | 0.874 | 0.864 | 10 | 0.878 | 0.242 | 637 | 637 | 606 | 38.84 | 40.04 | -3 |
| MB7 | 5.185 | 1.230 | 1.200 | 30 | 1.021 | 0.126 | 895 | 895 | 922 | 70.73 | 99.42 | -29 |
| MB8 | 5.185 | 0.865 | 0.864 | 1 | 0.869 | 0.233 | 636 | 636 | 606 | 40.25 | 40.04 | +1 |
| MB9 | 5.185 | 0.680 | 0.678 | 2 | 0.513 | 0.089 | 425 | 425 | 405 | 94.71 | 112.2 | -16 |
| MB10 | 5.185 | 1.374 | 1.393 | -19 | 1.377 | 0.242 | 1135 | 1135 | 1107 | 39.06 | 36.07 | +8 |
| MP | 1000 | 0.902 | 0.909 | -7 | 0.490 | 0.059 | 431 | 310 | 303 | 1.985e+04 | 4.795e+04 | -59 |

## Pass device

MP is sized for 20 mA with the saturation margin of each corner (50 mV at tt, 50 mV at slow_hot, 50 mV at fast_cold) at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 981 at tt, 2445 at slow_hot, 530 at fast_cold | slow_hot | 5 x 500 |
| square law | 1088 at tt, 2522 at slow_hot, 539 at fast_cold | slow_hot | 6 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.799 | 0.826 | 1.001 | 328 | 685 |  |
| tt | 20 | 1.042 | 0.990 | 0.758 | 186 | 442 | 167 |
| slow_hot | 1 | 0.642 | 0.695 | 1.068 | 219 | 657 |  |
| slow_hot | 20 | 0.942 | 0.880 | 0.768 | 52 | 357 | -11 |
| fast_cold | 1 | 0.902 | 0.909 | 0.988 | 431 | 728 |  |
| fast_cold | 20 | 1.103 | 1.054 | 0.787 | 310 | 527 | 302 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.735 to 0.726 | -0.339 to 0.720 | -0.339 to 0.720 | -0.266 to 0.635 | 0.5091 | 848 | 211 |
| slow_hot | -0.519 to 0.766 | -0.221 to 0.761 | -0.221 to 0.761 | -0.123 to 0.661 | 0.5091 | 730 | 252 |
| fast_cold | -0.871 to 0.723 | -0.412 to 0.717 | -0.412 to 0.717 | -0.353 to 0.647 | 0.5091 | 921 | 207 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.316 to 1.459 | 0.290 to 1.435 | 0.179 to 1.518 | 1.001 | 0.758 |
| slow_hot | 0.410 to 1.292 | 0.363 to 1.274 | 0.251 to 1.359 | 1.068 | 0.768 |
| fast_cold | 0.261 to 1.595 | 0.243 to 1.569 | 0.140 to 1.649 | 0.988 | 0.787 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.414 to 0.770 | 0.650 | 235 | 120 | 0.559 to 0.805 | 0.685 |
| tt | vbp2 | 0.000 to 0.553 | 0.481 | 481 | 73 | 0.000 to 0.502 | 0.464 |
| tt | vbn1 | 0.769 to 1.264 | 0.884 | 115 | 380 | 0.805 to 1.304 | 0.877 |
| tt | vbn2 | 0.727 to 1.323 | 0.895 | 168 | 428 | 0.790 to 1.306 | 0.877 |
| slow_hot | vbp1 | 0.386 to 0.820 | 0.676 | 289 | 144 | 0.570 to 0.869 | 0.722 |
| slow_hot | vbp2 | 0.191 to 0.553 | 0.469 | 278 | 84 | 0.134 to 0.495 | 0.457 |
| slow_hot | vbn1 | 0.803 to 1.146 | 0.921 | 119 | 224 | 0.827 to 1.216 | 0.906 |
| slow_hot | vbn2 | 0.742 to 1.293 | 0.937 | 195 | 356 | 0.801 to 1.284 | 0.906 |
| fast_cold | vbp1 | 0.438 to 0.767 | 0.659 | 220 | 108 | 0.552 to 0.794 | 0.690 |
| fast_cold | vbp2 | 0.000 to 0.579 | 0.513 | 513 | 66 | 0.000 to 0.534 | 0.497 |
| fast_cold | vbn1 | 0.763 to 1.345 | 0.869 | 106 | 476 | 0.799 to 1.373 | 0.864 |
| fast_cold | vbn2 | 0.732 to 1.375 | 0.878 | 147 | 497 | 0.789 to 1.360 | 0.864 |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 8.05 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 5.222 | 5.220 | 62.66 | 11.94 |
| slow_hot | 5.756 | 5.752 | 69.07 | 13.70 |
| fast_cold | 5.185 | 5.154 | 62.22 | 10.15 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 31.35 uA on the gm/ID path (K = 2 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 761 | 94 | 1.111 |
| 3 | 1014 | 125 | 1.250 |
| 4 | 1268 | 157 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 10.9 | 1322.3 | 10.9 | 63.3 | 57.1 | 77.0 | -26 |
| slow_hot | 12.9 | 1301.9 | 12.9 | 60.6 | 60.3 | 80.1 | -25 |
| fast_cold | 8.6 | 1280.3 | 8.6 | 61.2 | 52.6 | 75.9 | -31 |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 6.4 | 13.8 | 7.0 | 14.9 | 6.2 | 13.4 |
| M2a | 6.4 | 13.8 | 7.0 | 14.9 | 6.2 | 13.4 |
| M1b | 12.9 | 27.6 | 14.0 | 29.7 | 12.5 | 26.8 |
| M2b | 12.9 | 27.6 | 14.0 | 29.7 | 12.5 | 26.8 |
| M3a | 17.5 | 22.3 | 16.7 | 21.0 | 16.8 | 23.3 |
| M4a | 17.5 | 22.3 | 16.7 | 21.0 | 16.8 | 23.3 |
| M3b | 24.6 | 31.5 | 23.1 | 29.7 | 23.7 | 33.0 |
| M4b | 24.6 | 31.5 | 23.1 | 29.7 | 23.7 | 33.0 |
| M9 | 5.6 | 6.8 | 5.9 | 7.3 | 5.2 | 6.6 |
| M10 | 5.6 | 6.8 | 5.9 | 7.3 | 5.2 | 6.6 |
| divider | 30.9 | 30.9 | 38.2 | 38.2 | 25.1 | 25.1 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | -0.171 to 0.667 | 4/11 | 2.85 x 41.77 | 0.5091 | 0.170 |
| square law | -0.073 to 0.585 | 4/11 | 2.85 x 41.77 | 0.5091 | 0.170 |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.6 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 1.956 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_mim_m3_1 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 22 (22.75 pF) | 10.89 (2.79 kOhm) | 4.19 (1.24 kOhm) | 5.00 to 1.24 |
| square law | 22 (22.75 pF) | 3.3 (1.04 kOhm) | 5.48 (1.54 kOhm) | 4.17 to 1.54 |

The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.84 | 1.93 | 78.1 | 84.6 | -6.5 | 21.4 | 45.1 | 45.1 | 45.6 | -0.4 |
| tt | 5 | 2.55 | 1.93 | 109.9 | 94.8 | +15.1 | 11.9 | 45.1 | 45.1 | 45.4 | -0.3 |
| tt | 20 | 2.47 | 1.87 | 118.5 | 98.6 | +19.9 | 8.4 | 44.9 | 44.9 | 45.1 | -0.2 |
| slow_hot | 1 | 1.55 | 1.59 | 79.1 | 87.3 | -8.1 | 20.7 | 43.4 | 43.4 | 43.8 | -0.4 |
| slow_hot | 5 | 2.33 | 1.60 | 112.1 | 96.8 | +15.3 | 11.0 | 43.4 | 43.4 | 43.6 | -0.3 |
| slow_hot | 20 | 2.08 | 1.52 | 121.1 | 100.1 | +21.0 | 8.2 | 42.9 | 42.9 | 43.2 | -0.4 |
| fast_cold | 1 | 2.47 | 2.42 | 75.9 | 81.6 | -5.8 | 21.4 | 47.9 | 47.8 | 47.7 | +0.2 |
| fast_cold | 5 | 3.52 | 2.44 | 108.0 | 92.9 | +15.0 | 12.1 | 47.8 | 47.8 | 47.4 | +0.4 |
| fast_cold | 20 | 3.51 | 2.38 | 118.0 | 97.3 | +20.6 | 8.3 | 47.7 | 47.7 | 47.2 | +0.5 |

## Corner crossings

The sizing also holds its loop checks at the crossings of `specs/sky130.toml`: the phase margin and PSRR at the loads of their rows with the same margins, and the damping pole. The loop model assumes saturation, so every device must have VDS - VDSsat >= 0 there, at the lightest load, and MP, M6 and M8, whose VDS moves with the load, at the heaviest as well. The supply and temperature of each crossing are read from the range of the locked corners. The tables depend on the process and the temperature alone, so a crossing at those of a locked corner reads that corner's tables, and the passives are measured at each crossing.

| crossing | process | vdd (V) | temp (C) | res | cap | tables |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.71 | 125 | low | low | ff_hot_low |
| ss_cold | ss | 1.71 | -40 | high | high | ss_cold |
| sf_hot | sf | 1.71 | 125 | low | low | sf_hot |
| sf_cold | sf | 1.89 | -40 | high | high | sf_cold |
| fs_hot | fs | 1.71 | 125 | low | low | fs_hot |
| fs_cold | fs | 1.89 | -40 | high | high | fs_cold |
| slow_hot_low | ss | 1.71 | 125 | low | low | slow_hot |
| fast_cold_high | ff | 1.89 | -40 | high | high | fast_cold |

| crossing | load (mA) | crossover (MHz) | PM (deg) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | least saturation margin |
|---|---|---|---|---|---|---|
| ff_hot_low | 1 | 2.13 | 61.7 | 48.3 | 48.3 | M8 at 1 mA, +32 mV |
| ff_hot_low | 5 | 3.98 | 96.3 | 48.3 | 48.2 |  |
| ff_hot_low | 20 | 3.97 | 114.4 | 47.8 | 47.8 |  |
| ss_cold | 1 | 1.64 | 92.9 | 43.0 | 43.0 | M0 at 1 mA, +10 mV |
| ss_cold | 5 | 1.93 | 116.5 | 42.9 | 42.9 |  |
| ss_cold | 20 | 1.83 | 120.9 | 42.7 | 42.7 |  |
| sf_hot | 1 | 2.16 | 62.0 | 48.4 | 48.4 | MP at 20 mA, +62 mV |
| sf_hot | 5 | 4.06 | 96.8 | 48.4 | 48.4 |  |
| sf_hot | 20 | 4.08 | 114.9 | 48.0 | 47.9 |  |
| sf_cold | 1 | 1.60 | 93.6 | 42.8 | 42.8 | M9 at 1 mA, +33 mV |
| sf_cold | 5 | 1.87 | 116.9 | 42.8 | 42.8 |  |
| sf_cold | 20 | 1.83 | 121.6 | 42.6 | 42.6 |  |
| fs_hot | 1 | 2.16 | 61.2 | 48.5 | 48.5 | M8 at 1 mA, +11 mV |
| fs_hot | 5 | 4.09 | 95.1 | 48.4 | 48.4 |  |
| fs_hot | 20 | 4.06 | 113.8 | 47.9 | 47.9 |  |
| fs_cold | 1 | 1.62 | 91.9 | 42.8 | 42.8 | M9 at 1 mA, +58 mV |
| fs_cold | 5 | 1.90 | 115.8 | 42.8 | 42.8 |  |
| fs_cold | 20 | 1.86 | 120.7 | 42.7 | 42.7 |  |
| slow_hot_low | 1 | 2.20 | 61.7 | 48.6 | 48.6 | MP at 20 mA, +52 mV |
| slow_hot_low | 5 | 4.16 | 95.7 | 48.6 | 48.5 |  |
| slow_hot_low | 20 | 4.15 | 114.3 | 48.1 | 48.0 |  |
| fast_cold_high | 1 | 1.59 | 92.9 | 42.7 | 42.6 | M9 at 1 mA, +54 mV |
| fast_cold_high | 5 | 1.84 | 116.2 | 42.6 | 42.6 |  |
| fast_cold_high | 20 | 1.80 | 120.9 | 42.5 | 42.5 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 61.2 deg | fs_hot (crossing) |
| phase_margin | 5 | 95.1 deg | fs_hot (crossing) |
| phase_margin | 20 | 113.8 deg | fs_hot (crossing) |
| psrr | 1 | 42.6 dB | fast_cold_high (crossing) |
| psrr | 20 | 42.5 dB | fast_cold_high (crossing) |

Measured by signoff run signoff/ldo_sky130_crossings.toml on commit bfa8500, sizing e6263221157d, layout netlist with C extraction (`design/sky130/crossings_measured.csv`), each figure held to the locked limit of its row. The error is the prediction less the measured figure, and the accuracy is the largest deviation over the load bench's currents.

| crossing | load (mA) | row | predicted | measured | error | limit |  |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 1 | phase_margin | 61.67 | 60.78 | +0.89 deg | at least 45 | met |
| ff_hot_low | 1 | psrr | 48.27 | 47.64 | +0.63 dB | at least 40 | met |
| ff_hot_low | 5 | phase_margin | 96.34 | 89.76 | +6.58 deg | at least 45 | met |
| ff_hot_low | 20 | phase_margin | 114.40 | 100.01 | +14.39 deg | at least 45 | met |
| ff_hot_low | 20 | psrr | 47.79 | 47.21 | +0.59 dB | at least 40 | met |
| ff_hot_low | 20 | noise |  | 54.53 |  | at most 80 | met |
| ff_hot_low | 1 | quiescent |  | 190.67 |  | at most 300 | met |
| ff_hot_low | 20 | quiescent |  | 190.65 |  | at most 300 | met |
| ff_hot_low | all | accuracy |  | -0.0181 |  | -2 to 2 | met |
| ss_cold | 1 | phase_margin | 92.87 | 83.64 | +9.22 deg | at least 45 | met |
| ss_cold | 1 | psrr | 42.97 | 41.56 | +1.41 dB | at least 40 | met |
| ss_cold | 5 | phase_margin | 116.47 | 99.21 | +17.26 deg | at least 45 | met |
| ss_cold | 20 | phase_margin | 120.91 | 102.31 | +18.60 deg | at least 45 | met |
| ss_cold | 20 | psrr | 42.67 | 41.30 | +1.37 dB | at least 40 | met |
| ss_cold | 20 | noise |  | 50.96 |  | at most 80 | met |
| ss_cold | 1 | quiescent |  | 74.49 |  | at most 300 | met |
| ss_cold | 20 | quiescent |  | 74.49 |  | at most 300 | met |
| ss_cold | all | accuracy |  | -0.0239 |  | -2 to 2 | met |
| sf_hot | 1 | phase_margin | 62.03 | 60.02 | +2.01 deg | at least 45 | met |
| sf_hot | 1 | psrr | 48.43 | 47.82 | +0.61 dB | at least 40 | met |
| sf_hot | 5 | phase_margin | 96.76 | 89.06 | +7.70 deg | at least 45 | met |
| sf_hot | 20 | phase_margin | 114.92 | 99.63 | +15.29 deg | at least 45 | met |
| sf_hot | 20 | psrr | 47.92 | 47.38 | +0.54 dB | at least 40 | met |
| sf_hot | 20 | noise |  | 54.59 |  | at most 80 | met |
| sf_hot | 1 | quiescent |  | 189.46 |  | at most 300 | met |
| sf_hot | 20 | quiescent |  | 189.44 |  | at most 300 | met |
| sf_hot | all | accuracy |  | -0.0197 |  | -2 to 2 | met |
| sf_cold | 1 | phase_margin | 93.62 | 83.64 | +9.98 deg | at least 45 | met |
| sf_cold | 1 | psrr | 42.77 | 41.87 | +0.89 dB | at least 40 | met |
| sf_cold | 5 | phase_margin | 116.86 | 99.90 | +16.96 deg | at least 45 | met |
| sf_cold | 20 | phase_margin | 121.59 | 103.34 | +18.25 deg | at least 45 | met |
| sf_cold | 20 | psrr | 42.63 | 41.78 | +0.85 dB | at least 40 | met |
| sf_cold | 20 | noise |  | 50.40 |  | at most 80 | met |
| sf_cold | 1 | quiescent |  | 79.19 |  | at most 300 | met |
| sf_cold | 20 | quiescent |  | 79.18 |  | at most 300 | met |
| sf_cold | all | accuracy |  | -0.0232 |  | -2 to 2 | met |
| fs_hot | 1 | phase_margin | 61.19 | 59.79 | +1.40 deg | at least 45 | met |
| fs_hot | 1 | psrr | 48.46 | 47.93 | +0.53 dB | at least 40 | met |
| fs_hot | 5 | phase_margin | 95.14 | 88.70 | +6.44 deg | at least 45 | met |
| fs_hot | 20 | phase_margin | 113.79 | 99.52 | +14.27 deg | at least 45 | met |
| fs_hot | 20 | psrr | 47.92 | 47.43 | +0.48 dB | at least 40 | met |
| fs_hot | 20 | noise |  | 54.68 |  | at most 80 | met |
| fs_hot | 1 | quiescent |  | 191.64 |  | at most 300 | met |
| fs_hot | 20 | quiescent |  | 191.62 |  | at most 300 | met |
| fs_hot | all | accuracy |  | -0.0188 |  | -2 to 2 | met |
| fs_cold | 1 | phase_margin | 91.85 | 83.43 | +8.42 deg | at least 45 | met |
| fs_cold | 1 | psrr | 42.84 | 42.06 | +0.78 dB | at least 40 | met |
| fs_cold | 5 | phase_margin | 115.76 | 100.00 | +15.76 deg | at least 45 | met |
| fs_cold | 20 | phase_margin | 120.75 | 103.59 | +17.16 deg | at least 45 | met |
| fs_cold | 20 | psrr | 42.70 | 41.96 | +0.74 dB | at least 40 | met |
| fs_cold | 20 | noise |  | 50.49 |  | at most 80 | met |
| fs_cold | 1 | quiescent |  | 80.41 |  | at most 300 | met |
| fs_cold | 20 | quiescent |  | 80.40 |  | at most 300 | met |
| fs_cold | all | accuracy |  | -0.0220 |  | -2 to 2 | met |
| slow_hot_low | 1 | phase_margin | 61.66 | 59.47 | +2.19 deg | at least 45 | met |
| slow_hot_low | 1 | psrr | 48.60 | 48.01 | +0.60 dB | at least 40 | met |
| slow_hot_low | 5 | phase_margin | 95.69 | 88.32 | +7.37 deg | at least 45 | met |
| slow_hot_low | 20 | phase_margin | 114.29 | 99.22 | +15.07 deg | at least 45 | met |
| slow_hot_low | 20 | psrr | 48.02 | 47.52 | +0.51 dB | at least 40 | met |
| slow_hot_low | 20 | noise |  | 54.74 |  | at most 80 | met |
| slow_hot_low | 1 | quiescent |  | 190.56 |  | at most 300 | met |
| slow_hot_low | 20 | quiescent |  | 190.54 |  | at most 300 | met |
| slow_hot_low | all | accuracy |  | -0.0201 |  | -2 to 2 | met |
| fast_cold_high | 1 | phase_margin | 92.94 | 84.52 | +8.42 deg | at least 45 | met |
| fast_cold_high | 1 | psrr | 42.65 | 41.71 | +0.94 dB | at least 40 | met |
| fast_cold_high | 5 | phase_margin | 116.17 | 100.19 | +15.97 deg | at least 45 | met |
| fast_cold_high | 20 | phase_margin | 120.89 | 103.49 | +17.40 deg | at least 45 | met |
| fast_cold_high | 20 | psrr | 42.53 | 41.62 | +0.91 dB | at least 40 | met |
| fast_cold_high | 20 | noise |  | 50.43 |  | at most 80 | met |
| fast_cold_high | 1 | quiescent |  | 80.09 |  | at most 300 | met |
| fast_cold_high | 20 | quiescent |  | 80.08 |  | at most 300 | met |
| fast_cold_high | all | accuracy |  | -0.0213 |  | -2 to 2 | met |

Outside the bounds of the first-cut comparison (phase margin 10 deg, PSRR 3 dB), 12 predictions at the crossings miss:

- phase_margin at ff_hot_low and 20 mA: 114.4 predicted, 100.012 measured
- phase_margin at ss_cold and 5 mA: 116.471 predicted, 99.2121 measured
- phase_margin at ss_cold and 20 mA: 120.909 predicted, 102.314 measured
- phase_margin at sf_hot and 20 mA: 114.918 predicted, 99.6293 measured
- phase_margin at sf_cold and 5 mA: 116.863 predicted, 99.9043 measured
- phase_margin at sf_cold and 20 mA: 121.589 predicted, 103.342 measured
- phase_margin at fs_hot and 20 mA: 113.786 predicted, 99.5163 measured
- phase_margin at fs_cold and 5 mA: 115.764 predicted, 100.003 measured
- phase_margin at fs_cold and 20 mA: 120.747 predicted, 103.587 measured
- phase_margin at slow_hot_low and 20 mA: 114.286 predicted, 99.2155 measured
- phase_margin at fast_cold_high and 5 mA: 116.167 predicted, 100.194 measured
- phase_margin at fast_cold_high and 20 mA: 120.89 predicted, 103.494 measured

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 94.0 | 26.1 | 1.0 | 4.2 | 125.3 | 125.3 |
| slow_hot | 103.6 | 28.8 | 0.8 | 3.7 | 136.9 | 136.9 |
| fast_cold | 93.3 | 25.9 | 1.2 | 5.0 | 125.5 | 124.8 |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (11220 um2 bare, factor 1.36) holds MP (450 um2, factor 5.09) and the resistors (1342 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (1177 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 29879 um2 on the gm/ID path and 27285 um2 on the square-law path.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.00504 |
| phase margin | fs_hot 1 mA | 61.19 deg | 61 | +0.19 |
| saturation M0 | ss_cold 1 mA | 0.009544 V | 0 | +0.00954 |
| phase margin | slow_hot_low 1 mA | 61.66 deg | 61 | +0.661 |
| saturation M8 | fs_hot 1 mA | 0.01094 V | 0 | +0.0109 |
| phase margin | ff_hot_low 1 mA | 61.67 deg | 61 | +0.674 |
| PSRR at 10 kHz | fast_cold_high 20 mA | 42.53 dB | 42 | +0.53 |
| PSRR at 10 kHz | sf_cold 20 mA | 42.63 dB | 42 | +0.63 |
| PSRR at 10 kHz | fast_cold_high 1 mA | 42.65 dB | 42 | +0.648 |
| PSRR at 10 kHz | ss_cold 20 mA | 42.67 dB | 42 | +0.674 |

The square-law path holds 462 inequalities by its own model, and 13 fail:

- saturation M9: VDS - VDSsat >= margin, 0.03 >= 0.05 V at tt, 1 mA (margin -0.02 V)
- saturation M10: VDS - VDSsat >= margin, 0.03 >= 0.05 V at tt, 1 mA (margin -0.02 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.03754 >= 0.05 V at tt (margin -0.01246 V)
- output noise: noise <= 80 uV less 15 %, 77 <= 68 uV at tt, 20 mA (margin -9 uV)
- saturation M9: VDS - VDSsat >= margin, 0.03007 >= 0.05 V at slow_hot, 1 mA (margin -0.01993 V)
- saturation M10: VDS - VDSsat >= margin, 0.03007 >= 0.05 V at slow_hot, 1 mA (margin -0.01993 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.03831 >= 0.05 V at slow_hot (margin -0.01169 V)
- output noise: noise <= 80 uV less 15 %, 80.07 <= 68 uV at slow_hot, 20 mA (margin -12.07 uV)
- saturation M9: VDS - VDSsat >= margin, 0.03016 >= 0.05 V at fast_cold, 1 mA (margin -0.01984 V)
- saturation M10: VDS - VDSsat >= margin, 0.03016 >= 0.05 V at fast_cold, 1 mA (margin -0.01984 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.03712 >= 0.05 V at fast_cold (margin -0.01288 V)
- output noise: noise <= 80 uV less 15 %, 75.93 <= 68 uV at fast_cold, 20 mA (margin -7.929 uV)
- saturation M0: VDS - VDSsat >= 0, -0.02936 >= 0 V at ss_cold, 1 mA (margin -0.02936 V)

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | ss_cold (crossing) | 1 | 9.5 | godwit:miss:thin_saturation_sky130_M0 |
| M10 | sf_cold (crossing) | 1 | 32.9 | godwit:miss:thin_saturation_sky130_M10 |
| M10 | ss_cold (crossing) | 1 | 38.7 | godwit:miss:thin_saturation_sky130_M10 |
| M8 | fs_hot (crossing) | 1 | 10.9 | godwit:miss:thin_saturation_sky130_M8 |
| M8 | ff_hot_low (crossing) | 1 | 32.0 | godwit:miss:thin_saturation_sky130_M8 |
| M9 | sf_cold (crossing) | 1 | 32.9 | godwit:miss:thin_saturation_sky130_M9 |
| M9 | ss_cold (crossing) | 1 | 38.7 | godwit:miss:thin_saturation_sky130_M9 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M5 | fast_cold | 0.613 |
| M7 | fast_cold | 1.084 |
| M7 | slow_hot | 0.820 |
| M7 | tt | 0.977 |
| M8 | fast_cold | 0.774 |
| M8 | tt | 0.650 |

## Predictions against the signoff run

The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured by signoff run signoff/ldo_sky130.toml on commit bfa8500, sizing e6263221157d, layout netlist with C extraction (`design/sky130/measured.csv`). The error is the prediction less the measured figure. The output deviation is predicted from the loop's DC gain alone, and the measured one is the largest deviation over the load bench's currents.

| corner | load (mA) | row | predicted | measured | error |
|---|---|---|---|---|---|
| tt | 1 | phase_margin | 78.05 | 73.24 | +4.81 deg |
| tt | 1 | psrr | 45.14 | 44.39 | +0.75 dB |
| tt | 5 | phase_margin | 109.87 | 96.45 | +13.41 deg |
| tt | 20 | phase_margin | 118.47 | 102.22 | +16.25 deg |
| tt | 20 | psrr | 44.90 | 44.23 | +0.67 dB |
| tt | 20 | noise | 57.13 | 53.43 | +6.9 % |
| tt | 1 | quiescent | 125.32 | 116.56 | +7.5 % |
| tt | all | accuracy | -0.0063 | -0.0217 | +0.0154 % |
| slow_hot | 1 | phase_margin | 79.13 | 74.42 | +4.72 deg |
| slow_hot | 1 | psrr | 43.42 | 42.87 | +0.55 dB |
| slow_hot | 5 | phase_margin | 112.11 | 99.01 | +13.10 deg |
| slow_hot | 20 | phase_margin | 121.13 | 105.25 | +15.88 deg |
| slow_hot | 20 | psrr | 42.87 | 42.40 | +0.47 dB |
| slow_hot | 20 | noise | 60.33 | 60.28 | +0.1 % |
| slow_hot | 1 | quiescent | 136.90 | 130.51 | +4.9 % |
| slow_hot | all | accuracy | -0.0090 | -0.0218 | +0.0128 % |
| fast_cold | 1 | phase_margin | 75.87 | 70.35 | +5.52 deg |
| fast_cold | 1 | psrr | 47.84 | 46.95 | +0.90 dB |
| fast_cold | 5 | phase_margin | 107.96 | 93.21 | +14.75 deg |
| fast_cold | 20 | phase_margin | 117.95 | 99.20 | +18.75 deg |
| fast_cold | 20 | psrr | 47.72 | 46.85 | +0.87 dB |
| fast_cold | 20 | noise | 52.55 | 45.77 | +14.8 % |
| fast_cold | 1 | quiescent | 125.48 | 114.91 | +9.2 % |
| fast_cold | all | accuracy | -0.0052 | -0.0210 | +0.0158 % |

Cell area: 29879 um2 estimated, 36379 um2 measured.

Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), 9 predictions miss:

- phase_margin at tt and 5 mA: 109.87 predicted, 96.45 measured
- phase_margin at tt and 20 mA: 118.47 predicted, 102.22 measured
- accuracy at tt, every load: -0.0063 predicted, -0.0217 measured
- phase_margin at slow_hot and 5 mA: 112.11 predicted, 99.01 measured
- phase_margin at slow_hot and 20 mA: 121.13 predicted, 105.25 measured
- accuracy at slow_hot, every load: -0.009 predicted, -0.0218 measured
- phase_margin at fast_cold and 5 mA: 107.96 predicted, 93.21 measured
- phase_margin at fast_cold and 20 mA: 117.95 predicted, 99.2 measured
- accuracy at fast_cold, every load: -0.0052 predicted, -0.021 measured

The margins of `specs/sky130.toml` against the largest errors above, whichever their sign: phase margin 16 deg against 18.75 deg at fast_cold and 20 mA (under it), PSRR 2 dB against 0.89 dB at fast_cold and 1 mA (covers it), noise 15 % against 14.81 % at fast_cold and 20 mA (covers it), area 18 % against an estimate 17.9 % under the drawn cell (covers it).

## Predictions against the first cut

Both paths were run on the first cut's sizes, and their predictions are set against the figures that signoff run signoff/ldo_sky130.toml on commit 9361e3b, layout netlist with C extraction measured on the first cut's layout (`design/sky130/first_cut_measured.csv`) and against the ngspice operating points of `design/sky130/first_cut_operating.csv` (schematic netlist). A prediction that misses by more than the proof's bounds (gm 25 %, phase margin 10 deg, PSRR 3 dB, noise 30 %, and the gm bound for the quiescent current) is listed at the end. The common-mode edges are not measured on the first cut, because the proof sweeps them.

| corner | load (mA) | PM measured (deg) | gm/ID | square law | PSRR measured (dB) | gm/ID | square law |
|---|---|---|---|---|---|---|---|
| tt | 1 | 60.4 | 62.5 | 64.8 | 43.9 | 44.5 | 47.7 |
| tt | 5 | 83.7 | 90.2 | 83.5 | not measured | 44.4 | 47.3 |
| tt | 20 | 89.6 | 97.5 | 91.8 | 43.8 | 44.3 | 46.9 |
| slow_hot | 1 | 62.0 | 62.8 | 65.3 | 42.4 | 42.8 | 45.9 |
| slow_hot | 5 | 87.1 | 92.1 | 84.2 | not measured | 42.7 | 45.6 |
| slow_hot | 20 | 93.9 | 100.4 | 93.7 | 42.1 | 42.4 | 45.1 |
| fast_cold | 1 | 56.4 | 61.4 | 62.6 | 46.2 | 46.8 | 49.7 |
| fast_cold | 5 | 78.7 | 88.2 | 82.1 | not measured | 46.8 | 49.2 |
| fast_cold | 20 | 84.5 | 95.5 | 90.1 | 46.2 | 46.8 | 48.7 |

| corner | noise at 20 mA measured (uV) | gm/ID | square law | Iq measured (uA) | gm/ID | square law |
|---|---|---|---|---|---|---|
| tt | 54.2 | 53.2 | 45.8 | 88.4 | 91.3 | 50.9 |
| slow_hot | 63.3 | 60.8 | 53.4 | 97.3 | 99.3 | 54.6 |
| fast_cold | 45.4 | 47.1 | 40.5 | 88.6 | 91.5 | 51.5 |

Device bias at tt and 1 mA:

| device | VGS in ngspice (V) | gm/ID | square law | gm in ngspice (uS) | gm/ID | square law |
|---|---|---|---|---|---|---|
| M0 | 1.118 | 1.125 | 1.093 | 434.3 | 440.6 (+1 %) | 381.5 (-12 %) |
| M1a | 1.027 | 1.028 | 1.044 | 142.7 | 144.6 (+1 %) | 190.7 (+34 %) |
| M1b | 1.027 | 1.029 | 1.044 | 140.8 | 144.5 (+3 %) | 190.7 (+35 %) |
| M2a | 1.027 | 1.028 | 1.044 | 142.7 | 144.6 (+1 %) | 190.7 (+34 %) |
| M2b | 1.027 | 1.029 | 1.044 | 140.8 | 144.5 (+3 %) | 190.7 (+35 %) |
| M3a | 0.716 | 0.723 | 0.665 | 266.2 | 257.7 (-3 %) | 199.2 (-25 %) |
| M3b | 0.716 | 0.723 | 0.665 | 88.7 | 85.9 (-3 %) | 66.4 (-25 %) |
| M4a | 0.716 | 0.723 | 0.665 | 266.2 | 257.7 (-3 %) | 199.2 (-25 %) |
| M4b | 0.716 | 0.723 | 0.665 | 88.7 | 85.9 (-3 %) | 66.4 (-25 %) |
| M11 | 0.737 | 0.730 | 0.675 | 121.2 | 123.3 (+2 %) | 95.5 (-21 %) |
| M12 | 0.737 | 0.730 | 0.675 | 121.1 | 123.3 (+2 %) | 95.5 (-21 %) |
| M5 | 0.737 | 0.730 | 0.675 | 240.8 | 246.3 (+2 %) | 191.1 (-21 %) |
| M6 | 0.735 | 0.728 | 0.675 | 242.0 | 247.7 (+2 %) | 191.1 (-21 %) |
| M7 | 1.122 | 1.135 | 1.107 | 257.6 | 265.7 (+3 %) | 269.8 (+5 %) |
| M8 | 1.123 | 1.136 | 1.107 | 256.9 | 264.9 (+3 %) | 269.8 (+5 %) |
| M9 | 1.144 | 1.145 | 1.113 | 212.6 | 217.1 (+2 %) | 190.5 (-10 %) |
| M10 | 1.144 | 1.145 | 1.113 | 212.5 | 217.1 (+2 %) | 190.5 (-10 %) |
| MB1 | 0.663 | 0.652 | 0.625 | 49.1 | 47.0 (-4 %) | 39.3 (-20 %) |
| MB2 | 0.598 | 0.591 | 0.592 | 66.1 | 61.8 (-6 %) | 78.6 (+19 %) |
| MB3 | 1.118 | 1.123 | 1.093 | 39.1 | 37.1 (-5 %) | 31.8 (-19 %) |
| MB4 | 1.118 | 1.123 | 1.093 | 39.1 | 37.1 (-5 %) | 31.8 (-19 %) |
| MB5 | 1.118 | 1.123 | 1.093 | 38.7 | 37.0 (-4 %) | 31.8 (-18 %) |
| MB6 | 1.043 | 0.976 | 0.846 | 11.9 | 12.4 (+5 %) | 9.5 (-20 %) |
| MB7 | 1.118 | 1.123 | 1.093 | 38.7 | 37.0 (-4 %) | 31.8 (-18 %) |
| MB8 | 1.043 | 0.976 | 0.846 | 11.9 | 12.4 (+5 %) | 9.5 (-20 %) |
| MB9 | 0.663 | 0.653 | 0.625 | 48.5 | 46.9 (-3 %) | 39.3 (-19 %) |
| MB10 | 1.320 | 1.379 | 1.276 | 16.4 | 16.0 (-2 %) | 11.6 (-29 %) |
| MP | 0.695 | 0.695 | 0.699 | 15508.9 | 15411.8 (-1 %) | 42267.7 (+173 %) |

### Misses

1 predictions of the gm/ID path miss the first cut's measured figures:

- phase margin at fast_cold and 20 mA: 95.5 deg predicted, 84.5 deg measured

18 predictions of the square law path miss the first cut's measured figures:

- PSRR at tt and 1 mA: 47.7 dB predicted, 43.9 dB measured
- PSRR at tt and 20 mA: 46.9 dB predicted, 43.8 dB measured
- PSRR at slow_hot and 1 mA: 45.9 dB predicted, 42.4 dB measured
- PSRR at slow_hot and 20 mA: 45.1 dB predicted, 42.1 dB measured
- PSRR at fast_cold and 1 mA: 49.7 dB predicted, 46.2 dB measured
- quiescent current at tt: 50.9 uA predicted, 88.4 uA measured
- quiescent current at slow_hot: 54.6 uA predicted, 97.3 uA measured
- quiescent current at fast_cold: 51.5 uA predicted, 88.6 uA measured
- gm of M1a at tt and 1 mA: 190.7 uS predicted, 142.7 uS in ngspice (+34 %)
- gm of M1b at tt and 1 mA: 190.7 uS predicted, 140.8 uS in ngspice (+35 %)
- gm of M2a at tt and 1 mA: 190.7 uS predicted, 142.7 uS in ngspice (+34 %)
- gm of M2b at tt and 1 mA: 190.7 uS predicted, 140.8 uS in ngspice (+35 %)
- gm of M3a at tt and 1 mA: 199.2 uS predicted, 266.2 uS in ngspice (-25 %)
- gm of M3b at tt and 1 mA: 66.4 uS predicted, 88.7 uS in ngspice (-25 %)
- gm of M4a at tt and 1 mA: 199.2 uS predicted, 266.2 uS in ngspice (-25 %)
- gm of M4b at tt and 1 mA: 66.4 uS predicted, 88.7 uS in ngspice (-25 %)
- gm of MB10 at tt and 1 mA: 11.6 uS predicted, 16.4 uS in ngspice (-29 %)
- gm of MP at tt and 1 mA: 42267.7 uS predicted, 15508.9 uS in ngspice (+173 %)

