# ----------------------------------------------------------------------
# datasheet.py  Generated datasheet of one characterised row cell
# ----------------------------------------------------------------------
"""Write doc/datasheets/CELL.md from the schematic, the committed LEF, the
harness data at tt and ss, the stress rows of sign-off, two leakage runs
and the kit Liberty of the kit's equivalent cell.

    python3 -m dais.datasheet CELL [--out DIR] [--char DIR] [--signoff DIR]
                                   [--runs DIR] [--netlist FILE]
"""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dais import char, kit_bench, lef, load_bench, ngspice, spice
from dais.drive_bench import DRIVER, LOAD_RAILS, LOAD_Y
from dais.stress_bench import EDGES, FULL_EDGES, LOAD_EXTREMES
from dais.logic import SUPPLIES, signals

ROOT       = Path(__file__).resolve().parent.parent
GENERATOR  = "python3 -m dais.datasheet"
OUTPUT     = ROOT / "doc" / "datasheets"
CHAR       = ROOT / "build" / "char"
SIGNOFF    = ROOT / "build" / "signoff"
RUNS       = ROOT / "build" / "datasheet"
NETLIST    = "build/extracted/{cell}.spice"
SCHEMATIC  = "cells/{cell}/{cell}.cdl"
LEF        = "lef/{cell}.lef"
KIT_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

CORNERS         = ("tt", "ss")
TEMPERATURES    = (25, 125)
CONFIGURATIONS  = ("dais", "dais_ff")
CORNER_ORDER    = ("tt", "ss", "ff")
KIT_CORNER      = "tt"
KIT_EQUIVALENT  = {"dais_inv_1":    "sg13g2_inv_1",
                   "dais_nand2_1":  "sg13g2_nand2_1",
                   "dais_nor2_1":   "sg13g2_nor2_1"}
KIT_FIGURES     = (("cell_rise", "rise delay"), ("cell_fall", "fall delay"),
                   ("rise_transition", "rise transition"), ("fall_transition", "fall transition"))

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
KINDS      = {"low": "low rail", "high": "high rail", "full": "full swing"}
OUTPUTS    = {"low": "low rail", "high": "high rail", "full": "full-swing output"}
LEVELS     = {"low": ("VSS", "VDD"), "high": ("VDD", "VDDH"), "full": ("VSS", "VDDH")}
STRESS     = {"headroom_mv": "transient headroom",
              "settled_mv":  "settled headroom",
              "forward_mv":  "junction forward bias"}
STRESS_COMMAND = "dais.stress_bench"
LOAD_COMMAND   = "dais.load_bench"
DRIVE_COMMAND  = "dais.drive_bench"
DRIVE_CELL     = "dais_inv_1"
DRIVE_LOG      = "command.log"
FIGURE_LINE    = re.compile(r"^(\w+) = (\S+)$")
EDGE_KEY       = re.compile(r"^(a\d+)_skew_rise_ps$")

# cell notes on drivers and on crossings outside the corners
DRIVER_NOTES = {
    "dais_lci_1": "A must be driven by the pad or a full-swing block port. The Y output of "
                  "dais_inv_1, dais_nand2_1 or dais_nor2_1 stalls the cell: A stops below its high "
                  "level, YH stays at VDD and current flows from VDDH for as long as A is high.",
}
CONDITION_NOTES = {
    "dais_lci_1":   "At slow devices, 1.08 V and -40 C, a 300 ps input edge exceeds the stress limit.",
    "dais_nand2_1": "At typical devices, 1.32 V and -40 C, 10 ps input edges exceed the stress limit.",
}
NOT_RUN    = "not run"


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


FAILURES = kit_bench.FAILURES + (DatasheetError,)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    command:  str
    date:     str
    output:   str


def file_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Ledger:
    """Runs in the order the datasheet first cites them."""

    def __init__(self):
        self.runs = []

    def cite(self, run):
        if run is None:
            return NOT_RUN
        if run not in self.runs:
            self.runs.append(run)
        return str(self.runs.index(run) + 1)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def harness_data(cell, corner, folder):
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise DatasheetError(f"no {shown(path)}, run make char")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("corner") != corner:
        raise DatasheetError(f"{shown(path)} holds {data.get('cell')} at {data.get('corner')}")
    for key in ("slews", "loads", "arcs", "leakage", "vdd", "temperature"):
        if key not in data:
            raise DatasheetError(f"{shown(path)} has no {key}")
    run = Run(f"python3 -m dais.char {cell} --corner {corner}", file_date(path), shown(path))
    return data, run


