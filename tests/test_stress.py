# ----------------------------------------------------------------------
# test_stress.py  Limits, worst picks and input failures of stress
# ----------------------------------------------------------------------
import importlib.util
import re
import struct

import pytest

from dais import raw, spice, stress
from conftest import CASES

STRESS_CASES = CASES / "stress"

SS_VDD = 1.08
FF_VDD = 1.32

UNREADABLE = {"two_garbled", "two_time_repeats", "two_time_reverses",
              "two_nan", "two_infinite"}


# ----------------------------------------------------------------------
# Raw cases
# ----------------------------------------------------------------------
def load_generator():
    spec = importlib.util.spec_from_file_location("make_raw", STRESS_CASES / "make_raw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_raw = load_generator()


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    return make_raw.write_cases(tmp_path_factory.mktemp("raw_cases"))


@pytest.fixture(scope="session")
def cross_case(tmp_path_factory):
    # A missing ngspice or kit fails every test of the cross-check.
    try:
        return make_raw.simulate_cross(tmp_path_factory.mktemp("cross"))
    except RuntimeError as error:
        pytest.fail(f"cross.cir did not simulate: {error}")


@pytest.fixture
def run_case(raw_cases):
    def run(netlist, case, vdd, **options):
        circuit = spice.read_netlist(STRESS_CASES / netlist)
        probes = stress.probe_names(circuit)
        waves = raw.read_raw(raw_cases / case)
        return stress.analyse(circuit, probes, waves, vdd, **options)
    return run


def test_generator_writes_every_case_once(raw_cases):
    written = sorted(path.stem for path in raw_cases.glob("*.raw"))
    assert written == sorted(make_raw.CASES)
    for name in written:
        if name not in UNREADABLE:
            assert raw.read_raw(raw_cases / f"{name}.raw").time.size == 3


def test_generator_rejects_a_short_point():
    with pytest.raises(ValueError, match="point 1 has 2 values for 3 vectors"):
        make_raw.raw_text("short", make_raw.ONE, [("0", "0", "0"), ("1e-12", "0")])


def test_cross_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RuntimeError, match="ngspice is not on the PATH"):
        make_raw.simulate_cross(tmp_path / "cross")


def test_cross_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        make_raw.simulate_cross(tmp_path / "cross")


def test_cross_with_a_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="holds no ihp-sg13g2"):
        make_raw.simulate_cross(tmp_path / "cross")


def test_cross_with_a_failing_deck_fails(tmp_path, monkeypatch, pdk_root):
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "cross.cir").write_text((STRESS_CASES / "cross.cir").read_text()
                                      .replace("mos_tt", "mos_nokit"))
    monkeypatch.setattr(make_raw, "HERE", broken)
    with pytest.raises(RuntimeError, match="cross.cir exit|holds 'Error'"):
        make_raw.simulate_cross(tmp_path / "cross")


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
def test_pair_just_inside_the_limit_passes(run_case):
    report = run_case("one.cdl", "one_inside.raw", SS_VDD)
    finding = report.transient["ds"]
    assert finding.peak == pytest.approx(1.375)
    assert finding.headroom == pytest.approx(0.005)
    assert report.passed()


def test_pair_just_past_the_limit_fails(run_case):
    report = run_case("one.cdl", "one_past.raw", SS_VDD)
    finding = report.transient["ds"]
    assert finding.headroom == pytest.approx(-0.005)
    assert (finding.device, finding.time) == ("ma", pytest.approx(1e-12))
    assert not report.passed()


def test_ff_drain_source_cap_fails_a_peak_below_vdd_plus_margin(run_case):
    report = run_case("one.cdl", "one_ff.raw", FF_VDD)
    assert report.transient["ds"].peak < FF_VDD + stress.MARGIN
    assert report.transient["ds"].headroom == pytest.approx(-0.02)
    assert report.transient["gs"].headroom == pytest.approx(0.02)
    assert report.worst_transient().pair == "ds"
    assert not report.passed()


@pytest.mark.parametrize("case, headroom, passes", [
    ("one_gate_inside.raw", 0.005, True),
    ("one_gate_past.raw", -0.005, False),
])
def test_ff_gate_pair_at_its_limit(case, headroom, passes, run_case):
    report = run_case("one.cdl", case, FF_VDD)
    assert report.transient["gs"].headroom == pytest.approx(headroom)
    assert report.transient["ds"].headroom > 0
    assert report.passed() is passes


