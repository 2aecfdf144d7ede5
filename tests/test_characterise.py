"""Characteriser plans, pin capacitance and refined tables against ngspice."""

from pathlib import Path

import pytest

from unwound_rc import kit
from unwound_rc.characterise import load_kit, reach
from unwound_rc.characterise.grid import miss_ratio
from unwound_rc.characterise.measure import Thresholds, crossing
from unwound_rc.characterise.plan import Event, plan_arc
from unwound_rc.characterise.simulate import CellBench, CharacteriseError, largest_capacitance, slowest
from unwound_rc.liberty import read_library
from unwound_rc.spice import SpicePool, run_deck

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def kit_library():
    return load_kit(CORNER)


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    with SpicePool(tmp_path_factory.mktemp("spice"), workers=2) as running:
        yield running


def cases_of(kit_library, cell, pin, related, timing_type="combinational"):
    library_cell = kit_library.cell(cell)
    return plan_arc(library_cell, library_cell.arc(pin, related, timing_type)).cases


# plans

def test_inverter_falls_when_its_input_rises(kit_library):
    cases = cases_of(kit_library, "sg13g2_inv_1", "Y", "A")
    assert [case.initial for case in cases[False]] == [(("A", 0),)]
    assert [case.events for case in cases[False]] == [(Event("A", 1, True),)]
    assert [case.initial for case in cases[True]] == [(("A", 1),)]


def test_nand_holds_the_other_input_high(kit_library):
    cases = cases_of(kit_library, "sg13g2_nand2_1", "Y", "A")
    for output_rising in (True, False):
        assert [dict(case.initial)["B"] for case in cases[output_rising]] == [1]


def test_nor_holds_the_other_input_low(kit_library):
    cases = cases_of(kit_library, "sg13g2_nor2_1", "Y", "B")
    for output_rising in (True, False):
        assert [dict(case.initial)["A"] for case in cases[output_rising]] == [0]


def test_latch_data_arc_holds_the_gate_open(kit_library):
    cases = cases_of(kit_library, "sg13g2_dlhq_1", "Q", "D")
    rise, = cases[True]
    fall, = cases[False]
    assert dict(rise.initial) == {"D": 0, "GATE": 1}
    assert dict(fall.initial) == {"D": 1, "GATE": 1}
    assert rise.measured == Event("D", 1, True)


def test_latch_gate_arc_stores_the_other_level_first(kit_library):
    cases = cases_of(kit_library, "sg13g2_dlhq_1", "Q", "GATE", "rising_edge")
    rise, = cases[True]
    assert dict(rise.initial) == {"D": 0, "GATE": 1}
    assert rise.events == (Event("GATE", 0), Event("D", 1), Event("GATE", 1, True))
    fall, = cases[False]
    assert fall.events == (Event("GATE", 0), Event("D", 0), Event("GATE", 1, True))


# pin capacitance against a current source

CURRENT = 10e-6


def charge_time(rising, folder):
    """Time that a constant current takes to move sg13g2_inv_1 A between 10% and 90% of vdd."""
    corner = kit.corner(CORNER)
    vdd = corner.vdd
    rail = "0" if rising else "vdd"
    direction = "0 a" if rising else "a 0"
    deck = "\n".join([
        "* inverter input charged by a current source",
        *kit.model_lines(CORNER),
        f".temp {corner.temp:g}",
        f'.include "{kit.cell_spice()}"',
        "xdut y a vdd vss sg13g2_inv_1",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        "cload y 0 1f",
        # a large resistor holds the input at its rail until the current starts
        f"rhold a {rail} 1e9",
        f"iin {direction} pwl(0 0 0.2n 0 0.21n {CURRENT:g})",
        ".option reltol=1e-5",
        ".control",
        "set wr_singlescale",
        "tran 1p 2n",
        "wrdata charge.txt v(a)",
        "quit",
        ".endc",
        ".end",
    ])
    data = run_deck(deck, folder / ("rise" if rising else "fall"), "charge", ["charge.txt"], 2)["charge.txt"]
    low, high = 0.1 * vdd, 0.9 * vdd
    first = crossing(data[:, 0], data[:, 1], low if rising else high, rising)
    second = crossing(data[:, 0], data[:, 1], high if rising else low, rising)
    return second - first


@pytest.mark.ngspice
def test_inverter_capacitance_matches_a_current_source(kit_library, pool, tmp_path):
    thresholds = Thresholds.from_header(kit_library.header)
    bench = CellBench(CORNER, "sg13g2_inv_1", ["A"], thresholds, pool)
    rise, fall = bench.capacitance("A", [()], "Y")
    vdd = kit.corner(CORNER).vdd

    # C = I dt / dV over the middle 80% of the swing
    for rising, measured in ((True, rise), (False, fall)):
        reference = CURRENT * charge_time(rising, tmp_path) / (0.8 * vdd)
        print(f"A {'rise' if rising else 'fall'}: charge over swing {measured * 1e15:.3f} fF, "
              f"current source {reference * 1e15:.3f} fF")
        assert measured == pytest.approx(reference, rel=0.10, abs=0)


