import argparse
import re
import sys
from pathlib import Path

import numpy as np

import kit
import loop

ROOT = Path(__file__).resolve().parents[1]

# Passives and temperature of the signoff corners
CORNERS = {
    "typical": {"res": "typ", "cap": "typ", "temperature": 27.0},
    "slow": {"res": "wcs", "cap": "wcs", "temperature": -40.0},
    "fast": {"res": "bcs", "cap": "bcs", "temperature": 105.0},
}
SCALE = {"": 1.0, "k": 1e3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# RUN FOLDERS

def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


def post_log(folder, bench, corner):
    path = Path(folder.format(corner=corner)) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; run signoff sim signoff/angleclock.toml {bench} --corner {corner}")
    return path.read_text()


def vco_point(folder, corner):
    values = figures(post_log(folder, "vco_tune", corner))
    missing = [name for name in ("vctrl_lock_v", "kvco_mhz_per_v") if name not in values]
    if missing:
        raise ValueError(f"{folder}: vco_tune at {corner} prints no {', '.join(missing)}")
    return values


def pump_current(folder, corner, control):
    # The sweep's table of source and sink current against vctrl, 50 mV apart
    rows = re.findall(r"^#\s+([\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", post_log(folder, "pump_sweep", corner), flags=re.M)
    if len(rows) < 3:
        raise ValueError(f"{folder}: pump_sweep at {corner} prints no current table")
    table = np.array(rows, dtype=float)
    if not table[0, 0] <= control <= table[-1, 0]:
        raise ValueError(f"{folder}: lock point {control:.3f} V lies outside the pump table")
    source = np.interp(control, table[:, 0], table[:, 1]) * 1e-6
    sink = np.interp(control, table[:, 0], table[:, 2]) * 1e-6
    return source, sink


def settling(folder, corner):
    if folder is None:
        return None
    # A corner whose relock was not run on the same netlist is left out rather than mixed in
    path = Path(folder.format(corner=corner)) / "spec" / "relock" / corner / "command.log"
    if not path.is_file():
        return None
    return figures(path.read_text()).get("settle_us")


# FILTER AT EACH CORNER

def number(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([kunpf]?)", text.strip().lower())
    if match is None:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def filter_geometry(path):
    resistors, c1, c2 = [], [], []
    for line in Path(path).read_text().lower().splitlines():
        tokens = line.split(" $ ")[0].split()
        if not tokens or not re.fullmatch(r"x(r1|c1|c2)_\d+", tokens[0]):
            continue
        values = {key: number(value) for key, value in (token.split("=", 1) for token in tokens if "=" in token)}
        if re.fullmatch(r"xr1_\d+", tokens[0]):
            resistors.append((values["w"], values["l"], values.get("b", 0)))
        elif re.fullmatch(r"xc1_\d+", tokens[0]):
            c1.append((values["w"], values["l"]))
        elif re.fullmatch(r"xc2_\d+", tokens[0]):
            c2.append((values["w"], values["l"]))
    if not (resistors and c1 and c2):
        raise ValueError(f"{path}: no xr1_, xc1_ or xc2_ instances")
    return resistors, c1, c2


def passives(geometry, corner):
    resistors, c1, c2 = geometry
    setting = CORNERS[corner]
    r1 = sum(kit.rppd_resistance(w, l, b, setting["res"], setting["temperature"]) for w, l, b in resistors)
    return (r1, sum(kit.cmim_capacitance(w, l, setting["cap"]) for w, l in c1),
            sum(kit.cmim_capacitance(w, l, setting["cap"]) for w, l in c2))


# LOOP GAIN PER CORNER

def corner_rows(vco_folder, pump_folder, filter_path, relock_folder=None):
    geometry = filter_geometry(filter_path)
    rows = []
    for corner in CORNERS:
        vco = vco_point(vco_folder, corner)
        control, kvco = vco["vctrl_lock_v"], abs(vco["kvco_mhz_per_v"]) * 1e6
        source, sink = pump_current(pump_folder, corner, control)
        icp = 0.5 * (source + sink)
        r1, c1, c2 = passives(geometry, corner)
        margin, crossover = loop.phase_margin(r1, c1, c2, kvco, icp)
        sampled, _ = loop.sampled_margin(r1, c1, c2, kvco, icp)
        rows.append({
            "corner": corner, "vlock": control, "kvco": kvco, "icp": icp, "r1": r1, "c1": c1, "c2": c2,
            "q": icp * kvco * r1**2 * c1 / loop.N, "margin": margin, "sampled": sampled,
            "crossover": crossover, "settle": settling(relock_folder, corner),
        })
    typical = rows[0]["q"]
    for row in rows:
        row["q_norm"] = row["q"] / typical
    return rows


def print_rows(rows):
    print("corner    Vlock(V) |Kvco|(MHz/V) Icp(uA) R1(kOhm) C1(pF)  q/q_typ  PM(deg) sampled(deg) fc(kHz) settle(us)")
    for row in rows:
        settle = f"{row['settle']:.3f}" if row["settle"] is not None else "-"
        print(f"{row['corner']:9s} {row['vlock']:7.3f} {row['kvco'] / 1e6:13.1f} {row['icp'] * 1e6:7.2f} "
              f"{row['r1'] / 1e3:8.3f} {row['c1'] * 1e12:7.1f} {row['q_norm']:8.3f} {row['margin']:8.1f} "
              f"{row['sampled']:12.1f} {row['crossover'] / 1e3:7.0f} {settle:>10s}")


def table(rows, with_settle):
    header = ["Corner", "V_lock (V)", "\\|Kvco\\| (MHz/V)", "Icp (uA)", "R1 (kOhm)", "C1 (pF)", "q / q(typical)",
              "Phase margin (deg)", "Sampled margin (deg)"]
    if with_settle:
        header.append("Relock settle (us)")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    cells = [header]
    for row in rows:
        cell = [row["corner"], f"{row['vlock']:.3f}", f"{row['kvco'] / 1e6:.1f}", f"{row['icp'] * 1e6:.2f}",
                f"{row['r1'] / 1e3:.3f}", f"{row['c1'] * 1e12:.1f}", f"{row['q_norm']:.3f}", f"{row['margin']:.1f}",
                f"{row['sampled']:.1f}"]
        if with_settle:
            cell.append(f"{row['settle']:.3f}" if row["settle"] is not None else "not run")
        cells.append(cell)
    for cell in cells:
        lines.append(f"   * - {cell[0]}")
        lines += [f"     - {value}" for value in cell[1:]]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Loop gain, q and phase margins at the signoff corners")
    parser.add_argument("--vco", required=True, help="signoff sim --out folder of vco_tune, {corner} standing for the corner")
    parser.add_argument("--pump", required=True, help="signoff sim --out folder of pump_sweep, {corner} standing for the corner")
    parser.add_argument("--relock", help="signoff sim --out folder of relock, {corner} standing for the corner")
    parser.add_argument("--filter", default=str(ROOT / "spice" / "loop_filter.spice"))
    parser.add_argument("--record", help="reStructuredText file to write the table into")
    arguments = parser.parse_args()

    try:
        rows = corner_rows(arguments.vco, arguments.pump, arguments.filter, arguments.relock)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"corners: {error}")
    print_rows(rows)
    if arguments.record:
        Path(arguments.record).write_text("\n".join(table(rows, arguments.relock is not None)) + "\n")


if __name__ == "__main__":
    main()
