import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILTER_NETLIST = ROOT / "spice" / "loop_filter.spice"
TOLERANCE = 0.01  # keeps fn within 0.5% and damping within 1.5% of the design point


def load(name):
    # loaded by path under a private name, so that it cannot clash with another loop module
    spec = importlib.util.spec_from_file_location(f"sizing_{name}", ROOT / "sizing" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit = load("kit")
loop = load("loop")


# NETLIST READING

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise ValueError(f"cannot read {text!r} as a number")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuit(path, name="loop_filter"):
    if not path.is_file():
        raise ValueError(f"{path} not found; the loop filter netlist must exist for this check")
    lines = logical_lines(path.read_text())
    start = next((k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ValueError(f"{path}: no .subckt {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith(".ends")), None)
    if end is None:
        raise ValueError(f"{path}: .subckt {name} has no .ends")
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    return ports, lines[start + 1:end]


def instances(body, prefix, model, pins):
    found = {}
    for line in body:
        tokens = line.split()
        match = re.fullmatch(rf"{prefix}_(\d+)", tokens[0])
        if match is None:
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        if len(positional) != pins + 2 or positional[-1] != model:
            raise ValueError(f"{tokens[0]}: expected {pins} nodes and {model}, found {' '.join(positional[1:])}")
        if "m" in parameters and spice_number(parameters["m"]) != 1:
            raise ValueError(f"{tokens[0]}: m= is not used in this project, repeat the instance")
        try:
            values = {key: spice_number(value) for key, value in parameters.items()}
        except ValueError as error:
            raise ValueError(f"{tokens[0]}: {error}") from None
        for key in ("w", "l"):
            if key not in values:
                raise ValueError(f"{tokens[0]}: no {key}= value")
        found[int(match.group(1))] = (positional[1:1 + pins], values)
    if not found:
        raise ValueError(f"no {prefix}_1 ... instances of {model}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise ValueError(f"{prefix}: instances {', '.join(f'{prefix}_{k}' for k in missing)} are missing")
    return [found[k] for k in sorted(found)]


def parallel_pair(items, label):
    pairs = {frozenset(nodes) for nodes, _ in items}
    if len(pairs) != 1:
        raise ValueError(f"{label} instances are not all between the same two nodes")
    return next(iter(pairs))


def series_ends(items, label):
    count = {}
    for nodes, _ in items:
        for node in nodes[:2]:
            count[node] = count.get(node, 0) + 1
    ends = sorted(node for node, seen in count.items() if seen == 1)
    if len(ends) != 2 or any(seen > 2 for seen in count.values()) or len(count) != len(items) + 1:
        raise ValueError(f"{label} segments do not form one series chain")
    return frozenset(ends)


def read_loop_filter(path):
    ports, body = subcircuit(path)
    for port in ("vctrl", "vss"):
        if port not in ports:
            raise ValueError(f"{path}: port {port} missing from .subckt loop_filter")
    c1 = instances(body, "xc1", "cap_cmim", 2)
    c2 = instances(body, "xc2", "cap_cmim", 2)
    r1 = instances(body, "xr1", "rppd", 3)

    # R1 and C1 in series from vctrl to vss, C2 across them
    c1_nodes, c2_nodes = parallel_pair(c1, "C1"), parallel_pair(c2, "C2")
    r1_ends = series_ends(r1, "R1")
    if c2_nodes != {"vctrl", "vss"}:
        raise ValueError("C2 does not sit between vctrl and vss")
    if len(c1_nodes & r1_ends) != 1 or c1_nodes ^ r1_ends != {"vctrl", "vss"}:
        raise ValueError("R1 and C1 are not in series between vctrl and vss")

    return {
        "c1": sum(kit.cmim_capacitance(values["w"], values["l"]) for _, values in c1),
        "c2": sum(kit.cmim_capacitance(values["w"], values["l"]) for _, values in c2),
        "r1": sum(kit.rppd_resistance(values["w"], values["l"], values.get("b", 0)) for _, values in r1),
    }


def check_filter(path, kvco_hz_per_v):
    try:
        built = read_loop_filter(path)
    except ValueError as error:
        pytest.fail(f"loop filter netlist not usable: {error}")
    r1, c1, c2 = loop.holladay(kvco_hz_per_v)
    wanted = {"r1": r1, "c1": c1, "c2": c2}
    errors = [
        f"{name.upper()} is {built[name]:.4g}, Holladay gives {wanted[name]:.4g} ({built[name] / wanted[name] - 1:+.1%})"
        for name in wanted
        if abs(built[name] / wanted[name] - 1) > TOLERANCE
    ]
    assert not errors, f"{path.name} against |Kvco| {kvco_hz_per_v / 1e6:g} MHz/V: " + "; ".join(errors)


def write_filter(path, r1, c1, c2, segments=4, cells=20):
    side = kit.cmim_square_side(c1 / cells)
    length = kit.rppd_length(r1 / segments, 1e-6)
    lines = [".subckt loop_filter vctrl en vdd vss"]
    nodes = ["vctrl"] + [f"r1_{k}" for k in range(1, segments)] + ["mid"]
    for k in range(segments):
        lines.append(f"xr1_{k + 1} {nodes[k]} {nodes[k + 1]} vss rppd w=1u l={length * 1e6:.4f}u b=0")
    for k in range(cells):
        lines.append(f"xc1_{k + 1} mid vss cap_cmim w={side * 1e6:.4f}u l={side * 1e6:.4f}u")
    side = kit.cmim_square_side(c2 / 2)
    for k in range(2):
        lines.append(f"xc2_{k + 1} vctrl vss cap_cmim w={side * 1e6:.4f}u")
        lines.append(f"+ l={side:.6e}")
    lines += ["xsw1 mid en vss vss sg13_lv_nmos w=1u l=0.13u", ".ends loop_filter"]
    path.write_text("\n".join(lines) + "\n")
    return path


# PROJECT NETLIST

def test_loop_filter_matches_holladay():
    check_filter(FILTER_NETLIST, loop.KVCO_HZ_PER_V)


# HOLLADAY EQUATIONS

def test_holladay_gives_architecture_values():
    r1, c1, c2 = loop.holladay(140e6)
    assert c1 == pytest.approx(106e-12, rel=0.01)
    assert r1 == pytest.approx(8.5e3, rel=0.01)
    assert c2 == pytest.approx(c1 / 10, rel=1e-12)


def test_holladay_scales_with_kvco():
    r1, c1, c2 = loop.holladay(140e6)
    r1_double, c1_double, c2_double = loop.holladay(280e6)
    assert c1_double / c1 == pytest.approx(2.0, rel=1e-9)
    assert r1_double / r1 == pytest.approx(0.5, rel=1e-9)
    assert c2_double / c2 == pytest.approx(2.0, rel=1e-9)


def test_holladay_takes_magnitude_of_negative_gain():
    assert loop.holladay(-140e6) == pytest.approx(loop.holladay(140e6), rel=1e-12)


def test_phase_margin_of_typical_loop():
    r1, c1, c2 = loop.holladay(140e6)
    margin, crossover = loop.phase_margin(r1, c1, c2, 140e6)
    assert margin == pytest.approx(53.0, abs=1.0)
    assert crossover == pytest.approx(354e3, rel=0.02)


# KIT EQUATIONS

# figures from ngspice-45 operating points on res_typ and cap_typ at 27 C (105 C where named)
@pytest.mark.parametrize(
    "width, length, bends, temperature, ohms",
    [
        (0.5e-6, 1e-6, 0, 27, 647.8125),
        (0.5e-6, 10e-6, 0, 27, 5218.125),
        (1e-6, 10e-6, 0, 27, 2639.170),
        (2e-6, 20e-6, 0, 27, 2619.493),
        (0.5e-6, 10e-6, 1, 27, 10665.44),
        (0.5e-6, 10e-6, 0, 105, 5287.445),
        (0.5e-6, 1e-6, 0, 105, 645.4080),
    ],
)
def test_rppd_equation_matches_simulator(width, length, bends, temperature, ohms):
    assert kit.rppd_resistance(width, length, bends, temperature=temperature) == pytest.approx(ohms, rel=2e-4)


def test_cmim_equation_matches_simulator():
    total = kit.cmim_capacitance(10e-6, 10e-6) + kit.cmim_capacitance(20e-6, 40e-6)
    assert total == pytest.approx(1.35640e-12, rel=2e-4)


def test_rppd_length_inverts_resistance():
    length = kit.rppd_length(2115.0, 1e-6)
    assert kit.rppd_resistance(1e-6, length) == pytest.approx(2115.0, rel=1e-9)


# NETLIST READER

@pytest.mark.parametrize(
    "text, value",
    [("8u", 8e-6), ("0.5u", 0.5e-6), ("66.5e-6", 66.5e-6), ("1meg", 1e6), ("2.5K", 2.5e3), (".3f", 0.3e-15), ("1m", 1e-3)],
)
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["8x", "u8", "", "1e", "{w1}", "8u8"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_reads_known_case():
    built = read_loop_filter(CASES / "loop_filter_known.spice")
    assert built["c1"] == pytest.approx(2 * 151.6e-15, rel=1e-9)
    assert built["c2"] == pytest.approx(152.0e-15, rel=1e-9)
    assert built["r1"] == pytest.approx(5218.125 + 10665.44, rel=2e-4)


@pytest.mark.parametrize(
    "case, message",
    [
        ("loop_filter_gap.spice", "xc1_2 are missing"),
        ("loop_filter_bad_value.spice", "cannot read"),
        ("loop_filter_no_r1.spice", "no xr1_1"),
        ("loop_filter_no_subckt.spice", "no .subckt loop_filter"),
        ("loop_filter_open_chain.spice", "series chain"),
        ("loop_filter_missing_width.spice", "no w= value"),
    ],
)
def test_rejects_broken_case(case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_loop_filter(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="not found"):
        check_filter(tmp_path / "loop_filter.spice", loop.KVCO_HZ_PER_V)


# CHECK ON A SYNTHETIC FILTER

def test_check_accepts_holladay_filter(tmp_path):
    path = write_filter(tmp_path / "loop_filter.spice", *loop.holladay(loop.KVCO_HZ_PER_V))
    check_filter(path, loop.KVCO_HZ_PER_V)


def test_check_catches_factor_of_two(tmp_path):
    r1, c1, c2 = loop.holladay(loop.KVCO_HZ_PER_V)
    for built in ((2 * r1, c1, c2), (r1, 2 * c1, 2 * c2), loop.holladay(2 * loop.KVCO_HZ_PER_V)):
        path = write_filter(tmp_path / "loop_filter.spice", *built)
        with pytest.raises(AssertionError, match="Holladay gives"):
            check_filter(path, loop.KVCO_HZ_PER_V)


def test_check_catches_filter_sized_on_the_chord(tmp_path):
    # The chord of the VCO table at typical read 9.6% under the slope at lock
    path = write_filter(tmp_path / "loop_filter.spice", *loop.holladay(0.904 * loop.KVCO_HZ_PER_V))
    with pytest.raises(AssertionError, match="Holladay gives"):
        check_filter(path, loop.KVCO_HZ_PER_V)


def test_check_accepts_half_a_percent(tmp_path):
    path = write_filter(tmp_path / "loop_filter.spice", *loop.holladay(1.005 * loop.KVCO_HZ_PER_V))
    check_filter(path, loop.KVCO_HZ_PER_V)
