# ----------------------------------------------------------------------
# stress_bench.py  Terminal stress bench of one extracted row cell
# ----------------------------------------------------------------------
"""Drive a row cell through its input transitions, its operating points
and the supply ramp, and report the worst terminal stress.

    python3 -m dais.stress_bench CELL [--netlist FILE] [--header FILE]
                                      [--out DIR] [--vdd V] [--corner NAME]

Under signoff the netlist, header, folder and supply come from
SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import csv
import hashlib
import math
import string
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from dais import ngspice, raw, spice, stress
from dais.logic import FUNCTIONS, SUPPLIES, LogicError, Signal, evaluate, signals

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "stress" / "stress.cir"
RECORDS = ROOT / "benches" / "stress" / "full"

# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
EDGES        = (20e-12, 300e-12)        # fastest and slowest edge of a rail pair
# A full-swing input is driven only by a cascode output Y or by the pad.
# Its fastest edge lies below the fastest Y edge of the library (624 ps
# as a full ramp at tt), and the other two are the kit's sg13g2_IOPadOut4mA
# into 2 pF at tt and ss (1.825 and 2.876 ns from 10 to 90 %).
FULL_EDGES   = (300e-12, 2.28e-9, 3.6e-9)
LOAD_EXTREMES = ((20e-15, 1e-15),       # largest Y against smallest rails
                 (1e-15, 10e-15))       # smallest Y against largest rails
STEP_RATIO   = 20                       # of the run's fastest edge
# Internal inverters regenerate a slow input edge into a fast one, so the
# step is capped where a 1 ps step moves no figure by more than 0.6 mV
# (doc/stress_cost.rst).
STEP_CAP     = 3e-12
# The walk starts from the DC operating point, which is settled already,
# so the first edge comes after a short lead instead of a whole dwell.
LEAD         = 1e-9

# Dwell after each edge, set at ss from the slowest saved node of the
# cell (doc/stress_cost.rst): every node within SETTLE_TOLERANCE of its
# value after SETTLE_REFERENCE, and never below MIN_DWELL.
MIN_DWELL        = 3e-9
SETTLE_REFERENCE = 20e-9
SETTLE_TOLERANCE = 10e-3
DWELLS = {
    "dais_inv_1":   3.0e-9,         # high_delayed, 2.755 ns
    "dais_lci_1":   3.0e-9,         # low_buffer, 0.428 ns
    "dais_nand2_1": 3.6e-9,         # low_delayed, 3.504 ns
    "dais_nor2_1":  4.4e-9,         # low_delayed, 4.315 ns
}

# A cell of this many inputs or more takes the reduced transition set
REDUCED_FROM = 4
# A full-set headroom this far below the reduced set's joins the set
JOIN_MARGIN  = 2e-3

RAMP         = 1e-6                     # each supply ramp
RAMP_HOLD    = 0.5e-6                   # between the ramps
RAMP_DWELL   = 20e-9                    # at full VDDH before it falls
RAMP_STEP    = RAMP / 200

OP_STEP      = 1e-12                    # the operating point is the first point
OP_STOP      = 10e-12


class BenchError(Exception):
    """A cell or run that the bench cannot drive."""


FAILURES = stress.FAILURES + (ngspice.NgspiceError, BenchError, LogicError)


def check_supplies(ports):
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise BenchError(f"the cell has no supply pin {', '.join(missing)}")


def dwell_of(cell, override=None):
    """The cell's own dwell, or a longer one for a study."""
    own = DWELLS.get(cell)
    if override is None:
        if own is None:
            raise BenchError(f"{cell} has no dwell; set one at ss with --dwell {SETTLE_REFERENCE * 1e9:g} --settling")
        chosen = own
    else:
        chosen = override
        if own is not None and chosen < own:
            raise BenchError(f"dwell {chosen * 1e9:g} ns is below the {own * 1e9:g} ns of {cell}")
    if not chosen >= MIN_DWELL:
        raise BenchError(f"dwell {chosen * 1e9:g} ns of {cell} is below {MIN_DWELL * 1e9:g} ns")
    return chosen


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------
def all_transitions(count):
    return {(first, second) for first in range(2 ** count) for second in range(2 ** count) if first != second}


def output_values(cell, inputs, state):
    if cell not in FUNCTIONS:
        raise BenchError(f"{cell} has no function, which its reduced transition set needs")
    values = {signal.name: bool(state >> bit & 1) for bit, signal in enumerate(inputs)}
    return tuple(evaluate(function, values) for _, function in sorted(FUNCTIONS[cell].items()))


