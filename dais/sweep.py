# ----------------------------------------------------------------------
# sweep.py  Stress sweep of the dais_inv_1 schematic
# ----------------------------------------------------------------------
"""Run the inv_sweep deck over corners, edges, loads, a driving cell and
skewed input rails.

    python3 -m dais.sweep [--corner tt] [--netlist FILE] [--out DIR] [--jobs N]
"""

import argparse
import csv
import math
import re
import shutil
import string
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from dais import ngspice, raw, spice, stress

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
CELL        = "dais_inv_1"
DECK        = ROOT / "benches" / "inv_sweep" / "inv_sweep.cir"
NETLIST     = ROOT / "cells" / CELL / f"{CELL}.cdl"
OUTPUT      = ROOT / "build" / "inv_sweep"


@dataclass(frozen=True)
class Corner:
    process:      str
    vdd:          float
    temperature:  float


CORNERS = {
    "tt": Corner("mos_tt", 1.20,  25),
    "ss": Corner("mos_ss", 1.08, 125),
    "ff": Corner("mos_ff", 1.32, -40),
}

EDGES       = (20e-12, 300e-12)
LOADS       = ((1e-15, 1e-15), (1e-15, 10e-15), (20e-15, 1e-15), (20e-15, 10e-15))
EXTREMES    = ((20e-15, 1e-15), (1e-15, 10e-15))
DRIVER_Y    = 1e-15

DWELL       = 20e-9
STEP_RATIO  = 20
STEP        = min(EDGES) / STEP_RATIO
SKEW_GRID   = 0.1e-12   # applied skew, rounded up to this
JOBS        = 1

# Per corner: every edge against every load pair, then the cell driven by
# a second dais_inv_1 at both edges and both load extremes, then the
# driver's worst rail skew applied in both signs at the same points.
SWEPT_COUNT   = len(EDGES) * len(LOADS)
CHAINED_COUNT = len(EDGES) * len(EXTREMES)
SKEWED_COUNT  = 2 * len(EDGES) * len(EXTREMES)
RUN_COUNT     = len(CORNERS) * (SWEPT_COUNT + CHAINED_COUNT + SKEWED_COUNT)

INTERPOLATION = re.compile(r"^\s*\.options?\b.*\binterp\b", re.IGNORECASE | re.MULTILINE)

PORTS       = ("al", "ah", "yl", "yh", "y", "vdd", "vddh", "vss")
KINDS       = ("swept", "chained", "skewed")


@dataclass(frozen=True)
class Run:
    name:       str
    corner:     str
    kind:       str
    edge:       float
    load_y:     float
    load_rails: float
    skew:       float = 0.0

    @property
    def chained(self):
        return self.kind == "chained"


def _label(edge, load_y, load_rails):
    return f"e{edge * 1e12:.0f}_y{load_y * 1e15:.0f}_r{load_rails * 1e15:.0f}"


def plan(corners):
    """Swept and chained runs; the skewed runs follow from the chained."""
    runs = []
    for corner in corners:
        for edge in EDGES:
            for load_y, load_rails in LOADS:
                runs.append(Run(f"{corner}_{_label(edge, load_y, load_rails)}",
                                corner, "swept", edge, load_y, load_rails))
        for edge in EDGES:
            for load_y, load_rails in EXTREMES:
                runs.append(Run(f"{corner}_chain_{_label(edge, load_y, load_rails)}",
                                corner, "chained", edge, load_y, load_rails))
    return runs


def skewed_plan(corner, skew):
    """AH later than AL by the skew, then earlier by the same amount."""
    if not skew > 0:
        raise stress.StressError(f"{corner}: rail skew {skew!r} is not a positive time")
    runs = []
    for sign, tag in ((1, "late"), (-1, "early")):
        for edge in EDGES:
            for load_y, load_rails in EXTREMES:
                runs.append(Run(f"{corner}_skew_ah{tag}_{_label(edge, load_y, load_rails)}",
                                corner, "skewed", edge, load_y, load_rails, sign * skew))
    return runs


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def dut_connections(run):
    if run.chained:
        return ["chain_low", "chain_high", "yl", "yh", "y", "vdd", "vddh", "vss"]
    return list(PORTS)


