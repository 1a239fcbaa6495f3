# ----------------------------------------------------------------------
# verilog.py  Functional Verilog models of the dais cells
# ----------------------------------------------------------------------
"""Write verilog/CELL.v from the cell table below.

    python3 -m dais.verilog CELL [CELL ...]
    python3 -m dais.verilog --all
"""

import argparse
import sys
from pathlib import Path

from dais.lef import DIRECTIONS, LefError, read_ports

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m dais.verilog"
SUPPLIES        = ("VDD", "VDDH", "VSS")
VERILOG_WAY     = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}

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
    "dais_tap": {
        "description": "Substrate and VDDH NWell tie",
        "ports": ["VDD", "VDDH", "VSS"],
        "assign": [],
    },
}


class VerilogError(Exception):
    pass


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


def model(cell, root):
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

    rule = "// " + "-" * 70
    lines = [rule,
             f"// {cell}.v  {entry['description']}",
             rule,
             f"// Written by {GENERATOR}; edit the cell table in dais/verilog.py.",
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
    arguments = parser.parse_args(argv)
    cells = list(CELLS) if arguments.all else arguments.cells
    if not cells:
        parser.error("name at least one CELL or --all")

    root = Path(arguments.root).resolve()
    folder = Path(arguments.out) if arguments.out else root / "verilog"
    failed = []
    for cell in cells:
        try:
            text = model(cell, root)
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
