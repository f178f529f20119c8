# ------------------------------------------------------------------------------
# trim_yield.py  trim procedure on the model over a large population
# ------------------------------------------------------------------------------
"""Trim yield of the model: python3 -m mambra.trim_yield RUN_FOLDER [CORNER ...].

RUN_FOLDER is the --out folder of `signoff sim signoff/mambra.toml model trim`.
Each part of the population is the model of its corner with three errors drawn
from normal distributions: a PTAT scale error, a CTAT scale error and a shift
of the PWL breakpoint. Their sigmas are set so that the population repeats the
spreads of the trim bench's mismatch samples at that corner: VREF at code 16,
hot minus cold VREF after trim, and the breakpoint.
"""
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

from . import trim
from .bench_trim import READ_CODES, TRIM_TEMP

ROOT = Path(__file__).resolve().parent.parent
PARTS = 20000
SEED = 1
TEMPS = np.arange(-40.0, 126.0, 5.0)
TRIM_LOW_V = 0.697
TRIM_HIGH_V = 0.703
TC_LIMIT_PPM = 35.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class YieldError(RuntimeError):
    pass


def load_fit():
    spec = importlib.util.spec_from_file_location("mambra_fit", ROOT / "model" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise YieldError(f"{path}: {error}") from None
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise YieldError(f"{path}: unparsed figure {name} = {value}") from None
    return values


def model_params(run, corner):
    values = figures(Path(run) / "spec" / "model" / corner / "command.log")
    params = {name[len("param_"):]: value for name, value in values.items() if name.startswith("param_")}
    if not params:
        raise YieldError(f"{run}: the model bench printed no parameters at {corner}")
    return params


def sample_spreads(run, corner):
    """Sigmas of VREF at code 16, of hot minus cold after trim and of the breakpoint."""
    folders = sorted((Path(run) / "spec" / "trim").glob(f"{corner}_temp_*_sample_*"))
    if len(folders) < 10:
        raise YieldError(f"{run}: {len(folders)} mismatch samples of the trim bench at {corner}, at least 10 needed")
    mid, tilt, breakpoint = [], [], []
    for folder in folders:
        values = figures(folder / "command.log")
        try:
            mid.append(values["vref_mid_v"])
            tilt.append(values["vref_hot_v"] - values["vref_cold_v"])
            breakpoint.append(values["t_break_c"])
        except KeyError as error:
            raise YieldError(f"{folder}: no {error.args[0]} printed") from None
    return float(np.std(mid, ddof=1)), float(np.std(tilt, ddof=1)), float(np.std(breakpoint, ddof=1)), len(folders)


def part_params(params, ptat, ctat, shift):
    varied = dict(params)
    for name in ("dvbe0", "dvbe_tc", "dvbe_tc2"):
        varied[name] = params[name] * (1 + ptat)
    varied["ctat_gain"] = params["ctat_gain"] * (1 + ctat)
    varied["pwl_tbreak"] = params["pwl_tbreak"] + shift
    return varied


def trimmed_curve(fit, params, code):
    return np.asarray(fit.model_vref(params, TEMPS, code), dtype=float)


def sensitivities(fit, params):
    """VREF at code 16 per unit PTAT and CTAT error, and hot minus cold after trim per unit CTAT error."""
    base = float(fit.model_vref(params, TRIM_TEMP, trim.CODE_NOMINAL))
    small = 1e-3
    ptat = (float(fit.model_vref(part_params(params, small, 0, 0), TRIM_TEMP, trim.CODE_NOMINAL)) - base) / small
    ctat_params = part_params(params, 0, small, 0)
    ctat = (float(fit.model_vref(ctat_params, TRIM_TEMP, trim.CODE_NOMINAL)) - base) / small

    def tilt_after_trim(p):
        code = trim_part(fit, p)[0]
        curve = trimmed_curve(fit, p, code if code is not None else trim.CODE_NOMINAL)
        return curve[-1] - curve[0]

    # the CTAT error's tilt is read over a span of codes, so the trim's rounding does not hide it
    span = 0.02
    tilt = (tilt_after_trim(part_params(params, 0, span, 0)) - tilt_after_trim(part_params(params, 0, -span, 0))) / (2 * span)
    return ptat, ctat, tilt


def trim_part(fit, params):
    code_a, code_b = READ_CODES
    vref_a = float(fit.model_vref(params, TRIM_TEMP, code_a))
    vref_b = float(fit.model_vref(params, TRIM_TEMP, code_b))
    try:
        return trim.pick_code(code_a, vref_a, code_b, vref_b)
    except trim.TrimError:
        return None, None, None


def population(fit, params, spreads, parts=PARTS, seed=SEED):
    sigma_mid, sigma_tilt, sigma_break, _ = spreads
    ptat_gain, ctat_gain, tilt_gain = sensitivities(fit, params)
    sigma_ctat = sigma_tilt / abs(tilt_gain)
    rest = sigma_mid ** 2 - (ctat_gain * sigma_ctat) ** 2
    if rest <= 0:
        raise YieldError("the tilt spread alone exceeds the spread of VREF at code 16")
    sigma_ptat = np.sqrt(rest) / abs(ptat_gain)
    generator = np.random.default_rng(seed)
    draws = generator.normal(size=(parts, 3)) * [sigma_ptat, sigma_ctat, sigma_break]

    trimmed, tc, unreachable = [], [], 0
    for ptat, ctat, shift in draws:
        p = part_params(params, ptat, ctat, shift)
        code, _, _ = trim_part(fit, p)
        if code is None:
            unreachable += 1
            continue
        curve = trimmed_curve(fit, p, code)
        trimmed.append(float(fit.model_vref(p, TRIM_TEMP, code)))
        tc.append((curve.max() - curve.min()) / (curve.mean() * (TEMPS[-1] - TEMPS[0])) * 1e6)
    return {"sigma_ptat": sigma_ptat, "sigma_ctat": sigma_ctat, "sigma_break": sigma_break,
            "trimmed": np.array(trimmed), "tc": np.array(tc), "unreachable": unreachable, "parts": parts}


def report(corner, spreads, result):
    trimmed, tc = result["trimmed"], result["tc"]
    outside = np.count_nonzero((trimmed < TRIM_LOW_V) | (trimmed > TRIM_HIGH_V))
    lines = [
        f"corner {corner}: {result['parts']} parts, seed {SEED}, from {spreads[3]} mismatch samples",
        f"  drawn sigmas: PTAT scale {result['sigma_ptat'] * 100:.3f} %, CTAT scale "
        f"{result['sigma_ctat'] * 100:.3f} %, breakpoint {result['sigma_break']:.2f} C",
        f"  samples: VREF at code 16 sigma {spreads[0] * 1e3:.2f} mV, hot minus cold after trim sigma "
        f"{spreads[1] * 1e3:.3f} mV, breakpoint sigma {spreads[2]:.2f} C",
        f"  not trimmable (target beyond the code range): {result['unreachable']} "
        f"({result['unreachable'] / result['parts'] * 100:.3f} %)",
        f"  trimmed VREF at 27 C: mean {trimmed.mean():.5f} V, sigma {trimmed.std() * 1e3:.3f} mV, "
        f"{trimmed.min():.5f} to {trimmed.max():.5f} V; outside {TRIM_LOW_V} to {TRIM_HIGH_V} V: {outside}",
        f"  TC -40 to 125 C (box): median {np.median(tc):.2f}, 99th percentile {np.percentile(tc, 99):.2f}, "
        f"99.9th {np.percentile(tc, 99.9):.2f}, max {tc.max():.2f} ppm/C; above {TC_LIMIT_PPM:g} ppm/C: "
        f"{np.count_nonzero(tc > TC_LIMIT_PPM)} ({np.count_nonzero(tc > TC_LIMIT_PPM) / len(tc) * 100:.3f} %)",
        "  note: the samples' tilt spread already holds the breakpoint's share, which is drawn again,"
        " so the TC tail is pessimistic",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m mambra.trim_yield RUN_FOLDER [CORNER ...]", file=sys.stderr)
        return 2
    run, corners = argv[1], argv[2:] or ["tt", "ss_cold", "ff_hot"]
    fit = load_fit()
    try:
        for corner in corners:
            params = model_params(run, corner)
            spreads = sample_spreads(run, corner)
            print(report(corner, spreads, population(fit, params, spreads)))
    except (YieldError, fit.FitError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
