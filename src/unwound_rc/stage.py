"""Stage delay: one arc driving one reduced net."""

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from . import driver, mna, modal, prima
from .characterise.measure import RECEIVER_SWITCHES
from .liberty import LibertyError
from .nets.net import Net

CEFF_SETTLED = 1e-3
MOST_ITERATIONS = 50
DRIVERS = ("current", "thevenin", "ramp")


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
    source: object
    cell_delay: float
    pin_slew: float
    sinks: list = field(default_factory=list)
    beyond_max: bool = False
    driver_kind: str = "thevenin"
    beyond_slews: bool = False
    receivers: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def limited(self):
        return self.source is not None and self.source.limited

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


def receivers_by_sink(net_name, sinks, receivers):
    """The receiver of each sink by its pin, refused unless every sink has one and every receiver a sink."""
    by_sink = {receiver.sink: receiver for receiver in receivers}
    missing = [pin for pin in sinks if pin not in by_sink]
    unknown = [name for name in by_sink if name not in sinks]
    if missing or unknown:
        problems = ([f"no receiver for sink {', '.join(missing)}"] if missing else []) + \
                   ([f"receiver for unknown sink {', '.join(unknown)}"] if unknown else [])
        raise StageError(f"net {net_name}: {'; '.join(problems)}")
    return by_sink


def loaded_net(net, liberty, receivers, rising):
    """A copy of the net with each receiver's pin capacitance for the edge at its sink."""
    by_sink = receivers_by_sink(net.name, [pin for pin, _ in net.sinks], receivers)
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


def time_stage(arc, net, receivers, input_rising, input_slew, driver_kind="current", model=None, ceff=None,
               bare=None, output_rising=None):
    """Time one arc into a net: the driver pin and every sink.

    The current-source driver is the default. An arc without CCS tables for
    its output edge, such as every arc of the kit's Liberty, is timed by the
    Thevenin driver instead, with a note in the result. The current source
    takes the bare net's reduced model (bare) when one is given; the Thevenin
    and ramp drivers take a reduced model of the net loaded with each
    receiver's pin capacitance (model).
    """
    if driver_kind not in DRIVERS:
        raise StageError(f"driver {driver_kind!r} is not one of {', '.join(DRIVERS)}")
    try:
        output_rising = arc.output_rising(input_rising, output_rising)
    except driver.DriverError as error:
        raise StageError(str(error)) from None
    notes = []
    if driver_kind == "current":
        if ceff is not None:
            raise StageError("a forced Ceff belongs to the Thevenin and ramp drivers, not the current source")
        if not driver.has_currents(arc, output_rising):
            notes.append(f"{arc.name} has no {driver.CURRENT_NAMES[output_rising]} in {arc.liberty.label}, "
                         f"so the Thevenin driver times it")
        else:
            bare = bare_model(net) if bare is None else bare
            bare_sinks = bare_sinks_of(bare)
            if not bare_sinks:
                return time_current_source(arc, net, receivers, input_rising, input_slew, model=bare,
                                       output_rising=output_rising)
            notes.append(f"sink {', '.join(bare_sinks)} of net {net.name} has no capacitance of its own, where "
                         f"the current source would add its receiver, so the Thevenin driver times it")
        driver_kind = "thevenin"
    result = time_effective(arc, net, receivers, input_rising, input_slew, driver_kind, model, ceff, output_rising)
    result.notes = notes + result.notes
    return result


def time_effective(arc, net, receivers, input_rising, input_slew, driver_kind="thevenin", model=None, ceff=None,
                   output_rising=None):
    """Time one arc into a net with the Thevenin or the ramp driver and an effective capacitance.

    The net is reduced with each receiver's pin capacitance at its sink, unless a
    reduced model of the loaded net is given. A given Ceff is used as it is,
    without iteration.
    """
    if driver_kind not in DRIVERS[1:]:
        raise StageError(f"driver {driver_kind!r} is not one of {', '.join(DRIVERS[1:])}")
    if not (math.isfinite(input_slew) and input_slew > 0):
        raise StageError(f"input slew {input_slew!r} s is not positive")
    try:
        output_rising = arc.output_rising(input_rising, output_rising)
    except driver.DriverError as error:
        raise StageError(str(error)) from None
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