# refined tables between their points

def fresh_points(table):
    """Points at a third and two thirds of a few intervals, which refinement never simulates."""
    slews, loads = table.indices
    points = []
    for i, j, first, second in ((0, 0, 1 / 3, 2 / 3), (len(slews) // 2, len(loads) // 2, 2 / 3, 1 / 3),
                                (len(slews) - 2, len(loads) - 2, 1 / 3, 1 / 3),
                                (1, len(loads) - 2, 2 / 3, 2 / 3)):
        slew = slews[i] + first * (slews[i + 1] - slews[i])
        load = loads[j] + second * (loads[j + 1] - loads[j])
        points.append((slew, load))
    return points


TABLES = [
    ("sg13g2_inv_1", "Y", "A", "combinational", "cell_fall"),
    ("sg13g2_buf_1", "X", "A", "combinational", "fall_transition"),
    ("sg13g2_nand2_1", "Y", "A", "combinational", "cell_rise"),
    ("sg13g2_nor2_1", "Y", "B", "combinational", "cell_rise"),
    ("sg13g2_dlhq_1", "Q", "D", "combinational", "cell_fall"),
    ("sg13g2_dlhq_1", "Q", "GATE", "rising_edge", "cell_rise"),
    ("sg13g2_slgcp_1", "GCLK", "CLK", "combinational", "fall_transition"),
]


CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


@pytest.fixture(scope="module")
def libraries():
    read = {}

    def get(corner):
        if corner not in read:
            own = ROOT / "lib" / corner / f"unwound_sg13g2_{corner}.lib"
            read[corner] = (load_kit(corner), read_library(own))
        return read[corner]

    return get


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, pin, related, timing_type, name", TABLES)
def test_refined_table_meets_fresh_ngspice(libraries, pool, corner, cell, pin, related, timing_type,
                                           name):
    kit_library, own_library = libraries(corner)
    header = own_library.header
    table = own_library.cell(cell).arc(pin, related, timing_type).tables[name]
    kit_cell = kit_library.cell(cell)
    plan = plan_arc(kit_cell, kit_cell.arc(pin, related, timing_type))
    thresholds = Thresholds.from_header(kit_library.header)
    bench = CellBench(corner, cell, [name for name, found in kit_cell.pins.items()
                                     if found.direction == "input"], thresholds, pool)

    points = fresh_points(table)
    simulated = bench.delay_points(plan, [(slew * header.time_unit, load * header.capacitance_unit)
                                          for slew, load in points])
    worst = 0.0
    for (slew, load), values in zip(points, simulated):
        interpolated = table.at(slew, load) * header.time_unit
        ratio = miss_ratio(interpolated, values[name])
        worst = max(worst, ratio)
        print(f"{corner} {cell} {related}-{pin} {name} at {slew:.4g} ns, {load:.4g} pF: table "
              f"{interpolated * 1e12:.2f} ps, ngspice {values[name] * 1e12:.2f} ps, ratio {ratio:.2f}")
    assert worst <= 1.0


# slowest side state and largest capacitance

def test_slowest_case_wins_in_either_order():
    fast, slow = (False, 100e-12, 80e-12), (False, 120e-12, 70e-12)
    for entries in ([fast, slow], [slow, fast]):
        found = slowest(entries + [(True, 90e-12, 60e-12)])
        assert found == {"cell_fall": 120e-12, "fall_transition": 80e-12,
                         "cell_rise": 90e-12, "rise_transition": 60e-12}


def test_largest_capacitance_in_either_order():
    entries = [(True, 2.8e-15), (True, 3.1e-15), (False, 2.5e-15), (False, 2.2e-15)]
    assert largest_capacitance(entries) == (3.1e-15, 2.5e-15)
    assert largest_capacitance(entries[::-1]) == (3.1e-15, 2.5e-15)


def test_capacitance_needs_both_edges():
    with pytest.raises(CharacteriseError, match="rising and a falling"):
        largest_capacitance([(True, 3e-15)])


@pytest.mark.parametrize("other, expected", [
    ([0.5, 600.0], [0.5, 1.0, 300.0, 600.0]),
    ([1.0, 300.0], [1.0, 300.0]),
    ([1.5, 299.9], [1.0, 300.0]),
    ([0.999, 300.001], [0.999, 1.0, 300.0, 300.001]),
])
def test_axis_reaches_the_ccs_ends_only_beyond_it(other, expected):
    assert reach([1.0, 300.0], other) == expected
