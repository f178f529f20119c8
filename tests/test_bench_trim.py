# ------------------------------------------------------------------------------
# test_bench_trim.py  R4 value read from the core netlist
# ------------------------------------------------------------------------------
import pytest

from mambra.bench import BenchError
from mambra.bench_trim import r4_ohms, rppd_ohms

CORE = """.subckt mambra_core vreg vss iota trim0 trim1 trim2 trim3 trim4 vref
XR3_1 nout ntap vss rppd w=1u l=10.5u b=0
XR4_1 ntap vss  vss rppd w=1u l=10.5u b=0
XR4_2 ntap vss  vss rppd w=1u l=10.5u b=0
XR4_3 vss  ntap vss rppd w=1u l=10.5u b=0
XR4_4 ntap vss  vss rppd w=1u
+ l=10.5u b=0
.ends mambra_core
"""


def test_unit_with_heads():
    assert rppd_ohms(1e-6, 10.5e-6, 260.0) == pytest.approx(260 * 10.5 / 1.006 + 70, rel=1e-9)
    assert rppd_ohms(0.5e-6, 60.5e-6, 260.0) == pytest.approx(260 * 60.5 / 0.506 + 140, rel=1e-9)


def test_parallel_units():
    unit = 260 * 10.5 / 1.006 + 70
    assert r4_ohms(CORE, 260.0) == pytest.approx(unit / 4, rel=1e-9)


def test_sheet_scales_body_only():
    low, high = r4_ohms(CORE, 234.0), r4_ohms(CORE, 286.0)
    assert high > low
    assert high == pytest.approx((286 * 10.5 / 1.006 + 70) / 4, rel=1e-9)


def test_missing_r4_fails():
    with pytest.raises(BenchError):
        r4_ohms(CORE.replace("ntap vss ", "nx vss ").replace("vss  ntap", "vss  nx"), 260.0)
