"""Modal response of RC models."""

import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from unwound_rc import layers, linear, mna, modal, prima, reduction, transient
from unwound_rc.modal import ModalError, Source
from unwound_rc.nets import Net, read_spef, wire

PS = 1e-12
FF = 1e-15
CASES = linear.ROOT / "tests" / "cases"


def single_section(ohms=1e3, farads=100 * FF):
    """Driver Y without capacitance, one resistor to sink A with its capacitor."""
    net = Net("section")
    net.add_resistor("Y", "A", ohms)
    net.add_capacitor("A", farads)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    return mna.build(net)


def modes_of(system, source):
    return modal.folded_modes(system.name, system.G, system.C, system.B, system.D, source)


def metal1_wire():
    net = linear.with_receivers(wire.wire(layers.layer_rc("Metal1", "lef"), 3000, name="metal1_3000"), 1.7 * FF)
    return net, mna.build(net)


# hand values

def test_single_section_moment_and_crossing_by_hand():
    # an ideal source at Y sees only D11 = R, so A is one RC section: m1 = -R C, 50% at ln 2 R C
    system = single_section()
    modes = modes_of(system, Source(resistance=0.0, duration=0.0))
    tau = 1e3 * 100 * FF
    moments = modal.transfer_moments(modes, 2)
    half = modal.crossings(modes, 0.5)[0]
    print(f"R C = {tau / PS:.3f} ps, m1 at A = {moments[1, 1] / PS:.6f} ps, 50% at A = {half[1] / PS:.6f} ps")
    assert moments[0, 1] == pytest.approx(1.0, rel=1e-12)
    assert moments[1, 1] == pytest.approx(-tau, rel=1e-12)
    assert half[1] == pytest.approx(math.log(2) * tau, rel=1e-9)

    # the driver pin follows the ideal source at once
    assert half[0] == 0.0


def test_ramp_response_by_hand():
    # a ramp of T into one section: after the ramp x = 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau)
    system = single_section()
    tau = 1e3 * 100 * FF
    duration = 30 * PS
    modes = modes_of(system, Source(resistance=0.0, duration=duration))
    times = np.array([5 * PS, 30 * PS, 80 * PS, 400 * PS])
    during = times[0] / duration - (tau / duration) * -math.expm1(-times[0] / tau)
    after = 1 - (tau / duration) * math.expm1(duration / tau) * np.exp(-times[1:] / tau)
    found = modes.ports(times)[1]
    print(f"found {found}, by hand {[during, *after]}")
    assert found == pytest.approx(np.array([during, *after]), rel=1e-10)


@pytest.mark.parametrize("product", [1e-12, 1e-8, 1e-4, 1e-2])
def test_small_arguments_stay_within_round_off_of_the_series(product):
    # against the series, the error must stay near machine precision times t / rate
    rate = 1e10
    t = np.array([[product / rate]])
    ramp = modal.ramp_response(rate, t)[0, 0]
    step = modal.step_response(rate, t)[0, 0]
    ramp_series = t[0, 0] ** 2 * (0.5 - product / 6 + product ** 2 / 24 - product ** 3 / 120 + product ** 4 / 720)
    step_series = t[0, 0] * (1 - product / 2 + product ** 2 / 6 - product ** 3 / 24 + product ** 4 / 120)
    assert abs(ramp - ramp_series) <= 1e-15 * t[0, 0] / rate
    assert step == pytest.approx(step_series, rel=1e-14)


def test_modes_against_the_transient_solver():
    # a second computation: the own trapezoidal solver at a tight tolerance on the full net
    net, system = metal1_wire()
    source = Source(resistance=2e3, duration=50 * PS)
    modes = modes_of(system, source)
    stop = 3e-9
    result = transient.simulate(system, transient.Drive(0, 2e3, transient.Ramp(0.0, 50 * PS, 0.0, 1.0)), stop,
                                method="trap", reltol=1e-7)
    exact = modes.ports(result.time)
    worst = np.abs(exact.T - result.ports).max()
    print(f"largest difference {worst:.2e} of the swing over {result.accepted} steps")
    assert worst < 1e-5


