<!-- written by godwit size --kit sky130 -->
# Sizing of rfc_ldo on SKY130

`godwit size --kit sky130` sizes every device of `rfc_ldo` twice from the design choices in `specs/sky130.toml`, and holds both results to the corners and limits of `signoff/ldo_sky130.limits.toml`. The gm/ID path writes `design/sky130/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sky130/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive.

Both paths read `char/sky130/summary.csv` and `char/sky130/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

The square-law path found no sizing: divider: no divider keeps the output noise within 68.0 uV (the noise row of 80 uV less 15 %); the least noisy, 3/8, gives 70.8 uV at slow_hot. Its columns are empty.

## Devices

The OTA branch current Ib is 25 uA with K = 3, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The first cut is the hand sizing of `design/sky130/first_sizing.toml`.

| device | type | gm/ID path | square-law path | first cut | ID at tt (uA) |
|---|---|---|---|---|---|
| M0 | pfet | 62.28 / 1 / 12 | none | 60 / 1 / 12 | 50 |
| M1a | pfet | 41.56 / 0.5 / 4 | none | 60 / 1 / 6 | 12.5 |
| M1b | pfet | 41.56 / 0.5 / 4 | none | 60 / 1 / 6 | 12.5 |
| M2a | pfet | 41.56 / 0.5 / 4 | none | 60 / 1 / 6 | 12.5 |
| M2b | pfet | 41.56 / 0.5 / 4 | none | 60 / 1 / 6 | 12.5 |
| M3a | nfet | 46.92 / 3 / 6 | none | 36 / 6 / 3 | 37.5 |
| M3b | nfet | 15.64 / 3 / 2 | none | 12 / 6 / 1 | 12.5 |
| M4a | nfet | 46.92 / 3 / 6 | none | 36 / 6 / 3 | 37.5 |
| M4b | nfet | 15.64 / 3 / 2 | none | 12 / 6 / 1 | 12.5 |
| M11 | nfet | 29.19 / 3 / 3 | none | 12 / 3 / 1 | 12.5 |
| M12 | nfet | 29.19 / 3 / 3 | none | 12 / 3 / 1 | 12.5 |
| M5 | nfet | 21.84 / 2 / 2 | none | 24 / 3 / 2 | 25 |
| M6 | nfet | 21.84 / 2 / 2 | none | 24 / 3 / 2 | 25 |
| M7 | pfet | 56.2 / 0.5 / 5 | none | 60 / 1 / 4 | 25 |
| M8 | pfet | 56.2 / 0.5 / 5 | none | 60 / 1 / 4 | 25 |
| M9 | pfet | 333.76 / 2 / 28 | none | 60 / 2 / 4 | 25 |
| M10 | pfet | 333.76 / 2 / 28 | none | 60 / 2 / 4 | 25 |
| MB1 | nfet | 5.17 / 2 / 1 | none | 4 / 2 / 1 | 4.17 |
| MB2 | nfet | 20.68 / 2 / 4 | none | 16 / 2 / 4 | 4.17 |
| MB3 | pfet | 5.19 / 1 / 1 | none | 5 / 1 / 1 | 4.17 |
| MB4 | pfet | 5.19 / 1 / 1 | none | 5 / 1 / 1 | 4.17 |
| MB5 | pfet | 5.19 / 1 / 1 | none | 5 / 1 / 1 | 4.17 |
| MB6 | nfet | 0.67 / 4 / 1 | none | 1 / 8 / 1 | 4.17 |
| MB7 | pfet | 5.19 / 1 / 1 | none | 5 / 1 / 1 | 4.17 |
| MB8 | nfet | 0.86 / 4 / 1 | none | 1 / 8 / 1 | 4.17 |
| MB9 | nfet | 5.17 / 2 / 1 | none | 4 / 2 / 1 | 4.17 |
| MB10 | pfet | 3.12 / 1 / 1 | none | 1 / 1.5 / 1 | 4.17 |
| MS1 | pfet | 0.42 / 8 / 1 | none | 0.42 / 8 / 1 | 0.964 |
| MS2 | nfet | 10 / 0.5 / 1 | none | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | none | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.15 / 250 | none | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 49.98 | 1.151 |  |  | 0.339 | 0.150 | 190 | 190 |  | 563.6 |  |  |
| M1a | 12.5 | 0.989 |  |  | 1.195 | 0.081 | 1114 | 1114 |  | 203.1 |  |  |
| M1b | 12.5 | 0.992 |  |  | 0.782 | 0.081 | 701 | 701 |  | 202.8 |  |  |
| M2a | 12.5 | 0.989 |  |  | 1.195 | 0.081 | 1114 | 1114 |  | 203.1 |  |  |
| M2b | 12.5 | 0.992 |  |  | 0.782 | 0.081 | 701 | 701 |  | 202.8 |  |  |
| M3a | 37.49 | 0.680 |  |  | 0.266 | 0.139 | 126 | 126 |  | 496.2 |  |  |
| M3b | 12.5 | 0.681 |  |  | 0.252 | 0.140 | 112 | 112 |  | 164.3 |  |  |
| M4a | 37.49 | 0.680 |  |  | 0.266 | 0.139 | 126 | 126 |  | 496.2 |  |  |
| M4b | 12.5 | 0.681 |  |  | 0.252 | 0.140 | 112 | 112 |  | 164.3 |  |  |
| M11 | 12.5 | 0.693 |  |  | 0.427 | 0.106 | 320 | 320 |  | 207.7 |  |  |
| M12 | 12.5 | 0.693 |  |  | 0.427 | 0.106 | 320 | 320 |  | 207.7 |  |  |
| M5 | 24.99 | 0.741 |  |  | 0.484 | 0.133 | 352 | 352 |  | 346.2 |  |  |
| M6 | 24.99 | 0.739 |  |  | 0.827 | 0.131 | 696 | 450 |  | 347.8 |  |  |
| M7 | 24.99 | 1.051 |  |  | 0.904 | 0.093 | 811 | 811 |  | 390 |  |  |
| M8 | 24.99 | 1.054 |  |  | 0.562 | 0.094 | 468 | 713 |  | 388.8 |  |  |
| M9 | 24.99 | 1.052 |  |  | 0.146 | 0.078 | 68 | 68 |  | 405.6 |  |  |
| M10 | 24.99 | 1.052 |  |  | 0.146 | 0.078 | 68 | 68 |  | 405.6 |  |  |
| MB1 | 4.165 | 0.658 |  |  | 0.659 | 0.112 | 546 | 546 |  | 64.71 |  |  |
| MB2 | 4.165 | 0.596 |  |  | 0.587 | 0.070 | 518 | 518 |  | 86.41 |  |  |
| MB3 | 4.165 | 1.148 |  |  | 1.141 | 0.147 | 994 | 994 |  | 47.64 |  |  |
| MB4 | 4.165 | 1.148 |  |  | 1.150 | 0.147 | 1003 | 1003 |  | 47.65 |  |  |
| MB5 | 4.165 | 1.149 |  |  | 0.794 | 0.148 | 646 | 646 |  | 47.49 |  |  |
| MB6 | 4.165 | 0.993 |  |  | 1.006 | 0.458 | 549 | 549 |  | 17.1 |  |  |
| MB7 | 4.165 | 1.149 |  |  | 0.855 | 0.148 | 707 | 707 |  | 47.52 |  |  |
| MB8 | 4.165 | 0.937 |  |  | 0.945 | 0.401 | 543 | 543 |  | 19.64 |  |  |
| MB9 | 4.165 | 0.658 |  |  | 0.600 | 0.113 | 487 | 487 |  | 64.71 |  |  |
| MB10 | 4.165 | 1.197 |  |  | 1.200 | 0.183 | 1016 | 1016 |  | 39.51 |  |  |
| MP | 1000 | 0.707 |  |  | 0.400 | 0.069 | 331 | 200 |  | 1.539e+04 |  |  |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 55.06 | 1.035 |  |  | 0.408 | 0.185 | 223 | 223 |  | 497.6 |  |  |
| M1a | 13.77 | 0.832 |  |  | 0.925 | 0.101 | 824 | 824 |  | 182.4 |  |  |
| M1b | 13.77 | 0.834 |  |  | 0.640 | 0.101 | 539 | 539 |  | 182 |  |  |
| M2a | 13.77 | 0.832 |  |  | 0.925 | 0.101 | 824 | 824 |  | 182.4 |  |  |
| M2b | 13.77 | 0.834 |  |  | 0.640 | 0.101 | 539 | 539 |  | 182 |  |  |
| M3a | 41.3 | 0.663 |  |  | 0.377 | 0.210 | 167 | 167 |  | 438.4 |  |  |
| M3b | 13.77 | 0.663 |  |  | 0.343 | 0.210 | 133 | 133 |  | 145.9 |  |  |
| M4a | 41.3 | 0.663 |  |  | 0.377 | 0.210 | 167 | 167 |  | 438.4 |  |  |
| M4b | 13.77 | 0.663 |  |  | 0.343 | 0.210 | 133 | 133 |  | 145.9 |  |  |
| M11 | 13.77 | 0.687 |  |  | 0.319 | 0.147 | 172 | 172 |  | 181.6 |  |  |
| M12 | 13.77 | 0.687 |  |  | 0.319 | 0.147 | 172 | 172 |  | 181.6 |  |  |
| M5 | 27.53 | 0.746 |  |  | 0.431 | 0.194 | 237 | 237 |  | 301.3 |  |  |
| M6 | 27.53 | 0.743 |  |  | 0.793 | 0.191 | 602 | 295 |  | 304.8 |  |  |
| M7 | 27.53 | 0.911 |  |  | 0.719 | 0.116 | 604 | 604 |  | 347.1 |  |  |
| M8 | 27.53 | 0.915 |  |  | 0.357 | 0.117 | 240 | 547 |  | 344.7 |  |  |
| M9 | 27.53 | 0.904 |  |  | 0.183 | 0.097 | 86 | 86 |  | 359.7 |  |  |
| M10 | 27.53 | 0.904 |  |  | 0.183 | 0.097 | 86 | 86 |  | 359.7 |  |  |
| MB1 | 4.588 | 0.632 |  |  | 0.633 | 0.174 | 460 | 460 |  | 56.46 |  |  |
| MB2 | 4.588 | 0.554 |  |  | 0.597 | 0.094 | 503 | 503 |  | 74.5 |  |  |
| MB3 | 4.588 | 1.032 |  |  | 1.077 | 0.183 | 894 | 894 |  | 42.11 |  |  |
| MB4 | 4.588 | 1.032 |  |  | 1.034 | 0.183 | 851 | 851 |  | 42.1 |  |  |
| MB5 | 4.588 | 1.034 |  |  | 0.587 | 0.184 | 403 | 403 |  | 41.84 |  |  |
| MB6 | 4.588 | 1.080 |  |  | 1.123 | 0.632 | 491 | 491 |  | 13.66 |  |  |
| MB7 | 4.588 | 1.033 |  |  | 0.681 | 0.184 | 497 | 497 |  | 41.91 |  |  |
| MB8 | 4.588 | 1.003 |  |  | 1.029 | 0.554 | 475 | 475 |  | 15.88 |  |  |
| MB9 | 4.588 | 0.633 |  |  | 0.614 | 0.174 | 440 | 440 |  | 56.45 |  |  |
| MB10 | 4.588 | 1.092 |  |  | 1.096 | 0.227 | 869 | 869 |  | 34.98 |  |  |
| MP | 1000 | 0.540 |  |  | 0.310 | 0.087 | 223 | 66 |  | 1.197e+04 |  |  |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 49.63 | 1.232 |  |  | 0.320 | 0.127 | 192 | 192 |  | 667.7 |  |  |
| M1a | 12.41 | 1.098 |  |  | 1.361 | 0.068 | 1293 | 1293 |  | 249.8 |  |  |
| M1b | 12.41 | 1.101 |  |  | 0.875 | 0.068 | 807 | 807 |  | 249.7 |  |  |
| M2a | 12.41 | 1.098 |  |  | 1.361 | 0.068 | 1293 | 1293 |  | 249.8 |  |  |
| M2b | 12.41 | 1.101 |  |  | 0.875 | 0.068 | 807 | 807 |  | 249.7 |  |  |
| M3a | 37.22 | 0.698 |  |  | 0.210 | 0.106 | 103 | 103 |  | 579.5 |  |  |
| M3b | 12.41 | 0.698 |  |  | 0.204 | 0.106 | 98 | 98 |  | 192.9 |  |  |
| M4a | 37.22 | 0.698 |  |  | 0.210 | 0.106 | 103 | 103 |  | 579.5 |  |  |
| M4b | 12.41 | 0.698 |  |  | 0.204 | 0.106 | 98 | 98 |  | 192.9 |  |  |
| M11 | 12.41 | 0.705 |  |  | 0.491 | 0.083 | 408 | 408 |  | 242.8 |  |  |
| M12 | 12.41 | 0.705 |  |  | 0.491 | 0.083 | 408 | 408 |  | 242.8 |  |  |
| M5 | 24.81 | 0.746 |  |  | 0.528 | 0.104 | 425 | 425 |  | 404.9 |  |  |
| M6 | 24.81 | 0.744 |  |  | 0.883 | 0.102 | 781 | 576 |  | 406 |  |  |
| M7 | 24.81 | 1.148 |  |  | 1.031 | 0.079 | 952 | 952 |  | 474.7 |  |  |
| M8 | 24.81 | 1.150 |  |  | 0.676 | 0.080 | 596 | 801 |  | 473.6 |  |  |
| M9 | 24.81 | 1.156 |  |  | 0.121 | 0.067 | 54 | 54 |  | 482.6 |  |  |
| M10 | 24.81 | 1.156 |  |  | 0.121 | 0.067 | 54 | 54 |  | 482.6 |  |  |
| MB1 | 4.136 | 0.679 |  |  | 0.680 | 0.088 | 592 | 592 |  | 75.64 |  |  |
| MB2 | 4.136 | 0.627 |  |  | 0.606 | 0.054 | 552 | 552 |  | 102.4 |  |  |
| MB3 | 4.136 | 1.229 |  |  | 1.210 | 0.125 | 1084 | 1084 |  | 56.48 |  |  |
| MB4 | 4.136 | 1.229 |  |  | 1.231 | 0.125 | 1106 | 1106 |  | 56.48 |  |  |
| MB5 | 4.136 | 1.230 |  |  | 0.934 | 0.126 | 808 | 808 |  | 56.35 |  |  |
| MB6 | 4.136 | 0.950 |  |  | 0.956 | 0.360 | 596 | 596 |  | 21.41 |  |  |
| MB7 | 4.136 | 1.230 |  |  | 0.981 | 0.126 | 855 | 855 |  | 56.39 |  |  |
| MB8 | 4.136 | 0.905 |  |  | 0.909 | 0.315 | 594 | 594 |  | 24.46 |  |  |
| MB9 | 4.136 | 0.679 |  |  | 0.617 | 0.088 | 529 | 529 |  | 75.64 |  |  |
| MB10 | 4.136 | 1.271 |  |  | 1.273 | 0.157 | 1116 | 1116 |  | 46.25 |  |  |
| MP | 1000 | 0.797 |  |  | 0.490 | 0.056 | 434 | 315 |  | 1.939e+04 |  |  |

