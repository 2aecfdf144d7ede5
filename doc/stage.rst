Stage delay
===========

A stage is one timing arc of a cell driving one net. The net is reduced once,
bare, with the driver pin as port 1 and every sink as a further port, and the
cell's own output current drives that model. The current comes from the CCS
tables of the own Liberty (``output_current_rise`` and
``output_current_fall``, see ``doc/characterisation.rst``), and each sink
carries its receiver as three capacitors in turn. The stage step lives in
``driver.py`` (arc choice, the Thevenin fit and the CCS family) and
``stage.py`` (receivers, the integration and the sinks).

An arc without CCS tables for its output edge, which is every arc of the
kit's Liberty, is timed by the Thevenin driver instead, and the report says so
in a note. ``--driver thevenin`` asks for that driver on any arc.

The current-source driver
-------------------------

Each CCS vector holds the current that the cell delivers into one pure
capacitor after an ideal input ramp of one slew. The driver integrates every
vector back from the far rail and keeps, for each of 198 progress levels from
1% to 99.5% of the swing, the time after the input's delay-threshold crossing
at which that load reaches the level and the current it then delivers.

At each step the current is found at the driver pin's present progress. Each
family load's time and current at that progress are interpolated between
levels, and the current is interpolated linearly in time between the two loads
whose times bracket the present time. At low progress a slow input can make
several pairs bracket the same time, and the pair nearest in load order to the
previous step's place is taken, so that a family load follows its own vector.
Outside every pair the nearest load's current is held. Past 99.5% the current
falls linearly to zero at the far rail. Below 1% the pin has hardly moved, so
the currents of the two family loads that bracket the net's capacitance (wire
plus each receiver's first part) are blended at equal time instead.

The pin voltage is the port's response to the driver current through the
direct term D11, so the current at the end of a step solves
``i = I(t, v(i))``. It is found by Newton's method on the residual, with the
slope carried from step to step and probed again when an update fails to cut
the residual a hundredfold, inside a bracket that falls back to bisection.

The reduced model with its receivers is split into modes. Each step is exact
for a driver current that is linear in time over the step (an exponential
integrator with a first-order hold), so the receivers' step changes of
capacitance are the only places where the modes change. The step is the
largest of a ladder of quarter octaves that keeps each of these limits:

===========================  ================================================
limit                        value
===========================  ================================================
progress of any port         5% of the swing in one step
driver current               10% of the present current, or of half the
                             stage's largest current where that is larger
onset below 1%               10% of the family's peak current, from the
                             blend's own rate of change
growth                       twice the step before
count                        5000 steps an integration (200000 at a fixed
                             step), then the run stops and names every port
                             short of its last level
===========================  ================================================

The integration starts where the earlier of the two blended vectors starts,
near the input's crossing, and ends when every port has passed its far slew
threshold. A ladder step is reused from a cache, so its exponentials are
worked out once a stage.

The stage is integrated at the two CCS slews that bracket the input slew, and
the delays and slews, never the currents, are interpolated linearly in slew.
A latch's internal stages shift its output current in time by an amount that
depends on the input slew, so currents blended across slews would smear the
edge. An input slew outside the CCS axis is extrapolated from the end pair, a
total load above the driver pin's ``max_capacitance`` is timed with the family's
end values, and both are flagged as violations, never refused. A garbled CCS
group stops the run with the file and the arc. The driver refuses a family
narrower than two slews by two loads, and a vector whose charge would put its
first point more than 5% of the swing from the rail.

Receivers
---------

