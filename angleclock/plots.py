import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model, pll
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


def pump(output, folders):
    """Source and sink current against vctrl, from the table that each pump_sweep run prints."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for folder, color in zip(map(Path, folders), plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        rows = re.findall(r"^#\s+([\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", (folder / "post.log").read_text(), flags=re.M)
        if len(rows) < 3:
            raise SystemExit(f"{folder}/post.log holds no current table")
        table = np.array(rows, dtype=float)
        axes.plot(table[:, 0], table[:, 1], color=color, label=f"{folder.name} source")
        axes.plot(table[:, 0], table[:, 2], color=color, ls="--", label=f"{folder.name} sink")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("pump current (uA)")
    axes.set_title("ANGLECLOCK charge pump, transistors", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


def relock(output, folders):
    """Frequency per reference period and control voltage in the relock run, one pair of curves per corner."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for folder in map(Path, folders):
        data = read_wrdata(folder / "relock.wrdata", ["v(clk)", "v(ref)", "v(xdut.vctrl)"])
        # clk swings rail to rail, so its top is the corner's supply
        settled = pll.settling(data["time"], data["v(clk)"], data["v(ref)"], float(data["v(clk)"].max()), 0.0)
        line, = top.plot(settled.windows * 1e6, settled.frequency / 1e6, lw=1, label=f"{folder.name}, transistors")
        step = max(1, data["time"].size // 4000)
        bottom.plot(data["time"][::step] * 1e6, data["v(xdut.vctrl)"][::step], lw=1, color=line.get_color())

        # The model's run from the same start, where the bench left its edges
        if (folder / "loop_model_edges.txt").is_file():
            edges, stop = model.read_edges(folder / "loop_model_edges.txt")
            modelled = model.signals(edges, stop, 1.0, ("ref", "clk"))
            settled = pll.settling(modelled["time"], modelled["clk"], modelled["ref"], 1.0, 0.0)
            top.plot(settled.windows * 1e6, settled.frequency / 1e6, lw=1, ls="--", color=line.get_color(), label=f"{folder.name}, model")
    top.axhspan(64 * 0.995, 64 * 1.005, color="tab:green", alpha=0.3)
    top.set_ylabel("clk, mean per ref period (MHz)")
    top.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("ANGLECLOCK relock from 20 mV above the lock voltage", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] in ("tuning", "pump", "relock"):
        {"tuning": tuning, "pump": pump, "relock": relock}[sys.argv[1]](sys.argv[2], sys.argv[3:])
    else:
        sys.exit("usage: python3 -m angleclock.plots lock RUN_FOLDER OUTPUT.png | tuning|pump|relock OUTPUT.png RUN_FOLDER...")
