"""Readers for the tables and Touchstone files that ngspice writes."""

import math
from pathlib import Path

import numpy as np
import skrf


class SpiceOutputError(ValueError):
    """An ngspice output file is missing, truncated or garbled."""


def _read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceOutputError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceOutputError(f"{path}: cannot read ({error})") from None

    if not text.strip():
        raise SpiceOutputError(f"{path}: file is empty")

    # ngspice ends every row with a line end, so a file without one was cut
    # off while it was written, even when its last number still parses
    if not text.endswith("\n"):
        raise SpiceOutputError(f"{path}: last line has no line end, the file looks truncated")
    return text.splitlines()


def _parse_number(path, line_number, field):
    try:
        value = float(field)
    except ValueError:
        raise SpiceOutputError(f"{path}:{line_number}: cannot parse number {field!r}") from None
    if not math.isfinite(value):
        raise SpiceOutputError(f"{path}:{line_number}: non-finite value {field!r}")
    return value


def read_wrdata(path, prefixes=None):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns a dict of vector name to numpy array.  The first column is the
    scale.  ngspice writes a complex vector as two columns under the same
    name (real, imaginary), which come back as one complex array.  The
    scale's own vector, which `wrdata all` repeats, is kept once.

    Some OSDI models name their noise sources with spaces ("nr1_body 1/f noise"),
    which the header cannot tell from the gaps between names. Given prefixes,
    every vector but the scale starts with one of them, and a word that starts
    with none is joined to the name before it.
    """
    lines = [line for line in _read_lines(path) if line.strip()]
    names = lines[0].split()
    if not names:
        raise SpiceOutputError(f"{path}: no header line")
    if prefixes:
        joined = names[:1]
        for word in names[1:]:
            if word.startswith(tuple(prefixes)) or len(joined) == 1 and word == names[0]:
                joined.append(word)
            else:
                joined[-1] += " " + word
        names = joined
    if all(_is_number(name) for name in names):
        raise SpiceOutputError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise SpiceOutputError(f"{path}: header but no data rows")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceOutputError(
                f"{path}:{line_number}: {len(fields)} fields where the header names "
                f"{len(names)}, the row is truncated or garbled")
        rows.append([_parse_number(path, line_number, field) for field in fields])
    data = np.array(rows, dtype=float)

    # group columns into vectors
    scale = names[0]
    table = {scale: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        run = 1
        while column + run < len(names) and names[column + run] == name:
            run += 1
        if run > 2:
            raise SpiceOutputError(f"{path}: vector {name!r} spans {run} columns")
        if name in table and (name != scale or column != 1):
            raise SpiceOutputError(
                f"{path}: vector {name!r} appears twice apart, "
                "the table was likely written without wr_singlescale")
        if name != scale:
            if run == 2:
                table[name] = data[:, column] + 1j * data[:, column + 1]
            else:
                table[name] = data[:, column]
        column += run
    return table


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


_OPTION_WORDS = {"hz", "khz", "mhz", "ghz", "s", "ri", "ma", "db", "r"}


def read_touchstone(path, min_points=2):
    """Read a two-port .s2p file as written by ngspice's wrs2p.

    The file is checked here before scikit-rf sees it, because scikit-rf
    regroups a short last row into the rows before it without complaint.
    """
    lines = _read_lines(path)

    option = None
    rows = []
    for line_number, line in enumerate(lines, start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if option is not None:
                raise SpiceOutputError(f"{path}:{line_number}: second option line")
            option = content[1:].lower().split()
            continue
        if option is None:
            raise SpiceOutputError(f"{path}:{line_number}: data before the option line")
        fields = content.split()
        if len(fields) != 9:
            raise SpiceOutputError(
                f"{path}:{line_number}: {len(fields)} fields where a two-port row has 9, "
                "the row is truncated or garbled")
        rows.append([_parse_number(path, line_number, field) for field in fields])

    if option is None:
        raise SpiceOutputError(f"{path}: no option line (# Hz S RI R 50)")
    _check_option(path, option)
    if len(rows) < min_points:
        raise SpiceOutputError(f"{path}: {len(rows)} frequency rows, at least {min_points} expected")

    frequency = np.array(rows)[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SpiceOutputError(f"{path}: frequencies do not rise from row to row")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SpiceOutputError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.s.shape != (len(rows), 2, 2):
        raise SpiceOutputError(
            f"{path}: scikit-rf read {network.s.shape[0]} points where the file has {len(rows)}")
    if not np.all(np.isfinite(network.s)):
        raise SpiceOutputError(f"{path}: non-finite S-parameters")
    return network


def _check_option(path, option):
    for word in option:
        if word in ("y", "z", "g", "h"):
            raise SpiceOutputError(f"{path}: holds {word.upper()}-parameters, not S-parameters")
        if word not in _OPTION_WORDS and not _is_number(word):
            raise SpiceOutputError(f"{path}: unreadable option line {' '.join(option)!r}")
