"""Stage delay: an arc into a reduced net."""

import math

import numpy as np
import pytest
from pytest import approx

from unwound_rc import driver, layers, mna, modal, prima, stage
from unwound_rc.nets import Net, wire

from test_driver import own, synthetic_arc

PS = 1e-12
FF = 1e-15
LATCH_D = ("sg13g2_dlhq_1", "D")


def lumped(farads, pin="Y", sinks=("r1",)):
    net = Net("lumped")
    net.add_capacitor("n", farads)
    net.add_port(pin, "n")
    for sink in sinks:
        net.add_port(sink, "n")
    return net


def inverter():
    return driver.select_arc(own("typ_1p20V_25C"), "sg13g2_inv_1", "Y", "A")


def metal1(length=3000, pin="Y"):
    return wire.wire(layers.layer_rc("Metal1", "lef"), length, name="metal1", driver=pin, sink="r1")


def receivers(*sinks):
    return [stage.Receiver(sink, *LATCH_D) for sink in sinks]


# lumped loads

@pytest.mark.parametrize("input_rising", [True, False])
def test_lumped_load_gives_the_table_at_ctot(input_rising):
    arc = inverter()
    result = stage.time_stage(arc, lumped(40 * FF), receivers("r1"), input_rising, 150 * PS, driver_kind="thevenin")
    pin = own("typ_1p20V_25C").library.cell("sg13g2_dlhq_1").pin("D")
    expected_total = 40 * FF + (pin.fall_capacitance if input_rising else pin.rise_capacitance) * 1e-12
    assert result.total_capacitance == approx(expected_total, rel=1e-12)
    assert result.ceff == approx(expected_total, rel=1e-3)

    # an inverter's rising input gives cell_fall and fall_transition
    delay, slew = arc.point(not input_rising, 150 * PS, result.ceff)
    assert result.output_rising is (not input_rising)
    assert result.cell_delay == approx(delay, rel=1e-6)
    assert result.pin_slew == approx(slew, rel=1e-6)
    assert result.sinks[0].delay == approx(result.cell_delay, rel=1e-9)
    assert result.sinks[0].wire_delay == approx(0.0, abs=1e-18)


def test_rise_and_fall_tables_are_not_swapped():
    arc = inverter()
    rising_input = stage.time_stage(arc, lumped(40 * FF), receivers("r1"), True, 150 * PS, driver_kind="thevenin")
    falling_input = stage.time_stage(arc, lumped(40 * FF), receivers("r1"), False, 150 * PS, driver_kind="thevenin")
    fall_table = arc.timing.tables["cell_fall"].lookup(input_net_transition=0.15,
                                                       total_output_net_capacitance=rising_input.ceff * 1e12)
    rise_table = arc.timing.tables["cell_rise"].lookup(input_net_transition=0.15,
                                                       total_output_net_capacitance=falling_input.ceff * 1e12)
    assert rising_input.cell_delay == approx(fall_table * 1e-9, rel=1e-6)
    assert falling_input.cell_delay == approx(rise_table * 1e-9, rel=1e-6)
    assert abs(fall_table - rise_table) > 0.1 * fall_table


# charge and Ceff

def test_charge_into_a_capacitor_behind_a_resistor_by_hand():
    # one capacitor of 100 fF behind 1 kohm and a 50 ps ramp: q = C v at the capacitor
    net = lumped(100 * FF, sinks=())
    system = mna.build(net)
    source = modal.Source(resistance=1e3, duration=50 * PS)
    modes = modal.folded_modes("one", system.G, system.C, system.B, system.D, source)
    for time in (20 * PS, 50 * PS, 300 * PS):
        voltage = float(modes.ports(np.array([time]))[0, 0])
        assert stage.charge_into_port(modes, time) == approx(100 * FF * voltage, rel=1e-9)


