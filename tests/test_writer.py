"""Liberty fragments and the merged corner library."""

import re
import shutil
import subprocess

import numpy as np
import pytest

from unwound_rc import ccs
from unwound_rc.characterise import load_kit
from unwound_rc.characterise.model import ArcModel, CellModel, PinModel
from unwound_rc.characterise.plan import storage_of
from unwound_rc.liberty import read_library
from unwound_rc.liberty.writer import WriterError, add_currents, merge_library, write_fragment

NS = 1e-9
PF = 1e-12


@pytest.fixture(scope="module")
def kit_library():
    return load_kit("typ_1p20V_25C")


def inverter_model(slews, loads, offset=0.0):
    # table values in seconds: 10 ps + 0.5 slew + 2 kohm load, plus an offset per table
    grid = np.array([[10e-12 + 0.5 * slew + 2e3 * load for load in loads] for slew in slews])
    tables = {name: grid + index * 1e-12 + offset
              for index, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    arc = ArcModel("Y", "A", "combinational", "negative_unate", slews, loads, tables)
    pins = [PinModel("Y", "output", function="!(A)", max_capacitance=loads[-1]),
            PinModel("A", "input", capacitance=3.1e-15, rise_capacitance=3.1e-15, fall_capacitance=3.0e-15,
                     max_transition=slews[-1])]
    return CellModel("sg13g2_inv_1", "typ_1p20V_25C", 5.4432, pins, [arc])


def test_fragment_round_trip(tmp_path, kit_library):
    slews = [0.02 * NS, 0.1 * NS, 0.4 * NS]
    loads = [0.001 * PF, 0.01 * PF, 0.05 * PF, 0.3 * PF]
    model = inverter_model(slews, loads)
    fragment = tmp_path / "cells" / "sg13g2_inv_1.lib"
    write_fragment(model, fragment, NS, PF)
    merged = tmp_path / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [fragment], merged)

    # read the merged library back
    library = read_library(merged)
    assert library.header.time_unit == 1e-9 and library.header.capacitance_unit == 1e-12
    assert library.header.slew_lower_threshold_pct_rise == 20
    cell = library.cell("sg13g2_inv_1")
    assert cell.area == pytest.approx(5.4432)
    assert cell.pin("A").capacitance == pytest.approx(0.0031, rel=1e-6, abs=0)
    assert cell.pin("A").fall_capacitance == pytest.approx(0.0030, rel=1e-6, abs=0)
    arc = cell.arc("Y", "A")
    assert arc.timing_sense == "negative_unate"

    # 0.1 ns and 0.01 pF: 10 ps + 50 ps + 20 ps = 80 ps, and cell_fall is 1 ps more
    assert arc.tables["cell_rise"].at(0.1, 0.01) == pytest.approx(0.080, rel=1e-6, abs=0)
    assert arc.tables["cell_fall"].at(0.1, 0.01) == pytest.approx(0.081, rel=1e-6, abs=0)
    assert arc.tables["cell_rise"].template == "delay_template_3x4"
    assert list(library.templates["delay_template_3x4"].indices[1]) == [0.001, 0.01, 0.05, 0.3]


def test_one_template_per_table_size(tmp_path, kit_library):
    first = inverter_model([0.02 * NS, 0.1 * NS], [0.001 * PF, 0.3 * PF])
    second = inverter_model([0.02 * NS, 0.1 * NS, 0.4 * NS], [0.001 * PF, 0.3 * PF])
    second.name = "sg13g2_buf_1"
    paths = [tmp_path / "a.lib", tmp_path / "b.lib"]
    write_fragment(first, paths[0], NS, PF)
    write_fragment(second, paths[1], NS, PF)
    merged = tmp_path / "own.lib"
    merge_library("own", kit_library, paths, merged)
    library = read_library(merged)
    assert sorted(name for name in library.templates if name.startswith("delay_template")) == [
        "delay_template_2x2", "delay_template_3x2"]


def test_missing_fragment_is_refused(tmp_path, kit_library):
    with pytest.raises(WriterError, match="fragment not found"):
        merge_library("own", kit_library, [tmp_path / "none.lib"], tmp_path / "own.lib")
    assert not (tmp_path / "own.lib").exists()


