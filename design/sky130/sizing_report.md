<!-- written by godwit size --kit sky130 -->
# Sizing of rfc_ldo on SKY130

`godwit size --kit sky130` sizes every device of `rfc_ldo` twice from the fixed choices in `specs/sky130.toml` and the free choices in `design/sky130/choices.toml`, and holds both results to the corners and limits of `signoff/ldo_sky130.limits.toml`. The gm/ID path writes `design/sky130/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sky130/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. A finger narrower than the tables' 10 um needs the width correction's VGS shift at equal ID/W more, and its gm/ID is the table's divided by one plus the shift's slope. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive. A finger narrower than the tables' 10 um has VTH raised by the width correction's shift at the threshold and beta-prime scaled by the current of the shifted curve 0.2 V above it.

Both paths read `char/sky130/summary.csv` and `char/sky130/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

## Devices

The OTA branch current Ib is 33.46 uA with K = 2, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The first cut is the hand sizing of `design/sky130/first_sizing.toml`.

| device | type | gm/ID path | square-law path | first cut | ID at tt (uA) |
|---|---|---|---|---|---|
| M0 | pfet | 83.28 / 1 / 12 | 142.92 / 1 / 12 | 60 / 1 / 12 | 66.9 |
| M1a | pfet | 41.92 / 0.35 / 4 | 12.14 / 0.35 / 2 | 60 / 1 / 6 | 16.7 |
| M1b | pfet | 41.92 / 0.35 / 4 | 12.14 / 0.35 / 2 | 60 / 1 / 6 | 16.7 |
| M2a | pfet | 41.92 / 0.35 / 4 | 12.14 / 0.35 / 2 | 60 / 1 / 6 | 16.7 |
| M2b | pfet | 41.92 / 0.35 / 4 | 12.14 / 0.35 / 2 | 60 / 1 / 6 | 16.7 |
| M3a | nfet | 29.44 / 4 / 4 | 28.96 / 4 / 4 | 36 / 6 / 3 | 33.4 |
| M3b | nfet | 14.72 / 4 / 2 | 14.48 / 4 / 2 | 12 / 6 / 1 | 16.7 |
| M4a | nfet | 29.44 / 4 / 4 | 28.96 / 4 / 4 | 36 / 6 / 3 | 33.4 |
| M4b | nfet | 14.72 / 4 / 2 | 14.48 / 4 / 2 | 12 / 6 / 1 | 16.7 |
| M11 | nfet | 73.99 / 2 / 7 | 27.9 / 2 / 3 | 12 / 3 / 1 | 16.7 |
| M12 | nfet | 73.99 / 2 / 7 | 27.9 / 2 / 3 | 12 / 3 / 1 | 16.7 |
| M5 | nfet | 230.6 / 2 / 20 | 34.32 / 2 / 3 | 24 / 3 / 2 | 16.7 |
| M6 | nfet | 230.6 / 2 / 20 | 34.32 / 2 / 3 | 24 / 3 / 2 | 16.7 |
| M7 | pfet | 215.82 / 0.5 / 18 | 19.94 / 0.5 / 2 | 60 / 1 / 4 | 16.7 |
| M8 | pfet | 215.82 / 0.5 / 18 | 19.94 / 0.5 / 2 | 60 / 1 / 4 | 16.7 |
| M9 | pfet | 19.78 / 1.4 / 2 | 17.38 / 1.4 / 2 | 60 / 2 / 4 | 16.7 |
| M10 | pfet | 19.78 / 1.4 / 2 | 17.38 / 1.4 / 2 | 60 / 2 / 4 | 16.7 |
| MB1 | nfet | 6.92 / 2 / 1 | 7.44 / 2 / 1 | 4 / 2 / 1 | 5.57 |
| MB2 | nfet | 27.68 / 2 / 4 | 29.76 / 2 / 4 | 16 / 2 / 4 | 5.57 |
| MB3 | pfet | 6.94 / 1 / 1 | 11.91 / 1 / 1 | 5 / 1 / 1 | 5.57 |
| MB4 | pfet | 6.94 / 1 / 1 | 11.91 / 1 / 1 | 5 / 1 / 1 | 5.57 |
| MB5 | pfet | 6.94 / 1 / 1 | 11.91 / 1 / 1 | 5 / 1 / 1 | 5.57 |
| MB6 | nfet | 0.98 / 2 / 1 | 0.82 / 2 / 1 | 1 / 8 / 1 | 5.57 |
| MB7 | pfet | 6.94 / 1 / 1 | 11.91 / 1 / 1 | 5 / 1 / 1 | 5.57 |
| MB8 | nfet | 0.57 / 2 / 1 | 0.52 / 2 / 1 | 1 / 8 / 1 | 5.57 |
| MB9 | nfet | 6.92 / 2 / 1 | 7.44 / 2 / 1 | 4 / 2 / 1 | 5.57 |
| MB10 | pfet | 5.93 / 2 / 1 | 2.5 / 2 / 1 | 1 / 1.5 / 1 | 5.57 |
| MS1 | pfet | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 1.33 |
| MS2 | nfet | 10 / 0.5 / 1 | 10 / 0.5 / 1 | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.18 / 250 | 3000 / 0.18 / 300 | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 66.88 | 1.148 | 1.115 | 32 | 0.372 | 0.149 | 222 | 222 | 168 | 755.7 | 1116 | -32 |
| M1a | 16.72 | 0.952 | 1.045 | -93 | 1.140 | 0.078 | 1062 | 1062 | 1161 | 264.1 | 266.1 | -1 |
| M1b | 16.72 | 0.958 | 1.045 | -87 | 0.700 | 0.080 | 620 | 620 | 658 | 265.4 | 266.1 | -0 |
| M2a | 16.72 | 0.952 | 1.045 | -93 | 1.140 | 0.078 | 1062 | 1062 | 1161 | 264.1 | 266.1 | -1 |
| M2b | 16.72 | 0.958 | 1.045 | -87 | 0.700 | 0.080 | 620 | 620 | 658 | 265.4 | 266.1 | -0 |
| M3a | 33.44 | 0.730 | 0.728 | 2 | 0.288 | 0.194 | 94 | 94 | 30 | 334.5 | 342.2 | -2 |
| M3b | 16.72 | 0.729 | 0.728 | 1 | 0.342 | 0.193 | 149 | 149 | 94 | 169.8 | 171.1 | -1 |
| M4a | 33.44 | 0.730 | 0.728 | 2 | 0.288 | 0.194 | 94 | 94 | 30 | 334.5 | 342.2 | -2 |
| M4b | 16.72 | 0.729 | 0.728 | 1 | 0.342 | 0.193 | 149 | 149 | 94 | 169.8 | 171.1 | -1 |
| M11 | 16.72 | 0.664 | 0.710 | -46 | 0.386 | 0.074 | 312 | 312 | 340 | 348 | 340.4 | +2 |
| M12 | 16.72 | 0.664 | 0.710 | -46 | 0.386 | 0.074 | 312 | 312 | 340 | 348 | 340.4 | +2 |
| M5 | 16.72 | 0.602 | 0.686 | -83 | 0.314 | 0.055 | 258 | 258 | 277 | 388.7 | 377.5 | +3 |
| M6 | 16.72 | 0.599 | 0.686 | -86 | 0.713 | 0.055 | 658 | 415 | 497 | 386.8 | 377.5 | +2 |
| M7 | 16.72 | 0.978 | 1.126 | -148 | 0.926 | 0.059 | 867 | 867 | 862 | 293.5 | 289.2 | +2 |
| M8 | 16.72 | 0.981 | 1.126 | -145 | 0.527 | 0.059 | 468 | 711 | 642 | 293.7 | 289.2 | +2 |
| M9 | 16.72 | 1.201 | 1.209 | -8 | 0.272 | 0.176 | 96 | 96 | 28 | 158.4 | 164.3 | -4 |
| M10 | 16.72 | 1.201 | 1.209 | -8 | 0.272 | 0.176 | 96 | 96 | 28 | 158.4 | 164.3 | -4 |
| MB1 | 5.574 | 0.659 | 0.656 | 3 | 0.660 | 0.112 | 547 | 547 | 546 | 86.57 | 101.4 | -15 |
| MB2 | 5.574 | 0.597 | 0.611 | -14 | 0.591 | 0.070 | 521 | 521 | 585 | 115.6 | 202.9 | -43 |
| MB3 | 5.574 | 1.145 | 1.115 | 30 | 1.140 | 0.147 | 993 | 993 | 1024 | 63.82 | 92.96 | -31 |
| MB4 | 5.574 | 1.145 | 1.115 | 30 | 1.147 | 0.147 | 999 | 999 | 995 | 63.82 | 92.96 | -31 |
| MB5 | 5.574 | 1.145 | 1.115 | 30 | 0.911 | 0.148 | 763 | 763 | 769 | 63.7 | 92.96 | -31 |
| MB6 | 5.574 | 0.883 | 0.910 | -27 | 0.889 | 0.325 | 564 | 564 | 555 | 33.34 | 31.32 | +6 |
| MB7 | 5.574 | 1.146 | 1.115 | 30 | 0.795 | 0.148 | 647 | 647 | 681 | 63.62 | 92.96 | -32 |
| MB8 | 5.574 | 0.988 | 0.998 | -10 | 1.005 | 0.430 | 575 | 575 | 553 | 23.85 | 25.02 | -5 |
| MB9 | 5.574 | 0.659 | 0.656 | 3 | 0.546 | 0.113 | 434 | 434 | 332 | 86.48 | 101.5 | -15 |
| MB10 | 5.574 | 1.252 | 1.358 | -107 | 1.254 | 0.210 | 1043 | 1043 | 984 | 45.3 | 29.77 | +52 |
| MP | 1000 | 0.799 | 0.826 | -27 | 0.400 | 0.072 | 328 | 186 | 189 | 1.578e+04 | 4.243e+04 | -63 |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 73.81 | 1.032 | 0.988 | 44 | 0.445 | 0.185 | 259 | 259 | 195 | 668 | 1006 | -34 |
| M1a | 18.45 | 0.792 | 0.902 | -110 | 0.894 | 0.099 | 795 | 795 | 939 | 238.6 | 243.7 | -2 |
| M1b | 18.45 | 0.798 | 0.902 | -104 | 0.537 | 0.100 | 437 | 437 | 490 | 238.7 | 243.6 | -2 |
| M2a | 18.45 | 0.792 | 0.902 | -110 | 0.894 | 0.099 | 795 | 795 | 939 | 238.6 | 243.7 | -2 |
| M2b | 18.45 | 0.798 | 0.902 | -104 | 0.537 | 0.100 | 437 | 437 | 490 | 238.7 | 243.6 | -2 |
| M3a | 36.91 | 0.730 | 0.727 | 2 | 0.372 | 0.280 | 91 | 91 | 29 | 289 | 296.3 | -2 |
| M3b | 18.45 | 0.728 | 0.727 | 1 | 0.485 | 0.279 | 206 | 206 | 133 | 146.5 | 148.2 | -1 |
| M4a | 36.91 | 0.730 | 0.727 | 2 | 0.372 | 0.280 | 91 | 91 | 29 | 289 | 296.3 | -2 |
| M4b | 18.45 | 0.728 | 0.727 | 1 | 0.485 | 0.279 | 206 | 206 | 133 | 146.5 | 148.2 | -1 |
| M11 | 18.45 | 0.652 | 0.703 | -51 | 0.243 | 0.101 | 142 | 142 | 220 | 302.3 | 295 | +2 |
| M12 | 18.45 | 0.652 | 0.703 | -51 | 0.243 | 0.101 | 142 | 142 | 220 | 302.3 | 295 | +2 |
| M5 | 18.45 | 0.563 | 0.668 | -105 | 0.248 | 0.075 | 174 | 174 | 220 | 334.3 | 327.2 | +2 |
| M6 | 18.45 | 0.560 | 0.668 | -108 | 0.696 | 0.074 | 622 | 321 | 439 | 333.1 | 327.2 | +2 |
| M7 | 18.45 | 0.823 | 1.002 | -178 | 0.757 | 0.075 | 682 | 682 | 676 | 275.8 | 264.7 | +4 |
| M8 | 18.45 | 0.827 | 1.002 | -175 | 0.310 | 0.075 | 234 | 535 | 457 | 275 | 264.7 | +4 |
| M9 | 18.45 | 1.091 | 1.099 | -8 | 0.333 | 0.214 | 118 | 118 | 36 | 144 | 148.9 | -3 |
| M10 | 18.45 | 1.091 | 1.099 | -8 | 0.333 | 0.214 | 118 | 118 | 36 | 144 | 148.9 | -3 |
| MB1 | 6.151 | 0.634 | 0.630 | 4 | 0.635 | 0.174 | 461 | 461 | 490 | 75.57 | 87.9 | -14 |
| MB2 | 6.151 | 0.555 | 0.573 | -18 | 0.600 | 0.094 | 506 | 506 | 596 | 99.8 | 175.8 | -43 |
| MB3 | 6.151 | 1.028 | 0.988 | 41 | 1.075 | 0.183 | 892 | 892 | 933 | 56.45 | 83.87 | -33 |
| MB4 | 6.151 | 1.029 | 0.988 | 41 | 1.031 | 0.183 | 848 | 848 | 841 | 56.43 | 83.87 | -33 |
| MB5 | 6.151 | 1.030 | 0.988 | 42 | 0.777 | 0.184 | 593 | 593 | 617 | 56.25 | 83.87 | -33 |
| MB6 | 6.151 | 0.919 | 0.946 | -27 | 0.933 | 0.445 | 488 | 488 | 505 | 27.3 | 27.9 | -2 |
| MB7 | 6.151 | 1.030 | 0.988 | 43 | 0.576 | 0.185 | 391 | 391 | 478 | 56.04 | 83.87 | -33 |
| MB8 | 6.151 | 1.083 | 1.083 | -0 | 1.134 | 0.607 | 527 | 527 | 505 | 18.72 | 21.21 | -12 |
| MB9 | 6.151 | 0.635 | 0.630 | 5 | 0.552 | 0.174 | 378 | 378 | 285 | 75.44 | 87.88 | -14 |
| MB10 | 6.151 | 1.155 | 1.285 | -131 | 1.158 | 0.256 | 902 | 902 | 829 | 40.4 | 26.98 | +50 |
| MP | 1000 | 0.642 | 0.695 | -53 | 0.310 | 0.091 | 219 | 52 | 72 | 1.254e+04 | 3.752e+04 | -67 |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 66.37 | 1.228 | 1.200 | 29 | 0.350 | 0.127 | 223 | 223 | 181 | 896 | 1273 | -30 |
| M1a | 16.59 | 1.062 | 1.139 | -77 | 1.300 | 0.064 | 1236 | 1236 | 1307 | 322.6 | 301.1 | +7 |
| M1b | 16.59 | 1.069 | 1.139 | -70 | 0.805 | 0.066 | 738 | 738 | 762 | 325.4 | 301.1 | +8 |
| M2a | 16.59 | 1.062 | 1.139 | -77 | 1.300 | 0.064 | 1236 | 1236 | 1307 | 322.6 | 301.1 | +7 |
| M2b | 16.59 | 1.069 | 1.139 | -70 | 0.805 | 0.066 | 738 | 738 | 762 | 325.4 | 301.1 | +8 |
| M3a | 33.18 | 0.738 | 0.734 | 4 | 0.239 | 0.148 | 92 | 92 | 27 | 390.6 | 407.8 | -4 |
| M3b | 16.59 | 0.737 | 0.734 | 3 | 0.267 | 0.147 | 120 | 120 | 66 | 198.4 | 203.9 | -3 |
| M4a | 33.18 | 0.738 | 0.734 | 4 | 0.239 | 0.148 | 92 | 92 | 27 | 390.6 | 407.8 | -4 |
| M4b | 16.59 | 0.737 | 0.734 | 3 | 0.267 | 0.147 | 120 | 120 | 66 | 198.4 | 203.9 | -3 |
| M11 | 16.59 | 0.680 | 0.719 | -39 | 0.468 | 0.058 | 410 | 410 | 425 | 408 | 402.1 | +1 |
| M12 | 16.59 | 0.680 | 0.719 | -39 | 0.468 | 0.058 | 410 | 410 | 425 | 408 | 402.1 | +1 |
| M5 | 16.59 | 0.631 | 0.702 | -71 | 0.377 | 0.043 | 334 | 334 | 345 | 464.9 | 446 | +4 |
| M6 | 16.59 | 0.629 | 0.702 | -74 | 0.749 | 0.042 | 706 | 505 | 574 | 462.4 | 446 | +4 |
| M7 | 16.59 | 1.089 | 1.209 | -120 | 1.046 | 0.048 | 998 | 998 | 983 | 362.9 | 327.8 | +11 |
| M8 | 16.59 | 1.091 | 1.209 | -118 | 0.674 | 0.048 | 626 | 828 | 754 | 363.5 | 327.8 | +11 |
| M9 | 16.59 | 1.277 | 1.282 | -6 | 0.227 | 0.151 | 76 | 76 | 22 | 181.7 | 187 | -3 |
| M10 | 16.59 | 1.277 | 1.282 | -6 | 0.227 | 0.151 | 76 | 76 | 22 | 181.7 | 187 | -3 |
| MB1 | 5.531 | 0.680 | 0.678 | 2 | 0.681 | 0.088 | 593 | 593 | 586 | 101.2 | 119.9 | -16 |
| MB2 | 5.531 | 0.628 | 0.641 | -13 | 0.610 | 0.054 | 555 | 555 | 607 | 137 | 239.8 | -43 |
| MB3 | 5.531 | 1.226 | 1.200 | 26 | 1.209 | 0.125 | 1084 | 1084 | 1108 | 75.73 | 106.1 | -29 |
| MB4 | 5.531 | 1.226 | 1.200 | 26 | 1.228 | 0.125 | 1102 | 1102 | 1096 | 75.74 | 106.1 | -29 |
| MB5 | 5.531 | 1.226 | 1.200 | 26 | 1.020 | 0.126 | 895 | 895 | 896 | 75.64 | 106.1 | -29 |
| MB6 | 5.531 | 0.866 | 0.890 | -24 | 0.870 | 0.257 | 613 | 613 | 589 | 41.36 | 36.48 | +13 |
| MB7 | 5.531 | 1.226 | 1.200 | 27 | 0.944 | 0.126 | 818 | 818 | 840 | 75.57 | 106.1 | -29 |
| MB8 | 5.531 | 0.940 | 0.946 | -7 | 0.946 | 0.331 | 615 | 615 | 586 | 30.25 | 30.55 | -1 |
| MB9 | 5.531 | 0.680 | 0.678 | 2 | 0.570 | 0.088 | 482 | 482 | 391 | 101.1 | 119.9 | -16 |
| MB10 | 5.531 | 1.318 | 1.408 | -89 | 1.320 | 0.186 | 1134 | 1134 | 1085 | 52.38 | 34.09 | +54 |
| MP | 1000 | 0.902 | 0.909 | -7 | 0.490 | 0.059 | 431 | 310 | 303 | 1.985e+04 | 4.795e+04 | -59 |

