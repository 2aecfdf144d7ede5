"""Modal form of an RC model and its exact response."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse as sp

# the response is bracketed on a grid to this many rates of the slowest mode
SETTLED_RATES = 40.0
GRID_POINTS = 129
GRID_SHAPE = np.linspace(0.0, 1.0, GRID_POINTS) ** 2
NEWTON_STEPS = 60
# largest asymmetry of G and C, as a share of the largest entry
SYMMETRIC = 1e-12

# numbers of the SPICE form. Between seven OpenBLAS kernels on the stage bench nets,
# round-off moved the rates by up to 3e-13 of themselves, the DC rate by up to 2e-13
# of the largest rate and the port weights (of order one) by up to 2e-12, so each is
# written well above that and far below what the model resolves
DIGITS = 7
WEIGHT_DECIMALS = 6
# a rate or direct term below this share of the largest of its kind is zero
ZERO_SHARE = 1e-9
# modes whose rates lie closer than this share are one mode of several columns
DEGENERATE = 1e-6


class ModalError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    """A saturated ramp from 0 V at t = 0 to high at t = duration, behind a resistance.

    A duration of zero is a step.
    """
    resistance: float
    duration: float
    high: float = 1.0

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        if self.duration == 0:
            return (t >= 0) * self.high
        return self.high * np.minimum(np.maximum(t / self.duration, 0.0), 1.0)

    def slope(self, t):
        t = np.asarray(t, dtype=float)
        if self.duration == 0:
            return np.zeros_like(t)
        return np.where((t > 0) & (t < self.duration), self.high / self.duration, 0.0)


@dataclass
class Modes:
    """Decoupled modes of a model with a source folded into one port.

    Each mode obeys xi' = -rate xi + gain v(t), and the port voltages are
    y = outputs xi + feedthrough v(t).
    """
    name: str
    rates: np.ndarray         # q
    gains: np.ndarray         # q
    outputs: np.ndarray       # p x q
    feedthrough: np.ndarray   # p
    source: Source

    def states(self, t):
        """Mode states at times t (a vector): one row per mode."""
        t = np.maximum(np.asarray(t, dtype=float)[None, :], 0.0)
        rate = self.rates[:, None]
        duration = self.source.duration
        if duration == 0:
            unit = step_response(rate, t)
        else:
            unit = (ramp_response(rate, t) - ramp_response(rate, np.maximum(t - duration, 0.0))) / duration
        return (self.gains * self.source.high)[:, None] * unit

    def ports(self, t):
        """Port voltages at times t (a vector): one row per port."""
        t = np.asarray(t, dtype=float)
        return self.outputs @ self.states(t) + np.outer(self.feedthrough, self.source(t))

    def at(self, t):
        """Voltage of port j at time t[j], and its slope, for one time per port."""
        states = self.states(t)
        drive = self.source(t)
        slopes = self.gains[:, None] * drive[None, :] - self.rates[:, None] * states
        value = np.einsum("jq,qj->j", self.outputs, states) + self.feedthrough * drive
        slope = np.einsum("jq,qj->j", self.outputs, slopes) + self.feedthrough * self.source.slope(t)
        return value, slope

    def settled(self):
        """A time by which every mode has settled to within exp(-40)."""
        return self.source.duration + SETTLED_RATES / self.rates.min()


def step_response(rate, t):
    """Solution of x' = -rate x + 1 from x(0) = 0 at t >= 0, for rate and t that broadcast."""
    return -np.expm1(-rate * t) / rate


def ramp_response(rate, t):
    """Solution of x' = -rate x + t from x(0) = 0 at t >= 0, for rate and t that broadcast.

    Where rate t is small the sum cancels, but its absolute error stays near
    machine precision times t / rate, far below the mode's own scale.
    """
    product = rate * t
    return (product + np.expm1(-product)) / rate ** 2


def check_symmetric(name, matrix, label):
    """Refuse a matrix that is not symmetric, because eigh would read one triangle alone."""
    scale = np.abs(matrix).max(initial=0.0)
    if not np.all(np.isfinite(matrix)):
        raise ModalError(f"net {name}: {label} holds a value that is not finite")
    if np.abs(matrix - matrix.T).max(initial=0.0) > SYMMETRIC * scale:
        raise ModalError(f"net {name}: {label} is not symmetric")


