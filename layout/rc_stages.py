#!/usr/bin/env python3

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRATCH = Path("build/rc")
LINKED = ("design", "netlist", "layout", "model")
COPIED = ("build/netlist", "build/gds", "build/extracted")  # the benches' fixtures read the extracted blocks
CORNER = "tt"

RUNS = (  # configuration, bench
    ("signoff/sweeps/stage_dc.toml", "stage_dc"),
    ("signoff/summing_stage.toml", "stage1"),
    ("signoff/squaring_stage.toml", "quad"),
)

FIGURES = (  # figure, bench, kind of difference
    ("summing_supply_ma", "stage_dc", "current"),
    ("squaring_supply_ma", "stage_dc", "current"),
    ("stage1_gain_db", "stage1", "gain"),
    ("quad_slope", "quad", "slope"),
)

CURRENT_BAR_PCT = 1.0
ROW_BAR_DB = 0.1


class RunError(Exception):
    pass


# SCRATCH ROOTS

def scratch_config(text, parasitics, source="configuration"):
    """The configuration with Magic's extraction in place of every extracted netlist, and no rows or faults.

    The rows are dropped so that the exit status of signoff sim says only
    whether a run failed.
    """
    lines, dropping, replaced = [], False, 0
    for line in text.splitlines():
        header = line.strip()
        if header.startswith("["):
            dropping = header in ("[[spec]]", "[[fault]]")
        if dropping:
            continue
        if re.match(r"\s*extracted\s*=", line):
            line = f'parasitics = "{parasitics}"'
            replaced += 1
        lines.append(line)
    if not replaced:
        raise RunError(f"{source}: no 'extracted =' line, so no drawn cell to extract")
    return "\n".join(lines) + "\n"


# Magic's netlists keep no schematic device names, so a deck's probes of a
# device inside a drawn stage, and the lines that use what they read, are
# left out of the scratch copies of the decks.
DRAWN_PROBE = re.compile(r"@\w\.(?:\w+\.)*(?:xsum|xsq)\.", re.IGNORECASE)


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
    (root / "bench").mkdir()
    for deck in Path("bench").iterdir():
        if deck.suffix == ".sp":
            (root / "bench" / deck.name).write_text(without_drawn_probes(deck.read_text()))
        elif deck.is_file():
            shutil.copy(deck, root / "bench" / deck.name)

    for config, _ in RUNS:
        target = root / config
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(scratch_config(Path(config).read_text(), parasitics, config))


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


def simulate(root, config, bench):
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--out", f"build/signoff/{bench}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(f"[{root}] {' '.join(command)}")
    print(result.stdout + result.stderr, end="")
    if result.returncode != 0:
        raise RunError(f"{root}: signoff sim {bench} exited with {result.returncode}")
    return summary_figures(result.stdout, bench)


# COMPARISON

def difference(kind, c_only, with_rc):
    """Difference text and whether it meets its bar."""
    if kind == "gain":
        change = with_rc - c_only
        return f"{change:+.3f} dB", abs(change) <= ROW_BAR_DB
    if not (c_only > 0 and with_rc > 0):
        raise RunError(f"cannot compare {with_rc:.5g} with {c_only:.5g}: both must be positive")
    percent = 100.0 * (with_rc / c_only - 1.0)
    if kind == "current":
        return f"{percent:+.2f} %", abs(percent) <= CURRENT_BAR_PCT
    change = 20.0 * math.log10(with_rc / c_only)
    return f"{percent:+.2f} % ({change:+.3f} dB)", abs(change) <= ROW_BAR_DB


def compare(results):
    """Table rows and the count of missed bars; results maps each case to {bench: figures}."""
    rows, missed = [], 0
    for figure, bench, kind in FIGURES:
        values = []
        for case in ("c", "rc"):
            found = results[case].get(bench, {})
            if figure not in found:
                raise RunError(f"{figure} is missing from the {case} run of {bench}")
            values.append(found[figure])
        text, met = difference(kind, *values)
        bar = f"{CURRENT_BAR_PCT:g} %" if kind == "current" else f"{ROW_BAR_DB:g} dB"
        rows.append((figure, f"{values[0]:.5g}", f"{values[1]:.5g}", text, bar, "met" if met else "missed"))
        missed += not met
    return rows, missed


def print_table(rows):
    header = ("figure", "C only", "RC", "difference", "bar", "")
    widths = [max(len(row[index]) for row in (header, *rows)) for index in range(len(header))]
    for row in (header, *rows):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Simulate both drawn stages on Magic's netlists at tt, capacitance only and with wiring "
                    f"resistance, in scratch roots under {SCRATCH}. Exits 1 where a figure misses its bar "
                    "and 2 where a run fails or a figure is missing.")
    parser.parse_args(argv)

    results = {}
    try:
        for case in ("c", "rc"):
            root = SCRATCH / case
            prepare(root, case)
            results[case] = {bench: simulate(root, config, bench) for config, bench in RUNS}
        rows, missed = compare(results)
    except (RunError, OSError) as error:
        print(f"rc_stages: {error}", file=sys.stderr)
        return 2

    print()
    print(f"Magic's netlists, finger by finger, at {CORNER}")
    print_table(rows)
    if missed:
        print(f"rc_stages: {missed} of {len(rows)} figures miss their bar", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
