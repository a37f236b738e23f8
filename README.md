# USTED

USTED is a standard-cell library for the IHP SG13G2 process, built around a
timing-error-detecting (TED) latch for a small adder pipeline that runs at a
scaled supply and flags late data. Every cell is drawn from a symbolic stick
file by the project's own C++ tools, which place devices at the kit's rule
pitch and route them on a fixed grid.

## 1. Set-up and tests

Two commands, run from the repository's root as root on a Debian machine with
the SG13G2 kit in `$PDK_ROOT`, build and test the project. Each first installs
the Debian packages that are missing and builds the C++ tools (`make setup`
does only that).

    make           # the library's views: GDS, LEF, extracted netlists, Liberty, Verilog
    make test      # views, phase block, patched latches' DRC, ctest, signoff run

`make test` ends with `signoff run signoff/usted.toml` and then prints every
row of `signoff/pending`. It then checks that the run's Monte Carlo samples
spread as the kit's mismatch parameters predict, and lists every failing
sample by seed. Only a last line of `SIGNOFF PASS` from the sign-off command
is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which CI accepts while the library is built.

## 2. Tools the project needs

The following tools must be on `PATH`. The Debian packages that the build uses
are installed by `make setup`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command (DRC, LVS, extraction, models, specification) |
| ngspice | benches and characterisation |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by `signoff` |
| cmake, g++, Boost Graph | the cell tools in `src/` |
| Python 3 with the `klayout` module (`$PYTHON_EXE`) | tests that read GDS back |

## 3. Make targets

The Makefile has one target per step. The table below lists those built so far.

| target | result |
|---|---|
| `setup` | missing Debian packages installed, then `tools` |
| `tools` | `build/tools/usted-cell` and the tests |
| `cells` | `build/gds/CELL.gds` and `build/lef/CELL.lef` for every cell |
| `views` | copies the built LEF into `lef/` for committing |
| `fault-drc` | every patch of `tests/faults/` drawn on a copy in `build/fault_drc/` and run through `signoff run --only drc`; each must be clean |
| `fault-points` | each patched latch of `fault-drc` extracted and run where the faults show, outside CI |
| `extract` | `build/extracted/CELL.spice` from `signoff extract` |
| (none) | `all`: set-up, then `cells`, `extract`, `lib` and `verilog` |
| `lib` | `build/lib/usted_tt_1p20V_25C.lib` and `usted_ss_1p08V_125C.lib` from `char/characterise.py` |
| `verilog` | `build/verilog/CELL/CELL.v`, the models with specify delays from the built tt Liberty |
| `lib-views` | copies the built Liberty into `lib/` and the built models into `cells/` |
| `compare` | `doc/compare.rst` and `doc/compare_delay.png`, USTED cells against the kit's |
| `block` | the phase block through OpenROAD-flow-scripts, in `build/block/` |
| `constraint-slews` | `doc/constraint_slews.rst`, the TED latch's constraints searched over D's and CLK's transitions, and the ways to tabulate them |
| `length-study` | `doc/length_study.rst`, the kit's LV devices against gate length |
| `k-leak` | `doc/k_leak.rst`, leakage at K and detection margin of the extracted TED latch |
| `stack-keeper` | the TED latch's stack, keeper and K leakage currents at fixed nodes |
| `inv6-dc` | switching threshold of the TED latch's inverter 6 at 0.35 V, at every corner and -40, 25 and 125 C |
| `output-stage` | the TED latch's output stage candidates run on copies of its schematic in `build/output_stage/`, outside CI (`doc/output_stage.rst` gives their figures) |
| `error-end` | the TED latch's error-end candidates run on copies of the latch of c33024d in `build/error_end/`, on the schematic and for some drawn and extracted, outside CI (`doc/error_end.rst` gives their figures) |
| `ted-table` | `doc/ted_extracted.rst` from the last `signoff run` (`char/ted_table.py --netlist schematic` writes `doc/ted_schematic.rst`, and `--command` names the command that made the runs) |
| `window` | the timing-window check of the last `signoff run` (`char/window.py`) |
| `mc-failures` | every failing or void Monte Carlo sample of the last `signoff run`, by seed (`char/mc_failures.py`) |
| `mismatch-probe` | threshold spread of the last `signoff run`'s samples against the kit's mismatch parameters (`char/mismatch_probe.py`) |
| `signoff` | `build/signoff/usted/report.json` |
| `pending` | prints `signoff/pending` |
| `test` | the whole check, as CI runs it |

## 4. Layout

The folders of the repository are listed below.

| folder | contents |
|---|---|
| `rules/` | `sg13g2.rules`, the one file of layout rule values |
| `src/` | the C++ libraries, `usted-cell` and their tests |
| `cells/CELL/` | stick file, schematic (CDL) and Verilog model of each cell |
| `lef/`, `lib/` | committed LEF and Liberty, copies of the built ones |
| `char/` | characteriser, specify writer and comparison script |
| `block/` | flow configuration and netlist of the phase block |
| `benches/` | ngspice decks for the specification and the studies |
| `signoff/` | `usted.toml`, the locked specification and the pending list |
| `tests/` | Python tests, `cases/` (own inputs), `fixtures/`, `faults/` |
| `doc/` | datasheet documents and the design review table |

## 5. Stick files

A stick file lists one device a line (name, column, n or p, gate net, width,
length, the nets on its left and right) and the cell's pins as Metal1 bars
on the routing grid. Devices of one column share their gate where both
rows hold one, and neighbours that name the same net on their facing sides
share that diffusion region. Two further statements serve large cells.

| statement | effect |
|---|---|
| `use CELL COLUMN SUFFIX inner=outer ...` | the device lines of `cells/CELL/CELL.stk`, moved right by COLUMN columns, each name followed by SUFFIX and each pin net renamed; the TED latch draws its delay chain this way |
| `space COLUMN UM` | UM of room for wiring before a column |

`usted-cell` routes a cell with rip-up and reroute first, and where that
fails by negotiation, in which every net is rerouted each round and may
cross others at a price that grows from round to round. Both are limited
by counts, and a cell that does not route is refused with the net named.
After the gap fill, each net's poly, Metal1 and Metal2 is held to the
kit's width and space rules against itself (Gat.a, Gat.b, M1.a, M1.b,
M2.a, M2.b), corners across a diagonal included. A break is covered by a
patch of the net's own layer where one fits, and otherwise the cell is
refused with the net, layer, rule and place.
