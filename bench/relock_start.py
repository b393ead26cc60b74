import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from angleclock.spread import FIGURE

REFERENCE_PERIOD_US = 0.125
SHIFTS_NS = (0.0, 2.0, -2.0, 20.0, -20.0)
CHECKED_NS = 2.0  # the 20 ns runs are information only


def run(corner, shift, root):
    out = root / f"shift_{shift:+g}ns"
    environment = dict(os.environ, RELOCK_REF_SHIFT_NS=f"{shift:g}")
    subprocess.run(["signoff", "sim", "signoff/angleclock.toml", "relock", "--corner", corner, "-j", "1", "--out", str(out)],
                   env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = out / "spec" / "relock" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"relock with a {shift:+g} ns shift left no {log}")
    figures = dict(FIGURE.findall(log.read_text()))
    if "settle_us" not in figures:
        raise SystemExit(f"relock with a {shift:+g} ns shift printed no settle_us, see {log}")
    return {name: float(value) for name, value in figures.items()}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    jobs = int(os.environ.get("JOBS", "2"))
    root = Path("build/relock_start") / corner
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(SHIFTS_NS, pool.map(lambda shift: run(corner, shift, root), SHIFTS_NS)))

    base = results[0.0]["settle_us"]
    allowed = max(0.05 * base, REFERENCE_PERIOD_US)
    print("shift_ns,first_edge_ns,first_pulse_ns,settle_us,change_us,change_pct,ripple_mv")
    failed = False
    for shift, figures in results.items():
        change = figures["settle_us"] - base
        print(f"{shift:+g},{figures.get('first_edge_ns', float('nan')):.3f},{figures.get('first_pulse_ns', float('nan')):.3f},"
              f"{figures['settle_us']:.4f},{change:+.4f},{100 * change / base:+.1f},{figures.get('ripple_mv', float('nan')):.3f}")
        if abs(shift) == CHECKED_NS and abs(change) >= allowed:
            failed = True
    print(f"allowed change at {CHECKED_NS:g} ns: {allowed:.4f} us (the larger of 5% of {base:.4f} us and one reference period)")
    print("relock start: " + ("FAIL" if failed else "PASS"))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
