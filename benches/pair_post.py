"""Bit error rate, ones and cell differential of one column pair, from the two passes in pair_rows.txt.

benches/pair_run.py writes the table and prints these figures; run as a script in a finished run's
folder (SIGNOFF_DIR), this reads the table again."""

import math
import sys

from readout import BenchDataError, logic_level, main, read_table, run_file

COLUMNS = ("pass", "row", "bit_level", "rbl_a", "rbl_b", "vvdd", "sense_ns", "window_ns", "sharp_ns", "sharp_end_ns")
ROWS = 16

# sae must leave the latch 3 ns of the fine window, and come at least 0.5 ns into the sharp window
# and 0.9 ns before its end
LATCH_NS = 3.0
SHARP_LEAD_NS = 0.5
SHARP_TAIL_NS = 0.9



def split_passes(rows):
    passes = {0: {}, 1: {}}
    for row in rows:
        index, number = int(row["pass"]), int(row["row"])
        if index not in passes or not 0 <= number < ROWS or number in passes[index]:
            raise BenchDataError(f"unexpected pass {row['pass']} row {row['row']}")
        passes[index][number] = row
    for index, found in passes.items():
        if len(found) != ROWS:
            raise BenchDataError(f"pass {index} has {len(found)} rows, expected {ROWS}")
    return [[passes[index][number] for number in range(ROWS)] for index in (0, 1)]


def check_windows(rows):
    for row in rows:
        where = f"pass {int(row['pass'])} row {int(row['row'])}: sae {row['sense_ns']:.3g} ns after the clock rise"
        if not 0 < row["sense_ns"] <= row["window_ns"] - LATCH_NS:
            raise BenchDataError(f"{where}, outside the fine-step window of {row['window_ns']:.3g} ns")
        if not row["sharp_ns"] + SHARP_LEAD_NS <= row["sense_ns"] <= row["sharp_end_ns"] - SHARP_TAIL_NS:
            raise BenchDataError(f"{where}, outside the sharp-step window from {row['sharp_ns']:.3g} "
                                 f"to {row['sharp_end_ns']:.3g} ns")


def mean_drop(rows):
    return sum(row["vvdd"] - (row["rbl_a"] + row["rbl_b"]) / 2 for row in rows) / len(rows)


def row_correlation(bits):
    """Mean product of the +1/-1 bits over every two rows: 0 for independent rows, 1 when all agree."""
    signs = [2 * bit - 1 for bit in bits if bit is not None]
    count = len(signs)
    if count < 2:
        raise BenchDataError("fewer than two resolved bits")
    return (sum(signs) ** 2 - count) / (count * (count - 1))


def figures(rows):
    point, enrolment = split_passes(rows)
    point_bits = [logic_level(row["bit_level"], row["vvdd"]) for row in point]
    enrolment_bits = [logic_level(row["bit_level"], row["vvdd"]) for row in enrolment]
    unresolved = sum(bit is None for bit in point_bits + enrolment_bits)

    # an unresolved bit counts as an error
    errors = sum(a is None or b is None or a != b for a, b in zip(point_bits, enrolment_bits))
    ones = sum(bit == 1 for bit in enrolment_bits) / ROWS
    differential = math.sqrt(sum((row["rbl_a"] - row["rbl_b"]) ** 2 for row in point) / ROWS)
    drop = mean_drop(point)
    check_windows(point + enrolment)
    sense = sum(row["sense_ns"] for row in point) / ROWS
    enrolment_drop = mean_drop(enrolment)
    if enrolment_drop <= 0:
        raise BenchDataError("no bitline drop at enrolment")
    return {
        "ber": errors / ROWS,
        "ones": ones,
        "dv_mv": 1000 * differential,
        "drop_v": drop,
        "sense_ns": sense,
        "drop_ratio": drop / enrolment_drop,
        "unresolved_bits": unresolved,
        "row_correlation": row_correlation(enrolment_bits),
    }


if __name__ == "__main__":
    sys.exit(main(lambda: figures(read_table(run_file("pair_rows.txt"), COLUMNS))))