def cell_lines(run):
    dut = " ".join(dut_connections(run))
    lines = [f"XDUT {dut} {CELL}"]
    if run.chained:
        lines = [f"XDRIVER al ah chain_low chain_high chain_y vdd vddh vss {CELL}",
                 f"CCHAINY    chain_y    0  {DRIVER_Y:g}",
                 f"CCHAINLOW  chain_low  0  {run.load_rails:g}",
                 f"CCHAINHIGH chain_high 0  {run.load_rails:g}"] + lines
    return "\n".join(lines)


def timeline(run):
    """Start of AL and of AH for each input edge, and the stop time."""
    late = abs(run.skew)
    low_delay = max(0.0, -run.skew)
    high_delay = max(0.0, run.skew)
    first = DWELL
    second = first + run.edge + late + DWELL
    stop = second + run.edge + late + DWELL
    starts = [(start + low_delay, start + high_delay) for start in (first, second)]
    return starts, stop


def settled_times(run):
    starts, stop = timeline(run)
    return tuple(min(pair) for pair in starts) + (stop,)


def exact(value):
    # Times keep every digit, so the settled sample at the stop time lies
    # inside the data that ngspice writes.
    return repr(float(value))


def write_deck(run, folder, netlist, circuit):
    corner = CORNERS[run.corner]
    (low_rise, high_rise), (low_fall, high_fall) = timeline(run)[0]
    stop = timeline(run)[1]
    probes = stress.probe_names(circuit, "xdut", dut_connections(run))
    extra = ["v(al)", "v(ah)"]
    if run.chained:
        extra += ["v(chain_y)"]
    saves = stress.save_lines(probes) + [".save " + " ".join(extra)]

    template = string.Template(DECK.read_text())
    deck = template.substitute(
        run=run.name, process=corner.process, netlist="dais_inv_1.sp",
        temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        edge=f"{run.edge:g}",
        low_rise=exact(low_rise), low_fall=exact(low_fall),
        high_rise=exact(high_rise), high_fall=exact(high_fall),
        cells=cell_lines(run), load_y=f"{run.load_y:g}",
        load_low=f"{run.load_rails:g}", load_high=f"{run.load_rails:g}",
        saves="\n".join(saves), step=f"{STEP:g}", stop=exact(stop))
    if INTERPOLATION.search(deck):
        raise stress.StressError(f"{DECK}: the deck must leave interpolation off")

    ngspice.prepare(folder)
    spice.spice_from_cdl(netlist, folder / "dais_inv_1.sp")
    (folder / "deck.cir").write_text(deck)
    return probes


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------
def crossing(time, wave, level, after):
    """First crossing of level after the given time, in either direction."""
    start = int(numpy.searchsorted(time, after))
    above = wave[start:] > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise stress.StressError(f"no crossing of {level:.3f} V after {after * 1e9:.3f} ns")
    index = start + int(changes[0])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def ramp(time, wave, bottom, top, after):
    """Input edge as a full linear ramp, from its 10 to 90 % crossings."""
    swing = top - bottom
    first = crossing(time, wave, bottom + 0.1 * swing, after)
    second = crossing(time, wave, bottom + 0.9 * swing, after)
    return abs(second - first) / 0.8


def timing(run, waves, probes):
    """Sequencing delay, rail skews, input ramps and Y delay of each edge."""
    vdd = CORNERS[run.corner].vdd
    low, high = vdd / 2, 1.5 * vdd
    time = waves.time

    def wave(net):
        return waves.voltage(probes[net])

    results = []
    starts, _ = timeline(run)
    for pair in starts:
        after = min(pair) - 1e-12
        input_low = crossing(time, wave("al"), low, after)
        input_high = crossing(time, wave("ah"), high, after)
        output = crossing(time, wave("y"), vdd, after)
        rail_low = crossing(time, wave("yl"), low, after)
        rail_high = crossing(time, wave("yh"), high, after)
        before = int(numpy.searchsorted(time, after)) - 1
        if wave("al")[max(before, 0)] < low:
            # A rises, so Y falls and the high half leads
            sequencing = crossing(time, wave("low_delayed"), low, after) - input_high
            edge = "fall"
        else:
            sequencing = crossing(time, wave("high_delayed"), high, after) - input_low
            edge = "rise"
        results.append({
            "edge": edge,
            "sequencing": sequencing,
            "skew": rail_high - rail_low,
            "delay": output - 0.5 * (input_low + input_high),
            "input_skew": input_high - input_low,
            "input_ramp": min(ramp(time, wave("al"), 0.0, vdd, after),
                              ramp(time, wave("ah"), vdd, 2 * vdd, after)),
        })
    return results


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
def execute(run, netlist, circuit, output):
    folder = output / run.name
    probes = write_deck(run, folder, netlist, circuit)
    cpu = ngspice.simulate(folder)
    waves = raw.read_raw(folder / "out.raw")
    widest = stress.check_steps(run.name, waves.time, STEP)
    report = stress.analyse(circuit, probes, waves, CORNERS[run.corner].vdd,
                            settled_times=settled_times(run))
    edges = timing(run, waves, probes)
    return {"run": run, "cpu": cpu, "report": report, "edges": edges,
            "points": int(waves.time.size), "widest": widest}


