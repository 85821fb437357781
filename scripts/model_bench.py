#!/usr/bin/env python3
"""Model bench: fits ldo_model at one corner and compares its calibration with the transistors'."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
from waves import WaveError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

FIT_DECK = """\
model fit, closed-loop ldo_analog at 20 uA through every code with done low and high
{includes}
.include ldo_analog.spice

xdut vin 0 vout fb fb vb cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok ldo_analog

* supply ramp, and 20 uA at 1.2 V through a resistor
vsupply vsup 0 pwl(0 0 20u {{vdd}})
rsupply vsup vin 1
rload vout 0 60k

vboot vbsrc 0 0.6
rboot vbsrc vb 10k

* trim, done and comparator clock through buffers on vout, and the second load point
{sources}
rtrim4 t4src t4in 1k
rtrim3 t3src t3in 1k
rtrim2 t2src t2in 1k
rtrim1 t1src t1in 1k
rtrim0 t0src t0in 1k
rdone donesrc donein 1k
rclock clksrc clkin 1k
xbuf4 t4in 0 0 vout vout trim4 sky130_fd_sc_hd__buf_2
xbuf3 t3in 0 0 vout vout trim3 sky130_fd_sc_hd__buf_2
xbuf2 t2in 0 0 vout vout trim2 sky130_fd_sc_hd__buf_2
xbuf1 t1in 0 0 vout vout trim1 sky130_fd_sc_hd__buf_2
xbuf0 t0in 0 0 vout vout trim0 sky130_fd_sc_hd__buf_2
xbufdone donein 0 0 vout vout done sky130_fd_sc_hd__buf_2
xbufclock clkin 0 0 vout vout cmp_clk sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 100n {stop:.9g} uic
wrdata fit.dat {vectors}
.endc
.end
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def includes(env):
    """Models and corner, the leaf cells as signoff gives them, and the kit's standard cells."""
    cells = Path(env["PDK_ROOT"]) / CELLS
    for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return "\n".join(f".include {path}" for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells))


def upper_levels(folder):
    """Copies of the levels above the leaves, with the project's root put into ldo_logic."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ldo_analog.spice", "ldo_top.spice"):
        (folder / name).write_text((ROOT / "spice" / name).read_text())
    logic = (ROOT / "spice" / "ldo_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "ldo_logic.spice").write_text(logic)


def with_includes(deck, lines):
    """A deck from benches/ with the includes after its title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{lines}\n{body}"


def ngspice(folder, deck, output):
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: {errors[0] if errors else 'exit ' + str(result.returncode)}")
    if not (folder / output).is_file():
        raise BenchError(f"ngspice wrote no {output} in {folder}")


def figures_of(text, names, source):
    """Values of the named 'name = number' lines, each present once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{source} prints {match[1]} twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: unreadable {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} prints no {', '.join(missing)}")
    return found


def post(script, folder, names, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *arguments], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} failed: {result.stderr.strip()}")
    return figures_of(result.stdout, names, script)


def run_fit(env, folder):
    upper_levels(folder)
    holds = model_fit.schedule()
    vectors = " ".join(model_fit.VECTORS)
    deck = FIT_DECK.format(includes=includes(env), sources="\n".join(model_fit.sources(holds)),
                           vectors=vectors, stop=holds[-1]["stop"])
    ngspice(folder, deck, "fit.dat")
    return model_fit.fit(model_fit.read_fit(folder / "fit.dat"), holds)


def run_comparator(env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = with_includes((ROOT / "benches" / "cmpos.sp").read_text(), includes(env))
    ngspice(folder, deck, "cmpos.txt")
    return post("post_cmpos.py", folder, ("offset_mv", "kick_mv"))


def run_calibration(env, folder):
    upper_levels(folder)
    deck = (ROOT / "benches" / "cal.sp").read_text()
    deck = deck.replace("$ROOT/spice/ldo_top.spice", "ldo_top.spice").replace("$ROOT", str(ROOT))
    ngspice(folder, with_includes(deck, includes(env)), "calibration.dat")
    return post("post_calibration.py", folder, ("code", "vout_final_v"))


def run_model(folder, parameters):
    """ldo_cal with ldo_model in Icarus, through the cal bench's sequence."""
    image = folder / "ldo_model_cal.vvp"
    build = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "model-image",
                            f"MODEL_IMAGE={image}"], capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"the model testbench does not compile: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), f"+ldo_params={parameters}"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model testbench failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return figures_of(run.stdout, ("code", "vout_v", "margin_mv"), "the model testbench")


def fit_figures(fitted, comparator):
    """Figures of the fitted model that a datasheet quotes."""
    fb_done, vout_done, vout_search = fitted["fb_done"], fitted["vout_done"], fitted["vout_search"]
    codes = len(vout_done)
    return {
        "beta": fitted["beta"],
        "lsb_mv": 1e3 * (vout_done[-1] - vout_done[0]) / (codes - 1),
        "half_lsb_mv": 1e3 * sum(done - search for done, search in zip(vout_done, vout_search)) / codes,
        "tau_us": 1e6 * fitted["tau"],
        "offset_mv": comparator["offset_mv"],
        "kick_mv": comparator["kick_mv"],
        "kick_loop_mv": 1e3 * fitted["kick_loop"],
        "fit_error_mv": 1e3 * max(abs(fb / fitted["beta"] - vout) for fb, vout in zip(fb_done, vout_done)),
    }


def model_figures(model):
    return {"code_model": int(model["code"]), "vout_model_v": model["vout_v"], "margin_mv": model["margin_mv"]}


def comparison(transistor, model):
    return {
        "vout_error_mv": 1e3 * abs(model["vout_v"] - transistor["vout_final_v"]),
        "code_transistor": int(transistor["code"]),
        "vout_transistor_v": transistor["vout_final_v"],
    }


def main():
    # figures are printed as far as the steps got, and a failed step still fails the bench
    result = {}
    status = 0
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        fitted = run_fit(env, folder / "fit")
        comparator = run_comparator(env, folder / "cmpos")
        result.update(fit_figures(fitted, comparator))
        parameters = folder / "ldo_params.txt"
        model_fit.write_parameters(parameters, {
            **fitted, "offset": 1e-3 * comparator["offset_mv"], "kick": 1e-3 * comparator["kick_mv"]})
        model = run_model(folder, parameters)
        result.update(model_figures(model))
        transistor = run_calibration(env, folder / "cal")
        result = {**comparison(transistor, model), **result}
    except (BenchError, FitError, WaveError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        status = 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
