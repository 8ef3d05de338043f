#!/usr/bin/env python3
"""Electrical table and plots of the datasheet, from the run folders of one sign-off."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ("tt", "ss_cold", "ff_hot")
# benches with no transistor netlist to swap for the schematic columns
LOGIC_BENCHES = ("seqbench", "seqflow")
# the drawn leaves, each signed off alone in build/signoff/LEAF
LEAVES = (("shunt_core", "stack, ladder, guard ring"), ("driver", "three stages"),
          ("rc_detect", "detector, hold and re-fire guard"), ("bias_caps", "MIM hold pair"),
          ("level_shift", "test injection and pull-downs"), ("status_sense", "replica and Schmitt trigger"))
# the configuration files whose rows the datasheet shows, the locked limits among them
ROW_FILES = tuple(os.path.join(ROOT, "signoff", name) for name in
                  ("esd_clamp.limits.toml", "esd_clamp.toml", "shunt_core.limits.toml"))


class DatasheetError(Exception):
    pass


# rows and their limits

def read_rows(paths):
    """Rows of the configuration files, in their order, by name."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
    if not rows:
        raise DatasheetError(f"no rows in {', '.join(paths)}")
    return rows


def read_values(path):
    """values.csv of a run: a list of (row, where, value, unit) for each row."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing; run the sign-off first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: unreadable value {record['value']!r}")
            if math.isnan(value):
                raise DatasheetError(f"{path}:{number}: value is not a number")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def parse_where(where):
    """Corner and settings of a values entry: 'tt temp=85 vdd=3.6, 3sigma of 30 samples'."""
    text, _, statistic = where.partition(",")
    fields = text.split()
    if not fields:
        raise DatasheetError(f"empty place {where!r}")
    settings = {}
    statistic = statistic.strip()
    rest = fields[1:]
    # one mismatch sample of a row that every sample must hold
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        if statistic:
            raise DatasheetError(f"a sample with a statistic in {where!r}")
        statistic = f"sample {rest[-1]}"
        rest = rest[:-2]
    for field in rest:
        name, equals, value = field.partition("=")
        if not equals:
            raise DatasheetError(f"unreadable setting {field!r} in {where!r}")
        settings[name] = float(value)
    return fields[0], settings, statistic


def typical(entries, row):
    """The entry at tt, 27 C and the typical 3.3 V rail where the row has one."""
    candidates = []
    for where, value in entries:
        corner, settings, statistic = parse_where(where)
        if corner != "tt" or statistic:
            continue
        if settings.get("temp", 27) != 27:
            continue
        candidates.append((abs(settings.get("vdd", 3.3) - 3.3), value))
    if not candidates:
        return None
    candidates.sort()
    if len(candidates) > 1 and candidates[0][0] == candidates[1][0]:
        raise DatasheetError(f"{row}: two typical entries")
    return candidates[0][1]


def summarise(row, entries, spec):
    """Least, typical and greatest value, and the worst against the row's limit."""
    if not entries:
        raise DatasheetError(f"{row}: no values")
    numbers = [value for _, value in entries]
    least = min(numbers)
    greatest = max(numbers)
    if "max" in spec and "min" not in spec:
        worst = greatest
    elif "min" in spec and "max" not in spec:
        worst = least
    else:
        # a window: the value nearest either edge
        low, high = spec["min"], spec["max"]
        worst = min(numbers, key=lambda value: min(value - low, high - value))
    where = [where for where, value in entries if value == worst][0]
    met = (("min" not in spec or worst >= spec["min"]) and ("max" not in spec or worst <= spec["max"]))
    statistics = {parse_where(where)[2].split()[0] for where, _ in entries if parse_where(where)[2]}
    if len(statistics) > 1:
        raise DatasheetError(f"{row}: both samples and statistics")
    sampled = statistics.pop() if statistics else None
    return {
        "least": least,
        "typical": typical(entries, row),
        "greatest": greatest,
        "worst": worst,
        "where": where,
        "met": met,
        "sampled": sampled,
    }


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.3g}" if magnitude < 1 else f"{value:.2f}"
    return f"{value:.2g}"


def span(summary):
    if summary is None:
        return "not measured", "", ""
    if summary["sampled"] == "sample":
        return f"{number(summary['least'])} to {number(summary['greatest'])} (30 samples)", "", ""
    if summary["sampled"]:
        return f"{number(summary['least'])} to {number(summary['greatest'])} (3 sigma)", "", ""
    return number(summary["least"]), number(summary["typical"]), number(summary["greatest"])


# run folders

