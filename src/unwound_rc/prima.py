"""Block Arnoldi reduction with a congruence projection.

After section 6 of "Passive reduced-order modeling of electromagnetic systems",
with the block Arnoldi basis of its section 3.
"""

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.sparse as sp
from scipy.sparse.linalg import splu

from . import modal, transient
from .characterise.measure import MeasureError, crossing
from .mna import MNA, dense

# basis
DEFLATION = 1e-10
FIRST_BLOCKS = 2
MOST_BLOCKS = 12

# order selection: the 20%, 50% and 80% crossings of every port, for a step behind
# 100 ohm, must move by less than 0.1% or 0.01 ps between two orders
CONVERGED = 1e-3
CONVERGED_FLOOR = 0.01e-12
ORDER_SOURCE = modal.Source(resistance=100.0, duration=0.0)
ORDER_LEVELS = (0.2, 0.5, 0.8)

# bounds of the checks
KRYLOV_BOUND = 1e-6
MOMENT_BOUND = 1e-10
SYMMETRY_BOUND = 1e-12
DEFINITE_BOUND = 1e-12
CONDUCTANCE_BOUND = 1e-12
DELAY_SHARE = 0.0025
DELAY_FLOOR = 0.1e-12

# delay check: a strong and a typical driver, the kit header's thresholds
CHECK_SOURCES = (modal.Source(resistance=100.0, duration=10e-12),
                 modal.Source(resistance=2e3, duration=50e-12))
THRESHOLDS = (0.2, 0.5, 0.8)

# refinement steps of each solve behind the moment check
REFINEMENTS = 2

# full nets above this size are timed by the transient solver rather than by their modes
MODAL_NODES = 1500
TRANSIENT_RELTOL = 1e-5


class ReductionError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass
class ReducedModel:
    """Gr = VᵀGV, Cr = VᵀCV, Br = VᵀB and the unchanged direct term D."""
    name: str
    ports: list
    Gr: np.ndarray
    Cr: np.ndarray
    Br: np.ndarray
    D: np.ndarray
    V: np.ndarray
    s0: float
    K: int
    exact: bool
    converged: bool
    total_capacitance: float
    # columns of each Krylov block of V, in order
    blocks: list = field(default_factory=list)

    @property
    def order(self):
        return self.V.shape[1]


# factors

class Factor:
    """Solves with a symmetric positive definite matrix, dense or sparse."""

    def __init__(self, matrix, name, method):
        self.name = name
        try:
            if sp.issparse(matrix):
                order = "COLAMD" if method == "cholesky" else "MMD_AT_PLUS_A"
                lu = splu(matrix.tocsc(), permc_spec=order)
                self.solve = lu.solve
            elif method == "cholesky":
                factor = scipy.linalg.cho_factor(matrix)
                self.solve = lambda right: scipy.linalg.cho_solve(factor, right)
            else:
                factor = scipy.linalg.lu_factor(matrix, check_finite=True)
                self.solve = lambda right: scipy.linalg.lu_solve(factor, right)
        except (np.linalg.LinAlgError, RuntimeError, ValueError) as error:
            raise ReductionError(f"net {name}: G + s0 C cannot be factored ({error})") from None


def shifted(mna, s0):
    if mna.is_dense:
        return np.asarray(mna.G) + s0 * np.asarray(mna.C)
    return (mna.G + s0 * mna.C).tocsc()


def expansion_point(mna):
    """s0 = 1 / (Rtot Ctot) of the net, or through the order source's resistance without resistors."""
    resistance = mna.total_resistance or ORDER_SOURCE.resistance
    s0 = 1.0 / (resistance * mna.total_capacitance) if mna.total_capacitance > 0 else math.inf
    if not (math.isfinite(s0) and s0 > 0):
        raise ReductionError(f"net {mna.name}: no expansion point from {mna.total_resistance!r} ohm "
                             f"and {mna.total_capacitance!r} F")
    return s0


# basis

