import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

import kit_rules  # noqa: E402
from kit_rules import (ACTIV, CONT, GATPOLY, IND, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL,  # noqa: E402
                       POLYRES, PSD, TOPMETAL1, TOPMETAL2, TOPVIA1, VIA1, VMIM, Signal, Strap)

RULE_NAMES = ["lu_b"] + [rule.name for rule in kit_rules.WIDE_RULES] + kit_rules.CURRENT_RULES + ["signal_resistance"]
METALS = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
NO_STRAPS = {"block": {}}
NO_SIGNALS = {"block": []}


# HELPERS

def write_gds(path, shapes, cell="block", extra_cells=()):
    """Boxes, or polygons, and texts as (layer, (text, x, y)), in every named cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in (cell, *extra_cells):
        top = layout.create_cell(name)
        for layer, shape in shapes:
            if isinstance(shape, db.DPolygon):
                top.shapes(layout.layer(*layer)).insert(shape)
            elif isinstance(shape[0], str):
                top.shapes(layout.layer(*layer)).insert(db.DText(shape[0], shape[1], shape[2]))
            else:
                top.shapes(layout.layer(*layer)).insert(db.DBox(*shape))
    layout.write(str(path))
    return path


def write_table(path, text="[block]\n"):
    path.write_text(text)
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


def counts(path, cell=None, table=NO_STRAPS):
    violations, _, _ = kit_rules.measure(*kit_rules.load(path, cell), table, NO_SIGNALS)
    return {name: len(found) for name, found in violations.items()}


def run_cli(*arguments, table=None, signals=None):
    """The script on a layout, with tables of currents and of signal nets that hold no net of cell block unless
    they are given."""
    if table is None:
        table = write_table(Path(arguments[0]).with_name("currents.toml"))
    if signals is None:
        signals = write_table(Path(arguments[0]).with_name("signals.toml"))
    return subprocess.run([sys.executable, str(LAYOUT / "kit_rules.py"), *map(str, arguments),
                           "--currents", str(table), "--signals", str(signals)],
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


# STRAP CURRENTS

M1_PIN, M1_TEXT = kit_rules.METALS[0].pin, kit_rules.METALS[0].text
M2_PIN, M2_TEXT = kit_rules.METALS[1].pin, kit_rules.METALS[1].text
CONTACT = 0.16


def transistor(x, y):
    """nMOS with a 0.4 um gate across a 2 um square of Activ and one source contact centred at (x + 0.4, y + 1)."""
    return [(ACTIV, (x, y, x + 2, y + 2)), (GATPOLY, (x + 0.9, y - 0.3, x + 1.3, y + 2.3)),
            (CONT, (x + 0.32, y + 0.92, x + 0.48, y + 1.08))]


def strap(name, y, width, length=40.0, via=False, width_2=None):
    """A transistor's source on a Metal1 strap to a labelled pin at its far end, optionally through one Via1
    onto a Metal2 strap of its own width."""
    shapes = transistor(0, y - 1)
    end = 0.2 + length
    if not via:
        return shapes + [(METAL1, (0.2, y - width / 2, end, y + width / 2)),
                         (M1_PIN, (end - 1, y - width / 2, end, y + width / 2)), (M1_TEXT, (name, end - 0.5, y))]
    # Metal1 to a via at x = 10, Metal2 on to the pin
    width_2 = width_2 or width
    return shapes + [(METAL1, (0.2, y - width / 2, 10.2, y + width / 2)), (VIA1, (9.905, y - 0.095, 10.095, y + 0.095)),
                     (METAL2, (9.8, y - width_2 / 2, end, y + width_2 / 2)),
                     (M2_PIN, (end - 1, y - width_2 / 2, end, y + width_2 / 2)), (M2_TEXT, (name, end - 0.5, y))]


def resistor(x, y, length=4.0):
    """A 1 um wide poly resistor body, its two heads with a contact and a Metal1 pad each: bottom then top."""
    shapes = [(POLYRES, (x, y, x + 1, y + length))]
    for low, high in ((y - 0.4, y), (y + length, y + length + 0.4)):
        shapes += [(GATPOLY, (x, low, x + 1, high)), (CONT, (x + 0.2, low + 0.12, x + 0.8, low + 0.28)),
                   (METAL1, (x + 0.1, low + 0.05, x + 0.9, high - 0.05))]
    return shapes


def measure_straps(path, straps):
    violations, figures, _ = kit_rules.measure(*kit_rules.load(path), {"block": straps}, NO_SIGNALS)
    return {name: violations[name] for name in kit_rules.CURRENT_RULES}, {f.title: f for f in figures}


def worst(figures):
    return max(figures.metals, key=kit_rules.ratio)


def test_strap_of_known_size_gives_its_density_and_drop(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.4))
    found, figures = measure_straps(path, {"n": Strap(0.15, "pin", 2.0)})
    assert found == dict.fromkeys(kit_rules.CURRENT_RULES, [])
    metal = worst(figures["n"])
    assert metal.name == "Metal1"
    assert metal.value == pytest.approx(0.15 / 0.4, rel=0.01)
    # 0.135 ohm/sq from the contact's centre at x = 0.4 to the pin's edge at x = 39.2
    assert figures["n"].drop == pytest.approx(0.135 * (39.2 - 0.4) / 0.4 * 0.15, rel=0.03)
    assert figures["n"].cuts == []


def test_strap_through_a_via_gives_its_density_drop_and_cut_current(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.25, length=60.0, via=True))
    found, figures = measure_straps(path, {"n": Strap(0.15, "pin", None)})
    assert found["current_nets"] == found["strap_drop"] == []
    # 0.6 mA/um with the margin is over the limit of Metal1 and under that of Metal2, and the cut is under its own
    assert [message.split(":")[1] for message in found["current_density"]] == [" n on Metal1"]
    metals = {metal.name: metal.value for metal in figures["n"].metals}
    assert metals == pytest.approx({"Metal1": 0.15 / 0.25, "Metal2": 0.15 / 0.25}, rel=0.01)
    assert [(cut.name, cut.value) for cut in figures["n"].cuts] == [("Via1", pytest.approx(0.15, rel=0.01))]
    # Metal1 from the contact to the via, 20 ohm, Metal2 from the via to the pin
    hand = 0.15 * (0.135 * (10.0 - 0.4) / 0.25 + 20 + 0.103 * (59.2 - 10.0) / 0.25)
    assert figures["n"].drop == pytest.approx(hand, rel=0.03)


def test_shorted_dummy_transistor_carries_no_current(tmp_path):
    # source and drain of a second transistor both under the strap
    dummy = transistor(5, 0) + [(CONT, (6.52, 0.92, 6.68, 1.08))]
    straps = {"n": Strap(0.15, "pin", None)}
    _, alone = measure_straps(write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.4)), straps)
    _, beside = measure_straps(write_gds(tmp_path / "dummy.gds", strap("n", 1.0, 0.4) + dummy), straps)
    assert beside["n"].drop == pytest.approx(alone["n"].drop, rel=1e-3)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_narrower_of_two_nets_is_the_one_over_the_limit(tmp_path, narrow_first):
    widths = (0.3, 0.6) if narrow_first else (0.6, 0.3)
    path = write_gds(tmp_path / "block.gds", strap("a", 1.0, widths[0]) + strap("b", 5.0, widths[1]))
    found, figures = measure_straps(path, {"a": Strap(0.2, "pin", None), "b": Strap(0.2, "pin", None)})
    narrow = "a" if narrow_first else "b"
    assert len(found["current_density"]) == 1
    assert found["current_density"][0].startswith(f"current_density: {narrow} on Metal1: 0.667 mA/um")
    assert worst(figures[narrow]).value == pytest.approx(0.2 / 0.3, rel=0.01)


@pytest.mark.parametrize("width_2, layer", [(0.5, "Metal1"), (0.1, "Metal2")])
def test_worst_layer_of_a_net_is_found_whichever_comes_first(tmp_path, width_2, layer):
    # ratios with the margin: Metal1 2 x 0.1 / 0.4 of 1, Metal2 2 x 0.1 / width_2 of 2
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.4, via=True, width_2=width_2))
    _, figures = measure_straps(path, {"n": Strap(0.1, "pin", None)})
    assert worst(figures["n"]).name == layer
    assert kit_rules.describe(figures["n"]).startswith(f"current: n 0.100 mA, {layer} ")


def test_drop_over_its_limit_is_a_violation(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.4))
    found, _ = measure_straps(path, {"n": Strap(0.15, "pin", 1.5)})
    # 1.96 mV by hand, from the contact to the pin
    assert len(found["strap_drop"]) == 1
    assert re.fullmatch(r"strap_drop: n: 1\.9\d\d mV from the contact at \(0\.320, 0\.920; 0\.480, 1\.080\) um "
                        r"to its pin, limit 1\.5 mV", found["strap_drop"][0])


def test_net_missing_from_the_table_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("a", 1.0, 0.6) + strap("b", 5.0, 0.6))
    found, figures = measure_straps(path, {"a": Strap(0.2, "pin", None)})
    assert len(found["current_nets"]) == 1
    assert found["current_nets"][0].startswith("current_nets: b has 1 current-carrying contact at")
    assert list(figures) == ["a"]


def test_unlabelled_net_with_current_fails(tmp_path):
    shapes = [(layer, box) for layer, box in strap("n", 1.0, 0.6) if layer != M1_TEXT]
    found, _ = measure_straps(write_gds(tmp_path / "block.gds", shapes), {})
    assert len(found["current_nets"]) == 1
    assert found["current_nets"][0].startswith("current_nets: unlabelled net with 1 current-carrying contact at")


def test_table_net_missing_from_the_layout_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.6))
    found, _ = measure_straps(path, {"n": Strap(0.2, "pin", None), "ghost": Strap(0.2, "pin", None)})
    assert [message.split(" of ")[0] for message in found["current_nets"]] == ["current_nets: ghost"]


def test_sink_group_without_terminals_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", strap("n", 1.0, 0.6))
    found, _ = measure_straps(path, {"n": Strap(0.2, "res", None)})
    assert found["current_nets"] == ["current_nets: n has no terminals in its sink group res"]


def test_contact_without_a_metal_path_to_the_pin_fails(tmp_path):
    # a second source contact on its own Metal1 island, joined to the strap by diffusion only
    shapes = strap("n", 1.0, 0.4) + [(CONT, (0.32, 1.52, 0.48, 1.68)), (METAL1, (0.25, 1.45, 0.55, 1.75))]
    found, figures = measure_straps(write_gds(tmp_path / "block.gds", shapes), {"n": Strap(0.15, "pin", None)})
    assert len(found["strap_drop"]) == 1
    assert "1 current-carrying contact without a metal path to its pin, at (0.320, 1.520; 0.480, 1.680) um" in \
        found["strap_drop"][0]
    assert figures["n"].drop is None


def inverter():
    """nMOS and pMOS with their gates joined on net g and one contact each joined on net out."""
    shapes = transistor(0, 0) + transistor(0, 4) + [(PSD, (-0.2, 3.8, 2.2, 6.2))]
    shapes += [(GATPOLY, (0.9, 2.3, 1.3, 3.7)), (GATPOLY, (1.3, 2.8, 2.6, 3.2)), (CONT, (2.22, 2.92, 2.38, 3.08)),
               (METAL1, (2.1, 2.8, 2.5, 3.2)), (M1_TEXT, ("g", 2.3, 3.0)),
               (METAL1, (0.25, 0.85, 0.55, 5.15)), (M1_TEXT, ("out", 0.4, 3.0))]
    return shapes


def test_sink_on_one_kind_of_channel_tells_an_inverter_apart(tmp_path):
    path = write_gds(tmp_path / "block.gds", inverter())
    found, figures = measure_straps(path, {"out": Strap(0.01, "ngate:g", None)})
    assert found == dict.fromkeys(kit_rules.CURRENT_RULES, [])
    assert figures["out"].drop is not None
    found, _ = measure_straps(path, {"out": Strap(0.01, "pgate:g", None)})
    assert found["current_nets"] == []
    found, _ = measure_straps(path, {"out": Strap(0.01, "gate:g", None)})
    assert found["current_nets"] == ["current_nets: out has no current-carrying contacts besides its sink group gate:g"]


def test_resistor_bridge_takes_the_current_of_its_resistor(tmp_path):
    # vdd pin - body at x = 0 - unlabelled bridge on the top heads - body at x = 3 - out, on a transistor's source
    shapes = resistor(0, 0) + resistor(3, 0) + transistor(3, -8)
    shapes += [(METAL1, (0.1, 4.05, 3.9, 4.35)),                       # bridge, 0.3 um wide
               (METAL1, (0.1, -10, 0.9, -0.35)), (M1_PIN, (0.1, -10, 0.9, -9)), (M1_TEXT, ("vdd", 0.5, -9.5)),
               (METAL1, (3.2, -7.3, 3.8, -0.35)), (M1_TEXT, ("out", 3.5, -3))]
    straps = {"vdd": Strap(0.1, "pin", None), "out": Strap(0.1, "res", None)}
    found, figures = measure_straps(write_gds(tmp_path / "block.gds", shapes), straps)
    assert found["current_nets"] == []
    bridge = next(f for title, f in figures.items() if title.startswith("resistor bridge between out and vdd"))
    assert bridge.current == pytest.approx(0.1)
    assert worst(bridge).value == pytest.approx(0.1 / 0.3, rel=0.01)
    assert sorted(figures) == sorted(["out", "vdd", bridge.title])

    # a dummy with both heads on out, its contacts no sink of out's current
    dummy = resistor(6, 0) + [(METAL1, (6.1, -0.35, 6.9, 4.35)), (METAL1, (3.8, -0.35, 6.9, -0.05))]
    found, with_dummy = measure_straps(write_gds(tmp_path / "dummy.gds", shapes + dummy), straps)
    assert found["current_nets"] == []
    assert with_dummy["out"].drop == pytest.approx(figures["out"].drop, rel=1e-3)


def tee(ends):
    """Three resistor bodies at x = 0, 3 and 6, their top heads on one unlabelled bar, each bottom head down to
    a labelled pin of the net that ends names for it."""
    shapes = resistor(0, 0) + resistor(3, 0) + resistor(6, 0) + [(METAL1, (0.1, 4.05, 6.9, 4.35))]
    shapes += [(ACTIV, (20, 0, 21, 1))]                                # a block always holds some Activ
    for x, net in zip((0, 3, 6), ends):
        shapes += [(METAL1, (x + 0.1, -6, x + 0.9, -0.35)), (M1_PIN, (x + 0.1, -6, x + 0.9, -5)),
                   (M1_TEXT, (net, x + 0.5, -5.5))]
    return shapes


def test_resistor_tee_takes_the_largest_current_of_its_ends(tmp_path):
    shapes = tee(["a", "b", "c"])
    straps = {"a": Strap(0.1, "pin", None), "b": Strap(0.05, "pin", None), "c": Strap(0.05, "pin", None)}
    found, figures = measure_straps(write_gds(tmp_path / "tee.gds", shapes), straps)
    assert found["current_nets"] == []
    bridge = next(f for title, f in figures.items() if title.startswith("resistor bridge between a and b and c"))
    assert bridge.current == pytest.approx(0.1)


def test_resistor_tee_with_two_bodies_on_one_end_fails(tmp_path):
    # the bodies at x = 3 and 6 both end on b, joined below their pins
    shapes = tee(["a", "b", "b"]) + [(METAL1, (3.1, -4.0, 6.9, -3.7))]
    straps = {"a": Strap(0.1, "pin", None), "b": Strap(0.1, "pin", None)}
    found, _ = measure_straps(write_gds(tmp_path / "tee.gds", shapes), straps)
    assert len(found["current_nets"]) == 1
    assert "nor a tee of bodies with one end each" in found["current_nets"][0]


def test_figures_of_a_cell_print_beside_the_counts(tmp_path):
    path = write_gds(tmp_path / "block.gds", BASE + strap("n", -5.0, 0.4))
    table = write_table(tmp_path / "currents.toml",
                        '[block]\nn = {current_ma = 0.15, sink = "pin", drop_mv = 2}\n')
    result = run_cli(path, table=table)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = 0" for name in RULE_NAMES] + ["violations = 0"]
    assert result.stderr.startswith("current: n 0.150 mA, Metal1 0.375 mA/um x 2 = 0.750 of 1 mA/um (ratio 0.75), "
                                    "no vias, drop 1.9")
    assert result.stderr.rstrip().endswith("(at most 2)")


TABLE_FAULTS = {
    "unknown key": '[block]\nn = {current_ma = 0.1, sink = "pin", limit = 2}\n',
    "no sink": "[block]\nn = {current_ma = 0.1}\n",
    "bad sink": '[block]\nn = {current_ma = 0.1, sink = "drain"}\n',
    "bad channel kind": '[block]\nn = {current_ma = 0.1, sink = "qgate:g"}\n',
    "negative current": '[block]\nn = {current_ma = -0.1, sink = "pin"}\n',
    "not toml": "[block\n",
}


@pytest.mark.parametrize("case", TABLE_FAULTS)
def test_faulty_table_fails(tmp_path, case):
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.load_currents(write_table(tmp_path / "currents.toml", TABLE_FAULTS[case]))


def test_cell_without_a_table_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", BASE)
    assert_failed(run_cli(path, table=write_table(tmp_path / "currents.toml", "[other]\n")))
    assert_failed(run_cli(path, table=tmp_path / "absent.toml"))


def test_garbled_strap_fails(tmp_path):
    # a Metal1 strap at 45 degrees, which the resistance grid cannot hold
    diagonal = db.DPolygon([db.DPoint(0.2, 0.8), db.DPoint(0.6, 0.8), db.DPoint(20.6, 20.8), db.DPoint(20.2, 20.8)])
    shapes = transistor(0, 0) + [(METAL1, diagonal), (M1_PIN, (19.6, 19.8, 20.4, 20.6)), (M1_TEXT, ("n", 20, 20.2))]
    with pytest.raises(kit_rules.KitRuleError, match="Metal1 at .* is not Manhattan"):
        measure_straps(write_gds(tmp_path / "block.gds", shapes), {"n": Strap(0.1, "pin", None)})


def test_project_table_holds_the_six_drawn_blocks():
    table = kit_rules.load_currents(kit_rules.CURRENTS)
    assert set(table) == {"summing_stage", "squaring_stage", "input_port", "interstage", "bias", "if_buffer"}
    assert table["summing_stage"]["vss"] == Strap(3.66, "pin", 2.0)
    assert table["squaring_stage"]["tq"] == Strap(0.533, "gate:nbias", None)


# SIGNAL RESISTANCE

M5_PIN, M5_TEXT = kit_rules.METALS[4].pin, kit_rules.METALS[4].text
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
BOTTOM_PAD = (0.1, -0.35, 0.9, -0.05)      # Metal1 of the bottom head of resistor(0, 0)
SOMEWHERE = [(ACTIV, (20, 0, 21, 1)), (PSD, (20, 0, 21, 1))]  # a block always holds some Activ


def stacked_resistor(cuts):
    """A resistor from net b, pinned on its top head's Metal1, to net a, whose Metal5 pin lies on a stack of
    pads over the bottom head, with cuts cuts a level over the head's contact."""
    shapes = resistor(0, 0) + SOMEWHERE
    shapes += [(M1_PIN, (0.1, 4.05, 0.9, 4.35)), (M1_TEXT, ("b", 0.5, 4.2))]
    shapes += [(metal, BOTTOM_PAD) for metal in STACK[1:]]
    centres = [0.5] if cuts == 1 else [0.295, 0.705]
    shapes += [(cut.layer, (x - 0.095, -0.295, x + 0.095, -0.105)) for cut in kit_rules.CUTS for x in centres]
    return shapes + [(M5_PIN, BOTTOM_PAD), (M5_TEXT, ("a", 0.5, -0.2))]


