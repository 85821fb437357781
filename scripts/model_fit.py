#!/usr/bin/env python3
"""Fits of ldo_model's parameters, each from a simulation of its own block."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import read_table  # noqa: E402

CODES = 32
BITS = 5
RESET_CODE = 16
RLOAD = 60e3
ILOAD = 20e-6
EXTRA_LOAD = 80e-6
HIGH = 1.2
EDGE = 10e-9
ABSOLUTE_ZERO = 273.15

# operating point of the amplifier's fit, on the 0.6 V target with the divider at one half
VREF_POINT = 0.6
VOUT_POINT = 1.2


class FitError(Exception):
    pass


# ---------------------------------------------------------------- reference current

# supply ramp, then done low and high at the corner's VIN, then the two ends of the VIN range
CORE_RAMP = 20e-6
CORE_WINDOWS = {"search": (170e-6, 200e-6), "done": (270e-6, 300e-6), "low": (370e-6, 400e-6),
                "high": (470e-6, 500e-6)}
CORE_DONE_AT = 200e-6
VIN_LOW = 1.5
VIN_HIGH = 1.95
CORE_VECTORS = ["i(vhold)", "i(vvout)", "i(vsupply)", "i(vbias)"]


def core_supply(vdd):
    """PWL of VIN for the core run: ramp, hold at the corner, then the range's two ends."""
    points = [(0, 0), (CORE_RAMP, vdd), (300e-6, vdd), (300.01e-6, VIN_LOW), (400e-6, VIN_LOW),
              (400.01e-6, VIN_HIGH), (500e-6, VIN_HIGH)]
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def window_mean(time, signal, window):
    start, stop = window
    if time[-1] < stop - 1e-9:
        raise FitError(f"the record ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")
    return mean_over(time, signal, start, stop)


def core_currents(path):
    """Currents of one core run: Iref into the held vref, ibias, the vout side, and VIN."""
    table = read_table(path, CORE_VECTORS)
    time = table["time"]
    result = {}
    for name, window in CORE_WINDOWS.items():
        result[name] = {
            "iref": window_mean(time, table["i(vhold)"], window),
            "ibias": window_mean(time, table["i(vbias)"], window),
            "ivout": -window_mean(time, table["i(vvout)"], window),
            "ivin": -window_mean(time, table["i(vsupply)"], window),
        }
    for name, values in result.items():
        if not values["iref"] > 1e-9:
            raise FitError(f"Iref is {values['iref'] * 1e9:.3f} nA in the {name} window, so the reference "
                           "never started")
    return result


