=====================================
ixora-latch characterisation method
=====================================

1. Simulation set-up
====================

Every cell is simulated from the kit netlist ``sg13g2_stdcell.spice`` with the kit's device models (``cornerMOSlv.lib``, section ``mos_tt`` at ``typ_1p20V_25C``). The kit, model file, section, temperature, supply, kit Liberty and cell list of each corner are read from ``cells/corners.tcl`` and from nowhere else, and the supply and temperature of an entry must equal those of its kit Liberty. The same entry serves the characterisation decks and the decks of the timed-path proof. The run folder of each cell holds a copy of the kit's ``.spiceinit`` with ``set num_threads=1`` added, and ngspice reads it with ``PDK`` set to the kit of the corner. One model load serves one cell at one corner (section 4.4). The worker program loads libngspice of ngspice 45, which reads the run folder's ``.spiceinit``, sources the cell deck once and forks its workers from that load. Tcl sends a worker the source waveforms, the output load and the measurements of each run, with the same commands and the same scan of the output that a pipe session of ``ngspice -p`` takes. ngspice keeps the vectors of every run it has made, and each later command walks them, so every run is preceded by ``destroy all``. Without it the time outside the analysis grew from 4 ms at the first run to 127 ms at the 877th on sg13g2_dlhq_1.

The simulator options follow the sign-off runs, as listed in the table below.

=====================  =========================================
option                 value
=====================  =========================================
integration            ``method=gear``
tolerances             ``reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9``
solver                 KLU
largest time step      50 ps
=====================  =========================================

Every input edge is a straight ramp. A slew ``s`` between the 20 % and 80 % thresholds of the kit header gives a rail-to-rail ramp of ``s / 0.6``. Delays are taken between the 50 % points, and slews between 20 % and 80 %, as the header states. Each output carries a capacitor, and outputs that are not measured carry 1 fF.

A run whose ngspice output holds an error or warning line, or lacks a measurement, stops the whole cell run, and no value is written for it. The pipe runs of characterisation and the batch decks of the timed-path proof share one scan of the output. Halving the largest time step at the smallest and the largest point of each delay table must move no delay by more than 0.2 %, else the run stops.

2. Start state and side states
==============================

The stored state of a latch or flip-flop at time zero depends on the corner. Every stimulus therefore writes the old state before the measured edge. The write sequence is the shortest list of single-pin moves that starts at the vector before the edge and returns to it holding the old state, passing through a vector that forces it (an open latch, a clock edge or an active clear). Moves are 18.6 ps ramps 2.5 ns apart. Just before the measured edge, the output must lie within 10 % of the rail of its old value, and at the end of the run within 10 % of its new value, else the run stops.

The side states of a delay arc are derived from the cell's function, its ``latch``, ``ff`` or ``statetable`` group and ``clear_preset_var1``. A statetable of two inputs and one internal node that holds the node at one level of an input and lets the other input through at the other level is read as a latch. The clock gate sg13g2_lgcp_1 is such a latch, open while CLK is low, and its output function ``CLK * int_GATE`` gives GCLK. A state in which the output cannot switch is excluded and named in the characterisation report (for sg13g2_dllrq_1, RESET_B to Q ``clear`` with D low and GATE_N low). Where several states switch the output, each is screened at the four grid corners and the grid centre. Every state within 1 % or 0.5 ps of the slowest at any screened point is run on the full grid, and the table holds the slowest at each point. The transition table takes the slew of the state that gave that delay.

3. Grids
========

Delay tables start on the kit template's index of seven slews by seven loads. Constraint tables start on the kit's four-point index with 0.174 ns added on both axes, because constraints bend strongly at small slews.

After a grid is simulated, the centre and the four edge midpoints of every cell of the table are simulated too, the last interval included. Where linear interpolation misses an edge midpoint, or bilinear interpolation misses a centre, by more than half of the sign-off bound, the axis that bends gains the midpoint (both axes where only the centre misses). The bounds are listed in the table below.

=====================  ==============================  ==============================
table                  refinement aim                  whole bound
=====================  ==============================  ==============================
delay and slew         2.5 % or 1 ps, the larger       5 % or 2 ps, the larger
constraint             2.5 ps                          5 ps
=====================  ==============================  ==============================

Each round adds at most one point an axis, at the interval with the worst miss. An axis holds at most 12 points, and the growth of a constraint table stops after 4 rounds, because each of its points is a whole search. A recipe entry may give its table more rounds. The SCE tables of sg13g2_sdfbbp_1 take 8, because each holds the larger of two side states and bends where the slower one changes. A table that still misses the whole bound when growth stops is not written. Its whole timing group is left out of the library and listed in ``signoff/pending`` with the miss, because OpenSTA either warns about a lone table or stops checking the other data edge. A table that misses only the refinement aim is written, and its misses are named in the characterisation report.

4. Constraints
==============

4.1 Definition
--------------

A constraint is the least separation at which the cell passes. The pass/fail definition is that of Shoji, *Theory of CMOS Digital Circuits and Circuit Failures*, section 2.2: a transfer passes only if the correct final state is reached within the allotted time. Here the output reaches a state when it enters the band within 10 % of that rail and stays there to the end of the window. The window ends at the latest of three times: 2 ns after the 50 % point of the related edge, 1 ns after the end of the last ramp of the trial (data or related), and 0.2 ns after the end of the allotted time.

