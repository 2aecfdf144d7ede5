"""The current-source driver against a second simulation in ngspice."""

import time

import numpy as np
import pytest

from unwound_rc import driver, kit, stage, stage_bench
from unwound_rc.characterise.measure import crossing
from unwound_rc.nets.net import Net
from unwound_rc.spice import run_deck

CORNER = "typ_1p20V_25C"
PS = 1e-12
FF = 1e-15

# the stage bench row with the largest error under this driver: sg13g2_dlhq_1 D to Q, rising, into
# 5 fF and one inv_1 A receiver
WORST_SLEW = 750 * PS
WORST_LOAD = 5 * FF
FINE_STEP = 0.1e-12
# share of the stage bound that the step rule may spend
STEP_SHARE = 0.1

SECOND_SLEW = 100 * PS
# the driver pin's 50% to 80% time must meet ngspice within this share
SPAN_SHARE = 0.05


def own_arc(bench):
    return driver.select_arc(stage_bench.own_liberty(CORNER), bench.cell, bench.pin, bench.related_pin)


# the worst point of the split, and a light load under a slow input at fast_1p32V_m40C, where a
# current step taken as a share of the family's peak once gave 0.97 of the bound
STEP_CASES = [("stage_dlhq_1", CORNER, WORST_SLEW), ("stage_inv_1", "fast_1p32V_m40C", WORST_SLEW)]


@pytest.mark.parametrize("bench_name, corner_name, slew", STEP_CASES)
def test_adaptive_step_meets_a_fine_fixed_step(bench_name, corner_name, slew):
    bench = stage_bench.BENCHES[bench_name]
    arc = driver.select_arc(stage_bench.own_liberty(corner_name), bench.cell, bench.pin, bench.related_pin)
    load = stage_bench.lumped(bench, WORST_LOAD)

    # time the stage with the step rule and with a fixed 0.1 ps step
    started = time.monotonic()
    adaptive = stage.time_current_source(arc, load.net, load.receivers, True, slew)
    middle = time.monotonic()
    fine = stage.time_current_source(arc, load.net, load.receivers, True, slew, fixed_step=FINE_STEP)
    print(f"step rule: {adaptive.iterations} steps in {middle - started:.2f} s, "
          f"fixed {FINE_STEP * 1e12:g} ps: {fine.iterations} steps in {time.monotonic() - middle:.2f} s")

    ratios = []
    for name, found, expected in (("delay", adaptive.sinks[0].delay, fine.sinks[0].delay),
                                  ("slew", adaptive.sinks[0].slew, fine.sinks[0].slew)):
        ratio = stage_bench.error_ratio(found, expected)
        print(f"{name}: step rule {found * 1e12:.3f} ps, fixed step {expected * 1e12:.3f} ps, "
              f"ratio {ratio:.4f} of max(5%, 2 ps)")
        ratios.append(ratio)
    assert max(ratios) <= STEP_SHARE


@pytest.fixture(scope="module")
def metal1_run(tmp_path_factory):
    """inv_1 into Metal1 3000 um and its latch D receiver, one copy in ngspice."""
    bench = stage_bench.BENCHES["stage_inv_1"]
    load = next(load for load in stage_bench.loads(bench) if load.name == "metal1_3000")
    point = stage_bench.Point("p0", load, SECOND_SLEW)
    built = stage_bench.Circuit(bench, stage_bench.drawn_thresholds())
    built.copy("p0", point)
    text = stage_bench.render_deck(built, "current-source check: inv_1 into Metal1 3000 um",
                                   stage_bench.local_header(CORNER))
    folder = tmp_path_factory.mktemp("current")
    print(f"running ngspice in {folder}")
    started = time.monotonic()
    data = run_deck(text, folder, "current", [stage_bench.OUTPUT], 1 + len(built.probes))[stage_bench.OUTPUT]
    print(f"ngspice took {time.monotonic() - started:.1f} s")
    wave_time, waves = stage_bench.waveforms(data, built.probes)
    return own_arc(bench), point, wave_time, waves, kit.corner(CORNER).vdd


def pin_span(arc, net, result):
    """The driver pin's time from 50% to 80% of its edge, from the driver's own integrations with its final parts."""
    output_rising = result.output_rising
    family = driver.current_family(arc, output_rising)
    levels = driver.output_levels(arc.thresholds, output_rising)
    record = [levels.lower, levels.middle, levels.upper] + [level for span in stage.RECEIVER_SPANS for level in span]
    low, high, _ = family.bracket(result.input_slew)
    share = (result.input_slew - family.slews[low]) / (family.slews[high] - family.slews[low])
    model = stage.bare_model(net)

    # blend the crossings of the two bracketing slews, as the driver does
    found = [stage.Integration(model, family.families[index], result.receivers, record, levels.middle,
                               name=net.name).run()[0] for index in (low, high)]
    middle, upper = ((1 - share) * found[0][level][0] + share * found[1][level][0]
                     for level in (levels.middle, levels.upper))

    # check that the same integrations give the driver's own pin delay
    assert middle == pytest.approx(result.cell_delay, abs=1e-15)
    return upper - middle


