# ------------------------------------------------------------------------------
# test_fit.py  behavioural model fit and its Verilog-A twin
# ------------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODEL = ROOT / "model"

spec = importlib.util.spec_from_file_location("mambra_fit", MODEL / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

TEMPS = np.arange(-40.0, 126.0, 5.0)
FREQUENCIES = np.geomspace(10.0, 10e6, 61)
LOAD_F = 2e-12

# Known DC parameters away from the defaults and off the breakpoint search grid.
KNOWN_DC = dict(fit.DC_DEFAULTS, dvbe0=0.1107, dvbe_tc=0.387e-3, dvbe_tc2=1.5e-8, vbe0=0.739, vg0=1.06,
                xti=2.4, pwl_tbreak=37.3, pwl_slope=8.2e-6, pwl_width=2.7)
FITTED_DC = ("dvbe0", "dvbe_tc", "dvbe_tc2", "vbe0", "vg0", "xti", "pwl_tbreak", "pwl_slope", "pwl_width")


def synthetic_vref(params, codes=(8, 16, 24)):
    return {code: [(t, float(fit.model_vref(params, t, code))) for t in TEMPS] for code in codes}


def synthetic_pwl(params):
    return [(t, float(fit.model_pwl(params, t))) for t in TEMPS]


def synthetic_blocks(params, ldo_gain=2.6e-5, core_gain=-4.9e-4):
    ldo = ldo_gain * fit.network(params, "ldo", fit.LDO_SECTIONS, FREQUENCIES)
    core = core_gain * fit.network(params, "core", fit.CORE_SECTIONS, FREQUENCIES)
    core = core * fit.nout_loading(params, FREQUENCIES, LOAD_F)
    return list(zip(FREQUENCIES, ldo)), list(zip(FREQUENCIES, core))


def read_csv(name):
    rows = [line.split(",") for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return [[float(word) for word in row] for row in rows]


def pwl_on_r4(nout, ntap):
    """R4 times the PWL current, against the R3/R4 ratio at the coldest point."""
    ratio = (nout[0] - ntap[0]) / ntap[0]
    return [tap - (out - tap) / ratio for out, tap in zip(nout, ntap)]


# ------------------------------------------------------------------------------
# The two descriptions of the model
# ------------------------------------------------------------------------------
def test_va_parameters_are_the_defaults():
    text = (MODEL / "mambra.va").read_text()
    found = re.findall(r"^\s*parameter real (\w+) = ([-+0-9.eE]+)", text, re.MULTILINE)
    assert [name for name, _ in found] == list(fit.DEFAULTS)
    for name, value in found:
        assert float(value) == pytest.approx(fit.DEFAULTS[name], rel=1e-12), name


def test_ngspice_runs_the_va_as_the_python_equations(tmp_path):
    # fails, not skips, when openvaf or ngspice is missing
    assert shutil.which("openvaf") and shutil.which("ngspice"), "openvaf and ngspice are needed"
    osdi = tmp_path / "mambra.osdi"
    done = subprocess.run(["openvaf", str(MODEL / "mambra.va"), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    params = dict(KNOWN_DC, line_reg=3e-6)
    values = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    # code 24 and slope code 3 (k = 1.5) with the high pins at the lowest logic level
    deck = "\n".join([
        "Mambra model against its Python twin",
        "vdd vdd 0 dc 3.3 ac 1",
        *[f"vt{bit} t{bit} 0 {1.08 if (24 >> bit) & 1 else 0}" for bit in range(5)],
        *[f"vs{bit} s{bit} 0 {1.08 if (3 >> bit) & 1 else 0}" for bit in range(3)],
        "n1 vdd 0 t0 t1 t2 t3 t4 s0 s1 s2 vref mambra_model",
        f".model mambra_model mambra {values}",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "dc temp -40 125 15",
        "let k = 0",
        "while k < length(v(vref))",
        "  let t = -40 + 15 * k",
        # echo prints six digits, so VREF is printed as microvolts above 0.7 V
        "  let v = (v(vref)[k] - 0.7) * 1e6",
        '  echo "DC $&t $&v"',
        "  let k = k + 1",
        "end",
        "ac dec 2 10 10meg",
        "let k = 0",
        "while k < length(frequency)",
        "  let f = real(frequency[k])",
        "  let a = real(v(vref)[k])",
        "  let b = imag(v(vref)[k])",
        '  echo "AC $&f $&a $&b"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line.split() for line in done.stdout.splitlines()]
    dc = [[float(word) for word in line[1:]] for line in lines if line[:1] == ["DC"]]
    ac = [[float(word) for word in line[1:]] for line in lines if line[:1] == ["AC"]]
    assert len(dc) == 12 and len(ac) == 13, done.stdout + done.stderr
    for temp, vref in dc:
        assert 0.7 + vref * 1e-6 == pytest.approx(float(fit.model_vref(params, temp, 24, slope=3)), abs=2e-7)
    frequency = np.array([row[0] for row in ac])
    gain = np.array([complex(row[1], row[2]) for row in ac])
    assert np.allclose(gain, fit.model_psrr(params, frequency), rtol=1e-4, atol=0)


# ------------------------------------------------------------------------------
# Core fit
# ------------------------------------------------------------------------------
def test_core_fit_recovers_known_parameters_with_pwl():
    params = fit.fit_core(synthetic_vref(KNOWN_DC), synthetic_pwl(KNOWN_DC))
    for name in FITTED_DC:
        assert params[name] == pytest.approx(KNOWN_DC[name], rel=1e-6), name


def test_core_fit_recovers_known_parameters_from_vref_alone():
    params = fit.fit_core(synthetic_vref(KNOWN_DC, codes=(8, 24)))
    for name in FITTED_DC:
        assert params[name] == pytest.approx(KNOWN_DC[name], rel=1e-5), name
    assert set(params) == set(fit.DC_DEFAULTS)


def test_core_fit_reproduces_its_data():
    data = synthetic_vref(KNOWN_DC)
    params = fit.fit_core(data)
    worst = max(abs(fit.model_vref(params, t, code) - v) for code, points in data.items() for t, v in points)
    assert worst < 1e-9


def test_core_fit_of_the_circuit_at_tt():
    rows = read_csv("model_dc_tt.csv")
    data = {code: [(t, v) for c, t, v, _, _ in rows if c == code] for code in (8, 16, 24)}
    nominal = [row for row in rows if row[0] == 16]
    pwl = list(zip([row[1] for row in nominal], pwl_on_r4([row[3] for row in nominal], [row[4] for row in nominal])))
    params = fit.fit_core(data, pwl)
    worst = max(abs(fit.model_vref(params, t, code) - v) for code, points in data.items() for t, v in points)
    assert worst < 0.05e-3
    assert 36 < params["pwl_tbreak"] < 42
    assert 0.37e-3 < params["dvbe_tc"] < 0.39e-3


def test_one_code_is_not_enough():
    with pytest.raises(fit.FitError, match="at least 2 needed to tell PTAT from CTAT"):
        fit.fit_core({16: synthetic_vref(KNOWN_DC)[16]})


def test_missing_code_readings():
    data = synthetic_vref(KNOWN_DC)
    data[24] = None
    with pytest.raises(fit.FitError, match="vref at code 24: no readings"):
        fit.fit_core(data)


def test_code_outside_range():
    data = synthetic_vref(KNOWN_DC)
    data[32] = data.pop(24)
    with pytest.raises(fit.FitError, match="code 32 outside 0 to 31"):
        fit.fit_core(data)


def test_too_few_temperatures():
    data = {code: points[:5] for code, points in synthetic_vref(KNOWN_DC).items()}
    with pytest.raises(fit.FitError, match="5 temperature points, at least 8 needed"):
        fit.fit_core(data)


def test_nan_reading():
    data = synthetic_vref(KNOWN_DC)
    data[8][3] = (data[8][3][0], float("nan"))
    with pytest.raises(fit.FitError, match=r"vref at code 8\[3\]: not finite"):
        fit.fit_core(data)


def test_garbled_reading():
    data = synthetic_vref(KNOWN_DC)
    data[16][2] = (data[16][2][0], "0.69x")
    with pytest.raises(fit.FitError, match=r"vref at code 16\[2\]: not a numeric"):
        fit.fit_core(data)


def test_core_that_did_not_start():
    data = synthetic_vref(KNOWN_DC)
    data[16][4] = (data[16][4][0], 1e-12)
    with pytest.raises(fit.FitError, match="vref at code 16 at -20 C: 1e-12 V outside 0.5 to 0.9 V"):
        fit.fit_core(data)


def test_garbled_pwl():
    pwl = synthetic_pwl(KNOWN_DC)
    pwl[0] = (pwl[0][0],)
    with pytest.raises(fit.FitError, match=r"pwl\[0\]: not a numeric"):
        fit.fit_core(synthetic_vref(KNOWN_DC), pwl)


def test_residual_above_bound():
    # a 1 mV step at one code is nothing the model can follow
    data = synthetic_vref(KNOWN_DC)
    data[24] = [(t, v + (1e-3 if t > 60 else 0.0)) for t, v in data[24]]
    with pytest.raises(fit.FitError, match="core fit leaves .* mV, more than 0.2 mV"):
        fit.fit_core(data)


def test_breakpoint_search_that_does_not_converge(monkeypatch):
    monkeypatch.setattr(fit, "BREAKPOINT_STEPS", 0)
    with pytest.raises(fit.FitError, match="breakpoint search did not converge in 0 steps"):
        fit.fit_core(synthetic_vref(KNOWN_DC))


# ------------------------------------------------------------------------------
# Supply rejection fit
# ------------------------------------------------------------------------------
def test_psrr_fit_recovers_known_sections():
    known = dict(fit.PSRR_DEFAULTS)
    params = fit.fit_psrr(*synthetic_blocks(known), load_capacitance=LOAD_F)
    bias_names = {name for name in fit.PSRR_DEFAULTS if name.startswith("bias")}
    assert set(params) == set(fit.PSRR_DEFAULTS) - {"vdd_nom"} - bias_names
    assert params["line_reg"] == pytest.approx(2.6e-5 * -4.9e-4, rel=1e-6)
    for name in params:
        if name != "line_reg":
            assert params[name] == pytest.approx(known[name], rel=1e-6), name


def test_psrr_fit_recovers_the_bias_path():
    known = dict(fit.PSRR_DEFAULTS)
    for part in ("n1", "n2", "d1", "d2"):
        for section in range(1, fit.BIAS_SECTIONS + 1):
            known[f"bias{section}_{part}"] = known[f"core{section}_{part}"]
    bias = 3e-6 * fit.network(known, "bias", fit.BIAS_SECTIONS, FREQUENCIES)
    bias = bias * fit.nout_loading(known, FREQUENCIES, LOAD_F)
    params = fit.fit_psrr(*synthetic_blocks(known), load_capacitance=LOAD_F,
                          points_bias=list(zip(FREQUENCIES, bias)))
    assert params["bias_reg"] == pytest.approx(3e-6, rel=1e-6)
    expected = fit.model_psrr({**known, "line_reg": 2.6e-5 * -4.9e-4, "bias_reg": 3e-6}, FREQUENCIES, LOAD_F)
    got = fit.model_psrr(params, FREQUENCIES, LOAD_F)
    assert np.max(np.abs(20 * np.log10(np.abs(got / expected)))) < 0.01


def test_psrr_fit_judges_a_small_bias_path_beside_the_pre_regulator():
    known = dict(fit.PSRR_DEFAULTS)
    ldo, core = synthetic_blocks(known)
    through_ldo = np.array([a * b for (_, a), (_, b) in zip(ldo, core)])
    rng = np.random.default_rng(7)
    noise = through_ldo * 10 ** (-45 / 20) * np.exp(2j * np.pi * rng.random(len(FREQUENCIES)))
    params = fit.fit_psrr(ldo, core, load_capacitance=LOAD_F, points_bias=list(zip(FREQUENCIES, noise)))
    assert abs(params["bias_reg"]) < 1e-2 * abs(params["line_reg"])
    with pytest.raises(fit.FitError, match="bias"):
        fit.fit_psrr(ldo, core, load_capacitance=LOAD_F, points_bias=list(zip(FREQUENCIES, noise * 100)))
    with pytest.raises(fit.FitError, match="other frequencies"):
        fit.fit_psrr(ldo, core, load_capacitance=LOAD_F, points_bias=list(zip(FREQUENCIES * 2, noise)))


def test_psrr_fit_of_the_circuit_at_tt():
    rows = read_csv("model_ac_tt.csv")
    ldo = [(f, complex(a, b)) for f, a, b, _, _ in rows]
    core = [(f, complex(c, d)) for f, _, _, c, d in rows]
    params = fit.fit_psrr(ldo, core, load_capacitance=LOAD_F)
    frequency = np.array([row[0] for row in rows])
    product = (np.array([g for _, g in ldo]) * np.array([g for _, g in core])
               / (1 + 2j * np.pi * frequency * fit.OUTPUT_DEFAULTS["r_filt"] * (fit.OUTPUT_DEFAULTS["c_filt"] + LOAD_F)))
    error_db = 20 * np.log10(np.abs(fit.model_psrr(params, frequency, LOAD_F) / product))
    assert np.max(np.abs(error_db)) < 1.0


def test_too_few_ac_points():
    ldo, core = synthetic_blocks(fit.PSRR_DEFAULTS)
    with pytest.raises(fit.FitError, match="ldo: 10 AC points, at least 20 needed"):
        fit.fit_psrr(ldo[:10], core)


def test_missing_ac_run():
    ldo, _ = synthetic_blocks(fit.PSRR_DEFAULTS)
    with pytest.raises(fit.FitError, match="core: no AC points"):
        fit.fit_psrr(ldo, None)


def test_nan_gain():
    ldo, core = synthetic_blocks(fit.PSRR_DEFAULTS)
    core[7] = (core[7][0], complex(float("nan"), 0.0))
    with pytest.raises(fit.FitError, match=r"core\[7\]: not finite"):
        fit.fit_psrr(ldo, core)


def test_garbled_gain():
    ldo, core = synthetic_blocks(fit.PSRR_DEFAULTS)
    ldo[3] = (ldo[3][0], "n/a")
    with pytest.raises(fit.FitError, match=r"ldo\[3\]: not a numeric"):
        fit.fit_psrr(ldo, core)


def test_frequencies_out_of_order():
    ldo, core = synthetic_blocks(fit.PSRR_DEFAULTS)
    ldo[4], ldo[5] = ldo[5], ldo[4]
    with pytest.raises(fit.FitError, match=r"ldo\[5\]: frequencies do not rise"):
        fit.fit_psrr(ldo, core)


def test_response_beyond_the_order():
    # three sharp notches need more than the core's six poles
    ldo, core = synthetic_blocks(fit.PSRR_DEFAULTS)
    s = 2j * np.pi * FREQUENCIES
    notches = np.prod([(1 + s / (w * 20) + (s / w) ** 2) / (1 + s / (w * 0.7) + (s / w) ** 2)
                       for w in 2 * np.pi * np.array([1e3, 3e4, 1e6])], axis=0)
    core = [(f, g * n) for (f, g), n in zip(core, notches)]
    with pytest.raises(fit.FitError, match="core: fit of order 6 misses by"):
        fit.fit_psrr(ldo, core)


def test_unsettled_rational_fit_still_meets_the_residual_bound(monkeypatch):
    monkeypatch.setattr(fit, "RELOCATIONS", 1)
    monkeypatch.setattr(fit, "PSRR_RESIDUAL_DB", 1e-9)
    with pytest.raises(fit.FitError, match="ldo: fit of order 8 misses by"):
        fit.fit_psrr(*synthetic_blocks(fit.PSRR_DEFAULTS))
