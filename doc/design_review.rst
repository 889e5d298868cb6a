isowave design review
=====================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who had the requirements and the plan only.
Each finding below is given with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it. A finding whose part is not built yet names the issue that builds it
and stands on the open-items list (signoff/pending) until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A ``tran`` aborted inside an ``alter`` loop leaves the previous point's wrdata file in place
       and ngspice exits with 0.
     - serious
     - ``destroy all`` before each analysis, one file a point carrying its index in a column, a check
       that the file ends at the stop time, and a log scan for "error", "aborted", "too small" and
       "singular".
     - tests/test_engine.py::test_aborted_transient_fails_run (not cached either),
       test_log_error_fails_although_ngspice_exits_zero and the test_wrdata_* cases (truncated,
       stale and short files are refused)
   * - R2
     - One pull-up and pull-down pair per pin cannot hold the side states of a21oi_1 and mux2_1.
     - serious
     - The macromodel is fitted per arc state. The NLDM flow already keys every run by arc state
       (pin, side state, edge). The drive model of the single-input cells keeps one lag per input
       edge, selected by the direction of the input against its lagged copy.
     - Built for inv_2 and buf_8 (signoff/isowave.toml, benches drive_inv_2 and drive_buf_8 at
       every corner). The a21oi_1 and mux2_1 cases wait for the multi-input drive, open item
       brief:drive:multi_input.
   * - R3
     - A fixed switching time cannot follow the input slew.
     - serious
     - Each inverting stage of the model is a static current table in its gate and node voltage
       (one current sweep a gate level), so the output follows the input ramp through the measured
       transfer. A fitted lag per input edge sits between the pin and the first gate.
     - The drive benches at every check point of the slew axis, the last interval included
       (drive_inv_2 and drive_buf_8 in signoff/isowave.toml); tests/test_drive.py::
       test_subcircuit_current_is_bilinear for the table itself
   * - R4
     - The 150 C library either fails to build or claims 125 C.
     - serious
     - Units, thresholds and grids come from the 125 C file, the name, temperatures and an
       extrapolation comment from the corner.
     - tests/test_kit.py::test_hot150_is_extrapolated_from_125,
       tests/test_views.py::test_library_temperature_comes_back (150 C reads 150 in OpenSTA), the
       OpenSTA read of build/lib/isowave_sg13g2_hot150.lib in CI, and its sign-off
   * - R5
     - OpenSTA reads ECSM groups silently, so the sidecar rule never fires.
     - serious
     - CI reads every written library in OpenSTA and fails on any warning. ECSM playback comes
       with the waveforms.
     - ``python -m isowave.views`` in .ci/run, tests/test_views.py::test_warning_fails; ECSM part:
       open item brief:ecsm:waveforms
   * - R6
     - A low-frequency pi check cannot see R or the near and far split.
     - serious
     - y1, y2 and y3 against the full net's ``.ac`` moments and OpenSTA's reduction.
     - spec rows net_fanout_moments, net_fixture_moments, net_fanout_pi_opensta and
       net_fixture_pi_opensta (2%), and net_swap_seen_* and net_double_r_seen_*, which hold the
       exchanged and the doubled-R model past both bounds; [[fault]] pi_capacitor_swap;
       tests/test_net.py::test_swapped_and_doubled_pi_are_seen, test_two_percent_edge and
       test_fit_matches_moments
   * - R7
     - A cell left out of the library breaks correlate.
     - serious
     - A left-out driver or sink is reported as a listed miss by name.
     - correlate issue; open item brief:correlate
   * - R8
     - The cache key missed the device model code.
     - serious
     - The key covers the ngspice version, the ``.spiceinit``, every OSDI file it loads and every
       file reached through ``.lib`` and ``.include`` along the sourcepath.
     - tests/test_engine.py::test_osdi_byte_changes_point_key, test_osdi_byte_changes_digest and
       test_included_file_byte_changes_digest
   * - R9
     - 45 minutes on eight cores does not fit 60 minutes on two.
     - serious
     - CI builds the whole first library and is timed pinned to two cores.
     - ``taskset -c 0,1`` run of .ci/run, recorded in doc/results.md
   * - R10
     - The ECSM bound was judged over a span that ECSM cannot hold (a bump beyond the rail).
     - serious
     - The out-of-swing bump is measured for every arc and edge and reported as its own figure.
     - ecsm summary (bump column) in build/reports/ecsm/summary.md; bound on playback waits for
       brief:ecsm:waveforms
   * - R11
     - The shipped 7x7 grid is too coarse for 5% or 2 ps between points (inv_2 at hot125).
     - serious
     - Points are added where a check point misses, and never moved. The report lists them.
     - tests/test_grid.py::test_summary_lists_added_points and the refinement tests; the added
       points of every cell and corner in doc/results.md
   * - R12
     - A step-input wire metric made the clean model fail and the planted fault pass.
     - serious
     - Run A drives the full RC with the macromodel's pin waveform.
     - correlate issue; open items brief:correlate and brief:fault:pi_capacitor_swap
   * - R13
     - A one-pole fit of the reflection reads C 10.8% high on inv_2.
     - serious
     - 1 mV step, and the same network fitted to rho(t) and the ``.ac`` admittance. A second,
       longer time constant is fitted as an R2-C2 branch when one pole leaves a residual over 1%
       of the step. On inv_2 at hot125 with the output high one pole reads 2.821 fF against the
       2.957 fF of ``.ac`` at 100 MHz, and the two-branch fit agrees with the ``.ac`` fit within
       0.9% (run: tests/test_tdr.py).
     - tests/test_tdr.py (inv_2 at hot125, both states, against ``.ac`` and the DC slope);
       spec rows inv_2_drive_network and buf_8_drive_network at every corner
   * - M1
     - Raw wrdata files would fill the build folder that the sign-off copies for every fault.
     - minor
     - Each point is reduced to crossing times and charges, and its file is deleted.
     - isowave/spice/run.py; build/cache holds only the compact records
   * - M2
     - A cap-only node makes the conductance matrix singular.
     - minor
     - Failed nets are skipped by the reduction and non-finite values fail.
     - tests/test_net.py::test_dangling_node_fails_and_has_no_moments (a cap-only node) and
       test_no_moments_on_a_bad_system (a near-singular and a non-finite matrix)
   * - M3
     - One undriven net wiped out the whole check report.
     - minor
     - Every net is reported.
     - tests/test_net.py::test_every_net_reported_and_failure_exits_one (an undriven net between
       two good ones) and test_counter_fixture_through_the_command
   * - M4
     - A stop time taken from a grid neighbour does not exist on a cold cache.
     - minor
     - The stop time comes from the static bench's drive current at vdd/2 and the load, with one
       rerun at twice the stop time.
     - tests/test_engine.py::test_unsettled_output_reruns_at_twice_stop and
       test_unsettled_at_twice_stop_raises
   * - M5
     - xnor2_1's unconditioned arc in the shipped table follows the faster side state.
     - minor
     - The slowest side state is written, as the sign-off requires.
     - tests/test_arcs.py (slowest, unequal values in both orders) and
       tests/test_gate.py::test_slowest_state_is_compared; the xnor2_1 cell waits for
       brief:cell:sg13g2_xnor2_1

