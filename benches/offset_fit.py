"""Sense amplifier offset fitted from the pair bench's reads.

Each read's bit is fitted on its bitline differential at sae, dv = rbl_a - rbl_b, with the probit model
P(bit = 1) = Phi((dv - mu) / sigma), by maximum likelihood and separately for each pass. Arguments are
pair_rows.txt files or run folders, which are searched for pair_rows.txt.

Reads whose bits are perfectly separated by dv (or all equal) have no finite fit: the likelihood grows
without bound as sigma goes to zero. Such a pass prints the interval that separates its reads in place of
mu and sigma, and the script exits with status 1."""

import math
import pathlib
import sys

from readout import BenchDataError, logic_level

COLUMNS = ("pass", "row", "bit_level", "rbl_a", "rbl_b", "vvdd")
NUMERIC = ("bit_level", "rbl_a", "rbl_b", "vvdd")
ITERATIONS = 200
TOLERANCE = 1e-10


class SeparatedError(Exception):
    pass


def table_files(arguments):
    files = []
    for argument in arguments:
        path = pathlib.Path(argument)
        if path.is_dir():
            found = sorted(path.rglob("pair_rows.txt"))
            if not found:
                raise BenchDataError(f"{path}: no pair_rows.txt")
            files.extend(found)
        elif path.is_file():
            files.append(path)
        else:
            raise BenchDataError(f"{path}: no such file or folder")
    if not files:
        raise BenchDataError("no pair_rows.txt given")
    return files


def read_reads(path):
    """(pass, dv in mV, bit) for every line of one table, reading the columns by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise BenchDataError(f"{path}: no reads")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchDataError(f"{path}: missing column {' '.join(missing)}")
    where = {name: header.index(name) for name in COLUMNS}
    reads = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = {name: float(fields[where[name]]) for name in NUMERIC}
        except ValueError as error:
            raise BenchDataError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchDataError(f"{path}:{number}: value is not finite")
        bit = logic_level(values["bit_level"], values["vvdd"])
        if bit is None:
            raise BenchDataError(f"{path}:{number}: dout at {values['bit_level']:.4g} V is unresolved "
                                 f"against vvdd {values['vvdd']:.4g} V")
        reads.append((fields[where["pass"]], 1e3 * (values["rbl_a"] - values["rbl_b"]), bit))
    return reads


def log_phi(z):
    if z > -30:
        return math.log(0.5 * math.erfc(-z / math.sqrt(2)))
    return -z * z / 2 - math.log(-z) - 0.5 * math.log(2 * math.pi) + math.log(1 - 1 / z ** 2 + 3 / z ** 4)


def mills(z):
    """phi(z) / Phi(z)."""
    if z > -30:
        return math.exp(-z * z / 2) / math.sqrt(2 * math.pi) / (0.5 * math.erfc(-z / math.sqrt(2)))
    return -z / (1 - 1 / z ** 2 + 3 / z ** 4)


def log_likelihood(reads, a, b):
    return sum(log_phi((2 * bit - 1) * (a + b * dv)) for dv, bit in reads)


def separation(reads):
    """The interval between the zeros and the ones, or None where they overlap."""
    zeros = [dv for dv, bit in reads if bit == 0]
    ones = [dv for dv, bit in reads if bit == 1]
    if not zeros:
        return -math.inf, min(ones)
    if not ones:
        return max(zeros), math.inf
    if max(zeros) <= min(ones):
        return max(zeros), min(ones)
    return None


def fit(reads):
    """mu and sigma in mV, by Newton steps on a + b dv, where the log-likelihood is concave."""
    interval = separation(reads)
    if interval is not None:
        raise SeparatedError(interval)
    spread = max(dv for dv, bit in reads) - min(dv for dv, bit in reads)
    a, b = 0.0, 1.0 / spread
    current = log_likelihood(reads, a, b)
    for _ in range(ITERATIONS):
        grad_a = grad_b = h_aa = h_ab = h_bb = 0.0
        for dv, bit in reads:
            sign = 2 * bit - 1
            z = sign * (a + b * dv)
            ratio = mills(z)
            first = sign * ratio
            second = -ratio * (z + ratio)
            grad_a += first
            grad_b += first * dv
            h_aa += second
            h_ab += second * dv
            h_bb += second * dv * dv
        determinant = h_aa * h_bb - h_ab * h_ab
        if determinant <= 0:
            raise BenchDataError("the likelihood is not concave at the fit")
        step_a = -(h_bb * grad_a - h_ab * grad_b) / determinant
        step_b = -(h_aa * grad_b - h_ab * grad_a) / determinant
        scale = 1.0
        for _ in range(60):
            trial = log_likelihood(reads, a + scale * step_a, b + scale * step_b)
            if trial >= current:
                break
            scale /= 2
        else:
            raise BenchDataError("no step raises the likelihood")
        a, b = a + scale * step_a, b + scale * step_b
        change = abs(trial - current)
        current = trial
        if change < TOLERANCE and abs(scale * step_b) <= TOLERANCE * abs(b) + 1e-15:
            break
    else:
        raise BenchDataError(f"the fit did not converge in {ITERATIONS} steps")
    if b <= 0:
        raise BenchDataError("bits fall as dv rises, so the fit has no positive sigma")
    return -a / b, 1 / b


def against(reads):
    """Reads whose bit is against the sign of dv, and the largest such |dv| in mV."""
    wrong = [abs(dv) for dv, bit in reads if (dv > 0 and bit == 0) or (dv < 0 and bit == 1)]
    return len(wrong), max(wrong, default=0.0)


def fit_passes(arguments):
    passes = {}
    for path in table_files(arguments):
        for name, dv, bit in read_reads(path):
            passes.setdefault(name, []).append((dv, bit))
    results = []
    for name, reads in passes.items():
        count, largest = against(reads)
        try:
            mu, sigma = fit(reads)
            results.append(dict(name=name, reads=len(reads), mu=mu, sigma=sigma, against=count, largest=largest))
        except SeparatedError as separated:
            low, high = separated.args[0]
            results.append(dict(name=name, reads=len(reads), low=low, high=high, against=count, largest=largest))
    return results


def report(results):
    print("pass reads mu_mv sigma_mv against max_against_mv")
    separated = False
    for result in results:
        if "mu" in result:
            print(f"{result['name']} {result['reads']} {result['mu']:.4g} {result['sigma']:.4g} "
                  f"{result['against']} {result['largest']:.4g}")
        else:
            separated = True
            print(f"{result['name']} {result['reads']} separated separated {result['against']} "
                  f"{result['largest']:.4g}")
    for result in results:
        if "mu" not in result:
            print(f"pass {result['name']}: reads separated between {result['low']:.4g} and {result['high']:.4g} mV, "
                  f"so sigma has no maximum-likelihood value above zero", file=sys.stderr)
    return 1 if separated else 0


def main(arguments):
    if not arguments:
        print("usage: offset_fit.py pair_rows.txt|run_folder ...", file=sys.stderr)
        return 2
    try:
        results = fit_passes(arguments)
    except BenchDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(results)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
