"""Stage bench of the further sequential arcs: its copies and their input sequences."""

import functools

import pytest

from unwound_rc import sequential_bench, stage_bench
from unwound_rc.characterise import load_kit


@functools.cache
def kit_library():
    return load_kit(stage_bench.DRAWN_CORNER)


def arc_copies(arc):
    thresholds = stage_bench.drawn_thresholds()
    return [copy for copy in sequential_bench.copies(kit_library(), thresholds) if copy.arc == arc]


def test_clock_arc_sets_its_data_up_before_the_measured_edge_and_lets_the_output_settle():
    arc = ("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")
    thresholds = stage_bench.drawn_thresholds()
    found = arc_copies(arc)
    assert {copy.case.output_rising for copy in found} == {True, False}
    for copy in found:
        waves, start, stop = sequential_bench.schedule(copy.case, copy.slew, thresholds,
                                                       copy.load.net.total_capacitance())
        print(copy.name, copy.load.name, copy.slew, waves)

        # D reaches the level that the measured edge stores before it, by the gap at least
        data_level = 1 if copy.case.output_rising else 0
        last_time, last_level = waves["D"][-1]
        assert last_level == data_level
        assert start - last_time >= sequential_bench.EVENT_GAP * (1 - 1e-9)
        assert waves["RESET_B"][-1][1] == 1
        assert (start, 0) in waves["CLK"] and waves["CLK"][-1][1] == 1
        assert stop - start >= sequential_bench.SETTLE

    # the edge that clocks the first level in waits for the output to settle into the wire
    wire = next(copy for copy in found if copy.load.name == "metal1_3000")
    lumped = next(copy for copy in found if copy.load.name.startswith("lumped"))
    assert wire.start - lumped.start == pytest.approx(
        sequential_bench.SETTLE_RESISTANCE * (wire.load.net.total_capacitance() - lumped.load.net.total_capacitance()))


def test_clear_arc_is_measured_on_its_one_output_edge_from_a_falling_reset():
    found = arc_copies(("sg13g2_dllrq_1", "Q", "RESET_B", "clear"))
    assert found and all(not copy.case.output_rising for copy in found)
    assert all(copy.case.measured.pin == "RESET_B" and copy.case.measured.level == 0 for copy in found)


def test_other_outputs_carry_the_load_of_the_net():
    thresholds = stage_bench.drawn_thresholds()
    copy = arc_copies(("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge"))[0]
    lines, probes = sequential_bench.copy_lines(copy, stage_bench.Circuit(
        stage_bench.BENCHES["stage_inv_1"], thresholds).ports)
    other = next(line for line in lines if line.startswith(f"c{copy.name}_q_n "))
    assert float(other.split()[-1]) == pytest.approx(copy.load.net.total_capacitance())
    assert probes[0] == f"{copy.name}_clk"