def test_direct_term_reaches_the_driver_pin():
    # Y without capacitance behind 1 kohm: right after a step, Y sits at D11 / (R + D11) of the source
    system = single_section(ohms=50.0, farads=3 * FF)
    modes = modes_of(system, Source(resistance=1e3, duration=0.0))
    at_start = modes.ports(np.array([0.0]))[:, 0]
    assert at_start[0] == pytest.approx(50 / 1050, rel=1e-12)
    assert at_start[1] == 0.0
    assert modes.ports(np.array([1e-9]))[:, 0] == pytest.approx([1.0, 1.0], rel=1e-9)


# crossings

@pytest.mark.parametrize("order", [(0.2, 0.8), (0.8, 0.2)])
def test_crossings_keep_the_order_of_levels(order):
    system = single_section()
    modes = modes_of(system, Source(resistance=0.0, duration=0.0))
    tau = 1e3 * 100 * FF
    found = modal.crossings(modes, order)[:, 1]
    assert found == pytest.approx([-math.log(1 - level) * tau for level in order], rel=1e-9)


def test_crossing_at_the_end_of_the_ramp_converges():
    # the driver pin behind a strong source bends at the ramp's end; Newton must not wander there
    _, system = metal1_wire()
    modes = modes_of(system, Source(resistance=100.0, duration=10 * PS))
    levels = np.linspace(0.05, 0.95, 19)
    found = modal.crossings(modes, levels)[:, 0]
    values = np.array([modes.ports(np.array([time]))[0, 0] for time in found])
    assert values == pytest.approx(levels, abs=1e-9)
    assert np.all(np.diff(found) > 0)


def test_level_never_reached_is_refused():
    system = single_section()
    modes = modes_of(system, Source(resistance=0.0, duration=0.0))
    with pytest.raises(ModalError, match="net section: port 1 never reaches 110% of the source"):
        modal.crossings(modes, 1.1)


def test_search_that_does_not_settle_is_refused(monkeypatch):
    _, system = metal1_wire()
    modes = modes_of(system, Source(resistance=100.0, duration=10 * PS))
    monkeypatch.setattr(modal, "NEWTON_STEPS", 1)
    with pytest.raises(ModalError, match="net metal1_3000: crossing search did not settle in 1 steps"):
        modal.crossings(modes, 0.5)


def test_delays_and_slews_by_hand():
    system = single_section()
    tau = 1e3 * 100 * FF
    modes = modes_of(system, Source(resistance=0.0, duration=0.0))
    delay, slew = modal.delays_and_slews(modes)
    assert delay[1] == pytest.approx(math.log(2) * tau, rel=1e-9)
    assert slew[1] == pytest.approx(math.log(4) * tau, rel=1e-9)


# refused pencils

def test_source_without_resistance_on_a_capacitive_port_is_refused():
    _, system = metal1_wire()
    with pytest.raises(ModalError, match="source resistance 0.0 ohm is not positive"):
        modes_of(system, Source(resistance=0.0, duration=0.0))


@pytest.mark.parametrize("garble, message", [
    (lambda C: C.__setitem__((0, 0), 0.0), "diagonal entry that is not positive"),
    (lambda C: C.__setitem__((0, 0), np.nan), "C holds a value that is not finite"),
    (lambda C: C.__setitem__((0, 1), -1e-16), "C is not symmetric"),
])
def test_garbled_capacitance_is_refused(garble, message):
    _, system = metal1_wire()
    C = np.array(system.C)
    garble(C)
    with pytest.raises(ModalError, match=message):
        modal.folded_modes("garbled", system.G, C, system.B, system.D, Source(100.0, 0.0))


# SPICE form

def test_subcircuit_writes_modes_ports_and_direct_term():
    system = single_section(ohms=50.0, farads=3 * FF)
    model = prima.reduce(system)
    text = modal.subcircuit(model, "bare", ["y", "a"])
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".subckt bare y a" and lines[-1] == ".ends bare"
    assert sum(line.startswith("c_m") for line in lines) == model.order

    # the single mode is the net's DC mode, so it has no conductance
    assert not any(line.startswith("r_m") for line in lines)
    assert "r_p0 s0 t0 5.000000e+01" in lines
    assert not any(line.startswith("r_p1") for line in lines)


def test_subcircuit_with_wrong_pin_count_is_refused():
    model = prima.reduce(single_section())
    with pytest.raises(ModalError, match="3 pins for 2 ports"):
        modal.subcircuit(model, "bare", ["y", "a", "b"])


