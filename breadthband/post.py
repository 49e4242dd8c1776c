"""Post-processing of the bench runs, one figure a line as `name = number`."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from breadthband import rf, trim
from breadthband.macro import DEFAULT, MacroError, frequency_label, macro_table
from breadthband.spice import SpiceOutputError, _read_lines, read_touchstone, read_wrdata

TONE_PERIODS = 8
SOURCE_DEVICE = "rsource"

# every vector of a .noise table but its scale
NOISE_VECTORS = ("onoise", "inoise")

# the noise row used must lie this close to the test frequency
NOISE_ROW_TOLERANCE = 0.05


class PostError(ValueError):
    """A bench result is missing or cannot be used."""


# s-parameters

def sparam(folder, args):
    macro = macro_table(args.macro)
    band_hz = macro.band_hz
    networks = {name: read_touchstone(folder / f"{name}.s2p")
                for name in ("trimmed", "band", "band_untrimmed")}
    for name, network in networks.items():
        rf.check_forward(network, macro.test_hz)
        rf.covers(network.f, *(band_hz if name.startswith("band") else macro.stability_hz))

    wide = networks["trimmed"]
    band = networks["band"]
    before = networks["band_untrimmed"]
    s21 = rf.db20(band.s[:, 1, 0])
    s11 = rf.db20(band.s[:, 0, 0])
    s22 = rf.db20(band.s[:, 1, 1])
    s11_before = rf.db20(before.s[:, 0, 0])

    figures = [
        ("s21_min_db", rf.band_worst(band.f, s21, *band_hz, "min")[0]),
        ("s21_max_db", rf.band_worst(band.f, s21, *band_hz, "max")[0]),
        ("s21_ripple_db", rf.band_spread(band.f, s21, *band_hz)),
        ("s21_low_edge_db", rf.value_at(band.f, s21, band_hz[0])),
        ("s21_high_edge_db", rf.value_at(band.f, s21, band_hz[1])),
        ("s11_max_db", rf.band_worst(band.f, s11, *band_hz, "max")[0]),
        ("s11_before_trim_max_db", rf.band_worst(before.f, s11_before, *band_hz, "max")[0]),
        ("mu_min", rf.band_worst(wide.f, rf.mu(wide.s), *macro.stability_hz, "min")[0]),
        ("mu_prime_min", rf.band_worst(wide.f, rf.mu_prime(wide.s), *macro.stability_hz, "min")[0]),
        (f"s21_{frequency_label(macro.test_hz)}_db", rf.value_at(band.f, s21, macro.test_hz)),
        ("s22_max_db", rf.band_worst(band.f, s22, *band_hz, "max")[0]),
    ]

    # S21 beside the band, at the neighbouring WLAN bands
    s21_wide = rf.db20(wide.s[:, 1, 0])
    for freq in macro.wlan_hz:
        figures.append((f"s21_{frequency_label(freq)}_db", rf.value_on_grid(wide.f, s21_wide, freq)))

    delay = rf.group_delay_s(band.f, band.s[:, 1, 0])
    for number, centre in macro.channels_hz.items():
        at_centre, spread = rf.channel_delay(band.f, delay, centre, macro.channel_width_hz)
        figures += [(f"gd_ch{number}_ps", 1e12 * at_centre), (f"gd_ch{number}_spread_ps", 1e12 * spread)]
    return figures


# noise

def noise(folder, args):
    temp_c = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if temp_c is None or not str(temp_c).strip():
        raise PostError("no circuit temperature (set SIGNOFF_TEMP or give --temp)")
    try:
        temp_c = float(temp_c)
    except ValueError:
        raise PostError(f"temperature {temp_c!r} is not a number") from None

    test_hz = macro_table(args.macro).test_hz
    table = read_wrdata(folder / "noise.txt", prefixes=NOISE_VECTORS)
    figures = [(f"nf_{frequency_label(test_hz)}_db", noise_figure(table, temp_c, "noise.txt", test_hz))]
    for device, share in rf.noise_contributions(table, 5, _test_row(table, "noise.txt", test_hz)):
        figures.append((f"contribution_{rf.figure_name(device)}_pct", 100 * share))
    return figures


def noise_figure(table, temp_c, label, test_hz):
    """Noise figure at the test frequency against a 290 K source, from a .noise table."""
    source_vector = f"onoise_{SOURCE_DEVICE}"
    for name in ("frequency", "onoise_spectrum", source_vector):
        if name not in table:
            raise PostError(f"{label} has no vector {name}")
    row = _test_row(table, label, test_hz)
    return rf.noise_figure_db(table["onoise_spectrum"][row], table[source_vector][row], temp_c)


def _test_row(table, label, test_hz):
    freq = table["frequency"]
    row = int(np.argmin(np.abs(freq - test_hz)))
    if abs(freq[row] - test_hz) > NOISE_ROW_TOLERANCE * test_hz:
        raise PostError(f"{label} has no row near {test_hz:g} Hz (nearest {freq[row]:g} Hz)")
    return row


# compression

def compression(folder, args):
    pin, pout = compression_sweep(folder, macro_table(args.macro).test_hz)
    return [
        ("p1db_in_dbm", rf.p1db_input_dbm(pin, pout)),
        ("gain_small_db", rf.small_signal_gain_db(pin, pout)),
    ]


def compression_sweep(folder, test_hz):
    """Available input power and output power at the test frequency of each level, in dBm,
    each read from the source and the output over the last periods of the level's dwell."""
    label = "compression.txt"
    record = read_wrdata(folder / label)
    _vectors(record, ["v(rfout)", "v(src)"], label)
    time = record["time"]
    pin = []
    pout = []
    for end in _read_dwells(folder / "levels.csv"):
        if time[-1] < end * (1 - 1e-9):
            raise PostError(f"{label} ends at {time[-1]:g} s, before the level that ends at {end:g} s")
        held = {name: values[time <= end * (1 + 1e-9)] for name, values in record.items()}
        emf = _tone(held, "v(src)", label, test_hz)
        if not emf > 0:
            raise PostError(f"{label}: no source tone in the level that ends at {end:g} s")
        pin.append(float(rf.available_power_dbm(emf)))
        pout.append(float(rf.load_power_dbm(_tone(held, "v(rfout)", label, test_hz))))
    return pin, pout


