# ----------------------------------------------------------------------
# kit_bench.py  Delay and leakage of a kit cell in ngspice
# ----------------------------------------------------------------------
"""Delay and transition of the first input's arc at the typical point of
the harness grid, and the VDD leakage of every input state, of a cell of
the kit's sg13g2_stdcell library simulated from the kit's own netlist.

    python3 -m dais.kit_bench CELL [CELL ...] [--corner tt] [--out build/kit] [--liberty]
"""

import argparse
import itertools
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from dais import char, liberty, ngspice, spice

ROOT       = Path(__file__).resolve().parent.parent
OUTPUT     = ROOT / "build" / "kit"
LIBRARY    = Path("libs.ref") / "sg13g2_stdcell"
NETLIST    = LIBRARY / "spice" / "sg13g2_stdcell.spice"
SCHEMATIC  = LIBRARY / "cdl" / "sg13g2_stdcell.cdl"
SUPPLIES   = ("vdd", "vss")
RESULTS    = "results.txt"
KEY        = "arc"

# ----------------------------------------------------------------------
# Typical point
# ----------------------------------------------------------------------
SLEW       = char.SLEWS[char.MIDDLE]        # ns, 20 to 80 %
LOAD       = char.LOADS[char.MIDDLE]        # pF
WINDOW     = (9.0, 0.0, 110)                # settle window, ns and ns per pF of load
FIGURES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AGREEMENT  = 0.20                           # largest relative departure from the Liberty

# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------
# Function of the output in the kit's input pin names
FUNCTIONS = {
    "sg13g2_inv_1":    "!a",
    "sg13g2_nand2_1":  "!(a&b)",
    "sg13g2_nor2_1":   "!(a|b)",
}

# Kit Liberty of each corner, at the supply and temperature of ngspice.CORNERS
LIBERTIES = {
    "tt":  LIBRARY / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss":  LIBRARY / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff":  LIBRARY / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class KitError(Exception):
    """A kit cell, run or measurement that the bench cannot use."""


FAILURES = char.FAILURES + (KitError, liberty.LibertyError)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class KitCell:
    name:      str
    ports:     list         # in the order of the simulated netlist
    inputs:    list         # input pins in port order
    output:    str
    function:  str
    netlist:   Path


def load(name):
    if name not in FUNCTIONS:
        raise KitError(f"{name} is not a kit cell of the bench, which knows {', '.join(FUNCTIONS)}")
    library = ngspice.kit_root() / ngspice.KIT
    netlist = library / NETLIST
    directions = spice.pin_directions(library / SCHEMATIC, name)
    ports = spice.subcircuit_ports(netlist, name)
    if sorted(ports) != sorted(directions):
        raise KitError(f"{name}: ports {ports} of {netlist.name} differ from the schematic's {list(directions)}")
    if any(directions.get(supply) != "B" for supply in SUPPLIES):
        raise KitError(f"{name} lacks one of the supplies {', '.join(SUPPLIES)}")
    inputs = [port for port in ports if directions[port] == "I"]
    outputs = [port for port in ports if directions[port] == "O"]
    if len(outputs) != 1 or not inputs:
        raise KitError(f"{name} has {len(inputs)} inputs and {len(outputs)} outputs, "
                       "the bench takes one output")
    char.evaluate(FUNCTIONS[name], {pin: False for pin in inputs})
    return KitCell(name, ports, inputs, outputs[0], FUNCTIONS[name], netlist)


def side_state(cell):
    """The one state of the other inputs under which the first input
    switches the output."""
    toggled, others = cell.inputs[0], cell.inputs[1:]
    found = []
    for values in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, values))
        if char.evaluate(cell.function, {**state, toggled: False}) \
                != char.evaluate(cell.function, {**state, toggled: True}):
            found.append(state)
    if len(found) != 1:
        raise KitError(f"{cell.name}: {toggled.upper()} switches the output under {len(found)} "
                       "states of the other inputs, the bench takes exactly one")
    return found[0]


def states(cell):
    for values in itertools.product((False, True), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, values))


def when(state):
    return "&".join(pin.upper() if value else "!" + pin.upper() for pin, value in state.items())


def state_key(state):
    return "leak_" + "".join(str(int(value)) for value in state.values())


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def setting(cell, vdd, state, toggled=None):
    lines = []
    for pin in cell.inputs:
        if pin == toggled:
            lines += [f"alterparam base_{pin} = 0", f"alterparam swing_{pin} = {vdd!r}"]
        else:
            lines += [f"alterparam base_{pin} = {vdd if state[pin] else 0!r}", f"alterparam swing_{pin} = 0"]
    return lines


