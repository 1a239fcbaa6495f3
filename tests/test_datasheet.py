# ----------------------------------------------------------------------
# test_datasheet.py  Inputs, stress, leakage and kit comparison of datasheets
# ----------------------------------------------------------------------
import json
import re
import shutil

import pytest

from dais import char, datasheet, kit_bench, spice
from dais.stress_bench import Signal
from conftest import CASES, REPOSITORY_ROOT

CELL        = "dais_inv_1"
CHAR_CASES  = CASES / "char"
SCHEMATIC   = REPOSITORY_ROOT / "cells" / CELL / f"{CELL}.cdl"
INPUTS      = [Signal("a", low="al", high="ah")]
OUTPUTS     = [Signal("y", low="yl", high="yh"), Signal("y", full="y")]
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
    with pytest.raises(datasheet.DatasheetError, match="holds 0 figures stress_inv_1_settled at ss"):
        datasheet.stress_rows(CELL, signoff=signoff)


# ----------------------------------------------------------------------
# Rail skew of dais_lci_1 on slow A edges
# ----------------------------------------------------------------------
DRIVE_LOG = CASES / "drive" / "command.txt"


def drive_folder(root, corners, text=None):
    for corner in corners:
        folder = root / "dais" / "spec" / "lci_to_inv_1" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text if text is not None else DRIVE_LOG.read_text())
    return root


def test_drive_rows_are_read_for_each_edge_and_corner(tmp_path):
    rows = datasheet.drive_rows("dais_lci_1", drive_folder(tmp_path, ("ss", "tt")), ("dais",))
    assert [(row.edge, row.corner) for row in rows] == [("a300", "tt"), ("a300", "ss"),
                                                        ("a3600", "tt"), ("a3600", "ss")]
    assert (rows[0].rising, rows[0].falling, rows[0].headroom) == (-127.7, 100.7, 157.8)
    lines = datasheet.drive_lines(rows, datasheet.Ledger())
    body = table_rows(lines)
    assert body[2]["A edge (ns)"] == "3.60" and body[2]["dais_inv_1 headroom (mV)"] == "-387.0"
    text = "\n".join(lines)
    assert "driven from YL and YH, with 20 fF on its Y and 1 fF on each of its rails, at each A edge" in text
    assert lines[-2] == ("At ff, the 0.3 ns A edge also exceeds the stress limit when the Y of dais_inv_1 "
                         "carries 0.035 pF, and a 0.35 ns edge exceeds it with 20 fF.")


def test_only_the_converter_has_drive_rows(tmp_path):
    assert datasheet.drive_rows("dais_inv_1", drive_folder(tmp_path, ("tt",)), ("dais",)) == []


def test_a_drive_log_without_skew_fails(tmp_path):
    signoff = drive_folder(tmp_path, ("tt",), "headroom_mv = -387.0\n")
    with pytest.raises(datasheet.DatasheetError, match="holds no rail skew"):
        datasheet.drive_rows("dais_lci_1", signoff, ("dais",))


def test_a_drive_log_missing_a_figure_fails(tmp_path):
    text = DRIVE_LOG.read_text().replace("a3600_cell_headroom_mv = -387.0\n", "")
    with pytest.raises(datasheet.DatasheetError, match="lacks a figure of a3600"):
        datasheet.drive_rows("dais_lci_1", drive_folder(tmp_path, ("tt",), text), ("dais",))


def test_a_figure_of_no_edge_is_not_taken_for_one(tmp_path):
    text = DRIVE_LOG.read_text() + "ax_skew_rise_ps = 1.0\n"
    rows = datasheet.drive_rows("dais_lci_1", drive_folder(tmp_path, ("tt",), text), ("dais",))
    assert [row.edge for row in rows] == ["a300", "a3600"]


def test_a_garbled_drive_figure_fails(tmp_path):
    text = DRIVE_LOG.read_text().replace("a300_skew_fall_ps = 100.7", "a300_skew_fall_ps = none")
    with pytest.raises(datasheet.DatasheetError, match="lacks a figure of a300"):
        datasheet.drive_rows("dais_lci_1", drive_folder(tmp_path, ("tt",), text), ("dais",))