def measure_signals(path, signals):
    violations, _, figures = kit_rules.measure(*kit_rules.load(path), NO_STRAPS, {"block": signals})
    return violations["signal_resistance"], figures


def ohm_of(path, net, kinds):
    found, figures = measure_signals(path, [Signal(net, kinds, 1000.0)])
    assert found == []
    return figures[0].ohm


@pytest.mark.parametrize("cuts", [1, 2])
def test_stack_of_vias_gives_its_cut_resistance(tmp_path, cuts):
    path = write_gds(tmp_path / "block.gds", stacked_resistor(cuts))
    # Via1 to Via4 at 9 ohm a cut; the metal between the cuts and the contact adds little
    assert ohm_of(path, "a", ("res",)) == pytest.approx(4 * 9.0 / cuts, rel=0.01)


@pytest.mark.parametrize("cuts", [1, 2])
def test_top_plate_through_topvia1_gives_its_cut_resistance(tmp_path, cuts):
    centres = [1.0] if cuts == 1 else [0.41, 1.59]
    shapes = SOMEWHERE + [(METAL1, (5, 5, 6, 6)),                   # and some Metal1
                          (METAL5, (0, 0, 2, 2)), (TOPMETAL1, (0, 0, 2, 2)), (M5_PIN, (0, 0, 2, 2)),
                          (M5_TEXT, ("t", 1, 1))]
    for x in centres:
        shapes += [(TOPVIA1, (x - 0.21, 0.79, x + 0.21, 1.21)), (VMIM, (x - 0.2, 0.8, x + 0.2, 1.2))]
    assert ohm_of(write_gds(tmp_path / "block.gds", shapes), "t", ("mim_top",)) == pytest.approx(2.2 / cuts, rel=0.01)


