# godwit-sizer

godwit-sizer sizes, draws and signs off a low-dropout regulator that feeds the base of an RF power-amplifier stage. The regulator, `rfc_ldo`, is a recycled folded-cascode OTA driving a PMOS pass device, after the reference thesis (A low-voltage, low-current CMOS regulator for integrated RF amplifiers, chapters 3 to 5). It regulates 1.4 V from a 1.8 V supply for loads of 1 to 20 mA with 1 nF at the output. SKY130 is the default kit, and IHP SG13G2 is sized but not yet drawn.

## The design

| port | function |
|---|---|
| `vdd` | supply, 1.8 V nominal |
| `vss` | ground |
| `vref` | reference input, vout times the divider ratio |
| `vout` | regulated output, 1.4 V nominal, 1 to 20 mA |
| `vsense` | top of the feedback divider, tied to `vout` at the load |

`rfc_ldo` holds two subcircuits and the output stage, written by `godwit netlist` from the tool's sizing.

| part | devices | function |
|---|---|---|
| `rfc_ota` | M0 to M12 | PMOS input pair M1a, M1b, M2a and M2b on the tail M0, recycled K:1 NMOS mirrors M3a, M3b, M4a and M4b with their cascodes M11 and M12, folding cascodes M5 and M6, and the cascoded PMOS load M7 to M10 |
| `ota_bias` | MB1 to MB10, MS1 to MS3, RS | beta-multiplier reference with its start-up, and the legs that set Vbp1, Vbp2, Vbn1 and Vbn2 |
| output stage | MP1 to MPn, Rdamp, Rz, Cc1 to Ccn, R1 to Rn | the pass device as repeated instances, the damping resistor from the OTA output `ng` to the pass gate `pg`, the Miller capacitor with its zero resistor from `ng` to `vout`, and the divider units from `vsense` through `fb` to ground |

The port names, the device names and the roles follow the reference thesis. The sizing engine sizes every device twice, once from the measured gm/ID tables of `char/<kit>/` and once by the square law, and holds both results to the corners and limits of the sign-off. The design choices that stay fixed are in `specs/<kit>.toml`, and the free choices that the search sets are in `design/<kit>/choices.toml`.

## Getting started

    make size     # sizes rfc_ldo on SKY130 and writes design/sky130/
    make check    # runs the tests and the sizing benchmark, builds the sizing, the netlist and the
                  # layout under build/, and runs the whole sign-off

Both commands set themselves up on a fresh machine: they create a Python environment in `build/venv` and install the package `godwit` with numpy, scipy, spicelib, pytest and klayout from PyPI, at the versions pinned in `pyproject.toml`, which made the committed results. `.ci/run` installs the system tools where they are missing and then runs `make check`.

## Commands

Every command takes `--root` (the project folder, by default the current one). The tool is run as `build/venv/bin/python -m godwit` or as `godwit` inside the environment.

| command | reads | writes |
|---|---|---|
| `godwit size --kit K` | `specs/K.toml`, `design/K/choices.toml`, the limits file, `char/K/` | `design/K/sizing.json` (gm/ID path), `sizing_square.json` (square law) and `sizing_report.md` |
| `godwit netlist --kit K` | `design/K/sizing.json` | `design/K/rfc_ldo.spice` and `bench.inc` (SKY130 only) |
| `godwit check --kit K` | `design/K/` | nothing, and fails where a view is not that of its `sizing.json` |
| `godwit search --kit K` | as `godwit size` | `build/search/K/choices.toml` and `search.md`, or the folder of `--out` |
| `godwit adopt --kit K` | `build/search/K/`, or the folder of `--from` | `design/K/choices.toml` and `search.md` |
| `godwit study --kit K` | as `godwit size`, and the `[[study]]` list of `specs/K.toml` | `design/K/study.md` |
| `godwit crossings --kit K` | `specs/K.toml` | `signoff/ldo_K_crossings.toml` |
| `godwit measured --kit K --run R --commit C` | a signoff run's folder | `design/K/measured.csv`, or with `--crossings` `crossings_measured.csv`, or with `--first-cut` `first_cut_measured.csv` |
| `godwit operating --kit K` | `design/K/rfc_ldo.spice` and `bench.inc`, or with `--first-cut` `first_sizing.toml` | `design/K/operating.csv`, or with `--first-cut` `first_cut_operating.csv` |
| `godwit char --kit K` | the kit's models | `char/K/<condition>/<device>.csv`, the width correction `<device>_widths.csv` beside it, and `char/K/summary.csv` |
| `godwit passives --kit K` | the kit's models | `char/K/passives.csv` |
| `godwit compare --kit K` | `char/K/` | `char/K/comparisons.csv` |
| `godwit char-doc` | `char/` | `doc/characterisation.md` and its plots in `doc/char/` |
| `godwit bench-size` | as `godwit size` | nothing outside `build/bench-size/`, and prints its timings |
| `godwit times FOLDER` | a signoff run's folder | nothing, and prints the time of each bench and fault |

