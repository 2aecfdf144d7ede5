"""Liberty file reader."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, WithUnit

from .table import LibertyError, Table

TABLE_NAMES = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint",
)
CURRENT_NAMES = ("output_current_rise", "output_current_fall")
RECEIVER_NAMES = tuple(f"receiver_capacitance{part}_{edge}" for part in (1, 2, 3) for edge in ("rise", "fall"))
CURRENT_VARIABLES = ["input_net_transition", "total_output_net_capacitance", "time"]
CLOCK_GATE_ROLES = ("clock", "enable", "test", "out")

HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_LEXEME = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\\n]|\\\r?\n|\\.)*"|["{};]', re.S)
_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
_HEADING = re.compile(r"\s*(\w+)\s*\((.*)\)\s*$", re.S)
_ARGUMENT = re.compile(r'"[^"]*"|[^,]+')
_QUANTITY = re.compile(r"\s*([-+0-9.eE]+?)\s*([A-Za-z]*)\s*$")
_CONTINUATION = re.compile(r"\\\r?\n")


@dataclass
class Header:
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    current_unit: float | None = None


@dataclass
class Template:
    name: str
    variables: list
    indices: list


@dataclass
class Pin:
    name: str
    direction: str | None
    function: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_capacitance: float | None
    max_transition: float | None
    clock: bool
    raw: object = field(default=None, repr=False)
    # receiver_capacitance1_rise and so on, one table of input slew each
    receivers: dict = field(default_factory=dict)
    state_function: str | None = None
    internal_node: str | None = None
    # clock, enable, test or out on a pin of an integrated clock gate
    clock_gate: str | None = None


@dataclass
class CurrentVector:
    """One CCS vector in the library's units: output current after a ramp into one load."""
    slew: float
    load: float
    reference_time: float
    times: np.ndarray
    values: np.ndarray


@dataclass
class CurrentFamily:
    """The vectors of one output edge, on a full grid of slews by loads."""
    slews: np.ndarray
    loads: np.ndarray
    vectors: list

    def vector(self, slew_index, load_index):
        return self.vectors[slew_index * len(self.loads) + load_index]


@dataclass
class TimingArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict
    raw: object = field(default=None, repr=False)
    # output_current_rise and output_current_fall
    currents: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict
    arcs: list
    raw: object = field(default=None, repr=False)
    path: Path | None = field(default=None, repr=False)
    line: int | None = field(default=None, repr=False)
    clock_gating: str | None = None

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self._place()}cell {self.name} has no pin {name}")
        return self.pins[name]

    def arcs_of(self, pin):
        self.pin(pin)
        return [arc for arc in self.arcs if arc.pin == pin]

    def arc(self, pin, related_pin, timing_type="combinational", when=None):
        found = [
            arc for arc in self.arcs
            if arc.pin == pin and arc.related_pin == related_pin
            and arc.timing_type == timing_type
            and (when is None or _same_condition(arc.when, when))
        ]
        described = f"{timing_type} arc to pin {pin} from {related_pin}"
        if when is not None:
            described += f" when {when}"
        if not found:
            held = [f"{arc.related_pin} {arc.timing_type}" + (f" when {arc.when}" if arc.when else "")
                    for arc in self.arcs if arc.pin == pin]
            raise LibertyError(f"{self._place()}cell {self.name} has no {described}; "
                               + (f"its arcs to {pin} are {', '.join(held)}" if held else f"it has no arc to {pin}"))

        # prefer the unconditional arc when several share the pins and type
        if len(found) > 1:
            plain = [arc for arc in found if arc.when is None]
            if len(plain) != 1:
                conditions = ", ".join(str(arc.when) for arc in found)
                raise LibertyError(
                    f"{self._place()}cell {self.name} has {len(found)} arcs matching "
                    f"{described} ({conditions}); choose one by its condition")
            return plain[0]
        return found[0]

    def _place(self):
        return _place(self.path, self.line) + ": " if self.path else ""


@dataclass
class Library:
    name: str
    path: Path
    header: Header
    templates: dict
    cells: dict
    attributes: dict
    operating_conditions: dict
    raw: object = field(default=None, repr=False)

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name} in library {self.name}")
        return self.cells[name]


