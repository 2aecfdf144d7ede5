"""Reduction bench."""

import math

import pytest

from unwound_rc import mna, prima, reduction
from unwound_rc.nets import SpefError, read_spef
from unwound_rc.prima import Report
from unwound_rc.reduction import Outcome

FF = 1e-15


def report(**figures):
    values = dict(krylov=1e-13, moments=1e-12, symmetry=1e-16, definite=0.5, conductance=0.0, delay=0.01)
    values.update(figures)
    return Report("net", **values)


def test_sample_holds_the_planned_nets():
    samples = reduction.sample_nets()
    for sample in samples:
        print(f"{sample.net.name}: {sample.about}, {len(sample.net.nodes)} nodes, {len(sample.net.ports)} ports")
    about = [sample.about for sample in samples]
    linear_about = [sample.about for sample in reduction.linear.sample_nets()]
    assert about[:len(linear_about)] == linear_about
    assert "Metal2 1000 um, tech LEF" in about
    for case in ("inv_to_latch.spef", "bare_driver.spef", "via_pair.spef"):
        assert f"net n1 of {case}" in about

    # the deflation case has fewer nodes than 2p, and one net has 500 nodes or more
    compact = next(sample.net for sample in samples if sample.net.name == "tree8_compact")
    assert mna.build(compact).size < 2 * len(compact.ports)
    assert max(len(sample.net.nodes) for sample in samples) >= 500


@pytest.mark.parametrize("first, second", [(1e-12, 3e-11), (3e-11, 1e-12)])
def test_figures_take_the_worst_in_either_order(first, second):
    outcomes = [Outcome("a", report(krylov=first, moments=second, delay=first * 1e10), playback=first),
                Outcome("b", report(krylov=second, moments=first, delay=second * 1e10), playback=second)]
    found = reduction.figures(outcomes)
    assert found == {"rejected": 0, "krylov": 3e-11, "moments": 3e-11, "delay": 0.3, "playback": 3e-11}


def test_figure_that_is_not_a_number_is_infinite():
    outcomes = [Outcome("a", report(delay=math.nan), rejected="delay not timed"), Outcome("b", report())]
    found = reduction.figures(outcomes)
    assert found["delay"] == math.inf
    assert found["rejected"] == 1


def test_figures_without_models_are_left_out():
    found = reduction.figures([Outcome("a", rejected="order selection failed")])
    assert found == {"rejected": 1}


def test_missing_figure_is_printed_as_missing(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reduction, "run", lambda folder: [Outcome("a", rejected="no model")])
    assert reduction.main() == 0
    printed = capsys.readouterr().out
    assert "rejected = 1" in printed
    assert "reduction: no model gave krylov" in printed
    assert "krylov =" not in printed


def test_missing_spef_case_stops_the_sample(monkeypatch, tmp_path):
    monkeypatch.setattr(reduction, "SPEF_CASES", (tmp_path / "none.spef",))
    with pytest.raises(SpefError, match="none.spef"):
        reduction.sample_nets()


def test_playback_deck_holds_both_nets():
    net = read_spef(reduction.CASES / "bare_driver.spef").nets[0]
    model = prima.reduce(mna.build(net))
    deck = reduction.playback_deck(net, model, 1e-9, "out.txt")
    print(deck)
    assert deck.startswith("* reduction bench playback: net n1\n")
    assert "xreduced q0 q1 reduced" in deck
    assert "rfull full_source n0 2000" in deck
    assert "wrdata out.txt v(n0) v(n1) v(q0) v(q1)" in deck


@pytest.mark.ngspice
def test_playback_of_the_spef_case(tmp_path):
    net = read_spef(reduction.CASES / "inv_to_latch.spef").nets[0]
    net = reduction.linear.with_receivers(net, 2 * FF)
    model, _ = prima.reduce_checked(mna.build(net))
    error, plain = reduction.playback(net, model, tmp_path)
    print(f"playback error {error:.3g} % of swing, {plain:.3g} % at equal times")
    assert 0 <= error <= plain < 1e-3
