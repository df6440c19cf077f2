import os
import pathlib
import subprocess
import sys

import pytest

import pair_post
from readout import BenchDataError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pair_post.py"

ENROLMENT = [1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1]
LEVELS = {1: 1.0, 0: 0.0, None: 0.5}


def make_pass(index, bits, drop=0.4, differential=0.05, sense=12.0):
    vdd = pair_post.PASSES[index][0]
    rows = []
    for row, bit in enumerate(bits):
        middle = vdd - drop
        # the bitlines follow the bit, so no read is against the sign
        sign = 1 if bit in (1, None) else -1
        rows.append({"pass": index, "read": row, "row": row, "bit_level": LEVELS[bit] * vdd,
                     "rbl_a": middle + sign * differential / 2, "rbl_b": middle - sign * differential / 2,
                     "vvdd": vdd, "sense_ns": sense, "window_ns": 21.6, "sharp_ns": sense - 0.9,
                     "sharp_end_ns": sense + 2.3})
    return rows


def make_plan():
    entries = []
    for index, (vdd, temp, _) in pair_post.PASSES.items():
        entries.append({"pass": index, "vdd": vdd, "temp": temp, "clock_high": vdd, "re_high": vdd,
                        "address_high": vdd, "probe_first_ns": 11.0, "probe_last_ns": 12.5, "window_ns": 21.6,
                        "sharp_ns": 11.1, "sharp_end_ns": 14.3, "time_points": 3000,
                        "rbl_max": vdd + 0.05})
    return entries


def make_rows(passes=None):
    """Five passes, every one reading the enrolment's bits unless passes gives other rows."""
    passes = passes or {}
    rows = []
    for index in pair_post.PASSES:
        rows += passes.get(index) or make_pass(index, ENROLMENT)
    return rows


def flipped(rows_to_flip):
    bits = list(ENROLMENT)
    for row in rows_to_flip:
        bits[row] = 1 - bits[row]
    return bits


def test_error_rates_against_enrolment():
    rows = make_rows({1: make_pass(1, flipped([2])), 2: make_pass(2, flipped([2, 7])),
                      3: make_pass(3, flipped([2, 7, 11])), 4: make_pass(4, flipped([0, 1, 2, 3]))})
    result = pair_post.figures(rows, make_plan(), 1.8, 27)
    assert result["ber_1v62_0c"] == pytest.approx(1 / 16)
    assert result["ber_1v62_85c"] == pytest.approx(2 / 16)
    assert result["ber_1v98_0c"] == pytest.approx(3 / 16)
    assert result["ber_1v98_85c"] == pytest.approx(4 / 16)
    assert "ber_1v8_27c" not in result


def test_point_figures_come_from_the_matching_pass():
    rows = make_rows({0: make_pass(0, ENROLMENT, drop=0.5, differential=0.05, sense=12.0),
                      1: make_pass(1, [1] * 12 + [0] * 4, drop=0.3, differential=0.02, sense=15.0)})
    result = pair_post.figures(rows, make_plan(), 1.62, 0)
    assert result["ones"] == pytest.approx(12 / 16)
    assert result["dv_mv"] == pytest.approx(20.0)
    assert result["drop_v"] == pytest.approx(0.3)
    assert result["sense_ns"] == pytest.approx(15.0)
    assert result["drop_ratio"] == pytest.approx(0.6)
    assert result["row_correlation"] == pytest.approx((64 - 16) / 240)
    assert result["dv_mv_1v8_27c"] == pytest.approx(50.0)
    assert result["dv_mv_1v62_0c"] == pytest.approx(20.0)
    assert result["drop_v_1v62_0c"] == pytest.approx(0.3)
    assert result["sense_ns_1v62_0c"] == pytest.approx(15.0)

    result = pair_post.figures(rows, make_plan(), 1.8, 27)
    assert result["ones"] == pytest.approx(10 / 16)
    assert result["dv_mv"] == pytest.approx(50.0)
    assert result["sense_ns"] == pytest.approx(12.0)
    assert result["drop_ratio"] == pytest.approx(1.0)


