# ------------------------------------------------------------------------------
# slope_trim.py  PWL slope code from a hot insertion
# ------------------------------------------------------------------------------
import numpy as np

from .readings import ReadingError, as_reading, as_series

SLOPE_MIN = 0
SLOPE_MAX = 7
SLOPE_DEFAULT = 2
SLOPE_CODES = tuple(range(SLOPE_MIN, SLOPE_MAX + 1))

TRIM_TEMP = 27.0
HOT_TEMP = 125.0
# The lift must be well clear of the breakpoint to be read at the hot insertion.
HOT_TEMP_LOW = 60.0
HOT_TEMP_HIGH = 125.0
RANGE_C = (-40.0, 125.0)
KELVIN = 273.15

VREF_LOW_V = 0.5
VREF_HIGH_V = 0.9

# Lift of the part against the nominal lift, at the hot insertion. Outside this
# window the readings are at the wrong codes, swapped, or the PWL branch is dead.
LIFT_RATIO_LOW = 0.3
LIFT_RATIO_HIGH = 3.0

# The part's curve departs from the nominal shape by a bow through the two
# insertions, a (T - 27)(T - hot), which the readings cannot see: a from -0.006
# to 0.014 uV/C2 over the 90 samples of the trim bench, 0.003 uV/C2 between the
# corners' nominal curves. At ss_cold a code that the nominal shape favoured by
# 87 uV lost 90 uV to such a bow, so a code is taken only where it beats the
# first trim's code for every bow within the band, and by the margin, which
# covers the departure near the breakpoint that a bow does not describe (up to
# 80 uV on the curve, mostly common to both codes).
BOW_BAND_V_PER_C2 = 0.02e-6
BOW_STEPS = 21
GAIN_MARGIN_V = 40e-6


class SlopeTrimError(ValueError):
    pass


def copy_ratio(code):
    """k of a slope code: units of the M11 bank on, over the two units of M10."""
    check_code(code)
    return code / 2


def slope_bits(code):
    """Pin levels slope0..slope2 for a code, least significant first."""
    check_code(code)
    return [(code >> bit) & 1 for bit in range(3)]


def check_code(code):
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not SLOPE_MIN <= code <= SLOPE_MAX:
        raise SlopeTrimError(f"slope code {code!r} outside {SLOPE_MIN} to {SLOPE_MAX}")


class Shape:
    """Nominal curve at k = 1 less its 27 C value, and R4 INL at k = 1, on one temperature grid."""

    def __init__(self, temperatures, curve, lift):
        try:
            temperatures = np.array(as_series(temperatures, "shape temperature", -273.0, 400.0))
            curve = np.array(as_series(curve, "shape curve", -0.1, 0.1))
            lift = np.array(as_series(lift, "shape lift", -0.1, 0.1))
        except ReadingError as error:
            raise SlopeTrimError(str(error)) from None
        if not len(temperatures) == len(curve) == len(lift):
            raise SlopeTrimError("shape tables differ in length")
        if len(temperatures) < 5 or np.any(np.diff(temperatures) <= 0):
            raise SlopeTrimError("shape temperatures must rise, at least five points")
        if temperatures[0] > RANGE_C[0] or temperatures[-1] < RANGE_C[1]:
            raise SlopeTrimError(f"shape tables do not cover {RANGE_C[0]:g} to {RANGE_C[1]:g} C")
        inside = (temperatures >= RANGE_C[0]) & (temperatures <= RANGE_C[1])
        self.temperatures = temperatures[inside]
        self.curve = curve[inside] - np.interp(TRIM_TEMP, temperatures, curve)
        self.lift = lift[inside]

    def lift_at(self, temperature):
        return float(np.interp(temperature, self.temperatures, self.lift))

    def base_at(self, temperature):
        """Nominal curve at k = 0, less the k = 1 curve's 27 C value."""
        return float(np.interp(temperature, self.temperatures, self.curve - self.lift))


def hot_temperature(value):
    try:
        return as_reading(value, "hot insertion temperature", HOT_TEMP_LOW, HOT_TEMP_HIGH)
    except ReadingError as error:
        raise SlopeTrimError(str(error)) from None


def vref_reading(value, name):
    try:
        return as_reading(value, name, VREF_LOW_V, VREF_HIGH_V)
    except ReadingError as error:
        raise SlopeTrimError(str(error)) from None