`--out F` points `size`, `netlist` and `check` at another folder than `design/K/`. The make targets wrap these commands.

| target | what it runs |
|---|---|
| `make size` | `godwit size` and `godwit netlist` into `design/$(KIT)/` |
| `make built` | the same into `build/design/$(KIT)/`, which the layout and the benches read |
| `make layout` | `make built`, then the Magic device generation and the KLayout placement into `build/gds/` |
| `make char` | `godwit char`, `passives` and `compare` on both kits, then `godwit char-doc` |
| `make operating` | `godwit operating` |
| `make bench-size` | `godwit bench-size` on one core |
| `make test` | pytest |
| `make signoff` | `godwit check`, `make layout` and `signoff run signoff/ldo_sky130.toml` |
| `make check` | `make test`, `make bench-size` and `make signoff` |

Every command exits with one of four statuses. The help of each command lists the statuses that it returns for its own outcomes.

| status | meaning |
|---|---|
| 0 | the command is done, and a sizing or a search meets every check |
| 1 | a design misses a check: a sizing (refused, or written with `--misses`) or the best point of a search (after its files are written) |
| 2 | a refused input or a usage error, and the failure of `godwit check`, `godwit compare` or `godwit bench-size` |
| 3 | an error of the tool itself, printed with its traceback |

## Sizing

`godwit size --kit K` sizes every device on the gm/ID path and on the square-law path, analyses both at each locked corner and at each corner crossing that `specs/K.toml` lists, and writes the gm/ID result to `sizing.json`. The netlist, `bench.inc` and the layout are built from `sizing.json`. The report, `sizing_report.md`, sets the two paths side by side and holds the predictions against the figures of a signoff run of the same sizing (`design/K/measured.csv`, copied by `godwit measured`). A sizing that misses a check is not written unless `--misses` is given, and then every miss is listed in the report.

The crossings are the corners that no locked corner covers: ss at -40 C, ff at 125 C and the low supply, sf and fs at both temperature ends, and the two locked extremes with the passives at the opposite extreme to the transistors. At each crossing the engine holds the phase margin and PSRR with the margins of the locked corners and requires every device in saturation. `godwit crossings` writes the sign-off configuration with every crossing as a corner, which is run outside CI on a built layout (`signoff run signoff/ldo_sky130_crossings.toml --only spec`).

The hand sizing of `design/sky130/first_sizing.toml` stays as a reference, and the report compares both paths with its measured figures.

## Search

`godwit search --kit K` sets the free choices within the ranges of the `[search]` table of `specs/K.toml`: K, Ib, the length and gm/ID of each OTA role, the lengths of the bias legs, the crossover, the divider's units and the length of MP. It runs scipy's differential evolution from a fixed seed with a population and a generation count that make the number of evaluations exact, deferred updating and no polishing. Each point is sized and analysed as `godwit size` does and ranked by the sum of its checks' shortfalls, each divided by a fixed scale of its kind, then by the noise and quiescent-current stretch rows, then by its area. The search prints a line per generation and writes its choices and its report, `choices.toml` and `search.md`, into `build/search/K/` or the folder of `--out`, which must lie outside `design/`. `godwit adopt --kit K` copies both files into `design/K/`, whether or not the point meets every check, and refuses a folder that lacks either of them or holds the files of two searches. The search is not part of `make check`, which sizes from the committed choices. `doc/searches.md` records every search run, the margin loop on SKY130 and the earlier timings of the engine.

`godwit study --kit sg13g2` sizes the alternatives listed in `specs/sg13g2.toml` around the searched point, holds each to every check, and writes `design/sg13g2/study.md` with the headroom bound per corner and what each choice misses.

## Present figures

SKY130 is sized from the search of commit e57ff5c (sizing 258db0efec29), run again once the characterisation had its width correction. The figures below are the worst over the three locked corners and the loads of each row, measured by the signoff run of commit e57ff5c on the layout netlist with C extraction (`design/sky130/measured.csv`), and predicted by the gm/ID path.

