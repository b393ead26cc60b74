import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def table(values_csv, limits_toml):
    """A Markdown table of every row's worst value at each corner, from signoff's spec/values.csv."""
    rows = tomllib.loads(Path(limits_toml).read_text())["spec"]
    found = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " |", "|---" * (3 + len(CORNERS)) + "|"]
    for row in rows:
        applies = row.get("corners", ["typical"] if row.get("samples") else CORNERS)
        measured = any((row["name"], corner) in found for corner in CORNERS)
        cells = []
        for corner in CORNERS:
            values = found.get((row["name"], corner))
            if corner not in applies:
                cells.append("")
            elif not values:
                cells.append("not run" if measured else "not built")
            else:
                worst = max(values, key=abs) if "min" in row and "max" in row else (max(values) if "max" in row else min(values))
                cells.append(f"{worst:.4g}" + (f" (worst of {len(values)})" if len(values) > 1 else ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m angleclock.results SPEC_VALUES_CSV LIMITS_TOML")
    print(table(sys.argv[1], sys.argv[2]))
