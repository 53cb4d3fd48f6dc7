"""Parallel fingers merged in an extracted netlist, benches/merge_fingers.py."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import merge_fingers  # noqa: E402

CASE = CASES / "fingers"


def merged(name="known.spice"):
    text, fingers, devices = merge_fingers.merge((CASE / name).read_text())
    return text.splitlines(), fingers, devices


def transistor(lines, name):
    line, = [line for line in lines if line.split()[0] == name]
    fields = line.split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_three_fingers_become_one_device():
    lines, fingers, devices = merged()
    assert (fingers, devices) == (7, 4)
    nets, values = transistor(lines, "X0")
    assert nets == ["tail", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == pytest.approx(6)
    assert values["nf"] == "3"
    assert values["l"] == "0.5"
    # junction areas and perimeters are summed, not scaled from the first
    assert float(values["ad"]) == pytest.approx(1.16)
    assert float(values["as"]) == pytest.approx(1.16)
    assert float(values["pd"]) == pytest.approx(9.16)
    assert float(values["ps"]) == pytest.approx(9.16)


def test_drain_and_source_in_either_order_merge():
    lines, _, _ = merged()
    nets, values = transistor(lines, "X3")
    assert values["nf"] == "2"
    assert float(values["w"]) == pytest.approx(8)
    assert not [line for line in lines if line.startswith("X4 ")]


def test_other_length_or_gate_stays_apart():
    lines, _, _ = merged()
    assert transistor(lines, "X5")[1]["nf"] == "1"
    _, values = transistor(lines, "X7")
    assert values["nf"] == "1"
    assert float(values["ad"]) == pytest.approx(4189.5)


def test_other_lines_kept_in_place():
    lines, _, _ = merged()
    assert "X6 outn vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    assert "Cw0 inp outn 1.5e-16" in lines
    assert lines[-1] == ".ends macro"
    assert lines.index("Cw1 tail vss 2e-15") > lines.index(
        [line for line in lines if line.startswith("X7 ")][0])


@pytest.mark.parametrize("name, message", [("garbled.spice", "two"),
                                           ("no_width.spice", "no w"),
                                           ("no_transistor.spice", "no transistors")])
def test_bad_netlists_fail(name, message):
    with pytest.raises(ValueError, match=message):
        merged(name)


def test_command_writes_and_reports(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "merge_fingers.py"),
                             str(CASE / "known.spice"), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "7 fingers as 4 transistors" in result.stdout
    assert out.read_text().startswith("* Fingers merged by benches/merge_fingers.py")


def test_command_without_arguments_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "merge_fingers.py")],
                            capture_output=True, text=True)
    assert result.returncode == 2
