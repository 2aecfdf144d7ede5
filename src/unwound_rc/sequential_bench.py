"""Stage bench of the further sequential arcs."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import driver, kit, layers, mna, modal, prima, stage, stage_bench
from .characterise import load_kit
from .characterise.currents import CurrentBench
from .characterise.measure import MeasureError
from .characterise.plan import PlanError, plan_arc
from .characterise.simulate import EVENT_GAP, SETTLE_RESISTANCE, SETUP_SLEW, START
from .nets.net import Net
from .nets.wire import wire
from .spice import SpiceError, run_deck
from .spice.runner import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DECK_DIR = ROOT / "benches"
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

# the input slew of each load, in the order of loads(), and the lumped wire capacitance, which no
# index of the tables holds; each copy takes one slew, because the deck of 36 copies at both slews
# and 9 playback copies ran 8.5 minutes at typ_1p20V_25C
SLEWS = (520e-12, 70e-12)
LUMPED = 33e-15
# the modal form of the wire is played back behind the flip-flop's transistor driver on both edges;
# a twin behind every arc made the deck a third longer for the same net
PLAYBACK_ARC = ("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")
PLAYBACK_SLEW = 70e-12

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
    # the copy drives the modal form of its net, and twin names the copy with the flat net
    twin: str = None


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


def first_case(plan, rising):
    """The side state that the bench times, the one whose CCS vectors the library holds."""
    return CurrentBench.first_case(plan, rising)


def spans(case, slew, thresholds, load):
    """Ramp and span of each event of a case: the span is the time before the next event may start.

    A setting-up edge is given the gap, and the settling of the output into the load when the
    edge may switch it; the measured edge, which must come last, is given SETTLE.
    """
    levels = dict(case.initial)
    found = []
    for number, event in enumerate(case.events):
        rising = event.level > levels[event.pin]
        levels[event.pin] = event.level
        ramp = thresholds.ramp_duration(slew if event.measured else SETUP_SLEW, rising)
        if event.measured:
            if number != len(case.events) - 1:
                raise SequentialBenchError(f"the measured edge of {event.pin} is not the last edge of its case")
            found.append((ramp, ramp + SETTLE))
        else:
            found.append((ramp, ramp + EVENT_GAP + (SETTLE_RESISTANCE * load if event.settle else 0.0)))
    if not found or not case.events[-1].measured:
        raise SequentialBenchError("a case has no measured edge")
    return found


def schedules(entries, thresholds):
    """Input waveforms, the measured edge's start and the stop of each (case, slew, load), on one timeline.

    The events of every case are put in slots counted back from the measured edge, so that the
    measured edges of all copies start together and their setting-up edges fall together as far
    as their counts allow: ngspice shortens its step once for edges that coincide, but once for
    each edge when every copy keeps a time of its own. Each slot lasts as long as the longest span
    of the events in it.
    """
    all_spans = [spans(case, slew, thresholds, load) for case, slew, load in entries]
    count = max(len(found) for found in all_spans)
    lengths = [0.0] * count
    for found in all_spans:
        for slot, (_, span) in enumerate(found, count - len(found)):
            lengths[slot] = max(lengths[slot], span)
    starts = [START + sum(lengths[:slot]) for slot in range(count)]

    timed = []
    for (case, _, _), found in zip(entries, all_spans):
        levels = dict(case.initial)
        waves = {name: [(0.0, level)] for name, level in levels.items()}
        for slot, event, (ramp, _) in zip(range(count - len(found), count), case.events, found):
            waves[event.pin] += [(starts[slot], levels[event.pin]), (starts[slot] + ramp, event.level)]
            levels[event.pin] = event.level
        timed.append((waves, starts[-1], starts[-1] + lengths[-1]))
    return timed


def copies(kit_library, thresholds):
    """Every copy of the bench: each arc into each load at the load's slew, one copy per output edge.

    Each copy of the playback arc into a wire at the playback slew has a twin that drives the wire's
    modal form.
    """
    entries = []
    for arc in ARCS:
        plan = arc_plan(kit_library, arc)
        for load, slew in zip(loads(), SLEWS):
            for rising in (True, False):
                if plan.cases.get(rising):
                    case = first_case(plan, rising)
                    missing = sorted(set(plan.inputs) - {name for name, _ in case.initial})
                    if missing:
                        raise SequentialBenchError(f"{arc[0]} {arc[2]} to {arc[1]}: no level for input "
                                                   f"{', '.join(missing)}")
                    entries.append((arc, load, slew, case))
    timed = schedules([(case, slew, load.net.total_capacitance()) for _, load, slew, case in entries], thresholds)
    found = [Copy(f"s{index}", arc, load, slew, case, waves, start, stop)
             for index, ((arc, load, slew, case), (waves, start, stop)) in enumerate(zip(entries, timed))]
    twins = [copy for copy in found if copy.load.playback and copy.slew == PLAYBACK_SLEW
             and copy.arc == PLAYBACK_ARC]
    found += [replace(copy, name=f"b{index}", twin=copy.name) for index, copy in enumerate(twins)]
    return found


def modal_name(load):
    return f"modal_{load.name}"


def modal_subcircuit(load):
    """The checked reduced model of a load's net, written as an ngspice subcircuit."""
    model, _ = prima.reduce_checked(mna.build(load.net))
    return modal.subcircuit(model, modal_name(load), [f"p{port}" for port in range(len(load.net.ports))])


