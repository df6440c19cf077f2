"""Bit error rates, ones and cell differential of one column pair, from the five passes of benches/pair.sp."""

import math
import os
import sys

from readout import BenchDataError, logic_level, main, read_table, run_file

ROW_COLUMNS = ("pass", "read", "row", "bit_level", "rbl_a", "rbl_b", "vvdd", "sense_ns", "window_ns", "sharp_ns",
               "sharp_end_ns")
PASS_COLUMNS = ("pass", "vdd", "temp", "clock_high", "re_high", "address_high", "probe_first_ns", "probe_last_ns",
                "window_ns", "sharp_ns", "sharp_end_ns", "time_points", "rbl_max")
ROWS = 16

# pass number: supply, temperature and figure suffix, as benches/pair.sp runs them
ENROLMENT = 0
PASSES = {
    0: (1.8, 27.0, "1v8_27c"),
    1: (1.62, 0.0, "1v62_0c"),
    2: (1.62, 85.0, "1v62_85c"),
    3: (1.98, 0.0, "1v98_0c"),
    4: (1.98, 85.0, "1v98_85c"),
}
SUPPLY_TOLERANCE_V = 1e-3
TEMPERATURE_TOLERANCE_C = 0.5

# sae must leave the latch 3 ns of the fine window, and come at least 0.5 ns into the sharp window
# and 0.9 ns before its end
LATCH_NS = 3.0
SHARP_LEAD_NS = 0.5
SHARP_TAIL_NS = 0.9


def check_plan(passes):
    """Each pass's measured supply, source levels and temperature against its plan."""
    found = {}
    for entry in passes:
        index = int(entry["pass"])
        if index not in PASSES or index in found or entry["pass"] != index:
            raise BenchDataError(f"unexpected pass {entry['pass']} in the pass table")
        found[index] = entry
    missing = sorted(set(PASSES) - set(found))
    if missing:
        raise BenchDataError(f"pass {missing[0]} missing from the pass table")
    for index, (vdd, temp, _) in PASSES.items():
        entry = found[index]
        for name in ("vdd", "clock_high", "re_high", "address_high"):
            if abs(entry[name] - vdd) > SUPPLY_TOLERANCE_V:
                raise BenchDataError(f"pass {index}: {name} {entry[name]:.4g} V, planned {vdd:g} V")
        if abs(entry["temp"] - temp) > TEMPERATURE_TOLERANCE_C:
            raise BenchDataError(f"pass {index}: {entry['temp']:.4g} C measured, planned {temp:g} C")
    return found


def split_passes(rows):
    passes = {index: {} for index in PASSES}
    for row in rows:
        index, number = int(row["pass"]), int(row["row"])
        if index not in passes or row["pass"] != index or row["row"] != number or not 0 <= number < ROWS \
                or number in passes[index]:
            raise BenchDataError(f"unexpected pass {row['pass']} row {row['row']}")
        passes[index][number] = row
    for index, found in passes.items():
        if len(found) != ROWS:
            raise BenchDataError(f"pass {index} has {len(found)} rows, expected {ROWS}")
    return {index: [found[number] for number in range(ROWS)] for index, found in passes.items()}


def check_windows(rows):
    for row in rows:
        where = f"pass {int(row['pass'])} row {int(row['row'])}: sae {row['sense_ns']:.3g} ns after the clock rise"
        if not 0 < row["sense_ns"] <= row["window_ns"] - LATCH_NS:
            raise BenchDataError(f"{where}, outside the fine-step window of {row['window_ns']:.3g} ns")
        if not row["sharp_ns"] + SHARP_LEAD_NS <= row["sense_ns"] <= row["sharp_end_ns"] - SHARP_TAIL_NS:
            raise BenchDataError(f"{where}, outside the sharp-step window from {row['sharp_ns']:.3g} "
                                 f"to {row['sharp_end_ns']:.3g} ns")


def point_pass(vdd, temp):
    for index, (pass_vdd, pass_temp, _) in PASSES.items():
        if abs(vdd - pass_vdd) < SUPPLY_TOLERANCE_V and abs(temp - pass_temp) < TEMPERATURE_TOLERANCE_C:
            return index
    raise BenchDataError(f"no pass at the point, {vdd:g} V and {temp:g} C")


