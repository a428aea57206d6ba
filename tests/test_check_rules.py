# ------------------------------------------------------------------------------------------
# test_check_rules.py    Tie distance and wide-metal space on drawn cases
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402  (from PyPI in CI)
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import check_rules  # noqa: E402


def layout_with(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return layout, cell


def test_tie_distance_from_far_corner():
    layout, cell = layout_with([
        (check_rules.ACTIV, (0, 10000, 1000, 10500)),
        (check_rules.ACTIV, (0, -20000, 1000, -19500)),
        (check_rules.PSD, (0, -20000, 1000, -19500)),
    ])
    assert check_rules.tie_distance(layout, cell) == pytest.approx(30.0, abs=0.02)


def test_nplus_in_well_needs_no_tie():
    layout, cell = layout_with([
        (check_rules.ACTIV, (0, 0, 1000, 500)),
        (check_rules.NWELL, (-500, -500, 1500, 1000)),
    ])
    assert check_rules.tie_distance(layout, cell) == -1.0


def test_wide_space_over_long_run_only():
    layout, cell = layout_with([
        (check_rules.METAL1, (0, 0, 2000, 400)),          # 0.4 wide
        (check_rules.METAL1, (0, 600, 2000, 760)),        # 0.2 away over 2 um
        (check_rules.METAL1, (5000, 0, 5500, 400)),
        (check_rules.METAL1, (5000, 500, 5500, 660)),     # 0.1 away over 0.5 um: no run
    ])
    assert check_rules.wide_space(layout, cell, check_rules.METAL1, 0.3) == pytest.approx(0.2)


def test_narrow_lines_are_not_wide():
    layout, cell = layout_with([
        (check_rules.METAL2, (0, 0, 3000, 300)),
        (check_rules.METAL2, (0, 500, 3000, 700)),
    ])
    assert check_rules.wide_space(layout, cell, check_rules.METAL2, 0.39) == -1.0
