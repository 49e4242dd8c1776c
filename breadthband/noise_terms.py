"""The noise factor at the test tone split into the plan's terms, from the noise bench's records."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from breadthband import rf
from breadthband.macro import MacroError, macro_table
from breadthband.post import NOISE_VECTORS, PostError, _test_row
from breadthband.spice import SpiceOutputError, read_wrdata

SOURCE = "rsource"

# each term of the plan's noise budget and the devices that make it, by instance path
TERMS = {
    "sg13g2": [
        ("source", 1.0, r"^rsource$"),
        ("M1", 1.3, r"\.xinput\.xm1_"),
        ("drain pair and inductors", 0.35, r"\.(xld1|xlg|xls1)\.|\.x(rp1|rp2|cd1|cc)\."),
        ("output stage", 0.2, r"\.xoutput\.|\.xld2\."),
    ],
}
REST = "bias and the rest"


class TermsError(ValueError):
    """A record or its devices cannot be split into the terms."""


def device_terms(table, temp_c, test_hz, label="noise.txt"):
    """Each device's part of the noise factor at the test tone, against a 290 K source."""
    if not any(name.startswith(f"onoise_{SOURCE}_") for name in table):
        raise TermsError(f"{label} has no onoise_{SOURCE} with its parts")
    try:
        row = _test_row(table, label, test_hz)
        shares = dict(rf.noise_contributions(table, len(table), row))
    except (PostError, rf.MeasurementError) as error:
        raise TermsError(f"{label}: {error}") from None

    # each share of the output noise over the source's is the device's term with the source at the
    # circuit's temperature, and ngspice runs the source there while the definition takes 290 K
    scale = (temp_c + 273.15) / 290
    terms = {device: share / shares[SOURCE] * scale for device, share in shares.items()}
    terms[SOURCE] = 1.0
    return terms


def grouped(terms, groups):
    """The device terms summed into the plan's terms, each with its devices largest first."""
    sums = {name: [0.0, []] for name, _, _ in groups}
    sums[REST] = [0.0, []]
    parts = {}
    for device, value in terms.items():
        name = next((name for name, _, pattern in groups if re.search(pattern, device)), REST)
        sums[name][0] += value
        # the devices of one split transistor (xm1_1 to xm1_20) count as that transistor
        whole = (name, re.sub(r"_\d+(?=\.)", "", device))
        parts[whole] = parts.get(whole, 0.0) + value
    for (name, device), value in parts.items():
        sums[name][1].append((value, device))
    for entry in sums.values():
        entry[1].sort(reverse=True)
    return sums


def table_rst(runs, groups, run_label):
    """An RST list-table of the terms at each corner against the plan's."""
    corners = list(runs)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - term", "     - plan at tt"]
    lines += [f"     - {corner}" for corner in corners]
    budget = dict((name, value) for name, value, _ in groups)
    for name in [*budget, REST]:
        lines.append(f"   * - {name}")
        lines.append(f"     - {budget[name]:.2f}" if name in budget else "     - ")
        for corner in corners:
            value, devices = runs[corner][name]
            largest = ", ".join(f"{_short(device)} {part:.3f}" for part, device in devices[:2] if part >= 0.0005)
            lines.append(f"     - {value:.3f}" + (f" ({largest})" if name not in ("source",) and largest else ""))
    lines.append("   * - noise factor (noise figure)")
    lines.append(f"     - {sum(budget.values()):.2f} ({10 * np.log10(sum(budget.values())):.2f} dB)")
    for corner in corners:
        total = sum(value for value, _ in runs[corner].values())
        lines.append(f"     - {total:.3f} ({10 * np.log10(total):.2f} dB)")
    lines.append("")
    lines.append(f"Made by ``python3 -m breadthband.noise_terms`` from {run_label}; the largest devices of "
                 "each term are in parentheses.")
    return "\n".join(lines) + "\n"


def _short(device):
    return device.replace("n.xdut.xcore.", "").replace("r.xdut.", "").replace(".nsg13_lv_nmos", "") \
        .replace("n.xdut.", "").replace(".nr1", "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m breadthband.noise_terms", description=__doc__)
    parser.add_argument("--macro", default="sg13g2", choices=sorted(TERMS))
    parser.add_argument("--run", help="sign-off run folder (default build/signoff/ of the macro's configuration)")
    parser.add_argument("--corner", action="append", help="corner and its temperature as NAME=CELSIUS")
    parser.add_argument("--out", help="RST file to write (default: print)")
    args = parser.parse_args(argv)

    try:
        macro = macro_table(args.macro)
        run = Path(args.run or Path("build/signoff") / Path(macro.config).stem)
        corners = dict(item.split("=") for item in (args.corner or ["tt=27", "ss_hot=85"]))
        runs = {}
        for corner, temp in corners.items():
            record = run / "spec" / "noise" / corner / "noise.txt"
            table = read_wrdata(record, prefixes=NOISE_VECTORS)
            runs[corner] = grouped(device_terms(table, float(temp), macro.test_hz, str(record)),
                                   TERMS[args.macro])
    except (MacroError, SpiceOutputError, TermsError, ValueError) as error:
        print(f"noise terms: {error}", file=sys.stderr)
        return 1

    text = table_rst(runs, TERMS[args.macro], f"the noise bench's records in {run}")
    if args.out:
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
