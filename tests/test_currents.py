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
