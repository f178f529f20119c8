# ------------------------------------------------------------------------------
# bench_model.py  model fit from block runs, against the circuit
# ------------------------------------------------------------------------------
import importlib.util
import math
import shutil
import subprocess

from . import bench, spice, trim
from .bench_trim import (READ_CODES, SWEEP_START, TRIM_VDD, pwl_excess, read_codes, sweep_lines, sweep_points,
                         trim_state, trimmed_sweep)
from .fixture import RUNNING_VREF, dut, pins, power_up_state, seed_lines

FIT_CODES = (8, 16, 24)
AC_SWEEP = "ac dec 10 10 10meg"
CORE_RAIL_V = 1.25
CORE_BIAS_A = 2e-6
BIAS_STEP_A = 0.5e-6
RAIL_STEP_V = 0.05
LOAD_F = 2e-12
MODEL_SOURCE = bench.ROOT / "model" / "mambra.va"
FIT_SOURCE = bench.ROOT / "model" / "fit.py"
STARTED = [".control", "op", "let started = v(vref)", 'echo "RESULT started $&started"']
# An AC analysis solves its operating point again, which for the whole circuit
# means another power-up transient, so the started check reads the analysis's
# own operating point (keepopinfo) in place of a separate op.
AC_STARTED = [".option keepopinfo", ".control", AC_SWEEP, "setplot op1", "let started = v(vref)",
              'echo "RESULT started $&started"', "setplot ac1"]


