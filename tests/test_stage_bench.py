"""Stage benches: decks, points and measurement."""

import math

import numpy as np
import pytest
from pytest import approx

from unwound_rc import driver, stage_bench
from unwound_rc.characterise.measure import MeasureError, Thresholds
from unwound_rc.spice import SpiceError

CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
PS = 1e-12
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


@pytest.mark.parametrize("name", list(stage_bench.BENCHES))
def test_committed_deck_is_the_generators_output(name):
    bench = stage_bench.BENCHES[name]
    committed = (stage_bench.DECK_DIR / f"{name}.sp").read_text()
    assert stage_bench.deck(bench, stage_bench.drawn_thresholds()) == committed


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
@pytest.mark.parametrize("name", list(stage_bench.BENCHES))
def test_slews_and_loads_are_on_no_index(name, corner_name):
    close = stage_bench.off_index(stage_bench.BENCHES[name], stage_bench.own_liberty(corner_name))
    assert close == []


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
@pytest.mark.parametrize("name", list(stage_bench.BENCHES))
def test_some_lumped_load_has_rise_and_fall_apart_by_ten_percent(name, corner_name):
    bench = stage_bench.BENCHES[name]
    liberty = stage_bench.own_liberty(corner_name)
    arc = driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    apart = []
    for farads in stage_bench.LUMPED:
        for slew in stage_bench.SLEWS:
            rise = arc.point(True, slew, farads)[0]
            fall = arc.point(False, slew, farads)[0]
            apart.append(abs(rise - fall) / min(rise, fall))
    print(f"{name} at {corner_name}: largest rise and fall difference {max(apart):.1%}")
    assert max(apart) > 0.10


def test_tree_sinks_lie_at_unequal_distances():
    load = next(load for load in stage_bench.loads(stage_bench.BENCHES["stage_inv_1"]) if load.name == "tree3")
    assert [pin for pin, _ in load.net.sinks] == ["r1", "r2", "r3"]
    assert len({receiver.cell for receiver in load.receivers}) == 2

    # path length from the driver, from the Metal1 trunk's and Metal2 stubs' resistance per um
    metal1 = stage_bench.layers.layer_rc("Metal1", "lef").resistance
    metal2 = stage_bench.layers.layer_rc("Metal2", "lef").resistance
    stub = 50 * metal2
    graph = {}
    for first, second, ohms in load.net.resistors:
        graph.setdefault(first, []).append((second, ohms))
        graph.setdefault(second, []).append((first, ohms))
    distance = {load.net.driver[1]: 0.0}
    queue = [load.net.driver[1]]
    while queue:
        node = queue.pop()
        for other, ohms in graph[node]:
            if other not in distance:
                distance[other] = distance[node] + ohms
                queue.append(other)
    lengths = [50 + (distance[node] - stub) / metal1 for _, node in load.net.sinks]
    assert lengths == approx([150.0, 850.0, 2000.0])


def test_every_copy_has_its_own_nodes():
    built = stage_bench.circuit(stage_bench.BENCHES["stage_dlhq_1"], THRESHOLDS)
    prefixes = {probe.split("_")[0] for probe in built.probes}
    assert len(prefixes) == len(stage_bench.points(stage_bench.BENCHES["stage_dlhq_1"])) + 3
    names = [line.split()[0] for line in built.lines if line and not line.startswith("*")]
    assert len(names) == len(set(names))
    assert any(line.startswith("xb0_net ") for line in built.lines)


# measurement

def ramp_wave(time, start, duration, rising, vdd=1.2):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return vdd * (share if rising else 1 - share)


def test_edge_against_hand_values():
    time = np.linspace(0, 4e-9, 40001)
    source = ramp_wave(time, 0.1e-9, 100 * PS, True)
    # output falls over 500 ps from 250 ps: 50% at 500 ps, 80% to 20% in 300 ps
    node = ramp_wave(time, 250 * PS, 500 * PS, False)
    delay, slew = stage_bench.measure_edge(time, source, node, THRESHOLDS, 1.2, True, False, 0.0, 4e-9)
    assert delay == approx(500 * PS - 150 * PS, abs=1e-15)
    assert slew == approx(300 * PS, abs=1e-15)