def read_library(path):
    path = Path(path)

    # read the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error}") from None

    # parse
    outline = _outline(text)
    try:
        raw = parse_liberty(text)
    except Exception as error:
        # The parser also fails with bare IndexError and AssertionError on bad
        # input, so every exception it raises is taken as a syntax error.
        raise _syntax_error(path, text, outline, error) from None
    if raw.group_name != "library":
        raise LibertyError(f"{path}: top group is {raw.group_name}, not library")

    # build the library
    templates = {}
    for group in raw.groups:
        if group.group_name.endswith("_template") and group.args:
            template = _template(group)
            templates[template.name] = template
    cells = {}
    for group in raw.get_groups("cell"):
        cell = _cell(group, templates, path, outline.lines)
        cells[cell.name] = cell
    return Library(
        name=_text(raw.args[0]) if raw.args else "",
        path=path,
        header=_header(outline, path),
        templates=templates,
        cells=cells,
        attributes=outline.attributes,
        operating_conditions=outline.operating_conditions,
        raw=raw,
    )


# header

def _header(outline, path):
    attributes = outline.attributes

    def need(name):
        if name not in attributes:
            raise LibertyError(f"{path}: library header has no {name}")
        return attributes[name]

    def place(name):
        return _place(path, outline.lines.get(("attribute", name)))

    # convert the thresholds and nominal values
    numbers = {}
    for name in HEADER_NUMBERS:
        try:
            numbers[name] = float(need(name))
        except ValueError:
            raise LibertyError(f"{place(name)}: {name} is not a number: {attributes[name]!r}") from None

    # convert the units
    capacitance = need("capacitive_load_unit").replace(",", "")
    current = attributes.get("current_unit")
    return Header(
        time_unit=_unit(need("time_unit"), "s", "time_unit", place("time_unit")),
        capacitance_unit=_unit(capacitance, "f", "capacitive_load_unit",
                               place("capacitive_load_unit")),
        voltage_unit=_unit(need("voltage_unit"), "v", "voltage_unit", place("voltage_unit")),
        current_unit=None if current is None else _unit(current, "a", "current_unit", place("current_unit")),
        **numbers,
    )


def _unit(text, base, name, place):
    match = _QUANTITY.match(text)
    if match and match.group(2).lower().endswith(base):
        prefix = match.group(2)[:-len(base)]
        try:
            return float(match.group(1)) * PREFIXES[prefix]
        except (KeyError, ValueError):
            pass
    raise LibertyError(f"{place}: {name} {text!r} is not a unit of {base}")


# cells, pins and arcs

def _template(group):
    variables = []
    indices = []
    while f"variable_{len(variables) + 1}" in group:
        variables.append(_text(_first(group, f"variable_{len(variables) + 1}")))
    while f"index_{len(indices) + 1}" in group:
        indices.append(np.array(_flat(_first(group, f"index_{len(indices) + 1}"))))
    return Template(_text(group.args[0]), variables, indices)


def _cell(group, templates, path, lines):
    name = _text(group.args[0])
    pins = {}
    arcs = []
    for pin_group in group.get_groups("pin"):
        for argument in pin_group.args:
            pin_name = _text(argument)
            where = f"{_place(path, lines.get(('pin', name, pin_name)))}: cell {name} pin {pin_name}"
            pin = _pin(pin_group, pin_name, where)
            for receiver in pin_group.get_groups("receiver_capacitance"):
                pin.receivers.update(_receivers(receiver, templates, where))
            pins[pin.name] = pin
            for timing in pin_group.get_groups("timing"):
                arcs.extend(_arcs(timing, pin.name, templates, where))
    return Cell(
        name=name,
        area=_optional_number(group, "area", f"{_place(path, lines.get(('cell', name)))}: cell {name}"),
        pins=pins,
        arcs=arcs,
        raw=group,
        path=path,
        line=lines.get(("cell", name)),
        clock_gating=_optional_text(group, "clock_gating_integrated_cell"),
    )


def _pin(group, name, where):
    return Pin(
        name=name,
        direction=_optional_text(group, "direction"),
        function=_optional_text(group, "function"),
        capacitance=_optional_number(group, "capacitance", where),
        rise_capacitance=_optional_number(group, "rise_capacitance", where),
        fall_capacitance=_optional_number(group, "fall_capacitance", where),
        max_capacitance=_optional_number(group, "max_capacitance", where),
        max_transition=_optional_number(group, "max_transition", where),
        clock=(_optional_text(group, "clock") or "false").lower() == "true",
        raw=group,
        state_function=_optional_text(group, "state_function"),
        internal_node=_optional_text(group, "internal_node"),
        clock_gate=_clock_gate_role(group, where),
    )