def test_bottom_plate_is_a_load_spread_along_its_strip(tmp_path):
    # 1 um wide Metal5 from a pin to x = 20, under the MIM from x = 10: the mean potential of a uniform load
    # of length L, L0 from the sink, is (L0 + L / 3) squares. The pin's grid cells are held at their centres,
    # the last at x = 0.75.
    shapes = BASE + [(METAL5, (0, 0, 20, 1)), (M5_PIN, (0, 0, 1, 1)), (M5_TEXT, ("p", 0.5, 0.5)),
                     (MIM, (10, -1, 20, 2))]
    assert ohm_of(write_gds(tmp_path / "block.gds", shapes), "p", ("mim_bottom",)) == \
        pytest.approx(0.088 * (9.25 + 10 / 3), rel=0.002)


def test_gate_of_an_inverter_is_reached_from_its_pin(tmp_path):
    # 0.4 um wide Metal1 from the pin's first held cell centre at x = 6.25 to the gate contact's centre at
    # x = 2.3, and a little spreading from the 0.16 um contact into the strip
    shapes = inverter() + [(METAL1, (2.1, 2.8, 7.0, 3.2)), (M1_PIN, (6.0, 2.8, 7.0, 3.2))]
    path = write_gds(tmp_path / "block.gds", shapes)
    assert ohm_of(path, "g", ("gate",)) == pytest.approx(0.110 * (6.25 - 2.3) / 0.4, rel=0.02)


