"""Current-source stage driver."""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from unwound_rc import driver, kit, stage
from unwound_rc.characterise.measure import Thresholds
from unwound_rc.liberty import LibertyError, Table
from unwound_rc.liberty.reader import Cell, CurrentFamily, CurrentVector, Library, Pin, TimingArc
from unwound_rc.nets import Net

from test_driver import header

CASE = Path(__file__).parent / "cases" / "ccs_small.lib"
PS = 1e-12
FF = 1e-15
UA = 1e-6
VDD = 1.2
SLEWS = (30 * PS, 120 * PS, 300 * PS)
LOADS = (4 * FF, 16 * FF, 40 * FF)
# every synthetic vector rises from zero to its first current over an onset centred on its start. The
# onset is longer than the integration's first step, so that the step lies inside it, and carries the
# lightest family load less than 1% of the swing, so that every progress table begins after it.
ONSET = 0.25 * PS
EXPONENTIAL_ONSET = 0.05 * PS
# the integration holds each step to this share of the driver current while the onset passes, and
# a step that is linear in time across the onset's corner misplaces its charge by an eighth of the step
ONSET_ALLOWANCE = stage.CURRENT_STEP * ONSET / 8

# start after the reference, and current or resistance, of each output edge at each CCS slew
CONSTANT = {True: ((8 * PS, 120 * UA), (30 * PS, 90 * UA), (75 * PS, 60 * UA)),
            False: ((12 * PS, 200 * UA), (40 * PS, 150 * UA), (95 * PS, 100 * UA))}
EXPONENTIAL = {True: ((8 * PS, 2.0e3), (30 * PS, 2.5e3), (75 * PS, 3.2e3)),
               False: ((20 * PS, 1.2e3), (55 * PS, 1.5e3), (120 * PS, 2.0e3))}
# a constant current that grows with the family load
BY_LOAD = {4 * FF: 60 * UA, 16 * FF: 120 * UA, 40 * FF: 190 * UA}
# receiver parts C1, C2 and C3 of the sink pin for each edge
RECEIVER_PARTS = {True: (1 * FF, 3 * FF, 7 * FF), False: (2 * FF, 6 * FF, 4 * FF)}
PLAIN_PIN = 5 * FF

OFF_GRID = [(9 * FF, 50 * PS), (31 * FF, 250 * PS), (9 * FF, 250 * PS), (31 * FF, 50 * PS)]


# synthetic vectors: times after the reference and currents into the load, in SI units

def constant(start, current):
    """A constant current from start until the load has its whole swing."""
    def vector(load):
        assert current * ONSET / 2 < 0.01 * load * VDD
        span = load * VDD / current - ONSET
        times = start - ONSET / 2 + np.array([0.0, ONSET, ONSET + span, 2 * ONSET + span])
        return times, current * np.array([0.0, 1.0, 1.0, 0.0])
    return vector


def exponential(start, resistance):
    """The current (V - v) / R from start, sampled at a hundredth of the time constant."""
    def vector(load):
        tau = resistance * load
        assert EXPONENTIAL_ONSET / (2 * tau) < 0.01
        after = np.linspace(0.0, 14 * tau, 1401)
        times = np.concatenate(([start - EXPONENTIAL_ONSET / 2], start + EXPONENTIAL_ONSET / 2 + after))
        # the onset has already carried the load EXPONENTIAL_ONSET / (2 tau) of the swing
        currents = VDD / resistance * (1 - EXPONENTIAL_ONSET / (2 * tau)) * np.exp(-after / tau)
        return times, np.concatenate(([0.0], currents))
    return vector


def by_load(start):
    return lambda load: constant(start, BY_LOAD[load])(load)


def exponential_crossing(start, tau, level):
    return start + EXPONENTIAL_ONSET / 2 + tau * math.log((1 - EXPONENTIAL_ONSET / (2 * tau)) / (1 - level))


# a synthetic library in ns, pF and uA

def ccs_group(vectors, rising):
    found = []
    sign = 1.0 if rising else -1.0
    for slew, vector in zip(SLEWS, vectors):
        reference = slew / 2
        for load in LOADS:
            times, currents = vector(load)
            found.append(CurrentVector(slew / 1e-9, load / 1e-12, reference / 1e-9, (reference + times) / 1e-9,
                                       sign * currents / UA))
    return CurrentFamily(np.array(SLEWS) / 1e-9, np.array(LOADS) / 1e-12, found)


def receiver_tables():
    tables = {}
    for rising, parts in RECEIVER_PARTS.items():
        for number, part in enumerate(parts, 1):
            name = f"receiver_capacitance{number}_{'rise' if rising else 'fall'}"
            tables[name] = Table(["input_net_transition"], [[0.01, 0.1, 1.0]], [part / 1e-12] * 3)
    return tables


