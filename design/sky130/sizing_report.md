<!-- written by godwit size --kit sky130 -->
# Sizing of rfc_ldo on SKY130

`godwit size --kit sky130` sizes every device of `rfc_ldo` twice from the fixed choices in `specs/sky130.toml` and the free choices in `design/sky130/choices.toml`, and holds both results to the corners and limits of `signoff/ldo_sky130.limits.toml`. The gm/ID path writes `design/sky130/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sky130/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive.

Both paths read `char/sky130/summary.csv` and `char/sky130/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

## Devices

The OTA branch current Ib is 33.17 uA with K = 2, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The first cut is the hand sizing of `design/sky130/first_sizing.toml`.

| device | type | gm/ID path | square-law path | first cut | ID at tt (uA) |
|---|---|---|---|---|---|
| M0 | pfet | 82.68 / 1 / 12 | 141.6 / 1 / 12 | 60 / 1 / 12 | 66.3 |
| M1a | pfet | 37.04 / 0.35 / 4 | 11.75 / 0.35 / 1 | 60 / 1 / 6 | 16.6 |
| M1b | pfet | 37.04 / 0.35 / 4 | 11.75 / 0.35 / 1 | 60 / 1 / 6 | 16.6 |
| M2a | pfet | 37.04 / 0.35 / 4 | 11.75 / 0.35 / 1 | 60 / 1 / 6 | 16.6 |
| M2b | pfet | 37.04 / 0.35 / 4 | 11.75 / 0.35 / 1 | 60 / 1 / 6 | 16.6 |
| M3a | nfet | 58.32 / 4 / 6 | 51.54 / 4 / 6 | 36 / 6 / 3 | 33.1 |
| M3b | nfet | 29.16 / 4 / 3 | 25.77 / 4 / 3 | 12 / 6 / 1 | 16.6 |
| M4a | nfet | 58.32 / 4 / 6 | 51.54 / 4 / 6 | 36 / 6 / 3 | 33.1 |
| M4b | nfet | 29.16 / 4 / 3 | 25.77 / 4 / 3 | 12 / 6 / 1 | 16.6 |
| M11 | nfet | 25.86 / 0.5 / 3 | 7.51 / 0.5 / 1 | 12 / 3 / 1 | 16.6 |
| M12 | nfet | 25.86 / 0.5 / 3 | 7.51 / 0.5 / 1 | 12 / 3 / 1 | 16.6 |
| M5 | nfet | 145.21 / 1 / 13 | 17.76 / 1 / 2 | 24 / 3 / 2 | 16.6 |
| M6 | nfet | 145.21 / 1 / 13 | 17.76 / 1 / 2 | 24 / 3 / 2 | 16.6 |
| M7 | pfet | 36.72 / 1 / 4 | 23.02 / 1 / 2 | 60 / 1 / 4 | 16.6 |
| M8 | pfet | 36.72 / 1 / 4 | 23.02 / 1 / 2 | 60 / 1 / 4 | 16.6 |
| M9 | pfet | 60.18 / 1 / 6 | 28.5 / 1 / 3 | 60 / 2 / 4 | 16.6 |
| M10 | pfet | 60.18 / 1 / 6 | 28.5 / 1 / 3 | 60 / 2 / 4 | 16.6 |
| MB1 | nfet | 6.86 / 2 / 1 | 7.36 / 2 / 1 | 4 / 2 / 1 | 5.52 |
| MB2 | nfet | 27.44 / 2 / 4 | 29.44 / 2 / 4 | 16 / 2 / 4 | 5.52 |
| MB3 | pfet | 6.89 / 1 / 1 | 11.8 / 1 / 1 | 5 / 1 / 1 | 5.52 |
| MB4 | pfet | 6.89 / 1 / 1 | 11.8 / 1 / 1 | 5 / 1 / 1 | 5.52 |
| MB5 | pfet | 6.89 / 1 / 1 | 11.8 / 1 / 1 | 5 / 1 / 1 | 5.52 |
| MB6 | nfet | 0.45 / 1.4 / 1 | 0.43 / 1.4 / 1 | 1 / 8 / 1 | 5.52 |
| MB7 | pfet | 6.89 / 1 / 1 | 11.8 / 1 / 1 | 5 / 1 / 1 | 5.52 |
| MB8 | nfet | 0.44 / 1.4 / 1 | 0.44 / 1.4 / 1 | 1 / 8 / 1 | 5.52 |
| MB9 | nfet | 6.86 / 2 / 1 | 7.36 / 2 / 1 | 4 / 2 / 1 | 5.52 |
| MB10 | pfet | 1.42 / 1 / 1 | 1.2 / 1 / 1 | 1 / 1.5 / 1 | 5.52 |
| MS1 | pfet | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.964 |
| MS2 | nfet | 10 / 0.5 / 1 | 10 / 0.5 / 1 | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.18 / 250 | 3000 / 0.18 / 300 | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 66.25 | 1.151 | 1.115 | 36 | 0.365 | 0.149 | 215 | 215 | 163 | 748.1 | 1104 | -32 |
| M1a | 16.56 | 0.960 | 1.050 | -91 | 1.111 | 0.081 | 1030 | 1030 | 1161 | 259 | 260.3 | -1 |
| M1b | 16.56 | 0.964 | 1.050 | -86 | 0.766 | 0.082 | 684 | 684 | 713 | 259.9 | 260.3 | -0 |
| M2a | 16.56 | 0.960 | 1.050 | -91 | 1.111 | 0.081 | 1030 | 1030 | 1161 | 259 | 260.3 | -1 |
| M2b | 16.56 | 0.964 | 1.050 | -86 | 0.766 | 0.082 | 684 | 684 | 713 | 259.9 | 260.3 | -0 |
| M3a | 33.13 | 0.670 | 0.677 | -7 | 0.324 | 0.134 | 190 | 190 | 84 | 453.4 | 454.5 | -0 |
| M3b | 16.56 | 0.671 | 0.677 | -7 | 0.269 | 0.135 | 133 | 133 | 52 | 223.7 | 227.2 | -2 |
| M4a | 33.13 | 0.670 | 0.677 | -7 | 0.324 | 0.134 | 190 | 190 | 84 | 453.4 | 454.5 | -0 |
| M4b | 16.56 | 0.671 | 0.677 | -7 | 0.269 | 0.135 | 133 | 133 | 52 | 223.7 | 227.2 | -2 |
| M11 | 16.56 | 0.680 | 0.736 | -56 | 0.401 | 0.065 | 335 | 335 | 382 | 342.4 | 337.5 | +1 |
| M12 | 16.56 | 0.680 | 0.736 | -56 | 0.401 | 0.065 | 335 | 335 | 382 | 342.4 | 337.5 | +1 |
| M5 | 16.56 | 0.620 | 0.709 | -89 | 0.407 | 0.055 | 352 | 352 | 354 | 384.8 | 374.4 | +3 |
| M6 | 16.56 | 0.618 | 0.709 | -91 | 0.677 | 0.055 | 622 | 379 | 493 | 384 | 374.4 | +3 |
| M7 | 16.56 | 1.151 | 1.190 | -38 | 0.873 | 0.119 | 754 | 754 | 799 | 225.9 | 222.5 | +2 |
| M8 | 16.56 | 1.152 | 1.190 | -38 | 0.603 | 0.120 | 483 | 727 | 660 | 225.4 | 222.5 | +1 |
| M9 | 16.56 | 1.071 | 1.129 | -57 | 0.196 | 0.099 | 97 | 97 | 48 | 244 | 247.6 | -1 |
| M10 | 16.56 | 1.071 | 1.129 | -57 | 0.196 | 0.099 | 97 | 97 | 48 | 244 | 247.6 | -1 |
| MB1 | 5.521 | 0.658 | 0.655 | 2 | 0.659 | 0.112 | 546 | 546 | 546 | 85.8 | 100.3 | -14 |
| MB2 | 5.521 | 0.596 | 0.611 | -15 | 0.587 | 0.069 | 518 | 518 | 585 | 114.6 | 200.7 | -43 |
| MB3 | 5.521 | 1.148 | 1.115 | 33 | 1.141 | 0.147 | 994 | 994 | 1025 | 63.18 | 91.98 | -31 |
| MB4 | 5.521 | 1.148 | 1.115 | 33 | 1.150 | 0.147 | 1003 | 1003 | 995 | 63.19 | 91.98 | -31 |
| MB5 | 5.521 | 1.149 | 1.115 | 34 | 0.857 | 0.148 | 709 | 709 | 742 | 63.03 | 91.98 | -31 |
| MB6 | 5.521 | 0.934 | 0.938 | -4 | 0.943 | 0.369 | 574 | 574 | 555 | 27.95 | 28.74 | -3 |
| MB7 | 5.521 | 1.149 | 1.115 | 34 | 0.852 | 0.148 | 704 | 704 | 746 | 63.02 | 91.98 | -31 |
| MB8 | 5.521 | 0.938 | 0.934 | 4 | 0.948 | 0.373 | 575 | 575 | 555 | 27.59 | 29.07 | -5 |
| MB9 | 5.521 | 0.659 | 0.655 | 4 | 0.451 | 0.113 | 338 | 338 | 319 | 85.57 | 100.3 | -15 |
| MB10 | 5.521 | 1.342 | 1.371 | -29 | 1.349 | 0.311 | 1038 | 1038 | 995 | 32.09 | 29.33 | +9 |
| MP | 1000 | 0.799 | 0.826 | -27 | 0.400 | 0.072 | 328 | 186 | 189 | 1.578e+04 | 4.243e+04 | -63 |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 73.04 | 1.035 | 0.988 | 47 | 0.436 | 0.185 | 251 | 251 | 189 | 661.1 | 995.4 | -34 |
| M1a | 18.26 | 0.802 | 0.908 | -106 | 0.851 | 0.102 | 749 | 749 | 934 | 233.2 | 238.3 | -2 |
| M1b | 18.26 | 0.805 | 0.908 | -103 | 0.621 | 0.103 | 518 | 518 | 559 | 233.2 | 238.3 | -2 |
| M2a | 18.26 | 0.802 | 0.908 | -106 | 0.851 | 0.102 | 749 | 749 | 934 | 233.2 | 238.3 | -2 |
| M2b | 18.26 | 0.805 | 0.908 | -103 | 0.621 | 0.103 | 518 | 518 | 559 | 233.2 | 238.3 | -2 |
| M3a | 36.52 | 0.653 | 0.663 | -9 | 0.423 | 0.205 | 219 | 219 | 102 | 395.5 | 393.3 | +1 |
| M3b | 18.26 | 0.654 | 0.663 | -9 | 0.357 | 0.205 | 151 | 151 | 65 | 197.2 | 196.7 | +0 |
| M4a | 36.52 | 0.653 | 0.663 | -9 | 0.423 | 0.205 | 219 | 219 | 102 | 395.5 | 393.3 | +1 |
| M4b | 18.26 | 0.654 | 0.663 | -9 | 0.357 | 0.205 | 151 | 151 | 65 | 197.2 | 196.7 | +0 |
| M11 | 18.26 | 0.664 | 0.729 | -65 | 0.296 | 0.090 | 206 | 206 | 289 | 303.2 | 294 | +3 |
| M12 | 18.26 | 0.664 | 0.729 | -65 | 0.296 | 0.090 | 206 | 206 | 289 | 303.2 | 294 | +3 |
| M5 | 18.26 | 0.589 | 0.697 | -109 | 0.354 | 0.074 | 280 | 280 | 309 | 336.7 | 331.2 | +2 |
| M6 | 18.26 | 0.587 | 0.697 | -111 | 0.644 | 0.074 | 571 | 270 | 433 | 336 | 331.2 | +1 |
| M7 | 18.26 | 1.039 | 1.081 | -42 | 0.688 | 0.150 | 538 | 538 | 604 | 199 | 200.7 | -1 |
| M8 | 18.26 | 1.041 | 1.081 | -40 | 0.398 | 0.151 | 247 | 548 | 479 | 197.7 | 200.7 | -1 |
| M9 | 18.26 | 0.935 | 1.004 | -69 | 0.245 | 0.124 | 121 | 121 | 56 | 215.5 | 223.3 | -3 |
| M10 | 18.26 | 0.935 | 1.004 | -69 | 0.245 | 0.124 | 121 | 121 | 56 | 215.5 | 223.3 | -3 |
| MB1 | 6.086 | 0.632 | 0.629 | 4 | 0.633 | 0.173 | 460 | 460 | 489 | 74.89 | 86.93 | -14 |
| MB2 | 6.086 | 0.554 | 0.572 | -18 | 0.597 | 0.094 | 503 | 503 | 596 | 98.83 | 173.9 | -43 |
| MB3 | 6.086 | 1.032 | 0.988 | 44 | 1.077 | 0.183 | 894 | 894 | 935 | 55.87 | 82.95 | -33 |
| MB4 | 6.086 | 1.032 | 0.988 | 44 | 1.034 | 0.183 | 851 | 851 | 841 | 55.86 | 82.95 | -33 |
| MB5 | 6.086 | 1.033 | 0.988 | 45 | 0.699 | 0.184 | 515 | 515 | 579 | 55.62 | 82.95 | -33 |
| MB6 | 6.086 | 0.986 | 0.985 | 2 | 1.011 | 0.504 | 507 | 507 | 502 | 22.93 | 25.19 | -9 |
| MB7 | 6.086 | 1.033 | 0.988 | 45 | 0.692 | 0.184 | 508 | 508 | 585 | 55.61 | 82.95 | -33 |
| MB8 | 6.086 | 0.992 | 0.979 | 13 | 1.018 | 0.510 | 508 | 508 | 502 | 22.6 | 25.48 | -11 |
| MB9 | 6.086 | 0.634 | 0.629 | 5 | 0.425 | 0.175 | 250 | 250 | 270 | 74.47 | 86.93 | -14 |
| MB10 | 6.086 | 1.272 | 1.300 | -28 | 1.285 | 0.382 | 903 | 903 | 841 | 28.42 | 26.45 | +7 |
| MP | 1000 | 0.642 | 0.695 | -53 | 0.310 | 0.091 | 219 | 52 | 72 | 1.254e+04 | 3.752e+04 | -67 |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 65.77 | 1.232 | 1.200 | 32 | 0.344 | 0.127 | 217 | 217 | 176 | 886.1 | 1260 | -30 |
| M1a | 16.44 | 1.068 | 1.143 | -75 | 1.273 | 0.067 | 1206 | 1206 | 1307 | 316.5 | 295 | +7 |
| M1b | 16.44 | 1.074 | 1.143 | -70 | 0.860 | 0.069 | 791 | 791 | 807 | 318.6 | 295 | +8 |
| M2a | 16.44 | 1.068 | 1.143 | -75 | 1.273 | 0.067 | 1206 | 1206 | 1307 | 316.5 | 295 | +7 |
| M2b | 16.44 | 1.074 | 1.143 | -70 | 0.860 | 0.069 | 791 | 791 | 807 | 318.6 | 295 | +8 |
| M3a | 32.89 | 0.687 | 0.693 | -6 | 0.272 | 0.103 | 169 | 169 | 72 | 529.4 | 541.9 | -2 |
| M3b | 16.44 | 0.688 | 0.693 | -5 | 0.222 | 0.104 | 118 | 118 | 44 | 262.1 | 271 | -3 |
| M4a | 32.89 | 0.687 | 0.693 | -6 | 0.272 | 0.103 | 169 | 169 | 72 | 529.4 | 541.9 | -2 |
| M4b | 16.44 | 0.688 | 0.693 | -5 | 0.222 | 0.104 | 118 | 118 | 44 | 262.1 | 271 | -3 |
| M11 | 16.44 | 0.699 | 0.748 | -49 | 0.463 | 0.050 | 413 | 413 | 447 | 394.7 | 400.6 | -1 |
| M12 | 16.44 | 0.699 | 0.748 | -49 | 0.463 | 0.050 | 413 | 413 | 447 | 394.7 | 400.6 | -1 |
| M5 | 16.44 | 0.645 | 0.723 | -78 | 0.454 | 0.043 | 411 | 411 | 412 | 449.2 | 442.7 | +1 |
| M6 | 16.44 | 0.643 | 0.723 | -80 | 0.716 | 0.042 | 674 | 472 | 570 | 448.2 | 442.7 | +1 |
| M7 | 16.44 | 1.231 | 1.263 | -32 | 0.997 | 0.101 | 896 | 896 | 925 | 271.3 | 254.1 | +7 |
| M8 | 16.44 | 1.232 | 1.263 | -31 | 0.734 | 0.101 | 633 | 835 | 767 | 270.7 | 254.1 | +7 |
| M9 | 16.44 | 1.166 | 1.211 | -45 | 0.167 | 0.083 | 84 | 84 | 43 | 297.3 | 282.7 | +5 |
| M10 | 16.44 | 1.166 | 1.211 | -45 | 0.167 | 0.083 | 84 | 84 | 43 | 297.3 | 282.7 | +5 |
| MB1 | 5.481 | 0.679 | 0.678 | 1 | 0.680 | 0.088 | 592 | 592 | 586 | 100.3 | 118.6 | -15 |
| MB2 | 5.481 | 0.627 | 0.640 | -13 | 0.606 | 0.054 | 552 | 552 | 607 | 135.7 | 237.1 | -43 |
| MB3 | 5.481 | 1.229 | 1.200 | 30 | 1.210 | 0.125 | 1085 | 1085 | 1109 | 74.9 | 105 | -29 |
| MB4 | 5.481 | 1.229 | 1.200 | 30 | 1.231 | 0.125 | 1106 | 1106 | 1096 | 74.91 | 105 | -29 |
| MB5 | 5.481 | 1.230 | 1.200 | 30 | 0.973 | 0.126 | 848 | 848 | 870 | 74.77 | 105 | -29 |
| MB6 | 5.481 | 0.911 | 0.916 | -5 | 0.917 | 0.294 | 622 | 622 | 594 | 34.17 | 33.78 | +1 |
| MB7 | 5.481 | 1.230 | 1.200 | 30 | 0.970 | 0.126 | 844 | 844 | 874 | 74.77 | 105 | -29 |
| MB8 | 5.481 | 0.915 | 0.912 | 2 | 0.920 | 0.298 | 622 | 622 | 594 | 33.75 | 34.18 | -1 |
| MB9 | 5.481 | 0.680 | 0.678 | 2 | 0.490 | 0.089 | 402 | 402 | 377 | 100.1 | 118.6 | -16 |
| MB10 | 5.481 | 1.394 | 1.421 | -26 | 1.400 | 0.271 | 1128 | 1128 | 1096 | 36.94 | 33.49 | +10 |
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
| tt | 1 | 0.799 | 0.826 | 1.001 | 328 | 622 |  |
| tt | 20 | 1.042 | 0.990 | 0.758 | 186 | 379 | 104 |
| slow_hot | 1 | 0.642 | 0.695 | 1.068 | 219 | 571 |  |
| slow_hot | 20 | 0.942 | 0.880 | 0.768 | 52 | 271 | -98 |
| fast_cold | 1 | 0.902 | 0.909 | 0.988 | 431 | 674 |  |
| fast_cold | 20 | 1.103 | 1.054 | 0.787 | 310 | 473 | 248 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.642 to 0.691 | -0.297 to 0.686 | -0.297 to 0.686 | -0.246 to 0.630 | 0.4667 | 764 | 220 |
| slow_hot | -0.391 to 0.723 | -0.162 to 0.720 | -0.162 to 0.720 | -0.092 to 0.656 | 0.4667 | 629 | 253 |
| fast_cold | -0.793 to 0.694 | -0.380 to 0.689 | -0.380 to 0.689 | -0.340 to 0.643 | 0.4667 | 846 | 222 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.379 to 1.484 | 0.318 to 1.470 | 0.189 to 1.581 | 1.001 | 0.758 |
| slow_hot | 0.497 to 1.315 | 0.397 to 1.309 | 0.278 to 1.436 | 1.068 | 0.768 |
| fast_cold | 0.315 to 1.622 | 0.267 to 1.604 | 0.146 to 1.705 | 0.988 | 0.787 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.405 to 0.770 | 0.650 | 245 | 120 | 0.522 to 0.805 | 0.685 |
| tt | vbp2 | 0.000 to 0.573 | 0.451 | 451 | 121 | 0.000 to 0.489 | 0.429 |
| tt | vbn1 | 0.788 to 1.342 | 0.948 | 160 | 394 | 0.871 to 1.387 | 0.934 |
| tt | vbn2 | 0.712 to 1.347 | 0.943 | 232 | 403 | 0.835 to 1.363 | 0.938 |
| slow_hot | vbp1 | 0.384 to 0.820 | 0.676 | 291 | 144 | 0.533 to 0.869 | 0.722 |
| slow_hot | vbp2 | 0.122 to 0.578 | 0.425 | 303 | 153 | 0.044 to 0.481 | 0.410 |
| slow_hot | vbn1 | 0.837 to 1.262 | 1.018 | 181 | 244 | 0.901 to 1.324 | 0.979 |
| slow_hot | vbn2 | 0.746 to 1.325 | 1.011 | 265 | 314 | 0.859 to 1.355 | 0.985 |
| fast_cold | vbp1 | 0.423 to 0.767 | 0.659 | 236 | 108 | 0.514 to 0.794 | 0.690 |
| fast_cold | vbp2 | 0.000 to 0.594 | 0.490 | 490 | 104 | 0.000 to 0.522 | 0.469 |
| fast_cold | vbn1 | 0.778 to 1.401 | 0.920 | 142 | 481 | 0.859 to 1.440 | 0.912 |
| fast_cold | vbn2 | 0.710 to 1.389 | 0.917 | 206 | 473 | 0.827 to 1.409 | 0.916 |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 7.61 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 5.521 | 5.509 | 66.25 | 11.29 |
| slow_hot | 6.086 | 6.073 | 73.04 | 12.95 |
| fast_cold | 5.481 | 5.440 | 65.77 | 9.60 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 33.17 uA on the gm/ID path (K = 2 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 777 | 100 | 1.111 |
| 3 | 1036 | 133 | 1.250 |
| 4 | 1295 | 166 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 10.3 | 1161.5 | 10.3 | 46.8 | 52.4 | 66.8 | -22 |
| slow_hot | 12.4 | 1210.0 | 12.4 | 47.6 | 58.6 | 73.2 | -20 |
| fast_cold | 8.1 | 1126.3 | 8.1 | 45.1 | 47.3 | 63.5 | -26 |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 8.7 | 15.2 | 9.5 | 16.4 | 8.4 | 14.8 |
| M2a | 8.7 | 15.2 | 9.5 | 16.4 | 8.4 | 14.8 |
| M1b | 17.6 | 30.5 | 18.9 | 32.8 | 17.0 | 29.5 |
| M2b | 17.6 | 30.5 | 18.9 | 32.8 | 17.0 | 29.5 |
| M3a | 11.8 | 12.5 | 11.6 | 12.0 | 11.2 | 13.1 |
| M4a | 11.8 | 12.5 | 11.6 | 12.0 | 11.2 | 13.1 |
| M3b | 16.5 | 17.7 | 16.4 | 17.0 | 15.7 | 18.5 |
| M4b | 16.5 | 17.7 | 16.4 | 17.0 | 15.7 | 18.5 |
| M9 | 5.4 | 7.6 | 5.8 | 8.2 | 5.0 | 7.3 |
| M10 | 5.4 | 7.6 | 5.8 | 8.2 | 5.0 | 7.3 |
| divider | 33.0 | 33.0 | 40.8 | 40.8 | 26.9 | 26.9 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | -0.112 to 0.636 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 |
| square law | -0.042 to 0.580 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.7 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 1.859 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_mim_m3_1 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 21 (21.72 pF) | 11.47 (2.92 kOhm) | 4.84 (1.39 kOhm) | 5.00 to 1.39 |
| square law | 22 (22.75 pF) | 3.3 (1.04 kOhm) | 5.98 (1.66 kOhm) | 4.17 to 1.65 |

The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.81 | 1.78 | 77.2 | 82.6 | -5.4 | 21.3 | 45.0 | 45.0 | 44.9 | +0.0 |
| tt | 5 | 2.44 | 1.78 | 108.5 | 92.1 | +16.4 | 12.4 | 45.0 | 44.9 | 44.8 | +0.2 |
| tt | 20 | 2.36 | 1.72 | 116.8 | 95.7 | +21.1 | 9.6 | 44.7 | 44.7 | 44.5 | +0.3 |
| slow_hot | 1 | 1.49 | 1.47 | 78.9 | 85.2 | -6.4 | 20.9 | 43.1 | 43.1 | 43.2 | -0.1 |
| slow_hot | 5 | 2.14 | 1.47 | 111.3 | 94.1 | +17.2 | 11.6 | 43.1 | 43.1 | 43.0 | +0.0 |
| slow_hot | 20 | 1.92 | 1.40 | 119.5 | 97.2 | +22.2 | 9.1 | 42.6 | 42.6 | 42.6 | -0.1 |
| fast_cold | 1 | 2.41 | 2.25 | 74.6 | 79.7 | -5.0 | 21.3 | 47.7 | 47.7 | 47.0 | +0.6 |
| fast_cold | 5 | 3.33 | 2.25 | 106.0 | 90.2 | +15.8 | 13.0 | 47.6 | 47.6 | 46.8 | +0.8 |
| fast_cold | 20 | 3.31 | 2.19 | 115.5 | 94.3 | +21.2 | 9.9 | 47.5 | 47.5 | 46.6 | +1.0 |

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
| ff_hot_low | 1 | 2.05 | 61.2 | 47.9 | 47.9 | MP at 20 mA, +60 mV |
| ff_hot_low | 5 | 3.59 | 96.4 | 47.8 | 47.8 |  |
| ff_hot_low | 20 | 3.49 | 112.7 | 47.4 | 47.4 |  |
| ss_cold | 1 | 1.62 | 91.8 | 42.9 | 42.9 | M0 at 1 mA, +30 mV |
| ss_cold | 5 | 1.89 | 115.0 | 42.9 | 42.9 |  |
| ss_cold | 20 | 1.80 | 119.4 | 42.6 | 42.6 |  |
| sf_hot | 1 | 2.07 | 61.5 | 48.0 | 48.0 | MP at 20 mA, +62 mV |
| sf_hot | 5 | 3.65 | 96.7 | 48.0 | 47.9 |  |
| sf_hot | 20 | 3.55 | 113.1 | 47.5 | 47.5 |  |
| sf_cold | 1 | 1.58 | 92.4 | 42.7 | 42.7 | M9 at 1 mA, +71 mV |
| sf_cold | 5 | 1.84 | 115.3 | 42.7 | 42.7 |  |
| sf_cold | 20 | 1.80 | 120.0 | 42.6 | 42.6 |  |
| fs_hot | 1 | 2.07 | 60.8 | 48.0 | 48.0 | M8 at 1 mA, +48 mV |
| fs_hot | 5 | 3.68 | 95.5 | 48.0 | 48.0 |  |
| fs_hot | 20 | 3.55 | 112.4 | 47.5 | 47.5 |  |
| fs_cold | 1 | 1.61 | 90.9 | 42.8 | 42.8 | M9 at 1 mA, +70 mV |
| fs_cold | 5 | 1.87 | 114.6 | 42.8 | 42.8 |  |
| fs_cold | 20 | 1.82 | 119.5 | 42.6 | 42.6 |  |
| slow_hot_low | 1 | 2.10 | 61.3 | 48.2 | 48.1 | MP at 20 mA, +52 mV |
| slow_hot_low | 5 | 3.72 | 95.9 | 48.1 | 48.1 |  |
| slow_hot_low | 20 | 3.60 | 112.7 | 47.6 | 47.5 |  |
| fast_cold_high | 1 | 1.58 | 91.8 | 42.6 | 42.6 | M9 at 1 mA, +70 mV |
| fast_cold_high | 5 | 1.82 | 114.9 | 42.6 | 42.6 |  |
| fast_cold_high | 20 | 1.78 | 119.5 | 42.5 | 42.5 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 60.8 deg | fs_hot (crossing) |
| phase_margin | 5 | 95.5 deg | fs_hot (crossing) |
| phase_margin | 20 | 112.4 deg | fs_hot (crossing) |
| psrr | 1 | 42.6 dB | fast_cold_high (crossing) |
| psrr | 20 | 42.5 dB | fast_cold_high (crossing) |

Measured by signoff run signoff/ldo_sky130_crossings.toml on commit a870c13, sizing 6337c0d5418f, layout netlist with C extraction (`design/sky130/crossings_measured.csv`), each figure held to the locked limit of its row. The error is the prediction less the measured figure, and the accuracy is the largest deviation over the load bench's currents.

| crossing | load (mA) | row | predicted | measured | error | limit |  |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 1 | phase_margin | 61.20 | 60.37 | +0.83 deg | at least 45 | met |
| ff_hot_low | 1 | psrr | 47.86 | 46.88 | +0.98 dB | at least 40 | met |
| ff_hot_low | 5 | phase_margin | 96.36 | 90.70 | +5.66 deg | at least 45 | met |
| ff_hot_low | 20 | phase_margin | 112.72 | 101.72 | +11.00 deg | at least 45 | met |
| ff_hot_low | 20 | psrr | 47.37 | 46.42 | +0.96 dB | at least 40 | met |
| ff_hot_low | 20 | noise |  | 53.70 |  | at most 80 | met |
| ff_hot_low | 1 | quiescent |  | 201.87 |  | at most 300 | met |
| ff_hot_low | 20 | quiescent |  | 201.85 |  | at most 300 | met |
| ff_hot_low | all | accuracy |  | -0.0220 |  | -2 to 2 | met |
| ss_cold | 1 | phase_margin | 91.75 | 83.28 | +8.47 deg | at least 45 | met |
| ss_cold | 1 | psrr | 42.89 | 41.45 | +1.45 dB | at least 40 | met |
| ss_cold | 5 | phase_margin | 114.99 | 100.39 | +14.61 deg | at least 45 | met |
| ss_cold | 20 | phase_margin | 119.38 | 103.79 | +15.59 deg | at least 45 | met |
| ss_cold | 20 | psrr | 42.60 | 41.17 | +1.43 dB | at least 40 | met |
| ss_cold | 20 | noise |  | 48.35 |  | at most 80 | met |
| ss_cold | 1 | quiescent |  | 79.67 |  | at most 300 | met |
| ss_cold | 20 | quiescent |  | 79.66 |  | at most 300 | met |
| ss_cold | all | accuracy |  | -0.0243 |  | -2 to 2 | met |
| sf_hot | 1 | phase_margin | 61.50 | 59.59 | +1.91 deg | at least 45 | met |
| sf_hot | 1 | psrr | 48.00 | 47.06 | +0.94 dB | at least 40 | met |
| sf_hot | 5 | phase_margin | 96.67 | 89.96 | +6.71 deg | at least 45 | met |
| sf_hot | 20 | phase_margin | 113.06 | 101.38 | +11.68 deg | at least 45 | met |
| sf_hot | 20 | psrr | 47.46 | 46.58 | +0.88 dB | at least 40 | met |
| sf_hot | 20 | noise |  | 53.91 |  | at most 80 | met |
| sf_hot | 1 | quiescent |  | 200.66 |  | at most 300 | met |
| sf_hot | 20 | quiescent |  | 200.64 |  | at most 300 | met |
| sf_hot | all | accuracy |  | -0.0231 |  | -2 to 2 | met |
| sf_cold | 1 | phase_margin | 92.38 | 83.42 | +8.96 deg | at least 45 | met |
| sf_cold | 1 | psrr | 42.72 | 41.73 | +0.99 dB | at least 40 | met |
| sf_cold | 5 | phase_margin | 115.31 | 101.32 | +13.99 deg | at least 45 | met |
| sf_cold | 20 | phase_margin | 119.98 | 105.09 | +14.89 deg | at least 45 | met |
| sf_cold | 20 | psrr | 42.58 | 41.62 | +0.97 dB | at least 40 | met |
| sf_cold | 20 | noise |  | 48.10 |  | at most 80 | met |
| sf_cold | 1 | quiescent |  | 84.08 |  | at most 300 | met |
| sf_cold | 20 | quiescent |  | 84.07 |  | at most 300 | met |
| sf_cold | all | accuracy |  | -0.0240 |  | -2 to 2 | met |
| fs_hot | 1 | phase_margin | 60.82 | 59.24 | +1.58 deg | at least 45 | met |
| fs_hot | 1 | psrr | 48.03 | 47.15 | +0.88 dB | at least 40 | met |
| fs_hot | 5 | phase_margin | 95.48 | 89.44 | +6.04 deg | at least 45 | met |
| fs_hot | 20 | phase_margin | 112.35 | 101.15 | +11.21 deg | at least 45 | met |
| fs_hot | 20 | psrr | 47.47 | 46.62 | +0.85 dB | at least 40 | met |
| fs_hot | 20 | noise |  | 53.65 |  | at most 80 | met |
| fs_hot | 1 | quiescent |  | 203.01 |  | at most 300 | met |
| fs_hot | 20 | quiescent |  | 202.99 |  | at most 300 | met |
| fs_hot | all | accuracy |  | -0.0222 |  | -2 to 2 | met |
| fs_cold | 1 | phase_margin | 90.89 | 83.07 | +7.82 deg | at least 45 | met |
| fs_cold | 1 | psrr | 42.78 | 41.88 | +0.90 dB | at least 40 | met |
| fs_cold | 5 | phase_margin | 114.57 | 101.22 | +13.35 deg | at least 45 | met |
| fs_cold | 20 | phase_margin | 119.49 | 105.18 | +14.31 deg | at least 45 | met |
| fs_cold | 20 | psrr | 42.64 | 41.77 | +0.87 dB | at least 40 | met |
| fs_cold | 20 | noise |  | 47.89 |  | at most 80 | met |
| fs_cold | 1 | quiescent |  | 85.35 |  | at most 300 | met |
| fs_cold | 20 | quiescent |  | 85.34 |  | at most 300 | met |
| fs_cold | all | accuracy |  | -0.0232 |  | -2 to 2 | met |
| slow_hot_low | 1 | phase_margin | 61.26 | 58.93 | +2.34 deg | at least 45 | met |
| slow_hot_low | 1 | psrr | 48.14 | 47.23 | +0.91 dB | at least 40 | met |
| slow_hot_low | 5 | phase_margin | 95.93 | 89.05 | +6.88 deg | at least 45 | met |
| slow_hot_low | 20 | phase_margin | 112.69 | 100.86 | +11.83 deg | at least 45 | met |
| slow_hot_low | 20 | psrr | 47.55 | 46.70 | +0.85 dB | at least 40 | met |
| slow_hot_low | 20 | noise |  | 53.87 |  | at most 80 | met |
| slow_hot_low | 1 | quiescent |  | 202.01 |  | at most 300 | met |
| slow_hot_low | 20 | quiescent |  | 201.99 |  | at most 300 | met |
| slow_hot_low | all | accuracy |  | -0.0231 |  | -2 to 2 | met |
| fast_cold_high | 1 | phase_margin | 91.83 | 84.32 | +7.51 deg | at least 45 | met |
| fast_cold_high | 1 | psrr | 42.61 | 41.57 | +1.05 dB | at least 40 | met |
| fast_cold_high | 5 | phase_margin | 114.86 | 101.54 | +13.32 deg | at least 45 | met |
| fast_cold_high | 20 | phase_margin | 119.55 | 105.14 | +14.40 deg | at least 45 | met |
| fast_cold_high | 20 | psrr | 42.49 | 41.46 | +1.03 dB | at least 40 | met |
| fast_cold_high | 20 | noise |  | 47.98 |  | at most 80 | met |
| fast_cold_high | 1 | quiescent |  | 85.01 |  | at most 300 | met |
| fast_cold_high | 20 | quiescent |  | 85.01 |  | at most 300 | met |
| fast_cold_high | all | accuracy |  | -0.0229 |  | -2 to 2 | met |

Outside the bounds of the first-cut comparison (phase margin 10 deg, PSRR 3 dB), 12 predictions at the crossings miss:

- phase_margin at ff_hot_low and 20 mA: 112.725 predicted, 101.721 measured
- phase_margin at ss_cold and 5 mA: 114.995 predicted, 100.389 measured
- phase_margin at ss_cold and 20 mA: 119.382 predicted, 103.788 measured
- phase_margin at sf_hot and 20 mA: 113.062 predicted, 101.38 measured
- phase_margin at sf_cold and 5 mA: 115.308 predicted, 101.32 measured
- phase_margin at sf_cold and 20 mA: 119.982 predicted, 105.092 measured
- phase_margin at fs_hot and 20 mA: 112.353 predicted, 101.146 measured
- phase_margin at fs_cold and 5 mA: 114.569 predicted, 101.223 measured
- phase_margin at fs_cold and 20 mA: 119.49 predicted, 105.176 measured
- phase_margin at slow_hot_low and 20 mA: 112.687 predicted, 100.857 measured
- phase_margin at fast_cold_high and 5 mA: 114.862 predicted, 101.54 measured
- phase_margin at fast_cold_high and 20 mA: 119.549 predicted, 105.145 measured

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 99.4 | 27.6 | 1.0 | 4.2 | 132.2 | 132.0 |
| slow_hot | 109.6 | 30.4 | 0.8 | 3.7 | 144.5 | 144.3 |
| fast_cold | 98.7 | 27.4 | 1.2 | 5.0 | 132.3 | 131.4 |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (10710 um2 bare, factor 1.36) holds MP (450 um2, factor 5.09) and the resistors (1344 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (1466 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 31619 um2 on the gm/ID path and 28906 um2 on the square-law path.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.0221 |
| PSRR at 10 kHz | fast_cold_high 20 mA | 42.49 dB | 42 | +0.493 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.56 dB | 42 | +0.559 |
| PSRR at 10 kHz | sf_cold 20 mA | 42.58 dB | 42 | +0.584 |
| PSRR at 10 kHz | ss_cold 20 mA | 42.6 dB | 42 | +0.602 |
| PSRR at 10 kHz | fast_cold_high 1 mA | 42.61 dB | 42 | +0.612 |
| PSRR at 10 kHz | fs_cold 20 mA | 42.64 dB | 42 | +0.643 |
| PSRR at 10 kHz | sf_cold 1 mA | 42.72 dB | 42 | +0.719 |
| PSRR at 10 kHz | fs_cold 1 mA | 42.78 dB | 42 | +0.778 |
| PSRR at 10 kHz | ss_cold 1 mA | 42.89 dB | 42 | +0.893 |

The square-law path holds 462 inequalities by its own model, and 11 fail:

- saturation M9: VDS - VDSsat >= margin, 0.04755 >= 0.05 V at tt, 1 mA (margin -0.002453 V)
- saturation M10: VDS - VDSsat >= margin, 0.04755 >= 0.05 V at tt, 1 mA (margin -0.002453 V)
- output noise: noise <= 80 uV less 15 %, 73.15 <= 68 uV at slow_hot, 20 mA (margin -5.15 uV)
- saturation M3b: VDS - VDSsat >= margin, 0.04402 >= 0.05 V at fast_cold, 1 mA (margin -0.005983 V)
- saturation M4b: VDS - VDSsat >= margin, 0.04402 >= 0.05 V at fast_cold, 1 mA (margin -0.005983 V)
- saturation M9: VDS - VDSsat >= margin, 0.04256 >= 0.05 V at fast_cold, 1 mA (margin -0.007444 V)
- saturation M10: VDS - VDSsat >= margin, 0.04256 >= 0.05 V at fast_cold, 1 mA (margin -0.007444 V)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 41.81 >= 42 dB at ss_cold, 20 mA (margin -0.1913 dB)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 41.88 >= 42 dB at sf_cold, 20 mA (margin -0.1205 dB)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 42 >= 42 dB at fs_cold, 20 mA (margin -0.0009066 dB)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 41.89 >= 42 dB at fast_cold_high, 20 mA (margin -0.1084 dB)

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | ss_cold (crossing) | 1 | 30.3 | godwit:miss:thin_saturation_sky130_M0 |
| M8 | fs_hot (crossing) | 1 | 48.2 | godwit:miss:thin_saturation_sky130_M8 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M11 | fast_cold | 0.635 |
| M11 | tt | 0.604 |
| M5 | fast_cold | 0.683 |
| M5 | slow_hot | 0.703 |
| M5 | tt | 0.676 |
| M7 | fast_cold | 1.063 |
| M7 | slow_hot | 0.783 |
| M7 | tt | 0.950 |
| M8 | fast_cold | 0.801 |
| M8 | tt | 0.679 |

## Predictions against the signoff run

The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured by signoff run signoff/ldo_sky130.toml on commit a870c13, sizing 6337c0d5418f, layout netlist with C extraction (`design/sky130/measured.csv`). The error is the prediction less the measured figure. The output deviation is predicted from the loop's DC gain alone, and the measured one is the largest deviation over the load bench's currents.

| corner | load (mA) | row | predicted | measured | error |
|---|---|---|---|---|---|
| tt | 1 | phase_margin | 77.22 | 72.64 | +4.58 deg |
| tt | 1 | psrr | 44.97 | 44.02 | +0.95 dB |
| tt | 5 | phase_margin | 108.52 | 97.48 | +11.04 deg |
| tt | 20 | phase_margin | 116.78 | 103.78 | +13.00 deg |
| tt | 20 | psrr | 44.74 | 43.84 | +0.90 dB |
| tt | 20 | noise | 52.41 | 51.26 | +2.2 % |
| tt | 1 | quiescent | 132.20 | 123.56 | +7.0 % |
| tt | all | accuracy | -0.0021 | -0.0234 | +0.0213 % |
| slow_hot | 1 | phase_margin | 78.86 | 74.25 | +4.62 deg |
| slow_hot | 1 | psrr | 43.11 | 42.33 | +0.78 dB |
| slow_hot | 5 | phase_margin | 111.31 | 100.34 | +10.97 deg |
| slow_hot | 20 | phase_margin | 119.45 | 106.84 | +12.61 deg |
| slow_hot | 20 | psrr | 42.56 | 41.83 | +0.73 dB |
| slow_hot | 20 | noise | 58.64 | 59.61 | -1.6 % |
| slow_hot | 1 | quiescent | 144.50 | 138.27 | +4.5 % |
| slow_hot | all | accuracy | -0.0037 | -0.0238 | +0.0201 % |
| fast_cold | 1 | phase_margin | 74.62 | 69.62 | +5.00 deg |
| fast_cold | 1 | psrr | 47.65 | 46.53 | +1.12 dB |
| fast_cold | 5 | phase_margin | 105.99 | 94.16 | +11.83 deg |
| fast_cold | 20 | phase_margin | 115.46 | 100.80 | +14.66 deg |
| fast_cold | 20 | psrr | 47.53 | 46.42 | +1.11 dB |
| fast_cold | 20 | noise | 47.30 | 43.44 | +8.9 % |
| fast_cold | 1 | quiescent | 132.30 | 122.03 | +8.4 % |
| fast_cold | all | accuracy | -0.0020 | -0.0228 | +0.0208 % |

Cell area: 31619 um2 estimated, 31494 um2 measured.

Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), 9 predictions miss:

- phase_margin at tt and 5 mA: 108.52 predicted, 97.48 measured
- phase_margin at tt and 20 mA: 116.78 predicted, 103.78 measured
- accuracy at tt, every load: -0.0021 predicted, -0.0234 measured
- phase_margin at slow_hot and 5 mA: 111.31 predicted, 100.34 measured
- phase_margin at slow_hot and 20 mA: 119.45 predicted, 106.84 measured
- accuracy at slow_hot, every load: -0.0037 predicted, -0.0238 measured
- phase_margin at fast_cold and 5 mA: 105.99 predicted, 94.16 measured
- phase_margin at fast_cold and 20 mA: 115.46 predicted, 100.8 measured
- accuracy at fast_cold, every load: -0.002 predicted, -0.0228 measured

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

