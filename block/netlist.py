# ----------------------------------------------------------------------
# netlist.py  Structural netlist of the routed block
# ----------------------------------------------------------------------
"""Write build/block/dais_block.v from the row cells of signoff/dais.toml.

    python3 -m block.netlist [--config PATH] [--out PATH] [--rounds N]
"""

import argparse
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

from dais.lef import LefError, read_macros

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m block.netlist"
CONFIG          = Path("signoff") / "dais.toml"
OUTPUT          = Path("build") / "block" / "dais_block.v"
TOP             = "dais_block"
SUPPLIES        = ("VDD", "VDDH", "VSS")
ROUNDS          = 2
PAIR            = re.compile(r"([A-Z])L")
PORT_ORDER      = ("A", "AL", "AH", "BL", "BH", "YL", "YH", "Y", "VDD", "VDDH", "VSS")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Library:
    cells:  list        # listed row cells, tap excluded, in configuration order
    tap:    str
    macros: dict        # cell: {pin: LEF direction}


@dataclasses.dataclass
class Stage:
    name:  str
    cell:  str
    nets:  dict         # pin: net, None for a pin left open


# ----------------------------------------------------------------------
# Library from the configuration and the LEF
# ----------------------------------------------------------------------
def read_library(config=CONFIG, root=REPOSITORY_ROOT):
    root = Path(root)
    path = root / config
    if not path.is_file():
        raise NetlistError(f"configuration {path} is missing")
    with path.open("rb") as source:
        library = tomllib.load(source).get("library", {})
    listed, tap = library.get("cells", []), library.get("tap", "")
    patterns = [pattern for pattern in library.get("lef", []) if "{cell}" in pattern]
    if not listed or not patterns:
        raise NetlistError(f"{path}: [library] names no cells or no per-cell LEF")

    macros = {}
    for cell in listed:
        for pattern in patterns:
            lef = root / pattern.format(cell=cell)
            if not lef.is_file():
                raise NetlistError(f"{cell}: LEF {lef} is missing; build it with make lef-commit")
            try:
                found = read_macros(lef)
            except LefError as error:
                raise NetlistError(f"{cell}: {error}") from None
            if cell not in found:
                raise NetlistError(f"{cell}: LEF {lef} has no MACRO {cell}")
            macros[cell] = found[cell]
    return Library([cell for cell in listed if cell != tap], tap, macros)


# ----------------------------------------------------------------------
# Chain of stages
# ----------------------------------------------------------------------
def input_pairs(cell, pins):
    """Letters of the rail-pair inputs of a gate, A first."""
    inputs = [pin for pin, direction in pins.items() if direction == "INPUT"]
    letters = [match[1] for pin in inputs if (match := PAIR.fullmatch(pin))]
    if sorted(inputs) != sorted(pin for letter in letters for pin in (f"{letter}L", f"{letter}H")):
        raise NetlistError(f"{cell}: inputs {' '.join(inputs)} are not rail pairs")
    if "A" not in letters:
        raise NetlistError(f"{cell}: no input pair AL, AH")
    return sorted(letters)


def kind_of(cell, pins):
    inputs = {pin for pin, direction in pins.items() if direction == "INPUT"}
    if not {"YL", "YH"} <= set(pins):
        raise NetlistError(f"{cell}: no output rails YL, YH to chain through")
    if inputs == {"A"}:
        return "converter"
    input_pairs(cell, pins)
    return "gate"


def chain(cells, macros, rounds=ROUNDS):
    """Stages and block ports of a chain through every cell in CELLS."""
    missing = [cell for cell in cells if cell not in macros]
    if missing:
        raise NetlistError(f"the library has no cell {' '.join(missing)}")
    if rounds < 1:
        raise NetlistError(f"rounds must be at least 1, not {rounds}")

    kinds = {cell: kind_of(cell, macros[cell]) for cell in cells}
    converters = [cell for cell in cells if kinds[cell] == "converter"]
    gates = [cell for cell in cells if kinds[cell] == "gate"]
    if len(converters) > 1:
        raise NetlistError(f"only one level converter can start the chain, not {' '.join(converters)}")
    if not any("Y" in macros[cell] for cell in gates):
        raise NetlistError("no gate drives a cascode output Y")

    stages, ports = [], {supply: "inout" for supply in SUPPLIES}
    low, high = "AL", "AH"
    if converters:
        ports["A"] = "input"
        low, high = "low_0", "high_0"
        stages.append(Stage("convert", converters[0], {"A": "A", "YL": low, "YH": high}))
    else:
        ports |= {"AL": "input", "AH": "input"}

    sequence = gates * rounds
    for number, cell in enumerate(sequence, 1):
        nets = {"AL": low, "AH": high}
        for letter in input_pairs(cell, macros[cell])[1:]:
            nets |= {f"{letter}L": "BL", f"{letter}H": "BH"}
            ports |= {"BL": "input", "BH": "input"}
        low, high = f"low_{number}", f"high_{number}"
        nets |= {"YL": low, "YH": high}
        stages.append(Stage(f"stage_{number}", cell, nets))

    last = max(number for number, stage in enumerate(stages) if "Y" in macros[stage.cell])
    stages[last].nets["Y"] = "Y"
    ports["Y"] = "output"
    final = stages[-1].nets
    final["YL"], final["YH"] = "YL", "YH"
    ports |= {"YL": "output", "YH": "output"}

    for stage in stages:
        pins = macros[stage.cell]
        stage.nets = {pin: stage.nets.get(pin, pin if pin in SUPPLIES else None) for pin in pins}
    return stages, ports


# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------
def verilog(stages, ports, config=CONFIG, top=TOP):
    order = sorted(ports, key=lambda port: (PORT_ORDER.index(port) if port in PORT_ORDER else len(PORT_ORDER), port))
    wires = sorted({net for stage in stages for net in stage.nets.values() if net and net not in ports},
                   key=lambda net: (int(net.rsplit("_", 1)[1]), net))
    lines = [
        "// ----------------------------------------------------------------------",
        f"// {top}.v  Chain of the dais row cells for the routed block",
        "// ----------------------------------------------------------------------",
        f"// Generated by {GENERATOR} from {config.as_posix()}; do not edit.",
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {top} ({', '.join(order)});",
    ]
    width = max(len(ports[port]) for port in order)
    lines += [f"    {ports[port]:<{width}} {port};" for port in order]
    if wires:
        lines += [""] + [f"    wire {net};" for net in wires]
    for stage in stages:
        pin_width = max(len(pin) for pin in stage.nets)
        connections = [f".{pin:<{pin_width}} ({net or ''})" for pin, net in stage.nets.items()]
        lines += ["", f"    {stage.cell} {stage.name} ("]
        lines += [f"        {connection}," for connection in connections[:-1]]
        lines += [f"        {connections[-1]}", "    );"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(out=OUTPUT, config=CONFIG, root=REPOSITORY_ROOT, rounds=ROUNDS):
    library = read_library(config, root)
    stages, ports = chain(library.cells, library.macros, rounds)
    path = Path(root) / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog(stages, ports, Path(config)))
    return path, stages


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the structural netlist of the routed block.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="times the chain passes every gate")
    arguments = parser.parse_args(argv)
    try:
        path, stages = write(arguments.out, arguments.config, REPOSITORY_ROOT, arguments.rounds)
    except NetlistError as error:
        print(f"block.netlist: {error}", file=sys.stderr)
        return 1
    print(f"{path.relative_to(REPOSITORY_ROOT) if path.is_relative_to(REPOSITORY_ROOT) else path}: "
          f"{len(stages)} instances of {' '.join(sorted({stage.cell for stage in stages}))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
