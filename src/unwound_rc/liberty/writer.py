"""Liberty fragments and corner libraries."""

import os
import re
from pathlib import Path

from ..characterise.logic import Function, FunctionError

# kit header attributes that the own library takes over as they are written
HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
]
QUOTED = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"}
DELAY_TEMPLATE = "delay_template_{slews}x{loads}"
_TEMPLATE_USE = re.compile(r"\((delay_template_\d+x\d+)\) \{\s*index_1 \(\"([^\"]*)\"\);\s*"
                           r"index_2 \(\"([^\"]*)\"\);")
RECEIVER_TEMPLATE = "receiver_template_{slews}"
_RECEIVER_USE = re.compile(r"\((receiver_template_\d+)\) \{\s*index_1 \(\"([^\"]*)\"\);")
CURRENT_TEMPLATE = "ccs_template"
# Liberty has no group for the third part of a receiver, so the library defines one
THIRD_PARTS = ("receiver_capacitance3_rise", "receiver_capacitance3_fall")
# receiver capacitances and currents to five significant digits, CCS times to 1e-5 of the time unit
MEASURED_DIGITS = 5
TIME_DECIMALS = 5
FRAGMENT_TITLE = "/* written by unwound-rc characterise: {cell} at {corner} */"
CLOCK_GATE_ROLES = ("clock", "enable", "test", "out")
_STATETABLE_NODES = re.compile(r'^\s*statetable\s*\(\s*"[^"]*"\s*,\s*"([^"]*)"\s*\)')


class WriterError(Exception):
    pass


def _number(value):
    return f"{value:.7g}"


def _index(values, scale):
    return '"' + ", ".join(_number(value / scale) for value in values) + '"'


def _table(name, arc, values, time_unit, capacitance_unit, indent):
    pad = " " * indent
    # ABC wants a template whose index sizes match the table's
    template = DELAY_TEMPLATE.format(slews=len(arc.slews), loads=len(arc.loads))
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({_index(arc.slews, time_unit)});",
             f"{pad}  index_2 ({_index(arc.loads, capacitance_unit)});",
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "' + ", ".join(_number(value / time_unit) for value in row) + '"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _measured(value):
    return f"{value:.{MEASURED_DIGITS}g}"


def _time(value, time_unit):
    return f"{value / time_unit:.{TIME_DECIMALS}f}"


def _receiver_group(pin, time_unit, capacitance_unit, indent):
    pad = " " * indent
    lines = [f"{pad}receiver_capacitance () {{"]
    for part in range(3):
        for rising in (True, False):
            if rising not in pin.receivers:
                raise WriterError(f"pin {pin.name}: no {'rising' if rising else 'falling'} receiver")
            slews, parts = pin.receivers[rising]
            name = f"receiver_capacitance{part + 1}_{'rise' if rising else 'fall'}"
            template = RECEIVER_TEMPLATE.format(slews=len(slews))
            lines += [f"{pad}  {name} ({template}) {{",
                      f"{pad}    index_1 ({_index(slews, time_unit)});",
                      f'{pad}    values ("' + ", ".join(_measured(value[part] / capacitance_unit)
                                                     for value in parts) + '");',
                      f"{pad}  }}"]
    lines.append(f"{pad}}}")
    return lines


def _current_group(rising, vectors, time_unit, capacitance_unit, current_unit, indent):
    # the time points and currents take most of a library with CCS tables, so they are written
    # without a space after each comma, which keeps a corner library 6% smaller
    pad = " " * indent
    lines = [f"{pad}output_current_{'rise' if rising else 'fall'} () {{"]
    for vector in vectors:
        lines += [f"{pad}  vector ({CURRENT_TEMPLATE}) {{",
                  f"{pad}    reference_time : {_time(vector.reference_time, time_unit)};",
                  f'{pad}    index_1 ("{_number(vector.slew / time_unit)}");',
                  f'{pad}    index_2 ("{_number(vector.load / capacitance_unit)}");',
                  f'{pad}    index_3 ("' + ",".join(_time(value, time_unit) for value in vector.times) + '");',
                  f'{pad}    values ("' + ",".join(_measured(value / current_unit) for value in vector.currents)
                  + '");',
                  f"{pad}  }}"]
    lines.append(f"{pad}}}")
    return lines


def _condition(arc, indent):
    """The when line of a conditional arc, refusing a condition that does not parse."""
    when = getattr(arc, "when", None)
    if not when:
        return []
    try:
        Function(when)
    except FunctionError as error:
        raise WriterError(f"{arc.key}: {error}") from None
    return [f'{" " * indent}when : "{when}";']


def _clock_gating_lines(model):
    if model.clock_gating is None:
        if any(pin.clock_gate for pin in model.pins):
            raise WriterError(f"{model.name}: clock gate pins in a cell without clock_gating_integrated_cell")
        return []

    # a clock gate needs one clock, enable and output pin, and may have a test pin
    roles = [pin.clock_gate for pin in model.pins]
    for role in CLOCK_GATE_ROLES:
        count = roles.count(role)
        if count > 1 or (count == 0 and role != "test"):
            raise WriterError(f"{model.name}: clock gate with {count} {role} pins")
    return [f'  clock_gating_integrated_cell : "{model.clock_gating}";']


