===========================
ixora-latch Liberty toolkit
===========================

1. Design
=========

A Liberty file is read into an ordered tree of groups, simple attributes and complex attributes. Every value is kept as the text that was read, so a tree written without edits gives back every number exactly. The writer has one fixed layout, and two writes of one tree are byte-identical. A file is written to a temporary file in the same folder and then renamed, so a failed write leaves no file behind.

The operations work on trees and are plain Tcl procedures in ``ixora::liberty``. The commands of section 2 wrap them for the ``sta`` prompt with OpenSTA's own argument parsing, so that every edit can be timed at once in the same interpreter. From the shell, ``bin/ixora eval`` runs Tcl in ``sta`` with the package and the commands loaded, for example:

.. code-block:: sh

   bin/ixora eval 'ixora::write_lib [ixora::subset [ixora::read_lib kit.lib] {sg13g2_dlhq_1 sg13g2_inv_*}] small.lib'

2. Commands
===========

The commands are listed in the table below. Each is declared with ``sta::define_cmd_args``, so ``help ixora::*`` prints its usage, and parses its keywords with ``sta::parse_key_args``. An unknown keyword, a missing argument or an input that is not a library read by ``ixora::read_lib`` fails with a message that names it.

======================================================  ==============================================================
command                                                 effect
======================================================  ==============================================================
``ixora::read_lib filename``                            parse a file into a tree
``ixora::write_lib [-comment text] library filename``   write a tree, with an optional comment block at the top
``ixora::subset [-drop] library patterns``              keep (or drop) the cells that match the glob patterns
``ixora::merge [-name n] [-replace n] library ...``     join the cells of libraries of one corner
``ixora::scale [-time factor] [-cap factor] library``   change the time and capacitance units and rescale
``ixora::edit library [-cell cell] ... action``         get, set, delete or rename one attribute or group
======================================================  ==============================================================

``ixora::write_lib`` refuses a library in which a timing group lacks a table that its ``timing_type`` needs, or holds two tables of one kind, because OpenSTA reads such a group without a message and times one edge only. A merge or an edit therefore cannot leave half of a check behind in a written file.

OpenSTA's ``define_cmd_args`` exports the command name from its own namespace, which Tcl refuses for a name in ``ixora::``. The usage is recorded before the refusal, so that one refusal is let through and any other error is raised.

3. Reading
==========

Besides the syntax of groups, simple and complex attributes, strings, comments and line continuations, the reader checks every number where Liberty expects one (table values and indices, capacitances, areas, thresholds and nominal conditions) and the shape of every table. A table of one axis holds as many values as its index, and a table of two or three axes holds one quoted row a point of the leading axes, each as long as the last index. An index given in the table takes the place of the template's. A table that names no template of the library, other than ``scalar``, is refused. A second cell, pin, bus, bundle, ``pg_pin`` or library group of one name is refused too, with quotes removed, because OpenSTA keeps the later one without a message. A word may hold a bus range in brackets (``A_ADDR[9:0]``), and ``revision``, ``date``, ``comment`` and ``version`` are read as text, as the kit's SRAM libraries write them. Every Liberty file of the kit's ``libs.ref`` reads.

Every refusal names the file, the line and the token, and nothing is returned. The fixed corpus of broken files in ``tests/cases/liberty/`` is listed in the table below, and every file of it is read and written in one ``sta`` process by ``toolkit-4.1``. None of them returns a tree or leaves a file.

=======================================  ==========================================
file                                     fault
=======================================  ==========================================
``broken_truncated.lib``                 file cut short inside a group
``broken_extra_brace.lib``               one ``}`` too many
``broken_missing_brace.lib``             one ``}`` too few
``broken_string.lib``                    unterminated string
``broken_comment.lib``                   unterminated comment
``broken_semicolon.lib``                 missing ``;`` between two attributes
``broken_args.lib``                      missing ``,`` between arguments
``broken_cell_rise.lib`` and 15 others   a garbled number in each kind of numeric attribute and table
``broken_table_size.lib``                a 2 x 2 table with three values
``broken_table_row.lib``                 a 2 x 2 table with rows of three and one values
``broken_empty.lib``                     empty file
``broken_no_library.lib``                attributes with no library group
``broken_binary.lib``                    binary data
``broken_max_transition.lib``            a letter in a pin's ``max_transition``
``broken_max_capacitance.lib``           two points in a pin's ``max_capacitance``
``broken_voltage.lib``                   a garbled ``voltage`` of an operating condition
``broken_duplicate_cell.lib``            a cell written twice, once with its name quoted
``broken_duplicate_pin.lib``             a pin written twice in one cell
``no_such.lib``                          a file that does not exist
=======================================  ==========================================

