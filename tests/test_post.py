import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from breadthband import post, rf
from helpers import run_ngspice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PAD_LOSS = 10 ** 0.3


def run_post(capsys, *args):
    status = post.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return status, figures, captured.err


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<15} " for name in names) + "\n"]
    lines += [" " + "".join(f"{value:<16.8e}" for value in row) + "\n" for row in rows]
    path.write_text("".join(lines))


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)


# noise

def test_noise_of_the_pad_at_290_kelvin(tmp_path, capsys):
    run_ngspice("pad_noise_290k.sp", tmp_path)
    status, figures, error = run_post(capsys, "noise", "--dir", tmp_path, "--temp", 16.85)
    assert status == 0, error
    assert figures["nf_4g_db"] == pytest.approx(3.01, abs=0.02)
    assert figures["contribution_rsource_pct"] == pytest.approx(100 / PAD_LOSS, abs=0.01)
    shares = [value for name, value in figures.items() if name.startswith("contribution_")]
    assert len(shares) == 4
    assert sum(shares) == pytest.approx(100, abs=0.01)


def test_noise_of_the_pad_at_27_celsius(tmp_path, capsys, monkeypatch):
    run_ngspice("pad_noise_27c.sp", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    status, figures, error = run_post(capsys, "noise")
    assert status == 0, error
    expected = 10 * np.log10(1 + (PAD_LOSS - 1) * 300.15 / 290)
    assert figures["nf_4g_db"] == pytest.approx(expected, abs=0.005)
    assert figures["nf_4g_db"] > 3.01 + 0.05


def test_noise_needs_a_temperature(tmp_path, capsys):
    run_ngspice("pad_noise_290k.sp", tmp_path)
    status, figures, error = run_post(capsys, "noise", "--dir", tmp_path)
    assert status != 0
    assert figures == {}
    assert "temperature" in error


def test_noise_takes_the_row_nearest_4ghz(tmp_path, capsys):
    density = np.array([1.0, 2.0, 3.0]) * 1e-9
    write_table(tmp_path / "noise.txt", {
        "frequency": np.array([3e9, 4.01e9, 5e9]),
        "onoise_spectrum": density * np.sqrt(4),
        "onoise_rsource": density,
        "onoise_rsource_thermal": density,
        "onoise_r1": density * np.sqrt(3),
        "onoise_r1_thermal": density * np.sqrt(3),
    })
    status, figures, error = run_post(capsys, "noise", "--dir", tmp_path, "--temp", 16.85)
    assert status == 0, error
    assert figures["nf_4g_db"] == pytest.approx(10 * np.log10(4), abs=1e-4)
    assert figures["contribution_r1_pct"] == pytest.approx(75)


def test_noise_refuses_a_table_far_from_4ghz(tmp_path, capsys):
    write_table(tmp_path / "noise.txt", {
        "frequency": np.array([1e9, 2e9]),
        "onoise_spectrum": np.array([2e-9, 2e-9]),
        "onoise_rsource": np.array([1e-9, 1e-9]),
    })
    status, _, error = run_post(capsys, "noise", "--dir", tmp_path, "--temp", 27)
    assert status != 0
    assert "near" in error


def test_noise_refuses_the_truncated_case(tmp_path, capsys):
    shutil.copy(CASES / "noise_truncated.txt", tmp_path / "noise.txt")
    status, figures, error = run_post(capsys, "noise", "--dir", tmp_path, "--temp", 27)
    assert status != 0 and figures == {}
    assert "truncated" in error


# s-parameters

def amplifier_s(gm, rin, rout=45.0, rfb=2000.0, cout=0.0, freq=4e9):
    y_out = 1 / rout + 1 / rfb + 2j * np.pi * freq * cout
    y = np.array([[1 / rin + 1 / rfb, -1 / rfb], [gm - 1 / rfb, y_out]])
    return skrf.network.y2s(y[np.newaxis], z0=50)[0]


def test_sparam_of_a_resistive_amplifier(tmp_path, capsys):
    run_ngspice("amp_sparam.sp", tmp_path)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status == 0, error

    trimmed = amplifier_s(0.2, 60.0)
    untrimmed = amplifier_s(0.1, 40.0)
    db = lambda value: 20 * np.log10(abs(value))
    assert figures["s21_min_db"] == pytest.approx(db(trimmed[1, 0]), abs=1e-3)
    assert figures["s21_4g_db"] == pytest.approx(db(trimmed[1, 0]), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(db(trimmed[0, 0]), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(db(trimmed[1, 1]), abs=0.01)
    assert figures["s11_before_trim_max_db"] == pytest.approx(db(untrimmed[0, 0]), abs=0.01)
    assert figures["mu_min"] == pytest.approx(rf.mu(trimmed)[0], rel=1e-4)
    assert figures["mu_prime_min"] == pytest.approx(rf.mu_prime(trimmed)[0], rel=1e-4)
    assert figures["mu_min"] != pytest.approx(figures["mu_prime_min"], rel=0.1)
    assert figures["s21_ripple_db"] == pytest.approx(0, abs=1e-6)
    assert figures["s21_2g45_db"] == pytest.approx(db(trimmed[1, 0]), abs=1e-3)
    assert figures["s21_5g5_db"] == pytest.approx(db(trimmed[1, 0]), abs=1e-3)
    for number in (1, 2, 3):
        assert figures[f"gd_ch{number}_ps"] == pytest.approx(0, abs=1e-3)
        assert figures[f"gd_ch{number}_spread_ps"] == pytest.approx(0, abs=1e-3)


def test_sparam_reads_s21_at_the_upper_band_edge(tmp_path, capsys):
    # 2 pF across the output puts a pole near 2 GHz, so S21 falls all across
    # the band and is lowest at 4.752 GHz, where the wide sweep has no point
    deck = (CASES / "amp_sparam.sp").read_text().replace("cout=0", "cout=2p")
    (tmp_path / "edge_sparam.sp").write_text(deck)
    run_ngspice(tmp_path / "edge_sparam.sp", tmp_path)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status == 0, error

    db = lambda freq: 20 * np.log10(abs(amplifier_s(0.2, 60.0, cout=2e-12, freq=freq)[1, 0]))
    assert figures["s21_min_db"] == pytest.approx(db(4.752e9), abs=1e-3)
    assert figures["s21_max_db"] == pytest.approx(db(3.168e9), abs=1e-3)
    assert figures["s21_ripple_db"] == pytest.approx(db(3.168e9) - db(4.752e9), abs=2e-3)
    # 4.7345 GHz, the last in-band point of a 300-point sweep from 0.1 to 15 GHz, reads higher
    last_wide_point = 0.1e9 + 93 * (15e9 - 0.1e9) / 299
    assert figures["s21_min_db"] < db(last_wide_point) - 0.015
    assert figures["s21_4g_db"] == pytest.approx(db(4e9), abs=1e-3)


def amplifier_delay_ps(freq, cout):
    step = 1e3
    upper, lower = (amplifier_s(0.2, 60.0, cout=cout, freq=freq + sign * step)[1, 0] for sign in (1, -1))
    return -1e12 * np.angle(upper / lower) / (2 * np.pi * 2 * step)


def test_sparam_group_delay_and_wlan_gain_of_a_pole(tmp_path, capsys):
    deck = (CASES / "amp_sparam.sp").read_text().replace("cout=0", "cout=2p")
    (tmp_path / "pole_sparam.sp").write_text(deck)
    run_ngspice(tmp_path / "pole_sparam.sp", tmp_path)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status == 0, error

    db = lambda freq: 20 * np.log10(abs(amplifier_s(0.2, 60.0, cout=2e-12, freq=freq)[1, 0]))
    assert figures["s21_2g45_db"] == pytest.approx(db(2.45e9), abs=1e-3)
    assert figures["s21_5g5_db"] == pytest.approx(db(5.5e9), abs=1e-3)

    # the delay falls across each channel, so the spread runs from edge to edge
    for number, (centre, low, high) in enumerate(
            [(3494.4e6, 3244.8e6, 3744.0e6), (3993.6e6, 3744.0e6, 4243.2e6), (4492.8e6, 4243.2e6, 4742.4e6)], 1):
        assert figures[f"gd_ch{number}_ps"] == pytest.approx(amplifier_delay_ps(centre, 2e-12), abs=0.02)
        spread = amplifier_delay_ps(low, 2e-12) - amplifier_delay_ps(high, 2e-12)
        assert spread > 0.5
        assert figures[f"gd_ch{number}_spread_ps"] == pytest.approx(spread, abs=0.05)


@pytest.mark.parametrize("sweep, replacement, refused", [
    # 4 MHz steps hold the band's edges and 4 GHz, but no channel centre
    ("sp lin 496 3.168e9 4.752e9", "sp lin 397 3.168e9 4.752e9", "no point at 3.4944e+09"),
    # 300 points from 0.1 to 15 GHz hold 0.1 and 15 GHz, but not 2.45 GHz
    ("sp lin 300 0.05e9 15e9", "sp lin 300 0.1e9 15e9", "no point at 2.45e+09"),
])
def test_sparam_refuses_a_grid_without_its_named_points(tmp_path, capsys, sweep, replacement, refused):
    deck = (CASES / "amp_sparam.sp").read_text()
    assert sweep in deck
    (tmp_path / "grid_sparam.sp").write_text(deck.replace(sweep, replacement, 1))
    run_ngspice(tmp_path / "grid_sparam.sp", tmp_path)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert refused in error


def test_sparam_refuses_a_band_sweep_without_its_edges(tmp_path, capsys):
    deck = (CASES / "amp_sparam.sp").read_text().replace("sp lin 496 3.168e9 4.752e9", "sp lin 33 3.15e9 4.75e9")
    (tmp_path / "grid_sparam.sp").write_text(deck)
    run_ngspice(tmp_path / "grid_sparam.sp", tmp_path)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "does not cover" in error or "band edge" in error


def swap_ports(path):
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith(" ") and len(fields) == 9:
            fields = fields[:1] + fields[7:9] + fields[5:7] + fields[3:5] + fields[1:3]
            line = " " + "   ".join(fields)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", ["trimmed.s2p", "band.s2p", "band_untrimmed.s2p"])
def test_sparam_catches_swapped_ports(tmp_path, capsys, name):
    run_ngspice("amp_sparam.sp", tmp_path)
    swap_ports(tmp_path / name)
    status, figures, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "swapped" in error


def test_sparam_refuses_a_short_sweep(tmp_path, capsys):
    run_ngspice("amp_sparam.sp", tmp_path)
    path = tmp_path / "trimmed.s2p"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-4]))
    status, _, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status != 0
    assert "does not cover" in error