## Pass device

MP is sized for 20 mA with 50 mV of saturation margin at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 947 at tt, 2151 at slow_hot, 517 at fast_cold | slow_hot | 5 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.707 |  | 1.093 | 331 | 696 |  |
| tt | 20 | 0.953 |  | 0.847 | 200 | 451 | 188 |
| slow_hot | 1 | 0.540 |  | 1.170 | 223 | 602 |  |
| slow_hot | 20 | 0.845 |  | 0.865 | 66 | 297 | -47 |
| fast_cold | 1 | 0.797 |  | 1.093 | 434 | 781 |  |
| fast_cold | 20 | 1.001 |  | 0.889 | 315 | 577 | 356 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.725 to 0.661 | -0.313 to 0.659 | -0.313 to 0.659 |  | 0.4667 | 780 | 192 |
| slow_hot | -0.465 to 0.693 | -0.180 to 0.691 | -0.180 to 0.691 |  | 0.4667 | 647 | 224 |
| fast_cold | -0.879 to 0.665 | -0.394 to 0.662 | -0.394 to 0.662 |  | 0.4667 | 861 | 195 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.397 to 1.560 |  | 0.271 to 1.628 | 1.093 | 0.847 |
| slow_hot | 0.568 to 1.410 |  | 0.401 to 1.496 | 1.170 | 0.865 |
| fast_cold | 0.312 to 1.689 |  | 0.209 to 1.743 | 1.093 | 0.889 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.430 to 0.770 | 0.650 | 219 | 120 |  |  |
| tt | vbp2 | 0.034 to 0.684 | 0.600 | 566 | 84 |  |  |
| tt | vbn1 | 0.808 to 1.327 | 0.945 | 137 | 382 |  |  |
| tt | vbn2 | 0.852 to 1.421 | 1.006 | 154 | 414 |  |  |
| slow_hot | vbp1 | 0.412 to 0.820 | 0.676 | 264 | 144 |  |  |
| slow_hot | vbp2 | 0.316 to 0.722 | 0.614 | 298 | 108 |  |  |
| slow_hot | vbn1 | 0.867 to 1.238 | 1.029 | 162 | 209 |  |  |
| slow_hot | vbn2 | 0.920 to 1.410 | 1.123 | 202 | 287 |  |  |
| fast_cold | vbp1 | 0.447 to 0.767 | 0.659 | 211 | 108 |  |  |
| fast_cold | vbp2 | 0.000 to 0.684 | 0.617 | 617 | 67 |  |  |
| fast_cold | vbn1 | 0.790 to 1.393 | 0.909 | 119 | 484 |  |  |
| fast_cold | vbn2 | 0.830 to 1.454 | 0.956 | 126 | 498 |  |  |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 10.1 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 4.165 |  | 49.98 | 14.97 |
| slow_hot | 4.588 |  | 55.06 | 17.18 |
| fast_cold | 4.136 |  | 49.63 | 12.72 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 25 uA on the gm/ID path (K = 3 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 609 | 75 | 1.111 |
| 3 | 812 | 100 | 1.250 |
| 4 | 1015 | 125 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 12.2 | 1339.1 | 12.2 | 61.7 | 61.4 |  |  |
| slow_hot | 14.7 | 1369.8 | 14.7 | 61.9 | 66.7 |  |  |
| fast_cold | 9.5 | 1289.8 | 9.5 | 59.2 | 56.2 |  |  |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 6.0 |  | 6.5 |  | 5.7 |  |
| M2a | 6.0 |  | 6.5 |  | 5.7 |  |
| M1b | 17.8 |  | 19.4 |  | 17.1 |  |
| M2b | 17.8 |  | 19.4 |  | 17.1 |  |
| M3a | 15.7 |  | 15.5 |  | 14.9 |  |
| M4a | 15.7 |  | 15.5 |  | 14.9 |  |
| M3b | 27.0 |  | 26.8 |  | 25.7 |  |
| M4b | 27.0 |  | 26.8 |  | 25.7 |  |
| M9 | 3.6 |  | 4.1 |  | 3.1 |  |
| M10 | 3.6 |  | 4.1 |  | 3.1 |  |
| divider | 33.0 |  | 40.8 |  | 26.9 |  |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. Of the whole-unit dividers with at most 10 units whose vref lies 50 mV inside the common-mode window of every corner, the one nearest the middle is taken among those that keep the predicted output noise within the noise row less its margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) | passed over for noise |
|---|---|---|---|---|---|---|
| gm/ID | -0.131 to 0.609 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 | 1/6 (123.7 uV at slow_hot), 1/5 (105.2 uV at slow_hot), 2/10 (105.2 uV at slow_hot), 2/9 (95.8 uV at slow_hot), 1/4 (86.3 uV at slow_hot), 2/8 (86.3 uV at slow_hot), 2/7 (76.6 uV at slow_hot), 3/10 (73.3 uV at slow_hot) |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.7 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 1.94 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_mim_m3_1 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 21 (21.72 pF) | 11.79 (2.99 kOhm) | 6.19 (1.70 kOhm) | 15.94 to 1.70 |

