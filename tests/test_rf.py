from pathlib import Path

import numpy as np
import pytest
import skrf

from breadthband import rf
from breadthband.spice import read_touchstone
from helpers import run_ngspice

CASES = Path(__file__).parent / "cases"
PAD_S21 = 10 ** (-3 / 20)


def two_port(s11, s12, s21, s22, points=1):
    return np.tile(np.array([[s11, s12], [s21, s22]], dtype=complex), (points, 1, 1))


# stability

def test_mu_of_matched_pad_analytic():
    s = two_port(0, PAD_S21, PAD_S21, 0, points=3)
    assert np.allclose(rf.mu(s), 10 ** 0.3)
    assert np.allclose(rf.mu_prime(s), 10 ** 0.3)
    assert np.allclose(rf.mu(s), 2, rtol=0.003)


def test_mu_of_matched_pad_from_ngspice(tmp_path):
    run_ngspice("pad_sparam.sp", tmp_path)
    network = read_touchstone(tmp_path / "pad.s2p")
    assert np.allclose(rf.mu(network.s), 2, rtol=0.003)
    assert np.allclose(rf.mu_prime(network.s), 2, rtol=0.003)


def test_mu_tells_the_ports_apart():
    # hand-worked: D = -0.2, so mu = 0.75 / (0.1 + 0.2) and mu' = 1 / (0.5 + 0.2)
    s = two_port(0.5, 0.1, 2.0, 0.0)
    assert rf.mu(s)[0] == pytest.approx(2.5)
    assert rf.mu_prime(s)[0] == pytest.approx(1 / 0.7)


def test_mu_below_one_for_unstable_device():
    s = two_port(0.9, 0.3, 3.0, 0.8)
    assert rf.mu(s)[0] < 1
    assert rf.mu_prime(s)[0] < 1


def test_mu_refuses_wrong_shape():
    with pytest.raises(rf.MeasurementError):
        rf.mu(np.zeros((4, 3, 3)))


# port order

def network_of(s, freq):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def test_check_forward_passes_an_amplifier():
    freq = np.linspace(1e9, 8e9, 8)
    rf.check_forward(network_of(two_port(0.1, 0.01, 3.0, 0.2, 8), freq), 4e9)


def test_check_forward_catches_swapped_ports():
    freq = np.linspace(1e9, 8e9, 8)
    amplifier = network_of(two_port(0.1, 0.01, 3.0, 0.2, 8), freq)
    swapped = network_of(amplifier.s[:, ::-1, ::-1], freq)
    with pytest.raises(rf.PortOrderError):
        rf.check_forward(swapped, 4e9)


def test_check_forward_outside_the_sweep():
    freq = np.linspace(5e9, 8e9, 4)
    with pytest.raises(rf.MeasurementError):
        rf.check_forward(network_of(two_port(0.1, 0.01, 3.0, 0.2, 4), freq), 4e9)


# band search

@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_either_order(order):
    freq = np.array([1e9, 3.168e9, 3.6e9, 4.0e9, 4.4e9, 4.752e9, 6e9])[::order]
    values = np.array([-30.0, -12.0, -20.0, -18.0, -25.0, -9.0, 5.0])[::order]
    assert rf.band_worst(freq, values, 3.168e9, 4.752e9, "max") == (-9.0, 4.752e9)
    assert rf.band_worst(freq, values, 3.168e9, 4.752e9, "min") == (-25.0, 4.4e9)
    assert rf.band_spread(freq, values, 3.168e9, 4.752e9) == pytest.approx(16.0)


def test_band_worst_edges_are_inside():
    freq = np.array([1e9, 2e9, 3e9])
    values = np.array([5.0, 1.0, 7.0])
    assert rf.band_worst(freq, values, 1e9, 3e9, "max") == (7.0, 3e9)
    assert rf.band_worst(freq, values, 1e9, 1e9, "min") == (5.0, 1e9)


