# ----------------------------------------------------------------------
# leakage_bench.py  Supply leakage of one row cell in every state
# ----------------------------------------------------------------------
"""Worst supply current of a row cell over its input states.

    python3 -m dais.leakage_bench CELL [--netlist FILE] [--header FILE]
                                       [--out DIR] [--vdd V] [--corner NAME]

Under signoff the netlist, header, folder and supply come from
SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import sys

from dais import char, ngspice

SUPPLIES = ("VDD", "VDDH", "VSS")


class BenchError(Exception):
    """A run that the bench cannot set up."""


FAILURES = char.FAILURES + (BenchError,)


def worst(entries):
    """Largest magnitude of each supply's current over the states, in nA,
    with the state that gives it."""
    if not entries:
        raise BenchError("no input state was simulated")
    chosen = {}
    for supply in SUPPLIES:
        entry = max(entries, key=lambda item: abs(item["currents"][supply]))
        chosen[supply] = (abs(entry["currents"][supply]), entry["when"])
    return chosen


def figures(chosen):
    values = {f"{supply.lower()}_na": f"{current:.4f}" for supply, (current, _) in chosen.items()}
    values["max_na"] = f"{max(current for current, _ in chosen.values()):.4f}"
    return values


def main(argv=None):
    arguments = ngspice.bench_parser("python3 -m dais.leakage_bench").parse_args(argv)
    output, header, vdd = ngspice.bench_setup(arguments)
    folder = ngspice.prepare(output / "leakage")

    entries = char.leakage(arguments.cell, arguments.netlist, folder, header, vdd)
    chosen = worst(entries)
    for supply, (current, state) in chosen.items():
        print(f"worst {supply}: {current:.4f} nA in state {state}", file=sys.stderr)
    for name, value in figures(chosen).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        sys.exit(f"leakage_bench: {error}")
