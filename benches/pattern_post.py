"""Wrong bits and weakest on-cell differential of one column pair read with a known pattern (benches/blocks/pattern.sp)."""

import sys

from readout import BenchDataError, check_sense_window, logic_level, main, read_table, run_file

COLUMNS = ("row", "bit_level", "rbl_a", "rbl_b", "vvdd", "sense_ns")
ROWS = 16


def expected_bit(row):
    """Even rows hold a on and b off: rbl_a falls, and the pair reads 0."""
    return row % 2


def figures(rows):
    found = {}
    for row in rows:
        number = int(row["row"])
        if number != row["row"] or not 0 <= number < ROWS or number in found:
            raise BenchDataError(f"unexpected row {row['row']}")
        found[number] = row
    if len(found) != ROWS:
        raise BenchDataError(f"{len(found)} rows, expected {ROWS}")

    check_sense_window(found.values())
    wrong = 0
    margins = []
    for number, row in sorted(found.items()):
        bit = logic_level(row["bit_level"], row["vvdd"])
        wrong += bit != expected_bit(number)
        # off-cell bitline minus on-cell bitline, negative when the on-cell bitline sits higher
        if expected_bit(number):
            margins.append(row["rbl_a"] - row["rbl_b"])
        else:
            margins.append(row["rbl_b"] - row["rbl_a"])
    drop = sum(row["vvdd"] - (row["rbl_a"] + row["rbl_b"]) / 2 for row in found.values()) / ROWS
    return {
        "wrong_bits": wrong,
        "weakest_mv": 1000 * min(margins),
        "drop_v": drop,
    }


if __name__ == "__main__":
    sys.exit(main(lambda: figures(read_table(run_file("pattern_rows.txt"), COLUMNS))))