def folded_modes(name, G, C, B, D, source, port=0):
    """Modes of C x' + G x = B u with the source behind its resistance at one port.

    The source sees its resistance plus the port's direct term, so the folded
    system is C x' + (G + b bᵀ / R) x = b v / R, a symmetric definite pencil.
    """
    G = G.toarray() if sp.issparse(G) else np.asarray(G, dtype=float)
    C = C.toarray() if sp.issparse(C) else np.asarray(C, dtype=float)
    B = B.toarray() if sp.issparse(B) else np.asarray(B, dtype=float)
    D = np.asarray(D, dtype=float)
    resistance = source.resistance + D[port, port]
    if not (math.isfinite(resistance) and resistance > 0):
        raise ModalError(f"net {name}: source resistance {source.resistance!r} ohm is not positive")
    check_symmetric(name, G, "G")
    check_symmetric(name, C, "C")
    column = B[:, port]
    folded = G + np.outer(column, column) / resistance

    # solve the pencil, by a diagonal scaling when C is diagonal
    try:
        if np.count_nonzero(C - np.diag(np.diag(C))) == 0:
            diagonal = np.diag(C)
            if not np.all(diagonal > 0):
                raise ModalError(f"net {name}: C has a diagonal entry that is not positive")
            scale = 1 / np.sqrt(diagonal)
            rates, vectors = np.linalg.eigh(scale[:, None] * folded * scale[None, :])
            vectors = scale[:, None] * vectors
        else:
            rates, vectors = scipy.linalg.eigh(folded, C)
    except (np.linalg.LinAlgError, ValueError) as error:
        raise ModalError(f"net {name}: the pencil (G, C) is not symmetric definite ({error})") from None
    if not (np.all(np.isfinite(rates)) and rates.min() > 0):
        raise ModalError(f"net {name}: a mode has rate {rates.min():.3g} 1/s, not positive")

    # couple the modes to the ports
    driven = column @ vectors
    gains = driven / resistance
    outputs = B.T @ vectors - np.outer(D[:, port], driven) / resistance
    feedthrough = D[:, port] / resistance
    return Modes(name, rates, gains, outputs, feedthrough, source)


def crossings(modes, levels):
    """First time at which each port reaches each level, as a share of the source's high value.

    The result has a row per level and a column per port. The responses are
    bracketed on a grid that is dense near t = 0 and refined by Newton steps,
    which fall back to bisection when they leave the bracket.
    """
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    ports = modes.outputs.shape[0]
    targets = np.repeat(levels * modes.source.high, ports)
    rows = np.tile(np.arange(ports), len(levels))

    # bracket on a grid that holds the end of the ramp, where the slope jumps
    grid = np.sort(np.append(modes.settled() * GRID_SHAPE, modes.source.duration))
    values = modes.ports(grid)[rows]
    above = values >= targets[:, None]
    never = ~above.any(axis=1)
    if never.any():
        pair = int(np.flatnonzero(never)[0])
        raise ModalError(f"net {modes.name}: port {rows[pair] + 1} never reaches "
                         f"{levels[pair // ports]:.0%} of the source")
    first = above.argmax(axis=1)
    times = np.zeros(len(targets))
    moving = np.flatnonzero(first > 0)
    if not moving.size:
        return times.reshape(len(levels), ports)

    # refine inside each bracket
    target = targets[moving]
    selected = Modes(modes.name, modes.rates, modes.gains, modes.outputs[rows[moving]],
                     modes.feedthrough[rows[moving]], modes.source)
    low = grid[first[moving] - 1]
    high = grid[first[moving]]
    low_value = values[moving, first[moving] - 1]
    high_value = values[moving, first[moving]]
    t = low + (high - low) * (target - low_value) / (high_value - low_value)
    narrow = modes.settled() * 1e-15
    for _ in range(NEWTON_STEPS):
        value, slope = selected.at(t)
        miss = value - target
        low = np.where(miss < 0, t, low)
        high = np.where(miss >= 0, t, high)
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = t - miss / slope
        inside = (slope > 0) & (newton >= low) & (newton <= high)
        following = np.where(inside, newton, (low + high) / 2)
        done = np.all(np.abs(following - t) <= 1e-11 * following + narrow)
        t = following
        if done:
            break
    else:
        raise ModalError(f"net {modes.name}: crossing search did not settle in {NEWTON_STEPS} steps")
    times[moving] = t
    return times.reshape(len(levels), ports)


