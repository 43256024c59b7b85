"""The long model spectra: the level sweep, the worst pick and the run folder it reads."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectra  # noqa: E402
from model import figures  # noqa: E402
from model.parameters import load  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_sweep_follows_the_level_where_noise_binds():
    parameters = load(CASES / "model_parameters.json")
    sndr, spur = spectra.sweep(parameters, levels=(-66, -6))
    assert sndr[-6] == pytest.approx(figures.sndr(parameters)[0])
    # 60 dB less signal over the same noise: 60 dB less SNDR, so a level read as power or with
    # its sign swapped misses by 60 dB or more
    assert sndr[-6] - sndr[-66] == pytest.approx(60, abs=3)
    assert spur < -60


def test_worst_pick_is_the_same_in_both_orders():
    a = ({-6: 70.1}, -120.0)
    b = ({-6: 68.4}, -130.0)
    c = ({-6: 68.4}, -110.0)
    assert spectra.worst({"tt_sample_1": a, "ss_hot_sample_2": b}) == "ss_hot_sample_2"
    assert spectra.worst({"ss_hot_sample_2": b, "tt_sample_1": a}) == "ss_hot_sample_2"
    # equal SNDR: the higher spur is the worse
    assert spectra.worst({"x": b, "y": c}) == "y"
    assert spectra.worst({"y": c, "x": b}) == "y"


def test_missing_or_empty_run_folder_fails(tmp_path, capsys):
    assert spectra.main([str(tmp_path / "none")]) == 1
    assert "not a run folder" in capsys.readouterr().err
    assert spectra.main([str(tmp_path)]) == 1
    assert "holds no parameters.json" in capsys.readouterr().err


def test_garbled_parameter_file_fails(tmp_path, capsys):
    (tmp_path / "tt_sample_1").mkdir()
    shutil.copy(CASES / "model_parameters_garbled.json", tmp_path / "tt_sample_1" / "parameters.json")
    assert spectra.main([str(tmp_path)]) == 1
    assert "parameters" in capsys.readouterr().err


def test_no_results_fail():
    with pytest.raises(spectra.BadSweep):
        spectra.worst({})
