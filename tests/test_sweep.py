# ----------------------------------------------------------------------
# test_sweep.py  Plan, deck and timing checks of the inverter sweep
# ----------------------------------------------------------------------
import re

import numpy
import pytest

from dais import ngspice, raw, spice, stress, sweep
from conftest import CASES
from test_stress import raw_cases  # noqa: F401 (session fixture)

STRESS_CASES = CASES / "stress"


def item_with_skews(*skews):
    return {"edges": [{"input_skew": skew} for skew in skews]}


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
def test_plan_holds_swept_and_chained_runs_of_every_corner():
    runs = sweep.plan(list(sweep.CORNERS))
    kinds = [run.kind for run in runs]
    assert kinds.count("swept") == len(sweep.CORNERS) * sweep.SWEPT_COUNT
    assert kinds.count("chained") == len(sweep.CORNERS) * sweep.CHAINED_COUNT
    assert len({run.name for run in runs}) == len(runs)


def test_full_count_includes_the_skewed_runs():
    skewed = sum(len(sweep.skewed_plan(corner, 10e-12)) for corner in sweep.CORNERS)
    assert len(sweep.plan(list(sweep.CORNERS))) + skewed == sweep.RUN_COUNT


def test_loads_cover_both_extreme_pairings():
    smallest_y, largest_y = 1e-15, 20e-15
    smallest_rails, largest_rails = 1e-15, 10e-15
    assert (largest_y, smallest_rails) in sweep.EXTREMES
    assert (smallest_y, largest_rails) in sweep.EXTREMES
    assert set(sweep.EXTREMES) <= set(sweep.LOADS)


def test_skewed_plan_applies_both_signs():
    runs = sweep.skewed_plan("ff", 12e-12)
    skews = sorted({run.skew for run in runs})
    assert skews == [pytest.approx(-12e-12), pytest.approx(12e-12)]
    assert len(runs) == sweep.SKEWED_COUNT


@pytest.mark.parametrize("skew", [0.0, -5e-12])
def test_skewed_plan_rejects_a_skew_that_is_not_positive(skew):
    with pytest.raises(stress.StressError, match="not a positive time"):
        sweep.skewed_plan("tt", skew)


def test_step_is_a_twentieth_of_the_fastest_edge():
    assert sweep.STEP <= min(sweep.EDGES) / 20 * (1 + 1e-9)


