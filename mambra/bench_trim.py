# ------------------------------------------------------------------------------
# bench_trim.py  trim at 27 C and 3.3 V, then sweep temperature
# ------------------------------------------------------------------------------
from . import bench, spice, tempco, trim
from .fixture import RUNNING_VREF, dut, power_up_state, seed_lines, seeded_vref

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


def trimmed_sweep(setup, code, sweep_vdd=None, state=None):
    """VREF, nout and ntap from -40 to 125 C at one code, trimmed at 27 C and 3.3 V.

    The sweeps run at the corner's supply unless sweep_vdd is given. state is
    the power-up state at this code at 27 C and 3.3 V, when already at hand.
    """
    sweep_vdd = setup["vdd"] if sweep_vdd is None else sweep_vdd
    state = trim_state(setup, code) if state is None else state
    lines = seed_lines(state) + [
        ".control",
        "op",
        "let trimmed = v(vref)",
        'echo "RESULT vref_trim $&trimmed"',
        f"alter vsupply dc = {sweep_vdd:g}",
    ]
    probes = {"vref": "v(vref)", "nout": "v(xdut.xcore.nout)", "ntap": "v(xdut.xcore.ntap)"}
    lines += sweep_lines("", probes) + [".endc"]
    body = dut(TRIM_VDD, code, setup["vdig"]) + "\n".join(lines)
    text = bench.deck("Mambra trimmed VREF from -40 to 125 C", setup["header"], setup["cells"], body,
                      temp=TRIM_TEMP, vdd=TRIM_VDD)
    results = spice.run(text, setup["folder"], "trim_sweep")

    points = sweep_points(results, "", probes)
    temps = sorted(points)
    vref = [points[temp]["vref"] for temp in temps]
    nout = [points[temp]["nout"] for temp in temps]
    ntap = [points[temp]["ntap"] for temp in temps]
    stopped = [temp for temp, value in zip(temps, vref) if value < RUNNING_VREF]
    if stopped:
        raise bench.BenchError(f"core not running in the temperature sweep at {stopped} C")
    return results["vref_trim"], temps, vref, nout, ntap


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


def main():
    setup = bench.corner()
    nominal = trim_state(setup, trim.CODE_NOMINAL)
    readings = read_codes(setup, nominal)
    code_a, code_b = READ_CODES
    code, step, predicted = trim.pick_code(code_a, readings.get(f"vref_{code_a}"), code_b, readings.get(f"vref_{code_b}"))
    # the code-16 state serves the sweep only at code 16, where it is the same power-up
    state = nominal if code == trim.CODE_NOMINAL else None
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
    bench.report(figures)


if __name__ == "__main__":
    bench.main_wrapper(main)
