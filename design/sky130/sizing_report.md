<!-- written by godwit size --kit sky130 --path square -->
# Sizing of rfc_ldo on SKY130, square path

`godwit size --kit sky130 --path square` sizes every device of `rfc_ldo` from the design choices in `specs/sky130.toml` and holds the result to the corners and limits of `signoff/ldo_sky130.limits.toml`. Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the overdrive. The summary is `char/sky130/summary.csv`. Passive values and the pass device's gate capacitances come from `char/sky130/passives.csv`. The sizes are written to `design/sky130/sizing_square.json`. The committed netlist is still the first cut of `design/sky130/sizing.json`.

Every figure below is the engine's prediction unless a column says it was measured. Measured figures of the first cut come from `design/sky130/first_cut_measured.csv` (signoff run signoff/ldo_sky130.toml on commit 9361e3b, layout netlist with C extraction) and from the ngspice operating points in `design/sky130/operating.csv`.

## Devices

The OTA branch current Ib is 15 uA with K = 3, so each input device carries Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is 12 units of MB4. Sizes are W / L / nf in um.

| device | type | this sizing | first cut | ID at tt (uA) |
|---|---|---|---|---|
| M0 | pfet | 59.04 / 1 / 12 | 60 / 1 / 12 | 30 |
| M1a | pfet | 23.06 / 1 / 2 | 60 / 1 / 6 | 7.5 |
| M1b | pfet | 23.06 / 1 / 2 | 60 / 1 / 6 | 7.5 |
| M2a | pfet | 23.06 / 1 / 2 | 60 / 1 / 6 | 7.5 |
| M2b | pfet | 23.06 / 1 / 2 | 60 / 1 / 6 | 7.5 |
| M3a | nfet | 35.25 / 6 / 3 | 36 / 6 / 3 | 22.5 |
| M3b | nfet | 11.75 / 6 / 1 | 12 / 6 / 1 | 7.5 |
| M4a | nfet | 35.25 / 6 / 3 | 36 / 6 / 3 | 22.5 |
| M4b | nfet | 11.75 / 6 / 1 | 12 / 6 / 1 | 7.5 |
| M11 | nfet | 11.76 / 3 / 1 | 12 / 3 / 1 | 7.5 |
| M12 | nfet | 11.76 / 3 / 1 | 12 / 3 / 1 | 7.5 |
| M5 | nfet | 23.52 / 3 / 2 | 24 / 3 / 2 | 15 |
| M6 | nfet | 23.52 / 3 / 2 | 24 / 3 / 2 | 15 |
| M7 | pfet | 72.1 / 1 / 7 | 60 / 1 / 4 | 15 |
| M8 | pfet | 72.1 / 1 / 7 | 60 / 1 / 4 | 15 |
| M9 | pfet | 59.15 / 2 / 5 | 60 / 2 / 4 | 15 |
| M10 | pfet | 59.15 / 2 / 5 | 60 / 2 / 4 | 15 |
| MB1 | nfet | 4.03 / 2 / 1 | 4 / 2 / 1 | 2.5 |
| MB2 | nfet | 16.12 / 2 / 4 | 16 / 2 / 4 | 2.5 |
| MB3 | pfet | 4.92 / 1 / 1 | 5 / 1 / 1 | 2.5 |
| MB4 | pfet | 4.92 / 1 / 1 | 5 / 1 / 1 | 2.5 |
| MB5 | pfet | 4.92 / 1 / 1 | 5 / 1 / 1 | 2.5 |
| MB6 | nfet | 0.58 / 8 / 1 | 1 / 8 / 1 | 2.5 |
| MB7 | pfet | 4.92 / 1 / 1 | 5 / 1 / 1 | 2.5 |
| MB8 | nfet | 0.58 / 8 / 1 | 1 / 8 / 1 | 2.5 |
| MB9 | nfet | 4.03 / 2 / 1 | 4 / 2 / 1 | 2.5 |
| MB10 | pfet | 0.65 / 1.5 / 1 | 1 / 1.5 / 1 | 2.5 |
| MS1 | pfet | 0.42 / 8 / 1 | 0.42 / 8 / 1 | 0.993 |
| MS2 | nfet | 10 / 0.5 / 1 | 10 / 0.5 / 1 | off |
| MS3 | nfet | 1 / 1 / 1 | 1 / 1 / 1 | off |
| MP | pfet | 2500 / 0.15 / 250 | 3000 / 0.15 / 300 | 1e+03 |