# ----------------------------------------------------------------------
# Stimulus and Liberty limits
# ----------------------------------------------------------------------
def test_stimulus_names_the_rail_edges_and_both_load_extremes():
    text = datasheet.stimulus(INPUTS, OUTPUTS)
    assert "ideal ramps of 0.02 and 0.3 ns (0 to 100 %)" in text
    assert "with 20 fF on Y and 1 fF on each rail and with 1 fF on Y and 10 fF on each rail" in text


def test_stimulus_of_a_full_swing_input_names_the_pad_edges_and_rail_loads():
    text = datasheet.stimulus([Signal("a", full="a")], [Signal("y", low="yl", high="yh")])
    assert "ideal ramps of 0.3, 2.28 and 3.6 ns" in text and "1 and 10 fF on each rail" in text


def limit_data(yl, yh, transitions=(2.4, 2.4)):
    pins = {"AL": {"direction": "input"}, "AH": {"direction": "input"},
            "YL": {"direction": "output", "max_capacitance": yl},
            "YH": {"direction": "output", "max_capacitance": yh},
            "Y": {"direction": "output", "max_capacitance": 0.05}}
    for name, value in zip(("AL", "AH"), transitions):
        if value is not None:
            pins[name]["max_transition"] = value
    return {"pins": pins}


@pytest.mark.parametrize("yl, yh", [(0.12, 0.1), (0.1, 0.12)])
def test_limits_take_y_and_the_larger_rail_in_either_order(yl, yh):
    assert datasheet.limits_text(limit_data(yl, yh, (0.6, 2.4))) == (0.05, 0.12, 2.4)


def test_a_cell_without_a_stated_transition_states_no_limits():
    assert datasheet.limits_text(limit_data(0.12, 0.12, (None, None))) is None


def test_load_rows_follow_the_stress_rows_with_their_limits():
    run = datasheet.Run("signoff run signoff/dais.toml", "2026-12-23", "values.csv")
    stress = [datasheet.StressRow("transient headroom", "tt", 150.2, "at least 0", run)]
    load = [datasheet.StressRow("transient headroom", "ff", -115.5, "at least 0", run)]
    lines = datasheet.stress_section(stress, datasheet.Ledger(), load, (0.07, 0.12, 2.4), "stimulus")
    body = table_rows(lines)
    assert [(row["bench"], row["corner"], row["figure (mV)"]) for row in body] == \
        [("stress", "tt", "150.2"), ("load", "ff", "-115.5")]
    assert any("a 2.4 ns transition (20 to 80 %) into 0.07 pF on Y" in line for line in lines)
    assert "stimulus" in lines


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


