"""Block Arnoldi reduction and its checks."""

import math

import numpy as np
import pytest

from unwound_rc import layers, linear, mna, modal, prima
from unwound_rc.nets import Net, read_spef, tree, wire
from unwound_rc.prima import ReductionError, Report

FF = 1e-15
PS = 1e-12
CASES = linear.ROOT / "tests" / "cases"
RECEIVER = 1.7 * FF


def built(net):
    return mna.build(linear.with_receivers(net, RECEIVER))


def metal2_wire(length=1000, segments=None):
    return built(wire.wire(layers.layer_rc("Metal2", "lef"), length, name="metal2", segments=segments))


def metal1_wire(length=3000, segments=None):
    return built(wire.wire(layers.layer_rc("Metal1", "lef"), length, name="metal1", segments=segments))


def small_tree(fanout, box, seed=1):
    return built(tree.tree(layers.layer_rc("Metal2", "lef"), layers.layer_rc("Metal3", "lef"), box, fanout,
                           seed=seed, name=f"tree{fanout}"))


def basis_of(system, blocks):
    s0 = prima.expansion_point(system)
    arnoldi = prima.Arnoldi(system, s0)
    for _ in range(blocks):
        arnoldi.extend()
    return arnoldi, s0


def show(model, report):
    print(f"net {model.name}: q = {model.order}, K = {model.K}, exact {model.exact}; krylov {report.krylov:.2e}, "
          f"moments {report.moments:.2e}, delay {report.delay:.3g} {report.delay_at}")


# expansion point and basis

def test_expansion_point_is_one_over_rtot_ctot():
    system = metal2_wire()
    by_hand = 1 / (system.total_resistance * system.total_capacitance)
    assert prima.expansion_point(system) == pytest.approx(by_hand, rel=1e-12)


def test_basis_is_orthonormal():
    arnoldi, _ = basis_of(small_tree(4, 400), 5)
    V = arnoldi.basis()
    assert np.abs(V.T @ V - np.eye(V.shape[1])).max() < 1e-13


@pytest.mark.parametrize("share, kept", [(1.01e-10, 2), (0.99e-10, 1)])
def test_deflation_just_either_side_of_the_limit(share, kept):
    # the second column differs from the first by share of its own norm
    block = np.zeros((4, 2))
    block[0] = 1.0
    block[1, 1] = share
    assert prima.orthogonalise([], block).shape[1] == kept


def test_deflation_is_against_the_own_norm():
    # a small column that is new is kept beside a large one, however small it is
    block = np.zeros((3, 2))
    block[0, 0] = 1e6
    block[1, 1] = 1e-9
    assert prima.orthogonalise([], block).shape[1] == 2


def test_column_that_is_not_finite_is_refused():
    block = np.ones((3, 1))
    block[1, 0] = np.nan
    with pytest.raises(ReductionError, match="norm nan"):
        prima.orthogonalise([], block)


# order and exhaustion

def test_order_settles_on_a_wire():
    system = metal1_wire()
    model = prima.reduce(system)
    report = prima.check(system, model)
    show(model, report)
    assert model.converged and not model.exact
    assert model.order == model.K * 2
    assert report.failures() == []


@pytest.mark.parametrize("change, floor, settled", [
    (0.999e-3, False, True), (1.001e-3, False, False),
    (0.999e-3, True, True), (1.001e-3, True, False),
])
def test_order_rule_just_either_side_of_its_limits(change, floor, settled):
    # 100 ps moving by 0.1%, or 5 ps moving by 0.01 ps, in either of two ports
    base = 5 * PS if floor else 100 * PS
    step = 0.01 * PS * change / 1e-3 if floor else base * change
    previous = np.array([[base, 2 * base]])
    moved = previous + np.array([[step, 0.0]])
    if floor:
        assert prima.settled(moved, previous) is settled
    else:
        # the relative rule takes the larger of the two times
        assert prima.settled(previous + np.array([[0.0, 0.0]]), previous)
        assert prima.settled(moved, previous) is (step <= 1e-3 * (base + step))
    assert prima.settled(previous, moved) is prima.settled(moved, previous)


