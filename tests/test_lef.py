# ----------------------------------------------------------------------
# test_lef.py  LEF writer against tiny drawn cells
# ----------------------------------------------------------------------
import random
import re

import klayout.db as db
import pytest

from dais import lef
from conftest import REPOSITORY_ROOT
from dais.lef import LefError, read_macros

CELL = "dais_probe"

CDL = """\
.SUBCKT dais_probe A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ENDS
"""

# ----------------------------------------------------------------------
# Probe cell, in microns
# ----------------------------------------------------------------------
BOUNDARY  = (0.0, 0.0, 1.44, 12.60)
VSS_RAIL  = (0.0, -0.24, 1.44, 0.24)
VDDH_RAIL = (0.0, 12.36, 1.44, 12.84)
VDD_TRACK = (0.0, 6.06, 1.44, 6.54)
A_SHAPE   = [(0.24, 1.68), (0.24, 4.20), (0.48, 4.20), (0.48, 2.10), (0.72, 2.10), (0.72, 1.68)]
A_PIN     = (0.24, 1.68, 0.48, 1.90)
Y_SHAPE   = (0.96, 1.26, 1.20, 10.92)
M1_OTHER  = (0.60, 5.04, 0.80, 5.46)
M2_OTHER  = (0.00, 8.00, 0.20, 9.00)

LABELS = {
    "VSS":  ((8, 25), (0.72, 0.0)),
    "VDDH": ((8, 25), (0.72, 12.60)),
    "VDD":  ((10, 25), (0.72, 6.30)),
    "A":    ((8, 25), (0.36, 3.00)),
    "Y":    ((8, 25), (1.08, 5.04)),
}


def dbu(value):
    return round(value * 1000)


def box(coordinates):
    return db.Box(*map(dbu, coordinates))


def draw(path, labels=LABELS, boundary=BOUNDARY, extra=(), pin_layer=(8, 2)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    if boundary:
        shapes((189, 0)).insert(box(boundary))
    shapes((8, 0)).insert(box(VSS_RAIL))
    shapes((8, 0)).insert(box(VDDH_RAIL))
    shapes((10, 0)).insert(box(VDD_TRACK))
    shapes((8, 0)).insert(db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in A_SHAPE]))
    shapes(pin_layer).insert(box(A_PIN))
    shapes(pin_layer).insert(box(Y_SHAPE))
    shapes((8, 0)).insert(box(M1_OTHER))
    shapes((10, 0)).insert(box(M2_OTHER))
    shapes((19, 0)).insert(box((0.10, 6.20, 0.29, 6.39)))
    for layer, shape in extra:
        shapes(layer).insert(shape)
    for name, (layer, (x, y)) in labels.items():
        shapes(layer).insert(db.Text(name, db.Trans(db.Vector(dbu(x), dbu(y)))))
    layout.write(str(path))


def make_root(tmp_path, cdl=CDL, **options):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "cells" / CELL).mkdir(parents=True)
    (tmp_path / "tech").mkdir()
    (tmp_path / "cells" / CELL / f"{CELL}.cdl").write_text(cdl)
    draw(tmp_path / "build" / "gds" / f"{CELL}.gds", **options)
    return tmp_path


@pytest.fixture
def write_lef(run_module, repository_root):
    def write(root):
        template = repository_root / "tech" / "template.py"
        (root / "tech" / "template.py").write_text(template.read_text())
        result = run_module("dais.lef", "--root", root, CELL)
        path = root / "lef" / f"{CELL}.lef"
        return result, (path.read_text() if path.exists() else "")
    return write


# ----------------------------------------------------------------------
# Reading the written LEF back
# ----------------------------------------------------------------------
def rect(coordinates):
    return "RECT " + " ".join(f"{value:.3f}" for value in coordinates) + " ;"


def written_metal(text):
    """Every RECT and POLYGON of the LEF, pins and OBS together, by layer."""
    regions, layer = {}, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            values = [dbu(float(word)) for word in words[1:]]
            points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
            shape = db.Box(points[0], points[1]) if words[0] == "RECT" else db.Polygon(points)
            regions.setdefault(layer, db.Region()).insert(shape)
    return regions


