#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_raw.py  Writes the raw waveform cases of the stress tests
# ----------------------------------------------------------------------
"""Write the synthetic ASCII raw cases and the simulated cross.raw and
cross.print into a folder. Raw files are never committed.

    python3 tests/cases/stress/make_raw.py FOLDER
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
KIT     = "ihp-sg13g2"
TIMEOUT = 120   # seconds for one ngspice run of cross.cir


# ----------------------------------------------------------------------
# Synthetic cases
# ----------------------------------------------------------------------
# Each case is a title, the vectors after time, and its points as
# (time, value, ...). The one.cdl cases carry v(d) and v(g), the two.cdl
# cases v(da), v(db) and v(g), the four.cdl cases v(d), v(g), v(s) and v(b).
ONE  = ("v(d)", "v(g)")
TWO  = ("v(da)", "v(db)", "v(g)")
FOUR = ("v(d)", "v(g)", "v(s)", "v(b)")

CASES = {
    "one_inside": ("ss drain-source 5 mV inside the limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "1.375",  "0"),
        ("2e-12", "0.1",    "0")]),
    "one_past": ("ss drain-source 5 mV past the limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "1.385",  "0"),
        ("2e-12", "0.1",    "0")]),
    "one_ff": ("ff drain-source above the cap, gate-source inside", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "1.52",   "1.60"),
        ("2e-12", "0.1",    "0")]),
    "one_gate_inside": ("ff gate-source 5 mV inside the limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "1.40",   "1.615"),
        ("2e-12", "0.1",    "0")]),
    "one_gate_past": ("ff gate-source 5 mV past the limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "1.40",   "1.625"),
        ("2e-12", "0.1",    "0")]),
    "one_settled_inside": ("ff settled drain-source 5 mV inside the limit", ONE, [
        ("0",     "1.435",  "0"),
        ("1e-12", "1.435",  "0"),
        ("2e-12", "1.435",  "0")]),
    "one_settled_past": ("ff settled drain-source 5 mV past the limit", ONE, [
        ("0",     "1.445",  "0"),
        ("1e-12", "1.445",  "0"),
        ("2e-12", "1.445",  "0")]),
    "one_forward_inside": ("drain 5 mV short of the forward-bias limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "-0.295", "0"),
        ("2e-12", "0",      "0")]),
    "one_forward_past": ("drain 5 mV past the forward-bias limit", ONE, [
        ("0",     "0",      "0"),
        ("1e-12", "-0.305", "0"),
        ("2e-12", "0",      "0")]),
    "two_a_worse": ("MA drain-source above MB", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.45",   "0.30",  "0"),
        ("2e-12", "0.20",   "1.40",  "0")]),
    "two_b_worse": ("MB drain-source above MA", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.40",   "0.30",  "0"),
        ("2e-12", "0.20",   "1.45",  "0")]),
    "two_garbled": ("MB drain value garbled at point 2", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.40",   "0.30",  "0"),
        ("2e-12", "0.20",   "1.4x5", "0")]),
    "two_a_forward": ("MA drain forward bias above MB", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "-0.25",  "0",     "0"),
        ("2e-12", "0",      "-0.20", "0")]),
    "two_b_forward": ("MB drain forward bias above MA", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "-0.20",  "0",     "0"),
        ("2e-12", "0",      "-0.25", "0")]),
    "two_time_repeats": ("time repeats at point 2", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.40",   "0.30",  "0"),
        ("1e-12", "0.20",   "1.45",  "0")]),
    "two_time_reverses": ("time steps back at point 2", TWO, [
        ("0",     "0",      "0",     "0"),
        ("2e-12", "1.40",   "0.30",  "0"),
        ("1e-12", "0.20",   "1.45",  "0")]),
    "two_nan": ("MB drain not a number at point 2", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.40",   "0.30",  "0"),
        ("2e-12", "0.20",   "nan",   "0")]),
    "two_infinite": ("MB drain infinite at point 2", TWO, [
        ("0",     "0",      "0",     "0"),
        ("1e-12", "1.40",   "0.30",  "0"),
        ("2e-12", "0.20",   "inf",   "0")]),
    "four_gd_inside": ("ss gate-drain 5 mV inside the limit", FOUR, [
        ("0",     "0",      "0",     "0",    "0"),
        ("1e-12", "1.375",  "0",     "0.70", "0"),
        ("2e-12", "0.1",    "0",     "0",    "0")]),
    "four_gd_past": ("ss gate-drain 5 mV past the limit", FOUR, [
        ("0",     "0",      "0",     "0",    "0"),
        ("1e-12", "1.385",  "0",     "0.70", "0"),
        ("2e-12", "0.1",    "0",     "0",    "0")]),
    "four_gb_inside": ("ss gate-body 5 mV inside the limit", FOUR, [
        ("0",     "0",      "0",     "0",    "0"),
        ("1e-12", "0.70",   "1.375", "0.70", "0"),
        ("2e-12", "0.1",    "0",     "0",    "0")]),
    "four_gb_past": ("ss gate-body 5 mV past the limit", FOUR, [
        ("0",     "0",      "0",     "0",    "0"),
        ("1e-12", "0.70",   "1.385", "0.70", "0"),
        ("2e-12", "0.1",    "0",     "0",    "0")]),
}


def raw_text(title, vectors, points):
    names = ("time",) + vectors
    lines = [f"Title: {title}",
             "Date: none",
             "Command: make_raw.py",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}",
             "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Values:")
    for index, point in enumerate(points):
        if len(point) != len(names):
            raise ValueError(f"{title}: point {index} has {len(point)} values for {len(names)} vectors")
        lines.append(f" {index}\t{point[0]}")
        lines += [f"\t{value}" for value in point[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write_cases(folder):
    """Write every synthetic case as NAME.raw and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (title, vectors, points) in CASES.items():
        (folder / f"{name}.raw").write_text(raw_text(title, vectors, points))
    return folder


# ----------------------------------------------------------------------
# Simulated case
# ----------------------------------------------------------------------
def _ngspice(arguments, folder, log):
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", *arguments, "cross.cir"], cwd=folder,
                                env=environment, timeout=TIMEOUT, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice on cross.cir passed {TIMEOUT} s") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice on cross.cir exit {result.returncode}, see {folder / log}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in result.stdout:
            raise RuntimeError(f"ngspice log {folder / log} holds {marker!r}")
    return result.stdout


def simulate_cross(folder):
    """Run cross.cir twice with one thread and write cross.raw and
    cross.print. The second run prints its table, which ngspice drops
    from a run that writes a raw file."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise RuntimeError("PDK_ROOT is not set, so the ngspice models cannot be found")
    init = Path(value) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"PDK_ROOT {value} holds no {KIT}/libs.tech/ngspice/.spiceinit")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    shutil.copyfile(HERE / "cross.cir", folder / "cross.cir")

    _ngspice(["-r", "cross.raw"], folder, "cross_raw.log")
    if not (folder / "cross.raw").is_file():
        raise RuntimeError(f"ngspice wrote no {folder / 'cross.raw'}")
    (folder / "cross.print").write_text(_ngspice([], folder, "cross_print.log"))
    return folder


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv):
    if len(argv) != 1:
        sys.exit("usage: make_raw.py FOLDER")
    folder = write_cases(argv[0])
    simulate_cross(folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuntimeError as error:
        sys.exit(f"make_raw.py: {error}")
