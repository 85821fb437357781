#!/usr/bin/env python3
"""Model bench: fits ldo_model block by block at one corner and checks it against the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import res_tc  # noqa: E402
from model_fit import FitError  # noqa: E402
from waves import WaveError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# temperatures of the block fits and of the check after a calibration at 27 C
FIT_TEMPS = (0.0, 27.0, 70.0)
CALIBRATION_TEMP = 27.0
CHECK_TEMPS = (0.0, 70.0)

# after the calibration the low-power mode runs from the settled VOUT: lp_en takes two clock edges
# to reach the window counter, whose first window lasts two more, and lp_en falls once the second
# sleep has begun
CLOCK_HZ = 32768.0
LP_PERIOD_CYCLES = 32
LP_RUN_CYCLES = LP_PERIOD_CYCLES + 6
LP_PERIODIC = 1e-3

# then the tester forces a code beside the found one, 0, 16 and 31, and hands back with test_code
# left at 31. Each code is held for OVERRIDE_TAUS of the fitted loop time constant, because a step
# of 200 mV slews and rings for several times longer than a small step settles. The fitted time
# constant is the loop's alone: vref also settles through the core's filter and the soft start's
# capacitor, a tail of about 13 us at tt that the model leaves out, and with holds of 25 loop time
# constants (64 us) VOUT still moved by 1.2 mV at the end of a hold, so no hold is under 120 us.
OVERRIDE_CODES = (0, 16, 31)
OVERRIDE_TAUS = 25
OVERRIDE_HOLD_MIN = 120e-6
OVERRIDE_SETTLED = 0.5e-3

# ngspice puts a time into a stop command with six digits, which can end a run a few ns short,
# so the record goes on this much after the hand-back's hold
RECORD_TAIL = 2e-6
TOP_TESTER_PORTS = ("test_en", "test_code4", "test_code3", "test_code2", "test_code1", "test_code0", "lp_en")

OVERRIDE_VECTORS = ["v(vout)", "v(done)", "v(vb)", "i(vsupply)", "v(trim4)", "v(trim3)", "v(trim2)",
                    "v(trim1)", "v(trim0)", "v(xdut.ea_sleep)", "v(xdut.cmp_clk)"]

CONTROL_HEAD = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# ldo_ref is read from the extracted core, whose vref is held at 0 V: the diode and
# ladder then draw nothing, and the cascoded output copy hardly notices the 0.6 V it
# loses. The amplifier loads ibias as it does in the circuit.
CORE_DECK = """\
model fit, reference current of ldo_core with vref held
{includes}

xcore vin vout 0 0 0 0 0 0 done vref ibias ldo_core
xea vinea 0 eain eain eagate eaout biasd 0 ldo_ea

vsupply vin 0 {supply}
vsupplyea vinea 0 {vdd}
vhold vref 0 0
vvout vout 0 {high}
veaout eaout 0 {high}
veain eain 0 {vref_point}
vdone done 0 pwl(0 0 {done_at} 0 {done_edge} {high})
vbias ibias biasd 0

{control}
{runs}
.endc
.end
"""

VREF_DECK = """\
model fit, ldo_vref fed by an ideal current
{header}
.include {vref_netlist}

xvref vref vout 0 vt4n vt3n vt2n vt1n vt0n donen ldo_vref
iin 0 vref 75n
vvout vout 0 {high}
vt4 vt4n 0 0
vt3 vt3n 0 0
vt2 vt2n 0 0
vt1 vt1n 0 0
vt0 vt0n 0 0
vdone donen 0 0

{control}
{runs}
.endc
.end
"""

DIVIDER_DECK = """\
model fit, divider of ldo_pass with vout held and the pass device off
{includes}

xpass vin vout 0 vin fb ldo_pass
vsupply vin 0 {vdd}
vvout vout 0 {vout_point}

{control}
op
echo divider $&v(vout) $&v(fb) $&i(vvout)
.endc
.end
"""

# vout is held at 2*vref + shift, and the sweep finds the fb at which the pass device
# carries exactly the load, which is where the open loop would sit at that vout
AMPLIFIER_DECK = """\
model fit, ldo_ea with ldo_pass, loop open and vout held
{includes}

xea vin 0 vref fbin gate vout ibias 0 ldo_ea
xpass vin vout 0 gate fb ldo_pass

vsupply vin 0 {vdd}
vrefsrc vref 0 {vref_point}
vdiff fbin vref 0
iib vin ibias {ibias:.6g}
iload vout 0 {iload:.6g}
evout vhalf 0 vref 0 2
vshift vheld vhalf 0
vam vout vheld 0

* the soft start and the wake latch are guided to their running state, since
* a gmin homotopy from nowhere overflowed a resistor body on the way there
.nodeset v(xea.softstart)={vdd} v(xea.unbiased)=0 v(xea.vrefsoft)={vref_point} v(xea.enable)={vdd}

{control}
{runs}
.endc
.end
"""

LOOP_DECK = """\
model fit, loop gain of ldo_ea with ldo_pass at the fit's operating point
{includes}

xea vin 0 vref fbin gate vout ibias 0 ldo_ea
xpass vin vout 0 gate fb ldo_pass

