# ----------------------------------------------------------------------
# test_char_cross.py  Second ngspice runs against the harness data
# ----------------------------------------------------------------------
import json
import re

import pytest

from dais import ngspice, spice
from conftest import REPOSITORY_ROOT

CELL       = "dais_inv_1"
SCHEMATIC  = REPOSITORY_ROOT / "cells" / CELL / f"{CELL}.cdl"
NETLIST    = REPOSITORY_ROOT / "build" / "extracted" / f"{CELL}.spice"
HARNESS_TT = REPOSITORY_ROOT / "build" / "char" / "tt" / f"{CELL}.json"

MEASURE    = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def harness_data(path=HARNESS_TT):
    if not path.is_file():
        pytest.fail(f"{path} does not exist, run make char")
    return json.loads(path.read_text())


def extracted_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(REPOSITORY_ROOT)} does not exist, run make extract")
    return NETLIST


def measurements(folder, names):
    found = {name.lower(): float(value) for name, value in MEASURE.findall((folder / "ngspice.log").read_text())}
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no measurement {', '.join(missing)}"
    return found


def interpolate(data, table, slew, load):
    """Bilinear value of a slew by load table between its grid points."""
    slews, loads = data["slews"], data["loads"]

    def bracket(axis, value):
        assert axis[0] <= value <= axis[-1], f"{value} lies outside {axis}"
        index = max(i for i in range(len(axis) - 1) if axis[i] <= value)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    corners = [[table[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    near = corners[0][0] + (corners[0][1] - corners[0][0]) * down
    far = corners[1][0] + (corners[1][1] - corners[1][0]) * down
    return near + (far - near) * across


def arc(data, source, target):
    chosen = [item for item in data["arcs"] if item["from"] == source and item["to"] == target]
    assert len(chosen) == 1, f"the harness data has {len(chosen)} arcs {source} to {target}"
    return chosen[0]


def test_missing_harness_data_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="does not exist, run make char"):
        harness_data(tmp_path / "tt" / f"{CELL}.json")


# ----------------------------------------------------------------------
# YL to YH skew
# ----------------------------------------------------------------------
SLEW        = 0.04          # ns, 20 to 80 %
LOAD        = 0.015         # pF on YL, YH and Y
RISE_AT     = 1e-9
FALL_AT     = 6e-9
STOP        = 11e-9
STEP        = 1e-12


def skew_deck(header, netlist, ports, vdd):
    ramp = SLEW * 1e-9 / 0.6

    def wave(low, high):
        points = [(0.0, low), (RISE_AT, low), (RISE_AT + ramp, high), (FALL_AT, high), (FALL_AT + ramp, low)]
        return "pwl(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"

    lines = [
        f"{CELL} rail skew",
        f".include {header}",
        f".include {netlist}",
        "VVSS vss 0 0",
        f"VVDD vdd 0 {vdd!r}",
        f"VVDDH vddh 0 {2 * vdd!r}",
        f"VAL al 0 {wave(0.0, vdd)}",
        f"VAH ah 0 {wave(vdd, 2 * vdd)}",
        f"XDUT {' '.join(ports)} {CELL}",
        *(f"C{pin} {pin} 0 {LOAD * 1e-12!r}" for pin in ("yl", "yh", "y")),
        ".options reltol=1e-4",
        f".tran {STEP!r} {STOP!r} 0 {STEP!r}",
    ]

    # input middles and output middles of both edges
    for name, edge, start in (("up", "rise", RISE_AT), ("down", "fall", FALL_AT)):
        after = "fall" if edge == "rise" else "rise"
        lines += [f".meas tran al_{name} when v(al)={0.5 * vdd!r} {edge}=1 td={start!r}",
                  f".meas tran ah_{name} when v(ah)={1.5 * vdd!r} {edge}=1 td={start!r}",
                  f".meas tran yl_{name} when v(yl)={0.5 * vdd!r} {after}=1 td={start!r}",
                  f".meas tran yh_{name} when v(yh)={1.5 * vdd!r} {after}=1 td={start!r}"]
    return "\n".join(lines + [".end"]) + "\n"


def test_rail_skew_agrees_with_the_harness(tmp_path, pdk_root):
    data = harness_data()
    netlist = extracted_netlist()
    assert SLEW in data["slews"] and LOAD in data["loads"]

    folder = ngspice.prepare(tmp_path / "skew")
    header, vdd = ngspice.corner_header(folder, "tt")
    ports = spice.read_netlist(netlist, CELL).ports
    (folder / "deck.cir").write_text(skew_deck(header.resolve(), netlist, ports, vdd))
    ngspice.simulate(folder, raw=None)
    names = [f"{pin}_{name}" for pin in ("al", "ah", "yl", "yh") for name in ("up", "down")]
    found = measurements(folder, names)

    low, high = arc(data, "AL", "YL"), arc(data, "AH", "YH")
    for name, table in (("up", "cell_fall"), ("down", "cell_rise")):
        delay_low = found[f"yl_{name}"] - found[f"al_{name}"]
        delay_high = found[f"yh_{name}"] - found[f"ah_{name}"]
        expected_low = interpolate(data, low[table], SLEW, LOAD) * 1e-9
        expected_high = interpolate(data, high[table], SLEW, LOAD) * 1e-9
        skew = found[f"yl_{name}"] - found[f"yh_{name}"]
        expected = expected_low - expected_high
        print(f"input {name}: YL {delay_low * 1e12:.2f} ps (harness {expected_low * 1e12:.2f}), "
              f"YH {delay_high * 1e12:.2f} ps (harness {expected_high * 1e12:.2f}), "
              f"skew {skew * 1e12:.3f} ps (harness {expected * 1e12:.3f})")

        assert abs(skew - expected) <= max(2e-12, 0.1 * abs(expected)), name
        assert (skew > 0) == (expected > 0), f"the skew of the {name} edge changes sign"

        # A skew of a picosecond or two passes the 2 ps window whatever its
        # factor, so each rail's delay is held to the same window as well.
        assert abs(delay_low - expected_low) <= max(2e-12, 0.05 * expected_low), name
        assert abs(delay_high - expected_high) <= max(2e-12, 0.05 * expected_high), name


# ----------------------------------------------------------------------
# Leakage of the devices one by one
# ----------------------------------------------------------------------
# Settled levels of the nets in each state, in units of VDD
SETTLED = {
    "AL&AH":   {"vss": 0, "vdd": 1, "vddh": 2, "al": 1, "ah": 2, "y": 0, "yl": 0, "yh": 1,
                "node_a": 1, "high_series": 1, "high_inverted": 1, "high_delayed": 2,
                "node_b": 0, "low_series": 0, "low_inverted": 0, "low_delayed": 1},
    "!AL&!AH": {"vss": 0, "vdd": 1, "vddh": 2, "al": 0, "ah": 1, "y": 2, "yl": 1, "yh": 2,
                "node_a": 2, "high_series": 2, "high_inverted": 2, "high_delayed": 1,
                "node_b": 1, "low_series": 1, "low_inverted": 1, "low_delayed": 0},
}

# Every device of the schematic sits alone between ideal sources at the
# settled levels. A net at VDDH level is fed from VDDH through an on
# device in the cell, so the current of every terminal on such a net is
# VDDH current. The inputs keep sources of their own, as in the harness.
INPUTS = ("al", "ah")


def schematic_device(name):
    """Nets, model and size of one device, read from its CDL line."""
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            nets = [field.lower() for field in fields[1:5]]
            sizes = [field for field in fields[6:] if field.split("=")[0].lower() in ("w", "l", "ng")]
            assert len(sizes) == 3, f"{name} lacks one of w, l and ng"
            return nets, fields[5], sizes
    pytest.fail(f"no device {name} in {SCHEMATIC}")


def schematic_devices():
    return [line.split()[0].lower() for line in SCHEMATIC.read_text().splitlines()
            if line[:1] in ("M", "m")]


def device_deck(header, state):
    levels = SETTLED[state]
    lines = [f"{CELL} device leakage",
             f".include {header}",
             "VLOW level0 0 0",
             "VMIDDLE level1 0 {vdd}",
             "VHIGH level2 0 {2 * vdd}"]
    lines += [f"V{pin} {pin} 0 {{{levels[pin]} * vdd}}" for pin in INPUTS]
    for name in schematic_devices():
        nets, model, sizes = schematic_device(name)
        terminals = [net if net in INPUTS else f"level{levels[net]}" for net in nets]
        lines.append(f"X{name} {' '.join(terminals)} {model} {' '.join(sizes)}")
    lines += [".control", "op", "let drawn = -i(vhigh)", "let sunk = i(vlow)", "print drawn sunk", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("state", ["AL&AH", "!AL&!AH"])
def test_leakage_is_the_sum_of_its_devices(tmp_path, pdk_root, state):
    data = harness_data()
    entries = [entry for entry in data["leakage"] if entry["when"] == state]
    assert len(entries) == 1, f"the harness data has {len(entries)} leakage states {state}"
    harness = {"drawn": entries[0]["currents"]["VDDH"] * 1e-9, "sunk": entries[0]["currents"]["VSS"] * 1e-9}

    folder = ngspice.prepare(tmp_path / "leak")
    header, vdd = ngspice.corner_header(folder, "tt")
    assert data["temperature"] == 25 and data["vdd"] == vdd
    (folder / "deck.cir").write_text(device_deck(header.resolve(), state))
    ngspice.simulate(folder, raw=None)
    devices = measurements(folder, ["drawn", "sunk"])
    for name, supply in (("drawn", "VDDH"), ("sunk", "VSS")):
        print(f"{state}: {supply} of {len(schematic_devices())} devices {devices[name] * 1e9:.4f} nA, "
              f"cell {harness[name] * 1e9:.4f} nA, ratio {devices[name] / harness[name]:.3f}")

    # VSS tells the states apart (0.15 against 0.49 nA at tt), VDDH less so
    for name in ("drawn", "sunk"):
        assert harness[name] > 0
        assert 0.8 * harness[name] <= devices[name] <= 1.25 * harness[name], name
