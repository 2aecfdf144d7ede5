"""Plans of flip-flop and latch arcs with clear and preset."""

import dataclasses
import re
from pathlib import Path

import pytest

from unwound_rc.characterise import characterise_cell, load_kit
from unwound_rc.characterise.measure import Thresholds
from unwound_rc.characterise.plan import Event, PlanError, input_pins, plan_arc, storage_of
from unwound_rc.characterise.simulate import EVENT_GAP, SETTLE_RESISTANCE, START, CellBench
from unwound_rc.liberty import read_library
from unwound_rc.spice import SpicePool

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def kit_library():
    return load_kit(CORNER)


def plan_of(kit_library, cell, pin, related, timing_type, when=None):
    library_cell = kit_library.cell(cell)
    plan = plan_arc(library_cell, library_cell.arc(pin, related, timing_type, when=when))
    for output_rising, cases in plan.cases.items():
        for case in cases:
            steps = ", ".join(f"{event.pin}={event.level}{' measured' if event.measured else ''}"
                              for event in case.events)
            edge = "rise" if output_rising else "fall"
            print(f"{cell} {plan.key} {edge}: {dict(case.initial)} then {steps}")
    return plan


def sequences(plan, output_rising):
    return [(dict(case.initial), case.events) for case in plan.cases[output_rising]]


# storage groups

def test_storage_groups_of_the_kit(kit_library):
    flip_flop = storage_of(kit_library.cell("sg13g2_dfrbp_2"))
    latch = storage_of(kit_library.cell("sg13g2_dllrq_1"))
    print(f"dfrbp_2: {flip_flop.kind} clocked_on {flip_flop.clock.text}, clear {flip_flop.clear.text}")
    print(f"dllrq_1: {latch.kind} enable {latch.clock.text}, clear {latch.clear.text}")
    assert (flip_flop.kind, flip_flop.state, flip_flop.inverse) == ("ff", "IQ", "IQN")
    assert (flip_flop.clock.text, flip_flop.data.text, flip_flop.clear.text) == ("CLK", "D", "!RESET_B")
    assert flip_flop.preset is None
    assert (latch.kind, latch.clock.text, latch.data.text, latch.clear.text) == \
        ("latch", "!GATE_N", "D", "!RESET_B")