def playback_error(net, model, folder, text):
    """Tube error of a subcircuit text against the full net behind 100 ohm and a 5 ps ramp, % of swing."""
    deck = reduction.playback_deck(net, model, 200 * PS, f"{net.name}.txt", resistance=100.0, ramp=5 * PS)
    deck = deck.replace(modal.subcircuit(model, reduction.SUBCIRCUIT, ["q0", "q1"]), text)
    assert text in deck
    return reduction.playback(net, model, folder, deck=deck, stop=200 * PS)[0]


@pytest.mark.ngspice
def test_playback_sees_the_direct_term(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # the bare driver of tests/cases/bare_driver.spef with a sink of 100 fF, so that D shows for picoseconds
    net = read_spef(CASES / "bare_driver.spef").nets[0]
    net.add_capacitor("u2:A", 97 * FF)
    model = prima.reduce(mna.build(net))
    text = modal.subcircuit(model, reduction.SUBCIRCUIT, ["q0", "q1"])
    good = playback_error(net, model, tmp_path / "good", text)

    # without the 50 ohm of D the driver pin rises at once with the source, which the tube must show
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("r_p0"))
    broken = broken.replace("b_p0 t0 0", "b_p0 s0 0")
    bad = playback_error(net, model, tmp_path / "bad", broken)
    print(f"playback error {good:.2e} % of swing, {bad:.3f} % without D")
    assert good < 1e-2
    assert bad > 5


# numbers of the SPICE form

def diagonal_model(rates, weights, D=None, capacitance=100 * FF):
    """A model whose modes are exactly the given rates and port weights, with Cr the unit matrix."""
    weights = np.asarray(weights, dtype=float)
    ports = weights.shape[1]
    return SimpleNamespace(name="diagonal", Gr=np.diag(np.asarray(rates, dtype=float)), Cr=np.eye(len(rates)),
                           Br=weights / math.sqrt(capacitance), total_capacitance=capacitance,
                           D=np.zeros((ports, ports)) if D is None else np.asarray(D, dtype=float))


def written(rates, weights, **options):
    text = modal.subcircuit(diagonal_model(rates, weights, **options), "m", [f"p{port}" for port in
                                                                             range(len(weights[0]))])
    print(text)
    return text


@pytest.mark.parametrize("rate", [1e-18, -1e-18, 0.0])
def test_dc_rate_either_side_of_zero_is_an_open_mode(rate):
    text = written([rate, 1e10], [[1.0, 1.0], [0.5, -0.5]])
    assert text == written([0.0, 1e10], [[1.0, 1.0], [0.5, -0.5]])
    assert "r_m0" not in text and "r_m1 m1 0 1.000000e+03" in text


def test_rate_just_past_the_zero_share():
    kept = written([1.01e-9 * 1e10, 1e10], [[1.0, 1.0], [0.5, -0.5]])
    assert "r_m0 m0 0 9.900990e+11" in kept
    assert "r_m0" not in written([0.99e-9 * 1e10, 1e10], [[1.0, 1.0], [0.5, -0.5]])
    assert "r_m0" not in written([-0.99e-9 * 1e10, 1e10], [[1.0, 1.0], [0.5, -0.5]])
    with pytest.raises(ModalError, match="below zero"):
        written([-1.01e-9 * 1e10, 1e10], [[1.0, 1.0], [0.5, -0.5]])


def test_rates_against_hand_values():
    # 100 fF and 1e10 1/s give 1 kohm; 3e10 1/s gives 333.3333 ohm to seven digits
    text = written([1e10, 3e10], [[1.0, 1.0], [0.5, -0.5]])
    assert "c_m0 m0 0 1.000000e-13" in text
    assert "r_m0 m0 0 1.000000e+03" in text and "r_m1 m1 0 3.333333e+02" in text
    assert written([3e10, 1e10], [[0.5, -0.5], [1.0, 1.0]]) == text


def test_weight_just_past_the_last_decimal():
    text = written([1e10, 2e10], [[1.0, 0.6e-6], [1.0, 0.4e-6]])
    assert "b_m0 0 m0 i = +1.000000*i(v_p0) +0.000001*i(v_p1)" in text
    assert "b_m1 0 m1 i = +1.000000*i(v_p0)\n" in text
    assert "-0.000000" not in text and "+0.000000" not in text


