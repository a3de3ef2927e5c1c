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
| MB8 | nfet | 0.57 / 2 / 1 | 0.45 / 2 / 1 | 1 / 8 / 1 | 5.57 |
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
| M1a | 16.72 | 0.952 | 1.045 | -93 | 1.145 | 0.078 | 1067 | 1067 | 1161 | 264.1 | 266.1 | -1 |
| M1b | 16.72 | 0.958 | 1.045 | -87 | 0.699 | 0.080 | 619 | 619 | 658 | 265.4 | 266.1 | -0 |
| M2a | 16.72 | 0.952 | 1.045 | -93 | 1.145 | 0.078 | 1067 | 1067 | 1161 | 264.1 | 266.1 | -1 |
| M2b | 16.72 | 0.958 | 1.045 | -87 | 0.699 | 0.080 | 619 | 619 | 658 | 265.4 | 266.1 | -0 |
| M3a | 33.44 | 0.730 | 0.728 | 3 | 0.283 | 0.195 | 89 | 89 | 29 | 332.7 | 342.2 | -3 |
| M3b | 16.72 | 0.729 | 0.728 | 1 | 0.328 | 0.193 | 135 | 135 | 123 | 169.7 | 171.1 | -1 |
| M4a | 33.44 | 0.730 | 0.728 | 3 | 0.283 | 0.195 | 89 | 89 | 29 | 332.7 | 342.2 | -3 |
| M4b | 16.72 | 0.729 | 0.728 | 1 | 0.328 | 0.193 | 135 | 135 | 123 | 169.7 | 171.1 | -1 |
| M11 | 16.72 | 0.661 | 0.716 | -55 | 0.401 | 0.074 | 327 | 327 | 311 | 347.8 | 340.4 | +2 |
| M12 | 16.72 | 0.661 | 0.716 | -55 | 0.401 | 0.074 | 327 | 327 | 311 | 347.8 | 340.4 | +2 |
| M5 | 16.72 | 0.601 | 0.685 | -85 | 0.316 | 0.055 | 260 | 260 | 277 | 388.5 | 377.5 | +3 |
| M6 | 16.72 | 0.598 | 0.686 | -87 | 0.718 | 0.055 | 663 | 420 | 497 | 386.6 | 377.5 | +2 |
| M7 | 16.72 | 0.978 | 1.126 | -148 | 0.931 | 0.059 | 872 | 872 | 862 | 293.5 | 289.2 | +1 |
| M8 | 16.72 | 0.981 | 1.126 | -145 | 0.528 | 0.059 | 469 | 713 | 642 | 293.6 | 289.2 | +2 |
| M9 | 16.72 | 1.201 | 1.209 | -8 | 0.270 | 0.176 | 95 | 95 | 28 | 158.1 | 164.3 | -4 |
| M10 | 16.72 | 1.201 | 1.209 | -8 | 0.270 | 0.176 | 95 | 95 | 28 | 158.1 | 164.3 | -4 |
| MB1 | 5.574 | 0.659 | 0.656 | 3 | 0.659 | 0.112 | 546 | 546 | 546 | 86.57 | 101.4 | -15 |
| MB2 | 5.574 | 0.597 | 0.611 | -14 | 0.593 | 0.069 | 523 | 523 | 585 | 115.6 | 202.9 | -43 |
| MB3 | 5.574 | 1.145 | 1.115 | 30 | 1.141 | 0.147 | 994 | 994 | 1024 | 63.82 | 92.96 | -31 |
| MB4 | 5.574 | 1.145 | 1.115 | 30 | 1.145 | 0.147 | 997 | 997 | 995 | 63.82 | 92.96 | -31 |
| MB5 | 5.574 | 1.145 | 1.115 | 30 | 0.917 | 0.148 | 769 | 769 | 770 | 63.71 | 92.96 | -31 |
| MB6 | 5.574 | 0.883 | 0.910 | -27 | 0.883 | 0.325 | 558 | 558 | 554 | 33.33 | 31.32 | +6 |
| MB7 | 5.574 | 1.146 | 1.115 | 30 | 0.811 | 0.148 | 663 | 663 | 646 | 63.63 | 92.96 | -32 |
| MB8 | 5.574 | 0.989 | 1.034 | -46 | 0.989 | 0.430 | 559 | 559 | 544 | 23.84 | 22.77 | +5 |
| MB9 | 5.574 | 0.659 | 0.656 | 3 | 0.548 | 0.113 | 435 | 435 | 332 | 86.49 | 101.5 | -15 |
| MB10 | 5.574 | 1.252 | 1.358 | -107 | 1.252 | 0.210 | 1041 | 1041 | 984 | 45.3 | 29.77 | +52 |
| MP | 1000 | 0.799 | 0.826 | -27 | 0.400 | 0.072 | 328 | 186 | 189 | 1.578e+04 | 4.243e+04 | -63 |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 73.81 | 1.032 | 0.988 | 44 | 0.445 | 0.185 | 259 | 259 | 195 | 668 | 1006 | -34 |
| M1a | 18.45 | 0.792 | 0.902 | -110 | 0.905 | 0.099 | 806 | 806 | 939 | 238.6 | 243.7 | -2 |
| M1b | 18.45 | 0.798 | 0.902 | -104 | 0.537 | 0.100 | 436 | 436 | 490 | 238.7 | 243.6 | -2 |
| M2a | 18.45 | 0.792 | 0.902 | -110 | 0.905 | 0.099 | 806 | 806 | 939 | 238.6 | 243.7 | -2 |
| M2b | 18.45 | 0.798 | 0.902 | -104 | 0.537 | 0.100 | 436 | 436 | 490 | 238.7 | 243.6 | -2 |
| M3a | 36.91 | 0.730 | 0.727 | 3 | 0.360 | 0.281 | 80 | 80 | 29 | 288.6 | 296.3 | -3 |
| M3b | 18.45 | 0.729 | 0.727 | 1 | 0.443 | 0.280 | 163 | 163 | 176 | 145.8 | 148.2 | -2 |
| M4a | 36.91 | 0.730 | 0.727 | 3 | 0.360 | 0.281 | 80 | 80 | 29 | 288.6 | 296.3 | -3 |
| M4b | 18.45 | 0.729 | 0.727 | 1 | 0.443 | 0.280 | 163 | 163 | 176 | 145.8 | 148.2 | -2 |
| M11 | 18.45 | 0.643 | 0.712 | -69 | 0.286 | 0.101 | 186 | 186 | 177 | 303.1 | 295 | +3 |
| M12 | 18.45 | 0.643 | 0.712 | -69 | 0.286 | 0.101 | 186 | 186 | 177 | 303.1 | 295 | +3 |
| M5 | 18.45 | 0.561 | 0.668 | -107 | 0.258 | 0.074 | 184 | 184 | 220 | 334.1 | 327.2 | +2 |
| M6 | 18.45 | 0.557 | 0.668 | -111 | 0.707 | 0.074 | 634 | 333 | 439 | 332.8 | 327.2 | +2 |
| M7 | 18.45 | 0.823 | 1.001 | -179 | 0.761 | 0.075 | 686 | 686 | 676 | 275.8 | 264.7 | +4 |
| M8 | 18.45 | 0.826 | 1.002 | -175 | 0.312 | 0.075 | 237 | 537 | 457 | 275 | 264.7 | +4 |
| M9 | 18.45 | 1.091 | 1.099 | -8 | 0.330 | 0.214 | 116 | 116 | 36 | 144 | 148.9 | -3 |
| M10 | 18.45 | 1.091 | 1.099 | -8 | 0.330 | 0.214 | 116 | 116 | 36 | 144 | 148.9 | -3 |
| MB1 | 6.151 | 0.634 | 0.630 | 4 | 0.634 | 0.174 | 460 | 460 | 490 | 75.57 | 87.9 | -14 |
| MB2 | 6.151 | 0.555 | 0.573 | -18 | 0.602 | 0.094 | 509 | 509 | 596 | 99.79 | 175.8 | -43 |
| MB3 | 6.151 | 1.028 | 0.988 | 41 | 1.076 | 0.183 | 893 | 893 | 934 | 56.45 | 83.87 | -33 |
| MB4 | 6.151 | 1.029 | 0.988 | 41 | 1.029 | 0.183 | 845 | 845 | 841 | 56.43 | 83.87 | -33 |
| MB5 | 6.151 | 1.029 | 0.988 | 42 | 0.791 | 0.184 | 607 | 607 | 617 | 56.26 | 83.87 | -33 |
| MB6 | 6.151 | 0.919 | 0.946 | -27 | 0.919 | 0.445 | 474 | 474 | 505 | 27.29 | 27.9 | -2 |
| MB7 | 6.151 | 1.030 | 0.988 | 42 | 0.626 | 0.184 | 442 | 442 | 426 | 56.13 | 83.87 | -33 |
| MB8 | 6.151 | 1.084 | 1.137 | -54 | 1.084 | 0.608 | 476 | 476 | 497 | 18.71 | 19.23 | -3 |
| MB9 | 6.151 | 0.635 | 0.630 | 5 | 0.555 | 0.174 | 381 | 381 | 285 | 75.45 | 87.88 | -14 |
| MB10 | 6.151 | 1.155 | 1.285 | -131 | 1.155 | 0.256 | 899 | 899 | 829 | 40.4 | 26.98 | +50 |
| MP | 1000 | 0.642 | 0.695 | -53 | 0.310 | 0.091 | 219 | 52 | 72 | 1.254e+04 | 3.752e+04 | -67 |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 66.37 | 1.228 | 1.200 | 29 | 0.350 | 0.127 | 223 | 223 | 181 | 896 | 1273 | -30 |
| M1a | 16.59 | 1.062 | 1.139 | -77 | 1.303 | 0.064 | 1239 | 1239 | 1307 | 322.6 | 301.1 | +7 |
| M1b | 16.59 | 1.069 | 1.139 | -70 | 0.802 | 0.066 | 736 | 736 | 761 | 325.4 | 301.1 | +8 |
| M2a | 16.59 | 1.062 | 1.139 | -77 | 1.303 | 0.064 | 1239 | 1239 | 1307 | 322.6 | 301.1 | +7 |
| M2b | 16.59 | 1.069 | 1.139 | -70 | 0.802 | 0.066 | 736 | 736 | 761 | 325.4 | 301.1 | +8 |
| M3a | 33.18 | 0.738 | 0.734 | 4 | 0.236 | 0.148 | 89 | 89 | 26 | 389.9 | 407.8 | -4 |
| M3b | 16.59 | 0.737 | 0.734 | 3 | 0.262 | 0.147 | 115 | 115 | 87 | 197.8 | 203.9 | -3 |
| M4a | 33.18 | 0.738 | 0.734 | 4 | 0.236 | 0.148 | 89 | 89 | 26 | 389.9 | 407.8 | -4 |
| M4b | 16.59 | 0.737 | 0.734 | 3 | 0.262 | 0.147 | 115 | 115 | 87 | 197.8 | 203.9 | -3 |
| M11 | 16.59 | 0.678 | 0.724 | -45 | 0.476 | 0.058 | 418 | 418 | 404 | 407.9 | 402.1 | +1 |
| M12 | 16.59 | 0.678 | 0.724 | -45 | 0.476 | 0.058 | 418 | 418 | 404 | 407.9 | 402.1 | +1 |
| M5 | 16.59 | 0.630 | 0.702 | -72 | 0.377 | 0.043 | 334 | 334 | 345 | 464.9 | 446 | +4 |
| M6 | 16.59 | 0.628 | 0.702 | -74 | 0.752 | 0.042 | 710 | 508 | 574 | 462.3 | 446 | +4 |
| M7 | 16.59 | 1.089 | 1.209 | -120 | 1.051 | 0.048 | 1003 | 1003 | 983 | 362.8 | 327.8 | +11 |
| M8 | 16.59 | 1.091 | 1.209 | -118 | 0.676 | 0.048 | 628 | 829 | 754 | 363.4 | 327.8 | +11 |
| M9 | 16.59 | 1.277 | 1.282 | -6 | 0.226 | 0.151 | 74 | 74 | 22 | 181.5 | 187 | -3 |
| M10 | 16.59 | 1.277 | 1.282 | -6 | 0.226 | 0.151 | 74 | 74 | 22 | 181.5 | 187 | -3 |
| MB1 | 5.531 | 0.680 | 0.678 | 2 | 0.680 | 0.088 | 592 | 592 | 586 | 101.2 | 119.9 | -16 |
| MB2 | 5.531 | 0.628 | 0.641 | -13 | 0.612 | 0.054 | 557 | 557 | 607 | 137 | 239.8 | -43 |
| MB3 | 5.531 | 1.226 | 1.200 | 26 | 1.210 | 0.125 | 1085 | 1085 | 1108 | 75.73 | 106.1 | -29 |
| MB4 | 5.531 | 1.226 | 1.200 | 26 | 1.226 | 0.125 | 1100 | 1100 | 1096 | 75.73 | 106.1 | -29 |
| MB5 | 5.531 | 1.226 | 1.200 | 26 | 1.024 | 0.126 | 899 | 899 | 896 | 75.64 | 106.1 | -29 |
| MB6 | 5.531 | 0.866 | 0.890 | -24 | 0.866 | 0.257 | 609 | 609 | 589 | 41.36 | 36.48 | +13 |
| MB7 | 5.531 | 1.226 | 1.200 | 27 | 0.950 | 0.126 | 824 | 824 | 814 | 75.58 | 106.1 | -29 |
| MB8 | 5.531 | 0.940 | 0.972 | -32 | 0.940 | 0.331 | 609 | 609 | 577 | 30.25 | 27.87 | +9 |
| MB9 | 5.531 | 0.680 | 0.678 | 2 | 0.572 | 0.088 | 483 | 483 | 391 | 101.1 | 119.9 | -16 |
| MB10 | 5.531 | 1.318 | 1.408 | -89 | 1.318 | 0.186 | 1133 | 1133 | 1085 | 52.38 | 34.09 | +54 |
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
| tt | 1 | 0.799 | 0.826 | 1.001 | 328 | 663 |  |
| tt | 20 | 1.042 | 0.990 | 0.758 | 186 | 420 | 145 |
| slow_hot | 1 | 0.642 | 0.695 | 1.068 | 219 | 634 |  |
| slow_hot | 20 | 0.942 | 0.880 | 0.768 | 52 | 334 | -35 |
| fast_cold | 1 | 0.902 | 0.909 | 0.988 | 431 | 710 |  |
| fast_cold | 20 | 1.103 | 1.054 | 0.787 | 310 | 508 | 284 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.683 to 0.699 | -0.237 to 0.692 | -0.237 to 0.692 | -0.192 to 0.635 | 0.4667 | 704 | 226 |
| slow_hot | -0.454 to 0.732 | -0.086 to 0.727 | -0.086 to 0.727 | -0.023 to 0.661 | 0.4667 | 552 | 260 |
| fast_cold | -0.829 to 0.701 | -0.328 to 0.694 | -0.328 to 0.694 | -0.295 to 0.648 | 0.4667 | 794 | 227 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.338 to 1.471 | 0.313 to 1.452 | 0.249 to 1.565 | 1.001 | 0.758 |
| slow_hot | 0.434 to 1.304 | 0.391 to 1.287 | 0.354 to 1.420 | 1.068 | 0.768 |
| fast_cold | 0.279 to 1.616 | 0.262 to 1.591 | 0.190 to 1.691 | 0.988 | 0.787 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.401 to 0.773 | 0.655 | 254 | 118 | 0.517 to 0.805 | 0.685 |
| tt | vbp2 | 0.007 to 0.667 | 0.548 | 541 | 118 | 0.000 to 0.477 | 0.442 |
| tt | vbn1 | 0.824 to 1.367 | 0.989 | 164 | 379 | 0.884 to 1.401 | 1.034 |
| tt | vbn2 | 0.774 to 1.194 | 0.883 | 109 | 311 | 0.874 to 1.245 | 0.910 |
| slow_hot | vbp1 | 0.379 to 0.824 | 0.681 | 302 | 142 | 0.528 to 0.869 | 0.722 |
| slow_hot | vbp2 | 0.264 to 0.700 | 0.555 | 291 | 145 | 0.090 to 0.470 | 0.425 |
| slow_hot | vbn1 | 0.887 to 1.301 | 1.084 | 196 | 217 | 0.923 to 1.350 | 1.137 |
| slow_hot | vbn2 | 0.822 to 1.141 | 0.919 | 97 | 222 | 0.910 to 1.212 | 0.946 |
| fast_cold | vbp1 | 0.420 to 0.770 | 0.664 | 244 | 106 | 0.509 to 0.794 | 0.690 |
| fast_cold | vbp2 | 0.000 to 0.664 | 0.572 | 572 | 92 | 0.000 to 0.510 | 0.482 |
| fast_cold | vbn1 | 0.800 to 1.422 | 0.940 | 140 | 482 | 0.866 to 1.445 | 0.972 |
| fast_cold | vbn2 | 0.757 to 1.265 | 0.866 | 108 | 399 | 0.858 to 1.305 | 0.890 |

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
| tt | 9.4 | 1130.0 | 9.4 | 46.6 | 52.0 | 65.6 | -21 |
| slow_hot | 11.2 | 1166.2 | 11.2 | 46.7 | 57.8 | 71.8 | -20 |
| fast_cold | 7.4 | 1091.5 | 7.4 | 44.9 | 46.8 | 62.3 | -25 |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 8.2 | 15.0 | 8.9 | 16.1 | 7.9 | 14.5 |
| M2a | 8.2 | 15.0 | 8.9 | 16.1 | 7.9 | 14.5 |
| M1b | 16.6 | 30.0 | 17.9 | 32.3 | 16.0 | 29.1 |
| M2b | 16.6 | 30.0 | 17.9 | 32.3 | 16.0 | 29.1 |
| M3a | 11.9 | 12.2 | 11.5 | 11.7 | 11.4 | 12.8 |
| M4a | 11.9 | 12.2 | 11.5 | 11.7 | 11.4 | 12.8 |
| M3b | 17.2 | 17.3 | 16.5 | 16.5 | 16.3 | 18.1 |
| M4b | 17.2 | 17.3 | 16.5 | 16.5 | 16.3 | 18.1 |
| M9 | 5.2 | 5.6 | 5.7 | 6.1 | 4.6 | 5.3 |
| M10 | 5.2 | 5.6 | 5.7 | 6.1 | 4.6 | 5.3 |
| divider | 33.0 | 33.0 | 40.8 | 40.8 | 26.9 | 26.9 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | -0.036 to 0.642 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 |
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
| slow_hot | 5 | 2.27 | 1.51 | 112.9 | 94.9 | +18.1 | 11.5 | 43.3 | 43.2 | 43.2 | +0.0 |
| slow_hot | 20 | 2.03 | 1.44 | 121.6 | 98.1 | +23.5 | 8.3 | 42.8 | 42.7 | 42.8 | -0.1 |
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
| ff_hot_low | 1 | 2.09 | 61.9 | 48.1 | 48.1 | M3a at 1 mA, +60 mV |
| ff_hot_low | 5 | 3.82 | 97.2 | 48.0 | 48.0 |  |
| ff_hot_low | 20 | 3.76 | 114.6 | 47.6 | 47.6 |  |
| ss_cold | 1 | 1.66 | 93.0 | 43.0 | 43.0 | M0 at 1 mA, +37 mV |
| ss_cold | 5 | 1.96 | 117.1 | 43.0 | 43.0 |  |
| ss_cold | 20 | 1.86 | 121.6 | 42.8 | 42.7 |  |
| sf_hot | 1 | 2.12 | 62.2 | 48.2 | 48.2 | M5 at 1 mA, +54 mV |
| sf_hot | 5 | 3.89 | 97.5 | 48.2 | 48.1 |  |
| sf_hot | 20 | 3.84 | 115.0 | 47.7 | 47.7 |  |
| sf_cold | 1 | 1.62 | 93.7 | 42.9 | 42.9 | M9 at 1 mA, +71 mV |
| sf_cold | 5 | 1.90 | 117.4 | 42.8 | 42.8 |  |
| sf_cold | 20 | 1.86 | 122.2 | 42.7 | 42.7 |  |
| fs_hot | 1 | 2.12 | 61.5 | 48.3 | 48.2 | MP at 20 mA, +51 mV |
| fs_hot | 5 | 3.92 | 96.2 | 48.2 | 48.2 |  |
| fs_hot | 20 | 3.84 | 114.2 | 47.7 | 47.7 |  |
| fs_cold | 1 | 1.65 | 92.1 | 42.9 | 42.9 | M9 at 1 mA, +87 mV |
| fs_cold | 5 | 1.94 | 116.6 | 42.9 | 42.9 |  |
| fs_cold | 20 | 1.89 | 121.7 | 42.8 | 42.8 |  |
| slow_hot_low | 1 | 2.15 | 62.0 | 48.4 | 48.4 | MP at 20 mA, +52 mV |
| slow_hot_low | 5 | 3.98 | 96.7 | 48.3 | 48.3 |  |
| slow_hot_low | 20 | 3.91 | 114.6 | 47.8 | 47.8 |  |
| fast_cold_high | 1 | 1.61 | 93.1 | 42.7 | 42.7 | M9 at 1 mA, +82 mV |
| fast_cold_high | 5 | 1.88 | 116.8 | 42.7 | 42.7 |  |
| fast_cold_high | 20 | 1.84 | 121.7 | 42.6 | 42.6 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 61.5 deg | fs_hot (crossing) |
| phase_margin | 5 | 96.2 deg | fs_hot (crossing) |
| phase_margin | 20 | 114.2 deg | fs_hot (crossing) |
| psrr | 1 | 42.7 dB | fast_cold_high (crossing) |
| psrr | 20 | 42.6 dB | fast_cold_high (crossing) |