def test_flip_flop_moves_only_on_the_clock_edge(kit_library):
    flip_flop = storage_of(kit_library.cell("sg13g2_dfrbp_2"))
    low, high = {"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1}
    assert flip_flop.next(0, low, high) == 1
    assert flip_flop.next(0, high, {**high, "D": 0}) == 0
    assert flip_flop.next(1, high, low) == 1
    assert flip_flop.next(1, high, {**high, "RESET_B": 0}) == 0


def test_latch_follows_data_while_open(kit_library):
    latch = storage_of(kit_library.cell("sg13g2_dllrq_1"))
    open_gate = {"D": 0, "GATE_N": 0, "RESET_B": 1}
    assert latch.forced(open_gate) == 0
    assert latch.forced({**open_gate, "GATE_N": 1}) is None
    assert latch.forced({**open_gate, "D": 1, "RESET_B": 0}) == 0


# sg13g2_dfrbp_2: ff (IQ, IQN) clocked_on CLK, next_state D, clear !RESET_B; Q is IQ, Q_N is IQN

def test_flip_flop_clock_arc_stores_the_other_level_first(kit_library):
    plan = plan_of(kit_library, "sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")
    assert sequences(plan, True) == [({"CLK": 0, "D": 0, "RESET_B": 1},
                                      (Event("CLK", 1, settle=True), Event("CLK", 0), Event("D", 1),
                                       Event("CLK", 1, True)))]
    assert sequences(plan, False) == [({"CLK": 0, "D": 1, "RESET_B": 1},
                                       (Event("CLK", 1, settle=True), Event("CLK", 0), Event("D", 0),
                                        Event("CLK", 1, True)))]
    assert plan.tables == ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def test_flip_flop_inverse_output_switches_the_other_way(kit_library):
    plan = plan_of(kit_library, "sg13g2_dfrbp_2", "Q_N", "CLK", "rising_edge")
    rise, = plan.cases[True]
    fall, = plan.cases[False]
    assert dict(rise.initial) == {"CLK": 0, "D": 1, "RESET_B": 1}
    assert rise.events == (Event("CLK", 1, settle=True), Event("CLK", 0), Event("D", 0),
                           Event("CLK", 1, True))
    assert dict(fall.initial) == {"CLK": 0, "D": 0, "RESET_B": 1}
    assert fall.events == (Event("CLK", 1, settle=True), Event("CLK", 0), Event("D", 1),
                           Event("CLK", 1, True))


# the clear arc of Q and the preset arc of Q_N store a one, then reset falls in each clock and data state
RESET_FROM_EVERY_STATE = [
    ({"CLK": 0, "D": 1, "RESET_B": 1}, (Event("CLK", 1, settle=True), Event("CLK", 0), Event("D", 0),
                                        Event("RESET_B", 0, True))),
    ({"CLK": 0, "D": 1, "RESET_B": 1}, (Event("CLK", 1, settle=True), Event("CLK", 0),
                                        Event("RESET_B", 0, True))),
    ({"CLK": 0, "D": 1, "RESET_B": 1}, (Event("CLK", 1, settle=True), Event("D", 0),
                                        Event("RESET_B", 0, True))),
    ({"CLK": 0, "D": 1, "RESET_B": 1}, (Event("CLK", 1, settle=True), Event("RESET_B", 0, True))),
]


def test_flip_flop_clear_arc_measures_the_falling_output_only(kit_library):
    plan = plan_of(kit_library, "sg13g2_dfrbp_2", "Q", "RESET_B", "clear")
    assert sequences(plan, False) == RESET_FROM_EVERY_STATE
    assert plan.cases[True] == []
    assert plan.tables == ("cell_fall", "fall_transition")


def test_flip_flop_preset_arc_measures_the_rising_inverse_output_only(kit_library):
    plan = plan_of(kit_library, "sg13g2_dfrbp_2", "Q_N", "RESET_B", "preset")
    assert sequences(plan, True) == RESET_FROM_EVERY_STATE
    assert plan.cases[False] == []
    assert plan.tables == ("cell_rise", "rise_transition")


# sg13g2_dllrq_1: latch (IQ, IQN) enable !GATE_N, data_in D, clear !RESET_B; Q is IQ

def test_low_enable_latch_data_arc_holds_reset_inactive(kit_library):
    plan = plan_of(kit_library, "sg13g2_dllrq_1", "Q", "D", "combinational")
    assert sequences(plan, True) == [({"D": 0, "GATE_N": 0, "RESET_B": 1}, (Event("D", 1, True),))]
    assert sequences(plan, False) == [({"D": 1, "GATE_N": 0, "RESET_B": 1}, (Event("D", 0, True),))]


def test_low_enable_latch_gate_arc_opens_on_the_falling_edge(kit_library):
    plan = plan_of(kit_library, "sg13g2_dllrq_1", "Q", "GATE_N", "falling_edge")
    assert sequences(plan, True) == [({"D": 0, "GATE_N": 0, "RESET_B": 1},
                                      (Event("GATE_N", 1), Event("D", 1), Event("GATE_N", 0, True)))]
    assert sequences(plan, False) == [({"D": 1, "GATE_N": 0, "RESET_B": 1},
                                       (Event("GATE_N", 1), Event("D", 0), Event("GATE_N", 0, True)))]


def test_latch_clear_arc_holds_a_one_closed_or_open(kit_library):
    plan = plan_of(kit_library, "sg13g2_dllrq_1", "Q", "RESET_B", "clear")
    assert sequences(plan, False) == [
        ({"D": 1, "GATE_N": 0, "RESET_B": 1},
         (Event("GATE_N", 1), Event("D", 0), Event("RESET_B", 0, True))),
        ({"D": 1, "GATE_N": 0, "RESET_B": 1}, (Event("RESET_B", 0, True),)),
        ({"D": 1, "GATE_N": 0, "RESET_B": 1}, (Event("GATE_N", 1), Event("RESET_B", 0, True))),
    ]
    assert plan.tables == ("cell_fall", "fall_transition")


def test_latch_preset_arc_is_the_release_of_reset_into_an_open_latch(kit_library):
    # the kit files the rise of Q on the release of reset, with the latch open and D high, as preset
    plan = plan_of(kit_library, "sg13g2_dllrq_1", "Q", "RESET_B", "preset")
    assert sequences(plan, True) == [({"D": 1, "GATE_N": 0, "RESET_B": 0}, (Event("RESET_B", 1, True),))]
    assert plan.tables == ("cell_rise", "rise_transition")


# sg13g2_slgcp_1: statetable ("CLK GATE SCE", "int_GATE") that follows GATE+SCE while CLK is low,
# and GCLK is CLK * int_GATE

def test_clock_gate_passes_the_clock_while_enabled(kit_library):
    plan = plan_of(kit_library, "sg13g2_slgcp_1", "GCLK", "CLK", "combinational")
    assert sequences(plan, True) == [
        ({"CLK": 0, "GATE": 0, "SCE": 1}, (Event("CLK", 1, True),)),
        ({"CLK": 0, "GATE": 1, "SCE": 0}, (Event("CLK", 1, True),)),
        ({"CLK": 0, "GATE": 1, "SCE": 1}, (Event("CLK", 1, True),)),
    ]

    # the enable is stored while the clock is high, so the fall is timed in every enable state
    assert sequences(plan, False) == [
        ({"CLK": 0, "GATE": 0, "SCE": 1},
         (Event("CLK", 1, settle=True), Event("SCE", 0), Event("CLK", 0, True))),
        ({"CLK": 0, "GATE": 0, "SCE": 1}, (Event("CLK", 1, settle=True), Event("CLK", 0, True))),
        ({"CLK": 0, "GATE": 1, "SCE": 0}, (Event("CLK", 1, settle=True), Event("CLK", 0, True))),
        ({"CLK": 0, "GATE": 1, "SCE": 1}, (Event("CLK", 1, settle=True), Event("CLK", 0, True))),
    ]


# what is not supported

EDGE_STATETABLE = """
  cell (edge_table) {
    statetable ("CK D", "IQ") {
      table : "R L : - : L, R H : - : H, ~R - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
      }
    }
    pin (CK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
  }
"""


def test_statetable_with_edges_is_refused(tmp_path):
    small = (ROOT / "tests" / "cases" / "small.lib").read_text()
    header = small[:small.index("  cell (")]
    (tmp_path / "edge.lib").write_text(header + EDGE_STATETABLE + "}\n")
    cell = read_library(tmp_path / "edge.lib").cell("edge_table")
    with pytest.raises(PlanError, match="edge_table: statetable row 'R L : - : L' is not a latch row"):
        plan_arc(cell, cell.arc("Q", "CK", "rising_edge"))


# conditions of an arc

def test_conditional_clock_arc_keeps_the_states_its_when_allows(kit_library):
    conditional = plan_of(kit_library, "sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge", when="SCE")
    plain = plan_of(kit_library, "sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge")
    assert conditional.key == "CLK-Q/rising_edge when SCE" and plain.key == "CLK-Q/rising_edge"
    for output_rising in (True, False):
        levels = [at_measured_edge(levels, events) for levels, events in sequences(conditional, output_rising)]
        assert len(levels) == 2 and all(state["SCE"] == 1 for state in levels)
        assert len(plain.cases[output_rising]) == 4
        assert set(conditional.cases[output_rising]) < set(plain.cases[output_rising])

    # scan data is stored through the scan input with the clock edge as the measured event
    assert sequences(conditional, True)[0] == (
        {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1, "SET_B": 1},
        (Event("CLK", 1, settle=True), Event("CLK", 0), Event("SCD", 1), Event("CLK", 1, True)))


def at_measured_edge(levels, events):
    levels = dict(levels)
    for event in events[:-1]:
        levels[event.pin] = event.level
    return levels


def with_condition(kit_library, when):
    cell = kit_library.cell("sg13g2_sdfbbp_1")
    return cell, dataclasses.replace(cell.arc("Q", "CLK", "rising_edge"), when=when)


@pytest.mark.parametrize("when, message", [
    # a preset that acts holds Q high, so the clock cannot move it
    ("!SET_B", "no state that when !SET_B allows lets CLK rising_edge make Q rise"),
    ("SCE & !SCE", "arc CLK-Q/rising_edge when SCE & !SCE: no side state meets the condition"),
    ("CLK", "arc CLK-Q/rising_edge when CLK names CLK, which is not a side input"),
    ("SCE & SCAN", "arc CLK-Q/rising_edge when SCE & SCAN names SCAN, which is not a side input"),
    ("SCE &", "arc CLK-Q/rising_edge when SCE &: unexpected None"),
])
def test_when_that_the_side_inputs_contradict_is_refused(kit_library, when, message):
    cell, arc = with_condition(kit_library, when)
    with pytest.raises(PlanError, match=re.escape(f"sg13g2_sdfbbp_1: {message}")):
        plan_arc(cell, arc)


class NoRuns:
    """A pool that fails the test if anything is simulated."""

    def run(self, jobs, columns):
        pytest.fail(f"{len(jobs)} decks simulated before the refusal")


def test_refused_when_costs_no_simulation(kit_library):
    # the contradicting arc comes last, after arcs that plan well
    cell, arc = with_condition(kit_library, "!RESET_B")
    arcs = [found for found in cell.arcs if found is not cell.arc("Q", "CLK", "rising_edge")] + [arc]
    library = dataclasses.replace(kit_library, cells={cell.name: dataclasses.replace(cell, arcs=arcs)})
    with pytest.raises(PlanError, match=re.escape("when !RESET_B allows lets CLK rising_edge make Q")):
        characterise_cell(library, cell.name, CORNER, NoRuns(), log=lambda text: None)


# clear and preset acting together

def test_scan_flip_flop_reads_its_clear_and_preset_levels(kit_library):
    storage = storage_of(kit_library.cell("sg13g2_sdfbbp_1"))
    both = {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}
    assert (storage.clear.text, storage.preset.text) == ("!RESET_B", "!SET_B")
    assert storage.clear_preset == (1, 0)
    assert storage.forced(both) == 1 and storage.inverse_level(both, 1) == 0
    assert storage.next(0, {**both, "SET_B": 1}, both) == 1
    assert storage.next(1, both, {**both, "SET_B": 1}) == 0


def test_preset_arc_leaves_out_the_preset_against_an_acting_clear(kit_library):
    # SET_B falling while RESET_B is low moves Q up and Q_N down, as clear_preset_var1 and 2 say,
    # but the kit's tables leave that edge out and signoff does not judge it
    for pin, timing_type, output_rising in (("Q", "preset", True), ("Q_N", "clear", False)):
        plan = plan_of(kit_library, "sg13g2_sdfbbp_1", pin, "SET_B", timing_type)
        levels = [at_measured_edge(levels, events) for levels, events in sequences(plan, output_rising)]
        assert len(levels) == 16 and all(state["RESET_B"] == 1 for state in levels)
        assert plan.cases[not output_rising] == []


def test_clear_arc_leaves_out_an_acting_preset(kit_library):
    # with SET_B low, Q stays high through the clear, as clear_preset_var1 says
    for pin, timing_type, output_rising in (("Q", "clear", False), ("Q_N", "preset", True)):
        plan = plan_of(kit_library, "sg13g2_sdfbbp_1", pin, "RESET_B", timing_type)
        assert len(plan.cases[output_rising]) == 16
        assert all(dict(case.initial)["SET_B"] == 1 for case in plan.cases[output_rising])
        assert plan.cases[not output_rising] == []


CLEAR_PRESET = (ROOT / "tests" / "cases" / "clear_preset_ff.lib").read_text()


def clear_preset_cell(tmp_path, first, second):
    text = CLEAR_PRESET.replace("clear_preset_var1 : L;", first).replace("clear_preset_var2 : L;", second)
    (tmp_path / "clear_preset.lib").write_text(text)
    return read_library(tmp_path / "clear_preset.lib").cell("ff_clear_preset")


def test_both_low_levels_hold_both_outputs_low(tmp_path):
    cell = clear_preset_cell(tmp_path, "clear_preset_var1 : L;", "clear_preset_var2 : L;")
    storage = storage_of(cell)
    both = {"CK": 0, "D": 1, "R_N": 0, "S_N": 0}
    assert storage.clear_preset == (0, 0)
    assert storage.forced(both) == 0 and storage.inverse_level(both, 0) == 0

    # releasing the clear leaves the preset alone, and Q rises
    assert storage.next(0, both, {**both, "R_N": 1}) == 1
    clear = plan_arc(cell, cell.arc("QN", "S_N", "clear"))
    assert [dict(case.initial)["R_N"] for case in clear.cases[False]] == [1] * 4


def test_unknown_levels_leave_the_acting_pair_undefined(tmp_path):
    cell = clear_preset_cell(tmp_path, "clear_preset_var1 : X;", "clear_preset_var2 : X;")
    storage = storage_of(cell)
    both = {"CK": 0, "D": 1, "R_N": 0, "S_N": 0}
    assert storage.clear_preset is None
    assert storage.forced(both) is None and storage.next(1, {**both, "S_N": 1}, both) is None


@pytest.mark.parametrize("first, second, message", [
    ("clear_preset_var1 : H;", "", "ff group gives clear_preset_var1 without the other"),
    ("", "clear_preset_var2 : H;", "ff group gives clear_preset_var2 without the other"),
    ("clear_preset_var1 : T;", "clear_preset_var2 : L;", "clear_preset_var1 T is not supported"),
    ("clear_preset_var1 : H;", "clear_preset_var2 : N;", "clear_preset_var2 N is not supported"),
])
def test_clear_preset_levels_out_of_reach_are_refused(tmp_path, first, second, message):
    cell = clear_preset_cell(tmp_path, first, second)
    with pytest.raises(PlanError, match=f"ff_clear_preset: {message}"):
        storage_of(cell)


@pytest.mark.parametrize("pin, related, timing_type", [
    ("D", "CLK", "setup_rising"),
    ("RESET_B", "CLK", "recovery_rising"),
    ("CLK", "CLK", "min_pulse_width"),
])
def test_constraint_timing_type_is_refused(kit_library, pin, related, timing_type):
    cell = kit_library.cell("sg13g2_dfrbp_2")
    with pytest.raises(PlanError, match=f"timing type {timing_type}"):
        plan_arc(cell, cell.arc(pin, related, timing_type))


# waveforms

def test_flip_flop_waits_for_the_stored_level_to_settle(kit_library):
    cell = kit_library.cell("sg13g2_dfrbp_2")
    thresholds = Thresholds.from_header(kit_library.header)
    bench = CellBench(CORNER, cell.name, input_pins(cell), thresholds, pool=None)
    case, = plan_arc(cell, cell.arc("Q", "CLK", "rising_edge")).cases[True]
    slew, load = 100e-12, 0.3e-12
    _, start, _ = bench.schedule(case, slew, load)
    ramp = thresholds.ramp_duration(20e-12, True)
    expected = START + 3 * (ramp + EVENT_GAP) + SETTLE_RESISTANCE * load
    print(f"measured clock edge at {start * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert start == pytest.approx(expected, rel=1e-12)


def test_latch_waveforms_do_not_depend_on_the_load(kit_library):
    cell = kit_library.cell("sg13g2_dlhq_1")
    bench = CellBench(CORNER, cell.name, input_pins(cell), Thresholds.from_header(kit_library.header),
                      pool=None)
    case, = plan_arc(cell, cell.arc("Q", "GATE", "rising_edge")).cases[True]
    assert bench.schedule(case, 100e-12) == bench.schedule(case, 100e-12, 0.3e-12)


# loads of the other outputs

class Captured(Exception):
    pass


class DeckCapture:
    """A pool that keeps the decks it is given and runs none."""

    def __init__(self):
        self.decks = []

    def run(self, jobs, columns):
        self.decks += [job.deck for job in jobs]
        raise Captured


def first_deck(kit_library, cell_name, pin, related, timing_type, load):
    cell = kit_library.cell(cell_name)
    capture = DeckCapture()
    thresholds = Thresholds.from_header(kit_library.header)
    bench = CellBench(CORNER, cell_name, input_pins(cell), thresholds, capture)
    with pytest.raises(Captured):
        bench.delay_points(plan_arc(cell, cell.arc(pin, related, timing_type)), [(100e-12, load)])
    return capture.decks[0].splitlines()


def test_other_output_carries_the_same_load(kit_library):
    lines = first_deck(kit_library, "sg13g2_dfrbp_2", "Q", "CLK", "rising_edge", 0.2e-12)
    loads = [line for line in lines if "cload" in line]
    print("\n".join(loads))
    assert "cload_q_n q_n 0 1f" in lines
    assert "cload q 0 1f" in lines
    assert loads.count("alter cload_q_n = 2.000000e-13") == loads.count("alter cload = 2.000000e-13") == 2


def test_single_output_deck_has_one_load(kit_library):
    lines = first_deck(kit_library, "sg13g2_dlhq_1", "Q", "GATE", "rising_edge", 0.2e-12)
    assert [line for line in lines if line.startswith("cload")] == ["cload q 0 1f"]


# each arc in ngspice

@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    with SpicePool(tmp_path_factory.mktemp("spice"), workers=2) as running:
        yield running


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name", ["sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1"])
def test_every_planned_arc_switches_in_ngspice(kit_library, pool, cell_name):
    cell = kit_library.cell(cell_name)
    thresholds = Thresholds.from_header(kit_library.header)
    bench = CellBench(CORNER, cell_name, input_pins(cell), thresholds, pool)
    for arc in cell.arcs:
        if arc.timing_type not in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
            continue
        plan = plan_arc(cell, arc)
        values, = bench.delay_points(plan, [(100e-12, 20e-15)])
        print(f"{cell_name} {plan.key}: "
              + ", ".join(f"{name} {values[name] * 1e12:.1f} ps" for name in plan.tables))
        assert sorted(values) == sorted(plan.tables)
        assert all(value > 0 for value in values.values())