A trial is judged by two readings of one simulation. The output must lie in the band at the end of the window, and its last entry into the band, read as an interpolated crossing time, must come no later than the allotted time. A minimum of the output taken over the window from the allotted time gives the same verdict in principle, but it depends on where the simulator's time points fall. Near a slow closing edge, where the output approaches the band edge slowly, that reading moved the setup of sg13g2_dlhq_1 by up to 9 ps between neighbouring grid points, while the crossing time gives a smooth table.

The allotted time is 1.10 times the reference time of the same transfer. For a latch, the reference time runs from the 50 % point of the data edge to the entry of the output into its final band, with the data edge ending 1 ns plus a 1 ns gap before the closing edge begins. For a flip-flop it runs from the 50 % point of the clock edge. The output carries 1 fF.

The trials are listed in the table below. Rise and fall name the direction of the constrained data edge. The history column gives what the constrained pin does before the trial, and section 4.2 gives the gaps that are screened.

=========================  ================================  ==================================  ===============================
constraint                 trial                             history                             correct final state
=========================  ================================  ==================================  ===============================
setup, latch               D moves ``s`` before the closing  D goes to the old value in the      new D, from its D edge
                           edge                              open phase, or is held there
hold, latch                D moves away from the captured    D goes to the captured value in     captured value, output never
                           value ``h`` after the closing     the open phase, or is held there    leaves its band
                           edge
setup, flip-flop           D moves ``s`` before the clock    D leaves the value of the write     new D, from the clock edge
                           edge                              pulse and returns, or is held
hold, flip-flop            D moves ``h`` after the clock     D goes to the captured value after  value before the move
                           edge                              the write pulse, or is held there
setup, scan flip-flop      D, SCD or SCE moves ``s`` before  the pin leaves the level that       value that the new level
                           the clock edge                    selects the written value and       selects, from the clock edge
                                                             returns, or is held
hold, scan flip-flop       D, SCD or SCE moves ``h`` after   the pin goes to its old level       value that the old level
                           the clock edge                    after the write pulse, or is held   selects
setup, clock gate, rise    GATE rises ``s`` before CLK       GATE goes low while CLK is low, or  GCLK high from the CLK edge
                           rises                             is held low
setup, clock gate, fall    GATE falls ``s`` before CLK       GATE goes high while CLK is low,    GCLK never leaves its low band
                           rises                             or is held high
hold, clock gate, rise     GATE rises ``h`` after CLK rises  GATE goes low while CLK is low, or  GCLK never leaves its low band
                                                             is held low
hold, clock gate, fall     GATE falls ``h`` after CLK rises  GATE goes high while CLK is low,    GCLK high from the CLK edge
                                                             or is held high
=========================  ================================  ==================================  ===============================

A transfer is timed from the data edge where the output follows the data while the storage is open, as in a latch, and from the related edge otherwise, as in a flip-flop and the clock gate, whose GCLK stays low until CLK rises. The reference time therefore depends on the slew of that edge, on the data edge and on the side state, and on nothing else. One reference run serves every point with the same key, a row of a latch table and a column of a flip-flop or clock-gate table. For sg13g2_lgcp_1 the reference is 85.8 ps at an 18.6 ps CLK slew and 382.2 ps at 2.5074 ns, so a reference shared along CLK slews would stop the search. The reference run itself holds the constrained pin at its old value from the start, and its data edge ends 2 ns before the related edge begins.

Where the correct output has no edge after the start check, the trial passes only when the output stays in the band of its rail from the start check to the end of the window. This covers a disabled clock gate, every latch hold and a flip-flop hold whose output already holds the captured value. A GCLK pulse that starts and ends before the allotted time would pass the rule of the other trials, and it would clock the flops behind the gate. A latch output that leaves its band after the closing edge and returns is a disturbance that the next stage sees, so it fails as well. Such a trial needs no reference. In an enabled clock-gate trial CLK stays high to the end of the window, so GCLK must enter its high band within the allotted time and stay there while CLK is high.

A latch or clock gate is open from the start of a trial, so its stored value follows the constrained pin until the closing edge. A flip-flop's old state is written by a clock pulse, with D at that value. The first edge of a trial comes 0.5 ns after the settled start, and the start state is checked at the start of the earlier of the related edge and the new-value edge, after the history. Other inputs take values at which no clear or preset is active (RESET_B high, and SET_B high on sg13g2_sdfbbp_1).

The side states of a constraint trial are derived from the ``ff`` or ``latch`` group. They are the levels of the other inputs at which no clear or preset is active, the related pin alone controls the storage, and the constrained pin decides the stored value. The recipe of sg13g2_sdfbbp_1 adds ``differ {D SCD}``, so D and SCD take opposite levels in every trial and a capture of the pin that SCE does not select shows at Q. The states are listed in the table below, where the level at capture is the pin's new level for a setup and its old level for a hold.

=============  ==============================================  ============================================
pin            side state                                      stored value at a level of the pin
=============  ==============================================  ============================================
D              SCE low, SCD opposite to D's level at capture   D
SCD            SCE high, D opposite to SCD's level at capture  SCD
SCE            D low and SCD high, or D high and SCD low       D while SCE is low, SCD while it is high
=============  ==============================================  ============================================

So both selections of SCE are run, and Q moves one way in one side state and the other way in the other. Each side state has a reference run of its own, timed from CLK and shared along the constrained-slew axis. The stored value that a level of the constrained pin gives is read from ``next_state``. A setup starts from the value that the old level selects and must reach the value that the new level selects, and a hold must keep the value that the old level selects.

