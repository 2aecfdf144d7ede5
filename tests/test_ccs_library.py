"""CCS and receiver tables of the committed libraries."""

import functools
import shutil
import subprocess
from pathlib import Path

import pytest

from unwound_rc import ccs, driver, kit, layers, ring, sequential_bench, stage_bench
from unwound_rc.characterise import ccs_grid, load_kit
from unwound_rc.characterise.simulate import CAPACITANCE_SLEW
from unwound_rc.nets import Net
from unwound_rc.nets.spef import write_spef

ROOT = Path(__file__).resolve().parents[1]
CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
RING_ARCS = [("sg13g2_inv_1", "Y", "A", "combinational"), ("sg13g2_dlhq_1", "Q", "D", "combinational")]
CCS_ARCS = RING_ARCS + list(sequential_bench.ARCS)
EDGES = {"output_current_rise": True, "output_current_fall": False}
# a clear arc measures the falling output alone
CLEAR_EDGES = {"output_current_fall": False}
PS = 1e-12

# committed vectors against the NLDM tables of the same arc
NLDM_SHARE = 0.015
NLDM_FLOOR = 1e-12
# span-weighted receiver parts against the whole-swing pin capacitance
RECEIVER_SHARE = 0.02
LIBRARY_BYTES = 1_000_000
# the slowest sink slew of any bench or ring, at slow_1p08V_125C on Metal1 3000 um
SLOWEST_SINK = 1.45e-9


@functools.cache
def own(corner_name):
    return driver.own_liberty(corner_name)


def edges(timing_type):
    return CLEAR_EDGES if timing_type == "clear" else EDGES


def vectors_of(corner_name, cell, pin, related, timing_type):
    """Every committed vector of an arc in SI units, with its family."""
    liberty = own(corner_name)
    header = liberty.library.header
    arc = driver.select_arc(liberty, cell, pin, related, timing_type)
    found = []
    assert set(arc.timing.currents) == set(edges(timing_type))
    for name, rising in edges(timing_type).items():
        family = arc.timing.currents[name]
        for vector in family.vectors:
            found.append(ccs.Vector(vector.slew * header.time_unit, vector.load * header.capacitance_unit, rising,
                                    vector.reference_time * header.time_unit, vector.times * header.time_unit,
                                    vector.values * header.current_unit))
    return arc, found


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_every_library_is_below_one_megabyte(corner_name):
    size = own(corner_name).path.stat().st_size
    print(f"{own(corner_name).path.name}: {size} bytes")
    assert size < LIBRARY_BYTES


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
@pytest.mark.parametrize("cell, pin, related, timing_type", CCS_ARCS)
def test_each_ccs_arc_has_its_edges_on_its_grid(cell, pin, related, timing_type, corner_name):
    arc = driver.select_arc(own(corner_name), cell, pin, related, timing_type)
    slews, loads = ccs_grid.grid(cell, pin, related, timing_type, corner_name)
    header = own(corner_name).library.header
    assert set(arc.timing.currents) == set(edges(timing_type))
    for name in edges(timing_type):
        family = arc.timing.currents[name]
        assert len(family.slews) >= 2 and len(family.loads) >= 2
        assert family.slews * header.time_unit == pytest.approx(slews, rel=1e-6)
        assert family.loads * header.capacitance_unit == pytest.approx(loads, rel=1e-6)


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
@pytest.mark.parametrize("cell, pin, related, timing_type", CCS_ARCS)
def test_every_bench_and_ring_point_lies_strictly_inside_the_ccs_axes(cell, pin, related, timing_type, corner_name):
    arc = driver.select_arc(own(corner_name), cell, pin, related, timing_type)
    header = own(corner_name).library.header
    family = arc.timing.currents["output_current_fall"]
    slews = family.slews * header.time_unit
    loads = family.loads * header.capacitance_unit
    wire = layers.layer_rc("Metal1", "lef").capacitance * 3000
    if (cell, pin, related, timing_type) in RING_ARCS:
        inputs = list(stage_bench.SLEWS) + [ring.FIRST_SLEW, SLOWEST_SINK]
        totals = [load + 10e-15 for load in stage_bench.LUMPED] + [wire]
    else:
        # a receiver adds less than 10 fF
        inputs = list(sequential_bench.SLEWS)
        totals = [sequential_bench.LUMPED + 10e-15, wire + 10e-15]
    print(f"slews {slews[0] / PS:g} to {slews[-1] / PS:g} ps, loads {loads[0] * 1e15:g} to {loads[-1] * 1e15:g} fF")
    assert all(slews[0] < value < slews[-1] for value in inputs)
    assert all(loads[0] < value < loads[-1] for value in totals)


