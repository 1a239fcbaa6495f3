# ----------------------------------------------------------------------
# test_char.py  Plan, results and tables of the characterisation harness
# ----------------------------------------------------------------------
import pytest

from dais import char, spice
from dais.stress_bench import Signal, signals
from conftest import CASES, REPOSITORY_ROOT

CHAR_CASES = CASES / "char"
INVERTER   = REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl"

RAILS_A    = Signal("a", low="al", high="ah")
RAILS_B    = Signal("b", low="bl", high="bh")
FULL_A     = Signal("a", full="a")


def inverter():
    circuit = spice.read_netlist(INVERTER, "dais_inv_1")
    directions = spice.pin_directions(INVERTER, "dais_inv_1")
    inputs = signals(circuit.ports, directions, "I")
    outputs = signals(circuit.ports, directions, "O")
    input_pins = [pin for signal in inputs for pin in char.pins_of(signal)]
    output_pins = [pin for signal in outputs for pin in char.pins_of(signal)]
    return inputs, outputs, input_pins, output_pins


def output_pin(name):
    _, _, _, output_pins = inverter()
    return next(pin for pin in output_pins if pin.name == name)


@pytest.fixture
def nand(monkeypatch):
    monkeypatch.setitem(char.FUNCTIONS, "dais_nand2_1", {"y": "!(a & b)"})
    return "dais_nand2_1"


# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------
def test_evaluate_follows_the_operators():
    assert char.evaluate("!a", {"a": False}) is True
    assert char.evaluate("!(a & b)", {"a": True, "b": True}) is False
    assert char.evaluate("a | b", {"a": False, "b": True}) is True


def test_a_function_naming_an_unknown_signal_fails():
    with pytest.raises(char.LogicError, match=r"unknown signals \['c'\]"):
        char.evaluate("!(a & c)", {"a": True, "b": True})


# ----------------------------------------------------------------------
# Cases and states
# ----------------------------------------------------------------------
def test_inverter_has_one_case_and_two_states():
    inputs, _, _, _ = inverter()
    assert inputs == [RAILS_A]
    assert char.cases("dais_inv_1", inputs) == [char.Case(RAILS_A, ())]
    assert list(char.legal_states(inputs)) == [{"a": False}, {"a": True}]


def test_nand_side_input_is_held_high(nand):
    inputs = [RAILS_A, RAILS_B]
    assert char.cases(nand, inputs) == [char.Case(RAILS_A, (("b", True),)),
                                        char.Case(RAILS_B, (("a", True),))]
    assert list(char.legal_states(inputs)) == [{"a": False, "b": False}, {"a": False, "b": True},
                                               {"a": True, "b": False}, {"a": True, "b": True}]


def test_nand_case_tag_names_the_side_state(nand):
    case = char.cases(nand, [RAILS_A, RAILS_B])[0]
    assert char.tag(case) == "a_b1"


# ----------------------------------------------------------------------
# Liberty names
# ----------------------------------------------------------------------
@pytest.mark.parametrize("output, related, function", [
    ("yl", ["al"], "!AL"),
    ("yh", ["ah"], "!AH"),
    ("y",  ["al"], "!AL"),
])
def test_inverter_outputs_relate_to_their_own_rail(output, related, function):
    pin = output_pin(output)
    assert char.related_inputs(pin, [RAILS_A]) == related
    assert char.liberty_function("!a", pin, [RAILS_A]) == function


@pytest.mark.parametrize("output, function", [
    ("yl", "!(AL & BL)"),
    ("yh", "!(AH & BH)"),
    ("y",  "!(AL & BL)"),
])
def test_nand_function_uses_the_rails_of_each_output(output, function):
    assert char.liberty_function("!(a & b)", output_pin(output), [RAILS_A, RAILS_B]) == function


def test_a_full_swing_input_relates_to_every_output():
    for output in ("yl", "yh", "y"):
        assert char.related_inputs(output_pin(output), [FULL_A]) == ["a"]
        assert char.liberty_function("!a", output_pin(output), [FULL_A]) == "!A"


@pytest.mark.parametrize("state, expected", [
    ({"a": False}, "!AL&!AH"),
    ({"a": True},  "AL&AH"),
])
def test_when_of_the_inverter(state, expected):
    assert char.when(state, [RAILS_A]) == expected


