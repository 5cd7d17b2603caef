import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "quevix_mixer.sv"
KNOWN_ANSWER = ROOT / "model" / "quevix_mixer_tb.sv"
RECORD = ROOT / "model" / "record_tb.sv"
CASES = Path(__file__).resolve().parent / "cases" / "model"

PLANTED = ("product_sign", "gain_doubled", "rf_lo_swapped", "offset_missing", "pole_doubled",
           "limit_missing", "pd_ignored", "wake_missing")
CHECKS = 14  # check lines printed by quevix_mixer_tb
CHECK_LINE = re.compile(r"(PASS|FAIL) [^:]+: \S+, expected \S+, tolerance \S+")
SUMMARY = re.compile(r"quevix_mixer_tb: (\d+) checks, (\d+) failed")
ECHO = re.compile(r"([A-Z0-9_]+)=(\S+)")
TIMEOUT = 300  # s, for one compile or one run


# HELPERS

def tool(name):
    """Path of a tool; a missing tool fails the test instead of skipping it."""
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def compile_bench(output, sources, top_parameters=None, top="record_tb"):
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(output)]
    for name, value in (top_parameters or {}).items():
        command += ["-P", f"{top}.{name}={value!r}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    # iverilog returns 0 after rejecting a -P value, so its messages count as a failure
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
    return output


def run(compiled, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], capture_output=True,
                          text=True, timeout=TIMEOUT)


def check_lines(stdout):
    """PASS and FAIL lines of the known-answer bench; a line that does not parse is an error."""
    lines = [line for line in stdout.splitlines() if line.startswith(("PASS", "FAIL"))]
    for line in lines:
        assert CHECK_LINE.fullmatch(line), f"unparsed check line: {line}"
    return lines


def summary(stdout):
    found = [SUMMARY.fullmatch(line) for line in stdout.splitlines()]
    found = [match for match in found if match]
    assert len(found) == 1, stdout
    return int(found[0].group(1)), int(found[0].group(2))


