# ------------------------------------------------------------------------------
# bench_trim.py  trims at 27 C and at the hot insertion, sweeps temperature
# ------------------------------------------------------------------------------
import csv
import os

from . import bench, detector, slope_trim, spice, tempco, trim
from .fixture import RUNNING_VREF, code_seeds, dut, power_up_state, seed_lines, seeded_vref
from .slope_trim import SLOPE_DEFAULT, SLOPE_MAX, SLOPE_MIN, copy_ratio

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
READ_CODES = (8, 24)
# Both temperature sweeps start near 27 C, where the operating point is found for
# every sample; a sweep that starts at 125 C or -40 C can land in a false state.
SWEEP_START = 25
SWEEP_ENDS = (125, -40)
SWEEP_NAMES = ("hot", "cold")
SWEEP_STEP = 5

# PWL injection threshold for t_break_c, as a voltage on R4 (10 nA into about 0.93 kOhm).
BREAK_CURRENT_A = 10e-9

# rppd model terms: drawn width bias, and head resistance times width
RPPD_WIDTH_BIAS = 0.006e-6
RPPD_HEAD_OHM_M = 35e-6

# hot insertion of the slope trim
HOT_TEMPS = (125.0, 85.0)
HOT_CODES = (SLOPE_MIN, SLOPE_MAX)
CONFIRM_STEP = SWEEP_STEP
NOMINAL_SHAPE = bench.ROOT / "mambra" / "nominal_shape.csv"
# Samples whose first-trim TC passes this get a full sweep at the chosen slope
# code, as the nominal run does: the worst three or four of 30 at each corner.
CHECK_TC_PPM = 15.0
# MAMBRA_SLOPE_SWEEPS=all sweeps every sample at its chosen slope code (make slope-sweeps).
SWEEP_ALL = "MAMBRA_SLOPE_SWEEPS"

# supplies at which the detector's static margins are read over temperature
DETECTOR_VDD = (2.7, 3.3, 3.6)


def trim_state(setup, code):
    """Power-up state at one code at the trim conditions, 27 C and 3.3 V."""
    return power_up_state(setup, code, vdd=TRIM_VDD, temp=TRIM_TEMP)


def read_codes(setup, state=None):
    """VREF at code 16 and the two read codes, seeded from the code-16 state."""
    state = trim_state(setup, trim.CODE_NOMINAL) if state is None else state
    codes = (trim.CODE_NOMINAL,) + READ_CODES
    return {f"vref_{code}": seeded_vref(setup, state, code, TRIM_VDD, TRIM_TEMP) for code in codes}


def sweep_lines(prefix, probes):
    """DC temperature sweeps from 25 C to 125 C and to -40 C, each probe echoed per point."""
    lines = []
    for direction, stop in zip(SWEEP_NAMES, SWEEP_ENDS):
        step = SWEEP_STEP if stop > SWEEP_START else -SWEEP_STEP
        lines += [
            f"dc temp {SWEEP_START} {stop} {step}",
            "let count = length(v(vref))",
            "let index = 0",
            "while index < count",
            # the sweep's scale vector is named temp-sweep, which the control language
            # cannot address, so the temperature is rebuilt from the index
            f"  let t = {SWEEP_START} + {step} * index",
            f'  echo "RESULT {prefix}{direction}_temp_$&index $&t"',
        ]
        for label, vector in probes.items():
            lines += [f"  let p = {vector}[index]", f'  echo "RESULT {prefix}{direction}_{label}_$&index $&p"']
        lines += ["  let index = index + 1", "end"]
    return lines


def sweep_points(results, prefix, labels):
    """{temp: {label: value}} from the echoed sweeps, both directions merged."""
    points = {}
    for direction, stop in zip(SWEEP_NAMES, SWEEP_ENDS):
        expected = abs(stop - SWEEP_START) // SWEEP_STEP + 1
        count = sum(1 for key in results if key.startswith(f"{prefix}{direction}_temp_"))
        if count != expected:
            raise bench.BenchError(f"{prefix}{direction} temperature sweep gave {count} points, expected {expected}")
        for index in range(count):
            temp = results[f"{prefix}{direction}_temp_{index}"]
            points[temp] = {label: results[f"{prefix}{direction}_{label}_{index}"] for label in labels}
    return points


