import os
import pathlib
import subprocess
import sys

import pytest

import pattern_post
from readout import BenchDataError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pattern_post.py"


def make_rows(margins=None, drop=0.3):
    """Even rows read a on (rbl_a low, bit 0), odd rows b on (bit 1)."""
    margins = margins or [0.3] * 16
    rows = []
    for row, margin in enumerate(margins):
        on, off = 1.8 - drop - margin / 2, 1.8 - drop + margin / 2
        bit = 0.0 if margin > 0 else 1.8
        if row % 2:
            rbl_a, rbl_b = off, on
            bit = 1.8 if margin > 0 else 0.0
        else:
            rbl_a, rbl_b = on, off
        rows.append(dict(row=row, bit_level=bit, rbl_a=rbl_a, rbl_b=rbl_b, vvdd=1.8, sense_ns=12.0))
    return rows


def test_known_answer():
    result = pattern_post.figures(make_rows())
    assert result["wrong_bits"] == 0
    assert result["weakest_mv"] == pytest.approx(300.0)
    assert result["drop_v"] == pytest.approx(0.3)


def test_weakest_in_either_order():
    first = [0.12] + [0.3] * 15
    last = [0.3] * 15 + [0.05]
    assert pattern_post.figures(make_rows(first))["weakest_mv"] == pytest.approx(120.0)
    assert pattern_post.figures(make_rows(last))["weakest_mv"] == pytest.approx(50.0)


def test_reversed_cell_is_wrong_and_negative():
    margins = [0.3] * 16
    margins[6] = -0.02
    margins[9] = -0.04
    result = pattern_post.figures(make_rows(margins))
    assert result["wrong_bits"] == 2
    assert result["weakest_mv"] == pytest.approx(-40.0)


def test_unresolved_bit_is_wrong():
    rows = make_rows()
    rows[4]["bit_level"] = 0.9
    assert pattern_post.figures(rows)["wrong_bits"] == 1


def test_missing_row_fails():
    rows = make_rows()
    del rows[11]
    with pytest.raises(BenchDataError):
        pattern_post.figures(rows)


def test_garbled_file_fails():
    with pytest.raises(BenchDataError):
        read_table(CASES / "pattern_rows_garbled.txt", pattern_post.COLUMNS)


def test_script_fails_without_its_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wrong_bits" not in result.stdout


@pytest.mark.parametrize("sense", [-0.5, 0.0, 18.7])
def test_sense_outside_the_fine_window_fails(sense):
    rows = make_rows()
    rows[7]["sense_ns"] = sense
    with pytest.raises(BenchDataError, match="fine-step window"):
        pattern_post.figures(rows)