def pins(cell, ports):
    directions = spice.pin_directions(ROOT / SCHEMATIC.format(cell=cell), cell)
    if list(directions) != ports:
        raise DatasheetError(f"{cell} ports {ports} differ from the schematic's {list(directions)}")
    inputs = signals(ports, directions, "I")
    outputs = signals(ports, directions, "O")
    return directions, inputs, outputs


def configuration(name):
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"no sign-off configuration {shown(path)}")
    settings = tomllib.loads(path.read_text())
    # Included files add their corners and rows to the configuration's own
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        if not (ROOT / name).is_file():
            raise DatasheetError(f"{shown(path)} includes {name}, which does not exist")
        for key, value in tomllib.loads((ROOT / name).read_text()).items():
            if isinstance(value, list):
                settings[key] = settings.get(key, []) + value
    # A configuration's own corner entry adds its Liberty to a locked corner
    corners = list(dict.fromkeys(corner["name"] for corner in settings.get("corner", [])))
    return settings, corners


def spec_values(path):
    figures = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{shown(path)}:{number}: unparsed row") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{shown(path)}:{number}: {row['row']} is {row['value']}")
            figures.setdefault((row["row"], row["where"]), []).append(value)
    return figures


@dataclass(frozen=True)
class StressRow:
    label:  str
    corner: str
    value:  float
    limit:  str
    run:    Run


def stress_rows(cell, signoff=SIGNOFF, configurations=CONFIGURATIONS, command=STRESS_COMMAND):
    """Figures of every spec row of the cell's own stress bench. A row
    whose sign-off run has not been made has no value and no run."""
    rows = []
    for name in configurations:
        settings, corners = configuration(name)
        benches = [bench["name"] for bench in settings.get("bench", [])
                   if bench.get("cell") == cell and command in bench.get("command", "")]
        path = Path(signoff) / name / "spec" / "values.csv"
        figures, run = None, None
        if path.is_file():
            figures = spec_values(path)
            run = Run(f"signoff run signoff/{name}.toml", file_date(path), shown(path))
        for spec in settings.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if figure not in STRESS or bench not in benches:
                continue
            bound = (f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}")
            for corner in spec.get("corners", corners):
                value = None
                if figures is not None:
                    found = figures.get((spec["name"], corner), [])
                    if len(found) != 1:
                        raise DatasheetError(f"{shown(path)} holds {len(found)} figures "
                                             f"{spec['name']} at {corner}")
                    value = found[0]
                rows.append(StressRow(STRESS[figure], corner, value, bound, run))
    order = list(STRESS.values())
    return sorted(rows, key=lambda row: (order.index(row.label), CORNER_ORDER.index(row.corner)))


@dataclass(frozen=True)
class DriveRow:
    edge:     str
    corner:   str
    rising:   float
    falling:  float
    headroom: float
    run:      Run


def drive_rows(cell, signoff=SIGNOFF, configurations=CONFIGURATIONS):
    """Rail skew of the converter and headroom of the dais_inv_1 that it
    drives, at every A edge of the drive bench. A corner whose sign-off
    run has not been made has no row."""
    if cell != DRIVER:
        return []
    rows = []
    for name in configurations:
        settings, corners = configuration(name)
        benches = [bench["name"] for bench in settings.get("bench", [])
                   if bench.get("cell") == DRIVE_CELL and DRIVE_COMMAND in bench.get("command", "")]
        for bench in benches:
            for corner in corners:
                path = Path(signoff) / name / "spec" / bench / corner / DRIVE_LOG
                if not path.is_file():
                    continue
                figures = dict(match.groups() for match in map(FIGURE_LINE.match, path.read_text().splitlines())
                               if match)
                run = Run(f"signoff run signoff/{name}.toml", file_date(path), shown(path))
                edges = sorted({match.group(1) for match in map(EDGE_KEY.match, figures) if match},
                               key=lambda edge: int(edge[1:]))
                if not edges:
                    raise DatasheetError(f"{shown(path)} holds no rail skew")
                for edge in edges:
                    try:
                        values = [float(figures[f"{edge}_{key}"])
                                  for key in ("skew_rise_ps", "skew_fall_ps", "cell_headroom_mv")]
                    except (KeyError, ValueError):
                        raise DatasheetError(f"{shown(path)} lacks a figure of {edge}") from None
                    rows.append(DriveRow(edge, corner, *values, run))
    return sorted(rows, key=lambda row: (int(row.edge[1:]), CORNER_ORDER.index(row.corner)))