Measured by signoff run signoff/ldo_sky130_crossings.toml on commit e57ff5c, sizing 258db0efec29, layout netlist with C extraction (`design/sky130/crossings_measured.csv`), each figure held to the locked limit of its row. The error is the prediction less the measured figure, and the accuracy is the largest deviation over the load bench's currents.

| crossing | load (mA) | row | predicted | measured | error | limit |  |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 1 | phase_margin | 61.90 | 58.41 | +3.49 deg | at least 45 | met |
| ff_hot_low | 1 | psrr | 48.05 | 46.79 | +1.27 dB | at least 40 | met |
| ff_hot_low | 5 | phase_margin | 97.20 | 88.17 | +9.03 deg | at least 45 | met |
| ff_hot_low | 20 | phase_margin | 114.63 | 99.28 | +15.36 deg | at least 45 | met |
| ff_hot_low | 20 | psrr | 47.55 | 46.31 | +1.24 dB | at least 40 | met |
| ff_hot_low | 20 | noise |  | 52.71 |  | at most 80 | met |
| ff_hot_low | 1 | quiescent |  | 199.96 |  | at most 300 | met |
| ff_hot_low | 20 | quiescent |  | 199.94 |  | at most 300 | met |
| ff_hot_low | all | accuracy |  | -0.0181 |  | -2 to 2 | met |
| ss_cold | 1 | phase_margin | 93.04 | 81.69 | +11.35 deg | at least 45 | met |
| ss_cold | 1 | psrr | 43.04 | 41.40 | +1.63 dB | at least 40 | met |
| ss_cold | 5 | phase_margin | 117.05 | 98.83 | +18.22 deg | at least 45 | met |
| ss_cold | 20 | phase_margin | 121.55 | 102.30 | +19.25 deg | at least 45 | met |
| ss_cold | 20 | psrr | 42.74 | 41.12 | +1.63 dB | at least 40 | met |
| ss_cold | 20 | noise |  | 48.91 |  | at most 80 | met |
| ss_cold | 1 | quiescent |  | 79.43 |  | at most 300 | met |
| ss_cold | 20 | quiescent |  | 79.42 |  | at most 300 | met |
| ss_cold | all | accuracy |  | -0.0227 |  | -2 to 2 | met |
| sf_hot | 1 | phase_margin | 62.23 | 57.20 | +5.03 deg | at least 45 | met |
| sf_hot | 1 | psrr | 48.20 | 47.03 | +1.17 dB | at least 40 | met |
| sf_hot | 5 | phase_margin | 97.54 | 86.82 | +10.72 deg | at least 45 | met |
| sf_hot | 20 | phase_margin | 115.04 | 98.35 | +16.69 deg | at least 45 | met |
| sf_hot | 20 | psrr | 47.68 | 46.54 | +1.13 dB | at least 40 | met |
| sf_hot | 20 | noise |  | 52.91 |  | at most 80 | met |
| sf_hot | 1 | quiescent |  | 198.87 |  | at most 300 | met |
| sf_hot | 20 | quiescent |  | 198.85 |  | at most 300 | met |
| sf_hot | all | accuracy |  | -0.0185 |  | -2 to 2 | met |
| sf_cold | 1 | phase_margin | 93.69 | 82.01 | +11.69 deg | at least 45 | met |
| sf_cold | 1 | psrr | 42.85 | 41.66 | +1.19 dB | at least 40 | met |
| sf_cold | 5 | phase_margin | 117.37 | 99.89 | +17.47 deg | at least 45 | met |
| sf_cold | 20 | phase_margin | 122.19 | 103.69 | +18.50 deg | at least 45 | met |
| sf_cold | 20 | psrr | 42.71 | 41.54 | +1.17 dB | at least 40 | met |
| sf_cold | 20 | noise |  | 48.59 |  | at most 80 | met |
| sf_cold | 1 | quiescent |  | 83.82 |  | at most 300 | met |
| sf_cold | 20 | quiescent |  | 83.81 |  | at most 300 | met |
| sf_cold | all | accuracy |  | -0.0226 |  | -2 to 2 | met |
| fs_hot | 1 | phase_margin | 61.48 | 57.08 | +4.40 deg | at least 45 | met |
| fs_hot | 1 | psrr | 48.24 | 47.07 | +1.17 dB | at least 40 | met |
| fs_hot | 5 | phase_margin | 96.19 | 86.63 | +9.56 deg | at least 45 | met |
| fs_hot | 20 | phase_margin | 114.21 | 98.49 | +15.72 deg | at least 45 | met |
| fs_hot | 20 | psrr | 47.68 | 46.53 | +1.15 dB | at least 40 | met |
| fs_hot | 20 | noise |  | 52.66 |  | at most 80 | met |
| fs_hot | 1 | quiescent |  | 200.68 |  | at most 300 | met |
| fs_hot | 20 | quiescent |  | 200.66 |  | at most 300 | met |
| fs_hot | all | accuracy |  | -0.0188 |  | -2 to 2 | met |
| fs_cold | 1 | phase_margin | 92.13 | 81.50 | +10.63 deg | at least 45 | met |
| fs_cold | 1 | psrr | 42.92 | 41.81 | +1.11 dB | at least 40 | met |
| fs_cold | 5 | phase_margin | 116.57 | 99.63 | +16.94 deg | at least 45 | met |
| fs_cold | 20 | phase_margin | 121.66 | 103.61 | +18.04 deg | at least 45 | met |
| fs_cold | 20 | psrr | 42.78 | 41.69 | +1.09 dB | at least 40 | met |
| fs_cold | 20 | noise |  | 48.38 |  | at most 80 | met |
| fs_cold | 1 | quiescent |  | 84.89 |  | at most 300 | met |
| fs_cold | 20 | quiescent |  | 84.89 |  | at most 300 | met |
| fs_cold | all | accuracy |  | -0.0219 |  | -2 to 2 | met |
| slow_hot_low | 1 | phase_margin | 61.95 | 56.38 | +5.57 deg | at least 45 | met |
| slow_hot_low | 1 | psrr | 48.37 | 47.22 | +1.15 dB | at least 40 | met |
| slow_hot_low | 5 | phase_margin | 96.67 | 85.70 | +10.97 deg | at least 45 | met |
| slow_hot_low | 20 | phase_margin | 114.61 | 97.69 | +16.92 deg | at least 45 | met |
| slow_hot_low | 20 | psrr | 47.79 | 46.68 | +1.11 dB | at least 40 | met |
| slow_hot_low | 20 | noise |  | 52.87 |  | at most 80 | met |
| slow_hot_low | 1 | quiescent |  | 199.76 |  | at most 300 | met |
| slow_hot_low | 20 | quiescent |  | 199.74 |  | at most 300 | met |
| slow_hot_low | all | accuracy |  | -0.0192 |  | -2 to 2 | met |
| fast_cold_high | 1 | phase_margin | 93.11 | 82.97 | +10.14 deg | at least 45 | met |
| fast_cold_high | 1 | psrr | 42.73 | 41.48 | +1.25 dB | at least 40 | met |
| fast_cold_high | 5 | phase_margin | 116.83 | 100.15 | +16.68 deg | at least 45 | met |
| fast_cold_high | 20 | phase_margin | 121.66 | 103.77 | +17.88 deg | at least 45 | met |
| fast_cold_high | 20 | psrr | 42.61 | 41.38 | +1.24 dB | at least 40 | met |
| fast_cold_high | 20 | noise |  | 48.47 |  | at most 80 | met |
| fast_cold_high | 1 | quiescent |  | 84.69 |  | at most 300 | met |
| fast_cold_high | 20 | quiescent |  | 84.68 |  | at most 300 | met |
| fast_cold_high | all | accuracy |  | -0.0214 |  | -2 to 2 | met |

