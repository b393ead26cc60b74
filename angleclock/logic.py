import re

from angleclock.measure import MeasureError

CASE = re.compile(r"case (\w+): (pass|FAIL), (.+)")
FIGURE = re.compile(r"(\w+) = (-?\d+)")
FINISH = re.compile(r".*: \$finish called at \d+ \(\w+\)")
UNCONSTRAINED_NS = 1e6
SLACK = re.compile(r"^(setup|hold)_slack_(slow|fast) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?|INF|-INF)$")


def _figure(line, name):
    match = FIGURE.fullmatch(line)
    if not match or match.group(1) != name:
        return None
    return int(match.group(2))


def read_bench(text, cases):
    """Failures and case lines of a self-checking testbench, which must report every case once."""
    found, failures = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        match = CASE.fullmatch(line)
        if match:
            name = match.group(1)
            if name in found:
                raise MeasureError(f"case {name} reported twice")
            found[name] = (match.group(2) == "pass", match.group(3))
            continue
        count = _figure(line, "failures")
        if count is None or failures is not None:
            raise MeasureError(f"unexpected line in the testbench log: {line!r}")
        failures = count
    if failures is None:
        raise MeasureError("the testbench printed no failure count")
    missing = [name for name in cases if name not in found]
    if missing:
        raise MeasureError(f"cases not reported: {', '.join(missing)}")
    extra = [name for name in found if name not in cases]
    if extra:
        raise MeasureError(f"unknown cases reported: {', '.join(extra)}")
    failed = sum(not passed for passed, _ in found.values())
    if failed != failures:
        raise MeasureError(f"failure count {failures} disagrees with {failed} failed cases")
    return failures, found


def read_reset(text):
    """Unknown outputs of the reset test, which must also report how many samples it took."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) not in ("samples", "unknown_outputs") or match.group(1) in figures:
            raise MeasureError(f"unexpected line in the reset test log: {line!r}")
        figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"samples", "unknown_outputs"}:
        raise MeasureError("the reset test printed no samples or no unknown_outputs")
    if figures["samples"] <= 0:
        raise MeasureError("the reset test took no samples")
    return figures["unknown_outputs"]


def read_slack(text):
    """Worst setup and hold slack in ns over the slow and fast corners, from lines 'setup_slack_slow 1.23'."""
    slack = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            key = (match.group(1), match.group(2))
            if key in slack:
                raise MeasureError(f"{key[0]} slack at the {key[1]} corner printed twice")
            value = match.group(3)
            # OpenSTA reports an unconstrained design as INF or as about 1e30
            if value.endswith("INF") or abs(float(value)) > UNCONSTRAINED_NS:
                raise MeasureError(f"{key[0]} slack at the {key[1]} corner is unconstrained")
            slack[key] = float(value)
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in ("slow", "fast") if (check, corner) not in slack]
    if missing:
        raise MeasureError(f"no slack for {', '.join(missing)}")
    return (min(slack["setup", "slow"], slack["setup", "fast"]), min(slack["hold", "slow"], slack["hold", "fast"]))


def read_route_violations(text):
    """Violation count from the detailed router's last report line, '[INFO DRT-0199]   Number of violations = N.'"""
    counts = re.findall(r"Number of violations = (\d+)\.?", text)
    if not counts:
        raise MeasureError("the detailed route log holds no violation count")
    return int(counts[-1])
