"""Liberty reader and table lookup."""

import functools
import re
from pathlib import Path

import pytest
from pytest import approx

from unwound_rc.kit import kit_liberty
from unwound_rc.liberty import LibertyError, Table, read_library

SMALL = Path(__file__).parent / "cases" / "small.lib"

CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
KIT_CELLS = [
    "sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
    "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_nand2_1",
]
DELAY_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
DELAY_TYPES = {"combinational", "rising_edge", "falling_edge"}


@functools.cache
def kit_library(corner_name):
    return read_library(kit_liberty(corner_name))


@pytest.fixture(scope="module")
def small():
    return read_library(SMALL)


@pytest.fixture(scope="module")
def typ():
    return kit_library("typ_1p20V_25C")


@pytest.fixture(scope="module", params=CORNER_NAMES)
def corner_library(request):
    return kit_library(request.param)


def write_variant(tmp_path, original, replacement):
    """Copy the small library with one line changed, returning the line number."""
    lines = SMALL.read_text().splitlines()
    number = lines.index(original) + 1
    lines[number - 1] = replacement
    path = tmp_path / "garbled.lib"
    path.write_text("\n".join(lines) + "\n")
    return path, number


# table lookup

# cell_rise grid: transition 0.1, 0.3, 0.9 down, load 0.01, 0.05, 0.2 across
#   1.0  2.0  5.0
#   1.5  3.0  7.0
#   2.5  6.0 14.0
@pytest.mark.parametrize("transition, load, expected", [
    # first intervals, fractions 0.25 and 0.25: columns give 1.125 and 2.25
    # 1.125 + 0.25 * (2.25 - 1.125)
    (0.15, 0.02, 1.40625),
    # last intervals, fractions 0.5 and 0.2: columns give 4.5 and 10.5
    # 4.5 + 0.2 * (10.5 - 4.5)
    (0.6, 0.08, 5.7),
    # below both: from the corner 1.0, edge slopes 2.5 per ns and 25 per pF, no cross term
    # 1.0 - 0.1 * 2.5 - 0.01 * 25
    (0.0, 0.0, 0.5),
    # above both: from the corner 14.0, edge slopes 7 / 0.6 and 8 / 0.15, no cross term
    # 14.0 + 0.3 * 7 / 0.6 + 0.06 * 8 / 0.15
    (1.2, 0.26, 20.7),
    # below in transition, above in load: from the corner 5.0, edge slopes 2 / 0.2 and 3 / 0.15
    # 5.0 - 0.05 * 2 / 0.2 + 0.06 * 3 / 0.15
    (0.05, 0.26, 5.7),
    # above in transition, below in load: from the corner 2.5, edge slopes 1 / 0.6 and 3.5 / 0.04
    # 2.5 + 0.3 * 1 / 0.6 - 0.01 * 3.5 / 0.04
    (1.2, 0.0, 2.125),
    # above in load alone, bilinear: columns at transition 0.6 give 4.5 and 10.5
    # 4.5 + 1.4 * (10.5 - 4.5)
    (0.6, 0.26, 12.9),
    # below in transition alone, bilinear: rows at load 0.08 give 2.6 and 3.8
    # 2.6 - 0.5 * (3.8 - 2.6)
    (0.0, 0.08, 2.0),
])
def test_lookup_2d_against_hand_values(small, transition, load, expected):
    tables = small.cell("nand").arc("Y", "A").tables

    # check both templates, whose variables come in opposite orders
    for name in ("cell_rise", "cell_fall"):
        value = tables[name].lookup(input_net_transition=transition,
                                    total_output_net_capacitance=load)
        assert value == approx(expected), name


def test_lookup_follows_names_not_positions(small):
    swapped = small.cell("nand").arc("Y", "A").tables["cell_fall"]

    assert swapped.variables == ["total_output_net_capacitance", "input_net_transition"]
    assert swapped.indices[0].tolist() == [0.01, 0.05, 0.2]
    assert swapped.at(0.08, 0.6) == approx(5.7)
    assert swapped.at(0.6, 0.08) != approx(5.7)


