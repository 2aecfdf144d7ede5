"""Transient response of RC nets behind a Thevenin source."""

import math
import time

import numpy as np
import pytest

from unwound_rc.characterise.measure import crossing
from unwound_rc.mna import build
from unwound_rc.nets.net import Net
from unwound_rc.transient import Drive, Ramp, TransientError, local_error, simulate, swing

NS = 1e-9
PS = 1e-12
FF = 1e-15

# 50% time of 1 kohm into 1 pF: the Elmore delay R C times ln 2
ELMORE_50 = 1e3 * 1e-12 * math.log(2)

# Metal1-like line
METAL1_OHM_PER_UM = 0.84375
METAL1_FARAD_PER_UM = 6.8784e-17


def single_rc(name="rc", farads=1e-12):
    net = Net(name)
    net.add_capacitor("a", farads)
    net.add_port("Y", "a")
    return build(net)


def line(name, segments, segment_um, ohm_per_um=METAL1_OHM_PER_UM, farad_per_um=METAL1_FARAD_PER_UM):
    """Equal pi segments from driver Y at node 0 to sink A at the far end."""
    net = Net(name)
    half = farad_per_um * segment_um / 2
    for index in range(segments):
        net.add_resistor(f"n{index}", f"n{index + 1}", ohm_per_um * segment_um)
    for index in range(segments + 1):
        net.add_capacitor(f"n{index}", half if index in (0, segments) else 2 * half)
    net.add_port("Y", "n0")
    net.add_port("A", f"n{segments}")
    return build(net)


def step_drive(resistance=1e3):
    return Drive(0, resistance, Ramp(0.0, 1e-15, 0.0, 1.0))


def ramp_drive(start=0.0, duration=1 * NS, resistance=1e3, low=0.0, high=1.0):
    return Drive(0, resistance, Ramp(start, duration, low, high))


def near(value, relative):
    return pytest.approx(value, rel=relative, abs=0)


# waveform and worst picks

def test_ramp_saturates_at_both_ends():
    ramp = Ramp(1 * NS, 2 * NS, 0.2, 1.2)
    assert ramp(0.0) == 0.2
    assert ramp(2 * NS) == near(0.7, 1e-12)
    assert ramp(5 * NS) == 1.2
    assert ramp.breakpoints == (1 * NS, 3 * NS)


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (1.2, 0.0)])
def test_swing_of_rising_and_falling_ramps(low, high):
    assert swing(Ramp(0.0, 1 * NS, low, high), 2 * NS) == near(1.2, 1e-12)


class Pulse:
    """0 V, up to a peak at 1 ns, down to a floor at 2 ns, then level."""

    def __init__(self, peak, floor):
        self.peak = peak
        self.floor = floor
        self.breakpoints = (1 * NS, 2 * NS)

    def __call__(self, t):
        return float(np.interp(t, [0.0, 1 * NS, 2 * NS], [0.0, self.peak, self.floor]))


@pytest.mark.parametrize("peak, floor, expected", [(1.0, -0.5, 1.5), (-0.5, 1.0, 1.5), (0.3, 0.2, 0.3)])
def test_swing_takes_greatest_and_least_in_either_order(peak, floor, expected):
    assert swing(Pulse(peak, floor), 3 * NS) == near(expected, 1e-12)


@pytest.mark.parametrize("first, second", [([0.0, 0.0, 0.0], [1e-3, -3e-3, 2e-3]),
                                           ([0.0, 0.0, 0.0], [3e-3, 1e-3, -2e-3])])
def test_local_error_takes_the_largest_difference_in_either_order(first, second):
    first, second = np.array(first), np.array(second)
    assert local_error(first, second) == near(3e-3, 1e-12)
    assert local_error(second, first) == near(3e-3, 1e-12)


# one RC section by hand

@pytest.mark.parametrize("method, step, reltol", [
    ("be", 1 * PS, 1e-4),
    ("trap", 1 * PS, 1e-4),
    ("be", None, 1e-6),
    ("trap", None, 1e-4),
])
def test_fifty_percent_time_of_one_rc_is_rc_ln2(method, step, reltol):
    result = simulate(single_rc(), step_drive(), 3 * NS, method=method, step=step, reltol=reltol)
    found = crossing(result.time, result.ports[:, 0], 0.5, True)
    mode = "fixed 1 ps" if step else f"adaptive, reltol {reltol:g}"
    print(f"{method} {mode}: 50% at {found / PS:.4f} ps against {ELMORE_50 / PS:.4f} ps by hand, "
          f"{(found / ELMORE_50 - 1) * 100:+.4f} %, {result.accepted} steps, {result.rejected} rejected")
    assert ELMORE_50 / PS == pytest.approx(693.147, rel=0, abs=1e-3)
    assert found == near(ELMORE_50, 2e-3)
    assert result.method == method
    assert result.adaptive == (step is None)


