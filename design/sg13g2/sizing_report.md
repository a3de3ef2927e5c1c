<!-- written by godwit size --kit sg13g2 -->
# Sizing of rfc_ldo on SG13G2

`godwit size --kit sg13g2` sizes every device of `rfc_ldo` twice from the fixed choices in `specs/sg13g2.toml` and the free choices in `design/sg13g2/choices.toml`, and holds both results to the corners and limits of `signoff/ldo_sg13g2.limits.toml`. The gm/ID path writes `design/sg13g2/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sg13g2/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive.

Both paths read `char/sg13g2/summary.csv` and `char/sg13g2/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

The square-law path found no sizing: MB6: no leg of L 0.5 um and W of at least 0.15 um puts vbn2 inside 0.539 to 1.043 V at tt. Its columns are empty.

## Devices

The OTA branch current Ib is 25.7 uA with K = 2, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The SG13G2 regulator has no hand sizing, so no first-cut column is given.

| device | type | gm/ID path | square-law path | ID at tt (uA) |
|---|---|---|---|---|
| M0 | pfet | 68.16 / 1 / 12 | none | 51.4 |
| M1a | pfet | 59.35 / 0.7 / 5 | none | 12.8 |
| M1b | pfet | 59.35 / 0.7 / 5 | none | 12.8 |
| M2a | pfet | 59.35 / 0.7 / 5 | none | 12.8 |
| M2b | pfet | 59.35 / 0.7 / 5 | none | 12.8 |
| M3a | nfet | 2.94 / 0.7 / 2 | none | 25.7 |
| M3b | nfet | 1.47 / 0.7 / 1 | none | 12.8 |
| M4a | nfet | 2.94 / 0.7 / 2 | none | 25.7 |
| M4b | nfet | 1.47 / 0.7 / 1 | none | 12.8 |
| M11 | nfet | 116.8 / 4 / 10 | none | 12.8 |
| M12 | nfet | 116.8 / 4 / 10 | none | 12.8 |
| M5 | nfet | 25.68 / 1 / 3 | none | 12.8 |
| M6 | nfet | 25.68 / 1 / 3 | none | 12.8 |
| M7 | pfet | 108.5 / 1 / 10 | none | 12.8 |
| M8 | pfet | 108.5 / 1 / 10 | none | 12.8 |
| M9 | pfet | 73.64 / 1 / 7 | none | 12.8 |
| M10 | pfet | 73.64 / 1 / 7 | none | 12.8 |
| MB1 | nfet | 3.29 / 2 / 1 | none | 4.28 |
| MB2 | nfet | 13.16 / 2 / 4 | none | 4.28 |
| MB3 | pfet | 5.68 / 1 / 1 | none | 4.28 |
| MB4 | pfet | 5.68 / 1 / 1 | none | 4.28 |
| MB5 | pfet | 5.68 / 1 / 1 | none | 4.28 |
| MB6 | nfet | 0.17 / 0.5 / 1 | none | 4.28 |
| MB7 | pfet | 5.68 / 1 / 1 | none | 4.28 |
| MB8 | nfet | 0.36 / 0.5 / 1 | none | 4.28 |
| MB9 | nfet | 3.29 / 2 / 1 | none | 4.28 |
| MB10 | pfet | 2.74 / 0.7 / 1 | none | 4.28 |
| MS1 | pfet | 0.15 / 8 / 1 | none | 0.505 |
| MS2 | nfet | 10 / 0.5 / 1 | none | off |
| MS3 | nfet | 1 / 1 / 1 | none | off |
| MP | pfet | 4000 / 0.16 / 400 | none | 1e+03 |

