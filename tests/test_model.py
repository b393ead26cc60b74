import subprocess

import numpy as np
import pytest

from angleclock import measure, model, pll
from angleclock.model import ModelError
from angleclock.waveform import WaveformError

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def typical_filter():
    return {"r1": 7748.0, "c1": 116.2e-12, "c2": 11.6e-12, "reset_delay": 0.3e-9}


def flat_pump():
    volts = np.linspace(0, VDD, 13)
    return volts, np.full(13, 15e-6), np.full(13, 15e-6)


def straight_vco(locked=0.684, kvco=-153e6):
    volts = np.linspace(0, VDD, 12)
    return volts, np.maximum(64e6 + kvco * (volts - locked), 20e6)


def write(path, vco, **changes):
    values = typical_filter() | changes
    start = {name: changes[name] for name in ("vco_start_delay", "divider_first_edges", "divider_early_rise", "c1_discharge", "c2_discharge")
             if name in changes}
    model.write_parameters(path, "test parameters", values["r1"], values["c1"], values["c2"], values["reset_delay"],
                           *vco, *flat_pump(), start_vctrl=changes.get("start_vctrl", 0.0),
                           first_fdiv_edge=changes.get("first_fdiv_edge", 0.0), **start)


# PARAMETER FILE

def test_parameter_file_refuses_rising_frequency_order(tmp_path):
    volts = np.linspace(0, VDD, 4)
    with pytest.raises(ModelError):
        write(tmp_path / "bad.params", (volts[::-1], np.full(4, 64e6)))


def test_parameter_file_refuses_a_negative_capacitor(tmp_path):
    with pytest.raises(ModelError):
        write(tmp_path / "bad.params", straight_vco(), c1=-1e-12)


@pytest.mark.parametrize("case", ["model_parameters_garbled.txt", "model_parameters_no_r1.txt",
                                  "model_parameters_vco_falling_control.txt"])
def test_model_refuses_a_bad_parameter_file(tmp_path, case):
    with pytest.raises(ModelError):
        model.run(tmp_path, CASES / case, 100e-9, 20e-9, 1e-6)


@pytest.mark.parametrize("change", [{"divider_first_edges": 0}, {"divider_first_edges": 9}, {"vco_start_delay": -1e-9},
                                    {"c1_discharge": -1e-9}, {"divider_first_edges": 3, "divider_early_rise": 1e-9}])
def test_parameter_file_refuses_a_bad_start(tmp_path, change):
    with pytest.raises(ModelError):
        write(tmp_path / "bad.params", straight_vco(), **change)


def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError):
        model.run(tmp_path, tmp_path / "none.params", 100e-9, 20e-9, 1e-6)