def load_fit():
    if not FIT_SOURCE.is_file():
        raise bench.BenchError(f"{FIT_SOURCE} is missing")
    spec = importlib.util.spec_from_file_location("mambra_fit", FIT_SOURCE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def core_fixture(code, rail, rail_ripple, bias, bias_ripple, vdig):
    """The core alone on a rail source and a bias current source, loaded by 2 pF."""
    return [
        f"vrail rail 0 dc {rail:g} ac {rail_ripple:g}",
        "rrail rail vreg 10",
        f"ibias 0 ibin dc {bias:g} ac {bias_ripple:g}",
        "rbias ibin iota 1k",
        "cload vref 0 2p",
        *pins(code, vdig),
        "xcore vreg 0 iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra_core",
    ]


def started_run(text, folder, name, what):
    """Run a deck whose first op prints started, and refuse a core that did not start."""
    results = spice.run(text, folder, name)
    if results["started"] < RUNNING_VREF:
        raise bench.BenchError(f"{what}: core not started (vref {results['started']:.3f} V)")
    return results


def core_alone(setup, code, rail=CORE_RAIL_V, bias=CORE_BIAS_A, name=None):
    """The core on a fixed rail and bias current: VREF, nout and ntap over temperature."""
    name = name or f"core_code{code}"
    lines = core_fixture(code, rail, 0, bias, 0, setup["vdig"]) + STARTED
    probes = {"vref": "v(vref)", "nout": "v(xcore.nout)", "ntap": "v(xcore.ntap)"}
    lines += sweep_lines("core_", probes) + [".endc"]
    text = bench.deck(f"Mambra core alone at code {code}", setup["header"], setup["cells"], "\n".join(lines),
                      temp=SWEEP_START)
    results = started_run(text, setup["folder"], name, f"core alone at code {code}")
    return results, sweep_points(results, "core_", probes)


def blocks(vdd, ripple, vdig):
    """The three blocks as in mambra at code 16, with an ammeter between the bias output and iota."""
    return [
        f"vsupply supply 0 dc {vdd:g} ac {ripple:g}",
        "rsupply supply vdd 0.5",
        "cload vref 0 2p",
        *pins(trim.CODE_NOMINAL, vdig),
        "xbias vdd 0 vref_ldo vbp iota_out bias_ok mambra_bias",
        "xldo vdd 0 vref_ldo vbp bias_ok vreg mambra_ldo",
        "viota iota_out iota dc 0",
        "xcore vreg 0 iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra_core",
    ]


def supply_blocks(setup):
    """Bias and pre-regulator at 3.3 V, loaded by the core: iota current and VREG over temperature.

    The blocks are placed as in mambra, with an ammeter between the bias output
    and the core's iota diodes.
    """
    # Each sweep's first point is a whole-circuit operating point of its own, so
    # the core's running state is checked on every point instead of a separate op.
    lines = blocks(TRIM_VDD, 0, setup["vdig"]) + [".control"]
    probes = {"vref": "v(vref)", "iota": "i(viota)", "vreg": "v(vreg)"}
    lines += sweep_lines("blocks_", probes) + [".endc"]
    text = bench.deck("Mambra bias and pre-regulator for the model", setup["header"], setup["cells"],
                      "\n".join(lines), temp=SWEEP_START, vdd=TRIM_VDD)
    points = sweep_points(spice.run(text, setup["folder"], "supply_blocks"), "blocks_", probes)
    stopped = [temp for temp in sorted(points) if points[temp]["vref"] < RUNNING_VREF]
    if stopped:
        raise bench.BenchError(f"supply blocks: core not started at {stopped} C")
    return points


def core_ripple(setup):
    """The core alone at the corner: nout over ripple on its rail, and over ripple on its bias current."""
    lines = core_fixture(trim.CODE_NOMINAL, CORE_RAIL_V, 1, CORE_BIAS_A, 0, setup["vdig"]) + STARTED + [
        AC_SWEEP,
        *ac_lines("rail", "v(xcore.nout)", "v(vreg)"),
        "alter @vrail[acmag] = 0",
        "alter @ibias[acmag] = 1",
        AC_SWEEP,
        *ac_lines("iota", "v(xcore.nout)", None),
        ".endc",
    ]
    text = bench.deck("Mambra core alone, rail and bias ripple", setup["header"], setup["cells"], "\n".join(lines))
    results = started_run(text, setup["folder"], "core_ripple", "core ripple run")
    return ac_points(results, "rail"), ac_points(results, "iota")


def supply_ripple(setup):
    """Bias and pre-regulator at the corner, loaded by the core: VREG and iota over ripple on vdd."""
    lines = blocks(setup["vdd"], 1, setup["vdig"]) + [*AC_STARTED, *ac_lines("ldo", "v(vreg)", "v(vdd)"),
                                                      *ac_lines("bias", "i(viota)", "v(vdd)"), ".endc"]
    text = bench.deck("Mambra bias and pre-regulator ripple", setup["header"], setup["cells"], "\n".join(lines))
    results = started_run(text, setup["folder"], "supply_ripple", "supply ripple run")
    return ac_points(results, "ldo"), ac_points(results, "bias")


def ac_lines(name, output, reference):
    """Echo output / reference (output alone without one) at every frequency of the last AC run."""
    return [
        "let count = length(frequency)",
        "let index = 0",
        "while index < count",
        "  let f = real(frequency[index])",
        f"  let g = {output}[index] / {reference}[index]" if reference else f"  let g = {output}[index]",
        "  let a = real(g)",
        "  let b = imag(g)",
        f'  echo "RESULT {name}_f_$&index $&f"',
        f'  echo "RESULT {name}_re_$&index $&a"',
        f'  echo "RESULT {name}_im_$&index $&b"',
        "  let index = index + 1",
        "end",
    ]


def ac_points(results, name):
    count = sum(1 for key in results if key.startswith(f"{name}_f_"))
    if count < 10:
        raise bench.BenchError(f"{name} AC run gave {count} points")
    return [(results[f"{name}_f_{i}"], complex(results[f"{name}_re_{i}"], results[f"{name}_im_{i}"]))
            for i in range(count)]


def circuit_rejection(setup):
    """Whole circuit at the corner, ripple on vdd: VREF over VDD."""
    state = power_up_state(setup, trim.CODE_NOMINAL, name="power_up_rejection")
    lines = seed_lines(state) + AC_STARTED + ac_lines("chip", "v(vref)", "v(supply)") + [".endc"]
    body = dut(setup["vdd"], trim.CODE_NOMINAL, setup["vdig"], vdd_ac=1) + "\n".join(lines)
    text = bench.deck("Mambra supply rejection for the model", setup["header"], setup["cells"], body)
    results = started_run(text, setup["folder"], "rejection", "rejection run")
    return ac_points(results, "chip")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def compile_model(folder):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise bench.BenchError("openvaf is not on PATH")
    if not MODEL_SOURCE.is_file():
        raise bench.BenchError(f"{MODEL_SOURCE} is missing")
    target = folder / "mambra.osdi"
    done = subprocess.run([compiler, str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise bench.BenchError(f"openvaf failed on {MODEL_SOURCE}, see {folder / 'openvaf.log'}")
    return target


def model_deck(params, code, vdd, vdig, temp, body):
    values = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    lines = [
        f"Mambra model at code {code}",
        f".temp {temp:g}",
        f"vsupply supply 0 dc {vdd:g} ac 1",
        "rsupply supply vdd 0.5",
        "cload vref 0 2p",
        *pins(code, vdig),
        "nmodel vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra_model",
        f".model mambra_model mambra {values}",
        ".control",
        *body,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_sweep(setup, osdi, params, code):
    body = ["op"] + sweep_lines("model_", {"vref": "v(vref)"})
    text = model_deck(params, code, TRIM_VDD, setup["vdig"], SWEEP_START, body)
    results = spice.run(text, setup["folder"], f"model_code{code}", osdi=(osdi,))
    return {temp: point["vref"] for temp, point in sweep_points(results, "model_", ("vref",)).items()}


def model_rejection(setup, osdi, params):
    body = ["op", AC_SWEEP] + ac_lines("model", "v(vref)", "v(supply)")
    text = model_deck(params, trim.CODE_NOMINAL, setup["vdd"], setup["vdig"], setup["temp"], body)
    return ac_points(spice.run(text, setup["folder"], "model_rejection", osdi=(osdi,)), "model")


def rejection_db(points, frequency):
    """-20 log10 |gain| at one frequency, interpolated in log frequency."""
    for (f_low, g_low), (f_high, g_high) in zip(points, points[1:]):
        if f_low <= frequency <= f_high:
            share = math.log(frequency / f_low) / math.log(f_high / f_low)
            db_low, db_high = -20 * math.log10(abs(g_low)), -20 * math.log10(abs(g_high))
            return db_low + share * (db_high - db_low)
    raise bench.BenchError(f"{frequency:g} Hz lies outside the AC run")


# ------------------------------------------------------------------------------
# Fit, model and circuit
# ------------------------------------------------------------------------------
def core_runs(setup):
    """Core alone: three codes, the bias current and the rail moved, and the ripple runs."""
    vref_by_code, pwl = {}, []
    for code in FIT_CODES:
        _, points = core_alone(setup, code)
        temps = sorted(points)
        vref_by_code[code] = [(temp, points[temp]["vref"]) for temp in temps]
        if code == trim.CODE_NOMINAL:
            excess = pwl_excess([points[t]["nout"] for t in temps], [points[t]["ntap"] for t in temps])
            pwl = list(zip(temps, excess))
    nominal = dict(vref_by_code[trim.CODE_NOMINAL])
    _, more_bias = core_alone(setup, trim.CODE_NOMINAL, bias=CORE_BIAS_A + BIAS_STEP_A, name="core_bias")
    _, more_rail = core_alone(setup, trim.CODE_NOMINAL, rail=CORE_RAIL_V + RAIL_STEP_V, name="core_rail")
    kiota = [(t, (more_bias[t]["vref"] - nominal[t]) / BIAS_STEP_A) for t in sorted(nominal)]
    krail = [(t, (more_rail[t]["vref"] - nominal[t]) / RAIL_STEP_V) for t in sorted(nominal)]
    rail_points, iota_points = core_ripple(setup)
    return vref_by_code, pwl, kiota, krail, rail_points, iota_points


def trimmed_circuit(setup):
    """Whole circuit at 27 C and 3.3 V: the trim code picked, and VREF over temperature at it and at code 16."""
    nominal = trim_state(setup, trim.CODE_NOMINAL)
    readings = read_codes(setup, nominal)
    code_a, code_b = READ_CODES
    code, _, _ = trim.pick_code(code_a, readings[f"vref_{code_a}"], code_b, readings[f"vref_{code_b}"])
    sweeps = {}
    for use in sorted({trim.CODE_NOMINAL, code}):
        state = nominal if use == trim.CODE_NOMINAL else None
        _, temps, vref, _, _ = trimmed_sweep(setup, use, sweep_vdd=TRIM_VDD, state=state)
        sweeps[use] = (temps, vref)
    return code, sweeps


def main():
    setup = bench.corner()
    fit = load_fit()

    # The circuit runs share no result, so they go in parallel, longest first.
    # Their files are apart: the rejection run's power-up has a name of its own.
    jobs = (supply_blocks, supply_ripple, trimmed_circuit, circuit_rejection, core_runs)
    supply, (ldo_points, bias_points), trimmed, chip_points, core_alone_runs = bench.in_parallel(
        lambda job: job(setup), [(job,) for job in jobs])
    code, sweeps = trimmed
    vref_by_code, pwl, kiota, krail, rail_points, iota_points = core_alone_runs

    # bias and pre-regulator as the chip feeds the core, and supply ripple through both paths
    iota = [(t, supply[t]["iota"]) for t in sorted(supply)]
    vreg = [(t, supply[t]["vreg"]) for t in sorted(supply)]
    through_bias = [(f, bias * core) for (f, bias), (_, core) in zip(bias_points, iota_points)]

    params = fit.fit_core(vref_by_code, pwl)
    params.update(fit.fit_bias_terms(iota, vreg, kiota, krail, CORE_BIAS_A, CORE_RAIL_V))
    params.update(fit.fit_psrr(ldo_points, rail_points, load_capacitance=LOAD_F, points_bias=through_bias))

    # model against the whole circuit at code 16 and at the trimmed code
    osdi = compile_model(setup["folder"])
    errors = []
    for use, (temps, vref) in sorted(sweeps.items()):
        model = model_sweep(setup, osdi, params, use)
        missing = [temp for temp in temps if temp not in model]
        if missing:
            raise bench.BenchError(f"model sweep lacks {missing} C")
        errors += [abs(model[temp] - value) for temp, value in zip(temps, vref)]

    model_points = model_rejection(setup, osdi, params)
    with open(setup["folder"] / "model_psrr.csv", "w") as handle:
        handle.write("frequency_hz,psrr_db\n")
        handle.writelines(f"{f:.6g},{-20 * math.log10(abs(g)):.4f}\n" for f, g in model_points)
    figures = {
        "err_mv": max(errors) * 1e3,
        "trim_code": code,
        "t_break_c": params["pwl_tbreak"],
        "model_psrr_1k_db": rejection_db(model_points, 1e3),
        "circuit_psrr_1k_db": rejection_db(chip_points, 1e3),
        "model_psrr_100k_db": rejection_db(model_points, 1e5),
        "circuit_psrr_100k_db": rejection_db(chip_points, 1e5),
    }
    figures.update({f"param_{name}": value for name, value in sorted(params.items())})
    bench.report(figures)


if __name__ == "__main__":
    bench.main_wrapper(main)
