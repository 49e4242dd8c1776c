import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from breadthband import trim
from breadthband.macro import macro_table
from breadthband.trim import TrimError, pick, read_sweep, slope, transconductance

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
HEADER = "code,i_vss_in,v_vb1_test,v_rfin\n"


def square_law_sweep(k=0.035, threshold=0.5, ls1_ohm=10.0, vb1_start=0.75, vb1_step=0.01):
    """Drain current of k (Vgs - Vt)^2 with the source raised by I x R_LS1."""
    rows = []
    for code in range(16):
        vb1 = vb1_start + vb1_step * code
        overdrive = vb1 - threshold
        a = k * ls1_ohm ** 2
        b = -(2 * k * ls1_ohm * overdrive + 1)
        c = k * overdrive ** 2
        current = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
        vgs = vb1 - current * ls1_ohm
        rows.append((code, current, vb1, current * ls1_ohm, 2 * k * (vgs - threshold)))
    return rows


def write_sweep(path, rows, with_rfin=True):
    lines = [HEADER]
    for code, current, vb1, rfin, *_ in rows:
        lines.append(f"{code},{current!r},{vb1!r},{rfin!r}\n" if with_rfin
                     else f"{code},{current!r},{vb1!r},\n")
    path.write_text("".join(lines))
    return path


def typical_lines():
    return (CASES / "sweep_typical.csv").read_text().splitlines(keepends=True)


# reading

def test_typical_sweep():
    sweep = read_sweep(CASES / "sweep_typical.csv")
    assert list(sweep.code) == list(range(16))
    assert sweep.current[7] == 0.00295304
    assert sweep.rfin[15] == 0.044286

    gm = transconductance(sweep)
    vgs = sweep.vb1 - sweep.rfin
    assert gm[7] == pytest.approx((0.00312401 - 0.00278609) / (vgs[8] - vgs[6]))
    assert gm[0] == pytest.approx((sweep.current[1] - sweep.current[0]) / (vgs[1] - vgs[0]))
    assert gm[15] == pytest.approx((sweep.current[15] - sweep.current[14]) / (vgs[15] - vgs[14]))

    code, value = pick(sweep, 0.0205)
    assert code == 7
    assert value == pytest.approx(gm[7])


def test_rows_in_any_order(tmp_path):
    lines = typical_lines()
    body = lines[1:]
    shuffled = [body[index] for index in np.random.default_rng(3).permutation(len(body))]
    path = tmp_path / "shuffled.csv"
    path.write_text(lines[0] + "".join(shuffled))
    assert pick(read_sweep(path), 0.0205) == pick(read_sweep(CASES / "sweep_typical.csv"), 0.0205)


@pytest.mark.parametrize("target, code", [(0.0205, 7), (0.0207, 8), (0.0178, 3), (0.0233, 12)])
def test_nearest_code_either_side(target, code):
    # codes 7 and 8 straddle 20.5 and 20.7 mS unequally, 3 and 12 sit near either end
    assert pick(read_sweep(CASES / "sweep_typical.csv"), target)[0] == code


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_whichever_row_comes_first(tmp_path, order):
    rows = square_law_sweep()[::order]
    sweep = read_sweep(write_sweep(tmp_path / "sweep.csv", rows))
    truth = {row[0]: row[4] for row in rows}
    assert pick(sweep, truth[4] + 1e-5)[0] == 4
    assert pick(sweep, truth[11] - 1e-5)[0] == 11


# recovery of a known device

def test_recovers_gm_with_rfin_column(tmp_path):
    rows = square_law_sweep()
    sweep = read_sweep(write_sweep(tmp_path / "sweep.csv", rows))
    code, gm = pick(sweep, 0.0205)
    assert gm == pytest.approx(rows[code][4], rel=0.01)
    assert 0 < code < 15


def test_recovers_gm_from_ls1_resistance(tmp_path):
    rows = square_law_sweep()
    sweep = read_sweep(write_sweep(tmp_path / "sweep.csv", rows, with_rfin=False))
    assert sweep.rfin is None
    code, gm = pick(sweep, 0.0205, ls1_ohm=10.0)
    assert gm == pytest.approx(rows[code][4], rel=0.01)

    # without the degeneration the estimate is dI/dVB1, about 17 % low here
    low = transconductance(sweep, ls1_ohm=0.0)[code]
    assert low < 0.9 * rows[code][4]

    # with neither RFIN nor LS1's resistance there is no gate-source voltage
    with pytest.raises(TrimError, match="no v_rfin"):
        pick(sweep, 0.0205)


