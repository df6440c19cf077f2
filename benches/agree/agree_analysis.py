"""Tables of the agreement deck, the model's die file and output, and the figures."""

import math

READ_COLUMNS = ("read", "row", "bit_level", "rbl_a", "rbl_b", "precharge_a", "precharge_b", "sense_ns")
CURRENT_COLUMNS = ("read", "row", "current_a", "current_b", "settled_a", "settled_b", "sense_ns", "rwl_ns")
LINE_COLUMNS = ("side", "current", "slope_own", "slope_other", "cap")
TRIM_COLUMNS = ("trial", "current", "dv", "bit_level", "sense_ns")
PASS_COLUMNS = ("pass", "supply_v", "temp_c", "time_points")

ROWS = 16
# the sense delay and the model's currents come from reads past the word line's settling
SETTLED_FROM = 4
# reads within three offset sigmas of the offset, 8 mV of sigma at tt
NEAR_WINDOW = 24e-3
SUPPLY_TOLERANCE = 1e-3
TEMP_TOLERANCE = 0.05


class AgreeError(Exception):
    pass


def read_table(text, columns, count=None, name="table", text_columns=1):
    """Rows of a whitespace table under its header line, every field after the first text_columns a number."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise AgreeError(f"{name}: empty")
    if tuple(lines[0].split()) != tuple(columns):
        raise AgreeError(f"{name}: header {lines[0]!r}, expected {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise AgreeError(f"{name}:{number}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for index, (column, field) in enumerate(zip(columns, fields)):
            if index < text_columns:
                row[column] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise AgreeError(f"{name}:{number}: {column} is {field!r}") from None
            if not math.isfinite(value):
                raise AgreeError(f"{name}:{number}: {column} is {field}")
            row[column] = value
        rows.append(row)
    if count is not None and len(rows) != count:
        raise AgreeError(f"{name}: {len(rows)} rows, expected {count}")
    return rows


def check_passes(rows, vdd, temp):
    """Every analysis ran at the planned supply and temperature, and the read, current and line passes ran."""
    names = [row["pass"] for row in rows]
    for needed in ("read", "current", "line"):
        if needed not in names:
            raise AgreeError(f"passes: no {needed} pass")
    if not any(name.startswith("trim") for name in names):
        raise AgreeError("passes: no trim read")
    for row in rows:
        if abs(row["supply_v"] - vdd) > SUPPLY_TOLERANCE:
            raise AgreeError(f"pass {row['pass']}: supply {row['supply_v']:.4f} V, planned {vdd} V")
        if abs(row["temp_c"] - temp) > TEMP_TOLERANCE:
            raise AgreeError(f"pass {row['pass']}: {row['temp_c']:.3f} C, planned {temp} C")


def bit_of(level, supply):
    if level > 0.8 * supply:
        return 1
    if level < 0.2 * supply:
        return 0
    raise AgreeError(f"dout at {level:.3f} V of {supply} V decided neither value")


def transistor_reads(rows, supply):
    """Bit and rbl_a - rbl_b at sae of each row, in row order."""
    reads = sorted(rows, key=lambda row: row["row"])
    if [int(row["row"]) for row in reads] != list(range(ROWS)):
        raise AgreeError("read table: rows are not 0 to 15 once each")
    return [(bit_of(row["bit_level"], supply), row["rbl_a"] - row["rbl_b"]) for row in reads]


def cell_currents(rows):
    """Read current of the a and the b cell of each row, the hold source's charge from the word line's
    rise to sae over that time, so that the word line's edge counts as it does in a read."""
    reads = sorted(rows, key=lambda row: row["row"])
    if [int(row["row"]) for row in reads] != list(range(ROWS)):
        raise AgreeError("current table: rows are not 0 to 15 once each")
    currents = [(row["current_a"], row["current_b"]) for row in reads]
    for row, pair in enumerate(currents):
        if min(pair) <= 0:
            raise AgreeError(f"current table: row {row} has a current of {min(pair):.3e} A")
    return currents


def sense_delay(rows):
    """Mean word line to sae time of the settled reads, in seconds."""
    delays = [row["sense_ns"] for row in rows if row["read"] >= SETTLED_FROM]
    if not delays or min(delays) <= 0:
        raise AgreeError("current table: no settled sense delay")
    return sum(delays) / len(delays) * 1e-9


