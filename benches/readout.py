"""Tables that the benches write from ngspice, and figures printed for signoff."""

import math
import os
import sys


class BenchDataError(Exception):
    pass


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchDataError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_table(path, columns):
    """Rows of a whitespace table whose first line names exactly these columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}") from error
    if not lines:
        raise BenchDataError(f"{path}: empty")
    if lines[0] != list(columns):
        raise BenchDataError(f"{path}: header {' '.join(lines[0])} is not {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise BenchDataError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise BenchDataError(f"{path}:{number}: value is not finite")
        rows.append(dict(zip(columns, values)))
    return rows


def logic_level(level, supply):
    """1 or 0 for a resolved level, None between 10 % and 90 % of the supply."""
    if level >= 0.9 * supply:
        return 1
    if level <= 0.1 * supply:
        return 0
    return None


# the pair fixture's fine-step window runs 21.6 ns from the clock rise, and sae must leave 3 ns of it for the latch
LATEST_SENSE_NS = 18.6


def check_sense_window(rows):
    for row in rows:
        if not 0 < row["sense_ns"] <= LATEST_SENSE_NS:
            raise BenchDataError(f"row {int(row['row'])}: sae {row['sense_ns']:.3g} ns after the clock rise, "
                                 f"outside the fine-step window")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute):
    try:
        figures = compute()
    except BenchDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
