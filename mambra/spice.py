# ------------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import threading
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# Operating points that gmin stepping misses come from a power-up transient, so a
# self-biased loop cannot stop in its zero-current state.
# It ends at 210 us, an odd multiple of the 10 us ramp: at 200 us ngspice left its
# source factor at zero for the next operating point of the deck.
POWER_UP_OP = "optran 1 1 1 20n 210u 10u"
RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|doAnalyses|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder, osdi=()):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", POWER_UP_OP]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines += [f"osdi {Path(path).resolve()}" for path in osdi]
    text = "\n".join(lines) + "\n"

    # Runs of one folder may start in parallel, and ngspice must never read a
    # half-written file, so an unchanged file is left alone and a new one is
    # moved into place whole.
    target = Path(folder) / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return
    spare = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, target)


def run(deck_text, folder, name, timeout=1800, osdi=()):
    """Run one deck in folder and return the RESULT name value pairs it printed.

    osdi lists compiled Verilog-A models to load besides the kit's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                   text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s") from None
    output = completed.stdout + completed.stderr
    log.write_text(output)
    if completed.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {completed.returncode}, see {log}")
    for line in output.splitlines():
        if FAILURE.search(line) and not line.startswith("RESULT"):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return parse_results(output, name)


def parse_results(output, name="run"):
    results = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: unparsed result line {line.strip()!r}") from None
    if not results:
        raise SimulationError(f"{name}: no results printed")
    return results


def last_point(raw_text, name="raw"):
    """Values of the last point of an ASCII rawfile, by vector name."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{name}: not an ASCII rawfile") from None
    if count < 1 or not words or len(words) % (count + 1):
        raise SimulationError(f"{name}: rawfile values do not fill whole points")
    try:
        values = [float(word) for word in words[-count:]]
    except ValueError:
        raise SimulationError(f"{name}: unparsed value in rawfile") from None
    if any(value != value for value in values):
        raise SimulationError(f"{name}: NaN in the last point")
    return dict(zip(names, values))
