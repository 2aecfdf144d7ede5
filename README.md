# unwound-rc

unwound-rc is a delay calculator for the RC nets of the sg13g2 latch ring oscillators, and a source of early wire estimates for the blocks that follow. It characterises the ring's cells in ngspice from the IHP sg13g2 kit's own netlists and writes its own Liberty, because the kit's shipped tables disagree with ngspice on those netlists by more than the 5% stage bound. It builds the RC network of each net from per-layer R and C or from SPEF, integrates it with its own transient solver, which is held to ngspice, and reduces it to a small passive model by block Arnoldi with a congruence projection, checked before use and played back in ngspice. It times each stage with the cell's own output current from the CCS tables of its Liberty, driving the reduced net with a three-part receiver at each sink, and holds the result to transistor-level ngspice; a Thevenin driver with an effective capacitance stands in for a Liberty without CCS tables. It predicts the period of a ring of latches and one inverter from its stages, writes the ring's SPEF, SDF and Verilog for OpenSTA, and holds the period to the whole ring in ngspice. The list of what is not built yet is `signoff/pending`.

## Set-up and use

You need a machine with the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, Yosys, OpenSTA (`sta`) and `signoff` on the PATH. The project never reads `$PDK`, which names another kit on this machine. Each of the two commands below makes the virtual environment `.venv` (with `/usr/bin/python3 -m venv`) and installs the package into it before it runs.

| command | what it does |
|---|---|
| `make characterise` | characterises the library's cells at typ_1p20V_25C, writes their fragments and the corner library under `lib/`, and prints a table of the arcs with their grid sizes |
| `make check` | prints the pending list, runs the tests, characterises the sample cells afresh into `build/lib/`, writes the stage and ring bench decks afresh into `build/benches/` and runs `signoff run signoff/unwound.toml` whole |

Once the environment exists, `.venv/bin/unwound-rc layers` prints the per-layer R and C of both sources side by side, `.venv/bin/unwound-rc reduce FILE.spef --spice OUT.sp` reduces every net of a SPEF file and writes the checked models as ngspice subcircuits, and `.venv/bin/python -m unwound_rc.linear` and `.venv/bin/python -m unwound_rc.reduction` run the linear and reduction benches on their own. `.venv/bin/python -m unwound_rc.benchmark reduction` prints the time per net of MNA, reduction and checks. `.venv/bin/unwound-rc stage` times one arc into a wire, a tree or a SPEF net (a clock arc takes `--output-edge`), `.venv/bin/python -m unwound_rc.stage_bench run stage_inv_1 --corner typ_1p20V_25C` runs a stage bench with the kit's models outside `signoff`, `.venv/bin/python -m unwound_rc.sequential_bench run --corner typ_1p20V_25C` runs the further sequential arcs the same way, and `.venv/bin/python -m unwound_rc.benchmark stage` compares the time per stage with ngspice. `.venv/bin/unwound-rc ring --stages 3 --layer Metal1 --length 3000 --out build/ring3` prints a ring's period and stage table and writes its views, and `.venv/bin/python -m unwound_rc.ring_bench run ring3_metal1 --corner typ_1p20V_25C` runs a ring bench outside `signoff`.

`make check` is the test command that CI runs (`.ci/run`). Set `CORNER=` to characterise another corner of the table below (`make characterise CORNER=slow_1p08V_125C`).

`signoff` is the project's sign-off tool and is required. It simulates the own Liberty again in ngspice and judges it against the kit's tables. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Corners and cells

| corner | process | vdd (V) | temperature (C) | own library |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | `lib/typ_1p20V_25C/unwound_sg13g2_typ_1p20V_25C.lib` |
| slow_1p08V_125C | ss | 1.08 | 125 | `lib/slow_1p08V_125C/unwound_sg13g2_slow_1p08V_125C.lib` |
| fast_1p32V_m40C | ff | 1.32 | -40 | `lib/fast_1p32V_m40C/unwound_sg13g2_fast_1p32V_m40C.lib` |

A corner outside -40 to 125 C is refused before any simulation.

