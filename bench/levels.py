#!/usr/bin/env python3

import argparse
import csv
import math
import os
import shlex
import sys
import tomllib

COMPRESSION_DB = 1.0
LO = "lo_vpp"
RF = "rf_dbm"


class LevelsError(Exception):
    pass


# RECORDED RUN

def curve_rows(config):
    """Curve rows of the configuration: name, swept parameter, corner and levels.

    A curve row has a list of levels under exactly one of lo_vpp and rf_dbm in
    its `at`. Rows with fixed conditions only are the nominal rows and are left out.
    """
    corners = [corner["name"] for corner in config.get("corner", [])]
    found = []
    for row in config.get("spec", []):
        at = row.get("at", {})
        swept = [name for name in (LO, RF) if isinstance(at.get(name), list)]
        if not swept:
            continue
        if len(swept) > 1:
            raise LevelsError(f"row {row['name']} sweeps both {LO} and {RF}")
        for corner in row.get("corners", corners):
            found.append((row["name"], swept[0], corner, [float(level) for level in at[swept[0]]]))
    if not found:
        raise LevelsError(f"no row sweeps {LO} or {RF}")
    return found


def parse_where(text):
    """Corner and conditions of a values.csv 'where' field, for example 'tt lo_vpp=0.4 rf_dbm=-30'."""
    if not text.split():
        raise LevelsError("a line has an empty 'where' field")
    corner, *conditions = text.split()
    parsed = {}
    for condition in conditions:
        name, _, value = condition.partition("=")
        try:
            parsed[name] = float(value)
        except ValueError:
            raise LevelsError(f"cannot read the condition '{condition}' in '{text}'") from None
    return corner, parsed


def read_values(path):
    """Gain of each (row, corner, level) in a signoff values.csv, keyed by the swept parameter's level."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise LevelsError(f"{path}: file not found") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise LevelsError(f"{path}: no rows with the columns row, where and value")

    values = {}
    for number, line in enumerate(lines, start=2):
        corner, conditions = parse_where(line["where"])
        try:
            value = float(line["value"])
        except ValueError:
            raise LevelsError(f"{path}: line {number} holds the value '{line['value']}'") from None
        if not math.isfinite(value):
            raise LevelsError(f"{path}: line {number} holds the value {value}")
        for name in (LO, RF):
            if name in conditions:
                values[(line["row"], corner, name, conditions[name])] = value
    return values


# COMPRESSION

def compression_point(levels, gains, compression_db=COMPRESSION_DB):
    """Input level where the gain is compression_db below its value at the lowest level.

    levels ascend in dBm, and gains hold None where a run was voided. The
    crossing is interpolated linearly in dB between the two levels around it.
    Returns (level, status): status is p1db, p1db_not_reached when the gain
    stays within the bound up to the highest level, or p1db_unknown when a
    voided level lies at or below the crossing.
    """
    if list(levels) != sorted(levels) or len(set(levels)) != len(levels):
        raise LevelsError("the RF levels do not ascend")
    if gains[0] is None:
        return None, "p1db_unknown"
    target = gains[0] - compression_db
    for index in range(1, len(levels)):
        if gains[index] is None:
            return None, "p1db_unknown"
        if gains[index] < target:
            low, high = levels[index - 1], levels[index]
            before, after = gains[index - 1], gains[index]
            return low + (target - before) * (high - low) / (after - before), "p1db"
    return None, "p1db_not_reached"


# TABLES

def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def tables(config, values):
    """Lines of gain_vs_lo.csv and compression.csv, and the voided points."""
    lo_lines, rf_lines, voided = [], [], []
    for row, swept, corner, levels in curve_rows(config):
        gains = [values.get((row, corner, swept, level)) for level in levels]
        for level, gain in zip(levels, gains):
            if gain is None:
                voided.append(f"{corner} {swept}={level:g} (row {row})")
        if swept == LO:
            lo_lines += [[corner, f"{1e3 * level:.0f}", number(gain, 3), "void" if gain is None else "measured"]
                         for level, gain in zip(levels, gains)]
            continue
        rf_lines += [[corner, f"{level:g}", number(gain, 3), "void" if gain is None else "measured"]
                     for level, gain in zip(levels, gains)]
        point, status = compression_point(levels, gains)
        rf_lines.append([corner, number(point, 2), number(None if point is None else gains[0] - COMPRESSION_DB, 3),
                         status])
    return lo_lines, rf_lines, voided


def write_csv(path, comment, header, lines):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {comment}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        table.writerows(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="levels",
        description="Write the gain against LO level and the compression curve of a recorded "
                    "levels run as CSV files for plots.")
    parser.add_argument("run", help="run folder of signoff/sweeps/levels.toml, holding spec/values.csv")
    parser.add_argument("--config", default="signoff/sweeps/levels.toml", help="configuration of the run")
    parser.add_argument("--out", default="doc/data", help="folder for the CSV files (default: doc/data)")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python3", sys.argv[0], *(sys.argv[1:] if argv is None else argv)])
    try:
        with open(arguments.config, "rb") as stream:
            config = tomllib.load(stream)
        values = read_values(os.path.join(arguments.run, "spec", "values.csv"))
        lo_lines, rf_lines, voided = tables(config, values)
    except (OSError, tomllib.TOMLDecodeError, LevelsError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    comment = f"generated by '{command}' from the run folder {arguments.run}"
    write_csv(os.path.join(arguments.out, "gain_vs_lo.csv"), comment,
              ["corner", "lo_mvpp", "gain_db", "status"], lo_lines)
    write_csv(os.path.join(arguments.out, "compression.csv"), comment,
              ["corner", "rf_dbm", "gain_db", "status"], rf_lines)
    for line in lo_lines + rf_lines:
        print(",".join(line))

    # A voided run leaves its whole row out of values.csv; its cause is in the
    # signoff output and in the run's own log under spec/.
    for point in voided:
        print(f"levels: no value at {point}, void", file=sys.stderr)
    return 1 if voided else 0


if __name__ == "__main__":
    sys.exit(main())
