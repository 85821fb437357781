#!/usr/bin/env python3
"""VOUT over temperature after one calibration at 27 C, with the resistor's temperature coefficient.

The trim bench's search runs at 27 C on the comparator's own decisions. Its
code is then held, with done high, in fresh runs of the same circuit at 27, 0
and 70 C, each on a netlist whose res_xhigh_po lengths res_tc.py has scaled
for that temperature.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import res_tc  # noqa: E402
from model_bench import BenchError, figures_of, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRIM_DECK = ROOT / "benches" / "trim.sp"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ANALOG = ".include $ROOT/spice/ldo_analog.spice"

TARGET = 1.2
CALIBRATION_TEMP = 27.0
TEMPS = (27.0, 0.0, 70.0)

# a fresh run at 27 C must give the search's VOUT back, or the two runs
# did not draw the same mismatch
SAME_RUN_V = 1e-3

# the held code settles within 100 us of done; two windows 60 us apart
HOLD_CONTROL = """\
.control
set num_threads=1
save v(vout)
option temp={temp:g}
tran 100n 500u uic
meas tran vout_early avg v(vout) from=400u to=430u
meas tran vout_late avg v(vout) from=460u to=490u
echo "vout_early = $&vout_early" > hold.txt
echo "vout_late = $&vout_late" >> hold.txt
.endc
.end
"""


def trim_circuit(text):
    """Title, circuit and control block of the trim bench, with the ldo_analog include found."""
    title, _, rest = text.partition("\n")
    circuit, found, control = rest.partition(".control")
    if not found or ANALOG not in circuit:
        raise BenchError("the trim bench has no ldo_analog include or no .control block")
    return title, circuit, found + control


def with_includes(circuit, includes):
    return circuit.replace(ANALOG, "\n".join(f".include {path}" for path in includes))


def search_deck(text, includes):
    """The trim bench at the calibration temperature."""
    title, circuit, control = trim_circuit(text)
    control, count = re.subn(r"^set num_threads=1$", f"set num_threads=1\noption temp={CALIBRATION_TEMP:g}",
                             control, count=1, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the trim bench's .control block does not set num_threads")
    return f"{title}\n{with_includes(circuit, includes)}{control}"


def hold_deck(text, includes, code, temp):
    """The trim bench's circuit with the code on its trim sources, done rising at 150 us and no clock."""
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    title, circuit, _ = trim_circuit(text)
    for bit in range(5):
        level = 1.2 if code >> bit & 1 else 0
        circuit, count = re.subn(rf"^(vtrim{bit} t{bit}src 0) dc \S+$", rf"\g<1> dc {level:g}", circuit,
                                 flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"the trim bench has no source vtrim{bit}")
    replacements = (
        (r"^(vdone donesrc 0) dc \S+$", r"\g<1> pwl(0 0 150u 0 150.01u 1.2)"),
        (r"^(vclock clksrc 0) pwl\(.*?\)\n(?!\+)", r"\g<1> dc 0\n"),
    )
    for pattern, replacement in replacements:
        circuit, count = re.subn(pattern, replacement, circuit, flags=re.MULTILINE | re.DOTALL)
        if count != 1:
            raise BenchError(f"the trim bench does not match {pattern}")
    return f"{title}\n{with_includes(circuit, includes)}{HOLD_CONTROL.format(temp=temp)}"


def settled(early, late, temp):
    if abs(late - early) > 0.5e-3:
        raise BenchError(f"VOUT still moves at {temp:g} C: {early:.5f} V then {late:.5f} V")
    return late


def error_pct(vout):
    return 100 * abs(vout - TARGET) / TARGET


def worst(vouts):
    """Temperature and VOUT of the largest error from the target."""
    if not vouts:
        raise BenchError("no VOUT to judge")
    temp = max(vouts, key=lambda key: error_pct(vouts[key]))
    return temp, vouts[temp]


def scaled_netlist(folder, netlist, temp):
    text, _ = res_tc.scale_netlist(netlist, temp)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    for path in (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells


def main():
    figures = {}
    status = 0
    try:
        folder, header, netlist_path, cells = environment()
        netlist = Path(netlist_path).read_text()
        trim = TRIM_DECK.read_text()
        analog = ROOT / "spice" / "ldo_analog.spice"

        # search at 27 C
        run = folder / "search"
        run.mkdir(parents=True, exist_ok=True)
        includes = (header, scaled_netlist(run, netlist, CALIBRATION_TEMP), cells, analog)
        ngspice(run, search_deck(trim, includes), ["run.log"])
        found = figures_of((run / "run.log").read_text(), ("code", "vout_final_v"), "the search")
        code = int(found["code"])
        if code != found["code"]:
            raise BenchError(f"the search ended on code {found['code']}")
        figures["code"] = code
        figures["vout_search_v"] = found["vout_final_v"]

        # the code held at each temperature
        vouts = {}
        for temp in TEMPS:
            run = folder / f"hold_{temp:g}c"
            run.mkdir(parents=True, exist_ok=True)
            includes = (header, scaled_netlist(run, netlist, temp), cells, analog)
            ngspice(run, hold_deck(trim, includes, code, temp), ["hold.txt"])
            held = figures_of((run / "hold.txt").read_text(), ("vout_early", "vout_late"), f"the run at {temp:g} C")
            vouts[temp] = settled(held["vout_early"], held["vout_late"], temp)
            figures[f"vout_{temp:g}c_v"] = vouts[temp]
        if abs(vouts[CALIBRATION_TEMP] - found["vout_final_v"]) > SAME_RUN_V:
            raise BenchError(f"VOUT at the held code is {vouts[CALIBRATION_TEMP]:.5f} V at 27 C, "
                             f"{found['vout_final_v']:.5f} V after the search")
        temp, vout = worst(vouts)
        figures["vout_err_pct"] = error_pct(vout)
        figures["worst_temp_c"] = temp
        figures["vout_span_mv"] = 1e3 * (max(vouts.values()) - min(vouts.values()))
    except (BenchError, res_tc.CoefficientError, OSError, ValueError) as error:
        print(f"vout_temp: {error}", file=sys.stderr)
        status = 1
    if status == 0:
        for name, value in figures.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