def _clock_gate_role(group, where):
    roles = []
    for role in CLOCK_GATE_ROLES:
        text = _optional_text(group, f"clock_gate_{role}_pin")
        if text is None:
            continue
        if text.lower() not in ("true", "false"):
            raise LibertyError(f"{where}: clock_gate_{role}_pin is {text!r}, not true or false")
        if text.lower() == "true":
            roles.append(role)
    if len(roles) > 1:
        raise LibertyError(f"{where}: pin is the clock gate's {' and '.join(roles)} pin at once")
    return roles[0] if roles else None


def _arcs(timing, pin, templates, where):
    related = _optional_text(timing, "related_pin")
    if not related:
        raise LibertyError(f"{where}: timing group without related_pin")
    timing_type = _optional_text(timing, "timing_type") or "combinational"

    # read the tables once for all related pins
    tables = {}
    currents = {}
    for group in timing.groups:
        label = f"{where} {timing_type} arc from {related} {group.group_name}"
        if group.group_name in TABLE_NAMES:
            tables[group.group_name] = _table(group, templates, label)
        elif group.group_name in CURRENT_NAMES:
            if group.group_name in currents:
                raise LibertyError(f"{label}: given twice")
            currents[group.group_name] = _current_family(group, templates, label)

    return [
        TimingArc(
            pin=pin,
            related_pin=related_pin,
            timing_type=timing_type,
            timing_sense=_optional_text(timing, "timing_sense"),
            when=_optional_text(timing, "when"),
            tables=dict(tables),
            raw=timing,
            currents=dict(currents),
        )
        for related_pin in related.split()
    ]


def _receivers(group, templates, where):
    """The receiver tables of a pin: one table of input slew each, with no value below zero."""
    found = {}
    for table_group in group.groups:
        label = f"{where} {table_group.group_name}"
        if table_group.group_name not in RECEIVER_NAMES:
            raise LibertyError(f"{label}: not a receiver table")
        if table_group.group_name in found:
            raise LibertyError(f"{label}: given twice")
        table = _table(table_group, templates, label)
        if table.variables != ["input_net_transition"]:
            raise LibertyError(f"{label}: indexed by {', '.join(table.variables)}, not input_net_transition alone")
        if np.any(table.values < 0):
            raise LibertyError(f"{label}: a capacitance below zero")
        found[table_group.group_name] = table
    return found


def _current_family(group, templates, label):
    """The CCS vectors of one output edge, refused unless they form a full grid of at least 2 x 2."""
    vectors = []
    # current flows out of the cell on a rising edge and into it on a falling one
    sign = 1.0 if group.group_name.endswith("rise") else -1.0
    for number, vector_group in enumerate(group.get_groups("vector"), 1):
        vector = _current_vector(vector_group, templates, f"{label} vector {number}")
        charge = float(np.sum((vector.values[1:] + vector.values[:-1]) * np.diff(vector.times)))
        if not sign * charge > 0:
            raise LibertyError(f"{label} vector {number}: its current carries charge the wrong way for the edge")
        vectors.append(vector)
    if not vectors:
        raise LibertyError(f"{label}: no vector")
    slews = np.unique([vector.slew for vector in vectors])
    loads = np.unique([vector.load for vector in vectors])
    if len(slews) < 2 or len(loads) < 2:
        raise LibertyError(f"{label}: a grid of {len(slews)} slews by {len(loads)} loads is one point wide")
    by_point = {}
    for vector in vectors:
        point = (vector.slew, vector.load)
        if point in by_point:
            raise LibertyError(f"{label}: two vectors at slew {vector.slew:g} and load {vector.load:g}")
        by_point[point] = vector
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in by_point]
    if missing:
        raise LibertyError(f"{label}: no vector at slew {missing[0][0]:g} and load {missing[0][1]:g}, "
                           f"so the {len(slews)} x {len(loads)} grid is not full")
    for slew in slews:
        times = {by_point[(slew, load)].reference_time for load in loads}
        if len(times) != 1:
            raise LibertyError(f"{label}: vectors at slew {slew:g} have {len(times)} reference times")
    ordered = [by_point[(slew, load)] for slew in slews for load in loads]
    return CurrentFamily(slews, loads, ordered)