def test_output_before_the_input_threshold_is_measured():
    time = np.linspace(0, 4e-9, 40001)
    source = ramp_wave(time, 0.1e-9, 1000 * PS, True)
    node = ramp_wave(time, 150 * PS, 200 * PS, True)
    delay, _ = stage_bench.measure_edge(time, source, node, THRESHOLDS, 1.2, True, True, 0.0, 4e-9)
    assert delay == approx(250 * PS - 600 * PS, abs=1e-15)


def test_edge_short_of_its_rail_fails():
    time = np.linspace(0, 4e-9, 40001)
    source = ramp_wave(time, 0.1e-9, 100 * PS, True)
    # reaches 98.5% of the rail, just outside 1%
    node = 1.2 * 0.985 * np.clip((time - 0.2e-9) / 1e-9, 0, 1)
    with pytest.raises(MeasureError, match="short of the rail"):
        stage_bench.measure_edge(time, source, node, THRESHOLDS, 1.2, True, True, 0.0, 4e-9)
    node = 1.2 * 0.995 * np.clip((time - 0.2e-9) / 1e-9, 0, 1)
    stage_bench.measure_edge(time, source, node, THRESHOLDS, 1.2, True, True, 0.0, 4e-9)


def test_edge_that_never_crosses_fails():
    time = np.linspace(0, 4e-9, 401)
    source = ramp_wave(time, 0.1e-9, 100 * PS, True)
    with pytest.raises(MeasureError):
        stage_bench.measure_edge(time, source, np.zeros_like(time), THRESHOLDS, 1.2, True, True, 0.0, 4e-9)


def test_ratio_just_past_each_limit():
    # 5% of 100 ps is 5 ps; the floor of 2 ps holds below 40 ps
    assert stage_bench.error_ratio(105.1 * PS, 100 * PS) > 1
    assert stage_bench.error_ratio(104.9 * PS, 100 * PS) < 1
    assert stage_bench.error_ratio(22.1 * PS, 20 * PS) > 1
    assert stage_bench.error_ratio(21.9 * PS, 20 * PS) < 1
    assert stage_bench.error_ratio(94.9 * PS, 100 * PS) > 1


@pytest.mark.parametrize("values, expected", [([0.2, 0.9], 0.9), ([0.9, 0.2], 0.9), ([0.5, math.nan], math.inf)])
def test_worst_in_either_order(values, expected):
    assert stage_bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(stage_bench.BenchError, match="no value"):
        stage_bench.worst([])


def test_wrong_column_count_is_refused():
    with pytest.raises(stage_bench.BenchError, match="columns"):
        stage_bench.waveforms(np.zeros((10, 3)), ["a", "b", "c"])


def test_post_without_a_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        stage_bench.post("stage_inv_1", tmp_path, "typ_1p20V_25C")


def test_post_with_a_garbled_run_fails(tmp_path):
    (tmp_path / stage_bench.OUTPUT).write_text("0 1 2\n1 x 3\n")
    with pytest.raises(SpiceError, match="unparsed"):
        stage_bench.post("stage_inv_1", tmp_path, "typ_1p20V_25C")


def test_post_refuses_an_unknown_corner_and_bench(tmp_path):
    with pytest.raises(Exception, match="unknown corner"):
        stage_bench.post("stage_inv_1", tmp_path, "nokit_corner")
    with pytest.raises(stage_bench.BenchError, match="no stage bench"):
        stage_bench.post("stage_nokit", tmp_path, "typ_1p20V_25C")


def test_post_refuses_a_vdd_that_is_not_the_corners(tmp_path):
    with pytest.raises(stage_bench.BenchError, match="vdd"):
        stage_bench.post("stage_inv_1", tmp_path, "typ_1p20V_25C", "1.08")


@pytest.mark.parametrize("share, flagged", [(0.019, True), (0.021, False)])
def test_slew_near_an_index_is_flagged_within_two_percent(monkeypatch, share, flagged):
    bench = stage_bench.BENCHES["stage_inv_1"]
    liberty = stage_bench.own_liberty("typ_1p20V_25C")
    arc = driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    table = arc.timing.tables["cell_rise"]
    entry = table.indices[table.variables.index("input_net_transition")][4]
    monkeypatch.setattr(stage_bench, "SLEWS", (entry * (1 + share) * 1e-9,))
    monkeypatch.setattr(stage_bench, "LUMPED", ())
    close = stage_bench.off_index(bench, liberty)
    print(f"index {entry:g} ns, slew {entry * (1 + share):g} ns: {close}")
    assert bool(close) is flagged
