# godwit-sizer

godwit-sizer sizes, draws and signs off a low-dropout regulator that feeds the base of an RF power-amplifier stage. The regulator, `rfc_ldo`, is a recycled folded-cascode OTA driving a PMOS pass device, after the reference thesis (A low-voltage, low-current CMOS regulator for integrated RF amplifiers, chapters 3 to 5). SKY130 is the default kit. IHP SG13G2 follows.

## Commands

    make size     # sizes rfc_ldo on SKY130 and writes design/sky130/ (sizing.json, sizing_square.json,
                  # sizing_report.md, rfc_ldo.spice, bench.inc)
    make check    # runs the tests, builds the sizing, the netlist and the layout under build/, and runs
                  # the whole sign-off

Both commands set themselves up on a fresh machine: they create a Python environment in build/venv and install the package `godwit` with numpy, scipy, spicelib, pytest and klayout from PyPI, where every package that the project needs is served. `.ci/run` installs the system tools where they are missing and then runs `make check`.

`make char` measures the device tables of both kits in ngspice (`char/`), holds each kind of tabled figure against a second simulation and writes `doc/characterisation.md`. The committed tables of the locked corners and the process corners took 64 s for SKY130 and 45 s for SG13G2 with six workers on this machine, and each device at each of the six conditions of the crossings took 18 to 32 s on SKY130 and 10 to 15 s on SG13G2, with both kits run at once on seven workers. It is not part of `make check`, whose tests rebuild one condition of one device per kit and compare every value with the committed table within 0.02 % (one unit in the fifth printed digit).

`make size` sizes the regulator by code: `godwit size --kit sky130` reads the design choices in `specs/sky130.toml` and the corners and limits of `signoff/ldo_sky130.limits.toml`, sizes every device on two paths, and writes `design/sky130/sizing.json` from the gm/ID path (the tables of `char/sky130/`), `design/sky130/sizing_square.json` from the square-law path, and `design/sky130/sizing_report.md`, which sets the two side by side. The netlist, `bench.inc` and the layout are built from `sizing.json`. The hand sizing of `design/sky130/first_sizing.toml` stays as a reference. The report holds the predictions against committed measurements: `design/sky130/measured.csv`, the figures of a signoff run of the tool's sizing, and for the hand sizing `design/sky130/first_cut_measured.csv` and `design/sky130/first_cut_operating.csv`. `godwit measured --run build/signoff/ldo_sky130 --commit HASH` copies a run's figures (with `--first-cut` for the hand sizing), and `make operating` writes the ngspice operating points (`godwit operating --first-cut` for the hand sizing). `make char` also measures the passive elements and the gate capacitances that the loop model needs at the locked corners and the crossings of each kit (`godwit passives`, `char/<kit>/passives.csv`).

The sizing is also held at the corner crossings that `specs/<kit>.toml` lists as `[[crossing]]` tables: ss at -40 C, ff at 125 C and the low supply, sf and fs at both temperature ends, and the two locked extremes with the passives at the opposite extreme to the transistors. The supply and the temperature of a crossing are an end of the range that the locked corners span, read from the limits file. At each crossing the engine holds the phase margin and PSRR checks with the same margins as at the locked corners, and requires every device in saturation, which its loop model assumes. `make char` builds a table condition for each crossing at a process and temperature that no locked corner has. `godwit crossings --kit sky130` writes `signoff/ldo_sky130_crossings.toml`, the sign-off configuration with every crossing as a corner. It is run outside CI on a built layout (`signoff run signoff/ldo_sky130_crossings.toml --only spec`), and `godwit measured --crossings` copies its figures to `design/sky130/crossings_measured.csv`, which the sizing report sets beside the predictions.

SG13G2 is not sized. `godwit size --kit sg13g2` reads `specs/sg13g2.toml` and `signoff/ldo_sg13g2.limits.toml` and stops on the OTA output's upper window at slow_hot and 1 mA, and writes nothing. There the pass device, sized for 50 mV of saturation margin at 20 mA, leaves 0.333 V between vdd and its gate, while the PMOS load M10 and cascode M8 above the gate need 0.369 V: the least saturation voltage in the slow_hot pfet table, 0.134 V, twice, and their two 50 mV margins. No size, K, Ib or bias opens it, so opening it needs a decision on the plan's topology or margins; `signoff/pending` keeps it as `godwit:sizing:gmid`. `godwit study --kit sg13g2` sizes the alternatives listed in that file (K, the OTA current, the K:1 mirror, the crossover, the bias legs and the load devices) past that stop, holds each to every check, and writes `design/sg13g2/study.md` with the bound per corner and what each choice misses.

The sign-off never writes into `design/`. `make check` sizes again from the committed design choices and tables into `build/design/sky130/` with `godwit size --out` and `godwit netlist --out` (`make built`, which `make netlist` and `make layout` run first), and the layout and the testbenches read that folder. `signoff/ldo_sky130.toml` lists the five files there as `[[rebuilt]]` views of the committed ones, so a change of the tool that moves a size or a predicted figure fails the sign-off until `make size` has been run and its output committed. The fault `stale_sizing` plants such a change (dimensions rounded to 5 nm) and must fail that check.

`make bench-size` times the engine for each kit, with every run on one core. It prints the median of five gm/ID sizings with their analysis at the three locked corners and the crossings, as `godwit study` runs them. Each of these starts with every lookup cache emptied, and the tables are read once before the first. It also prints the time of `godwit size` as a command of its own (both paths and the report), the ngspice runs that `godwit size` starts, and the time of one ngspice operating point measured in the same run, with the ratio of the median to it. The operating point is the regulator's netlist with its `bench.inc` at tt and 1 mA on SKY130, and one device of the characterisation's operating-point deck on SG13G2, which has no netlist yet. The target fails when `godwit size` starts ngspice or stops, so it fails on SG13G2 today. The run on commit 16cdd97 (2026-12-24, a machine of eight cores, every run on core 0) printed:

| kit | median of 5 sizings (s) | `godwit size` (s) | ngspice runs | operating point (s) | median / operating point |
|---|---|---|---|---|---|
| SKY130 | 0.645 | 3.02 | 0 | 0.715 | 0.90 |
| SG13G2 | 0.588 | 0.83, stopped at the headroom bound | 0 | 0.127 | 4.62 |

The timing varies by up to a factor of two on this machine from run to run and from core to core, and a run of the same engine just before gave 0.451 s for SKY130 and 0.532 s for SG13G2. The eight crossings more than double the analysis, so a sizing no longer meets the plan's aim of 0.3 s on one core. The run on commit ef62fc4, before the crossings, gave 0.221 s and 0.146 s, and on the commit before the grid lookups (56123f1) one such sizing took 13.2 s on SKY130 and 16.2 s on SG13G2 (one run of each on that tree, not pinned to a core).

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
| design/sg13g2/ | the study of the SG13G2 design choices |
| benches/ | ngspice testbenches, shared by both kits |
| layout/sky130/ | Magic device generation and the KLayout placement script |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | the design review and the device characterisation |
| tests/ | pytest tests, their cases and fixtures |
