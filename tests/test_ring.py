"""Latch rings: prediction, views and the period measurement."""

import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest
from pytest import approx

from unwound_rc import cli, layers, ring, ring_bench, stage_bench
from unwound_rc.spice import SpiceError

CORNER = "typ_1p20V_25C"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def ring3():
    return ring.predict(3, "Metal1", 3000.0, CORNER, stage_bench.own_liberty(CORNER))


def test_stages_and_nets_close_the_loop():
    stages = ring.ring_stages(3)
    assert [stage.name for stage in stages] == ["x1", "x2", "x3", "xinv"]
    nets = ring.ring_nets(stages, layers.layer_rc("Metal1", "lef"), 3000.0)
    assert [(net.driver[0], net.sinks[0][0]) for net in nets] == [
        ("x1:Q", "x2:D"), ("x2:Q", "x3:D"), ("x3:Q", "xinv:A"), ("xinv:Y", "x1:D")]
    assert all(len(net.resistors) == 60 for net in nets)


@pytest.mark.parametrize("count", [0, -1, 2.5, True])
def test_ring_needs_a_whole_number_of_latches(count):
    with pytest.raises(ring.RingError, match="whole number"):
        ring.ring_stages(count)


def test_period_summed_by_hand_from_the_stage_table(ring3):
    table = ring.stage_table(ring3)
    print(table)
    rows = [line.split() for line in table.splitlines()[1:]]
    assert len(rows) == 8

    # cell and wire delay columns, each printed to 0.01 ps
    summed = sum(float(row[6]) + float(row[7]) for row in rows) * PS
    assert summed == approx(ring3.period, abs=8 * 0.01 * PS)

    # every stage passes a rising and a falling input once
    edges = [(row[0], row[3]) for row in rows]
    assert sorted(edges) == sorted((name, edge) for name in ("x1", "x2", "x3", "xinv") for edge in ("rise", "fall"))


def test_slews_are_carried_round_the_loop(ring3):
    timings = ring3.timings

    # the last stage's falling input feeds the first stage's rising input, so the list wraps
    for before, after in zip(timings, timings[1:] + timings[:1]):
        assert after.input_slew == approx(before.output_slew, abs=ring.SLEW_SETTLED)
        assert after.input_rising is before.result.output_rising


def test_every_stage_is_timed_by_the_current_source(ring3):
    kinds = [(timing.stage.name, timing.input_rising, timing.result.driver_kind) for timing in ring3.timings]
    print("\n".join(f"{name} input {'rise' if rising else 'fall'}: {kind}" for name, rising, kind in kinds))
    assert [kind for _, _, kind in kinds] == ["current"] * 8
    assert ring3.drivers == {"current": 8}
    assert not [note for note in ring3.notes if "Thevenin" in note]


