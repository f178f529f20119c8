# ------------------------------------------------------------------------------
# test_parallel.py  pool of a command bench's independent runs
# ------------------------------------------------------------------------------
import threading
import time

import pytest

from mambra.bench import in_parallel


def test_results_in_job_order():
    def slow_square(value, delay):
        time.sleep(delay)
        return value * value

    assert in_parallel(slow_square, [(2, 0.05), (3, 0.0), (4, 0.02)]) == [4, 9, 16]


def test_at_most_two_at_once():
    running, peak, lock = [0], [0], threading.Lock()

    def count(_):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1

    in_parallel(count, [(index,) for index in range(6)], workers=2)
    assert peak[0] == 2


def test_failure_is_raised_and_stops_later_runs():
    started = []

    def run(index):
        started.append(index)
        if index == 0:
            raise RuntimeError("ngspice exited with 1")
        time.sleep(0.05)
        return index

    with pytest.raises(RuntimeError, match="exited"):
        in_parallel(run, [(index,) for index in range(8)], workers=2)
    assert len(started) < 8
