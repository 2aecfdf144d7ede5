Cell characterisation
=====================

The characteriser measures every delay and slew table of a cell in ngspice,
from the kit's SPICE netlist of that cell
(``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``) with the corner's
device models. It writes the cell as a Liberty fragment, and the corner
library is merged from the fragments under the kit's header attributes. No
value of a kit table is copied. The kit's Liberty of the same corner gives the
units, thresholds, templates and the arc list, and ``signoff`` later compares
the own tables with the kit's as an independent reference.

Simulation set-up
-----------------

Each deck is filled from ``src/unwound_rc/spice/arc.sp``. It loads the model
sections that ``signoff`` loads (``cornerMOSlv.lib mos_tt`` and the others at
typ_1p20V_25C), sets the corner's temperature and supply, and instantiates
the cell by its subcircuit ports. Every input pin is driven by a PWL source,
and the measured output carries a grounded capacitor. A deck holds up to 24
transient runs, each of which alters the sources and the load, runs ``tran``
and writes its waveforms with ``wrdata``.

The input edge is a straight ramp, as in ``signoff``. Its full duration is the
table slew times ``slew_derate_from_library``, divided by the span between
the slew thresholds, so a 20 to 80% slew of 100 ps is a ramp of 166.7 ps.
The runs use ``reltol=1e-5`` with the largest step set to 1/200 of the run.
With ``signoff``'s own ``reltol=1e-3`` and a ten times larger step, the
sg13g2_inv_1 tables moved by up to 0.4% in delay and 0.9% in slew against
these settings, which is close to the 1% refinement criterion. A run at
``reltol=1e-7`` moved them by less than 0.04% in delay and 0.12% in slew.

Runs are spread over a process pool with one worker per core. Each worker
has a run folder of its own, and ngspice runs with one thread. A run that
exits non-zero, prints an error or writes an unreadable file stops the job,
and the message names the deck.

Measurement
-----------

Delay is the time from the input's crossing of ``input_threshold_pct_*`` to
the output's crossing of ``output_threshold_pct_*``, both read from the
header for the edge at hand. Slew is the time between the output's
``slew_lower_threshold_pct_*`` and ``slew_upper_threshold_pct_*`` crossings,
divided by ``slew_derate_from_library``. A run whose output is not at its
starting rail before the measured edge, or has not reached the far rail by
the end, is refused.

Side states follow the pin's function. For a combinational arc every
assignment of the other inputs under which the related pin switches the
output is simulated, and each table takes the slowest of them. Sequential cells are planned from their state group, as the next section
describes. The setting-up edges have a 20 ps slew and are 2 ns apart.

Pin capacitance is charge over swing. The input is ramped with a 50 ps slew
into a cell whose output carries 1 fF, and the current of the input source is
integrated from the start of the ramp to 2 ns after its end. This is done for
a rising and a falling ramp in every state of the other inputs, and the
largest value of each edge is written as ``rise_capacitance`` and
``fall_capacitance``. ``capacitance`` is the larger of the two. This charge
includes the Miller charge that a receiver draws after its input has passed
the delay threshold. OpenSTA uses no receiver table and loads a net with
these values alone, so a gate that drives receiver pins alone comes out with
too long a delay and too short an output slew. Along a chain of gates the two
errors largely cancel, but a short path that ends in a net of many receiver
pins and little wire comes out long, beyond the 10% allowed over a whole
timed path. ``unwound-rc stage`` reads the receiver tables instead.

Flip-flops, latches and clock gates
-----------------------------------

