# ----------------------------------------------------------------------
# drive_bench.py  Terminal stress of a rail cell driven by dais_lci_1
# ----------------------------------------------------------------------
"""Drive one input pair of a rail cell from an extracted dais_lci_1 whose
full-swing input A ramps up and down, hold every other input at the value
that lets that input switch the output, and report the worst terminal
stress of both cells.

    python3 -m dais.drive_bench CELL [--driver-netlist FILE] [--netlist FILE]
                                     [--header FILE] [--out DIR] [--vdd V]
                                     [--corner NAME]

Under signoff the cell's netlist, header, folder and supply come from
SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD. The driver's
netlist is the one that make extract writes.
"""

import csv
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from dais import ngspice, raw, stress
from dais.logic import FUNCTIONS, LogicError, evaluate
from dais.stress_bench import (DECK, FULL_EDGES, LOAD_EXTREMES, STEP_CAP, STEP_RATIO,
                               TIES, BenchError, describe_finding, dwell_of, exact, level, load,
                               load_lines, pwl)

ROOT            = Path(__file__).resolve().parent.parent
DRIVER          = "dais_lci_1"
DRIVER_NETLIST  = ROOT / "build" / "extracted" / f"{DRIVER}.spice"
SCHEMATIC       = "cells/{cell}/{cell}.cdl"
LEAD            = 1e-9
LOAD_Y, LOAD_RAILS = LOAD_EXTREMES[0]   # largest Y against smallest rails

FAILURES = stress.FAILURES + (ngspice.NgspiceError, BenchError, LogicError)


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    name:   str
    edge:   float           # of A, 0 to 100 %
    dwell:  float
    step:   float


def plan(dwell, edges=FULL_EDGES):
    return [Run(f"a{edge * 1e12:.0f}", edge, dwell, min(edge / STEP_RATIO, STEP_CAP)) for edge in edges]


def timeline(run):
    """Start of the rising and of the falling edge of A, and the stop."""
    rise = LEAD
    fall = rise + run.edge + run.dwell
    stop = fall + run.edge + run.dwell
    return rise, fall, stop


def ramp_points(run, low, high):
    """A wave that rises from low to high and falls back, one edge each."""
    rise, fall, stop = timeline(run)
    return pwl([(0.0, low), (rise, low), (rise + run.edge, high),
                (fall, high), (fall + run.edge, low), (stop, low)])


def enabling_state(cell, inputs, driven):
    """Values of the other inputs under which the driven input alone
    switches every output."""
    if cell not in FUNCTIONS:
        raise BenchError(f"{cell} has no function in the library")
    others = [signal for signal in inputs if signal is not driven]
    for state in range(2 ** len(others)):
        values = {signal.name: bool(state >> bit & 1) for bit, signal in enumerate(others)}
        outputs = [tuple(evaluate(function, dict(values, **{driven.name: value}))
                         for function in FUNCTIONS[cell].values())
                   for value in (False, True)]
        if all(low != high for low, high in zip(*outputs)):
            return {signal.name: values[signal.name] for signal in others}
    raise BenchError(f"no state of the other inputs of {cell} lets {driven.name} switch every output")


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Loads:
    load_y:     float
    load_rails: float


def driver_pins(driver):
    """The full-swing input and the output pair of the driver."""
    if len(driver.inputs) != 1 or not driver.inputs[0].full:
        raise BenchError(f"{driver.name} must have one full-swing input")
    pairs = [signal for signal in driver.outputs if signal.low and signal.high]
    if len(pairs) != 1:
        raise BenchError(f"{driver.name} must have one output rail pair")
    return driver.inputs[0], pairs[0]


def write_deck(run, folder, loaded, driver, header):
    source, pair = driver_pins(driver)
    driven = loaded.inputs[0]
    if not (driven.low and driven.high):
        raise BenchError(f"input {driven.name} of {loaded.name} is not a rail pair")
    enabled = enabling_state(loaded.name, loaded.inputs, driven)
    _, fall, stop = timeline(run)

    # driver
    driver_nets = {port: port for port in driver.circuit.ports}
    driver_nets.update({source.full: "pad", pair.low: "rail_low", pair.high: "rail_high"})
    driver_connections = [driver_nets[port] for port in driver.circuit.ports]

    # cell under test
    nets = tied_nets(loaded, driven, enabled)
    nets.update({driven.low: "rail_low", driven.high: "rail_high"})
    connections = [nets[port] for port in loaded.circuit.ports]

    cells = [f".include {driver.netlist}",
             f"XDRIVER {' '.join(driver_connections)} {driver.circuit.name}",
             f"XDUT {' '.join(connections)} {loaded.circuit.name}"]
    cells += load_lines("dut", loaded.outputs, nets, Loads(LOAD_Y, LOAD_RAILS))
    instances = {"xdriver": (driver.circuit, stress.probe_names(driver.circuit, "xdriver", driver_connections)),
                 "xdut":    (loaded.circuit, stress.probe_names(loaded.circuit, "xdut", connections))}
    write_pair_deck(folder, loaded, header, f"driven by {driver.name} {run.name}", run, stop,
                    [f"VPAD  pad  0  {ramp_points(run, '0', '2 * vdd')}"], cells, instances,
                    ("v(pad)", "v(rail_low)", "v(rail_high)"))
    return instances, (0.0, fall, stop)


