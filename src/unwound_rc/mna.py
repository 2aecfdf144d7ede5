"""Modified nodal analysis of an RC net."""

import logging
import math
import numbers
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse as sp
from scipy.sparse.linalg import splu

# nets up to this many nodes are built as dense arrays, because scipy's sparse
# constructors cost more than the whole dense reduction of a small net
DENSE_NODES = 200

# columns of the eliminated block solved at a time
SOLVE_COLUMNS = 64

# resistors are shorted, smallest first, while their sum stays below this share of the
# net's total, because a near-zero resistor sends the condition number of G + s0 C up
# by orders and costs the reduced model's moments their digits
SHORT_SHARE = 1e-5

log = logging.getLogger(__name__)


class MNAError(Exception):
    pass


@dataclass
class MNA:
    """(G + sC) x = B u with port currents u and port voltages y = Bᵀ x + D u.

    G, C and B are numpy arrays for small nets and csc matrices for large ones.
    D is a dense p x p array, zero unless a port had no capacitance.
    """
    name: str
    G: object
    C: object
    B: object
    D: np.ndarray
    nodes: list
    ports: list
    eliminated: int = 0
    total_resistance: float = 0.0
    total_capacitance: float = 0.0
    # largest diagonal entry of G as stamped, before any elimination
    conductance_scale: float = 0.0
    # resistors shorted before stamping
    shorted: int = 0
    # G, C and B as stamped, before elimination, when any node was eliminated
    stamped: tuple = None

    def unreduced(self):
        """G, C and B before the elimination of capacitance-free nodes."""
        return self.stamped if self.stamped is not None else (self.G, self.C, self.B)

    @property
    def size(self):
        return self.G.shape[0]

    @property
    def is_dense(self):
        return isinstance(self.G, np.ndarray)