A cell with an ``ff``, ``latch`` or latch-like ``statetable`` group is
planned from that group, not from its name. The group gives one stored bit,
the function that clocks or opens it (``clocked_on``, ``enable``, or the
table's rows that write), the data it takes (``next_state``, ``data_in``),
and ``clear`` and ``preset``. An output is a function of the stored bit, its
inverse and the inputs (``function`` or ``state_function``).

For each delay arc every level of the other inputs and both stored levels are
tried, and a case is kept where the measured edge of the related pin moves
the output as the timing type says: ``rising_edge`` and ``falling_edge`` name
the related pin's edge, ``clear`` and ``preset`` the output's end level (0 or
1), and ``timing_sense`` the direction between them. Each table takes the
slowest case of its edge.

While clear and preset act together, the stored bit and its inverse take the
levels that ``clear_preset_var1`` and ``clear_preset_var2`` give (``L`` or
``H``), and the planner follows them through that state. A group that gives
``X``, or neither attribute, leaves the state undefined, and ``N``, ``T`` or
one attribute without the other is refused. An edge into or out of that state
is not measured for any table, because the kit's tables leave it out and
``signoff`` does not judge it. The entry is also slower than any other side
state: when SET_B of sg13g2_sdfbbp_1 falls while RESET_B is low, Q_N falls
6.3% later (486.3 against 457.5 ps) and 14% slower (124.4 against 109.0 ps)
at 1574 ps and 17.8 fF at typ_1p20V_25C, so tables that held it missed the
``arcs`` check by those figures.

An arc with a ``when`` condition is planned from the side states that meet
it, and an arc without one from every side state, so each table is that of
the slowest state that its condition allows, as the ``signoff`` arcs check
judges it. A condition must name side inputs of the arc alone. One that names
the related pin or a pin that the cell does not have, that no side state
meets, or under which the related pin cannot move the output is refused with
the arc's name. Every delay arc of a cell is planned before the first run, so
a refused arc costs no simulation.

A case starts from levels that hold the stored bit on their own where it can
(a latch open, or clear or preset acting). Otherwise the bit is written
through the data input with clear and preset inactive: a latch is opened on
the data at the start, a flip-flop is clocked once. The other pins then move
to their levels one at a time, in the first order that keeps the stored bit,
and the measured edge follows. A setting-up edge after which the output may
switch waits 2 ns plus 40 kOhm times the load. For sg13g2_dfrbp_2 the clock
arc stores the opposite level, sets D with RESET_B held high, and clocks
again; its clear arc stores a one and lowers RESET_B in each of the four clock
and data states.

A clear or preset arc of the kit carries the tables of one output edge, and
only those are measured and written. sg13g2_dllrq_1 files the rise of Q on
the release of RESET_B into an open latch with D high as ``preset``.

Every output carries the same load, as in the ``signoff`` bench: Q of
sg13g2_dfrbp_2 is 4% faster at 173 fF with Q_N loaded than with Q_N open.

Scan flip-flop with set and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sg13g2_sdfbbp_1 stores ``(SCE*SCD)+(!SCE*D)`` on the rising edge of CLK.
RESET_B low clears it and SET_B low presets it, and with both low Q is high
and Q_N low (``clear_preset_var1 : H``, ``clear_preset_var2 : L``). Q is the
stored bit and Q_N its inverse. The kit lists each clock arc twice, once with
``when : "SCE"`` and once without, and the own library does the same.

.. list-table::
   :header-rows: 1

   * - arc
     - timing type
     - side states at the measured edge
     - cases of each output edge
   * - CLK to Q and Q_N, when SCE
     - ``rising_edge``
     - SCE high, RESET_B and SET_B high, the other level stored first
     - 2
   * - CLK to Q and Q_N
     - ``rising_edge``
     - RESET_B and SET_B high, every level of D, SCD and SCE
     - 4
   * - RESET_B to Q (Q_N)
     - ``clear`` (``preset``)
     - a one stored, SET_B high, every level of CLK, D, SCD and SCE
     - 16
   * - SET_B to Q (Q_N)
     - ``preset`` (``clear``)
     - a zero stored, RESET_B high, every level of CLK, D, SCD and SCE
     - 16

A clear or preset case with CLK high stores its bit by a clock edge and
leaves CLK high, and one with CLK low clocks and lowers it again. The
``ff`` group is copied from the kit with its ``clear_preset_var1`` and
``clear_preset_var2``, and a test holds both RESET_B and SET_B low in ngspice
against those levels. The setup, hold, recovery, removal and pulse-width arcs
of the cell are not written.

Clock gate
~~~~~~~~~~

sg13g2_slgcp_1 keeps its enable in ``int_GATE``, the internal node of a
``statetable`` on CLK, GATE and SCE. The table's rows write GATE + SCE into
the node while CLK is low and keep it while CLK is high, so the planner reads
the table as a latch on ``int_GATE`` that is open while CLK is low. GCLK has
no ``function``. It is given by ``state_function : "CLK * int_GATE"``.

The kit lists one delay arc, CLK to GCLK (``combinational``,
``positive_unate``), and both edges of GCLK are measured:

* GCLK rises on the rising clock in each of the three enable states. CLK is
  low and GATE or SCE high from the start, so the open latch holds a one
  before the edge.
* GCLK falls on the falling clock in each of the four enable states. The node
  must hold a one while CLK is high, so the case starts with SCE high, raises
  the clock, waits for GCLK, moves GATE and SCE to their levels and then
  lowers the clock.

With both enables low the latch opens on the falling clock and takes a zero,
which slows the fall of GCLK a little (71.1 against 69.7 ps of slew at
typ_1p20V_25C, 485 ps and 17.8 fF), and the fall tables keep that case.

The fragment holds the kit's ``statetable`` as it is and these attributes:

.. list-table::
   :header-rows: 1

   * - group
     - attributes
   * - cell
     - ``clock_gating_integrated_cell : "latch_posedge_precontrol"``
   * - pin int_GATE
     - ``direction : internal``, ``internal_node : "int_GATE"``
   * - pin GCLK
     - ``clock_gate_out_pin : true``, ``state_function : "CLK * int_GATE"``
   * - pin CLK
     - ``clock : true``, ``clock_gate_clock_pin : true``
   * - pin GATE
     - ``clock_gate_enable_pin : true``
   * - pin SCE
     - ``clock_gate_test_pin : true``

The writer refuses an ``internal_node`` that no ``statetable`` names, a clock
gate pin in a cell that is not a clock gate, and a clock gate without exactly
one clock, enable and output pin. The reader refuses a ``clock_gate_*_pin``
that is neither true nor false, and a pin that claims two roles.

OpenSTA 3.1 reads the cell without a warning. It derives the gated clock from
the clock gate pins: with GATE and SCE held low by case analysis it holds GCLK
at 0, and with the pin attributes removed it leaves GCLK unknown. It warns on
an unknown ``statetable`` input, an unknown row symbol and a clock, enable or
output pin attribute that is not boolean, but it never reports
``state_function`` or ``internal_node``. Yosys reads the library with ``read_liberty -lib`` and
leaves int_GATE out of the cell's ports. The ``logic`` check of ``signoff``
follows the ``statetable`` through the node.

Setup and hold of GATE and SCE and the pulse width of CLK are not
characterised yet.

The committed tables of the three corners come from the code of commit
fa0b76c, one run for each corner with
``unwound-rc characterise --corner <corner> --cells sg13g2_slgcp_1 --workers 2``
on a machine whose eight cores were shared with other runs. The worst miss is
the largest interpolation miss left at a simulated midpoint, as a share of 1%
or 0.5 ps. The ``signoff`` column gives the worst arcs item of the cell as a
share of max(5%, 2 ps), against the slowest side state that ``signoff``
simulated.

.. list-table::
   :header-rows: 1

   * - corner
     - grid (slews x loads)
     - worst miss
     - ngspice runs
     - time
     - ``signoff`` arcs
   * - typ_1p20V_25C
     - 12 x 13
     - 0.97
     - 4289
     - 1344 s
     - 0.10 (rise slew, 1885 ps, 180 fF)
   * - slow_1p08V_125C
     - 11 x 12
     - 0.75
     - 3645
     - 1135 s
     - 0.11 (rise slew, 641 ps, 300 fF)
   * - fast_1p32V_m40C
     - 14 x 12
     - 0.88
     - 4611
     - 1542 s
     - 0.20 (rise slew, 796 ps, 5.2 fF)

A separate deck in ``tests/test_clock_gate.py`` holds a copy of the cell for
every enable state and edge. It is written by hand and measured by its own
crossings, without the characteriser's planner, bench or measurement.
At typ_1p20V_25C, 485 ps and 17.8 fF it gave 240.569 ps rise delay against
the table's 240.564 ps, and 87.577, 234.475 and 71.125 ps against 87.597,
234.462 and 71.121 ps for the rise slew, fall delay and fall slew, at most
0.02 of max(1%, 0.5 ps).

In ``signoff run signoff/unwound.toml --only liberty,logic,arcs,reference``
the cell passed every item at all three corners: the ``logic`` check agreed
at all 55 steps, OpenSTA raised no complaint, and the pins, tables and senses
of the ``liberty`` check passed. That check notes the setup and hold of GATE
as left out.

The cell adds 14 to 17 KB to each corner library, which is then 546 KB at
typ_1p20V_25C, 631 KB at slow_1p08V_125C and 523 KB at fast_1p32V_m40C.

Grid refinement
---------------

A table starts from the kit template's index points. Every round simulates
the grid, the midpoint of every interval along both axes at every point of
the other axis, and the centre of every grid cell. An interval is split when
bilinear interpolation misses a simulated midpoint by more than 1% or 0.5 ps,
whichever is larger, in any of the arc's four tables. When only a cell centre
misses, the axis whose own midpoints miss more is split, because the error at
a centre is the sum of both axes' errors. Each axis stops at 25 points, and
an arc that reaches the cap is reported. The four tables of an arc share one
grid.

The refined tables are written with one ``lu_table_template`` for each table
size, because ABC refuses a table whose index size differs from its
template's.

Side states and shared grids
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flip-flop run takes 3 to 5 s, and the arcs of sg13g2_sdfbbp_1 have up to 16
side states of an edge, so refining on every state of every arc would take
about six hours a corner (some 21,000 runs). Two rules cut that down.

First, an arc with more than one case of an edge is screened. Every case is
simulated at the four corners and the middle of the starting grid, and the
arc keeps the fewest cases that come within 0.25 of the refinement allowance,
max(1%, 0.5 ps), of the slowest of all in every table at every screening
point. A case that another arc of the same grid already keeps is taken where
it comes that close. After refinement, every case is simulated at the centres
of five grid cells spread over the refined grid (the first, the middle, the
last and two others at the ends of the axes). Where the kept cases miss the
slowest of all by more than 0.5 of the allowance, the slowest case is added
and the grid is refined again, up to three times, after which the run stops
with the arc's name.

Second, every run probes every output and is kept by its input sequence,
slew and load, and arcs of one related pin and starting grid whose input
sequences are nested share one refined grid. The clear arc of Q and the
preset arc of Q_N, for example, are the same runs measured at two outputs. A
shared grid splits an interval where any table of any of its arcs misses, and
each of its arcs reports the grid's worst miss.

The receiver tables of a pin are run in every side state at 50 ps, and at the
other slews only in the state of the largest whole-swing charge there, which
gives the same tables as running every state at every slew.

CCS driver tables
-----------------

The arcs that a stage bench or ring times, sg13g2_inv_1 A to Y and
sg13g2_dlhq_1 D to Q with GATE held high, also carry the current that the
output delivers into a pure load capacitor after an ideal input ramp, as
``output_current_rise`` and ``output_current_fall`` groups. The current-source
stage driver reads them, and so do OpenSTA's ``prima`` and ``ccs_ceff``.

The arcs of the sequential stage bench carry them too: sg13g2_dfrbp_2 CLK to
Q, sg13g2_sdfbbp_1 CLK to Q (the arc without ``when``; its conditional twin
keeps NLDM alone), sg13g2_dllrq_1 GATE_N to Q and RESET_B to Q (one output
edge, as its tables) and sg13g2_slgcp_1 CLK to GCLK.

One deck (``src/unwound_rc/spice/ccs.sp``) holds a copy of the cell for every
load and output edge of one input slew, each with its own input source and a
0 V source between the output and its load capacitor, and the other outputs
loaded with the same capacitor, as in the delay runs. The step is at most 5 ps
and ``reltol=1e-5``, and every copy runs until its output has settled, which
takes 2 ns plus 70 kohm times its load. Each vector's times run from its own
copy's measured edge, whose threshold crossing is known exactly because the
input ramp is ideal.

A sequential arc sets its cell up with edges before the measured one, as the
delay runs do, and a setting-up edge after which the output may switch waits
40 kohm times the load. Copies whose loads differ then move at different
times, and each move shortens the step of the whole deck: a deck of 58
copies of sg13g2_dfrbp_2 did not finish in 20 minutes on one worker, and one
of 22 copies of sg13g2_dllrq_1 GATE_N to Q, whose setting-up edges do not
wait, ran past 4 minutes. Each slew and load of an arc with setting-up edges
therefore gets a deck of its own with one copy of each output edge. Each edge takes the first side state of the characteriser's
plan, the state that the sequential stage bench times, and other outputs carry
the measured load: with Q_N at 1 fF instead, sg13g2_dfrbp_2 CLK to Q rising
into 46.4 fF at 18.6 ps came out 291.5 ps against the table's 274.0 ps.

Each vector is cut from its copy's current as follows:

* it starts at the first sample whose current in the edge's direction exceeds
  1% of the peak, because OpenSTA's prima never leaves the rail from a current
  of exactly zero, or later, at the last sample before the peak where the
  output still stands at or beyond its starting rail. After a fast input the
  Miller current first pushes a small load past that rail (sg13g2_inv_1 by
  138 mV into 0.5 fF after 18.6 ps at typ_1p20V_25C, review row K1), and
  prima takes a vector that starts against its edge for a far faster one;
* it ends once the output is within 0.01% of the swing of its far rail and the
  current has fallen below 1% of the peak;
* its time points are simulation samples. From the first, the peak and the
  last sample, the segment that loses the most charge is split at its worst
  sample until the output rebuilt from the kept points crosses 20%, 50% and
  80% within 0.1% of its time after the reference or 0.1 ps of the simulated
  output, its 20% to 80% time lies within 0.1% or 0.1 ps of the simulated
  one, and the kept points hold the samples' charge within 0.2% of the load
  times the swing. The slew has a bound of its own because the latch's output
  edge of 20 to 40 ps comes 0.5 ns after its reference, where 0.1% of each
  crossing's time would allow a slew error of 3%;
* its charge must equal the load times the swing within 1%, and the check is
  made on the numbers as written (times to 1e-5 ns, currents to five
  significant digits in uA).

A vector cannot hold where its output stood at its first point. After a slow
input the output has already moved before the current reaches 1% of its peak
(0.45% of the swing for sg13g2_inv_1 at 2.5 ns and 0.5 fF, review row K1). The project therefore rebuilds a vector's output back
from the far rail, where it ends, so the charge places its start, and the swing
of the charge check runs from the simulated output at the first point. OpenSTA
rebuilds from the starting rail and sees such an edge late by that share of
the swing.

The grid of each arc and corner is chosen by a study,
``python -m unwound_rc.characterise.ccs_study run``, and written into
``src/unwound_rc/characterise/ccs_grid.py`` by its ``write`` command. The
study simulates a dense family of 19 slews from the kit template's first slew
index, 18.6 ps, to its last, 2.507 ns, by 29 loads from 0.5 to 600 fF, both
geometric. It rebuilds every dense point from the points that it keeps with
the lumped form of the current-source driver: at each progress level the
current is interpolated linearly in time between the two family loads whose
times at that level bracket the present time, and delays and slews are
interpolated linearly in slew between the kept slews. It drops load columns,
the least harmful first, and then slew rows, while no rebuilt delay or slew of
either edge at a load of 1.5 fF or more misses the simulation by more than
0.5 of the stage bound, max(5%, 2 ps). The end points of both axes are kept.
Loads below 1.5 fF are simulated and written but not judged, because every
stage drives at least one receiver pin, and the smallest pin capacitance of
the library is 1.63 fF. There the rule of interpolating in time fails: under
a slow input the light loads reach the early progress levels at nearly the
same time with currents that differ by their own load, and the lightest
member of sg13g2_inv_1's family, rebuilt at its own load at 2.5 ns and
typ_1p20V_25C, came out 5.6 ps early (80.0 against 85.6 ps). Where several
pairs of loads bracket the present time, the rebuild takes the pair nearest
in load order to the one it used at the level before.

The family of a sequential arc, whose copies each take a deck of their own,
is smaller: 7 slews and 11 loads, both geometric between the first and last
index of the kit's template (18.6 ps to 2.507 ns, and 1 fF to 300 fF, or to
600 fF for sg13g2_dfrbp_2), so that the kept grid adds no point to the delay
tables. The same rule chooses its grid.

