# ------------------------------------------------------------------------------------------------
# test_ngspice.py: the libngspice session on small decks
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from waitra import corner, measure, ngspice
from waitra.ngspice import Session, SimulationError

BOLTZMANN = 1.380649e-23

RC_DECK = """* rc low-pass
.param rvalue=1k
vin in 0 dc 1 ac 1 pwl(0 0 1n 1)
r1 in out {rvalue}
c1 out 0 1n
.end
"""


def rc_session(folder, text=RC_DECK, log="ngspice.log"):
    session = Session(str(folder), log=log)
    try:
        session.load_text(text, "rc.sp")
    except BaseException:
        session.close()
        raise
    return session


# ------------------------------------------------------------------------------------------------
# Analyses and vectors
# ------------------------------------------------------------------------------------------------
def test_op_and_ac(tmp_path):
    with rc_session(tmp_path) as session:
        session.op()
        assert session.vector("v(out)")[0] == pytest.approx(1.0)
        assert session.plot().startswith("op")

        session.ac(50, 1e3, 100e6)
        frequency = session.vector("frequency").real
        response = session.vector("v(out)")
        assert np.iscomplexobj(response)
        pole = 1 / (2 * math.pi * 1e3 * 1e-9)
        assert measure.corner_frequency(frequency, response, 1e3) == pytest.approx(
            pole * math.sqrt(1 + 2 * (1e3 / pole) ** 2), rel=1e-5)
        delay = 1e-6 / (1 + (2 * math.pi * 100e3 * 1e-6) ** 2)
        assert measure.group_delay(frequency, response, 100e3) == pytest.approx(delay, rel=1e-4)


def test_tran(tmp_path):
    with rc_session(tmp_path) as session:
        session.tran(10e-9, 5e-6, maximum=10e-9)
        time = session.vector("time").real
        output = session.vector("v(out)")
        assert not np.iscomplexobj(output)
        assert np.all(np.diff(time) > 0)
        expected = 1 - np.exp(-(time[time > 0.2e-6] - 0.5e-9) / 1e-6)
        np.testing.assert_allclose(output[time > 0.2e-6], expected, atol=2e-3)


def test_noise_of_resistor(tmp_path):
    with rc_session(tmp_path) as session:
        spectrum, total = session.noise("v(out)", "vin", 50, 1e3, 10e6)
        frequency = session.vector("frequency", spectrum).real
        density = session.vector("onoise_spectrum", spectrum)
        pole = 1 / (2 * math.pi * 1e3 * 1e-9)
        kt = BOLTZMANN * (27 + 273.15)
        expected = math.sqrt(4 * kt * 1e3 * pole * (math.atan(1e6 / pole) - math.atan(10e3 / pole)))
        assert measure.integrated_noise(frequency, density, 10e3, 1e6) == pytest.approx(expected * 1e6, rel=2e-3)
        assert session.vector("onoise_total", total)[0] > 0


def test_alter_and_alterparam(tmp_path):
    with rc_session(tmp_path) as session:
        def corner_of_sweep():
            session.ac(50, 1e3, 100e6)
            return measure.corner_frequency(session.vector("frequency").real, session.vector("v(out)"), 1e3)

        first = corner_of_sweep()
        session.alter("r1", 500)
        assert corner_of_sweep() == pytest.approx(2 * first, rel=1e-4)
        session.alter("vin", dc=0.25)
        session.op()
        assert session.vector("v(out)")[0] == pytest.approx(0.25)
        session.alterparam("rvalue", 250)
        session.reset()
        assert corner_of_sweep() == pytest.approx(4 * first, rel=1e-4)


def test_meas_values_and_failures(tmp_path):
    with rc_session(tmp_path) as session:
        session.tran(10e-9, 5e-6)
        assert session.meas("tran", "crossing", "when v(out)=0.5") == pytest.approx(1e-6 * math.log(2), rel=1e-2)
        assert session.meas("tran", "late", "max v(out) from=1u to=2u") == pytest.approx(1 - math.exp(-2), rel=1e-2)
        with pytest.raises(SimulationError, match="failed"):
            session.meas("tran", "never", "when v(out)=2")
        with pytest.raises(SimulationError, match="outside the record"):
            session.meas("tran", "beyond", "max v(out) from=6u to=7u")
        with pytest.raises(SimulationError, match="failed"):
            session.meas("tran", "nothing", "max v(nothere)")


def test_named_plot_and_vector_list(tmp_path):
    with rc_session(tmp_path) as session:
        first = session.op()
        session.ac(10, 1e3, 1e6)
        assert session.vector("v(out)", first)[0] == pytest.approx(1.0)
        assert "out" in session.vectors(first)


def test_log_holds_commands_and_notes(tmp_path):
    with rc_session(tmp_path, log="run.log") as session:
        session.op()
        session.note("a bench note")
    text = (tmp_path / "run.log").read_text()
    assert "> op" in text and "# a bench note" in text and "set num_threads=1" in text


