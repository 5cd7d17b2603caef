import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import mixmeas  # noqa: E402
from mixmeas import MeasurementError  # noqa: E402

FIGURE_LINE = re.compile(r"[a-z0-9_]+ = [-+0-9.e]+")


# HELPERS

def grid(stop, step, seed=1, breakpoints=()):
    """Non-uniform time points from 0 past stop, steps between 0.5 and 1.5 times step."""
    rng = np.random.default_rng(seed)
    count = int(1.1 * stop / step) + 10
    time = np.concatenate(([0.0], np.cumsum(step * (0.5 + rng.random(count)))))
    time = time[: np.searchsorted(time, stop) + 1]
    return np.union1d(time, breakpoints)


def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<22}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f"{value: .15e} " for value in row) + "\n")
    return path


def run_cli(*arguments, cwd, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(BENCH / "mixmeas.py"), *arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures_from(stdout):
    lines = stdout.splitlines()
    assert lines and all(FIGURE_LINE.fullmatch(line) for line in lines), stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_failed(result):
    assert result.returncode != 0
    assert "= " not in result.stdout
    assert result.stderr.strip()


# READER

def test_reader_finds_columns_by_name_and_alias(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {
        "time": [0.0, 1e-9, 3e-9],
        "vdd#branch": [-1e-3, -2e-3, -3e-3],
        "v(if_p)": [0.1, 0.2, 0.3],
    })
    columns = mixmeas.read_wrdata(path)
    assert list(columns) == ["time", "vdd#branch", "v(if_p)"]
    np.testing.assert_array_equal(mixmeas.column(columns, "if_p"), [0.1, 0.2, 0.3])
    np.testing.assert_array_equal(mixmeas.column(columns, "i(vdd)"), [-1e-3, -2e-3, -3e-3])


def test_reader_merges_a_repeated_scale(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time time v(a)\n 0 0 1\n 1e-9 1e-9 2\n")
    columns = mixmeas.read_wrdata(path)
    np.testing.assert_array_equal(columns["time"], [0.0, 1e-9])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "fewer than two"),
    (" time v(a)\n 0 1\n", "fewer than two"),
    ("0 1\n1e-9 2\n", "header"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1e-9 1_0\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1e-9 1.0.0\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "nan"),
    (" time v(a)\n 0 1\n 1e-9 1e999\n", "range"),
    (" time v(a) v(a)\n 0 1 1\n 1e-9 2 3\n", "twice"),
])
def test_reader_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        mixmeas.read_wrdata(path)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        mixmeas.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_is_an_error():
    with pytest.raises(MeasurementError, match="no column 'if_n'"):
        mixmeas.column({"time": np.zeros(2), "v(if_p)": np.zeros(2)}, "if_n")


# TONE AMPLITUDE

def test_tone_amplitude_on_a_non_uniform_grid():
    time = grid(1.5e-6, 2e-9)
    values = 0.3 + 0.2 * np.cos(2 * np.pi * 2e6 * time + 0.7) + 0.05 * np.sin(2 * np.pi * 6e6 * time)
    assert mixmeas.tone_amplitude(time, values, 2e6, 0.13e-6, 1e-6) == pytest.approx(0.2, rel=1e-4)
    assert mixmeas.tone_amplitude(time, values, 6e6, 0.13e-6, 1e-6) == pytest.approx(0.05, rel=1e-3)
    assert mixmeas.tone_amplitude(time, values, 4e6, 0.13e-6, 1e-6) < 1e-5


@pytest.mark.parametrize("start, length, message", [
    (0.13e-6, 0.9e-6, "whole number"),
    (0.13e-6, 1.01e-6, "whole number"),
    (0.6e-6, 1e-6, "not covered"),
    (-0.1e-6, 1e-6, "not covered"),
])
def test_tone_amplitude_rejects_bad_windows(start, length, message):
    time = grid(1.5e-6, 2e-9)
    values = np.cos(2 * np.pi * 2e6 * time)
    with pytest.raises(MeasurementError, match=message):
        mixmeas.tone_amplitude(time, values, 2e6, start, length)


def test_tone_amplitude_rejects_a_coarse_grid():
    time = grid(1.5e-6, 60e-9)
    with pytest.raises(MeasurementError, match="too coarse"):
        mixmeas.tone_amplitude(time, np.cos(2 * np.pi * 2e6 * time), 2e6, 0.2e-6, 1e-6)


def test_time_running_backwards_is_an_error():
    with pytest.raises(MeasurementError, match="backwards"):
        mixmeas.window_mean([0.0, 2e-9, 1e-9, 3e-9], [1.0, 1.0, 1.0, 1.0], 0.0, 2e-9)


# CONVERSION

@pytest.fixture(scope="module")
def conversion_columns():
    time = grid(600e-9, 8e-12)
    rf = 0.1 * np.cos(2 * np.pi * 2.45e9 * time + 0.3) + 0.03 * np.cos(2 * np.pi * 2.448e9 * time)
    intermediate = 0.05 * np.cos(2 * np.pi * 2e6 * time + 1.0) + 0.002 * np.cos(2 * np.pi * 4.898e9 * time)
    return {
        "time": time,
        "v(rf_p)": 0.5 + rf / 2,
        "v(rf_n)": 0.5 - rf / 2,
        "v(if_p)": 0.62 + intermediate / 2,
        "v(if_n)": 0.60 - intermediate / 2,
        "i(vdd)": -3e-3 - 0.4e-3 * np.cos(2 * np.pi * 4.896e9 * time),
        "i(vbias)": 20e-6 + 1e-6 * np.sin(2 * np.pi * 2e6 * time),
    }


def measure_conversion(columns, **options):
    settings = dict(bias_column="i(vbias)", bias_design=20e-6)
    settings.update(options)
    return mixmeas.measure_conversion(columns, 73e-9, **settings)