4. Subset
=========

``ixora::subset``                                       keeps the cells whose names match any of the patterns, or with ``-drop`` every other cell. A pattern that matches no cell is an error, because it is most often a misspelt name, and so is a result with no cell. A template is kept when a table of a kept cell names it. Power tables name a ``power_lut_template`` and all other tables an ``lu_table_template``. Every other library group (operating conditions, wire loads) is kept whole.

5. Merge
========

``ixora::merge``                                        joins the cells of two or more libraries of one corner into the header of the first. The inputs must agree in the attributes listed in the table below, else the merge stops and names the first difference with both values.

==========================  ====================================================================
class                       attributes
==========================  ====================================================================
units                       every ``*_unit``, ``delay_model``
thresholds                  every ``*_threshold_pct_*``, ``slew_derate_from_library``
operating conditions        ``nom_process``, ``nom_voltage``, ``nom_temperature``, every ``operating_conditions`` group in full
templates and other groups  every same-named library group in full (variables, indices, wire loads)
defaults                    every ``default_*`` attribute
==========================  ====================================================================

Numbers are compared as numbers, so ``1.2`` and ``1.20`` agree. An attribute that stands in one input and not in another is a difference, except ``voltage_map`` and ``default_operating_conditions``, which are taken into the merge from the input that states them. The project's libraries state ``voltage_map`` and the kit's do not. The merge keeps the first input's header, so its defaults apply to every merged cell, and a default that a later input states must be stated equally by the first. Groups found in a later input alone are placed ahead of the first cell, and attributes ahead of the first group.

A cell that stands in two inputs stops the merge unless one of the two inputs is named with ``-replace``, whose cell then takes the place of the other. ``-replace`` names an input by its library name, and a name that fits no input or several is an error. The merged library keeps the first input's name unless ``-name`` gives another.

6. Scale
========

``ixora::scale``                                        changes the time and capacitance units of a library and rescales every value that carries them. A factor is the number of new units in one old unit, so ``-time 1000 -cap 1000`` turns a library in ns and pF into one in ps and fF. Each attribute is classed by its name, as listed in the table below, and each table and index by its template variable.

===========  ===============================================================================================
quantity     attributes and tables
===========  ===============================================================================================
time         ``max_transition``, ``default_max_transition``, the values of ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, ``rise_constraint`` and ``fall_constraint``, and every index on ``input_net_transition``, ``input_transition_time``, ``constrained_pin_transition`` or ``related_pin_transition``
capacitance  ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, their ranges, ``min_capacitance``, ``max_capacitance``, the ``default_*`` pin and wire-load capacitances, the ``capacitance`` of a ``wire_load``, and every index on ``total_output_net_capacitance``
energy       the values of ``rise_power`` and ``fall_power``, which follow the capacitance factor because internal energy is in the capacitance unit times the square of the voltage unit
none         area, leakage, voltage, temperature, process, resistance, wire-load slope, area and fanout lengths, thresholds, ``slew_derate_from_library``, fanout and the ``k_*`` derating ratios
===========  ===============================================================================================

An attribute that holds a number and is not in the table, a template variable of unknown unit and an index without a template stop the operation with an error that names them. An attribute is never left unscaled in silence.

A factor that is a power of ten moves the decimal point in the text of each number, so the result is exact and ``-time 0.001`` gives back the original text. Any other factor multiplies in double precision and writes ten significant digits. ``time_unit`` can only become 1ps, 10ps, 100ps or 1ns, and ``capacitive_load_unit`` is written in pf from 1 pf up and in ff below, between 1 ff and 1000 pf. A factor that gives any other unit, and a zero, negative or non-numeric factor, is refused.

