=============================
ixora-latch design review
=============================

1. Scope
========

The plan of ixora-latch was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it with figures from the kit and short runs of the installed tools. A second review of the plan added three cases (section 5). The review of what landed with the first cells added the cases of section 7, the cheaper constraint search and the clock gate those of section 8, the Liberty toolkit those of section 9, the trial history and the keys of saved groups those of sections 10 and 11, the scan flip-flop and the secant step of the search those of sections 12 and 13, recovery and removal those of section 14, and the one model load with workers those of section 15. Each case is kept below with its severity, the fix or the reason for none, and the test or run that covers it. A row marked *open* names its line in ``signoff/pending``.

2. Ordinary operation
=====================

The cases of ordinary operation are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - ``write_path_spice`` through the borrowing latch kills OpenSTA 3.1 (SIGSEGV) on every path that starts at a latch, and the kit netlist fails its subcircuit reader.
     - The pipeline is launched by sg13g2_dfrbp_2. The path that ends at the borrowing latch's D is exported with a ports-only subcircuit file. The continuation through D to Q is proved by the project's own deck of the whole pipeline. The crash stands in the pending list as a ``tool:`` row.
     - ``tests/paths.test``; CI step ``paths``
   * - O2
     - high
     - Yosys maps every latch of a five-cell library to sg13g2_dlhq_1 with inverters, and ``abc`` stops because the library has no combinational cell.
     - The support cells sg13g2_inv_1, sg13g2_buf_1 and sg13g2_nand2_1 are characterised and written. A latch map sends ``$_DLATCH_N_`` to sg13g2_dllrq_1. Every instance is checked to link to the written library before timing.
     - CI step ``paths`` (mapping and link check)
   * - O3
     - medium
     - CI cannot characterise the whole working set within its time.
     - CI characterises a fixed sample only (section 5, case S3). The full library of a corner is a development run, committed with its generator.
     - CI step ``sample`` and its wall time in the CI log
   * - O4
     - medium
     - A second library of the same name in one OpenSTA interpreter gives Warning 1140 and relinks the design to it.
     - Every lookup and proof runs one ``sta`` process a library. The round trip times the original and the copy of each library in two processes and compares the report text.
     - ``tests/sta_lookup.test``, ``tests/roundtrip.test``; CI step ``round-trip``
   * - O5
     - medium
     - A fault planted in a recipe makes both bracket ends pass, so the search stops and the fault build crashes instead of being caught.
     - The latch-edge faults are planted in the writer's naming step, and the fault build writes the committed library again without simulation.
     - ``[[fault]]`` entries ``latch_edge_low`` and ``latch_edge_high``

3. Limits, errors and mode changes
==================================

The cases at limits, errors and mode changes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The stored state of a flip-flop or latch at time zero depends on the corner, so a trial can start at its new value and pass however late the transfer is.
     - Every stimulus writes its old state through an open latch, a clock pulse or a reset pulse. The output must lie within 10 % of the expected rail before the measured edge, else the run stops.
     - ``tests/logic.test`` (write sequences replayed), ``tests/session.test`` (wrong start state stops the run); the runs at the slow and fast corners are *open* (``open:corner/...``)
   * - L2
     - high
     - With the allotted time taken from the 50 % delay, the clock gate's own reference run fails its band and every search stops.
     - The reference time runs to the entry of the output into its final band, at 1 fF, and trials are judged by the same band. Trials with no output edge take the setup reference of the same transfer.
     - ``tests/search.test`` (band judge), ``tests/second.test`` (independent deck)
   * - L3
     - high
     - sg13g2_sdfbbp_1 alone needs about an hour of CI.
     - As O3.
     - As O3
   * - L4
     - medium
     - A delay in a side state where the output cannot switch has no measurement and stops the whole run.
     - Side states are derived from the function, the ``latch`` or ``ff`` group and ``clear_preset_var1``. States in which the output cannot switch are excluded and listed in the characterisation report.
     - ``tests/logic.test`` (sg13g2_dllrq_1 clear and preset states)
   * - L5
     - medium
     - A table dropped at the grid cap leaves a lone ``cell_rise`` (Warning 1210) or a lone ``rise_constraint``, with which OpenSTA stops checking falling data.
     - The whole timing group is left out and listed with its measured error. A check proves that no written timing group lacks a table.
     - ``tests/tabulate.test``, ``tests/checks.test``; CI step ``conventions``

4. Budgets
==========

The budget cases are listed in the table below. The measured costs are in ``doc/characterisation.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - Six corners of the working set in CI pass the CI time limit.
     - As O3.
     - As O3
   * - B2
     - high
     - Constraint tables on the kit's 4 x 4 index miss bilinear interpolation by 4 to 22.5 ps between points.
     - The constraint axes are seeded with 0.174 ns, midpoints are refined at 2.5 ps, and the bisection ends at 0.5 ps with a bracket from the neighbouring points.
     - CI step ``constraint-proof`` at unseen points; trial counts in the characterisation report
   * - B3
     - medium
     - Arcs without ``when`` have many side states, each a full grid.
     - States are screened at the grid corners and centre, and only those within 1 % or 0.5 ps of the slowest run on the full grid.
     - ``tests/search.test`` (screening limit); screening lines in the characterisation report
   * - B4
     - medium
     - Long windows at the largest slew and load make a run many times the cost of the budgeted one, and the time step is untested there.
     - The time step is checked at the smallest and the largest grid point of each table: halving it must move no delay by more than 0.2 %.
     - ``tests/search.test`` (limit); time-step lines in the characterisation report
   * - B5
     - medium
     - With six corners the proofs and fault builds exceed an issue's time, and an interrupted run loses its work.
     - Proof points are a fixed list, fault builds write again without simulation, and table groups are saved whole and resumed.
     - ``tests/run.test`` (resume); ``cells/proof_points.tcl``

