# godwit-sizer

godwit-sizer sizes, draws and signs off a low-dropout regulator that feeds the base of an RF power-amplifier stage. The regulator, `rfc_ldo`, is a recycled folded-cascode OTA driving a PMOS pass device, after the reference thesis (A low-voltage, low-current CMOS regulator for integrated RF amplifiers, chapters 3 to 5). SKY130 is the default kit. IHP SG13G2 follows.

## Commands

    make size     # sizes rfc_ldo on SKY130 from design/sky130/choices.toml and writes design/sky130/
                  # (sizing.json, sizing_square.json, sizing_report.md, rfc_ldo.spice, bench.inc)
    make check    # runs the tests, builds the sizing, the netlist and the layout under build/, and runs
                  # the whole sign-off

Both commands set themselves up on a fresh machine: they create a Python environment in build/venv and install the package `godwit` with numpy, scipy, spicelib, pytest and klayout from PyPI, where every package that the project needs is served. `.ci/run` installs the system tools where they are missing and then runs `make check`.

`make char` measures the device tables of both kits in ngspice (`char/`), holds each kind of tabled figure against a second simulation and writes `doc/characterisation.md`. The committed tables of the locked corners and the process corners took 64 s for SKY130 and 45 s for SG13G2 with six workers on this machine, and each device at each of the six conditions of the crossings took 18 to 32 s on SKY130 and 10 to 15 s on SG13G2, with both kits run at once on seven workers. It is not part of `make check`, whose tests rebuild one condition of one device per kit and compare every value with the committed table within 0.02 % (one unit in the fifth printed digit).

`make size` sizes the regulator by code: `godwit size --kit sky130` reads the fixed design choices and the margins in `specs/sky130.toml`, the free choices in `design/sky130/choices.toml` (written by `godwit search` and copied there by `godwit adopt`, below) and the corners and limits of `signoff/ldo_sky130.limits.toml`, sizes every device on two paths, and writes `design/sky130/sizing.json` from the gm/ID path (the tables of `char/sky130/`), `design/sky130/sizing_square.json` from the square-law path, and `design/sky130/sizing_report.md`, which sets the two side by side. The netlist, `bench.inc` and the layout are built from `sizing.json`. The hand sizing of `design/sky130/first_sizing.toml` stays as a reference. The report holds the predictions against committed measurements: `design/sky130/measured.csv`, the figures of a signoff run of the tool's sizing, and for the hand sizing `design/sky130/first_cut_measured.csv` and `design/sky130/first_cut_operating.csv`. `godwit measured --run build/signoff/ldo_sky130 --commit HASH` copies a run's figures (with `--first-cut` for the hand sizing), and `make operating` writes the ngspice operating points (`godwit operating --first-cut` for the hand sizing). `make char` also measures the passive elements and the gate capacitances that the loop model needs at the locked corners and the crossings of each kit (`godwit passives`, `char/<kit>/passives.csv`).

The sizing is also held at the corner crossings that `specs/<kit>.toml` lists as `[[crossing]]` tables: ss at -40 C, ff at 125 C and the low supply, sf and fs at both temperature ends, and the two locked extremes with the passives at the opposite extreme to the transistors. The supply and the temperature of a crossing are an end of the range that the locked corners span, read from the limits file. At each crossing the engine holds the phase margin and PSRR checks with the same margins as at the locked corners, and requires every device in saturation, which its loop model assumes. `make char` builds a table condition for each crossing at a process and temperature that no locked corner has. `godwit crossings --kit sky130` writes `signoff/ldo_sky130_crossings.toml`, the sign-off configuration with every crossing as a corner. It is run outside CI on a built layout (`signoff run signoff/ldo_sky130_crossings.toml --only spec`), and `godwit measured --crossings` copies its figures to `design/sky130/crossings_measured.csv`, which the sizing report sets beside the predictions.

`godwit search --kit K` searches the free choices within the ranges of the `[search]` table of `specs/K.toml`: K, Ib, the length and gm/ID of each OTA role, the lengths of the bias legs, the crossover, the divider's units and MP's length. It runs scipy's differential evolution from a fixed seed with a population and a generation count that make the number of evaluations exact, deferred updating and no polishing. Each point is sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of its checks' shortfalls, each divided by a fixed scale of its kind, then by the noise and quiescent-current stretch rows, then by its area. It writes `choices.toml` and `search.md` into `build/search/K/` (or the folder of `--out`), prints a line per generation, and exits with status 1 when its best point misses a check, which it still writes with every miss. `godwit adopt --kit K` (with `--from` for another folder) copies both files into `design/K/`, whether or not the point meets every check, and refuses a folder that lacks either of them. The search is not part of `make check`, which sizes from the committed choices. The runs on this machine, each of 6000 evaluations (100 points for 59 generations, scipy 1.17.1):

