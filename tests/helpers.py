import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Error" not in log and "error:" not in log, log
    return log


def deck_figures(text, folder, names):
    """Run a deck written here in plain ngspice and return the named figures it echoes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = folder / "deck.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder,
                         stdin=subprocess.DEVNULL)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in names:
            figures[name] = float(value)
    assert run.returncode == 0 and len(figures) == len(names), run.stdout[-2000:] + run.stderr[-2000:]
    return figures
