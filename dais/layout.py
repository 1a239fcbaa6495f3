# ----------------------------------------------------------------------
# layout.py  Runs the KLayout layout macros of the cells
# ----------------------------------------------------------------------
"""Build build/gds/CELL.gds from cells/CELL/CELL.rb.

    python3 -m dais.layout CELL [CELL ...]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TIMEOUT = 600
KIT             = "ihp-sg13g2"

# KLayout reports Ruby exceptions as "ERROR: NameError: ..." and macros may
# print their own ERROR lines while the process still exits with 0.
ERROR_LINE      = re.compile(r"^\s*ERROR\b|^\s*\w*(Error|Exception)\b:")


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------
def kit_klayout_path(cell):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise LayoutError(f"{cell}: PDK_ROOT is not set, so the {KIT} PCells cannot be found")
    path = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    if not path.is_dir():
        raise LayoutError(f"{cell}: PDK_ROOT {pdk_root} holds no {KIT}/libs.tech/klayout")
    return path


# ----------------------------------------------------------------------
# Checks of the written GDS
# ----------------------------------------------------------------------
def check_gds(cell, gds, started):
    import klayout.db as db

    if not gds.is_file():
        raise LayoutError(f"{cell}: the macro did not write {gds}")
    if gds.stat().st_mtime < started:
        raise LayoutError(f"{cell}: {gds} is older than this run")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{cell}: {gds} cannot be read ({error})") from None

    top_names = [top.name for top in layout.top_cells()]
    if cell not in top_names:
        raise LayoutError(f"{cell}: {gds} has no top cell named {cell} "
                          f"(top cells: {' '.join(top_names) or 'none'})")
    if len(top_names) > 1:
        raise LayoutError(f"{cell}: {gds} has more than one top cell "
                          f"({' '.join(top_names)})")


# ----------------------------------------------------------------------
# One macro run
# ----------------------------------------------------------------------
def build_cell(cell, root, klayout="klayout", timeout=DEFAULT_TIMEOUT):
    root = Path(root).resolve()
    macro = root / "cells" / cell / f"{cell}.rb"
    output = Path("build") / "gds" / f"{cell}.gds"
    gds = root / output

    if not macro.is_file():
        raise LayoutError(f"{cell}: layout macro {macro} is missing")
    executable = shutil.which(klayout)
    if executable is None:
        raise LayoutError(f"{cell}: klayout executable '{klayout}' is not found")

    environment = dict(os.environ)
    # A PDK or KLAYOUT_PATH left over from another kit would load the wrong PCells
    environment["KLAYOUT_PATH"] = str(kit_klayout_path(cell))
    environment["PDK"] = KIT

    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    command = [executable, "-zz",
               "-rd", f"root={root}",
               "-rd", f"out={output}",
               "-r", str(macro.relative_to(root))]
    # Some file systems store mtime in whole seconds, so allow one second.
    started = time.time() - 1.0
    # The kit's PCell library writes a preprocessed module under a fixed
    # name into the temp folder and deletes it after loading, so two runs
    # at once race on that file. Each run gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix=f"{cell}-") as private:
        environment["TMPDIR"] = private
        try:
            result = subprocess.run(command, cwd=root, env=environment, text=True,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"{cell}: klayout did not finish within {timeout} s") from None

    if result.stdout:
        sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise LayoutError(f"{cell}: klayout exited with status {result.returncode}")
    errors = [line for line in result.stdout.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise LayoutError(f"{cell}: klayout reported an error: {errors[0].strip()}")

    check_gds(cell, gds, started)
    return gds


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dais.layout",
                                     description="Run the layout macros of the cells.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--root", default=str(REPOSITORY_ROOT),
                        help="repository root (default: this checkout)")
    parser.add_argument("--klayout", default="klayout",
                        help="klayout executable (default: klayout on PATH)")
    parser.add_argument("--timeout", type=int, default=DEFAULT_TIMEOUT,
                        help="seconds allowed for one macro run")
    arguments = parser.parse_args(argv)

    failed = []
    for cell in arguments.cells:
        try:
            gds = build_cell(cell, arguments.root, arguments.klayout, arguments.timeout)
            print(f"layout: {cell} written to {gds}")
        except LayoutError as error:
            print(f"layout: FAILED {error}", file=sys.stderr)
            failed.append(cell)

    if failed:
        print(f"layout: {len(failed)} of {len(arguments.cells)} cells failed: "
              f"{' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