vsupply vin 0 {vdd}
vrefsrc vref 0 {vref_point}
vfb fbin 0 dc {fb:.9g} ac 1
iib vin ibias {ibias:.6g}
rload vout 0 {rload:g}

* the soft start and the wake latch are guided to their running state, since
* a gmin homotopy from nowhere overflowed a resistor body on the way there
.nodeset v(xea.softstart)={vdd} v(xea.unbiased)=0 v(xea.vrefsoft)={vref_point} v(xea.enable)={vdd}

{control}
op
echo point $&v(vout)
ac dec 20 100 10meg
wrdata loop.dat real(v(fb)) imag(v(fb))
.endc
.end
"""

CHECK_DECK = """\
model check, closed-loop ldo_analog at 20 uA
{includes}
.include ldo_analog.spice

xdut vin 0 vout fb fb vb cmp_clk cmp trim4 trim3 trim2 trim1 trim0 done vin_ok 0 ldo_analog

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
wrdata check.dat {vectors}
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


def includes(env, header=None, netlist=None):
    """Models and corner, the leaf cells as signoff gives them, and the kit's standard cells."""
    cells = Path(env["PDK_ROOT"]) / CELLS
    paths = (header or env["SIGNOFF_HEADER"], netlist or env["SIGNOFF_NETLIST"], cells)
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return "\n".join(f".include {path}" for path in paths)


def corner_conditions(header):
    """Supply and temperature of the corner, from signoff's header."""
    text = Path(header).read_text()
    temps = TEMPERATURE.findall(text)
    supply = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(temps) != 1 or len(supply) != 1:
        raise BenchError(f"{header} names {len(temps)} temperatures and {len(supply)} supplies, not one each")
    try:
        return float(supply[0]), float(temps[0])
    except ValueError:
        raise BenchError(f"{header}: unreadable supply or temperature") from None


def header_at(env, folder, temp):
    """A copy of the header at another temperature."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    path = folder / f"header_{temp:g}.spice"
    path.write_text(TEMPERATURE.sub(f".temp {temp:g}", text))
    return path


def scaled_netlist(env, folder, temp):
    """A copy of the cells with every res_xhigh_po body scaled for temp, and the scale."""
    text, count = res_tc.scale_netlist(Path(env["SIGNOFF_NETLIST"]).read_text(), temp)
    path = folder / f"cells_tc_{temp:g}.spice"
    path.write_text(text)
    return path, res_tc.factor(temp)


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


def log_errors(text):
    """Error lines of an ngspice log. An overflow that dynamic gmin stepping meets on
    its way to an operating point is left out when ngspice reports that stepping
    failed and another stepping then completed, since the point is then solved."""
    lines = text.splitlines()
    errors = []
    for number, line in enumerate(lines):
        if not re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            continue
        if re.search(r"out of range for \^", line):
            after = lines[number + 1:number + 8]
            failed = any("Dynamic gmin stepping failed" in later for later in after)
            solved = any(re.search(r"(gmin|source) stepping completed", later) for later in after)
            if failed and solved:
                continue
        errors.append(line)
    return errors


def ngspice(folder, deck, outputs, name="run"):
    if isinstance(outputs, str):
        raise BenchError(f"outputs of {name} must be a list of file names, not '{outputs}'")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: {errors[0] if errors else 'exit ' + str(result.returncode)}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice wrote no {output} in {folder}")
    return text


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


def echoed(text, word, count):
    """Numbers of the one echo line that starts with word."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [word]]
    if len(lines) != 1 or len(lines[0]) != count + 1:
        raise BenchError(f"ngspice printed {len(lines)} '{word}' lines, not one of {count} numbers")
    try:
        return [float(value) for value in lines[0][1:]]
    except ValueError:
        raise BenchError(f"unreadable '{word}' line") from None


def printed(text, names):
    """Values of the control section's 'name = number' print lines, each present once; the codes are integers."""
    found = {}
    for name in names:
        lines = [line.split() for line in text.splitlines() if line.split()[:2] == [name, "="]]
        if len(lines) != 1 or len(lines[0]) != 3:
            raise BenchError(f"ngspice printed {len(lines)} '{name} =' lines, not one")
        try:
            found[name] = float(lines[0][2])
        except ValueError:
            raise BenchError(f"unreadable '{name}' line") from None
    for name in ("found", "beside"):
        if name in found:
            if found[name] != round(found[name]):
                raise BenchError(f"{name} is {found[name]}, not a code")
            found[name] = int(found[name])
    return found


def post(script, folder, names, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *arguments], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} failed: {result.stderr.strip()}")
    return figures_of(result.stdout, names, script)


# ---------------------------------------------------------------- block fits

def fit_temps(temp_fit):
    return sorted(set(FIT_TEMPS) | {temp_fit})


