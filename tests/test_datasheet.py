import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402


def test_an_empty_run_folder_fails(tmp_path, capsys):
    assert datasheet_plots.main([str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "no " in capsys.readouterr().err
    assert not list((tmp_path / "plots").glob("*.png"))


def test_a_missing_run_folder_fails(tmp_path):
    assert datasheet_plots.main([str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1


def test_model_yield_from_the_model_bench(tmp_path):
    log = []
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_yield(tmp_path, log)
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("the figures below come from the Python model (10000 mismatch "
                                        "samples)\nnoise_error_pct = 3.2\ndnl_yield_pct = 97.5\n")
    assert datasheet_plots.model_yield(tmp_path, log) == (97.5, 10000)
    assert log == [folder / "command.log"]


def test_a_model_log_without_the_yield_fails(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("noise_error_pct = 3.2\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_yield(tmp_path, [])