def run_figures(path):
    """Figures that a bench printed as 'name = number' in its run log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_columns(path):
    """A wrdata file with vector names and one time scale."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise DatasheetError(f"{path}: no vector names")
        columns = {name: [] for name in header}
        for number_, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{number_}: {len(fields)} fields for {len(header)} names")
            for name, field in zip(header, fields):
                columns[name].append(float(field))
    if not columns["time"]:
        raise DatasheetError(f"{path}: no samples")
    return columns


def folder_of(where):
    """Run folder of a values entry: 'ss_cold temp=85' is ss_cold_temp_85."""
    corner, settings, statistic = parse_where(where)
    if statistic and not statistic.startswith("sample"):
        raise DatasheetError(f"{where!r} is a statistic, not one run")
    text = where.split(",")[0].split()
    parts = [corner]
    for field in text[1:]:
        name, _, value = field.partition("=")
        parts += [name, value] if value else [name]
    return "_".join(parts)


# plots

def pyplot():
    """matplotlib without a display, imported only when a plot is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def place_label(where):
    """A run's place as a reader says it: 'ss_cold temp=85' is 'ss_cold, 85 C'."""
    corner, settings, _ = parse_where(where)
    parts = [corner]
    if "temp" in settings:
        parts.append(f"{settings['temp']:g} C")
    if "vdd" in settings:
        parts.append(f"{settings['vdd']:g} V")
    return ", ".join(parts)


def highest(wave, name):
    """Time and value of a waveform's highest sample."""
    if name not in wave:
        raise DatasheetError(f"no {name} in the waveform")
    values = wave[name]
    index = max(range(len(values)), key=values.__getitem__)
    return wave["time"][index], values[index]


