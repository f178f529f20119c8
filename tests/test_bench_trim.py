# ------------------------------------------------------------------------------
# test_bench_trim.py  R4, slope construction and seeds of the trim bench
# ------------------------------------------------------------------------------
import pytest

from mambra.bench import BenchError
from mambra.bench_trim import constructed, nominal_shape, r4_ohms, rppd_ohms
from mambra.fixture import code_seeds

CORE = """.subckt mambra_core vreg vss iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref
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


def test_construction_scales_the_lift():
    vref = [0.7000, 0.7001, 0.6995]
    lift = [0.0, 0.2e-3, 0.8e-3]
    assert constructed(vref, lift, 2) == vref
    assert constructed(vref, lift, 0) == pytest.approx([0.7000, 0.6999, 0.6987])
    assert constructed(vref, lift, 7) == pytest.approx([0.7000, 0.7006, 0.7015])


def test_shape_is_taken_from_27c():
    curve, lift = nominal_shape([25.0, 30.0, 125.0], [0.7010, 0.7020, 0.7000], [0.0, 0.1e-3, 0.9e-3])
    assert curve == pytest.approx([-0.4e-3, 0.6e-3, -1.4e-3])
    assert lift == [0.0, 0.1e-3, 0.9e-3]
    with pytest.raises(BenchError):
        nominal_shape([30.0, 125.0], [0.7, 0.7], [0.0, 0.0])


def test_seeds_follow_the_codes():
    state = {"v(xdut.vreg)": 1.25, "v(xdut.xcore.nout)": 0.7, "v(xdut.xcore.npwl)": 1.13,
             "v(pin3)": 0.0, "v(pin4)": 1.2, "v(xdut.xcore.bit3)": 0.0, "v(xdut.xcore.bitn4)": 0.0,
             "v(xdut.xcore.ndac3)": 0.48, "v(xdut.xcore.ndac4)": 0.71, "v(spin0)": 0.0, "v(spin1)": 1.2,
             "v(xdut.xcore.ng0)": 1.25, "v(xdut.xcore.ng1)": 1.13, "v(xdut.xcore.sbitn2)": 1.25}
    seeds = code_seeds(state, 8, 5, 1.2)
    assert seeds["v(pin3)"] == 1.2 and seeds["v(pin4)"] == 0.0
    assert seeds["v(xdut.xcore.bit3)"] == 1.25 and seeds["v(xdut.xcore.bitn4)"] == 1.25
    assert seeds["v(xdut.xcore.ndac3)"] == 0.7 and seeds["v(xdut.xcore.ndac4)"] == pytest.approx(0.45)
    assert seeds["v(spin0)"] == 1.2 and seeds["v(spin1)"] == 0.0
    assert seeds["v(xdut.xcore.ng0)"] == 1.13 and seeds["v(xdut.xcore.ng1)"] == 1.25
    assert seeds["v(xdut.xcore.sbitn2)"] == 0.0
    assert set(seeds) == set(state)