# refusals

def refused(tmp_path, text, match):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(TrimError, match=match):
        read_sweep(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(TrimError, match="not found"):
        read_sweep(tmp_path / "absent.csv")


def test_refuses_an_empty_file(tmp_path):
    refused(tmp_path, "", "empty")
    refused(tmp_path, "\n\n", "empty")


def test_refuses_the_truncated_case():
    with pytest.raises(TrimError, match="truncated"):
        read_sweep(CASES / "sweep_truncated.csv")


def test_refuses_fewer_than_16_codes(tmp_path):
    refused(tmp_path, "".join(typical_lines()[:12]), "missing 11, 12, 13, 14, 15")
    refused(tmp_path, HEADER, "missing")


def test_refuses_a_partial_row(tmp_path):
    lines = typical_lines()
    lines[5] = "4,0.00246447,0.79\n"
    refused(tmp_path, "".join(lines), "partial")


def test_refuses_an_unparsable_field(tmp_path):
    lines = typical_lines()
    lines[5] = "4,0.00246447,0.79o,0.024645\n"
    refused(tmp_path, "".join(lines), "not a number")


def test_refuses_a_missing_code(tmp_path):
    lines = typical_lines()
    del lines[6]
    refused(tmp_path, "".join(lines), "missing 5")


def test_refuses_a_repeated_code(tmp_path):
    lines = typical_lines()
    lines[6] = lines[5]
    refused(tmp_path, "".join(lines), "repeated")


@pytest.mark.parametrize("code", ["16", "-1", "7.5"])
def test_refuses_a_code_out_of_range(tmp_path, code):
    lines = typical_lines()
    lines.append(f"{code},0.0045,0.91,0.045\n")
    refused(tmp_path, "".join(lines), "outside")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_refuses_non_finite_values(tmp_path, value):
    lines = typical_lines()
    lines[9] = f"8,{value},0.83,0.03124\n"
    refused(tmp_path, "".join(lines), f"i_vss_in is {value}")


@pytest.mark.parametrize("vb1", ["0.82", "0.81"])
def test_refuses_vb1_that_does_not_rise(tmp_path, vb1):
    lines = typical_lines()
    lines[9] = f"8,0.00312401,{vb1},0.03124\n"
    refused(tmp_path, "".join(lines), "VB1 does not rise")


def test_refuses_rfin_given_in_some_rows_only(tmp_path):
    lines = typical_lines()
    lines[9] = "8,0.00312401,0.83,\n"
    refused(tmp_path, "".join(lines), "v_rfin")


def test_refuses_a_wrong_header(tmp_path):
    lines = typical_lines()
    lines[0] = "code,i_vss_in,v_rfin,v_vb1_test\n"
    refused(tmp_path, "".join(lines), "header")


@pytest.mark.parametrize("target, code", [(0.010, 0), (0.030, 15)])
def test_refuses_a_pick_at_either_end(target, code):
    with pytest.raises(TrimError, match=f"code {code} is at the end"):
        pick(read_sweep(CASES / "sweep_typical.csv"), target)


# command line

def run_trim(*args, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "breadthband.trim", *map(str, args)],
                          cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def test_cli_writes_the_trim_script(tmp_path):
    script = tmp_path / "trim.ngs"
    # the case's device meets 20.5 mS at code 7
    result = run_trim(CASES / "sweep_typical.csv", "--script", script, "--target-gm", "0.0205",
                      cwd=tmp_path)
    assert result.returncode == 0, result.stderr

    sweep = read_sweep(CASES / "sweep_typical.csv")
    gm = transconductance(sweep)[7]
    assert script.read_text().splitlines() == [
        "*ng_script",
        "alterparam trim_code=7",
        'echo "trim_code = 7"',
        f'echo "trim_gm_ms = {1e3 * gm:.6g}"',
        f'echo "trim_slope = {slope(sweep, 7):.4g}"',
    ]


def test_cli_options(tmp_path):
    rows = square_law_sweep()
    sweep = write_sweep(tmp_path / "sweep.csv", rows, with_rfin=False)
    script = tmp_path / "trim.ngs"
    result = run_trim(sweep, "--script", script, "--target-gm", rows[9][4], "--ls1-ohm", 10,
                      cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "alterparam trim_code=9" in script.read_text().splitlines()


def assert_refused(result, script, reason):
    assert result.returncode == 2
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert any(line.startswith('echo "Error:') for line in lines)
    assert not any("alterparam" in line for line in lines)
    assert reason in result.stderr


def test_cli_refuses_an_end_code(tmp_path):
    script = tmp_path / "trim.ngs"
    result = run_trim(CASES / "sweep_typical.csv", "--script", script, "--target-gm", 0.030,
                      cwd=tmp_path)
    assert_refused(result, script, "code 15 is at the end")


def test_cli_refuses_a_missing_sweep(tmp_path):
    script = tmp_path / "trim.ngs"
    script.write_text("*ng_script\nalterparam trim_code=3\n")
    result = run_trim(tmp_path / "absent.csv", "--script", script, cwd=tmp_path)
    assert_refused(result, script, "not found")


def test_cli_refuses_a_garbled_sweep(tmp_path):
    script = tmp_path / "trim.ngs"
    result = run_trim(CASES / "sweep_truncated.csv", "--script", script, cwd=tmp_path)
    assert_refused(result, script, "truncated")


def test_cli_takes_the_target_from_the_macro_table(tmp_path):
    script = tmp_path / "trim.ngs"
    result = run_trim(CASES / "sweep_typical.csv", "--script", script, "--macro", "sky130", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    code, _ = pick(read_sweep(CASES / "sweep_typical.csv"), macro_table("sky130").target_gm_s)
    assert f"alterparam trim_code={code}" in script.read_text().splitlines()


def test_cli_refuses_an_unknown_macro(tmp_path):
    script = tmp_path / "trim.ngs"
    result = run_trim(CASES / "sweep_typical.csv", "--script", script, "--macro", "nowhere", cwd=tmp_path)
    assert_refused(result, script, "no macro 'nowhere'")


def test_cli_refuses_a_bad_target(tmp_path):
    script = tmp_path / "trim.ngs"
    result = run_trim(CASES / "sweep_typical.csv", "--script", script, "--target-gm", "20m",
                      cwd=tmp_path)
    assert_refused(result, script, "--target-gm")


def test_script_runs_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    assert trim.main([str(CASES / "sweep_typical.csv"), "--script", str(tmp_path / "good.ngs"),
                      "--target-gm", "0.0205"]) == 0
    assert trim.main([str(tmp_path / "absent.csv"), "--script", str(tmp_path / "bad.ngs")]) == 2

    deck = tmp_path / "deck.sp"
    deck.write_text(
        "trim script check\n"
        ".param trim_code=0\n"
        "vcode code 0 dc {trim_code}\n"
        "rcode code 0 1k\n"
        ".op\n"
        ".control\n"
        "set num_threads=1\n"
        "source good.ngs\n"
        "reset\n"
        "run\n"
        "let code_node = v(code)\n"
        "echo \"code_node = $&code_node\"\n"
        "source bad.ngs\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert "trim_code = 7" in log
    assert "code_node = 7" in log
    assert any(line.startswith("Error: trim refused:") and "absent.csv not found" in line
               for line in log.splitlines()), log


# conditioning of the pick

def power_law_sweep(exponent, ls1_ohm=10.0):
    """Drain current rising 5 % a code, with gm proportional to I to the given power."""
    rows = []
    vgs = 0.55
    for code in range(16):
        current = 1e-3 * 1.05 ** code
        rows.append((code, current, vgs + current * ls1_ohm, current * ls1_ohm))
        # dI/dVgs = c I^a, so the next gate-source step is dI / (c I^a)
        vgs += 0.05e-3 * 1.05 ** code / (0.02 * (current / 1e-3) ** exponent)
    return rows


@pytest.mark.parametrize("exponent", [0.3, 0.5, 1.0])
def test_slope_recovers_the_power_law(tmp_path, exponent):
    sweep = read_sweep(write_sweep(tmp_path / "sweep.csv", power_law_sweep(exponent)))
    assert slope(sweep, 7) == pytest.approx(exponent, abs=0.02)


def test_slope_needs_both_neighbours():
    sweep = read_sweep(CASES / "sweep_typical.csv")
    for code in (0, 15):
        with pytest.raises(TrimError, match="neighbour"):
            slope(sweep, code)