5. Second review
================

The cases of the second review of the plan are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - A fresh CI checkout holds no raw results of sg13g2_dllrq_1, so a fault build that re-tabulates raw results stops, and a failed build could pass for a caught fault.
     - A fault build reads the committed library back into cell models and writes it again through the patched writer. It needs no raw result, and it must write the library before a failing item counts.
     - ``[[fault]]`` entries; ``tests/tabulate.test`` (a library written again is byte-identical)
   * - S2
     - high
     - Merging two libraries whose templates share a name but not their axes looks up one library's tables on the other's index.
     - Merge compares every same-named library group in full, templates included, with numbers compared as numbers, and stops at the first difference with both values.
     - ``toolkit-2.6`` (a template one index point apart is refused)
   * - S3
     - high
     - The CI sample as planned (sg13g2_dlhq_1 whole, two more constraint tables) needs about 95 minutes.
     - CI simulates a fixed subset of grid points (2 x 2 for each table of sg13g2_dlhq_1), writes the sample library from them and compares it with the committed copy. The budgets were recomputed from measured runs.
     - CI step ``sample``; ``[[rebuilt]]``

6. Review of the method changes
===============================

The first runs changed the trial judgement, the search and the refinement of the plan. The changes were reviewed by a reviewer who had no part in them and was given only the requirements, the plan and a list of the changes. The reviewer ran short ngspice trials of sg13g2_dlhq_1 and the project's search and refinement code on made-up pass/fail rules and tables. The findings of the first runs and of that review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A trial judged by the minimum of the output over the window from the allotted time alternated between pass and fail over 1 ps steps at a GATE slew of 2.2 ns, and the setup of sg13g2_dlhq_1 moved by up to 9 ps between neighbouring grid points, so refinement chased the scatter up to the axis cap.
     - The output must lie in its band at the end of the window, and its last entry into the band, read as an interpolated crossing time, must come no later than the allotted time. The same row is then smooth, and a largest time step of 5 ps instead of 50 ps moves it by at most 0.4 ps.
     - ``tests/search.test`` (band and entry limits); ``tests/second.test``
   * - R2
     - medium
     - The probes that confirm a bisection result stopped at the top of the first bracket, and probes at 4 and 8 ps left a gap. A made-up rule with a fail window from 147 to 150 ps above a pass at 144 ps wrote 144.1 ps.
     - Probes run every 1 ps up to 8 ps above the result whatever the bracket. A failing probe climbs to a pass in steps of 8, 16, 32 and 64 ps and bisects again.
     - ``tests/search.test`` (search-1.11 to search-1.14)
   * - R3
     - medium
     - Refinement judged only cell centres. In the first seeded cell of the sg13g2_dlhq_1 setup table the centre missed by 2.05 ps while the edge midpoints missed by up to 6.65 ps, more than the whole bound. A table with a kink of only 3.4 to 4.5 ps was left out at the cap.
     - Every edge midpoint is simulated with every centre. A table at the axis cap is left out only where a checked point misses the whole bound (5 ps, or 5 % and 2 ps), and is otherwise written with its misses in the characterisation report.
     - ``tests/grid.test``, ``tests/tabulate.test`` (tabulate-2.6, tabulate-2.7); the characterisation report
   * - R4
     - medium
     - The plan's budget of about 100 CPU-minutes a corner assumed 40 points a table and 11 trials a point. Refinement with edge midpoints and the confirmation probes make a constraint table about four times that.
     - The growth of a constraint table stops after 4 rounds, a count, and each edge of a constraint group can run in a process of its own. The budgets are restated from the measured runs in ``doc/characterisation.rst``, and development issues are sized from them. CI is not affected, because the sample has no refinement.
     - ``tests/grid.test`` (grid-3.6); the characterisation report
   * - R5
     - low
     - A sample library written before the change of R1 holds a setup value that now fails by 0.8 ps, so ``[[rebuilt]]`` would fail against it.
     - The sample is written again by the committed code before it is committed.
     - ``[[rebuilt]]``

7. Review of the first cells
============================

