"""One bench at one corner through `signoff sim`, and the figures that it printed."""

import subprocess


def printed_figures(text, prefix):
    """The 'name=value' figures of the first line that starts with prefix, or None if none parses."""
    for line in text.splitlines():
        if line.startswith(prefix) and ": " in line:
            figures = {}
            for field in line.split(": ", 1)[1].split(","):
                name, _, value = field.strip().partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    return None
            return figures
    return None


def simulate(config, bench, corner, out, root, settings=()):
    """The bench's figures at the corner without mismatch samples, or None, and signoff's exit status."""
    line = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
    for setting in settings:
        line += ["--at", setting]
    result = subprocess.run(line, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    prefix = f"{bench} {corner}" + (" " if settings else ": ")
    return printed_figures(result.stdout, prefix), result.returncode
