# ------------------------------------------------------------------------------
# fit.py  behavioural model parameters from block runs
# ------------------------------------------------------------------------------
import math

import numpy as np

# Boltzmann constant over the electron charge, the values of OpenVAF's constants.vams
K_OVER_Q = 1.3806503e-23 / 1.602176462e-19
KELVIN = 273.15

CODE_MIN = 0
CODE_MAX = 31

# Names and defaults of the parameters of the Verilog-A module mambra, in its order. The
# core and supply defaults are early fits at typical; the bias-current, rail and bias
# path terms default to no effect. The model bench fits every one of them again.
DC_DEFAULTS = {
    "tref": 27.0,
    "ptat_gain": 1.873016,
    "ptat_base": 59.0,
    "ptat_units": 75.0,
    "dvbe0": 0.1094,
    "dvbe_tc": 0.3799e-3,
    "dvbe_tc2": 4.08e-8,
    "ctat_gain": 0.666667,
    "vbe0": 0.7407,
    "vg0": 1.015,
    "xti": 1.83,
    "pwl_tbreak": 39.7,
    "pwl_slope": 1.0e-5,
    "pwl_width": 2.04,
    "iota_ref": 2e-6,
    "iota0": 2e-6,
    "iota_tc": 0.0,
    "iota_tc2": 0.0,
    "kiota0": 0.0,
    "kiota_tc": 0.0,
    "kiota_tc2": 0.0,
    "vreg_ref": 1.25,
    "vreg0": 1.25,
    "vreg_tc": 0.0,
    "vreg_tc2": 0.0,
    "krail": 0.0,
}
PIN_DEFAULTS = {"trim_vth": 0.6, "trim_width": 0.02}
OUTPUT_DEFAULTS = {"r_core": 109.4e3, "r_filt": 500e3, "c_filt": 10e-12}
# Order of the supply network. At typical the pre-regulator needs eight poles: its
# loop zero, the poles around the 140 kHz crossover and the pass device's
# resonance near 4 MHz (six leave 16 dB at 4 MHz, eight 0.6 dB). The core alone
# needs six (0.3 dB).
LDO_SECTIONS = 4
CORE_SECTIONS = 3
BIAS_SECTIONS = 3
PSRR_DEFAULTS = {
    "vdd_nom": 3.3,
    "line_reg": -1.274e-8,
    "ldo1_n1": 5.488e-3, "ldo1_n2": -4.961e-9, "ldo1_d1": 2.594e-5, "ldo1_d2": 6.376e-11,
    "ldo2_n1": 3.259e-6, "ldo2_n2": 2.740e-12, "ldo2_d1": 1.048e-6, "ldo2_d2": 6.779e-13,
    "ldo3_n1": -3.587e-7, "ldo3_n2": 1.894e-14, "ldo3_d1": 3.263e-7, "ldo3_d2": 3.707e-14,
    "ldo4_n1": -4.958e-8, "ldo4_n2": 2.065e-16, "ldo4_d1": 1.609e-8, "ldo4_d2": 1.266e-15,
    "core1_n1": 9.985e-4, "core1_n2": 3.932e-8, "core1_d1": 4.110e-5, "core1_d2": 2.598e-12,
    "core2_n1": -1.213e-6, "core2_n2": -4.072e-14, "core2_d1": 8.843e-7, "core2_d2": 4.199e-13,
    "core3_n1": 2.624e-7, "core3_n2": 2.621e-14, "core3_d1": 4.265e-7, "core3_d2": 5.113e-14,
    "bias_reg": 0.0,
    "bias1_n1": 0.0, "bias1_n2": 0.0, "bias1_d1": 1e-6, "bias1_d2": 0.0,
    "bias2_n1": 0.0, "bias2_n2": 0.0, "bias2_d1": 1e-6, "bias2_d2": 0.0,
    "bias3_n1": 0.0, "bias3_n2": 0.0, "bias3_d1": 1e-6, "bias3_d2": 0.0,
}
DEFAULTS = {**DC_DEFAULTS, **PIN_DEFAULTS, **OUTPUT_DEFAULTS, **PSRR_DEFAULTS}

