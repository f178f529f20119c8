# ------------------------------------------------------------------------------
# test_dac.py  span and step figures of the trim DAC bench
# ------------------------------------------------------------------------------
import pytest

from mambra.bench import BenchError
from mambra.bench_dac import dac_figures


def ramp(step_v, start=0.660):
    return [start + step_v * code for code in range(32)]


def test_linear_dac():
    figures = dac_figures(ramp(2.6e-3))
    assert figures["span_mv"] == pytest.approx(31 * 2.6)
    assert figures["step_min_mv"] == pytest.approx(2.6)
    assert figures["step_max_mv"] == pytest.approx(2.6)
    assert figures["vref_code16_v"] == pytest.approx(0.660 + 16 * 2.6e-3)


def test_unequal_steps_in_both_orders():
    vref = ramp(2.6e-3)
    vref[20:] = [value + 1.0e-3 for value in vref[20:]]
    figures = dac_figures(vref)
    assert figures["step_max_mv"] == pytest.approx(3.6)
    assert figures["step_min_mv"] == pytest.approx(2.6)
    vref = ramp(2.6e-3)
    vref[5:] = [value - 1.0e-3 for value in vref[5:]]
    figures = dac_figures(vref)
    assert figures["step_min_mv"] == pytest.approx(1.6)
    assert figures["step_max_mv"] == pytest.approx(2.6)


def test_falling_dac_gives_negative_span():
    figures = dac_figures(list(reversed(ramp(2.6e-3))))
    assert figures["span_mv"] == pytest.approx(-31 * 2.6)
    assert figures["step_max_mv"] == pytest.approx(-2.6)


def test_missing_reading_fails():
    with pytest.raises(BenchError):
        dac_figures(ramp(2.6e-3)[:31])


def test_dead_core_fails():
    vref = ramp(2.6e-3)
    vref[31] = 1e-38
    with pytest.raises(BenchError):
        dac_figures(vref)
