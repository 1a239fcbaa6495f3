# ----------------------------------------------------------------------
# lef.py  LEF abstracts and site LEF of the dais cells
# ----------------------------------------------------------------------
"""Write lef/CELL.lef from build/gds/CELL.gds and cells/CELL/CELL.cdl.

    python3 -m dais.lef CELL [CELL ...]
    python3 -m dais.lef --site
"""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
GENERATOR       = "python3 -m dais.lef"

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
PR_BOUNDARY     = (189, 0)
METALS          = {
    "Metal1":    {"drawing": (8, 0),   "pin": (8, 2),   "label": (8, 25)},
    "Metal2":    {"drawing": (10, 0),  "pin": (10, 2),  "label": (10, 25)},
    "Metal3":    {"drawing": (30, 0),  "pin": (30, 2),  "label": (30, 25)},
    "Metal4":    {"drawing": (50, 0),  "pin": (50, 2),  "label": (50, 25)},
    "Metal5":    {"drawing": (67, 0),  "pin": (67, 2),  "label": (67, 25)},
    "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "label": (126, 25)},
    "TopMetal2": {"drawing": (134, 0), "pin": (134, 2), "label": (134, 25)},
}

# ----------------------------------------------------------------------
# Pin rules
# ----------------------------------------------------------------------
DIRECTIONS      = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
PIN_DIRECTIONS  = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
SUPPLY_USE      = {"VSS": "GROUND", "VDD": "POWER", "VDDH": "POWER"}
PIN_METAL       = {"VDD": "Metal2"}
SIGNAL_METAL    = "Metal1"


class LefError(Exception):
    pass


