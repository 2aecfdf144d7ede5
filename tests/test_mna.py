"""MNA matrices of RC nets."""

import numpy as np
import pytest

from unwound_rc import mna
from unwound_rc.mna import MNAError, build, dense
from unwound_rc.nets.net import Net

FF = 1e-15


def exactly(matrix):
    # approx alone allows 1e-12 absolute, larger than every siemens and farad value here
    return pytest.approx(np.asarray(matrix, dtype=float), rel=1e-12, abs=0)


def three_node(internal_farads=2 * FF):
    """Driver Y at a, 1 kohm to b, 2 kohm to sink A at c."""
    net = Net("three")
    net.add_resistor("a", "b", 1e3)
    net.add_resistor("b", "c", 2e3)
    net.add_capacitor("a", 1 * FF)
    if internal_farads:
        net.add_capacitor("b", internal_farads)
    net.add_capacitor("c", 3 * FF)
    net.add_port("Y", "a")
    net.add_port("A", "c")
    return net


def show(system):
    print(f"net {system.name}: {system.size} nodes kept, {system.eliminated} eliminated, "
          f"ports {', '.join(system.ports)}")


# stamps

def test_three_node_net_gives_hand_matrices():
    system = build(three_node())
    show(system)

    # 1 mS from a to b and 0.5 mS from b to c
    assert dense(system.G) == exactly([[1e-3, -1e-3, 0.0],
                                          [-1e-3, 1.5e-3, -0.5e-3],
                                          [0.0, -0.5e-3, 0.5e-3]])
    assert dense(system.C) == exactly(np.diag([1 * FF, 2 * FF, 3 * FF]))
    assert dense(system.B) == exactly([[1, 0], [0, 0], [0, 1]])
    assert system.nodes == ["a", "b", "c"]
    assert system.ports == ["Y", "A"]
    assert system.eliminated == 0


def test_small_nets_are_dense_and_large_nets_sparse(monkeypatch):
    assert build(three_node()).is_dense
    monkeypatch.setattr(mna, "DENSE_NODES", 2)
    system = build(three_node())
    assert not system.is_dense
    assert all(matrix.format == "csc" for matrix in (system.G, system.C, system.B))
    assert dense(system.G) == exactly([[1e-3, -1e-3, 0.0], [-1e-3, 1.5e-3, -0.5e-3], [0.0, -0.5e-3, 0.5e-3]])


def test_capacitors_at_one_node_add_up():
    net = three_node()
    net.add_capacitor("c", 4 * FF)
    assert dense(build(net).C)[2, 2] == pytest.approx(7 * FF, rel=1e-12, abs=0)


def test_two_ports_at_one_node_share_its_row():
    net = three_node()
    net.add_port("B", "c")
    assert dense(build(net).B) == exactly([[1, 0, 0], [0, 0, 0], [0, 1, 1]])


# elimination

def test_internal_node_without_capacitance_is_eliminated():
    system = build(three_node(internal_farads=0))
    show(system)

    # 1 kohm and 2 kohm in series are one resistor of 3 kohm
    g = 1 / 3e3
    assert dense(system.G) == exactly([[g, -g], [-g, g]])
    assert dense(system.C) == exactly(np.diag([1 * FF, 3 * FF]))
    assert dense(system.B) == exactly([[1, 0], [0, 1]])
    assert system.nodes == ["a", "c"]
    assert system.eliminated == 1


def test_two_groups_are_eliminated_at_once():
    # a chain a-s1-s2-b of 1, 2 and 4 kohm, and a star at t to b, c and d of 1, 2 and 4 kohm
    net = Net("groups")
    net.add_resistor("a", "s1", 1e3)
    net.add_resistor("s1", "s2", 2e3)
    net.add_resistor("s2", "b", 4e3)
    net.add_resistor("t", "b", 1e3)
    net.add_resistor("t", "c", 2e3)
    net.add_resistor("t", "d", 4e3)
    for node in "abcd":
        net.add_capacitor(node, FF)
    net.add_port("Y", "a")
    net.add_port("A", "c")
    net.add_port("B", "d")
    system = build(net)
    show(system)
    assert system.nodes == ["a", "b", "c", "d"]
    assert system.eliminated == 3

    # the chain is 7 kohm; the star becomes a delta of g_i g_j / (1 + 0.5 + 0.25) mS
    chain = 1 / 7e3
    total = 1.75e-3
    bc = 1e-3 * 0.5e-3 / total
    bd = 1e-3 * 0.25e-3 / total
    cd = 0.5e-3 * 0.25e-3 / total
    print(f"hand values: chain {chain * 1e3:.6f} mS, b-c {bc * 1e3:.6f} mS, "
          f"b-d {bd * 1e3:.6f} mS, c-d {cd * 1e3:.6f} mS")
    assert dense(system.G) == exactly([[chain, -chain, 0, 0],
                                          [-chain, chain + bc + bd, -bc, -bd],
                                          [0, -bc, bc + cd, -cd],
                                          [0, -bd, -cd, bd + cd]])


