from pathlib import Path

import pytest

from angleclock import measure, ngspice
from angleclock.waveform import WaveformError, read_wrdata, require_run_end, require_span

CASES = Path(__file__).parent / "cases"
STOP = 22.1e-6
NAMES = ["v(en)", "supply_charge"]


# RAW END AGAINST THE STOP TIME

def test_whole_run_passes():
    data = read_wrdata(CASES / "run_end_good.wrdata", NAMES)
    require_span(data, 0, STOP)
    assert require_run_end(CASES / "run_end_good.end", STOP) == pytest.approx(STOP)
    assert measure.rate(data["time"], data["supply_charge"], 20.1e-6, STOP) == pytest.approx(5e-6)


def test_aborted_run_resampled_by_linearize_fails():
    # Zero tail with the last value restored at the stop time: the span check can't see it
    data = read_wrdata(CASES / "run_end_aborted.wrdata", NAMES)
    require_span(data, 0, STOP)
    assert measure.rate(data["time"], data["supply_charge"], 20.1e-6, STOP) != pytest.approx(5e-6, rel=0.1)
    with pytest.raises(WaveformError, match="stopped at 2.05e-05 s"):
        require_run_end(CASES / "run_end_aborted.end", STOP)


def test_missing_end_fails():
    with pytest.raises(WaveformError, match="no raw end time"):
        require_run_end(CASES / "run_end_missing.end", STOP)


@pytest.mark.parametrize("case", ["run_end_garbled.end", "run_end_error.end"])
def test_garbled_end_fails(case):
    with pytest.raises(WaveformError):
        require_run_end(CASES / case, STOP)


def test_end_past_the_expected_stop_fails():
    with pytest.raises(WaveformError, match="expects"):
        require_run_end(CASES / "run_end_later.end", STOP)


def test_empty_end_fails(tmp_path):
    (tmp_path / "empty.end").write_text("")
    with pytest.raises(WaveformError):
        require_run_end(tmp_path / "empty.end", STOP)


# DECK BODIES

def test_written_deck_names_its_end_and_stop():
    body = f".tran 20p 6.0000e-06 0 0.1n\n{ngspice.written(['v(clk)'], 'relock.wrdata')}"
    assert ngspice.transient_end(body) == (pytest.approx(6e-6), "relock.end")


def test_suffixed_stop_time():
    body = f".tran 10p 30.1u 0 0.1n\n.control\nrun\n{ngspice.raw_end('lock.end')}\n.endc"
    assert ngspice.transient_end(body) == (pytest.approx(30.1e-6), "lock.end")


def test_deck_without_tran_needs_no_end():
    assert ngspice.transient_end(".control\nop\n.endc") is None


def test_tran_deck_without_raw_end_fails():
    with pytest.raises(ngspice.SimulationError, match="raw end"):
        ngspice.transient_end(".tran 1n 10n\n.control\nrun\nlinearize v(a)\n.endc")


def test_raw_end_after_linearize_fails():
    body = f".tran 1n 10n\n.control\nrun\nlinearize v(a)\n{ngspice.raw_end('a.end')}\n.endc"
    with pytest.raises(ngspice.SimulationError, match="after linearize"):
        ngspice.transient_end(body)


def test_garbled_stop_time_fails():
    body = f".tran 1n {{stop}}\n.control\nrun\n{ngspice.raw_end('a.end')}\n.endc"
    with pytest.raises(ngspice.SimulationError, match="not a SPICE number"):
        ngspice.transient_end(body)