def test_fragment_without_cell_is_refused(tmp_path, kit_library):
    fragment = tmp_path / "empty.lib"
    fragment.write_text("/* nothing here */\n")
    with pytest.raises(WriterError, match="no cell group"):
        merge_library("own", kit_library, [fragment], tmp_path / "own.lib")


def test_header_attribute_missing_from_kit_is_refused(tmp_path, kit_library, monkeypatch):
    fragment = tmp_path / "inv.lib"
    write_fragment(inverter_model([0.02 * NS, 0.1 * NS], [0.001 * PF, 0.3 * PF]), fragment, NS, PF)
    attributes = dict(kit_library.attributes)
    del attributes["slew_derate_from_library"]
    monkeypatch.setattr(kit_library, "attributes", attributes)
    with pytest.raises(WriterError, match="slew_derate_from_library"):
        merge_library("own", kit_library, [fragment], tmp_path / "own.lib")


# CCS vectors and receiver tables

def ccs_model():
    slews = [0.02 * NS, 0.4 * NS]
    loads = [0.001 * PF, 0.05 * PF]
    model = inverter_model(slews, loads)
    vectors = {True: [], False: []}
    for rising, sign in ((True, 1.0), (False, -1.0)):
        for slew in slews:
            for load in loads:
                # a triangle of 0.2 ns that carries load x 1.2 V
                peak = 2 * load * 1.2 / 0.2e-9
                times = np.array([0.0, 0.05e-9, 0.2e-9]) + slew
                vectors[rising].append(ccs.Vector(slew, load, rising, slew / 0.6 / 2, times,
                                                  sign * np.array([0.02 * peak, peak, 0.01 * peak])))
    model.arcs[0].currents = vectors
    receiver_slews = (0.01 * NS, 0.05 * NS, 1.0 * NS)
    model.pins[1].receivers = {True: (receiver_slews, [(2.0e-15, 4.0e-15, 5.0e-15)] * 3),
                               False: (receiver_slews, [(2.1e-15, 3.9e-15, 5.2e-15)] * 3)}
    return model


def test_ccs_and_receivers_round_trip(tmp_path, kit_library):
    model = ccs_model()
    fragment = tmp_path / "cells" / "sg13g2_inv_1.lib"
    write_fragment(model, fragment, NS, PF, 1e-6)
    merged = tmp_path / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [fragment], merged)
    text = merged.read_text()
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0.0);" in text
    assert "define_group (receiver_capacitance3_rise, receiver_capacitance);" in text

    library = read_library(merged)
    assert library.header.current_unit == 1e-6
    cell = library.cell("sg13g2_inv_1")
    fall = cell.arc("Y", "A").currents["output_current_fall"]
    assert list(fall.slews) == [0.02, 0.4] and list(fall.loads) == [0.001, 0.05]
    vector = fall.vector(1, 1)
    # 0.05 pF x 1.2 V over 0.2 ns peaks at 600 uA, written negative for a falling edge
    assert list(vector.times) == pytest.approx([0.4, 0.45, 0.6])
    assert list(vector.values) == pytest.approx([-12, -600, -6])
    assert vector.reference_time == pytest.approx(0.33333, abs=1e-5)
    third = cell.pin("A").receivers["receiver_capacitance3_fall"]
    assert third.lookup(input_net_transition=0.05) == pytest.approx(0.0052)
    assert list(third.indices[0]) == [0.01, 0.05, 1.0]


def test_ccs_vectors_without_a_current_unit_are_refused(tmp_path):
    with pytest.raises(WriterError, match="current unit"):
        write_fragment(ccs_model(), tmp_path / "cells" / "sg13g2_inv_1.lib", NS, PF)


def test_pin_with_one_receiver_edge_is_refused(tmp_path):
    model = ccs_model()
    del model.pins[1].receivers[False]
    with pytest.raises(WriterError, match="no falling receiver"):
        write_fragment(model, tmp_path / "cells" / "sg13g2_inv_1.lib", NS, PF, 1e-6)


# conditional arcs and the flip-flop group of a scan flip-flop with set and reset

SCAN_FF_GROUP = """ff (IQ, IQN) {
  clear : "!RESET_B";
  clear_preset_var1 : "H";
  clear_preset_var2 : "L";
  clocked_on : "CLK";
  next_state : "(SCE*SCD)+(!SCE*D)";
  preset : "!SET_B";
}"""


