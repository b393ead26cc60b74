import os
import subprocess
import sys
from pathlib import Path

from angleclock.logic import read_bench
from angleclock.measure import MeasureError

CASES = [
    "lock_after_enable",
    "clear_on_disable",
    "ref_held_high",
    "ref_held_low",
    "ref_absent",
    "fdiv_three_times",
    "fdiv_stopped",
    "ref_alternating",
]
MODEL = ["loop_parameters", "pfd", "pump", "loop_filter", "vco", "divider", "pll_loop"]
SOURCES = ["tb/lock_detect_tb.sv", *[f"model/{name}.sv" for name in MODEL], "rtl/lock_detect.sv"]
PARAMETERS = "model/typical.params"

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
for name in [*SOURCES, PARAMETERS]:
    if not (root / name).is_file():
        sys.exit(f"missing {name}")

# COMPILE AND RUN
image = folder / "lock_detect_tb.vvp"
subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(root / name) for name in SOURCES]], check=True)
run = subprocess.run(["vvp", "-n", str(image), f"+model_params={root / PARAMETERS}"],
                     cwd=folder, capture_output=True, text=True, timeout=1200)
(folder / "lock_detect_tb.log").write_text(run.stdout + run.stderr)
if run.returncode != 0:
    sys.exit(f"vvp exited with {run.returncode}: {run.stderr.strip()[-500:]}")

try:
    failures, cases = read_bench(run.stdout, CASES)
except MeasureError as error:
    sys.exit(f"lock detector testbench: {error}")
for name in CASES:
    passed, detail = cases[name]
    print(f"case {name}: {'pass' if passed else 'FAIL'}, {detail}")
print(f"failures = {failures}")