# ramp of 1 ns into 1 kohm and 1 pF, tau = 1 ns: v = t - tau (1 - exp(-t/tau)) while it
# rises and 1 - (tau/T) exp(-t/tau) (exp(T/tau) - 1) after, worked at four times
RAMP_POINTS = [(0.5 * NS, 0.106531), (1 * NS, 0.367879), (2 * NS, 0.767456), (3 * NS, 0.914452)]


def closed_form(t, tau=1 * NS, duration=1 * NS):
    if t <= duration:
        return (t - tau * (1 - math.exp(-t / tau))) / duration
    return 1 - tau / duration * math.exp(-t / tau) * (math.exp(duration / tau) - 1)


def test_closed_form_matches_the_hand_values():
    for t, hand in RAMP_POINTS:
        assert closed_form(t) == pytest.approx(hand, rel=0, abs=1e-6)


@pytest.mark.parametrize("method", ["be", "trap"])
def test_ramp_response_on_a_fixed_step(method):
    result = simulate(single_rc(), ramp_drive(), 3 * NS, method=method, step=1 * PS)
    worst = 0.0
    for t, hand in RAMP_POINTS:
        index = int(round(t / PS))
        assert result.time[index] == near(t, 1e-12)
        value = result.ports[index, 0]
        print(f"{method} fixed 1 ps: v({t / NS:g} ns) = {value:.6f} V against {hand:.6f} V")
        worst = max(worst, abs(value - hand))
        assert value == pytest.approx(hand, rel=0, abs=0.5e-3)
    print(f"{method} fixed 1 ps: worst error {worst * 1e6:.2f} uV")


@pytest.mark.parametrize("method, reltol", [("be", 1e-6), ("trap", 1e-4)])
def test_ramp_response_on_an_adaptive_step(method, reltol):
    result = simulate(single_rc(), ramp_drive(), 3 * NS, method=method, reltol=reltol)

    # the step lands on the end of the ramp and on t_stop
    assert 1 * NS in result.time
    assert result.time[-1] == 3 * NS
    for t, hand in RAMP_POINTS:
        value = float(np.interp(t, result.time, result.ports[:, 0]))
        print(f"{method} adaptive: v({t / NS:g} ns) = {value:.6f} V against {hand:.6f} V")
        assert value == pytest.approx(hand, rel=0, abs=0.5e-3)
    error = max(abs(v - closed_form(t)) for t, v in zip(result.time, result.ports[:, 0]))
    print(f"{method} adaptive: {result.accepted} steps, worst error {error * 1e6:.2f} uV at the steps")
    assert error <= 0.5e-3


def test_driver_port_without_capacitance_steps_at_once():
    """Listed limitation (pending row plan:mna:port_without_capacitance): C is singular."""
    net = Net("bare_driver")
    net.add_resistor("Y", "A", 50.0)
    net.add_capacitor("A", 1e-12)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    expected = 1050 * 1e-12 * math.log(2)
    for method in ("be", "trap"):
        result = simulate(build(net), step_drive(), 4 * NS, method=method, reltol=1e-6)
        found = crossing(result.time, result.ports[:, 1], 0.5, True)
        print(f"{method}: Y at {result.ports[1, 0]:.6f} V after the first step, A at 50% "
              f"{found / PS:.3f} ps against {expected / PS:.3f} ps")

        # Y sits on the divider 50 / 1050 at once
        assert result.ports[1, 0] == pytest.approx(50 / 1050, rel=1e-3, abs=0)
        assert found == near(expected, 2e-3)


# adaptive ladder

def test_adaptive_steps_land_on_breakpoints_and_halve_their_span():
    drive = ramp_drive(start=0.1 * NS, duration=0.1 * NS, resistance=2e3, high=1.2)
    result = simulate(line("metal1_3000", 60, 50.0), drive, 5 * NS)
    assert 0.1 * NS in result.time
    assert 0.2 * NS in result.time

    # every step of the last span is that span over a power of two
    last = result.time[result.time >= 0.2 * NS]
    levels = np.log2((5 * NS - 0.2 * NS) / np.diff(last))
    print(f"levels of the last span: {sorted({int(level) for level in np.round(levels)})}")
    assert np.abs(levels - np.round(levels)).max() <= 1e-6


