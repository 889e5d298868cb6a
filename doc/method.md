# isowave characterisation method

## 1. Benches

Each cell is simulated at each corner from the kit's own netlist (sg13g2_stdcell.spice) with the
kit's device models (cornerMOSlv.lib, section mos_tt, mos_ss or mos_ff). The kit's netlist is a
schematic netlist with no layout parasitics, so the models hold none. A control script loads
the models once and runs one point after another with `alter` and `wrdata`. Every point starts with
`destroy all`, writes its own file, and carries its index in a column of that file, so a point whose
analysis aborted cannot hand on the previous point's waveform.

Each point echoes a marker with its index before its analysis. ngspice writes the log itself
(`-o`), which keeps the markers and its error messages in the order they were printed. The log is
scanned for "error", "aborted", "too small" and "singular", because ngspice exits with 0 after an
aborted analysis inside a control loop, and each such line is charged to the point whose marker
precedes it. A line ahead of every marker fails the whole script, and so do markers that do not
count up from 0 in steps of one. A point with a charged line has failed even when its file is
whole. The other points of its script are parsed, cached and kept.

A transient point whose analysis aborted is run once more in a script of its own, with its stop
time one largest step later, because the kit's models can stall on the last step of a run. For
example, sg13g2_a21oi_1 at hot125 with B1 falling in 18.6 ps into 108 fF and A1A2 = 10 stops with
"Timestep too small" at 11.63562 ns and settles at 11.63686 ns. A point that aborts twice fails the
run. The aborted run is never cached, and the retry is cached under its own deck. Note that the
retry does not cure every stall, because with A1A2 = 01 the same point stalls at both of these stop
times. The static, DC and AC benches have no retry, so a failed point fails its run with the point
named. The reflectometry bench keeps its own retry, which runs a stalled reflection again at a step
a few percent finer. `isowave ecsm` prints the number of points retried after an abort, and each
cell's record in summary.json gives it as abort_retries.

Two benches are used. Their decks are the templates in isowave/spice/decks/.

| bench | circuit | figures |
|---|---|---|
| static | inputs held at a logic vector, output held at vdd/2 through 1 mOhm or left open through 1 POhm | drive current for stop times, leakage per `when` state |
| transient | related pin driven by a straight ramp, side pins held, load capacitor on the output | delay, slew, internal energy, pin charge, out-of-swing bump |