def scan_flip_flop_model(when="SCE"):
    slews = [0.02 * NS, 0.4 * NS]
    loads = [0.001 * PF, 0.3 * PF]
    grid = np.array([[200e-12 + 0.5 * slew + 2e3 * load for load in loads] for slew in slews])
    clock = {name: grid for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    arcs = []
    for pin in ("Q", "Q_N"):
        # the conditional arc is 1 ps faster, so a lookup shows which one was read
        arcs += [ArcModel(pin, "CLK", "rising_edge", "non_unate", slews, loads,
                          {name: table - 1e-12 for name, table in clock.items()}, when=when),
                 ArcModel(pin, "CLK", "rising_edge", "non_unate", slews, loads, clock)]
    arcs += [ArcModel("Q", "RESET_B", "clear", "positive_unate", slews, loads,
                      {"cell_fall": grid, "fall_transition": grid}),
             ArcModel("Q", "SET_B", "preset", "negative_unate", slews, loads,
                      {"cell_rise": grid, "rise_transition": grid}),
             ArcModel("Q_N", "RESET_B", "preset", "negative_unate", slews, loads,
                      {"cell_rise": grid, "rise_transition": grid}),
             ArcModel("Q_N", "SET_B", "clear", "positive_unate", slews, loads,
                      {"cell_fall": grid, "fall_transition": grid})]
    pins = [PinModel("Q", "output", function="IQ", max_capacitance=loads[-1]),
            PinModel("Q_N", "output", function="IQN", max_capacitance=loads[-1])]
    pins += [PinModel(name, "input", clock=name == "CLK", capacitance=2e-15, rise_capacitance=2e-15,
                      fall_capacitance=1.9e-15, max_transition=slews[-1])
             for name in ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")]
    return CellModel("sg13g2_sdfbbp_1", "typ_1p20V_25C", 50.0, pins, arcs, [SCAN_FF_GROUP])


def merged_scan_flip_flop(tmp_path, kit_library):
    fragment = tmp_path / "cells" / "sg13g2_sdfbbp_1.lib"
    write_fragment(scan_flip_flop_model(), fragment, NS, PF)
    merged = tmp_path / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [fragment], merged)
    return merged


def test_conditional_arc_and_clear_preset_round_trip(tmp_path, kit_library):
    cell = read_library(merged_scan_flip_flop(tmp_path, kit_library)).cell("sg13g2_sdfbbp_1")
    conditional = cell.arc("Q", "CLK", "rising_edge", when="SCE")
    plain = cell.arc("Q", "CLK", "rising_edge")
    print(f"when {conditional.when!r}, plain {plain.when!r}")
    assert (conditional.when, plain.when) == ("SCE", None)

    # 200 ps + 10 ps + 600 ps at 0.02 ns and 0.3 pF, and 1 ps less with the condition
    assert plain.tables["cell_rise"].at(0.02, 0.3) == pytest.approx(0.81, rel=1e-6, abs=0)
    assert conditional.tables["cell_rise"].at(0.02, 0.3) == pytest.approx(0.809, rel=1e-6, abs=0)
    assert set(cell.arc("Q_N", "SET_B", "clear").tables) == {"cell_fall", "fall_transition"}

    storage = storage_of(cell)
    assert (storage.clear.text, storage.preset.text, storage.clear_preset) == ("!RESET_B", "!SET_B", (1, 0))


def test_garbled_condition_is_refused(tmp_path):
    with pytest.raises(WriterError, match=re.escape("CLK-Q/rising_edge when SCE &: unexpected None")):
        write_fragment(scan_flip_flop_model(when="SCE &"), tmp_path / "cells" / "sg13g2_sdfbbp_1.lib", NS, PF)


STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {verilog}
link_design scan_case
set sta_preset_clear_arcs_enabled 1
set_input_transition 0.4 [get_ports {{clk set_b}}]
set_load 0.3 [get_ports {{q q_n}}]
sta::set_cmd_units -time ps -digits 2
report_edges -from u1/CLK -to u1/Q
report_edges -from u1/SET_B -to u1/Q_N
"""

SCAN_VERILOG = """\
module scan_case (clk, d, reset_b, scd, sce, set_b, q, q_n);
  input clk, d, reset_b, scd, sce, set_b;
  output q, q_n;
  sg13g2_sdfbbp_1 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .SCD(scd), .SCE(sce), .SET_B(set_b),
                      .Q(q), .Q_N(q_n));