# current-source driver

# the span of progress over which the sink's rate gives each receiver part's lookup slew; the parts
# switch where the characteriser measured them (RECEIVER_SWITCHES)
RECEIVER_SPANS = ((0.2, 0.5), (0.5, 0.8), (0.5, 0.8))
RECEIVER_NAMES = {True: ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance3_rise"),
                  False: ("receiver_capacitance1_fall", "receiver_capacitance2_fall", "receiver_capacitance3_fall")}

# step rule: no port moves by more than PROGRESS_STEP of the swing in a step, the driver current
# changes by at most CURRENT_STEP of the present current or of CURRENT_FLOOR of the stage's largest
# so far, a step grows at most GROWTH times, and an integration that needs more than MOST_STEPS steps
# stops
PROGRESS_STEP = 0.05
CURRENT_STEP = 0.1
CURRENT_FLOOR = 0.5
GROWTH = 2.0
FIRST_STEPS = 64
MOST_STEPS = 5000
# the first pass only gives the receivers their lookup slews, so its steps may be this much longer
FIRST_PASS_LOOSER = 2.0
# steps are taken from a ladder of quarter octaves above the shortest, so that their propagators are reused
SHORTEST_STEP = 1e-16
# a fixed step, which serves as the step rule's reference, may take this many
MOST_FIXED_STEPS = 200_000
# Newton on the driver current, with a bisection guard
NEWTON_STEPS = 80
# Newton steps before the search falls back to bisection alone
NEWTON_ONLY = 8
NEWTON_TOLERANCE = 1e-7
PROBE = 1e-7


@dataclass
class ReceiverParts:
    """The three capacitances of one sink for its edge, and the slews they were looked up at."""
    sink: str
    parts: tuple
    slews: tuple
    from_tables: bool
    beyond: bool = False


def receiver_parts(liberty, receiver, rising, slews):
    """C1, C2 and C3 of a receiver pin for one sink edge, each at its own lookup slew, in farads.

    A slew past the table's axis takes the end value, and the parts say so.
    A pin without receiver tables takes its whole-swing pin capacitance for all
    three parts, and says so.
    """
    try:
        pin = liberty.library.cell(receiver.cell).pin(receiver.pin)
    except LibertyError as error:
        raise StageError(f"receiver {receiver.cell}/{receiver.pin} of sink {receiver.sink}: {error}") from None
    names = RECEIVER_NAMES[rising]
    if not all(name in pin.receivers for name in names):
        whole = receiver_capacitance(liberty, receiver, rising)
        return ReceiverParts(receiver.sink, (whole, whole, whole), tuple(slews), False)
    header = liberty.library.header
    parts, beyond = [], False
    for name, slew in zip(names, slews):
        table = pin.receivers[name]
        index = table.indices[0]
        value = slew / header.time_unit

        # past the slew axis the end value is held and flagged, because a capacitance extrapolated
        # along a slope that turns with slew soon goes below zero
        held = min(max(value, float(index[0])), float(index[-1]))
        beyond = beyond or held != value
        parts.append(table.lookup(input_net_transition=held) * header.capacitance_unit)
    if not all(math.isfinite(part) and part >= 0 for part in parts):
        raise StageError(f"{receiver.cell}/{receiver.pin}: receiver capacitance {parts} is not a capacitance")
    return ReceiverParts(receiver.sink, tuple(parts), tuple(slews), True, beyond)


def ladder(step):
    """The largest step of the ladder of quarter octaves that is no longer than step, and no shorter than the least."""
    rung = math.floor(4 * math.log2(max(step, SHORTEST_STEP) / SHORTEST_STEP))
    return SHORTEST_STEP * 2.0 ** (rung / 4)