Recovery and removal are the setup and hold of a release. A clear or preset pin releases the storage on the edge that leaves its forcing level, the rise of RESET_B on sg13g2_dfrbp_2 and sg13g2_dllrq_1. Recovery is the least time from the release to the related edge at which that edge still stores the data within the allotted time. Removal is the least time from the related edge to the release at which the storage keeps the forced state, the related edge having had no effect. Each is a ``rise_constraint`` of ``recovery_rising`` or ``removal_rising``, as the kit writes them, on CLK of the flip-flop and on GATE_N, the closing edge, of the latch. A recovery trial is laid out as a setup with RESET_B in place of D, and a removal trial as a hold, so the bracket, the probes, the histories and the refinement are those of section 4.3 and the same pass/fail definition holds. The trials and the rule that each part adds are listed in the table below, with the failing case that each rule guards against.

=========================  =====================================  ==========================================  ==========================================
constraint                 trial                                  correct final state                         failing case without the rule
=========================  =====================================  ==========================================  ==========================================
recovery, flip-flop        RESET_B rises ``s`` before the clock   D, from the clock edge, within the          with D low the clock edge stores the
                           edge, with D high                      allotted time; the reference holds RESET_B  reset value again, so every separation
                                                                  low from the start and releases it 2 ns     passes and the bracket never closes;
                                                                  before the clock edge begins                D high is the one side state
removal, flip-flop         RESET_B rises ``h`` after the clock    the reset value, output never leaves its    a start check that expects the value of
                           edge, with D high                      band                                        the write pulse stops every trial under a
                                                                                                              gap, because the old-value edge of
                                                                                                              RESET_B clears the flop before the trial
recovery, latch            RESET_B rises ``s`` before GATE_N      D, from the RESET_B edge, within the        timed from the closing edge, the transfer
                           rises, with D high                     allotted time and held after closing        of an open latch would be measured from an
                                                                                                              edge that it does not wait for
removal, latch             RESET_B rises ``h`` after GATE_N       the reset value, output never leaves its    as for the flip-flop
                           rises, with D high                     band
=========================  =====================================  ==========================================  ==========================================

The side states of a release are those of section 4.1 with one change: one level of the constrained pin may clear or preset the storage on both sides of the related edge, while at its other level the related pin alone controls the storage, and the two stored values must differ. Where the pin's old level forces the storage, the stored value at the start check is the forced one, whatever the write pulse stored. A recovery or removal table of the edge that asserts the pin is refused before any run. A latch has no write pulse, so under a gap RESET_B starts high with the latch open and D high, and its old-value edge clears Q before the trial. The trials of D, SCD and SCE are unchanged by these rules, because at their side states no clear or preset is active at either level of the pin.

4.2 History
-----------

The internal nodes of a latch keep charge from the last edge of its data pin, so the least passing separation depends on how long before the trial that pin last moved. The history of a trial is the gap from the end of the constrained pin's old-value edge to the start of the earlier of the related edge and the pin's new-value edge, or a pin held at its old value from the start. No two edges of a trial overlap at any slew of the grid, because the gap is measured to the earlier edge. In a flip-flop trial the write pulse needs the constrained pin at a level that selects the old stored value. Where the old-value edge would start from a level that selects the other value, the pin first starts at its old level and leaves it by an extra edge that ends 1 ns before the old-value edge begins. For D and SCD this is the data level itself. For SCE it is the selection, so in an SCE setup under a gap SCE starts low, rises, falls as its old-value edge and rises again as the constrained edge, while D and SCD keep their levels. A flip-flop hold with a gap therefore toggles its output at the clock edge, while a held pin finds the output already at the captured value.

The histories listed in the table below are screened on every constraint table.

==============  ===========================================================
history         constrained pin before the trial
==============  ===========================================================
``0.5``         old-value edge ends 0.5 ns before the trial's first edge
``2.0``         old-value edge ends 2 ns before
``5.0``         old-value edge ends 5 ns before
``held``        old value from the start (latch, clock gate) or from the
                write pulse (flip-flop)
==============  ===========================================================

The written tables hold under these histories. On the flip-flops a captured value whose edge ends less than 0.5 ns before the trial can fail at the written hold, even where it meets the written setup.

Each history is searched in full at the four corners and the centre of the start grid, 20 searches a table. A table with two side states (the SCE tables of sg13g2_sdfbbp_1) screens every history under every side state, 40 searches, and chooses among these eight conditions in the same way, so a side state runs on the whole grid only where it is the most cautious or exceeds the chosen ones by more than 0.5 ps. The history that is the most cautious (the largest value) at the most screened points runs on the whole grid, a larger sum over the screened points breaking a tie. Every other history that is more cautious than it by more than 0.5 ps at some screened point runs on the whole grid too. A trial under several histories passes only when each of them passes, so one bisection finds the largest of their least passing separations, and the check points and confirmation probes use the same combined trial. A screened point takes the largest of its screened values without a new search. The characterisation report gives, for each table, the screened values under every history, the histories of the whole grid, the largest spread between histories at a screened point and the cost of the screen, and it lists the histories of each table on a line of its own, which the constraint proof reads.

4.3 Search
----------

The search is a bisection. Both ends of the first bracket are simulated, and one must pass while the other fails. The bracket is centred on the value extrapolated from the two nearest points of the table that were finished before the search's stage began (section 4.4), with a half-width of 20 ps (100 ps for the first point of a table, starting at 0.1 ns for setup and -0.1 ns for hold). It widens to 0.1, 0.5, 1 and 2 ns while it does not bracket, and a bracket that never brackets stops the run. The search ends when the bracket is 0.5 ps wide, or stops the run after 24 trials of bisection. The passing end is then confirmed by trials 1, 2, 4 and 8 ps above it. A fail window that lies wholly between the 4 ps and 8 ps probes is not seen, and no probe failed in 934 searches of the latch tables. A failing probe means that a pass lay below a fail, so a pass is sought 8, 16, 32 and 64 ps above that probe, the bisection is run again between them, and its result is confirmed in turn. After three rounds that still alternate, the run stops. The value written passes, and no probe above it fails.

