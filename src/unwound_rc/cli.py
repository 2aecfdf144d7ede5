"""Command line."""

import argparse
import sys
import time
from pathlib import Path

from . import kit, layers, mna, modal, prima
from .characterise import DEFAULT_CELLS, characterise_cell, load_kit
from .characterise.logic import FunctionError
from .characterise.measure import MeasureError
from .characterise.plan import PlanError
from .characterise.simulate import CharacteriseError
from .liberty import LibertyError
from .liberty.writer import WriterError, merge_library, write_fragment, write_whole
from .nets import NetError, SpefError, read_spef
from .spice import SpiceError, SpicePool

# errors that stop a run with their message
STOPS = (kit.KitError, layers.LayerError, LibertyError, SpiceError, CharacteriseError, PlanError, MeasureError,
         FunctionError, WriterError, SpefError, NetError, mna.MNAError, modal.ModalError, prima.ReductionError)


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
            write_fragment(model, path, header.time_unit, header.capacitance_unit)
            print(f"wrote {path} ({model.runs} ngspice runs)")
            models.append(model)
    if not arguments.no_merge:
        path, fragments = merge(arguments.lib_dir, corner.name, kit_library)
        print(f"merged {len(fragments)} cells into {path}")
    _print_table(models)
    print(f"characterised {len(models)} cells at {corner.name} in {time.monotonic() - started:.0f} s")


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


def command_layers(arguments):
    print(layers.layer_report())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unwound-rc")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="characterise cells at one corner")
    characterise.add_argument("--corner", default=kit.DEFAULT_CORNER)
    characterise.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    characterise.add_argument("--lib-dir", default="lib")
    characterise.add_argument("--build", default="build")
    characterise.add_argument("--workers", type=int, default=None)
    characterise.add_argument("--no-merge", action="store_true")
    characterise.set_defaults(run=command_characterise)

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