def tied_nets(loaded, switched, enabled):
    """Port nets of the cell under test with every input but the switched
    one tied to the supply of its enabling value."""
    nets = {port: port for port in loaded.circuit.ports}
    for signal in loaded.inputs:
        if signal is not switched:
            for pin in signal.pins:
                nets[pin] = TIES[level(signal, pin, enabled[signal.name])]
    return nets


def write_pair_deck(folder, loaded, header, title, run, stop, sources, cells, instances, extra=()):
    """Write the stress deck of a driver and the cell under test, saving
    every net of every instance and the extra vectors."""
    vectors = {vector for _, probes in instances.values() for vector in probes.values() if vector}
    vectors |= set(extra)
    deck = string.Template(DECK.read_text()).substitute(
        cell=loaded.name, run=title, header=header,
        netlist=loaded.netlist, vdd_source="{vdd}", vddh_source="{2 * vdd}",
        inputs="\n".join(sources), cells="\n".join(cells),
        saves="\n".join(stress.save_lines({vector: vector for vector in vectors})),
        step=f"{run.step:g}", stop=exact(stop))
    ngspice.prepare(folder)
    (folder / "deck.cir").write_text(deck)


# ----------------------------------------------------------------------
# Rail skew of the driver
# ----------------------------------------------------------------------
def crossing(time, wave, threshold, start, rising):
    """First time after start at which a wave crosses a threshold."""
    after = time >= start
    above = wave >= threshold if rising else wave <= threshold
    found = numpy.nonzero(after & above)[0]
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {threshold:.3f} V "
                         f"after {start * 1e9:.3f} ns")
    index = int(found[0])
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def rail_skew(waves, run, vdd):
    """Low rail crossing less high rail crossing, A rising and A falling."""
    rise, fall, _ = timeline(run)
    time = waves.time
    low, high = waves.voltage("v(rail_low)"), waves.voltage("v(rail_high)")
    skews = []
    for start, rising in ((rise, True), (fall, False)):
        skews.append(crossing(time, low, 0.5 * vdd, start, rising)
                     - crossing(time, high, 1.5 * vdd, start, rising))
    return tuple(skews)


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
@dataclass
class Result:
    run:      Run
    cpu:      float
    points:   int
    reports:  list
    skew:     tuple


def simulate_instances(run, folder, instances, settled, vdd):
    """CPU-s, waves and the stress report of every instance of one deck."""
    cpu = ngspice.simulate(folder)
    waves = raw.read_raw(folder / "out.raw")
    stress.check_steps(run.name, waves.time, run.step)
    reports = [(name, circuit, stress.analyse(circuit, probes, waves, vdd, settled_times=settled))
               for name, (circuit, probes) in instances.items()]
    return cpu, waves, reports


def execute(run, folder, loaded, driver, header, vdd, keep_raw=False):
    instances, settled = write_deck(run, folder, loaded, driver, header)
    cpu, waves, reports = simulate_instances(run, folder, instances, settled, vdd)
    skew = rail_skew(waves, run, vdd)
    if not keep_raw:
        (folder / "out.raw").unlink()
    return Result(run, cpu, int(waves.time.size), reports, skew)


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
CHECKS = {"headroom": lambda report: report.worst_transient(),
          "settled":  lambda report: report.settled,
          "forward":  lambda report: report.forward}


def worst(results, check, instance=None):
    """The least headroom of one check over every run and instance."""
    found = [(result.run.name, name, circuit, CHECKS[check](report))
             for result in results for name, circuit, report in result.reports
             if instance is None or name == instance]
    if not found:
        raise BenchError(f"no {check} finding{' of ' + instance if instance else ''}")
    return min(found, key=lambda item: item[3].headroom)


