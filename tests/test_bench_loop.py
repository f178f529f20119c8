# ------------------------------------------------------------------------------
# test_bench_loop.py  readings of the two injections of one loop run
# ------------------------------------------------------------------------------
import math

import pytest

from mambra.bench_loop import injection_readings, margins_of
from mambra.loopgain import margins
from mambra.readings import ReadingError


def loop_results(points=160):
    # driver transconductance G into Ya, load Yb, each an R parallel C: the loop gain is G / (Ya + Yb)
    results, frequencies, gains = {}, [], []
    for index in range(points):
        f = 10 ** (index / 20)
        w = 2 * math.pi * f
        g, ya, yb = 1e-3, 1e-6 + 1j * w * 10e-12, 1e-7 + 1j * w * 2e-12
        v_load = 1.0 / (1 + (g + yb) / ya)
        v_drive = v_load - 1.0
        i_drive = -(g + ya) / (g + ya + yb)
        for kind in ("voltage", "current"):
            results[f"{kind}_f_{index}"] = f
            results[f"{kind}_started"] = 0.7
        results[f"voltage_drive_re_{index}"], results[f"voltage_drive_im_{index}"] = v_drive.real, v_drive.imag
        results[f"voltage_load_re_{index}"], results[f"voltage_load_im_{index}"] = v_load.real, v_load.imag
        results[f"current_probe_re_{index}"], results[f"current_probe_im_{index}"] = -i_drive.real, -i_drive.imag
        frequencies.append(f)
        gains.append(g / (ya + yb))
    return results, frequencies, gains


def test_margins_of_a_known_loop():
    results, frequencies, gains = loop_results()
    ugf, pm, _ = margins_of(results)
    expected_ugf, expected_pm, _ = margins(frequencies, gains)
    assert ugf == pytest.approx(expected_ugf, rel=1e-6)
    assert pm == pytest.approx(expected_pm, abs=1e-6)


def test_missing_reading_fails():
    results, _, _ = loop_results()
    del results["current_probe_im_7"]
    with pytest.raises(ReadingError, match="lacks"):
        injection_readings(results)


def test_short_current_sweep_fails():
    results, _, _ = loop_results()
    del results["current_f_159"]
    with pytest.raises(ReadingError, match="different"):
        injection_readings(results)


def test_sweeps_on_different_frequencies_fail():
    results, _, _ = loop_results()
    results["current_f_20"] *= 1.01
    with pytest.raises(ReadingError, match="differ in frequency"):
        injection_readings(results)