The grids in ``ccs_grid.py`` come from study runs on one machine with two
workers each (three for the sequential arcs, one or two for some of them),
while other runs shared its eight cores, so the times are rough. The dense family's own error is that of each vector rebuilt at its own
load and slew; the worst is that of the kept grid over every judged dense
point.

.. list-table::
   :header-rows: 1

   * - arc
     - corner
     - dense family simulated
     - dense family's own error
     - kept grid (slews x loads)
     - worst of the kept grid
     - time points in all
   * - sg13g2_inv_1 A to Y
     - typ_1p20V_25C
     - 216 s
     - 0.050
     - 12 x 14
     - 0.494 (falling slew, 125 ps, 22.3 fF)
     - 12333
   * - sg13g2_inv_1 A to Y
     - slow_1p08V_125C
     - 168 s
     - 0.048
     - 16 x 14
     - 0.478 (falling slew, 843 ps, 61.4 fF)
     - 15873
   * - sg13g2_inv_1 A to Y
     - fast_1p32V_m40C
     - 144 s
     - 0.049
     - 10 x 14
     - 0.460 (rising slew, 32.1 ps, 10.4 fF)
     - 11302
   * - sg13g2_dlhq_1 D to Q
     - typ_1p20V_25C
     - 1617 s
     - 0.049
     - 5 x 8
     - 0.438 (falling slew, 1909 ps, 10.4 fF)
     - 2533
   * - sg13g2_dlhq_1 D to Q
     - slow_1p08V_125C
     - 1586 s
     - 0.048
     - 5 x 9
     - 0.493 (falling delay, 164 ps, 1.77 fF)
     - 2986
   * - sg13g2_dlhq_1 D to Q
     - fast_1p32V_m40C
     - 1640 s
     - 0.049
     - 6 x 7
     - 0.461 (rising slew, 2507 ps, 4.88 fF)
     - 2572
   * - sg13g2_dfrbp_2 CLK to Q
     - typ_1p20V_25C
     - 925 s
     - 0.050
     - 5 x 9
     - 0.454 (falling delay, 95.37 ps, 1.896 fF)
     - 2891
   * - sg13g2_dfrbp_2 CLK to Q
     - slow_1p08V_125C
     - 527 s
     - 0.048
     - 5 x 9
     - 0.376 (rising slew, 18.6 ps, 3.594 fF)
     - 3047
   * - sg13g2_dfrbp_2 CLK to Q
     - fast_1p32V_m40C
     - 366 s
     - 0.123
     - 6 x 9
     - 0.252 (falling slew, 1107 ps, 6.815 fF)
     - 3365
   * - sg13g2_dllrq_1 GATE_N to Q
     - typ_1p20V_25C
     - 249 s
     - 0.048
     - 5 x 8
     - 0.442 (rising delay, 95.37 ps, 3.129 fF)
     - 2644
   * - sg13g2_dllrq_1 GATE_N to Q
     - slow_1p08V_125C
     - 95 s
     - 0.047
     - 5 x 8
     - 0.342 (falling slew, 2507 ps, 54.2 fF)
     - 2830
   * - sg13g2_dllrq_1 GATE_N to Q
     - fast_1p32V_m40C
     - 139 s
     - 0.049
     - 6 x 7
     - 0.459 (rising slew, 18.6 ps, 3.129 fF)
     - 2768
   * - sg13g2_dllrq_1 RESET_B to Q
     - typ_1p20V_25C
     - 147 s
     - 0.046
     - 6 x 9
     - 0.310 (falling delay, 1107 ps, 169.6 fF)
     - 1748
   * - sg13g2_dllrq_1 RESET_B to Q
     - slow_1p08V_125C
     - 58 s
     - 0.044
     - 6 x 9
     - 0.309 (falling slew, 42.12 ps, 1.769 fF)
     - 1779
   * - sg13g2_dllrq_1 RESET_B to Q
     - fast_1p32V_m40C
     - 70 s
     - 0.047
     - 7 x 8
     - 0.408 (falling slew, 42.12 ps, 3.129 fF)
     - 1930
   * - sg13g2_sdfbbp_1 CLK to Q
     - typ_1p20V_25C
     - 1133 s
     - 0.048
     - 5 x 8
     - 0.341 (rising delay, 95.37 ps, 3.129 fF)
     - 2549
   * - sg13g2_sdfbbp_1 CLK to Q
     - slow_1p08V_125C
     - 513 s
     - 0.044
     - 5 x 8
     - 0.311 (falling slew, 18.6 ps, 95.87 fF)
     - 2737
   * - sg13g2_sdfbbp_1 CLK to Q
     - fast_1p32V_m40C
     - 507 s
     - 0.048
     - 6 x 8
     - 0.327 (falling delay, 18.6 ps, 169.6 fF)
     - 2911
   * - sg13g2_slgcp_1 CLK to GCLK
     - typ_1p20V_25C
     - 111 s
     - 0.048
     - 6 x 9
     - 0.371 (falling delay, 2507 ps, 169.6 fF)
     - 3898
   * - sg13g2_slgcp_1 CLK to GCLK
     - slow_1p08V_125C
     - 108 s
     - 0.045
     - 6 x 9
     - 0.389 (rising slew, 95.37 ps, 1.769 fF)
     - 4014
   * - sg13g2_slgcp_1 CLK to GCLK
     - fast_1p32V_m40C
     - 156 s
     - 0.049
     - 6 x 9
     - 0.416 (falling delay, 2507 ps, 169.6 fF)
     - 3863