def quadratic_in_temperature(temps, values, temp_fit):
    """Value, first and second coefficient of a quadratic in T - temp_fit through the points."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(set(temps.tolist())) < 3:
        raise FitError("a temperature fit needs three temperatures")
    delta = temps - temp_fit
    matrix = np.column_stack([np.ones_like(delta), delta, delta ** 2])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return [float(value) for value in coefficients]


def fit_reference(runs, scaled, vdd, temp_fit):
    """Iref against VIN and temperature, and its exponent on the resistor scale.

    runs maps temperature to core_currents of the netlist as given; scaled maps
    temperature to (scale, core_currents) of a netlist with every resistor scaled.
    """
    if temp_fit not in runs:
        raise FitError(f"no core run at the fit temperature {temp_fit} C")
    temps = sorted(runs)
    iref, t1, t2 = quadratic_in_temperature(temps, [runs[temp]["done"]["iref"] for temp in temps], temp_fit)
    relative = [1.0, t1 / iref, t2 / iref]
    fit = runs[temp_fit]
    slope = (fit["high"]["iref"] - fit["low"]["iref"]) / (VIN_HIGH - VIN_LOW) / fit["done"]["iref"]

    exponents = []
    for temp, (scale, currents) in scaled.items():
        if temp not in runs or abs(scale - 1) < 1e-3:
            raise FitError(f"the scaled core run at {temp} C has no plain run or no scale")
        exponents.append(-math.log(currents["done"]["iref"] / runs[temp]["done"]["iref"]) / math.log(scale))
    if not exponents:
        raise FitError("no scaled core run")

    ibias = quadratic_in_temperature(temps, [runs[temp]["done"]["ibias"] for temp in temps], temp_fit)
    return {
        "iref": fit["done"]["iref"], "iref_vin": slope, "iref_t1": relative[1], "iref_t2": relative[2],
        "iref_res": float(np.mean(exponents)), "iref_res_spread": float(np.ptp(exponents)),
        "ibias_by_temp": {temp: runs[temp]["done"]["ibias"] for temp in temps}, "ibias": ibias[0],
        "iref_by_temp": {temp: runs[temp]["done"]["iref"] for temp in temps},
        "bleed": fit["search"]["ivout"] - fit["done"]["ivout"],
        "core_search": fit["search"]["ivin"] + fit["search"]["ivout"],
        "core_done": fit["done"]["ivin"] + fit["done"]["ivout"],
        "vin_fit": vdd,
    }


# ---------------------------------------------------------------- Vref generator

# currents of the diode's fit, as fractions of each temperature's Iref
CURRENT_STEPS = [0.8 + 0.05 * step for step in range(9)]
DIODE_CODES = (0, 4, 8, 16, 24, 31)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def diode_source(netlist, cell="ldo_vref", port="vref"):
    """Net at the foot of the diode on the cell's vref port: the nfets gated by vref, followed
    from vref down through their drains and sources, in strings of one or more units."""
    inside = False
    devices = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        match = SUBCKT.match(line.strip())
        if match:
            inside = match[1].lower() == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0].lower() == "x" and len(words) >= 6 and "nfet" in words[5].lower():
            devices.append(tuple(words[1:4]))
    level, foot = {port}, None
    while True:
        sources = {source for drain, gate, source in devices if gate == port and drain in level}
        if not sources:
            break
        if len(sources) != 1:
            raise FitError(f"the diode on {port} in {cell} branches to {len(sources)} nets")
        level = sources
        foot = next(iter(sources))
        if foot == port:
            raise FitError(f"the diode on {port} in {cell} loops back to {port}")
    if foot is None:
        raise FitError(f"{cell} holds no diode-connected nfet on {port}")
    return foot


def code_levels(code, done):
    """DC levels of the five trim sources and done for a code."""
    return {**{f"vt{bit}": HIGH * (code >> bit & 1) for bit in range(BITS)}, "vdone": HIGH * done}


SWITCH_DRIVES = (0.9, 1.05, 1.2, 1.35, 1.5)
SEGMENTS = ("half", "bit0", "bit1", "bit2", "bit3", "bit4")


def vref_control(iref_by_temp, temp_fit, source):
    """Control lines of the Vref run: the ladder at the codes that each segment needs, at three
    levels of vout (the inverters' supply, which drives the switches), then the diode's grid."""
    lines = [f"option temp={temp_fit}", f"alter iin dc={iref_by_temp[temp_fit]:.6g}"]
    for drive in SWITCH_DRIVES:
        lines.append(f"alter vvout dc={drive:g}")
        for name, code, done in ladder_points():
            lines += [f"alter {vector} dc={level * drive / HIGH:g}" for vector, level in code_levels(code, done).items()]
            lines += ["op", f"echo ladder {name} {drive:g} $&v(xvref.{source}) $&v(vref)"]
    lines.append(f"alter vvout dc={HIGH:g}")
    for temp in sorted(iref_by_temp):
        lines.append(f"option temp={temp}")
        start = CURRENT_STEPS[0] * iref_by_temp[temp]
        stop = CURRENT_STEPS[-1] * iref_by_temp[temp]
        step = (stop - start) / (len(CURRENT_STEPS) - 1)
        for code in DIODE_CODES:
            lines += [f"alter {vector} dc={level:g}" for vector, level in code_levels(code, 1).items()]
            lines += [f"dc iin {start:.6g} {stop + step / 2:.6g} {step:.6g}",
                      f"wrdata diode_{temp:g}_{code}.dat v(vref) v(xvref.{source})"]
    return lines


def ladder_points():
    points = [("base", 0, 0), ("half", 0, 1)]
    points += [(f"bit{bit}", 1 << bit, 0) for bit in range(BITS)]
    points.append(("all", CODES - 1, 1))
    return points


def read_ladder(text, current):
    """Ladder resistance at each point and switch drive from the run's echo lines, in ohm."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "ladder":
            try:
                found[(words[1], float(words[2]))] = float(words[3]) / current
            except ValueError:
                raise FitError(f"unreadable ladder line '{line.strip()}'") from None
    missing = [f"{name} at {drive:g} V" for drive in SWITCH_DRIVES for name, _, _ in ladder_points()
               if (name, drive) not in found]
    if missing:
        raise FitError(f"the Vref run gives no ladder point {', '.join(missing)}")
    return found


def ladder_resistance(values, inserted, drive, current):
    """Resistance from ground to the diode's source, walked up from ground.

    values holds r0, the six segments (half LSB, bits 0 to 4), their switches' on-resistance
    with the gate HIGH above a grounded source, the switches' threshold and its rise per volt
    of source (body effect). A switch is on while its segment is out, with its gate at drive.
    """
    r0, segments, switches = values[0], values[1:7], values[7:13]
    threshold, body = values[13], values[14]
    top = current * r0
    for index in range(len(SEGMENTS)):
        if inserted[index]:
            top += current * segments[index]
        else:
            overdrive = max(drive - top - threshold - body * top, 0.05)
            top += current * switches[index] * (HIGH - threshold) / overdrive
    return top / current


def inserted_segments(code, done):
    return [done] + [code >> bit & 1 for bit in range(BITS)]


def fit_ladder(resistances, current):
    """Each segment, its switch's on-resistance and the switches' threshold, by damped least squares
    over every ladder point and switch drive, for each body coefficient of a grid."""
    keys = [(name, inserted_segments(code, done), drive)
            for name, code, done in ladder_points() for drive in SWITCH_DRIVES]
    measured = np.array([resistances[(name, drive)] for name, _, drive in keys])
    base = resistances[("base", HIGH)]

    def predict(values):
        return np.array([ladder_resistance(values, inserted, drive, current) for _, inserted, drive in keys])

    best = None
    for body in np.arange(0.0, 1.01, 0.1):
        values = np.array([0.99 * base] + [resistances[(name, HIGH)] - base + 1e3 for name in SEGMENTS]
                          + [1e3] * len(SEGMENTS) + [0.6])
        scale = np.array([1e5] * 7 + [1e3] * 6 + [0.1])
        error = float(np.sum((measured - predict(np.append(values, body))) ** 2))
        damping = 1e-3
        for _ in range(200):
            predicted = predict(np.append(values, body))
            residual = measured - predicted
            jacobian = np.empty((measured.size, values.size))
            for index in range(values.size):
                delta = np.zeros_like(values)
                delta[index] = 1e-6 * scale[index]
                jacobian[:, index] = (predict(np.append(values + delta, body)) - predicted) / delta[index]
            normal = jacobian.T @ jacobian
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ residual)
            trial = values + step
            trial_error = float(np.sum((measured - predict(np.append(trial, body))) ** 2))
            if trial_error < error:
                converged = error - trial_error < 1e-12 * error
                values, error, damping = trial, trial_error, damping / 3
                if converged:
                    break
            else:
                damping *= 5
            if damping > 1e8:
                break
        if best is None or error < best[0]:
            best = (error, np.append(values, body))
    values = best[1]
    ladder = {"ladder_r0": float(values[0]), "switch_vt": float(values[13]), "switch_body": float(values[14])}
    for index, name in enumerate(SEGMENTS):
        ladder[f"ladder_{name}"] = float(values[1 + index])
        ladder[f"ladder_{name}_ron"] = float(values[7 + index])
    for name, value in ladder.items():
        if name.startswith("ladder") and not value > 0:
            raise FitError(f"{name} is {value:.4g} ohm")
    ladder["ladder_residual"] = float(np.max(np.abs(measured - predict(values))))
    return ladder


