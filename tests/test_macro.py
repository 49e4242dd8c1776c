import re
import shutil
import subprocess

import pytest

from breadthband import macro
from breadthband.macro import MacroError, frequency_label, macro_table, read_table, table_path

GOOD = """* a macro
.param band_low = 3.168e9
.param tester_supply = 1.8
.csparam band_low = {band_low}
.csparam tester_supply = {tester_supply}
"""


def test_the_lower_band_macro_reads_its_table():
    lower = macro_table("sky130")
    assert lower.band_hz == (3.168e9, 4.752e9)
    assert lower.test_hz == 4e9
    assert lower.channels_hz == {1: 3494.4e6, 2: 3993.6e6, 3: 4492.8e6}
    assert lower.channel_width_hz == 499.2e6
    assert lower.wlan_hz == (2.45e9, 5.5e9)
    assert lower.stability_hz == (0.1e9, 15e9)
    assert lower.tester_supply_v == 1.8
    assert lower.target_gm_s == 0.02182
    assert lower.ls1_ohm == 9.2
    assert lower.config == "signoff/breadthband.toml"
    assert str(lower.benches) == "benches/sky130"


def test_the_upper_band_macro_reads_its_table():
    upper = macro_table("sg13g2")
    assert upper.band_hz == (6.24e9, 8.976e9)
    assert upper.test_hz == 7.5e9
    assert upper.channels_hz == {5: 6489.6e6, 9: 7987.2e6}
    assert upper.stability_hz == (0.1e9, 30e9)
    assert upper.tester_supply_v == 1.2
    assert 0.015 < upper.target_gm_s < 0.025
    assert upper.config == "signoff/breadthband_sg13g2.toml"
    assert upper.core_config is None
    assert str(upper.benches) == "benches/sg13g2"
    assert frequency_label(upper.test_hz) == "7g5"


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_ngspice_sees_each_value_in_netlist_and_control_lines(tmp_path, name):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    table = table_path(name)
    values = read_table(table)
    names = sorted(values)
    sources = "\n".join(f"v{key} node_{key} 0 {{{key}}}\nr{key} node_{key} 0 1" for key in names)
    control = "\n".join(f'echo "control {key} $&{key}"' for key in names)
    netlist = "\n".join(f'let netlist_{key} = v(node_{key})\necho "netlist {key} $&netlist_{key}"'
                        for key in names)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"table check\n.include {table}\n{sources}\n"
                    f".control\nset num_threads=1\n{control}\nop\n{netlist}\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    seen = {(match[1], match[2]): float(match[3])
            for match in re.finditer(r"^(control|netlist) (\w+) (\S+)$", result.stdout, re.M)}
    for key in names:
        assert seen[("control", key)] == values[key], key
        assert seen[("netlist", key)] == pytest.approx(values[key], rel=1e-6), key


def test_the_reader_takes_plain_numbers_with_their_csparam(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text(GOOD)
    assert read_table(path) == {"band_low": 3.168e9, "tester_supply": 1.8}


@pytest.mark.parametrize("change, refused", [
    ((".csparam tester_supply = {tester_supply}\n", ""), "no .csparam for tester_supply"),
    (("= 3.168e9", "= 3.168g"), "not a plain number"),
    (("= 3.168e9", "= 3.1681234e9"), "six digits"),
    ((".param tester_supply = 1.8\n", ".param tester_supply = 1.8\n.param tester_supply = 1.9\n"), "given twice"),
    (("{tester_supply}\n", "{band_low}\n"), "must take {tester_supply}"),
    (("* a macro", "vdd vdd 0 1.8"), "neither .param nor .csparam"),
])
def test_the_reader_refuses_a_garbled_table(tmp_path, change, refused):
    path = tmp_path / "macro.spice"
    path.write_text(GOOD.replace(*change))
    with pytest.raises(MacroError, match=re.escape(refused)):
        read_table(path)


def test_an_incomplete_or_unknown_macro_is_refused(tmp_path, monkeypatch):
    with pytest.raises(MacroError, match="no macro 'nowhere'"):
        macro_table("nowhere")

    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "macro.spice").write_text(GOOD)
    monkeypatch.setattr(macro, "BENCHES", tmp_path)
    macro_table.cache_clear()
    try:
        with pytest.raises(MacroError, match="has no band_high"):
            macro_table("sky130")
    finally:
        macro_table.cache_clear()


@pytest.mark.parametrize("hz, label", [(4e9, "4g"), (2.45e9, "2g45"), (5.5e9, "5g5"), (7.9872e9, "7g9872")])
def test_frequency_labels_follow_the_figure_names(hz, label):
    assert frequency_label(hz) == label
