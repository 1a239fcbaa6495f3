# ----------------------------------------------------------------------
# sweep.py  Stress sweep of the dais_inv_1 schematic
# ----------------------------------------------------------------------
"""Run the inv_sweep deck over corners, edges and loads.

    python3 -m dais.sweep [--corner tt] [--netlist FILE] [--out DIR]
"""

import argparse
import csv
import os
import shutil
import signal
import string
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from dais import stress

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
CELL        = "dais_inv_1"
DECK        = ROOT / "benches" / "inv_sweep" / "inv_sweep.cir"
NETLIST     = ROOT / "cells" / CELL / f"{CELL}.cdl"
OUTPUT      = ROOT / "build" / "inv_sweep"
KIT         = "ihp-sg13g2"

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
CHAIN_LOADS = ((20e-15, 1e-15), (1e-15, 10e-15))
CHAIN_EDGE  = 20e-12

DWELL       = 20e-9
STEP_RATIO  = 20        # maximum step is the fastest edge over this
JOBS        = 2
TIMEOUT     = 900       # seconds, a run past it fails

# Every corner runs each edge against each load pair, plus the chained
# cases, so the count below is what one full sweep costs.
RUN_COUNT   = len(CORNERS) * (len(EDGES) * len(LOADS) + len(CHAIN_LOADS))

PORTS       = ("al", "ah", "yl", "yh", "y", "vdd", "vddh", "vss")


@dataclass(frozen=True)
class Run:
    name:       str
    corner:     str
    edge:       float
    load_y:     float
    load_rails: float
    chained:    bool


def plan(corners):
    runs = []
    for corner in corners:
        for edge in EDGES:
            for load_y, load_rails in LOADS:
                name = f"{corner}_e{edge * 1e12:.0f}_y{load_y * 1e15:.0f}_r{load_rails * 1e15:.0f}"
                runs.append(Run(name, corner, edge, load_y, load_rails, False))
        for load_y, load_rails in CHAIN_LOADS:
            name = f"{corner}_chain_y{load_y * 1e15:.0f}_r{load_rails * 1e15:.0f}"
            runs.append(Run(name, corner, CHAIN_EDGE, load_y, load_rails, True))
    return runs


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def spice_netlist(source, target):
    """Copy the CDL with X in front of every MOSFET, since the kit's
    devices are subcircuits in ngspice."""
    lines = []
    for line in Path(source).read_text().splitlines():
        if line[:1] in ("m", "M"):
            line = "X" + line
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")


def dut_connections(run):
    if run.chained:
        return ["chain_low", "chain_high", "yl", "yh", "y", "vdd", "vddh", "vss"]
    return list(PORTS)


def cell_lines(run):
    dut = " ".join(dut_connections(run))
    lines = [f"XDUT {dut} {CELL}"]
    if run.chained:
        lines.insert(0, f"XDRIVER al ah chain_low chain_high chain_y vdd vddh vss {CELL}")
        lines.append("CCHAIN chain_y 0 1f")
    return "\n".join(lines)


def timeline(run):
    rise = DWELL
    fall = rise + run.edge + DWELL
    stop = fall + run.edge + DWELL
    return rise, fall, stop


