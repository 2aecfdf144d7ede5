"""CCS vectors: extraction, checks, progress tables and the lumped rebuild."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from unwound_rc import ccs
from unwound_rc.characterise.measure import MeasureError, Thresholds, receiver_parts
from unwound_rc.liberty import LibertyError, read_library

CASE = Path(__file__).parent / "cases" / "ccs_small.lib"
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
PS = 1e-12
FF = 1e-15
VDD = 1.2


def rc_edge(resistance, load, rising=True, samples=4001, delay=20 * PS):
    """A step behind a resistance into a load, sampled finely: time, current into the load, output."""
    tau = resistance * load
    time = np.union1d(np.linspace(0, delay + 12 * tau, samples), [delay])
    moving = np.clip(time - delay, 0, None)
    share = np.where(time >= delay, -np.expm1(-moving / tau), 0.0)
    current = np.where(time >= delay, VDD / resistance * np.exp(-moving / tau), 0.0)
    if rising:
        return time, current, VDD * share
    return time, -current, VDD * (1 - share)


def vector_of(resistance, load, rising=True, slew=50 * PS):
    time, current, output = rc_edge(resistance, load, rising)
    return ccs.extract(time, current, output, VDD, load, slew, rising, 10 * PS, THRESHOLDS, 1e-9, 1e-6)


# extraction

@pytest.mark.parametrize("rising", [True, False])
def test_vector_of_an_rc_step_meets_its_crossings_and_charge(rising):
    time, current, output = rc_edge(2e3, 50 * FF, rising)
    vector = vector_of(2e3, 50 * FF, rising)
    print(f"{len(vector.times)} points of {len(time)} samples")
    assert len(vector.times) < 100
    assert np.all(np.sign(vector.currents) == (1 if rising else -1))
    assert abs(vector.charge() / (50 * FF * VDD) - 1) < ccs.CHARGE_SHARE

    # 50% of a step behind 2 kohm into 50 fF lies ln 2 x 100 ps after the step, 20 ps after the start
    delay, slew = ccs.vector_timing(vector, VDD, THRESHOLDS)
    assert delay == approx(20 * PS + math.log(2) * 100 * PS - 10 * PS, abs=0.1 * PS)
    assert slew == approx(math.log(4) * 100 * PS, rel=2e-3)


def test_vector_starts_at_one_percent_of_its_peak_and_ends_where_the_output_has_settled():
    time, current, output = rc_edge(2e3, 50 * FF)
    vector = vector_of(2e3, 50 * FF)
    peak = current.max()
    first = np.nonzero(current > ccs.START_SHARE * peak)[0][0]
    assert vector.times[0] == approx(round(time[first] * 1e9, 5) * 1e-9)
    assert vector.currents[0] > ccs.START_SHARE * peak * 0.999

    # 0.01% of the swing is left after ln(1e4) time constants of 100 ps
    assert vector.times[-1] == approx(20 * PS + math.log(1e4) * 100 * PS, abs=0.5 * PS)


def test_vector_that_never_settles_is_refused():
    time, current, output = rc_edge(2e3, 50 * FF)
    short = time < 20 * PS + 8 * 100 * PS
    with pytest.raises(ccs.CcsError, match="does not settle"):
        ccs.extract(time[short], current[short], output[short], VDD, 50 * FF, 50 * PS, True, 10 * PS,
                    THRESHOLDS, 1e-9, 1e-6)


def test_vector_starts_where_a_miller_undershoot_is_back_at_the_rail():
    # the output dips to -5% of the swing and is back at 0 V at 20 ps, then rises as
    # 1 - (1 + x) exp(-x) with x = (t - 20 ps) / 100 ps, whose current peaks at x = 1
    tau, load = 100 * PS, 50 * FF
    time = np.union1d(np.linspace(0, 1.6e-9, 16001), [20 * PS])
    moving = np.clip(time - 20 * PS, 0, None) / tau
    output = np.where(time < 20 * PS, -0.05 * VDD * np.sin(np.pi * time / (20 * PS)),
                      VDD * (1 - (1 + moving) * np.exp(-moving)))
    current = load * np.gradient(output, time)
    vector = ccs.extract(time, current, output, VDD, load, 50 * PS, True, 10 * PS, THRESHOLDS, 1e-9, 1e-6)
    print(f"starts at {vector.times[0] / PS:.2f} ps, charge {vector.charge() / (load * VDD):.4f} of C x vdd")
    assert vector.times[0] == approx(20 * PS, abs=0.2 * PS)
    assert vector.currents[0] > 0
    assert vector.charge() == approx(load * VDD, rel=2e-3)
    assert vector.start_progress(VDD) == approx(0.0, abs=2e-3)

    # 50% is reached where (1 + x) exp(-x) = 0.5, at x = 1.67835
    delay, _ = ccs.vector_timing(vector, VDD, THRESHOLDS)
    assert delay == approx(20 * PS + 1.67835 * tau - 10 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("most, refused", [(20, True), (200, False)])
def test_vector_needing_more_points_than_the_limit_is_refused(monkeypatch, most, refused):
    monkeypatch.setattr(ccs, "MOST_POINTS", most)
    if refused:
        with pytest.raises(ccs.CcsError, match=f"with {most} time points"):
            vector_of(2e3, 50 * FF)
    else:
        assert len(vector_of(2e3, 50 * FF).times) < most


def test_current_the_wrong_way_is_refused():
    time, current, output = rc_edge(2e3, 50 * FF)
    with pytest.raises(ccs.CcsError, match="never flows"):
        ccs.extract(time, -current, output, VDD, 50 * FF, 50 * PS, True, 10 * PS, THRESHOLDS, 1e-9, 1e-6)


def test_output_that_disagrees_with_the_current_is_refused():
    # the output rises twice as fast as the current can carry the load
    time, current, output = rc_edge(2e3, 50 * FF)
    fast = VDD * np.where(time >= 20 * PS, -np.expm1(-np.clip(time - 20 * PS, 0, None) / (50 * PS)), 0.0)
    with pytest.raises(ccs.CcsError, match="rebuilt from every sample misses the simulated one"):
        ccs.extract(time, current, fast, VDD, 50 * FF, 50 * PS, True, 10 * PS, THRESHOLDS, 1e-9, 1e-6)


@pytest.mark.parametrize("share, refused", [(0.985, True), (0.9899, True), (0.9901, False), (0.995, False),
                                            (1.0099, False), (1.0101, True)])
def test_charge_just_either_side_of_one_percent(share, refused):
    vector = vector_of(2e3, 50 * FF)
    scaled = ccs.Vector(vector.slew, vector.load, True, vector.reference_time, vector.times,
                        vector.currents * share / (vector.charge() / (50 * FF * VDD)))
    print(f"charge {scaled.charge() / (50 * FF * VDD):.4f} of C x vdd")
    if refused:
        with pytest.raises(ccs.CcsError, match="of its load times the swing"):
            ccs.check_charge(scaled, VDD)
    else:
        ccs.check_charge(scaled, VDD)


def test_charge_of_a_triangle_by_hand():
    # 0 to 120 uA over 50 ps and back to 0 over 150 ps: 0.5 x 200 ps x 120 uA = 12 fC
    vector = ccs.Vector(0.1e-9, 10 * FF, True, 0.0, np.array([0.0, 50e-12, 200e-12]), np.array([0.0, 120e-6, 0.0]))
    assert vector.charge() == approx(12e-15, rel=1e-12)
    falling = ccs.Vector(0.1e-9, 10 * FF, False, 0.0, vector.times, -vector.currents)
    assert falling.charge() == approx(12e-15, rel=1e-12)


def test_written_numbers_are_rounded_as_the_writer_does():
    times, currents = ccs.rounded([12.3456789e-12], [123.456789e-6], 1e-9, 1e-6)
    assert times[0] == approx(0.01235e-9, abs=1e-22)
    assert currents[0] == approx(123.46e-6, abs=1e-16)


# progress

def test_level_times_of_a_constant_current_by_hand():
    # 12 uA into 10 fF at 1.2 V takes 1 ns for the whole swing
    times, currents = ccs.level_times(np.array([0.0, 2e-9]), np.array([12e-6, 12e-6]), 10 * FF, VDD, 1.0,
                                      [0.2, 0.5, 0.8])
    assert times == approx([0.2e-9, 0.5e-9, 0.8e-9], rel=1e-12)
    assert currents == approx([12e-6] * 3)


def test_level_times_of_a_ramp_current_by_hand():
    # a current rising from 0 by 24 uA/ns: charge 12 t² uA ns, so 10 fF x 1.2 V x p = 12 fC p at t = sqrt(p) ns
    times, currents = ccs.level_times(np.array([0.0, 2e-9]), np.array([0.0, 48e-6]), 10 * FF, VDD, 1.0,
                                      [0.25, 0.81])
    assert times == approx([0.5e-9, 0.9e-9], rel=1e-9)
    assert currents == approx([12e-6, 21.6e-6], rel=1e-9)


def test_level_never_reached_is_nan():
    times, _ = ccs.level_times(np.array([0.0, 1e-9]), np.array([1e-6, 1e-6]), 10 * FF, VDD, 1.0, [0.5])
    assert math.isnan(times[0])


# lumped rebuild

def rc_family(resistance, loads, rising=True):
    return [ccs.progress_table(vector_of(resistance, load, rising), VDD) for load in loads]


@pytest.mark.parametrize("rising", [True, False])
def test_lumped_rebuild_follows_a_family_load_and_an_rc_driver_between_them(rising):
    # behind one resistance the current at each progress level does not depend on the load,
    # so the rebuild between loads is exact up to the vectors' own sampling
    loads = [10 * FF, 40 * FF, 160 * FF]
    tables = rc_family(1.5e3, loads, rising)
    delays, slews = ccs.lumped_timing(tables, [10 * FF, 20 * FF, 100 * FF, 160 * FF], VDD, THRESHOLDS, rising)
    for load, delay, slew in zip([10 * FF, 20 * FF, 100 * FF, 160 * FF], delays, slews):
        tau = 1.5e3 * load
        print(f"{load / FF:g} fF: delay {delay / PS:.3f} ps, slew {slew / PS:.3f} ps")
        assert delay == approx(10 * PS + math.log(2) * tau, abs=0.2 * PS, rel=2e-3)
        assert slew == approx(math.log(4) * tau, abs=0.2 * PS, rel=2e-3)


def test_lumped_rebuild_outside_the_family_holds_the_end_currents():
    tables = rc_family(1.5e3, [10 * FF, 40 * FF])
    delays, _ = ccs.lumped_timing(tables, [80 * FF], VDD, THRESHOLDS, True)
    assert delays[0] == approx(10 * PS + math.log(2) * 1.5e3 * 80 * FF, rel=5e-3)


def test_lumped_rebuild_interpolates_in_time_between_unequal_drivers():
    # 1 kohm at 10 fF and 3 kohm at 50 fF: at 30 fF the current is a blend of both at equal progress,
    # so the 50% time lies between the two drivers' own times into 30 fF
    strong = ccs.progress_table(vector_of(1e3, 10 * FF), VDD)
    weak = ccs.progress_table(vector_of(3e3, 50 * FF), VDD)
    delays, _ = ccs.lumped_timing([strong, weak], [30 * FF], VDD, THRESHOLDS, True)
    assert 10 * PS + math.log(2) * 1e3 * 30 * FF < delays[0] < 10 * PS + math.log(2) * 3e3 * 30 * FF


# receiver parts

def ramp_current(capacitance_of_progress, rising, duration=100 * PS, start=50 * PS):
    time = np.linspace(0, start + duration + 200 * PS, 40001)
    progress = np.clip((time - start) / duration, 0, 1)
    moving = (time > start) & (time < start + duration)
    # the ramp's source current is the negative of the charge flowing into the pin
    flow = np.where(moving, capacitance_of_progress(progress) * VDD / duration, 0.0)
    return time, (-flow if rising else flow)


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_parts_of_a_constant_capacitance(rising):
    time, current = ramp_current(lambda progress: np.full_like(progress, 3 * FF), rising)
    parts = receiver_parts(time, current, 50 * PS, 100 * PS, rising, VDD)
    assert parts == approx((3 * FF, 3 * FF, 3 * FF), rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_switches_at_half_and_four_fifths_of_the_edge(rising):
    # 2 fF up to progress 0.5, 5 fF up to 0.8 and 1 fF after, whichever way the edge moves
    def steps(progress):
        return np.where(progress < 0.5, 2 * FF, np.where(progress < 0.8, 5 * FF, 1 * FF))
    time, current = ramp_current(steps, rising)
    parts = receiver_parts(time, current, 50 * PS, 100 * PS, rising, VDD)
    print(f"{'rising' if rising else 'falling'}: {[part / FF for part in parts]}")
    assert parts == approx((2 * FF, 5 * FF, 1 * FF), rel=3e-3)


def test_receiver_third_part_takes_the_charge_after_the_ramp():
    time, current = ramp_current(lambda progress: np.full_like(progress, 3 * FF), True)
    late = (time > 200 * PS) & (time < 220 * PS)
    current = current - np.where(late, 0.2 * FF * VDD / (20 * PS), 0.0)
    parts = receiver_parts(time, current, 50 * PS, 100 * PS, True, VDD)
    assert parts[2] == approx(3 * FF + 0.2 * FF / 0.2, rel=2e-3)


@pytest.mark.parametrize("switches", [(0.8, 0.5), (0.0, 0.8), (0.5, 1.0)])
def test_receiver_switches_out_of_order_are_refused(switches):
    time, current = ramp_current(lambda progress: np.full_like(progress, 3 * FF), True)
    with pytest.raises(MeasureError, match="switches"):
        receiver_parts(time, current, 50 * PS, 100 * PS, True, VDD, switches)


def test_receiver_waveform_that_ends_inside_the_ramp_is_refused():
    time, current = ramp_current(lambda progress: np.full_like(progress, 3 * FF), True)
    with pytest.raises(MeasureError, match="ends before"):
        receiver_parts(time[time < 120 * PS], current[time < 120 * PS], 50 * PS, 100 * PS, True, VDD)


# reader

def test_case_library_reads_its_vectors_and_receivers():
    library = read_library(CASE)
    assert library.header.current_unit == approx(1e-6)
    cell = library.cell("inv")
    family = cell.arcs[0].currents["output_current_fall"]
    assert list(family.slews) == [0.1, 0.4] and list(family.loads) == [0.01, 0.05]
    vector = family.vector(1, 0)
    assert (vector.slew, vector.load) == (0.4, 0.01)
    assert vector.reference_time == approx(0.4 / 0.6 / 2, abs=1e-5)
    assert np.all(vector.values < 0)
    receivers = cell.pin("A").receivers
    assert sorted(receivers) == sorted(f"receiver_capacitance{part}_{edge}" for part in (1, 2, 3)
                                       for edge in ("rise", "fall"))
    assert receivers["receiver_capacitance2_fall"].lookup(input_net_transition=0.1) == approx(0.0055)


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.4");\n            index_2 ("0.05");', 'index_1 ("0.4, 0.5");\n            index_2 ("0.05");',
     "one value each"),
    ('values ("1, 120, 1");', 'values ("1, 120");', "2 values for 3 times"),
    ('index_3 ("0.07333, 0.12333, 0.27333");', 'index_3 ("0.07333, 0.27333, 0.12333");', "do not increase"),
    ('reference_time : 0.08333;', 'reference_time : 0.09;', "2 reference times"),
    ('            reference_time : 0.08333;\n', '', "no reference_time"),
    ('values ("1, 120, 1");', 'values ("-1, -120, -1");', "wrong way"),
    ('index_2 ("0.05");', 'index_2 ("0.06");', "grid is not full"),
    ('vector (ccs_template)', 'vector (no_template)', "no template"),
    ('values ("0.0045, 0.003, 0.0028");', 'values ("0.0045, -0.003, 0.0028");', "below zero"),
    ('receiver_capacitance3_fall (receiver_template_3)', 'receiver_capacitance4_fall (receiver_template_3)',
     "not a receiver table"),
])
def test_garbled_groups_are_refused(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(LibertyError, match=message) as caught:
        read_library(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_one_point_wide_grid_is_refused(tmp_path):
    # remove every vector at the second slew, which leaves a grid of one slew by two loads
    vector = re.compile(r' {10}vector \(ccs_template\) \{\n(?: {12}[^\n]*\n){5} {10}\}\n')
    text = vector.sub(lambda match: "" if 'index_1 ("0.4")' in match.group(0) else match.group(0),
                      CASE.read_text())
    assert text.count("vector (ccs_template)") == 4
    path = tmp_path / "narrow.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="1 slews by 2 loads is one point wide"):
        read_library(path)