At tt (tt, 1.8 V, 27 C), VDS and the saturation margin VDS - VDSsat at 1 and 20 mA (mV). VGS and VDS are magnitudes.

| device | ID (uA) | VGS (V) | VDS 1 mA | VDS 20 mA | VOV (V) | margin 1 mA | margin 20 mA |
|---|---|---|---|---|---|---|---|
| M0 | 29.98 | 1.120 | 0.305 | 0.305 | 0.125 | 180 | 180 |
| M1a | 7.495 | 1.095 | 1.168 | 1.168 | 0.100 | 1068 | 1068 |
| M1b | 7.495 | 1.095 | 0.791 | 0.791 | 0.100 | 691 | 691 |
| M2a | 7.495 | 1.095 | 1.168 | 1.168 | 0.100 | 1068 | 1068 |
| M2b | 7.495 | 1.095 | 0.791 | 0.791 | 0.100 | 691 | 691 |
| M3a | 22.49 | 0.704 | 0.327 | 0.327 | 0.180 | 147 | 147 |
| M3b | 7.495 | 0.704 | 0.327 | 0.327 | 0.180 | 147 | 147 |
| M4a | 22.49 | 0.704 | 0.327 | 0.327 | 0.180 | 147 | 147 |
| M4b | 7.495 | 0.704 | 0.327 | 0.327 | 0.180 | 147 | 147 |
| M11 | 7.495 | 0.737 | 0.378 | 0.378 | 0.125 | 253 | 253 |
| M12 | 7.495 | 0.737 | 0.378 | 0.378 | 0.125 | 253 | 253 |
| M5 | 14.99 | 0.737 | 0.333 | 0.333 | 0.125 | 208 | 208 |
| M6 | 14.99 | 0.737 | 0.770 | 0.590 | 0.125 | 645 | 465 |
| M7 | 14.99 | 1.147 | 0.857 | 0.857 | 0.080 | 778 | 778 |
| M8 | 14.99 | 1.147 | 0.421 | 0.601 | 0.080 | 341 | 521 |
| M9 | 14.99 | 1.140 | 0.282 | 0.282 | 0.125 | 157 | 157 |
| M10 | 14.99 | 1.140 | 0.282 | 0.282 | 0.125 | 157 | 157 |
| MB1 | 2.498 | 0.645 | 0.645 | 0.645 | 0.100 | 546 | 546 |
| MB2 | 2.498 | 0.605 | 0.639 | 0.639 | 0.050 | 589 | 589 |
| MB3 | 2.498 | 1.120 | 1.155 | 1.155 | 0.125 | 1030 | 1030 |
| MB4 | 2.498 | 1.120 | 1.120 | 1.120 | 0.125 | 995 | 995 |
| MB5 | 2.498 | 1.120 | 0.736 | 0.736 | 0.125 | 611 | 611 |
| MB6 | 2.498 | 1.064 | 1.064 | 1.064 | 0.545 | 519 | 519 |
| MB7 | 2.498 | 1.120 | 0.736 | 0.736 | 0.125 | 611 | 611 |
| MB8 | 2.498 | 1.064 | 1.064 | 1.064 | 0.545 | 519 | 519 |
| MB9 | 2.498 | 0.645 | 0.371 | 0.371 | 0.100 | 271 | 271 |
| MB10 | 2.498 | 1.429 | 1.429 | 1.429 | 0.421 | 1008 | 1008 |
| MP | 1000 | 0.703 | 0.400 | 0.400 | 0.052 | 348 | 168 |

At slow_hot (ss, 1.71 V, 125 C), VDS and the saturation margin VDS - VDSsat at 1 and 20 mA (mV). VGS and VDS are magnitudes.

