# ----------------------------------------------------------------------
# test_leakage_bench.py  Worst picks and failures of the leakage bench
# ----------------------------------------------------------------------
import pytest

from dais import leakage_bench, ngspice

from conftest import REPOSITORY_ROOT

INVERTER = REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl"


def entry(when, vdd, vddh, vss):
    return {"when": when, "currents": {"VDD": vdd, "VDDH": vddh, "VSS": vss}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    entries = [entry("!AL&!AH", -0.9, 0.3, 0.1), entry("AL&AH", 0.2, 0.5, 1.1)]
    if order:
        entries.reverse()
    chosen = leakage_bench.worst(entries)
    assert chosen["VDD"] == (pytest.approx(0.9), "!AL&!AH")
    assert chosen["VDDH"] == (pytest.approx(0.5), "AL&AH")
    assert chosen["VSS"] == (pytest.approx(1.1), "AL&AH")
    assert leakage_bench.figures(chosen)["max_na"] == "1.1000"


def test_a_current_just_past_the_row_limit_is_reported_as_such():
    chosen = leakage_bench.worst([entry("AL&AH", 0.2, 1.0001, 0.3)])
    assert float(leakage_bench.figures(chosen)["max_na"]) > 1.0


def test_no_state_fails():
    with pytest.raises(leakage_bench.BenchError, match="no input state"):
        leakage_bench.worst([])


def test_no_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="no model header"):
        leakage_bench.main(["dais_inv_1", "--netlist", str(INVERTER), "--out", str(tmp_path), "--vdd", "1.2"])


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="no run folder"):
        leakage_bench.main(["dais_inv_1", "--netlist", str(INVERTER)])


def test_a_failing_simulation_exits_non_zero(tmp_path, pdk_root, run_module):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_nokit\n"
                      ".param vdd=1.2\n")
    result = run_module("dais.leakage_bench", "dais_inv_1", "--netlist", INVERTER, "--header", header,
                        "--vdd", "1.2", "--out", tmp_path / "run")
    assert result.returncode != 0
    assert "leakage_bench: " in result.stderr
    assert "max_na" not in result.stdout
