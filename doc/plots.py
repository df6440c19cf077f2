"""Datasheet plots from the output folder of a signoff run (build/signoff/wavid by default).

python3 doc/plots.py waveform|margin|ber|hd OUTPUT_FOLDER PNG
"""

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss", "ff")
EXTREMES = ("1v62_0c", "1v62_85c", "1v98_0c", "1v98_85c")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def source(folder):
    """Commit of the work tree that holds the output folder, so that every plot names its run."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{folder}: git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"run of {commit}" + (" with local changes" if changed else "")


def samples(folder, bench, corner):
    found = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"),
                   key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise SystemExit(f"no {bench} runs at {corner} under {folder}")
    return found


def printed(path, name):
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == name:
            return float(match.group(2))
    raise SystemExit(f"{path} prints no {name}")


def read_rows(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise SystemExit(f"{path}: garbled line {line!r}")
        rows.append(dict(zip(header, map(float, fields))))
    return rows


def read_raw(path):
    with open(path, "rb") as raw:
        names, count, points = [], 0, 0
        while True:
            line = raw.readline().decode("latin1")
            if not line:
                raise SystemExit(f"{path}: no binary section")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [raw.readline().decode("latin1").split()[1] for _ in range(count)]
            elif line.startswith("Binary:"):
                data = np.frombuffer(raw.read(points * count * 8), dtype=np.float64).reshape(points, count)
                return {name: data[:, index] for index, name in enumerate(names)}


def waveform(folder, target):
    """Rerun the enrolment pass of the first pair run at tt and plot its reads of rows 1 to 3."""
    run = samples(folder, "pair", "tt")[0]
    deck = (run / "run.sp").read_text()
    if "while pass < 5" not in deck or deck.count("\nlet read = 0\n") != 1:
        raise SystemExit(f"{run}/run.sp is not the pair deck this plot knows")
    deck = deck.replace("while pass < 5", "while pass < 1")
    deck = deck.replace("\nlet read = 0\n", "\nwrite waveform.raw v(clk) v(xpair.rbl_a) v(xpair.rbl_b) "
                        "v(xpair.xcore.sae) v(dout)\nlet read = 0\n")
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        shutil.copy(run / "cells.spice", work)
        (work / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                env={"SPICE_USERINIT_DIR": str(folder / "spice"), "PATH": "/usr/bin:/bin:/usr/local/bin"})
        if result.returncode != 0 or not (work / "waveform.raw").exists():
            raise SystemExit(f"ngspice failed on {run}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

        # the rerun must be the same die and windows as the run, read for read
        recorded = (run / "pair_rows.txt").read_text().splitlines()[:17]
        rerun = (work / "pair_rows.txt").read_text().splitlines()
        if len(recorded) != 17 or rerun != recorded:
            raise SystemExit(f"the rerun of {run} does not repeat its enrolment reads")
        signals = read_raw(work / "waveform.raw")
    time = signals["time"] * 1e9
    shown = (time >= 140) & (time <= 400)
    figure, axes = plt.subplots(2, 1, figsize=(7.5, 4.5), sharex=True)
    axes[0].plot(time[shown], signals["v(xpair.rbl_a)"][shown], label="rbl_a")
    axes[0].plot(time[shown], signals["v(xpair.rbl_b)"][shown], label="rbl_b")
    axes[0].set_ylabel("bitline (V)")
    axes[0].legend(loc="upper left", bbox_to_anchor=(1.01, 1))
    axes[1].plot(time[shown], signals["v(clk)"][shown], label="clk", color="0.6", linestyle="--")
    axes[1].plot(time[shown], signals["v(xpair.xcore.sae)"][shown], label="sae")
    axes[1].plot(time[shown], signals["v(dout)"][shown], label="dout")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.suptitle(f"Reads of rows 1 to 3, tt, 1.8 V, 27 C\n({source(folder)}, {run.name}, extracted core)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def margin(folder, target):
    """Each read's rbl_a - rbl_b at sae at tt, 1.8 V, 27 C, 32 draws, against the in-place offset's spread."""
    pair_runs = samples(folder, "pair", "tt")
    offsets = [printed(run / "run.log", "offset_mv") for run in samples(folder, "offset", "tt")]
    if len(offsets) < 2:
        raise SystemExit("fewer than two offset runs at tt")
    mean, sigma = np.mean(offsets), np.std(offsets, ddof=1)
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for low, high, shade in ((-3, 3, "0.92"), (-1, 1, "0.8")):
        axis.axhspan(mean + low * sigma, mean + high * sigma, color=shade, linewidth=0)
    for index, run in enumerate(pair_runs):
        rows = [row for row in read_rows(run / "pair_rows.txt") if row["pass"] == 0]
        if len(rows) != 16:
            raise SystemExit(f"{run}: {len(rows)} enrolment reads, expected 16")
        dv = [1e3 * (row["rbl_a"] - row["rbl_b"]) for row in rows]
        ones = [row["bit_level"] > 0.9 for row in rows]
        axis.scatter([index + 1] * 16, dv, s=8, c=["tab:blue" if one else "tab:orange" for one in ones])
    axis.set_xlabel("draw (signoff sample)")
    axis.set_ylabel("rbl_a - rbl_b at sae (mV)")
    axis.set_title(f"tt, 1.8 V, 27 C, reads of one (blue) and zero (orange), in-place offset mean with 1 and 3 sigma "
                   f"({sigma:.2f} mV)\n({source(folder)}, {len(pair_runs)} pair and {len(offsets)} offset runs, "
                   "extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def ber(folder, target):
    """Mean raw bit error rate over 32 draws at each supply and temperature extreme and corner."""
    figure, axis = plt.subplots(figsize=(7, 3.5))
    width = 0.25
    for offset, corner in enumerate(CORNERS):
        runs = samples(folder, "pair", corner)
        rates = [100 * np.mean([printed(run / "post.log", f"ber_{point}") for run in runs]) for point in EXTREMES]
        axis.bar(np.arange(len(EXTREMES)) + (offset - 1) * width, rates, width, label=f"{corner} ({len(runs)} draws)")
    axis.set_xticks(range(len(EXTREMES)), ["1.62 V, 0 C", "1.62 V, 85 C", "1.98 V, 0 C", "1.98 V, 85 C"])
    axis.set_ylabel("raw bit error rate (%)")
    axis.set_title(f"Against each corner's enrolment at 1.8 V, 27 C (limit 10 %)\n({source(folder)}, pair runs, "
                   "extracted core)", fontsize=10)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def hd(folder, target):
    """Histogram of the fractional Hamming distance between the model's voted keys, over every pair of
    instances of the first tt, ss and ff runs, from the keys that hd_mean takes (read 1 of each die)."""
    figure, axis = plt.subplots(figsize=(7, 3.5))
    bins = np.arange(0.25, 0.75 + 1 / 128, 1 / 128)
    for corner in CORNERS:
        run = samples(folder, "model", corner)[0]
        keys = []
        for line in (run / "model.log").read_text().splitlines():
            fields = line.split()
            if len(fields) == 5 and fields[0] == "key" and fields[2] == "1":
                keys.append(int(fields[3], 16))
        if len(keys) != 1000:
            raise SystemExit(f"{run}/model.log holds {len(keys)} keys of read 1, expected 1000")
        bits = np.array([[(key >> bit) & 1 for bit in range(128)] for key in keys], dtype=np.int32)
        matches = bits @ bits.T + (1 - bits) @ (1 - bits).T
        upper = np.triu_indices(len(keys), 1)
        distances = 1 - matches[upper] / 128
        counts, _ = np.histogram(distances, bins=bins)
        axis.step(bins[:-1] + 1 / 256, counts / len(distances), where="mid",
                  label=f"{corner} ({run.name}), mean {distances.mean():.4f}")
    axis.set_xlabel("fractional Hamming distance between two instances' keys")
    axis.set_ylabel("fraction of instance pairs")
    axis.set_title(f"Real-number model with the noise estimate, 1,000 instances a run ({source(folder)})",
                   fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    plots = dict(waveform=waveform, margin=margin, ber=ber, hd=hd)
    if len(argv) != 4 or argv[1] not in plots:
        raise SystemExit(__doc__)
    plots[argv[1]](pathlib.Path(argv[2]), pathlib.Path(argv[3]))
    print(f"made {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