def run_core(env, folder, vdd, temp_fit):
    """Iref, ibias, the bleed and the core's supply currents at each temperature, plain and scaled."""
    def deck(netlist, temps):
        runs = []
        for temp in temps:
            runs += [f"option temp={temp:g}", "tran 200n 500u uic",
                     f"wrdata core_{temp:g}.dat {' '.join(model_fit.CORE_VECTORS)}"]
        return CORE_DECK.format(includes=includes(env, netlist=netlist), supply=model_fit.core_supply(vdd),
                                vdd=vdd, high=model_fit.HIGH, vref_point=model_fit.VREF_POINT,
                                done_at=model_fit.CORE_DONE_AT, done_edge=model_fit.CORE_DONE_AT + 10e-9,
                                control=CONTROL_HEAD, runs="\n".join(runs))

    temps = fit_temps(temp_fit)
    plain = folder / "core"
    ngspice(plain, deck(None, temps), [f"core_{temp:g}.dat" for temp in temps])
    runs = {temp: model_fit.core_currents(plain / f"core_{temp:g}.dat") for temp in temps}
    scaled = {}
    for temp in CHECK_TEMPS:
        part = folder / f"core_tc_{temp:g}"
        part.mkdir(parents=True, exist_ok=True)
        netlist, scale = scaled_netlist(env, part, temp)
        ngspice(part, deck(netlist, [temp]), [f"core_{temp:g}.dat"])
        scaled[temp] = (scale, model_fit.core_currents(part / f"core_{temp:g}.dat"))
    return model_fit.fit_reference(runs, scaled, vdd, temp_fit)


def run_vref(env, folder, reference, temp_fit):
    """Ladder segments with their switches and the diode's Vgs, from ldo_vref's schematic."""
    netlist = ROOT / "spice" / "ldo_vref.spice"
    source = model_fit.diode_source(netlist.read_text())
    iref_by_temp = reference["iref_by_temp"]
    lines = model_fit.vref_control(iref_by_temp, temp_fit, source)
    deck = VREF_DECK.format(header=f".include {env['SIGNOFF_HEADER']}", vref_netlist=netlist,
                            high=model_fit.HIGH, control=CONTROL_HEAD, runs="\n".join(lines))
    part = folder / "vref"
    temps = sorted(iref_by_temp)
    text = ngspice(part, deck, [f"diode_{temp:g}_{code}.dat" for temp in temps for code in model_fit.DIODE_CODES])
    resistances = model_fit.read_ladder(text, iref_by_temp[temp_fit])
    ladder = model_fit.fit_ladder(resistances, iref_by_temp[temp_fit])
    vs_ref = reference["iref"] * resistances[("bit4", model_fit.HIGH)]
    diode = model_fit.fit_diode(model_fit.read_diode(part, temps, source), temp_fit, reference["iref"], vs_ref)
    return {**ladder, **diode}


def run_divider(env, folder, vdd):
    text = ngspice(folder / "divider", DIVIDER_DECK.format(includes=includes(env), vdd=vdd,
                                                           vout_point=model_fit.VOUT_POINT, control=CONTROL_HEAD), [])
    vout, fb, current = echoed(text, "divider", 3)
    return model_fit.fit_divider(vout, fb, -current)


def amplifier_deck(env, vdd, ibias, runs, iload=model_fit.ILOAD):
    return AMPLIFIER_DECK.format(includes=includes(env), vdd=vdd, vref_point=model_fit.VREF_POINT, ibias=ibias,
                                 iload=iload, control=CONTROL_HEAD, runs="\n".join(runs))


