"""Arcs to characterise and the input sequences that exercise them."""

import itertools
from dataclasses import dataclass, field

from .logic import Function, FunctionError, sensitising_states


class PlanError(Exception):
    pass


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# whether each delay table belongs to the rising output edge
TABLE_RISING = {"cell_rise": True, "cell_fall": False, "rise_transition": True, "fall_transition": False}

# edges that a timing type allows: (related pin's end level, output's end level), None for either
TIMING_EDGES = {
    "combinational": (None, None),
    "rising_edge": (1, None),
    "falling_edge": (0, None),
    "clear": (None, 0),
    "preset": (None, 1),
}


@dataclass(frozen=True)
class Event:
    pin: str
    level: int
    measured: bool = False
    # the output may switch on this setting-up edge, so the next edge waits for it
    settle: bool = False


@dataclass(frozen=True)
class Case:
    """One simulation of an arc: starting levels, then input events in order."""
    output_rising: bool
    initial: tuple
    events: tuple

    @property
    def measured(self):
        return next(event for event in self.events if event.measured)


@dataclass
class ArcPlan:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    inputs: list
    # cases for each output edge; the slowest case of an edge gives its tables
    cases: dict = field(default_factory=dict)
    when: str = None

    @property
    def key(self):
        return arc_key(self.related_pin, self.pin, self.timing_type, self.when)

    @property
    def tables(self):
        """Delay tables of the output edges that the plan measures."""
        return tuple(name for name in DELAY_TABLES if self.cases.get(TABLE_RISING[name]))


def arc_key(related_pin, pin, timing_type, when=None):
    key = f"{related_pin}-{pin}/{timing_type}"
    return f"{key} when {when}" if when else key


def _levels(state):
    return tuple(sorted(state.items()))


def _quoted(value):
    return None if value is None else str(value).strip('"')


@dataclass(frozen=True)
class Storage:
    """The ff, latch or statetable group of a cell: one stored bit and the functions that move it."""
    kind: str
    state: str
    inverse: str
    clock: Function
    data: Function
    clear: Function = None
    preset: Function = None
    # levels of the state and its inverse while clear and preset act together, None where undefined
    clear_preset: tuple = None

    def _acting(self, levels):
        return [function is not None and function.evaluate(levels) for function in (self.clear, self.preset)]

    def inactive(self, levels):
        """True when neither clear nor preset acts."""
        return not any(self._acting(levels))

    def conflict(self, levels):
        """True when clear and preset act together."""
        return all(self._acting(levels))

    def undefined(self, levels):
        """True when clear and preset act together and the group gives no levels for it."""
        return self.conflict(levels) and self.clear_preset is None

    def inverse_level(self, levels, state):
        if self.conflict(levels) and self.clear_preset is not None:
            return self.clear_preset[1]
        return 1 - state

    def forced(self, levels):
        """The state that steady levels hold on their own, or None."""
        clear, preset = self._acting(levels)
        if clear and preset:
            return None if self.clear_preset is None else self.clear_preset[0]
        if clear or preset:
            return int(preset)
        if self.kind == "latch" and self.clock.evaluate(levels):
            return int(self.data.evaluate(levels))
        return None

    def next(self, state, before, after):
        """The state after the inputs move from `before` to `after`, None where it is undefined."""
        if self.undefined(after):
            return None
        forced = self.forced(after)
        if forced is not None:
            return forced
        if self.kind == "ff" and not self.clock.evaluate(before) and self.clock.evaluate(after):
            return int(self.data.evaluate(after))
        return state


class TableColumn:
    """A latch-like statetable read as a function of its inputs: whether a row writes, or what level."""

    def __init__(self, names, rows, level):
        self.names = names
        self.rows = rows
        self.level = level

    def evaluate(self, values):
        for inputs, written in self.rows:
            if all(symbol == "-" or int(symbol == "H") == values[name]
                   for name, symbol in zip(self.names, inputs)):
                return written == "H" if self.level else written != "N"
        raise PlanError(f"no statetable row matches {_levels({name: values[name] for name in self.names})}")


def _statetable(cell, group):
    """A statetable whose rows set a level from input levels or keep it, read as a latch."""
    names = _quoted(group.args[0]).split()
    states = _quoted(group.args[1]).split()
    text = _quoted(group["table"]).replace("\\\n", " ")
    rows = []
    for row in text.split(","):
        fields = [field.split() for field in row.split(":")]
        if len(states) != 1 or len(fields) != 3 or len(fields[0]) != len(names):
            raise PlanError(f"{cell.name}: statetable row {row.strip()!r} is not supported")
        inputs, current, written = fields
        if set(inputs) - {"L", "H", "-"} or current != ["-"] or written[0] not in ("L", "H", "N"):
            raise PlanError(f"{cell.name}: statetable row {row.strip()!r} is not a latch row")
        rows.append((inputs, written[0]))
    return Storage("latch", states[0], None, TableColumn(names, rows, False), TableColumn(names, rows, True))


