"""Production trim of the input device's transconductance."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from breadthband.macro import DEFAULT, MacroError, macro_table

CODES = 16
HEADER = ["code", "i_vss_in", "v_vb1_test", "v_rfin"]


class TrimError(ValueError):
    """The sweep cannot be trusted or gives no usable code."""


@dataclass
class Sweep:
    code: np.ndarray
    current: np.ndarray
    vb1: np.ndarray
    rfin: np.ndarray | None


def read_sweep(path):
    """Read a sweep CSV into a Sweep ordered by code."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TrimError(f"sweep {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"sweep {path} cannot be read ({error})") from None
    if not text.strip():
        raise TrimError(f"sweep {path} is empty")

    # a logger or an ngspice echo always ends the row, so a missing line end
    # marks a cut-off file even when the last number still parses
    if not text.endswith("\n"):
        raise TrimError(f"sweep {path} has no line end after its last row, it looks truncated")

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    header = [field.strip().lower() for field in lines[0][1].split(",")]
    if header != HEADER:
        raise TrimError(f"sweep {path}: header {lines[0][1]!r}, expected {','.join(HEADER)!r}")

    rows = {}
    rfin_given = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise TrimError(
                f"sweep {path}:{number}: {len(fields)} fields where {len(HEADER)} are expected, "
                "the row is partial or garbled")
        code = _parse(path, number, "code", fields[0])
        if code != int(code) or not 0 <= code < CODES:
            raise TrimError(f"sweep {path}:{number}: code {fields[0]} is outside 0 to {CODES - 1}")
        code = int(code)
        if code in rows:
            raise TrimError(f"sweep {path}:{number}: code {code} is repeated")
        current = _parse(path, number, "i_vss_in", fields[1])
        vb1 = _parse(path, number, "v_vb1_test", fields[2])
        rfin = _parse(path, number, "v_rfin", fields[3]) if fields[3] else None
        rfin_given.append(rfin is not None)
        rows[code] = (current, vb1, rfin)

    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise TrimError(f"sweep {path}: {len(rows)} codes, missing {_code_list(missing)}")
    if any(rfin_given) and not all(rfin_given):
        raise TrimError(f"sweep {path}: v_rfin is given in some rows and empty in others")

    ordered = [rows[code] for code in range(CODES)]
    sweep = Sweep(
        code=np.arange(CODES),
        current=np.array([row[0] for row in ordered]),
        vb1=np.array([row[1] for row in ordered]),
        rfin=np.array([row[2] for row in ordered]) if all(rfin_given) else None,
    )
    _check(sweep, path)
    return sweep


