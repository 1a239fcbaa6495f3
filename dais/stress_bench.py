# ----------------------------------------------------------------------
# stress_bench.py  Terminal stress bench of one extracted row cell
# ----------------------------------------------------------------------
"""Drive a row cell through every input transition from every state and
through the supply ramp, and report the worst terminal stress.

    python3 -m dais.stress_bench CELL [--netlist FILE] [--header FILE]
                                      [--out DIR] [--vdd V] [--corner NAME]

Under signoff the netlist, header, folder and supply come from
SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import csv
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dais import ngspice, raw, spice, stress

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress" / "stress.cir"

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
STEP_RATIO   = 20
STEP         = min(EDGES) / STEP_RATIO
DWELL        = 20e-9
# The walk starts from the DC operating point, which is settled already,
# so the first edge comes after a short lead instead of a whole dwell.
LEAD         = 1e-9

RAMP         = 1e-6                     # each supply ramp
RAMP_HOLD    = 0.5e-6                   # between the ramps
RAMP_STEP    = RAMP / 200

SUPPLIES     = ("vss", "vdd", "vddh")

class BenchError(Exception):
    """A cell or run that the bench cannot drive."""


FAILURES = stress.FAILURES + (ngspice.NgspiceError, BenchError)


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Signal:
    """One logic input or output, on a rail pair or on one full-swing pin."""
    name:  str
    low:   str = None
    high:  str = None
    full:  str = None

    @property
    def pins(self):
        return [pin for pin in (self.low, self.high, self.full) if pin]


def signals(ports, directions, wanted):
    """Group the pins of one direction into rail pairs and full-swing pins."""
    chosen = [port for port in ports if directions[port] == wanted and port not in SUPPLIES]
    grouped = []
    for port in chosen:
        if port.endswith("l") and port[:-1] + "h" in chosen:
            grouped.append(Signal(port[:-1], low=port, high=port[:-1] + "h"))
        elif port.endswith("h") and port[:-1] + "l" in chosen:
            continue
        else:
            grouped.append(Signal(port, full=port))
    return grouped


def check_supplies(ports):
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise BenchError(f"the cell has no supply pin {', '.join(missing)}")


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------
def transitions(count):
    """States of count inputs in an order that takes every transition
    from every state exactly once, starting and ending at state 0."""
    if count < 1:
        raise BenchError("the cell has no input to switch")
    states = range(2 ** count)
    unused = {state: [other for other in reversed(states) if other != state] for state in states}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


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
    kind:       str             # "switch" or "ramp"
    edge:       float = 0.0
    load_y:     float = 0.0
    load_rails: float = 0.0

    @property
    def step(self):
        return STEP if self.kind == "switch" else RAMP_STEP


def plan(edges=EDGES):
    runs = []
    for edge in edges:
        for load_y, load_rails in LOAD_EXTREMES:
            label = f"e{edge * 1e12:.0f}_y{load_y * 1e15:.0f}_r{load_rails * 1e15:.0f}"
            runs.append(Run(f"switch_{label}", "switch", edge, load_y, load_rails))
    load_y, load_rails = LOAD_EXTREMES[0]
    runs.append(Run("ramp", "ramp", RAMP, load_y, load_rails))
    return runs


def switch_timeline(run, walk):
    """Start time of each transition and the stop time."""
    starts = [LEAD + index * (run.edge + DWELL) for index in range(len(walk) - 1)]
    stop = LEAD + (len(walk) - 1) * (run.edge + DWELL)
    return starts, stop


def ramp_timeline():
    """VDD rises with VDDH held to it, VDDH rises to twice VDD, dwells and
    falls back to VDD. The run stops before both supplies fall to 0 V."""
    vdd_up = RAMP
    vddh_start = vdd_up + RAMP_HOLD
    vddh_up = vddh_start + RAMP
    settled = vddh_up + DWELL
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


def ramp_deck(run, circuit, inputs, outputs):
    times = ramp_timeline()
    vdd = pwl([(0.0, "0"), (times["vdd_up"], "vdd"), (times["stop"], "vdd")])
    vddh = pwl([(0.0, "0"), (times["vdd_up"], "vdd"), (times["vddh_start"], "vdd"),
                (times["vddh_up"], "2 * vdd"), (times["settled"], "2 * vdd"),
                (times["vddh_down"], "vdd"), (times["stop"], "vdd")])
    ties = {"0": "vss", "vdd": "vdd", "2 * vdd": "vddh"}

    cells, instances = [], []
    for state in range(2 ** len(inputs)):
        name = f"xstate{state}"
        nets = {port: f"{port}_{state}" for port in circuit.ports}
        nets.update({supply: supply for supply in SUPPLIES})
        for bit, signal in enumerate(inputs):
            for pin in signal.pins:
                nets[pin] = ties[level(signal, pin, state >> bit & 1)]
        connections = [nets[port] for port in circuit.ports]
        cells.append(f"{name.upper()} {' '.join(connections)} {circuit.name}")
        cells += load_lines(f"state{state}", outputs, nets, run)
        probes = stress.probe_names(circuit, name, connections)
        instances.append(Instance(name, probes, (times["settled"],)))
    parts = {"vdd_source": vdd, "vddh_source": vddh, "inputs": "* tied to the supplies",
             "cells": "\n".join(cells), "stop": exact(times["stop"])}
    return parts, instances


def write_deck(run, folder, cell, circuit, inputs, outputs, header, netlist):
    if run.kind == "switch":
        parts, instances = switch_deck(run, circuit, inputs, outputs, transitions(len(inputs)))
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
# One run
# ----------------------------------------------------------------------
@dataclass
class Result:
    run:      Run
    cpu:      float
    points:   int
    reports:  list


def execute(run, folder, cell, circuit, inputs, outputs, header, netlist, vdd):
    instances = write_deck(run, folder, cell, circuit, inputs, outputs, header, netlist)
    cpu = ngspice.simulate(folder)
    waves = raw.read_raw(folder / "out.raw")
    stress.check_steps(run.name, waves.time, run.step)
    reports = [(instance.name, stress.analyse(circuit, instance.probes, waves, vdd,
                                              settled_times=instance.settled))
               for instance in instances]
    return Result(run, cpu, int(waves.time.size), reports)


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


def figures(results):
    chosen = summary(results)
    return {
        "headroom_mv": f"{chosen['headroom'][2].headroom * 1e3:.1f}",
        "settled_mv":  f"{chosen['settled'][2].headroom * 1e3:.1f}",
        "forward_mv":  f"{chosen['forward'][2].peak * 1e3:.1f}",
        "runs":        f"{len(results)}",
        "cpu_s":       f"{sum(result.cpu for result in results):.1f}",
    }


def describe(results, circuit):
    lines = []
    for key, (run, instance, finding) in summary(results).items():
        device = next(item for item in circuit.devices if item.name == finding.device)
        nets = " ".join(f"{terminal} {device.net(terminal)}" for terminal in "dgsb")
        lines.append(f"worst {key}: {finding.peak:.3f} V against {finding.limit:.3f} V, "
                     f"{instance}.{finding.device} ({device.model} {nets}) {finding.pair} "
                     f"at {finding.time * 1e9:.3f} ns in {run}")
    return lines


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "instance", "check", "peak_V", "limit_V", "headroom_mV",
                         "device", "pair", "time_ns", "points", "cpu_s"])
        for result in results:
            for instance, report in result.reports:
                for finding in (report.worst_transient(), report.settled, report.forward):
                    writer.writerow([result.run.name, instance, finding.check,
                                     f"{finding.peak:.4f}", f"{finding.limit:.4f}",
                                     f"{finding.headroom * 1e3:.1f}", finding.device,
                                     finding.pair, f"{finding.time * 1e9:.4f}",
                                     result.points, f"{result.cpu:.2f}"])


# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
def arguments_from(argv):
    parser = ngspice.bench_parser("python3 -m dais.stress_bench")
    parser.add_argument("--schematic", type=Path, help="pin directions (default cells/CELL/CELL.cdl)")
    parser.add_argument("--jobs", type=int, default=1)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = arguments_from(argv)
    cell = arguments.cell
    if arguments.jobs < 1:
        raise BenchError(f"--jobs {arguments.jobs} is not a worker count")
    output, header, vdd = ngspice.bench_setup(arguments)

    netlist = arguments.netlist.resolve()
    if netlist.suffix.lower() == ".cdl":
        converted = output / f"{cell}.spice"
        spice.spice_from_cdl(netlist, converted)
        netlist = converted
    circuit = spice.read_netlist(netlist, cell)
    check_supplies(circuit.ports)
    schematic = arguments.schematic or ROOT / "cells" / cell / f"{cell}.cdl"
    directions = spice.pin_directions(schematic, cell)
    if list(directions) != circuit.ports:
        raise BenchError(f"{netlist} ports {circuit.ports} differ from the schematic's {list(directions)}")
    inputs = signals(circuit.ports, directions, "I")
    outputs = signals(circuit.ports, directions, "O")
    if not outputs:
        raise BenchError(f"{cell} has no output to load")

    full_swing = all(signal.full for signal in inputs)
    runs = plan(FULL_EDGES if full_swing else EDGES)

    def one(run):
        return execute(run, output / run.name, circuit.name, circuit, inputs, outputs,
                       header, netlist, vdd)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, runs))

    write_table(output / "stress.csv", results)
    for line in describe(results, circuit):
        print(line, file=sys.stderr)
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"stress_bench: {error}")
