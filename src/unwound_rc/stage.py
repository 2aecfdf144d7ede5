"""Stage delay: one arc driving one reduced net."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import driver, mna, modal, prima
from .liberty import LibertyError
from .nets.net import Net

CEFF_SETTLED = 1e-3
MOST_ITERATIONS = 50
DRIVERS = ("thevenin", "ramp")


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Receiver:
    """The cell pin that a sink of the net stands for."""
    sink: str
    cell: str
    pin: str


@dataclass
class SinkTiming:
    pin: str
    receiver: Receiver
    delay: float
    slew: float
    wire_delay: float


@dataclass
class StageResult:
    net: str
    arc: object
    input_rising: bool
    output_rising: bool
    input_slew: float
    total_capacitance: float
    ceff: float
    iterations: int
    source: driver.Thevenin
    cell_delay: float
    pin_slew: float
    sinks: list = field(default_factory=list)
    beyond_max: bool = False
    driver_kind: str = "thevenin"

    @property
    def limited(self):
        return self.source.limited

    def sink(self, pin):
        for timing in self.sinks:
            if timing.pin == pin:
                return timing
        raise StageError(f"net {self.net}: no sink {pin}")


def receiver_capacitance(liberty, receiver, rising):
    """Pin capacitance of a receiver for one edge, in farads."""
    try:
        pin = liberty.library.cell(receiver.cell).pin(receiver.pin)
    except LibertyError as error:
        raise StageError(f"receiver {receiver.cell}/{receiver.pin} of sink {receiver.sink}: {error}") from None
    value = pin.rise_capacitance if rising else pin.fall_capacitance
    if value is None:
        value = pin.capacitance
    if value is None or not (math.isfinite(value) and value >= 0):
        raise StageError(f"{receiver.cell}/{receiver.pin}: no pin capacitance in {liberty.path}")
    return value * liberty.library.header.capacitance_unit


def loaded_net(net, liberty, receivers, rising):
    """A copy of the net with each receiver's pin capacitance for the edge at its sink."""
    by_sink = {receiver.sink: receiver for receiver in receivers}
    sinks = [pin for pin, _ in net.sinks]
    missing = [pin for pin in sinks if pin not in by_sink]
    unknown = [name for name in by_sink if name not in sinks]
    if missing or unknown:
        problems = ([f"no receiver for sink {', '.join(missing)}"] if missing else []) + \
                   ([f"receiver for unknown sink {', '.join(unknown)}"] if unknown else [])
        raise StageError(f"net {net.name}: {'; '.join(problems)}")
    loaded = Net(net.name, list(net.nodes), list(net.resistors), list(net.capacitors), list(net.ports))
    for pin, node in net.sinks:
        loaded.add_capacitor(net.nodes[node], receiver_capacitance(liberty, by_sink[pin], rising))
    return loaded


def reduced_load(net, liberty, receivers, rising):
    loaded = loaded_net(net, liberty, receivers, rising)
    system = mna.build(loaded)
    model, _ = prima.reduce_checked(system)
    return model, loaded.total_capacitance()


def charge_into_port(modes, t):
    """Charge that the folded source has delivered into its port by time t after its start.

    Each mode obeys xi' = -rate xi + gain v, so the integral of xi is
    (gain V - xi) / rate, with V the integral of v, and the port current
    v / R - gain . xi gives the charge V (1 / R - sum gain² / rate) + sum gain xi / rate.
    The first term is V times the DC conductance of the folded port, which is zero
    because a net of grounded capacitors has no resistive path to ground (G 1 = 0
    gives sum gain² / rate = 1 / R exactly), so it is left out.
    """
    states = modes.states(np.array([max(float(t), 0.0)]))[:, 0]
    return float(np.sum(modes.gains * states / modes.rates))


def time_stage(arc, net, receivers, input_rising, input_slew, driver_kind="thevenin", model=None, ceff=None):
    """Time one arc into a net: the driver pin and every sink.

    The net is reduced with each receiver's pin capacitance at its sink, unless a
    reduced model of the loaded net is given. A given Ceff is used as it is,
    without iteration.
    """
    if driver_kind not in DRIVERS:
        raise StageError(f"driver {driver_kind!r} is not one of {', '.join(DRIVERS)}")
    if not (math.isfinite(input_slew) and input_slew > 0):
        raise StageError(f"input slew {input_slew!r} s is not positive")
    output_rising = arc.output_rising(input_rising)
    if model is None:
        model, total = reduced_load(net, arc.liberty, receivers, output_rising)
    else:
        total = model.total_capacitance
    levels = driver.output_levels(arc.thresholds, output_rising)
    fit = driver.thevenin if driver_kind == "thevenin" else driver.ramp_driver

    # iterate Ceff by the charge up to the driver pin's middle crossing
    forced = ceff is not None
    ceff = total if ceff is None else ceff
    for iteration in range(1, MOST_ITERATIONS + 1):
        try:
            source = fit(arc, output_rising, input_slew, ceff)
            modes = modal.folded_modes(model.name, model.Gr, model.Cr, model.Br, model.D,
                                       modal.Source(resistance=source.resistance, duration=source.duration))
            middle = float(modal.crossings(modes, [levels.middle])[0, 0])
        except (driver.DriverError, modal.ModalError) as error:
            raise StageError(f"net {net.name}, {arc.name}: {error}") from None
        if forced:
            iteration = 0
            break
        charge = charge_into_port(modes, middle)
        updated = charge / levels.middle
        if not (math.isfinite(updated) and updated > 0):
            raise StageError(f"net {net.name}, {arc.name}: Ceff update gave {updated!r} F")
        if abs(updated - ceff) < CEFF_SETTLED * ceff:
            break
        ceff = updated
    else:
        raise StageError(f"net {net.name}, {arc.name}: Ceff did not settle to {CEFF_SETTLED:.1%} in "
                         f"{MOST_ITERATIONS} iterations (last {ceff * 1e15:.4g} fF)")

    # time the pin and every sink
    try:
        lower, middle_times, upper = modal.crossings(modes, [levels.lower, levels.middle, levels.upper])
    except modal.ModalError as error:
        raise StageError(f"net {net.name}, {arc.name}: {error}") from None
    derate = arc.thresholds.slew_derate
    delays = source.start + middle_times
    slews = (upper - lower) / derate
    by_sink = {receiver.sink: receiver for receiver in receivers}
    sinks = [SinkTiming(pin, by_sink[pin], float(delays[port]), float(slews[port]),
                        float(delays[port] - delays[0]))
             for port, pin in enumerate(model.ports) if port > 0]
    limit = arc.max_capacitance
    return StageResult(net=net.name, arc=arc, input_rising=input_rising, output_rising=output_rising,
                       input_slew=input_slew, total_capacitance=total, ceff=ceff, iterations=iteration,
                       source=source, cell_delay=float(delays[0]), pin_slew=float(slews[0]), sinks=sinks,
                       beyond_max=limit is not None and total > limit, driver_kind=driver_kind)
