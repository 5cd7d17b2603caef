#!/usr/bin/env python3

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import mixmeas  # noqa: E402

SCRATCH = Path("build/rc")
LINKED = ("design", "netlist", "layout", "model")
COPIED = ("build/netlist", "build/gds", "build/extracted")  # the benches' fixtures read the extracted blocks
CORNER = "tt"
CASES = ("c", "rc")
CORES = 3

# Magic cannot extract the IF buffer's isolbox, and the bias keeps its merged
# netlist beside it, so its reference probe still reads in the conversion deck.
MIXER_CELLS = ("input_port", "summing_stage", "interstage", "squaring_stage")

RUNS = (  # configuration, bench, cells on Magic's netlists (None: every cell), longest first
    ("signoff/quevix.toml", "conversion", MIXER_CELLS),
    ("signoff/sweeps/stage_dc.toml", "stage_dc", None),
    ("signoff/summing_stage.toml", "stage1", None),
    ("signoff/squaring_stage.toml", "quad", None),
    ("signoff/input_port.toml", "return_loss", None),
)

FIGURES = (  # bench, figure, kind of difference, bar (None: recorded only)
    ("stage_dc", "summing_supply_ma", "current", 1.0),
    ("stage_dc", "squaring_supply_ma", "current", 1.0),
    ("stage1", "stage1_gain_db", "db", 0.1),
    ("quad", "quad_slope", "ratio", 0.1),
    ("conversion", "rf_pins_mv", "ratio", None),
    ("conversion", "lo_pins_mv", "ratio", None),
    ("conversion", "gain_db", "db", 0.3),
    ("return_loss", "return_loss_db", "db", None),
)

PIN_TONES = (  # figure, pins, tone in Hz
    ("rf_pins_mv", ("rf_p", "rf_n"), 2.45e9),
    ("lo_pins_mv", ("lo_p", "lo_n"), 2.448e9),
)
RECORD = "conversion.txt"

# The whole mixer with wiring resistance runs for about 31 minutes, past the
# sign-off command's default time-out of 30, so every scratch bench gets this
# one in place of its own.
RUN_MINUTES = 120


class RunError(Exception):
    pass


# SCRATCH CONFIGURATIONS

DROPPED = ("[[spec]]", "[[fault]]", "[[goal]]")
VIEW = re.compile(r"\s*(?:extracted|parasitics)\s*=")


def sections(text):
    """Lines grouped under their table headers; the first group has no header."""
    groups = [[]]
    for line in text.splitlines():
        if line.strip().startswith("["):
            groups.append([])
        groups[-1].append(line)
    return groups


def cell_name(lines):
    for line in lines:
        match = re.match(r'\s*name\s*=\s*"([^"]*)"', line)
        if match:
            return match.group(1)
    return None


def scratch_config(text, parasitics, cells=None):
    """The configuration with Magic's extraction for the cells named (every cell where None).

    Returns the text and the set of cells switched, where "library" stands
    for the [library] table. Rows, goals and faults are dropped, so that the
    exit status of signoff sim says only whether a run failed.
    """
    kept, switched = [], set()
    for lines in sections(text):
        header = lines[0].strip() if lines else ""
        if header in DROPPED:
            continue
        name = cell_name(lines) if header == "[[cell]]" else None
        if header == "[library]" and cells is None or header == "[[cell]]" and (cells is None or name in cells):
            lines = [lines[0], f'parasitics = "{parasitics}"', *(line for line in lines[1:] if not VIEW.match(line))]
            switched.add(name or "library")
        if header == "[[bench]]":
            lines = [lines[0], f"minutes = {RUN_MINUTES}",
                     *(line for line in lines[1:] if not re.match(r"\s*minutes\s*=", line))]
        kept.extend(lines)
    return "\n".join(kept) + "\n", switched


def included(text):
    paths = tomllib.loads(text).get("include", [])
    return [paths] if isinstance(paths, str) else list(paths)


def write_configs(root, config, parasitics, cells=None):
    """Write the scratch copy of a configuration and of every file it includes."""
    pending, switched = [config], set()
    while pending:
        path = pending.pop()
        text = Path(path).read_text()
        scratch, found = scratch_config(text, parasitics, cells)
        target = root / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(scratch)
        switched |= found
        pending += included(text)
    if cells is None and not switched:
        raise RunError(f"{config}: no [library] or [[cell]] table, so no drawn cell to extract")
    if missing := sorted(set(cells or ()) - switched):
        raise RunError(f"{config}: no [[cell]] for {', '.join(missing)}")