Each trial leaves a measure of its margin, which is at most zero where it passes. It is the last band entry less the allotted time for a trial with an output edge, and the peak of the output beyond its band in volts for a trial without one. A trial whose output ends outside the band has none. Where both ends of the bracket carry a measure, the next trial is placed at the root of the line through them instead of the middle (regula falsi, with the measure of an end that was kept twice halved), or one resolution inside the end that the root lies within a resolution of. Six such steps are taken at most, and the bisection goes on from there. Every trial is still judged pass or fail, so the search ends at the same 0.5 ps bracket and the same probes follow. The measure of a trial under several conditions is the largest of theirs, or that of the first failing one.

``bin/ixora searchcheck CELL CORNER GROUP`` searches a saved table again at the two proof points and at the first and last points of its start-grid diagonal, under the conditions of its full grid and from the same start, once with the secant step and once by bisection alone. The characterisation report gives both values with their runs and the largest difference.

A check point of the refinement (a cell centre or an edge midpoint) is not searched. It is tested by two trials, which must pass at the interpolated value plus the refinement aim and fail at the interpolated value less the aim, so the least passing separation lies within the aim. Only a check point that fails this test is searched in full, and every grid point is searched. The characterisation report gives, for each constraint group, the searches, the check points and how many of them the two trials settled, and the runs by kind (reference, bracket, bisection, probe, check).

4.4 Processes and model loads
-----------------------------

A cell at a corner is served by one model load. The worker program (``lib/ixora/spice/workers.c``, built by make with the system compiler) loads libngspice with the kit's ``.spiceinit``, sources the cell deck in its loading process and forks ``N`` single-threaded workers, each holding the loaded circuit in copy-on-write memory. Its lines on standard input and output are listed in the table below. Every output line leaves the program in one write, so the lines of the workers never mix, and anything that libngspice writes around the protocol goes to ``stray.log`` in the run folder, which must be empty when the cell ends.

==================  ============================================  ==========================================
line in             meaning                                       line out
==================  ============================================  ==========================================
``@ COMMAND``       run in the loading process, before the fork   its output as ``0 TEXT``, then ``0 @@done``
``fork N``          fork ``N`` workers                            ``0 @@forked K PID`` for each worker
``K COMMAND``       run in worker ``K``                           its output as ``K TEXT``
``refork K``        kill worker ``K`` and fork it again           ``0 @@forked K PID``
``quit``            stop every worker and the program             none
(worker ends)                                                     ``K @@died signal S`` or ``K @@died exit S``
==================  ============================================  ==========================================

The cell's table groups run side by side as Tcl coroutines, each edge of a group as one of its own. Within an edge a refinement round has two stages, its grid points and then its check points, and the points of a stage are independent, so each is a task. A task that needs a trial takes the next free worker, sends the trial's commands followed by ``rusage time`` and an echo of a fresh marker, and yields until the marker comes back. The driver waits in Tcl's event loop and hands each reply to the task that waits for it. Every command of one trial goes to one worker, because the band entry is read from the waveform that the worker has just simulated. A reference run that another task has started is awaited rather than run twice. A search starts its bracket only from points finished before its stage began, the screen's first condition of each side state from the method's first guess (its first stage) and every other condition from that condition's value at the same point (its second stage). So a table does not depend on the order in which the trials end, and one worker gives the same table as eight.

A worker that dies, or answers with a marker other than the one it was sent, is killed and forked again from the loaded parent, and its trial runs once more on the next free worker. A second loss in the same trial stops the cell with the group, the edge and the trial named. Every edge saves its progress at the end of each round (its screen, its finished points and checks, its logs and its runs) in ``GROUP.progress`` under the group's key. A run that stops resumes every group at its last saved round, and nothing of an unfinished round is kept, so the resumed table equals the one that an uninterrupted run gives.

Every model load is recorded in the cell's run folder with its time, host and process, and each saved group names the load that made it. The model loads of a cell are the distinct loads among the groups in use, and the characterisation report gives them with the workers of each load. A resume, and a group run again after its key changed, count as loads of their own. While a cell's count exceeds one, ``bin/ixora write`` keeps a row ``open:model_loads/CORNER/CELL`` in ``signoff/pending``, and it removes the row once one load serves the cell. ``bin/ixora char CELL CORNER -workers N`` runs a cell, every core of the machine where ``-workers`` is not given, and ``make lib WORKERS=N`` runs the cells of a corner one after another, the costliest first. The report gives, for a cell, its workers, its wall time from the start of its run to its last group, its analysis time summed over the workers and the ratio of the wall time times the workers to that analysis time. A group's own wall time overlaps the others'. The constraint groups of sg13g2_sdfbbp_1 hold one edge each (``setup_SCE_CLK_rise`` and so on), and the writer joins the two edges of a pin, related pin and kind into one timing group. A delay arc under a ``when`` condition is a group of its own, named after the condition (``delay_CLK_Q_rising_edge_when_SCE``), and takes the slowest side state in which the condition holds.

4.5 Saved groups and their keys
-------------------------------

A saved table group carries a key, which holds a digest of each input that it reads. A group whose key differs from the one that the sources give now is run again, and the report names the parts that changed. A saved group with no key is run again too, and a key that cannot be read stops the run. The parts are listed in the table below. Each digest is the first 12 hexadecimal digits of a SHA-256 sum.

