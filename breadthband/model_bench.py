"""Model bench: simulate the core, fit the Verilog-A model, and run the model.

Run by signoff as a command bench, once a corner, from the project's root.
Every figure it prints names its source: _core_ for the trimmed core that
the model was fitted to, _model_ for the compiled model in ngspice.
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from breadthband import model, rf, trim
from breadthband.macro import DEFAULT, MacroError, frequency_label, macro_table
from breadthband.post import PostError, _read_levels, noise_figure, print_figures
from breadthband.spice import SpiceOutputError, read_touchstone, read_wrdata

# signoff starts a command bench in the project's root, which under a planted
# fault is a patched copy, so paths are taken from the working folder and not
# from this file
OSDI = Path("build") / "model" / "breadthband.osdi"

# single-tone levels on the core, available power in dBm, the last near the lowest P1dB
SWEEP_DBM = (-36, -30, -24, -21)
SWEEP_NS = 25
SWEEP_PERIODS = 8

# two tones this far apart about the test frequency on the model, per-tone available power in dBm
TONE_SPACING_HZ = 50e6
TONE_WINDOW_S = 40e-9
TONES_DBM = (-30,)


class BenchError(RuntimeError):
    """A simulation of the bench failed or left no usable output."""


def decks(macro):
    return macro.benches / "model"


def tone_frequencies(test_hz):
    """The two tones and their third-order products, each pair lower first."""
    half = TONE_SPACING_HZ / 2
    return (test_hz - half, test_hz + half), (test_hz - 3 * half, test_hz + 3 * half)


def run_deck(folder, source, replacements):
    """Write a deck into the run folder with its placeholders filled, and run it."""
    try:
        text = Path(source).resolve().read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck {source} ({error})") from None
    for token, value in replacements.items():
        if token not in text:
            raise BenchError(f"{source} has no {token!r} to replace")
        text = text.replace(token, value)
    deck = folder / Path(source).name
    deck.write_text(text)

    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False).returncode
    lines = log.read_text().splitlines()
    errors = [line for line in lines if line.startswith("Error") or "rror:" in line]
    if status != 0 or errors:
        tail = "\n".join((errors or lines)[-10:])
        raise BenchError(f"{deck.name}: ngspice exit status {status}\n{tail}")


# core

def simulate_core_decks(folder, header, netlist, macro):
    """The sparam and noise benches' own decks, then a short power sweep, all on the given netlist."""
    root = Path.cwd()
    benches = root / macro.benches
    (folder / "paths.inc").write_text(
        f'.include "{header}"\n.include "{netlist}"\n.include "{root}/ip/{macro.name}/breadthband.sp"\n')

    # what signoff does to a deck of its own: the netlist in place of the
    # deck's include, and the project's root for $ROOT
    signoff_deck = {
        f".include ../../ip/{macro.name}/breadthband.sp": ".include paths.inc",
        ".include macro.spice": f'.include "{benches}/macro.spice"',
        ".include harness.inc": f'.include "{benches}/harness.inc"',
        "$ROOT": str(root),
    }
    for bench in ("sparam", "noise"):
        run_deck(folder, macro.benches / f"{bench}.sp", signoff_deck)
    run_deck(folder, decks(macro) / "core_sweep.sp", {
        "@BENCHES@": str(benches),
        "@LEVELS@": " ".join(str(level) for level in SWEEP_DBM),
        "@STEP_NS@": str(SWEEP_NS),
    })


def read_core(folder, temp_c, macro):
    test_hz = macro.test_hz
    network = read_touchstone(folder / "trimmed.s2p")
    rf.check_forward(network, test_hz)
    band = read_touchstone(folder / "band.s2p")
    rf.check_forward(band, test_hz)
    nf_db = noise_figure(read_wrdata(folder / "noise.txt"), temp_c, "noise.txt", test_hz)

    levels = _read_levels(folder / "core_levels.csv")
    if len(levels) != len(SWEEP_DBM):
        raise PostError(f"core_levels.csv holds {len(levels)} levels where the sweep has {len(SWEEP_DBM)}")
    vin, vout = [], []
    for index, _ in levels:
        record = read_wrdata(folder / f"core_tran_{index}.txt")
        for vector in ("time", "v(rfin)", "v(rfout)"):
            if vector not in record:
                raise PostError(f"core_tran_{index}.txt has no vector {vector}")
        vin.append(rf.tone_amplitude(record["time"], record["v(rfin)"], test_hz, SWEEP_PERIODS))
        vout.append(rf.tone_amplitude(record["time"], record["v(rfout)"], test_hz, SWEEP_PERIODS))

    trim_code, _ = trim.pick(trim.read_sweep(folder / "sweep.csv"), macro.target_gm_s, macro.ls1_ohm)
    return network, band, nf_db, np.array(vin), np.array(vout), trim_code


# model

def compiled_model():
    osdi = OSDI.resolve()
    if not osdi.is_file():
        raise BenchError(f"{osdi} is missing, run make model")
    return osdi


def simulate_model(folder, parameters, macro):
    (folder / "model.params").write_text(
        "* fitted by python3 -m breadthband.model_bench, generated\n" + parameters.model_card() + "\n")
    replacements = {"@OSDI@": str(compiled_model()), "@BENCHES@": str(Path.cwd() / macro.benches)}
    for name in ("model_sparam", "model_noise"):
        run_deck(folder, decks(macro) / f"{name}.sp", replacements)
    run_tones(folder, macro, TONES_DBM)