| device | ID (uA) | VGS (V) | VDS 1 mA | VDS 20 mA | VOV (V) | margin 1 mA | margin 20 mA |
|---|---|---|---|---|---|---|---|
| M0 | 32.94 | 0.994 | 0.347 | 0.347 | 0.152 | 194 | 194 |
| M1a | 8.236 | 0.963 | 0.946 | 0.946 | 0.122 | 824 | 824 |
| M1b | 8.236 | 0.963 | 0.665 | 0.665 | 0.122 | 543 | 543 |
| M2a | 8.236 | 0.963 | 0.946 | 0.946 | 0.122 | 824 | 824 |
| M2b | 8.236 | 0.963 | 0.665 | 0.665 | 0.122 | 543 | 543 |
| M3a | 24.71 | 0.698 | 0.417 | 0.417 | 0.228 | 189 | 189 |
| M3b | 8.236 | 0.698 | 0.417 | 0.417 | 0.228 | 189 | 189 |
| M4a | 24.71 | 0.698 | 0.417 | 0.417 | 0.228 | 189 | 189 |
| M4b | 8.236 | 0.698 | 0.417 | 0.417 | 0.228 | 189 | 189 |
| M11 | 8.236 | 0.738 | 0.281 | 0.281 | 0.159 | 122 | 122 |
| M12 | 8.236 | 0.738 | 0.281 | 0.281 | 0.159 | 122 | 122 |
| M5 | 16.47 | 0.738 | 0.281 | 0.281 | 0.159 | 122 | 122 |
| M6 | 16.47 | 0.738 | 0.717 | 0.516 | 0.159 | 558 | 357 |
| M7 | 16.47 | 1.027 | 0.674 | 0.674 | 0.098 | 577 | 577 |
| M8 | 16.47 | 1.028 | 0.239 | 0.439 | 0.098 | 141 | 342 |
| M9 | 16.47 | 1.012 | 0.337 | 0.337 | 0.151 | 186 | 186 |
| M10 | 16.47 | 1.012 | 0.337 | 0.337 | 0.151 | 186 | 186 |
| MB1 | 2.745 | 0.616 | 0.616 | 0.616 | 0.127 | 489 | 489 |
| MB2 | 2.745 | 0.565 | 0.665 | 0.665 | 0.063 | 602 | 602 |
| MB3 | 2.745 | 0.994 | 1.094 | 1.094 | 0.152 | 941 | 941 |
| MB4 | 2.745 | 0.994 | 0.994 | 0.994 | 0.152 | 841 | 841 |
| MB5 | 2.745 | 0.994 | 0.555 | 0.555 | 0.152 | 403 | 403 |
| MB6 | 2.745 | 1.155 | 1.155 | 1.155 | 0.690 | 465 | 465 |
| MB7 | 2.745 | 0.994 | 0.555 | 0.555 | 0.152 | 403 | 403 |
| MB8 | 2.745 | 1.155 | 1.155 | 1.155 | 0.690 | 465 | 465 |
| MB9 | 2.745 | 0.616 | 0.345 | 0.345 | 0.127 | 218 | 218 |
| MB10 | 2.745 | 1.365 | 1.365 | 1.365 | 0.511 | 854 | 854 |
| MP | 1000 | 0.576 | 0.310 | 0.310 | 0.058 | 252 | 51 |

At fast_cold (ff, 1.89 V, -40 C), VDS and the saturation margin VDS - VDSsat at 1 and 20 mA (mV). VGS and VDS are magnitudes.