==============  ===============================================================
part            digest of
==============  ===============================================================
``recipe``      every entry of the cell's recipe except the lists of the other
                groups and the Liberty attributes, with the group's own arc,
                constraint or capacitance list
``corner``      model file name, section, temperature and supply of the corner
``header``      units, thresholds, operating point and templates of the kit
                Liberty of the corner
``grid``        start indices and refinement of the profile
``netlist``     the kit netlist
``models``      the corner's model file and every file that it includes
``spiceinit``   the kit's ``.spiceinit``
``osdi``        the compiled device models that the ``.spiceinit`` loads
``ngspice``     the output of ``ngspice -v``
``program``     the version that the worker program declares, raised with
                every change of it that can move a value, so a comment or a
                rebuild of it runs nothing again (a whole number, not a
                digest)
``libngspice``  the ngspice version line of the libngspice that the worker
                program loads, without its build date
``templates``   the deck template and the command templates of the group's kind
``method``      the method version of the group's kind (delay, constraint,
                capacitance), raised with every change of the code that can
                move a value of that kind
==============  ===============================================================

The corner's cell list and the recipe's Liberty attributes (``clock_pins``, ``clock_gate``) are not part of a key, so adding a cell to a corner or changing a pin flag runs nothing again. What the writer takes beside the saved groups (those attributes, the area from the kit LEF and the footprint from the kit Liberty) has a digest of its own a cell, and a change of it needs a new write only. The characterisation report lists the key of every group and the attribute digest of every cell. ``bin/ixora stale CORNER`` recomputes the keys of the committed library from the sources without simulating, and every group whose key differs must stand in ``signoff/pending`` as ``open:stale/CORNER/CELL/GROUP``, with no other stale row of the corner. A cell whose attribute digest differs stands there as ``open:stale/CORNER/CELL/attributes``. CI runs it, so a recipe, kit or method change that is committed without a new run shows as a stale group by name. ``bin/ixora write`` sets these rows when it writes a corner.

5. Input capacitance
====================

The capacitance of an input is the charge that its source delivers over a full swing divided by the swing, for a rising and a falling 18.6 ps ramp in every state of the other inputs. The rise and fall ranges go into ``rise_capacitance_range`` and ``fall_capacitance_range``, their largest values into ``rise_capacitance`` and ``fall_capacitance``, and the largest of all into ``capacitance``. A charge of the wrong sign stops the run.

6. Liberty
==========

The header of a written library takes the units, thresholds, ``nom_*`` values, operating conditions and table templates from the kit library of the same corner, and adds ``voltage_map`` entries for VDD and VSS. Each cell carries its area from the kit LEF, the ``cell_footprint`` of the kit cell of the same name (the OpenROAD resizer swaps only cells of one footprint), ``pg_pin`` groups, its ``latch``, ``ff`` or ``statetable`` group in full and every timing group with explicit indices. A latch's setup and hold name its closing edge (``setup_falling`` for the high-enable sg13g2_dlhq_1, ``setup_rising`` for the low-enable sg13g2_dllrq_1), and a flip-flop's name its clock edge.

The scan flip-flop sg13g2_sdfbbp_1 carries its ``ff`` group with ``next_state : "(SCE*SCD)+(!SCE*D)"``, ``clear``, ``preset``, ``clear_preset_var1 : H`` and ``clear_preset_var2 : L``, so Q is high and Q_N low while RESET_B and SET_B are both low. Its CLK to Q and CLK to Q_N arcs are written twice, as the kit writes them. One carries ``when : "SCE"`` and ``sdf_cond : "SCE == 1'b1"`` and holds the slowest side state with SCE high, and the other has no condition and holds the slowest over every side state of D, SCD and SCE. RESET_B and SET_B give ``clear`` and ``preset`` arcs on both outputs, and a state in which the output cannot switch (RESET_B to Q with SET_B low, where Q stays high) is excluded and named in the report.

The flip-flop sg13g2_dfrbp_2 and the latch sg13g2_dllrq_1 carry ``recovery_rising`` and ``removal_rising`` groups on pin RESET_B, related to CLK and to GATE_N, each with a ``rise_constraint`` table alone, as the kit writes them, because only the release of RESET_B is timed. sg13g2_dfrbp_2 also carries the D ``setup_rising`` and ``hold_rising`` groups and the RESET_B to Q_N ``preset`` arc, which takes the slowest of its four side states of CLK and D.

The clock gate sg13g2_lgcp_1 is written in the kit's form. Its recipe gives a two-input ``statetable`` and the roles of its pins, and the cell carries ``clock_gating_integrated_cell : "latch_posedge"``, the ``statetable`` group with one row a line, an internal pin for the node ``int_GATE`` and ``state_function : "CLK * int_GATE"`` on GCLK in place of ``function``. No ``latch`` group and no ``dont_use`` are written. The pin flags are listed in the table below.

=====  ==========================  ======================
pin    flag                        role
=====  ==========================  ======================
CLK    ``clock_gate_clock_pin``    clock
GATE   ``clock_gate_enable_pin``   enable
GCLK   ``clock_gate_out_pin``      gated clock
=====  ==========================  ======================

The state logic reads the statetable as a latch that is open while CLK is low, so the GATE setup and hold name the rise of CLK (``setup_rising``, ``hold_rising``), and OpenSTA times them as a clock gating check on that edge. A written library is read back into cell models with its statetable, internal pins, ``state_function`` and flags, so ``bin/ixora rewrite`` gives the clock gate back byte for byte. A statetable row that lacks a field, an input or an internal node stops the write, the rewrite and the conventions check with the cell and the row named.

