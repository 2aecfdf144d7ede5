"""Integrated clock gate in the own Liberty."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from unwound_rc import kit
from unwound_rc.characterise import load_kit
from unwound_rc.characterise.model import ArcModel, CellModel, PinModel
from unwound_rc.characterise.plan import plan_arc, storage_of
from unwound_rc.liberty import LibertyError, read_library
from unwound_rc.liberty.writer import WriterError, merge_library, write_fragment
from unwound_rc.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
CELL = "sg13g2_slgcp_1"
NS = 1e-9
PF = 1e-12

STATETABLE = """statetable ("CLK GATE SCE", "int_GATE") {
  table : "L L L : - : L,\\
           L L H : - : H,\\
           L H L : - : H,\\
           L H H : - : H,\\
           H - - : - : N";
}"""


@pytest.fixture(scope="module")
def kit_library():
    return load_kit("typ_1p20V_25C")


def own_library(corner_name):
    return read_library(ROOT / "lib" / corner_name / f"unwound_sg13g2_{corner_name}.lib")


def clock_gate_model():
    slews = [0.02 * NS, 0.4 * NS]
    loads = [0.001 * PF, 0.1 * PF]
    grid = np.array([[30e-12 + 0.5 * slew + 3e3 * load for load in loads] for slew in slews])
    tables = {name: grid + index * 1e-12
              for index, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    arc = ArcModel("GCLK", "CLK", "combinational", "positive_unate", slews, loads, tables)
    pins = [PinModel("int_GATE", "internal", internal_node="int_GATE"),
            PinModel("GCLK", "output", state_function="CLK * int_GATE", clock_gate="out",
                     max_capacitance=loads[-1]),
            PinModel("CLK", "input", clock=True, clock_gate="clock", capacitance=5e-15,
                     rise_capacitance=5e-15, fall_capacitance=4.9e-15, max_transition=slews[-1]),
            PinModel("GATE", "input", clock_gate="enable", capacitance=2.3e-15,
                     rise_capacitance=2.3e-15, fall_capacitance=1.6e-15, max_transition=slews[-1]),
            PinModel("SCE", "input", clock_gate="test", capacitance=2.4e-15,
                     rise_capacitance=2.3e-15, fall_capacitance=2.4e-15, max_transition=slews[-1])]
    return CellModel(CELL, "typ_1p20V_25C", 30.8448, pins, [arc], [STATETABLE],
                     clock_gating="latch_posedge_precontrol")


def merged(model, folder, kit_library):
    fragment = folder / "cells" / f"{model.name}.lib"
    write_fragment(model, fragment, NS, PF)
    path = folder / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [fragment], path)
    return path


def cases_of(cell):
    plan = plan_arc(cell, cell.arc("GCLK", "CLK"))
    return {rising: [(case.initial, case.events) for case in cases] for rising, cases in plan.cases.items()}


# written and read back by the project's reader

def test_clock_gate_groups_round_trip(tmp_path, kit_library):
    path = merged(clock_gate_model(), tmp_path, kit_library)
    text = path.read_text()
    assert 'clock_gating_integrated_cell : "latch_posedge_precontrol";' in text
    assert 'statetable ("CLK GATE SCE", "int_GATE") {' in text

    # read the cell back
    cell = read_library(path).cell(CELL)
    assert cell.clock_gating == "latch_posedge_precontrol"
    assert {name: pin.clock_gate for name, pin in cell.pins.items()} == {
        "int_GATE": None, "GCLK": "out", "CLK": "clock", "GATE": "enable", "SCE": "test"}
    assert cell.pin("GCLK").state_function == "CLK * int_GATE"
    assert cell.pin("GCLK").function is None
    assert (cell.pin("int_GATE").direction, cell.pin("int_GATE").internal_node) == ("internal", "int_GATE")
    arc = cell.arc("GCLK", "CLK")
    assert (arc.timing_type, arc.timing_sense) == ("combinational", "positive_unate")
    # 0.4 ns and 0.1 pF: 30 ps + 200 ps + 300 ps, and cell_fall is 1 ps more
    assert arc.tables["cell_fall"].at(0.4, 0.1) == pytest.approx(0.531, rel=1e-6, abs=0)

    # the statetable reads as a latch on int_GATE that is open while CLK is low
    storage = storage_of(cell)
    assert (storage.kind, storage.state, storage.inverse) == ("latch", "int_GATE", None)
    for clock, gate, test in ((0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)):
        levels = {"CLK": clock, "GATE": gate, "SCE": test}
        expected = None if clock else int(gate or test)
        print(f"CLK {clock} GATE {gate} SCE {test}: int_GATE held at {storage.forced(levels)}")
        assert storage.forced(levels) == expected


def test_own_clock_gate_plans_like_the_kit(tmp_path, kit_library):
    own = read_library(merged(clock_gate_model(), tmp_path, kit_library)).cell(CELL)
    assert cases_of(own) == cases_of(kit_library.cell(CELL))


def with_pin(model, name, **changes):
    for pin in model.pins:
        if pin.name == name:
            for key, value in changes.items():
                setattr(pin, key, value)
    return model


@pytest.mark.parametrize("change, message", [
    (lambda model: with_pin(model, "int_GATE", internal_node="int_CLK"),
     "pin int_GATE: internal node int_CLK is not a node of any statetable"),
    (lambda model: with_pin(model, "GATE", clock_gate=None), "clock gate with 0 enable pins"),
    (lambda model: with_pin(model, "SCE", clock_gate="clock"), "clock gate with 2 clock pins"),
    (lambda model: with_pin(model, "SCE", clock_gate="scan"), "pin SCE: no clock gate role scan"),
    (lambda model: setattr(model, "clock_gating", None) or model,
     "clock gate pins in a cell without clock_gating_integrated_cell"),
])
def test_garbled_clock_gate_model_is_refused(tmp_path, change, message):
    fragment = tmp_path / "cells" / f"{CELL}.lib"
    with pytest.raises(WriterError, match=message):
        write_fragment(change(clock_gate_model()), fragment, NS, PF)
    assert not fragment.exists()


def test_clock_gate_without_test_pin_is_written(tmp_path):
    model = with_pin(clock_gate_model(), "SCE", clock_gate=None)
    fragment = tmp_path / f"{CELL}.lib"
    write_fragment(model, fragment, NS, PF)
    assert "clock_gate_test_pin" not in fragment.read_text()


@pytest.mark.parametrize("original, garbled, message", [
    ("clock_gate_out_pin : true;", "clock_gate_out_pin : maybe;", "clock_gate_out_pin is 'maybe', not true or false"),
    ("clock_gate_test_pin : true;", "clock_gate_test_pin : true; clock_gate_enable_pin : true;",
     "pin is the clock gate's enable and test pin at once"),
])
def test_garbled_clock_gate_pin_is_refused(tmp_path, kit_library, original, garbled, message):
    path = merged(clock_gate_model(), tmp_path, kit_library)
    text = path.read_text()
    assert text.count(original) == 1
    path.write_text(text.replace(original, garbled))
    with pytest.raises(LibertyError, match=message):
        read_library(path)


def test_clock_gate_pin_set_false_has_no_role(tmp_path, kit_library):
    path = merged(clock_gate_model(), tmp_path, kit_library)
    path.write_text(path.read_text().replace("clock_gate_test_pin : true;", "clock_gate_test_pin : false;"))
    assert read_library(path).cell(CELL).pin("SCE").clock_gate is None


# read back by OpenSTA and Yosys

GATE_ALONE = """\
module gate_alone (clk, en, te, gclk);
  input clk, en, te;
  output gclk;
  sg13g2_slgcp_1 u1 (.CLK(clk), .GATE(en), .SCE(te), .GCLK(gclk));
