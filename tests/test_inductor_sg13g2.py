import math
from pathlib import Path

import pytest

from helpers import deck_figures

ROOT = Path(__file__).resolve().parents[1]
INDUCTANCE = 2e-9
FREQUENCY = 7.5e9
TYPICAL_RSH = 0.011

# 800 um of 8 um trace per nH
TRACE_SQUARES = 800 * INDUCTANCE * 1e9 / 8
ACROSS_WINDING = 6e-15
TEMPERATURE_COEFFICIENT = 3.8e-3

# the far end is held at ac ground through vfar, whose current is the winding's and cwind's alone
DECK = """sg13g2 inductor model check
.param topmetal2_rsh = {rsh}
.include {root}/ip/sg13g2/inductor.sp
.temp {temp}
xl near far 0 inductor ind={inductance}
vnear near 0 dc 1 ac 1
vfar far 0 dc 0 ac 0
.control
set num_threads=1
op
let resistance = 1/i(vfar)
echo "dc_ohm = $&resistance"
ac lin 1 {frequency} {frequency}
let resistive = real(i(vfar))
let reactive = imag(i(vfar))
echo "y_real = $&resistive"
echo "y_imag = $&reactive"
.endc
.end
"""


def simulate(tmp_path, temp, rsh=TYPICAL_RSH, inductance=INDUCTANCE):
    folder = tmp_path / f"inductor_{inductance}_{rsh}_{temp}"
    folder.mkdir()
    text = DECK.format(root=ROOT, temp=temp, rsh=rsh, inductance=inductance, frequency=FREQUENCY)
    return deck_figures(text, folder, ("dc_ohm", "y_real", "y_imag"))


def winding(figures):
    # take off the underpass's capacitance across the winding
    omega = 2 * math.pi * FREQUENCY
    admittance = complex(figures["y_real"], figures["y_imag"]) - 1j * omega * ACROSS_WINDING
    return 1 / admittance


def winding_q(figures):
    impedance = winding(figures)
    return impedance.imag / impedance.real


def test_dc_resistance_at_27c(tmp_path):
    assert simulate(tmp_path, 27)["dc_ohm"] == pytest.approx(TYPICAL_RSH * TRACE_SQUARES, rel=0.01)


def test_dc_resistance_follows_topmetal2_temperature(tmp_path):
    ratio = simulate(tmp_path, 85)["dc_ohm"] / simulate(tmp_path, 27)["dc_ohm"]
    assert ratio == pytest.approx(1 + TEMPERATURE_COEFFICIENT * 58, rel=0.002)


def test_dc_resistance_follows_sheet_resistance(tmp_path):
    low = simulate(tmp_path, 27, rsh=0.0075)["dc_ohm"]
    high = simulate(tmp_path, 27, rsh=0.0145)["dc_ohm"]
    assert low == pytest.approx(0.0075 * TRACE_SQUARES, rel=0.01)
    assert high == pytest.approx(0.0145 * TRACE_SQUARES, rel=0.01)


@pytest.mark.parametrize("inductance", [1e-9, 2e-9, 3e-9])
def test_q_is_ten_at_7g5_and_27c(tmp_path, inductance):
    figures = simulate(tmp_path, 27, inductance=inductance)
    assert winding_q(figures) == pytest.approx(10, rel=0.05)
    assert winding(figures).imag / (2 * math.pi * FREQUENCY) == pytest.approx(inductance, rel=0.03)


@pytest.mark.parametrize("temp, expected", [(-40, 12), (85, 8.7)])
def test_q_follows_temperature(tmp_path, temp, expected):
    assert winding_q(simulate(tmp_path, temp)) == pytest.approx(expected, rel=0.04)


def test_q_follows_sheet_resistance(tmp_path):
    # skin loss goes as sqrt(rho) and the dc part as rho, which is about a quarter at tt
    dc_share = TYPICAL_RSH * TRACE_SQUARES / (2 * math.pi * FREQUENCY * INDUCTANCE / 10)
    for rsh in (0.0075, 0.0145):
        ratio = rsh / TYPICAL_RSH
        expected = 10 / (dc_share * ratio + (1 - dc_share) * math.sqrt(ratio))
        assert winding_q(simulate(tmp_path, 27, rsh=rsh)) == pytest.approx(expected, rel=0.03)