# Data the core fit needs, and what it must reproduce.
MIN_CODES = 2
MIN_TEMPS = 8
MIN_SPAN_K = 60.0
VREF_LOW_V = 0.5
VREF_HIGH_V = 0.9
PWL_LOW_V = -1e-3
PWL_HIGH_V = 10e-3
CORE_RESIDUAL_V = 0.2e-3
PWL_RESIDUAL_V = 0.05e-3
# VREF readings of the bias-current runs resolve about 1 uV, a few V/A of sensitivity
KIOTA_FLOOR = 20.0
WIDTH_LOW_K = 0.05
WIDTH_HIGH_K = 30.0
BREAKPOINT_STEPS = 200

# Data the supply rejection fit needs, and what it must reproduce.
MIN_FREQUENCIES = 20
RELOCATIONS = 100
PSRR_RESIDUAL_DB = 1.5
PSRR_RESIDUAL_DEG = 10.0


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# DC equations
# ------------------------------------------------------------------------------
def softplus(x):
    """ln(1 + exp(x)) without overflow."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(-np.abs(x))))


def model_vref(params, temp_c, code, slope=2):
    """VREF of the model at nout, at vdd_nom and without load, in V.

    Mirrors the DC equations of the Verilog-A module mambra in the same order; the code and
    the slope code are the ones the pins give when driven to full logic levels.
    """
    p = {**DC_DEFAULTS, **params}
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = p["tref"] + KELVIN
    vt = K_OVER_Q * tk
    # PTAT: dVBE over R1, copied at (ptat_base + code) of ptat_units, on R3 + R4
    share = (p["ptat_base"] + np.asarray(code, dtype=float)) / p["ptat_units"]
    dvbe = p["dvbe0"] + p["dvbe_tc"] * (tk - t0) + p["dvbe_tc2"] * (tk - t0) ** 2
    vptat = p["ptat_gain"] * dvbe * share
    # CTAT: VBE1 over R2 on R3 + R4, with the curvature of VBE
    vbe = p["vg0"] - (p["vg0"] - p["vbe0"]) * tk / t0 - p["xti"] * vt * np.log(tk / t0)
    vctat = p["ctat_gain"] * vbe
    # PWL: R4 times a current that turns on smoothly above pwl_tbreak
    vpwl = p["pwl_slope"] * p["pwl_width"] * softplus((tk - KELVIN - p["pwl_tbreak"]) / p["pwl_width"])
    vpwl = vpwl * np.asarray(slope, dtype=float) / 2
    # bias current and rail of the chip against those of the core-alone runs
    dt = tk - t0
    iota = p["iota0"] + p["iota_tc"] * dt + p["iota_tc2"] * dt ** 2
    kiota = p["kiota0"] + p["kiota_tc"] * dt + p["kiota_tc2"] * dt ** 2
    vreg = p["vreg0"] + p["vreg_tc"] * dt + p["vreg_tc2"] * dt ** 2
    vbias = kiota * (iota - p["iota_ref"]) + p["krail"] * (vreg - p["vreg_ref"])
    return vptat + vctat + vpwl + vbias


def model_pwl(params, temp_c):
    """R4 times the PWL current of the model, in V."""
    p = {**DC_DEFAULTS, **params}
    x = (np.asarray(temp_c, dtype=float) - p["pwl_tbreak"]) / p["pwl_width"]
    return p["pwl_slope"] * p["pwl_width"] * softplus(x)


# ------------------------------------------------------------------------------
# Core fit
# ------------------------------------------------------------------------------
def as_points(points, name, low, high):
    """(temperatures, values) as arrays from (temp_c, value) pairs, or FitError."""
    if points is None:
        raise FitError(f"{name}: no readings")
    try:
        points = list(points)
    except TypeError:
        raise FitError(f"{name}: readings are not a list of (temp_c, value) pairs") from None
    temps, values = [], []
    for index, point in enumerate(points):
        try:
            temp, value = point
            temp, value = float(temp), float(value)
        except (TypeError, ValueError):
            raise FitError(f"{name}[{index}]: not a numeric (temp_c, value) pair ({point!r})") from None
        if not (math.isfinite(temp) and math.isfinite(value)):
            raise FitError(f"{name}[{index}]: not finite ({point!r})")
        if not -60.0 <= temp <= 200.0:
            raise FitError(f"{name}[{index}]: temperature {temp:g} C outside -60 to 200 C")
        if not low <= value <= high:
            raise FitError(f"{name} at {temp:g} C: {value:g} V outside {low:g} to {high:g} V")
        temps.append(temp)
        values.append(value)
    if len(temps) < MIN_TEMPS:
        raise FitError(f"{name}: {len(temps)} temperature points, at least {MIN_TEMPS} needed")
    if max(temps) - min(temps) < MIN_SPAN_K:
        raise FitError(f"{name}: temperatures span {max(temps) - min(temps):g} K, at least {MIN_SPAN_K:g} needed")
    return np.array(temps), np.array(values)


def core_columns(temp_c, code, p):
    """Columns of VREF against dvbe0, dvbe_tc, dvbe_tc2, vg0, vbe0 and xti (linear in each)."""
    tk = temp_c + KELVIN
    t0 = p["tref"] + KELVIN
    share = (p["ptat_base"] + code) / p["ptat_units"] * np.ones_like(tk)
    return np.column_stack([
        p["ptat_gain"] * share,
        p["ptat_gain"] * share * (tk - t0),
        p["ptat_gain"] * share * (tk - t0) ** 2,
        p["ctat_gain"] * (1 - tk / t0),
        p["ctat_gain"] * tk / t0,
        -p["ctat_gain"] * K_OVER_Q * tk * np.log(tk / t0),
    ])


LINEAR_NAMES = ("dvbe0", "dvbe_tc", "dvbe_tc2", "vg0", "vbe0", "xti")


def solve_linear(columns, target):
    """Least squares with the columns scaled to unit length; solution and residual."""
    scale = np.linalg.norm(columns, axis=0)
    scale[scale == 0] = 1.0
    solution = np.linalg.lstsq(columns / scale, target, rcond=None)[0] / scale
    return solution, target - columns @ solution


def projected_fit(temp_c, target, fixed_columns, break_c, width):
    """Linear least squares with the PWL column at one breakpoint and width."""
    ramp = width * softplus((temp_c - break_c) / width)
    columns = np.column_stack([fixed_columns, ramp]) if fixed_columns is not None else ramp[:, None]
    return solve_linear(columns, target)


def fit_breakpoint(temp_c, target, fixed_columns, what):
    """Breakpoint and width of the PWL term: coarse-to-fine grid, then Gauss-Newton.

    Every other quantity is linear and solved for at each trial, so the search
    runs over the breakpoint and the log of the width only.
    """
    def residual(x):
        return projected_fit(temp_c, target, fixed_columns, x[0], math.exp(x[1]))[1]

    def cost(x):
        return float(np.sum(residual(x) ** 2))

    grid = [np.array([b, w]) for b in np.arange(temp_c.min(), temp_c.max() + 0.5, 2.5)
            for w in np.log(np.geomspace(WIDTH_LOW_K, WIDTH_HIGH_K, 16))]
    x = min(grid, key=cost)
    for step_b, step_w in ((0.5, 0.15), (0.1, 0.03)):
        x = min((x + [i * step_b, j * step_w] for i in range(-5, 6) for j in range(-5, 6)), key=cost)

    delta = (1e-4, 1e-5)
    for _ in range(BREAKPOINT_STEPS):
        now = residual(x)
        jacobian = np.column_stack([(residual(x + shift) - residual(x - shift)) / (2 * d)
                                    for d, shift in zip(delta, ([delta[0], 0.0], [0.0, delta[1]]))])
        step = np.linalg.lstsq(jacobian, -now, rcond=None)[0]
        for shrink in 0.5 ** np.arange(12):
            trial = x + shrink * step
            trial[1] = min(max(trial[1], math.log(WIDTH_LOW_K)), math.log(WIDTH_HIGH_K))
            if cost(trial) <= float(np.sum(now ** 2)):
                break
        else:
            return float(x[0]), math.exp(float(x[1]))  # no step lowers the cost: at the minimum
        moved = np.abs(trial - x)
        x = trial
        if moved[0] < 1e-9 and moved[1] < 1e-10:
            return float(x[0]), math.exp(float(x[1]))
    raise FitError(f"{what}: breakpoint search did not converge in {BREAKPOINT_STEPS} steps")


def fit_core(vref_by_code, pwl=None):
    """DC parameters of the Verilog-A module mambra from VREF against temperature at two or more codes.

    vref_by_code is {code: [(temp_c, vref_v), ...]}; pwl, when given, is
    [(temp_c, volts), ...] of R4 times the PWL current. PTAT and CTAT are told
    apart by how VREF moves with the code; the PWL term comes from pwl when
    given and from the shape of VREF otherwise. Raises FitError when the data
    are unusable or the fit leaves more than CORE_RESIDUAL_V.
    """
    if not isinstance(vref_by_code, dict):
        raise FitError("vref_by_code is not a {code: readings} dict")
    codes = sorted(vref_by_code, key=str)
    for code in codes:
        if not isinstance(code, int) or isinstance(code, bool) or not CODE_MIN <= code <= CODE_MAX:
            raise FitError(f"code {code!r} outside {CODE_MIN} to {CODE_MAX}")
    if len(codes) < MIN_CODES:
        raise FitError(f"{len(codes)} code(s) given, at least {MIN_CODES} needed to tell PTAT from CTAT")

    p = dict(DC_DEFAULTS)
    temps, targets, columns = [], [], []
    for code in codes:
        temp_c, vref = as_points(vref_by_code[code], f"vref at code {code}", VREF_LOW_V, VREF_HIGH_V)
        temps.append(temp_c)
        targets.append(vref)
        columns.append(core_columns(temp_c, float(code), p))
    temp_c, target, fixed = np.concatenate(temps), np.concatenate(targets), np.vstack(columns)

    if pwl is not None:
        pwl_temp, pwl_v = as_points(pwl, "pwl", PWL_LOW_V, PWL_HIGH_V)
        break_c, width = fit_breakpoint(pwl_temp, pwl_v, None, "pwl")
        (slope,), pwl_residual = projected_fit(pwl_temp, pwl_v, None, break_c, width)
        worst = float(np.max(np.abs(pwl_residual)))
        if worst > PWL_RESIDUAL_V:
            raise FitError(f"pwl fit leaves {worst * 1e3:.4f} mV, more than {PWL_RESIDUAL_V * 1e3:g} mV")
        p.update(pwl_tbreak=break_c, pwl_width=width, pwl_slope=float(slope))
        solution, residual = solve_linear(fixed, target - model_pwl(p, temp_c))
    else:
        break_c, width = fit_breakpoint(temp_c, target, fixed, "vref")
        solution, residual = projected_fit(temp_c, target, fixed, break_c, width)
        p.update(pwl_tbreak=break_c, pwl_width=width, pwl_slope=float(solution[-1]))
        solution = solution[:-1]
    p.update({name: float(value) for name, value in zip(LINEAR_NAMES, solution)})

    worst = float(np.max(np.abs(residual)))
    if not math.isfinite(worst) or worst > CORE_RESIDUAL_V:
        raise FitError(f"core fit leaves {worst * 1e3:.4f} mV, more than {CORE_RESIDUAL_V * 1e3:g} mV")
    return p


def quadratic(points, name, tref, low, high, floor=0.0):
    """Coefficients a0, a1, a2 of a0 + a1 dT + a2 dT^2 through (temp_c, value) points.

    floor is the residual that the points' own resolution allows, in their unit.
    """
    temp_c, value = as_points(points, name, low, high)
    coefficients = np.polyfit(temp_c - tref, value, 2)
    residual = value - np.polyval(coefficients, temp_c - tref)
    span = float(np.max(value) - np.min(value))
    worst = float(np.max(np.abs(residual)))
    if not math.isfinite(worst) or worst > 0.05 * span + 1e-3 * float(np.max(np.abs(value))) + floor:
        raise FitError(f"{name} is not a quadratic in temperature (residual {worst:.4g})")
    return [float(c) for c in coefficients[::-1]]


def fit_bias_terms(iota_points, vreg_points, kiota_points, krail_points, iota_ref, vreg_ref):
    """Parameters of the bias-current and rail terms from block runs against temperature.

    iota_points and vreg_points are the bias current (A) and the rail (V) that the
    bias and the pre-regulator give the core; kiota_points and krail_points are
    the core's VREF sensitivity to its bias current (V/A) and to its rail (V/V),
    from core-alone runs around iota_ref and vreg_ref.
    """
    tref = DC_DEFAULTS["tref"]
    iota = quadratic(iota_points, "bias current", tref, 0.1e-6, 20e-6)
    kiota = quadratic(kiota_points, "bias current sensitivity", tref, -1e5, 1e5, KIOTA_FLOOR)
    vreg = quadratic(vreg_points, "rail", tref, 0.8, 2.0)
    _, krail_v = as_points(krail_points, "rail sensitivity", -1.0, 1.0)
    return {
        "iota_ref": float(iota_ref), "iota0": iota[0], "iota_tc": iota[1], "iota_tc2": iota[2],
        "kiota0": kiota[0], "kiota_tc": kiota[1], "kiota_tc2": kiota[2],
        "vreg_ref": float(vreg_ref), "vreg0": vreg[0], "vreg_tc": vreg[1], "vreg_tc2": vreg[2],
        "krail": float(np.mean(krail_v)),
    }


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
def section_names(block, count):
    """ldo1, ldo2, ... as in the parameter names."""
    return [f"{block}{index}" for index in range(1, count + 1)]


def network(params, block, count, frequency_hz):
    """Product of a block's sections (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), unity at DC."""
    p = {**PSRR_DEFAULTS, **params}
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = np.ones_like(s)
    for name in section_names(block, count):
        gain *= (1 + p[f"{name}_n1"] * s + p[f"{name}_n2"] * s ** 2) / (1 + p[f"{name}_d1"] * s + p[f"{name}_d2"] * s ** 2)
    return gain