2. Second review of the plan
----------------------------

A second set of cases was found by reading the plan. Each was run on the shortest simulation that
could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - The macromodel selects its arc by the side inputs only, so it cannot tell which pin or edge
       moves on nand3_1 at A = B = C = 1.
     - serious
     - Holds for the plan. The drive subcircuit must select its static sources by the full input
       vector, detect the moving pin and its edge, and hold that arc's timing until the output
       settles. A check with successive edges on different pins is added to the drive gate.
     - not built yet; open item review2:1:drive_edge_select
   * - 2
     - One input-controlled weight on full-drive curves cannot fit light and heavy loads.
     - serious
     - Holds for the plan. On inv_2 at hot125 the DC transfer crosses 80% to 20% of the swing
       between 524 mV and 568 mV of input, and at 610 mV of input the net pull-down current at
       vdd/2 is 6.9% of its full-drive value, so a weight that tracks the transfer is far too
       strong there (run: ``ngspice -b tests/cases/review2_inv2_transfer.sp``). Fixed. The static
       current is swept at 21 gate levels of each stage, spaced evenly along the transfer's path,
       and the model interpolates between them.
     - tests/test_drive.py::test_subcircuit_current_is_bilinear and the drive benches
   * - 3
     - Cached results survive a change to the measurement code or thresholds.
     - serious
     - Fixed. The key includes a digest of measure.py, the stored levels and the thresholds.
     - tests/test_engine.py::test_reduction_digest_follows_threshold and
       test_point_key_follows_library_thresholds
   * - 4
     - Check points at one axis's midpoints leave cell centres untested.
     - serious
     - Fixed. The centre of every cell of the written grid is checked, and every interval is
       checked at its arithmetic mean as well as its geometric midpoint, because bilinear lookup
       errs most near the mean.
     - tests/test_grid.py (check-point tests); the check-point benches of signoff/isowave.toml
   * - 5
     - Only mux2_1 is ever checked as the driver of an RC net.
     - serious
     - Holds for the plan. A net is generated for each of the six driver cells, and correlate
       fails when the named cell drives no net.
     - not built yet; open item review2:5:correlate_every_driver

