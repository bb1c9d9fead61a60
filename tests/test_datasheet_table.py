import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402

ROWS = [
    {"name": "wakeup", "figure": "wakeup.wakeup_ns", "about": "Wake-up", "max": 200, "unit": "ns"},
    {"name": "dnl", "figure": "linearity.dnl_lsb", "about": "Largest |DNL|", "max": 0.5, "unit": "LSB",
     "samples": 3},
    {"name": "full_scale", "figure": "transfer.full_scale_v", "about": "Full scale", "min": 0.76, "max": 0.84,
     "unit": "V"},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_least_typical_and_greatest(tmp_path):
    path = write(tmp_path, "wakeup,ss_hot,107.2,ns,schematic\nwakeup,tt,81.1,ns,schematic\n"
                           "wakeup,ss_cold,33.4,ns,schematic\n")
    text, missing = datasheet_table.table(ROWS[:1], datasheet_table.read_values(path), "run")
    assert "     - 33.4\n     - 81.1\n     - 107.2\n     - ≤ 200\n     - ns\n     - ngspice: schematic, extracted array\n" in text
    assert missing == []


def test_samples_give_their_median_as_typical(tmp_path):
    path = write(tmp_path, "dnl,tt sample 1,0.4,LSB,schematic\ndnl,tt sample 2,0.1,LSB,schematic\n"
                           "dnl,tt sample 3,0.2,LSB,schematic\n")
    text, _ = datasheet_table.table(ROWS[1:2], datasheet_table.read_values(path), "run")
    assert "     - 0.1\n     - 0.2\n     - 0.4\n" in text
    assert "Largest \\|DNL\\|" in text


def test_window_limit_and_missing_row(tmp_path):
    path = write(tmp_path, "full_scale,tt,0.802,V,schematic\n")
    text, missing = datasheet_table.table(ROWS, datasheet_table.read_values(path), "run")
    assert "0.76 to 0.84" in text
    assert missing == ["wakeup", "dnl"]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "wakeup,tt,fast,ns,schematic\n"))
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(bad)


def test_rows_come_from_the_configuration_and_its_limits():
    names = [row["name"] for row in datasheet_table.read_rows()]
    assert "wakeup" in names and "burst_hold" in names
    assert names.index("wakeup") < names.index("burst_hold")


def test_source_names_the_netlist_or_the_tool():
    decks = datasheet_table.read_decks()
    assert datasheet_table.source({"figure": "wakeup.wakeup_ns"}, decks) == "ngspice: schematic, extracted array"
    assert datasheet_table.source({"figure": "burst_hold.error_lsb"}, decks) == "ngspice: schematic"
    assert datasheet_table.source({"figure": "model.noise_error_pct"}, decks) == "model"
    assert datasheet_table.source({"figure": "flow.setup_slack_ns"}, decks) == "OpenROAD flow"
