"""Thevenin driver fit from Liberty tables."""

import functools
import math
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from unwound_rc import driver
from unwound_rc.characterise.measure import Thresholds
from unwound_rc.liberty import Table
from unwound_rc.liberty.reader import Cell, Header, Library, Pin, TimingArc

CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
PS = 1e-12
FF = 1e-15
LN4 = math.log(4)


def header(lower=20, middle=50, upper=80, derate=1.0):
    return Header(time_unit=1e-9, capacitance_unit=1e-12, voltage_unit=1.0,
                  input_threshold_pct_rise=middle, input_threshold_pct_fall=middle,
                  output_threshold_pct_rise=middle, output_threshold_pct_fall=middle,
                  slew_lower_threshold_pct_rise=lower, slew_lower_threshold_pct_fall=lower,
                  slew_upper_threshold_pct_rise=upper, slew_upper_threshold_pct_fall=upper,
                  slew_derate_from_library=derate, nom_voltage=1.2, nom_temperature=25, nom_process=1)


def synthetic_arc(delay, slew, sense="negative_unate", lib_header=None, max_capacitance=0.3):
    """An arc whose tables are delay(slew_ns, load_pf) and slew(slew_ns, load_pf), in ns, on a 3 x 4 grid."""
    slews = [0.02, 0.2, 1.0]
    loads = [0.001, 0.01, 0.1, 0.3]
    variables = ["input_net_transition", "total_output_net_capacitance"]
    tables = {}
    for rising in (True, False):
        delay_name, slew_name = driver.TABLE_NAMES[rising]
        tables[delay_name] = Table(variables, [slews, loads], [[delay(s, c) for c in loads] for s in slews])
        tables[slew_name] = Table(variables, [slews, loads], [[slew(s, c) for c in loads] for s in slews])
    timing = TimingArc("Y", "A", "combinational", sense, None, tables)
    pins = {"Y": Pin("Y", "output", "!A", None, None, None, max_capacitance, None, False),
            "A": Pin("A", "input", None, 0.002, 0.002, 0.002, None, None, False)}
    cell = Cell("cell", 1.0, pins, [timing])
    library = Library("synthetic", Path("synthetic.lib"), lib_header or header(), {}, {"cell": cell}, {}, {})
    liberty = driver.LibertyInUse(Path("synthetic.lib"), "own", library, Thresholds.from_header(library.header))
    return driver.Arc(liberty, cell, timing)


@functools.cache
def own(corner_name):
    return driver.own_liberty(corner_name)


# single-pole ramp response

@pytest.mark.parametrize("tau, duration, level", [
    (100 * PS, 300 * PS, 0.2),   # inside the ramp
    (100 * PS, 300 * PS, 0.8),   # after it
    (100 * PS, 10 * PS, 0.5),    # short ramp, after it
    (0.0, 300 * PS, 0.5),        # no resistance
    (100 * PS, 0.0, 0.5),        # step
])
def test_ramp_crossing_lies_on_the_response(tau, duration, level):
    time = driver.ramp_crossing(level, tau, duration)
    assert float(driver.ramp_response(time, tau, duration)) == approx(level, abs=1e-12)


def test_step_crossing_against_hand_value():
    # 1 - exp(-t / tau) = 0.5 at t = tau ln 2
    assert driver.ramp_crossing(0.5, 100 * PS, 0.0) == approx(100 * PS * math.log(2))


def test_ramp_response_against_numeric_integration():
    tau, duration = 80 * PS, 200 * PS
    time = np.linspace(0, 1000 * PS, 200001)
    step = time[1] - time[0]
    voltage = np.zeros_like(time)
    for index in range(1, time.size):
        source = min(time[index - 1] / duration, 1.0)
        voltage[index] = voltage[index - 1] + step * (source - voltage[index - 1]) / tau
    for check in (100 * PS, 250 * PS, 600 * PS):
        assert float(driver.ramp_response(check, tau, duration)) == approx(np.interp(check, time, voltage),
                                                                            abs=2e-4)


# the fit

def test_fit_reproduces_delay_and_slew_with_the_header_thresholds():
    # 30/70 slew levels and a 40% delay level, and a derate of 0.5
    arc = synthetic_arc(lambda s, c: 0.05 + 0.3 * s + 2.0 * c, lambda s, c: 0.02 + 0.5 * s + 4.0 * c,
                        lib_header=header(lower=30, middle=40, upper=70, derate=0.5))
    ceff = 50 * FF
    for output_rising in (True, False):
        source = driver.thevenin(arc, output_rising, 100 * PS, ceff)
        levels = driver.output_levels(arc.thresholds, output_rising)
        tau = source.resistance * ceff
        delay = source.start + driver.ramp_crossing(levels.middle, tau, source.duration)
        span = driver.span_time(levels, tau, source.duration)
        assert delay == approx(source.delay, rel=1e-9)
        assert span == approx(source.slew * 0.5, rel=1e-7)
        assert source.duration > 0


