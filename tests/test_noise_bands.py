# ------------------------------------------------------------------------------
# test_noise_bands.py  band noise and spot density on known spectra
# ------------------------------------------------------------------------------
import math

import pytest

from mambra.noise_bands import band_rms, figures, read_spectrum, spot
from mambra.readings import ReadingError


def decade_grid(start, stop, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def spectrum_text(frequencies, densities):
    return "".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequencies, densities))


def log_text(vref=0.7, total=None):
    lines = [f"vref_noise_op_v = {vref}"]
    if total is not None:
        lines.append(f"noise_total_uv = {total}")
    return "\n".join(lines) + "\n"


def test_white_noise_band():
    frequencies = decade_grid(0.1, 1e5)
    densities = [50e-9] * len(frequencies)
    assert band_rms(frequencies, densities, 10, 1e5) == pytest.approx(50e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_flicker_noise_band():
    # 1/f power: each decade holds k ln 10
    frequencies = decade_grid(0.1, 1e5)
    k = (1e-6) ** 2
    densities = [math.sqrt(k / f) for f in frequencies]
    assert band_rms(frequencies, densities, 0.1, 10) == pytest.approx(math.sqrt(k * 2 * math.log(10)), rel=1e-9)


def test_single_pole_band_close_to_exact():
    # white density through one pole at 1 kHz: the integral is d0^2 fp atan(f / fp)
    frequencies = decade_grid(0.1, 1e5)
    densities = [100e-9 / math.sqrt(1 + (f / 1e3) ** 2) for f in frequencies]
    exact = 100e-9 * math.sqrt(1e3 * (math.atan(1e5 / 1e3) - math.atan(10 / 1e3)))
    assert band_rms(frequencies, densities, 10, 1e5) == pytest.approx(exact, rel=2e-3)


def test_spot_on_and_between_points():
    frequencies = decade_grid(0.1, 1e5)
    densities = [1e-6 / math.sqrt(f) for f in frequencies]
    assert spot(frequencies, densities, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-9)
    assert spot(frequencies, densities, 1.5e3) == pytest.approx(1e-6 / math.sqrt(1.5e3), rel=1e-9)


def test_band_edge_off_the_grid_fails():
    frequencies = decade_grid(0.1, 1e5)
    with pytest.raises(ReadingError, match="not a point"):
        band_rms(frequencies, [1e-9] * len(frequencies), 0.15, 10)


def test_figures_of_a_white_spectrum():
    frequencies = decade_grid(0.1, 1e5)
    text = spectrum_text(frequencies, [50e-9] * len(frequencies))
    total = 50e-9 * math.sqrt(1e5 - 0.1) * 1e6
    values = figures(text, log_text(total=total))
    assert values["noise_lf_uv"] == pytest.approx(50e-9 * math.sqrt(9.9) * 1e6, rel=1e-6)
    assert values["noise_band_uv"] == pytest.approx(50e-9 * math.sqrt(1e5 - 10) * 1e6, rel=1e-6)
    assert values["noise_1k_nv"] == pytest.approx(50, rel=1e-6)


def test_circuit_not_started_fails():
    frequencies = decade_grid(0.1, 1e5)
    with pytest.raises(ReadingError, match="not started"):
        figures(spectrum_text(frequencies, [50e-9] * len(frequencies)), log_text(vref=0.02, total=15.8))


def test_bands_against_a_different_total_fail():
    frequencies = decade_grid(0.1, 1e5)
    with pytest.raises(ReadingError, match="add up"):
        figures(spectrum_text(frequencies, [50e-9] * len(frequencies)), log_text(total=20.0))


def test_missing_total_fails():
    frequencies = decade_grid(0.1, 1e5)
    with pytest.raises(ReadingError, match="noise_total_uv"):
        figures(spectrum_text(frequencies, [50e-9] * len(frequencies)), log_text())


def test_garbled_spectrum_fails():
    with pytest.raises(ReadingError, match="not two numbers"):
        read_spectrum(" 1.0e-01  5.0e-08 \n 1.1e-01  nan? \n")
    with pytest.raises(ReadingError, match="columns"):
        read_spectrum(" 1.0e-01  5.0e-08  0.0 \n")
    with pytest.raises(ReadingError, match="rise"):
        read_spectrum(" 1.0e-01  5.0e-08 \n 1.0e-01  5.0e-08 \n")
    with pytest.raises(ReadingError, match="fewer than two"):
        read_spectrum("")
