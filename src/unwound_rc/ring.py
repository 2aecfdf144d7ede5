"""Latch ring oscillators."""

from dataclasses import dataclass, field
from pathlib import Path

from . import __version__, driver, kit, layers, stage
from .nets.spef import write_spef
from .nets.wire import wire

LATCH = ("sg13g2_dlhq_1", "D", "Q")
INVERTER = ("sg13g2_inv_1", "A", "Y")
LATCH_TIES = (("GATE", "1'b1"),)
SLEW_SETTLED = 0.1e-12
MOST_TURNS = 20
FIRST_SLEW = 100e-12


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    cell: str
    input: str
    output: str

    @property
    def inverting(self):
        return self.cell == INVERTER[0]


def ring_stages(count):
    """count latches x1 ... xN and the inverter xinv, in the order the signal runs."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RingError(f"a ring needs a whole number of latches, not {count!r}")
    found = [Stage(f"x{index}", *LATCH) for index in range(1, count + 1)]
    found.append(Stage("xinv", *INVERTER))
    return found


def ring_nets(stages, layer, length_um):
    """A wire from each stage's output to the next stage's input, named n1, n2 and so on."""
    nets = []
    for index, stage_here in enumerate(stages):
        following = stages[(index + 1) % len(stages)]
        nets.append(wire(layer, length_um, name=f"n{index + 1}", driver=f"{stage_here.name}:{stage_here.output}",
                         sink=f"{following.name}:{following.input}"))
    return nets


@dataclass
class StageTiming:
    stage: Stage
    net: str
    input_rising: bool
    input_slew: float
    result: object

    @property
    def delay(self):
        return self.result.sinks[0].delay

    @property
    def output_slew(self):
        return self.result.sinks[0].slew


@dataclass
class Prediction:
    name: str
    corner: str
    liberty: object
    stages: list
    nets: list
    timings: list = field(default_factory=list)
    turns: int = 0

    @property
    def period(self):
        return sum(timing.delay for timing in self.timings)

    @property
    def limited(self):
        return sum(1 for timing in self.timings if timing.result.limited)

    @property
    def drivers(self):
        counts = {}
        for timing in self.timings:
            counts[timing.result.driver_kind] = counts.get(timing.result.driver_kind, 0) + 1
        return counts

    @property
    def notes(self):
        """Each stage note once, after the stages that gave it."""
        found = {}
        for timing in self.timings:
            for note in timing.result.notes:
                names = found.setdefault(note, [])
                if timing.stage.name not in names:
                    names.append(timing.stage.name)
        return [f"{', '.join(names)}: {note}" for note, names in found.items()]


def ring_name(count, layer_name, length_um):
    return f"ring{count}_{layer_name.lower()}_{length_um:g}"


def predict(count, layer_name, length_um, corner_name, liberty=None, rc_source="lef", log=None):
    """The ring's period: every stage's rise and fall delay, with the input slews iterated round the loop.

    Every stage is timed by the current-source driver on its bare net. An arc
    without CCS tables is timed by the Thevenin driver, and its stage results
    carry a note that says so.
    """
    corner = kit.corner(corner_name)
    if liberty is None:
        liberty = driver.own_liberty(corner.name)
    layer = layers.layer_rc(layer_name, rc_source)
    stages = ring_stages(count)
    nets = ring_nets(stages, layer, length_um)
    arcs = {cell: driver.select_arc(liberty, cell, output, input_pin)
            for cell, input_pin, output in (LATCH, INVERTER)}

    # reduce each net once, bare, for both edges
    bare = [stage.bare_model(net) for net in nets]
    loaded = {}

    def timed(index, input_rising, slew):
        here, following = stages[index], stages[(index + 1) % len(stages)]
        arc = arcs[here.cell]
        receivers = [stage.Receiver(f"{following.name}:{following.input}", following.cell, following.input)]
        output_rising = arc.output_rising(input_rising)

        # an arc without CCS tables falls back to the Thevenin driver, which needs the loaded net
        model = None
        if not driver.has_currents(arc, output_rising):
            key = (index, output_rising)
            if key not in loaded:
                loaded[key] = stage.reduced_load(nets[index], liberty, receivers, output_rising)[0]
            model = loaded[key]
        return stage.time_stage(arc, nets[index], receivers, input_rising, slew, driver_kind="current",
                                model=model, bare=bare[index])

    # carry each edge round the loop until the input slews settle
    slews = {(0, True): FIRST_SLEW, (0, False): FIRST_SLEW}
    for turn in range(1, MOST_TURNS + 1):
        timings = []
        moved = 0.0
        for first_edge in (True, False):
            input_rising = first_edge
            for index, here in enumerate(stages):
                slew = slews.get((index, input_rising), FIRST_SLEW)
                result = timed(index, input_rising, slew)
                timings.append(StageTiming(here, nets[index].name, input_rising, slew, result))
                following = (index + 1) % len(stages)
                key = (following, result.output_rising)
                moved = max(moved, abs(slews.get(key, FIRST_SLEW) - result.sinks[0].slew))
                slews[key] = result.sinks[0].slew
                input_rising = result.output_rising
        if log:
            log(f"turn {turn}: input slews moved by {moved * 1e12:.4g} ps at most")
        if moved < SLEW_SETTLED:
            break
    else:
        raise RingError(f"{ring_name(count, layer_name, length_um)} at {corner.name}: input slews still moved by "
                        f"{moved * 1e12:.4g} ps after {MOST_TURNS} turns")
    return Prediction(ring_name(count, layer_name, length_um), corner.name, liberty, stages, nets, timings, turn)


def stage_table(prediction):
    lines = [f"{'stage':<6} {'cell':<14} {'arc':<7} {'edge':<5} {'in slew ps':>10} {'Ceff fF':>8} "
             f"{'cell ps':>9} {'wire ps':>8} {'out slew ps':>11}  driver"]
    for timing in prediction.timings:
        result = timing.result
        pins = f"{timing.stage.input}-{timing.stage.output}"
        lines.append(f"{timing.stage.name:<6} {timing.stage.cell:<14} {pins:<7} "
                     f"{'rise' if timing.input_rising else 'fall':<5} {timing.input_slew * 1e12:>10.2f} "
                     f"{result.ceff * 1e15:>8.2f} {result.cell_delay * 1e12:>9.2f} "
                     f"{result.sinks[0].wire_delay * 1e12:>8.2f} {timing.output_slew * 1e12:>11.2f}  "
                     f"{result.driver_kind}{', Rd-limited' if result.limited else ''}")
    return "\n".join(lines)


# netlist, parasitics and delays

def verilog(prediction):
    stages, nets = prediction.stages, prediction.nets
    lines = [f"// {prediction.name}, written by unwound-rc ring", f"module {prediction.name} ();"]
    lines += [f"  wire {net.name};" for net in nets]
    for index, here in enumerate(stages):
        driven = nets[index].name
        fed = nets[index - 1].name
        connections = [f".{here.input}({fed})", f".{here.output}({driven})"]
        if here.cell == LATCH[0]:
            connections.insert(1, f".{LATCH_TIES[0][0]}({LATCH_TIES[0][1]})")
        lines.append(f"  {here.cell} {here.name} ({', '.join(connections)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sdf_triple(value):
    nanoseconds = value * 1e9
    return f"({nanoseconds:.6f}::{nanoseconds:.6f})"


def sdf(prediction):
    """Cell and interconnect delays of the corner, in ns, with rise before fall as SDF orders them."""
    corner = kit.corner(prediction.corner)
    by_stage = {}
    for timing in prediction.timings:
        by_stage.setdefault(timing.stage.name, {})[timing.result.output_rising] = timing
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{prediction.name}")', '  (VENDOR "unwound-rc")',
             '  (PROGRAM "unwound-rc ring")', f'  (VERSION "{__version__}")', "  (DIVIDER /)",
             f"  (VOLTAGE {corner.vdd:g}::{corner.vdd:g})", f'  (PROCESS "{corner.process}")',
             f"  (TEMPERATURE {corner.temp:g}::{corner.temp:g})", "  (TIMESCALE 1ns)"]

    # wires
    lines += [f'  (CELL (CELLTYPE "{prediction.name}") (INSTANCE)', "    (DELAY (ABSOLUTE"]
    for index, here in enumerate(prediction.stages):
        following = prediction.stages[(index + 1) % len(prediction.stages)]
        edges = by_stage[here.name]
        rise, fall = (edges[True].result.sinks[0].wire_delay, edges[False].result.sinks[0].wire_delay)
        lines.append(f"      (INTERCONNECT {here.name}/{here.output} {following.name}/{following.input} "
                     f"{sdf_triple(rise)} {sdf_triple(fall)})")
    lines += ["    ))", "  )"]

    # cells
    for here in prediction.stages:
        edges = by_stage[here.name]
        lines += [f'  (CELL (CELLTYPE "{here.cell}") (INSTANCE {here.name})',
                  f"    (DELAY (ABSOLUTE (IOPATH {here.input} {here.output} "
                  f"{sdf_triple(edges[True].result.cell_delay)} {sdf_triple(edges[False].result.cell_delay)})))",
                  "  )"]
    lines += [")", ""]
    return "\n".join(lines)


def write_views(prediction, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {
        "spef": write_spef(prediction.nets, folder / f"{prediction.name}.spef", design=prediction.name),
        "sdf": folder / f"{prediction.name}.sdf",
        "verilog": folder / f"{prediction.name}.v",
    }
    paths["sdf"].write_text(sdf(prediction))
    paths["verilog"].write_text(verilog(prediction))
    return paths
