# ----------------------------------------------------------------------
# char.py  Characterisation of the row cells in ngspice
# ----------------------------------------------------------------------
"""Delay, transition, energy, pin capacitance and leakage of one cell at
one corner, from one ngspice session, written as build/char/CORNER/CELL.json.

    python3 -m dais.char CELL [CELL ...] --corner tt [--netlist build/extracted/{cell}.spice]
"""

import argparse
import itertools
import json
import math
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

from dais import lef, ngspice, spice
from dais.logic import FUNCTIONS, SUPPLIES, LogicError, Signal, evaluate, signals

ROOT     = Path(__file__).resolve().parent.parent
OUTPUT   = ROOT / "build" / "char"
NETLIST  = "build/extracted/{cell}.spice"
LEF      = "lef/{cell}.lef"

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
SLEWS       = (0.01, 0.04, 0.15, 0.6, 2.4)          # ns, 20 to 80 %
LOADS       = (0.005, 0.015, 0.035, 0.07, 0.12)     # pF
SLEW_SHARE  = 0.6                                   # 20 to 80 % of a straight ramp
TMAX        = 5e-12                                 # largest step
START       = 1e-9
MIDDLE      = 2                                     # grid index of the typical point

# ----------------------------------------------------------------------
# Settle windows
# ----------------------------------------------------------------------
# Time after each input edge in ns at a step input and no load, with the
# ns added per ns of input ramp and per pF of load. The full-swing stage
# of each cell sets its own shape, and assemble() holds delay plus
# transition to half the window at every grid point.
WINDOWS = {
    "dais_inv_1":   (5.0, 0.35,  20),
    "dais_lci_1":   (2.0, 0.80,  15),
    "dais_nand2_1": (7.2, 0.50,  45),
    "dais_nor2_1":  (7.5, 0.40, 100),
}

# ----------------------------------------------------------------------
# Pin limits
# ----------------------------------------------------------------------
# Largest Y load and rail load in pF and slowest input transition in ns
# (20 to 80 %) at which the load bench holds the stress limit at tt, ss
# and ff. dais_nand2_1 keeps only 1.6 mV at 0.07 pF and ff, and
# dais_inv_1 exceeds the limit at 0.1 pF (doc/load_limits.rst).
PIN_LIMITS = {
    "dais_inv_1":   {"full": 0.07, "rail": 0.12, "transition": 2.4},
    "dais_nand2_1": {"full": 0.05, "rail": 0.12, "transition": 2.4},
    "dais_nor2_1":  {"full": 0.12, "rail": 0.12, "transition": 2.4},
}


def pin_limit(cell, kind):
    """A cell's limit of one kind, or the grid's edge where none is set."""
    limits = PIN_LIMITS.get(cell)
    if limits is None:
        return {"full": LOADS[-1], "rail": LOADS[-1], "transition": None}[kind]
    value = limits[kind]
    edge = SLEWS[-1] if kind == "transition" else LOADS[-1]
    if not 0 < value <= edge:
        raise CharError(f"{cell}: {kind} limit {value} lies outside the grid's (0, {edge}]")
    return value


class CharError(Exception):
    """A cell, run or measurement that the harness cannot use."""


FAILURES = (CharError, LogicError, ngspice.NgspiceError, spice.NetlistError, lef.LefError)


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    name:    str
    signal:  Signal
    kind:    str        # low, high or full

    @property
    def power(self):
        return {"low": "vdd", "high": "vddh", "full": "vddh"}[self.kind]

    @property
    def ground(self):
        return {"low": "vss", "high": "vdd", "full": "vss"}[self.kind]

    def levels(self, vdd):
        return {"low": (0.0, vdd), "high": (vdd, 2 * vdd), "full": (0.0, 2 * vdd)}[self.kind]


def pins_of(signal):
    found = []
    for kind in ("low", "high", "full"):
        name = getattr(signal, kind)
        if name:
            found.append(Pin(name, signal, kind))
    return found


def related_inputs(output, inputs):
    """Input pins that a Liberty arc to this output starts from: the same
    rail for a rail output, the low rails (or full-swing pins) for Y."""
    chosen = []
    for signal in inputs:
        if signal.full:
            chosen.append(signal.full)
        elif output.kind == "high":
            chosen.append(signal.high)
        else:
            chosen.append(signal.low)
    return chosen


