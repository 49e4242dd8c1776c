import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from breadthband import model, model_bench
from breadthband.macro import macro_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MACRO = macro_table("sky130")
KNOWN = model.Parameters(
    r_in=47.0, c_in=0.61e-12, l_in=2.7e-9, f_centre=4.2e9, q_tank=5.5, coupling=0.7,
    gm=0.08, c3=120.0, r_out=76.0, c_out=0.23e-12, noise_current=20e-12)


@pytest.fixture
def project(monkeypatch):
    if not (ROOT / "build" / "model" / "breadthband.osdi").is_file():
        pytest.fail("build/model/breadthband.osdi is missing, run make model")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    monkeypatch.chdir(ROOT)


def write_sweep_record(path, emf, gain, c3):
    """Single tone at 4 GHz through a cubic, as wrdata writes it."""
    time = np.arange(0, 25e-9, 2e-12)
    vin = emf / 2 * np.sin(2 * np.pi * 4e9 * time)
    vout = -gain * (vin - c3 * vin ** 3)
    lines = [" time            v(rfin)         v(rfout)       "]
    lines += [f" {t:.8e}  {a:.8e}  {b:.8e} " for t, a, b in zip(time, vin, vout)]
    path.write_text("\n".join(lines) + "\n")


def core_from_model(folder, temp_c=27):
    """Run the compiled model at known parameters and file its output as the core's."""
    header = folder / "header.spice"
    header.write_text(f".temp {temp_c}\n")
    (folder / "model_paths.inc").write_text(f'.include "{header}"\n')
    model_bench.simulate_model(folder, KNOWN, MACRO)
    (folder / "model.s2p").rename(folder / "trimmed.s2p")
    (folder / "model_band.s2p").rename(folder / "band.s2p")
    (folder / "model_noise.txt").rename(folder / "noise.txt")

    levels = ["index,vsource_peak"]
    for index, dbm in enumerate(model_bench.SWEEP_DBM):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        write_sweep_record(folder / f"core_tran_{index}.txt", emf, 5.0, KNOWN.c3)
        levels.append(f"{index},{emf:.9g}")
    (folder / "core_levels.csv").write_text("\n".join(levels) + "\n")
    shutil.copy(CASES / "sweep_typical.csv", folder / "sweep.csv")
    return header


def test_compiled_model_follows_its_equations(project, tmp_path):
    core_from_model(tmp_path)
    from breadthband.spice import read_touchstone
    network = read_touchstone(tmp_path / "trimmed.s2p")
    s11, s21, s22 = model.s_parameters(network.f, KNOWN)
    assert np.allclose(network.s[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(network.s[:, 1, 0], s21, atol=1e-6)
    assert np.allclose(network.s[:, 1, 1], s22, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], 0, atol=1e-9)


def test_bench_recovers_a_known_model(project, tmp_path):
    header = core_from_model(tmp_path)
    figures = dict(model_bench.run(tmp_path, header, "unused", 27, MACRO, simulate_core=False))

    assert figures["s21_delta_db"] == pytest.approx(0, abs=1e-4)
    assert figures["s21_band_error_db"] == pytest.approx(0, abs=1e-4)
    assert figures["nf_4g_model_db"] == pytest.approx(figures["nf_4g_core_db"], abs=1e-4)
    assert figures["fit_c3_per_v2"] == pytest.approx(120.0, rel=1e-3)
    assert figures["fit_f_centre_ghz"] == pytest.approx(4.2, rel=1e-4)
    assert figures["fit_gm_ms"] == pytest.approx(80, rel=1e-4)

    # the intercept from two tones against the cubic's own, at the input pin's
    # voltage divider about 4 GHz
    z_in = 1 / model.input_admittance(4e9, KNOWN.r_in, KNOWN.c_in, KNOWN.l_in)
    emf = model.iip3_amplitude(KNOWN.c3) * abs(z_in + 50) / abs(z_in)
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.15)


def test_bench_refuses_a_truncated_core_file(project, tmp_path):
    core_from_model(tmp_path)
    text = (tmp_path / "trimmed.s2p").read_text()
    (tmp_path / "trimmed.s2p").write_text(text[: len(text) // 2])
    with pytest.raises(model_bench.SpiceOutputError):
        model_bench.run(tmp_path, tmp_path / "header.spice", "unused", 27, MACRO, simulate_core=False)


def test_bench_refuses_a_missing_sweep_level(project, tmp_path):
    core_from_model(tmp_path)
    (tmp_path / "core_tran_1.txt").unlink()
    with pytest.raises(model_bench.SpiceOutputError):
        model_bench.run(tmp_path, tmp_path / "header.spice", "unused", 27, MACRO, simulate_core=False)


def test_bench_refuses_a_garbled_level_list(project, tmp_path):
    core_from_model(tmp_path)
    (tmp_path / "core_levels.csv").write_text("index,vsource_peak\n0,0.01\n0,0.02\n1,0.03\n")
    with pytest.raises(model_bench.PostError):
        model_bench.run(tmp_path, tmp_path / "header.spice", "unused", 27, MACRO, simulate_core=False)


def test_bench_exits_non_zero_without_its_environment(project, tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_ngspice_run_is_an_error(project, tmp_path):
    (tmp_path / "model_paths.inc").write_text('.include "/nonexistent/header.spice"\n')
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate_model(tmp_path, KNOWN, MACRO)


def test_deck_without_its_placeholder_is_an_error(project, tmp_path):
    with pytest.raises(model_bench.BenchError, match="@LEVELS@"):
        model_bench.run_deck(tmp_path, model_bench.decks(MACRO) / "model_sparam.sp", {"@LEVELS@": "-30"})
