import sys
from pathlib import Path

import numpy as np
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

[[bench]]
name = "stage1"
deck = "bench/stage1.sp"
minutes = 20

[[spec]]
name = "stage1_gain"
min = 1.2

[[goal]]
figure = "stage1_spread_db"
max = 11

[[fault]]
patch = "tests/faults/layout_row2_drains.patch"
"""

CELLS = """[library]
cells = ["input_port", "summing_stage", "bias"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "input_port"
layout = "build/gds/input_port.gds"
extracted = "build/extracted/input_port.spice"

[[cell]]
name = "summing_stage"
layout = "build/gds/summing_stage.gds"
extracted = "build/extracted/summing_stage.merged.spice"

[[cell]]
name = "bias"
layout = "build/gds/bias.gds"
extracted = "build/extracted/bias.merged.spice"
"""

MIXER = """include = ["signoff/common/cells.toml"]
kind = "models"

[[bench]]
name = "conversion"
deck = "bench/conversion.sp"

[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = -9
"""

DECK = """Quevix conversion gain and supply current
.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 0.7u 0 5p
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
wrdata conversion.txt v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) ibias
.endc
.end
"""


# SCRATCH CONFIGURATION

def test_scratch_config_extracts_with_magic_and_drops_rows():
    text, switched = rc_stages.scratch_config(CONFIG, "rc")
    assert switched == {"library"}
    assert '[library]\nparasitics = "rc"' in text
    assert "extracted" not in text
    assert "[[spec]]" not in text and "[[fault]]" not in text and "[[goal]]" not in text
    assert "min = 1.2" not in text
    assert '[[corner]]\nname = "tt"' in text
    assert f"minutes = {rc_stages.RUN_MINUTES}" in text and "minutes = 20" not in text


def test_scratch_config_switches_only_the_cells_named():
    text, switched = rc_stages.scratch_config(CELLS, "c", ("input_port", "summing_stage"))
    assert switched == {"input_port", "summing_stage"}
    assert text.count('parasitics = "c"') == 2
    assert "input_port.spice" not in text and "summing_stage.merged" not in text
    assert 'extracted = "build/extracted/bias.merged.spice"' in text
    assert '[library]\ncells' in text


def test_scratch_configs_follow_the_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff/common").mkdir(parents=True)
    (tmp_path / "signoff/mixer.toml").write_text(MIXER)
    (tmp_path / "signoff/common/cells.toml").write_text(CELLS)
    root = tmp_path / "scratch"
    rc_stages.write_configs(root, "signoff/mixer.toml", "rc", ("input_port",))
    assert 'parasitics = "rc"\nname = "input_port"' in (root / "signoff/common/cells.toml").read_text()
    assert "[[spec]]" not in (root / "signoff/mixer.toml").read_text()
    with pytest.raises(RunError, match="interstage"):
        rc_stages.write_configs(root, "signoff/mixer.toml", "rc", ("input_port", "interstage"))


def test_scratch_config_needs_a_drawn_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/bare.toml").write_text('kind = "analog"\n\n[[corner]]\nname = "tt"\n')
    with pytest.raises(RunError, match="no drawn cell"):
        rc_stages.write_configs(tmp_path / "scratch", "signoff/bare.toml", "c")


# SCRATCH DECKS

def test_probes_of_cells_that_magic_extracts_are_dropped():
    deck = ("save @n.xdut.xsum.xmta.nsg13_lv_nmos[vds] @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]\n"
            "let tail = @n.xdut.xsum.xmta.nsg13_lv_nmos[vds]\n"
            "print tail\n"
            "let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]\n")
    assert rc_stages.without_drawn_probes(deck) == "let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]\n"
    assert rc_stages.without_drawn_probes(DECK) == DECK


def test_the_scratch_conversion_deck_writes_the_lo_pins():
    text = rc_stages.with_lo_pins(DECK)
    assert "save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] v(lo_p) v(lo_n)" in text
    assert "wrdata conversion.txt v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) ibias v(lo_p) v(lo_n)" in text
    with pytest.raises(RunError, match="wrdata"):
        rc_stages.with_lo_pins(DECK.replace("wrdata conversion.txt", "wrdata other.txt"))


# FIGURES

def test_summary_figures_of_one_bench_and_corner():
    stdout = ("stage1 tt: bias_ua=49.945, stage1_gain_db=3.3593\n"
              "row stage1_gain, met: 3.3593 dB (at least 1.2) at tt\n")
    assert rc_stages.summary_figures(stdout, "stage1") == {"bias_ua": 49.945, "stage1_gain_db": 3.3593}
    assert "stage1_gain_db" not in rc_stages.summary_figures("stage1 tt: stage1_gain_db=none\n", "stage1")
    with pytest.raises(RunError, match="summary line"):
        rc_stages.summary_figures("quad tt: quad_slope=10.3\n", "stage1")


def test_post_window_of_a_bench():
    config = ('[[bench]]\nname = "conversion"\n'
              'post = "python3 bench/mixmeas.py conversion --start 200e-9 --length 500e-9"\n')
    assert rc_stages.post_window(config, "conversion") == (200e-9, 500e-9)
    with pytest.raises(RunError, match="startup"):
        rc_stages.post_window(config, "startup")


def test_pin_amplitudes_are_differential_peaks():
    time = np.arange(0, 0.70001e-6, 5e-12)
    rf = 0.014 * np.sin(2 * np.pi * 2.45e9 * time)
    lo = 0.1 * np.sin(2 * np.pi * 2.448e9 * time) + 0.01 * np.sin(2 * np.pi * 2.45e9 * time)
    columns = {"time": time, "v(rf_p)": rf, "v(rf_n)": -rf, "v(lo_p)": lo, "v(lo_n)": -lo}
    figures = rc_stages.pin_amplitudes(columns, 200e-9, 500e-9)
    assert figures["rf_pins_mv"] == pytest.approx(28.0, rel=1e-3)
    assert figures["lo_pins_mv"] == pytest.approx(200.0, rel=1e-3)
    with pytest.raises(RunError, match="lo_p"):
        rc_stages.pin_amplitudes({key: value for key, value in columns.items() if key != "v(lo_p)"}, 200e-9, 500e-9)


# COMPARISON

@pytest.mark.parametrize("kind, c_only, with_rc, bar, text, met", [
    ("current", 2.0, 2.019, 1.0, "+0.95 %", True),
    ("current", 2.0, 1.97, 1.0, "-1.50 %", False),
    ("db", 3.36, 3.27, 0.1, "-0.090 dB", True),
    ("db", 3.36, 1.92, 0.1, "-1.440 dB", False),
    ("db", -2.13, -1.74, 0.3, "+0.390 dB", False),
    ("db", 23.09, 14.97, None, "-8.120 dB", None),
    ("ratio", 10.0, 9.0, 0.1, "-10.00 % (-0.915 dB)", False),
    ("ratio", 100.0, 110.0, None, "+10.00 % (+0.828 dB)", None),
])
def test_difference_and_its_bar(kind, c_only, with_rc, bar, text, met):
    assert rc_stages.difference(kind, c_only, with_rc, bar) == (text, met)


FIGURES = {"stage_dc": {"summing_supply_ma": 2.5, "squaring_supply_ma": 0.37},
           "stage1": {"stage1_gain_db": 3.4}, "quad": {"quad_slope": 10.3},
           "conversion": {"rf_pins_mv": 26.0, "lo_pins_mv": 190.0, "gain_db": -2.1},
           "return_loss": {"return_loss_db": 23.1}}


def test_every_figure_has_a_row():
    rows, missed, missing = rc_stages.compare({"c": FIGURES, "rc": FIGURES})
    assert len(rows) == len(rc_stages.FIGURES) and missed == 0 and missing == []
    verdicts = {row[1]: row[-1] for row in rows}
    assert verdicts["gain_db"] == "met" and verdicts["return_loss_db"] == verdicts["lo_pins_mv"] == "recorded"


def test_a_missed_bar_and_a_missing_figure():
    shifted = {**FIGURES, "conversion": {**FIGURES["conversion"], "gain_db": -1.7}, "quad": None}
    rows, missed, missing = rc_stages.compare({"c": FIGURES, "rc": shifted})
    assert missed == 1
    assert missing == ["quad_slope of the rc run of quad"]
    assert ("quad", "quad_slope", "10.3", "none", "", "0.1 dB", "missing") in rows
    with pytest.raises(RunError, match="positive"):
        rc_stages.difference("ratio", 10.0, -1.0)