@pytest.mark.parametrize("transition, expected", [
    (0.2, 0.3),  # 0.2 + 0.5 * (0.4 - 0.2)
    (0.5, 0.6),  # 0.4 + (0.2 / 0.6) * (1.0 - 0.4)
    (0.0, 0.1),  # 0.2 - 0.5 * (0.4 - 0.2)
    (1.2, 1.3),  # 0.4 + 1.5 * (1.0 - 0.4)
])
def test_lookup_1d_against_hand_values(small, transition, expected):
    table = small.cell("latch").arc("G", "G", "min_pulse_width").tables["rise_constraint"]
    assert table.lookup(related_pin_transition=transition) == approx(expected)


def test_single_point_axis_is_constant():
    table = Table(["slew", "load"], [[0.1, 0.3], [0.05]], [[1.0], [3.0]])

    # 1.0 + 0.25 * (3.0 - 1.0), whatever the load
    assert table.at(0.15, 9.0) == approx(1.5)


def test_lookup_rejects_missing_and_unknown_names(small):
    table = small.cell("nand").arc("Y", "A").tables["cell_rise"]

    with pytest.raises(LibertyError, match="missing total_output_net_capacitance"):
        table.lookup(input_net_transition=0.1)
    with pytest.raises(LibertyError, match="unknown load"):
        table.lookup(input_net_transition=0.1, total_output_net_capacitance=0.01, load=1)


@pytest.mark.parametrize("index, values", [
    pytest.param([0.1, 0.1, 0.3], [1.0, 2.0, 3.0], id="repeated point"),
    pytest.param([0.3, 0.1], [1.0, 2.0], id="decreasing"),
    pytest.param([0.1, 0.3], [1.0, 2.0, 3.0], id="shape mismatch"),
])
def test_table_rejects_bad_axes(index, values):
    with pytest.raises(LibertyError):
        Table(["slew"], [index], values)


# reader faults

@pytest.mark.parametrize("original, garbled", [
    pytest.param('  voltage_unit : "1V";', '  voltage_unit "1V";', id="colon dropped"),
    pytest.param("  capacitive_load_unit (1,pf);", "  capacitive_load_unit (1 pf);",
                 id="comma dropped"),
    pytest.param('  time_unit : "1ns";', '  time_unit : "1ns;', id="quote left open"),
    pytest.param('          values ("0.2, 0.4, 1.0");', '          values ("0.2, 0.4, 1.0")); }',
                 id="parenthesis doubled"),
    pytest.param("    pin (G) {", "    pin (G) {{", id="brace doubled"),
    pytest.param("  cell (latch) {", "  }} cell (latch) {", id="library closed early"),
])
def test_garbled_line_is_named(tmp_path, original, garbled):
    path, number = write_variant(tmp_path, original, garbled)

    with pytest.raises(LibertyError, match=rf"garbled\.lib:{number}: syntax error"):
        read_library(path)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.lib"

    with pytest.raises(LibertyError, match=re.escape(str(path))):
        read_library(path)


def test_missing_cell_is_named(small):
    with pytest.raises(LibertyError, match=r"small\.lib: no cell nor2"):
        small.cell("nor2")


def test_missing_pin_is_named(small):
    with pytest.raises(LibertyError, match="cell nand has no pin Z"):
        small.cell("nand").pin("Z")


def test_missing_arc_is_named(small):
    with pytest.raises(LibertyError,
                       match=r"small\.lib:40: cell nand has no rising_edge arc to pin Y from A"):
        small.cell("nand").arc("Y", "A", "rising_edge")
    with pytest.raises(LibertyError, match="cell nand has no combinational arc to pin Y from C"):
        small.cell("nand").arc("Y", "C")


@pytest.mark.parametrize("line", [
    pytest.param("  input_threshold_pct_rise : 50;", id="input_threshold_pct_rise"),
    pytest.param("  slew_upper_threshold_pct_fall : 80;", id="slew_upper_threshold_pct_fall"),
])
def test_missing_threshold_is_named(tmp_path, line):
    path, _ = write_variant(tmp_path, line, "")
    name = line.split(":")[0].strip()

    with pytest.raises(LibertyError, match=rf"garbled\.lib: library header has no {name}"):
        read_library(path)