def trimmed_sweep(setup, code, sweep_vdd=None, state=None, slope=SLOPE_DEFAULT):
    """VREF, nout and ntap from -40 to 125 C at one code, trimmed at 27 C and 3.3 V.

    The sweeps run at the corner's supply unless sweep_vdd is given. state is
    the power-up state at this code at 27 C and 3.3 V, when already at hand.
    """
    sweep_vdd = setup["vdd"] if sweep_vdd is None else sweep_vdd
    state = trim_state(setup, code) if state is None else state
    lines = seed_lines(code_seeds(state, code, slope, setup["vdig"])) + [
        ".control",
        "op",
        "let trimmed = (v(vref) - 0.7) * 1e6",
        'echo "RESULT vref_trim_uv $&trimmed"',
        f"alter vsupply dc = {sweep_vdd:g}",
    ]
    probes = {"vref": "v(vref)", "nout": "v(xdut.xcore.nout)", "ntap": "v(xdut.xcore.ntap)"}
    lines += sweep_lines("", probes) + [".endc"]
    body = dut(TRIM_VDD, code, setup["vdig"], slope=slope) + "\n".join(lines)
    text = bench.deck(f"Mambra trimmed VREF from -40 to 125 C, slope code {slope}", setup["header"], setup["cells"],
                      body, temp=TRIM_TEMP, vdd=TRIM_VDD)
    results = spice.run(text, setup["folder"], "trim_sweep" if slope == SLOPE_DEFAULT else f"trim_sweep_slope{slope}")

    points = sweep_points(results, "", probes)
    temps = sorted(points)
    vref = [points[temp]["vref"] for temp in temps]
    nout = [points[temp]["nout"] for temp in temps]
    ntap = [points[temp]["ntap"] for temp in temps]
    stopped = [temp for temp, value in zip(temps, vref) if value < RUNNING_VREF]
    if stopped:
        raise bench.BenchError(f"core not running in the temperature sweep at {stopped} C")
    return 0.7 + results["vref_trim_uv"] * 1e-6, temps, vref, nout, ntap


def pwl_excess(nout, ntap):
    """Voltage on R4 from the PWL current, against the R3/R4 ratio at the coldest point."""
    ratio = (nout[0] - ntap[0]) / ntap[0]
    return [tap - (out - tap) / ratio for out, tap in zip(nout, ntap)]


def rppd_ohms(width, length, sheet):
    """rppd body plus its two heads, as the kit's model computes them (b = 0)."""
    return sheet * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD_OHM_M / width


def r4_ohms(cells, sheet):
    """R4, the rppd units in parallel between ntap and vss in mambra_core."""
    from .netlist import join_continuations
    inside = False
    conductance = 0.0
    for line in join_continuations(cells):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "mambra_core"
            continue
        if inside and words[0].lower().startswith("x") and len(words) > 4 and words[4].lower() == "rppd":
            if {words[1], words[2]} == {"ntap", "vss"}:
                parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
                conductance += 1 / rppd_ohms(spice_number(parameters["w"]), spice_number(parameters["l"]), sheet)
    if not conductance:
        raise bench.BenchError("R4 (rppd from ntap to vss) not found in mambra_core")
    return 1 / conductance


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = text.lower().strip("'\"")
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def detector_sweeps(setup, code, state):
    """Detector node levels over -40 to 125 C at each supply of DETECTOR_VDD, seeded from the trim state.

    Returns the smallest level margin with its supply and temperature,
    the largest release fraction, the smallest lead of vt over vc at 2.7 V, and
    the highest gate level of the pre-regulator's overvoltage sink.
    """
    nodes = list(detector.HIGH_NODES) + list(detector.LOW_NODES) + list(detector.SENSE_NODES) + ["vt"]
    probes = {node: f"v(xdut.xbias.{node})" for node in nodes if node != "bias_ok"}
    probes.update({"bias_ok": "v(xdut.bias_ok)", "vref": "v(vref)", "sink_gate": "v(xdut.xldo.ov)"})
    lines = seed_lines(code_seeds(state, code, SLOPE_DEFAULT, setup["vdig"])) + [".control", "op"]
    for index, vdd in enumerate(DETECTOR_VDD):
        lines += [f"alter vsupply dc = {vdd:g}"] + sweep_lines(f"d{index}", probes)
    lines += [".endc"]
    body = dut(TRIM_VDD, code, setup["vdig"]) + "\n".join(lines)
    text = bench.deck("Mambra bias-ready detector levels from -40 to 125 C", setup["header"], setup["cells"], body,
                      temp=TRIM_TEMP, vdd=TRIM_VDD)
    results = spice.run(text, setup["folder"], "detector_sweep")

    worst_margin, worst_fraction, vt_lead, sink_gate = None, 0.0, None, None
    for index, vdd in enumerate(DETECTOR_VDD):
        for temp, levels in sorted(sweep_points(results, f"d{index}", probes).items()):
            if levels["vref"] < RUNNING_VREF:
                raise bench.BenchError(f"core not running in the detector sweep at {vdd:g} V and {temp:g} C")
            try:
                margin, _ = detector.level_margin(levels)
                fraction = detector.release_fraction(levels)
            except detector.ReadingError as error:
                raise bench.BenchError(f"detector at {vdd:g} V and {temp:g} C: {error}") from None
            if worst_margin is None or margin < worst_margin[0]:
                worst_margin = (margin, vdd, temp)
            worst_fraction = max(worst_fraction, fraction)
            sink_gate = levels["sink_gate"] if sink_gate is None else max(sink_gate, levels["sink_gate"])
            if vdd == min(DETECTOR_VDD):
                lead = levels["vt"] - levels["vc"]
                vt_lead = lead if vt_lead is None else min(vt_lead, lead)
    return worst_margin, worst_fraction, vt_lead, sink_gate