## Narrow fingers

The tables are drawn at a finger width of 10 um. These devices of the gm/ID path have narrower fingers, and the path reads them with the width correction of `godwit char`: the threshold shift at tt, and the current at the device's predicted VGS, VDS and VSB at 1 mA against what a finger of the tables' width carries there, at tt and at the corner where the two differ most.

| device | type | finger W / L (um) | VTH shift at tt (mV) | current at tt (%) | largest at | current there (%) |
|---|---|---|---|---|---|---|
| M0 | pfet | 6.94 / 1 | -3.6 | +4.3 | fast_cold | +4.9 |
| M3a | nfet | 7.36 / 4 | +0.4 | -0.6 | slow_hot | -0.7 |
| M3b | nfet | 7.36 / 4 | +0.4 | -0.6 | slow_hot | -0.7 |
| M4a | nfet | 7.36 / 4 | +0.4 | -0.6 | slow_hot | -0.7 |
| M4b | nfet | 7.36 / 4 | +0.4 | -0.6 | slow_hot | -0.7 |
| M9 | pfet | 9.89 / 1.4 | -0.1 | +0.1 | fast_cold | +0.1 |
| M10 | pfet | 9.89 / 1.4 | -0.1 | +0.1 | fast_cold | +0.1 |
| MB1 | nfet | 6.92 / 2 | +1.1 | -1.6 | slow_hot | -1.7 |
| MB2 | nfet | 6.92 / 2 | +1.1 | -2.1 | tt | -2.1 |
| MB3 | pfet | 6.94 / 1 | -3.6 | +4.5 | fast_cold | +5.0 |
| MB4 | pfet | 6.94 / 1 | -3.6 | +4.5 | fast_cold | +5.0 |
| MB5 | pfet | 6.94 / 1 | -3.6 | +4.5 | fast_cold | +5.0 |
| MB6 | nfet | 0.98 / 2 | +8.9 | -18.1 | tt | -18.1 |
| MB7 | pfet | 6.94 / 1 | -3.6 | +4.5 | fast_cold | +5.0 |
| MB8 | nfet | 0.57 / 2 | +9.6 | -16.4 | slow_hot | -20.5 |
| MB9 | nfet | 6.92 / 2 | +1.1 | -1.6 | slow_hot | -1.7 |
| MB10 | pfet | 5.93 / 2 | -5.3 | +4.2 | fast_cold | +6.5 |
| MS1 | pfet | 0.42 / 8 | -152.4 | +37.7 | fast_cold | +41.7 |

