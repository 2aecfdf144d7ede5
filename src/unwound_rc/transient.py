"""Transient response of an RC net."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
from scipy.sparse.linalg import splu

METHODS = ("be", "trap")

# adaptive step control
GROW_BELOW = 0.2
SHRINK_TARGET = 0.8
MOST_LEVELS_DOWN = 3
INITIAL_FRACTION = 2.0 ** -10

# a fixed step that divides t_stop up to round-off needs no extra short step
FIXED_SLACK = 1e-9


class TransientError(Exception):
    pass


@dataclass
class Ramp:
    """Straight ramp from low at start to high at start + duration, level outside."""
    start: float
    duration: float
    low: float
    high: float

    def __call__(self, t):
        fraction = min(max((t - self.start) / self.duration, 0.0), 1.0)
        return self.low + (self.high - self.low) * fraction

    @property
    def breakpoints(self):
        return (self.start, self.start + self.duration)


@dataclass
class Drive:
    """A waveform behind a resistance, at one port of the net."""
    port: int
    resistance: float
    waveform: object


@dataclass
class Result:
    """Port voltages y = Bᵀ x at the accepted times, one row per time."""
    time: np.ndarray
    ports: np.ndarray
    accepted: int
    rejected: int
    method: str
    adaptive: bool
    most_rejected_in_a_row: int = 0


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def count(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def swing(waveform, t_stop):
    """Largest minus least source voltage over 0, t_stop and the breakpoints between."""
    times = [0.0, t_stop] + [t for t in waveform.breakpoints if 0.0 < t < t_stop]
    values = [waveform(t) for t in times]
    return max(values) - min(values)


def local_error(first, second):
    """Largest node difference between two solutions of the same step."""
    return float(np.max(np.abs(first - second)))


def segment_edges(breakpoints, t_stop):
    return sorted({0.0, float(t_stop)} | {float(t) for t in breakpoints if 0.0 < t < t_stop})


class Stepper:
    """One-step formulas for C x' + A x = e v(t) / R, where A = G + e eᵀ / R.

    R is the drive resistance plus the direct term of the driven port, which an
    eliminated port without capacitance carries.
    """

    def __init__(self, mna, drive):
        self.name = mna.name
        self.C = sp.csc_matrix(mna.C)
        column = sp.csc_matrix(mna.B)[:, [drive.port]]
        self.resistance = drive.resistance + float(mna.D[drive.port, drive.port])
        self.A = (sp.csc_matrix(mna.G) + (column @ column.T) / self.resistance).tocsc()
        self.column = column.toarray().ravel()
        self.injection = self.column / self.resistance
        self.waveform = drive.waveform
        self.factors = {}

    def factor(self, alpha):
        # factor alpha C + A once for each distinct alpha
        if alpha not in self.factors:
            try:
                self.factors[alpha] = splu((alpha * self.C + self.A).tocsc())
            except RuntimeError as error:
                raise TransientError(f"net {self.name}: {alpha:g} C + G is singular ({error})") from None
        return self.factors[alpha]

    def source(self, t):
        value = self.waveform(t)
        if not real(value):
            raise TransientError(f"net {self.name}: source gives {value!r} V at t = {t:.6g} s")
        return self.injection * value

    def initial(self):
        return self.factor(0.0).solve(self.source(0.0))

    def backward_euler(self, x, t1, h):
        return self.factor(1.0 / h).solve((self.C @ x) / h + self.source(t1))

    def trapezoidal(self, x, t0, t1, h):
        right = (2.0 / h) * (self.C @ x) - self.A @ x + self.source(t0) + self.source(t1)
        return self.factor(2.0 / h).solve(right)

    def step(self, method, x, t0, t1, h):
        if method == "be":
            return self.backward_euler(x, t1, h)
        return self.trapezoidal(x, t0, t1, h)


def check_arguments(mna, drive, t_stop, method, step, reltol, max_steps, max_rejects, min_step,
                    initial_step):
    name = mna.name
    if method not in METHODS:
        raise TransientError(f"net {name}: method {method!r} is not one of {', '.join(METHODS)}")

    # check the drive
    if not (count(drive.port) and 0 <= drive.port < len(mna.ports)):
        raise TransientError(f"net {name}: drive port {drive.port!r} is not one of its "
                             f"{len(mna.ports)} ports")
    if not (real(drive.resistance) and drive.resistance > 0):
        raise TransientError(f"net {name}: drive resistance {drive.resistance!r} ohm is not positive")
    waveform = drive.waveform
    if not callable(waveform) or not hasattr(waveform, "breakpoints"):
        raise TransientError(f"net {name}: drive waveform {waveform!r} is not a callable with breakpoints")
    if not all(real(t) for t in waveform.breakpoints):
        raise TransientError(f"net {name}: breakpoints {waveform.breakpoints!r} are not all finite")
    if isinstance(waveform, Ramp):
        if not all(real(value) for value in (waveform.start, waveform.low, waveform.high)):
            raise TransientError(f"net {name}: ramp {waveform!r} has a value that is not finite")
        if not (real(waveform.duration) and waveform.duration > 0):
            raise TransientError(f"net {name}: ramp duration {waveform.duration!r} s is not positive")

    # check times and limits
    for label, value in (("t_stop", t_stop), ("reltol", reltol), ("min_step", min_step)):
        if not (real(value) and value > 0):
            raise TransientError(f"net {name}: {label} {value!r} is not positive")
    for label, value in (("step", step), ("initial_step", initial_step)):
        if value is not None and not (real(value) and value > 0):
            raise TransientError(f"net {name}: {label} {value!r} s is not positive")
    for label, value in (("max_steps", max_steps), ("max_rejects", max_rejects)):
        if not (count(value) and value >= 1):
            raise TransientError(f"net {name}: {label} {value!r} is not a count of one or more")


def simulate(mna, drive, t_stop, method="be", step=None, reltol=1e-4, max_steps=200_000,
             max_rejects=50, min_step=1e-16, initial_step=None):
    """Integrate C x' + G x = b(t) from the DC state at t = 0 to t_stop.

    The source is folded in as 1/R at the driver node and a current v(t)/R there.
    A given step is fixed; step=None chooses the step from the difference between
    backward Euler and trapezoidal results over the same step, against reltol
    times the source swing.

    The adaptive step lives on a ladder. Each span between consecutive breakpoints
    (with 0 and t_stop) is cut into 2**m equal steps, and m moves by whole levels,
    so the last step of a span lands exactly on its end and each span has few
    distinct step sizes, each with its own cached LU factors. The trapezoidal
    matrix 2C/h + A of one level is the backward Euler matrix of the next finer
    level, so the two formulas share factors.

    max_steps accepted steps, max_rejects rejections in a row, or a step below
    min_step stop the run with TransientError.
    """
    check_arguments(mna, drive, t_stop, method, step, reltol, max_steps, max_rejects, min_step,
                    initial_step)
    stepper = Stepper(mna, drive)
    x = stepper.initial()
    if step is None:
        march = adaptive(stepper, x, drive.waveform, t_stop, method, reltol, max_steps, max_rejects,
                         min_step, initial_step)
    else:
        march = fixed(stepper, x, t_stop, method, step, max_steps, min_step)
    times, states, accepted, rejected, most_in_a_row = march
    ports = port_voltages(mna, stepper, drive.port, times, np.array(states))
    return Result(time=np.array(times), ports=ports, accepted=accepted, rejected=rejected,
                  method=method, adaptive=step is None, most_rejected_in_a_row=most_in_a_row)


def port_voltages(mna, stepper, port, times, states):
    """y = Bᵀ x + D u, with the current u into the driven port alone."""
    nodal = np.asarray(sp.csc_matrix(mna.B).T @ states.T).T
    source = np.array([stepper.waveform(t) for t in times])
    current = (source - states @ stepper.column) / stepper.resistance
    return nodal + np.outer(current, mna.D[:, port])


def stop_at_steps(name, max_steps, t, t_stop):
    raise TransientError(f"net {name}: max_steps {max_steps} accepted steps reached at t = {t:.6g} s, "
                         f"before t_stop = {t_stop:.6g} s")


def stop_below_step(name, h, min_step, t):
    raise TransientError(f"net {name}: step {h:.6g} s is below min_step {min_step:.6g} s "
                         f"at t = {t:.6g} s")


def fixed(stepper, x, t_stop, method, step, max_steps, min_step):
    name = stepper.name
    total = max(1, math.ceil(t_stop / step - FIXED_SLACK))
    times, states = [0.0], [x]
    t = 0.0
    for index in range(1, total + 1):
        if index > max_steps:
            stop_at_steps(name, max_steps, t, t_stop)

        # keep the nominal step, so that only a short last step needs new factors
        h = step if index < total else t_stop - (total - 1) * step
        if h < min_step:
            stop_below_step(name, h, min_step, t)
        t1 = t_stop if index == total else index * step
        x = stepper.step(method, x, t, t1, h)
        t = t1
        times.append(t)
        states.append(x)
    return times, states, total, 0, 0


def adaptive(stepper, x, waveform, t_stop, method, reltol, max_steps, max_rejects, min_step,
             initial_step):
    name = stepper.name
    height = swing(waveform, t_stop)
    if not (real(height) and height > 0):
        raise TransientError(f"net {name}: the source does not swing before t_stop, "
                             f"so the adaptive step has no scale")
    tolerance = reltol * height

    wanted = t_stop * INITIAL_FRACTION if initial_step is None else initial_step
    times, states = [0.0], [x]
    accepted = rejected = in_a_row = most_in_a_row = 0
    t = 0.0
    edges = segment_edges(waveform.breakpoints, t_stop)
    for begin, end in zip(edges, edges[1:]):
        # start the span on the coarsest level not above the wanted step
        length = end - begin
        level = max(0, math.ceil(math.log2(length / wanted)))
        index = 0

        while index < 2 ** level:
            h = length / 2 ** level
            if h < min_step:
                stop_below_step(name, h, min_step, t)
            if accepted == max_steps:
                stop_at_steps(name, max_steps, t, t_stop)

            # take both formulas over the same step
            t1 = end if index + 1 == 2 ** level else begin + (index + 1) * h
            x_be = stepper.backward_euler(x, t1, h)
            x_trap = stepper.trapezoidal(x, t, t1, h)
            error = local_error(x_be, x_trap)
            if not real(error):
                raise TransientError(f"net {name}: error estimate {error} V at t = {t:.6g} s")
            ratio = error / tolerance

            # reject, and drop by enough levels for an error that goes as h squared
            if ratio > 1.0:
                rejected += 1
                in_a_row += 1
                most_in_a_row = max(most_in_a_row, in_a_row)
                if in_a_row >= max_rejects:
                    raise TransientError(
                        f"net {name}: max_rejects {max_rejects} steps rejected in a row at "
                        f"t = {t:.6g} s, last step {h:.6g} s with error {error:.3g} V against "
                        f"{tolerance:.3g} V")
                down = min(MOST_LEVELS_DOWN, max(1, math.ceil(0.5 * math.log2(ratio / SHRINK_TARGET))))
                level += down
                index <<= down
                continue

            # accept
            x = x_be if method == "be" else x_trap
            t = t1
            times.append(t)
            states.append(x)
            accepted += 1
            in_a_row = 0
            index += 1

            # grow one level where the ladder allows it
            if ratio < GROW_BELOW and level > 0 and index % 2 == 0:
                level -= 1
                index //= 2
        wanted = length / 2 ** level
    return times, states, accepted, rejected, most_in_a_row
