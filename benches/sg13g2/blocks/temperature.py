"""Trim temperature bench: which routes to the tester's 27 C reach the kit's devices.

Run by signoff as a command bench at each corner. The twins' temperature offset
needs the corner's temperature, which a plain deck cannot read.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TESTER_TEMPERATURE = 27
DEVICES = ("nmos", "pmos", "rppd")
FIGURES = [f"{device}_{name}" for device in DEVICES for name in (
    "corner_ua", "sweep_ua", "set_temp_ua", "twin_ua", "sweep_error_pct", "set_temp_error_pct", "shift_pct")]
FIGURES += ["sweep_error_max_pct", "after_sweep_error_max_pct", "after_reset_error_max_pct",
            "ptat_corner_ua", "ptat_sweep_ua", "ptat_set_temp_ua", "ptat_sweep_error_pct"]
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small", re.I)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    offset = TESTER_TEMPERATURE - float(os.environ["SIGNOFF_TEMP"])
    deck = Path(__file__).with_suffix(".sp").read_text()
    deck = deck.replace("@HEADER@", os.environ["SIGNOFF_HEADER"]).replace("@OFFSET@", repr(offset))
    (folder / "temperature.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "temperature.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "temperature.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if run.returncode != 0 or errors:
        sys.exit(f"ngspice exit status {run.returncode}\n" + "\n".join(errors[-10:] or log.splitlines()[-10:]))

    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        sys.exit("no value for " + ", ".join(missing))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