7. Edit
=======

``ixora::edit``                                         addresses one node of a library and gets, sets, deletes or renames it. The selectors are listed in the table below. Every selector must match exactly one node, and a match of none or several is an error that names the address and the count. Where several timing groups match, the error names the selector that tells them apart.

=================  =====================================================================================
selector           matches
=================  =====================================================================================
``-cell``          the cell of that name; without it the address is the library
``-pin``           a pin of the cell, also inside a ``bus`` or ``bundle``
``-related_pin``   a timing group of the pin whose ``related_pin`` is that text or holds it as one word
``-timing_type``   a timing group of that type; a group without ``timing_type`` is ``combinational``
``-when``          a timing group with that ``when`` text; ``-when ""`` matches one without ``when``
``-group``         a child group of that type, or of that type and name (``{lu_table_template CONSTRAINT_4x4}``)
``-attribute``     a simple or complex attribute of the addressed group
=================  =====================================================================================

Where ``-group`` names ``internal_power`` or ``leakage_power`` and no ``-timing_type`` is given, ``-related_pin`` and ``-when`` select among those groups instead of the timing groups. The actions are listed in the table below.

=====================  ==============================================================================================
action                 effect
=====================  ==============================================================================================
``-get``               a simple attribute's value without quotes, a complex attribute's arguments as a list (``values`` one item a row), or a group's Liberty text
``-set value``         replaces an attribute in place, keeping its quoting, or adds it after the group's last attribute
``-delete``            removes the attribute or group
``-rename new_name``   a new name for an attribute, the library, a cell, a pin or a group addressed by type and name, or a new type for a group addressed by type alone; a timing group has no name
=====================  ==============================================================================================

A set value is written alone in a group of the same type and read back with the reader, so it is judged by the reader's own rules for numbers and tokens. A table edited by ``-set``, ``-delete`` or ``-rename`` of ``values`` or an index must still fit its indices. A refused edit leaves the library unchanged. Every node that is not addressed is returned as the same element, so a written library differs from the written original exactly in the addressed lines.

A table cannot be renamed onto a kind that its timing group already holds. Renaming a pin, cell or template does not rename the references to it in ``related_pin``, ``function``, ``next_state``, ``data_in`` or a ``statetable``, or in the tables that name a template, so these must be edited as well. Pins inside a ``test_cell`` group cannot be addressed. A bare attribute keeps its style, so a value that needs quotes cannot be set on it.

8. Round-trip proof
===================

8.1 Method
----------

Every library is parsed with ``ixora::liberty::read_file`` and written with ``ixora::liberty::write_file`` into the output folder under its own file name. The original and the copy are then timed on the same test netlist, each in a separate ``sta`` process, and the two reports must be identical text. Two libraries never share a process, because OpenSTA 3.1 warns (Warning 1140) and relinks the design when a second library of the same name is read into one interpreter.

Before the netlist is read, every instance whose cell the library does not define is removed from it, and a reduced copy is written next to the report. The written libraries hold only a few cells, so most of the netlist is removed for them. Each removed instance is named in the report, so a cell that the writer loses shows as a difference.

The report of one process holds the sections listed in the table below, in this order.

==================  ===============================================================================
section             contents
==================  ===============================================================================
``instances``       one line for every instance, kept or dropped, with its cell
``dcalc``           ``report_dcalc -digits 6`` for every pair of pins of every arc set of every kept instance, with ``-min`` for hold and removal arcs and ``-max`` for all others
``checks max``      ``report_checks -path_delay max -group_path_count 1000 -format full_clock_expanded -fields {capacitance slew fanout input_pin net} -digits 6``
``checks min``      the same with ``-path_delay min``
``width``           ``report_check_types -min_pulse_width -verbose -max_count 1000 -digits 6``
``end``             end marker
==================  ===============================================================================

The arcs are enumerated through OpenSTA's Tcl API (``timing_arc_sets`` of the instance's library cell). A width arc runs from a pin to itself and is not an edge of the timing graph, so ``report_dcalc`` cannot report it. Width arcs are counted instead, and their tables are seen in the pulse width section. A message that names the library file names it by its file name alone, which the copy keeps, so that it reads the same on both sides.