# small library contents

def test_small_library_contents(small):
    nand = small.cell("nand")

    assert small.attributes["capacitive_load_unit"] == "1,pf"
    assert small.attributes["time_unit"] == "1ns"
    assert small.operating_conditions == {
        "nominal": {"process": "1", "temperature": "25", "voltage": "1.2"}}
    assert nand.area == 7.5
    assert nand.pin("Y").function == "!(A*B)"
    assert nand.pin("B").capacitance == 0.0021
    assert small.cell("latch").pin("G").clock
    assert [(arc.pin, arc.related_pin, arc.timing_sense) for arc in nand.arcs] == [
        ("Y", "A", "negative_unate"), ("Y", "B", "negative_unate")]
    assert nand.arcs_of("Y") == nand.arcs
    assert nand.arcs_of("A") == []


# kit libraries

def test_typ_dlhq_arcs(typ):
    arcs = [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense)
            for arc in typ.cell("sg13g2_dlhq_1").arcs]

    assert arcs == [
        ("Q", "D", "combinational", "positive_unate"),
        ("Q", "GATE", "rising_edge", "non_unate"),
        ("D", "GATE", "hold_falling", None),
        ("D", "GATE", "setup_falling", None),
        ("GATE", "GATE", "min_pulse_width", None),
    ]


@pytest.mark.parametrize("cell_name", KIT_CELLS)
def test_kit_cell_arcs(corner_library, cell_name):
    cell = corner_library.cell(cell_name)
    assert cell.arcs

    for arc in cell.arcs:
        assert arc.tables, arc

        # check each table against its template, binding by name
        for table in arc.tables.values():
            assert table.variables == corner_library.templates[table.template].variables
            assert table.values.shape == tuple(len(index) for index in table.indices)
            first = {name: index[0] for name, index in zip(table.variables, table.indices)}
            assert table.lookup(**first) == approx(table.values.flat[0])

        # check which tables each kind of arc carries
        if arc.timing_type in DELAY_TYPES:
            assert set(arc.tables) == DELAY_TABLES, arc
            assert set(arc.tables["cell_rise"].variables) == {
                "input_net_transition", "total_output_net_capacitance"}
        elif arc.timing_type in ("clear", "preset"):
            assert set(arc.tables) in ({"cell_rise", "rise_transition"},
                                       {"cell_fall", "fall_transition"}), arc
        else:
            assert set(arc.tables) <= {"rise_constraint", "fall_constraint"}, arc


def test_typ_header(typ):
    header = typ.header

    assert header.time_unit == 1e-9
    assert header.capacitance_unit == 1e-12
    assert typ.attributes["capacitive_load_unit"] == "1,pf"
    assert [header.input_threshold_pct_rise, header.input_threshold_pct_fall,
            header.output_threshold_pct_rise, header.output_threshold_pct_fall] == [50] * 4
    assert [header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall] == [20] * 2
    assert [header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall] == [80] * 2
    assert header.slew_derate_from_library == 1


# far outside the grid

OWN_LIBRARIES = {name: Path(__file__).parents[1] / "lib" / name / f"unwound_sg13g2_{name}.lib"
                 for name in CORNER_NAMES}


@functools.cache
def own_library(corner_name):
    return read_library(OWN_LIBRARIES[corner_name])


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_own_tables_stay_positive_far_out(corner_name):
    library = own_library(corner_name)
    checked = 0
    for cell in library.cells.values():
        for arc in cell.arcs:
            for name in DELAY_TABLES & set(arc.tables):
                table = arc.tables[name]
                far = [1000 * index[-1] for index in table.indices]
                value = table.at(*far)
                assert value > 0, f"{cell.name} {arc.related_pin}->{arc.pin} {name}: {value:g} at {far}"
                checked += 1
    print(f"{corner_name}: {checked} tables positive at 1000 times their largest indices")
    assert checked > 0
