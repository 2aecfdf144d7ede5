"""Stage benches against transistor-level ngspice."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import driver, kit, layers, mna, modal, prima, stage
from .characterise.measure import MeasureError, crossing
from .characterise.simulate import subckt_ports
from .driver import own_liberty
from .liberty import LibertyError
from .nets import NetError
from .nets.net import Net
from .nets.wire import lay_segments, place_capacitors, wire
from .spice import SpiceError, render, run_deck
from .spice.runner import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DECK_DIR = ROOT / "benches"
OUTPUT = "stage_waves.txt"
GENERATOR = "python -m unwound_rc.stage_bench decks"

# the input ramps are drawn with this corner's thresholds, which every corner must share
DRAWN_CORNER = "typ_1p20V_25C"

# input slews and lumped wire capacitance, none on a table index
SLEWS = (45e-12, 230e-12, 750e-12)
LUMPED = (5e-15, 27e-15, 95e-15, 200e-15)
PLAYBACK_SLEW = 230e-12
# no index may lie within this share of a bench slew or load
OFF_INDEX = 0.02

# both input edges in one run, each given 8 ns to settle within 1% of its rail at the slow corner
RISE_AT = 0.1e-9
FALL_AT = 8e-9
STOP = 16e-9
TMAX = 20e-12
# share of the swing that each edge must be within of its rail before the next edge
SETTLED = 0.01
RELTOL = "1e-4"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# bounds of the rows
SHARE = 0.05
FLOOR = 2e-12
PLAYBACK_SHARE = 0.01
PLAYBACK_FLOOR = 0.5e-12
FIGURES = ("delay", "slew", "playback")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    pin: str
    related_pin: str
    ties: tuple          # (pin, node) pairs held at a rail
    receiver: tuple      # (cell, pin) at the sink of the wires and lumped loads


BENCHES = {
    "stage_inv_1": Bench("stage_inv_1", "sg13g2_inv_1", "Y", "A", (), ("sg13g2_dlhq_1", "D")),
    "stage_dlhq_1": Bench("stage_dlhq_1", "sg13g2_dlhq_1", "Q", "D", (("GATE", "vdd"),), ("sg13g2_inv_1", "A")),
}
RECEIVER_TIES = {"sg13g2_dlhq_1": (("GATE", "vdd"),), "sg13g2_inv_1": ()}


@dataclass
class Load:
    name: str
    about: str
    net: Net
    receivers: list
    playback: bool


@dataclass
class Point:
    name: str
    load: Load
    slew: float


# loads

def lumped(bench, farads):
    net = Net(f"lumped_{farads * 1e15:g}f")
    net.add_capacitor("n", farads)
    net.add_port(bench.pin, "n")
    net.add_port("r1", "n")
    return Load(net.name, f"{farads * 1e15:g} fF and one receiver", net,
                [stage.Receiver("r1", *bench.receiver)], False)


def comb(name, trunk_layer, stub_layer, taps_um, trunk_um, stub_um, pin):
    """A trunk with a stub to a sink at each tap, so that the sinks lie at unequal distances."""
    net = Net(name)
    node_caps = {}
    points = [0.0] + sorted(taps_um) + [trunk_um]
    trunk = [f"{name}:t0"]
    for index, (start, end) in enumerate(zip(points, points[1:]), 1):
        count = max(1, math.ceil((end - start) / 50.0))
        nodes = [trunk[-1]] + [f"{name}:t{index}_{step}" for step in range(1, count + 1)]
        lay_segments(net, node_caps, nodes, trunk_layer, end - start)
        trunk.append(nodes[-1])
    net.add_port(pin, trunk[0])

    # a stub at each tap and at the trunk's end
    for sink, tap in enumerate(trunk[1:], 1):
        nodes = [tap, f"{name}:s{sink}"]
        lay_segments(net, node_caps, nodes, stub_layer, stub_um)
        net.add_port(f"r{sink}", nodes[-1])
    place_capacitors(net, node_caps)
    return net


def loads(bench):
    metal1 = layers.layer_rc("Metal1", "lef")
    metal2 = layers.layer_rc("Metal2", "lef")
    top_metal1 = layers.layer_rc("TopMetal1", "lef")
    found = [lumped(bench, farads) for farads in LUMPED]
    found.append(Load("metal1_3000", "Metal1 3000 um", wire(metal1, 3000, "metal1_3000", bench.pin, "r1"),
                      [stage.Receiver("r1", *bench.receiver)], True))
    found.append(Load("topmetal1_1000", "TopMetal1 1000 um",
                      wire(top_metal1, 1000, "topmetal1_1000", bench.pin, "r1"),
                      [stage.Receiver("r1", *bench.receiver)], True))
    net = comb("tree3", metal1, metal2, (100.0, 800.0), 1950.0, 50.0, bench.pin)
    receivers = [stage.Receiver("r1", "sg13g2_dlhq_1", "D"), stage.Receiver("r2", "sg13g2_inv_1", "A"),
                 stage.Receiver("r3", "sg13g2_dlhq_1", "D")]
    found.append(Load("tree3", "Metal1 trunk of 1950 um with 50 um Metal2 stubs to sinks at 150, 850 and "
                      "2000 um", net, receivers, True))
    return found


def points(bench):
    found = []
    for load in loads(bench):
        for slew in SLEWS:
            found.append(Point(f"p{len(found)}", load, slew))
    return found


def playback_points(bench, all_points):
    return [point for point in all_points if point.load.playback and point.slew == PLAYBACK_SLEW]


def off_index(bench, liberty):
    """Bench slews and loads that lie within 2% of an index of the arc's tables."""
    arc = driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    header = liberty.library.header
    close = []
    for output_rising in (True, False):
        for table in arc.tables(output_rising):
            for variable, index in zip(table.variables, table.indices):
                if variable == "input_net_transition":
                    values = [slew / header.time_unit for slew in SLEWS]
                else:
                    values = []
                    for load in loads(bench):
                        if load.net.resistors:
                            continue
                        for rising in (True, False):
                            loaded = stage.loaded_net(load.net, liberty, load.receivers, rising)
                            values.append(loaded.total_capacitance() / header.capacitance_unit)
                for value in values:
                    for entry in index:
                        if abs(entry - value) <= OFF_INDEX * value:
                            close.append(f"{variable} {value:g} near index {entry:g}")
    return close