def test_sparam_refuses_a_missing_file(tmp_path, capsys):
    run_ngspice("amp_sparam.sp", tmp_path)
    (tmp_path / "band_untrimmed.s2p").unlink()
    status, _, error = run_post(capsys, "sparam", "--dir", tmp_path)
    assert status != 0
    assert "band_untrimmed.s2p" in error


# compression and function

def jittered_time(freq, periods, per_period, seed):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * per_period)
    return np.concatenate(([0.0], np.cumsum(steps))) * periods / freq / steps.sum()


def write_compression(folder, a1, a3, levels_dbm, freq=4e9, dwell=3e-9):
    # matched input: the amplifier sees half the source EMF; each level holds for a dwell
    lines = ["index,end_s\n"]
    times = []
    sources = []
    outputs = []
    for index, level_dbm in enumerate(levels_dbm):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
        time = index * dwell + jittered_time(freq, round(dwell * freq), 100, seed=index)[:-1]
        x = emf / 2 * np.sin(2 * np.pi * freq * time)
        times.append(time)
        sources.append(2 * x)
        outputs.append(a1 * x - a3 * x ** 3)
        lines.append(f"{index},{(index + 1) * dwell!r}\n")
    time = np.concatenate(times + [[len(levels_dbm) * dwell]])
    source = np.concatenate(sources + [[0.0]])
    output = np.concatenate(outputs + [[0.0]])
    write_table(folder / "compression.txt", {"time": time, "v(src)": source, "v(rfout)": output})
    (folder / "levels.csv").write_text("".join(lines))