def test_rd_is_ln2_times_the_delay_slope_by_hand():
    # delay 0.05 ns + 2.0 ns/pF load: slope 2000 ohm, so Rd = 1386.3 ohm
    arc = synthetic_arc(lambda s, c: 0.05 + 0.1 * s + 2.0 * c, lambda s, c: 0.5 + 0.5 * s + 4.0 * c)
    source = driver.thevenin(arc, True, 100 * PS, 50 * FF)
    assert source.resistance == approx(math.log(2) * 2000.0, rel=1e-6)
    assert not source.limited


def test_rd_on_a_table_curved_in_load_is_the_slope_of_its_interval_by_hand():
    # delay 0.05 + 2 c + 20 c² ns at the loads 0.001, 0.01, 0.1 and 0.3 pF, interpolated linearly
    # between them: inside 0.01 to 0.1 pF the slope is 2 + 20 (0.01 + 0.1) = 4.2 ns/pF, and inside
    # 0.1 to 0.3 pF it is 2 + 20 (0.1 + 0.3) = 10 ns/pF
    arc = synthetic_arc(lambda s, c: 0.05 + 2.0 * c + 20.0 * c * c, lambda s, c: 2.0 + 0.5 * s + 4.0 * c)
    for ceff, slope in ((50 * FF, 4200.0), (200 * FF, 10000.0)):
        for output_rising in (True, False):
            source = driver.thevenin(arc, output_rising, 100 * PS, ceff)
            print(f"Ceff {ceff / FF:g} fF: Rd {source.resistance:.2f} ohm, slope by hand {slope:g} ohm")
            assert not source.limited
            assert source.resistance == approx(math.log(2) * slope, rel=1e-6)


def test_fit_without_a_ramp_names_ceff_and_the_step_time():
    # 1 kohm into 10 fF: the step alone spans ln 4 x 10 ps = 13.86 ps between 20% and 80%
    levels = driver.Levels(0.2, 0.5, 0.8)
    with pytest.raises(driver.DriverError) as caught:
        driver.fit_ramp(levels, 1e3, 10 * FF, 50 * PS, 12 * PS)
    print(caught.value)
    assert "no ramp gives 12 ps between the slew levels behind 1000 ohm into 10 fF, whose step alone takes " \
           "13.86 ps" in str(caught.value)


def limit_arc(slew_ns):
    # Rd = ln 2 * 2000 ohm = 1386 ohm; at 50 fF, ln 4 Rd Ceff is 96.1 ps
    return synthetic_arc(lambda s, c: 0.05 + 2.0 * c, lambda s, c: slew_ns + 0.0 * c)


def test_rd_just_inside_the_limit_is_kept():
    # 0.9 * 107 ps = 96.3 ps, just above 96.1 ps
    source = driver.thevenin(limit_arc(0.107), True, 100 * PS, 50 * FF)
    assert not source.limited
    assert source.resistance == approx(math.log(2) * 2000.0, rel=1e-6)


def test_rd_just_past_the_limit_is_held():
    # 0.9 * 106 ps = 95.4 ps, just below 96.1 ps
    source = driver.thevenin(limit_arc(0.106), True, 100 * PS, 50 * FF)
    assert source.limited
    assert source.resistance == approx(0.9 * 106 * PS / (LN4 * 50 * FF), rel=1e-9)
    assert source.duration > 0


def test_flat_delay_table_takes_the_floor_resistance():
    arc = synthetic_arc(lambda s, c: 0.05, lambda s, c: 0.1)
    source = driver.thevenin(arc, True, 100 * PS, 50 * FF)
    assert source.resistance == driver.RD_FLOOR


@pytest.mark.parametrize("ceff", [0.0, -1 * FF, math.nan])
def test_fit_refuses_a_ceff_that_is_not_positive(ceff):
    arc = synthetic_arc(lambda s, c: 0.05 + 2.0 * c, lambda s, c: 0.1 + 4.0 * c)
    with pytest.raises(driver.DriverError, match="Ceff"):
        driver.thevenin(arc, True, 100 * PS, ceff)


def test_negative_table_slew_is_refused():
    arc = synthetic_arc(lambda s, c: 0.05 + 2.0 * c, lambda s, c: -0.1 + 0.0 * c)
    with pytest.raises(driver.DriverError, match="not positive"):
        driver.thevenin(arc, True, 100 * PS, 50 * FF)


def test_ramp_driver_reproduces_the_table_at_the_pin():
    arc = synthetic_arc(lambda s, c: 0.05 + 2.0 * c, lambda s, c: 0.1 + 4.0 * c)
    source = driver.ramp_driver(arc, False, 100 * PS, 50 * FF)
    # 100 ps + 4 ns/pF * 50 fF = 300 ps between 20% and 80%, so a 500 ps ramp centred on 150 ps
    assert source.duration == approx(500 * PS)
    assert source.start == approx(150 * PS - 250 * PS)