def dense(matrix):
    """A matrix as a numpy array, whether it is sparse or not."""
    return matrix.toarray() if sp.issparse(matrix) else np.asarray(matrix)


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_net(net):
    """Refuse a net whose elements or ports cannot be stamped."""
    name = getattr(net, "name", None)
    for attribute in ("nodes", "resistors", "capacitors", "ports"):
        if not isinstance(getattr(net, attribute, None), list):
            raise MNAError(f"net {name}: no list of {attribute}")
    count = len(net.nodes)

    def index(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
            raise MNAError(f"net {name}: {what} names node {value!r}, not one of its {count} nodes")
        return int(value)

    # check the elements
    for entry in net.resistors:
        if len(entry) != 3:
            raise MNAError(f"net {name}: resistor {entry!r} is not (node, node, ohms)")
        first, second, ohms = entry
        index(first, "a resistor")
        index(second, "a resistor")
        if first == second:
            raise MNAError(f"net {name}: resistor of {ohms} ohm has both ends at {net.nodes[first]}")
        if not (real(ohms) and ohms > 0):
            raise MNAError(f"net {name}: resistor {net.nodes[first]}-{net.nodes[second]} of {ohms!r} ohm "
                           f"is not positive")
    for entry in net.capacitors:
        if len(entry) != 2:
            raise MNAError(f"net {name}: capacitor {entry!r} is not (node, farads)")
        node, farads = entry
        index(node, "a capacitor")
        if not (real(farads) and farads >= 0):
            raise MNAError(f"net {name}: capacitor at {net.nodes[node]} of {farads!r} F is not "
                           f"zero or positive")

    # check the ports
    if not net.ports:
        raise MNAError(f"net {name}: no port")
    pins = set()
    for entry in net.ports:
        if len(entry) != 2:
            raise MNAError(f"net {name}: port {entry!r} is not (pin, node)")
        pin, node = entry
        index(node, f"port {pin}")
        if pin in pins:
            raise MNAError(f"net {name}: pin {pin} listed twice")
        pins.add(pin)


def stamp(net, as_dense):
    """Full G and the capacitance at each node of a checked net."""
    count = len(net.nodes)
    capacitance = np.zeros(count)
    for node, farads in net.capacitors:
        capacitance[node] += farads
    if not net.resistors:
        G = np.zeros((count, count))
        return (G if as_dense else sp.csc_matrix(G)), capacitance

    first, second, ohms = (np.array(column) for column in zip(*net.resistors))
    conductance = 1.0 / ohms
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    if as_dense:
        G = np.zeros((count, count))
        np.add.at(G, (rows, columns), values)
    else:
        G = sp.csc_matrix((values, (rows, columns)), shape=(count, count))
    return G, capacitance


class Groups:
    """Union-find over node indices."""

    def __init__(self, count):
        self.parent = list(range(count))

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def check_bare(net, capacitance):
    touched = np.zeros(len(net.nodes), dtype=bool)
    for first, second, _ in net.resistors:
        touched[first] = touched[second] = True
    bare = np.flatnonzero(~touched & (capacitance == 0))
    if bare.size:
        raise MNAError(f"net {net.name}: node {net.nodes[bare[0]]} has neither resistor nor capacitor")


def check_reach(net):
    groups = Groups(len(net.nodes))
    for first, second, _ in net.resistors:
        groups.join(first, second)
    driver_pin, driver_node = net.ports[0]
    home = groups.root(driver_node)
    for node in range(len(net.nodes)):
        if groups.root(node) != home:
            raise MNAError(f"net {net.name}: node {net.nodes[node]} has no resistor path to "
                           f"driver pin {driver_pin}")


def check_floating(net, free):
    """Refuse a group of capacitance-free nodes with no resistor to a node that has capacitance.

    The test is on the graph rather than on the pivots of G_ee, because a singular
    block can show round-off pivots that are small but not zero.
    """
    groups = Groups(len(net.nodes))
    for first, second, _ in net.resistors:
        if free[first] and free[second]:
            groups.join(first, second)
    anchored = set()
    for first, second, _ in net.resistors:
        if free[first] != free[second]:
            anchored.add(groups.root(first if free[first] else second))
    floating = {}
    for node in np.flatnonzero(free):
        root = groups.root(node)
        if root not in anchored:
            floating.setdefault(root, []).append(net.nodes[node])
    for names in floating.values():
        raise MNAError(f"net {net.name}: capacitance-free nodes {', '.join(names)} float; G_ee is singular")


def eliminate_dense(G, B, kept, eliminated):
    """G_kk - G_ke G_ee⁻¹ G_ek, B_k - G_ke G_ee⁻¹ B_e and B_eᵀ G_ee⁻¹ B_e."""
    G_ke = G[np.ix_(kept, eliminated)]
    G_ee = G[np.ix_(eliminated, eliminated)]
    B_e = B[eliminated]
    factor = scipy.linalg.cho_factor(G_ee)
    solved = scipy.linalg.cho_solve(factor, np.hstack([G_ke.T, B_e]))
    into_g, into_b = solved[:, :len(kept)], solved[:, len(kept):]
    reduced = G[np.ix_(kept, kept)] - G_ke @ into_g
    return reduced, B[kept] - G_ke @ into_b, B_e.T @ into_b


def eliminate_sparse(G, B, kept, eliminated):
    """As eliminate_dense, with G sparse and B dense."""
    G = G.tocsr()
    G_kk = G[kept][:, kept]
    G_ke = G[kept][:, eliminated].tocsc()
    G_ee = G[eliminated][:, eliminated].tocsc()
    B_e = B[eliminated]
    factor = splu(G_ee)

    # restrict to the kept nodes that touch the eliminated block
    touching = np.flatnonzero(np.diff(G_ke.tocsr().indptr))
    G_ae = G_ke[touching]
    G_ea = G_ae.T.tocsc()

    # solve a few columns at a time
    # G_ee⁻¹ has no entry between separate groups, so dropping exact zeros loses nothing
    blocks = []
    for begin in range(0, touching.size, SOLVE_COLUMNS):
        right = G_ea[:, begin:begin + SOLVE_COLUMNS].toarray()
        blocks.append(sp.csc_matrix(G_ae @ factor.solve(right)))
    correction = sp.hstack(blocks).tocoo()

    # place the correction at the touching nodes
    size = len(kept)
    placed = sp.csc_matrix((correction.data, (touching[correction.row], touching[correction.col])),
                           shape=(size, size))
    reduced = (G_kk - placed).tocsc()

    # carry the eliminated ports into B and D
    into_b = factor.solve(np.asarray(B_e, dtype=float))
    return reduced, B[kept] - G_ke @ into_b, B_e.T @ into_b


def short_small_resistors(net):
    """The net with its smallest resistors shorted, and how many were.

    Resistors are taken smallest first while their sum stays below SHORT_SHARE of
    the total, so the net's resistance moves by less than that share.
    """
    total = sum(ohms for _, _, ohms in net.resistors)
    budget = SHORT_SHARE * total
    groups = Groups(len(net.nodes))
    shorted, spent = 0, 0.0
    for first, second, ohms in sorted(net.resistors, key=lambda entry: entry[2]):
        if spent + ohms >= budget:
            break
        groups.join(first, second)
        spent += ohms
        shorted += 1
    if not shorted:
        return net, 0

    # rebuild the net on one node per group
    roots = [groups.root(node) for node in range(len(net.nodes))]
    index = {}
    for node, root in enumerate(roots):
        index.setdefault(root, len(index))
    merged = type(net)(net.name)
    merged.nodes = [None] * len(index)
    for node, root in enumerate(roots):
        if merged.nodes[index[root]] is None:
            merged.nodes[index[root]] = net.nodes[node]
    merged.resistors = [(index[roots[first]], index[roots[second]], ohms) for first, second, ohms in net.resistors
                        if roots[first] != roots[second]]
    merged.capacitors = [(index[roots[node]], farads) for node, farads in net.capacitors]
    merged.ports = [(pin, index[roots[node]]) for pin, node in net.ports]
    log.info("net %s: %d resistors of %.3g ohm in all shorted, below %g of %.6g ohm", net.name, shorted, spent,
             SHORT_SHARE, total)
    return merged, shorted


def build(net):
    """MNA matrices of a net, with every capacitance-free node eliminated exactly.

    C must be positive definite on the nodes that remain, so every node without
    capacitance, a port too, is removed by a Schur complement on G before anything
    else. An eliminated port keeps its resistance to the rest of the net in the
    direct term D, and its column of B becomes the eliminated coupling.
    """
    check_net(net)
    total_resistance = float(sum(ohms for _, _, ohms in net.resistors))
    net, shorted = short_small_resistors(net)
    count = len(net.nodes)
    as_dense = count <= DENSE_NODES
    G, capacitance = stamp(net, as_dense)
    check_bare(net, capacitance)
    diagonal = G.diagonal()
    scale = float(diagonal.max()) if diagonal.size else 0.0

    # split kept and eliminated nodes
    free = capacitance == 0
    kept = np.flatnonzero(~free)
    eliminated = np.flatnonzero(free)
    if not kept.size:
        raise MNAError(f"net {net.name}: no node has capacitance")
    if eliminated.size:
        check_floating(net, free)
    check_reach(net)

    # stamp B on every node
    port_nodes = [node for _, node in net.ports]
    B = np.zeros((count, len(port_nodes)))
    B[port_nodes, range(len(port_nodes))] = 1.0

    # eliminate capacitance-free nodes
    stamped = None
    if eliminated.size:
        full_C = np.diag(capacitance) if as_dense else sp.diags(capacitance).tocsc()
        stamped = (G, full_C, B if as_dense else sp.csc_matrix(B))
        eliminate = eliminate_dense if as_dense else eliminate_sparse
        G, B, D = eliminate(G, B, kept, eliminated)
        G = (G + G.T) / 2
        D = (D + D.T) / 2
    else:
        D = np.zeros((len(port_nodes), len(port_nodes)))

    C = np.diag(capacitance[kept]) if as_dense else sp.diags(capacitance[kept]).tocsc()
    if not as_dense:
        G = sp.csc_matrix(G)
        B = sp.csc_matrix(B)
    return MNA(name=net.name, G=G, C=C, B=B, D=D, nodes=[net.nodes[i] for i in kept],
               ports=[pin for pin, _ in net.ports], eliminated=int(eliminated.size),
               total_resistance=total_resistance, total_capacitance=float(capacitance.sum()),
               conductance_scale=scale, shorted=shorted, stamped=stamped)