def read_diode(folder, temps, source):
    """Rows of temperature, current, source voltage and Vgs from the diode grid."""
    rows = []
    vectors = ["v(vref)", f"v(xvref.{source})"]
    for temp in temps:
        for code in DIODE_CODES:
            table = read_table(os.path.join(folder, f"diode_{temp:g}_{code}.dat"), vectors)
            for current, vref, vs in zip(table["time"], table[vectors[0]], table[vectors[1]]):
                rows.append((temp, current, vs, vref - vs))
    return np.array(rows)


DIODE_TERMS = ("vgs", "vgs_t1", "vgs_t2", "vgs_slope", "vgs_body", "vgs_body_t1", "vgs_body2", "vgs_cross")


def diode_terms(temp, current, vs, temp_fit, iref, vs_ref):
    """Columns of the diode's equation, in the order of DIODE_TERMS."""
    delta = np.asarray(temp, dtype=float) - temp_fit
    log = np.log(np.asarray(current) / iref)
    absolute = (np.asarray(temp, dtype=float) + ABSOLUTE_ZERO) / (temp_fit + ABSOLUTE_ZERO)
    source = np.asarray(vs) - vs_ref
    return np.column_stack([np.ones_like(delta), delta, delta ** 2, absolute * log, source, source * delta,
                            source ** 2, log * source])