def _statetable_nodes(model):
    nodes = []
    for group in model.state_groups:
        match = _STATETABLE_NODES.match(group)
        if match:
            nodes += match.group(1).split()
    return nodes


def _state_lines(model, pin):
    lines = []
    if pin.clock_gate is not None:
        if pin.clock_gate not in CLOCK_GATE_ROLES:
            raise WriterError(f"{model.name} pin {pin.name}: no clock gate role {pin.clock_gate}")
        lines.append(f"    clock_gate_{pin.clock_gate}_pin : true;")
    if pin.state_function:
        lines.append(f'    state_function : "{pin.state_function}";')
    if pin.internal_node:
        if pin.internal_node not in _statetable_nodes(model):
            raise WriterError(f"{model.name} pin {pin.name}: internal node {pin.internal_node} "
                              f"is not a node of any statetable")
        lines.append(f'    internal_node : "{pin.internal_node}";')
    return lines


def write_fragment(model, path, time_unit, capacitance_unit, current_unit=None):
    """Write a cell's groups alone, to be merged into a corner library."""
    lines = [FRAGMENT_TITLE.format(cell=model.name, corner=model.corner),
             f"cell ({model.name}) {{",
             f"  area : {_number(model.area)};"]
    lines += _clock_gating_lines(model)
    for pin in model.pins:
        lines.append(f"  pin ({pin.name}) {{")
        lines.append(f"    direction : {pin.direction};")
        if pin.clock:
            lines.append("    clock : true;")
        if pin.function:
            lines.append(f'    function : "{pin.function}";')
        lines += _state_lines(model, pin)
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            value = getattr(pin, attribute)
            if value is not None:
                lines.append(f"    {attribute} : {_number(value / capacitance_unit)};")
        if pin.max_transition is not None:
            lines.append(f"    max_transition : {_number(pin.max_transition / time_unit)};")
        if pin.receivers:
            lines += _receiver_group(pin, time_unit, capacitance_unit, 4)
        for arc in model.arcs:
            if arc.pin != pin.name:
                continue
            lines += ["    timing () {",
                      f'      related_pin : "{arc.related_pin}";',
                      f"      timing_sense : {arc.timing_sense};",
                      f"      timing_type : {arc.timing_type};"]
            lines += _condition(arc, 6)
            # write the edges that the arc measured: a clear or preset arc has one
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in arc.tables:
                    lines += _table(name, arc, arc.tables[name], time_unit, capacitance_unit, 6)
            for rising in (True, False):
                if rising in arc.currents:
                    if current_unit is None:
                        raise WriterError(f"{model.name} {arc.key}: CCS vectors need the library's current unit")
                    lines += _current_group(rising, arc.currents[rising], time_unit, capacitance_unit,
                                            current_unit, 6)
            lines.append("    }")
        lines.append("  }")
    for group in model.state_groups:
        lines += ["  " + line for line in group.strip().splitlines()]
    lines.append("}")
    write_whole(path, "\n".join(lines) + "\n")


def _timing_groups(lines, pin):
    """(start, end) line numbers of each timing group of a pin in a fragment as write_fragment writes it."""
    try:
        first = lines.index(f"  pin ({pin}) {{")
    except ValueError:
        raise WriterError(f"no pin {pin} in the fragment") from None
    groups, start = [], None
    for number in range(first + 1, len(lines)):
        line = lines[number]
        if line == "  }":
            break
        if line == "    timing () {":
            start = number
        elif line == "    }" and start is not None:
            groups.append((start, number))
            start = None
    return groups


def _check_reach(body, arc, time_unit, capacitance_unit):
    """Refuse vectors of an edge that the group's tables lack, or outside the tables' axes.

    A vector past the tables could not be held to them, which happens when a grid changes after
    the cell was characterised and the tables were not stretched to the grid's ends.
    """
    for rising in arc.currents:
        name = "cell_rise" if rising else "cell_fall"
        try:
            first = next(number for number, line in enumerate(body) if line.startswith(f"      {name} ("))
        except StopIteration:
            raise WriterError(f"{arc.key}: {'rising' if rising else 'falling'} vectors for a group "
                              f"without {name}") from None
        axes = []
        for line, unit in zip(body[first + 1:first + 3], (time_unit, capacitance_unit)):
            match = re.match(r'^ {8}index_[12] \("([^"]*)"\);$', line)
            if not match:
                raise WriterError(f"{arc.key}: {name} has no index where the writer puts it: {line.strip()}")
            values = [float(word) * unit for word in match.group(1).split(",")]
            axes.append((values[0], values[-1]))
        for vector in arc.currents[rising]:
            for value, (low, high), what in ((vector.slew, axes[0], "slew"), (vector.load, axes[1], "load")):
                if value < low * (1 - 1e-9) or value > high * (1 + 1e-9):
                    raise WriterError(f"{arc.key}: vector {what} {value:.4g} lies outside the tables' "
                                      f"{low:.4g} to {high:.4g}")