def storage_of(cell):
    """The cell's ff, latch or statetable group, or None for a cell without one."""
    groups = [(kind, group) for kind in ("ff", "latch", "statetable") for group in cell.raw.get_groups(kind)]
    if not groups:
        return None
    if len(groups) > 1:
        raise PlanError(f"{cell.name}: {len(groups)} ff, latch or statetable groups are not supported")
    kind, group = groups[0]
    if kind == "statetable":
        return _statetable(cell, group)
    names = [_quoted(argument) for argument in group.args]
    clock, data = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    missing = [name for name in (clock, data) if group[name] is None]
    if missing:
        raise PlanError(f"{cell.name}: {kind} group has no {', '.join(missing)}")
    optional = {name: Function(_quoted(group[name])) if group[name] is not None else None
                for name in ("clear", "preset")}
    return Storage(kind, names[0], names[1] if len(names) > 1 else None,
                   Function(_quoted(group[clock])), Function(_quoted(group[data])), **optional,
                   clear_preset=_clear_preset(cell, kind, group))


# levels that clear_preset_var1 and clear_preset_var2 may give; X leaves the outputs undefined
CLEAR_PRESET_LEVELS = {"L": 0, "H": 1, "X": None}


def _clear_preset(cell, kind, group):
    """Levels of the state and its inverse while clear and preset act together, or None."""
    values = [_quoted(group[f"clear_preset_var{number}"]) for number in (1, 2)]
    if values == [None, None]:
        return None
    if None in values:
        given = 1 if values[0] is not None else 2
        raise PlanError(f"{cell.name}: {kind} group gives clear_preset_var{given} without the other")
    for number, value in enumerate(values, 1):
        if value not in CLEAR_PRESET_LEVELS:
            raise PlanError(f"{cell.name}: clear_preset_var{number} {value} is not supported "
                            f"(only {', '.join(CLEAR_PRESET_LEVELS)})")
    levels = tuple(CLEAR_PRESET_LEVELS[value] for value in values)
    return None if None in levels else levels


def input_pins(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "input"]


def _combinational_cases(function, related, others, sense, cell_name):
    states = sensitising_states(function, related, others)
    if not states:
        raise PlanError(f"{cell_name}: no side state lets {related} switch the output")
    cases = {True: [], False: []}
    for state in states:
        for related_level in (0, 1):
            start = function.evaluate({**state, related: related_level})
            end = function.evaluate({**state, related: 1 - related_level})
            if start == end:
                continue
            initial = _levels({**state, related: related_level})
            cases[bool(end)].append(Case(bool(end), initial, (Event(related, 1 - related_level, True),)))
    if sense == "positive_unate" and any(event.level == 0 for case in cases[True] for event in case.events):
        raise PlanError(f"{cell_name}: arc {related} is marked positive_unate but falls to rise")
    return cases


def arc_condition(cell, arc):
    """A test of the side levels against the arc's when, refusing a when that no side state can meet."""
    if not arc.when:
        return lambda levels: True
    key = arc_key(arc.related_pin, arc.pin, arc.timing_type, arc.when)
    try:
        condition = Function(arc.when)
    except FunctionError as error:
        raise PlanError(f"{cell.name}: arc {key}: {error}") from None

    # the condition holds while the related pin moves, so it names side inputs alone
    others = [name for name in input_pins(cell) if name != arc.related_pin]
    strangers = [name for name in condition.names if name not in others]
    if strangers:
        raise PlanError(f"{cell.name}: arc {key} names {', '.join(strangers)}, "
                        f"which is not a side input of the arc")
    if not any(condition.evaluate(state) for state in _all_states(others)):
        raise PlanError(f"{cell.name}: arc {key}: no side state meets the condition")
    return lambda levels: condition.evaluate(levels)


def plan_arc(cell, arc):
    """Cases for one delay arc of a kit cell."""
    inputs = input_pins(cell)
    others = [name for name in inputs if name != arc.related_pin]
    pin = cell.pin(arc.pin)
    storage = storage_of(cell)
    plan = ArcPlan(cell.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, inputs)

    plan.when = arc.when
    condition = arc_condition(cell, arc)

    if arc.timing_type == "combinational" and storage is None:
        if not pin.function:
            raise PlanError(f"{cell.name}: pin {arc.pin} has no function")
        function = Function(pin.function)
        cases = _combinational_cases(function, arc.related_pin, others, arc.timing_sense, cell.name)
        plan.cases = {edge: [case for case in found if condition(dict(case.initial))] for edge, found in cases.items()}
        if arc.when and not all(plan.cases.values()):
            raise PlanError(f"{cell.name}: no state that when {arc.when} allows lets {arc.related_pin} "
                            f"switch {arc.pin} both ways")
        return plan

    if arc.timing_type not in TIMING_EDGES or storage is None:
        raise PlanError(f"{cell.name}: timing type {arc.timing_type} of {arc.pin} is not supported yet")
    plan.cases = _storage_cases(cell, storage, arc, inputs, condition)

    # the kit's arc carries the tables of the edges that the timing type allows
    kit_tables = tuple(name for name in DELAY_TABLES if name in arc.tables)
    if plan.tables != kit_tables:
        raise PlanError(f"{cell.name}: {plan.key} switches to give {', '.join(plan.tables)}, "
                        f"but the kit's arc has {', '.join(kit_tables)}")
    return plan


