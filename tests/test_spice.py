# ----------------------------------------------------------------------
# test_spice.py  Subcircuit ports of library netlists
# ----------------------------------------------------------------------
import pytest

from dais import spice

LIBRARY = """* library of two cells
.subckt nokit_tie_1 Y VDD VSS
XD1 VSS Y dantenna l=780n w=780n m=1
.ends
.SUBCKT nokit_nand2_1 Y A
+ B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
"""


def library(tmp_path):
    path = tmp_path / "library.spice"
    path.write_text(LIBRARY)
    return path


def test_ports_follow_continuation_lines_past_other_devices(tmp_path):
    assert spice.subcircuit_ports(library(tmp_path), "NOKIT_NAND2_1") == ["y", "a", "b", "vdd", "vss"]
    assert spice.subcircuit_ports(library(tmp_path), "nokit_tie_1") == ["y", "vdd", "vss"]


def test_the_whole_library_is_not_flat(tmp_path):
    with pytest.raises(spice.NetlistError, match="must be flat"):
        spice.read_netlist(library(tmp_path), "nokit_nand2_1")


def test_a_missing_subcircuit_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="no subcircuit nokit_nor2_1"):
        spice.subcircuit_ports(library(tmp_path), "nokit_nor2_1")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="does not exist"):
        spice.subcircuit_ports(tmp_path / "none.spice", "nokit_nand2_1")
