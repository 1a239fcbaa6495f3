# ----------------------------------------------------------------------
# verilog.py  Functional Verilog models of the dais cells
# ----------------------------------------------------------------------
"""Write verilog/CELL.v from the cell table below and the tt Liberty.

    python3 -m dais.verilog CELL [CELL ...] [--liberty PATH]
    python3 -m dais.verilog --all [--liberty PATH]
"""

import argparse
import functools
import math
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from dais.lef import DIRECTIONS, LefError, read_ports
from dais.liberty import text_of

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m dais.verilog"
SUPPLIES        = ("VDD", "VDDH", "VSS")
VERILOG_WAY     = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
LIBERTY         = Path("lib") / "dais_tt_1p20V_25C.lib"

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
def read_liberty(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise VerilogError(f"Liberty {path} is missing")
    status = path.stat()
    return parsed_liberty(str(path), status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=4)
def parsed_liberty(path, modified, size):
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as error:
        raise VerilogError(f"Liberty {path} cannot be read "
                           f"({str(error).strip() or type(error).__name__})") from None


def table_index(library, table, key, where):
    if key in table:
        return table.get_array(key).ravel().tolist()
    templates = [group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind)
                 if table.args and group.args and group.args[0] == table.args[0]]
    if len(templates) != 1 or key not in templates[0]:
        raise VerilogError(f"{where} has no {key} and no template that gives one")
    return templates[0].get_array(key).ravel().tolist()


def middle_point(library, table, where):
    """Value at the middle of both axes, with the transition and load there."""
    values = table.get_array("values")
    slews = table_index(library, table, "index_1", where)
    loads = table_index(library, table, "index_2", where)
    if values.shape != (len(slews), len(loads)):
        raise VerilogError(f"{where} is {' by '.join(map(str, values.shape))}, "
                           f"its indexes {len(slews)} by {len(loads)}")
    row, column = len(slews) // 2, len(loads) // 2
    value = float(values[row, column])
    if not math.isfinite(value) or value < 0:
        raise VerilogError(f"{where} holds {value} at its middle point")
    return value, (row, column, len(slews), len(loads), slews[row], loads[column])


def path_delays(library, cell, label):
    groups = [group for group in library.get_groups("cell") if group.args[0] == cell]
    if not groups:
        raise VerilogError(f"{cell}: no cell {cell} in Liberty {label}")

    paths, points = [], set()
    for pin in groups[0].get_groups("pin"):
        target = pin.args[0]
        for timing in pin.get_groups("timing"):
            related = text_of(timing.get("related_pin", "")).split()
            where = f"{cell}: timing of {target} from {' '.join(related) or '?'} in {label}"
            if not related:
                raise VerilogError(f"{where} has no related_pin")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    raise VerilogError(f"{where} holds {len(tables)} {kind} tables, not one")
                value, point = middle_point(library, tables[0], f"{where}: {kind}")
                delays.append(value)
                points.add(point)
            paths += [(source, target, *delays) for source in related]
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
        library = read_liberty(liberty)
    except VerilogError as error:
        raise VerilogError(f"{cell}: {error}") from None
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
