# ----------------------------------------------------------------------
# test_kit_bench.py  Kit cell bench and its Liberty cross-check
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from dais import char, kit_bench, liberty, spice
from conftest import CASES

KIT_CASES   = CASES / "kit"
INVERTER    = "sg13g2_inv_1"
KIT_CELLS   = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")
MEASURED    = {"cell_rise": 0.17, "cell_fall": 0.15, "rise_transition": 0.15, "fall_transition": 0.11}


def kit_cell(function="!a", inputs=("a",)):
    """A kit cell written out in the test, so that no kit is read."""
    return kit_bench.KitCell("nokit_cell", ["y", *inputs, "vdd", "vss"], list(inputs), "y", function,
                             Path("nokit.spice"))


def results(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    return char.read_results(path)


def inverter_results(tmp_path, old=None, new=""):
    text = (KIT_CASES / "inverter.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return results(tmp_path, text)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
def test_a_cell_outside_the_bench_fails():
    with pytest.raises(kit_bench.KitError, match="nokit_nand2 is not a kit cell of the bench"):
        kit_bench.load("nokit_nand2")


def test_a_cell_missing_from_the_kit_fails(pdk_root, monkeypatch):
    monkeypatch.setitem(kit_bench.FUNCTIONS, "nokit_nand2", "!(a&b)")
    with pytest.raises(spice.NetlistError, match="no subcircuit nokit_nand2"):
        kit_bench.load("nokit_nand2")


def test_cli_with_a_missing_cell_exits_non_zero(tmp_path, run_module):
    result = run_module("dais.kit_bench", "nokit_nand2", "--out", tmp_path / "kit")
    assert result.returncode != 0
    assert "kit_bench: nokit_nand2 is not a kit cell of the bench" in result.stderr
    assert not (tmp_path / "kit").exists()


@pytest.mark.parametrize("name, ports, side", [
    ("sg13g2_inv_1",   ["y", "a", "vdd", "vss"],      {}),
    ("sg13g2_nand2_1", ["y", "a", "b", "vdd", "vss"], {"b": True}),
    ("sg13g2_nor2_1",  ["y", "a", "b", "vdd", "vss"], {"b": False}),
])
def test_the_first_input_switches_with_the_other_non_controlling(pdk_root, name, ports, side):
    cell = kit_bench.load(name)
    assert cell.ports == ports and cell.output == "y"
    assert kit_bench.side_state(cell) == side


@pytest.mark.parametrize("function, count", [("b", 0), ("(a&b)|(!a&!b)", 2)])
def test_a_first_input_without_one_side_state_fails(function, count):
    with pytest.raises(kit_bench.KitError, match=f"under {count} states"):
        kit_bench.side_state(kit_cell(function, ("a", "b")))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def test_deck_takes_the_ramp_and_thresholds_of_the_harness(tmp_path):
    cell = kit_cell("!(a&b)", ("a", "b"))
    text = kit_bench.deck_text(cell, tmp_path / "header.spice", 1.2, {"b": True})
    first, second, stop = char.timeline(kit_bench.WINDOW, 0.15, 0.035)
    assert text.splitlines()[0] == "nokit_cell kit cell bench"
    assert f"edge = {char.ramp(0.15)!r}" in text and f"load = {0.035e-12!r}" in text
    assert f"tran {char.TMAX!r} {stop!r} 0 {char.TMAX!r}" in text
    assert "alterparam swing_a = 1.2" in text and "alterparam base_b = 1.2" in text
    assert (f"meas tran d_first trig v(a) val=0.6 rise=1 td={first!r} "
            f"targ v(y) val=0.6 fall=1 td={first!r}") in text
    assert (f"meas tran t_first trig v(y) val=0.96 fall=1 td={first!r} "
            f"targ v(y) val=0.24 fall=1 td={first!r}") in text
    assert (f"meas tran t_second trig v(y) val=0.24 rise=1 td={second!r} "
            f"targ v(y) val=0.96 rise=1 td={second!r}") in text
    assert [line for line in text.splitlines() if line.startswith("echo") and "leak_" in line] == [
        f'echo "leak_{state} i_vvdd $&i_vvdd" >> results.txt' for state in ("00", "01", "10", "11")]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def test_an_inverting_cell_rises_on_the_second_edge(tmp_path):
    data = kit_bench.assemble(kit_cell(), "tt", 1.2, {}, inverter_results(tmp_path))
    assert data["arc"]["cell_rise"] == pytest.approx(0.1712)
    assert data["arc"]["cell_fall"] == pytest.approx(0.1535)
    assert data["arc"]["rise_transition"] == pytest.approx(0.1488)
    assert data["arc"]["fall_transition"] == pytest.approx(0.1125)
    assert [(entry["when"], entry["state"]) for entry in data["leakage"]] == [("!A", {"a": 0}), ("A", {"a": 1})]
    assert [entry["current"] for entry in data["leakage"]] == pytest.approx([0.0339, 0.0451])


def test_a_non_inverting_cell_rises_on_the_first_edge(tmp_path):
    data = kit_bench.assemble(kit_cell("a"), "tt", 1.2, {}, inverter_results(tmp_path))
    assert data["arc"]["cell_rise"] == pytest.approx(0.1535)
    assert data["arc"]["cell_fall"] == pytest.approx(0.1712)
    assert data["arc"]["rise_transition"] == pytest.approx(0.1125)


@pytest.mark.parametrize("old, new, message", [
    ("arc d_second 1.71200E-10\n", "", "no measurement d_second"),
    ("leak_1 i_vvdd -4.51000E-11\n", "", "no leakage of state A"),
    ("arc t_first 1.12500E-10", "arc t_first -1.12500E-10", "fall_transition is -0.1125 ns"),
    ("leak_0 i_vvdd -3.39000E-11", "leak_0 i_vvdd 3.39000E-11", "leakage of state !A is -0.0339 nA"),
    ("leak_1 i_vvdd", "leak_2 i_vvdd", "no leakage of state A"),
])
def test_a_missing_or_wrong_measurement_fails(tmp_path, old, new, message):
    values = inverter_results(tmp_path, old, new)
    with pytest.raises(kit_bench.KitError, match=message):
        kit_bench.assemble(kit_cell(), "tt", 1.2, {}, values)


def test_an_unknown_key_fails(tmp_path):
    values = results(tmp_path, (KIT_CASES / "inverter.txt").read_text() + "leak_2 i_vvdd -1E-11\n")
    with pytest.raises(kit_bench.KitError, match="unknown keys leak_2"):
        kit_bench.assemble(kit_cell(), "tt", 1.2, {}, values)


@pytest.mark.parametrize("old, new", [("1.71200E-10", "failed"), ("1.71200E-10", "1.7E-10 s")])
def test_a_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(char.CharError):
        inverter_results(tmp_path, old, new)


# ----------------------------------------------------------------------
# Liberty lookup
# ----------------------------------------------------------------------
TABLE = liberty.Table([0.1, 0.2], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])


@pytest.mark.parametrize("slew, load, value", [
    (0.1, 0.01, 1.0), (0.2, 0.01, 3.0), (0.1, 0.03, 2.0), (0.2, 0.03, 5.0),
    (0.15, 0.02, 2.75), (0.1, 0.02, 1.5), (0.15, 0.01, 2.0),
])
def test_lookup_is_bilinear_with_slew_on_the_rows(slew, load, value):
    assert liberty.lookup(TABLE, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load, message", [(0.2001, 0.02, "slew 0.2001"), (0.15, 0.0099, "load 0.0099")])
def test_lookup_just_outside_the_table_fails(slew, load, message):
    with pytest.raises(liberty.LibertyError, match=f"{message} lies outside"):
        liberty.lookup(TABLE, slew, load)


def test_liberty_slews_follow_the_thresholds_of_each_edge(pdk_root):
    # cell_rise follows the falling input (20 to 80 %), cell_fall the rising one (10 to 90 %)
    figures = kit_bench.liberty_figures(INVERTER, path=KIT_CASES / "thresholds.lib")
    assert figures == pytest.approx({"cell_rise": 0.15, "cell_fall": 1.2,
                                     "rise_transition": 0.3, "fall_transition": 0.2})


def test_liberty_slews_follow_the_derating(pdk_root, tmp_path):
    path = tmp_path / "derated.lib"
    path.write_text((KIT_CASES / "thresholds.lib").read_text()
                    .replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    figures = kit_bench.liberty_figures(INVERTER, path=path)
    assert figures == pytest.approx({"cell_rise": 0.075, "cell_fall": 1.1,
                                     "rise_transition": 0.6, "fall_transition": 0.4})


@pytest.mark.parametrize("old, new, error, message", [
    ("slew_derate_from_library : 1;", "", liberty.LibertyError, "slew_derate_from_library is None"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", kit_bench.KitError,
     "input_threshold_pct_rise is 40"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     liberty.LibertyError, "indexes total_output_net_capacitance by input_net_transition"),
    ("cell (sg13g2_inv_1)", "cell (nokit_inv_1)", liberty.LibertyError, "0 cells sg13g2_inv_1"),
    ("nom_temperature : 25;", "nom_temperature : 125;", kit_bench.KitError, "nom_temperature is 125"),
    ('values ("0.4, 0.4", "0.4, 0.4");', 'values ("0.4, 0.4");', liberty.LibertyError, "do not fill 2 by 2"),
])
def test_a_liberty_the_check_cannot_read_fails(pdk_root, tmp_path, old, new, error, message):
    text = (KIT_CASES / "thresholds.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(error, match=message):
        kit_bench.liberty_figures(INVERTER, path=path)


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------
@pytest.mark.parametrize("departure, faults", [(0.19, 0), (-0.19, 0), (0.201, 4), (-0.201, 4), (1.0, 4), (-0.5, 4)])
def test_a_figure_just_past_the_agreement_fails(departure, faults):
    reference = {figure: value / (1 + departure) for figure, value in MEASURED.items()}
    found = kit_bench.disagreements(MEASURED, reference)
    assert len(found) == faults
    assert all(f"{departure * 100:+.1f} % from the Liberty" in fault for fault in found)


@pytest.mark.parametrize("rise, fall", [(0.16, 0.15), (0.15, 0.16)])
def test_rise_and_fall_in_the_opposite_order_fail_either_way(rise, fall):
    measured = {**MEASURED, "cell_rise": rise, "cell_fall": fall}
    reference = {**MEASURED, "cell_rise": fall, "cell_fall": rise}
    assert kit_bench.disagreements(measured, reference) == [
        "cell_rise and cell_fall are in the opposite order to the Liberty's"]
    assert kit_bench.disagreements(measured, measured) == []


@pytest.mark.parametrize("value", [None, 0.0, -0.1, "0.17"])
def test_a_missing_or_wrong_figure_fails(value):
    with pytest.raises(kit_bench.KitError, match="the run gives cell_rise"):
        kit_bench.disagreements({**MEASURED, "cell_rise": value}, MEASURED)


# ----------------------------------------------------------------------
# Against the kit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", KIT_CELLS)
def test_bench_agrees_with_the_kit_liberty(tmp_path, pdk_root, name):
    data = kit_bench.run(name, "tt", tmp_path)
    assert json.loads(kit_bench.figures_path(name, "tt", tmp_path).read_text()) == data
    assert (data["slew"], data["load"], data["vdd"], data["temperature"]) == (0.15, 0.035, 1.2, 25)
    assert len(data["leakage"]) == 2 ** len(kit_bench.load(name).inputs)

    reference = kit_bench.liberty_figures(name, "tt")
    assert kit_bench.disagreements(data["arc"], reference) == []


def test_cli_prints_the_liberty_beside(tmp_path, run_module, pdk_root):
    result = run_module("dais.kit_bench", INVERTER, "--out", tmp_path, "--liberty")
    assert result.returncode == 0, result.stderr
    assert "Liberty: agrees within 20%" in result.stdout
    assert (tmp_path / INVERTER / "tt" / "results.txt").is_file()


# ----------------------------------------------------------------------
# Liberty leakage
# ----------------------------------------------------------------------
NAND = "sg13g2_nand2_1"


def test_liberty_leakage_is_the_state_power_over_vdd(pdk_root):
    entries = kit_bench.liberty_leakage(NAND, path=KIT_CASES / "leakage.lib")
    assert [entry["when"] for entry in entries] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    # 49.0589 pW at 1.2 V is 40.88 pA
    assert entries[0]["power"] == pytest.approx(49.0589e-12)
    assert entries[0]["current"] == pytest.approx(0.040882, rel=1e-4)
    assert entries[3]["current"] == pytest.approx(164.789 / 1.2 * 1e-3, rel=1e-6)


def test_the_kit_liberty_gives_every_state_of_the_three_cells(pdk_root):
    for name in kit_bench.FUNCTIONS:
        entries = kit_bench.liberty_leakage(name)
        assert len(entries) == 2 ** len(kit_bench.load(name).inputs)
        assert all(entry["power"] > 0 for entry in entries)


@pytest.mark.parametrize("old, new, message", [
    ('"A*B&!Y"', '"A*B&Y"', "gives an output that the function does not"),
    ('"A*!B"', '"A*!C"', "is not a state of the inputs"),
    ('"A*!B"', '"A*A"', "is not a state of the inputs"),
    ('"A*!B"', '"A"', "leaves out an input"),
    ('"A*!B"', '"!!A*B"', "is not a state of the inputs"),
    ('"1pW"', '"1pF"', "is not a power unit"),
    ('value : 43.355;', 'value : 0;', "which is not positive"),
    ('when : "A*!B";', 'when : "!A&!B";', "two leakage groups give the state !A&!B"),
])
def test_a_garbled_liberty_leakage_fails(pdk_root, tmp_path, old, new, message):
    text = (KIT_CASES / "leakage.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(kit_bench.KitError, match=message):
        kit_bench.liberty_leakage(NAND, path=path)