def run_amplifier(env, folder, vdd, reference, temp_fit):
    """Offset, common-mode term, gain, output resistance and settling of ldo_ea with ldo_pass."""
    part = folder / "amplifier"
    ibias_by_temp = reference["ibias_by_temp"]
    span, step = model_fit.COARSE_SPAN, model_fit.COARSE_STEP
    coarse = [f"option temp={temp_fit:g}",
              f"dc vdiff {-span:.6g} {span + step / 2:.6g} {step:.6g}", "wrdata coarse.dat i(vam)"]
    ngspice(part, amplifier_deck(env, vdd, ibias_by_temp[temp_fit], coarse), ["coarse.dat"], "coarse")
    table = read_table(part / "coarse.dat", ["i(vam)"])
    centre = model_fit.crossing(table["time"], table["i(vam)"])

    span, step = model_fit.FINE_SPAN, model_fit.FINE_STEP
    levels = model_fit.vref_levels(vdd)
    outer = f"vrefsrc {levels[0]:.9g} {levels[-1] + 0.5 * (levels[1] - levels[0]):.9g} {levels[1] - levels[0]:.9g}"
    sweep = f"dc vdiff {centre - span:.6g} {centre + span + step / 2:.6g} {step:.6g}"
    runs = [f"option temp={temp_fit:g}"]
    for index, shift in enumerate(model_fit.VOUT_SHIFTS):
        runs += [f"alter vshift dc={shift:g}", f"{sweep} {outer}", f"wrdata grid_{index}.dat i(vam)"]
    runs += ["alter vshift dc=0", f"alter iload dc={model_fit.ILOAD + model_fit.LOAD_STEP:.6g}", sweep,
             "wrdata load.dat i(vam)", f"alter iload dc={model_fit.ILOAD:.6g}"]
    wide = f"dc vdiff {centre - 4 * span:.6g} {centre + 4 * span + step / 2:.6g} {step:.6g}"
    for temp in sorted(ibias_by_temp):
        runs += [f"option temp={temp:g}", f"alter iib dc={ibias_by_temp[temp]:.6g}", wide,
                 f"wrdata temp_{temp:g}.dat i(vam) i(vsupply)"]
    ngspice(part, amplifier_deck(env, vdd, ibias_by_temp[temp_fit], runs), ["load.dat"], "fine")

    points = []
    for index, shift in enumerate(model_fit.VOUT_SHIFTS):
        table = model_fit.read_nested(part / f"grid_{index}.dat", ["i(vam)"])
        sweeps = model_fit.split_sweeps(table, "i(vam)", len(levels))
        for vref, (diff, current) in zip(levels, sweeps):
            at = model_fit.crossing(diff, current)
            points.append((vref, 2 * vref + shift, vref + at))
    temp_points = {}
    for temp in sorted(ibias_by_temp):
        table = read_table(part / f"temp_{temp:g}.dat", ["i(vam)", "i(vsupply)"])
        at = model_fit.crossing(table["time"], table["i(vam)"])
        temp_points[temp] = model_fit.VREF_POINT + at
        if temp == temp_fit:
            quiescent = -float(np.interp(at, table["time"], table["i(vsupply)"])) - model_fit.ILOAD
    table = read_table(part / "load.dat", ["i(vam)"])
    fb_load = model_fit.VREF_POINT + model_fit.crossing(table["time"], table["i(vam)"])
    fb_point = temp_points[temp_fit]
    amplifier = model_fit.fit_amplifier(points, temp_points, ((model_fit.ILOAD, fb_point),
                                        (model_fit.ILOAD + model_fit.LOAD_STEP, fb_load)), temp_fit)

    loop = folder / "loop"
    text = ngspice(loop, LOOP_DECK.format(includes=includes(env), vdd=vdd, vref_point=model_fit.VREF_POINT,
                                          fb=fb_point, ibias=ibias_by_temp[temp_fit],
                                          rload=model_fit.VOUT_POINT / model_fit.ILOAD, control=CONTROL_HEAD),
                   ["loop.dat"])
    (point,) = echoed(text, "point", 1)
    if abs(point - model_fit.VOUT_POINT) > 0.05:
        raise FitError(f"the loop's operating point sits at {point:.3f} V, not {model_fit.VOUT_POINT} V")
    table = read_table(loop / "loop.dat", ["real(v(fb))", "imag(v(fb))"])
    gain = -(table["real(v(fb))"] + 1j * table["imag(v(fb))"])
    return {**amplifier, "tau": model_fit.loop_tau(table["time"], gain), "ea_quiescent": quiescent}


