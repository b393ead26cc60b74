import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def margin(row, value):
    """Distance from value to the nearer bound, in percent of that bound; negative when missed."""
    distances = []
    if "min" in row:
        distances.append((value - row["min"]) / abs(row["min"]) if row["min"] else value - row["min"])
    if "max" in row:
        distances.append((row["max"] - value) / abs(row["max"]) if row["max"] else row["max"] - value)
    return 100 * min(distances)


def table(values_csv, limits_toml, style="markdown"):
    """A table of every row's worst value at each corner, from signoff's spec/values.csv."""
    rows = tomllib.loads(Path(limits_toml).read_text())["spec"]
    found, sources = {}, {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
            sources.setdefault(record["row"], set()).add(record.get("netlist", "") or "?")

    header = ["Row", "Limit", "Unit", *CORNERS, "From"]
    body = []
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
                samples = f", worst of {len(values)}" if len(values) > 1 else ""
                cells.append(f"{worst:.4g} ({margin(row, worst):+.0f}%{samples})")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        body.append([name, limit_text(row), row.get("unit", ""), *cells, ", ".join(sorted(sources.get(row["name"], [])))])
    if style == "rst":
        lines = [".. csv-table::", "   :header: " + ", ".join(f'"{cell}"' for cell in header), ""]
        lines += ["   " + ", ".join(f'"{cell}"' for cell in line) for line in body]
        return "\n".join(lines)
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(line) + " |" for line in body]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or len(sys.argv) == 4 and sys.argv[3] not in ("markdown", "rst"):
        sys.exit("usage: python3 -m angleclock.results SPEC_VALUES_CSV LIMITS_TOML [markdown|rst]")
    print(table(*sys.argv[1:]))
