Reduction of RC nets
====================

Every net is reduced to a small passive model before a stage is timed on it.
The method is the congruence projection of section 6 of *Passive
reduced-order modeling of electromagnetic systems* (Cangellaris and Zhao),
with the block Arnoldi basis of its section 3. The full net, its reduced model
and ngspice must agree, and every model passes its checks before it is used or
written.

The MNA system
--------------

A net becomes (G + sC) x = B u with port currents u and port voltages
y = Bᵀ x + D u. G holds the conductances and C the grounded capacitors, and
port 1 is the driver pin. Coupling capacitors from SPEF are grounded whole
before this step.

Three things happen before the matrices are used:

- The smallest resistors are shorted, smallest first, while their sum stays
  below 1e-5 of the net's total resistance. A generated tree can draw a leg of
  6e-5 um (seed 275 in a 400 um box), a resistor of 3e-5 ohm, which raises the
  condition number of G + s0 C to 4.7e8 and costs the reduced model's moments
  their digits. The count is logged and kept as ``MNA.shorted``.
- Every node without capacitance is eliminated by a Schur complement on G.
  A port without capacitance, which routed SPEF often has at the driver pin,
  is eliminated too. Its resistance to the rest of the net is kept in the
  direct term D (p x p, symmetric), and its column of B becomes the
  eliminated coupling B_k - G_ke G_ee⁻¹ B_e. A driver pin with 50 ohm to a
  3 fF sink gives D11 = 50 ohm.
- Nets of up to 200 nodes are built as dense numpy arrays, larger ones as
  sparse matrices.

The stamped G, C and B before elimination are kept beside the eliminated
system, so that the moment check can compare against a form that holds D
implicitly.

The reduced model
-----------------

The expansion point s0 is real and positive, 1 / (Rtot Ctot) of the net,
because G is singular at s = 0 for a net driven by a port current. With
A = -(G + s0 C)⁻¹ C and R = (G + s0 C)⁻¹ B, the block Arnoldi process builds
an orthonormal basis V of the Krylov space of R, AR, A²R and so on, one block
at a time. Each new block goes twice through modified Gram-Schmidt, against
every earlier block and then column by column within itself. A column whose
norm falls below 1e-10 of its own norm before the first pass is deflated. When
a whole block deflates, the Krylov space is exhausted and the model is exact.

The model is Gr = VᵀGV, Cr = VᵀCV, Br = VᵀB and the unchanged D. Gr is made
exactly symmetric, which section 6 allows because only its symmetric part
bears on passivity. Cr is left as computed, so that its own check sees a
wrong projection. ``ReducedModel`` keeps Gr, Cr, Br, D, V, s0, the number of
blocks K, the columns of each block, and the exact and converged flags.

The order starts at K = 2 blocks and grows one block at a time, up to 12. At
each K the 20%, 50% and 80% crossings of every port, driver pin included, are
found for a unit step behind 100 ohm. The loop stops at the first K at which
no crossing moved by more than 0.1% or 0.01 ps, whichever is larger, against
K - 1. A model that reaches 12 blocks without that is kept, flagged as not
converged, and still goes through every check. Note that the rule watches
every port and three levels, not only the sinks' 50% crossings: with that
narrower rule the driver pin slew of Metal1 at 3000 um under the 100 ohm check
driver used 0.87 of its allowance at K = 3, and Metal1 at 4000 um failed it by
4.67 times.

Time response
-------------

With a Thevenin source folded into port 1, the model becomes
Cr x' + (Gr + b bᵀ / R) x = b v(t) / R, where R is the source resistance
plus D11. This is a symmetric definite pencil, so it has real decoupled modes,
and each mode has a closed-form response to a saturated ramp or a step. The
response is therefore exact at any time, and the first crossing of a level is
bracketed on a grid (which holds the end of the ramp, where the slope jumps)
and refined by Newton steps. The full net is timed the same way, so that a
comparison of the two sees the reduction alone. A full net of more than 1500
nodes is timed, with its reduced model, by the own trapezoidal solver at
``reltol = 1e-5`` instead.

For playback in ngspice the model is written as a subcircuit of decoupled
modes (``unwound_rc.modal.subcircuit``). Gr z = λ Cr z with zᵀ Cr z = 1 gives
the modes. Each mode is a node with a capacitor of the net's total capacitance
Cs and a conductance of λ Cs, fed by the port currents through a behavioural
current source. Each port is a 0 V sense source, the diagonal entry of D as a
series resistor, and a behavioural voltage source that sums the mode voltages
and the off-diagonal entries of D. The scaling by Cs keeps the mode voltages
of the order of the port voltages, where ngspice's absolute tolerances hold.
The slowest mode of a floating net has a rate of zero up to round-off and is
written without a conductance. The numbers are written with no digit below
the eigensolver's accuracy, so that every machine writes the same text; the
rule is in the section "Numbers in the decks" of the stage notes, "Stage delay".