The conventions check takes the closing edge of a clock from the cell's ``latch`` or ``ff`` group, from a two-input ``statetable`` read as a latch, and from ``clock_gating_integrated_cell``. The value ``latch_posedge`` closes on the rise of the pin flagged ``clock_gate_clock_pin`` and ``latch_negedge`` on its fall. Where two of these sources give opposite edges, or a gate kind has no latch, the check stops rather than judge the cell.

The reader refuses a library that holds a garbled number, and its error names the file and the line of the bad word. Every word of a ``values``, ``index_1``, ``index_2`` or ``index_3`` list must be a decimal number matching ``-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?``, so hex, ``Inf`` and ``NaN`` are refused as well. A list word takes no leading plus sign, because OpenSTA reads ``+2`` in a table as no number. The same rule, with a plus sign allowed, applies to an unquoted value or argument that begins with a digit, a sign, or a point and a digit. Attributes named ``*_unit`` (``time_unit : 1ns``) and the wire-load name in ``wire_load_from_area`` are exempt. Attributes that are numbers by their meaning must hold one whatever their first character. These are ``area``, the pin capacitances, ``max_transition``, ``cell_leakage_power``, the ``nom_*`` and operating-condition values, the threshold percentages, ``slew_derate_from_library`` and the ``value`` of ``leakage_power``. A library is written to a temporary file beside the target and renamed, and a target that is a folder, or lies in a folder that does not exist, fails with nothing left behind.

7. Figures
==========

The figures below come from the runs of ``bin/ixora char`` at ``typ_1p20V_25C`` that ran the four SCE groups of sg13g2_sdfbbp_1 again with eight rounds of refinement, ran sg13g2_dllrq_1 again whole in one process with its recovery and removal, and gave sg13g2_dfrbp_2 its preset arc, its D setup and hold and its recovery and removal, and from the ``bin/ixora write``, ``signoff run``, ``bin/ixora proof``, ``bin/ixora paths`` and ``bin/ixora gate`` runs on the library that they wrote (``liberty/ixora_typ_1p20V_25C.lib`` and its report). Every other group kept its saved result, whose key had not changed, and every table that sg13g2_dllrq_1 had before came out the same to the last digit in the new process. sg13g2_dfrbp_2 ran its delay groups and its D setup in one process and its other constraint groups and its capacitance in five more, so that they could run side by side, and it stands in ``signoff/pending`` with its count of model loads, as sg13g2_sdfbbp_1 does with 18. Up to seven processes shared the eight cores, and the analysis time of the sg13g2_sdfbbp_1 groups of the earlier run, when 21 to 23 did, is about three times that of a run alone (a scan setup trial took 3.5 s of analysis against 1.14 s alone), so the costs below are given in runs as well. The cost of each cell is listed in the table below, as ngspice's analysis time summed over its table groups, with the wall time of the process over that analysis time.

================  ==========  ================  =============  ==========================
cell              runs        analysis time     wall/analysis  table groups
================  ==========  ================  =============  ==========================
sg13g2_dlhq_1     8,167       103.0 min         1.054          2 delay, 2 constraint
sg13g2_dllrq_1    13,478      66.0 min          1.083          4 delay, 4 constraint
sg13g2_lgcp_1     10,637      119.9 min         1.070          1 delay, 2 constraint
sg13g2_dfrbp_2    17,162      278.5 min         1.019          4 delay, 5 constraint
sg13g2_sdfbbp_1   60,837      2,192.6 min       1.029          8 delay, 12 constraint
sg13g2_inv_1      1,067       0.3 min           1.353          1 delay (saved)
sg13g2_buf_1      693         0.4 min           1.165          1 delay (saved)
sg13g2_nand2_1    1,712       0.9 min           1.240          2 delay (saved)
================  ==========  ================  =============  ==========================

The constraint groups of the scan flip-flop took 1,405 to 1,912 runs a table for D and SCD (22.4 to 26.0 runs a written value) and 5,411 to 6,061 for SCE (37.6 to 42.1 on 12 x 12 points), where both side states run on the whole grid. Its 12 constraint tables took 36,405 runs, which at the 1.14 s of a trial run alone are about 11.5 hours of one core, against an aim of 3 hours, so one process cannot yet serve the cell in a development run. The recovery and removal tables took 1,481 to 1,933 runs each (23.4 to 28.6 runs a written value), as a setup or hold table of the same cell does, and the hold fall table of D on sg13g2_dfrbp_2 took 2,961, because a 5 ns gap runs on its whole grid beside the 0.5 ns one. The delay tables of its RESET_B and SET_B arcs took 2,848 to 7,360 runs each, because 16 of the 32 side states of SET_B to Q_N ``clear`` lie within 1 % or 0.5 ps of the slowest and every one of them runs on the whole grid.

The secant step was compared with the full bisection on the D-rise setup table of SCD (``bin/ixora searchcheck``, in the report). At four fixed points the two searches ended at most 0.31 ps apart, within the 0.5 ps bracket, and took 49 runs against 52. Over the whole run the searches of the latch and clock-gate tables took 23.0 to 32.3 runs a written value, against 24.6 to 32.5 before, so the secant step saves little. Half of a scan trial and more goes into the write of the old state (section 8), which no change of the search can reach.