| row | limit | measured | where | predicted |
|---|---|---|---|---|
| accuracy | -2 to 2 % | -0.0214 % | tt | -0.0030 % |
| quiescent current | 300 uA (stretch 150 uA) | 137.0 uA | slow_hot | 146.2 uA |
| phase margin | at least 45 deg | 67.73 deg | fast_cold, 1 mA | 75.82 deg |
| output noise, 10 Hz to 100 kHz | 80 uV (stretch 30 uV) | 59.01 uV | slow_hot, 20 mA | 57.78 uV |
| PSRR at 10 kHz | at least 40 dB | 41.73 dB | slow_hot, 20 mA | 42.75 dB |
| area | 50000 um2 | 36105 um2 | drawn cell | 37531 um2 |

The output noise misses its 30 uV stretch row, and the quiescent current meets its own. The crossings' run of commit e57ff5c (`design/sky130/crossings_measured.csv`) met every binding row, with the least phase margin 56.38 deg at slow_hot_low and 1 mA and the least PSRR 41.12 dB at ss_cold and 20 mA, and missed the quiescent current's stretch row at the hot crossings (200.7 uA at fs_hot against 150 uA). The gm/ID path predicts the phase margin 7.2 to 8.1 deg high at 1 mA at the locked corners and 3.5 to 11.7 deg high at the crossings, and up to 19.25 deg high at 20 mA (ss_cold), which `signoff/pending` lists. The bias potentials Vbp1, Vbp2, Vbn1 and Vbn2 lie within 7.5 mV of the ngspice operating point at each locked corner and 1 mA (`godwit operating` on sizing 258db0efec29, `design/sky130/operating.csv`).

SG13G2 is sized from the best point of its search, which missed 51 of 462 checks when it ran and misses 40 with the width correction (`design/sg13g2/sizing_report.md`, written by `godwit size --kit sg13g2 --misses`). The OTA's stack has no room at 1 mA, and the output noise and PSRR miss their margins by 0.6 uV and 1.2 dB. `signoff/pending` keeps it as `godwit:sizing:gmid`, the first of three recorded attempts. SG13G2 has no netlist or layout yet.

## Sign-off

`signoff run signoff/ldo_sky130.toml` judges the built block. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

The sign-off never writes into `design/`. `make check` sizes again from the committed choices and tables into `build/design/sky130/`, and the layout and the testbenches read that folder. `signoff/ldo_sky130.toml` lists the five files there as rebuilt views of the committed ones, so a change of the tool that moves a size or a predicted figure fails the sign-off until `make size` has been run and its output committed. The fault `stale_sizing` plants such a change (dimensions rounded to 5 nm) and must fail that check.

## Characterisation

`make char` measures the device tables of both kits in ngspice, holds each kind of tabled figure against a second simulation, measures the passive elements and the gate capacitances that the loop model needs at every locked corner and crossing, and writes `doc/characterisation.md`. The tables of the locked corners and the process corners took 64 s for SKY130 and 45 s for SG13G2 with six workers on this machine, and each device at each of the six crossing conditions took 18 to 32 s on SKY130 and 10 to 15 s on SG13G2, with both kits run at once on seven workers. The width correction adds one deck per device and condition, with one finger at each of 13 widths, every length and four drain voltages. In the run that wrote the tables and corrections of commit 990dfdf, those decks took 346 s of ngspice time in all on SKY130 (13.3 s each) and 58 s on SG13G2 (2.2 s each), and `godwit char` took 229 s for SKY130 on five workers and 130 s for SG13G2 on three, both kits at once. `make char` is not part of `make check`, whose tests rebuild one condition of one device per kit and compare every value with the committed table within 0.02 % (one unit in the fifth printed digit), and every shift of its width correction within the same 0.02 % or 1 uV.

## Sizing benchmark

`make bench-size` times the engine for each kit with every run on one core. It prints the median of five gm/ID sizings with their analysis at the locked corners and the crossings, each started with every lookup cache emptied and the tables read once before the first. It also prints the time of `godwit size --misses` as a command of its own (both paths and the report), the ngspice runs that `godwit size` starts, and the time of one ngspice operating point, with the ratio of the median to it. The operating point is the regulator's netlist with its `bench.inc` at tt and 1 mA on SKY130, and one device of the characterisation's operating-point deck on SG13G2, which has no netlist yet. The target fails where `godwit size` stops or starts ngspice, and never on a time. `make check` runs it, and its run inside `.ci/run` on a clean clone of commit 042a5d2 (2026-12-25, a machine of eight cores, every run on core 0) printed:

| kit | median of 5 sizings (s) | `godwit size --misses` (s) | ngspice runs | operating point (s) | median / operating point | sizing |
|---|---|---|---|---|---|---|
| SKY130 | 0.682 | 4.67 | 0 | 0.579 | 1.18 | meets all 462 checks |
| SG13G2 | 0.645 | 2.36 | 0 | 0.116 | 5.54 | written, misses 40 of 462 checks |

On commit b43745a, before the width correction and the present SKY130 point, the medians were 0.424 s for SKY130 and 0.646 s for SG13G2. The timing varies by up to a factor of two on this machine from run to run and from core to core. With the eight crossings a sizing no longer meets the plan's aim of 0.3 s on one core.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Magic and netgen | device generation, extraction and LVS |
| KLayout (Python module klayout) | placement and wiring of the layout, DRC |
| `signoff` | the project's sign-off, installed on the machine |
| the SKY130 and IHP SG13G2 PDKs in $PDK_ROOT | models, rules and device generators |

## Layout of the repository

| folder | contents |
|---|---|
| godwit/ | the characterisation, sizing, search and netlisting tool |
| char/ | device tables and their summary for each kit and condition, written by `godwit char` |
| specs/ | the design choices that the sizing engine starts from, one file per kit |
| design/sky130/ | the searched choices, the tool's sizing and report, the views written from it, the measured figures, and the hand sizing (`first_sizing.toml`, `first_sizing.md`) kept as a reference |
| design/sg13g2/ | the searched choices, the sizing and its report, the search report and the study of the SG13G2 design choices |
| benches/ | ngspice testbenches, shared by both kits |
| layout/sky130/ | Magic device generation and the KLayout placement script |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | the design review, the device characterisation with the comparison of the width correction's two forms (`doc/width_forms.py` and what it wrote), and the record of the searches |
| tests/ | pytest tests, their cases and fixtures |

The package `godwit/` is listed from the kits' facts upwards, and each module imports only modules listed before it.

| module | contents |
|---|---|
| `errors.py`, `files.py` | the tool's errors, and the checked reading of TOML, CSV and number tables |
| `kits.py` | the facts of each kit: device names, the characterisation settings and process corners, and how its passives are measured |
| `corners.py` | the locked corners of a limits file and the crossings of a specs file |
| `spec.py` | the specs file, the limits rows that the sizing is held to, the free choices, the study list and the search table |
| `ngspice.py` | runs of ngspice through spicelib, one thread a run |
| `char.py` | the device characterisation in ngspice, its tables and the width correction of narrow fingers |
| `tables.py`, `devices.py` | the gm/ID tables, the width correction and their lookups, and the gm/ID and square-law device models, which read a narrow finger with its correction |
| `compare.py`, `chardoc.py` | the comparison of tabled figures with a second ngspice run, and `doc/characterisation.md` |
| `passives.py`, `mismatch.py` | the measured passives and pass-gate capacitances, and the mismatch of the divider units |
| `netlist.py`, `sizing.py` | the netlist and `bench.inc` of a sizing, and `sizing.json` |
| `operating.py` | the regulator's operating points in ngspice |
| `engine/sizes.py` | the engine's form of every size, read from `sizing.json` or the hand sizing |
| `engine/circuit.py` | the operating point of the regulator at a corner and load, the windows of the common-mode input, the OTA output and the bias potentials, and the values of the passive elements |
| `engine/loop.py`, `engine/noise.py`, `engine/budgets.py` | the loop gain and PSRR by nodal analysis, the noise by contributor and the OTA's figures for each K, and the quiescent current and area |
| `engine/checks.py`, `engine/analysis.py` | the checks, and the analysis that holds a sizing to them at every corner and crossing, with the output deviation that the loop's DC gain leaves |
| `engine/parts.py`, `engine/size.py` | the sizing rule of each part, and the sizing that applies them in order |
| `measured.py` | the figures of a signoff run, and the bounds that a prediction is held to against them |
| `report/cells.py`, `report/runs.py`, `report/checks.py`, `report/crossings.py`, `report/design.py`, `report/loop.py`, `report/document.py` | the sizing report, one function a section, formatted from what the sizer hands over: the table cells, the predictions against measured runs, the checks, the crossings, the sized design, the noise, divider and loop, and the document in the order it prints |
| `sizer.py` | `godwit size`: reads the inputs, sizes and analyses both paths and the first cut, hands every figure to the report, and writes the sizing and its report |
| `study.py`, `search.py` | the study of the specs file's alternatives, and the search of the free choices |
| `bench.py`, `times.py` | the sizing benchmark, and the times of a signoff run |
| `__main__.py` | the command line |
