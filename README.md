# ixora-latch

ixora-latch characterises SG13G2 sequential cells in ngspice and writes Liberty that OpenSTA and Yosys read. It is also a Liberty toolkit in Tcl that parses, edits, merges, scales, subsets and writes libraries from tclsh or from OpenSTA's Tcl interpreter.

## 1. Design

Each cell has a recipe in `cells/` that gives its pins, function, `latch`, `ff` or `statetable` group and the arcs to be measured. Every corner fact (kit, model file and section, temperature, supply, kit Liberty and cell list) is read from `cells/corners.tcl` alone. For one cell at one corner, a small C program (`lib/ixora/spice/workers.c`) loads libngspice, the kit's device models and the cell's netlist once, and then forks single-threaded workers from that load. The Tcl driver runs the searches of a refinement round as coroutines, and each trial goes to the next free worker, so every core works from one model load. The units, thresholds, operating conditions and template indices are read from the kit's Liberty header of the same corner, and each cell takes the `cell_footprint` of the kit cell of the same name. No table of a shipped library is copied.

The source tree is laid out by step, as listed in the table below.

| folder | contents |
|---|---|
| `lib/ixora/liberty/` | Liberty reader, writer, tree access, library checks and the operations subset, merge, scale and edit |
| `lib/ixora/spice/` | deck templates, ramps and PWL sources, subcircuit ports, the worker program and its pool, the ngspice pipe and batch runs and their complaint scan |
| `lib/ixora/char/` | side states, stimulus, measurements, search, grid refinement, tabulation, the tasks of a cell run |
| `lib/ixora/sta/` | OpenSTA lookups, the timed-path proof (synthesis, timing, export, pipeline deck), the clock gate proof, the scan chain checks, the Liberty round trip, the toolkit commands for the `sta` prompt and the reader benchmark |
| `cells/` | one recipe a cell, the corner list and the proof points |
| `templates/` | SPICE deck and command templates |
| `designs/` | the latch pipeline, its SDC and latch map, read by `bin/ixora paths`, the gated register bank and its SDC, read by `bin/ixora gate`, and the scan chain and its SDC, read by `bin/ixora scan` |
| `liberty/` | the written library of each corner with its report, and the CI sample library |

The steps and their outputs are listed in the table below.

| step | command | output |
|---|---|---|
| header | read by the first cell run of a corner | `build/run/CORNER/header.tcl` |
| simulate and tabulate | `bin/ixora char CELL CORNER -workers N` | one `build/run/CORNER/CELL/GROUP.result` a table group |
| write | `bin/ixora write CORNER -out liberty/ixora_CORNER.lib` (`make lib`) | `liberty/ixora_CORNER.lib` and its `.report` |
| prove | `bin/ixora check`, `bin/ixora stale`, `bin/ixora roundtrip`, `bin/ixora proof`, `bin/ixora paths`, `bin/ixora gate`, `bin/ixora scan`, `signoff run` | reports under `build/` |

Every input edge is a straight ramp. Delays are taken at 50 % and slews between 20 % and 80 % of the supply, as the kit header states. Delay tables start on the kit's 7 x 7 template index, and constraint tables on the kit's 4 x 4 index with 0.174 ns added. The centre and edge midpoints of every cell of a table are simulated, and an axis gains the midpoint of an interval where interpolation misses by more than 2.5 % or 1 ps (2.5 ps for constraints), up to 12 points an axis. A timing group whose table still misses the sign-off bound is left out of the library and listed in `signoff/pending` with its measured error.

The clock gate sg13g2_lgcp_1 is written as the kit describes it, with `clock_gating_integrated_cell : "latch_posedge"`, a `statetable` on CLK and GATE, the internal pin `int_GATE` and the clock-gate pin flags. Setup and hold follow the pass/fail definition of Shoji, *Theory of CMOS Digital Circuits and Circuit Failures*, section 2.2. A transfer passes when the output reaches the band within 10 % of the correct rail within 1.10 times its reference time and stays there to the end of the window. The least passing separation is found by bisection to 0.5 ps, with secant steps on the margin of each trial where both ends of the bracket have one. It also depends on how long before the trial the constrained pin last moved, so every constraint table first screens four histories of that pin (its old-value edge ending 0.5, 2 or 5 ns before the trial, or the pin held from the start) and is written with the most cautious, and a flip-flop hold holds only where the captured value's edge ended 0.5 ns or more before the trial. The method and its figures are given in *ixora-latch characterisation method*.

## 2. Commands

The two commands below need no set-up beyond the tools of section 3.

| purpose | command |
|---|---|
| make the library of the default corner (`typ_1p20V_25C`) | `make lib` |
| run the tests | `make test` |

The Liberty toolkit runs in OpenSTA. With the package loaded in `sta` (`lappend auto_path lib; package require ixora`), the commands `ixora::read_lib`, `ixora::write_lib`, `ixora::subset`, `ixora::merge`, `ixora::scale` and `ixora::edit` work on library trees, and `help ixora::*` prints their usage. `bin/ixora eval 'TCL'` runs Tcl in `sta` with the package loaded, for example:

```
bin/ixora eval 'ixora::write_lib [ixora::merge -replace ixora_typ_1p20V_25C -name sg13g2_ixora_typ_1p20V_25C [ixora::read_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib] [ixora::read_lib liberty/ixora_typ_1p20V_25C.lib]] build/merged.lib'
```

This writes the kit's typical library with the eight written cells in place of the kit's. The commands, their rules and proofs are given in *ixora-latch Liberty toolkit*, and `bin/ixora bench` compares the CPU time of the Tcl reader with OpenSTA's `read_liberty`.

