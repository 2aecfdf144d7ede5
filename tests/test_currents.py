"""Deck layout of the CCS families: a sequential arc takes a deck for each slew and load."""

from dataclasses import dataclass

import pytest

from unwound_rc import kit
from unwound_rc.characterise.currents import CurrentBench
from unwound_rc.characterise.measure import Thresholds
from unwound_rc.characterise.plan import ArcPlan, Case, Event
from unwound_rc.characterise.simulate import CharacteriseError


@dataclass
class Header:
    input_threshold_pct_rise: float = 50.0
    input_threshold_pct_fall: float = 50.0
    output_threshold_pct_rise: float = 50.0
    output_threshold_pct_fall: float = 50.0
    slew_lower_threshold_pct_rise: float = 20.0
    slew_lower_threshold_pct_fall: float = 20.0
    slew_upper_threshold_pct_rise: float = 80.0
    slew_upper_threshold_pct_fall: float = 80.0
    slew_derate_from_library: float = 1.0


class Pool:
    """Records the jobs and the columns that each job's output must have."""

    def __init__(self):
        self.batches = []

    def run(self, jobs, columns):
        self.batches.append(([job.name for job in jobs], columns))
        raise StopIteration


class Bench:
    cell = "sg13g2_dfrbp_2"
    ports = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]
    inputs = ["CLK", "D", "RESET_B"]
    netlist = "cells.cdl"

    def __init__(self):
        self.corner = kit.corner("typ_1p20V_25C")
        self.pool = Pool()
        self.thresholds = None

    def schedule(self, case, slew, load=0.0):
        waves = {pin: [(0.0, level)] for pin, level in case.initial}
        return waves, 1e-9, 2e-9 + 40e3 * load


def plan(setting_up):
    cases = {}
    for rising in (True, False):
        initial = (("CLK", 0), ("D", int(rising)), ("RESET_B", 1))
        events = (Event("CLK", 1, settle=True), Event("CLK", 0)) if setting_up else ()
        events += (Event("CLK", 1, measured=True),)
        cases[rising] = [Case(rising, initial, events)]
    return ArcPlan("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge", "non_unate", ["CLK", "D", "RESET_B"], cases)


@pytest.mark.parametrize("setting_up, names, columns", [
    (True, ["sg13g2_dfrbp_2_ccs_CLK_Q_0_0", "sg13g2_dfrbp_2_ccs_CLK_Q_0_1", "sg13g2_dfrbp_2_ccs_CLK_Q_0_2",
            "sg13g2_dfrbp_2_ccs_CLK_Q_1_0", "sg13g2_dfrbp_2_ccs_CLK_Q_1_1", "sg13g2_dfrbp_2_ccs_CLK_Q_1_2"], 7),
    (False, ["sg13g2_dfrbp_2_ccs_CLK_Q_0", "sg13g2_dfrbp_2_ccs_CLK_Q_1"], 19)])
def test_decks_of_a_family(setting_up, names, columns):
    bench = Bench()
    currents = CurrentBench(bench, plan(setting_up))
    assert currents.sequential is setting_up
    with pytest.raises(StopIteration):
        currents.simulate([0.1e-9, 0.5e-9], [1e-15, 10e-15, 100e-15])
    # a time column, then input, output and current of each copy: one load and two edges a deck,
    # or three loads and two edges
    assert bench.pool.batches == [(names, columns)]


def test_a_sequential_deck_ends_after_its_own_load_settles():
    bench = Bench()
    currents = CurrentBench(bench, plan(True))
    small, _ = currents.deck(0.1e-9, [1e-15])
    large, copies = currents.deck(0.1e-9, [100e-15])
    assert [copy.load for copy, _ in copies] == [100e-15, 100e-15]
    assert [copy.case.output_rising for copy, _ in copies] == [True, False]

    def stop(text):
        return float(next(line for line in text.splitlines() if line.strip().startswith("tran ")).split()[2])
    # 2 ns + 40 kohm x load from the schedule, then SETTLE_TIME and 70 kohm x load for the vector
    print(stop(small), stop(large))
    assert stop(large) - stop(small) == pytest.approx(110e3 * 99e-15, rel=1e-6)