The first cells were read and run again with decks and scripts outside the project, and a mutation run of the kit's typical library went through the reader. The cases found then are listed in the table below. None of the fixes eases a bound.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A table row, index or numeric attribute holding a token that is not a number (``0.x.123``) was read and written back. 28 of 200 seeded mutants of the kit's typical library passed the reader, in ``values`` rows, ``index_1``, ``index_2`` and an unquoted ``fall_capacitance_range`` argument. OpenSTA reads most of them as a table of the wrong shape, and the last one without a warning.
     - Every word of a ``values`` or ``index`` list, every unquoted argument or value that begins like a number, and the value of every numeric attribute must be a decimal number. A list word takes no leading ``+``. The error names the file and the line of the token, and nothing is returned.
     - ``tests/liberty.test`` (liberty-3.1, liberty-5.6, liberty-6.1 to liberty-6.18, with a case file in ``tests/cases/liberty/`` for each place)
   * - V2
     - medium
     - ``ixora::liberty::write_file`` onto an existing folder reported success and left only a hidden temporary file inside the folder.
     - A write onto a folder or into a missing folder fails with the path named and leaves nothing. The atomic writer of characterisation results does the same.
     - ``tests/liberty.test`` (liberty-4.3, liberty-4.4), ``tests/run.test`` (write-1.1, write-1.2)
   * - V3
     - medium
     - The timed-path proof kept its own ramp and PWL writers, subcircuit port reader, ngspice complaint scan and measurement reader, and the copies had drifted apart. The path decks failed on any ``Warning`` line while characterisation failed only on ``Warning from checkvalid``, and the characterisation port reader missed ``+`` continuation lines.
     - One SPICE layer (``lib/ixora/spice/``) serves both, with one complaint scan for pipe and batch runs. The path measurements and the model file are deck templates, and the path proof is split by job (synthesis, timing, export, pipeline deck).
     - ``tests/session.test`` (session-1.7, session-2.8, session-4.1 to session-4.6); CI step ``paths``
   * - V4
     - high
     - The path proof named ``cornerMOSlv.lib``, the section ``mos_tt`` and its cell list itself, and the run folder set the kit name itself. Run at ``slow_1p08V_125C``, the path proof would have simulated typical models.
     - Every corner fact (kit, model file and section, temperature, supply, kit Liberty, cell list) comes from ``cells/corners.tcl``. An entry whose supply or temperature differs from its kit Liberty stops the run, and so does a library whose ``nom_voltage`` or ``nom_temperature`` is not the corner's.
     - ``tests/corners.test`` (corners-1.1 to corners-3.6)
   * - V5
     - medium
     - The written cells carried no ``cell_footprint``, so OpenROAD's resizer, which matches by footprint on this platform, found no equivalent for a written cell.
     - Each cell takes the ``cell_footprint`` of the kit cell of the same name from the kit Liberty of its corner, and the conventions check reports a missing one and, given the corner, one that differs from the kit's. The written cells also carry ``pg_pin`` groups, which the kit's library lacks, so a written cell placed in the kit's library is still offered no kit equivalent. That case stays in the suite as a listed miss.
     - ``tests/checks.test`` (checks-5.1 to checks-5.5), ``tests/tabulate.test`` (tabulate-2.10 to tabulate-2.12, tabulate-3.2 to tabulate-3.4), ``tests/run.test`` (header-1.10, header-1.11); listed miss ``equivalence-1.2``

8. Search cost and the clock gate
=================================

A profile of the constraint search of sg13g2_dlhq_1 and a review of the revised plan, with short ngspice runs of sg13g2_lgcp_1, gave the cases below. They came with the clock gate, whose tables would not have fitted a development run at the former cost. The fixes change no bound. The probe ladder and the removal of the per-edge processes replace the fixes of R2 and R4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - A reference run shared along a table row, as a latch allows, is wrong for the clock gate and a flip-flop, whose transfer is timed from CLK. The CLK-to-GCLK band entry of sg13g2_lgcp_1 is 85.8 ps at an 18.6 ps CLK slew and 382.2 ps at 2.5074 ns. With the reference of an 18.6 ps CLK slew, the GATE-rise setup search at 0.0913 / 0.347 ns never brackets, and with its own reference it gives 78.6 ps.
     - The reference is keyed by the slew of the edge it is timed from, the data edge and the side state, and shared along the other axis. A transfer is timed from the data edge where the output follows the data while the storage is open (a latch), else from the related edge, as the cell's function shows.
     - ``tests/clock_gate.test`` (gate-ref-1.1 to gate-ref-1.3), ``tests/search.test`` (reference-1.1 to reference-1.3), ``tests/stimulus.test`` (gate-1.1, gate-1.4)
   * - C2
     - medium
     - Extra model loads went uncounted. A run of sg13g2_dllrq_1 stopped after three of its six table groups resumes in a new process, and per-edge make targets under ``make -j`` ran the edges of one group as separate processes, with no mark on the library.
     - Every ngspice start is recorded in the cell's run folder. The characterisation report gives each cell's count of model loads, and the writer adds a row ``open:model_loads/CORNER/CELL`` to ``signoff/pending`` while the count exceeds one. The library target depends only on per-cell targets, and the per-edge targets are gone.
     - ``tests/run.test`` (loads-1.1 to loads-1.5, resume-1.1 to resume-1.6); the characterisation report
   * - C3
     - medium
     - Every check point of a refined table (centres and edge midpoints, about three quarters of its points) took a full search of about 18 runs, although most of them lie within the refinement aim.
     - A check point is tested by two trials, which must pass at the interpolated value plus the aim and fail at the interpolated value less the aim. It is searched in full only where that fails, and a grid point is always searched. A check point whose pass and fail alternate within the aim can be confirmed by the two trials alone.
     - ``tests/search.test`` (check-1.1 to check-1.7), ``tests/grid.test`` (check-grid-1.1 to check-grid-1.4); the characterisation report
   * - C4
     - low
     - Confirmation probes at every picosecond up to 8 ps cost eight runs a search, and no probe failed in 934 searches of the latch tables.
     - Probes run 1, 2, 4 and 8 ps above the result. The fail window of R2 (147 to 150 ps above a pass at 144 ps) is still found. A fail window that lies wholly between the 4 ps and 8 ps probes is not, which is accepted.
     - ``tests/search.test`` (search-1.13, search-1.15, search-1.16)
   * - C5
     - medium
     - ngspice keeps the vectors of every run, and each later command walks them. On sg13g2_dlhq_1 the time outside the analysis grew from 4 ms at the first run to 127 ms at the 877th, so wall time was two to three times the analysis time.
     - Every run is preceded by ``destroy all``. The CI sample written with it is identical to the one written before.
     - the characterisation report (wall and analysis time of each group); ``[[rebuilt]]``
   * - C6
     - high
     - A disabled clock-gate trial judged by the latch rule (output in its band at the end of the window, last entry before the allotted time) passes a GCLK pulse that starts and ends before the allotted time, and such a runt pulse clocks the flops behind the gate.
     - A transfer whose correct output has no edge passes only when the output never leaves the band of its rail from the start check to the end of the window. The enabled trial keeps CLK high to the end of the window, so GCLK must enter its high band within the allotted time and stay there.
     - ``tests/stimulus.test`` (gate-1.1 to gate-1.3, gate-2.1 to gate-2.3), ``tests/clock_gate.test`` (gate-quiet-1.1); constraint proof; ``tests/second.test`` (second-1.3)
   * - C7
     - low
     - The stimulus of a latch or clock-gate trial settled for 2 ns before its first edge, although the stored value is written through the open storage at the operating point.
     - The first edge starts 0.5 ns after the start-state check, and a start state that is not within 10 % of its rail still stops the run.
     - ``tests/stimulus.test`` (gate-1.5), ``tests/search.test`` (search-4.1 to search-4.6)

