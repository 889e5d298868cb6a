# isowave

isowave characterises IHP SG13G2 standard cells in ngspice for teams that sign off hot automotive
corners. Every number in a model it writes comes from its own ngspice runs on the kit's transistor
netlists. The kit's shipped Liberty files are read only for their header, index grids and arc
structure.

## 1. Use

Two commands do all the set-up. The first installs the Python packages into `.venv` and
characterises the cells of `cells.txt` at every corner, writing `build/lib/isowave_sg13g2_CORNER.lib`:

    make

The second installs the same packages and runs the tests:

    make test

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The machine's default PDK is another kit,
so isowave always runs ngspice with `PDK=ihp-sg13g2`.

The command itself is `isowave`, with four subcommands. Only `ecsm` is built so far. `drive`, `net`
and `correlate` exit with code 2 and the line "not built yet".

    isowave ecsm cells.txt --corner hot125 -o lib/

The options shared by all subcommands are listed below.

| option | default | meaning |
|---|---|---|
| --corner NAME | all four | corner from signoff/isowave.limits.toml, repeatable |
| --jobs N | the number of cores | ngspice processes at once |
| --build DIR | build | run folders, cache and reports |
| --no-cache | off | simulate again where a cached result exists |
| --keep-waves | off | keep the raw wrdata files |

Each cell is checked against fresh ngspice runs at points between its grid points, and points are
added to its grid where a check misses 5% or 2 ps. A cell that still misses is left out of that
corner's library, and the command names it on stderr with its worst error. The summary table is
printed and written to build/reports/ecsm/, with a CSV of every check point and an error histogram
for each cell and corner.

Exit code 2 means bad input (an unknown cell, corner or kit, an empty cell list, a missing kit
file), with one line on stderr and nothing written. Exit code 1 means a failed ngspice run, with
its deck named.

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

    PATH=$PWD/.venv/bin:$PATH signoff run signoff/isowave.toml

The configuration is signoff/isowave.toml. It includes the locked limits, names each corner's
written library, and adds the project's own check-point benches. Parts of the plan that are not
built yet stand in signoff/pending, one row each. CI prints that list and fails if a row there
names an accuracy gate.

## 4. CI

`.ci/run` installs the packages, runs `make test`, characterises afresh, runs the sign-off whole,
prints signoff/pending, and reads every written Liberty in OpenSTA (any warning fails) and in Yosys,
which maps tests/cases/inv_buf.v onto it. It must end within 60 minutes on two cores.

## 5. Packages

Python 3.11 with numpy, scipy, pandas, lmfit, matplotlib, liberty-parser and pytest, pinned in
pyproject.toml and taken from PyPI. Simulation runs on ngspice 45 with the kit's `.spiceinit`
copied beside each deck.
