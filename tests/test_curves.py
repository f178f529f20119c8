# ------------------------------------------------------------------------------
# test_curves.py  readers and plots of the datasheet curves
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("curves", Path(__file__).parent.parent / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

SWEEP_LOG = """Note: No compatibility mode selected!
RESULT vref_trim 0.70038
RESULT hot_temp_0 25
RESULT hot_vref_0 0.700366
RESULT hot_nout_0 0.700366
RESULT hot_temp_1 30
RESULT hot_vref_1 0.7004
RESULT cold_temp_0 25
RESULT cold_vref_0 0.700366
RESULT cold_temp_1 20
RESULT cold_vref_1 0.70031
RESULT cold_temp_2 15
RESULT cold_vref_2 0.70025
"""

TRANSIENT_RAW = """Title: * run at tt, 3.3 v, 27 c
Date: Fri Dec 25 08:04:56  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(vref)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00
 1\t3.000000000000000e-04
\t3.300000000000000e+00
\t6.990000000000000e-01
"""

AC_RAW = """Title: * run at tt, 2.7 v, 27 c
Date: Fri Dec 25 08:04:57  2026
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(vref)\tvoltage
Values:
 0\t1.000000000000000e+01,0.000000000000000e+00
\t1.000000000000000e-03,0.000000000000000e+00
 1\t1.000000000000000e+05,0.000000000000000e+00
\t0.000000000000000e+00,1.000000000000000e-05
"""


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Temperature sweeps and figures
# ------------------------------------------------------------------------------

def test_sweeps_merged_in_rising_temperature(tmp_path):
    temps, vref = curves.read_sweep(write(tmp_path, "trim_sweep.log", SWEEP_LOG))
    assert temps == [15, 20, 25, 30]
    assert vref == pytest.approx([0.70025, 0.70031, 0.700366, 0.7004])


def test_missing_sweep_log_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="trim_sweep.log"):
        curves.read_sweep(tmp_path / "trim_sweep.log")


def test_garbled_result_line_fails(tmp_path):
    path = write(tmp_path, "trim_sweep.log", SWEEP_LOG.replace("RESULT hot_vref_1 0.7004", "RESULT hot_vref_1"))
    with pytest.raises(curves.CurvesError, match="unparsed line"):
        curves.read_sweep(path)
    path = write(tmp_path, "trim_sweep.log", SWEEP_LOG.replace("0.7004\n", "0.7o04\n"))
    with pytest.raises(curves.CurvesError, match="unparsed number"):
        curves.read_sweep(path)


def test_sweep_without_cold_half_fails(tmp_path):
    text = "\n".join(line for line in SWEEP_LOG.splitlines() if "cold" not in line)
    with pytest.raises(curves.CurvesError, match="no cold temperature sweep"):
        curves.read_sweep(write(tmp_path, "trim_sweep.log", text))


def test_sweep_point_gap_fails(tmp_path):
    text = SWEEP_LOG.replace("RESULT cold_temp_1 20\nRESULT cold_vref_1 0.70031\n", "")
    with pytest.raises(curves.CurvesError, match="not numbered"):
        curves.read_sweep(write(tmp_path, "trim_sweep.log", text))


def test_empty_log_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="no RESULT"):
        curves.read_results(write(tmp_path, "trim_sweep.log", "ngspice stopped\n"))


def test_figures_of_command_log(tmp_path):
    path = write(tmp_path, "command.log", "trim_code = 17\ntc_ppm = 12.3822\n")
    figures = curves.read_figures(path)
    assert curves.figure(figures, "tc_ppm", path) == pytest.approx(12.3822)
    with pytest.raises(curves.CurvesError, match="no figure vref_code5_v"):
        curves.figure(figures, "vref_code5_v", path)
    with pytest.raises(curves.CurvesError, match="not a finite number"):
        curves.read_figures(write(tmp_path, "command.log", "tc_ppm = nan\n"))


# ------------------------------------------------------------------------------
# Rawfiles
# ------------------------------------------------------------------------------

def test_real_rawfile(tmp_path):
    vectors = curves.read_raw(write(tmp_path, "startup.raw", TRANSIENT_RAW))
    assert list(vectors) == ["time", "v(vdd)", "v(vref)"]
    assert vectors["time"] == [0.0, 3e-4]
    assert vectors["v(vref)"] == [0.0, 0.699]


