"""Threshold crossings, delay, slew and charge."""

from dataclasses import asdict

import pytest

from unwound_rc.characterise.measure import MeasureError, Thresholds, charge, crossing, delay_and_slew
from unwound_rc.liberty.reader import Header

NS = 1e-9
VDD = 1.2

HALF = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
UNEQUAL = Thresholds(0.4, 0.6, 0.4, 0.6, 0.1, 0.3, 0.9, 0.7, 1.0)
SWAPPED = Thresholds(0.6, 0.4, 0.6, 0.4, 0.3, 0.1, 0.7, 0.9, 1.0)

# every threshold percentage differs, so a swap or a wrong scale shows
HEADER = Header(
    time_unit=1e-9, capacitance_unit=1e-12, voltage_unit=1.0,
    input_threshold_pct_rise=45, input_threshold_pct_fall=55,
    output_threshold_pct_rise=40, output_threshold_pct_fall=65,
    slew_lower_threshold_pct_rise=15, slew_lower_threshold_pct_fall=25,
    slew_upper_threshold_pct_rise=85, slew_upper_threshold_pct_fall=70,
    slew_derate_from_library=0.5, nom_voltage=VDD, nom_temperature=25, nom_process=1)

# input edge over 1.0 to 1.1 ns, output edge over 1.2 to 1.5 ns
TIME = [0.0, 1.0 * NS, 1.1 * NS, 1.2 * NS, 1.5 * NS, 3.0 * NS]
RISE_IN = [0.0, 0.0, VDD, VDD, VDD, VDD]
FALL_IN = [VDD, VDD, 0.0, 0.0, 0.0, 0.0]
FALL_OUT = [VDD, VDD, VDD, VDD, 0.0, 0.0]
RISE_OUT = [0.0, 0.0, 0.0, 0.0, VDD, VDD]


def approx_ns(value):
    return pytest.approx(value * NS, rel=0, abs=1e-6 * NS)


def near(value):
    # approx alone allows 1e-12 absolute, which hides any picosecond or femtocoulomb error
    return pytest.approx(value, rel=1e-9, abs=0)


# thresholds from the library header

def test_thresholds_from_header():
    assert asdict(Thresholds.from_header(HEADER)) == {
        "input_rise": 0.45, "input_fall": 0.55, "output_rise": 0.40, "output_fall": 0.65,
        "slew_lower_rise": 0.15, "slew_lower_fall": 0.25,
        "slew_upper_rise": 0.85, "slew_upper_fall": 0.70,
        "slew_derate": 0.5,
    }


@pytest.mark.parametrize("output_rising, expected", [
    # input 55% at 1.045 ns; output 40% at 1.32 ns; 15% to 85% is 0.7 * 0.3 ns, over 0.5
    (True, (0.275, 0.42)),
    # input 45% at 1.045 ns; output 65% at 1.305 ns; 70% to 25% is 0.45 * 0.3 ns, over 0.5
    (False, (0.26, 0.27)),
])
def test_header_thresholds_measure_each_edge(output_rising, expected):
    thresholds = Thresholds.from_header(HEADER)
    input_voltage, output_voltage = (FALL_IN, RISE_OUT) if output_rising else (RISE_IN, FALL_OUT)
    delay, slew = delay_and_slew(TIME, input_voltage, output_voltage, VDD, not output_rising, output_rising,
                                 thresholds)
    assert (delay, slew) == (approx_ns(expected[0]), approx_ns(expected[1]))


# crossings

def test_crossing_of_rising_edge():
    # 0 V at 1 ns to 1.2 V at 2 ns crosses 0.6 V at 1.5 ns
    assert crossing([0, NS, 2 * NS], [0, 0, VDD], 0.6, True) == approx_ns(1.5)


def test_crossing_of_falling_edge():
    # 1.2 V at 1 ns to 0 V at 2 ns is down to 0.3 V three quarters in, at 1.75 ns
    assert crossing([0, NS, 2 * NS], [VDD, VDD, 0], 0.3, False) == approx_ns(1.75)


def test_crossing_after_a_time():
    time = [t * NS for t in range(7)]
    voltage = [0, 0, VDD, VDD, 0, 0, VDD]

    # rising edges cross 0.6 V at 1.5 and 5.5 ns, the falling one at 3.5 ns
    assert crossing(time, voltage, 0.6, True) == approx_ns(1.5)
    assert crossing(time, voltage, 0.6, True, after=2.5 * NS) == approx_ns(5.5)
    assert crossing(time, voltage, 0.6, False, after=0.5 * NS) == approx_ns(3.5)
    with pytest.raises(MeasureError):
        crossing(time, voltage, 0.6, False, after=4.5 * NS)


def test_crossing_before_after_in_the_same_interval_is_not_taken():
    # the only crossing is at 1.5 ns, before 1.7 ns
    with pytest.raises(MeasureError):
        crossing([0, NS, 2 * NS], [0, 0, VDD], 0.6, True, after=1.7 * NS)


def test_crossing_of_the_other_sense_is_refused():
    with pytest.raises(MeasureError, match="falling"):
        crossing([0, NS, 2 * NS], [0, 0, VDD], 0.6, False)
    with pytest.raises(MeasureError, match="rising"):
        crossing([0, NS, 2 * NS], [VDD, VDD, 0], 0.6, True)


@pytest.mark.parametrize("time, voltage", [
    ([0, NS, 2 * NS], [0, VDD]),
    ([NS], [VDD]),
    ([], []),
])
def test_crossing_of_garbled_waveform_is_refused(time, voltage):
    with pytest.raises(MeasureError):
        crossing(time, voltage, 0.6, True)


