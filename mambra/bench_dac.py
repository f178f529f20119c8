# ------------------------------------------------------------------------------
# bench_dac.py  span and steps of the PTAT trim, 27 C and 3.3 V
# ------------------------------------------------------------------------------
from . import bench, spice, trim
from .fixture import RUNNING_VREF, power_up_state, seeded_vref

DAC_TEMP = 27.0
DAC_VDD = 3.3
CODES = range(trim.CODE_MIN, trim.CODE_MAX + 1)


def vref_at_codes(setup):
    state = power_up_state(setup, trim.CODE_NOMINAL, vdd=DAC_VDD, temp=DAC_TEMP)
    return [seeded_vref(setup, state, code, DAC_VDD, DAC_TEMP) for code in CODES]


def dac_figures(vref):
    """Span and smallest and largest step in mV, and VREF at every code, from VREF at codes 0 to 31 in order."""
    if len(vref) != len(CODES):
        raise bench.BenchError(f"{len(vref)} readings, expected {len(CODES)}")
    stopped = [code for code, value in zip(CODES, vref) if value < RUNNING_VREF]
    if stopped:
        raise bench.BenchError(f"core not running at codes {stopped}")
    steps = [(high - low) * 1e3 for low, high in zip(vref, vref[1:])]
    figures = {
        "span_mv": (vref[-1] - vref[0]) * 1e3,
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "vref_code0_v": vref[0],
        "vref_code16_v": vref[trim.CODE_NOMINAL],
        "vref_code31_v": vref[-1],
    }

    # every code, for the datasheet curve
    for code, value in zip(CODES, vref):
        figures[f"vref_code{code}_v"] = value
    return figures


def main():
    bench.report(dac_figures(vref_at_codes(bench.corner())))


if __name__ == "__main__":
    bench.main_wrapper(main)
