"""Cell characterisation in ngspice."""

from .. import kit
from ..liberty import read_library
from . import ccs_grid, sides
from .currents import CurrentBench
from .measure import Thresholds
from .model import ArcModel, CellModel, PinModel
from .plan import PlanError, capacitance_states, input_pins, plan_arc
from .simulate import RECEIVER_SLEWS, CellBench, CharacteriseError

DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_dlhq_1",
                 "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_slgcp_1",
                 "sg13g2_sdfbbp_1"]
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

__all__ = ["DEFAULT_CELLS", "CharacteriseError", "PlanError", "characterise_cell", "characterise_currents",
           "load_kit"]


def load_kit(corner_name):
    return read_library(kit.kit_liberty(corner_name))


def _start_grid(arc, header):
    """The kit table's index points, bound by variable name, in seconds and farads."""
    # a clear or preset arc carries the tables of one output edge
    table = arc.tables.get("cell_rise", arc.tables.get("cell_fall"))
    if table is None:
        raise CharacteriseError(f"kit arc {arc.related_pin}-{arc.pin} has no cell_rise or cell_fall table")
    if sorted(table.variables) != sorted([SLEW_VARIABLE, LOAD_VARIABLE]):
        raise CharacteriseError(f"kit arc {arc.related_pin}-{arc.pin} has variables {table.variables}")
    index = dict(zip(table.variables, table.indices))
    slews = [value * header.time_unit for value in index[SLEW_VARIABLE]]
    loads = [value * header.capacitance_unit for value in index[LOAD_VARIABLE]]
    return slews, loads


def reach(axis, other):
    """An axis with the ends of another added where they lie beyond it."""
    axis = list(axis)
    if other[0] < axis[0]:
        axis.insert(0, other[0])
    if other[-1] > axis[-1]:
        axis.append(other[-1])
    return axis


def _current_grid(cell_name, arc, corner_name):
    """The CCS grid of an arc, or None; a conditional arc leaves its vectors to its unconditional twin."""
    if arc.when:
        return None
    return ccs_grid.grid(cell_name, arc.pin, arc.related_pin, arc.timing_type, corner_name)


def _vectors(kit_library, bench, plan, grid, log):
    """The CCS family of one arc on its grid."""
    header = kit_library.header
    if header.current_unit is None:
        raise CharacteriseError(f"{kit_library.path}: no current_unit for the CCS vectors")
    log(f"{bench.cell} {plan.key}: CCS {len(grid[0])} x {len(grid[1])}")
    return CurrentBench(bench, plan).family(*grid, header)


def characterise_currents(kit_library, cell_name, corner_name, pool, netlist=None, log=print):
    """The CCS vectors of every arc of a cell that has a CCS grid, as arc models without tables."""
    header = kit_library.header
    cell = kit_library.cell(cell_name)
    chosen = [(arc, _current_grid(cell_name, arc, corner_name)) for arc in cell.arcs
              if arc.timing_type in DELAY_TYPES]
    chosen = [(arc, plan_arc(cell, arc), grid) for arc, grid in chosen if grid is not None]
    if not chosen:
        raise CharacteriseError(f"{cell_name} has no arc with a CCS grid at {corner_name}")
    bench = CellBench(corner_name, cell_name, input_pins(cell), Thresholds.from_header(header), pool, netlist)
    models = []
    for arc, plan, grid in chosen:
        model = ArcModel(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, list(grid[0]),
                         list(grid[1]), {}, when=arc.when)
        model.currents = _vectors(kit_library, bench, plan, grid, log)
        models.append(model)
    return models


def characterise_cell(kit_library, cell_name, corner_name, pool, netlist=None, log=print):
    """Measure the delay arcs and pin capacitances of one kit cell."""
    header = kit_library.header
    thresholds = Thresholds.from_header(header)
    cell = kit_library.cell(cell_name)
    inputs = input_pins(cell)
    bench = CellBench(corner_name, cell_name, inputs, thresholds, pool, netlist)

    # plan every delay arc before the first run, so that a refused arc costs no simulation
    plans, missing = [], []
    for arc in cell.arcs:
        if arc.timing_type not in DELAY_TYPES:
            missing.append(f"{arc.related_pin}-{arc.pin}/{arc.timing_type}")
            continue
        plans.append((arc, plan_arc(cell, arc)))

    # starting grids
    entries = []
    for arc, plan in plans:
        slews, loads = _start_grid(arc, header)

        # an arc with CCS vectors has tables out to the vectors' end points, so that each vector
        # can be held to them; an end inside the kit's axis adds nothing, because a point a
        # fraction of a picosecond from another turns the lookup's end slope into noise
        grid = _current_grid(cell_name, arc, corner_name)
        if grid is not None:
            slews = reach(slews, grid[0])
            loads = reach(loads, grid[1])
        entries.append((arc, plan, slews, loads, grid))

    # refined grids, one for each group of arcs that share their runs
    results = {}
    for group in sides.grid_groups([(plan, slews, loads) for _, plan, slews, loads, _ in entries]):
        _, _, slews, loads, _ = entries[group[0]]
        group_plans = [entries[index][1] for index in group]
        log(f"{cell_name} {', '.join(plan.key for plan in group_plans)}: start {len(slews)} x {len(loads)}")
        for index, result in zip(group, sides.refine_group(bench, group_plans, slews, loads, log)):
            results[index] = result

    arcs = []
    for index, (arc, plan, slews, loads, grid) in enumerate(entries):
        refined, record = results[index]
        model = ArcModel(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                         refined.slews, refined.loads, refined.values,
                         simulated_points=len(refined.simulated),
                         worst_ratio=refined.worst_ratio, worst_at=refined.worst_at,
                         capped=refined.capped, when=arc.when, sides=record)

        # CCS vectors of the arcs that a stage bench or ring times, on their own grid
        if grid is not None:
            model.currents = _vectors(kit_library, bench, plan, grid, log)
        arcs.append(model)

    # pins with charge-over-swing capacitance
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    pins = []
    for name, pin in cell.pins.items():
        model = PinModel(name, pin.direction, function=pin.function, clock=bool(pin.clock),
                         state_function=pin.state_function, internal_node=pin.internal_node,
                         clock_gate=pin.clock_gate)
        if pin.direction == "input":
            rise, fall = bench.capacitance(name, capacitance_states(cell, name), outputs[0])
            model.rise_capacitance, model.fall_capacitance = rise, fall
            model.capacitance = max(rise, fall)
            receivers = bench.receivers(name, capacitance_states(cell, name), outputs[0])
            model.receivers = {rising: (RECEIVER_SLEWS, parts) for rising, (_, parts) in receivers.items()}
            slews = [max(arc.slews) for arc in arcs if arc.related_pin == name]
            model.max_transition = max(slews) if slews else None
        else:
            loads = [max(arc.loads) for arc in arcs if arc.pin == name]
            model.max_capacitance = max(loads) if loads else None
        pins.append(model)

    state_groups = [str(group) for kind in ("latch", "ff", "statetable") for group in cell.raw.get_groups(kind)]
    return CellModel(cell_name, corner_name, kit.cell_area(cell_name), pins, arcs, state_groups,
                     missing, runs=bench.run_count, clock_gating=cell.clock_gating)
