"""Stage bench of the further sequential arcs: its copies and their input sequences."""

import functools

import pytest

from unwound_rc import sequential_bench, stage_bench
from unwound_rc.characterise import load_kit
from unwound_rc.characterise.plan import Case, Event


@functools.cache
def kit_library():
    return load_kit(stage_bench.DRAWN_CORNER)


def arc_copies(arc):
    thresholds = stage_bench.drawn_thresholds()
    return [copy for copy in sequential_bench.copies(kit_library(), thresholds) if copy.arc == arc]


def test_clock_arc_sets_its_data_up_before_the_measured_edge_and_lets_the_output_settle():
    arc = ("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")
    found = arc_copies(arc)
    assert {copy.case.output_rising for copy in found} == {True, False}
    for copy in found:
        waves = copy.waves
        print(copy.name, copy.load.name, copy.slew, waves)

        # D reaches the level that the measured edge stores before it, by the gap at least
        data_level = 1 if copy.case.output_rising else 0
        last_time, last_level = waves["D"][-1]
        assert last_level == data_level
        assert copy.start - last_time >= sequential_bench.EVENT_GAP * (1 - 1e-9)
        assert waves["RESET_B"][-1][1] == 1
        assert (copy.start, 0) in waves["CLK"] and waves["CLK"][-1][1] == 1
        assert copy.stop - copy.start >= sequential_bench.SETTLE

    # the edge that clocks the first level in waits for the output to settle into the wire
    wire = next(copy for copy in found if copy.load.name == "metal1_3000")
    clock = [time for time, _ in wire.waves["CLK"]]
    print(clock)
    assert clock[3] - clock[2] >= sequential_bench.SETTLE_RESISTANCE * wire.load.net.total_capacitance()


def test_every_measured_edge_starts_together():
    thresholds = stage_bench.drawn_thresholds()
    found = sequential_bench.copies(kit_library(), thresholds)
    assert len({copy.start for copy in found}) == 1 and len({copy.stop for copy in found}) == 1
    assert {copy.arc for copy in found} == set(sequential_bench.ARCS)


class Thresholds:
    """Ramps as long as their slews."""

    def ramp_duration(self, slew, rising):
        return slew


def case(events, output_rising=True):
    levels = {pin: 0 for pin, _, _ in events}
    return Case(output_rising, tuple(levels.items()),
                tuple(Event(pin, level, measured=number == len(events) - 1, settle=settle)
                      for number, (pin, level, settle) in enumerate(events)))


SHORT = [("A", 1, False)]
LONG = [("B", 1, True), ("C", 1, False), ("A", 1, False)]


@pytest.mark.parametrize("order", [(SHORT, LONG), (LONG, SHORT)])
def test_slots_are_counted_back_from_the_measured_edge_and_last_as_their_longest_span(order):
    gap, settle, setup = sequential_bench.EVENT_GAP, sequential_bench.SETTLE, sequential_bench.SETUP_SLEW
    entries = [(case(events), 1e-10, 1e-13) for events in order]
    timed = sequential_bench.schedules(entries, Thresholds())
    (_, first_start, first_stop), (_, second_start, second_stop) = timed
    assert first_start == second_start and first_stop == second_stop

    # B settles into 0.1 pF behind 40 kohm, C only waits the gap
    start = sequential_bench.START
    expected = start + (setup + gap + sequential_bench.SETTLE_RESISTANCE * 1e-13) + (setup + gap)
    assert first_start == pytest.approx(expected, rel=1e-12)
    assert first_stop - first_start == pytest.approx(1e-10 + settle, rel=1e-12)
    long_waves = timed[order.index(LONG)][0]
    assert long_waves["B"] == [(0.0, 0), (start, 0), (start + setup, 1)]
    assert long_waves["A"][1][0] == pytest.approx(expected, rel=1e-12) and long_waves["A"][1][1] == 0


def test_slot_takes_the_longer_of_unequal_spans_in_either_order():
    quick = case([("B", 1, False), ("A", 1, False)])
    slow = case([("B", 1, True), ("A", 1, False)])
    for entries in ([(quick, 1e-10, 1e-13), (slow, 1e-10, 1e-13)], [(slow, 1e-10, 1e-13), (quick, 1e-10, 1e-13)]):
        timed = sequential_bench.schedules(entries, Thresholds())
        assert timed[0][1] == pytest.approx(sequential_bench.START + sequential_bench.SETUP_SLEW
                                            + sequential_bench.EVENT_GAP + sequential_bench.SETTLE_RESISTANCE * 1e-13)


def test_case_whose_measured_edge_is_not_last_is_refused():
    early = Case(True, (("A", 0), ("B", 0)), (Event("A", 1, measured=True), Event("B", 1)))
    with pytest.raises(sequential_bench.SequentialBenchError, match="not the last edge"):
        sequential_bench.schedules([(early, 1e-10, 0.0)], Thresholds())
    unmeasured = Case(True, (("A", 0),), (Event("A", 1),))
    with pytest.raises(sequential_bench.SequentialBenchError, match="no measured edge"):
        sequential_bench.schedules([(unmeasured, 1e-10, 0.0)], Thresholds())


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