def test_when_of_a_nand_state():
    assert char.when({"a": True, "b": False}, [RAILS_A, RAILS_B]) == "AL&AH&!BL&!BH"
    assert char.when({"a": False, "b": True}, [FULL_A, RAILS_B]) == "!A&BL&BH"


# ----------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------
def test_results_are_read_by_key_and_name():
    values = char.read_results(CHAR_CASES / "good.txt")
    assert values == {"a_s0_l0": {"d_al_yl_first": 1.92598e-11, "t_al_yl_first": 1.53148e-11},
                      "leak_0": {"i_vvddh": -2.91854e-10}}


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(char.CharError, match="ngspice wrote no"):
        char.read_results(tmp_path / "results.txt")


@pytest.mark.parametrize("name, message", [
    ("empty_value.txt",  r"empty_value.txt:2: unparsed line"),
    ("extra_field.txt",  r"extra_field.txt:1: unparsed line"),
    ("not_a_number.txt", r"not_a_number.txt:2: measurement a_s0_l0 d_al_y_first failed \('failed'\)"),
    ("nan.txt",          r"nan.txt:1: measurement a_s0_l0 d_al_yl_first is nan"),
    ("infinite.txt",     r"infinite.txt:1: measurement leak_1 i_vvddh is -inf"),
])
def test_a_bad_results_line_fails(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_results(CHAR_CASES / name)


# ----------------------------------------------------------------------
# Worst of several side states
# ----------------------------------------------------------------------
def grid(function):
    return [[function(row, column) for column in range(len(char.LOADS))] for row in range(len(char.SLEWS))]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_table_takes_the_larger_entry_in_either_order(order):
    first = grid(lambda row, column: row + column)
    second = grid(lambda row, column: 10 - row * column)
    tables = [first, second] if order == 0 else [second, first]
    worst = char.worst_table(tables)
    assert worst == grid(lambda row, column: max(row + column, 10 - row * column))
    assert worst[0][0] == 10 and worst[4][4] == 8 and worst[3][2] == 5


# ----------------------------------------------------------------------
# Switching energy of one window
# ----------------------------------------------------------------------
VDD        = 1.2
ROW        = 1
COLUMN     = 1
LEAK_HIGH  = 3e-10          # W with A high
LEAK_LOW   = 2e-10          # W with A low


def window_values(edge, internal):
    """Charges of a cell that only moves its loads and leaks, plus an
    internal energy drawn from VDDH."""
    load = char.LOADS[COLUMN] * 1e-12
    first, second, stop = char.timeline(char.WINDOWS["dais_inv_1"], char.SLEWS[ROW], char.LOADS[COLUMN])
    if edge == "first":
        # outputs fall, and YH gives C VDD back into VDD
        leak, span = LEAK_HIGH, second - first
        q_vdd, q_vddh = load * VDD, 0.0
    else:
        # outputs rise, YL from VDD, YH and Y from VDDH
        leak, span = LEAK_LOW, stop - second
        q_vdd, q_vddh = -load * VDD, -(load * VDD + load * 2 * VDD)
    q_vdd -= leak * span / VDD
    q_vddh -= internal / (2 * VDD)
    return {f"a_s{ROW}_l{COLUMN}": {f"q_vdd_{edge}": q_vdd, f"q_vddh_{edge}": q_vddh}}


@pytest.mark.parametrize("edge", ["first", "second"])
@pytest.mark.parametrize("internal", [0.0, 1e-13])
def test_window_energy_leaves_only_the_internal_energy(edge, internal):
    _, _, _, output_pins = inverter()
    case = char.Case(RAILS_A, ())
    leakage = {(("a", True),): LEAK_HIGH, (("a", False),): LEAK_LOW}
    energy = char.window_energy(case, edge, ROW, COLUMN, VDD, output_pins,
                                window_values(edge, internal), leakage, "dais_inv_1")
    assert energy == pytest.approx(internal, abs=1e-18)


# ----------------------------------------------------------------------
# Assembly and the settle check
# ----------------------------------------------------------------------
ARCS = (("al", "yl"), ("ah", "yh"), ("al", "y"))


def fake_values(delay=50e-12, transition=40e-12):
    values = {}
    for row in range(len(char.SLEWS)):
        for column in range(len(char.LOADS)):
            entry = {}
            for edge in ("first", "second"):
                for source, target in ARCS:
                    entry[f"d_{source}_{target}_{edge}"] = delay
                    entry[f"t_{source}_{target}_{edge}"] = transition
                entry[f"q_vdd_{edge}"] = -20e-15
                entry[f"q_vddh_{edge}"] = -40e-15
                entry[f"q_al_{edge}"] = 12e-15
                entry[f"q_ah_{edge}"] = -12e-15
            values[f"a_s{row}_l{column}"] = entry
    values["leak_0"] = {"i_vvdd": 2e-11, "i_vvddh": -3e-10, "i_vvss": 1.5e-10, "i_val": 5e-11, "i_vah": 6e-11}
    values["leak_1"] = {"i_vvdd": -7e-11, "i_vvddh": -2.6e-10, "i_vvss": 4.9e-10, "i_val": -1e-10, "i_vah": -6e-11}
    return values


def assemble(values):
    inputs, outputs, input_pins, output_pins = inverter()
    return char.assemble("dais_inv_1", "tt", VDD, inputs, outputs, input_pins, output_pins,
                         values, runs=27, cpu=1.0)


def test_assembly_of_fake_values():
    data = assemble(fake_values())
    assert [(arc["from"], arc["to"], arc["sense"]) for arc in data["arcs"]] == [
        ("AL", "YL", "negative_unate"), ("AH", "YH", "negative_unate"), ("AL", "Y", "negative_unate")]
    assert data["arcs"][0]["cell_rise"][ROW][COLUMN] == pytest.approx(0.05)
    assert data["pins"]["AL"]["capacitance"] == pytest.approx(0.01)
    assert data["pins"]["AH"]["capacitance"] == pytest.approx(0.01)
    assert [entry["when"] for entry in data["leakage"]] == ["!AL&!AH", "AL&AH"]
    assert data["leakage"][0]["currents"] == pytest.approx({"VDD": -0.02, "VDDH": 0.3, "VSS": 0.15})


@pytest.mark.parametrize("source, target", ARCS)
@pytest.mark.parametrize("edge", ["first", "second"])
@pytest.mark.parametrize("column, half", [(4, 4.4), (0, 3.25)])
def test_settle_check_fails_just_past_half_the_window(source, target, edge, column, half):
    values = fake_values()
    entry = values[f"a_s4_l{column}"]
    entry[f"d_{source}_{target}_{edge}"] = 2.5e-9
    entry[f"t_{source}_{target}_{edge}"] = (half - 2.5 + 0.001) * 1e-9
    with pytest.raises(char.CharError, match=rf"{source} to {target} takes {half + 0.001:.2f} ns "
                                             rf"at 2.4 ns and {char.LOADS[column]} pF, "
                                             rf"over half the {2 * half:.2f} ns window"):
        assemble(values)


@pytest.mark.parametrize("source, target", ARCS)
@pytest.mark.parametrize("edge", ["first", "second"])
@pytest.mark.parametrize("column, half", [(4, 4.4), (0, 3.25)])
def test_settle_check_passes_just_inside_half_the_window(source, target, edge, column, half):
    values = fake_values()
    entry = values[f"a_s4_l{column}"]
    entry[f"d_{source}_{target}_{edge}"] = 2.5e-9
    entry[f"t_{source}_{target}_{edge}"] = (half - 2.5 - 0.001) * 1e-9
    data = assemble(values)
    arc = next(item for item in data["arcs"] if (item["from"], item["to"]) == (source.upper(), target.upper()))
    table = "cell_fall" if edge == "first" else "cell_rise"
    assert arc[table][4][column] == pytest.approx(2.5)


def test_a_settle_time_that_fits_the_largest_load_fails_at_the_smallest():
    values = fake_values()
    values["a_s0_l0"]["t_al_y_first"] = 3e-9
    values["a_s0_l4"]["t_al_y_first"] = 3e-9
    with pytest.raises(char.CharError, match=r"al to y takes 3.05 ns at 0.01 ns and 0.005 pF"):
        assemble(values)


def test_a_settle_time_that_fits_the_slowest_ramp_fails_at_the_fastest():
    values = fake_values()
    values["a_s0_l0"]["t_al_y_first"] = 3.15e-9
    values["a_s4_l0"]["t_al_y_first"] = 3.15e-9
    with pytest.raises(char.CharError, match=r"al to y takes 3.20 ns at 0.01 ns and 0.005 pF, "
                                             r"over half the 5.11 ns window"):
        assemble(values)


# ----------------------------------------------------------------------
# Settle windows
# ----------------------------------------------------------------------
INVERTER_SHAPE = char.WINDOWS["dais_inv_1"]


def steps(length):
    return round(length / char.TMAX)


def test_window_grows_with_the_load_and_the_ramp():
    assert [round(char.window(INVERTER_SHAPE, 0.01, load) * 1e9, 3) for load in char.LOADS] == [
        5.11, 5.31, 5.71, 6.41, 7.41]
    assert [round(char.window(INVERTER_SHAPE, slew, 0.005) * 1e9, 3) for slew in char.SLEWS] == [
        5.11, 5.125, 5.19, 5.45, 6.5]


@pytest.mark.parametrize("cell", sorted(char.WINDOWS))
def test_every_window_is_a_whole_number_of_steps(cell):
    for slew in char.SLEWS:
        for load in char.LOADS:
            length = char.window(char.WINDOWS[cell], slew, load)
            assert length == pytest.approx(steps(length) * char.TMAX, rel=1e-12, abs=0)


@pytest.mark.parametrize("settle, expected", [(5.0, 1000), (5.000001, 1001), (4.999999, 1000)])
def test_a_window_just_past_a_step_takes_the_next(settle, expected):
    assert steps(char.window((settle, 0.0, 0.0), 0.01, 0.005)) == expected


def test_the_kit_bench_keeps_the_former_window():
    assert [round(char.window((9.0, 0.0, 110), 0.15, load) * 1e9, 3) for load in char.LOADS] == [
        9.55, 10.65, 12.85, 16.7, 22.2]


def test_every_harness_cell_has_a_window():
    assert sorted(char.WINDOWS) == sorted(char.FUNCTIONS)


def test_a_cell_without_a_window_fails(monkeypatch):
    monkeypatch.delitem(char.WINDOWS, "dais_inv_1")
    with pytest.raises(char.CharError, match="dais_inv_1 has no settle window"):
        char.settle_shape("dais_inv_1")


@pytest.mark.parametrize("shape", [(0.0, 0.35, 20), (5.0, -0.1, 20), (5.0, 0.35, -1), (5.0, 0.35),
                                   (5.0, 0.35, 20, 1), (5.0, "0.35", 20), (float("nan"), 0.35, 20),
                                   (5.0, 0.35, float("inf")), [5.0, 0.35, 20], "5 0.35 20"])
def test_a_garbled_window_fails(shape):
    with pytest.raises(char.CharError, match="is not three finite terms"):
        char.window(shape, 0.01, 0.005)


def test_a_missing_measurement_fails():
    values = fake_values()
    del values["a_s2_l3"]["t_ah_yh_second"]
    with pytest.raises(char.CharError, match="no measurement t_ah_yh_second at a_s2_l3"):
        assemble(values)


def test_a_missing_leakage_state_fails():
    values = fake_values()
    del values["leak_1"]
    with pytest.raises(char.CharError, match="no leakage of state leak_1"):
        assemble(values)


# ----------------------------------------------------------------------
# Pin limits
# ----------------------------------------------------------------------
def test_each_rail_cell_states_its_own_y_limit_and_a_cell_without_limits_the_grid_edge():
    assert char.pin_limit("dais_inv_1", "full") == 0.07
    assert char.pin_limit("dais_nand2_1", "full") == 0.05
    assert char.pin_limit("dais_nand2_1", "rail") == char.LOADS[-1]
    assert char.pin_limit("dais_lci_1", "full") == char.LOADS[-1]
    assert char.pin_limit("dais_lci_1", "transition") is None


@pytest.mark.parametrize("value", [0.0, 0.121])
def test_a_limit_outside_the_grid_fails(monkeypatch, value):
    monkeypatch.setitem(char.PIN_LIMITS, "dais_inv_1", {"full": value, "rail": 0.12, "transition": 2.4})
    with pytest.raises(char.CharError, match="outside the grid"):
        char.pin_limit("dais_inv_1", "full")