The latch's edge comes after its internal stages, so its current changes
little with the input slew and five or six slews serve, and so it is for the
clock, gate, clear and clock-gate arcs of the sequential cells. The inverter's
current follows its input, and its slew axis has to stay dense. An earlier
trial of the rule at 0.2 of the bound, on a 13 x 21 family of the inverter at
typ with an earlier start rule, kept 13 x 18 of its points, which would have
put the library past 1 MB (review row K3 found the same).

Receiver tables
---------------

Every input pin carries a three-part receiver of each edge in a
``receiver_capacitance`` group: ``receiver_capacitance1_rise`` (edge progress
from 0 to 0.5), ``receiver_capacitance2_rise`` (0.5 to 0.8) and
``receiver_capacitance3_rise`` (0.8 to the end), and the ``_fall`` forms.
Liberty has no name for the third part, so the library declares it with
``define_group``. OpenSTA reads the pin-level group without a warning, and
Yosys reads it too.

The pin is driven by an ideal ramp with every output unloaded, at slews of 10,
20, 50, 100, 200, 350 and 600 ps and 1, 1.6 and 2.5074 ns, so that the axis
reaches past 1.4 times the slowest sink slew of any bench or ring (1.45 ns).
The charge drawn from the ramp's source in each span of progress, over its
share of the swing, gives each part, and the third part takes everything
after 0.8, settling included. Each edge keeps the side state whose whole-swing
charge at 50 ps is the largest, as the pin capacitance does, so 0.5 C1 + 0.3
C2 + 0.2 C3 at 50 ps must meet ``rise_capacitance`` or ``fall_capacitance``
within 2%. Those come from a run with 1 fF on the outputs.