def test_point_off_every_pass_fails():
    with pytest.raises(BenchDataError, match="no pass at the point"):
        pair_post.figures(make_rows(), make_plan(), 1.7, 27)


def test_unresolved_bit_is_an_error():
    bits = list(ENROLMENT)
    bits[4] = None
    result = pair_post.figures(make_rows({3: make_pass(3, bits)}), make_plan(), 1.98, 0)
    assert result["ber_1v98_0c"] == pytest.approx(1 / 16)
    assert result["ber_1v62_0c"] == 0
    assert result["unresolved_bits"] == 1
    assert result["unresolved_bits_all_passes"] == 1

    result = pair_post.figures(make_rows({0: make_pass(0, bits)}), make_plan(), 1.8, 27)
    assert all(result[f"ber_{suffix}"] == pytest.approx(1 / 16) for suffix in ("1v62_0c", "1v62_85c", "1v98_0c",
                                                                                 "1v98_85c"))


def against(rows, row, difference):
    """Makes one read decide against the sign of rbl_a - rbl_b by difference volts."""
    entry = rows[row]
    middle = (entry["rbl_a"] + entry["rbl_b"]) / 2
    sign = 1 if entry["bit_level"] < entry["vvdd"] / 2 else -1
    entry["rbl_a"], entry["rbl_b"] = middle + sign * difference / 2, middle - sign * difference / 2


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_against_sign_count_and_largest(first, second):
    point = make_pass(4, ENROLMENT)
    against(point, 1, first)
    against(point, 2, second)
    enrolment = make_pass(0, ENROLMENT)
    against(enrolment, 5, 0.030)
    result = pair_post.figures(make_rows({0: enrolment, 4: point}), make_plan(), 1.98, 85)
    assert result["against_sign"] == 2
    assert result["against_sign_mv"] == pytest.approx(12.0)
    assert result["against_sign_all_passes"] == 3
    assert result["against_sign_all_passes_mv"] == pytest.approx(30.0)
    assert result["ber_1v98_85c"] == 0


def test_no_read_against_the_sign():
    result = pair_post.figures(make_rows(), make_plan(), 1.8, 27)
    assert result["against_sign"] == 0
    assert result["against_sign_mv"] == 0


@pytest.mark.parametrize("index", list(pair_post.PASSES))
def test_missing_pass_fails(index):
    rows = [row for row in make_rows() if row["pass"] != index]
    with pytest.raises(BenchDataError, match=f"pass {index} has 0 rows"):
        pair_post.figures(rows, make_plan(), 1.8, 27)
    plan = [entry for entry in make_plan() if entry["pass"] != index]
    with pytest.raises(BenchDataError, match=f"pass {index} missing"):
        pair_post.figures(make_rows(), plan, 1.8, 27)


def test_missing_or_repeated_row_fails():
    rows = make_rows()
    del rows[21]
    with pytest.raises(BenchDataError, match="pass 1 has 15 rows"):
        pair_post.figures(rows, make_plan(), 1.8, 27)
    rows = make_rows()
    rows[21]["row"] = 4
    with pytest.raises(BenchDataError, match="pass 1 row 4"):
        pair_post.figures(rows, make_plan(), 1.8, 27)


@pytest.mark.parametrize("name, value", [("vdd", 1.8), ("temp", 27.0), ("clock_high", 1.8), ("re_high", 1.62),
                                         ("address_high", 1.8), ("temp", 1.0)])
def test_pass_off_its_plan_fails(name, value):
    plan = make_plan()
    plan[3][name] = value
    with pytest.raises(BenchDataError, match="pass 3"):
        pair_post.figures(make_rows(), plan, 1.8, 27)


def test_garbled_tables_fail():
    with pytest.raises(BenchDataError):
        read_table(CASES / "pair_rows_garbled.txt", pair_post.ROW_COLUMNS)
    with pytest.raises(BenchDataError):
        read_table(CASES / "pair_passes_garbled.txt", pair_post.PASS_COLUMNS)


