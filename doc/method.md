# isowave characterisation method

## 1. Benches

Each cell is simulated at each corner from the kit's own netlist (sg13g2_stdcell.spice) with the
kit's device models (cornerMOSlv.lib, section mos_tt, mos_ss or mos_ff). A control script loads
the models once and runs one point after another with `alter` and `wrdata`. Every point starts with
`destroy all`, writes its own file, and carries its index in a column of that file, so a point whose
analysis aborted cannot hand on the previous point's waveform. The log of every script is scanned
for "error", "aborted", "too small" and "singular", because ngspice exits with 0 after an aborted
analysis inside a control loop.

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

Leakage counts the inputs as well as the supply, because gate leakage from an input held high is
drawn from the driving cell. For sg13g2_inv_2 with A high at cold_m40 the input's part is several
times the supply's.

The pin charge stops at the end of the input ramp. Charge keeps flowing into the input while the
output settles after the ramp, but a driver's own edge has ended by then. The leakage in the
internal energy comes from the static bench and not from the last samples of the run, because the
supply current there still rings by many times the leakage.

A point counts as settled when the output lies within 1% of vdd of its final rail and the mean
supply and input currents over the last tenth of the run are below 1% of their peaks. The currents
are averaged because trapezoidal integration rings from step to step once the circuit is quiet. The
stop time is estimated before the run from the drive current at vdd/2 and the load. A point that has
not settled is run once more with twice the stop time, and is a failed run if it still has not.

## 3. Grids and check points

The written grid holds every index point of the shipped table. Check points are never part of the
grid that the tables are read from. Every interval of each axis is checked at its geometric
midpoint and at its arithmetic mean, at every grid point of the other axis, and every cell of the
grid is checked at both of its centres. The arithmetic mean is included because bilinear lookup
errs most near the middle of an interval in linear measure, which is where a timing tool's own
between-point checks fall.

Each check compares the table, read as a timing tool reads it (bilinear in the index values), with
the ngspice figure at that point. The bound is 5% or 2 ps, whichever is larger. Where a check point
on one axis misses, that point is added to the grid and the checks run again on the new grid, for
at most four rounds. A centre that misses adds a point on the axis whose own checks around it come
closer to their bound, unless one of its intervals gains a point already. A cell that still misses
after the last round is left out of the library and listed with its worst error.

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

## 6. Drive macromodels

`isowave drive CELL` turns the kit netlist of a single-input cell into an ngspice subcircuit with
the same ports, after the macromodel method of the reference report "THRIS macromodels of the LVDS
driver LVDSOUTR1 and receiver LVDSINRI" (sections 5 to 7). The kit netlist is walked back from the
output to the related pin, so sg13g2_inv_2 has one inverting stage (A to Y) and sg13g2_buf_8 two
(A to net1, net1 to X). Each stage becomes a static current source, bilinear in its gate voltage and
its node voltage, with the node's capacitances beside it.

The benches below make the model. All run in the corner's own control scripts.

| value | bench | use |
|---|---|---|
| gate levels | `.dc` of the related pin in 0.2 mV steps, the stage's gate and node probed | levels a tenth of vdd apart along the path of (gate, node), so they crowd where the stage switches (21 a stage on inv_2 and buf_8) |
| static current | `.dc` of a current source into the node at each level, 3000 steps between the currents where the node passes each rail by 10% of vdd | one piecewise-linear curve a level, breakpoints placed by least squares in lmfit, every other sweep point held out |
| output R, C, C2 | reflectometry: 50 ohm source, lossless 50 ohm line, 1 mV incident step at the quiet output, input at each rail | R from rho at the plateau, C from a one-pole fit of rho(t). An R2-C2 branch is fitted when one pole leaves over 1% of the step or its C differs by over 1% from the charge that the reflection delivered, and C + C2 is then held to that charge |
| the same, second fit | `.ac` admittance of the output over the band that the reflection covers | R and total C must agree with the reflection within 2% |
| quiescent R | slope of the static curve at zero current | must agree with the reflection's R within 2% |
| internal node C | `.ac` of the internal node through the injection source, input at each rail | mean of the two |
| Miller C | `.ac` with the stage's gate driven and its node held at its rail | gate-to-node capacitor of each stage |
| input capacitance | the NLDM transient bench, median pin charge over the grid, less the first stage's Miller part | capacitor from the pin to VSS |

On sg13g2_buf_8 the slow branch of the output is the second stage's Miller capacitance seen through
the first stage, which the model holds as elements of its own. For a cell of more than one stage the
branch is therefore not written, and its capacitance is kept at the output.

The pin drives the first gate through a lag, a 1 fF node charged by a conductance that takes one
value while the input rises and another while it falls. The lags and two capacitance factors (the
output network and the internal nodes) are fitted by least squares in lmfit to the delay and slew
of the transistor netlist at 18 grid points of the two arc states (slews 1, 4 and 7 of the shipped
grid, loads 1, 2 and 4). These are the NLDM transients, shared with `isowave ecsm` through the
cache. The factors are bounded to 0.5 to 1.5. They are needed because the small-signal capacitance at
a rail overstates the charge that the node takes in transit (inv_2 at hot125 fits 0.87).