endmodule
"""


def read_by_sta(liberty, folder):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    (folder / "scan.v").write_text(SCAN_VERILOG)
    script = folder / "scan.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, verilog=folder / "scan.v"))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []
    return output


def test_sta_reads_the_condition_without_a_warning(tmp_path, kit_library):
    output = read_by_sta(merged_scan_flip_flop(tmp_path, kit_library), tmp_path)
    clock = output[output.index("CLK -> Q"):output.index("SET_B -> Q_N")]
    assert clock.count("Reg Clk to Q") == 2 and "Condition: SCE" in clock

    # 0.4 ns and 0.3 pF: 200 ps + 200 ps + 600 ps, and 1 ps less with the condition
    plain, conditional = clock.split("Condition: SCE")
    assert "^ -> ^ 1000.00:1000.00" in plain and "^ -> ^ 999.00:999.00" in conditional
    assert "v -> v 1000.00:1000.00" in output[output.index("SET_B -> Q_N"):]


# CCS vectors added to a fragment that was written without them

def clocked_vectors(arc, scale=1.0):
    """Vectors of each output edge on the arc's own grid; scale tells two families apart."""
    vectors = {True: [], False: []}
    for rising, sign in ((True, 1.0), (False, -1.0)):
        for slew in arc.slews:
            for load in arc.loads:
                peak = scale * 2 * load * 1.2 / 0.2e-9
                times = np.array([0.0, 0.05e-9, 0.2e-9]) + 0.15e-9 + slew
                vectors[rising].append(ccs.Vector(slew, load, rising, slew / 0.6 / 2, times,
                                                  sign * np.array([0.02 * peak, peak, 0.01 * peak])))
    return vectors


def test_added_vectors_match_the_whole_writer(tmp_path):
    # the plain CLK-Q arc is the second of the model; its conditional twin comes first
    model = scan_flip_flop_model()
    plain = model.arcs[1]
    bare = tmp_path / "bare.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    plain.currents = clocked_vectors(plain)
    whole = tmp_path / "whole.lib"
    write_fragment(model, whole, NS, PF, 1e-6)
    added = add_currents(bare.read_text(), plain, NS, PF, 1e-6)
    assert added == whole.read_text()

    # added again with other values, the vectors are replaced and not repeated
    other = ArcModel(plain.pin, plain.related_pin, plain.timing_type, plain.timing_sense,
                     plain.slews, plain.loads, {})
    other.currents = clocked_vectors(plain, scale=2.0)
    again = add_currents(added, other, NS, PF, 1e-6)
    assert again.count("output_current_rise") == 1 and again != added
    assert add_currents(again, plain, NS, PF, 1e-6) == whole.read_text()


def test_added_vectors_keep_to_their_arc(tmp_path, kit_library):
    model = scan_flip_flop_model()
    bare = tmp_path / "cells" / "sg13g2_sdfbbp_1.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    plain = model.arcs[1]
    plain.currents = clocked_vectors(plain)
    bare.write_text(add_currents(bare.read_text(), plain, NS, PF, 1e-6))
    merged = tmp_path / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [bare], merged)
    cell = read_library(merged).cell("sg13g2_sdfbbp_1")
    assert set(cell.arc("Q", "CLK", "rising_edge").currents) == {"output_current_rise", "output_current_fall"}
    assert cell.arc("Q", "CLK", "rising_edge", when="SCE").currents == {}
    assert cell.arc("Q_N", "CLK", "rising_edge").currents == {}