def leakage_run(cell, corner, temperature, netlist, folder):
    """Supply currents of every input state at one corner and temperature."""
    folder = ngspice.prepare(folder)
    header, vdd = ngspice.corner_header(folder, corner, temperature)
    return char.leakage(cell, netlist, folder, header, vdd)


def kit_equivalent(cell, inputs):
    """The kit cell of the same function, or None for a cell that the kit lacks."""
    kit_cell = KIT_EQUIVALENT.get(cell)
    if kit_cell is None:
        return None
    loaded = kit_bench.load(kit_cell)
    names = [signal.name for signal in inputs]
    if sorted(loaded.inputs) != sorted(names):
        raise DatasheetError(f"{kit_cell} inputs {loaded.inputs} do not match the signals {names} of {cell}")
    function = char.FUNCTIONS[cell].get("y")
    for state in char.legal_states(inputs):
        if function is None or char.evaluate(loaded.function, state) != char.evaluate(function, state):
            raise DatasheetError(f"{kit_cell} computes Y = {loaded.function}, {cell} Y = {function}")
    return kit_cell


def kit_figures(kit_cell, data):
    """The kit cell's Liberty figures at the typical point of the harness data."""
    kit = kit_bench.liberty_data(kit_cell, KIT_CORNER)
    for key, value in (("slew", data["slews"][char.MIDDLE]), ("load", data["loads"][char.MIDDLE]),
                       ("vdd", data["vdd"]), ("temperature", data["temperature"])):
        if kit[key] != value:
            raise DatasheetError(f"the {kit_cell} Liberty has {key} {kit[key]}, the harness data at "
                                 f"{data['corner']} {value}")
    return kit