def fit_diode(rows, temp_fit, iref, vs_ref):
    """Vgs against current, temperature and source voltage (body effect), by least squares."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 * len(DIODE_TERMS) or len(set(rows[:, 0])) < 3:
        raise FitError("too few points or temperatures in the diode grid")
    temp, current, vs, vgs = rows.T
    matrix = diode_terms(temp, current, vs, temp_fit, iref, vs_ref)
    coefficients, *_ = np.linalg.lstsq(matrix, vgs, rcond=None)
    residual = vgs - matrix @ coefficients
    result = dict(zip(DIODE_TERMS, (float(value) for value in coefficients)))
    result["vs_ref"] = vs_ref
    result["diode_residual"] = float(np.max(np.abs(residual)))
    if not 0.005 < result["vgs_slope"] < 0.1:
        raise FitError(f"the diode's slope is {1e3 * result['vgs_slope']:.2f} mV a factor e")
    return result


# ---------------------------------------------------------------- divider

def fit_divider(vout, fb, current):
    if not vout > 0 or not 0 < fb < vout:
        raise FitError(f"the divider gives fb {fb:.4g} V from {vout:.4g} V")
    return {"beta": fb / vout, "divider_ohm": vout / current}


# ---------------------------------------------------------------- amplifier and pass device

# the window detectors of the low-power mode send nearly every point of these sweeps
# into gmin stepping, about 0.14 s a point at tt, so the fine sweeps are short and the
# crossing is read from a cubic through four points; in a trial at tt the crossings
# from points 40 uV apart were within 1.2 nV of those from points 10 uV apart
COARSE_SPAN = 20e-3
COARSE_STEP = 0.2e-3
FINE_SPAN = 0.4e-3
FINE_STEP = 40e-6
VREF_LOWEST = 0.48
VREF_HIGHEST = 0.72
VREF_COUNT = 5
HEADROOM = 0.15
VOUT_SHIFTS = (-0.06, 0.0, 0.06)
LOAD_STEP = 10e-6


def crossing(sweep, current):
    """Sweep value at which the held vout's source current changes sign from out to in."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    index = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
    if index.size == 0:
        raise FitError("the pass device never takes over the held vout within the sweep")
    first = index[0]
    low, high = sweep[first], sweep[first + 1]
    near = slice(max(first - 1, 0), min(first + 3, sweep.size))
    if sweep[near].size < 4:
        share = current[first] / (current[first] - current[first + 1])
        return float(low + share * (high - low))
    scale = high - low
    polynomial = np.polyfit((sweep[near] - low) / scale, current[near], 3)
    left, right = 0.0, 1.0
    for _ in range(60):
        middle = 0.5 * (left + right)
        if np.polyval(polynomial, middle) > 0:
            left = middle
        else:
            right = middle
    return float(low + 0.5 * (left + right) * scale)