def test_band_worst_reads_a_response_that_falls_at_the_edge():
    # a single pole at 4 GHz: the gain falls all across the band and is lowest at 4.752 GHz
    freq = np.linspace(3.168e9, 4.752e9, 397)
    gain = -10 * np.log10(1 + (freq / 4e9) ** 2)
    edge = -10 * np.log10(1 + (4.752 / 4) ** 2)
    assert rf.band_worst(freq, gain, 3.168e9, 4.752e9, "min") == (pytest.approx(edge, abs=1e-12), 4.752e9)
    assert rf.band_worst(freq, -gain, 3.168e9, 4.752e9, "max")[0] == pytest.approx(-edge, abs=1e-12)


@pytest.mark.parametrize("edges", [(3.168e9, 4.8e9), (3.15e9, 4.752e9)])
def test_band_worst_refuses_a_sweep_without_an_edge(edges):
    # a grid of 50 MHz steps from 0.1 GHz has points at 3.15 and 4.75 GHz, not at the edges
    freq = np.linspace(0.1e9, 15e9, 299)
    values = np.zeros_like(freq)
    with pytest.raises(rf.MeasurementError, match="band edge"):
        rf.band_worst(freq, values, 3.168e9, 4.752e9, "min")
    with pytest.raises(rf.MeasurementError, match="band edge"):
        rf.band_worst(np.array([1e9, *edges, 6e9]), np.zeros(4), 3.168e9, 4.752e9, "max")


def test_band_worst_refuses_an_empty_band():
    with pytest.raises(rf.MeasurementError, match="no point"):
        rf.band_worst([1e9, 2e9], [1.0, 2.0], 3e9, 4e9, "min")
    with pytest.raises(rf.MeasurementError):
        rf.band_worst([1e9, 2e9], [1.0, 2.0], 0, 4e9, "worst")


def test_value_on_grid_reads_the_point_itself():
    freq = np.linspace(0.05e9, 15e9, 300)
    values = freq / 1e9
    assert rf.value_on_grid(freq, values, 2.45e9) == pytest.approx(2.45, rel=1e-9)
    assert rf.value_on_grid(freq, values, 5.5e9) == pytest.approx(5.5, rel=1e-9)


def test_value_on_grid_refuses_a_frequency_between_points():
    # the 300-point sweep from 0.1 to 15 GHz steps by 49.83 MHz and misses 2.45 GHz
    freq = np.linspace(0.1e9, 15e9, 300)
    with pytest.raises(rf.MeasurementError, match="no point at 2.45e"):
        rf.value_on_grid(freq, np.zeros_like(freq), 2.45e9)


# group delay

BAND_GRID = np.linspace(3.168e9, 4.752e9, 496)
CHANNELS = [(3494.4e6, 3244.8e6, 3744.0e6), (3993.6e6, 3744.0e6, 4243.2e6), (4492.8e6, 4243.2e6, 4742.4e6)]


def test_the_band_grid_holds_every_channel_centre_and_edge():
    for frequencies in CHANNELS:
        for freq in frequencies:
            rf.grid_point(BAND_GRID, freq)
    assert BAND_GRID[1] - BAND_GRID[0] == pytest.approx(3.2e6)


@pytest.mark.parametrize("delay_s", [150e-12, 300e-12, -100e-12])
def test_group_delay_of_a_pure_delay(delay_s):
    s21 = 0.5 * np.exp(-2j * np.pi * BAND_GRID * delay_s)
    assert np.allclose(rf.group_delay_s(BAND_GRID, s21), delay_s, rtol=1e-9)


