import csv
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import datasheet  # noqa: E402


def test_worst_picks_toward_the_limit_in_both_orders():
    assert datasheet.worst([1.2, 0.7], {"max": 1.5}) == 1.2
    assert datasheet.worst([0.7, 1.2], {"max": 1.5}) == 1.2
    assert datasheet.worst([4.2, 4.1], {"min": 4.1}) == 4.1
    assert datasheet.worst([4.1, 4.2], {"min": 4.1}) == 4.1
    assert datasheet.worst([49.0, 51.5], {"min": 48, "max": 52}) == 51.5
    assert datasheet.worst([51.5, 48.2], {"min": 48, "max": 52}) == 48.2


def test_values_keep_every_sample_of_a_corner(tmp_path):
    path = tmp_path / "values.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["duty", "tt sample 1", "50.5", "%", "schematic"])
        writer.writerow(["duty", "tt sample 2", "48.9", "%", "schematic"])
        writer.writerow(["duty", "ss sample 1", "51.0", "%", "schematic"])
    values = datasheet.read_values(path)
    assert values[("duty", "tt")] == [50.5, 48.9]
    assert values[("duty", "ss")] == [51.0]


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_json(tmp_path / "absent.json")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nduty,tt,fifty,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figures(tmp_path / "command.log")


def test_a_figure_the_bench_did_not_print_fails(tmp_path, monkeypatch):
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("jitter_ps = 0.6\n")
    monkeypatch.setattr(datasheet, "EXTRA", [("model", "bandwidth_mhz", "bandwidth", "MHz", ["tt"])])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extra_table(tmp_path)
    log.write_text("bandwidth_mhz = 1.61\n")
    assert "1.61" in datasheet.extra_table(tmp_path)[-1]