def test_top_without_plusarg_fails(tmp_path):
    image = tmp_path / "loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in model.SOURCES], check=True)
    done = subprocess.run(["vvp", "-n", str(image), "+enable_ns=100", "+ref_first_ns=20", "+stop_ns=1000",
                           f"+edges={tmp_path / 'edges.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "model_params" in done.stdout + done.stderr


# EDGE LOG

def test_edge_log_reads_known_edges():
    edges, stop = model.read_edges(CASES / "model_edges_good.txt")
    assert stop == pytest.approx(200e-9)
    assert list(edges["clk"][0]) == pytest.approx([125e-9, 132.5e-9, 140e-9])
    data = model.signals(edges, stop, VDD, ("clk", "ref"))
    rising = measure.crossings(data["time"], data["clk"], VDD / 2)
    assert list(rising) == pytest.approx([125e-9, 140e-9], abs=1e-15)
    assert measure.crossings(data["time"], data["ref"], VDD / 2, "fall") == pytest.approx([182.5e-9], abs=1e-15)


@pytest.mark.parametrize("case", ["model_edges_truncated.txt", "model_edges_garbled.txt", "model_edges_backwards.txt",
                                  "missing.txt"])
def test_bad_edge_log_fails(case):
    with pytest.raises(WaveformError):
        model.read_edges(CASES / case)


# MODEL RUNS

def test_flat_vco_runs_at_its_table_frequency(tmp_path):
    # 80 MHz at every control: clk must read 80 MHz and fdiv a tenth of 100 MHz
    volts = np.linspace(0, VDD, 5)
    write(tmp_path / "flat.params", (volts, np.full(5, 80e6)))
    edges, stop = model.run(tmp_path, tmp_path / "flat.params", 100e-9, 20e-9, 2e-6)
    data = model.signals(edges, stop, VDD, ("clk", "fdiv"))
    assert measure.frequency(data["time"], data["clk"], VDD / 2, 0.2e-6, 2e-6) == pytest.approx(80e6, rel=1e-4)
    assert measure.frequency(data["time"], data["fdiv"], VDD / 2, 0.2e-6, 2e-6) == pytest.approx(10e6, rel=1e-3)


def test_loop_locks_at_the_table_lock_point(tmp_path):
    # A wrong pump polarity or VCO sign would run vctrl to a rail instead
    write(tmp_path / "loop.params", straight_vco(locked=0.5))
    edges, stop = model.run(tmp_path, tmp_path / "loop.params", 100e-9, 20e-9, 20e-6)
    data = model.signals(edges, stop, VDD, ("en", "ref", "clk"))
    settled = pll.settling(data["time"], data["clk"], data["ref"], VDD, 100e-9)
    assert settled.frequency[-1] == pytest.approx(64e6, rel=1e-3)
    times, vctrl = edges["vctrl"]
    assert vctrl[-1] == pytest.approx(0.5, abs=2e-3)
    # Slewing from 0 V at about 0.65 of 15 uA into 128 pF takes some 6 to 8 us, and the loop then settles
    assert 4e-6 < settled.settled_at < 15e-6


def test_start_state_puts_the_first_fdiv_edge_where_asked(tmp_path):
    write(tmp_path / "start.params", straight_vco(locked=0.5), start_vctrl=0.52, first_fdiv_edge=97.3e-9)
    edges, stop = model.run(tmp_path, tmp_path / "start.params", 0.0, 1e-6, 0.5e-6)
    data = model.signals(edges, stop, VDD, ("fdiv", "clk"))
    first = measure.crossings(data["time"], data["fdiv"], VDD / 2)[0]
    assert first == pytest.approx(97.3e-9, abs=20e-12)
    # Until the first PFD edge vctrl holds, so clk runs at the table's frequency at 0.52 V
    expected = 64e6 - 153e6 * 0.02
    assert measure.frequency(data["time"], data["clk"], VDD / 2, 0.0, first + 1e-12) == pytest.approx(expected, rel=1e-4)


def test_ring_starts_after_its_delay_and_the_divider_from_its_count(tmp_path):
    # 80 MHz everywhere: first clk edge 60 ns after en, and fdiv on the third clk edge
    volts = np.linspace(0, VDD, 5)
    write(tmp_path / "start.params", (volts, np.full(5, 80e6)), vco_start_delay=60e-9, divider_first_edges=3)
    edges, stop = model.run(tmp_path, tmp_path / "start.params", 100e-9, 20e-9, 1e-6)
    data = model.signals(edges, stop, VDD, ("clk", "fdiv"))
    assert measure.crossings(data["time"], data["clk"], VDD / 2)[0] == pytest.approx(160e-9, abs=2e-12)
    assert measure.crossings(data["time"], data["fdiv"], VDD / 2)[0] == pytest.approx(160e-9 + 2 / 80e6, abs=2e-12)


def test_filter_discharges_with_its_time_constant(tmp_path):
    # Locked at 0.5 V, then en low for 300 ns: vctrl falls as exp(-t / 50 ns), and the loop relocks
    write(tmp_path / "pulse.params", straight_vco(locked=0.5), c1_discharge=300e-9, c2_discharge=50e-9)
    edges, stop = model.run(tmp_path, tmp_path / "pulse.params", 100e-9, 20e-9, 35e-6, en_low=(20e-6, 300e-9))
    times, vctrl = edges["vctrl"]
    assert np.interp(20e-6, times, vctrl) == pytest.approx(0.5, abs=0.02)
    falling = np.interp([20.05e-6, 20.1e-6, 20.25e-6], times, vctrl)
    assert falling[1] / falling[0] == pytest.approx(np.exp(-1), rel=1e-3)
    assert falling[2] / falling[0] == pytest.approx(np.exp(-4), rel=1e-3)
    assert vctrl[-1] == pytest.approx(0.5, abs=2e-3)


def test_en_low_pulse_outside_the_run_fails(tmp_path):
    write(tmp_path / "pulse.params", straight_vco())
    with pytest.raises(ModelError):
        model.run(tmp_path, tmp_path / "pulse.params", 100e-9, 20e-9, 1e-6, en_low=(0.9e-6, 0.2e-6))


def test_divider_out_of_reset_high_gives_an_early_fdiv_edge(tmp_path):
    # fdiv rises 1.5 ns after en, falls on the first clk edge 60 ns after en and rises on the fifth
    volts = np.linspace(0, VDD, 5)
    write(tmp_path / "early.params", (volts, np.full(5, 80e6)), vco_start_delay=60e-9, divider_first_edges=5,
          divider_early_rise=1.5e-9)
    edges, stop = model.run(tmp_path, tmp_path / "early.params", 100e-9, 20e-9, 1e-6)
    data = model.signals(edges, stop, VDD, ("fdiv",))
    rising = measure.crossings(data["time"], data["fdiv"], VDD / 2)
    assert rising[:2] == pytest.approx([101.5e-9, 160e-9 + 4 / 80e6], abs=2e-12)
    assert measure.crossings(data["time"], data["fdiv"], VDD / 2, "fall")[0] == pytest.approx(160e-9, abs=2e-12)
