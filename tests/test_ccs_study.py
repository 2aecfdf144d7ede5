"""CCS grid study: the greedy choice of the kept grid."""

import pytest

from unwound_rc.characterise import ccs_study
from unwound_rc.characterise.ccs_study import Study

SLEWS = [1.0, 2.0, 3.0, 4.0, 5.0]
LOADS = [10.0, 20.0, 30.0, 40.0]


class Penalised(Study):
    """A study whose worst error is the sum of a fixed penalty for each dropped point."""

    def __init__(self, penalties):
        self.slews, self.loads = list(SLEWS), list(LOADS)
        self.penalties = penalties

    def worst(self, kept_slews, kept_loads):
        dropped = [value for value in self.slews + self.loads if value not in kept_slews + kept_loads]
        return sum(self.penalties.get(value, 0.0) for value in dropped), ("rise", dropped)


def test_the_least_harmful_load_goes_first_then_the_slews():
    study = Penalised({20.0: 0.1, 30.0: 0.15, 2.0: 0.05, 3.0: 0.3, 4.0: 0.02})
    logged = []
    slews, loads, worst, _ = study.choose(0.32, logged.append)
    print("\n".join(logged))
    assert loads == [10.0, 40.0]
    assert slews == [1.0, 3.0, 5.0]
    assert worst == pytest.approx(0.32)


@pytest.mark.parametrize("penalties, dropped", [({20.0: 0.2, 30.0: 0.1}, 30.0), ({20.0: 0.1, 30.0: 0.2}, 20.0)])
def test_unequal_candidates_in_either_order_drop_the_smaller(penalties, dropped):
    study = Penalised({**penalties, 2.0: 1, 3.0: 1, 4.0: 1})
    slews, loads, worst, _ = study.choose(0.15, lambda text: None)
    assert dropped not in loads and len(loads) == 3
    assert worst == pytest.approx(0.1)


@pytest.mark.parametrize("share, kept", [(0.2999, 4), (0.3001, 3)])
def test_a_drop_just_past_the_share_is_refused(share, kept):
    study = Penalised({20.0: 0.3, 30.0: 1, 2.0: 1, 3.0: 1, 4.0: 1})
    _, loads, _, _ = study.choose(share, lambda text: None)
    assert len(loads) == kept


def test_end_points_are_never_dropped():
    study = Penalised({})
    slews, loads, worst, _ = study.choose(1.0, lambda text: None)
    assert slews == [1.0, 5.0] and loads == [10.0, 40.0] and worst == 0


def test_dense_axis_is_rounded_to_four_digits():
    axis = ccs_study.dense_axis(0.5e-15, 600e-15, 29, 1e-15)
    assert axis[0] == 0.5e-15 and axis[-1] == 600e-15 and axis[-2] == 465.8e-15
    assert axis[1] == pytest.approx(0.6441e-15, abs=1e-22)
    assert len(axis) == 29


def test_grid_module_round_trip(tmp_path):
    grids = {("cell", "Y", "A", "combinational"): {"typ_1p20V_25C": ([1.86e-11, 2.507e-9], [5e-16, 6e-13])}}
    path = tmp_path / "ccs_grid.py"
    ccs_study.write_grids(grids, path)
    namespace = {}
    exec(path.read_text(), namespace)
    assert namespace["grid"]("cell", "Y", "A", "combinational", "typ_1p20V_25C") == \
        ((1.86e-11, 2.507e-9), (5e-16, 6e-13))
    assert namespace["grid"]("cell", "Y", "B", "combinational", "typ_1p20V_25C") is None
    with pytest.raises(KeyError, match="no CCS grid"):
        namespace["grid"]("cell", "Y", "A", "combinational", "nokit_corner")


def test_inner_axis_keeps_the_kit_ends():
    axis = ccs_study.inner_axis(0.0186e-9, 2.5074e-9, 7, 1e-9)
    print(axis)
    assert axis[0] == 0.0186e-9 and axis[-1] == 2.507e-9 and len(axis) == 7


@pytest.mark.parametrize("first, last", [(1e-15, 300.051e-15), (1.00004e-15, 300e-15)])
def test_inner_axis_end_rounded_outside_is_refused(first, last):
    # 300.051 rounds up to 300.1 and 1.00004 down to 1.000 at four digits, outside the axis
    with pytest.raises(ccs_study.CharacteriseError, match="rounds to"):
        ccs_study.inner_axis(first, last, 11, 1e-15)


class OneEdge(Study):
    """A study of a clear arc: only the falling output has vectors, and every rebuild is 1 ps late."""

    def __init__(self):
        self.slews, self.loads = [1e-10, 2e-10], [2e-15, 5e-15]
        self.timing = {(False, slew, load): (100e-12, 50e-12) for slew in self.slews for load in self.loads}

    def rebuilt(self, rising, slew, kept_loads):
        if rising:
            raise AssertionError("the rising edge of a clear arc was rebuilt")
        return [101e-12] * len(self.loads), [50e-12] * len(self.loads)


def test_study_of_one_output_edge_judges_that_edge_alone():
    worst, where = OneEdge().worst([1e-10, 2e-10], [2e-15, 5e-15])
    # 1 ps against max(5% of 100 ps, 2 ps) = 5 ps
    assert worst == pytest.approx(0.2) and where[0] is False and where[3] == "delay"


def test_saved_grids_replace_their_corners_and_keep_the_rest():
    present = {("inv", "Y", "A", "combinational"): {"typ_1p20V_25C": ((1.0, 2.0), (3.0, 4.0))},
               ("ff", "Q", "CLK", "rising_edge"): {"typ_1p20V_25C": ((5.0, 6.0), (7.0, 8.0)),
                                                   "slow_1p08V_125C": ((9.0, 10.0), (11.0, 12.0))}}
    saved = {("ff", "Q", "CLK", "rising_edge"): {"slow_1p08V_125C": ([1.5, 2.5], [3.5, 4.5])},
             ("gate", "GCLK", "CLK", "combinational"): {"fast_1p32V_m40C": ([1.0, 3.0], [2.0, 4.0])}}
    merged = ccs_study.kept_with(saved, present)
    assert merged[("inv", "Y", "A", "combinational")] == present[("inv", "Y", "A", "combinational")]
    assert merged[("ff", "Q", "CLK", "rising_edge")] == {"typ_1p20V_25C": ((5.0, 6.0), (7.0, 8.0)),
                                                         "slow_1p08V_125C": ([1.5, 2.5], [3.5, 4.5])}
    assert merged[("gate", "GCLK", "CLK", "combinational")] == {"fast_1p32V_m40C": ([1.0, 3.0], [2.0, 4.0])}
    # the module's own grids are left as they were
    assert present[("ff", "Q", "CLK", "rising_edge")]["slow_1p08V_125C"] == ((9.0, 10.0), (11.0, 12.0))
