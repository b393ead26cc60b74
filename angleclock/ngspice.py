import os
import re
import subprocess
from pathlib import Path

from .waveform import WaveformError, require_run_end

# ngspice only warns about an .ic on a node that does not exist and goes on from another state
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Undefined parameter|Unable to open|IC on non-existent node", re.M)


TOP = Path(__file__).resolve().parent.parent / "spice" / "angleclock.spice"

TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.M | re.I)
RAW_END = re.compile(r"^\s*print\s+run_end\s*>\s*(\S+)\s*$", re.M)
LINEARIZE = re.compile(r"^\s*linearize\b", re.M)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


class SimulationError(RuntimeError):
    pass


class Corner:
    """The run folder, header, netlist and conditions that signoff hands a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.name = environment["SIGNOFF_CORNER"]
            self.seed = environment.get("SIGNOFF_SEED", "")
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None


def standard_cells():
    """Bench drivers and loads, since signoff hands a command bench only the project's own cells."""
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SimulationError(f"no standard-cell netlist at {path}")
    return path


def raw_end(filename):
    """Control lines for after run and before linearize, which write the run's last raw time point."""
    return f"let run_end = time[length(time)-1]\nprint run_end > {filename}"


def written(vectors, filename):
    """Save only vectors, run, and write them resampled on one time scale to filename.

    The raw end time goes to the same name with .end, which run checks.
    """
    names = " ".join(vectors)
    return f""".save {names}
.control
set wr_singlescale
set wr_vecnames
run
{raw_end(Path(filename).with_suffix(".end").name)}
linearize {names}
wrdata {filename} {names}
.endc"""


def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def transient_end(body):
    """The .tran stop time of a deck body and the file that its raw end time goes to, or None for a deck with no .tran.

    A .tran deck must write its raw end time (raw_end) once, before any linearize.
    """
    cards = TRAN.findall(body)
    if not cards:
        return None
    if len(cards) > 1:
        raise SimulationError(f"the deck has {len(cards)} .tran cards")
    ends = list(RAW_END.finditer(body))
    if len(ends) != 1:
        raise SimulationError(f"the deck writes its raw end time {len(ends)} times, not once, so a run cut short can't be told")
    resampled = LINEARIZE.search(body)
    if resampled and resampled.start() < ends[0].start():
        raise SimulationError("the deck writes its raw end time after linearize, which reads the stop time and not the run's end")
    return spice_number(cards[0][1]), ends[0].group(1)


def run(corner, name, body, title=None, defined_start=False):
    """Write NAME.sp in the corner's folder with its header and cells, run ngspice, return the log text.

    A .tran run that ends short of its stop time fails, whatever its log says.

    With defined_start, an operating point that converged only by ngspice's transient fallback fails,
    because the .ic state that the run starts from is then not assured.
    """
    end = transient_end(body)
    if end:
        (corner.folder / end[1]).unlink(missing_ok=True)
    deck = corner.folder / f"{name}.sp"
    lines = [title or f"ANGLECLOCK {name}", f'.include "{corner.header}"', f'.include "{standard_cells()}"', f'.include "{corner.netlist}"',
             f'.include "{TOP}"', body.strip(), ".end", ""]
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}; see {name}.log")
    if defined_start and "Transient op started" in log:
        raise SimulationError(f"{deck}: the operating point needed the transient fallback, so the start state is not the defined one")
    if end:
        try:
            require_run_end(corner.folder / end[1], end[0])
        except WaveformError as error:
            raise SimulationError(f"ngspice failed on {deck}: {error}; see {name}.log") from None
    return log