9. Liberty toolkit
==================

The toolkit plan (the commands of the toolkit document, sections 2 to 8) was reviewed by a reviewer who had no part in it and got only the requirements and the plan. The reviewer worked the cases below through the plan with the kit's libraries and OpenSTA 3.1. Row T9 came from a run of the reader on every Liberty file of the kit. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - An edit deletes the ``fall_constraint`` of sg13g2_dlhq_1's D setup, or renames its ``rise_constraint`` onto the ``fall_constraint`` it already has. OpenSTA reads the result with no message and times only one data edge, so a violation of the other edge is no longer reported.
     - ``ixora::write_lib`` refuses a library in which a timing group lacks a table that its type needs or holds two tables of one kind. ``ixora::edit`` refuses to rename a table onto a kind that its timing group already holds.
     - ``toolkit-3.6``, ``edit-2.14``, ``checks-2.3``
   * - T2
     - medium
     - Merge compared units, thresholds and operating conditions only. A cell from a library with ``default_max_transition : 0.2`` merged under a header with 2.5 lost its slew violations without a word.
     - Every ``default_*`` attribute must agree where a later input states it, and a later input may not state one that the first lacks. The first input's defaults are kept and apply to every merged cell, because the merge keeps its header.
     - ``toolkit-2.13``
   * - T3
     - medium
     - A garbled ``max_transition`` or ``max_capacitance`` of a pin, or a garbled ``voltage`` of an operating condition, is dropped by OpenSTA in silence, and a round trip of it passes.
     - None in the reader, which already refuses any value that begins like a number and is not one. The three cases join the broken corpus.
     - ``liberty-3.1``, ``toolkit-4.1``
   * - T4
     - medium
     - The scale proof compared slacks only. A library in ps with ``max_transition`` left at 2.5, or with its internal energy left in pF, gave the same slacks.
     - The proof also compares every slew, capacitance and fanout limit of the netlist and the power of every instance, and both faulty libraries are shown to fail it. The ratio of every scaled attribute class is tested on the whole kit library.
     - ``toolkit-5.4``, ``toolkit-5.5``, ``scale-1.10``
   * - T5
     - medium
     - A library holding ``cell (INVX)`` and ``cell ("INVX")`` reads in OpenSTA with no message, and the later cell is used.
     - The reader refuses a second cell, pin, bus, bundle, pg_pin or library group of one name, with quotes removed. Merge, subset and edit compare names without quotes, and a rename onto an existing name is refused.
     - ``liberty-3.3``, ``toolkit-2.14``, ``edit-6.2``
   * - T6
     - medium
     - The round trip took every ``build/liberty/ixora_sample_*.lib`` it found, so a sample step that wrote nothing left the rebuild unproved and passed.
     - Without arguments the round trip expects the rebuild of every committed sample library, and a missing file fails.
     - ``roundtrip-1.6``; CI step ``round-trip``
   * - T7
     - low
     - ``internal_power`` and ``leakage_power`` groups that differ only in ``related_pin`` or ``when``, and every library-level statement, could not be addressed by edit. A subset keeps the library name of its source, so merging it back with ``-replace`` named two inputs.
     - ``-related_pin`` and ``-when`` select power groups when ``-group`` names one, an address without ``-cell`` is the library, and ``-group`` takes a name. A library can be renamed before the merge. Pins inside a ``test_cell`` group still cannot be addressed.
     - ``edit-3.13``, ``edit-3.14``
   * - T8
     - low
     - A ``write_lib -comment`` text holding ``*/`` could end the comment block early.
     - None needed: the writer writes ``*/`` inside a comment as ``* /``.
     - ``liberty-4.5``
   * - T9
     - medium
     - The reader refused every SRAM library of the kit, because a bus pin name such as ``A_ADDR[9:0]`` holds a colon and ``revision : 1.0.0`` was taken for a garbled number.
     - A word may hold a bus range in brackets, and ``revision``, ``date``, ``comment`` and ``version`` are text. All 97 Liberty files of the kit's ``libs.ref`` now read.
     - ``liberty-3.4``, ``liberty-3.5``

10. Trial history and saved keys
================================