def test_start_up_files_are_read(tmp_path, monkeypatch):
    own = tmp_path / "user"
    own.mkdir()
    (own / ".spiceinit").write_text("echo marker-user-init\n")
    (tmp_path / ".spiceinit").write_text("* comment\necho marker-folder-init\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(own))
    with rc_session(tmp_path, log="init.log") as session:
        session.op()
    text = (tmp_path / "init.log").read_text()
    assert "marker-user-init" in text and "marker-folder-init" in text
    assert text.rstrip().count("set num_threads=1") >= 2
    assert text.index("marker-folder-init") < text.rindex("set num_threads=1")


def test_kit_devices_load(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(corner.header("tt"))
    deck = f"""* one sg13_hv_nmos
.include {header}
vg g 0 dc 1.0
vd d 0 dc 1.5
xm d g 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.end
"""
    with rc_session(tmp_path, deck) as session:
        session.op()
        current = -session.vector("i(vd)")[0]
    assert 1e-6 < current < 1e-3


def test_mismatch_draw_survives_alter_and_reset(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(corner.header("tt", seed=3))
    deck = f"""* mismatch pair
.include {header}
vg g 0 dc 0.8
vd d 0 dc 1.5
vm1 d d1 0
xm1 d1 g 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 d g 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.end
"""
    with rc_session(tmp_path, deck) as session:
        def split():
            session.op()
            first = session.vector("i(vm1)")[0]
            return first / (-session.vector("i(vd)")[0] - first)

        drawn = split()
        session.alter("vg", dc=0.9)
        split()
        session.alter("vg", dc=0.8)
        assert split() == pytest.approx(drawn, rel=1e-12)
        session.reset()
        assert split() == pytest.approx(drawn, rel=1e-12)


# ------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("deck, words", [
    ("* unknown subcircuit\nx1 a 0 nothere\nr1 a 0 1k\nv1 a 0 1\n.end\n", "unknown subckt"),
    ("* bad line\nr1 a 0 1k\nv1 a 0 1\nq1 a b\n.end\n", "Error on line"),
    ("* too many nodes\n.subckt two a b\nr1 a b 1k\n.ends\nx1 a 0 c two\nv1 a 0 1\n.end\n", "Too many"),
])
def test_deck_errors_raise(tmp_path, deck, words):
    with pytest.raises(SimulationError, match=words):
        rc_session(tmp_path, deck)


@pytest.mark.parametrize("deck, words", [
    ("* missing include\n.include /nonexistent/cells.sp\nr1 a 0 1k\nv1 a 0 1\n.end\n", "include"),
    ("* undefined parameter\nr1 a 0 {nothere}\nv1 a 0 1\n.end\n", "nothere"),
])
def test_fatal_errors_raise_and_session_recovers(tmp_path, deck, words):
    with pytest.raises(SimulationError, match=words):
        rc_session(tmp_path, deck)
    with rc_session(tmp_path, log="after.log") as session:
        session.op()
        assert session.vector("v(out)")[0] == pytest.approx(1.0)


def test_missing_vector_raises(tmp_path):
    with rc_session(tmp_path) as session:
        session.op()
        with pytest.raises(SimulationError, match="no vector v\\(nothere\\)"):
            session.vector("v(nothere)")
        with pytest.raises(SimulationError, match="no vector"):
            session.vector("v(out)", "ac9")


def test_bad_command_raises(tmp_path):
    with rc_session(tmp_path) as session:
        with pytest.raises(SimulationError, match="no such command"):
            session.command("bogus")


def test_analysis_without_circuit_raises(tmp_path):
    with Session(str(tmp_path)) as session:
        with pytest.raises(SimulationError, match="no circuit"):
            session.op()
        with pytest.raises(SimulationError, match="no deck"):
            session.load(str(tmp_path / "absent.sp"))


def test_one_session_at_a_time(tmp_path):
    with rc_session(tmp_path):
        with pytest.raises(SimulationError, match="already open"):
            Session(str(tmp_path), log="second.log")


RUNAWAY_DECK = """* runaway node with no operating point
b1 a 0 i = -1e-3 * exp(v(a) * 10)
r1 a 0 1k
c1 a 0 1n
.end
"""


def test_failed_operating_point_raises(tmp_path):
    with rc_session(tmp_path, RUNAWAY_DECK) as session:
        with pytest.raises(SimulationError, match="(?i)transient op"):
            session.op()


def test_failed_transient_raises(tmp_path):
    with rc_session(tmp_path, RUNAWAY_DECK) as session:
        with pytest.raises(SimulationError, match="(?i)timestep too small|transient op"):
            session.tran(1e-9, 10e-6)


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Transient op finished successfully",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-20: trouble with node out",
    "run simulation(s) aborted",
    "Error: measure  fc  failed",
    "Undefined parameter [vb]",
    "Simulation interrupted due to error!",
])
def test_error_lines(line):
    assert ngspice.errors(["Doing analysis at TEMP = 27.000000", line])


@pytest.mark.parametrize("line", [
    "Circuit: * error and timestep too small probe",
    "Warning: singular matrix:  check node out",
    "Note: Starting dynamic gmin stepping",
    "Dynamic gmin stepping completed",
    "No. of Data Rows : 1",
])
def test_harmless_lines(line):
    assert ngspice.errors([line]) == []


def test_settled_transient_op_stands_when_allowed():
    lines = ["Warning: source stepping failed", "Note: Transient op started",
             "Note: Transient op finished successfully"]
    assert ngspice.errors(lines)
    assert ngspice.errors(lines, transient_op=True) == []


def test_failed_transient_op_voids_even_when_allowed():
    lines = ["Note: Transient op started", "Error: Transient op failed, timestep too small"]
    assert ngspice.errors(lines, transient_op=True)
    assert ngspice.errors(["Note: Transient op started"], transient_op=True)


def test_failed_operating_point_raises_when_allowed(tmp_path):
    with rc_session(tmp_path, RUNAWAY_DECK) as session:
        session.transient_op = True
        with pytest.raises(SimulationError, match="(?i)transient op|timestep too small"):
            session.op()