def execute_all(runs, netlist, circuit, output, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: execute(run, netlist, circuit, output), runs))


def worst_skew(results):
    """Largest YL to YH skew of the driving cell, in either sign."""
    skews = [abs(edge["input_skew"]) for item in results for edge in item["edges"]]
    if not skews:
        raise stress.StressError("no chained run to take the rail skew from")
    return max(skews)


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
def worst(results, pick):
    return min(results, key=pick)


def corner_figures(prefix, results):
    figures = {}
    for pair in stress.PAIRS:
        entry = worst(results, lambda item: item["report"].transient[pair].headroom)
        finding = entry["report"].transient[pair]
        figures[f"{prefix}.{pair}_peak_V"] = f"{finding.peak:.3f}"
        figures[f"{prefix}.{pair}_headroom_mV"] = (
            f"{finding.headroom * 1e3:.0f} ({finding.device} at "
            f"{finding.time * 1e9:.3f} ns, {entry['run'].name})")

    entry = worst(results, lambda item: item["report"].worst_transient().headroom)
    finding = entry["report"].worst_transient()
    figures[f"{prefix}.transient_headroom_mV"] = (
        f"{finding.headroom * 1e3:.0f} ({finding.device} {finding.pair} at "
        f"{finding.time * 1e9:.3f} ns, {entry['run'].name})")

    entry = worst(results, lambda item: item["report"].settled.headroom)
    finding = entry["report"].settled
    figures[f"{prefix}.settled_headroom_mV"] = (
        f"{finding.headroom * 1e3:.0f} ({finding.device} {finding.pair}, {entry['run'].name})")

    entry = worst(results, lambda item: item["report"].forward.headroom)
    finding = entry["report"].forward
    figures[f"{prefix}.forward_bias_mV"] = (
        f"{finding.peak * 1e3:.0f} ({finding.device} {finding.pair}, {entry['run'].name})")

    for key, label in (("sequencing", "sequencing_delay_ps"), ("skew", "yl_yh_skew_ps"),
                       ("delay", "output_delay_ps"), ("input_skew", "input_skew_ps"),
                       ("input_ramp", "input_ramp_ps")):
        values = [edge[key] * 1e12 for item in results for edge in item["edges"]]
        figures[f"{prefix}.{label}"] = f"{min(values):.0f} to {max(values):.0f}"
    return figures


def passed(results):
    return all(item["report"].worst_transient().headroom >= 0
               and item["report"].settled.headroom >= 0
               and item["report"].forward.headroom >= 0 for item in results)


