"""Figures of the low-power mode bench, from the lp.txt that the deck writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from load_steps import match_levels, plateaus  # noqa: E402
from lp_window import edges, mean_over  # noqa: E402
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VECTORS = {
    "vout": "v(vout)", "vboot": "v(vb)", "done": "v(done)", "lp_en": "v(lp_en)", "sleep": "v(xdut.ea_sleep)",
    "supply": "i(vsupply)", "load": "i(vsense)",
}

VOUT_TARGET = 1.2
FLOOR = -0.1
LOGIC_HIGH = 0.6

# the bench's load plateaus in order, and the heaviest load that counts as a sleep load
LOADS = [0, 1e-6, 10e-6, 1e-6, 10e-6, 1e-6, 10e-6, 1e-6, 10e-6, 20e-6]
LOAD_TOLERANCE = 0.1e-6
LEAST_PLATEAU = 5e-6
SLEEP_LOAD = 10e-6
STEP_LOADS = {1e-6, 10e-6}

# the level before a step is the mean over this span before its edge
BEFORE = 5e-6

# an up-step must fall in each of these parts of the period
NEAR = 10e-6
PHASES = ["gap", "before_window", "in_window", "window_end"]

# the normal-mode level before an entry, and the drift allowed over it
REFERENCE = 20e-6
SETTLED = 1e-3
LEAST_AFTER_EXIT = 100e-6


def read_record(path):
    table = read_table(path, list(VECTORS.values()))
    return {"time": table["time"], **{name: table[vector] for name, vector in VECTORS.items()}}


def mode_spans(time, lp_en):
    """(start, end) times of each stay in the mode, by lp_en."""
    rises, falls = edges(lp_en > LOGIC_HIGH)
    if rises.size == 0:
        raise WaveError("lp_en never rises")
    spans = []
    for rise in rises:
        after = falls[falls > rise]
        spans.append((time[rise], time[after[0]] if after.size else time[-1]))
    return spans


def windows(time, vout, sleep, modes):
    """(start, end) times of the amplifier's whole windows inside the mode.

    A window starts where ea_sleep falls and ends where it rises again. The
    amplifier is also awake from an entry to the first sleep and after an
    exit, which are no periodic windows and are left out.
    """
    asleep = sleep > vout / 2
    found = []
    for start, end in modes:
        index = np.flatnonzero((time >= start) & (time <= end))
        rises, falls = edges(asleep[index])
        for fall in falls:
            later = rises[rises > fall]
            if later.size:
                found.append((time[index[fall]], time[index[later[0]]]))
    if len(found) < 3:
        raise WaveError(f"{len(found)} windows of the amplifier in the mode, not a periodic window")
    return found


def period_and_window(found):
    starts = np.array([start for start, _ in found])
    gaps = np.diff(starts)
    period = float(np.median(gaps))
    # each stay in the mode restarts the count, so only gaps of about one period count
    regular = gaps[gaps < 1.5 * period]
    if np.any(np.abs(regular - period) > 0.01 * period):
        raise WaveError("the windows do not recur with one period")
    length = float(np.median([end - start for start, end in found]))
    return period, length


def in_mode(modes, moment):
    return any(start <= moment <= end for start, end in modes)


def phase_of(found, moment, period):
    """Part of the period that a moment falls in, and its time from the window's start."""
    before = [(start, end) for start, end in found if start <= moment]
    if not before or moment - before[-1][0] > period:
        raise WaveError(f"no window in the period before {moment * 1e6:.1f} us")
    start, end = before[-1]
    since = moment - start
    if moment < end:
        return ("window_end" if end - moment < NEAR else "in_window"), since
    after = [start for start, _ in found if start > moment]
    if after and after[0] - moment < NEAR:
        return "before_window", since
    return "gap", since


def steps(record, spans, modes, found, period):
    """Every 1 uA to 10 uA step and its return, inside the mode."""
    time, vout = record["time"], record["vout"]
    result = []
    for number in range(1, len(spans)):
        start, end, level = spans[number]
        previous = spans[number - 1][2]
        if {round(previous * 1e7), round(level * 1e7)} != {round(load * 1e7) for load in STEP_LOADS}:
            continue
        moment = time[start]
        if not in_mode(modes, moment):
            raise WaveError(f"a step at {moment * 1e6:.1f} us is outside the mode")
        before = mean_over(time, vout, moment - BEFORE, moment)
        deviation = float(np.max(np.abs(vout[start:end + 1] - before)))
        part, since = phase_of(found, moment, period)
        result.append({"up": level > previous, "part": part, "since": since, "deviation": deviation})
    return result


def judged_span(found, plateau_start, plateau_end):
    """From the end of the first whole window after a plateau's edge to the plateau's end."""
    later = [(start, end) for start, end in found if start >= plateau_start and end < plateau_end]
    if not later:
        return None
    return later[0][1], plateau_end


