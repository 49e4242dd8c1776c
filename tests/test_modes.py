import re

import numpy as np
import pytest

from breadthband import post, rf

FREQ = 4e9
STEP = 10e-12
FALL = 20e-9
RISE = 20e-9
TAU = 30e-9
IBIAS = 50e-6
PINS = [name for name in post.PINS if name not in ("v(rfout)",)]


def pins(record, time):
    for name in PINS:
        record[name] = np.full_like(time, 0.5)
    record["v(rfin)"] = 0.01 * np.sin(2 * np.pi * FREQ * time) - 0.02
    return record


def sleep_record(sleep_excess=0.5e-6, end=620e-9, entry=20e-9, tail=0.0):
    """A sleep run without a tone: en low from FALL, the supply current falling to IBIAS plus
    sleep_excess with the time constant entry."""
    time = np.arange(0, end + STEP / 2, STEP)
    on = 7e-3
    supply = np.full_like(time, IBIAS + on)
    asleep = time > FALL
    supply[asleep] = IBIAS + sleep_excess + on * np.exp(-(time[asleep] - FALL) / entry) \
        + tail * np.exp(-(time[asleep] - FALL) / 300e-9)
    record = {"time": time, "v(ensrc)": np.where(asleep, 0.0, 1.8), "v(rfout)": np.zeros_like(time),
              "i(vvdd)": -supply, "i(vibias)": np.full_like(time, IBIAS)}
    return pins(record, time)


def wake_records(tau=TAU, end=260e-9):
    """A wake run: the tone when on, then en rising at RISE from sleep and the tone returning as
    1 - exp(-t / tau)."""
    time = np.arange(0, 60e-9, STEP)
    on = {"time": time, "v(rfout)": 0.05 * np.sin(2 * np.pi * FREQ * time)}
    time = np.arange(0, end + STEP / 2, STEP)
    after = time > RISE
    gain = np.where(after, 1 - np.exp(-(time - RISE) / tau), 0.0)
    record = {"time": time, "v(ensrc)": np.where(after, 1.8, 0.0),
              "v(rfout)": 0.05 * gain * np.sin(2 * np.pi * FREQ * time), "i(vvdd)": -7e-3 * gain}
    return on, pins(record, time)


def write(record, path):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys, *args):
    status = post.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    found = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", captured.out, re.M))
    return status, {name: float(value) for name, value in found.items()}, captured.err


def test_tone_envelope_reads_each_window_of_whole_periods():
    time = np.arange(0, 20e-9, 3e-12)
    amplitude = np.where(time < 10e-9, 0.1, 0.3)
    times, envelope = rf.tone_envelope(time, amplitude * np.sin(2 * np.pi * FREQ * time), FREQ, 4)
    assert times[0] == pytest.approx(1e-9)
    assert envelope[:9] == pytest.approx(0.1, rel=1e-3)
    assert envelope[10:19] == pytest.approx(0.3, rel=1e-3)