# ----------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------
@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_timeline_delays_the_late_rail(skew):
    run = sweep.Run("case", "tt", "skewed", 20e-12, 1e-15, 1e-15, skew)
    starts, stop = sweep.timeline(run)
    for low, high in starts:
        assert high - low == pytest.approx(skew)
    assert stop > starts[-1][0] + sweep.DWELL
    settled = sweep.settled_times(run)
    assert settled[0] == pytest.approx(min(starts[0]))
    assert settled[1] == pytest.approx(min(starts[1]))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def test_chained_deck_saves_every_device_net(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    circuit = spice.read_netlist(sweep.NETLIST, sweep.CELL)
    run = sweep.Run("case", "ff", "chained", 20e-12, 1e-15, 10e-15)
    probes = sweep.write_deck(run, tmp_path, sweep.NETLIST, circuit)
    deck = (tmp_path / "deck.cir").read_text()

    saved = set()
    for line in deck.splitlines():
        if line.startswith(".save"):
            saved.update(line.split()[1:])
    for net in circuit.nets():
        assert probes[net] is None or probes[net] in saved
    assert probes["node_b"] == "v(xdut.node_b)"
    assert probes["low_series"] == "v(xdut.low_series)"
    assert probes["al"] == "v(chain_low)"
    assert "XDRIVER al ah chain_low chain_high" in deck
    assert re.search(r"^\.tran 1e-12 \S+ 0 1e-12$", deck, re.MULTILINE)
    assert ".lib cornerMOSlv.lib mos_ff" in deck
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_deck_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    circuit = spice.read_netlist(sweep.NETLIST, sweep.CELL)
    run = sweep.Run("case", "tt", "swept", 20e-12, 1e-15, 1e-15)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT is not set"):
        sweep.write_deck(run, tmp_path, sweep.NETLIST, circuit)


def test_deck_with_a_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    circuit = spice.read_netlist(sweep.NETLIST, sweep.CELL)
    run = sweep.Run("case", "tt", "swept", 20e-12, 1e-15, 1e-15)
    with pytest.raises(ngspice.NgspiceError, match="holds no ihp-sg13g2"):
        sweep.write_deck(run, tmp_path / "run", sweep.NETLIST, circuit)


def test_sweep_without_pdk_root_stops_before_any_run(tmp_path, monkeypatch, run_module):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_module("dais.sweep", "--corner", "tt", "--out", tmp_path / "sweep")
    assert result.returncode != 0
    assert "sweep: PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "sweep").exists()


def test_deck_with_interpolation_fails(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    template = tmp_path / "deck.cir"
    template.write_text(sweep.DECK.read_text().replace(".options reltol=1e-4",
                                                       ".options reltol=1e-4 interp"))
    monkeypatch.setattr(sweep, "DECK", template)
    circuit = spice.read_netlist(sweep.NETLIST, sweep.CELL)
    run = sweep.Run("case", "tt", "swept", 20e-12, 1e-15, 1e-15)
    with pytest.raises(stress.StressError, match="interpolation"):
        sweep.write_deck(run, tmp_path / "run", sweep.NETLIST, circuit)


# ----------------------------------------------------------------------
# Steps, crossings and skew
# ----------------------------------------------------------------------
def test_points_one_step_apart_pass():
    time = numpy.arange(0, 101) * sweep.STEP
    assert stress.check_steps("case", time, sweep.STEP) == pytest.approx(sweep.STEP)


def test_points_just_over_a_step_apart_fail():
    time = numpy.array([0.0, sweep.STEP, 2.01 * sweep.STEP])
    with pytest.raises(stress.StressError, match="above the 1.000 ps step"):
        stress.check_steps("case", time, sweep.STEP)


def test_ramp_of_a_linear_edge_is_its_length():
    time = numpy.linspace(0, 100e-12, 1001)
    wave = numpy.clip((time - 40e-12) / 20e-12, 0, 1) * 1.2
    assert sweep.ramp(time, wave, 0.0, 1.2, 0.0) == pytest.approx(20e-12, rel=1e-3)


def test_missing_crossing_fails():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(stress.StressError, match="no crossing"):
        sweep.crossing(time, numpy.zeros_like(time), 0.6, 0.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_skew_takes_the_largest_in_either_sign(order):
    items = {1: item_with_skews(4e-12, -9e-12), 2: item_with_skews(7e-12, 2e-12)}
    results = [items[key] for key in order]
    assert sweep.worst_skew(results) == pytest.approx(9e-12)


def test_worst_skew_without_chained_runs_fails():
    with pytest.raises(stress.StressError, match="no chained run"):
        sweep.worst_skew([])


# ----------------------------------------------------------------------
# Corner summary
# ----------------------------------------------------------------------
def summary_item(folder, case, name):
    circuit = spice.read_netlist(STRESS_CASES / "one.cdl")
    waves = raw.read_raw(folder / case)
    report = stress.analyse(circuit, stress.probe_names(circuit), waves, 1.08,
                            settled_times=(2e-12,))
    edge = {"sequencing": 1e-10, "skew": 0.0, "delay": 2e-10,
            "input_skew": 0.0, "input_ramp": 2e-11}
    run = sweep.Run(name, "ss", "swept", 20e-12, 1e-15, 1e-15)
    return {"run": run, "report": report, "edges": [edge]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_corner_summary_takes_the_worst_run_in_either_order(order, raw_cases):
    items = [summary_item(raw_cases, "one_inside.raw", "inside"),
             summary_item(raw_cases, "one_past.raw", "past")]
    results = [items[index] for index in order]
    figures = sweep.corner_figures("ss", results)
    assert figures["ss.ds_peak_V"] == "1.385"
    assert figures["ss.ds_headroom_mV"].startswith("-5 (ma at 0.001 ns, past)")
    assert not sweep.passed(results)
    assert sweep.passed([items[0]])
