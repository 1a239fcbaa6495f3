# ----------------------------------------------------------------------
# ngspice.py  One-thread ngspice runs in their own folders
# ----------------------------------------------------------------------
"""Run folders with the kit's .spiceinit, and batch runs of one deck."""

import argparse
import os
import signal
import subprocess
import threading
from pathlib import Path

KIT      = "ihp-sg13g2"
TIMEOUT  = 900      # seconds, a run past it fails
MARKERS  = ("Error", "error:", "Timestep too small", "singular matrix")


# Model sections and conditions of each corner, as signoff writes them
CORNERS = {
    "tt": {"models": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"), "vdd": 1.20, "temperature": 25},
    "ss": {"models": ("mos_ss", "res_typ", "cap_typ", "hbt_typ", "dio_ss"), "vdd": 1.08, "temperature": 125},
    "ff": {"models": ("mos_ff", "res_typ", "cap_typ", "hbt_typ", "dio_ff"), "vdd": 1.32, "temperature": -40},
}


class NgspiceError(Exception):
    """A run that did not finish cleanly."""


def kit_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise NgspiceError(f"PDK_ROOT is not set, so the {KIT} models cannot be found")
    root = Path(value)
    if not (root / KIT / "libs.tech" / "ngspice").is_dir():
        raise NgspiceError(f"PDK_ROOT {value} holds no {KIT}/libs.tech/ngspice")
    return root


def prepare(folder):
    """Create a run folder holding the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise NgspiceError(f"{init} does not exist")
    # The kit's init leaves ngspice on several threads, so the copy pins one.
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return folder


def simulate(folder, deck="deck.cir", raw="out.raw", timeout=TIMEOUT):
    """Run ngspice once on one thread and return its CPU seconds."""
    folder = Path(folder)
    if raw is not None and (folder / raw).exists():
        (folder / raw).unlink()
    arguments = ["ngspice", "-b"] + (["-r", raw] if raw is not None else []) + [deck]
    environment = dict(os.environ, PDK_ROOT=str(kit_root()), PDK=KIT, OMP_NUM_THREADS="1")
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(arguments, cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment,
                                       start_new_session=True)
        except FileNotFoundError:
            raise NgspiceError("ngspice is not on the PATH") from None
        expired = threading.Event()

        def stop():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(timeout, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise NgspiceError(f"{folder.name}: ngspice passed {timeout} s")
    if process.returncode != 0:
        raise NgspiceError(f"{folder.name}: ngspice exit {process.returncode}, see {log_path}")
    text = log_path.read_text(errors="replace")
    for marker in MARKERS:
        if marker in text:
            raise NgspiceError(f"{folder.name}: ngspice log holds {marker!r}, see {log_path}")
    if raw is not None and not (folder / raw).is_file():
        raise NgspiceError(f"{folder.name}: ngspice wrote no {raw}")
    return usage.ru_utime + usage.ru_stime


def corner_header(folder, corner, temperature=None):
    """Model, temperature and supply lines of a run outside signoff."""
    if corner not in CORNERS:
        raise NgspiceError(f"unknown corner {corner!r}")
    models = kit_root() / KIT / "libs.tech" / "ngspice" / "models"
    mos, res, cap, hbt, dio = CORNERS[corner]["models"]
    vdd = CORNERS[corner]["vdd"]
    if temperature is None:
        temperature = CORNERS[corner]["temperature"]
    lines = [f"* {corner}",
             f".lib {models / 'cornerMOSlv.lib'} {mos}",
             f".lib {models / 'cornerMOShv.lib'} {mos}",
             f".lib {models / 'cornerRES.lib'} {res}",
             f".lib {models / 'cornerCAP.lib'} {cap}",
             f".lib {models / 'cornerHBT.lib'} {hbt}",
             f".lib {models / 'cornerDIO.lib'} {dio}",
             f".temp {temperature}",
             f".param vdd={vdd}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


# ----------------------------------------------------------------------
# Bench commands
# ----------------------------------------------------------------------
def bench_parser(program):
    """Arguments of a bench command, with signoff's variables as defaults."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", help="write the model header of this corner")
    return parser


def bench_setup(arguments):
    """Run folder, model header and supply of a bench command."""
    if arguments.out is None:
        raise NgspiceError("no run folder (SIGNOFF_DIR or --out)")
    if arguments.netlist is None:
        raise NgspiceError("no netlist (SIGNOFF_NETLIST or --netlist)")
    output = arguments.out.resolve()
    output.mkdir(parents=True, exist_ok=True)
    if arguments.corner:
        header, vdd = corner_header(output, arguments.corner)
    elif arguments.header is None or arguments.vdd is None:
        raise NgspiceError("no model header and supply (SIGNOFF_HEADER and SIGNOFF_VDD, or --corner)")
    else:
        header, vdd = arguments.header, float(arguments.vdd)
    if not Path(header).is_file():
        raise NgspiceError(f"model header {header} does not exist")
    return output, Path(header).resolve(), vdd
