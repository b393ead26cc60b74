import os
import re
import subprocess
from pathlib import Path

# ngspice only warns about an .ic on a node that does not exist and goes on from another state
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Undefined parameter|Unable to open|IC on non-existent node", re.M)


TOP = Path(__file__).resolve().parent.parent / "spice" / "angleclock.spice"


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


def written(vectors, filename):
    """Save only vectors, run, and write them resampled on one time scale to filename."""
    names = " ".join(vectors)
    return f""".save {names}
.control
set wr_singlescale
set wr_vecnames
run
linearize {names}
wrdata {filename} {names}
.endc"""


def run(corner, name, body, title=None, defined_start=False):
    """Write NAME.sp in the corner's folder with its header and cells, run ngspice, return the log text.

    With defined_start, an operating point that converged only by ngspice's transient fallback fails,
    because the .ic state that the run starts from is then not assured.
    """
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
    return log
