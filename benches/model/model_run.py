"""Model bench: the die's parameters from ngspice at the corner, then 1,000 model dies in Icarus."""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model_analysis import (  # noqa: E402
    COLUMNS, ModelBenchError, TrimSearch, aliasing_sigma, check_spread, die_text, draw_die, error_rate, inter_distance,
    intra_distance, lognormal_moments, marked_values, normal_moments, read_bit, read_keys, read_noise_table,
    seeded_generator, uniformity, window_variance,
)
from spice_log import SpiceLogError, fallbacks  # noqa: E402

ROOT = pathlib.Path.cwd()
HERE = pathlib.Path(__file__).resolve().parent

# in-place array: column pairs on one word line, the rest of the row as estimated loads
ARRAY_PAIRS = 4
SETTLE_READS = 2
MAX_TRIALS = 22
# the line's capacitance read: row 15, whose cells hold zero, with this current on rbl_a
LINE_CURRENT = 1e-6
# dv per ampere of a current on rbl_a before the first fit, 5.9 ns on about 39 fF
GAIN_PER_SECOND = -1.5e5 / 5.9e-9
SETTLE_RATIO = 1.08
# a trip point is taken once its bracket is this narrow, about a tenth of the offset sigma
TOLERANCE = 0.8e-3
# Decisions may cross by a few millivolts of dv where the trip point follows the common mode, because sae
# moves by up to about 0.07 ns from read to read (5.5 mV at ff with a trip point near -210 mV). Such a
# search ends at the middle of the overlap, which is printed as the resolution.
CROSSING = 10e-3

# read-current draws on one bias
CELLS = 128

# model dies
DIES = 1000
NOISY_KEYS = 5
LATEST_SENSE_S = 45e-9

# noise integration below this frequency is left out, because slower noise is common to the reads of a key
NOISE_FLOOR_HZ = 1e5


class Run:
    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelBenchError(f"not set: {' '.join(missing)}")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        # a run without samples has no seed and no mismatch
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        text = self.header.read_text()
        switch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", text, re.MULTILINE)
        if not switch:
            raise ModelBenchError(f"{self.header}: no MC_MM_SWITCH")
        self.mismatch = switch.group(1) != "0"
        # signoff's own settings for its decks, so that the draws are made the same way
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        # operating points that ngspice reached only by gmin or source stepping, over every deck of the run
        self.op_fallbacks = 0

    def deck(self, name, title, body):
        path = self.folder / name
        text = body.replace("$ROOT", str(ROOT))
        path.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{text}\n.end\n")
        return path

    def check_place(self, tag, supply, thermometer):
        """A deck that ran off its planned supply or temperature fails."""
        temp = 27 + (thermometer - 1) / 1e-3
        if abs(supply - self.vdd) > 1e-3:
            raise ModelBenchError(f"{tag}: supply {supply:.4f} V, planned {self.vdd} V")
        if abs(temp - self.temp) > 0.05:
            raise ModelBenchError(f"{tag}: {temp:.2f} C, planned {self.temp} C")

    def batch(self, name, deck):
        log = self.folder / (name + ".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        lines = log.read_text().splitlines()
        if result.returncode != 0:
            raise ModelBenchError(f"{log}: ngspice exit {result.returncode}")
        self.op_fallbacks += checked_fallbacks(lines, log)
        return lines


def checked_fallbacks(lines, source):
    """Operating points that converged only by a stepping; a failed analysis fails the run."""
    try:
        return fallbacks(lines)
    except SpiceLogError as error:
        raise ModelBenchError(f"{source}: {error}") from error


class Spice:
    """ngspice in pipe mode, so that each read's currents follow from the reads before it."""

    MARK = "@@end"

    def __init__(self, run, deck, log):
        self.run = run
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=run.folder,
                                        env=run.environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, commands):
        """Output of the commands; any ngspice error or a closed pipe fails the run."""
        self.log.write("".join(f"> {command}\n" for command in commands))
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands) + f"echo {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise ModelBenchError("ngspice ended early") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise ModelBenchError("ngspice ended early")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        self.run.op_fallbacks += checked_fallbacks(lines, "ngspice")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def read_port():
    """Rows 1 to 15 as a bitline sees them: wavid_cell's own read stack lines, with q a port."""
    lines = [line for line in (ROOT / "spice" / "wavid_cell.spice").read_text().splitlines()
             if line.startswith(("xm7 ", "xm8 "))]
    if len(lines) != 2:
        raise ModelBenchError("spice/wavid_cell.spice: no xm7 and xm8")
    return [".subckt model_read_port rbl rwl q vss"] + lines + [".ends model_read_port"]


