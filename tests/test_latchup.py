# ----------------------------------------------------------------------------
# test_latchup.py : every part of the drawn N+ active lies near a substrate tie
# ----------------------------------------------------------------------------
# The kit's rule LU.b: no portion of N+ Activ in PWell lies more than 20 um
# from a pSD-PWell tie. The kit's deck flags only a shape that lies wholly
# beyond the reach, so a wide device with a tie at each end passes it while
# the middle of its active is out of reach. This check takes the kit's
# derivations and the kit's growth of the ties, 0.5 um octagon steps up to
# 20 um, and flags whatever part of the N+ active is left uncovered.
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
REACH_UM = 20.0
STEP_UM = 0.5
OCTAGON = 1          # Region.sized mode of the deck's octagon_limit

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def far_from_tie(path, cell_name, reach_um=REACH_UM):
    """Boxes (um) of the parts of N+ active in PWell beyond reach_um of a ptap."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layout")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell_name):
        raise ValueError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)

    def region(number):
        return db.Region(cell.begin_shapes_rec(layout.layer(*number)))

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    chip = db.Region(cell.bbox())
    pwell = chip - region(PWELL_BLOCK) - nwell
    n_active = (activ - (psd + region(NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell
    if n_active.is_empty():
        raise ValueError(f"{path}: {cell_name} has no N+ active")
    step = round(STEP_UM / layout.dbu)
    reach = ptap.dup()
    grown = 0.0
    while grown < reach_um:
        reach = reach.sized(step, step, OCTAGON)
        grown += STEP_UM
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (n_active - reach).each()]


# ---------------------------------------------------------------- known answers
def write_case(path, width_um, gaps_um):
    """An N+ active width_um wide and 2 um tall, with a 1 um ptap at each given
    gap from its left end (negative) or right end (positive)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    activ, psd = layout.layer(*ACTIV), layout.layer(*PSD)
    top.shapes(activ).insert(db.DBox(0, 0, width_um, 2))
    for gap in gaps_um:
        x = gap - 1 if gap < 0 else width_um + gap
        top.shapes(activ).insert(db.DBox(x, 0, x + 1, 1))
        top.shapes(psd).insert(db.DBox(x, 0, x + 1, 1))
    layout.write(str(path))
    return path


def test_active_within_reach_of_one_tie_passes(tmp_path):
    # the far end lies 19.5 um from the tie, at either side
    for gaps in ([-1.5], [1.5]):
        assert far_from_tie(write_case(tmp_path / "near.gds", 18.0, gaps), "case") == []


def test_part_just_beyond_reach_is_flagged(tmp_path):
    # the far end lies 20.5 um from the tie, so its last 0.5 um is flagged,
    # whichever end holds the tie
    for gaps, left, right in (([-2.5], 17.5, 18.0), ([2.5], 0.0, 0.5)):
        found = far_from_tie(write_case(tmp_path / "far.gds", 18.0, gaps), "case")
        assert len(found) == 1
        assert found[0].left == pytest.approx(left, abs=0.05)
        assert found[0].right == pytest.approx(right, abs=0.05)


def test_middle_of_a_wide_active_with_ties_at_both_ends_is_flagged(tmp_path):
    # ties 1 um beyond each end of a 40 um active reach 19 um in from each
    # end, and leave the middle 2 um out of reach; the kit's deck passes this
    found = far_from_tie(write_case(tmp_path / "both.gds", 40.0, [-1.0, 1.0]), "case")
    assert len(found) == 1
    assert found[0].left == pytest.approx(19.0, abs=0.05)
    assert found[0].right == pytest.approx(21.0, abs=0.05)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        far_from_tie(tmp_path / "none.gds", "case")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(RuntimeError):
        far_from_tie(garbled, "case")


def test_missing_cell_fails(tmp_path):
    case = write_case(tmp_path / "case.gds", 18.0, [-1.0])
    with pytest.raises(ValueError):
        far_from_tie(case, "frost_core")


# ---------------------------------------------------------------- the drawn core
@pytest.mark.parametrize("cell", ["frost_core", "frost_gm"])
def test_drawn_cells_keep_every_n_active_within_reach_of_a_tie(cell):
    found = far_from_tie(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    assert found == [], ", ".join(f"({b.center().x:.2f}, {b.center().y:.2f})" for b in found)