def net_pins(copy):
    """The deck's nodes of the net's ports: the driver pin first, then the sink."""
    if copy.twin:
        return [f"{copy.name}_p{port}" for port in range(len(copy.load.net.ports))]
    return [f"{copy.name}_n{node}" for _, node in copy.load.net.ports]


def copy_lines(copy, ports_of):
    """The driver with its input waveforms, the net and the receiver of one copy, and its probes."""
    cell_name, pin, related_pin, _ = copy.arc
    waves = copy.waves
    lines = [f"* {copy.name}: {cell_name} {related_pin} to {pin}, {copy.load.about}, input slew "
             f"{copy.slew * 1e12:g} ps, output {'rise' if copy.case.output_rising else 'fall'}"
             + (f", modal form of {copy.twin}'s net" if copy.twin else "")]
    connections = {}
    for name, points in waves.items():
        node = f"{copy.name}_{name.lower()}"
        connections[name] = node
        flat = " ".join(f"{time:.6e} {{{level}*vdd}}" if level else f"{time:.6e} 0" for time, level in points)
        lines.append(f"v{node} {node} 0 pwl({flat})")

    # the net, flat or as its modal form
    net = copy.load.net
    pins = net_pins(copy)
    if copy.twin:
        lines.append(f"x{copy.name}_net {' '.join(pins)} {modal_name(copy.load)}")
    else:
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
    all_copies = copies(kit_library, thresholds)
    lines, probes, subcircuits = [], [], {}
    for copy in all_copies:
        if copy.twin and modal_name(copy.load) not in subcircuits:
            subcircuits[modal_name(copy.load)] = modal_subcircuit(copy.load)
        copy_text, copy_probes = copy_lines(copy, built.ports)
        lines += copy_text
        probes += copy_probes
    stop = max(copy.stop for copy in all_copies)
    title = f"stage bench {NAME}: the further sequential arcs, generated by {GENERATOR}, do not edit"
    text = stage_bench.render("stage.sp", title=title, header=header,
                              circuit="\n".join(list(subcircuits.values()) + lines),
                              tmax=f"{TMAX:.3e}", reltol=RELTOL, stop=f"{stop:.3e}", output=OUTPUT,
                              probes=" ".join(f"v({node})" for node in probes))
    return text, all_copies, probes


