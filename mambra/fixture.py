# ------------------------------------------------------------------------------
# fixture.py  whole-circuit fixture for generated decks
# ------------------------------------------------------------------------------
from . import bench, spice
from .trim import code_bits

POWER_UP = "tran 60u 120u 0 20n"
# VREF below this after power-up means the core did not start
RUNNING_VREF = 0.5


def seed_lines(voltages):
    """Nodesets for every circuit node of a solved state (device-internal nodes left out).

    The seeded decks solve with Sparse: KLU, which the configuration sets for the
    long transients, aborts on a nodeset of a node that joins two rppd resistors
    and nothing else (the pre-regulator's divider tap nd2), whose diagonal it has
    no element for. An op and an AC sweep take seconds with either solver.
    """
    return [".option sparse"] + [f".nodeset {name}={value:.9g}" for name, value in voltages.items()
                                 if name.startswith("v(") and "#" not in name]


def pins(code, vdig):
    """Trim pins at a code, each driven through 1 kohm."""
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} pin{bit} 0 dc {level * vdig:g}")
        lines.append(f"rtrim{bit} pin{bit} trim{bit} 1k")
    return lines


def dut(vdd, code, vdig, vdd_ac=0, ramp_us=None):
    """Mambra with its supply through 0.5 ohm, pins through 1 kohm and 2 pF on vref."""
    ramp = f" pwl(0 0 {ramp_us:g}u {vdd:g})" if ramp_us else ""
    lines = [
        "* supply and load",
        f"vsupply supply 0 dc {vdd:g} ac {vdd_ac:g}{ramp}",
        "rsupply supply vdd 0.5",
        "cload   vref    0  2p",
        "",
        "* trim pins",
    ]
    lines += pins(code, vdig) + [
        "",
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref mambra",
        "",
    ]
    return "\n".join(lines)


def power_up_state(setup, code, vdd=None, temp=None):
    """Every node voltage at the end of a 10 us supply ramp, to seed the DC and AC runs.

    Each analysis of ngspice starts its operating point afresh, and gmin stepping
    from a cold start can settle in a zero-current state. Seeding every node from
    a power-up at the same corner and code keeps it in the running state.
    """
    vdd = setup["vdd"] if vdd is None else vdd
    name = f"power_up_code{code}"
    raw = f"{name}.raw"
    # the state is written before the reading is made, so that it holds circuit
    # nodes alone: KLU aborts the run on a nodeset of a name that is no node
    lines = [".option interp", ".control", POWER_UP, "set filetype=ascii", f"write {raw}",
             "let started = v(vref)[length(time) - 1]", 'echo "RESULT started $&started"', ".endc"]
    body = dut(vdd, code, setup["vdig"], ramp_us=10) + "\n".join(lines)
    text = bench.deck(f"Mambra power-up state at code {code}", setup["header"], setup["cells"], body, temp=temp, vdd=vdd)
    results = spice.run(text, setup["folder"], name)
    if results["started"] < RUNNING_VREF:
        raise bench.BenchError(f"power-up at code {code}: circuit not started (vref {results['started']:.3f} V)")
    return spice.last_point((setup["folder"] / raw).read_text(), raw)


def seeded_vref(setup, state, code, vdd, temp):
    """VREF at one code from an operating point seeded with a power-up state.

    The seeds serve only the first operating point of a deck, and a second op in
    the same deck can drop into the zero-current state, so each code gets a deck.
    """
    lines = seed_lines(state) + [".control", "op", "let reading = v(vref)", 'echo "RESULT vref $&reading"', ".endc"]
    body = dut(vdd, code, setup["vdig"]) + "\n".join(lines)
    text = bench.deck(f"Mambra VREF at code {code}", setup["header"], setup["cells"], body, temp=temp, vdd=vdd)
    return spice.run(text, setup["folder"], f"vref_code{code}")["vref"]