Outside the bounds of the first-cut comparison (phase margin 10 deg, PSRR 3 dB), 18 predictions at the crossings miss:

- phase_margin at ff_hot_low and 20 mA: 114.634 predicted, 99.2771 measured
- phase_margin at ss_cold and 1 mA: 93.0351 predicted, 81.6884 measured
- phase_margin at ss_cold and 5 mA: 117.05 predicted, 98.8263 measured
- phase_margin at ss_cold and 20 mA: 121.554 predicted, 102.299 measured
- phase_margin at sf_hot and 5 mA: 97.5378 predicted, 86.8213 measured
- phase_margin at sf_hot and 20 mA: 115.039 predicted, 98.3522 measured
- phase_margin at sf_cold and 1 mA: 93.6927 predicted, 82.0054 measured
- phase_margin at sf_cold and 5 mA: 117.365 predicted, 99.8949 measured
- phase_margin at sf_cold and 20 mA: 122.188 predicted, 103.692 measured
- phase_margin at fs_hot and 20 mA: 114.206 predicted, 98.4907 measured
- phase_margin at fs_cold and 1 mA: 92.1283 predicted, 81.4978 measured
- phase_margin at fs_cold and 5 mA: 116.57 predicted, 99.6274 measured
- phase_margin at fs_cold and 20 mA: 121.658 predicted, 103.615 measured
- phase_margin at slow_hot_low and 5 mA: 96.6731 predicted, 85.7025 measured
- phase_margin at slow_hot_low and 20 mA: 114.608 predicted, 97.6853 measured
- phase_margin at fast_cold_high and 1 mA: 93.1079 predicted, 82.9724 measured
- phase_margin at fast_cold_high and 5 mA: 116.833 predicted, 100.149 measured
- phase_margin at fast_cold_high and 20 mA: 121.657 predicted, 103.773 measured

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 100.3 | 27.9 | 1.3 | 4.2 | 133.8 | 133.8 |
| slow_hot | 110.7 | 30.8 | 1.0 | 3.7 | 146.2 | 146.3 |
| fast_cold | 99.6 | 27.7 | 1.7 | 5.0 | 134.0 | 133.3 |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (10710 um2 bare, factor 1.36) holds MP (450 um2, factor 5.09) and the resistors (1343 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (2120 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 37531 um2 on the gm/ID path and 28081 um2 on the square-law path.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.0221 |
| phase margin | fs_hot 1 mA | 61.48 deg | 61 | +0.485 |
| PSRR at 10 kHz | fast_cold_high 20 mA | 42.61 dB | 42 | +0.614 |
| phase margin | ff_hot_low 1 mA | 61.9 deg | 61 | +0.905 |
| phase margin | slow_hot_low 1 mA | 61.95 deg | 61 | +0.953 |
| PSRR at 10 kHz | sf_cold 20 mA | 42.71 dB | 42 | +0.714 |
| PSRR at 10 kHz | fast_cold_high 1 mA | 42.73 dB | 42 | +0.734 |
| PSRR at 10 kHz | ss_cold 20 mA | 42.74 dB | 42 | +0.744 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.75 dB | 42 | +0.749 |
| PSRR at 10 kHz | fs_cold 20 mA | 42.78 dB | 42 | +0.784 |

The square-law path holds 462 inequalities by its own model, and 21 fail:

- saturation M3a: VDS - VDSsat >= margin, 0.02932 >= 0.05 V at tt, 1 mA (margin -0.02068 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02932 >= 0.05 V at tt, 1 mA (margin -0.02068 V)
- saturation M9: VDS - VDSsat >= margin, 0.02823 >= 0.05 V at tt, 1 mA (margin -0.02177 V)
- saturation M10: VDS - VDSsat >= margin, 0.02823 >= 0.05 V at tt, 1 mA (margin -0.02177 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.03518 >= 0.05 V at tt (margin -0.01482 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03602 >= 0.05 V at tt (margin -0.01398 V)
- saturation M3a: VDS - VDSsat >= margin, 0.02904 >= 0.05 V at slow_hot, 1 mA (margin -0.02096 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02904 >= 0.05 V at slow_hot, 1 mA (margin -0.02096 V)
- saturation M9: VDS - VDSsat >= margin, 0.03601 >= 0.05 V at slow_hot, 1 mA (margin -0.01399 V)
- saturation M10: VDS - VDSsat >= margin, 0.03601 >= 0.05 V at slow_hot, 1 mA (margin -0.01399 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.0454 >= 0.05 V at slow_hot (margin -0.004599 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03592 >= 0.05 V at slow_hot (margin -0.01408 V)
- output noise: noise <= 80 uV less 15 %, 71.84 <= 68 uV at slow_hot, 20 mA (margin -3.845 uV)
- saturation M3a: VDS - VDSsat >= margin, 0.02639 >= 0.05 V at fast_cold, 1 mA (margin -0.02361 V)
- saturation M4a: VDS - VDSsat >= margin, 0.02639 >= 0.05 V at fast_cold, 1 mA (margin -0.02361 V)
- saturation M9: VDS - VDSsat >= margin, 0.02208 >= 0.05 V at fast_cold, 1 mA (margin -0.02792 V)
- saturation M10: VDS - VDSsat >= margin, 0.02208 >= 0.05 V at fast_cold, 1 mA (margin -0.02792 V)
- vbp2 window, upper edge: max - vbp2 >= margin, 0.02721 >= 0.05 V at fast_cold (margin -0.02279 V)
- vbn2 window, lower edge: vbn2 - min >= margin, 0.03228 >= 0.05 V at fast_cold (margin -0.01772 V)
- PSRR at 10 kHz: PSRR >= 40 + 2 dB, 41.98 >= 42 dB at ss_cold, 20 mA (margin -0.01967 dB)
- saturation M5: VDS - VDSsat >= 0, -0.00207 >= 0 V at slow_hot_low, 1 mA (margin -0.00207 V)

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | ss_cold (crossing) | 1 | 37.2 | godwit:miss:thin_saturation_sky130_M0 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M11 | fast_cold | 0.680 |
| M11 | slow_hot | 0.628 |
| M11 | slow_hot_low | 0.603 |
| M11 | tt | 0.655 |
| M7 | fast_cold | 1.229 |
| M7 | slow_hot | 1.016 |
| M7 | tt | 1.142 |
| M8 | fast_cold | 0.854 |
| M8 | tt | 0.740 |

## Predictions against the signoff run

The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured by signoff run signoff/ldo_sky130.toml on commit e57ff5c, sizing 258db0efec29, layout netlist with C extraction (`design/sky130/measured.csv`). The error is the prediction less the measured figure. The output deviation is predicted from the loop's DC gain alone, and the measured one is the largest deviation over the load bench's currents.

| corner | load (mA) | row | predicted | measured | error |
|---|---|---|---|---|---|
| tt | 1 | phase_margin | 78.26 | 70.95 | +7.31 deg |
| tt | 1 | psrr | 45.14 | 43.95 | +1.19 dB |
| tt | 5 | phase_margin | 110.40 | 95.63 | +14.76 deg |
| tt | 20 | phase_margin | 119.04 | 102.00 | +17.04 deg |
| tt | 20 | psrr | 44.90 | 43.76 | +1.14 dB |
| tt | 20 | noise | 51.99 | 51.17 | +1.6 % |
| tt | 1 | quiescent | 133.77 | 122.89 | +8.9 % |
| tt | all | accuracy | -0.0030 | -0.0214 | +0.0184 % |
| slow_hot | 1 | phase_margin | 79.70 | 72.52 | +7.18 deg |
| slow_hot | 1 | psrr | 43.30 | 42.25 | +1.05 dB |
| slow_hot | 5 | phase_margin | 112.95 | 98.36 | +14.58 deg |
| slow_hot | 20 | phase_margin | 121.60 | 104.96 | +16.64 deg |
| slow_hot | 20 | psrr | 42.75 | 41.73 | +1.02 dB |
| slow_hot | 20 | noise | 57.78 | 59.01 | -2.1 % |
| slow_hot | 1 | quiescent | 146.18 | 137.04 | +6.7 % |
| slow_hot | all | accuracy | -0.0052 | -0.0210 | +0.0158 % |
| fast_cold | 1 | phase_margin | 75.82 | 67.73 | +8.09 deg |
| fast_cold | 1 | psrr | 47.80 | 46.46 | +1.34 dB |
| fast_cold | 5 | phase_margin | 108.03 | 92.13 | +15.90 deg |
| fast_cold | 20 | phase_margin | 118.00 | 98.84 | +19.16 deg |
| fast_cold | 20 | psrr | 47.68 | 46.35 | +1.32 dB |
| fast_cold | 20 | noise | 46.81 | 43.49 | +7.6 % |
| fast_cold | 1 | quiescent | 133.96 | 121.45 | +10.3 % |
| fast_cold | all | accuracy | -0.0037 | -0.0211 | +0.0175 % |

Cell area: 37531 um2 estimated, 36105 um2 measured.

Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), 9 predictions miss:

- phase_margin at tt and 5 mA: 110.4 predicted, 95.63 measured
- phase_margin at tt and 20 mA: 119.04 predicted, 102 measured
- accuracy at tt, every load: -0.003 predicted, -0.0214 measured
- phase_margin at slow_hot and 5 mA: 112.95 predicted, 98.36 measured
- phase_margin at slow_hot and 20 mA: 121.6 predicted, 104.96 measured
- accuracy at slow_hot, every load: -0.0052 predicted, -0.021 measured
- phase_margin at fast_cold and 5 mA: 108.03 predicted, 92.13 measured
- phase_margin at fast_cold and 20 mA: 118 predicted, 98.84 measured
- accuracy at fast_cold, every load: -0.0037 predicted, -0.0211 measured

The margins of `specs/sky130.toml` against the largest errors above, whichever their sign: phase margin 16 deg against 19.16 deg at fast_cold and 20 mA (under it), PSRR 2 dB against 1.34 dB at fast_cold and 1 mA (covers it), noise 15 % against 7.63 % at fast_cold and 20 mA (covers it), area 18 % against an estimate 3.9 % over the drawn cell (covers it).

## Predictions against the first cut

Both paths were run on the first cut's sizes, and their predictions are set against the figures that signoff run signoff/ldo_sky130.toml on commit 9361e3b, layout netlist with C extraction measured on the first cut's layout (`design/sky130/first_cut_measured.csv`) and against the ngspice operating points of `design/sky130/first_cut_operating.csv` (schematic netlist). A prediction that misses by more than the proof's bounds (gm 25 %, phase margin 10 deg, PSRR 3 dB, noise 30 %, and the gm bound for the quiescent current) is listed at the end. The common-mode edges are not measured on the first cut, because the proof sweeps them.

| corner | load (mA) | PM measured (deg) | gm/ID | square law | PSRR measured (dB) | gm/ID | square law |
|---|---|---|---|---|---|---|---|
| tt | 1 | 60.4 | 62.6 | 64.2 | 43.9 | 44.5 | 47.8 |
| tt | 5 | 83.7 | 90.5 | 83.2 | not measured | 44.5 | 47.4 |
| tt | 20 | 89.6 | 97.9 | 91.7 | 43.8 | 44.4 | 47.0 |
| slow_hot | 1 | 62.0 | 62.5 | 64.5 | 42.4 | 42.9 | 46.0 |
| slow_hot | 5 | 87.1 | 91.9 | 83.7 | not measured | 42.8 | 45.7 |
| slow_hot | 20 | 93.9 | 100.4 | 93.6 | 42.1 | 42.5 | 45.2 |
| fast_cold | 1 | 56.4 | 61.3 | 62.1 | 46.2 | 46.8 | 49.8 |
| fast_cold | 5 | 78.7 | 88.3 | 81.9 | not measured | 46.8 | 49.3 |
| fast_cold | 20 | 84.5 | 95.6 | 90.2 | 46.2 | 46.8 | 48.8 |

| corner | noise at 20 mA measured (uV) | gm/ID | square law | Iq measured (uA) | gm/ID | square law |
|---|---|---|---|---|---|---|
| tt | 54.2 | 53.8 | 45.8 | 88.4 | 92.4 | 52.2 |
| slow_hot | 63.3 | 60.7 | 53.4 | 97.3 | 100.5 | 55.9 |
| fast_cold | 45.4 | 47.3 | 40.5 | 88.6 | 92.7 | 53.1 |

Device bias at tt and 1 mA:

| device | VGS in ngspice (V) | gm/ID | square law | gm in ngspice (uS) | gm/ID | square law |
|---|---|---|---|---|---|---|
| M0 | 1.118 | 1.115 | 1.083 | 434.3 | 444.0 (+2 %) | 385.7 (-11 %) |
| M1a | 1.027 | 1.028 | 1.045 | 142.7 | 145.8 (+2 %) | 192.8 (+35 %) |
| M1b | 1.027 | 1.029 | 1.045 | 140.8 | 145.7 (+3 %) | 192.8 (+37 %) |
| M2a | 1.027 | 1.028 | 1.045 | 142.7 | 145.8 (+2 %) | 192.8 (+35 %) |
| M2b | 1.027 | 1.029 | 1.045 | 140.8 | 145.7 (+3 %) | 192.8 (+37 %) |
| M3a | 0.716 | 0.722 | 0.666 | 266.2 | 268.7 (+1 %) | 201.3 (-24 %) |
| M3b | 0.716 | 0.722 | 0.666 | 88.7 | 89.6 (+1 %) | 67.1 (-24 %) |
| M4a | 0.716 | 0.722 | 0.666 | 266.2 | 268.7 (+1 %) | 201.3 (-24 %) |
| M4b | 0.716 | 0.722 | 0.666 | 88.7 | 89.6 (+1 %) | 67.1 (-24 %) |
| M11 | 0.737 | 0.738 | 0.683 | 121.2 | 124.0 (+2 %) | 96.6 (-20 %) |
| M12 | 0.737 | 0.738 | 0.683 | 121.1 | 124.0 (+2 %) | 96.6 (-20 %) |
| M5 | 0.737 | 0.738 | 0.683 | 240.8 | 247.6 (+3 %) | 193.1 (-20 %) |
| M6 | 0.735 | 0.736 | 0.683 | 242.0 | 249.2 (+3 %) | 193.1 (-20 %) |
| M7 | 1.122 | 1.120 | 1.094 | 257.6 | 266.9 (+4 %) | 272.7 (+6 %) |
| M8 | 1.123 | 1.122 | 1.094 | 256.9 | 266.1 (+4 %) | 272.7 (+6 %) |
| M9 | 1.144 | 1.147 | 1.114 | 212.6 | 213.9 (+1 %) | 192.6 (-9 %) |
| M10 | 1.144 | 1.147 | 1.114 | 212.5 | 213.9 (+1 %) | 192.6 (-9 %) |
| MB1 | 0.663 | 0.659 | 0.633 | 49.1 | 46.9 (-4 %) | 39.3 (-20 %) |
| MB2 | 0.598 | 0.598 | 0.600 | 66.1 | 62.0 (-6 %) | 78.5 (+19 %) |
| MB3 | 1.118 | 1.113 | 1.083 | 39.1 | 37.4 (-4 %) | 32.2 (-18 %) |
| MB4 | 1.118 | 1.113 | 1.083 | 39.1 | 37.4 (-4 %) | 32.2 (-18 %) |
| MB5 | 1.118 | 1.114 | 1.083 | 38.7 | 37.3 (-4 %) | 32.2 (-17 %) |
| MB6 | 1.043 | 1.027 | 0.887 | 11.9 | 11.6 (-2 %) | 9.0 (-24 %) |
| MB7 | 1.118 | 1.114 | 1.083 | 38.7 | 37.3 (-4 %) | 32.2 (-17 %) |
| MB8 | 1.043 | 1.027 | 0.887 | 11.9 | 11.6 (-2 %) | 9.0 (-24 %) |
| MB9 | 0.663 | 0.660 | 0.633 | 48.5 | 46.8 (-3 %) | 39.3 (-19 %) |
| MB10 | 1.320 | 1.311 | 1.209 | 16.4 | 15.9 (-3 %) | 11.6 (-29 %) |
| MP | 0.695 | 0.695 | 0.699 | 15508.9 | 15411.8 (-1 %) | 42267.7 (+173 %) |

### Misses

1 predictions of the gm/ID path miss the first cut's measured figures:

- phase margin at fast_cold and 20 mA: 95.6 deg predicted, 84.5 deg measured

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