Independent decks at 36 unseen points of the latch and clock-gate tables agreed with the written tables within 1.55 ps, except the clock-gate hold at 4.76 ps. The difference was the history of GATE, which the plan then made a screened side condition of every trial. A fresh reviewer read the requirements and the revised plan (sections 2, 4.3, 7 and 8) and worked the cases H1 to H3 below. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - A gap measured to the related edge cannot be built at large slews. The sg13g2_lgcp_1 GATE hold at a 2.5074 ns GATE slew (a 4.18 ns ramp) and h = 0 starts the new GATE edge 2.075 ns before CLK starts, so gaps of 0.5 and 1 ns end the old-value edge after the new one began.
     - The gap runs to the start of the earlier of the related edge and the new-value edge, and the start check is read there.
     - ``tests/stimulus.test`` (history-1.1 at 2.5074 ns, a 0.5 ns gap and a zero separation on both latches and the clock gate, setup and hold, both edges; history-1.2)
   * - H2
     - high
     - Keeping every gap whose value lies within 0.5 ps of the most cautious at any screened point keeps all of them where history hardly matters, and sg13g2_dlhq_1 grows from 46 to about 230 core-minutes.
     - One history, the most cautious at the most screened points, runs the whole grid. Another runs too only where it is more cautious by more than 0.5 ps at a screened point, and the table holds the largest value. Several histories share one bisection, whose trial passes only when each of them passes.
     - ``tests/search.test`` (history-2.1 to history-3.7); ``tests/second.test`` (second-3.1, the clock-gate hold held and with a 0.5 ns gap by an independent deck); the screen lines of the characterisation report
   * - H3
     - medium
     - A key of the whole corner entry runs every group again when a cell joins the corner, a key of file names misses an update of a model file, and keys kept only in ``build/`` let CI accept a library made from an older recipe. ``make lib`` skipped every saved group after a recipe change.
     - A key holds content digests of what the group reads, without the cell list or Liberty attributes, and a method version a kind. The report commits every key, ``bin/ixora stale`` recomputes them in CI, and a stale group stands in ``signoff/pending`` by name. Model loads are counted over the processes that made the groups in use. The make targets of a cell always run, and the key decides.
     - ``tests/keys.test`` (key-1.1 to key-1.14, stale-1.1 to stale-1.3, report-1.1 to report-1.6); ``tests/run.test`` (resume-1.1, loads-1.1, loads-1.6 to loads-1.8); CI step ``stale``
   * - H4
     - medium
     - On a flip-flop, data whose edge ends under 0.5 ns before the trial can fail the written hold.
     - None; README section 1 and method document section 4.2 state it.
     - direct hold runs at a 0.2 ns gap

11. Review of the history and key plan
======================================

