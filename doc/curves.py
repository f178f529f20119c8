# ------------------------------------------------------------------------------
# curves.py  datasheet curves from the make datasheet run
# ------------------------------------------------------------------------------
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT          = Path(__file__).resolve().parent.parent
CONFIG        = ROOT / "signoff" / "mambra.toml"
DEFAULT_RUN   = ROOT / "build" / "datasheet"
CORNERS       = ("tt", "ss_cold", "ff_hot")
PSRR_SUPPLIES = ("2.7", "3.6")
TRIM_AT       = "temp_27_vdd_3.3"
SAMPLES       = 30

FIGURE_SIZE = (6.4, 4.2)
DPI         = 100
COLOURS     = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SWEEP  = re.compile(r"^(hot|cold)_(temp|vref|nout|ntap)_(\d+)$")


class CurvesError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CurvesError(f"{path}: {error.strerror or error}") from None


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise CurvesError(f"{path}: unparsed number {text!r}") from None
    if not math.isfinite(value):
        raise CurvesError(f"{path}: {text} is not a finite number")
    return value


def read_results(path):
    """RESULT name value pairs of a command bench's ngspice log."""
    results = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
        if not match:
            raise CurvesError(f"{path}: unparsed line {line!r}")
        results[match.group(1)] = number(match.group(2), path)
    if not results:
        raise CurvesError(f"{path}: no RESULT lines")
    return results


def read_sweep(path):
    """Temperatures and VREF of trim_sweep.log, both sweeps merged in rising temperature."""
    sweeps = {"hot": {}, "cold": {}}
    for name, value in read_results(path).items():
        match = SWEEP.match(name)
        if match:
            direction, kind, index = match.groups()
            sweeps[direction].setdefault(int(index), {})[kind] = value
    points = {}
    for direction, rows in sweeps.items():
        if not rows:
            raise CurvesError(f"{path}: no {direction} temperature sweep")
        if sorted(rows) != list(range(len(rows))):
            raise CurvesError(f"{path}: {direction} sweep points are not numbered 0 to {len(rows) - 1}")
        for index, row in rows.items():
            if "temp" not in row or "vref" not in row:
                raise CurvesError(f"{path}: {direction} sweep point {index} lacks its temperature or VREF")
            points[row["temp"]] = row["vref"]
    temps = sorted(points)
    return temps, [points[temp] for temp in temps]