def bits(rows):
    return [logic_level(row["bit_level"], row["vvdd"]) for row in rows]


def mean_drop(rows):
    return sum(row["vvdd"] - (row["rbl_a"] + row["rbl_b"]) / 2 for row in rows) / len(rows)


def rms_differential(rows):
    return math.sqrt(sum((row["rbl_a"] - row["rbl_b"]) ** 2 for row in rows) / len(rows))


def error_rate(rows, enrolment):
    # an unresolved bit counts as an error
    errors = sum(a is None or b is None or a != b for a, b in zip(bits(rows), bits(enrolment)))
    return errors / ROWS


def against_sign(rows):
    """Resolved reads whose bit disagrees with the sign of rbl_a - rbl_b at sae, and the largest such |difference|."""
    count, largest = 0, 0.0
    for row, bit in zip(rows, bits(rows)):
        difference = row["rbl_a"] - row["rbl_b"]
        if (bit == 1 and difference < 0) or (bit == 0 and difference > 0):
            count += 1
            largest = max(largest, abs(difference))
    return count, 1000 * largest


def row_correlation(bits):
    """Mean product of the +1/-1 bits over every two rows: 0 for independent rows, 1 when all agree."""
    signs = [2 * bit - 1 for bit in bits if bit is not None]
    count = len(signs)
    if count < 2:
        raise BenchDataError("fewer than two resolved bits")
    return (sum(signs) ** 2 - count) / (count * (count - 1))


def figures(rows, passes, vdd, temp):
    plan = check_plan(passes)
    reads = split_passes(rows)
    check_windows(rows)
    point = reads[point_pass(vdd, temp)]
    enrolment = reads[ENROLMENT]
    enrolment_drop = mean_drop(enrolment)
    if enrolment_drop <= 0:
        raise BenchDataError("no bitline drop at enrolment")

    point_bits = bits(point)
    count, largest = against_sign(point)
    result = {
        "ones": sum(bit == 1 for bit in point_bits) / ROWS,
        "dv_mv": 1000 * rms_differential(point),
        "drop_v": mean_drop(point),
        "sense_ns": sum(row["sense_ns"] for row in point) / ROWS,
        "drop_ratio": mean_drop(point) / enrolment_drop,
        "unresolved_bits": sum(bit is None for bit in point_bits),
        "row_correlation": row_correlation(point_bits),
        "against_sign": count,
        "against_sign_mv": largest,
    }

    every_read = [row for index in PASSES for row in reads[index]]
    count, largest = against_sign(every_read)
    result["against_sign_all_passes"] = count
    result["against_sign_all_passes_mv"] = largest
    result["unresolved_bits_all_passes"] = sum(bit is None for bit in bits(every_read))

    for index, (_, _, suffix) in PASSES.items():
        if index != ENROLMENT:
            result[f"ber_{suffix}"] = error_rate(reads[index], enrolment)
    # above the kit's 1.95 V model range for nfet_01v8 at the high supply, so the figure is printed
    result["rbl_max_v"] = max(plan[index]["rbl_max"] for index in PASSES)
    for index, (_, _, suffix) in PASSES.items():
        result[f"dv_mv_{suffix}"] = 1000 * rms_differential(reads[index])
        result[f"drop_v_{suffix}"] = mean_drop(reads[index])
        result[f"sense_ns_{suffix}"] = sum(row["sense_ns"] for row in reads[index]) / ROWS
        # rounded, as the thermometer reads 0 C as -2.5e-14
        result[f"vdd_{suffix}"] = round(plan[index]["vdd"], 4) + 0.0
        result[f"temp_{suffix}"] = round(plan[index]["temp"], 3) + 0.0
    return result


def environment_number(name):
    value = os.environ.get(name)
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise BenchDataError(f"{name} is {value!r}, not a number") from error


def run():
    return figures(read_table(run_file("pair_rows.txt"), ROW_COLUMNS),
                   read_table(run_file("pair_passes.txt"), PASS_COLUMNS),
                   environment_number("SIGNOFF_VDD"), environment_number("SIGNOFF_TEMP"))


if __name__ == "__main__":
    sys.exit(main(run))
