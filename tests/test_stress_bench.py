# ----------------------------------------------------------------------
# test_stress_bench.py  Plan, decks, picks and failures of the stress bench
# ----------------------------------------------------------------------
import itertools
import math
import re

import numpy

import pytest

from dais import ngspice, raw, spice, stress, stress_bench
from conftest import REPOSITORY_ROOT

INVERTER  = REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl"
INV_PORTS = ["al", "ah", "yl", "yh", "y", "vdd", "vddh", "vss"]


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------
@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_takes_every_transition_once(count):
    walk = stress_bench.transitions(count)
    steps = list(zip(walk, walk[1:]))
    states = range(2 ** count)
    expected = [(first, second) for first, second in itertools.product(states, states) if first != second]
    assert sorted(steps) == sorted(expected)
    assert walk[0] == walk[-1] == 0


def test_walk_of_an_inverter_is_rise_then_fall():
    assert stress_bench.transitions(1) == [0, 1, 0]


def test_walk_without_inputs_fails():
    with pytest.raises(stress_bench.BenchError, match="no input"):
        stress_bench.transitions(0)


# ----------------------------------------------------------------------
# Pins and levels
# ----------------------------------------------------------------------
def test_inverter_pins_group_into_pairs_and_full_swing():
    directions = spice.pin_directions(INVERTER, "dais_inv_1")
    inputs = stress_bench.signals(INV_PORTS, directions, "I")
    outputs = stress_bench.signals(INV_PORTS, directions, "O")
    assert inputs == [stress_bench.Signal("a", low="al", high="ah")]
    assert outputs == [stress_bench.Signal("y", low="yl", high="yh"),
                       stress_bench.Signal("y", full="y")]


def test_a_lone_low_rail_swings_between_vss_and_vdd_only():
    directions = {"a": "I", "bl": "I", "y": "O"}
    inputs = stress_bench.signals(["a", "bl", "y"], directions, "I")
    assert inputs == [stress_bench.Signal("a", full="a"), stress_bench.Signal("b", low="bl")]
    lone = inputs[1]
    assert [stress_bench.level(lone, "bl", value) for value in (0, 1)] == ["0", "vdd"]


def test_a_low_rail_with_its_partner_is_a_pair_that_reaches_vddh():
    directions = {"bl": "I", "bh": "I", "y": "O"}
    inputs = stress_bench.signals(["bl", "bh", "y"], directions, "I")
    assert inputs == [stress_bench.Signal("b", low="bl", high="bh")]
    assert stress_bench.level(inputs[0], "bh", 1) == "2 * vdd"


def test_switch_deck_of_a_lone_low_rail_never_drives_vddh():
    circuit = spice.Circuit("lcii", ["al", "yl", "yh", "vdd", "vddh", "vss"])
    inputs = [stress_bench.Signal("a", low="al")]
    outputs = [stress_bench.Signal("y", low="yl", high="yh")]
    run = stress_bench.Run("case", "switch", 20e-12, 20e-15, 1e-15)
    parts, _ = stress_bench.switch_deck(run, circuit, inputs, outputs, [0, 1, 0])
    source = re.search(r"^Val\s+al\s+0\s+pwl\((.*)\)$", parts["inputs"], re.MULTILINE).group(1)
    assert set(source.split()[1::2]) == {"{0}", "{vdd}"}
    assert "Vah" not in parts["inputs"]


@pytest.mark.parametrize("port, message", [
    ("bh", "high rail without the low rail bl"),
    ("l", "rail suffix with no signal name"),
])
def test_a_garbled_rail_name_fails(port, message):
    with pytest.raises(stress_bench.LogicError, match=message):
        stress_bench.signals(["a", port, "y"], {"a": "I", port: "I", "y": "O"}, "I")


@pytest.mark.parametrize("pin, low, high", [
    ("al", "0", "vdd"),
    ("ah", "vdd", "2 * vdd"),
    ("a", "0", "2 * vdd"),
])
def test_levels_of_each_pin_kind(pin, low, high):
    signal = (stress_bench.Signal("a", low="al", high="ah") if pin != "a"
              else stress_bench.Signal("a", full="a"))
    assert stress_bench.level(signal, pin, 0) == low
    assert stress_bench.level(signal, pin, 1) == high


def test_a_cell_without_a_supply_fails():
    with pytest.raises(stress_bench.BenchError, match="no supply pin vddh"):
        stress_bench.check_supplies(["a", "y", "vdd", "vss"])


