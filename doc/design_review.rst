Design review
=============

The plan, *unwound-rc architecture*, was reviewed once before any design work.
Three reviewers who had no part in it were given the requirements and the plan,
and each looked for one kind of failure across the whole design. They worked
concrete cases with the kit's numbers and reported only faults they could show.
The plan was changed for every finding. When you change a part of the design,
the last column tells you which test or run must still catch the case. Where
that test or run is not built yet, the row gives its planned form and its
pending key. P1 and P2 were found while the plan was written, before the
review, and carry no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - A basis one column short cannot fail the moment check. G and C are
       symmetric and B serves as input and output, so K full Krylov blocks
       match 2K block moments, and K - 1 blocks still match 2K - 2 >= K. On a
       1000 um Metal2 two-port wire at K = 2, q = 3 left moment errors of
       9e-14 against the 1e-6 bound, so the fault ``order_minus_one`` could
       never be caught.
     - high
     - Krylov containment. An independent block Arnoldi run on the full
       system gives orthonormal vectors of the K required blocks, and each
       must lie in span(V) within 1e-6. A missing column gives 1.0. Moments
       are compared for k < 2K at 1e-10.
     - Bench ``reduction`` row ``reduction_krylov``, and
       ``tests/test_prima.py::test_basis_one_column_short_fails_containment_only``
       at q = Kp - 1 for K = 2, 3 and 6. The fault ``order_minus_one`` fails
       the row. The containment is now tested one step at a time (A1 below).
   * - R2
     - The Thevenin fit has no solution at the ring's own falling edges. A
       ramp behind Rd into Ceff cannot give a 20 to 80% slew below
       ln 4 Rd Ceff. With Rd equal to the full delay slope, sg13g2_dlhq_1 D to
       Q fall at slow_1p08V_125C and 113 fF needs 0.575 ns against a table
       slew of 0.570 ns, and 37 of 42 points of the sg13g2_inv_1 fall table
       at typ_1p20V_25C have no solution. The fault ``layer_cap_x1000`` then
       crashes the ring post script, and a crash is no catch.
     - high
     - Rd is ln 2 times the delay slope, as in the dmp calculator of
       OpenSTA. Where ln 4 Rd Ceff still exceeds 90% of the table slew, Rd is
       0.9 slew / (ln 4 Ceff), and the stage is counted and listed as
       Rd-limited. Loads past ``max_capacitance`` are extrapolated and flagged,
       never refused.
     - ``tests/test_driver.py::test_fit_has_a_ramp_at_every_table_point``
       solves the fit with dt > 0 at every table point of every delay arc of
       the own Liberty at each corner and at 1000 times the largest slew and
       load. Fault ``layer_cap_x1000_ring`` must fail ``ring3_metal1_period``
       with a printed period. The patched post script printed 6042 ns at
       typ_1p20V_25C on the waveforms of a ``signoff sim`` run, against
       8.06 ns from ngspice, and
       ``tests/test_ring.py::test_capacitance_far_out_still_gives_a_period``
       times the ring with that capacitance.
   * - R3
     - The 13 x 13 grid leaves 4 to 7% interpolation error. Along the 2.5 ns
       input-slew row of sg13g2_inv_1 the delay is concave in load, and
       bilinear interpolation between 4.84 and 23.4 fF misses by 4.2 to 6.8%
       at 10.6 fF. That uses up the 5% stage bound.
     - high
     - The grid is refined from measurements. The midpoint of every interval
       is simulated, and an interval is split where bilinear interpolation
       misses by more than 1% or 0.5 ps, up to 25 points an axis. A stage
       error budget shares out the 5%.
     - Covered in this release by the grid refinement test of the
       characteriser (``tests/test_characterise.py``). A refined table must lie
       within 1% or 0.5 ps of fresh ngspice at points that the refinement
       never simulated.
   * - R4
     - The OpenSTA comparison times every ring latch arc at zero input slew.
       With GATE tied high, ``report_dcalc`` shows
       ``input_net_transition = 0.0000`` on every D pin without a warning, and
       D to Q comes out 16 to 21% low, for example 0.4409 against 0.5448 ns
       rise at 95 fF and 0.4 ns.
     - medium
     - Each arc is timed in a netlist of its own from a primary input whose
       ``set_input_transition`` is the project's slew. ``sta.py`` reads back
       ``input_net_transition`` and the load and stops on a mismatch.
     - Test of ``sta.py`` that a mismatched read-back stops the run, and the
       per-arc comparison report (pending: plan row ``plan:sta:arnoldi``).
   * - R5
     - The 1000 um Metal2 ring is not resistive. Its 515 ohm wire sits behind
       a driver Rd of 2.2 to 3.7 kohm, so Ceff/Ctot is 0.92 to 0.97. A
       calculator with no wire resistance, reduction or Ceff stays within 2%
       of the period, and no gate sees a broken wire model.
     - medium
     - The acceptance rings use Metal1 at 3000 um (2.53 kohm and 206 fF,
       Ceff/Ctot 0.59 to 0.76 by a ladder simulation) and TopMetal1 at
       1000 um. Every stage bench holds a load with Ceff/Ctot below 0.8.
     - Ring benches ``ring3_metal1``, ``ring5_metal1`` and
       ``ring9_metal1``.
       ``tests/test_stage_spice.py::test_ceff_forced_to_ctot_misses_the_stage_bound``
       shows that Ceff forced to Ctot on Metal1 at 3000 um misses the 5%
       bound (2.1 and 2.7 of it at typ_1p20V_25C).
   * - R6
     - ``[[rebuilt]]`` cannot pass. CI rebuilds two cells, but the committed
       corner library holds seven cells and the wire-load groups, and the
       rebuilt check of ``signoff`` compares the list of groups first.
     - medium
     - Each cell is committed as a fragment that holds cell groups alone,
       and the corner library is merged from the fragments. ``[[rebuilt]]``
       compares the two sample fragments.
     - Covered in this release by the ``rebuilt`` check of ``signoff`` on the
       fragments of sg13g2_inv_1 and sg13g2_dlhq_1.
   * - R7
     - Deflation lets round-off through on small nets with many ports. On a
       12-node fanout-8 tree (p = 9) the third block is pure round-off, but
       its columns are 0.02 and 0.003 of the largest orthogonalised column
       of the block and are kept. V then has 15 columns in 12 dimensions, Cr
       is indefinite, and a legitimate net is rejected.
     - medium
     - A column is deflated against its own norm before orthogonalisation,
       below 1e-10. A fully deflated block ends the order loop and marks the
       model exact.
     - ``tests/test_prima.py::test_small_many_port_nets_are_exact`` with
       n < 2p and n < 3p, and the net ``tree8_compact`` of the ``reduction``
       bench.
   * - R8
     - The wire-load fit as planned cannot reach its 25% median. OpenSTA
       takes a balanced tree when ``tree_type`` is absent. With ``fanout_length``
       from median lengths and R and C from the layer mix, the early wire
       delay misses the reduced one by about 85% at the median for every
       block size, and about 4,080 of 4,800 nets would be listed.
     - medium
     - ``tree_type`` is set explicitly, and ``resistance`` is fitted by least
       squares against the reduced wire delays under the tree formula of
       OpenSTA. The per-net miss list is an uncommitted CSV, and the
       histogram and count are committed.
     - The wire-load report and its median
       (pending: plan row ``plan:wireload:groups``).
   * - P1
     - A layer-table fault would move the ngspice reference too. If CI
       regenerated the ring decks from the same layer table before the run,
       a capacitance off by 1000 would appear in both the prediction and the
       reference, and the two would agree.
     - not rated
     - Bench decks are committed with their generator and compared by
       ``[[rebuilt]]``. CI never regenerates them before the run.
     - A hand calculation of the Metal1 capacitance per um from the LEF
       numbers in ``tests/test_layers.py``, which the fault
       ``layer_cap_x1000`` fails, and the fault entry
       ``layer_cap_x1000_ring``, which fails ``ring3_metal1_period`` against
       the committed deck.
   * - P2
     - Exchanging rise and fall on a latch D to Q arc hardly moves a ring
       period, because every stage passes both edges once per period.
     - not rated
     - Per-edge errors are judged by the stage benches, whose loads include
       points where rise and fall differ by more than 10%.
     - Row ``stage_dlhq_1_delay`` of the ``stage_dlhq_1`` bench. Fault
       ``dq_rise_fall_swap`` fails it: the patched post script read 4.0 to
       5.5 of the bound on the waveforms of the ``signoff sim`` runs at the
       three corners.

