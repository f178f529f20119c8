#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  parallel MOS fingers of Magic's extraction, merged
# ------------------------------------------------------------------------------
# Magic extracts each 0.5 um finger of the core as a device of its own: 1,158
# PSP instances, whose evaluation took 88% of a whole-circuit power-up
# (design failures, 2.9). This script merges the fingers that share their four
# nets, model, length and finger width into one device with ng fingers and the
# summed width, source and drain areas and perimeters, as the schematic writes
# them. Nothing else changes: npn, resistor and capacitor instances, the wiring
# capacitors and every net stay as Magic wrote them. The kit draws one mismatch
# per instance over sqrt(W L) of the total width, and ng plays no part, so a
# merged device has the same threshold and current-factor sigma as the sum of
# its fingers.
#
# One instance parameter is added, because Magic cannot extract it: selft=0 on
# each npn13G2, as in the schematic. With self-heating on, the thermal node of
# an npn stalled the operating point at 125 C (design failures, 1.8), and in the
# extracted core a mismatch sample's power-up at ff stopped on it with NaN.
#
#   python3 layout/merge_fingers.py IN.spice OUT.spice
#
# The output is generated; it is written to build/ and never committed.
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NPN_MODELS = ("npn13g2",)
AREA_KEYS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(RuntimeError):
    pass


def number(text):
    """SPICE number with an optional scale letter (f p n u m)."""
    body = text.rstrip("fpnumFPNUM")
    suffix = text[len(body):].lower()
    if suffix not in SCALE:
        raise MergeError(f"cannot read the number {text!r}")
    try:
        return float(body) * SCALE[suffix]
    except ValueError:
        raise MergeError(f"cannot read the number {text!r}") from None


def parse_device(line):
    """Name, nets, model and parameters of an X line."""
    fields = line.split()
    positional = [f for f in fields[1:] if "=" not in f]
    params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
    if len(positional) < 2:
        raise MergeError(f"device line without nets and model: {line.strip()}")
    return fields[0], positional[:-1], positional[-1], params


def merge_key(nets, model, params):
    """Key of a finger: its nets with drain and source in a fixed order."""
    drain, gate, source, bulk = nets
    swapped = source < drain
    if swapped:
        drain, source = source, drain
    rest = tuple(sorted((k, v) for k, v in params.items()
                        if k not in AREA_KEYS + ("w", "l", "ng", "m")))
    key = (model, drain, gate, source, bulk, number(params["w"]), number(params["l"]), rest)
    return key, swapped


def merge(lines):
    """Lines of the merged netlist, and the count of fingers merged."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = parse_device(line)
        if model.lower() in NPN_MODELS:
            if "selft" not in (k.lower() for k in params):
                line = line.rstrip("\n") + " selft=0\n"
            out.append(line)
            continue
        if model.lower() not in MOS_MODELS:
            out.append(line)
            continue
        if len(nets) != 4:
            raise MergeError(f"MOS device {name} has {len(nets)} nets, not 4")
        if params.get("m", "1") not in ("1", "1.0") or params.get("ng", "1") not in ("1", "1.0"):
            raise MergeError(f"MOS device {name} already has m or ng; only single fingers are merged")
        for k in ("w", "l") + AREA_KEYS:
            if k not in params:
                raise MergeError(f"MOS device {name} has no {k}")
        key, swapped = merge_key(nets, model, params)
        area = {k: number(params[k]) for k in AREA_KEYS}
        if swapped:
            area = {"as": area["ad"], "ad": area["as"], "ps": area["pd"], "pd": area["ps"]}
        if key not in groups:
            groups[key] = {"count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
            out.append(key)          # placeholder, replaced below
        group = groups[key]
        group["count"] += 1
        for k in AREA_KEYS:
            group[k] += area[k]
        fingers += 1
    result = []
    index = 0
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, width, length, rest = item
            group = groups[item]
            count = group["count"]
            extra = " ".join(f"{k}={v}" for k, v in rest)
            result.append(
                f"XF{index} {drain} {gate} {source} {bulk} {model} w={width * count:.6g} "
                f"l={length:.6g} ng={count} ad={group['ad']:.6g} as={group['as']:.6g} "
                f"pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}".rstrip() + "\n")
            index += 1
        else:
            result.append(item)
    return result, fingers, index


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[1]} holds no subcircuit")
        merged, fingers, devices = merge(lines)
        if fingers == 0:
            raise MergeError(f"{argv[1]} holds no MOS finger")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = ("* generated by layout/merge_fingers.py from Magic's extraction: "
              f"{fingers} MOS fingers merged into {devices} devices; do not edit\n")
    with open(argv[2], "w") as handle:
        handle.write(header)
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} MOS fingers into {devices} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