| device | ID (uA) | VGS (V) | VDS 1 mA | VDS 20 mA | VOV (V) | margin 1 mA | margin 20 mA |
|---|---|---|---|---|---|---|---|
| M0 | 29.6 | 1.204 | 0.308 | 0.308 | 0.108 | 200 | 200 |
| M1a | 7.401 | 1.182 | 1.314 | 1.314 | 0.086 | 1228 | 1228 |
| M1b | 7.401 | 1.182 | 0.868 | 0.868 | 0.086 | 781 | 781 |
| M2a | 7.401 | 1.182 | 1.314 | 1.314 | 0.086 | 1228 | 1228 |
| M2b | 7.401 | 1.182 | 0.868 | 0.868 | 0.086 | 781 | 781 |
| M3a | 22.2 | 0.715 | 0.268 | 0.268 | 0.149 | 120 | 120 |
| M3b | 7.401 | 0.715 | 0.268 | 0.268 | 0.149 | 120 | 120 |
| M4a | 22.2 | 0.715 | 0.268 | 0.268 | 0.149 | 120 | 120 |
| M4b | 7.401 | 0.715 | 0.268 | 0.268 | 0.149 | 120 | 120 |
| M11 | 7.401 | 0.742 | 0.446 | 0.446 | 0.104 | 343 | 343 |
| M12 | 7.401 | 0.742 | 0.446 | 0.446 | 0.104 | 343 | 343 |
| M5 | 14.8 | 0.742 | 0.398 | 0.398 | 0.104 | 294 | 294 |
| M6 | 14.8 | 0.742 | 0.864 | 0.700 | 0.104 | 760 | 596 |
| M7 | 14.8 | 1.225 | 0.975 | 0.975 | 0.069 | 906 | 906 |
| M8 | 14.8 | 1.225 | 0.509 | 0.673 | 0.069 | 440 | 604 |
| M9 | 14.8 | 1.224 | 0.248 | 0.248 | 0.109 | 140 | 140 |
| M10 | 14.8 | 1.224 | 0.248 | 0.248 | 0.109 | 140 | 140 |
| MB1 | 2.467 | 0.670 | 0.670 | 0.670 | 0.084 | 586 | 586 |
| MB2 | 2.467 | 0.635 | 0.652 | 0.652 | 0.042 | 610 | 610 |
| MB3 | 2.467 | 1.204 | 1.220 | 1.220 | 0.108 | 1112 | 1112 |
| MB4 | 2.467 | 1.204 | 1.204 | 1.204 | 0.108 | 1096 | 1096 |
| MB5 | 2.467 | 1.204 | 0.879 | 0.879 | 0.108 | 771 | 771 |
| MB6 | 2.467 | 1.011 | 1.011 | 1.011 | 0.449 | 562 | 562 |
| MB7 | 2.467 | 1.204 | 0.879 | 0.879 | 0.108 | 771 | 771 |
| MB8 | 2.467 | 1.011 | 1.011 | 1.011 | 0.449 | 562 | 562 |
| MB9 | 2.467 | 0.670 | 0.416 | 0.416 | 0.084 | 333 | 333 |
| MB10 | 2.467 | 1.474 | 1.474 | 1.474 | 0.365 | 1109 | 1109 |
| MP | 1000 | 0.758 | 0.490 | 0.490 | 0.047 | 443 | 278 |

## Pass device

MP is sized for 20 mA with 50 mV of saturation margin at the corner that needs the widest device. The widths needed were 1097 um at tt, 2473 um at slow_hot, 578 um at fast_cold, so slow_hot sets it, and 5 instances of 500 um are drawn. The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a quarter of MP would leave at the full load.

| corner | load (mA) | VSG (V) | ng (V) | saturation margin (mV) | gate reserve (mV) | reserve of a quarter MP (mV) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.703 | 1.097 | 348 | 645 |  |
| tt | 20 | 0.883 | 0.917 | 168 | 465 | 233 |
| slow_hot | 1 | 0.576 | 1.134 | 252 | 558 |  |
| slow_hot | 20 | 0.777 | 0.933 | 51 | 357 | 99 |
| fast_cold | 1 | 0.758 | 1.132 | 443 | 760 |  |
| fast_cold | 20 | 0.922 | 0.968 | 278 | 596 | 384 |

## Common-mode input window

The edges are those of the drawn circuit at each corner: the lower edge of a half is where its input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values in V.

