# ------------------------------------------------------------------------------
# test_slope_trim.py  slope code from the hot insertion
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from mambra.slope_trim import (BOW_BAND_V_PER_C2, Shape, SlopeTrimError, after_ptat_trim, copy_ratio, pick_slope,
                               predict, slope_bits)

# nominal shape: a bow that peaks near the 40 C breakpoint, a small tilt, and a
# lift of 10 uV/K above 40 C (0.85 mV at 125 C), balanced so that k = 1 is best
TEMPS = np.arange(-40.0, 126.0, 5.0)
LIFT = 1e-5 * np.maximum(0.0, TEMPS - 40)
BASE = -1.5e-7 * (TEMPS - 42) ** 2 - 5e-6 * (TEMPS - 27)
BASE -= np.interp(27, TEMPS, BASE)
SHAPE = Shape(TEMPS, BASE + LIFT, LIFT)
STEP = 2.7e-3


def part(tilt=0.0, lift_scale=1.0, vref_27=0.700, code_change=0, step_growth=1.0):
    """VREF(T, k) of a constructed part, code_change PTAT codes from its 27 C trim."""
    def vref(temp, k):
        ptat = code_change * STEP * (temp + 273.15) / 300.15 * (1 + (step_growth - 1) * (temp - 27) / 98)
        return (vref_27 + np.interp(temp, TEMPS, BASE) + tilt * (temp - 27)
                + lift_scale * (k * np.interp(temp, TEMPS, LIFT) - np.interp(27, TEMPS, LIFT)) + ptat)
    return vref


def pick(vref, hot=125.0, codes=(0, 7)):
    return pick_slope(SHAPE, vref(27, 1), hot, (codes[0], vref(hot, codes[0] / 2)), (codes[1], vref(hot, codes[1] / 2)))


def true_best(vref):
    boxes = {code: np.ptp(vref(TEMPS, code / 2)) for code in range(8)}
    return min(boxes, key=boxes.get)


def test_copy_ratio_and_bits():
    assert [copy_ratio(code) for code in (0, 2, 7)] == [0, 1, 3.5]
    assert slope_bits(2) == [0, 1, 0]
    assert slope_bits(6) == [0, 1, 1]
    with pytest.raises(SlopeTrimError):
        slope_bits(8)


def test_nominal_part_keeps_default():
    code, boxes, terms = pick(part())
    assert code == 2
    assert terms["lift_scale"] == pytest.approx(1.0)
    assert terms["tilt_v_per_c"] == pytest.approx(0.0, abs=1e-12)
    assert boxes[2] == pytest.approx(np.ptp(part()(TEMPS, 1.0)), abs=1e-9)


@pytest.mark.parametrize("tilt, lift_scale, expected", [
    (-5e-6, 1.0, 4),     # falls at the hot end: more lift
    (-5e-6, 2.0, 2),     # same fall, twice the lift per code
    (-5e-6, 0.5, 7),
    (-20e-6, 1.0, 7),    # beyond the range: the top code
    (10e-6, 1.0, 0),     # rises at the hot end: PWL off
])
def test_known_answers(tilt, lift_scale, expected):
    vref = part(tilt, lift_scale)
    assert pick(vref)[0] == expected == true_best(vref)


def test_small_gain_keeps_the_default():
    # code 0 beats code 1 by 27 uV and code 1 beats code 2 by 135 uV: code 1
    vref = part(5e-6)
    code, boxes, _ = pick(vref)
    assert true_best(vref) == 0
    assert boxes[1] - boxes[0] == pytest.approx(27e-6, abs=2e-6)
    assert code == 1


def test_gain_that_a_bow_undoes_keeps_the_default():
    # code 1 beats code 2 by 102 uV on the plain part, and loses 68 uV on the same
    # part with a bow of the band's size, so the first trim's code stays
    vref = part(3e-6)
    assert true_best(vref) == 1
    assert pick(vref)[0] == 2

    def bowed(temp, k):
        return vref(temp, k) + BOW_BAND_V_PER_C2 * (temp - 27) * (temp - 125)
    assert np.ptp(bowed(TEMPS, 0.5)) > np.ptp(bowed(TEMPS, 1.0))


def test_predicted_curve_is_the_part():
    vref = part(-7e-6, 1.4, 0.6985)
    curves, terms = predict(SHAPE, vref(27, 1), 125, (0, vref(125, 0)), (7, vref(125, 3.5)))
    assert terms["tilt_v_per_c"] == pytest.approx(-7e-6, rel=1e-9)
    assert terms["lift_per_k_v"] == pytest.approx(1.4 * 0.85e-3, rel=1e-9)
    for code in (0, 3, 7):
        assert np.allclose(curves[code], vref(TEMPS, code / 2), atol=1e-12)


def test_hot_codes_in_either_order():
    vref = part(-4e-6, 1.2)
    forward = pick_slope(SHAPE, vref(27, 1), 125, (1, vref(125, 0.5)), (6, vref(125, 3.0)))
    backward = pick_slope(SHAPE, vref(27, 1), 125, (6, vref(125, 3.0)), (1, vref(125, 0.5)))
    assert forward[0] == backward[0] == pick(vref)[0]
    assert forward[1] == pytest.approx(backward[1])


