#!/usr/bin/env python3
"""Sweep of the stack's bottom device over width and length on the whole clamp's schematic (make bottom_sweep).

Each point runs in its own copy of the project under build/bottom_sweep/, with the sizes file and the
driver rewritten there, so that the committed cells stay as they are.
"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "cells"))
import stack  # noqa: E402

OUT = os.path.join(ROOT, "build", "bottom_sweep")

# (bottom fingers, bottom length, top fingers); 25 um fingers
# The top device's width costs no idle current and lowers the strike peak (on the schematic at
# ss_cold, 85 C: 5.94 V with 360 top fingers over the built bottom device, 5.57 V with 540), so
# the sweep widens it too.
POINTS = [
    (240, 0.8, 360),
    (360, 2.0, 720),
    (400, 2.0, 720),
    (400, 2.25, 720),
    (360, 2.5, 720),
    (400, 2.5, 720),
    (440, 2.5, 720),
    (400, 3.0, 720),
]

# driver
# The driver's lengths stay as built (stage-2 NMOS at 1 um, stage-3 PMOS at 0.5 um): drawn at 1.5 to 2 um
# and 0.6 to 0.8 um for idle current, it missed the lag on these loads (design notes, "Driver lengths
# for idle current"). The three devices on the turn-on path grow with the scale from a stage-1 PMOS of
# 300 um, a stage-2 NMOS of 262.5 um and a stage-3 PMOS of 3,000 um, which puts more of the gain in the
# first stage than the built driver does: its leakage is PMOS leakage, a hundred times below the
# stage-2 NMOS's at tt. The stage-3 NMOS, weak on purpose, grows with the bottom gate's area so that
# gate falls over the same time at release. The built point keeps the built driver.
TURN_ON = {"xmp1": 300.0, "xmn2": 262.5, "xmp3": 3000.0}
WEAK = "xmn3"
FINGER_DRIVER = 20.0
SD = 0.29
LAG_TARGET_NS = 2.55       # schematic; extraction adds 0.3 to 0.5 ns to the built and a large test driver
LAG_LIMIT_NS = 3.0

# area estimate
# From the drawn core of 240 fingers of 25 / 0.8 um: 30,137 um2, of which the bottom row is
# about its fingers' pitch times 35 um of row height (diffusion, rails and taps); the driver's
# 8,909 um2 scaled by the sum over its devices of w (l + 0.29).
CORE_DRAWN, BOTTOM_DRAWN_FINGERS, BOTTOM_DRAWN_L = 30137.0, 240, 0.8
TOP_DRAWN_FINGERS, TOP_L = 360, 0.5
ROW_HEIGHT = 35.0
DRIVER_DRAWN = 8909.0
PAIR = 45452.0


def run(command, cwd, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        return result.returncode, handle.read()


def figures(text, bench):
    """Every name=value that signoff printed for the bench's runs, by run."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} (\S+)([^:]*): (.*)$", line)
        if not match:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
        runs[(match.group(1) + match.group(2)).strip()] = values
    return runs


def driver_lines(path):
    with open(path) as handle:
        return handle.read()