@pytest.mark.parametrize("fanout, box", [(8, 10), (2, 40)])
def test_small_many_port_nets_are_exact(fanout, box):
    system = small_tree(fanout, box)
    ports = fanout + 1
    print(f"{system.size} nodes, {ports} ports")
    assert system.size < (2 if fanout == 8 else 3) * ports
    model = prima.reduce(system)
    report = prima.check(system, model)
    show(model, report)
    assert model.exact
    assert model.order == system.size
    assert report.failures() == []


def test_net_of_one_node_is_exact():
    net = Net("one")
    net.add_capacitor("a", 3 * FF)
    net.add_port("Y", "a")
    net.add_port("A", "a")
    system = mna.build(net)
    model = prima.reduce(system)
    assert model.exact and model.order == 1
    assert prima.check(system, model).failures() == []


# ports without capacitance

@pytest.mark.parametrize("case", ["bare_driver", "via_pair"])
def test_bare_driver_cases_are_exact_one_state_models(case):
    system = mna.build(read_spef(CASES / f"{case}.spef").nets[0])
    model, report = prima.reduce_checked(system)
    show(model, report)
    resistance = 50.0 if case == "bare_driver" else 165.713 + 82.431
    assert model.exact and model.order == 1
    assert model.D[0, 0] == pytest.approx(resistance, rel=1e-12)

    # Gr of the via case is zero up to round-off, which the scaled bound must accept
    print(f"Gr {model.Gr[0, 0]:.3e} S, bound {-prima.CONDUCTANCE_BOUND * system.conductance_scale:.3e} S")
    assert report.conductance >= -prima.CONDUCTANCE_BOUND


def test_direct_term_enters_the_zeroth_moment():
    system = mna.build(read_spef(CASES / "bare_driver.spef").nets[0])
    model = prima.reduce(system)
    s0 = model.s0
    factor = prima.Factor(prima.shifted(system, s0), "bare", "lu")
    moments = prima.moments(factor.solve, system.C, mna.dense(system.B), system.D, s0, 2)

    # by hand: M0 = 1 / (s0 C) everywhere, plus 50 ohm at the driver
    one = 1 / (s0 * 3 * FF)
    assert moments[0] == pytest.approx(np.array([[one + 50, one], [one, one]]), rel=1e-12)


# containment and moments

@pytest.mark.parametrize("K", [2, 3, 6])
def test_basis_one_column_short_fails_containment_only(K):
    system = metal2_wire()
    arnoldi, s0 = basis_of(system, K)
    short = prima.project(system, arnoldi.basis()[:, :-1], s0, K, exact=False, blocks=arnoldi.sizes())
    report = prima.check(system, short)
    whole = prima.check(system, prima.project(system, arnoldi.basis(), s0, K, exact=False,
                                              blocks=arnoldi.sizes()))

    # the moments that K - 1 full blocks match still agree
    factor = prima.Factor(prima.shifted(system, s0), "metal2", "lu")
    expected = prima.moments(factor.solve, system.C, mna.dense(system.B), system.D, s0, 2 * K - 2)
    reduced = prima.moments(lambda right: np.linalg.solve(short.Gr + s0 * short.Cr, right), short.Cr,
                            short.Br, short.D, s0, 2 * K - 2)
    worst = max(np.linalg.norm(e - r) / np.linalg.norm(e) for e, r in zip(expected, reduced))
    print(f"K = {K}: containment {report.krylov:.2e} short, {whole.krylov:.2e} whole; "
          f"moments k < {2 * K - 2} {worst:.2e}")
    assert report.krylov > 100 * prima.KRYLOV_BOUND
    assert whole.krylov < 1e-12
    assert worst < prima.MOMENT_BOUND
    assert any("Krylov containment" in row for row in report.failures())


