import math

import numpy as np
import pytest

from breadthband import model
from breadthband.macro import macro_table
from breadthband.rf import available_power_dbm, load_power_dbm

FREQ = np.linspace(2e9, 6e9, 201)
BAND_HZ = macro_table("sky130").band_hz
KNOWN = model.Parameters(
    r_in=47.0, c_in=0.61e-12, l_in=2.7e-9, f_centre=4.2e9, q_tank=5.5, coupling=0.7,
    gm=0.08, c3=120.0, r_out=76.0, c_out=0.23e-12, noise_current=20e-12)


def band(freq):
    return (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])


# input and output networks

def test_input_network_of_a_second_order_bandpass():
    s11, _, _ = model.s_parameters(FREQ, KNOWN)
    r_in, c_in, l_in = model.fit_input_network(FREQ[band(FREQ)], s11[band(FREQ)])
    assert r_in == pytest.approx(47.0, rel=1e-9)
    assert c_in == pytest.approx(0.61e-12, rel=1e-9)
    assert l_in == pytest.approx(2.7e-9, rel=1e-9)


def test_input_network_resonance_sits_where_its_reflection_is_lowest():
    s11, _, _ = model.s_parameters(FREQ, KNOWN)
    resonance = 1 / (2 * math.pi * math.sqrt(KNOWN.l_in * KNOWN.c_in))
    lowest = FREQ[np.argmin(np.abs(s11))]
    assert abs(lowest - resonance) <= FREQ[1] - FREQ[0]


def test_output_network():
    _, _, s22 = model.s_parameters(FREQ, KNOWN)
    r_out, c_out = model.fit_output_network(FREQ[band(FREQ)], s22[band(FREQ)])
    assert r_out == pytest.approx(76.0, rel=1e-9)
    assert c_out == pytest.approx(0.23e-12, rel=1e-9)


@pytest.mark.parametrize("c_in", [0.4e-12, 0.9e-12])
def test_input_network_without_a_resonance_holds_l_at_its_bound(c_in):
    # a parallel R and C alone: the inductance goes to its largest value, and R and C
    # come out close, since 100 nH carries under 2 % of the admittance in the band
    freq = FREQ[band(FREQ)]
    y = 1 / 47.0 + 2j * np.pi * freq * c_in
    s11 = (1 - 50 * y) / (1 + 50 * y)
    r_in, fitted_c, l_in = model.fit_input_network(freq, s11)
    assert l_in == pytest.approx(model.L_IN_MAX, rel=1e-6)
    assert r_in == pytest.approx(47.0, rel=1e-6)
    assert fitted_c == pytest.approx(c_in + 1 / ((2 * np.pi * 3.9e9) ** 2 * model.L_IN_MAX), rel=0.02)


def test_input_network_refuses_an_inductive_slope():
    # a series inductor before a resistor has a susceptance that falls with frequency
    omega = 2 * np.pi * FREQ
    z = 50 + 1j * omega * 3e-9
    s11 = (z - 50) / (z + 50)
    with pytest.raises(model.FitError, match="input network"):
        model.fit_input_network(FREQ, s11)


# coupled pair

def test_pair_peaks_at_the_resonator_without_coupling():
    transfer = np.abs(model.pair_transfer(FREQ, 4e9, 5.0, 1e-4))
    assert FREQ[np.argmax(transfer)] == pytest.approx(4e9, abs=FREQ[1] - FREQ[0])


def test_pair_of_known_parameters_is_recovered():
    _, s21, _ = model.s_parameters(FREQ, KNOWN)
    span = (FREQ >= model.FIT_HZ[0]) & (FREQ <= model.FIT_HZ[1])
    pair, rms_db = model.fit_pair(FREQ[span], s21[span], KNOWN.r_in, KNOWN.c_in, KNOWN.l_in,
                                  KNOWN.r_out, KNOWN.c_out)
    assert rms_db < 1e-6
    assert pair["f_centre"] == pytest.approx(4.2e9, rel=1e-4)
    assert pair["q_tank"] == pytest.approx(5.5, rel=1e-4)
    assert pair["coupling"] == pytest.approx(0.7, rel=1e-4)
    assert pair["gm"] == pytest.approx(0.08, rel=1e-4)


def test_pair_fit_follows_a_gain_of_twice():
    _, s21, _ = model.s_parameters(FREQ, KNOWN)
    span = (FREQ >= model.FIT_HZ[0]) & (FREQ <= model.FIT_HZ[1])
    pair, _ = model.fit_pair(FREQ[span], 2 * s21[span], KNOWN.r_in, KNOWN.c_in, KNOWN.l_in,
                             KNOWN.r_out, KNOWN.c_out)
    assert pair["gm"] == pytest.approx(0.16, rel=1e-4)


