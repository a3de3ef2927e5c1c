<!-- written by godwit size --kit sky130 -->
# Sizing of rfc_ldo on SKY130

`godwit size --kit sky130` sizes every device of `rfc_ldo` twice from the design choices in `specs/sky130.toml`, and holds both results to the corners and limits of `signoff/ldo_sky130.limits.toml`. The gm/ID path writes `design/sky130/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sky130/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive.

Both paths read `char/sky130/summary.csv` and `char/sky130/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

## Devices

The OTA branch current Ib is 17 uA with K = 3, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The first cut is the hand sizing of `design/sky130/first_sizing.toml`.

| device | type | gm/ID path | square-law path | first cut | ID at tt (uA) |
|---|---|---|---|---|---|
| M0 | pfet | 42.36 / 1 / 12 | 72.6 / 1 / 12 | 60 / 1 / 12 | 34 |
| M1a | pfet | 59.8 / 1 / 5 | 17.58 / 1 / 2 | 60 / 1 / 6 | 8.49 |
| M1b | pfet | 59.8 / 1 / 5 | 17.58 / 1 / 2 | 60 / 1 / 6 | 8.49 |
| M2a | pfet | 59.8 / 1 / 5 | 17.58 / 1 / 2 | 60 / 1 / 6 | 8.49 |
| M2b | pfet | 59.8 / 1 / 5 | 17.58 / 1 / 2 | 60 / 1 / 6 | 8.49 |
| M3a | nfet | 34.89 / 6 / 3 | 34.32 / 6 / 3 | 36 / 6 / 3 | 25.5 |
| M3b | nfet | 11.63 / 6 / 1 | 11.44 / 6 / 1 | 12 / 6 / 1 | 8.49 |
| M4a | nfet | 34.89 / 6 / 3 | 34.32 / 6 / 3 | 36 / 6 / 3 | 25.5 |
| M4b | nfet | 11.63 / 6 / 1 | 11.44 / 6 / 1 | 12 / 6 / 1 | 8.49 |
| M11 | nfet | 11.98 / 3 / 1 | 10.36 / 3 / 1 | 12 / 3 / 1 | 8.49 |
| M12 | nfet | 11.98 / 3 / 1 | 10.36 / 3 / 1 | 12 / 3 / 1 | 8.49 |
| M5 | nfet | 23.96 / 3 / 2 | 20.72 / 3 / 2 | 24 / 3 / 2 | 17 |
| M6 | nfet | 23.96 / 3 / 2 | 20.72 / 3 / 2 | 24 / 3 / 2 | 17 |
| M7 | pfet | 65.4 / 1 / 6 | 29.79 / 1 / 3 | 60 / 1 / 4 | 17 |
| M8 | pfet | 65.4 / 1 / 6 | 29.79 / 1 / 3 | 60 / 1 / 4 | 17 |
| M9 | pfet | 87.28 / 2 / 8 | 51.35 / 2 / 5 | 60 / 2 / 4 | 17 |
| M10 | pfet | 87.28 / 2 / 8 | 51.35 / 2 / 5 | 60 / 2 / 4 | 17 |
| MB1 | nfet | 3.52 / 2 / 1 | 3.78 / 2 / 1 | 4 / 2 / 1 | 2.83 |
| MB2 | nfet | 14.08 / 2 / 4 | 15.12 / 2 / 4 | 16 / 2 / 4 | 2.83 |
| MB3 | pfet | 3.53 / 1 / 1 | 6.05 / 1 / 1 | 5 / 1 / 1 | 2.83 |
| MB4 | pfet | 3.53 / 1 / 1 | 6.05 / 1 / 1 | 5 / 1 / 1 | 2.83 |
| MB5 | pfet | 3.53 / 1 / 1 | 6.05 / 1 / 1 | 5 / 1 / 1 | 2.83 |
| MB6 | nfet | 0.69 / 8 / 1 | 0.66 / 8 / 1 | 1 / 8 / 1 | 2.83 |
| MB7 | pfet | 3.53 / 1 / 1 | 6.05 / 1 / 1 | 5 / 1 / 1 | 2.83 |
| MB8 | nfet | 0.72 / 8 / 1 | 0.6 / 8 / 1 | 1 / 8 / 1 | 2.83 |
| MB9 | nfet | 3.52 / 2 / 1 | 3.78 / 2 / 1 | 4 / 2 / 1 | 2.83 |
| MB10 | pfet | 0.81 / 1.5 / 1 | 0.66 / 1.5 / 1 | 1 / 1.5 / 1 | 2.83 |
| MS1 | pfet | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.964 |
| MS2 | nfet | 10 / 0.5 / 1 | 10 / 0.5 / 1 | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.15 / 250 | 2500 / 0.15 / 250 | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 33.97 | 1.151 | 1.115 | 36 | 0.373 | 0.149 | 224 | 224 | 96 | 383.6 | 566.5 | -32 |
| M1a | 8.493 | 1.026 | 1.117 | -91 | 1.090 | 0.077 | 1013 | 1013 | 1150 | 139.5 | 139.4 | +0 |
| M1b | 8.493 | 1.026 | 1.117 | -91 | 0.708 | 0.078 | 631 | 631 | 743 | 139.4 | 139.4 | +0 |
| M2a | 8.493 | 1.026 | 1.117 | -91 | 1.090 | 0.077 | 1013 | 1013 | 1150 | 139.5 | 139.4 | +0 |
| M2b | 8.493 | 1.026 | 1.117 | -91 | 0.708 | 0.078 | 631 | 631 | 743 | 139.4 | 139.4 | +0 |
| M3a | 25.48 | 0.720 | 0.719 | 1 | 0.337 | 0.190 | 147 | 147 | 118 | 261.3 | 262.5 | -0 |
| M3b | 8.493 | 0.720 | 0.719 | 1 | 0.325 | 0.190 | 136 | 136 | 140 | 87.05 | 87.52 | -1 |
| M4a | 25.48 | 0.720 | 0.719 | 1 | 0.337 | 0.190 | 147 | 147 | 118 | 261.3 | 262.5 | -0 |
| M4b | 8.493 | 0.720 | 0.719 | 1 | 0.325 | 0.190 | 136 | 136 | 140 | 87.05 | 87.52 | -1 |
| M11 | 8.493 | 0.742 | 0.755 | -13 | 0.393 | 0.131 | 263 | 263 | 243 | 120.1 | 119.9 | +0 |
| M12 | 8.493 | 0.742 | 0.755 | -13 | 0.393 | 0.131 | 263 | 263 | 243 | 120.1 | 119.9 | +0 |
| M5 | 16.99 | 0.744 | 0.751 | -6 | 0.351 | 0.131 | 220 | 220 | 189 | 239.9 | 239.7 | +0 |
| M6 | 16.99 | 0.742 | 0.751 | -9 | 0.756 | 0.129 | 627 | 381 | 463 | 241.4 | 239.7 | +1 |
| M7 | 16.99 | 1.135 | 1.193 | -58 | 0.829 | 0.098 | 731 | 731 | 766 | 261.4 | 256.6 | +2 |
| M8 | 16.99 | 1.137 | 1.194 | -57 | 0.424 | 0.099 | 325 | 571 | 491 | 260.6 | 256.6 | +2 |
| M9 | 16.99 | 1.113 | 1.158 | -44 | 0.283 | 0.109 | 174 | 174 | 117 | 236.7 | 238 | -1 |
| M10 | 16.99 | 1.113 | 1.158 | -44 | 0.283 | 0.109 | 174 | 174 | 117 | 236.7 | 238 | -1 |
| MB1 | 2.831 | 0.658 | 0.655 | 2 | 0.659 | 0.112 | 546 | 546 | 546 | 44.01 | 51.55 | -15 |
| MB2 | 2.831 | 0.596 | 0.611 | -15 | 0.587 | 0.069 | 518 | 518 | 585 | 58.74 | 103.1 | -43 |
| MB3 | 2.831 | 1.148 | 1.115 | 33 | 1.141 | 0.147 | 994 | 994 | 1025 | 32.39 | 47.21 | -31 |
| MB4 | 2.831 | 1.148 | 1.115 | 33 | 1.150 | 0.147 | 1003 | 1003 | 995 | 32.39 | 47.21 | -31 |
| MB5 | 2.831 | 1.149 | 1.115 | 34 | 0.720 | 0.148 | 572 | 572 | 617 | 32.26 | 47.21 | -32 |
| MB6 | 2.831 | 1.061 | 1.063 | -1 | 1.080 | 0.535 | 545 | 545 | 519 | 9.984 | 10.42 | -4 |
| MB7 | 2.831 | 1.149 | 1.115 | 34 | 0.733 | 0.148 | 585 | 585 | 591 | 32.26 | 47.21 | -32 |
| MB8 | 2.831 | 1.049 | 1.089 | -40 | 1.067 | 0.523 | 543 | 543 | 519 | 10.21 | 9.931 | +3 |
| MB9 | 2.831 | 0.659 | 0.655 | 4 | 0.380 | 0.114 | 266 | 266 | 237 | 43.83 | 51.55 | -15 |
| MB10 | 2.831 | 1.412 | 1.453 | -41 | 1.420 | 0.370 | 1049 | 1049 | 1008 | 14.07 | 12.72 | +11 |
| MP | 1000 | 0.707 | 0.703 | 4 | 0.400 | 0.069 | 331 | 200 | 168 | 1.539e+04 | 3.858e+04 | -60 |

