# ----------------------------------------------------------------------
# test_layout.py  Failure and success cases of the layout driver
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, REPOSITORY_ROOT

CELL = "dais_probe"

PLAN_MACRO = """\
load File.join($root, "tech", "template.rb")
include DaisTemplate

SIZE      = {{ "MNPROBE" => [1.0, 0.13] }}
WIDTH     = {sites} * SITE_WIDTH
CELL_NAME = "dais_probe"
load File.join($root, "tech", "cell.rb")

draw_plan(WIDTH)
draw_tub_tie(HOLE_SIDE)
tie_x = {tie_x}
chain = Chain.new(ISO_Y, tie_x + TIE_WIDTH + 0.21, [[:d, "VDD", 0.34], [:g, "MNPROBE"], [:d, "probe", 0.34]])
draw_chain(chain, {{ 0 => FULL, 2 => FULL }})
draw_iso_tie(tie_x)
check_isolated_row(tie_x, chain.right, WIDTH)
LAYOUT.write($out)
"""


def install(root, case):
    folder = root / "cells" / CELL
    folder.mkdir(parents=True)
    if case is not None:
        shutil.copy(CASES / "layout" / f"{case}.rb", folder / f"{CELL}.rb")
    return root / "build" / "gds" / f"{CELL}.gds"


def assert_failed(result, *words):
    assert result.returncode != 0, result.stdout + result.stderr
    assert CELL in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


# ----------------------------------------------------------------------
# Good macro
# ----------------------------------------------------------------------
def test_good_macro_writes_gds(tmp_path, run_module):
    gds = install(tmp_path, "good")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert result.returncode == 0, result.stdout + result.stderr

    layout = db.Layout()
    layout.read(str(gds))
    assert [top.name for top in layout.top_cells()] == [CELL]
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(189, 0)))
    assert boundary.bbox() == db.Box(0, 0, 480, 12600)


# ----------------------------------------------------------------------
# Shared row plan at several widths
# ----------------------------------------------------------------------
def install_plan(root, sites, tie_x="NMOSI_B"):
    shutil.copytree(REPOSITORY_ROOT / "tech", root / "tech",
                    ignore=shutil.ignore_patterns("__pycache__"))
    folder = root / "cells" / CELL
    folder.mkdir(parents=True)
    (folder / f"{CELL}.rb").write_text(PLAN_MACRO.format(sites=sites, tie_x=tie_x))
    return root / "build" / "gds" / f"{CELL}.gds"


def shapes(layout, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"layer {layer}/{datatype} is empty"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("sites", [10, 18, 30])
def test_plan_scales_with_width(tmp_path, run_module, sites):
    gds = install_plan(tmp_path, sites)
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert result.returncode == 0, result.stdout + result.stderr

    layout = db.Layout()
    layout.read(str(gds))
    width = sites * 480
    assert shapes(layout, 189).bbox() == db.Box(0, 0, width, 12600)
    assert shapes(layout, 10).bbox() == db.Box(0, 6060, width, 6540)
    assert shapes(layout, 8, 2).count() == 2

    nbulay = shapes(layout, 32)
    assert (nbulay ^ db.Region(db.Box(0, 4300, width, 7780))).is_empty()
    tub = shapes(layout, 31) & db.Region(db.Box(0, 0, width, 9000))
    hole = db.Region(db.Box(850, 4920, width - 850, 6930))
    assert (tub ^ (db.Region(db.Box(0, 2790, width, 7780)) - hole)).is_empty()
    assert (tub & nbulay).width_check(620).is_empty()
    assert shapes(layout, 31).bbox().top == 12990

    contacts = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(6, 0)))
    for rail in (0, 12600):
        row = contacts & db.Region(db.Box(0, rail - 80, width, rail + 80))
        assert row.count() == sites - 1
    assert shapes(layout, 19).count() == 1


def test_isolated_row_past_the_tub_fails(tmp_path, run_module):
    install_plan(tmp_path, 10, tie_x="NMOSI_B - 0.01")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "klayout")
    assert "nBuLay enclosure" in result.stdout + result.stderr


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------
def test_missing_macro_fails(tmp_path, run_module):
    install(tmp_path, None)
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "missing")


def test_missing_klayout_fails(tmp_path, run_module):
    install(tmp_path, "good")
    result = run_module("dais.layout", "--root", tmp_path,
                        "--klayout", tmp_path / "no-such-klayout", CELL)
    assert_failed(result, "klayout")


def test_raising_macro_fails(tmp_path, run_module):
    install(tmp_path, "raises")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "klayout")


def test_error_line_with_zero_exit_fails(tmp_path, run_module):
    gds = install(tmp_path, "error_line")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "ERROR: probe device could not be placed")
    assert gds.is_file()


def test_macro_writing_nothing_fails(tmp_path, run_module):
    install(tmp_path, "silent")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "did not write")


def test_stale_gds_is_not_taken(tmp_path, run_module):
    gds = install(tmp_path, "good")
    assert run_module("dais.layout", "--root", tmp_path, CELL).returncode == 0

    shutil.copy(CASES / "layout" / "silent.rb", tmp_path / "cells" / CELL / f"{CELL}.rb")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "did not write")
    assert not gds.exists()


def test_wrong_top_cell_fails(tmp_path, run_module):
    install(tmp_path, "wrong_top")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "no top cell named")


def test_second_top_cell_fails(tmp_path, run_module):
    install(tmp_path, "two_tops")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert_failed(result, "more than one top cell")


def test_one_failure_fails_the_run(tmp_path, run_module):
    install(tmp_path, "good")
    result = run_module("dais.layout", "--root", tmp_path, CELL, "dais_absent")
    assert result.returncode != 0
    assert "dais_absent" in result.stderr
    assert (tmp_path / "build" / "gds" / f"{CELL}.gds").is_file()


def test_kit_environment_follows_pdk_root(tmp_path, run_module, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    install(tmp_path, "environment")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_each_run_has_a_temp_folder_of_its_own(tmp_path, run_module, monkeypatch):
    shared = tmp_path / "shared"
    shared.mkdir()
    monkeypatch.setenv("TMPDIR", str(shared))
    install(tmp_path, "temp_folder")
    result = run_module("dais.layout", "--root", tmp_path, CELL)
    assert result.returncode == 0, result.stdout + result.stderr
    private = Path((tmp_path / "temp_folder.txt").read_text())
    assert private != shared and private.name.startswith(f"{CELL}-")
    assert not private.exists()


def test_unset_pdk_root_fails(tmp_path, run_module, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    install(tmp_path, "good")
    assert_failed(run_module("dais.layout", "--root", tmp_path, CELL), "PDK_ROOT is not set")


def test_wrong_pdk_root_fails(tmp_path, run_module, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    install(tmp_path, "good")
    assert_failed(run_module("dais.layout", "--root", tmp_path, CELL),
                  "nokit", "holds no ihp-sg13g2/libs.tech/klayout")
