from breadthband import wake_from_off
from breadthband.macro import macro_table
from breadthband.sim import printed_figures

OUTPUT = """wake_from_off ff_cold: trim_code=4, trim_gm_ms=21.544, wake_from_off_ns=380.2, wake_from_off_final_db=-0.01
function tt step_scale=0.5: trim_code=6, gain_db=17.091
Not a sign-off. Configured netlists; runs in build/wake_from_off/ff_cold/spec
"""


def test_printed_figures_reads_the_corner_line():
    figures = printed_figures(OUTPUT, "wake_from_off ff_cold: ")
    assert figures["wake_from_off_ns"] == 380.2
    assert figures["trim_code"] == 4
    assert printed_figures(OUTPUT, "function tt ")["gain_db"] == 17.091


def test_printed_figures_refuses_another_corner_and_a_garbled_figure():
    assert printed_figures(OUTPUT, "wake_from_off tt: ") is None
    assert printed_figures(OUTPUT.replace("380.2", "x"), "wake_from_off ff_cold: ") is None


def test_table_says_which_corner_failed():
    results = [("tt", {"trim_code": 6.0, "wake_from_off_ns": 320.9}, None),
               ("ss_hot", None, "no figures (signoff exited 1)")]
    text = wake_from_off.table(macro_table("sky130"), results, "2026-12-24")
    assert "   * - tt\n     - 6\n     - 321\n" in text
    assert "     - failed\n     - no figures (signoff exited 1)" in text