def orthogonalise(blocks, block):
    """Columns of a new block made orthonormal to the earlier blocks and to each other.

    Each column goes twice through modified Gram-Schmidt, block by block and then
    against the columns of its own block already kept. A column whose norm falls
    below 1e-10 of its own norm before the first pass is deflated.
    """
    kept = []
    for column in np.asarray(block, dtype=float).T:
        before = np.linalg.norm(column)
        if not math.isfinite(before):
            raise ReductionError(f"a Krylov column has norm {before}")
        vector = column.copy()
        for _ in range(2):
            for earlier in blocks:
                vector -= earlier @ (earlier.T @ vector)
            for other in kept:
                vector -= other * (other @ vector)
        after = np.linalg.norm(vector)
        if after <= DEFLATION * before:
            continue
        kept.append(vector / after)
    if not kept:
        return np.zeros((len(block), 0))
    return np.column_stack(kept)


class Arnoldi:
    """Block Arnoldi basis of the Krylov space of A and R, grown a block at a time."""

    def __init__(self, mna, s0):
        self.name = mna.name
        self.C = mna.C
        self.factor = Factor(shifted(mna, s0), mna.name, "cholesky")
        self.blocks = []
        self.following = self.factor.solve(dense(mna.B).astype(float))
        self.exhausted = False

    def extend(self):
        try:
            block = orthogonalise(self.blocks, self.following)
        except ReductionError as error:
            raise ReductionError(f"net {self.name}: block {len(self.blocks) + 1}: {error}") from None
        if block.shape[1] == 0:
            self.exhausted = True
            return
        self.blocks.append(block)
        self.following = -self.factor.solve(np.asarray(self.C @ block))

    def basis(self):
        return np.hstack(self.blocks)

    def sizes(self):
        return [block.shape[1] for block in self.blocks]


# projection

def project(mna, V, s0, K, exact, converged=False, blocks=None):
    """Congruence projection of G, C and B on V.

    Gr is made exactly symmetric, which removes round-off that the modal form
    would refuse and leaves the passivity of section 6 untouched. Cr is left as
    it comes, so that its symmetry check still sees a wrong projection.
    """
    Gr = V.T @ np.asarray(mna.G @ V)
    Gr = (Gr + Gr.T) / 2
    Cr = V.T @ np.asarray(mna.C @ V)
    Br = np.asarray(mna.B.T @ V).T if sp.issparse(mna.B) else V.T @ mna.B
    return ReducedModel(name=mna.name, ports=list(mna.ports), Gr=Gr, Cr=Cr, Br=Br, D=np.array(mna.D),
                        V=V, s0=s0, K=K, exact=exact, converged=converged,
                        total_capacitance=mna.total_capacitance,
                        blocks=list(blocks) if blocks is not None else [V.shape[1]])


def step_crossings(model):
    """20%, 50% and 80% crossings of every port for a step behind 100 ohm."""
    symmetry, definite, _ = passivity(None, model)
    if not (symmetry <= SYMMETRY_BOUND and definite > DEFINITE_BOUND):
        raise ReductionError(f"net {model.name}: order selection at K = {model.K}: Cr asymmetry {symmetry:.3g} "
                             f"and eigenvalue ratio {definite:.3g} of a trial model")
    try:
        modes = modal.folded_modes(model.name, model.Gr, model.Cr, model.Br, model.D, ORDER_SOURCE)
        return modal.crossings(modes, ORDER_LEVELS)
    except modal.ModalError as error:
        raise ReductionError(f"order selection: {error}") from None


def settled(times, previous):
    """True when no crossing moved by more than 0.1% or 0.01 ps."""
    allowed = np.maximum(CONVERGED * np.maximum(times, previous), CONVERGED_FLOOR)
    return bool(np.all(np.abs(times - previous) <= allowed))


def choose_order(mna, arnoldi, s0):
    """Grow the basis until the crossings settle; the number of blocks K, exact and converged.

    K grows from 2 to 12 blocks until the step-response crossings of every port
    move by less than 0.1% or 0.01 ps between two orders. A block that deflates
    whole means the Krylov space is exhausted, and the model is exact.
    """
    previous = None
    for blocks in range(1, MOST_BLOCKS + 1):
        arnoldi.extend()
        if arnoldi.exhausted:
            if not arnoldi.blocks:
                raise ReductionError(f"net {mna.name}: the first Krylov block is empty")
            return max(blocks, FIRST_BLOCKS), True, True
        if blocks < FIRST_BLOCKS:
            continue

        # compare the crossings with the previous order
        times = step_crossings(project(mna, arnoldi.basis(), s0, blocks, exact=False, blocks=arnoldi.sizes()))
        if previous is not None and settled(times, previous):
            return blocks, False, True
        previous = times
    return MOST_BLOCKS, False, False


