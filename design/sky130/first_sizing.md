# First sizing of rfc_ldo on SKY130

The first cut of the regulator follows the nominal design point of the plan, with the changes that the corners forced. It is sized from the equations below and from single-device operating points of the kit's models, not by the sizing tool. The device figures quoted here come from `ngspice -b design/sky130/device_probe.sp` at tt and 27 C. The sizes themselves are in `first_sizing.toml`. The drawn block is now sized by `godwit size` (see `sizing_report.md`), and this cut stays as the hand-calculated reference that the report sets beside the tool's sizing.

## OTA current and transconductance

The bias generator is a beta multiplier of ratio 4 (MB2 against MB1) with Rs of 20 kOhm (res_xhigh_po, 1.41 um by 14 um). In weak inversion its unit current is n Ut ln 4 / Rs, about 2.5 uA, and it settles somewhat higher because the devices sit in moderate inversion. M0 is twelve unit widths of the PMOS mirror (W 5 um, L 1 um each), so the tail carries 2Ib of about 30 uA and each input device Ib/2 of about 7.5 uA.

| quantity | value | source |
|---|---|---|
| input device M1a to M2b | W 60 um, L 1 um, 6 fingers | |
| VSG of an input device at 7.5 uA | 1.02 V | device probe |
| gm of an input device | 125 uS (gm/ID 16.6) | device probe |
| OTA transconductance (K+1) gm1 | 500 uS | K = 3 |
| quiescent current of the OTA, (K+1) Ib | about 60 uA | |

The input devices have their bulk on the tail node, in a well of their own. With the bulk at vdd the body effect would add about 0.1 V to VSG and move the upper edge of the common-mode window down by as much.

## Common-mode window and vref

The PMOS threshold of about 1.0 V sets the upper edge of the input window (thesis equation 3.3): Vin,max = VDD - |Vov0| - |Vov1b| - |VTHP|, about 0.6 V at tt and at fast_cold. The lower edge, VOV4b + VTHN - |VTHP|, lies below ground. The divider is therefore counted first and vref follows from the counts. Seven identical units with two in Rin give a ratio of 2/7 and vref = 1.4 V x 2/7 = 0.400 V. A tap of 3/14 would put vref nearer the middle of the usable window (0.30 V), but it raises the noise gain from 3.5 to 4.7, so both the divider's noise and the OTA's offset at the output grow by a third. With 0.400 V the upper edge still leaves about 0.19 V at every locked corner.

## Divider

The divider current is 1.4 V over 286 kOhm, 4.9 uA, under 5 % of the 1 mA minimum load. Each unit is res_xhigh_po 2.85 um wide and 57 um long, about 40.9 kOhm. The kit gives the body a mismatch of 4.64 %/sqrt(W L), so one unit has a spread of 0.37 % and the ratio Rin/(Rf + Rin) a spread of (1 - 2/7) x 0.37 % x sqrt(1/2 + 1/5) = 0.22 %. A 1.41 um unit of the same resistance would give 0.44 %, which takes most of the 2 % accuracy window at three sigma once the OTA offset is added.

## Mirrors and cascodes

The K:1 mirrors M3a/M3b and M4a/M4b are long (L 6 um) and run near gm/ID 11 at tt, because their flicker noise reaches the output multiplied by K. At 7.5 uA M3b has VGS 0.70 V and a saturation voltage of 0.16 V. Vbn1 and Vbn2 come from two identical diode legs (W 1 um, L 8 um) and are long enough to hold the folding nodes near 0.35 V at tt. The folding nodes must sit at least 50 mV above the saturation voltage of M3 and M4 and leave the same margin to M5 and M6 below, at every corner, and the legs track the cascodes because both run in strong inversion. M11 and M12 are replicas of M5 and M6 at half the current, so the diode side of each mirror sees the same drain voltage as its output side. The PMOS load M9/M10 and its cascodes M7/M8 are 60 um wide to keep their saturation voltages near 0.15 V, because the OTA output must rise to about 1.2 V at 1 mA on the slow_hot corner.

## Pass device

MP is six instances of W 500 um, L 0.15 um, 50 fingers each, 3000 um in all. At 20 mA and tt its gate sits at 0.87 V and its saturation voltage is 0.18 V against a VSD of 0.40 V. At slow_hot the VSD falls to 0.31 V and the saturation voltage of this width is 0.23 V, which leaves more than the required 50 mV. At 1 mA the gate is at 1.10 V and gm is 15.4 mS.

## Compensation

Cc is thirteen cap_mim_m3_1 units of 30 um by 17 um, 13.3 pF at 2 fF/um2. The loop crossover is then

    fc = (Rin/(Rf + Rin)) Gm / (2 pi Cc) = 0.286 x 500 uS / (2 pi x 13.3 pF) = 1.7 MHz,

so the loop gain at 10 kHz is about 170 (44.7 dB), which leaves about 4 dB for the PSRR row at tt and 2 dB at slow_hot. The output pole at 1 mA is gm(MP)/(2 pi Cout) = 2.4 MHz. Rz (res_high_po, 1.41 um by 18 um, about 4.4 kOhm) puts the zero 1/(2 pi Rz Cc) at 2.7 MHz, near that pole, so the 1 mA case keeps its phase margin.

At 5 and 20 mA the output pole moves to 10 MHz and beyond, and above the zero the loop gain stays nearly flat at fc/fz (0.63, or -4 dB, at tt) until the next poles. That shelf must stay well below unity at every corner, or the crossover jumps out to the pass-gate and mirror poles. The three quantities pull against each other: the PSRR row wants fc high, the 1 mA phase margin wants fz near the 1 mA output pole, and the shelf wants fz well above fc. The cut of commit 5425165 had Cc of 12 units, Rz of 28 um and Rdamp of 13 um. On it, `signoff sim signoff/ldo_sky130.toml stb --schematic --corner slow_hot --at iload=5m` gave a gain margin of 3.1 dB, and the tran bench showed the load step ringing near 10 MHz.

Rdamp (res_high_po, 1.41 um by 6 um, about 1.7 kOhm) sits between ng and the pass gate. With the gate capacitance of MP near 5 pF its pole lies near 19 MHz, about ten times the crossover. It is still about nine times 1/(2 pi 1 GHz Cgd), with Cgd of MP near 0.9 pF. The plan's 5 kOhm would put the pole at 6 MHz, too close to the crossover of this loop.

## Budgets

| quantity | estimate at tt |
|---|---|
| quiescent current, divider included | about 80 uA (OTA 60, bias 13, divider 4.9) |
| divider noise at the output, 10 Hz to 100 kHz | sqrt(4 k T x 58.4 kOhm) / 0.286 x sqrt(100 kHz) = 34 uV |
| OTA noise at the output | mostly flicker of M3b, M4b and the input devices |
| ratio spread of the divider (one sigma) | 0.22 % |
| cell area | Cc about 6600 um2 and MP about 3000 um2 of active area, with MP and the resistors under the capacitor |