def test_containment_holds_where_two_runs_drift_apart():
    # a setRC fanout-4 tree at K = 4: two correct runs of block Arnoldi differ by 4e-6 here
    net = tree.tree(layers.layer_rc("Metal2", "setrc"), layers.layer_rc("Metal3", "setrc"), 400, 4, seed=1,
                    name="tree4_setrc")
    system = built(net)
    model = prima.reduce(system)
    figure = prima.containment(system, model)
    print(f"K = {model.K}, containment {figure:.2e}")
    assert model.K == 4
    assert figure < 1e-12


def test_containment_sees_a_basis_that_is_not_orthonormal():
    system = metal2_wire()
    model = prima.reduce(system)
    model.V = model.V * (1 + 1e-5)
    assert prima.containment(system, model) > prima.KRYLOV_BOUND


def test_containment_checks_the_exhausted_space():
    # a driver between two equal branches: its Krylov space is the symmetric half of the net
    net = Net("balanced")
    for side in "ab":
        net.add_resistor("Y", f"{side}1", 100.0)
        net.add_resistor(f"{side}1", f"{side}2", 200.0)
        net.add_capacitor(f"{side}1", 2 * FF)
        net.add_capacitor(f"{side}2", 3 * FF)
    net.add_capacitor("Y", 1 * FF)
    net.add_port("Y", "Y")
    system = mna.build(net)
    model = prima.reduce(system)
    print(f"{system.size} nodes, q = {model.order}, exact {model.exact}")
    assert model.exact and model.order == 3
    assert prima.containment(system, model) < 1e-12

    # turn the last column a little toward the other half, which A does not reach
    other = np.zeros(system.size)
    other[system.nodes.index("a2")], other[system.nodes.index("b2")] = 1.0, -1.0
    other -= model.V @ (model.V.T @ other)
    other /= np.linalg.norm(other)
    V = model.V.copy()
    V[:, -1] = math.cos(1e-3) * V[:, -1] + math.sin(1e-3) * other
    model.V = V
    assert prima.containment(system, model) > prima.KRYLOV_BOUND


def test_twelve_blocks_compare_scaled_moments():
    # unscaled, the moments of a Metal1 net fall below 1e-150 long before k = 23
    system = metal1_wire()
    arnoldi, s0 = basis_of(system, 12)
    model = prima.project(system, arnoldi.basis(), s0, 12, exact=False)
    error = prima.moment_error(system, model)
    factor = prima.Factor(prima.shifted(system, s0), "metal1", "lu")
    scaled = prima.moments(factor.solve, system.C, mna.dense(system.B), system.D, s0, 24)
    unscaled = np.linalg.norm(scaled[23]) / s0 ** 23
    print(f"scaled moment error {error:.2e}; unscaled norm of M23 {unscaled:.2e}")
    assert unscaled < 1e-150
    assert 0 < error < prima.MOMENT_BOUND


def test_moments_see_a_dropped_direct_term():
    # the full moments come from the net before elimination, so a lost D shows
    system = mna.build(linear.with_receivers(read_spef(CASES / "via_pair.spef").nets[0], RECEIVER))
    model = prima.reduce(system)
    assert prima.moment_error(system, model) < 1e-12
    model.D = np.zeros_like(model.D)
    error = prima.moment_error(system, model)
    print(f"moment error without D: {error:.3f}")
    assert error > 0.1


def test_short_leg_is_shorted_and_keeps_the_moments(monkeypatch):
    # seed 275 draws a leg of 6e-5 um, a resistor of about 3e-5 ohm, in the bench's own 400 um box
    net = tree.tree(layers.layer_rc("Metal2", "lef"), layers.layer_rc("Metal3", "lef"), 400, 4, seed=275,
                    name="tree4_short_leg")
    shortest = min(ohms for _, _, ohms in net.resistors)
    system = built(net)
    model, report = prima.reduce_checked(system)
    print(f"shortest resistor {shortest:.2e} ohm, {system.shorted} shorted, moments {report.moments:.2e}")
    assert shortest < 1e-4
    assert system.shorted >= 1
    assert report.moments < 1e-12

    # the sinks' delays hardly move against the net with the resistor kept
    monkeypatch.setattr(mna, "SHORT_SHARE", 0.0)
    kept = built(tree.tree(layers.layer_rc("Metal2", "lef"), layers.layer_rc("Metal3", "lef"), 400, 4,
                           seed=275, name="tree4_short_leg"))
    assert kept.shorted == 0
    source = prima.CHECK_SOURCES[0]
    shorted_delays = prima.timing_pair(system, model, source)[0][0]
    kept_delays = modal.delays_and_slews(modal.folded_modes("kept", kept.G, kept.C, kept.B, kept.D, source))[0]
    assert np.abs(shorted_delays - kept_delays).max() < 0.1e-15