def _read_rows(path):
    return [line.strip() for line in _read_lines(path) if line.strip()]


def _read_indexed(path, column):
    """A CSV of 'index,COLUMN' as (index, value) rows in index order, each value finite and positive."""
    lines = _read_rows(path)
    if not lines or [field.strip() for field in lines[0].split(",")] != ["index", column]:
        raise PostError(f"{path}: header must be 'index,{column}'")

    values = {}
    for line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            index, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise PostError(f"{path}: unreadable row {line!r}") from None
        if len(fields) != 2 or not math.isfinite(value) or value <= 0:
            raise PostError(f"{path}: unusable row {line!r}")
        if index in values:
            raise PostError(f"{path}: index {index} is repeated")
        values[index] = value
    return sorted(values.items())


def _read_levels(path):
    """Each level's source EMF, peak, by its index."""
    return _read_indexed(path, "vsource_peak")


def _read_dwells(path):
    """The end of each level's dwell, in the order held."""
    ends = [end for _, end in _read_indexed(path, "end_s")]
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise PostError(f"{path}: the dwells do not follow each other in time")
    return ends


def _tone(record, name, label, test_hz):
    if "time" not in record or name not in record:
        raise PostError(f"{label} needs vectors time and {name}")
    return rf.tone_amplitude(record["time"], record[name], test_hz, TONE_PERIODS)


# function

# supply current within this share of its operating-point value
STARTUP_TOLERANCE = 0.01


def function(folder, args):
    test_hz = macro_table(args.macro).test_hz
    record = read_wrdata(folder / "function.txt")
    output = _tone(record, "v(rfout)", "function.txt", test_hz)
    emf = _tone(record, "v(src)", "function.txt", test_hz)
    if not emf > 0:
        raise PostError("function.txt: source tone has zero amplitude")
    settled = _read_value(folder / "supply_op.txt")
    powerup = read_wrdata(folder / "powerup.txt")
    return [("gain_db", float(rf.db20(2 * output / emf))),
            ("startup_ns", 1e9 * startup_time(powerup, settled, "powerup.txt"))]


def startup_time(record, settled, label):
    """Time from the supply ramp's start until the supply current settles, by the end of the power-up."""
    _vectors(record, ["i(vvdd)"], label)
    time = record["time"]
    try:
        return rf.settling_time(time, -record["i(vvdd)"], settled, STARTUP_TOLERANCE, time[-1]) - time[0]
    except rf.MeasurementError as error:
        raise PostError(f"{label}: the supply current has not settled by the end of the power-up: {error}") from None


def _read_value(path):
    lines = _read_rows(path)
    try:
        value = float(lines[0]) if len(lines) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PostError(f"{path}: expected one number")
    return value