def test_ring_command_names_the_thevenin_stand_in(tmp_path, capsys):
    # the kit's Liberty has no CCS tables, so every stage falls back and says so
    assert cli.main(["ring", "--stages", "3", "--layer", "Metal1", "--length", "3000", "--corner", CORNER,
                     "--liberty", "kit", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert "driver: thevenin on 8 of 8 stage edges" in lines
    notes = [line for line in lines if line.startswith("note: ")]
    assert len(notes) == 4
    assert all("so the Thevenin driver times it" in note for note in notes)


def test_slews_that_do_not_settle_stop_the_run(monkeypatch):
    monkeypatch.setattr(ring, "MOST_TURNS", 1)
    with pytest.raises(ring.RingError, match="still moved .* after 1 turns"):
        ring.predict(3, "Metal1", 3000.0, CORNER, stage_bench.own_liberty(CORNER))


def test_turn_limit_stops_with_the_slew_change_of_its_last_turn(monkeypatch):
    # the current source settles this ring within two turns, so the bar is set below its second turn's change
    monkeypatch.setattr(ring, "MOST_TURNS", 2)
    monkeypatch.setattr(ring, "SLEW_SETTLED", 1e-18)
    logged = []
    with pytest.raises(ring.RingError) as caught:
        ring.predict(3, "Metal1", 3000.0, CORNER, stage_bench.own_liberty(CORNER), log=logged.append)
    print("\n".join(logged + [str(caught.value)]))
    assert [line.split(":")[0] for line in logged] == ["turn 1", "turn 2"]
    last = float(re.search(r"moved by ([0-9.e+-]+) ps", logged[-1]).group(1))
    stated = float(re.search(r"still moved by ([0-9.e+-]+) ps after 2 turns", str(caught.value)).group(1))
    assert stated == approx(last, rel=1e-3)
    assert stated > ring.SLEW_SETTLED / PS


def test_capacitance_far_out_still_gives_a_period(monkeypatch):
    # the Metal1 capacitance of the layer_cap_x1000 fault: the period must still be printed
    original = layers.layer_rc

    def heavy(name, source, *arguments):
        found = original(name, source, *arguments)
        return replace(found, capacitance=1000 * found.capacitance) if name == "Metal1" else found
    monkeypatch.setattr(layers, "layer_rc", heavy)
    found = ring.predict(3, "Metal1", 3000.0, CORNER, stage_bench.own_liberty(CORNER))
    print(f"period with Metal1 capacitance times 1000: {found.period / NS:.1f} ns, "
          f"{found.limited} Rd-limited Thevenin stages")
    assert np.isfinite(found.period) and found.period > 100 * NS


# views read by OpenSTA

def test_sta_reads_the_ring_views_and_the_sdf_delays(ring3, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH, so the ring views cannot be checked"
    paths = ring.write_views(ring3, tmp_path)
    liberty = ring3.liberty.path
    script = tmp_path / "ring.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {paths['verilog']}",
        f"link_design {ring3.name}",
        f"read_spef {paths['spef']}",
        f"read_sdf {paths['sdf']}",
        "report_annotated_delay",
        "report_parasitic_annotation",
        "report_edges -from x1/D -to x1/Q -digits 6",
        "report_edges -from xinv/Y -to x1/D -digits 6",
        "report_edges -from xinv/A -to xinv/Y -digits 6",
        "exit", ""]))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True)
    lines = (run.stdout + run.stderr).splitlines()
    for line in lines:
        print(f"  | {line}")
    assert run.returncode == 0
    assert not [line for line in lines if "warning" in line.lower() or "error" in line.lower()]
    text = "\n".join(lines)
    assert "Found 0 unannotated drivers." in text
    assert "Found 0 partially unannotated drivers." in text

    # the latch, the wire into x1 and the inverter, as OpenSTA holds them after read_sdf
    found = {}
    heading = None
    for line in lines:
        edge = re.match(r"\s+([v^]) -> ([v^]) ([0-9.]+):", line)
        if edge:
            found[(heading, edge.group(1), edge.group(2))] = float(edge.group(3)) * NS
        elif line.strip():
            heading = line.split()[0]

    def timing(name, input_rising):
        return next(entry for entry in ring3.timings
                    if entry.stage.name == name and entry.input_rising is input_rising)
    expected = {
        ("D", "^", "^"): timing("x1", True).result.cell_delay,
        ("D", "v", "v"): timing("x1", False).result.cell_delay,
        ("xinv/Y", "^", "^"): timing("xinv", False).result.sinks[0].wire_delay,
        ("xinv/Y", "v", "v"): timing("xinv", True).result.sinks[0].wire_delay,
        ("A", "^", "v"): timing("xinv", True).result.cell_delay,
        ("A", "v", "^"): timing("xinv", False).result.cell_delay,
    }
    for key, value in expected.items():
        print(f"{key}: OpenSTA {found[key] / NS:.6f} ns, stage table {value / NS:.6f} ns")
        assert found[key] == approx(value, abs=1e-6 * NS)
    assert abs(expected[("A", "^", "v")] - expected[("A", "v", "^")]) > 10 * PS


# the period of a simulated ring

def test_period_of_a_clean_wave():
    time = np.linspace(0, 35 * NS, 350001)
    voltage = 0.6 + 0.6 * np.sin(2 * np.pi * time / (10 * NS))
    assert ring_bench.measured_period(time, voltage, 1.2) == approx(10 * NS, rel=1e-6)


def test_cycles_apart_by_more_than_one_percent_fail():
    edges = [1.0, 11.0, 21.0, 31.2]
    time = np.linspace(0, 40 * NS, 400001)
    voltage = np.zeros_like(time)
    for start in edges:
        voltage[(time >= start * NS) & (time < (start + 5) * NS)] = 1.2
    with pytest.raises(ring_bench.RingBenchError, match="more than 1% apart"):
        ring_bench.measured_period(time, voltage, 1.2)
    edges[-1] = 31.09
    voltage[:] = 0
    for start in edges:
        voltage[(time >= start * NS) & (time < (start + 5) * NS)] = 1.2
    assert ring_bench.measured_period(time, voltage, 1.2) == approx(10.045 * NS, rel=1e-3)


def test_too_few_cycles_fail():
    time = np.linspace(0, 15 * NS, 15001)
    voltage = 0.6 + 0.6 * np.sin(2 * np.pi * time / (10 * NS))
    with pytest.raises(ring_bench.RingBenchError, match="too few"):
        ring_bench.measured_period(time, voltage, 1.2)


def test_period_error_sign():
    assert ring_bench.period_error(11 * NS, 10 * NS) == approx(10.0)
    assert ring_bench.period_error(9 * NS, 10 * NS) == approx(-10.0)


def test_post_without_a_run_fails_after_printing_the_prediction(tmp_path, capsys):
    with pytest.raises(SpiceError, match="wrote no"):
        ring_bench.post("ring3_metal1", tmp_path, CORNER, log=lambda line: None)
    assert "predicted_ns = " in capsys.readouterr().out


def test_unknown_ring_bench_is_refused(tmp_path):
    with pytest.raises(ring_bench.RingBenchError, match="no ring bench"):
        ring_bench.post("ring4_nokit", tmp_path, CORNER)


@pytest.mark.parametrize("name", list(ring_bench.CASES))
def test_committed_ring_deck_is_the_generators_output(name):
    committed = (ring_bench.DECK_DIR / f"{name}.sp").read_text()
    assert ring_bench.deck(ring_bench.CASES[name]) == committed
