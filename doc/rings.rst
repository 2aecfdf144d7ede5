Rings
=====

A ring has N sg13g2_dlhq_1 latches with GATE tied high and one sg13g2_inv_1,
closed in a loop. Each of the N + 1 connections is a wire of one layer and
length from a Q or Y pin to the next D or A pin. The latches are transparent,
so the ring oscillates through its one inversion, and every stage passes a
rising and a falling edge once per period.

Timing a ring
-------------

Each connection is timed as a stage (*Stage delay*) by the current-source
driver. The driving arc's CCS output current drives the wire's reduced model,
and the next cell's three receiver capacitances are switched in at the sink as
its edge progresses. Each wire is reduced once, bare, and the model serves both
edges, because the receiver is added by the driver and not by the reduction.
An arc without CCS tables for its output edge, such as every arc of the kit's
Liberty, is timed by the Thevenin driver on the wire reduced with the next
cell's pin capacitance, and the command prints a note naming the stages.

An edge is carried round the loop twice, once rising and once falling at the
first latch, and each stage's sink slew becomes the input slew of the next
stage for that edge. The loop is repeated until no input slew moves by more
than 0.1 ps. After 20 turns without that the run stops. With the own Liberty
every ring settles in two turns, because the slew at the end of a latch's
wire hardly depends on the latch's input slew. The period is the sum of the 2(N + 1) stage delays,
each from the stage's input threshold to the next input's threshold, so cell
and wire delay are both in it.

.. code-block:: sh

   .venv/bin/unwound-rc ring --stages 3 --layer Metal1 --length 3000 \
       --corner typ_1p20V_25C --out build/ring3

The command prints the turns, a table of the stages, the period, the driver
that timed the stages (for example ``driver: current on 8 of 8 stage edges``)
and any note of the stages, and writes three views of the ring into the folder
you name:

=========================  ==================================================
file                       content
=========================  ==================================================
``<ring>.v``               the netlist, with GATE tied to 1'b1
``<ring>.spef``            the RC wires, with instance pins such as ``x1:Q``
``<ring>.sdf``             IOPATH delays (input to driver pin) and
                           INTERCONNECT delays (driver pin to sink) of the
                           corner, rise before fall, in ns
=========================  ==================================================

The stage table has one row per stage and input edge:

==============  =============================================================
column          meaning
==============  =============================================================
stage, cell     instance and cell (x1 ... xN, xinv)
arc, edge       input to output pin, and the input edge
in slew         input slew in ps, from the previous stage's sink
Ceff            effective capacitance in fF (for the current source, the
                charge delivered up to the driver pin's delay threshold over
                that threshold's voltage)
cell, wire      cell delay and wire delay in ps
out slew        slew at the next cell's input pin in ps
driver          ``current``, or ``thevenin`` where the arc has no CCS tables,
                with ``Rd-limited`` where the driver resistance was held by
                the slew
==============  =============================================================

OpenSTA reads the three views with the own Liberty without a warning, finds
every driver annotated, and holds the SDF delays as written
(``tests/test_ring.py``).

The ring benches
----------------

The benches ``ring<N>_<layer>`` run the whole ring at transistor level in
ngspice for N = 3, 5 and 9 on Metal1 at 3000 um and on TopMetal1 at 1000 um,
with tech LEF values and wires of 60 and 20 pi segments. Their decks are
written by ``python -m unwound_rc.ring_bench decks`` from the template
``src/unwound_rc/spice/ring.sp`` and committed in ``benches/``. CI compares
them with a fresh copy by ``[[rebuilt]]`` but runs the committed ones, so a
fault in the layer table shows as a prediction error against an unchanged
reference.

Each deck starts with every driver pin at 0 V, which puts the inverter
against its input, and runs for 3.5 periods of the slow corner's prediction,
rounded up to a whole ns, with reltol 1e-3. The same decks at reltol 1e-4 gave
periods within 0.015% of these on all 18 runs, at 1.8 times the run time. The
``post`` script measures the period as the mean
of the last two cycles of the inverter's output at 50% of the supply, and
fails when those two cycles differ by more than 1% or fewer than two were
simulated. It prints the predicted period before it reads the run, so that a
run which goes wrong still shows the prediction. The row
``ring<N>_<layer>_period`` holds the error of the predicted period within
-10% and 10% at every corner.

Figures
-------

Predicted and simulated periods in ns and the error in percent. Each committed
deck was run with the corner's model lines, as
``python -m unwound_rc.ring_bench run <bench> --corner <corner>`` runs it, and
judged by the ``post`` script of the working tree that became the commit of
the current-source driver, on an 8-core Intel Xeon at 2.00 GHz under Linux 6.18
with ngspice-45, one thread per run and two runs at a time. The 18 runs took
6.6 minutes, from 5 s to 114 s of ngspice each and 1.4 s to 4.1 s for each
prediction. The Thevenin column gives the error of the Thevenin driver on the
loaded net against the same simulated periods.

================  ================  =========  =========  =======  ===========
bench             corner            predicted  simulated  error %  Thevenin %
================  ================  =========  =========  =======  ===========
ring3_metal1      typ_1p20V_25C         7.890      8.059    -2.09        -4.95
ring3_metal1      slow_1p08V_125C      12.072     12.334    -2.13        -4.06
ring3_metal1      fast_1p32V_m40C       5.542      5.650    -1.90        -5.40
ring5_metal1      typ_1p20V_25C        11.741     11.870    -1.09        -4.05
ring5_metal1      slow_1p08V_125C      17.994     18.189    -1.07        -3.00
ring5_metal1      fast_1p32V_m40C       8.231      8.325    -1.13        -4.87
ring9_metal1      typ_1p20V_25C        19.442     19.479    -0.19        -3.23
ring9_metal1      slow_1p08V_125C      29.838     29.891    -0.18        -2.11
ring9_metal1      fast_1p32V_m40C      13.609     13.654    -0.33        -4.29
ring3_topmetal1   typ_1p20V_25C         4.187      4.255    -1.60        -1.87
ring3_topmetal1   slow_1p08V_125C       6.830      6.946    -1.67        -2.14
ring3_topmetal1   fast_1p32V_m40C       2.680      2.717    -1.36        -1.92
ring5_topmetal1   typ_1p20V_25C         6.339      6.391    -0.82        -1.04
ring5_topmetal1   slow_1p08V_125C      10.344     10.435    -0.88        -1.32
ring5_topmetal1   fast_1p32V_m40C       4.057      4.080    -0.57        -1.11
ring9_topmetal1   typ_1p20V_25C        10.642     10.664    -0.21        -0.39
ring9_topmetal1   slow_1p08V_125C      17.371     17.417    -0.26        -0.69
ring9_topmetal1   fast_1p32V_m40C       6.812      6.808     0.05        -0.47
================  ================  =========  =========  =======  ===========

The current source brings every ring within 2.2% of ngspice, and the error
falls with the number of latches. Most of what remains is the inverter's
stage.

Where the error comes from
--------------------------

The ring's stages were also run one at a time in ngspice at every corner, each
with a latch and a wire of the ring in front of it, so that its input has the
shape it has in the ring. The sums of these stage delays agree with the
simulated ring periods within 0.2%.

The receiver tables of the own Liberty are measured with the receiver's output
open, while in a ring every receiver drives the next wire. Loading the
receiver's output with that wire and the next cell changes the stage delay by
less than 0.01 ps where the receiver is a latch, because D reaches Q only
through the latch's internal stages. Where the receiver is the inverter, the
loaded output makes the stage faster by 2.7 ps to 3.2 ps on Metal1 and by
0.4 ps to 0.8 ps on TopMetal1, because a slower output couples less charge back
into A. The open-output tables therefore make the predicted period long by
0.01% to 0.11%, which is small beside the errors above and of the opposite sign
on all but one ring.

The error that remains is the shape of the inverter's input. At the far end of
the wire the input approaches its rail slowly, and the inverter drives its wire
straight from that input. Against a straight ramp of the same 20% to 80% slew,
the inverter stage is slower in ngspice by 11.2% to 14.5% for a rising input
and by 8.8% to 12.1% for a falling one, which is 1.0% to 3.3% of the period.
The latch regenerates its edge internally, so its stage delay moves by less
than 0.2%. Behind the straight ramp the current source is within 0.6% of ngspice on the
inverter stage and high by 0.3% to 0.9% on the latch stage, so the rings with
more latches come out closer to ngspice.

The fault ``layer_cap_x1000`` multiplies the Metal1 capacitance of the tech
LEF by 1000. With it, the ring3 Metal1 post script still prints a period
(a wire of 206 pF), and the row fails on its value.
