#!/usr/bin/env python3
"""Parameters of the clamp model from block simulations at the corner in the environment."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# rail and gate grid of the stack and driver tables
TABLE_RAIL_STEP_V = 0.5
TABLE_GATE_STEP_V = 0.25
TABLE_TOP_V = 8.0
IDLE_RAILS = (1.6, 2.0, 2.4, 2.8, 3.2, 3.6)

# The idle current is read at the ground return. The rail source's own reading carries
# up to about 35 pA of rounding at every corner, so the two must agree within this much
# and 1%, or current is leaving the clamp by a path around the return.
IDLE_AGREEMENT_A = 0.1e-9

# re-fire guard on while clear is above this
GUARD_LEVEL_V = 0.6

# HBM network: 100 pF at 2 kV through 1.5 kOhm and 6.8 uH
HBM_CAP_F = 100e-12
HBM_START_V = 2000.0
HBM_RES_OHM = 1500.0
HBM_IND_H = 6.8e-6

# Corners of the quiet source that paces the strike decks: 20 ps through the
# first edge, 1 ns over the peak, and the deck's own 5 ns after that.
STRIKE_PACE = ((0.2e-9, 2.5e-9, 20e-12), (3e-9, 60e-9, 1e-9))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ExtractionError(Exception):
    pass


# Waveform readers

def read_columns(path, names, ordered=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A nested sweep restarts its scale, so it is read with ordered=False.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ExtractionError(f"{path}: fewer than two rows of data")
    header = lines[0]
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ExtractionError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise ExtractionError(f"{path}:{number}: unreadable value {field!r}")
            if not math.isfinite(value):
                raise ExtractionError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    scale = columns[header[0]]
    if ordered and any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise ExtractionError(f"{path}: {header[0]} runs backwards")
    missing = [name for name in names if name not in columns]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name] for name in [header[0]] + list(names)}


def crossing(times, values, level, rising, after=None):
    """First time after `after` at which values pass level in the given direction."""
    for k in range(1, len(times)):
        if after is not None and times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if rising and low < level <= high or not rising and low > level >= high:
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    edge = "rise" if rising else "fall"
    raise ExtractionError(f"no {edge} through {level:g} after {after if after is not None else times[0]:g}")


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise ExtractionError(f"time {time:g} outside {times[0]:g} to {times[-1]:g}")
    for k in range(1, len(times)):
        if times[k] >= time:
            if times[k] == times[k - 1]:
                return values[k]
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def first_maximum(times, values, dip):
    """Time and value of the first maximum that the signal then falls below by dip."""
    top = 0
    for k in range(1, len(times)):
        if values[k] > values[top]:
            top = k
        elif values[k] < values[top] - dip:
            return times[top], values[top]
    raise ExtractionError(f"no fall of {dip:g} after any maximum")


def hold_end(times, rail, hold):
    """Time at which the hold inverter's output falls through half the rail after the rail's peak.

    The strike has drained the rail to 0.5 to 1 V by then, and at ff_hot the
    driver can no longer pull the gate down, so the hold node marks the release.
    """
    # The strike's own peak, not the run's highest rail: at ss the hold ends while the
    # strike still feeds a few milliamps, and the released rail climbs again.
    peak, _ = first_maximum(times, rail, 0.5)
    return crossing(times, ratio(hold, rail), 0.5, rising=False, after=peak)


def ratio(values, references, floor=1e-3):
    return [value / max(reference, floor) for value, reference in zip(values, references)]


def decay_time_constant(times, values, start, stop):
    """Time constant of the exponential decay that follows the peak between start and stop."""
    window = [k for k in range(len(times)) if start <= times[k] <= stop]
    if len(window) < 3:
        raise ExtractionError(f"fewer than three samples between {start:g} and {stop:g}")
    top = max(window, key=lambda k: values[k])
    peak = values[top]
    if peak <= 0:
        raise ExtractionError(f"no positive peak between {start:g} and {stop:g}")
    early = crossing(times, values, 0.8 * peak, rising=False, after=times[top])
    late = crossing(times, values, 0.3 * peak, rising=False, after=early)
    if late > stop:
        raise ExtractionError(f"decay to 30% of the peak ends after {stop:g}")
    return (late - early) / math.log(0.8 / 0.3)


def integral(times, values, until):
    total = 0.0
    for k in range(1, len(times)):
        if times[k] > until:
            share = (until - times[k - 1]) / (times[k] - times[k - 1])
            middle = values[k - 1] + share * (values[k] - values[k - 1])
            return total + 0.5 * (values[k - 1] + middle) * (until - times[k - 1])
        total += 0.5 * (values[k - 1] + values[k]) * (times[k] - times[k - 1])
    return total


def fit_idle(points, rail_ref, temp_ref):
    """Least-squares fit of ln(current) = a + (rail - rail_ref)/v1 + (temp - temp_ref)/t1."""
    if len(points) < 4:
        raise ExtractionError("too few idle points to fit")
    rails = {rail for rail, _, _ in points}
    temps = {temp for _, temp, _ in points}
    if len(rails) < 2 or len(temps) < 2:
        raise ExtractionError("idle points must span two rails and two temperatures")
    rows = []
    for rail, temp, current in points:
        if not current > 0:
            raise ExtractionError(f"idle current {current:g} A at {rail:g} V, {temp:g} C is not positive")
        rows.append(([1.0, rail - rail_ref, temp - temp_ref], math.log(current)))
    normal = [[sum(x[i] * x[j] for x, _ in rows) for j in range(3)] for i in range(3)]
    target = [sum(x[i] * y for x, y in rows) for i in range(3)]
    solution = solve(normal, target)
    log_ref, per_volt, per_degree = solution
    if not per_volt > 0 or not per_degree > 0:
        raise ExtractionError(f"idle current does not rise with rail and temperature "
                              f"({per_volt:g} per V, {per_degree:g} per C)")
    return math.exp(log_ref), 1.0 / per_volt, 1.0 / per_degree


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise ExtractionError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def table_points(step):
    return int(round(TABLE_TOP_V / step)) + 1


def table_grid():
    return {"table_rail_step_v": TABLE_RAIL_STEP_V, "table_gate_step_v": TABLE_GATE_STEP_V,
            "table_rail_points": table_points(TABLE_RAIL_STEP_V),
            "table_gate_points": table_points(TABLE_GATE_STEP_V)}


def grid_currents(name, rails, gates, currents):
    """Currents of a nested sweep on the table grid, rail sweeping fastest."""
    rail_points = table_points(TABLE_RAIL_STEP_V)
    gate_points = table_points(TABLE_GATE_STEP_V)
    if not len(rails) == len(gates) == len(currents) == rail_points * gate_points:
        raise ExtractionError(f"{name} sweep has {len(currents)} points, not {rail_points} x {gate_points}")
    for k, (rail, gate) in enumerate(zip(rails, gates)):
        gate_index, rail_index = divmod(k, rail_points)
        if (abs(rail - rail_index * TABLE_RAIL_STEP_V) > 1e-6
                or abs(gate - gate_index * TABLE_GATE_STEP_V) > 1e-6):
            raise ExtractionError(f"{name} sweep point {k} at {rail:g} V rail and {gate:g} V gate, off the grid")
    return list(currents)


def stack_table(rails, gates, currents):
    rail_points = table_points(TABLE_RAIL_STEP_V)
    table = []
    for k, (rail, gate, current) in enumerate(zip(rails, gates, grid_currents("stack", rails, gates, currents))):
        # The driver runs from the rail, so the gate never sits far above it. There the
        # schematic's single wide devices give currents that fall or flow backwards, so
        # those points take the current at the highest gate step that the rail reaches.
        if gate > rail + 1e-9:
            reached = int((rail + 1e-9) // TABLE_GATE_STEP_V)
            table.append(table[reached * rail_points + k % rail_points])
            continue
        if current < -1e-6:
            raise ExtractionError(f"stack current {current:g} A at {rail:g} V rail and {gate:g} V gate "
                                  f"flows backwards")
        table.append(max(current, 0.0))

    # The current never falls as rail or gate rises, beyond solver noise.
    for k, current in enumerate(table):
        gate_index, rail_index = divmod(k, rail_points)
        before = []
        if rail_index > 0:
            before.append(table[k - 1])
        if gate_index > 0:
            before.append(table[k - rail_points])
        if before and current < max(before) - 1e-9:
            raise ExtractionError(f"stack current falls to {current:g} A at {rails[k]:g} V rail "
                                  f"and {gates[k]:g} V gate")
    if table[-1] < 0.5:
        raise ExtractionError(f"stack carries only {table[-1]:g} A at {rails[-1]:g} V")
    return table


def driver_table(rails, gates, currents):
    """The driver's pull-up current into the gate. It turns negative once the gate is above the rail."""
    table = grid_currents("driver", rails, gates, currents)
    rail_points = table_points(TABLE_RAIL_STEP_V)
    grounded = table[:rail_points]
    if any(later < earlier - 1e-9 for earlier, later in zip(grounded, grounded[1:])):
        raise ExtractionError("driver pull-up into a grounded gate falls as the rail rises")
    if grounded[-1] < 0.01:
        raise ExtractionError(f"driver pulls only {grounded[-1]:g} A from {rails[rail_points - 1]:g} V")
    return table