def test_each_arc_drives_each_load_at_its_slew_and_plays_back_the_wire():
    found = sequential_bench.copies(kit_library(), stage_bench.drawn_thresholds())
    flat = [copy for copy in found if not copy.twin]
    # four arcs with two output edges and a clear arc with one, into two loads
    assert len(flat) == (4 * 2 + 1) * 2
    assert {(copy.load.name, copy.slew) for copy in flat} == {("lumped_33f", 520e-12), ("metal1_3000", 70e-12)}
    twins = [copy for copy in found if copy.twin]
    by_name = {copy.name: copy for copy in flat}
    assert len(twins) == 2 and {twin.case.output_rising for twin in twins} == {True, False}
    for twin in twins:
        original = by_name[twin.twin]
        assert twin.arc == sequential_bench.PLAYBACK_ARC
        assert original.load.name == "metal1_3000" and (twin.arc, twin.case, twin.waves) == (
            original.arc, original.case, original.waves)


# the post's comparison on made-up waveforms

CLEAR = ("sg13g2_dllrq_1", "Q", "RESET_B", "clear")


def made_up_run(found, thresholds, vdd, late_sink=0.0):
    """Columns of ramps: each output edge centred 20 ps after its input's threshold, 40 ps long.

    The modal twins' sinks come late_sink seconds later than their flat copies'.
    """
    import numpy as np
    stop = max(copy.stop for copy in found)
    time = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    columns, probes = [time], []
    for copy in found:
        related = copy.arc[2]
        points = copy.waves[related]
        columns.append(np.interp(time, [point for point, _ in points], [level * vdd for _, level in points]))
        input_rising = copy.case.measured.level == 1
        share = thresholds.input_rise if input_rising else 1 - thresholds.input_fall
        centre = copy.start + share * thresholds.ramp_duration(copy.slew, input_rising) + 20e-12
        probes.append(f"{copy.name}_{related.lower()}")
        for port, node in enumerate(sequential_bench.net_pins(copy)):
            shift = late_sink if copy.twin and port == 1 else 0.0
            rising = np.clip((time - centre - shift + 20e-12) / 40e-12, 0.0, 1.0)
            columns.append(vdd * (rising if copy.case.output_rising else 1 - rising))
            probes.append(node)
    return probes, np.column_stack(columns)


def test_playback_compares_each_twin_with_its_own_flat_copy():
    from unwound_rc import driver
    thresholds = stage_bench.drawn_thresholds()
    found = [copy for copy in sequential_bench.copies(kit_library(), thresholds)
             if copy.arc == sequential_bench.PLAYBACK_ARC]
    assert [copy.name for copy in found if copy.twin] and all(copy.twin in {other.name for other in found}
                                                             for copy in found if copy.twin)
    liberty = driver.own_liberty(stage_bench.DRAWN_CORNER)
    vdd = 1.2
    for late, expected in ((0.0, 0.0), (1e-12, 2.0)):
        probes, data = made_up_run(found, thresholds, vdd, late)
        rows, playback = sequential_bench.compare(found, probes, data, liberty, vdd)
        worst = max(playback, key=lambda entry: entry[0])
        print(f"sink {late * 1e12:g} ps late: worst playback {worst[0]:.4f} at {worst[2]} {worst[3]}")
        # a 1 ps shift on a delay of about 20 ps meets the 0.5 ps floor
        assert worst[0] == pytest.approx(expected, abs=0.01)
        if late:
            assert (worst[2], worst[3]) == ("r1", "delay")
        assert len(rows) == 4 and all(row.driver_kind == "current" for row in rows)


def test_arc_without_ccs_vectors_stops_the_post():
    from unwound_rc import driver
    thresholds = stage_bench.drawn_thresholds()
    found = [copy for copy in sequential_bench.copies(kit_library(), thresholds) if copy.arc == CLEAR]
    liberty = driver.own_liberty(stage_bench.DRAWN_CORNER)
    liberty.library.cell("sg13g2_dllrq_1").arc("Q", "RESET_B", "clear").currents.clear()
    probes, data = made_up_run(found, thresholds, 1.2)
    with pytest.raises(sequential_bench.SequentialBenchError, match="timed by the thevenin driver"):
        sequential_bench.compare(found, probes, data, liberty, 1.2)


def test_columns_that_do_not_match_the_probes_are_refused():
    from unwound_rc import driver
    thresholds = stage_bench.drawn_thresholds()
    found = [copy for copy in sequential_bench.copies(kit_library(), thresholds) if copy.arc == CLEAR]
    probes, data = made_up_run(found, thresholds, 1.2)
    with pytest.raises(sequential_bench.SequentialBenchError, match="columns for"):
        sequential_bench.compare(found, probes, data[:, :-1], driver.own_liberty(stage_bench.DRAWN_CORNER), 1.2)


def test_case_without_a_level_for_an_input_is_refused(monkeypatch):
    plan_of = sequential_bench.arc_plan

    def short(kit_library, arc):
        found = plan_of(kit_library, arc)
        for rising, cases in found.cases.items():
            found.cases[rising] = [Case(case.output_rising, tuple(item for item in case.initial if item[0] != "D"),
                                        case.events) for case in cases]
        return found
    monkeypatch.setattr(sequential_bench, "arc_plan", short)
    with pytest.raises(sequential_bench.SequentialBenchError, match="no level for input D"):
        sequential_bench.copies(kit_library(), stage_bench.drawn_thresholds())
