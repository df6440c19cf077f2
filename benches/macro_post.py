"""Errors of the whole macro with its sequencer from benches/macro.sp."""

import sys

from readout import BenchDataError, logic_level, main, read_table, run_file

LINES = 16
BITS = 8
VOTES = 5
TEST_READS = 2 * LINES
KEY_READS = VOTES * LINES
# a read whose bitlines differ by more than 5 StrongARM offset sigmas (about 4 mV) must follow them
SIGN_MARGIN_V = 5 * 4e-3
# sae and the output latch must both fall inside the bench's fine-step window
LATCH_ALLOWANCE_S = 3e-9
READ_COLUMNS = (
    ("cycle", "supply", "raddr0", "raddr1", "raddr2", "raddr3", "wdata0", "wdata1", "vrwl", "vvdd")
    + tuple(f"rwl_read{line}" for line in range(LINES))
    + tuple(f"rwl_max{line}" for line in range(LINES))
    + tuple(f"bit{bit}" for bit in range(BITS))
    + tuple(f"hold{bit}" for bit in range(BITS))
    + ("sae_delay",)
    + tuple(f"split{bit}" for bit in range(BITS))
)
END_COLUMNS = ("test_end", "key_end", "test_pass", "fine_window")
CELL_COLUMNS = (
    ("cycle", "supply", "we", "sleep")
    + tuple(f"q_min{line}" for line in range(LINES))
    + tuple(f"q_max{line}" for line in range(LINES))
)
KEY_COLUMNS = ("bit", "level")


def digital(level, supply):
    return 1 if level > supply / 2 else 0


def row_address(read):
    return sum(digital(read[f"raddr{bit}"], read["supply"]) << bit for bit in range(4))


def wordline_errors(read):
    """The addressed line above 0.9 vrwl while the bitlines discharge, every other below 0.1 vrwl over rd_phase."""
    row = row_address(read)
    errors = 0
    for line in range(LINES):
        if line == row:
            errors += read[f"rwl_read{line}"] < 0.9 * read["vrwl"]
        else:
            errors += read[f"rwl_max{line}"] > 0.1 * read["vrwl"]
    return errors


def sign_errors(bits, read):
    """Resolved bits against the sign of rbl_a - rbl_b at sae, where that split exceeds the margin."""
    errors = 0
    for bit, value in enumerate(bits):
        split = read[f"split{bit}"]
        if value is not None and abs(split) > SIGN_MARGIN_V:
            errors += value != (1 if split > 0 else 0)
    return errors


def cell_changes(cells):
    """Crossings of half the supply by a probed q between two writes; a sleep ends the stored state."""
    if not cells:
        raise BenchDataError("no cell cycles")
    if [int(cycle["cycle"]) for cycle in cells] != list(range(int(cells[0]["cycle"]), int(cells[0]["cycle"]) + len(cells))):
        raise BenchDataError("cell cycles are not consecutive")
    if not any(digital(cycle["we"], cycle["supply"]) for cycle in cells):
        raise BenchDataError("no write cycle in the cell table")
    changes = 0
    written = False
    for cycle in cells:
        half = cycle["supply"] / 2
        if cycle["sleep"] > half:
            written = False
        elif cycle["we"] > half:
            written = True
        elif written:
            changes += sum(cycle[f"q_min{line}"] < half < cycle[f"q_max{line}"] for line in range(LINES))
    return changes


def figures(reads, end, key_levels, cells):
    if len(end) != 1:
        raise BenchDataError(f"{len(end)} end records, expected 1")
    if len(key_levels) != BITS * LINES or [int(row["bit"]) for row in key_levels] != list(range(BITS * LINES)):
        raise BenchDataError("key table is not bits 0 to 127")

    counts = dict(pattern_errors=0, hold_errors=0, unresolved_bits=0, wordline_errors=0, vote_errors=0,
                  sign_errors=0, coarse_reads=0, cell_changes=cell_changes(cells), history_bits=0)
    fine_window = end[0]["fine_window"]
    key_reads = []
    test_reads = 0
    for read in reads:
        supply = read["supply"]
        counts["wordline_errors"] += wordline_errors(read)
        counts["coarse_reads"] += read["sae_delay"] > fine_window - LATCH_ALLOWANCE_S
        data = (digital(read["wdata0"], supply), digital(read["wdata1"], supply))
        bits = [logic_level(read[f"bit{bit}"], supply) for bit in range(BITS)]
        held = [logic_level(read[f"hold{bit}"], supply) for bit in range(BITS)]
        counts["unresolved_bits"] += sum(bit is None for bit in bits)
        counts["hold_errors"] += sum(bit is not None and hold != bit for bit, hold in zip(bits, held))
        if data == (1, 1):
            key_reads.append((row_address(read), bits))
            counts["sign_errors"] += sign_errors(bits, read)
        else:
            # 0x5555 leaves every pair's b cell off and reads 0; 0xaaaa reads 1
            test_reads += 1
            expected = data[1]
            counts["pattern_errors"] += sum(bit is not None and bit != expected for bit in bits)

    missing_reads = abs(test_reads - TEST_READS) + abs(len(key_reads) - KEY_READS)

    # five reads a row, in order, against the sequencer's voted key
    for start in range(0, len(key_reads) - VOTES + 1, VOTES):
        group = key_reads[start:start + VOTES]
        row = group[0][0]
        if any(address != row for address, _ in group):
            raise BenchDataError(f"key reads {start} to {start + VOTES - 1} are not one row")
        for bit in range(BITS):
            values = [bits[bit] for _, bits in group]
            ones = sum(value == 1 for value in values)
            counts["history_bits"] += 0 < ones < VOTES or None in values
            key_bit = logic_level(key_levels[8 * row + bit]["level"], reads[-1]["supply"])
            counts["vote_errors"] += key_bit != (1 if ones >= 3 else 0)

    failed_test = 0 if end[0]["test_pass"] > 0.9 else 1
    errors = (counts["pattern_errors"] + counts["hold_errors"] + counts["unresolved_bits"]
              + counts["wordline_errors"] + counts["vote_errors"] + counts["sign_errors"]
              + counts["coarse_reads"] + counts["cell_changes"] + missing_reads + failed_test)
    key = 0
    for row in key_levels:
        if logic_level(row["level"], reads[-1]["supply"]) == 1:
            key |= 1 << int(row["bit"])
    result = dict(errors=errors, **counts, missing_reads=missing_reads, failed_test=failed_test,
                  vvdd_min_v=min(read["vvdd"] for read in reads),
                  sae_max_ns=1e9 * max(read["sae_delay"] for read in reads))
    return result, key


def compute():
    reads = read_table(run_file("macro_reads.txt"), READ_COLUMNS)
    if not reads:
        raise BenchDataError("no read cycles")
    result, key = figures(reads, read_table(run_file("macro_end.txt"), END_COLUMNS),
                          read_table(run_file("macro_key.txt"), KEY_COLUMNS),
                          read_table(run_file("macro_cells.txt"), CELL_COLUMNS))
    print(f"key {key:032x}")
    return result


if __name__ == "__main__":
    sys.exit(main(compute))
