"""Command line."""

import argparse
import sys
import time
from pathlib import Path

from . import driver, kit, layers, mna, modal, prima, ring, stage
from .characterise import DEFAULT_CELLS, characterise_cell, characterise_currents, load_kit
from .characterise.logic import FunctionError
from .characterise.measure import MeasureError
from .characterise.plan import PlanError
from .characterise.simulate import CharacteriseError
from .liberty import LibertyError
from .liberty.writer import WriterError, add_currents, merge_library, write_fragment, write_whole
from .nets import NetError, SpefError, read_spef, tree, wire
from .spice import SpiceError, SpicePool

# errors that stop a run with their message
STOPS = (kit.KitError, layers.LayerError, LibertyError, SpiceError, CharacteriseError, PlanError, MeasureError,
         FunctionError, WriterError, SpefError, NetError, mna.MNAError, modal.ModalError, prima.ReductionError,
         driver.DriverError, stage.StageError, ring.RingError)


DEFAULT_RECEIVER = ("sg13g2_dlhq_1", "D")


def library_name(corner_name):
    return f"unwound_sg13g2_{corner_name}"


def fragment_path(lib_dir, corner_name, cell_name):
    return Path(lib_dir) / corner_name / "cells" / f"{cell_name}.lib"


def merge(lib_dir, corner_name, kit_library):
    folder = Path(lib_dir) / corner_name
    fragments = sorted((folder / "cells").glob("*.lib"))
    if not fragments:
        raise WriterError(f"no cell fragments in {folder / 'cells'}")
    path = folder / f"{library_name(corner_name)}.lib"
    merge_library(library_name(corner_name), kit_library, fragments, path)
    return path, fragments


def _print_table(models):
    print()
    print(f"{'cell':<16} {'arc':<26} {'grid':>8} {'points':>7} {'worst':>6}  note")
    for model in models:
        for arc in model.arcs:
            note = "capped at 25 points" if arc.capped else ""
            print(f"{model.name:<16} {arc.key:<26} {arc.grid:>8} {arc.simulated_points:>7} "
                  f"{arc.worst_ratio:6.2f}  {note}")
        for missing in model.missing:
            print(f"{model.name:<16} {missing:<26} {'-':>8} {'-':>7} {'-':>6}  not characterised yet")
    print()
    print("worst: largest interpolation miss left at a simulated midpoint, "
          "as a share of 1% or 0.5 ps")


def command_characterise(arguments):
    corner = kit.corner(arguments.corner)
    kit_library = load_kit(corner.name)
    header = kit_library.header
    build = Path(arguments.build) / "characterise" / corner.name
    models = []
    started = time.monotonic()
    with SpicePool(build, arguments.workers) as pool:
        for cell_name in arguments.cells:
            model = characterise_cell(kit_library, cell_name, corner.name, pool)
            path = fragment_path(arguments.lib_dir, corner.name, cell_name)
            write_fragment(model, path, header.time_unit, header.capacitance_unit, header.current_unit)
            print(f"wrote {path} ({model.runs} ngspice runs)")
            models.append(model)
    if not arguments.no_merge:
        path, fragments = merge(arguments.lib_dir, corner.name, kit_library)
        print(f"merged {len(fragments)} cells into {path}")
    _print_table(models)
    print(f"characterised {len(models)} cells at {corner.name} in {time.monotonic() - started:.0f} s")


