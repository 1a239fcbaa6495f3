# ----------------------------------------------------------------------
# liberty.py  Liberty libraries from the characterisation data
# ----------------------------------------------------------------------
"""Write build/lib/dais_PROCESS_VDD_TEMPERATURE.lib from build/char/CORNER/*.json.

    python3 -m dais.liberty --corner tt [--char build/char] [--out build/lib]
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m dais.liberty"
TEMPLATES       = Path(__file__).resolve().parent / "templates"
TEMPLATE        = "liberty.lib.j2"
CHAR_FOLDER     = REPOSITORY_ROOT / "build" / "char"
LIB_FOLDER      = REPOSITORY_ROOT / "build" / "lib"

# ----------------------------------------------------------------------
# Schema
# ----------------------------------------------------------------------
CORNER_FIELDS   = ("cell", "corner", "process", "vdd", "vddh", "temperature", "area",
                   "slews", "loads", "pins", "arcs", "power", "leakage")
SHARED_FIELDS   = ("process", "vdd", "vddh", "temperature")
TABLE_POINTS    = 5
DIRECTIONS      = ("input", "output")
POWER_RAILS     = ("VDD", "VDDH")
GROUND_RAILS    = ("VSS", "VDD")
SUPPLIES        = (("VDD", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground"))
SENSES          = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES    = ("rise_power", "fall_power")
PIN_NAME        = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION      = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<other>[01!'&*+|^()]))")

# ----------------------------------------------------------------------
# Numbers as written
# ----------------------------------------------------------------------
DIGITS          = 6
RELATIVE        = 1e-6
ABSOLUTE        = 1e-15   # lets a value written as 0 compare


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def written(value):
    return float(number(value))


def row_text(values):
    return ", ".join(number(value) for value in values)


def library_name(process, vdd, temperature):
    voltage = f"{vdd:.2f}".replace(".", "p")
    degrees = number(abs(temperature)).replace(".", "p")
    sign = "m" if temperature < 0 else ""
    return f"dais_{process}_{voltage}V_{sign}{degrees}C"


def mean_leakage(states):
    return math.fsum(state["power"] for state in states) / len(states)


# ----------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_number(value, where, signed=False):
    if not is_number(value):
        raise LibertyError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where} is {value}, not a finite number")
    if value < 0 and not signed:
        raise LibertyError(f"{where} is {value}, which is negative")


def check_index(values, where):
    if not isinstance(values, list) or len(values) != TABLE_POINTS:
        count = len(values) if isinstance(values, list) else "no"
        raise LibertyError(f"{where} has {count} points, not {TABLE_POINTS}")
    for position, value in enumerate(values):
        check_number(value, f"{where} point {position}")
    for position in range(1, len(values)):
        if values[position] <= values[position - 1]:
            raise LibertyError(f"{where} does not strictly increase "
                               f"({number(values[position - 1])} then {number(values[position])} "
                               f"at point {position})")


def check_table(table, rows, columns, where, signed=False):
    if table is None:
        raise LibertyError(f"{where} is missing")
    if not isinstance(table, list) or not all(isinstance(row, list) for row in table):
        raise LibertyError(f"{where} is not a list of rows")
    widths = sorted({len(row) for row in table})
    if len(table) != rows or widths != [columns]:
        raise LibertyError(f"{where} is {len(table)} by {'/'.join(map(str, widths)) or 0}, "
                           f"not {rows} by {columns} (slews by loads)")
    for i, row in enumerate(table):
        for j, value in enumerate(row):
            check_number(value, f"{where} row {i} column {j}", signed)


def expression_names(text, where):
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where} is {text!r}, not a Boolean expression")
    names, position = [], 0
    while position < len(text.rstrip()):
        match = EXPRESSION.match(text, position)
        if match is None:
            raise LibertyError(f"{where} '{text}' has an unreadable character at "
                               f"position {position}")
        if match.group("name"):
            names.append(match.group("name"))
        position = match.end()
    return names


def check_pins(cell, pins):
    if not isinstance(pins, dict):
        raise LibertyError(f"{cell}: pins is {type(pins).__name__}, not an object")
    for name, pin in pins.items():
        where = f"{cell}: pin {name}"
        if not PIN_NAME.fullmatch(name):
            raise LibertyError(f"{where}: the name is not a Liberty identifier")
        if name in dict(SUPPLIES):
            raise LibertyError(f"{where}: supplies are written as pg_pin and must not be listed")
        if not isinstance(pin, dict):
            raise LibertyError(f"{where}: the entry is not an object")
        if pin.get("direction") not in DIRECTIONS:
            raise LibertyError(f"{where}: direction {pin.get('direction')!r} is not "
                               f"{' or '.join(DIRECTIONS)}")
        if pin.get("power") not in POWER_RAILS:
            raise LibertyError(f"{where}: power {pin.get('power')!r} is not one of "
                               f"{' '.join(POWER_RAILS)}")
        if pin.get("ground") not in GROUND_RAILS:
            raise LibertyError(f"{where}: ground {pin.get('ground')!r} is not one of "
                               f"{' '.join(GROUND_RAILS)}")
        if pin["power"] == pin["ground"]:
            raise LibertyError(f"{where}: power and ground are both {pin['power']}")
        if pin["direction"] == "input":
            check_number(pin.get("capacitance"), f"{where}: capacitance")
            if "max_transition" in pin:
                check_number(pin["max_transition"], f"{where}: max_transition")
        else:
            check_number(pin.get("max_capacitance"), f"{where}: max_capacitance")

    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    for name, pin in pins.items():
        if pin["direction"] != "output":
            continue
        where = f"{cell}: pin {name}: function"
        for used in expression_names(pin.get("function"), where):
            if used not in inputs:
                raise LibertyError(f"{where} '{pin['function']}' names {used}, "
                                   f"which is not an input of the cell")


def check_pair(cell, pins, source, target, where):
    for name, direction, role in ((source, "input", "from"), (target, "output", "to")):
        if name not in pins:
            raise LibertyError(f"{where}: {role} pin {name!r} is not a pin of {cell}")
        if pins[name]["direction"] != direction:
            raise LibertyError(f"{where}: {role} pin {name} is an {pins[name]['direction']}, "
                               f"not an {direction}")


def check_cell(data, source):
    missing = [field for field in CORNER_FIELDS if field not in data]
    if missing:
        plural = "fields" if len(missing) > 1 else "field"
        verb = "are" if len(missing) > 1 else "is"
        raise LibertyError(f"{source}: {plural} {', '.join(missing)} {verb} missing")
    cell = data["cell"]
    if cell != Path(source).stem:
        raise LibertyError(f"{source}: holds cell {cell!r}, not {Path(source).stem}")

    for field in ("vdd", "vddh", "area"):
        check_number(data[field], f"{cell}: {field}")
    check_number(data["temperature"], f"{cell}: temperature", signed=True)
    if not isinstance(data["process"], str) or not PIN_NAME.fullmatch(data["process"]):
        raise LibertyError(f"{cell}: process {data['process']!r} is not a name")

    pins = data["pins"]
    check_pins(cell, pins)
    for field in ("arcs", "power", "leakage"):
        if not isinstance(data[field], list):
            raise LibertyError(f"{cell}: {field} is {type(data[field]).__name__}, not a list")
        if not all(isinstance(entry, dict) for entry in data[field]):
            raise LibertyError(f"{cell}: {field} holds an entry that is not an object")
    if data["arcs"] or data["power"]:
        check_index(data["slews"], f"{cell}: slews")
        check_index(data["loads"], f"{cell}: loads")
    rows = columns = TABLE_POINTS

    # Timing arcs
    seen = set()
    for arc in data["arcs"]:
        source_pin, target_pin = arc.get("from"), arc.get("to")
        where = f"{cell}: arc {source_pin} -> {target_pin}"
        check_pair(cell, pins, source_pin, target_pin, where)
        if (source_pin, target_pin) in seen:
            raise LibertyError(f"{where}: given twice")
        seen.add((source_pin, target_pin))
        if arc.get("sense") not in SENSES:
            raise LibertyError(f"{where}: sense {arc.get('sense')!r} is not one of "
                               f"{' '.join(SENSES)}")
        # A delay may be negative where the output switches at a threshold
        # well below the input's 50 % point, as a level converter does.
        for kind in DELAY_TABLES:
            check_table(arc.get(kind), rows, columns, f"{where}: table {kind}",
                        signed=kind.startswith("cell_"))
    timed = {target for _, target in seen}
    untimed = [name for name, pin in pins.items()
               if pin["direction"] == "output" and name not in timed]
    if untimed:
        raise LibertyError(f"{cell}: output {' '.join(untimed)} has no timing arc")

    # Internal power
    seen = set()
    for power in data["power"]:
        target_pin, source_pin = power.get("pin"), power.get("related_pin")
        where = f"{cell}: internal power of {target_pin} from {source_pin}"
        check_pair(cell, pins, source_pin, target_pin, where)
        if (source_pin, target_pin) in seen:
            raise LibertyError(f"{where}: given twice")
        seen.add((source_pin, target_pin))
        for kind in POWER_TABLES:
            check_table(power.get(kind), rows, columns, f"{where}: table {kind}", signed=True)

    # Leakage states
    states = set()
    for state in data["leakage"]:
        when = state.get("when")
        where = f"{cell}: leakage state {when!r}"
        for used in expression_names(when, f"{where}: when"):
            if used not in pins:
                raise LibertyError(f"{where}: when names {used}, which is not a pin of {cell}")
        if when in states:
            raise LibertyError(f"{where}: given twice")
        states.add(when)
        check_number(state.get("power"), f"{where}: power")
    if pins and not data["leakage"]:
        raise LibertyError(f"{cell}: no leakage state is given")


def check_corner(cells, corner):
    first = cells[0]
    for data in cells:
        if data["corner"] != corner:
            raise LibertyError(f"{data['cell']}: corner is {data['corner']!r}, "
                               f"but the file lies in the folder of corner {corner}")
        for field in SHARED_FIELDS:
            if data[field] != first[field]:
                raise LibertyError(f"{data['cell']}: {field} {data[field]} differs from "
                                   f"{first[field]} of {first['cell']} at corner {corner}")

    tabled = [data for data in cells if data["arcs"] or data["power"]]
    for data in tabled[1:]:
        for field in ("slews", "loads"):
            ours = [written(value) for value in data[field]]
            theirs = [written(value) for value in tabled[0][field]]
            if ours != theirs:
                raise LibertyError(f"{data['cell']}: {field} {row_text(data[field])} differ from "
                                   f"{row_text(tabled[0][field])} of {tabled[0]['cell']}; "
                                   f"every cell of corner {corner} must share one table index")


# ----------------------------------------------------------------------
# Characterisation data
# ----------------------------------------------------------------------
def load_corner(char_folder, corner):
    folder = Path(char_folder) / corner
    files = sorted(folder.glob("*.json"))
    if not files:
        raise LibertyError(f"corner {corner}: no characterisation data (*.json) in {folder}")

    cells = []
    for path in files:
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise LibertyError(f"{path}: cannot be read as JSON ({error})") from None
        if not isinstance(data, dict):
            raise LibertyError(f"{path}: holds a {type(data).__name__}, not an object")
        check_cell(data, path)
        cells.append(data)
    check_corner(cells, corner)
    return cells


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def template_names(cells):
    tabled = [data for data in cells if data["arcs"] or data["power"]]
    if not tabled:
        return None, None, None
    shape = f"{len(tabled[0]['slews'])}x{len(tabled[0]['loads'])}"
    return f"delay_template_{shape}", f"power_template_{shape}", tabled[0]


def cell_context(data):
    pins = []
    for name, pin in data["pins"].items():
        entry = {"name": name, "direction": pin["direction"],
                 "power": pin["power"], "ground": pin["ground"],
                 "timing": [], "internal_power": []}
        if pin["direction"] == "input":
            entry["capacitance"] = number(pin["capacitance"])
            if "max_transition" in pin:
                entry["max_transition"] = number(pin["max_transition"])
        else:
            entry["function"] = pin["function"]
            entry["max_capacitance"] = number(pin["max_capacitance"])
            for arc in data["arcs"]:
                if arc["to"] == name:
                    entry["timing"].append({
                        "related_pin": arc["from"], "sense": arc["sense"],
                        "tables": [(kind, [row_text(row) for row in arc[kind]])
                                   for kind in DELAY_TABLES]})
            for power in data["power"]:
                if power["pin"] == name:
                    entry["internal_power"].append({
                        "related_pin": power["related_pin"],
                        "tables": [(kind, [row_text(row) for row in power[kind]])
                                   for kind in POWER_TABLES]})
        pins.append(entry)

    context = {"name": data["cell"], "area": number(data["area"]), "pins": pins,
               "leakage": [{"when": state["when"], "value": number(state["power"])}
                           for state in data["leakage"]]}
    if data["leakage"]:
        context["cell_leakage_power"] = number(mean_leakage(data["leakage"]))
    return context


def render(cells, corner):
    first = cells[0]
    delay_template, power_template, tabled = template_names(cells)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, autoescape=False,
                                     trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    return environment.get_template(TEMPLATE).render(
        name=library_name(first["process"], first["vdd"], first["temperature"]),
        corner=corner,
        generator=GENERATOR,
        vdd=number(first["vdd"]),
        vddh=number(first["vddh"]),
        temperature=number(first["temperature"]),
        delay_template=delay_template,
        power_template=power_template,
        slews=row_text(tabled["slews"]) if tabled else "",
        loads=row_text(tabled["loads"]) if tabled else "",
        supplies=[{"name": name, "type": kind} for name, kind in SUPPLIES],
        cells=[cell_context(data) for data in cells])


# ----------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------
def text_of(value):
    """Attribute value without the quotes that liberty-parser keeps."""
    return str(getattr(value, "value", value)) if value is not None else None


class Comparison:
    def __init__(self):
        self.mismatches = []

    def value(self, where, read, expected):
        target = written(expected)
        if not is_number(read) or not math.isclose(read, target, rel_tol=RELATIVE,
                                                   abs_tol=ABSOLUTE):
            self.mismatches.append(f"{where} reads {read!r}, the data give {number(expected)}")

    def text(self, where, read, expected):
        if text_of(read) != expected:
            self.mismatches.append(f"{where} reads {text_of(read)!r}, the data give {expected!r}")

    def names(self, where, read, expected):
        if list(read) != list(expected):
            self.mismatches.append(f"{where} reads {' '.join(read) or 'none'}, "
                                   f"the data give {' '.join(expected) or 'none'}")
            return False
        return True

    def index(self, where, group, key, expected):
        try:
            values = group.get_array(key).ravel().tolist()
        except Exception as error:
            self.mismatches.append(f"{where} {key} cannot be read ({error})")
            return
        if len(values) != len(expected):
            self.mismatches.append(f"{where} {key} has {len(values)} points, "
                                   f"the data give {len(expected)}")
            return
        for position, (read, value) in enumerate(zip(values, expected)):
            self.value(f"{where} {key} point {position}", read, value)

    def table(self, where, group, template, slews, loads, expected):
        self.text(f"{where} template", group.args[0] if group.args else None, template)
        self.index(where, group, "index_1", slews)
        self.index(where, group, "index_2", loads)
        try:
            values = group.get_array("values")
        except Exception as error:
            self.mismatches.append(f"{where} values cannot be read ({error})")
            return
        if values.shape != (len(expected), len(expected[0])):
            self.mismatches.append(f"{where} is {values.shape[0]} by "
                                   f"{values.shape[1] if values.ndim > 1 else 1}, the data give "
                                   f"{len(expected)} by {len(expected[0])}")
            return
        for i, row in enumerate(expected):
            for j, value in enumerate(row):
                self.value(f"{where} row {i} column {j}", float(values[i, j]), value)


def compare_cell(check, group, data, templates):
    cell = data["cell"]
    delay_template, power_template = templates
    slews, loads = data["slews"], data["loads"]
    check.value(f"{cell}: area", group.get("area"), data["area"])

    # Leakage
    states = group.get_groups("leakage_power")
    if check.names(f"{cell}: leakage states", [text_of(state.get("when")) for state in states],
                   [state["when"] for state in data["leakage"]]):
        for state, expected in zip(states, data["leakage"]):
            check.value(f"{cell}: leakage {expected['when']}", state.get("value"),
                         expected["power"])
    if data["leakage"]:
        check.value(f"{cell}: cell_leakage_power", group.get("cell_leakage_power"),
                     mean_leakage(data["leakage"]))
    elif "cell_leakage_power" in group:
        check.mismatches.append(f"{cell}: cell_leakage_power is written, the data give no state")

    # Supply pins
    supplies = {pg.args[0]: pg for pg in group.get_groups("pg_pin")}
    if check.names(f"{cell}: pg_pins", sorted(supplies), sorted(dict(SUPPLIES))):
        for name, kind in SUPPLIES:
            check.text(f"{cell}: pg_pin {name} voltage_name", supplies[name].get("voltage_name"),
                       name)
            check.text(f"{cell}: pg_pin {name} pg_type", supplies[name].get("pg_type"), kind)

    # Signal pins
    pins = group.get_groups("pin")
    if not check.names(f"{cell}: pins", [pin.args[0] for pin in pins], list(data["pins"])):
        return
    for pin, (name, expected) in zip(pins, data["pins"].items()):
        where = f"{cell}: pin {name}"
        check.text(f"{where} direction", pin.get("direction"), expected["direction"])
        check.text(f"{where} related_power_pin", pin.get("related_power_pin"), expected["power"])
        check.text(f"{where} related_ground_pin", pin.get("related_ground_pin"),
                   expected["ground"])
        if expected["direction"] == "input":
            check.value(f"{where} capacitance", pin.get("capacitance"), expected["capacitance"])
            if "max_transition" in expected:
                check.value(f"{where} max_transition", pin.get("max_transition"),
                            expected["max_transition"])
            elif "max_transition" in pin:
                check.mismatches.append(f"{where} states a max_transition that the data do not give")
            continue
        check.text(f"{where} function", pin.get("function"), expected["function"])
        check.value(f"{where} max_capacitance", pin.get("max_capacitance"),
                     expected["max_capacitance"])

        arcs = [arc for arc in data["arcs"] if arc["to"] == name]
        timings = pin.get_groups("timing")
        if check.names(f"{where} timing related pins",
                       [text_of(timing.get("related_pin")) for timing in timings],
                       [arc["from"] for arc in arcs]):
            for timing, arc in zip(timings, arcs):
                label = f"{where} timing from {arc['from']}"
                check.text(f"{label} timing_sense", timing.get("timing_sense"), arc["sense"])
                check.text(f"{label} timing_type", timing.get("timing_type"), "combinational")
                for kind in DELAY_TABLES:
                    tables = timing.get_groups(kind)
                    if len(tables) != 1:
                        check.mismatches.append(f"{label} holds {len(tables)} {kind} tables")
                        continue
                    check.table(f"{label} {kind}", tables[0], delay_template, slews, loads,
                                arc[kind])

        powers = [power for power in data["power"] if power["pin"] == name]
        groups = pin.get_groups("internal_power")
        if check.names(f"{where} internal_power related pins",
                       [text_of(power.get("related_pin")) for power in groups],
                       [power["related_pin"] for power in powers]):
            for power_group, power in zip(groups, powers):
                label = f"{where} internal_power from {power['related_pin']}"
                for kind in POWER_TABLES:
                    tables = power_group.get_groups(kind)
                    if len(tables) != 1:
                        check.mismatches.append(f"{label} holds {len(tables)} {kind} tables")
                        continue
                    check.table(f"{label} {kind}", tables[0], power_template, slews, loads,
                                power[kind])


def read_back(path, data):
    """Cross-check every value of the Liberty file at PATH against the cell data."""
    cells = list(data.values()) if isinstance(data, dict) else list(data)
    first = cells[0]
    name = library_name(first["process"], first["vdd"], first["temperature"])
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser cannot read it "
                           f"({str(error).strip() or type(error).__name__})") from None

    check = Comparison()
    check.text("library name", library.args[0] if library.args else None, name)
    check.value("nom_voltage", library.get("nom_voltage"), first["vdd"])
    check.value("nom_temperature", library.get("nom_temperature"), first["temperature"])
    conditions = library.get_groups("operating_conditions")
    if len(conditions) == 1:
        check.value("operating_conditions voltage", conditions[0].get("voltage"), first["vdd"])
        check.value("operating_conditions temperature", conditions[0].get("temperature"),
                     first["temperature"])
    else:
        check.mismatches.append(f"library holds {len(conditions)} operating_conditions groups")

    # Voltage map
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        voltages[text_of(entry[0])] = entry[1] if len(entry) > 1 else None
    if check.names("voltage_map", sorted(voltages), sorted(dict(SUPPLIES))):
        for supply, value in (("VDD", first["vdd"]), ("VDDH", first["vddh"]), ("VSS", 0)):
            check.value(f"voltage_map {supply}", voltages[supply], value)

    # Table templates
    delay_template, power_template, tabled = template_names(cells)
    for kind, template in (("lu_table_template", delay_template),
                           ("power_lut_template", power_template)):
        groups = library.get_groups(kind)
        if check.names(kind, [group.args[0] for group in groups],
                       [template] if template else []) and template:
            check.index(f"{kind} {template}", groups[0], "index_1", tabled["slews"])
            check.index(f"{kind} {template}", groups[0], "index_2", tabled["loads"])

    # Cells
    groups = library.get_groups("cell")
    if check.names("cells", [group.args[0] for group in groups], [cell["cell"] for cell in cells]):
        for group, cell in zip(groups, cells):
            compare_cell(check, group, cell, (delay_template, power_template))

    if check.mismatches:
        shown = "; ".join(check.mismatches[:5])
        more = f" and {len(check.mismatches) - 5} more" if len(check.mismatches) > 5 else ""
        raise LibertyError(f"{path}: read-back differs from the data in "
                           f"{len(check.mismatches)} values: {shown}{more}")


# ----------------------------------------------------------------------
# Lookup in a library
# ----------------------------------------------------------------------
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
EDGES           = ("rise", "fall")


@dataclass(frozen=True)
class Table:
    slews:   list        # index_1
    loads:   list        # index_2
    values:  list        # one row per slew


@dataclass(frozen=True)
class TimingArc:
    sense:   str
    tables:  dict        # DELAY_TABLES name to Table


@dataclass(frozen=True)
class Timing:
    pin:     str
    related: tuple       # related_pin names
    tables:  dict        # table kind to Table


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser cannot read it "
                           f"({str(error).strip() or type(error).__name__})") from None


def attribute(group, name):
    value = group.get(name)
    if not is_number(value) or not math.isfinite(value):
        raise LibertyError(f"{name} is {text_of(value)!r}, not a number")
    return float(value)


def thresholds(library):
    """Per edge the slew thresholds in percent and the slew derating, and
    the input and output delay thresholds."""
    found = {}
    for edge in EDGES:
        found[edge] = {"lower":  attribute(library, f"slew_lower_threshold_pct_{edge}"),
                       "upper":  attribute(library, f"slew_upper_threshold_pct_{edge}"),
                       "input":  attribute(library, f"input_threshold_pct_{edge}"),
                       "output": attribute(library, f"output_threshold_pct_{edge}"),
                       "derate": attribute(library, "slew_derate_from_library")}
        if not 0 <= found[edge]["lower"] < found[edge]["upper"] <= 100:
            raise LibertyError(f"slew thresholds of {edge} are {found[edge]['lower']} and "
                               f"{found[edge]['upper']} %")
        if found[edge]["derate"] <= 0:
            raise LibertyError(f"slew_derate_from_library is {found[edge]['derate']}")
    return found


def index_of(group, template, key, where):
    source = group if key in group else template
    try:
        values = [float(value) for value in source.get_array(key).ravel().tolist()]
    except Exception as error:
        raise LibertyError(f"{where} {key} cannot be read ({error})") from None
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where} {key} does not strictly increase over two points or more")
    return values


def read_table(library, group, where):
    name = group.args[0] if group.args else None
    templates = [item for item in library.get_groups("lu_table_template") if item.args[0] == name]
    if len(templates) != 1:
        raise LibertyError(f"{where} names {len(templates)} templates {name}")
    template = templates[0]
    variables = tuple(text_of(template.get(f"variable_{number}")) for number in (1, 2))
    if variables != TABLE_VARIABLES:
        raise LibertyError(f"{where} template {name} indexes {' by '.join(map(str, variables))}, "
                           f"not {' by '.join(TABLE_VARIABLES)}")
    slews = index_of(group, template, "index_1", where)
    loads = index_of(group, template, "index_2", where)
    try:
        values = group.get_array("values").tolist()
    except Exception as error:
        raise LibertyError(f"{where} values cannot be read ({error})") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where} values do not fill {len(slews)} by {len(loads)}")
    return Table(slews, loads, [[float(value) for value in row] for row in values])


def timing_arc(library, cell, pin, related):
    """Delay and transition tables of one combinational arc of a cell."""
    pins = [group for group in cell_group(library, cell).get_groups("pin") if group.args[0] == pin]
    if len(pins) != 1:
        raise LibertyError(f"{cell} holds {len(pins)} pins {pin}")
    timings = [group for group in pins[0].get_groups("timing")
               if text_of(group.get("related_pin")) == related]
    if len(timings) != 1:
        raise LibertyError(f"{cell} pin {pin} holds {len(timings)} timing groups from {related}")
    where = f"{cell} {related} to {pin}"
    sense = text_of(timings[0].get("timing_sense"))
    if sense not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"{where} is {sense}, not unate")
    tables = {}
    for kind in DELAY_TABLES:
        found = timings[0].get_groups(kind)
        if len(found) != 1:
            raise LibertyError(f"{where} holds {len(found)} {kind} tables")
        tables[kind] = read_table(library, found[0], f"{where} {kind}")
    return TimingArc(sense, tables)


def cell_group(library, cell):
    groups = [group for group in library.get_groups("cell") if group.args and group.args[0] == cell]
    if len(groups) != 1:
        raise LibertyError(f"library holds {len(groups)} cells {cell}")
    return groups[0]


def pin_limits(library, cell):
    """max_capacitance and max_transition of every pin of a cell that
    states them, in pF and ns."""
    limits = {}
    for pin in cell_group(library, cell).get_groups("pin"):
        stated = {}
        for name in ("max_capacitance", "max_transition"):
            if name in pin:
                value = attribute(pin, name)
                if value <= 0:
                    raise LibertyError(f"{cell} pin {pin.args[0]} {name} is {value}")
                stated[name] = value
        limits[pin.args[0]] = stated
    return limits


def largest_slew(library, cell):
    """The slowest input transition of any delay table of a cell, in ns."""
    slews = []
    for pin in cell_group(library, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for kind in DELAY_TABLES:
                for group in timing.get_groups(kind):
                    slews.append(read_table(library, group, f"{cell} {pin.args[0]} {kind}").slews[-1])
    if not slews:
        raise LibertyError(f"{cell} has no delay table to take a transition from")
    return max(slews)


def cell_timings(library, cell, kinds=DELAY_TABLES, source="library"):
    """Every timing group of a cell in pin order, with one table of each kind."""
    groups = [group for group in library.get_groups("cell")
              if group.args and group.args[0] == cell]
    if not groups:
        raise LibertyError(f"no cell {cell} in {source}")
    if len(groups) > 1:
        raise LibertyError(f"{source} holds {len(groups)} cells {cell}")

    timings = []
    for pin in groups[0].get_groups("pin"):
        target = pin.args[0]
        for timing in pin.get_groups("timing"):
            related = tuple(text_of(timing.get("related_pin", "")).split())
            where = f"timing of {target} from {' '.join(related) or '?'} in {source}"
            if not related:
                raise LibertyError(f"{where} has no related_pin")
            tables = {}
            for kind in kinds:
                found = timing.get_groups(kind)
                if len(found) != 1:
                    raise LibertyError(f"{where} holds {len(found)} {kind} tables, not one")
                tables[kind] = read_table(library, found[0], f"{where}: {kind}")
            timings.append(Timing(target, related, tables))
    return timings


def segment(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{name} {value} lies outside the table ({index[0]} to {index[-1]})")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position, (value - index[position]) / (index[position + 1] - index[position])
    raise LibertyError(f"{name} {value} has no segment")


def lookup(table, slew, load):
    """Bilinear interpolation inside the table, as a timer reads it."""
    row, u = segment(table.slews, slew, "slew")
    column, v = segment(table.loads, load, "load")
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------
def write_corner(char_folder, out_folder, corner):
    cells = load_corner(char_folder, corner)
    first = cells[0]
    name = library_name(first["process"], first["vdd"], first["temperature"])
    text = render(cells, corner)

    # Write beside the target and move it into place only after the
    # read-back, so that a rejected library never stands under its own name.
    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.lib"
    trial = folder / f"{name}.lib.tmp"
    path.unlink(missing_ok=True)
    trial.write_text(text)
    read_back(trial, cells)
    trial.replace(path)
    return path, len(cells)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write the Liberty library of a corner.")
    parser.add_argument("--corner", action="append", required=True,
                        help="corner folder under --char (repeat for several)")
    parser.add_argument("--char", type=Path, default=CHAR_FOLDER,
                        help="characterisation data (default build/char)")
    parser.add_argument("--out", type=Path, default=LIB_FOLDER,
                        help="output folder (default build/lib)")
    arguments = parser.parse_args(argv)

    failed = []
    for corner in arguments.corner:
        try:
            path, count = write_corner(arguments.char, arguments.out, corner)
        except LibertyError as error:
            print(f"liberty: FAILED {error}", file=sys.stderr)
            failed.append(corner)
            continue
        print(f"liberty: corner {corner}, {count} cells written to {path} and read back")

    if failed:
        print(f"liberty: {len(failed)} of {len(arguments.corner)} corners failed: "
              f"{' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
