"""The trim bench's own search and arithmetic, run by ngspice on a synthetic regulator.

fb follows the code exactly (fb = base + 10 mV per code, plus 5 mV when done is high),
so the code that the search must keep and every printed margin are known.
"""
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "trim.sp"

SYNTHETIC = """synthetic regulator for the trim search
vtrim4 t4src 0 dc 1.2
vtrim3 t3src 0 dc 0
vtrim2 t2src 0 dc 0
vtrim1 t1src 0 dc 0
vtrim0 t0src 0 dc 0
vdone donesrc 0 dc 0
vvout vout 0 {vout}
vvb vb 0 0.6
bfb fb 0 v = {base} + 0.01*(16*(v(t4src)>0.6) + 8*(v(t3src)>0.6) + 4*(v(t2src)>0.6) + 2*(v(t1src)>0.6) + (v(t0src)>0.6)) + 0.005*(v(donesrc)>0.6)
{comparator}
rdone done donesrc 1
"""


def run(tmp_path, vout=1.2, base=0.455, sign=1, comparator=None):
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    if comparator is None:
        comparator = f"bcmp cmp 0 v = 1.2*({sign}*(v(fb) - v(vb)) > 0)"
    circuit = SYNTHETIC.format(vout=vout, base=base, comparator=comparator)
    deck = tmp_path / "search.sp"
    deck.write_text(circuit + "\n" + control + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    figures["returncode"] = result.returncode
    return figures


def test_search_keeps_largest_code_below_vboot(tmp_path):
    figures = run(tmp_path)
    assert int(float(figures["code"])) == 14
    assert float(figures["fb_minus_vboot_bit4_mv"]) == pytest.approx(15, abs=0.01)
    assert float(figures["fb_minus_vboot_bit3_mv"]) == pytest.approx(-65, abs=0.01)
    assert float(figures["fb_minus_vboot_bit0_mv"]) == pytest.approx(5, abs=0.01)
    assert float(figures["fb_minus_vboot_final_mv"]) == pytest.approx(0, abs=0.01)


def test_other_answer_from_other_offset(tmp_path):
    assert int(float(run(tmp_path, base=0.385)["code"])) == 21


def test_inverted_comparator_gives_another_code(tmp_path):
    assert int(float(run(tmp_path, sign=-1)["code"])) != 14


@pytest.mark.parametrize("vout, error", [(1.23, 2.5), (1.17, 2.5), (1.212, 1.0)])
def test_vout_error_is_a_magnitude_in_percent(tmp_path, vout, error):
    figures = run(tmp_path, vout=vout)
    assert float(figures["vout_err_pct"]) == pytest.approx(error, rel=1e-3)


def test_untrimmed_error_keeps_its_sign(tmp_path):
    assert float(run(tmp_path, vout=1.17)["vout_untrimmed_pct"]) == pytest.approx(-2.5, rel=1e-3)


def test_missing_comparator_fails_the_run(tmp_path):
    figures = run(tmp_path, comparator="")
    assert figures["returncode"] != 0
    assert "vout_err_pct" not in figures


def test_undecided_comparator_fails_the_run(tmp_path):
    figures = run(tmp_path, comparator="vcmp cmp 0 0.6")
    assert figures["returncode"] != 0