def array_deck(run):
    """Drawn cores on one row's word line, each with its column's cells and a trim current on rbl_a."""
    lines = ["* the cells of rows 1 to 15 hold one in row 14 and below and zero in row 15, the line read's row",
             "* their latches are left out, because a bitline sees only the read stack and q stays put",
             "* row 0's write bitlines stand at the data of the write of ones"]
    lines += read_port() + [""]
    for pair in range(ARRAY_PAIRS):
        lines.append(f"xcore{pair} rbl_a{pair} rbl_b{pair} vvdd 0 vvdd 0 wwl rwl0 pch_in sae_in dout_int{pair} "
                     "vvdd 0 wavid_core")
        for side in "ab":
            for row in range(1, 16):
                level = "vvdd" if row < 15 else "0"
                lines.append(f"xport_{side}{pair}_{row} rbl_{side}{pair} rwl{row} {level} 0 model_read_port")
        lines.append(f"itrim{pair} rbl_a{pair} 0 pulse(0 0 50n 0.2n 0.2n 10n 100n)")
        lines.append("")
    for pair in range(ARRAY_PAIRS, 8):
        lines.append(f"rdout{pair} dout_int{pair} 0 1meg")
    others = 8 - ARRAY_PAIRS
    lines += [
        "",
        f"* wires of the {ARRAY_PAIRS} pairs as in wavid_column_pair, and the other {others} pairs at the pair",
        "* fixture's estimates: two m8 gates at 1.4 fF and 34.4 um of wire at 0.172 fF/um on a word line,",
        "* enables at 2 fF and the same wire",
        f"cload_rwl0 rwl0 0 {5.5 * ARRAY_PAIRS + 8.7 * others:.1f}f",
    ]
    for row in range(1, 16):
        lines.append(f"cload_rwl{row} rwl{row} 0 {5.9 * ARRAY_PAIRS + 8.7 * others:.1f}f")
    lines.append(f"cload_pch_in pch_in 0 {5.4 * ARRAY_PAIRS + 7.9 * others:.1f}f")
    lines.append(f"cload_sae_in sae_in 0 {5.4 * ARRAY_PAIRS + 7.9 * others:.1f}f")
    body = "\n".join(lines) + "\n" + (HERE / "array.inc").read_text()
    return run.deck("array.sp", "model bench: in-place trim search of the array's pairs", body)


