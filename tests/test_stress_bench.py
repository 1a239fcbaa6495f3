# ----------------------------------------------------------------------
# test_stress_bench.py  Plan, decks, picks and failures of the stress bench
# ----------------------------------------------------------------------
import itertools
import re

import pytest

from dais import ngspice, spice, stress, stress_bench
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


def test_a_lone_rail_is_full_swing():
    directions = {"a": "I", "bl": "I", "y": "O"}
    inputs = stress_bench.signals(["a", "bl", "y"], directions, "I")
    assert [signal.full for signal in inputs] == ["a", "bl"]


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


def test_step_is_a_twentieth_of_the_fastest_edge():
    assert stress_bench.STEP <= min(stress_bench.EDGES) / 20 * (1 + 1e-9)
    assert stress_bench.RAMP_STEP <= stress_bench.RAMP / 20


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
    lead, dwell, edge = stress_bench.LEAD, stress_bench.DWELL, 20e-12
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


# ----------------------------------------------------------------------
# Worst picks in both orders
# ----------------------------------------------------------------------
def finding(check, headroom, peak, device):
    return stress.Finding(check, headroom, peak, 1.5, device, "ds", 1e-9)


def result(name, transient, settled, forward):
    limits = stress.Limits.for_vdd(1.2)
    report = stress.Report(limits, {pair: transient for pair in stress.PAIRS}, settled, forward)
    return stress_bench.Result(stress_bench.Run(name, "switch", 20e-12), 1.0, 10, [("xdut", report)])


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


def test_worst_pair_agrees_with_a_second_ngspice_measurement(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setattr(stress_bench, "DWELL", 2e-9)
    circuit = inverter_circuit()
    inputs, outputs = inverter_pins(circuit)
    netlist = tmp_path / "dais_inv_1.spice"
    spice.spice_from_cdl(INVERTER, netlist)
    header, vdd = ngspice.corner_header(tmp_path, "tt")
    run = stress_bench.Run("switch_e20_y20_r1", "switch", 20e-12, 20e-15, 1e-15)
    folder = tmp_path / run.name
    outcome = stress_bench.execute(run, folder, "dais_inv_1", circuit, inputs, outputs, header, netlist, vdd)
    worst = outcome.reports[0][1].worst_transient()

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