def table_value(table, rail, gate):
    """Bilinear reading of a table on the grid, as the model does it."""
    rail_points = table_points(TABLE_RAIL_STEP_V)
    rail_position = rail / TABLE_RAIL_STEP_V
    gate_position = gate / TABLE_GATE_STEP_V
    r = min(int(math.floor(rail_position)), rail_points - 2)
    g = min(int(math.floor(gate_position)), table_points(TABLE_GATE_STEP_V) - 2)
    rail_position -= r
    gate_position -= g

    def entry(rail_index, gate_index):
        return table[gate_index * rail_points + rail_index]
    low = (1 - rail_position) * entry(r, g) + rail_position * entry(r + 1, g)
    high = (1 - rail_position) * entry(r, g + 1) + rail_position * entry(r + 1, g + 1)
    return (1 - gate_position) * low + gate_position * high


def within_rails(name, values, rails, margin=0.2):
    for value, rail in zip(values, rails):
        if not -margin <= value <= rail + margin:
            raise ExtractionError(f"{name} at {value:g} V on a {rail:g} V rail: false operating point")


def resample(times, values, start, step, count):
    """Values at start + k * step by linear interpolation, for k below count."""
    samples = []
    k = 0
    for index in range(count):
        time = start + index * step
        if not times[0] <= time <= times[-1]:
            raise ExtractionError(f"time {time:g} outside {times[0]:g} to {times[-1]:g}")
        while times[k + 1] < time:
            k += 1
        share = (time - times[k]) / (times[k + 1] - times[k])
        samples.append(values[k] + share * (values[k + 1] - values[k]))
    return samples


