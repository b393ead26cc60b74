import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .waveform import read_wrdata


def lock(folder, output):
    """Frequency per reference period and control voltage against time, from one lock run."""
    folder = Path(folder)
    table = np.loadtxt(folder / "frequency.csv", delimiter=",", skiprows=1)
    data = read_wrdata(folder / "lock.wrdata", ["v(xdut.vctrl)"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(table[:, 0], table[:, 1], lw=1)
    top.axhspan(64 * 0.995, 64 * 1.005, color="tab:green", alpha=0.3, label="64 MHz ± 0.5%")
    top.set_ylabel("clk, mean per ref period (MHz)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)

    step = max(1, data["time"].size // 4000)
    bottom.plot(data["time"][::step] * 1e6, data["v(xdut.vctrl)"][::step], lw=1, color="tab:orange")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)

    figure.suptitle(f"ANGLECLOCK lock from enable, transistors, {folder.name} corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def printed(path):
    """The 'name = number' lines of a bench's log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def tuning(output, folders):
    """VCO frequency against control voltage, one curve per vco_tune run folder."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for folder in map(Path, folders):
        figures = printed(folder / "post.log")
        steps = sorted(int(name[6:8]) for name in figures if re.fullmatch(r"f_step\d\d_mhz", name))
        if not steps:
            raise SystemExit(f"{folder}/post.log holds no f_stepNN_mhz figures")
        points = sorted((figures[f"vctrl_step{step:02d}_v"], figures[f"f_step{step:02d}_mhz"]) for step in steps)
        axes.plot(*zip(*points), marker=".", label=folder.name)
    axes.axhline(64, color="gray", lw=0.8, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk (MHz)")
    axes.set_title("ANGLECLOCK VCO tuning, transistors", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning(sys.argv[2], sys.argv[3:])
    else:
        sys.exit("usage: python3 -m angleclock.plots lock RUN_FOLDER OUTPUT.png | tuning OUTPUT.png VCO_TUNE_FOLDER...")