The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.78 |  | 74.2 |  |  | 18.3 | 44.7 | 44.7 |  |  |
| tt | 5 | 2.28 |  | 102.7 |  |  | 12.0 | 44.7 | 44.7 |  |  |
| tt | 20 | 2.23 |  | 110.3 |  |  | 11.0 | 44.5 | 44.5 |  |  |
| slow_hot | 1 | 1.48 |  | 74.2 |  |  | 18.2 | 43.1 | 43.1 |  |  |
| slow_hot | 5 | 2.06 |  | 104.6 |  |  | 11.4 | 43.0 | 43.0 |  |  |
| slow_hot | 20 | 1.91 |  | 113.1 |  |  | 10.8 | 42.6 | 42.6 |  |  |
| fast_cold | 1 | 2.32 |  | 73.1 |  |  | 18.1 | 47.1 | 47.1 |  |  |
| fast_cold | 5 | 2.94 |  | 100.7 |  |  | 12.2 | 47.1 | 47.1 |  |  |
| fast_cold | 20 | 2.94 |  | 108.4 |  |  | 11.4 | 47.1 | 47.0 |  |  |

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
| ff_hot_low | 1 | 1.98 | 59.1 | 47.2 | 47.2 | M8 at 1 mA, +40 mV |
| ff_hot_low | 5 | 3.08 | 91.3 | 47.2 | 47.2 |  |
| ff_hot_low | 20 | 3.00 | 104.5 | 46.9 | 46.9 |  |
| ss_cold | 1 | 1.63 | 88.1 | 42.9 | 42.9 | M0 at 1 mA, +9 mV |
| ss_cold | 5 | 1.88 | 110.3 | 42.9 | 42.8 |  |
| ss_cold | 20 | 1.81 | 114.9 | 42.7 | 42.7 |  |
| sf_hot | 1 | 2.04 | 58.0 | 47.7 | 47.7 | M5 at 1 mA, +12 mV |
| sf_hot | 5 | 3.34 | 90.8 | 47.7 | 47.7 |  |
| sf_hot | 20 | 3.28 | 105.4 | 47.3 | 47.3 |  |
| sf_cold | 1 | 1.56 | 89.9 | 42.5 | 42.5 | M9 at 1 mA, +44 mV |
| sf_cold | 5 | 1.76 | 110.9 | 42.5 | 42.5 |  |
| sf_cold | 20 | 1.74 | 115.2 | 42.4 | 42.4 |  |
| fs_hot | 1 | 2.04 | 57.1 | 47.7 | 47.7 | M8 at 1 mA, +47 mV |
| fs_hot | 5 | 3.33 | 89.1 | 47.7 | 47.7 |  |
| fs_hot | 20 | 3.24 | 103.9 | 47.3 | 47.3 |  |
| fs_cold | 1 | 1.58 | 87.8 | 42.6 | 42.6 | M9 at 1 mA, +55 mV |
| fs_cold | 5 | 1.78 | 109.1 | 42.6 | 42.6 |  |
| fs_cold | 20 | 1.76 | 113.7 | 42.5 | 42.5 |  |
| slow_hot_low | 1 | 2.09 | 56.7 | 48.1 | 48.1 | M5 at 1 mA, +29 mV |
| slow_hot_low | 5 | 3.53 | 88.9 | 48.0 | 48.0 |  |
| slow_hot_low | 20 | 3.46 | 104.6 | 47.6 | 47.5 |  |
| fast_cold_high | 1 | 1.48 | 90.0 | 42.1 | 42.1 | M9 at 1 mA, +52 mV |
| fast_cold_high | 5 | 1.63 | 109.4 | 42.1 | 42.1 |  |
| fast_cold_high | 20 | 1.62 | 113.5 | 42.1 | 42.0 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 56.7 deg | slow_hot_low (crossing) |
| phase_margin | 5 | 88.9 deg | slow_hot_low (crossing) |
| phase_margin | 20 | 103.9 deg | fs_hot (crossing) |
| psrr | 1 | 42.1 dB | fast_cold_high (crossing) |
| psrr | 20 | 42.0 dB | fast_cold_high (crossing) |