# SCRATCH DECKS

# Magic's netlists keep no schematic device names, so a deck's probes of a
# device inside a cell that Magic extracts, and the lines that use what they
# read, are left out of the scratch copies of the decks.
DRAWN_PROBE = re.compile(r"@\w\.(?:\w+\.)*(?:xsum|xsq|xrf|xlo|xint)\.", re.IGNORECASE)


def without_drawn_probes(text):
    dropped, kept = set(), []
    for line in text.splitlines():
        words = set(re.findall(r"\w+", line))
        if DRAWN_PROBE.search(line) or words & dropped:
            match = re.match(r"\s*let\s+(\w+)", line)
            if match:
                dropped.add(match.group(1))
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def with_lo_pins(text, record=RECORD):
    """The conversion deck with the LO pins saved and written beside the RF pins."""
    lines, saves, writes = [], 0, 0
    for line in text.splitlines():
        saving = bool(re.match(r"\s*save\s", line, re.IGNORECASE)) and "v(rf_p)" in line.lower()
        writing = bool(re.match(rf"\s*wrdata\s+{re.escape(record)}\s", line, re.IGNORECASE))
        if saving or writing:
            line += " v(lo_p) v(lo_n)"
        saves += saving
        writes += writing
        lines.append(line)
    if (saves, writes) != (1, 1):
        raise RunError(f"the conversion deck has {saves} saves of v(rf_p) and {writes} lines 'wrdata {record}', "
                       "not one of each")
    return "\n".join(lines) + "\n"


DECK_EDITS = {"conversion.sp": with_lo_pins}


def prepare(root, parasitics):
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)

    # project folders
    for name in LINKED:
        (root / name).symlink_to(Path(*[".."] * len(root.parts), name))
    for name in COPIED:
        if not Path(name).is_dir():
            raise RunError(f"{name} is missing (make netlist layout extract)")
        shutil.copytree(name, root / name)

    # decks
    (root / "bench").mkdir()
    for deck in Path("bench").iterdir():
        if deck.suffix == ".sp":
            text = without_drawn_probes(deck.read_text())
            edit = DECK_EDITS.get(deck.name)
            (root / "bench" / deck.name).write_text(edit(text) if edit else text)
        elif deck.is_file():
            shutil.copy(deck, root / "bench" / deck.name)

    for config, _, cells in RUNS:
        write_configs(root, config, parasitics, cells)


# RUNS

def summary_figures(stdout, bench, corner=CORNER):
    """Figures of the summary line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    lines = [line for line in stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise RunError(f"{bench}: expected one summary line for {corner}, found {len(lines)}")
    figures = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", lines[0]):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def post_window(config_text, bench):
    """Start and length of the measuring window in a bench's post command."""
    for entry in tomllib.loads(config_text).get("bench", []):
        if entry.get("name") == bench:
            words = dict(re.findall(r"--(start|length)\s+(\S+)", entry.get("post", "")))
            if len(words) == 2:
                return float(words["start"]), float(words["length"])
    raise RunError(f"no --start and --length in the post command of bench {bench}")


def pin_amplitudes(columns, start, length, source=RECORD):
    """Differential peak amplitude in mV of each tone at the mixer's pins."""
    figures = {}
    try:
        time_points = mixmeas.column(columns, "time", source)
        for figure, (positive, negative), tone in PIN_TONES:
            pins = mixmeas.column(columns, f"v({positive})", source) - mixmeas.column(columns, f"v({negative})", source)
            figures[figure] = 1e3 * mixmeas.tone_amplitude(time_points, pins, tone, start, length)
    except mixmeas.MeasurementError as error:
        raise RunError(str(error)) from None
    return figures


def pin_figures(root, bench):
    records = sorted((root / "build/signoff" / bench / "spec" / bench).glob(f"*/{RECORD}"))
    if len(records) != 1:
        raise RunError(f"{root}: expected one {RECORD} of bench {bench}, found {len(records)}")
    try:
        columns = mixmeas.read_wrdata(records[0])
    except mixmeas.MeasurementError as error:
        raise RunError(str(error)) from None
    config = next(config for config, name, _ in RUNS if name == bench)
    return pin_amplitudes(columns, *post_window((root / config).read_text(), bench), source=str(records[0]))


PRINTING = threading.Lock()


def simulate(root, config, bench):
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "-j", "1", "--out", f"build/signoff/{bench}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    with PRINTING:
        print(f"[{root}] {' '.join(command)}")
        print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0:
        raise RunError(f"{root}: signoff sim {bench} exited with {result.returncode}")
    figures = summary_figures(result.stdout, bench)
    if bench == "conversion":
        figures |= pin_figures(root, bench)
    return figures


