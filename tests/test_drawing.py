import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import drawing  # noqa: E402


def cuts(sheet, layer):
    return sheet.top.shapes(sheet.layers[layer]).size()


# SIGNAL PADS

def test_pad_holds_the_cuts_for_its_resistance():
    sheet = drawing.Sheet("pad")
    drawing.pad2(sheet, 0.0, 0.0)
    assert cuts(sheet, "Via2") == 12
    assert drawing.CUT_OHM / cuts(sheet, "Via2") <= drawing.PAD_OHM


def test_pad_too_small_for_its_resistance_fails():
    sheet = drawing.Sheet("pad")
    with pytest.raises(SystemExit, match="holds 4 cuts, 9 needed"):
        drawing.pad2(sheet, 0.0, 0.0, pad=(0.70, 0.80), ohm=1.0)


@pytest.mark.parametrize("ohm, count", [(9.0, 1), (1.0, 9), (0.75, 12), (0.6, 15), (0.5, 18)])
def test_cuts_for_ohm(ohm, count):
    assert drawing.cuts_for_ohm(ohm) == count


# STACKS

def test_stack_draws_a_field_on_every_level():
    sheet = drawing.Sheet("stack")
    drawing.stack(sheet, 0.0, 0.0, "Metal2", "TopMetal1", cuts=3, rows=2)
    assert [cuts(sheet, cut) for cut in ("Via2", "Via3", "Via4", "TopVia1")] == [6, 6, 6, 6]
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert cuts(sheet, metal) == 1