def transition_set(cell, inputs, full=False, joined=()):
    """Every transition from every state, or for a wide cell every
    single-input transition and every multi-input transition that
    switches an output, with the transitions that joined it."""
    count = len(inputs)
    every = all_transitions(count)
    if full or count < REDUCED_FROM:
        return every
    chosen = set()
    for first, second in every:
        switched = bin(first ^ second).count("1")
        if switched == 1 or output_values(cell, inputs, first) != output_values(cell, inputs, second):
            chosen.add((first, second))
    for first, second in joined:
        if (first, second) not in every:
            raise BenchError(f"joined transition {first} to {second} is not one of {cell}")
        # Both senses join, so the set stays a closed walk
        chosen |= {(first, second), (second, first)}
    return chosen


def transitions(count, chosen=None):
    """States of count inputs in an order that takes every chosen
    transition exactly once, starting and ending at state 0."""
    if count < 1:
        raise BenchError("the cell has no input to switch")
    chosen = all_transitions(count) if chosen is None else set(chosen)
    states = range(2 ** count)
    unused = {state: sorted((second for first, second in chosen if first == state), reverse=True)
              for state in states}
    entering = {state: sum(1 for _, second in chosen if second == state) for state in states}
    unbalanced = [state for state in states if len(unused[state]) != entering[state]]
    if unbalanced:
        raise BenchError(f"transitions into and out of state {unbalanced[0]} differ in number")
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    walk = walk[::-1]
    if len(walk) - 1 != len(chosen):
        raise BenchError(f"{len(chosen) - len(walk) + 1} transitions cannot be reached from state 0")
    return walk


# Supply net of each input level, for a pin tied to a static value
TIES = {"0": "vss", "vdd": "vdd", "2 * vdd": "vddh"}


def level(signal, pin, value):
    """Parameter expression of one input pin at a logic value."""
    if pin == signal.low:
        return "vdd" if value else "0"
    if pin == signal.high:
        return "2 * vdd" if value else "vdd"
    return "2 * vdd" if value else "0"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    name:       str
    kind:       str             # "switch", "op" or "ramp"
    edge:       float = 0.0
    load_y:     float = 0.0
    load_rails: float = 0.0
    dwell:      float = MIN_DWELL
    step:       float = RAMP_STEP


def plan(edges=EDGES, dwell=MIN_DWELL, switched=True, cap=None):
    """Switch runs at every edge against both load extremes, the operating
    point of every state and the supply ramp. A study may cap the step
    below the bench's own, never above it."""
    own = STEP_CAP
    if cap is not None and cap > own * (1 + 1e-9):
        raise BenchError(f"step cap {cap * 1e12:g} ps is above the bench's {own * 1e12:g} ps")
    cap = own if cap is None else cap
    runs = []
    for edge in edges if switched else ():
        step = min(edge / STEP_RATIO, cap)
        for load_y, load_rails in LOAD_EXTREMES:
            label = f"e{edge * 1e12:.0f}_y{load_y * 1e15:.0f}_r{load_rails * 1e15:.0f}"
            runs.append(Run(f"switch_{label}", "switch", edge, load_y, load_rails, dwell, step))
    load_y, load_rails = LOAD_EXTREMES[0]
    runs.append(Run("op", "op", 0.0, load_y, load_rails, step=OP_STEP))
    runs.append(Run("ramp", "ramp", RAMP, load_y, load_rails, step=RAMP_STEP))
    return runs


def switch_timeline(run, walk):
    """Start time of each transition and the stop time."""
    starts = [LEAD + index * (run.edge + run.dwell) for index in range(len(walk) - 1)]
    stop = LEAD + (len(walk) - 1) * (run.edge + run.dwell)
    return starts, stop


def ramp_timeline():
    """VDD rises with VDDH held to it, VDDH rises to twice VDD, dwells and
    falls back to VDD. The run stops before both supplies fall to 0 V."""
    vdd_up = RAMP
    vddh_start = vdd_up + RAMP_HOLD
    vddh_up = vddh_start + RAMP
    settled = vddh_up + RAMP_DWELL
    vddh_down = settled + RAMP
    stop = vddh_down + RAMP_HOLD
    return {"vdd_up": vdd_up, "vddh_start": vddh_start, "vddh_up": vddh_up,
            "settled": settled, "vddh_down": vddh_down, "stop": stop}


