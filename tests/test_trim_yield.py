# ------------------------------------------------------------------------------
# test_trim_yield.py  trim procedure on the model's population
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from mambra import trim_yield

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mambra_fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)


def write_run(folder, samples=12):
    model = folder / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    lines = [f"param_{name} = {value!r}" for name, value in fit.DC_DEFAULTS.items()]
    (model / "command.log").write_text("err_mv = 0.2\n" + "\n".join(lines) + "\n")
    for index in range(1, samples + 1):
        sample = folder / "spec" / "trim" / f"tt_temp_27_vdd_3.3_sample_{index}"
        sample.mkdir(parents=True)
        shift = (index - samples / 2) * 1e-3
        (sample / "command.log").write_text(
            f"vref_mid_v = {0.699 + shift}\nvref_cold_v = {0.6995 - shift / 10}\n"
            f"vref_hot_v = {0.7005 + shift / 10}\nt_break_c = {38 + shift * 1000}\n")


def test_population_is_trimmed_within_half_a_step(tmp_path):
    write_run(tmp_path)
    params = trim_yield.model_params(tmp_path, "tt")
    spreads = trim_yield.sample_spreads(tmp_path, "tt")
    result = trim_yield.population(fit, params, spreads, parts=300)
    assert result["unreachable"] == 0
    assert abs(result["trimmed"] - 0.700).max() < 1.5e-3
    assert len(result["tc"]) == 300
    text = trim_yield.report("tt", spreads, result)
    assert "300 parts" in text and "above 35 ppm/C" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(trim_yield.YieldError, match="command.log"):
        trim_yield.model_params(tmp_path, "tt")
    write_run(tmp_path, samples=4)
    with pytest.raises(trim_yield.YieldError, match="4 mismatch samples"):
        trim_yield.sample_spreads(tmp_path, "tt")
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("param_dvbe0 = abc\n")
    with pytest.raises(trim_yield.YieldError, match="unparsed figure"):
        trim_yield.model_params(tmp_path, "tt")