def test_group_delay_of_a_single_pole():
    # 1 / (1 + j f / fp) has a group delay of tau / (1 + (f / fp)^2), tau = 1 / (2 pi fp)
    pole = 4e9
    tau = 1 / (2 * np.pi * pole)
    s21 = 1 / (1 + 1j * BAND_GRID / pole)
    expected = tau / (1 + (BAND_GRID / pole) ** 2)
    assert np.allclose(rf.group_delay_s(BAND_GRID, s21), expected, rtol=1e-5)
    centre, spread = rf.channel_delay(BAND_GRID, rf.group_delay_s(BAND_GRID, s21), *CHANNELS[1][:1], 499.2e6)
    low, high = tau / (1 + (np.array(CHANNELS[1][1:]) / pole) ** 2)
    assert centre == pytest.approx(tau / (1 + (3993.6e6 / pole) ** 2), rel=1e-5)
    assert spread == pytest.approx(low - high, rel=1e-4)


def test_group_delay_of_an_inverting_stage_is_zero():
    # the phase sits at half a turn and wraps between +pi and -pi from point to point
    s21 = -2.0 + 1e-12j * np.where(np.arange(BAND_GRID.size) % 2, 1, -1)
    assert np.allclose(rf.group_delay_s(BAND_GRID, s21), 0, atol=1e-18)


def test_group_delay_refuses_a_sweep_too_coarse_to_unwrap():
    freq = np.linspace(3.168e9, 4.752e9, 5)
    with pytest.raises(rf.MeasurementError, match="too coarse"):
        rf.group_delay_s(freq, np.exp(-2j * np.pi * freq * 1e-9))


@pytest.mark.parametrize("freq, s21", [
    (BAND_GRID[:2], np.ones(2)),
    (BAND_GRID[::-1], np.ones(496)),
    (BAND_GRID, np.ones(495)),
    (BAND_GRID, np.where(BAND_GRID == BAND_GRID[7], 0, 1)),
    (BAND_GRID, np.where(BAND_GRID == BAND_GRID[7], np.nan, 1)),
])
def test_group_delay_refuses_unusable_input(freq, s21):
    with pytest.raises(rf.MeasurementError):
        rf.group_delay_s(freq, s21)


def test_channel_delay_reads_the_centre_and_the_spread_inside_the_edges():
    freq = np.linspace(3.168e9, 4.752e9, 496)
    delay = np.full(freq.size, 300e-12)
    first, last = rf.grid_point(freq, 3744.0e6), rf.grid_point(freq, 4243.2e6)
    delay[first] = 280e-12
    delay[last] = 330e-12
    delay[rf.grid_point(freq, 3993.6e6)] = 310e-12
    # just outside the channel, and so not counted
    delay[first - 1] = 100e-12
    delay[last + 1] = 500e-12
    centre, spread = rf.channel_delay(freq, delay, 3993.6e6, 499.2e6)
    assert centre == pytest.approx(310e-12)
    assert spread == pytest.approx(50e-12)


@pytest.mark.parametrize("grid", [
    # 4 MHz steps hold the band's edges and 4 GHz, but no channel centre
    np.linspace(3.168e9, 4.752e9, 397),
    # the centre as a point, 7 MHz steps about it, and neither channel edge
    3993.6e6 + 7e6 * np.arange(-40, 41),
])
def test_channel_delay_refuses_a_grid_without_the_centre_or_an_edge(grid):
    with pytest.raises(rf.MeasurementError, match="no point"):
        rf.channel_delay(grid, np.zeros_like(grid), 3993.6e6, 499.2e6)


# noise figure

def test_noise_figure_at_290_kelvin():
    source = 1e-9
    assert rf.noise_figure_db(source * np.sqrt(2), source, 16.85) == pytest.approx(
        10 * np.log10(2), abs=1e-9)


