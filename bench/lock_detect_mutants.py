import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "cases").glob("lock_detect_mutant_*.patch"))
LAYOUT = Path("build/gds/vco.gds")
CASE = re.compile(r"^case (\w+): (pass|FAIL), (.*)$", re.M)
FAILURES = re.compile(r"^failures = (\d+)$", re.M)
RUN_LOG = "build/sim_lock_detect/spec/lock_detect/typical/command.log"


def copy_tree(target):
    """The working tree's files that git does not ignore, and the drawn VCO, which every bench simulates."""
    if target.exists():
        shutil.rmtree(target)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        if (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    if not (ROOT / LAYOUT).is_file():
        sys.exit(f"missing {LAYOUT}; run make layout first")
    (target / LAYOUT).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / LAYOUT, target / LAYOUT)


def run_mutant(patch):
    name = patch.name.removeprefix("lock_detect_mutant_").removesuffix(".patch")
    tree = ROOT / "build" / "mutants" / name
    copy_tree(tree)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    if applied.returncode != 0:
        return name, None, f"the patch does not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
    run = subprocess.run(["signoff", "sim", "signoff/angleclock.toml", "lock_detect", "--corner", "typical",
                          "--out", "build/sim_lock_detect"], cwd=tree, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(tree)})
    (tree / "build" / "mutant.log").write_text(run.stdout + run.stderr)

    # signoff prints the figures only, so the cases are read from the bench's own output
    output = tree / RUN_LOG
    if not output.is_file():
        return name, None, f"no {RUN_LOG}; see {tree / 'build' / 'mutant.log'}"
    text = output.read_text()
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        return name, None, f"the bench printed {len(counts)} failure counts; see {output}"
    failed = [(case, detail) for case, verdict, detail in CASE.findall(text) if verdict == "FAIL"]
    if len(failed) != int(counts[0]):
        return name, None, f"failures = {counts[0]} but {len(failed)} failed cases; see {output}"
    return name, int(counts[0]), failed


def main():
    if not PATCHES:
        sys.exit("no lock_detect_mutant_*.patch in tests/cases")
    missed = 0
    for patch in PATCHES:
        name, failures, result = run_mutant(patch)
        if failures is None:
            print(f"mutant {name}: ERROR, {result}")
            missed += 1
        elif failures == 0:
            print(f"mutant {name}: MISSED, the bench gave failures = 0")
            missed += 1
        else:
            print(f"mutant {name}: caught, failures = {failures}")
            for case, detail in result:
                print(f"  case {case}: {detail}")
    print(f"mutants_missed = {missed}")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