# an arc with several side states has the vectors of its first state and NLDM tables of the
# slowest state at each point; where the states differ by more than the bound, the test is a
# listed miss (signoff/pending plan:ccs:side_states), with the worst found by the run that wrote
# the libraries
SIDE_STATE_MISSES = {
    ("sg13g2_dllrq_1", "RESET_B", "typ_1p20V_25C"):
        "5.52 of the bound: fall slew at 2507 ps and 54.2 fF, 175.7 against 191.6 ps (the table takes another side state)",
    ("sg13g2_dllrq_1", "RESET_B", "slow_1p08V_125C"):
        "2.00 of the bound: fall slew at 2507 ps and 54.2 fF, 290.8 against 299.8 ps (the table takes another side state)",
    ("sg13g2_dllrq_1", "RESET_B", "fast_1p32V_m40C"):
        "11.50 of the bound: fall slew at 2507 ps and 30.6 fF, 84.5 against 102.1 ps (the table takes another side state)",
    ("sg13g2_slgcp_1", "CLK", "typ_1p20V_25C"):
        "2.36 of the bound: fall slew at 2507 ps and 95.9 fF, 295.8 against 306.7 ps (the table takes another side state)",
    ("sg13g2_slgcp_1", "CLK", "slow_1p08V_125C"):
        "1.32 of the bound: fall slew at 2507 ps and 95.9 fF, 487.7 against 497.5 ps (the table takes another side state)",
    ("sg13g2_slgcp_1", "CLK", "fast_1p32V_m40C"):
        "4.19 of the bound: fall slew at 2507 ps and 95.9 fF, 205.4 against 219.2 ps (the table takes another side state)",
}


def nldm_cases():
    for arc in CCS_ARCS:
        for corner_name in CORNER_NAMES:
            miss = SIDE_STATE_MISSES.get((arc[0], arc[2], corner_name))
            marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
            yield pytest.param(*arc, corner_name, marks=marks)


@pytest.mark.parametrize("cell, pin, related, timing_type, corner_name", list(nldm_cases()))
def test_committed_vectors_meet_the_nldm_tables_of_their_arc(cell, pin, related, timing_type, corner_name):
    arc, vectors = vectors_of(corner_name, cell, pin, related, timing_type)
    vdd = kit.corner(corner_name).vdd
    worst, where = 0.0, None
    for vector in vectors:
        check = ccs.check_charge(vector, vdd)
        delay, slew = ccs.vector_timing(vector, vdd, arc.thresholds)
        table_delay, table_slew = arc.point(vector.rising, vector.slew, vector.load)
        for kind, found, expected in (("delay", delay, table_delay), ("slew", slew, table_slew)):
            ratio = abs(found - expected) / max(NLDM_SHARE * abs(expected), NLDM_FLOOR)
            if ratio > worst:
                worst = ratio
                where = (f"{'rise' if vector.rising else 'fall'} {kind} at {vector.slew / PS:.4g} ps and "
                         f"{vector.load * 1e15:.4g} fF: {found / PS:.3f} against {expected / PS:.3f} ps, "
                         f"charge {check:+.2%}")
    print(f"{len(vectors)} vectors, worst {worst:.3f} of max(1.5%, 1 ps) at {where}")
    assert worst <= 1