def test_metal1_line_step_count():
    system = line("metal1_3000", 60, 50.0)
    drive = ramp_drive(start=0.0, duration=0.1 * NS, resistance=2e3, high=1.2)
    fine = simulate(system, drive, 5 * NS, method="trap", step=0.5 * PS)
    reference = crossing(fine.time, fine.ports[:, 1], 0.6, True)
    for method in ("be", "trap"):
        result = simulate(system, drive, 5 * NS, method=method)
        found = crossing(result.time, result.ports[:, 1], 0.6, True)
        print(f"Metal1 3000 um, 60 pi segments, {method} adaptive: {result.accepted} steps, "
              f"{result.rejected} rejected, far end 50% at {found / PS:.3f} ps against "
              f"{reference / PS:.3f} ps on a 0.5 ps trapezoidal step")
        assert found == near(reference, 1e-2)
        assert result.accepted < 1000


def test_thousand_node_line_timing():
    system = line("line_1000", 999, 3.0)
    drive = ramp_drive(start=0.1 * NS, duration=0.1 * NS, resistance=2e3, high=1.2)
    for method in ("be", "trap"):
        begin = time.perf_counter()
        result = simulate(system, drive, 3 * NS, method=method)
        spent = time.perf_counter() - begin
        print(f"{system.size} nodes, {method} adaptive to 3 ns: {result.accepted} steps, "
              f"{result.rejected} rejected, {spent * 1e3:.1f} ms")
        assert result.ports[-1, 1] > 0.95 * 1.2


# limits

def test_max_steps_stops_a_fixed_step_one_short():
    # 1001 ps at 1 ps needs 1001 steps
    with pytest.raises(TransientError, match=r"net rc: max_steps 1000 .* at t = 1e-09 s"):
        simulate(single_rc(), step_drive(), 1001 * PS, step=1 * PS, max_steps=1000)
    result = simulate(single_rc(), step_drive(), 1001 * PS, step=1 * PS, max_steps=1001)
    print(f"fixed 1 ps to 1001 ps: {result.accepted} steps")
    assert result.accepted == 1001
    assert result.time[-1] == 1001 * PS


def test_max_steps_stops_an_adaptive_step_one_short():
    full = simulate(single_rc(), ramp_drive(), 3 * NS)
    print(f"adaptive run takes {full.accepted} steps")
    assert simulate(single_rc(), ramp_drive(), 3 * NS, max_steps=full.accepted).accepted == full.accepted
    with pytest.raises(TransientError, match=f"net rc: max_steps {full.accepted - 1} .* at t = "):
        simulate(single_rc(), ramp_drive(), 3 * NS, max_steps=full.accepted - 1)


def test_fixed_step_ends_with_a_short_step_on_t_stop():
    result = simulate(single_rc(), step_drive(), 2.5 * PS, step=1 * PS)
    assert result.accepted == 3
    assert result.time == pytest.approx([0.0, 1 * PS, 2 * PS, 2.5 * PS], rel=1e-12, abs=0)


def test_max_rejects_stops_one_short_of_the_longest_run():
    system = line("metal1_3000", 60, 50.0)
    drive = ramp_drive(start=0.1 * NS, duration=0.1 * NS, resistance=2e3, high=1.2)
    full = simulate(system, drive, 5 * NS)
    longest = full.most_rejected_in_a_row
    print(f"longest run of rejections {longest}, {full.rejected} rejected in all")
    assert longest == 4
    assert simulate(system, drive, 5 * NS, max_rejects=longest + 1).accepted == full.accepted
    with pytest.raises(TransientError, match=r"net metal1_3000: max_rejects 4 steps rejected in a row "
                                             r"at t = 1e-10 s"):
        simulate(system, drive, 5 * NS, max_rejects=longest)


def test_impossible_reltol_stops_at_max_rejects():
    # the source sits at 0 V until 0.5 ns, so the steps before it are exact
    drive = ramp_drive(start=0.5 * NS)
    with pytest.raises(TransientError, match=r"net rc: max_rejects 5 steps rejected in a row "
                                             r"at t = 5e-10 s") as caught:
        simulate(single_rc(), drive, 3 * NS, reltol=1e-30, max_rejects=5, min_step=1e-40)
    print(caught.value)


def test_impossible_reltol_stops_at_min_step():
    drive = ramp_drive(start=0.5 * NS)
    with pytest.raises(TransientError, match=r"net rc: step .* s is below min_step 1e-16 s "
                                             r"at t = 5e-10 s") as caught:
        simulate(single_rc(), drive, 3 * NS, reltol=1e-30)
    print(caught.value)


