# ------------------------------------------------------------------------------
# test_results.py  README results table from run files
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at code 16, every corner | at least 0.68, at most 0.72 | 0.69 | V | ff_hot | 0.69 | 0.70 | met on the schematic |
"""


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "vref_mid,tt,0.7004,V,schematic\n"
                    "vref_mid,ff_hot,0.6946,V,extracted\n"
                    "vref_trim,tt temp=27 vdd=3.3 sample 2,0.7010,V,schematic\n"
                    "vref_trim,tt temp=27 vdd=3.3 sample 1,0.6990,V,schematic\n")
    values = results.read_values(path)
    assert results.cell(values["vref_trim"]["tt"], "V") == "0.699 to 0.701"
    assert results.cell(values["vref_mid"]["ff_hot"], "V") == "0.6946"
    assert results.cell([], "V") == "-"


def test_bound_below_resolution():
    assert results.number(0.0005, "mV") == "< 0.07"
    assert results.number(0.5, "mV") == "0.5"
    assert results.number(0.0005, "V") == "0.0005"


def test_verdicts(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    assert results.read_table(path)["VREF at code 16, every corner"] == [
        ("at least 0.68, at most 0.72", "met on the schematic")]


def test_rows_sharing_an_about_text_keep_their_order(tmp_path):
    header, rule = TABLE.splitlines()[:2]
    lines = [header, rule,
             "| supply current | at most 90 | 53 | uA | tt | 53 | 53 | met |",
             "| supply current | at most 60 | 61 | uA | tt | 61 | 61 | missed |"]
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    assert results.read_table(path)["supply current"] == [("at most 90", "met"), ("at most 60", "missed")]


@pytest.mark.parametrize("text", ["", "row,where\nvref_mid,tt\n", "row,where,value,unit,netlist\nvref_mid,tt,abc,V,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| broken | line |\n")
    with pytest.raises(results.ResultsError):
        results.read_table(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    with pytest.raises(results.ResultsError):
        results.read_table(tmp_path / "none.md")


def test_netlist_label_names_the_extracted_cells():
    assert results.netlist_label(["schematic"], ["mambra_core"]) == "mambra_core extracted, rest schematic"
    assert results.netlist_label(["schematic"], []) == "schematic"
    assert results.netlist_label([], ["mambra_core"]) == "-"


def test_extracted_cells_of_the_main_configuration():
    assert results.extracted_cells("signoff/mambra.toml") == ["mambra_core"]