def test_a_clear_arc_takes_its_one_edge():
    bench = Bench()
    clear = plan(True)
    clear.cases[True] = []
    currents = CurrentBench(bench, clear)
    assert currents.edges == [False]
    _, copies = currents.deck(0.1e-9, [1e-15, 5e-15])
    assert [copy.case.output_rising for copy, _ in copies] == [False, False]
    with pytest.raises(StopIteration):
        currents.simulate([0.1e-9], [1e-15])
    # a time column, then input, output and current of one copy
    assert bench.pool.batches == [(["sg13g2_dfrbp_2_ccs_CLK_Q_0_0"], 4)]


def test_an_arc_without_a_side_state_is_refused():
    empty = plan(True)
    empty.cases = {True: [], False: []}
    with pytest.raises(CharacteriseError, match="no side state for either output edge"):
        CurrentBench(Bench(), empty)


def test_other_outputs_carry_the_measured_load():
    # Q_N of the flip-flop is loaded as Q is, as in the delay runs and the stage benches
    currents = CurrentBench(Bench(), plan(True))
    text, copies = currents.deck(0.1e-9, [10e-15])
    for copy, _ in copies:
        line = next(line for line in text.splitlines() if line.startswith(f"c{copy.name}_q_n "))
        assert float(line.split()[-1]) == pytest.approx(10e-15)
        load = next(line for line in text.splitlines() if line.startswith(f"c{copy.name}_load "))
        assert float(load.split()[-1]) == pytest.approx(10e-15)


def test_currents_command_refuses_a_missing_fragment(tmp_path, capsys):
    from unwound_rc import cli
    code = cli.main(["currents", "--corner", "typ_1p20V_25C", "--cells", "sg13g2_dfrbp_2",
                     "--lib-dir", str(tmp_path), "--build", str(tmp_path / "build"), "--no-merge"])
    assert code == 1
    assert "characterise the cell first" in capsys.readouterr().err


def test_currents_command_refuses_a_cell_without_a_ccs_grid(tmp_path, capsys):
    from unwound_rc import cli
    fragment = tmp_path / "typ_1p20V_25C" / "cells" / "sg13g2_buf_1.lib"
    fragment.parent.mkdir(parents=True)
    fragment.write_text("cell (sg13g2_buf_1) {\n}\n")
    code = cli.main(["currents", "--corner", "typ_1p20V_25C", "--cells", "sg13g2_buf_1",
                     "--lib-dir", str(tmp_path), "--build", str(tmp_path / "build"), "--no-merge", "--workers", "1"])
    assert code == 1
    assert "sg13g2_buf_1 has no arc with a CCS grid at typ_1p20V_25C" in capsys.readouterr().err
    assert fragment.read_text() == "cell (sg13g2_buf_1) {\n}\n"


# the side state and the family of the real arcs

def kit_plans():
    from unwound_rc import sequential_bench, stage_bench
    from unwound_rc.characterise import load_kit
    kit_library = load_kit(stage_bench.DRAWN_CORNER)
    return kit_library, {arc: sequential_bench.arc_plan(kit_library, arc) for arc in sequential_bench.ARCS}


def test_every_bench_arc_is_sequential_and_the_ring_arcs_are_not():
    from unwound_rc.characterise.plan import plan_arc
    kit_library, plans = kit_plans()
    for arc, arc_plan in plans.items():
        assert CurrentBench(Bench(), arc_plan).sequential, arc
    for cell, pin, related in (("sg13g2_inv_1", "Y", "A"), ("sg13g2_dlhq_1", "Q", "D")):
        cell_group = kit_library.cell(cell)
        assert not CurrentBench(Bench(), plan_arc(cell_group, cell_group.arc(pin, related))).sequential

    # one setting-up edge is enough
    two = plan(False)
    two.cases[True] = [Case(True, two.cases[True][0].initial, (Event("CLK", 0), Event("CLK", 1, measured=True)))]
    assert CurrentBench(Bench(), two).sequential


