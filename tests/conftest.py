"""Shared runner for the ngspice decks in tests/cases."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Plain ngspice, and the settings signoff puts in its own .spiceinit
INIT = {
    "plain": ["set num_threads=1"],
    "signoff": ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10"],
}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


@dataclass
class Run:
    returncode: int
    output: str
    figures: dict

    def figure(self, name):
        assert self.returncode == 0, self.output
        assert name in self.figures, f"{name} not printed\n{self.output}"
        return self.figures[name]


def replace_once(text, old, new):
    """Replace exactly one occurrence, so a variant cannot run unchanged by mistake."""
    assert text.count(old) == 1, f"expected exactly one {old!r}"
    return text.replace(old, new)


class Spice:
    def __init__(self, folder, init):
        self.folder = folder
        self.init = init
        self.program = shutil.which("ngspice")
        assert self.program, "ngspice is not on the PATH"
        (folder / ".spiceinit").write_text("\n".join(INIT[init]) + "\n")

    def library(self, name, text):
        """Write a modified copy of a benches/lib file and return its path."""
        path = self.folder / name
        path.write_text(text)
        return path

    def run(self, case, edits=(), timeout=120):
        text = (CASES / case).read_text()
        for old, new in edits:
            text = replace_once(text, old, new)
        text = text.replace("$ROOT", str(ROOT))
        deck = self.folder / case
        deck.write_text(text)

        result = subprocess.run(
            [self.program, "-b", deck.name],
            cwd=self.folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
        output = result.stdout + result.stderr
        if self.init == "signoff":
            assert "Compatibility modes selected: hs a" in output, output

        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        return Run(result.returncode, output, figures)


@pytest.fixture(params=sorted(INIT))
def spice(request, tmp_path):
    return Spice(tmp_path, request.param)