Checks
------

Every model is checked before it is used or written. A model that fails a row
is rejected: ``reduce_checked`` raises ``ReductionError`` with the net name
and every failing figure, and nothing replaces the model.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - check
     - figure
     - bound
   * - Krylov containment
     - With its own LU factor of G + s0 C, each column of R must lie in the
       span of V's first block, and A applied to block j in the span of the
       first j + 1 blocks, for every j < K. The figure is the largest share of
       such a vector left outside, or the loss of orthonormality of V if that
       is larger.
     - 1e-6
   * - moment matching
     - The scaled block moments s0ᵏ Mk with Mk = Bᵀ (F⁻¹ C)ᵏ F⁻¹ B,
       F = G + s0 C, of the net before elimination against the reduced model
       with D in M0, for k < 2K, as a relative Frobenius error. A NaN or a
       zero norm fails. Each solve is refined twice against a residual formed
       from G and C apart in long double.
     - 1e-10
   * - Cr symmetric
     - norm(Cr - Crᵀ) / norm(Cr)
     - 1e-12
   * - Cr positive definite
     - smallest over largest eigenvalue of Cr
     - above 1e-12
   * - Gr + Grᵀ
     - smallest eigenvalue over the largest diagonal entry of G as stamped
     - at least -1e-12
   * - delay and slew
     - Each port's 50% delay from the source's 50% crossing and its 20 to
       80% slew, reduced against full, behind a 10 ps ramp and 100 ohm and
       behind a 50 ps ramp and 2 kohm, as a share of max(0.25%, 0.1 ps).
     - 1

The refinement of the moment solves matters on finely cut nets. Rounding
G + s0 C to double moves each diagonal entry by machine precision times its
conductance, which reads as a change of capacitance, and the moments feel it
in proportion to the condition number. Metal1 at 3000 um in 4000 segments has
a condition number of 6.4e7, and its unrefined full moments missed a correct
model by 2.9e-8. Refined, they agree to 2.2e-12.

The containment check proves the order. The moment row proves the
projection, and cannot prove the order alone. Because G and C are symmetric
and B serves as input and output, K full blocks match 2K block moments, and a
basis one column short still matches the first 2K - 2. Past k of about twice
the blocks that V holds, the scaled moments are ruled by the net's slowest
mode, so even a short basis matches them closely. The containment is tested
one step at a time rather than against a second Arnoldi run, because the later
blocks of two correct runs drift apart: on a setRC fanout-4 tree at K = 4 two
runs differed by 4e-6, and on a setRC fanout-16 tree at K = 7 by 0.02, while
each model met its delay check.

Using it
--------

To reduce the nets of a SPEF file and write their models for ngspice::

    .venv/bin/unwound-rc reduce tests/cases/inv_to_latch.spef --receiver-ff 2.8 --spice build/n1.sp

The command prints one row per net with its order, K and the containment,
moment and delay figures, and stops with the net name at the first rejected
model. The SPICE file is written under a temporary name and renamed when every
net has passed, so a rejected net leaves no file. ``--receiver-ff`` adds a pin
capacitance at every sink. From Python, ``prima.reduce_checked(mna.build(net))``
returns the model and its report.

The reduction bench
-------------------

``python -m unwound_rc.reduction`` reduces a fixed sample of nets, the five of
the linear bench first, checks each model and plays it back in ngspice. Every sink carries the own library's
sg13g2_dlhq_1 D capacitance (2.80 fF at typ_1p20V_25C). Playback runs one deck
per net (``src/unwound_rc/spice/playback.sp``) that holds the full RC net and
the modal subcircuit, each behind its own 50 ps ramp and 2 kohm, with
``reltol=1e-6``. The figure is the worst tube error over the ports, with a
window of 0.5 ps, in percent of the 1.2 V swing. A rejected model is counted
and the bench goes on, so that a rejection shows as a value.

The run below was made with ``python -m unwound_rc.reduction`` on the
committed sample, on an AMD EPYC machine with one OpenBLAS thread, after the
modal subcircuit took its rounding rule. Containment and moment figures of the
order of 1e-13 and below follow the BLAS kernel.

