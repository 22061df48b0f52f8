# ----------------------------------------------------------------------------
# test_datasheet.py : results table of the datasheet
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

CUTOFF = {"name": "cutoff", "min": 190, "max": 210}
NOISE  = {"name": "noise", "max": 400}
FUNCTION = {"name": "function", "min": 30}


# ---------------------------------------------------------------- margins
def test_margin_of_each_limit_kind():
    assert results_table.margin(NOISE, 239.0) == pytest.approx(161.0)
    assert results_table.margin(FUNCTION, 42.5) == pytest.approx(12.5)
    assert results_table.margin(CUTOFF, 198.0) == pytest.approx(8.0)
    assert results_table.margin(CUTOFF, 224.3) == pytest.approx(-14.3)


@pytest.mark.parametrize("found", [
    [("tt", 199.0), ("slow", 224.3), ("fast", 198.8)],
    [("fast", 198.8), ("slow", 224.3), ("tt", 199.0)],
])
def test_worst_in_both_orders(found):
    assert results_table.worst_of(CUTOFF, found) == ("slow", 224.3)


@pytest.mark.parametrize("found", [
    [("tt", 239.0), ("fast", 281.0)],
    [("fast", 281.0), ("tt", 239.0)],
])
def test_worst_of_an_upper_limit(found):
    assert results_table.worst_of(NOISE, found) == ("fast", 281.0)


# ---------------------------------------------------------------- whole table
def build_folder(tmp_path, frost_rows):
    for config, text in (("frost", frost_rows), ("frost_core", "row,where,value,unit,netlist\n")):
        folder = tmp_path / config / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(text)
    return tmp_path


def test_table_marks_the_missed_corner(tmp_path):
    build = build_folder(tmp_path, "row,where,value,unit,netlist\n"
                                   "cutoff,tt,199.0,MHz,schematic\n"
                                   "cutoff,slow,224.3,MHz,schematic\n")
    text = results_table.table(build, "test run")
    block = text[text.index("   * - cutoff\n"):].split("   * - ")[1]
    assert "unmet (slow)" in block
    assert "-14.3" in block
    assert "extracted core" in block


def test_missing_values_fail(tmp_path):
    build = build_folder(tmp_path, "row,where,value,unit,netlist\n")
    shutil.rmtree(build / "frost")
    with pytest.raises(SystemExit):
        results_table.table(build, "test run")


def test_garbled_value_fails(tmp_path):
    build = build_folder(tmp_path, "row,where,value,unit,netlist\ncutoff,tt,19x9,MHz,schematic\n")
    with pytest.raises(SystemExit):
        results_table.table(build, "test run")
