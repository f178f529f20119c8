# ------------------------------------------------------------------------------
# bench.py  shared set-up of the command benches
# ------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from .netlist import set_header

ROOT = Path(__file__).resolve().parent.parent
DESIGN_INCLUDES = ("design/mambra.spice",)
OPTIONS = ".option method=gear reltol=1e-4"
# Independent runs of one bench go to at most this many ngspice processes
# at once, each on one thread.
WORKERS = 2


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    """Header text, cell netlist text, run folder, vdd, temp, vdig and seed of this run."""
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    folder = Path(environment("SIGNOFF_DIR"))
    return {
        "header": header,
        "cells": cells,
        "folder": folder,
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "vdig": float(environment("SIGNOFF_VDIG")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "res": os.environ.get("SIGNOFF_RES", ""),
    }


def deck(title, header, cells, body, temp=None, vdd=None):
    parts = [title, set_header(header, temp=temp, vdd=vdd), cells]
    parts += [(ROOT / path).read_text() for path in DESIGN_INCLUDES]
    parts += [OPTIONS, body, ".end"]
    return "\n".join(parts) + "\n"


def in_parallel(function, jobs, workers=WORKERS):
    """function(*job) for every job, at most workers at a time, results in job order.

    The first failure cancels the runs not yet started and is raised once the
    running ones have ended.
    """
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_wrapper(function):
    try:
        function()
    except Exception as error:  # every failure must end the bench non-zero
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