def liberty_function(expression, output, inputs):
    text = expression
    for signal in sorted(inputs, key=lambda item: -len(item.name)):
        pin = related_inputs(output, [signal])[0]
        text = re.sub(rf"\b{signal.name}\b", pin.upper(), text)
    return text


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    signal:   Signal                # the input that toggles
    side:     tuple                 # (signal name, value) of every other input


def cases(cell, inputs):
    """Every input with every side state under which some output follows it."""
    functions = FUNCTIONS[cell]
    chosen = []
    for signal in inputs:
        others = [item for item in inputs if item is not signal]
        for values in itertools.product((False, True), repeat=len(others)):
            side = tuple((item.name, value) for item, value in zip(others, values))
            state = dict(side)
            sensitive = any(evaluate(function, {**state, signal.name: False})
                            != evaluate(function, {**state, signal.name: True})
                            for function in functions.values())
            if sensitive:
                chosen.append(Case(signal, side))
    return chosen


def legal_states(inputs):
    for values in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip((signal.name for signal in inputs), values))


def when(state, inputs):
    terms = []
    for signal in inputs:
        for pin in pins_of(signal):
            terms.append(pin.name.upper() if state[signal.name] else "!" + pin.name.upper())
    return "&".join(terms)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def ramp(slew):
    return slew * 1e-9 / SLEW_SHARE


def window(shape, slew, load):
    """Time left after each edge for the outputs to settle, slew in ns
    and load in pF, from a shape of WINDOWS."""
    if (not isinstance(shape, tuple) or len(shape) != 3
            or not all(isinstance(term, (int, float)) and math.isfinite(term) for term in shape)
            or shape[0] <= 0 or min(shape) < 0):
        raise CharError(f"settle window {shape!r} is not three finite terms, the first above 0")
    settle, per_ramp, per_load = shape
    length = (settle + per_ramp * ramp(slew) * 1e9 + per_load * load) * 1e-9

    # A window of whole steps puts the second edge at the same point of the
    # step grid at every length. Off the grid, the energy of a fast second
    # edge moves by up to 3 % with the window.
    return math.ceil(round(length / TMAX, 6)) * TMAX


def settle_shape(cell):
    if cell not in WINDOWS:
        raise CharError(f"{cell} has no settle window in the harness")
    return WINDOWS[cell]


def timeline(shape, slew, load):
    first = START
    second = first + ramp(slew) + window(shape, slew, load)
    stop = second + ramp(slew) + window(shape, slew, load)
    return first, second, stop


def source_lines(input_pins):
    """Each input pin swings from base by swing at the two edges; a pin
    held at a side state has no swing."""
    lines = []
    for pin in input_pins:
        name = pin.name
        lines.append(f".param base_{name} = 0 swing_{name} = 0")
        lines.append(f"V{name} {name} 0 pwl(0 {{base_{name}}} {{first}} {{base_{name}}} "
                     f"{{first + edge}} {{base_{name} + swing_{name}}} {{second}} {{base_{name} + swing_{name}}} "
                     f"{{second + edge}} {{base_{name}}})")
    return lines


def deck_text(cell, circuit, header, netlist, input_pins, output_pins, body):
    ports = " ".join(circuit.ports)
    loads = [f"C{pin.name} {pin.name} 0 {{load}}" for pin in output_pins]
    return "\n".join([
        f"{cell} characterisation",
        f".include {header}",
        f".include {netlist}",
        ".param slew = 1e-11 load = 1e-15 edge = 1.6e-11 first = 1e-9 second = 2e-8 stop = 4e-8",
        "VVSS vss 0 0",
        "VVDD vdd 0 {vdd}",
        "VVDDH vddh 0 {2 * vdd}",
        *source_lines(input_pins),
        f"XDUT {ports} {cell}",
        *loads,
        ".options reltol=1e-4",
        ".control",
        *body,
        ".endc",
        ".end",
    ]) + "\n"


