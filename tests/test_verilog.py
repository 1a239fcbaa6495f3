# ----------------------------------------------------------------------
# test_verilog.py  Generated Verilog models and their truth tables
# ----------------------------------------------------------------------
import itertools
import shutil
import subprocess

import pytest

from conftest import REPOSITORY_ROOT
from dais.verilog import CELLS

LEVELS = "01xz"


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


def test_one_failure_fails_the_run(tmp_path, run_module):
    result = run_module("dais.verilog", "--out", tmp_path, "dais_tap", "dais_nand9_1")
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


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_model_compiles_alone(tmp_path, cell):
    result = subprocess.run([tool("iverilog"), "-Wall", "-s", cell, "-o", str(tmp_path / "m"),
                             str(REPOSITORY_ROOT / "verilog" / f"{cell}.v")],
                            text=True, timeout=60, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout
    assert "warning" not in result.stdout.lower(), result.stdout