def test_via_pair_sink_by_hand():
    # behind a step into Rd, the sink crosses 50% at ln 2 (Rd + 248.144 ohm) C_A
    system = mna.build(read_spef(CASES / "via_pair.spef").nets[0])
    model = prima.reduce(system)
    source = modal.Source(resistance=1e3, duration=0.0)
    modes = modal.folded_modes("via_pair", model.Gr, model.Cr, model.Br, model.D, source)
    half = modal.crossings(modes, 0.5)[0, 1]
    by_hand = math.log(2) * (1e3 + 165.713 + 82.431) * 3 * FF
    print(f"50% at {half / PS:.6f} ps, by hand {by_hand / PS:.6f} ps")
    assert half == pytest.approx(by_hand, rel=1e-9)


def test_moments_from_another_basis_fail():
    system = metal2_wire()
    model = prima.reduce(system)
    model.Br = model.Br * (1 + 1e-8)
    assert prima.moment_error(system, model) > prima.MOMENT_BOUND


def test_moment_of_zero_norm_fails():
    system = metal2_wire()
    model = prima.reduce(system)
    model.Br = model.Br * np.nan
    assert prima.moment_error(system, model) == math.inf


# passivity

def test_asymmetric_cr_is_seen():
    system = metal2_wire()
    model = prima.reduce(system)
    model.Cr = model.Cr.copy()
    model.Cr[0, 1] *= 1 + 1e-6
    symmetry, _, _ = prima.passivity(system, model)
    assert symmetry > prima.SYMMETRY_BOUND
    report = prima.check(system, model)
    assert "not timed" in report.delay_at
    assert any("Cr asymmetry" in row for row in report.failures())


def test_indefinite_cr_and_negative_gr_are_seen():
    system = metal2_wire()
    model = prima.reduce(system)
    model.Cr = model.Cr - 2 * np.linalg.eigvalsh(model.Cr).min() * np.eye(model.order)
    model.Gr = model.Gr - 1e-6 * system.conductance_scale * np.eye(model.order)
    _, definite, conductance = prima.passivity(system, model)
    assert definite < 0
    assert conductance == pytest.approx(-2e-6 + np.linalg.eigvalsh(prima.reduce(system).Gr * 2).min()
                                        / system.conductance_scale, rel=1e-3)


@pytest.mark.parametrize("with_net", [True, False])
def test_cr_of_zeros_reads_infinitely_asymmetric_and_is_rejected(with_net):
    system = metal2_wire()
    model = prima.reduce(system)
    model.Cr = np.zeros_like(model.Cr)
    symmetry, definite, _ = prima.passivity(system if with_net else None, model)
    print(f"Cr of zeros: asymmetry {symmetry}, eigenvalue ratio {definite}")
    assert symmetry == math.inf and definite == -math.inf
    if with_net:
        failures = prima.check(system, model).failures()
        assert any(row.startswith("Cr asymmetry inf") for row in failures)


# bounds of the report

PASSING = dict(krylov=1e-7, moments=1e-11, symmetry=1e-13, definite=1e-3, conductance=-1e-13, delay=0.5)


