#!/usr/bin/env python3
"""Print the figures of one `signoff sim` log, each tagged with the netlist it came from."""
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.+)$")
# a sampled run prints a range and its sigma, "offset_mv=-3.41..3.04(sigma 1.98)"
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>[^,\s(]+)(?:\(sigma (?P<sigma>[^)\s]+)\))?")
RUN_FOLDER = re.compile(r"runs in (?P<folder>.+)/spec$")

# figures that the real-number model gives, by bench
MODEL_FIGURES = {"model": {"vout_error_mv", "code_model", "vout_model_v", "margin_model_mv", "fit_error_mv",
                           "search_error_mv", "temp_error_mv", "vout_0c_model_v", "vout_70c_model_v", "code_27c",
                           "decision_error_mv", "lsb_mv", "rout_closed_ohm", "override_error_mv",
                           "override_error_code", "lp_iq_model_ua", "lp_shift_model_mv", "lp_vout_error_mv"}}

# figures whose simulation held fewer cells than their bench; ldo_vref's own figures come from
# its schematic, which is no cell of the configuration, so they list none
HELD_CELLS = {"model": {
    "offset_mv": ["ldo_cmp"], "kick_mv": ["ldo_cmp"], "iref_na": ["ldo_core", "ldo_ea"], "vgs_mv": [],
    "diode_residual_mv": [], "ladder_residual_mv": [], "beta": ["ldo_pass"], "ea_offset_mv": ["ldo_ea", "ldo_pass"],
    "ea_gain": ["ldo_ea", "ldo_pass"], "rout_kohm": ["ldo_ea", "ldo_pass"], "tau_us": ["ldo_ea", "ldo_pass"],
    "iq_done_ua": ["ldo_core", "ldo_ea", "ldo_pass"],
}}


def closing_line(text):
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            return line
    raise ValueError("no line names the netlists that ran")


def schematic_cells(text):
    """Cells that ran from their schematics; signoff names none where every cell was extracted."""
    line = closing_line(text)
    if "Extracted netlists" in line:
        return set()
    match = re.search(r"Schematic of (?P<cells>[^;]+);", line)
    if not match:
        raise ValueError(f"no netlists named in: {line}")
    return {cell.strip() for cell in match["cells"].split(",")}


def held_cells(text):
    """Cells of the run, from the netlists that signoff writes beside its run folder."""
    match = RUN_FOLDER.search(closing_line(text))
    if not match:
        raise ValueError("no run folder in the log")
    netlists = Path(match["folder"]) / "netlists"
    cells = {path.name.split(".")[0] for path in netlists.glob("*.spice")}
    if not cells:
        raise ValueError(f"no netlists in {netlists}")
    return cells


def figure_tag(bench, name, schematic, held):
    """model, or extracted where any cell that the figure's simulation held ran extracted."""
    if name in MODEL_FIGURES.get(bench, ()):
        return "model"
    cells = HELD_CELLS.get(bench, {}).get(name, held)
    return "extracted" if any(cell not in schematic for cell in cells) else "schematic"


def figures(text):
    found = []
    for line in text.splitlines():
        if line.startswith(("row ", "Not a sign-off")):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        pairs = FIGURE.findall(match["figures"])
        if not pairs:
            raise ValueError(f"unreadable figure line: {line}")
        found += [(match["bench"], match["where"], name, value + (f" (sigma {sigma})" if sigma else ""))
                  for name, value, sigma in pairs]
    if not found:
        raise ValueError("no figure in the log")
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: tag_figures.py SIGNOFF_SIM_LOG")
    try:
        text = open(argv[1]).read()
        rows = figures(text)
        schematic, held = schematic_cells(text), held_cells(text)
    except (OSError, ValueError) as error:
        sys.exit(f"tag_figures: {error}")
    for bench, where, name, value in rows:
        print(f"{name} = {value}  ({figure_tag(bench, name, schematic, held)}, {where})")


if __name__ == "__main__":
    main(sys.argv)