def vref_levels(vdd):
    """Levels of vref for the amplifier's grid, with the highest vout held below VIN by the headroom."""
    top = min(VREF_HIGHEST, (vdd - HEADROOM - max(VOUT_SHIFTS)) / 2)
    if top <= VREF_POINT:
        raise FitError(f"VIN of {vdd} V leaves no room above the operating point")
    return [float(level) for level in np.linspace(VREF_LOWEST, top, VREF_COUNT)]


def read_nested(path, names):
    """Columns of a nested dc sweep's wrdata table, whose sweep column restarts with each outer value."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FitError(f"{path}: garbled ({error})") from None
    if data.shape[0] < 2 or len(header) != data.shape[1] or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: empty or garbled")
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    return {"time": data[:, 0], **{name: data[:, header.index(name)] for name in names}}


def split_sweeps(table, column, count):
    """A nested dc sweep's rows cut into count inner sweeps."""
    length = len(table["time"])
    if count < 1 or length % count:
        raise FitError(f"{length} rows do not split into {count} sweeps")
    size = length // count
    return [(table["time"][index * size:(index + 1) * size], table[column][index * size:(index + 1) * size])
            for index in range(count)]


def fit_amplifier(points, temp_points, load_points, temp_fit):
    """Offset, common-mode term and DC gain of ldo_ea with ldo_pass, and the output resistance.

    points holds (vref, vout, fb) crossings at the fit temperature and load, temp_points
    maps temperature to the fb crossing at the operating point, and load_points is
    ((load, fb), (load, fb)) at the operating point.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 4:
        raise FitError("too few points for the amplifier's fit")
    vref, vout, fb = points.T
    matrix = np.column_stack([np.ones_like(vref), vref - VREF_POINT, vout - VOUT_POINT])
    coefficients, *_ = np.linalg.lstsq(matrix, vref - fb, rcond=None)
    residual = (vref - fb) - matrix @ coefficients
    offset, common, inverse_gain = (float(value) for value in coefficients)
    if not inverse_gain > 0:
        raise FitError("vout does not fall as fb rises, so the loop has no gain")
    gain = 1.0 / inverse_gain

    temps = sorted(temp_points)
    offsets = [VREF_POINT - temp_points[temp] for temp in temps]
    _, offset_t1, offset_t2 = quadratic_in_temperature(temps, offsets, temp_fit)

    (load_a, fb_a), (load_b, fb_b) = load_points
    if load_b == load_a:
        raise FitError("the two load points are the same")
    rout = -gain * (fb_b - fb_a) / (load_b - load_a)
    if not rout > 0:
        raise FitError(f"vout rises with load, rout {rout:.4g} ohm")
    return {"ea_offset": offset, "ea_offset_t1": offset_t1, "ea_offset_t2": offset_t2, "ea_cm": common,
            "ea_gain": gain, "rout": rout, "ea_residual": float(np.max(np.abs(residual)))}


def loop_tau(frequency, loop):
    """Closed-loop time constant from the open loop's complex gain at fb: the group delay at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or abs(loop[0]) < 10:
        raise FitError("the open loop has too little gain at its lowest frequency")
    closed = loop / (1 + loop)
    delays = -np.angle(closed[:2]) / (2 * math.pi * frequency[:2])
    if not delays[0] > 0:
        raise FitError("the closed loop does not lag at low frequency")
    return float(delays[0])


# ---------------------------------------------------------------- comparator