def run_one(case, config, bench):
    """Figures of one run, or None, with the wall time and what went wrong."""
    started = time.monotonic()
    try:
        figures, error = simulate(SCRATCH / case, config, bench), ""
    except (RunError, OSError) as failure:
        figures, error = None, str(failure)
    return figures, time.monotonic() - started, error


# COMPARISON

def difference(kind, c_only, with_rc, bar=None):
    """Difference text and whether it meets its bar (None where there is none)."""
    if kind == "db":
        change = with_rc - c_only
        return f"{change:+.3f} dB", None if bar is None else abs(change) <= bar
    if not (c_only > 0 and with_rc > 0):
        raise RunError(f"cannot compare {with_rc:.5g} with {c_only:.5g}: both must be positive")
    percent = 100.0 * (with_rc / c_only - 1.0)
    if kind == "current":
        return f"{percent:+.2f} %", None if bar is None else abs(percent) <= bar
    change = 20.0 * math.log10(with_rc / c_only)
    return f"{percent:+.2f} % ({change:+.3f} dB)", None if bar is None else abs(change) <= bar


def compare(results):
    """Table rows, the count of missed bars and the figures missing; results maps each case to {bench: figures}."""
    rows, missed, missing = [], 0, []
    for bench, figure, kind, bar in FIGURES:
        values = [(results[case].get(bench) or {}).get(figure) for case in CASES]
        shown = ["none" if value is None else f"{value:.5g}" for value in values]
        limit = "" if bar is None else f"{bar:g} {'%' if kind == 'current' else 'dB'}"
        if None in values:
            missing += [f"{figure} of the {case} run of {bench}" for case, value in zip(CASES, values) if value is None]
            rows.append((bench, figure, *shown, "", limit, "missing"))
            continue
        text, met = difference(kind, *values, bar)
        verdict = "recorded" if met is None else "met" if met else "missed"
        missed += met is False
        rows.append((bench, figure, *shown, text, limit, verdict))
    return rows, missed, missing


def print_table(header, rows):
    widths = [max(len(row[index]) for row in (header, *rows)) for index in range(len(header))]
    for row in (header, *rows):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Simulate the drawn stages and the whole mixer on Magic's netlists at tt, capacitance only "
                    f"and with wiring resistance, in scratch roots under {SCRATCH}. Exits 1 where a figure "
                    "misses its bar and 2 where a run fails or a figure is missing.")
    parser.parse_args(argv)

    try:
        for case in CASES:
            prepare(SCRATCH / case, case)
    except (RunError, OSError) as error:
        print(f"rc_stages: {error}", file=sys.stderr)
        return 2

    # The two whole-mixer runs go first, as they take the longest.
    jobs = [(case, config, bench) for config, bench, _ in RUNS for case in reversed(CASES)]
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        outcomes = list(pool.map(lambda job: run_one(*job), jobs))

    print()
    print(f"Runs at {CORNER}, one ngspice each, at most {CORES} at a time")
    runs = [(case, config, bench, f"{seconds:.0f} s", "failed: " + error if error else "done")
            for (case, config, bench), (_, seconds, error) in zip(jobs, outcomes)]
    print_table(("case", "configuration", "bench", "wall time", "result"), runs)
    failed = sum(figures is None for figures, _, _ in outcomes)

    results = {case: {} for case in CASES}
    for (case, _, bench), (figures, _, _) in zip(jobs, outcomes):
        results[case][bench] = figures
    try:
        rows, missed, missing = compare(results)
    except RunError as error:
        print(f"rc_stages: {error}", file=sys.stderr)
        return 2

    print()
    print(f"Magic's netlists, finger by finger, at {CORNER}. In the whole mixer the bias and the IF buffer keep")
    print("their merged netlists. Magic's netlists read the conversion gain about 1.17 dB below the merged")
    print("ones, so only the difference counts. Pin amplitudes are differential peaks at the DUT pins,")
    print("RF at 2.45 GHz and LO at 2.448 GHz.")
    print_table(("bench", "figure", "C only", "RC", "RC - C", "bar", ""), rows)
    if failed or missing:
        for figure in missing:
            print(f"rc_stages: no {figure}", file=sys.stderr)
        print(f"rc_stages: {failed} of {len(jobs)} runs failed", file=sys.stderr)
        return 2
    if missed:
        print(f"rc_stages: {missed} of {sum(bar is not None for *_, bar in FIGURES)} figures miss their bar",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
