import os
import subprocess
import sys
from pathlib import Path

from angleclock.logic import read_route_violations, read_slack
from angleclock.measure import MeasureError

PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = "2"

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
flow_home = Path(os.environ.get("FLOW_HOME", ""))
if not (flow_home / "Makefile").is_file():
    sys.exit(f"no ORFS flow under FLOW_HOME ({flow_home})")
work = folder / "orfs"
results = work / "results" / PLATFORM / "lock_detect" / "base"
logs = work / "logs" / PLATFORM / "lock_detect" / "base"

# STOCK FLOW
with open(folder / "flow.log", "w") as log:
    flow = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow/config.mk'}",
                           f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
                          stdout=log, stderr=subprocess.STDOUT, timeout=3600)
if flow.returncode != 0:
    sys.exit(f"the ORFS flow exited with {flow.returncode}, see {folder / 'flow.log'}")

# ROUTE AND SLACK
route_log = logs / "5_2_route.log"
if not route_log.is_file():
    sys.exit(f"missing {route_log}")
slack_text = ""
for corner, liberty in LIBERTY.items():
    environment = dict(os.environ, SLACK_CORNER=corner, SLACK_RESULTS=str(results),
                       SLACK_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / "flow/slack.tcl")],
                         env=environment, capture_output=True, text=True, timeout=600)
    (folder / f"slack_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"OpenSTA at the {corner} corner exited with {run.returncode}")
    slack_text += run.stdout

try:
    violations = read_route_violations(route_log.read_text())
    setup, hold = read_slack(slack_text)
except MeasureError as error:
    sys.exit(f"lock detector flow: {error}")
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