Checks of the written tables
----------------------------

=========================================================  ===================
check                                                      bound
=========================================================  ===================
rebuilt crossings of a vector when it is written            0.1% or 0.1 ps
charge of a vector when it is written                       1% of load x swing
committed vector, rebuilt delay and slew, against the       1.5% or 1 ps
NLDM tables of its arc at its slew and load
receiver parts weighted by span against the pin             2%
capacitance at 50 ps
corner library size                                        below 1 MB
=========================================================  ===================

The corner libraries with all nine cells and the CCS vectors of the seven
arcs above are 865 KB at typ_1p20V_25C, 951 KB at slow_1p08V_125C and
871 KB at fast_1p32V_m40C. The inverter's fragment takes the largest share
(384 KB at slow, where its grid is 16 x 14), and the five sequential arcs
take 295 to 319 KB of each library. The time points and currents of a vector
are written without a space after each comma, which took 37 KB off the
slow_1p08V_125C library before the sequential arcs were added; the writer's
change was applied to the committed fragments of sg13g2_inv_1 and
sg13g2_dlhq_1 by the same rewrite of those lines, and the ``rebuilt`` check
of ``signoff`` holds the typ_1p20V_25C fragments of both to a fresh
characterisation.

The tests of ``tests/test_ccs_library.py`` on these libraries hold every
committed vector to the NLDM tables of its arc. The arcs with one side state
of each edge, and sg13g2_sdfbbp_1, whose states differ little at its output,
came within 0.67 of max(1.5%, 1 ps) (sg13g2_dfrbp_2 falling delay at 489 ps
and 3.59 fF at typ_1p20V_25C, 319.63 against 316.44 ps). The vectors of
sg13g2_dllrq_1 RESET_B to Q and sg13g2_slgcp_1 CLK to GCLK are those of the
plan's first side state, while their tables take the slowest state at each
point, and under a slow input another state is slower: simulated one by one
at typ_1p20V_25C, the fall of Q after RESET_B into an open latch with D high
took 190.1 ps of slew at 2507 ps and 54 fF against 175.1 ps in the first
state, and GCLK with an enable high fell in 306.0 ps at 2507 ps and 95.9 fF
against 295.6 ps with both low. Their vectors miss the tables by up to 11.5
of the bound (sg13g2_dllrq_1 at fast_1p32V_m40C), and both stand as expected
failures and in ``signoff/pending`` (``plan:ccs:side_states``). The worst
receiver sum over the 23 input pins of each library is 0.005% off the pin
capacitance, which review row K5 explains.