At tt (tt, 1.2 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 51.39 | 0.476 |  |  | 0.304 | 0.159 | 145 | 145 |  | 638.6 |  |  |
| M1a | 12.85 | 0.381 |  |  | 0.627 | 0.119 | 507 | 507 |  | 273.9 |  |  |
| M1b | 12.85 | 0.382 |  |  | 0.475 | 0.120 | 355 | 355 |  | 272.1 |  |  |
| M2a | 12.85 | 0.381 |  |  | 0.627 | 0.119 | 507 | 507 |  | 273.9 |  |  |
| M2b | 12.85 | 0.382 |  |  | 0.475 | 0.120 | 355 | 355 |  | 272.1 |  |  |
| M3a | 25.7 | 0.433 |  |  | 0.269 | 0.201 | 68 | 68 |  | 235.1 |  |  |
| M3b | 12.85 | 0.438 |  |  | 0.221 | 0.204 | 17 | 17 |  | 112.7 |  |  |
| M4a | 25.7 | 0.433 |  |  | 0.269 | 0.201 | 68 | 68 |  | 235.1 |  |  |
| M4b | 12.85 | 0.438 |  |  | 0.221 | 0.204 | 17 | 17 |  | 112.7 |  |  |
| M11 | 12.85 | 0.226 |  |  | 0.200 | 0.119 | 81 | 81 |  | 295 |  |  |
| M12 | 12.85 | 0.226 |  |  | 0.200 | 0.119 | 81 | 81 |  | 295 |  |  |
| M5 | 12.85 | 0.262 |  |  | 0.547 | 0.118 | 428 | 428 |  | 284.1 |  |  |
| M6 | 12.85 | 0.261 |  |  | 0.560 | 0.118 | 442 | 268 |  | 284.3 |  |  |
| M7 | 12.85 | 0.389 |  |  | 0.259 | 0.116 | 143 | 143 |  | 286.8 |  |  |
| M8 | 12.85 | 0.389 |  |  | 0.246 | 0.116 | 130 | 302 |  | 286.4 |  |  |
| M9 | 12.85 | 0.390 |  |  | 0.125 | 0.123 | 2 | 2 |  | 243.2 |  |  |
| M10 | 12.85 | 0.390 |  |  | 0.125 | 0.123 | 2 | 2 |  | 243.2 |  |  |
| MB1 | 4.283 | 0.314 |  |  | 0.308 | 0.156 | 152 | 152 |  | 57.42 |  |  |
| MB2 | 4.283 | 0.230 |  |  | 0.651 | 0.121 | 531 | 531 |  | 89.57 |  |  |
| MB3 | 4.283 | 0.472 |  |  | 0.892 | 0.157 | 735 | 735 |  | 54.25 |  |  |
| MB4 | 4.283 | 0.474 |  |  | 0.474 | 0.158 | 316 | 316 |  | 53.7 |  |  |
| MB5 | 4.283 | 0.473 |  |  | 0.667 | 0.158 | 510 | 510 |  | 54 |  |  |
| MB6 | 4.283 | 0.531 |  |  | 0.533 | 0.277 | 256 | 256 |  | 29.23 |  |  |
| MB7 | 4.283 | 0.473 |  |  | 0.761 | 0.157 | 604 | 604 |  | 54.11 |  |  |
| MB8 | 4.283 | 0.442 |  |  | 0.439 | 0.196 | 243 | 243 |  | 40.25 |  |  |
| MB9 | 4.283 | 0.303 |  |  | 0.688 | 0.151 | 537 | 537 |  | 57.64 |  |  |
| MB10 | 4.283 | 0.512 |  |  | 0.512 | 0.177 | 336 | 336 |  | 46.01 |  |  |
| MP | 1000 | 0.371 |  |  | 0.300 | 0.123 | 177 | 120 |  | 2.467e+04 |  |  |

At slow_hot (ss, 1.14 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 66.84 | 0.507 |  |  | 0.252 | 0.212 | 40 | 40 |  | 591.5 |  |  |
| M1a | 16.71 | 0.374 |  |  | 0.507 | 0.157 | 350 | 350 |  | 262.4 |  |  |
| M1b | 16.71 | 0.374 |  |  | 0.398 | 0.157 | 241 | 241 |  | 261.1 |  |  |
| M2a | 16.71 | 0.374 |  |  | 0.507 | 0.157 | 350 | 350 |  | 262.4 |  |  |
| M2b | 16.71 | 0.374 |  |  | 0.398 | 0.157 | 241 | 241 |  | 261.1 |  |  |
| M3a | 33.42 | 0.496 |  |  | 0.381 | 0.290 | 92 | 92 |  | 209 |  |  |
| M3b | 16.71 | 0.501 |  |  | 0.300 | 0.295 | 5 | 5 |  | 102.6 |  |  |
| M4a | 33.42 | 0.496 |  |  | 0.381 | 0.290 | 92 | 92 |  | 209 |  |  |
| M4b | 16.71 | 0.501 |  |  | 0.300 | 0.295 | 5 | 5 |  | 102.6 |  |  |
| M11 | 16.71 | 0.217 |  |  | 0.190 | 0.160 | 30 | 30 |  | 267.3 |  |  |
| M12 | 16.71 | 0.217 |  |  | 0.190 | 0.160 | 30 | 30 |  | 267.3 |  |  |
| M5 | 16.71 | 0.271 |  |  | 0.380 | 0.159 | 221 | 221 |  | 258.1 |  |  |
| M6 | 16.71 | 0.269 |  |  | 0.415 | 0.159 | 257 | 42 |  | 257.9 |  |  |
| M7 | 16.71 | 0.388 |  |  | 0.215 | 0.153 | 62 | 62 |  | 274.9 |  |  |
| M8 | 16.71 | 0.388 |  |  | 0.180 | 0.154 | 27 | 238 |  | 273.6 |  |  |
| M9 | 16.71 | 0.382 |  |  | 0.163 | 0.160 | 3 | 3 |  | 245 |  |  |
| M10 | 16.71 | 0.382 |  |  | 0.163 | 0.160 | 3 | 3 |  | 245 |  |  |
| MB1 | 5.57 | 0.340 |  |  | 0.335 | 0.218 | 116 | 116 |  | 50.03 |  |  |
| MB2 | 5.57 | 0.225 |  |  | 0.531 | 0.163 | 367 | 367 |  | 79.77 |  |  |
| MB3 | 5.57 | 0.499 |  |  | 0.805 | 0.208 | 597 | 597 |  | 52.27 |  |  |
| MB4 | 5.57 | 0.501 |  |  | 0.501 | 0.209 | 291 | 291 |  | 51.92 |  |  |
| MB5 | 5.57 | 0.501 |  |  | 0.493 | 0.209 | 284 | 284 |  | 51.91 |  |  |
| MB6 | 5.57 | 0.639 |  |  | 0.647 | 0.410 | 237 | 237 |  | 25.48 |  |  |
| MB7 | 5.57 | 0.500 |  |  | 0.633 | 0.209 | 425 | 425 |  | 52.11 |  |  |
| MB8 | 5.57 | 0.506 |  |  | 0.507 | 0.277 | 229 | 229 |  | 35.68 |  |  |
| MB9 | 5.57 | 0.332 |  |  | 0.591 | 0.214 | 377 | 377 |  | 50.16 |  |  |
| MB10 | 5.57 | 0.548 |  |  | 0.549 | 0.233 | 316 | 316 |  | 44.66 |  |  |
| MP | 1000 | 0.343 |  |  | 0.240 | 0.151 | 89 | 24 |  | 1.972e+04 |  |  |

At fast_cold (ff, 1.26 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 43.47 | 0.436 |  |  | 0.382 | 0.127 | 256 | 256 |  | 681.5 |  |  |
| M1a | 10.87 | 0.363 |  |  | 0.666 | 0.095 | 571 | 571 |  | 296 |  |  |
| M1b | 10.87 | 0.363 |  |  | 0.503 | 0.095 | 408 | 408 |  | 293.5 |  |  |
| M2a | 10.87 | 0.363 |  |  | 0.666 | 0.095 | 571 | 571 |  | 296 |  |  |
| M2b | 10.87 | 0.363 |  |  | 0.503 | 0.095 | 408 | 408 |  | 293.5 |  |  |
| M3a | 21.73 | 0.388 |  |  | 0.212 | 0.159 | 53 | 53 |  | 262.5 |  |  |
| M3b | 10.87 | 0.390 |  |  | 0.176 | 0.160 | 16 | 16 |  | 129.8 |  |  |
| M4a | 21.73 | 0.388 |  |  | 0.212 | 0.159 | 53 | 53 |  | 262.5 |  |  |
| M4b | 10.87 | 0.390 |  |  | 0.176 | 0.160 | 16 | 16 |  | 129.8 |  |  |
| M11 | 10.87 | 0.224 |  |  | 0.200 | 0.093 | 106 | 106 |  | 327.7 |  |  |
| M12 | 10.87 | 0.224 |  |  | 0.200 | 0.093 | 106 | 106 |  | 327.7 |  |  |
| M5 | 10.87 | 0.249 |  |  | 0.685 | 0.093 | 592 | 592 |  | 319.7 |  |  |
| M6 | 10.87 | 0.249 |  |  | 0.683 | 0.093 | 590 | 442 |  | 319.7 |  |  |
| M7 | 10.87 | 0.367 |  |  | 0.262 | 0.091 | 171 | 171 |  | 309.7 |  |  |
| M8 | 10.87 | 0.367 |  |  | 0.263 | 0.091 | 172 | 320 |  | 309.8 |  |  |
| M9 | 10.87 | 0.370 |  |  | 0.101 | 0.097 | 4 | 4 |  | 255.8 |  |  |
| M10 | 10.87 | 0.370 |  |  | 0.101 | 0.097 | 4 | 4 |  | 255.8 |  |  |
| MB1 | 3.622 | 0.291 |  |  | 0.285 | 0.121 | 164 | 164 |  | 64.91 |  |  |
| MB2 | 3.622 | 0.224 |  |  | 0.769 | 0.094 | 675 | 675 |  | 101.8 |  |  |
| MB3 | 3.622 | 0.433 |  |  | 0.975 | 0.125 | 850 | 850 |  | 57.77 |  |  |
| MB4 | 3.622 | 0.436 |  |  | 0.435 | 0.126 | 309 | 309 |  | 56.97 |  |  |
| MB5 | 3.622 | 0.433 |  |  | 0.795 | 0.125 | 670 | 670 |  | 57.58 |  |  |
| MB6 | 3.622 | 0.466 |  |  | 0.465 | 0.216 | 249 | 249 |  | 32.44 |  |  |
| MB7 | 3.622 | 0.433 |  |  | 0.867 | 0.125 | 742 | 742 |  | 57.67 |  |  |
| MB8 | 3.622 | 0.397 |  |  | 0.393 | 0.156 | 237 | 237 |  | 44.12 |  |  |
| MB9 | 3.622 | 0.279 |  |  | 0.793 | 0.115 | 678 | 678 |  | 65.88 |  |  |
| MB10 | 3.622 | 0.467 |  |  | 0.467 | 0.141 | 326 | 326 |  | 48.46 |  |  |
| MP | 1000 | 0.365 |  |  | 0.360 | 0.104 | 256 | 204 |  | 2.936e+04 |  |  |

## Pass device

MP is sized for 20 mA with the saturation margin of each corner (50 mV at tt, 20 mV at slow_hot, 20 mV at fast_cold) at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 1428 at tt, 3745 at slow_hot, 638 at fast_cold | slow_hot | 8 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.371 |  | 0.829 | 177 | 442 |  |
| tt | 20 | 0.543 |  | 0.657 | 120 | 269 | 100 |
| slow_hot | 1 | 0.343 |  | 0.797 | 89 | 257 |  |
| slow_hot | 20 | 0.554 |  | 0.586 | 24 | 46 | -174 |
| fast_cold | 1 | 0.365 |  | 0.895 | 256 | 590 |  |
| fast_cold | 20 | 0.513 |  | 0.747 | 204 | 442 | 296 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.089 to 0.660 | 0.063 to 0.659 | 0.063 to 0.659 |  | 0.5143 | 451 | 145 |
| slow_hot | 0.038 to 0.554 | 0.147 to 0.553 | 0.147 to 0.553 |  | 0.5143 | 367 | 39 |
| fast_cold | -0.130 to 0.771 | 0.033 to 0.770 | 0.033 to 0.770 |  | 0.5143 | 481 | 256 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.388 to 0.959 |  | 0.320 to 0.961 | 0.829 | 0.657 |
| slow_hot | 0.540 to 0.823 |  | 0.448 to 0.826 | 0.797 | 0.586 |
| fast_cold | 0.305 to 1.067 |  | 0.252 to 1.071 | 0.895 | 0.747 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.542 to 0.846 | 0.726 | 183 | 120 |  |  |
| tt | vbp2 | 0.535 to 0.690 | 0.688 | 152 | 2 |  |  |
| tt | vbn1 | 0.421 to 0.532 | 0.439 | 19 | 93 |  |  |
| tt | vbn2 | 0.457 to 0.994 | 0.533 | 76 | 461 |  |  |
| slow_hot | vbp1 | 0.548 to 0.800 | 0.639 | 91 | 161 |  |  |
| slow_hot | vbp2 | 0.559 to 0.595 | 0.591 | 32 | 4 |  |  |
| slow_hot | vbn1 | 0.501 to 0.543 | 0.507 | 6 | 37 |  |  |
| slow_hot | vbn2 | 0.545 to 0.893 | 0.647 | 102 | 246 |  |  |
| fast_cold | vbp1 | 0.541 to 0.923 | 0.825 | 284 | 98 |  |  |
| fast_cold | vbp2 | 0.595 to 0.798 | 0.793 | 198 | 5 |  |  |
| fast_cold | vbn1 | 0.376 to 0.512 | 0.393 | 17 | 119 |  |  |
| fast_cold | vbn2 | 0.406 to 1.093 | 0.465 | 59 | 628 |  |  |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (rppd_w1, 67.29 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 4.283 |  | 51.39 | 17.36 |
| slow_hot | 5.570 |  | 66.84 | 19.47 |
| fast_cold | 3.622 |  | 43.47 | 15.48 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 25.7 uA on the gm/ID path (K = 2 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 822 | 77 | 1.111 |
| 3 | 1096 | 103 | 1.250 |
| 4 | 1370 | 128 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 8.7 | 2715.5 | 8.7 | 85.9 | 48.6 |  |  |
| slow_hot | 10.1 | 3138.5 | 10.1 | 99.2 | 56.1 |  |  |
| fast_cold | 7.4 | 2373.8 | 7.4 | 75.1 | 42.2 |  |  |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 7.3 |  | 8.6 |  | 6.3 |  |
| M2a | 7.3 |  | 8.6 |  | 6.3 |  |
| M1b | 14.5 |  | 17.1 |  | 12.4 |  |
| M2b | 14.5 |  | 17.1 |  | 12.4 |  |
| M3a | 16.4 |  | 18.5 |  | 14.1 |  |
| M4a | 16.4 |  | 18.5 |  | 14.1 |  |
| M3b | 22.2 |  | 25.7 |  | 19.8 |  |
| M4b | 22.2 |  | 25.7 |  | 19.8 |  |
| M9 | 5.0 |  | 6.1 |  | 4.1 |  |
| M10 | 5.0 |  | 6.1 |  | 4.1 |  |
| divider | 16.0 |  | 18.4 |  | 13.2 |  |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 18 kOhm, raised 10 times to 180 kOhm at every corner. It is drawn from N equal units of rhigh_w2 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is sqrt((smm_rsh / 100)^2 / (W L) + smm_w^2 / (W^2 L) + smm_l^2 / (W L^2)) with W and L in um, from the parameters smm_rsh, smm_w and smm_l of the kit's model rmod_rhigh, which vary the sheet resistance, the width and the length independently.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | 0.167 to 0.533 | 4/7 | 2 x 41.45 | 0.5143 | 0.182 |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 206.1 | 4.37 |
| slow_hot | 204.6 | 4.40 |
| fast_cold | 180.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 2.431 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_cmim 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 40 (30.75 pF) | 4.86 (1.32 kOhm) | 1.52 (0.46 kOhm) | 0.32 to 0.67 |

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.13 |  | 65.9 |  |  | 17.0 | 46.8 | 46.5 |  |  |
| tt | 5 | 2.44 |  | 88.9 |  |  | 15.0 | 46.7 | 46.3 |  |  |
| tt | 20 | 2.38 |  | 95.5 |  |  | 16.8 | 46.5 | 46.0 |  |  |
| slow_hot | 1 | 1.86 |  | 68.8 |  |  | 18.3 | 45.6 | 45.2 |  |  |
| slow_hot | 5 | 2.16 |  | 93.4 |  |  | 14.9 | 45.4 | 44.9 |  |  |
| slow_hot | 20 | 2.01 |  | 100.1 |  |  | 16.6 | 44.8 | 43.9 |  |  |
| fast_cold | 1 | 2.49 |  | 62.5 |  |  | 16.1 | 48.3 | 48.1 |  |  |
| fast_cold | 5 | 2.83 |  | 85.1 |  |  | 14.8 | 48.2 | 48.0 |  |  |
| fast_cold | 20 | 2.79 |  | 91.8 |  |  | 17.0 | 48.1 | 47.8 |  |  |

## Corner crossings

The sizing also holds its loop checks at the crossings of `specs/sg13g2.toml`: the phase margin and PSRR at the loads of their rows with the same margins, and the damping pole. The loop model assumes saturation, so every device must have VDS - VDSsat >= 0 there, at the lightest load, and MP, M6 and M8, whose VDS moves with the load, at the heaviest as well. The supply and temperature of each crossing are read from the range of the locked corners. The tables depend on the process and the temperature alone, so a crossing at those of a locked corner reads that corner's tables, and the passives are measured at each crossing.

| crossing | process | vdd (V) | temp (C) | res | cap | tables |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.14 | 125 | bcs | bcs | ff_hot_low |
| ss_cold | ss | 1.14 | -40 | wcs | wcs | ss_cold |
| sf_hot | sf | 1.14 | 125 | bcs | bcs | sf_hot |
| sf_cold | sf | 1.26 | -40 | wcs | wcs | sf_cold |
| fs_hot | fs | 1.14 | 125 | bcs | bcs | fs_hot |
| fs_cold | fs | 1.26 | -40 | wcs | wcs | fs_cold |
| slow_hot_low | ss | 1.14 | 125 | bcs | bcs | slow_hot |
| fast_cold_high | ff | 1.26 | -40 | wcs | wcs | fast_cold |

| crossing | load (mA) | crossover (MHz) | PM (deg) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | least saturation margin |
|---|---|---|---|---|---|---|
| ff_hot_low | 1 | 2.32 | 57.0 | 48.2 | 47.1 | M8 at 1 mA, -125 mV |
| ff_hot_low | 5 | 3.11 | 85.5 | 48.7 | 47.9 |  |
| ff_hot_low | 20 | 2.97 | 96.2 | 48.2 | 47.3 |  |
| ss_cold | 1 | 1.84 | 74.5 | 45.0 | 44.8 | M9 at 1 mA, -1 mV |
| ss_cold | 5 | 1.91 | 90.7 | 44.8 | 44.6 |  |
| ss_cold | 20 | 1.82 | 94.8 | 44.4 | 44.2 |  |
| sf_hot | 1 | 2.39 | 57.0 | 48.8 | 47.8 | M8 at 1 mA, -96 mV |
| sf_hot | 5 | 3.19 | 85.9 | 48.9 | 48.0 |  |
| sf_hot | 20 | 3.03 | 96.8 | 48.4 | 47.0 |  |
| sf_cold | 1 | 1.82 | 71.7 | 45.0 | 44.9 | M9 at 1 mA, -2 mV |
| sf_cold | 5 | 1.92 | 88.8 | 44.9 | 44.8 |  |
| sf_cold | 20 | 1.89 | 93.2 | 44.7 | 44.6 |  |
| fs_hot | 1 | 2.41 | 58.3 | 48.9 | 48.1 | M3b at 1 mA, -31 mV |
| fs_hot | 5 | 3.15 | 87.3 | 48.8 | 47.8 |  |
| fs_hot | 20 | 2.98 | 97.7 | 48.2 | 46.3 |  |
| fs_cold | 1 | 1.83 | 73.9 | 45.0 | 44.8 | M9 at 1 mA, -1 mV |
| fs_cold | 5 | 1.92 | 90.2 | 44.8 | 44.7 |  |
| fs_cold | 20 | 1.89 | 94.3 | 44.7 | 44.5 |  |
| slow_hot_low | 1 | 2.47 | 58.8 | 49.1 | 48.3 | M3b at 1 mA, -18 mV |
| slow_hot_low | 5 | 3.23 | 87.8 | 48.9 | 47.8 |  |
| slow_hot_low | 20 | 3.05 | 98.3 | 48.3 | 45.7 |  |
| fast_cold_high | 1 | 1.77 | 71.1 | 44.8 | 44.7 | M9 at 1 mA, -2 mV |
| fast_cold_high | 5 | 1.87 | 88.2 | 44.7 | 44.6 |  |
| fast_cold_high | 20 | 1.84 | 92.5 | 44.6 | 44.5 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 57.0 deg | sf_hot (crossing) |
| phase_margin | 5 | 85.1 deg | fast_cold (corner) |
| phase_margin | 20 | 91.8 deg | fast_cold (corner) |
| psrr | 1 | 44.7 dB | fast_cold_high (crossing) |
| psrr | 20 | 43.9 dB | slow_hot (corner) |

No signoff run of the crossings is recorded for this sizing (`design/sg13g2/crossings_measured.csv`).

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 77.1 | 21.4 | 0.5 | 4.4 | 103.4 |  |
| slow_hot | 100.3 | 27.8 | 0.3 | 4.4 | 132.8 |  |
| fast_cold | 65.2 | 18.1 | 0.7 | 5.0 | 89.0 |  |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (20400 um2 bare, factor 1.36) holds MP (640 um2, factor 5.09) and the resistors (654 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (1662 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 49994 um2 on the gm/ID path and none um2 on the square-law path.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and this sizing misses 46 of them. It is written with every miss, least relative margin first:

| check | where | value | limit | margin |
|---|---|---|---|---|
| saturation M9 | tt 1 mA | 0.002063 V | 0.05 | -0.0479 |
| saturation M10 | tt 1 mA | 0.002063 V | 0.05 | -0.0479 |
| vbp2 window, upper edge | tt | 0.002424 V | 0.05 | -0.0476 |
| saturation M9 | slow_hot 1 mA | 0.00327 V | 0.02 | -0.0167 |
| saturation M10 | slow_hot 1 mA | 0.00327 V | 0.02 | -0.0167 |
| vbp2 window, upper edge | slow_hot | 0.003905 V | 0.02 | -0.0161 |
| saturation M9 | fast_cold 1 mA | 0.004054 V | 0.02 | -0.0159 |
| saturation M10 | fast_cold 1 mA | 0.004054 V | 0.02 | -0.0159 |
| vbp2 window, upper edge | fast_cold | 0.004719 V | 0.02 | -0.0153 |
| saturation M3b | slow_hot 1 mA | 0.005226 V | 0.02 | -0.0148 |
| saturation M4b | slow_hot 1 mA | 0.005226 V | 0.02 | -0.0148 |
| vbn1 window, lower edge | slow_hot | 0.005901 V | 0.02 | -0.0141 |
| saturation M3b | tt 1 mA | 0.01662 V | 0.05 | -0.0334 |
| saturation M4b | tt 1 mA | 0.01662 V | 0.05 | -0.0334 |
| vbn1 window, lower edge | tt | 0.01852 V | 0.05 | -0.0315 |
| saturation M3b | fast_cold 1 mA | 0.01572 V | 0.02 | -0.00428 |
| saturation M4b | fast_cold 1 mA | 0.01572 V | 0.02 | -0.00428 |
| vbn1 window, lower edge | fast_cold | 0.01741 V | 0.02 | -0.00259 |
| saturation M8 | ff_hot_low 1 mA | -0.1253 V | 0 | -0.125 |
| saturation M8 | sf_hot 1 mA | -0.0963 V | 0 | -0.0963 |
| saturation M7 | ff_hot_low 1 mA | -0.03635 V | 0 | -0.0364 |
| saturation M3b | ff_hot_low 1 mA | -0.03558 V | 0 | -0.0356 |
| saturation M4b | ff_hot_low 1 mA | -0.03558 V | 0 | -0.0356 |
| saturation M3b | fs_hot 1 mA | -0.03056 V | 0 | -0.0306 |
| saturation M4b | fs_hot 1 mA | -0.03056 V | 0 | -0.0306 |
| saturation M8 | fs_hot 1 mA | -0.02796 V | 0 | -0.028 |
| saturation M11 | ff_hot_low 1 mA | -0.02439 V | 0 | -0.0244 |
| saturation M12 | ff_hot_low 1 mA | -0.02439 V | 0 | -0.0244 |
| saturation M3b | sf_hot 1 mA | -0.02254 V | 0 | -0.0225 |
| saturation M4b | sf_hot 1 mA | -0.02254 V | 0 | -0.0225 |
| saturation M3b | slow_hot_low 1 mA | -0.01826 V | 0 | -0.0183 |
| saturation M4b | slow_hot_low 1 mA | -0.01826 V | 0 | -0.0183 |
| saturation M6 | slow_hot_low 20 mA | -0.01375 V | 0 | -0.0138 |
| saturation M7 | sf_hot 1 mA | -0.01118 V | 0 | -0.0112 |
| saturation M11 | fs_hot 1 mA | -0.00624 V | 0 | -0.00624 |
| saturation M12 | fs_hot 1 mA | -0.00624 V | 0 | -0.00624 |
| saturation M9 | fast_cold_high 1 mA | -0.002312 V | 0 | -0.00231 |
| saturation M10 | fast_cold_high 1 mA | -0.002312 V | 0 | -0.00231 |
| output noise | slow_hot 20 mA | 56.1 uV | 56 | -0.101 |
| saturation M9 | sf_cold 1 mA | -0.001702 V | 0 | -0.0017 |
| saturation M10 | sf_cold 1 mA | -0.001702 V | 0 | -0.0017 |
| saturation M0 | slow_hot_low 1 mA | -0.001497 V | 0 | -0.0015 |
| saturation M9 | fs_cold 1 mA | -0.001351 V | 0 | -0.00135 |
| saturation M10 | fs_cold 1 mA | -0.001351 V | 0 | -0.00135 |
| saturation M9 | ss_cold 1 mA | -0.0009171 V | 0 | -0.000917 |
| saturation M10 | ss_cold 1 mA | -0.0009171 V | 0 | -0.000917 |

The ten met checks with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 180 kOhm | 180 | +0.00026 |
| area | all | 4.999e+04 um2 | 5e+04 | +5.54 |
| saturation M8 | slow_hot_low 1 mA | 0.002414 V | 0 | +0.00241 |
| saturation M9 | ff_hot_low 1 mA | 0.01008 V | 0 | +0.0101 |
| saturation M10 | ff_hot_low 1 mA | 0.01008 V | 0 | +0.0101 |
| saturation M9 | sf_hot 1 mA | 0.01199 V | 0 | +0.012 |
| saturation M10 | sf_hot 1 mA | 0.01199 V | 0 | +0.012 |
| saturation M9 | fs_hot 1 mA | 0.01306 V | 0 | +0.0131 |
| saturation M10 | fs_hot 1 mA | 0.01306 V | 0 | +0.0131 |
| saturation M9 | slow_hot_low 1 mA | 0.01484 V | 0 | +0.0148 |

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | slow_hot_low (crossing) | 1 | -1.5 | godwit:miss:thin_saturation_sg13g2_M0 |
| M0 | fs_hot (crossing) | 1 | 29.2 | godwit:miss:thin_saturation_sg13g2_M0 |
| M0 | slow_hot (corner) | 1 | 39.7 | godwit:miss:thin_saturation_sg13g2_M0 |
| M10 | fast_cold_high (crossing) | 1 | -2.3 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | sf_cold (crossing) | 1 | -1.7 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fs_cold (crossing) | 1 | -1.4 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | ss_cold (crossing) | 1 | -0.9 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | tt (corner) | 1 | 2.1 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | slow_hot (corner) | 1 | 3.3 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fast_cold (corner) | 1 | 4.1 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | ff_hot_low (crossing) | 1 | 10.1 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | sf_hot (crossing) | 1 | 12.0 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fs_hot (crossing) | 1 | 13.1 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | slow_hot_low (crossing) | 1 | 14.8 | godwit:miss:thin_saturation_sg13g2_M10 |
| M11 | ff_hot_low (crossing) | 1 | -24.4 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | fs_hot (crossing) | 1 | -6.2 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | sf_hot (crossing) | 1 | 29.4 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | slow_hot (corner) | 1 | 30.3 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | slow_hot_low (crossing) | 1 | 47.6 | godwit:miss:thin_saturation_sg13g2_M11 |
| M12 | ff_hot_low (crossing) | 1 | -24.4 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | fs_hot (crossing) | 1 | -6.2 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | sf_hot (crossing) | 1 | 29.4 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | slow_hot (corner) | 1 | 30.3 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | slow_hot_low (crossing) | 1 | 47.6 | godwit:miss:thin_saturation_sg13g2_M12 |
| M3a | fast_cold_high (crossing) | 1 | 47.0 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3a | fs_cold (crossing) | 1 | 49.9 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3b | ff_hot_low (crossing) | 1 | -35.6 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fs_hot (crossing) | 1 | -30.6 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | sf_hot (crossing) | 1 | -22.5 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | slow_hot_low (crossing) | 1 | -18.3 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | slow_hot (corner) | 1 | 5.2 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fast_cold (corner) | 1 | 15.7 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fast_cold_high (crossing) | 1 | 16.5 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | tt (corner) | 1 | 16.6 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fs_cold (crossing) | 1 | 22.1 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | sf_cold (crossing) | 1 | 34.0 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | ss_cold (crossing) | 1 | 39.8 | godwit:miss:thin_saturation_sg13g2_M3b |
| M4a | fast_cold_high (crossing) | 1 | 47.0 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4a | fs_cold (crossing) | 1 | 49.9 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4b | ff_hot_low (crossing) | 1 | -35.6 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fs_hot (crossing) | 1 | -30.6 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | sf_hot (crossing) | 1 | -22.5 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | slow_hot_low (crossing) | 1 | -18.3 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | slow_hot (corner) | 1 | 5.2 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fast_cold (corner) | 1 | 15.7 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fast_cold_high (crossing) | 1 | 16.5 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | tt (corner) | 1 | 16.6 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fs_cold (crossing) | 1 | 22.1 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | sf_cold (crossing) | 1 | 34.0 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | ss_cold (crossing) | 1 | 39.8 | godwit:miss:thin_saturation_sg13g2_M4b |
| M6 | slow_hot_low (crossing) | 20 | -13.8 | godwit:miss:thin_saturation_sg13g2_M6 |
| M6 | fs_hot (crossing) | 20 | 38.2 | godwit:miss:thin_saturation_sg13g2_M6 |
| M6 | slow_hot (corner) | 20 | 42.4 | godwit:miss:thin_saturation_sg13g2_M6 |
| M7 | ff_hot_low (crossing) | 1 | -36.4 | godwit:miss:thin_saturation_sg13g2_M7 |
| M7 | sf_hot (crossing) | 1 | -11.2 | godwit:miss:thin_saturation_sg13g2_M7 |
| M7 | fs_hot (crossing) | 1 | 35.9 | godwit:miss:thin_saturation_sg13g2_M7 |
| M8 | ff_hot_low (crossing) | 1 | -125.3 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | sf_hot (crossing) | 1 | -96.3 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | fs_hot (crossing) | 1 | -28.0 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | slow_hot_low (crossing) | 1 | 2.4 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | slow_hot (corner) | 1 | 26.6 | godwit:miss:thin_saturation_sg13g2_M8 |
| M9 | fast_cold_high (crossing) | 1 | -2.3 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | sf_cold (crossing) | 1 | -1.7 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fs_cold (crossing) | 1 | -1.4 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | ss_cold (crossing) | 1 | -0.9 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | tt (corner) | 1 | 2.1 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | slow_hot (corner) | 1 | 3.3 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fast_cold (corner) | 1 | 4.1 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | ff_hot_low (crossing) | 1 | 10.1 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | sf_hot (crossing) | 1 | 12.0 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fs_hot (crossing) | 1 | 13.1 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | slow_hot_low (crossing) | 1 | 14.8 | godwit:miss:thin_saturation_sg13g2_M9 |
| MP | ff_hot_low (crossing) | 20 | 21.5 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | sf_hot (crossing) | 20 | 21.8 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | fs_hot (crossing) | 20 | 22.9 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | slow_hot (corner) | 20 | 23.7 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | slow_hot_low (crossing) | 20 | 23.7 | godwit:miss:thin_saturation_sg13g2_MP |

These devices were driven below the tables' least VDS, where the model can't tell saturation, so each was read there and held to that VDS as its saturation voltage (the least VDS of each device and corner, V):

| device | corner | VDS |
|---|---|---|
| M8 | ff_hot_low | 0.043 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M5 | fast_cold | 0.804 |
| M5 | slow_hot | 0.603 |
| M5 | tt | 0.698 |