def setting(case, vdd, input_pins):
    """alterparam lines that put every input at its side state and make
    the case's signal toggle."""
    side = dict(case.side)
    lines = []
    for pin in input_pins:
        low, high = pin.levels(vdd)
        if pin.signal is case.signal:
            lines += [f"alterparam base_{pin.name} = {low!r}", f"alterparam swing_{pin.name} = {high - low!r}"]
        else:
            lines += [f"alterparam base_{pin.name} = {high if side[pin.signal.name] else low!r}",
                      f"alterparam swing_{pin.name} = 0"]
    return lines


def tag(case):
    side = "".join(f"_{name}{int(value)}" for name, value in case.side)
    return f"{case.signal.name}{side}"


def measure_lines(case, slew, load, vdd, input_pins, output_pins, inputs, cell):
    """Measurements of one transient, echoed as 'key value' lines."""
    first, second, stop = timeline(settle_shape(cell), slew, load)
    edge = ramp(slew)
    lines = [f"alterparam slew = {slew * 1e-9!r}", f"alterparam load = {load * 1e-12!r}",
             f"alterparam edge = {edge!r}", f"alterparam first = {first!r}",
             f"alterparam second = {second!r}", f"alterparam stop = {stop!r}"]
    lines += setting(case, vdd, input_pins)
    lines += ["reset", f"tran {TMAX!r} {stop!r} 0 {TMAX!r}"]
    key = f"{tag(case)}_s{SLEWS.index(slew)}_l{LOADS.index(load)}"
    names = []

    def keep(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    state = dict(case.side)
    for pin in pins_of(case.signal):
        low, high = pin.levels(vdd)
        middle = (low + high) / 2
        for output in output_pins:
            if pin.name not in related_inputs(output, inputs):
                continue
            before = evaluate(FUNCTIONS[cell][output.signal.name], {**state, case.signal.name: False})
            after = evaluate(FUNCTIONS[cell][output.signal.name], {**state, case.signal.name: True})
            if before == after:
                continue
            out_low, out_high = output.levels(vdd)
            out_middle = (out_low + out_high) / 2
            lower = out_low + 0.2 * (out_high - out_low)
            upper = out_low + 0.8 * (out_high - out_low)
            for edge_name, cross, at in (("first", "rise", first), ("second", "fall", second)):
                goes_up = after if edge_name == "first" else before
                direction = "rise" if goes_up else "fall"
                start, end = (lower, upper) if goes_up else (upper, lower)
                base = f"{pin.name}_{output.name}_{edge_name}"
                keep(f"d_{base}", f"trig v({pin.name}) val={middle!r} {cross}=1 td={at!r} "
                                  f"targ v({output.name}) val={out_middle!r} {direction}=1 td={at!r}")
                keep(f"t_{base}", f"trig v({output.name}) val={start!r} {direction}=1 td={at!r} "
                                  f"targ v({output.name}) val={end!r} {direction}=1 td={at!r}")
    for supply in ("vdd", "vddh"):
        keep(f"q_{supply}_first", f"integ i(v{supply}) from={first!r} to={second!r}")
        keep(f"q_{supply}_second", f"integ i(v{supply}) from={second!r} to={stop!r}")
    for pin in pins_of(case.signal):
        keep(f"q_{pin.name}_first", f"integ i(v{pin.name}) from={first!r} to={second!r}")
        keep(f"q_{pin.name}_second", f"integ i(v{pin.name}) from={second!r} to={stop!r}")
    for name in names:
        lines.append(f'echo "{key} {name} $&{name}" >> results.txt')
    lines.append("destroy all")
    return lines


def leakage_lines(state, vdd, input_pins, inputs):
    key = state_key(state, inputs)
    lines = []
    for pin in input_pins:
        low, high = pin.levels(vdd)
        lines += [f"alterparam base_{pin.name} = {high if state[pin.signal.name] else low!r}",
                  f"alterparam swing_{pin.name} = 0"]
    lines += ["reset", "op"]
    sources = ["vvdd", "vvddh", "vvss"] + [f"v{pin.name}" for pin in input_pins]
    for source in sources:
        lines.append(f"let i_{source} = i({source})")
        lines.append(f'echo "{key} i_{source} $&i_{source}" >> results.txt')
    lines.append("destroy all")
    return lines


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------
def read_results(path):
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3:
            raise CharError(f"{path}:{number}: unparsed line {line!r}")
        key, name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"{path}:{number}: measurement {key} {name} failed ({text!r})") from None
        if not math.isfinite(value):
            raise CharError(f"{path}:{number}: measurement {key} {name} is {text}")
        values.setdefault(key, {})[name] = value
    return values


