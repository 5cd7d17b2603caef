import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))

import fit  # noqa: E402
from mixmeas import MeasurementError  # noqa: E402

LEVELS = np.linspace(-0.4, 0.4, 161)


# LO FUNDAMENTAL

def test_fundamental_of_a_linear_transfer_is_its_slope_times_the_amplitude():
    assert fit.lo_fundamental(LEVELS, 3.0 * LEVELS, 0.1) == pytest.approx(0.3, rel=1e-6)


def test_fundamental_of_a_cube_is_three_quarters():
    fine = np.linspace(-0.4, 0.4, 8001)
    assert fit.lo_fundamental(fine, fine**3, 0.2) == pytest.approx(0.75 * 0.2**3, rel=1e-3)


def test_fundamental_keeps_the_sign_of_the_transfer():
    assert fit.lo_fundamental(LEVELS, -2.0 * LEVELS, 0.1) == pytest.approx(-0.2, rel=1e-6)


def test_mean_of_a_square_is_half_the_peak_squared():
    fine = np.linspace(-0.4, 0.4, 8001)
    assert fit.lo_mean(fine, fine**2, 0.2) == pytest.approx(0.02, rel=1e-3)


def test_fundamental_refuses_a_swing_past_the_sweep():
    with pytest.raises(MeasurementError, match="runs past"):
        fit.lo_fundamental(LEVELS, LEVELS, 0.5)


def test_fundamental_refuses_falling_levels():
    with pytest.raises(MeasurementError, match="rise"):
        fit.lo_fundamental(LEVELS[::-1], LEVELS, 0.1)


# ODD TERMS

def test_odd_terms_of_a_known_polynomial():
    response = 0.3 + 2.0 * LEVELS + 0.7 * LEVELS**2 - 5.0 * LEVELS**3
    first, third = fit.odd_terms(LEVELS, response, 0.15)
    assert first == pytest.approx(2.0, rel=1e-4)
    assert third == pytest.approx(-5.0, rel=1e-2)


def test_odd_terms_do_not_depend_on_the_order_of_the_points():
    response = 2.0 * LEVELS - 5.0 * LEVELS**3
    order = np.random.default_rng(3).permutation(LEVELS.size)
    assert fit.odd_terms(LEVELS[order], response[order], 0.15) == pytest.approx(
        fit.odd_terms(LEVELS, response, 0.15))


def test_odd_terms_refuse_a_sweep_that_misses_the_span():
    with pytest.raises(MeasurementError, match="does not cover"):
        fit.odd_terms(LEVELS, LEVELS, 0.5)


# OUTPUT POLE

def test_corner_of_a_one_pole_response():
    freq = np.logspace(5, 10, 101)
    response = 0.7 / np.sqrt(1.0 + (freq / 88e6) ** 2)
    assert fit.corner_frequency(freq, response) == pytest.approx(88e6, rel=0.01)


def test_corner_refuses_a_response_that_never_falls():
    freq = np.logspace(5, 8, 31)
    with pytest.raises(MeasurementError, match="within 3 dB"):
        fit.corner_frequency(freq, np.ones_like(freq))


def test_corner_refuses_a_garbled_sweep():
    freq = np.logspace(5, 10, 11)
    with pytest.raises(MeasurementError):
        fit.corner_frequency(freq[::-1], np.ones_like(freq))
    with pytest.raises(MeasurementError):
        fit.corner_frequency(freq, np.zeros_like(freq))


# COMPOSITION

def blocks(square_law=4.0, quad_cubic=0.0):
    """Linear stage 1 and a square-law quad, with unequal RF and LO paths."""
    paths = {"source_rf": 0.5, "gates_rf": 0.9, "quad_rf": 1.6,
             "source_lo": 0.45, "gates_lo": 0.8, "quad_lo": 1.2}
    stage1 = {"dc_rf": 2.0, "dc_lo": 2.0, "cubic_rf": 5.0, "lo_table": (LEVELS, 2.0 * LEVELS)}
    quad = {"level": LEVELS, "first": square_law * LEVELS, "third": quad_cubic * LEVELS,
            "rest": 0.01 + 0.0 * LEVELS}
    return paths, stage1, quad


