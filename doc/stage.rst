Stage delay
===========

A stage is one timing arc of a cell driving one net. The driver follows the
effective-capacitance method of *Performance computation for precharacterized
CMOS gates with RC loads* (Dartu, Menezes and Pileggi). The cell is replaced
by a saturated ramp behind a resistance, fitted to the arc's Liberty tables,
and that source drives the net's reduced model. The stage step lives in
``driver.py`` (arc choice and the fit) and ``stage.py`` (Ceff and the sinks).

The driver
----------

For a trial effective capacitance Ceff, the driver resistance Rd is ln 2
times the slope of the arc's delay table against load at the input slew and
Ceff, taken as a central difference of the lookup over 0.1% of Ceff. A ramp
behind Rd into Ceff alone cannot give a 20% to 80% time below
ln((1 - 0.2) / (1 - 0.8)) Rd Ceff, which is ln 4 Rd Ceff with the kit's
thresholds. Where that exceeds 90% of the table slew, Rd is set to
0.9 slew / (ln 4 Ceff) and the stage is reported as Rd-limited. Where the
delay table does not rise with load, Rd is 1 ohm.

The start t0 and duration dt of the ramp are then solved so that the source
into Ceff alone gives the table's delay and slew at the input slew and Ceff.
The single-pole response to a ramp has closed forms for its crossings (a
Lambert W inside the ramp and a logarithm after it), and dt is found by
Brent's method, because the 20% to 80% time grows with dt. Thresholds, the
slew derating and the units are read from the header of the Liberty in use.
A falling output is handled as progress from the high rail, with its levels
mirrored.

The plain ramp driver (``--driver ramp``) applies the table's delay and slew
at Ceff as a saturated ramp at the driver pin, behind 1 mohm.

Ceff and the sinks
------------------

Each receiver's Liberty pin capacitance for the edge at hand
(``rise_capacitance`` or ``fall_capacitance``) is added at its sink, and the
net is reduced and checked as in the reduction step. The source is folded into
the reduced model's driver port, so it sees Rd plus the port's direct term D11.
Ceff starts at the total capacitance. At each iteration the charge that the
source has delivered by the driver pin's 50% crossing is found in closed form
from the modes, and Ceff becomes that charge over the charge Ceff would hold at
50% of the swing. The loop stops when Ceff moves by less than 0.1%. After 50
iterations the run stops with the net and arc named.

Every sink is named by its pin and gets its own delay and slew. Delay runs from
the input's threshold crossing to the sink's, and slew between the slew
thresholds, divided by ``slew_derate_from_library``. The cell delay (input to
driver pin) and the wire delay (driver pin to sink) are reported apart. A total
load above the driver pin's ``max_capacitance`` is timed by extrapolation and
flagged as a violation, and the lookup outside the grid drops the edge cell's
cross term where both coordinates lie outside it.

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

The ``post`` script of each bench reads the waveforms, measures ngspice with the
thresholds of the corner's own Liberty, times every point with the calculator
and the same Liberty, and prints three figures:

========  ===================================================================
figure    meaning
========  ===================================================================
delay     worst sink delay error as a share of max(5% of ngspice, 2 ps)
slew      worst sink slew error as a share of max(5% of ngspice, 2 ps)
playback  worst delay or slew difference, modal form against the full net, as
          a share of max(1%, 0.5 ps)
========  ===================================================================

You can run a bench outside ``signoff`` with the kit's models:

.. code-block:: sh

   .venv/bin/python -m unwound_rc.stage_bench run stage_inv_1 --corner slow_1p08V_125C

Figures
-------

The figures below come from ``signoff sim signoff/unwound.toml stage_inv_1``
and ``stage_dlhq_1`` on the committed decks. No stage at any point was
Rd-limited.