def read_commands(run, read, row):
    """Measures of one read, echoed on one line: the shared ones, then each pair's.

    Only the drawn core's ports are reached, because a layout fault leaves no other net named. The read
    is timed by sae_in at half the supply, two gate delays ahead of the core's own sae.
    """
    rise = 150e-9 + read * 100e-9
    start = rise - 10e-9
    end = rise + 50e-9 - 0.5e-9
    half = run.vdd / 2
    commands = [f"let m_{name} = -1" for name in SHARED]
    commands += [
        f"meas tran m_clock when v(clk)={half} rise=1 td={start}",
        f"meas tran m_rwl when v(rwl{row})=0.2 rise=1 td={start}",
        f"meas tran m_rwl_fall when v(rwl{row})=0.2 fall=1 td={rise + 1e-9}",
        f"meas tran m_sense when v(sae_in)={half} rise=1 td={start}",
        f"meas tran m_supply avg v(vdd) from={rise - 50e-9} to={rise + 50e-9}",
        f"meas tran m_vvdd find v(vvdd) at={end}",
        f"meas tran m_word avg i(vword_meter) from={rise - 50e-9} to={rise + 50e-9}",
        f"meas tran m_thermometer find v(thermometer) at={end}",
    ]
    values = [f"$&m_{name}" for name in SHARED]
    for pair in range(ARRAY_PAIRS):
        names = [f"{name}{pair}" for name in ("a", "b", "pa", "pb", "ds", "de")]
        commands += [f"let {name} = -1" for name in names]
        commands += [
            f"meas tran a{pair} find v(rbl_a{pair}) at=$&m_sense",
            f"meas tran b{pair} find v(rbl_b{pair}) at=$&m_sense",
            f"meas tran pa{pair} find v(rbl_a{pair}) at=$&m_rwl",
            f"meas tran pb{pair} find v(rbl_b{pair}) at=$&m_rwl",
            f"meas tran ds{pair} find v(dout_int{pair}) at=$&m_sense",
            f"meas tran de{pair} find v(dout_int{pair}) at={end}",
        ]
        values += [f"$&{name}" for name in names]
    commands.append("echo @@read " + " ".join(values))
    return commands


def decision_commands(run, pairs):
    """Time from sae_in to dout at half the supply, for the pairs whose dout changed in this read."""
    half = run.vdd / 2
    commands = []
    for pair in pairs:
        commands += [f"let t{pair} = -1", f"meas tran t{pair} when v(dout_int{pair})={half} cross=1 td=$&m_sense"]
    commands.append("echo @@decide " + " ".join(f"$&t{pair}" for pair in pairs))
    return commands


SHARED = ("clock", "rwl", "rwl_fall", "sense", "supply", "vvdd", "word", "thermometer")
PER_PAIR = ("a", "b", "pa", "pb", "dout_sense", "dout_end")


def parse_read(lines):
    rows = marked_values(lines, "read", len(SHARED) + len(PER_PAIR) * ARRAY_PAIRS)
    if len(rows) != 1:
        raise ModelBenchError(f"{len(rows)} read lines, expected 1")
    values = rows[0]
    read = dict(zip(SHARED, values))
    read["pairs"] = [dict(zip(PER_PAIR, values[len(SHARED) + pair * len(PER_PAIR):]))
                     for pair in range(ARRAY_PAIRS)]
    # each measure starts from -1, which only a measure that found nothing leaves
    measured = [read[name] for name in SHARED] + [pair[name] for pair in read["pairs"] for name in PER_PAIR]
    if -1 in measured:
        raise ModelBenchError("a measure of the read found nothing")
    for index, pair in enumerate(read["pairs"]):
        pair["dv"] = pair["a"] - pair["b"]
        pair["bit"] = read_bit(pair["dout_end"], read["supply"])
        pair["before"] = read_bit(pair["dout_sense"], read["supply"])
        if pair["bit"] is None or pair["before"] is None:
            raise ModelBenchError(f"pair {index}: dout at {pair['dout_sense']:.3f} V at sae and "
                                  f"{pair['dout_end']:.3f} V at the end of the read")
    return read


def measure_read(run, spice, read, row):
    result = parse_read(spice.send(read_commands(run, read, row)))
    flipped = [index for index, pair in enumerate(result["pairs"]) if pair["bit"] != pair["before"]]
    result["decide"] = []
    if flipped:
        times = marked_values(spice.send(decision_commands(run, flipped)), "decide", len(flipped))
        if len(times) != 1 or -1 in times[0] or min(times[0]) < result["sense"]:
            raise ModelBenchError(f"read {read}: no dout edge after sae_in")
        result["decide"] = [time - result["sense"] for time in times[0]]
    return result


