# isowave

isowave characterises IHP SG13G2 standard cells in ngspice for teams that sign off hot automotive
corners. Every number in a model it writes comes from its own ngspice runs on the kit's transistor
netlists. The kit's netlist is a schematic netlist with no layout parasitics, so the models hold
none. The kit's shipped Liberty files are read only for their header, index grids and arc
structure.

## 1. Use

Two commands do all the set-up. The first installs the Python packages into `.venv` and
characterises CI's fixed sample, the cells of `signoff/hot.cells` at hot125 (every cell of
`cells.txt` but sg13g2_mux2_1) and the cells of
`signoff/corners.cells` at cold_m40, typ25 and hot150:

    make

`make` also builds the drive macromodels of sg13g2_inv_2 at every corner and of sg13g2_buf_8 at
hot125 (`make drive` alone), and checks and reduces the nets of the SPEF cases (`make net` alone).
The second command installs the same packages and runs the tests:

    make test

`make release` builds the whole release, every cell of `cells.txt` and both drive models at all
four corners with the nets, and signs it off with signoff/isowave.toml.

`make` writes one library a corner to `build/lib/isowave_sg13g2_CORNER.lib` and its reports to
`build/reports/ecsm/CORNER/`. It starts as many ngspice processes as the machine has cores, and
`make JOBS=2` holds it to two. `PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The
machine's default PDK is another kit, so isowave always runs ngspice with `PDK=ihp-sg13g2`.

The command itself is `isowave`, which `make` installs as `.venv/bin/isowave`. It is run by that
path, or by its name once `.venv/bin` is on PATH:

    export PATH=$PWD/.venv/bin:$PATH

It has four subcommands. `ecsm`, `drive` and `net` are built. `correlate` exits with code 2 and the
line "not built yet". No timed path is gated yet, and the hot125 library fails the timed-path bound
on a path through a cell whose side input is held constant (doc/method.md, section 3).
`isowave --version` prints the version, and `isowave COMMAND --help` lists the options of a
command.

    isowave ecsm cells.txt --corner hot125 -o lib/
    isowave drive sg13g2_buf_8 --corner hot125
    isowave net tests/cases/fanout_tree.spef --check --reduce pi

The options are listed below with the commands that take them. `correlate` takes the options of
`drive`.

| option | default | meaning | ecsm | drive | net |
|---|---|---|---|---|---|
| -o, --output DIR | lib | folder for the Liberty files, isowave_sg13g2_CORNER.lib | yes | no | no |
| --corner NAME | all four | corner from the limits file, repeatable | yes | yes | no |
| --jobs N | the number of cores | ngspice processes at once | yes | yes | no |
| --build DIR | build | run folders, cache and reports | yes | yes | yes |
| --no-cache | off | simulate again where a cached result exists | yes | yes | no |
| --keep-waves | off | keep the raw wrdata files | yes | yes | no |
| --kit NAME | the limits file's kit | process kit, ihp-sg13g2 only | yes | yes | no |
| --limits FILE | signoff/isowave.limits.toml of the repository | locked limits file that names the corners | yes | yes | no |
| --check | off | check every net, which is done in any case | no | no | yes |
| --reduce pi | none | reduce each net that passes to a pi model | no | no | yes |
| --liberty FILE | none | Liberty that gives each sink's pin capacitance | no | no | yes |
| --netlist FILE | none | Verilog netlist naming each instance's cell, with --liberty only | no | no | yes |
| --pin-cap NAME | capacitance | which pin capacitance of the Liberty | no | no | yes |

A path given to `--limits` is taken from the working folder. Without it, isowave reads
signoff/isowave.limits.toml from the repository that it is installed from with `pip install -e`, as
`make` installs it, so a command run from another folder reads the same corners.

Each cell is checked against fresh ngspice runs at points between its grid points, and points are
added to its grid where a check misses 5% or 2 ps. A cell that still misses is left out of that
corner's library, and the command names it on stderr with its worst error. The summary table is
printed and written for each corner to `build/reports/ecsm/CORNER/summary.md` and `summary.json`,
beside a CSV of every check point and an error histogram for each cell. Its worst error is the
check point that uses most of its bound, which need not be the largest error in percent.

The CSV keeps the check points of every refinement round, numbered from 0 in its `round` column,
so an early round's misses that made the grid finer stay on record. The summary ranks only the rows
of the last round, which are marked `yes` in the `last_round` column, and the histogram shows only
those. The histogram has one panel for each arc, edge and figure (delay or slew), with the bound
drawn at -100% and +100% of it. `corner.png` puts every cell of the corner in one panel a figure.

Progress goes to stderr as one line a stage, naming the corner, the cell and the refinement round
with the scripts done against the total of that stage. On a terminal the line is redrawn in place,
and in a log a line is printed at each tenth of the stage.

Exit code 2 means bad input (an unknown cell, corner or kit, an empty cell list or one that is not
UTF-8 text, a missing kit file or limits file, an output or build path that is or lies under a file,
a build folder in use by another isowave process), with one line on stderr and nothing written. The
line for an unknown corner or kit lists the known ones. Exit code 1
means a failed ngspice run, with its deck named. SIGINT and SIGTERM end the ngspice processes that
isowave started and exit with 130 and 143. The libraries and reports are written under a temporary
name and renamed, so an interrupted run leaves the earlier files whole.

`isowave drive CELL` writes an ngspice subcircuit of the cell for each corner to
`build/drive/CORNER/CELL.sp`, with every table and fitted value and its bench in `CELL.json`, and
its check report to `build/reports/drive/CORNER/` (a CSV of every check point, a CSV of the port
comparisons, a histogram and a JSON of the figures). The subcircuit draws its pull-up current from
VDD and its pull-down current into VSS, and its capacitors return on both rails. The method is
described in doc/method.md, section 6. Drive handles single-input cells so far. A model that misses
one of its gates is not written, the command names it on stderr with its worst figure, and it exits
with 1. The model is kept for a look under `build/reports/drive/CORNER/left_out/`, where no bench
takes it. `python3 -m isowave.drive.subckt CELL.json` writes CELL.sp again
from its values. A sample, models/drive/sg13g2_buf_8_hot125.sp, is committed. It
was written by `isowave drive sg13g2_buf_8 --corner hot125`, as its first line says.

`isowave net FILE.spef --check --reduce pi` checks every net of a SPEF and reduces each net that
passes to a pi model. The checks run whether or not `--check` is given, because the reduction
needs them. `--liberty FILE` adds each sink's pin capacitance, with `--netlist FILE.v` naming the
instances' cells where the SPEF has no `*D`, and `--pin-cap` choosing which capacitance of the
Liberty (default `capacitance`). A `--netlist` without `--liberty` would be read for nothing, so it
is refused with exit code 2. The check report, the Elmore delay of every sink and the pi values go
to `build/reports/net/STEM/` (check.csv, elmore.csv, pi.csv, summary.json), and the pi models to
`build/net/STEM/pi.json` and `pi.sp`. A SPEF that does not parse exits with 2 and its line number.
A build path that is or lies under a file, or a build folder in use by another isowave process,
exits with 2 as for `ecsm`. A net that fails a check is marked in the report and the command exits
with 1. The SPEF is read one `*D_NET` at a time, each net checked, reduced and written before the
next, so memory follows the largest net rather than the file. Each `*D_NET` total is checked
against its `*CAP` lines, a 0 ohm resistor merges its two nodes, and a net with no `*RES` is one
lumped node. Subcircuit names in pi.sp stand for one SPEF name each, escapes included. `make net`
runs it on tests/cases/fanout_tree.spef and on the extracted fixture, with the kit's typ25
Liberty. The method is described in doc/method.md, section 7.

A cached result is used only when its stored digest and fields check out. Any other record is
simulated again, with one line on stderr naming its file.

## 2. Corners

The corners are read from the locked file signoff/isowave.limits.toml and from nowhere else.

| corner | models | vdd | temp | header and grids from |
|---|---|---|---|---|
| cold_m40 | cornerMOSlv mos_ff | 1.32 V | -40 C | sg13g2_stdcell_fast_1p32V_m40C |
| typ25 | cornerMOSlv mos_tt | 1.20 V | 25 C | sg13g2_stdcell_typ_1p20V_25C |
| hot125 | cornerMOSlv mos_ss | 1.08 V | 125 C | sg13g2_stdcell_slow_1p08V_125C |
| hot150 | cornerMOSlv mos_ss | 1.08 V | 150 C | sg13g2_stdcell_slow_1p08V_125C |

The kit ships no 150 C table. The hot150 library takes its units, thresholds and grids from the
125 C file, and its comment states that 150 C is an extrapolation of the device models.

## 3. Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off.

Three configurations are kept in signoff/, each including the locked limits file of its name.
They are listed below.

| configuration | cells | corners | run by |
|---|---|---|---|
| signoff/hot.toml | the cells of signoff/hot.cells: every cell of cells.txt but sg13g2_mux2_1 | hot125 | CI, `make signoff` |
| signoff/corners.toml | the cells of signoff/corners.cells | cold_m40, typ25, hot150 | CI, `make signoff` |
| signoff/isowave.toml | every cell of cells.txt | all four | `make release` |

Each configuration names each corner's written library and includes the project's own benches
from signoff/parts/, listed below. One configuration is run with

    PATH=$PWD/.venv/bin:$PATH signoff run signoff/hot.toml

| bench | command | compares |
|---|---|---|
| lib_CELL | `python3 -m isowave.gate` | written tables against characterisation's records at every check point, read from the cache with no simulation |
| second_CELL | `python3 -m isowave.second` | one check point of every arc state in a meas deck of its own, against the records and the written tables |
| drive_CELL | `python3 -m isowave.drive.check` | drive macromodel against the transistor netlist |
| net | `python3 -m isowave.net.bench` | Elmore delay, moments and pi models against ngspice and OpenSTA |
| steps_CELL (release only) | `python3 -m isowave.steps` | the step policy against a reference at reltol 1e-5 and a quarter of the former step |

The planted faults are the buf_8 output capacitance scaled by 1000, the pi model's capacitors
exchanged, and the input crossings of measure.py timed from the start of the ramp.

Parts of the plan that are not built yet stand in signoff/pending, one row each. CI prints that
list and fails if a row there names an accuracy gate.

## 4. CI

`.ci/run` installs the packages, runs `make test`, characterises CI's fixed sample afresh (`make
lib`, `make drive` and `make net`), runs the sign-off of signoff/hot.toml and of
signoff/corners.toml, each whole, prints signoff/pending, and reads every written Liberty in OpenSTA
(any warning fails) and in Yosys, which maps tests/cases/inv_buf.v onto it through ABC and links
a netlist of one instance of each of its cells, whose areas must add up. ABC cannot map a design
that uses every cell, because its library reader needs a two-input AND, NAND, OR or NOR gate and
none of the six planned cells is one (open item plan:views:abc_every_cell). It also reads
tests/cases/fanout_tree.spef and the fixture SPEF in OpenSTA with their netlists and the kit's typ25
Liberty (`make views`). A drive model that misses its gates, or a net of the cases that fails its
checks, fails CI after the sign-off has run. Either sign-off failing fails CI. The time of each
stage is written to build/ci-stages.tsv. CI must end within 60 minutes on two cores.

## 5. Packages

Python 3.11 with numpy, scipy, pandas, lmfit, matplotlib, liberty-parser and pytest, pinned in
pyproject.toml and taken from PyPI. Simulation runs on ngspice 45 with the kit's `.spiceinit`
copied beside each deck.
