# Record of the searches and the margin loop

This record keeps the runs of `godwit search` that set or tried the free choices of each kit, the rounds of the margin loop on SKY130 and the earlier timings of the sizing engine. The present sizings and their figures are described in the README and in `design/<kit>/sizing_report.md`.

## Searches

Every run below made 6000 evaluations (100 points for 59 generations) with scipy 1.17.1 and numpy 2.4.6 on a machine of eight cores. The run that set a kit's present choices is described in full in `design/<kit>/search.md`. A record commit holds the choices and the search report of a run that was not adopted, and the commit after it restores the sized state.

| kit | phase-margin margin (deg) | seed | workers | time (s) | best point | committed |
|---|---|---|---|---|---|---|
| SKY130 | 14.5 | 1 | 8 | 371 | meets every check | commit a870c13 |
| SKY130 | 16 | 1 | 7 | 466 | meets every check | commit bfa8500 |
| SKY130, with the width correction | 16 | 1 | 6 | 784 | meets every check | commit e57ff5c, the present sizing |
| SKY130 | 19 | 1 | 4 | 796 | misses 2 of 462 checks, 1.272 scales | record commit 0396b7d |
| SKY130 | 19 | 2 | 8 | 378 | misses 4 of 462 checks, 0.910 scales | record commit 4345b79 |
| SG13G2, no area margin | 10 | 1 | 8 | 450 | 108.1 scales (terminal output, report not committed) | no |
| SG13G2, no area margin | 10 | 2 | 6 | 555 | misses 46 of 462 checks, 99.4 scales | commit a870c13 |
| SG13G2 | 10 | 2 | 4 | 854 | misses 51 of 462 checks, 114.3 scales, and 40 with the width correction and the diode-connected bias devices solved at their own VDS (engine of commit e54c000) | the present sizing |

The width correction of the characterisation moved the SKY130 legs' gate voltages. With it, the same choices as commit bfa8500 sized again missed 1 of 462 checks (M8 5.7 mV under saturation at fs_hot and 1 mA), so the search was run again with the same margins and seed, on the engine of commit 990dfdf. Its point signed off OPEN on only the two listed faults (signoff run of commit e57ff5c). The next commit solves each diode-connected bias device at its own VDS instead of 0.5 V, which moves no size of that point, and it still meets every check. With both changes the sizing of commit bfa8500 misses 9 checks (M9 and M10 under their saturation margin and the Vbp2 window's upper edge at each locked corner), and its choices sized again miss 2 (M9 and M10 1.7 mV under their margin at fast_cold and 1 mA).

Until commit 9de9101 the search wrote its choices and report straight into `design/<kit>/`, so each run above was adopted by its own commit.

## Margin loop on SKY130

The loop margins follow the plan's margin loop. Each round sets the phase-margin margin at least at the largest error measured on the previous point, searches, and signs off the new point. The plan allows three rounds.

| round | margin (deg) | largest error that set it | outcome |
|---|---|---|---|
| 1 | 14.5 | 14.28 deg at ss_cold and 20 mA, sizing before the search (crossings' run of commit 267da8e) | feasible point, commit a870c13 |
| 2 | 16 | 15.59 deg at ss_cold and 20 mA, first round's point (crossings' run of commit a870c13) | feasible point, commit bfa8500 |
| 3 | 19 | 18.75 deg at fast_cold and 20 mA, second round's point (signoff run of commit bfa8500) | no feasible point on either seed |

The second round's search started from a first population that does not hold the choices of the first round's point (`design/sky130/search.md`). Its point met every binding row in its signoff run and its crossings' run.

In the third round seed 1 missed the phase margin by 0.19 deg at fs_hot and 1 mA and the saturation of M0 by 10.8 mV at ss_cold and 1 mA. Seed 2 missed the area by 460 um2, the phase margin by 0.22 deg at fs_hot and 1 mA, and the PSRR by 0.18 dB at ss_cold and by 0.04 dB at fast_cold_high, both at 20 mA. The second round's point misses 19 deg by up to 2.81 deg at fs_hot and 1 mA. The loop therefore stopped with the second round's point and its 16 deg margin, and `signoff/pending` lists the margin as under the measured error (`godwit:miss:phase_margin_margin_sky130`).

The largest errors are at 20 mA, where the phase margin measures about 100 deg against the 45 deg row. At 1 mA, where the row binds, the errors are +4.7 to +5.5 deg at the locked corners and +0.9 to +10.0 deg at the crossings.

## Searched points against the sizing before the search

Each figure is predicted by the gm/ID path, with the figure of the point's own signoff run in brackets.

| sizing | noise at tt, 20 mA (uV) | noise at slow_hot, 20 mA (uV) | quiescent current at tt (uA) | area estimated (um2) | area drawn (um2) |
|---|---|---|---|---|---|
| before the search (commit a9dd5f4) | 61.4 (59.4) | 66.7 (67.4) | 126.0 (118.7) | 36776, one factor | 38951 |
| first round (commit a870c13) | 52.4 (51.3) | 58.6 (59.6) | 132.2 (123.6) | 31619 | 31494 |
| second round (commit bfa8500) | 57.1 (53.4) | 60.3 (60.3) | 125.3 (116.6) | 29879 | 36379 |
| second round's margins, searched again with the width correction (commit e57ff5c), the present sizing | 52.0 (51.2) | 57.8 (59.0) | 133.8 (122.9) | 37531 | 36105 |

The area estimate gives each part its own factor, measured by `layout/sky130/area_parts.py` on the drawn block of the sizing before the search (38951 um2): the MIM array with MP and the resistors under it, the OTA and bias devices beside it, and a closure factor for the bounding box. The "one factor" estimate is that sizing's own report, made before the factors per part. The estimate came 0.4 % over the first round's layout and 17.9 % under the second's, so both specs files hold an area margin of 0.18. The cause of the second round's error has not been analysed.

## Earlier timings of the sizing engine

`make bench-size` on commit 16cdd97 (2026-12-24, eight cores, every run on core 0), before the search and its `choices.toml`, printed the table below. On SG13G2 `godwit size` stopped at the headroom bound, so its time is not that of a whole sizing. From commit a870c13 to commit 9de9101 the target copied no `choices.toml` into its scratch project and stopped on both kits.

| kit | median of 5 sizings (s) | `godwit size` (s) | ngspice runs | operating point (s) | median / operating point |
|---|---|---|---|---|---|
| SKY130 | 0.645 | 3.02 | 0 | 0.715 | 0.90 |
| SG13G2 | 0.588 | 0.83, stopped at the headroom bound | 0 | 0.127 | 4.62 |

A run of the same engine just before gave 0.451 s for SKY130 and 0.532 s for SG13G2. The run on commit ef62fc4, before the crossings were analysed, gave 0.221 s and 0.146 s. On the commit before the grid lookups (56123f1) one such sizing took 13.2 s on SKY130 and 16.2 s on SG13G2 (one run of each on that tree, not pinned to a core).