The screen chose the histories listed in the table below. A pin held at its old value is the most cautious history of every latch setup, of every flip-flop D and SCD setup and of every recovery, and a 0.5 ns gap of every latch hold, of most flip-flop holds and of every removal. A held D in a hold trial of sg13g2_dfrbp_2 finds Q already at the captured value, so its least passing separation lies up to 247 ps below that of a D that came in by an edge, and the 0.5 ns gap runs on the whole grid. The SCE tables keep both side states on the whole grid, each under one history, and their spread is that between the two side states.

================  ======================  ==========================  ====================================
cell              table                   conditions in full          largest spread at a screened point
================  ======================  ==========================  ====================================
sg13g2_dlhq_1     setup, D rise           held                        37.5 ps
sg13g2_dlhq_1     setup, D fall           held                        8.4 ps
sg13g2_dlhq_1     hold, D rise            0.5                         10.3 ps
sg13g2_dlhq_1     hold, D fall            0.5                         7.9 ps
sg13g2_dllrq_1    setup, D rise           held                        8.6 ps
sg13g2_dllrq_1    setup, D fall           held                        36.0 ps
sg13g2_dllrq_1    hold, D rise            0.5                         7.6 ps
sg13g2_dllrq_1    hold, D fall            0.5                         9.4 ps
sg13g2_dllrq_1    recovery, RESET_B rise  held                        7.6 ps
sg13g2_dllrq_1    removal, RESET_B rise   0.5                         4.6 ps
sg13g2_lgcp_1     setup, GATE rise        5 and held                  7.7 ps
sg13g2_lgcp_1     setup, GATE fall        held                        4.7 ps
sg13g2_lgcp_1     hold, GATE rise         0.5                         7.8 ps
sg13g2_lgcp_1     hold, GATE fall         0.5 and held                5.6 ps
sg13g2_dfrbp_2    setup, D rise / fall    held / held                 0.8 / 9.8 ps
sg13g2_dfrbp_2    hold, D rise / fall     0.5 / 0.5 and 5             221.5 / 246.7 ps
sg13g2_dfrbp_2    recovery, RESET_B rise  held                        2.4 ps
sg13g2_dfrbp_2    removal, RESET_B rise   0.5                         5.9 ps
sg13g2_sdfbbp_1   setup, D rise / fall    held / held                 8.5 / 24.9 ps
sg13g2_sdfbbp_1   hold, D rise / fall     2 / 0.5                     43.2 / 43.5 ps
sg13g2_sdfbbp_1   setup, SCD rise / fall  held / held                 8.0 / 25.9 ps
sg13g2_sdfbbp_1   hold, SCD rise / fall   0.5 / 0.5                   46.5 / 49.3 ps
sg13g2_sdfbbp_1   setup, SCE rise / fall  held under both pairs       273.5 / 156.1 ps
sg13g2_sdfbbp_1   hold, SCE rise / fall   0.5 under both pairs        297.3 / 177.8 ps
================  ======================  ==========================  ====================================

Against the library written before, under constraint method version 2, no latch or clock-gate constraint moved by more than 0.95 ps (sg13g2_lgcp_1 GATE-rise setup at 0.174, 0.0963 ns), within two widths of the search bracket, and no delay or slew moved. The report lists the largest move of each table.

Each SCE table holds the larger of two side states, which bends where the slower one changes. After four rounds of refinement, at 9 x 9 points, three of the four SCE tables still missed the whole bound of 5 ps, by up to 7.54 ps (setup, SCE fall, along the 96.3 ps CLK slew). With eight rounds all four reach the axis cap of 12 x 12 points. The SCE hold tables then lie within the bound, the rise table with no miss of the aim and the fall table with misses of the aim of up to 3.88 ps, and they are written. The SCE setup rise table lies within the bound as well (4.14 ps at 0.25959, 0.43077 ns). The SCE setup fall table still misses it by 6.83 ps at 1.72965, 1.5741 ns, the centre of the interval from 1.263 to 1.8852 ns of CLK slew, where both axes are at the cap. The table bends along the CLK slew there by about 3.5 ps at the edge midpoints, and the refinement spent the points of that axis on the bend at small slews first. So the SCE setup group is left out of the written library, with its rise table, and stands in ``signoff/pending`` with this error. The D and SCD tables are written, with misses of the refinement aim of up to 2.8 ps, which the report names. Against the kit's tables at the 16 kit grid points, the written D and SCD tables lie within 24.4 ps (SCD hold rise at 2.5074, 0.0186 ns).

