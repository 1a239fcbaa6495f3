# ----------------------------------------------------------------------
# test_verilog.py  Generated Verilog models and their truth tables
# ----------------------------------------------------------------------
import itertools
import json
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, REPOSITORY_ROOT
from dais.liberty import write_corner
from dais.verilog import CELLS, VerilogError, model

LEVELS        = "01xz"
SPECIFY_PATH  = re.compile(r"^\s+\((\w+) => (\w+)\)\s+= \(([-0-9.e]+), ([-0-9.e]+)\);$",
                           re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(folder, *sources):
    compiled = folder / "bench.vvp"
    compile_run = subprocess.run([tool("iverilog"), "-Wall", "-o", str(compiled),
                                  *map(str, sources)],
                                 text=True, timeout=60, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT)
    assert compile_run.returncode == 0, compile_run.stdout
    assert "warning" not in compile_run.stdout.lower(), compile_run.stdout
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], text=True, timeout=60,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert run.returncode == 0, run.stdout
    return run.stdout


def copy_cell(root, cell, text=None):
    folder = root / "cells" / cell
    folder.mkdir(parents=True)
    source = REPOSITORY_ROOT / "cells" / cell / f"{cell}.cdl"
    (folder / f"{cell}.cdl").write_text(source.read_text() if text is None else text)


def header_note(text):
    lines = text.splitlines()
    return " ".join(line[3:] for line in lines[4:lines.index("")])


def case_liberty(root, cells=("dais_inv_1", "dais_tap")):
    folder = root / "char" / "tt"
    folder.mkdir(parents=True)
    for cell in cells:
        shutil.copy(CASES / "liberty" / f"{cell}.json", folder)
    path, _ = write_corner(root / "char", root / "lib", "tt")
    return path


@pytest.fixture
def liberty(tmp_path):
    return case_liberty(tmp_path / "case")