def drawn_metal(gds, numbers):
    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region()
    for number in numbers:
        index = layout.find_layer(*number)
        if index is not None:
            region.insert(layout.top_cell().begin_shapes_rec(index))
    return region


def assert_metal_covered(root, text):
    gds = root / "build" / "gds" / f"{CELL}.gds"
    written = written_metal(text)
    for layer, numbers in (("Metal1", [(8, 0), (8, 2)]), ("Metal2", [(10, 0), (10, 2)])):
        assert (written.get(layer, db.Region()) ^ drawn_metal(gds, numbers)).is_empty(), layer


def parse(text):
    pins, order, obstruction = {}, [], {}
    current, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PIN":
            current = {"lines": [], "rects": {}}
            pins[words[1]] = current
            order.append(words[1])
        elif words[0] == "OBS":
            current = {"lines": [], "rects": obstruction}
        elif words[0] == "LAYER" and current is not None:
            layer = words[1]
            current["rects"].setdefault(layer, [])
        elif words[0] in ("RECT", "POLYGON") and current is not None:
            current["rects"][layer].append(line.strip())
        elif words[0] == "END" and len(words) > 1 and words[1] in pins:
            current = None
        elif current is not None:
            current["lines"].append(line.strip())
    return pins, order, obstruction


# ----------------------------------------------------------------------
# Good cell
# ----------------------------------------------------------------------
def test_good_cell(tmp_path, write_lef):
    result, text = write_lef(make_root(tmp_path))
    assert result.returncode == 0, result.stderr

    assert "dais.lef" in text.splitlines()[1]
    assert re.search(r"^\s*SIZE 1\.440 BY 12\.600 ;$", text, re.M)
    for line in ("CLASS CORE ;", "ORIGIN 0 0 ;", f"FOREIGN {CELL} 0 0 ;",
                 "SYMMETRY X Y ;", "SITE dais_site ;", f"MACRO {CELL}", f"END {CELL}"):
        assert re.search(rf"^\s*{re.escape(line)}$", text, re.M), line

    pins, order, obstruction = parse(text)
    assert order == ["A", "Y", "VDD", "VDDH", "VSS"]

    assert pins["A"]["lines"] == ["DIRECTION INPUT ;", "USE SIGNAL ;", "PORT", "END"]
    assert pins["Y"]["lines"] == ["DIRECTION OUTPUT ;", "USE SIGNAL ;", "PORT", "END"]
    assert pins["VSS"]["lines"] == ["DIRECTION INOUT ;", "USE GROUND ;", "SHAPE ABUTMENT ;",
                                    "PORT", "END"]
    for name in ("VDD", "VDDH"):
        assert pins[name]["lines"] == ["DIRECTION INOUT ;", "USE POWER ;", "SHAPE ABUTMENT ;",
                                       "PORT", "END"]

    assert pins["A"]["rects"] == {"Metal1": [rect((0.24, 1.68, 0.72, 2.10)),
                                             rect((0.24, 2.10, 0.48, 4.20))]}
    assert pins["Y"]["rects"] == {"Metal1": [rect(Y_SHAPE)]}
    assert pins["VSS"]["rects"] == {"Metal1": [rect(VSS_RAIL)]}
    assert pins["VDDH"]["rects"] == {"Metal1": [rect(VDDH_RAIL)]}
    assert pins["VDD"]["rects"] == {"Metal2": [rect(VDD_TRACK)]}
    assert obstruction == {"Metal1": [rect(M1_OTHER)], "Metal2": [rect(M2_OTHER)]}
    assert "Via1" not in text
    assert_metal_covered(tmp_path, text)


def test_port_order_follows_schematic(tmp_path, write_lef):
    cdl = CDL.replace("A Y VDD VDDH VSS", "VSS Y VDDH A VDD")
    result, text = write_lef(make_root(tmp_path, cdl=cdl))
    assert result.returncode == 0, result.stderr
    assert parse(text)[1] == ["VSS", "Y", "VDDH", "A", "VDD"]