def kick_recovery(time, signal, edge, length):
    """Dip of a node after a clock edge, and the time it takes to recover to 1/e of it."""
    before = float(np.interp(edge - 20e-9, time, signal))
    window = np.flatnonzero((time >= edge) & (time <= edge + length))
    if window.size < 3:
        raise FitError("too few points after the comparator clock edge")
    lowest = window[np.argmin(signal[window])]
    dip = before - float(signal[lowest])
    if dip <= 0:
        raise FitError("no dip after the comparator clock edge")
    recovered = np.flatnonzero((time > time[lowest]) & (time <= edge + length)
                               & (before - signal <= dip * math.exp(-1)))
    if recovered.size == 0:
        raise FitError("the node does not recover from the comparator's kick within the window")
    return dip, float(time[recovered[0]] - time[lowest])


# ---------------------------------------------------------------- closed-loop check

# hold times, longer after a step of many codes
POWER_UP = 200e-6
STEP_HOLD = 100e-6
FIRST_HOLD = 100e-6
CODE_HOLD = 80e-6
KICK_HOLD = 100e-6
LOAD_HOLD = 60e-6

# one comparator clock, high for a cycle of the 32.768 kHz clock as ldo_cal drives it
KICK_DELAY = 20e-6
CLOCK_HIGH = 30.5e-6

# each level is the mean over the last 10 us of its hold, and may move by no more than
# 0.2 mV from the 10 us before. vref settles with a tail of about 13 us on the core's
# filter and the soft start's capacitor, 3.6 pF in all, and after a step of one code
# VOUT still moved by 0.23 mV at the end of a 60 us hold at tt, so a hold is 80 us
WINDOW = 10e-6
SETTLED = 0.2e-3

# step of the settling figure: the search's second trial after the reset code
STEP_CODE = 24

