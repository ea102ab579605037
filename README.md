# Huimo current-mode primitives

Huimo is a library of current-mode primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim). It is built to carry the asynchronous binary-tree MIN/MAX circuit of "Flexible and Low Power Binary-Tree Current Mode Min/Max Nonlinear Filters Realized in CMOS Technology" (sections 2 and 2.1). Its cells so far are the multi-copy current mirror, the matched pair, the transmission-gate switch, the transresistance comparator and three logic gates for the enables. One input feeds up to ten independent copies, every copy is drawn in common centroid with dummies and a guard ring, and LVS sees each copy as its own device.

## What you need

| Tool | Where it comes from |
|---|---|
| ngspice 45, KLayout, Magic, Netgen | the chip machine image |
| the IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk) |
| `signoff` | the machine's sign-off command, which the project needs for sign-off |
| Python 3.10, 3.11 or 3.12 with venv | the system, and PyPI for the pinned packages in requirements.txt. hdl21 does not install on 3.13, so `make` takes the first of python3, python3.12, python3.11 and python3.10 that fits, and stops with a message when none does |

Every package that the plan names is served. The schematics are hdl21 generators with ihp-hdl21, so the Jinja2 fallback is not used.

## Building

Run `make` from the repository's root. It sets up `.venv` with the pinned hdl21, ihp-hdl21, Jinja2, NumPy, pytest, klayout and matplotlib packages. It then writes every schematic netlist to build/spice/CELL.spice and every layout to build/gds/CELL.gds, and prints the time that each step took.

You build the layouts alone with `make layouts`, which runs `klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds`. You can add `-rd cell=NAME[,NAME]` to build some cells only, or `-rd records=FILE` to build from your own JSON records.

Run `make test` to run the tests, the guard ring check and the wide-line space check on every layout, the switch's node leakage check (`make check-leakage`) and the comparator's run over corners, crossings and bias on its extracted netlist (`make check-comparator`, which calls `signoff extract`), and the plain 10-copy banks' step, pin and gate line bench at the corners and crossings (`make bank-step`, which also calls `signoff extract` and writes build/bank_step/bank_step.md). You can check guard rings yourself with `python3 -m currentmode.guardring CELL.gds ...`, and its `--help` explains the rule it applies. You can check the wide-line space rules yourself with `python3 -m currentmode.widespace CELL.gds ...` (`make check-widespace` for every built layout). It applies the kit's M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR with the values of the kit's DRC rule file, and it also measures the space between two parts of one polygon.

Run `make sizing` to repeat the sizing study. It sweeps the kit's devices with ngspice, runs a pair Monte Carlo, checks the size table against the plan's conditions and writes doc/sizing.md. It takes about a minute and is not part of CI, which runs only the study's tests.

Run `make area` after a sign-off run to print the gate area, cell area and gate density of every cell from signoff's figures, and the sum over the tree's banks. Run `make mirror-deck` after you change a mirror record. It rewrites benches/mirror_mc.sp, which measures every copy of the twenty mirrors, and signoff/mirror_copies.toml, the project's rows that hold the copies of mirror_p1 to p9 and mirror_n1 to n9 to the specification's copy limits. Run `make mirror-table` after a sign-off run to write doc/mirror_copies.md, the mean and sigma of every copy of every mirror from that run's figures. Run `make datasheet-plots` after a sign-off run to redraw the plots of the pair, switch, comparator and mirror datasheets. Run `make crossings` to run the shortest bench of each cell family at the four crossings of the corners and rewrite doc/crossings.md. It stops with an error while a figure misses there, so it is not part of CI.

## Sign-off

The project is signed off by `signoff run signoff/primitives.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that stand in signoff/pending, and each of those rows gives its reason. .ci/run builds everything from source, runs both commands above and then the sign-off, and prints signoff/pending.

## Cells

| Cell | Contents | Datasheet |
|---|---|---|
| mirror_p1 to mirror_p10 | PMOS reference and 1 to 10 copies | doc/mirror.md |
| mirror_n1 to mirror_n10 | NMOS reference and 1 to 10 copies | doc/mirror.md |
| pair_p, pair_n | matched pair with its own gates and drains and a common source, A B B A | doc/pair.md |
| switch_tg | transmission gate with its own enable inverter | doc/switch.md |
| comparator | transresistance comparator with a MAX/MIN select | doc/comparator.md |
| replica | replica of the comparator's first inverter, giving its switching point | doc/comparator.md |
| inv, nand2, and2 | logic gates for the enables | doc/gates.md |

## Repository

| Path | Contents |
|---|---|
| currentmode/records.py | one parameter record a cell, read by both generators |
| currentmode/kit.py | the kit's layers, rules, PCell and model names |
| currentmode/schematic/ | hdl21 schematic generator, one module a cell family |
| currentmode/layout/ | klayout.db layout generator, run under `klayout -zz`, with drawing helpers and one module a cell family |
| currentmode/pattern.py | common-centroid placement of series units, for banks and pairs |
| currentmode/sizing.py | the sizing study's size table, conditions and report |
| currentmode/area.py | area and gate density from signoff's figures |
| currentmode/guardring.py | the project's guard ring check |
| currentmode/widespace.py | the project's wide-line space check |
| benches/ | ngspice testbenches, the per-copy table, the pair histogram, the switch leakage study, the comparator's corner table and plot, the bank step bench, the crossings run, the sizing sweeps, and the schematic studies of the bank options (bank_study, cascode_study, instage_study, buffer_study) |
| signoff/ | sign-off configurations, the specification's locked limits, the project's per-copy rows and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheets (doc/mirror.md with doc/mirror_copies.md, doc/pair.md, doc/switch.md, doc/comparator.md, doc/gates.md), the crossings report (doc/crossings.md), the sizing study (doc/sizing.md) and the design review table (doc/design_review.rst) |

## Known issues

The sign-off's DRC runs the kit's KLayout deck, whose rules for the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) measure only between two polygons. Those rules do not measure the space between two parts of one polygon. `signoff run signoff/primitives.toml --only drc` on the layouts of commit 429b16f passed 0.18 um notches between wide fingers of the ring's net in 21 cells, where M1.e asks 0.22 um. The project's wide-line space check measures both and runs in `make test`, and the planted fault dummy_plate_per_row shows that it catches such a notch. The row widespace:kit_deck in signoff/pending keeps this open.

No known rule break stands open in the cells. When a layout breaks a kit rule or a project limit that the sign-off does not show, and it can't be mended, it is listed here by its sign-off name (such as primitives:drc:mirror_n1/M1.e) with its figure.
