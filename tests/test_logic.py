"""Count logic: RTL testbench, synthesis and the ngspice co-simulation harness."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "devglass_count.sv"
COSIM_WRAPPER = ROOT / "rtl" / "devglass_count_cosim.sv"
HARNESS = ROOT / "benches" / "lib" / "count_logic.sp"
DECK = ROOT / "tests" / "cases" / "count_cosim.sp"

HARNESS_INCLUDE = ".include $ROOT/benches/lib/count_logic.sp"
VVP_ARGUMENT = 'sim_args=["$ROOT/build/devglass_count.vvp"]'
CLOCK_LINE = "Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p {0.5/50.3e6 - 200p} {1/50.3e6})"
RUN_LINE = "tran 100p 4.6u"

BENCH_CASES = [
    "reset_without_clocks",
    "reset_release",
    "stopped_clock_short",
    "stopped_clock_long",
    "stopped_clock_high",
    "count_61mhz_short",
    "count_61mhz_long",
    "count_50mhz_short",
    "start_in_window",
    "start_in_shift_out",
    "reset_in_window",
    "no_x_after_reset",
]


def run(command, cwd=ROOT, timeout=600):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


# RTL testbench

def run_bench(out, rtl=RTL):
    result = run(["bash", str(ROOT / "tests" / "rtl" / "run.sh"), str(out), str(rtl)])
    figures = re.findall(r"(?m)^failures = (\d+)$", result.stdout)
    return result, [int(value) for value in figures]


def test_rtl_bench_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == [0]
    assert f"{len(BENCH_CASES)} passed, 0 failed" in result.stdout
    for case in BENCH_CASES:
        assert re.search(rf"(?m)^PASS {case}:", result.stdout), case


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "devglass_count.sv"
    path.write_text(text.replace(old, new))
    return path


def test_rtl_bench_catches_count_kept_on_dead_clock(tmp_path):
    # Without the clear from start, a stopped clock reads out the last count
    broken = mutant(tmp_path, "assign arm_reset_n = rst_n & ~clear;", "assign arm_reset_n = rst_n;")
    result, figures = run_bench(tmp_path / "out", broken)
    assert result.returncode != 0
    assert figures and figures[0] > 0
    assert re.search(r"(?m)^FAIL stopped_clock_short:", result.stdout)


def test_rtl_bench_catches_lost_edge(tmp_path):
    # The gate closes one clk edge early, so the count is low by one
    broken = mutant(tmp_path, "gate_sync <= {gate_sync[0], gate};",
                    "gate_sync <= {gate_sync[0] & gate, gate};")
    result, figures = run_bench(tmp_path / "out", broken)
    assert result.returncode != 0
    assert re.search(r"(?m)^FAIL count_61mhz_short:", result.stdout)
    assert re.search(r"(?m)^FAIL count_61mhz_long:", result.stdout)


def test_rtl_bench_catches_reversed_scan(tmp_path):
    broken = mutant(tmp_path, "assign scan_out = shifter[15];", "assign scan_out = shifter[0];")
    broken.write_text(broken.read_text().replace("shifter <= {shifter[14:0], 1'b0};",
                                                 "shifter <= {1'b0, shifter[15:1]};"))
    result, figures = run_bench(tmp_path / "out", broken)
    assert result.returncode != 0
    assert re.search(r"(?m)^FAIL count_50mhz_short:", result.stdout)


def test_rtl_bench_fails_without_a_run(tmp_path):
    broken = tmp_path / "devglass_count.sv"
    broken.write_text("module devglass_count(input logic clk); garbled\n")
    result, figures = run_bench(tmp_path / "out", broken)
    assert result.returncode != 0
    assert figures == []


# Synthesis

def test_synthesis_has_no_latch():
    script = (f"read_slang {RTL}; synth -top devglass_count; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    result = run(["yosys", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "latch inferred" not in result.stdout.lower()
    assert re.search(r"\$_DFF", result.stdout)


# Co-simulation harness

@pytest.fixture(scope="module")
def cosim_dir(tmp_path_factory):
    """The RTL built for d_cosim and the harness pointed at it.

    ngspice lowers the case of a path in sim_args, so the .vvp is reached
    through a lower-case link beside the decks.
    """
    folder = tmp_path_factory.mktemp("cosim")
    vvp = folder / "build" / "devglass_count.vvp"
    vvp.parent.mkdir()
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "devglass_count_cosim",
                  "-o", str(vvp), str(COSIM_WRAPPER), str(RTL)])
    assert result.returncode == 0, result.stderr
    (folder / "count.vvp").symlink_to(vvp)

    harness = HARNESS.read_text()
    assert VVP_ARGUMENT in harness
    (folder / "count_logic.sp").write_text(
        harness.replace(VVP_ARGUMENT, 'sim_args=["./count.vvp"]'))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def run_deck(folder, name, changes=()):
    text = DECK.read_text()
    for old, new in ((HARNESS_INCLUDE, ".include count_logic.sp"), *changes):
        assert old in text, old
        text = text.replace(old, new)
    text = text.replace("$ROOT/", f"{ROOT}/")
    deck = folder / name
    deck.write_text(text)
    result = run(["ngspice", "-b", deck.name], cwd=folder, timeout=300)
    output = result.stdout + result.stderr
    count = re.findall(r"(?m)^count = (\S+)$", output)
    error = re.findall(r"(?m)^count_error = (\S+)$", output)
    return output, [float(value) for value in count], [float(value) for value in error]


def test_cosim_counts_50mhz(cosim_dir):
    output, count, error = run_deck(cosim_dir, "count_50mhz.sp")
    assert len(count) == 1 and len(error) == 1, output[-3000:]
    assert count[0] in (80, 81)
    assert error[0] == pytest.approx(abs(count[0] - 80.48), abs=1e-6)


def test_cosim_counts_40mhz(cosim_dir):
    # 40 MHz gives 64, which a reversed or shifted readout would not
    slow = CLOCK_LINE.replace("50.3e6", "40e6")
    output, count, error = run_deck(cosim_dir, "count_40mhz.sp", [(CLOCK_LINE, slow)])
    assert len(count) == 1, output[-3000:]
    assert abs(count[0] - 64) <= 1
    assert error[0] == pytest.approx(abs(count[0] - 80.48), abs=1e-6)


def test_cosim_short_run_prints_no_count(cosim_dir):
    # The run ends before done rises, so the readout must refuse
    output, count, error = run_deck(cosim_dir, "count_short.sp", [(RUN_LINE, "tran 100p 4.35u")])
    assert count == [] and error == []
    assert "count readout failed" in output

