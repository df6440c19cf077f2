import pathlib

import pytest

import macro_post
from readout import BenchDataError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
SUPPLY = 1.8
VRWL = 0.55


SAE_DELAY = 16e-9
FINE_WINDOW = 26e-9
SPLIT = 0.2


def make_read(cycle, row, data, bits, held=None, extra_line=None):
    read = dict(cycle=cycle, supply=SUPPLY, vrwl=VRWL, vvdd=1.78, sae_delay=SAE_DELAY,
                wdata0=SUPPLY * data[0], wdata1=SUPPLY * data[1])
    for bit in range(4):
        read[f"raddr{bit}"] = SUPPLY * ((row >> bit) & 1)
    for line in range(16):
        read[f"rwl_read{line}"] = VRWL if line == row else 0.0
        read[f"rwl_max{line}"] = VRWL if line in (row, extra_line) else 0.01
    held = bits if held is None else held
    for bit in range(8):
        read[f"bit{bit}"] = SUPPLY * bits[bit]
        read[f"hold{bit}"] = SUPPLY * held[bit]
        read[f"split{bit}"] = SPLIT if bits[bit] else -SPLIT
    return read


def make_cycle(cycle, we=0, sleep=0, q=1):
    row = dict(cycle=cycle, supply=SUPPLY, we=SUPPLY * we, sleep=SUPPLY * sleep)
    for line in range(16):
        row[f"q_min{line}"] = SUPPLY * q
        row[f"q_max{line}"] = SUPPLY * q
    return row


def make_cells():
    """Wake, write, reads, a second write, reads, sleep, wake, key write, reads, sleep."""
    plan = [(0, 1)] * 2 + [(0, 0)] * 8 + [(1, 0)] + [(0, 0)] * 16 + [(1, 0)] + [(0, 0)] * 16 + [(0, 1)] * 3
    plan += [(0, 0)] * 8 + [(1, 0)] + [(0, 0)] * 80 + [(0, 1)] * 9
    return [make_cycle(cycle, we, sleep) for cycle, (we, sleep) in enumerate(plan, start=1)]


def run_figures(reads, end, key, cells=None):
    return macro_post.figures(reads, end, key, make_cells() if cells is None else cells)


def key_bits(row):
    return [(row * 7 + bit * 3) % 2 for bit in range(8)]


def make_run():
    reads = []
    for row in range(16):
        reads.append(make_read(len(reads), row, (1, 0), [0] * 8))
    for row in range(16):
        reads.append(make_read(len(reads), row, (0, 1), [1] * 8))
    for row in range(16):
        for _ in range(5):
            reads.append(make_read(len(reads), row, (1, 1), key_bits(row)))
    key = [dict(bit=8 * row + bit, level=SUPPLY * key_bits(row)[bit]) for row in range(16) for bit in range(8)]
    end = [dict(test_end=4.8e-6, key_end=14.2e-6, test_pass=SUPPLY, fine_window=FINE_WINDOW)]
    return reads, end, key


def test_clean_run_has_no_error():
    reads, end, key = make_run()
    result, value = run_figures(reads, end, key)
    assert result["errors"] == 0
    assert result["history_bits"] == 0
    expected = sum(key_bits(row)[bit] << (8 * row + bit) for row in range(16) for bit in range(8))
    assert value == expected


def test_wrong_pattern_bit_counts_once():
    reads, end, key = make_run()
    reads[20] = make_read(20, 4, (0, 1), [1, 1, 0, 1, 1, 1, 1, 1])
    result, _ = run_figures(reads, end, key)
    assert result["pattern_errors"] == 1
    assert result["errors"] == 1


def test_second_word_line_is_an_error():
    reads, end, key = make_run()
    reads[3] = make_read(3, 3, (1, 0), [0] * 8, extra_line=7)
    result, _ = run_figures(reads, end, key)
    assert result["wordline_errors"] == 1
    assert result["errors"] == 1


def test_lost_bit_after_sense_is_a_hold_error():
    reads, end, key = make_run()
    reads[0] = make_read(0, 0, (1, 0), [0] * 8, held=[1] + [0] * 7)
    result, _ = run_figures(reads, end, key)
    assert result["hold_errors"] == 1


def test_one_flip_in_five_is_history_not_error():
    reads, end, key = make_run()
    bits = key_bits(2)
    flipped = [1 - bits[0]] + bits[1:]
    index = 32 + 2 * 5 + 1
    reads[index] = make_read(index, 2, (1, 1), flipped)
    result, _ = run_figures(reads, end, key)
    assert result["history_bits"] == 1
    assert result["errors"] == 0


def test_wrong_vote_is_an_error():
    reads, end, key = make_run()
    key[9]["level"] = SUPPLY - key[9]["level"]
    result, _ = run_figures(reads, end, key)
    assert result["vote_errors"] == 1