def test_noise_figure_scales_the_source_to_290_kelvin():
    # everything at 300.15 K: the pad's own noise is (L - 1) T / 290 referred to the input
    loss = 10 ** 0.3
    source = 1e-9
    expected = 10 * np.log10(1 + (loss - 1) * 300.15 / 290)
    assert rf.noise_figure_db(source * np.sqrt(loss), source, 27) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("total, source, temp_c", [
    (0.0, 1e-9, 27), (2e-9, 0.0, 27), (2e-9, -1e-9, 27), (np.nan, 1e-9, 27),
    (2e-9, np.inf, 27), (2e-9, 1e-9, -300), (1e-9, 2e-9, 27),
])
def test_noise_figure_refuses(total, source, temp_c):
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(total, source, temp_c)


def test_noise_contributions_rank_devices():
    parts = {"r1": 3.0, "r1_a": 4.0, "m.x1.m1": 1.0, "rsource": 2.0}
    table = {"frequency": np.array([4e9]), "inoise_spectrum": np.array([1.0])}
    for device, density in parts.items():
        table[f"onoise_{device}"] = np.array([density])
        table[f"onoise_{device}_thermal"] = np.array([density])
        table[f"onoise_{device}_1overf"] = np.array([0.0])
    table["onoise_spectrum"] = np.array([np.sqrt(sum(v ** 2 for v in parts.values()))])

    ranked = rf.noise_contributions(table, 3)
    assert [device for device, _ in ranked] == ["r1_a", "r1", "rsource"]
    assert ranked[0][1] == pytest.approx(16 / 30)
    assert ranked[2][1] == pytest.approx(4 / 30)
    assert rf.figure_name("m.x1.m1") == "m_x1_m1"


def test_noise_contributions_must_add_up():
    table = {
        "onoise_spectrum": np.array([2.0]),
        "onoise_r1": np.array([1.0]),
        "onoise_r1_thermal": np.array([1.0]),
    }
    with pytest.raises(rf.MeasurementError, match="add up"):
        rf.noise_contributions(table, 5)
    with pytest.raises(rf.MeasurementError, match="per-device"):
        rf.noise_contributions({"onoise_spectrum": np.array([1.0])}, 5)


# transient records

def jittered_time(freq, periods, per_period, seed=7):
    # steps vary from half to one and a half times the mean, as a simulator's do
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * per_period)
    return np.concatenate(([0.0], np.cumsum(steps))) * periods / freq / steps.sum()


UNFIT_RECORDS = [
    (np.zeros((2, 5)), np.zeros((2, 5)), "one-dimensional"),
    (np.arange(6.0), np.zeros(5), "equal length"),
    (np.arange(3.0), np.zeros(3), "at least 4"),
    (np.array([0.0, 1.0, np.nan, 3.0, 4.0]), np.zeros(5), "non-finite"),
    (np.arange(5.0), np.array([0.0, 1.0, np.inf, 0.0, 0.0]), "non-finite"),
    (np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.zeros(5), "does not rise"),
]

READERS = {
    "tone_amplitude": lambda time, values: rf.tone_amplitude(time, values, 1.0, 1),
    "window_amplitudes": lambda time, values: rf.window_amplitudes(time, values, 1.0, 0.0, 1.0),
    "tone_envelope": lambda time, values: rf.tone_envelope(time, values, 1.0, 1),
    "moving_mean": lambda time, values: rf.moving_mean(time, values, 0.5, 0.1),
    "settling_time": lambda time, values: rf.settling_time(time, values, 1.0, 0.1, 3.0),
}


@pytest.mark.parametrize("time, values, refused", UNFIT_RECORDS)
def test_transient_record_refuses_what_cannot_be_resampled(time, values, refused):
    with pytest.raises(rf.MeasurementError, match=refused):
        rf.transient_record(time, values)


@pytest.mark.parametrize("reader", sorted(READERS))
@pytest.mark.parametrize("time, values, refused", UNFIT_RECORDS)
def test_every_reader_holds_its_record_to_the_same_check(reader, time, values, refused):
    with pytest.raises(rf.MeasurementError, match=refused):
        READERS[reader](time, values)


