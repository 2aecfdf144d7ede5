"""Stage bench of the further sequential arcs."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import driver, kit, layers, stage, stage_bench
from .characterise import load_kit
from .characterise.measure import MeasureError
from .characterise.plan import PlanError, plan_arc
from .characterise.simulate import EVENT_GAP, SETTLE_RESISTANCE, SETUP_SLEW, START
from .nets.net import Net
from .nets.wire import wire
from .spice import run_deck
from .spice.runner import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
NAME = "stage_sequential"
OUTPUT = "sequential_waves.txt"
GENERATOR = "python -m unwound_rc.sequential_bench decks"

# one main output arc of each further sequential cell: cell, output, related pin, timing type
ARCS = (("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge"),
        ("sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge"),
        ("sg13g2_dllrq_1", "Q", "GATE_N", "falling_edge"),
        ("sg13g2_dllrq_1", "Q", "RESET_B", "clear"),
        ("sg13g2_slgcp_1", "GCLK", "CLK", "combinational"))
RECEIVER = ("sg13g2_dlhq_1", "D")

# input slews and the lumped wire capacitance, none near an index of the kit's tables
SLEWS = (70e-12, 520e-12)
LUMPED = 33e-15

# the time each measured edge is given to settle; the setting-up edges are the characteriser's
SETTLE = 8e-9
TMAX = 20e-12
RELTOL = "1e-4"


class SequentialBenchError(Exception):
    pass


@dataclass(frozen=True)
class Copy:
    name: str
    arc: tuple
    load: object
    slew: float
    case: object
    waves: dict
    start: float
    stop: float


def loads():
    metal1 = layers.layer_rc("Metal1", "lef")
    receivers = [stage.Receiver("r1", *RECEIVER)]
    return [stage_bench.Load(f"lumped_{LUMPED * 1e15:g}f", f"{LUMPED * 1e15:g} fF and one receiver",
                             lumped_net(LUMPED), receivers, False),
            stage_bench.Load("metal1_3000", "Metal1 3000 um", wire(metal1, 3000, "metal1_3000", "Z", "r1"),
                             receivers, True)]


def lumped_net(farads):
    net = Net(f"lumped_{farads * 1e15:g}f")
    net.add_capacitor("n", farads)
    net.add_port("Z", "n")
    net.add_port("r1", "n")
    return net


def arc_plan(kit_library, arc):
    """The characteriser's plan of a kit arc: its side levels and setting-up events for each output edge."""
    cell_name, pin, related_pin, timing_type = arc
    cell = kit_library.cell(cell_name)
    timing = cell.arc(pin, related_pin, timing_type)
    return plan_arc(cell, timing)


def schedule(case, slew, thresholds, load=0.0):
    """Input waveforms of a case as (time, level) points, the measured edge's start and the copy's stop.

    An edge after which the output may move waits for it to settle into the load.
    """
    levels = dict(case.initial)
    waves = {name: [(0.0, level)] for name, level in levels.items()}
    time = START
    start = None
    for event in case.events:
        rising = event.level > levels[event.pin]
        ramp = thresholds.ramp_duration(slew if event.measured else SETUP_SLEW, rising)
        waves[event.pin] += [(time, levels[event.pin]), (time + ramp, event.level)]
        levels[event.pin] = event.level
        if event.measured:
            start = time
        if event.measured:
            time += ramp + SETTLE
        else:
            time += ramp + EVENT_GAP + (SETTLE_RESISTANCE * load if event.settle else 0.0)
    if start is None:
        raise SequentialBenchError("a case has no measured edge")
    return waves, start, time


def copies(kit_library, thresholds):
    """Every copy of the bench: each arc into each load at each slew, one copy per output edge."""
    found = []
    for arc in ARCS:
        plan = arc_plan(kit_library, arc)
        for load in loads():
            for slew in SLEWS:
                for rising in (True, False):
                    if not plan.cases.get(rising):
                        continue
                    case = plan.cases[rising][0]
                    waves, start, stop = schedule(case, slew, thresholds, load.net.total_capacitance())
                    found.append(Copy(f"s{len(found)}", arc, load, slew, case, waves, start, stop))
    return found


def copy_lines(copy, ports_of):
    """The driver with its input waveforms, the net and the receiver of one copy, and its probes."""
    cell_name, pin, related_pin, _ = copy.arc
    waves = copy.waves
    lines = [f"* {copy.name}: {cell_name} {related_pin} to {pin}, {copy.load.about}, input slew "
             f"{copy.slew * 1e12:g} ps, output {'rise' if copy.case.output_rising else 'fall'}"]
    connections = {}
    for name, points in waves.items():
        node = f"{copy.name}_{name.lower()}"
        connections[name] = node
        flat = " ".join(f"{time:.6e} {{{level}*vdd}}" if level else f"{time:.6e} 0" for time, level in points)
        lines.append(f"v{node} {node} 0 pwl({flat})")

    # the net, flat
    net = copy.load.net
    pins = [f"{copy.name}_n{node}" for _, node in net.ports]
    for index, (first, second, ohms) in enumerate(net.resistors):
        lines.append(f"r{copy.name}_{index} {copy.name}_n{first} {copy.name}_n{second} {ohms:.9g}")
    for index, (node, farads) in enumerate(net.capacitors):
        lines.append(f"c{copy.name}_{index} {copy.name}_n{node} 0 {farads:.9g}")

    # the driver with its other outputs loaded alike, as the tables were characterised, and the receiver
    cell_ports = ports_of(cell_name)
    connections[pin] = pins[0]
    for port in cell_ports:
        if port not in connections and port not in stage_bench.SUPPLIES:
            connections[port] = f"{copy.name}_{port.lower()}"
            lines.append(f"c{copy.name}_{port.lower()} {copy.name}_{port.lower()} 0 {net.total_capacitance():.9g}")
    lines.append(stage_bench.instance(f"x{copy.name}_driver", cell_name, cell_ports, connections))
    receiver = copy.load.receivers[0]
    receiver_ports = ports_of(receiver.cell)
    receiver_connections = dict(stage_bench.RECEIVER_TIES[receiver.cell])
    receiver_connections[receiver.pin] = pins[1]
    for port in receiver_ports:
        if port not in receiver_connections and port not in stage_bench.SUPPLIES:
            receiver_connections[port] = f"{copy.name}_r_{port.lower()}"
    lines.append(stage_bench.instance(f"x{copy.name}_r1", receiver.cell, receiver_ports, receiver_connections))
    probes = [connections[related_pin]] + pins
    return lines, probes