def worst_table(tables):
    """Entry by entry the largest of several side states' tables."""
    return [[max(table[row][column] for table in tables) for column in range(len(LOADS))]
            for row in range(len(SLEWS))]


def frame(cell, corner, runs=0, cpu=0.0):
    """Corner, area and grid of a cell's data, with nothing measured yet."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    width, height = lef.read_size(ROOT / LEF.format(cell=cell), cell)
    return {"cell": cell, "corner": corner, "process": corner, "vdd": vdd, "vddh": 2 * vdd,
            "temperature": ngspice.CORNERS[corner]["temperature"],
            "area": round(width * height, 6), "slews": list(SLEWS), "loads": list(LOADS),
            "pins": {}, "arcs": [], "power": [], "leakage": [], "runs": runs, "cpu_s": round(cpu, 1)}


def assemble(cell, corner, vdd, inputs, outputs, input_pins, output_pins, values, runs, cpu):
    data = frame(cell, corner, runs, cpu)
    all_cases = cases(cell, inputs)

    def grid(case, name):
        table = []
        for row in range(len(SLEWS)):
            line = []
            for column in range(len(LOADS)):
                key = f"{tag(case)}_s{row}_l{column}"
                if key not in values or name not in values[key]:
                    raise CharError(f"{cell} {corner}: no measurement {name} at {key}")
                line.append(values[key][name])
            table.append(line)
        return table

    # input capacitance, charge over swing at the typical point
    for pin in input_pins:
        low, high = pin.levels(vdd)
        charges = []
        for case in all_cases:
            if case.signal is pin.signal:
                key = f"{tag(case)}_s{MIDDLE}_l{MIDDLE}"
                charges += [abs(values[key][f"q_{pin.name}_first"]), abs(values[key][f"q_{pin.name}_second"])]
        if not charges:
            raise CharError(f"{cell}: input {pin.name} never switches")
        data["pins"][pin.name.upper()] = {"direction": "input", "power": pin.power.upper(),
                                          "ground": pin.ground.upper(),
                                          "capacitance": sum(charges) / len(charges) / (high - low) * 1e12}
        transition = pin_limit(cell, "transition")
        if transition is not None:
            data["pins"][pin.name.upper()]["max_transition"] = transition

    for output in output_pins:
        function = FUNCTIONS[cell][output.signal.name]
        data["pins"][output.name.upper()] = {"direction": "output", "power": output.power.upper(),
                                             "ground": output.ground.upper(),
                                             "function": liberty_function(function, output, inputs),
                                             "max_capacitance": pin_limit(cell, "full" if output.kind == "full" else "rail")}

    for output in output_pins:
        function = FUNCTIONS[cell][output.signal.name]
        for pin in input_pins:
            if pin.name not in related_inputs(output, inputs):
                continue
            chosen = [case for case in all_cases if case.signal is pin.signal
                      and evaluate(function, {**dict(case.side), case.signal.name: False})
                      != evaluate(function, {**dict(case.side), case.signal.name: True})]
            if not chosen:
                continue
            rising_input_rises_output = evaluate(function, {**dict(chosen[0].side), chosen[0].signal.name: True})
            base = f"{pin.name}_{output.name}"
            if rising_input_rises_output:
                rise, fall = "first", "second"
            else:
                rise, fall = "second", "first"
            arc = {"from": pin.name.upper(), "to": output.name.upper(),
                   "sense": "positive_unate" if rising_input_rises_output else "negative_unate"}
            for table, prefix, edge in (("cell_rise", "d", rise), ("cell_fall", "d", fall),
                                        ("rise_transition", "t", rise), ("fall_transition", "t", fall)):
                tables = [grid(case, f"{prefix}_{base}_{edge}") for case in chosen]
                arc[table] = [[value * 1e9 for value in row] for row in worst_table(tables)]
            for delays, transitions in ((arc["cell_rise"], arc["rise_transition"]),
                                        (arc["cell_fall"], arc["fall_transition"])):
                for row, (delay_row, transition_row) in enumerate(zip(delays, transitions)):
                    for column, (delay, transition) in enumerate(zip(delay_row, transition_row)):
                        span_ns = window(settle_shape(cell), SLEWS[row], LOADS[column]) * 1e9
                        if delay + transition > span_ns / 2:
                            raise CharError(
                                f"{cell} {corner}: {pin.name} to {output.name} takes {delay + transition:.2f} ns "
                                f"at {SLEWS[row]} ns and {LOADS[column]} pF, over half the {span_ns:.2f} ns "
                                f"window of each edge")
            data["arcs"].append(arc)

    leakage = {}
    for state in legal_states(inputs):
        key = state_key(state, inputs)
        if key not in values:
            raise CharError(f"{cell} {corner}: no leakage of state {key}")
        currents = values[key]
        power = -(vdd * currents["i_vvdd"] + 2 * vdd * currents["i_vvddh"])
        for pin in input_pins:
            low, high = pin.levels(vdd)
            power -= (high if state[pin.signal.name] else low) * currents[f"i_v{pin.name}"]
        leakage[tuple(sorted(state.items()))] = power
        data["leakage"].append({"when": when(state, inputs), "power": power * 1e12,
                                "currents": {"VDD": -currents["i_vvdd"] * 1e9,
                                             "VDDH": -currents["i_vvddh"] * 1e9,
                                             "VSS": currents["i_vvss"] * 1e9}})

    data["power"] = energies(cell, vdd, all_cases, inputs, output_pins, values, leakage)
    return data


def window_energy(case, edge, row, column, vdd, output_pins, values, leakage, cell):
    """Energy from the supplies in one edge's window, less the leakage of
    the state it leaves behind and the energy that the loads take or give
    back: a rising load draws C dV V_high, a falling one returns C dV V_low."""
    key = f"{tag(case)}_s{row}_l{column}"
    first, second, stop = timeline(settle_shape(cell), SLEWS[row], LOADS[column])
    span = (second - first) if edge == "first" else (stop - second)
    value = edge == "first"
    state = {**dict(case.side), case.signal.name: value}
    total = -(vdd * values[key][f"q_vdd_{edge}"] + 2 * vdd * values[key][f"q_vddh_{edge}"])
    total -= leakage[tuple(sorted(state.items()))] * span
    load = LOADS[column] * 1e-12
    before = {**dict(case.side), case.signal.name: not value}
    for output in output_pins:
        function = FUNCTIONS[cell][output.signal.name]
        old, new = evaluate(function, before), evaluate(function, state)
        low, high = output.levels(vdd)
        if new and not old:
            total -= load * (high - low) * high
        elif old and not new:
            total += load * (high - low) * low
    return total


def energies(cell, vdd, all_cases, inputs, output_pins, values, leakage):
    """Internal energy of each input edge in pJ, kept on the full-swing
    output (or the first output) as an internal_power group related to
    the low rail of the switching input."""
    carrier = next((pin for pin in output_pins if pin.kind == "full"), output_pins[0])
    function = FUNCTIONS[cell][carrier.signal.name]
    groups = []
    for signal in inputs:
        related = related_inputs(carrier, [signal])[0]
        chosen = [case for case in all_cases if case.signal is signal]
        if not chosen:
            continue
        tables = {"first": [], "second": []}
        for case in chosen:
            for edge in tables:
                tables[edge].append([[window_energy(case, edge, row, column, vdd, output_pins, values, leakage, cell) * 1e12
                                      for column in range(len(LOADS))] for row in range(len(SLEWS))])
        rises_first = evaluate(function, {**dict(chosen[0].side), signal.name: True})
        rise, fall = ("first", "second") if rises_first else ("second", "first")
        groups.append({"pin": carrier.name.upper(), "related_pin": related.upper(),
                       "rise_power": worst_table(tables[rise]), "fall_power": worst_table(tables[fall])})
    return groups


# ----------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------
@dataclass
class Cell:
    """A cell's netlist with its signals and pins in port order."""
    circuit:      object
    inputs:       list
    outputs:      list
    input_pins:   list
    output_pins:  list