| corner | M1a/M2a | M1b/M2b | window | vref | above the floor (mV) | below the ceiling (mV) |
|---|---|---|---|---|---|---|
| tt | -0.668 to 0.580 | -0.291 to 0.580 | -0.291 to 0.580 | 0.4000 | 691 | 180 |
| slow_hot | -0.424 to 0.594 | -0.143 to 0.594 | -0.143 to 0.594 | 0.4000 | 543 | 194 |
| fast_cold | -0.828 to 0.600 | -0.381 to 0.600 | -0.381 to 0.600 | 0.4000 | 781 | 200 |

## OTA output range

The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode source at their extremes. The gate voltage that MP needs is ng. Values in V.

| corner | drawn circuit | equation 3.4 | ng at 1 mA | ng at 20 mA |
|---|---|---|---|---|
| tt | 0.452 to 1.438 | 0.305 to 1.595 | 1.097 | 0.917 |
| slow_hot | 0.576 to 1.275 | 0.387 to 1.461 | 1.134 | 0.933 |
| fast_cold | 0.372 to 1.572 | 0.252 to 1.712 | 1.132 | 0.968 |

## Bias potentials

Each window is bounded by the saturation edges of the devices that the potential biases, with the body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). Vbn1, Vbn2 and Vbp2 are set at the middle of their windows at tt by the diode legs MB8, MB6 and MB10, which carry the unit current. Windows running past a rail are cut at it. Values in V.

| corner | potential | window | value | above (mV) | below (mV) |
|---|---|---|---|---|---|
| tt | vbp1 | 0.500 to 0.805 | 0.680 | 180 | 125 |
| tt | vbp2 | 0.000 to 0.568 | 0.371 | 371 | 197 |
| tt | vbn1 | 0.884 to 1.367 | 1.064 | 180 | 303 |
| tt | vbn2 | 0.884 to 1.314 | 1.064 | 180 | 250 |
| slow_hot | vbp1 | 0.522 to 0.869 | 0.716 | 194 | 152 |
| slow_hot | vbp2 | 0.171 to 0.580 | 0.345 | 174 | 235 |
| slow_hot | vbn1 | 0.924 to 1.303 | 1.155 | 231 | 148 |
| slow_hot | vbn2 | 0.924 to 1.303 | 1.155 | 231 | 148 |
| fast_cold | vbp1 | 0.486 to 0.794 | 0.686 | 200 | 108 |
| fast_cold | vbp2 | 0.000 to 0.590 | 0.416 | 416 | 174 |
| fast_cold | vbn1 | 0.864 to 1.418 | 1.011 | 147 | 408 |
| fast_cold | vbn2 | 0.864 to 1.363 | 1.011 | 147 | 352 |

Where the printed equations of the reference thesis (section 3.1.3) and their derivations disagree, the derivation is used:

- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving 2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).
- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the engine uses the tail at vref.
- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.
- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources above ground, so their thresholds carry the body effect.

The beta multiplier (MB1 and MB2 of ratio 4) sets the unit current through Rs (res_xhigh_po_1p41, 10.99 um, 16.28 kOhm at tt), with MB2's body effect:

| corner | unit current (uA) | tail current 2Ib (uA) | Rs (kOhm) |
|---|---|---|---|
| tt | 2.498 | 29.98 | 16.28 |
| slow_hot | 2.745 | 32.94 | 18.69 |
| fast_cold | 2.467 | 29.60 | 13.84 |

K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 mirrors. At tt and Ib = 15 uA (K = 3 is drawn):

| K | OTA gm (uS) | OTA current (uA) | input-pair noise density over 4kT gamma / gm1 |
|---|---|---|---|
| 2 | 450 | 45 | 1.111 |
| 3 | 600 | 60 | 1.250 |
| 4 | 750 | 75 | 1.360 |

## Noise

The OTA's noise is referred to its input through the gain of each device's drain current to the output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the crossover the output noise is the input noise over the divider ratio.