def deck(kit_library, thresholds, header="", netlist=None):
    built = stage_bench.Circuit(stage_bench.BENCHES["stage_inv_1"], thresholds, netlist)
    lines, probes = [], []
    all_copies = copies(kit_library, thresholds)
    for copy in all_copies:
        copy_text, copy_probes = copy_lines(copy, built.ports)
        lines += copy_text
        probes += copy_probes
    stop = max(copy.stop for copy in all_copies)
    title = f"stage bench {NAME}: the further sequential arcs, generated by {GENERATOR}, do not edit"
    text = stage_bench.render("stage.sp", title=title, header=header, circuit="\n".join(lines),
                              tmax=f"{TMAX:.3e}", reltol=RELTOL, stop=f"{stop:.3e}", output=OUTPUT,
                              probes=" ".join(f"v({node})" for node in probes))
    return text, all_copies, probes


def compare(all_copies, probes, data, liberty, vdd, driver_kind="current"):
    """Rows of every copy: ngspice against the stage, delay and slew at the sink."""
    thresholds = liberty.thresholds
    time, waves = data[:, 0], {node: data[:, 1 + index] for index, node in enumerate(probes)}
    rows = []
    for copy in all_copies:
        cell_name, pin, related_pin, timing_type = copy.arc
        arc = driver.select_arc(liberty, cell_name, pin, related_pin, timing_type)
        input_rising = copy.case.measured.level == 1
        output_rising = copy.case.output_rising
        sink_node = f"{copy.name}_n{copy.load.net.ports[1][1]}"
        try:
            delay, slew = stage_bench.measure_edge(time, waves[f"{copy.name}_{related_pin.lower()}"],
                                                   waves[sink_node], thresholds, vdd, input_rising,
                                                   output_rising, copy.start - 1e-12, copy.stop)
        except MeasureError as error:
            raise SequentialBenchError(f"{copy.name} ({cell_name} {related_pin} to {pin}, {copy.load.name}): "
                                       f"{error}") from None
        result = stage.time_stage(arc, copy.load.net, copy.load.receivers, input_rising, copy.slew, driver_kind,
                                  output_rising=output_rising)
        sink = result.sinks[0]
        rows.append((copy, delay, slew, sink.delay, sink.slew, result.driver_kind, result.notes))
    return rows


def report(rows, corner_name, log=print):
    log(f"{NAME} at {corner_name}")
    log(f"{'copy':<5} {'arc':<28} {'load':<12} {'slew':>5} {'out':<4} {'driver':<8} {'delay ps':>18} {'ratio':>6} "
        f"{'slew ps':>18} {'ratio':>6}")
    worst = {"delay": 0.0, "slew": 0.0}
    for copy, delay, slew, found_delay, found_slew, kind, notes in rows:
        ratios = (stage_bench.error_ratio(found_delay, delay), stage_bench.error_ratio(found_slew, slew))
        worst["delay"] = max(worst["delay"], ratios[0])
        worst["slew"] = max(worst["slew"], ratios[1])
        cell_name, pin, related_pin, _ = copy.arc
        log(f"{copy.name:<5} {cell_name + ' ' + related_pin + '-' + pin:<28} {copy.load.name:<12} "
            f"{copy.slew * 1e12:5.0f} {'rise' if copy.case.output_rising else 'fall':<4} {kind:<8} "
            f"{delay * 1e12:8.1f} {found_delay * 1e12:9.1f} {ratios[0]:6.3f} {slew * 1e12:8.1f} "
            f"{found_slew * 1e12:9.1f} {ratios[1]:6.3f}")
    log("delay and slew columns: ngspice, then the stage; a ratio is |error| / max(5%, 2 ps)")
    return worst


def run_local(corner_name, folder, driver_kind="current"):
    """Run the bench with the corner's models in a folder of its own, then compare."""
    thresholds = stage_bench.drawn_thresholds()
    kit_library = load_kit(stage_bench.DRAWN_CORNER)
    text, all_copies, probes = deck(kit_library, thresholds, header=stage_bench.local_header(corner_name))
    run_deck(text, folder, NAME)
    data = read_wrdata(Path(folder) / OUTPUT, 1 + len(probes))
    liberty = driver.own_liberty(corner_name)
    rows = compare(all_copies, probes, data, liberty, kit.corner(corner_name).vdd, driver_kind)
    return report(rows, corner_name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.sequential_bench")
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--driver", choices=stage.DRIVERS, default="current")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "stage" / NAME / arguments.corner
    try:
        worst = run_local(arguments.corner, folder, arguments.driver)
    except (SequentialBenchError, PlanError, MeasureError, stage.StageError, driver.DriverError,
            kit.KitError) as error:
        print(f"sequential bench: {error}")
        return 1
    for figure, value in worst.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
