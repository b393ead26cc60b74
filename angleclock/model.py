import shutil
import subprocess
from pathlib import Path

import numpy as np

from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / f"{name}.sv" for name in
           ("loop_parameters", "pfd", "pump", "loop_filter", "vco", "divider", "pll_loop", "loop_bench")]
SIGNALS = ("en", "ref", "clk", "fdiv", "up", "dn")
RAMP = 1e-12  # s, edges drawn as ramps this long, centred on the logged time
RUN_SECONDS = 600


class ModelError(RuntimeError):
    pass


def write_parameters(path, header, r1, c1, c2, reset_delay, vco_volts, vco_hertz, pump_volts, source, sink,
                     start_vctrl=0.0, first_fdiv_edge=0.0, vco_start_delay=0.0, divider_first_edges=4,
                     divider_early_rise=-1.0, c1_discharge=0.0, c2_discharge=0.0):
    """Parameter file of the loop model: scalars in SI units, then the VCO and pump tables.

    The defaults of the start from en and of the discharge (a ring that starts at once, a divider
    from count 0, a filter cleared at once) serve a run that starts from first_fdiv_edge alone.
    """
    vco_volts, vco_hertz = np.asarray(vco_volts, float), np.asarray(vco_hertz, float)
    pump_volts, source, sink = np.asarray(pump_volts, float), np.asarray(source, float), np.asarray(sink, float)
    scalars = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "reset_delay_s": reset_delay}
    for name, value in scalars.items():
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} is {value!r}, not a positive number")
    if vco_volts.size < 2 or vco_volts.shape != vco_hertz.shape or np.any(np.diff(vco_volts) <= 0):
        raise ModelError("the VCO table needs two or more points in rising control")
    if not np.all(np.isfinite(vco_hertz) & (vco_hertz > 0)):
        raise ModelError("a VCO frequency is not a positive number")
    if pump_volts.size < 2 or not (pump_volts.shape == source.shape == sink.shape) or np.any(np.diff(pump_volts) <= 0):
        raise ModelError("the pump table needs two or more points in rising control, a source and a sink current each")
    if not np.all(np.isfinite(source) & np.isfinite(sink) & (source >= 0) & (sink >= 0)):
        raise ModelError("a pump current is negative or not a number")
    if not first_fdiv_edge >= 0:
        raise ModelError(f"first fdiv edge {first_fdiv_edge!r} s is negative")
    if not 0 <= vco_start_delay < 1e-6:
        raise ModelError(f"VCO start delay {vco_start_delay!r} s is not a ring's")
    if divider_first_edges not in range(1, 9):
        raise ModelError(f"divider_first_edges {divider_first_edges!r} is not a whole number from 1 to 8")
    if divider_early_rise >= 0 and divider_first_edges < 5:
        raise ModelError("a divider that comes out of reset high must take 5 to 8 clk edges to its next fdiv edge")
    if not (c1_discharge >= 0 and c2_discharge >= 0):
        raise ModelError(f"discharge time constants {c1_discharge!r} and {c2_discharge!r} s must not be negative")

    lines = [f"# {line}" for line in header.splitlines()]
    lines += [f"{name} {value:.6e}" for name, value in scalars.items()]
    lines += [f"start_vctrl_v {start_vctrl:.6f}", f"first_fdiv_edge_s {first_fdiv_edge:.6e}",
              f"vco_start_delay_s {vco_start_delay:.6e}", f"divider_first_edges {divider_first_edges:d}",
              f"divider_early_rise_s {divider_early_rise:.6e}",
              f"c1_discharge_s {c1_discharge:.6e}", f"c2_discharge_s {c2_discharge:.6e}"]
    lines += ["# control (V), frequency (Hz)"]
    lines += [f"vco {volts:.6f} {hertz:.6e}" for volts, hertz in zip(vco_volts, vco_hertz)]
    lines += ["# control (V), source (A), sink (A)"]
    lines += [f"pump {volts:.6f} {up:.6e} {down:.6e}" for volts, up, down in zip(pump_volts, source, sink)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    """Edge log of the loop bench: a dict of (times, levels) for each logic signal, and vctrl samples.

    A log that is missing, garbled or not closed by its end line raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no edge log")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time_s", "signal", "level"]:
        raise WaveformError(f"{path}: not an edge log of the loop bench")
    events = {name: ([], []) for name in SIGNALS + ("vctrl",)}
    stop, previous = None, 0.0
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if stop is not None:
            raise WaveformError(f"{path}:{number}: a line after the end line")
        if len(words) != 3:
            raise WaveformError(f"{path}:{number}: {len(words)} fields, not 3")
        try:
            time, level = float(words[0]), float(words[2])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if not (np.isfinite(time) and np.isfinite(level)) or time < previous:
            raise WaveformError(f"{path}:{number}: time is not a number or runs backwards")
        previous = time
        if words[1] == "end":
            stop = time
        elif words[1] in events:
            if words[1] != "vctrl" and level not in (0.0, 1.0):
                raise WaveformError(f"{path}:{number}: {words[1]} at level {words[2]}, not 0 or 1")
            events[words[1]][0].append(time)
            events[words[1]][1].append(level)
        else:
            raise WaveformError(f"{path}:{number}: unknown signal {words[1]!r}")
    if stop is None:
        raise WaveformError(f"{path}: no end line, so the run was cut short")
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in events.items()}, stop


def waveform(times, levels, stop, vdd):
    """Samples of a logic signal from its logged changes, low before the first, with short ramps."""
    points_t, points_v = [0.0], [0.0]
    current = 0.0
    for time, level in zip(times, levels):
        if level == current:
            continue
        points_t += [max(time - RAMP / 2, points_t[-1]), time + RAMP / 2]
        points_v += [current * vdd, level * vdd]
        current = level
    points_t.append(max(stop, points_t[-1]))
    points_v.append(current * vdd)
    return np.array(points_t), np.array(points_v)


def signals(edges, stop, vdd, names):
    """Sampled waveforms of the named signals on one time axis, as read_wrdata gives them."""
    sampled = {name: waveform(*edges[name], stop, vdd) for name in names}
    time = np.unique(np.concatenate([sampled[name][0] for name in names]))
    data = {"time": time}
    for name in names:
        data[name] = np.interp(time, *sampled[name])
    return data


def compile_model(folder):
    """Compile the loop model and its bench into folder, and return the image's path."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the PATH, so the loop model can't run")
    image = folder / "loop_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    (folder / "loop_model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed with exit code {compiled.returncode}; see loop_model_compile.log")
    return image


def run(folder, parameters, enable, ref_first, stop, image=None, name="loop_model", en_low=None):
    """Run the loop bench in folder, compiling it first unless image is given, and return the edge log's contents.

    enable, ref_first and stop are in seconds, and en_low, when given, is the (start, length) of one
    en-low pulse. The edge log and the run's log are NAME_edges.txt and NAME.log. A missing tool,
    a failed compile or run, or a log cut short raises ModelError or WaveformError.
    """
    folder = Path(folder)
    if image is None:
        image = compile_model(folder)
    edges = folder / f"{name}_edges.txt"
    edges.unlink(missing_ok=True)
    arguments = [f"+model_params={Path(parameters).resolve()}", f"+enable_ns={enable * 1e9:.6f}",
                 f"+ref_first_ns={ref_first * 1e9:.6f}", f"+stop_ns={stop * 1e9:.6f}", f"+edges={edges.resolve()}"]
    if en_low is not None:
        start, length = en_low
        if not (start > enable and length > 0 and start + length < stop):
            raise ModelError(f"an en-low pulse of {length!r} s at {start!r} s does not fit the run")
        arguments += [f"+en_low_ns={start * 1e9:.6f}", f"+en_low_length_ns={length * 1e9:.6f}"]
    try:
        done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, timeout=RUN_SECONDS,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the loop model ran longer than {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"the loop model failed (exit code {done.returncode}); see {name}.log")
    return read_edges(edges)


def write_from_blocks(path, header, runs):
    """Parameter file of a start from en, from the block runs of angleclock.blocks.loop_blocks."""
    write_parameters(path, header, runs.r1, runs.c1, runs.c2, (runs.up_width + runs.down_width) / 2,
                     runs.vco_volts, runs.vco_hertz, runs.pump_volts, runs.source, runs.sink,
                     vco_start_delay=runs.ring_delay, divider_first_edges=runs.start.edges,
                     divider_early_rise=runs.start.early_rise,
                     c1_discharge=runs.c1_discharge, c2_discharge=runs.c2_discharge)
