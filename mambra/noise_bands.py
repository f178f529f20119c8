# ------------------------------------------------------------------------------
# noise_bands.py  band noise and spot density from one spectrum
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from .readings import ReadingError

SPECTRUM = "noise_spectrum.txt"
# band: (figure, low edge, high edge) in Hz, rms in uV
BANDS = (("noise_lf_uv", 0.1, 10.0), ("noise_band_uv", 10.0, 100e3))
SPOT_HZ = 1e3
# VREF below this in the noise run's operating point means the core did not start
RUNNING_VREF = 0.5
# grid points closer than this share of their frequency are taken as the band edge
EDGE_TOLERANCE = 1e-6
# the bands must add up to ngspice's own total of the sweep within this share
TOTAL_TOLERANCE = 0.01


def read_spectrum(text):
    """Frequencies and densities of a wrdata file of one real vector."""
    frequencies, densities = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReadingError(f"spectrum line {number} holds {len(words)} columns, not 2")
        try:
            frequency, density = float(words[0]), float(words[1])
        except ValueError:
            raise ReadingError(f"spectrum line {number} is not two numbers") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise ReadingError(f"spectrum line {number} holds an impossible point ({frequency:g} Hz, {density:g})")
        if frequencies and frequency <= frequencies[-1]:
            raise ReadingError(f"spectrum line {number} does not rise in frequency")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise ReadingError("spectrum holds fewer than two points")
    return frequencies, densities


def interval_power(f_low, f_high, s_low, s_high):
    """Integral of a power density over one interval, taken as a power law between its ends.

    This is ngspice's own rule for integrated noise, so a band summed here
    matches the analysis's total over the same points.
    """
    if s_low <= 0 or s_high <= 0:
        return 0.5 * (s_low + s_high) * (f_high - f_low)
    span = math.log(f_high / f_low)
    exponent = math.log(s_high / s_low) / span
    if abs(exponent) < 1e-10:
        return s_high * (f_high - f_low)
    scale = s_high / f_high ** exponent
    if abs(exponent + 1) < 1e-10:
        return scale * span
    return scale * (f_high ** (exponent + 1) - f_low ** (exponent + 1)) / (exponent + 1)


def grid_index(frequencies, frequency):
    for index, point in enumerate(frequencies):
        if abs(point - frequency) <= EDGE_TOLERANCE * frequency:
            return index
    raise ReadingError(f"{frequency:g} Hz is not a point of the spectrum")


def band_rms(frequencies, densities, low, high):
    """RMS of a noise density (unit per root Hz) from low to high, both points of the sweep."""
    first, last = grid_index(frequencies, low), grid_index(frequencies, high)
    if last <= first:
        raise ReadingError(f"band {low:g} to {high:g} Hz holds no interval")
    power = sum(interval_power(frequencies[i], frequencies[i + 1], densities[i] ** 2, densities[i + 1] ** 2)
                for i in range(first, last))
    return math.sqrt(power)


def spot(frequencies, densities, frequency):
    """Density at one frequency, interpolated in log frequency and log density."""
    for index in range(len(frequencies) - 1):
        f_low, f_high = frequencies[index], frequencies[index + 1]
        if f_low <= frequency <= f_high:
            s_low, s_high = densities[index], densities[index + 1]
            if s_low <= 0 or s_high <= 0:
                raise ReadingError(f"density is zero beside {frequency:g} Hz")
            share = math.log(frequency / f_low) / math.log(f_high / f_low)
            return math.exp(math.log(s_low) + share * math.log(s_high / s_low))
    raise ReadingError(f"{frequency:g} Hz lies outside the spectrum")


def printed(log_text, name):
    """The value that a run printed as name = value."""
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if match is None:
        raise ReadingError(f"the run printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ReadingError(f"{name} {match.group(1)!r} is not a number") from None


def figures(spectrum_text, log_text):
    vref = printed(log_text, "vref_noise_op_v")
    if vref < RUNNING_VREF:
        raise ReadingError(f"circuit not started in the noise run (vref {vref:.3f} V)")
    frequencies, densities = read_spectrum(spectrum_text)
    values = {name: band_rms(frequencies, densities, low, high) * 1e6 for name, low, high in BANDS}
    values["noise_1k_nv"] = spot(frequencies, densities, SPOT_HZ) * 1e9

    total = printed(log_text, "noise_total_uv")
    summed = math.sqrt(sum(values[name] ** 2 for name, _, _ in BANDS))
    if not abs(summed - total) <= TOTAL_TOLERANCE * total:
        raise ReadingError(f"bands add up to {summed:.4g} uV against the sweep's total of {total:.4g} uV")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures((folder / SPECTRUM).read_text(), (folder / "run.log").read_text())
    except (OSError, ReadingError) as error:
        print(f"noise bands failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
