import os
import subprocess
import sys
from pathlib import Path

from angleclock.logic import read_reset
from angleclock.measure import MeasureError

SOURCES = ["tb/lock_detect_reset_tb.sv", "rtl/lock_detect.sv"]

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
for name in SOURCES:
    if not (root / name).is_file():
        sys.exit(f"missing {name}")

image = folder / "lock_detect_reset_tb.vvp"
subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(root / name) for name in SOURCES]], check=True)
run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
(folder / "lock_detect_reset_tb.log").write_text(run.stdout + run.stderr)
if run.returncode != 0:
    sys.exit(f"vvp exited with {run.returncode}: {run.stderr.strip()[-500:]}")

try:
    unknown = read_reset(run.stdout)
except MeasureError as error:
    sys.exit(f"lock detector reset test: {error}")
print(f"unknown_outputs = {unknown}")