3. Review of the first library
------------------------------

The first library (commit 0ace614) was run against cases that it had not been tested on. Each row
below gives the failing case as it was run on that commit. Every test named here fails on 0ace614
and passes after the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - Pin capacitance integrated the input current over the whole run, so every grid point of
       inv_2 A at hot125 read 6.33 fF, while the charge drawn during the input ramp is 4.49 fF
       (18.6 ps, 600 fF) to 6.33 fF (slowest ramp). The written pins were 14% to 31% above the
       figure a driver sees during its own edge.
     - serious
     - The charge is taken from the start to the end of the input ramp, rise and fall apart, and
       the median over the grid is written with the grid's minimum and maximum as the range.
       inv_2 A at hot125 now reads 5.35 fF rise (4.59 to 6.33) and 5.17 fF fall (4.49 to 6.33).
     - tests/test_second_runs.py::test_pin_capacitance_against_ngspice_integral (a separate deck
       integrated by ngspice's own ``meas integ`` over the same window, each edge against its own
       figure) and test_pin_capacitance_is_less_than_the_whole_run; tests/test_measure.py window
       and ramp-charge cases
   * - 2
     - Internal energy took leakage from the first and last samples of the supply current, which
       ring between -30 and +103 nA against 0.25 to 0.87 nA of leakage. inv_2 rising at 18.6 ps
       into 600 fF read 6.48, 6.59 and 6.66 fJ at 1, 2 and 4 times the stop time.
     - minor
     - Leakage is the static bench's supply current with the output open, at the start vector up
       to the input's 50% crossing and at the end vector after it. The same point now reads
       6.5261 fJ at all three stop times.
     - tests/test_energy.py::test_internal_energy_does_not_follow_stop_time and the static-supply
       cases; tests/test_measure.py energy cases
   * - 3
     - The cache key digested measure.py only, a record ``{}`` failed every later run with
       ``KeyError: 'settled'``, and a record with its crossing times scaled by 1.5 was used
       silently (typ25 inv_2 grew to a 22x17 grid and was left out at +611.81%, exit code 0).
     - serious
     - The key covers measure.py, benches.py, spice/script.py (control block and wrdata reader)
       and every deck template. Each stored file holds a digest of its record, and a file that is
       not JSON, fails its digest or lacks a field is simulated again with one line on stderr.
     - tests/test_records.py::test_damaged_record_is_simulated_again (empty and scaled),
       test_transient_record_lacking_a_field_is_simulated_again,
       test_reduction_digest_follows_each_source and the store cases
   * - 4
     - SIGINT to the isowave process let every queued script run to the end (43.6 s more) and then
       printed a traceback. Two runs on one build folder both failed, each reading the other's
       run folders.
     - serious
     - SIGINT and SIGTERM end the ngspice processes that isowave started, by process id, start no
       further script, and exit with 130 or 143 and one line. Outputs are written under a temporary
       name and renamed. A second run on a build folder in use exits with 2 at once, naming the
       holder's process id (an flock on build/.isowave.lock).
     - tests/test_interrupt.py::test_signal_ends_ngspice_and_keeps_outputs (SIGINT and SIGTERM),
       test_second_run_on_a_busy_build_folder_is_refused and the lock cases. The first CI run of
       the fix failed the SIGINT case once, because the kernel handed the signal to a worker thread
       while the main thread slept in a wait that no signal ends. The main thread now waits in
       short polls, and test_signal_taken_by_a_worker_thread_stops_the_command sends the signal to
       a worker thread (it took 21 s to stop with the old wait, against a 10 s limit).
   * - 5
     - ``-o`` under a regular file simulated for 86 s and then raised NotADirectoryError, ``-o``
       naming a file raised FileExistsError, ``--build`` under a file raised NotADirectoryError, and
       a cell list holding the bytes FF FE 00 raised UnicodeDecodeError.
     - minor
     - Output and build paths are checked before the kit is read, and a cell list must be UTF-8
       text with no NUL byte. Each case exits with 2 and one line, and writes nothing.
     - tests/test_cli.py::test_output_under_a_file, test_output_is_a_file, test_build_under_a_file,
       test_build_is_a_file, test_cell_list_not_utf8 and test_cell_list_with_a_nul_byte
   * - 6
     - The progress line named no cell or corner and its total grew from 8 to 223, a log got every
       update joined by carriage returns, a run of one corner erased the summary of all four, the
       worst-error column did not say that it ranks by share of the bound, the README left out
       ``JOBS``, ``-o``, ``--kit``, ``--limits`` and where the outputs land, there was no
       ``--version``, and the histograms had no y-axis label at 640x240.
     - minor
     - Progress is one line a stage (corner, cell and round) with that stage's fixed total, redrawn
       on a terminal and printed at each tenth otherwise. Summaries are kept per corner under
       build/reports/ecsm/CORNER/. The column reads "worst error, by share of bound". The README
       lists every option, ``JOBS`` and the output folders, ``isowave --version`` prints the
       version, and the histograms have both axes labelled at 500x400 a panel.
     - tests/test_reports.py (progress, rounds named, summaries per corner, histogram, README),
       tests/test_grid.py::test_summary_row_fields and tests/test_cli.py::test_version