endmodule
"""


def run_sta(folder, script):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = folder / "read.tcl"
    path.write_text(script)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return result.stdout + result.stderr


def complaints(text):
    return [line for line in text.splitlines() if re.match(r"(?i)\[?(warning|error)", line)]


def enable_low_script(liberty):
    return "\n".join([
        f"read_liberty {liberty}",
        "report_lib_cell sg13g2_slgcp_1",
        "read_verilog alone.v",
        "link_design gate_alone",
        "set_case_analysis 0 [get_ports en]",
        "set_case_analysis 0 [get_ports te]",
        'puts "GCLK [sta::pin_sim_logic_value [get_pins u1/GCLK]]"',
    ]) + "\n"


def test_opensta_reads_the_clock_gate(tmp_path, kit_library):
    own = merged(clock_gate_model(), tmp_path, kit_library)

    # strip the clock gate pins from a copy
    stripped = tmp_path / "stripped.lib"
    stripped.write_text(re.sub(r"\s*clock_gate_\w+_pin : true;", "", own.read_text()))
    (tmp_path / "alone.v").write_text(GATE_ALONE)

    text = run_sta(tmp_path, enable_low_script(own))
    assert complaints(text) == []
    assert re.search(r"^\s*int_GATE internal$", text, re.MULTILINE)
    assert re.search(r"CLK -> GCLK\s+combinational\s+\^ -> \^\s+v -> v", text)

    # with the enable and test pins held low, OpenSTA holds the gated clock low, and only
    # because it read the clock gate pins
    assert "GCLK 0" in text.splitlines()
    assert "GCLK X" in run_sta(tmp_path, enable_low_script(stripped)).splitlines()


@pytest.mark.parametrize("original, garbled, warning", [
    ('statetable ("CLK GATE SCE"', 'statetable ("CLK GATE SCX"', "statetable input port SCX not found"),
    ("L L H : - : H", "L L Q : - : H", "table input value 'Q' not recognized"),
    ("clock_gate_clock_pin : true;", "clock_gate_clock_pin : 2;", "clock_gate_clock_pin attribute is not boolean"),
    ("clock_gate_enable_pin : true;", "clock_gate_enable_pin : on;", "clock_gate_enable_pin attribute is not boolean"),
    ("clock_gate_out_pin : true;", "clock_gate_out_pin : yes;", "clock_gate_out_pin attribute is not boolean"),
])
def test_opensta_warns_on_a_garbled_clock_gate(tmp_path, kit_library, original, garbled, warning):
    path = merged(clock_gate_model(), tmp_path, kit_library)
    text = path.read_text()
    assert text.count(original) == 1
    path.write_text(text.replace(original, garbled))
    found = complaints(run_sta(tmp_path, f"read_liberty {path}\n"))
    assert len(found) == 1 and warning in found[0]


@pytest.mark.yosys
def test_yosys_reads_the_clock_gate(tmp_path, kit_library):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    path = merged(clock_gate_model(), tmp_path, kit_library)
    result = subprocess.run([yosys, "-q", "-p", f'read_liberty -lib "{path}"; write_verilog -blackboxes cells.v'],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and result.stdout + result.stderr == ""

    # the internal node is no port of the cell
    module = re.search(r"module sg13g2_slgcp_1\(([^)]*)\)", (tmp_path / "cells.v").read_text())
    assert sorted(port.strip() for port in module.group(1).split(",")) == ["CLK", "GATE", "GCLK", "SCE"]


# the committed corner libraries

@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_clock_gate_matches_the_kit_cell(corner_name):
    own = own_library(corner_name).cell(CELL)
    reference = load_kit(corner_name).cell(CELL)
    assert own.clock_gating == reference.clock_gating == "latch_posedge_precontrol"
    for name, pin in reference.pins.items():
        found = own.pin(name)
        assert (found.direction, found.clock, found.clock_gate, found.state_function, found.internal_node) == \
            (pin.direction, pin.clock, pin.clock_gate, pin.state_function, pin.internal_node)

    # the statetable as the kit writes it, and only the delay arc
    table, = own.raw.get_groups("statetable")
    kit_table, = reference.raw.get_groups("statetable")
    assert " ".join(str(table).split()) == " ".join(str(kit_table).split())
    assert [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in own.arcs] == [
        ("GCLK", "CLK", "combinational", "positive_unate")]
    assert sorted(own.arc("GCLK", "CLK").tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


DCALC_SCRIPT = """\
read_liberty {liberty}
read_verilog alone.v
link_design gate_alone
set_input_transition {slew} [get_ports clk]
set_load {load} [get_ports gclk]
report_dcalc -from [get_pins u1/CLK] -to [get_pins u1/GCLK] -digits 6
"""


@pytest.mark.parametrize("corner_name", CORNERS)
def test_opensta_times_the_committed_clock_gate_from_its_tables(tmp_path, corner_name):
    library = own_library(corner_name)
    arc = library.cell(CELL).arc("GCLK", "CLK")
    slews, loads = arc.tables["cell_rise"].indices
    slew = 0.5 * (slews[1] + slews[2])
    load = 0.5 * (loads[2] + loads[3])
    (tmp_path / "alone.v").write_text(GATE_ALONE)
    text = run_sta(tmp_path, DCALC_SCRIPT.format(liberty=library.path, slew=slew, load=load))
    assert complaints(text) == []

    # rise delay and slew, then fall, off the grid in both axes
    values = [float(value) for value in re.findall(r"^(?:Delay|Slew) = ([0-9.e-]+)", text, re.MULTILINE)]
    expected = [arc.tables[name].at(slew, load)
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    print(f"{corner_name} at {slew:.4g} ns and {load:.4g} pF: OpenSTA {values}, own reader {expected}")
    assert values == pytest.approx(expected, rel=1e-4, abs=1e-6)


# one table point against a hand-written ngspice deck

HAND_CORNER = "typ_1p20V_25C"
HAND_DECK = """\
* sg13g2_slgcp_1 CLK to GCLK at one table point, one copy of the cell for each enable state and edge
{models}
.temp {temp:g}
.include "{netlist}"
vvdd vdd 0 {vdd:g}
vvss vss 0 0
vclk clk 0 pwl({clock})
{copies}
.option reltol=1e-5 method=gear chgtol=1e-16
.control
set wr_singlescale
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata gate.txt v(clk) {probes}
quit
.endc
.end
"""
# ngspice stops with a time step too small at the end of the clock's fall under the default
# chgtol of 1e-14 C, so the deck sets 1e-16
# copies named by edge, GATE and SCE at the measured edge; f00 holds SCE high until the clock is high
COPIES = ("r01", "r10", "r11", "f00", "f01", "f10", "f11")


def first_crossing(time, voltage, level, rising, after):
    above = voltage >= level if rising else voltage <= level
    index = np.flatnonzero(above & (time > after))[0]
    before = index - 1
    return time[before] + (level - voltage[before]) * (time[index] - time[before]) / (voltage[index] - voltage[before])


@pytest.mark.ngspice
def test_clock_gate_table_point_meets_a_hand_deck(tmp_path):
    library = own_library(HAND_CORNER)
    header = library.header
    arc = library.cell(CELL).arc("GCLK", "CLK")
    slews, loads = arc.tables["cell_rise"].indices
    slew_index, load_index = len(slews) // 2, len(loads) // 2
    slew = slews[slew_index] * header.time_unit
    load = loads[load_index] * header.capacitance_unit
    corner = kit.corner(HAND_CORNER)
    vdd = corner.vdd

    # one clock for every copy: the rise is measured in the r copies, the fall in the f copies
    ramp = slew * header.slew_derate_from_library / (
        (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100)
    settle = 3e-9 + 40e3 * load
    rise = 1e-9
    change = rise + ramp + settle
    fall = change + settle
    stop = fall + ramp + settle
    # a last point far past the run, because ngspice stalls on a breakpoint at the end of a PWL
    clock = f"0 0 {rise:.4e} 0 {rise + ramp:.4e} {vdd:g} {fall:.4e} {vdd:g} {fall + ramp:.4e} 0 1 0"

    lines = []
    for name in COPIES:
        gate, test = int(name[1]), int(name[2])
        lines.append(f"x{name} g{name} clk gate{name} sce{name} vdd vss {CELL}")
        lines.append(f"vgate{name} gate{name} 0 {gate * vdd:g}")
        if name == "f00":
            lines.append(f"vsce{name} sce{name} 0 pwl(0 {vdd:g} {change:.4e} {vdd:g} {change + 20e-12:.4e} 0 1 0)")
        else:
            lines.append(f"vsce{name} sce{name} 0 {test * vdd:g}")
        lines.append(f"c{name} g{name} 0 {load:.6e}")
    deck = HAND_DECK.format(models="\n".join(kit.model_lines(HAND_CORNER)), temp=corner.temp,
                            netlist=kit.cell_spice(), vdd=vdd, clock=clock, copies="\n".join(lines),
                            step=1e-12, stop=stop, probes=" ".join(f"v(g{name})" for name in COPIES))
    data = run_deck(deck, tmp_path, "gate", ["gate.txt"], 2 + len(COPIES))["gate.txt"]
    time, clock_voltage = data[:, 0], data[:, 1]

    # delay from the clock's to the output's delay threshold, slew between the slew thresholds
    measured = {"cell_rise": [], "rise_transition": [], "cell_fall": [], "fall_transition": []}
    for column, name in enumerate(COPIES):
        rising = name[0] == "r"
        edge = "rise" if rising else "fall"
        start = rise if rising else fall
        output = data[:, column + 2]
        level_in = getattr(header, f"input_threshold_pct_{edge}") / 100 * vdd
        level_out = getattr(header, f"output_threshold_pct_{edge}") / 100 * vdd
        lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100 * vdd
        upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100 * vdd
        delay = (first_crossing(time, output, level_out, rising, start)
                 - first_crossing(time, clock_voltage, level_in, rising, start))
        near, far = (lower, upper) if rising else (upper, lower)
        transition = (first_crossing(time, output, far, rising, start)
                      - first_crossing(time, output, near, rising, start)) / header.slew_derate_from_library
        print(f"{name}: delay {delay * 1e12:.2f} ps, slew {transition * 1e12:.2f} ps")
        measured[f"cell_{edge}"].append(delay)
        measured[f"{edge}_transition"].append(transition)

    # each table holds the slowest enable state of its edge
    worst = 0.0
    for name, values in measured.items():
        table = arc.tables[name].values[slew_index, load_index] * header.time_unit
        deck_value = max(values)
        ratio = abs(table - deck_value) / max(0.01 * deck_value, 0.5e-12)
        worst = max(worst, ratio)
        print(f"{name} at {slew * 1e12:.1f} ps and {load * 1e15:.2f} fF: table {table * 1e12:.3f} ps, "
              f"hand deck {deck_value * 1e12:.3f} ps, {ratio:.2f} of max(1%, 0.5 ps)")
    assert worst <= 1.0