def read_figures(path):
    """Figures that a command bench printed as name = value."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), path)
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise CurvesError(f"{path}: no figure {name}")
    return figures[name]


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile with a single plot, by name."""
    lines = read_text(path).splitlines()
    header = {}
    try:
        for position, line in enumerate(lines):
            if line == "Variables:":
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        else:
            raise CurvesError(f"{path}: no Variables section, not an ASCII rawfile")
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"].split()
        names = [lines[position + 1 + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:", position + 1 + count)
    except (KeyError, ValueError, IndexError):
        raise CurvesError(f"{path}: garbled rawfile header") from None
    if count < 1 or points < 1:
        raise CurvesError(f"{path}: rawfile holds no data")

    complex_values = "complex" in flags
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise CurvesError(f"{path}: {len(words)} words for {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        start = point * (count + 1)
        if words[start] != str(point):
            raise CurvesError(f"{path}: point {point} is numbered {words[start]!r}")
        for name, word in zip(names, words[start + 1:start + 1 + count]):
            if complex_values:
                real, separator, imaginary = word.partition(",")
                if not separator:
                    raise CurvesError(f"{path}: {word!r} is not a complex value")
                vectors[name].append(complex(number(real, path), number(imaginary, path)))
            else:
                vectors[name].append(number(word, path))
    return vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise CurvesError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def config_limit(row, key, config=CONFIG):
    data = tomllib.loads(read_text(config))
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            if key not in spec:
                raise CurvesError(f"{config}: row {row} has no {key}")
            return spec[key]
    raise CurvesError(f"{config}: no row {row}")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise CurvesError(f"{folder}: run folder missing; run make datasheet")
    return folder


def sample_folders(run, bench, corner):
    """Mismatch sample folders of one corner, in sample order, every sample present."""
    parent = Path(run) / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}_{TRIM_AT}_sample_(\d+)$")
    found = {}
    if parent.is_dir():
        for folder in parent.iterdir():
            match = pattern.match(folder.name)
            if match and folder.is_dir():
                found[int(match.group(1))] = folder
    missing = [sample for sample in range(1, SAMPLES + 1) if sample not in found]
    if missing:
        raise CurvesError(f"{parent}: {corner} mismatch samples {missing} missing; run make datasheet")
    return [found[sample] for sample in range(1, SAMPLES + 1)]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)


def save(figure_handle, axes, path, source):
    axes.grid(True, which="both", alpha=0.3)
    figure_handle.text(0.01, 0.01, f"Generated by doc/curves.py from make datasheet, run {source}",
                       fontsize=7, color="0.4")
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    figure_handle.savefig(path, dpi=DPI)
    plt.close(figure_handle)


def plot_vref_corners(curves, path, source):
    """curves: corner to (temperatures, VREF, trim code)."""
    figure_handle, axes = new_figure()
    for corner, (temps, vref, code) in curves.items():
        axes.plot(temps, [value * 1e3 for value in vref], marker=".", color=COLOURS.get(corner),
                  label=f"{corner}, code {code:.0f}")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature after trim, nominal device")
    axes.legend()
    save(figure_handle, axes, path, source)


def plot_vref_samples(samples, path, source, corner="tt"):
    """samples: list of (temperatures, VREF), one per mismatch sample."""
    figure_handle, axes = new_figure()
    for temps, vref in samples:
        axes.plot(temps, [value * 1e3 for value in vref], linewidth=0.8, alpha=0.7)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"VREF against temperature after trim, {len(samples)} mismatch samples at {corner}")
    save(figure_handle, axes, path, source)


def plot_tc(spread, path, source, limit=None):
    """spread: corner to the box-method TC of each sample in ppm/°C."""
    figure_handle, axes = new_figure()
    for position, (corner, values) in enumerate(spread.items()):
        offsets = [position + 0.25 * ((index % 9) - 4) / 4 for index in range(len(values))]
        axes.plot(offsets, values, linestyle="none", marker="o", markersize=4, alpha=0.7,
                  color=COLOURS.get(corner))
    if limit is not None:
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"limit {limit:g} ppm/°C")
        axes.legend()
    axes.set_xticks(range(len(spread)), list(spread))
    axes.set_xlabel("Corner")
    axes.set_ylabel("TC, box method (ppm/°C)")
    axes.set_ylim(bottom=0)
    axes.set_title("TC after trim, -40 to 125 °C, every mismatch sample")
    save(figure_handle, axes, path, source)