def test_compression_of_a_cubic(tmp_path, capsys):
    a1, a3 = 4.0, 58.0
    write_compression(tmp_path, a1, a3, np.arange(-30, 3.01, 0.5) - 10 * np.log10(2))
    status, figures, error = run_post(capsys, "compression", "--dir", tmp_path)
    assert status == 0, error

    # input amplitude sqrt(0.145 a1/a3) into a matched 50 ohm input
    expected = rf.load_power_dbm(np.sqrt(0.145 * a1 / a3))
    assert figures["p1db_in_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20 * np.log10(a1), abs=0.01)


def test_compression_refuses_a_missing_record(tmp_path, capsys):
    write_compression(tmp_path, 4.0, 58.0, np.arange(-30, 3.01, 3.0))
    (tmp_path / "compression.txt").unlink()
    status, figures, error = run_post(capsys, "compression", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "compression.txt" in error


def test_compression_refuses_a_record_that_stops_short(tmp_path, capsys):
    write_compression(tmp_path, 4.0, 58.0, np.arange(-30, 3.01, 3.0))
    levels = tmp_path / "levels.csv"
    levels.write_text(levels.read_text() + "12,1e-6\n")
    status, figures, error = run_post(capsys, "compression", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "before the level" in error


def test_compression_refuses_a_level_without_a_source_tone(tmp_path, capsys):
    write_compression(tmp_path, 4.0, 58.0, np.arange(-30, 3.01, 3.0))
    record = tmp_path / "compression.txt"
    lines = record.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(src)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    record.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    status, figures, error = run_post(capsys, "compression", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "no source tone" in error


def test_compression_refuses_a_garbled_level(tmp_path, capsys):
    write_compression(tmp_path, 4.0, 58.0, np.arange(-30, 3.01, 3.0))
    levels = tmp_path / "levels.csv"
    levels.write_text(levels.read_text().replace("\n3,", "\n3,x"))
    status, _, error = run_post(capsys, "compression", "--dir", tmp_path)
    assert status != 0
    assert "levels.csv" in error


def write_function(folder, tau, stop=600e-9, freq=4e9):
    # supply current rising as 1 - exp(-t/tau) to 8 mA over the power-up, then the tone from the
    # operating point
    time = np.linspace(0, stop, 601)
    write_table(folder / "powerup.txt", {"time": time, "i(vvdd)": -8e-3 * (1 - np.exp(-time / tau))})
    time = jittered_time(freq, 160, 100, seed=1)
    emf = 0.02 * np.sin(2 * np.pi * freq * time)
    output = 0.05 * np.sin(2 * np.pi * freq * time + 2.0) + 0.9
    write_table(folder / "function.txt", {"time": time, "v(rfout)": output, "v(src)": emf,
                                          "i(vvdd)": np.full_like(time, -8e-3)})
    (folder / "supply_op.txt").write_text("8e-3\n")


@pytest.mark.parametrize("tau", [30e-9, 90e-9])
def test_function_gain_and_startup(tmp_path, capsys, tau):
    write_function(tmp_path, tau)
    status, figures, error = run_post(capsys, "function", "--dir", tmp_path)
    assert status == 0, error
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2 * 0.05 / 0.02), abs=0.01)
    # within 1 % of the operating point's 8 mA after tau times ln(100)
    assert figures["startup_ns"] == pytest.approx(1e9 * tau * np.log(100), rel=0.01)


@pytest.mark.parametrize("text", ["", "8e-3\n9e-3\n", "nan\n", "eight\n"])
def test_function_refuses_a_garbled_operating_point(tmp_path, capsys, text):
    write_function(tmp_path, 30e-9)
    (tmp_path / "supply_op.txt").write_text(text)
    status, figures, error = run_post(capsys, "function", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "supply_op.txt" in error


def test_function_refuses_a_supply_still_settling_at_the_end_of_the_power_up(tmp_path, capsys):
    write_function(tmp_path, 150e-9)
    status, figures, error = run_post(capsys, "function", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "not settled" in error


def test_function_refuses_the_truncated_case(tmp_path, capsys):
    shutil.copy(CASES / "function_truncated.txt", tmp_path / "function.txt")
    status, figures, _ = run_post(capsys, "function", "--dir", tmp_path)
    assert status != 0 and figures == {}


# blocker

def write_blocker_run(path, gain_db, blocker=None, start=120e-9, drift_tau=None):
    # the last two 20 ns windows of a run, with the output tone's gain in dB
    # and, with drift_tau, an output tone still rising as 1 - exp(-t/drift_tau)
    time = start + jittered_time(50e6, 2, 4000, seed=5)
    tone = 0.4 * 10 ** (-40 / 10)
    source = np.sqrt(tone) * np.sin(2 * np.pi * 4e9 * time)
    output = 10 ** (gain_db / 20) * source / 2 + 0.9
    if drift_tau:
        output = 0.9 + (output - 0.9) * (1 - 0.5 * np.exp(-time / drift_tau))
    if blocker:
        freq, level_dbm = blocker
        wave = np.sqrt(0.4 * 10 ** (level_dbm / 10)) * np.sin(2 * np.pi * freq * time + 0.7)
        source = source + wave
        output = output + 1.4 * wave / 2
    write_table(path, {"time": time, "v(rfout)": output, "v(src)": source})


def write_blocker(folder, alone_db=17.0, loss_5g5_db=0.4, loss_2g45_db=0.9):
    write_blocker_run(folder / "tone_alone.txt", alone_db)
    write_blocker_run(folder / "blocker_5g5.txt", alone_db - loss_5g5_db, (5.5e9, -25))
    write_blocker_run(folder / "blocker_2g45.txt", alone_db - loss_2g45_db, (2.45e9, -20))


def test_blocker_reads_the_gain_lost(tmp_path, capsys):
    write_blocker(tmp_path)
    status, figures, error = run_post(capsys, "blocker", "--dir", tmp_path)
    assert status == 0, error
    assert figures["tone_gain_db"] == pytest.approx(17.0, abs=1e-3)
    assert figures["blocker_5g5_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["blocker_2g45_db"] == pytest.approx(0.9, abs=1e-3)
    for name in ("tone_alone", "blocker_5g5", "blocker_2g45"):
        assert abs(figures[f"{name}_settling_db"]) < 1e-3


def test_blocker_refuses_a_tone_still_settling(tmp_path, capsys):
    write_blocker(tmp_path)
    write_blocker_run(tmp_path / "blocker_2g45.txt", 16.1, (2.45e9, -20), drift_tau=30e-9)
    status, figures, error = run_post(capsys, "blocker", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "blocker_2g45.txt" in error and "not settled" in error


@pytest.mark.parametrize("blocker", [None, (5.5e9, -30), (2.45e9, -25)])
def test_blocker_refuses_a_run_without_its_blocker(tmp_path, capsys, blocker):
    write_blocker(tmp_path)
    write_blocker_run(tmp_path / "blocker_5g5.txt", 16.6, blocker)
    status, figures, error = run_post(capsys, "blocker", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "blocker_5g5.txt" in error


def test_blocker_refuses_a_blocker_in_the_tone_alone(tmp_path, capsys):
    write_blocker(tmp_path)
    write_blocker_run(tmp_path / "tone_alone.txt", 17.0, (5.5e9, -25))
    status, figures, error = run_post(capsys, "blocker", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "drives nothing" in error


def test_blocker_refuses_a_record_shorter_than_two_windows(tmp_path, capsys):
    write_blocker(tmp_path)
    table = (tmp_path / "tone_alone.txt").read_text().splitlines(keepends=True)
    (tmp_path / "tone_alone.txt").write_text("".join(table[:1] + table[-6000:]))
    status, figures, error = run_post(capsys, "blocker", "--dir", tmp_path)
    assert status != 0 and figures == {}
    assert "shorter than two windows" in error


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_every_bench_fails_on_an_empty_folder(tmp_path, capsys, bench):
    status, figures, error = run_post(capsys, bench, "--dir", tmp_path, "--temp", 27)
    assert status != 0 and figures == {}
    assert error.strip()


def test_runs_as_a_module_in_the_run_folder(tmp_path):
    run_ngspice("pad_noise_290k.sp", tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_TEMP="16.85")
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "breadthband.post", "noise"], cwd=tmp_path,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^nf_4g_db = (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    assert float(match[1]) == pytest.approx(3.01, abs=0.02)



# trim target

def write_match(path, resistances):
    rows = [f"{code},-14.0,{value},2.5" for code, value in enumerate(resistances)]
    path.write_text("code,s11_max_db,zin_real_4g,zin_imag_4g\n" + "\n".join(rows) + "\n")


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_trim_target_interpolates_between_codes(tmp_path, capsys):
    from breadthband import trim
    shutil.copy(CASES / "sweep_typical.csv", tmp_path / "sweep.csv")
    # 50 ohm lies halfway from code 8 to code 9
    write_match(tmp_path / "match.csv", [54.25 - 0.5 * code for code in range(16)])
    assert post.main(["trim_target", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)

    gm = trim.transconductance(trim.read_sweep(tmp_path / "sweep.csv"))
    assert figures["target_code"] == pytest.approx(8.5, abs=1e-6)
    assert figures["target_gm_ms"] == pytest.approx(1e3 * (gm[8] + gm[9]) / 2, rel=1e-6)


def test_trim_target_refuses_a_match_that_never_reaches_50_ohm(tmp_path, capsys):
    shutil.copy(CASES / "sweep_typical.csv", tmp_path / "sweep.csv")
    write_match(tmp_path / "match.csv", [60 - 0.5 * code for code in range(16)])
    assert post.main(["trim_target", "--dir", str(tmp_path)]) == 1
    assert "never crosses" in capsys.readouterr().err


def test_trim_target_refuses_a_truncated_match(tmp_path, capsys):
    shutil.copy(CASES / "sweep_typical.csv", tmp_path / "sweep.csv")
    write_match(tmp_path / "match.csv", [54.25 - 0.5 * code for code in range(16)])
    text = (tmp_path / "match.csv").read_text()
    (tmp_path / "match.csv").write_text(text[:-12])
    assert post.main(["trim_target", "--dir", str(tmp_path)]) == 1