def test_resample_follows_a_cubic_exactly_on_uneven_steps():
    time = jittered_time(1.0, 1, 40)
    cubic = 0.3 - 1.2 * time + 2.5 * time ** 2 - 0.7 * time ** 3
    grid, uniform = rf.resample(time, cubic, 0.1, 0.01, 81)
    assert grid[-1] == pytest.approx(0.9)
    assert uniform == pytest.approx(0.3 - 1.2 * grid + 2.5 * grid ** 2 - 0.7 * grid ** 3, abs=1e-12)


def test_resample_holds_the_end_value_past_the_record():
    time = np.arange(5.0)
    grid, uniform = rf.resample(time, time ** 2, 3.0, 1.0 + 1e-12, 2)
    assert grid[-1] > time[-1]
    assert uniform[-1] == 16.0


def test_readers_keep_a_tone_sampled_every_10_ps():
    # 25 samples a period, between which a straight line read the tone 0.53 % low
    time = np.arange(0, 20e-9 + 5e-12, 10e-12)
    tone = np.sin(2 * np.pi * 4e9 * time + 0.3)
    assert rf.tone_amplitude(time, tone, 4e9, 8) == pytest.approx(1.0, rel=2e-5)
    assert rf.tone_envelope(time, tone, 4e9, 4)[1] == pytest.approx(1.0, rel=2e-5)
    assert rf.window_amplitudes(time, tone, 4e9, 0.0, 20e-9)[0] == pytest.approx(1.0, rel=2e-5)
    assert np.abs(rf.moving_mean(time, tone, 0.25e-9, 10e-12)[1]).max() < 1e-5


# tone and compression

def test_tone_amplitude_on_uneven_steps():
    freq = 4e9
    time = jittered_time(freq, 12, 200)
    wave = 0.3 * np.sin(2 * np.pi * freq * time + 0.4) + 0.05 * np.cos(6 * np.pi * freq * time) + 0.7

    # a disturbance in the first three periods must not reach the last eight
    disturbed = wave + np.where(time < 3 / freq, 0.5 * np.exp(-time * freq), 0.0)
    assert rf.tone_amplitude(time, disturbed, freq, 8) == pytest.approx(0.3, rel=1e-3)
    assert rf.tone_amplitude(time, disturbed, freq, 12) != pytest.approx(0.3, rel=1e-2)
    assert rf.tone_amplitude(time, wave, 3 * freq, 24) == pytest.approx(0.05, rel=1e-2)


def test_tone_amplitude_refuses_a_short_record():
    time = jittered_time(4e9, 6, 100)
    with pytest.raises(rf.MeasurementError, match="shorter"):
        rf.tone_amplitude(time, np.sin(2 * np.pi * 4e9 * time), 4e9, 8)


def test_window_amplitudes_of_three_tones_on_a_grid():
    # 4 GHz, 5.5 GHz and 2.45 GHz are 80, 110 and 49 periods of a 20 ns window
    freqs = np.array([4e9, 5.5e9, 2.45e9])
    amplitudes = np.array([0.023, 0.032, 0.027])
    time = jittered_time(50e6, 2, 4000, seed=3)
    wave = 0.9 + sum(amplitude * np.sin(2 * np.pi * freq * time + phase)
                     for amplitude, freq, phase in zip(amplitudes, freqs, (0.3, 1.1, 2.0)))

    # a decay in the first window must not reach the second
    disturbed = wave + np.where(time < 20e-9, 0.05 * np.exp(-time / 2e-9), 0.0)
    found = rf.window_amplitudes(time, disturbed, freqs, 20e-9, 40e-9)
    assert found == pytest.approx(amplitudes, rel=1e-4)
    assert rf.window_amplitudes(time, wave, freqs, 0, 20e-9) == pytest.approx(amplitudes, rel=1e-4)
    assert rf.window_amplitudes(time, disturbed, 4e9, 0, 20e-9)[0] != pytest.approx(0.023, rel=1e-3)