The reader refuses a vector whose ``index_3`` and ``values`` differ in length,
whose times do not increase, whose ``index_1`` or ``index_2`` holds more than
one value or whose current carries charge the wrong way, a family that is not a
full grid of at least 2 x 2 or whose reference times differ within a slew, and
a receiver table with a value below zero.

Results
-------

The grids below come from the ``characterise`` runs that wrote the
committed libraries: one run for each corner of sg13g2_inv_1 and
sg13g2_dlhq_1, whose A to Y and D to Q grids start with the CCS grid's 0.5
and 600 fF added, one for each corner of the next five cells, and one for
each corner of sg13g2_slgcp_1. Every arc
ended with all its checked midpoints within 1% or 0.5 ps, and none reached the
25-point cap.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - sg13g2_inv_1
     - A to Y
     - 18 x 23
     - 19 x 23
     - 16 x 24
   * - sg13g2_buf_1
     - A to X
     - 13 x 12
     - 12 x 12
     - 15 x 10
   * - sg13g2_nand2_1
     - A to Y
     - 18 x 19
     - 18 x 19
     - 19 x 20
   * - sg13g2_nand2_1
     - B to Y
     - 16 x 18
     - 15 x 18
     - 16 x 18
   * - sg13g2_nor2_1
     - A to Y
     - 15 x 18
     - 15 x 18
     - 15 x 18
   * - sg13g2_nor2_1
     - B to Y
     - 21 x 19
     - 19 x 19
     - 20 x 20
   * - sg13g2_dlhq_1
     - D to Q
     - 11 x 11
     - 9 x 12
     - 11 x 11
   * - sg13g2_dlhq_1
     - GATE to Q (rising_edge)
     - 10 x 10
     - 9 x 10
     - 12 x 9
   * - sg13g2_dfrbp_2
     - CLK to Q (rising_edge)
     - 9 x 10
     - 9 x 10
     - 10 x 10
   * - sg13g2_dfrbp_2
     - RESET_B to Q (clear)
     - 9 x 10
     - 9 x 11
     - 9 x 7
   * - sg13g2_dfrbp_2
     - CLK to Q_N (rising_edge)
     - 10 x 11
     - 10 x 11
     - 11 x 11
   * - sg13g2_dfrbp_2
     - RESET_B to Q_N (preset)
     - 10 x 11
     - 9 x 11
     - 10 x 11
   * - sg13g2_dllrq_1
     - D to Q
     - 9 x 10
     - 10 x 9
     - 11 x 9
   * - sg13g2_dllrq_1
     - GATE_N to Q (falling_edge)
     - 11 x 9
     - 10 x 9
     - 12 x 9
   * - sg13g2_dllrq_1
     - RESET_B to Q (clear)
     - 12 x 14
     - 11 x 12
     - 15 x 14
   * - sg13g2_dllrq_1
     - RESET_B to Q (preset)
     - 11 x 11
     - 11 x 11
     - 12 x 10
   * - sg13g2_sdfbbp_1
     - CLK to Q and Q_N, with and without SCE
     - 9 x 10
     - 8 x 11
     - 10 x 10
   * - sg13g2_sdfbbp_1
     - RESET_B to Q (clear) and Q_N (preset)
     - 11 x 10
     - 10 x 10
     - 11 x 10
   * - sg13g2_sdfbbp_1
     - SET_B to Q (preset) and Q_N (clear)
     - 14 x 14
     - 12 x 15
     - 12 x 15
   * - sg13g2_slgcp_1
     - CLK to GCLK
     - 12 x 13
     - 11 x 12
     - 14 x 12

