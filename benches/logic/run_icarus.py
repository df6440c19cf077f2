"""Compile and run an Icarus testbench of the sequencer and the model, and print its figures for signoff."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["rtl/wavid_seq.sv", "rtl/wavid_model.sv"]

# testbench module and judged figure of each bench
BENCHES = {
    "logic": ("logic_tb", "failures"),
    "reset": ("reset_tb", "unknowns"),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIMULATOR_ERROR = re.compile(r"VVP ERROR|FATAL|^ERROR|error:", re.IGNORECASE)


class BenchLogError(Exception):
    pass


def read_results(text, figure):
    """Figures of a finished run, and the lines to show; a run that did not reach its end raises."""
    lines = text.splitlines()
    if lines.count("done") != 1:
        raise BenchLogError(f"{lines.count('done')} 'done' lines, the testbench did not reach its end once")
    end = lines.index("done")

    figures = {}
    shown = []
    for number, line in enumerate(lines, start=1):
        if SIMULATOR_ERROR.search(line):
            raise BenchLogError(f"line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            shown.append(line)
            continue
        if number > end:
            raise BenchLogError(f"line {number}: figure after the end: {line}")
        name, value = match.groups()
        if name in figures:
            raise BenchLogError(f"line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchLogError(f"line {number}: {name} is not a number: {value}") from None
        if not math.isfinite(figures[name]):
            raise BenchLogError(f"line {number}: {name} is not finite")

    if figure not in figures:
        raise BenchLogError(f"no {figure} figure")
    count = figures[figure]
    if count < 0 or count != int(count):
        raise BenchLogError(f"{figure} = {count} is not a count")
    missed = [line for line in lines if re.match(r"^case\s+\S+\s+miss\b", line)]
    if count == 0 and missed:
        raise BenchLogError(f"{figure} is 0 with {len(missed)} missed cases")
    if count > 0 and not missed and any(line.startswith("case ") for line in lines):
        raise BenchLogError(f"{figure} is {count:g} with no missed case")
    figures[figure] = int(count)
    return figures, shown


def run(bench, folder):
    top, figure = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / path) for path in SOURCES] + [str(ROOT / "benches" / "logic" / f"{top}.sv")]
    image = folder / f"{top}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchLogError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # the testbench writes its own files in the run folder
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(text)
    if simulated.returncode != 0:
        raise BenchLogError(f"vvp exited with {simulated.returncode}:\n{text}")
    return read_results(text, figure)


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: run_icarus.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("run_icarus.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, shown = run(arguments[0], pathlib.Path(folder).resolve())
    except (BenchLogError, OSError) as error:
        print(f"run_icarus.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for line in shown:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