def spice_pin_span(point, wave_time, waves, thresholds, vdd, input_rising, output_rising):
    start, end = (stage_bench.RISE_AT, stage_bench.FALL_AT) if input_rising else (stage_bench.FALL_AT, np.inf)
    inside = (wave_time >= start) & (wave_time < end)
    pin_node = point.load.net.ports[0][1]
    wave = waves[f"p0_n{pin_node}"][inside]
    _, middle, upper = stage_bench.edge_levels(thresholds, output_rising, vdd)
    middle_time = crossing(wave_time[inside], wave, middle, output_rising)
    return crossing(wave_time[inside], wave, upper, output_rising, middle_time) - middle_time


@pytest.mark.ngspice
@pytest.mark.parametrize("input_rising", [True, False])
def test_driver_pin_from_50_to_80_percent_meets_ngspice(metal1_run, input_rising):
    arc, point, wave_time, waves, vdd = metal1_run
    net = point.load.net
    output_rising = arc.output_rising(input_rising)
    result = stage.time_current_source(arc, net, point.load.receivers, input_rising, point.slew)
    found = pin_span(arc, net, result)
    expected = spice_pin_span(point, wave_time, waves, arc.thresholds, vdd, input_rising, output_rising)
    error = found / expected - 1
    print(f"input {'rise' if input_rising else 'fall'}: pin 50% to 80% {found * 1e12:.2f} ps, "
          f"ngspice {expected * 1e12:.2f} ps, error {error:+.2%}")
    assert abs(error) <= SPAN_SHARE


def lumped_at_pin(net):
    lumped = Net(f"{net.name}_lumped")
    lumped.add_capacitor("n", net.total_capacitance())
    for pin, _ in net.ports:
        lumped.add_port(pin, "n")
    return lumped


@pytest.mark.ngspice
@pytest.mark.parametrize("input_rising", [True, False])
def test_net_lumped_at_the_pin_misses_the_stage_bound(metal1_run, input_rising):
    arc, point, wave_time, waves, vdd = metal1_run
    net = point.load.net
    output_rising = arc.output_rising(input_rising)
    measured = stage_bench.spice_timing(wave_time, waves, "p0", net, arc.thresholds, vdd, input_rising,
                                        output_rising)
    spice_delay, spice_slew = measured["r1"]

    # time the sink through the wire and with the wire lumped into one node at the pin
    edge = "rise" if input_rising else "fall"
    ratios = {}
    for name, timed in (("wire", net), ("lumped", lumped_at_pin(net))):
        sink = stage.time_current_source(arc, timed, point.load.receivers, input_rising, point.slew).sink("r1")
        ratios[name] = (stage_bench.error_ratio(sink.delay, spice_delay),
                        stage_bench.error_ratio(sink.slew, spice_slew))
        print(f"input {edge}, {name}: sink delay {sink.delay * 1e12:.1f} ps (ngspice {spice_delay * 1e12:.1f}, "
              f"ratio {ratios[name][0]:.2f}), slew {sink.slew * 1e12:.1f} ps (ngspice {spice_slew * 1e12:.1f}, "
              f"ratio {ratios[name][1]:.2f}) of max(5%, 2 ps)")
    assert max(ratios["wire"]) <= 1
    assert max(ratios["lumped"]) > 1


# light loads under slow inputs, where the driver current is a small share of the family's peak
LIGHT_CASES = [("stage_inv_1", "typ_1p20V_25C", 0.3 * FF, 1500 * PS), ("stage_inv_1", "typ_1p20V_25C", 0.2 * FF, 2200 * PS),
               ("stage_dlhq_1", "slow_1p08V_125C", 0.3 * FF, 1500 * PS)]


@pytest.mark.parametrize("bench_name, corner_name, farads, slew", LIGHT_CASES)
@pytest.mark.parametrize("input_rising", [True, False])
def test_adaptive_step_meets_a_fine_fixed_step_on_light_loads(bench_name, corner_name, farads, slew, input_rising):
    bench = stage_bench.BENCHES[bench_name]
    arc = driver.select_arc(stage_bench.own_liberty(corner_name), bench.cell, bench.pin, bench.related_pin)
    load = stage_bench.lumped(bench, farads)
    adaptive = stage.time_current_source(arc, load.net, load.receivers, input_rising, slew)
    fine = stage.time_current_source(arc, load.net, load.receivers, input_rising, slew, fixed_step=FINE_STEP)
    ratios = [stage_bench.error_ratio(adaptive.sinks[0].delay, fine.sinks[0].delay),
              stage_bench.error_ratio(adaptive.sinks[0].slew, fine.sinks[0].slew)]
    print(f"{bench_name} {corner_name} {farads / FF:g} fF at {slew / PS:g} ps: delay {adaptive.sinks[0].delay / PS:.3f} "
          f"against {fine.sinks[0].delay / PS:.3f} ps, slew {adaptive.sinks[0].slew / PS:.3f} against "
          f"{fine.sinks[0].slew / PS:.3f} ps, ratios {ratios[0]:.4f} and {ratios[1]:.4f}")
    assert max(ratios) <= STEP_SHARE
