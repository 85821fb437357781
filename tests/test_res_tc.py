import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import res_tc  # noqa: E402
from res_tc import CoefficientError  # noqa: E402

NETLIST = """\
* ladder
X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xrz gate zero vss sky130_fd_pr__res_xhigh_po_1p41 l=101 mult=1
X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def lengths(text):
    return [float(line.split("l=")[1].split()[0]) for line in text.splitlines() if "res_xhigh" in line]


def test_known_answer_at_0c_and_70c():
    # 1 + 1.47e-3*25 + 2.7e-6*625 and 1 - 1.47e-3*45 + 2.7e-6*2025 on 100 and 101 um
    cold, count = res_tc.scale_netlist(NETLIST, 0)
    hot, _ = res_tc.scale_netlist(NETLIST, 70)
    assert count == 2
    assert lengths(cold) == pytest.approx([103.84375, 104.8822], rel=1e-5)
    assert lengths(hot) == pytest.approx([93.93175, 94.87107], rel=1e-5)


def test_nominal_temperature_leaves_lengths():
    text, _ = res_tc.scale_netlist(NETLIST, 25)
    assert lengths(text) == pytest.approx([100, 101])


def test_other_devices_untouched():
    text, _ = res_tc.scale_netlist(NETLIST, 0)
    assert "X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert "mult=1" in text


def test_sign_of_the_coefficient():
    # the body falls with temperature, so the hot netlist is shorter
    hot, _ = res_tc.scale_netlist(NETLIST, 70)
    cold, _ = res_tc.scale_netlist(NETLIST, 0)
    assert lengths(hot)[0] < 100 < lengths(cold)[0]


def test_combined_set_coefficient_is_steeper():
    hot, _ = res_tc.scale_netlist(NETLIST, 70, res_tc.TC1_COMBINED)
    assert lengths(hot)[0] == pytest.approx(100 * (1 - 2.47e-3 * 45 + 2.7e-6 * 2025), rel=1e-5)


def test_missing_length_fails():
    with pytest.raises(CoefficientError):
        res_tc.scale_netlist("X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n", 0)


def test_garbled_length_fails():
    with pytest.raises(CoefficientError):
        res_tc.scale_netlist("X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=lots\n", 0)


def test_netlist_without_resistor_fails():
    with pytest.raises(CoefficientError):
        res_tc.scale_netlist("X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", 0)
