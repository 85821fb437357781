"""Datasheet curves from the run folders that make plots leaves."""

import argparse
import glob
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 4.2)
DPI = 90


class PlotError(Exception):
    pass


def stamp(figure, commit):
    figure.text(0.99, 0.005, f"make plots, {commit}", ha="right", va="bottom", fontsize=6, color="grey")


def save(figure, out, name, commit):
    stamp(figure, commit)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def run_file(runs, bench, folder, name):
    path = os.path.join(runs, "spec", bench, folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    return path


# power-up and calibration
def powerup(runs, out, commit):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=(3, 1))
    for corner in CORNERS:
        data = read_table(run_file(runs, "cal", corner, "calibration.dat"), ["v(vin)", "v(vout)", "v(done)"])
        time = data["time"] * 1e3
        top.plot(time, data["v(vin)"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
        top.plot(time, data["v(vout)"], color=COLOURS[corner], label=corner)
        bottom.plot(time, data["v(done)"], color=COLOURS[corner])
    top.set_ylabel("VIN (dotted), VOUT (V)")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("done (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    return save(figure, out, "powerup.png", commit)


# load steps
def loadsteps(runs, out, commit):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=SIZE, height_ratios=(1, 2))
    steps = (
        ("loadstep", "1 to 50 uA and back, slow", ("slow",), (550, 1200)),
        ("loadfull", "0 to 100 uA and back", CORNERS, (850, 1400)),
    )
    for column, (bench, title, corners, window) in enumerate(steps):
        for corner in corners:
            data = read_table(run_file(runs, bench, corner, f"{bench}.txt"), ["v(vout)", "i(vsense)"])
            time = data["time"] * 1e6
            keep = (time >= window[0]) & (time <= window[1])
            axes[0][column].plot(time[keep], data["i(vsense)"][keep] * 1e6, color=COLOURS[corner])
            axes[1][column].plot(time[keep], data["v(vout)"][keep], color=COLOURS[corner], label=corner)
        axes[0][column].set_title(title, fontsize=9)
        axes[1][column].set_xlabel("time (us)")
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("load (uA)")
    axes[1][0].set_ylabel("VOUT (V)")
    axes[1][1].legend(loc="lower right", fontsize=8)
    return save(figure, out, "loadsteps.png", commit)


# line step, at the load where the row's worst case falls
LINESTEP_LOAD = "1e-06"


def linestep(runs, out, commit):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=(1, 2))
    for corner in CORNERS:
        data = read_table(run_file(runs, "linestep", f"{corner}_iload_{LINESTEP_LOAD}", "linestep.txt"),
                          ["v(vout)", "v(vsup)"])
        time = data["time"] * 1e6
        top.plot(time, data["v(vsup)"], color=COLOURS[corner])
        bottom.plot(time, data["v(vout)"], color=COLOURS[corner], label=corner)
    top.set_ylabel("VIN (V)")
    bottom.set_ylabel("VOUT at 1 uA (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return save(figure, out, "linestep.png", commit)


def stab_folders(runs, corner, iload, expected=None):
    """Folders of the stab runs at one corner and load, by extra capacitance in farads;
    with expected, every capacitance that the sweep asked for must have its run."""
    prefix, suffix = f"{corner}_cextra_", f"_iload_{iload}"
    folders = {}
    for folder in glob.glob(os.path.join(runs, "spec", "stab", prefix + "*" + suffix)):
        text = os.path.basename(folder)[len(prefix):-len(suffix)]
        try:
            folders[farads(text)] = folder
        except ValueError as error:
            raise PlotError(f"{folder}: no capacitance in its name") from error
    if not folders or 0.0 not in folders:
        raise PlotError(f"{runs}: no stab run without extra capacitance at {corner}, iload {iload}")
    if expected is not None:
        missing = [value for value in expected if not any(math.isclose(value, found, rel_tol=1e-9, abs_tol=0.0)
                                                          for found in folders)]
        if missing or len(folders) != len(expected):
            raise PlotError(f"{runs}: stab runs at {corner}, iload {iload} hold {sorted(folders)}, "
                            f"not the sweep's {sorted(expected)}")
    return dict(sorted(folders.items()))


def loop(path):
    data = read_table(path, ["loop_re", "loop_im"])
    gain = data["loop_re"] + 1j * data["loop_im"]
    return data["time"], 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


# loop gain and phase
def loopgain(stab_runs, out, commit):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        for iload, style in (("1e-06", "-"), ("0.0001", "--")):
            folder = stab_folders(stab_runs[corner], corner, iload)[0.0]
            frequency, gain, phase = loop(os.path.join(folder, "stab.txt"))
            label = f"{corner}, {'1 uA' if iload == '1e-06' else '100 uA'}"
            top.semilogx(frequency, gain, color=COLOURS[corner], linestyle=style, label=label)
            bottom.semilogx(frequency, phase, color=COLOURS[corner], linestyle=style)
    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-60, 80)
    top.legend(fontsize=7, ncol=2)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    return save(figure, out, "loopgain.png", commit)


def figure_value(path, name):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    values = []
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                try:
                    values.append(float(parts[1]))
                except ValueError as error:
                    raise PlotError(f"{path}: garbled {name}") from error
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}")
    return values[0]


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# phase margin against extra load capacitance
def load_capacitance(stab_runs, out, commit, expected=None):
    figure, axis = plt.subplots(figsize=SIZE)
    table = []
    for corner in CORNERS:
        for iload, style, name in (("1e-06", "-", "1 uA"), ("1e-05", "-.", "10 uA"), ("0.0001", "--", "100 uA")):
            folders = stab_folders(stab_runs[corner], corner, iload, expected)
            capacitance = np.array(list(folders))
            margins = [figure_value(os.path.join(folder, "post.log"), "pm_deg") for folder in folders.values()]
            axis.semilogx(np.maximum(capacitance, 1e-13) * 1e12, margins, color=COLOURS[corner], linestyle=style,
                          marker="o", markersize=3, label=f"{corner}, {name}")
            table.append((corner, name, capacitance, margins))
    axis.axhline(45, color="black", linewidth=0.6)
    axis.set_xlabel("extra capacitance on VOUT (pF, none drawn at 0.1 pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3, which="both")
    path = save(figure, out, "load_capacitance.png", commit)
    return path, table


# Vref against VIN, extracted core
def vref_line(runs, out, commit):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_table(run_file(runs, "linesens", corner, "linesens.txt"), ["v(vin)", "v(vref)"])
        # the end of each 80 us step from 380 us, as the linesens figure reads it
        ends = (380e-6 + 80e-6 * np.arange(19)) - 3e-6
        vin = np.interp(ends, data["time"], data["v(vin)"])
        vref = np.interp(ends, data["time"], data["v(vref)"])
        axis.plot(vin, vref * 1e3, color=COLOURS[corner], marker="o", markersize=3, label=corner)
    axis.set_xlabel("VIN (V), 25 mV steps")
    axis.set_ylabel("Vref at code 10000 (mV)")
    axis.legend(fontsize=8, loc="center right")
    axis.grid(alpha=0.3)
    return save(figure, out, "vref_line.png", commit)


def model_levels(path):
    """VOUT of the model and of the transistors at each code with done high, from the model bench."""
    model, transistor = {}, {}
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if not parts or parts[0].startswith("#"):
                continue
            try:
                if len(parts) != 3 or int(parts[0]) in model:
                    raise ValueError
                model[int(parts[0])], transistor[int(parts[0])] = float(parts[1]), float(parts[2])
            except ValueError:
                raise PlotError(f"{path}: bad line '{line.strip()}'") from None
    if sorted(model) != list(range(32)):
        raise PlotError(f"{path}: not 32 codes")
    return np.array([model[code] for code in range(32)]), np.array([transistor[code] for code in range(32)])


# VOUT against the code
def trim_transfer(model_runs, pattern, out, commit):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    for corner in CORNERS:
        found = glob.glob(os.path.join(model_runs, "spec", "model", corner, pattern))
        if len(found) != 1:
            raise PlotError(f"{model_runs}: {len(found)} level tables at {corner}")
        model, transistor = model_levels(found[0])
        axis.plot(codes, model, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axis.plot(codes, transistor, color=COLOURS[corner], linestyle="none", marker="o", markersize=3,
                  label=f"{corner}, transistors")
    axis.axhline(1.2, color="black", linewidth=0.6)
    axis.set_xlabel("trim code, done high")
    axis.set_ylabel("VOUT at 20 uA (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return save(figure, out, "trim_transfer.png", commit)


def commit_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError("git describe failed")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="signoff sim out folder of the transient benches")
    parser.add_argument("--linestep", required=True, help="signoff sim out folder of the line steps at 1 uA")
    parser.add_argument("--stab", required=True, help="signoff sim out folder of the stab runs")
    parser.add_argument("--cextra", required=True, help="the stab sweep's extra capacitances, comma-separated")
    parser.add_argument("--model", help="out folder of the model bench runs")
    parser.add_argument("--model-levels", default="levels.txt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    stab_runs = {corner: args.stab for corner in CORNERS}
    try:
        commit = commit_name()
        written = [
            powerup(args.runs, args.out, commit),
            loadsteps(args.runs, args.out, commit),
            linestep(args.linestep, args.out, commit),
            vref_line(args.runs, args.out, commit),
            loopgain(stab_runs, args.out, commit),
        ]
        try:
            expected = [farads(text) for text in args.cextra.split(",")]
        except (ValueError, IndexError) as error:
            raise PlotError(f"--cextra {args.cextra!r} is not a list of capacitances") from error
        path, table = load_capacitance(stab_runs, args.out, commit, expected)
        written.append(path)
        if args.model:
            written.append(trim_transfer(args.model, args.model_levels, args.out, commit))
    except (PlotError, WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    print("phase margin (deg) against extra capacitance on VOUT")
    for corner, name, capacitance, margins in table:
        print(f"{corner} {name}: " + ", ".join(f"{c * 1e12:g} pF {m:.1f}" for c, m in zip(capacitance, margins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