def phi(rates, step):
    """exp(-rate step), step phi1 and step phi2 of -rate step, with the series where rate step is small.

    Both quotients lose digits as rate step goes to zero, so below 1e-3 they
    are taken from their series to the second power, within 1e-10 there.
    """
    z = -rates * step
    decay = np.exp(np.maximum(z, -700.0))
    grown = decay - 1
    small = z > -1e-3
    safe = z - small
    first = grown / safe
    second = (grown - safe) / (safe * safe)
    if small.any():
        series = z[small]
        first[small] = 1 + series / 2 + series * series / 6
        second[small] = 0.5 + series / 6 + series * series / 24
    return decay, step * first, step * second


class Integration:
    """One integration of a reduced net driven at port 0 by a slew family, with switched receivers at the sinks.

    The state is carried in the modes of the pencil (G, C + receivers), which
    change only when a receiver switches; each step is exact for a driver
    current that is linear in time over the step (the exponential integrator of
    first order hold).
    """

    def __init__(self, model, family, receivers, levels, middle, fixed_step=None, name="net", cache=None,
                 looser=1.0):
        self.model = model
        # below the first level the driver blends the two family loads that bracket the net's
        # capacitance with each receiver's first part
        self.early = family.early(model.total_capacitance + sum(receiver.parts[0] for receiver in receivers))
        # every node starts where the blended vectors start, a little off the rail after a Miller
        # undershoot or a slow start, as their progress tables assume
        self.base = self.early.offset * family.vdd
        self.middle = middle
        self.family = family
        self.receivers = receivers
        self.levels = sorted(set(levels))
        self.fixed_step = fixed_step
        self.name = name
        self.vdd = family.vdd
        self.B = np.asarray(model.Br, dtype=float)
        self.G = np.asarray(model.Gr, dtype=float)
        self.C = np.asarray(model.Cr, dtype=float)
        self.D = np.asarray(model.D, dtype=float)
        self.looser = looser
        # modes and step propagators, shared by the integrations of one stage on one model
        self._cache = {} if cache is None else cache
        self._phases = {}
        self._slope = None

    def loads(self, phase):
        """The receiver capacitance at each sink in a phase, the key of its modes."""
        found = self._phases.get(phase)
        if found is None:
            found = self._phases[phase] = tuple(self.receivers[sink].parts[part] for sink, part in enumerate(phase))
        return found

    def modes(self, phase):
        key = ("modes", self.loads(phase))
        if key not in self._cache:
            C = self.C.copy()
            for sink, farads in enumerate(key[1], 1):
                column = self.B[:, sink]
                C += farads * np.outer(column, column)
            try:
                rates, vectors = scipy.linalg.eigh((self.G + self.G.T) / 2, (C + C.T) / 2)
            except (np.linalg.LinAlgError, ValueError) as error:
                raise StageError(f"net {self.name}: the reduced pencil is not definite ({error})") from None
            rates = np.maximum(rates, 0.0)
            outputs = vectors.T @ self.B              # q x p
            self._cache[key] = (rates, vectors, outputs, C)
        return self._cache[key]

    def propagator(self, phase, step):
        """The step's decay of each mode and its coupling to the driver current at both ends of the step."""
        key = (self.loads(phase), step)
        found = self._cache.get(key)
        if found is None:
            rates, _, outputs, _ = self.modes(phase)
            gains = outputs[:, 0]
            decay, first, second = phi(rates, step)
            start = gains * (first - second)
            end = gains * second
            found = (decay, start, end, float(gains @ start), float(gains @ end) + self.D[0, 0])
            if len(self._cache) < MOST_STEPS:
                self._cache[key] = found
        return found

    def advance(self, phase, xi, u, position, now, step, guess):
        """One step: the driver current at its end and the modes and port voltages there."""
        decay, start, end, start_pin, end_pin = self.propagator(phase, step)
        _, _, outputs, _ = self.modes(phase)
        carried = decay * xi
        a = float(outputs[:, 0] @ carried) + start_pin * u + self.base
        u_next, position_next = self.solve(now + step, a, end_pin, guess, position)
        xi_next = carried + start * u + end * u_next
        y_next = (xi_next @ outputs + self.D[:, 0] * u_next + self.base).tolist()
        return xi_next, y_next, u_next, position_next

    def run(self):
        """Crossing times of every recorded level at every port, Ceff and the step count.

        Ceff is the charge delivered by the pin's middle crossing over the swing
        from the start to there.
        """
        family, vdd = self.family, self.vdd
        ports = self.B.shape[1]
        levels = self.levels
        phase = tuple(0 for _ in range(ports - 1))
        rates, vectors, outputs, C = self.modes(phase)
        xi = np.zeros(len(rates))
        early = self.early
        now = early.start
        u = early.at(now)
        position = early.place
        y = [self.base] * ports
        charge = 0.0
        crossings = {level: [math.nan] * ports for level in levels}
        charge_at_middle = math.nan
        next_level = [0] * ports
        u_before, step_before = 0.0, 1.0
        largest = u
        fixed = self.fixed_step
        first = (early.times[-1] - early.start) / FIRST_STEPS
        onset = early.rate(now)
        if onset > 0:
            first = min(first, self.looser * CURRENT_STEP * early.peak / onset)
        step = fixed if fixed else ladder(first)
        most = MOST_FIXED_STEPS if fixed else MOST_STEPS
        for count in range(most):
            if all(index == len(levels) for index in next_level):
                break
            # the current carried on along its last slope is the first guess
            guess = u + (u - u_before) * step / step_before
            xi_next, y_next, u_next, position_next = self.advance(phase, xi, u, position, now, step, guess)

            # a receiver that reaches its switch inside the step cuts the step there
            cut = None
            for sink in range(1, ports):
                part = phase[sink - 1]
                if part < 2:
                    switch = RECEIVER_SWITCHES[part] * vdd
                    if y_next[sink] >= switch > y[sink]:
                        share = (switch - y[sink]) / (y_next[sink] - y[sink])
                        if cut is None or share < cut[0]:
                            cut = (share, sink)
            forced = None
            if cut is not None and cut[0] * step > SHORTEST_STEP and cut[0] < 1 - 1e-9:
                forced = cut[1]
                step = cut[0] * step
                guess = u + (u - u_before) * step / step_before
                xi_next, y_next, u_next, position_next = self.advance(phase, xi, u, position, now, step, guess)

            # crossings inside the step, linear between its ends
            for port in range(ports):
                while next_level[port] < len(levels) and y_next[port] >= levels[next_level[port]] * vdd:
                    level = levels[next_level[port]] * vdd
                    share = (level - y[port]) / (y_next[port] - y[port]) if y_next[port] != y[port] else 1.0
                    crossings[levels[next_level[port]]][port] = now + min(max(share, 0.0), 1.0) * step
                    next_level[port] += 1
            added = step * (u + u_next) / 2
            if math.isnan(charge_at_middle) and y_next[0] >= self.middle * vdd:
                share = (self.middle * vdd - y[0]) / (y_next[0] - y[0]) if y_next[0] != y[0] else 1.0
                charge_at_middle = charge + share * added
            charge += added
            rate = max(abs(after - before) for after, before in zip(y_next, y)) / (step * vdd)
            change = abs(u_next - u) / step
            u_before, step_before = u, step
            xi, y, u, position, now = xi_next, y_next, u_next, position_next, now + step
            largest = max(largest, u)

            # switch receivers that have reached their next part, carrying the node voltages across
            switched = list(phase)
            for sink in range(1, ports):
                part = switched[sink - 1]
                if sink == forced:
                    part += 1
                while part < 2 and y[sink] >= RECEIVER_SWITCHES[part] * vdd:
                    part += 1
                switched[sink - 1] = part
            if tuple(switched) != phase:
                state = self.modes(phase)[1] @ xi
                phase = tuple(switched)
                _, vectors, _, C = self.modes(phase)
                xi = vectors.T @ (C @ state)

            # the next step
            if fixed:
                step = fixed
                continue
            limits = [GROWTH * step]
            if rate > 0:
                limits.append(self.looser * PROGRESS_STEP / rate)
            if change > 0:
                limits.append(self.looser * CURRENT_STEP * max(u, CURRENT_FLOOR * largest) / change)
            if y[0] < family.levels[0] * vdd:
                # before the pin reaches the first level the step follows the blend's own onset
                onset = early.rate(now)
                if onset > 0:
                    limits.append(self.looser * CURRENT_STEP * early.peak / onset)
            step = ladder(min(limits))
        else:
            late = [self.model.ports[port] for port in range(ports) if next_level[port] < len(levels)]
            raise StageError(f"net {self.name}: {', '.join(late)} did not reach {levels[-1]:.0%} of the swing "
                             f"within {most} steps, so no slew is reported")
        return crossings, charge_at_middle / ((self.middle - self.early.offset) * vdd), count

    def solve(self, later, a, s, guess, position):
        """Driver current at the end of a step, where the pin voltage is a + s current.

        Newton on the current's residual, with the slope carried from the step
        before and probed again only when an update fails to halve the
        residual, and a bisection guard on the bracket that the residuals give.
        """
        family, vdd = self.family, self.vdd
        low, high = 0.0, 2 * family.peak

        def error(current):
            found, moved = family.current(later, (a + s * current) / vdd, position, self.early)
            return current - found, moved

        value = min(max(guess, low), high)
        tolerance = NEWTON_TOLERANCE * family.peak
        previous = math.inf
        for iteration in range(NEWTON_STEPS):
            residual, moved = error(value)
            if abs(residual) <= tolerance or high - low <= tolerance:
                return value, moved
            if residual > 0:
                high = value
            else:
                low = value
            if self._slope is None or abs(residual) > previous / 100:
                probe = PROBE * family.peak
                self._slope = (error(value + probe)[0] - residual) / probe
            previous = abs(residual)
            following = value - residual / self._slope if self._slope > 0 else math.nan
            if not (low < following < high) or iteration >= NEWTON_ONLY:
                following = (low + high) / 2
            value = following
        raise StageError(f"net {self.name}: the driver current did not settle in {NEWTON_STEPS} Newton steps")


