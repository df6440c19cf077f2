import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic"))
import run_icarus
from run_icarus import BenchLogError, read_results

CASES = pathlib.Path(__file__).parent / "cases"


def read_case(name, figure):
    return read_results((CASES / name).read_text(), figure)


def test_known_answer():
    figures, shown = read_case("logic_run_missed.txt", "failures")
    assert figures == {"failures": 2, "response_us": pytest.approx(9.1)}
    assert not any(" = " in line for line in shown)
    assert shown[-1].endswith("$finish called at 82801000 (1ps)")


@pytest.mark.parametrize("name, figure, message", [
    ("logic_run_no_done.txt", "failures", "did not reach its end"),
    ("logic_run_garbled.txt", "failures", "not a number"),
    ("logic_run_hidden_miss.txt", "failures", "missed cases"),
    ("reset_run_vvp_error.txt", "unknowns", "VVP ERROR"),
    ("reset_run_late_figure.txt", "unknowns", "after the end"),
    ("logic_run_missed.txt", "unknowns", "no unknowns figure"),
])
def test_unfinished_or_garbled_run_fails(name, figure, message):
    with pytest.raises(BenchLogError, match=message):
        read_case(name, figure)


def test_count_with_no_missed_case_fails():
    text = (CASES / "logic_run_missed.txt").read_text().replace("failed checks 2", "").replace(" miss ", " pass ")
    with pytest.raises(BenchLogError, match="no missed case"):
        read_results(text, "failures")


def test_usage_and_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_icarus.main(["flow"]) == 2
    assert run_icarus.main(["logic"]) == 2


def test_missing_source_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run_icarus, "SOURCES", ["rtl/missing_model.sv"])
    assert run_icarus.main(["reset", str(tmp_path)]) == 1
    assert "unknowns =" not in capsys.readouterr().out


def test_reset_bench_runs(tmp_path, capsys):
    assert run_icarus.main(["reset", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknowns = 0"
