# ----------------------------------------------------------------------
# load_bench.py  Terminal stress of a rail cell at its Liberty limits
# ----------------------------------------------------------------------
"""Switch each input of a rail cell with the slowest input transition
that its Liberty states, into the largest load that the Liberty allows on
Y (and then on YL and YH), from ideal ramps and through extracted
dais_inv_1 drivers, and report the worst terminal stress.

    python3 -m dais.load_bench CELL [--liberty FILE] [--driver-netlist FILE]
                                    [--netlist FILE] [--header FILE]
                                    [--out DIR] [--vdd V] [--corner NAME]

Under signoff the cell's netlist, header, folder and supply come from
SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD. The
driver's netlist is the one that make extract writes.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from dais import liberty, ngspice, stress
from dais.drive_bench import (Loads, cell_headroom, describe_worst, enabling_state, ramp_points, report,
                               run_all, setup, simulate_instances, tied_nets, timeline, totals,
                               worst_figures, write_pair_deck)
from dais.logic import LogicError
from dais.stress_bench import (EDGES, LOAD_EXTREMES, STEP_CAP, STEP_RATIO, BenchError, level,
                               load_lines)

ROOT            = Path(__file__).resolve().parent.parent
LIBERTY         = ROOT / "lib" / "dais_tt_1p20V_25C.lib"
DRIVER          = "dais_inv_1"
DRIVER_NETLIST  = ROOT / "build" / "extracted" / f"{DRIVER}.spice"
DRIVER_EDGE     = EDGES[0]              # of the driver's own inputs
LIGHT           = LOAD_EXTREMES[0][1]   # the bench's smallest load
DWELL           = 8e-9                  # a heavy Y settles within it

FAILURES = stress.FAILURES + (ngspice.NgspiceError, BenchError, LogicError, liberty.LibertyError)


# ----------------------------------------------------------------------
# Limits of the Liberty
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Limits:
    load_y:      float      # F
    load_rails:  float      # F
    transition:  float      # s, between the Liberty's slew thresholds
    ramp:        float      # s, 0 to 100 % of a straight edge


def limits_of(path, cell, loaded):
    """The largest loads and the slowest input transition that the cell's
    Liberty allows."""
    library = liberty.read_library(path)
    found = liberty.pin_limits(library, cell)
    full = [signal.full for signal in loaded.outputs if signal.full]
    rails = [pin for signal in loaded.outputs for pin in (signal.low, signal.high) if pin]
    if len(full) != 1 or not rails:
        raise BenchError(f"{cell} needs one full-swing output and its rails")

    def capacitance(pin):
        value = found.get(pin.upper(), {}).get("max_capacitance")
        if value is None:
            raise BenchError(f"{path} states no max_capacitance on {cell} pin {pin.upper()}")
        return value * 1e-12

    inputs = [pin.upper() for signal in loaded.inputs for pin in signal.pins]
    stated = [found.get(pin, {}).get("max_transition") for pin in inputs]
    if any(value is None for value in stated):
        transition = liberty.largest_slew(library, cell)
    else:
        transition = max(stated)
    edge = liberty.thresholds(library)["rise"]
    share = (edge["upper"] - edge["lower"]) / 100 / edge["derate"]
    return Limits(capacitance(full[0]), max(capacitance(pin) for pin in rails),
                  transition * 1e-9, transition * 1e-9 / share)


def study_limits(limits, load_y=None, load_rails=None, transition=None):
    """The Liberty's limits with a study's loads (pF) or transition (ns)."""
    for name, value in (("Y load", load_y), ("rail load", load_rails), ("transition", transition)):
        if value is not None and not value > 0:
            raise BenchError(f"{name} {value} is not positive")
    share = limits.transition / limits.ramp
    chosen = limits.transition if transition is None else transition * 1e-9
    return Limits(limits.load_y if load_y is None else load_y * 1e-12,
                  limits.load_rails if load_rails is None else load_rails * 1e-12,
                  chosen, chosen / share)


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    name:    str
    signal:  object         # the input that switches
    driven:  bool           # through a dais_inv_1, or from ideal ramps
    loads:   Loads
    edge:    float          # of the ramps, 0 to 100 %
    step:    float
    dwell:   float = DWELL


def plan(inputs, limits):
    heavy_y = Loads(limits.load_y, LIGHT)
    heavy_rails = Loads(LIGHT, limits.load_rails)
    ideal_step = min(limits.ramp / STEP_RATIO, STEP_CAP)
    driven_step = min(DRIVER_EDGE / STEP_RATIO, STEP_CAP)
    runs = []
    for signal in inputs:
        runs += [Run(f"{signal.name}_ideal_y", signal, False, heavy_y, limits.ramp, ideal_step),
                 Run(f"{signal.name}_ideal_rails", signal, False, heavy_rails, limits.ramp, ideal_step),
                 Run(f"{signal.name}_driven_y", signal, True, heavy_y, DRIVER_EDGE, driven_step)]
    return runs


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def write_deck(run, folder, loaded, driver, header):
    switched = run.signal
    nets = tied_nets(loaded, switched, enabling_state(loaded.name, loaded.inputs, switched))
    _, fall, stop = timeline(run)

    sources, cells, instances = [], [], {}
    if run.driven:
        # The driver inverts, so its inputs start high
        if not (switched.low and switched.high):
            raise BenchError(f"input {switched.name} of {loaded.name} is not a rail pair")
        pair = driver.inputs[0]
        out = next(signal for signal in driver.outputs if signal.low and signal.high)
        driver_nets = {port: port for port in driver.circuit.ports}
        driver_nets.update({pair.low: "drive_low", pair.high: "drive_high",
                            out.low: switched.low, out.high: switched.high})
        full = next((signal.full for signal in driver.outputs if signal.full), None)
        if full:
            driver_nets[full] = "drive_full"
        connections = [driver_nets[port] for port in driver.circuit.ports]
        sources += [f"VDRIVELOW  drive_low   0  {ramp_points(run, 'vdd', '0')}",
                    f"VDRIVEHIGH drive_high  0  {ramp_points(run, '2 * vdd', 'vdd')}"]
        cells += [f".include {driver.netlist}",
                  f"XDRIVER {' '.join(connections)} {driver.circuit.name}"]
        if full:
            cells.append(f"CDRIVE  drive_full  0  {LIGHT:g}")
        instances["xdriver"] = (driver.circuit, stress.probe_names(driver.circuit, "xdriver", connections))
    else:
        for pin in switched.pins:
            sources.append(f"V{pin}  {pin}  0  "
                           f"{ramp_points(run, level(switched, pin, 0), level(switched, pin, 1))}")

    connections = [nets[port] for port in loaded.circuit.ports]
    cells += [f"XDUT {' '.join(connections)} {loaded.circuit.name}"]
    cells += load_lines("dut", loaded.outputs, nets, run.loads)
    instances["xdut"] = (loaded.circuit, stress.probe_names(loaded.circuit, "xdut", connections))
    write_pair_deck(folder, loaded, header, f"at the Liberty limits {run.name}", run, stop,
                    sources, cells, instances)
    return instances, (0.0, fall, stop)


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
@dataclass
class Result:
    run:      Run
    cpu:      float
    points:   int
    reports:  list


def execute(run, folder, loaded, driver, header, vdd, keep_raw=False):
    instances, settled = write_deck(run, folder, loaded, driver, header)
    cpu, waves, reports = simulate_instances(run, folder, instances, settled, vdd)
    if not keep_raw:
        (folder / "out.raw").unlink()
    return Result(run, cpu, int(waves.time.size), reports)


def figures(results, limits):
    values = worst_figures(results)
    for result in results:
        values[f"{result.run.name}_cell_headroom_mv"] = cell_headroom(result)
    values["load_y_pf"] = f"{limits.load_y * 1e12:g}"
    values["load_rails_pf"] = f"{limits.load_rails * 1e12:g}"
    values["transition_ns"] = f"{limits.transition * 1e9:g}"
    return values | totals(results)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv=None):
    parser = ngspice.bench_parser("python3 -m dais.load_bench")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--driver-netlist", type=Path, default=DRIVER_NETLIST)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keep-raw", action="store_true")
    parser.add_argument("--load-y", type=float, help="Y load in pF for a study, in place of the Liberty's")
    parser.add_argument("--load-rails", type=float, help="rail load in pF for a study")
    parser.add_argument("--transition", type=float, help="input transition in ns for a study")
    arguments = parser.parse_args(argv)
    output, header, vdd, loaded, driver = setup(arguments, DRIVER)
    limits = study_limits(limits_of(arguments.liberty, arguments.cell, loaded),
                          arguments.load_y, arguments.load_rails, arguments.transition)
    results = run_all(plan(loaded.inputs, limits), execute, output, loaded, driver, header, vdd, arguments)
    report(output, results, describe_worst(results), figures(results, limits))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"load_bench: {error}")