def kit_shown(path):
    """A path of the kit from PDK_ROOT, which differs between machines."""
    path = Path(path).resolve()
    root = ngspice.kit_root().resolve()
    return f"$PDK_ROOT/{path.relative_to(root)}" if path.is_relative_to(root) else shown(path)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def table(heading, rows):
    """Markdown table with every column padded to one width."""
    cells = [list(heading)] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(heading))]

    def line(row):
        return "| " + " | ".join(item.ljust(width) for item, width in zip(row, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return [line(cells[0]), rule] + [line(row) for row in cells[1:]]


def picoseconds(value):
    return f"{value * 1e3:.1f}"


def nanoamperes(value):
    return f"{value:.3f}"


def typical(values):
    return values[char.MIDDLE][char.MIDDLE]


def supply_level(supply, vdd):
    return {"vss": 0.0, "vdd": vdd, "vddh": 2 * vdd}[supply]


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
def function_section(cell, inputs, outputs):
    names = [pin for signal in inputs + outputs for pin in signal.pins]
    rows = []
    for state in char.legal_states(inputs):
        row = []
        for signal in inputs:
            for pin in char.pins_of(signal):
                row.append(LEVELS[pin.kind][state[signal.name]])
        for signal in outputs:
            value = char.evaluate(char.FUNCTIONS[cell][signal.name], state)
            for pin in char.pins_of(signal):
                row.append(LEVELS[pin.kind][value])
        rows.append(row)
    functions = " and ".join(f"{name.upper()} = {expression.upper()}"
                             for name, expression in char.FUNCTIONS[cell].items())
    driven = [f"the {OUTPUTS[pin.kind]} {pin.name.upper()}" for signal in outputs for pin in char.pins_of(signal)]
    driven = ", ".join(driven[:-1]) + " and " + driven[-1] if len(driven) > 1 else driven[0]
    return ["## 1 Function", "",
            f"{cell} computes {functions} and drives the result on {driven}. The two rails of an "
            "input carry the same value, and a state in which they differ is outside the "
            "specification. The levels of every pin in each input state are listed below.", "",
            *table([name.upper() for name in names], rows), ""]


def conditions(cell):
    corners = [f"{name} ({values['vdd']:.2f} V, {values['temperature']} C)"
               for name, values in ngspice.CORNERS.items()]
    text = (f"The cell is specified at the corners {', '.join(corners[:-1])} and {corners[-1]} "
            "with VDDH at twice VDD, and at no other crossing of supply and temperature.")
    if cell in CONDITION_NOTES:
        text += " " + CONDITION_NOTES[cell]
    return text


def pin_section(cell, directions, inputs, outputs, corners, runs, ledger):
    rows = []
    for signal in inputs + outputs:
        for pin in char.pins_of(signal):
            low, high = LEVELS[pin.kind]
            rows.append([pin.name.upper(), DIRECTIONS[directions[pin.name]], KINDS[pin.kind], low, high])
    supplies = []
    for supply in SUPPLIES:
        levels = [f"{supply_level(supply, data['vdd']):.2f}" for data in corners]
        supplies.append([supply.upper(), DIRECTIONS[directions[supply]], *levels])
    cited = " and ".join(ledger.cite(run) for run in runs)
    notes = [DRIVER_NOTES[cell], ""] if cell in DRIVER_NOTES else []
    limits = limits_text(corners[0]) if "pins" in corners[0] else None
    if limits is not None:
        full, rails, transition = limits
        notes = [f"Y may drive at most {full:g} pF and YL and YH at most {rails:g} pF each, and every "
                   f"input may take transitions up to {transition:g} ns (20 to 80 %). These are the "
                   "max_capacitance and max_transition of the Liberty, and the load bench holds the "
                   "stress limit there at tt, ss and ff (Section 6).", ""] + notes
    return ["## 2 Pins", "",
            "The signal pins are listed below with the direction of the schematic's PININFO line "
            "and the level of each logic value.", "",
            *table(["pin", "direction", "swing", "logic 0", "logic 1"], rows), "",
            *notes,
            f"The supplies take the voltages below at the corners of runs {cited}. "
            "VDD also biases the gates of the cascode. While VDD ramps, VDDH must stay between "
            "0.1 V below and 0.3 V above VDD, and at power-down VDDH falls back to VDD first. "
            + conditions(cell), "",
            *table(["supply", "direction", *(f"{data['corner']} (V)" for data in corners)], supplies), ""]


def area_section(cell, schematic, lef_run, ledger):
    width, height = lef.read_size(ROOT / LEF.format(cell=cell), cell)
    rows = [[cell, f"{width:.2f}", f"{height:.2f}", f"{width * height:.2f}", ledger.cite(lef_run)]]
    models = " and ".join(sorted({device.model for device in schematic.devices}))
    return ["## 3 Area", "",
            f"The size of {cell} is the SIZE of its LEF macro.", "",
            *table(["cell", "width (um)", "height (um)", "area (um²)", "run"], rows), "",
            f"The schematic holds {len(schematic.devices)} MOSFETs ({models}).", ""]


def timing_section(corners, runs, ledger):
    first = corners[0]
    slew, load = first["slews"][char.MIDDLE], first["loads"][char.MIDDLE]
    rows = []
    for arc_index, arc in enumerate(first["arcs"]):
        for data, run in zip(corners, runs):
            chosen = [item for item in data["arcs"] if (item["from"], item["to"]) == (arc["from"], arc["to"])]
            if len(chosen) != 1:
                raise DatasheetError(f"{data['corner']} has {len(chosen)} arcs {arc['from']} to {arc['to']}")
            if data["slews"][char.MIDDLE] != slew or data["loads"][char.MIDDLE] != load:
                raise DatasheetError(f"the grids of {first['corner']} and {data['corner']} differ")
            item = chosen[0]
            rows.append([f"{item['from']} to {item['to']}", data["corner"],
                         *(picoseconds(typical(item[name]))
                           for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                         ledger.cite(run)])
    return ["## 4 Timing", "",
            f"Delay and transition are given below at the typical point of the characterisation "
            f"grid, an input transition of {slew} ns and a load of {load} pF on every output. A "
            "delay runs from the 50 % crossing of the input rail to that of the output, and a "
            "transition from 20 to 80 % of the output swing. Rise and fall name the output edge.", "",
            *table(["arc", "corner", "rise delay (ps)", "fall delay (ps)", "rise transition (ps)",
                    "fall transition (ps)", "run"], rows), ""]


def rail_pairs(data):
    """(low arc, high arc) of every input rail pair driving an output rail pair."""
    arcs = {(item["from"], item["to"]): item for item in data["arcs"]}
    pairs = []
    for (source, target), item in arcs.items():
        if source.endswith("L") and target.endswith("L"):
            partner = arcs.get((source[:-1] + "H", target[:-1] + "H"))
        elif target.endswith("L"):
            # a full-swing input drives both rails of its output
            partner = arcs.get((source, target[:-1] + "H"))
        else:
            continue
        if partner:
            pairs.append((item, partner))
    return pairs


def drive_lines(rows, ledger):
    if not rows:
        return []
    body = [[f"{int(row.edge[1:]) / 1000:.2f}", row.corner, f"{row.rising:.1f}", f"{row.falling:.1f}",
             f"{row.headroom:.1f}", ledger.cite(row.run)] for row in rows]
    return [f"YL follows A below about VDD / 2 and YH above about 1.5 VDD, so the rails switch about "
            f"half an A edge apart. The rail skew below was measured with {DRIVE_CELL} driven from YL "
            f"and YH, with {LOAD_Y * 1e15:g} fF on its Y and {LOAD_RAILS * 1e15:g} fF on each of its "
            f"rails, at each A edge (0 to 100 %) of the drive bench, beside the transient headroom of "
            f"that {DRIVE_CELL}. A negative headroom exceeds the stress limit.", "",
            *table(["A edge (ns)", "corner", "A rising (ps)", "A falling (ps)",
                    f"{DRIVE_CELL} headroom (mV)", "run"], body), "",
            f"At ff, the 0.3 ns A edge also exceeds the stress limit when the Y of {DRIVE_CELL} carries "
            f"0.035 pF, and a 0.35 ns edge exceeds it with 20 fF.", ""]


def skew_section(corners, runs, ledger, drive=()):
    rows = []
    for data, run in zip(corners, runs):
        for low, high in rail_pairs(data):
            rows.append([f"{low['from']} and {high['from']}", f"{low['to']} to {high['to']}", data["corner"],
                         picoseconds(typical(low["cell_rise"]) - typical(high["cell_rise"])),
                         picoseconds(typical(low["cell_fall"]) - typical(high["cell_fall"])),
                         ledger.cite(run)])
    if not rows:
        raise DatasheetError("no pair of rail arcs to take a skew from")
    return ["## 5 Rail skew", "",
            "The skew of the output rails is the delay to the low rail less the delay to the high "
            "rail, with both rails of one input switching together, at the typical point of Section 4. "
            "A negative skew means that the low rail crosses first.", "",
            *table(["inputs", "outputs", "corner", "output rising (ps)", "output falling (ps)", "run"], rows), "",
            *drive_lines(drive, ledger)]


def listed(values, unit):
    texts = [f"{value:g}" for value in values]
    return (" and ".join(texts) if len(texts) < 3 else ", ".join(texts[:-1]) + " and " + texts[-1]) + f" {unit}"


def stimulus(inputs, outputs):
    """The edges and loads of the stress bench's own runs."""
    full_swing = bool(inputs) and all(signal.full for signal in inputs)
    edges = listed([edge * 1e9 for edge in (FULL_EDGES if full_swing else EDGES)], "ns")
    if any(signal.full for signal in outputs):
        loads = " and with ".join(f"{load_y * 1e15:g} fF on Y and {load_rails * 1e15:g} fF on each rail"
                                  for load_y, load_rails in LOAD_EXTREMES)
    else:
        loads = f"{listed([load_rails * 1e15 for _, load_rails in LOAD_EXTREMES], 'fF')} on each rail"
    return (f"The rows of the stress bench switch the inputs through every transition with ideal "
            f"ramps of {edges} (0 to 100 %), with {loads}.")


def limits_text(data):
    """The loads and input transition that the Liberty allows."""
    pins = data["pins"]
    full = [pin["max_capacitance"] for name, pin in pins.items()
            if pin["direction"] == "output" and not name.endswith(("L", "H"))]
    rails = [pin["max_capacitance"] for name, pin in pins.items()
             if pin["direction"] == "output" and name.endswith(("L", "H"))]
    transitions = [pin["max_transition"] for pin in pins.values()
                   if pin["direction"] == "input" and "max_transition" in pin]
    if not full or not rails or not transitions:
        return None
    return max(full), max(rails), max(transitions)


def stress_section(rows, ledger, limit_rows=(), limits=None, stimulus_text=None):
    lines = ["## 6 Stress", "",
             "The stress rows of sign-off are listed below. Headroom is the distance of the worst "
             "device terminal pair from its limit, which is VDD + 0.30 V during transitions (with "
             "the caps of 1.50 V from drain to source and 1.65 V across the gate) and VDD + 0.12 V "
             "after a dwell in each state. Forward bias is the worst body-source or body-drain "
             f"junction over the same runs. A row whose sign-off run has not been made reads {NOT_RUN}.", ""]
    if stimulus_text:
        lines += [stimulus_text, ""]
    if limits is not None:
        full, rails, transition = limits
        light = load_bench.LIGHT * 1e15
        lines += [f"The rows of the load bench switch each input with a {transition:g} ns transition "
                  f"(20 to 80 %) into {full:g} pF on Y with {light:g} fF on each rail, into {rails:g} pF on "
                  f"each rail with {light:g} fF on Y, and through an extracted {load_bench.DRIVER} into "
                  f"{full:g} pF on Y. "
                  "These are the limits of Section 2.", ""]
    body = []
    for bench, chosen in (("stress", rows), ("load", limit_rows if limits is not None else ())):
        for row in chosen:
            value = NOT_RUN if row.value is None else f"{row.value:.1f}"
            body.append([bench, row.label, row.corner, value, row.limit, ledger.cite(row.run)])
    if not body:
        raise DatasheetError("no stress row names this cell")
    return lines + table(["bench", "check", "corner", "figure (mV)", "limit (mV)", "run"], body) + [""]


def leakage_section(inputs, sets, ledger):
    """sets holds (corner, temperature, entries, run) in table order."""
    states = list(char.legal_states(inputs))
    known = {char.when(state, inputs) for state in states}
    rows = []
    for state in states:
        when = char.when(state, inputs)
        label = ", ".join(f"{signal.name.upper()} = {int(state[signal.name])}" for signal in inputs)
        for corner, temperature, entries, run in sets:
            chosen = [entry for entry in entries if entry["when"] == when]
            if len(chosen) != 1:
                raise DatasheetError(f"{corner} at {temperature} C has {len(chosen)} leakage states {when}")
            currents = chosen[0]["currents"]
            rows.append([label, corner, str(temperature),
                         *(nanoamperes(currents[supply]) for supply in ("VDD", "VDDH", "VSS")),
                         ledger.cite(run)])
    for corner, temperature, entries, _ in sets:
        extra = sorted({entry["when"] for entry in entries} - known)
        if extra:
            raise DatasheetError(f"{corner} at {temperature} C has leakage states {extra} outside the function")
    return ["## 7 Leakage", "",
            "Leakage is the current drawn from VDD and VDDH and returned to VSS in each static input "
            "state, from an operating point of the extracted netlist. A negative figure flows into "
            "the supply.", "",
            *table(["state", "corner", "temperature (C)", "VDD (nA)", "VDDH (nA)", "VSS (nA)", "run"], rows), ""]


def kit_arcs(inputs, outputs):
    """Arcs of the cell from the low rail of its first input to the
    full-swing output and to the low rail of that output."""
    source = (inputs[0].low or inputs[0].full).upper()
    targets = [signal.full for signal in outputs if signal.full] + [signal.low for signal in outputs if signal.low]
    return [(source, target.upper()) for target in targets]


def comparison_section(cell, inputs, outputs, data, data_run, lef_run, kit, kit_run, ledger, kit_root):
    """The cell beside the kit's equivalent at tt, or the sentence that the
    kit has none."""
    lines = ["## 8 Comparison with the kit cell", ""]
    if kit is None:
        return lines + [f"The kit's sg13g2_stdcell library holds no cell equivalent to {cell}, "
                        "so the cell is not compared with the kit.", ""]
    kit_cell = kit["cell"]
    width, height = lef.read_size(ROOT / LEF.format(cell=cell), cell)
    kit_width, kit_height = lef.read_size(kit_root / ngspice.KIT / KIT_LEF, kit_cell)
    data_cited, kit_cited = ledger.cite(data_run), ledger.cite(kit_run)

    def row(label, value, cited, kit_value, source, text):
        if not kit_value > 0:
            raise DatasheetError(f"{kit_cell} {label} is {kit_value}, which is not positive")
        return [label, text(value), cited, text(kit_value), source, f"{value / kit_value:.1f}"]

    rows = [row("area (um²)", width * height, ledger.cite(lef_run), kit_width * kit_height, "kit LEF",
                lambda value: f"{value:.2f}")]
    arcs = {(item["from"], item["to"]): item for item in data["arcs"]}
    for source, target in kit_arcs(inputs, outputs):
        if (source, target) not in arcs:
            raise DatasheetError(f"the harness data at {data['corner']} hold no arc {source} to {target}")
        for figure, label in KIT_FIGURES:
            rows.append(row(f"{source} to {target} {label} (ps)", typical(arcs[(source, target)][figure]),
                            data_cited, kit["arc"][figure], kit_cited, picoseconds))

    for state in char.legal_states(inputs):
        when = char.when(state, inputs)
        chosen = [entry for entry in data["leakage"] if entry["when"] == when]
        kit_chosen = [entry for entry in kit["leakage"]
                      if entry["state"] == {name: int(value) for name, value in state.items()}]
        if len(chosen) != 1 or len(kit_chosen) != 1:
            raise DatasheetError(f"{cell} has {len(chosen)} and {kit_cell} {len(kit_chosen)} leakage "
                                 f"states {when} at {data['corner']}")
        label = ", ".join(f"{signal.name.upper()} = {int(state[signal.name])}" for signal in inputs)
        currents = chosen[0]["currents"]
        rows.append(row(f"leakage {label} (nA)", currents["VDD"] + currents["VDDH"], data_cited,
                        kit_chosen[0]["current"], kit_cited, nanoamperes))
        rows.append(row(f"leakage power {label} (pW)", chosen[0]["power"], data_cited,
                        kit_chosen[0]["power"] * 1e12, kit_cited, lambda value: f"{value:.1f}"))

    arc = kit["arc"]
    side = " and ".join(f"{pin} at {value}" for pin, value in arc["side"].items())
    held = f" with {side}" if side else ""
    return lines + [
        f"{cell} is compared below with {kit_cell}, the cell of the same function in the kit's "
        f"sg13g2_stdcell library. The kit cell's figures are read from the kit's own Liberty at "
        f"{data['corner']} ({kit['vdd']:.2f} V and {kit['temperature']} C), at the input transition "
        f"and load of Section 4, and its transitions are converted to 20 to 80 % as for a straight "
        f"edge. Note that {cell} drives that load on each of its outputs at once. The kit cell's "
        f"figures are those of its arc {arc['from']} to {arc['to']}{held}, and its area is the SIZE "
        f"of its macro in the kit's LEF. The leakage of {cell} is the current drawn from VDD and "
        f"VDDH together, and its leakage power is that of all supplies and inputs. The kit cell's "
        f"leakage power is that of its Liberty state, and its current is that power over VDD. The "
        f"ratio is the figure of {cell} over that of {kit_cell}.", "",
        *table(["figure", cell, "run", kit_cell, "run", "ratio"], rows), ""]


def runs_section(ledger):
    rows = [[str(index), f"`{run.command}`", run.date, run.output]
            for index, run in enumerate(ledger.runs, start=1)]
    return ["## 9 Runs", "",
            "Every figure above names one of the runs below. A date is the modification date of "
            "the run's output, and for the runs of the generator it is the day of generation.", "",
            *table(["run", "command", "date", "output"], rows), ""]


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------
def banner(cell):
    rule = "<!-- " + "-" * 70 + " -->"
    title = f"{cell}.md  Datasheet generated by {GENERATOR}"
    return [rule, f"<!-- {title.ljust(70)} -->", rule, ""]


def datasheet(cell, char_folder=CHAR, signoff=SIGNOFF, runs=RUNS, netlist=None):
    if cell not in char.FUNCTIONS:
        raise DatasheetError(f"{cell} has no function in the harness")
    netlist = Path(netlist or ROOT / NETLIST.format(cell=cell))
    corners, corner_runs = zip(*(harness_data(cell, corner, char_folder) for corner in CORNERS))
    schematic = spice.read_netlist(ROOT / SCHEMATIC.format(cell=cell), cell)
    directions, inputs, outputs = pins(cell, schematic.ports)
    kit_cell = kit_equivalent(cell, inputs)
    stress = stress_rows(cell, signoff)
    limit_rows = stress_rows(cell, signoff, command=LOAD_COMMAND)
    if not netlist.is_file():
        raise DatasheetError(f"no netlist {shown(netlist)}, run make extract")
    lef_path = ROOT / LEF.format(cell=cell)
    if not lef_path.is_file():
        raise DatasheetError(f"no {shown(lef_path)}, run make lef-commit")
    lef_run = Run(f"{lef.GENERATOR} {cell}", file_date(lef_path), shown(lef_path))

    # leakage at the temperatures the harness does not run
    today = datetime.date.today().isoformat()
    sets = []
    for data, run in zip(corners, corner_runs):
        for temperature in TEMPERATURES:
            if temperature == data["temperature"]:
                sets.append((data["corner"], temperature, data["leakage"], run))
                continue
            folder = Path(runs) / cell / f"{data['corner']}_{temperature}C"
            entries = leakage_run(cell, data["corner"], temperature, netlist, folder)
            sets.append((data["corner"], temperature, entries,
                         Run(f"{GENERATOR} {cell}", today, shown(folder / "results.txt"))))

    # the kit's equivalent beside the harness data at tt
    data, data_run = next(pair for pair in zip(corners, corner_runs) if pair[0]["corner"] == KIT_CORNER)
    kit, kit_run = None, None
    if kit_cell is not None:
        kit = kit_figures(kit_cell, data)
        kit_run = Run(f"kit Liberty of {kit_cell}", file_date(kit["liberty"]), kit_shown(kit["liberty"]))

    ledger = Ledger()
    lines = banner(cell) + [f"# {cell}", ""]
    lines += function_section(cell, inputs, outputs)
    lines += pin_section(cell, directions, inputs, outputs, corners, corner_runs, ledger)
    lines += area_section(cell, schematic, lef_run, ledger)
    lines += timing_section(corners, corner_runs, ledger)
    lines += skew_section(corners, corner_runs, ledger, drive_rows(cell, signoff))
    limits = limits_text(corners[0])
    lines += stress_section(stress, ledger, limit_rows, limits, stimulus(inputs, outputs))
    lines += leakage_section(inputs, sets, ledger)
    lines += comparison_section(cell, inputs, outputs, data, data_run, lef_run, kit, kit_run, ledger,
                                ngspice.kit_root())
    lines += runs_section(ledger)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dais.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--char", type=Path, default=CHAR)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--netlist", help="netlist of the leakage runs (default build/extracted/CELL.spice)")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        netlist = arguments.netlist.format(cell=cell) if arguments.netlist else None
        text = datasheet(cell, arguments.char, arguments.signoff, arguments.runs, netlist)
        arguments.out.mkdir(parents=True, exist_ok=True)
        target = arguments.out / f"{cell}.md"
        target.write_text(text)
        print(f"{cell}: {shown(target)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"datasheet: {error}")
