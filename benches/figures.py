#!/usr/bin/env python3
"""Figures that plain .meas cannot give, read from a bench's run folder."""

import os
import re
import sys

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_samples(path):
    """Values of a one-vector wrdata file: each line holds time and value."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise FigureError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise FigureError(f"{path}:{number}: unreadable value {fields[1]!r}")
    if not values:
        raise FigureError(f"{path}: no samples")
    return values


def count_edges(values, low, high):
    """Edges of a signal with a hysteresis band, so that noise at one level is not counted."""
    if not low < high:
        raise FigureError(f"band {low} to {high} is empty")
    edges = 0
    state = None
    for value in values:
        if value >= high:
            level = 1
        elif value <= low:
            level = 0
        else:
            continue
        if state is not None and level != state:
            edges += 1
        state = level
    if state is None:
        raise FigureError("the signal never left the band")
    return edges


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def largest(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError("not printed: " + ", ".join(missing))
    return max(figures[name] for name in names)


def quotient(figures, top, bottom):
    missing = [name for name in (top, bottom) if name not in figures]
    if missing:
        raise FigureError("not printed: " + ", ".join(missing))
    if figures[bottom] == 0:
        raise FigureError(f"{bottom} is zero")
    return figures[top] / figures[bottom]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) == 6 and argv[1] == "edges":
        _, _, data, name, low, high = argv
        values = read_samples(os.path.join(folder, data))
        print(f"{name} = {count_edges(values, float(low), float(high))}")
    elif len(argv) >= 3 and argv[1] == "largest":
        groups = [group.partition("=") for group in argv[2:]]
        if any(not name or not sources for name, _, sources in groups):
            raise FigureError("largest takes NAME=FIGURE,FIGURE,... or NAME=TOP/BOTTOM")
        figures = read_figures(os.path.join(folder, "run.log"))

        # a quotient may use the figures picked before it
        results = {}
        for name, _, sources in groups:
            known = {**figures, **results}
            if "/" in sources:
                top, _, bottom = sources.partition("/")
                results[name] = quotient(known, top, bottom)
            else:
                results[name] = largest(known, sources.split(","))
        for name, value in results.items():
            print(f"{name} = {value:.6g}")
    else:
        raise FigureError("usage: figures.py edges FILE NAME LOW HIGH | largest NAME=FIGURE,... NAME=TOP/BOTTOM ...")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FigureError, OSError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