At slow_hot (ss, 1.71 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 37.4 | 1.035 | 0.987 | 47 | 0.430 | 0.185 | 245 | 245 | 107 | 338.5 | 510.1 | -34 |
| M1a | 9.349 | 0.879 | 0.990 | -111 | 0.797 | 0.098 | 700 | 700 | 910 | 124.6 | 125.5 | -1 |
| M1b | 9.349 | 0.880 | 0.990 | -110 | 0.563 | 0.098 | 465 | 465 | 592 | 124.5 | 125.5 | -1 |
| M2a | 9.349 | 0.879 | 0.990 | -111 | 0.797 | 0.098 | 700 | 700 | 910 | 124.6 | 125.5 | -1 |
| M2b | 9.349 | 0.880 | 0.990 | -110 | 0.563 | 0.098 | 465 | 465 | 592 | 124.5 | 125.5 | -1 |
| M3a | 28.05 | 0.717 | 0.716 | 1 | 0.483 | 0.274 | 209 | 209 | 152 | 226.1 | 227.3 | -1 |
| M3b | 9.349 | 0.717 | 0.716 | 1 | 0.465 | 0.274 | 191 | 191 | 180 | 75.23 | 75.78 | -1 |
| M4a | 28.05 | 0.717 | 0.716 | 1 | 0.483 | 0.274 | 209 | 209 | 152 | 226.1 | 227.3 | -1 |
| M4b | 9.349 | 0.717 | 0.716 | 1 | 0.465 | 0.274 | 191 | 191 | 180 | 75.23 | 75.78 | -1 |
| M11 | 9.349 | 0.756 | 0.761 | -5 | 0.252 | 0.190 | 63 | 63 | 110 | 99.04 | 103.6 | -4 |
| M12 | 9.349 | 0.756 | 0.761 | -5 | 0.252 | 0.190 | 63 | 63 | 110 | 99.04 | 103.6 | -4 |
| M5 | 18.7 | 0.760 | 0.755 | 5 | 0.247 | 0.190 | 58 | 58 | 98 | 196.9 | 207.2 | -5 |
| M6 | 18.7 | 0.754 | 0.755 | -1 | 0.687 | 0.183 | 504 | 197 | 355 | 211.6 | 207.2 | +2 |
| M7 | 18.7 | 1.018 | 1.085 | -67 | 0.629 | 0.124 | 505 | 505 | 563 | 230.3 | 231.1 | -0 |
| M8 | 18.7 | 1.023 | 1.085 | -62 | 0.189 | 0.126 | 63 | 371 | 306 | 222.7 | 231.1 | -4 |
| M9 | 18.7 | 0.980 | 1.033 | -53 | 0.351 | 0.134 | 217 | 217 | 136 | 209.3 | 216 | -3 |
| M10 | 18.7 | 0.980 | 1.033 | -53 | 0.351 | 0.134 | 217 | 217 | 136 | 209.3 | 216 | -3 |
| MB1 | 3.116 | 0.632 | 0.629 | 4 | 0.633 | 0.173 | 460 | 460 | 489 | 38.37 | 44.58 | -14 |
| MB2 | 3.116 | 0.554 | 0.572 | -18 | 0.597 | 0.094 | 503 | 503 | 596 | 50.62 | 89.17 | -43 |
| MB3 | 3.116 | 1.031 | 0.987 | 44 | 1.077 | 0.183 | 894 | 894 | 935 | 28.62 | 42.51 | -33 |
| MB4 | 3.116 | 1.032 | 0.987 | 44 | 1.034 | 0.183 | 851 | 851 | 841 | 28.61 | 42.51 | -33 |
| MB5 | 3.116 | 1.034 | 0.987 | 47 | 0.472 | 0.185 | 287 | 287 | 410 | 28.27 | 42.51 | -34 |
| MB6 | 3.116 | 1.173 | 1.153 | 19 | 1.238 | 0.733 | 505 | 505 | 465 | 8.025 | 9.033 | -11 |
| MB7 | 3.116 | 1.034 | 0.987 | 47 | 0.494 | 0.185 | 309 | 309 | 377 | 28.3 | 42.51 | -33 |
| MB8 | 3.116 | 1.156 | 1.187 | -30 | 1.216 | 0.717 | 499 | 499 | 465 | 8.221 | 8.612 | -5 |
| MB9 | 3.116 | 0.635 | 0.629 | 6 | 0.340 | 0.176 | 165 | 165 | 177 | 38.05 | 44.58 | -15 |
| MB10 | 3.116 | 1.352 | 1.394 | -42 | 1.370 | 0.451 | 919 | 919 | 854 | 12.5 | 11.52 | +8 |
| MP | 1000 | 0.540 | 0.576 | -36 | 0.310 | 0.087 | 223 | 66 | 51 | 1.197e+04 | 3.459e+04 | -65 |

At fast_cold (ff, 1.89 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 33.73 | 1.232 | 1.200 | 32 | 0.360 | 0.127 | 233 | 233 | 118 | 454.5 | 646.9 | -30 |
| M1a | 8.432 | 1.128 | 1.201 | -73 | 1.266 | 0.064 | 1201 | 1201 | 1307 | 172.1 | 159.2 | +8 |
| M1b | 8.432 | 1.129 | 1.201 | -72 | 0.803 | 0.065 | 738 | 738 | 836 | 172 | 159.2 | +8 |
| M2a | 8.432 | 1.128 | 1.201 | -73 | 1.266 | 0.064 | 1201 | 1201 | 1307 | 172.1 | 159.2 | +8 |
| M2b | 8.432 | 1.129 | 1.201 | -72 | 0.803 | 0.065 | 738 | 738 | 836 | 172 | 159.2 | +8 |
| M3a | 25.29 | 0.728 | 0.726 | 2 | 0.264 | 0.144 | 120 | 120 | 96 | 304.9 | 313.9 | -3 |
| M3b | 8.432 | 0.729 | 0.726 | 2 | 0.256 | 0.144 | 111 | 111 | 114 | 101.2 | 104.6 | -3 |
| M4a | 25.29 | 0.728 | 0.726 | 2 | 0.264 | 0.144 | 120 | 120 | 96 | 304.9 | 313.9 | -3 |
| M4b | 8.432 | 0.729 | 0.726 | 2 | 0.256 | 0.144 | 111 | 111 | 114 | 101.2 | 104.6 | -3 |
| M11 | 8.432 | 0.744 | 0.758 | -13 | 0.471 | 0.102 | 369 | 369 | 335 | 140.8 | 142.4 | -1 |
| M12 | 8.432 | 0.744 | 0.758 | -13 | 0.471 | 0.102 | 369 | 369 | 335 | 140.8 | 142.4 | -1 |
| M5 | 16.86 | 0.746 | 0.754 | -7 | 0.423 | 0.102 | 321 | 321 | 277 | 281.4 | 284.7 | -1 |
| M6 | 16.86 | 0.744 | 0.754 | -9 | 0.829 | 0.101 | 728 | 523 | 594 | 282.3 | 284.7 | -1 |
| M7 | 16.86 | 1.218 | 1.266 | -48 | 0.959 | 0.082 | 877 | 877 | 896 | 318.6 | 293 | +9 |
| M8 | 16.86 | 1.219 | 1.266 | -47 | 0.554 | 0.083 | 471 | 675 | 579 | 317.7 | 293 | +8 |
| M9 | 16.86 | 1.204 | 1.239 | -36 | 0.244 | 0.093 | 151 | 151 | 105 | 283.8 | 270.4 | +5 |
| M10 | 16.86 | 1.204 | 1.239 | -36 | 0.244 | 0.093 | 151 | 151 | 105 | 283.8 | 270.4 | +5 |
| MB1 | 2.811 | 0.679 | 0.678 | 1 | 0.680 | 0.088 | 592 | 592 | 586 | 51.43 | 60.91 | -16 |
| MB2 | 2.811 | 0.627 | 0.640 | -14 | 0.606 | 0.054 | 552 | 552 | 607 | 69.59 | 121.8 | -43 |
| MB3 | 2.811 | 1.229 | 1.200 | 30 | 1.210 | 0.125 | 1085 | 1085 | 1108 | 38.39 | 53.91 | -29 |
| MB4 | 2.811 | 1.229 | 1.200 | 30 | 1.231 | 0.125 | 1106 | 1106 | 1096 | 38.4 | 53.91 | -29 |
| MB5 | 2.811 | 1.230 | 1.200 | 30 | 0.880 | 0.126 | 754 | 754 | 777 | 38.28 | 53.91 | -29 |
| MB6 | 2.811 | 1.003 | 1.010 | -7 | 1.010 | 0.423 | 587 | 587 | 562 | 12.52 | 12.48 | +0 |
| MB7 | 2.811 | 1.230 | 1.200 | 30 | 0.890 | 0.126 | 764 | 764 | 755 | 38.29 | 53.91 | -29 |
| MB8 | 2.811 | 0.994 | 1.031 | -38 | 1.000 | 0.413 | 586 | 586 | 562 | 12.8 | 11.9 | +8 |
| MB9 | 2.811 | 0.681 | 0.678 | 3 | 0.427 | 0.089 | 338 | 338 | 304 | 51.32 | 60.91 | -16 |
| MB10 | 2.811 | 1.457 | 1.495 | -37 | 1.463 | 0.324 | 1139 | 1139 | 1109 | 16.14 | 14.48 | +11 |
| MP | 1000 | 0.797 | 0.758 | 40 | 0.490 | 0.056 | 434 | 315 | 278 | 1.939e+04 | 4.228e+04 | -54 |

## Pass device

MP is sized for 20 mA with 50 mV of saturation margin at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 947 at tt, 2151 at slow_hot, 517 at fast_cold | slow_hot | 5 x 500 |
| square law | 1097 at tt, 2473 at slow_hot, 578 at fast_cold | slow_hot | 5 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.707 | 0.703 | 1.093 | 331 | 627 |  |
| tt | 20 | 0.953 | 0.883 | 0.847 | 200 | 381 | 119 |
| slow_hot | 1 | 0.540 | 0.576 | 1.170 | 223 | 504 |  |
| slow_hot | 20 | 0.845 | 0.777 | 0.865 | 66 | 199 | -146 |
| fast_cold | 1 | 0.797 | 0.758 | 1.093 | 434 | 728 |  |
| fast_cold | 20 | 1.001 | 0.922 | 0.889 | 315 | 524 | 303 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.694 to 0.625 | -0.312 to 0.624 | -0.312 to 0.624 | -0.277 to 0.563 | 0.4000 | 712 | 224 |
| slow_hot | -0.407 to 0.646 | -0.173 to 0.645 | -0.173 to 0.645 | -0.125 to 0.574 | 0.4000 | 573 | 245 |
| fast_cold | -0.859 to 0.634 | -0.396 to 0.634 | -0.396 to 0.634 | -0.370 to 0.585 | 0.4000 | 796 | 234 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.466 to 1.418 | 0.454 to 1.408 | 0.319 to 1.592 | 1.093 | 0.847 |
| slow_hot | 0.666 to 1.233 | 0.578 to 1.239 | 0.457 to 1.450 | 1.170 | 0.865 |
| fast_cold | 0.365 to 1.564 | 0.374 to 1.547 | 0.245 to 1.714 | 1.093 | 0.889 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.397 to 0.770 | 0.650 | 253 | 120 | 0.589 to 0.805 | 0.685 |
| tt | vbp2 | 0.000 to 0.598 | 0.380 | 380 | 218 | 0.000 to 0.493 | 0.347 |
| tt | vbn1 | 0.902 to 1.392 | 1.067 | 165 | 325 | 0.918 to 1.381 | 1.089 |
| tt | vbn2 | 0.902 to 1.354 | 1.080 | 179 | 274 | 0.918 to 1.289 | 1.063 |
| slow_hot | vbp1 | 0.390 to 0.820 | 0.676 | 285 | 144 | 0.615 to 0.869 | 0.723 |
| slow_hot | vbp2 | 0.175 to 0.613 | 0.340 | 165 | 273 | 0.186 to 0.488 | 0.316 |
| slow_hot | vbn1 | 0.986 to 1.298 | 1.216 | 230 | 82 | 0.968 to 1.320 | 1.187 |
| slow_hot | vbn2 | 0.986 to 1.314 | 1.238 | 252 | 76 | 0.968 to 1.272 | 1.153 |
| fast_cold | vbp1 | 0.407 to 0.767 | 0.659 | 252 | 108 | 0.572 to 0.794 | 0.690 |
| fast_cold | vbp2 | 0.000 to 0.614 | 0.427 | 427 | 187 | 0.000 to 0.525 | 0.395 |
| fast_cold | vbn1 | 0.864 to 1.452 | 1.000 | 136 | 452 | 0.892 to 1.430 | 1.031 |
| fast_cold | vbn2 | 0.863 to 1.410 | 1.010 | 147 | 400 | 0.892 to 1.341 | 1.010 |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 14.87 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 2.831 | 2.831 | 33.97 | 22.01 |
| slow_hot | 3.116 | 3.111 | 37.40 | 25.29 |
| fast_cold | 2.811 | 2.795 | 33.73 | 18.71 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 17 uA on the gm/ID path (K = 3 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 419 | 51 | 1.111 |
| 3 | 558 | 68 | 1.250 |
| 4 | 698 | 85 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 13.8 | 910.6 | 13.8 | 41.1 | 56.1 | 56.7 | -1 |
| slow_hot | 16.7 | 939.7 | 16.7 | 41.8 | 63.5 | 63.6 | -0 |
| fast_cold | 10.8 | 864.5 | 10.8 | 38.5 | 49.1 | 52.5 | -6 |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 5.2 | 7.6 | 5.9 | 8.4 | 4.9 | 7.3 |
| M2a | 5.2 | 7.6 | 5.9 | 8.4 | 4.9 | 7.3 |
| M1b | 15.7 | 22.9 | 17.6 | 25.1 | 14.6 | 21.8 |
| M2b | 15.7 | 22.9 | 17.6 | 25.1 | 14.6 | 21.8 |
| M3a | 12.0 | 10.5 | 12.2 | 10.5 | 11.1 | 10.7 |
| M4a | 12.0 | 10.5 | 12.2 | 10.5 | 11.1 | 10.7 |
| M3b | 20.9 | 18.1 | 21.0 | 18.1 | 19.2 | 18.5 |
| M4b | 20.9 | 18.1 | 21.0 | 18.1 | 19.2 | 18.5 |
| M9 | 6.0 | 6.3 | 6.7 | 7.1 | 5.3 | 5.8 |
| M10 | 6.0 | 6.3 | 6.7 | 7.1 | 5.3 | 5.8 |
| divider | 36.9 | 33.0 | 45.6 | 40.8 | 30.0 | 26.9 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm at every corner. It is drawn from N equal units of res_xhigh_po_2p85 with n_in in Rin, and vref = Vout n_in / N. Of the whole-unit dividers with at most 10 units whose vref lies 50 mV inside the common-mode window of every corner, the one nearest the middle is taken among those that keep the predicted output noise within the noise row less its margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) | passed over for noise |
|---|---|---|---|---|---|---|
| gm/ID | -0.123 to 0.574 | 2/7 | 2.85 x 65.68 | 0.4000 | 0.203 | 1/6 (99.6 uV at slow_hot), 1/5 (85.6 uV at slow_hot), 2/10 (85.6 uV at slow_hot), 2/9 (78.4 uV at slow_hot), 1/4 (71.1 uV at slow_hot), 2/8 (71.1 uV at slow_hot) |
| square law | -0.075 to 0.513 | 3/9 | 2.85 x 51.07 | 0.4667 | 0.181 | 1/6 (116.9 uV at slow_hot), 1/5 (99.7 uV at slow_hot), 2/10 (99.7 uV at slow_hot), 2/9 (90.9 uV at slow_hot), 1/4 (82.0 uV at slow_hot), 2/8 (82.0 uV at slow_hot), 2/7 (72.9 uV at slow_hot), 3/10 (69.8 uV at slow_hot) |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.7 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 2 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_mim_m3_1 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 12 (12.41 pF) | 21.53 (5.24 kOhm) | 8.1 (2.14 kOhm) | 15.63 to 2.14 |
| square law | 14 (14.48 pF) | 6.57 (1.79 kOhm) | 8.86 (2.32 kOhm) | 15.63 to 2.32 |

The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.77 | 1.91 | 61.5 | 72.1 | -10.6 | 12.5 | 44.9 | 44.9 | 45.7 | -0.8 |
| tt | 5 | 2.26 | 1.87 | 89.2 | 83.3 | +5.9 | 9.5 | 44.8 | 44.8 | 45.3 | -0.4 |
| tt | 20 | 2.19 | 1.78 | 97.6 | 87.7 | +9.9 | 11.5 | 44.7 | 44.7 | 44.8 | -0.1 |
| slow_hot | 1 | 1.47 | 1.58 | 61.2 | 75.4 | -14.2 | 12.3 | 43.2 | 43.2 | 43.9 | -0.7 |
| slow_hot | 5 | 2.01 | 1.56 | 89.9 | 85.8 | +4.1 | 8.6 | 43.1 | 43.1 | 43.6 | -0.4 |
| slow_hot | 20 | 1.84 | 1.45 | 99.7 | 89.7 | +10.0 | 11.3 | 42.7 | 42.7 | 43.0 | -0.3 |
| fast_cold | 1 | 2.30 | 2.36 | 60.0 | 68.5 | -8.5 | 12.4 | 47.2 | 47.2 | 47.7 | -0.4 |
| fast_cold | 5 | 2.89 | 2.30 | 87.0 | 81.1 | +5.9 | 9.8 | 47.2 | 47.2 | 47.1 | +0.1 |
| fast_cold | 20 | 2.87 | 2.20 | 95.3 | 85.9 | +9.4 | 11.5 | 47.2 | 47.2 | 46.8 | +0.5 |

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 67.9 | 14.2 | 1.0 | 4.2 | 87.3 | 87.3 |
| slow_hot | 74.8 | 15.6 | 0.8 | 3.7 | 94.9 | 94.8 |
| fast_cold | 67.5 | 14.1 | 1.2 | 5.0 | 87.7 | 87.3 |

The area estimate is the drawn area of the devices (1989 um2), the capacitor (6120 um2) and the resistors (1373 um2), times a layout factor of 2.5 for wiring, spacing, guard rings and taps: 23704 um2 on the gm/ID path and 25238 um2 on the square-law path. The factor is the ratio of the first cut's measured cell area to the same sum for its sizes, so it is a calibration and not a prediction.

## Checks

The gm/ID path holds 166 inequalities at the three corners, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.021 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.72 dB | 42 | +0.72 |
| PSRR at 10 kHz | slow_hot 1 mA | 43.18 dB | 42 | +1.18 |
| PSRR at 10 kHz | tt 20 mA | 44.7 dB | 42 | +2.7 |
| output noise | slow_hot 20 mA | 63.54 uV | 68 | +4.46 |
| PSRR at 10 kHz | tt 1 mA | 44.88 dB | 42 | +2.88 |
| phase margin | fast_cold 1 mA | 60.03 deg | 55 | +5.03 |
| phase margin | slow_hot 1 mA | 61.2 deg | 55 | +6.2 |
| phase margin | tt 1 mA | 61.46 deg | 55 | +6.46 |
| PSRR at 10 kHz | fast_cold 20 mA | 47.21 dB | 42 | +5.21 |

The square-law path holds 166 inequalities by its own model, and every one is met.

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M11 | fast_cold | 0.625 |
| M7 | fast_cold | 1.121 |
| M7 | slow_hot | 0.856 |
| M7 | tt | 1.014 |
| M8 | fast_cold | 0.715 |
| M8 | tt | 0.609 |

## Predictions against the signoff run

The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured by signoff run signoff/ldo_sky130.toml on commit e5256ce, sizing 6a4dce38bea9, layout netlist with C extraction (`design/sky130/measured.csv`). The error is the prediction less the measured figure. The output deviation is predicted from the loop's DC gain alone, and the measured one is the largest deviation over the load bench's currents.

| corner | load (mA) | row | predicted | measured | error |
|---|---|---|---|---|---|
| tt | 1 | phase_margin | 61.46 | 57.53 | +3.93 deg |
| tt | 1 | psrr | 44.88 | 44.56 | +0.31 dB |
| tt | 5 | phase_margin | 89.23 | 81.18 | +8.05 deg |
| tt | 20 | phase_margin | 97.57 | 87.94 | +9.62 deg |
| tt | 20 | psrr | 44.70 | 44.44 | +0.26 dB |
| tt | 20 | noise | 56.09 | 56.91 | -1.4 % |
| tt | 1 | quiescent | 87.31 | 84.56 | +3.3 % |
| tt | all | accuracy | -0.0018 | -0.0262 | +0.0245 % |
| slow_hot | 1 | phase_margin | 61.20 | 58.62 | +2.57 deg |
| slow_hot | 1 | psrr | 43.18 | 43.06 | +0.12 dB |
| slow_hot | 5 | phase_margin | 89.85 | 83.59 | +6.27 deg |
| slow_hot | 20 | phase_margin | 99.74 | 91.73 | +8.01 deg |
| slow_hot | 20 | psrr | 42.72 | 42.60 | +0.12 dB |
| slow_hot | 20 | noise | 63.54 | 66.48 | -4.4 % |
| slow_hot | 1 | quiescent | 94.89 | 92.91 | +2.1 % |
| slow_hot | all | accuracy | -0.0042 | -0.0254 | +0.0212 % |
| fast_cold | 1 | phase_margin | 60.03 | 53.30 | +6.73 deg |
| fast_cold | 1 | psrr | 47.23 | 46.88 | +0.35 dB |
| fast_cold | 5 | phase_margin | 87.01 | 76.00 | +11.00 deg |
| fast_cold | 20 | phase_margin | 95.29 | 82.57 | +12.72 deg |
| fast_cold | 20 | psrr | 47.21 | 46.89 | +0.32 dB |
| fast_cold | 20 | noise | 49.13 | 47.70 | +3.0 % |
| fast_cold | 1 | quiescent | 87.74 | 84.90 | +3.3 % |
| fast_cold | all | accuracy | -0.0024 | -0.0260 | +0.0236 % |

Cell area: 23704 um2 estimated, 22771 um2 measured.

Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), 5 predictions miss:

- accuracy at tt, every load: -0.0018 predicted, -0.0262 measured
- accuracy at slow_hot, every load: -0.0042 predicted, -0.0254 measured
- phase_margin at fast_cold and 5 mA: 87.01 predicted, 76 measured
- phase_margin at fast_cold and 20 mA: 95.29 predicted, 82.57 measured
- accuracy at fast_cold, every load: -0.0024 predicted, -0.026 measured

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