The library holds sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, the ring's latch sg13g2_dlhq_1, the flip-flop sg13g2_dfrbp_2, the low-enable latch with reset sg13g2_dllrq_1 the integrated clock gate sg13g2_slgcp_1 and the scan flip-flop with set and reset sg13g2_sdfbbp_1. Sequential cells are planned from their `ff`, `latch` or `statetable` group, and their setup and hold tables are not characterised yet. Yosys needs sg13g2_buf_1 as well as sg13g2_nand2_1, because ABC refuses a library with fewer than three classes of combinational cell and its mapper fails on a library without a buffer. Each cell is written as a fragment of its cell group alone (`lib/<corner>/cells/<cell>.lib`), and the corner library is merged from the kit's header attributes and the fragments.

The characteriser reads the header, thresholds and arc list from the kit's Liberty of the same corner, and measures every table in ngspice with the corner's models. Grids start from the kit template's points. The midpoint of every interval on both axes, and the centre of every grid cell, is simulated, and an interval is split where bilinear interpolation misses the simulated value by more than 1% or 0.5 ps, whichever is larger, up to 25 points an axis. The method is described in `doc/characterisation.rst`.

The arcs that a stage bench or ring times, sg13g2_inv_1 A to Y, sg13g2_dlhq_1 D to Q and the arcs of the sequential stage bench (sg13g2_dfrbp_2 CLK to Q, sg13g2_sdfbbp_1 CLK to Q, sg13g2_dllrq_1 GATE_N and RESET_B to Q, sg13g2_slgcp_1 CLK to GCLK), also carry CCS driver tables (`output_current_rise` and `output_current_fall`), and every input pin carries a three-part receiver of each edge (`receiver_capacitance1_*`, `receiver_capacitance2_*` and a `define_group` table `receiver_capacitance3_*`). The header holds `voltage_map (VDD, ...)` and `voltage_map (VSS, 0.0)`, which OpenSTA's `prima` needs. The CCS grid of each arc and corner is chosen by a study that simulates a dense family and drops load columns and slew rows while every dropped point is still rebuilt within half the stage bound (`python -m unwound_rc.characterise.ccs_study run`, then `write`, which writes `src/unwound_rc/characterise/ccs_grid.py`). `characterise` writes the CCS tables with the rest of a cell, and `.venv/bin/unwound-rc currents --corner CORNER --cells CELL ...` simulates them alone and puts them into the cells' committed fragments, for a grid that changed after the cell was characterised.

## The pending list

`signoff/pending` holds one row for each item that is not met or not built yet. A row is a key and a reason, separated by spaces.

| key form | meaning |
|---|---|
| `unwound:CHECK:ITEM` | a `signoff` item that fails now and is allowed to |
| `plan:cell:NAME` | a cell of the plan that is not characterised yet |
| `plan:arcs:KIND` | a kind of table that the library does not hold yet (constraints, power) |
| `plan:bench:NAME`, `plan:fault:NAME` | a bench or planted fault of the plan that is not built yet |
| `plan:mna:...`, `plan:wireload:...`, `plan:sta:...`, `plan:format:...` | other parts of the plan that are not built yet, or a known limitation with the rule that will lift it |
| `plan:ccs:NAME` | a known limit of the CCS tables, with the measured figure and the rule that would lift it |
| `plan:ci:NAME` | a requirement on CI itself that its runs do not meet yet, with the measured figure |
| `plan:benchmark:NAME` | a speed target that a benchmark does not meet yet, with the measured figure |
| `plan:stage:CELL/CORNER`, `plan:stage:CELL:FIGURE` | an arc or corner that a stage bench row leaves out because it misses its bound, with the measured error and its cause |

A row never stands for an accuracy check that is run. CI fails when a key starts with `unwound:arcs`, `unwound:reference`, `unwound:spec:stage_`, `unwound:spec:ring`, `unwound:spec:reduction_delay` or `unwound:spec:reduction_playback`. A cell, arc or corner whose model misses its bound is left out of the library or of the bench row and stands on the list by name, with its measured error. No release is cut while the list holds a row.

## Nets and the linear bench