def test_gain_of_ideal_blocks():
    paths, stage1, quad = blocks()
    fitted = fit.compose(paths, stage1, quad)

    # lo_quad = 0.2 * 0.45 * 0.8 * 1.2 and gain = 0.9 * 1.6 * 4 * lo_quad / (0.2 * 0.45)
    assert fitted["lo_quad"] == pytest.approx(0.2 * 0.45 * 0.8 * 1.2, rel=1e-6)
    assert fitted["gain"] == pytest.approx(0.9 * 1.6 * 4.0 * 0.8 * 1.2, rel=1e-6)
    assert fitted["offset"] == pytest.approx(0.01, rel=1e-9)


def test_third_order_term_adds_the_quad_to_stage_one():
    paths, stage1, quad = blocks(quad_cubic=-2.0)
    fitted = fit.compose(paths, stage1, quad)

    # c3 = gates_rf**2 * (k1 - third / first * quad_rf**2)
    assert fitted["c3"] == pytest.approx(0.81 * (5.0 + 2.0 / 4.0 * 1.6**2), rel=1e-6)


def test_composition_refuses_a_quad_that_does_not_convert():
    paths, stage1, quad = blocks(square_law=-4.0)
    with pytest.raises(MeasurementError, match="not positive"):
        fit.compose(paths, stage1, quad)


# COMMAND

def test_fit_fails_outside_a_signoff_bench():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(MODEL / "fit.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def cubic_iip3_dbm(c3, source_rf):
    """IIP3 of x (1 - c3 x^2) at the pins, sqrt(4 / (3 c3)) peak, referred to the source."""
    return fit.mixmeas.available_power_dbm(math.sqrt(4.0 / (3.0 * c3)) / source_rf)


def test_model_twotone_gives_the_intercept_of_its_cubic(tmp_path):
    fitted = {"source_rf": 0.5, "lo_pins": 0.1}
    parameters = {"GAIN": 20.0, "C3": 10.0, "OFFSET": 0.0, "POLE_HZ": 88e6, "T_WAKE_NS": 3000.0}
    low, high = fit.model_twotone(str(tmp_path), parameters, fitted)
    figures = fit.mixmeas.measure_twotone(low, high, *fit.TWOTONE_DBM)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(10.0, 0.5), abs=0.1)


def test_model_conversion_gives_half_the_gain_times_the_lo(tmp_path):
    fitted = {"source_rf": 0.5, "lo_pins": 0.1}
    parameters = {"GAIN": 20.0, "C3": 0.0, "OFFSET": 0.0, "POLE_HZ": 88e6, "T_WAKE_NS": 3000.0}
    pole = 1.0 / math.sqrt(1.0 + (2e6 / 88e6) ** 2)
    assert fit.model_conversion(str(tmp_path), parameters, fitted) == pytest.approx(
        20.0 * math.log10(20.0 * 0.1 / 2.0 * pole), abs=0.01)


def test_model_refuses_a_negative_wake_time(tmp_path):
    fitted = {"source_rf": 0.5, "lo_pins": 0.1}
    parameters = {"GAIN": 20.0, "C3": 0.0, "OFFSET": 0.0, "POLE_HZ": 88e6, "T_WAKE_NS": -1.0}
    with pytest.raises(MeasurementError, match="exited with"):
        fit.model_conversion(str(tmp_path), parameters, fitted)
    assert "must not be negative" in (tmp_path / "model" / "conversion.log").read_text()


# WAKE TIME

WAKE_RECORD = "time pd ibias\n0 1.2 0\n1e-6 0 2e-5\n2e-6 0 5e-5\n"