The model is checked against the transistor netlist at every check point of the shipped grid
(section 3), delay and slew, for both arc states. It passes when the worst error is within 5% or
2 ps, the worst held-out error of every static curve is within 1% of the largest current of its
sweep, and the reflection agrees with `.ac` and the DC slope within 2%. A model that misses is not
written. The sign-off repeats the check-point comparison against fresh transistor runs, and its
planted fault writes buf_8's output capacitance 1000 times too large.

## 7. Nets

`isowave net FILE.spef --check --reduce pi` reads a SPEF after IEEE 1481 (header units, `*NAME_MAP`,
`*PORTS`, and each `*D_NET` with its `*CONN`, `*CAP` and `*RES`). A node of `*CAP` or `*RES` must be
a connection of its net, a `*N` node or an internal node named after the net. A coupling capacitor
may name a node of another net as its second node. A file that does not parse stops the command
with its line number, and nothing is written.

Each net is checked, and every net appears in the report, pass or fail. The checks are listed
below.

| check | fails when |
|---|---|
| drivers | no instance output or top input port drives the net, or more than one does |
| reach | a node cannot be reached from the driver through resistors |
| dangling | a node has no resistor, or one resistor and no pin |
| values | a resistor is zero, negative or joins a node to itself, or a capacitor is negative |
| sink pin capacitance | with `--liberty`, a sink's cell or pin is not found |

Totals are reported per net: ground capacitance, coupling capacitance (summed apart, and grounded
in the total and in the moments), total resistance and the `*D_NET` figure. A net that fails is
marked in build/reports/net/STEM/check.csv, gets no moment, and makes the command exit with 1 after
the reports are written.

For a net that passes, the driver node is held at the source and the conductance matrix G of the
other nodes is formed. C is the grounded capacitance of each node, with the sink's pin capacitance
added when a Liberty is given (`--pin-cap` picks `capacitance`, the rise or fall value, or the upper
end of its range, which is what OpenSTA uses for a maximum delay). The node voltages of a unit step
have the moments v1 = -G⁻¹C1 and v2 = -G⁻¹Cv1. The Elmore delay of a sink is its entry of
m1 = G⁻¹C1, which is exact for a tree and defined for a mesh. The driving-point admittance
Y(s) = y1 s + y2 s² + y3 s³ has y1 = ΣC, y2 = ΣC·v1 and y3 = ΣC·v2. A matrix with a condition
number over 10¹² or any value that is not finite stops the net before a moment is taken.

The pi model has C1 at the driver, R, and C2 at the far end, with C2 = y2²/y3, C1 = y1 - C2 and
R = -y3²/y2³. It is written for every net that passes to build/net/STEM/pi.json and, as one
subcircuit a net with the driver node as its port, to build/net/STEM/pi.sp. OpenSTA prints the same
model with the names exchanged (its C2 is the near capacitor).

Per-unit wire values come from the kit's own files, and `python -m isowave.net.perunit` lists them
with their file, layer and line. The technology LEF gives RPERSQ, CPERSQDIST and EDGECAPACITANCE
for each routing layer. The ITF gives RPSQ, which is lower than the LEF's RPERSQ on every metal
(Metal2 0.088 against 0.103 ohm per square). tests/cases/fanout_tree.py writes the fanout_tree case
from the LEF values and names each one in the SPEF's header. The case has one net driven by
sg13g2_mux2_1, a Metal3 trunk of 60 um, short Metal2 branches to an input of each of the six cells of
the first release, and a 1200 um Metal2 branch to a further sg13g2_inv_2 for the planted pi fault.

The sign-off's net bench (`python3 -m isowave.net.bench`) compares each figure with a second
computation on the fanout_tree case and on the extracted fixture of tests/fixtures/flow_counter.
The pin capacitance is that of the kit's typ25 Liberty. Its comparisons are listed below.

| figure | second computation | bound |
|---|---|---|
| Elmore delay | integral of v(driver) - v(sink) in an ngspice transient, the driver ramped to 1 V, run until every sink is within 1 µV | 1% |
| y1, y2, y3 of the recursion and of the pi model | fit to the net's `.ac` admittance (15 digits): Im(Y)/ω and Re(Y)/ω² as polynomials in ω², fitted over ωτ from 10⁻³ to 0.3 with τ from a first fit at low frequency, and the real part weighted by ω | 2% |
| C1, R, C2 | `report_dcalc` of OpenSTA on the driver's arc, both output edges, with the rise or fall range's upper end as pin capacitance | 2% |
| totals, Elmore and moments | hand calculation of tests/cases/three_rc.spef | 0.001% |

The same bench writes the fanout_tree net's pi model with C1 and C2 exchanged, and with R doubled.
Each must miss both 2% bounds, and the bench prints by how much.

## 8. Time step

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
150 ps. It is then rounded up to the end of the ramp plus a whole number of steps. Counting the
steps from the end of the ramp, rather than from time zero, avoids an abort. On sg13g2_xnor2_1 at
typ25 (2507.4 ps into 1 fF, step 0.944 ps) ngspice stepped at the end of the ramp plus an odd
number of half steps once the output was quiet. Each of 16 stops tried on that grid aborted with
"Timestep too small" 1.2e-24 s short of the end, and each of 16 stops a whole number of steps after
the end of the ramp ran through. A stop counted from time zero falls on that grid whenever the end of
the ramp lies on a half step, which it did in the reference runs of two cells at typ25.

### 8.1 Reference and rule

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

### 8.2 Candidates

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

### 8.3 Step in use, by cell and corner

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

### 8.4 Time of a library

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