def test_dangling_node_without_capacitance_leaves_no_trace():
    net = three_node()
    net.add_resistor("b", "stub", 5e3)
    system = build(net)
    assert system.eliminated == 1
    assert dense(system.G) == exactly(dense(build(three_node()).G))


def test_reduced_g_is_symmetric_with_zero_row_sums():
    # a comb: a spine of capacitance-free nodes with a capacitor at the end of each tooth
    net = Net("comb")
    net.add_port("Y", "tooth0")
    for index in range(12):
        net.add_resistor(f"spine{index}", f"spine{index + 1}", 100.0 + 37 * index)
        net.add_resistor(f"spine{index}", f"tooth{index}", 300.0 + 11 * index)
        net.add_capacitor(f"tooth{index}", (1 + index) * FF)
    net.add_resistor("spine12", "end", 50.0)
    net.add_capacitor("end", FF)
    net.add_port("A", "end")
    system = build(net)
    show(system)
    G = dense(system.G)
    scale = np.abs(G).max()
    print(f"largest asymmetry {np.abs(G - G.T).max() / scale:.2e}, "
          f"largest row sum {np.abs(G.sum(axis=1)).max() / scale:.2e} of the largest entry")
    assert system.eliminated == 13
    assert np.array_equal(G, G.T)
    assert np.abs(G.sum(axis=1)).max() <= 1e-12 * scale
    assert np.linalg.eigvalsh(G).min() >= -1e-12 * scale


# ports without capacitance

def bare_driver():
    """Driver Y without capacitance, 50 ohm to sink A with 3 fF."""
    net = Net("bare_driver")
    net.add_resistor("Y", "A", 50.0)
    net.add_capacitor("A", 3 * FF)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    return net


def via_pair():
    """Driver Y without capacitance, 165.713 ohm to a via without capacitance, 82.431 ohm to A with 3 fF."""
    net = Net("via_pair")
    net.add_resistor("Y", "via", 165.713)
    net.add_resistor("via", "A", 82.431)
    net.add_capacitor("A", 3 * FF)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    return net


@pytest.mark.parametrize("as_dense", [True, False])
def test_port_without_capacitance_goes_into_d(monkeypatch, as_dense):
    if not as_dense:
        monkeypatch.setattr(mna, "DENSE_NODES", 1)
    system = build(bare_driver())
    show(system)
    print(f"D = {system.D.tolist()} ohm")

    # by hand: y_Y = x_A + 50 u_Y and y_A = x_A, so B = [1 1] and D11 = 50 ohm
    assert system.nodes == ["A"]
    assert system.eliminated == 1
    assert dense(system.G) == exactly([[0.0]])
    assert dense(system.C) == exactly([[3 * FF]])
    assert dense(system.B) == exactly([[1.0, 1.0]])
    assert system.D == exactly([[50.0, 0.0], [0.0, 0.0]])


@pytest.mark.parametrize("as_dense", [True, False])
def test_driver_and_via_without_capacitance_add_in_d(monkeypatch, as_dense):
    if not as_dense:
        monkeypatch.setattr(mna, "DENSE_NODES", 1)
    system = build(via_pair())
    show(system)
    assert system.eliminated == 2
    assert dense(system.B) == exactly([[1.0, 1.0]])
    assert system.D[0, 0] == pytest.approx(165.713 + 82.431, rel=1e-12, abs=0)
    assert system.D[0, 1] == 0.0 and system.D[1, 1] == 0.0

    # G is zero up to round-off against the stamped 1/82.431 ohm
    assert abs(dense(system.G)[0, 0]) <= 1e-12 * system.conductance_scale
    assert system.conductance_scale == pytest.approx(1 / 165.713 + 1 / 82.431, rel=1e-12, abs=0)


def test_two_bare_ports_in_one_group_share_d():
    # Y and B both without capacitance on a star centre s, which is bare too; A holds the capacitance
    net = Net("star")
    net.add_resistor("Y", "s", 100.0)
    net.add_resistor("B", "s", 300.0)
    net.add_resistor("s", "A", 200.0)
    net.add_capacitor("A", 2 * FF)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    net.add_port("B", "B")
    system = build(net)

    # a current into Y or B flows through s to A, so both see 200 ohm in common
    assert system.D == exactly([[300.0, 0.0, 200.0], [0.0, 0.0, 0.0], [200.0, 0.0, 500.0]])
    assert dense(system.B) == exactly([[1.0, 1.0, 1.0]])


def test_net_totals_and_scale_are_kept():
    system = build(three_node())
    assert system.total_resistance == 3e3
    assert system.total_capacitance == pytest.approx(6 * FF, rel=1e-12, abs=0)
    assert system.conductance_scale == pytest.approx(1.5e-3, rel=1e-12, abs=0)


