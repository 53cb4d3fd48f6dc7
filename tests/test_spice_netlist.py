"""SPICE netlist reading shared by the bench scripts, benches/spice_netlist.py."""

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import spice_netlist  # noqa: E402


def test_continuation_joined_to_the_line_before():
    assert spice_netlist.logical_lines("X1 a\n+ b\n+c\nR1 a b 1") == ["X1 a b c", "R1 a b 1"]


def test_subckts_by_name_with_ports_and_instances():
    subckts = spice_netlist.read_subckts(CASES / "netlist" / "continued.spice")
    assert sorted(subckts) == ["leaf", "top"]
    assert subckts["top"] == (["a", "b", "c"], [["x1", "a", "b", "c", "leaf"]])
    assert subckts["leaf"] == (["p", "q", "r"], [["r1", "p", "q", "1k"]])


def test_missing_file_fails():
    with pytest.raises(OSError):
        spice_netlist.read_subckts(CASES / "netlist" / "absent.spice")
