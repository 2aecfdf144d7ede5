"""Side states kept for refinement, and arcs that share a grid."""

import pytest

from unwound_rc.characterise import load_kit, sides
from unwound_rc.characterise.plan import ArcPlan, Case, Event, plan_arc

PS = 1e-12
SLEWS = [20 * PS, 300 * PS, 2000 * PS]
LOADS = [1e-15, 50e-15, 300e-15]


class Bench:
    """Delays of each case from a function of (state, slew, load); every slew is 50 ps."""

    def __init__(self, delay):
        self.delay = delay
        self.runs = set()

    def case_points(self, plan, points):
        found = []
        for point in points:
            entries = []
            for cases in plan.cases.values():
                for case in cases:
                    self.runs.add((case.initial, case.events, point))
                    entries.append((case.output_rising, self.delay(dict(case.initial)["A"], *point), 50 * PS))
            found.append(entries)
        return found

    def delay_points(self, plan, points):
        return [sides.slowest(entries) for entries in self.case_points(plan, points)]


def clear_plan(states=4):
    cases = [Case(False, (("A", state), ("R", 1)), (Event("R", 0, True),)) for state in range(states)]
    return ArcPlan("cell", "Q", "R", "clear", "positive_unate", ["A", "R"], {True: [], False: cases})


def kept_states(plan):
    return [dict(case.initial)["A"] for cases in plan.cases.values() for case in cases]


def test_one_state_kept_where_it_is_slowest_everywhere():
    bench = Bench(lambda state, slew, load: 100 * PS + state * 1 * PS)
    plan, record = sides.screen(bench, clear_plan(), SLEWS, LOADS)
    print(f"kept {record.kept} of {record.cases}: states {kept_states(plan)}")
    assert kept_states(plan) == [3] and (record.kept, record.cases) == (1, 4)


def test_second_state_kept_just_past_the_screening_share():
    # state 1 is slowest at the large slews, by 0.126 ps, just past 0.25 of 0.5 ps, and state 3 elsewhere
    def delay(state, slew, load):
        if slew > 1e-9:
            return 30 * PS + {1: 0.126 * PS}.get(state, 0.0)
        return 30 * PS + state * 0.01 * PS

    plan, _ = sides.screen(Bench(delay), clear_plan(), SLEWS, LOADS)
    assert sorted(kept_states(plan)) == [1, 3]

    # 0.124 ps is within the share, and one state serves
    def close(state, slew, load):
        return delay(state, slew, load) - (0.002 * PS if state == 1 else 0.0)

    assert len(kept_states(sides.screen(Bench(close), clear_plan(), SLEWS, LOADS)[0])) == 1


def test_state_that_another_arc_runs_is_preferred_within_the_share():
    bench = Bench(lambda state, slew, load: 100 * PS + (0.1 * PS if state == 3 else 0.0))
    preferred = {(case.initial, case.events) for case in clear_plan().cases[False][:1]}
    plan, _ = sides.screen(bench, clear_plan(), SLEWS, LOADS, preferred)
    assert kept_states(plan) == [0]


def test_check_adds_the_state_that_beats_the_kept_ones_between_screening_points():
    # state 2 is 2 ps slower inside the first grid cell, where no screening point lies
    def delay(state, slew, load):
        inside = SLEWS[0] < slew < SLEWS[1] and LOADS[0] < load < LOADS[1]
        return 100 * PS + (state == 3) * 0.2 * PS + (state == 2 and inside) * 2 * PS

    bench = Bench(delay)
    full = clear_plan()
    reduced, record = sides.screen(bench, full, SLEWS, LOADS)
    assert kept_states(reduced) == [3]
    wider = sides.check(bench, full, reduced, SLEWS, LOADS, record)
    print(f"check: {record.check_ratio:.2f} at {record.check_at}")
    # 102 ps against 100.2 ps, over 1% of 102 ps
    assert record.check_ratio == pytest.approx(1.8 / 1.02, rel=1e-6)
    assert sorted(kept_states(wider)) == [2, 3]


def test_plan_with_one_state_an_edge_is_not_screened():
    bench = Bench(lambda state, slew, load: 100 * PS)
    plan = clear_plan(states=1)
    kept, record = sides.screen(bench, plan, SLEWS, LOADS)
    assert kept is plan and bench.runs == set() and (record.kept, record.cases) == (1, 1)


def test_scan_flip_flop_arcs_share_three_grids():
    kit_library = load_kit("typ_1p20V_25C")
    cell = kit_library.cell("sg13g2_sdfbbp_1")
    plans = [plan_arc(cell, arc) for arc in cell.arcs if arc.timing_type in ("rising_edge", "clear", "preset")]
    groups = sides.grid_groups([(plan, SLEWS, LOADS) for plan in plans])
    print([[plans[index].key for index in group] for group in groups])
    assert [[plans[index].key for index in group] for group in groups] == [
        ["CLK-Q/rising_edge when SCE", "CLK-Q/rising_edge", "CLK-Q_N/rising_edge when SCE", "CLK-Q_N/rising_edge"],
        ["RESET_B-Q/clear", "RESET_B-Q_N/preset"],
        ["SET_B-Q/preset", "SET_B-Q_N/clear"],
    ]

    # a different starting grid keeps an arc on its own
    entries = [(plan, SLEWS, LOADS) for plan in plans]
    entries[1] = (plans[1], SLEWS[:2], LOADS)
    assert sides.grid_groups(entries)[:2] == [[0, 4, 5], [1]]


def test_latch_clear_and_preset_arcs_keep_their_own_grids():
    # the clear arc stores a one and the preset arc releases the reset, so no run serves both
    cell = load_kit("typ_1p20V_25C").cell("sg13g2_dllrq_1")
    plans = [plan_arc(cell, cell.arc("Q", "RESET_B", kind)) for kind in ("clear", "preset")]
    assert sides.grid_groups([(plan, SLEWS, LOADS) for plan in plans]) == [[0], [1]]