def step_windows(first_ns):
    """alter lines that place the pair fixture's fine and sharp step windows around sae, as the pair bench does."""
    last_ns = first_ns * SETTLE_RATIO
    commands = []
    fine_last = min(math.ceil((last_ns + 4.5) / 3.6) - 1, 7)
    for index in range(8):
        delay = 50 + min(index, fine_last) * 3.6
        commands.append(f"alter vfine{index} pulse = [ 0 1 {delay:.4f}n 0.9n 0.9n 0.9n 100n ]")
    sharp_ns = first_ns - 1.1
    sharp_last = min(math.ceil((last_ns + 1.3 - sharp_ns) / 1.6) - 1, 7)
    for index in range(8):
        delay = 50 + sharp_ns + min(index, sharp_last) * 1.6
        commands.append(f"alter vsharp{index} pulse = [ 0 1 {delay:.4f}n 0.4n 0.4n 0.4n 100n ]")
    return commands


def trim_pulse(pair, current, timing):
    start, width = timing
    return f"alter @itrim{pair}[pulse] = [ 0 {current:.6e} {start:.6e} 0.2n 0.2n {width:.6e} 100n ]"


def measure_array(run):
    deck = array_deck(run)
    spice = Spice(run, deck, run.folder / "array.log")
    try:
        return search_array(run, spice)
    finally:
        spice.close()


def search_array(run, spice):
    # probe: the write and one read, the fine window over 28.8 ns and no sharp window, for the sense delay
    probe = [f"alter vfine{index} pulse = [ 0 1 {50 + index * 3.6:.4f}n 0.9n 0.9n 0.9n 100n ]" for index in range(8)]
    probe += [f"alter vsharp{index} pulse = [ 0 1 1u 0.9n 0.9n 0.9n 100n ]" for index in range(8)]
    saved = ["v(clk)", "v(vdd)", "v(vvdd)", "v(thermometer)", "v(rwl0)", "v(rwl15)", "v(sae_in)", "i(vword_meter)"]
    for pair in range(ARRAY_PAIRS):
        saved += [f"v(rbl_a{pair})", f"v(rbl_b{pair})", f"v(dout_int{pair})"]
    spice.send(["save " + " ".join(saved)] + probe + ["tran 0.5n 200n 0 5n"])
    first = parse_read(spice.send(read_commands(run, 0, 0)))
    rwl_lead = first["rwl"] - first["clock"]
    rwl_fall_lead = first["rwl_fall"] - first["clock"]
    first_ns = (first["sense"] - first["clock"]) * 1e9

    # the trim current runs from the word line's rise to its fall, as a cell's does
    start = 50e-9 + rwl_lead
    timing = (start, (50e-9 + rwl_fall_lead - 0.2e-9) - start - 0.2e-9)
    cycles = 3 + SETTLE_READS + MAX_TRIALS
    setup = step_windows(first_ns) + [trim_pulse(pair, 0.0, timing) for pair in range(ARRAY_PAIRS)]
    setup += ["delete all", "stop when time > 202n", f"tran 0.5n {cycles * 100}n 0 5n"]
    spice.send(setup)

    gain = GAIN_PER_SECOND * first_ns * 1e-9
    searches = [TrimSearch(gain, tolerance=TOLERANCE, spread_allowed=CROSSING) for _ in range(ARRAY_PAIRS)]
    currents = [0.0] * ARRAY_PAIRS
    settled = []
    read = 0
    while True:
        result = measure_read(run, spice, read, 0)
        run.check_place(f"read {read}", result["supply"], result["thermometer"])
        if read >= SETTLE_READS - 1:
            settled.append(result)
            for search, current, pair in zip(searches, currents, result["pairs"]):
                search.add(current, pair["dv"], pair["bit"])
        open_searches = [index for index, search in enumerate(searches) if not search.done()]
        if read >= SETTLE_READS - 1 and not open_searches:
            break
        if read >= SETTLE_READS + MAX_TRIALS - 1:
            raise ModelBenchError(f"pairs {open_searches} found no trip point in {MAX_TRIALS} trials")
        if read >= SETTLE_READS - 1:
            currents = [current if search.done() else search.next_current()
                        for search, current in zip(searches, currents)]
        read += 1
        spice.send([trim_pulse(pair, current, timing) for pair, current in enumerate(currents)]
                   + ["delete all", f"stop when time > {(read + 2) * 100 + 2}n", "resume"])

    # line read: row 15 holds zero, so each a line carries only the bench current, and rbl_b none
    read += 1
    address = [f"alter vraddr{bit} dc = {run.vdd}" for bit in range(4)]
    spice.send(address + [trim_pulse(pair, LINE_CURRENT, timing) for pair in range(ARRAY_PAIRS)]
               + ["delete all", f"stop when time > {(read + 2) * 100 + 2}n", "resume"])
    line = measure_read(run, spice, read, 15)
    run.check_place(f"read {read}", line["supply"], line["thermometer"])
    decide = [time for result in settled + [line] for time in result["decide"]]
    return summarise_array(searches, settled, line, decide, rwl_lead, read + 1)


