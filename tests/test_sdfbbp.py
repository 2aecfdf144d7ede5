"""Scan flip-flop with set and reset against decks of its own."""

from pathlib import Path

import pytest

from unwound_rc import kit
from unwound_rc.characterise import load_kit
from unwound_rc.characterise.grid import miss_ratio
from unwound_rc.characterise.measure import Thresholds, delay_and_slew
from unwound_rc.characterise.plan import storage_of
from unwound_rc.liberty import read_library
from unwound_rc.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_sdfbbp_1"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")
INPUTS = ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")
SETUP_RAMP = 20e-12 / 0.6
# an edge that may switch an output waits this long plus 40 kOhm times the load
SETTLE = 2e-9
SETTLE_RESISTANCE = 40e3


def edge_deck(levels, edges, load, slew, corner=CORNER):
    """A deck that starts from levels and moves (pin, level) in turn, the last at the table slew.

    Returns the deck, the start of the last edge and the stop time.
    """
    vdd = kit.corner(corner).vdd
    thresholds = Thresholds.from_header(load_kit(corner).header)
    points = {pin: [(0.0, levels[pin] * vdd)] for pin in INPUTS}
    time, current = 0.2e-9, dict(levels)
    for number, (pin, level) in enumerate(edges):
        last = number == len(edges) - 1
        ramp = thresholds.ramp_duration(slew, level == 1) if last else SETUP_RAMP
        points[pin] += [(time, current[pin] * vdd), (time + ramp, level * vdd)]
        current[pin] = level
        start = time
        time += ramp + SETTLE + SETTLE_RESISTANCE * load
    sources = []
    for pin in INPUTS:
        flat = " ".join(f"{at:.9e} {value:.6g}" for at, value in points[pin] + [(1.0, points[pin][-1][1])])
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl({flat})")
    corner_data = kit.corner(corner)
    deck = "\n".join([
        f"* {CELL} edge check at {corner}",
        *kit.model_lines(corner),
        f".temp {corner_data.temp:g}",
        f'.include "{kit.cell_spice()}"',
        f"xdut {' '.join(port.lower() for port in PORTS)} vdd vss {CELL}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        *sources,
        f"cq q 0 {load:.6e}",
        f"cq_n q_n 0 {load:.6e}",
        ".option noinit klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15 abstol=1.2e-09",
        ".control",
        "set wr_singlescale",
        f"tran {time / 400:.6e} {time:.6e} 0 {time / 400:.6e}",
        "wrdata edge.txt v(q) v(q_n) v(reset_b) v(set_b)",
        "quit",
        ".endc",
        ".end",
    ])
    return deck, start, time


def run_edges(folder, levels, edges, load, slew):
    deck, start, stop = edge_deck(levels, edges, load, slew)
    data = run_deck(deck, folder, "edge", ["edge.txt"], 5)["edge.txt"]
    time = data[:, 0]
    return {"time": time, "Q": data[:, 1], "Q_N": data[:, 2], "RESET_B": data[:, 3], "SET_B": data[:, 4]}, start


def level_before(waves, name, start):
    return waves[name][waves["time"] <= start][-1]


# clear and preset together

@pytest.mark.ngspice
def test_clear_and_preset_together_give_the_kit_levels(tmp_path):
    kit_storage = storage_of(load_kit(CORNER).cell(CELL))
    own_storage = storage_of(read_library(ROOT / "lib" / CORNER / f"unwound_sg13g2_{CORNER}.lib").cell(CELL))
    print(f"kit clear_preset levels {kit_storage.clear_preset}, own {own_storage.clear_preset}")
    assert own_storage.clear_preset == kit_storage.clear_preset == (1, 0)

    # clear alone holds Q low, then the preset joins it with the clock high
    vdd = kit.corner(CORNER).vdd
    levels = {"CLK": 1, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 1}
    waves, start = run_edges(tmp_path, levels, [("SET_B", 0)], 10e-15, 100e-12)
    before = {name: level_before(waves, name, start) / vdd for name in ("Q", "Q_N")}
    after = {name: waves[name][-1] / vdd for name in ("Q", "Q_N")}
    print(f"clear alone: Q {before['Q']:.3f}, Q_N {before['Q_N']:.3f} of vdd; "
          f"clear and preset: Q {after['Q']:.3f}, Q_N {after['Q_N']:.3f} of vdd")
    assert before["Q"] < 0.1 and before["Q_N"] > 0.9
    expected_q, expected_q_n = kit_storage.clear_preset
    assert abs(after["Q"] - expected_q) < 0.1 and abs(after["Q_N"] - expected_q_n) < 0.1


# one table point of a clear and of a preset arc

def own_table(pin, related, timing_type, name):
    library = read_library(ROOT / "lib" / CORNER / f"unwound_sg13g2_{CORNER}.lib")
    table = library.cell(CELL).arc(pin, related, timing_type).tables[name]
    return library.header, table


# a kit index point, which refinement keeps
SLEW_NS, LOAD_PF = 0.3294, 0.039
# Q is stored by a clock edge that stays high, then reset or set. The tables take the slowest side
# state, which at this point is that one, with SCD high for the preset (1.7 ps slower than SCD low).
HAND_CHECKS = [
    ("Q", "RESET_B", "clear", "cell_fall",
     {"CLK": 0, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}, [("CLK", 1), ("RESET_B", 0)]),
    ("Q", "SET_B", "preset", "cell_rise",
     {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 0, "SET_B": 1}, [("CLK", 1), ("SET_B", 0)]),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("pin, related, timing_type, name, levels, edges", HAND_CHECKS)
def test_table_point_against_a_deck_of_its_own(tmp_path, pin, related, timing_type, name, levels, edges):
    header, table = own_table(pin, related, timing_type, name)
    slews, loads = (list(index) for index in table.indices)
    assert SLEW_NS in slews and LOAD_PF in loads
    stated = table.values[slews.index(SLEW_NS), loads.index(LOAD_PF)] * header.time_unit

    slew, load = SLEW_NS * header.time_unit, LOAD_PF * header.capacitance_unit
    waves, start = run_edges(tmp_path, levels, edges, load, slew)
    vdd = kit.corner(CORNER).vdd
    output_rising = name == "cell_rise"
    delay, _ = delay_and_slew(waves["time"], waves[related], waves[pin], vdd, edges[-1][1] == 1, output_rising,
                              Thresholds.from_header(header), after=start)
    ratio = miss_ratio(stated, delay)
    print(f"{related}-{pin} {timing_type} {name} at {SLEW_NS} ns, {LOAD_PF} pF: table {stated * 1e12:.2f} ps, "
          f"own deck {delay * 1e12:.2f} ps, {ratio:.2f} of max(1%, 0.5 ps)")
    assert ratio <= 1.0