def test_kinds_joined_by_plus_share_the_current_by_area(tmp_path):
    # The MIM over the whole Metal5 pad, which is the pin: 0.24 um2 at 0 V beside the contact's 0.096 um2. The
    # contact takes its share of the current and weighs its potential by that share again.
    path = write_gds(tmp_path / "block.gds", stacked_resistor(2) + [(MIM, BOTTOM_PAD)])
    alone = ohm_of(path, "a", ("res",))
    assert ohm_of(path, "a", ("mim_bottom",)) == 0
    assert ohm_of(path, "a", ("res", "mim_bottom")) == pytest.approx(alone * (0.096 / (0.096 + 0.24)) ** 2)
    found, _ = measure_signals(path, [Signal("a", ("res", "gate"), 1000.0)])
    assert found == ["signal_resistance: a to res+gate cannot be measured: no gate terminal on the net"]


UNMEASURABLE = {
    "no terminal of the kind": (lambda shapes: shapes, Signal("a", ("gate",), 5.0), "no gate terminal on the net"),
    "no pin": (lambda shapes: [(layer, box) for layer, box in shapes if layer != M5_PIN],
               Signal("a", ("res",), 5.0), "no pin shape on the net"),
    "net absent from the layout": (lambda shapes: shapes, Signal("ghost", ("res",), 5.0),
                                   "no labelled net of the layout"),
    # a second contact on the bottom head, on a Metal1 island of its own
    "unreached terminal": (lambda shapes: shapes + [(GATPOLY, (1.0, -0.4, 2.0, 0.0)), (CONT, (1.4, -0.28, 1.56, -0.12)),
                                                    (METAL1, (1.3, -0.35, 1.66, -0.05))],
                           Signal("a", ("res",), 5.0),
                           r"1 terminal without a metal path to the pins, at \(1\.400, -0\.280; 1\.560, -0\.120\) um"),
}