def summarise_array(searches, settled, line, decide, current_lead, reads):
    sense_delay = sum(read["sense"] - read["clock"] for read in settled) / len(settled)
    if not 0 < sense_delay < LATEST_SENSE_S:
        raise ModelBenchError(f"sense delay {sense_delay * 1e9:.3f} ns")
    levels = [(pair["pa"] + pair["pb"]) / 2 for read in settled for pair in read["pairs"]]
    common = [(pair["a"] + pair["b"]) / 2 for read in settled for pair in read["pairs"]]
    if not decide:
        raise ModelBenchError("no read changed dout, so no decision time was found")
    window = line["sense"] - line["clock"]
    effective, physical, pedestal = [], [], []
    for pair in line["pairs"]:
        drop = pair["b"] - pair["a"]
        if drop <= 0:
            raise ModelBenchError(f"the line current left rbl_a {-drop * 1e3:.2f} mV over rbl_b")
        effective.append(LINE_CURRENT * window / drop)
        physical.append(LINE_CURRENT * (window - current_lead - 0.1e-9) / drop)
        pedestal.append(pair["b"] - pair["pb"])
    return {
        "offsets": [search.offset() for search in searches],
        "resolution": max(search.resolution() for search in searches),
        "sense_delay": sense_delay,
        "precharge_level": sum(levels) / len(levels),
        "common_mode": sum(common) / len(common),
        "decide": min(decide),
        "word_current": sum(read["word"] for read in settled) / len(settled),
        "line_cap": sum(effective) / len(effective),
        "line_cap_physical": sum(physical) / len(physical),
        "current_window": sense_delay - current_lead - 0.1e-9,
        "pedestal": sum(pedestal) / len(pedestal),
        "reads": reads,
    }


def measure_cells(run, array):
    """Read stacks on one replica-biased vrwl, each bitline held at the precharge level through its meter."""
    lines = [
        "vsupply vvdd 0 {vdd}",
        "vsleep sleep_source 0 {vdd}",
        "rsleep sleep_source sleep_n 1k",
        "* timing block held in precharge as the iref_timing load",
        "vclk clk 0 0", "vre re 0 0", "vwe we 0 0",
        "xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing",
        "xbias sleep_n iref_timing vrwl vvdd 0 wavid_bias",
        "* the word lines' mean charge current of the settled reads, measured in the array deck",
        f"iword vrwl 0 {array['word_current']:.6e}",
        f"vline line 0 {array['precharge_level']:.6f}",
        "ithermometer 0 thermometer 1m",
        "rthermometer thermometer 0 1k tc1=1m",
    ]
    for cell in range(CELLS):
        lines.append(f"xcell{cell} vvdd vvdd 0 vrwl rbl{cell} vvdd 0 wavid_cell")
        lines.append(f"vmeter{cell} rbl{cell} line 0")
        lines.append(f".ic v(xcell{cell}.q)={{vdd}}")
    meters = " ".join(f"i(vmeter{cell})" for cell in range(CELLS))
    lines += [
        ".control",
        f"save v(vvdd) v(thermometer) {meters}",
        "tran 1n 100n",
        "meas tran place_vvdd find v(vvdd) at=100n",
        "meas tran place_thermometer find v(thermometer) at=100n",
        "echo @@place $&place_vvdd $&place_thermometer",
    ]
    for cell in range(CELLS):
        lines.append(f"meas tran current{cell} avg i(vmeter{cell}) from=80n to=100n")
        lines.append(f"echo @@cell $&current{cell}")
    lines += [".endc"]
    deck = run.deck("cells.sp", "model bench: read stacks at vrwl", "\n".join(lines))
    output = run.batch("cells", deck)
    place = marked_values(output, "place", 2)
    if len(place) != 1:
        raise ModelBenchError("cells: no supply line")
    run.check_place("cells", *place[0])
    # the meter's current runs from the bitline into the line source, against the cell's
    currents = [-row[0] for row in marked_values(output, "cell", 1)]
    if len(currents) != CELLS:
        raise ModelBenchError(f"cells: {len(currents)} currents, expected {CELLS}")
    return currents


