"""signoff's pair bench: one sample of one column pair at one point, read at the point and at enrolment.

signoff runs this once for each corner, point and sample, in the project's root, with the run's
folder, header (models, seed, temperature, supply) and cells in SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST. A run needs two passes of benches/pair.sp over its draw, 16 reads each: one at
the point and one at the corner's enrolment, 1.8 V and 27 C. At 1.8 V and 27 C one pass serves as
both. The five points of a corner need the same enrolment pass of each sample, and a corner's own
point also stands among its four extremes (ss is 1.62 V, 0 C), so each pass is simulated once for
the bench folder: its rows and its ngspice log are kept in ../pass_store (beside the run folders,
and emptied with them), under a hash of the header without its supply and temperature, the cells,
the deck and the pass's supply and temperature, and a later run that needs the same pass reads them
from there. Such a run prints the stored log too, so that each run's output holds the log of every
pass it uses.

Each simulated pass runs in its own folder (pass0, pass1) with its own run.log, which is also
printed, so that signoff reads ngspice's errors there. pair_rows.txt then holds both passes, and
the figures are pair_post.py's.
"""

import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pair_post  # noqa: E402
from readout import BenchDataError, print_figures, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pair.sp"
ENROLMENT = (1.8, 27.0)
PASS_COLUMNS = pair_post.COLUMNS[1:]
SUPPLY_OR_TEMPERATURE = re.compile(r"^\s*\.(temp\s|param\s+vdd\s*=)", re.I)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchDataError(f"{name} is not set")
    return value


def points(vdd, temp):
    """The passes a run needs: the point, then the enrolment unless the point is the enrolment."""
    point = (vdd, temp)
    if abs(vdd - ENROLMENT[0]) < 1e-3 and abs(temp - ENROLMENT[1]) < 0.5:
        return [point]
    return [point, ENROLMENT]


def pass_key(header, cells, deck, point):
    digest = hashlib.sha256()
    for part in ("\n".join(line for line in header.splitlines()
                           if not line.startswith("*") and not SUPPLY_OR_TEMPERATURE.match(line)), cells, deck):
        digest.update(part.encode() if isinstance(part, str) else part)
        digest.update(b"\0")
    digest.update(f"{point[0]:.6g} {point[1]:.6g}".encode())
    return digest.hexdigest()[:32]


def pass_deck(header, netlist, deck, point):
    """The deck of one pass: signoff's header with this pass's supply and temperature, the cells, pair.sp."""
    title, _, body = deck.partition("\n")
    kept = [line for line in header.splitlines() if not SUPPLY_OR_TEMPERATURE.match(line)]
    return "\n".join([title, *kept, f".temp {point[1]:g}", f".param vdd={point[0]:g}",
                      f'.include "{netlist}"', body.replace("$ROOT", str(ROOT)),
                      # the last .param wins, and pair.sp holds a default supply for running it by hand
                      f".param vdd={point[0]:g}", ".end", ""])


def read_pass(path):
    rows = read_table(path, PASS_COLUMNS)
    numbers = sorted(int(row["row"]) for row in rows)
    if numbers != list(range(pair_post.ROWS)):
        raise BenchDataError(f"{path}: rows {numbers}, expected 0 to {pair_post.ROWS - 1}")
    return rows


def simulate(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / "pair_rows.txt").unlink(missing_ok=True)
    with open(folder / "run.log", "wb") as log:
        # ngspice reads the fixture's $ROOT from the environment; stdbuf keeps its stderr lines whole
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=os.environ | {"ROOT": str(ROOT)})
    log_text = (folder / "run.log").read_text(errors="replace")
    sys.stdout.write(log_text)
    if done.returncode != 0:
        raise BenchDataError(f"ngspice exited with {done.returncode} in {folder}")
    return read_pass(folder / "pair_rows.txt")


def write_store(store, key, folder):
    """Keeps a simulated pass's log and rows; the rows go last, as they mark the entry complete."""
    store.mkdir(exist_ok=True)
    for source, name in ((folder / "run.log", f"{key}.log"), (folder / "pair_rows.txt", key)):
        temporary = store / f".{name}.{os.getpid()}"
        temporary.write_bytes(source.read_bytes())
        os.replace(temporary, store / name)


def run():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = Path(environment_value("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    cells = netlist.read_bytes()
    vdd, temp = float(environment_value("SIGNOFF_VDD")), float(environment_value("SIGNOFF_TEMP"))
    deck = DECK.read_text()
    store = folder.parent / "pass_store"
    passes = []
    for index, point in enumerate(points(vdd, temp)):
        key = pass_key(header, cells, deck, point)
        if (store / key).exists():
            sys.stdout.write((store / f"{key}.log").read_text(errors="replace"))
            rows = read_pass(store / key)
            print(f"pass {index} at {point[0]:g} V, {point[1]:g} C: read from the pass store ({key})")
        else:
            rows = simulate(folder / f"pass{index}", pass_deck(header, netlist, deck, point))
            write_store(store, key, folder / f"pass{index}")
        passes.append(rows)
    if len(passes) == 1:
        passes.append(passes[0])
    with open(folder / "pair_rows.txt", "w") as table:
        table.write(" ".join(pair_post.COLUMNS) + "\n")
        for index, rows in enumerate(passes):
            for row in sorted(rows, key=lambda row: row["row"]):
                table.write(" ".join([str(index), str(int(row["row"]))]
                                     + [f"{row[name]:.10g}" for name in PASS_COLUMNS[1:]]) + "\n")
    return pair_post.figures(read_table(folder / "pair_rows.txt", pair_post.COLUMNS))


def main():
    try:
        figures = run()
    except (BenchDataError, OSError) as error:
        # signoff fails a command whose output holds a line that starts with Error
        print(f"Error: pair bench: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