def synthetic_arc(rise_vectors, fall_vectors):
    """An inverter arc whose CCS groups hold the given vectors for each slew, with two receiver cells."""
    lib_header = dataclasses.replace(header(), current_unit=UA)
    variables = ["input_net_transition", "total_output_net_capacitance"]
    grid = [[0.01, 1.0], [0.001, 0.1]]
    tables = {name: Table(variables, grid, [[0.05, 0.5], [0.1, 0.6]])
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    currents = {}
    if rise_vectors:
        currents["output_current_rise"] = ccs_group(rise_vectors, True)
    if fall_vectors:
        currents["output_current_fall"] = ccs_group(fall_vectors, False)
    timing = TimingArc("Y", "A", "combinational", "negative_unate", None, tables, currents=currents)
    pins = {"Y": Pin("Y", "output", "!A", None, None, None, 0.3, None, False),
            "A": Pin("A", "input", None, 0.002, 0.002, 0.002, None, None, False)}
    plain = PLAIN_PIN / 1e-12
    cells = {"drv": Cell("drv", 1.0, pins, [timing]),
             "rx": Cell("rx", 1.0, {"A": Pin("A", "input", None, plain, plain, plain, None, None, False)}, []),
             "rx3": Cell("rx3", 1.0, {"A": Pin("A", "input", None, 0.004, 0.004, 0.004, None, None, False,
                                               receivers=receiver_tables())}, [])}
    library = Library("synthetic_ccs", Path("synthetic_ccs.lib"), lib_header, {}, cells, {}, {})
    liberty = driver.LibertyInUse(library.path, "own", library, Thresholds.from_header(lib_header))
    return driver.Arc(liberty, cells["drv"], timing)


@functools.cache
def arc_of(kind):
    if kind == "constant":
        return synthetic_arc([constant(*point) for point in CONSTANT[True]],
                             [constant(*point) for point in CONSTANT[False]])
    if kind == "exponential":
        return synthetic_arc([exponential(*point) for point in EXPONENTIAL[True]],
                             [exponential(*point) for point in EXPONENTIAL[False]])
    if kind == "by_load":
        return synthetic_arc([by_load(start) for start, _ in CONSTANT[True]], [])
    raise ValueError(kind)


def lumped(farads, sinks=()):
    net = Net("lumped")
    net.add_capacitor("n", farads)
    net.add_port("Y", "n")
    for sink in sinks:
        net.add_port(sink, "n")
    return net


def by_slew(values, slew):
    """A per-slew value at an input slew, linear in slew as the stage blends its two integrations."""
    return float(np.interp(slew, SLEWS, values))


def swapped(values, slew):
    """The same blend with the weights of the two bracketing slews exchanged."""
    upper = int(np.searchsorted(SLEWS, slew))
    share = (slew - SLEWS[upper - 1]) / (SLEWS[upper] - SLEWS[upper - 1])
    return values[upper] + share * (values[upper - 1] - values[upper])


def check_distinct(expected, wrong, allowed):
    """Show that a doubled load, the other edge's family and swapped slews each miss by far more than allowed."""
    for name, value in wrong.items():
        assert abs(value - expected) > 10 * allowed, name


# closed-form families

@pytest.mark.parametrize("load, slew", OFF_GRID)
@pytest.mark.parametrize("input_rising", [True, False])
def test_constant_current_gives_a_straight_ramp(input_rising, load, slew):
    """A constant current I reaches each level at t0 + level C V / I, at loads and slews off the grid."""
    def delays(points, farads):
        return [start + 0.5 * farads * VDD / current for start, current in points]

    output_rising = not input_rising
    result = stage.time_stage(arc_of("constant"), lumped(load), [], input_rising, slew)
    points = CONSTANT[output_rising]
    delay = by_slew(delays(points, load), slew)
    pin_slew = by_slew([0.6 * load * VDD / current for _, current in points], slew)
    print(f"{load / FF:g} fF at {slew / PS:g} ps: delay {result.cell_delay / PS:.6f} against {delay / PS:.6f} ps, "
          f"slew {result.pin_slew / PS:.6f} against {pin_slew / PS:.6f} ps")
    check_distinct(delay, {"doubled": by_slew(delays(points, 2 * load), slew),
                           "edge": by_slew(delays(CONSTANT[not output_rising], load), slew),
                           "slews": swapped(delays(points, load), slew)}, ONSET_ALLOWANCE)
    assert result.driver_kind == "current"
    assert result.output_rising is output_rising
    assert result.cell_delay == approx(delay, abs=ONSET_ALLOWANCE)
    assert result.pin_slew == approx(pin_slew, abs=ONSET_ALLOWANCE)
    assert result.ceff == approx(load, rel=1e-6)


def blend_error(load, tau):
    """Time by which the onset blend of two family loads can misplace a lumped exponential.

    Below 1% of the swing the net takes the equal-time blend of the two
    family loads that bracket it. Their currents fall as exp(-x / tau_k)
    against the net's exp(-x / tau), so after a time x the blend is off by
    x m / tau of the current, with m = |C sum(share_k / C_k) - 1|, and by
    m EXPONENTIAL_ONSET / (2 tau) for the charge of the onset. The net
    spends 0.01 tau below 1%, over which the two terms add up to the time
    below.
    """
    upper = int(np.clip(np.searchsorted(LOADS, load), 1, len(LOADS) - 1))
    share = (load - LOADS[upper - 1]) / (LOADS[upper] - LOADS[upper - 1])
    mismatch = abs(load * ((1 - share) / LOADS[upper - 1] + share / LOADS[upper]) - 1)
    return mismatch * (0.5 * 0.01 ** 2 * tau + 0.01 * EXPONENTIAL_ONSET / 2)


def crossing_error(level):
    """Time constants by which the crossing of an exponential at a level can be misplaced.

    Crossings are linear inside a step, which moves the pin by at most
    PROGRESS_STEP of the swing. Where 1 - v = A exp(-t / tau) with A at least
    1 - level, such a step lasts at most u = -ln(1 - PROGRESS_STEP / (1 - level))
    time constants, its chord misses the curve by up to u² A / 8 of the swing,
    and it rises at A (1 - exp(-u)) / u, which puts the crossing up to
    u³ / (8 (1 - exp(-u))) time constants late.
    """
    most = -math.log(1 - stage.PROGRESS_STEP / (1 - level))
    return most ** 3 / (8 * -math.expm1(-most))


def integration_error(level):
    """Time constants by which the integration can bring an exponential early to a level.

    On a lumped load each step is the trapezoidal rule, whose decay over a
    step of u time constants exceeds exp(-u) by u³ / 12, or u² / 12 a time
    constant. A step is at most u = -ln(1 - PROGRESS_STEP / (1 - p)), below
    PROGRESS_STEP / (1 - p - PROGRESS_STEP), and dt = tau dp / (1 - p), so up to
    a level the edge gains at most the integral below.
    """
    step = stage.PROGRESS_STEP
    return step ** 2 / 24 * (1 / (1 - level - step) ** 2 - 1 / (1 - step) ** 2)


# vectors sampled at a hundredth of the time constant overstate the current between samples by up to
# this share, which stretches the time to a level by as much
SAMPLING_SHARE = 0.01 ** 2 / 8


@pytest.mark.parametrize("load, slew", OFF_GRID)
@pytest.mark.parametrize("input_rising", [True, False])
def test_current_of_the_remaining_swing_gives_an_exponential(input_rising, load, slew):
    """A current (V - v) / R reaches each level at t0 - R C ln(1 - level), at loads and slews off the grid."""
    def crossings(points, farads, level):
        return [exponential_crossing(start, resistance * farads, level) for start, resistance in points]

    output_rising = not input_rising
    result = stage.time_stage(arc_of("exponential"), lumped(load), [], input_rising, slew)
    points = EXPONENTIAL[output_rising]
    delay = by_slew(crossings(points, load, 0.5), slew)
    pin_slew = by_slew(np.subtract(crossings(points, load, 0.8), crossings(points, load, 0.2)), slew)

    # allowances at the slower of the two bracketing slews
    upper = int(np.searchsorted(SLEWS, slew))
    tau = max(resistance * load for _, resistance in points[upper - 1:upper + 1])
    delay_allowed = (crossing_error(0.5) + integration_error(0.5) + SAMPLING_SHARE * math.log(2)) * tau \
        + blend_error(load, tau)
    slew_allowed = (crossing_error(0.2) + crossing_error(0.8) + integration_error(0.8)
                    + SAMPLING_SHARE * math.log(4)) * tau
    print(f"{load / FF:g} fF at {slew / PS:g} ps: delay {result.cell_delay / PS:.5f} against {delay / PS:.5f} ps "
          f"(allowed {delay_allowed / PS:.4f}), slew {result.pin_slew / PS:.5f} against {pin_slew / PS:.5f} ps "
          f"(allowed {slew_allowed / PS:.4f})")
    check_distinct(delay, {"doubled": by_slew(crossings(points, 2 * load, 0.5), slew),
                           "edge": by_slew(crossings(EXPONENTIAL[not output_rising], load, 0.5), slew),
                           "slews": swapped(crossings(points, load, 0.5), slew)}, delay_allowed)
    assert result.cell_delay == approx(delay, abs=delay_allowed)
    assert result.pin_slew == approx(pin_slew, abs=slew_allowed)


@pytest.mark.parametrize("load", [9 * FF, 31 * FF])
def test_current_between_family_loads_is_interpolated_in_time_at_equal_progress(load):
    """A constant current that grows with load gives the ramp that stays at one share of the time between two loads.

    Loads Ca and Cb of currents Ia and Ib take ta = Ca V / Ia and tb = Cb V / Ib
    for the swing. A lumped C that stays at share x of the time between them
    draws Ia + x (Ib - Ia) and takes ta + x (tb - ta), so C V is their
    product, a quadratic in x. Below 1% the blend of the two at equal time
    gives Is = Ia + s (Ib - Ia), with s the share of C between the loads; the
    time that this puts the 1% crossing off the ramp only shrinks after it
    because a later net draws more current.
    """
    arc = arc_of("by_load")
    upper = int(np.searchsorted(LOADS, load))
    low, high = LOADS[upper - 1], LOADS[upper]
    current_low, current_high = BY_LOAD[low], BY_LOAD[high]
    time_low, time_high = low * VDD / current_low, high * VDD / current_high
    rise_current, rise_time = current_high - current_low, time_high - time_low
    quadratic = (rise_current * rise_time, current_low * rise_time + time_low * rise_current,
                 current_low * time_low - load * VDD)
    share = (-quadratic[1] + math.sqrt(quadratic[1] ** 2 - 4 * quadratic[0] * quadratic[2])) / (2 * quadratic[0])
    swing_time = time_low + share * rise_time
    start = CONSTANT[True][1][0]

    # the 1% crossing under the blend, against the ramp
    onset_current = current_low + (load - low) / (high - low) * rise_current
    allowed = 0.01 * abs(load * VDD / onset_current - swing_time) + ONSET_ALLOWANCE
    result = stage.time_stage(arc, lumped(load), [], False, SLEWS[1])
    print(f"{load / FF:g} fF: share {share:.4f}, delay {result.cell_delay / PS:.4f} against "
          f"{(start + 0.5 * swing_time) / PS:.4f} ps, slew {result.pin_slew / PS:.4f} against "
          f"{0.6 * swing_time / PS:.4f} ps, allowed {allowed / PS:.4f} ps")
    assert 0 < share < 1
    assert result.cell_delay == approx(start + 0.5 * swing_time, abs=allowed)
    assert result.pin_slew == approx(0.6 * swing_time, abs=allowed)

    # a blend in load, at the onset's current, would be far outside
    assert abs(0.5 * load * VDD / onset_current - 0.5 * swing_time) > 10 * allowed


def test_first_step_resolves_a_sharp_onset():
    """An onset much shorter than the first step is followed within the step rule's allowance."""
    sharp = 0.02 * PS
    start, current = 75 * PS, 60 * UA

    def vector(load):
        span = load * VDD / current - sharp
        times = start - sharp / 2 + np.array([0.0, sharp, sharp + span, 2 * sharp + span])
        return times, current * np.array([0.0, 1.0, 1.0, 0.0])

    arc = synthetic_arc([vector] * len(SLEWS), [])
    crossings, _, _ = stage.Integration(stage.bare_model(lumped(31 * FF)), driver.current_family(arc, True).families[2],
                                        [], [0.5], 0.5).run()
    expected = start + 0.5 * 31 * FF * VDD / current
    print(f"50% at {crossings[0.5][0] / PS:.5f} against {expected / PS:.5f} ps")
    assert crossings[0.5][0] == approx(expected, abs=stage.CURRENT_STEP * sharp / 8)


# the current at a time and a level

def test_bracketed_takes_the_pair_nearest_the_position_and_holds_the_nearest_point_outside():
    """On an axis that turns back, each bracketing pair answers next to its own position."""
    axis = [1.0, 5.0, 3.0]
    values = [10.0, 20.0, 5.0]

    # rising axis and values, then falling axis and values
    assert driver.bracketed(axis, values, 4.0, 0.2) == approx((17.5, 0.75))
    assert driver.bracketed(axis, values, 4.0, 1.9) == approx((12.5, 1.5))

    # below and above every pair
    assert driver.bracketed(axis, values, 0.0, 1.5) == (10.0, 0.0)
    assert driver.bracketed(axis, values, 7.0, 0.0) == (20.0, 1.0)


def test_slew_family_current_interpolates_in_time_holds_the_ends_and_tails_off():
    """Between loads the current is linear in time at the level, held outside, and falls to zero past 99.5%."""
    family = driver.current_family(arc_of("by_load"), True).families[1]
    start = CONSTANT[True][1][0]
    times = [start + 0.5 * load * VDD / BY_LOAD[load] for load in LOADS]
    currents = [BY_LOAD[load] for load in LOADS]
    early = family.early(9 * FF)

    # between the first two loads, then the last two
    found, place = family.current(0.5 * (times[0] + times[1]), 0.5, 0.0, early)
    assert (found, place) == approx((0.5 * (currents[0] + currents[1]), 0.5), rel=1e-9)
    found, place = family.current(times[1] + 0.25 * (times[2] - times[1]), 0.5, 1.0, early)
    assert (found, place) == approx((currents[1] + 0.25 * (currents[2] - currents[1]), 1.25), rel=1e-9)

    # before and after every load
    assert family.current(times[0] - 5 * PS, 0.5, 0.5, early) == approx((currents[0], 0.0))
    assert family.current(times[2] + 5 * PS, 0.5, 0.5, early) == approx((currents[2], 2.0))

    # halfway from the last level to the far rail, and below the first level
    last = [start + 0.995 * load * VDD / BY_LOAD[load] for load in LOADS]
    found, _ = family.current(0.5 * (last[0] + last[1]), 0.9975, 0.5, early)
    assert found == approx(0.5 * 0.5 * (currents[0] + currents[1]), rel=1e-9)
    assert family.current(start + 1 * PS, 0.005, 0.5, early)[0] == approx(early.at(start + 1 * PS))


def test_onset_blends_the_two_loads_that_bracket_the_net_at_equal_time():
    """Below 1% the current is the equal-time blend of the bracketing loads, held at the end pair outside."""
    family = driver.current_family(arc_of("by_load"), True).families[1]
    start = CONSTANT[True][1][0]
    inside = family.early(9 * FF)
    assert inside.place == approx(5 / 12)
    assert inside.at(start + 1 * PS) == approx(60 * UA + 5 / 12 * 60 * UA, rel=1e-9)
    assert inside.at(start - 1 * PS) == 0.0
    assert family.early(2 * FF).at(start + 1 * PS) == approx(60 * UA, rel=1e-9)
    beyond = family.early(60 * FF)
    assert beyond.place == approx(2.0)
    assert beyond.at(start + 1 * PS) == approx(190 * UA, rel=1e-9)


def test_onset_load_counts_the_first_receiver_part_once():
    """The onset blend is taken at the bare net's capacitance plus each receiver's C1."""
    family = driver.current_family(arc_of("by_load"), True).families[1]
    model = stage.bare_model(lumped(6 * FF, sinks=("r1",)))
    parts = stage.ReceiverParts("r1", (3 * FF, 5 * FF, 7 * FF), (50 * PS,) * 3, True)
    integration = stage.Integration(model, family, [parts], [0.5], 0.5)
    # 6 fF and C1 of 3 fF lie 5/12 of the way from 4 to 16 fF
    assert integration.early.place == approx(5 / 12)


# receivers

def receiver_ramp(rising, wire, levels):
    """Times of a constant current into the wire and the sink's switched parts, by hand, at slew index 1."""
    start, current = CONSTANT[rising][1]
    first, second, third = (wire + part for part in RECEIVER_PARTS[rising])
    times = []
    for level in levels:
        charge = VDD * (min(level, 0.5) * first + min(max(level - 0.5, 0.0), 0.3) * second
                        + max(level - 0.8, 0.0) * third)
        times.append(start + charge / current)
    return times


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_parts_switch_at_half_and_four_fifths_of_the_sink_edge(rising):
    """C1, C2 and C3 of the sink's own edge load it in turn, so the ramp bends at 50% and 80%."""
    arc = arc_of("constant")
    receiver = stage.Receiver("r1", "rx3", "A")
    parts = stage.receiver_parts(arc.liberty, receiver, rising, (50 * PS,) * 3)
    assert parts.parts == approx(RECEIVER_PARTS[rising], rel=1e-9)
    family = driver.current_family(arc, rising).families[1]
    levels = [0.3, 0.5, 0.7, 0.8, 0.9]
    crossings, _, _ = stage.Integration(stage.bare_model(lumped(10 * FF, sinks=("r1",))), family, [parts], levels,
                                        0.5).run()
    expected = receiver_ramp(rising, 10 * FF, levels)
    for level, time in zip(levels, expected):
        print(f"{level:.0%}: pin {crossings[level][0] / PS:.5f}, sink {crossings[level][1] / PS:.5f}, "
              f"by hand {time / PS:.5f} ps")
        assert crossings[level] == approx([time, time], abs=ONSET_ALLOWANCE)


@pytest.mark.parametrize("rising", [True, False])
def test_stage_times_a_receiver_with_its_switched_parts(rising):
    """The stage looks up the sink edge's parts and gives the bent ramp's delay and slew at the sink."""
    slew = 50 * PS
    result = stage.time_stage(arc_of("constant"), lumped(10 * FF, sinks=("r1",)), [stage.Receiver("r1", "rx3", "A")],
                              not rising, slew)
    assert result.receivers[0].parts == approx(RECEIVER_PARTS[rising], rel=1e-9)
    first, second, _ = (10 * FF + part for part in RECEIVER_PARTS[rising])
    points = CONSTANT[rising]
    delay = by_slew([start + 0.5 * first * VDD / current for start, current in points], slew)
    sink_slew = by_slew([0.3 * (first + second) * VDD / current for _, current in points], slew)
    sink = result.sink("r1")
    print(f"sink delay {sink.delay / PS:.5f} against {delay / PS:.5f} ps, slew {sink.slew / PS:.5f} against "
          f"{sink_slew / PS:.5f} ps")
    assert sink.delay == approx(delay, abs=ONSET_ALLOWANCE)
    assert sink.slew == approx(sink_slew, abs=ONSET_ALLOWANCE)
    assert sink.wire_delay == approx(0.0, abs=ONSET_ALLOWANCE)


@pytest.mark.parametrize("input_rising", [True, False])
def test_lumped_net_holds_the_receiver_charge_once(input_rising):
    """The charge to the pin's 50% and the time under a constant current count the receiver pin once."""
    slew = 50 * PS
    result = stage.time_stage(arc_of("constant"), lumped(10 * FF, sinks=("r1",)), [stage.Receiver("r1", "rx", "A")],
                              input_rising, slew)
    whole = 10 * FF + PLAIN_PIN
    points = CONSTANT[not input_rising]
    delay = by_slew([start + 0.5 * whole * VDD / current for start, current in points], slew)
    print(f"Ceff {result.ceff / FF:.6f} fF, delay {result.cell_delay / PS:.5f} against {delay / PS:.5f} ps")
    assert result.total_capacitance == approx(whole, rel=1e-9)
    assert result.ceff == approx(whole, rel=1e-6)
    assert result.cell_delay == approx(delay, abs=ONSET_ALLOWANCE)
    assert "receiver r1 has no receiver tables; its pin capacitance stands for all three parts" in result.notes


def far_net(resistance):
    net = Net("far")
    net.add_capacitor("a", 10 * FF)
    net.add_port("Y", "a")
    net.add_resistor("a", "b", resistance)
    net.add_capacitor("b", 1 * FF)
    net.add_port("r_far", "b")
    return net


def test_sink_that_does_not_reach_its_upper_level_is_named_and_gets_no_slew(monkeypatch):
    """A sink behind 1 Gohm needs steps past the pin's own, so a short step budget stops the stage at it."""
    arc = arc_of("constant")
    receiver = stage.Receiver("r_far", "rx", "A")
    family = driver.current_family(arc, True).families[0]
    parts = [stage.receiver_parts(arc.liberty, receiver, True, (50 * PS,) * 3)]
    levels = [0.2, 0.5, 0.8]
    far = stage.bare_model(far_net(1e9))
    _, _, pin_steps = stage.Integration(stage.bare_model(lumped(10 * FF)), family, [], levels, 0.5).run()
    crossings, _, far_steps = stage.Integration(far, family, parts, levels, 0.5, name="far").run()

    # 1 Gohm into 6 fF gives ln 4 x 6 us between 20% and 80%, checked loosely because it only shows
    # that the full step budget times the same net
    sink_slew = crossings[0.8][1] - crossings[0.2][1]
    print(f"pin alone {pin_steps} steps, with the far sink {far_steps}; sink slew {sink_slew * 1e6:.6f} against "
          f"{math.log(4) * 6:.6f} us")
    assert sink_slew == approx(math.log(4) * 6e-6, rel=1e-2)

    # a budget between the two
    budget = (pin_steps + far_steps) // 2
    monkeypatch.setattr(stage, "MOST_STEPS", budget)
    with pytest.raises(stage.StageError) as caught:
        stage.Integration(far, family, parts, levels, 0.5, name="far").run()
    print(caught.value)
    assert str(caught.value) == (f"net far: r_far did not reach 80% of the swing within {budget} steps, "
                                 f"so no slew is reported")
    with pytest.raises(stage.StageError, match="net far: r_far did not reach 80% of the swing"):
        stage.time_stage(arc, far_net(1e9), [receiver], False, 50 * PS)


# refusals

def without_vectors(keep):
    vector = re.compile(r' {10}vector \(ccs_template\) \{\n(?: {12}[^\n]*\n){5} {10}\}\n')
    return vector.sub(lambda match: match.group(0) if keep(match.group(0)) else "", CASE.read_text())


@pytest.mark.parametrize("keep, grid", [
    (lambda text: 'index_1 ("0.1")' in text, "1 slews by 2 loads"),
    (lambda text: 'index_2 ("0.01")' in text, "2 slews by 1 loads"),
    (lambda text: 'index_1 ("0.1")' in text and 'index_2 ("0.01")' in text, "1 slews by 1 loads"),
])
def test_ccs_group_one_vector_wide_is_refused_by_the_reader(tmp_path, keep, grid):
    """A CCS group of one slew or one load stops the run with the file, the arc and the grid's shape."""
    path = tmp_path / "narrow.lib"
    path.write_text(without_vectors(keep))
    with pytest.raises(LibertyError) as caught:
        driver.open_liberty(path, "own")
    print(caught.value)
    assert str(path) in str(caught.value)
    assert "cell inv pin Y combinational arc from A output_current_rise" in str(caught.value)
    assert f"a grid of {grid} is one point wide" in str(caught.value)


def test_one_slew_family_that_skips_the_reader_is_refused():
    """A family of one slew built in memory is refused by driver.current_family, not timed."""
    arc = synthetic_arc([constant(*point) for point in CONSTANT[True]], [])
    whole = arc.timing.currents["output_current_rise"]
    arc.timing.currents["output_current_rise"] = CurrentFamily(whole.slews[:1], whole.loads,
                                                               whole.vectors[:len(LOADS)])
    with pytest.raises(stage.StageError, match="slew"):
        result = stage.time_stage(arc, lumped(9 * FF), [], False, 50 * PS)
        print(f"timed: delay {result.cell_delay!r} s")


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_garbled_ccs_vector_stops_the_run_with_the_file_and_the_arc(tmp_path):
    """A CCS vector with fewer values than times is refused as the Liberty is opened."""
    path = edited(tmp_path, 'values ("-1, -268.33, -1");', 'values ("-1, -268.33");')
    with pytest.raises(LibertyError) as caught:
        driver.open_liberty(path, "own")
    print(caught.value)
    assert str(path) in str(caught.value)
    assert "cell inv pin Y combinational arc from A output_current_fall vector 2: 2 values for 3 times" \
           in str(caught.value)


def test_ccs_without_a_current_unit_stops_the_stage_with_the_file_and_the_arc(tmp_path):
    path = edited(tmp_path, '  current_unit : "1uA";\n', "")
    arc = driver.select_arc(driver.open_liberty(path, "own"), "inv", "Y", "A")
    with pytest.raises(stage.StageError) as caught:
        stage.time_stage(arc, lumped(20 * FF, sinks=("r1",)), [stage.Receiver("r1", "inv", "A")], True, 200 * PS)
    print(caught.value)
    assert str(caught.value) == (f"{path}: inv A to Y has output_current_fall but the header gives no "
                                 f"current_unit")


def test_ccs_vector_far_from_its_load_charge_stops_the_stage(tmp_path):
    """A vector whose charge is half its load times the swing is refused with the file and the arc."""
    path = edited(tmp_path, 'values ("-1, -120, -1");', 'values ("-1, -60, -1");')
    with pytest.raises((LibertyError, stage.StageError)) as caught:
        arc = driver.select_arc(driver.open_liberty(path, "own"), "inv", "Y", "A")
        result = stage.time_stage(arc, lumped(20 * FF, sinks=("r1",)), [stage.Receiver("r1", "inv", "A")], True,
                                  200 * PS)
        print(f"timed: delay {result.cell_delay / PS:.4f} ps")
    message = str(caught.value)
    assert str(path) in message and ("inv A to Y" in message or "cell inv pin Y" in message)


# the dispatcher

@functools.cache
def kit_inverter():
    return driver.select_arc(driver.open_liberty(kit.kit_liberty("typ_1p20V_25C"), "kit"), "sg13g2_inv_1", "Y", "A")


@pytest.mark.parametrize("input_rising", [True, False])
def test_arc_without_ccs_tables_is_timed_by_the_thevenin_driver_with_a_note(input_rising):
    """The kit's inverter has no CCS groups, so the default driver hands it to the Thevenin driver and says so."""
    arc = kit_inverter()
    net = lumped(30 * FF, sinks=("r1",))
    receivers = [stage.Receiver("r1", "sg13g2_inv_1", "A")]
    result = stage.time_stage(arc, net, receivers, input_rising, 100 * PS)
    thevenin = stage.time_stage(arc, net, receivers, input_rising, 100 * PS, driver_kind="thevenin")
    edge = "fall" if input_rising else "rise"
    print(result.notes)
    assert result.driver_kind == "thevenin"
    assert result.notes[0] == (f"sg13g2_inv_1 A to Y has no output_current_{edge} in kit Liberty "
                               f"{kit.kit_liberty('typ_1p20V_25C')}, so the Thevenin driver times it")
    assert result.cell_delay == thevenin.cell_delay
    assert result.sink("r1").slew == thevenin.sink("r1").slew


def test_each_output_edge_is_dispatched_on_its_own_ccs_group():
    """An arc with output_current_rise alone is timed by the current source rising and by Thevenin falling."""
    arc = arc_of("by_load")
    assert driver.has_currents(arc, True) and not driver.has_currents(arc, False)
    rising = stage.time_stage(arc, lumped(9 * FF), [], False, 50 * PS)
    falling = stage.time_stage(arc, lumped(9 * FF), [], True, 50 * PS)
    assert (rising.driver_kind, rising.notes) == ("current", [])
    assert falling.driver_kind == "thevenin"
    assert falling.notes[0] == ("drv A to Y has no output_current_fall in own Liberty synthetic_ccs.lib, "
                                "so the Thevenin driver times it")


def test_unknown_driver_kind_is_refused():
    with pytest.raises(stage.StageError, match="driver 'nokit' is not one of current, thevenin, ramp"):
        stage.time_stage(arc_of("constant"), lumped(9 * FF), [], True, 50 * PS, driver_kind="nokit")


def test_sink_without_capacitance_of_its_own_is_timed_by_the_thevenin_driver_with_a_note():
    """A sink port eliminated into the direct term cannot carry a receiver, so the dispatcher hands the stage over."""
    net = Net("bare_sink")
    net.add_capacitor("a", 10 * FF)
    net.add_port("Y", "a")
    net.add_resistor("a", "b", 100.0)
    net.add_port("r1", "b")
    arc = arc_of("constant")
    receivers = [stage.Receiver("r1", "rx", "A")]
    with pytest.raises(stage.StageError, match="sink r1 has no capacitance of its own"):
        stage.time_current_source(arc, net, receivers, False, 50 * PS)
    result = stage.time_stage(arc, net, receivers, False, 50 * PS)
    print(result.notes)
    assert result.driver_kind == "thevenin"
    assert result.notes == ["sink r1 of net bare_sink has no capacitance of its own, where the current source "
                            "would add its receiver, so the Thevenin driver times it"]


def test_forced_ceff_is_refused_by_the_current_source():
    with pytest.raises(stage.StageError, match="forced Ceff belongs to the Thevenin and ramp drivers"):
        stage.time_stage(arc_of("constant"), lumped(9 * FF), [], True, 50 * PS, ceff=9 * FF)


# the lightest family load under a slow input is a listed miss: its level times lie close to the next
# load's while its current is several times smaller, so a lag of a fraction of a ps draws the next
# load's current and the edge runs early by up to 3.0 ps at 2507 ps (sg13g2_inv_1, typ_1p20V_25C)
LIGHTEST_MISS = pytest.mark.xfail(strict=True, reason="lightest family load under slow inputs: the level-time "
                                                      "interpolation draws the next load's current, up to 3.0 ps "
                                                      "early at 2507 ps")


@pytest.mark.parametrize("load_index", [pytest.param(0, marks=LIGHTEST_MISS), 1, 2])
@pytest.mark.parametrize("rising", [True, False])
def test_a_family_load_starts_where_its_vector_starts_and_follows_its_own_table(rising, load_index):
    """A family load of the own inverter, timed alone, meets its own progress table's crossings at every slew.

    Its vectors start a little off the rail (after a Miller undershoot or a
    slow start), so an integration that began at the rail would reach every
    level early by that share of the swing.
    """
    liberty = driver.own_liberty("typ_1p20V_25C")
    arc = driver.select_arc(liberty, "sg13g2_inv_1", "Y", "A")
    family = driver.current_family(arc, rising)
    worst = 0.0
    for slew_family in family.families:
        table = slew_family._tables[load_index]
        offset = table.vector.start_progress(slew_family.vdd)
        model = stage.bare_model(lumped(table.load))
        crossings, ceff, _ = stage.Integration(model, slew_family, [], [0.2, 0.5, 0.8], 0.5,
                                               fixed_step=0.05 * PS).run()
        misses = [abs(crossings[level][0] - float(np.interp(level, slew_family.levels, table.times)))
                  for level in (0.2, 0.5, 0.8)]
        worst = max(worst, *misses)
        print(f"slew {slew_family.slew / PS:.1f} ps, load {table.load / FF:.3g} fF, start offset {offset:+.5f}, "
              f"Ceff {ceff / FF:.4f} fF, worst miss {max(misses) / PS:.4f} ps")
    print(f"worst crossing against the table: {worst / PS:.4f} ps")
    assert worst < 0.05 * PS