@pytest.mark.parametrize("pair, case, headroom, passes", [
    ("gd", "four_gd_inside.raw", 0.005, True),
    ("gd", "four_gd_past.raw", -0.005, False),
    ("gb", "four_gb_inside.raw", 0.005, True),
    ("gb", "four_gb_past.raw", -0.005, False),
])
def test_ss_gate_drain_and_gate_body_at_their_limit(pair, case, headroom, passes, run_case):
    report = run_case("four.cdl", case, SS_VDD)
    finding = report.transient[pair]
    assert finding.limit == pytest.approx(1.38)
    assert finding.headroom == pytest.approx(headroom)
    assert (finding.device, finding.time) == ("ma", pytest.approx(1e-12))
    assert report.worst_transient().pair == pair
    assert report.passed() is passes


@pytest.mark.parametrize("case, headroom, passes", [
    ("one_settled_inside.raw", 0.005, True),
    ("one_settled_past.raw", -0.005, False),
])
def test_ff_settled_pair_at_its_limit(case, headroom, passes, run_case):
    report = run_case("one.cdl", case, FF_VDD, settled_times=(1e-12, 2e-12))
    assert report.settled.headroom == pytest.approx(headroom)
    assert report.worst_transient().headroom > 0
    assert report.passed() is passes


@pytest.mark.parametrize("case, headroom, passes", [
    ("one_forward_inside.raw", 0.005, True),
    ("one_forward_past.raw", -0.005, False),
])
def test_forward_bias_at_its_limit(case, headroom, passes, run_case):
    report = run_case("one.cdl", case, FF_VDD)
    assert (report.forward.device, report.forward.pair) == ("ma", "bd")
    assert report.forward.headroom == pytest.approx(headroom)
    assert report.passed() is passes


def test_settled_time_outside_the_data_fails(run_case):
    with pytest.raises(stress.StressError, match="lies outside the data"):
        run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(3e-12,))


def test_settled_sample_past_its_limit_fails(run_case):
    report = run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(1e-12,))
    assert report.settled.headroom == pytest.approx(1.20 - 1.375)
    assert not report.passed()


# ----------------------------------------------------------------------
# Worst device in both orders
# ----------------------------------------------------------------------
@pytest.mark.parametrize("netlist", ["two.cdl", "two_swapped.cdl"])
@pytest.mark.parametrize("case, device, peak, moment", [
    ("two_b_worse.raw", "mb", 1.45, 2e-12),
    ("two_a_worse.raw", "ma", 1.45, 1e-12),
])
def test_worst_device_does_not_depend_on_order(netlist, case, device, peak, moment, run_case):
    report = run_case(netlist, case, FF_VDD)
    finding = report.transient["ds"]
    assert finding.device == device
    assert finding.peak == pytest.approx(peak)
    assert finding.time == pytest.approx(moment)


@pytest.mark.parametrize("netlist", ["two.cdl", "two_swapped.cdl"])
@pytest.mark.parametrize("case, device, moment", [
    ("two_b_forward.raw", "mb", 2e-12),
    ("two_a_forward.raw", "ma", 1e-12),
])
def test_worst_forward_bias_does_not_depend_on_order(netlist, case, device, moment, run_case):
    forward = run_case(netlist, case, FF_VDD).forward
    assert (forward.device, forward.pair) == (device, "bd")
    assert forward.peak == pytest.approx(0.25)
    assert forward.time == pytest.approx(moment)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="does not exist"):
        raw.read_raw(tmp_path / "absent.raw")


