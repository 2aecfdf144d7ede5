"""Tube comparison."""

import numpy as np
import pytest

from unwound_rc.tube import WINDOW, TubeError, tube_error

PS = 1e-12


def ramp(time, start, duration=5 * PS, high=1.2):
    return np.clip((time - start) / duration, 0, 1) * high


def test_shift_inside_the_window_is_no_error():
    reference_time = np.linspace(0, 10 * PS, 1001)
    time = np.linspace(0, 10 * PS, 37)
    found = tube_error(reference_time, ramp(reference_time, 2 * PS), time, ramp(time, 2.4 * PS))
    assert found.error == 0.0


def test_shift_past_the_window_shows():
    reference_time = np.linspace(0, 10 * PS, 1001)
    time = np.linspace(0, 10 * PS, 37)
    found = tube_error(reference_time, ramp(reference_time, 2 * PS), time, ramp(time, 2.6 * PS))

    # 0.1 ps past the window on a slope of 1.2 V in 5 ps: 0.024 V
    assert found.error == pytest.approx(0.024, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_point_wins_in_either_order(first, second):
    reference_time = np.linspace(0, 10 * PS, 11)
    reference = np.zeros(11)
    values = np.zeros(11)
    values[3] = first
    values[7] = second

    # a bump one sample wide: the nearest value within 0.1 ps of its peak is 0.9 of it
    found = tube_error(reference_time, reference, reference_time, values, window=0.1 * PS)
    assert found.error == pytest.approx(0.045, abs=1e-12)
    assert found.time == pytest.approx((3 if first > second else 7) * PS, abs=1e-18)


def test_band_between_own_points_counts():
    # the own waveform peaks between the window ends, so the ends alone would miss it
    reference_time = np.array([0.0, 1 * PS, 2 * PS])
    reference = np.array([0.0, 1.0, 0.0])
    time = np.array([0.0, 0.9 * PS, 1.0 * PS, 1.1 * PS, 2 * PS])
    values = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert tube_error(reference_time, reference, time, values).error == 0.0


def test_garbled_waveforms_are_refused():
    time = np.array([0.0, 1 * PS, 2 * PS])
    with pytest.raises(TubeError, match="matching"):
        tube_error(time, [0.0, 1.0], time, [0.0, 1.0, 1.0])
    with pytest.raises(TubeError, match="increase"):
        tube_error(time, [0.0, 1.0, 1.0], time[::-1], [0.0, 1.0, 1.0])
    with pytest.raises(TubeError, match="two points"):
        tube_error(time[:1], [0.0], time, [0.0, 1.0, 1.0])
    with pytest.raises(TubeError, match="span"):
        tube_error(time * 10, [0.0, 1.0, 1.0], time, [0.0, 1.0, 1.0])


# limits of the input checks

@pytest.mark.parametrize("step, accepted", [(0.0, False), (0.001 * PS, True)])
def test_compared_times_must_rise_strictly(step, accepted):
    reference_time = np.array([0.0, 1 * PS, 2 * PS])
    time = np.array([0.0, 1 * PS, 1 * PS + step, 2 * PS])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    if accepted:
        assert tube_error(reference_time, [0.0, 1.0, 1.0], time, values).error == 0.0
    else:
        with pytest.raises(TubeError, match="increase"):
            tube_error(reference_time, [0.0, 1.0, 1.0], time, values)


@pytest.mark.parametrize("step, accepted", [(0.0, True), (-0.001 * PS, False)])
def test_reference_may_repeat_a_time(step, accepted):
    # a vertical reference edge at 1 ps against a compared edge 0.6 ps later
    reference_time = np.array([0.0, 1 * PS, 1 * PS + step, 2 * PS])
    reference = np.array([0.0, 0.0, 1.0, 1.0])
    time = np.array([0.0, 1.6 * PS, 1.601 * PS, 2 * PS])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    if accepted:
        found = tube_error(reference_time, reference, time, values)
        assert (found.error, found.time) == (1.0, 1 * PS)
    else:
        with pytest.raises(TubeError, match="increase"):
            tube_error(reference_time, reference, time, values)


@pytest.mark.parametrize("margin, accepted", [(0.0, True), (0.001 * PS, False)])
def test_reference_may_start_one_window_early(margin, accepted):
    time = np.array([0.0, 5 * PS, 10 * PS])
    reference_time = np.array([time[0] - WINDOW - margin, 5 * PS, 10 * PS])
    if accepted:
        assert tube_error(reference_time, [0.6] * 3, time, [0.6] * 3).error == 0.0
    else:
        with pytest.raises(TubeError, match="span"):
            tube_error(reference_time, [0.6] * 3, time, [0.6] * 3)


@pytest.mark.parametrize("margin, accepted", [(0.0, True), (0.001 * PS, False)])
def test_reference_may_end_one_window_late(margin, accepted):
    time = np.array([0.0, 5 * PS, 10 * PS])
    reference_time = np.array([0.0, 5 * PS, time[-1] + WINDOW + margin])
    if accepted:
        assert tube_error(reference_time, [0.6] * 3, time, [0.6] * 3).error == 0.0
    else:
        with pytest.raises(TubeError, match="span"):
            tube_error(reference_time, [0.6] * 3, time, [0.6] * 3)
