"""Linear bench: the own transient solver against ngspice."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path


from . import layers, mna, transient
from .liberty import LibertyError, read_library
from .nets import NetError, SpefError, tree, wire
from .nets.spef import read_spef
from .spice import SpiceError, render, run_deck
from .tube import TubeError, tube_error

ROOT = Path(__file__).resolve().parents[2]
SPEF_CASE = ROOT / "tests" / "cases" / "inv_to_latch.spef"
OWN_LIBRARY = ROOT / "lib" / "typ_1p20V_25C" / "unwound_sg13g2_typ_1p20V_25C.lib"
RECEIVER = ("sg13g2_dlhq_1", "D")

DRIVER_RESISTANCE = 2e3
RAMP = 50e-12
VDD = 1.2
FIXED_STEP = 0.2e-12
MODES = [("be_fixed", "be", FIXED_STEP), ("be_adaptive", "be", None),
         ("trap_fixed", "trap", FIXED_STEP), ("trap_adaptive", "trap", None)]


@dataclass
class Sample:
    net: object
    about: str


def receiver_capacitance(path=OWN_LIBRARY):
    cell_name, pin_name = RECEIVER
    library = read_library(path)
    return library.cell(cell_name).pin(pin_name).capacitance * library.header.capacitance_unit


def sample_nets():
    """The fixed sample: two LEF wires, a setRC.tcl wire, a fanout-4 tree and a SPEF net."""
    metal1 = layers.layer_rc("Metal1", "lef")
    top_metal1 = layers.layer_rc("TopMetal1", "lef")
    metal2_setrc = layers.layer_rc("Metal2", "setrc")
    metal2 = layers.layer_rc("Metal2", "lef")
    metal3 = layers.layer_rc("Metal3", "lef")
    spef_net = read_spef(SPEF_CASE).nets[0]
    return [
        Sample(wire.wire(metal1, 3000, name="metal1_3000"), "Metal1 3000 um, tech LEF"),
        Sample(wire.wire(top_metal1, 1000, name="topmetal1_1000"), "TopMetal1 1000 um, tech LEF"),
        Sample(wire.wire(metal2_setrc, 1000, name="metal2_1000_setrc"), "Metal2 1000 um, setRC.tcl"),
        Sample(tree.tree(metal2, metal3, 400, 4, seed=1, name="tree4"), "fanout-4 tree in a 400 um box"),
        Sample(spef_net, f"net {spef_net.name} of {SPEF_CASE.name}"),
    ]


def with_receivers(net, capacitance):
    for _, node in net.sinks:
        net.add_capacitor(net.nodes[node], capacitance)
    return net


def stop_time(net):
    # six time constants of the source resistance, the wire and the whole load
    return RAMP + 6 * (DRIVER_RESISTANCE + net.total_resistance()) * net.total_capacitance()


def spice_elements(net):
    """The net's resistors and grounded capacitors as SPICE lines on nodes n0, n1 and so on."""
    elements = [f"r{index} n{first} n{second} {ohms:.9g}" for index, (first, second, ohms)
                in enumerate(net.resistors)]
    elements += [f"c{index} n{node} 0 {farads:.9g}" for index, (node, farads) in enumerate(net.capacitors)]
    return "\n".join(elements)


def ngspice_deck(net, stop, output):
    probes = " ".join(f"v(n{node})" for _, node in net.ports)
    return render("linear.sp", title=f"linear bench: net {net.name}", elements=spice_elements(net),
                  pwl=f"0 0 {RAMP:.6e} {VDD}", driver_node=f"n{net.driver[1]}",
                  resistance=f"{DRIVER_RESISTANCE:g}", step=f"{stop / 2000:.6e}", stop=f"{stop:.6e}",
                  tmax="0.1p", output=output, probes=probes)


def compare(net, folder, log=print):
    """Worst tube error of each mode over the ports, in % of the swing."""
    stop = stop_time(net)
    output = f"{net.name}.txt"
    data = run_deck(ngspice_deck(net, stop, output), folder, net.name, [output],
                    1 + len(net.ports))[output]
    reference_time = data[:, 0]

    system = mna.build(net)
    drive = transient.Drive(0, DRIVER_RESISTANCE, transient.Ramp(0.0, RAMP, 0.0, VDD))
    figures = {}
    for figure, method, step in MODES:
        result = transient.simulate(system, drive, stop, method=method, step=step)
        worst = 0.0
        for port in range(len(net.ports)):
            found = tube_error(reference_time, data[:, 1 + port], result.time, result.ports[:, port])
            worst = max(worst, found.error)
        figures[figure] = 100 * worst / VDD
        log(f"  {net.name} {figure}: {figures[figure]:.4f} % of swing, {result.accepted} steps")
    return figures


def run(folder, log=print):
    capacitance = receiver_capacitance()
    worst = {figure: 0.0 for figure, _, _ in MODES}
    for sample in sample_nets():
        net = with_receivers(sample.net, capacitance)
        log(f"{net.name}: {sample.about}, {len(net.nodes)} nodes, "
            f"{net.total_resistance():.1f} ohm, {net.total_capacitance() * 1e15:.2f} fF")
        for figure, value in compare(net, folder, log).items():
            worst[figure] = max(worst[figure], value)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "linear")
    try:
        worst = run(folder)
    except (SpiceError, layers.LayerError, LibertyError, NetError, SpefError, mna.MNAError,
            transient.TransientError, TubeError) as error:
        print(f"linear: {error}")
        return 1
    for figure, value in worst.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