def after_ptat_trim(vref_hot, code_change, step, hot_temp=HOT_TEMP):
    """Hot reading taken at the untrimmed PTAT code, moved to the code of the 27 C trim.

    step is the PTAT trim step at 27 C in V per code; it grows with absolute
    temperature, so at the hot insertion it is step (T + 273.15) / 300.15.
    """
    hot_temp = hot_temperature(hot_temp)
    vref_hot = vref_reading(vref_hot, "hot reading")
    step = as_reading(step, "PTAT trim step", 1e-3, 5e-3)
    if not isinstance(code_change, int) or isinstance(code_change, bool) or abs(code_change) > 31:
        raise SlopeTrimError(f"PTAT code change {code_change!r} is not a trim code difference")
    return vref_hot + code_change * step * (hot_temp + KELVIN) / (TRIM_TEMP + KELVIN)


def predict(shape, vref_27, hot_temp, hot_a, hot_b, code_27=SLOPE_DEFAULT):
    """Predicted VREF over the shape's grid at every slope code, {code: array}, and the part's terms.

    hot_a and hot_b are (slope code, VREF) at the hot insertion; vref_27 is
    read at 27 C at code_27 after the PTAT trim.
    """
    hot_temp = hot_temperature(hot_temp)
    vref_27 = vref_reading(vref_27, "27 C reading")
    readings = {}
    for pair in (hot_a, hot_b):
        try:
            code, value = pair
        except (TypeError, ValueError):
            raise SlopeTrimError(f"hot reading {pair!r} is not a (code, vref) pair") from None
        check_code(code)
        readings[code] = vref_reading(value, f"hot reading at slope code {code}")
    if len(readings) != 2:
        raise SlopeTrimError("the two hot readings must be at different slope codes")
    check_code(code_27)

    # lift per unit of k at the hot insertion, against the nominal lift there
    (code_a, vref_a), (code_b, vref_b) = sorted(readings.items())
    lift_per_k = (vref_b - vref_a) / (copy_ratio(code_b) - copy_ratio(code_a))
    nominal_lift = shape.lift_at(hot_temp)
    if nominal_lift <= 0:
        raise SlopeTrimError(f"nominal shape has no lift at {hot_temp:g} C")
    scale = lift_per_k / nominal_lift
    if not LIFT_RATIO_LOW <= scale <= LIFT_RATIO_HIGH:
        raise SlopeTrimError(f"hot readings give {scale:.2f} times the nominal lift, outside "
                             f"{LIFT_RATIO_LOW:g} to {LIFT_RATIO_HIGH:g}")

    # offset from the 27 C reading, then the tilt that the k = 0 hot reading leaves
    offset = vref_27 - shape.base_at(TRIM_TEMP) - copy_ratio(code_27) * scale * shape.lift_at(TRIM_TEMP)
    vref_hot_off = vref_a - copy_ratio(code_a) * lift_per_k
    tilt = (vref_hot_off - offset - shape.base_at(hot_temp)) / (hot_temp - TRIM_TEMP)

    temperatures = shape.temperatures
    base = offset + (shape.curve - shape.lift) + tilt * (temperatures - TRIM_TEMP)
    curves = {code: base + copy_ratio(code) * scale * shape.lift for code in SLOPE_CODES}
    return curves, {"lift_per_k_v": lift_per_k, "lift_scale": scale, "tilt_v_per_c": tilt}


def pick_slope(shape, vref_27, hot_temp, hot_a, hot_b, code_27=SLOPE_DEFAULT):
    """Slope code with the smallest predicted box over -40 to 125 C, kept at code_27 unless another wins for every bow.

    Returns (code, {code: predicted box in V}, terms). Raises SlopeTrimError on a
    missing, garbled or out-of-range reading.
    """
    curves, terms = predict(shape, vref_27, hot_temp, hot_a, hot_b, code_27)
    bow = (shape.temperatures - TRIM_TEMP) * (shape.temperatures - hot_temperature(hot_temp))
    bows = np.linspace(-BOW_BAND_V_PER_C2, BOW_BAND_V_PER_C2, BOW_STEPS)
    boxes = {code: np.array([np.ptp(curve + size * bow) for size in bows]) for code, curve in curves.items()}

    # a code must win against the first trim's code under every bow
    winners = [code for code, box in boxes.items()
               if code != code_27 and np.max(box - boxes[code_27]) < -GAIN_MARGIN_V]
    code = min(winners, key=lambda candidate: (np.max(boxes[candidate]), abs(candidate - code_27), candidate),
               default=code_27)
    terms["worst_box_v"] = float(np.max(boxes[code]))
    return code, {candidate: float(box[BOW_STEPS // 2]) for candidate, box in boxes.items()}, terms