def _all_states(names):
    states = [{}]
    for name in names:
        states = [{**state, name: level} for state in states for level in (0, 1)]
    return states


def _output_level(cell, storage, pin_name, inputs):
    """A function that gives the output's level from the input levels and the stored state."""
    pin = cell.pin(pin_name)
    text = _quoted(pin.function) or _quoted(pin.raw["state_function"])
    function = Function(text) if text else None
    known = {storage.state, storage.inverse, *inputs} - {None}
    if function is None or not set(function.names) <= known:
        raise PlanError(f"{cell.name}: pin {pin_name} is not a function of the {storage.kind} state "
                        f"{storage.state} and the inputs")

    def level(levels, state):
        values = {**levels, storage.state: state}
        if storage.inverse:
            values[storage.inverse] = storage.inverse_level(levels, state)
        return int(function.evaluate(values))

    return level


def _storage_cases(cell, storage, arc, inputs, condition):
    """Cases of a flip-flop or latch arc, from every state in which the related edge switches the output."""
    related = arc.related_pin
    others = [name for name in inputs if name != related]
    related_end, output_end = TIMING_EDGES[arc.timing_type]
    output = _output_level(cell, storage, arc.pin, inputs)
    cases = {True: [], False: []}
    for state in _all_states(others):
        for related_level in (0, 1):
            if related_end is not None and 1 - related_level != related_end:
                continue
            before = {**state, related: related_level}
            after = {**state, related: 1 - related_level}

            # Leave out edges into or out of clear and preset acting together. The kit's tables
            # leave them out, signoff does not judge that state, and the entry is slower: Q_N of
            # sg13g2_sdfbbp_1 falls 6.3% later and 14% slower when SET_B falls against RESET_B.
            if storage.conflict(before) or storage.conflict(after):
                continue
            if not (condition(before) and condition(after)):
                continue
            forced = storage.forced(before)
            for stored in ((forced,) if forced is not None else (0, 1)):
                start, end = output(before, stored), output(after, storage.next(stored, before, after))
                if start == end or (output_end is not None and end != output_end):
                    continue
                if arc.timing_sense == "positive_unate" and end != after[related]:
                    continue
                if arc.timing_sense == "negative_unate" and end == after[related]:
                    continue
                initial, setup = _store(cell, storage, inputs, before, stored, output)
                events = (*setup, Event(related, after[related], True))
                cases[bool(end)].append(Case(bool(end), _levels(initial), events))

    # an edge-triggered or transparent arc switches both ways, a clear or preset one way
    edges = [True, False] if output_end is None else [bool(output_end)]
    missing = [edge for edge in edges if not cases[edge]]
    if missing:
        edge = "rise" if missing[0] else "fall"
        allowed = f" that when {arc.when} allows" if arc.when else ""
        raise PlanError(f"{cell.name}: no state{allowed} lets {related} {arc.timing_type} make {arc.pin} {edge}")
    return cases


def _store(cell, storage, inputs, before, stored, output):
    """Starting levels and setting-up events that leave `stored` in the cell at the levels `before`.

    An event after which the output moves, or may move from an unknown state, is marked to settle.
    """
    if storage.forced(before) == stored:
        return before, []

    # write the level through the data input with clear and preset held inactive
    writes = []
    for start in _all_states(inputs):
        if not storage.inactive(start):
            continue
        if storage.kind == "latch":
            if storage.forced(start) == stored:
                writes.append((start, [], start))
            continue
        if storage.clock.evaluate(start):
            continue
        for clock_pin in storage.clock.names:
            written = {**start, clock_pin: 1 - start[clock_pin]}
            if storage.inactive(written) and storage.next(None, start, written) == stored:
                writes.append((start, [Event(clock_pin, written[clock_pin], settle=True)], written))
    if not writes:
        raise PlanError(f"{cell.name}: no input levels write {stored} into {storage.state}")

    # take the write that leaves the fewest pins to move, then move them in an order that keeps the state
    def moves(levels):
        return [name for name in inputs if levels[name] != before[name]]

    start, write, written = min(writes, key=lambda entry: len(moves(entry[2])))
    for order in itertools.permutations(moves(written)):
        levels, state, events = dict(written), stored, list(write)
        for name in order:
            changed = {**levels, name: before[name]}
            state = storage.next(state, levels, changed)
            if state != stored:
                break
            moved = output(levels, state) != output(changed, state)
            events.append(Event(name, before[name], settle=moved))
            levels = changed
        else:
            return start, events
    raise PlanError(f"{cell.name}: no order of {', '.join(moves(written))} keeps {stored} in {storage.state}")


def capacitance_states(cell, pin_name):
    """Levels of the other inputs at which a pin's capacitance is measured."""
    others = [name for name in input_pins(cell) if name != pin_name]
    return [_levels(state) for state in _all_states(others)]
