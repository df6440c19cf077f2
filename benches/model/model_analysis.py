"""Parsers, the parallel trim search and the key statistics of the model bench."""

import math
import random


class ModelBenchError(Exception):
    pass


KEY_BITS = 128
PAIRS = 8
ROWS = 16
COLUMNS = 16


def marked_values(lines, tag, count):
    """Floats of every output line '@@TAG v1 v2 ...', each line holding exactly count of them."""
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0] != "@@" + tag:
            continue
        if len(fields) != count + 1:
            raise ModelBenchError(f"{tag}: {len(fields) - 1} values, expected {count}: {line.strip()}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise ModelBenchError(f"{tag}: {error}: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise ModelBenchError(f"{tag}: value is not finite: {line.strip()}")
        rows.append(values)
    return rows


def read_bit(dout, supply):
    """1 when the a side won (rbl_a stayed higher), 0 for the b side, None for a level between."""
    if dout > 0.8 * supply:
        return 1
    if dout < 0.2 * supply:
        return 0
    return None


class TrimSearch:
    """Trip point of one pair in rbl_a - rbl_b at sae, from reads with a bench current on rbl_a.

    A positive current pulls rbl_a down, so dv falls as the current rises. Every read gives its dv and
    bit, and the bracket is kept in dv, so the current's gain only guides the next choice.
    """

    def __init__(self, gain_guess, first_step=4e-3, tolerance=0.5e-3, spread_allowed=1e-3):
        if gain_guess >= 0:
            raise ModelBenchError("the gain of a current on rbl_a must be negative")
        self.gain_guess = gain_guess
        self.first_step = first_step
        self.tolerance = tolerance
        self.spread_allowed = spread_allowed
        self.reads = []
        self.step = first_step

    def add(self, current, dv, bit):
        if bit not in (0, 1):
            raise ModelBenchError(f"undecided read at {dv * 1e3:.3f} mV")
        self.reads.append((current, dv, bit))

    def bracket(self):
        """Highest dv that read zero and lowest dv that read one."""
        zeros = [dv for _, dv, bit in self.reads if bit == 0]
        ones = [dv for _, dv, bit in self.reads if bit == 1]
        return (max(zeros) if zeros else None), (min(ones) if ones else None)

    def done(self):
        low, high = self.bracket()
        if low is None or high is None:
            return False
        if high < low and low - high > self.spread_allowed:
            raise ModelBenchError(f"decisions cross over {(low - high) * 1e3:.3f} mV of dv, more than "
                                  f"{self.spread_allowed * 1e3:.3f} mV")
        return high - low <= self.tolerance

    def offset(self):
        low, high = self.bracket()
        if not self.done():
            raise ModelBenchError("the search has not closed")
        return (low + high) / 2

    def resolution(self):
        low, high = self.bracket()
        return abs(high - low)

    def gain(self):
        """dv per ampere from a straight-line fit of the reads, or the guess while it is not usable."""
        currents = [current for current, _, _ in self.reads]
        if len(set(currents)) < 2:
            return self.gain_guess
        count = len(self.reads)
        mean_current = sum(currents) / count
        mean_dv = sum(dv for _, dv, _ in self.reads) / count
        spread = sum((current - mean_current) ** 2 for current in currents)
        slope = sum((current - mean_current) * (dv - mean_dv) for current, dv, _ in self.reads) / spread
        if slope >= 0.2 * self.gain_guess:
            return self.gain_guess
        return slope

    def next_current(self):
        """Current for the next read: the middle of the bracket, or a step outward that doubles."""
        if not self.reads:
            raise ModelBenchError("the search needs a read without current first")
        low, high = self.bracket()
        if low is not None and high is not None:
            target = (low + high) / 2
        elif high is not None:
            target = min(0.0, high - self.step)
            if target < 0.0 and high <= 0.0:
                self.step *= 2
        else:
            target = max(0.0, low + self.step)
            if target > 0.0 and low >= 0.0:
                self.step *= 2
        gain = self.gain()
        current, dv, _ = self.reads[-1]
        return current + (target - dv) / gain


def normal_moments(values):
    """Mean and sample sigma."""
    count = len(values)
    if count < 2:
        raise ModelBenchError(f"{count} values, at least 2 needed")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def lognormal_moments(currents):
    """Mean and sample sigma of ln(current), for currents in amperes."""
    if any(current <= 0 for current in currents):
        raise ModelBenchError("a read current is not positive")
    return normal_moments([math.log(current) for current in currents])


def check_spread(ln_sigma, offset_sigma):
    """A run with mismatch whose draws are all alike fails."""
    # identical stacks still differ by about 1e-14 in ln, so no spread means a spread under these
    if ln_sigma < 1e-4 or offset_sigma < 1e-6:
        raise ModelBenchError(f"mismatch is on, yet the draws have no spread (ln-sigma {ln_sigma:.3g}, "
                              f"offset sigma {offset_sigma:.3g} V)")


def window_variance(frequencies, density, window):
    """Variance of the integral of a noise over window seconds, from its one-sided density (unit^2/Hz).

    The integrator's response is |H(f)|^2 = sin^2(pi f T) / (pi f)^2, which gives density T / 2 for a white noise.
    Trapezoids in ln f, so the grid may be logarithmic.
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise ModelBenchError("noise table needs matching frequency and density columns")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise ModelBenchError("noise frequencies must be positive and rising")
    total = 0.0
    previous = None
    for frequency, value in zip(frequencies, density):
        if value < 0 or not math.isfinite(value):
            raise ModelBenchError(f"noise density {value} at {frequency} Hz")
        phase = math.pi * frequency * window
        weight = (math.sin(phase) / (math.pi * frequency)) ** 2 if phase > 1e-6 else window ** 2
        point = (math.log(frequency), value * weight * frequency)
        if previous:
            total += (point[0] - previous[0]) * (point[1] + previous[1]) / 2
        previous = point
    return total


def read_noise_table(path):
    """Frequency and density columns of a wrdata file of one noise vector (frequency, value, repeated)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelBenchError(f"{path}: {error.strerror}") from error
    frequencies, values = [], []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise ModelBenchError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            frequency, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise ModelBenchError(f"{path}:{number}: {error}") from error
        frequencies.append(frequency)
        values.append(value)
    if len(frequencies) < 10:
        raise ModelBenchError(f"{path}: {len(frequencies)} points")
    return frequencies, values


def draw_die(generator, current_ln_mean, current_ln_sigma, offset_mean, offset_sigma):
    """Cell currents [row][column] and pair offsets of one die."""
    currents = [[math.exp(generator.gauss(current_ln_mean, current_ln_sigma)) for _ in range(COLUMNS)]
                for _ in range(ROWS)]
    offsets = [generator.gauss(offset_mean, offset_sigma) for _ in range(PAIRS)]
    return currents, offsets


def die_text(currents, offsets, scalars):
    lines = []
    for row, values in enumerate(currents):
        for column, value in enumerate(values):
            lines.append(f"read_current {row} {column} {value:.9e}")
    for pair, value in enumerate(offsets):
        lines.append(f"offset {pair} {value:.9e}")
    for name, value in scalars.items():
        lines.append(f"{name} {value:.9e}")
    return "\n".join(lines) + "\n"


def read_keys(lines, dies, runs):
    """Keys and response times from the testbench's 'key DIE RUN HEX MICROSECONDS' lines."""
    keys = {}
    responses = []
    finished = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done":
            if len(fields) != 2 or fields[1] != str(dies):
                raise ModelBenchError(f"testbench ended with '{line.strip()}', expected done {dies}")
            finished = True
            continue
        if fields[0] != "key":
            continue
        if len(fields) != 5:
            raise ModelBenchError(f"garbled key line: {line.strip()}")
        try:
            die, run = int(fields[1]), int(fields[2])
            value = int(fields[3], 16)
            response = float(fields[4])
        except ValueError as error:
            raise ModelBenchError(f"garbled key line: {line.strip()}") from error
        if len(fields[3]) != KEY_BITS // 4 or not math.isfinite(response):
            raise ModelBenchError(f"garbled key line: {line.strip()}")
        if not (0 <= die < dies and 0 <= run < runs) or (die, run) in keys:
            raise ModelBenchError(f"unexpected key line: {line.strip()}")
        keys[(die, run)] = value
        responses.append(response)
    if not finished:
        raise ModelBenchError("testbench did not finish")
    if len(keys) != dies * runs:
        raise ModelBenchError(f"{len(keys)} keys, expected {dies * runs}")
    return keys, responses


def distance(first, second):
    return bin(first ^ second).count("1") / KEY_BITS


def inter_distance(keys):
    """Mean fractional Hamming distance over every pair of keys, from the ones count of each bit position."""
    count = len(keys)
    if count < 2:
        raise ModelBenchError("at least two keys are needed")
    differing = 0
    for bit in range(KEY_BITS):
        ones = sum((key >> bit) & 1 for key in keys)
        differing += ones * (count - ones)
    return differing / (KEY_BITS * count * (count - 1) / 2)


def bit_fractions(keys):
    return [sum((key >> bit) & 1 for key in keys) / len(keys) for bit in range(KEY_BITS)]


def uniformity(keys):
    return sum(bit_fractions(keys)) / KEY_BITS


def aliasing_sigma(keys):
    """Spread over the bit positions of each position's fraction of ones."""
    return normal_moments(bit_fractions(keys))[1]


def intra_distance(runs):
    """Mean fractional Hamming distance between the keys of one die, over every pair of them."""
    pairs = [(a, b) for index, a in enumerate(runs) for b in runs[index + 1:]]
    if not pairs:
        raise ModelBenchError("at least two keys of a die are needed")
    return sum(distance(a, b) for a, b in pairs) / len(pairs)


def error_rate(reference, runs):
    """Mean fraction of key bits that differ from the die's key read with noise off."""
    if not runs:
        raise ModelBenchError("no keys to compare")
    return sum(distance(reference, key) for key in runs) / len(runs)


def seeded_generator(*parts):
    return random.Random("/".join(str(part) for part in parts))
