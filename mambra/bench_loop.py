# ------------------------------------------------------------------------------
# bench_loop.py  loop gain of the pre-regulator and the core amplifiers
# ------------------------------------------------------------------------------
import argparse

from . import bench, loopgain, netlist, spice, trim
from .fixture import dut
from .readings import ReadingError

SWEEP = "ac dec 20 1 1g"
# injection: AC magnitudes of the series voltage and the shunt current source
INJECTIONS = (("voltage", 1, 0), ("current", 0, 1))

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


def readout_lines(kind, number, path, drive, load):
    """Echo the operating point of AC analysis number and every point of its sweep, names prefixed by kind."""
    return [
        f"setplot op{number}",
        "let started = v(vref)",
        "let rail = v(xdut.vreg)",
        f'echo "RESULT {kind}_started $&started"',
        f'echo "RESULT {kind}_rail $&rail"',
        f"setplot ac{number}",
        f"let drive = v({path}.{drive})",
        f"let load = v({path}.{load})",
        f"let current = i(v.{path}.vloop_probe)",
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
        f'  echo "RESULT {kind}_f_$&index $&f"',
        f'  echo "RESULT {kind}_drive_re_$&index $&a"',
        f'  echo "RESULT {kind}_drive_im_$&index $&b"',
        f'  echo "RESULT {kind}_load_re_$&index $&c"',
        f'  echo "RESULT {kind}_load_im_$&index $&d"',
        f'  echo "RESULT {kind}_probe_re_$&index $&e"',
        f'  echo "RESULT {kind}_probe_im_$&index $&g"',
        "  let index = index + 1",
        "end",
    ]


def loop_run(setup, loop, code):
    """Voltage and then current injection into one cut loop, in one deck."""
    _, path, _, drive, load = LOOPS[loop]
    lines = [".param loop_vac=1 loop_iac=0", ".option keepopinfo", ".control"]
    for number, (kind, vac, iac) in enumerate(INJECTIONS, start=1):
        if number > 1:
            lines += [f"alter @v.{path}.vloop_probe[acmag] = {vac}", f"alter @i.{path}.iloop_probe[acmag] = {iac}"]
        lines += [SWEEP, *readout_lines(kind, number, path, drive, load)]
    lines.append(".endc")

    # Each AC analysis solves its own operating point, and ngspice cannot carry one
    # over: the sweep overwrites the solution vector. It comes straight from the
    # power-up transient of the configuration's init, with gmin and source stepping
    # skipped, because at ff_hot Newton misses even from a full seed of a power-up
    # state (design failures, 1.7 and 1.11). keepopinfo keeps each analysis's own
    # operating point, so the started check reads the state that was linearised.
    body = dut(setup["vdd"], code, setup["vdig"]) + "\n".join([".option gminsteps=0 srcsteps=0"] + lines)
    cells = cut_cells(setup["cells"], loop)
    text = bench.deck(f"Mambra {loop} loop gain, voltage and current injection", setup["header"], cells, body)
    results = spice.run(text, setup["folder"], f"{loop}_code{code}")
    for kind, _, _ in INJECTIONS:
        started, rail = results.get(f"{kind}_started"), results.get(f"{kind}_rail")
        if started is None or rail is None:
            raise bench.BenchError(f"{loop} at code {code}: no operating point printed for the {kind} injection")
        if started < 0.5 or rail < 1.0:
            raise bench.BenchError(f"{loop} at code {code}, {kind} injection: circuit not started "
                                   f"(vref {started:.3f} V, vreg {rail:.3f} V)")
    return results


def injection_readings(results):
    """Frequencies and the four readings of double injection from one loop run."""
    count = sum(1 for name in results if name.startswith("voltage_f_"))
    if count < 2 or count != sum(1 for name in results if name.startswith("current_f_")):
        raise ReadingError(f"injection sweeps hold {count} voltage points and a different or too small current count")
    frequencies, readings = [], []
    for index in range(count):
        try:
            frequency = results[f"voltage_f_{index}"]
            if abs(results[f"current_f_{index}"] - frequency) > 1e-6 * frequency:
                raise ReadingError(f"injection sweeps differ in frequency at point {index}")
            v_drive = complex(results[f"voltage_drive_re_{index}"], results[f"voltage_drive_im_{index}"])
            v_load = complex(results[f"voltage_load_re_{index}"], results[f"voltage_load_im_{index}"])
            i_drive = -complex(results[f"current_probe_re_{index}"], results[f"current_probe_im_{index}"])
        except KeyError as missing:
            raise ReadingError(f"injection sweep lacks {missing} at point {index}") from None
        frequencies.append(frequency)
        readings.append((v_drive, v_load, i_drive, i_drive + 1))
    return frequencies, readings


def margins_of(results):
    frequencies, readings = injection_readings(results)
    gains = [loopgain.double_injection(*reading) for reading in readings]
    return loopgain.margins(frequencies, gains)


def loop_gain(setup, loop, code):
    return margins_of(loop_run(setup, loop, code))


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
        runs = [(setup, loop, code) for loop in ("a1", "a2") for code in codes]
        for (_, loop, code), results in zip(runs, bench.in_parallel(loop_run, runs)):
            ugf, pm, _ = margins_of(results)
            figures[f"{loop}_pm_code{code}_deg"] = pm
            figures[f"{loop}_ugf_code{code}_khz"] = ugf / 1e3
        for loop in ("a1", "a2"):
            figures[f"{loop}_pm_deg"] = min(figures[f"{loop}_pm_code{code}_deg"] for code in codes)
    bench.report(figures)


if __name__ == "__main__":
    bench.main_wrapper(main)