def test_pair_fit_refuses_a_short_sweep():
    with pytest.raises(model.FitError, match="at least 4"):
        model.fit_pair(FREQ[:3], np.ones(3), 50, 1e-12, 1e-9, 50, 1e-13)


def test_pair_fit_refuses_frequencies_that_do_not_rise():
    with pytest.raises(model.FitError, match="rise"):
        model.fit_pair(FREQ[::-1], np.ones(FREQ.size), 50, 1e-12, 1e-9, 50, 1e-13)


# cubic

def fundamental_of_cubic(amplitude, a1, a3):
    phase = 2 * np.pi * np.arange(4096) / 4096
    out = a1 * amplitude * np.cos(phase) + a3 * (amplitude * np.cos(phase)) ** 3
    return 2 * abs(np.mean(out * np.exp(-1j * phase)))


def test_cubic_of_known_coefficients_is_recovered():
    a1, a3 = 5.0, -5.0 * 90.0
    amplitude = np.array([0.005, 0.01, 0.02, 0.03])
    output = np.array([fundamental_of_cubic(level, a1, a3) for level in amplitude])
    gain, c3 = model.fit_cubic(amplitude, output)
    assert gain == pytest.approx(5.0, rel=1e-9)
    assert c3 == pytest.approx(90.0, rel=1e-9)


def test_cubic_intercept_of_known_coefficients():
    # 4/(3 c3) is the intercept's amplitude squared, a factor of 2 away from 2/(3 c3)
    assert model.iip3_amplitude(90.0) ** 2 == pytest.approx(4 / 270)


def test_cubic_fit_leaves_out_points_past_the_compression_limit():
    a1, a3 = 5.0, -5.0 * 90.0
    amplitude = np.array([0.005, 0.01, 0.02, 0.03, 0.06])
    output = np.array([fundamental_of_cubic(level, a1, a3) for level in amplitude])
    output[-1] *= 0.5
    _, c3 = model.fit_cubic(amplitude, output)
    assert c3 == pytest.approx(90.0, rel=1e-9)


def test_cubic_fit_refuses_expansion():
    amplitude = np.array([0.005, 0.01, 0.02])
    output = np.array([fundamental_of_cubic(level, 5.0, 100.0) for level in amplitude])
    with pytest.raises(model.FitError, match="expands"):
        model.fit_cubic(amplitude, output)


@pytest.mark.parametrize("amplitude, output", [
    ([0.01, 0.02], [0.05, 0.1]),
    ([0.02, 0.01, 0.03], [0.1, 0.05, 0.15]),
    ([0.01, 0.02, float("nan")], [0.05, 0.1, 0.15]),
    ([0.01, 0.02, 0.03], [0.05, 0.1]),
    ([0.01, 0.02, 0.03], [0.05, 0.0, 0.15]),
])
def test_cubic_fit_refuses_a_garbled_sweep(amplitude, output):
    with pytest.raises(model.FitError):
        model.fit_cubic(amplitude, output)


# noise

def test_noise_current_of_a_3_db_noise_figure_equals_the_source():
    current = model.noise_current_for(10 * math.log10(2))
    assert current ** 2 == pytest.approx(4 * model.BOLTZMANN * 290 / 50, rel=1e-12)


def test_noise_current_refuses_a_figure_below_0_db():
    with pytest.raises(model.FitError):
        model.noise_current_for(-0.1)


# whole fit

def test_whole_fit_recovers_every_parameter():
    s11, s21, s22 = model.s_parameters(FREQ, KNOWN)
    amplitude = np.array([0.005, 0.01, 0.02, 0.03])
    output = np.array([fundamental_of_cubic(level, 5.0, -5.0 * 120.0) for level in amplitude])
    nf_db = 10 * math.log10(1 + KNOWN.noise_current ** 2 * 50 / (4 * model.BOLTZMANN * 290))

    fitted, rms_db = model.fit(FREQ, s11, s21, s22, nf_db, amplitude, output, BAND_HZ)
    assert rms_db < 1e-6
    for name, value in KNOWN.as_dict().items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-4), name


def test_model_card_names_every_parameter():
    card = KNOWN.model_card("lna")
    assert card.startswith(".model lna breadthband ")
    for name in KNOWN.as_dict():
        assert f" {name}=" in card


def test_intercept_from_power_levels():
    from breadthband.model_bench import iip3_dbm
    tone = 0.1
    product = tone * 10 ** (-40 / 20)
    pin = float(available_power_dbm(0.02))
    assert load_power_dbm(tone) - load_power_dbm(product) == pytest.approx(40)
    assert iip3_dbm(pin, [tone, tone], [product, product]) == pytest.approx(pin + 20)