def test_conversion_figures(conversion_columns):
    figures = measure_conversion(conversion_columns)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.005)
    assert figures["if_amplitude_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["rf_amplitude_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["supply_ma"] == pytest.approx(3.0, rel=1e-3)
    assert figures["bias_ua"] == pytest.approx(20.0, rel=1e-3)


def test_conversion_supply_sign(conversion_columns):
    flipped = dict(conversion_columns, **{"i(vdd)": -conversion_columns["i(vdd)"]})
    assert measure_conversion(flipped, supply_sign=1)["supply_ma"] == pytest.approx(3.0, rel=1e-3)
    with pytest.raises(MeasurementError, match="supply-sign"):
        measure_conversion(conversion_columns, supply_sign=1)


@pytest.mark.parametrize("design, passes", [
    (39e-6, True), (41e-6, False), (10.5e-6, True), (9.5e-6, False),
])
def test_conversion_bias_limits(conversion_columns, design, passes):
    if passes:
        measure_conversion(conversion_columns, bias_design=design)
    else:
        with pytest.raises(MeasurementError, match="bias current"):
            measure_conversion(conversion_columns, bias_design=design)


def test_conversion_rejects_a_partial_period(conversion_columns):
    with pytest.raises(MeasurementError, match="whole number"):
        measure_conversion(conversion_columns, length=400.1e-9)


def test_conversion_rejects_a_short_record(conversion_columns):
    with pytest.raises(MeasurementError, match="not covered"):
        mixmeas.measure_conversion(conversion_columns, 150e-9, bias_column="i(vbias)", bias_design=20e-6)


def test_conversion_cli(tmp_path, conversion_columns, capsys):
    write_wrdata(tmp_path / "conversion.txt", conversion_columns)
    code = mixmeas.main(["conversion", "--dir", str(tmp_path), "--start", "73e-9",
                         "--bias-column", "i(vbias)", "--bias-design", "20e-6"])
    captured = capsys.readouterr()
    assert code == 0
    figures = figures_from(captured.out)
    assert list(figures) == ["gain_db", "if_amplitude_mv", "rf_amplitude_mv", "supply_ma", "bias_ua"]
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=0.005)


# TWO-TONE IIP3

LINEAR_GAIN = 2.0
CUBIC_GAIN = -0.5
INTERCEPT_AMPLITUDE = math.sqrt(4 / 3 * LINEAR_GAIN / abs(CUBIC_GAIN))


def cubic_record(amplitude, bias=20e-6):
    time = grid(1.3e-6, 0.5e-9)
    source = amplitude * (np.cos(2 * np.pi * 2e6 * time + 0.4) + np.cos(2 * np.pi * 3e6 * time + 1.1))
    output = LINEAR_GAIN * source + CUBIC_GAIN * source**3
    return {"time": time, "v(if_p)": 0.6 + output / 2, "v(if_n)": 0.6 - output / 2,
            "i(vbias)": np.full(time.size, bias)}


def expected_iip3(amplitude):
    fundamental = abs(LINEAR_GAIN * amplitude + 9 / 4 * CUBIC_GAIN * amplitude**3)
    product = 3 / 4 * abs(CUBIC_GAIN) * amplitude**3
    return mixmeas.available_power_dbm(amplitude) + 10 * math.log10(fundamental / product)


def levels(record, **options):
    settings = dict(bias_column="i(vbias)", bias_design=20e-6)
    settings.update(options)
    return mixmeas.twotone_levels(record, 0.2e-6, **settings)


def test_iip3_of_an_ideal_cubic():
    low, high = INTERCEPT_AMPLITUDE / 30, INTERCEPT_AMPLITUDE / 10
    figures = mixmeas.measure_twotone(levels(cubic_record(low)), levels(cubic_record(high)),
                                      mixmeas.available_power_dbm(low), mixmeas.available_power_dbm(high))
    closed_form = mixmeas.available_power_dbm(INTERCEPT_AMPLITUDE)
    assert closed_form == pytest.approx(8.239, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(closed_form, abs=0.03)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(low), abs=2e-3)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_iip3(high), abs=2e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=2e-3)


def test_iip3_from_known_amplitudes():
    assert mixmeas.iip3(-30.0, [0.1, 0.1], [0.001, 0.001]) == pytest.approx(-10.0)
    assert mixmeas.iip3(-30.0, [0.1, 0.1], [0.002, 0.0]) == pytest.approx(-30.0 + (40.0 - 20 * math.log10(math.sqrt(2))) / 2)


def test_twotone_rejects_swapped_levels():
    record = levels(cubic_record(0.1))
    with pytest.raises(MeasurementError, match="must exceed"):
        mixmeas.measure_twotone(record, record, -20.0, -30.0)


def test_twotone_rejects_products_at_the_numerical_floor():
    records = []
    for amplitude in (0.01, 0.1):
        time = grid(1.3e-6, 0.5e-9)
        output = amplitude * (np.cos(2 * np.pi * 2e6 * time) + np.cos(2 * np.pi * 3e6 * time))
        records.append(levels({"time": time, "if_p": output, "if_n": np.zeros(time.size),
                               "i(vbias)": np.full(time.size, 20e-6)}))
    with pytest.raises(MeasurementError, match="slope"):
        mixmeas.measure_twotone(records[0], records[1], -40.0, -20.0)
    with pytest.raises(MeasurementError, match="zero amplitude"):
        mixmeas.iip3(-30.0, [0.1, 0.1], [0.0, 0.0])


@pytest.mark.parametrize("bias", [5e-6, 60e-6])
def test_twotone_bias_out_of_range(bias):
    with pytest.raises(MeasurementError, match="bias current"):
        levels(cubic_record(0.1, bias=bias))