def test_pin_without_a_direction_fails(tmp_path):
    netlist = tmp_path / "cell.cdl"
    netlist.write_text(".SUBCKT cell A Y VSS\n*.PININFO A:I Y:O\n.ENDS cell\n")
    with pytest.raises(spice.NetlistError, match="no PININFO direction for vss"):
        spice.pin_directions(netlist, "cell")


def test_garbled_direction_fails(tmp_path):
    netlist = tmp_path / "cell.cdl"
    netlist.write_text(".SUBCKT cell A Y\n*.PININFO A:I Y:Q\n.ENDS cell\n")
    with pytest.raises(spice.NetlistError, match="unparsed pin 'Y:Q'"):
        spice.pin_directions(netlist, "cell")


# ----------------------------------------------------------------------
# Plan and decks
# ----------------------------------------------------------------------
def test_plan_covers_both_edges_against_both_load_extremes():
    runs = stress_bench.plan()
    switches = [(run.edge, run.load_y, run.load_rails) for run in runs if run.kind == "switch"]
    assert sorted(switches) == sorted((edge, y, rails) for edge in (20e-12, 300e-12)
                                      for y, rails in ((20e-15, 1e-15), (1e-15, 10e-15)))
    assert [run.kind for run in runs].count("ramp") == 1
    assert [run.kind for run in runs].count("op") == 1


def test_step_is_a_twentieth_of_each_runs_edge_up_to_the_cap():
    for run in stress_bench.plan(stress_bench.FULL_EDGES):
        if run.kind == "switch":
            assert run.step == pytest.approx(min(run.edge / 20, stress_bench.STEP_CAP))
    steps = {run.edge: run.step for run in stress_bench.plan() if run.kind == "switch"}
    assert steps == {20e-12: pytest.approx(1e-12), 300e-12: pytest.approx(3e-12)}
    assert stress_bench.RAMP_STEP <= stress_bench.RAMP / 20


def test_a_study_may_cap_the_step_lower_but_not_higher():
    runs = stress_bench.plan(cap=1e-12)
    assert {run.step for run in runs if run.kind == "switch"} == {1e-12}
    with pytest.raises(stress_bench.BenchError, match="step cap 3.01 ps is above the bench's 3 ps"):
        stress_bench.plan(cap=3.01e-12)


def test_a_cell_without_inputs_takes_the_operating_point_and_the_ramp():
    assert [run.kind for run in stress_bench.plan(switched=False)] == ["op", "ramp"]
    assert "switch" in [run.kind for run in stress_bench.plan(switched=True)]


# ----------------------------------------------------------------------
# Dwell
# ----------------------------------------------------------------------
def test_every_signed_cell_has_its_own_dwell():
    for cell in ("dais_inv_1", "dais_lci_1", "dais_nand2_1", "dais_nor2_1"):
        assert stress_bench.dwell_of(cell) >= stress_bench.MIN_DWELL


def test_a_cell_without_a_dwell_fails():
    with pytest.raises(stress_bench.BenchError, match="dais_nokit_1 has no dwell"):
        stress_bench.dwell_of("dais_nokit_1")


def test_a_dwell_just_below_the_least_fails(monkeypatch):
    monkeypatch.setitem(stress_bench.DWELLS, "dais_nokit_1", 3e-9)
    assert stress_bench.dwell_of("dais_nokit_1") == 3e-9
    monkeypatch.setitem(stress_bench.DWELLS, "dais_nokit_1", 2.99e-9)
    with pytest.raises(stress_bench.BenchError, match="below 3 ns"):
        stress_bench.dwell_of("dais_nokit_1")


def test_a_study_dwell_may_be_longer_but_not_shorter_than_the_cells(monkeypatch):
    monkeypatch.setitem(stress_bench.DWELLS, "dais_nokit_1", 4e-9)
    assert stress_bench.dwell_of("dais_nokit_1", 20e-9) == 20e-9
    with pytest.raises(stress_bench.BenchError, match="below the 4 ns of dais_nokit_1"):
        stress_bench.dwell_of("dais_nokit_1", 3.9e-9)