def test_continued_pininfo(tmp_path, write_lef):
    cdl = CDL.replace("*.PININFO A:I Y:O VDD:B VDDH:B VSS:B",
                      "*.PININFO A:I Y:O\n*.PININFO VDD:B VDDH:B VSS:B")
    cdl = cdl.replace(" VDD VDDH VSS\n", "\n+ VDD VDDH VSS\n", 1)
    result, text = write_lef(make_root(tmp_path, cdl=cdl))
    assert result.returncode == 0, result.stderr
    assert parse(text)[1] == ["A", "Y", "VDD", "VDDH", "VSS"]


def test_other_label_goes_to_obstruction(tmp_path, write_lef):
    labels = dict(LABELS, n1=((8, 25), (0.70, 5.20)))
    result, text = write_lef(make_root(tmp_path, labels=labels))
    assert result.returncode == 0, result.stderr
    assert "n1" in result.stderr
    assert parse(text)[2]["Metal1"] == [rect(M1_OTHER)]


def polygon_points(line):
    values = line.replace(";", " ").split()[1:]
    return set(zip(values[::2], values[1::2]))


def test_slanted_metal_is_written_as_polygon(tmp_path, write_lef):
    corners = [(600, 7000), (600, 7400), (800, 7600), (800, 7000)]
    slanted = db.Polygon([db.Point(x, y) for x, y in corners])
    root = make_root(tmp_path, extra=[((8, 0), slanted)])
    result, text = write_lef(root)
    assert result.returncode == 0, result.stderr

    polygons = [line.strip() for line in text.splitlines() if line.strip().startswith("POLYGON")]
    assert len(polygons) == 1
    assert polygon_points(polygons[0]) == {(f"{x / 1000:.3f}", f"{y / 1000:.3f}")
                                           for x, y in corners}
    assert parse(text)[2]["Metal1"] == [rect(M1_OTHER), polygons[0]]
    assert_metal_covered(root, text)


def test_slanted_metal_with_hole_is_covered(tmp_path, write_lef):
    ring = db.Polygon([db.Point(x, y) for x, y in
                       [(100, 6800), (100, 8000), (500, 8400), (850, 8400), (850, 6800)]])
    ring.insert_hole(db.Box(300, 7000, 650, 7800))
    root = make_root(tmp_path, extra=[((8, 0), ring)])
    result, text = write_lef(root)
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("POLYGON") for line in parse(text)[2]["Metal1"])
    assert_metal_covered(root, text)


def test_upper_metal_goes_to_obstruction(tmp_path, write_lef):
    result, text = write_lef(make_root(tmp_path, extra=[((30, 0), box((0.2, 3.0, 1.2, 3.4)))]))
    assert result.returncode == 0, result.stderr
    assert parse(text)[2]["Metal3"] == [rect((0.2, 3.0, 1.2, 3.4))]


@pytest.mark.parametrize("width", [0.48, 1.92])
def test_width_on_the_site_grid(tmp_path, write_lef, width):
    root = make_root(tmp_path, boundary=(0.0, 0.0, width, 12.60))
    result, text = write_lef(root)
    assert result.returncode == 0, result.stderr
    assert f"SIZE {width:.3f} BY 12.600 ;" in text


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------
def assert_failed(result, text, *words):
    assert result.returncode != 0, text
    assert text == ""
    assert CELL in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


def test_any_angle_metal_fails(tmp_path, write_lef):
    slanted = db.Polygon([db.Point(600, 7000), db.Point(600, 7400),
                          db.Point(800, 7500), db.Point(800, 7000)])
    root = make_root(tmp_path, extra=[((8, 0), slanted)])
    assert_failed(*write_lef(root), "Metal1 near 0.600 7.000", "45 degrees")


def test_signal_pin_on_metal2_fails(tmp_path, write_lef):
    labels = dict(LABELS, A=((10, 25), (0.10, 8.50)))
    assert_failed(*write_lef(make_root(tmp_path, labels=labels)), "A", "Metal2")


def test_vdd_on_metal1_fails(tmp_path, write_lef):
    labels = dict(LABELS, VDD=((8, 25), (0.70, 5.20)))
    assert_failed(*write_lef(make_root(tmp_path, labels=labels)), "VDD", "Metal1")