def load_cell(cell, netlist):
    if cell not in FUNCTIONS:
        raise CharError(f"{cell} has no function in the harness")
    settle_shape(cell)
    circuit = spice.read_netlist(netlist, cell)
    directions = spice.pin_directions(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    if list(directions) != circuit.ports:
        raise CharError(f"{netlist} ports {circuit.ports} differ from the schematic's {list(directions)}")
    if any(supply not in circuit.ports for supply in SUPPLIES):
        raise CharError(f"{cell} lacks one of the supplies {SUPPLIES}")
    inputs = signals(circuit.ports, directions, "I")
    outputs = signals(circuit.ports, directions, "O")
    return Cell(circuit, inputs, outputs,
                [pin for signal in inputs for pin in pins_of(signal)],
                [pin for signal in outputs for pin in pins_of(signal)])


def state_key(state, inputs):
    return "leak_" + "".join(str(int(state[signal.name])) for signal in inputs)


def leakage(cell, netlist, folder, header, vdd):
    """Supply currents in nA of every input state, from one operating
    point session on the given model header."""
    loaded = load_cell(cell, netlist)
    states = list(legal_states(loaded.inputs))
    body = []
    for state in states:
        body += leakage_lines(state, vdd, loaded.input_pins, loaded.inputs)
    (folder / "deck.cir").write_text(deck_text(cell, loaded.circuit, Path(header).resolve(), Path(netlist).resolve(),
                                               loaded.input_pins, loaded.output_pins, body))
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    ngspice.simulate(folder, raw=None)
    values = read_results(results)

    entries = []
    for state in states:
        key = state_key(state, loaded.inputs)
        if key not in values or any(f"i_v{supply}" not in values[key] for supply in SUPPLIES):
            raise CharError(f"{cell}: no leakage of state {key}")
        currents = values[key]
        entries.append({"when": when(state, loaded.inputs),
                        "currents": {"VDD": -currents["i_vvdd"] * 1e9, "VDDH": -currents["i_vvddh"] * 1e9,
                                     "VSS": currents["i_vvss"] * 1e9}})
    return entries


def characterise(cell, corner, netlist, output):
    loaded = load_cell(cell, netlist)
    circuit, inputs, outputs = loaded.circuit, loaded.inputs, loaded.outputs
    input_pins, output_pins = loaded.input_pins, loaded.output_pins
    folder = ngspice.prepare(output / corner / cell)
    header, vdd = ngspice.corner_header(folder, corner)

    body, runs = [], 0
    for case in cases(cell, inputs):
        for slew in SLEWS:
            for load in LOADS:
                body += measure_lines(case, slew, load, vdd, input_pins, output_pins, inputs, cell)
                runs += 1
    for state in legal_states(inputs):
        body += leakage_lines(state, vdd, input_pins, inputs)
        runs += 1

    (folder / "deck.cir").write_text(deck_text(cell, circuit, header.resolve(), Path(netlist).resolve(),
                                               input_pins, output_pins, body))
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    cpu = ngspice.simulate(folder, raw=None, timeout=3600)
    values = read_results(results)
    data = assemble(cell, corner, vdd, inputs, outputs, input_pins, output_pins, values, runs, cpu)
    target = output / corner / f"{cell}.json"
    target.write_text(json.dumps(data, indent=1) + "\n")
    return data


def pinless(cell, corner, output):
    """A cell with no signal pin, such as the tap, has only its area."""
    data = frame(cell, corner)
    (output / corner).mkdir(parents=True, exist_ok=True)
    (output / corner / f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dais.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        started = clock.monotonic()
        if cell in FUNCTIONS:
            data = characterise(cell, arguments.corner, ROOT / arguments.netlist.format(cell=cell), arguments.out)
        else:
            data = pinless(cell, arguments.corner, arguments.out)
        print(f"{cell} {arguments.corner}: {data['runs']} ngspice runs, {data['cpu_s']:.1f} CPU-s, "
              f"{clock.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"char: {error}")
