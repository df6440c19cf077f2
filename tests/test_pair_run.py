import os
import pathlib
import subprocess
import sys

import pytest

import pair_post
import pair_run
from readout import BenchDataError

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pair_run.py"

HEADER = """* ss temp=0.0 vdd=1.62 sample 3
.param MC_MM_SWITCH=1
.include /models/fet.spice
.option seed=3
.temp 0.0
.param vdd=1.62
"""
CELLS = b".subckt wavid_core a b\n.ends\n"
DECK = "title\n.tran 1n 2n\n"


def pass_text(bits, drop=0.4, sense=12.0):
    """One pass's table as pair.sp writes it, one row a bit; ones at the supply, zeros at ground."""
    lines = [" ".join(pair_run.PASS_COLUMNS)]
    for row, bit in enumerate(bits):
        middle = 1.8 - drop
        lines.append(f"{row} {1.8 if bit else 0.0} {middle + 0.02} {middle - 0.02} 1.8 {sense} 21.6 "
                     f"{sense - 0.9} {sense + 2.3}")
    return "\n".join(lines) + "\n"


def with_header(text, vdd, temp, comment="* another title"):
    return "\n".join(comment if line.startswith("*") else
                     f".temp {temp}" if line.startswith(".temp") else
                     f".param vdd={vdd}" if line.startswith(".param vdd") else line
                     for line in text.splitlines())


def test_nominal_point_needs_one_pass():
    assert pair_run.points(1.8, 27.0) == [(1.8, 27.0)]
    assert pair_run.points(1.62, 0.0) == [(1.62, 0.0), (1.8, 27.0)]
    assert pair_run.points(1.8, 85.0) == [(1.8, 85.0), (1.8, 27.0)]
    assert pair_run.points(1.98, 27.0) == [(1.98, 27.0), (1.8, 27.0)]


def test_key_ignores_the_run_point_and_title_only():
    enrolment = (1.8, 27.0)
    key = pair_run.pass_key(HEADER, CELLS, DECK, enrolment)
    # the same pass asked for by a run at another point of the same corner and sample
    assert pair_run.pass_key(with_header(HEADER, 1.98, 85.0), CELLS, DECK, enrolment) == key
    # another sample, another pass point, other cells or another deck is another pass
    assert pair_run.pass_key(HEADER.replace("seed=3", "seed=4"), CELLS, DECK, enrolment) != key
    assert pair_run.pass_key(HEADER, CELLS, DECK, (1.62, 0.0)) != key
    assert pair_run.pass_key(HEADER, CELLS, DECK, (1.8, 0.0)) != key
    assert pair_run.pass_key(HEADER, CELLS + b"*\n", DECK, enrolment) != key
    assert pair_run.pass_key(HEADER, CELLS, DECK + "*\n", enrolment) != key
    assert pair_run.pass_key(HEADER.replace("fet.spice", "fet_ff.spice"), CELLS, DECK, enrolment) != key


def test_pass_deck_sets_its_own_point():
    text = pair_run.pass_deck(HEADER, pathlib.Path("/run/cells.spice"), "title\n.include $ROOT/x.inc\n", (1.8, 27.0))
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".temp 0.0" not in lines and ".param vdd=1.62" not in lines
    assert lines.count(".temp 27") == 1
    assert ".option seed=3" in lines
    assert f".include {pair_run.ROOT}/x.inc" in lines
    assert lines[-2:] == [".param vdd=1.8", ".end"]


def run_with_store(tmp_path, point, stored, log=True):
    """Runs the script at a point with every pass it needs already stored; ngspice is kept off its path."""
    folder = tmp_path / "ss_sample_3"
    folder.mkdir()
    (folder / "header.spice").write_text(with_header(HEADER, *point))
    (folder / "cells.spice").write_bytes(CELLS)
    store = tmp_path / "pass_store"
    store.mkdir()
    deck = pair_run.DECK.read_text()
    for pass_point, text in stored.items():
        key = pair_run.pass_key(HEADER, CELLS, deck, pass_point)
        (store / key).write_text(text)
        if log:
            (store / f"{key}.log").write_text(f"ngspice log of the pass at {pass_point[0]} V\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(point[0]),
                       SIGNOFF_TEMP=str(point[1]), PATH=str(tmp_path / "no_tools"))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    return result, folder