def test_missing_pin_fails(tmp_path, write_lef):
    labels = {name: label for name, label in LABELS.items() if name != "Y"}
    assert_failed(*write_lef(make_root(tmp_path, labels=labels)), "no label", "Y")


def test_label_off_metal_fails(tmp_path, write_lef):
    labels = dict(LABELS, Y=((8, 25), (0.36, 9.00)))
    assert_failed(*write_lef(make_root(tmp_path, labels=labels)), "not over any Metal1")


def test_two_ports_on_one_shape_fail(tmp_path, write_lef):
    labels = dict(LABELS, A=((8, 25), (1.08, 2.00)))
    assert_failed(*write_lef(make_root(tmp_path, labels=labels)), "A Y")


def test_missing_pr_boundary_fails(tmp_path, write_lef):
    assert_failed(*write_lef(make_root(tmp_path, boundary=None)), "prBoundary")


def test_shifted_pr_boundary_fails(tmp_path, write_lef):
    root = make_root(tmp_path, boundary=(0.0, -0.001, 1.44, 12.599))
    assert_failed(*write_lef(root), "prBoundary starts at 0.000 -0.001")


@pytest.mark.parametrize("height", [12.599, 12.601])
def test_height_off_the_site_fails(tmp_path, write_lef, height):
    root = make_root(tmp_path, boundary=(0.0, 0.0, 1.44, height))
    assert_failed(*write_lef(root), f"{height:.3f} high", "12.600")


@pytest.mark.parametrize("width", [1.439, 1.441])
def test_width_off_the_site_grid_fails(tmp_path, write_lef, width):
    root = make_root(tmp_path, boundary=(0.0, 0.0, width, 12.60))
    assert_failed(*write_lef(root), f"{width:.3f} wide", "0.480")


def test_pin_missing_from_schematic_fails(tmp_path, write_lef):
    labels = dict(LABELS, B=((8, 25), (0.60, 5.20)))
    extra = [((8, 2), box(M1_OTHER))]
    assert_failed(*write_lef(make_root(tmp_path, labels=labels, extra=extra)),
                  "'B'", "no port of the schematic")


def test_unlabelled_pin_shape_fails(tmp_path, write_lef):
    extra = [((8, 2), box(M1_OTHER))]
    assert_failed(*write_lef(make_root(tmp_path, extra=extra)),
                  "pin shape", "0.600 5.040", "no port label")


def test_signal_port_without_pin_shape_fails(tmp_path, write_lef):
    assert_failed(*write_lef(make_root(tmp_path, pin_layer=(8, 0))),
                  "port A has no Metal1 pin shape")


def test_signal_pin_on_metal3_fails(tmp_path, write_lef):
    labels = dict(LABELS, Y=((30, 25), (0.5, 3.2)))
    extra = [((30, 0), box((0.2, 3.0, 1.2, 3.4)))]
    assert_failed(*write_lef(make_root(tmp_path, labels=labels, extra=extra)),
                  "Y", "Metal3", "must be on Metal1")


def test_missing_schematic_fails(tmp_path, write_lef):
    root = make_root(tmp_path)
    (root / "cells" / CELL / f"{CELL}.cdl").unlink()
    assert_failed(*write_lef(root), "schematic", "missing")


def test_garbled_pininfo_fails(tmp_path, write_lef):
    cdl = CDL.replace("A:I", "A:Q")
    assert_failed(*write_lef(make_root(tmp_path, cdl=cdl)), "cannot read 'A:Q'")


def test_missing_pininfo_fails(tmp_path, write_lef):
    cdl = CDL.replace(" VSS:B", "")
    assert_failed(*write_lef(make_root(tmp_path, cdl=cdl)), "PININFO", "VSS")


def test_missing_subckt_fails(tmp_path, write_lef):
    cdl = CDL.replace(".SUBCKT dais_probe", ".SUBCKT dais_other")
    assert_failed(*write_lef(make_root(tmp_path, cdl=cdl)), ".SUBCKT")


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, write_lef, content):
    root = make_root(tmp_path)
    gds = root / "build" / "gds" / f"{CELL}.gds"
    if content == "random":
        generator = random.Random(1)
        gds.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    elif content == "truncated":
        gds.write_bytes(gds.read_bytes()[:200])
    else:
        gds.write_bytes(b"")
    assert_failed(*write_lef(root), str(gds))


