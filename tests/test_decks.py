"""Generated decks are written alike whatever the round-off."""

import random

import pytest

from unwound_rc import mna, modal, prima, ring_bench, sequential_bench, stage_bench
from unwound_rc.characterise import load_kit
from unwound_rc.nets import Net

ORDERS = ("reversed", "shuffled")


def reordered(net, order):
    """The same net with its nodes numbered in another order, which changes the round-off of every solve."""
    numbers = list(range(len(net.nodes)))
    if order == "reversed":
        numbers.reverse()
    else:
        random.Random(1221).shuffle(numbers)
    place = {old: new for new, old in enumerate(numbers)}
    copy = Net(net.name, [net.nodes[old] for old in numbers])
    copy.resistors = [(place[first], place[second], ohms) for first, second, ohms in net.resistors]
    copy.capacitors = [(place[node], farads) for node, farads in net.capacitors]
    copy.ports = [(pin, place[node]) for pin, node in net.ports]
    return copy


@pytest.fixture
def nodes_in_another_order(monkeypatch, request):
    build = mna.build
    monkeypatch.setattr(mna, "build", lambda net, *args, **kwargs: build(reordered(net, request.param), *args,
                                                                              **kwargs))
    return request.param


def test_reordered_net_keeps_its_elements():
    net = Net("three")
    net.add_resistor("a", "b", 10.0)
    net.add_resistor("b", "c", 20.0)
    net.add_capacitor("c", 1e-15)
    net.add_port("Y", "a")
    net.add_port("A", "c")
    for order in ORDERS:
        copy = reordered(net, order)
        assert copy.nodes != net.nodes
        assert [(copy.nodes[first], copy.nodes[second], ohms) for first, second, ohms in copy.resistors] == \
            [("a", "b", 10.0), ("b", "c", 20.0)]
        assert [(pin, copy.nodes[node]) for pin, node in copy.ports] == [("Y", "a"), ("A", "c")]


def star():
    """Three equal branches of five sections from the driver, so that the net has modes of equal rate."""
    net = Net("star3")
    net.add_port("Y", "hub")
    net.add_capacitor("hub", 2e-15)
    for branch in "abc":
        node = "hub"
        for section in range(5):
            net.add_resistor(node, f"{branch}{section}", 40.0)
            node = f"{branch}{section}"
            net.add_capacitor(node, 1.5e-15)
        net.add_port(f"r_{branch}", node)
    return net


def test_star_of_equal_branches_is_written_alike_in_any_node_order():
    texts = {}
    for order in (None,) + ORDERS:
        net = star() if order is None else reordered(star(), order)
        model, _ = prima.reduce_checked(mna.build(net))
        rates, _ = modal.port_modes(model.name, model.Gr, model.Cr, model.Br)
        pairs = sum(1 for low, high in zip(rates[1:], rates[2:]) if high - low <= modal.DEGENERATE * high)
        print(f"nodes {order or 'as built'}: {model.order} modes, {pairs} of equal rate with the next")
        assert pairs >= 2
        texts[order] = modal.subcircuit(model, "star3", ["y", "a", "b", "c"])
    assert len(set(texts.values())) == 1


@pytest.mark.parametrize("nodes_in_another_order", ORDERS, indirect=True)
@pytest.mark.parametrize("name", list(stage_bench.BENCHES))
def test_stage_deck_is_the_same_with_nodes_in_another_order(name, nodes_in_another_order):
    print(f"writing {name} with the nodes of every net {nodes_in_another_order}")
    committed = (stage_bench.DECK_DIR / f"{name}.sp").read_text()
    written = stage_bench.deck(stage_bench.BENCHES[name], stage_bench.drawn_thresholds())
    assert written == committed


@pytest.mark.parametrize("nodes_in_another_order", ORDERS[:1], indirect=True)
@pytest.mark.parametrize("name", list(ring_bench.CASES))
def test_ring_deck_is_the_same_with_nodes_in_another_order(name, nodes_in_another_order):
    print(f"writing {name} with the nodes of every net {nodes_in_another_order}")
    committed = (ring_bench.DECK_DIR / f"{name}.sp").read_text()
    assert ring_bench.deck(ring_bench.CASES[name]) == committed


@pytest.mark.parametrize("nodes_in_another_order", ORDERS, indirect=True)
def test_sequential_deck_is_the_same_with_nodes_in_another_order(nodes_in_another_order):
    print(f"writing {sequential_bench.NAME} with the nodes of its wire {nodes_in_another_order}")
    committed = (sequential_bench.DECK_DIR / f"{sequential_bench.NAME}.sp").read_text()
    written, _, _ = sequential_bench.deck(load_kit(stage_bench.DRAWN_CORNER), stage_bench.drawn_thresholds())
    assert written == committed