def write_summary(output, results, figures):
    with open(output / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["run", "corner", "kind", "edge_ps", "skew_ps", "load_y_fF", "load_rails_fF"]
        for pair in stress.PAIRS:
            header += [f"{pair}_peak_V", f"{pair}_device", f"{pair}_time_ns"]
        header += ["worst_headroom_mV", "worst_device", "worst_pair",
                   "settled_headroom_mV", "forward_bias_mV",
                   "sequencing_fall_ps", "sequencing_rise_ps",
                   "skew_fall_ps", "skew_rise_ps", "input_ramp_ps",
                   "points", "widest_step_ps", "cpu_s"]
        writer.writerow(header)
        for item in results:
            run, report = item["run"], item["report"]
            edges = {edge["edge"]: edge for edge in item["edges"]}
            worst_finding = report.worst_transient()
            row = [run.name, run.corner, run.kind, f"{run.edge * 1e12:.0f}",
                   f"{run.skew * 1e12:.1f}", f"{run.load_y * 1e15:.0f}",
                   f"{run.load_rails * 1e15:.0f}"]
            for pair in stress.PAIRS:
                finding = report.transient[pair]
                row += [f"{finding.peak:.3f}", finding.device, f"{finding.time * 1e9:.4f}"]
            row += [f"{worst_finding.headroom * 1e3:.0f}", worst_finding.device, worst_finding.pair,
                    f"{report.settled.headroom * 1e3:.0f}", f"{report.forward.peak * 1e3:.0f}",
                    f"{edges['fall']['sequencing'] * 1e12:.0f}", f"{edges['rise']['sequencing'] * 1e12:.0f}",
                    f"{edges['fall']['skew'] * 1e12:.1f}", f"{edges['rise']['skew'] * 1e12:.1f}",
                    f"{min(edge['input_ramp'] for edge in item['edges']) * 1e12:.1f}",
                    item["points"], f"{item['widest'] * 1e12:.3f}", f"{item['cpu']:.2f}"]
            writer.writerow(row)

    with open(output / "summary.md", "w") as handle:
        handle.write("| figure | value |\n|---|---|\n")
        for name, value in figures.items():
            handle.write(f"| {name} | {value} |\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dais.sweep")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise stress.StressError("ngspice is not on the PATH")
    if arguments.jobs < 1:
        raise stress.StressError(f"--jobs {arguments.jobs} is not a worker count")
    ngspice.kit_root()

    corners = arguments.corner or list(CORNERS)
    circuit = spice.read_netlist(arguments.netlist, CELL)
    if tuple(circuit.ports) != PORTS:
        raise stress.StressError(f"{CELL} ports are {circuit.ports}, not {list(PORTS)}")
    output = arguments.out.resolve()
    output.mkdir(parents=True, exist_ok=True)

    started = clock.monotonic()
    results = execute_all(plan(corners), arguments.netlist, circuit, output, arguments.jobs)
    skews = {}
    for corner in corners:
        chained = [item for item in results if item["run"].corner == corner and item["run"].chained]
        skews[corner] = math.ceil(worst_skew(chained) / SKEW_GRID) * SKEW_GRID
        results += execute_all(skewed_plan(corner, skews[corner]), arguments.netlist,
                               circuit, output, arguments.jobs)
    elapsed = clock.monotonic() - started

    if len(corners) == len(CORNERS) and len(results) != RUN_COUNT:
        raise stress.StressError(f"sweep ran {len(results)} runs, not {RUN_COUNT}")
    fastest = min(edge["input_ramp"] for item in results for edge in item["edges"])
    if STEP > fastest / STEP_RATIO * (1 + 1e-6):
        raise stress.StressError(f"step {STEP * 1e12:.2f} ps is above a {STEP_RATIO}th of the "
                                 f"fastest input ramp ({fastest * 1e12:.1f} ps)")

    figures = {"runs": str(len(results))}
    cpu = [item["cpu"] for item in results]
    figures["cpu_s_per_run"] = f"{numpy.mean(cpu):.2f} (min {min(cpu):.2f}, max {max(cpu):.2f})"
    figures["wall_s"] = f"{elapsed:.0f}"
    figures["step_ps"] = f"{STEP * 1e12:.2f}"
    for corner in corners:
        mine = [item for item in results if item["run"].corner == corner]
        figures[f"{corner}.cpu_s"] = f"{sum(item['cpu'] for item in mine):.0f}"
        figures[f"{corner}.driver_skew_ps"] = f"{skews[corner] * 1e12:.1f}"
        for kind in KINDS:
            chosen = [item for item in mine if item["run"].kind == kind]
            figures.update(corner_figures(f"{corner}.{kind}", chosen))
            figures[f"{corner}.{kind}.limits_met"] = "yes" if passed(chosen) else "no"
        figures.update(corner_figures(f"{corner}.all", mine))
        figures[f"{corner}.all.limits_met"] = "yes" if passed(mine) else "no"

    for name, value in figures.items():
        print(f"{name} = {value}")
    write_summary(output, results, figures)
    return 0 if passed(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except stress.FAILURES + (ngspice.NgspiceError,) as error:
        sys.exit(f"sweep: {error}")