A receiver is three capacitors at its sink port, switched by the progress of
the sink's own edge: ``receiver_capacitance1`` up to 0.5, ``2`` up to 0.8 and
the third part after it, whichever way the edge moves. The step that crosses a
switch is cut there, and the node voltages are carried across into the new
modes. Each part is looked up at the slew of a ramp with the sink's own rate
over the span before it, 0.2 to 0.5 for the first part and 0.5 to 0.8 for the
others, so the stage runs twice. The first pass takes all three parts at the
arc's NLDM slew into the whole load, with steps twice as long, and the second
uses the rates of the first, interpolated in slew. A lookup past the table's
slew axis takes the end value and is flagged, because the parts turn with
slew and extrapolate below zero soon after the axis. A pin without receiver
tables takes its whole-swing pin capacitance for all three parts, with a note.

The receivers are added once, at their sink ports, to a net that carries wire
capacitance alone. A sink port with no capacitance of its own in the bare net
has been eliminated into the direct term, so a receiver cannot be added there,
and the stage stops and names it.

The Thevenin driver
-------------------

The effective-capacitance method of *Performance computation for
precharacterized CMOS gates with RC loads* (Dartu, Menezes and Pileggi) is
kept for a Liberty without CCS tables and for comparison. The cell is a
saturated ramp behind a resistance Rd, fitted to the arc's delay and slew
tables, driving the reduced model of the net loaded with each receiver's pin
capacitance. Rd is ln 2 times the slope of the delay table against load at
the input slew and Ceff, held to 0.9 slew / (ln 4 Ceff) where that is smaller
(Rd-limited). The ramp's start and duration are solved by closed-form
single-pole crossings and Brent's method so that the source into Ceff alone
gives the table's delay and slew. Ceff starts at the total capacitance and
becomes the charge delivered by the driver pin's 50% crossing over the charge
Ceff would hold there, until it moves by less than 0.1%, for at most 50
iterations. The plain ramp driver (``--driver ramp``) applies the table's
delay and slew at Ceff as a ramp at the driver pin.

Sinks and reports
-----------------

Every sink is named by its pin and gets its own delay and slew. Delay runs
from the input's threshold crossing to the sink's, and slew between the slew
thresholds, divided by ``slew_derate_from_library``, all read from the header
of the Liberty in use. The cell delay (input to driver pin) and the wire delay
(driver pin to sink) are reported apart. Under the current source the reported
Ceff is the charge delivered by the pin's delay-threshold crossing over the
charge of the swing to that threshold.

The command
-----------

``unwound-rc stage`` times one arc into a wire, a generated tree or a SPEF net
and prints the driver and a table of the sinks:

.. code-block:: sh

   .venv/bin/unwound-rc stage --cell sg13g2_inv_1 --pin Y --related-pin A \
       --edge fall --slew 100 --wire Metal1 3000

==========================  ========================================================
option                      meaning
==========================  ========================================================
``--pin``                   output pin of the arc
``--related-pin``           input pin of the arc
``--timing-type``           ``combinational`` unless given, or ``rising_edge`` and
                            so on
``--sense``, ``--when``     the arc's ``timing_sense`` and ``when``, where the pins
                            leave a choice
``--edge``, ``--slew``      the input edge and its slew in ps
``--corner``                one of the three corners of the README
``--liberty``               ``own`` (default), ``kit``, or a Liberty file; the
                            report names the one used
``--driver``                ``current`` (default), ``thevenin`` or ``ramp``
``--wire``                  layer and length in um, from the tech LEF unless
                            ``--rc-source setrc``
``--tree``                  fanout, box in um and seed, on ``--tree-layers``
``--spef``, ``--net``       a net of a SPEF file
``--receiver``              ``CELL/PIN`` for every sink, or ``SINK=CELL/PIN`` for
                            one; ``sg13g2_dlhq_1/D`` for the rest
==========================  ========================================================

The stage benches
-----------------

