# ----------------------------------------------------------------------
# test_drive_bench.py  Rail cells driven by dais_lci_1
# ----------------------------------------------------------------------
import re

import numpy
import pytest

from dais import drive_bench, ngspice, raw, spice, stress
from dais.logic import Signal
from dais.raw import Waveforms
from conftest import CASES, REPOSITORY_ROOT

SPLIT_LCI = CASES / "drive" / "dais_lci_1.cdl"
INVERTER  = REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl"
PAIR_A    = Signal("a", low="al", high="ah")
PAIR_B    = Signal("b", low="bl", high="bh")


# ----------------------------------------------------------------------
# Enabling state
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell, value", [("dais_nand2_1", True), ("dais_nor2_1", False)])
def test_the_other_input_takes_its_non_controlling_value(cell, value):
    assert drive_bench.enabling_state(cell, [PAIR_A, PAIR_B], PAIR_A) == {"b": value}


def test_an_inverter_has_no_other_input():
    assert drive_bench.enabling_state("dais_inv_1", [PAIR_A], PAIR_A) == {}


def test_an_input_that_never_switches_the_output_fails(monkeypatch):
    monkeypatch.setitem(drive_bench.FUNCTIONS, "dais_unknown_1", {"y": "b"})
    with pytest.raises(drive_bench.BenchError, match="lets a switch"):
        drive_bench.enabling_state("dais_unknown_1", [PAIR_A, PAIR_B], PAIR_A)


def test_a_cell_without_a_function_fails():
    with pytest.raises(drive_bench.BenchError, match="no function"):
        drive_bench.enabling_state("dais_unknown_1", [PAIR_A], PAIR_A)


# ----------------------------------------------------------------------
# Rail skew
# ----------------------------------------------------------------------
def waves(low, high, step=10e-12):
    time = numpy.arange(len(low)) * step
    return Waveforms(time, {"v(rail_low)": numpy.array(low, float), "v(rail_high)": numpy.array(high, float)})


def test_crossing_interpolates_between_points():
    time = numpy.array([0.0, 1.0, 2.0])
    assert drive_bench.crossing(time, numpy.array([0.0, 0.4, 1.0]), 0.7, 0.0, True) == pytest.approx(1.5)
    assert drive_bench.crossing(time, numpy.array([1.0, 0.6, 0.0]), 0.3, 0.0, False) == pytest.approx(1.5)


def test_a_wave_just_short_of_the_threshold_has_no_crossing():
    time = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(drive_bench.BenchError, match="no rising crossing"):
        drive_bench.crossing(time, numpy.array([0.0, 0.3, 0.599]), 0.6, 0.0, True)


def test_a_crossing_before_the_start_is_not_taken():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 1.0, 1.0, 1.0])
    with pytest.raises(drive_bench.BenchError):
        drive_bench.crossing(time, wave, 0.5, 2.5, False)


@pytest.mark.parametrize("low_first", [True, False])
def test_skew_is_negative_when_the_low_rail_crosses_first(low_first, monkeypatch):
    run = drive_bench.Run("a100", 100e-12, 200e-12, 10e-12)
    monkeypatch.setattr(drive_bench, "LEAD", 0.0)
    early = [0.0] * 5 + [1.2] * 25 + [0.0] * 30
    late = [0.0] * 10 + [1.2] * 30 + [0.0] * 20
    low, high_rail = (early, late) if low_first else (late, early)
    high = [1.2 + value for value in high_rail]
    skew = drive_bench.rail_skew(waves(low, high), run, 1.2)
    rising = skew[0] * 1e12
    assert rising == pytest.approx(-50.0 if low_first else 50.0, abs=1.0)


# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------
def finding(check, headroom, device):
    return stress.Finding(check, headroom, 1.5 - headroom, 1.5, device, "ds", 1e-9)


def result(name, headroom, skew):
    transient = finding("transient", headroom, "ma")
    report = stress.Report(stress.Limits.for_vdd(1.2), {pair: transient for pair in stress.PAIRS},
                           finding("settled", 0.1, "ma"), finding("forward", 0.2, "ma"))
    return drive_bench.Result(drive_bench.Run(name, 1e-9, 3e-9, 3e-12), 1.0, 10,
                              [("xdut", None, report)], skew)