The refined plan of section 10 (the history of every trial kind, the screen and its choice, the combined trial, the parts of a key and the stale check) was reviewed by one fresh reviewer who had no part in it and got only the requirements, the architecture and that plan. The reviewer ran short ngspice decks of sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_dfrbp_2 of their own at typ and ss. The cases are listed in the table below. Rows G6 to G8 and G11 concern the flip-flop and scan trials and the other corners, which are built with their own issues.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - The plan gave every clock-gate hold the rule for an output with no edge. The GATE-fall hold has one, because GCLK must rise with CLK. With GATE falling ``h`` after CLK, trials from -0.02 to +0.20 ns work and would fail that rule, trials from -0.20 to -0.06 ns capture the new enable and would pass it, and the search cannot bracket.
     - A trial uses the no-edge rule only where the output level before and after the related edge is the same, as the cell's function gives it. The GATE-fall hold keeps the entry rule with its CLK-timed reference.
     - ``tests/stimulus.test`` (gate-1.3, history-1.4); the GATE-fall hold table of the typ_1p20V_25C run
   * - G2
     - medium
     - The kit's ``.spiceinit`` loads the compiled PSP models (``psp103.osdi`` and three more). A kit update that rebuilds only those leaves every hashed text file the same, so saved groups are reused.
     - A key part ``osdi`` holds the digest of every file that the ``.spiceinit`` loads, with ``$PDK_ROOT`` and ``$PDK`` expanded. The ``ngspice`` part takes the whole output of ``ngspice -v``. Model includes were already followed through every level.
     - ``tests/keys.test`` (key-1.16, key-1.17, digest-1.3)
   * - G3
     - medium
     - The recipe part named the entries it took, so a new recipe entry, such as a longer write pulse for the slow corner, would change no key.
     - The recipe part takes every entry except the lists of the other groups and the attributes that only the writer reads.
     - ``tests/keys.test`` (key-1.15, key-1.2)
   * - G4
     - medium
     - A clock-gate flag moved to another pin in the recipe changes no key, and CI passes while the committed library keeps the old flag.
     - The report holds a digest of what the writer takes beside the saved groups (the recipe's Liberty attributes, the LEF area, the kit footprint) a cell. ``bin/ixora stale`` lists a cell whose digest differs as ``open:stale/CORNER/CELL/attributes``.
     - ``tests/keys.test`` (stale-1.4, stale-1.5, report-1.7)
   * - G5
     - medium
     - A search ends at a bracket of 0.31 to 0.39 ps, so two histories 0.12 ps apart can report more than 0.5 ps apart, and a history joins the grid on search noise. Two histories on the grid cost 1.5 to 2 times one, four about 3 times.
     - None for the margin, which is the plan's figure (section 10, H2). A history that joins on noise costs run time and can only raise a table. A history joins only where it exceeds every history chosen before it, so histories that lie on one another join once. The costs of the run are given in the method document, section 8.
     - ``tests/search.test`` (history-3.8, history-3.9); the runs a value of the characterisation report
   * - G6
     - low
     - A held D of a flip-flop hold finds Q already at the captured value, while a gap makes Q toggle. On sg13g2_dfrbp_2 the two pass from -95 ps and -43 ps, so the spread shows a change of transfer, not of history.
     - None. Both are states that a design can present, and the table holds the larger. The method document states that the held flip-flop hold has no output edge.
     - ``tests/stimulus.test`` (history-1.5); the flip-flop tables are *open* (``open:arcs/sg13g2_dfrbp_2/constraints``)
   * - G7
     - low
     - The extra D edge of a flip-flop trial is worded for D. In an SCE trial of sg13g2_sdfbbp_1 the old value lies on whichever of D and SCD the old SCE selects.
     - The extra edge is made by the pin whose level selects the old stored value: D or SCD by its data level, SCE by its selection.
     - ``tests/stimulus.test`` (scan-1.4, scan-1.5)
   * - G8
     - low
     - The end of a no-edge trial's window was not stated, and the window must scale with the corner.
     - The window ends at the latest of 2 ns after the related edge, 1 ns after the last ramp and 0.2 ns after the allotted time (method document, section 4.1). Its scaling comes with the other corners.
     - ``tests/stimulus.test`` (latch-1.5); the other corners are *open* (``open:corner/...``)
   * - G9
     - low
     - A process number repeats across hosts of a batch system, so two processes could count as one model load.
     - A load record names the time, the host and the process number.
     - ``tests/run.test`` (loads-1.9)
   * - G10
     - low
     - Whole files are hashed, so a kit change to another cell or to another model section runs every group again.
     - None. Such a kit update is rare, a rerun is always safe, and a digest of the parsed sections could miss what a section pulls in.
     - ``tests/keys.test`` (key-1.6)
   * - G11
     - low
     - The plan did not say how the history screen meets a side-state screen, or which profile the stale check assumes.
     - Every constraint trial of the latches and the clock gate has one side state, so the screen is 20 searches a table. The scan flop's two side states come with its issue. The stale check recomputes keys with the full profile, the only one committed with a report, because the CI sample is rebuilt on every landing.
     - ``tests/keys.test`` (stale-1.1 to stale-1.3)

12. Scan flip-flop and the search
=================================

The scan flip-flop sg13g2_sdfbbp_1 brought a trial whose constrained pin can be a selection (SCE) rather than data, two side states for one table, and a cost that the plain bisection could not serve. The cases of the scan trial and of each change of the search are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A flip-flop side state chosen by "the captured value equals the pin" finds none for SCE, and a D trial with SCD at D's new level cannot tell a capture of SCD from one of D.
     - A side state lets the constrained pin decide the stored value (two levels, two values), with no clear or preset active. The recipe's ``differ {D SCD}`` sets the other data pin opposite to the pin's level at capture, and gives SCE both pairs.
     - ``tests/stimulus.test`` (scan-1.1, scan-1.8)
   * - F2
     - high
     - An SCE trial that takes its old and new stored values from the levels of SCE writes and expects the wrong value wherever D is high.
     - The stored value of a level is read from ``next_state`` with the side state, for every kind of trial.
     - ``tests/stimulus.test`` (scan-1.2, scan-1.4, scan-1.5)
   * - F3
     - high
     - The two side states of an SCE table move Q in opposite directions, and a table that holds only one of them is optimistic for the other selection. A reference shared between them gives one of them the other's allotted time.
     - Each history is screened under each side state, and the conditions join the full grid as histories do. The side state is part of the reference key.
     - ``tests/stimulus.test`` (scan-1.3, scan-1.6, scan-1.7); ``tests/second.test`` (second-1.4, the SCE setup under each condition of its grid by an independent deck)
   * - F4
     - medium
     - The twelve constraint tables of the scan flip-flop take 6 to 10 hours of one core in one process, more than a development run.
     - Constraint groups of one edge each, joined into one timing group by the writer, so the tables can run in parallel. The cell then has more than one model load and stands in ``signoff/pending`` with its count.
     - ``tests/tabulate.test`` (scan-2.1); ``tests/run.test`` (groups-1.2 to groups-1.4); the model-load row of the cell
   * - F5
     - medium
     - A bisection takes seven trials to narrow a 40 ps bracket although the band entry of each trial shows how far it lies from the allotted time.
     - A secant step on the trial's measure, at most six times, with a resolution step at either end and the Illinois halving. Every trial is still judged, so the bracket, the probes and the written value keep their meaning.
     - ``tests/search.test`` (secant-1.1 to secant-1.8); ``bin/ixora searchcheck`` against the full bisection at four fixed points, in the characterisation report
   * - F6
     - low
     - A bracket end and a secant point can differ from each other by a rounding error of the resolution, so the search tried one offset twice and narrowed below 0.5 ps.
     - The bracket is taken as closed within a relative 1e-9 of the resolution.
     - ``tests/search.test`` (secant-1.3, secant-1.5)
   * - F7
     - low
     - The kit writes the CLK arcs of the scan flip-flop twice, with and without ``when : "SCE"``, and a library that writes one of them differs from the kit's timing groups.
     - An arc may carry ``when`` and ``sdf_cond``, is a group of its own, takes the slowest side state in which the condition holds, and is written and read back with both.
     - ``tests/logic.test`` (scan-3.1); ``tests/tabulate.test`` (scan-2.2)

The run that followed added one case, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F8
     - high
     - Each SCE table holds the larger of two side states, which bends where the slower one changes. After the fourth round of refinement, at 9 x 9 points, three of the four SCE tables still miss the whole bound of 5 ps (by up to 7.54 ps), and with the groups of one edge each the writer would have written the fourth as a lone table.
     - A timing group whose table of one edge is left out is left out whole, and its other group is listed with it. A recipe entry may give its table more rounds of refinement, and the four SCE tables ran again with eight. All four then reach the axis cap of 12 x 12. The SCE hold tables and the SCE setup rise table lie within the bound, and the hold group is written. The SCE setup fall table still misses by 6.83 ps at 1.72965, 1.5741 ns, where it bends along the CLK slew at large slews, so the SCE setup group stays *open*. A larger axis cap for these tables, or a first point placed where the side state changes, must come with a new run of them.
     - ``tests/tabulate.test`` (scan-2.5); ``tests/run.test`` (rounds-1.1, rounds-1.2); *open* (``open:omitted/sg13g2_sdfbbp_1/setup_SCE_CLK_fall``)

13. Review of the scan plan
===========================

The plan of section 12 was reviewed afresh from the requirements and that plan alone, with short decks of sg13g2_sdfbbp_1 at typ written for the review. The plan as reviewed stated the history gap between 50 % points and did not mention the write pulse of every flip-flop trial, and W1 to W3 follow from that wording. The built method measures the gap from the end of the old-value ramp (section 10, H1) and writes the old state in every trial. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - With the gap taken between 50 % points, a D hold at a 2.5074 ns D slew (a 4.18 ns ramp) under a 0.5 ns gap overlaps its old-value and new-value ramps, D never reaches its old level and the trial fails at every separation.
     - None needed. The gap runs from the end of the old-value ramp to the start of the earlier of the related edge and the new-value ramp, so every ramp swings fully. A bracket that never brackets stops the run.
     - ``tests/stimulus.test`` (history-1.1, extended to the scan flip-flop in scan-1.4)
   * - W2
     - high
     - A hold whose old-value edge moves with ``h`` passes only inside a window, because that edge must meet setup itself; the reviewer's deck passed at h = 0.30 ns and failed at 0.36 ns under a 0.5 ns gap.
     - None needed. The old-value edge ends the gap before the start of the earlier of the clock edge and the new-value edge, so its 50 % point lies at least the gap plus half its own ramp before the clock's 50 % point whatever ``h`` is, 0.53 ns at the smallest slews, where the largest setup of the cell is 0.21 ns.
     - ``tests/stimulus.test`` (history-1.2)
   * - W3
     - high
     - Without a write of the old state in a held trial the operating point gives Q low for either D, and a held D hold of a fall constraint toggles.
     - None needed. Every flip-flop trial starts with a clock pulse that writes the old stored value, and a trial whose output is not in the old rail's band at the start check stops the run.
     - ``tests/stimulus.test`` (history-1.5, scan-1.5)
   * - W4
     - medium
     - A combined trial of a held hold (excursion in V) and a hold under a gap (band entry in ns) takes the largest of two measures in other units, which misleads the secant step.
     - *open*. The written value still comes from a pass 0.5 ps above a fail and the four probes, so only runs are lost. The fix can move values within the bracket, so it waits for the next constraint method version and a run of every constraint table.
     - ``tests/search.test`` (secant-1.9, a listed miss)
   * - W5
     - low
     - A screened value carries up to 0.5 ps of bracket width, so the 0.5 ps rule can leave out a history that is up to 1 ps more cautious.
     - None. The margin is the plan's figure (section 10, H2, and G5), and the table holds the largest of the histories it runs.
     - the screen lines of the characterisation report
   * - W6
     - low
     - The kit's ``.spiceinit`` sets no temperature, so a deck without ``.temp`` runs at 27 °C.
     - None needed. The characterisation deck and every independent deck set ``.temp`` from the corner.
     - ``templates/cell.sp``; ``tests/cases/second/``

14. Recovery and removal
========================

Recovery and removal of RESET_B on sg13g2_dfrbp_2 and sg13g2_dllrq_1 reuse the setup and hold trials with the release in place of the data edge (the method document, section 4.1). The cases of the release trial are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - The side states of section 12 (F1) exclude every state in which a clear or preset is active, so a trial of RESET_B finds none, and with D low a release and a capture store the same value, so every separation passes and the bracket never closes.
     - One level of the constrained pin may force the storage on both sides of the related edge while the other leaves it to the related pin, and the two stored values must differ, which leaves D high.
     - ``tests/stimulus.test`` (release-1.1)
   * - K2
     - high
     - A removal under a gap expects at its start check the value that the write pulse stored, but the old-value edge of RESET_B has cleared the flop by then, so every trial stops the run.
     - Where the pin's old level forces the storage, the start check expects the forced value.
     - ``tests/stimulus.test`` (release-1.3)
   * - K3
     - medium
     - A recovery table of the edge that asserts RESET_B runs as a setup of the clear and is written under ``recovery_rising`` with the wrong meaning.
     - A recovery or removal is refused before any run unless its edge leaves the forcing level.
     - ``tests/stimulus.test`` (release-1.6)
   * - K4
     - medium
     - OpenSTA prints a latch's setup in its time-borrowing block, and the lookup took that line for any kind, so a recovery asked of a latch D returned its setup.
     - The borrowing-block setup is read only for a setup lookup.
     - ``tests/sta_lookup.test`` (sta_lookup-8.7)
   * - K5
     - medium
     - The RESET_B to Q_N ``preset`` arc of sg13g2_dfrbp_2 keeps all four side states of CLK and D on the whole grid, because each lies within 1 % or 0.5 ps of the slowest at some screened point. Its transition table takes the slew of the state that gave the slowest delay, and where that state changes, near a RESET_B slew of 0.25 ns, the slew jumps by up to 8.33 ps, so the table misses the whole bound at the axis cap and the arc is left out.
     - *open*. A transition table that takes the largest slew of the kept states would be continuous there, but it moves every delay table that keeps more than one state, so it waits for a delay method version of its own and a run of those tables.
     - ``open:omitted/sg13g2_dfrbp_2/delay_RESET_B_Q_N_preset``

The plan of this section was reviewed afresh from the requirements and the plan alone, with short decks of sg13g2_dfrbp_2 and sg13g2_dllrq_1 at typ written for the review. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - medium
     - With an ideal clock and only ``set_input_transition`` on the clock port, OpenSTA takes a zero CLK slew, and at a 0.347 ns related slew the library recovery time read is -0.1426 ns instead of -0.0929 ns.
     - None needed. The lookup sets ``set_clock_transition``, and the proof stops where OpenSTA's value differs from the table's own interpolation by more than 1e-5 ns.
     - ``tests/sta_lookup.test`` (sta_lookup-8.1 to 8.6)
   * - R2
     - medium
     - Near zero, as for the sg13g2_dllrq_1 recovery at the smallest slews (between -25 and 0 ps), a flat 5 ps bound is wider than 5 % or 2 ps.
     - None. The specification gives constraint arcs their own bound of 5 ps against direct runs, and every constraint table of the library is held to it.
     - the constraint proof
   * - R3
     - medium
     - Only the flip-flop recovery has an independent deck, so a removal searched with its sign flipped or a latch recovery timed against the opening edge passes every proof.
     - The sg13g2_dfrbp_2 recovery and removal are each compared with an independent deck 2 ps either side, the removal at -100 ps, well away from zero. *open* for the latch tables, which signoff's arcs check runs at one grid point, but only roughly.
     - ``tests/second.test`` (second-1.5, second-1.6)
   * - R4
     - low
     - The fixed proof point at 1.87 ns can leave the last interval once refinement adds 1.8852 ns, and then lies 15 ps from a grid point.
     - None. A proof point on an index stops the proof, and the interpolation itself is tested off the grid in both axes and in the last interval by the lookup tests.
     - ``tests/sta_lookup.test``
   * - R5
     - low
     - Lifting the constant on rst_n alone leaves OpenSTA with no path to RESET_B.
     - The pipeline's SDC gives rst_n an input delay and an input transition, and a missing recovery or removal check fails the timed-path proof.
     - ``bin/ixora paths``; ``tests/gate.test`` (gate-3.12)
   * - R6
     - low
     - The latch has no write pulse, so the plan left the RESET_B history of sg13g2_dllrq_1 undefined.
     - None needed. A latch trial under a gap starts with RESET_B high, the latch open and D high, so Q starts high, the old-value edge clears it and the start check expects Q low.
     - ``tests/stimulus.test`` (release-1.7)

15. One model load with workers
===============================

A cell at a corner is served by one load of libngspice, forked into workers that take trials (the method document, section 4.4). The cases of section 7 of the plan's review that this change covers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A table group is serial work. The SCE setup fall table of sg13g2_sdfbbp_1 needs about 10,800 runs at 16 x 16, 3.4 hours of one worker at typ, and a group saved only whole loses everything at an interruption.
     - Workers take trials. The points of a stage run as tasks, each trial goes to the next free worker, a search starts its bracket only from points finished before its stage, and every edge saves its progress at the end of each round.
     - ``tests/workers.test`` (workers-1.1, one worker against four; workers-4.1, a resumed group); the run of sg13g2_dlhq_1 on 8 workers, one load
   * - P3
     - medium
     - A worker killed after hours stops the whole cell, and its restart is a second load.
     - A worker that dies or breaks the protocol is forked again from the loaded parent and its trial runs once more. A second loss in the same trial stops the cell with the group and the trial named. Every load is recorded and counted.
     - ``tests/workers.test`` (workers-2.1, workers-2.2, workers-3.4)
   * - P5
     - medium
     - Keys that hold the contents of the worker program and of libngspice make a comment edit or a rebuild of the same ngspice stale every committed group.
     - Keys hold the version that the program declares and the version line of libngspice.
     - ``tests/keys.test`` (key-1.18 to key-1.20)

The change was reviewed afresh from the requirements and the plan alone, with a description of what was built, its code and short runs of the worker program and of the refinement in Tcl. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - medium
     - A resumed refinement started again from the start grid with every saved value, so a check point that two trials had confirmed in an earlier round and that a later round searched was scored with its searched value, up to 0.5 ps above the least passing separation. On a creased table this inserted another midpoint and ended on another grid.
     - The progress of a round holds the grid and the round that come next, and a resume starts there instead of replaying the earlier rounds.
     - ``tests/grid.test`` (resume-grid-1.1 to 1.3, a creased table resumed at every saved round)
   * - M2
     - medium
     - A worker handed to a waiting task takes effect only when the event loop resumes that task. A worker that died idle and came back forked in that window was handed out a second time, so two tasks held it and one of them never resumed.
     - A worker counts as held from the moment it is handed to a waiting task.
     - ``tests/workers.test`` (workers-2.3)
   * - M3
     - medium
     - ``stray.log`` was read only when the loading process stopped, after every finished group had been saved, so a warning written straight to the standard streams failed the cell while its groups kept current keys and the next run skipped them.
     - The log must be empty before each saved round and each saved group.
     - ``tests/workers.test`` (workers-2.4)
   * - M4
     - low
     - A trial that lost its worker counted two runs of its kind, and a reference run shared by two groups was charged to whichever group asked first, so the runs of a group depended on timing.
     - A run counts when its reply arrives, a lost attempt counts as a run of the kind ``lost``, and each group runs its own references.
     - ``tests/workers.test`` (workers-2.1); the runs of sg13g2_dlhq_1 equal over its last two runs
   * - M5
     - low
     - The variables of a finished task were never freed, because the pattern that removed them did not match their names.
     - The pattern names the task and a comma.
     - the cell runs of the model-load change
   * - M6
     - low
     - ``bin/ixora write -carry`` took the cells of a library of another corner without a word.
     - A carried library must have the name of the library written and the supply and temperature of the corner.
     - ``tests/tabulate.test`` (carry-1.2, carry-1.3)

Checked with no fault found: every protocol line leaves the program in one write far below the pipe's atomic size, and a worker's ``@@died`` line always follows its own lines. The loading process and each worker run one thread. ``rusage time`` is cumulative a worker and starts from zero in a new fork. A trial on a fresh worker and the same trial after another gave the same measurements to the last printed digit. Within a stage a search reads only the frozen values, the reference runs and its own task's variables. The CI sample's scan flip-flop kept its two workers busy 92 % of its time.