A ``signoff run`` of the committed libraries passed every arcs item within 5%
or 2 ps of its fresh ngspice runs, on and between grid points, at all three
corners. Its median errors against the kit's tables (figures
``kit_median_error_<corner>_plain_pct``) are below.

.. list-table::
   :header-rows: 1

   * - corner
     - median error against the kit
   * - typ_1p20V_25C
     - 3.2%
   * - slow_1p08V_125C
     - 2.8%
   * - fast_1p32V_m40C
     - 3.4%

The sg13g2_sdfbbp_1 grids are shared by the arcs of each row (see Side
states and shared grids). Its fragments were written by::

    .venv/bin/unwound-rc characterise --corner <corner> --cells sg13g2_sdfbbp_1 --workers 2

at typ_1p20V_25C from commit ae51d77, in 4226 s with 4118 ngspice runs, and
at slow_1p08V_125C and fast_1p32V_m40C from commit 16a7643, in 4884 s with
4207 runs and 5195 s with 4070 runs, each on two workers of a machine whose
eight cores other runs shared. The CCS vectors of CLK to Q were added later
by ``unwound-rc currents`` (see CCS driver tables). Every grid ended within
0.98 of the refinement allowance, and the kept side states came within 0.13
of the allowance of the slowest of all states at every check point. The
table below gives what screening kept at typ_1p20V_25C; at slow_1p08V_125C
CLK to Q_N kept 3 of 8, and otherwise the counts were the same.