# deck

def input_ramps(bench, slew, thresholds):
    """Start and duration of the rising and falling input ramps."""
    rising = thresholds.ramp_duration(slew, True)
    falling = thresholds.ramp_duration(slew, False)
    return (RISE_AT, rising), (FALL_AT, falling)


def instance(name, cell, ports, connections):
    nodes = []
    for port in ports:
        if port in connections:
            nodes.append(connections[port])
        elif port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        else:
            raise BenchError(f"{cell}: port {port} is not connected")
    return f"{name} {' '.join(nodes)} {cell}"


class Circuit:
    """The deck's copies of the stage, and the probes in the order that wrdata writes them."""

    def __init__(self, bench, thresholds, netlist=None):
        self.bench = bench
        self.thresholds = thresholds
        self.netlist = Path(netlist) if netlist else kit.cell_spice()
        self.lines = []
        self.probes = []
        self.subcircuits = {}

    def ports(self, cell):
        return subckt_ports(cell, self.netlist)

    def probe(self, node):
        self.probes.append(node)

    @property
    def expressions(self):
        return [f"i({node[2:]})" if node.startswith("i:") else f"v({node})" for node in self.probes]

    def copy(self, prefix, point, modal_name=None, current_probe=False):
        bench = self.bench
        (rise_at, rise), (fall_at, fall) = input_ramps(bench, point.slew, self.thresholds)
        net = point.load.net
        self.lines.append(f"* {prefix}: {point.load.about}, input slew {point.slew * 1e12:g} ps"
                          + (", modal form" if modal_name else ""))
        source = f"{prefix}_in"
        self.lines.append(f"v{prefix} {source} 0 pwl(0 0 {rise_at:.6e} 0 {rise_at + rise:.6e} {{vdd}} "
                          f"{fall_at:.6e} {{vdd}} {fall_at + fall:.6e} 0)")

        # the net, flat or as its modal form
        if modal_name:
            pins = [f"{prefix}_p{port}" for port in range(len(net.ports))]
            self.lines.append(f"x{prefix}_net {' '.join(pins)} {modal_name}")
        else:
            pins = [f"{prefix}_n{node}" for _, node in net.ports]
            for index, (first, second, ohms) in enumerate(net.resistors):
                self.lines.append(f"r{prefix}_{index} {prefix}_n{first} {prefix}_n{second} {ohms:.9g}")
            for index, (node, farads) in enumerate(net.capacitors):
                self.lines.append(f"c{prefix}_{index} {prefix}_n{node} 0 {farads:.9g}")

        # the driver and the receivers
        connections = dict(bench.ties)
        connections.update({bench.related_pin: source, bench.pin: pins[0]})
        if current_probe:
            # a 0 V source between the driver and the net reads the current into the net
            connections[bench.pin] = f"{prefix}_out"
            self.lines.append(f"v{prefix}_probe {prefix}_out {pins[0]} 0")
        self.lines.append(instance(f"x{prefix}_driver", bench.cell, self.ports(bench.cell), connections))
        by_sink = {receiver.sink: receiver for receiver in point.load.receivers}
        for (sink, _), pin in zip(net.sinks, pins[1:]):
            receiver = by_sink[sink]
            cell_ports = self.ports(receiver.cell)
            connections = dict(RECEIVER_TIES[receiver.cell])
            connections[receiver.pin] = pin
            for port in cell_ports:
                if port not in connections and port not in SUPPLIES:
                    connections[port] = f"{prefix}_{sink}_{port.lower()}"
            self.lines.append(instance(f"x{prefix}_{sink}", receiver.cell, cell_ports, connections))

        for node in [source] + pins:
            self.probe(node)
        if current_probe:
            self.probe(f"i:v{prefix}_probe")

    def modal_subcircuit(self, load):
        name = f"modal_{load.name}"
        if name not in self.subcircuits:
            system = mna.build(load.net)
            model, _ = prima.reduce_checked(system)
            pins = [f"p{port}" for port in range(len(load.net.ports))]
            self.subcircuits[name] = modal.subcircuit(model, name, pins)
        return name