def worst_figures(results):
    """Worst headroom of every instance and of the cell under test, and
    the worst forward bias."""
    values = {}
    for check, key in (("headroom", "headroom_mv"), ("settled", "settled_mv")):
        values[key] = f"{worst(results, check)[3].headroom * 1e3:.1f}"
        values[f"cell_{key}"] = f"{worst(results, check, 'xdut')[3].headroom * 1e3:.1f}"
    values["forward_mv"] = f"{worst(results, 'forward')[3].peak * 1e3:.1f}"
    return values


def figures(results):
    values = worst_figures(results)
    rising = max(results, key=lambda result: abs(result.skew[0])).skew[0]
    falling = max(results, key=lambda result: abs(result.skew[1])).skew[1]
    values["skew_rise_ps"] = f"{rising * 1e12:.1f}"
    values["skew_fall_ps"] = f"{falling * 1e12:.1f}"
    for result in results:
        name = result.run.name
        values[f"{name}_skew_rise_ps"] = f"{result.skew[0] * 1e12:.1f}"
        values[f"{name}_skew_fall_ps"] = f"{result.skew[1] * 1e12:.1f}"
        values[f"{name}_cell_headroom_mv"] = cell_headroom(result)
    return values | totals(results)


def cell_headroom(result):
    """Worst transient headroom of the cell under test in one run, mV."""
    return f"{worst([result], 'headroom', 'xdut')[3].headroom * 1e3:.1f}"


def totals(results):
    return {"runs":   f"{len(results)}",
            "points": f"{sum(result.points for result in results)}",
            "cpu_s":  f"{sum(result.cpu for result in results):.1f}"}


def describe_worst(results):
    return [describe_finding(check, *worst(results, check)) for check in CHECKS]


def describe(results):
    lines = describe_worst(results)
    for result in results:
        lines.append(f"{result.run.name}: rail skew {result.skew[0] * 1e12:.1f} ps with A rising, "
                     f"{result.skew[1] * 1e12:.1f} ps with A falling")
    return lines


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "instance", "check", "peak_V", "limit_V", "headroom_mV",
                         "device", "pair", "time_ns", "points", "cpu_s"])
        for result in results:
            for name, _, report in result.reports:
                for check in CHECKS.values():
                    finding = check(report)
                    writer.writerow([result.run.name, name, finding.check, f"{finding.peak:.4f}",
                                     f"{finding.limit:.4f}", f"{finding.headroom * 1e3:.1f}",
                                     finding.device, finding.pair, f"{finding.time * 1e9:.4f}",
                                     result.points, f"{result.cpu:.2f}"])


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv=None):
    parser = ngspice.bench_parser("python3 -m dais.drive_bench")
    parser.add_argument("--driver-netlist", type=Path, default=DRIVER_NETLIST)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keep-raw", action="store_true")
    arguments = parser.parse_args(argv)
    if arguments.cell == DRIVER:
        raise BenchError(f"{DRIVER} drives the cell under test and is not one")
    output, header, vdd, loaded, driver = setup(arguments, DRIVER)
    runs = plan(max(dwell_of(loaded.name), dwell_of(DRIVER)))
    results = run_all(runs, execute, output, loaded, driver, header, vdd, arguments)
    report(output, results, describe(results), figures(results))
    return 0


def setup(arguments, driver_name):
    """Run folder, header, supply, the cell under test and its driver."""
    if arguments.jobs < 1:
        raise BenchError(f"--jobs {arguments.jobs} is not a worker count")
    if not Path(arguments.driver_netlist).is_file():
        raise BenchError(f"no driver netlist {arguments.driver_netlist}, run make extract")
    output, header, vdd = ngspice.bench_setup(arguments)
    loaded = load(arguments.cell, arguments.netlist, ROOT / SCHEMATIC.format(cell=arguments.cell), output)
    if not loaded.inputs:
        raise BenchError(f"{arguments.cell} has no input to drive")
    (output / "driver").mkdir(exist_ok=True)
    driver = load(driver_name, arguments.driver_netlist, ROOT / SCHEMATIC.format(cell=driver_name),
                  output / "driver")
    return output, header, vdd, loaded, driver


def run_all(runs, execute_one, output, loaded, driver, header, vdd, arguments):
    def one(run):
        return execute_one(run, output / run.name, loaded, driver, header, vdd, arguments.keep_raw)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        return list(pool.map(one, runs))


def report(output, results, lines, values):
    write_table(output / "stress.csv", results)
    for line in lines:
        print(line, file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"drive_bench: {error}")