============  ================  =====  =====  ========
bench         corner            delay  slew   playback
============  ================  =====  =====  ========
stage_inv_1   typ_1p20V_25C     0.986  1.770  4.2e-6
stage_inv_1   slow_1p08V_125C   1.109  1.566  6.8e-6
stage_inv_1   fast_1p32V_m40C   0.975  2.379  2.7e-6
stage_dlhq_1  typ_1p20V_25C     0.471  1.760  2.6e-6
stage_dlhq_1  slow_1p08V_125C   0.528  1.156  4.2e-6
stage_dlhq_1  fast_1p32V_m40C   0.870  2.380  1.7e-6
============  ================  =====  =====  ========

The specification rows gate the delay of both arcs and the playback of both
benches. The inverter's delay row leaves out slow_1p08V_125C, and neither slew
row is built. Each omission stands in ``signoff/pending`` with its figure.

Known limits
------------

The one-ramp Thevenin driver matches the transistor up to the driver pin's 50%
crossing but not after it. On the inverter at fast_1p32V_m40C into Metal1
3000 um, a 45 ps falling input gives a pin 50% to 80% time of 404 ps in ngspice
and 321 ps from the driver, while a 750 ps rising input gives 265 ps in ngspice
and 343 ps from the driver. Ceff itself agrees with the charge that ngspice
delivers into the net by the pin's 50% crossing within 5%
(``tests/test_stage_spice.py``), so the sink delays hold and the sink slews on
resistive loads do not. Rd equal to the whole delay slope, Rd from the slew
slope, a second Ceff for the upper half of the swing, and a fit to the 20% and
50% times in place of the slew were each tried on the same waveforms and none
brought the slew within the bound at every corner.

A receiver is not its Liberty pin capacitance. The pin capacitance is the
charge over the whole swing, and part of that charge is Miller charge that
arrives after the input's 50% crossing. The tables were inverted at the 5 fF
and 27 fF points of the same runs, to find the load that gives the ngspice delay
or slew, less the net capacitor:

===============  ==============  ==============  ===============
receiver pin     delay           slew            own Liberty
===============  ==============  ==============  ===============
sg13g2_dlhq_1 D  1.8 to 2.7 fF   2.0 to 4.9 fF   2.65 to 2.95 fF
sg13g2_inv_1 A   1.7 to 3.5 fF   3.4 to 5.3 fF   3.56 to 3.95 fF
===============  ==============  ==============  ===============

Each range spans the three corners and both edges. The D pin's low charge up to
the delay threshold is the inverter's delay miss at slow_1p08V_125C.

Speed
-----

``python -m unwound_rc.benchmark stage`` times both edges of each load of the
inverter bench at 230 ps and typ_1p20V_25C, with each edge's reduction and its
checks, against one ngspice run of the same stage. The target is 1000 times
faster than ngspice. One run on this machine (one 2.0 GHz core, median of five
repeats for the calculator) gave:

==============  ========  ========  =======  ========  ==========  =====
load            reduce    checks    Ceff     stage     ngspice     ratio
==============  ========  ========  =======  ========  ==========  =====
lumped_5f       1.6 ms    14.5 ms   7.6 ms   23.7 ms   1347 ms     57
lumped_27f      1.1 ms    11.2 ms   5.9 ms   18.2 ms   1116 ms     61
lumped_95f      1.1 ms    9.1 ms    5.0 ms   15.2 ms   1430 ms     94
lumped_200f     1.6 ms    12.4 ms   4.2 ms   18.2 ms   1369 ms     75
metal1_3000     45.1 ms   50.5 ms   36.0 ms  131.5 ms  1253 ms     10
topmetal1_1000  6.6 ms    12.6 ms   7.4 ms   26.5 ms   900 ms      34
tree3           25.5 ms   21.3 ms   16.7 ms  63.5 ms   2199 ms     35
==============  ========  ========  =======  ========  ==========  =====

The median is 57 and the worst 10, so the target is missed. The reduction and
its checks take more than half of the time on every load.