A preamble of Tcl can be run in ``sta`` after the library is read and before the netlist and its constraints (``ixora::sta::netlist_report LIBRARY FOLDER PREAMBLE``). OpenSTA takes its command units from the first library it reads, so the scale proof of section 9 sets ``set_cmd_units`` there.

8.2 Failures
------------

A library fails the proof in any of these cases:

* the file is missing, the project reader refuses it or the writer fails,
* ``sta`` exits with a non-zero status or crashes on either side,
* a section is missing or out of order, or text follows the end marker,
* an arc section has no ``Delay =`` or ``Check =`` line,
* a path report has no path, reports ``No paths found.``, or has a path without a slack line,
* a borrowing latch of the netlist (u_borrow_low, u_borrow_high) is kept but shows no positive time borrowed in the max report,
* width arcs are kept and the pulse width section holds no check,
* ``sta`` prints a warning or error line,
* the two texts differ.

A warning or error of the original, whether a kit library or a written one, means that OpenSTA left out or changed part of what it read, so the original is no full reference. It fails the library, listed as ``original``, and is never dropped. The texts are still compared in full. A warning of the copy fails the library again only when the original does not give the same warning, with the file line number ignored because the layouts differ. None of the six kit libraries gives a warning on this netlist.

``bin/ixora roundtrip ?-out FOLDER? ?LIBRARY ...?`` writes ``FOLDER/roundtrip.report`` (by default ``build/roundtrip/roundtrip.report``) with one row a library: cells, instances kept, arc sections, report lines and the result. A difference is given as the first differing line number with both texts. The command exits with 1 on any failure. Without a library it takes the six kit Liberty files, every ``liberty/ixora_*.lib`` and the rebuild in ``build/liberty/`` of every committed sample library, which must exist (``make sample``), so a sample step that wrote nothing fails the proof. The CI step ``round-trip`` runs it after the ``conventions`` step.

8.3 Test netlist
----------------

The netlist ``tests/cases/roundtrip/roundtrip.v`` instantiates every one of the 84 cells of the kit libraries at least once, 96 instances in all. It is written one statement a line, and a line of any other form stops the reduction. The instances are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - instances
     - cells
     - purpose
   * - u_launch, u_chain_1 to u_chain_10, u_borrow_low, u_merge, u_merge_inv, u_capture
     - sg13g2_dfrbp_2, sg13g2_buf_1, sg13g2_inv_1, sg13g2_dllrq_1, sg13g2_nand2_1
     - flop-to-latch-to-flop path in which u_borrow_low borrows at every corner, built from cells of the written library so that it is kept there too
   * - u_borrow_high
     - sg13g2_dlhq_1
     - input-to-latch path that borrows, kept in the sample library as well
   * - u_enable, u_gate, u_gated
     - sg13g2_dfrbp_2, sg13g2_lgcp_1
     - clock gating check at GATE and a flop clocked by GCLK
   * - u_flop, u_flop_q1, u_flop_q2
     - sg13g2_dfrbp_1, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2
     - other flops with reset, clocked by the gated clock
   * - u_delay_1 to u_delay_3, u_latch_low, u_latch_high, u_latch_hrq
     - sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_dllr_1, sg13g2_dlhr_1, sg13g2_dlhrq_1
     - delay gates and the other latches, a low latch feeding a high latch
   * - u_scan_gate, u_scan_1 to u_scan_5
     - sg13g2_slgcp_1, sg13g2_sdfrbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2, sg13g2_sdfbbp_1
     - scan chain through SCD with SCE on scan_enable, partly on the clock of the scan clock gate, sg13g2_sdfbbp_1 with set and reset
   * - 38 logic gates, u_a21o_1 to u_mux4_1
     - and-or-invert, or-and-invert, and, or, nand and nor with and without an inverted input, xor, xnor, mux2 and mux4, at both drives where the kit has two
     - three logic levels from the ports and flop outputs to the scan flops, the latch u_latch_hrq and the bus
   * - u_drive_1 to u_drive_8
     - sg13g2_buf_2 to sg13g2_buf_16, sg13g2_inv_2 to sg13g2_inv_16
     - large drives in a chain into a 0.1419 pF port load
   * - u_bus_1 to u_bus_6, u_bus_hold
     - sg13g2_ebufn_2/4/8, sg13g2_einvn_2/4/8, sg13g2_sighold
     - six tri-state drivers and the bus keeper on one net (bus_out)
   * - u_tie_high, u_tie_low, u_antenna
     - sg13g2_tiehi, sg13g2_tielo, sg13g2_antennanp
     - tie cells on output ports, the antenna diode on input a
   * - u_fill_1 to u_fill_8, u_decap_4, u_decap_8
     - sg13g2_fill_1/2/4/8, sg13g2_decap_4/8
     - physical cells without pins, placed without connections so that a cell lost by the writer shows as a dropped instance