VECTORS = ["v(vout)", "v(fb)", "i(vsupply)", "v(done)", "v(cmp_clk)",
           "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def schedule():
    """Holds of the check run as dicts of name, code, done, start, stop, extra load and clock."""
    holds = []

    def add(name, code, done, length, extra=0.0, clock=False):
        start = holds[-1]["stop"] if holds else 0.0
        holds.append(dict(name=name, code=code, done=done, start=start, stop=start + length,
                          extra=extra, clock=clock))

    add("power_up", RESET_CODE, 0, POWER_UP)
    add("kick", RESET_CODE, 0, KICK_HOLD, clock=True)
    add("step", STEP_CODE, 0, STEP_HOLD)
    for code in range(CODES):
        add("search", code, 0, FIRST_HOLD if code == 0 else CODE_HOLD)
    for code in reversed(range(CODES)):
        add("done", code, 1, CODE_HOLD)
    add("load_low", RESET_CODE, 1, FIRST_HOLD)
    add("load_high", RESET_CODE, 1, LOAD_HOLD, extra=EXTRA_LOAD)
    return holds


def held_schedule(code, length=POWER_UP + FIRST_HOLD):
    """One hold of a code with done high from power-up, for the temperature check."""
    return [dict(name="held", code=code, done=1, start=0.0, stop=length, extra=0.0, clock=False)]


def clock_edge(holds):
    kick = next(hold for hold in holds if hold["clock"])
    return kick["start"] + KICK_DELAY


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def staircase(holds, level):
    """PWL points of a source that takes level(hold) through each hold, with 10 ns edges."""
    points = [(0.0, level(holds[0]))]
    for previous, hold in zip(holds, holds[1:]):
        if level(hold) != level(previous):
            points += [(hold["start"], level(previous)), (hold["start"] + EDGE, level(hold))]
    return points


def sources(holds):
    """Deck lines for the trim, done, clock and extra load sources of a check run."""
    lines = []
    for bit in range(4, -1, -1):
        points = staircase(holds, lambda hold: HIGH if hold["code"] >> bit & 1 else 0.0)
        lines.append(f"vtrim{bit} t{bit}src 0 {pwl(points)}")
    lines.append(f"vdone donesrc 0 {pwl(staircase(holds, lambda hold: HIGH * hold['done']))}")
    clocked = [hold for hold in holds if hold["clock"]]
    if clocked:
        edge = clock_edge(holds)
        clock = [(0.0, 0.0), (edge, 0.0), (edge + EDGE, HIGH),
                 (edge + CLOCK_HIGH, HIGH), (edge + CLOCK_HIGH + EDGE, 0.0)]
    else:
        clock = [(0.0, 0.0)]
    lines.append(f"vclock clksrc 0 {pwl(clock)}")
    extra = staircase(holds, lambda hold: hold["extra"])
    lines.append(f"iextra vout 0 {pwl(extra)}")
    return lines


def read_check(path):
    table = read_table(path, VECTORS)
    return {
        "time": table["time"], "vout": table["v(vout)"], "fb": table["v(fb)"],
        "isupply": -table["i(vsupply)"], "done": table["v(done)"], "clock": table["v(cmp_clk)"],
        "trim": [table[f"v(trim{bit})"] for bit in range(4, -1, -1)],
    }


def mean_over(time, signal, start, stop):
    """Time-weighted mean of a signal between start and stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def held_code(record, time):
    """Code and done read from the buffered nets, which must sit on a rail."""
    vout = float(np.interp(time, record["time"], record["vout"]))
    bits = []
    for net in record["trim"] + [record["done"]]:
        level = float(np.interp(time, record["time"], net)) / vout
        if 0.1 < level < 0.9:
            raise FitError(f"a trim or done net sits at {level:.2f} of vout at {time * 1e6:.1f} us")
        bits.append(level >= 0.9)
    code = sum(1 << (4 - index) for index, bit in enumerate(bits[:5]) if bit)
    return code, int(bits[5])


def level(record, hold, signal, settled=SETTLED):
    """Settled level of a signal at the end of a hold."""
    time, stop = record["time"], hold["stop"]
    if time[-1] < stop - 1e-9:
        raise FitError(f"the record ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")
    code, done = held_code(record, stop - WINDOW / 2)
    if (code, done) != (hold["code"], hold["done"]):
        raise FitError(f"code {code} done {done} at {stop * 1e6:.1f} us, "
                       f"expected code {hold['code']} done {hold['done']}")
    value = mean_over(time, record[signal], stop - WINDOW, stop)
    earlier = mean_over(time, record[signal], stop - 2 * WINDOW, stop - WINDOW)
    if signal in ("vout", "fb") and abs(value - earlier) > settled:
        raise FitError(f"{signal} still moves by {1e3 * (value - earlier):.3f} mV "
                       f"at {stop * 1e6:.1f} us (code {hold['code']}, done {hold['done']})")
    return value


def settling_tau(time, signal, start, stop):
    """Time for a step that starts at start to cover 1 - 1/e of its way to the level at stop."""
    before = float(np.interp(start, time, signal))
    after = mean_over(time, signal, stop - WINDOW, stop)
    if abs(after - before) < 1e-3:
        raise FitError("the code step moves vout by less than 1 mV")
    share = (signal - before) / (after - before)
    later = np.flatnonzero((time > start) & (share >= 1 - math.exp(-1)))
    if later.size == 0:
        raise FitError("vout never covers 63% of the code step")
    index = later[0]
    previous = index - 1
    crossing_time = time[previous] + (1 - math.exp(-1) - share[previous]) * (
        time[index] - time[previous]) / (share[index] - share[previous])
    return float(max(crossing_time, start) - start)


def check_levels(record, holds=None):
    """Transistor levels of the check run: VOUT and fb at every code with done low and high,
    and the settling, load and kick figures that the model's own parameters are set beside."""
    holds = holds or schedule()
    search = [hold for hold in holds if hold["name"] == "search"]
    done = [hold for hold in holds if hold["name"] == "done"]
    result = {
        "vout_search": {hold["code"]: level(record, hold, "vout") for hold in search},
        "vout_done": {hold["code"]: level(record, hold, "vout") for hold in done},
        "fb_search": {hold["code"]: level(record, hold, "fb") for hold in search},
        "fb_done": {hold["code"]: level(record, hold, "fb") for hold in done},
    }
    for name in ("vout_search", "vout_done", "fb_search", "fb_done"):
        if sorted(result[name]) != list(range(CODES)):
            raise FitError("the check run does not hold every code with done low and high")
        result[name] = [result[name][code] for code in range(CODES)]

    low = next(hold for hold in holds if hold["name"] == "load_low")
    high = next(hold for hold in holds if hold["name"] == "load_high")
    vout_low, vout_high = level(record, low, "vout"), level(record, high, "vout")
    load_low = vout_low / RLOAD
    load_high = vout_high / RLOAD + high["extra"]
    result["rout_closed"] = (vout_low - vout_high) / (load_high - load_low)

    step = next(hold for hold in holds if hold["name"] == "step")
    result["tau_step"] = settling_tau(record["time"], record["vout"], step["start"], step["stop"])

    def quiescent(hold):
        return level(record, hold, "isupply") - level(record, hold, "vout") / RLOAD
    result["iq_search"] = float(np.mean([quiescent(hold) for hold in search]))
    result["iq_done"] = float(np.mean([quiescent(hold) for hold in done]))

    edge = clock_edge(holds)
    kick = next(hold for hold in holds if hold["clock"])
    clocked = np.interp(edge + 1e-6, record["time"], record["clock"] / np.maximum(record["vout"], 1e-3))
    if clocked < 0.9:
        raise FitError("the comparator clock does not rise in the kick hold")
    result["kick_loop"], _ = kick_recovery(record["time"], record["fb"], edge, kick["stop"] - edge)
    return result


def decision_trials(code):
    """Codes tried by the search on its way to a final code, MSB first."""
    if not 0 <= code < CODES:
        raise FitError(f"code {code} is outside 0 to {CODES - 1}")
    trials = []
    for bit in range(BITS - 1, -1, -1):
        above = code >> (bit + 1) << (bit + 1)
        trials.append(above | 1 << bit)
    return trials


# ---------------------------------------------------------------- parameter file

PARAMETERS = (
    "temp_fit", "vin_fit", "tc1", "tc2",
    "iref", "iref_vin", "iref_t1", "iref_t2", "iref_res",
    "vgs", "vgs_t1", "vgs_t2", "vgs_slope", "vgs_body", "vgs_body_t1", "vgs_body2", "vgs_cross", "vs_ref",
    "ladder_r0", "ladder_half", "ladder_bit0", "ladder_bit1", "ladder_bit2", "ladder_bit3", "ladder_bit4",
    "ladder_half_ron", "ladder_bit0_ron", "ladder_bit1_ron", "ladder_bit2_ron", "ladder_bit3_ron",
    "ladder_bit4_ron", "switch_vt", "switch_body",
    "beta", "ea_offset", "ea_offset_t1", "ea_offset_t2", "ea_cm", "ea_gain", "rout", "vref_point",
    "vout_point", "iload_fit", "bleed", "tau",
    "offset", "kick", "tau_kick", "iq_search", "iq_done",
)

# the low-power mode's fit comes from the whole circuit after the others, and a file holds both or neither
LOW_POWER_PARAMETERS = ("iq_sleep", "sleep_shift")


def parameter_names(parameters):
    present = [name for name in LOW_POWER_PARAMETERS if name in parameters]
    if present and len(present) != len(LOW_POWER_PARAMETERS):
        raise FitError(f"{present[0]} without the rest of {', '.join(LOW_POWER_PARAMETERS)}")
    return PARAMETERS + tuple(present)


def write_parameters(path, parameters):
    """Parameter file of ldo_model: one name and value a line, in SI units."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = []
    for name in parameter_names(parameters):
        value = parameters[name]
        if not math.isfinite(value):
            raise FitError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameter file back into a dict."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    parameters = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                known = words[0] in PARAMETERS or words[0] in LOW_POWER_PARAMETERS
                if not known or len(words) != 2 or words[0] in parameters:
                    raise ValueError
                parameters[words[0]] = float(words[1])
            except ValueError:
                raise FitError(f"{path}: bad line '{line.strip()}'") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    try:
        parameter_names(parameters)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None
    return parameters
