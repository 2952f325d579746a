import math
import os
import shutil
import signal
from pathlib import Path

import pytest

from cuarta.ngspice import NgspiceError, Session, errors

CASES = Path(__file__).parent / "cases"
TAU = 1e-6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measured_tau(session, stop):
    session.run(f"tran 5n {stop}")
    # 63.2% of the way, less the 1 ns delay and half the 1 ps edge
    crossing = session.measure("tran", "t_tau", f"when v(out)={1 - math.exp(-1)} rise=1")
    return crossing - 1.0005e-9


@pytest.fixture
def session(tmp_path):
    with Session(tmp_path, log=tmp_path / "session.log") as opened:
        opened.source(CASES / "session_rc.sp")
        yield opened


def test_tau_after_alterparam_and_temperature(session):
    assert measured_tau(session, "10u") == pytest.approx(TAU, rel=5e-3)

    session.run("alterparam rval=2k", "reset")
    assert measured_tau(session, "20u") == pytest.approx(2 * TAU, rel=5e-3)

    # tc1 = 0.01 doubles R from 27 C to 127 C
    session.run("option temp=127")
    assert measured_tau(session, "30u") == pytest.approx(4 * TAU, rel=5e-3)

    # reset brings back the deck's temperature
    session.run("reset")
    assert measured_tau(session, "20u") == pytest.approx(2 * TAU, rel=5e-3)


def test_value_reads_a_scalar(session):
    session.run("tran 5n 10u")
    assert session.value("v(out)[length(v(out)) - 1]") == pytest.approx(1 - math.exp(-10 + 1e-3), rel=1e-4)
    assert session.value("v(in)[0]") == 0.0


def test_value_of_a_whole_vector_raises(session):
    session.run("tran 5n 10u")
    with pytest.raises(NgspiceError, match="one scalar"):
        session.value("v(out)")


def test_missing_vector_raises(session):
    session.run("tran 5n 10u")
    with pytest.raises(NgspiceError, match="nosuch"):
        session.value("v(nosuch)[0]")
    with pytest.raises(NgspiceError, match="not available"):
        session.run("print nosuch")


def test_failed_measure_raises(session):
    session.run("tran 5n 10u")
    session.measure("tran", "v_end", "find v(out) at=10u")
    with pytest.raises(NgspiceError, match="failed"):
        session.measure("tran", "v_end", "when v(out)=5 rise=1")


def test_unknown_command_raises(session):
    with pytest.raises(NgspiceError, match="no such command"):
        session.run("nosuchcommand 1")


def test_unknown_parameter_raises(session):
    with pytest.raises(NgspiceError, match="not found"):
        session.run("alterparam nosuchparam=1")


def test_deck_with_an_error_raises(tmp_path):
    with Session(tmp_path) as session, pytest.raises(NgspiceError, match="missing_cell"):
        session.source(CASES / "session_rc_error.sp")


def test_missing_deck_raises(tmp_path):
    with Session(tmp_path) as session, pytest.raises(NgspiceError):
        session.source(tmp_path / "absent.sp")


def test_session_is_single_threaded(session):
    assert "num_threads" in session.run("set")


def test_process_death_raises(session):
    os.kill(session.process.pid, signal.SIGKILL)
    with pytest.raises(NgspiceError, match="died|exited"):
        session.run("tran 5n 10u")


def test_quit_inside_a_command_raises(session):
    with pytest.raises(NgspiceError, match="died"):
        session.run("quit")
    with pytest.raises(NgspiceError, match="exited"):
        session.run("echo again")


def test_silence_times_out(tmp_path):
    with Session(tmp_path, poll_seconds=0.05, max_polls=4) as session:
        session.source(CASES / "session_rc.sp")
        with pytest.raises(NgspiceError, match="no output"):
            session.run("tran 1p 1")
        assert session.process.wait(10) is not None


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 out 0 missing_cell",
    "ERROR: something",
    "error: bad thing",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20",
    "tran simulation(s) aborted",
    "    Simulation interrupted due to error!",
    " meas tran tx when v(out)=5 rise=1 failed!",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "ngspice 5 -> foo: no such command available in ngspice",
    "Command 'source' failed:",
])
def test_error_lines(line):
    assert errors(f"Circuit: * rc\n{line}\nNo. of Data Rows : 116\n") == [line.strip().removeprefix("ngspice 5 -> ")]


@pytest.mark.parametrize("line", ["error = 1.5e-3", "Error = 2", "Warning: ignoring option", "rel_error_pct = 2",
                                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"])
def test_harmless_lines(line):
    assert errors(line) == []


def test_bench_environment_needs_every_variable_as_given(monkeypatch, tmp_path):
    from cuarta.ngspice import BenchEnvironmentError, bench_environment

    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
              "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "70"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert bench_environment() == (tmp_path, Path("h.spice"), Path("n.spice"), 1.62, 70.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchEnvironmentError):
        bench_environment()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchEnvironmentError, match="SIGNOFF_NETLIST"):
        bench_environment()