def test_complex_rawfile(tmp_path):
    vectors = curves.read_raw(write(tmp_path, "psrr.raw", AC_RAW))
    assert vectors["frequency"] == [10.0, 1e5]
    assert abs(vectors["v(vref)"][1]) == pytest.approx(1e-5)


def test_psrr_from_raw(tmp_path):
    for corner in curves.CORNERS:
        for supply in curves.PSRR_SUPPLIES:
            write(tmp_path / "spec" / "psrr" / f"{corner}_vdd_{supply}", "psrr.raw", AC_RAW)
    result = curves.psrr_curves(tmp_path)
    frequencies, psrr = result[("ff_hot", "3.6")]
    assert frequencies == [10.0, 1e5]
    assert psrr == pytest.approx([60.0, 100.0])


def test_short_rawfile_fails(tmp_path):
    path = write(tmp_path, "startup.raw", TRANSIENT_RAW.rstrip().rsplit("\n", 1)[0])
    with pytest.raises(curves.CurvesError, match="words for 2 points"):
        curves.read_raw(path)


def test_garbled_rawfiles_fail(tmp_path):
    cases = {
        "no header": "Values:\n 0\t1.0\n",
        "bad count": TRANSIENT_RAW.replace("No. Variables: 3", "No. Variables: three"),
        "bad value": TRANSIENT_RAW.replace("6.990000000000000e-01", "6.99e-01x"),
        "renumbered": TRANSIENT_RAW.replace(" 1\t3.0", " 7\t3.0"),
        "real in complex": AC_RAW.replace("1.000000000000000e-03,0.000000000000000e+00", "1.0e-03"),
    }
    for name, text in cases.items():
        with pytest.raises(curves.CurvesError):
            curves.read_raw(write(tmp_path, f"{name}.raw", text))


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path, "startup.raw", TRANSIENT_RAW)
    with pytest.raises(curves.CurvesError, match="no vector v\\(xdut.vreg\\)"):
        curves.vector(curves.read_raw(path), "v(xdut.vreg)", path)


# ------------------------------------------------------------------------------
# Run folders and plots
# ------------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="run folder missing"):
        curves.run_folder(tmp_path, "startup", "tt")


def test_missing_sample_fails(tmp_path):
    for sample in range(1, curves.SAMPLES + 1):
        if sample != 7:
            (tmp_path / "spec" / "trim" / f"tt_{curves.TRIM_AT}_sample_{sample}").mkdir(parents=True)
    with pytest.raises(curves.CurvesError, match=r"samples \[7\] missing"):
        curves.sample_folders(tmp_path, "trim", "tt")
    (tmp_path / "spec" / "trim" / f"tt_{curves.TRIM_AT}_sample_7").mkdir()
    folders = curves.sample_folders(tmp_path, "trim", "tt")
    assert [folder.name[-2:] for folder in folders[-2:]] == ["29", "30"]


def test_psrr_plot_with_model_curve(tmp_path):
    measured = {("tt", "2.7"): ([10.0, 1e5], [100.0, 60.0]), ("tt", "3.6"): ([10.0, 1e5], [98.0, 61.0])}
    model = {"model, tt": ([10.0, 1e5], [99.0, 59.0])}
    path = tmp_path / "psrr.png"
    curves.plot_psrr(measured, path, "test", model=model)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_psrr_curve_read_and_refused(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(curves.CurvesError):
        curves.model_psrr_curve(tmp_path)
    rows = "".join(f"{10 ** (1 + k / 4):.6g},{100 - k:.4f}\n" for k in range(12))
    (folder / "model_psrr.csv").write_text("frequency_hz,psrr_db\n" + rows)
    (label, (frequencies, psrr)), = curves.model_psrr_curve(tmp_path).items()
    assert "model" in label and len(frequencies) == 12 and psrr[0] == 100
    (folder / "model_psrr.csv").write_text("frequency_hz,psrr_db\n10,abc\n")
    with pytest.raises(curves.CurvesError):
        curves.model_psrr_curve(tmp_path)
