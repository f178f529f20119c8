# ------------------------------------------------------------------------------
# fixture.py  whole-circuit fixture for generated decks
# ------------------------------------------------------------------------------
from . import bench, spice
from .slope_trim import SLOPE_DEFAULT, slope_bits
from .trim import code_bits

POWER_UP = "tran 60u 120u 0 20n"
# A power-up that stops on a time step too small is run again with a 40 ns limit.
# Only its end state is kept, and on one mismatch sample at tt the extracted core
# stopped at 7 us with 20 ns and ran through with 40 ns.
POWER_UP_RETRY = "tran 60u 120u 0 40n"
# VREF below this after power-up means the core did not start
RUNNING_VREF = 0.5
# idle DAC unit, its source one source-gate voltage above vss
DAC_IDLE_V = 0.45


def seed_lines(voltages):
    """Nodesets for every circuit node of a solved state (device-internal nodes left out).

    The seeded decks solve with Sparse: KLU, which the configuration sets for the
    long transients, aborts on a nodeset of a node that joins two rppd resistors
    and nothing else (the pre-regulator's divider tap nd2), whose diagonal it has
    no element for. An op and an AC sweep take seconds with either solver.

    Where Newton misses from the seeds (the cut loops at ff_hot), gmin and source
    stepping are skipped: with Sparse and the extracted core they ran for more
    than 25 minutes, and the power-up transient that follows them settles in
    about 20 s.
    """
    return [".option sparse gminsteps=0 srcsteps=0"] + [f".nodeset {name}={value:.9g}" for name, value in voltages.items()
                                 if name.startswith("v(") and "#" not in name]


def code_seeds(state, code, slope, vdig):
    """A power-up state moved to another trim code and slope code.

    The pins, their buffers, the DAC steering nodes and the bank gates are set
    to the new codes. Seeded with the old levels, the operating point misses
    and falls back to the configuration's 210 us optran, which takes about
    100 s and settles some 50 uV from the true operating point.
    """
    seeds = dict(state)
    vreg = state.get("v(xdut.vreg)")
    nout = state.get("v(xdut.xcore.nout)")
    npwl = state.get("v(xdut.xcore.npwl)")
    if None in (vreg, nout, npwl):
        return seeds
    levels = {}
    for bit, level in enumerate(code_bits(code)):
        levels.update({
            f"v(pin{bit})": level * vdig,
            f"v(trim{bit})": level * vdig,
            f"v(xdut.xcore.bit{bit})": level * vreg,
            f"v(xdut.xcore.bitn{bit})": (1 - level) * vreg,
            f"v(xdut.xcore.ndac{bit})": nout if level else DAC_IDLE_V,
        })
    for bit, level in enumerate(slope_bits(slope)):
        levels.update({
            f"v(spin{bit})": level * vdig,
            f"v(slope{bit})": level * vdig,
            f"v(xdut.xcore.sbit{bit})": level * vreg,
            f"v(xdut.xcore.sbitn{bit})": (1 - level) * vreg,
            f"v(xdut.xcore.ng{bit})": npwl if level else vreg,
        })
    seeds.update({name: value for name, value in levels.items() if name in seeds})
    return seeds


def pins(code, vdig, slope=SLOPE_DEFAULT):
    """Trim pins at a code and slope pins at a slope code, each driven through 1 kohm."""
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} pin{bit} 0 dc {level * vdig:g}")
        lines.append(f"rtrim{bit} pin{bit} trim{bit} 1k")
    for bit, level in enumerate(slope_bits(slope)):
        lines.append(f"vslope{bit} spin{bit} 0 dc {level * vdig:g}")
        lines.append(f"rslope{bit} spin{bit} slope{bit} 1k")
    return lines


def dut(vdd, code, vdig, vdd_ac=0, ramp_us=None, slope=SLOPE_DEFAULT):
    """Mambra with its supply through 0.5 ohm, pins through 1 kohm and 2 pF on vref."""
    ramp = f" pwl(0 0 {ramp_us:g}u {vdd:g})" if ramp_us else ""
    lines = [
        "* supply and load",
        f"vsupply supply 0 dc {vdd:g} ac {vdd_ac:g}{ramp}",
        "rsupply supply vdd 0.5",
        "cload   vref    0  2p",
        "",
        "* trim and slope pins",
    ]
    lines += pins(code, vdig, slope) + [
        "",
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra",
        "",
    ]
    return "\n".join(lines)


def power_up_state(setup, code, vdd=None, temp=None, name=None):
    """Every node voltage at the end of a 10 us supply ramp, to seed the DC and AC runs.

    Each analysis of ngspice starts its operating point afresh, and gmin stepping
    from a cold start can settle in a zero-current state. Seeding every node from
    a power-up at the same corner and code keeps it in the running state. name
    sets the run's files, for runs of one folder that go in parallel.
    """
    vdd = setup["vdd"] if vdd is None else vdd
    base = name or f"power_up_code{code}"
    for analysis, suffix in ((POWER_UP, ""), (POWER_UP_RETRY, "_retry")):
        name = f"{base}{suffix}"
        raw = f"{name}.raw"
        # the state is written before the reading is made, so that it holds circuit
        # nodes alone: KLU aborts the run on a nodeset of a name that is no node
        lines = [".option interp", ".control", analysis, "set filetype=ascii", f"write {raw}",
                 "let started = v(vref)[length(time) - 1]", 'echo "RESULT started $&started"', ".endc"]
        body = dut(vdd, code, setup["vdig"], ramp_us=10) + "\n".join(lines)
        text = bench.deck(f"Mambra power-up state at code {code}", setup["header"], setup["cells"], body,
                          temp=temp, vdd=vdd)
        try:
            results = spice.run(text, setup["folder"], name)
            break
        except spice.SimulationError as error:
            if suffix or "Timestep too small" not in (setup["folder"] / f"{name}.log").read_text():
                raise bench.BenchError(str(error)) from None
    if results["started"] < RUNNING_VREF:
        raise bench.BenchError(f"power-up at code {code}: circuit not started (vref {results['started']:.3f} V)")
    return spice.last_point((setup["folder"] / raw).read_text(), raw)


def seeded_vref(setup, state, code, vdd, temp, slope=SLOPE_DEFAULT):
    """VREF at one code from an operating point seeded with a power-up state.

    The seeds serve only the first operating point of a deck, and a second op in
    the same deck can drop into the zero-current state, so each code gets a deck.
    """
    # echo prints six digits, so VREF is printed as microvolts from 0.7 V
    lines = seed_lines(code_seeds(state, code, slope, setup["vdig"])) + [
        ".control", "op", "let reading = (v(vref) - 0.7) * 1e6", 'echo "RESULT vref_uv $&reading"', ".endc"]
    body = dut(vdd, code, setup["vdig"], slope=slope) + "\n".join(lines)
    name = f"vref_code{code}" if slope == SLOPE_DEFAULT else f"vref_code{code}_slope{slope}_{temp:g}c"
    text = bench.deck(f"Mambra VREF at code {code}, slope code {slope}", setup["header"], setup["cells"], body,
                      temp=temp, vdd=vdd)
    return 0.7 + spice.run(text, setup["folder"], name)["vref_uv"] * 1e-6