def test_missing_read_is_an_error():
    reads, end, key = make_run()
    del reads[5]
    result, _ = run_figures(reads, end, key)
    assert result["missing_reads"] == 1


def test_unresolved_key_bit_is_an_error():
    reads, end, key = make_run()
    read = reads[40]
    read["bit3"] = 0.9
    read["hold3"] = 0.9
    result, _ = run_figures(reads, end, key)
    assert result["unresolved_bits"] == 1
    assert result["errors"] >= 1


def test_garbled_table_fails():
    with pytest.raises(BenchDataError):
        read_table(CASES / "macro_end_garbled.txt", macro_post.END_COLUMNS)


@pytest.mark.parametrize("order", [(1.70, 1.75), (1.75, 1.70)])
def test_vvdd_minimum_in_either_order(order):
    reads, end, key = make_run()
    reads[0]["vvdd"], reads[1]["vvdd"] = order
    result, _ = run_figures(reads, end, key)
    assert result["vvdd_min_v"] == pytest.approx(1.70)


def test_missing_key_table_row_fails():
    reads, end, key = make_run()
    with pytest.raises(BenchDataError):
        run_figures(reads, end, key[:-1])


KEY_READ = 32 + 3 * 5 + 2


@pytest.mark.parametrize("split, errors", [(0.021, 1), (0.019, 0), (-0.021, 0), (-0.019, 0)])
def test_read_against_bitline_sign_at_the_margin(split, errors):
    reads, end, key = make_run()
    bit = 4
    reads[KEY_READ][f"split{bit}"] = split if key_bits(3)[bit] == 0 else -split
    result, _ = run_figures(reads, end, key)
    assert result["sign_errors"] == errors
    assert result["errors"] == errors


def test_both_signs_of_a_wrong_read_count():
    reads, end, key = make_run()
    for bit in range(8):
        reads[KEY_READ][f"split{bit}"] *= -1
    result, _ = run_figures(reads, end, key)
    assert result["sign_errors"] == 8


def test_sign_is_not_judged_on_pattern_reads():
    reads, end, key = make_run()
    reads[3]["split0"] = 0.3
    result, _ = run_figures(reads, end, key)
    assert result["sign_errors"] == 0


def test_q_change_outside_a_write_counts():
    reads, end, key = make_run()
    cells = make_cells()
    cells[20]["q_min5"] = 0.02
    cells[20]["q_min9"] = 0.02
    result, _ = run_figures(reads, end, key, cells)
    assert result["cell_changes"] == 2
    assert result["errors"] == 2


def test_q_change_inside_a_write_does_not_count():
    reads, end, key = make_run()
    cells = make_cells()
    write = next(index for index, cycle in enumerate(cells) if cycle["we"] > 0)
    cells[write]["q_min5"] = 0.02
    result, _ = run_figures(reads, end, key, cells)
    assert result["cell_changes"] == 0


def test_q_change_before_the_first_write_or_in_sleep_does_not_count():
    reads, end, key = make_run()
    cells = make_cells()
    cells[4]["q_min0"] = 0.02
    cells[-1]["q_min0"] = 0.02
    result, _ = run_figures(reads, end, key, cells)
    assert result["cell_changes"] == 0


def test_q_that_stays_low_is_no_change():
    reads, end, key = make_run()
    cells = make_cells()
    cells[20]["q_max3"] = 0.3
    cells[20]["q_min3"] = 0.02
    result, _ = run_figures(reads, end, key, cells)
    assert result["cell_changes"] == 0


def test_sae_past_the_fine_window_counts():
    reads, end, key = make_run()
    reads[7]["sae_delay"] = FINE_WINDOW - 2e-9
    reads[9]["sae_delay"] = FINE_WINDOW - 4e-9
    result, _ = run_figures(reads, end, key)
    assert result["coarse_reads"] == 1
    assert result["sae_max_ns"] == pytest.approx(24.0)


def test_cell_table_without_a_write_fails():
    reads, end, key = make_run()
    cells = [make_cycle(cycle) for cycle in range(1, 145)]
    with pytest.raises(BenchDataError):
        run_figures(reads, end, key, cells)


def test_cell_table_with_a_missing_cycle_fails():
    reads, end, key = make_run()
    cells = make_cells()
    del cells[30]
    with pytest.raises(BenchDataError):
        run_figures(reads, end, key, cells)


def test_empty_cell_table_fails():
    reads, end, key = make_run()
    with pytest.raises(BenchDataError):
        run_figures(reads, end, key, [])


def test_garbled_cell_table_fails():
    with pytest.raises(BenchDataError):
        read_table(CASES / "macro_cells_garbled.txt", macro_post.CELL_COLUMNS)


def test_reads_without_bitline_columns_fail():
    with pytest.raises(BenchDataError):
        read_table(CASES / "macro_reads_old.txt", macro_post.READ_COLUMNS)
