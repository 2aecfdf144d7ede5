Rings
=====

A ring has N sg13g2_dlhq_1 latches with GATE tied high and one sg13g2_inv_1,
closed in a loop. Each of the N + 1 connections is a wire of one layer and
length from a Q or Y pin to the next D or A pin. The latches are transparent,
so the ring oscillates through its one inversion, and every stage passes a
rising and a falling edge once per period.

Timing a ring
-------------

Each connection is timed as a stage (``doc/stage.rst``): the driving cell's
arc into its wire, reduced with the next cell's pin capacitance at the sink.
An edge is carried round the loop twice, once rising and once falling at the
first latch, and each stage's sink slew becomes the input slew of the next
stage for that edge. The loop is repeated until no input slew moves by more
than 0.1 ps. After 20 turns without that the run stops. The period is the sum
of the 2(N + 1) stage delays, each from the stage's input threshold to the
next input's threshold, so cell and wire delay are both in it.

.. code-block:: sh

   .venv/bin/unwound-rc ring --stages 3 --layer Metal1 --length 3000 \
       --corner typ_1p20V_25C --out build/ring3

The command prints the turns, a table of the stages and the period, and writes
three views of the ring into the folder you name:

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
Ceff            effective capacitance in fF
cell, wire      cell delay and wire delay in ps
out slew        slew at the next cell's input pin in ps
Rd-limited      yes where the driver resistance was held by the slew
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

Predicted and simulated periods in ns and the error in percent, from
``signoff sim signoff/unwound.toml`` on each ring bench with the committed
decks. No stage of any ring was Rd-limited.

================  ================  =========  =========  =======
bench             corner            predicted  simulated  error %
================  ================  =========  =========  =======
ring3_metal1      typ_1p20V_25C         7.660      8.059    -4.95
ring3_metal1      slow_1p08V_125C      11.834     12.334    -4.06
ring3_metal1      fast_1p32V_m40C       5.345      5.650    -5.40
ring5_metal1      typ_1p20V_25C        11.390     11.870    -4.05
ring5_metal1      slow_1p08V_125C      17.643     18.189    -3.00
ring5_metal1      fast_1p32V_m40C       7.919      8.325    -4.87
ring9_metal1      typ_1p20V_25C        18.850     19.479    -3.23
ring9_metal1      slow_1p08V_125C      29.261     29.891    -2.11
ring9_metal1      fast_1p32V_m40C      13.069     13.654    -4.29
ring3_topmetal1   typ_1p20V_25C         4.176      4.255    -1.87
ring3_topmetal1   slow_1p08V_125C       6.798      6.946    -2.14
ring3_topmetal1   fast_1p32V_m40C       2.665      2.717    -1.92
ring5_topmetal1   typ_1p20V_25C         6.325      6.391    -1.04
ring5_topmetal1   slow_1p08V_125C      10.297     10.435    -1.32
ring5_topmetal1   fast_1p32V_m40C       4.035      4.080    -1.11
ring9_topmetal1   typ_1p20V_25C        10.622     10.664    -0.39
ring9_topmetal1   slow_1p08V_125C      17.296     17.417    -0.69
ring9_topmetal1   fast_1p32V_m40C       6.776      6.808    -0.47
================  ================  =========  =========  =======

The prediction is low on every ring, by 0.4% to 5.4%. On Metal1 the stage
benches show the same sign at the far end of the wire: the inverter's sink
delay on Metal1 at 3000 um is 719 ps against 737 ps in ngspice at
typ_1p20V_25C with a 45 ps falling input.

The fault ``layer_cap_x1000`` multiplies the Metal1 capacitance of the tech
LEF by 1000. With it, the ring3 Metal1 post script still prints a period
(a wire of 206 pF), and the row fails on its value.