ENROLMENT = [1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1]


def test_stored_passes_give_the_figures(tmp_path):
    point = list(ENROLMENT)
    for row in (3, 9):
        point[row] = 1 - point[row]
    result, folder = run_with_store(tmp_path, (1.62, 0.0), {(1.62, 0.0): pass_text(point, drop=0.3),
                                                            (1.8, 27.0): pass_text(ENROLMENT, drop=0.5, sense=9.0)})
    assert result.returncode == 0, result.stdout
    assert "read from the pass store" in result.stdout
    assert "ber = 0.125\n" in result.stdout
    assert "ones = 0.625\n" in result.stdout
    assert "sense_ns = 12\n" in result.stdout
    assert "drop_ratio = 0.6\n" in result.stdout
    rows = pair_post.split_passes(pair_run.read_table(folder / "pair_rows.txt", pair_post.COLUMNS))
    assert [row["bit_level"] for row in rows[0]] == [1.8 if bit else 0.0 for bit in point]
    assert [row["sense_ns"] for row in rows[1]] == [9.0] * 16


def test_point_and_enrolment_are_not_swapped(tmp_path):
    # all ones at the point, ten of sixteen at enrolment: ones counts the enrolment pass
    result, _ = run_with_store(tmp_path, (1.98, 85.0), {(1.98, 85.0): pass_text([1] * 16),
                                                        (1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode == 0, result.stdout
    assert "ones = 0.625\n" in result.stdout
    assert "ber = 0.375\n" in result.stdout


def test_nominal_point_reads_one_pass_twice(tmp_path):
    result, _ = run_with_store(tmp_path, (1.8, 27.0), {(1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode == 0, result.stdout
    assert result.stdout.count("read from the pass store") == 1
    assert "ber = 0\n" in result.stdout
    assert "drop_ratio = 1\n" in result.stdout


def test_garbled_stored_pass_fails(tmp_path):
    garbled = (CASES / "pair_rows_garbled.txt").read_text()
    garbled = "\n".join(" ".join(line.split()[1:]) for line in garbled.splitlines()) + "\n"
    result, _ = run_with_store(tmp_path, (1.62, 0.0), {(1.62, 0.0): garbled, (1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode != 0
    assert "Error: pair bench" in result.stdout
    assert "ber" not in result.stdout


def test_short_stored_pass_fails(tmp_path):
    short = "".join(pass_text(ENROLMENT).splitlines(keepends=True)[:-1])
    result, _ = run_with_store(tmp_path, (1.62, 0.0), {(1.62, 0.0): short, (1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode != 0
    assert "rows" in result.stdout


def test_missing_pass_without_ngspice_fails(tmp_path):
    result, _ = run_with_store(tmp_path, (1.62, 0.0), {(1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode != 0
    assert "Error: pair bench" in result.stdout


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stdout


def test_read_pass_wants_every_row(tmp_path):
    table = tmp_path / "rows.txt"
    lines = pass_text(ENROLMENT).splitlines()
    table.write_text("\n".join(lines[:5] + [lines[5].replace("4 ", "3 ", 1)] + lines[6:]) + "\n")
    with pytest.raises(BenchDataError):
        pair_run.read_pass(table)


def test_stored_log_is_printed(tmp_path):
    result, _ = run_with_store(tmp_path, (1.62, 0.0), {(1.62, 0.0): pass_text(ENROLMENT),
                                                       (1.8, 27.0): pass_text(ENROLMENT)})
    assert result.returncode == 0, result.stdout
    assert "ngspice log of the pass at 1.62 V" in result.stdout
    assert "ngspice log of the pass at 1.8 V" in result.stdout


def test_stored_rows_without_their_log_fail(tmp_path):
    result, _ = run_with_store(tmp_path, (1.62, 0.0), {(1.62, 0.0): pass_text(ENROLMENT),
                                                       (1.8, 27.0): pass_text(ENROLMENT)}, log=False)
    assert result.returncode != 0
    assert "Error: pair bench" in result.stdout