Per-layer resistance and capacitance come from the kit's tech LEF (`RPERSQ / WIDTH` and `CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE`) or from the OpenROAD platform's `setRC.tcl`, chosen by name and never by fallback. A capacitance under 1e-6 pF/um is refused, so Metal1 from `setRC.tcl` (1e-10 pF/um, a placeholder by that file's own comment) cannot be used. The same values serve every corner, because neither source gives a temperature coefficient.

A net is built by the wire generator (one layer and length, at least 20 pi segments of at most 50 um), by the tree generator (a rectilinear spanning tree over fixed-seed pin placements), or read from SPEF. Internal nodes without capacitance are eliminated exactly before the MNA matrices are used. The transient solver integrates the net behind a ramp source and a resistance by backward Euler or the trapezoidal rule, with a fixed or an adaptive step, and stops at a count of steps, never at a time.

The `linear` bench of `signoff` runs the same netlists in ngspice with tight options and compares the port voltages by a tube: at each ngspice time point the error is the smallest difference found within 0.5 ps, and the worst over all ports and points must stay within 1% of the swing for each of the four solver modes.

| net of the sample | source |
|---|---|
| Metal1, 3000 um | tech LEF |
| TopMetal1, 1000 um | tech LEF |
| Metal2, 1000 um | `setRC.tcl` |
| fanout-4 tree in a 400 um box (Metal2 and Metal3) | tech LEF |
| net `n1` of `tests/cases/inv_to_latch.spef` | SPEF |

Each sink carries the own library's sg13g2_dlhq_1 D capacitance, and the driver is a 50 ps ramp behind 2 kohm.

## Reduction

Before reduction, the smallest resistors of a net are shorted while their sum stays below 1e-5 of its total, and every node without capacitance is eliminated exactly, a port too. An eliminated port keeps its resistance in the direct term D, so that y = Bᵀx + Du. The reduction follows section 6 of "Passive reduced-order modeling of electromagnetic systems": a block Arnoldi basis V at s0 = 1/(Rtot Ctot) and the congruence projection Gr = VᵀGV, Cr = VᵀCV, Br = VᵀB. The order grows one block at a time, from 2 to 12, until the 20%, 50% and 80% step-response crossings of every port move by less than 0.1% or 0.01 ps. Every model must pass these checks before it is used or written, and a model that fails stops the run with the net name and the figure.

| check | bound |
|---|---|
| Krylov containment, one step at a time on V's own blocks with an LU factor of its own | 1e-6 |
| scaled block moments s0ᵏMk for k < 2K, against the net before elimination | 1e-10 relative |
| Cr symmetric, Cr positive definite | 1e-12 |
| smallest eigenvalue of Gr + Grᵀ over the largest diagonal entry of G | at least -1e-12 |
| each port's delay and slew, reduced against full, behind 100 ohm with 10 ps and 2 kohm with 50 ps | 0.25% or 0.1 ps |

The `reduction` bench of `signoff` reduces a fixed sample of twelve nets (four wires, four trees, the three SPEF cases in `tests/cases/` and a Metal1 wire of 501 nodes), prints the worst of each check and the count of rejected models, and plays each model back in ngspice as a subcircuit of decoupled modes against the full RC net behind a 50 ps ramp and 2 kohm, within 1% of the swing. The method, the figures and the known limits are in `doc/reduction.rst`.

## Stage delay

A stage is one arc of a cell driving one net. The net is reduced once, bare, with every sink as a port. The driver is the arc's output current from the CCS tables of the own Liberty, a nonlinear current source at the driver pin: at each step the current is found at the pin's progress, interpolated in time between the family loads that bracket the present time, and the pin voltage is solved by Newton's method. Each receiver is three capacitors switched by its sink's progress (`receiver_capacitance1` to 50%, `2` to 80%, the third part after), each looked up at the sink's own rate in a second pass. The stage is integrated at the two CCS slews that bracket the input slew, and the delays and slews are interpolated in slew. An arc without CCS tables, as in the kit's Liberty, is timed by the Thevenin driver of *Performance computation for precharacterized CMOS gates with RC loads* (Dartu, Menezes and Pileggi) with a note; `--driver thevenin` asks for it. Each sink gets its own delay and slew, and cell and wire delay are reported apart. The own Liberty of the corner is used unless the kit's is named.

The `stage_inv_1` (A to Y) and `stage_dlhq_1` (D to Q, GATE tied high) benches of `signoff` run generated decks in `benches/` at every corner: lumped loads, Metal1 at 3000 um, TopMetal1 at 1000 um and a three-sink tree, each at three input slews, with real cells as receivers. Their post script times every point with both drivers, prints both, and holds the current source's worst delay and slew error to the bound as a share of max(5%, 2 ps), and the modal form's playback behind the transistor driver against the full net as a share of max(1%, 0.5 ps).

| row | bound | corners |
|---|---|---|
| `stage_dlhq_1_delay`, `stage_dlhq_1_slew` | 1 | all three |
| `stage_inv_1_delay`, `stage_inv_1_slew` | 1 | all three |
| `stage_inv_1_playback`, `stage_dlhq_1_playback` | 1 | all three |

The Thevenin driver's slews miss the bound at every corner and stand in `signoff/pending` as `plan:stage:thevenin:slew` with their figures. The method, the figures, the error budget and the known limits are in `doc/stage.rst`.

## Rings

A ring has N sg13g2_dlhq_1 latches with GATE tied high and one sg13g2_inv_1, closed in a loop, with a wire of one layer and length on each of the N + 1 connections. Each connection is timed as a stage by the current-source driver on its bare reduced net, the input slews are carried round the loop until they move by less than 0.1 ps (20 turns at most), and the period is the sum of every stage's rise and fall delays. The `ring<N>_<layer>` benches of `signoff` run the whole ring at transistor level in ngspice from generated decks in `benches/`, for N = 3, 5 and 9 on Metal1 at 3000 um and TopMetal1 at 1000 um, and print the period error in percent at every corner. Each row `ring<N>_<layer>_period` holds it within -10 and 10. CI runs the committed decks and never regenerates them before the run, so a fault in the layer table shows as a prediction error against an unchanged reference. The method and the figures are in `doc/rings.rst`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project. The fault must turn a passing check or test into a failing one.

| fault | patch | must fail |
|---|---|---|
| `layer_cap_x1000` | Metal1 capacitance from the tech LEF multiplied by 1000 in `layers.py` | `tests/test_layers.py`, whose Metal1 and TopMetal1 values are worked by hand from the LEF numbers |
| `layer_cap_x1000_ring` | the same patch | `spec:ring3_metal1_period`, whose post script still prints a period |
| `two_bases` | Cr = WᵀCV in `prima.py`, with W from a second Arnoldi run at 2 s0 | `spec:reduction_rejected` |
| `order_minus_one` | the chosen basis loses its last column in `prima.py` | `spec:reduction_krylov` |
| `dq_rise_fall_swap` | the stage of the sg13g2_dlhq_1 D to Q arc reads the other edge's CCS currents and NLDM tables in `driver.py` | `spec:stage_dlhq_1_delay` |
| `ccs_reference_zero` | the Liberty reader takes every CCS vector's `reference_time` as zero | `tests/test_ccs_library.py`, which holds every committed vector to the NLDM tables of its arc |

The other faults of the plan wait for the parts they test and stand on the pending list.

## Repository

| path | content |
|---|---|
| `src/unwound_rc/` | the package: `kit.py`, `layers.py`, `liberty/` (reader, lookup, writer), `characterise/`, `nets/` (net, wire and tree generators, SPEF), `mna.py`, `transient.py`, `tube.py`, `linear.py`, `prima.py` (reduction and its checks), `modal.py` (modal response and SPICE form), `reduction.py` (the bench), `driver.py` (arc choice, the Thevenin fit and the CCS family), `stage.py` (receivers, the current-source integration, Ceff and the sinks), `stage_bench.py` (deck generator and post script of the stage benches), `ring.py` (ring prediction, SPEF, SDF and Verilog), `ring_bench.py` (deck generator and post script of the ring benches), `benchmark.py`, `spice/` (deck templates and the batch runner) |
| `benches/` | the generated stage and ring bench decks, compared with the generator's output by `[[rebuilt]]` |
| `lib/<corner>/` | the committed own Liberty |
| `signoff/` | `unwound.toml`, the locked `unwound.limits.toml` and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs that the project writes, `tests/faults/` the planted faults |
| `doc/` | method notes and the design review |
