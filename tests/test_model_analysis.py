import math
import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "model"))

import model_analysis as analysis  # noqa: E402
from model_analysis import ModelBenchError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# trim search

def comparator(offset, gain=-1.5e5, cells=0.040):
    """A pair whose cells give 40 mV and whose bench current lowers dv by gain per ampere."""
    def read(current):
        dv = cells + gain * current
        return dv, 1 if dv > offset else 0
    return read


def search_for(offset, gain=-1.5e5, cells=0.040, guess=-1.0e5, limit=30):
    pair = comparator(offset, gain, cells)
    search = analysis.TrimSearch(guess)
    current = 0.0
    for _ in range(limit):
        dv, bit = pair(current)
        search.add(current, dv, bit)
        if search.done():
            return search
        current = search.next_current()
    raise AssertionError("no trip point")


@pytest.mark.parametrize("offset", [-0.0123, -0.002, 0.0, 0.0007, 0.009, 0.150, -0.300])
def test_search_finds_the_offset(offset):
    search = search_for(offset)
    assert search.offset() == pytest.approx(offset, abs=0.3e-3)
    assert search.resolution() <= 0.5e-3


def test_search_sign_follows_rbl_a():
    # a pair that reads one only with rbl_a 20 mV above rbl_b has a positive offset
    assert search_for(0.020).offset() > 0.019
    assert search_for(-0.020).offset() < -0.019


def test_search_survives_a_wrong_gain_guess():
    search = search_for(0.005, gain=-3.0e5, guess=-0.5e5)
    assert search.offset() == pytest.approx(0.005, abs=0.3e-3)
    assert search.gain() == pytest.approx(-3.0e5, rel=1e-6)


def test_search_refuses_decisions_that_cross():
    search = analysis.TrimSearch(-1e5)
    search.add(0.0, 0.010, 0)
    search.add(1e-7, 0.002, 1)
    with pytest.raises(ModelBenchError):
        search.done()


def test_search_ends_inside_an_allowed_crossing():
    search = analysis.TrimSearch(-1e5, spread_allowed=10e-3)
    search.add(0.0, -0.2090, 1)
    search.add(1e-7, -0.2150, 1)
    search.add(2e-7, -0.2120, 0)
    assert search.done()
    assert search.offset() == pytest.approx(-0.2135)
    assert search.resolution() == pytest.approx(3e-3)


def test_search_refuses_an_undecided_read():
    search = analysis.TrimSearch(-1e5)
    with pytest.raises(ModelBenchError):
        search.add(0.0, 0.01, None)


def test_search_open_has_no_offset():
    search = analysis.TrimSearch(-1e5)
    search.add(0.0, 0.01, 1)
    with pytest.raises(ModelBenchError):
        search.offset()


def test_read_bit():
    assert analysis.read_bit(1.79, 1.8) == 1
    assert analysis.read_bit(0.01, 1.8) == 0
    assert analysis.read_bit(0.9, 1.8) is None
    assert analysis.read_bit(1.5, 1.98) is None


# ngspice output

def test_marked_values():
    lines = ["ngspice 3 -> echo", "@@read 1.5 -2e-3 7", "other 1 2 3"]
    assert analysis.marked_values(lines, "read", 3) == [[1.5, -2e-3, 7.0]]
    assert analysis.marked_values(lines, "cell", 1) == []


@pytest.mark.parametrize("line", ["@@read 1.5 2", "@@read 1.5 x 2", "@@read 1 nan 2", "@@read 1 2 3 4"])
def test_marked_values_garbled(line):
    with pytest.raises(ModelBenchError):
        analysis.marked_values([line], "read", 3)


def test_read_noise_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {10 ** (3 + k / 10):.6e} {1e-12:.6e}\n" for k in range(40)))
    frequencies, values = analysis.read_noise_table(path)
    assert len(frequencies) == 40 and values[5] == 1e-12


def test_read_noise_table_garbled():
    with pytest.raises(ModelBenchError):
        analysis.read_noise_table(CASES / "model_noise_garbled.txt")