Measured by signoff run signoff/ldo_sky130_crossings.toml on commit 267da8e, sizing 3f10a7c04f91, layout netlist with C extraction (`design/sky130/crossings_measured.csv`), each figure held to the locked limit of its row. The error is the prediction less the measured figure, and the accuracy is the largest deviation over the load bench's currents.

| crossing | load (mA) | row | predicted | measured | error | limit |  |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 1 | phase_margin | 59.12 | 59.90 | -0.79 deg | at least 45 | met |
| ff_hot_low | 1 | psrr | 47.19 | 46.35 | +0.84 dB | at least 40 | met |
| ff_hot_low | 5 | phase_margin | 91.34 | 88.47 | +2.87 deg | at least 45 | met |
| ff_hot_low | 20 | phase_margin | 104.50 | 98.27 | +6.23 deg | at least 45 | met |
| ff_hot_low | 20 | psrr | 46.87 | 46.04 | +0.84 dB | at least 40 | met |
| ff_hot_low | 20 | noise |  | 60.87 |  | at most 80 | met |
| ff_hot_low | 1 | quiescent |  | 192.85 |  | at most 300 | met |
| ff_hot_low | 20 | quiescent |  | 192.84 |  | at most 300 | met |
| ff_hot_low | all | accuracy |  | -0.0182 |  | -2 to 2 | met |
| ss_cold | 1 | phase_margin | 88.14 | 81.49 | +6.64 deg | at least 45 | met |
| ss_cold | 1 | psrr | 42.88 | 41.21 | +1.67 dB | at least 40 | met |
| ss_cold | 5 | phase_margin | 110.34 | 97.37 | +12.96 deg | at least 45 | met |
| ss_cold | 20 | phase_margin | 114.90 | 100.62 | +14.28 deg | at least 45 | met |
| ss_cold | 20 | psrr | 42.66 | 41.01 | +1.65 dB | at least 40 | met |
| ss_cold | 20 | noise |  | 56.87 |  | at most 80 | met |
| ss_cold | 1 | quiescent |  | 75.77 |  | at most 300 | met |
| ss_cold | 20 | quiescent |  | 75.76 |  | at most 300 | met |
| ss_cold | all | accuracy |  | -0.0234 |  | -2 to 2 | met |
| sf_hot | 1 | phase_margin | 58.01 | 58.20 | -0.19 deg | at least 45 | met |
| sf_hot | 1 | psrr | 47.71 | 46.75 | +0.96 dB | at least 40 | met |
| sf_hot | 5 | phase_margin | 90.81 | 87.38 | +3.43 deg | at least 45 | met |
| sf_hot | 20 | phase_margin | 105.38 | 97.98 | +7.40 deg | at least 45 | met |
| sf_hot | 20 | psrr | 47.26 | 46.40 | +0.86 dB | at least 40 | met |
| sf_hot | 20 | noise |  | 61.15 |  | at most 80 | met |
| sf_hot | 1 | quiescent |  | 191.55 |  | at most 300 | met |
| sf_hot | 20 | quiescent |  | 191.53 |  | at most 300 | met |
| sf_hot | all | accuracy |  | -0.0199 |  | -2 to 2 | met |
| sf_cold | 1 | phase_margin | 89.88 | 81.88 | +8.00 deg | at least 45 | met |
| sf_cold | 1 | psrr | 42.50 | 41.43 | +1.07 dB | at least 40 | met |
| sf_cold | 5 | phase_margin | 110.86 | 98.07 | +12.79 deg | at least 45 | met |
| sf_cold | 20 | phase_margin | 115.22 | 101.49 | +13.73 deg | at least 45 | met |
| sf_cold | 20 | psrr | 42.41 | 41.38 | +1.03 dB | at least 40 | met |
| sf_cold | 20 | noise |  | 56.07 |  | at most 80 | met |
| sf_cold | 1 | quiescent |  | 81.00 |  | at most 300 | met |
| sf_cold | 20 | quiescent |  | 80.99 |  | at most 300 | met |
| sf_cold | all | accuracy |  | -0.0224 |  | -2 to 2 | met |
| fs_hot | 1 | phase_margin | 57.11 | 58.04 | -0.93 deg | at least 45 | met |
| fs_hot | 1 | psrr | 47.72 | 46.87 | +0.85 dB | at least 40 | met |
| fs_hot | 5 | phase_margin | 89.10 | 86.94 | +2.15 deg | at least 45 | met |
| fs_hot | 20 | phase_margin | 103.92 | 97.92 | +6.00 deg | at least 45 | met |
| fs_hot | 20 | psrr | 47.29 | 46.46 | +0.82 dB | at least 40 | met |
| fs_hot | 20 | noise |  | 60.97 |  | at most 80 | met |
| fs_hot | 1 | quiescent |  | 194.18 |  | at most 300 | met |
| fs_hot | 20 | quiescent |  | 194.17 |  | at most 300 | met |
| fs_hot | all | accuracy |  | -0.0190 |  | -2 to 2 | met |
| fs_cold | 1 | phase_margin | 87.79 | 81.79 | +5.99 deg | at least 45 | met |
| fs_cold | 1 | psrr | 42.57 | 41.60 | +0.97 dB | at least 40 | met |
| fs_cold | 5 | phase_margin | 109.08 | 98.28 | +10.80 deg | at least 45 | met |
| fs_cold | 20 | phase_margin | 113.72 | 101.90 | +11.82 deg | at least 45 | met |
| fs_cold | 20 | psrr | 42.50 | 41.56 | +0.93 dB | at least 40 | met |
| fs_cold | 20 | noise |  | 55.98 |  | at most 80 | met |
| fs_cold | 1 | quiescent |  | 82.47 |  | at most 300 | met |
| fs_cold | 20 | quiescent |  | 82.46 |  | at most 300 | met |
| fs_cold | all | accuracy |  | -0.0206 |  | -2 to 2 | met |
| slow_hot_low | 1 | phase_margin | 56.69 | 57.04 | -0.35 deg | at least 45 | met |
| slow_hot_low | 1 | psrr | 48.07 | 47.10 | +0.96 dB | at least 40 | met |
| slow_hot_low | 5 | phase_margin | 88.89 | 86.16 | +2.73 deg | at least 45 | met |
| slow_hot_low | 20 | phase_margin | 104.62 | 97.52 | +7.11 deg | at least 45 | met |
| slow_hot_low | 20 | psrr | 47.55 | 46.71 | +0.84 dB | at least 40 | met |
| slow_hot_low | 20 | noise |  | 61.24 |  | at most 80 | met |
| slow_hot_low | 1 | quiescent |  | 193.07 |  | at most 300 | met |
| slow_hot_low | 20 | quiescent |  | 193.06 |  | at most 300 | met |
| slow_hot_low | all | accuracy |  | -0.0204 |  | -2 to 2 | met |
| fast_cold_high | 1 | phase_margin | 89.97 | 83.49 | +6.48 deg | at least 45 | met |
| fast_cold_high | 1 | psrr | 42.07 | 41.01 | +1.06 dB | at least 40 | met |
| fast_cold_high | 5 | phase_margin | 109.41 | 98.42 | +10.99 deg | at least 45 | met |
| fast_cold_high | 20 | phase_margin | 113.51 | 101.62 | +11.89 deg | at least 45 | met |
| fast_cold_high | 20 | psrr | 42.04 | 41.03 | +1.02 dB | at least 40 | met |
| fast_cold_high | 20 | noise |  | 55.86 |  | at most 80 | met |
| fast_cold_high | 1 | quiescent |  | 81.99 |  | at most 300 | met |
| fast_cold_high | 20 | quiescent |  | 81.98 |  | at most 300 | met |
| fast_cold_high | all | accuracy |  | -0.0197 |  | -2 to 2 | met |