def test_window_amplitudes_refuses_a_window_of_part_periods():
    time = jittered_time(50e6, 2, 4000)
    wave = np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(rf.MeasurementError, match="whole"):
        rf.window_amplitudes(time, wave, [4e9, 2.45e9], 25e-9, 40e-9)
    with pytest.raises(rf.MeasurementError, match="outside"):
        rf.window_amplitudes(time, wave, 4e9, 30e-9, 50e-9)
    with pytest.raises(rf.MeasurementError, match="rise"):
        rf.window_amplitudes(time[::-1], wave, 4e9, 0, 20e-9)


def test_power_conversions():
    assert rf.available_power_dbm(1.0) == pytest.approx(10 * np.log10(1000 / 400))
    assert rf.load_power_dbm(1.0) == pytest.approx(10.0)
    assert rf.available_power_dbm(2.0, rs=100) == pytest.approx(rf.load_power_dbm(1.0, rl=100))


def cubic_sweep(a1, a3, amplitudes, freq=4e9):
    pin = []
    pout = []
    for index, amplitude in enumerate(amplitudes):
        time = jittered_time(freq, 12, 100, seed=index)
        x = amplitude * np.sin(2 * np.pi * freq * time)
        y = a1 * x - a3 * x ** 3
        pin.append(rf.load_power_dbm(amplitude))
        pout.append(rf.load_power_dbm(rf.tone_amplitude(time, y, freq, 8)))
    return np.array(pin), np.array(pout)


def test_p1db_of_a_cubic():
    a1, a3 = 4.0, 58.0
    amplitudes = 0.1 * 10 ** (np.arange(-30, 3.01, 0.5) / 20)
    pin, pout = cubic_sweep(a1, a3, amplitudes)

    expected = rf.load_power_dbm(np.sqrt(0.145 * a1 / a3))
    assert rf.p1db_input_dbm(pin, pout) == pytest.approx(expected, abs=0.1)
    assert rf.small_signal_gain_db(pin, pout) == pytest.approx(20 * np.log10(a1), abs=0.01)


def test_p1db_interpolates_between_straddling_points():
    pin = np.array([-30.0, -20.0, -10.0, 0.0])
    gain = np.array([10.0, 10.0, 9.5, 8.5])
    assert rf.p1db_input_dbm(pin, pin + gain) == pytest.approx(-5.0)

    # the first point below the 1 dB line decides, not a later one
    gain = np.array([10.0, 9.8, 8.6, 9.6, 7.0])
    pin = np.array([-30.0, -20.0, -10.0, 0.0, 5.0])
    assert rf.p1db_input_dbm(pin, pin + gain) == pytest.approx(-20 + 10 * 0.8 / 1.2)


def test_p1db_refuses():
    with pytest.raises(rf.MeasurementError, match="never"):
        rf.p1db_input_dbm([-30, -20, -10], [-20, -10, -0.5])
    with pytest.raises(rf.MeasurementError, match="rise"):
        rf.p1db_input_dbm([-30, -10, -20], [-20, 0, -12])
    with pytest.raises(rf.MeasurementError, match="at least 3"):
        rf.p1db_input_dbm([-30, -10], [-20, -2])


def test_settling_time_of_a_step_with_overshoot():
    time = np.linspace(0, 100e-9, 1001)
    values = 1 + 0.2 * np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 20e-9)
    found = rf.settling_time(time, values, 1.0, 0.01, 90e-9)
    envelope = 10e-9 * np.log(20)
    assert envelope - 10e-9 < found <= envelope + 1e-10


def test_settling_time_refuses_an_unsettled_record():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(rf.MeasurementError, match="not within"):
        rf.settling_time(time, 1 - np.exp(-time / 50e-9), 1.0, 0.01, 90e-9)
    with pytest.raises(rf.MeasurementError):
        rf.settling_time(time, np.ones(101), 0.0, 0.01, 90e-9)