Two ``signoff`` benches hold the calculator to transistor-level ngspice:
``stage_inv_1`` (A to Y) and ``stage_dlhq_1`` (D to Q, GATE tied high). Their
decks, ``benches/stage_inv_1.sp`` and ``benches/stage_dlhq_1.sp``, are written
by ``python -m unwound_rc.stage_bench decks`` from the template
``src/unwound_rc/spice/stage.sp``, and CI compares them with a fresh copy by
``[[rebuilt]]``. Each deck holds an independent copy of the stage for every
point: an ideal straight input ramp, the driver cell, the full RC net and a real
cell instance at every sink. The input rises at 0.1 ns and falls at 8 ns, and
each edge must be within 1% of its rail before the next one starts.

==================  ==========================================================
load                content
==================  ==========================================================
lumped              5, 27, 95 and 200 fF and one receiver on the driver pin
Metal1              3000 um in 60 segments, tech LEF (2.53 kohm, 206 fF)
TopMetal1           1000 um in 20 segments, tech LEF
tree3               a 1950 um Metal1 trunk with 50 um Metal2 stubs to three
                    sinks at 150, 850 and 2000 um (sg13g2_dlhq_1 D,
                    sg13g2_inv_1 A, sg13g2_dlhq_1 D)
==================  ==========================================================

Every load is run at input slews of 45, 230 and 750 ps, none within 2% of an
index of the arc's tables at any corner. The lumped receiver and the wires'
receiver are sg13g2_dlhq_1 D for the inverter and sg13g2_inv_1 A for the latch.
At the lumped loads the arc's rise and fall delays differ by more than 10%. The
deck also holds the modal subcircuit of each wire and of the tree, reduced from
the bare net, behind the same transistor driver and real receivers at 230 ps.

Numbers in the decks
--------------------

A committed deck must be written alike on every machine, because ``[[rebuilt]]``
compares it with a fresh copy. The values of the flat nets come from the tech
LEF by scalar arithmetic, which is the same everywhere, and are written to nine
significant digits. The modal subcircuits come from an eigensolver whose
round-off follows the BLAS kernel and the order of the net's nodes. Between
seven OpenBLAS kernels on the bench nets, the mode rates moved by up to 3e-13 of
themselves, the DC mode's rate by up to 2e-13 of the largest rate, and the port
weights, which are of order one, by up to 2e-12. The subcircuit is therefore
written with no digit below that accuracy:

* the capacitance, the mode resistances and the direct term to seven
  significant digits, and the port weights to six decimals;
* a rate below 1e-9 of the largest is zero, so the DC mode of a net of grounded
  capacitors is written without a conductance, whichever side of zero its
  round-off falls; a rate further below zero stops the run;
* the sign of each mode is chosen so that its first weight that is written is
  positive, because an eigenvector's sign is arbitrary;
* modes whose rates agree within 1e-6 of each other share their mean rate and
  are rotated to an echelon form with positive leading weights, because any
  rotation inside such a cluster is an equally good eigenbasis (three equal
  branches from one driver give such pairs);
* a mode whose weights all round to zero, and an entry of D below 1e-9 of its
  largest, are left out.

These digits move the modal response by far less than the playback bound of
1% or 0.5 ps. A test writes every stage and ring deck again with the nodes of
each net reversed and shuffled, which changes the round-off as another kernel
does, and requires the committed text.

The ``post`` script of each bench reads the waveforms, measures ngspice with
the thresholds of the corner's own Liberty, times every point with both
drivers and the same Liberty, prints both for every point, and holds the
current source alone to the bound:

========  ===================================================================
figure    meaning
========  ===================================================================
delay     worst sink delay error of the current source, as a share of
          max(5% of ngspice, 2 ps)
slew      worst sink slew error of the current source, as a share of
          max(5% of ngspice, 2 ps)
playback  worst delay or slew difference, modal form against the full net, as
          a share of max(1%, 0.5 ps)
========  ===================================================================

The rows ``stage_inv_1_delay``, ``stage_inv_1_slew``, ``stage_dlhq_1_delay``
and ``stage_dlhq_1_slew`` hold the first two at 1 at all three corners, and
the playback rows hold the third. The Thevenin driver's worst ratios are
printed on a line of their own. Its slew misses, so it stands in
``signoff/pending`` as ``plan:stage:thevenin:slew`` with its figures.