@pytest.mark.parametrize("case", UNMEASURABLE)
def test_net_that_cannot_be_measured_raises_and_is_counted(tmp_path, case):
    edit, signal, reason = UNMEASURABLE[case]
    path = write_gds(tmp_path / "block.gds", edit(stacked_resistor(2)))
    wiring = kit_rules.Wiring(kit_rules.Block(*kit_rules.load(path)), kit_rules.TYPICAL)
    with pytest.raises(kit_rules.KitRuleError, match=reason):
        kit_rules.signal_resistance(wiring, kit_rules.signal_terminals(wiring), signal)
    found, figures = measure_signals(path, [signal])
    assert len(found) == 1
    assert re.fullmatch(f"signal_resistance: {signal.net} to {signal.kinds[0]} cannot be measured: {reason}",
                        found[0])
    assert figures[0].ohm is None
    assert kit_rules.describe_signal(figures[0]).endswith("limit 5 ohm, missed")


@pytest.mark.parametrize("limit, missed", [(17.0, 1), (19.0, 0)])
def test_limit_missed_is_counted_and_fails_the_script(tmp_path, limit, missed):
    # 18 ohm through two cuts a level
    path = write_gds(tmp_path / "block.gds", stacked_resistor(2))
    found, figures = measure_signals(path, [Signal("a", ("res",), limit)])
    assert len(found) == missed
    verdict = "missed" if missed else "met"
    assert re.fullmatch(rf"signal: block a to res 18\.0\d\d ohm, limit {limit:g} ohm, {verdict}",
                        kit_rules.describe_signal(figures[0]))

    straps = write_table(tmp_path / "currents.toml",
                         '[block]\na = {current_ma = 0.001, sink = "pin"}\nb = {current_ma = 0.001, sink = "pin"}\n')
    signals = write_table(tmp_path / "signals.toml", f"[block]\na = {{res = {limit}}}\n")
    result = run_cli(path, table=straps, signals=signals)
    assert result.returncode == missed, result.stderr
    assert result.stdout.splitlines()[-2:] == [f"signal_resistance = {missed}", f"violations = {missed}"]
    assert "signal: block a to res 18.0" in result.stderr


