#!/usr/bin/env python3
"""Writes doc/restrike_sweep.rst from the run folder of make restrike_sweep."""

import glob
import math
import os
import re
import sys
import textwrap

BENCH = "restrike_sweep"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LANDING_NAME = re.compile(r"^gap_(\d+)_(ns|peak_v)$")
CONDITION = re.compile(r"_(coin|temp|vdd)_(-?[0-9.]+)")
UNIT = re.compile(r"(\d) (kV|V|ns|us|C|Ohm|nH)\b")
LITERAL = re.compile(r"``[^`]*``")
SUMMARY_NAMES = ["first_peak_v", "release_ns", "guard_end_ns", "guard_ns",
                 "landings", "worst_peak_v", "worst_gap_ns"]
FEEDS = {0: "10 Ohm", 1: "coin cell, 20 Ohm and 5 nH"}


class SweepError(Exception):
    pass


def read_log(text, source="run.log"):
    """Summary figures and the landings, in order, from one run's log."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise SweepError(f"{source}:{number}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name not in SUMMARY_NAMES and not LANDING_NAME.match(name):
            continue
        try:
            value = float(field)
        except ValueError:
            raise SweepError(f"{source}:{number}: {name} is {field!r}")
        if not math.isfinite(value):
            raise SweepError(f"{source}:{number}: {name} is {field}")
        if name in figures:
            raise SweepError(f"{source}:{number}: {name} printed twice")
        figures[name] = value

    missing = [name for name in SUMMARY_NAMES if name not in figures]
    if missing:
        raise SweepError(f"{source}: not printed: {', '.join(missing)}")
    count = figures["landings"]
    if count < 1 or count != int(count):
        raise SweepError(f"{source}: landings is {count:g}")
    count = int(count)

    landings = []
    for index in range(1, count + 1):
        names = [f"gap_{index}_ns", f"gap_{index}_peak_v"]
        absent = [name for name in names if name not in figures]
        if absent:
            raise SweepError(f"{source}: not printed: {', '.join(absent)}")
        landings.append((figures[names[0]], figures[names[1]]))
    extra = [name for name in figures
             if LANDING_NAME.match(name) and int(LANDING_NAME.match(name).group(1)) > count]
    if extra:
        raise SweepError(f"{source}: {', '.join(sorted(extra))} past {count} landings")

    # the deck walks both grids in order of gap
    gaps = [gap for gap, _ in landings]
    if any(later <= earlier for earlier, later in zip(gaps, gaps[1:])):
        raise SweepError(f"{source}: gaps are not in rising order")
    worst_gap, worst_peak = max(landings, key=lambda landing: landing[1])
    if not math.isclose(worst_peak, figures["worst_peak_v"], rel_tol=1e-5) or \
            not math.isclose(worst_gap, figures["worst_gap_ns"], rel_tol=1e-5):
        printed = f"{figures['worst_peak_v']:g} V at {figures['worst_gap_ns']:g} ns"
        raise SweepError(f"{source}: worst {printed} is not the table's "
                         f"{worst_peak:g} V at {worst_gap:g} ns")

    summary = {name: figures[name] for name in SUMMARY_NAMES}
    return summary, landings


def read_conditions(folder_name):
    """Corner and swept values from a run folder's name (tt_coin_0.0_temp_-20.0_vdd_3.6)."""
    matches = list(CONDITION.finditer(folder_name))
    conditions = {key: float(value) for key, value in (match.groups() for match in matches)}
    missing = [key for key in ("coin", "temp", "vdd") if key not in conditions]
    if missing:
        raise SweepError(f"run folder {folder_name!r}: no {', '.join(missing)}")
    if matches[0].start() == 0:
        raise SweepError(f"run folder {folder_name!r}: no corner")
    conditions["corner"] = folder_name[:matches[0].start()]
    return conditions


def read_netlists(folder):
    """Blocks simulated from their extracted layout, and those run as schematics."""
    paths = glob.glob(os.path.join(folder, "netlists", "*.spice"))
    if not paths:
        raise SweepError(f"{folder}: no netlists")
    extracted, schematic = [], []
    for path in sorted(paths):
        name = os.path.basename(path)[:-len(".spice")]
        if name.endswith(".schematic"):
            schematic.append(name[:-len(".schematic")])
        else:
            extracted.append(name)
    return extracted, schematic