# refused nets

def test_node_with_neither_resistor_nor_capacitor_is_refused():
    net = three_node()
    net.node("lonely")
    with pytest.raises(MNAError, match="net three: node lonely has neither resistor nor capacitor"):
        build(net)


def test_node_with_a_zero_capacitor_alone_is_refused():
    net = three_node()
    net.add_capacitor("lonely", 0.0)
    with pytest.raises(MNAError, match="net three: node lonely has neither"):
        build(net)


def test_net_without_port_is_refused():
    net = three_node()
    net.ports.clear()
    with pytest.raises(MNAError, match="net three: no port"):
        build(net)


def test_floating_capacitance_free_group_is_refused():
    net = three_node()
    net.add_resistor("p", "q", 1e3)
    net.add_resistor("q", "r", 1e3)
    with pytest.raises(MNAError, match="net three: capacitance-free nodes p, q, r float"):
        build(net)


def test_net_without_capacitance_is_refused():
    net = Net("bare")
    net.add_resistor("Y", "A", 50.0)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    with pytest.raises(MNAError, match="net bare: no node has capacitance"):
        build(net)


def test_floating_bare_port_group_is_refused():
    net = three_node()
    net.add_resistor("p", "q", 1e3)
    net.add_port("B", "p")
    with pytest.raises(MNAError, match="net three: capacitance-free nodes p, q float"):
        build(net)


def test_capacitor_without_path_to_driver_is_refused():
    net = three_node()
    net.add_capacitor("island", FF)
    with pytest.raises(MNAError, match="net three: node island has no resistor path to driver pin Y"):
        build(net)


@pytest.mark.parametrize("garble, message", [
    (lambda net: net.resistors.append((0, 7, 1e3)), "names node 7"),
    (lambda net: net.resistors.append((0, 1)), "is not \\(node, node, ohms\\)"),
    (lambda net: net.resistors.append((0, 1, -5.0)), "is not positive"),
    (lambda net: net.resistors.append((0, 1, float("nan"))), "is not positive"),
    (lambda net: net.resistors.append((1, 1, 5.0)), "both ends at b"),
    (lambda net: net.capacitors.append((1, float("inf"))), "is not zero or positive"),
    (lambda net: net.capacitors.append((1, "2f")), "is not zero or positive"),
    (lambda net: net.capacitors.append((-1, FF)), "names node -1"),
    (lambda net: net.ports.append(("B", 3)), "port B names node 3"),
    (lambda net: net.ports.append(("A", 1)), "pin A listed twice"),
    (lambda net: setattr(net, "capacitors", None), "no list of capacitors"),
])
def test_garbled_net_is_refused(garble, message):
    net = three_node()
    garble(net)
    with pytest.raises(MNAError, match=f"net three: .*{message}"):
        build(net)


# shorted resistors

def chain(*ohms):
    """Driver Y, resistors in series to sink A, 1 fF at every node."""
    net = Net("chain")
    names = ["Y"] + [f"n{index}" for index in range(1, len(ohms))] + ["A"]
    for (first, second), value in zip(zip(names, names[1:]), ohms):
        net.add_resistor(first, second, value)
    for name in names:
        net.add_capacitor(name, FF)
    net.add_port("Y", "Y")
    net.add_port("A", "A")
    return net


@pytest.mark.parametrize("small, shorted", [(0.0099, 1), (0.0101, 0)])
def test_resistor_just_either_side_of_the_short_share(small, shorted):
    # 1e-5 of about 1000 ohm is 0.01 ohm
    system = build(chain(1000.0, small))
    assert system.shorted == shorted
    assert system.size == 3 - shorted
    assert system.total_resistance == pytest.approx(1000.0 + small, rel=1e-12)


def test_shorts_stop_when_their_sum_reaches_the_share():
    # two resistors of 6 mohm: the first fits 10 mohm, the second would not
    system = build(chain(1000.0, 0.006, 0.006))
    assert system.shorted == 1
    assert system.size == 3


def test_shorted_port_keeps_its_pin_and_gathers_capacitance():
    net = chain(0.001, 1000.0)
    system = build(net)
    show(system)

    # Y and n1 become one node with 2 fF, and both pins stay on the net
    assert system.shorted == 1
    assert system.ports == ["Y", "A"]
    assert np.diag(dense(system.C)).tolist() == pytest.approx([2 * FF, FF], rel=1e-12)
    assert dense(system.B) == exactly([[1, 0], [0, 1]])


def test_stamped_system_is_kept_when_nodes_are_eliminated():
    system = build(three_node(internal_farads=0))
    G, C, B = system.unreduced()
    assert dense(G).shape == (3, 3)
    assert np.diag(dense(C)).tolist() == pytest.approx([FF, 0.0, 3 * FF], rel=1e-12)
    plain = build(three_node())
    assert plain.stamped is None
    assert plain.unreduced()[0] is plain.G