# ----------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------
def test_committed_models_match_generation(tmp_path, run_module):
    result = run_module("dais.verilog", "--all", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        fresh = (tmp_path / f"{cell}.v").read_text()
        assert (REPOSITORY_ROOT / "verilog" / f"{cell}.v").read_text() == fresh, cell
    committed = sorted(path.stem for path in (REPOSITORY_ROOT / "verilog").glob("*.v"))
    assert committed == sorted(CELLS)


def test_header_names_generator():
    for cell in CELLS:
        lines = (REPOSITORY_ROOT / "verilog" / f"{cell}.v").read_text().splitlines()
        assert lines[1].startswith(f"// {cell}.v  ")
        assert "python3 -m dais.verilog" in lines[3]


def test_unknown_cell_fails(tmp_path, run_module):
    result = run_module("dais.verilog", "--out", tmp_path, "dais_nand9_1")
    assert result.returncode != 0
    assert "dais_nand9_1" in result.stderr and "no entry in the cell table" in result.stderr
    assert not list(tmp_path.iterdir())


def test_one_failure_fails_the_run(tmp_path, run_module, liberty):
    result = run_module("dais.verilog", "--out", tmp_path, "--liberty", liberty,
                        "dais_tap", "dais_nand9_1")
    assert result.returncode != 0
    assert (tmp_path / "dais_tap.v").is_file()


def test_missing_schematic_fails(tmp_path, run_module):
    result = run_module("dais.verilog", "--root", tmp_path, "--out", tmp_path, "dais_tap")
    assert result.returncode != 0
    assert "dais_tap" in result.stderr and "missing" in result.stderr


def test_port_order_against_schematic_fails(tmp_path, run_module):
    copy_cell(tmp_path, "dais_tap", ".SUBCKT dais_tap VSS VDD VDDH\n"
                                    "*.PININFO VDD:B VDDH:B VSS:B\n.ENDS\n")
    result = run_module("dais.verilog", "--root", tmp_path, "--out", tmp_path, "dais_tap")
    assert result.returncode != 0
    assert "differ from the .SUBCKT ports VSS VDD VDDH" in result.stderr


def test_undriven_output_fails(tmp_path, run_module):
    cdl = (REPOSITORY_ROOT / "cells" / "dais_tap" / "dais_tap.cdl").read_text()
    copy_cell(tmp_path, "dais_tap", cdl.replace("VDD:B ", "VDD:O "))
    result = run_module("dais.verilog", "--root", tmp_path, "--out", tmp_path, "dais_tap")
    assert result.returncode != 0
    assert "the schematic's outputs are VDD" in result.stderr


def test_supply_as_input_fails(tmp_path, run_module):
    cdl = (REPOSITORY_ROOT / "cells" / "dais_tap" / "dais_tap.cdl").read_text()
    copy_cell(tmp_path, "dais_tap", cdl.replace("VSS:B", "VSS:I"))
    result = run_module("dais.verilog", "--root", tmp_path, "--out", tmp_path, "dais_tap")
    assert result.returncode != 0
    assert "supply VSS is input" in result.stderr


def test_garbled_schematic_fails(tmp_path, run_module):
    copy_cell(tmp_path, "dais_tap", "\x00\x17 garbled\n")
    result = run_module("dais.verilog", "--root", tmp_path, "--out", tmp_path, "dais_tap")
    assert result.returncode != 0
    assert "no .SUBCKT dais_tap" in result.stderr


# ----------------------------------------------------------------------
# Path delays
# ----------------------------------------------------------------------
def middle(table):
    return table[len(table) // 2][len(table[0]) // 2]


def test_specify_delays_are_liberty_middle_point(liberty):
    text = model("dais_inv_1", REPOSITORY_ROOT, liberty)
    paths = {(source, target): (float(rise), float(fall))
             for source, target, rise, fall in SPECIFY_PATH.findall(text)}
    assert list(paths) == [("AL", "YL"), ("AH", "YH"), ("AL", "Y"), ("AH", "Y")]

    library = parse_liberty(liberty.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "dais_inv_1")
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            rise = timing.get_groups("cell_rise")[0].get_array("values")
            fall = timing.get_groups("cell_fall")[0].get_array("values")
            key = (timing["related_pin"].value, pin.args[0])
            assert paths[key] == (rise[2, 2], fall[2, 2])
            assert rise.min() <= paths[key][0] <= rise.max()
            assert fall.min() <= paths[key][1] <= fall.max()

    data = json.loads((CASES / "liberty" / "dais_inv_1.json").read_text())
    for arc in data["arcs"]:
        assert paths[arc["from"], arc["to"]] == (middle(arc["cell_rise"]), middle(arc["cell_fall"]))


def test_header_names_liberty_and_point(liberty):
    text = model("dais_inv_1", REPOSITORY_ROOT, liberty)
    assert "python3 -m dais.verilog" in text.splitlines()[3]
    header = header_note(text)
    assert f"cell_rise and cell_fall of {liberty} at the middle point" in header
    assert "index 2 of both axes counted from 0 (input transition 0.1 ns, load 0.01 pF)" in header


def test_default_liberty_is_the_committed_tt_library(tmp_path):
    root = tmp_path / "root"
    copy_cell(root, "dais_inv_1")
    (root / "lib").mkdir()
    case_liberty(tmp_path / "case").replace(root / "lib" / "dais_tt_1p20V_25C.lib")
    text = model("dais_inv_1", root)
    assert "of lib/dais_tt_1p20V_25C.lib at the middle point" in header_note(text)


def test_cell_without_arcs_has_no_specify(liberty):
    text = model("dais_tap", REPOSITORY_ROOT, liberty)
    assert "specify" not in text and "Path delays" not in text


def test_missing_liberty_fails(tmp_path, run_module):
    result = run_module("dais.verilog", "--out", tmp_path, "--liberty", tmp_path / "none.lib",
                        "dais_inv_1")
    assert result.returncode != 0
    assert "dais_inv_1: Liberty" in result.stderr and "none.lib does not exist" in result.stderr
    assert not list(tmp_path.iterdir())


def test_garbled_liberty_fails(liberty):
    liberty.write_text(liberty.read_text()[:2000])
    with pytest.raises(VerilogError, match=r"dais_inv_1: Liberty .*\.lib: liberty-parser cannot "
                                           r"read it"):
        model("dais_inv_1", REPOSITORY_ROOT, liberty)


def test_cell_missing_from_liberty_fails(tmp_path, run_module):
    liberty = case_liberty(tmp_path / "case", cells=("dais_inv_1",))
    result = run_module("dais.verilog", "--out", tmp_path / "out", "--liberty", liberty,
                        "dais_inv_1", "dais_tap")
    assert result.returncode != 0
    assert "dais_tap: no cell dais_tap in Liberty" in result.stderr
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["dais_inv_1.v"]


def test_timing_group_without_cell_fall_fails(liberty):
    text = liberty.read_text()
    cut = re.sub(r"\n {8}cell_fall \(delay_template_5x5\) \{.*?\n {8}\}", "", text, count=1,
                 flags=re.DOTALL)
    assert cut.count("cell_fall (") == text.count("cell_fall (") - 1
    liberty.write_text(cut)
    with pytest.raises(VerilogError, match="dais_inv_1: timing of YL from AL in .* holds 0 "
                                           "cell_fall tables, not one"):
        model("dais_inv_1", REPOSITORY_ROOT, liberty)


def test_arc_to_an_unknown_port_fails(liberty):
    text = liberty.read_text()
    liberty.write_text(text.replace('related_pin : "AH";', 'related_pin : "BH";', 1))
    with pytest.raises(VerilogError, match="times BH to YH, which is not a path from an input"):
        model("dais_inv_1", REPOSITORY_ROOT, liberty)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
def inverted(level):
    return {"0": "1", "1": "0"}.get(level, "x")


def inverter_row(low, high):
    if low not in "01" or high not in "01":
        cascode = "x"
    elif low == high:
        cascode = inverted(low)
    else:
        cascode = "x" if low == "1" else "z"
    return inverted(low) + inverted(high) + cascode


INVERTER_BENCH = """\
`timescale 1ns/1ps
module bench;
    reg  AL, AH;
    wire YL, YH, Y;
    supply1 VDD, VDDH;
    supply0 VSS;
    reg [7:0] levels [0:3];
    integer i, j;

    dais_inv_1 dut (.AL(AL), .AH(AH), .YL(YL), .YH(YH), .Y(Y),
                    .VDD(VDD), .VDDH(VDDH), .VSS(VSS));

    initial begin
        for (i = 0; i < 4; i = i + 1)
            for (j = 0; j < 4; j = j + 1) begin
                case (i) 0: AL = 1'b0; 1: AL = 1'b1; 2: AL = 1'bx; 3: AL = 1'bz; endcase
                case (j) 0: AH = 1'b0; 1: AH = 1'b1; 2: AH = 1'bx; 3: AH = 1'bz; endcase
                #1 $display("ROW %b%b %b%b%b", AL, AH, YL, YH, Y);
            end
        $finish;
    end
endmodule
"""


def test_inverter_truth_table(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(INVERTER_BENCH)
    output = simulate(tmp_path, REPOSITORY_ROOT / "verilog" / "dais_inv_1.v", bench)

    rows = dict(line.split()[1:] for line in output.splitlines() if line.startswith("ROW "))
    expected = {low + high: inverter_row(low, high)
                for low, high in itertools.product(LEVELS, LEVELS)}
    assert rows == expected


def test_inverter_rows_of_legal_inputs():
    assert inverter_row("0", "0") == "111"
    assert inverter_row("1", "1") == "000"
    assert inverter_row("1", "0") == "01x"
    assert inverter_row("0", "1") == "10z"


TAP_BENCH = """\
`timescale 1ns/1ps
module bench;
    supply1 VDD, VDDH;
    supply0 VSS;

    dais_tap dut (.VDD(VDD), .VDDH(VDDH), .VSS(VSS));

    initial #1 $display("TAP %b%b%b", VDD, VDDH, VSS);
endmodule
"""


def test_tap_compiles_and_drives_nothing(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(TAP_BENCH)
    output = simulate(tmp_path, REPOSITORY_ROOT / "verilog" / "dais_tap.v", bench)
    assert "TAP 110" in output.splitlines()


DELAY_BENCH = """\
`timescale 1ns/1ps
module bench;
    reg  AL, AH;
    wire YL, YH, Y;
    supply1 VDD, VDDH;
    supply0 VSS;

    dais_inv_1 dut (.AL(AL), .AH(AH), .YL(YL), .YH(YH), .Y(Y),
                    .VDD(VDD), .VDDH(VDDH), .VSS(VSS));

    always @(YL) $display("EDGE YL %b %0.3f", YL, $realtime);
    always @(YH) $display("EDGE YH %b %0.3f", YH, $realtime);

    initial begin
        AL = 1'b0; AH = 1'b0;
        #10 begin AL = 1'b1; AH = 1'b1; end
        #10 $finish;
    end
endmodule
"""


def test_specify_delays_in_simulation(tmp_path, liberty):
    model_file = tmp_path / "dais_inv_1.v"
    model_file.write_text(model("dais_inv_1", REPOSITORY_ROOT, liberty))
    bench = tmp_path / "bench.v"
    bench.write_text(DELAY_BENCH)
    compiled = tmp_path / "bench.vvp"
    compile_run = subprocess.run([tool("iverilog"), "-Wall", "-gspecify", "-o", str(compiled),
                                  str(model_file), str(bench)],
                                 text=True, timeout=60, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT)
    assert compile_run.returncode == 0, compile_run.stdout
    assert "warning" not in compile_run.stdout.lower(), compile_run.stdout
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], text=True, timeout=60,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    edges = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("EDGE ")]

    arcs = {(arc["from"], arc["to"]): arc for arc in
            json.loads((CASES / "liberty" / "dais_inv_1.json").read_text())["arcs"]}
    for source, target in (("AL", "YL"), ("AH", "YH")):
        fall = 10 + middle(arcs[source, target]["cell_fall"])
        assert [target, "0", f"{fall:.3f}"] in edges, run.stdout


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_model_compiles_alone(tmp_path, cell):
    result = subprocess.run([tool("iverilog"), "-Wall", "-s", cell, "-o", str(tmp_path / "m"),
                             str(REPOSITORY_ROOT / "verilog" / f"{cell}.v")],
                            text=True, timeout=60, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout
    assert "warning" not in result.stdout.lower(), result.stdout
