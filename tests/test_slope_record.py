# ------------------------------------------------------------------------------
# test_slope_record.py  record of the full sweeps at the chosen slope code
# ------------------------------------------------------------------------------
import pytest

from mambra.slope_record import corner_table, main
from mambra.trim_yield import YieldError

FIGURES = {"trim_code": 13, "tc_ppm": 24.1, "slope_code": 5, "tc_both_ppm": 9.3, "tc_swept_ppm": 9.4,
           "check_code": 5, "construction_err_mv": 0.021}


def write_sample(run, number, **changes):
    folder = run / "spec" / "trim" / f"tt_temp_27_vdd_3.3_sample_{number}"
    folder.mkdir(parents=True)
    values = {**FIGURES, **changes}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_worst_samples_in_both_orders(tmp_path):
    write_sample(tmp_path, 2, tc_ppm=31.5, tc_both_ppm=12.0)
    write_sample(tmp_path, 10, tc_swept_ppm=14.2, construction_err_mv=0.033)
    lines = corner_table(tmp_path, "tt")
    assert lines[0] == "tt, 2 samples"
    assert lines[3].split()[0] == "2" and lines[4].split()[0] == "10"
    assert "31.50 ppm/C (sample 2)" in lines[5]
    assert "12.00 ppm/C constructed, 14.20 ppm/C swept" in lines[6]
    assert "0.0330 mV" in lines[7]


def test_missing_or_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1)
    folder = tmp_path / "spec" / "trim" / "tt_temp_27_vdd_3.3_sample_2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("tc_ppm = 12.0\n")
    with pytest.raises(YieldError, match="no "):
        corner_table(tmp_path, "tt")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in FIGURES.items())
                                        .replace("tc_ppm = 24.1", "tc_ppm = nan?"))
    with pytest.raises(YieldError):
        corner_table(tmp_path, "tt")
    assert main([str(tmp_path), "tt"]) == 1
    assert main([str(tmp_path), "ff_hot"]) == 1