def joined(first, second):
    """Two sets of modes behind the same source as one, with the ports of the first leading."""
    if first.source != second.source:
        raise ModalError(f"nets {first.name} and {second.name}: modes behind different sources")
    outputs = np.zeros((first.outputs.shape[0] + second.outputs.shape[0], len(first.rates) + len(second.rates)))
    outputs[:first.outputs.shape[0], :len(first.rates)] = first.outputs
    outputs[first.outputs.shape[0]:, len(first.rates):] = second.outputs
    return Modes(first.name, np.concatenate([first.rates, second.rates]),
                 np.concatenate([first.gains, second.gains]), outputs,
                 np.concatenate([first.feedthrough, second.feedthrough]), first.source)


def transfer_moments(modes, count):
    """Moments about s = 0 of the transfer from the source voltage to each port.

    Row k holds m_k of every port, so m0 is the DC gain and -m1 / m0 the Elmore delay.
    """
    rows = []
    for order in range(count):
        weights = modes.gains * (-1.0) ** order / modes.rates ** (order + 1)
        rows.append(modes.outputs @ weights + (modes.feedthrough if order == 0 else 0.0))
    return np.array(rows)


def delays_and_slews(modes, thresholds=(0.2, 0.5, 0.8)):
    """Delay from the source's middle crossing and slew between the outer levels, at every port."""
    lower, middle, upper = crossings(modes, thresholds)
    return middle - thresholds[1] * modes.source.duration, upper - lower


def port_modes(name, G, C, B):
    """Rates and port couplings of C x' + G x = B u with no source folded in.

    G z = rate C z with zᵀ C z = 1, so the modes obey xi' = -rate xi + Gamma u and
    y = Gammaᵀ xi + D u.
    """
    G, C = np.asarray(G, dtype=float), np.asarray(C, dtype=float)
    check_symmetric(name, G, "Gr")
    check_symmetric(name, C, "Cr")
    try:
        rates, vectors = scipy.linalg.eigh(G, C)
    except (np.linalg.LinAlgError, ValueError) as error:
        raise ModalError(f"net {name}: the pencil (Gr, Cr) is not symmetric definite ({error})") from None
    return rates, vectors.T @ np.asarray(B, dtype=float)


def significant(value):
    return f"{value:.{DIGITS - 1}e}"


def weight_text(weight):
    """A port weight in fixed point, or None where it rounds to zero."""
    text = f"{weight:+.{WEIGHT_DECIMALS}f}"
    return None if float(text) == 0 else text


def echelon(block):
    """The rows of a block of mode weights turned into echelon form with positive leading weights.

    The rotation is made of Householder reflections, column by column, so that a
    row's leading weight is its first one that is written and the rows below it
    are zero there. A column whose remaining part would be written as zero is
    passed over, because its direction is round-off. For one row this only fixes
    the sign; for a cluster of equal rates it picks one basis out of every
    rotation that is equally an eigenbasis.
    """
    rows = np.array(block, dtype=float)
    pivot = 0
    for column in range(rows.shape[1]):
        if pivot == rows.shape[0]:
            break
        part = rows[pivot:, column]
        norm = float(np.linalg.norm(part))
        if weight_text(norm) is None:
            continue
        reflector = part.copy()
        reflector[0] += norm if part[0] >= 0 else -norm
        rows[pivot:] -= np.outer(reflector, reflector @ rows[pivot:]) * (2 / (reflector @ reflector))
        if rows[pivot, column] < 0:
            rows[pivot] = -rows[pivot]
        rows[pivot + 1:, column] = 0.0
        pivot += 1
    return rows