def test_twotone_cli(tmp_path, capsys):
    low, high = INTERCEPT_AMPLITUDE / 30, INTERCEPT_AMPLITUDE / 10
    write_wrdata(tmp_path / "twotone_low.txt", cubic_record(low))
    write_wrdata(tmp_path / "twotone_high.txt", cubic_record(high))
    code = mixmeas.main(["twotone", "--dir", str(tmp_path), "--start", "0.2e-6",
                         "--bias-column", "i(vbias)", "--bias-design", "20e-6",
                         "--level-low-dbm", f"{mixmeas.available_power_dbm(low):.9f}",
                         "--level-high-dbm", f"{mixmeas.available_power_dbm(high):.9f}"])
    figures = figures_from(capsys.readouterr().out)
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(low), abs=2e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=2e-3)


# START-UP

def exponential_start(delay, constant, final=20e-6, stop=30e-6, seed=1):
    time = grid(stop, 10e-9, seed=seed)
    current = np.where(time > delay, final * (1 - np.exp(-(time - delay) / constant)), 0.0)
    return time, current


def test_settle_time_of_an_exponential():
    settle, final = mixmeas.settle_time(*exponential_start(2e-6, 3e-6))
    assert settle == pytest.approx(2e-6 + 3e-6 * math.log(10), abs=5e-9)
    assert final == pytest.approx(20e-6, rel=1e-3)


def test_settle_time_takes_the_last_crossing():
    corners = [0.0, 4e-6, 5e-6, 10e-6, 11e-6, 12e-6, 30e-6]
    time = grid(30e-6, 37e-9, breakpoints=corners)
    current = np.interp(time, corners, [0.0, 0.0, 20e-6, 20e-6, 10e-6, 20e-6, 20e-6])
    assert mixmeas.settle_time(time, current)[0] == pytest.approx(11.8e-6, abs=1e-12)
    assert mixmeas.settle_time(time, current, t0=1e-6)[0] == pytest.approx(10.8e-6, abs=1e-12)


def test_settle_time_from_an_origin_before_the_first_sample():
    time, current = exponential_start(2e-6, 3e-6)
    keep = time >= 1e-10
    settle, _ = mixmeas.settle_time(time[keep], current[keep], t0=0.0)
    assert settle == pytest.approx(2e-6 + 3e-6 * math.log(10), abs=5e-9)


def test_settle_time_refuses_an_origin_after_the_record():
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.settle_time(*exponential_start(2e-6, 3e-6), t0=31e-6)


@pytest.mark.parametrize("ramp, zero, later", [
    ((2e-6, 3e-6), (0.5e-6, 1e-6), "ramp"),
    ((0.5e-6, 1e-6), (2e-6, 3e-6), "zero"),
])
def test_startup_reports_the_later_start(ramp, zero, later):
    figures = mixmeas.measure_startup(exponential_start(*ramp), exponential_start(*zero, seed=2), 20e-6)
    expected = {name: (delay + constant * math.log(10)) * 1e6
                for name, (delay, constant) in (("ramp", ramp), ("zero", zero))}
    assert figures["settle_ramp_us"] == pytest.approx(expected["ramp"], abs=0.005)
    assert figures["settle_zero_us"] == pytest.approx(expected["zero"], abs=0.005)
    assert figures["settle_us"] == figures[f"settle_{later}_us"]
    assert figures["settle_us"] == pytest.approx(max(expected.values()), abs=0.005)


@pytest.mark.parametrize("final", [8e-6, 45e-6])
def test_startup_outside_the_window_counts_as_not_started(final):
    time, current = exponential_start(1e-6, 1e-6, final=final)
    notes = []
    figures = mixmeas.measure_startup(exponential_start(1e-6, 1e-6), (time, current), 20e-6, notes=notes)
    assert figures["started_ramp"] == 1 and figures["started_zero"] == 0
    assert figures["settle_zero_us"] == pytest.approx(time[-1] * 1e6)
    assert figures["settle_us"] == figures["settle_zero_us"]
    assert len(notes) == 1 and notes[0].startswith("zero start: bias current")


def test_settle_time_of_a_record_that_never_settles():
    time, current = exponential_start(1e-6, 1e-6)
    dropping = np.where(time > 29.95e-6, 1e-6, current)
    with pytest.raises(mixmeas.NotSettled, match="end of the record"):
        mixmeas.settle_time(time, dropping)
    with pytest.raises(mixmeas.NotSettled, match="final-value window"):
        mixmeas.settle_time(time, 20e-6 * (time / time[-1])**20)
    with pytest.raises(mixmeas.NotSettled, match="not positive"):
        mixmeas.settle_time(time, np.zeros(time.size))


def test_startup_dead_ramp_gets_the_record_length_from_t0():
    time, current = exponential_start(1e-6, 1e-6)
    figures = mixmeas.measure_startup((time, np.zeros(time.size)), (time, current), 20e-6, t0=2e-6)
    assert figures["started_ramp"] == 0 and figures["started_zero"] == 1
    assert figures["settle_ramp_us"] == pytest.approx((time[-1] - 2e-6) * 1e6)
    assert figures["settle_zero_us"] == pytest.approx(1.0 + math.log(10) - 2.0, abs=0.005)


def test_startup_garbled_record_still_fails():
    time, current = exponential_start(1e-6, 1e-6)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="zero start: samples hold NaN"):
        mixmeas.measure_startup((time, current), (time, broken), 20e-6)
    with pytest.raises(MeasurementError, match="not positive"):
        mixmeas.measure_startup((time, current), (time, current), 0.0)


# HEADROOM

def margin(time, floor, at):
    return floor + 0.2 * np.abs(time - at) / 1e-6


