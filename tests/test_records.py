import numpy as np
import pytest
import skrf

from breadthband import records, rf
from breadthband.macro import macro_table
from breadthband.post import PostError

MACRO = macro_table("sky130")


def delay_line(delay_s, start=3.168, stop=4.752, points=496):
    freq = skrf.Frequency(start, stop, points, unit="GHz")
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = 0.5 * np.exp(-2j * np.pi * freq.f * delay_s)
    return skrf.Network(frequency=freq, s=s)


def test_band_delay_of_a_delay_line_holds_the_band_alone():
    delay = records.band_delay_s(delay_line(150e-12, 3.0656, 4.8544, 560), MACRO.band_hz)
    assert delay.size == 496
    assert np.allclose(delay, 150e-12, rtol=1e-9)


def test_band_delay_needs_the_band_edges():
    with pytest.raises(rf.MeasurementError, match="band edge"):
        records.band_delay_s(delay_line(150e-12, 2, 6, 201), MACRO.band_hz)


def levels(product_slope):
    result = []
    for pin in range(-40, -9, 2):
        tone = 10 ** ((pin + 10) / 20)
        product = 10 ** ((product_slope * pin + 40) / 20)
        result.append((float(pin), [tone, tone], [product, product]))
    return result


@pytest.mark.parametrize("product_slope", [3.0, 2.0])
def test_slopes_of_tones_and_products(product_slope):
    tone_slope, found = records.slopes(levels(product_slope))
    assert tone_slope == pytest.approx(1.0, abs=1e-9)
    assert found == pytest.approx(product_slope, abs=1e-9)


def test_slopes_need_levels_in_their_span():
    with pytest.raises(PostError):
        records.slopes([level for level in levels(3.0) if level[0] > -20])


def test_table_lists_a_failed_corner():
    text, failures = records.table(MACRO, [{"corner": "ss_hot", "command": "x", "failure": "no fitted model"}])
    assert failures == ["ss_hot: no fitted model"]
    assert "failed: no fitted model" in text