def _current_vector(group, templates, label):
    template_name = _text(group.args[0]) if group.args else ""
    template = templates.get(template_name)
    if template is None:
        raise LibertyError(f"{label}: no template {template_name!r}")
    if template.variables != CURRENT_VARIABLES:
        raise LibertyError(f"{label}: template {template_name} has variables {', '.join(template.variables)}, "
                           f"not {', '.join(CURRENT_VARIABLES)}")
    for key in ("reference_time", "index_1", "index_2", "index_3", "values"):
        if key not in group:
            raise LibertyError(f"{label}: no {key}")
    try:
        reference = float(_text(_first(group, "reference_time")))
    except ValueError:
        raise LibertyError(f"{label}: reference_time is not a number") from None
    slews = _flat(_first(group, "index_1"))
    loads = _flat(_first(group, "index_2"))
    if len(slews) != 1 or len(loads) != 1:
        raise LibertyError(f"{label}: index_1 and index_2 must hold one value each, not {len(slews)} and {len(loads)}")
    try:
        times = np.array(_flat(_first(group, "index_3")))
        values = np.array(_flat(_first(group, "values")))
    except LibertyError as error:
        raise LibertyError(f"{label}: {error}") from None
    if len(times) < 2:
        raise LibertyError(f"{label}: index_3 holds {len(times)} time")
    if len(values) != len(times):
        raise LibertyError(f"{label}: {len(values)} values for {len(times)} times in index_3")
    numbers = np.concatenate(([reference, slews[0], loads[0]], times, values))
    if not np.all(np.isfinite(numbers)):
        raise LibertyError(f"{label}: a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise LibertyError(f"{label}: index_3 times do not increase")
    if not (slews[0] > 0 and loads[0] > 0):
        raise LibertyError(f"{label}: slew {slews[0]:g} or load {loads[0]:g} is not positive")
    return CurrentVector(slews[0], loads[0], reference, times, values)


def _table(group, templates, label):
    template_name = _text(group.args[0]) if group.args else "scalar"
    if template_name == "scalar":
        template = Template("scalar", [], [])
    elif template_name in templates:
        template = templates[template_name]
    else:
        raise LibertyError(f"{label}: no template {template_name}")

    try:
        # take each index from the table, else from its template
        indices = []
        for number, variable in enumerate(template.variables, 1):
            if f"index_{number}" in group:
                indices.append(_flat(_first(group, f"index_{number}")))
            elif number <= len(template.indices):
                indices.append(template.indices[number - 1])
            else:
                raise LibertyError(f"no index_{number} for {variable}")

        # split the values into rows along the last variable
        if "values" not in group:
            raise LibertyError("no values")
        rows = _rows(_first(group, "values"))
        shape = [len(index) for index in indices]
        row_count = 1
        for size in shape[:-1]:
            row_count *= size
        if len(rows) != row_count or any(len(row) != (shape[-1] if shape else 1) for row in rows):
            sizes = "x".join(str(len(row)) for row in rows)
            raise LibertyError(f"values rows of {sizes} do not fit indices of {shape}")
        values = [value for row in rows for value in row]
        return Table(template.variables, indices, np.reshape(values, shape), template=template_name)
    except LibertyError as error:
        raise LibertyError(f"{label}: {error}") from None


# attribute values

def _first(group, key):
    return group.get_attributes(key)[0]


def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, list):
        return ",".join(_text(item) for item in value)
    return str(value)


def _optional_text(group, key):
    values = group.get_attributes(key)
    return _text(values[0]) if values else None


def _optional_number(group, key, where):
    text = _optional_text(group, key)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {key} is not a number: {text!r}") from None


def _rows(value):
    items = value if isinstance(value, list) else [value]
    rows = []
    for item in items:
        text = _CONTINUATION.sub("", _text(item))
        try:
            rows.append([float(word) for word in text.split(",")])
        except ValueError:
            raise LibertyError(f"not a list of numbers: {text!r}") from None
    return rows


def _flat(value):
    return [number for row in _rows(value) for number in row]


def _same_condition(first, second):
    return first is not None and "".join(first.split()) == "".join(second.split())


def _place(path, line):
    return f"{path}:{line}" if line else f"{path}"


# outline of the text

@dataclass
class _Outline:
    attributes: dict = field(default_factory=dict)
    operating_conditions: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)