def sense_sizes():
    """Input pair and tail sizes of wavid_sense, so that the noise deck follows the netlist."""
    text = (ROOT / "spice" / "wavid_sense.spice").read_text()
    sizes = {}
    for name in ("xinput_a", "xtail"):
        match = re.search(rf"^{name} .*\bw=([\d.]+) l=([\d.]+)", text, re.MULTILINE)
        if not match:
            raise ModelBenchError(f"spice/wavid_sense.spice: no {name}")
        sizes[name] = (float(match.group(1)), float(match.group(2)))
    return sizes


def junction(width):
    return f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * width + 0.58:.4f} ps={2 * width + 0.58:.4f}"


def measure_noise(run, array):
    """.noise of two read stacks' difference current and of the StrongARM's input pair, without klu."""
    input_w, input_l = sense_sizes()["xinput_a"]
    tail_w, tail_l = sense_sizes()["xtail"]
    bitline = array["precharge_level"] - (array["precharge_level"] - array["common_mode"]) / 2
    common = array["common_mode"]
    lines = [
        "vsupply vvdd 0 {vdd}",
        "vsleep sleep_source 0 {vdd}",
        "rsleep sleep_source sleep_n 1k",
        "vclk clk 0 0", "vre re 0 0", "vwe we 0 0",
        "xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing",
        "xbias sleep_n iref_timing vrwl vvdd 0 wavid_bias",
        f"iword vrwl 0 {array['word_current']:.6e}",
        "ithermometer 0 thermometer 1m",
        "rthermometer thermometer 0 1k tc1=1m",
        "",
        "* two read stacks on one word line, bitlines halfway through the settled read's drop",
        "* the noise of vrwl is common to both and leaves their difference",
        "xcell_a vvdd vvdd 0 vrwl rbl_a vvdd 0 wavid_cell",
        "xcell_b vvdd vvdd 0 vrwl rbl_b vvdd 0 wavid_cell",
        ".nodeset v(xcell_a.q)={vdd} v(xcell_a.qb)=0 v(xcell_b.q)={vdd} v(xcell_b.qb)=0",
        f"vline line 0 {bitline:.6f} ac 1",
        "vmeter_a rbl_a line 0",
        "vmeter_b rbl_b line 0",
        "* 1 V per ampere, noiseless",
        "hmeter_a stack_half 0 vmeter_a 1",
        "hmeter_b stack_difference stack_half vmeter_b -1",
        "",
        "* StrongARM input pair and tail with sae high, gates at the common mode at sae, drains held",
        f"vgate_a gate_a 0 {common:.6f} ac 1",
        f"vgate_b gate_b 0 {common:.6f}",
        f"xinput_a drain_a gate_a tail 0 sky130_fd_pr__nfet_01v8 w={input_w} l={input_l} {junction(input_w)}",
        f"xinput_b drain_b gate_b tail 0 sky130_fd_pr__nfet_01v8 w={input_w} l={input_l} {junction(input_w)}",
        f"xtail tail vvdd 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} {junction(tail_w)}",
        "vdrain drain 0 {vdd - 0.5}",
        "vdrain_a drain drain_a 0",
        "vdrain_b drain drain_b 0",
        "hpair_half pair_half 0 vdrain_a 1",
        "hpair_difference pair_difference pair_half vdrain_b -1",
        "",
        "* klu breaks .noise",
        ".option sparse",
        ".control",
        "op",
        "echo @@place $&v(vvdd) $&v(thermometer) $&v(vrwl)",
        "noise v(stack_difference) vline dec 20 1k 100g",
        "setplot noise1",
        "wrdata stack_noise.txt onoise_spectrum",
        "noise v(pair_difference) vgate_a dec 20 1k 100g",
        "setplot noise3",
        "wrdata pair_noise.txt inoise_spectrum",
        "* the bias's own noise at vrwl, with the reference resistor's body noise and without it",
        "* in a tt run the body took vrwl's noise from 67.85 to 68.93 uV over 1 kHz to 100 GHz, about 12 uV of",
        "* its own, and the replica stacks' flicker noise made the rest",
        "noise v(vrwl) vline dec 20 1k 100g",
        "echo @@bias_full $&onoise_total",
        "alter @r.xbias.xref.rbody[noisy] = 0",
        "noise v(vrwl) vline dec 20 1k 100g",
        "echo @@bias_without $&onoise_total",
        ".endc",
    ]
    deck = run.deck("noise.sp", "model bench: noise of the read stacks and the input pair", "\n".join(lines))
    output = run.batch("noise", deck)
    place = marked_values(output, "place", 3)
    if len(place) != 1:
        raise ModelBenchError("noise: no operating point line")
    run.check_place("noise", place[0][0], place[0][1])
    full = marked_values(output, "bias_full", 1)
    without = marked_values(output, "bias_without", 1)
    if len(full) != 1 or len(without) != 1:
        raise ModelBenchError("noise: no bias noise line")
    full, without = full[0][0], without[0][0]
    # a poly resistor that makes no noise in .noise would hide the reference's share, so the run fails then
    if not full > without * 1.001:
        raise ModelBenchError(f"noise: the reference resistor adds no noise at vrwl ({full:.4g} V against "
                              f"{without:.4g} V without it)")

    frequencies, spectrum = read_noise_table(run.folder / "stack_noise.txt")
    keep = [index for index, frequency in enumerate(frequencies) if frequency >= NOISE_FLOOR_HZ]
    density = [spectrum[index] ** 2 for index in keep]
    charge = window_variance([frequencies[index] for index in keep], density, array["current_window"])
    stack_sigma = math.sqrt(charge) / array["line_cap_physical"]

    frequencies, spectrum = read_noise_table(run.folder / "pair_noise.txt")
    keep = [index for index, frequency in enumerate(frequencies) if frequency >= NOISE_FLOOR_HZ]
    density = [spectrum[index] ** 2 for index in keep]
    window = array["decide"]
    pair_sigma = math.sqrt(window_variance([frequencies[index] for index in keep], density, window)) / window
    return {"stack": stack_sigma, "pair": pair_sigma, "sigma": math.hypot(stack_sigma, pair_sigma),
            "bias": full, "resistor": math.sqrt(full ** 2 - without ** 2)}


