"""Group delay drift with temperature and supply after a calibration at 27 C and the tester's supply."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from breadthband.macro import DEFAULT, macro_table

PS_PER_CM = 33.4
CALIBRATION_C = 27.0

# the specification's supply range, about the tester's supply
SUPPLY_RANGE_V = (1.62, 1.98)

# process with each passive corner, and the locked corner that offers it
CORNERS = [
    ("tt", "tt", "tt, nominal passives"),
    ("ss_high", "ss_hot", "ss, high passives"),
    ("ss_low", "ss_cold", "ss, low passives"),
    ("ff_high", "ff_cold", "ff, high passives"),
    ("ff_low", "ff_cold_lowrc", "ff, low passives"),
]

SWEEPS = ("temp", "vdd")

# the two sweeps' runs at 27 C and the tester's supply are the same simulation
REFERENCE_AGREEMENT_PS = 0.01

LINE = re.compile(r"^sparam (\w+)((?: \w+=\S+)*): (.*)$")
COUNTS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


class RangingError(ValueError):
    """A run is missing, unreadable or disagrees with its corner's other runs."""


def settings(macro, sweep):
    """The --at settings of a sweep, over temperature at the tester's supply or over supply at 27 C.

    ibias_scale=1 holds IBIAS at nominal in place of the bias rows' 90 and 110 %, which the drift does not use.
    """
    low, high = SUPPLY_RANGE_V
    supply = macro.tester_supply_v
    if sweep == "temp":
        return [f"vdd={supply:g}", f"temp=-40,{CALIBRATION_C:g},85", "ibias_scale=1"]
    return [f"temp={CALIBRATION_C:g}", f"vdd={low:g},{supply:g},{high:g}", "ibias_scale=1"]


def conditions(macro):
    """Label, temperature, supply and the sweep that holds it, of each condition the drift is taken at."""
    low, high = SUPPLY_RANGE_V
    supply = macro.tester_supply_v
    return [
        ("-40 C", -40.0, supply, "temp"),
        ("85 C", 85.0, supply, "temp"),
        (f"{low:g} V", CALIBRATION_C, low, "vdd"),
        (f"{high:g} V", CALIBRATION_C, high, "vdd"),
    ]


def command(macro, corner, sweep):
    name, locked, _ = corner
    line = ["signoff", "sim", macro.config, "sparam", "--corner", locked, "--samples", "0",
            "-j", "1", "--out", f"build/ranging/{name}_{sweep}"]
    for setting in settings(macro, sweep):
        line += ["--at", setting]
    return line