def _outline(text):
    """Library attributes as written, group lines and brace faults, by a light scan."""
    outline = _Outline()
    newlines = [match.start() for match in re.finditer("\n", text)]

    def line_of(offset):
        return bisect.bisect_left(newlines, offset) + 1

    stack = []
    start = 0
    for match in _LEXEME.finditer(text):
        token = match.group()
        if len(token) > 1:
            continue
        if token == '"':
            outline.faults.append((line_of(match.start()), "unterminated string"))
            continue
        statement = text[start:match.start()]
        start = match.end()

        # open a group, noting where cells and pins begin
        if token == "{":
            heading = _HEADING.match(_COMMENT.sub(" ", statement)) if len(stack) < 3 else None
            name, arguments = (heading.group(1), _arguments(heading.group(2))) if heading else ("", [])
            line = line_of(match.start())
            stack.append((name, arguments, line))
            if len(stack) == 2 and name == "cell" and arguments:
                outline.lines[("cell", arguments[0])] = line
            elif len(stack) == 3 and name == "pin" and stack[1][0] == "cell" and stack[1][1]:
                for argument in arguments:
                    outline.lines[("pin", stack[1][1][0], argument)] = line
            elif len(stack) == 2 and name == "operating_conditions" and arguments:
                outline.operating_conditions[arguments[0]] = {}
            continue

        # keep library and operating condition attributes
        if len(stack) in (1, 2) and statement.strip():
            attribute = _statement(statement)
            if attribute and len(stack) == 1:
                outline.attributes[attribute[0]] = attribute[1]
                outline.lines[("attribute", attribute[0])] = line_of(match.start())
            elif attribute and stack[1][0] == "operating_conditions" and stack[1][1]:
                outline.operating_conditions[stack[1][1][0]][attribute[0]] = attribute[1]

        # close a group
        if token == "}":
            if not stack:
                outline.faults.append((line_of(match.start()), "'}' closes no group"))
                continue
            stack.pop()
            if not stack and _COMMENT.sub("", text[match.end():]).strip():
                outline.faults.append((
                    line_of(match.start()),
                    "the top group closes here, yet text follows"))

    if stack:
        name, _, line = stack[-1]
        outline.faults.append((
            line_of(len(text.rstrip()) - 1),
            f"file ends inside the {name or 'group'} opened on line {line}"))
    return outline


def _statement(text):
    text = _CONTINUATION.sub(" ", _COMMENT.sub(" ", text)).strip()
    colon = text.find(":")
    parenthesis = text.find("(")
    if colon > 0 and (parenthesis < 0 or colon < parenthesis):
        return text[:colon].strip(), _unquote(text[colon + 1:].strip())
    heading = _HEADING.match(text)
    if heading:
        return heading.group(1), ",".join(_arguments(heading.group(2)))
    return None


def _arguments(text):
    return [_unquote(part.strip()) for part in _ARGUMENT.findall(text) if part.strip()]


def _unquote(text):
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


# syntax errors

def _syntax_error(path, text, outline, error):
    faults = list(outline.faults)
    if getattr(error, "line_num", None) is not None:
        faults.append(_parser_fault(text, error))

    # report the earliest fault, the scan's on a tie
    if not faults:
        return LibertyError(f"{path}: syntax error: {error}")
    line, reason = min(faults, key=lambda fault: fault[0])
    return LibertyError(f"{path}:{line}: syntax error: {reason}")


def _parser_fault(text, error):
    # The parser counts lines from zero and may have read a character past
    # the token it rejects, so search back for that token.
    starts = [0] + [match.end() for match in re.finditer("\n", text)]
    end = min(starts[min(error.line_num, len(starts) - 1)] + error.char_num, len(text))
    inner = error.e
    if isinstance(inner, UnexpectedToken) and inner.actual:
        token = inner.actual if isinstance(inner.actual, str) else "".join(inner.actual)
        found = text.rfind(token, 0, end)
        if found >= 0:
            end = found + len(token)

            # blame a bare name, not the token after it, when ':' or '(' is missing
            if inner.expected == "'(' | ':'":
                end = found

    # step back over blanks to the last character read
    while end > 0 and text[end - 1].isspace():
        end -= 1
    return text.count("\n", 0, max(end - 1, 0)) + 1, _reason(inner)


def _reason(error):
    if isinstance(error, UnexpectedEndOfFile) or (
            isinstance(error, UnexpectedToken) and error.actual is None):
        return "unexpected end of file"
    if isinstance(error, UnexpectedToken):
        expected = error.expected if isinstance(error.expected, str) else repr("".join(error.expected))
        actual = error.actual if isinstance(error.actual, str) else "".join(error.actual)
        return f"expected {expected}, found {actual}"
    if isinstance(error, IndexError):
        return "statement outside any group"
    return str(error) or type(error).__name__
