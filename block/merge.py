# ----------------------------------------------------------------------
# merge.py  GDS of the routed block from its DEF
# ----------------------------------------------------------------------
"""Write build/block/dais_block.gds from the DEF and the cells' GDS.

    python3 -m block.merge [--def PATH] [--out PATH]
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
DEF             = Path("build") / "block" / "dais_block.def"
OUTPUT          = Path("build") / "block" / "dais_block.gds"
CELL_GDS        = Path("build") / "gds"
SITE_LEF        = Path("tech") / "dais_site.lef"
CELL_LEF        = Path("lef")
TECH_LEF        = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# ----------------------------------------------------------------------
# Kit GDS layers of the routing stack
# ----------------------------------------------------------------------
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
}
CUTS = {
    "Via1": 19,
    "Via2": 29,
    "Via3": 49,
    "Via4": 66,
}
DRAWING        = 0
PIN            = 2
LABEL          = 25
DIE_AREA       = (189, 4)
ROUTING_LAYERS = {(number, purpose) for number in METALS.values() for purpose in (DRAWING, PIN, LABEL)}
ROUTING_LAYERS |= {(number, DRAWING) for number in CUTS.values()} | {DIE_AREA}


class MergeError(Exception):
    pass


def layer_map_text():
    """LEF/DEF layer map in the format that KLayout's reader takes."""
    lines = []
    for name, number in METALS.items():
        lines += [f"{name} NET,SPNET,PIN,VIA {number} {DRAWING}",
                  f"{name} PIN {number} {PIN}",
                  f"NAME {name}/PIN {number} {LABEL}"]
    lines += [f"{name} VIA,PIN {number} {DRAWING}" for name, number in CUTS.items()]
    lines += [f"DIEAREA ALL {DIE_AREA[0]} {DIE_AREA[1]}"]
    return "\n".join(lines) + "\n"


def layer_of(info):
    return info.layer, info.datatype


def components(def_text):
    """{instance: master} of the DEF's COMPONENTS section."""
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not body:
        raise MergeError("the DEF has no COMPONENTS section")
    return dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", body[1], re.M))


def lef_files(root, pdk_root):
    tech = Path(pdk_root).joinpath(*TECH_LEF)
    cells = sorted((root / CELL_LEF).glob("*.lef"))
    for path in [tech, root / SITE_LEF]:
        if not path.is_file():
            raise MergeError(f"LEF {path} is missing")
    if not cells:
        raise MergeError(f"{root / CELL_LEF} holds no cell LEF")
    return [tech, root / SITE_LEF, *cells]


def cell_layouts(root, masters):
    layouts = []
    for master in sorted(masters):
        path = root / CELL_GDS / f"{master}.gds"
        if not path.is_file():
            raise MergeError(f"{master}: GDS {path} is missing; build it with make gds")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(master):
            raise MergeError(f"{master}: {path} holds no cell {master}")
        layouts.append(layout)
    return layouts


# ----------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------
def merge(def_path=DEF, out=OUTPUT, root=REPOSITORY_ROOT, pdk_root=None):
    root = Path(root)
    def_path, out = root / def_path, root / out
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MergeError("PDK_ROOT is not set")
    if not def_path.is_file():
        raise MergeError(f"DEF {def_path} is missing; run block/flow.tcl first")

    text = def_path.read_text()
    top = re.search(r"^DESIGN (\S+) ;", text, re.M)
    if not top:
        raise MergeError(f"{def_path} names no DESIGN")
    masters = set(components(text).values())

    out.parent.mkdir(parents=True, exist_ok=True)
    map_path = out.with_suffix(".map")
    map_path.write_text(layer_map_text())

    # Macros from the cells' own GDS
    # The reader does not keep the cell layouts alive, so they are held in a
    # local until the DEF has been read. Without that the cells come out empty.
    layouts = cell_layouts(root, masters)
    config = db.LEFDEFReaderConfiguration()
    config.map_file               = str(map_path)
    config.lef_files              = [str(path) for path in lef_files(root, pdk_root)]
    config.read_lef_with_def      = False
    config.macro_resolution_mode  = 2
    config.macro_layouts          = layouts
    config.produce_labels         = True
    config.produce_pins           = True
    config.produce_lef_pins       = False
    config.produce_obstructions   = False
    config.produce_blockages      = False
    config.produce_cell_outlines  = False
    config.create_other_layers    = False
    config.dbu                    = 0.001

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)

    if not layout.has_cell(top[1]):
        raise MergeError(f"{def_path} gave no cell {top[1]}")
    block = layout.cell(top[1])
    for master in masters:
        if not layout.has_cell(master) or layout.cell(master).is_empty():
            raise MergeError(f"{master} did not come from its GDS")
    stray = [str(layout.get_info(index)) for index in layout.layer_indexes()
             if not block.shapes(index).is_empty() and layer_of(layout.get_info(index)) not in ROUTING_LAYERS]
    if stray:
        raise MergeError(f"the routing landed on layers outside the kit's stack: {' '.join(stray)}")

    for cell in list(layout.each_cell()):
        if cell.cell_index() != block.cell_index() and cell.is_top():
            cell.delete()
    layout.write(str(out))
    return out, block.name, len(masters)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m block.merge", description="Merge the routed block's GDS.")
    parser.add_argument("--def", dest="def_path", type=Path, default=DEF)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        out, top, count = merge(arguments.def_path, arguments.out)
    except MergeError as error:
        print(f"block.merge: {error}", file=sys.stderr)
        return 1
    print(f"{out.relative_to(REPOSITORY_ROOT) if out.is_relative_to(REPOSITORY_ROOT) else out}: {top} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