def transient_lines(cell, vdd, side):
    """One transient with the first input rising then falling, measured
    with the thresholds of dais.char: delay from 50 % to 50 % of VDD,
    transition from 20 to 80 % of the output swing."""
    first, second, stop = char.timeline(WINDOW, SLEW, LOAD)
    toggled = cell.inputs[0]
    middle = vdd / 2
    lower, upper = 0.2 * vdd, 0.8 * vdd
    lines = setting(cell, vdd, side, toggled)
    lines += ["reset", f"tran {char.TMAX!r} {stop!r} 0 {char.TMAX!r}"]
    names = []
    for edge, cross, at, value in (("first", "rise", first, True), ("second", "fall", second, False)):
        direction = "rise" if char.evaluate(cell.function, {**side, toggled: value}) else "fall"
        start, end = (lower, upper) if direction == "rise" else (upper, lower)
        lines.append(f"meas tran d_{edge} trig v({toggled}) val={middle!r} {cross}=1 td={at!r} "
                     f"targ v({cell.output}) val={middle!r} {direction}=1 td={at!r}")
        lines.append(f"meas tran t_{edge} trig v({cell.output}) val={start!r} {direction}=1 td={at!r} "
                     f"targ v({cell.output}) val={end!r} {direction}=1 td={at!r}")
        names += [f"d_{edge}", f"t_{edge}"]
    lines += [f'echo "{KEY} {name} $&{name}" >> {RESULTS}' for name in names]
    return lines + ["destroy all"]


def leakage_lines(cell, vdd, state):
    key = state_key(state)
    return setting(cell, vdd, state) + [
        "reset", "op",
        "let i_vvdd = i(vvdd)",
        f'echo "{key} i_vvdd $&i_vvdd" >> {RESULTS}',
        "destroy all"]


def deck_text(cell, header, vdd, side):
    first, second, stop = char.timeline(WINDOW, SLEW, LOAD)
    sources = []
    for pin in cell.inputs:
        sources += [f".param base_{pin} = 0 swing_{pin} = 0",
                    f"V{pin} {pin} 0 pwl(0 {{base_{pin}}} {{first}} {{base_{pin}}} "
                    f"{{first + edge}} {{base_{pin} + swing_{pin}}} {{second}} {{base_{pin} + swing_{pin}}} "
                    f"{{second + edge}} {{base_{pin}}})"]
    body = transient_lines(cell, vdd, side)
    for state in states(cell):
        body += leakage_lines(cell, vdd, state)
    return "\n".join([
        f"{cell.name} kit cell bench",
        f".include {Path(header).resolve()}",
        f".include {cell.netlist}",
        f".param edge = {char.ramp(SLEW)!r} first = {first!r} second = {second!r} "
        f"load = {LOAD * 1e-12!r}",
        "VVSS vss 0 0",
        "VVDD vdd 0 {vdd}",
        *sources,
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        f"C{cell.output} {cell.output} 0 {{load}}",
        ".options reltol=1e-4",
        ".control",
        *body,
        ".endc",
        ".end",
    ]) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def assemble(cell, corner, vdd, side, values):
    """Figures in ns and nA from the measurements of one run."""
    toggled = cell.inputs[0]
    rises_first = char.evaluate(cell.function, {**side, toggled: True})
    rise, fall = ("first", "second") if rises_first else ("second", "first")
    arc = {"from": toggled.upper(), "to": cell.output.upper(),
           "side": {pin.upper(): int(value) for pin, value in side.items()}}
    measured = values.get(KEY, {})
    for figure, name in (("cell_rise", f"d_{rise}"), ("cell_fall", f"d_{fall}"),
                         ("rise_transition", f"t_{rise}"), ("fall_transition", f"t_{fall}")):
        if name not in measured:
            raise KitError(f"{cell.name}: no measurement {name}")
        arc[figure] = measured[name] * 1e9
        if arc[figure] <= 0:
            raise KitError(f"{cell.name}: {figure} is {arc[figure]:.4g} ns, which is not positive")

    leakage = []
    for state in states(cell):
        key = state_key(state)
        if "i_vvdd" not in values.get(key, {}):
            raise KitError(f"{cell.name}: no leakage of state {when(state)}")
        current = -values[key]["i_vvdd"] * 1e9
        if current <= 0:
            raise KitError(f"{cell.name}: VDD leakage of state {when(state)} is {current:.4g} nA, "
                           "which is not positive")
        leakage.append({"when": when(state), "state": {pin: int(value) for pin, value in state.items()},
                        "current": current})

    extra = sorted(set(values) - {KEY} - {state_key(state) for state in states(cell)})
    if extra:
        raise KitError(f"{cell.name}: results hold the unknown keys {', '.join(extra)}")
    return {"cell": cell.name, "corner": corner, "vdd": vdd,
            "temperature": ngspice.CORNERS[corner]["temperature"],
            "slew": SLEW, "load": LOAD, "arc": arc, "leakage": leakage}