def reduce(mna, s0=None):
    """The reduced model of an MNA system, with its order chosen by convergence."""
    s0 = expansion_point(mna) if s0 is None else s0
    if not (isinstance(s0, float) and math.isfinite(s0) and s0 > 0):
        raise ReductionError(f"net {mna.name}: expansion point {s0!r} 1/s is not positive")
    arnoldi = Arnoldi(mna, s0)
    K, exact, converged = choose_order(mna, arnoldi, s0)
    return project(mna, arnoldi.basis(), s0, K, exact, converged, arnoldi.sizes())


# checks

@dataclass
class Report:
    """Figures of the checks on one reduced model."""
    name: str
    order: int = 0
    K: int = 0
    krylov: float = math.nan
    moments: float = math.nan
    symmetry: float = math.nan
    definite: float = math.nan
    conductance: float = math.nan
    delay: float = math.nan
    delay_at: str = ""
    notes: list = field(default_factory=list)

    def failures(self):
        """The failing rows; a figure that is NaN fails."""
        rows = []
        if not self.krylov <= KRYLOV_BOUND:
            rows.append(f"Krylov containment {self.krylov:.3g} above {KRYLOV_BOUND:g}")
        if not self.moments <= MOMENT_BOUND:
            rows.append(f"moment error {self.moments:.3g} above {MOMENT_BOUND:g}")
        if not self.symmetry <= SYMMETRY_BOUND:
            rows.append(f"Cr asymmetry {self.symmetry:.3g} of its norm, above {SYMMETRY_BOUND:g}")
        if not self.definite > DEFINITE_BOUND:
            rows.append(f"Cr smallest eigenvalue {self.definite:.3g} of its largest, not above {DEFINITE_BOUND:g}")
        if not self.conductance >= -CONDUCTANCE_BOUND:
            rows.append(f"Gr + Grᵀ smallest eigenvalue {self.conductance:.3g} of the largest G diagonal, "
                        f"below {-CONDUCTANCE_BOUND:g}")
        if not self.delay <= 1:
            rows.append(f"delay or slew error {self.delay:.3g} of max(0.25%, 0.1 ps) {self.delay_at}".rstrip())
        return rows


def containment(mna, model):
    """Largest share of a Krylov vector that lies outside the span of V, or V's loss of orthonormality.

    The premise of the moment match is tested one step at a time with a factor of
    G + s0 C of its own: each column of R must lie in the span of V's first block,
    and A applied to block j must lie in the span of the first j + 1 blocks, for
    every j < K. A second Arnoldi run would not do, because the later blocks of two
    correct runs drift apart by far more than the bound.
    """
    V = model.V
    if not V.shape[1]:
        return 1.0
    orthonormal = float(np.abs(V.T @ V - np.eye(V.shape[1])).max())
    factor = Factor(shifted(mna, model.s0), mna.name, "lu")
    ends = np.minimum(np.cumsum(model.blocks), V.shape[1])
    starts = np.concatenate([[0], ends[:-1]])

    # R against the first block, then A V_j against the blocks up to j + 1
    steps = [(factor.solve(dense(mna.B).astype(float)), ends[0])]
    for block in range(min(model.K - 1, len(ends))):
        vectors = V[:, starts[block]:ends[block]]
        if vectors.shape[1]:
            span = ends[min(block + 1, len(ends) - 1)]
            steps.append((-factor.solve(np.asarray(mna.C @ vectors)), span))

    worst = orthonormal
    for vectors, span in steps:
        basis = V[:, :span]
        norms = np.linalg.norm(vectors, axis=0)
        residual = vectors - basis @ (basis.T @ vectors)
        residual = residual - basis @ (basis.T @ residual)
        shares = np.linalg.norm(residual, axis=0) / np.where(norms > 0, norms, 1.0)
        if not np.all(np.isfinite(shares)):
            return math.inf
        worst = max(worst, float(shares.max(initial=0.0)))
    return worst


def moments(solve, C, B, D, s0, count):
    """Scaled block moments s0ᵏ Mk with Mk = Bᵀ (F⁻¹ C)ᵏ F⁻¹ B, and D in M0."""
    state = solve(B)
    found = [B.T @ state + D]
    for _ in range(1, count):
        state = s0 * solve(np.asarray(C @ state))
        found.append(B.T @ state)
    return found