@pytest.fixture
def wake_bench(monkeypatch):
    """The wake deck and its measurement replaced by fakes that log their calls."""
    calls = {}

    def spice(name, folder, header, netlist):
        calls["spice"] = (name, folder, header, netlist)
        if calls.get("record") is not None:
            Path(folder, f"{name}.txt").write_text(calls["record"])

    def measure_wake(columns, **options):
        calls["columns"], calls["options"] = columns, options
        if isinstance(calls["wake_us"], Exception):
            raise calls["wake_us"]
        return {"wake_us": calls["wake_us"], "woke": calls["woke"], "bias_ua": 50.0}

    monkeypatch.setattr(fit, "spice", spice)
    monkeypatch.setattr(fit.mixmeas, "measure_wake", measure_wake, raising=False)
    calls.update(record=WAKE_RECORD, wake_us=2.5, woke=1)
    return calls


def test_wake_time_runs_the_wake_deck_and_takes_wake_us(wake_bench, tmp_path):
    assert fit.wake_time(str(tmp_path), "corner.lib", "cells.spice") == 2.5
    assert wake_bench["spice"] == ("wake", str(tmp_path), "corner.lib", "cells.spice")
    assert wake_bench["options"] == {"bias_column": "ibias", "bias_design": 50e-6, "source": "wake.txt"}
    np.testing.assert_array_equal(wake_bench["columns"]["ibias"], [0.0, 2e-5, 5e-5])


@pytest.mark.parametrize("wake_us", [math.nan, math.inf, 0.0, -2.5])
def test_wake_time_refuses_a_figure_that_is_not_positive(wake_bench, tmp_path, wake_us):
    wake_bench["wake_us"] = wake_us
    with pytest.raises(MeasurementError, match="not positive"):
        fit.wake_time(str(tmp_path), "corner.lib", "cells.spice")


def test_wake_time_refuses_a_wake_that_never_settled(wake_bench, tmp_path):
    wake_bench.update(wake_us=29.5, woke=0)
    with pytest.raises(MeasurementError, match="did not settle"):
        fit.wake_time(str(tmp_path), "corner.lib", "cells.spice")


def test_wake_time_passes_on_a_bad_record(wake_bench, tmp_path):
    wake_bench["wake_us"] = MeasurementError("wake.txt: bias never settles")
    with pytest.raises(MeasurementError, match="never settles"):
        fit.wake_time(str(tmp_path), "corner.lib", "cells.spice")


@pytest.mark.parametrize("record, message", [
    (None, "file not found"),
    ("time pd ibias\n0 1.2 0\n1e-6 0\n", "fields"),
])
def test_wake_time_refuses_a_missing_or_garbled_record(wake_bench, tmp_path, record, message):
    wake_bench["record"] = record
    with pytest.raises(MeasurementError, match=message):
        fit.wake_time(str(tmp_path), "corner.lib", "cells.spice")
    assert "columns" not in wake_bench


def test_fit_writes_and_prints_the_wake_time(wake_bench, monkeypatch, tmp_path, capsys):
    fitted = {"gain": 18.0, "c3": 11.0, "offset": 1e-3, "pole_hz": 88e6, "bias_ua": 50.0,
              "stage1_rf_db": 6.0, "stage1_lo_db": 6.0, "source_rf": 0.5, "gates_rf": 0.9,
              "quad_rf": 1.6, "lo_pins": 0.1, "lo_quad": 0.09, "follower_gain": 0.8}
    runs = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "corner.lib")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(fit.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(fit, "block_figures", lambda *arguments: dict(fitted))
    monkeypatch.setattr(fit, "model_conversion", lambda folder, parameters, _: runs.append(parameters) or 20.0)
    monkeypatch.setattr(fit, "model_twotone", lambda folder, parameters, _: runs.append(parameters) or [(), ()])
    monkeypatch.setattr(fit.mixmeas, "measure_twotone",
                        lambda *arguments: {"iip3_dbm": -5.0, "iip3_high_dbm": -5.0})
    wake_bench["wake_us"] = 2.5

    assert fit.main(["--no-transistors"]) == 0
    assert "wake_us = 2.5\n" in capsys.readouterr().out
    assert [run["T_WAKE_NS"] for run in runs] == [2500.0, 2500.0]
    written = (tmp_path / "quevix_mixer.params").read_text().splitlines()
    assert "T_WAKE_NS = 2.500000e+03" in written