SIGNAL_TABLE_FAULTS = {
    "unknown kind": "[block]\na = {drain = 5.0}\n",
    "kind twice": '[block]\na = {"gate+gate" = 5.0}\n',
    "negative limit": "[block]\na = {gate = -1.0}\n",
    "limit as text": '[block]\na = {gate = "5"}\n',
    "no kinds": "[block]\na = {}\n",
    "net without a table": "[block]\na = 5.0\n",
    "not toml": "[block\n",
}


@pytest.mark.parametrize("case", SIGNAL_TABLE_FAULTS)
def test_faulty_signal_table_fails(tmp_path, case):
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.load_signals(write_table(tmp_path / "signals.toml", SIGNAL_TABLE_FAULTS[case]))


def test_cell_without_a_signal_table_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", BASE)
    assert_failed(run_cli(path, signals=write_table(tmp_path / "signals.toml", "[other]\n")))
    assert_failed(run_cli(path, signals=tmp_path / "absent.toml"))


def test_project_signal_table_holds_the_six_drawn_blocks():
    table = kit_rules.load_signals(kit_rules.SIGNALS)
    assert set(table) == {"summing_stage", "squaring_stage", "input_port", "interstage", "bias", "if_buffer"}
    assert table["bias"] == []
    limits = {(cell, signal.net, signal.kinds): signal.limit for cell, signals in table.items() for signal in signals}
    assert limits[("input_port", "in_p", ("mim_bottom",))] == 5.0
    assert {key: limit for key, limit in limits.items() if limit != 5.0} == \
        {("input_port", "in_p", ("res",)): 1.0, ("input_port", "in_n", ("res",)): 1.0}