def test_hot_insertion_at_85c():
    vref = part(-5e-6)
    assert pick(vref, hot=85.0)[0] == 4
    assert pick(vref, hot=85.0, codes=(2, 5))[0] == 4


def test_ptat_correction_known_answer():
    # one code at 125 C is 2.7 mV times 398.15 / 300.15
    assert after_ptat_trim(0.7, 1, STEP) == pytest.approx(0.7 + 3.581559e-3, abs=1e-8)
    assert after_ptat_trim(0.7, -2, STEP, 85.0) == pytest.approx(0.7 - 2 * STEP * 358.15 / 300.15, abs=1e-12)


# Listed miss: with the hot insertion first and nine codes of trim, the 1% error
# in the step's growth reads the falling part 0.32 mV high at 125 C, and the bow
# band then keeps code 2 where the 27 C-first order takes code 4.
MISS_HOT_FIRST = pytest.mark.xfail(strict=True, reason="hot-first reading 0.32 mV high keeps the default code")


@pytest.mark.parametrize("tilt", [-5e-6, 0.0, 4e-6])
@pytest.mark.parametrize("code_change", [pytest.param(-9, id="minus9"), 6])
def test_insertions_in_both_orders(tilt, code_change, request):
    if tilt == -5e-6 and code_change == -9:
        request.applymarker(MISS_HOT_FIRST)
    # hot insertion first at the untrimmed code 16, code_change codes from the 27 C
    # trim's code, on a part whose trim step grows 1% faster than absolute temperature
    trimmed = part(tilt)
    untrimmed = part(tilt, code_change=-code_change, step_growth=1.01)
    hot_first = [after_ptat_trim(untrimmed(125, code / 2), code_change, STEP) for code in (0, 7)]
    code = pick_slope(SHAPE, trimmed(27, 1), 125, (0, hot_first[0]), (7, hot_first[1]))[0]
    assert abs(code - pick(trimmed)[0]) <= 1


@pytest.mark.parametrize("reading", [None, "abc", "", float("nan"), float("inf"), True])
def test_garbled_or_missing_reading_fails(reading):
    vref = part()
    with pytest.raises(SlopeTrimError, match="reading"):
        pick_slope(SHAPE, reading, 125, (0, vref(125, 0)), (7, vref(125, 3.5)))
    with pytest.raises(SlopeTrimError, match="reading"):
        pick_slope(SHAPE, vref(27, 1), 125, (0, reading), (7, vref(125, 3.5)))
    with pytest.raises(SlopeTrimError, match="reading"):
        pick_slope(SHAPE, vref(27, 1), 125, (0, vref(125, 0)), (7, reading))
    for pair in (None, 0.7, (0,), (0, 0.7, 1)):
        with pytest.raises(SlopeTrimError, match="pair"):
            pick_slope(SHAPE, vref(27, 1), 125, pair, (7, vref(125, 3.5)))


@pytest.mark.parametrize("value", [0.3, 1.2, -0.7])
def test_out_of_range_reading_fails(value):
    vref = part()
    with pytest.raises(SlopeTrimError, match="reading"):
        pick_slope(SHAPE, value, 125, (0, vref(125, 0)), (7, vref(125, 3.5)))
    with pytest.raises(SlopeTrimError, match="reading"):
        pick_slope(SHAPE, vref(27, 1), 125, (0, value), (7, vref(125, 3.5)))


@pytest.mark.parametrize("hot", [27.0, 40.0, 150.0, None, "hot"])
def test_hot_temperature_out_of_range_fails(hot):
    vref = part()
    with pytest.raises(SlopeTrimError, match="temperature"):
        pick_slope(SHAPE, vref(27, 1), hot, (0, vref(125, 0)), (7, vref(125, 3.5)))


def test_bad_codes_and_swapped_readings_fail():
    vref = part()
    low, high = vref(125, 0), vref(125, 3.5)
    with pytest.raises(SlopeTrimError, match="different"):
        pick_slope(SHAPE, vref(27, 1), 125, (7, low), (7, high))
    with pytest.raises(SlopeTrimError, match="slope code"):
        pick_slope(SHAPE, vref(27, 1), 125, (0, low), (8, high))
    with pytest.raises(SlopeTrimError, match="slope code"):
        pick_slope(SHAPE, vref(27, 1), 125, (-1, low), (7, high))
    # readings swapped between the codes give a negative lift
    with pytest.raises(SlopeTrimError, match="nominal lift"):
        pick_slope(SHAPE, vref(27, 1), 125, (0, high), (7, low))


def test_bad_shape_fails():
    with pytest.raises(SlopeTrimError, match="cover"):
        Shape(TEMPS[2:], (BASE + LIFT)[2:], LIFT[2:])
    with pytest.raises(SlopeTrimError, match="length"):
        Shape(TEMPS, BASE[1:], LIFT)
    with pytest.raises(SlopeTrimError, match="rise"):
        Shape(TEMPS[::-1], BASE + LIFT, LIFT)
    with pytest.raises(SlopeTrimError, match="reading"):
        Shape(TEMPS, [None] + list(BASE[1:]), LIFT)