def command_currents(arguments):
    """Simulate the CCS vectors of the cells' arcs that have a CCS grid and put them in the fragments."""
    corner = kit.corner(arguments.corner)
    kit_library = load_kit(corner.name)
    header = kit_library.header
    build = Path(arguments.build) / "currents" / corner.name
    started = time.monotonic()
    paths = [fragment_path(arguments.lib_dir, corner.name, cell_name) for cell_name in arguments.cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise WriterError(f"no fragment {', '.join(missing)}; characterise the cell first")
    with SpicePool(build, arguments.workers) as pool:
        for cell_name, path in zip(arguments.cells, paths):
            text = path.read_text()
            for arc in characterise_currents(kit_library, cell_name, corner.name, pool):
                text = add_currents(text, arc, header.time_unit, header.capacitance_unit, header.current_unit)
            write_whole(path, text)
            print(f"wrote the CCS vectors of {cell_name} into {path}")
    if not arguments.no_merge:
        path, fragments = merge(arguments.lib_dir, corner.name, kit_library)
        print(f"merged {len(fragments)} cells into {path}")
    print(f"simulated the CCS vectors of {len(paths)} cells at {corner.name} in {time.monotonic() - started:.0f} s")


def command_merge(arguments):
    corner = kit.corner(arguments.corner)
    path, fragments = merge(arguments.lib_dir, corner.name, load_kit(corner.name))
    print(f"merged {len(fragments)} cells into {path}")


def command_reduce(arguments):
    spef = read_spef(arguments.spef)
    nets = [spef.net(name) for name in arguments.net] if arguments.net else spef.nets
    texts = []
    print(f"{'net':<24} {'nodes':>6} {'ports':>5} {'q':>4} {'K':>3} {'krylov':>9} {'moments':>9} "
          f"{'delay':>7}  note")
    for net in nets:
        if arguments.receiver_ff:
            for _, node in net.sinks:
                net.add_capacitor(net.nodes[node], arguments.receiver_ff * 1e-15)
        system = mna.build(net)
        model, report = prima.reduce_checked(system)
        note = "exact" if model.exact else ("" if model.converged else "not converged at 12 blocks")
        print(f"{net.name:<24} {len(net.nodes):>6} {len(net.ports):>5} {model.order:>4} {model.K:>3} "
              f"{report.krylov:>9.2e} {report.moments:>9.2e} {report.delay:>7.4f}  {note}")
        if arguments.spice:
            pins = [f"p{index}" for index in range(len(net.ports))]
            texts.append("\n".join(f"* pin p{index} is {pin}" for index, (pin, _) in enumerate(net.ports)) + "\n")
            texts.append(modal.subcircuit(model, net.name, pins))

    # write only once every net has passed
    if arguments.spice:
        write_whole(arguments.spice, f"* reduced models of {spef.path.name}, written by unwound-rc reduce\n"
                    + "".join(texts))
        print(f"wrote {arguments.spice}")


def stage_liberty(choice, corner_name):
    if choice == "own":
        return driver.own_liberty(corner_name)
    if choice == "kit":
        return driver.open_liberty(kit.kit_liberty(corner_name), "kit")
    return driver.open_liberty(choice, "named")


def stage_net(arguments, pin):
    if arguments.spef:
        spef = read_spef(arguments.spef)
        if not arguments.net:
            raise NetError("--spef needs --net")
        return spef.net(arguments.net)
    if arguments.wire:
        layer_name, length = arguments.wire
        return wire.wire(layers.layer_rc(layer_name, arguments.rc_source), float(length), name="wire",
                         driver=pin, sink="A1")
    if arguments.tree:
        fanout, box, seed = arguments.tree
        horizontal, vertical = (layers.layer_rc(name, arguments.rc_source) for name in arguments.tree_layers)
        net = tree.tree(horizontal, vertical, float(box), int(fanout), int(seed), name="tree")
        net.ports[0] = (pin, net.ports[0][1])
        return net
    raise NetError("name a load: --wire, --tree or --spef")


def stage_receivers(net, entries):
    chosen = {}
    default = DEFAULT_RECEIVER
    for entry in entries:
        sink, _, target = entry.rpartition("=")
        cell, _, pin = target.partition("/")
        if not cell or not pin:
            raise stage.StageError(f"receiver {entry!r} is not CELL/PIN or SINK=CELL/PIN")
        if sink:
            chosen[sink] = (cell, pin)
        else:
            default = (cell, pin)
    receivers = []
    for sink, _ in net.sinks:
        receivers.append(stage.Receiver(sink, *chosen.pop(sink, default)))
    if chosen:
        raise stage.StageError(f"net {net.name}: no sink {', '.join(chosen)}")
    return receivers


def command_stage(arguments):
    corner = kit.corner(arguments.corner)
    liberty = stage_liberty(arguments.liberty, corner.name)
    arc = driver.select_arc(liberty, arguments.cell, arguments.pin, arguments.related_pin, arguments.timing_type,
                            arguments.sense, arguments.when)
    net = stage_net(arguments, arguments.pin)
    receivers = stage_receivers(net, arguments.receiver or [])
    output_rising = None if arguments.output_edge is None else arguments.output_edge == "rise"
    result = stage.time_stage(arc, net, receivers, arguments.edge == "rise", arguments.slew * 1e-12,
                              arguments.driver, output_rising=output_rising)
    source = result.source
    print(f"arc        {arc.name} ({arc.timing.timing_type}, {arc.timing.timing_sense}"
          f"{', when ' + arc.timing.when if arc.timing.when else ''})")
    print(f"liberty    {liberty.label}")
    print(f"corner     {corner.name}")
    output_edge = "rise" if result.output_rising else "fall"
    print(f"input      {arguments.edge}, slew {arguments.slew:g} ps; output {output_edge}")
    print(f"net        {net.name}: {len(net.nodes)} nodes, {net.total_resistance():.1f} ohm, "
          f"Ctot {result.total_capacitance * 1e15:.2f} fF with pins")
    if source is None:
        print(f"driver     current source from the CCS tables: Ceff {result.ceff * 1e15:.2f} fF by the charge to "
              f"the pin's delay threshold, {result.iterations} steps in four integrations")
        for part in result.receivers:
            print(f"receiver   {part.sink}: C1 {part.parts[0] * 1e15:.3f} fF, C2 {part.parts[1] * 1e15:.3f} fF, "
                  f"C3 {part.parts[2] * 1e15:.3f} fF at slews {part.slews[0] * 1e12:.1f}, "
                  f"{part.slews[1] * 1e12:.1f} ps")
    else:
        print(f"driver     {result.driver_kind}: Ceff {result.ceff * 1e15:.2f} fF after {result.iterations} iterations, "
              f"Rd {source.resistance:.1f} ohm{' (Rd-limited)' if result.limited else ''}, "
              f"t0 {source.start * 1e12:.2f} ps, dt {source.duration * 1e12:.2f} ps")
    for note in result.notes:
        print(f"note       {note}")
    if result.beyond_slews:
        print("violation  input slew outside the CCS slew axis; delays are extrapolated")
    if result.beyond_max:
        print(f"violation  Ctot above max_capacitance {arc.max_capacitance * 1e15:.1f} fF; delays are extrapolated")
    print(f"pin        {arc.timing.pin}: cell delay {result.cell_delay * 1e12:.2f} ps, "
          f"slew {result.pin_slew * 1e12:.2f} ps")
    print()
    print(f"{'sink':<12} {'receiver':<20} {'delay ps':>10} {'wire ps':>10} {'slew ps':>10}")
    for sink in result.sinks:
        print(f"{sink.pin:<12} {sink.receiver.cell + '/' + sink.receiver.pin:<20} {sink.delay * 1e12:>10.2f} "
              f"{sink.wire_delay * 1e12:>10.2f} {sink.slew * 1e12:>10.2f}")
    print("delay is from the input's threshold to the sink's; wire is from the driver pin's to the sink's")


def command_ring(arguments):
    corner = kit.corner(arguments.corner)
    liberty = stage_liberty(arguments.liberty, corner.name)
    found = ring.predict(arguments.stages, arguments.layer, arguments.length, corner.name, liberty,
                         arguments.rc_source, log=print)
    print()
    print(ring.stage_table(found))
    print()
    print(f"{found.name} at {corner.name}: period {found.period * 1e9:.4f} ns, {found.turns} turns, "
          f"{found.limited} Rd-limited Thevenin stages, {liberty.label}")
    drivers = ", ".join(f"{kind} on {count} of {len(found.timings)}" for kind, count in found.drivers.items())
    print(f"driver: {drivers} stage edges")
    for note in found.notes:
        print(f"note: {note}")
    for kind, path in ring.write_views(found, arguments.out).items():
        print(f"wrote {kind} {path}")


def command_layers(arguments):
    print(layers.layer_report())


def _cell_run_options(parser, cells):
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER)
    parser.add_argument("--cells", nargs="+", **cells)
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--no-merge", action="store_true")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unwound-rc")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="characterise cells at one corner")
    _cell_run_options(characterise, {"default": DEFAULT_CELLS})
    characterise.set_defaults(run=command_characterise)

    currents = commands.add_parser("currents", help="add the CCS vectors of cells to their fragments at one corner")
    _cell_run_options(currents, {"required": True})
    currents.set_defaults(run=command_currents)

    merge_command = commands.add_parser("merge", help="merge a corner's fragments into its library")
    merge_command.add_argument("--corner", default=kit.DEFAULT_CORNER)
    merge_command.add_argument("--lib-dir", default="lib")
    merge_command.set_defaults(run=command_merge)

    reduce_command = commands.add_parser("reduce", help="reduce the nets of a SPEF file and check each model")
    reduce_command.add_argument("spef")
    reduce_command.add_argument("--net", nargs="+", help="nets to reduce; every net when left out")
    reduce_command.add_argument("--receiver-ff", type=float, default=0.0,
                                help="pin capacitance in fF to add at every sink")
    reduce_command.add_argument("--spice", help="write the models as ngspice subcircuits to this file")
    reduce_command.set_defaults(run=command_reduce)

    stage_command = commands.add_parser("stage", help="time one arc into a wire, a tree or a SPEF net")
    stage_command.add_argument("--cell", required=True)
    stage_command.add_argument("--pin", required=True, help="output pin of the arc")
    stage_command.add_argument("--related-pin", required=True)
    stage_command.add_argument("--timing-type", default="combinational")
    stage_command.add_argument("--sense", default=None, help="timing_sense that the arc must have")
    stage_command.add_argument("--when", default=None)
    stage_command.add_argument("--edge", choices=("rise", "fall"), required=True, help="input edge")
    stage_command.add_argument("--slew", type=float, required=True, help="input slew in ps")
    stage_command.add_argument("--output-edge", choices=("rise", "fall"), default=None,
                               help="output edge, needed for a non_unate arc such as a clock to Q")
    stage_command.add_argument("--corner", default=kit.DEFAULT_CORNER)
    stage_command.add_argument("--liberty", default="own", help="own, kit or a Liberty file")
    stage_command.add_argument("--driver", choices=stage.DRIVERS, default="current",
                               help="current (the CCS current source, Thevenin where an arc has no CCS tables), "
                                    "thevenin or ramp")
    stage_command.add_argument("--wire", nargs=2, metavar=("LAYER", "UM"))
    stage_command.add_argument("--tree", nargs=3, metavar=("FANOUT", "BOX_UM", "SEED"))
    stage_command.add_argument("--tree-layers", nargs=2, default=("Metal2", "Metal3"))
    stage_command.add_argument("--rc-source", choices=("lef", "setrc"), default="lef")
    stage_command.add_argument("--spef")
    stage_command.add_argument("--net")
    stage_command.add_argument("--receiver", action="append", default=None,
                               help="CELL/PIN for every sink, or SINK=CELL/PIN; sg13g2_dlhq_1/D by default")
    stage_command.set_defaults(run=command_stage)

    ring_command = commands.add_parser("ring", help="predict a latch ring's period and write its views")
    ring_command.add_argument("--stages", type=int, required=True, help="number of sg13g2_dlhq_1 latches")
    ring_command.add_argument("--layer", required=True)
    ring_command.add_argument("--length", type=float, required=True, help="wire length in um")
    ring_command.add_argument("--corner", default=kit.DEFAULT_CORNER)
    ring_command.add_argument("--liberty", default="own", help="own, kit or a Liberty file")
    ring_command.add_argument("--rc-source", choices=("lef", "setrc"), default="lef")
    ring_command.add_argument("--out", required=True, help="folder for the SPEF, SDF and Verilog")
    ring_command.set_defaults(run=command_ring)

    layer_command = commands.add_parser("layers", help="print per-layer R and C from both sources")
    layer_command.set_defaults(run=command_layers)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except STOPS as error:
        print(f"unwound-rc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
