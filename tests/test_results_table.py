# ------------------------------------------------------------------------------
# test_results_table.py : README table from a run's values
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

ROW = {"name": "gain", "min": 72, "unit": "dB"}


def records(*values, netlist="schematic"):
    return [{"row": "gain", "where": f"{corner} input_code=8.0", "value": str(value), "unit": "dB",
             "netlist": netlist} for corner, value in zip(["tt", "ss_cold", "ff_hot"], values)]


@pytest.mark.parametrize("values", [(80, 71.5, 90), (90, 80, 71.5), (71.5, 90, 80)])
def test_range_and_status_in_any_order(values):
    line = results_table.line(ROW, records(*values))
    assert "| 71.5 to 90 |" in line
    assert line.endswith("| unmet |")
    assert "| tt, ss_cold, ff_hot |" in line


def test_met_row_and_extracted_view():
    line = results_table.line({"name": "offset", "min": -0.9, "max": 0.9, "unit": "mV"},
                              [dict(r, row="offset") for r in records(-0.3, 0.85, 0.1, netlist="layout")])
    assert "| -0.3 to 0.85 |" in line and "| extracted |" in line and line.endswith("| met |")


def test_row_without_values_is_open():
    assert results_table.line(ROW, []).endswith("| not measured | | | open |")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.values_of(tmp_path)