def run(name, corner="tt", output=OUTPUT):
    """Simulate one kit cell in build/kit/CELL/CORNER and write CELL.json there."""
    cell = load(name)
    side = side_state(cell)
    folder = ngspice.prepare(Path(output) / name / corner)
    header, vdd = ngspice.corner_header(folder, corner)
    (folder / "deck.cir").write_text(deck_text(cell, header, vdd, side))
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    ngspice.simulate(folder, raw=None)
    data = assemble(cell, corner, vdd, side, char.read_results(results))
    (folder / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    return data


def figures_path(name, corner="tt", output=OUTPUT):
    return Path(output) / name / corner / f"{name}.json"


# ----------------------------------------------------------------------
# Liberty cross-check
# ----------------------------------------------------------------------
def liberty_figures(name, corner="tt", path=None):
    """The bench's four figures as the kit's Liberty gives them at the
    typical point, in ns and in the bench's 20 to 80 % terms."""
    cell = load(name)
    library, path = liberty_library(corner, path)
    levels = liberty.thresholds(library)
    arc = liberty.timing_arc(library, name, cell.output.upper(), cell.inputs[0].upper())
    figures = {}
    for figure in FIGURES:
        output_edge = "rise" if "rise" in figure else "fall"
        input_edge = output_edge if arc.sense == "positive_unate" else \
            {"rise": "fall", "fall": "rise"}[output_edge]
        for kind, edge in (("input", input_edge), ("output", output_edge)):
            if levels[edge][kind] != 50:
                raise KitError(f"{Path(path).name}: {kind}_threshold_pct_{edge} is {levels[edge][kind]}, "
                               "the bench measures delay at 50 %")

        # The library indexes the time a straight ramp takes between its own
        # slew thresholds, derated. Its output transitions are converted back
        # to 20 to 80 % as if the output edge were straight too.
        source, target = levels[input_edge], levels[output_edge]
        slew = char.ramp(SLEW) * 1e9 * (source["upper"] - source["lower"]) / 100 * source["derate"]
        value = liberty.lookup(arc.tables[figure], slew, LOAD)
        if figure.endswith("transition"):
            value *= char.SLEW_SHARE * 100 / (target["upper"] - target["lower"]) / target["derate"]
        figures[figure] = value
    return figures


POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}


def liberty_library(corner="tt", path=None):
    """The kit's Liberty of a corner, checked against the corner's supply
    and temperature."""
    if path is None:
        if corner not in LIBERTIES:
            raise KitError(f"no kit Liberty of corner {corner!r}")
        path = ngspice.kit_root() / ngspice.KIT / LIBERTIES[corner]
    library = liberty.read_library(path)
    for key, value in (("nom_voltage", ngspice.CORNERS[corner]["vdd"]),
                       ("nom_temperature", ngspice.CORNERS[corner]["temperature"])):
        if liberty.attribute(library, key) != value:
            raise KitError(f"{Path(path).name}: {key} is {liberty.attribute(library, key)}, "
                           f"the bench runs {corner} at {value}")
    return library, Path(path)


def state_of(text, cell, where):
    """Input state of a Liberty when string such as !A&B or A*!B. A term of
    the output must agree with the cell's function."""
    state, output = {}, None
    for term in text.replace("*", "&").split("&"):
        term = term.strip()
        pin = term.lstrip("!").strip().lower()
        value = 0 if term.startswith("!") else 1
        if term.count("!") > 1 or pin in state or (pin == cell.output and output is not None):
            raise KitError(f"{where}: when {text!r} is not a state of the inputs {', '.join(cell.inputs)}")
        if pin == cell.output:
            output = value
        elif pin in cell.inputs:
            state[pin] = value
        else:
            raise KitError(f"{where}: when {text!r} is not a state of the inputs {', '.join(cell.inputs)}")
    if set(state) != set(cell.inputs):
        raise KitError(f"{where}: when {text!r} leaves out an input")
    state = {pin: state[pin] for pin in cell.inputs}
    if output is not None and output != int(char.evaluate(cell.function, state)):
        raise KitError(f"{where}: when {text!r} gives an output that the function does not")
    return state


