# ------------------------------------------------------------------------------------------------
# bench.py: trimmed command benches of the filter
# ------------------------------------------------------------------------------------------------
"""Runs one trimmed bench of the filter at the corner given in SIGNOFF_*."""
import argparse
import contextlib
import math
import os
import subprocess
import sys
from dataclasses import dataclass

from waitra import corner, measure, stimulus, trim
from waitra.ngspice import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "benches", "fixture.sp")
LEAF_CELLS = ("ota", "cmfb", "dac", "vbbuf", "bias")
DRAWN = ("ota", "cmfb")

# ------------------------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------------------------
TARGET          = 1.5e6      # Hz
REFERENCE       = 10e3       # Hz, passband gain
DELAY_AT        = 100e3      # Hz
STOP_AT         = 4.5e6      # Hz
AC_SWEEP        = (100, 5e3, 20e6)


THD_FREQUENCY   = 300e3      # Hz
THD_SWING       = 0.3        # V peak to peak, differential
THD_SETTLE      = 2          # periods
THD_PERIODS     = 3
THD_STEP        = 10e-9      # s, largest time step

NOISE_BAND      = (10e3, 1.5e6)
NOISE_SWEEP     = (50, 5e3, 3e6)

SUPPLY_STOP     = 10e-6      # s
SUPPLY_SETTLE   = 5e-6       # s
SUPPLY_STEP     = 50e-9      # s

CODE_BITS       = 5
PASSBAND_DB     = 20 * math.log10(0.5)
PASSBAND_WINDOW = 1.0        # dB, a response further off is no operating point of the filter
STATE_WINDOW    = 0.2        # V, a node common mode further from vcm is a latched state

# A few mismatch samples at ss_cold miss the operating point even through the transient
# fallback; 1 TOhm from every node to ground (5 ppm on vb) or more Newton steps find it. Sample 3
# at ss_cold of the mended ota needed 10 GOhm (40 pA on vb, 3.5 mV of node common mode at most)
SOLVER_AIDS     = ("option rshunt=1e12", "option itl1=300", "option rshunt=1e10")

# The transient fallback runs 200 us, not ngspice's 10 us: the cmfb's slow integrator needs about
# 20 us to cross its range, and a 10 us run left a mismatch sample at ss_cold with node 2 1.2 V
# above vcm
OPTRAN          = "optran 1 1 1 100n 200u 0"


# A probe's AC value is its operating-point value: the product with a unit source that is 0 at
# dc and 1 in AC differentiates to the other factor
NODES = (("xip.xlad.n1p", "xip.xlad.n1n"), ("xip.xlad.n2p", "xip.xlad.n2n"), ("outp", "outn"))
PROBES = ["vunit unit 0 dc 0 ac 1"] + [
    f"bcmerr{index} cmerr{index} 0 v = ((v({positive}) + v({negative})) / 2 - v(vcm)) * v(unit)"
    for index, (positive, negative) in enumerate(NODES, start=1)]


class BenchError(RuntimeError):
    """The bench cannot run as asked."""


@dataclass
class Setting:
    header: str
    netlist: str
    folder: str
    vddd: float
    corner: str = ""
    seed: str = ""


