import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A wrdata file that cannot give the requested waveforms."""


def read(path, names=None, until=None, scale="time"):
    """Return the columns of a wrdata file as a dict of float arrays by vector name.

    With ``names``, only those vectors and the scale (``time``, or ``frequency`` for an AC run) are
    returned, and each must be present. Names are matched exactly, or else case-insensitively, as ngspice does.
    With ``until``, the data must reach that time. ngspice writes the waveform of an
    aborted transient up to the abort, so a short file is a failed run.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    text = path.read_text(encoding="ascii", errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data rows")

    # DATA ROWS
    width = len(lines[1][1].split())
    rows = np.empty((len(lines) - 1, width))
    for row, (number, line) in enumerate(lines[1:]):
        tokens = line.split()
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} values where the first row has {width}")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {token!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: non-finite value {token!r}")
            rows[row, column] = value

    # HEADER
    header_line = lines[0][1]
    if header_line.split()[0] != scale:
        raise WaveformError(f"{path}: the header does not start with {scale} (set wr_singlescale and wr_vecnames)")
    header = _split_header(header_line, width, path, scale)
    if scale in header[1:]:
        raise WaveformError(f"{path}: {scale} appears beside a vector, so wr_singlescale was not set")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: a vector name appears twice in the header")

    steps = np.diff(rows[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise WaveformError(f"{path}:{number}: time does not increase")

    if until is not None and rows[-1, 0] < until * (1 - 1e-9):
        raise WaveformError(f"{path}: data end at {rows[-1, 0]:.6g} s, before {until:.6g} s, so the run stopped early")

    columns = {name: rows[:, index].copy() for index, name in enumerate(header)}
    if names is None:
        return columns
    return {scale: columns[scale], **{name: columns[find_name(columns, name, path)] for name in names}}


def find_name(columns, name, source="waveforms"):
    """Return the key of ``columns`` that matches ``name``, exactly or else ignoring case."""
    if name in columns:
        return name
    folded = [key for key in columns if key.lower() == name.lower()]
    if len(folded) == 1:
        return folded[0]
    available = ", ".join(repr(key) for key in columns)
    raise WaveformError(f"{source}: no vector {name!r} (has {available})")


def _split_header(line, count, path, scale="time"):
    # Plain form: each name is printed as " %-Ws", and a longer name overruns its field.
    if line.startswith(" "):
        tokens = line.split()
        if len(tokens) >= 2:
            width = line.index(tokens[1], len(" " + scale)) - 2
            splits = _fixed_splits(line.rstrip(), count, width)
            if len(splits) == 1:
                return splits[0]
            if len(splits) > 1:
                raise WaveformError(f"{path}: header names are ambiguous, use let to give vectors plain names")
        elif count == 1 and tokens:
            return tokens
        raise WaveformError(f"{path}: header does not give {count} names in ngspice's fixed-width layout")

    # wr_onespace form: names with spaces cannot be told apart
    tokens = line.split()
    if len(tokens) != count:
        raise WaveformError(f"{path}: header has {len(tokens)} words for {count} columns")
    return tokens


def _fixed_splits(line, count, width):
    """Every way to read ``line`` as ``count`` fields of ' name' padded to 1 + width."""
    results = []

    def walk(start, names):
        if len(names) == count:
            if start >= len(line):
                results.append(list(names))
            return
        if start >= len(line) or line[start] != " " or start + 1 >= len(line) or line[start + 1] == " ":
            return
        for end in range(start + 2, len(line) + 1):
            if end < len(line) and line[end] != " ":
                continue
            name = line[start + 1:end]
            if name.endswith(" "):
                continue
            field_end = start + 1 + width
            if end < field_end:
                if line[end:field_end].strip():
                    continue
                following = min(field_end, len(line))
            else:
                following = end
            walk(following, names + [name])
            if len(results) > 1:
                return

    walk(0, [])
    return results
