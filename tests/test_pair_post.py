import os
import pathlib
import subprocess
import sys

import pytest

import pair_post
from readout import BenchDataError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pair_post.py"


def make_rows(point_bits, enrolment_bits, point_drop=0.4, enrolment_drop=0.5, differential=0.05, sense=12.0):
    rows = []
    for index, bits, drop in ((0, point_bits, point_drop), (1, enrolment_bits, enrolment_drop)):
        for row, bit in enumerate(bits):
            level = {1: 1.8, 0: 0.0, None: 0.9}[bit]
            middle = 1.8 - drop
            sign = 1 if row % 2 else -1
            rows.append(dict(pass_=index, row=row, bit_level=level,
                             rbl_a=middle + sign * differential / 2, rbl_b=middle - sign * differential / 2, vvdd=1.8,
                             sense_ns=sense + (index * 5.0), window_ns=21.6, sharp_ns=sense + (index * 5.0) - 0.9,
                             sharp_end_ns=sense + (index * 5.0) + 2.3))
    for row in rows:
        row["pass"] = row.pop("pass_")
    return rows


ENROLMENT = [1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1]


def test_known_answer():
    point = list(ENROLMENT)
    for row in (2, 7, 11):
        point[row] = 1 - point[row]
    result = pair_post.figures(make_rows(point, ENROLMENT))
    assert result["ber"] == pytest.approx(3 / 16)
    assert result["ones"] == pytest.approx(10 / 16)
    assert result["dv_mv"] == pytest.approx(50.0)
    assert result["drop_v"] == pytest.approx(0.4)
    assert result["drop_ratio"] == pytest.approx(0.8)
    assert result["sense_ns"] == pytest.approx(12.0)


def test_ratio_is_point_over_enrolment():
    result = pair_post.figures(make_rows(ENROLMENT, ENROLMENT, point_drop=0.5, enrolment_drop=0.4))
    assert result["drop_ratio"] == pytest.approx(1.25)
    assert result["ber"] == 0


def test_unresolved_bit_is_an_error():
    point = list(ENROLMENT)
    point[4] = None
    result = pair_post.figures(make_rows(point, ENROLMENT))
    assert result["ber"] == pytest.approx(1 / 16)
    assert result["unresolved_bits"] == 1


def test_missing_row_fails():
    rows = make_rows(ENROLMENT, ENROLMENT)
    del rows[5]
    with pytest.raises(BenchDataError):
        pair_post.figures(rows)


def test_garbled_file_fails():
    with pytest.raises(BenchDataError):
        read_table(CASES / "pair_rows_garbled.txt", pair_post.COLUMNS)


def test_script_fails_without_its_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ber" not in result.stdout


def test_script_prints_figures(tmp_path):
    lines = ["pass row bit_level rbl_a rbl_b vvdd sense_ns window_ns sharp_ns sharp_end_ns"]
    for row in make_rows(ENROLMENT, ENROLMENT):
        lines.append(f"{row['pass']} {row['row']} {row['bit_level']} {row['rbl_a']} {row['rbl_b']} {row['vvdd']} "
                     f"{row['sense_ns']} {row['window_ns']} {row['sharp_ns']} {row['sharp_end_ns']}")
    (tmp_path / "pair_rows.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "ber = 0\n" in result.stdout
    assert "ones = 0.625\n" in result.stdout
    assert "sense_ns = 12\n" in result.stdout


def test_row_correlation_known_answers():
    assert pair_post.row_correlation([1] * 16) == pytest.approx(1.0)
    assert pair_post.row_correlation([0] * 16) == pytest.approx(1.0)
    assert pair_post.row_correlation([1, 0] * 8) == pytest.approx(-1 / 15)
    assert pair_post.row_correlation([1] * 12 + [0] * 4) == pytest.approx((64 - 16) / 240)


def test_vvdd_drop_uses_each_row_supply():
    rows = make_rows(ENROLMENT, ENROLMENT)
    for row in rows:
        if row["pass"] == 0:
            row["vvdd"] = 1.7
            row["bit_level"] = min(row["bit_level"], 1.7)
    result = pair_post.figures(rows)
    assert result["drop_v"] == pytest.approx(0.3)


def test_sense_is_the_point_mean():
    rows = make_rows(ENROLMENT, ENROLMENT)
    for row in rows:
        if row["pass"] == 0:
            row["sense_ns"] = 10.0 if row["row"] < 8 else 16.0
            row["sharp_ns"], row["sharp_end_ns"] = row["sense_ns"] - 0.9, row["sense_ns"] + 2.3
    assert pair_post.figures(rows)["sense_ns"] == pytest.approx(13.0)




@pytest.mark.parametrize("index, sense", [(0, -0.5), (0, 18.7), (1, -0.5), (1, 18.7)])
def test_sense_outside_the_fine_window_fails(index, sense):
    rows = make_rows(ENROLMENT, ENROLMENT)
    row = next(row for row in rows if row["pass"] == index and row["row"] == 5)
    row["sense_ns"], row["sharp_ns"], row["sharp_end_ns"] = sense, sense - 0.9, sense + 2.3
    with pytest.raises(BenchDataError, match="fine-step window"):
        pair_post.figures(rows)


def test_shortened_fine_window_is_read_per_row():
    rows = make_rows(ENROLMENT, ENROLMENT, sense=7.0)
    for row in rows[:16]:
        row["window_ns"] = 10.8
    assert pair_post.figures(rows)["ber"] == 0
    rows[10]["sense_ns"], rows[10]["sharp_ns"], rows[10]["sharp_end_ns"] = 7.9, 7.0, 10.2
    with pytest.raises(BenchDataError, match="fine-step window"):
        pair_post.figures(rows)


def test_sense_at_the_window_edges_passes():
    rows = make_rows(ENROLMENT, ENROLMENT)
    rows[0]["sense_ns"], rows[0]["sharp_ns"], rows[0]["sharp_end_ns"] = 0.1, -0.4, 1.5
    rows[1]["sense_ns"], rows[1]["sharp_ns"], rows[1]["sharp_end_ns"] = 18.6, 17.1, 19.5
    assert pair_post.figures(rows)["ber"] == 0


@pytest.mark.parametrize("start, end", [(11.6, 14.3), (10.4, 12.8)])
def test_sense_outside_the_sharp_window_fails(start, end):
    rows = make_rows(ENROLMENT, ENROLMENT)
    rows[3]["sharp_ns"], rows[3]["sharp_end_ns"] = start, end
    with pytest.raises(BenchDataError, match="sharp-step window"):
        pair_post.figures(rows)
