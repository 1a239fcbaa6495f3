# ----------------------------------------------------------------------
# verilog.py  Functional Verilog models of the dais cells
# ----------------------------------------------------------------------
"""Write verilog/CELL.v from the cell table below and the tt Liberty.

    python3 -m dais.verilog CELL [CELL ...] [--liberty PATH]
    python3 -m dais.verilog --all [--liberty PATH]
"""

import argparse
import math
import sys
from pathlib import Path

from dais.lef import DIRECTIONS, LefError, read_ports
from dais.liberty import LibertyError, cell_timings, read_library

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m dais.verilog"
SUPPLIES        = ("VDD", "VDDH", "VSS")
VERILOG_WAY     = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
LIBERTY         = Path("lib") / "dais_tt_1p20V_25C.lib"
DELAY_KINDS     = ("cell_rise", "cell_fall")

# ----------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------
# Ports follow the .SUBCKT order. Supply ports are kept so that a netlist
# with supplies connects, and the models never read them.
CELLS = {
    "dais_inv_1": {
        "description": "Split-rail inverter with sequenced halves",
        "ports": ["AL", "AH", "YL", "YH", "Y", "VDD", "VDDH", "VSS"],
        "assign": [
            ("YL", "~AL", None),
            ("YH", "~AH", None),
            ("Y",  "(AL == AH) ? ~AL : (AL && !AH) ? 1'bx : 1'bz",
             "Y is x while AL is high and AH low, because both stacks conduct, "
             "and z while AL is low and AH high, because neither does."),
        ],
    },
    "dais_lci_1": {
        "description": "Level converter I, full swing to rail pair",
        "ports": ["A", "YL", "YH", "VDD", "VDDH", "VSS"],
        "assign": [
            ("YL", "A", None),
            ("YH", "A", None),
        ],
    },
    "dais_nand2_1": {
        "description": "Split-rail NAND2 with sequenced halves",
        "ports": ["AL", "AH", "BL", "BH", "YL", "YH", "Y", "VDD", "VDDH", "VSS"],
        "assign": [
            ("YL", "~(AL & BL)", None),
            ("YH", "~(AH & BH)", None),
            ("Y",  "(AL && BL) ? ((AH && BH) ? 1'b0 : 1'bx) : ((AH && BH) ? 1'bz : 1'b1)",
             "Y is x while both stacks conduct and z while neither does, which "
             "happens only while the rails of an input disagree."),
        ],
    },
    "dais_nor2_1": {
        "description": "Split-rail NOR2 with sequenced halves",
        "ports": ["AL", "AH", "BL", "BH", "YL", "YH", "Y", "VDD", "VDDH", "VSS"],
        "assign": [
            ("YL", "~(AL | BL)", None),
            ("YH", "~(AH | BH)", None),
            ("Y",  "(AL || BL) ? ((AH || BH) ? 1'b0 : 1'bx) : ((AH || BH) ? 1'bz : 1'b1)",
             "Y is x while both stacks conduct and z while neither does, which "
             "happens only while the rails of an input disagree."),
        ],
    },
    "dais_tap": {
        "description": "Substrate and VDDH NWell tie",
        "ports": ["VDD", "VDDH", "VSS"],
        "assign": [],
    },
}


class VerilogError(Exception):
    pass


# ----------------------------------------------------------------------
# Path delays from Liberty
# ----------------------------------------------------------------------
def middle_point(table, where):
    """Value at the middle of both axes, with the transition and load there."""
    row, column = len(table.slews) // 2, len(table.loads) // 2
    value = table.values[row][column]
    if not math.isfinite(value) or value < 0:
        raise VerilogError(f"{where} holds {value} at its middle point")
    return value, (row, column, len(table.slews), len(table.loads),
                   table.slews[row], table.loads[column])


def path_delays(library, cell, label):
    source = f"Liberty {label}"
    try:
        timings = cell_timings(library, cell, DELAY_KINDS, source)
    except LibertyError as error:
        raise VerilogError(f"{cell}: {error}") from None

    paths, points = [], set()
    for timing in timings:
        where = f"{cell}: timing of {timing.pin} from {' '.join(timing.related)} in {source}"
        delays = []
        for kind in DELAY_KINDS:
            value, point = middle_point(timing.tables[kind], f"{where}: {kind}")
            delays.append(value)
            points.add(point)
        paths += [(related, timing.pin, *delays) for related in timing.related]
    return paths, points


def point_note(label, points):
    if len(points) > 1:
        return (f"Path delays are cell_rise and cell_fall of {label} at the middle point "
                f"of each table.")
    row, column, _, _, slew, load = next(iter(points))
    place = f"index {row} of both axes" if row == column else \
        f"index {row} of index_1 and {column} of index_2"
    return (f"Path delays are cell_rise and cell_fall of {label} at the middle point, "
            f"{place} counted from 0 (input transition {slew:g} ns, load {load:g} pF).")