| corner | thermal 10 Hz (nV/rtHz) | flicker 10 Hz | thermal 10 kHz | flicker 10 kHz | output, 10 Hz to 100 kHz at 20 mA (uV) |
|---|---|---|---|---|---|
| tt | 13.0 | 1167.6 | 13.0 | 45.1 | 59.9 |
| slow_hot | 15.6 | 1237.7 | 15.6 | 46.9 | 67.7 |
| fast_cold | 10.8 | 1145.7 | 10.8 | 45.0 | 55.1 |

Output noise by contributor (uV, 10 Hz to 100 kHz):

| contributor | tt | slow_hot | fast_cold |
|---|---|---|---|
| M1a | 7.8 | 8.6 | 7.5 |
| M2a | 7.8 | 8.6 | 7.5 |
| M1b | 23.5 | 25.8 | 22.4 |
| M2b | 23.5 | 25.8 | 22.4 |
| M3a | 10.7 | 10.7 | 10.9 |
| M4a | 10.7 | 10.7 | 10.9 |
| M3b | 18.5 | 18.6 | 18.9 |
| M4b | 18.5 | 18.6 | 18.9 |
| M9 | 6.5 | 7.4 | 5.9 |
| M10 | 6.5 | 7.4 | 5.9 |
| divider | 36.9 | 45.6 | 30.0 |

## Divider

The divider may draw at most 5 % of the 1 mA minimum load, so Rf + Rin is at least 28 kOhm, raised 10 times to 280 kOhm. It is drawn from N equal units of res_xhigh_po with n_in in Rin, and vref = Vout n_in / N. Of the whole-unit dividers with at most 10 units whose vref lies 50 mV inside the common-mode window of every corner (-0.093 to 0.530 V), the one nearest the middle is taken among those that keep the predicted output noise within the noise row less its margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) A / sqrt(W L) sqrt(1/n_in + 1/(N - n_in)) with A from the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po, stays within 0.3 %.

Passed over, nearer the middle but noisier than the row allows (uV):

| n_in/N | vref (V) | output noise |
|---|---|---|
| 1/6 | 0.233 | 107.4 at slow_hot |
| 1/5 | 0.280 | 91.9 at slow_hot |
| 2/10 | 0.280 | 91.9 at slow_hot |
| 2/9 | 0.311 | 84.0 at slow_hot |
| 1/4 | 0.350 | 76.0 at slow_hot |
| 2/8 | 0.350 | 76.0 at slow_hot |

Chosen: 2/7, units of 2.85 um by 65.68 um, vref 0.4000 V, ratio spread 0.203 % (one sigma).

| corner | Rf + Rin (kOhm) | current (uA) |
|---|---|---|
| tt | 329.4 | 4.25 |
| slow_hot | 378.7 | 3.70 |
| fast_cold | 280.0 | 5.00 |

## Compensation and loop

Cc is set for a crossover of 2 MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc): 13 units of cap_mim_m3_1 30 um by 17 um, 13.44 pF. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at 1 mA and tt: 1.93 kOhm (7.17 um of res_high_po_1p41). Rdamp must keep its pole with the pass gate's capacitance at least 10 times above the crossover at every corner (at most 2.33 kOhm), and should exceed 4 / (2 pi 1 GHz Cgd) (at least 15.63 kOhm).

The two bounds cross, so Rdamp is set at the damping bound, 2.33 kOhm (8.93 um), and the RF bound is not met. The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.

The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. The crossover is the last unity crossing below 1 GHz.

| corner | load (mA) | crossover (MHz) | phase margin (deg) | gain margin (dB) | loop gain at 10 kHz (dB) | PSRR at 10 kHz (dB) |
|---|---|---|---|---|---|---|
| tt | 1 | 1.95 | 86.5 | 57.6 | 45.6 | 45.6 |
| tt | 5 | 1.91 | 97.8 | 58.4 | 45.2 | 45.2 |
| tt | 20 | 1.81 | 101.5 | 60.1 | 44.8 | 44.8 |
| slow_hot | 1 | 1.61 | 89.7 | 57.2 | 43.8 | 43.8 |
| slow_hot | 5 | 1.59 | 100.2 | 57.9 | 43.5 | 43.5 |
| slow_hot | 20 | 1.47 | 103.3 | 59.9 | 42.9 | 42.9 |
| fast_cold | 1 | 2.41 | 82.8 | 57.8 | 47.6 | 47.6 |
| fast_cold | 5 | 2.34 | 95.4 | 58.8 | 47.1 | 47.0 |
| fast_cold | 20 | 2.24 | 99.7 | 60.5 | 46.7 | 46.7 |

