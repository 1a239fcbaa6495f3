# ----------------------------------------------------------------------
# test_stress.py  Limits, worst picks and input failures of stress
# ----------------------------------------------------------------------
import re

import pytest

from dais import stress
from conftest import CASES

STRESS_CASES = CASES / "stress"

SS_VDD = 1.08
FF_VDD = 1.32


def run_case(netlist, raw, vdd, **options):
    circuit = stress.read_netlist(STRESS_CASES / netlist)
    probes = stress.probe_names(circuit)
    waves = stress.read_raw(STRESS_CASES / raw)
    return stress.analyse(circuit, probes, waves, vdd, **options)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
def test_limits_follow_the_supply_below_the_caps():
    limits = stress.Limits.for_vdd(SS_VDD)
    assert limits.drain == pytest.approx(1.38)
    assert limits.gate == pytest.approx(1.38)
    assert limits.settled == pytest.approx(1.20)


def test_ff_caps_the_drain_source_limit():
    limits = stress.Limits.for_vdd(FF_VDD)
    assert limits.drain == pytest.approx(1.50)
    assert limits.gate == pytest.approx(1.62)


def test_gate_cap_applies_above_it():
    assert stress.Limits.for_vdd(1.40).gate == pytest.approx(1.65)


def test_supply_must_be_positive():
    with pytest.raises(stress.StressError, match="not a positive voltage"):
        stress.Limits.for_vdd(0.0)


# ----------------------------------------------------------------------
# Pair just inside and just past the limit
# ----------------------------------------------------------------------
def test_pair_just_inside_the_limit_passes():
    report = run_case("one.cdl", "one_inside.raw", SS_VDD)
    finding = report.transient["ds"]
    assert finding.peak == pytest.approx(1.375)
    assert finding.headroom == pytest.approx(0.005)
    assert report.passed()


def test_pair_just_past_the_limit_fails():
    report = run_case("one.cdl", "one_past.raw", SS_VDD)
    finding = report.transient["ds"]
    assert finding.headroom == pytest.approx(-0.005)
    assert (finding.device, finding.time) == ("ma", pytest.approx(1e-12))
    assert not report.passed()


def test_ff_drain_source_cap_fails_a_peak_below_vdd_plus_margin():
    report = run_case("one.cdl", "one_ff.raw", FF_VDD)
    assert report.transient["ds"].peak < FF_VDD + stress.MARGIN
    assert report.transient["ds"].headroom == pytest.approx(-0.02)
    assert report.transient["gs"].headroom == pytest.approx(0.02)
    assert report.worst_transient().pair == "ds"
    assert not report.passed()


@pytest.mark.parametrize("raw, headroom, passes", [
    ("one_gate_inside.raw", 0.005, True),
    ("one_gate_past.raw", -0.005, False),
])
def test_ff_gate_pair_at_its_limit(raw, headroom, passes):
    report = run_case("one.cdl", raw, FF_VDD)
    assert report.transient["gs"].headroom == pytest.approx(headroom)
    assert report.transient["ds"].headroom > 0
    assert report.passed() is passes


@pytest.mark.parametrize("raw, headroom, passes", [
    ("one_settled_inside.raw", 0.005, True),
    ("one_settled_past.raw", -0.005, False),
])
def test_ff_settled_pair_at_its_limit(raw, headroom, passes):
    report = run_case("one.cdl", raw, FF_VDD, settled_times=(1e-12, 2e-12))
    assert report.settled.headroom == pytest.approx(headroom)
    assert report.worst_transient().headroom > 0
    assert report.passed() is passes


@pytest.mark.parametrize("raw, headroom, passes", [
    ("one_forward_inside.raw", 0.005, True),
    ("one_forward_past.raw", -0.005, False),
])
def test_forward_bias_at_its_limit(raw, headroom, passes):
    report = run_case("one.cdl", raw, FF_VDD)
    assert (report.forward.device, report.forward.pair) == ("ma", "bd")
    assert report.forward.headroom == pytest.approx(headroom)
    assert report.passed() is passes


def test_settled_time_outside_the_data_fails():
    with pytest.raises(stress.StressError, match="lies outside the data"):
        run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(3e-12,))


