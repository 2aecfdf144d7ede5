"""Grid refinement of a two-axis table."""

import itertools

import pytest
from scipy.interpolate import RegularGridInterpolator

from unwound_rc.characterise.grid import miss_ratio, refine

SLEWS = [10e-12, 1e-9]
LOADS = [1e-15, 100e-15]


def near(value):
    # approx alone allows 1e-12 absolute, wider than a picosecond
    return pytest.approx(value, rel=1e-9, abs=0)


def fraction(value, axis):
    return (value - axis[0]) / (axis[-1] - axis[0])


def fake(shape):
    """A simulate giving cell_rise as `shape` of the slew and load fractions."""
    def simulate(points):
        return [{"cell_rise": shape(fraction(slew, SLEWS), fraction(load, LOADS))}
                for slew, load in points]
    return simulate


def bilinear(slew, load):
    return 2e-11 + 1e-10 * slew + 4e-10 * load + 1e-10 * slew * load


def curved_in_load(slew, load):
    return 1e-10 * (1 + 30 * load ** 2)


def curved_in_slew(slew, load):
    return 1e-10 * (1 + 30 * slew ** 2)


def curved_in_both(slew, load):
    return 2e-11 * (1 + 3 * slew ** 2) * (1 + 4 * load ** 1.5) + 3e-11 * slew * load


# three intervals on each axis
THIRD_SLEWS = [10e-12, 340e-12, 670e-12, 1e-9]
THIRD_LOADS = [1e-15, 34e-15, 67e-15, 100e-15]
MIDDLE_SLEW = (THIRD_SLEWS[1] + THIRD_SLEWS[2]) / 2
MIDDLE_LOAD = (THIRD_LOADS[1] + THIRD_LOADS[2]) / 2


def tent(value, centre):
    # The feet lie one sixth away, so a tent centred on a half stands on the thirds.
    return max(0.0, 1 - 6 * abs(value - centre))


def bumps(heights):
    """100 ps plus a tent of each height on its (slew, load) fractions."""
    def shape(slew, load):
        return 100e-12 + sum(height * tent(slew, at_slew) * tent(load, at_load)
                             for (at_slew, at_load), height in heights.items())
    return shape


def across(heights):
    # swap slew and load fractions
    return {(at_load, at_slew): height for (at_slew, at_load), height in heights.items()}


# allowance

@pytest.mark.parametrize("interpolated, ratio", [
    # 1% of 100 ps is 1 ps
    (101.01e-12, 1.01), (100.99e-12, 0.99), (98.99e-12, 1.01), (99.01e-12, 0.99),
])
def test_allowance_is_one_percent_of_large_values(interpolated, ratio):
    assert miss_ratio(interpolated, 100e-12) == near(ratio)


@pytest.mark.parametrize("interpolated, ratio", [
    # 1% of 10 ps is 0.1 ps, so the 0.5 ps floor holds
    (10.51e-12, 1.02), (10.49e-12, 0.98), (9.49e-12, 1.02), (9.51e-12, 0.98),
])
def test_allowance_is_half_a_picosecond_for_small_values(interpolated, ratio):
    assert miss_ratio(interpolated, 10e-12) == near(ratio)


# refinement

def test_bilinear_table_needs_no_split():
    result = refine(fake(bilinear), SLEWS, LOADS, ["cell_rise"])
    assert (result.slews, result.loads, result.rounds, result.capped) == (SLEWS, LOADS, 1, False)

    # 4 corners, 2 slew midpoints, 2 load midpoints and the centre
    assert len(result.simulated) == 9
    assert result.worst_ratio == pytest.approx(0, abs=1e-6)


def test_curve_in_load_splits_only_loads():
    result = refine(fake(curved_in_load), SLEWS, LOADS, ["cell_rise"])
    assert result.slews == SLEWS and len(result.loads) > 2
    assert not result.capped and result.worst_ratio <= 1

    # check the table is indexed [slew, load]
    for (i, slew), (j, load) in itertools.product(enumerate(result.slews), enumerate(result.loads)):
        expected = curved_in_load(fraction(slew, SLEWS), fraction(load, LOADS))
        assert result.values["cell_rise"][i, j] == expected


