# ------------------------------------------------------------------------------
# test_detector.py  static margins of the bias-ready detector
# ------------------------------------------------------------------------------
import pytest

from mambra.detector import HIGH_NODES, LOW_NODES, ReadingError, level_margin, release_fraction


def running(vdd=3.3):
    levels = {node: vdd for node in HIGH_NODES}
    levels.update({node: 0.0 for node in LOW_NODES})
    return levels


def test_rails_give_the_smallest_gap():
    # high nodes at 3.3 V against at most 1.64 V, low nodes at 0 V against at least 0.48 V
    margin, node = level_margin(running())
    assert margin == pytest.approx(0.48)
    assert node == "hold"


def test_worst_node_in_either_direction():
    high = running()
    high["live"] = 1.74
    assert level_margin(high) == (pytest.approx(0.10), "live")
    low = running()
    low["idle"] = 0.98
    assert level_margin(low) == (pytest.approx(0.05), "idle")
    both = running()
    both["live"], both["idle"] = 1.74, 0.98
    assert level_margin(both)[1] == "idle"


def test_crossed_node_is_negative():
    levels = running()
    levels["ready"] = 2.0
    margin, node = level_margin(levels)
    assert node == "ready"
    assert margin == pytest.approx(-0.97)


def test_release_fraction_known_answer():
    # 1 uA through 2.43 MOhm against 354 kOhm and a VBE of 0.7 V: 0.7 / (2.43 - 0.354)
    levels = {"sense": 3.038, "sx": 0.608, "vc": 1.054, "nv": 0.700}
    assert release_fraction(levels) == pytest.approx(0.700 / 2.076, rel=1e-9)
    # a larger sense drop lowers the bound
    levels.update({"sense": 4.3, "sx": 0.3})
    assert release_fraction(levels) == pytest.approx(0.700 / (4.0 - 0.354), rel=1e-9)


def test_sense_below_reference_fails():
    with pytest.raises(ReadingError, match="does not exceed"):
        release_fraction({"sense": 0.5, "sx": 0.2, "vc": 1.054, "nv": 0.7})


@pytest.mark.parametrize("value", [None, "abc", float("nan"), True, 9.0])
def test_missing_or_garbled_level_fails(value):
    levels = running()
    levels["good"] = value
    with pytest.raises(ReadingError, match="good"):
        level_margin(levels)
    with pytest.raises(ReadingError):
        release_fraction({"sense": value, "sx": 0.6, "vc": 1.05, "nv": 0.7})


def test_levels_must_be_a_mapping():
    with pytest.raises(ReadingError):
        level_margin([1.0, 2.0])