def liberty_leakage(name, corner="tt", path=None):
    """Leakage power in W and current in nA from VDD of every input state,
    as the kit's Liberty gives them."""
    cell = load(name)
    library, path = liberty_library(corner, path)
    unit = liberty.text_of(library.get("leakage_power_unit"))
    if unit not in POWER_UNITS:
        raise KitError(f"{path.name}: leakage_power_unit {unit!r} is not a power unit")
    groups = [group for group in library.get_groups("cell") if group.args and group.args[0] == name]
    if len(groups) != 1:
        raise KitError(f"{path.name} holds {len(groups)} cells {name}")
    vdd = ngspice.CORNERS[corner]["vdd"]
    found = {}
    for group in groups[0].get_groups("leakage_power"):
        where = f"{path.name} {name}"
        state = state_of(liberty.text_of(group.get("when")), cell, where)
        power = liberty.attribute(group, "value") * POWER_UNITS[unit]
        if not power > 0:
            raise KitError(f"{where}: leakage of {when(state)} is {power!r} W, which is not positive")
        if tuple(state.values()) in found:
            raise KitError(f"{where}: two leakage groups give the state {when(state)}")
        found[tuple(state.values())] = {"when": when(state), "state": state, "power": power,
                                        "current": power / vdd * 1e9}
    missing = [when(state) for state in states(cell) if tuple(int(v) for v in state.values()) not in found]
    if missing:
        raise KitError(f"{path.name} gives {name} no leakage of {', '.join(missing)}")
    return [found[tuple(int(v) for v in state.values())] for state in states(cell)]


def liberty_data(name, corner="tt", path=None):
    """The kit cell's figures at the typical point, all from its Liberty,
    in the shape of a run's data."""
    cell = load(name)
    _, path = liberty_library(corner, path)
    side = side_state(cell)
    arc = {"from": cell.inputs[0].upper(), "to": cell.output.upper(),
           "side": {pin.upper(): int(value) for pin, value in side.items()}}
    arc.update(liberty_figures(name, corner, path))
    return {"cell": name, "corner": corner, "vdd": ngspice.CORNERS[corner]["vdd"],
            "temperature": ngspice.CORNERS[corner]["temperature"], "slew": SLEW, "load": LOAD,
            "arc": arc, "leakage": liberty_leakage(name, corner, path), "liberty": path}


def disagreements(measured, reference, tolerance=AGREEMENT):
    """Figures of a run that depart from the Liberty's by more than the
    tolerance, and rise and fall pairs whose order differs from its own."""
    faults = []
    for figure in FIGURES:
        for source, values in (("run", measured), ("Liberty", reference)):
            if not isinstance(values.get(figure), (int, float)) or not values[figure] > 0:
                raise KitError(f"the {source} gives {figure} as {values.get(figure)!r}")
        departure = measured[figure] / reference[figure] - 1
        if abs(departure) > tolerance:
            faults.append(f"{figure} is {departure * 100:+.1f} % from the Liberty")
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        if (measured[rise] - measured[fall]) * (reference[rise] - reference[fall]) < 0:
            faults.append(f"{rise} and {fall} are in the opposite order to the Liberty's")
    return faults


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def picoseconds(value):
    return f"{value * 1e3:7.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dais.kit_bench")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--liberty", action="store_true", help="print the kit Liberty's figures beside")
    arguments = parser.parse_args(argv)
    failed = 0
    for name in arguments.cells:
        data = run(name, arguments.corner, arguments.out)
        arc = data["arc"]
        print(f"{name} {arguments.corner}: {arc['from']} to {arc['to']} at {SLEW} ns and {LOAD} pF, "
              f"side {arc['side'] or 'none'}, written to {figures_path(name, arguments.corner, arguments.out)}")
        reference = liberty_figures(name, arguments.corner) if arguments.liberty else None
        for figure in FIGURES:
            line = f"  {figure:16} {picoseconds(arc[figure])} ps"
            if reference:
                line += (f"   Liberty {picoseconds(reference[figure])} ps"
                         f"   {(arc[figure] / reference[figure] - 1) * 100:+6.1f} %")
            print(line)
        for entry in data["leakage"]:
            print(f"  leakage {entry['when']:13} {entry['current']:8.4f} nA")
        if reference:
            faults = disagreements(arc, reference)
            print(f"  Liberty: {'; '.join(faults) if faults else f'agrees within {AGREEMENT:.0%}'}")
            failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"kit_bench: {error}")