@pytest.mark.parametrize("figure, at_bound, past", [
    ("krylov", 1e-6, 1.0001e-6),
    ("moments", 1e-10, 1.0001e-10),
    ("symmetry", 1e-12, 1.0001e-12),
    ("definite", 1.0001e-12, 1e-12),
    ("conductance", -1e-12, -1.0001e-12),
    ("delay", 1.0, 1.0001),
])
def test_each_row_just_either_side_of_its_bound(figure, at_bound, past):
    assert Report("net", **dict(PASSING, **{figure: at_bound})).failures() == []
    failures = Report("net", **dict(PASSING, **{figure: past})).failures()
    assert len(failures) == 1
    assert Report("net", **dict(PASSING, **{figure: math.nan})).failures() != []


@pytest.mark.parametrize("found, expected, ratio", [
    (100.25 * PS, 100 * PS, 1.0),
    (99.75 * PS, 100 * PS, 1.0),
    (10.1 * PS, 10 * PS, 1.0),
    (100.5 * PS, 100 * PS, 2.0),
])
def test_error_ratio_by_hand(found, expected, ratio):
    assert prima.error_ratio(found, expected) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("errors", [(0.5, 0.2), (0.2, 0.5)])
def test_delay_check_names_the_worst_port_in_either_order(monkeypatch, errors):
    system = metal2_wire()
    model = prima.reduce(system)
    delays = np.array([100 * PS, 200 * PS])
    slews = np.array([50 * PS, 60 * PS])
    shifted = delays + np.array(errors) * 0.0025 * delays

    def pair(mna_system, reduced_model, source):
        return (delays, slews), (shifted, slews)

    monkeypatch.setattr(prima, "timing_pair", pair)
    worst, where = prima.delay_error(system, model)
    port = model.ports[int(np.argmax(errors))]
    assert worst == pytest.approx(0.5, rel=1e-9)
    assert where.startswith(f"at {port}, delay")


def test_order_that_never_settles_stops_at_twelve_blocks(monkeypatch):
    system = metal1_wire()
    extended = []
    extend = prima.Arnoldi.extend

    def counted(arnoldi):
        extended.append(len(arnoldi.blocks))
        extend(arnoldi)

    monkeypatch.setattr(prima.Arnoldi, "extend", counted)
    monkeypatch.setattr(prima, "settled", lambda times, previous: False)
    model = prima.reduce(system)
    print(f"K = {model.K}, blocks {model.blocks}, {len(extended)} extensions")
    assert model.K == prima.MOST_BLOCKS == 12
    assert len(extended) == 12
    assert model.blocks == [2] * 12 and model.order == 24
    assert not model.converged and not model.exact


@pytest.mark.parametrize("order", [(0, 1, 2), (0, 2, 1)])
def test_delay_check_label_on_a_tie_does_not_follow_the_port_order(monkeypatch, order):
    # sinks r1 and r2 share the worst error, once for the delay behind 100 ohm and once
    # for the slew behind 2 kohm; the label names the first of each tie, r1 and the delay
    system = metal2_wire()
    model = prima.reduce(system)
    model.ports = [["Y", "r1", "r2"][index] for index in order]
    delays = np.array([100 * PS, 200 * PS, 200 * PS])
    slews = np.array([50 * PS, 200 * PS, 200 * PS])

    def pair(mna_system, reduced_model, source):
        if source is prima.CHECK_SOURCES[0]:
            return (delays, slews), (delays * (1 + 0.5 * 0.0025 * np.array([0, 1, 1])), slews)
        return (delays, slews), (delays, slews * (1 + 0.5 * 0.0025 * np.array([0, 1, 1])))

    monkeypatch.setattr(prima, "timing_pair", pair)
    worst, where = prima.delay_error(system, model)
    print(f"ports {model.ports}: {worst:.3f} {where}")
    assert worst == pytest.approx(0.5, rel=1e-9)
    assert where.startswith("at r1, delay behind 100 ohm")


def test_delay_check_sees_too_low_an_order():
    # two blocks leave the driver pin slew of Metal1 3000 um about ten times the allowance
    system = metal1_wire()
    arnoldi, s0 = basis_of(system, 2)
    report = prima.check(system, prima.project(system, arnoldi.basis(), s0, 2, exact=False))
    print(f"delay ratio {report.delay:.2f} {report.delay_at}")
    assert report.delay > 2
    assert any("delay or slew" in row for row in report.failures())