.. list-table::
   :header-rows: 1

   * - arcs
     - side states kept of each arc's cases
   * - CLK to Q and Q_N, when SCE
     - 2 of 4
   * - CLK to Q and Q_N
     - 2 of 8
   * - RESET_B to Q (clear)
     - 1 of 16
   * - RESET_B to Q_N (preset)
     - 2 of 16
   * - SET_B to Q (preset) and Q_N (clear)
     - 2 of 16

``signoff run signoff/unwound.toml --only liberty,logic,arcs,reference`` on
the three corner libraries of this section passed every arcs item of
sg13g2_sdfbbp_1; the worst is 0.25 of max(5%, 2 ps) at typ_1p20V_25C (the
slew of RESET_B to Q_N at 329 ps and 1 fF, 26.82 ps against 25.76 to
26.32 ps), 0.29 at slow_1p08V_125C (the same slew at 796 ps and 2.4 fF,
52.55 against 50.64 to 51.80 ps) and 0.13 at fast_1p32V_m40C. The same run
passed all 33 logic items and all 573 arcs items of the nine cells, and gave
median errors against the kit's tables of 3.15%, 2.90% and 3.30% at
typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. The table of a clear and
of a preset arc at 329.4 ps and 39 fF is also held to a deck of its own in
``tests/test_sdfbbp.py``.

What the library does not hold yet
----------------------------------

Setup, hold and pulse-width tables of the sequential cells, internal power
and leakage are not characterised, and stand on the pending list.