def test_one_vector_charge_worked_by_hand():
    # sg13g2_inv_1 at typ_1p20V_25C: the trapezoids of the vector at the grid's first slew and a middle load,
    # summed one by one, against the load times 1.2 V
    liberty = own("typ_1p20V_25C")
    arc = driver.select_arc(liberty, "sg13g2_inv_1", "Y", "A")
    family = arc.timing.currents["output_current_rise"]
    vector = family.vector(0, len(family.loads) // 2)
    total = 0.0
    for index in range(1, len(vector.times)):
        total += (vector.times[index] - vector.times[index - 1]) * (vector.values[index] + vector.values[index - 1]) / 2
    # ns times uA is fC, and pF times V is pC
    charge_fc = total
    expected_fc = vector.load * 1.2 * 1e3
    print(f"{vector.load} pF at {vector.slew} ns: {charge_fc:.5f} fC against {expected_fc:.5f} fC")
    assert charge_fc == pytest.approx(expected_fc, rel=ccs.CHARGE_SHARE)


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_receiver_parts_weighted_by_span_give_the_pin_capacitance(corner_name):
    library = own(corner_name).library
    header = library.header
    worst, where, pins = 0.0, None, 0
    for cell in library.cells.values():
        for pin in cell.pins.values():
            if pin.direction != "input":
                continue
            pins += 1
            for edge, whole in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
                parts = [pin.receivers[f"receiver_capacitance{part}_{edge}"] for part in (1, 2, 3)]
                at = [part.lookup(input_net_transition=CAPACITANCE_SLEW / header.time_unit) for part in parts]
                weighted = 0.5 * at[0] + 0.3 * at[1] + 0.2 * at[2]
                error = abs(weighted / whole - 1)
                if error > worst:
                    worst, where = error, f"{cell.name} {pin.name} {edge}: {weighted:.6g} against {whole:.6g} pF"
    print(f"{pins} input pins, worst {worst:.3%} at {where}")

    # every input pin of the kit's cells is checked
    kit_cells = load_kit(corner_name).cells
    assert pins == sum(pin.direction == "input" for name in library.cells for pin in kit_cells[name].pins.values())
    assert worst <= RECEIVER_SHARE


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_receiver_axis_reaches_past_the_slowest_sink(corner_name):
    library = own(corner_name).library
    for cell in library.cells.values():
        for pin in cell.pins.values():
            if pin.direction == "input":
                index = pin.receivers["receiver_capacitance1_rise"].indices[0] * library.header.time_unit
                assert index[0] <= 10.001 * PS and index[-1] >= 1.4 * SLOWEST_SINK


# OpenSTA's prima delay calculator

PRIMA_SCRIPT = """\
read_liberty {liberty}
read_verilog {verilog}
link_design wire_case
read_spef {spef}
set_input_transition 0.1 [get_ports a]

proc arc_delays {{from_pin to_pin}} {{
  set delays {{}}
  foreach vertex [[get_pins $to_pin] vertices] {{
    set edges [$vertex in_edge_iterator]
    while {{[$edges has_next]}} {{
      set edge [$edges next]
      if {{[get_full_name [[$edge from] pin]] == $from_pin}} {{
        foreach arc [$edge timing_arcs] {{
          lappend delays [$arc to_edge_name] [$edge arc_delay $arc [sta::cmd_scene] max]
        }}
      }}
    }}
    $edges finish
  }}
  return $delays
}}

foreach calculator {{dmp_ceff_elmore prima}} {{
  set_delay_calculator $calculator
  sta::find_delays
  puts "delays $calculator [arc_delays u1/A u1/Y]"
}}
"""

VERILOG = """\
module wire_case (a, y);
  input a;
  output y;
  wire n1;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(y));
endmodule
"""


def test_prima_uses_the_vectors_of_the_inverter(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")

    # an inverter into 500 um of Metal1 in 10 pi segments and a second inverter
    metal1 = layers.layer_rc("Metal1", "lef")
    net = Net("n1")
    for segment in range(10):
        net.add_resistor(f"n1:{segment}", f"n1:{segment + 1}", metal1.resistance * 50.0)
    for node in range(11):
        net.add_capacitor(f"n1:{node}", metal1.capacitance * 50.0 * (0.5 if node in (0, 10) else 1.0))
    net.add_port("u1:Y", "n1:0")
    net.add_port("u2:A", "n1:10")
    write_spef([net], tmp_path / "wire.spef", design="wire_case")
    (tmp_path / "wire.v").write_text(VERILOG)
    script = tmp_path / "prima.tcl"
    script.write_text(PRIMA_SCRIPT.format(liberty=own("typ_1p20V_25C").path, verilog=tmp_path / "wire.v",
                                          spef=tmp_path / "wire.spef"))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    bad = [line for line in (result.stdout + result.stderr).splitlines() if "warning" in line.lower()
           or "error" in line.lower()]
    assert bad == []

    # rise and fall delays of u1 under each calculator, read from the timing graph
    delays = {}
    for line in result.stdout.splitlines():
        if line.startswith("delays "):
            words = line.split()
            delays[words[1]] = dict(zip(words[2::2], map(float, words[3::2])))
    assert set(delays) == {"dmp_ceff_elmore", "prima"}
    for edge in ("rise", "fall"):
        dmp, prima = delays["dmp_ceff_elmore"][edge], delays["prima"][edge]
        print(f"{edge}: dmp_ceff_elmore {dmp * 1e12:.3f} ps, prima {prima * 1e12:.3f} ps")
        assert 0 < prima and abs(prima - dmp) > 1e-3 * dmp