def parse(locked, text):
    """Each run's settings and figures, from signoff's output."""
    runs = []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] != locked:
            continue
        settings = {}
        for setting in match[2].split():
            key, _, value = setting.partition("=")
            settings[key] = _number(value, line)
        figures = {}
        for field in match[3].split(","):
            key, equals, value = field.strip().partition("=")
            if not equals or not key:
                raise RangingError(f"unreadable figure {field.strip()!r} in {line!r}")
            figures[key] = _number(value, line)
        runs.append((settings, figures))
    return runs


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise RangingError(f"{text!r} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise RangingError(f"{text!r} in {line!r}")
    return value


def find(runs, temp, vdd, channels):
    """The one run at temp and vdd with nominal IBIAS, with every figure that the table needs."""
    found = [figures for settings, figures in runs
             if math.isclose(settings.get("temp", math.nan), temp)
             and math.isclose(settings.get("vdd", math.nan), vdd)
             and math.isclose(settings.get("ibias_scale", 1.0), 1.0)]
    if len(found) != 1:
        raise RangingError(f"{len(found)} runs at {temp:g} C and {vdd:g} V, expected one")
    figures = found[0]
    needed = ["trim_code"] + [f"gd_ch{number}_ps" for number in channels] \
        + [f"gd_ch{number}_spread_ps" for number in channels]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RangingError(f"the run at {temp:g} C and {vdd:g} V has no {', '.join(missing)}")
    return figures


def corner_result(runs, macro):
    """Delay at 27 C and the tester's supply, its drift at each condition and the trim code, from each sweep's runs."""
    channels = list(macro.channels_hz)
    supply = macro.tester_supply_v
    references = [find(runs[sweep], CALIBRATION_C, supply, channels) for sweep in SWEEPS]
    reference = references[0]
    for number in channels:
        name = f"gd_ch{number}_ps"
        values = [figures[name] for figures in references]
        if max(values) - min(values) > REFERENCE_AGREEMENT_PS:
            raise RangingError(f"the runs at {CALIBRATION_C:g} C and {supply:g} V differ in channel {number} "
                               f"({values[0]:g} and {values[1]:g} ps)")

    measured = {label: find(runs[sweep], temp, vdd, channels) for label, temp, vdd, sweep in conditions(macro)}
    codes = {figures["trim_code"] for figures in references + list(measured.values())}
    if len(codes) != 1:
        listed = ", ".join(f"{code:g}" for code in sorted(codes))
        raise RangingError(f"the runs trimmed to different codes ({listed})")

    return {
        "code": int(codes.pop()),
        "delay": {number: reference[f"gd_ch{number}_ps"] for number in channels},
        "variation": {number: reference[f"gd_ch{number}_spread_ps"] for number in channels},
        "drift": {label: {number: figures[f"gd_ch{number}_ps"] - reference[f"gd_ch{number}_ps"]
                          for number in channels}
                  for label, figures in measured.items()},
    }


def run(macro, corner, root):
    outputs = {}
    failures = []
    for sweep in SWEEPS:
        line = command(macro, corner, sweep)
        try:
            result = subprocess.run(line, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            return corner, None, f"{' '.join(line)} did not start: {error}"
        # signoff exits 1 on a missed row, which is no concern of the delay
        if result.returncode not in (0, 1):
            failures.append(f"{' '.join(line)} exited {result.returncode}")
        outputs[sweep] = result.stdout
    if failures:
        return corner, None, "; ".join(failures)
    try:
        return corner, corner_result({sweep: parse(corner[1], text) for sweep, text in outputs.items()}, macro), None
    except RangingError as error:
        return corner, None, str(error)


def worst_drift(results):
    """Largest drift in magnitude over every corner, channel and condition, as (ps, corner, channel, label)."""
    worst = None
    for corner, result, _ in results:
        if result is None:
            continue
        for label, drift in result["drift"].items():
            for number, value in drift.items():
                if worst is None or abs(value) > abs(worst[0]):
                    worst = (value, corner[0], number, label)
    return worst


def corner_spread(results, macro):
    """Each channel's calibrated delay over the corners that ran, as (lowest, highest) with their corners."""
    spread = {}
    for number in macro.channels_hz:
        delays = [(result["delay"][number], corner[0]) for corner, result, _ in results if result]
        if delays:
            spread[number] = (min(delays), max(delays))
    return spread


def _drift(value):
    return f"{value:+.1f} ps ({value / PS_PER_CM:+.2f} cm)"


def _listing(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def document(results, macro):
    channels = macro.channels_hz
    supply = f"{macro.tester_supply_v:g} V"
    calibration = f"{CALIBRATION_C:g} C and {supply}"
    labelled = conditions(macro)
    lines = [
        "Ranging",
        "=======",
        "",
        "Generated by ``make ranging`` (``python3 -m breadthband.ranging``), do not edit.",
        "",
        "Ranging measures the time of flight, so the LNA's group delay is part of the range.",
        f"Each chip's delay is calibrated once at {calibration} after trim, and what then moves",
        f"with temperature and supply is range error, at {PS_PER_CM} ps per centimetre.",
        "The spread of the delay over process and passives is removed by that calibration and is",
        "given apart.",
        "",
        "The delay is the group delay of S21 from the sparam bench on the extracted core, at the",
        f"centres of UWB channels {_listing([str(number) for number in channels])} "
        f"({_listing([f'{centre / 1e6:g}' for centre in channels.values()])} MHz), taken from the",
        "unwrapped phase of the in-band sweep in 3.2 MHz steps, which holds each channel's centre and",
        f"edges as points. Each run trims inside the bench at {calibration}, as the tester does, so",
        "every run of a corner sets the same code. Each corner runs the bench twice, over temperature",
        f"at {supply} and over supply at {CALIBRATION_C:g} C, with IBIAS at nominal and without mismatch samples.",
        "",
        "``signoff sim`` sets the temperature and supply with ``--at``, never the passive corner, so",
        "each process and passive corner starts from a locked corner that has those passives. No locked",
        "corner pairs ss or ff with nominal passives, and tt has no other, so tt runs with nominal",
        "passives only.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - process and passives",
        "     - locked corner",
        "     - trim code",
    ]
    failures = []
    for corner, result, failure in results:
        name, locked, about = corner
        lines += [f"   * - {name}", f"     - {about}", f"     - {locked}",
                  f"     - {result['code']}" if result else "     - failed"]
        if failure:
            failures.append(f"{name}: {failure}")

    lines += ["", "The runs behind every figure below:", ""]
    lines += [f"- ``{' '.join(command(macro, corner, sweep))}``" for corner, _, _ in results for sweep in SWEEPS]

    lines += [
        "",
        "Drift",
        "-----",
        "",
        f"The drift is the delay at each condition less the delay at {calibration} at the same",
        f"corner. Temperatures are at {supply} and supplies at {CALIBRATION_C:g} C. The variation is the delay's",
        f"highest less lowest value across the {macro.channel_width_hz / 1e6:g} MHz of the channel at {calibration}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - channel",
        f"     - delay at {CALIBRATION_C:g} C, {supply}",
        "     - variation in the channel",
    ]
    lines += [f"     - drift at {label}" for label, _, _, _ in labelled]
    for corner, result, failure in results:
        for number in channels:
            lines += [f"   * - {corner[0]}", f"     - {number}"]
            if result is None:
                lines += ["     - failed"] * (2 + len(labelled))
                continue
            lines += [f"     - {result['delay'][number]:.1f} ps", f"     - {result['variation'][number]:.1f} ps"]
            lines += [f"     - {_drift(result['drift'][label][number])}" for label, _, _, _ in labelled]

    worst = worst_drift(results)
    lines += [""]
    if worst is None:
        lines += ["No corner ran, so there is no ranging error."]
    else:
        value, name, number, label = worst
        covered = "the corners that ran" if failures else f"the {len(results)} corners"
        lines += [
            f"The ranging error is {abs(value):.1f} ps ({abs(value) / PS_PER_CM:.2f} cm), the largest drift in",
            f"magnitude over {covered}, the {COUNTS.get(len(channels), len(channels))} channels and the "
            f"{COUNTS.get(len(labelled), len(labelled))} conditions. It falls at {name},",
            f"channel {number} and {label}.",
        ]

    lines += [
        "",
        "Spread over the corners",
        "-----------------------",
        "",
        f"The delay at {calibration} over the corners, which the calibration removes.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - channel",
        "     - lowest",
        "     - highest",
        "     - spread",
    ]
    for number, (low, high) in corner_spread(results, macro).items():
        lines += [f"   * - {number}", f"     - {low[0]:.1f} ps ({low[1]})", f"     - {high[0]:.1f} ps ({high[1]})",
                  f"     - {high[0] - low[0]:.1f} ps ({(high[0] - low[0]) / PS_PER_CM:.2f} cm)"]

    lines += ["", "Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n", failures


def datasheet_table(results, macro):
    """Each channel's delay at tt, its largest drift over the corners and the spread over them."""
    done = {corner[0]: result for corner, result, _ in results if result}
    if "tt" not in done or len(done) != len(results):
        return None
    spread = corner_spread(results, macro)
    low, high = SUPPLY_RANGE_V
    labels = {sweep: [label for label, _, _, held in conditions(macro) if held == sweep] for sweep in SWEEPS}
    lines = [
        ".. generated by make ranging (python3 -m breadthband.ranging), do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - channel",
        f"     - delay at tt, {CALIBRATION_C:g} C, {macro.tester_supply_v:g} V",
        "     - variation in the channel at tt",
        "     - largest drift, -40 to 85 C",
        f"     - largest drift, {low:g} to {high:g} V",
        "     - spread over the corners",
    ]
    for number in macro.channels_hz:
        largest = {}
        for sweep, sweep_labels in labels.items():
            values = [(result["drift"][label][number], name) for name, result in done.items()
                      for label in sweep_labels]
            largest[sweep] = max(values, key=lambda item: abs(item[0]))
        (lowest, _), (highest, _) = spread[number]
        lines += [f"   * - {number}",
                  f"     - {done['tt']['delay'][number]:.1f} ps",
                  f"     - {done['tt']['variation'][number]:.1f} ps",
                  f"     - {_drift(largest['temp'][0])}, {largest['temp'][1]}",
                  f"     - {_drift(largest['vdd'][0])}, {largest['vdd'][1]}",
                  f"     - {highest - lowest:.1f} ps ({(highest - lowest) / PS_PER_CM:.2f} cm)"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m breadthband.ranging")
    parser.add_argument("--out", default="doc/ranging.rst")
    parser.add_argument("--table", default="doc/datasheet/ranging.rst")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--macro", default=DEFAULT, help=f"the macro whose delay is ranged (default {DEFAULT})")
    args = parser.parse_args(argv)
    root = Path.cwd()
    macro = macro_table(args.macro)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: run(macro, corner, root), CORNERS))

    text, failures = document(results, macro)
    Path(args.out).write_text(text)
    table = datasheet_table(results, macro)
    if table:
        Path(args.table).write_text(table)
    for failure in failures:
        print(failure)
    worst = worst_drift(results)
    if worst:
        print(f"ranging error {abs(worst[0]):.1f} ps ({abs(worst[0]) / PS_PER_CM:.2f} cm) "
              f"at {worst[1]}, channel {worst[2]}, {worst[3]}")
    print(f"{len(results)} corners, {len(failures)} failed; table in {args.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
