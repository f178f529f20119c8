# ------------------------------------------------------------------------------
# test_rules.py  LU.b tie reach and wide-metal spacing
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


# ------------------------------------------------------------------------------
# Layout builders, boxes in um as (left, bottom, right, top)
# ------------------------------------------------------------------------------
def write_gds(path, boxes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def contacted_tie(left, bottom):
    return [
        (ACTIV, (left, bottom, left + 1, bottom + 1)),
        (PSD, (left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)),
        (CONT, (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)),
        (METAL1, (left + 0.2, bottom + 0.2, left + 0.8, bottom + 0.8)),
    ]


def ring(layer, inner, outer):
    left, bottom, right, top = outer
    inner_left, inner_bottom, inner_right, inner_top = inner
    return [
        (layer, (left, bottom, right, inner_bottom)),
        (layer, (left, inner_top, right, top)),
        (layer, (left, inner_bottom, inner_left, inner_top)),
        (layer, (inner_right, inner_bottom, right, inner_top)),
    ]


def run(tmp_path, boxes, capsys):
    status = rules.main([str(write_gds(tmp_path / "case.gds", boxes))])
    return status, capsys.readouterr().out


# the tie distance is taken from the far side of this square
NPLUS = [(ACTIV, (0, 0, 1, 1))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_at_19um_passes(tmp_path, capsys):
    status, out = run(tmp_path, NPLUS + contacted_tie(19, 0), capsys)
    assert status == 0
    assert "LU.b        0 violations" in out


def test_tie_at_21um_fails(tmp_path, capsys):
    status, out = run(tmp_path, NPLUS + contacted_tie(21, 0), capsys)
    assert status == 1
    assert "LU.b        1 violations" in out


def test_reach_is_euclidean(tmp_path, capsys):
    # corner to corner 13.4 um on each axis is 18.95 um, 14.5 um is 20.5 um
    status, _ = run(tmp_path, NPLUS + contacted_tie(13.4, 13.4), capsys)
    assert status == 0
    status, _ = run(tmp_path, NPLUS + contacted_tie(14.5, 14.5), capsys)
    assert status == 1


def test_far_end_of_long_strip_fails(tmp_path, capsys):
    # the tie reaches x = 15 um, so 25 um of the 40 um strip is uncovered
    strip = [(ACTIV, (0, 0, 40, 1))]
    status, out = run(tmp_path, strip + contacted_tie(-6, 0), capsys)
    assert status == 1
    assert "N+ 25.000 x 1.000 um" in out
    assert "(    27.500,      0.500)" in out


def test_uncontacted_ring_is_no_tie(tmp_path, capsys):
    pad = ring(ACTIV, (-2, -2, 4, 3), (-3, -3, 5, 4)) + ring(PSD, (-2.1, -2.1, 4.1, 3.1), (-3.1, -3.1, 5.1, 4.1))
    status, _ = run(tmp_path, NPLUS + pad, capsys)
    assert status == 1

    contact = [(CONT, (-2.58, 0.42, -2.42, 0.58)), (METAL1, (-2.8, 0.2, -2.2, 0.8))]
    status, _ = run(tmp_path, NPLUS + pad + contact, capsys)
    assert status == 0


def test_nplus_in_nwell_is_exempt(tmp_path, capsys):
    status, _ = run(tmp_path, NPLUS + [(NWELL, (-1, -1, 3, 2))], capsys)
    assert status == 0


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, width, run_length, gap, neighbour_width=0.2):
    return [
        (layer, (0, 0, width, run_length)),
        (layer, (width + gap, 0, width + gap + neighbour_width, run_length)),
    ]


@pytest.mark.parametrize("layer, gap, rule, expected", [
    (METAL1, 0.21, "M1.e", 1),
    (METAL1, 0.23, "M1.e", 0),
    (METAL2, 0.23, "Mn.e", 1),
    (METAL2, 0.25, "Mn.e", 0),
])
def test_wide_line_space(tmp_path, capsys, layer, gap, rule, expected):
    status, out = run(tmp_path, pair(layer, 0.5, 5, gap), capsys)
    assert status == expected
    assert f"{rule:<7} {expected:5d} violations" in out
    if expected:
        assert f"space {gap:.3f} um" in out


@pytest.mark.parametrize("run_length, expected", [(0.8, 0), (1.0, 0), (1.01, 1)])
def test_run_must_exceed_1um(tmp_path, capsys, run_length, expected):
    status, _ = run(tmp_path, pair(METAL1, 0.5, run_length, 0.21), capsys)
    assert status == expected


@pytest.mark.parametrize("layer, width, gap", [(METAL1, 0.3, 0.21), (METAL2, 0.39, 0.23)])
def test_line_at_width_limit_passes(tmp_path, capsys, layer, width, gap):
    status, _ = run(tmp_path, pair(layer, width, 5, gap), capsys)
    assert status == 0


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "Mn.f")])
@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.61, 0)])
def test_very_wide_line_space(tmp_path, capsys, layer, rule, gap, expected):
    status, out = run(tmp_path, pair(layer, 12, 12, gap, neighbour_width=0.5), capsys)
    assert status == expected
    assert f"{rule:<7} {expected:5d} violations" in out


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space(tmp_path, capsys, gap, expected):
    status, out = run(tmp_path, pair(TOPMETAL2, 6, 60, gap, neighbour_width=2), capsys)
    assert status == expected
    assert f"TM2.bR  {expected:5d} violations" in out


# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no GDS file" in result.stderr
    assert "violations" not in result.stdout


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file")
    assert rules.main([str(garbled)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_top_cell_must_be_found(tmp_path, capsys):
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert rules.main([str(path)]) == 2
    assert "needs --top" in capsys.readouterr().err
    assert rules.main([str(path), "--top", "absent"]) == 2
    assert "no cell named absent" in capsys.readouterr().err
    assert rules.main([str(path), "--top", "spare"]) == 0


def test_empty_top_cell_fails(tmp_path, capsys):
    assert rules.main([str(write_gds(tmp_path / "empty.gds", []))]) == 2
    assert "holds no shapes" in capsys.readouterr().err