def steady(record, spans, modes, found, period):
    """Worst |vout - 1.2 V| over the settled part of every sleep-load plateau in the mode."""
    time, vout = record["time"], record["vout"]
    worst, lowest, highest = 0.0, np.inf, -np.inf
    covered = {}
    for start, end, level in spans:
        if level > SLEEP_LOAD + LOAD_TOLERANCE:
            continue
        begin = max(time[start], modes[0][0])
        if not (in_mode(modes, begin) and in_mode(modes, time[end])):
            continue
        span = judged_span(found, begin, time[end])
        if span is None:
            continue
        inside = (time >= span[0]) & (time <= span[1])
        worst = max(worst, float(np.max(np.abs(vout[inside] - VOUT_TARGET))))
        lowest, highest = min(lowest, vout[inside].min()), max(highest, vout[inside].max())
        key = round(level * 1e7)
        covered[key] = covered.get(key, 0.0) + span[1] - span[0]
    for load in (0, 1e-6, 10e-6):
        if covered.get(round(load * 1e7), 0.0) < period:
            raise WaveError(f"less than one settled period at {load * 1e6:.0f} uA in the mode")
    return worst, float(lowest), float(highest)


def quiescent(record, spans, found):
    """Mean supply current over the whole periods of the no-load plateau."""
    start, end, level = spans[0]
    if abs(level) > LOAD_TOLERANCE:
        raise WaveError("the record does not begin with no load")
    starts = [window_start for window_start, _ in found if window_start < record["time"][end]]
    if len(starts) < 3:
        raise WaveError("fewer than two whole periods with no load in the mode")
    return abs(mean_over(record["time"], record["supply"], starts[0], starts[-1]))


def entry_and_exit(record, spans, modes, found):
    """Worst |vout - level| at 20 uA from the first exit to the end, against the normal-mode level before the entry."""
    time, vout = record["time"], record["vout"]
    start, end, level = spans[-1]
    inside = [(begin, finish) for begin, finish in modes if begin > time[start]]
    exits = [finish for begin, finish in modes if time[start] < finish < time[-1]]
    if len(inside) != 1 or len(exits) != 2:
        raise WaveError("the 20 uA plateau does not hold an exit, an entry and an exit")
    entry = inside[0][0]
    if not any(entry < window_start and window_end < exits[1] for window_start, window_end in found):
        raise WaveError("no whole window between the entry and the exit at 20 uA")
    if time[-1] - exits[-1] < LEAST_AFTER_EXIT:
        raise WaveError("too little record after the last exit")
    reference = mean_over(time, vout, entry - REFERENCE, entry)
    earlier = mean_over(time, vout, entry - 2 * REFERENCE, entry - REFERENCE)
    if abs(reference - earlier) > SETTLED:
        raise WaveError(f"vout still moves by {(reference - earlier) * 1e3:.2f} mV before the entry at 20 uA")
    out = (time >= exits[0]) & (time < entry) | (time >= exits[1])
    held = (time >= entry) & (time < exits[1])
    return float(np.max(np.abs(vout[held] - reference))), float(np.max(np.abs(vout[out] - reference)))


def figures(record):
    time = record["time"]
    for name in ("vout", "done"):
        lowest = record[name].min()
        if lowest < FLOOR:
            raise WaveError(f"{name} goes to {lowest:.3f} V, below {FLOOR} V")

    modes = mode_spans(time, record["lp_en"])
    done_high = (record["done"] > record["vout"] / 2) & (record["vout"] > VOUT_TARGET / 2)
    rises = np.flatnonzero(done_high)
    if rises.size == 0:
        raise WaveError("done never rises")
    if not np.all(done_high[rises[0]:]):
        raise WaveError("done falls again after rising")
    if time[rises[0]] >= modes[0][0]:
        raise WaveError("lp_en rises before done")
    removed = np.flatnonzero(record["vboot"] < 0.3)
    if removed.size and time[removed[0]] <= time[rises[0]]:
        raise WaveError("vboot is removed before done")

    spans = plateaus(time, record["load"], tolerance=LOAD_TOLERANCE, least_length=LEAST_PLATEAU)
    match_levels(spans, LOADS, tolerance=LOAD_TOLERANCE)
    found = windows(time, record["vout"], record["sleep"], modes)
    period, window = period_and_window(found)

    stepped = steps(record, spans, modes, found, period)
    missing = [part for part in PHASES if not any(step["up"] and step["part"] == part for step in stepped)]
    if missing:
        raise WaveError(f"no up-step {', '.join(missing)}, so the steps do not cover the period")
    worst_vout, lowest, highest = steady(record, spans, modes, found, period)
    held, out = entry_and_exit(record, spans, modes, found)

    result = {
        "iq_lp_ua": quiescent(record, spans, found) * 1e6,
        "vout_lp_pct": worst_vout / VOUT_TARGET * 100,
        "vout_lp_min_v": lowest,
        "vout_lp_max_v": highest,
        "lp_step_mv": max(step["deviation"] for step in stepped) * 1e3,
        "lp_step_up_mv": max(step["deviation"] for step in stepped if step["up"]) * 1e3,
        "lp_step_down_mv": max((step["deviation"] for step in stepped if not step["up"]), default=0.0) * 1e3,
        "lp_entry_mv": max(held, out) * 1e3,
        "lp_entry_held_mv": held * 1e3,
        "lp_entry_out_mv": out * 1e3,
        "lp_period_us": period * 1e6,
        "lp_window_us": window * 1e6,
    }
    for number, step in enumerate(stepped, 1):
        result[f"step{number}_mv"] = step["deviation"] * 1e3
        result[f"step{number}_phase_us"] = step["since"] * 1e6
    return result


def main():
    try:
        result = figures(read_record(os.path.join(run_folder(), "lp.txt")))
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