4. Review of the budget revision
--------------------------------

The second turn of the plan's review (budgets after the first library) is listed below. Its parts
were built with sg13g2_nand3_1 and the simulation budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R14
     - A configuration that includes the four-corner limits with libraries at hot125 only ends
       SIGNOFF FAIL for every other corner.
     - serious
     - Two more locked limits files, hot.limits.toml and corners.limits.toml (copied, committed),
       each included by one CI configuration, signoff/hot.toml and signoff/corners.toml, while
       signoff/isowave.toml keeps all four corners for ``make release``. The benches of each cell
       and model are kept once, in signoff/parts/, and included where they apply.
     - both CI configurations run whole in .ci/run; ``make release``;
       tests/test_configurations.py (cells, corners and benches of each configuration)
   * - R15
     - The CI budget held only if the multi-input cells need no added points.
     - serious
     - A budget per stage, measured from build/ci-stages.tsv of a clean-clone CI run pinned to
       two cores, with the transients per side state of every cell and corner.
     - doc/results.md, CI budget and check-point tables; tests/test_results.py budget cases
   * - R16
     - With check points read from characterisation's records, nothing re-simulates the ECSM
       crossings, the bump or the energy.
     - serious
     - The check-point bench reads characterisation's records through an offline engine, which
       starts no ngspice process, after checking that the sign-off's netlist, model section and
       temperature are the ones the records hold. For every arc state and corner, one check point
       (the centre of the middle grid cell) runs in a plain deck of its own, measured by ngspice
       ``meas`` statements, and its delay, slew, internal energy and bump are compared with the
       records (0.25% or 0.1 ps, 0.2% of the supply energy or 0.05 fJ, 2% or 0.5 mV) and with the
       written delay, slew and energy tables (5% or 2 ps, 5% or 0.1 fJ). ECSM crossings join it
       with the waveforms.
     - spec rows CELL_second_delay, _slew, _energy, _bump, _table and _energy_table of
       signoff/parts/lib_*.toml at every corner; [[fault]] measure_reference_shift
       (tests/faults/measure_reference_shift.patch, every delay 10 ps long, caught by
       nand3_1_second_delay); tests/test_second.py (bound edges, factor of 2, swapped edges and
       figures, hand energy, garbled and missing measures) and tests/test_gate.py (offline reads)
   * - R17
     - The log scan fails a whole script, so an abort retry cannot keep its good points.
     - serious
     - Each stanza echoes a marker with its index, every failure line is charged to the point
       whose marker precedes it, and a line before every marker fails the script. A failed point
       is run once more alone at its stop time plus one largest step, and fails if it aborts
       again. The real case does not reproduce exactly: with A1A2 = 01 the point stalls at
       11.63562 ns and again one step later and settles at 11.63810 ns, and with A1A2 = 10 it
       stalls at 11.63562 ns and settles one step later. Stop times off the step grid stalled in
       12 of 20 probes. Once the output is quiet ngspice steps on a grid of whole steps from the
       end of the input ramp or half a step after it, and a stop on either grid aborted in 11 of 12
       (buf_8 at cold_m40, a21oi_1 at hot125) and 12 of 16 (xnor2_1 at typ25) probes. Stop times,
       reruns included, are therefore rounded up to the end of the ramp plus a quarter step plus
       whole steps, where none of 136 such probes aborted, rather than to whole steps from time
       zero as the plan says.
     - tests/test_retry.py::test_stalled_point_settles_one_step_later,
       test_point_stalling_twice_fails_run, tests/test_steps.py::
       test_stop_off_the_step_grid_runs_where_the_grid_stalls and the stop-time cases, test_failure_before_every_marker_fails_script,
       test_failure_is_charged_to_preceding_marker and the garbled-marker cases
   * - R18
     - Dropping the geometric midpoint misses a bend inside a wide interval.
     - serious
     - Every interval is checked at its arithmetic mean, and an interval wider than 2:1 at its
       geometric midpoint as well. Cell centres are arithmetic.
     - tests/test_grid.py::test_bend_inside_a_wide_interval_is_seen (4.9% at the mean, 5.6% at
       the geometric midpoint), test_bend_miss_adds_the_geometric_midpoint and
       test_geometric_midpoint_only_past_two_to_one; the counts per kind in doc/results.md
   * - M6
     - Pin capacitance depends on the bench point.
     - minor
     - The median over the grid is written with its range.
     - section 3, case 1
   * - M7
     - A default group's ECSM waveforms need a side state.
     - minor
     - They come from the side state of its worst delay.
     - not built yet; open item brief:ecsm:waveforms
   * - M8
     - hot150 has no shipped table.
     - minor
     - The sign-off's reference check names it as not compared.
     - the sign-off's note in every CI run of signoff/corners.toml ("corner hot150 was not
       compared")

