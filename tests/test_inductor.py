import math
import os
from pathlib import Path

import pytest

from helpers import deck_figures

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
INDUCTANCE = 3.8e-9

DECK = """inductor model check
.lib {kit} {corner}
.include {root}/ip/sky130/inductor.sp
.temp {temp}
xl a 0 0 inductor ind={inductance}
vprobe a 0 dc 1 ac 1
.control
set num_threads=1
op
let resistance = -1/i(vprobe)
echo "dc_ohm = $&resistance"
ac lin 1 4e9 4e9
let impedance = -1/i(vprobe)
let resistive = real(impedance)
let reactive = imag(impedance)
echo "z_real = $&resistive"
echo "z_imag = $&reactive"
.endc
.end
"""


def simulate(tmp_path, temp, corner="tt"):
    if not KIT.is_file():
        pytest.fail(f"kit library not found: {KIT}")
    folder = tmp_path / f"inductor_{corner}_{temp}"
    folder.mkdir()
    text = DECK.format(kit=KIT, corner=corner, root=ROOT, temp=temp, inductance=INDUCTANCE)
    return deck_figures(text, folder, ("dc_ohm", "z_real", "z_imag"))


def winding_q(figures):
    # the winding alone: take off the 40 fF per nH at the driven end and the 10 fF across
    omega = 2 * math.pi * 4e9
    impedance = complex(figures["z_real"], figures["z_imag"])
    shunt = 1j * omega * (40e-15 * INDUCTANCE * 1e9 + 10e-15)
    winding = 1 / (1 / impedance - shunt)
    return winding.imag / winding.real


def test_q_is_eight_at_4ghz(tmp_path):
    q = winding_q(simulate(tmp_path, 27))
    assert q == pytest.approx(8, rel=0.05)


def test_dc_resistance_follows_metal5_temperature(tmp_path):
    cold = simulate(tmp_path, 27)["dc_ohm"]
    hot = simulate(tmp_path, 85)["dc_ohm"]
    # metal5: tc1 3.5e-3 and tc2 -7.5e-7 per K about the simulator's 27 C
    expected = 1 + 3.5e-3 * 58 - 7.5e-7 * 58 ** 2
    assert hot / cold == pytest.approx(expected, rel=0.01)
    assert 5 < cold < 12


def test_q_falls_when_hot(tmp_path):
    assert winding_q(simulate(tmp_path, 85)) < winding_q(simulate(tmp_path, 27)) - 0.3