def settling_case(tau):
    """A node that settles exponentially after the single edge of a walk."""
    run = stress_bench.Run("case", "switch", 20e-12, dwell=20e-9, step=1e-12)
    starts, stop = stress_bench.switch_timeline(run, [0, 1])
    time = numpy.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    after = numpy.clip(time - starts[0] - run.edge, 0.0, None)
    node = 1.2 - 1.2 * numpy.exp(-after / tau) * (time >= starts[0] + run.edge)
    flat = numpy.full_like(time, 0.6)
    waves = raw.Waveforms(time, {"v(node)": node, "v(flat)": flat})
    return run, waves


def test_settling_finds_the_last_time_a_node_is_away():
    run, waves = settling_case(1e-9)
    slowest = stress_bench.settling(run, [0, 1], waves, {"v(node)", "v(flat)"})
    # 1.2 V exp(-t / 1 ns) falls below 10 mV at 1 ns * ln(120)
    assert slowest.time == pytest.approx(1e-9 * math.log(120), abs=2e-12)
    assert slowest.vector == "v(node)" and slowest.transition == (0, 1)
    assert stress_bench.dwell_from(slowest) == pytest.approx(4.8e-9)


def test_a_fast_node_takes_the_least_dwell():
    run, waves = settling_case(0.2e-9)
    slowest = stress_bench.settling(run, [0, 1], waves, {"v(node)"})
    assert slowest.time < 1e-9
    assert stress_bench.dwell_from(slowest) == stress_bench.MIN_DWELL


def test_settling_in_a_short_dwell_fails():
    run = stress_bench.Run("case", "switch", 20e-12, dwell=3e-9, step=1e-12)
    with pytest.raises(stress_bench.BenchError, match="needs a dwell of 20 ns"):
        stress_bench.settling(run, [0, 1], None, set())


def test_settling_without_the_reference_point_fails():
    run, waves = settling_case(1e-9)
    short = raw.Waveforms(waves.time[:15000], {key: value[:15000] for key, value in waves.vectors.items()})
    with pytest.raises(stress_bench.BenchError, match="no time point 20 ns after edge 0"):
        stress_bench.settling(run, [0, 1], short, {"v(node)"})


def inverter_circuit():
    return spice.read_netlist(INVERTER, "dais_inv_1")


def inverter_pins(circuit):
    directions = spice.pin_directions(INVERTER, "dais_inv_1")
    return (stress_bench.signals(circuit.ports, directions, "I"),
            stress_bench.signals(circuit.ports, directions, "O"))


def test_switch_deck_drives_both_rails_through_rise_and_fall():
    circuit = inverter_circuit()
    inputs, outputs = inverter_pins(circuit)
    run = stress_bench.Run("case", "switch", 20e-12, 20e-15, 1e-15)
    parts, instances = stress_bench.switch_deck(run, circuit, inputs, outputs, [0, 1, 0])
    lead, dwell, edge = stress_bench.LEAD, run.dwell, 20e-12
    first, second = lead, lead + dwell + edge
    low = re.search(r"^Val\s+al\s+0\s+pwl\((.*)\)$", parts["inputs"], re.MULTILINE).group(1)
    high = re.search(r"^Vah\s+ah\s+0\s+pwl\((.*)\)$", parts["inputs"], re.MULTILINE).group(1)
    times = [float(value) for value in low.split()[0::2]]
    assert times == pytest.approx([0.0, first, first + edge, second, second + edge], abs=1e-18)
    assert low.split()[1::2] == ["{0}", "{0}", "{vdd}", "{vdd}", "{0}"]
    assert high.replace("{2 * vdd}", "{top}").split()[1::2] == ["{vdd}", "{vdd}", "{top}", "{top}", "{vdd}"]
    assert "Cdut_y  y  0  2e-14" in parts["cells"]
    assert "Cdut_yl  yl  0  1e-15" in parts["cells"]
    assert instances[0].settled == pytest.approx((first, second, lead + 2 * dwell + 2 * edge), abs=1e-18)


def test_ramp_deck_ties_each_state_to_the_supplies():
    circuit = inverter_circuit()
    inputs, outputs = inverter_pins(circuit)
    run = stress_bench.Run("ramp", "ramp", stress_bench.RAMP, 20e-15, 1e-15)
    parts, instances = stress_bench.ramp_deck(run, circuit, inputs, outputs)
    lines = parts["cells"].splitlines()
    assert "XSTATE0 vss vdd yl_0 yh_0 y_0 vdd vddh vss dais_inv_1" in lines
    assert "XSTATE1 vdd vddh yl_1 yh_1 y_1 vdd vddh vss dais_inv_1" in lines
    assert [instance.name for instance in instances] == ["xstate0", "xstate1"]
    times = stress_bench.ramp_timeline()
    assert times["vdd_up"] < times["vddh_start"] < times["vddh_up"] < times["settled"]