def test_read_noise_table_missing(tmp_path):
    with pytest.raises(ModelBenchError):
        analysis.read_noise_table(tmp_path / "absent.txt")


# noise window

def logarithmic(low, high, per_decade=200):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_white_noise_over_a_window():
    # white density S over T seconds gives S T / 2
    frequencies = logarithmic(1e3, 1e13)
    window = 5e-9
    variance = analysis.window_variance(frequencies, [4e-24] * len(frequencies), window)
    assert variance == pytest.approx(4e-24 * window / 2, rel=0.01)
    longer = analysis.window_variance(frequencies, [4e-24] * len(frequencies), 2 * window)
    assert longer / variance == pytest.approx(2, rel=0.01)


def test_noise_window_refuses_falling_frequencies():
    with pytest.raises(ModelBenchError):
        analysis.window_variance([2e3, 1e3, 3e3], [1, 1, 1], 1e-9)
    with pytest.raises(ModelBenchError):
        analysis.window_variance([1e3, 2e3, 3e3], [1, -1, 1], 1e-9)


# statistics

def test_lognormal_moments():
    currents = [math.exp(-13 + 0.5 * z) for z in (-1, 1, -1, 1)]
    mean, sigma = analysis.lognormal_moments(currents)
    assert mean == pytest.approx(-13)
    assert sigma == pytest.approx(0.5 * math.sqrt(4 / 3))
    with pytest.raises(ModelBenchError):
        analysis.lognormal_moments([1e-6, 0.0])
    with pytest.raises(ModelBenchError):
        analysis.normal_moments([1.0])


def test_check_spread():
    analysis.check_spread(0.36, 8e-3)
    for ln_sigma, offset_sigma in ((3e-14, 8e-3), (0.36, 0.0), (0.0, 0.0)):
        with pytest.raises(ModelBenchError):
            analysis.check_spread(ln_sigma, offset_sigma)


def test_inter_distance_known_keys():
    full = (1 << 128) - 1
    # two of three pairs differ in every bit
    assert analysis.inter_distance([0, full, 0]) == pytest.approx(2 / 3)
    assert analysis.inter_distance([0, 0]) == 0
    half = int("f" * 16 + "0" * 16, 16)
    assert analysis.inter_distance([0, half]) == pytest.approx(0.5)


def test_inter_distance_matches_pairwise():
    generator = random.Random(3)
    keys = [generator.getrandbits(128) & generator.getrandbits(128) for _ in range(30)]
    pairs = [(a, b) for i, a in enumerate(keys) for b in keys[i + 1:]]
    direct = sum(analysis.distance(a, b) for a, b in pairs) / len(pairs)
    assert analysis.inter_distance(keys) == pytest.approx(direct)
    assert analysis.inter_distance(keys) < 0.45


def test_uniformity_and_aliasing():
    half = int("f" * 16 + "0" * 16, 16)
    assert analysis.uniformity([half, half]) == pytest.approx(0.5)
    assert analysis.uniformity([half, 0]) == pytest.approx(0.25)
    # half the positions always one and half always zero
    assert analysis.aliasing_sigma([half, half]) == pytest.approx(math.sqrt(0.25 * 128 / 127))
    assert analysis.aliasing_sigma([half, ~half & ((1 << 128) - 1)]) == 0


def test_intra_distance_and_error_rate():
    reference = 0
    runs = [0, 1, 3]
    # distances 1, 2 and 1 bits
    assert analysis.intra_distance(runs) == pytest.approx(4 / 3 / 128)
    assert analysis.error_rate(reference, runs) == pytest.approx(1 / 128)
    with pytest.raises(ModelBenchError):
        analysis.intra_distance([5])


# testbench output

def key_lines(dies, runs):
    lines = [f"key {die} {run} {die * 16 + run:032x} 9.250" for die in range(dies) for run in range(runs)]
    return lines + [f"done {dies}"]


def test_read_keys():
    keys, responses = analysis.read_keys(key_lines(3, 2), 3, 2)
    assert keys[(2, 1)] == 33
    assert max(responses) == pytest.approx(9.25)