def run_tones(folder, macro, levels):
    """The fitted model's two tones at each per-tone level in dBm."""
    (low, high), _ = tone_frequencies(macro.test_hz)
    run_deck(folder, decks(macro) / "model_tones.sp", {
        "@OSDI@": str(compiled_model()),
        "@LEVELS@": " ".join(str(level) for level in levels),
        "@LOW_HZ@": f"{low:.10g}",
        "@HIGH_HZ@": f"{high:.10g}",
    })


def band_error_db(core, fitted, band_hz):
    """Largest |S21| difference in the band between the model's run and the core's."""
    if core.f.shape != fitted.f.shape or not np.allclose(core.f, fitted.f, rtol=1e-9):
        raise PostError("the model's and the core's S-parameters are on different frequency grids")
    error = np.abs(rf.db20(fitted.s[:, 1, 0]) - rf.db20(core.s[:, 1, 0]))
    return rf.band_worst(core.f, error, *band_hz, "max")[0]


def two_tone(folder, macro, expected=len(TONES_DBM)):
    levels = _read_levels(folder / "model_levels.csv")
    if len(levels) != expected:
        raise PostError(f"model_levels.csv holds {len(levels)} levels where the run has {expected}")
    tones_hz, products_hz = tone_frequencies(macro.test_hz)
    results = []
    for index, emf in levels:
        record = read_wrdata(folder / f"model_tones_{index}.txt")
        if "time" not in record or "v(rfout)" not in record:
            raise PostError(f"model_tones_{index}.txt needs vectors time and v(rfout)")
        tones = [_line(record, freq) for freq in tones_hz]
        products = [_line(record, freq) for freq in products_hz]
        results.append((float(rf.available_power_dbm(emf)), tones, products))
    return results


def _line(record, freq):
    cycles = round(freq * TONE_WINDOW_S)
    return rf.tone_amplitude(record["time"], record["v(rfout)"], freq, cycles)


def lines_power_dbm(amplitudes):
    """Mean power of spectral lines into the 50 ohm load, from their peak amplitudes."""
    return float(rf.load_power_dbm(np.sqrt(np.mean(np.square(amplitudes)))))


def iip3_dbm(pin_dbm, tones, products):
    """Input intercept from one two-tone level, both products averaged in power."""
    tone = lines_power_dbm(tones)
    product = lines_power_dbm(products)
    if not product < tone:
        raise PostError(f"third-order products at {product:.2f} dBm are not below the tones at {tone:.2f} dBm")
    return float(pin_dbm + (tone - product) / 2)


# bench

def run(folder, header, netlist, temp_c, macro, simulate_core=True):
    if simulate_core:
        simulate_core_decks(folder, header, netlist, macro)
    network, band, nf_core, vin, vout, trim_code = read_core(folder, temp_c, macro)

    parameters, rms_db = model.fit(network.f, network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 1, 1],
                                   nf_core, vin, vout, macro.band_hz)
    (folder / "model.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
    (folder / "model_paths.inc").write_text(f'.include "{header}"\n')
    simulate_model(folder, parameters, macro)

    test_hz = macro.test_hz
    fitted = read_touchstone(folder / "model_band.s2p")
    rf.check_forward(fitted, test_hz)
    nf_model = noise_figure(read_wrdata(folder / "model_noise.txt"), temp_c, "model_noise.txt", test_hz)
    s21_core = rf.value_at(band.f, rf.db20(band.s[:, 1, 0]), test_hz)
    s21_model = rf.value_at(fitted.f, rf.db20(fitted.s[:, 1, 0]), test_hz)
    band_error = band_error_db(band, fitted, macro.band_hz)
    iip3 = iip3_dbm(*two_tone(folder, macro)[-1])

    at = frequency_label(test_hz)
    return [
        ("trim_code", trim_code),
        (f"s21_{at}_core_db", s21_core),
        (f"s21_{at}_model_db", s21_model),
        ("s21_delta_db", s21_model - s21_core),
        ("s21_band_error_db", band_error),
        ("s21_fit_rms_db", rms_db),
        (f"s11_{at}_core_db", rf.value_at(band.f, rf.db20(band.s[:, 0, 0]), test_hz)),
        (f"s11_{at}_model_db", rf.value_at(fitted.f, rf.db20(fitted.s[:, 0, 0]), test_hz)),
        (f"nf_{at}_core_db", nf_core),
        (f"nf_{at}_model_db", nf_model),
        ("iip3_dbm", iip3),
        ("fit_r_in_ohm", parameters.r_in),
        ("fit_c_in_pf", 1e12 * parameters.c_in),
        ("fit_l_in_nh", 1e9 * parameters.l_in),
        ("fit_f_centre_ghz", 1e-9 * parameters.f_centre),
        ("fit_q_tank", parameters.q_tank),
        ("fit_coupling", parameters.coupling),
        ("fit_gm_ms", 1e3 * parameters.gm),
        ("fit_c3_per_v2", parameters.c3),
        ("fit_r_out_ohm", parameters.r_out),
        ("fit_c_out_pf", 1e12 * parameters.c_out),
        ("fit_noise_current_pa_rthz", 1e12 * parameters.noise_current),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m breadthband.model_bench",
        description="Fit the Verilog-A model to the trimmed core and print both sides' figures.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--macro", default=DEFAULT, help=f"the macro to fit (default {DEFAULT})")
    args = parser.parse_args(argv)

    try:
        folder = Path(args.dir or _environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        temp_c = float(_environment("SIGNOFF_TEMP"))
        figures = run(folder, header, netlist, temp_c, macro_table(args.macro))
    except (BenchError, PostError, SpiceOutputError, rf.MeasurementError, trim.TrimError,
            model.FitError, MacroError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    return print_figures("model", figures)


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