## Pass device

MP is sized for 20 mA with the saturation margin of each corner (50 mV at tt, 50 mV at slow_hot, 50 mV at fast_cold) at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 981 at tt, 2445 at slow_hot, 530 at fast_cold | slow_hot | 5 x 500 |
| square law | 1088 at tt, 2522 at slow_hot, 539 at fast_cold | slow_hot | 6 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.799 | 0.826 | 1.001 | 328 | 658 |  |
| tt | 20 | 1.042 | 0.990 | 0.758 | 186 | 415 | 140 |
| slow_hot | 1 | 0.642 | 0.695 | 1.068 | 219 | 622 |  |
| slow_hot | 20 | 0.942 | 0.880 | 0.768 | 52 | 322 | -46 |
| fast_cold | 1 | 0.902 | 0.909 | 0.988 | 431 | 706 |  |
| fast_cold | 20 | 1.103 | 1.054 | 0.787 | 310 | 505 | 281 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.678 to 0.699 | -0.238 to 0.692 | -0.238 to 0.692 | -0.192 to 0.635 | 0.4667 | 705 | 226 |
| slow_hot | -0.443 to 0.732 | -0.087 to 0.727 | -0.087 to 0.727 | -0.023 to 0.661 | 0.4667 | 553 | 260 |
| fast_cold | -0.826 to 0.701 | -0.330 to 0.694 | -0.330 to 0.694 | -0.295 to 0.648 | 0.4667 | 797 | 227 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.343 to 1.469 | 0.314 to 1.452 | 0.249 to 1.565 | 1.001 | 0.758 |
| slow_hot | 0.446 to 1.302 | 0.391 to 1.287 | 0.354 to 1.420 | 1.068 | 0.768 |
| fast_cold | 0.282 to 1.615 | 0.263 to 1.591 | 0.190 to 1.691 | 0.988 | 0.787 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.401 to 0.773 | 0.653 | 252 | 120 | 0.517 to 0.805 | 0.685 |
| tt | vbp2 | 0.007 to 0.667 | 0.546 | 539 | 120 | 0.000 to 0.477 | 0.442 |
| tt | vbn1 | 0.824 to 1.366 | 1.005 | 181 | 361 | 0.884 to 1.401 | 0.999 |
| tt | vbn2 | 0.774 to 1.198 | 0.889 | 115 | 309 | 0.874 to 1.245 | 0.911 |
| slow_hot | vbp1 | 0.379 to 0.824 | 0.679 | 300 | 145 | 0.528 to 0.869 | 0.722 |
| slow_hot | vbp2 | 0.264 to 0.700 | 0.552 | 288 | 148 | 0.090 to 0.470 | 0.425 |
| slow_hot | vbn1 | 0.887 to 1.300 | 1.134 | 248 | 166 | 0.923 to 1.350 | 1.085 |
| slow_hot | vbn2 | 0.822 to 1.143 | 0.933 | 111 | 210 | 0.910 to 1.212 | 0.946 |
| fast_cold | vbp1 | 0.420 to 0.770 | 0.662 | 242 | 108 | 0.509 to 0.794 | 0.690 |
| fast_cold | vbp2 | 0.000 to 0.664 | 0.570 | 570 | 94 | 0.000 to 0.510 | 0.482 |
| fast_cold | vbn1 | 0.800 to 1.419 | 0.946 | 147 | 473 | 0.866 to 1.445 | 0.946 |
| fast_cold | vbn2 | 0.757 to 1.269 | 0.870 | 112 | 399 | 0.858 to 1.305 | 0.891 |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 7.54 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 5.574 | 5.575 | 66.88 | 11.19 |
| slow_hot | 6.151 | 6.151 | 73.81 | 12.83 |
| fast_cold | 5.531 | 5.501 | 66.37 | 9.51 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 33.46 uA on the gm/ID path (K = 2 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 792 | 100 | 1.111 |
| 3 | 1056 | 134 | 1.250 |
| 4 | 1320 | 167 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 9.4 | 1130.9 | 9.4 | 46.7 | 52.0 | 65.6 | -21 |
| slow_hot | 11.3 | 1167.5 | 11.3 | 46.8 | 57.8 | 71.8 | -20 |
| fast_cold | 7.4 | 1092.4 | 7.4 | 44.9 | 46.8 | 62.3 | -25 |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 8.2 | 15.0 | 8.9 | 16.1 | 7.9 | 14.5 |
| M2a | 8.2 | 15.0 | 8.9 | 16.1 | 7.9 | 14.5 |
| M1b | 16.6 | 30.0 | 17.9 | 32.3 | 16.0 | 29.1 |
| M2b | 16.6 | 30.0 | 17.9 | 32.3 | 16.0 | 29.1 |
| M3a | 12.0 | 12.2 | 11.6 | 11.7 | 11.4 | 12.8 |
| M4a | 12.0 | 12.2 | 11.6 | 11.7 | 11.4 | 12.8 |
| M3b | 17.2 | 17.3 | 16.6 | 16.5 | 16.3 | 18.1 |
| M4b | 17.2 | 17.3 | 16.6 | 16.5 | 16.3 | 18.1 |
| M9 | 5.2 | 5.6 | 5.7 | 6.1 | 4.6 | 5.3 |
| M10 | 5.2 | 5.6 | 5.7 | 6.1 | 4.6 | 5.3 |
| divider | 33.0 | 33.0 | 40.8 | 40.8 | 26.9 | 26.9 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | -0.037 to 0.642 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 |
| square law | 0.027 to 0.585 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.7 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 1.895 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_mim_m3_1 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 21 (21.72 pF) | 11.47 (2.92 kOhm) | 4.43 (1.30 kOhm) | 5.00 to 1.30 |
| square law | 22 (22.75 pF) | 3.3 (1.04 kOhm) | 5.82 (1.62 kOhm) | 4.17 to 1.62 |

The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.85 | 1.83 | 78.3 | 83.2 | -4.9 | 21.8 | 45.1 | 45.1 | 45.1 | +0.0 |
| tt | 5 | 2.56 | 1.83 | 110.4 | 92.9 | +17.5 | 12.1 | 45.1 | 45.1 | 44.9 | +0.2 |
| tt | 20 | 2.47 | 1.77 | 119.0 | 96.5 | +22.5 | 8.6 | 44.9 | 44.9 | 44.6 | +0.3 |
| slow_hot | 1 | 1.53 | 1.51 | 79.7 | 85.8 | -6.1 | 21.3 | 43.3 | 43.3 | 43.4 | -0.1 |
| slow_hot | 5 | 2.27 | 1.51 | 113.0 | 94.9 | +18.1 | 11.5 | 43.3 | 43.2 | 43.2 | +0.0 |
| slow_hot | 20 | 2.03 | 1.44 | 121.6 | 98.1 | +23.5 | 8.3 | 42.8 | 42.8 | 42.8 | -0.0 |
| fast_cold | 1 | 2.46 | 2.29 | 75.8 | 80.3 | -4.4 | 21.7 | 47.8 | 47.8 | 47.2 | +0.6 |
| fast_cold | 5 | 3.50 | 2.30 | 108.0 | 91.0 | +17.1 | 12.4 | 47.8 | 47.8 | 47.0 | +0.8 |
| fast_cold | 20 | 3.48 | 2.24 | 118.0 | 95.2 | +22.8 | 8.9 | 47.7 | 47.7 | 46.7 | +0.9 |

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
| ff_hot_low | 1 | 2.09 | 61.9 | 48.1 | 48.1 | MP at 20 mA, +60 mV |
| ff_hot_low | 5 | 3.82 | 97.3 | 48.0 | 48.0 |  |
| ff_hot_low | 20 | 3.76 | 114.7 | 47.6 | 47.6 |  |
| ss_cold | 1 | 1.66 | 93.0 | 43.0 | 43.0 | M0 at 1 mA, +37 mV |
| ss_cold | 5 | 1.96 | 117.1 | 43.0 | 43.0 |  |
| ss_cold | 20 | 1.86 | 121.6 | 42.8 | 42.7 |  |
| sf_hot | 1 | 2.12 | 62.3 | 48.2 | 48.2 | M5 at 1 mA, +35 mV |
| sf_hot | 5 | 3.89 | 97.6 | 48.2 | 48.1 |  |
| sf_hot | 20 | 3.85 | 115.1 | 47.7 | 47.7 |  |
| sf_cold | 1 | 1.62 | 93.7 | 42.9 | 42.9 | M9 at 1 mA, +72 mV |
| sf_cold | 5 | 1.90 | 117.4 | 42.8 | 42.8 |  |
| sf_cold | 20 | 1.86 | 122.2 | 42.7 | 42.7 |  |
| fs_hot | 1 | 2.12 | 61.5 | 48.3 | 48.2 | MP at 20 mA, +51 mV |
| fs_hot | 5 | 3.93 | 96.3 | 48.2 | 48.2 |  |
| fs_hot | 20 | 3.84 | 114.3 | 47.7 | 47.7 |  |
| fs_cold | 1 | 1.65 | 92.1 | 42.9 | 42.9 | M9 at 1 mA, +88 mV |
| fs_cold | 5 | 1.94 | 116.6 | 42.9 | 42.9 |  |
| fs_cold | 20 | 1.89 | 121.7 | 42.8 | 42.8 |  |
| slow_hot_low | 1 | 2.15 | 62.0 | 48.4 | 48.4 | M5 at 1 mA, +32 mV |
| slow_hot_low | 5 | 3.98 | 96.8 | 48.3 | 48.3 |  |
| slow_hot_low | 20 | 3.91 | 114.7 | 47.8 | 47.8 |  |
| fast_cold_high | 1 | 1.61 | 93.1 | 42.7 | 42.7 | M9 at 1 mA, +83 mV |
| fast_cold_high | 5 | 1.88 | 116.8 | 42.7 | 42.7 |  |
| fast_cold_high | 20 | 1.84 | 121.7 | 42.6 | 42.6 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 61.5 deg | fs_hot (crossing) |
| phase_margin | 5 | 96.3 deg | fs_hot (crossing) |
| phase_margin | 20 | 114.3 deg | fs_hot (crossing) |
| psrr | 1 | 42.7 dB | fast_cold_high (crossing) |
| psrr | 20 | 42.6 dB | fast_cold_high (crossing) |

No signoff run of the crossings is recorded for this sizing (`design/sky130/crossings_measured.csv`).

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 100.3 | 27.9 | 1.3 | 4.2 | 133.8 | 133.8 |
| slow_hot | 110.7 | 30.8 | 1.0 | 3.7 | 146.2 | 146.3 |
| fast_cold | 99.6 | 27.7 | 1.7 | 5.0 | 134.0 | 133.3 |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (10710 um2 bare, factor 1.36) holds MP (450 um2, factor 5.09) and the resistors (1343 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (2120 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 37531 um2 on the gm/ID path and 28082 um2 on the square-law path.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.0221 |
| phase margin | fs_hot 1 mA | 61.53 deg | 61 | +0.532 |
| PSRR at 10 kHz | fast_cold_high 20 mA | 42.62 dB | 42 | +0.615 |
| phase margin | ff_hot_low 1 mA | 61.94 deg | 61 | +0.943 |
| phase margin | slow_hot_low 1 mA | 62 deg | 61 | +1 |
| PSRR at 10 kHz | sf_cold 20 mA | 42.71 dB | 42 | +0.715 |
| PSRR at 10 kHz | fast_cold_high 1 mA | 42.73 dB | 42 | +0.735 |
| PSRR at 10 kHz | ss_cold 20 mA | 42.74 dB | 42 | +0.745 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.75 dB | 42 | +0.75 |
| PSRR at 10 kHz | fs_cold 20 mA | 42.78 dB | 42 | +0.785 |

The square-law path holds 462 inequalities by its own model, and 21 fail:

- saturation M3a: VDS - VDSsat >= margin, 0.02955 >= 0.05 V at tt, 1 mA (margin -0.02045 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02955 >= 0.05 V at tt, 1 mA (margin -0.02045 V)
- saturation M9: VDS - VDSsat >= margin, 0.02827 >= 0.05 V at tt, 1 mA (margin -0.02173 V)
- saturation M10: VDS - VDSsat >= margin, 0.02827 >= 0.05 V at tt, 1 mA (margin -0.02173 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.03523 >= 0.05 V at tt (margin -0.01477 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03629 >= 0.05 V at tt (margin -0.01371 V)
- saturation M3a: VDS - VDSsat >= margin, 0.02932 >= 0.05 V at slow_hot, 1 mA (margin -0.02068 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02932 >= 0.05 V at slow_hot, 1 mA (margin -0.02068 V)
- saturation M9: VDS - VDSsat >= margin, 0.03609 >= 0.05 V at slow_hot, 1 mA (margin -0.01391 V)
- saturation M10: VDS - VDSsat >= margin, 0.03609 >= 0.05 V at slow_hot, 1 mA (margin -0.01391 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.0455 >= 0.05 V at slow_hot (margin -0.0045 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03627 >= 0.05 V at slow_hot (margin -0.01373 V)
- output noise: noise <= 80 uV less 15 %, 71.84 <= 68 uV at slow_hot, 20 mA (margin -3.845 uV)
- saturation M3a: VDS - VDSsat >= margin, 0.02668 >= 0.05 V at fast_cold, 1 mA (margin -0.02332 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02668 >= 0.05 V at fast_cold, 1 mA (margin -0.02332 V)
- saturation M9: VDS - VDSsat >= margin, 0.02218 >= 0.05 V at fast_cold, 1 mA (margin -0.02782 V)
- saturation M10: VDS - VDSsat >= margin, 0.02218 >= 0.05 V at fast_cold, 1 mA (margin -0.02782 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.02733 >= 0.05 V at fast_cold (margin -0.02267 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03263 >= 0.05 V at fast_cold (margin -0.01737 V)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 41.98 >= 42 dB at ss_cold, 20 mA (margin -0.01964 dB)
- saturation M5: VDS - VDSsat >= 0, -0.002189 >= 0 V at slow_hot_low, 1 mA (margin -0.002189 V)

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | ss_cold (crossing) | 1 | 37.2 | godwit:miss:thin_saturation_sky130_M0 |
| M5 | slow_hot_low (crossing) | 1 | 31.6 | godwit:miss:thin_saturation_sky130_M5 |
| M5 | sf_hot (crossing) | 1 | 34.5 | godwit:miss:thin_saturation_sky130_M5 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M11 | fast_cold | 0.677 |
| M11 | fs_hot | 0.652 |
| M11 | sf_hot | 0.618 |
| M11 | slow_hot | 0.627 |
| M11 | slow_hot_low | 0.684 |
| M11 | tt | 0.654 |
| M12 | slow_hot_low | 0.601 |
| M7 | fast_cold | 1.225 |
| M7 | slow_hot | 1.015 |
| M7 | tt | 1.139 |
| M8 | fast_cold | 0.854 |
| M8 | tt | 0.740 |

## Predictions against the first cut

Both paths were run on the first cut's sizes, and their predictions are set against the figures that signoff run signoff/ldo_sky130.toml on commit 9361e3b, layout netlist with C extraction measured on the first cut's layout (`design/sky130/first_cut_measured.csv`) and against the ngspice operating points of `design/sky130/first_cut_operating.csv` (schematic netlist). A prediction that misses by more than the proof's bounds (gm 25 %, phase margin 10 deg, PSRR 3 dB, noise 30 %, and the gm bound for the quiescent current) is listed at the end. The common-mode edges are not measured on the first cut, because the proof sweeps them.

| corner | load (mA) | PM measured (deg) | gm/ID | square law | PSRR measured (dB) | gm/ID | square law |
|---|---|---|---|---|---|---|---|
| tt | 1 | 60.4 | 62.7 | 64.2 | 43.9 | 44.5 | 47.8 |
| tt | 5 | 83.7 | 90.6 | 83.2 | not measured | 44.5 | 47.4 |
| tt | 20 | 89.6 | 98.0 | 91.7 | 43.8 | 44.4 | 47.0 |
| slow_hot | 1 | 62.0 | 62.6 | 64.5 | 42.4 | 42.9 | 46.0 |
| slow_hot | 5 | 87.1 | 92.0 | 83.7 | not measured | 42.8 | 45.7 |
| slow_hot | 20 | 93.9 | 100.4 | 93.6 | 42.1 | 42.5 | 45.2 |
| fast_cold | 1 | 56.4 | 61.3 | 62.1 | 46.2 | 46.8 | 49.8 |
| fast_cold | 5 | 78.7 | 88.3 | 81.9 | not measured | 46.8 | 49.3 |
| fast_cold | 20 | 84.5 | 95.7 | 90.2 | 46.2 | 46.8 | 48.8 |

| corner | noise at 20 mA measured (uV) | gm/ID | square law | Iq measured (uA) | gm/ID | square law |
|---|---|---|---|---|---|---|
| tt | 54.2 | 54.0 | 45.8 | 88.4 | 92.4 | 52.2 |
| slow_hot | 63.3 | 60.8 | 53.4 | 97.3 | 100.5 | 55.9 |
| fast_cold | 45.4 | 47.3 | 40.5 | 88.6 | 92.7 | 53.1 |

Device bias at tt and 1 mA:

| device | VGS in ngspice (V) | gm/ID | square law | gm in ngspice (uS) | gm/ID | square law |
|---|---|---|---|---|---|---|
| M0 | 1.118 | 1.115 | 1.083 | 434.3 | 444.0 (+2 %) | 385.7 (-11 %) |
| M1a | 1.027 | 1.028 | 1.045 | 142.7 | 145.8 (+2 %) | 192.8 (+35 %) |
| M1b | 1.027 | 1.029 | 1.045 | 140.8 | 145.7 (+3 %) | 192.8 (+37 %) |
| M2a | 1.027 | 1.028 | 1.045 | 142.7 | 145.8 (+2 %) | 192.8 (+35 %) |
| M2b | 1.027 | 1.029 | 1.045 | 140.8 | 145.7 (+3 %) | 192.8 (+37 %) |
| M3a | 0.716 | 0.721 | 0.666 | 266.2 | 271.8 (+2 %) | 201.3 (-24 %) |
| M3b | 0.716 | 0.721 | 0.666 | 88.7 | 90.6 (+2 %) | 67.1 (-24 %) |
| M4a | 0.716 | 0.721 | 0.666 | 266.2 | 271.8 (+2 %) | 201.3 (-24 %) |
| M4b | 0.716 | 0.721 | 0.666 | 88.7 | 90.6 (+2 %) | 67.1 (-24 %) |
| M11 | 0.737 | 0.740 | 0.683 | 121.2 | 124.0 (+2 %) | 96.6 (-20 %) |
| M12 | 0.737 | 0.740 | 0.683 | 121.1 | 124.0 (+2 %) | 96.6 (-20 %) |
| M5 | 0.737 | 0.741 | 0.683 | 240.8 | 247.6 (+3 %) | 193.1 (-20 %) |
| M6 | 0.735 | 0.739 | 0.683 | 242.0 | 249.2 (+3 %) | 193.1 (-20 %) |
| M7 | 1.122 | 1.122 | 1.094 | 257.6 | 267.0 (+4 %) | 272.7 (+6 %) |
| M8 | 1.123 | 1.123 | 1.094 | 256.9 | 266.2 (+4 %) | 272.7 (+6 %) |
| M9 | 1.144 | 1.147 | 1.114 | 212.6 | 214.3 (+1 %) | 192.6 (-9 %) |
| M10 | 1.144 | 1.147 | 1.114 | 212.5 | 214.3 (+1 %) | 192.6 (-9 %) |
| MB1 | 0.663 | 0.659 | 0.633 | 49.1 | 46.9 (-4 %) | 39.3 (-20 %) |
| MB2 | 0.598 | 0.598 | 0.600 | 66.1 | 62.0 (-6 %) | 78.5 (+19 %) |
| MB3 | 1.118 | 1.113 | 1.083 | 39.1 | 37.4 (-4 %) | 32.2 (-18 %) |
| MB4 | 1.118 | 1.113 | 1.083 | 39.1 | 37.4 (-4 %) | 32.2 (-18 %) |
| MB5 | 1.118 | 1.114 | 1.083 | 38.7 | 37.3 (-4 %) | 32.2 (-17 %) |
| MB6 | 1.043 | 1.027 | 0.887 | 11.9 | 11.6 (-2 %) | 9.0 (-24 %) |
| MB7 | 1.118 | 1.114 | 1.083 | 38.7 | 37.3 (-4 %) | 32.2 (-17 %) |
| MB8 | 1.043 | 1.027 | 0.887 | 11.9 | 11.6 (-2 %) | 9.0 (-24 %) |
| MB9 | 0.663 | 0.661 | 0.633 | 48.5 | 46.8 (-3 %) | 39.3 (-19 %) |
| MB10 | 1.320 | 1.311 | 1.209 | 16.4 | 15.9 (-3 %) | 11.6 (-29 %) |
| MP | 0.695 | 0.695 | 0.699 | 15508.9 | 15411.8 (-1 %) | 42267.7 (+173 %) |

### Misses

1 predictions of the gm/ID path miss the first cut's measured figures:

- phase margin at fast_cold and 20 mA: 95.7 deg predicted, 84.5 deg measured

14 predictions of the square law path miss the first cut's measured figures:

- PSRR at tt and 1 mA: 47.8 dB predicted, 43.9 dB measured
- PSRR at tt and 20 mA: 47.0 dB predicted, 43.8 dB measured
- PSRR at slow_hot and 1 mA: 46.0 dB predicted, 42.4 dB measured
- PSRR at slow_hot and 20 mA: 45.2 dB predicted, 42.1 dB measured
- PSRR at fast_cold and 1 mA: 49.8 dB predicted, 46.2 dB measured
- quiescent current at tt: 52.2 uA predicted, 88.4 uA measured
- quiescent current at slow_hot: 55.9 uA predicted, 97.3 uA measured
- quiescent current at fast_cold: 53.1 uA predicted, 88.6 uA measured
- gm of M1a at tt and 1 mA: 192.8 uS predicted, 142.7 uS in ngspice (+35 %)
- gm of M1b at tt and 1 mA: 192.8 uS predicted, 140.8 uS in ngspice (+37 %)
- gm of M2a at tt and 1 mA: 192.8 uS predicted, 142.7 uS in ngspice (+35 %)
- gm of M2b at tt and 1 mA: 192.8 uS predicted, 140.8 uS in ngspice (+37 %)
- gm of MB10 at tt and 1 mA: 11.6 uS predicted, 16.4 uS in ngspice (-29 %)
- gm of MP at tt and 1 mA: 42267.7 uS predicted, 15508.9 uS in ngspice (+173 %)