# sleep and wake

# the envelope is read over 1 ns windows, four periods of the tone
ENVELOPE_PERIODS = 4
WAKE_TOLERANCE_DB = 1.0
# the level when on is taken over this span at the end of its record
REFERENCE_SPAN = 40e-9
# a settled figure must hold this long before the record ends
HOLD = 50e-9
# the supply current is averaged over one period of the tone
CURRENT_STEP = 10e-12
ENTRY_MARGIN = 10e-6
# sleep current: mean over the last 100 ns of sleep, against the 100 ns before
SLEEP_WINDOW = 100e-9
SLEEP_SETTLED = 0.1e-6
PINS = ["v(rfin)", "v(rfout)", "v(vdd)", "v(ibias)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)",
        "v(en)", "v(vb1_test)"]


def _vectors(record, names, label):
    missing = [name for name in ["time", *names] if name not in record]
    if missing:
        raise PostError(f"{label} lacks {', '.join(missing)}")


def envelope_db(record, reference, test_hz):
    """End of each envelope window at rfout, and the envelope there in dB against the reference level."""
    times, amplitude = rf.tone_envelope(record["time"], record["v(rfout)"], test_hz, ENVELOPE_PERIODS)
    # a silent window reads 180 dB down rather than minus infinity
    return times, rf.db20(np.maximum(amplitude, 1e-9 * reference) / reference)


def reference_level(folder, label, test_hz):
    """The tone's envelope at rfout over the span that ends the record of the macro on."""
    record = read_wrdata(folder / label)
    _vectors(record, ["v(rfout)"], label)
    times, amplitude = rf.tone_envelope(record["time"], record["v(rfout)"], test_hz, ENVELOPE_PERIODS)
    level = amplitude[times > times[-1] - REFERENCE_SPAN]
    if level.size == 0 or not np.all(level > 0):
        raise PostError(f"{label}: no tone at rfout")
    return float(np.mean(level))


def sleep(folder, args):
    test_hz = macro_table(args.macro).test_hz
    label = "sleep.txt"
    record = read_wrdata(folder / label)
    _vectors(record, ["i(vvdd)", "i(vibias)", "v(ensrc)", *PINS], label)
    time, enable = record["time"], record["v(ensrc)"]
    fall = rf.crossing_time(time, enable, 0.5 * enable[0], rising=False)
    end = time[-1]

    # supply current less the pin's, over one period of the test frequency
    excess = -record["i(vvdd)"] - record["i(vibias)"]
    mean_time, mean = rf.moving_mean(time, excess, 1 / test_hz, CURRENT_STEP)
    asleep = mean_time > fall
    try:
        entered = rf.settled_from(mean_time[asleep], mean[asleep] < ENTRY_MARGIN, HOLD)
    except rf.MeasurementError as error:
        raise PostError(f"{label}: the supply current does not fall in sleep: {error}") from None
    sleep_current = rf.window_mean(time, excess, end - SLEEP_WINDOW, end)
    earlier = rf.window_mean(time, excess, end - 2 * SLEEP_WINDOW, end - SLEEP_WINDOW)
    pin_current = rf.window_mean(time, record["i(vibias)"], end - SLEEP_WINDOW, end)

    # an unsettled sleep current is left out, so its row reads as not measured
    figures = []
    if abs(sleep_current - earlier) > max(SLEEP_SETTLED, 0.1 * abs(sleep_current)):
        print(f"sleep: {label}: the sleep current has not settled, {1e6 * earlier:.4g} uA, "
              f"then {1e6 * sleep_current:.4g} uA, so sleep_current_ua is not given", file=sys.stderr)
    else:
        figures.append(("sleep_current_ua", 1e6 * sleep_current))

    return figures + [("sleep_current_before_ua", 1e6 * earlier),
                      ("sleep_ibias_ua", 1e6 * pin_current),
                      ("sleep_entry_ns", 1e9 * (entered - fall)),
                      ("sleep_pin_min_v", min(float(np.min(record[name])) for name in PINS))]