def test_large_nets_are_timed_by_the_transient_solver(monkeypatch):
    # the same figures from the own solver, as a second computation of the modal timing
    system = metal1_wire()
    model = prima.reduce(system)
    source = prima.CHECK_SOURCES[1]
    by_modes = prima.timing_pair(system, model, source)
    monkeypatch.setattr(prima, "MODAL_NODES", 10)
    by_steps = prima.timing_pair(system, model, source)
    for modes_side, steps_side in zip(by_modes, by_steps):
        for modes_values, steps_values in zip(modes_side, steps_side):
            assert steps_values == pytest.approx(modes_values, rel=1e-3)


# rejection

def test_rejected_model_stops_with_the_net_and_figure(monkeypatch):
    system = metal2_wire()
    model = prima.reduce(system)
    model.Cr = model.Cr.copy()
    model.Cr[0, 1] += 1e-3 * abs(model.Cr[0, 0])
    monkeypatch.setattr(prima, "reduce", lambda system, s0=None: model)
    with pytest.raises(ReductionError, match="net metal2: reduced model rejected: .*Cr asymmetry") as caught:
        prima.reduce_checked(system)
    assert caught.value.report.symmetry > prima.SYMMETRY_BOUND


@pytest.mark.parametrize("s0", [-1.0, 0.0, math.nan, math.inf])
def test_expansion_point_that_is_not_positive_is_refused(s0):
    with pytest.raises(ReductionError, match="expansion point"):
        prima.reduce(metal2_wire(), s0=s0)


def test_column_that_is_not_finite_names_the_net(monkeypatch):
    system = metal2_wire()
    arnoldi, _ = basis_of(system, 1)
    arnoldi.following = arnoldi.following * np.nan
    with pytest.raises(ReductionError, match="net metal2: block 2: a Krylov column has norm nan"):
        arnoldi.extend()


def test_garbled_matrices_are_refused():
    system = metal2_wire()
    system.C = np.array(system.C)
    system.C[3, 3] = np.nan
    with pytest.raises(ReductionError, match="net metal2"):
        prima.reduce(system)


def test_sparse_and_dense_nets_reduce_alike(monkeypatch):
    dense_model = prima.reduce(metal2_wire())
    monkeypatch.setattr(mna, "DENSE_NODES", 5)
    system = metal2_wire()
    assert not system.is_dense
    sparse_model = prima.reduce(system)
    assert sparse_model.order == dense_model.order
    assert prima.check(system, sparse_model).failures() == []
    delays = prima.timing_pair(system, sparse_model, prima.CHECK_SOURCES[0])[1][0]
    assert delays == pytest.approx(prima.timing_pair(metal2_wire(), dense_model, prima.CHECK_SOURCES[0])[1][0],
                                   rel=1e-9)


# reference moments

def test_fine_wire_meets_the_moment_bound(monkeypatch):
    # G + s0 C of 4000 segments has a condition number near 6.4e7; rounding G + s0 C to double
    # alone put the full moments 3e-8 off, which the refined solves remove
    system = metal1_wire(segments=4000)
    model = prima.reduce(system)
    error = prima.moment_error(system, model)
    monkeypatch.setattr(prima, "REFINEMENTS", 0)
    unrefined = prima.moment_error(system, model)
    print(f"moment error {error:.2e}, {unrefined:.2e} without refinement, against {prima.MOMENT_BOUND:g}")
    assert error <= prima.MOMENT_BOUND
    assert unrefined > prima.MOMENT_BOUND


def test_refined_solve_by_hand():
    # 1 S and 1 F at s0 = 1e-12: x = b / (1 + 1e-12), which double rounding of G + s0 C cannot hold exactly
    G = np.array([[1.0]])
    C = np.array([[1.0]])
    solve = prima.refined_solver(G, C, 1e-12, "one")
    found = solve(np.array([[1.0]]))[0, 0]
    assert found == pytest.approx(1 / (1 + 1e-12), rel=1e-15)