def bare_model(net):
    """The net reduced once, bare, with every sink as a port."""
    system = mna.build(net)
    model, _ = prima.reduce_checked(system)
    return model


def bare_sinks_of(model):
    """Sinks of a reduced model that were eliminated into its direct term, having no capacitance of their own."""
    D = np.asarray(model.D, dtype=float)
    return [model.ports[port] for port in range(1, len(model.ports)) if np.any(D[port] != 0)]


def check_sink_ports(model, net_name):
    """Refuse a model whose sink port has no capacitance of its own, which a receiver could not be added to."""
    sinks = bare_sinks_of(model)
    if sinks:
        raise StageError(f"net {net_name}: sink {', '.join(sinks)} has no capacitance of its own, so its "
                         f"receiver cannot be added at the port")


def spans_of(crossings, port):
    """Times between 0.2 and 0.5 and between 0.5 and 0.8 of a port's progress."""
    return tuple(crossings[high][port] - crossings[low][port] for low, high in RECEIVER_SPANS)


def time_current_source(arc, net, receivers, input_rising, input_slew, model=None, fixed_step=None,
                        output_rising=None):
    """Time one arc into a net with the arc's CCS current as a nonlinear source at the driver pin.

    One integration at each of the two CCS slews that bracket the input slew,
    twice: first with each receiver's parts looked up at the NLDM output slew
    of the arc into the net's total capacitance, then at the slews of ramps with
    each sink's own rates from the first pass. Delays and slews, never currents,
    are interpolated linearly in slew.
    """
    if not (math.isfinite(input_slew) and input_slew > 0):
        raise StageError(f"input slew {input_slew!r} s is not positive")
    try:
        output_rising = arc.output_rising(input_rising, output_rising)
        family = driver.current_family(arc, output_rising)
    except driver.DriverError as error:
        raise StageError(str(error)) from None
    if model is None:
        model = bare_model(net)
    check_sink_ports(model, net.name)
    sinks = list(model.ports[1:])
    by_sink = receivers_by_sink(net.name, sinks, receivers)
    ordered = [by_sink[pin] for pin in sinks]
    levels = driver.output_levels(arc.thresholds, output_rising)
    record = [levels.lower, levels.middle, levels.upper] + [level for span in RECEIVER_SPANS for level in span]
    low, high, beyond_slews = family.bracket(input_slew)
    slews = family.slews
    share = (input_slew - slews[low]) / (slews[high] - slews[low])

    # the first pass, with the receivers at the arc's NLDM slew into the whole load
    whole = model.total_capacitance + sum(receiver_capacitance(arc.liberty, receiver, output_rising)
                                          for receiver in ordered)
    try:
        _, guess = arc.point(output_rising, input_slew, whole)
    except driver.DriverError as error:
        raise StageError(str(error)) from None
    parts = [receiver_parts(arc.liberty, receiver, output_rising, (guess, guess, guess)) for receiver in ordered]
    derate = arc.thresholds.slew_derate
    span = arc.thresholds.slew_span(output_rising)
    steps = 0
    cache = {}
    for final in (False, True):
        found = []
        for index in (low, high):
            integration = Integration(model, family.families[index], parts, record, levels.middle, fixed_step,
                                      net.name, cache, 1.0 if final else FIRST_PASS_LOOSER)
            crossings, ceff, count = integration.run()
            steps += count
            found.append((crossings, ceff))
        if final:
            break
        # each part at the slew of a ramp with the sink's own rate over the span before it
        parts = []
        for port, receiver in enumerate(ordered, 1):
            spans = [first + share * (second - first)
                     for first, second in zip(spans_of(found[0][0], port), spans_of(found[1][0], port))]
            lookup = tuple(span * duration / (high_level - low_level) / derate
                           for duration, (low_level, high_level) in zip(spans, RECEIVER_SPANS))
            parts.append(receiver_parts(arc.liberty, receiver, output_rising, lookup))

    def blended(level, port):
        first, second = found[0][0][level][port], found[1][0][level][port]
        return first + share * (second - first)

    delays = [blended(levels.middle, port) for port in range(len(model.ports))]
    port_slews = [(blended(levels.upper, port) - blended(levels.lower, port)) / derate
                  for port in range(len(model.ports))]
    ceff = found[0][1] + share * (found[1][1] - found[0][1])
    sink_timings = [SinkTiming(pin, by_sink[pin], float(delays[port]), float(port_slews[port]),
                               float(delays[port] - delays[0]))
                    for port, pin in enumerate(model.ports) if port > 0]
    limit = arc.max_capacitance
    result = StageResult(net=net.name, arc=arc, input_rising=input_rising, output_rising=output_rising,
                         input_slew=input_slew, total_capacitance=whole, ceff=ceff, iterations=steps,
                         source=None, cell_delay=float(delays[0]), pin_slew=float(port_slews[0]),
                         sinks=sink_timings, beyond_max=limit is not None and whole > limit,
                         driver_kind="current")
    result.beyond_slews = beyond_slews
    result.receivers = parts
    result.notes = ([f"input slew {input_slew * 1e12:.4g} ps lies outside the CCS slew axis "
                     f"({slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps), timed by extrapolation"]
                    if beyond_slews else [])
    result.notes += [f"receiver {part.sink} looked up past its slew axis" for part in parts if part.beyond]
    result.notes += [f"receiver {part.sink} has no receiver tables; its pin capacitance stands for all three parts"
                     for part in parts if not part.from_tables]
    return result
