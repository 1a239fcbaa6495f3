# ----------------------------------------------------------------------
# test_datasheet.py  Inputs, stress rows and leakage table of datasheets
# ----------------------------------------------------------------------
import json
import shutil

import pytest

from dais import datasheet, spice
from dais.stress_bench import Signal
from conftest import CASES, REPOSITORY_ROOT

CELL        = "dais_inv_1"
CHAR_CASES  = CASES / "char"
SCHEMATIC   = REPOSITORY_ROOT / "cells" / CELL / f"{CELL}.cdl"
INPUTS      = [Signal("a", low="al", high="ah")]
STATES      = ("A = 0", "A = 1")
LEAK_SETS   = (("tt", "25"), ("tt", "125"), ("ss", "25"), ("ss", "125"))


def section(text, title):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("## ") and line.endswith(title))
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    return lines[start:end]


def table_rows(lines):
    rows = [[item.strip() for item in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    heading, body = rows[0], rows[2:]
    return [dict(zip(heading, row)) for row in body]


def char_folder(root, corners=("tt", "ss")):
    for corner in corners:
        (root / corner).mkdir(parents=True)
        shutil.copy(CHAR_CASES / corner / f"{CELL}.json", root / corner)
    return root


def signoff_folder(root, name, source):
    folder = root / name / "spec"
    folder.mkdir(parents=True)
    shutil.copy(source, folder / "values.csv")
    return root


# ----------------------------------------------------------------------
# Harness data
# ----------------------------------------------------------------------
@pytest.mark.parametrize("present", [("tt",), ("ss",), ()])
def test_a_missing_json_fails(tmp_path, present):
    char = char_folder(tmp_path / "char", present)
    missing = next(corner for corner in ("tt", "ss") if corner not in present)
    with pytest.raises(datasheet.DatasheetError, match=rf"no .*{missing}/{CELL}.json, run make char"):
        datasheet.main([CELL, "--char", str(char), "--out", str(tmp_path / "doc"),
                        "--runs", str(tmp_path / "runs"), "--signoff", str(tmp_path / "signoff")])
    assert not (tmp_path / "doc").exists()
    assert not (tmp_path / "runs").exists()


def test_cli_without_json_exits_non_zero(tmp_path, run_module):
    result = run_module("dais.datasheet", CELL, "--char", tmp_path / "char", "--out", tmp_path / "doc")
    assert result.returncode != 0
    assert "datasheet: no " in result.stderr and "run make char" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_json_of_another_corner_fails(tmp_path):
    char = char_folder(tmp_path / "char")
    data = json.loads((char / "ss" / f"{CELL}.json").read_text())
    (char / "ss" / f"{CELL}.json").write_text(json.dumps({**data, "corner": "tt"}))
    with pytest.raises(datasheet.DatasheetError, match="holds dais_inv_1 at tt"):
        datasheet.harness_data(CELL, "ss", char)


# ----------------------------------------------------------------------
# Stress rows
# ----------------------------------------------------------------------
def test_missing_stress_files_read_not_run(tmp_path):
    rows = datasheet.stress_rows(CELL, signoff=tmp_path)
    assert [(row.label, row.corner) for row in rows] == [
        (label, corner) for label in ("transient headroom", "settled headroom", "junction forward bias")
        for corner in ("tt", "ss", "ff")]
    assert all(row.value is None and row.run is None for row in rows)

    body = table_rows(datasheet.stress_section(rows, datasheet.Ledger()))
    assert len(body) == 9
    assert all(row["figure (mV)"] == "not run" and row["run"] == "not run" for row in body)


def test_stress_figures_are_read_where_the_run_was_made(tmp_path):
    signoff = signoff_folder(tmp_path, "dais", CHAR_CASES / "values.csv")
    rows = datasheet.stress_rows(CELL, signoff=signoff)
    figures = {(row.label, row.corner): row.value for row in rows}
    assert figures[("transient headroom", "tt")] == 150.2
    assert figures[("junction forward bias", "ss")] == 165.7
    assert figures[("settled headroom", "ff")] is None

    ledger = datasheet.Ledger()
    body = table_rows(datasheet.stress_section(rows, ledger))
    assert [row["run"] for row in body if row["corner"] == "ff"] == ["not run"] * 3
    assert {row["run"] for row in body if row["corner"] != "ff"} == {"1"}
    assert ledger.runs[0].command == "signoff run signoff/dais.toml"


def test_a_stress_file_without_a_row_fails(tmp_path):
    signoff = signoff_folder(tmp_path, "dais", CHAR_CASES / "values_short.csv")
    with pytest.raises(datasheet.DatasheetError, match="holds 0 figures stress_settled at ss"):
        datasheet.stress_rows(CELL, signoff=signoff)


# ----------------------------------------------------------------------
# Leakage table
# ----------------------------------------------------------------------
def leakage_sets(drop=None):
    sets = []
    for corner, temperature in LEAK_SETS:
        entries = [{"when": when, "currents": {"VDD": 0.1, "VDDH": 0.2, "VSS": 0.3}}
                   for when in ("!AL&!AH", "AL&AH") if (corner, temperature, when) != drop]
        sets.append((corner, int(temperature), entries, datasheet.Run("run", "date", "output")))
    return sets


def test_leakage_table_lists_every_state_of_hand_data():
    body = table_rows(datasheet.leakage_section(INPUTS, leakage_sets(), datasheet.Ledger()))
    assert [(row["state"], row["corner"], row["temperature (C)"]) for row in body] == [
        (state, corner, temperature) for state in STATES for corner, temperature in LEAK_SETS]


def test_a_missing_leakage_state_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss at 125 C has 0 leakage states AL&AH"):
        datasheet.leakage_section(INPUTS, leakage_sets(drop=("ss", "125", "AL&AH")), datasheet.Ledger())


def test_generated_leakage_table_lists_every_state(tmp_path, pdk_root):
    netlist = tmp_path / f"{CELL}.spice"
    spice.spice_from_cdl(SCHEMATIC, netlist)
    datasheet.main([CELL, "--char", str(CHAR_CASES), "--signoff", str(tmp_path / "signoff"),
                    "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc"), "--netlist", str(netlist)])
    text = (tmp_path / "doc" / f"{CELL}.md").read_text()
    assert "Datasheet generated by python3 -m dais.datasheet" in text.splitlines()[1]

    body = table_rows(section(text, "Leakage"))
    assert sorted((row["state"], row["corner"], row["temperature (C)"]) for row in body) == sorted(
        (state, corner, temperature) for state in STATES for corner, temperature in LEAK_SETS)
    for row in body:
        for supply in ("VDD (nA)", "VDDH (nA)", "VSS (nA)"):
            float(row[supply])

    # own runs at the temperatures the harness lacks, and hotter leaks more
    runs = {row["run"] for row in body if (row["corner"], row["temperature (C)"]) in (("tt", "125"), ("ss", "25"))}
    assert (tmp_path / "runs" / CELL / "tt_125C" / "results.txt").is_file()
    assert (tmp_path / "runs" / CELL / "ss_25C" / "results.txt").is_file()
    assert len(runs) == 2
    high = {(row["state"], row["corner"], row["temperature (C)"]): float(row["VDDH (nA)"]) for row in body}
    for state in STATES:
        assert high[(state, "tt", "125")] > 5 * high[(state, "tt", "25")]
        assert high[(state, "ss", "125")] > 5 * high[(state, "ss", "25")]

    stress = table_rows(section(text, "Stress"))
    assert stress and all(row["figure (mV)"] == "not run" for row in stress)


def test_own_leakage_run_repeats_the_harness_at_its_corner(tmp_path, pdk_root):
    harness = REPOSITORY_ROOT / "build" / "char" / "tt" / f"{CELL}.json"
    netlist = REPOSITORY_ROOT / "build" / "extracted" / f"{CELL}.spice"
    for path in (harness, netlist):
        if not path.is_file():
            pytest.fail(f"{path} does not exist, run make char")
    expected = {entry["when"]: entry["currents"] for entry in json.loads(harness.read_text())["leakage"]}
    entries = datasheet.leakage_run(CELL, "tt", 25, netlist, tmp_path / "tt_25C")
    assert [entry["when"] for entry in entries] == list(expected)
    for entry in entries:
        assert entry["currents"] == pytest.approx(expected[entry["when"]], rel=1e-3)
