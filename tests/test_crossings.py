from pathlib import Path

from breadthband.crossings import CROSSINGS, command, parse, table
from breadthband.macro import macro_table

CASES = Path(__file__).parent / "cases"
MACRO = macro_table("sky130")


def test_parse_reads_the_base_run_and_every_row():
    text = (CASES / "crossing_sparam.txt").read_text()
    figures, rows = parse("sparam", "ss_cold", text)
    assert figures == {"trim_code": "10", "trim_gm_ms": "19.6", "trim_slope": "0.58",
                       "s21_min_db": "8.9", "s11_max_db": "-12.1"}
    assert rows == [
        ("s21", "met", "extracted core", "8.9 dB", "at least 8"),
        ("mu", "met", "schematic", "1.0071", "at least 1"),
        ("noise_figure", "missed", "extracted core", "5.61 dB", "at most 5.5"),
    ]


def test_a_run_without_figures_is_a_failure_in_the_table():
    crossing = CROSSINGS[0]
    figures, rows = parse("noise", crossing[1], "Error: something broke\n")
    assert figures is None and rows == []
    text, failures = table(MACRO, [(crossing, "noise", command(MACRO, crossing, "noise"), None, [],
                             "no figures in the output (signoff exited 1)")])
    assert failures == [f"{crossing[0]} noise: the run failed "
                        "(no figures in the output (signoff exited 1))"]
    assert "The run failed" in text


def test_missed_rows_are_listed():
    crossing = CROSSINGS[0]
    figures, rows = parse("sparam", "ss_cold", (CASES / "crossing_sparam.txt").read_text())
    text, failures = table(MACRO, [(crossing, "sparam", command(MACRO, crossing, "sparam"), figures, rows, None)])
    assert failures == [f"{crossing[0]} sparam: noise_figure 5.61 dB (at most 5.5)"]
    assert "--at temp=85" in text