@pytest.mark.parametrize("floors", [(0.12, 0.25, 0.30), (0.30, 0.25, 0.12)])
def test_headroom_worst_in_any_column(floors):
    time = grid(3e-6, 5e-9, breakpoints=[2.1e-6])
    columns = {"time": time, "i(vbias)": np.full(time.size, 20e-6)}
    for name, floor in zip(("sink_p", "sink_n", "cascode"), floors):
        columns[f"margin_{name}"] = np.where(time < 0.9e-6, -0.5, margin(time, floor, 2.1e-6))
    figures = mixmeas.measure_headroom(columns, 1e-6, 1.5e-6, bias_column="i(vbias)", bias_design=20e-6)
    assert list(figures) == ["sink_p_mv", "sink_n_mv", "cascode_mv", "worst_mv"]
    for name, floor in zip(("sink_p", "sink_n", "cascode"), floors):
        assert figures[f"{name}_mv"] == pytest.approx(floor * 1e3, abs=0.3)
    assert figures["worst_mv"] == pytest.approx(120.0, abs=0.3)


def test_headroom_window_edge_and_worst_name():
    time = grid(3e-6, 5e-9)
    columns = {"time": time, "v(margin_sink)": 0.4 - 0.1 * time / 1e-6,
               "i(vbias)": np.full(time.size, 20e-6)}
    figures = mixmeas.measure_headroom(columns, 0.5e-6, 1e-6, bias_column="i(vbias)", bias_design=20e-6,
                                       worst_name="sink_margin")
    assert figures == pytest.approx({"sink_mv": 250.0, "sink_margin_mv": 250.0})


def test_headroom_needs_margin_columns_and_bias():
    time = grid(3e-6, 5e-9)
    with pytest.raises(MeasurementError, match="no margin"):
        mixmeas.measure_headroom({"time": time, "i(vbias)": np.full(time.size, 20e-6)}, 1e-6,
                                 bias_column="i(vbias)", bias_design=20e-6)
    with pytest.raises(MeasurementError, match="bias current"):
        mixmeas.measure_headroom({"time": time, "margin_x": np.ones(time.size),
                                  "i(vbias)": np.full(time.size, 50e-6)}, 1e-6,
                                 bias_column="i(vbias)", bias_design=20e-6)


# NOISE

def test_noise_averages_noise_factors():
    assert mixmeas.nf_dsb([10 * math.log10(2), 10 * math.log10(4)]) == pytest.approx(10 * math.log10(3))
    assert mixmeas.nf_dsb([12.0, 12.0, 12.0]) == pytest.approx(12.0)


@pytest.mark.parametrize("values", [[10.0], [], [10.0, float("nan")], [10.0, float("inf")]])
def test_noise_rejects_bad_values(values):
    with pytest.raises(MeasurementError):
        mixmeas.nf_dsb(values)


LO_PEAK = (0.096, 0.156, -0.156)


def test_frozen_lo_levels_in_millivolts():
    figures = mixmeas.frozen_lo(LO_PEAK, (0.0962, 0.1555, -0.1565))
    assert figures == pytest.approx({"lo_gates_mv": 96.2, "lo_sum_mv": 155.5, "lo_dif_mv": -156.5}, abs=1e-9)


@pytest.mark.parametrize("frozen, message", [
    ((0.096, 0.078, -0.156), "sum"),
    ((0.096, 0.156, 0.156), "dif"),
    ((0.192, 0.156, -0.156), "gates"),
    ((0.096, 0.0, 0.0), "sum"),
])
def test_frozen_lo_rejects_a_level_off_its_peak(frozen, message):
    with pytest.raises(MeasurementError, match=message):
        mixmeas.frozen_lo(LO_PEAK, frozen)


@pytest.mark.parametrize("peak, frozen", [
    ((0.096, 0.156, 0.156), (0.096, 0.156, 0.156)),
    ((-0.096, 0.156, -0.156), (-0.096, 0.156, -0.156)),
    ((0.096, 0.156), (0.096, 0.156)),
    (LO_PEAK, (0.096, 0.156)),
    (LO_PEAK, (0.096, float("nan"), -0.156)),
])
def test_frozen_lo_rejects_bad_records(peak, frozen):
    with pytest.raises(MeasurementError):
        mixmeas.frozen_lo(peak, frozen)


# COMMAND LINE

def headroom_file(folder, bias=20e-6):
    time = grid(3e-6, 5e-9, breakpoints=[2e-6])
    write_wrdata(folder / "headroom.txt", {
        "time": time,
        "margin_sink_p": margin(time, 0.21, 2e-6),
        "margin_sink_n": margin(time, 0.18, 2e-6),
        "i(vbias)": np.full(time.size, bias),
    })


def test_cli_headroom_from_signoff_dir(tmp_path):
    headroom_file(tmp_path)
    result = run_cli("headroom", "--start", "1e-6", "--bias-column", "i(vbias)", "--bias-design", "20e-6",
                     cwd="/", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout) == pytest.approx({"sink_p_mv": 210, "sink_n_mv": 180, "worst_mv": 180},
                                                        abs=0.3)