# arcs

def test_output_edge_follows_the_sense():
    assert synthetic_arc(lambda s, c: 0.1, lambda s, c: 0.1, "negative_unate").output_rising(True) is False
    assert synthetic_arc(lambda s, c: 0.1, lambda s, c: 0.1, "positive_unate").output_rising(True) is True
    with pytest.raises(driver.DriverError, match="non_unate"):
        synthetic_arc(lambda s, c: 0.1, lambda s, c: 0.1, "non_unate").output_rising(True)


def test_arc_is_chosen_by_pins_type_and_sense():
    liberty = own("typ_1p20V_25C")
    arc = driver.select_arc(liberty, "sg13g2_dlhq_1", "Q", "D", "combinational", "positive_unate")
    assert arc.timing.related_pin == "D"
    gate = driver.select_arc(liberty, "sg13g2_dlhq_1", "Q", "GATE", "rising_edge")
    assert gate.timing.timing_type == "rising_edge"
    with pytest.raises(driver.DriverError, match="timing_sense is positive_unate, not negative_unate"):
        driver.select_arc(liberty, "sg13g2_dlhq_1", "Q", "D", "combinational", "negative_unate")
    with pytest.raises(driver.DriverError, match="no combinational arc"):
        driver.select_arc(liberty, "sg13g2_dlhq_1", "Q", "GATE", "combinational")
    with pytest.raises(driver.DriverError, match="no cell nokit_cell"):
        driver.select_arc(liberty, "nokit_cell", "Y", "A")


def test_missing_liberty_is_named(tmp_path):
    with pytest.raises(Exception, match="no such Liberty file"):
        driver.open_liberty(tmp_path / "missing.lib", "own")


# every table point of every delay arc at every corner

def delay_arcs(liberty):
    for cell in liberty.library.cells.values():
        for timing in cell.arcs:
            for output_rising in (True, False):
                names = driver.TABLE_NAMES[output_rising]
                if all(name in timing.tables for name in names):
                    yield driver.Arc(liberty, cell, timing), output_rising


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_fit_has_a_ramp_at_every_table_point(corner_name):
    liberty = own(corner_name)
    header = liberty.library.header
    fits = limited = 0
    for arc, output_rising in delay_arcs(liberty):
        table = arc.tables(output_rising)[0]
        slew_axis = table.variables.index("input_net_transition")
        load_axis = table.variables.index("total_output_net_capacitance")
        slews = list(table.indices[slew_axis] * header.time_unit)
        loads = list(table.indices[load_axis] * header.capacitance_unit)
        points = [(slew, load) for slew in slews for load in loads]
        points.append((1000 * slews[-1], 1000 * loads[-1]))
        for slew, load in points:
            source = driver.thevenin(arc, output_rising, slew, load)
            assert source.duration > 0, f"{arc.name} at {slew:g} s, {load:g} F"
            levels = driver.output_levels(arc.thresholds, output_rising)
            tau = source.resistance * load
            found = source.start + driver.ramp_crossing(levels.middle, tau, source.duration)
            assert found == approx(source.delay, rel=1e-6, abs=1e-16)
            fits += 1
            limited += source.limited
    print(f"{corner_name}: {fits} fits, {limited} Rd-limited")
    assert fits > 1000


def test_clock_arc_needs_its_output_edge_and_its_active_clock_edge():
    liberty = own("typ_1p20V_25C")
    clock = driver.select_arc(liberty, "sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")
    assert clock.output_rising(True, False) is False
    assert clock.output_rising(True, True) is True
    with pytest.raises(driver.DriverError, match="non_unate gives no output edge of its own; name the output edge"):
        clock.output_rising(True)
    with pytest.raises(driver.DriverError, match="a rising_edge arc is timed from a rising CLK"):
        clock.output_rising(False, True)


def test_clear_arc_moves_its_output_one_way_and_a_named_edge_must_agree():
    liberty = own("typ_1p20V_25C")
    clear = driver.select_arc(liberty, "sg13g2_dfrbp_2", "Q", "RESET_B", "clear")
    assert clear.output_rising(False) is False
    with pytest.raises(driver.DriverError, match="a clear arc makes Q fall only"):
        clear.output_rising(True)
    inverter = driver.select_arc(liberty, "sg13g2_inv_1", "Y", "A")
    assert inverter.output_rising(True, False) is False
    with pytest.raises(driver.DriverError, match="a rising A makes Y fall, not rise"):
        inverter.output_rising(True, True)


def test_missing_arc_names_the_arcs_that_the_pin_has():
    liberty = own("typ_1p20V_25C")
    with pytest.raises(driver.DriverError, match="no combinational arc to pin Q from D; its arcs to Q are "
                                                 "CLK rising_edge, RESET_B clear"):
        driver.select_arc(liberty, "sg13g2_dfrbp_2", "Q", "D")