You can run a bench outside ``signoff`` with the kit's models:

.. code-block:: sh

   .venv/bin/python -m unwound_rc.stage_bench run stage_inv_1 --corner slow_1p08V_125C

Figures
-------

Worst ratios of |error| to max(5%, 2 ps) over every point and sink. Each bench
was run at each corner by ``python -m unwound_rc.stage_bench run`` from the
working tree that became the commit of the current-source driver, on an 8-core
Intel Xeon at 2.00 GHz with ngspice-45, one thread per run, and judged by its
``post`` script. No Thevenin stage was Rd-limited.

============  ================  =========  =========  =========  =========  ========
bench         corner            current    current    Thevenin   Thevenin   playback
                                delay      slew       delay      slew
============  ================  =========  =========  =========  =========  ========
stage_inv_1   typ_1p20V_25C     0.211      0.417      0.986      1.770      1.7e-5
stage_inv_1   slow_1p08V_125C   0.183      0.404      1.109      1.565      9.3e-6
stage_inv_1   fast_1p32V_m40C   0.292      0.383      0.975      2.379      2.3e-5
stage_dlhq_1  typ_1p20V_25C     0.376      0.961      0.471      1.760      1.3e-5
stage_dlhq_1  slow_1p08V_125C   0.367      0.529      0.528      1.156      7.4e-6
stage_dlhq_1  fast_1p32V_m40C   0.345      0.756      0.870      2.380      2.1e-5
============  ================  =========  =========  =========  =========  ========

Error budget
------------

The worst point is the sg13g2_dlhq_1 rising slew into 5 fF and one
sg13g2_inv_1 A receiver at typ_1p20V_25C. It was split by second simulations
at each input slew. The receiver share is ngspice with the real receiver
against ngspice with its three parts (C1 as a capacitor and two further
capacitors switched in at 50% and 80% of the sink's progress, which reproduce
each part within 0.011 fF on an ideal ramp). The family share is the driver
with the committed family against the driver with a denser one characterised
at the three input slews and 33 loads from 0.5 to 28.7 fF. The step share is
the step rule against a fixed 0.1 ps step. The remainder is the driver's own
rules against ngspice with the three parts. Figures are in ps, with the share
of the bound in brackets.

======================  =================  =================  =================
rising slew             45 ps input        230 ps input       750 ps input
======================  =================  =================  =================
ngspice, real receiver  48.72              48.73              48.74
total                   -2.32 (-0.95)      -2.33 (-0.96)      -2.34 (-0.96)
receiver                -3.46 (-1.42)      -3.47 (-1.42)      -3.46 (-1.42)
family                  +0.18 (+0.07)      +0.17 (+0.07)      +0.15 (+0.06)
step                    +0.04 (+0.02)      +0.04 (+0.02)      +0.02 (+0.01)
remainder               +0.92 (+0.38)      +0.93 (+0.38)      +0.95 (+0.39)
======================  =================  =================  =================

The rising delay at the same point misses by -2.0 to -3.7 ps (0.20 to 0.26 of
its bound), nearly all of it from the linear interpolation between the
committed CCS slews. On the falling edge the receiver costs -0.94 ps of slew
(0.47 of the bound) and the driver's own rules about +0.5 ps.

The point passes only because two larger errors cancel. The real inverter
input takes C1 2.62, C2 5.84 and C3 3.43 fF over this edge, while the tables
give 2.58, 4.87 and 4.73 fF at the lookup slews of 35.8 and 54.9 ps. The
second part rises steeply with slew in the tables (4.74 fF at 50 ps and
6.02 fF at 100 ps), and over its second part the real pin draws what an
ideal ramp of about 90 ps would. Into pure capacitors the driver meets
ngspice within 0.13 ps, also at a load between family loads. With a
capacitance that jumps mid-edge its rules give about +0.9 ps, whose cause was
not found.

