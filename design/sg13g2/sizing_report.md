<!-- written by godwit size --kit sg13g2 -->
# Sizing of rfc_ldo on SG13G2

`godwit size --kit sg13g2` sizes every device of `rfc_ldo` twice from the fixed choices in `specs/sg13g2.toml` and the free choices in `design/sg13g2/choices.toml`, and holds both results to the corners and limits of `signoff/ldo_sg13g2.limits.toml`. The gm/ID path writes `design/sg13g2/sizing.json`, from which the netlist, the testbench values and the layout are built. The square-law path writes `design/sg13g2/sizing_square.json` beside it and is reported here for comparison. It gates nothing.

- gm/ID path: Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at the same distance above each tabled curve's constant-current threshold. VTH is the model's vth from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. A finger narrower than the tables' 10 um needs the width correction's VGS shift at equal ID/W more, and its gm/ID is the table's divided by one plus the shift's slope. The flicker coefficients come from the summary.
- Square-law path: Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive. A finger narrower than the tables' 10 um has VTH raised by the width correction's shift at the threshold and beta-prime scaled by the current of the shifted curve 0.2 V above it.

Both paths read `char/sg13g2/summary.csv` and `char/sg13g2/passives.csv` (passive values and gate capacitances measured at each corner). Every figure below is a prediction unless a column says it was measured.

The square-law path found no sizing: MB8: no leg of L 0.5 um and W of at least 0.15 um puts vbn1 inside 0.558 to 0.744 V at tt. Its columns are empty.

## Devices

The OTA branch current Ib is 23.68 uA with K = 2, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um. The SG13G2 regulator has no hand sizing, so no first-cut column is given.

| device | type | gm/ID path | square-law path | ID at tt (uA) |
|---|---|---|---|---|
| M0 | pfet | 62.28 / 1 / 12 | none | 47.4 |
| M1a | pfet | 69.54 / 1 / 6 | none | 11.8 |
| M1b | pfet | 69.54 / 1 / 6 | none | 11.8 |
| M2a | pfet | 69.54 / 1 / 6 | none | 11.8 |
| M2b | pfet | 69.54 / 1 / 6 | none | 11.8 |
| M3a | nfet | 3.64 / 0.7 / 2 | none | 23.7 |
| M3b | nfet | 1.82 / 0.7 / 1 | none | 11.8 |
| M4a | nfet | 3.64 / 0.7 / 2 | none | 23.7 |
| M4b | nfet | 1.82 / 0.7 / 1 | none | 11.8 |
| M11 | nfet | 14.52 / 0.5 / 2 | none | 11.8 |
| M12 | nfet | 14.52 / 0.5 / 2 | none | 11.8 |
| M5 | nfet | 19.06 / 2 / 2 | none | 11.8 |
| M6 | nfet | 19.06 / 2 / 2 | none | 11.8 |
| M7 | pfet | 85.12 / 1 / 8 | none | 11.8 |
| M8 | pfet | 85.12 / 1 / 8 | none | 11.8 |
| M9 | pfet | 37.76 / 0.5 / 4 | none | 11.8 |
| M10 | pfet | 37.76 / 0.5 / 4 | none | 11.8 |
| MB1 | nfet | 3.09 / 2 / 1 | none | 3.95 |
| MB2 | nfet | 12.36 / 2 / 4 | none | 3.95 |
| MB3 | pfet | 5.19 / 1 / 1 | none | 3.95 |
| MB4 | pfet | 5.19 / 1 / 1 | none | 3.95 |
| MB5 | pfet | 5.19 / 1 / 1 | none | 3.95 |
| MB6 | nfet | 0.17 / 0.5 / 1 | none | 3.95 |
| MB7 | pfet | 5.19 / 1 / 1 | none | 3.95 |
| MB8 | nfet | 0.31 / 0.5 / 1 | none | 3.95 |
| MB9 | nfet | 3.09 / 2 / 1 | none | 3.95 |
| MB10 | pfet | 2.13 / 0.7 / 1 | none | 3.95 |
| MS1 | pfet | 0.15 / 8 / 1 | none | 0.61 |
| MS2 | nfet | 10 / 0.5 / 1 | none | off |
| MS3 | nfet | 1 / 1 / 1 | none | off |
| MP | pfet | 3000 / 0.13 / 300 | none | 1e+03 |