def test_min_step_stops_just_above_the_least_step():
    system = line("metal1_3000", 60, 50.0)
    drive = ramp_drive(start=0.1 * NS, duration=0.1 * NS, resistance=2e3, high=1.2)
    least = np.diff(simulate(system, drive, 5 * NS).time).min()
    print(f"least adaptive step {least / PS:.6f} ps")
    assert simulate(system, drive, 5 * NS, min_step=least * (1 - 1e-6)).accepted > 0
    with pytest.raises(TransientError, match="net metal1_3000: step .* is below min_step"):
        simulate(system, drive, 5 * NS, min_step=least * (1 + 1e-6))


def test_min_step_stops_a_fixed_step_just_below_it():
    result = simulate(single_rc(), step_drive(), 1e-14, step=1e-16)
    assert result.accepted == 100
    with pytest.raises(TransientError, match=r"net rc: step 9.9e-17 s is below min_step 1e-16 s at t = 0 s"):
        simulate(single_rc(), step_drive(), 1e-14, step=0.99e-16)


# refused input

def test_unknown_method_is_refused():
    with pytest.raises(TransientError, match="net rc: method 'gear' is not one of be, trap"):
        simulate(single_rc(), step_drive(), 1 * NS, method="gear")


@pytest.mark.parametrize("resistance", [0.0, -1e3, float("nan"), None])
def test_non_positive_drive_resistance_is_refused(resistance):
    with pytest.raises(TransientError, match="net rc: drive resistance .* is not positive"):
        simulate(single_rc(), step_drive(resistance), 1 * NS)


def broken_source(t):
    return float("nan")


broken_source.breakpoints = ()


@pytest.mark.parametrize("change, message", [
    (dict(t_stop=0.0), "t_stop 0.0 is not positive"),
    (dict(t_stop=float("inf")), "t_stop inf is not positive"),
    (dict(step=-1 * PS), "step -1e-12 s is not positive"),
    (dict(reltol=0.0), "reltol 0.0 is not positive"),
    (dict(max_steps=0), "max_steps 0 is not a count"),
    (dict(max_rejects=2.5), "max_rejects 2.5 is not a count"),
    (dict(initial_step=0.0), "initial_step 0.0 s is not positive"),
    (dict(drive=Drive(1, 1e3, Ramp(0.0, 1e-15, 0.0, 1.0))), "drive port 1 is not one of its 1 ports"),
    (dict(drive=Drive(0, 1e3, Ramp(0.0, 0.0, 0.0, 1.0))), "ramp duration 0.0 s is not positive"),
    (dict(drive=Drive(0, 1e3, Ramp(0.0, 1e-15, None, 1.0))), "has a value that is not finite"),
    (dict(drive=Drive(0, 1e3, lambda t: 1.0)), "is not a callable with breakpoints"),
    (dict(drive=Drive(0, 1e3, Ramp(0.0, 1e-15, 1.0, 1.0))), "the source does not swing"),
    (dict(drive=Drive(0, 1e3, broken_source)), "source gives nan V at t = 0 s"),
])
def test_garbled_input_is_refused(change, message):
    arguments = dict(mna=single_rc(), drive=step_drive(), t_stop=1 * NS)
    arguments.update(change)
    with pytest.raises(TransientError, match=f"^net rc: .*{message}"):
        simulate(**arguments)


# direct term of a bare driver port

def test_bare_driver_sees_drive_plus_d():
    # Y without capacitance, 50 ohm to A with 3 fF, behind 1 kohm: A charges through 1050 ohm
    net = Net("bare_driver")
    net.add_resistor("Y", "A", 50.0)
    net.add_capacitor("A", 3 * FF)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    system = build(net)
    drive = ramp_drive(duration=1 * PS)
    result = simulate(system, drive, 20 * PS, method="trap", step=0.01 * PS)

    # by hand after a ramp of T: x_A = 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau), y_Y = x_A + 50 (1 - x_A) / 1050
    tau = 1050 * 3 * FF
    late = result.time >= 5 * PS
    sink = result.ports[late, 1]
    driver = result.ports[late, 0]
    hand = 1 - (tau / PS) * math.expm1(PS / tau) * np.exp(-result.time[late] / tau)
    print(f"tau {tau / PS:.3f} ps, largest sink miss {np.abs(sink - hand).max():.2e} V")
    assert np.abs(sink - hand).max() < 1e-4
    assert np.abs(driver - (sink + 50 * (1 - sink) / 1050)).max() < 1e-12

    # the driver pin jumps by the divider 50 / 1050 of the source at the end of the ramp
    at_ramp_end = np.searchsorted(result.time, 1 * PS)
    assert result.ports[at_ramp_end, 0] == pytest.approx(50 / 1050 + result.ports[at_ramp_end, 1] * 1000 / 1050,
                                                         rel=1e-9)