def waking(folder, name, test_hz):
    """The record of a wake run, the level when on, the time from en rising until the envelope
    stays within the tolerance of that level, and the envelope at the record's end."""
    reference = reference_level(folder, f"{name}_on.txt", test_hz)
    label = f"{name}.txt"
    record = read_wrdata(folder / label)
    _vectors(record, ["v(rfout)", "v(ensrc)"], label)
    rise = rf.crossing_time(record["time"], record["v(ensrc)"], 0.5 * np.max(record["v(ensrc)"]), rising=True)
    times, level = envelope_db(record, reference, test_hz)
    after = times > rise
    try:
        settled = rf.settled_from(times[after], np.abs(level[after]) <= WAKE_TOLERANCE_DB, HOLD)
    except rf.MeasurementError as error:
        raise PostError(f"{label}: the tone at rfout does not come back: {error}") from None
    final = float(np.mean(level[times > times[-1] - HOLD]))
    return record, reference, 1e9 * (settled - rise), final


def wake(folder, args):
    record, reference, wake_ns, final_db = waking(folder, "wake", macro_table(args.macro).test_hz)
    _vectors(record, PINS, "wake.txt")
    return [("wake_time_ns", wake_ns),
            ("wake_final_db", final_db),
            ("rfout_before_sleep_mv", 1e3 * reference),
            ("pin_min_v", min(float(np.min(record[name])) for name in PINS))]


# off: the current is averaged over the last 2 us of 20, against the 2 us before
OFF_WINDOW = 2e-6
OFF_SETTLED = 0.05e-6


def off(folder, args):
    label = "off.txt"
    record = read_wrdata(folder / label)
    _vectors(record, ["i(vvdd)", "i(vibias)", *PINS], label)
    time = record["time"]
    end = time[-1]
    current = rf.window_mean(time, -record["i(vvdd)"], end - OFF_WINDOW, end)
    earlier = rf.window_mean(time, -record["i(vvdd)"], end - 2 * OFF_WINDOW, end - OFF_WINDOW)
    if abs(current - earlier) > max(OFF_SETTLED, 0.2 * abs(current)):
        raise PostError(f"{label}: the off current has not settled: {1e6 * earlier:.4g} uA, "
                        f"then {1e6 * current:.4g} uA")
    pin_current = rf.window_mean(time, record["i(vibias)"], end - OFF_WINDOW, end)
    return [("off_current_ua", 1e6 * current),
            ("off_current_before_ua", 1e6 * earlier),
            ("off_ibias_ua", 1e6 * pin_current),
            ("off_ibias_pin_v", float(record["v(ibias)"][-1])),
            ("off_pin_min_v", min(float(np.min(record[name])) for name in PINS))]


def wake_from_off(folder, args):
    _, _, wake_ns, final_db = waking(folder, "wake_from_off", macro_table(args.macro).test_hz)
    return [("wake_from_off_ns", wake_ns), ("wake_from_off_final_db", final_db)]


# blocker

# the test tone and WLAN blockers on a 50 MHz grid, read over whole 20 ns windows
BLOCKER_WINDOW_S = 20e-9
TONE_DBM = -40.0

# available power of the blockers above and below the band, in the bench's order
BLOCKER_DBM = (-25.0, -20.0)

# each source tone within this of its stated available power, and a tone
# left out of a run below this
SOURCE_TOLERANCE_DB = 0.05
ABSENT_DBM = -100.0

# the output tone of the last window within this of the window before
SETTLING_TOLERANCE_DB = 0.01


def blockers(macro):
    """Each WLAN blocker as (label, frequency, available power), the one above the band first."""
    return [(frequency_label(freq), freq, level_dbm)
            for freq, level_dbm in zip(macro.wlan_hz[::-1], BLOCKER_DBM)]


def blocker(folder, args):
    macro = macro_table(args.macro)
    alone_db, alone_settling_db = _blocker_run(folder / "tone_alone.txt", None, macro)
    figures = [("tone_gain_db", alone_db), ("tone_alone_settling_db", alone_settling_db)]
    for name, freq, level_dbm in blockers(macro):
        gain_db, settling_db = _blocker_run(folder / f"blocker_{name}.txt", (freq, level_dbm), macro)
        figures.append((f"blocker_{name}_db", alone_db - gain_db))
        figures.append((f"blocker_{name}_settling_db", settling_db))
    return figures


