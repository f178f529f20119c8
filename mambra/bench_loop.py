# ------------------------------------------------------------------------------
# bench_loop.py  loop gain of the pre-regulator and the core amplifiers
# ------------------------------------------------------------------------------
import argparse

from . import bench, loopgain, netlist, spice, trim
from .fixture import dut

SWEEP = "ac dec 20 1 1g"

# name: (cell, instance path, cut, drive net, load net); a terminal cut names
# the instance's net too, by which it finds the instance's devices in a flat
# extraction
LOOPS = {
    "ldo": ("mambra_ldo", "xdut.xldo", ("gate", "fb"), "fb", "fb_load"),
    "a1": ("mambra_core", "xdut.xcore", ("terminal", "xa1", 4, "a1out"), "a1out_drive", "a1out"),
    "a2": ("mambra_core", "xdut.xcore", ("terminal", "xa2", 4, "a2out"), "a2out_drive", "a2out"),
}


def cut_cells(cells, loop):
    cell, _, cut, _, _ = LOOPS[loop]
    if cut[0] == "gate":
        return netlist.cut_gate(cells, cell, cut[1])
    return netlist.cut_terminal(cells, cell, cut[1], cut[2], cut[3])


def injection_run(setup, loop, code, voltage):
    _, path, _, drive, load = LOOPS[loop]
    probe = f"i(v.{path}.vloop_probe)"
    parameters = f".param loop_vac={1 if voltage else 0} loop_iac={0 if voltage else 1}"
    lines = [
        parameters,
        ".control",
        "op",
        "let started = v(vref)",
        "let rail = v(xdut.vreg)",
        'echo "RESULT started $&started"',
        'echo "RESULT rail $&rail"',
        SWEEP,
        f"let drive = v({path}.{drive})",
        f"let load = v({path}.{load})",
        f"let current = {probe}",
        "let count = length(frequency)",
        "let index = 0",
        "while index < count",
        "  let f = real(frequency[index])",
        "  let a = real(drive[index])",
        "  let b = imag(drive[index])",
        "  let c = real(load[index])",
        "  let d = imag(load[index])",
        "  let e = real(current[index])",
        "  let g = imag(current[index])",
        '  echo "RESULT f_$&index $&f"',
        '  echo "RESULT drive_re_$&index $&a"',
        '  echo "RESULT drive_im_$&index $&b"',
        '  echo "RESULT load_re_$&index $&c"',
        '  echo "RESULT load_im_$&index $&d"',
        '  echo "RESULT probe_re_$&index $&e"',
        '  echo "RESULT probe_im_$&index $&g"',
        "  let index = index + 1",
        "end",
        ".endc",
    ]
    # The operating point comes straight from the power-up transient of the
    # configuration's init, with gmin and source stepping skipped. At ff_hot Newton
    # misses even from a full seed of a power-up state (design failures, 1.7 and
    # 1.11), and the seeded decks' Sparse solver made that transient about twice
    # as slow as KLU.
    body = dut(setup["vdd"], code, setup["vdig"]) + "\n".join([".option gminsteps=0 srcsteps=0"] + lines)
    cells = cut_cells(setup["cells"], loop)
    kind = "voltage" if voltage else "current"
    text = bench.deck(f"Mambra {loop} loop gain, {kind} injection", setup["header"], cells, body)
    results = spice.run(text, setup["folder"], f"{loop}_code{code}_{kind}")
    if results["started"] < 0.5 or results["rail"] < 1.0:
        raise bench.BenchError(f"{loop} at code {code}: circuit not started (vref {results['started']:.3f} V, "
                               f"vreg {results['rail']:.3f} V)")
    return results


def loop_gain(setup, loop, code):
    by_voltage = injection_run(setup, loop, code, True)
    by_current = injection_run(setup, loop, code, False)
    count = sum(1 for name in by_voltage if name.startswith("f_"))
    frequencies, gains = [], []
    for index in range(count):
        v_drive = complex(by_voltage[f"drive_re_{index}"], by_voltage[f"drive_im_{index}"])
        v_load = complex(by_voltage[f"load_re_{index}"], by_voltage[f"load_im_{index}"])
        i_drive = -complex(by_current[f"probe_re_{index}"], by_current[f"probe_im_{index}"])
        i_load = i_drive + 1
        frequencies.append(by_voltage[f"f_{index}"])
        gains.append(loopgain.double_injection(v_drive, v_load, i_drive, i_load))
    return loopgain.margins(frequencies, gains)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block", choices=["ldo", "core"])
    arguments = parser.parse_args()
    setup = bench.corner()
    figures = {}
    if arguments.block == "ldo":
        ugf, pm, gm = loop_gain(setup, "ldo", trim.CODE_NOMINAL)
        figures = {"pm_deg": pm, "ugf_khz": ugf / 1e3}
        if gm is not None:
            figures["gm_db"] = gm
    else:
        codes = (trim.CODE_MIN, trim.CODE_NOMINAL, trim.CODE_MAX)
        for loop in ("a1", "a2"):
            worst = None
            for code in codes:
                ugf, pm, gm = loop_gain(setup, loop, code)
                figures[f"{loop}_pm_code{code}_deg"] = pm
                figures[f"{loop}_ugf_code{code}_khz"] = ugf / 1e3
                worst = pm if worst is None else min(worst, pm)
            figures[f"{loop}_pm_deg"] = worst
    bench.report(figures)


if __name__ == "__main__":
    bench.main_wrapper(main)