| kit | phase-margin margin (deg) | seed | workers | time (s) | best point | committed |
|---|---|---|---|---|---|---|
| SKY130 | 14.5 | 1 | 8 | 371 | meets every check | commit a870c13 |
| SKY130 | 16 | 1 | 7 | 466 | meets every check | commit bfa8500, the present sizing |
| SKY130 | 19 | 1 | 4 | 796 | misses 2 of 462 checks, 1.272 scales | record commit 0396b7d |
| SKY130 | 19 | 2 | 8 | 378 | misses 4 of 462 checks, 0.910 scales | record commit 4345b79 |
| SG13G2, no area margin | 10 | 1 | 8 | 450 | 108.1 scales (terminal output, report not committed) | no |
| SG13G2, no area margin | 10 | 2 | 6 | 555 | misses 46 of 462 checks, 99.4 scales | commit a870c13 |
| SG13G2 | 10 | 2 | 4 | 854 | misses 51 of 462 checks, 114.3 scales | the present sizing |

On SKY130 the loop margins follow the plan's margin loop: each round sets the phase-margin margin at least at the largest error measured on the previous point, searches, and signs off the new point. The sizing before the search had a largest error of 14.28 deg (ss_cold and 20 mA, crossings' run of commit 267da8e), so the first round took 14.5 deg; its point measured 15.59 deg at ss_cold and 20 mA (crossings' run of a870c13). The second took 16 deg, and its search started from a first population that does not hold the choices of the first round's point (`design/sky130/search.md`); its point met every binding row in its signoff run and crossings' run and measured 18.75 deg at fast_cold and 20 mA (signoff run of bfa8500). The third took 19 deg, and neither seed found a point that meets every check: seed 1 missed the phase margin by 0.19 deg at fs_hot and 1 mA and M0's saturation by 10.8 mV at ss_cold and 1 mA; seed 2 missed the area by 460 um2, the phase margin by 0.22 deg at fs_hot and 1 mA, and the PSRR by 0.18 dB at ss_cold and by 0.04 dB at fast_cold_high, both at 20 mA. The second round's point misses 19 deg by up to 2.81 deg at fs_hot and 1 mA. The plan allows three rounds, so the loop stopped: SKY130 keeps the second round's point and its 16 deg margin, and `godwit:miss:phase_margin_margin_sky130` lists the margin as under the measured error. The largest errors are at 20 mA, where the phase margin measures about 100 deg against the 45 deg row; at 1 mA, where the row binds, the errors are +4.7 to +5.5 deg at the locked corners and +0.9 to +10.0 deg at the crossings. The third round's reports stand in the record commits 0396b7d (seed 1) and 4345b79 (seed 2), whose `design/sky130/choices.toml` and `search.md` the searches wrote; the commit after them restores the sized state.

The searched point against the sizing before the search, predicted by the gm/ID path with the figures of each point's signoff run in brackets:

| sizing | noise at tt, 20 mA (uV) | noise at slow_hot, 20 mA (uV) | quiescent current at tt (uA) | area estimated (um2) | area drawn (um2) |
|---|---|---|---|---|---|
| before the search (commit a9dd5f4) | 61.4 (59.4) | 66.7 (67.4) | 126.0 (118.7) | 36776, one factor | 38951 |
| first round (commit a870c13) | 52.4 (51.3) | 58.6 (59.6) | 132.2 (123.6) | 31619 | 31494 |
| second round (commit bfa8500), the present sizing | 57.1 (53.4) | 60.3 (60.3) | 125.3 (116.6) | 29879 | 36379 |

The area estimate gives each part its own factor, measured by `layout/sky130/area_parts.py` on the drawn SKY130 block of the sizing before the search (38951 um2): the MIM array, with MP and the resistors under it, the OTA and bias devices beside it, and a closure factor for the bounding box. The "one factor" estimate in the table is that sizing's own report, made before the factors per part. The estimate came 0.4 % over the first round's layout and 17.9 % under the second's, so both specs files hold an area margin of 0.18. The cause of the second round's error has not been analysed.

SG13G2 is sized from its search's best point, which misses 51 of 462 checks: the OTA's stack has no room at 1 mA (the K:1 mirrors M3b and M4b at -1.9 mV of saturation margin at tt, the load M9 and M10 at 2.2 mV), and the output noise and PSRR miss by 0.5 uV and 0.5 dB. `godwit size --kit sg13g2 --misses` writes it with every miss listed in `design/sg13g2/sizing_report.md`, and `signoff/pending` keeps it as `godwit:sizing:gmid`, the first of the three attempts that the plan asks for. `godwit study --kit sg13g2` sizes the alternatives listed in `specs/sg13g2.toml` around the searched point (K, the OTA current, the K:1 mirror, the crossover, the bias legs, the divider and the load devices), holds each to every check, and writes `design/sg13g2/study.md` with the headroom bound per corner and what each choice misses. SG13G2 has no netlist or layout yet.

The sign-off never writes into `design/`. `make check` sizes again from the committed design choices and tables into `build/design/sky130/` with `godwit size --out` and `godwit netlist --out` (`make built`, which `make netlist` and `make layout` run first), and the layout and the testbenches read that folder. `signoff/ldo_sky130.toml` lists the five files there as `[[rebuilt]]` views of the committed ones, so a change of the tool that moves a size or a predicted figure fails the sign-off until `make size` has been run and its output committed. The fault `stale_sizing` plants such a change (dimensions rounded to 5 nm) and must fail that check.

`make bench-size` times the engine for each kit, with every run on one core. It prints the median of five gm/ID sizings with their analysis at the three locked corners and the crossings, as `godwit study` runs them. Each of these starts with every lookup cache emptied, and the tables are read once before the first. It also prints the time of `godwit size` as a command of its own (both paths and the report), the ngspice runs that `godwit size` starts, and the time of one ngspice operating point measured in the same run, with the ratio of the median to it. The operating point is the regulator's netlist with its `bench.inc` at tt and 1 mA on SKY130, and one device of the characterisation's operating-point deck on SG13G2, which has no netlist yet. The target fails when `godwit size` starts ngspice or stops, so it fails on SG13G2 today. The run on commit 16cdd97 (2026-12-24, a machine of eight cores, every run on core 0) printed:

| kit | median of 5 sizings (s) | `godwit size` (s) | ngspice runs | operating point (s) | median / operating point |
|---|---|---|---|---|---|
| SKY130 | 0.645 | 3.02 | 0 | 0.715 | 0.90 |
| SG13G2 | 0.588 | 0.83, stopped at the headroom bound | 0 | 0.127 | 4.62 |

The timing varies by up to a factor of two on this machine from run to run and from core to core, and a run of the same engine just before gave 0.451 s for SKY130 and 0.532 s for SG13G2. The eight crossings more than double the analysis, so a sizing no longer meets the plan's aim of 0.3 s on one core. The run on commit ef62fc4, before the crossings, gave 0.221 s and 0.146 s, and on the commit before the grid lookups (56123f1) one such sizing took 13.2 s on SKY130 and 16.2 s on SG13G2 (one run of each on that tree, not pinned to a core).

Every `godwit` command exits with one of three statuses, and its `--help` lists those it returns.

| status | meaning |
|---|---|
| 0 | the command is done, and a sizing or a search meets every check |
| 1 | a design misses a check, either a sizing (refused, or written with `--misses`) or the best point of a search (after its files are written) |
| 2 | a refused input or a usage error, and the failure of `godwit check`, `godwit compare` or `godwit bench-size` |

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Magic and netgen | device generation, extraction and LVS |
| KLayout (Python module klayout) | placement and wiring of the layout, DRC |
| `signoff` | the project's sign-off, installed on the machine |
| the SKY130 and IHP SG13G2 PDKs in $PDK_ROOT | models, rules and device generators |

`signoff run signoff/ldo_sky130.toml` judges the built block. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| godwit/ | the characterisation, sizing and netlisting tool |
| char/ | device tables and their summary for each kit and condition, written by `godwit char` |
| specs/ | the design choices that the sizing engine starts from, one file per kit |
| design/sky130/ | the tool's sizing and report, the views written from it, and the hand sizing (`first_sizing.toml`, `first_sizing.md`) kept as a reference |
| design/sg13g2/ | the searched choices, the sizing and its report, the search report and the study of the SG13G2 design choices |
| benches/ | ngspice testbenches, shared by both kits |
| layout/sky130/ | Magic device generation and the KLayout placement script |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | the design review and the device characterisation |
| tests/ | pytest tests, their cases and fixtures |