def test_truncated_binary_raw_fails(tmp_path, cross_case):
    blob = (cross_case / "cross.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) - 100])
    with pytest.raises(raw.RawError, match="data is short"):
        raw.read_raw(cut)


def test_truncated_ascii_raw_fails(tmp_path, raw_cases):
    text = (raw_cases / "two_a_worse.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex(" 2\t")])
    with pytest.raises(raw.RawError, match="ends or breaks before point 3"):
        raw.read_raw(cut)


def test_raw_without_data_section_fails(tmp_path, raw_cases):
    text = (raw_cases / "two_a_worse.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.index("Values:")])
    with pytest.raises(raw.RawError, match="no data section"):
        raw.read_raw(cut)


def test_garbled_raw_value_fails(raw_cases):
    with pytest.raises(raw.RawError, match="ends or breaks before point 3"):
        raw.read_raw(raw_cases / "two_garbled.raw")


@pytest.mark.parametrize("case", ["two_time_repeats.raw", "two_time_reverses.raw"])
def test_raw_time_that_does_not_increase_fails(case, raw_cases):
    with pytest.raises(raw.RawError, match="time does not increase"):
        raw.read_raw(raw_cases / case)


@pytest.mark.parametrize("case", ["two_nan.raw", "two_infinite.raw"])
def test_non_finite_raw_value_fails(case, raw_cases):
    with pytest.raises(raw.RawError, match="value that is not finite"):
        raw.read_raw(raw_cases / case)


def patch_binary(source, target, row, column, value):
    """Copy a binary raw file with one value of its table replaced."""
    blob = bytearray(source.read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    count = len(raw.read_raw(source).vectors)
    offset = start + 8 * (row * count + column)
    blob[offset:offset + 8] = struct.pack("<d", value)
    target.write_bytes(bytes(blob))


def test_non_finite_binary_value_fails(tmp_path, cross_case):
    patched = tmp_path / "nan.raw"
    patch_binary(cross_case / "cross.raw", patched, 5, 1, float("nan"))
    with pytest.raises(raw.RawError, match="value that is not finite"):
        raw.read_raw(patched)


def test_binary_time_that_does_not_increase_fails(tmp_path, cross_case):
    source = cross_case / "cross.raw"
    patched = tmp_path / "repeat.raw"
    patch_binary(source, patched, 5, 0, float(raw.read_raw(source).time[4]))
    with pytest.raises(raw.RawError, match="time does not increase"):
        raw.read_raw(patched)


@pytest.mark.parametrize("field", ["No. Variables", "No. Points"])
def test_garbled_raw_header_count_fails(field, tmp_path, raw_cases):
    text = (raw_cases / "two_a_worse.raw").read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(re.sub(rf"^{field}: \d+$", f"{field}: four", text, flags=re.MULTILINE))
    with pytest.raises(raw.RawError, match="not a count"):
        raw.read_raw(garbled)


def test_unparsed_netlist_line_fails():
    with pytest.raises(spice.NetlistError, match=r"garbled\.cdl:6: unparsed line 'QB"):
        spice.read_netlist(STRESS_CASES / "garbled.cdl")


def test_mosfet_line_without_its_body_net_fails():
    with pytest.raises(spice.NetlistError, match=r"missing_terminal\.cdl:5: "):
        spice.read_netlist(STRESS_CASES / "missing_terminal.cdl")


def test_mosfet_line_without_its_body_net_names_the_nets():
    with pytest.raises(spice.NetlistError, match="needs four nets and a model"):
        spice.read_netlist(STRESS_CASES / "missing_terminal.cdl")


def test_unknown_mosfet_model_fails():
    with pytest.raises(spice.NetlistError, match=r"unknown_model\.cdl:5: unknown MOSFET model 'nch'"):
        spice.read_netlist(STRESS_CASES / "unknown_model.cdl")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="does not exist"):
        spice.read_netlist(tmp_path / "absent.cdl")


def test_vector_missing_from_raw_fails(raw_cases):
    circuit = spice.read_netlist(STRESS_CASES / "two.cdl")
    waves = raw.read_raw(raw_cases / "one_inside.raw")
    with pytest.raises(raw.RawError, match="not in the simulation data"):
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
def test_pair_agrees_with_printed_node_voltages(pair, cross_case):
    circuit = spice.read_netlist(STRESS_CASES / "cross.cdl")
    probes = stress.probe_names(circuit)
    waves = raw.read_raw(cross_case / "cross.raw")
    finding = stress.analyse(circuit, probes, waves, 1.20).transient[pair]

    rows = printed_table(cross_case / "cross.print")
    moment = min(rows, key=lambda time: abs(time - finding.time))
    assert moment == pytest.approx(finding.time, rel=1e-6)

    def printed(net):
        return 0.0 if net == "0" else rows[moment][f"v({net})"]

    device = next(item for item in circuit.devices if item.name == finding.device)
    first, second = (device.net(terminal) for terminal in pair)
    assert abs(abs(printed(first) - printed(second)) - finding.peak) < 5e-3


@pytest.mark.parametrize("netlist", ["two.cdl", "two_swapped.cdl"])
def test_worst_settled_sample_does_not_depend_on_order(netlist, run_case):
    report = run_case(netlist, "two_b_worse.raw", FF_VDD, settled_times=(1e-12, 2e-12))
    assert (report.settled.device, report.settled.peak) == ("mb", pytest.approx(1.45))


def test_settled_time_a_rounding_error_past_the_data_takes_the_last_point(run_case):
    report = run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(2e-12 * (1 + 1e-12),))
    assert report.settled.time == pytest.approx(2e-12)


def test_settled_time_just_past_the_tolerance_fails(run_case):
    with pytest.raises(stress.StressError, match="lies outside the data"):
        run_case("one.cdl", "one_inside.raw", SS_VDD, settled_times=(2e-12 * (1 + 2e-9),))
