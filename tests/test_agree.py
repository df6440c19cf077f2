import math
import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "agree"))
import agree_analysis as analysis
import agree_run
from agree_analysis import AgreeError

CASES = pathlib.Path(__file__).parent / "cases"


def trim_rows(name="agree_trim.txt"):
    return analysis.read_table((CASES / name).read_text(), analysis.TRIM_COLUMNS, None, name, 0)


def test_read_table_known_answer():
    rows = analysis.read_table((CASES / "agree_read.txt").read_text(), analysis.READ_COLUMNS, 16, "read", 0)
    reads = analysis.transistor_reads(rows, 1.8)
    assert reads[3] == (1, pytest.approx(1.70532 - 1.69225))
    assert reads[4] == (0, pytest.approx(1.6486 - 1.7502))
    assert sum(bit for bit, _ in reads) == 7


@pytest.mark.parametrize("name, message", [
    ("agree_read_garbled.txt", "rbl_a is '1.7o532'"),
    ("agree_read_short.txt", "8 rows, expected 16"),
])
def test_read_table_bad_input(name, message):
    with pytest.raises(AgreeError, match=message):
        analysis.read_table((CASES / name).read_text(), analysis.READ_COLUMNS, 16, name, 0)


def test_read_table_wrong_header():
    with pytest.raises(AgreeError, match="header"):
        analysis.read_table((CASES / "agree_read.txt").read_text(), analysis.CURRENT_COLUMNS, 16, "read", 0)


def test_missing_table(tmp_path):
    with pytest.raises(AgreeError, match="missing"):
        agree_run.table(tmp_path, "agree_read.txt", analysis.READ_COLUMNS, 16, 0)


def test_undecided_bit():
    with pytest.raises(AgreeError, match="neither"):
        analysis.bit_of(0.9, 1.8)


def test_trip_offset_known_answer():
    rows = trim_rows()
    offset = analysis.trip_offset(rows, 1.8, 0.5e-3)
    assert offset == pytest.approx((-3.298e-3 - 3.663e-3) / 2)
    shuffled = list(reversed(rows))
    assert analysis.trip_offset(shuffled, 1.8, 0.5e-3) == pytest.approx(offset)


def test_trip_offset_rejects_bad_searches():
    rows = trim_rows()
    with pytest.raises(AgreeError, match="wide"):
        analysis.trip_offset(rows[:7], 1.8, 0.5e-3)
    with pytest.raises(AgreeError, match="both values"):
        analysis.trip_offset([row for row in rows if row["bit_level"] > 1], 1.8, 0.5e-3)
    swapped = [dict(row, bit_level=1.8 - row["bit_level"]) for row in rows]
    with pytest.raises(AgreeError, match="above"):
        analysis.trip_offset(swapped, 1.8, 0.5e-3)


def test_model_reads_known_answer():
    reads = analysis.model_reads((CASES / "agree_model.txt").read_text())
    assert len(reads) == 16
    assert reads[0] == (1, pytest.approx(3.586517e-4))
    assert reads[4] == (0, pytest.approx(-1.238608e-1))


@pytest.mark.parametrize("name, message", [
    ("agree_model_no_done.txt", "did not finish"),
    ("agree_model_missing_row.txt", "15 reads"),
])
def test_model_reads_bad_input(name, message):
    with pytest.raises(AgreeError, match=message):
        analysis.model_reads((CASES / name).read_text())


def test_model_reads_garbled():
    text = (CASES / "agree_model.txt").read_text().replace("read 5 0", "read 5 x")
    with pytest.raises(AgreeError, match="read 5 x"):
        analysis.model_reads(text)


def test_figures_known_answer():
    spice = [(1, 0.020), (0, -0.030), (1, 0.010), (0, -0.100)]
    # the model's differential 10 % high on every read, and its third bit wrong
    model = [(1, 0.022), (0, -0.033), (0, 0.011), (0, -0.110)]
    currents = [(1e-6, 2e-6), (1.5e-6, 0.5e-6)]
    result = analysis.figures(spice, model, 0.002, currents)
    assert result["match"] == pytest.approx(0.75)
    assert result["dv_error"] == pytest.approx(0.1)
    assert result["dv_rms_mv"] == pytest.approx(1e3 * math.sqrt((0.02 ** 2 + 0.03 ** 2 + 0.01 ** 2 + 0.1 ** 2) / 4))
    assert result["iread_mean_na"] == pytest.approx(1250)
    assert result["near_reads"] == 2
    assert result["near_match"] == pytest.approx(0.5)


def test_figures_swapped_sign():
    spice = [(1, 0.040), (0, -0.030)]
    model = [(0, -0.040), (1, 0.030)]
    result = analysis.figures(spice, model, 0.0, [(1e-6, 1e-6)])
    assert result["match"] == 0
    assert result["dv_error"] == pytest.approx(2.0)


def test_figures_no_near_reads():
    result = analysis.figures([(1, 0.1)], [(1, 0.1)], 0.0, [(1e-6, 1e-6)])
    assert result["near_reads"] == 0
    assert "near_match" not in result


def test_check_passes():
    rows = [{"pass": name, "supply_v": 1.8, "temp_c": 27.0, "time_points": 100}
            for name in ("read", "current", "line", "trim0")]
    analysis.check_passes(rows, 1.8, 27)
    with pytest.raises(AgreeError, match="supply"):
        analysis.check_passes(rows[:3] + [dict(rows[3], supply_v=1.62)], 1.8, 27)
    with pytest.raises(AgreeError, match="planned 27"):
        analysis.check_passes([dict(rows[0], temp_c=0.0)] + rows[1:], 1.8, 27)
    with pytest.raises(AgreeError, match="no line pass"):
        analysis.check_passes([row for row in rows if row["pass"] != "line"], 1.8, 27)


def test_cell_currents_and_sense_delay():
    rows = [{"read": row, "row": row, "current_a": 1e-6, "current_b": 2e-6, "settled_a": 1.1e-6,
             "settled_b": 2.2e-6, "sense_ns": 4.0 + row / 10, "rwl_ns": 0.9} for row in range(16)]
    random.Random(1).shuffle(rows)
    currents = analysis.cell_currents(rows)
    assert currents[0] == (1e-6, 2e-6)
    assert analysis.sense_delay(rows) == pytest.approx(4.95e-9)
    rows[0]["current_b"] = -1e-9
    with pytest.raises(AgreeError, match="current of"):
        analysis.cell_currents(rows)


def test_die_text_round_trip():
    text = analysis.die_text([(1e-6, 2e-6)] * 16, -3e-3, 5e-9, 32e-15, 1.8)
    assert "read_current 15 1 2.000000000e-06" in text
    assert "offset 0 -3.000000000e-03" in text
    assert text.count("read_current") == 32