def written_modes(name, rates, weights):
    """The modes as the subcircuit writes them: (rate, weights) pairs in a fixed order and sign.

    A rate within round-off of zero is zero, so the DC mode of a net without a path
    to ground is left open. Modes whose rates agree to DEGENERATE share their mean
    rate and are written in echelon form, and a mode whose weights all round to
    zero is left out. The order is rising rate, and within a cluster that of the
    echelon's rows.
    """
    rates = np.asarray(rates, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if not (np.all(np.isfinite(rates)) and np.all(np.isfinite(weights))):
        raise ModalError(f"net {name}: a mode rate or weight is not finite")
    if not rates.size:
        return []
    largest = float(np.abs(rates).max())
    if rates.min() < -ZERO_SHARE * largest:
        raise ModalError(f"net {name}: a mode has rate {rates.min():.3g} 1/s, below zero by more than "
                         f"{ZERO_SHARE:g} of the largest, {largest:.3g} 1/s")
    rates = np.where(np.abs(rates) < ZERO_SHARE * largest, 0.0, rates)
    order = np.argsort(rates, kind="stable")
    rates, weights = rates[order], weights[order]

    # split the modes into clusters of equal rates
    written = []
    start = 0
    for end in range(1, len(rates) + 1):
        if end < len(rates) and rates[end] - rates[end - 1] <= DEGENERATE * rates[end]:
            continue
        rate = float(rates[start:end].mean())
        for row in echelon(weights[start:end]):
            if any(weight_text(weight) is not None for weight in row):
                written.append((rate, row))
        start = end
    return written


def _terms(pairs):
    found = []
    for text, operand in pairs:
        if text is not None:
            found.append(f"{text}*{operand}")
    return found


def _continued(head, terms, per_line=4):
    if not terms:
        terms = ["0"]
    lines = [head + " " + " ".join(terms[:per_line])]
    for begin in range(per_line, len(terms), per_line):
        lines.append("+ " + " ".join(terms[begin:begin + per_line]))
    return lines


def direct_texts(name, D):
    """The direct term at DIGITS significant digits, with entries within round-off of zero left out."""
    D = np.asarray(D, dtype=float)
    if not np.all(np.isfinite(D)):
        raise ModalError(f"net {name}: the direct term holds a value that is not finite")
    scale = float(np.abs(D).max(initial=0.0))
    texts = np.full(D.shape, None, dtype=object)
    for index, value in np.ndenumerate(D):
        if value != 0 and abs(value) >= ZERO_SHARE * scale:
            texts[index] = f"{value:+.{DIGITS - 1}e}"
    return texts


def subcircuit(model, name, pins):
    """The model as an ngspice subcircuit of decoupled modes.

    Each mode is a node with a capacitor of the net's total capacitance and a
    conductance of its rate times that capacitance, so that mode voltages are of
    the order of the port voltages and ngspice's absolute tolerances hold. The
    modes are fed by the port currents and drive the ports through behavioural
    sources. A diagonal direct term is a resistor in series with its port, and
    the rest of D is a current-controlled term of the port source.

    Every number is written with no digit below its accuracy, so that round-off
    of another BLAS kernel or node order writes the same text: capacitance, rates
    and D to DIGITS significant digits, and the port weights, which are of order
    one, to WEIGHT_DECIMALS decimals.
    """
    pins = list(pins)
    if len(pins) != model.Br.shape[1]:
        raise ModalError(f"net {model.name}: {len(pins)} pins for {model.Br.shape[1]} ports")
    rates, coupling = port_modes(model.name, model.Gr, model.Cr, model.Br)
    capacitance = model.total_capacitance
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ModalError(f"net {model.name}: total capacitance {capacitance!r} F is not positive")
    capacitance_text = significant(capacitance)
    capacitance = float(capacitance_text)
    modes = written_modes(model.name, rates, math.sqrt(capacitance) * coupling)
    direct = direct_texts(model.name, model.D)

    lines = [f"* modal form of net {model.name}: {len(modes)} modes, {len(pins)} ports",
             f".subckt {name} {' '.join(pins)}"]

    # write the modes
    for mode, (rate, weights) in enumerate(modes):
        lines.append(f"c_m{mode} m{mode} 0 {capacitance_text}")
        if rate > 0:
            lines.append(f"r_m{mode} m{mode} 0 {significant(1 / (rate * capacitance))}")
        feed = _terms((weight_text(weights[port]), f"i(v_p{port})") for port in range(len(pins)))
        lines += _continued(f"b_m{mode} 0 m{mode} i =", feed)

    # write the ports
    for port, pin in enumerate(pins):
        lines.append(f"v_p{port} {pin} s{port} 0")
        if direct[port, port] is not None and model.D[port, port] > 0:
            lines.append(f"r_p{port} s{port} t{port} {significant(model.D[port, port])}")
            terminal = f"t{port}"
        else:
            terminal = f"s{port}"
        drive = _terms((weight_text(weights[port]), f"v(m{mode})") for mode, (_, weights) in enumerate(modes))
        drive += _terms((direct[port, other], f"i(v_p{other})") for other in range(len(pins)) if other != port)
        lines += _continued(f"b_p{port} {terminal} 0 v =", drive)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