No cell of the kit is left out, the physical cells included. The constraints of ``roundtrip.sdc`` are listed in the table below. No value is a point of the kit's table indices (slews 0.0186, 0.0966, 0.174 ns and up, loads 0.001, 0.0234, 0.039 pF and up), so every lookup interpolates.

==========================  ================================================================
constraint                  value
==========================  ================================================================
clock ``clk``               period 1.83 ns, rising at 0 ns, falling at 0.31 ns
clock transition            0.0617 ns
input delay                 0.213 ns after the rising edge
input delay of late_in      1.577 ns after the falling edge
input transition            0.0731 ns
output delay                0.171 ns
output load                 0.0123 pF, 0.1419 pF on drive_out
==========================  ================================================================

The falling edge at 0.31 ns opens the low-transparent u_borrow_low before its data arrives at every kit corner. The data of late_in reaches u_borrow_high 0.057 ns after that latch opens, within its borrow limit at every corner.

8.4 Bound
---------

The proof passes only when the report of the copy is identical to that of the original, line for line, as text. ``report_dcalc`` prints the four table entries around each lookup point with six decimals, so a change of one unit in the sixth decimal (1e-6 ns or pF) of such an entry is the smallest change that fails. The test roundtrip-3.4 makes that change in one entry of the D to Q ``cell_rise`` table of sg13g2_dlhq_1 and finds the first difference on the line that prints it. Note that a table entry next to no lookup point of the netlist is not seen by this proof. Those entries are covered by the Liberty tests, in which a written kit library must read back to the same tree and a second write must give the same bytes.

8.5 Results
-----------

The figures below were made with ``bin/ixora roundtrip`` on two cores (``taskset -c 0,1``), after ``make sample``. The run took 17.8 s, and each side of a kit library takes about 0.4 s in ``sta``.

The rows of the report are listed in the table below. Every copy gave the text of its original.

==========================================  =====  ====  ====  ======  =========
library                                     cells  kept  arcs  lines   result
==========================================  =====  ====  ====  ======  =========
sg13g2_stdcell_fast_1p32V_m40C.lib          84     96    310   22775   identical
sg13g2_stdcell_fast_1p65V_m40C.lib          84     96    310   22807   identical
sg13g2_stdcell_slow_1p08V_125C.lib          84     96    310   22775   identical
sg13g2_stdcell_slow_1p35V_125C.lib          84     96    310   22775   identical
sg13g2_stdcell_typ_1p20V_25C.lib            84     96    310   22775   identical
sg13g2_stdcell_typ_1p50V_25C.lib            84     96    310   22775   identical
liberty/ixora_sample_typ_1p20V_25C.lib      2      2     6     482     identical
liberty/ixora_typ_1p20V_25C.lib             7      19    37    2311    identical
build/liberty/ixora_sample_typ_1p20V_25C    2      2     6     482     identical
==========================================  =====  ====  ====  ======  =========

The time borrowed at the two borrowing latches is listed in the table below. The sample library holds no sg13g2_dllrq_1, so u_borrow_low is dropped there.

==========================================  =========================  ==========================
library                                     u_borrow_low (ns)          u_borrow_high (ns)
==========================================  =========================  ==========================
sg13g2_stdcell_fast_1p32V_m40C.lib          0.2090                     0.0570
sg13g2_stdcell_fast_1p65V_m40C.lib          0.0657                     0.0570
sg13g2_stdcell_slow_1p08V_125C.lib          0.8752                     0.0570
sg13g2_stdcell_slow_1p35V_125C.lib          0.4619                     0.0570
sg13g2_stdcell_typ_1p20V_25C.lib            0.4506                     0.0570
sg13g2_stdcell_typ_1p50V_25C.lib            0.2136                     0.0570
liberty/ixora_sample_typ_1p20V_25C.lib      dropped                    0.0570
liberty/ixora_typ_1p20V_25C.lib             0.4046                     0.0570
==========================================  =========================  ==========================