5. Review of the drive and net revision
---------------------------------------

The third turn of the plan's review (drive models that reproduce their own benches, and the net
revision) is listed below. The rows of the first landing's own cases follow in section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R19
     - inv_2 at hot125 draws +6.42 fC from VDD on the rising output and gives back 1.82 fC on the
       falling one, while a model whose capacitors all return to VSS draws about 3.9 fC and nothing
       on the falling edge.
     - serious
     - Each capacitor of the model returns on VDD and VSS in the shares that ``.ac`` measures, with
       10% on the rail that charges the load and 10% or 1 fC on the other.
     - the supply-charge rows of signoff/parts/drive_inv_2.toml and drive_buf_8.toml at the 18 fit
       points, load index 1 included; tests/test_drive_ports.py (bounds, the 1 fC floor, a
       second simulation of the charges by ngspice ``meas``)
   * - R20
     - A pull-up table in absolute voltages settles at 1.08 V with VDD at 1.188 V.
     - serious
     - Tables referenced to their own rail, with the gate axis to 1.1 times vdd.
     - the static-level rows of signoff/parts/drive_inv_2.toml and drive_buf_8.toml (``.op`` at
       0.9 and 1.1 times vdd, the input at each rail); tests/test_drive.py (the pull-up current
       with VDD at another value)
   * - R21
     - Once the output capacitance comes from ``.ac``, the planted buf_8 fault loses its target.
     - serious
     - The value written at the rail is the reflectometry fit's, and the fault scales it.
     - tests/faults/buf8_cout_x1000.patch and its two entries in signoff/parts/drive_buf_8.toml,
       caught by the check points and by the model's own R and C row; tests/test_drive.py
   * - R22
     - inv_2 and buf_8 at four corners take 13.6 minutes of drive against 5 budgeted.
     - serious
     - CI's drive sample is inv_2 at every corner and buf_8 at hot125, and the release runs both at
       every corner.
     - ``make drive`` in .ci/run, ``make release``; the drive stage in doc/results.md
   * - R23
     - B-source tables cannot reach five times the speed of the netlist.
     - minor
     - The table's form is left open, and the target is a benchmark figure.
     - benchmarks/drive_speed.py and the drive speed table of doc/results.md; B-sources whose
       levels are chosen by a tree of comparisons
   * - R24
     - A net with no ``*RES`` failed the reach and dangling checks and gave 0/0 for C2 and R.
     - minor
     - Such a net is lumped, with C1 = y1 and R = C2 = 0, compared on y1 only.
     - tests/test_net_first_use.py (a net with no ``*RES`` is lumped: no reach or dangling check,
       C1 = y1, R = C2 = 0, Elmore 0); the lumped net of tests/cases/tie_cell.spef in the net bench