def exact(value):
    # Times keep every digit, so a settled sample at a breakpoint lies
    # exactly on a point that ngspice writes.
    return repr(float(value))


def pwl(points):
    return "pwl(" + "  ".join(f"{exact(time)} {{{value}}}" for time, value in points) + ")"


def load_lines(instance, outputs, nets, run):
    lines = []
    for signal in outputs:
        for pin in signal.pins:
            value = run.load_y if pin == signal.full else run.load_rails
            lines.append(f"C{instance}_{pin}  {nets[pin]}  0  {value:g}")
    return lines


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
@dataclass
class Instance:
    name:     str
    probes:   dict
    settled:  tuple


def switch_deck(run, circuit, inputs, outputs, walk):
    starts, stop = switch_timeline(run, walk)
    sources = []
    for signal in inputs:
        bit = inputs.index(signal)
        for pin in signal.pins:
            points = [(0.0, level(signal, pin, walk[0] >> bit & 1))]
            for start, before, after in zip(starts, walk, walk[1:]):
                old, new = before >> bit & 1, after >> bit & 1
                points.append((start, level(signal, pin, old)))
                points.append((start + run.edge, level(signal, pin, new)))
            sources.append(f"V{pin}  {pin}  0  {pwl(points)}")

    nets = {port: port for port in circuit.ports}
    cells = [f"XDUT {' '.join(circuit.ports)} {circuit.name}"] + load_lines("dut", outputs, nets, run)
    probes = stress.probe_names(circuit, "xdut", circuit.ports)
    settled = tuple(starts) + (stop,)
    parts = {"vdd_source": "{vdd}", "vddh_source": "{2 * vdd}",
             "inputs": "\n".join(sources), "cells": "\n".join(cells), "stop": exact(stop)}
    return parts, [Instance("xdut", probes, settled)]


def state_cells(run, circuit, inputs, outputs, settled):
    """One instance of the cell in every input state, inputs tied to the
    supplies."""
    cells, instances = [], []
    for state in range(2 ** len(inputs)):
        name = f"xstate{state}"
        nets = {port: f"{port}_{state}" for port in circuit.ports}
        nets.update({supply: supply for supply in SUPPLIES})
        for bit, signal in enumerate(inputs):
            for pin in signal.pins:
                nets[pin] = TIES[level(signal, pin, state >> bit & 1)]
        connections = [nets[port] for port in circuit.ports]
        cells.append(f"{name.upper()} {' '.join(connections)} {circuit.name}")
        cells += load_lines(f"state{state}", outputs, nets, run)
        probes = stress.probe_names(circuit, name, connections)
        instances.append(Instance(name, probes, settled))
    return cells, instances


def ramp_deck(run, circuit, inputs, outputs):
    times = ramp_timeline()
    vdd = pwl([(0.0, "0"), (times["vdd_up"], "vdd"), (times["stop"], "vdd")])
    vddh = pwl([(0.0, "0"), (times["vdd_up"], "vdd"), (times["vddh_start"], "vdd"),
                (times["vddh_up"], "2 * vdd"), (times["settled"], "2 * vdd"),
                (times["vddh_down"], "vdd"), (times["stop"], "vdd")])
    cells, instances = state_cells(run, circuit, inputs, outputs, (times["settled"],))
    parts = {"vdd_source": vdd, "vddh_source": vddh, "inputs": "* tied to the supplies",
             "cells": "\n".join(cells), "stop": exact(times["stop"])}
    return parts, instances


def op_deck(run, circuit, inputs, outputs):
    # Without uic the first point of a transient is the DC operating point
    cells, instances = state_cells(run, circuit, inputs, outputs, (0.0,))
    parts = {"vdd_source": "{vdd}", "vddh_source": "{2 * vdd}", "inputs": "* tied to the supplies",
             "cells": "\n".join(cells), "stop": exact(OP_STOP)}
    return parts, instances


def write_deck(run, folder, cell, circuit, inputs, outputs, header, netlist, walk=None):
    if run.kind == "switch":
        walk = transitions(len(inputs)) if walk is None else walk
        parts, instances = switch_deck(run, circuit, inputs, outputs, walk)
    elif run.kind == "op":
        parts, instances = op_deck(run, circuit, inputs, outputs)
    else:
        parts, instances = ramp_deck(run, circuit, inputs, outputs)
    probes = {}
    for instance in instances:
        probes.update({vector: vector for vector in instance.probes.values()})
    deck = string.Template(DECK.read_text()).substitute(
        cell=cell, run=run.name, header=header, netlist=netlist,
        saves="\n".join(stress.save_lines(probes)), step=f"{run.step:g}", **parts)
    ngspice.prepare(folder)
    (folder / "deck.cir").write_text(deck)
    return instances


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Settling:
    time:       float           # after the end of the edge
    vector:     str
    transition: tuple