def test_operating_point_deck_judges_every_state_at_its_first_point():
    circuit = inverter_circuit()
    inputs, outputs = inverter_pins(circuit)
    run = stress_bench.Run("op", "op", step=stress_bench.OP_STEP)
    parts, instances = stress_bench.op_deck(run, circuit, inputs, outputs)
    assert (parts["vdd_source"], parts["vddh_source"]) == ("{vdd}", "{2 * vdd}")
    assert "XSTATE1 vdd vddh yl_1 yh_1 y_1 vdd vddh vss dais_inv_1" in parts["cells"].splitlines()
    assert [instance.settled for instance in instances] == [(0.0,), (0.0,)]


# ----------------------------------------------------------------------
# Worst picks in both orders
# ----------------------------------------------------------------------
def finding(check, headroom, peak, device):
    return stress.Finding(check, headroom, peak, 1.5, device, "ds", 1e-9)


def result(name, transient, settled, forward):
    limits = stress.Limits.for_vdd(1.2)
    report = stress.Report(limits, {pair: transient for pair in stress.PAIRS}, settled, forward)
    return stress_bench.Result(stress_bench.Run(name, "switch", 20e-12), 1.0, 10, [("xdut", report)], [0, 1, 0])


@pytest.mark.parametrize("order", [0, 1])
def test_summary_takes_the_worst_run_in_either_order(order):
    better = result("better", finding("transient", 0.10, 1.40, "ma"),
                    finding("settled", 0.05, 1.27, "ma"), finding("forward", 0.20, 0.10, "ma"))
    worse = result("worse", finding("transient", 0.02, 1.48, "mb"),
                   finding("settled", 0.01, 1.31, "mb"), finding("forward", 0.05, 0.25, "mb"))
    results = [better, worse] if order == 0 else [worse, better]
    figures = stress_bench.figures(results)
    assert figures["headroom_mv"] == "20.0"
    assert figures["settled_mv"] == "10.0"
    assert figures["forward_mv"] == "250.0"
    assert {key: item[0] for key, item in stress_bench.summary(results).items()} == \
        {"headroom": "worse", "settled": "worse", "forward": "worse"}


def test_figures_are_negative_past_the_limit():
    past = result("past", finding("transient", -0.004, 1.504, "ma"),
                  finding("settled", -0.001, 1.321, "ma"), finding("forward", -0.002, 0.302, "ma"))
    figures = stress_bench.figures([past])
    assert (figures["headroom_mv"], figures["settled_mv"], figures["forward_mv"]) == ("-4.0", "-1.0", "302.0")


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="no run folder"):
        stress_bench.main(["dais_inv_1", "--netlist", str(INVERTER)])