@pytest.mark.parametrize("order", [0, 1])
def test_figures_take_the_worst_run_and_the_widest_skew_in_either_order(order):
    first = result("a300", 0.020, (-100e-12, 80e-12))
    second = result("a3600", -0.346, (-2100e-12, 2000e-12))
    figures = drive_bench.figures([first, second] if order == 0 else [second, first])
    assert figures["headroom_mv"] == "-346.0"
    assert figures["cell_headroom_mv"] == "-346.0"
    assert (figures["skew_rise_ps"], figures["skew_fall_ps"]) == ("-2100.0", "2000.0")
    assert (figures["a300_skew_rise_ps"], figures["a300_cell_headroom_mv"]) == ("-100.0", "20.0")
    assert (figures["a3600_skew_fall_ps"], figures["a3600_cell_headroom_mv"]) == ("2000.0", "-346.0")


def test_a_missing_instance_fails():
    with pytest.raises(drive_bench.BenchError, match="no headroom finding of xunknown"):
        drive_bench.worst([result("a300", 0.02, (0.0, 0.0))], "headroom", "xunknown")


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_a_driver_with_two_inputs_fails(tmp_path):
    nand = REPOSITORY_ROOT / "cells" / "dais_nand2_1" / "dais_nand2_1.cdl"
    driver = drive_bench.load("dais_nand2_1", nand, nand, tmp_path)
    with pytest.raises(drive_bench.BenchError, match="one full-swing input"):
        drive_bench.driver_pins(driver)


def test_a_missing_driver_netlist_fails(tmp_path, run_module):
    outcome = run_module("dais.drive_bench", "dais_inv_1", "--netlist", INVERTER, "--corner", "tt",
                         "--out", tmp_path, "--driver-netlist", tmp_path / "absent.spice")
    assert outcome.returncode != 0
    assert "no driver netlist" in outcome.stderr


def test_the_driver_cannot_be_the_cell_under_test(tmp_path, run_module):
    outcome = run_module("dais.drive_bench", "dais_lci_1", "--netlist", SPLIT_LCI, "--corner", "tt",
                         "--out", tmp_path, "--driver-netlist", SPLIT_LCI)
    assert outcome.returncode != 0
    assert "is not one" in outcome.stderr


# ----------------------------------------------------------------------
# Second simulation of the rail skew
# ----------------------------------------------------------------------
MEASURE = re.compile(r"^\s*(skew_\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def test_rail_skew_agrees_with_ngspice_measure_and_half_the_edge(tmp_path, pdk_root):
    output = tmp_path
    loaded = drive_bench.load("dais_inv_1", INVERTER, INVERTER, output)
    (output / "driver").mkdir()
    driver = drive_bench.load("dais_lci_1", SPLIT_LCI, REPOSITORY_ROOT / "cells" / "dais_lci_1" / "dais_lci_1.cdl",
                              output / "driver")
    header, vdd = ngspice.corner_header(output, "tt")
    run = drive_bench.plan(3e-9, edges=(2.28e-9,))[0]
    outcome = drive_bench.execute(run, output / run.name, loaded, driver, header, vdd)

    # ngspice's own crossing measurements on the same deck
    rise, fall, _ = drive_bench.timeline(run)
    folder = output / run.name
    lines = []
    for name, start, sense in (("rise", rise, "rise"), ("fall", fall, "fall")):
        lines.append(f".meas tran low_{name} when v(rail_low)={{0.5 * vdd}} {sense}=1 td={start!r}")
        lines.append(f".meas tran high_{name} when v(rail_high)={{1.5 * vdd}} {sense}=1 td={start!r}")
        lines.append(f".meas tran skew_{name} param='low_{name} - high_{name}'")
    deck = (folder / "deck.cir").read_text().replace("\n.end", "\n" + "\n".join(lines) + "\n.end")
    (folder / "measure.cir").write_text(deck)
    ngspice.simulate(folder, deck="measure.cir", raw=None)
    measured = {name: float(value) for name, value in MEASURE.findall((folder / "ngspice.log").read_text())}
    assert measured["skew_rise"] == pytest.approx(outcome.skew[0], abs=5e-12)
    assert measured["skew_fall"] == pytest.approx(outcome.skew[1], abs=5e-12)

    # The low rail follows A up to about VDD / 2 and the high rail from
    # about 1.5 VDD, so they cross about half the edge apart.
    assert -0.75 * run.edge < outcome.skew[0] < -0.3 * run.edge
    assert 0.3 * run.edge < outcome.skew[1] < 0.75 * run.edge