# KIT VALUES

def test_rule_values_match_the_kit_deck():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    rules = json.loads(kit.read_text())["drc_rules"]
    assert rules["LU_b"] == kit_rules.LU_B
    for rule in kit_rules.WIDE_RULES:
        assert (rules[rule.kit_key], rules[f"{rule.kit_key}_w"], rules[f"{rule.kit_key}_cr"]) == \
            (rule.space, rule.width, rule.run), rule.name


def test_current_figures_match_the_kit_lef():
    lef = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    layers = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1", lef, re.M | re.S):
        figures = {}
        for key, value in re.findall(r"^\s*(RESISTANCE RPERSQ|RESISTANCE|DCCURRENTDENSITY AVERAGE)\s+([\d.]+)",
                                     body, re.M):
            figures[key] = float(value)
        layers[name] = figures
    for metal in kit_rules.METALS:
        assert (layers[metal.name]["RESISTANCE RPERSQ"], layers[metal.name]["DCCURRENTDENSITY AVERAGE"]) == \
            (metal.sheet, metal.limit), metal.name
    for cut in kit_rules.CUTS:
        assert (layers[cut.name]["RESISTANCE"], layers[cut.name]["DCCURRENTDENSITY AVERAGE"]) == \
            (cut.resistance, cut.limit), cut.name