def noise_files(folder, gain=0.5, front=(10.0, 20.0), baseband=(5.0, 5.0), temp_c=27.0, bias=50e-6,
                frozen=LO_PEAK):
    """Records whose noise factors are known: front and baseband terms for the zero and peak points."""
    write_wrdata(folder / "noise_lo.txt", {"peak": np.array(LO_PEAK), "frozen": np.array(frozen)})
    time = np.arange(0.0, 701e-9, 20e-12)
    write_wrdata(folder / "noise_conversion.txt", {
        "time": time,
        "v(rf_emf)": 20e-3 * np.sin(2 * np.pi * 2.45e9 * time),
        "v(if_p)": 0.6 + 0.5 * gain * 20e-3 * np.sin(2 * np.pi * 2e6 * time + 0.3),
        "v(if_n)": 0.6 - 0.5 * gain * 20e-3 * np.sin(2 * np.pi * 2e6 * time + 0.3),
        "ibias": np.full(time.size, bias),
    })
    source = 4 * 1.380649e-23 * (temp_c + 273.15) * 100.0
    for label, front_factor, baseband_factor in zip(("zero", "peak"), front, baseband):
        frequency = np.array([2.446e9, 2.450e9])
        write_wrdata(folder / f"noise_front_{label}.txt", {
            "frequency": frequency, "inoise_spectrum": np.full(2, math.sqrt(front_factor * source))})
        write_wrdata(folder / f"noise_if_{label}.txt", {
            "frequency": np.array([1.9e6, 2.1e6]),
            "onoise_spectrum": np.full(2, math.sqrt(baseband_factor * 2 * gain**2 * source))})


NOISE_ARGUMENTS = ["noise", "--start", "200e-9", "--bias-column", "ibias", "--bias-design", "50e-6"]


def test_cli_noise_known_factors(tmp_path):
    noise_files(tmp_path)
    result = run_cli(*NOISE_ARGUMENTS, "--temp", "27", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["nf_front_zero_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["nf_zero_db"] == pytest.approx(10 * math.log10(15), abs=0.01)
    assert figures["nf_peak_db"] == pytest.approx(10 * math.log10(25), abs=0.01)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(20), abs=0.01)
    assert figures["lo_gates_mv"] == pytest.approx(96.0, abs=0.01)
    assert figures["lo_sum_mv"] == pytest.approx(156.0, abs=0.01)
    assert figures["lo_dif_mv"] == pytest.approx(-156.0, abs=0.01)


def test_cli_noise_takes_the_temperature_from_signoff(tmp_path):
    noise_files(tmp_path, temp_c=-40.0)
    result = run_cli(*NOISE_ARGUMENTS, cwd=tmp_path, env={"SIGNOFF_TEMP": "-40"})
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["nf_dsb_db"] == pytest.approx(10 * math.log10(20), abs=0.01)


def test_noise_baseband_term_follows_the_gain(tmp_path):
    # The same IF noise with twice the gain must give a quarter of the baseband term
    noise_files(tmp_path, gain=1.0, baseband=(20.0, 20.0))
    figures = figures_from(run_cli(*NOISE_ARGUMENTS, "--temp", "27", cwd=tmp_path).stdout)
    assert figures["nf_zero_db"] == pytest.approx(10 * math.log10(30), abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "front_below_source", "dead_bias", "no_temp",
                                    "lo_missing", "lo_garbled", "quad_not_frozen"])
def test_cli_noise_failures(tmp_path, damage):
    noise_files(tmp_path, front=(0.5, 20.0) if damage == "front_below_source" else (10.0, 20.0),
                bias=1e-9 if damage == "dead_bias" else 50e-6,
                frozen=(0.096, 0.0, 0.0) if damage == "quad_not_frozen" else LO_PEAK)
    if damage == "missing":
        (tmp_path / "noise_if_peak.txt").unlink()
    if damage == "garbled":
        (tmp_path / "noise_front_peak.txt").write_text(" frequency inoise_spectrum\n 2.446e9 x\n 2.45e9 1e-9\n")
    if damage == "lo_missing":
        (tmp_path / "noise_lo.txt").unlink()
    if damage == "lo_garbled":
        (tmp_path / "noise_lo.txt").write_text(" peak frozen\n 0.096 0.096\n 0.156 --\n -0.156 -0.156\n")
    arguments = NOISE_ARGUMENTS if damage == "no_temp" else [*NOISE_ARGUMENTS, "--temp", "27"]
    assert_failed(run_cli(*arguments, cwd=tmp_path))


@pytest.mark.parametrize("arguments", [
    ["conversion", "--start", "0", "--bias-column", "i(vbias)", "--bias-design", "20e-6"],
    ["headroom", "--start", "1e-6", "--bias-column", "i(vbias)", "--bias-design", "60e-6"],
    ["headroom", "--start", "1e-6", "--bias-column", "i(vref)", "--bias-design", "20e-6"],
    ["headroom", "--start", "1e-6", "--length", "5e-6", "--bias-column", "i(vbias)", "--bias-design", "20e-6"],
    ["startup", "--bias-column", "i(vbias)", "--bias-design", "20e-6"],
])
def test_cli_failures_print_no_figure(tmp_path, arguments):
    headroom_file(tmp_path)
    assert_failed(run_cli(*arguments, cwd=tmp_path))


def test_cli_startup_that_never_settles(tmp_path):
    time, current = exponential_start(1e-6, 1e-6)
    write_wrdata(tmp_path / "startup_ramp.txt", {"time": time, "i(vbias)": current})
    write_wrdata(tmp_path / "startup_zero.txt", {"time": time, "i(vbias)": np.where(time > 29.95e-6, 0.0, current)})
    result = run_cli("startup", "--bias-column", "i(vbias)", "--bias-design", "20e-6", cwd=tmp_path)
    assert result.returncode == 0
    figures = figures_from(result.stdout)
    assert figures["started_zero"] == 0 and figures["started_ramp"] == 1
    assert figures["settle_us"] == pytest.approx(time[-1] * 1e6, rel=1e-5)
    assert "zero start" in result.stderr and "lower bound" in result.stderr


# OFFSET

def offset_columns(offset, ripple=0.03):
    time = grid(40e-9, 5e-12)
    lo = ripple * np.sin(2 * np.pi * 2.448e9 * time)
    return {
        "time": time,
        "v(if_p)": 0.6 + offset / 2 + lo,
        "v(if_n)": 0.6 - offset / 2 + 0.5 * lo,
        "i(vbias)": np.full_like(time, 20e-6),
    }