def settling(run, walk, waves, vectors):
    """Longest time after an edge until every vector stays within the
    tolerance of its value SETTLE_REFERENCE after that edge."""
    if run.dwell < SETTLE_REFERENCE * (1 - 1e-9):
        raise BenchError(f"settling needs a dwell of {SETTLE_REFERENCE * 1e9:g} ns, not {run.dwell * 1e9:g} ns")
    starts, _ = switch_timeline(run, walk)
    time = waves.time
    slowest = Settling(0.0, "", (walk[0], walk[0]))
    for index, start in enumerate(starts):
        begin = start + run.edge
        reference = begin + SETTLE_REFERENCE
        first = int(numpy.searchsorted(time, begin, side="left"))
        last = int(numpy.searchsorted(time, reference * (1 + 1e-12), side="right")) - 1
        if last <= first or abs(time[last] - reference) > run.step:
            raise BenchError(f"{run.name}: no time point {SETTLE_REFERENCE * 1e9:g} ns after edge {index}")
        for vector in sorted(vectors):
            wave = waves.voltage(vector)[first:last + 1]
            away = numpy.nonzero(numpy.abs(wave - wave[-1]) > SETTLE_TOLERANCE)[0]
            if away.size:
                late = float(time[first + away[-1] + 1] - begin)
                if late > slowest.time:
                    slowest = Settling(late, vector, (walk[index], walk[index + 1]))
    return slowest


def dwell_from(slowest):
    """The dwell that a settling time asks for, in whole tenths of a ns."""
    return max(MIN_DWELL, math.ceil(slowest.time / 1e-10 - 1e-6) * 1e-10)


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
@dataclass
class Result:
    run:      Run
    cpu:      float
    points:   int
    reports:  list
    walk:     list = None
    settling: Settling = None


def execute(run, folder, cell, circuit, inputs, outputs, header, netlist, vdd,
            walk=None, keep_raw=False, settle=False):
    if run.kind == "switch" and walk is None:
        walk = transitions(len(inputs))
    instances = write_deck(run, folder, cell, circuit, inputs, outputs, header, netlist, walk)
    cpu = ngspice.simulate(folder)
    waves = raw.read_raw(folder / "out.raw")
    stress.check_steps(run.name, waves.time, run.step)
    reports = [(instance.name, stress.analyse(circuit, instance.probes, waves, vdd,
                                              settled_times=instance.settled))
               for instance in instances]
    slowest = None
    if settle and run.kind == "switch":
        vectors = {vector for instance in instances for vector in instance.probes.values() if vector}
        slowest = settling(run, walk, waves, vectors)
    if not keep_raw:
        (folder / "out.raw").unlink()
    return Result(run, cpu, int(waves.time.size), reports, walk if run.kind == "switch" else None, slowest)


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
def findings(results, pick):
    """Every (run, instance, finding) that pick takes from a report."""
    return [(result.run.name, instance, pick(report))
            for result in results for instance, report in result.reports]


def worst(results, pick):
    return min(findings(results, pick), key=lambda item: item[2].headroom)


def summary(results):
    transient = worst(results, lambda report: report.worst_transient())
    settled = worst(results, lambda report: report.settled)
    forward = worst(results, lambda report: report.forward)
    return {"headroom": transient, "settled": settled, "forward": forward}


def transition_at(result, moment):
    """The transition whose edge or dwell holds a moment of a switch run."""
    starts, _ = switch_timeline(result.run, result.walk)
    index = max(0, int(numpy.searchsorted(starts, moment, side="right")) - 1)
    return (result.walk[index], result.walk[index + 1])


def figures(results):
    chosen = summary(results)
    switched = [result for result in results if result.run.kind == "switch"]
    return {
        "headroom_mv":  f"{chosen['headroom'][2].headroom * 1e3:.1f}",
        "settled_mv":   f"{chosen['settled'][2].headroom * 1e3:.1f}",
        "forward_mv":   f"{chosen['forward'][2].peak * 1e3:.1f}",
        "runs":         f"{len(results)}",
        "transitions":  f"{len(switched[0].walk) - 1 if switched else 0}",
        "points":       f"{sum(result.points for result in results)}",
        "cpu_s":        f"{sum(result.cpu for result in results):.1f}",
    }


