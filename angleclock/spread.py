import re
import statistics
import sys
from pathlib import Path

from .measure import MeasureError

FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)\s*$", re.M)


def sample_figures(bench_folder, names):
    """Each mismatch sample's figures, read from the post.log that signoff leaves in its run folder."""
    folders = sorted(Path(bench_folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"no sample folders under {bench_folder}")
    samples = {}
    for folder in folders:
        log = folder / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing, so that sample did not finish")
        found = dict(FIGURE.findall(log.read_text()))
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{log} prints no {', '.join(missing)}")
        try:
            samples[folder.name] = {name: float(found[name]) for name in names}
        except ValueError as error:
            raise MeasureError(f"{log}: {error}") from None
    return samples


def summary(samples, names):
    rows = []
    for name in names:
        values = [figures[name] for figures in samples.values()]
        if len(values) < 2:
            raise MeasureError(f"{len(values)} sample of {name}, fewer than two to give a spread")
        mean = statistics.fmean(values)
        rows.append((name, len(values), mean, statistics.stdev(values), min(values), max(values)))
    return rows


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: python3 -m angleclock.spread BENCH_FOLDER FIGURE [FIGURE ...]")
    folder, names = arguments[0], arguments[1:]
    samples = sample_figures(folder, names)
    print("sample," + ",".join(names))
    for sample, figures in samples.items():
        print(sample + "," + ",".join(f"{figures[name]:.4f}" for name in names))
    print()
    print("figure,samples,mean,sigma,sigma_over_mean_pct,least,greatest")
    for name, count, mean, sigma, least, greatest in summary(samples, names):
        print(f"{name},{count},{mean:.4f},{sigma:.4f},{100 * sigma / mean:.3f},{least:.4f},{greatest:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