The family's loads also leave a share of their own. The sg13g2_dlhq_1 family
has no load between 79.1 and 600 fF, and a lumped load timed against the arc's
NLDM tables reads up to 0.38 of the bound at 200 to 300 fF on the falling
output at typ_1p20V_25C, within the half of the bound that the CCS grid rule
allows.

The budget of the plan set 4.2% of the 5% bound for the family, the
integration and the receiver together. Measured at this point they take
2.32 ps of 2.44 ps, and the receiver alone would take 142% of the bound
without the driver's opposite error.

The sequential arcs
-------------------

The ``stage_sequential`` bench of ``signoff`` (``benches/stage_sequential.sp``,
written by ``python -m unwound_rc.sequential_bench decks`` and compared by
``[[rebuilt]]``) times one main output arc of each further sequential cell:
sg13g2_dfrbp_2 CLK to Q, sg13g2_sdfbbp_1 CLK to Q (the arc without ``when``),
sg13g2_dllrq_1 GATE_N to Q and RESET_B to Q, and sg13g2_slgcp_1 CLK to GCLK.
Each output edge of each arc drives a 33 fF lumped load at a 520 ps input
slew and Metal1 3000 um at 70 ps, each with one sg13g2_dlhq_1 D receiver, and
no index of the tables holds either slew or the lumped total. A second
copy of each sg13g2_dfrbp_2 stage into Metal1 drives the wire's modal form,
for the playback row; twins behind every arc made the deck a third longer and
play back the same net. ``python -m unwound_rc.sequential_bench run --corner CORNER``
runs the same deck with the kit's models outside ``signoff``.

Each copy is sensitised by the characteriser's plan of the arc, in its first
side state, the one whose CCS vectors the library holds. For sg13g2_sdfbbp_1
that state stores the rising output through the scan input (SCE high, SCD
clocked) and the falling output through D (SCE low). The side inputs start
at the plan's levels, the clocked data is set up before the measured edge, and
an edge after which the output may move is given 40 kohm times the net's
capacitance to settle. The events of every copy are put in slots counted back
from the measured edge, and each slot lasts as long as its longest event
needs, so that all measured edges start together and the setting-up edges of
the copies fall together as far as their counts allow. ngspice then shortens
its step once for edges that coincide: the deck of 36 copies at both slews on
both loads with 9 twins, each copy on a time of its own, ran 8.5 minutes at
typ_1p20V_25C, and one of 27 copies on shared slots about 4.5 minutes. The
committed deck has 20 copies. The
driver's other outputs carry the net's capacitance, because the tables were
characterised with every output loaded alike. With Q_N at 1 fF instead,
sg13g2_dfrbp_2 CLK to Q rising into 33 fF after a 70 ps clock edge was
298.0 ps in ngspice against 281.8 ps with Q_N loaded, which is the table's
condition (an earlier deck of this bench, which had copies at 70 ps on the
lumped load).

The stage is timed by the current-source driver from the arcs' CCS tables,
and the Thevenin driver is printed beside it. A run of
``python -m unwound_rc.sequential_bench run`` at each corner on the committed
deck of 20 copies and the committed libraries gave these worst ratios of the
bound:

.. list-table::
   :header-rows: 1

   * - corner
     - delay
     - slew
     - playback
     - Thevenin delay, slew
   * - typ_1p20V_25C
     - 0.207 (sg13g2_sdfbbp_1 falling into Metal1)
     - 0.387 (the same stage, 766.7 against 752.1 ps)
     - 1.6e-5
     - 0.679, 1.595
   * - slow_1p08V_125C
     - 0.278 (sg13g2_dfrbp_2 rising into Metal1)
     - 0.367 (sg13g2_sdfbbp_1 falling into Metal1)
     - 1.2e-5
     - 0.428, 1.421
   * - fast_1p32V_m40C
     - 0.226 (sg13g2_dfrbp_2 rising into Metal1)
     - 0.334 (sg13g2_sdfbbp_1 falling into Metal1)
     - 2.6e-5
     - 0.886, 1.816