def microns(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def header(filename, description):
    rule = "# " + "-" * 70
    return [rule, f"# {filename}  {description}", rule,
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


# ----------------------------------------------------------------------
# Template and schematic
# ----------------------------------------------------------------------
def load_template(root):
    path = Path(root) / "tech" / "template.py"
    if not path.is_file():
        raise LefError(f"template {path} is missing")
    spec = importlib.util.spec_from_file_location("dais_template", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_ports(cdl, cell):
    """Ports of CELL in .SUBCKT order, with their *.PININFO letters."""
    if not cdl.is_file():
        raise LefError(f"{cell}: schematic {cdl} is missing")

    lines = []
    for raw in cdl.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    letters = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
        elif keyword == "*.PININFO":
            for item in words[1:]:
                name, _, letter = item.rpartition(":")
                if not name or letter.upper() not in DIRECTIONS:
                    raise LefError(f"{cell}: cannot read '{item}' of *.PININFO in {cdl}")
                letters[name] = letter.upper()

    if ports is None:
        raise LefError(f"{cell}: {cdl} has no .SUBCKT {cell}")
    if not ports:
        raise LefError(f"{cell}: .SUBCKT {cell} in {cdl} has no ports")
    missing = [port for port in ports if port not in letters]
    if missing:
        raise LefError(f"{cell}: *.PININFO in {cdl} gives no direction for {' '.join(missing)}")
    return [(port, letters[port]) for port in ports]


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
def read_layout(gds, cell):
    import klayout.db as db

    if not gds.is_file():
        raise LefError(f"{cell}: layout {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{cell}: {gds} cannot be read ({str(error).strip()})") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{cell}: {gds} has a database unit of {layout.dbu} um, not 0.001 um")

    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: {gds} has no cell named {cell}")
    return layout, top


def region_of(layout, top, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def region_of_polygon(polygon):
    import klayout.db as db

    return db.Region(polygon)


def labels_of(layout, top, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        found.append((text.string, db.Point(text.x, text.y)))
    return found


def pieces(polygon):
    """Rectangles and polygons of one polygon, in forms that LEF can hold."""
    import klayout.db as db

    if polygon.is_rectilinear():
        traps = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        return [trap.bbox() for trap in traps], []
    if polygon.holes() == 0:
        return [], [polygon]

    # LEF has no holes. Horizontal cuts through a 45 degree edge stay on the grid.
    rects, others = [], []
    for trap in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if trap.is_box():
            rects.append(trap.bbox())
        else:
            others.append(db.Polygon(trap))
    return rects, others


def geometry_lines(cell, layer, polygons, indent):
    rects, others = [], []
    for polygon in polygons:
        if not polygon.is_halfmanhattan():
            corner = polygon.bbox()
            raise LefError(f"{cell}: {layer} near {microns(corner.left)} "
                           f"{microns(corner.bottom)} has an edge that is neither Manhattan "
                           f"nor 45 degrees, which LEF cannot hold")
        more_rects, more_others = pieces(polygon)
        rects += more_rects
        others += more_others
    rects.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    others.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    lines = [f"{indent}LAYER {layer} ;"]
    for box in rects:
        lines.append(f"{indent}  RECT {microns(box.left)} {microns(box.bottom)} "
                     f"{microns(box.right)} {microns(box.top)} ;")
    for polygon in others:
        points = " ".join(f"{microns(point.x)} {microns(point.y)}"
                          for point in polygon.each_point_hull())
        lines.append(f"{indent}  POLYGON {points} ;")
    return lines


# ----------------------------------------------------------------------
# Cell abstract
# ----------------------------------------------------------------------
def cell_lef(cell, gds, cdl, template):
    ports = read_ports(cdl, cell)
    layout, top = read_layout(gds, cell)

    boundary = region_of(layout, top, PR_BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{cell}: {gds} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{cell}: prBoundary starts at {microns(frame.left)} "
                       f"{microns(frame.bottom)}, not at 0 0")

    # Frame against the site
    site_width = round(template.SITE_WIDTH / template.DBU)
    cell_height = round(template.CELL_HEIGHT / template.DBU)
    if frame.height() != cell_height:
        raise LefError(f"{cell}: prBoundary is {microns(frame.height())} high, "
                       f"the site {template.SITE_NAME} is {microns(cell_height)}")
    if frame.width() <= 0 or frame.width() % site_width:
        raise LefError(f"{cell}: prBoundary is {microns(frame.width())} wide, not a multiple "
                       f"of the site width {microns(site_width)}")

    # Metal, and which of it carries pin shapes
    port_names = [name for name, _ in ports]
    metal_polygons = {}
    carries_pin = {}
    owners = {}
    for metal, layers in METALS.items():
        pins = region_of(layout, top, layers["pin"])
        merged = (region_of(layout, top, layers["drawing"]) + pins).merged()
        metal_polygons[metal] = list(merged.each())
        carries_pin[metal] = [not (region_of_polygon(polygon) & pins).is_empty()
                              for polygon in metal_polygons[metal]]
        owners[metal] = [set() for _ in metal_polygons[metal]]

    # Labels and the metal under them
    labelled = set()
    for metal, layers in METALS.items():
        pin_layer = "{}/{}".format(*layers["pin"])
        for text, point in labels_of(layout, top, layers["label"]):
            hits = [i for i, polygon in enumerate(metal_polygons[metal]) if polygon.inside(point)]
            where = f"{microns(point.x)} {microns(point.y)}"
            if text not in port_names:
                if any(carries_pin[metal][i] for i in hits):
                    raise LefError(f"{cell}: label '{text}' at {where} marks a {metal} pin "
                                   f"({pin_layer}), but {text} is no port of the schematic")
                print(f"lef: note: {cell}: label '{text}' on {metal} is no port, left out",
                      file=sys.stderr)
                continue
            wanted = PIN_METAL.get(text, SIGNAL_METAL)
            if metal != wanted:
                raise LefError(f"{cell}: port {text} is labelled on {metal}, "
                               f"it must be on {wanted}")
            if not hits:
                raise LefError(f"{cell}: label {text} at {where} is not over any {metal}")
            if text not in SUPPLY_USE and not any(carries_pin[metal][i] for i in hits):
                raise LefError(f"{cell}: port {text} has no {metal} pin shape ({pin_layer}) "
                               f"in the metal under its label at {where}")
            for i in hits:
                owners[metal][i].add(text)
            labelled.add(text)

    missing = [name for name in port_names if name not in labelled]
    if missing:
        raise LefError(f"{cell}: no label for port {' '.join(missing)} in {gds}")
    for metal in METALS:
        for names in owners[metal]:
            if len(names) > 1:
                raise LefError(f"{cell}: ports {' '.join(sorted(names))} are labelled "
                               f"on one {metal} shape")
    for metal, layers in METALS.items():
        for polygon, names, pin in zip(metal_polygons[metal], owners[metal], carries_pin[metal]):
            if pin and not names:
                corner = polygon.bbox()
                raise LefError(f"{cell}: a {metal} pin shape ({layers['pin'][0]}/"
                               f"{layers['pin'][1]}) near {microns(corner.left)} "
                               f"{microns(corner.bottom)} carries no port label")

    # Macro
    lines = header(f"{cell}.lef", f"Abstract of {cell} written by {GENERATOR}")
    lines += [f"MACRO {cell}",
              "  CLASS CORE ;",
              "  ORIGIN 0 0 ;",
              f"  FOREIGN {cell} 0 0 ;",
              f"  SIZE {microns(frame.width())} BY {microns(frame.height())} ;",
              "  SYMMETRY X Y ;",
              f"  SITE {template.SITE_NAME} ;"]

    for name, letter in ports:
        metal = PIN_METAL.get(name, SIGNAL_METAL)
        polygons = [polygon for polygon, names in zip(metal_polygons[metal], owners[metal])
                    if name in names]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {DIRECTIONS[letter]} ;",
                  f"    USE {SUPPLY_USE.get(name, 'SIGNAL')} ;"]
        if name in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += geometry_lines(cell, metal, polygons, "      ")
        lines += ["    END", f"  END {name}"]

    obstruction = []
    for metal in METALS:
        polygons = [polygon for polygon, names in zip(metal_polygons[metal], owners[metal])
                    if not names]
        if polygons:
            obstruction += geometry_lines(cell, metal, polygons, "    ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def read_size(path, cell):
    """Width and height in um of one MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LefError(f"LEF {path} is not text: {error}") from None
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            if len(fields) != 5 or fields[2] != "BY" or fields[4] != ";":
                raise LefError(f"{path}:{number}: unparsed SIZE line {line.strip()!r}")
            try:
                return float(fields[1]), float(fields[3])
            except ValueError:
                raise LefError(f"{path}:{number}: unparsed SIZE line {line.strip()!r}") from None
        elif inside and fields[:2] == ["END", cell]:
            break
    raise LefError(f"{path}: no SIZE of MACRO {cell}")


def read_macros(path):
    """{macro: {pin: direction}} of every MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"LEF {path} cannot be read ({error})") from None

    # A pin without a DIRECTION statement is read as INOUT. Property
    # definitions are skipped, because they name MACRO and PIN as object types.
    macros, macro, pin, definitions = {}, None, None, False
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        unparsed = f"{path}:{number}: unparsed {words[0]} line {raw.strip()!r}"
        if definitions or words[0] == "PROPERTYDEFINITIONS":
            definitions = words[:2] != ["END", "PROPERTYDEFINITIONS"]
        elif words[0] == "MACRO":
            if len(words) != 2:
                raise LefError(unparsed)
            if macro is not None:
                raise LefError(f"{path}:{number}: MACRO {words[1]} starts before END {macro}")
            macro = words[1]
            macros.setdefault(macro, {})
        elif words[0] == "PIN" and macro is not None:
            if len(words) != 2:
                raise LefError(unparsed)
            if pin is not None:
                raise LefError(f"{path}:{number}: PIN {words[1]} starts before END {pin}")
            pin = words[1]
            macros[macro][pin] = "INOUT"
        elif words[0] == "DIRECTION" and pin is not None:
            if len(words) < 2 or words[1].upper() not in PIN_DIRECTIONS:
                raise LefError(unparsed)
            macros[macro][pin] = words[1].upper()
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                if pin is not None:
                    raise LefError(f"{path}:{number}: MACRO {macro} ends inside PIN {pin}")
                macro = None

    if macro is not None:
        raise LefError(f"{path}: MACRO {macro} has no END {macro}")
    return macros


# ----------------------------------------------------------------------
# Site
# ----------------------------------------------------------------------
def site_lef(template):
    width = round(template.SITE_WIDTH * 1000)
    height = round(template.CELL_HEIGHT * 1000)
    lines = header(f"{template.SITE_NAME}.lef", f"Row site written by {GENERATOR} --site")
    lines += [f"SITE {template.SITE_NAME}",
              "  CLASS CORE ;",
              "  SYMMETRY Y ;",
              f"  SIZE {microns(width)} BY {microns(height)} ;",
              f"END {template.SITE_NAME}",
              "",
              "END LIBRARY"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write the LEF views of the cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--site", action="store_true",
                        help="write the site LEF (default tech/dais_site.lef)")
    parser.add_argument("--root", default=str(REPOSITORY_ROOT),
                        help="repository root (default: this checkout)")
    parser.add_argument("--out", help="output folder (default lef/, and tech/ for the site)")
    arguments = parser.parse_args(argv)
    if not arguments.cells and not arguments.site:
        parser.error("name at least one CELL or --site")

    root = Path(arguments.root).resolve()
    try:
        template = load_template(root)
    except LefError as error:
        print(f"lef: FAILED {error}", file=sys.stderr)
        return 1

    failed = []
    if arguments.site:
        folder = Path(arguments.out) if arguments.out else root / "tech"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{template.SITE_NAME}.lef"
        path.write_text(site_lef(template))
        print(f"lef: site {template.SITE_NAME} written to {path}")

    for cell in arguments.cells:
        gds = root / "build" / "gds" / f"{cell}.gds"
        cdl = root / "cells" / cell / f"{cell}.cdl"
        try:
            text = cell_lef(cell, gds, cdl, template)
        except LefError as error:
            print(f"lef: FAILED {error}", file=sys.stderr)
            failed.append(cell)
            continue
        folder = Path(arguments.out) if arguments.out else root / "lef"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}.lef"
        path.write_text(text)
        print(f"lef: {cell} written to {path}")

    if failed:
        print(f"lef: {len(failed)} of {len(arguments.cells)} cells failed: "
              f"{' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