def line_cap(rows):
    sides = sorted(row["side"] for row in rows)
    if sides != ["a", "b"]:
        raise AgreeError(f"line table: sides {sides}, expected a and b")
    caps = [row["cap"] for row in rows]
    if min(caps) <= 0:
        raise AgreeError(f"line table: capacitance {min(caps):.3e} F")
    return sum(caps) / len(caps)


def trip_offset(rows, supply, resolution):
    """rbl_a - rbl_b at sae where the bit flips: the middle of the closest one and zero trials."""
    ones = [row for row in rows if bit_of(row["bit_level"], supply) == 1]
    zeros = [row for row in rows if bit_of(row["bit_level"], supply) == 0]
    if not ones or not zeros:
        raise AgreeError("trim table: the search did not read both values")
    one = max(ones, key=lambda row: row["current"])
    zero = min(zeros, key=lambda row: row["current"])
    if one["current"] >= zero["current"]:
        raise AgreeError("trim table: a current read one above one that read zero")
    if one["dv"] <= zero["dv"]:
        raise AgreeError("trim table: the differential did not fall with the trim current")
    if one["dv"] - zero["dv"] > resolution:
        raise AgreeError(f"trim table: bracket {1e3 * (one['dv'] - zero['dv']):.3f} mV wide")
    return (one["dv"] + zero["dv"]) / 2


def die_text(currents, offset, delay, capacitance, precharge):
    """load_die lines for pair 0; the other pairs are left at their defaults."""
    lines = [f"read_current {row} {column} {current:.9e}"
             for row, pair in enumerate(currents) for column, current in enumerate(pair)]
    lines += [f"offset 0 {offset:.9e}", f"sense_delay {delay:.9e}", f"line_cap {capacitance:.9e}",
              f"precharge_level {precharge:.9e}", "noise_on 0"]
    return "\n".join(lines) + "\n"


def model_reads(text):
    """Bit and differential of each of the model's 16 reads from the testbench's lines."""
    reads = {}
    done = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done":
            done = True
        elif fields[0] == "read":
            if len(fields) != 4 or fields[2] not in ("0", "1"):
                raise AgreeError(f"model: {line.strip()!r}")
            try:
                row, dv = int(fields[1]), float(fields[3])
            except ValueError:
                raise AgreeError(f"model: {line.strip()!r}") from None
            if row in reads or not 0 <= row < ROWS or not math.isfinite(dv):
                raise AgreeError(f"model: {line.strip()!r}")
            reads[row] = (int(fields[2]), dv)
    if not done:
        raise AgreeError("model: the testbench did not finish")
    if sorted(reads) != list(range(ROWS)):
        raise AgreeError(f"model: {len(reads)} reads, expected rows 0 to 15")
    return [reads[row] for row in range(ROWS)]


def figures(transistor, model, offset, currents):
    """agree.* figures from the transistor and model reads, each a list of (bit, dv) by row."""
    if len(transistor) != len(model) or not transistor:
        raise AgreeError("figures: unequal read counts")
    matches = [spice[0] == ours[0] for spice, ours in zip(transistor, model)]
    rms = math.sqrt(sum(spice[1] ** 2 for spice in transistor) / len(transistor))
    error = math.sqrt(sum((ours[1] - spice[1]) ** 2 for spice, ours in zip(transistor, model)) / len(model))
    if rms <= 0:
        raise AgreeError("figures: no differential")
    near = [match for match, spice in zip(matches, transistor) if abs(spice[1] - offset) <= NEAR_WINDOW]
    all_currents = [current for pair in currents for current in pair]
    result = {
        "match": sum(matches) / len(matches),
        "iread_mean_na": 1e9 * sum(all_currents) / len(all_currents),
        "dv_error": error / rms,
        "dv_rms_mv": 1e3 * rms,
        "dv_error_rms_mv": 1e3 * error,
        "near_reads": len(near),
    }
    # no reads near the offset leave the near match undefined, so it is left out
    if near:
        result["near_match"] = sum(near) / len(near)
    return result