Second review of the plan
-------------------------

A second review read the plan and the specification again. Nothing was
simulated for it, so the cases below are argued from the text of the plan. The
one measured figure they quote, the 85% miss in S3, comes from R8 of the first
review. Each case held for the plan as written, because the plan had no rule
against it. Each row gives the rule now written for it, and the pending key of
the parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - S1
     - A valid SPEF net whose driver pin carries no capacitor is rejected as
       non-passive. Take driver Y, one 50 ohm resistor to sink A, and
       capacitance only at A. Only internal nodes without capacitance are
       eliminated, so C = diag(0, Ca), the smallest eigenvalue of Cr is 0,
       and the "Cr positive definite" check stops the run.
     - medium
     - Ports without capacitance are eliminated by the same Schur
       complement. The direct resistive term, y = Bᵀx + Du, is kept in the
       reduced model, its moment check, the stage calculation and the modal
       SPICE form.
     - ``tests/test_mna.py::test_port_without_capacitance_goes_into_d``
       (D11 = 50 ohm by hand),
       ``tests/test_prima.py::test_bare_driver_cases_are_exact_one_state_models``,
       ``tests/test_prima.py::test_moments_see_a_dropped_direct_term`` and
       ``tests/test_modal.py::test_playback_sees_the_direct_term``. Both
       cases are nets of the ``reduction`` bench.
     - Held for the plan as written. Built with the reduction: such a port
       is eliminated and its resistance kept in D.
   * - S2
     - No bench compares delays at the sinks of a multi-sink net with
       ngspice. A stage calculation that gives every sink the waveform of
       the first sink, or orders sinks apart from ports, passes every stage
       and ring row.
     - high
     - The stage benches hold a generated tree with at least three real
       receivers at clearly unequal distances, such as 100 um and 2000 um.
       Delay and slew at each named sink are judged by the 5% or 2 ps bound.
     - The ``tree3`` load of both stage benches (sinks at 150, 850 and
       2000 um, two cell kinds), judged by the delay rows. Its slews miss
       the bound and stand in ``signoff/pending``
       (``plan:stage:sg13g2_inv_1:slew``, ``plan:stage:sg13g2_dlhq_1:slew``).
     - Held for the plan as written. Built with the stage step, where each
       sink is timed from its own port of the reduced model.
   * - S3
     - The wire-load median is only a goal. A library whose ``wire_load``
       groups lose ``tree_type``, or go stale after the layer mix changes,
       still passes. The unfitted form misses by about 85% at the median,
       and the one report measures on the nets that the fit used.
     - high
     - CI times a small fixed set of nets with seeds that the fit does not
       use, by the reduced model and by OpenSTA with the committed corner
       library, and fails when the median error exceeds 25%.
     - CI run on the unseen nets
       (pending: plan row ``plan:wireload:unseen_median``).
     - Held for the plan as written. Not built yet.

Review of the reduction, stage and ring plan
--------------------------------------------

