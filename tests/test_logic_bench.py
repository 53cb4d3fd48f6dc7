"""Runner of the logic testbench on the model: runs that do not finish must never give a figure."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic" / "run.sh"
RTL = ROOT / "rtl" / "devglass_count.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.par"


def run(tmp_path, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"), **environment)
    return subprocess.run(["bash", str(RUNNER)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)


def assert_no_figure(result):
    assert result.returncode != 0, result.stdout + result.stderr
    assert not re.search(r"(?m)^failures = ", result.stdout)


def test_compile_error_gives_no_figure(tmp_path):
    broken = tmp_path / "devglass_count.sv"
    broken.write_text(RTL.read_text().replace("endmodule", "endmodul", 1))
    assert_no_figure(run(tmp_path, LOGIC_RTL=str(broken)))


def test_model_fatal_gives_no_figure(tmp_path):
    parameters = tmp_path / "broken.par"
    parameters.write_text(PARAMETERS.read_text() + "unknown_parameter 1\n")
    result = run(tmp_path, LOGIC_PARAMETERS=str(parameters))
    assert_no_figure(result)
    assert "did not finish" in result.stderr


def test_early_finish_gives_no_figure(tmp_path):
    # The design ends the simulation before any testbench reaches its closing line
    early = tmp_path / "devglass_count.sv"
    early.write_text(RTL.read_text().replace("endmodule", "  initial #100 $finish;\n\nendmodule", 1))
    result = run(tmp_path, LOGIC_RTL=str(early))
    assert_no_figure(result)
    assert "did not finish" in result.stderr


def test_missing_parameter_file_gives_no_figure(tmp_path):
    assert_no_figure(run(tmp_path, LOGIC_PARAMETERS=str(tmp_path / "absent.par")))