## Quiescent current and area

The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the start-up pull-up MS1 conducts with its gate at ground. Currents in uA:

| corner | OTA | bias | start-up | divider | total |
|---|---|---|---|---|---|
| tt | 60.0 | 12.5 | 1.0 | 4.2 | 77.7 |
| slow_hot | 65.9 | 13.7 | 0.9 | 3.7 | 84.2 |
| fast_cold | 59.2 | 12.3 | 1.3 | 5.0 | 77.8 |

The area estimate is the drawn area of the devices (1770 um2), the capacitor (6630 um2) and the resistors (1349 um2), times a layout factor of 2.5 for wiring, spacing, guard rings and taps: 24372 um2. The factor is the ratio of the first cut's measured cell area to the same sum for its sizes.

## Checks

The engine holds 166 inequalities at the three corners, and every one is met. The ten with the least relative margin:

| check | where | value | limit | margin |
|---|---|---|---|---|
| divider resistance | fast_cold | 280 kOhm | 280 | +0.021 |
| PSRR at 10 kHz | slow_hot 20 mA | 42.92 dB | 42 | +0.919 |
| saturation MP | slow_hot 20 mA | 0.05138 V | 0.05 | +0.00138 |
| PSRR at 10 kHz | slow_hot 1 mA | 43.83 dB | 42 | +1.83 |
| output noise | slow_hot 20 mA | 67.74 uV | 72 | +4.26 |
| PSRR at 10 kHz | tt 20 mA | 44.76 dB | 42 | +2.76 |
| PSRR at 10 kHz | tt 1 mA | 45.63 dB | 42 | +3.63 |
| PSRR at 10 kHz | fast_cold 20 mA | 46.67 dB | 42 | +4.67 |
| PSRR at 10 kHz | fast_cold 1 mA | 47.62 dB | 42 | +5.62 |
| output noise | tt 20 mA | 59.92 uV | 72 | +12.1 |

## Predictions against the first cut

The same engine was run on the first cut's sizes, and its predictions are set against the figures that `signoff run signoff/ldo_sky130.toml on commit 9361e3b, layout netlist with C extraction` measured on the first cut's layout and against the ngspice operating points of `design/sky130/operating.csv` (schematic netlist). A prediction that misses by more than the proof's bounds (gm 25 %, phase margin 10 deg, PSRR 3 dB, noise 30 %, and the gm bound for the quiescent current) is listed at the end. The common-mode edges are not measured on the first cut, because the proof sweeps them.

| corner | load (mA) | PM predicted (deg) | PM measured | PSRR predicted (dB) | PSRR measured |
|---|---|---|---|---|---|
| tt | 1 | 97.6 | 60.4 | 47.7 | 43.9 |
| tt | 5 | 93.7 | 83.7 | 47.3 | not measured |
| tt | 20 | 86.3 | 89.6 | 46.9 | 43.8 |
| slow_hot | 1 | 94.0 | 62.0 | 45.9 | 42.4 |
| slow_hot | 5 | 78.3 | 87.1 | 45.6 | not measured |
| slow_hot | 20 | 75.8 | 93.9 | 45.1 | 42.1 |
| fast_cold | 1 | 95.2 | 56.4 | 49.7 | 46.2 |
| fast_cold | 5 | 119.8 | 78.7 | 49.2 | not measured |
| fast_cold | 20 | 129.0 | 84.5 | 48.7 | 46.2 |