class ExtendedProduct:
    """matrix @ vectors in long double, for a dense or sparse matrix converted once."""

    def __init__(self, matrix):
        if sp.issparse(matrix):
            entries = matrix.tocoo()
            self.rows, self.columns = entries.row, entries.col
            self.values = entries.data.astype(np.longdouble)[:, None]
            self.dense = None
        else:
            self.dense = np.asarray(matrix, dtype=np.longdouble)

    def __call__(self, vectors):
        if self.dense is not None:
            return self.dense @ vectors
        product = np.zeros(vectors.shape, dtype=np.longdouble)
        np.add.at(product, self.rows, self.values * vectors[self.columns])
        return product


def refined_solver(G, C, s0, name):
    """Solves with G + s0 C, refined against residuals formed from G and C apart in long double.

    Rounding G + s0 C to double moves each diagonal entry by machine precision
    times its conductance, which reads as a change of capacitance that the
    moments feel in proportion to the condition number. On Metal1 at 3000 um in
    4000 segments the unrefined full moments were 3e-8 off. Where long double is
    no wider than double the refinement gains nothing and costs little.
    """
    matrix = (G + s0 * C).tocsc() if sp.issparse(G) else np.asarray(G) + s0 * np.asarray(C)
    factor = Factor(matrix, name, "lu")
    conductance, capacitance = ExtendedProduct(G), ExtendedProduct(C)
    scale = np.longdouble(s0)

    def solve(right):
        right = np.asarray(right, dtype=float)
        wide_right = right.astype(np.longdouble)
        solution = factor.solve(right)
        for _ in range(REFINEMENTS):
            wide = solution.astype(np.longdouble)
            residual = wide_right - conductance(wide) - scale * capacitance(wide)
            solution = solution + factor.solve(residual.astype(float))
        return solution
    return solve


def moment_error(mna, model):
    """Largest relative Frobenius error of the scaled moments for k < 2K.

    Past k of about twice the blocks that V holds, the scaled moments of a net are
    ruled by its slowest mode, so a short basis can still match them. The order
    is proven by the containment check, and this row proves the projection.
    """
    count = 2 * model.K

    # the full moments come from the net before elimination, which holds D implicitly
    G, C, B = mna.unreduced()
    B = dense(B).astype(float)
    full = moments(refined_solver(G, C, model.s0, mna.name), C, B, np.zeros((B.shape[1], B.shape[1])),
                   model.s0, count)
    if not model.Gr.size:
        return math.inf
    try:
        reduced = moments(refined_solver(model.Gr, model.Cr, model.s0, model.name), model.Cr, model.Br,
                          model.D, model.s0, count)
    except (ValueError, np.linalg.LinAlgError, ReductionError):
        return math.inf
    worst = 0.0
    for expected, found in zip(full, reduced):
        scale = np.linalg.norm(expected)
        error = np.linalg.norm(expected - found) / scale if scale > 0 else math.inf
        if not math.isfinite(error):
            return math.inf
        worst = max(worst, error)
    return worst


def passivity(mna, model):
    """Cr asymmetry, Cr's eigenvalue ratio, and the least eigenvalue of Gr + Grᵀ on the G scale.

    A Cr of zeros has no norm to scale its asymmetry by, and reads as infinitely
    asymmetric. Without the net, the last figure is NaN.
    """
    Cr, Gr = model.Cr, model.Gr
    if not Cr.size:
        return math.inf, -math.inf, -math.inf
    norm = np.linalg.norm(Cr)
    symmetry = np.linalg.norm(Cr - Cr.T) / norm if norm > 0 else math.inf
    eigenvalues = np.linalg.eigvalsh((Cr + Cr.T) / 2)
    definite = eigenvalues.min() / eigenvalues.max() if eigenvalues.max() > 0 else -math.inf
    if mna is None:
        return float(symmetry), float(definite), math.nan

    # a net without resistors has G = 0 and no scale, and Gr must then be zero too
    least = np.linalg.eigvalsh(Gr + Gr.T).min()
    scale = mna.conductance_scale
    if scale > 0:
        conductance = least / scale
    else:
        conductance = 0.0 if least >= 0 else -math.inf
    return float(symmetry), float(definite), float(conductance)