def add_currents(text, arc, time_unit, capacitance_unit, current_unit):
    """A fragment's text with the CCS vectors of one unconditional arc put in its timing group.

    The vectors take the place that write_fragment gives them, after the arc's tables, and
    replace any the group held. The arc is found by its pin, related pin and timing type.
    """
    if getattr(arc, "when", None):
        raise WriterError(f"{arc.key}: CCS vectors are added to unconditional arcs only")
    lines = text.rstrip("\n").split("\n")
    head = [f'      related_pin : "{arc.related_pin}";', f"      timing_type : {arc.timing_type};"]
    found = []
    for start, end in _timing_groups(lines, arc.pin):
        body = lines[start + 1:end]
        if all(line in body for line in head) and not any(line.startswith("      when : ") for line in body):
            found.append((start, end))
    if len(found) != 1:
        raise WriterError(f"{len(found)} unconditional timing groups of {arc.key} in the fragment")
    start, end = found[0]
    _check_reach(lines[start + 1:end], arc, time_unit, capacitance_unit)

    # keep the group's lines up to its first CCS group, which runs to the group's end
    body = lines[start:end]
    for number, line in enumerate(body):
        if line.startswith("      output_current_"):
            body = body[:number]
            break
    added = []
    for rising in (True, False):
        if rising in arc.currents:
            added += _current_group(rising, arc.currents[rising], time_unit, capacitance_unit, current_unit, 6)
    if not added:
        raise WriterError(f"{arc.key}: no CCS vectors to add")
    return "\n".join(lines[:start] + body + added + lines[end:]) + "\n"


def write_whole(path, text):
    # write under a temporary name so an interrupted run leaves no half file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def _header_value(kit_library, name):
    if name not in kit_library.attributes:
        raise WriterError(f"{kit_library.path}: header has no {name}")
    value = kit_library.attributes[name].strip()
    if name == "capacitive_load_unit":
        return None, f"  capacitive_load_unit ({value.strip('()')});"
    if name in QUOTED:
        return value, f'  {name} : "{value.strip(chr(34))}";'
    return value, f"  {name} : {value};"


def merge_library(library_name, kit_library, fragments, path):
    """Merge fragments under the kit's header attributes into one corner library."""
    lines = [f"library ({library_name}) {{",
             '  comment : "characterised by unwound-rc in ngspice from the kit netlists";']
    for name in HEADER_ATTRIBUTES:
        lines.append(_header_value(kit_library, name)[1])

    # operating conditions of the corner
    if len(kit_library.operating_conditions) != 1:
        raise WriterError(f"{kit_library.path}: expected one operating_conditions group, "
                          f"found {len(kit_library.operating_conditions)}")
    (conditions_name, conditions), = kit_library.operating_conditions.items()
    lines.append(f"  operating_conditions ({conditions_name}) {{")
    for key in ("process", "temperature", "voltage"):
        if key not in conditions:
            raise WriterError(f"{kit_library.path}: operating_conditions has no {key}")
        lines.append(f"    {key} : {conditions[key]};")
    lines += ["  }", f"  default_operating_conditions : {conditions_name};"]

    # supplies by name, which OpenSTA's prima looks up for the swing
    lines += [f"  voltage_map (VDD, {conditions['voltage']});", "  voltage_map (VSS, 0.0);"]

    texts = []
    for fragment in fragments:
        fragment = Path(fragment)
        if not fragment.exists():
            raise WriterError(f"fragment not found: {fragment}")
        text = fragment.read_text()
        if not re.search(r"^cell \(", text, re.MULTILINE):
            raise WriterError(f"{fragment}: no cell group")
        texts.append(text)

    # one template for each table size, indexed as the first table of that size
    templates = {}
    for text in texts:
        for name, slews, loads in _TEMPLATE_USE.findall(text):
            templates.setdefault(name, (slews, loads))
    for name, (slews, loads) in sorted(templates.items()):
        lines += [f"  lu_table_template ({name}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{slews}");',
                  f'    index_2 ("{loads}");',
                  "  }"]

    # receiver templates and the group of each third part
    receivers = {}
    for text in texts:
        for name, slews in _RECEIVER_USE.findall(text):
            receivers.setdefault(name, slews)
    if receivers:
        lines += [f"  define_group ({name}, receiver_capacitance);" for name in THIRD_PARTS]
    for name, slews in sorted(receivers.items()):
        lines += [f"  lu_table_template ({name}) {{",
                  "    variable_1 : input_net_transition;",
                  f'    index_1 ("{slews}");',
                  "  }"]

    # one template for every CCS vector, which carries its own indices
    if any(f"vector ({CURRENT_TEMPLATE})" in text for text in texts):
        lines += [f"  output_current_template ({CURRENT_TEMPLATE}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  "    variable_3 : time;",
                  "  }"]

    for text in texts:
        lines += ["  " + line if line else line for line in text.rstrip().splitlines()]
    lines.append("}")
    write_whole(path, "\n".join(lines) + "\n")