def test_settled_from_is_the_start_of_the_last_run_inside():
    time = np.arange(10.0)
    inside = np.array([1, 0, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert rf.settled_from(time, inside, 3.0) == 5.0
    with pytest.raises(rf.MeasurementError, match="less than"):
        rf.settled_from(time, inside, 5.0)
    with pytest.raises(rf.MeasurementError, match="end of the record"):
        rf.settled_from(time, ~inside, 1.0)


def test_crossing_window_mean_and_moving_mean():
    time = np.linspace(0, 1, 101)
    assert rf.crossing_time(time, time, 0.255, rising=True) == pytest.approx(0.255)
    with pytest.raises(rf.MeasurementError):
        rf.crossing_time(time, time, 0.5, rising=False)
    assert rf.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    grid, mean = rf.moving_mean(time, np.sin(2 * np.pi * 10 * time), 0.1, 0.001)
    assert np.max(np.abs(mean)) < 1e-3


def write_wake(records, folder, prefix="wake"):
    on, waking = records
    write(on, folder / f"{prefix}_on.txt")
    write(waking, folder / f"{prefix}.txt")


def test_wake_reads_an_exponential_return_against_the_level_when_on(tmp_path, capsys):
    write_wake(wake_records(), tmp_path)
    status, found, error = figures(capsys, "wake", "--dir", tmp_path)
    assert status == 0, error
    # 1 dB below is 1 - exp(-t / tau) = 10^(-1/20), and the envelope reads whole 1 ns windows
    expected = -TAU * np.log(1 - 10 ** (-1 / 20))
    assert found["wake_time_ns"] == pytest.approx(1e9 * expected, abs=1.5)
    assert found["rfout_before_sleep_mv"] == pytest.approx(50, rel=1e-3)
    # rfout swings 50 mV about zero, below rfin's -30 mV
    assert found["pin_min_v"] == pytest.approx(-0.05, abs=1e-3)


def test_wake_refuses_a_tone_that_has_not_come_back(tmp_path, capsys):
    write_wake(wake_records(tau=150e-9), tmp_path)
    status, _, error = figures(capsys, "wake", "--dir", tmp_path)
    assert status == 1
    assert "does not come back" in error


def test_wake_refuses_a_missing_level_when_on(tmp_path, capsys):
    write_wake(wake_records(), tmp_path)
    (tmp_path / "wake_on.txt").unlink()
    status, _, error = figures(capsys, "wake", "--dir", tmp_path)
    assert status == 1
    assert "wake_on.txt" in error


def test_sleep_reads_the_current_and_the_entry(tmp_path, capsys):
    write(sleep_record(), tmp_path / "sleep.txt")
    status, found, error = figures(capsys, "sleep", "--dir", tmp_path)
    assert status == 0, error
    assert found["sleep_current_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["sleep_ibias_ua"] == pytest.approx(50, rel=1e-6)
    # under 10 uA above IBIAS once exp(-t / 20 ns) x 7 mA falls below 9.5 uA
    assert found["sleep_entry_ns"] == pytest.approx(20 * np.log(7e-3 / 9.5e-6), abs=0.5)


def test_sleep_refuses_a_supply_current_that_stays_up(tmp_path, capsys):
    write(sleep_record(sleep_excess=20e-6), tmp_path / "sleep.txt")
    status, _, error = figures(capsys, "sleep", "--dir", tmp_path)
    assert status == 1
    assert "does not fall in sleep" in error


def test_sleep_leaves_out_a_current_that_has_not_settled(tmp_path, capsys):
    # a tail of 8 uA falling over 300 ns, as from a bias line left to discharge
    write(sleep_record(tail=8e-6), tmp_path / "sleep.txt")
    status, found, error = figures(capsys, "sleep", "--dir", tmp_path)
    assert status == 0, error
    assert "sleep_current_ua" not in found
    assert "has not settled" in error
    t = np.linspace(0, 600e-9, 600001)
    excess = 0.5e-6 + 7e-3 * np.exp(-t / 20e-9) + 8e-6 * np.exp(-t / 300e-9)
    assert found["sleep_entry_ns"] == pytest.approx(1e9 * t[np.argmax(excess < 10e-6)], abs=0.5)


def test_sleep_refuses_a_record_without_the_pin_current(tmp_path, capsys):
    record = sleep_record()
    del record["i(vibias)"]
    write(record, tmp_path / "sleep.txt")
    status, _, error = figures(capsys, "sleep", "--dir", tmp_path)
    assert status == 1
    assert "i(vibias)" in error


def off_record(tail=0.3e-6, late=0.0):
    """An off run without a tone: 20 us off at the tail current with late more from 18.5 us."""
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 100e-9, 7e-3, tail + np.where(time > 18.5e-6, late, 0.0))
    off = {"time": time, "i(vvdd)": -current, "i(vibias)": np.zeros_like(time)}
    for name in post.PINS:
        off[name] = np.full_like(time, 0.2)
    off["v(ibias)"][-1] = 1.5
    return off


def test_off_reads_the_settled_current(tmp_path, capsys):
    write(off_record(), tmp_path / "off.txt")
    status, found, error = figures(capsys, "off", "--dir", tmp_path)
    assert status == 0, error
    assert found["off_current_ua"] == pytest.approx(0.3, rel=1e-3)
    assert found["off_ibias_pin_v"] == pytest.approx(1.5)
    assert found["off_pin_min_v"] == pytest.approx(0.2)


def test_off_refuses_a_current_that_moves_in_the_last_window(tmp_path, capsys):
    write(off_record(late=1e-6), tmp_path / "off.txt")
    status, _, error = figures(capsys, "off", "--dir", tmp_path)
    assert status == 1
    assert "has not settled" in error


def test_wake_from_off_reads_the_return_of_the_tone(tmp_path, capsys):
    on, waking = wake_records(tau=10e-9, end=400e-9)
    write_wake((on, waking), tmp_path, "wake_from_off")
    status, found, error = figures(capsys, "wake_from_off", "--dir", tmp_path)
    assert status == 0, error
    expected = -10e-9 * np.log(1 - 10 ** (-1 / 20))
    assert found["wake_from_off_ns"] == pytest.approx(1e9 * expected, abs=1.5)