| corner | noise at 20 mA predicted (uV) | measured | Iq predicted (uA) | measured |
|---|---|---|---|---|
| tt | 45.8 | 54.2 | 50.9 | 88.4 |
| slow_hot | 53.4 | 63.3 | 54.6 | 97.3 |
| fast_cold | 40.5 | 45.4 | 51.5 | 88.6 |

Cell area: 24544 um2 predicted, 24269 um2 measured.

Device bias at tt and 1 mA:

| device | VGS predicted (V) | VGS in ngspice | gm predicted (uS) | gm in ngspice | gm error (%) |
|---|---|---|---|---|---|
| M0 | 1.093 | 1.118 | 381.5 | 434.3 | -12 |
| M1a | 1.044 | 1.027 | 190.7 | 142.7 | +34 |
| M1b | 1.044 | 1.027 | 190.7 | 140.8 | +35 |
| M2a | 1.044 | 1.027 | 190.7 | 142.7 | +34 |
| M2b | 1.044 | 1.027 | 190.7 | 140.8 | +35 |
| M3a | 0.665 | 0.716 | 199.2 | 266.2 | -25 |
| M3b | 0.665 | 0.716 | 66.4 | 88.7 | -25 |
| M4a | 0.665 | 0.716 | 199.2 | 266.2 | -25 |
| M4b | 0.665 | 0.716 | 66.4 | 88.7 | -25 |
| M11 | 0.675 | 0.737 | 95.5 | 121.2 | -21 |
| M12 | 0.675 | 0.737 | 95.5 | 121.1 | -21 |
| M5 | 0.675 | 0.737 | 191.1 | 240.8 | -21 |
| M6 | 0.675 | 0.735 | 191.1 | 242.0 | -21 |
| M7 | 1.107 | 1.122 | 269.8 | 257.6 | +5 |
| M8 | 1.107 | 1.123 | 269.8 | 256.9 | +5 |
| M9 | 1.113 | 1.144 | 190.5 | 212.6 | -10 |
| M10 | 1.113 | 1.144 | 190.5 | 212.5 | -10 |
| MB1 | 0.625 | 0.663 | 39.3 | 49.1 | -20 |
| MB2 | 0.592 | 0.598 | 78.6 | 66.1 | +19 |
| MB3 | 1.093 | 1.118 | 31.8 | 39.1 | -19 |
| MB4 | 1.093 | 1.118 | 31.8 | 39.1 | -19 |
| MB5 | 1.093 | 1.118 | 31.8 | 38.7 | -18 |
| MB6 | 0.846 | 1.043 | 9.5 | 11.9 | -20 |
| MB7 | 1.093 | 1.118 | 31.8 | 38.7 | -18 |
| MB8 | 0.846 | 1.043 | 9.5 | 11.9 | -20 |
| MB9 | 0.625 | 0.663 | 39.3 | 48.5 | -19 |
| MB10 | 1.276 | 1.320 | 11.6 | 16.4 | -29 |
| MP | 0.699 | 0.695 | 42267.7 | 15508.9 | +173 |

### Misses

24 predictions of the square-law path miss the first cut's measured figures:

- phase margin at tt and 1 mA: 97.6 deg predicted, 60.4 deg measured
- PSRR at tt and 1 mA: 47.7 dB predicted, 43.9 dB measured
- PSRR at tt and 20 mA: 46.9 dB predicted, 43.8 dB measured
- phase margin at slow_hot and 1 mA: 94.0 deg predicted, 62.0 deg measured
- PSRR at slow_hot and 1 mA: 45.9 dB predicted, 42.4 dB measured
- phase margin at slow_hot and 20 mA: 75.8 deg predicted, 93.9 deg measured
- PSRR at slow_hot and 20 mA: 45.1 dB predicted, 42.1 dB measured
- phase margin at fast_cold and 1 mA: 95.2 deg predicted, 56.4 deg measured
- PSRR at fast_cold and 1 mA: 49.7 dB predicted, 46.2 dB measured
- phase margin at fast_cold and 5 mA: 119.8 deg predicted, 78.7 deg measured
- phase margin at fast_cold and 20 mA: 129.0 deg predicted, 84.5 deg measured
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