def test_layer_numbers_match_the_kit_layer_map():
    lyp = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").read_text()
    kit = {name: tuple(map(int, source.split("@")[0].split("/")))
           for name, source in re.findall(r"<name>(\S+)</name>\s*<source>([^<]+)</source>", lyp)}
    ours = {"Activ.drawing": ACTIV, "GatPoly.drawing": GATPOLY, "Cont.drawing": CONT, "pSD.drawing": PSD,
            "PolyRes.drawing": POLYRES}
    for metal in kit_rules.METALS:
        ours.update({f"{metal.name}.drawing": metal.layer, f"{metal.name}.pin": metal.pin,
                     f"{metal.name}.text": metal.text})
    for cut in kit_rules.CUTS:
        ours[f"{cut.name}.drawing"] = cut.layer
    assert {name: kit[name] for name in ours} == ours


def test_signal_figures_match_magic_typical_extraction():
    tech = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    typical = re.search(r"^variants \(\),\(lvs\)\n(.*?)^variants", tech, re.M | re.S).group(1)
    # milliohm per square and per cut
    sheets = {int(n): int(value) / 1000
              for n, value in re.findall(r"^\s*resist \(allm(\d)\)/metal\d\s+(\d+)", typical, re.M)}
    cuts = {int(n): int(value) / 1000 for n, value in re.findall(r"^\s*contact via(\d)\s+(\d+)", typical, re.M)}
    assert [metal.sheet for metal in kit_rules.TYPICAL.metals] == [sheets[n] for n in range(1, 8)]
    assert [cut.resistance for cut in kit_rules.TYPICAL.cuts] == [cuts[n] for n in range(1, 7)]


def test_signal_layer_numbers_match_the_kit_layer_map():
    lyp = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").read_text()
    kit = {name: tuple(map(int, source.split("@")[0].split("/")))
           for name, source in re.findall(r"<name>(\S+)</name>\s*<source>([^<]+)</source>", lyp)}
    ours = {"MIM.drawing": MIM, "Vmim.drawing": VMIM}
    for metal in kit_rules.TYPICAL.metals:
        ours.update({f"{metal.name}.drawing": metal.layer, f"{metal.name}.pin": metal.pin,
                     f"{metal.name}.text": metal.text})
    for cut in kit_rules.TYPICAL.cuts:
        ours[f"{cut.name}.drawing"] = cut.layer
    assert {name: kit[name] for name in ours} == ours