def test_charge_through_a_direct_term_by_hand():
    # the driver pin has no capacitance, so 500 ohm of D lies between it and 100 fF at the sink
    net = Net("section")
    net.add_resistor("Y", "n", 500.0)
    net.add_capacitor("n", 100 * FF)
    net.add_port("Y", "Y")
    net.add_port("r1", "n")
    system = mna.build(net)
    assert system.D[0, 0] == approx(500.0)
    modes = modal.folded_modes("section", system.G, system.C, system.B, system.D,
                               modal.Source(resistance=1e3, duration=50 * PS))
    for time in (20 * PS, 50 * PS, 300 * PS):
        voltage = float(modes.ports(np.array([time]))[1, 0])
        assert stage.charge_into_port(modes, time) == approx(100 * FF * voltage, rel=1e-9)


def test_charge_into_a_wire_matches_the_stored_charge():
    net = metal1(1000)
    system = mna.build(net)
    source = modal.Source(resistance=2e3, duration=80 * PS)
    modes = modal.folded_modes("wire", system.G, system.C, system.B, system.D, source)

    # the stored charge is the sum of C v over the nodes, found from the mode states
    time = 150 * PS
    states = modes.states(np.array([time]))[:, 0]
    folded = system.G + np.outer(system.B[:, 0], system.B[:, 0]) / 2e3
    _, shapes = np.linalg.eigh(np.diag(np.diag(system.C) ** -0.5) @ folded @ np.diag(np.diag(system.C) ** -0.5))
    voltages = np.diag(np.diag(system.C) ** -0.5) @ shapes @ states
    stored = float(np.diag(system.C) @ voltages)
    assert stage.charge_into_port(modes, time) == approx(stored, rel=1e-6)


def test_ceff_on_metal1_is_well_below_ctot():
    result = stage.time_stage(inverter(), metal1(), receivers("r1"), False, 100 * PS, driver_kind="thevenin")
    assert 0.5 < result.ceff / result.total_capacitance < 0.8
    assert result.sinks[0].wire_delay > 100 * PS


def test_ceff_that_does_not_settle_stops_with_the_net_name(monkeypatch):
    monkeypatch.setattr(stage, "MOST_ITERATIONS", 2)
    with pytest.raises(stage.StageError, match="net metal1.*did not settle"):
        stage.time_stage(inverter(), metal1(), receivers("r1"), False, 100 * PS, driver_kind="thevenin")


def test_forced_ceff_is_used_as_given():
    net = metal1()
    result = stage.time_stage(inverter(), net, receivers("r1"), False, 100 * PS, ceff=150 * FF, driver_kind="thevenin")
    assert result.ceff == 150 * FF
    assert result.iterations == 0


# sinks

def comb_net():
    net = Net("comb")
    metal = layers.layer_rc("Metal1", "lef")
    previous = "c:0"
    net.add_port("Y", previous)
    caps = {}
    for index, length in enumerate((100.0, 700.0, 1200.0), 1):
        nodes = [previous] + [f"c:{index}_{step}" for step in range(1, 11)]
        wire.lay_segments(net, caps, nodes, metal, length)
        previous = nodes[-1]
        net.add_port(f"r{index}", previous)
    wire.place_capacitors(net, caps)
    return net


def test_every_sink_gets_its_own_delay():
    result = stage.time_stage(inverter(), comb_net(), receivers("r1", "r2", "r3"), True, 100 * PS, driver_kind="thevenin")
    names = [sink.pin for sink in result.sinks]
    delays = [sink.delay for sink in result.sinks]
    assert names == ["r1", "r2", "r3"]
    assert delays[0] < delays[1] < delays[2]
    assert result.sink("r3").wire_delay > 5 * result.sink("r1").wire_delay