One reviewer read the requirements and the plan after the first release,
before the reduction was built, and checked the cases on the committed
library and the project's nets.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - L1
     - Bilinear extrapolation with both coordinates out of range turns the
       own slow sg13g2_inv_1 rise_transition to -102 us at 1 us and 150 pF,
       and fall_transition to -143 ns at 10 ns and 150 pF. The fault
       ``layer_cap_x1000`` then gives a negative Rd and no ring period.
     - high
     - Where both coordinates lie outside the grid, the cross term is dropped
       and each axis is extrapolated with its own edge slope.
     - ``tests/test_liberty.py::test_own_tables_stay_positive_far_out``,
       which fails on the old lookup (-15483 at one table), and the hand
       values of ``test_lookup_2d_against_hand_values``. The fault entry
       ``layer_cap_x1000_ring`` prints a ring period.
   * - L2
     - The passivity bound scaled by norm(Gr) rejects an exact one-state
       model: a driver pin without capacitance, 165.713 ohm, a via without
       capacitance, 82.431 ohm and a 3 fF sink leave Gr at -3.47e-18 S
       against a bound of -3.5e-30.
     - medium
     - The bound scales with the largest diagonal entry of G as stamped.
     - ``tests/cases/via_pair.spef``, reduced and accepted by
       ``tests/test_prima.py::test_bare_driver_cases_are_exact_one_state_models``
       and by the ``reduction`` bench.
   * - L3
     - No gate holds the 0.5% share of reduction and solver. On Metal1 at
       3000 um at slow_1p08V_125C, 1% of the swing is 1.2% of the delay.
     - medium
     - The reduction bench compares each port's delay and slew, reduced
       against full with the same driver and solver, within 0.25% or 0.1 ps.
     - Bench ``reduction`` row ``reduction_delay``, and
       ``tests/test_prima.py::test_delay_check_sees_too_low_an_order``.
   * - L4
     - Unscaled moments underflow: on the Metal1 two-port net the norm of
       M17 is about 5e-155 and of M23 about 1e-210, so the relative error
       reads 0 at k = 17 and NaN from k = 18.
     - low
     - Moments are compared scaled by s0ᵏ, and a NaN or zero norm fails.
     - ``tests/test_prima.py::test_twelve_blocks_compare_scaled_moments``
       and ``test_moment_of_zero_norm_fails``.

Review of the reduction step
----------------------------