def generated_datasheet(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    spice.spice_from_cdl(SCHEMATIC, netlist)
    datasheet.main([CELL, "--char", str(CHAR_CASES), "--signoff", str(tmp_path / "signoff"),
                    "--runs", str(tmp_path / "runs"),
                    "--out", str(tmp_path / "doc"), "--netlist", str(netlist)])
    return (tmp_path / "doc" / f"{CELL}.md").read_text()


def test_generated_leakage_table_lists_every_state(tmp_path, pdk_root):
    text = generated_datasheet(tmp_path)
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


# ----------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------
KIT_CELL   = "sg13g2_inv_1"
KIT_ARC    = {"cell_rise": 0.171, "cell_fall": 0.153, "rise_transition": 0.149, "fall_transition": 0.112}
FIGURES    = ["area (um²)",
              *(f"{arc} {label} (ps)" for arc in ("AL to Y", "AL to YL")
                for label in ("rise delay", "fall delay", "rise transition", "fall transition")),
              "leakage A = 0 (nA)", "leakage power A = 0 (pW)", "leakage A = 1 (nA)", "leakage power A = 1 (pW)"]


def kit_data(order=1, **changes):
    leakage = [{"when": "!A", "state": {"a": 0}, "current": 0.034, "power": 40.8e-12},
               {"when": "A", "state": {"a": 1}, "current": 0.045, "power": 54.0e-12}]
    return {"cell": KIT_CELL, "corner": "tt", "vdd": 1.2, "temperature": 25, "slew": 0.15, "load": 0.035,
            "arc": {"from": "A", "to": "Y", "side": {}, **KIT_ARC}, "leakage": leakage[::order], **changes}


def harness_tt(order=1):
    data = json.loads((CHAR_CASES / "tt" / f"{CELL}.json").read_text())
    data["arcs"] = data["arcs"][::order]
    data["leakage"] = data["leakage"][::order]
    return data


def comparison(kit_root, data, kit, cell=CELL):
    """Rows of the comparison table as lists, since two columns are named run."""
    ledger = datasheet.Ledger()
    runs = [datasheet.Run(name, "date", name) for name in ("harness", "lef", "kit")]
    lines = datasheet.comparison_section(cell, INPUTS, OUTPUTS, data, runs[0], runs[1], kit, runs[2],
                                         ledger, kit_root)
    rows = [[item.strip() for item in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    cited = {run.command: str(index) for index, run in enumerate(ledger.runs, start=1)}
    return lines, rows, cited


@pytest.mark.parametrize("order", [1, -1])
def test_comparison_takes_each_figure_from_its_arc_and_state(pdk_root, order):
    _, rows, cited = comparison(pdk_root, harness_tt(order), kit_data(order))
    assert rows[0] == ["figure", CELL, "run", KIT_CELL, "run", "ratio"]
    body = {row[0]: row[1:] for row in rows[2:]}
    assert [row[0] for row in rows[2:]] == FIGURES
    harness, kit = cited["harness"], cited["kit"]
    assert body["area (um²)"] == ["108.86", cited["lef"], "5.44", "kit LEF", "20.0"]
    assert body["AL to Y rise delay (ps)"] == ["526.9", harness, "171.0", kit, "3.1"]
    assert body["AL to Y fall delay (ps)"] == ["736.5", harness, "153.0", kit, "4.8"]
    assert body["AL to Y fall transition (ps)"] == ["675.1", harness, "112.0", kit, "6.0"]
    assert body["AL to YL rise delay (ps)"] == ["145.6", harness, "171.0", kit, "0.9"]
    assert body["AL to YL rise transition (ps)"] == ["115.7", harness, "149.0", kit, "0.8"]

    # the cell's VDD and VDDH together against the kit's VDD
    assert body["leakage A = 0 (nA)"] == ["0.271", harness, "0.034", kit, "8.0"]
    assert body["leakage A = 1 (nA)"] == ["0.331", harness, "0.045", kit, "7.3"]
    assert body["leakage power A = 0 (pW)"] == ["596.9", harness, "40.8", kit, "14.6"]
    assert body["leakage power A = 1 (pW)"] == ["976.7", harness, "54.0", kit, "18.1"]


def test_a_cell_without_a_kit_equivalent_says_so(pdk_root):
    assert "dais_lci_1" not in datasheet.KIT_EQUIVALENT
    assert datasheet.kit_equivalent("dais_lci_1", [Signal("a", full="a")]) is None
    lines, rows, cited = comparison(pdk_root, harness_tt(), None, cell="dais_lci_1")
    assert lines == ["## 8 Comparison with the kit cell", "",
                     "The kit's sg13g2_stdcell library holds no cell equivalent to dais_lci_1, "
                     "so the cell is not compared with the kit.", ""]
    assert rows == [] and cited == {}


def test_every_kit_equivalent_computes_the_cells_function():
    assert datasheet.KIT_EQUIVALENT == {"dais_inv_1": "sg13g2_inv_1", "dais_nand2_1": "sg13g2_nand2_1",
                                        "dais_nor2_1": "sg13g2_nor2_1"}
    for cell, kit_cell in datasheet.KIT_EQUIVALENT.items():
        names = sorted(set(re.findall(r"[a-z]", char.FUNCTIONS[cell]["y"])))
        for state in char.legal_states([Signal(name, full=name) for name in names]):
            assert char.evaluate(kit_bench.FUNCTIONS[kit_cell], state) == char.evaluate(char.FUNCTIONS[cell]["y"], state)


@pytest.mark.parametrize("cell, kit_cell, inputs, message", [
    ("dais_nand2_1", "sg13g2_nor2_1", ["a", "b"], r"sg13g2_nor2_1 computes Y = !\(a\|b\), dais_nand2_1 Y = !\(a&b\)"),
    ("dais_inv_1", "sg13g2_nand2_1", ["a"], r"sg13g2_nand2_1 inputs \['a', 'b'\] do not match the signals \['a'\]"),
])
def test_a_kit_cell_of_another_function_fails(pdk_root, monkeypatch, cell, kit_cell, inputs, message):
    monkeypatch.setitem(datasheet.KIT_EQUIVALENT, cell, kit_cell)
    signals = [Signal(name, low=f"{name}l", high=f"{name}h") for name in inputs]
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.kit_equivalent(cell, signals)


def test_a_missing_kit_cell_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.KIT_EQUIVALENT, CELL, "nokit_inv_1")
    with pytest.raises(kit_bench.KitError, match="nokit_inv_1 is not a kit cell of the bench"):
        datasheet.main([CELL, "--char", str(CHAR_CASES), "--signoff", str(tmp_path / "signoff"),
                        "--runs", str(tmp_path / "runs"),
                        "--out", str(tmp_path / "doc")])
    assert not any((tmp_path / name).exists() for name in ("runs", "doc"))


@pytest.mark.parametrize("key, value", [("slew", 0.04), ("load", 0.07), ("vdd", 1.08), ("temperature", 125)])
def test_kit_figures_off_the_harness_point_fail(monkeypatch, key, value):
    monkeypatch.setattr(kit_bench, "liberty_data", lambda *arguments: kit_data(**{key: value}))
    with pytest.raises(datasheet.DatasheetError, match=f"the {KIT_CELL} Liberty has {key} {value}, the harness data at tt"):
        datasheet.kit_figures(KIT_CELL, harness_tt())


@pytest.mark.parametrize("figure, value", [("cell_fall", 0.0), ("rise_transition", -0.149)])
def test_a_kit_figure_that_is_not_positive_fails(pdk_root, figure, value):
    kit = kit_data()
    kit["arc"][figure] = value
    with pytest.raises(datasheet.DatasheetError, match=f"{KIT_CELL} AL to Y .* is {value}, which is not positive"):
        comparison(pdk_root, harness_tt(), kit)


def test_a_missing_kit_leakage_state_fails(pdk_root):
    kit = kit_data()
    kit["leakage"] = kit["leakage"][:1]
    with pytest.raises(datasheet.DatasheetError, match=f"{CELL} has 1 and {KIT_CELL} 0 leakage states AL&AH at tt"):
        comparison(pdk_root, harness_tt(), kit)


def test_a_missing_harness_arc_fails(pdk_root):
    data = harness_tt()
    data["arcs"] = [arc for arc in data["arcs"] if arc["to"] != "Y"]
    with pytest.raises(datasheet.DatasheetError, match="the harness data at tt hold no arc AL to Y"):
        comparison(pdk_root, data, kit_data())


def test_generated_comparison_cites_the_kit_liberty(tmp_path, pdk_root):
    text = generated_datasheet(tmp_path)
    kit = kit_bench.liberty_data(KIT_CELL, "tt")

    rows = [[item.strip() for item in line.strip().strip("|").split("|")]
            for line in section(text, "Comparison with the kit cell") if line.startswith("|")][2:]
    assert [row[0] for row in rows] == FIGURES
    runs = {row["run"]: row for row in table_rows(section(text, "Runs"))}
    for row in rows[1:]:
        assert runs[row[2]]["output"].endswith(f"char/tt/{CELL}.json")
        assert runs[row[4]]["output"] == "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        assert runs[row[4]]["command"] == f"`kit Liberty of {KIT_CELL}`"
    assert runs[rows[0][2]]["output"] == f"lef/{CELL}.lef"
    assert rows[1][3] == f"{kit['arc']['cell_rise'] * 1e3:.1f}"
    assert rows[-2][3] == f"{kit['leakage'][1]['current']:.3f}"
    assert rows[-1][3] == f"{kit['leakage'][1]['power'] * 1e12:.1f}"
    assert "## 9 Runs" in text.splitlines()


def flat_arc(source, target, rise, fall):
    size = len(char.SLEWS)
    return {"from": source, "to": target,
            "cell_rise": [[rise] * size for _ in range(size)],
            "cell_fall": [[fall] * size for _ in range(size)]}


def test_skew_table_names_the_input_pair_of_each_row():
    data = {"corner": "tt", "arcs": [flat_arc("AL", "YL", 0.30, 0.40), flat_arc("AH", "YH", 0.25, 0.45),
                                     flat_arc("BL", "YL", 0.20, 0.40), flat_arc("BH", "YH", 0.30, 0.35)]}
    lines = datasheet.skew_section([data], ["run"], datasheet.Ledger())
    rows = [line for line in lines if line.startswith("| AL") or line.startswith("| BL")]
    assert [row.split("|")[1:4] for row in rows] == [[" AL and AH ", " YL to YH ", " tt     "],
                                                     [" BL and BH ", " YL to YH ", " tt     "]]
    assert "50.0" in rows[0] and "-50.0" in rows[0]
    assert "-100.0" in rows[1] and "50.0" in rows[1]


# ----------------------------------------------------------------------
# Pins and conditions
# ----------------------------------------------------------------------
def pin_text(cell, inputs, outputs):
    directions = {"a": "I", "yl": "O", "yh": "O", "y": "O", "vss": "B", "vdd": "B", "vddh": "B"}
    corners = [{"corner": "tt", "vdd": 1.2}, {"corner": "ss", "vdd": 1.08}]
    return "\n".join(datasheet.pin_section(cell, directions, inputs, outputs, corners,
                                             ["run 1", "run 2"], datasheet.Ledger()))


def test_every_cell_is_specified_at_the_three_corners_only():
    text = pin_text(CELL, [Signal("a", full="a")], [Signal("y", low="yl", high="yh")])
    assert ("specified at the corners tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C) "
            "with VDDH at twice VDD, and at no other crossing") in text
    assert "exceed" not in text and "must be driven" not in text


def test_lci_names_its_drivers_and_its_failing_crossing():
    text = pin_text("dais_lci_1", [Signal("a", full="a")], [Signal("y", low="yl", high="yh")])
    assert "A must be driven by the pad or a full-swing block port." in text
    assert "At slow devices, 1.08 V and -40 C, a 300 ps input edge exceeds the stress limit." in text
    assert text.index("must be driven") < text.index("The supplies take")


def test_nand_names_its_failing_crossing():
    text = pin_text("dais_nand2_1", [Signal("a", full="a")], [Signal("y", low="yl", high="yh")])
    assert "At typical devices, 1.32 V and -40 C, 10 ps input edges exceed the stress limit." in text


# ----------------------------------------------------------------------
# Configurations with locked limits
# ----------------------------------------------------------------------
def test_included_rows_and_corners_join_the_configuration():
    settings, corners = datasheet.configuration("dais")
    assert corners == ["tt", "ss"]
    assert "stress_inv_1_headroom" in [row["name"] for row in settings["spec"]]
    settings, corners = datasheet.configuration("dais_ff")
    assert corners == ["tt", "ss", "ff"]
    assert "stress_nor2_1_forward" in [row["name"] for row in settings["spec"]]


def test_a_missing_included_file_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dais.toml").write_text('include = "signoff/gone.limits.toml"\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="includes signoff/gone.limits.toml, which does not exist"):
        datasheet.configuration("dais")
