import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_sweep as sweep  # noqa: E402

FIGURES = dict(code_model=14, code_transistor=14, vout_model_v=1.19378, vout_transistor_v=1.1938,
               vout_error_mv=0.016, fit_error_mv=0.78, temp_error_mv=1.5, override_error_mv=0.66, margin_mv=0.76,
               decision_error_mv=0.3,
               iref_na=75.25, beta=0.50008, lsb_mv=13.709, ea_offset_mv=-3.34, ea_gain=4364, tau_us=2.59,
               offset_mv=0.041, kick_mv=3.691)


def sweep_output(offsets, transfer=None, skip_code=None, spread=None):
    lines = []
    for code in range(sweep.CODES):
        if code != skip_code:
            lines.append(f"transfer {code} {(transfer or {}).get(code, 1.0 + 0.0135 * code):.6f}")
    for index, offset in enumerate(offsets):
        code, vout = (spread or {}).get(index, (14, 1.19378))
        lines.append(f"spread {index} {offset:.6e} {code} {vout:.6f}")
    lines.append(f"offsets = {len(offsets)}")
    return "\n".join(lines) + "\n"


def test_offsets_are_seeded_and_spread_as_asked():
    first = sweep.draw_offsets(0.5e-3, 2e-3, count=4000)
    assert np.array_equal(first, sweep.draw_offsets(0.5e-3, 2e-3, count=4000))
    assert first.mean() == pytest.approx(0.5e-3, abs=0.1e-3)
    assert first.std() == pytest.approx(2e-3, rel=0.05)


def test_comparator_sigma_from_samples(tmp_path):
    values = [-3.4, 3.0, 1.0, -1.0]
    for index, value in enumerate(values, 1):
        folder = tmp_path / "spec" / "cmpos" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {value}\nkick_mv = 3.7\n")
    sigma, count = sweep.comparator_sigma(tmp_path)
    assert count == 4
    assert sigma == pytest.approx(np.std(values, ddof=1))


def test_comparator_sigma_needs_samples(tmp_path):
    with pytest.raises(sweep.SweepError, match="too few"):
        sweep.comparator_sigma(tmp_path)
    folder = tmp_path / "spec" / "cmpos" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("post_cmpos: the comparator never decided\n")
    with pytest.raises(sweep.SweepError, match="no offset"):
        sweep.comparator_sigma(tmp_path)


def test_read_sweep():
    offsets = [1e-3, -2e-3, 0.5e-3]
    transfer, codes, vouts = sweep.read_sweep(sweep_output(offsets, spread={1: (15, 1.207)}), offsets)
    assert transfer[31] == pytest.approx(1.0 + 0.0135 * 31)
    assert list(codes) == [14, 15, 14]
    assert vouts[1] == pytest.approx(1.207)


def test_read_sweep_refuses_gaps_and_garbage():
    offsets = [1e-3, -2e-3]
    with pytest.raises(sweep.SweepError, match="31 of 32"):
        sweep.read_sweep(sweep_output(offsets, skip_code=7), offsets)
    with pytest.raises(sweep.SweepError, match="2 of 3"):
        sweep.read_sweep(sweep_output(offsets), offsets + [0.0])
    with pytest.raises(sweep.SweepError, match="bad line"):
        sweep.read_sweep(sweep_output(offsets) + "spread 5 x 14 1.2\n", offsets)
    with pytest.raises(sweep.SweepError, match="bad line"):
        sweep.read_sweep(sweep_output(offsets) + "transfer 3 1.1\n", offsets)
    with pytest.raises(sweep.SweepError, match="came back"):
        sweep.read_sweep(sweep_output([1e-3, 2e-3]), offsets)
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep("", offsets)


def test_spread_statistics_known_answer():
    vouts = [1.19, 1.21, 1.2, 1.2]
    stats = sweep.spread_statistics([13, 15, 14, 14], vouts)
    assert stats["mean_mv"] == pytest.approx(0.0, abs=1e-9)
    assert stats["sigma_mv"] == pytest.approx(np.std([-10, 10, 0, 0], ddof=1))
    assert stats["least_mv"] == pytest.approx(-10.0)
    assert stats["greatest_mv"] == pytest.approx(10.0)
    assert stats["codes"] == {13: 1, 14: 2, 15: 1}
    assert stats["in_band"] == 4


def test_worst_error_keeps_its_sign_in_both_orders():
    for vouts in ([1.19, 1.25], [1.25, 1.19]):
        stats = sweep.spread_statistics([14, 14], vouts)
        assert stats["worst_pct"] == pytest.approx(100 * 0.05 / 1.2)
        assert stats["in_band"] == 1
    stats = sweep.spread_statistics([14, 14], [1.15, 1.201])
    assert stats["worst_pct"] == pytest.approx(-100 * 0.05 / 1.2)


def test_bench_figures():
    log = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())
    assert sweep.bench_figures(log)["tau_us"] == pytest.approx(2.59)
    with pytest.raises(sweep.SweepError, match="beta"):
        sweep.bench_figures(log.replace("beta =", "gamma ="))


def test_render_names_generator_commit_and_failures():
    corners = {
        "tt": {"figures": FIGURES, "transfer": [1.0 + 0.0135 * code for code in range(32)],
               "spread": sweep.spread_statistics([14, 15], [1.1938, 1.2071])},
        "slow": {"failure": "model bench: no parameter file"},
        "fast": {"figures": FIGURES, "transfer": [1.0] * 32, "failure": "the sweep testbench failed"},
    }
    text = sweep.render("1128b4a-dirty", (1.98, 10), corners)
    assert "Generated by scripts/model_sweep.py through `make model-sweep` at commit 1128b4a-dirty" in text
    assert "| slow | model bench: no parameter file |" in text
    assert "| tt | 14 | 14 | 1.1938 | 1.1938 | 0.016 | 0.780 | 1.500 | 0.660 | 0.760 | 0.300 |" in text
    assert "| tt | 75.25 | 13.71 | 0.50008 | -3.340 | 4364 | 2.59 | 0.041 | 3.69 |" in text
    assert "| 31 | 1.4185 | failed | 1.0000 |" in text
    assert "| tt | 0.45 |" in text
    assert "14: 1, 15: 1" in text