def test_curve_in_slew_splits_only_slews():
    result = refine(fake(curved_in_slew), SLEWS, LOADS, ["cell_rise"])
    assert result.loads == LOADS and len(result.slews) > 2
    assert not result.capped and result.worst_ratio <= 1


@pytest.mark.parametrize("base, split", [(98e-12, True), (100e-12, False)])
def test_slew_interval_splits_just_past_the_allowance(base, split):
    # at load 0 the slew midpoint is base + 1 ps, interpolated base + 2 ps;
    # the miss of 1 ps is 1.010 of 0.99 ps, or 0.990 of 1.01 ps
    def shape(slew, load):
        return base + 4e-12 * slew ** 2 * (1 - load)

    result = refine(fake(shape), SLEWS, LOADS, ["cell_rise"])
    assert (len(result.slews), len(result.loads)) == ((3 if split else 2), 2)


@pytest.mark.parametrize("base, split", [(98e-12, True), (100e-12, False)])
def test_load_interval_splits_just_past_the_allowance(base, split):
    # the same miss along loads at slew 0
    def shape(slew, load):
        return base + 4e-12 * load ** 2 * (1 - slew)

    result = refine(fake(shape), SLEWS, LOADS, ["cell_rise"])
    assert (len(result.slews), len(result.loads)) == (2, (3 if split else 2))


@pytest.mark.parametrize("shape, counts", [(curved_in_load, (2, 5)), (curved_in_slew, (5, 2))])
def test_point_cap_stops_growth(shape, counts):
    result = refine(fake(shape), SLEWS, LOADS, ["cell_rise"], max_points=5)
    assert (len(result.slews), len(result.loads)) == counts
    assert result.capped and result.worst_ratio > 1


# The centre of the middle cell misses by 1.3 ps. The misses of 0.8 ps and 0.2 ps at its edge
# midpoints are inside the allowance of 1 ps.
CENTRE = {(1 / 2, 1 / 2): 1.3e-12}
ALONG_SLEW = {(1 / 3, 1 / 2): 0.2e-12, (2 / 3, 1 / 2): 0.2e-12}
LOW_LOAD_EDGE = {(1 / 2, 1 / 3): 0.8e-12}
HIGH_LOAD_EDGE = {(1 / 2, 2 / 3): 0.8e-12}


@pytest.mark.parametrize("heights, grows", [
    # no edge misses, so slews split first and the loads follow on the next round
    (CENTRE, "both"),
    # the larger edge miss picks the axis, and that one split clears the centre
    (CENTRE | LOW_LOAD_EDGE | ALONG_SLEW, "slews"),
    (CENTRE | HIGH_LOAD_EDGE | ALONG_SLEW, "slews"),
    (across(CENTRE | LOW_LOAD_EDGE | ALONG_SLEW), "loads"),
    (across(CENTRE | HIGH_LOAD_EDGE | ALONG_SLEW), "loads"),
], ids=["centre", "low-load-edge", "high-load-edge", "low-slew-edge", "high-slew-edge"])
def test_centre_miss_splits_its_own_cell(heights, grows):
    result = refine(fake(bumps(heights)), THIRD_SLEWS, THIRD_LOADS, ["cell_rise"])

    # expect a point only in the middle interval
    slews, loads = list(THIRD_SLEWS), list(THIRD_LOADS)
    if grows in ("both", "slews"):
        slews.insert(2, MIDDLE_SLEW)
    if grows in ("both", "loads"):
        loads.insert(2, MIDDLE_LOAD)
    assert result.slews == [near(slew) for slew in slews]
    assert result.loads == [near(load) for load in loads]
    assert not result.capped and result.worst_ratio <= 1


def split_once(axis, interval):
    start = THIRD_SLEWS if axis == "slews" else THIRD_LOADS
    return [near(value) for value in sorted(start + [(start[interval] + start[interval + 1]) / 2])]


def refine_to_five(heights, axis):
    # swap the axes for loads and let each axis gain one point
    if axis == "loads":
        heights = across(heights)
    result = refine(fake(bumps(heights)), THIRD_SLEWS, THIRD_LOADS, ["cell_rise"], max_points=5)
    assert result.capped
    return result


