#!/usr/bin/env python3
"""Sweeps of ldo_model over its fits at tt, slow and fast, recorded in doc/model_sweep.md."""
import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ldo.toml"
CORNERS = ("tt", "slow", "fast")
CODES = 32
SAMPLES = 1000
SEED = 1
VOUT_TARGET = 1.2
BAND = 0.03
COMMAND = "make model-sweep"
BENCH_FIGURES = ("code_model", "code_transistor", "vout_model_v", "vout_transistor_v", "vout_error_mv",
                 "fit_error_mv", "temp_error_mv", "override_error_mv", "margin_mv", "decision_error_mv", "iref_na",
                 "beta", "lsb_mv", "ea_offset_mv", "ea_gain", "tau_us", "offset_mv", "kick_mv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SweepError(Exception):
    pass


def draw_offsets(nominal, sigma, count=SAMPLES, seed=SEED):
    """Comparator offsets in volts, normal about the fitted one, from a fixed seed."""
    return nominal + sigma * np.random.default_rng(seed).standard_normal(count)


def comparator_sigma(runs):
    """1 sigma of the offset over the cmpos mismatch samples, in mV, and the number of samples."""
    offsets = []
    for log in sorted(Path(runs).glob("spec/cmpos/*_sample_*/post.log")):
        match = re.search(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise SweepError(f"{log} holds no offset")
        offsets.append(float(match[1]))
    if len(offsets) < 2:
        raise SweepError(f"{len(offsets)} comparator samples in {runs}, too few for a sigma")
    return float(np.std(offsets, ddof=1)), len(offsets)


def bench_figures(text):
    """The model bench's figures from its command log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise SweepError(f"the model bench printed no {', '.join(missing)}")
    return found


def read_sweep(text, offsets):
    """Transfer and spread lines of the sweep testbench, each code and offset exactly once."""
    transfer, spread = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("transfer", "spread"):
            continue
        try:
            if words[0] == "transfer" and len(words) == 3:
                code = int(words[1])
                if code in transfer or not 0 <= code < CODES:
                    raise ValueError
                transfer[code] = float(words[2])
            elif words[0] == "spread" and len(words) == 5:
                index = int(words[1])
                if index in spread:
                    raise ValueError
                spread[index] = (float(words[2]), int(words[3]), float(words[4]))
            else:
                raise ValueError
        except ValueError:
            raise SweepError(f"bad line from the sweep testbench: {line}") from None
    if sorted(transfer) != list(range(CODES)):
        raise SweepError(f"the transfer holds {len(transfer)} of {CODES} codes")
    if sorted(spread) != list(range(len(offsets))):
        raise SweepError(f"the spread holds {len(spread)} of {len(offsets)} offsets")
    for index, offset in enumerate(offsets):
        if abs(spread[index][0] - offset) > 1e-9 + 1e-5 * abs(offset):
            raise SweepError(f"offset {index} came back as {spread[index][0]}, not {offset}")
    codes = np.array([spread[index][1] for index in range(len(offsets))])
    vouts = np.array([spread[index][2] for index in range(len(offsets))])
    return [transfer[code] for code in range(CODES)], codes, vouts


def spread_statistics(codes, vouts):
    """Calibrated VOUT error over the spread, in mV and %, with the codes reached."""
    errors = 1e3 * (np.asarray(vouts) - VOUT_TARGET)
    if errors.size == 0:
        raise SweepError("an empty spread")
    worst = errors[np.argmax(np.abs(errors))]
    return {
        "count": int(errors.size),
        "mean_mv": float(errors.mean()),
        "sigma_mv": float(errors.std(ddof=1)) if errors.size > 1 else 0.0,
        "least_mv": float(errors.min()),
        "greatest_mv": float(errors.max()),
        "worst_pct": float(100 * worst / (1e3 * VOUT_TARGET)),
        "in_band": int(np.sum(np.abs(errors) <= 1e3 * BAND * VOUT_TARGET)),
        "codes": dict(sorted(Counter(int(code) for code in codes).items())),
    }


def run(command, log, cwd=ROOT):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def fitted_corners(runs):
    """Parameter file and figures of each corner of the model bench, or the reason it has none."""
    corners = {}
    for corner in CORNERS:
        folder = Path(runs) / "spec" / "model" / corner
        try:
            log = (folder / "command.log").read_text()
            corners[corner] = {"parameters": folder / "ldo_params.txt", "figures": bench_figures(log)}
            if not corners[corner]["parameters"].is_file():
                raise SweepError("no parameter file")
        except (OSError, SweepError) as error:
            corners[corner] = {"failure": f"model bench: {error}"}
    return corners


def model_sweep(image, folder, parameters, offsets):
    offsets_file = folder / "offsets.txt"
    np.savetxt(offsets_file, offsets, fmt="%.6e")
    result = subprocess.run(["vvp", "-n", str(image), f"+ldo_params={parameters}", f"+offsets={offsets_file}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"the sweep testbench failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_sweep(result.stdout, offsets)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(commit, sigma, corners):
    done = [corner for corner in CORNERS if "failure" not in corners[corner]]
    text = [
        "# Model sweep",
        "",
        f"Generated by scripts/model_sweep.py through `{COMMAND}` at commit {commit}. Do not edit it by hand.",
        "",
        "ldo_model is fitted by the model bench at each corner from simulations of its blocks (ldo_core with vref "
        "held, ldo_vref fed by an ideal current, the divider of ldo_pass, ldo_ea with ldo_pass in open loop, and "
        "ldo_cmp), and then run in Icarus. The first table compares the model with the transistors: its "
        "calibration with the cal bench's transistor calibration of ldo_top, its VOUT at every code with a "
        "closed-loop run of ldo_analog, its VOUT at 0 C and 70 C on the code of a calibration at 27 C, and "
        "its VOUT at the codes that the tester's override forces on ldo_top after the transistor calibration. "
        "The second gives the fitted block parameters. The other tables come from the model alone.",
        "",
        "## Fit at each corner",
        "",
    ]
    rows, blocks = [], []
    for corner in CORNERS:
        if "failure" in corners[corner]:
            rows.append([corner] + [corners[corner]["failure"]] + [""] * 9)
            blocks.append([corner] + [corners[corner]["failure"]] + [""] * 6)
            continue
        figures = corners[corner]["figures"]
        rows.append([corner, int(figures["code_model"]), int(figures["code_transistor"]),
                     f"{figures['vout_model_v']:.4f}", f"{figures['vout_transistor_v']:.4f}",
                     f"{figures['vout_error_mv']:.3f}", f"{figures['fit_error_mv']:.3f}",
                     f"{figures['temp_error_mv']:.3f}", f"{figures['override_error_mv']:.3f}",
                     f"{figures['margin_mv']:.3f}",
                     f"{figures['decision_error_mv']:.3f}"])
        blocks.append([corner, f"{figures['iref_na']:.2f}", f"{figures['lsb_mv']:.2f}", f"{figures['beta']:.5f}",
                       f"{figures['ea_offset_mv']:.3f}", f"{figures['ea_gain']:.0f}", f"{figures['tau_us']:.2f}",
                       f"{figures['offset_mv']:.3f}", f"{figures['kick_mv']:.2f}"])
    text += [table(["Corner", "Code, model", "Code, transistors", "VOUT, model (V)", "VOUT, transistors (V)",
                    "Calibrated error (mV)", "Worst code error (mV)", "Error at 0 and 70 C (mV)",
                    "Override error (mV)",
                    "Smallest decision margin at fb (mV)", "Model's fb error at the decisions (mV)"], rows), ""]
    text += [table(["Corner", "Iref (nA)", "LSB at VOUT (mV)", "beta", "EA offset (mV)", "EA gain", "tau (us)",
                    "Comparator offset (mV)", "Kick (mV)"], blocks), ""]

    text += ["## Trim transfer", "",
             "VOUT of the model at every code forced through the tester's override, which inserts the half-LSB "
             "segment as done does, at 20 uA (60 kOhm), settled.", ""]
    rows = [[code] + [f"{corners[corner]['transfer'][code]:.4f}" if "transfer" in corners[corner] else "failed"
                      for corner in CORNERS] for code in range(CODES)]
    text += [table(["Code"] + [f"VOUT at {corner} (V)" for corner in CORNERS], rows), ""]

    text += ["## Calibration over the comparator's offset", ""]
    if sigma is None:
        text += ["The comparator's mismatch run failed, so no spread was run.", ""]
    else:
        value, samples = sigma
        text += [f"Each corner ran the whole search of ldo_cal around the model {SAMPLES} times, once for each "
                 f"comparator offset drawn with seed {SEED} from a normal distribution about that corner's fitted "
                 f"offset. Its 1 sigma of {value:.3f} mV is that of `signoff sim {CONFIG} cmpos --corner tt "
                 f"--samples {samples}`, and is used at slow and fast as well. The error is calibrated VOUT "
                 f"less 1.2 V, read as the cal bench reads it.", ""]
        rows = []
        for corner in CORNERS:
            if "spread" not in corners[corner]:
                rows.append([corner, corners[corner].get("failure", "failed")] + [""] * 6)
                continue
            stats = corners[corner]["spread"]
            codes = ", ".join(f"{code}: {count}" for code, count in stats["codes"].items())
            rows.append([corner, f"{stats['mean_mv']:.2f}", f"{stats['sigma_mv']:.2f}", f"{stats['least_mv']:.2f}",
                         f"{stats['greatest_mv']:.2f}", f"{stats['worst_pct']:.3f}",
                         f"{stats['in_band']} of {stats['count']}", codes])
        text += [table(["Corner", "Mean error (mV)", "1 sigma (mV)", "Least (mV)", "Greatest (mV)",
                        "Worst (%)", "Within 3%", "Codes reached"], rows), ""]
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--jobs", default="2")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failed = False

    # block fits and the comparator's mismatch, from transistor simulations
    status = run(["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", args.jobs,
                  "--out", str(out / "model")], out / "model.log")
    failed |= status != 0
    corners = fitted_corners(out / "model")
    status = run(["signoff", "sim", CONFIG, "cmpos", "--corner", "tt", "--samples", "10", "-j", args.jobs,
                  "--out", str(out / "cmpos")], out / "cmpos.log")
    sigma = None
    try:
        if status != 0:
            raise SweepError(f"the comparator's mismatch run failed, see {out / 'cmpos.log'}")
        sigma = comparator_sigma(out / "cmpos")
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        failed = True

    image = out / "ldo_model_sweep_tb.vvp"
    if run(["make", "-s", "--no-print-directory", "model-image", "MODEL_TB=ldo_model_sweep_tb",
            f"MODEL_IMAGE={image}"], out / "compile.log") != 0:
        print(f"model_sweep: the sweep testbench does not compile, see {out / 'compile.log'}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        record = corners[corner]
        if "failure" in record:
            print(f"model_sweep: {corner}: {record['failure']}", file=sys.stderr)
            failed = True
            continue
        folder = out / "sweep" / corner
        folder.mkdir(parents=True, exist_ok=True)
        nominal = 1e-3 * record["figures"]["offset_mv"]
        offsets = draw_offsets(nominal, 1e-3 * sigma[0]) if sigma else np.array([nominal])
        try:
            transfer, codes, vouts = model_sweep(image, folder, record["parameters"], offsets)
            record["transfer"] = transfer
            if sigma:
                record["spread"] = spread_statistics(codes, vouts)
        except SweepError as error:
            record["failure"] = str(error)
            print(f"model_sweep: {corner}: {error}", file=sys.stderr)
            failed = True

    describe = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    commit = describe.stdout.strip()
    if describe.returncode != 0 or not commit:
        print("model_sweep: git describe names no commit", file=sys.stderr)
        commit, failed = "unknown", True
    Path(ROOT / args.doc).write_text(render(commit, sigma, corners))
    print(f"model_sweep: wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