.. list-table::
   :header-rows: 1

   * - net
     - nodes
     - ports
     - q
     - K
     - containment
     - moments
     - delay
     - playback (%)
   * - Metal1 3000 um, tech LEF
     - 61
     - 2
     - 14
     - 7
     - 4.6e-15
     - 1.4e-13
     - 0.0007
     - 4.4e-07
   * - TopMetal1 1000 um, tech LEF
     - 21
     - 2
     - 6
     - 3
     - 3.0e-16
     - 1.6e-14
     - 0.0000
     - 2.5e-07
   * - Metal2 1000 um, setRC.tcl
     - 21
     - 2
     - 12
     - 6
     - 5.7e-16
     - 5.8e-14
     - 0.0006
     - 4.3e-07
   * - fanout-4 tree, 400 um box
     - 24
     - 5
     - 15
     - 3
     - 5.6e-16
     - 9.0e-14
     - 0.0000
     - 0
   * - ``n1`` of ``inv_to_latch.spef`` (exact)
     - 6
     - 3
     - 6
     - 3
     - 2.2e-16
     - 3.3e-15
     - 0.0000
     - 8.3e-08
   * - Metal2 1000 um, tech LEF
     - 21
     - 2
     - 8
     - 4
     - 1.8e-15
     - 3.8e-14
     - 0.0000
     - 0
   * - fanout-4 tree, 400 um box, seed 275 (6e-5 um leg)
     - 20
     - 5
     - 13
     - 3
     - 3.5e-16
     - 3.4e-14
     - 0.0001
     - 0
   * - fanout-8 tree, 2000 um box
     - 101
     - 9
     - 35
     - 4
     - 3.4e-13
     - 9.8e-14
     - 0.0000
     - 4.9e-08
   * - fanout-8 tree, 10 um box (exact)
     - 17
     - 9
     - 17
     - 3
     - 2.2e-16
     - 2.1e-13
     - 0.0000
     - 8.3e-08
   * - ``bare_driver.spef`` (exact)
     - 2
     - 2
     - 1
     - 2
     - 0
     - 2.6e-16
     - 0
     - 0
   * - ``via_pair.spef`` (exact)
     - 3
     - 2
     - 1
     - 2
     - 0
     - 6.0e-16
     - 0
     - 0
   * - Metal1 3000 um in 500 segments
     - 501
     - 2
     - 14
     - 7
     - 1.5e-14
     - 9.7e-14
     - 0.0011
     - 4.8e-07

The bench prints the worst of each column as ``krylov``, ``moments``,
``delay`` and ``playback``, and the count of rejected models as ``rejected``.
``signoff`` bounds them by 1e-6, 1e-10, 1, 1% and 0. A playback error of 0
means that the modal waveform came within the tube at every ngspice point.
The bench log also prints the largest difference at equal times, which was
7.1e-5% of the swing at most. A test removes D from the subcircuit of a bare
driver with a 100 fF sink, and playback then reads 18% of the swing.

Two planted faults guard the checks. ``two_bases`` projects Cr with a second
basis built at 2 s0, which leaves Cr asymmetric by 0.05 to 0.17 of its norm,
and the bench rejects 10 of its 12 models. ``order_minus_one`` drops the last
column of the chosen basis, and the containment reads between 7e-5 and 1.0
while most moment figures still pass.

Speed
-----

``python -m unwound_rc.benchmark reduction`` times MNA, reduction and every
check per net, on one core, over 21 fixed nets of 5 to 541 nodes with 2 to 9
ports (Metal1 wires, trees of fanout 1 to 8 and the SPEF case, with
receivers), and prints the medians of 15 repeats by size. The target is 1 ms
a net of up to 50 nodes, and it is not met. The run below was made with that
command on one 2.0 GHz Xeon core of this machine.

.. list-table::
   :header-rows: 1

   * - nets
     - count
     - MNA (ms)
     - reduction (ms)
     - checks (ms)
     - total, median (ms)
     - total, worst (ms)
   * - up to 50 nodes
     - 11
     - 0.43
     - 5.4
     - 10.0
     - 15.7
     - 31.9
   * - 51 to 541 nodes
     - 10
     - 1.5
     - 21.0
     - 67.2
     - 99.0
     - 338.5

The dense MNA meets its part of the target. The rest goes to the exact
modal timing and to the refined moments. Every order step and the delay
check search crossings with Newton steps, and each numpy call costs about
2 us on this machine, so a small net spends most of its time in call overhead
rather than arithmetic. On the largest nets the checks are ruled by the
eigendecomposition of the full net (about 100 ms at 541 nodes) and by the
long double residuals of the moment check. Repeated runs move the medians by
up to 30%. The miss stands on the pending list as
``plan:benchmark:reduction_speed``.

Known limits
------------

The delay check is made with two fixed drivers, 100 ohm and 2 kohm. The stage
step will time each net with its own driver. Two checks still cost more than
the reduction's budget of speed, as the previous section shows.
