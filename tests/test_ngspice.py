import shutil

import pytest

from angleclock import ngspice


@pytest.fixture
def corner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the simulation wrapper can't be tested")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typical"}
    return ngspice.Corner(environment)


RC = """
r1 a 0 1k
c1 a 0 1p
{ic}
.tran 1n 10n
.control
{stop}
run
let run_end = time[length(time)-1]
print run_end > rc.end
.endc
"""


def test_initial_state_on_existing_nodes_runs(corner):
    ngspice.run(corner, "ic_good", RC.format(ic=".ic v(a)=1", stop=""))


def test_initial_state_on_a_missing_node_fails(corner):
    with pytest.raises(ngspice.SimulationError, match="non-existent node"):
        ngspice.run(corner, "ic_missing", RC.format(ic=".ic v(a)=1 v(xdut.xvco.n1)=0", stop=""))


def test_run_stopped_early_fails(corner):
    # ngspice halts at 5 ns without an error in its log, as an aborted run would leave it
    with pytest.raises(ngspice.SimulationError, match="stopped at 5"):
        ngspice.run(corner, "rc_stopped", RC.format(ic=".ic v(a)=1", stop="stop when time > 5n"))


def test_not_run_by_signoff():
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner({})