def patched_model(patch_file, folder):
    (folder / "model").mkdir(parents=True)
    copy = folder / "model" / "quevix_mixer.sv"
    shutil.copyfile(MODEL, copy)
    result = subprocess.run([tool("patch"), "--batch", "--forward", "-p1", "-d", str(folder),
                             "-i", str(patch_file)], capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not list(folder.rglob("*.rej")), "patch left rejects"
    assert copy.read_text() != MODEL.read_text(), f"{patch_file.name} changed nothing"
    return copy


def read_record(path):
    """Header and rows of a record_tb file; a garbled line is an error."""
    lines = path.read_text().splitlines()
    assert lines and lines[0] == "time if_out", lines[:1]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        assert len(fields) == 2, f"line {number}: {line!r}"
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    assert table.ndim == 2 and len(table) >= 2
    assert np.all(np.isfinite(table))
    return table[:, 0], table[:, 1]


def tone_amplitude(values, step, freq, start, periods):
    """Amplitude at freq by quadrature correlation over whole periods of uniform samples."""
    per_period = 1.0 / (freq * step)
    assert abs(per_period - round(per_period)) < 1e-9, "not a whole number of samples a period"
    first = round(start / step)
    count = round(periods * per_period)
    assert first + count <= len(values), "record too short for the window"
    window = values[first:first + count]
    phase = 2 * np.pi * freq * step * np.arange(first, first + count)
    return 2 * math.hypot(np.sum(window * np.cos(phase)), np.sum(window * np.sin(phase))) / count


# KNOWN ANSWERS

@pytest.fixture(scope="module")
def known_answer_run(tmp_path_factory):
    compiled = compile_bench(tmp_path_factory.mktemp("model") / "quevix_mixer_tb.vvp",
                             [MODEL, KNOWN_ANSWER])
    return run(compiled)


def test_known_answer_bench_passes(known_answer_run):
    result = known_answer_run
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    lines = check_lines(result.stdout)
    assert len(lines) == CHECKS and all(line.startswith("PASS") for line in lines), output
    assert summary(result.stdout) == (CHECKS, 0)
    assert not re.search(r"SORRY|ERROR|FATAL|error", output), output


def test_every_planted_bug_has_a_patch():
    assert sorted(path.stem for path in CASES.glob("*.patch")) == sorted(PLANTED)


@pytest.mark.parametrize("bug", PLANTED)
def test_patch_says_it_is_a_test_bug(bug):
    text = (CASES / f"{bug}.patch").read_text()
    header = text.split("\n--- ", 1)[0]
    assert header.startswith("Deliberate test bug: ") and len(header.strip()) > 40, header


@pytest.mark.parametrize("bug", PLANTED)
def test_known_answer_bench_fails_on_planted_bug(bug, tmp_path):
    model = patched_model(CASES / f"{bug}.patch", tmp_path)
    result = run(compile_bench(tmp_path / "quevix_mixer_tb.vvp", [model, KNOWN_ANSWER]))
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    # the bench ran to its end and a check, not a crash, failed
    lines = check_lines(result.stdout)
    failed = sum(line.startswith("FAIL") for line in lines)
    assert len(lines) == CHECKS and failed > 0, output
    assert summary(result.stdout) == (CHECKS, failed)
    assert "FATAL" in output


# RECORD BENCH

CONVERSION = {
    "GAIN": 1.5, "C3": 0.0, "OFFSET": 1.234e-3, "POLE_HZ": 1e12, "T_WAKE_NS": 3.0, "STEP_PS": 1.0,
    "RF1_HZ": 2.45e9, "RF1_V": 0.02, "RF2_HZ": 2.451e9, "RF2_V": 0.0,
    "LO_HZ": 2.448e9, "LO_V": 0.3, "STOP_NS": 600.0, "SAMPLE_PS": 100.0,
}


@pytest.fixture(scope="module")
def record_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("record")
    return compile_bench(folder / "record_tb.vvp", [MODEL, RECORD], CONVERSION)


def test_record_conversion_amplitude(record_bench, tmp_path):
    out = tmp_path / "conversion.txt"
    result = run(record_bench, f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    # the bench echoes its parameters, so an override that did not take shows here
    echoed = dict(ECHO.findall(result.stdout))
    for name, value in CONVERSION.items():
        assert float(echoed[name]) == pytest.approx(value, rel=1e-9), name

    time, if_out = read_record(out)
    step = CONVERSION["SAMPLE_PS"] * 1e-12
    rows = round(CONVERSION["STOP_NS"] * 1e-9 / step) + 1
    assert len(time) == rows
    # %.9e keeps ten digits, so the printed times sit within half a unit of the tenth
    np.testing.assert_allclose(time, step * np.arange(rows), rtol=5e-10, atol=1e-21)
    assert np.all(np.diff(time) > 0.0)

    intermediate = CONVERSION["RF1_HZ"] - CONVERSION["LO_HZ"]
    pole = 1.0 / math.hypot(1.0, intermediate / CONVERSION["POLE_HZ"])
    expected = CONVERSION["GAIN"] * CONVERSION["RF1_V"] * CONVERSION["LO_V"] / 2 * pole
    amplitude = tone_amplitude(if_out, step, intermediate, 100e-9, 1)
    assert amplitude == pytest.approx(expected, rel=0.005)
    # the mean over the same whole period is the offset
    window = if_out[round(100e-9 / step):round(600e-9 / step)]
    assert np.mean(window) == pytest.approx(CONVERSION["OFFSET"], abs=1e-7)

    # pd is held low from time zero, so the record does not wait out the wake time
    awake = if_out[1:round(CONVERSION["T_WAKE_NS"] * 1e-9 / step)]
    assert if_out[0] == pytest.approx(CONVERSION["OFFSET"], rel=1e-9)
    assert np.max(np.abs(awake)) > 1e-3


@pytest.mark.parametrize("plusargs", [(), ("+out=",)])
def test_record_without_out_fails(record_bench, tmp_path, plusargs):
    result = run(record_bench, *plusargs)
    assert result.returncode != 0
    assert "+out=PATH is required" in result.stdout + result.stderr


def test_record_into_a_missing_folder_fails(record_bench, tmp_path):
    result = run(record_bench, f"+out={tmp_path / 'absent' / 'record.txt'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("change, message", [
    ({"STEP_PS": 50.0}, "fewer than 10 steps"),
    ({"SAMPLE_PS": 100.0005}, "whole numbers of fs"),
    ({"STOP_NS": 0.0}, "must be positive"),
    ({"T_WAKE_NS": -1.0}, "must not be negative"),
])
def test_record_rejects_bad_parameters(tmp_path, change, message):
    compiled = compile_bench(tmp_path / "record_tb.vvp", [MODEL, RECORD],
                             dict(CONVERSION, **change))
    out = tmp_path / "record.txt"
    result = run(compiled, f"+out={out}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not out.exists()
