#!/usr/bin/env python3
"""Vref drift of ldo_core with the resistor's temperature coefficient put back.

The drift bench's circuit runs once for each of its temperatures, each time on
a netlist whose res_xhigh_po lengths res_tc.py has scaled for that temperature.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_drift  # noqa: E402
import res_tc  # noqa: E402
from model_bench import BenchError, ngspice  # noqa: E402
from waves import WaveError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DRIFT_DECK = ROOT / "benches" / "drift.sp"
TEMPERATURE = re.compile(r"^\s*option\s+temp\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# the other model set's tc1 at 2000 Ohm/sq, with the kit's tc2
SETS = {
    "vref_tc_ppm": (res_tc.TC1, res_tc.TC2),
    "vref_tc_combined_ppm": (res_tc.TC1_COMBINED, res_tc.TC2),
}

CONTROL = """\
.control
set num_threads=1
save v(vin) v(vref) v(xdut.xref_r1t) v(xdut.xref_r2t)
option temp={temp:g}
tran 0.5u 250u uic
meas tran vref_code16 find v(vref) at=149u
meas tran vref_code17 find v(vref) at=249u
meas tran vin_peak max v(vin)
meas tran vref_max max v(vref)
meas tran vref_min min v(vref)
meas tran r1t_max max v(xdut.xref_r1t)
meas tran r1t_min min v(xdut.xref_r1t)
meas tran r2t_max max v(xdut.xref_r2t)
meas tran r2t_min min v(xdut.xref_r2t)
echo "{temp:g} $&vref_code16 $&vref_code17 $&vin_peak $&vref_max $&vref_min $&r1t_max $&r1t_min $&r2t_max $&r2t_min" > vref.txt
.endc
.end
"""


def drift_bench(text):
    """Title, circuit and temperatures of the drift bench."""
    title, _, rest = text.partition("\n")
    circuit, found, _ = rest.partition(".control")
    temps = [float(value) for value in TEMPERATURE.findall(rest)]
    if not found or not temps:
        raise BenchError("the drift bench has no .control block with its temperatures")
    return title, circuit, temps


def deck(title, circuit, header, netlist, temp):
    return f"{title}\n.include {header}\n.include {netlist}\n{circuit}{CONTROL.format(temp=temp)}"


def read_point(path, temp):
    """Vref at codes 10000 and 10001, VIN's peak and the nodes' extremes from one run."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    fields = path.read_text().split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path}: garbled: {' '.join(fields)}") from None
    if len(values) != len(post_drift.COLUMNS) or values[0] != temp or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: not temperature {temp:g} and {len(post_drift.COLUMNS) - 1} values: "
                         f"{' '.join(fields)}")
    return values


def run_set(folder, title, circuit, header, netlist_text, temps, tc1, tc2):
    rows = []
    for temp in temps:
        run = folder / f"{temp:g}c"
        run.mkdir(parents=True, exist_ok=True)
        scaled, _ = res_tc.scale_netlist(netlist_text, temp, tc1, tc2)
        (run / "cells.spice").write_text(scaled)
        ngspice(run, deck(title, circuit, header, run / "cells.spice", temp), ["vref.txt"])
        rows.append(read_point(run / "vref.txt", temp))
    post_drift.check_rows(rows)
    return np.array(rows)


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        title, circuit, temps = drift_bench(DRIFT_DECK.read_text())
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        figures = {}
        for name, (tc1, tc2) in SETS.items():
            rows = run_set(folder / name.replace("_ppm", ""), title, circuit, os.environ["SIGNOFF_HEADER"],
                           netlist, temps, tc1, tc2)
            figures[name] = post_drift.drift_ppm(rows[:, 0], rows[:, 1])
            if name == "vref_tc_ppm":
                for temp in post_drift.REPORTED:
                    index = np.nonzero(rows[:, 0] == temp)[0]
                    if index.size:
                        figures[f"vref_code16_{temp}c_v"] = rows[index[0], 1]
                        figures[f"lsb_{temp}c_mv"] = 1e3 * (rows[index[0], 2] - rows[index[0], 1])
    except (BenchError, WaveError, res_tc.CoefficientError, OSError) as error:
        print(f"drift_tc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