# delay and slew

def test_delay_and_slew_of_falling_output():
    delay, slew = delay_and_slew(TIME, RISE_IN, FALL_OUT, VDD, True, False, HALF)

    # 1.35 - 1.05 ns; 80% at 1.2 + 0.2 * 0.3 = 1.26 ns, 20% at 1.2 + 0.8 * 0.3 = 1.44 ns
    assert delay == approx_ns(0.30)
    assert slew == approx_ns(0.18)


def test_derate_scales_slew():
    half_derate = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.5)
    delay, slew = delay_and_slew(TIME, RISE_IN, FALL_OUT, VDD, True, False, half_derate)

    # 0.18 ns / 0.5
    assert delay == approx_ns(0.30)
    assert slew == approx_ns(0.36)


@pytest.mark.parametrize("thresholds, expected", [
    # input 40% at 1.04 ns; output 60% at 1.2 + 0.4 * 0.3 = 1.32 ns; 70% to 30% is 0.4 * 0.3 ns
    (UNEQUAL, (0.28, 0.12)),
    # input 60% at 1.06 ns; output 40% at 1.38 ns; 90% to 10% is 0.8 * 0.3 ns
    (SWAPPED, (0.32, 0.24)),
])
def test_falling_output_uses_fall_thresholds(thresholds, expected):
    delay, slew = delay_and_slew(TIME, RISE_IN, FALL_OUT, VDD, True, False, thresholds)
    assert (delay, slew) == (approx_ns(expected[0]), approx_ns(expected[1]))


@pytest.mark.parametrize("thresholds, expected", [
    # input 60% at 1.04 ns; output 40% at 1.32 ns; 10% to 90% is 0.8 * 0.3 ns
    (UNEQUAL, (0.28, 0.24)),
    # input 40% at 1.06 ns; output 60% at 1.38 ns; 30% to 70% is 0.4 * 0.3 ns
    (SWAPPED, (0.32, 0.12)),
])
def test_rising_output_uses_rise_thresholds(thresholds, expected):
    delay, slew = delay_and_slew(TIME, FALL_IN, RISE_OUT, VDD, False, True, thresholds)
    assert (delay, slew) == (approx_ns(expected[0]), approx_ns(expected[1]))


@pytest.mark.parametrize("output_rising, last, settled", [
    # the rails are 5% and 95% of 1.2 V: 0.06 V and 1.14 V
    (False, 0.0599, True), (False, 0.0601, False),
    (True, 1.1401, True), (True, 1.1399, False),
])
def test_output_short_of_the_rail_is_refused(output_rising, last, settled):
    start, end = (0.0, last) if output_rising else (VDD, last)
    output = [start, start, start, start, end, end]
    input_voltage = FALL_IN if output_rising else RISE_IN
    if settled:
        delay_and_slew(TIME, input_voltage, output, VDD, not output_rising, output_rising, HALF)
    else:
        with pytest.raises(MeasureError, match="short of the rail"):
            delay_and_slew(TIME, input_voltage, output, VDD, not output_rising, output_rising, HALF)


def test_output_that_never_switches_is_refused():
    with pytest.raises(MeasureError):
        delay_and_slew(TIME, RISE_IN, [VDD] * len(TIME), VDD, True, False, HALF)


# ramp duration

def test_ramp_duration_of_table_slew():
    # a 20 ps slew between 20% and 80% is a full ramp of 20 / 0.6 ps
    assert HALF.ramp_duration(20e-12, True) == near(20e-12 / 0.6)

    # 10% to 90% rising spans 0.8, 30% to 70% falling spans 0.4
    assert UNEQUAL.ramp_duration(20e-12, True) == near(25e-12)
    assert UNEQUAL.ramp_duration(20e-12, False) == near(50e-12)


def test_ramp_of_table_slew_measures_back_to_it():
    derated = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.5)
    ramp = derated.ramp_duration(20e-12, True)

    # measure the ramp as an output
    time = [0.0, NS, NS + ramp, 2 * NS]
    _, slew = delay_and_slew(time, [0, 0, VDD, VDD], [0, 0, VDD, VDD], VDD, True, True, derated)
    assert slew == near(20e-12)


# charge

def test_charge_of_constant_current():
    # 1 uA for 2 ns
    assert charge([0, NS, 2 * NS], [1e-6] * 3) == near(2e-15)


def test_charge_inside_window():
    time = [0, NS, 2 * NS, 3 * NS]
    current = [1e-6, 1e-6, 3e-6, 3e-6]

    # (1 + 3) / 2 uA for 1 ns, then 3 uA for 1 ns
    assert charge(time, current, start=NS, stop=3 * NS) == near(5e-15)


def test_charge_window_between_samples():
    # 1 uA from 0.5 ns to 2 ns
    assert charge([0, NS, 2 * NS], [1e-6] * 3, start=0.5 * NS) == near(1.5e-15)


@pytest.mark.parametrize("start, stop", [(5 * NS, None), (NS, NS), (2 * NS, NS)])
def test_charge_of_empty_window_is_refused(start, stop):
    with pytest.raises(MeasureError, match="window"):
        charge([0, NS, 2 * NS], [1e-6] * 3, start=start, stop=stop)


def test_charge_of_garbled_waveform_is_refused():
    with pytest.raises(MeasureError):
        charge([0, NS, 2 * NS], [1e-6] * 2)
    with pytest.raises(MeasureError):
        charge([NS], [1e-6])
