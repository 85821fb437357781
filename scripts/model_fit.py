#!/usr/bin/env python3
"""Fit of ldo_model's parameters from the closed-loop run of ldo_analog."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, read_table  # noqa: E402

CODES = 32
RESET_CODE = 16
RLOAD = 60e3
EXTRA_LOAD = 80e-6
HIGH = 1.2
EDGE = 10e-9

# hold times, longer after a step of many codes
POWER_UP = 200e-6
STEP_HOLD = 100e-6
FIRST_HOLD = 100e-6
CODE_HOLD = 60e-6
KICK_HOLD = 100e-6
LOAD_HOLD = 60e-6

# one comparator clock, high for a cycle of the 32.768 kHz clock as ldo_cal drives it
KICK_DELAY = 20e-6
CLOCK_HIGH = 30.5e-6

# each level is the mean over the last 10 us of its hold, and may move by no more than
# 0.2 mV from the 10 us before; with the loop's slow tail of about 8 us that leaves it
# within 0.1 mV of its final value
WINDOW = 10e-6
SETTLED = 0.2e-3

# step of the settling fit: the search's second trial after the reset code
STEP_CODE = 24

VECTORS = ["v(vout)", "v(fb)", "i(vsupply)", "v(done)", "v(cmp_clk)",
           "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


class FitError(Exception):
    pass


def schedule():
    """Holds of the fit run as dicts of name, code, done, start, stop, extra load and clock."""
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
    """Deck lines for the trim, done, clock and extra load sources of the fit run."""
    lines = []
    for bit in range(4, -1, -1):
        points = staircase(holds, lambda hold: HIGH if hold["code"] >> bit & 1 else 0.0)
        lines.append(f"vtrim{bit} t{bit}src 0 {pwl(points)}")
    lines.append(f"vdone donesrc 0 {pwl(staircase(holds, lambda hold: HIGH * hold['done']))}")
    edge = clock_edge(holds)
    clock = [(0.0, 0.0), (edge, 0.0), (edge + EDGE, HIGH),
             (edge + CLOCK_HIGH, HIGH), (edge + CLOCK_HIGH + EDGE, 0.0)]
    lines.append(f"vclock clksrc 0 {pwl(clock)}")
    extra = staircase(holds, lambda hold: hold["extra"])
    lines.append(f"iextra vout 0 {pwl(extra)}")
    return lines


def read_fit(path):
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


def level(record, hold, signal):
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
    if signal in ("vout", "fb") and abs(value - earlier) > SETTLED:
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
    crossing = time[previous] + (1 - math.exp(-1) - share[previous]) * (
        time[index] - time[previous]) / (share[index] - share[previous])
    return float(max(crossing, start) - start)


def kick_recovery(time, signal, edge, length):
    """Dip of a node after a clock edge, and the time it takes to recover to 1/e of it."""
    before = float(np.interp(edge - 0.5e-6, time, signal))
    window = np.flatnonzero((time >= edge) & (time <= edge + length))
    if window.size < 3:
        raise FitError("too few points after the comparator clock edge")
    lowest = window[np.argmin(signal[window])]
    dip = before - float(signal[lowest])
    if dip <= 0:
        raise FitError("no dip of fb after the comparator clock edge")
    recovered = np.flatnonzero((time > time[lowest]) & (time <= edge + length)
                               & (before - signal <= dip * math.exp(-1)))
    if recovered.size == 0:
        raise FitError("fb does not recover from the comparator's kick within the hold")
    return dip, float(time[recovered[0]] - time[lowest])


def fit(record, holds=None):
    holds = holds or schedule()
    search = [hold for hold in holds if hold["name"] == "search"]
    done = [hold for hold in holds if hold["name"] == "done"]

    fb_search = {hold["code"]: level(record, hold, "fb") for hold in search}
    fb_done = {hold["code"]: level(record, hold, "fb") for hold in done}
    vout_search = {hold["code"]: level(record, hold, "vout") for hold in search}
    vout_done = {hold["code"]: level(record, hold, "vout") for hold in done}
    if sorted(fb_search) != list(range(CODES)) or sorted(fb_done) != list(range(CODES)):
        raise FitError("the fit run does not hold every code with done low and high")

    # least squares through the origin over every held point
    fb = np.array([fb_search[code] for code in range(CODES)] + [fb_done[code] for code in range(CODES)])
    vout = np.array([vout_search[code] for code in range(CODES)] + [vout_done[code] for code in range(CODES)])
    beta = float(np.dot(fb, vout) / np.dot(vout, vout))

    # supply current less the load resistor's share
    def quiescent(hold):
        return level(record, hold, "isupply") - level(record, hold, "vout") / RLOAD
    iq_search = float(np.mean([quiescent(hold) for hold in search]))
    iq_done = float(np.mean([quiescent(hold) for hold in done]))

    low = next(hold for hold in holds if hold["name"] == "load_low")
    high = next(hold for hold in holds if hold["name"] == "load_high")
    vout_low, vout_high = level(record, low, "vout"), level(record, high, "vout")
    load_low = vout_low / RLOAD
    load_high = vout_high / RLOAD + high["extra"]
    rout = (vout_low - vout_high) / (load_high - load_low)
    if rout <= 0:
        raise FitError(f"vout rises by {1e3 * (vout_high - vout_low):.3f} mV under the heavier load")

    step = next(hold for hold in holds if hold["name"] == "step")
    tau = settling_tau(record["time"], record["vout"], step["start"], step["stop"])

    edge = clock_edge(holds)
    kick = next(hold for hold in holds if hold["clock"])
    clocked = np.interp(edge + 1e-6, record["time"], record["clock"] / np.maximum(record["vout"], 1e-3))
    if clocked < 0.9:
        raise FitError("the comparator clock does not rise in the kick hold")
    kick_loop, tau_kick = kick_recovery(record["time"], record["fb"], edge, kick["stop"] - edge)

    return {
        "fb_search": [fb_search[code] for code in range(CODES)],
        "fb_done": [fb_done[code] for code in range(CODES)],
        "vout_search": [vout_search[code] for code in range(CODES)],
        "vout_done": [vout_done[code] for code in range(CODES)],
        "beta": beta, "rout": rout, "iload_fit": float(np.mean(list(vout_done.values()))) / RLOAD,
        "tau": tau, "tau_kick": tau_kick, "kick_loop": kick_loop,
        "iq_search": iq_search, "iq_done": iq_done,
    }


PARAMETERS = ("beta", "rout", "iload_fit", "tau", "offset", "kick", "tau_kick", "iq_search", "iq_done")


def write_parameters(path, parameters):
    """Parameter file of ldo_model: the two tables, then one line a parameter, in SI units."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = []
    for table in ("fb_search", "fb_done"):
        values = parameters[table]
        if len(values) != CODES:
            raise FitError(f"{table} has {len(values)} codes")
        lines += [f"{table} {code} {value:.9g}" for code, value in enumerate(values)]
    for name in PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise FitError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameter file back into the dict that write_parameters takes."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    parameters = {"fb_search": [None] * CODES, "fb_done": [None] * CODES}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] in ("fb_search", "fb_done") and len(words) == 3:
                    parameters[words[0]][int(words[1])] = float(words[2])
                elif words[0] in PARAMETERS and len(words) == 2:
                    parameters[words[0]] = float(words[1])
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise FitError(f"{path}: bad line '{line.strip()}'") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing or None in parameters["fb_search"] or None in parameters["fb_done"]:
        raise FitError(f"{path}: incomplete")
    return parameters