def driver_gate(rail, table, gate_cap, coupling, delay, on_time, spacing):
    """The model's gate on a rail sampled every spacing seconds from the detector's firing.

    The gate follows the rail by coupling, and from delay on the driver's table
    current charges it, scaled by 1 - exp(-t / on_time) while the last stage turns
    on, as in the model.
    """
    gate = coupling * rail[0]
    gates = [gate]
    for k in range(1, len(rail)):
        gate += coupling * (rail[k] - rail[k - 1])
        if k * spacing >= delay and gate < rail[k]:
            strength = 1 - math.exp(-(k * spacing - delay) / on_time)
            gate += strength * table_value(table, rail[k], max(gate, 0.0)) / gate_cap * spacing
        gate = min(max(gate, 0.0), rail[k])
        gates.append(gate)
    return gates


def fit_driver(times, rail, gate, fire, table, gate_cap, spacing=5e-12):
    """Coupling, delay and turn-on time of the driver that best fit the model's gate to the
    transistors' from the detector's firing until their gate passes 90% of the rail."""
    coupling = value_at(times, gate, fire) / value_at(times, rail, fire)
    most = crossing(times, ratio(gate, rail), 0.9, rising=True, after=fire)
    count = int((most - fire) / spacing) + 1
    rail_samples = resample(times, rail, fire, spacing, count)
    gate_samples = resample(times, gate, fire, spacing, count)

    def error(delay, on_time):
        model = driver_gate(rail_samples, table, gate_cap, coupling, delay, on_time, spacing)
        return sum((a - b) ** 2 for a, b in zip(model, gate_samples))

    # coarse grid, then a finer one around its best point, which must lie inside
    # up to 1 ns: the driver into the 64.5 pF gate of 400 x 25/2.25 um starts 0.45 to 0.5 ns
    # after the detector fires
    delays = [k * 12.5e-12 for k in range(81)]
    on_times = [10e-12 * 1.15 ** k for k in range(31)]
    best = min((error(delay, on_time), d, o) for d, delay in enumerate(delays)
               for o, on_time in enumerate(on_times))
    _, d, o = best
    if d in (0, len(delays) - 1) or o in (0, len(on_times) - 1):
        raise ExtractionError(f"driver fit at the edge of its grid: delay {delays[d]:g} s, "
                              f"turn-on {on_times[o]:g} s")
    _, delay, on_time = min((error(delays[d] + k * 2.5e-12, on_times[o] * 1.03 ** j),
                             delays[d] + k * 2.5e-12, on_times[o] * 1.03 ** j)
                            for k in range(-5, 6) for j in range(-5, 6))
    return coupling, delay, on_time