def rewrite_driver(text, scale, gate_ratio=1.0):
    """Driver with its turn-on devices scaled and its weak pull-down following the bottom gate's area."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^(x\w+)( .*? sky130_fd_pr__[np]fet_g5v0d10v5) w=([\d.]+) l=([\d.]+) nf=(\d+) .*$", line)
        if match and (match.group(1) in TURN_ON or match.group(1) == WEAK):
            name, width, length = match.group(1), float(match.group(3)), float(match.group(4))
            target = TURN_ON[name] * scale if name in TURN_ON else width * gate_ratio
            fingers = max(1, round(target / FINGER_DRIVER))
            drains = (fingers + 1) // 2
            sources = fingers + 1 - drains
            stripe_a, stripe_p = FINGER_DRIVER * SD, 2 * FINGER_DRIVER + 2 * SD
            line = (f"{name}{match.group(2)} w={FINGER_DRIVER * fingers:g} l={length:g} nf={fingers} "
                    f"ad={drains * stripe_a:.6g} as={sources * stripe_a:.6g} "
                    f"pd={drains * stripe_p:.6g} ps={sources * stripe_p:.6g}")
        out.append(line)
    return "\n".join(out) + "\n"


def driver_area(text):
    total = 0.0
    for match in re.finditer(r"w=([\d.]+) l=([\d.]+)", text):
        total += float(match.group(1)) * (float(match.group(2)) + SD)
    return total


def top_rows(top_fingers):
    """Rows of at most the built 360 fingers, each a whole number of pairs."""
    rows = math.ceil(top_fingers / TOP_DRAWN_FINGERS)
    while top_fingers % (2 * rows):
        rows += 1
    return rows


def bottom_rows(fingers, length, top_fingers):
    top_length = top_fingers / top_rows(top_fingers) * (TOP_L + SD)
    best = 1
    for rows in range(1, fingers // 2 + 1):
        if fingers % (2 * rows):
            continue
        if abs(fingers / rows * (length + SD) - top_length) < abs(fingers / best * (length + SD) - top_length):
            best = rows
    return best


def prepare(point):
    fingers, length, top = point
    name = f"b{fingers}_l{length:g}_t{top}"
    folder = os.path.join(OUT, name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    subprocess.run(["rsync", "-a", "--exclude", "build", "--exclude", ".git", ROOT + "/", folder + "/"], check=True)
    sizes_path = os.path.join(folder, "cells", "stack_sizes.spice")
    rows = bottom_rows(fingers, length, top)
    with open(sizes_path) as handle:
        text = handle.read()
    for key, value in (("stack_bottom_l", length), ("stack_bottom_fingers", fingers),
                       ("stack_bottom_rows", rows), ("stack_top_fingers", top),
                       ("stack_top_rows", top_rows(top))):
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:g}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{sizes_path}: no single {key}")
    with open(sizes_path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "cells", "shunt_core.spice"), "w") as handle:
        handle.write(stack.core_netlist(stack.sizes(sizes_path)))
    return {"name": name, "folder": folder, "bottom_fingers": fingers, "bottom_l": length,
            "top_fingers": top, "bottom_rows": rows, "top_rows": top_rows(top)}


def gate_ratio(point):
    return point["bottom_fingers"] * point["bottom_l"] / (BOTTOM_DRAWN_FINGERS * BOTTOM_DRAWN_L)


def lag(point, scale, base):
    folder = point["folder"]
    with open(os.path.join(folder, "cells", "driver.spice"), "w") as handle:
        handle.write(rewrite_driver(base, scale, gate_ratio(point)))
    tag = f"lag_{scale:.3f}"
    _, text = run(["signoff", "sim", "signoff/driver.toml", "driver_lag", "--schematic", "--corner", "ss_cold",
                   "--out", f"runs/{tag}"], folder, os.path.join(folder, f"{tag}.log"))
    values = figures(text, "driver_lag")
    if not values:
        raise SystemExit(f"{point['name']}: driver_lag printed nothing (see {tag}.log)")
    # a gate that never reaches 90% of the rail within the bench's 10 ns has no lag figure
    if "gate_lag_ns" not in next(iter(values.values())):
        if "t_gate found nothing" not in text:
            raise SystemExit(f"{point['name']}: driver_lag gave no gate_lag_ns (see {tag}.log)")
        return math.inf
    return next(iter(values.values()))["gate_lag_ns"]


SCALES = (1.5, 2.0, 2.33, 2.67, 3.0, 3.5, 4.0, 5.0)


def size_driver(point, base):
    if (point["bottom_fingers"], point["bottom_l"], point["top_fingers"]) == (
            BOTTOM_DRAWN_FINGERS, BOTTOM_DRAWN_L, TOP_DRAWN_FINGERS):
        point.update({"driver_scale": 0.0, "lag_ns": lag_built(point, base), "lag_scan": {},
                      "driver_area": DRIVER_DRAWN, "driver_devices": {}})
        return point
    return size_driver_scan(point, base)


def lag_built(point, base):
    with open(os.path.join(point["folder"], "cells", "driver.spice"), "w") as handle:
        handle.write(base)
    _, text = run(["signoff", "sim", "signoff/driver.toml", "driver_lag", "--schematic", "--corner", "ss_cold",
                   "--out", "runs/lag_built"], point["folder"], os.path.join(point["folder"], "lag_built.log"))
    return next(iter(figures(text, "driver_lag").values()))["gate_lag_ns"]


def size_driver_scan(point, base):
    """The least scale whose lag at ss_cold, 1.6 V is under the target, else the one with the least lag.

    The lag is not monotonic in the scale: past a few times today's driver each stage loads the one
    before it more than it speeds the one after, so the scan is a plain one.
    """
    lags = {}
    for scale in SCALES:
        lags[scale] = lag(point, scale, base)
        if lags[scale] <= LAG_TARGET_NS:
            break
    meeting = [scale for scale, value in lags.items() if value <= LAG_TARGET_NS]
    chosen = min(meeting) if meeting else min(lags, key=lags.get)
    text = rewrite_driver(base, chosen, gate_ratio(point))
    with open(os.path.join(point["folder"], "cells", "driver.spice"), "w") as handle:
        handle.write(text)
    point.update({"driver_scale": chosen, "lag_ns": lags[chosen], "lag_scan": lags,
                  "driver_area": DRIVER_DRAWN * driver_area(text) / driver_area(base),
                  "driver_devices": {m.group(1): m.group(2) for m in
                                     re.finditer(r"^(x\w+) .*? (w=\S+ l=\S+ nf=\S+)", text, re.M)}})
    return point


JOBS = [
    ("leak", "leak_tt", ["--corner", "tt", "--at", "vdd=3.3", "--at", "temp=27"], "leak_na"),
    ("leak", "leak_ff", ["--corner", "ff_hot", "--at", "vdd=3.6", "--at", "temp=85"], "leak_na"),
] + [
    ("strike", f"strike_{corner}_{temp}", ["--corner", corner, "--at", f"temp={temp}"], "peak_v")
    for corner in ("tt", "ss_cold", "ff_hot") for temp in (-20, 85)
]
LONG_JOBS = [
    ("powered", "coin", ["--corner", "ss_cold", "--at", "temp=85", "--at", "vdd=3.6"], "coin_peak_v"),
    ("restrike", "restrike_coin", ["--corner", "ss_cold", "--at", "temp=85", "--at", "vdd=3.6", "--at", "coin=1"],
     "second_peak_v"),
]


def bench(point, job):
    bench_name, tag, arguments, figure = job
    folder = point["folder"]
    run(["signoff", "sim", "signoff/esd_clamp.toml", bench_name, "--schematic", "--samples", "0",
         *arguments, "--out", f"runs/{tag}"], folder, os.path.join(folder, f"{tag}.log"))
    return tag, collect(folder, job)


def collect(folder, job):
    """The run's figures: signoff's summary line (which holds the post step's figures but may be cut
    short) completed by the deck's own "name = value" lines from its run folder."""
    bench_name, tag, _, figure = job
    log = os.path.join(folder, f"{tag}.log")
    if not os.path.isfile(log):
        return None
    with open(log) as handle:
        summary = figures(handle.read(), bench_name)
    if len(summary) != 1:
        return None
    values = next(iter(summary.values()))
    runs = os.path.join(folder, "runs", tag, "spec", bench_name)
    for corner in sorted(os.listdir(runs)) if os.path.isdir(runs) else []:
        deck_log = os.path.join(runs, corner, "run.log")
        if os.path.isfile(deck_log):
            with open(deck_log) as handle:
                for line in handle:
                    match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
                    if match:
                        values.setdefault(match.group(1), float(match.group(2)))
    return values if figure in values else None