At tt (tt, 1.2 V, 27 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 47.36 | 0.475 |  |  | 0.303 | 0.159 | 144 | 144 |  | 591.2 |  |  |
| M1a | 11.84 | 0.382 |  |  | 0.643 | 0.120 | 523 | 523 |  | 245.8 |  |  |
| M1b | 11.84 | 0.383 |  |  | 0.455 | 0.120 | 335 | 335 |  | 244.2 |  |  |
| M2a | 11.84 | 0.382 |  |  | 0.643 | 0.120 | 523 | 523 |  | 245.8 |  |  |
| M2b | 11.84 | 0.383 |  |  | 0.455 | 0.120 | 335 | 335 |  | 244.2 |  |  |
| M3a | 23.68 | 0.437 |  |  | 0.254 | 0.185 | 69 | 69 |  | 239.3 |  |  |
| M3b | 11.84 | 0.441 |  |  | 0.200 | 0.187 | 13 | 13 |  | 115.9 |  |  |
| M4a | 23.68 | 0.437 |  |  | 0.254 | 0.185 | 69 | 69 |  | 239.3 |  |  |
| M4b | 11.84 | 0.441 |  |  | 0.200 | 0.187 | 13 | 13 |  | 115.9 |  |  |
| M11 | 11.84 | 0.298 |  |  | 0.241 | 0.121 | 120 | 120 |  | 263.2 |  |  |
| M12 | 11.84 | 0.298 |  |  | 0.241 | 0.121 | 120 | 120 |  | 263.2 |  |  |
| M5 | 11.84 | 0.288 |  |  | 0.548 | 0.132 | 416 | 416 |  | 204.8 |  |  |
| M6 | 11.84 | 0.288 |  |  | 0.565 | 0.132 | 433 | 258 |  | 204.8 |  |  |
| M7 | 11.84 | 0.396 |  |  | 0.272 | 0.118 | 154 | 154 |  | 254.7 |  |  |
| M8 | 11.84 | 0.396 |  |  | 0.255 | 0.118 | 137 | 311 |  | 254.2 |  |  |
| M9 | 11.84 | 0.398 |  |  | 0.126 | 0.124 | 2 | 2 |  | 225.3 |  |  |
| M10 | 11.84 | 0.398 |  |  | 0.126 | 0.124 | 2 | 2 |  | 225.3 |  |  |
| MB1 | 3.946 | 0.336 |  |  | 0.336 | 0.155 | 181 | 181 |  | 52.72 |  |  |
| MB2 | 3.946 | 0.253 |  |  | 0.652 | 0.120 | 532 | 532 |  | 82.04 |  |  |
| MB3 | 3.946 | 0.471 |  |  | 0.864 | 0.158 | 707 | 707 |  | 50.19 |  |  |
| MB4 | 3.946 | 0.473 |  |  | 0.473 | 0.159 | 314 | 314 |  | 49.71 |  |  |
| MB5 | 3.946 | 0.472 |  |  | 0.657 | 0.158 | 499 | 499 |  | 49.98 |  |  |
| MB6 | 3.946 | 0.543 |  |  | 0.543 | 0.266 | 277 | 277 |  | 27 |  |  |
| MB7 | 3.946 | 0.472 |  |  | 0.714 | 0.158 | 556 | 556 |  | 50.04 |  |  |
| MB8 | 3.946 | 0.486 |  |  | 0.486 | 0.199 | 287 | 287 |  | 34.69 |  |  |
| MB9 | 3.946 | 0.326 |  |  | 0.679 | 0.150 | 529 | 529 |  | 52.86 |  |  |
| MB10 | 3.946 | 0.521 |  |  | 0.521 | 0.186 | 335 | 335 |  | 40.57 |  |  |
| MP | 1000 | 0.381 |  |  | 0.300 | 0.128 | 172 | 116 |  | 2.406e+04 |  |  |

At slow_hot (ss, 1.14 V, 125 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 61.22 | 0.505 |  |  | 0.250 | 0.213 | 37 | 37 |  | 544.9 |  |  |
| M1a | 15.31 | 0.376 |  |  | 0.531 | 0.158 | 373 | 373 |  | 234.2 |  |  |
| M1b | 15.31 | 0.377 |  |  | 0.393 | 0.158 | 235 | 235 |  | 233 |  |  |
| M2a | 15.31 | 0.376 |  |  | 0.531 | 0.158 | 373 | 373 |  | 234.2 |  |  |
| M2b | 15.31 | 0.377 |  |  | 0.393 | 0.158 | 235 | 235 |  | 233 |  |  |
| M3a | 30.61 | 0.490 |  |  | 0.359 | 0.255 | 104 | 104 |  | 215.2 |  |  |
| M3b | 15.31 | 0.497 |  |  | 0.284 | 0.258 | 25 | 25 |  | 104.2 |  |  |
| M4a | 30.61 | 0.490 |  |  | 0.359 | 0.255 | 104 | 104 |  | 215.2 |  |  |
| M4b | 15.31 | 0.497 |  |  | 0.284 | 0.258 | 25 | 25 |  | 104.2 |  |  |
| M11 | 15.31 | 0.304 |  |  | 0.213 | 0.158 | 55 | 55 |  | 245.6 |  |  |
| M12 | 15.31 | 0.304 |  |  | 0.213 | 0.158 | 55 | 55 |  | 245.6 |  |  |
| M5 | 15.31 | 0.311 |  |  | 0.394 | 0.183 | 211 | 211 |  | 180.9 |  |  |
| M6 | 15.31 | 0.310 |  |  | 0.413 | 0.183 | 231 | 16 |  | 180.8 |  |  |
| M7 | 15.31 | 0.398 |  |  | 0.221 | 0.156 | 66 | 66 |  | 242.4 |  |  |
| M8 | 15.31 | 0.398 |  |  | 0.202 | 0.156 | 46 | 257 |  | 241.7 |  |  |
| M9 | 15.31 | 0.387 |  |  | 0.166 | 0.160 | 5 | 5 |  | 227.6 |  |  |
| M10 | 15.31 | 0.387 |  |  | 0.166 | 0.160 | 5 | 5 |  | 227.6 |  |  |
| MB1 | 5.102 | 0.364 |  |  | 0.364 | 0.216 | 148 | 148 |  | 45.99 |  |  |
| MB2 | 5.102 | 0.250 |  |  | 0.533 | 0.163 | 370 | 370 |  | 73.01 |  |  |
| MB3 | 5.102 | 0.497 |  |  | 0.776 | 0.209 | 567 | 567 |  | 48.17 |  |  |
| MB4 | 5.102 | 0.499 |  |  | 0.499 | 0.209 | 289 | 289 |  | 47.87 |  |  |
| MB5 | 5.102 | 0.499 |  |  | 0.474 | 0.209 | 264 | 264 |  | 47.84 |  |  |
| MB6 | 5.102 | 0.666 |  |  | 0.666 | 0.382 | 284 | 284 |  | 23.95 |  |  |
| MB7 | 5.102 | 0.498 |  |  | 0.571 | 0.209 | 362 | 362 |  | 47.98 |  |  |
| MB8 | 5.102 | 0.569 |  |  | 0.569 | 0.289 | 280 | 280 |  | 31.13 |  |  |
| MB9 | 5.102 | 0.357 |  |  | 0.579 | 0.213 | 366 | 366 |  | 46.02 |  |  |
| MB10 | 5.102 | 0.561 |  |  | 0.561 | 0.244 | 317 | 317 |  | 39.17 |  |  |
| MP | 1000 | 0.367 |  |  | 0.240 | 0.154 | 86 | 23 |  | 1.96e+04 |  |  |

At fast_cold (ff, 1.26 V, -40 C): ID, VDS and VDSsat of the gm/ID path at 1 mA, VGS and gm of both paths with the gm/ID path's difference, and the saturation margin VDS - VDSsat (mV) of both paths at 1 and 20 mA. VGS and VDS are magnitudes.

| device | ID (uA) | VGS gm/ID (V) | VGS square | diff (mV) | VDS (V) | VDSsat (V) | margin 1 mA | margin 20 mA | square 20 mA | gm gm/ID (uS) | gm square | diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M0 | 40.23 | 0.435 |  |  | 0.383 | 0.127 | 256 | 256 |  | 632.4 |  |  |
| M1a | 10.06 | 0.362 |  |  | 0.692 | 0.095 | 597 | 597 |  | 266.7 |  |  |
| M1b | 10.06 | 0.363 |  |  | 0.479 | 0.095 | 384 | 384 |  | 264.4 |  |  |
| M2a | 10.06 | 0.362 |  |  | 0.692 | 0.095 | 597 | 597 |  | 266.7 |  |  |
| M2b | 10.06 | 0.363 |  |  | 0.479 | 0.095 | 384 | 384 |  | 264.4 |  |  |
| M3a | 20.11 | 0.396 |  |  | 0.185 | 0.146 | 38 | 38 |  | 265.8 |  |  |
| M3b | 10.06 | 0.398 |  |  | 0.149 | 0.148 | 2 | 2 |  | 131.4 |  |  |
| M4a | 20.11 | 0.396 |  |  | 0.185 | 0.146 | 38 | 38 |  | 265.8 |  |  |
| M4b | 10.06 | 0.398 |  |  | 0.149 | 0.148 | 2 | 2 |  | 131.4 |  |  |
| M11 | 10.06 | 0.284 |  |  | 0.249 | 0.097 | 152 | 152 |  | 285.2 |  |  |
| M12 | 10.06 | 0.284 |  |  | 0.249 | 0.097 | 152 | 152 |  | 285.2 |  |  |
| M5 | 10.06 | 0.265 |  |  | 0.695 | 0.102 | 594 | 594 |  | 233.9 |  |  |
| M6 | 10.06 | 0.265 |  |  | 0.708 | 0.101 | 607 | 455 |  | 234.1 |  |  |
| M7 | 10.06 | 0.373 |  |  | 0.279 | 0.093 | 185 | 185 |  | 275.1 |  |  |
| M8 | 10.06 | 0.373 |  |  | 0.266 | 0.093 | 172 | 323 |  | 274.6 |  |  |
| M9 | 10.06 | 0.380 |  |  | 0.101 | 0.100 | 2 | 2 |  | 234.8 |  |  |
| M10 | 10.06 | 0.380 |  |  | 0.101 | 0.100 | 2 | 2 |  | 234.8 |  |  |
| MB1 | 3.352 | 0.311 |  |  | 0.311 | 0.120 | 191 | 191 |  | 59.67 |  |  |
| MB2 | 3.352 | 0.245 |  |  | 0.769 | 0.094 | 675 | 675 |  | 93.24 |  |  |
| MB3 | 3.352 | 0.432 |  |  | 0.949 | 0.125 | 823 | 823 |  | 53.59 |  |  |
| MB4 | 3.352 | 0.434 |  |  | 0.434 | 0.127 | 308 | 308 |  | 52.86 |  |  |
| MB5 | 3.352 | 0.432 |  |  | 0.806 | 0.126 | 680 | 680 |  | 53.44 |  |  |
| MB6 | 3.352 | 0.454 |  |  | 0.454 | 0.216 | 238 | 238 |  | 29.31 |  |  |
| MB7 | 3.352 | 0.432 |  |  | 0.837 | 0.125 | 711 | 711 |  | 53.48 |  |  |
| MB8 | 3.352 | 0.423 |  |  | 0.423 | 0.161 | 262 | 262 |  | 37.23 |  |  |
| MB9 | 3.352 | 0.300 |  |  | 0.787 | 0.115 | 672 | 672 |  | 60.32 |  |  |
| MB10 | 3.352 | 0.473 |  |  | 0.473 | 0.149 | 324 | 324 |  | 42.73 |  |  |
| MP | 1000 | 0.367 |  |  | 0.360 | 0.111 | 249 | 199 |  | 2.811e+04 |  |  |

## Narrow fingers

The tables are drawn at a finger width of 10 um. These devices of the gm/ID path have narrower fingers, and the path reads them with the width correction of `godwit char`: the threshold shift at tt, and the current at the device's predicted VGS, VDS and VSB at 1 mA against what a finger of the tables' width carries there, at tt and at the corner where the two differ most.

| device | type | finger W / L (um) | VTH shift at tt (mV) | current at tt (%) | largest at | current there (%) |
|---|---|---|---|---|---|---|
| M0 | pfet | 5.19 / 1 | -1.4 | +2.6 | fast_cold | +3.2 |
| M3a | nfet | 1.82 / 0.7 | +30.0 | -27.2 | fast_cold | -30.8 |
| M3b | nfet | 1.82 / 0.7 | +30.1 | -26.7 | fast_cold | -30.5 |
| M4a | nfet | 1.82 / 0.7 | +30.0 | -27.2 | fast_cold | -30.8 |
| M4b | nfet | 1.82 / 0.7 | +30.1 | -26.7 | fast_cold | -30.5 |
| M11 | nfet | 7.26 / 0.5 | +7.5 | -15.3 | fast_cold | -18.2 |
| M12 | nfet | 7.26 / 0.5 | +7.5 | -15.3 | fast_cold | -18.2 |
| M5 | nfet | 9.53 / 2 | +1.1 | -2.1 | fast_cold | -2.3 |
| M6 | nfet | 9.53 / 2 | +1.1 | -2.0 | fast_cold | -2.3 |
| M9 | pfet | 9.44 / 0.5 | -0.1 | +0.2 | fast_cold | +0.3 |
| M10 | pfet | 9.44 / 0.5 | -0.1 | +0.2 | fast_cold | +0.3 |
| MB1 | nfet | 3.09 / 2 | +23.0 | -26.9 | fast_cold | -31.1 |
| MB2 | nfet | 3.09 / 2 | +22.8 | -37.0 | fast_cold | -42.0 |
| MB3 | pfet | 5.19 / 1 | -1.4 | +2.9 | fast_cold | +3.1 |
| MB4 | pfet | 5.19 / 1 | -1.4 | +2.9 | fast_cold | +3.2 |
| MB5 | pfet | 5.19 / 1 | -1.4 | +2.9 | fast_cold | +3.1 |
| MB6 | nfet | 0.17 / 0.5 | +22.5 | -15.1 | slow_hot | -19.2 |
| MB7 | pfet | 5.19 / 1 | -1.4 | +2.9 | fast_cold | +3.1 |
| MB8 | nfet | 0.31 / 0.5 | +32.4 | -28.5 | tt | -28.5 |
| MB9 | nfet | 3.09 / 2 | +22.8 | -26.9 | fast_cold | -31.1 |
| MB10 | pfet | 2.13 / 0.7 | -4.0 | +8.0 | fast_cold | +10.1 |
| MS1 | pfet | 0.15 / 8 | -6.4 | +20.8 | fast_cold | +27.9 |

## Pass device

MP is sized for 20 mA with the saturation margin of each corner (50 mV at tt, 20 mV at slow_hot, 20 mV at fast_cold) at the corner that needs the widest device:

| path | widths needed (um) | set by | drawn (um) |
|---|---|---|---|
| gm/ID | 1041 at tt, 2857 at slow_hot, 469 at fast_cold | slow_hot | 6 x 500 |

The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load on the gm/ID path.

| corner | load (mA) | VSG gm/ID (V) | VSG square | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.381 |  | 0.819 | 172 | 433 |  |
| tt | 20 | 0.555 |  | 0.645 | 116 | 260 | 91 |
| slow_hot | 1 | 0.367 |  | 0.773 | 86 | 231 |  |
| slow_hot | 20 | 0.578 |  | 0.562 | 23 | 21 | -199 |
| fast_cold | 1 | 0.367 |  | 0.893 | 249 | 607 |  |
| fast_cold | 20 | 0.518 |  | 0.742 | 199 | 456 | 309 |

## Common-mode input window

The edges are those of the drawn circuit at each corner. The lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | window, square law | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.099 to 0.658 | 0.088 to 0.658 | 0.088 to 0.658 |  | 0.5143 | 426 | 143 |
| slow_hot | 0.020 to 0.551 | 0.158 to 0.551 | 0.158 to 0.551 |  | 0.5143 | 356 | 36 |
| fast_cold | -0.152 to 0.771 | 0.061 to 0.770 | 0.061 to 0.770 |  | 0.5143 | 453 | 256 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | square law | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|---|
| tt | 0.385 to 0.956 |  | 0.316 to 0.958 | 0.819 | 0.645 |
| slow_hot | 0.542 to 0.819 |  | 0.437 to 0.824 | 0.773 | 0.562 |
| fast_cold | 0.286 to 1.065 |  | 0.248 to 1.067 | 0.893 | 0.742 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed where its smallest margin over the three corners is largest. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) | window, square law | value, square law |
|---|---|---|---|---|---|---|---|
| tt | vbp1 | 0.544 to 0.848 | 0.727 | 183 | 120 |  |  |
| tt | vbp2 | 0.518 to 0.682 | 0.679 | 161 | 2 |  |  |
| tt | vbn1 | 0.471 to 0.622 | 0.486 | 15 | 136 |  |  |
| tt | vbn2 | 0.466 to 0.994 | 0.543 | 77 | 451 |  |  |
| slow_hot | vbp1 | 0.552 to 0.802 | 0.641 | 89 | 160 |  |  |
| slow_hot | vbp2 | 0.524 to 0.585 | 0.579 | 55 | 6 |  |  |
| slow_hot | vbn1 | 0.541 to 0.634 | 0.569 | 28 | 65 |  |  |
| slow_hot | vbn2 | 0.550 to 0.902 | 0.666 | 116 | 235 |  |  |
| fast_cold | vbp1 | 0.541 to 0.924 | 0.826 | 284 | 99 |  |  |
| fast_cold | vbp2 | 0.587 to 0.789 | 0.787 | 200 | 2 |  |  |
| fast_cold | vbn1 | 0.421 to 0.593 | 0.423 | 2 | 170 |  |  |
| fast_cold | vbn2 | 0.412 to 1.087 | 0.454 | 42 | 633 |  |  |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (rppd_w1, 73.4 um on the gm/ID path), with MB2's body effect:

| corner | unit current (uA) | square law | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|---|
| tt | 3.946 |  | 47.36 | 18.93 |
| slow_hot | 5.102 |  | 61.22 | 21.23 |
| fast_cold | 3.352 |  | 40.23 | 16.88 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 23.68 uA on the gm/ID path (K = 2 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 738 | 71 | 1.111 |
| 3 | 983 | 95 | 1.250 |
| 4 | 1229 | 118 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at 20 mA (uV) of both paths:

| corner | thermal 10 Hz | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output gm/ID | output square | diff (%) |
|---|---|---|---|---|---|---|---|
| tt | 9.3 | 2728.1 | 9.3 | 86.3 | 48.8 |  |  |
| slow_hot | 11.0 | 3166.5 | 11.0 | 100.1 | 56.6 |  |  |
| fast_cold | 7.9 | 2350.9 | 7.9 | 74.3 | 41.9 |  |  |

Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:

| contributor | tt gm/ID | tt square | slow_hot gm/ID | slow_hot square | fast_cold gm/ID | fast_cold square |
|---|---|---|---|---|---|---|
| M1a | 5.7 |  | 6.8 |  | 4.9 |  |
| M2a | 5.7 |  | 6.8 |  | 4.9 |  |
| M1b | 11.4 |  | 13.5 |  | 9.8 |  |
| M2b | 11.4 |  | 13.5 |  | 9.8 |  |
| M3a | 16.7 |  | 19.2 |  | 14.3 |  |
| M4a | 16.7 |  | 19.2 |  | 14.3 |  |
| M3b | 22.9 |  | 26.2 |  | 20.0 |  |
| M4b | 22.9 |  | 26.2 |  | 20.0 |  |
| M9 | 9.8 |  | 12.3 |  | 8.1 |  |
| M10 | 9.8 |  | 12.3 |  | 8.1 |  |
| divider | 16.0 |  | 18.4 |  | 13.2 |  |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 18 kOhm, raised 10 times to 180 kOhm at every corner. It is drawn from N equal units of rhigh_w2 with n_in in Rin, and vref = Vout n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window of every locked corner less its saturation margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within 0.3 %. The relative spread s of one unit is sqrt((smm_rsh / 100)^2 / (W L) + smm_w^2 / (W^2 L) + smm_l^2 / (W L^2)) with W and L in um, from the parameters smm_rsh, smm_w and smm_l of the kit's model rmod_rhigh, which vary the sheet resistance, the width and the length independently.

| path | window with margin (V) | n_in/N | unit (um) | vref (V) | ratio spread (%) |
|---|---|---|---|---|---|
| gm/ID | 0.178 to 0.531 | 4/7 | 2 x 41.45 | 0.5143 | 0.182 |

| corner | Rf + Rin, gm/ID path (kOhm) | current (uA) |
|---|---|---|
| tt | 206.1 | 4.37 |
| slow_hot | 204.6 | 4.40 |
| fast_cold | 180.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 2.272 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) in units of cap_cmim 30 um by 17 um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt. Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner and crossing, and should exceed 4 / (2 pi 1 GHz Cgd).

| path | Cc units | Rz length (um) | Rdamp length (um) | Rdamp bounds, RF to damping (kOhm) |
|---|---|---|---|---|
| gm/ID | 38 (29.21 pF) | 5.27 (1.42 kOhm) | 2.47 (0.70 kOhm) | 0.43 to 1.15 |

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. Three poles that the first cut's signoff run showed to matter are included: the divider's tap resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | square | PM (deg) | square | diff | gain margin (dB) | loop gain 10 kHz (dB) | PSRR 10 kHz (dB) | square | diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.95 |  | 63.7 |  |  | 19.4 | 46.3 | 46.1 |  |  |
| tt | 5 | 2.15 |  | 84.1 |  |  | 19.4 | 46.2 | 45.9 |  |  |
| tt | 20 | 2.11 |  | 89.7 |  |  | 21.8 | 46.0 | 45.6 |  |  |
| slow_hot | 1 | 1.72 |  | 67.6 |  |  | 20.5 | 45.0 | 44.8 |  |  |
| slow_hot | 5 | 1.92 |  | 89.4 |  |  | 19.1 | 44.8 | 44.5 |  |  |
| slow_hot | 20 | 1.80 |  | 95.2 |  |  | 21.1 | 44.3 | 42.8 |  |  |
| fast_cold | 1 | 2.29 |  | 60.0 |  |  | 18.4 | 47.9 | 47.7 |  |  |
| fast_cold | 5 | 2.51 |  | 80.3 |  |  | 19.2 | 47.8 | 47.6 |  |  |
| fast_cold | 20 | 2.48 |  | 86.1 |  |  | 21.6 | 47.6 | 47.4 |  |  |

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
| ff_hot_low | 1 | 2.20 | 57.2 | 46.8 | 45.6 | M8 at 1 mA, -134 mV |
| ff_hot_low | 5 | 2.82 | 83.5 | 48.2 | 47.5 |  |
| ff_hot_low | 20 | 2.70 | 92.7 | 47.8 | 47.0 |  |
| ss_cold | 1 | 1.64 | 70.5 | 44.5 | 44.4 | M9 at 1 mA, -1 mV |
| ss_cold | 5 | 1.68 | 84.4 | 44.3 | 44.1 |  |
| ss_cold | 20 | 1.60 | 87.9 | 43.9 | 43.7 |  |
| sf_hot | 1 | 2.27 | 57.1 | 48.0 | 47.1 | M8 at 1 mA, -100 mV |
| sf_hot | 5 | 2.88 | 84.0 | 48.4 | 47.7 |  |
| sf_hot | 20 | 2.75 | 93.2 | 47.9 | 47.1 |  |
| sf_cold | 1 | 1.62 | 67.4 | 44.5 | 44.5 | M9 at 1 mA, -3 mV |
| sf_cold | 5 | 1.68 | 82.3 | 44.4 | 44.3 |  |
| sf_cold | 20 | 1.66 | 86.0 | 44.3 | 44.2 |  |
| fs_hot | 1 | 2.30 | 58.6 | 48.4 | 47.7 | M8 at 1 mA, -16 mV |
| fs_hot | 5 | 2.83 | 85.4 | 48.2 | 47.4 |  |
| fs_hot | 20 | 2.69 | 94.2 | 47.7 | 46.3 |  |
| fs_cold | 1 | 1.63 | 69.7 | 44.5 | 44.4 | M9 at 1 mA, -2 mV |
| fs_cold | 5 | 1.68 | 83.7 | 44.3 | 44.3 |  |
| fs_cold | 20 | 1.65 | 87.3 | 44.2 | 44.1 |  |
| slow_hot_low | 1 | 2.35 | 59.2 | 48.6 | 48.0 | M6 at 20 mA, -36 mV |
| slow_hot_low | 5 | 2.90 | 85.9 | 48.4 | 47.4 |  |
| slow_hot_low | 20 | 2.74 | 94.7 | 47.6 | 41.8 |  |
| fast_cold_high | 1 | 1.59 | 66.7 | 44.4 | 44.3 | M9 at 1 mA, -4 mV |
| fast_cold_high | 5 | 1.65 | 81.7 | 44.3 | 44.2 |  |
| fast_cold_high | 20 | 1.62 | 85.5 | 44.1 | 44.0 |  |

The least predicted figure of each loop check over the locked corners and the crossings:

| row | load (mA) | least | where |
|---|---|---|---|
| phase_margin | 1 | 57.1 deg | sf_hot (crossing) |
| phase_margin | 5 | 80.3 deg | fast_cold (corner) |
| phase_margin | 20 | 85.5 deg | fast_cold_high (crossing) |
| psrr | 1 | 44.3 dB | fast_cold_high (crossing) |
| psrr | 20 | 41.8 dB | slow_hot_low (crossing) |

No signoff run of the crossings is recorded for this sizing (`design/sg13g2/crossings_measured.csv`).

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the square-law total:

| corner | OTA | bias | start-up | divider | total | square |
|---|---|---|---|---|---|---|
| tt | 71.0 | 19.7 | 0.6 | 4.4 | 95.7 |  |
| slow_hot | 91.8 | 25.5 | 0.4 | 4.4 | 122.1 |  |
| fast_cold | 60.3 | 16.8 | 0.9 | 5.0 | 83.0 |  |

The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The MIM array (19380 um2 bare, factor 1.36) holds MP (390 um2, factor 5.09) and the resistors (661 um2, factor 2.97) under it, so that block takes the larger of the two. The OTA and bias devices (714 um2, factor 7.18) sit beside it, and a closure factor of 1.26 covers the bounding box's empty corners and routing channels. The estimate is 39666 um2 on the gm/ID path, and the square-law path has no sizing.

## Checks

The gm/ID path holds 462 inequalities at the 3 corners and the 8 crossings, and this sizing misses 40 of them. It is written with every miss, least relative margin first:

| check | where | value | limit | margin |
|---|---|---|---|---|
| saturation M9 | tt 1 mA | 0.001993 V | 0.05 | -0.048 |
| saturation M10 | tt 1 mA | 0.001993 V | 0.05 | -0.048 |
| vbp2 window, upper edge | tt | 0.00234 V | 0.05 | -0.0477 |
| saturation M3b | fast_cold 1 mA | 0.001547 V | 0.02 | -0.0185 |
| saturation M4b | fast_cold 1 mA | 0.001547 V | 0.02 | -0.0185 |
| vbn1 window, lower edge | fast_cold | 0.001712 V | 0.02 | -0.0183 |
| saturation M9 | fast_cold 1 mA | 0.001754 V | 0.02 | -0.0182 |
| saturation M10 | fast_cold 1 mA | 0.001754 V | 0.02 | -0.0182 |
| vbp2 window, upper edge | fast_cold | 0.002041 V | 0.02 | -0.018 |
| saturation M9 | slow_hot 1 mA | 0.005174 V | 0.02 | -0.0148 |
| saturation M10 | slow_hot 1 mA | 0.005174 V | 0.02 | -0.0148 |
| saturation M3b | tt 1 mA | 0.01333 V | 0.05 | -0.0367 |
| saturation M4b | tt 1 mA | 0.01333 V | 0.05 | -0.0367 |
| vbn1 window, lower edge | tt | 0.01482 V | 0.05 | -0.0352 |
| vbp2 window, upper edge | slow_hot | 0.006172 V | 0.02 | -0.0138 |
| saturation M6 | slow_hot 20 mA | 0.01601 V | 0.02 | -0.00399 |
| saturation M8 | ff_hot_low 1 mA | -0.134 V | 0 | -0.134 |
| saturation M8 | sf_hot 1 mA | -0.09951 V | 0 | -0.0995 |
| saturation M6 | slow_hot_low 20 mA | -0.03565 V | 0 | -0.0356 |
| saturation M7 | ff_hot_low 1 mA | -0.03147 V | 0 | -0.0315 |
| PSRR at 10 kHz | slow_hot_low 20 mA | 41.83 dB | 43 | -1.17 |
| saturation M3b | ff_hot_low 1 mA | -0.02169 V | 0 | -0.0217 |
| saturation M4b | ff_hot_low 1 mA | -0.02169 V | 0 | -0.0217 |
| saturation M8 | fs_hot 1 mA | -0.01551 V | 0 | -0.0155 |
| saturation M3b | fs_hot 1 mA | -0.01241 V | 0 | -0.0124 |
| saturation M4b | fs_hot 1 mA | -0.01241 V | 0 | -0.0124 |
| output noise | slow_hot 20 mA | 56.59 uV | 56 | -0.592 |
| saturation M7 | sf_hot 1 mA | -0.006915 V | 0 | -0.00691 |
| saturation M0 | slow_hot_low 1 mA | -0.004787 V | 0 | -0.00479 |
| saturation M9 | fast_cold_high 1 mA | -0.004474 V | 0 | -0.00447 |
| saturation M10 | fast_cold_high 1 mA | -0.004474 V | 0 | -0.00447 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.83 dB | 43 | -0.167 |
| saturation M9 | sf_cold 1 mA | -0.002997 V | 0 | -0.003 |
| saturation M10 | sf_cold 1 mA | -0.002997 V | 0 | -0.003 |
| saturation M9 | fs_cold 1 mA | -0.001836 V | 0 | -0.00184 |
| saturation M10 | fs_cold 1 mA | -0.001836 V | 0 | -0.00184 |
| saturation M3b | fast_cold_high 1 mA | -0.001691 V | 0 | -0.00169 |
| saturation M4b | fast_cold_high 1 mA | -0.001691 V | 0 | -0.00169 |
| saturation M9 | ss_cold 1 mA | -0.001177 V | 0 | -0.00118 |
| saturation M10 | ss_cold 1 mA | -0.001177 V | 0 | -0.00118 |

The ten met checks with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 180 kOhm | 180 | +0.00026 |
| saturation M11 | ff_hot_low 1 mA | 0.002401 V | 0 | +0.0024 |
| saturation M12 | ff_hot_low 1 mA | 0.002401 V | 0 | +0.0024 |
| saturation M3b | sf_hot 1 mA | 0.005802 V | 0 | +0.0058 |
| saturation M4b | sf_hot 1 mA | 0.005802 V | 0 | +0.0058 |
| saturation M3b | fs_cold 1 mA | 0.008101 V | 0 | +0.0081 |
| saturation M4b | fs_cold 1 mA | 0.008101 V | 0 | +0.0081 |
| saturation M9 | ff_hot_low 1 mA | 0.009827 V | 0 | +0.00983 |
| saturation M10 | ff_hot_low 1 mA | 0.009827 V | 0 | +0.00983 |
| saturation M9 | sf_hot 1 mA | 0.01265 V | 0 | +0.0126 |

## Saturation margins under 50 mV

The proof holds every device to 50 mV of saturation margin at the corners that it runs. The sizing steers by the margin of each locked corner in the specs file and holds the crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is a row of `signoff/pending` named in the last column.

| device | where | load (mA) | margin (mV) | pending row |
|---|---|---|---|---|
| M0 | slow_hot_low (crossing) | 1 | -4.8 | godwit:miss:thin_saturation_sg13g2_M0 |
| M0 | fs_hot (crossing) | 1 | 26.4 | godwit:miss:thin_saturation_sg13g2_M0 |
| M0 | slow_hot (corner) | 1 | 37.0 | godwit:miss:thin_saturation_sg13g2_M0 |
| M10 | fast_cold_high (crossing) | 1 | -4.5 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | sf_cold (crossing) | 1 | -3.0 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fs_cold (crossing) | 1 | -1.8 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | ss_cold (crossing) | 1 | -1.2 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fast_cold (corner) | 1 | 1.8 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | tt (corner) | 1 | 2.0 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | slow_hot (corner) | 1 | 5.2 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | ff_hot_low (crossing) | 1 | 9.8 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | sf_hot (crossing) | 1 | 12.6 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | fs_hot (crossing) | 1 | 14.7 | godwit:miss:thin_saturation_sg13g2_M10 |
| M10 | slow_hot_low (crossing) | 1 | 17.2 | godwit:miss:thin_saturation_sg13g2_M10 |
| M11 | ff_hot_low (crossing) | 1 | 2.4 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | fs_hot (crossing) | 1 | 16.3 | godwit:miss:thin_saturation_sg13g2_M11 |
| M11 | sf_hot (crossing) | 1 | 46.2 | godwit:miss:thin_saturation_sg13g2_M11 |
| M12 | ff_hot_low (crossing) | 1 | 2.4 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | fs_hot (crossing) | 1 | 16.3 | godwit:miss:thin_saturation_sg13g2_M12 |
| M12 | sf_hot (crossing) | 1 | 46.2 | godwit:miss:thin_saturation_sg13g2_M12 |
| M3a | ff_hot_low (crossing) | 1 | 20.6 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3a | fast_cold_high (crossing) | 1 | 32.4 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3a | fast_cold (corner) | 1 | 38.2 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3a | fs_hot (crossing) | 1 | 39.3 | godwit:miss:thin_saturation_sg13g2_M3a |
| M3b | ff_hot_low (crossing) | 1 | -21.7 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fs_hot (crossing) | 1 | -12.4 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fast_cold_high (crossing) | 1 | -1.7 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fast_cold (corner) | 1 | 1.5 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | sf_hot (crossing) | 1 | 5.8 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | fs_cold (crossing) | 1 | 8.1 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | slow_hot_low (crossing) | 1 | 13.1 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | tt (corner) | 1 | 13.3 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | slow_hot (corner) | 1 | 25.3 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | sf_cold (crossing) | 1 | 26.4 | godwit:miss:thin_saturation_sg13g2_M3b |
| M3b | ss_cold (crossing) | 1 | 35.5 | godwit:miss:thin_saturation_sg13g2_M3b |
| M4a | ff_hot_low (crossing) | 1 | 20.6 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4a | fast_cold_high (crossing) | 1 | 32.4 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4a | fast_cold (corner) | 1 | 38.2 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4a | fs_hot (crossing) | 1 | 39.3 | godwit:miss:thin_saturation_sg13g2_M4a |
| M4b | ff_hot_low (crossing) | 1 | -21.7 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fs_hot (crossing) | 1 | -12.4 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fast_cold_high (crossing) | 1 | -1.7 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fast_cold (corner) | 1 | 1.5 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | sf_hot (crossing) | 1 | 5.8 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | fs_cold (crossing) | 1 | 8.1 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | slow_hot_low (crossing) | 1 | 13.1 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | tt (corner) | 1 | 13.3 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | slow_hot (corner) | 1 | 25.3 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | sf_cold (crossing) | 1 | 26.4 | godwit:miss:thin_saturation_sg13g2_M4b |
| M4b | ss_cold (crossing) | 1 | 35.5 | godwit:miss:thin_saturation_sg13g2_M4b |
| M6 | slow_hot_low (crossing) | 20 | -35.6 | godwit:miss:thin_saturation_sg13g2_M6 |
| M6 | slow_hot (corner) | 20 | 16.0 | godwit:miss:thin_saturation_sg13g2_M6 |
| M7 | ff_hot_low (crossing) | 1 | -31.5 | godwit:miss:thin_saturation_sg13g2_M7 |
| M7 | sf_hot (crossing) | 1 | -6.9 | godwit:miss:thin_saturation_sg13g2_M7 |
| M7 | fs_hot (crossing) | 1 | 39.3 | godwit:miss:thin_saturation_sg13g2_M7 |
| M8 | ff_hot_low (crossing) | 1 | -134.0 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | sf_hot (crossing) | 1 | -99.5 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | fs_hot (crossing) | 1 | -15.5 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | slow_hot_low (crossing) | 1 | 20.9 | godwit:miss:thin_saturation_sg13g2_M8 |
| M8 | slow_hot (corner) | 1 | 46.0 | godwit:miss:thin_saturation_sg13g2_M8 |
| M9 | fast_cold_high (crossing) | 1 | -4.5 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | sf_cold (crossing) | 1 | -3.0 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fs_cold (crossing) | 1 | -1.8 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | ss_cold (crossing) | 1 | -1.2 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fast_cold (corner) | 1 | 1.8 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | tt (corner) | 1 | 2.0 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | slow_hot (corner) | 1 | 5.2 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | ff_hot_low (crossing) | 1 | 9.8 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | sf_hot (crossing) | 1 | 12.6 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | fs_hot (crossing) | 1 | 14.7 | godwit:miss:thin_saturation_sg13g2_M9 |
| M9 | slow_hot_low (crossing) | 1 | 17.2 | godwit:miss:thin_saturation_sg13g2_M9 |
| MP | ff_hot_low (crossing) | 20 | 17.6 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | sf_hot (crossing) | 20 | 18.5 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | fs_hot (crossing) | 20 | 21.0 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | slow_hot (corner) | 20 | 22.6 | godwit:miss:thin_saturation_sg13g2_MP |
| MP | slow_hot_low (crossing) | 20 | 22.6 | godwit:miss:thin_saturation_sg13g2_MP |

These devices were driven below the tables' least VDS, where the model can't tell saturation, so each was read there and held to that VDS as its saturation voltage (the least VDS of each device and corner, V):

| device | corner | VDS |
|---|---|---|
| M8 | ff_hot_low | 0.039 |

The tables end at VSB 0.6 V. The gm/ID path read these bodies there, because their source sits further above the bulk (the largest VSB of each device and corner, V):

| device | corner | VSB |
|---|---|---|
| M5 | fast_cold | 0.778 |
| M5 | tt | 0.670 |