`make lib` runs the cells one after another, the costliest first by the runs of the last report, each from one model load with `WORKERS` workers (every core of the machine where it is not set, for example `make lib WORKERS=2`). The groups of a cell run side by side, and the workers take their trials, so a table comes out the same with any number of workers. While a cell runs, one progress line names the cell, each group and edge with its stage, round and points done of the stage's total, the runs so far and the time since the start. On a terminal the line is rewritten in place every second, and `build/run/CORNER/CELL/progress.log` gains it every minute. At `typ_1p20V_25C`, sg13g2_dlhq_1 took 192 s on 8 workers in the run of the model-load change (8,104 runs, 1,438 s of analysis). From the runs of the last report and the analysis time of one trial run alone (0.19 s for a latch or clock-gate trial, 0.62 s for sg13g2_dfrbp_2 and 1.14 s for sg13g2_sdfbbp_1), the whole corner is about 24 core-hours, so `make lib` takes about 3.2 hours on 8 cores and 13 hours on 2, 80 % of it in sg13g2_sdfbbp_1.

A saved table group carries a key of what made it (its part of the recipe, the corner, the kit's netlist, models and `.spiceinit`, the ngspice and libngspice versions, the worker program's declared version, the templates and a method version), and it is run again when its key no longer matches, so a changed recipe never keeps a stale table. A group saves its progress at the end of every round, so a run that stops resumes at the last saved round of each group. `bin/ixora stale CORNER` recomputes the keys of a committed library without simulating and checks that every stale group stands in `signoff/pending`. Every model load is recorded in the cell's run folder, and a cell served by more than one load (a resume, or a group run apart) stands in `signoff/pending` with its count until one load serves it. `make sample` writes the small CI sample library into `build/liberty/`, each sample cell from one load with two workers; its committed copy is `liberty/ixora_sample_typ_1p20V_25C.lib`, and the sign-off compares the two. For development, `bin/ixora char CELL CORNER GROUP` runs one table group, which counts as a model load of the cell, and `bin/ixora groups CORNER` lists the groups. `bin/ixora write CORNER -carry FILE` takes every cell that has no saved group in `build/run/` from a library written before, with its report lines and keys, so a corner can be written again after some of its cells ran. `bin/ixora searchcheck CELL CORNER GROUP` searches a saved constraint table again at four fixed points with the secant step of the search and by bisection alone, for the characterisation report.

## 3. Tools

The project needs these tools on the PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| tool | use |
|---|---|
| tclsh 8.6 with tcltest | all project code and tests |
| ngspice 45 and libngspice (`/usr/local/lib`, headers in `/usr/local/include/ngspice`) | every simulation; the worker program loads libngspice, and the batch decks of the proofs run `ngspice` |
| C compiler (`cc`) and make | the worker program, built by `make build/bin/ixora_workers` without `-march=native` |
| OpenSTA (`sta`) | table lookup, timed paths, the toolkit commands and the round trip |
| Yosys | mapping of the timed-path pipeline and the gated register bank |
| `signoff` | the project's sign-off |

`signoff run signoff/ixora.toml` is the sign-off. It reads every written library in OpenSTA and Yosys, simulates delays, slews and constraints again, and compares them with the kit's tables. Only a last line of `SIGNOFF PASS` is signed off. It judges what the libraries hold. The cells, arcs, corners and proofs that are not built yet are listed in `signoff/pending`, and no release is made while that list holds a row.

The scan flip-flop sg13g2_sdfbbp_1 is characterised on D, SCD and SCE. D and SCD take opposite levels in every trial, and both selections of SCE are run, so a capture of the wrong pin shows at Q. Its SCE tables refine for up to eight rounds. The SCE hold tables are written, while the SCE setup fall table still misses the whole bound with both axes at the cap of 12 points, so the SCE setup group is left out of the written library and stands in `signoff/pending`. `bin/ixora scan CORNER` times a chain of three sg13g2_sdfbbp_1 (`designs/scan_chain.v`, SCE and the first SCD from ports, each later SCD from the Q before it) with the written library in OpenSTA and reads one setup and one hold check at D, SCD and SCE of each flop into `build/scan/CORNER/scan.report`. Any warning or error from OpenSTA, an instance that links elsewhere or a pin without both checks fails it, so it joins CI when the SCE setup is written.

The flip-flop sg13g2_dfrbp_2 and the latch sg13g2_dllrq_1 carry the recovery and removal of RESET_B, the setup and hold of its release, found by the same pass/fail trials with RESET_B in place of D. `bin/ixora paths` reads a setup and a hold check at the launch flop's D and, with the pipeline's rst_n driven from its port, a recovery and a removal check at its RESET_B.

`bin/ixora gate CORNER` maps the four-bit register bank of `designs/gated.v` with the written library alone. Yosys `clockgate` must turn its load enable into exactly one sg13g2_lgcp_1, and every flop must be clocked from the gate's GCLK. OpenSTA must then report one setup check and one hold check at the gate's GATE pin, and their slacks are written to `build/gate/CORNER/gate.report`. OpenSTA 3.1 reports both as a clock gating check on the gate instance, with the setup and hold times looked up in the cell's `setup_rising` and `hold_rising` tables on CLK. It has no `report_clock_gating_check` command. Any warning or error from Yosys or OpenSTA fails the proof, and a violated check is reported but does not fail it.

`bin/ixora roundtrip` parses and writes each of the kit's six Liberty files and every written library, and times the original and the copy on one test netlist, each in its own OpenSTA process. Every `report_dcalc` and `report_checks` line must be the same for both. The method and its figures are given in *ixora-latch Liberty toolkit*, section 8.

`.ci/run` runs the tests, rebuilds the CI sample, checks the keys of the committed library against the sources (`bin/ixora stale`), runs the project's own proofs and the whole sign-off, and prints `signoff/pending`.