6. Review of the grid and sample revision
-----------------------------------------

The fourth turn of the plan's review withdrew a rule that stopped refinement at a step and replaced
the order in which cells leave CI's sample.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R25
     - A step rule named a step on xnor2_1 that came from the default group following its
       slowest-delay state, and left the cell out.
     - serious
     - The step rule is withdrawn, and each table of a default group is the worst of its own
       figure, its check points compared with the same worst.
     - tests/test_worst.py (each figure's worst in both orders of the states, the check points
       and the second simulation against it); mux2_1 at hot125 converged with one added load
       (section 3 of doc/method.md)
   * - R26
     - The step test read kinks as steps and let real steps through a round.
     - minor
     - Withdrawn with R25.
     - no run needed
   * - R27
     - Per-group points could make a default group faster than a ``when`` group.
     - serious
     - A point added to a ``when`` group is added to the default group of the same pin.
     - All states of a cell share one grid, so every added point is in every group's tables;
       no per-group points are built. The writer refuses a default group whose delay lies below
       a ``when`` group's of the same pin at any grid point: tests/test_worst.py, both orders
   * - R28
     - Dropping cells from the end of a fixed order removed the cheapest cell first.
     - serious
     - Cells leave CI's sample by measured cost, after the work inside cells is cut.
     - the budget table of doc/results.md: CI at e1d6887 took 46.0 min with all six cells at
       hot125, over the 45 planned, and sg13g2_mux2_1, the most costly (2060 s of ngspice
       scripts against a21oi_1's 2049 s and inv_2's 768 s, from the start and end times of that
       run's folders), left the hot125 sample (signoff/hot.cells); the release builds it
   * - R29
     - The order had no floor, so xnor2_1 and its fault could leave CI.
     - serious
     - inv_2, buf_8, nand3_1, a21oi_1 and xnor2_1 never leave the sample.
     - the budget table of doc/results.md; tests/test_configurations.py::test_hot_sample_keeps_its_floor

7. Review of the first drive models against their benches
---------------------------------------------------------

The first drive models of inv_2 and buf_8 met their delay and slew gate, but each case below was
run on them (commit 804cb36) and showed that they did not reproduce what their own benches measured
on the transistor netlist. The "before" figures were measured again on commit b13e7ad with the
comparisons of section 6.4 of doc/method.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Input capacitance counted the Miller part about three times: buf_8 at hot125 drew 42 to 44%
       more pin charge than the transistor over the ramp, inv_2 at cold_m40 10 to 18% more.
     - serious
     - The pin's capacitors are its ``.ac`` total less the coupling seen from the node, and nothing
       scales them.
     - the pin-charge rows (5%) of both drive parts, at every grid slew and loads 1, 2 and 4
   * - D2
     - VDD was connected to nothing: the old model's high level stayed at 1.0809 V with VDD at
       0.9 and 1.1 times vdd (10.1% of vdd off).
     - serious
     - Pull-up tables from VDD and pull-down tables into VSS, read on supply taps, each referenced
       to its rail, with a level 10% past each rail.
     - the static-level rows (1% of vdd); tests/test_drive.py, the pull-up current with VDD moved
   * - D3
     - The model's own R and C were not the ones measured: buf_8 at hot125 read 7.76 fF against
       9.95 and 11.03 fF, and R 5.3 to 7.7% high.
     - serious
     - The conducting curve at each quiet state takes the reflectometry's R, and the output's
       capacitors are scaled so that each quiet state's total is the reflectometry's.
     - the own-network rows (2%), reflectometry on the model against the transistor
   * - D4
     - inv_2 with A low fitted a second time constant shorter than the first; with A high the
       two-pole fit left 1.34% of the step and was accepted.
     - serious
     - A branch is a slow branch only when it is longer than the first constant and its fit meets
       1%. The 1.34% came from rho samples interpolated across the corners of the returning
       ramp, which are now left out. The shorter branch of inv_2 with A low is a real faster pole
       (the off NMOS drain behind its channel) that measures R and the total and is never written;
       the model writes no branch at all.
     - tests/test_tdr.py (a branch either side of the first constant, residuals either side of
       1%, the inverter's fast branch, the ramp corners)
   * - D5
     - buf_8's input-rise lag sat on the lower limit of its fit, and nothing reported it.
     - minor
     - Every lag on a limit is reported on stderr and in the figures; the floor stands for no lag
       and is physical, the ceiling leaves the model out.
     - tests/test_drive.py (bound hits either side of the tolerance)
   * - D6
     - Two of 18 warm reruns of buf_8 at hot125 simulated again and wrote another model.
     - serious
     - A failed reflectometry attempt that aborted is stored under its key, so a warm run takes
       the cold run's retries; nothing else was found to differ in 18 warm reruns.
     - tests/test_determinism.py; ``make drive`` repeats buf_8 at hot125 from the warm cache and
       compares both files byte for byte
   * - D7
     - buf_8 at hot125 started ngspice 71 times, 31 of them single transition-fit runs.
     - minor
     - The lags are fitted in four runs of both edges together, and the engine spreads a call's
       points over the workers. The benches keep one script a call, because their decks differ
       and each call needs the results of the one before.
     - doc/method.md section 6.5 (the scripts of a corner, counted on inv_2 at hot125)
   * - D8
     - A ``.param vdd`` or ``.param vss`` in a testbench stopped ngspice on every written model
       (commit 313f2dc).
     - serious
     - The expressions read numbered copies of their nets, held by 0 V sources.
     - tests/test_drive.py::test_model_runs_beside_parameters_named_after_its_nets

8. Review of the net reader on a routed design
----------------------------------------------

`isowave net` and its bench were run on a routed design's SPEF that the project had not seen (430
nets, 322 with coupling) and on hand-written SPEFs (commit 804cb36). Each case below is listed with
its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - N1
     - A net driven by sg13g2_tiehi L_HI stopped the net bench, which found no timing arc.
     - serious
     - A driver with no timing arc is counted beside the port-driven nets and passed over by the
       OpenSTA comparison.
     - tests/test_net_first_use.py; the tie-cell case of signoff/parts/net.toml (spec
       net_tie_driver_counted and the case's Elmore, moment and OpenSTA rows)
   * - N2
     - Pi models missed OpenSTA by up to 3.72% on 12 of 714 driver edges, all on flip-flop-driven
       nets with a coupling capacitor at a pin inside a submodule.
     - serious
     - OpenSTA drops, without a warning, a coupling capacitor whose node is a pin inside a
       submodule, unless the SPEF is read with ``-keep_capacitive_coupling`` (doc/method.md
       section 7.5, with the source read). The reduction keeps the physical count, and the bench
       reads with the option; on the same design the worst is then 0.035%.
     - tests/test_net_coupling.py and tests/cases/coupling (both listings, flat and hierarchical
       netlists, with and without the option)
   * - N3
     - ``data\[3\]`` and ``data_3_`` both became ``.subckt pi_data_3_``, and ngspice kept the first.
     - serious
     - A name that is not plain lower case keeps its escapes in a reversible code; a repeated
       ``*D_NET`` fails.
     - tests/test_net_first_use.py, both names through ngspice
   * - N4
     - A ``*D_NET`` total of 30 fF over ``*CAP`` lines of 3 fF was reported as ok.
     - serious
     - The total is checked against its lines within their printed precision, with the pin
       capacitance that the header's PIN_CAP names when a Liberty is given, and the report says
       how it was checked.
     - tests/test_net_first_use.py (just inside and past the precision, each PIN_CAP value, a
       garbled header)
   * - N4a
     - A 0 ohm resistor failed its net.
     - minor
     - Its nodes are merged and the merge is listed in check.csv; a negative resistor and one from
       a node to itself still fail.
     - tests/cases/zero_ohm.spef with the bench's hand calculation
   * - N5
     - ``--build FILE`` ended in a traceback, and ``net`` took no lock on its build folder.
     - minor
     - Exit 2 with one line, and the folder lock, as ``ecsm`` and ``drive`` do.
     - tests/test_cli.py
   * - N6
     - 20,000 nets (15 MB) took 571 MB of memory, about 38 MB a MB of SPEF.
     - serious
     - One ``*D_NET`` at a time is read, checked, reduced and written, and a net of over 400 nodes
       is solved by a sparse method.
     - tests/test_net_stream.py; benchmarks/net_stream.py, whose figure is in doc/results.md
   * - N7
     - A net with no ``*RES`` failed with dangling and unreached nodes (R24).
     - minor
     - Such a net is lumped. OpenSTA does not lump it: its reduction walks resistors from the
       driver and sees only the driver node's capacitance (1.5 fF of the case's 4 fF), so the
       bench records that comparison without a bound.
     - tests/test_net_first_use.py; the tie-cell case's lumped net
   * - N8
     - First-use edges: the README named no installed command, the default limits file was found
       only inside the repository, ``net`` lacked options that the README promised, arguments had
       no help, unknown names were not listed, the ecsm CSV mixed rounds.
     - minor
     - Each is fixed as its row in the README says; the CSV marks the last round's rows.
     - tests/test_cli.py, tests/test_kit.py, tests/test_reports.py

9. Review of the ECSM and CI-sample revision
--------------------------------------------

The fifth turn of the plan's review read the revision that lets CI check ECSM waveforms within its
budget. None of its parts is built in main, so each row below names the open item that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R30
     - The xnor2 swap patch changes only the writer, which is outside the cache key, so a gate and
       a playback built from the records pass on the faulty file.
     - serious
     - The written file is parsed after it is written, and the gate and the playback take their
       levels and times from that parse.
     - not built; open items brief:ecsm:waveforms and brief:fault:xnor2_waveforms_swap
   * - R31
     - The same swap made where the tables are built misses at every check point, and refinement
       splits every interval until the run times out.
     - serious
     - The waveform gate runs at the grid points too, and a miss there fails the arc with no point
       added. Refinement stops after the fifth round.
     - not built; open item brief:ecsm:waveforms
   * - R32
     - A default group's waveform, taken from one chosen state, can cross 50% before its own cell
       delay once another state becomes the slower.
     - serious
     - Each stored level takes the latest crossing over the group's states.
     - not built; open item brief:ecsm:waveforms
   * - R33
     - The CI budget table did not add up, and the ECSM stage rested on one run.
     - minor
     - Install and tests are budgeted at 5 min and the total at 47, and the ECSM stage is timed on
       three clean clones before its figure stands.
     - not built; open items brief:ecsm:waveforms and plan:ci:tests_budget
   * - R34
     - The ECSM gates stood only in the release configuration, which CI does not run.
     - minor
     - The ECSM gates and the xnor2 fault are rows of hot.toml and isowave.toml, and the corner
       sample says that it writes and judges no waveform.
     - not built; open item brief:ecsm:waveforms
   * - R35
     - ABC's ``&nf`` mapper stops on an assertion with a library of the six cells, because its
       reader needs a two-input AND, NAND, OR or NOR gate.
     - serious
     - Every written library holds sg13g2_nand2_1, and CI's corner sample is inv_2 and nand2_1.
     - not built; open item plan:views:abc_every_cell. Yosys links one instance of each cell of
       every written library in CI, and maps tests/cases/inv_buf.v.