def write_deck(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _, _ = deck(load_kit(stage_bench.DRAWN_CORNER), stage_bench.drawn_thresholds())
    path = folder / f"{NAME}.sp"
    path.write_text(text)
    return path


def measured(copy, time, waves, thresholds, vdd):
    """ngspice delay and slew at each port of a copy's net, driver pin first."""
    cell_name, pin, related_pin, _ = copy.arc
    input_rising = copy.case.measured.level == 1
    found = []
    for node in net_pins(copy):
        try:
            found.append(stage_bench.measure_edge(time, waves[f"{copy.name}_{related_pin.lower()}"], waves[node],
                                                  thresholds, vdd, input_rising, copy.case.output_rising,
                                                  copy.start - 1e-12, copy.stop))
        except MeasureError as error:
            raise SequentialBenchError(f"{copy.name} ({cell_name} {related_pin} to {pin}, {copy.load.name}) "
                                       f"node {node}: {error}") from None
    return found


@dataclass
class Row:
    copy: Copy
    spice_delay: float
    spice_slew: float
    delay: float
    slew: float
    driver_kind: str
    thevenin_delay: float
    thevenin_slew: float

    @property
    def ratios(self):
        return (stage_bench.error_ratio(self.delay, self.spice_delay),
                stage_bench.error_ratio(self.slew, self.spice_slew))

    @property
    def thevenin_ratios(self):
        return (stage_bench.error_ratio(self.thevenin_delay, self.spice_delay),
                stage_bench.error_ratio(self.thevenin_slew, self.spice_slew))


def compare(all_copies, probes, data, liberty, vdd):
    """Rows of every copy with a flat net, ngspice against the stage at the sink, and the playback ratios.

    The stage is timed by the current-source driver, and by the Thevenin driver for comparison.
    """
    thresholds = liberty.thresholds
    if data.shape[1] != 1 + len(probes):
        raise SequentialBenchError(f"{OUTPUT} has {data.shape[1]} columns for {len(probes)} probes")
    time, waves = data[:, 0], {node: data[:, 1 + index] for index, node in enumerate(probes)}
    rows, flat = [], {}
    for copy in all_copies:
        if copy.twin:
            continue
        cell_name, pin, related_pin, timing_type = copy.arc
        arc = driver.select_arc(liberty, cell_name, pin, related_pin, timing_type)
        input_rising = copy.case.measured.level == 1
        output_rising = copy.case.output_rising
        flat[copy.name] = measured(copy, time, waves, thresholds, vdd)
        delay, slew = flat[copy.name][1]
        found = []
        for kind in ("current", "thevenin"):
            result = stage.time_stage(arc, copy.load.net, copy.load.receivers, input_rising, copy.slew, kind,
                                      output_rising=output_rising)
            found.append(result)
        current, thevenin = found
        if current.driver_kind != "current":
            raise SequentialBenchError(f"{copy.name} ({cell_name} {related_pin} to {pin}): timed by the "
                                       f"{current.driver_kind} driver, because {'; '.join(current.notes)}")
        rows.append(Row(copy, delay, slew, current.sinks[0].delay, current.sinks[0].slew, current.driver_kind,
                        thevenin.sinks[0].delay, thevenin.sinks[0].slew))

    # the modal form against the flat net, behind the same transistor driver, at the driver pin and the sink
    playback = []
    for copy in all_copies:
        if not copy.twin:
            continue
        reduced = measured(copy, time, waves, thresholds, vdd)
        for port, (full_timing, reduced_timing) in enumerate(zip(flat[copy.twin], reduced)):
            for part in range(2):
                ratio = stage_bench.error_ratio(reduced_timing[part], full_timing[part], stage_bench.PLAYBACK_SHARE,
                                                stage_bench.PLAYBACK_FLOOR)
                playback.append((ratio, copy, copy.load.net.ports[port][0], ("delay", "slew")[part],
                                 reduced_timing[part], full_timing[part]))
    return rows, playback


def report(rows, playback, corner_name, liberty, log=print):
    log(f"{NAME} at {corner_name}, {liberty.label}")
    log(f"{'copy':<5} {'arc':<28} {'load':<12} {'slew':>5} {'out':<4} {'driver':<8} {'delay ps':>18} {'ratio':>6} "
        f"{'thev':>7} {'ratio':>6} {'slew ps':>18} {'ratio':>6} {'thev':>7} {'ratio':>6}")
    for row in rows:
        copy = row.copy
        cell_name, pin, related_pin, _ = copy.arc
        (delay_ratio, slew_ratio), (thevenin_delay, thevenin_slew) = row.ratios, row.thevenin_ratios
        log(f"{copy.name:<5} {cell_name + ' ' + related_pin + '-' + pin:<28} {copy.load.name:<12} "
            f"{copy.slew * 1e12:5.0f} {'rise' if copy.case.output_rising else 'fall':<4} {row.driver_kind:<8} "
            f"{row.spice_delay * 1e12:8.1f} {row.delay * 1e12:9.1f} {delay_ratio:6.3f} "
            f"{row.thevenin_delay * 1e12:7.1f} {thevenin_delay:6.3f} "
            f"{row.spice_slew * 1e12:8.1f} {row.slew * 1e12:9.1f} {slew_ratio:6.3f} "
            f"{row.thevenin_slew * 1e12:7.1f} {thevenin_slew:6.3f}")
    log("delay and slew columns: ngspice, then the current-source driver's prediction and its ratio, then the "
        "Thevenin driver's (thev) and its ratio; a ratio is |error| / max(5%, 2 ps)")
    log(f"Thevenin driver, printed and not held to the bound: worst delay ratio "
        f"{stage_bench.worst(row.thevenin_ratios[0] for row in rows):.3f}, worst slew ratio "
        f"{stage_bench.worst(row.thevenin_ratios[1] for row in rows):.3f}")
    for ratio, copy, pin, kind, reduced, full in playback:
        log(f"playback {copy.name} ({copy.twin}) {pin} {kind}: modal {reduced * 1e12:.3f} ps, "
            f"full {full * 1e12:.3f} ps, ratio {ratio:.4f} of max(1%, 0.5 ps)")
    fallbacks = sorted({row.copy.arc for row in rows if row.driver_kind != "current"})
    for arc in fallbacks:
        log(f"no CCS tables: {arc[0]} {arc[2]} to {arc[1]} timed by the Thevenin driver")
    return {"delay": stage_bench.worst(row.ratios[0] for row in rows),
            "slew": stage_bench.worst(row.ratios[1] for row in rows),
            "playback": stage_bench.worst(entry[0] for entry in playback)}


def post(folder, corner_name, vdd_text=None):
    """Judge a run of the committed deck at a corner against the own library of that corner."""
    corner = kit.corner(corner_name)
    if vdd_text is not None and abs(float(vdd_text) - corner.vdd) > 1e-9:
        raise SequentialBenchError(f"corner {corner_name} has vdd {corner.vdd} V, but the run says {vdd_text}")
    liberty = driver.own_liberty(corner_name)
    thresholds = stage_bench.drawn_thresholds()
    if liberty.thresholds != thresholds:
        raise SequentialBenchError(f"{liberty.path}: thresholds differ from those the deck was drawn with at "
                                   f"{stage_bench.DRAWN_CORNER}")
    all_copies = copies(load_kit(stage_bench.DRAWN_CORNER), thresholds)
    probes = []
    for copy in all_copies:
        probes += [f"{copy.name}_{copy.arc[2].lower()}"] + net_pins(copy)
    data = read_wrdata(Path(folder) / OUTPUT, 1 + len(probes))
    rows, playback = compare(all_copies, probes, data, liberty, corner.vdd)
    return report(rows, playback, corner_name, liberty)


def run_local(corner_name, folder):
    """Run the bench with the corner's models in a folder of its own, then judge it."""
    text, _, _ = deck(load_kit(stage_bench.DRAWN_CORNER), stage_bench.drawn_thresholds(),
                      header=stage_bench.local_header(corner_name))
    run_deck(text, folder, NAME)
    return post(folder, corner_name)


STOPS = (SequentialBenchError, PlanError, MeasureError, SpiceError) + stage_bench.STOPS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.sequential_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the generated bench deck")
    decks.add_argument("--out", default=str(DECK_DIR))
    commands.add_parser("post", help="judge a signoff run of the bench deck")
    local = commands.add_parser("run", help="run the bench at one corner with the kit's models")
    local.add_argument("--corner", default=kit.DEFAULT_CORNER)
    local.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "decks":
            print(f"wrote {write_deck(arguments.out)}")
            return 0
        if arguments.command == "post":
            corner_name, folder, vdd_text = stage_bench.signoff_run()
            figures = post(folder, corner_name, vdd_text)
        else:
            folder = arguments.folder or ROOT / "build" / "stage" / NAME / arguments.corner
            figures = run_local(arguments.corner, folder)
    except STOPS as error:
        print(f"sequential bench: {error}")
        return 1
    for figure in stage_bench.FIGURES:
        print(f"{figure} = {figures[figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