def test_no_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="no model header"):
        stress_bench.main(["dais_inv_1", "--netlist", str(INVERTER), "--out", str(tmp_path), "--vdd", "1.2"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="does not exist"):
        stress_bench.main(["dais_inv_1", "--netlist", str(tmp_path / "absent.spice"),
                           "--out", str(tmp_path), "--corner", "tt"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown corner 'nokit'"):
        stress_bench.main(["dais_inv_1", "--netlist", str(INVERTER), "--out", str(tmp_path), "--corner", "nokit"])


def test_ports_that_differ_from_the_schematic_fail(tmp_path):
    netlist = tmp_path / "dais_inv_1.spice"
    text = (REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl").read_text()
    netlist.write_text(text.replace(".SUBCKT dais_inv_1 AL AH YL YH Y VDD VDDH VSS",
                                    ".SUBCKT dais_inv_1 AH AL YL YH Y VDD VDDH VSS"))
    with pytest.raises(stress_bench.BenchError, match="differ from the schematic"):
        stress_bench.main(["dais_inv_1", "--netlist", str(netlist), "--out", str(tmp_path / "run"),
                           "--corner", "tt"])


def test_a_failing_simulation_exits_non_zero(tmp_path, pdk_root, run_module):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_nokit\n"
                      ".param vdd=1.2\n")
    result = run_module("dais.stress_bench", "dais_inv_1", "--netlist", INVERTER, "--header", header,
                        "--vdd", "1.2", "--out", tmp_path / "run")
    assert result.returncode != 0
    assert "stress_bench: " in result.stderr
    assert "headroom_mv" not in result.stdout


# ----------------------------------------------------------------------
# Second simulation of one reported pair
# ----------------------------------------------------------------------
MEASURE = re.compile(r"^\s*pair\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def device_nets(name):
    """Drain, gate, source and body of one schematic device, read from the
    CDL line itself rather than through the netlist reader."""
    for line in INVERTER.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            return dict(zip("dgsb", (field.lower() for field in fields[1:5])))
    pytest.fail(f"no device {name} in {INVERTER}")


def test_worst_pair_agrees_with_a_second_ngspice_measurement(tmp_path, pdk_root):
    circuit = inverter_circuit()
    inputs, outputs = inverter_pins(circuit)
    netlist = tmp_path / "dais_inv_1.spice"
    spice.spice_from_cdl(INVERTER, netlist)
    header, vdd = ngspice.corner_header(tmp_path, "tt")
    run = stress_bench.Run("switch_e20_y20_r1", "switch", 20e-12, 20e-15, 1e-15, 3e-9, 1e-12)
    folder = tmp_path / run.name
    outcome = stress_bench.execute(run, folder, "dais_inv_1", circuit, inputs, outputs, header, netlist, vdd)
    worst = outcome.reports[0][1].worst_transient()
    # The raw file is gone once analysed, and the deck stays to rerun
    assert not (folder / "out.raw").exists()

    nets = device_nets(worst.device)
    first, second = (nets[terminal] for terminal in worst.pair)

    def vector(net):
        return f"v({net})" if net in circuit.ports else f"v(xdut.{net})"

    deck = (folder / "deck.cir").read_text().replace(
        "\n.end", f"\n.meas tran pair find par('{vector(first)} - {vector(second)}') at={worst.time!r}\n.end")
    (folder / "measure.cir").write_text(deck)
    ngspice.simulate(folder, deck="measure.cir", raw=None)
    found = MEASURE.search((folder / "ngspice.log").read_text())
    assert found, "the .meas line is missing from the ngspice log"
    assert abs(abs(float(found.group(1))) - worst.peak) < 5e-3


def test_full_swing_inputs_take_the_full_swing_edges():
    runs = stress_bench.plan(stress_bench.FULL_EDGES)
    edges = sorted({run.edge for run in runs if run.kind == "switch"})
    assert edges == sorted(stress_bench.FULL_EDGES)
    assert min(edges) < 624e-12


# ----------------------------------------------------------------------
# Transition sets of wide cells
# ----------------------------------------------------------------------
FOUR  = [stress_bench.Signal(name, low=f"{name}l", high=f"{name}h") for name in "abcd"]
THREE = FOUR[:3]


def steps_of(walk):
    return list(zip(walk, walk[1:]))


@pytest.mark.parametrize("function", ["!(a|b|c|d)", "!(a&b&c&d)"])
def test_a_four_input_cell_takes_single_and_switching_multi_input_transitions(monkeypatch, function):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit4_1", {"y": function})
    chosen = stress_bench.transition_set("dais_nokit4_1", FOUR)
    # 64 single-input transitions and 11 multi-input states each way
    assert len(chosen) == 64 + 22
    walk = stress_bench.transitions(4, chosen)
    assert walk[0] == walk[-1] == 0
    steps = steps_of(walk)
    assert len(steps) == len(set(steps)) == len(chosen)
    assert set(steps) == chosen
    for first, second in stress_bench.all_transitions(4) - chosen:
        assert bin(first ^ second).count("1") > 1
        assert stress_bench.output_values("dais_nokit4_1", FOUR, first) == \
            stress_bench.output_values("dais_nokit4_1", FOUR, second)


def test_a_three_input_cell_takes_every_transition(monkeypatch):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit3_1", {"y": "!(a|b|c)"})
    assert len(stress_bench.transition_set("dais_nokit3_1", THREE)) == 8 * 7


def test_the_full_set_of_a_four_input_cell_has_every_transition(monkeypatch):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit4_1", {"y": "!(a|b|c|d)"})
    assert len(stress_bench.transition_set("dais_nokit4_1", FOUR, full=True)) == 16 * 15


def test_a_joined_transition_joins_in_both_senses(monkeypatch):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit4_1", {"y": "!(a|b|c|d)"})
    chosen = stress_bench.transition_set("dais_nokit4_1", FOUR, joined=[(3, 12)])
    assert {(3, 12), (12, 3)} <= chosen and len(chosen) == 88
    assert len(steps_of(stress_bench.transitions(4, chosen))) == 88


def test_a_joined_transition_that_is_no_transition_fails(monkeypatch):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit4_1", {"y": "!(a|b|c|d)"})
    with pytest.raises(stress_bench.BenchError, match="joined transition 5 to 5"):
        stress_bench.transition_set("dais_nokit4_1", FOUR, joined=[(5, 5)])


def test_a_wide_cell_without_a_function_fails():
    with pytest.raises(stress_bench.BenchError, match="dais_nokit4_1 has no function"):
        stress_bench.transition_set("dais_nokit4_1", FOUR)


def test_a_garbled_function_fails(monkeypatch):
    monkeypatch.setitem(stress_bench.FUNCTIONS, "dais_nokit4_1", {"y": "!(a|b|c|e)"})
    with pytest.raises(stress_bench.LogicError, match=r"unknown signals \['e'\]"):
        stress_bench.transition_set("dais_nokit4_1", FOUR)


def test_an_unbalanced_set_fails():
    with pytest.raises(stress_bench.BenchError, match="into and out of state 0 differ"):
        stress_bench.transitions(2, {(0, 1), (1, 2), (2, 3)})


def test_a_set_out_of_reach_of_state_0_fails():
    with pytest.raises(stress_bench.BenchError, match="2 transitions cannot be reached"):
        stress_bench.transitions(2, {(0, 1), (1, 0), (2, 3), (3, 2)})


def test_transition_at_names_the_edge_and_its_dwell():
    run = stress_bench.Run("case", "switch", 20e-12, dwell=3e-9, step=1e-12)
    result = stress_bench.Result(run, 0.0, 0, [], [0, 1, 0])
    starts, stop = stress_bench.switch_timeline(run, [0, 1, 0])
    assert stress_bench.transition_at(result, 0.0) == (0, 1)
    assert stress_bench.transition_at(result, starts[1] - 1e-12) == (0, 1)
    assert stress_bench.transition_at(result, starts[1]) == (1, 0)
    assert stress_bench.transition_at(result, stop) == (1, 0)


# ----------------------------------------------------------------------
# Cells without inputs
# ----------------------------------------------------------------------
TIE = REPOSITORY_ROOT / "tests" / "cases" / "stress" / "tie.cdl"


def test_a_tie_is_judged_on_its_operating_point_and_the_ramp(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setitem(stress_bench.DWELLS, "dais_nokit_tie", 3e-9)
    result = stress_bench.main(["dais_nokit_tie", "--netlist", str(TIE), "--schematic", str(TIE),
                                "--out", str(tmp_path), "--corner", "tt"])
    assert result == 0
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_dir()) == ["op", "ramp"]
    table = (tmp_path / "stress.csv").read_text().splitlines()
    assert {line.split(",")[0] for line in table[1:]} == {"op", "ramp"}
    assert not list(tmp_path.rglob("*.raw"))


# ----------------------------------------------------------------------
# Full-set records
# ----------------------------------------------------------------------
def record_results(headroom):
    """A switch result whose worst pair lies in the second transition."""
    run = stress_bench.Run("switch_e20_y20_r1", "switch", 20e-12, dwell=3e-9, step=1e-12)
    starts, _ = stress_bench.switch_timeline(run, [0, 1, 0])
    worst = stress.Finding("transient", headroom, 1.5 - headroom, 1.5, "ma", "ds", starts[1] + 1e-9)
    report = stress.Report(stress.Limits.for_vdd(1.2), {pair: worst for pair in stress.PAIRS},
                           finding("settled", 0.1, 1.22, "ma"), finding("forward", 0.1, 0.2, "ma"))
    return [stress_bench.Result(run, 1.0, 10, [("xdut", report)], [0, 1, 0])]


def write_record(tmp_path, full, reduced):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    path = tmp_path / "dais_nokit4_1_tt.toml"
    path.write_text(stress_bench.record_text("dais_nokit4_1", "tt", netlist,
                                             record_results(full), record_results(reduced)))
    return path, netlist


def test_a_record_joins_the_transition_that_reads_more_than_2_mv_lower(tmp_path):
    path, netlist = write_record(tmp_path, 0.0479, 0.050)
    record = stress_bench.check_record(path, "dais_nokit4_1", netlist)
    assert record["joined"] == [[1, 0]]
    assert stress_bench.joined_transitions("dais_nokit4_1", tmp_path) == [(1, 0)]


def test_a_record_within_2_mv_joins_nothing(tmp_path):
    path, netlist = write_record(tmp_path, 0.0481, 0.050)
    assert stress_bench.check_record(path, "dais_nokit4_1", netlist)["joined"] == []


def test_a_record_whose_reduced_set_reads_lower_joins_nothing(tmp_path):
    path, netlist = write_record(tmp_path, 0.050, 0.040)
    assert stress_bench.check_record(path, "dais_nokit4_1", netlist)["joined"] == []


def test_a_record_of_another_netlist_fails(tmp_path):
    path, netlist = write_record(tmp_path, 0.05, 0.05)
    netlist.write_text("* netlist \n")
    with pytest.raises(stress_bench.BenchError, match="another netlist"):
        stress_bench.check_record(path, "dais_nokit4_1", netlist)


def test_a_record_of_another_cell_fails(tmp_path):
    path, netlist = write_record(tmp_path, 0.05, 0.05)
    with pytest.raises(stress_bench.BenchError, match="not dais_nor4_1"):
        stress_bench.check_record(path, "dais_nor4_1", netlist)


@pytest.mark.parametrize("text, message", [
    ("cell = \n", "Invalid value"),
    ('cell = "dais_nokit4_1"\ncorner = "tt"\njoined = []\n', "has no netlist_sha256"),
    ('cell = "dais_nokit4_1"\ncorner = "tt"\nnetlist_sha256 = "0"\njoined = [[1, 2, 3]]\n', "not a pair of states"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "dais_nokit4_1_tt.toml"
    path.write_text(text)
    with pytest.raises(stress_bench.BenchError, match=message):
        stress_bench.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(stress_bench.BenchError, match="no full-set record"):
        stress_bench.read_record(tmp_path / "dais_nokit4_1_tt.toml")


def wide_library_cells():
    cells = []
    for folder in sorted((REPOSITORY_ROOT / "cells").iterdir()):
        schematic = folder / f"{folder.name}.cdl"
        directions = spice.pin_directions(schematic, folder.name)
        inputs = stress_bench.signals(list(directions), directions, "I")
        if len(inputs) >= stress_bench.REDUCED_FROM:
            cells.append(folder.name)
    return cells


def test_every_wide_cell_has_full_set_records_of_the_current_build():
    for cell in wide_library_cells():
        netlist = REPOSITORY_ROOT / "build" / "extracted" / f"{cell}.spice"
        for corner in ("tt", "ss", "ff"):
            stress_bench.check_record(stress_bench.record_path(cell, corner), cell, netlist)


def test_the_table_gives_a_settled_sample_the_transition_whose_dwell_it_closes(tmp_path):
    run = stress_bench.Run("switch_e20_y20_r1", "switch", 20e-12, dwell=3e-9, step=1e-12)
    starts, _ = stress_bench.switch_timeline(run, [0, 1, 0])
    settled = stress.Finding("settled", 0.1, 1.22, 1.32, "ma", "ds", starts[1])
    transient = stress.Finding("transient", 0.1, 1.4, 1.5, "ma", "ds", starts[1] + 1e-12)
    report = stress.Report(stress.Limits.for_vdd(1.2), {pair: transient for pair in stress.PAIRS},
                           settled, finding("forward", 0.1, 0.2, "ma"))
    result = stress_bench.Result(run, 1.0, 10, [("xdut", report)], [0, 1, 0])
    stress_bench.write_table(tmp_path / "stress.csv", [result])
    rows = {row.split(",")[2]: row.split(",")[9] for row in (tmp_path / "stress.csv").read_text().splitlines()[1:]}
    assert rows == {"transient": "1-0", "settled": "0-1", "forward": "0-1"}


def test_a_record_of_a_narrow_cell_fails_before_any_run(tmp_path):
    with pytest.raises(stress_bench.BenchError, match="has 1 inputs and always takes the full set"):
        stress_bench.main(["dais_inv_1", "--netlist", str(INVERTER), "--out", str(tmp_path),
                           "--corner", "tt", "--record"])
    assert not list(tmp_path.rglob("deck.cir"))
