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
