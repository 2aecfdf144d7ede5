"""Ceff and the wire model against a second simulation in ngspice."""

import pytest
from pytest import approx

from unwound_rc import kit, stage, stage_bench
from unwound_rc.characterise.measure import charge
from unwound_rc.spice import run_deck

CORNER = "typ_1p20V_25C"
PS = 1e-12


@pytest.fixture(scope="module")
def metal1_run(tmp_path_factory):
    """inv_1 into Metal1 3000 um and a latch D pin, with the current into the net."""
    bench = stage_bench.BENCHES["stage_inv_1"]
    load = next(load for load in stage_bench.loads(bench) if load.name == "metal1_3000")
    point = stage_bench.Point("p0", load, 100 * PS)
    liberty = stage_bench.own_liberty(CORNER)
    built = stage_bench.Circuit(bench, liberty.thresholds)
    built.copy("p0", point, current_probe=True)
    text = stage_bench.render_deck(built, "Ceff check: inv_1 into Metal1 3000 um",
                                   stage_bench.local_header(CORNER))
    folder = tmp_path_factory.mktemp("ceff")
    print(f"running ngspice in {folder}")
    data = run_deck(text, folder, "ceff", [stage_bench.OUTPUT], 1 + len(built.probes))[stage_bench.OUTPUT]
    time, waves = stage_bench.waveforms(data, built.probes)
    arc = stage_bench.driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    return arc, point, time, waves, kit.corner(CORNER).vdd


@pytest.mark.parametrize("input_rising", [True, False])
def test_ceff_against_the_charge_that_ngspice_delivers(metal1_run, input_rising):
    arc, point, time, waves, vdd = metal1_run
    net = point.load.net
    output_rising = arc.output_rising(input_rising)
    start = stage_bench.RISE_AT if input_rising else stage_bench.FALL_AT
    measured = stage_bench.spice_timing(time, waves, "p0", net, arc.thresholds, vdd, input_rising, output_rising)

    # charge into the net from the edge's start to the driver pin's middle crossing
    input_level = (arc.thresholds.input_rise if input_rising else arc.thresholds.input_fall) * vdd
    input_time = stage_bench.crossing(time[time >= start], waves["p0_in"][time >= start], input_level,
                                      input_rising)
    pin_time = input_time + measured["Y"][0]
    delivered = abs(charge(time, waves["i:vp0_probe"], start, pin_time))
    middle = arc.thresholds.output_rise if output_rising else 1 - arc.thresholds.output_fall
    spice_ceff = delivered / (middle * vdd)

    result = stage.time_stage(arc, net, point.load.receivers, input_rising, point.slew, driver_kind="thevenin")
    print(f"input {'rise' if input_rising else 'fall'}: Ceff {result.ceff * 1e15:.1f} fF, "
          f"ngspice {spice_ceff * 1e15:.1f} fF, Ctot {result.total_capacitance * 1e15:.1f} fF")
    assert result.ceff == approx(spice_ceff, rel=0.05)


@pytest.mark.parametrize("input_rising", [True, False])
def test_ceff_forced_to_ctot_misses_the_stage_bound(metal1_run, input_rising):
    arc, point, time, waves, vdd = metal1_run
    net = point.load.net
    output_rising = arc.output_rising(input_rising)
    measured = stage_bench.spice_timing(time, waves, "p0", net, arc.thresholds, vdd, input_rising, output_rising)
    spice_delay = measured["r1"][0]

    total = stage.time_stage(arc, net, point.load.receivers, input_rising, point.slew, driver_kind="thevenin").total_capacitance
    forced = stage.time_stage(arc, net, point.load.receivers, input_rising, point.slew, ceff=total, driver_kind="thevenin")
    ratio = stage_bench.error_ratio(forced.sinks[0].delay, spice_delay)
    edge = "rise" if input_rising else "fall"
    print(f"input {edge}: sink delay with Ceff = Ctot {forced.sinks[0].delay * 1e12:.1f} ps, "
          f"ngspice {spice_delay * 1e12:.1f} ps, ratio {ratio:.2f} of max(5%, 2 ps)")
    assert ratio > 1