def read_run(folder):
    runs = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", BENCH, "*", "run.log"))):
        conditions = read_conditions(os.path.basename(os.path.dirname(log)))
        if conditions["coin"] not in FEEDS:
            raise SweepError(f"{log}: coin = {conditions['coin']:g} is neither feed")
        coin = int(conditions["coin"])
        if coin in runs:
            raise SweepError(f"{log}: a second run with coin = {coin}")
        with open(log) as handle:
            runs[coin] = (conditions, *read_log(handle.read(), log))
    absent = [coin for coin in FEEDS if coin not in runs]
    if absent:
        coins = ", ".join(str(coin) for coin in absent)
        raise SweepError(f"{folder}: no run log for coin = {coins}")
    shared = {(conditions["corner"], conditions["temp"], conditions["vdd"])
              for conditions, _, _ in runs.values()}
    if len(shared) != 1:
        raise SweepError(f"{folder}: the feeds ran at different corners, rails or temperatures")
    return runs, read_netlists(folder)


def gap_text(value):
    return f"{value:.0f}" if value == round(value) else f"{value:.1f}"


def listing(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def wrap(paragraph):
    """Lines of at most 92 characters that split neither a value from its unit nor a literal."""
    kept = UNIT.sub("\\1\u00a0\\2", paragraph)
    kept = LITERAL.sub(lambda match: match.group(0).replace(" ", "\u00a0"), kept)
    return [line.replace("\u00a0", " ") for line in textwrap.wrap(kept, 92)]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines


def render(runs, netlists):
    extracted, schematic = netlists
    conditions = runs[0][0]
    if extracted:
        blocks = (f"Of the leaves, {listing(extracted)} ran extracted from "
                  f"{'its layout' if len(extracted) == 1 else 'their layouts'}")
        if schematic:
            blocks += f", and {listing(schematic)} ran as schematics"
    else:
        blocks = f"Every leaf ({listing(schematic)}) ran as its schematic"
    paragraphs = [
        f"A second 2 kV HBM strike was landed on a live rail at many gaps after a first one, by "
        f"``make {BENCH}`` (``benches/{BENCH}.sp``, outside CI). The run was made at the "
        f"{conditions['corner']} corner on a {conditions['vdd']:g} V rail "
        f"at {conditions['temp']:g} C, "
        f"once through each feed (the 10 Ohm line, and the coin cell's 20 Ohm and 5 nH), "
        f"with no mismatch. {blocks}.",
        "Each feed's first run carries the first strike alone and measures its release (the gate "
        "share falling through 0.45) and the end of the re-fire guard (``clear`` falling through "
        "0.6 V). The second strike then lands every 100 ns from 100 ns after the first strike's "
        "start to 1 us past the guard's end, and every 25 ns from the release to the guard's end. "
        "Gaps are counted from the first strike's start, and each peak is the highest rail from "
        "the second strike's landing to the end of its run, 0.5 us later.",
    ]

    lines = [
        f".. Generated by benches/{BENCH}_table.py from the run folder of make {BENCH}.",
        f".. Edit the deck or the script and run make {BENCH} again, not this file.",
        "",
        "Second strike, dense sweep of gaps",
        "==================================",
        "",
    ]
    for paragraph in paragraphs:
        lines += wrap(paragraph) + [""]

    header = ["Feed", "First peak (V)", "Release (ns)", "Guard end (ns)", "Guard (ns)",
              "Landings", "Worst second peak (V)", "At gap (ns)"]
    rows = []
    for coin in sorted(FEEDS):
        _, summary, _ = runs[coin]
        rows.append([FEEDS[coin], f"{summary['first_peak_v']:.3f}", f"{summary['release_ns']:.1f}",
                     f"{summary['guard_end_ns']:.1f}", f"{summary['guard_ns']:.1f}",
                     str(int(summary["landings"])), f"{summary['worst_peak_v']:.3f}",
                     gap_text(summary["worst_gap_ns"])])
    lines += list_table("Release, guard and worst landing", header, rows)

    lines += [""] + wrap("The 25 ns landings follow each feed's own release, so such a row holds "
                         "a peak for one feed only.") + [""]
    peaks = {}
    for coin in sorted(FEEDS):
        for gap, peak in runs[coin][2]:
            peaks.setdefault(round(gap, 1), {})[coin] = peak
    rows = []
    for gap in sorted(peaks):
        rows.append([gap_text(gap)] + [f"{peaks[gap][coin]:.3f}" if coin in peaks[gap] else ""
                                       for coin in sorted(FEEDS)])
    header = ["Gap (ns)"] + [f"Peak, {FEEDS[coin].split(',')[0]} feed (V)"
                             for coin in sorted(FEEDS)]
    lines += list_table("Peak rail of the second strike against its gap", header, rows)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SweepError(f"usage: {BENCH}_table.py RUN_FOLDER OUTPUT")
    runs, netlists = read_run(argv[1])
    text = render(runs, netlists)
    with open(argv[2], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SweepError, OSError) as error:
        print(f"{BENCH}_table.py: {error}", file=sys.stderr)
        sys.exit(1)
