import math
import pathlib
import random
import subprocess
import sys

import pytest

import offset_fit
from readout import BenchDataError

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset_fit.py"
HEADER = "pass row bit_level rbl_a rbl_b vvdd sense_ns"


def draw_rows(name, mu, sigma, count, seed, swap=False, mirror=False):
    """Reads with dv spread over +-25 mV and bits drawn from the probit model.

    swap exchanges the rbl_a and rbl_b columns; mirror also inverts the bit, as the pair read from its b side."""
    generator = random.Random(seed)
    lines = []
    for row in range(count):
        dv = generator.uniform(-25.0, 25.0)
        probability = 0.5 * math.erfc(-(dv - mu) / sigma / math.sqrt(2))
        bit = 1 if generator.random() < probability else 0
        rbl_a, rbl_b = 1.6 + dv / 2e3, 1.6 - dv / 2e3
        if swap or mirror:
            rbl_a, rbl_b = rbl_b, rbl_a
        if mirror:
            bit = 1 - bit
        lines.append(f"{name} {row % 16} {1.8 if bit else 0.0} {rbl_a:.9f} {rbl_b:.9f} 1.8 12.0")
    return lines


def write(folder, name, lines, header=HEADER):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header] + lines) + "\n")
    return path


def test_known_offset_and_sigma(tmp_path):
    write(tmp_path, "run1/pair_rows.txt", draw_rows("enrol", -5.0, 6.0, 2000, 1))
    write(tmp_path, "run2/pair_rows.txt", draw_rows("enrol", -5.0, 6.0, 2000, 2) + draw_rows("hot", 3.0, 2.5, 3000, 3))
    results = {result["name"]: result for result in offset_fit.fit_passes([str(tmp_path)])}
    assert results["enrol"]["reads"] == 4000
    assert results["enrol"]["mu"] == pytest.approx(-5.0, abs=0.8)
    assert results["enrol"]["sigma"] == pytest.approx(6.0, rel=0.15)
    assert results["hot"]["reads"] == 3000
    assert results["hot"]["mu"] == pytest.approx(3.0, abs=0.4)
    assert results["hot"]["sigma"] == pytest.approx(2.5, rel=0.2)


def test_mirrored_pair_flips_the_offset(tmp_path):
    straight = write(tmp_path, "straight.txt", draw_rows("enrol", -5.0, 6.0, 3000, 4))
    mirrored = write(tmp_path, "mirrored.txt", draw_rows("enrol", -5.0, 6.0, 3000, 4, mirror=True))
    first = offset_fit.fit_passes([str(straight)])[0]
    second = offset_fit.fit_passes([str(mirrored)])[0]
    assert first["mu"] == pytest.approx(-5.0, abs=0.8)
    assert second["mu"] == pytest.approx(-first["mu"], abs=1e-6)
    assert second["sigma"] == pytest.approx(first["sigma"], abs=1e-6)
    assert second["against"] == first["against"]


def test_swapped_bitlines_alone_fail(tmp_path):
    swapped = write(tmp_path, "swapped.txt", draw_rows("enrol", -5.0, 6.0, 3000, 4, swap=True))
    with pytest.raises(BenchDataError, match="bits fall as dv rises"):
        offset_fit.fit_passes([str(swapped)])


def test_reads_against_the_sign(tmp_path):
    lines = ["p 0 1.8 1.6040 1.6 1.8 12", "p 1 0.0 1.6030 1.6 1.8 12", "p 2 1.8 1.5990 1.6 1.8 12",
             "p 3 0.0 1.5988 1.6 1.8 12", "p 4 0.0 1.5950 1.6 1.8 12", "p 5 1.8 1.6080 1.6 1.8 12"]
    result = offset_fit.fit_passes([str(write(tmp_path, "rows.txt", lines))])[0]
    assert result["against"] == 2
    assert result["largest"] == pytest.approx(3.0, abs=1e-6)
    assert result["sigma"] > 0


def test_columns_read_by_name(tmp_path):
    lines = [" ".join(reversed(line.split())) for line in draw_rows("enrol", -5.0, 6.0, 3000, 4)]
    reordered = write(tmp_path, "reordered.txt", lines, header=" ".join(reversed(HEADER.split())))
    straight = write(tmp_path, "straight.txt", draw_rows("enrol", -5.0, 6.0, 3000, 4))
    first = offset_fit.fit_passes([str(straight)])[0]
    second = offset_fit.fit_passes([str(reordered)])[0]
    assert second["mu"] == pytest.approx(first["mu"], abs=1e-9)
    assert second["sigma"] == pytest.approx(first["sigma"], abs=1e-9)


def test_separated_reads_print_the_interval(tmp_path):
    lines = ["p 0 0.0 1.590 1.6 1.8 12", "p 1 0.0 1.598 1.6 1.8 12", "p 2 1.8 1.603 1.6 1.8 12",
             "p 3 1.8 1.610 1.6 1.8 12"]
    path = write(tmp_path, "rows.txt", lines)
    result = offset_fit.fit_passes([str(path)])[0]
    assert result["low"] == pytest.approx(-2.0, abs=1e-6)
    assert result["high"] == pytest.approx(3.0, abs=1e-6)
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "separated between -2 and 3 mV" in run.stderr


def test_one_sided_reads_are_separated(tmp_path):
    lines = ["p 0 1.8 1.590 1.6 1.8 12", "p 1 1.8 1.598 1.6 1.8 12", "p 2 1.8 1.603 1.6 1.8 12"]
    result = offset_fit.fit_passes([str(write(tmp_path, "rows.txt", lines))])[0]
    assert result["low"] == -math.inf
    assert result["high"] == pytest.approx(-10.0, abs=1e-6)


def test_script_prints_each_pass(tmp_path):
    write(tmp_path, "run1/pair_rows.txt", draw_rows("enrol", -5.0, 6.0, 500, 5) + draw_rows("cold", 0.0, 4.0, 500, 6))
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.split("\n")
    assert lines[0] == "pass reads mu_mv sigma_mv against max_against_mv"
    assert [line.split()[:2] for line in lines[1:3]] == [["enrol", "500"], ["cold", "500"]]


@pytest.mark.parametrize("case", ["pair_rows_garbled.txt", "offset_rows_missing_column.txt",
                                  "offset_rows_unresolved.txt", "offset_rows_short.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(BenchDataError):
        offset_fit.fit_passes([str(CASES / case)])
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "error:" in run.stderr


def test_missing_input_fails(tmp_path):
    for argument in (tmp_path / "absent.txt", tmp_path):
        with pytest.raises(BenchDataError):
            offset_fit.fit_passes([str(argument)])
        run = subprocess.run([sys.executable, str(SCRIPT), str(argument)], capture_output=True, text=True)
        assert run.returncode == 1