def _parse(path, number, name, field):
    try:
        value = float(field)
    except ValueError:
        raise TrimError(f"sweep {path}:{number}: {name} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"sweep {path}:{number}: {name} is {field}")
    return value


def _code_list(codes):
    return ", ".join(str(code) for code in codes)


def _check(sweep, path):
    falling = np.flatnonzero(np.diff(sweep.vb1) <= 0)
    if falling.size:
        code = int(falling[0])
        raise TrimError(
            f"sweep {path}: VB1 does not rise from code {code} to {code + 1} "
            f"({sweep.vb1[code]:.6g} V to {sweep.vb1[code + 1]:.6g} V)")

    # sign convention check: the drain current returning through LS1 is logged positive
    if np.any(sweep.current <= 0):
        code = int(np.flatnonzero(sweep.current <= 0)[0])
        raise TrimError(
            f"sweep {path}: current into VSS_IN at code {code} is {sweep.current[code]:.6g} A, "
            "the drain current must be logged positive")


def gate_source(sweep, ls1_ohm=None):
    """M1's gate-source voltage at every code, from RFIN or else from LS1's resistance."""
    if sweep.rfin is not None:
        return sweep.vb1 - sweep.rfin
    if ls1_ohm is None:
        raise TrimError("the sweep has no v_rfin, and no LS1 resistance was given")
    if not (math.isfinite(ls1_ohm) and ls1_ohm >= 0):
        raise TrimError(f"LS1 resistance {ls1_ohm} ohm is not usable")
    return sweep.vb1 - sweep.current * ls1_ohm


def transconductance(sweep, ls1_ohm=None):
    """Transconductance at every code, in siemens."""
    vgs = gate_source(sweep, ls1_ohm)
    current = sweep.current

    # central steps inside the range, one-sided at both ends
    lower = np.concatenate(([0], np.arange(CODES - 2), [CODES - 2]))
    upper = np.concatenate(([1], np.arange(2, CODES), [CODES - 1]))
    step = vgs[upper] - vgs[lower]
    if np.any(step <= 0):
        code = int(np.flatnonzero(step <= 0)[0])
        raise TrimError(
            f"gate-source voltage does not rise around code {code} "
            f"(step {step[code]:.4g} V between codes {lower[code]} and {upper[code]})")
    return (current[upper] - current[lower]) / step


def pick(sweep, target_gm, ls1_ohm=None):
    """The code whose transconductance is nearest the target, as (code, gm)."""
    if not (math.isfinite(target_gm) and target_gm > 0):
        raise TrimError(f"target transconductance {target_gm} S is not usable")
    gm = transconductance(sweep, ls1_ohm)
    code = int(np.argmin(np.abs(gm - target_gm)))
    if code in (0, CODES - 1):
        raise TrimError(
            f"nearest code {code} is at the end of the range "
            f"(gm {1e3 * gm[code]:.4g} mS, target {1e3 * target_gm:.4g} mS)")
    return code, float(gm[code])


def slope(sweep, code, ls1_ohm=None):
    """d(ln gm)/d(ln I) across the pick, from the steps just below and just above it.

    Each step's transconductance belongs to the mean current of its two codes, so the
    figure needs only the codes next to the pick, and the one-sided values at the ends
    of the range never enter it.
    """
    if not 0 < code < CODES - 1:
        raise TrimError(f"code {code} has no neighbour on both sides for the slope")
    vgs = gate_source(sweep, ls1_ohm)
    current = sweep.current
    steps = []
    for low, high in ((code - 1, code), (code, code + 1)):
        step = vgs[high] - vgs[low]
        rise = current[high] - current[low]
        if step <= 0 or rise <= 0:
            raise TrimError(f"current or gate-source voltage does not rise from code {low} to {high}")
        steps.append((rise / step, (current[high] + current[low]) / 2))
    (gm_below, current_below), (gm_above, current_above) = steps
    return float(math.log(gm_above / gm_below) / math.log(current_above / current_below))


# control script

def _echo_text(text):
    # ngspice expands $ and braces and ends the string at a quote, even inside quotes
    return re.sub(r"[^A-Za-z0-9 .,:;()=+\-_/%'#]", "?", text)


def write_script(path, code=None, gm=None, reason=None, trim_slope=None):
    lines = ["*ng_script"]
    if reason is None:
        lines += [
            f"alterparam trim_code={code}",
            f'echo "trim_code = {code}"',
            f'echo "trim_gm_ms = {1e3 * gm:.6g}"',
        ]
        if trim_slope is not None:
            lines.append(f'echo "trim_slope = {trim_slope:.4g}"')
    else:
        lines.append(f'echo "Error: trim refused: {_echo_text(reason)}"')
    Path(path).write_text("\n".join(lines) + "\n")


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} {text!r} is not a number") from None
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m breadthband.trim",
        description="Pick the trim code from a sweep and write an ngspice control script.")
    parser.add_argument("sweep", help="sweep CSV (code,i_vss_in,v_vb1_test,v_rfin)")
    parser.add_argument("--script", required=True, help="ngspice control script to write")
    parser.add_argument("--macro", default=DEFAULT,
                        help=f"the macro whose table gives the target (default {DEFAULT})")
    parser.add_argument("--target-gm", metavar="SIEMENS",
                        help="target transconductance (default the macro's trim target)")
    parser.add_argument("--ls1-ohm", metavar="OHM",
                        help="LS1 resistance used when v_rfin is empty (default the macro's typical value); "
                             "the RFIN reading is required, since LS1's resistance follows "
                             "the resistor corner and a fixed value moves the pick by codes")
    args = parser.parse_args(argv)

    try:
        if args.target_gm is None:
            target = macro_table(args.macro).target_gm_s
        else:
            target = _number(args.target_gm, "--target-gm")
        if args.ls1_ohm is None:
            ls1_ohm = macro_table(args.macro).ls1_ohm
        else:
            ls1_ohm = _number(args.ls1_ohm, "--ls1-ohm")
        sweep = read_sweep(args.sweep)
        code, gm = pick(sweep, target, ls1_ohm)
        trim_slope = slope(sweep, code, ls1_ohm)
    except (TrimError, MacroError) as error:
        write_script(args.script, reason=str(error))
        print(f"trim refused: {error}", file=sys.stderr)
        return 2

    write_script(args.script, code=code, gm=gm, trim_slope=trim_slope)
    print(f"trim_code = {code}")
    print(f"trim_gm_ms = {1e3 * gm:.6g}")
    print(f"trim_slope = {trim_slope:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