Outside the bounds of the first-cut comparison (phase margin 10 deg, PSRR 3 dB), 8 predictions at the crossings miss:

- phase_margin at ss_cold and 5 mA: 110.337 predicted, 97.373 measured
- phase_margin at ss_cold and 20 mA: 114.9 predicted, 100.616 measured
- phase_margin at sf_cold and 5 mA: 110.864 predicted, 98.0703 measured
- phase_margin at sf_cold and 20 mA: 115.223 predicted, 101.493 measured
- phase_margin at fs_cold and 5 mA: 109.085 predicted, 98.2821 measured
- phase_margin at fs_cold and 20 mA: 113.716 predicted, 101.898 measured
- phase_margin at fast_cold_high and 5 mA: 109.415 predicted, 98.4208 measured
- phase_margin at fast_cold_high and 20 mA: 113.512 predicted, 101.623 measured

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 100.0 | 20.8 | 1.0 | 4.2 | 126.0 |  |
| slow_hot | 110.1 | 22.9 | 0.8 | 3.7 | 137.6 |  |
| fast_cold | 99.3 | 20.7 | 1.2 | 5.0 | 126.2 |  |

The area estimate is the drawn area of the devices (2651 um2), the capacitor (10710 um2) and the resistors (1350 um2), times a layout factor of 2.5 for wiring, spacing, guard rings and taps: 36776 um2 on the gm/ID path and none um2 on the square-law path. The factor is the ratio of the first cut's measured cell area to the same sum for its sizes, so it is a calibration and not a prediction.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.0221 |
| PSRR at 10 kHz | fast_cold_high 20 mA | 42.04 dB | 42 | +0.0421 |
| PSRR at 10 kHz | fast_cold_high 1 mA | 42.07 dB | 42 | +0.0669 |
| saturation M0 | ss_cold 1 mA | 0.009118 V | 0 | +0.00912 |
| PSRR at 10 kHz | sf_cold 20 mA | 42.41 dB | 42 | +0.408 |
| PSRR at 10 kHz | sf_cold 1 mA | 42.5 dB | 42 | +0.498 |
| PSRR at 10 kHz | fs_cold 20 mA | 42.5 dB | 42 | +0.498 |
| saturation M5 | sf_hot 1 mA | 0.01192 V | 0 | +0.0119 |
| PSRR at 10 kHz | fs_cold 1 mA | 42.57 dB | 42 | +0.57 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.61 dB | 42 | +0.615 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M11 | fast_cold | 0.612 |
| M5 | fast_cold | 0.634 |
| M5 | slow_hot | 0.614 |
| M5 | tt | 0.617 |
| M7 | fast_cold | 1.073 |
| M7 | slow_hot | 0.786 |
| M7 | tt | 0.957 |
| M8 | fast_cold | 0.718 |
| M8 | tt | 0.613 |

