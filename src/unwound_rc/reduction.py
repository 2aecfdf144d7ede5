"""Reduction bench against ngspice."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import layers, linear, mna, modal, prima, transient
from .liberty import LibertyError
from .nets import NetError, SpefError, tree, wire
from .nets.spef import read_spef
from .linear import Sample
from .spice import SpiceError, render, run_deck
from .tube import TubeError, tube_error

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SPEF_CASES = (CASES / "bare_driver.spef", CASES / "via_pair.spef")

# playback behind the linear bench's driver
DRIVER_RESISTANCE = linear.DRIVER_RESISTANCE
RAMP = linear.RAMP
VDD = linear.VDD
POINTS = 2000
FINEST_STEP = 0.1e-12
SUBCIRCUIT = "reduced"

FIGURES = ("krylov", "moments", "rejected", "delay", "playback")


@dataclass
class Outcome:
    name: str
    report: object = None
    playback: float = None
    rejected: str = ""


def sample_nets():
    """The nets of the linear bench, and more wires, trees and SPEF cases."""
    metal1 = layers.layer_rc("Metal1", "lef")
    metal2 = layers.layer_rc("Metal2", "lef")
    metal3 = layers.layer_rc("Metal3", "lef")
    samples = linear.sample_nets()
    samples += [
        Sample(wire.wire(metal2, 1000, name="metal2_1000"), "Metal2 1000 um, tech LEF"),
        Sample(tree.tree(metal2, metal3, 400, 4, seed=275, name="tree4_short_leg"),
               "fanout-4 tree in a 400 um box with a leg of 6e-5 um"),
        Sample(tree.tree(metal2, metal3, 2000, 8, seed=2, name="tree8"), "fanout-8 tree in a 2000 um box"),
        Sample(tree.tree(metal2, metal3, 10, 8, seed=1, name="tree8_compact"),
               "fanout-8 tree in a 10 um box, fewer nodes than 2p"),
    ]
    for path in SPEF_CASES:
        net = read_spef(path).nets[0]
        samples.append(Sample(net, f"net {net.name} of {path.name}"))
    samples.append(Sample(wire.wire(metal1, 3000, name="metal1_3000_fine", segments=500),
                          "Metal1 3000 um in 500 segments"))
    return samples


def playback_deck(net, model, stop, output, resistance=DRIVER_RESISTANCE, ramp=RAMP):
    """One deck that holds the full net and the modal form, each behind its own driver."""
    pins = [f"q{port}" for port in range(len(net.ports))]
    probes = [f"v(n{node})" for _, node in net.ports] + [f"v({pin})" for pin in pins]
    return render("playback.sp", title=f"reduction bench playback: net {net.name}",
                  subcircuit=modal.subcircuit(model, SUBCIRCUIT, pins), elements=linear.spice_elements(net),
                  pwl=f"0 0 {ramp:.6e} {VDD}", driver_node=f"n{net.driver[1]}", resistance=f"{resistance:g}",
                  reduced_pins=" ".join(pins), subcircuit_name=SUBCIRCUIT, step=f"{stop / POINTS:.6e}",
                  stop=f"{stop:.6e}", tmax=f"{max(FINEST_STEP, stop / 20000):.6e}", output=output,
                  probes=" ".join(probes))


def playback(net, model, folder, deck=None, stop=None):
    """Worst tube error of the modal form against the full net in one ngspice run, % of swing.

    The largest difference at equal times comes second, for the log. A deck of
    playback.sp may be given in place of the bench's own.
    """
    stop = linear.stop_time(net) if stop is None else stop
    output = f"{net.name}.txt"
    ports = len(net.ports)
    deck = playback_deck(net, model, stop, output) if deck is None else deck
    data = run_deck(deck, folder, net.name, [output], 1 + 2 * ports)[output]
    worst = 0.0
    for port in range(ports):
        found = tube_error(data[:, 0], data[:, 1 + port], data[:, 0], data[:, 1 + ports + port])
        worst = max(worst, found.error)
    return 100 * worst / VDD, 100 * float(np.abs(data[:, 1:1 + ports] - data[:, 1 + ports:]).max()) / VDD


def run(folder, log=print):
    capacitance = linear.receiver_capacitance()
    outcomes = []
    for sample in sample_nets():
        net = linear.with_receivers(sample.net, capacitance)
        system = mna.build(net)
        log(f"{net.name}: {sample.about}, {len(net.nodes)} nodes ({system.size} kept), "
            f"{len(net.ports)} ports, {net.total_resistance():.1f} ohm, {net.total_capacitance() * 1e15:.2f} fF")
        outcome = Outcome(net.name)
        outcomes.append(outcome)

        # reduce and check
        try:
            model = prima.reduce(system)
        except prima.ReductionError as error:
            outcome.rejected = str(error)
            log(f"  rejected: {error}")
            continue
        report = prima.check(system, model)
        outcome.report = report
        failures = report.failures()
        log(f"  q = {model.order}, K = {model.K}{', exact' if model.exact else ''}"
            f"{'' if model.converged else ', not converged at 12 blocks'}; krylov {report.krylov:.3g}, "
            f"moments {report.moments:.3g}, Cr asymmetry {report.symmetry:.3g}, "
            f"Cr eigenvalue ratio {report.definite:.3g}, Gr eigenvalue {report.conductance:.3g}, "
            f"delay {report.delay:.3g} {report.delay_at}")
        if failures:
            outcome.rejected = "; ".join(failures)
            log(f"  rejected: {outcome.rejected}")
            continue

        # play the modal form back in ngspice
        outcome.playback, plain = playback(net, model, folder)
        log(f"  playback {outcome.playback:.4g} % of swing, {plain:.4g} % at equal times")
    return outcomes


def worst(values):
    """Largest value; one that is not a number makes the figure infinite."""
    values = [float(value) for value in values]
    if not all(np.isfinite(values)):
        return float("inf")
    return max(values)


def figures(outcomes):
    """Worst figures over the sample; a figure that no model gave is left out."""
    reports = [outcome.report for outcome in outcomes if outcome.report is not None]
    played = [outcome.playback for outcome in outcomes if outcome.playback is not None]
    found = {"rejected": sum(1 for outcome in outcomes if outcome.rejected)}
    if reports:
        found["krylov"] = worst(report.krylov for report in reports)
        found["moments"] = worst(report.moments for report in reports)
        found["delay"] = worst(report.delay for report in reports)
    if played:
        found["playback"] = worst(played)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reduction")
    try:
        outcomes = run(folder)
    except (SpiceError, layers.LayerError, LibertyError, NetError, SpefError, mna.MNAError,
            modal.ModalError, transient.TransientError, TubeError) as error:
        print(f"reduction: {error}")
        return 1
    found = figures(outcomes)
    for figure in FIGURES:
        if figure in found:
            print(f"{figure} = {found[figure]:.6g}")
        else:
            print(f"reduction: no model gave {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
