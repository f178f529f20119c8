# ------------------------------------------------------------------------------
# test_netlist.py  loop cuts and header edits
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from mambra.netlist import NetlistError, cut_gate, cut_terminal, set_header

CELLS = (Path(__file__).parent / "cases" / "cut_cells.spice").read_text()


def subckt_lines(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_cut_gate_moves_only_the_gate():
    body = subckt_lines(cut_gate(CELLS, "mambra_ldo", "fb"), "mambra_ldo")
    gate = next(line for line in body if line.startswith("XM2"))
    assert gate.split()[1:5] == ["d2", "fb_load", "tail", "vdd"]
    assert "ng=1" in gate
    assert any(line.split()[1:3] == ["vreg", "fb"] for line in body if line.startswith("XR1"))
    assert "vloop_probe fb_load fb dc 0 ac {loop_vac}" in body
    assert "iloop_probe 0 fb_load dc 0 ac {loop_iac}" in body
    assert body[-1].startswith(".ends")


def test_cut_gate_needs_exactly_one_gate():
    with pytest.raises(NetlistError, match="found 0"):
        cut_gate(CELLS, "mambra_ldo", "vreg")
    doubled = CELLS.replace("XR1 vreg fb", "XM9 x fb y vdd sg13_hv_pmos w=1u l=1u\nXR1 vreg fb")
    with pytest.raises(NetlistError, match="found 2"):
        cut_gate(doubled, "mambra_ldo", "fb")


def test_cut_terminal_of_ota_output():
    body = subckt_lines(cut_terminal(CELLS, "mambra_core", "xa1", 4), "mambra_core")
    ota = next(line for line in body if line.startswith("xa1"))
    assert ota.split()[1:8] == ["vreg", "vss", "nb", "na", "a1out_drive", "vbn", "mambra_ota"]
    assert "vloop_probe a1out a1out_drive dc 0 ac {loop_vac}" in body
    untouched = next(line for line in body if line.startswith("xa2"))
    assert "a2out" in untouched.split()


def test_missing_instance_or_cell_fails():
    with pytest.raises(NetlistError):
        cut_terminal(CELLS, "mambra_core", "xa9", 4)
    with pytest.raises(NetlistError):
        cut_gate(CELLS, "mambra_bias", "fb")


def test_set_header():
    header = "* tt\n.lib x mos_tt\n.temp 125\n.param vdd=3.6\n.param vdig=1.32\n"
    edited = set_header(header, temp=27, vdd=3.3)
    assert ".temp 27" in edited.splitlines()
    assert ".param vdd=3.3" in edited.splitlines()
    assert ".param vdig=1.32" in edited.splitlines()


FLAT = """.subckt mambra_core vreg vss na nb a1out
XF1 a1out na xa1_tail vss sg13_lv_nmos w=16u l=16u ng=2
XF2 a1out xa1_d1 vreg vreg sg13_lv_pmos w=20u l=10u ng=2
XF3 xa1_tail nb xa1_d1 vss sg13_lv_nmos w=16u l=16u ng=2
XF4 a1out nsense vss a1out sg13_lv_pmos w=1u l=0.5u ng=1
XF5 na a1out vreg vreg sg13_lv_pmos w=300u l=6u ng=600
Cw0 a1out xa1_d1 1e-15
.ends mambra_core
"""


def test_cut_terminal_in_a_flat_extraction():
    body = subckt_lines(cut_terminal(FLAT, "mambra_core", "xa1", 4, "a1out"), "mambra_core")
    by_name = {line.split()[0]: line.split() for line in body if line.startswith(("XF", "Cw"))}
    assert by_name["XF1"][1:5] == ["a1out_drive", "na", "xa1_tail", "vss"]
    assert by_name["XF2"][1:5] == ["a1out_drive", "xa1_d1", "vreg", "vreg"]
    assert by_name["XF3"][1:5] == ["xa1_tail", "nb", "xa1_d1", "vss"]
    # the start-up device and the mirror gates stay on the loaded side
    assert by_name["XF4"][1:5] == ["a1out", "nsense", "vss", "a1out"]
    assert by_name["XF5"][2] == "a1out"
    assert by_name["Cw0"][1] == "a1out"
    assert "vloop_probe a1out a1out_drive dc 0 ac {loop_vac}" in body


def test_flat_cut_without_a_device_of_the_instance_fails():
    with pytest.raises(NetlistError, match="no device of it drives"):
        cut_terminal(FLAT, "mambra_core", "xa2", 4, "a2out")