# ----------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------
def wrap_comment(text, indent, width=76):
    lines, line = [], ""
    for word in text.split():
        if line and len(indent) + 3 + len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    lines.append(line)
    return [f"{indent}// {line}" for line in lines]


def model(cell, root, liberty=None):
    if cell not in CELLS:
        raise VerilogError(f"{cell}: no entry in the cell table of dais/verilog.py "
                           f"(known: {' '.join(sorted(CELLS))})")
    entry = CELLS[cell]
    cdl = Path(root) / "cells" / cell / f"{cell}.cdl"
    try:
        schematic = read_ports(cdl, cell)
    except LefError as error:
        raise VerilogError(str(error)) from None

    # Ports against the schematic
    ports = [name for name, _ in schematic]
    if ports != entry["ports"]:
        raise VerilogError(f"{cell}: table ports {' '.join(entry['ports'])} differ from "
                           f"the .SUBCKT ports {' '.join(ports)} of {cdl}")
    ways = {name: VERILOG_WAY[DIRECTIONS[letter]] for name, letter in schematic}
    driven = [output for output, _, _ in entry["assign"]]
    outputs = [name for name in ports if ways[name] == "output"]
    if sorted(driven) != sorted(outputs):
        raise VerilogError(f"{cell}: the table drives {' '.join(driven) or 'nothing'}, "
                           f"the schematic's outputs are {' '.join(outputs) or 'none'}")
    for name in SUPPLIES:
        if name in ways and ways[name] != "inout":
            raise VerilogError(f"{cell}: supply {name} is {ways[name]} in {cdl}, not inout")

    # Path delays against the ports
    root = Path(root).resolve()
    liberty = Path(liberty).resolve() if liberty else root / LIBERTY
    label = liberty.relative_to(root) if liberty.is_relative_to(root) else liberty
    try:
        library = read_library(liberty)
    except LibertyError as error:
        raise VerilogError(f"{cell}: Liberty {error}") from None
    paths, points = path_delays(library, cell, label)
    for source, target, _, _ in paths:
        if ways.get(source) != "input" or ways.get(target) != "output":
            raise VerilogError(f"{cell}: Liberty {label} times {source} to {target}, "
                               f"which is not a path from an input to an output of the cell")
    untimed = [name for name in outputs if name not in {target for _, target, _, _ in paths}]
    if untimed:
        raise VerilogError(f"{cell}: Liberty {label} gives output {' '.join(untimed)} "
                           f"no timing group")

    rule = "// " + "-" * 70
    lines = [rule,
             f"// {cell}.v  {entry['description']}",
             rule,
             f"// Written by {GENERATOR}; edit the cell table in dais/verilog.py.",
             *(wrap_comment(point_note(label, points), "") if paths else []),
             "",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell} ({', '.join(ports)});"]
    width = max(len(way) for way in ways.values())
    lines += [f"    {ways[name].ljust(width)} {name};" for name in ports]

    if entry["assign"]:
        lines.append("")
        name_width = max(len(output) for output in driven)
        for output, expression, note in entry["assign"]:
            if note:
                lines += wrap_comment(note, "    ")
            lines.append(f"    assign {output.ljust(name_width)} = {expression};")

    if paths:
        order = {name: position for position, name in enumerate(ports)}
        paths.sort(key=lambda path: (order[path[1]], order[path[0]]))
        heads = [f"({source} => {target})" for source, target, _, _ in paths]
        head_width = max(len(head) for head in heads)
        lines += ["", "    specify"]
        lines += [f"        {head.ljust(head_width)} = ({rise:g}, {fall:g});"
                  for head, (_, _, rise, fall) in zip(heads, paths)]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write the Verilog models of the cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--all", action="store_true", help="every cell of the table")
    parser.add_argument("--root", default=str(REPOSITORY_ROOT),
                        help="repository root (default: this checkout)")
    parser.add_argument("--out", help="output folder (default verilog/)")
    parser.add_argument("--liberty", help=f"Liberty of the path delays (default {LIBERTY})")
    arguments = parser.parse_args(argv)
    cells = list(CELLS) if arguments.all else arguments.cells
    if not cells:
        parser.error("name at least one CELL or --all")

    root = Path(arguments.root).resolve()
    folder = Path(arguments.out) if arguments.out else root / "verilog"
    liberty = Path(arguments.liberty) if arguments.liberty else root / LIBERTY
    failed = []
    for cell in cells:
        try:
            text = model(cell, root, liberty)
        except VerilogError as error:
            print(f"verilog: FAILED {error}", file=sys.stderr)
            failed.append(cell)
            continue
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}.v"
        path.write_text(text)
        print(f"verilog: {cell} written to {path}")

    if failed:
        print(f"verilog: {len(failed)} of {len(cells)} cells failed: {' '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
