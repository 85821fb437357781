import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_figure_value_reads_its_name(tmp_path):
    path = write(tmp_path / "post.log", "pm_deg = 57.01\nugf_khz = 15.12\n")
    assert plots.figure_value(path, "pm_deg") == pytest.approx(57.01)
    assert plots.figure_value(path, "ugf_khz") == pytest.approx(15.12)


@pytest.mark.parametrize("text", ["", "pm_deg = fast\n", "pm_deg = 1\npm_deg = 2\n", "gm_db = 3\n"])
def test_figure_value_refuses_missing_garbled_or_repeated(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.figure_value(write(tmp_path / "post.log", text), "pm_deg")


def test_figure_value_refuses_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.figure_value(str(tmp_path / "none.log"), "pm_deg")


def test_farads():
    assert plots.farads("0.0") == 0.0
    assert plots.farads("150p") == pytest.approx(150e-12)
    assert plots.farads("1n") == pytest.approx(1e-9)
    assert plots.farads("2.2e-10") == pytest.approx(2.2e-10)


def test_stab_folders_sorted_by_capacitance(tmp_path):
    for name in ("tt_cextra_1n_iload_1e-06", "tt_cextra_0.0_iload_1e-06", "tt_cextra_22p_iload_1e-06",
                 "tt_cextra_22p_iload_0.0001"):
        (tmp_path / "spec" / "stab" / name).mkdir(parents=True)
    folders = plots.stab_folders(str(tmp_path), "tt", "1e-06")
    assert list(folders) == [0.0, pytest.approx(22e-12), pytest.approx(1e-9)]


def test_stab_folders_need_the_bare_run(tmp_path):
    (tmp_path / "spec" / "stab" / "tt_cextra_22p_iload_1e-06").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.stab_folders(str(tmp_path), "tt", "1e-06")


def test_model_levels_known_answer(tmp_path):
    lines = ["# code model transistors"] + [f"{code} {1.0 + 0.0135 * code} {1.001 + 0.0135 * code}"
                                           for code in reversed(range(32))]
    model, transistor = plots.model_levels(write(tmp_path / "levels.txt", "\n".join(lines) + "\n"))
    assert model[0] == pytest.approx(1.0)
    assert model[31] == pytest.approx(1.4185)
    assert transistor[0] == pytest.approx(1.001)


@pytest.mark.parametrize("lines", [[f"{code} 1.2 1.2" for code in range(31)],
                                   [f"{code} 1.2 1.2" for code in range(32)] + ["3 1.2 1.2"],
                                   [f"{code} 1.2" for code in range(32)],
                                   [f"{code} 1.2 volts" for code in range(32)]])
def test_model_levels_refuse_a_missing_repeated_or_garbled_code(tmp_path, lines):
    with pytest.raises(plots.PlotError):
        plots.model_levels(write(tmp_path / "levels.txt", "\n".join(lines) + "\n"))


def test_stab_folders_hold_every_swept_capacitance(tmp_path):
    for name in ("tt_cextra_0.0_iload_1e-06", "tt_cextra_22p_iload_1e-06", "tt_cextra_1n_iload_1e-06"):
        (tmp_path / "spec" / "stab" / name).mkdir(parents=True)
    folders = plots.stab_folders(str(tmp_path), "tt", "1e-06", [0.0, 1e-9, 22e-12])
    assert list(folders) == [0.0, pytest.approx(22e-12), pytest.approx(1e-9)]


@pytest.mark.parametrize("expected", [[0.0, 22e-12, 150e-12, 1e-9], [0.0, 1e-9], [0.0, 22e-12, 2.2e-9]])
def test_stab_folders_refuse_a_sweep_with_a_run_missing_or_extra(tmp_path, expected):
    for name in ("tt_cextra_0.0_iload_1e-06", "tt_cextra_22p_iload_1e-06", "tt_cextra_1n_iload_1e-06"):
        (tmp_path / "spec" / "stab" / name).mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.stab_folders(str(tmp_path), "tt", "1e-06", expected)