def nout_loading(params, frequency_hz, load_capacitance=0.0):
    """nout over the core's source: R3 + R4 against the post-filter and the load on vref."""
    p = {**OUTPUT_DEFAULTS, **params}
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c = p["c_filt"] + load_capacitance
    return (1 + s * p["r_filt"] * c) / (1 + s * (p["r_core"] + p["r_filt"]) * c)


def model_psrr(params, frequency_hz, load_capacitance=0.0):
    """VREF over VDD of the model: the supply networks, then R3 + R4 and the post-filter."""
    p = {**OUTPUT_DEFAULTS, **PSRR_DEFAULTS, **params}
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c = p["c_filt"] + load_capacitance
    source = (p["line_reg"] * network(p, "ldo", LDO_SECTIONS, frequency_hz) * network(p, "core", CORE_SECTIONS, frequency_hz)
              + p["bias_reg"] * network(p, "bias", BIAS_SECTIONS, frequency_hz))
    return source / (1 + s * (p["r_core"] + p["r_filt"]) * c)


def as_response(points, name):
    """(frequencies, gains) as arrays from (frequency_hz, gain) pairs, or FitError."""
    if points is None:
        raise FitError(f"{name}: no AC points")
    try:
        points = list(points)
    except TypeError:
        raise FitError(f"{name}: AC points are not a list of (frequency_hz, gain) pairs") from None
    frequency, gain = [], []
    for index, point in enumerate(points):
        try:
            f, g = point
            f, g = float(f), complex(g)
        except (TypeError, ValueError):
            raise FitError(f"{name}[{index}]: not a numeric (frequency_hz, gain) pair ({point!r})") from None
        if not (math.isfinite(f) and math.isfinite(g.real) and math.isfinite(g.imag)):
            raise FitError(f"{name}[{index}]: not finite ({point!r})")
        if f <= 0 or g == 0:
            raise FitError(f"{name}[{index}]: frequency must be positive and gain non-zero ({point!r})")
        if frequency and f <= frequency[-1]:
            raise FitError(f"{name}[{index}]: frequencies do not rise ({f:g} Hz after {frequency[-1]:g} Hz)")
        frequency.append(f)
        gain.append(g)
    if len(frequency) < MIN_FREQUENCIES:
        raise FitError(f"{name}: {len(frequency)} AC points, at least {MIN_FREQUENCIES} needed")
    return np.array(frequency), np.array(gain)