def circuit(bench, thresholds, netlist=None):
    built = Circuit(bench, thresholds, netlist)
    all_points = points(bench)
    for point in all_points:
        built.copy(point.name, point)
    for index, point in enumerate(playback_points(bench, all_points)):
        built.copy(f"b{index}", point, built.modal_subcircuit(point.load))
    return built


def render_deck(built, title, header=""):
    body = "\n".join(list(built.subcircuits.values()) + built.lines)
    return render("stage.sp", title=title, header=header, circuit=body, tmax=f"{TMAX:.3e}", reltol=RELTOL,
                  stop=f"{STOP:.3e}", output=OUTPUT, probes=" ".join(built.expressions))


def deck(bench, thresholds, header="", netlist=None):
    title = (f"stage bench {bench.name}: {bench.cell} {bench.related_pin} to {bench.pin}, "
             f"generated by {GENERATOR}, do not edit")
    return render_deck(circuit(bench, thresholds, netlist), title, header)


def local_header(corner_name, netlist=None):
    corner = kit.corner(corner_name)
    lines = kit.model_lines(corner_name)
    lines += [f".include {Path(netlist) if netlist else kit.cell_spice()}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def drawn_thresholds():
    return own_liberty(DRAWN_CORNER).thresholds


def write_decks(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = drawn_thresholds()
    written = []
    for bench in BENCHES.values():
        path = folder / f"{bench.name}.sp"
        path.write_text(deck(bench, thresholds))
        written.append(path)
    return written


# measurement

def edge_levels(thresholds, rising, vdd):
    """Voltages of the first slew level, the delay level and the second slew level of an edge."""
    if rising:
        return (thresholds.slew_lower_rise * vdd, thresholds.output_rise * vdd,
                thresholds.slew_upper_rise * vdd)
    return (thresholds.slew_upper_fall * vdd, thresholds.output_fall * vdd, thresholds.slew_lower_fall * vdd)


def measure_edge(time, source, node, thresholds, vdd, input_rising, output_rising, start, end):
    """Delay from the input's threshold to a node's, and the node's table slew, within [start, end)."""
    inside = (time >= start) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start:.4g} s and {end:.4g} s")
    time, source, node = time[inside], source[inside], node[inside]
    input_level = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
    input_time = crossing(time, source, input_level, input_rising)
    first, middle, second = edge_levels(thresholds, output_rising, vdd)
    # a slow input can let the output start before the input's threshold, so search the whole window
    first_time = crossing(time, node, first, output_rising)
    middle_time = crossing(time, node, middle, output_rising, first_time)
    second_time = crossing(time, node, second, output_rising, middle_time)

    # the edge must end near its rail before the next one starts
    settled = node[-1] > (1 - SETTLED) * vdd if output_rising else node[-1] < SETTLED * vdd
    if not settled:
        raise MeasureError(f"ends at {node[-1]:.4g} V before the next edge, short of the rail")
    return middle_time - input_time, (second_time - first_time) / thresholds.slew_derate


def error_ratio(found, expected, share=SHARE, floor=FLOOR):
    """|found - expected| as a share of max(share of expected, floor)."""
    return abs(found - expected) / max(share * abs(expected), floor)


@dataclass
class Row:
    point: str
    load: str
    input_rising: bool
    sink: str
    spice_delay: float
    spice_slew: float
    delay: float
    slew: float
    cell_delay: float
    spice_cell_delay: float
    ceff: float
    total: float
    limited: bool
    thevenin_delay: float
    thevenin_slew: float

    @property
    def delay_ratio(self):
        return error_ratio(self.delay, self.spice_delay)

    @property
    def slew_ratio(self):
        return error_ratio(self.slew, self.spice_slew)

    @property
    def thevenin_delay_ratio(self):
        return error_ratio(self.thevenin_delay, self.spice_delay)

    @property
    def thevenin_slew_ratio(self):
        return error_ratio(self.thevenin_slew, self.spice_slew)


def waveforms(data, probes):
    if data.shape[1] != 1 + len(probes):
        raise BenchError(f"{OUTPUT} has {data.shape[1]} columns for {len(probes)} probes")
    return data[:, 0], {node: data[:, 1 + index] for index, node in enumerate(probes)}


def spice_timing(time, waves, prefix, net, thresholds, vdd, input_rising, output_rising):
    """ngspice delay and slew of the driver pin and each sink of one copy, for one input edge."""
    start, end = (RISE_AT, FALL_AT) if input_rising else (FALL_AT, STOP + 1)
    source = waves[f"{prefix}_in"]
    found = {}
    for port, (pin, node) in enumerate(net.ports):
        name = f"{prefix}_p{port}" if f"{prefix}_p{port}" in waves else f"{prefix}_n{node}"
        try:
            found[pin] = measure_edge(time, source, waves[name], thresholds, vdd, input_rising, output_rising,
                                      start, end)
        except MeasureError as error:
            raise BenchError(f"{prefix} ({net.name}) pin {pin}, input {'rising' if input_rising else 'falling'}: "
                             f"{error}") from None
    return found


def compare(bench, built, data, liberty, vdd):
    """Rows of every copy, sink and edge, and the worst playback ratio."""
    arc = driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    thresholds = liberty.thresholds
    time, waves = waveforms(data, built.probes)
    all_points = points(bench)
    models = {}
    bare = {}
    rows = []
    for point in all_points:
        net = point.load.net
        if point.load.name not in bare:
            bare[point.load.name] = stage.bare_model(net)
        for input_rising in (True, False):
            output_rising = arc.output_rising(input_rising)
            measured = spice_timing(time, waves, point.name, net, thresholds, vdd, input_rising, output_rising)
            key = (point.load.name, output_rising)
            if key not in models:
                models[key] = stage.reduced_load(net, liberty, point.load.receivers, output_rising)[0]
            thevenin = stage.time_stage(arc, net, point.load.receivers, input_rising, point.slew, "thevenin",
                                        model=models[key])
            result = stage.time_current_source(arc, net, point.load.receivers, input_rising, point.slew,
                                               model=bare[point.load.name])
            for sink in result.sinks:
                spice_delay, spice_slew = measured[sink.pin]
                other = thevenin.sink(sink.pin)
                rows.append(Row(point.name, point.load.name, input_rising, sink.pin, spice_delay, spice_slew,
                                sink.delay, sink.slew, result.cell_delay, measured[bench.pin][0], result.ceff,
                                result.total_capacitance, thevenin.limited, other.delay, other.slew))

    # the modal form against the full net, behind the same transistor driver
    playback = []
    for index, point in enumerate(playback_points(bench, all_points)):
        net = point.load.net
        for input_rising in (True, False):
            output_rising = arc.output_rising(input_rising)
            full = spice_timing(time, waves, point.name, net, thresholds, vdd, input_rising, output_rising)
            reduced = spice_timing(time, waves, f"b{index}", net, thresholds, vdd, input_rising, output_rising)
            for pin in full:
                for part in range(2):
                    ratio = error_ratio(reduced[pin][part], full[pin][part], PLAYBACK_SHARE, PLAYBACK_FLOOR)
                    playback.append((ratio, point.name, pin, input_rising, ("delay", "slew")[part],
                                     reduced[pin][part], full[pin][part]))
    return rows, playback


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise BenchError("no value to judge")
    if not all(math.isfinite(value) for value in values):
        return math.inf
    return max(values)


def edge_name(rising):
    return "rise" if rising else "fall"


def report(bench, rows, playback, corner_name, liberty, log=print):
    log(f"{bench.name} at {corner_name}: {bench.cell} {bench.related_pin} to {bench.pin}, {liberty.label}")
    log(f"{'point':<5} {'load':<16} {'in':<4} {'sink':<4} {'ceff/ctot fF':>14} {'Rd lim':>6} "
        f"{'cell ps':>16} {'delay ps':>18} {'ratio':>6} {'thev':>7} {'ratio':>6} "
        f"{'slew ps':>18} {'ratio':>6} {'thev':>7} {'ratio':>6}")
    for row in rows:
        log(f"{row.point:<5} {row.load:<16} {'rise' if row.input_rising else 'fall':<4} {row.sink:<4} "
            f"{row.ceff * 1e15:6.1f}/{row.total * 1e15:<7.1f} {'yes' if row.limited else 'no':>6} "
            f"{row.spice_cell_delay * 1e12:7.1f} {row.cell_delay * 1e12:8.1f} "
            f"{row.spice_delay * 1e12:8.1f} {row.delay * 1e12:9.1f} {row.delay_ratio:6.3f} "
            f"{row.thevenin_delay * 1e12:7.1f} {row.thevenin_delay_ratio:6.3f} "
            f"{row.spice_slew * 1e12:8.1f} {row.slew * 1e12:9.1f} {row.slew_ratio:6.3f} "
            f"{row.thevenin_slew * 1e12:7.1f} {row.thevenin_slew_ratio:6.3f}")
    log("cell, delay and slew columns: ngspice, then the current-source driver's prediction and its ratio, then "
        "the Thevenin driver's (thev) and its ratio; a ratio is |error| / max(5%, 2 ps); ceff is the current "
        "source's charge to the driver pin's delay threshold")
    log(f"Thevenin driver, printed and not held to the bound: worst delay ratio "
        f"{worst(row.thevenin_delay_ratio for row in rows):.3f}, worst slew ratio "
        f"{worst(row.thevenin_slew_ratio for row in rows):.3f}")
    for ratio, point, pin, input_rising, kind, reduced, full in playback:
        log(f"playback {point} {pin} input {'rise' if input_rising else 'fall'} {kind}: modal {reduced * 1e12:.3f} ps, "
            f"full {full * 1e12:.3f} ps, ratio {ratio:.4f} of max(1%, 0.5 ps)")
    limited = sorted({(row.point, row.input_rising) for row in rows if row.limited})
    stages = len({(row.point, row.input_rising) for row in rows})
    named = ", ".join(f"{point} input {edge_name(rising)}" for point, rising in limited)
    log(f"Rd-limited Thevenin stages: {len(limited)} of {stages}" + (f" ({named})" if limited else ""))
    return {"delay": worst(row.delay_ratio for row in rows), "slew": worst(row.slew_ratio for row in rows),
            "playback": worst(entry[0] for entry in playback)}


# commands

def post(name, folder, corner_name, vdd_text=None):
    bench = bench_named(name)
    corner = kit.corner(corner_name)
    if vdd_text is not None and abs(float(vdd_text) - corner.vdd) > 1e-9:
        raise BenchError(f"corner {corner_name} has vdd {corner.vdd} V, but the run says {vdd_text}")
    liberty = own_liberty(corner_name)
    if liberty.thresholds != drawn_thresholds():
        raise BenchError(f"{liberty.path}: thresholds differ from those the deck was drawn with at {DRAWN_CORNER}")
    built = circuit(bench, liberty.thresholds)
    data = read_wrdata(Path(folder) / OUTPUT, 1 + len(built.probes))
    rows, playback = compare(bench, built, data, liberty, corner.vdd)
    return report(bench, rows, playback, corner_name, liberty)


def bench_named(name):
    if name not in BENCHES:
        raise BenchError(f"no stage bench {name!r}; known: {', '.join(BENCHES)}")
    return BENCHES[name]


def run_local(name, corner_name, folder):
    """Run a bench's deck with the corner's models in a folder of its own, then its post."""
    bench = bench_named(name)
    folder = Path(folder)
    text = deck(bench, drawn_thresholds(), header=local_header(corner_name))
    run_deck(text, folder, name)
    return post(name, folder, corner_name)


def signoff_run():
    """Corner, run folder and supply of the signoff run that called a post script."""
    corner_name = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner_name or not folder:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    return corner_name, folder, os.environ.get("SIGNOFF_VDD")


STOPS = (BenchError, SpiceError, LibertyError, NetError, MeasureError, layers.LayerError, kit.KitError,
         mna.MNAError, modal.ModalError, prima.ReductionError, driver.DriverError, stage.StageError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.stage_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the generated bench decks")
    decks.add_argument("--out", default=str(DECK_DIR))
    post_command = commands.add_parser("post", help="judge a signoff run of a bench deck")
    post_command.add_argument("bench")
    local = commands.add_parser("run", help="run a bench at one corner with the kit's models")
    local.add_argument("bench")
    local.add_argument("--corner", default=kit.DEFAULT_CORNER)
    local.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "decks":
            for path in write_decks(arguments.out):
                print(f"wrote {path}")
            return 0
        if arguments.command == "post":
            corner_name, folder, vdd_text = signoff_run()
            figures = post(arguments.bench, folder, corner_name, vdd_text)
        else:
            folder = arguments.folder or ROOT / "build" / "stage" / arguments.bench / arguments.corner
            figures = run_local(arguments.bench, arguments.corner, folder)
    except STOPS as error:
        print(f"stage bench: {error}")
        return 1
    for figure in FIGURES:
        print(f"{figure} = {figures[figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
