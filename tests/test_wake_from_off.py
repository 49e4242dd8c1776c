from breadthband import wake_from_off
from breadthband.macro import macro_table

OUTPUT = """wake_from_off ff_cold: trim_code=4, trim_gm_ms=21.544, wake_from_off_ns=380.2, wake_from_off_final_db=-0.01
Not a sign-off. Configured netlists; runs in build/wake_from_off/ff_cold/spec
"""


def test_parse_reads_the_corner_line():
    figures = wake_from_off.parse("ff_cold", OUTPUT)
    assert figures["wake_from_off_ns"] == 380.2
    assert figures["trim_code"] == 4


def test_parse_refuses_another_corner_and_a_garbled_figure():
    assert wake_from_off.parse("tt", OUTPUT) is None
    assert wake_from_off.parse("ff_cold", OUTPUT.replace("380.2", "x")) is None


def test_table_says_which_corner_failed():
    results = [("tt", {"trim_code": 6.0, "wake_from_off_ns": 320.9}, None),
               ("ss_hot", None, "no figures (signoff exited 1)")]
    text = wake_from_off.table(macro_table("sky130"), results, "2026-12-24")
    assert "   * - tt\n     - 6\n     - 321\n" in text
    assert "     - failed\n     - no figures (signoff exited 1)" in text