def partial_basis(s, poles):
    """Real partial-fraction columns: one per real pole, two per complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def state_matrices(poles):
    """A and b of the real partial-fraction state space of those columns."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a, b, index = np.zeros((size, size)), np.zeros(size), 0
    for pole in poles:
        if pole.imag == 0:
            a[index, index], b[index] = pole.real, 1.0
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2.0
            index += 2
    return a, b


def split_roots(values):
    """Roots of a real matrix as real ones and one of each complex pair."""
    roots = []
    for value in np.linalg.eigvals(values):
        if abs(value.imag) <= 1e-9 * abs(value):
            roots.append(complex(value.real, 0.0))
        elif value.imag > 0:
            roots.append(complex(value))
    return roots


def stacked_lstsq(matrix, target):
    """Real least squares of a complex system, real and imaginary rows stacked."""
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1.0
    solution = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
    return solution / scale


def vector_fit(frequency, gain, order, what):
    """Poles, zeros and DC gain of a rational fit of given order (vector fitting).

    The poles are relocated by the zeros of a weighted sigma function until they
    settle; the weight 1/|gain| makes the error relative. Frequencies are scaled
    to the geometric middle of the run for conditioning.
    """
    scale = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(gain)
    start = np.geomspace(frequency[0], frequency[-1], order // 2) * 2 * np.pi / scale
    poles = [complex(-beta / 100, beta) for beta in start]
    error = math.inf
    best = None
    for _ in range(RELOCATIONS):
        basis = partial_basis(s, poles)
        size = basis.shape[1]
        matrix = np.hstack([basis, np.ones((len(s), 1)), -gain[:, None] * basis]) * weight[:, None]
        sigma = stacked_lstsq(matrix, gain * weight)[size + 1:]
        a, b = state_matrices(poles)
        poles = [complex(-abs(pole.real), pole.imag) for pole in split_roots(a - np.outer(b, sigma))]
        # the relocation has settled when the fit's relative error no longer changes
        basis = np.hstack([partial_basis(s, poles), np.ones((len(s), 1))])
        solution = stacked_lstsq(basis * weight[:, None], gain * weight)
        last, error = error, float(np.sqrt(np.mean(np.abs(basis @ solution / gain - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, poles, solution)
        if abs(last - error) <= 1e-6 * error + 1e-13:
            break
    else:
        # Relocation can cycle between near-equal pole sets; the best of them is
        # kept, and the caller's residual bound decides whether it will do.
        error, poles, solution = best
    if not math.isfinite(error):
        raise FitError(f"{what}: rational fit gave no finite solution")

    residues, direct = solution[:-1], solution[-1]
    a, b = state_matrices(poles)
    dc_gain = direct - residues @ np.linalg.solve(a, b)
    zeros = split_roots(a - np.outer(b, residues) / direct)
    return [pole * scale for pole in poles], [zero * scale for zero in zeros], float(dc_gain)


def quadratics(roots):
    """(c1, c2) of the factors (1 - s/r1)(1 - s/r2) = 1 + c1 s + c2 s^2, slowest first.

    Each complex pair is one factor; real roots are paired in order of size. An
    even order has an even number of real roots, so none is left alone.
    """
    pairs = [(root, root.conjugate()) for root in roots if root.imag != 0]
    real = sorted((root for root in roots if root.imag == 0), key=abs)
    pairs += [(real[index], real[index + 1]) for index in range(0, len(real), 2)]
    factors = [(float(np.real(-1 / r1 - 1 / r2)), float(np.real(1 / (r1 * r2)))) for r1, r2 in pairs]
    # geometric mean frequency of the two roots
    return sorted(factors, key=lambda factor: abs(factor[1]) ** -0.5)


def fit_block(points, name, block, count, deembed=None, beside=None):
    """DC gain and section parameters of one block from its AC points.

    beside, when given, is a response at the same frequencies that adds to this
    one at the output; the fit is then judged on the sum, so that a path far
    below it may be fitted loosely.
    """
    frequency, gain = as_response(points, name)
    if deembed is not None:
        gain = gain / deembed(frequency)
    poles, zeros, dc_gain = vector_fit(frequency, gain, 2 * count, name)
    if any(pole.real >= 0 for pole in poles):
        raise FitError(f"{name}: fit has a pole on the imaginary axis")
    params = {}
    for section, numerator, denominator in zip(section_names(block, count), quadratics(zeros), quadratics(poles)):
        params.update({f"{section}_n1": numerator[0], f"{section}_n2": numerator[1],
                       f"{section}_d1": denominator[0], f"{section}_d2": denominator[1]})
    model = dc_gain * network(params, block, count, frequency)
    error = model / gain if beside is None else (model + beside) / (gain + beside)
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(error)))))
    worst_deg = float(np.max(np.abs(np.degrees(np.angle(error)))))
    if not (worst_db <= PSRR_RESIDUAL_DB and worst_deg <= PSRR_RESIDUAL_DEG):
        raise FitError(f"{name}: fit of order {2 * count} misses by {worst_db:.2f} dB and {worst_deg:.1f} degrees, "
                       f"more than {PSRR_RESIDUAL_DB:g} dB or {PSRR_RESIDUAL_DEG:g} degrees")
    return dc_gain, params


