# ----------------------------------------------------------------------
# test_load_bench.py  Liberty limits, plan and deck of the load bench
# ----------------------------------------------------------------------
import pytest

from dais import liberty, load_bench, stress_bench
from dais.drive_bench import Loads
from conftest import CASES, REPOSITORY_ROOT

LIMITS_LIB = CASES / "load" / "limits.lib"
INVERTER   = REPOSITORY_ROOT / "cells" / "dais_inv_1" / "dais_inv_1.cdl"
NAND       = REPOSITORY_ROOT / "cells" / "dais_nand2_1" / "dais_nand2_1.cdl"
TT_LIBERTY = REPOSITORY_ROOT / "lib" / "dais_tt_1p20V_25C.lib"


def inverter(tmp_path):
    return stress_bench.load("dais_inv_1", INVERTER, INVERTER, tmp_path)


def variant(tmp_path, *replacements):
    text = LIMITS_LIB.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
def test_limits_are_the_stated_y_load_the_larger_rail_load_and_the_slower_input(tmp_path):
    limits = load_bench.limits_of(LIMITS_LIB, "dais_inv_1", inverter(tmp_path))
    assert limits.load_y == pytest.approx(0.07e-12)
    assert limits.load_rails == pytest.approx(0.05e-12)
    assert limits.transition == pytest.approx(0.6e-9)
    assert limits.ramp == pytest.approx(1.0e-9)


def test_the_larger_rail_load_and_slower_input_are_taken_in_the_other_order(tmp_path):
    path = variant(tmp_path, ("max_capacitance : 0.05", "max_capacitance : 0.03"),
                   ("max_transition : 0.5", "max_transition : 0.7"))
    limits = load_bench.limits_of(path, "dais_inv_1", inverter(tmp_path))
    assert limits.load_rails == pytest.approx(0.04e-12)
    assert limits.transition == pytest.approx(0.7e-9)


def test_an_input_without_a_stated_transition_takes_the_tables_slowest(tmp_path):
    path = variant(tmp_path, ("      max_transition : 0.6;\n", ""))
    limits = load_bench.limits_of(path, "dais_inv_1", inverter(tmp_path))
    assert limits.transition == pytest.approx(0.9e-9)


def test_the_committed_liberty_allows_0_12_pf_and_2_4_ns_on_every_rail_cell(tmp_path):
    for cell, schematic in (("dais_inv_1", INVERTER), ("dais_nand2_1", NAND)):
        loaded = stress_bench.load(cell, schematic, schematic, tmp_path)
        limits = load_bench.limits_of(TT_LIBERTY, cell, loaded)
        assert (limits.load_y, limits.load_rails, limits.transition) == \
            pytest.approx((0.12e-12, 0.12e-12, 2.4e-9))


def test_a_ramp_follows_the_slew_thresholds(tmp_path):
    path = variant(tmp_path, ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10"),
                   ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90"))
    limits = load_bench.limits_of(path, "dais_inv_1", inverter(tmp_path))
    assert limits.ramp == pytest.approx(0.6e-9 / 0.8)


@pytest.mark.parametrize("old, new, message", [
    ("      max_capacitance : 0.07;\n", "", "no max_capacitance on dais_inv_1 pin Y"),
    ("max_capacitance : 0.07", "max_capacitance : 0", "max_capacitance is 0"),
    ("max_transition : 0.6", "max_transition : -0.6", "max_transition is -0.6"),
    ("max_capacitance : 0.07", 'max_capacitance : "seventy"', "not a number"),
    ("cell (dais_inv_1)", "cell (dais_nand2_1)", "0 cells dais_inv_1"),
])
def test_a_missing_or_garbled_limit_fails(tmp_path, old, new, message):
    path = variant(tmp_path, (old, new))
    with pytest.raises(load_bench.FAILURES, match=message):
        load_bench.limits_of(path, "dais_inv_1", inverter(tmp_path))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        load_bench.limits_of(tmp_path / "absent.lib", "dais_inv_1", inverter(tmp_path))


def test_a_cell_without_delay_tables_has_no_slowest_transition(tmp_path):
    path = variant(tmp_path, ("      max_transition : 0.6;\n", ""))
    text = path.read_text()
    start = text.index("      timing ()")
    end = text.index("    }\n  }\n}")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(liberty.LibertyError, match="no delay table"):
        load_bench.limits_of(path, "dais_inv_1", inverter(tmp_path))


# ----------------------------------------------------------------------
# Studies, plan and deck
# ----------------------------------------------------------------------
def test_a_study_keeps_the_ramp_share():
    limits = load_bench.Limits(0.12e-12, 0.12e-12, 2.4e-9, 4.0e-9)
    study = load_bench.study_limits(limits, load_y=0.035, transition=0.6)
    assert (study.load_y, study.load_rails) == pytest.approx((0.035e-12, 0.12e-12))
    assert (study.transition, study.ramp) == pytest.approx((0.6e-9, 1.0e-9))


def test_a_study_value_that_is_not_positive_fails():
    limits = load_bench.Limits(0.12e-12, 0.12e-12, 2.4e-9, 4.0e-9)
    with pytest.raises(load_bench.BenchError, match="not positive"):
        load_bench.study_limits(limits, load_rails=0.0)


def test_each_input_takes_the_heavy_y_the_heavy_rails_and_the_driven_run(tmp_path):
    loaded = stress_bench.load("dais_nand2_1", NAND, NAND, tmp_path)
    runs = load_bench.plan(loaded.inputs, load_bench.Limits(0.07e-12, 0.05e-12, 0.6e-9, 1.0e-9))
    assert [run.name for run in runs] == ["a_ideal_y", "a_ideal_rails", "a_driven_y",
                                          "b_ideal_y", "b_ideal_rails", "b_driven_y"]
    assert runs[0].loads == Loads(0.07e-12, load_bench.LIGHT)
    assert runs[1].loads == Loads(load_bench.LIGHT, 0.05e-12)
    assert runs[0].step == pytest.approx(3e-12) and runs[2].step == pytest.approx(1e-12)


def test_a_driven_run_inverts_through_the_driver_and_ties_the_other_input(tmp_path, pdk_root):
    loaded = stress_bench.load("dais_nand2_1", NAND, NAND, tmp_path)
    driver = stress_bench.load("dais_inv_1", INVERTER, INVERTER, tmp_path)
    run = load_bench.plan(loaded.inputs, load_bench.Limits(0.07e-12, 0.05e-12, 0.6e-9, 1.0e-9))[2]
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    instances, settled = load_bench.write_deck(run, tmp_path / "run", loaded, driver, header)
    deck = (tmp_path / "run" / "deck.cir").read_text()
    assert "VDRIVELOW  drive_low   0  pwl(0.0 {vdd}" in deck
    assert "XDRIVER drive_low drive_high al ah drive_full vdd vddh vss dais_inv_1" in deck
    assert "XDUT al ah vdd vddh yl yh y vdd vddh vss dais_nand2_1" in deck
    assert "Cdut_y  y  0  7e-14" in deck and "Cdut_yl  yl  0  1e-15" in deck
    assert set(instances) == {"xdriver", "xdut"}
    assert settled[0] == 0.0 and len(settled) == 3