def test_missing_gds_fails(tmp_path, write_lef):
    root = make_root(tmp_path)
    (root / "build" / "gds" / f"{CELL}.gds").unlink()
    assert_failed(*write_lef(root), "missing")


# ----------------------------------------------------------------------
# Macro pins read back
# ----------------------------------------------------------------------
PINS_LEF = """\
VERSION 5.7 ;
PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

MACRO dais_probe
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 1.680 0.480 4.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VSS
    USE GROUND ;
  END VSS
END dais_probe

END LIBRARY
"""


def test_written_pins_are_read_back(tmp_path, write_lef):
    result, _ = write_lef(make_root(tmp_path))
    assert result.returncode == 0, result.stderr
    assert read_macros(tmp_path / "lef" / f"{CELL}.lef") == {
        CELL: {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VDDH": "INOUT", "VSS": "INOUT"}}


def test_pin_without_direction_is_read_as_inout(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_text(PINS_LEF)
    assert read_macros(path) == {CELL: {"A": "INPUT", "Y": "OUTPUT", "VSS": "INOUT"}}


def test_missing_lef_fails_to_read(tmp_path):
    with pytest.raises(LefError, match=r"LEF .*absent\.lef does not exist"):
        read_macros(tmp_path / "absent.lef")


@pytest.mark.parametrize("old, new, message", [
    ("END dais_probe\n", "",                 "MACRO dais_probe has no END dais_probe"),
    ("END dais_probe",   "MACRO dais_other", ":21: MACRO dais_other starts before END dais_probe"),
    ("  END VSS\n",      "",                 ":20: MACRO dais_probe ends inside PIN VSS"),
    ("  END Y\n",        "",                 ":17: PIN VSS starts before END Y"),
    ("PIN Y",            "PIN",              ":15: unparsed PIN line 'PIN'"),
    ("OUTPUT",           "SIDEWAYS",         ":16: unparsed DIRECTION line 'DIRECTION SIDEWAYS ;'"),
])
def test_garbled_lef_fails_to_read(tmp_path, old, new, message):
    path = tmp_path / "probe.lef"
    assert PINS_LEF.count(old) == 1
    path.write_text(PINS_LEF.replace(old, new))
    with pytest.raises(LefError, match=re.escape(message)):
        read_macros(path)


def test_undecodable_lef_fails_to_read(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_bytes(b"MACRO dais_probe\n\xff\xfe\n")
    with pytest.raises(LefError, match="probe.lef cannot be read"):
        read_macros(path)


# ----------------------------------------------------------------------
# Site
# ----------------------------------------------------------------------
def test_site_lef_matches_template(tmp_path, run_module, repository_root):
    result = run_module("dais.lef", "--site", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "dais_site.lef").read_text()

    body = [line.strip() for line in text.splitlines() if line and not line.startswith("#")]
    assert body[body.index("SITE dais_site"):] == [
        "SITE dais_site", "CLASS CORE ;", "SYMMETRY Y ;", "SIZE 0.480 BY 12.600 ;",
        "END dais_site", "END LIBRARY"]
    assert (repository_root / "tech" / "dais_site.lef").read_text() == text


# ----------------------------------------------------------------------
# Macro size
# ----------------------------------------------------------------------
def test_size_of_a_committed_macro():
    width, height = lef.read_size(REPOSITORY_ROOT / "lef" / "dais_inv_1.lef", "dais_inv_1")
    assert height == pytest.approx(12.6)
    assert width > 0


def test_a_size_of_a_binary_file_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_bytes(b"MACRO cell\n\xff\xfe SIZE 1 BY 2 ;\n")
    with pytest.raises(lef.LefError, match="is not text"):
        lef.read_size(path, "cell")


def test_a_garbled_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  SIZE 1 BY ;\nEND cell\n")
    with pytest.raises(lef.LefError, match="unparsed SIZE line"):
        lef.read_size(path, "cell")