def fit_psrr(points_ldo, points_core, load_capacitance=0.0, points_bias=None):
    """Supply network parameters of the Verilog-A module mambra from its AC runs.

    points_ldo is [(frequency_hz, VREG/VDD), ...] of the pre-regulator and
    points_core [(frequency_hz, nout/VREG), ...] of the core, with
    load_capacitance on vref as in that run. Each is fitted by a rational
    function of fixed order (ldo: 8, core: 6); the core's is taken before R3 + R4
    and the post-filter load nout, as the model adds them itself. line_reg is the
    product of the two DC gains. points_bias, when given, is the supply's path
    through the bias current, [(frequency_hz, nout/VDD), ...], fitted at order 6
    with bias_reg its DC gain.
    """
    ldo_gain, params = fit_block(points_ldo, "ldo", "ldo", LDO_SECTIONS)
    core_gain, core_params = fit_block(points_core, "core", "core", CORE_SECTIONS,
                                       deembed=lambda f: nout_loading({}, f, load_capacitance))
    params.update(core_params)
    params["line_reg"] = ldo_gain * core_gain
    if points_bias is not None:
        # The bias path is judged beside the pre-regulator's, since the model adds them.
        frequency, ldo = as_response(points_ldo, "ldo")
        _, core = as_response(points_core, "core")
        bias_frequency, _ = as_response(points_bias, "bias")
        if len(bias_frequency) != len(frequency) or not np.allclose(bias_frequency, frequency, rtol=1e-6):
            raise FitError("bias: AC points at other frequencies than the pre-regulator's")
        beside = ldo * core / nout_loading({}, frequency, load_capacitance)
        bias_gain, bias_params = fit_block(points_bias, "bias", "bias", BIAS_SECTIONS,
                                           deembed=lambda f: nout_loading({}, f, load_capacitance), beside=beside)
        params.update(bias_params)
        params["bias_reg"] = bias_gain
    return params
