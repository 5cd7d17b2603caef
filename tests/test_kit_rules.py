import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

import kit_rules  # noqa: E402
from kit_rules import (ACTIV, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,  # noqa: E402
                       TOPMETAL2)

RULE_NAMES = ["lu_b"] + [rule.name for rule in kit_rules.WIDE_RULES]
METALS = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}


# HELPERS

def write_gds(path, shapes, cell="block", extra_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in (cell, *extra_cells):
        top = layout.create_cell(name)
        for layer, box in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def n_active(top):
    """N+ area above the tie, its far edge top - 1 um straight up from the tie's edge."""
    return [(ACTIV, (0, 1.5, 10, top))]


def pair(layer, width, space, run, other=0.2, x=100):
    """A line of the given width, and beside it another line over the given run."""
    return [(layer, (x - 1, 0, x + run + 1, width)),
            (layer, (x, width + space, x + run, width + space + other))]


TIE = [(ACTIV, (0, 0, 10, 1)), (PSD, (0, 0, 10, 1))]
PAD = [(METAL1, (0.2, 0.2, 0.8, 0.8))]
BASE = TIE + n_active(21.0) + PAD


def counts(path, cell=None):
    violations = kit_rules.measure(*kit_rules.load(path, cell))
    return {name: len(found) for name, found in violations.items()}


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(LAYOUT / "kit_rules.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "kit_rules: " in result.stderr


# ONE GRID STEP OVER

# The first case passes the kit deck's LU.b, which flags only areas wholly out of
# reach, and the kit deck's shielding hides the pair of wide Metal2 lines.
BREAKING = {
    "lu_b far edge at 20.005 um": ("lu_b", TIE + n_active(21.005) + PAD),
    "lu_b tie inside nwell": ("lu_b", BASE + [(NWELL, (-1, -1, 11, 1.2))]),
    "m1_e": ("m1_e", BASE + pair(METAL1, 0.305, 0.215, 1.005)),
    "m1_f": ("m1_f", BASE + pair(METAL1, 10.005, 0.595, 10.005)),
    "m2_e 0.4 line, 1.1 run": ("m2_e", BASE + pair(METAL2, 0.4, 0.235, 1.1)),
    "m2_e both lines wide": ("m2_e", BASE + pair(METAL2, 0.4, 0.235, 1.1, other=0.4)),
    **{f"m{n}_e": (f"m{n}_e", BASE + pair(layer, 0.395, 0.235, 1.005)) for n, layer in METALS.items()},
    **{f"m{n}_f": (f"m{n}_f", BASE + pair(layer, 10.005, 0.595, 10.005)) for n, layer in METALS.items()},
    "tm2_br": ("tm2_br", BASE + pair(TOPMETAL2, 5.005, 4.995, 50.005, other=2.0)),
}


@pytest.mark.parametrize("case", BREAKING)
def test_one_step_over_breaks_exactly_one_rule(tmp_path, case):
    rule, shapes = BREAKING[case]
    expected = {name: int(name == rule) for name in RULE_NAMES}
    assert counts(write_gds(tmp_path / "block.gds", shapes)) == expected


# AT THE LIMIT

PASSING = {
    "n_active reaching into nwell": [(ACTIV, (0, 21, 10, 30)), (NWELL, (-1, 21, 11, 31))],
    "m1 narrow lines at 0.20": pair(METAL1, 0.2, 0.2, 5.0),
    "m1_e width 0.3": pair(METAL1, 0.3, 0.215, 1.005),
    "m1_e space 0.22": pair(METAL1, 0.305, 0.22, 1.005),
    "m1_e run 1.0": pair(METAL1, 0.305, 0.215, 1.0),
    "m1_f width 10": pair(METAL1, 10.0, 0.595, 10.005),
    "m1_f space 0.6": pair(METAL1, 10.005, 0.6, 10.005),
    "m1_f run 10": pair(METAL1, 10.005, 0.595, 10.0),
    "m3_e width 0.39": pair(METAL3, 0.39, 0.235, 1.005),
    "m3_e space 0.24": pair(METAL3, 0.395, 0.24, 1.005),
    "m3_e run 1.0": pair(METAL3, 0.395, 0.235, 1.0),
    "m4_f width 10": pair(METAL4, 10.0, 0.595, 10.005),
    "m4_f space 0.6": pair(METAL4, 10.005, 0.6, 10.005),
    "m4_f run 10": pair(METAL4, 10.005, 0.595, 10.0),
    "tm2_br width 5": pair(TOPMETAL2, 5.0, 4.995, 50.005, other=2.0),
    "tm2_br space 5": pair(TOPMETAL2, 5.005, 5.0, 50.005, other=2.0),
    "tm2_br run 50": pair(TOPMETAL2, 5.005, 4.995, 50.0, other=2.0),
    "tm2_br wide line in inductor": pair(TOPMETAL2, 5.005, 4.995, 50.005, other=2.0) + [(IND, (90, -1, 160, 6))],
}


@pytest.mark.parametrize("case", PASSING)
def test_at_the_limit_is_not_flagged(tmp_path, case):
    assert counts(write_gds(tmp_path / "block.gds", BASE + PASSING[case])) == dict.fromkeys(RULE_NAMES, 0)


# COMMAND LINE

def test_clean_block_prints_zeros_and_exits_zero(tmp_path):
    result = run_cli(write_gds(tmp_path / "block.gds", BASE + pair(METAL2, 0.4, 0.24, 1.1)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = 0" for name in RULE_NAMES] + ["violations = 0"]


def test_violation_exits_nonzero_with_location(tmp_path):
    result = run_cli(write_gds(tmp_path / "block.gds", BASE + pair(METAL2, 0.4, 0.235, 1.1)))
    assert result.returncode == 1
    assert "m2_e = 1" in result.stdout.splitlines()
    assert "violations = 1" in result.stdout.splitlines()
    assert "m2_e: space 0.235 um" in result.stderr
    # Euclidean marker, reaching a little past both ends of the run
    assert "at (99.951, 0.400; 101.149, 0.635) um" in result.stderr


def test_cell_option_picks_one_of_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "block.gds", BASE, extra_cells=["other"])
    assert_failed(run_cli(path))
    assert run_cli(path, "--cell", "block").returncode == 0
    assert_failed(run_cli(path, "--cell", "missing"))


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_gds(path, BASE)
    path.write_bytes(path.read_bytes()[:40] + b"\x00\x07garbled")
    assert_failed(run_cli(path))


@pytest.mark.parametrize("layer", [ACTIV, METAL1])
def test_block_without_a_required_layer_fails(tmp_path, layer):
    shapes = [(other, box) for other, box in BASE if other != layer]
    assert_failed(run_cli(write_gds(tmp_path / "block.gds", shapes)))


# KIT VALUES

def test_rule_values_match_the_kit_deck():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    rules = json.loads(kit.read_text())["drc_rules"]
    assert rules["LU_b"] == kit_rules.LU_B
    for rule in kit_rules.WIDE_RULES:
        assert (rules[rule.kit_key], rules[f"{rule.kit_key}_w"], rules[f"{rule.kit_key}_cr"]) == \
            (rule.space, rule.width, rule.run), rule.name