def describe(results, circuit):
    return [describe_finding(key, run, instance, circuit, finding)
            for key, (run, instance, finding) in summary(results).items()]


def describe_finding(key, run, instance, circuit, finding):
    """One line naming a worst finding, its device and the device's nets."""
    device = next(item for item in circuit.devices if item.name == finding.device)
    nets = " ".join(f"{terminal} {device.net(terminal)}" for terminal in "dgsb")
    return (f"worst {key}: {finding.peak:.3f} V against {finding.limit:.3f} V, "
            f"{instance}.{finding.device} ({device.model} {nets}) {finding.pair} "
            f"at {finding.time * 1e9:.3f} ns in {run}")


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "instance", "check", "peak_V", "limit_V", "headroom_mV",
                         "device", "pair", "time_ns", "transition", "points", "cpu_s"])
        for result in results:
            for instance, report in result.reports:
                for finding in (report.worst_transient(), report.settled, report.forward):
                    transition = ""
                    if result.walk is not None:
                        # A settled sample closes the dwell of the transition before it
                        moment = finding.time - (1e-15 if finding.check == "settled" else 0.0)
                        transition = "%d-%d" % transition_at(result, moment)
                    writer.writerow([result.run.name, instance, finding.check,
                                     f"{finding.peak:.4f}", f"{finding.limit:.4f}",
                                     f"{finding.headroom * 1e3:.1f}", finding.device,
                                     finding.pair, f"{finding.time * 1e9:.4f}", transition,
                                     result.points, f"{result.cpu:.2f}"])


# ----------------------------------------------------------------------
# Full-set records
# ----------------------------------------------------------------------
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record_path(cell, corner, folder=RECORDS):
    return Path(folder) / f"{cell}_{corner}.toml"


def record_text(cell, corner, netlist, full, reduced):
    """A record of one corner's full-set run beside its reduced-set run,
    with the transitions that join the set."""
    full_worst, reduced_worst = summary(full)["headroom"], summary(reduced)["headroom"]
    joined = []
    if full_worst[2].headroom < reduced_worst[2].headroom - JOIN_MARGIN:
        result = next(item for item in full if item.run.name == full_worst[0])
        joined.append(list(transition_at(result, full_worst[2].time)))
    count = lambda results: len(next(item for item in results if item.walk is not None).walk) - 1
    lines = [f"# Written by python3 -m dais.stress_bench {cell} --corner {corner} --record",
             f'cell                = "{cell}"',
             f'corner              = "{corner}"',
             f'netlist             = "{netlist}"',
             f'netlist_sha256      = "{digest(netlist)}"',
             f"full_transitions    = {count(full)}",
             f"reduced_transitions = {count(reduced)}",
             f"full_headroom_mv    = {full_worst[2].headroom * 1e3:.1f}",
             f"reduced_headroom_mv = {reduced_worst[2].headroom * 1e3:.1f}",
             f"full_settled_mv     = {summary(full)['settled'][2].headroom * 1e3:.1f}",
             f"full_forward_mv     = {summary(full)['forward'][2].peak * 1e3:.1f}",
             f"joined              = {joined}"]
    return "\n".join(lines) + "\n"


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no full-set record {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    for key, kind in (("cell", str), ("corner", str), ("netlist_sha256", str), ("joined", list)):
        if not isinstance(record.get(key), kind):
            raise BenchError(f"{path} has no {key}")
    for pair in record["joined"]:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(state, int) for state in pair)):
            raise BenchError(f"{path}: joined transition {pair!r} is not a pair of states")
    return record


def check_record(path, cell, netlist):
    """A record must name the cell and the netlist of the current build."""
    record = read_record(path)
    if record["cell"] != cell:
        raise BenchError(f"{path} is a record of {record['cell']}, not {cell}")
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist} to compare {path} with")
    if record["netlist_sha256"] != digest(netlist):
        raise BenchError(f"{path} was run on another netlist than {netlist}; run the full set again")
    return record


def joined_transitions(cell, folder=RECORDS):
    joined = set()
    for path in sorted(Path(folder).glob(f"{cell}_*.toml")):
        joined |= {tuple(pair) for pair in read_record(path)["joined"]}
    return sorted(joined)


# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
def arguments_from(argv):
    parser = ngspice.bench_parser("python3 -m dais.stress_bench")
    parser.add_argument("--schematic", type=Path, help="pin directions (default cells/CELL/CELL.cdl)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--dwell", type=float, help="dwell in ns, never below the cell's own")
    parser.add_argument("--step", type=float, help="cap of the maximum step in ps, never above the bench's")
    parser.add_argument("--settling", action="store_true", help="report the slowest node (needs --dwell 20)")
    parser.add_argument("--keep-raw", action="store_true")
    parser.add_argument("--record", action="store_true",
                        help="run the full and the reduced set and write the full-set record")
    parser.add_argument("--records", type=Path, default=RECORDS)
    return parser.parse_args(argv)


@dataclass
class Cell:
    name:     str
    circuit:  object
    inputs:   list
    outputs:  list
    netlist:  Path


def load(cell, netlist, schematic, output):
    netlist = Path(netlist).resolve()
    if netlist.suffix.lower() == ".cdl":
        converted = output / f"{cell}.spice"
        spice.spice_from_cdl(netlist, converted)
        netlist = converted
    circuit = spice.read_netlist(netlist, cell)
    check_supplies(circuit.ports)
    directions = spice.pin_directions(schematic, cell)
    if list(directions) != circuit.ports:
        raise BenchError(f"{netlist} ports {circuit.ports} differ from the schematic's {list(directions)}")
    inputs = signals(circuit.ports, directions, "I")
    outputs = signals(circuit.ports, directions, "O")
    if not outputs:
        raise BenchError(f"{cell} has no output to load")
    return Cell(cell, circuit, inputs, outputs, netlist)


def simulate_all(loaded, runs, output, header, vdd, jobs, walk, keep_raw=False, settle=False):
    def one(run):
        return execute(run, output / run.name, loaded.circuit.name, loaded.circuit, loaded.inputs,
                       loaded.outputs, header, loaded.netlist, vdd, walk, keep_raw, settle)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


def main(argv=None):
    arguments = arguments_from(argv)
    cell = arguments.cell
    if arguments.jobs < 1:
        raise BenchError(f"--jobs {arguments.jobs} is not a worker count")
    output, header, vdd = ngspice.bench_setup(arguments)
    schematic = arguments.schematic or ROOT / "cells" / cell / f"{cell}.cdl"
    loaded = load(cell, arguments.netlist, schematic, output)
    inputs = loaded.inputs

    if arguments.record and len(inputs) < REDUCED_FROM:
        raise BenchError(f"{cell} has {len(inputs)} inputs and always takes the full set")
    if arguments.record and not arguments.corner:
        raise BenchError("a record names its corner, so --record needs --corner")
    dwell = dwell_of(cell, None if arguments.dwell is None else arguments.dwell * 1e-9)
    cap = None if arguments.step is None else arguments.step * 1e-12
    full_swing = bool(inputs) and all(signal.full for signal in inputs)
    runs = plan(FULL_EDGES if full_swing else EDGES, dwell, bool(inputs), cap)

    def walk_of(full):
        if not inputs:
            return None
        joined = () if full else joined_transitions(cell, arguments.records)
        return transitions(len(inputs), transition_set(cell, inputs, full, joined))

    results = simulate_all(loaded, runs, output, header, vdd, arguments.jobs, walk_of(False),
                           arguments.keep_raw, arguments.settling)
    if arguments.record:
        switched = [run for run in runs if run.kind == "switch"]
        full = simulate_all(loaded, switched, output / "full", header, vdd, arguments.jobs, walk_of(True))
        path = record_path(cell, arguments.corner, arguments.records)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(record_text(cell, arguments.corner, Path(arguments.netlist), full,
                                    [result for result in results if result.walk is not None]))
        print(f"record written to {path}", file=sys.stderr)

    write_table(output / "stress.csv", results)
    for line in describe(results, loaded.circuit):
        print(line, file=sys.stderr)
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    if arguments.settling:
        slowest = max((result.settling for result in results if result.settling),
                      key=lambda item: item.time, default=None)
        if slowest is None:
            raise BenchError(f"{cell} has no switch run to settle")
        print(f"slowest node: {slowest.vector} after {slowest.transition[0]} to {slowest.transition[1]}",
              file=sys.stderr)
        print(f"settling_ns = {slowest.time * 1e9:.3f}")
        print(f"dwell_ns = {dwell_from(slowest) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"stress_bench: {error}")