def _blocker_run(path, driven, macro):
    """Tone gain in dB over the last window and its change from the window before."""
    record = read_wrdata(path)
    for name in ("time", "v(rfout)", "v(src)"):
        if name not in record:
            raise PostError(f"{path.name} has no vector {name}")
    time = record["time"]
    stop = time[-1]
    last = (stop - BLOCKER_WINDOW_S, stop)
    before = (stop - 2 * BLOCKER_WINDOW_S, stop - BLOCKER_WINDOW_S)
    if before[0] < time[0] - 1e-6 * BLOCKER_WINDOW_S:
        raise PostError(f"{path.name} spans {1e9 * (stop - time[0]):.4g} ns, "
                        f"shorter than two windows of {1e9 * BLOCKER_WINDOW_S:g} ns")

    test_hz = macro.test_hz
    levels = {test_hz: TONE_DBM}
    if driven:
        levels[driven[0]] = driven[1]
    freqs = [test_hz] + [freq for _, freq, _ in blockers(macro)]
    source = rf.window_amplitudes(time, record["v(src)"], freqs, *last)
    for freq, emf in zip(freqs, source):
        level_dbm = levels.get(freq)
        found_dbm = float(rf.available_power_dbm(emf)) if emf > 0 else -math.inf
        if level_dbm is None and found_dbm > ABSENT_DBM:
            raise PostError(f"{path.name}: the source holds {found_dbm:.2f} dBm at {freq:g} Hz, "
                            "where this run drives nothing")
        if level_dbm is not None and abs(found_dbm - level_dbm) > SOURCE_TOLERANCE_DB:
            raise PostError(f"{path.name}: the source holds {found_dbm:.2f} dBm at {freq:g} Hz, "
                            f"not {level_dbm:g} dBm")

    output = [rf.window_amplitudes(time, record["v(rfout)"], test_hz, *window)[0]
              for window in (before, last)]
    if not min(output) > 0:
        raise PostError(f"{path.name}: no {test_hz / 1e9:g} GHz tone at the output")
    settling_db = float(rf.db20(output[1] / output[0]))
    if abs(settling_db) > SETTLING_TOLERANCE_DB:
        raise PostError(f"{path.name}: the output tone moved {settling_db:+.4f} dB from one window to the next, "
                        f"more than {SETTLING_TOLERANCE_DB:g} dB, so the bias has not settled")
    return float(rf.db20(2 * output[1] / source[0])), settling_db


# trim target

MATCH_OHM = 50.0


def trim_target(folder, args):
    """Transconductance at which the input presents 50 ohm at the test frequency, between codes."""
    macro = macro_table(args.macro)
    sweep = trim.read_sweep(folder / "sweep.csv")
    gm = trim.transconductance(sweep, macro.ls1_ohm)
    match = _read_match(folder / "match.csv", macro.test_hz)
    if sorted(match) != list(range(trim.CODES)):
        raise PostError("match.csv must hold every code once")
    resistance = np.array([match[code] for code in range(trim.CODES)])

    for code in range(trim.CODES - 1):
        low, high = resistance[code], resistance[code + 1]
        if (low - MATCH_OHM) * (high - MATCH_OHM) <= 0 and low != high:
            share = (low - MATCH_OHM) / (low - high)
            target = gm[code] + share * (gm[code + 1] - gm[code])
            return [("target_gm_ms", 1e3 * target), ("target_code", code + share)]
    raise PostError(f"the input resistance never crosses {MATCH_OHM:g} ohm "
                    f"({resistance.min():.4g} to {resistance.max():.4g} ohm)")


def _read_match(path, test_hz):
    lines = _read_rows(path)
    header = ["code", "s11_max_db", f"zin_real_{frequency_label(test_hz)}"]
    if not lines or lines[0].split(",")[:3] != header:
        raise PostError(f"{path}: header must start {','.join(header)!r}")

    match = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            code, resistance = int(fields[0]), float(fields[2])
        except (ValueError, IndexError):
            raise PostError(f"{path}: unreadable row {line!r}") from None
        if code in match or not math.isfinite(resistance):
            raise PostError(f"{path}: unusable row {line!r}")
        match[code] = resistance
    return match


BENCHES = {
    "trim_target": trim_target,
    "sparam": sparam,
    "noise": noise,
    "compression": compression,
    "function": function,
    "sleep": sleep,
    "wake": wake,
    "off": off,
    "wake_from_off": wake_from_off,
    "blocker": blocker,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m breadthband.post",
        description="Print the figures of a bench run as 'name = number' lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--temp", help="circuit temperature in Celsius (default $SIGNOFF_TEMP)")
    parser.add_argument("--macro", default=DEFAULT,
                        help=f"the macro whose table gives the frequencies (default {DEFAULT})")
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = BENCHES[args.bench](folder, args)
    except (PostError, SpiceOutputError, rf.MeasurementError, trim.TrimError, MacroError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    return print_figures(args.bench, figures)


def print_figures(bench, figures):
    """Print 'name = number' lines, or nothing and status 1 if any figure is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
