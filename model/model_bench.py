#!/usr/bin/env python3
"""model bench: the clamp model's strike peak against the transistors' at this corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from extract_params import (ROOT, STRIKE_PACE, Corner, ExtractionError, first_maximum,  # noqa: E402
                            hold_end, pace_source)

MODEL = ROOT / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# table entries stay in the parameter file; they would swamp the figures
TABLE_ENTRY = re.compile(r"(stack|driver)_a_\d+")

# a dip of this much ends the first edge, as in esd_clamp_strike
EDGE_DIP_V = 0.1


def figures(text, source):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ExtractionError(f"{source}: unreadable figure {line.strip()!r}")
    return values


def run(command, folder, source):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{source}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"{source} failed with exit {result.returncode}: "
                              f"{(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def strike_figures(times, rail, hold):
    """Peak, first edge and release of a strike waveform."""
    top = max(range(len(times)), key=lambda k: rail[k])
    edge_time, edge = first_maximum(times, rail, EDGE_DIP_V)
    release = hold_end(times, rail, hold)
    return {"spice_peak_v": rail[top], "spice_peak_ns": times[top] * 1e9,
            "spice_edge_v": edge, "spice_edge_ns": edge_time * 1e9, "spice_release_us": release * 1e6}


def spice_strike(corner):
    corner.run("strike.sp", PACE=pace_source(STRIKE_PACE))
    data = corner.columns("strike.txt", "v(vdd)", "i(vsense)", "v(xdut.gate)", "v(xdut.bias)",
                          "v(xdut.xdetect.hold)")
    rail = data["v(vdd)"]
    low = min(rail + data["v(xdut.gate)"] + data["v(xdut.bias)"])
    if low < -1.0:
        raise ExtractionError(f"strike deck reaches {low:g} V, far below vss: false solution")
    return strike_figures(data["time"], rail, data["v(xdut.xdetect.hold)"])


def model_peak(folder, parameter_file):
    image = folder / "esd_clamp_strike.vvp"
    run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(image),
         str(MODEL / "esd_clamp_strike.sv")], folder, "iverilog_strike")
    # The row runs esd_clamp_strike. esd_clamp_model, which the sequencer's testbench runs,
    # shares its equations, and is built here only so that this bench fails when it does not build.
    run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(folder / "esd_clamp_model.vvp"),
         str(MODEL / "esd_clamp_model.sv")], folder, "iverilog_model")
    output = run(["vvp", "-n", str(image), f"+clamp_params={parameter_file}"], folder, "vvp_strike")
    values = figures(output, "vvp_strike")
    for name in ("model_peak_v", "model_edge_v", "model_release_us"):
        if name not in values:
            raise ExtractionError(f"the model's strike printed no {name}")
    return values


def main():
    try:
        corner = Corner(os.environ)
        folder = corner.folder
        parameter_file = folder / "clamp_params.txt"
        checks = figures(run([sys.executable, str(MODEL / "extract_params.py"), str(parameter_file)],
                             folder, "extract_params"), "extract_params")
        parameters = figures(parameter_file.read_text(), str(parameter_file))
        model = model_peak(folder, parameter_file)
        spice = spice_strike(corner)
    except (ExtractionError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"peak_error_v = {abs(model['model_peak_v'] - spice['spice_peak_v']):.4f}")
    print(f"edge_error_v = {abs(model['model_edge_v'] - spice['spice_edge_v']):.4f}")
    shown = ("model_peak_v", "spice_peak_v", "model_edge_v", "spice_edge_v", "model_release_us",
             "spice_release_us")
    strike = dict(model, **spice)
    for name in shown:
        print(f"{name} = {strike[name]:.4f}")
    for name, value in list(strike.items()) + list(parameters.items()) + list(checks.items()):
        if name not in shown and not TABLE_ENTRY.fullmatch(name):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
