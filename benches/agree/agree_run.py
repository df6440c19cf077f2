"""Agreement bench: one die read in ngspice, its parameters measured apart from the read, and the model's reads."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import agree_analysis as analysis  # noqa: E402
from agree_analysis import AgreeError  # noqa: E402
from spice_log import SpiceLogError, fallbacks  # noqa: E402

ROOT = pathlib.Path.cwd()
HERE = pathlib.Path(__file__).resolve().parent
# the deck's own bracket on the trip point
RESOLUTION = 0.5e-3
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise AgreeError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run_spice(folder, settings):
    text = (HERE / "agree.sp").read_text()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = text.replace("$" + name, settings[name])
    text = text.replace("$ROOT", str(ROOT))
    deck = folder / "agree.sp"
    deck.write_text(text)

    # signoff's own settings, so that the mismatch draws are made as in its decks; the fixture's own
    # includes name $ROOT, which ngspice takes from the environment
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    log = folder / "agree.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    lines = log.read_text().splitlines()
    if result.returncode != 0:
        raise AgreeError(f"{log}: ngspice exit {result.returncode}")
    try:
        count = fallbacks(lines)
    except SpiceLogError as error:
        raise AgreeError(f"{log}: {error}") from error
    if "agree deck done" not in lines:
        raise AgreeError(f"{log}: the deck did not finish")
    return count


def table(folder, name, columns, count=None, text_columns=1):
    path = folder / name
    if not path.exists():
        raise AgreeError(f"{path}: missing")
    return analysis.read_table(path.read_text(), columns, count, name, text_columns)


def run_model(folder, die):
    (folder / "agree_die.txt").write_text(die)
    program = folder / "agree_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "agree_tb", "-o", str(program),
                               str(ROOT / "rtl/wavid_model.sv"), str(HERE / "agree_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise AgreeError(f"iverilog: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program), f"+die={folder / 'agree_die.txt'}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "agree_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", result.stdout + result.stderr, re.MULTILINE):
        raise AgreeError(f"vvp exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return analysis.model_reads(result.stdout)


def main():
    settings = environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    temp = float(settings["SIGNOFF_TEMP"])

    op_fallbacks = run_spice(folder, settings)
    passes = table(folder, "agree_passes.txt", analysis.PASS_COLUMNS)
    analysis.check_passes(passes, vdd, temp)
    reads = table(folder, "agree_read.txt", analysis.READ_COLUMNS, analysis.ROWS, 0)
    current_rows = table(folder, "agree_current.txt", analysis.CURRENT_COLUMNS, analysis.ROWS, 0)
    line_rows = table(folder, "agree_line.txt", analysis.LINE_COLUMNS, 2)
    trim_rows = table(folder, "agree_trim.txt", analysis.TRIM_COLUMNS, None, 0)

    transistor = analysis.transistor_reads(reads, vdd)
    currents = analysis.cell_currents(current_rows)
    delay = analysis.sense_delay(current_rows)
    capacitance = analysis.line_cap(line_rows)
    offset = analysis.trip_offset(trim_rows, vdd, RESOLUTION)
    precharge = sum(row["precharge_a"] + row["precharge_b"] for row in reads) / (2 * len(reads))

    die = analysis.die_text(currents, offset, delay, capacitance, precharge)
    model = run_model(folder, die)
    result = analysis.figures(transistor, model, offset, currents)

    for row, (spice, ours) in enumerate(zip(transistor, model)):
        print(f"row {row}: bit {spice[0]} model {ours[0]}, dv {1e3 * spice[1]:.3f} mV model {1e3 * ours[1]:.3f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"sense_ns = {1e9 * delay:.5g}")
    print(f"line_cap_ff = {1e15 * capacitance:.5g}")
    print(f"trim_reads = {len(trim_rows)}")
    print(f"op_fallbacks = {op_fallbacks}")


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