# ------------------------------------------------------------------------------
# Hot trim of the PWL slope
# ------------------------------------------------------------------------------
def constructed(vref, lift, slope):
    """VREF(T, k) = VREF(T, 1) + (k - 1) R4 INL(T): the PWL current enters R4 alone."""
    k = copy_ratio(slope)
    return [value + (k - 1) * extra for value, extra in zip(vref, lift)]


def nominal_shape(temps, vref, lift):
    """The default-code curve less its 27 C value, and R4 INL, as the slope procedure takes them."""
    vref_27 = interpolate(temps, vref, TRIM_TEMP)
    return [value - vref_27 for value in vref], list(lift)


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise bench.BenchError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")


def write_shape(path, temps, curve, lift):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "curve_v", "lift_v"])
        writer.writerows([f"{temp:g}", f"{value:.9g}", f"{extra:.9g}"] for temp, value, extra in zip(temps, curve, lift))


def read_shape(path=NOMINAL_SHAPE):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        temps = [float(row["temp_c"]) for row in rows]
        curve = [float(row["curve_v"]) for row in rows]
        lift = [float(row["lift_v"]) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise bench.BenchError(f"nominal shape {path}: {error}") from None
    return temps, curve, lift


def hot_vref(setup, code, state, slope):
    """VREF at the hot insertion at one slope code, stepped up from the seeded 27 C state.

    A cold-started operating point at 125 C can land in a false state, so the
    deck solves at 27 C from the power-up seeds and steps up as the sweep does.
    """
    hot = HOT_TEMPS[0]
    lines = seed_lines(code_seeds(state, code, slope, setup["vdig"])) + [
        ".control",
        "op",
        f"alter vsupply dc = {setup['vdd']:g}",
        f"dc temp {SWEEP_START} {hot:g} {CONFIRM_STEP}",
        "let hot = v(vref)[length(v(vref)) - 1]",
        'echo "RESULT vref_hot $&hot"',
        ".endc",
    ]
    body = dut(TRIM_VDD, code, setup["vdig"], slope=slope) + "\n".join(lines)
    text = bench.deck(f"Mambra VREF at {hot:g} C, slope code {slope}", setup["header"], setup["cells"], body,
                      temp=TRIM_TEMP, vdd=TRIM_VDD)
    reading = spice.run(text, setup["folder"], f"hot_slope{slope}")["vref_hot"]
    if reading < RUNNING_VREF:
        raise bench.BenchError(f"core not running at {hot:g} C at slope code {slope}")
    return reading


def slope_figures(setup, code, state, vref_trim, temps, vref, nout, ntap):
    """Slope code from the hot insertion on the constructed curves, and its checks."""
    lift = pwl_excess(nout, ntap)
    nominal_run = not setup["seed"]
    curve, _ = nominal_shape(temps, vref, lift)
    write_shape(setup["folder"] / "nominal_shape.csv", temps, curve, lift)

    shape_temps, shape_curve, shape_lift = read_shape()
    try:
        shape = slope_trim.Shape(shape_temps, shape_curve, shape_lift)
    except slope_trim.SlopeTrimError as error:
        raise bench.BenchError(f"nominal shape {NOMINAL_SHAPE}: {error}") from None

    # procedure at each hot insertion, readings from the construction
    tc_first = tempco.box_tc_ppm(temps, vref)
    picked = {}
    for hot in HOT_TEMPS:
        index = temps.index(hot)
        hot_a, hot_b = [(slope, constructed(vref, lift, slope)[index]) for slope in HOT_CODES]
        picked[hot] = slope_trim.pick_slope(shape, vref_trim, hot, hot_a, hot_b)
    slope, _, terms = picked[HOT_TEMPS[0]]
    curves = {candidate: constructed(vref, lift, candidate) for candidate in slope_trim.SLOPE_CODES}
    tc_both = tempco.box_tc_ppm(temps, curves[slope])
    hot_index = temps.index(HOT_TEMPS[0])

    figures = {
        "slope_code": slope,
        "tc_both_ppm": tc_both,
        "tc_drop_ppm": tc_first - tc_both,
        "lift_per_code_mv": terms["lift_per_k_v"] / 2 * 1e3,
        "slope_code_85c": picked[85.0][0],
        "tc_both_85c_ppm": tempco.box_tc_ppm(temps, curves[picked[85.0][0]]),
    }

    # confirmation at the hot insertion, at the chosen slope code
    confirm = hot_vref(setup, code, state, slope)
    figures["confirm_mv"] = (confirm - curves[slope][hot_index]) * 1e3
    errors = [abs(confirm - curves[slope][hot_index])]

    # full sweep against the construction; the default code is checked at the
    # top code instead, since its sweep is the one the construction starts from
    if nominal_run or tc_first > CHECK_TC_PPM or os.environ.get(SWEEP_ALL) == "all":
        check = slope if slope != SLOPE_DEFAULT else SLOPE_MAX
        _, check_temps, check_vref, _, _ = trimmed_sweep(setup, code, state=state, slope=check)
        if check_temps != temps:
            raise bench.BenchError("the check sweep has other temperatures than the default-code sweep")
        errors += [abs(value - built) for value, built in zip(check_vref, curves[check])]
        figures["check_code"] = check
        figures["tc_swept_ppm"] = tempco.box_tc_ppm(temps, check_vref if check == slope else vref)
    figures["construction_err_mv"] = max(errors) * 1e3

    if nominal_run:
        vref_27 = [seeded_vref(setup, state, code, TRIM_VDD, TRIM_TEMP, slope=candidate)
                   for candidate in (SLOPE_MIN, SLOPE_DEFAULT, SLOPE_MAX)]
        drift = [abs(value - interpolate(shape_temps, shape_curve, temp)) for temp, value in zip(temps, curve)]
        figures.update({
            "vref27_move_mv": (max(vref_27) - min(vref_27)) * 1e3,
            "tc_off_ppm": tempco.box_tc_ppm(temps, curves[0]),
            "vref_off_hot_v": curves[0][hot_index],
            "lift_125c_mv": lift[hot_index] * 1e3,
            "shape_drift_mv": max(drift) * 1e3,
        })
        with open(setup["folder"] / "slope_curves.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["temp_c"] + [f"slope{candidate}_v" for candidate in curves])
            writer.writerows([f"{temp:g}"] + [f"{curves[candidate][index]:.9g}" for candidate in curves]
                             for index, temp in enumerate(temps))
    return figures


def main():
    setup = bench.corner()
    nominal = trim_state(setup, trim.CODE_NOMINAL)
    readings = read_codes(setup, nominal)
    code_a, code_b = READ_CODES
    code, step, predicted = trim.pick_code(code_a, readings.get(f"vref_{code_a}"), code_b, readings.get(f"vref_{code_b}"))
    # The code-16 power-up seeds every code: code_seeds moves its pin and DAC
    # nodes to the trimmed code, and the sweep refuses a core that is not running.
    state = nominal
    vref_trim, temps, vref, nout, ntap = trimmed_sweep(setup, code, state=state)

    sheet = {"bcs": 234.0, "wcs": 286.0}.get(setup["res"], 260.0)
    threshold = BREAK_CURRENT_A * r4_ohms(setup["cells"], sheet)
    t_break = tempco.crossing(temps, pwl_excess(nout, ntap), threshold)

    figures = {
        "vref_mid_v": readings["vref_16"],
        "trim_step_mv": step * 1e3,
        "trim_code": code,
        "vref_trim_v": vref_trim,
        "tc_ppm": tempco.box_tc_ppm(temps, vref),
        "vref_cold_v": vref[0],
        "vref_hot_v": vref[-1],
    }
    figures["t_break_c"] = t_break if t_break is not None else 999.0
    figures.update(slope_figures(setup, code, state, vref_trim, temps, vref, nout, ntap))

    (margin, margin_vdd, margin_temp), fraction, vt_lead, sink_gate = detector_sweeps(setup, code, state)
    figures.update({
        "detector_margin_v": margin,
        "detector_margin_vdd_v": margin_vdd,
        "detector_margin_temp_c": margin_temp,
        "release_fraction": fraction,
        "rehold_lead_mv": vt_lead * 1e3,
        "sink_gate_v": sink_gate,
    })
    bench.report(figures)


if __name__ == "__main__":
    bench.main_wrapper(main)