def plot_psrr(curves, path, source, model=None):
    """curves and model: label to (frequencies in Hz, PSRR in dB); model curves are dashed."""
    figure_handle, axes = new_figure()
    for (corner, supply), (frequencies, psrr) in curves.items():
        axes.semilogx(frequencies, psrr, color=COLOURS.get(corner),
                      linestyle="-" if supply == PSRR_SUPPLIES[0] else ":",
                      label=f"{corner}, VDD {supply} V")
    if model is not None:
        for label, (frequencies, psrr) in model.items():
            axes.semilogx(frequencies, psrr, color="black", linestyle="--", label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection from VDD to VREF, code 16")
    axes.legend(fontsize=8, ncol=2)
    save(figure_handle, axes, path, source)


def plot_power_up(waves, path, source):
    """waves: time in s, then VDD, VREG and VREF in V."""
    time, vdd, vreg, vref = waves
    figure_handle, axes = new_figure()
    microseconds = [value * 1e6 for value in time]
    axes.plot(microseconds, vdd, label="VDD")
    axes.plot(microseconds, vreg, label="VREG (core rail)")
    axes.plot(microseconds, vref, label="VREF")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Power-up from a 10 µs supply ramp, tt, code 16")
    axes.legend()
    save(figure_handle, axes, path, source)


def plot_vref_code(codes, vref, path, source):
    figure_handle, axes = new_figure()
    axes.plot(codes, [value * 1e3 for value in vref], marker="o", markersize=3)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against trim code, tt, 27 °C, 3.3 V")
    save(figure_handle, axes, path, source)


# ------------------------------------------------------------------------------
# Curves of one run
# ------------------------------------------------------------------------------

def trim_curves(run):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(run, "trim", corner)
        temps, vref = read_sweep(folder / "trim_sweep.log")
        log = folder / "command.log"
        curves[corner] = (temps, vref, figure(read_figures(log), "trim_code", log))
    return curves


def tc_spread(run):
    spread = {}
    for corner in CORNERS:
        values = []
        for folder in sample_folders(run, "trim", corner):
            log = folder / "command.log"
            values.append(figure(read_figures(log), "tc_ppm", log))
        spread[corner] = values
    return spread


def psrr_curves(run):
    curves = {}
    for corner in CORNERS:
        for supply in PSRR_SUPPLIES:
            raw = run_folder(run, "psrr", f"{corner}_vdd_{supply}") / "psrr.raw"
            vectors = read_raw(raw)
            frequencies = [value.real for value in vector(vectors, "frequency", raw)]
            response = vector(vectors, "v(vref)", raw)
            if any(value == 0 for value in response):
                raise CurvesError(f"{raw}: zero response, PSRR undefined")
            curves[(corner, supply)] = (frequencies, [-20 * math.log10(abs(value)) for value in response])
    return curves


def model_psrr_curve(run):
    """PSRR of the Verilog-A model at tt, from the model bench's model_psrr.csv."""
    path = run_folder(run, "model", "tt") / "model_psrr.csv"
    try:
        rows = path.read_text().splitlines()[1:]
        points = [tuple(float(word) for word in row.split(",")) for row in rows if row]
    except (OSError, ValueError) as error:
        raise CurvesError(f"{path}: {error}") from None
    if len(points) < 10 or any(len(point) != 2 for point in points):
        raise CurvesError(f"{path}: garbled or too few points")
    return {"model, tt, VDD 3.3 V": ([f for f, _ in points], [db for _, db in points])}


def power_up_waves(run):
    raw = run_folder(run, "startup", "tt") / "startup.raw"
    vectors = read_raw(raw)
    return [vector(vectors, name, raw) for name in ("time", "v(vdd)", "v(xdut.vreg)", "v(vref)")]


def dac_curve(run):
    log = run_folder(run, "dac", f"tt_{TRIM_AT}") / "command.log"
    figures = read_figures(log)
    codes = list(range(32))
    return codes, [figure(figures, f"vref_code{code}_v", log) for code in codes]


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    if not run.is_absolute():
        run = Path.cwd() / run
    if not (run / "spec").is_dir():
        raise CurvesError(f"{run}/spec: no run; run make datasheet")
    name = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    output = ROOT / "doc"

    # read everything first, so a missing value writes no plot
    trimmed = trim_curves(run)
    samples = [read_sweep(folder / "trim_sweep.log") for folder in sample_folders(run, "trim", "tt")]
    spread = tc_spread(run)
    psrr = psrr_curves(run)
    model = model_psrr_curve(run)
    waves = power_up_waves(run)
    codes, vref = dac_curve(run)
    limit = config_limit("tc_samples", "max")

    plot_vref_corners(trimmed, output / "curve_vref_temp.png", f"{name}, trim at each corner")
    plot_vref_samples(samples, output / "curve_vref_temp_samples.png", f"{name}, trim samples at tt")
    plot_tc(spread, output / "curve_tc_samples.png", f"{name}, trim samples", limit)
    plot_psrr(psrr, output / "curve_psrr.png", f"{name}, psrr at each corner, model at tt", model)
    plot_power_up(waves, output / "curve_power_up.png", f"{name}, startup at tt")
    plot_vref_code(codes, vref, output / "curve_vref_code.png", f"{name}, dac at tt")
    for path in sorted(output.glob("curve_*.png")):
        print(f"curves: {path.relative_to(ROOT)} {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except CurvesError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