def test_added_vectors_are_refused_without_their_group(tmp_path):
    model = scan_flip_flop_model()
    bare = tmp_path / "bare.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    text = bare.read_text()

    conditional = model.arcs[0]
    conditional.currents = clocked_vectors(conditional)
    with pytest.raises(WriterError, match="unconditional arcs only"):
        add_currents(text, conditional, NS, PF, 1e-6)

    # no such arc, no such pin, and an arc with nothing to add
    missing = ArcModel("Q", "D", "rising_edge", "non_unate", conditional.slews, conditional.loads, {})
    missing.currents = conditional.currents
    with pytest.raises(WriterError, match="0 unconditional timing groups of D-Q/rising_edge"):
        add_currents(text, missing, NS, PF, 1e-6)
    stray = ArcModel("QQ", "CLK", "rising_edge", "non_unate", conditional.slews, conditional.loads, {})
    stray.currents = conditional.currents
    with pytest.raises(WriterError, match="no pin QQ"):
        add_currents(text, stray, NS, PF, 1e-6)
    empty = ArcModel("Q", "CLK", "rising_edge", "non_unate", conditional.slews, conditional.loads, {})
    with pytest.raises(WriterError, match="no CCS vectors to add"):
        add_currents(text, empty, NS, PF, 1e-6)

    # a fragment with the plain group twice is ambiguous
    start = text.index("    timing () {\n      related_pin : \"CLK\";\n      timing_sense : non_unate;\n"
                       "      timing_type : rising_edge;\n      cell_rise")
    end = text.index("\n    }\n", start) + len("\n    }\n")
    doubled = text[:end] + text[start:end] + text[end:]
    plain = model.arcs[1]
    plain.currents = clocked_vectors(plain)
    with pytest.raises(WriterError, match="2 unconditional timing groups"):
        add_currents(doubled, plain, NS, PF, 1e-6)


@pytest.mark.parametrize("load, refused", [(0.0009999 * PF, True), (0.001 * PF, False), (0.3 * PF, False),
                                           (0.3001 * PF, True)])
def test_added_vectors_must_lie_on_the_tables_axes(tmp_path, load, refused):
    # the tables of the test flip-flop run from 0.02 to 0.4 ns and 0.001 to 0.3 pF
    model = scan_flip_flop_model()
    bare = tmp_path / "bare.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    plain = model.arcs[1]
    plain.currents = clocked_vectors(plain)
    last = plain.currents[False][-1]
    plain.currents[False][-1] = ccs.Vector(last.slew, load, False, last.reference_time, last.times, last.currents)
    if refused:
        with pytest.raises(WriterError, match="vector load .* lies outside the tables' 1e-15 to 3e-13"):
            add_currents(bare.read_text(), plain, NS, PF, 1e-6)
    else:
        add_currents(bare.read_text(), plain, NS, PF, 1e-6)


def test_added_vectors_of_an_edge_the_group_lacks_are_refused(tmp_path):
    # RESET_B to Q is a clear arc: its group holds the falling tables alone
    model = scan_flip_flop_model()
    bare = tmp_path / "bare.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    clear = next(arc for arc in model.arcs if arc.timing_type == "clear" and arc.pin == "Q")
    clear.currents = clocked_vectors(clear)
    with pytest.raises(WriterError, match="rising vectors for a group without cell_rise"):
        add_currents(bare.read_text(), clear, NS, PF, 1e-6)
    del clear.currents[True]
    assert "output_current_fall" in add_currents(bare.read_text(), clear, NS, PF, 1e-6)


def test_added_vectors_go_to_the_clear_group_and_not_its_preset_twin(tmp_path, kit_library):
    # sg13g2_dllrq_1 has a clear and a preset arc from RESET_B to Q, as this model does
    model = scan_flip_flop_model()
    clear = next(arc for arc in model.arcs if arc.timing_type == "clear" and arc.pin == "Q")
    model.arcs.append(ArcModel("Q", "RESET_B", "preset", "positive_unate", clear.slews, clear.loads,
                               {"cell_rise": clear.tables["cell_fall"],
                                "rise_transition": clear.tables["fall_transition"]}))
    bare = tmp_path / "cells" / "sg13g2_sdfbbp_1.lib"
    write_fragment(model, bare, NS, PF, 1e-6)
    clear.currents = {False: clocked_vectors(clear)[False]}
    bare.write_text(add_currents(bare.read_text(), clear, NS, PF, 1e-6))
    merged = tmp_path / "own.lib"
    merge_library("unwound_sg13g2_typ_1p20V_25C", kit_library, [bare], merged)
    cell = read_library(merged).cell("sg13g2_sdfbbp_1")
    assert set(cell.arc("Q", "RESET_B", "clear").currents) == {"output_current_fall"}
    assert cell.arc("Q", "RESET_B", "preset").currents == {}