@pytest.mark.parametrize("middle, last", [(2e-12, 3e-12), (3e-12, 2e-12)])
@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_larger_centre_miss_takes_the_capped_split(middle, last, axis):
    # cells 1 and 2 along the axis miss at their centres, and small misses at the
    # slew midpoints of their edges make slews the axis to split
    heights = {(1 / 2, 1 / 2): middle, (5 / 6, 1 / 2): last,
               (1 / 2, 1 / 3): 0.2e-12, (1 / 2, 2 / 3): 0.2e-12,
               (5 / 6, 1 / 3): 0.2e-12, (5 / 6, 2 / 3): 0.2e-12}
    result = refine_to_five(heights, axis)

    # the split cell's centre shows as an edge miss on the next round, so the other axis gains its middle
    other = "loads" if axis == "slews" else "slews"
    assert getattr(result, axis) == split_once(axis, 1 if middle > last else 2)
    assert getattr(result, other) == split_once(other, 1)


@pytest.mark.parametrize("middle, last", [(2e-12, 3e-12), (3e-12, 2e-12)])
@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_centre_miss_competes_with_the_next_interval(middle, last, axis):
    # the middle cell misses at its centre, the last slew interval at its midpoint on the lowest load
    heights = {(1 / 2, 1 / 2): middle, (1 / 2, 1 / 3): 0.2e-12, (1 / 2, 2 / 3): 0.2e-12, (5 / 6, 0): last}
    result = refine_to_five(heights, axis)
    assert getattr(result, axis) == split_once(axis, 1 if middle > last else 2)


@pytest.mark.parametrize("first, last", [(2e-12, 3e-12), (3e-12, 2e-12)])
@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_centre_miss_ranks_below_larger_axis_misses(first, last, axis):
    # the first and last slew intervals miss at their midpoints on the lowest load,
    # both by more than the centre of the middle cell
    heights = {(1 / 6, 0): first, (5 / 6, 0): last,
               (1 / 2, 1 / 2): 1.5e-12, (1 / 2, 1 / 3): 0.2e-12, (1 / 2, 2 / 3): 0.2e-12}
    if axis == "loads":
        heights = across(heights)

    # allow two new points on the axis, which the centre must lose to both
    result = refine(fake(bumps(heights)), THIRD_SLEWS, THIRD_LOADS, ["cell_rise"], max_points=6)
    start = THIRD_SLEWS if axis == "slews" else THIRD_LOADS
    expected = sorted(start + [(start[0] + start[1]) / 2, (start[2] + start[3]) / 2])
    assert result.capped
    assert getattr(result, axis) == [near(value) for value in expected]


def test_refined_table_holds_off_grid():
    result = refine(fake(curved_in_both), SLEWS, LOADS, ["cell_rise"])
    table = RegularGridInterpolator((result.slews, result.loads), result.values["cell_rise"])

    # check a third and two thirds into every interval of both axes
    slews = [a + (b - a) * t for a, b in zip(result.slews, result.slews[1:]) for t in (1 / 3, 2 / 3)]
    loads = [a + (b - a) * t for a, b in zip(result.loads, result.loads[1:]) for t in (1 / 3, 2 / 3)]
    for slew, load in itertools.product(slews, loads):
        simulated = curved_in_both(fraction(slew, SLEWS), fraction(load, LOADS))
        assert miss_ratio(table((slew, load)).item(), simulated) <= 1


def test_missing_table_is_refused():
    with pytest.raises(ValueError, match="no cell_fall"):
        refine(fake(bilinear), SLEWS, LOADS, ["cell_rise", "cell_fall"])


@pytest.mark.parametrize("slews, loads", [(SLEWS[:1], LOADS), (SLEWS, LOADS[:1]), ([], LOADS)])
def test_axis_of_one_point_is_refused(slews, loads):
    with pytest.raises(ValueError, match="two points"):
        refine(fake(bilinear), slews, loads, ["cell_rise"])


def test_repeated_axis_point_is_refused():
    with pytest.raises(ValueError):
        refine(fake(bilinear), [SLEWS[0], SLEWS[0]], LOADS, ["cell_rise"])