## Predictions against the signoff run

The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured by signoff run signoff/ldo_sky130.toml on commit 267da8e, sizing 3f10a7c04f91, layout netlist with C extraction (`design/sky130/measured.csv`). The error is the prediction less the measured figure. The output deviation is predicted from the loop's DC gain alone, and the measured one is the largest deviation over the load bench's currents.

| corner | load (mA) | row | predicted | measured | error |
|---|---|---|---|---|---|
| tt | 1 | phase_margin | 74.23 | 71.73 | +2.50 deg |
| tt | 1 | psrr | 44.71 | 43.72 | +0.99 dB |
| tt | 5 | phase_margin | 102.75 | 94.87 | +7.87 deg |
| tt | 20 | phase_margin | 110.26 | 100.62 | +9.64 deg |
| tt | 20 | psrr | 44.54 | 43.62 | +0.92 dB |
| tt | 20 | noise | 61.44 | 59.35 | +3.5 % |
| tt | 1 | quiescent | 126.01 | 118.74 | +6.1 % |
| tt | all | accuracy | -0.0068 | -0.0213 | +0.0145 % |
| slow_hot | 1 | phase_margin | 74.24 | 72.63 | +1.61 deg |
| slow_hot | 1 | psrr | 43.05 | 42.26 | +0.79 dB |
| slow_hot | 5 | phase_margin | 104.61 | 97.97 | +6.65 deg |
| slow_hot | 20 | phase_margin | 113.12 | 104.53 | +8.59 deg |
| slow_hot | 20 | psrr | 42.61 | 41.87 | +0.75 dB |
| slow_hot | 20 | noise | 66.69 | 67.44 | -1.1 % |
| slow_hot | 1 | quiescent | 137.58 | 132.37 | +3.9 % |
| slow_hot | all | accuracy | -0.0081 | -0.0222 | +0.0141 % |
| fast_cold | 1 | phase_margin | 73.07 | 69.18 | +3.89 deg |
| fast_cold | 1 | psrr | 47.06 | 45.93 | +1.13 dB |
| fast_cold | 5 | phase_margin | 100.70 | 91.11 | +9.59 deg |
| fast_cold | 20 | phase_margin | 108.40 | 96.71 | +11.69 deg |
| fast_cold | 20 | psrr | 47.03 | 45.95 | +1.09 dB |
| fast_cold | 20 | noise | 56.16 | 50.91 | +10.3 % |
| fast_cold | 1 | quiescent | 126.17 | 117.60 | +7.3 % |
| fast_cold | all | accuracy | -0.0121 | -0.0197 | +0.0076 % |

Cell area: 36776 um2 estimated, 38951 um2 measured.

Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), 3 predictions miss:

- accuracy at tt, every load: -0.0068 predicted, -0.0213 measured
- accuracy at slow_hot, every load: -0.0081 predicted, -0.0222 measured
- phase_margin at fast_cold and 20 mA: 108.4 predicted, 96.71 measured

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