Before the reduction was built, one reviewer who had no part in it was given
the requirements, the plan of this step and the reference paper, built the
plan as written in a sketch of its own, and ran it on the project's nets and
MNA. Sinks carried the own library's sg13g2_dlhq_1 D capacitance.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - A1
     - Containment against a second Arnoldi run rejects correct models. On
       a setRC fanout-4 tree in a 400 um box (seed 1) at K = 4 two correct
       runs differ by 4e-6, and on a setRC fanout-16 tree in a 6000 um box
       (seed 5) at K = 7 by 0.02, while the moments agree to 1e-12 and the
       delays exactly. The later Krylov blocks are ill-determined, so two
       backward-stable runs drift apart.
     - high
     - The premise is tested one step at a time with a factor of its own:
       each column of R must lie in the span of V's first block, and A
       applied to block j in the span of the first j + 1 blocks, for j < K.
       The figure is the share left outside, with the 1e-6 bound of the
       plan. Correct models give 2e-16 to 2e-13, and a basis one column
       short 7e-5 to 1.
     - ``tests/test_prima.py::test_containment_holds_where_two_runs_drift_apart``,
       ``test_containment_checks_the_exhausted_space``, the fault
       ``order_minus_one`` and the ``reduction_krylov`` row.
   * - A2
     - The order rule of the plan (the sinks' 50% step crossings) does not
       guarantee the delay check. It stops at K = 3 on every wire tried, and
       the driver pin slew under the 100 ohm check driver then misses by
       4.67 times its allowance on Metal1 at 4000 um and 4.29 times on
       setRC Metal2 at 2000 um. On the bench's Metal1 3000 um wire it used
       0.87 of the allowance.
     - high
     - The rule watches the 20%, 50% and 80% crossings of every port, driver
       pin included, and stops when none moves by more than 0.1% or 0.01 ps.
       The two wires then stop at K = 8 and 7 with ratios of 0.001 and
       0.005. Raising K when the delay check fails, which was also proposed,
       was not built, because no net of the bench or the tests needed it.
     - ``tests/test_prima.py::test_order_rule_just_either_side_of_its_limits``,
       ``test_order_settles_on_a_wire`` and the ``reduction_delay`` row.
   * - A3
     - The 1e-10 moment bound cannot be met on ill-conditioned nets. A
       fanout-4 tree in a 400 um box (seed 275) has a leg of 6e-5 um, a
       resistor of 3.1e-5 ohm, so cond(G + s0 C) is 4.7e8 and a correct
       model misses the moments by 1.6e-8. Past k of about twice the blocks
       of V, a short basis matches the moments closely.
     - high
     - The smallest resistors are shorted, smallest first, while their sum
       stays below 1e-5 of the net's total. On seed 275 the moments then
       agree to 1e-13 and the sink delays move by less than 0.1 fs. The
       proposal to scale the bound by the condition number was not taken,
       because it would ease a gate. Finely cut nets needed a second fix,
       B2 below. The documents say that the order is proven by the
       containment check.
     - ``tests/test_prima.py::test_short_leg_is_shorted_and_keeps_the_moments``
       and the net ``tree4_short_leg`` of the ``reduction`` bench.
   * - A4
     - D and the elimination were checked only against themselves. The full
       moments, the containment and the delay reference all used the
       eliminated system, so a dropped D left a moment error of exactly 0,
       and playback of a dropped D on the 3 fF two-node case read 0.10% of
       the swing.
     - medium
     - The full moments come from the net as stamped, before elimination,
       where D is implicit. A dropped D then reads 0.38.
     - ``tests/test_prima.py::test_moments_see_a_dropped_direct_term``,
       ``test_via_pair_sink_by_hand`` (50% at ln 2 (Rd + 248.144 ohm) C_A),
       and ``tests/test_modal.py::test_playback_sees_the_direct_term`` with a
       100 fF sink, where a dropped D reads 18% of the swing.
   * - A5
     - Both planted faults raised an exception before their rows: the
       asymmetric Cr of ``two_bases`` stopped the order loop in the modal
       solver, and ``order_minus_one`` left q = 0 on the one-state nets.
     - medium
     - The order loop checks the symmetry and definiteness of each trial
       model and rejects it with those figures. A model with q = 0 gives
       failing figures, not exceptions. The bench counts every rejection.
     - ``signoff`` faults: ``two_bases`` is caught by
       ``spec:reduction_rejected`` (10 models) and ``order_minus_one`` by
       ``spec:reduction_krylov``.
   * - A6
     - Round-off leaves Gr asymmetric by 3.9e-12 on the seed 275 tree, and
       the modal solver refuses it.
     - low
     - Gr is made exactly symmetric after the projection. Cr is not, so that
       its check still sees ``two_bases``.
     - The ``reduction`` bench net ``tree4_short_leg``.
   * - A7
     - A net with no resistor divides by zero in s0 = 1 / (Rtot Ctot).
     - low
     - Such a net takes s0 through the 100 ohm of the order source.
     - ``tests/test_prima.py::test_net_of_one_node_is_exact``.

Review of the stage step
------------------------

Before the stage benches were committed, one reviewer who had no part in the
stage step was given the requirements and the plan of the step. The reviewer
built a prototype of the planned driver on a 60-segment ladder, without the
reduction, and ran ngspice decks built as the plan describes at all three
corners. The ratios below are of max(5% of ngspice, 2 ps). The build's own
figures are in ``doc/stage.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - T1
     - The planned driver misses the slew bound on Metal1 at 3000 um.
       sg13g2_inv_1 at typ_1p20V_25C with a 50 ps input and a rising
       output gives a sink slew of 993 ps in ngspice and 914 ps from the
       plan (ratio 1.59), and 929 against 825 ps at the driver pin. At
       fast_1p32V_m40C a falling output with a 0.8 ns input reads 636
       against 703 ps (2.13), so the error takes both signs. Rd equal to
       the full slope, Rd from the slew slope and a second Ceff over 20% to
       80% were tried and none passes both edges. Every delay on this net
       passes.
     - high
     - None within this step. The method stays as the plan gives it. Both
       slew rows are left out and stand in ``signoff/pending`` with their
       figures, and the issue of the stage step stays open on them. A
       driver that follows the transistor past the pin's 50% crossing, such
       as a current source characterised from the cell, needs a change of
       the plan.
     - The ``slew`` figure that both stage benches print at every corner
       (pending: ``plan:stage:sg13g2_inv_1:slew`` and
       ``plan:stage:sg13g2_dlhq_1:slew``).
   * - T2
     - A real receiver is not its Liberty pin capacitance, so light lumped
       loads miss. inv_1 into an inv_1 A pin and 0.5 fF at typ with a 0.5 ns
       input gives 107.0 ps in ngspice against 118.1 ps from the table
       (ratio 2.07). With net capacitors of 20 fF and more, all 216 lumped
       cases of the prototype passed.
     - high
     - The bench keeps its 5 fF point, because a point that fails is not
       swapped for one that passes. The inverter's delay row leaves out
       slow_1p08V_125C, where it reads 1.11, and the row stands in
       ``signoff/pending`` with its cause. A receiver capacitance to the
       delay threshold is the planned fix.
     - Rows ``stage_inv_1_delay`` and ``stage_dlhq_1_delay`` (pending:
       ``plan:stage:sg13g2_inv_1/slow_1p08V_125C``).
   * - T3
     - The playback can count each receiver twice: the stage's model holds
       the pin capacitances, and the deck puts real receivers behind it. On
       Metal1 at 3000 um that moves the sink delay by 1.5 to 1.75%.
     - medium
     - The playback subcircuit is reduced from the bare net, with no pin
       capacitance in it.
     - ``stage_bench.Circuit.modal_subcircuit`` and the ``playback`` rows
       (at most 6.8e-6 of max(1%, 0.5 ps)).
   * - T4
     - The bench period was not given. At slow_1p08V_125C sg13g2_dlhq_1 with
       a 0.8 ns input on Metal1 at 3000 um reaches 1% of its rail 4.5 ns
       after the input's 50% crossing.
     - low
     - The edges are 7.9 ns apart, and the post script fails when a probed
       node is not within 1% of its rail before the next edge.
     - ``tests/test_stage_bench.py::test_edge_short_of_its_rail_fails``.
   * - T5
     - The test of Ceff against the charge that ngspice delivers had no
       bound. The planned Ceff reads 2.5 to 4.2% below ngspice.
     - low
     - 5%, each Ceff taken at its own driver pin's 50% crossing.
     - ``tests/test_stage_spice.py::test_ceff_against_the_charge_that_ngspice_delivers``
       (127.5 against 133.1 fF and 149.0 against 150.5 fF at typ_1p20V_25C).

Review of the ring step
-----------------------

After the ring benches were built and before they were landed, one reviewer
who had no part in them read the requirements, the code, the decks and the
tests, planted mutations in a scratch copy and ran ngspice again. The ring
code gave correct results everywhere it was checked, and the rows below are
about its tests and its command.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - The test of the slew loop did not check the wrap from the inverter's
       falling input back to the first latch's rising input. With that slew
       held at 100 ps in place of 936.5 ps, ring3 Metal1 read -6.6% against
       ngspice at typ_1p20V_25C, inside the 10% rows, and only the deck
       comparison failed, by the rounding of the stop time.
     - medium
     - The test checks the list of stage timings as a loop.
     - ``tests/test_ring.py::test_slews_are_carried_round_the_loop``.
   * - V2
     - The OpenSTA test compared only rising delays. The inverter's IOPATH
       rise and fall swapped in the SDF, or every INTERCONNECT fall copied
       from its rise, still passed.
     - medium
     - The test reads back both edges of the latch's D to Q, of the wire
       into x1 and of the inverter, and requires the inverter's two edges to
       differ by more than 10 ps.
     - ``tests/test_ring.py::test_sta_reads_the_ring_views_and_the_sdf_delays``.
   * - V3
     - ``unwound-rc ring`` and ``unwound-rc stage`` with the own Liberty
       stopped outside the project folder, because the Liberty path was
       taken from the working folder.
     - low
     - The own Liberty is found from the package.
     - ``tests/test_cli_stage.py::test_stage_command_runs_outside_the_project``
       and ``test_ring_command_writes_three_views``.

Review of the current-source plan
---------------------------------

After the stage step was blocked, the plan was changed to time stages with the
cell's own output current and a three-part receiver, and one reviewer who had
no part in it read the changed plan. The rows keep the ids that the plan's own
review gives them. The CCS and receiver tables of C5, C7, C8 and C9 are built;
the rest wait for the current-source stage.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - C1
     - The driver that the third requirement names (a ramp or Thevenin
       driver with Ceff) was taken off the gate, so CI would pass while it
       misses the slew bound by 1.16 to 2.38 of it (11.9% at worst).
     - high
     - The Thevenin driver stays built and timed at every bench point, and
       its slew miss stands on the pending list by name, so no release is
       cut while it stands. Results come from the current source.
     - ``plan:stage:sg13g2_inv_1:slew`` and ``plan:stage:sg13g2_dlhq_1:slew``
       in ``signoff/pending``; the bench output of both drivers once the
       current source is built.
   * - C2
     - Rd = ln 2 times the delay slope is 0.42 to 0.69 of a single-pole
       resistance, so the Rd-limited branch can hardly act.
     - medium
     - No change of rule. With the full slope the fit has no solution at
       most falling-edge points (R2), and the full slope and a slope from
       the slew table were measured and missed too.
     - ``tests/test_driver.py::test_fit_has_a_ramp_at_every_table_point``;
       the Rd-limited count in every bench report.
   * - C3
     - Receivers counted twice: a net carrying each receiver's pin
       capacitance at its sink, and the stage adding the receiver again,
       put at least 1.75 fF more on the D pin at slow (35% of the 5 fF load).
     - medium
     - A net carries wire capacitance alone and the stage adds receivers.
       Only the linear and reduction benches stamp a pin capacitance into
       their sample nets.
     - ``tests/test_stage.py::test_lumped_load_gives_the_table_at_ctot``,
       which finds the receiver's capacitance once in the total.
   * - C4
     - The error shares summed to 0.70 of the bound while the prototype
       measured 0.84 on the latch slew at typ, and the step rule was to
       change from fixed to adaptive without a check.
     - medium
     - The shares are restated from the measured worst point, its split is
       to be measured with a denser family and a smaller step, and the step
       rule is held to a 0.1 ps fixed-step result at that point.
     - The current-source stage (pending with the stage slew rows).
   * - C5
     - CCS on every arc at the prototype's 11 x 16 grid makes a corner
       library of 1.5 to 2.8 MB, past the 1 MB budget.
     - medium
     - CCS tables on the arcs that a stage bench or ring times only; the
       grid is chosen by a measured rule (section "CCS driver tables" of the
       characterisation notes).
     - ``tests/test_ccs_library.py::test_every_library_is_below_one_megabyte``
       and the library sizes in the characterisation notes.
   * - C6
     - The missing-wire-model test forced Ceff to Ctot, which only the
       Thevenin driver has, and that driver already misses on the same net.
     - low
     - Under the current source the net is lumped into its total
       capacitance at the pin, which must break the bound on Metal1
       3000 um while the unlumped net passes.
     - ``tests/test_stage_spice.py`` once the current source is built.
   * - C7
     - On a falling sink the 80% slew threshold is passed before the 50%
       point, so a switch at "the upper slew threshold" never brings in the
       third part.
     - low
     - Switch points and spans are stated in edge progress (0.5, then 0.8,
       whichever way the edge moves).
     - ``tests/test_ccs.py::test_receiver_switches_at_half_and_four_fifths_of_the_edge``
       on a rising and a falling edge; the stage's switch when it is built.
   * - C8
     - The 0.5 to 0.8 progress rate on Metal1 3000 um is 1.29 to 1.32 times
       slower than the 20% to 80% rate, so a 1.45 ns sink slew at slow needs
       receiver data at about 1.9 ns, past a 1.5 ns axis.
     - low
     - The receiver tables reach 1.4 times the largest sink slew of any
       bench or ring (their axis ends at 2.5074 ns).
     - ``tests/test_ccs_library.py::test_receiver_axis_reaches_past_the_slowest_sink``.
   * - C9
     - Rebuilt crossings against the simulation cannot be checked on a
       committed vector, which has no simulated output beside it, and the CI
       estimate left out the CCS rebuild.
     - low
     - The crossings are checked when a vector is written, and committed
       vectors are held to the NLDM tables of the same arc within 1.5% or
       1 ps. Each closing note gives its measured CI time.
     - ``ccs.extract`` at every characterisation, and
       ``tests/test_ccs_library.py::test_committed_vectors_meet_the_nldm_tables_of_their_arc``.

Review of the CCS and receiver tables
-------------------------------------

Before the CCS and receiver tables were built, one reviewer who had no part in
them was given the issue's requirements and the plan of the characterisation,
and worked cases in ngspice at typ_1p20V_25C with the kit's netlists, on at
most two cores. The reviewer did not run the slow or fast corner, OpenSTA or
Yosys. The rows below name what was found and what the build did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - K1
     - A vector that starts at its first sample above 1% of its peak and is
       rebuilt from the starting rail fails almost everywhere. At 18.6 ps and
       0.5 fF the Miller current pushes the output of sg13g2_inv_1 138 mV
       past its rail first, so the vector carries 1.114 C Vdd and crosses 50%
       1.1 ps early; at 2.5 ns and 0.5 fF 0.45% of the charge flows before the
       1% sample. 503 of 546 inv_1 vectors and all 50 dlhq_1 vectors tried
       failed the crossing or charge check.
     - high
     - A vector starts at the later of its first sample above 1% of its peak
       and the last sample before the peak where the output still stands at
       or beyond its starting rail, so an undershoot is behind it and OpenSTA,
       which rebuilds from the rail, sees it right. The project rebuilds a
       vector back from its far rail, where it ends within 0.01% of the swing,
       so a slow start is placed by the charge too. The charge check's swing
       runs from the simulated output at the first point.
     - ``tests/test_ccs.py::test_vector_starts_where_a_miller_undershoot_is_back_at_the_rail``
       and the characterisation runs of both arcs at three corners, which stop
       on any vector that fails.
   * - K2
     - The 0.1 ps crossing bound lies at the integration noise of the
       simulation: the trapezoidal charge of ngspice's gear-integrated probe
       current differs from its own output by about 0.1 ps, and a copy passed
       in a run of 273 copies and failed in one of 14.
     - medium
     - The output rebuilt from every sample must meet the simulated one within
       0.5% or 0.5 ps, and the kept points must meet the one from every
       sample within 0.1% or 0.1 ps; the step is at most 5 ps.
     - ``tests/test_ccs.py::test_output_that_disagrees_with_the_current_is_refused``
       and the characterisation runs.
   * - K3
     - A grid rule at 0.2 of the stage bound keeps 13 x 18 of a 13 x 21
       family, and a vector of about 40 points is about 1.2 KB of Liberty
       text, so sg13g2_inv_1 alone comes to 540 KB at one corner and the typ
       library passes 1 MB with dlhq_1 added.
     - high
     - The share is 0.5 of the stage bound, measured on a dense family of 19 x
       29, and the library sizes are held below 1 MB by a test. The five
       further arcs of the plan will need a byte budget of their own, which
       the closing note of this issue names.
     - ``tests/test_ccs_library.py::test_every_library_is_below_one_megabyte``;
       the study runs in the characterisation notes.
   * - K4
     - The NLDM load axis ends at 300 fF, so the committed vectors at 421 and
       600 fF (and two at 0.5 fF) miss the NLDM tables by up to 7% in delay,
       against the extrapolated table.
     - high
     - An arc with CCS vectors starts its NLDM grid with the vectors' end
       loads and slews added, so its tables reach 0.5 and 600 fF.
     - ``tests/test_ccs_library.py::test_committed_vectors_meet_the_nldm_tables_of_their_arc``.
   * - K5
     - 0.5 C1 + 0.3 C2 + 0.2 C3 equals the whole-swing charge over Vdd to
       4e-16 in 176 cases, because the windows add up and the whole-swing
       charge does not depend on the slew or on the output load. The 2% check
       passes whatever the split is, while the split moves (C2 of inv_1 A at
       50 ps is 4.74 fF with the output open and 4.04 fF at 1 fF).
     - medium
     - The check stays as the issue names it and is described as a
       consistency check of two runs. A check of the split itself, a real pin
       against the switched model behind the same resistance, belongs to the
       current-source stage, whose benches time real receivers against
       ngspice.
     - The stage benches of the current-source driver (pending with the stage
       slew rows).
   * - K6
     - C3 taken to the end of the run depends on the run's length: nand2_1 A
       at 10 ps moves by -7.6% between a 2 ns and a 20 ns tail.
     - medium
     - C3 ends 2 ns after the ramp, as the whole-swing capacitance does, and
       the notes say so.
     - ``CellBench.receivers`` and the receiver section of the
       characterisation notes.
   * - K7
     - One run of the whole family shares one step and one stop time across
       all copies; dlhq_1 with 273 copies had not finished after 7403 s and
       held 11.2 GB.
     - medium
     - One deck for each slew, spread over the worker pool, with ``.save``
       of the probes alone and a stop time from the slowest copy of the deck.
     - The study runs in the characterisation notes.
   * - K8
     - CI would pass 60 minutes with the dlhq_1 family of a 13 x 18 grid in
       one process.
     - medium
     - The decks of a family run in parallel, and the measured CI time is
       given in the closing note.
     - ``.ci/run`` on a clean clone.
   * - K9
     - With about 200 even progress levels a rebuild of inv_1's own vector at
       2.5 ns and 0.5 fF misses its delay by 5.7 ps, because the current
       changes fast between 1% and 7% progress.
     - low
     - The lumped rebuild steps between levels with each family vector's own
       mean current over the step, so a family load follows its own vector
       exactly; its self error over a dense family is 0.05 of the bound.
     - ``tests/test_ccs.py::test_lumped_rebuild_follows_a_family_load_and_an_rc_driver_between_them``.

Review of the current-source stage
----------------------------------

After the current-source driver and the three-part receivers were built, one
reviewer who had no part in them was given the issue's requirements and the
plan's sections on stage delay and budgets, read ``driver.py`` and
``stage.py``, and worked cases with the own Liberty of every corner and with
synthetic families, with one small ngspice run. The step rule was being tuned
while the review ran, so S1 was measured with the constants then in the
tree. S6 to S12 were found by the helpers who wrote the tests, the error split
and the ring runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - With the current step limited to 4% of the family's peak current
       (231 uA, set by the 600 fF vectors), a light load under a slow input
       stepped over its own onset. sg13g2_inv_1 at typ_1p20V_25C into 0.3 fF
       and one sg13g2_dlhq_1 D receiver under a 1500 ps input gave a sink
       slew of 224.53 ps against 202.49 ps at a fixed 0.1 ps step, 2.18 of
       the bound. The step test at the worst bench point would not have seen
       it.
     - medium
     - The current step is 10% of the present current, or of half the
       stage's largest current where that is larger, and the onset limit is
       taken from the peak of the two blended loads. The same cases now meet
       the fixed step within 0.04 of the bound.
     - ``tests/test_stage_current_spice.py``: the step rule against a fixed
       0.1 ps step at the worst bench point, at 5 fF under 750 ps at
       fast_1p32V_m40C, and at 0.2 and 0.3 fF under 1500 and 2200 ps.
   * - S2
     - The committed sg13g2_dlhq_1 family has no load between 79.1 and
       600 fF. A lumped load with no receiver, timed at each CCS slew against
       the arc's own NLDM tables, reads 0.38 of the bound at 200 fF and
       0.36 at 300 fF on the falling output at typ_1p20V_25C, peaking mid-gap.
     - medium
     - No change. The gap is within the grid rule's share of half the bound,
       and the bench row at 200 fF reads 0.37 against ngspice. The share is
       named in the error budget of *Stage delay*.
     - ``stage_dlhq_1_delay`` at every corner.
   * - S3
     - The integration started every node at the rail, while the progress
       tables are built from each vector's own start, a little off the rail.
       sg13g2_inv_1 rising at 216 ps into a lumped load equal to the 0.5 fF
       family load reached 50% 1.66 ps early (0.70 of the bound).
     - low
     - Every node starts at the start progress blended from the two vectors
       of the onset, and Ceff is the charge over the swing from there.
     - ``tests/test_current_source.py``: the second and third family loads
       of the own inverter, timed alone at every slew, meet their own tables
       within 0.05 ps.
   * - S4
     - A sink with no capacitance of its own is eliminated into the direct
       term, so the current source cannot add its receiver there, and the
       stage stopped (a net of 10 fF, 100 ohm and a bare sink).
     - low
     - The dispatcher hands such a stage to the Thevenin driver with a note
       naming the sink; ``time_current_source`` itself still refuses it.
     - ``tests/test_current_source.py``.
   * - S5
     - A stage took about 52 ms on sg13g2_inv_1 at typ_1p20V_25C against the
       20 ms budget.
     - low
     - Steps on a ladder of quarter octaves with cached propagators, modes
       shared by the four integrations, a first pass at twice the step, and
       Newton with the slope carried between steps. The benchmark now gives a
       median of 22.3 ms and a worst of 34.7 ms, still over the budget.
     - ``plan:benchmark:stage_speed`` in ``signoff/pending``.
   * - S6
     - The lightest family load under a slow input: its level times lie
       close to the next load's while its current is several times smaller,
       so a lag of a fraction of a ps draws the next load's current. The
       0.5 fF load of sg13g2_inv_1 at typ_1p20V_25C, timed alone at 2507 ps,
       runs 3.0 ps ahead of its own table.
     - low
     - None. No bench or ring load lies below 1.5 fF of total capacitance,
       the load below which the CCS grid study judges no point.
     - Listed miss in ``tests/test_current_source.py`` (expected to fail).
   * - S7
     - The three-part receiver at the plan's lookup slews misses the Miller
       charge of the sg13g2_inv_1 A pin on the latch's rising edge into 5 fF:
       the tables give C2 4.87 fF at 54.9 ps, the real pin draws 5.84 fF, and
       the sink slew is 3.46 ps fast (1.42 of the bound). The row reads 0.96
       only because the driver's own rules give +0.9 ps there.
     - high
     - None in this build. The split is in the error budget and the known
       limits of *Stage delay*; a receiver rule that follows the sink's own
       waveform is a change of the plan.
     - ``stage_dlhq_1_slew`` at typ_1p20V_25C, which would fail if either
       error moved.
   * - S8
     - The stage bench's falling output of sg13g2_dlhq_1 comes 8 ns after its
       rising one, while each CCS vector starts from DC. The latch's falling
       D to Q delay into 7.14 fF at 45 ps is 173.09 ps after 8 ns and
       174.72 ps from DC, so the stage bench is 1.7 to 3.1 ps faster than the
       CCS bench on this edge.
     - medium
     - None in this build; named in the known limits of *Stage delay*.
     - The error split of *Stage delay*.
   * - S9
     - The first step, a 64th of the time to the onset's 1% level, ignored
       the onset limit, so a 0.02 ps onset into 31 fF put 50% 0.051 ps late.
     - low
     - The first step keeps the onset limit too.
     - ``tests/test_current_source.py::test_first_step_resolves_a_sharp_onset``.
   * - S10
     - A family of one slew built without the reader was timed and gave a
       delay of NaN.
     - low
     - The driver refuses a family narrower than two slews by two loads.
     - ``tests/test_current_source.py``.
   * - S11
     - A vector edited to carry half its load times the swing was read and
       timed without a word.
     - low
     - A vector whose charge puts its first point more than 5% of the swing
       off the rail is refused with the file and the arc. The committed
       vectors lie within 0.7%.
     - ``tests/test_current_source.py``.
   * - S12
     - With the current step taken as a share of the family's peak, the
       sg13g2_inv_1 sink slew into 5 fF under a 750 ps input at
       fast_1p32V_m40C was 136.2 ps against 129.9 ps at a fixed 0.1 ps step
       (0.97 of the bound), and the bench slew read 0.82.
     - medium
     - As S1.
     - ``tests/test_stage_current_spice.py``, the second step case.

Found while the reduction was built
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - B1
     - ``scipy.linalg.eigh`` reads one triangle of each matrix. A C with
       an entry of -1e-16 F above its diagonal alone was taken as diagonal
       and gave modes without an error.
     - medium
     - The modal solver refuses a G or C that is not symmetric within 1e-12
       of its largest entry, or that holds a value that is not finite.
     - ``tests/test_modal.py::test_garbled_capacitance_is_refused``.
   * - B2
     - The reference of the moment check lost digits, not the model. Metal1
       at 3000 um in 4000 segments (condition number 6.4e7) read a moment
       error of 2.9e-8, and a fanout-4 tree in a 10000 um box (451 nodes,
       K = 8) read 2.7e-10, so correct models were rejected. Recomputed in
       long double, the reduced models agreed with the full net to 3e-12,
       while the double full moments were 2.7e-10 off. Rounding G + s0 C to
       double moves each diagonal entry by machine precision times its
       conductance.
     - high
     - Each solve of the moment check is refined twice against a residual
       formed from G and C apart in long double.
     - ``tests/test_prima.py::test_fine_wire_meets_the_moment_bound``, which
       also shows the unrefined error above the bound, and
       ``test_refined_solve_by_hand``.

Found while the first cells were built
--------------------------------------

Two faults of the plan showed up when Yosys first mapped the latch ring onto
the own library. Both were found by runs of ``tests/test_yosys_map.py`` with
Yosys 0.69 and its ABC.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - I1
     - The plan adds sg13g2_nand2_1 so that ABC accepts the library. With
       sg13g2_inv_1 and sg13g2_nand2_1 alone, ABC prints "Library with only
       2 cell classes cannot be used" and stops. With sg13g2_nor2_1 added
       it crashes (status B), and so does the kit's own Liberty cut down to
       inv_1, nand2_1, nor2_1 and and2_1. ABC's mapper needs a buffer cell.
     - high
     - sg13g2_buf_1 is characterised and written into the library, together
       with sg13g2_nor2_1.
     - ``tests/test_yosys_map.py`` on the committed typ_1p20V_25C library.
   * - I2
     - A table whose index has more points than its template stops ABC on
       the assertion ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)``. Refined
       grids differ in size from arc to arc, so one template for all of them
       cannot serve.
     - medium
     - The merge writes one ``lu_table_template`` for each table size
       (``delay_template_18x20`` and so on), and each table names the
       template of its own size.
     - ``tests/test_yosys_map.py``, and the ``liberty`` check of ``signoff``.
   * - I3
     - The committed stage decks held round-off of the modal form. The DC
       mode of a net of grounded capacitors was written as a resistor of
       about 1e17 ohm on one BLAS kernel and left open on another, and every
       value carried 13 digits. A clean clone on an AMD EPYC machine failed
       the committed-deck tests and 2 of 10 ``[[rebuilt]]`` items.
     - high
     - A generated committed file holds no digit below its own accuracy. The
       modal subcircuit writes rates and D to seven significant digits and
       the weights of order one to six decimals, takes a rate below 1e-9 of
       the largest as zero, makes each mode's first written weight positive,
       and writes modes of equal rate in an echelon form. The decks were
       written again and were the same under seven OpenBLAS kernels.
     - ``tests/test_decks.py``, which writes every stage and ring deck with
       the nodes of each net reversed and shuffled and requires the committed
       text, and the rounding cases of ``tests/test_modal.py``; ``signoff``
       rebuilt.