Into the lumped load every delay lies within 0.05 of the bound and every slew
within 0.33 (sg13g2_dfrbp_2 falling, a 1.1 ps miss on 64 ps at typ). Into
Metal1 the current source is 2.5 to 17 ps late on 500 to 1500 ps, at 0.1 to
0.3 of the bound, and its sink slews are 1% to 2% slow. The Thevenin driver
misses the wire's sink slew by up to 1.82 of the bound, as for the ring's
arcs.

Known limits
------------

* The three-part receiver, looked up at the ramp rates of the plan, misses
  the Miller charge of a receiver whose sink edge is fast in its first part
  and slow in its second, as above. Its error is of the size of the bound.
* The stage bench's falling output of sg13g2_dlhq_1 comes 8 ns after its
  rising one, while the CCS bench starts each vector from a settled DC state.
  The latch's falling D to Q delay depends on how long ago D rose: into
  7.14 fF at 45 ps it is 173.09 ps after 8 ns, 173.46 ps after 30 ns,
  173.79 ps after 100 ns and 174.72 ps from DC. Into bare capacitors the stage
  bench is 1.7 to 3.1 ps faster than the CCS bench on this edge, which is the
  remainder of the falling delay in the split.
* A sink port without capacitance of its own stops the stage (see Receivers).
* The Thevenin driver matches the transistor up to the driver pin's 50%
  crossing and not after it, so its sink slews on resistive loads miss the
  bound at every corner (1.16 to 2.38 of it).

Speed
-----

``python -m unwound_rc.benchmark stage`` times each load of the inverter
bench at 230 ps and typ_1p20V_25C: the bare net's reduction and its checks,
once for both edges, and the current-source driver for each edge, against one
ngspice run of the same stage with both edges. The targets are 20 ms a stage
(one edge, both bracketing slews and the receiver pass included) and 1000
times faster than ngspice. One run on the machine above (median of five
repeats for the calculator, wall time, other jobs on other cores) gave:

==============  ===  =======  =======  ==========  =====  =======  =======  =====
load            q    reduce   checks   driver,     steps  stage    ngspice  ratio
                                       two edges
==============  ===  =======  =======  ==========  =====  =======  =======  =====
lumped_5f       1    0.6 ms   3.6 ms   37.4 ms     317    41.5 ms  924 ms   22
lumped_27f      1    0.9 ms   8.6 ms   32.7 ms     281    42.2 ms  964 ms   23
lumped_95f      1    0.6 ms   3.9 ms   52.2 ms     314    56.7 ms  876 ms   15
lumped_200f     1    0.8 ms   6.8 ms   39.5 ms     359    47.1 ms  1040 ms  22
metal1_3000     14   11.3 ms  14.3 ms  52.8 ms     377    78.4 ms  866 ms   11
topmetal1_1000  6    5.0 ms   9.2 ms   60.8 ms     327    75.1 ms  858 ms   11
tree3           17   13.8 ms  18.5 ms  61.8 ms     353    94.0 ms  1761 ms  19
==============  ===  =======  =======  ==========  =====  =======  =======  =====

A stage takes a median of 22.3 ms and at most 34.7 ms, and the stage is 18.7
times faster than ngspice at the median and 11.1 at worst, so both targets are
missed and stand in ``signoff/pending``. Each step costs about 150 us, most of
it in the family lookups of the Newton solve. The step rule was held to a fixed
0.1 ps step at the worst point above and at sg13g2_inv_1 into 5 fF under a
750 ps input at fast_1p32V_m40C, within 0.04 of the bound
(``tests/test_stage_current_spice.py``).