def area(point):
    bottom = point["bottom_fingers"] * (point["bottom_l"] + SD) * ROW_HEIGHT
    drawn_bottom = BOTTOM_DRAWN_FINGERS * (BOTTOM_DRAWN_L + SD) * ROW_HEIGHT
    top = (point["top_fingers"] - TOP_DRAWN_FINGERS) * (TOP_L + SD) * ROW_HEIGHT
    return CORE_DRAWN - drawn_bottom + bottom + top


def table(points):
    head = ["Bottom (top)", "Rows", "Driver scale", "Lag ss_cold ns", "Idle tt nA", "Idle ff_hot nA",
            "Strike peak V, worst (where)", "Rail at 0.3 A V, worst", "Coin V", "Second V",
            "Core um2", "Driver um2"]
    rows = []
    for point in points:
        results = point.get("results", {})

        def value(tag, figure, digits=3):
            values = results.get(tag)
            if not values or figure not in values:
                return "not run"
            return f"{values[figure]:.{digits}g}"

        strikes = [(tag, values) for tag, values in results.items() if tag.startswith("strike_") and values]
        worst = max(strikes, key=lambda item: item[1].get("peak_v", 0), default=None)
        rail = max((values.get("on_rail_v", float("nan")) for _, values in strikes), default=float("nan"))
        rows.append([
            f"{point['bottom_fingers'] * 25:,} / {point['bottom_l']:g} ({point['top_fingers'] * 25:,} / {TOP_L:g})",
            f"{point['top_rows']} + {point['bottom_rows']}",
            f"{point['driver_scale']:.2f}" if point.get("driver_scale") else "built",
            f"{point.get('lag_ns', float('nan')):.2f}",
            value("leak_tt", "leak_na"), value("leak_ff", "leak_na"),
            f"{worst[1]['peak_v']:.3f} ({worst[0][7:]})" if worst else "not run",
            f"{rail:.2f}", value("coin", "coin_peak_v"), value("restrike_coin", "second_peak_v"),
            f"{point['core_area']:,.0f}", f"{point.get('driver_area', float('nan')):,.0f}",
        ])
    widths = [max(len(head[i]), *(len(row[i]) for row in rows)) for i in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=5)
    parser.add_argument("--only", help="comma-separated point indices")
    parser.add_argument("--table", action="store_true", help="rebuild the table from the run folders")
    args = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    points = POINTS if not args.only else [POINTS[int(i)] for i in args.only.split(",")]
    base = driver_lines(os.path.join(ROOT, "cells", "driver.spice"))
    if args.table:
        with open(os.path.join(OUT, "points.json")) as handle:
            sized = json.load(handle)
        for point in sized:
            point["results"] = {job[1]: collect(point["folder"], job) for job in LONG_JOBS + JOBS}
        text = table(sized)
        with open(os.path.join(OUT, "table.rst"), "w") as handle:
            handle.write(text)
        sys.stdout.write(text)
        return

    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        prepared = list(pool.map(prepare, points))
        sized = list(pool.map(lambda point: size_driver(point, base), prepared))
        for point in sized:
            point["core_area"] = area(point)
            point["results"] = {}
        futures = {pool.submit(bench, point, job): point for point in sized for job in LONG_JOBS + JOBS}
        for future in concurrent.futures.as_completed(futures):
            tag, values = future.result()
            futures[future]["results"][tag] = values
            with open(os.path.join(OUT, "points.json"), "w") as handle:
                json.dump(sized, handle, indent=1, default=str)

    text = table(sized)
    with open(os.path.join(OUT, "table.rst"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
