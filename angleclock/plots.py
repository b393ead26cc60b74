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


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "lock":
        sys.exit("usage: python3 -m angleclock.plots lock RUN_FOLDER OUTPUT.png")
    lock(sys.argv[2], sys.argv[3])