def plot_strike(run, values, limit_v, output):
    plt = pyplot()
    worst_where, worst_v = max(values["strike_peak"], key=lambda entry: entry[1])
    cases = [("tt", "tt, 27 C"), (folder_of(worst_where), place_label(worst_where))]
    figure, (early, late) = plt.subplots(1, 2, figsize=(8, 3.2))
    drawn = []
    for folder, label in cases:
        wave = read_columns(os.path.join(run, "spec", "strike", folder, "strike_wave.txt"))
        time_ns = [t * 1e9 for t in wave["time"]]
        early_line, = early.plot(time_ns, wave["v(vdd)"], label=label)
        drawn.append((wave, early_line))
        line, = late.plot([t / 1000 for t in time_ns], wave["v(vdd)"], label=f"rail, {label}")
        late.plot([t / 1000 for t in time_ns], wave["v(xdut.gate)"], linestyle=":",
                  color=line.get_color(), label=f"gate, {label}")

    # worst peak of the row, placed on its own waveform
    wave, early_line = drawn[-1]
    peak_s, peak_v = highest(wave, "v(vdd)")
    if abs(peak_v - worst_v) > 0.01:
        raise DatasheetError(f"strike at {worst_where}: the waveform peaks at {peak_v:.3f} V, "
                             f"the strike_peak row at {worst_v:.3f} V")
    early.plot([peak_s * 1e9], [peak_v], marker="v", color=early_line.get_color(), markersize=6)
    early.annotate(f"peak {worst_v:.2f} V ({place_label(worst_where)})", (peak_s * 1e9, peak_v),
                   xytext=(8, 2), textcoords="offset points", fontsize=8)

    early.set_xlim(0, 60)
    early.set_xlabel("time (ns)")
    early.set_ylabel("rail (V)")
    early.axhline(limit_v, color="grey", linestyle="--", linewidth=0.8)
    early.legend(fontsize=8, loc="lower right")
    late.set_xlabel("time (us)")
    late.set_ylabel("rail and bottom gate (V)")
    late.legend(fontsize=7)
    late.set_xlim(0, 5)
    for axis in (early, late):
        axis.grid(alpha=0.3)
    figure.suptitle("2 kV HBM strike on the unpowered rail", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def corner_points(row, entries, corner):
    """(temperature, value) of a row's entries at one corner, coolest first."""
    points = []
    for where, value in entries:
        name, settings, _ = parse_where(where)
        if name == corner:
            points.append((settings["temp"], value))
    if not points:
        raise DatasheetError(f"{row} has no entry at {corner}")
    return sorted(points)


def kit_points(run, entries, corner):
    """(temperature, kit_na) of the kit_idle runs of idle_vs_kit_range at one corner, coolest first."""
    points = []
    for where, _ in entries:
        name, settings, _ = parse_where(where)
        if name != corner:
            continue
        log = os.path.join(run, "spec", "kit_idle", folder_of(where), "post.log")
        figures = run_figures(log)
        if "kit_na" not in figures:
            raise DatasheetError(f"{log}: no kit_na")
        points.append((settings["temp"], figures["kit_na"]))
    if not points:
        raise DatasheetError(f"idle_vs_kit_range has no entry at {corner}")
    return sorted(points)


def plot_leakage(run, values, output):
    plt = pyplot()
    for row in ("leak_range", "idle_vs_kit_range"):
        if row not in values:
            raise DatasheetError(f"no {row} in the sign-off run")
    figure, axis = plt.subplots(figsize=(5, 3.8))
    for corner in CORNERS:
        ours = corner_points("leak_range", values["leak_range"], corner)
        kit = kit_points(run, values["idle_vs_kit_range"], corner)
        if [temp for temp, _ in kit] != [temp for temp, _ in ours]:
            raise DatasheetError(f"{corner}: kit_idle ran at {[temp for temp, _ in kit]} C, "
                                 f"leak_range at {[temp for temp, _ in ours]} C")

        # a log axis drops a current of zero or below without a word
        for label, points in (("leak_range", ours), ("kit_idle", kit)):
            for temp, current in points:
                if current <= 0:
                    raise DatasheetError(f"{label} at {corner}, {temp:g} C: {current:g} nA "
                                         f"cannot be drawn on a log axis")

        line, = axis.semilogy([p[0] for p in ours], [p[1] for p in ours], marker="o",
                              label=f"{corner}, this clamp")
        axis.semilogy([p[0] for p in kit], [p[1] for p in kit], marker="s", linestyle="--",
                      markerfacecolor="none", color=line.get_color(), label=f"{corner}, kit RC clamp")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("rail current at 3.6 V (nA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_bias(values, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        for temperature, style in ((-20, "o-"), (85, "s--")):
            points = []
            for where, value in values["bias_rail"]:
                name, settings, _ = parse_where(where)
                if name == corner and settings["temp"] == temperature:
                    points.append((settings["vdd"], value))
            if not points:
                raise DatasheetError(f"bias_rail has no entry at {corner}, {temperature} C")
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points], style,
                      label=f"{corner}, {temperature} C", markersize=4)
    axis.set_ylim(40, 60)
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("bias (% of rail)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_selftest(run, output):
    plt = pyplot()
    wave = read_columns(os.path.join(run, "spec", "selftest", "ss_cold_vdd_3.3", "selftest_wave.txt"))
    time_us = [t * 1e6 for t in wave["time"]]
    figure, (current, logic) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    current.plot(time_us, wave["rail_ma"])
    current.set_ylabel("rail current (mA)")
    for name in ("v(test)", "v(status)", "v(done)", "v(pass)"):
        logic.plot(time_us, wave[name], label=name[2:-1])
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time (us)")
    logic.legend(fontsize=7, ncol=4)
    for axis in (current, logic):
        axis.grid(alpha=0.3)
    figure.suptitle("Test mode, ss, -20 C, 3.3 V rail", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# table

def mim_area(path):
    """Area of every cap_mim_m3_1 in a cell, in um2."""
    total = 0.0
    with open(path) as handle:
        for line in handle:
            if "cap_mim_m3_1" in line and not line.lstrip().startswith("*"):
                sizes = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
                if set(sizes) != {"w", "l"}:
                    raise DatasheetError(f"{path}: a MIM capacitor without w and l: {line.strip()}")
                total += float(sizes["w"]) * float(sizes["l"])
    return total


def run_name(folder):
    """A run folder as its project sees it, wherever the checkout lies."""
    folder = os.path.abspath(folder)
    marker = os.sep + os.path.join("build", "signoff") + os.sep
    return folder[folder.index(marker) + 1:] if marker in folder else os.path.relpath(folder, ROOT)


def write_table(args, output):
    rows = read_rows(ROW_FILES)
    extracted = read_values(os.path.join(args.extracted, "spec", "values.csv"))
    extracted.update(read_values(os.path.join(args.core, "spec", "values.csv")))
    # a later schematic run replaces the rows that it holds
    schematic = {}
    for folder in args.schematic:
        schematic.update(read_values(os.path.join(folder, "spec", "values.csv")))
    schematic.update(read_values(os.path.join(args.core_schematic, "spec", "values.csv")))

    lines = []
    lines.append(".. Generated by doc/datasheet.py; edit the generator, not this file.")
    lines.append("")
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    header = ["Row", "Limit", "Unit", "Schematic min", "typ", "max",
              "Extracted min", "typ", "max", "Worst (extracted)", "Status"]
    lines.append("   * - " + "\n     - ".join(header))
    for name, spec in rows.items():
        if name not in extracted:
            raise DatasheetError(f"{name}: no value in the sign-off run")
        done = summarise(name, extracted[name], spec)
        plain = summarise(name, schematic[name], spec) if name in schematic else None
        logic_only = spec["figure"].split(".")[0] in LOGIC_BENCHES
        status = "met" if done["met"] else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        cells = [spec.get("about", name), limit_text(spec), spec.get("unit", ""),
                 *(("logic only", "", "") if logic_only else span(plain)), *span(done), f"{number(done['worst'])} at {done['where']}", status]
        lines.append("   * - " + "\n     - ".join(cell if cell else " " for cell in cells))
    lines.append("")

    baseline = {}
    for corner in ("tt", "ff_hot"):
        baseline[corner] = run_figures(os.path.join(args.extracted, "spec", "baseline", corner, "run.log"))
        for key in ("clamp_na", "baseline_na"):
            if key not in baseline[corner]:
                raise DatasheetError(f"baseline at {corner}: no {key}")
    lines.append("Idle current against a plain one-device RC clamp sized for the same worst strike peak "
                 "(baseline bench, same run):")
    lines.append("")
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    lines.append("   * - Idle current (nA)\n     - this clamp\n     - plain one-device clamp\n     - ratio")
    for corner, label in (("tt", "tt, 3.3 V, 27 C"), ("ff_hot", "ff, 3.6 V, 85 C")):
        figures = baseline[corner]
        lines.append(f"   * - {label}\n     - {number(figures['clamp_na'])}\n"
                     f"     - {number(figures['baseline_na'])}\n"
                     f"     - {figures['baseline_na'] / figures['clamp_na']:.2f}")
    lines.append("")

    # each drawn leaf signs off alone beside the whole clamp, in a folder of its name;
    # the core's folder is the one that --core names
    runs = os.path.dirname(os.path.abspath(args.extracted))
    areas = []
    for leaf, what in LEAVES:
        folder = args.core if leaf == "shunt_core" else os.path.join(runs, leaf)
        report = os.path.join(folder, "report.json")
        if not os.path.isfile(report):
            raise DatasheetError(f"{report}: missing; run the sign-off first")
        with open(report) as handle:
            figures = json.load(handle).get("figures", {})
        if f"{leaf}.area_um2" not in figures:
            raise DatasheetError(f"{report}: no area")
        areas.append((leaf, what, figures[f"{leaf}.area_um2"]))
    caps = mim_area(os.path.join(ROOT, "cells", "bias_caps.spice"))
    detector = mim_area(os.path.join(ROOT, "cells", "rc_detect.spice"))
    lines.append("Area of each drawn leaf, from its own sign-off in the same run, and the MIM area within two of them:")
    lines.append("")
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    lines.append("   * - Leaf\n     - um2\n     - from")
    for leaf, what, area in areas:
        lines.append(f"   * - {leaf} ({what})\n     - {area:,.0f}\n     - drawn, {leaf} sign-off")
    lines.append(f"   * - of which the hold pair's MIM\n     - {caps:,.0f}\n     - bias_caps schematic")
    lines.append(f"   * - of which the detector's and hold's MIM\n     - {detector:,.0f}\n"
                 f"     - rc_detect schematic")
    lines.append("")

    # the commit of the checkout that made the sign-off run
    commit = subprocess.run(["git", "-C", args.extracted, "describe", "--always", "--dirty"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines.append(f"Made from the run folders {run_name(args.extracted)} and "
                 f"{run_name(args.core)} (signoff run, every drawn leaf extracted, the ladder's "
                 f"well diodes a schematic and the wiring between leaves estimated) and "
                 f"{', '.join(run_name(folder) for folder in args.schematic)} and "
                 f"{run_name(args.core_schematic)} (signoff sim --schematic), "
                 f"at commit {commit}.")
    lines.append("")
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build/signoff/esd_clamp"))
    parser.add_argument("--core", default=os.path.join(ROOT, "build/signoff/shunt_core"))
    parser.add_argument("--schematic", action="append",
                        help="a run with --schematic; may be given again for a later run of some rows "
                             "(default build/signoff/esd_clamp_schematic)")
    parser.add_argument("--core-schematic", default=os.path.join(ROOT, "build/signoff/shunt_core_schematic"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    if not args.schematic:
        args.schematic = [os.path.join(ROOT, "build/signoff/esd_clamp_schematic")]

    plots = os.path.join(args.out, "plots")
    os.makedirs(plots, exist_ok=True)
    try:
        values = read_values(os.path.join(args.extracted, "spec", "values.csv"))
        write_table(args, os.path.join(args.out, "datasheet_table.rst"))
        plot_strike(args.extracted, values, read_rows(ROW_FILES)["strike_peak"]["max"],
                    os.path.join(plots, "strike.png"))
        plot_leakage(args.extracted, values, os.path.join(plots, "idle_current.png"))
        plot_bias(values, os.path.join(plots, "bias.png"))
        plot_selftest(args.extracted, os.path.join(plots, "selftest.png"))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