def test_settled_sample_past_its_limit_fails():
    report = run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(1e-12,))
    assert report.settled.headroom == pytest.approx(1.20 - 1.375)
    assert not report.passed()


# ----------------------------------------------------------------------
# Worst device in both orders
# ----------------------------------------------------------------------
@pytest.mark.parametrize("netlist", ["two.cdl", "two_swapped.cdl"])
@pytest.mark.parametrize("raw, device, peak, moment", [
    ("two_b_worse.raw", "mb", 1.45, 2e-12),
    ("two_a_worse.raw", "ma", 1.45, 1e-12),
])
def test_worst_device_does_not_depend_on_order(netlist, raw, device, peak, moment):
    report = run_case(netlist, raw, FF_VDD)
    finding = report.transient["ds"]
    assert finding.device == device
    assert finding.peak == pytest.approx(peak)
    assert finding.time == pytest.approx(moment)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="does not exist"):
        stress.read_raw(tmp_path / "absent.raw")


def test_truncated_binary_raw_fails(tmp_path):
    blob = (STRESS_CASES / "cross.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) - 100])
    with pytest.raises(stress.StressError, match="data is short"):
        stress.read_raw(cut)


def test_truncated_ascii_raw_fails(tmp_path):
    text = (STRESS_CASES / "two_a_worse.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex(" 2\t")])
    with pytest.raises(stress.StressError, match="ends or breaks before point 3"):
        stress.read_raw(cut)


def test_raw_without_data_section_fails(tmp_path):
    text = (STRESS_CASES / "two_a_worse.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.index("Values:")])
    with pytest.raises(stress.StressError):
        stress.read_raw(cut)


def test_unparsed_netlist_line_fails():
    with pytest.raises(stress.StressError, match=r"garbled\.cdl:6: unparsed line 'QB"):
        stress.read_netlist(STRESS_CASES / "garbled.cdl")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="does not exist"):
        stress.read_netlist(tmp_path / "absent.cdl")


def test_vector_missing_from_raw_fails():
    circuit = stress.read_netlist(STRESS_CASES / "two.cdl")
    waves = stress.read_raw(STRESS_CASES / "one_inside.raw")
    with pytest.raises(stress.StressError, match="not in the simulation data"):
        stress.analyse(circuit, stress.probe_names(circuit), waves, FF_VDD)


# ----------------------------------------------------------------------
# Cross-check against the printed ngspice table
# ----------------------------------------------------------------------
def printed_table(path):
    """Rows of the ngspice .print table, keyed by time."""
    rows = {}
    columns = None
    for line in path.read_text().splitlines():
        if line.startswith("Index"):
            columns = line.split()[1:]
            continue
        match = re.match(r"^\d+\t", line)
        if match and columns:
            values = [float(field) for field in line.split()[1:]]
            rows[values[0]] = dict(zip(columns, values))
    if not rows:
        pytest.fail(f"{path} holds no printed table")
    return rows


@pytest.mark.parametrize("pair", stress.PAIRS)
def test_pair_agrees_with_printed_node_voltages(pair):
    circuit = stress.read_netlist(STRESS_CASES / "cross.cdl")
    probes = stress.probe_names(circuit)
    waves = stress.read_raw(STRESS_CASES / "cross.raw")
    finding = stress.analyse(circuit, probes, waves, 1.20).transient[pair]

    rows = printed_table(STRESS_CASES / "cross.print")
    moment = min(rows, key=lambda time: abs(time - finding.time))
    assert moment == pytest.approx(finding.time, rel=1e-6)

    def printed(net):
        return 0.0 if net == "0" else rows[moment][f"v({net})"]

    device = next(item for item in circuit.devices if item.name == finding.device)
    first, second = (device.net(terminal) for terminal in pair)
    assert abs(abs(printed(first) - printed(second)) - finding.peak) < 5e-3


@pytest.mark.parametrize("netlist", ["two.cdl", "two_swapped.cdl"])
def test_worst_settled_sample_does_not_depend_on_order(netlist):
    report = run_case(netlist, "two_b_worse.raw", FF_VDD, settled_times=(1e-12, 2e-12))
    assert (report.settled.device, report.settled.peak) == ("mb", pytest.approx(1.45))