Review of the sequential CCS tables and bench
---------------------------------------------

After the CCS tables of the sequential bench's arcs and the ``stage_sequential``
bench were built, and before they were landed, one reviewer who had no part
in them read the requirements and the built code, planted mutations in a
scratch copy and ran the bench once at typ_1p20V_25C, which reproduced the
figures of ``doc/stage.rst``. The rows give what was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - Q1
     - With the vectors of sg13g2_dllrq_1 RESET_B to Q removed from the
       library, the bench timed that arc by the Thevenin driver and still
       passed (delay 0.508, slew 0.387), although the rows name the current
       source.
     - high
     - The bench refuses a copy that the current source does not time,
       naming the arc and the reason.
     - ``tests/test_sequential_bench.py::test_arc_without_ccs_vectors_stops_the_post``
   * - Q2
     - The bench's comparison had no test. Comparing each modal twin with
       itself gave a playback of 0 against the true 1.76e-5 and passed every
       test.
     - high
     - A test on made-up waveforms puts the modal sink 1 ps late and expects
       2.0 of the bound at that sink, and a planted fault does the same
       comparison with itself.
     - ``test_playback_compares_each_twin_with_its_own_flat_copy``; fault
       ``playback_self``
   * - Q3
     - Taking the last side state for the CCS vectors instead of the first
       passed every test, while the bench kept the first.
     - medium
     - One function gives the side state to both, and a test compares the
       states of the CCS decks and the bench for every arc.
     - ``tests/test_currents.py::test_ccs_decks_and_the_bench_take_the_same_side_state``
   * - Q4
     - The rule that gives an arc a deck per slew and load (any case with a
       setting-up edge) and the study's family for such an arc were tested
       on made-up plans only. ``all`` for ``any``, ``> 2`` for ``> 1`` and an
       inverted family choice passed.
     - medium
     - Tests on the real plans (the five bench arcs are sequential, the
       ring's are not, one setting-up edge is enough) and on the axes of one
       family of each kind.
     - ``test_every_bench_arc_is_sequential_and_the_ring_arcs_are_not``,
       ``test_sequential_family_lies_on_the_template_and_the_ring_family_is_dense``
   * - Q5
     - ``add_currents`` put vectors at 0.5 and 600 fF into a group whose
       tables run from 1 to 300 fF, and rising vectors into a clear arc's
       group. This happens if a grid changes after the cell was
       characterised.
     - medium
     - Vectors of an edge the group has no table of, or outside its tables'
       axes, are refused.
     - ``tests/test_writer.py::test_added_vectors_must_lie_on_the_tables_axes``
       (just inside and just past both ends),
       ``test_added_vectors_of_an_edge_the_group_lacks_are_refused``
   * - Q6
     - A match that ignored the timing type passed the tests, although
       sg13g2_dllrq_1 has a clear and a preset arc from RESET_B to Q.
     - low
     - A test model with both arcs.
     - ``test_added_vectors_go_to_the_clear_group_and_not_its_preset_twin``
   * - Q7
     - A case without a level for D made a deck in which D floats, loaded
       like an output.
     - low
     - The bench refuses a case that lacks a level for an input.
     - ``test_case_without_a_level_for_an_input_is_refused``
   * - Q8
     - ``doc/stage.rst`` gave 298.0 against 281.8 ps for sg13g2_dfrbp_2 into
       33 fF with Q_N open and loaded, which is a copy at 70 ps of an earlier
       deck, not the committed copy at 520 ps.
     - low
     - The sentence names the slew and the earlier deck.
     - none (text)
   * - Q9
     - ``doc/characterisation.rst`` said that the copies of one slew start
       together, which no longer holds for the decks of a sequential arc,
       and gave a reason for one deck per load that does not fit
       sg13g2_dllrq_1 GATE_N to Q.
     - low
     - Both sentences rewritten.
     - none (text)
   * - Q10
     - "Neither slew nor the lumped total lies near an index" overstated: at
       fast_1p32V_m40C indices lie at 485.1 ps and 31.2 fF.
     - low
     - The sentence now says that no index holds them, which the
       requirement asks.
     - none (text)
   * - Q11
     - The rising copies and vectors of sg13g2_sdfbbp_1 store through the
       scan input (SCE high), which the documents did not say.
     - low
     - ``doc/stage.rst`` says which state each edge takes.
     - none (text)
   * - Q12
     - Reading the first copy's columns for every copy, and writing vectors
       for the conditional twin of a clock arc, both passed the tests.
     - low
     - A test cuts two copies of unequal load from made-up columns, and a
       test holds the conditional arc to no grid.
     - ``tests/test_currents.py::test_each_copy_is_cut_from_its_own_columns``,
       ``test_conditional_arc_takes_no_ccs_grid``

Found by timing paths in OpenSTA
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - O1
     - OpenSTA loads nets with pin capacitances alone and times a short path
       ending in many receiver pins and little wire over 10% long.
     - medium
     - None in the library. *Cell characterisation* states the limit.
     - none (text)