def setting(environment=os.environ):
    """The corner, files and run folder that the sign-off run passes in SIGNOFF_*."""
    def value(name):
        text = environment.get(name, "")
        if not text:
            raise BenchError(f"{name} is not set")
        return text

    header, netlist, folder = value("SIGNOFF_HEADER"), value("SIGNOFF_NETLIST"), value("SIGNOFF_DIR")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not os.path.isfile(path):
            raise BenchError(f"{name} names no file: {path}")
    try:
        vddd = float(value("SIGNOFF_VDDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDDD is not a number: {environment['SIGNOFF_VDDD']!r}") from None
    if not 0 < vddd < 5:
        raise BenchError(f"SIGNOFF_VDDD = {vddd} V is not a core supply")
    return Setting(os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(folder), vddd,
                   environment.get("SIGNOFF_CORNER", ""), environment.get("SIGNOFF_SEED", ""))


def source_note(root=ROOT):
    """The commit of the checkout at root, with the tracked files that differ from it and can change
    a run (doc/, tests/ and README.md cannot).

    A generated document names the run's circuit by this note, so it is taken when the run starts."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    changed = sorted(path for path in (line[3:] for line in status.splitlines())
                     if path and not path.startswith(("doc/", "tests/")) and path != "README.md")
    if not changed:
        return f"commit {commit}"
    listed = changed[0] if len(changed) == 1 else ", ".join(changed[:-1]) + " and " + changed[-1]
    return f"commit {commit} with uncommitted changes to {listed}"


def leaf_cells(root, drawn=False):
    """The filter's leaf cells under root: their schematics under cells/, or with drawn the ota
    and cmfb as the sign-off configurations simulate them, from build/layout/ (make layout)."""
    paths = []
    for cell in LEAF_CELLS:
        from_layout = drawn and cell in DRAWN
        path = os.path.join(root, "build", "layout", cell + ".spice") if from_layout else \
            os.path.join(root, "cells", cell + ".sp")
        if not os.path.isfile(path):
            raise BenchError(f"the leaf cell {path} is missing" + ("; make layout writes it" if from_layout else ""))
        paths.append(path)
    return paths


def kit_setting(folder, root, corner_name="tt", header=None, netlist=None, drawn=False):
    """A bench setting on the kit's corner and the leaf cells under root (leaf_cells), written to
    folder.

    A given header or netlist is used as it is.
    """
    os.makedirs(folder, exist_ok=True)
    if header is None:
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(corner.header(corner_name))
    if netlist is None:
        netlist = os.path.join(folder, "cells.spice")
        paths = leaf_cells(root, drawn)
        with open(netlist, "w") as handle:
            handle.writelines(f".include {path}\n" for path in paths)
    vddd = corner.corners()[corner_name]["params"]["vddd"]
    return Setting(os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(folder),
                   vddd, corner_name)


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def deck(setting, root, title, signal=None, probes=False):
    """The bench deck: corner, cells, top level and the shared fixture around one waitra.

    With probes, each node's common-mode error against vcm appears in an AC run as the constant
    vector v(cmerrN), N = 1 to 3.
    """
    lines = [
        f"* waitra {title} bench, corner {setting.corner or 'unnamed'}"
        + (f" sample {setting.seed}" if setting.seed else ""),
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {os.path.join(root, 'cells', 'ladder.sp')}",
        f".include {os.path.join(root, 'cells', 'waitra.sp')}",
        f".include {FIXTURE}",
        # KLU: with the extracted wiring capacitors Sparse 1.3 took 14 times as long for the
        # filter's operating point, to the same node voltages
        ".option method=gear reltol=1e-4 klu",
        "",
    ]
    lines += [
        "* Newton misses the whole filter's operating point at ss_cold from its default start; every",
        "* ladder node at the design vcm lets gmin stepping find it",
        ".nodeset " + " ".join(f"v({node})=1.0" for pair in NODES for node in pair),
    ]
    lines += [
        "",
        "* supplies",
        "vvdd vdd 0 dc {vdd}",
        "vvddd vddd 0 dc {vddd}",
        "",
        "* transmit DAC signal, volts differential",
    ]
    if signal:
        lines.append(stimulus.pwl_card("vsig", "sig", "0", signal, "dc 0 ac 1").rstrip())
    else:
        lines.append("vsig sig 0 dc 0 ac 1")
    lines += ["", "* code inputs"]
    lines += [f"vd{bit} d{bit}s 0 dc 0" for bit in range(CODE_BITS)]
    if probes:
        lines += ["", "* node common-mode probes, no load on the IP"]
        lines += PROBES
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Fixture in a session
# ------------------------------------------------------------------------------------------------
class Fixture:
    """The loaded bench: code inputs, AC response, noise and transients."""

    def __init__(self, session, vddd):
        self.session = session
        self.vddd = vddd
        self.code = None

    def set_code(self, code):
        """Drive d0 to d4 (d4 the MSB) with alter, so a mismatch draw stays as it is."""
        if not 0 <= int(code) < 2 ** CODE_BITS:
            raise BenchError(f"code {code} is outside 0 to {2 ** CODE_BITS - 1}")
        for bit in range(CODE_BITS):
            level = self.vddd if (int(code) >> bit) & 1 else 0.0
            self.session.alter(f"vd{bit}", dc=level)
        self.code = int(code)
        self.session.note(f"code {self.code}")

    def response(self, sweep=AC_SWEEP):
        """Frequency and the differential response v(outp, outn) / v(sig)."""
        self._ac(sweep)
        frequency = self.session.vector("frequency").real
        response = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        gain = 20 * math.log10(abs(measure.gain_at(frequency, response, REFERENCE)))
        if abs(gain - PASSBAND_DB) > PASSBAND_WINDOW:
            raise BenchError(f"the passband gain at code {self.code} is {gain:.2f} dB, not within "
                             f"{PASSBAND_WINDOW} dB of {PASSBAND_DB:.2f} dB: the filter is not at its "
                             f"operating point")
        return frequency, response

    def _ac(self, sweep):
        """The AC sweep, retried with each solver aid in turn where the operating point fails."""
        for aid in (None,) + SOLVER_AIDS:
            if aid:
                self.session.command(aid)
                self.session.note(f"operating point retried after '{aid}'")
            try:
                plot = self.session.ac(*sweep)
                self._check_state()
                return plot
            except SimulationError as error:
                if "operating point" not in str(error).lower() or aid == SOLVER_AIDS[-1]:
                    raise

    def _check_state(self):
        """Where the deck has the node probes, a node common mode far from vcm is a wrong operating
        point: the transient fallback once settled a mismatch sample at ss_cold with node 2 1.05 V
        above vcm and the passband gain still within its window."""
        names = {name.lower() for name in self.session.vectors()}
        if not names & {"cmerr1", "v(cmerr1)"}:
            return
        errors = node_errors(self.session)
        if max(abs(error) for error in errors) > STATE_WINDOW:
            shown = ", ".join(f"{1e3 * error:.1f}" for error in errors)
            raise SimulationError(f"the operating point is not the filter's: node common-mode errors "
                                  f"{shown} mV")

    def corner(self, code):
        self.set_code(code)
        frequency, response = self.response()
        value = measure.corner_frequency(frequency, response, REFERENCE)
        self.session.note(f"fc at code {code} = {value:.6g} Hz")
        return value


def trimmed(fixture):
    """Trim from fc at code 16, then set the chosen code and return its AC response."""
    result = trim.trim(fixture.corner)
    fixture.session.note(f"trim: fc(16) {result.measured:.6g} Hz, code {result.code}, "
                         f"predicted {result.predicted:.6g} Hz")
    fixture.set_code(result.code)
    return result, fixture.response()


# ------------------------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------------------------
def node_errors(session):
    """Common-mode error of nodes 1 to 3 against vcm at the last AC run's operating point, in V."""
    return [float(session.vector(f"v(cmerr{index})")[0].real) for index in range(1, len(NODES) + 1)]


def run_trim(fixture):
    result, (frequency, response) = trimmed(fixture)
    corner = measure.corner_frequency(frequency, response, REFERENCE)
    gain = measure.gain_at(frequency, response, REFERENCE)
    errors = node_errors(fixture.session)
    fixture.session.note("node common-mode errors (mV): " + ", ".join(f"{1e3 * error:.3f}" for error in errors))
    return [
        ("fc_mhz", f"{corner / 1e6:.4f}"),
        ("gd_ns", f"{measure.group_delay(frequency, response, DELAY_AT) * 1e9:.2f}"),
        ("atten_db", f"{measure.attenuation(frequency, response, STOP_AT, REFERENCE):.2f}"),
        ("shape_err_db", f"{measure.response_error(frequency, response, corner, gain, REFERENCE):.4f}"),
        ("code", f"{result.code:d}"),
        ("cm_err_mv", f"{1e3 * max(abs(error) for error in errors):.3f}"),
    ]


def run_thd(fixture):
    trimmed(fixture)
    period = 1 / THD_FREQUENCY
    stop = (THD_SETTLE + THD_PERIODS) * period
    session = fixture.session
    session.save("v(outp)", "v(outn)")
    session.tran(THD_STEP, stop, maximum=THD_STEP)
    time = session.vector("time").real
    output = session.vector("v(outp)") - session.vector("v(outn)")
    value = measure.thd(time, output, THD_FREQUENCY, start=THD_SETTLE * period, stop=stop)
    return [("thd_dbc", f"{value:.2f}")]


def run_noise(fixture):
    trimmed(fixture)
    session = fixture.session
    # ngspice's noise analysis refuses KLU ("not (yet) supported"); with Sparse 1.3 its own
    # operating point of the extracted filter takes about 2 minutes
    session.command("option sparse")
    spectrum, _ = session.noise("v(outp,outn)", "vsig", *NOISE_SWEEP)
    frequency = session.vector("frequency", spectrum).real
    density = session.vector("onoise_spectrum", spectrum)
    value = measure.integrated_noise(frequency, density, *NOISE_BAND)
    return [("vn_uvrms", f"{value:.2f}")]


def run_supply(fixture):
    trimmed(fixture)
    session = fixture.session
    session.save("i(vvdd)", "i(vvddd)")
    session.tran(SUPPLY_STEP, SUPPLY_STOP, maximum=SUPPLY_STEP)
    time = session.vector("time").real
    drawn = -(session.vector("i(vvdd)") + session.vector("i(vvddd)"))
    value = measure.mean_current(time, drawn, SUPPLY_SETTLE, SUPPLY_STOP)
    if value <= 0:
        raise BenchError(f"the supplies deliver {value * 1e3:.4g} mA, so they take current back")
    return [("idd_ma", f"{value * 1e3:.4f}")]


BENCHES = {"trim": run_trim, "thd": run_thd, "noise": run_noise, "supply": run_supply}


def run(name, setting, root=ROOT):
    """Build, load and run one bench in a fresh session; returns its figures."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name!r}; choose from {', '.join(BENCHES)}")
    for part in ("ladder.sp", "waitra.sp"):
        if not os.path.isfile(os.path.join(root, "cells", part)):
            raise BenchError(f"the top level {os.path.join(root, 'cells', part)} is missing")
    signal = None
    if name == "thd":
        stop = (THD_SETTLE + THD_PERIODS) / THD_FREQUENCY
        signal = stimulus.staircase(THD_FREQUENCY, stop, amplitude=THD_SWING / 2)
    # Newton and its gmin and source stepping miss the operating point of the whole filter at some
    # codes, while each block alone converges; the transient fallback then settles it from the
    # solver's last state. The only latches are the level shifters, driven on both sides by the
    # code, and every response is checked against the passband gain before it is used.
    with Session(setting.folder, log=f"{name}.log", transient_op=True) as session:
        session.load_text(deck(setting, root, name, signal, probes=name == "trim"), f"{name}.sp")
        session.command(OPTRAN)
        return BENCHES[name](Fixture(session, setting.vddd))


# The sign-off run reads every "name = value" line on stdout as a figure, so only figures may
# appear there: the library's own output is sent to a file, and errors go to stderr
@contextlib.contextmanager
def quiet_stdout(path):
    """Send file descriptor 1 to a file while ngspice runs."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "a") as sink:
        os.dup2(sink.fileno(), 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(BENCHES))
    parser.add_argument("--root", default=ROOT, help="project root holding cells/ladder.sp and cells/waitra.sp")
    args = parser.parse_args(argv)
    try:
        found = setting()
        os.makedirs(found.folder, exist_ok=True)
        with quiet_stdout(os.path.join(found.folder, f"{args.name}.stdout")):
            figures = run(args.name, found, os.path.abspath(args.root))
    except Exception as error:
        print(f"{args.name} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