def test_ccs_decks_and_the_bench_take_the_same_side_state():
    from unwound_rc import sequential_bench, stage_bench
    from unwound_rc.characterise.plan import input_pins
    from unwound_rc.characterise.simulate import CellBench
    kit_library, plans = kit_plans()
    thresholds = stage_bench.drawn_thresholds()
    benched = {}
    for copy in sequential_bench.copies(kit_library, thresholds):
        benched.setdefault(copy.arc, set()).add(copy.case)
    for arc, arc_plan in plans.items():
        cell = kit_library.cell(arc[0])
        bench = CellBench(stage_bench.DRAWN_CORNER, arc[0], input_pins(cell), thresholds, None)
        _, copies = CurrentBench(bench, arc_plan).deck(100e-12, [10e-15])
        print(arc, [dict(copy.case.initial) for copy, _ in copies])
        assert {copy.case for copy, _ in copies} == benched[arc]


def test_sequential_family_lies_on_the_template_and_the_ring_family_is_dense():
    from unwound_rc.characterise import ccs_study
    currents, _, slews, loads = ccs_study.current_bench("sg13g2_slgcp_1", "GCLK", "CLK", "combinational",
                                                        "typ_1p20V_25C", None)
    assert currents.sequential and (len(slews), len(loads)) == (7, 11)
    assert (slews[0], slews[-1], loads[0], loads[-1]) == (18.6e-12, 2.507e-9, 1e-15, 300e-15)
    currents, _, slews, loads = ccs_study.current_bench("sg13g2_inv_1", "Y", "A", "combinational",
                                                        "typ_1p20V_25C", None)
    assert not currents.sequential and (len(slews), len(loads)) == (19, 29)
    assert (loads[0], loads[-1]) == (0.5e-15, 600e-15)


def test_conditional_arc_takes_no_ccs_grid():
    from unwound_rc.characterise import _current_grid, load_kit
    cell = load_kit("typ_1p20V_25C").cell("sg13g2_sdfbbp_1")
    conditional = cell.arc("Q", "CLK", "rising_edge", when="SCE")
    plain = cell.arc("Q", "CLK", "rising_edge")
    assert conditional.when and _current_grid("sg13g2_sdfbbp_1", conditional, "typ_1p20V_25C") is None
    assert _current_grid("sg13g2_sdfbbp_1", plain, "typ_1p20V_25C") is not None


def test_each_copy_is_cut_from_its_own_columns():
    import numpy as np
    from unwound_rc.characterise import load_kit
    from unwound_rc.characterise.currents import Copy

    # two copies of a rising output into 10 and 40 fF behind 5 kohm, after a 100 ps input ramp
    header = load_kit("typ_1p20V_25C").header
    bench = Bench()
    bench.thresholds = Thresholds.from_header(header)
    vdd, slew, start = bench.corner.vdd, 100e-12, 1e-9
    duration = bench.thresholds.ramp_duration(slew, True)
    currents = CurrentBench(bench, plan(False))
    time = np.linspace(0.0, 6e-9, 60001)
    ramp = np.clip((time - start) / duration, 0.0, 1.0) * vdd
    columns, copies = [time], []
    for number, load in enumerate((10e-15, 40e-15)):
        tau = 5e3 * load
        after = np.maximum(time - start - duration / 2, 0.0)
        output = vdd * (1 - np.exp(-after / tau))
        current = load * vdd / tau * np.exp(-after / tau) * (after > 0)
        columns += [ramp, output, current]
        copies.append((Copy(f"c{number}", currents.plan.cases[True][0], slew, load), start))
    data = np.column_stack(columns)
    found = currents.extract([("deck", copies, data)], header)
    charges = [float(np.trapezoid(vector.currents, vector.times)) for vector in found[True]]
    print([f"{charge * 1e15:.3f} fC" for charge in charges])
    assert charges == pytest.approx([10e-15 * vdd, 40e-15 * vdd], rel=0.02)