def write_deck(run, folder, netlist, circuit):
    corner = CORNERS[run.corner]
    rise, fall, stop = timeline(run)
    probes = stress.probe_names(circuit, "xdut", dut_connections(run))
    extra = ["v(al)", "v(ah)"]
    if run.chained:
        extra += ["v(chain_y)"]
    saves = stress.save_lines(probes) + [".save " + " ".join(extra)]

    template = string.Template(DECK.read_text())
    deck = template.substitute(
        run=run.name, process=corner.process, netlist="dais_inv_1.sp",
        temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        edge=f"{run.edge:g}", rise_time=f"{rise:g}", fall_time=f"{fall:g}",
        cells=cell_lines(run), load_y=f"{run.load_y:g}",
        load_low=f"{run.load_rails:g}", load_high=f"{run.load_rails:g}",
        saves="\n".join(saves), step=f"{run.edge / STEP_RATIO:g}",
        stop=f"{stop:g}")

    folder.mkdir(parents=True, exist_ok=True)
    spice_netlist(netlist, folder / "dais_inv_1.sp")
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    # The kit's init leaves ngspice on several threads, so the copy pins one.
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    return probes


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
def simulate(folder):
    """Run ngspice once, one thread, and return its CPU seconds."""
    raw = folder / "out.raw"
    if raw.exists():
        raw.unlink()
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", "out.raw", "deck.cir"],
                                   cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(TIMEOUT, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise stress.StressError(f"{folder.name}: ngspice passed {TIMEOUT} s")
    if process.returncode != 0:
        raise stress.StressError(f"{folder.name}: ngspice exit {process.returncode}, see {folder / 'ngspice.log'}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise stress.StressError(f"{folder.name}: ngspice log holds {marker!r}")
    return usage.ru_utime + usage.ru_stime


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


def timing(run, waves, probes):
    """Sequencing delay, YL to YH skew and Y delay of each input edge."""
    vdd = CORNERS[run.corner].vdd
    low, high = vdd / 2, 1.5 * vdd
    time = waves.time

    def wave(net):
        return waves.voltage(probes[net])

    results = []
    rise, fall, _ = timeline(run)
    for start in (rise, fall):
        after = start - 1e-12
        input_low = crossing(time, wave("al"), low, after)
        input_high = crossing(time, wave("ah"), high, after)
        output = crossing(time, wave("y"), vdd, after)
        rail_low = crossing(time, wave("yl"), low, after)
        rail_high = crossing(time, wave("yh"), high, after)
        before = int(numpy.searchsorted(time, after)) - 1
        if wave("al")[max(before, 0)] < low:
            # A rises, so Y falls and the high half leads
            sequencing = crossing(time, wave("low_delayed"), low, after) - input_high
            skew = rail_low - rail_high
            edge = "fall"
        else:
            sequencing = crossing(time, wave("high_delayed"), high, after) - input_low
            skew = rail_high - rail_low
            edge = "rise"
        results.append({
            "edge": edge,
            "sequencing": sequencing,
            "skew": skew,
            "delay": output - 0.5 * (input_low + input_high),
            "input_skew": input_high - input_low,
        })
    return results


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
def execute(run, netlist, circuit, output):
    folder = output / run.name
    probes = write_deck(run, folder, netlist, circuit)
    cpu = simulate(folder)
    waves = stress.read_raw(folder / "out.raw")
    rise, fall, stop = timeline(run)
    report = stress.analyse(circuit, probes, waves, CORNERS[run.corner].vdd,
                            settled_times=(rise, fall, stop))
    edges = timing(run, waves, probes)
    return {"run": run, "cpu": cpu, "report": report, "edges": edges,
            "points": int(waves.time.size)}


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
        figures[f"{prefix}.{pair}_headroom_mV"] = f"{finding.headroom * 1e3:.0f} ({finding.device}, {entry['run'].name})"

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
                       ("delay", "output_delay_ps"), ("input_skew", "input_skew_ps")):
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
        writer.writerow(["run", "corner", "edge_ps", "load_y_fF", "load_rails_fF", "chained",
                         "gs_peak_V", "gd_peak_V", "gb_peak_V", "ds_peak_V",
                         "worst_headroom_mV", "worst_device", "worst_pair",
                         "settled_headroom_mV", "forward_bias_mV",
                         "sequencing_fall_ps", "sequencing_rise_ps",
                         "skew_fall_ps", "skew_rise_ps", "points", "cpu_s"])
        for item in results:
            run, report = item["run"], item["report"]
            edges = {edge["edge"]: edge for edge in item["edges"]}
            worst_finding = report.worst_transient()
            writer.writerow([
                run.name, run.corner, f"{run.edge * 1e12:.0f}", f"{run.load_y * 1e15:.0f}",
                f"{run.load_rails * 1e15:.0f}", int(run.chained),
                *(f"{report.transient[pair].peak:.3f}" for pair in stress.PAIRS),
                f"{worst_finding.headroom * 1e3:.0f}", worst_finding.device, worst_finding.pair,
                f"{report.settled.headroom * 1e3:.0f}", f"{report.forward.peak * 1e3:.0f}",
                f"{edges['fall']['sequencing'] * 1e12:.0f}", f"{edges['rise']['sequencing'] * 1e12:.0f}",
                f"{edges['fall']['skew'] * 1e12:.0f}", f"{edges['rise']['skew'] * 1e12:.0f}",
                item["points"], f"{item['cpu']:.2f}"])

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
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise stress.StressError("ngspice is not on the PATH")

    corners = arguments.corner or list(CORNERS)
    runs = plan(corners)
    if len(corners) == len(CORNERS) and len(runs) != RUN_COUNT:
        raise stress.StressError(f"plan holds {len(runs)} runs, not {RUN_COUNT}")
    circuit = stress.read_netlist(arguments.netlist, CELL)
    if tuple(circuit.ports) != PORTS:
        raise stress.StressError(f"{CELL} ports are {circuit.ports}, not {list(PORTS)}")
    output = arguments.out.resolve()
    output.mkdir(parents=True, exist_ok=True)

    started = clock.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda run: execute(run, arguments.netlist, circuit, output), runs))
    elapsed = clock.monotonic() - started

    figures = {"runs": str(len(results))}
    cpu = [item["cpu"] for item in results]
    figures["cpu_s_per_run"] = f"{numpy.mean(cpu):.2f} (min {min(cpu):.2f}, max {max(cpu):.2f})"
    figures["wall_s"] = f"{elapsed:.0f}"
    for corner in corners:
        swept = [item for item in results if item["run"].corner == corner and not item["run"].chained]
        chained = [item for item in results if item["run"].corner == corner and item["run"].chained]
        figures.update(corner_figures(corner, swept))
        figures[f"{corner}.limits_met"] = "yes" if passed(swept) else "no"
        if chained:
            figures.update(corner_figures(f"{corner}.chain", chained))
            figures[f"{corner}.chain.limits_met"] = "yes" if passed(chained) else "no"

    for name, value in figures.items():
        print(f"{name} = {value}")
    write_summary(output, results, figures)

    swept = [item for item in results if not item["run"].chained]
    return 0 if passed(swept) else 1


if __name__ == "__main__":
    sys.exit(main())