def test_mode_sign_follows_its_first_written_weight():
    # a negated mode is the same mode, and a first weight that rounds to zero does not count
    plain = written([1e10, 2e10], [[0.3e-6, 0.5, -0.25], [0.7, -0.2, 0.1]])
    negated = written([1e10, 2e10], [[-0.3e-6, -0.5, 0.25], [-0.7, 0.2, -0.1]])
    assert plain == negated
    assert "b_m0 0 m0 i = +0.500000*i(v_p1) -0.250000*i(v_p2)" in plain


def test_round_off_in_the_rates_and_weights_writes_the_same_text():
    rates = np.array([1e-18, 2.345678912e9, 7.1e10, 4.4e11])
    weights = np.array([[1.0, 1.0, 1.0], [1.2345674, -0.3, 0.71], [0.02, 2.5, -1.1], [3.3, -2.2, 0.4]])
    text = written(rates, weights)
    noise = np.random.default_rng(1221)
    for _ in range(20):
        assert written(rates * (1 + 1e-12 * noise.standard_normal(4)) + [-2e-18, 0, 0, 0],
                       weights + 2e-12 * noise.standard_normal(weights.shape)) == text


def test_equal_rates_in_any_basis_and_order_write_the_same_text():
    # two modes of one rate, the first port coupled to neither, as on a star of equal branches
    weights = np.array([[1.0, 1.0, 1.0], [0.0, 1.2, -1.2], [0.0, 0.7, 0.7]])
    text = written([0.0, 5e10, 5e10], weights)
    angle = 0.3
    rotation = np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    turned = weights.copy()
    turned[1:] = rotation @ weights[1:]
    turned[1:, 0] = [3e-14, -2e-14]
    assert written([0.0, 5e10, 5e10 * (1 + 1e-13)], turned) == text
    assert written([0.0, 5e10, 5e10], turned[[0, 2, 1]]) == text

    # rates just inside the degenerate share are still one cluster
    near = written([0.0, 5e10, 5e10 * (1 + 0.9e-6)], turned)
    assert [line for line in near.splitlines() if line.startswith("b_")] == \
        [line for line in text.splitlines() if line.startswith("b_")]
    # both at their mean rate, 5e10 (1 + 0.45e-6) 1/s, which is 199.99991 ohm with 100 fF
    assert "r_m1 m1 0 1.999999e+02" in near and "r_m2 m2 0 1.999999e+02" in near

    # rates just past it are two modes of their own
    apart = written([0.0, 5e10, 5e10 * (1 + 2e-6)], weights)
    assert "b_m1 0 m1 i = +1.200000*i(v_p1) -1.200000*i(v_p2)" in apart


def test_mode_without_a_written_weight_is_left_out():
    text = written([0.0, 1e10, 2e10], [[1.0, 1.0], [0.2e-6, -0.1e-6], [0.5, -0.5]])
    assert "2 modes, 2 ports" in text
    assert "m2" not in text


def test_direct_term_is_written_to_seven_digits_without_round_off_entries():
    D = [[50.123456789, 1e-12], [1e-12, 0.0]]
    text = written([0.0], [[1.0, 1.0]], D=D)
    assert "r_p0 s0 t0 5.012346e+01" in text
    assert "i(v_p" not in text.split("b_p0")[1].split("\n")[0]
    coupled = written([0.0], [[1.0, 1.0]], D=[[50.0, 20.0], [20.0, 30.0]])
    assert "b_p0 t0 0 v = +1.000000*v(m0) +2.000000e+01*i(v_p1)" in coupled


@pytest.mark.parametrize("garble", ["rate", "weight", "direct"])
def test_values_that_are_not_finite_are_refused(garble):
    rates, weights, D = [0.0, 1e10], [[1.0, 1.0], [0.5, -0.5]], [[0.0, 0.0], [0.0, 0.0]]
    if garble == "rate":
        rates[1] = math.nan
    elif garble == "weight":
        weights[1][0] = math.inf
    else:
        D[0][1] = D[1][0] = math.nan
    with pytest.raises(ModalError, match="not finite"), np.errstate(invalid="ignore"):
        written(rates, weights, D=D)