def write_tables(folder, rows, plan):
    lines = [" ".join(pair_post.ROW_COLUMNS)]
    lines += [" ".join(str(row[name]) for name in pair_post.ROW_COLUMNS) for row in rows]
    (folder / "pair_rows.txt").write_text("\n".join(lines) + "\n")
    lines = [" ".join(pair_post.PASS_COLUMNS)]
    lines += [" ".join(str(entry[name]) for name in pair_post.PASS_COLUMNS) for entry in plan]
    (folder / "pair_passes.txt").write_text("\n".join(lines) + "\n")


def run_script(folder, vdd="1.62", temp="0"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_tables(tmp_path, make_rows({1: make_pass(1, flipped([3, 9]))}), make_plan())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ber_1v62_0c = 0.125\n" in result.stdout
    assert "ber_1v98_85c = 0\n" in result.stdout
    assert "ones = 0.625\n" in result.stdout
    assert "sense_ns = 12\n" in result.stdout
    assert "temp_1v62_0c = 0\n" in result.stdout


def test_script_fails_without_a_table(tmp_path):
    write_tables(tmp_path, make_rows(), make_plan())
    (tmp_path / "pair_passes.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ber" not in result.stdout


def test_script_fails_on_a_failed_measure(tmp_path):
    write_tables(tmp_path, make_rows(), make_plan())
    with open(tmp_path / "pair_rows.txt", "a") as table:
        table.write("2 5 5 failed\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ber" not in result.stdout


def test_script_fails_without_the_point(tmp_path):
    write_tables(tmp_path, make_rows(), make_plan())
    result = run_script(tmp_path, temp="")
    assert result.returncode != 0


@pytest.mark.parametrize("index, sense", [(0, -0.5), (0, 18.7), (3, -0.5), (3, 18.7)])
def test_sense_outside_the_fine_window_fails(index, sense):
    rows = make_rows()
    row = next(row for row in rows if row["pass"] == index and row["row"] == 5)
    row["sense_ns"], row["sharp_ns"], row["sharp_end_ns"] = sense, sense - 0.9, sense + 2.3
    with pytest.raises(BenchDataError, match="fine-step window"):
        pair_post.figures(rows, make_plan(), 1.8, 27)


def test_sense_at_the_window_edges_passes():
    rows = make_rows()
    rows[0]["sense_ns"], rows[0]["sharp_ns"], rows[0]["sharp_end_ns"] = 0.1, -0.4, 1.5
    rows[1]["sense_ns"], rows[1]["sharp_ns"], rows[1]["sharp_end_ns"] = 18.6, 17.1, 19.5
    assert pair_post.figures(rows, make_plan(), 1.8, 27)["ber_1v62_0c"] == 0


@pytest.mark.parametrize("start, end", [(11.6, 14.3), (10.4, 12.8)])
def test_sense_outside_the_sharp_window_fails(start, end):
    rows = make_rows()
    rows[50]["sharp_ns"], rows[50]["sharp_end_ns"] = start, end
    with pytest.raises(BenchDataError, match="sharp-step window"):
        pair_post.figures(rows, make_plan(), 1.8, 27)


def test_row_correlation_known_answers():
    assert pair_post.row_correlation([1] * 16) == pytest.approx(1.0)
    assert pair_post.row_correlation([1, 0] * 8) == pytest.approx(-1 / 15)
    assert pair_post.row_correlation([1] * 12 + [0] * 4) == pytest.approx((64 - 16) / 240)


def test_reverse_order_reads_by_row():
    point = make_pass(2, flipped([14]))
    for read, row in enumerate(reversed(point)):
        row["read"] = read
    rows = make_rows({2: list(reversed(point))})
    result = pair_post.figures(rows, make_plan(), 1.8, 27)
    assert result["ber_1v62_85c"] == pytest.approx(1 / 16)


@pytest.mark.parametrize("high_pass", [0, 4])
def test_highest_bitline_is_the_largest_of_every_pass(high_pass):
    plan = make_plan()
    for entry in plan:
        entry["rbl_max"] = 1.9 if entry["pass"] != high_pass else 2.07
    plan[2]["rbl_max"] = 1.95
    result = pair_post.figures(make_rows(), plan, 1.8, 27)
    assert result["rbl_max_v"] == pytest.approx(2.07)