The input ramp runs rail to rail, and its 20% to 80% time equals the index slew (the slew
thresholds and derate are the shipped header's). The ramp starts 10 ps into the run.

## 2. Measurements

Crossing times are taken at the last crossing of each level in the switching direction, linear
between samples. The measured figures are defined below.

| figure | definition |
|---|---|
| delay | output at output_threshold_pct minus input at input_threshold_pct |
| slew | output between the slew thresholds, divided by slew_derate_from_library |
| internal energy | supply energy over the run, less leakage, less C vdd² when the output rises. Leakage is the static bench's supply current with the output open, at the start vector up to the input's 50% crossing and at the end vector after it. |
| pin capacitance | charge drawn from the ramping source from the start to the end of the input ramp, divided by vdd. Rise and fall are kept separate, and the median over the grid is written with the minimum and maximum as the range. |
| leakage | power from every source at the `when` state, the supply and each input held high |
| bump | largest excursion beyond the starting rail before the output reaches its midpoint |
| held-output energy | an input edge that leaves the output where it is (sg13g2_mux2_1's S with A0 = A1): supply energy over the run less leakage, as internal energy with no load term. The output's largest excursion from its level is kept as its bump. |

Leakage counts the inputs as well as the supply, because gate leakage from an input held high is
drawn from the driving cell. For sg13g2_inv_2 with A high at cold_m40 the input's part is several
times the supply's.

The pin charge stops at the end of the input ramp. Charge keeps flowing into the input while the
output settles after the ramp, but a driver's own edge has ended by then. The leakage in the
internal energy comes from the static bench and not from the last samples of the run, because the
supply current there still rings by many times the leakage.

A point counts as settled when the output lies within 1% of vdd of its final rail and each of the
supply and input currents has either died down, with its mean over the last tenth of the run below
1% of its peak, or holds a steady level, with that mean within 1% of the mean over the tenth
before. The steady level is leakage. At hot150, sg13g2_nand3_1 with A rising in 2.51 ns into
300 fF draws a peak of 392 nA from the supply and leaks 4.19 nA after the edge, 1.07% of the
peak, and the mean over the last tenth moves by 4e-8 of itself. The currents are averaged because
trapezoidal integration rings from step to step once the circuit is quiet. The
stop time is estimated before the run from the drive current at vdd/2 and the load. A point that has
not settled is run once more with twice the stop time, and is a failed run if it still has not.

## 3. Grids and check points

The written grid holds every index point of the shipped table. Check points are never part of the
grid that the tables are read from. Every interval of each axis is checked at its arithmetic mean,
at every grid point of the other axis, and every cell of the grid is checked at its arithmetic
centre, because bilinear lookup errs most near the middle of an interval in linear measure. An
interval wider than 2:1 is checked at its geometric midpoint as well, because a bend inside it can
hide between the mean and the grid point below. Output slew modelled as sqrt(s0² + (kC)²), with
its bend at 5 fF, reads 4.9% at the mean of 2.5 to 10.3 fF and 5.6% at the geometric midpoint
(tests/test_grid.py::test_bend_inside_a_wide_interval_is_seen). On the shipped 7x7 grids only the
first interval of each axis is wider than 2:1, so a 7x7 grid has 134 check points.

Each check compares the table, read as a timing tool reads it (bilinear in the index values), with
the ngspice figure at that point. The bound is 5% or 2 ps, whichever is larger. Where a check point
on one axis misses, that point is added to the grid and the checks run again on the new grid, for
at most four rounds. A centre that misses adds a point on the axis whose own checks around it come
closer to their bound, unless one of its intervals gains a point already. A cell that still misses
after the last round is left out of the library and listed with its worst error.

An arc without `when` covers several side states: sg13g2_a21oi_1's B1 three, sg13g2_mux2_1's S
four, with A0 and A1 two each. Its delay, slew and energy tables are each the largest of their own
figure over those states, at every grid and check point, and its checks compare against the same
largest figure. A table that followed the slowest-delay state would jump where that state changes,
which no added point resolves: at hot125, mux2_1 A0 to X falling at 18.6 ps into 1 fF has its
slowest delay with A1 = 1 and a slew of 36.07 ps there, while A1 = 0 gives 45.29 ps. The default
group's delay is thus never below a `when` group's of the same pin, and the writer checks this at
every grid point before a library is written (tests/test_worst.py). OpenSTA carries the largest
transition over the arcs into a pin, so a path through a cell whose side input is held constant (a
tie or case analysis) takes the default group's transition. A path through sg13g2_xnor2_1 with B
held at 1 and 60 fF on Y fails the 10% timed-path bound at hot125 for that reason. The state of
the largest delay is kept per point for the ECSM waveforms of section 6 of the architecture. All
states of a cell share one grid, so a point added for a `when` group is in the default group's
tables as well.

## 4. Caching

Each point's result is stored under a SHA-256 key over the deck header, the point's control stanza,
the ngspice version line, the `.spiceinit`, every OSDI file it loads, every file reached through
`.lib` and `.include` along the sourcepath, the stored levels and thresholds, and the source of
every module that writes a control block or reduces a waveform (measure.py, benches.py,
spice/script.py and the deck templates). A change to any of these simulates the point again. Raw
waveforms are reduced to crossing times and charges and then deleted.

Each stored file holds its record and a SHA-256 digest of it. On reading, a file that is not JSON,
fails its digest or lacks a field of its kind is simulated again, and one line on stderr names it.
A transient record must hold its stop time, end voltage and settling flag, and a settled one also
its crossing times, supply and input charges and bump.

## 5. Libraries

The library of a corner is named isowave_sg13g2_CORNER. Its header copies the units, thresholds and
derate of the shipped library of that corner, with the corner's own name, voltage and temperature.
Each cell has one template for delay and one for power on its written grid, with cell_rise,
cell_fall, rise_transition and fall_transition per arc, rise_power and fall_power per arc, rise and
fall pin capacitance, leakage per state and cell_leakage_power (the mean of the states).

An input pin whose shipped cell carries its own internal_power groups (sg13g2_mux2_1's S under
`(A0 * A1)` and `(!A0 * !A1)`) gets them too: rise_power and fall_power by the input's own
transition on the written slews (a one-variable template, passive_CELL_N), each the largest
held-output energy of section 2 over the states of its `when`, measured into the grid's first load
after the last round. The shipped group without `when` on the same pin is not written. OpenSTA 3.1.0
adds such a group at duty 1 to every edge of the pin, on top of the `when` group that holds and of
the output's internal power when the output moves, whose supply energy already includes the
input's: with both written, `sta::set_debug power 3` shows S's group without `when` at duty 1.00 beside
`A0*A1` at 0.25, and an S toggle with A0 = A1 = 1 is charged twice its energy. Without it, OpenSTA
charges an S toggle that holds X the mean of the `when` group's rise and fall energy
(tests/test_passive.py::test_opensta_charges_an_s_toggle_that_holds_x, within 0.2%).

## 6. Drive macromodels

`isowave drive CELL` turns the kit netlist of a single-input cell into an ngspice subcircuit with
the same ports, after the macromodel method of the reference report "THRIS macromodels of the LVDS
driver LVDSOUTR1 and receiver LVDSINRI" (sections 5 to 7). The kit netlist is walked back from the
output to the related pin, so sg13g2_inv_2 has one inverting stage (A to Y) and sg13g2_buf_8 two
(A to net1, net1 to X). Each stage becomes a pull-up current from VDD and a pull-down current into
VSS, each a table in the stage's gate and node voltages, with capacitors on the stage's nets. The
pin drives the first gate through a lag. Nothing but the lags is fitted.

### 6.1 Benches

Each stage is measured on a copy of the cell's subcircuit in which the rail terminals of the
stage's own devices sit on taps with 0 V sources, so the pull-up and pull-down currents are read
apart from every other stage, and in which the stage's gate and node are ports. The gate is forced
by a source, which on buf_8's output stage overrides the first stage. The taps must carry the
injected current between them within 0.1% of the sweep's largest current, or the sweep fails.

| value | bench | use |
|---|---|---|
| gate levels | `.dc` of the related pin in 0.2 mV steps, the stage's gate and node probed | levels a tenth of vdd apart along the path of (gate, node) with gate moves counted twice, the rails exactly, and one level 10% of vdd past each rail (31 a stage on inv_2 and buf_8) |
| pull-up and pull-down currents | `.dc` of a current source into the node at each gate level, 3000 steps between the currents where the node passes each rail by 10% of vdd, both tap currents read | one piecewise-linear curve a level and side, breakpoints placed by least squares, every other sweep point held out and judged against 1% of the sweep's largest current |
| capacitances | `.ac` at 100 MHz with the gate at 0, 0.25, 0.5, 0.75 and 1 times vdd and 10% past each rail, the node at 13 biases from 10% below VSS to 10% above VDD, driven once at the node and once at the gate | the current of each drive into VDD, VSS, the other net and the next stage's gate, and the driven net's total |
| output R and total C | reflectometry: 50 ohm source, lossless 50 ohm line, 1 mV incident step at the quiet output, input at each rail | R from rho at the plateau; C from one pole, or from two poles when one leaves over 1% of the step, with the total held to the charge that the reflection delivered |
| the same, second fit | `.ac` admittance of the output over the band that the reflection covers | R and total C must agree with the reflection within 2% |
| quiescent R | slope of the pull-up or pull-down sweep at the rail | must agree with the reflection's R within 2% |

The rho samples within one time step of either corner of the returning ramp are left out, because
ngspice puts no time point on them. A second pole is a slow branch only when its time constant
R2 C2 is longer than C (R || 50 ohm) and the two-pole fit leaves at most 1% of the step. On
buf_8 the slow branch is the second stage's Miller capacitance seen through the first stage, which
the model holds as elements of its own. On inv_2 with A low the second pole is shorter (0.044 ps
against 0.115 ps at hot125), a real faster pole of the off NMOS drain behind its channel. It
measures R and the total and is never written.

### 6.2 What the model holds

The table below lists the elements of one stage. Voltages in the tables are taken from the rail
that each table pulls to, so the model's static levels follow VDD and VSS; its delay is valid at the
corner's vdd only, which the header says.

| element | form | source |
|---|---|---|
| pull-up | B-source from VDD into the node: the curves of the two gate levels beside VDD - gate, each in VDD - node, linear between them and flat past the ends | tap current of the pull-up sweep |
| pull-down | B-source from the node into VSS, the same in gate - VSS and node - VSS | tap current of the pull-down sweep |
| node to VDD, node to VSS | charge source on its own branch voltage | the node's `.ac` total less its couplings, shared between the rails as `.ac` shares it |
| gate to node | charge source on gate - node | the coupling seen from the node |
| pin to VDD, pin to VSS (first stage) | charge source on its own branch voltage | the pin's `.ac` total less the coupling, shared as `.ac` shares it |

The two levels are found by a balanced tree of comparisons in the B-source's expression, so
ngspice evaluates two curves a step. The first form, a sum over all levels of a weight times the
level's curve, evaluated every curve and ran inv_2's 20 benchmark transients at 0.45 times the
netlist's speed; the tree gives the same currents at about 1.8 times (the drive speed table of the results).

The expressions read their nets through numbered copies, each held by a 0 V source. ngspice puts a
global `.param` in place of a net of the same name inside a B-source expression (a testbench's
`.param vdd`, for example), and no parameter name is a number.

Each capacitance is taken along the stage's DC transfer, where each branch voltage names one gate and
node pair, so every capacitor is a function of its own branch voltage and its charge is conserved. A
capacitor is written as an auxiliary node that holds its charge in fC across 1 fF, driven by a
B-source on the branch voltage, and an F source that mirrors that current into the branch. The
breakpoints of the charge lie halfway between steps of 5% of vdd, so each rest voltage sits mid
segment. ngspice's own capacitor with a capacitance expression (`c = '...'`) was tried first and
took time steps of 40 fs for minutes on inv_2 at its slowest slew into 1 fF, at the end of the input ramp.

The coupling between a gate and its node is the one seen from the node. The transistors'
capacitances are not reciprocal, and with the mean of both sides buf_8's output slew came out 7.5%
slow at light loads. Each net keeps its own measured total, and what the couplings do not hold goes
to the rails.

The output's capacitors to the rails are scaled at each quiet state so that the output's total
there is the reflectometry's value, and the scale is linear in the output voltage between the two
states. The conducting curve of the output stage at each quiet state takes the reflectometry's R
within 1% of vdd of its rail (the DC slope there agrees with it within 2%). The planted buf_8 fault
multiplies that reflectometry capacitance by 1000.

### 6.3 Lag

The pin drives a 1 fF node through a conductance that takes one value while the input rises and
another while it falls. Each lag moves only its own edge's delays, nearly in proportion. The lags
of both edges run together at the floor of 1 fs and at 1 ps over 18 grid points (slews 1, 4 and 7
of the shipped grid, loads 1, 2 and 4), the shares of the delay and slew bounds are taken as linear
in the lag between the two best runs, the least-squares lag of that line is run, and this is done
twice. The best run of each edge is kept. A lag on its floor is reported; it stands for no lag,
which a cell whose model is already slow needs. A lag on its ceiling of 300 ps is not physical and
leaves the model out.

### 6.4 Checks

The model is measured on the benches that measured the transistor, in the same decks with the
subcircuit in place of the cell. A model that misses any row is not written, and the command names
it with its error.

| figure | bench | bound |
|---|---|---|
| delay and slew | transient at every check point of the shipped grid (section 3), both arc states | 5% or 2 ps |
| static curves | held-out sweep points | 1% of the sweep's largest current |
| reflectometry | against `.ac` and the DC slope | 2% |
| output R and total C, each input state | reflectometry on the model against the transistor | 2% |
| pin charge over the input ramp, each edge | transients at the 7 grid slews and loads 1, 2 and 4 | 5% |
| supply charge per output edge | the same transients at the 18 fit points, both rails | 10% on the rail that charges the load, 10% or 1 fC on the other |
| static output level | `.op` with VDD at 0.9 and 1.1 times vdd, the input at each rail | 1% of vdd |

The sign-off repeats every row against fresh transistor runs (signoff/parts/drive_CELL.toml), and its
planted fault is caught by the check points and by the model's own R and C row. The same inputs give
the same model: `make drive` runs buf_8 at hot125 again from the warm cache and compares both files
byte for byte. A failed reflectometry attempt is stored under its key, so the warm run takes the
same retries as the cold one.

### 6.5 Scripts of a corner

Each bench's points share one deck header, and the engine puts the points of one call into as many
scripts as there are workers. A cold build of inv_2 at hot125 started ngspice 39 times on one
worker and 54 times on two (`isowave drive sg13g2_inv_2 --corner hot125 --jobs 1` and `--jobs 2`
with an empty build folder, counted as run folders). The lag fit takes four of those calls. The
benches are not merged into one script a corner, because their decks differ in their sources and
each call needs the results of the one before (the lag runs need the tables, the checks the lags).

## 7. Nets

`isowave net FILE.spef --check --reduce pi` reads a SPEF after IEEE 1481 (header units, `*NAME_MAP`,
`*PORTS`, and each `*D_NET` with its `*CONN`, `*CAP` and `*RES`). A node of `*CAP` or `*RES` must be
a connection of its net, a `*N` node or an internal node named after the net. A coupling capacitor
may name a node of another net as its second node. A file that does not parse stops the command
with its line number, and nothing is written.

The file is read, checked and reduced one `*D_NET` at a time, and each net's rows are written
before the next net is read. Only the name map, the ports and the name of each net read so far stay
in memory, so memory is bound by the largest net and not by the file. The reports are written under
temporary names beside their own and renamed when the last net has been read, so a file that stops
parsing late still leaves no report behind. benchmarks/net_stream.py times one run on a generated
SPEF of 150 MB and prints its peak memory.

Each net is checked, and every net appears in the report, pass or fail. The checks are listed
below.

| check | fails when |
|---|---|
| drivers | no instance output or top input port drives the net, or more than one does |
| reach | a node cannot be reached from the driver through resistors |
| dangling | a node has no resistor, or one resistor and no pin |
| values | a resistor is negative or joins a node to itself, or a capacitor is negative |
| total | the `*D_NET` total differs from its `*CAP` lines, with the pin capacitance of section 7.1, by more than they are printed to |
| names | a `*D_NET` of the same name, as written, came earlier in the file |
| sink pin capacitance | with `--liberty`, a sink's cell or pin is not found |

A resistor of 0 ohm is an ideal short, as extractors write it. Its two nodes are merged into one
before the other checks, and the merge is listed in the `merged` column of check.csv with the
resistor's line. The merged node keeps the name of the driver if it holds it, else of its first pin,
else of its first node in the file. A resistor that joins a node to itself fails at any value.

A net with no resistor, as C-only extraction writes it, is lumped (`lumped` column). The reach and
dangling checks do not apply to it, all its capacitance is on one node, its Elmore delays are 0,
and its pi model is C1 = y1 with R = C2 = 0.

Totals are reported per net: ground capacitance, coupling capacitance (summed apart, and grounded
in the total and in the moments), total resistance and the `*D_NET` figure. A net that fails is
marked in build/reports/net/STEM/check.csv, gets no moment, and makes the command exit with 1 after
the reports are written.

### 7.1 The `*D_NET` total

The total of a `*D_NET` is compared with the sum of its `*CAP` lines, coupling capacitors included.
The bound is half a unit in the last printed digit of the total plus the same for every `*CAP`
line, because an extractor sums its unrounded values. In the extracted fixture 15 of the 56 totals
lie further from their lines than half a unit of their own last digit, and all lie inside the
bound. A value written as a bare 0 is taken as exact.

The header's `*DESIGN_FLOW "PIN_CAP ..."` says which pin capacitance the totals hold. NONE holds
none, INPUT_OUTPUT holds every pin of the net and INPUT_ONLY its input and bidirectional pins. A
header that names no PIN_CAP is read as INPUT_OUTPUT, the standard's default. With `--liberty`,
each named pin adds its Liberty `capacitance`, whatever `--pin-cap` picks for the moments. An output
pin with no `capacitance` attribute adds 0, the Liberty default, as the kit's outputs have none, and
a top port adds the `*L` of its connection. A pin whose cell or pin is not found fails the net.
Without `--liberty` a total that holds pin capacitance can only be checked from below, against its
`*CAP` lines alone. The `declared_check` column of check.csv names the comparison that was made, and
summary.json and the command's output say in a sentence what was added and from where.

### 7.2 Moments and pi model

For a net that passes, the driver node is held at the source and the conductance matrix G of the
other nodes is formed. C is the grounded capacitance of each node, with the sink's pin capacitance
added when a Liberty is given (`--pin-cap` picks `capacitance`, the rise or fall value, or the upper
end of its range, which is what OpenSTA uses for a maximum delay). The node voltages of a unit step
have the moments v1 = -G⁻¹C1 and v2 = -G⁻¹Cv1. The Elmore delay of a sink is its entry of
m1 = G⁻¹C1, which is exact for a tree and defined for a mesh. A sink merged into the driver by
zero-ohm resistors has an Elmore delay of 0. The driving-point admittance
Y(s) = y1 s + y2 s² + y3 s³ has y1 = ΣC, y2 = ΣC·v1 and y3 = ΣC·v2.

A net of up to 400 nodes is solved with full matrices, and a larger one with a sparse LU
factorisation, whose memory grows with the nodes and not with their square. A condition number of
G over 10¹² or any value that is not finite stops the net before a moment is taken. The condition
number is taken in the infinity norm as the largest row sum of |G| times the largest entry of G⁻¹1.
G of a net that passes its checks has no positive entry off its diagonal, so G⁻¹ has no negative
entry and the figure is exact, and for a symmetric G it is never below the 2-norm condition number.

The pi model has C1 at the driver, R, and C2 at the far end, with C2 = y2²/y3, C1 = y1 - C2 and
R = -y3²/y2³. It is written for every net that passes to build/net/STEM/pi.json and, as one
subcircuit a net with the driver node as its port, to build/net/STEM/pi.sp. OpenSTA prints the same
model with the names exchanged (its C2 is the near capacitor).

Each subcircuit name stands for one SPEF name as written, escapes included, and is the same on
every run. ngspice folds case, so a name of lower-case letters, digits and underscores is kept after
`pi_`. Any other name is written after `pe_` with each underscore doubled and every other character
as its code point in hexadecimal between two underscores, which reads back to the name alone. The
net `data_3_` thus becomes `pi_data_3_` and the net `data\[3\]` becomes `pe_data_5c__5b_3_5c__5d_`.
pi.json holds each net under its SPEF name as written, with its name without escapes (`net`), its
subcircuit name (`subckt`) and whether it is lumped.

### 7.3 Per-unit values

Per-unit wire values come from the kit's own files, and `python -m isowave.net.perunit` lists them
with their file, layer and line. The technology LEF gives RPERSQ, CPERSQDIST and EDGECAPACITANCE
for each routing layer. The ITF gives RPSQ, which is lower than the LEF's RPERSQ on every metal
(Metal2 0.088 against 0.103 ohm per square). tests/cases/fanout_tree.py writes the fanout_tree case
from the LEF values and names each one in the SPEF's header. The case has one net driven by
sg13g2_mux2_1, a Metal3 trunk of 60 um, short Metal2 branches to an input of each of the six cells of
the first release, and a 1200 um Metal2 branch to a further sg13g2_inv_2 for the planted pi fault.

### 7.4 Net bench

The sign-off's net bench (`python3 -m isowave.net.bench`) compares each figure with a second
computation on the fanout_tree case and on the extracted fixture of tests/fixtures/flow_counter.
The pin capacitance is that of the kit's typ25 Liberty. Its comparisons are listed below.

| figure | second computation | bound |
|---|---|---|
| Elmore delay | integral of v(driver) - v(sink) in an ngspice transient, the driver ramped to 1 V, run until every sink is within 1 µV | 1% |
| y1, y2, y3 of the recursion and of the pi model | fit to the net's `.ac` admittance (15 digits): Im(Y)/ω and Re(Y)/ω² as polynomials in ω², fitted over ωτ from 10⁻³ to 0.3 with τ from a first fit at low frequency, and the real part weighted by ω | 2% |
| C1, R, C2 | `report_dcalc` of OpenSTA on the driver's arc, both output edges, with the rise or fall range's upper end as pin capacitance | 2% |
| totals, Elmore and moments | hand calculation of tests/cases/three_rc.spef, or of tests/cases/zero_ohm.spef, the same net with two zero-ohm resistors | 0.001% |

The same bench writes the fanout_tree net's pi model with C1 and C2 exchanged, and with R doubled.
Each must miss both 2% bounds, and the bench prints by how much.

A net driven by a top input port, or by a cell pin with no timing arc such as sg13g2_tiehi L_HI,
has no arc for `report_dcalc`. It is compared with ngspice, left out of the OpenSTA comparison and
counted in `port_driven_nets` or `no_arc_nets`. The ngspice decks give nodes merged by zero-ohm
resistors one name and leave the resistor out, and a sink merged into the driver has no run of its
own. A lumped net has no ngspice run and is compared with OpenSTA on y1 alone, against OpenSTA's
C1 + C2, in the figures `lumped_sta_compared` and `lumped_sta_difference_pct`.

OpenSTA counts the capacitance of a lumped net otherwise. Its reduction (ReduceToPi::reducePiDfs in
parasitics/ReduceParasitics.cc) walks the resistors from the driver's node, so on a net with no
resistor it sees the capacitors on the driver's node alone, and its SPEF reader ignores the
`*D_NET` total. OpenSTA 3.1.0 gives the net out_y of tests/cases/tie_cell.spef a wire capacitance
of 1.5 fF, the capacitor at u_inv:Y, where the net holds 4 fF. isowave keeps the whole 4 fF, because
a net extracted without resistors still loads its driver with all its capacitance, and the bench
prints the difference, 167% on that net, apart from the 2% comparison of the other nets.
tests/cases/tie_cell.spef holds the tie net, a zero-ohm resistor and the lumped net, and runs in the
bench with `--case tie tests/cases/tie_cell.spef tests/cases/tie_cell.v`.

### 7.5 Coupling capacitors and OpenSTA

The reduction grounds a coupling capacitor to another net at its full value on the node of its
own net, whichever of its two nodes the `*CAP` line names first. A capacitor between two nodes of
the same net stays floating, so it adds nothing to y1 and enters y2 and y3 only. These are the
physical counts for a delay reduction with a quiet aggressor, and the reduction keeps them.

OpenSTA 3.1.0 counts the same capacitors otherwise in two cases. tests/cases/coupling holds a
victim net v, driven by a flip-flop, and an aggressor net a, joined by 1.0 fF at an internal node
of v and by 0.5 fF at the input pin of v's load. Its SPEFs list both capacitors in both orders,
once with a flat netlist and once with the load inside a submodule. The wire capacitance that
`report_net` gives for v is listed below. The `*D_NET` figure is 4 fF, or 4.25 fF with a floating
0.25 fF between two nodes of v, and the reduction counts 4 fF in every listing.
tests/test_net_coupling.py pins each figure, and the pi models of `report_dcalc` with them.

| netlist | `read_spef` option | OpenSTA's wire capacitance of v |
|---|---|---|
| flat, either order | none | 4.0 fF |
| load in a submodule, either order | none | 3.5 fF |
| load in a submodule, either order | `-keep_capacitive_coupling` | 4.0 fF |
| flat, floating 0.25 fF inside v | none or `-keep_capacitive_coupling` | 4.5 fF |
| flat | `-coupling_reduction_factor 0.5` | 4.0 fF |
| flat | `-keep_capacitive_coupling -coupling_reduction_factor 0.5` | 3.25 fF |

The order of the two nodes changes nothing. The loss comes from the netlist's hierarchy. Without
`-keep_capacitive_coupling`, the SPEF reader grounds a coupling capacitor at each of its nodes
whose net is the net of the `*D_NET` (The-OpenROAD-Project/OpenSTA, parasitics/SpefReader.cc,
SpefReader::makeCapacitor, the form with two nodes). For a pin node that net is the one the pin
meets in its own module (parasitics/ConcreteParasitics.cc, ConcreteParasiticNode::net), which is
not the top-level net when the pin's instance sits in a submodule. The capacitor is then dropped
at both ends. No warning is printed, because the reader's connection check looks through the
hierarchy (SpefReader::findParasiticNode), as does the node's external flag
(ConcreteParasiticNetwork::ensureParasiticNode). A ground capacitor at the same pin is kept,
since the form of makeCapacitor with one node compares no nets.

With `-keep_capacitive_coupling` the reader stores the capacitor between its two nodes instead.
The reduction adds the capacitors listed at each node it reaches from the driver, times the
coupling factor (parasitics/ReduceParasitics.cc, ReduceToPi::reducePiDfs), and each capacitor is
listed at both of its nodes (parasitics/Parasitics.cc, Parasitics::parasiticNodeCapacitorMap). A
capacitor to another net is then counted once at the factor, wherever its pin sits, and a
capacitor inside one net twice. The factor is 1.0 unless `-coupling_reduction_factor` is given
(parasitics/Parasitics.tcl, read_spef). In 3.1.0 it acts on kept capacitors only, although the
source read also scales the grounded ones, so the installed build differs from that source there.

OpenROAD-flow-scripts' gcd for ihp-sg13g2 sets `OPENROAD_HIERARCHICAL = 1` and keeps its adder as
the module instance _165_. Routed and extracted on this machine, it gives the 430 nets and 37 tie
cells of the routed design that the net bench was first run on. OpenSTA counts less than the `*CAP`
lines on 20 nets, 5.11 fF in all, and each of them is a top-level net that enters _165_. On each of
the 430 nets the shortfall equals the coupling capacitors at its pins in a module other than the
net's own, to within 0.00001 fF. On net _031_, driven by a flip-flop, the lines sum to 4.1951 fF and
OpenSTA counts 3.8264 fF. The two capacitors at the adder's pin _165_/_176_/B, of 0.2876 fF and
0.0811 fF, are missing, and one of them lists that pin first. The bench's pi comparison on that
design, with its tie cells passed over, gives the figures below.

| OpenSTA read | driver edges | median | worst | over 2% |
|---|---|---|---|---|
| `read_spef` | 714 | 0.00056% | 3.72% | 12 |
| `read_spef -keep_capacitive_coupling` | 714 | 0.00049% | 0.035% | 0 |

The net bench therefore reads the SPEF into OpenSTA with `-keep_capacitive_coupling`. On the flat
flow_counter fixture the option changes 5 of the 172 pi lines that `report_dcalc` prints for its 53
drivers, each in the eighth decimal of one value, from the order in which the capacitances are
summed, and on the fanout_tree case it changes nothing. Neither the gcd nor the fixture has a
capacitor between two nodes of one net. On a net that has one, OpenSTA's pi carries twice its value
in y1 and the reduction none, so the bench cannot be held to 2% there.

## 8. Second simulation

The check-point bench (`python3 -m isowave.gate`) does not simulate. It builds every check point
of the written grid as characterisation builds it, with the kit's models, and reads the record of
that point from the build's cache through an engine that starts no ngspice run. A point without a
record fails the bench and is named in its message. The records were simulated on the kit's
netlist, so the bench first checks that the sign-off's subcircuit of the cell, its cornerMOSlv.lib
section and its temperature are the same, and exits with 2 where they are not. The Liberty gives
index values to six digits, while the records are keyed by the exact points that refinement added,
so each added value is replaced by the one interval mean or geometric midpoint of two other values
of its axis that prints the same.

A fault in measure.py would then move the written tables and the check records together, and the
sign-off re-simulates neither energy nor the out-of-swing bump. The second simulation
(`python3 -m isowave.second`) therefore runs one check point of every arc state in a plain ngspice
deck of its own, measured by ngspice's `meas` statements, with the sign-off's models and netlist.
The point is the arithmetic centre of the grid cell at the middle slew and load intervals (interval
(n - 2) / 2, rounded down and counted from zero, on an axis of n points). The deck has the input
ramp, load, stop time, largest step and reltol (1e-4) of characterisation's point, and its side
pins are held by pulse sources that do not move, as characterisation holds them, because their
corners at 0 and 1 ps set the same time steps. Its figures are defined below.

| figure | deck | definition |
|---|---|---|
| delay | `meas tran ... trig ... targ`, last crossings | input_threshold_pct of the input to output_threshold_pct of the output |
| slew | `meas tran ... trig ... targ` on the output, last crossings | between the slew thresholds, divided by slew_derate_from_library |
| internal energy | `meas tran ... integ i(vvdd)` over the run, `meas ... when` at the input's 50%, `op` at the end and start vectors | vdd times the supply charge, less the start vector's supply current up to the input's 50% crossing and the end vector's after it (times vdd), less C vdd² on a rising output |
| bump | `meas ... when` at the output's last 50% crossing, then `min` or `max` of the output up to it | excursion beyond the starting rail |

A `meas` that fails, a line with "error", "aborted", "too small" or "singular", and a value that is
missing, printed twice or not a number fail the bench. Each figure is compared twice, as listed
below. The records are read through the build's cache, and a point whose key has changed (after an
edit of measure.py, for example) is simulated again with the code at hand.

| comparison | bound |
|---|---|
| delay and slew of the records | 0.25% of the deck's figure, or 0.1 ps |
| internal energy of the records | 0.2% of the deck's supply energy of the edge (vdd times the supply charge), or 0.05 fJ |
| bump of the records | 2% of the deck's figure, or 0.5 mV |
| written delay and slew tables at the point, against the largest figure over the states of the arc and edge | 5% or 2 ps |

The energy bound is a share of the supply energy because ngspice's `integ` does not sum trapezoids
over the time points, as measure.py does. On a rising output the internal energy is the small
difference of two large numbers, and the two integrals of the same current differed by up to 0.05%
of the supply energy (buf_8 at cold_m40 into 415 fF, 1.0% of its internal energy).

The differences below were measured on sg13g2_inv_2, sg13g2_buf_8 and sg13g2_nand3_1. Each is the
worst over the cell's arc states, and each use of bound is the worst over the figures.

| cell | corner | delay (fs) | slew (fs) | energy (aJ) | bump (µV) | use of bound, records (%) | use of bound, tables (%) |
|---|---|---|---|---|---|---|---|
| inv_2 | cold_m40 | 3 | 3 | 1.0 | 0.3 | 1.1 | 34.9 |
| inv_2 | typ25 | 4 | 4 | 4.7 | 0.0 | 6.6 | 34.0 |
| inv_2 | hot125 | 12 | 5 | 11.1 | 0.0 | 19.3 | 42.4 |
| inv_2 | hot150 | 32 | 2 | 8.8 | 0.3 | 15.3 | 41.9 |
| buf_8 | cold_m40 | 20 | 39 | 379.3 | 0.2 | 24.9 | 14.4 |
| buf_8 | typ25 | 23 | 25 | 7.5 | 0.1 | 1.0 | 19.1 |
| buf_8 | hot125 | 14 | 27 | 45.3 | 0.2 | 14.6 | 13.8 |
| buf_8 | hot150 | 33 | 39 | 35.2 | 0.1 | 5.6 | 13.9 |
| nand3_1 | cold_m40 | 16 | 86 | 9.6 | 148.2 | 29.6 | 43.8 |
| nand3_1 | typ25 | 29 | 151 | 20.1 | 239.1 | 47.8 | 24.4 |
| nand3_1 | hot125 | 8 | 44 | 11.7 | 109.0 | 21.8 | 4.0 |
| nand3_1 | hot150 | 14 | 40 | 11.3 | 154.9 | 31.0 | not compared |

These differences were measured with the side pins held by DC sources in the deck (commit
d9d25c5). nand3_1 differed most because characterisation holds its side pins with pulse sources
whose corners change the time steps. With pulse sources in the deck, its worst slew at typ25 (C
falling) agreed with the record in every printed digit (147.7092 ps). With DC sources, the release
at commit 0d09c13 missed on sg13g2_mux2_1 at typ25, whose bump differed by 118.5% of its 2% or
0.5 mV bound. The deck has held its side pins with pulse sources since, and the same point then
used 0.058% of the bump bound and 0.008% of the delay bound (`python3 -m isowave.second --cell
sg13g2_mux2_1` on that release's typ25 library and records). nand3_1 at hot150 was not compared in this run, because its hot150
characterisation then stopped at an unsettled point (A rising at 2.507 ns into 300 fF). The
settling rule of section 2 has taken that point since.

The bounds can tell a swapped edge or a swapped figure at every one of these points. Compared with
the record of the other edge of the same pin and side state, the least use of bound was 558% for
delay (buf_8 at hot150), 5299% for slew (inv_2 at cold_m40), 1095% for energy (buf_8 at cold_m40)
and 365% for bump (buf_8 at cold_m40), except for the bump of nand3_1 B at cold_m40, whose two
edges lie 0.09 mV apart (13%). Delay compared with slew used at least 285% (nand3_1 at typ25). A
factor of 2 in any figure misses its bound at these points, except in the internal energy of
nand3_1 A falling at typ25, which at 0.030 fJ lies below the 0.05 fJ floor.

The written energy tables, interpolated at the same points, lay within 0.26 fJ of the deck (buf_8
at cold_m40, rising output, 0.7%). The largest share was 14.6% on a falling output of nand3_1 at
typ25 whose energy is 0.030 fJ. A comparison of the energy tables at these points within 5% or
0.1 fJ would have used at most 47% of that bound (inv_2 at cold_m40, falling output, 0.068 fJ of
-2.876 fJ). That comparison is applied as the energy_table row of every cell, because without it
nothing compares the written energy of each edge apart (the sign-off compares each pin's rise plus
fall energy within a factor of 1.35).

An input edge that holds the output (section 5) gets a deck of its own for every state of the
groups written, at the check slew into characterisation's load for such edges (the grid's first
load). Its `meas` lines give the input's 50% crossing, the supply charge, the output's highest and
lowest value and, by `op`, the start and end vectors' supply currents. Its energy is the supply
energy less that leakage, and its bump the larger distance of the two extremes from the held level.
The records are compared within the bounds above, and the written table, read linearly in the slew
at the check slew, against the largest deck energy over the group's states within 5% or 0.1 fJ.
At hot125 on its full grid, characterised by `isowave ecsm` on this change with the group without
`when` still written, mux2_1's four held states used 1.0% of the energy bound and 0.1% of the bump
bound, and the three written groups 10.6% of theirs.

The planted fault tests/faults/measure_reference_shift.patch times the input crossings from the
start of the input ramp, 10 ps into the run. Applied to a copy of the project and its build at
hot125, it moved the delay use of bound from 0.004% to 3645% (inv_2), from 0.002% to 1322%
(buf_8) and from 1.3% to 1818% (nand3_1), and the sign-off reported it caught by the inv_2 delay
row.

The figures above were made at commit 624533c, before the step policy of section 9 and the
settling rule of section 2 changed the records, with the commands below. The figures of the
latest CI run and release are in doc/results.md. The libraries came from
`isowave ecsm LIST --corner CORNER -o build/lib --jobs 2` (inv_2, buf_8 and nand3_1 at cold_m40,
typ25 and hot125, inv_2 and buf_8 at hot150). Both benches ran under
`signoff run CONFIG --only spec -j 1`, with a configuration over the four corners of
isowave.limits.toml that holds them as [[bench]] entries:

    python3 -m isowave.gate --cell CELL --lib build/lib/isowave_sg13g2_{corner}.lib --records build
    python3 -m isowave.second --cell CELL --lib build/lib/isowave_sg13g2_{corner}.lib --records build --jobs 2

## 9. Time step

Every transient runs with a largest time step fixed before the run. It is set from the full input
ramp t_r (rail to rail), the load C_L and the drive resistance R, which is vdd over the static
bench's drive current at vdd/2. The output edge alone would take a step of t_e = (C_L + 5 fF) R / 25.
The step is t_e where the ramp is no longer than t_e, and the smaller of t_e and t_r / 25 otherwise.
It is never below 0.25 ps and is cut, never rounded up, to three significant digits. reltol is 1e-4.

The 5 fF stands in for the cell's own output capacitance. The 10 fF that the stop time assumes
overstates a light-load output edge by up to 3.5 times (sg13g2_xnor2_1 at hot150, 329.4 ps into
1 fF, slews 46 ps against an estimate of 160 ps). At 7 steps an edge the slew moved by up to 17%
of its bound. A ramp shorter than one step is left to ngspice, which cuts the step at both of the
ramp's corners. A ramp of one to eight steps moved delays by up to 10% of the bound, so a longer ramp
gets 25 steps of its own.

The stop time is estimated as the ramp's start (10 ps) plus t_r, five times (C_L + 10 fF) R and
150 ps. It is then rounded up to the end of the ramp plus a quarter step plus a whole number of
steps, and a rerun at twice the stop time is rounded the same way. Once the output is quiet,
ngspice steps on a grid of whole steps that starts at the end of the ramp or half a step after it,
and a stop on that grid aborts with "Timestep too small" about 1e-24 s short of the end. The
aborts seen on each grid are listed below, with those a quarter step off both grids.

| point | grid of the quiet tail | stops on the grid that aborted | a quarter step off |
|---|---|---|---|
| sg13g2_xnor2_1 at typ25, A falling with B low or B falling with A low, 2507.4 ps into 1 fF | half steps | 12 of 16 | 0 of 16 |
| sg13g2_buf_8 at cold_m40, A falling, 1885.2 ps into 312 fF | whole steps | 11 of 12 | 0 of 12 |
| sg13g2_a21oi_1 at hot125, B1 rising with A1A2 = 10, 640.8 ps into 4.837 fF | whole steps | 11 of 12 | 0 of 12 |

The other six arc states of xnor2_1 at that point, and the six of a21oi_1 B1 at 18.6 ps into
108 fF at hot125, ran through at all 288 stops tried on the two grids and a quarter step off
them. The probes ran from /tmp scripts on the engine at commit f3f1fd7 and later.

### 9.1 Reference and rule

The step policy is checked against a reference run of the same points at reltol 1e-5, with a step of
min(t_r, (C_L + 10 fF) R) / 100 and the same stop estimate. That step is a quarter of the step used
before this policy, which was min(t_r, (C_L + 10 fF) R) / 25 and at least 0.25 ps. The points are
every arc state of the cell at the first, middle and last index of each axis of the shipped grid,
nine points in all, which hold the grid's corners and centre. The rule is that no delay or slew of
the policy lies further from the reference than 10% of its bound (5% or 2 ps of the reference
figure) at any of these points, for every cell at every corner.

The study is run by `python3 -m isowave.steps --cell CELL --corner CORNER --jobs N`, which prints
each figure's shift as a share of its bound and the lines below. It can also run as a sign-off bench
command, where it takes the sign-off's models and netlist. It exits with 1 when a run fails or
nothing is compared.

| figure | meaning |
|---|---|
| largest_shift_use_of_bound_pct | largest shift of a delay or slew, as a share of its bound, in % |
| largest_delay_shift_use_of_bound_pct, largest_slew_shift_use_of_bound_pct | the same for one figure |
| compared | delay and slew figures compared |
| over_rule | figures that moved by more than 10% of their bound |
| policy_transients, reference_transients | transients simulated, reruns included |
| policy_largest_steps, reference_largest_steps | stop times over largest steps, summed over the points |
| policy_seconds, reference_seconds | wall time of the runs |

### 9.2 Candidates

The candidates below were each run by the study with `--policy NAME --jobs 1 --cache`, which takes
the reference from the cache after its first run and simulates the policy every time. Three studies
shared the machine with other work, so the time is a guide only. The step in use timed at 422 s and
475 s in two runs. The largest-step count follows from the stop times and steps alone, so it is
exact, and it is summed over the nine points of all 23 cell and corner pairs. faster/12 to settle4/25
were run at cold_m40 and hot150 only (9 pairs), and edge3f/4/25 at cold_m40 only, where each misses
the rule or comes near it. Their time is left out, because their policy runs took some points from
the cache.

| candidate | step | pairs | largest shift, % of bound | where | largest steps (millions) | policy time (s) |
|---|---|---|---|---|---|---|
| landed | min(t_r, (C_L + 10 fF) R) / 25 | 23 | 16.8 | xnor2_1 hot125, slew, 329.4 ps, 1 fF | 2.94 | 763 |
| faster/12 | min(t_r, (C_L + 10 fF) R) / 12 | 9 | 71.1 | xnor2_1 hot150, slew, 329.4 ps, 1 fF | 1.41 | |
| faster/8 | min(t_r, (C_L + 10 fF) R) / 8 | 9 | 117.2 | mux2_1 hot150, slew, 329.4 ps, 1 fF | 0.94 | |
| output/25 | sqrt(t_r (C_L + 10 fF) R) / 25 | 9 | 412.3 | mux2_1 hot150, slew, 2507.4 ps, 1 fF | 0.49 | |
| settle/25 | (C_L + 10 fF) R / 25 | 9 | 16.4 | mux2_1 hot150, delay, 329.4 ps, 300 fF | 0.60 | |
| settle/20 | (C_L + 10 fF) R / 20 | 9 | 25.4 | a21oi_1 hot150, slew, 18.6 ps, 1 fF | 0.49 | |
| settle4/25 | min(4 t_r, (C_L + 10 fF) R) / 25 | 9 | 10.5 | xnor2_1 hot150, slew, 329.4 ps, 1 fF | 1.13 | |
| edge3f/4/25 | min(4 t_r, (C_L + 3 fF) R) / 25 | 5, cold_m40 | 9.1 | xnor2_1 cold_m40, delay, 329.4 ps, 300 fF | 1.73 | |
| edge5f/1/25 | min(t_r, (C_L + 5 fF) R) / 25 | 23 | 4.7 | xnor2_1 hot125, slew, 329.4 ps, 1 fF | 3.23 | 846 |
| ramp3f/25/25 | as in use, with 3 fF | 23 | 4.5 | xnor2_1 hot125, delay, 2507.4 ps, 300 fF | 1.56 | 551 |
| ramp5f/25/12 | as in use, with t_r / 12 for a longer ramp | 23 | 6.9 | mux2_1 cold_m40, delay, 329.4 ps, 300 fF | 1.06 | 411 |
| in use | t_e, or min(t_e, t_r / 25) for a ramp longer than t_e | 23 | 4.7 | xnor2_1 hot125, slew, 329.4 ps, 1 fF | 1.28 | 475 |

The step in use was kept because it is the cheapest candidate within half of the rule everywhere.
ramp5f/25/12 spans 17% fewer steps but measured within the spread of the time, and it uses 69% of
the rule where the step in use uses 47%. The landed step breaks the rule at hot125 and hot150 on
light loads, so a step that is nowhere finer than it cannot meet the rule there.

### 9.3 Step in use, by cell and corner

The largest shift of the step in use, as a share of the bound, is given below for every cell and
corner, with the wall time of the policy's and the reference's transients on one core. The figures
were made by `python3 -m isowave.steps --cell CELL --corner CORNER --jobs 1 --cache`, three studies
at a time, each with an empty cache.

| cell | corner | largest shift, % of bound | figure and point | policy time (s) | reference time (s) |
|---|---|---|---|---|---|
| sg13g2_inv_2 | cold_m40 | 2.60 | delay, 18.6 ps, 600 fF | 6.9 | 17.2 |
| sg13g2_buf_8 | cold_m40 | 2.38 | slew, 2507.4 ps, 518.4 fF | 18.0 | 82.5 |
| sg13g2_nand3_1 | cold_m40 | 2.86 | slew, 2507.4 ps, 300 fF | 19.5 | 81.1 |
| sg13g2_a21oi_1 | cold_m40 | 3.26 | delay, 18.6 ps, 300 fF | 26.0 | 121.8 |
| sg13g2_mux2_1 | cold_m40 | 3.29 | delay, 2507.4 ps, 300 fF | 102.8 | 272.9 |
| sg13g2_xnor2_1 | cold_m40 | 3.17 | slew, 2507.4 ps, 64.8 fF | 29.3 | 154.4 |
| sg13g2_inv_2 | typ25 | 2.56 | slew, 2507.4 ps, 600 fF | 3.8 | 11.7 |
| sg13g2_buf_8 | typ25 | 2.21 | slew, 2507.4 ps, 518.4 fF | 11.4 | 43.3 |
| sg13g2_nand3_1 | typ25 | 3.99 | delay, 18.6 ps, 64.8 fF | 6.1 | 59.5 |
| sg13g2_a21oi_1 | typ25 | 3.45 | delay, 18.6 ps, 300 fF | 14.1 | 129.3 |
| sg13g2_mux2_1 | typ25 | 3.61 | slew, 2507.4 ps, 64.8 fF | 50.2 | 208.9 |
| sg13g2_xnor2_1 | typ25 | 3.11 | slew, 2507.4 ps, 64.8 fF | 16.9 | 142.4 |
| sg13g2_inv_2 | hot125 | 1.90 | slew, 329.4 ps, 129.6 fF | 3.1 | 12.2 |
| sg13g2_buf_8 | hot125 | 2.29 | slew, 2507.4 ps, 518.4 fF | 14.9 | 42.0 |
| sg13g2_nand3_1 | hot125 | 2.81 | delay, 18.6 ps, 64.8 fF | 5.8 | 110.3 |
| sg13g2_a21oi_1 | hot125 | 4.06 | delay, 18.6 ps, 64.8 fF | 13.1 | 147.1 |
| sg13g2_mux2_1 | hot125 | 3.66 | slew, 2507.4 ps, 64.8 fF | 34.4 | 242.1 |
| sg13g2_xnor2_1 | hot125 | 4.69 | slew, 329.4 ps, 1 fF | 15.0 | 203.9 |
| sg13g2_inv_2 | hot150 | 2.99 | slew, 329.4 ps, 129.6 fF | 3.8 | 13.2 |
| sg13g2_buf_8 | hot150 | 2.28 | slew, 2507.4 ps, 518.4 fF | 13.3 | 48.4 |
| sg13g2_nand3_1 | hot150 | not compared | | | |
| sg13g2_a21oi_1 | hot150 | 3.74 | delay, 18.6 ps, 64.8 fF | 12.1 | 183.2 |
| sg13g2_mux2_1 | hot150 | 3.33 | slew, 2507.4 ps, 64.8 fF | 39.6 | 273.0 |
| sg13g2_xnor2_1 | hot150 | 4.10 | delay, 2507.4 ps, 300 fF | 14.6 | 227.5 |

sg13g2_nand3_1 at hot150 was not compared, under any candidate. Its A rising edge with B and C high
at 2507.4 ps into 300 fF is a failed run, because the settling test of section 2 holds the supply
current's last tenth, 4.2 nA of leakage, against 1% of its peak, 392 nA, and the output had settled
to 20 uV.

### 9.4 Time of a library

`isowave ecsm CELLS --corner hot125 --jobs 1 --no-cache` was timed on a list of one cell, with the
step used before and with the step in use, the two runs of a cell side by side. Both made the same grid, the same
2464 and 4992 check rows and the same worst check point, and simulated the same number of points.

| cell | grid | points simulated | worst check point, use of bound | step used before (s) | step in use (s) |
|---|---|---|---|---|---|
| sg13g2_inv_2 | 9x13 | 1480 | 66% | 98 | 98 |
| sg13g2_nand3_1 | 9x9 | 2994 | 71% | 804 | 492 |

inv_2 gains no time. Its grid adds six loads from 2.6 fF to 23.9 fF, where the 5 fF self load
makes the step up to 1.8 times finer, and that takes back what the fast ramps into large loads
save. Counted in largest steps over its grid and check points, the step in use spans 5% fewer than
the step used before, with 47% more at loads below 20 fF and 33% fewer above.