def test_a_receiver_loads_its_own_sink():
    light = stage.time_stage(inverter(), comb_net(), receivers("r1", "r2", "r3"), True, 100 * PS, driver_kind="thevenin")
    heavy = [stage.Receiver("r1", *LATCH_D), stage.Receiver("r2", *LATCH_D),
             stage.Receiver("r3", "sg13g2_inv_1", "A")]
    changed = stage.time_stage(inverter(), comb_net(), heavy, True, 100 * PS, driver_kind="thevenin")
    assert changed.sink("r3").receiver.cell == "sg13g2_inv_1"
    assert changed.sink("r3").delay > light.sink("r3").delay


def test_missing_and_unknown_receivers_are_refused():
    with pytest.raises(stage.StageError, match="no receiver for sink r3"):
        stage.time_stage(inverter(), comb_net(), receivers("r1", "r2"), True, 100 * PS, driver_kind="thevenin")
    with pytest.raises(stage.StageError, match="unknown sink r9"):
        stage.time_stage(inverter(), comb_net(), receivers("r1", "r2", "r3", "r9"), True, 100 * PS, driver_kind="thevenin")
    with pytest.raises(stage.StageError, match="nokit_cell"):
        stage.time_stage(inverter(), lumped(10 * FF), [stage.Receiver("r1", "nokit_cell", "A")], True,
                         100 * PS, driver_kind="thevenin")


@pytest.mark.parametrize("slew", [0.0, -1 * PS, math.nan])
def test_input_slew_must_be_positive(slew):
    with pytest.raises(stage.StageError, match="input slew"):
        stage.time_stage(inverter(), lumped(10 * FF), receivers("r1"), True, slew, driver_kind="thevenin")


def test_unknown_driver_is_refused():
    with pytest.raises(stage.StageError, match="driver"):
        stage.time_stage(inverter(), lumped(10 * FF), receivers("r1"), True, 100 * PS, driver_kind="nokit")


# limits

def test_load_past_max_capacitance_is_timed_and_flagged():
    arc = synthetic_arc(lambda s, c: 0.05 + 2.0 * c, lambda s, c: 0.1 + 4.0 * c, max_capacitance=0.05)
    below = stage.time_stage(arc, lumped(40 * FF, sinks=()), [], True, 100 * PS, driver_kind="thevenin")
    above = stage.time_stage(arc, lumped(60 * FF, sinks=()), [], True, 100 * PS, driver_kind="thevenin")
    assert not below.beyond_max
    assert above.beyond_max
    assert above.cell_delay == approx((0.05 + 2.0 * 0.06) * 1e-9, rel=1e-6)


def test_ramp_driver_on_a_lumped_load_gives_the_table():
    arc = inverter()
    result = stage.time_stage(arc, lumped(40 * FF), receivers("r1"), True, 150 * PS, driver_kind="ramp")
    delay, slew = arc.point(False, 150 * PS, result.total_capacitance)
    assert result.cell_delay == approx(delay, rel=2e-3)
    assert result.pin_slew == approx(slew, rel=2e-3)


def test_reduction_failure_names_the_net(monkeypatch):
    def refuse(system, s0=None):
        raise prima.ReductionError(f"net {system.name}: refused")
    monkeypatch.setattr(prima, "reduce_checked", refuse)
    with pytest.raises(prima.ReductionError, match="net metal1"):
        stage.time_stage(inverter(), metal1(), receivers("r1"), True, 100 * PS, driver_kind="thevenin")


def test_ceff_is_left_within_its_tolerance():
    arc = inverter()
    net = metal1()
    result = stage.time_stage(arc, net, receivers("r1"), False, 100 * PS, driver_kind="thevenin")
    model, _ = stage.reduced_load(net, arc.liberty, receivers("r1"), result.output_rising)
    modes = modal.folded_modes(model.name, model.Gr, model.Cr, model.Br, model.D,
                               modal.Source(result.source.resistance, result.source.duration))
    middle = float(modal.crossings(modes, [0.5])[0, 0])
    updated = stage.charge_into_port(modes, middle) / 0.5
    assert result.iterations > 1
    assert abs(updated - result.ceff) < stage.CEFF_SETTLED * result.ceff