def test_read_keys_garbled():
    lines = (CASES / "model_keys_garbled.txt").read_text().splitlines()
    with pytest.raises(ModelBenchError):
        analysis.read_keys(lines, 2, 2)


@pytest.mark.parametrize("change", ["unfinished", "missing", "repeated"])
def test_read_keys_incomplete(change):
    lines = key_lines(2, 2)
    if change == "unfinished":
        lines = lines[:-1]
    elif change == "missing":
        lines = lines[1:]
    else:
        lines[1] = lines[0]
    with pytest.raises(ModelBenchError):
        analysis.read_keys(lines, 2, 2)


def test_die_text_round_numbers():
    currents = [[1e-6 * (row + 1)] * 16 for row in range(16)]
    text = analysis.die_text(currents, [0.001] * 8, {"sense_delay": 6e-9})
    lines = text.splitlines()
    assert lines[0] == "read_current 0 0 1.000000000e-06"
    assert "offset 7 1.000000000e-03" in lines
    assert lines[-1] == "sense_delay 6.000000000e-09"
    assert len(lines) == 256 + 8 + 1


def test_draw_die_moments():
    generator = analysis.seeded_generator("test", 1)
    lns, offsets = [], []
    for _ in range(200):
        currents, pair_offsets = analysis.draw_die(generator, -13.0, 0.4, 0.002, 0.008)
        lns += [math.log(value) for row in currents for value in row]
        offsets += pair_offsets
    mean, sigma = analysis.normal_moments(lns)
    assert mean == pytest.approx(-13.0, abs=0.01)
    assert sigma == pytest.approx(0.4, rel=0.02)
    mean, sigma = analysis.normal_moments(offsets)
    assert mean == pytest.approx(0.002, abs=0.001)
    assert sigma == pytest.approx(0.008, rel=0.1)


# read lines of the array deck

import model_run  # noqa: E402


def read_line(dout_sense=1.8, dout_end=1.8, rbl_a=1.70, rbl_b=1.72, first=1.5e-7):
    shared = [first, first + 0.9e-9, first + 7e-9, first + 5.4e-9, 1.8, 1.798, 4.7e-7, 1.0]
    pair = [rbl_a, rbl_b, 1.86, 1.861, dout_sense, dout_end]
    return "@@read " + " ".join(f"{value:.6g}" for value in shared + pair * model_run.ARRAY_PAIRS)


def test_parse_read_known_line():
    read = model_run.parse_read([read_line(dout_sense=0.0)])
    assert read["sense"] - read["clock"] == pytest.approx(5.4e-9)
    pair = read["pairs"][-1]
    # rbl_a 20 mV under rbl_b, read as one: dv is rbl_a - rbl_b
    assert pair["dv"] == pytest.approx(-0.020)
    assert pair["bit"] == 1 and pair["before"] == 0


@pytest.mark.parametrize("line", [
    read_line(dout_end=0.9),
    read_line(rbl_a=-1),
    read_line().rsplit(" ", 1)[0],
    read_line().replace("1.72", "1.7z", 1),
])
def test_parse_read_refuses(line):
    with pytest.raises(ModelBenchError):
        model_run.parse_read([line])


def test_parse_read_needs_one_line():
    with pytest.raises(ModelBenchError):
        model_run.parse_read([])
    with pytest.raises(ModelBenchError):
        model_run.parse_read([read_line(), read_line()])


def test_read_port_takes_the_cell_stack():
    lines = model_run.read_port()
    assert lines[0].startswith(".subckt model_read_port rbl rwl q vss")
    assert any(line.startswith("xm8 rbl rwl mid") for line in lines)
    assert any(line.startswith("xm7 mid q vss") for line in lines)


def test_read_port_without_the_stack(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "wavid_cell.spice").write_text(".subckt wavid_cell a b\n.ends\n")
    (tmp_path / "spice" / "wavid_sense.spice").write_text(".subckt wavid_sense a b\n.ends\n")
    monkeypatch.setattr(model_run, "ROOT", tmp_path)
    with pytest.raises(ModelBenchError):
        model_run.read_port()
    with pytest.raises(ModelBenchError):
        model_run.sense_sizes()
