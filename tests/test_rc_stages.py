import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

import rc_stages  # noqa: E402
from rc_stages import RunError  # noqa: E402

CONFIG = """kind = "analog"

[library]
cells = ["summing_stage"]
layout = "build/gds/{cell}.gds"
extracted = "build/extracted/{cell}.merged.spice"

[[corner]]
name = "tt"

[[spec]]
name = "stage1_gain"
min = 1.2

[[fault]]
patch = "tests/faults/layout_row2_drains.patch"
"""


# SCRATCH CONFIGURATION

def test_scratch_config_extracts_with_magic_and_drops_rows():
    text = rc_stages.scratch_config(CONFIG, "rc")
    assert 'parasitics = "rc"' in text
    assert "extracted" not in text
    assert "[[spec]]" not in text and "[[fault]]" not in text and "min = 1.2" not in text
    assert '[[corner]]\nname = "tt"' in text


def test_scratch_config_needs_an_extracted_cell():
    with pytest.raises(RunError, match="extracted"):
        rc_stages.scratch_config(CONFIG.replace("extracted", "schematic"), "c")


# FIGURES

def test_summary_figures_of_one_bench_and_corner():
    stdout = ("stage1 tt: bias_ua=49.945, stage1_gain_db=3.3593\n"
              "row stage1_gain, met: 3.3593 dB (at least 1.2) at tt\n")
    assert rc_stages.summary_figures(stdout, "stage1") == {"bias_ua": 49.945, "stage1_gain_db": 3.3593}
    assert "stage1_gain_db" not in rc_stages.summary_figures("stage1 tt: stage1_gain_db=none\n", "stage1")
    with pytest.raises(RunError, match="summary line"):
        rc_stages.summary_figures("quad tt: quad_slope=10.3\n", "stage1")


@pytest.mark.parametrize("kind, c_only, with_rc, text, met", [
    ("current", 2.0, 2.019, "+0.95 %", True),
    ("current", 2.0, 1.97, "-1.50 %", False),
    ("gain", 3.36, 3.27, "-0.090 dB", True),
    ("gain", 3.36, 1.92, "-1.440 dB", False),
    ("slope", 10.0, 9.0, "-10.00 % (-0.915 dB)", False),
])
def test_difference_and_its_bar(kind, c_only, with_rc, text, met):
    assert rc_stages.difference(kind, c_only, with_rc) == (text, met)


def test_a_missing_figure_fails():
    figures = {"stage_dc": {"summing_supply_ma": 2.5, "squaring_supply_ma": 0.37},
               "stage1": {"stage1_gain_db": 3.4}, "quad": {"quad_slope": 10.3}}
    rows, missed = rc_stages.compare({"c": figures, "rc": figures})
    assert len(rows) == 4 and missed == 0
    broken = {**figures, "quad": {"bias_ua": 49.9}}
    with pytest.raises(RunError, match="quad_slope"):
        rc_stages.compare({"c": figures, "rc": broken})
    with pytest.raises(RunError, match="positive"):
        rc_stages.difference("slope", 10.0, -1.0)