def run_comparator(env, folder):
    part = folder / "cmpos"
    deck = with_includes((ROOT / "benches" / "cmpos.sp").read_text(), includes(env))
    ngspice(part, deck, ["cmpos.txt"])
    figures = post("post_cmpos.py", part, ("offset_mv", "kick_mv"))
    data = np.loadtxt(part / "cmpos.txt")
    time, inp, clock = data[:, 0], data[:, 1], data[:, 5]
    rising = np.flatnonzero((clock[:-1] < 0.6) & (clock[1:] >= 0.6))
    if rising.size < 2:
        raise FitError("the comparator bench has fewer than two clock edges")
    edge = float(time[rising[len(rising) // 2] + 1])
    _, tau_kick = model_fit.kick_recovery(time, inp, edge, 4e-6)
    return {"offset": 1e-3 * figures["offset_mv"], "kick": 1e-3 * figures["kick_mv"], "tau_kick": tau_kick}


def fit_parameters(env, folder):
    vdd, temp_fit = corner_conditions(env["SIGNOFF_HEADER"])
    reference = run_core(env, folder, vdd, temp_fit)
    vref = run_vref(env, folder, reference, temp_fit)
    divider = run_divider(env, folder, vdd)
    amplifier = run_amplifier(env, folder, vdd, reference, temp_fit)
    comparator = run_comparator(env, folder)
    parameters = {
        **reference, **vref, **divider, **amplifier, **comparator,
        "temp_fit": temp_fit, "tc1": res_tc.TC1, "tc2": res_tc.TC2,
        "vref_point": model_fit.VREF_POINT, "vout_point": model_fit.VOUT_POINT, "iload_fit": model_fit.ILOAD,
    }
    common = reference["core_done"] + amplifier["ea_quiescent"]
    parameters["iq_done"] = common
    parameters["iq_search"] = common + reference["core_search"] - reference["core_done"]
    return parameters


# ---------------------------------------------------------------- checks

def run_check(env, folder, holds, name, header=None, netlist=None):
    upper_levels(folder)
    vectors = " ".join(model_fit.VECTORS)
    deck = CHECK_DECK.format(includes=includes(env, header, netlist), sources="\n".join(model_fit.sources(holds)),
                             vectors=vectors, stop=holds[-1]["stop"])
    ngspice(folder, deck, ["check.dat"], name)
    return model_fit.read_check(folder / "check.dat")


def replace_once(text, old, new, source):
    if text.count(old) != 1:
        raise BenchError(f"{source} holds '{old.strip()}' {text.count(old)} times, not once")
    return text.replace(old, new)


def subckt_ports(text, name):
    """Ports of a subcircuit, with its continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise BenchError(f"no subcircuit {name}")


def tester_instance(line, ports):
    """The calibration bench's ldo_top instance with the tester's pins on nets of their own names."""
    words = line.split()
    if len(words) != len(ports) + 2 or words[-1] != "ldo_top":
        raise BenchError(f"'{line}' does not match the {len(ports)} ports of ldo_top")
    for port in TOP_TESTER_PORTS:
        index = ports.index(port) + 1
        if words[index] != "0":
            raise BenchError(f"the calibration bench drives {port} from {words[index]}, not ground")
        words[index] = port
    return " ".join(words)


def spice_number(text):
    scales = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise BenchError(f"unreadable number '{text}'")
    try:
        return float(match[1]) * scales.get(match[2], 1.0)
    except ValueError:
        raise BenchError(f"unreadable number '{text}'") from None


def code_levels(code):
    return [f"alter vtest_code{bit} dc = {model_fit.HIGH * (code >> bit & 1):g}" for bit in range(4, -1, -1)]


def tester_control(hold):
    """Control lines that follow the calibration: the low-power mode, then the override and the hand-back."""
    found = " + ".join(f"{1 << bit}*(v(trim{bit})[last] gt v(vout)[last]/2)" for bit in range(4, -1, -1))
    lines = ["let last = length(time) - 1", f"let found = {found}",
             "let beside = found + 1 - 2*((found eq 15) + (found eq 30) + (found eq 31))",
             "let lp_start = time[last]", f"let override_start = lp_start + {LP_RUN_CYCLES / CLOCK_HZ:.9g}",
             "set numdgt=12", "print found beside lp_start override_start"]
    lines += [f"let beside{bit} = {model_fit.HIGH:g}*(floor(beside/{1 << bit}) - 2*floor(beside/{2 << bit}))"
              for bit in range(4, -1, -1)]

    steps = [[f"alter vlp_en dc = {model_fit.HIGH:g}"], ["alter vlp_en dc = 0"]
             + [f"alter vtest_code{bit} dc = $&beside{bit}" for bit in range(4, -1, -1)]
             + [f"alter vtest_en dc = {model_fit.HIGH:g}"]]
    steps += [code_levels(code) for code in OVERRIDE_CODES]
    steps.append(["alter vtest_en dc = 0"])
    ends = ["override_start"] + [f"override_start + {index * hold:.9g}" for index in range(1, len(steps) - 1)]
    ends.append(f"override_start + {(len(steps) - 1) * hold + RECORD_TAIL:.9g}")
    for index, (step, end) in enumerate(zip(steps, ends)):
        lines += ["delete all", *step, f"let step_{index} = {end}", f"stop when time = $&step_{index}", "resume"]
    lines += [f"wrdata tester.dat {' '.join(OVERRIDE_VECTORS)}"]
    return lines


def tester_sources():
    lines = ["* low-power mode and tester override, altered in the control section after the calibration"]
    for port in TOP_TESTER_PORTS:
        lines += [f"v{port} {port}_src 0 dc 0", f"r{port} {port}_src {port} 1k"]
    return lines


def calibration_deck(hold):
    """The cal bench's deck, its calibration unchanged, followed by the low-power mode and the override."""
    deck = (ROOT / "benches" / "cal.sp").read_text()
    stimulus = (ROOT / "benches" / "calibration.inc").read_text()
    ports = subckt_ports((ROOT / "spice" / "ldo_top.spice").read_text(), "ldo_top")

    instance = [line for line in stimulus.splitlines() if line.split()[:1] == ["xdut"]]
    if len(instance) != 1:
        raise BenchError(f"calibration.inc holds {len(instance)} ldo_top instances, not one")
    stimulus = replace_once(stimulus, instance[0] + "\n",
                            "\n".join([tester_instance(instance[0], ports), "", *tester_sources()]) + "\n",
                            "calibration.inc")
    saves = [line for line in stimulus.splitlines() if line.split()[:1] == ["save"]]
    if len(saves) != 1:
        raise BenchError(f"calibration.inc holds {len(saves)} save lines, not one")
    extra = [vector for vector in OVERRIDE_VECTORS if vector not in saves[0].split()]
    stimulus = replace_once(stimulus, saves[0] + "\n", f"{saves[0]} {' '.join(extra)}\n", "calibration.inc")

    transient = re.findall(r"^tran\s+(\S+)\s+(\S+)\s+uic$", stimulus, re.MULTILINE)
    if len(transient) != 1:
        raise BenchError("calibration.inc holds no single 'tran STEP STOP uic' line")
    step, stop = transient[0]
    longer = spice_number(stop) + (len(OVERRIDE_CODES) + 2) * hold + RECORD_TAIL + LP_RUN_CYCLES / CLOCK_HZ
    stimulus = replace_once(stimulus, f"tran {step} {stop} uic", f"tran {step} {longer:.6g} uic", "calibration.inc")

    written = [line for line in stimulus.splitlines() if line.startswith("wrdata calibration.dat")]
    if len(written) != 1:
        raise BenchError("calibration.inc writes calibration.dat other than once")
    stimulus = replace_once(stimulus, written[0] + "\n",
                            "\n".join([written[0], "", *tester_control(hold)]) + "\n", "calibration.inc")

    deck = replace_once(deck, ".include $ROOT/benches/calibration.inc\n", stimulus, "cal.sp")
    return deck.replace("$ROOT/spice/ldo_top.spice", "ldo_top.spice").replace("$ROOT", str(ROOT))


def run_calibration(env, folder, tau):
    """The cal bench's calibration of ldo_top, with the low-power mode and the override after it."""
    upper_levels(folder)
    hold = max(OVERRIDE_TAUS * tau, OVERRIDE_HOLD_MIN)
    text = ngspice(folder, with_includes(calibration_deck(hold), includes(env)),
                   ["calibration.dat", "tester.dat"])
    points = printed(text, ("found", "beside", "lp_start", "override_start"))
    figures = post("post_calibration.py", folder, ("code", "vout_final_v"))
    return figures, {"found": points["found"], "beside": points["beside"], "lp_start": points["lp_start"],
                     "start": points["override_start"], "hold": hold, "record": tester_record(folder / "tester.dat")}


# ---------------------------------------------------------------- override and low-power mode

def tester_record(path):
    table = read_table(path, OVERRIDE_VECTORS)
    return {"time": table["time"], "vout": table["v(vout)"], "done": table["v(done)"], "vboot": table["v(vb)"],
            "isupply": -table["i(vsupply)"], "trim": [table[f"v(trim{bit})"] for bit in range(4, -1, -1)],
            "sleep": table["v(xdut.ea_sleep)"], "clock": table["v(xdut.cmp_clk)"]}


def override_holds(found, beside, start, hold):
    """The forced codes and the hand-back, each with done high."""
    if not 0 <= found < model_fit.CODES or abs(beside - found) != 1 or beside in OVERRIDE_CODES:
        raise BenchError(f"code {beside} is not a code beside the found {found} outside {OVERRIDE_CODES}")
    codes = [beside, *OVERRIDE_CODES, found]
    return [dict(name="released" if index == len(codes) - 1 else "forced", code=code, done=1,
                 start=start + index * hold, stop=start + (index + 1) * hold, extra=0.0, clock=False)
            for index, code in enumerate(codes)]


def quiet_after(record, start, stop):
    """done high, vboot gone and the comparator never clocked between start and stop."""
    time = record["time"]
    if time[-1] < stop - 1e-9:
        raise BenchError(f"the record ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")
    after = (time >= start) & (time <= stop)
    vout = np.maximum(record["vout"][after], 1e-3)
    if np.min(record["done"][after] / vout) < 0.9:
        raise BenchError("done falls after the calibration")
    if np.max(record["clock"][after] / vout) > 0.1:
        raise BenchError("the comparator is clocked after the calibration, so a search ran")
    if np.max(record["vboot"][after]) > 0.1:
        raise BenchError("vboot is still there after the calibration")


def override_levels(record, holds):
    """VOUT settled at each forced code and after the hand-back."""
    try:
        return [(hold["code"], model_fit.level(record, hold, "vout", OVERRIDE_SETTLED)) for hold in holds]
    except FitError as error:
        raise BenchError(f"override: {error}") from None


def override_figures(levels, model_levels, calibrated):
    """VOUT at each forced code and after the hand-back, and the worst error against the model's VOUT
    at the same code with done high."""
    errors = [abs(vout - model_levels[(code, 1)][0]) for code, vout in levels]
    worst = int(np.argmax(errors))
    (beside, vout_beside), *fixed, (_, released) = levels
    result = {"code_beside": beside, "vout_beside_v": vout_beside}
    result.update({f"vout_code{code}_v": vout for code, vout in fixed})
    result.update({"vout_released_v": released, "release_shift_mv": 1e3 * (released - calibrated),
                   "override_error_mv": 1e3 * errors[worst], "override_error_code": levels[worst][0]})
    return result


def low_power_period(record, start, stop):
    """Edges of the first whole period of the low-power mode between start and stop: sleep, window, sleep."""
    time = record["time"]
    asleep = record["sleep"] / np.maximum(record["vout"], 1e-3) > 0.5
    inside = (time >= start) & (time <= stop)
    if not inside.any() or asleep[inside][0]:
        raise BenchError("ea_sleep is high before lp_en rises")
    change = np.flatnonzero(inside[1:] & inside[:-1] & (asleep[1:] != asleep[:-1])) + 1
    rises = [index for index in change if asleep[index]]
    falls = [index for index in change if not asleep[index]]
    if len(rises) < 2:
        raise BenchError(f"ea_sleep rises {len(rises)} times in the low-power run, too few for a whole period")
    between = [index for index in falls if rises[0] < index < rises[1]]
    if len(between) != 1:
        raise BenchError(f"ea_sleep falls {len(between)} times within one period")
    return float(time[rises[0]]), float(time[between[0]]), float(time[rises[1]])


def low_power_fit(record, start, stop, rload):
    """The mode's first whole period against the settled normal mode just before lp_en: quiescent current
    and VOUT, over the period and over its sleep alone."""
    time = record["time"]
    quiescent = record["isupply"] - record["vout"] / rload
    sleep, wake, end = low_power_period(record, start, stop)
    normal_start = start - model_fit.WINDOW
    if normal_start < time[0]:
        raise BenchError("no normal-mode record before lp_en")
    vout_normal = model_fit.mean_over(time, record["vout"], normal_start, start)
    begin, finish = (float(np.interp(moment, time, record["vout"])) for moment in (sleep, end))
    if abs(finish - begin) > LP_PERIODIC:
        raise BenchError(f"VOUT ends the low-power period {1e3 * (finish - begin):.2f} mV from where it began, "
                         "so one period is not yet the steady state")
    return {
        "iq_normal": model_fit.mean_over(time, quiescent, normal_start, start),
        "lp_iq": model_fit.mean_over(time, quiescent, sleep, end),
        "lp_shift": model_fit.mean_over(time, record["vout"], sleep, end) - vout_normal,
        "iq_sleep": model_fit.mean_over(time, quiescent, sleep, wake),
        "sleep_shift": model_fit.mean_over(time, record["vout"], sleep, wake) - vout_normal,
        "window": end - wake, "period": end - sleep,
    }


def low_power_figures(transistor, model, model_normal):
    shift_model = model["lp_vout_v"] - model_normal
    return {
        "lp_iq_ua": 1e6 * transistor["lp_iq"], "lp_iq_model_ua": model["lp_iq_ua"],
        "iq_normal_ua": 1e6 * transistor["iq_normal"], "iq_sleep_ua": 1e6 * transistor["iq_sleep"],
        "lp_shift_mv": 1e3 * transistor["lp_shift"], "lp_shift_model_mv": 1e3 * shift_model,
        "sleep_shift_mv": 1e3 * transistor["sleep_shift"],
        "lp_vout_error_mv": 1e3 * abs(shift_model - transistor["lp_shift"]),
        "lp_window_us": 1e6 * transistor["window"], "lp_period_us": 1e6 * transistor["period"],
    }


def model_image(folder, testbench):
    image = folder / f"{testbench}.vvp"
    build = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "model-image",
                            f"MODEL_TB={testbench}", f"MODEL_IMAGE={image}"], capture_output=True, text=True)
    (folder / f"{testbench}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"{testbench} does not compile: {build.stderr.strip()}")
    return image


def run_testbench(folder, testbench, parameters, *arguments):
    image = model_image(folder, testbench)
    run = subprocess.run(["vvp", "-n", str(image), f"+ldo_params={parameters}", *arguments], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{testbench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"{testbench} failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return run.stdout


def read_levels(text):
    """VOUT and fb of the model at every code with done low and high, and the temperature check."""
    levels = {}
    held = {}
    code = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("level", "calibrated", "held"):
            continue
        try:
            if words[0] == "level" and len(words) == 5:
                key = (int(words[1]), int(words[2]))
                if key in levels or not 0 <= key[0] < model_fit.CODES or key[1] not in (0, 1):
                    raise ValueError
                levels[key] = (float(words[3]), float(words[4]))
            elif words[0] == "calibrated" and len(words) == 2 and code is None:
                code = int(words[1])
            elif words[0] == "held" and len(words) == 3:
                held[float(words[1])] = float(words[2])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"bad line from the model's check testbench: {line}") from None
    if len(levels) != 2 * model_fit.CODES:
        raise BenchError(f"the model's check testbench gave {len(levels)} of {2 * model_fit.CODES} levels")
    if code is None or sorted(held) != sorted(CHECK_TEMPS):
        raise BenchError("the model's check testbench gave no calibrated code or no held levels")
    return levels, code, held


def fit_error(model_levels, transistor):
    """Worst VOUT error of the model over every code, with done high and with done low, in mV."""
    high = max(abs(model_levels[(code, 1)][0] - transistor["vout_done"][code]) for code in range(model_fit.CODES))
    low = max(abs(model_levels[(code, 0)][0] - transistor["vout_search"][code]) for code in range(model_fit.CODES))
    return 1e3 * high, 1e3 * low


def decision_figures(code, transistor, model_levels, offset, vboot=0.6):
    """The transistors' smallest margin at fb on their own search path, and the model's fb error there."""
    trials = model_fit.decision_trials(code)
    margins = [transistor["fb_search"][trial] - vboot - offset for trial in trials]
    errors = [model_levels[(trial, 0)][1] - transistor["fb_search"][trial] for trial in trials]
    worst = int(np.argmin(np.abs(margins)))
    return {"margin_mv": 1e3 * abs(margins[worst]), "margin_code": trials[worst],
            "decision_error_mv": 1e3 * max(abs(error) for error in errors)}


def write_levels(path, model_levels, transistor):
    """VOUT of the model and the transistors at each code with done high, for the datasheet's plot."""
    lines = ["# code, VOUT of the model and of the transistors (V), done high, 20 uA"]
    lines += [f"{code} {model_levels[(code, 1)][0]:.6f} {transistor['vout_done'][code]:.6f}"
              for code in range(model_fit.CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def temperature_error(held_model, held_transistor):
    return 1e3 * max(abs(held_model[temp] - held_transistor[temp]) for temp in CHECK_TEMPS)


def comparison(transistor, model):
    return {
        "vout_error_mv": 1e3 * abs(model["vout_v"] - transistor["vout_final_v"]),
        "code_transistor": int(transistor["code"]),
        "vout_transistor_v": transistor["vout_final_v"],
    }


def parameter_figures(parameters, check, model_levels):
    """Fitted figures that a datasheet quotes, with the check run's own beside the model's."""
    last = model_fit.CODES - 1
    lsb = (model_levels[(last, 1)][0] - model_levels[(0, 1)][0]) / last
    return {
        "iref_na": 1e9 * parameters["iref"], "vgs_mv": 1e3 * parameters["vgs"],
        "lsb_mv": 1e3 * lsb, "beta": parameters["beta"],
        "ea_offset_mv": 1e3 * parameters["ea_offset"], "ea_gain": parameters["ea_gain"],
        "rout_kohm": 1e-3 * parameters["rout"],
        "rout_closed_ohm": parameters["rout"] / (1 + parameters["ea_gain"] * parameters["beta"]),
        "rout_check_ohm": check["rout_closed"], "tau_us": 1e6 * parameters["tau"],
        "tau_check_us": 1e6 * check["tau_step"], "offset_mv": 1e3 * parameters["offset"],
        "kick_mv": 1e3 * parameters["kick"], "kick_check_mv": 1e3 * check["kick_loop"],
        "iq_done_ua": 1e6 * parameters["iq_done"], "iq_check_ua": 1e6 * check["iq_done"],
        "diode_residual_mv": 1e3 * parameters["diode_residual"],
        "ladder_residual_mv": 1e3 * parameters["iref"] * parameters["ladder_residual"],
    }


def main():
    # figures are printed as far as the steps got, and a failed step still fails the bench
    result = {}
    status = 0
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        parameters = fit_parameters(env, folder)
        path = folder / "ldo_params.txt"
        model_fit.write_parameters(path, parameters)

        text = run_testbench(folder, "ldo_model_check_tb", path)
        model_levels, code_hot, held_model = read_levels(text)
        model = figures_of(run_testbench(folder, "ldo_model_cal_tb", path), ("code", "vout_v", "margin_mv"),
                           "ldo_model_cal_tb")
        result.update({"code_model": int(model["code"]), "vout_model_v": model["vout_v"],
                       "margin_model_mv": model["margin_mv"]})

        check = model_fit.check_levels(run_check(env, folder / "check", model_fit.schedule(), "run"))
        result["fit_error_mv"], result["search_error_mv"] = fit_error(model_levels, check)
        write_levels(folder / "levels.txt", model_levels, check)

        held_transistor = {}
        for temp in CHECK_TEMPS:
            part = folder / f"check_tc_{temp:g}"
            part.mkdir(parents=True, exist_ok=True)
            netlist, _ = scaled_netlist(env, part, temp)
            holds = model_fit.held_schedule(code_hot)
            record = run_check(env, part, holds, "run", header_at(env, part, temp), netlist)
            held_transistor[temp] = model_fit.level(record, holds[0], "vout")
            result[f"vout_{temp:g}c_model_v"] = held_model[temp]
            result[f"vout_{temp:g}c_transistor_v"] = held_transistor[temp]
        result["code_27c"] = code_hot
        result["temp_error_mv"] = temperature_error(held_model, held_transistor)

        transistor, tester = run_calibration(env, folder / "cal", parameters["tau"])
        result = {**comparison(transistor, model), **result}
        result.update(decision_figures(int(transistor["code"]), check, model_levels, parameters["offset"]))
        result.update(parameter_figures(parameters, check, model_levels))

        if tester["found"] != int(transistor["code"]):
            raise BenchError(f"the override started from code {tester['found']}, the calibration ended on "
                             f"{int(transistor['code'])}")
        holds = override_holds(tester["found"], tester["beside"], tester["start"], tester["hold"])
        quiet_after(tester["record"], tester["lp_start"], holds[-1]["stop"])
        levels = override_levels(tester["record"], holds)
        result.update(override_figures(levels, model_levels, transistor["vout_final_v"]))

        # the mode's fit joins the parameter file, and the model runs the mode after its calibration
        mode = low_power_fit(tester["record"], tester["lp_start"], tester["start"], model_fit.RLOAD)
        parameters.update(iq_sleep=mode["iq_sleep"], sleep_shift=mode["sleep_shift"])
        model_fit.write_parameters(path, parameters)
        names = ("code", "lp_vout_v", "lp_iq_ua")
        low_power = figures_of(run_testbench(folder, "ldo_model_cal_tb", path, "+ldo_low_power"), names,
                               "ldo_model_cal_tb")
        if int(low_power["code"]) != int(model["code"]):
            raise BenchError(f"the model calibrates to {int(low_power['code'])} with lp_en high, "
                             f"{int(model['code'])} without")
        result.update(low_power_figures(mode, low_power, model["vout_v"]))
    except (BenchError, FitError, WaveError, OSError, res_tc.CoefficientError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        status = 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