def hbm_short_circuit():
    """Amplitude and the fast and slow time constants of the HBM network's current into a short."""
    damping = HBM_RES_OHM / (2 * HBM_IND_H)
    spread = math.sqrt(damping ** 2 - 1 / (HBM_IND_H * HBM_CAP_F))
    fast, slow = damping + spread, damping - spread
    return HBM_START_V / (HBM_IND_H * (fast - slow)), 1 / fast, 1 / slow


def pace_times(spans):
    times = [0.0]
    for start, stop, step in spans:
        for k in range(int(round((stop - start) / step)) + 1):
            if start + k * step > times[-1] + 1e-15:
                times.append(start + k * step)
    return times


def pace_source(spans):
    """A quiet source whose corners hold the solver's step to each span's step."""
    corners = " ".join(f"{time:.6g} {k % 2}" for k, time in enumerate(pace_times(spans)))
    return f"vpace pace 0 pwl({corners})\nrpace pace 0 1k"


# Simulation

def simulation_failures(log):
    """Lines of an ngspice log that void the run."""
    return [line for line in log.splitlines()
            if line.lstrip().lower().startswith("error") or "aborted" in line.lower()
            or "timestep too small" in line.lower()]


class Corner:
    def __init__(self, environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vlogic = float(environ["SIGNOFF_VLOGIC"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise ExtractionError(f"{missing.args[0]} is not set")
        except ValueError as garbled:
            raise ExtractionError(f"corner setting unreadable: {garbled}")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise ExtractionError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, deck, **values):
        text = (DECKS / deck).read_text()
        values.update(HEADER=self.header, NETLIST=self.netlist, ROOT=str(ROOT),
                      VDD=f"{self.vdd:g}", VLOGIC=f"{self.vlogic:g}")
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        if "@" in text:
            raise ExtractionError(f"{deck}: placeholder left unfilled")
        path = self.folder / deck
        path.write_text(text)
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        failures = simulation_failures(log.read_text())
        if result.returncode != 0 or failures:
            detail = failures[0] if failures else f"exit {result.returncode}"
            raise ExtractionError(f"{deck}: ngspice failed ({detail}), see {log}")

    def columns(self, name, *vectors, ordered=True):
        return read_columns(self.folder / name, vectors, ordered)


# Extraction steps

def detector_statics(corner):
    corner.run("detector_dc.sp")
    sweep = corner.columns("detector_dc.txt", "v(vdd)", "v(det_n)")
    forced = sweep["v-sweep"]
    trip = crossing(forced, ratio(sweep["v(det_n)"], sweep["v(vdd)"]), 0.5, rising=False)
    shift = corner.columns("shift_dc.txt", "v(vdd)", "v(shift_out)")
    logic_min = crossing(shift["v-sweep"], ratio(shift["v(shift_out)"], shift["v(vdd)"]), 0.5,
                         rising=False)
    return {"detector_trip_v": trip, "logic_min_v": logic_min}


def idle_fit(corner):
    second = corner.temp + 30 if corner.temp + 30 <= 85 else corner.temp - 30
    # Below 0 C the DC sweep of the 1,120-finger clamp finds false points with gmin at 1e-15
    # (bias below vss, tens of microamps from step to step), so it runs at 1e-14 there, which
    # reads about 28 pA at ss, -20 C, 1.6 V where the leak bench's transient reads 22 pA. At tt
    # 1e-14 would add 23 to 52 pA to 0.24 to 0.65 nA, so warm corners keep 1e-15.
    gmin = "1e-14" if corner.temp < 0 else "1e-15"
    corner.run("idle.sp", TEMP2=f"{second:g}", GMIN=gmin)
    points = []
    for name, temp in (("idle_corner.txt", corner.temp), ("idle_second.txt", second)):
        data = corner.columns(name, "i(vground)", "i(vlogic)", "i(vrail)", "v(xdut.bias)",
                              "v(xdut.xdetect.rc)", "v(xdut.gate)")
        rails = data["v-sweep"]
        if [round(rail, 6) for rail in rails] != list(IDLE_RAILS):
            raise ExtractionError(f"{name}: rails {rails} are not the sweep asked for")
        for node in ("v(xdut.bias)", "v(xdut.xdetect.rc)", "v(xdut.gate)"):
            within_rails(node, data[node], rails)

        # ground return less the logic feed; a source that feeds the clamp reads negative
        for rail, ground, logic, supplied in zip(rails, data["i(vground)"], data["i(vlogic)"],
                                                 data["i(vrail)"]):
            current = ground + logic
            if abs(current + supplied) > IDLE_AGREEMENT_A + 0.01 * abs(current):
                raise ExtractionError(f"rail source gives {-supplied:g} A but the ground return "
                                      f"{current:g} A at {rail:g} V, {temp:g} C")
            points.append((rail, temp, current))
    current, volt_slope, temp_slope = fit_idle(points, corner.vdd, corner.temp)
    return {"idle_ref_a": current, "idle_ref_v": corner.vdd, "idle_ref_temp_c": corner.temp,
            "idle_volt_slope_v": volt_slope, "idle_temp_slope_c": temp_slope}


def turn_on(corner, trip):
    amplitude, fast, slow = hbm_short_circuit()
    corner.run("turn_on.sp", AMPLITUDE=f"{amplitude:.6g}", FAST=f"{fast:.6g}", SLOW=f"{slow:.6g}",
               PACE=pace_source(STRIKE_PACE))
    data = corner.columns("turn_on.txt", "v(vdd)", "i(vsense)", "v(xdut.gate)", "v(xdut.bias)",
                          "v(xdut.xdetect.rc)", "v(xdut.xdetect.hold)")
    times = data["time"]
    rail = data["v(vdd)"]
    gate = data["v(xdut.gate)"]
    fire = crossing(times, data["v(xdut.xdetect.rc)"], trip, rising=True)

    # The unpowered gate follows a fifth of the rail by coupling before the
    # driver pulls it up, so turn-on is read from 30% of the rail.
    start = crossing(times, ratio(gate, rail), 0.3, rising=True, after=fire)
    most = crossing(times, ratio(gate, rail), 0.9, rising=True, after=start)

    # rail capacitance from the charge taken below half the rail at turn-on
    turn_on_rail = value_at(times, rail, start)
    below = crossing(times, rail, 0.5 * turn_on_rail, rising=True)
    capacitance = integral(times, data["i(vsense)"], below) / (0.5 * turn_on_rail)

    # bias share once the stack is on, from 3 to 4 ns
    settled = [k for k in range(len(times)) if 3e-9 <= times[k] <= 4e-9]
    if len(settled) < 3 or times[settled[0]] < most:
        raise ExtractionError("gate not at the rail by 3 ns")
    shares = ratio([data["v(xdut.bias)"][k] for k in settled], [rail[k] for k in settled])
    share = sum(shares) / len(shares)

    # strike hold, until the hold inverter in rc_detect falls
    release = hold_end(times, rail, data["v(xdut.xdetect.hold)"])
    edge = {"times": times, "rail": rail, "gate": gate, "fire": fire}
    return {"rail_cap_f": capacitance, "strike_hold_s": release - fire}, share, turn_on_rail, edge


def gate_charge(corner, rail, share):
    corner.run("gate.sp", RAIL=f"{rail:.4f}", BIAS=f"{share * rail:.4f}")
    data = corner.columns("gate.txt", "v(gate)", "i(vsense)")
    times = data["time"]
    if abs(data["v(gate)"][-1] - rail) > 0.01 * rail:
        raise ExtractionError(f"gate ends at {data['v(gate)'][-1]:g} V, not at the {rail:g} V rail")
    return {"gate_cap_f": integral(times, data["i(vsense)"], times[-1]) / rail}


def stack_on(corner, share):
    if not 0.05 < share < 0.95:
        raise ExtractionError(f"bias share {share:g} of the rail is implausible")
    corner.run("stack.sp", SHARE=f"{share:.5f}", TOP=f"{TABLE_TOP_V:g}",
               RAIL_STEP=f"{TABLE_RAIL_STEP_V:g}", GATE_STEP=f"{TABLE_GATE_STEP_V:g}")
    data = corner.columns("stack.txt", "v(vdd)", "v(gate)", "i(vsense)", ordered=False)
    table = stack_table(data["v(vdd)"], data["v(gate)"], data["i(vsense)"])
    return {f"stack_a_{k}": current for k, current in enumerate(table)}


def driver_on(corner):
    corner.run("driver_dc.sp", TOP=f"{TABLE_TOP_V:g}", RAIL_STEP=f"{TABLE_RAIL_STEP_V:g}",
               GATE_STEP=f"{TABLE_GATE_STEP_V:g}")
    data = corner.columns("driver_dc.txt", "v(vdd)", "v(gate)", "i(vgate)", ordered=False)
    return driver_table(data["v(vdd)"], data["v(gate)"], data["i(vgate)"])


def driver_timing(edge, table, gate_cap):
    coupling, delay, on_time = fit_driver(edge["times"], edge["rail"], edge["gate"], edge["fire"], table,
                                          gate_cap)
    return {"gate_coupling": coupling, "turn_on_delay_s": delay, "driver_on_s": on_time}


def detector_dynamics(corner, trip):
    corner.run("detect.sp")
    data = corner.columns("detect.txt", "v(vdd)", "i(vsupply)", "v(test)", "v(xdut.xdetect.rc)",
                          "v(xdut.gate)", "v(xdut.xdetect.clear)")
    times = data["time"]
    rail = data["v(vdd)"]
    rc = data["v(xdut.xdetect.rc)"]

    # edge coupling and bleed time constant from the 0.25 V rail step at 0.3 us
    rail_step = value_at(times, rail, 0.35e-6) - value_at(times, rail, 0.29e-6)
    peak = max(rc[k] for k in range(len(times)) if 0.3e-6 <= times[k] <= 0.35e-6)
    if peak >= trip:
        raise ExtractionError(f"rail step lifted rc to {peak:g} V, past the trip")
    tau = decay_time_constant(times, rc, 0.3e-6, 2.3e-6)

    # test pulse at 3 us: level shifter and injection, then the hold
    test = crossing(times, data["v(test)"], 0.5 * corner.vlogic, rising=True, after=2.9e-6)
    fire = crossing(times, rc, trip, rising=True, after=test)
    gate_share = ratio(data["v(xdut.gate)"], rail)
    on = crossing(times, gate_share, 0.5, rising=True, after=test)
    top = crossing(times, gate_share, 0.9, rising=False, after=on)
    off = crossing(times, gate_share, 0.5, rising=False, after=top)
    fall = (off - top) / math.log(0.9 / 0.5)
    after = [gate_share[k] for k in range(len(times)) if times[k] >= off + 20 * fall]
    if not after or max(after) > 0.1:
        raise ExtractionError("gate does not stay low after the hold lets go")
    hold = off - fire - fall * math.log(2.0)

    # re-fire guard: clear holds rc at vss from the release until it falls again
    # clear sits on the guard's mirror diode, near one threshold whatever the rail, so it is
    # read against a fixed level, as the restrike bench reads it
    clear = data["v(xdut.xdetect.clear)"]
    clear_on = crossing(times, clear, GUARD_LEVEL_V, rising=True, after=on)
    clear_off = crossing(times, clear, GUARD_LEVEL_V, rising=False, after=clear_on)
    held = [-data["i(vsupply)"][k] for k in range(len(times)) if on + 0.5e-6 <= times[k] <= top - 0.1e-6]
    if not held:
        raise ExtractionError("clamp on for less than 0.6 us after the test pulse")
    checks = {"powered_turn_on_s": on - fire, "test_current_a": sum(held) / len(held)}
    return {"detector_coupling": peak / rail_step, "detector_tau_s": tau, "hold_s": hold,
            "guard_s": clear_off - fire - hold, "gate_fall_s": fall, "shift_delay_s": fire - test}, checks


def status_sense(corner):
    corner.run("status.sp")
    data = corner.columns("status.txt", "v(vdd)", "v(vccd)", "v(gate)", "v(status)",
                          "i(v.xshunt.vcore)", "v(ramp)", "v(xpresent.absent)")
    times = data["time"]
    rail = data["v(vdd)"]
    status_share = ratio(data["v(status)"], data["v(vccd)"])
    stack = data["i(v.xshunt.vcore)"]

    # trip and release on the slow gate ramp
    rise = crossing(times, status_share, 0.5, rising=True)
    fall = crossing(times, status_share, 0.5, rising=False, after=rise)
    if fall > 20e-6:
        raise ExtractionError("status still high after the gate ramp")
    trip = value_at(times, stack, rise) / value_at(times, rail, rise)
    release = value_at(times, stack, fall) / value_at(times, rail, fall)

    # delays on the gate step at 22 us
    gate_share = ratio(data["v(gate)"], rail)
    gate_up = crossing(times, gate_share, 0.5, rising=True, after=21e-6)
    status_up = crossing(times, status_share, 0.5, rising=True, after=gate_up)
    gate_down = crossing(times, gate_share, 0.5, rising=False, after=status_up)
    status_down = crossing(times, status_share, 0.5, rising=False, after=gate_down)

    # rail at which the rail-absent gate lets status go
    absent_share = ratio(data["v(xpresent.absent)"], data["v(vccd)"])
    present = value_at(times, data["v(ramp)"], crossing(times, absent_share, 0.5, rising=False))
    return {"status_trip_s": trip, "status_release_s": release,
            "status_rise_delay_s": status_up - gate_up, "status_fall_delay_s": status_down - gate_down,
            "rail_present_v": present}


def step(name, function, *arguments):
    try:
        return function(*arguments)
    except ExtractionError as error:
        raise ExtractionError(f"{name}: {error}")


def extract(environ):
    corner = Corner(environ)
    parameters = {"temp_c": corner.temp}
    statics = step("detector_dc.sp", detector_statics, corner)
    trip = statics["detector_trip_v"]
    parameters.update(statics)
    parameters.update(step("idle.sp", idle_fit, corner))
    strike, share, turn_on_rail, edge = step("turn_on.sp", turn_on, corner, trip)
    parameters.update(strike)
    parameters.update(step("gate.sp", gate_charge, corner, turn_on_rail, share))
    parameters.update(table_grid())
    parameters.update(step("stack.sp", stack_on, corner, share))
    driver = step("driver_dc.sp", driver_on, corner)
    parameters.update({f"driver_a_{k}": current for k, current in enumerate(driver)})
    parameters.update(step("driver fit", driver_timing, edge, driver, parameters["gate_cap_f"]))
    dynamics, checks = step("detect.sp", detector_dynamics, corner, trip)
    parameters.update(dynamics)
    parameters.update(step("status.sp", status_sense, corner))
    checks["bias_share"] = share
    checks["slew_threshold_v_per_us"] = (trip / (parameters["detector_coupling"]
                                                 * parameters["detector_tau_s"]) * 1e-6)
    return parameters, checks


def write_parameters(path, parameters):
    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) != 1:
        print("usage: extract_params.py OUTFILE", file=sys.stderr)
        return 2
    try:
        parameters, checks = extract(os.environ)
    except ExtractionError as error:
        print(f"extract_params: {error}", file=sys.stderr)
        return 1
    write_parameters(arguments[0], parameters)
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
