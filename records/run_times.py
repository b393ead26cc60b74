import sys
from pathlib import Path


# A run is a folder spec/BENCH/CORNER, in the sign-off run or in a planted fault's copy. Its wall
# time is the span of its files' modification times. Each run is one single-threaded simulation on
# a core of its own while signoff's -j is at most the number of cores, so this is about its CPU time.
def runs(out):
    for folder in sorted(path for path in Path(out).rglob("*") if path.is_dir() and path.parent.parent.name == "spec"):
        files = [path for path in folder.iterdir() if path.is_file()]
        times = [path.stat().st_mtime for path in files]
        yield folder.relative_to(out), (max(times) - min(times)) / 60


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_dir():
        sys.exit("usage: run_times.py SIGNOFF_OUT_FOLDER")
    found = list(runs(sys.argv[1]))
    if not found:
        sys.exit(f"{sys.argv[1]}: no run folders")
    for folder, minutes in found:
        print(f"{minutes:8.2f}  {folder}")
    print(f"{sum(minutes for _, minutes in found):8.2f}  in all")


if __name__ == "__main__":
    main()