@pytest.mark.parametrize("offset", [12e-3, -7e-3])
def test_offset_mean_over_whole_lo_periods(offset):
    # 49 LO periods hold the ripple's mean at zero, so only the offset is left
    figures = mixmeas.measure_offset(offset_columns(offset), 10e-9, 49 / 2.448e9,
                                     bias_column="i(vbias)", bias_design=20e-6)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.02)


def test_offset_rejects_a_partial_lo_period():
    with pytest.raises(MeasurementError, match="whole number"):
        mixmeas.measure_offset(offset_columns(5e-3), 10e-9, 49.5 / 2.448e9,
                               bias_column="i(vbias)", bias_design=20e-6)


def test_offset_dead_bias():
    columns = offset_columns(5e-3)
    columns["i(vbias)"] = columns["i(vbias)"] * 1e-3
    with pytest.raises(MeasurementError, match="bias current"):
        mixmeas.measure_offset(columns, 10e-9, 49 / 2.448e9, bias_column="i(vbias)", bias_design=20e-6)


def test_offset_cli(tmp_path):
    write_wrdata(tmp_path / "offset.txt", offset_columns(-4e-3))
    good = run_cli("offset", "--start", "10e-9", "--length", str(49 / 2.448e9), "--bias-column", "i(vbias)",
                   "--bias-design", "20e-6", cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    assert figures_from(good.stdout)["offset_mv"] == pytest.approx(-4.0, abs=0.02)
    (tmp_path / "offset.txt").write_text("time v(if_p)\n0 0.6\n1e-9 oops\n")
    assert_failed(run_cli("offset", "--start", "10e-9", "--length", str(49 / 2.448e9), "--bias-column",
                          "i(vbias)", "--bias-design", "20e-6", cwd=tmp_path))


# LO LEAKAGE

LO_WINDOW = 98 / 2.448e9


def leakage_columns(pin_p=80e-6, pin_n=30e-6, if_dc=0.2e-3):
    """RF pins with in-phase LO tones of known amplitude over a second harmonic, and an IF offset."""
    time = grid(85e-9, 5e-12)
    phase = 2 * np.pi * 2.448e9 * time
    return {
        "time": time,
        "v(rf_p)": 0.4 + pin_p * np.sin(phase) + 1e-3 * np.cos(2 * phase),
        "v(rf_n)": 0.4 + pin_n * np.sin(phase) + 1e-3 * np.cos(2 * phase),
        "v(if_p)": 0.6 + if_dc / 2 + 0.02 * np.sin(phase),
        "v(if_n)": 0.6 - if_dc / 2 + 0.01 * np.sin(phase),
        "ibias": np.full_like(time, 50e-6),
    }


def test_leakage_known_tones():
    figures = mixmeas.measure_leakage(leakage_columns(), 40e-9, LO_WINDOW, bias_column="ibias",
                                      bias_design=50e-6)
    assert figures["lo_rf_uv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["lo_rf_p_uv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["lo_rf_n_uv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["lo_rf_cm_uv"] == pytest.approx(55.0, rel=1e-3)
    assert figures["if_dc_mv"] == pytest.approx(0.2, abs=1e-3)

    # 50 uV peak across 100 ohm, 80 uV across 50 ohm
    assert figures["lo_rf_dbm"] == pytest.approx(-79.03, abs=0.01)
    assert figures["lo_rf_p_dbm"] == pytest.approx(-71.94, abs=0.01)


def test_leakage_refuses_a_partial_period_and_a_dead_bias():
    with pytest.raises(MeasurementError, match="whole number"):
        mixmeas.measure_leakage(leakage_columns(), 40e-9, 97.5 / 2.448e9, bias_column="ibias",
                                bias_design=50e-6)
    columns = leakage_columns()
    columns["ibias"] = columns["ibias"] / 3
    with pytest.raises(mixmeas.BiasOutOfRange):
        mixmeas.measure_leakage(columns, 40e-9, LO_WINDOW, bias_column="ibias", bias_design=50e-6)


def test_leakage_cli(tmp_path):
    arguments = ["leakage", "--bias-column", "ibias", "--bias-design", "50e-6", "--start", "40e-9",
                 "--length", str(LO_WINDOW)]
    write_wrdata(tmp_path / "lo_leakage.txt", leakage_columns())
    good = run_cli(*arguments, cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    assert figures_from(good.stdout)["lo_rf_uv"] == pytest.approx(50.0, rel=1e-3)

    columns = leakage_columns()
    del columns["v(rf_n)"]
    write_wrdata(tmp_path / "lo_leakage.txt", columns)
    assert_failed(run_cli(*arguments, cwd=tmp_path))
    (tmp_path / "lo_leakage.txt").write_text(
        " time v(rf_p) v(rf_n) v(if_p) v(if_n) ibias\n 0 0 0 0 0 5e-5\n 1e-9 0 0 nan 0 5e-5\n")
    assert_failed(run_cli(*arguments, cwd=tmp_path))
    (tmp_path / "lo_leakage.txt").unlink()
    assert_failed(run_cli(*arguments, cwd=tmp_path))


# STANDBY

def standby_columns(current, ripple=1e-3):
    time = grid(30e-9, 5e-12)
    return {
        "time": time,
        "i(vdd)": -(current + ripple * np.sin(2 * np.pi * 2.448e9 * time)),
        "ibias": np.full_like(time, 1e-12),
    }


@pytest.mark.parametrize("current", [2e-6, 0.3e-6])
def test_standby_mean_over_whole_lo_periods(current):
    # the LO ripple is a thousand times the leakage and must cancel
    figures = mixmeas.measure_standby(standby_columns(current), 8e-9, 49 / 2.448e9, bias_column="ibias")
    assert figures["standby_ua"] == pytest.approx(current * 1e6, rel=0.02)
    assert figures["bias_off_ua"] == pytest.approx(1e-6)


def test_standby_rejects_a_partial_lo_period():
    with pytest.raises(MeasurementError, match="whole number"):
        mixmeas.measure_standby(standby_columns(1e-6), 8e-9, 48.5 / 2.448e9, bias_column="ibias")


def test_standby_cli(tmp_path):
    write_wrdata(tmp_path / "standby.txt", standby_columns(0.5e-6))
    arguments = ["standby", "--bias-column", "ibias", "--start", "8e-9", "--length", str(49 / 2.448e9)]
    good = run_cli(*arguments, cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    assert figures_from(good.stdout)["standby_ua"] == pytest.approx(0.5, rel=0.02)
    (tmp_path / "standby.txt").write_text(" time i(vdd) ibias\n 0 1e-6 0\n 1e-9 x 0\n")
    assert_failed(run_cli(*arguments, cwd=tmp_path))
    (tmp_path / "standby.txt").unlink()
    assert_failed(run_cli(*arguments, cwd=tmp_path))


# WAKE

FALL = 0.5e-6


def pd_trace(time, edges, high=1.2, edge=1e-9):
    """Logic level that starts high and changes at each edge time, with linear edges."""
    level = np.full_like(time, high)
    state = high
    for when in edges:
        target = 0.0 if state > 0 else high
        ramp = np.clip((time - when) / edge, 0.0, 1.0)
        level = np.where(time >= when, state + (target - state) * ramp, level)
        state = target
    return level


def wake_columns(taus, bias_final=50e-6, stop=30e-6):
    """Bias nodes that rise from zero with time constants taus after pd falls."""
    time = grid(stop, 20e-9, breakpoints=(FALL, FALL + 1e-9))
    after = np.clip(time - FALL, 0.0, None)
    columns = {"time": time, "pd": pd_trace(time, [FALL])}
    columns["ibias"] = bias_final * (1.0 - np.exp(-after / 20e-9))
    for number, tau in enumerate(taus):
        columns[f"node_{number}"] = 0.5 * (1.0 - np.exp(-after / tau))
    return columns


def test_logic_edges_are_interpolated():
    time = np.linspace(0.0, 10e-6, 10001)
    falls, rises = mixmeas.logic_edges(time, pd_trace(time, [1e-6, 4e-6, 6e-6], edge=2e-9))
    assert falls == pytest.approx([1e-6 + 1e-9, 6e-6 + 1e-9], abs=1e-12)
    assert rises == pytest.approx([4e-6 + 1e-9], abs=1e-12)


@pytest.mark.parametrize("taus, slowest", [((0.3e-6, 0.1e-6), 0), ((0.1e-6, 0.3e-6), 1)])
def test_wake_is_the_slowest_node(taus, slowest):
    # a rise from zero enters its 1 % band after tau ln(100)
    figures = mixmeas.measure_wake(wake_columns(taus), bias_column="ibias", bias_design=50e-6)
    expected = taus[slowest] * math.log(100.0) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=0.02)
    assert figures[f"wake_node_{slowest}_us"] == figures["wake_us"]
    assert figures["woke"] == 1
    assert figures["bias_ua"] == pytest.approx(50.0, rel=1e-3)


def test_wake_falling_node():
    columns = wake_columns((0.1e-6,))
    columns["node_0"] = 1.2 - 0.7 * columns["node_0"] / 0.5
    figures = mixmeas.measure_wake(columns, bias_column="ibias", bias_design=50e-6)
    # 0.7 V of fall must end inside 5 mV, 1 % of its 0.5 V final value
    assert figures["wake_us"] == pytest.approx(0.1 * math.log(0.7 / 0.005), rel=0.02)


@pytest.mark.parametrize("damage", ["dead_bias", "slow_node"])
def test_wake_that_never_settles_gets_the_record_length(damage):
    columns = wake_columns((0.1e-6,), bias_final=5e-6 if damage == "dead_bias" else 50e-6)
    if damage == "slow_node":
        columns["node_0"] = columns["time"] * 1e4
    notes = []
    figures = mixmeas.measure_wake(columns, bias_column="ibias", bias_design=50e-6, notes=notes)
    assert figures["woke"] == 0
    assert figures["wake_us"] == pytest.approx((columns["time"][-1] - FALL - 1e-9 / 2) * 1e6, rel=1e-4)
    assert notes and "lower bound" in notes[0]


def test_wake_needs_pd_and_nodes():
    columns = wake_columns((0.1e-6,))
    with pytest.raises(MeasurementError, match="no column 'pd'"):
        mixmeas.measure_wake({key: value for key, value in columns.items() if key != "pd"},
                             bias_column="ibias", bias_design=50e-6)
    with pytest.raises(MeasurementError, match="no bias node"):
        mixmeas.measure_wake({key: value for key, value in columns.items() if key != "node_0"},
                             bias_column="ibias", bias_design=50e-6)
    stuck = dict(columns, pd=np.full_like(columns["time"], 1.2))
    with pytest.raises(MeasurementError, match="never falls"):
        mixmeas.measure_wake(stuck, bias_column="ibias", bias_design=50e-6)


def test_wake_cli(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns((0.2e-6, 0.1e-6)))
    arguments = ["wake", "--bias-column", "ibias", "--bias-design", "50e-6"]
    good = run_cli(*arguments, cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    assert figures_from(good.stdout)["wake_us"] == pytest.approx(0.2 * math.log(100.0), rel=0.02)
    (tmp_path / "wake.txt").write_text(" time pd ibias\n 0 1.2 0\n 1e-9 1.2 nan\n")
    assert_failed(run_cli(*arguments, cwd=tmp_path))


# POWER-DOWN TOGGLE

TOGGLE_FALLS = (0.5e-6, 5.5e-6, 10.5e-6)
TOGGLE_RF = 50e6
TOGGLE_IF = 2e6


def toggle_columns(if_amplitudes, rf_amplitude=0.01):
    """Three wakes of 4 us, each with its own IF amplitude once awake, and 2 uA while off."""
    edges = []
    for fall in TOGGLE_FALLS:
        edges += [fall, fall + 4e-6]
    edges = edges[:-1]
    time = grid(14.5e-6, 1e-9, breakpoints=edges)
    pd = pd_trace(time, edges, edge=20e-9)
    on = pd < 0.6
    rf = rf_amplitude * np.sin(2 * np.pi * TOGGLE_RF * time)
    gain = np.zeros_like(time)
    for fall, amplitude in zip(TOGGLE_FALLS, if_amplitudes):
        gain = np.where((time > fall) & (time < fall + 4e-6), amplitude, gain)
    output = gain * np.sin(2 * np.pi * TOGGLE_IF * time)
    return {
        "time": time, "pd": pd, "v(rf_p)": rf / 2, "v(rf_n)": -rf / 2,
        "v(if_p)": 0.6 + output / 2, "v(if_n)": 0.6 - output / 2,
        # the bias collapses once pd passes a third of its level, before the half-level edge
        "i(vdd)": -np.where(on, 3.5e-3, 2e-6), "ibias": np.where(pd < 0.4, 50e-6, 1e-12),
    }


def measure_toggle(columns):
    return mixmeas.measure_toggle(columns, rf_freq=TOGGLE_RF, if_freq=TOGGLE_IF, lo_freq=490e6,
                                  bias_column="ibias", bias_design=50e-6)


def test_toggle_known_gains():
    figures = measure_toggle(toggle_columns((0.01, 0.01 * 10 ** (0.2 / 20), 0.01)))
    assert figures["wakes"] == 3
    assert figures["gain_late_1_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_early_2_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["standby_2_ua"] == pytest.approx(2.0, rel=0.01)
    assert "standby_1_ua" not in figures
    assert figures["settle_us"] < 0.01


def test_toggle_refuses_a_dead_wake_and_a_short_one():
    columns = toggle_columns((0.01, 0.01, 0.01))
    columns["ibias"] = np.where(columns["time"] > 10e-6, 1e-9, columns["ibias"])
    with pytest.raises(MeasurementError, match="bias current"):
        measure_toggle(columns)
    with pytest.raises(MeasurementError, match="shorter than its late window"):
        mixmeas.measure_toggle(toggle_columns((0.01, 0.01, 0.01)), late=3.6e-6, rf_freq=TOGGLE_RF,
                               if_freq=TOGGLE_IF, lo_freq=490e6, bias_column="ibias", bias_design=50e-6)
# BIAS CELL ALONE

def bias_start(final=30e-6, constant=0.2e-6, stop=5e-6, ripple=0.0):
    time = grid(stop, 5e-9, breakpoints=[4e-6, 5e-6])
    current = final * (1 - np.exp(-time / constant)) + ripple * np.sin(2 * np.pi * 3e6 * time)
    return {"time": time, "ibias": current}


def test_bias_current_is_the_mean_of_the_tail():
    figures = mixmeas.measure_bias(bias_start(ripple=0.1e-6), bias_column="ibias")
    assert figures == {"bias_ua": pytest.approx(30.0, abs=0.02)}


def test_bias_current_outside_the_window_is_still_a_figure():
    # The rows on this figure hold the window, so a low sample must fail there
    assert mixmeas.measure_bias(bias_start(final=18e-6), bias_column="ibias")["bias_ua"] == pytest.approx(18.0,
                                                                                                          abs=1e-3)


def test_bias_current_sign():
    columns = bias_start()
    columns["ibias"] = -columns["ibias"]
    assert mixmeas.measure_bias(columns, bias_column="ibias", bias_sign=-1)["bias_ua"] == pytest.approx(30.0,
                                                                                                        abs=1e-3)


@pytest.mark.parametrize("columns, options, message", [
    (bias_start(constant=2e-6), {}, "moves by"),
    (bias_start(ripple=1e-6), {}, "moves by"),
    (bias_start(), {"tail": 3e-6}, "half"),
    (bias_start(), {"tail": 0.0}, "not positive"),
    (bias_start(), {"tolerance": -0.01}, "tolerance"),
])
def test_bias_current_refuses_an_unsettled_or_short_record(columns, options, message):
    with pytest.raises(MeasurementError, match=message):
        mixmeas.measure_bias(columns, bias_column="ibias", **options)


def test_bias_cli_reads_columns_in_either_order(tmp_path):
    columns = bias_start()
    for order in (["time", "ibias"], ["ibias", "time"]):
        write_wrdata(tmp_path / "bias.txt", {name: columns[name] for name in order})
        result = run_cli("bias", "--bias-column", "ibias", cwd=tmp_path)
        assert result.returncode == 0, result.stderr
        assert figures_from(result.stdout) == pytest.approx({"bias_ua": 30.0}, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column", "backwards", "empty"])
def test_bias_cli_failures(tmp_path, damage):
    columns = bias_start()
    if damage == "backwards":
        columns = {name: values[::-1] for name, values in columns.items()}
    if damage == "no_column":
        columns = {"time": columns["time"], "v(n1)": columns["ibias"]}
    write_wrdata(tmp_path / "bias.txt", columns)
    if damage == "missing":
        (tmp_path / "bias.txt").unlink()
    if damage == "garbled":
        (tmp_path / "bias.txt").write_text(" time ibias\n 0 0\n 1e-6 3e-5\n 2e-6 3.0e-5x\n")
    if damage == "empty":
        (tmp_path / "bias.txt").write_text("")
    assert_failed(run_cli("bias", "--bias-column", "ibias", cwd=tmp_path))