def transient_timing(system, source):
    """Delays and slews from the own trapezoidal solver, for nets too large for their modes."""
    lower, middle, upper = THRESHOLDS
    resistance = source.resistance + system.D[0, 0] + system.total_resistance
    stop = source.duration + 6 * resistance * system.total_capacitance
    drive = transient.Drive(0, source.resistance, transient.Ramp(0.0, source.duration, 0.0, source.high))
    result = transient.simulate(system, drive, stop, method="trap", reltol=TRANSIENT_RELTOL)
    delays, slews = [], []
    for port in range(result.ports.shape[1]):
        wave = result.ports[:, port]
        try:
            low, half, high = (crossing(result.time, wave, level * source.high, True)
                               for level in THRESHOLDS)
        except MeasureError as error:
            raise ReductionError(f"net {system.name}: port {port + 1}: {error}") from None
        delays.append(half - middle * source.duration)
        slews.append(high - low)
    return np.array(delays), np.array(slews)


def timing_pair(mna, model, source):
    """Delays and slews of the full and reduced systems by the same solver."""
    if mna.size <= MODAL_NODES:
        # one search for both, so that they share its cost
        full = modal.folded_modes(mna.name, mna.G, mna.C, mna.B, mna.D, source)
        reduced = modal.folded_modes(model.name, model.Gr, model.Cr, model.Br, model.D, source)
        delays, slews = modal.delays_and_slews(modal.joined(full, reduced), THRESHOLDS)
        ports = len(mna.ports)
        return (delays[:ports], slews[:ports]), (delays[ports:], slews[ports:])
    reduced_system = MNA(name=model.name, G=model.Gr, C=model.Cr, B=model.Br, D=model.D, nodes=[],
                         ports=model.ports, total_resistance=mna.total_resistance,
                         total_capacitance=mna.total_capacitance)
    return transient_timing(mna, source), transient_timing(reduced_system, source)


def error_ratio(found, expected):
    """|found - expected| as a share of max(0.25% of expected, 0.1 ps)."""
    expected = np.asarray(expected, dtype=float)
    return np.abs(np.asarray(found, dtype=float) - expected) / np.maximum(DELAY_SHARE * np.abs(expected),
                                                                          DELAY_FLOOR)


def delay_error(mna, model):
    """Worst ratio of each port's delay and slew error to max(0.25%, 0.1 ps), and where."""
    worst, where = 0.0, ""
    for source in CHECK_SOURCES:
        full, reduced = timing_pair(mna, model, source)
        for kind, expected, found in zip(("delay", "slew"), full, reduced):
            ratio = error_ratio(found, expected)
            if not np.all(np.isfinite(ratio)):
                port = int(np.flatnonzero(~np.isfinite(ratio))[0])
                return math.inf, f"at {model.ports[port]}, {kind} behind {source.resistance:g} ohm is not finite"
            # a tie goes to the first pin by name, so that the port order does not choose it
            port = min(np.flatnonzero(ratio == ratio.max()), key=lambda index: str(model.ports[index]))
            if ratio[port] > worst:
                worst = float(ratio[port])
                where = (f"at {model.ports[port]}, {kind} behind {source.resistance:g} ohm: "
                         f"{found[port] * 1e12:.4f} ps against {expected[port] * 1e12:.4f} ps")
    return worst, where


def check(mna, model):
    """Figures of every check on a model; the caller decides what a failure does."""
    report = Report(mna.name, order=model.order, K=model.K)
    report.krylov = containment(mna, model)
    report.moments = moment_error(mna, model)
    report.symmetry, report.definite, report.conductance = passivity(mna, model)
    if report.symmetry <= SYMMETRY_BOUND and report.definite > DEFINITE_BOUND:
        try:
            report.delay, report.delay_at = delay_error(mna, model)
        except (modal.ModalError, transient.TransientError) as error:
            report.delay_at = f"not timed: {error}"
    else:
        report.delay_at = "not timed: Cr is not symmetric positive definite"
    return report


def reduce_checked(mna, s0=None):
    """A reduced model that has passed every check, with its report; else ReductionError."""
    model = reduce(mna, s0)
    report = check(mna, model)
    failures = report.failures()
    if failures:
        raise ReductionError(f"net {mna.name}: reduced model rejected: {'; '.join(failures)}", report)
    return model, report