The kit's SCE tables are far less cautious than the pass/fail definition gives them. ``signoff``'s arcs check of the kit's own library fails its SCE hold rise table at 1.263, 0.0186 ns, where the kit gives -386.8 ps and the cell still fails at -367.4 ps in ``signoff``'s ngspice run (signoff 1.6c, arcs only, on the kit's typical library with sg13g2_sdfbbp_1 alone). The written table gives -318.1 ps there, the least separation at which Q keeps the value that SCE selected before its rise under both pairs of D and SCD after a 0.5 ns gap. The characterisation report gives both values at that point, and the reason, from the named points of ``cells/kit_points.tcl``. The computed SCE setup, which is not written, is 213.9 ps at the smallest slews against the kit's 132.0 ps, where D high and SCD low is the slower pair.

The accuracy figures are listed in the table below.

============================================  ==========================================  ============
figure                                        value                                       bound
============================================  ==========================================  ============
``signoff`` arcs items                        198 of 198 passed                           all
worst delay against ``signoff``'s ngspice     +4.19 % (19.0 ps), sg13g2_dfrbp_2 CLK to    5 % or 2 ps
                                              Q rise at 135 ps and 144 fF
kit median, delays and slews                  2.5 %                                       25 %
kit median, constraints                       7.4 %                                       25 %
worst constraint at unseen points             1.94 ps, sg13g2_sdfbbp_1 D hold rise, of   5 ps
                                              60 points of 30 tables
worst timed path                              1.08 %, CLK to latch D, fall                10 %
clock gate mapping and checks                 one sg13g2_lgcp_1, setup and hold at GATE   no warning
============================================  ==========================================  ============

The worst delay comes from a difference of load convention. ``signoff`` loads both outputs of sg13g2_dfrbp_2 with the measured load, while the project loads the output that is not measured with 1 fF. At 135 ps and 144 fF the project's own run gives 473.9 ps, as the table does, and ``signoff``'s 454.1 ps.

7.1 One load with workers
-------------------------

The run of the model-load change ran sg13g2_dlhq_1 again whole, from one load with 8 workers on the machine's 8 cores, and then the three support cells, each from one load with 6 workers while the CI sample ran on the other two cores. The library was written with ``bin/ixora write typ_1p20V_25C -carry``, which took every other cell from the library before with its report lines and keys. The figures of the run are listed in the table below, from the characterisation report.

================  =======  ======  =======  =========  ======================  =======================
cell              workers  runs    wall     analysis   wall times workers      runs a written value
                                                       over analysis
================  =======  ======  =======  =========  ======================  =======================
sg13g2_dlhq_1     8        8,104   192.4 s  1,437.9 s  1.071                   22.8 (setup), 28.4 (hold)
sg13g2_inv_1      6        1,067   3.2 s    11.9 s     1.608                   3.7
sg13g2_buf_1      6        693     3.0 s    14.6 s     1.253                   3.6
sg13g2_nand2_1    6        1,712   8.0 s    34.2 s     1.395                   3.7
================  =======  ======  =======  =========  ======================  =======================

The same cell took 6,509.8 s of wall time in one pipe process before, while other cells shared the cores, so the two analysis times are not comparable. Against the library before, no delay or slew of the four cells moved at any shared grid point, and the four constraint tables of sg13g2_dlhq_1 moved by at most 0.448 ps (setup, D rise, at 0.174, 0.51636 ns), within the 0.5 ps bracket of the search, on grids of the same shapes. The report lists the largest move of each table. The support cells spend a few ms a run outside the analysis, in the round trip through the worker program, against 10 to 20 ms of analysis, so they stay above 1.1 and stand in ``signoff/pending``. Every other group of the corner keeps its committed table under its old key and stands in ``signoff/pending`` as stale, because its key lacks the program and libngspice parts and the constraint method is now at version 4.

8. Budgets
==========

The measured costs replace the estimates of the plan. A delay table of a single side state costs 60 to 480 s of ngspice analysis time, and one with four screened states 37 minutes (RESET_B to Q ``clear`` of sg13g2_dfrbp_2). A refined constraint table of one edge holds 62 to 95 searches and 168 to 291 check points of two trials after its screen of 20 searches, and takes 8 to 12 minutes of analysis time, the larger where two histories run in full. The working set built so far took 206 minutes of one core at ``typ_1p20V_25C``, and its longest cell, sg13g2_lgcp_1, 57 minutes, so a corner of it fits a development run of about 110 minutes on two cores with one process a cell. A trial of sg13g2_sdfbbp_1 costs about four times a latch trial. Half of it or more goes into writing the old state: the SCE setup trial of 8.2 ns at the smallest slews took 3.56 s of analysis a run, and the same stimulus stopped at 5.76 ns, before the first edge of the trial, took 1.70 s (48 %). At the largest slews the write took 1.87 s of 2.68 s (70 %). Both were measured while the characterisation runs of this cell shared the machine, so only the ratios carry over. A shorter write pulse at ``typ_1p20V_25C`` is therefore the next lever, but it moves every flip-flop table and waits for a method version of its own.

The CI steps and their wall times are listed in the table below, as measured by ``.ci/run`` on a clean clone of the commit that made the worker pool safe after its review, with an empty HOME, on this machine held to two cores (``taskset -c 0,1``), so that ``nproc`` gives two workers. The whole run took 22.2 minutes. The sample is sg13g2_dlhq_1 on a fixed 2 x 2 subset of each table's start grid, with the CLK to GCLK delay, the GATE setup and the capacitance of sg13g2_lgcp_1 and the SCE setup and the capacitance of sg13g2_sdfbbp_1 on the same subset, and no refinement. Every point of its 2 x 2 constraint tables is screened under the four histories, and every point of the SCE tables under both side states as well, so the sample holds 96 constraint searches of the latch and the clock gate and 64 of the scan flip-flop. Each sample cell runs from one load with two workers, and the constraint proof runs the searches of a cell from one load with a worker a core. The rebuilt sample equalled the committed one, which was built with two workers and equals a build of sg13g2_dlhq_1 with seven to the last digit.

================  ====================================================  ==============
step              content                                               wall time
================  ====================================================  ==============
tests             tcltest suite                                         254 s
sample            sg13g2_dlhq_1 and parts of sg13g2_lgcp_1 and          627 s
                  sg13g2_sdfbbp_1, 160 constraint searches
stale             keys of the committed library against the sources     2 s
round trip        six kit libraries, the written library, the sample    11 s
                  and its rebuild, two OpenSTA runs each
constraint proof  60 searches at unseen points of 30 tables, under      195 s
                  the conditions of each table
paths             synthesis, timing, two exported decks, one pipeline   22 s
                  deck
gate              clock-gate mapping and its two checks in OpenSTA      0 s
signoff           the corner library, the sample and three faults       217 s
================  ====================================================  ==============
