# ------------------------------------------------------------------------------
# detector.py  static margins of the bias-ready detector
# ------------------------------------------------------------------------------
from .readings import ReadingError, as_reading

# Levels of the running detector. The switching points are the worst of DC
# sweeps of each driven stage alone at tt, ss, ff, sf and fs, -40 and 125 C,
# 2.7 and 3.6 V, run while the detector was designed: a high node must stay
# above the highest, a low node below the lowest.
HIGH_NODES = {
    "above":   0.71,   # restore stage, XMF1 against 0.25 uA
    "cmp":     0.71,   # restore stage, XMK1 against 0.25 uA
    "live":    1.64,   # NAND input
    "good":    1.64,
    "awake":   1.64,
    "ready1":  1.45,   # inverter
    "bias_ok": 1.45,   # pre-regulator's hold inverter
}
LOW_NODES = {
    "under":   1.03,   # inverter
    "low":     1.03,
    "idle":    1.03,
    "ready":   1.03,
    "hold":    0.48,   # NMOS switches XMW2 and XMH2
}
SENSE_NODES = ("sense", "sx", "vc", "nv")


def level_margin(levels):
    """Smallest distance in V of a detector node from the switching point of the stage it drives.

    levels maps each node of HIGH_NODES and LOW_NODES to its voltage at one
    point; the worst node is returned with its margin, negative where a node
    has crossed.
    """
    margins = {}
    for node, switch in HIGH_NODES.items():
        margins[node] = reading(levels, node) - switch
    for node, switch in LOW_NODES.items():
        margins[node] = switch - reading(levels, node)
    node = min(margins, key=margins.get)
    return margins[node], node


def release_fraction(levels):
    """Upper bound on the multiplier current at which the held detector releases, as a fraction of the running current.

    In hold, XMH2 shorts XRH, and the sense comparator releases where the
    sense copy x I through XRD equals vc = VBE(x I) + x I RV. With the running
    drops I RD = sense - sx and I RV = vc - nv, and VBE(x I) below VBE(I) = nv,
    x stays below nv / (I RD - I RV).
    """
    drop_sense = reading(levels, "sense") - reading(levels, "sx")
    drop_reference = reading(levels, "vc") - reading(levels, "nv")
    headroom = drop_sense - drop_reference
    if headroom <= 0:
        raise ReadingError(f"sense drop {drop_sense:.4g} V does not exceed the reference drop {drop_reference:.4g} V")
    return reading(levels, "nv") / headroom


def reading(levels, node):
    if not isinstance(levels, dict):
        raise ReadingError("detector levels must map node names to voltages")
    return as_reading(levels.get(node), f"detector node {node}", -0.5, 5.0)