9. Proofs of the operations
===========================

Each operation is proved by the tests listed in the table below. The tests run in ``make test``, and those marked *sta* run the commands in an ``sta`` process of their own.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - operation
     - proof
     - test
   * - subset
     - exactly the named cells are kept, and the templates are exactly those named by their tables
     - ``toolkit-1.1``
   * - subset
     - the result reads in ``sta`` with no message (*sta*)
     - ``toolkit-3.3``
   * - merge
     - a unit, a threshold, a nominal condition, an operating condition and a template index that differ are refused with the first difference, in both input orders
     - ``toolkit-2.2`` to ``toolkit-2.6``
   * - merge
     - a cell in two inputs is refused, and the input named as the replacement wins
     - ``toolkit-2.8`` to ``toolkit-2.10``
   * - merge
     - the eight written cells merged into the kit's typical library read in ``sta`` (*sta*)
     - ``toolkit-3.4``
   * - merge
     - a later input's default that differs from or is absent in the first input is refused, and the first input's default is kept
     - ``toolkit-2.13``
   * - merge
     - a cell named with and without quotes in two inputs is one cell, refused
     - ``toolkit-2.14``
   * - scale
     - ``-time 1000 -cap 1000`` gives the slacks of the original on the round-trip netlist (*sta*)
     - ``toolkit-5.1``
   * - scale
     - a library in ps with its unit line left at ns fails the same comparison (*sta*)
     - ``toolkit-5.2``
   * - scale
     - every slew, capacitance and fanout limit of the netlist and the power of every instance agree to 1e-5 (*sta*)
     - ``toolkit-5.4``
   * - scale
     - a library in ps with ``max_transition`` left unscaled, and one with its internal energy left unscaled, fail that comparison (*sta*)
     - ``toolkit-5.5``
   * - scale
     - 1000 and then 0.001 gives back the kit's typical library exactly
     - ``scale-1.1``
   * - edit
     - a set followed by a get returns the value, and the written file differs only in the addressed rows (*sta*)
     - ``toolkit-3.5``, ``edit-2.1`` to ``edit-2.13``
   * - edit
     - a setup with one table deleted is not written (*sta*), and a table renamed onto a kind its group holds is refused
     - ``toolkit-3.6``, ``edit-2.14``
   * - reading
     - every file of the broken corpus gives file and line, no tree and no file (*sta*)
     - ``toolkit-4.1``

In the scale proof both libraries are timed with ``set_cmd_units -time ns -capacitance pF``, so the constraints and the reports are in the same units. The 135 slacks of the max and min reports must agree within 2e-6 ns, two units of the last printed digit, because OpenSTA keeps table values in single precision. The run of ``make test`` on this change gave a worst difference of 1e-6 ns.

10. Benchmark
=============

The CPU time of the Tcl reader and writer is compared with OpenSTA's ``read_liberty`` on the kit's typical library, all in one ``sta`` process, by this command:

.. code-block:: sh

   bin/ixora bench -count 10

Each step runs ten times and the mean is given. The CPU time is read from ``/proc/self/stat``, at 10 ms resolution. The figures of one run on this machine are listed in the table below.

==============================  ========  ====================
step                            CPU s     ratio to read_liberty
==============================  ========  ====================
``ixora::liberty::read_file``   1.280     10.2
``ixora::liberty::write_file``  0.148     1.2
OpenSTA ``read_liberty``        0.126     1.0
==============================  ========  ====================

Four runs of the command gave the reader 8.5 to 10.9 times the CPU time of ``read_liberty``. About half of the reader's time goes to splitting the text into tokens with one Tcl regular expression (0.55 s of 1.1 s in ``tclsh``). The reader keeps every value as text and checks every number, the shape of every table and every repeated name as it reads.