def run_model(run, parameters, dies, noisy_keys):
    dies_folder = run.folder / "dies"
    dies_folder.mkdir(exist_ok=True)
    generator = seeded_generator("wavid-model", run.corner, run.seed)
    scalars = {name: parameters[name] for name in ("sense_delay", "line_cap", "pedestal", "precharge_level",
                                                     "noise_sigma")}
    for die in range(dies):
        if run.mismatch:
            currents, offsets = draw_die(generator, parameters["ln_mean"], parameters["ln_sigma"],
                                         parameters["offset_mean"], parameters["offset_sigma"])
        else:
            currents = [[math.exp(parameters["ln_mean"])] * COLUMNS for _ in range(16)]
            offsets = [parameters["offset_mean"]] * 8
        (dies_folder / f"die_{die}.txt").write_text(die_text(currents, offsets, scalars))

    binary = run.folder / "model.vvp"
    sources = [ROOT / "rtl" / "wavid_seq.sv", ROOT / "rtl" / "wavid_model.sv", HERE / "model_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    (run.folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelBenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    model_seed = seeded_generator("wavid-noise", run.corner, run.seed).randrange(1, 1 << 20)
    simulated = subprocess.run(["vvp", "-n", str(binary), f"+dies={dies_folder}", f"+instances={dies}",
                                f"+keys={noisy_keys}", f"+seed={model_seed}"],
                               cwd=run.folder, capture_output=True, text=True)
    (run.folder / "model.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "error" in simulated.stderr.lower():
        raise ModelBenchError(f"vvp failed: {simulated.stderr.strip()[:400]}")
    return read_keys(simulated.stdout.splitlines(), dies, noisy_keys + 1)


def figures(run):
    array = measure_array(run)
    currents = measure_cells(run, array)
    noise = measure_noise(run, array)

    ln_mean, ln_sigma = lognormal_moments(currents)
    offset_mean, offset_sigma = normal_moments(array["offsets"])
    if run.mismatch:
        check_spread(ln_sigma, offset_sigma)
    parameters = {
        "ln_mean": ln_mean, "ln_sigma": ln_sigma, "offset_mean": offset_mean, "offset_sigma": offset_sigma,
        "sense_delay": array["sense_delay"], "line_cap": array["line_cap"], "pedestal": array["pedestal"],
        "precharge_level": array["precharge_level"], "noise_sigma": noise["sigma"],
    }
    dies = DIES if run.mismatch else 1
    keys, responses = run_model(run, parameters, dies, NOISY_KEYS)

    values = {}
    if run.mismatch:
        # the first key read with noise, so hd_mean carries the noise estimate
        first = [keys[(die, 1)] for die in range(dies)]
        values["hd_mean"] = inter_distance(first)
        values["uniformity"] = uniformity(first)
        values["aliasing_sigma"] = aliasing_sigma(first)
        noisy = [[keys[(die, key)] for key in range(1, NOISY_KEYS + 1)] for die in range(dies)]
        values["intra_hd_est"] = sum(intra_distance(runs) for runs in noisy) / dies
        values["key_error_est"] = sum(error_rate(keys[(die, 0)], runs) for die, runs in enumerate(noisy)) / dies
        values["dies"] = dies
    else:
        print("note: mismatch is off in this run, so every die would be the same and no hd_mean is printed",
              file=sys.stderr)
    values["response_us"] = max(responses)
    values["iread_na"] = math.exp(ln_mean + ln_sigma ** 2 / 2) * 1e9
    values["ln_iread_mean"] = ln_mean
    values["ln_iread_sigma"] = ln_sigma
    values["cells"] = len(currents)
    values["offset_mean_mv"] = offset_mean * 1e3
    values["offset_sigma_mv"] = offset_sigma * 1e3
    values["offset_draws"] = len(array["offsets"])
    values["offset_resolution_mv"] = array["resolution"] * 1e3
    values["sense_ns"] = array["sense_delay"] * 1e9
    values["line_cap_ff"] = array["line_cap"] * 1e15
    values["line_cap_physical_ff"] = array["line_cap_physical"] * 1e15
    values["pedestal_mv"] = array["pedestal"] * 1e3
    values["precharge_v"] = array["precharge_level"]
    values["cm_sae_v"] = array["common_mode"]
    values["array_reads"] = array["reads"]
    values["op_fallbacks"] = run.op_fallbacks
    values["noise_stack_mv_est"] = noise["stack"] * 1e3
    values["noise_pair_mv_est"] = noise["pair"] * 1e3
    values["noise_sigma_mv_est"] = noise["sigma"] * 1e3
    values["vrwl_noise_uv_est"] = noise["bias"] * 1e6
    values["vrwl_resistor_noise_uv_est"] = noise["resistor"] * 1e6
    for pair, offset in enumerate(array["offsets"]):
        values[f"offset{pair}_mv"] = offset * 1e3
    return values


def main():
    try:
        values = figures(Run())
    except (ModelBenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
