# ------------------------------------------------------------------------------------------------
# bench.py: command benches of the filter, both modes
# ------------------------------------------------------------------------------------------------
"""Runs one command bench of the filter at the corner given in SIGNOFF_*, in tracking mode or with
--direct in direct mode (track = 0); trim_direct is the trim in direct mode, and lock the tracking
loop alone at code 16."""
import argparse
import contextlib
import math
import os
import subprocess
import sys
from dataclasses import dataclass

from waitra import corner, lock, measure, stimulus, trim
from waitra import table as ratio_table
from waitra.ngspice import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "benches", "fixture.sp")
LEAF_CELLS = ("ota", "cmfb", "dac", "vbbuf", "bias", "tune")
DRAWN = ("ota", "cmfb")
TRACK, DIRECT = ratio_table.TRACK, ratio_table.DIRECT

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
# at ss_cold of the mended ota needed 10 GOhm (40 pA on vb, 3.5 mV of node common mode at most).
# In tracking mode Newton can also land on a state with the master's level shift collapsed and vint
# at a bound, which no power-up reaches (failures log, section 1.18); the last aid skips Newton and
# takes the operating point from a 200 us transient after a supply step
SOLVER_AIDS     = ("option rshunt=1e12", "option itl1=300", "option rshunt=1e10", "optran 0 0 0 100n 200u 0")

# The transient fallback runs 200 us, not ngspice's 10 us: the cmfb's slow integrator needs about
# 20 us to cross its range, and a 10 us run left a mismatch sample at ss_cold with node 2 1.2 V
# above vcm
OPTRAN          = "optran 1 1 1 100n 200u 0"

# 1 TOhm from every node to ground from the first operating point on: in tracking mode three
# mismatch samples at ss_cold (5, 9 and 18) otherwise spent over 35 minutes in their first one,
# and with it each trims in one to two minutes
NODE_SHUNT      = "option rshunt=1e12"


# Where the loop sits near its upper bound, Newton can land on a state with the master's level
# shift collapsed (current error near -90 %, vint at its top); o1 started near mid-supply helps it
# to the lock, and the lock check rejects the other state. vb started mid-range lets gmin stepping
# find the whole filter's operating point in tracking mode at tt, which otherwise takes the
# transient fallback (13 s against 46 s for the first AC run); the loop alone is the other way
# round (17 s with it, 3 s without), so its deck starts o1 only
LOCK_START      = 1.5        # V, nodeset of the integrator output o1
VB_START        = 0.46       # V, nodeset of vb, vbin and vint; 0.28 to 0.74 V at code 16
LOCK_CODE       = 16


# A probe's AC value is its operating-point value: the product with a unit source that is 0 at
# dc and 1 in AC differentiates to the other factor
UNIT = "vunit unit 0 dc 0 ac 1"
NODES = (("xip.xlad.n1p", "xip.xlad.n1n"), ("xip.xlad.n2p", "xip.xlad.n2n"), ("outp", "outn"))
PROBES = [UNIT] + [
    f"bcmerr{index} cmerr{index} 0 v = ((v({positive}) + v({negative})) / 2 - v(vcm)) * v(unit)"
    for index, (positive, negative) in enumerate(NODES, start=1)]
LOCK_PROBES = [f"bprobe_{name} probe_{name} 0 v = v({node}) * v(unit)" for name, node in lock.NODES.items()]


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


def start(session, transient=OPTRAN):
    """The operating-point settings that every filter session starts with."""
    session.command(transient)
    session.command(NODE_SHUNT)


def source_note(root=ROOT):
    """The commit of the checkout at root, with the files that differ from it or are not yet in it
    and can change a run (doc/, tests/ and README.md cannot; build/ is ignored).

    A generated document names the run's circuit by this note, so it is taken when the run starts."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=root,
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
def deck(setting, root, title, signal=None, probes=False, mode=TRACK, lock_probes=False, top=None):
    """The bench deck: corner, cells, top level and the shared fixture around one waitra, in
    tracking or direct mode. top replaces cells/waitra.sp under root.

    With probes, each node's common-mode error against vcm appears in an AC run as the constant
    vector v(cmerrN), N = 1 to 3; with lock_probes (tracking mode), each lock node's voltage as
    v(probe_NAME), NAME a key of lock.NODES.
    """
    ratio_table.mode_of(mode)
    if lock_probes and mode != TRACK:
        raise BenchError("the lock probes need tracking mode, since direct mode turns the master off")
    lines = [
        f"* waitra {title} bench, corner {setting.corner or 'unnamed'}"
        + (f" sample {setting.seed}" if setting.seed else ""),
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {os.path.join(root, 'cells', 'ladder.sp')}",
        f".include {top or os.path.join(root, 'cells', 'waitra.sp')}",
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
    if mode == TRACK:
        lines.append(f".nodeset v(xip.xtune.o1)={LOCK_START} v(xip.vb)={VB_START} v(xip.vbin)={VB_START} "
                     f"v(xip.xtune.vint)={VB_START}")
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
    if mode == TRACK:
        lines += ["", "* mode: tracking", "vtrack tracks 0 dc {vddd}"]
    else:
        lines += ["", "* mode: direct", "vtrack tracks 0 dc 0"]
    if probes:
        lines += ["", "* node common-mode probes, no load on the IP"]
        lines += PROBES
    if lock_probes:
        lines += ["", "* lock node probes"]
        lines += ([] if probes else [UNIT]) + LOCK_PROBES
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Fixture in a session
# ------------------------------------------------------------------------------------------------
def lock_deck(setting, title="lock"):
    """The tracking loop alone: bias, dac, tune and vb buffer as in the top level, no ladder."""
    lines = [
        f"* waitra {title} bench, corner {setting.corner or 'unnamed'}"
        + (f" sample {setting.seed}" if setting.seed else ""),
        f".include {setting.header}",
        f".include {setting.netlist}",
        ".option method=gear reltol=1e-4 klu",
        f".nodeset v(xtune.o1)={LOCK_START}",
        "",
        "* supplies and bench current",
        "vvdd   vdd    0      dc {vdd}",
        "vvddd  vddd   0      dc {vddd}",
        "vbench vbench 0      dc {vdd}",
        "ibias  vbench ibias  dc 10u",
        "",
        "* code and mode inputs",
    ]
    lines += [f"vd{bit}    d{bit}     0      dc 0" for bit in range(CODE_BITS)]
    lines += [
        "vtrack track  0      dc {vddd}",
        "",
        "* bias, dac, tracking loop and vb buffer",
        "xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias",
        "xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac",
        "xtune d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd 0 tune",
        "xbuf  vbin vb vb ib11 vdd 0 vbbuf",
        "cwvdac vdac 0 50f",
        "cwvbin vbin 0 50f",
        "",
        "* the ladder's bias currents, each into a sink",
    ]
    lines += [f"vsink{index:<2d} ib{index:<2d} 0 dc 0.8" for index in range(1, 11)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class LockMissed(SimulationError):
    """A tracking-mode operating point whose lock misses one of its windows."""


class Fixture:
    """The loaded bench: code inputs, AC response, noise and transients.

    In tracking mode the lock is judged after every analysis whose plot holds the lock nodes
    (lock probes of an AC run, or the nodes of an operating point), unless judge_lock is off."""

    def __init__(self, session, vddd, mode=TRACK, judge_lock=True, lock_nodes=lock.NODES,
                 error_window=lock.ERROR_WINDOW):
        self.session = session
        self.vddd = vddd
        self.mode = ratio_table.mode_of(mode)
        self.judge_lock = judge_lock
        self.error_window = error_window
        self.lock_nodes = dict(lock_nodes)
        self.code = None
        self.missed_plot = None     # the last operating point whose lock missed its windows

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
        return self.solve(lambda: self.session.ac(*sweep))

    def solve(self, analysis):
        """Run analysis(), retried with each solver aid in turn where the operating point fails or
        is not the filter's."""
        self.missed_plot = None
        for aid in (None,) + SOLVER_AIDS:
            if aid:
                self.session.command(aid)
                self.session.note(f"operating point retried after '{aid}'")
            try:
                plot = analysis()
                self._check_state()
                return plot
            except SimulationError as error:
                if "operating point" not in str(error).lower() or aid == SOLVER_AIDS[-1]:
                    raise

    def _lock_voltages(self):
        """The lock nodes' voltages that the current plot holds: probes of an AC run, or the nodes
        themselves in an operating point."""
        names = {name.lower() for name in self.session.vectors()}
        operating_point = self.session.plot().lower().startswith("op")
        voltages = {}
        for name, node in self.lock_nodes.items():
            for vector, usable in ((f"probe_{name}", True), (node, operating_point)):
                if usable and ({vector.lower(), f"v({vector.lower()})"} & names):
                    voltages[name] = float(self.session.vector(f"v({vector})")[0].real)
                    break
        return voltages

    def lock(self):
        """The lock figures at the last analysis's operating point."""
        return lock.figures(self._lock_voltages())

    def _check_state(self):
        """Where the deck has the node probes, a node common mode far from vcm is a wrong operating
        point: the transient fallback once settled a mismatch sample at ss_cold with node 2 1.05 V
        above vcm and the passband gain still within its window. In tracking mode a lock that
        misses its windows is one as well, so it is retried with the solver aids and never
        measured."""
        names = {name.lower() for name in self.session.vectors()}
        if names & {"cmerr1", "v(cmerr1)"}:
            errors = node_errors(self.session)
            if max(abs(error) for error in errors) > STATE_WINDOW:
                shown = ", ".join(f"{1e3 * error:.1f}" for error in errors)
                raise SimulationError(f"the operating point is not the filter's: node common-mode errors "
                                      f"{shown} mV")
        voltages = self._lock_voltages() if self.mode == TRACK else {}
        if not voltages:
            return
        found = lock.figures(voltages)
        self.session.note(f"lock at code {self.code}: {lock.shown(found)}")
        if self.judge_lock:
            try:
                lock.judge(found, self.error_window)
            except lock.LockError as error:
                self.missed_plot = self.session.plot()
                raise LockMissed(f"{error} at code {self.code}, so the operating point is rejected") from None

    def corner(self, code):
        self.set_code(code)
        frequency, response = self.response()
        value = measure.corner_frequency(frequency, response, REFERENCE)
        self.session.note(f"fc at code {code} = {value:.6g} Hz")
        return value


def trimmed(fixture):
    """Trim from fc at code 16, then set the chosen code and return its AC response."""
    result = trim.trim(fixture.corner, ratio_table.load(fixture.mode))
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
    figures = [
        ("fc_mhz", f"{corner / 1e6:.4f}"),
        ("gd_ns", f"{measure.group_delay(frequency, response, DELAY_AT) * 1e9:.2f}"),
        ("atten_db", f"{measure.attenuation(frequency, response, STOP_AT, REFERENCE):.2f}"),
        ("shape_err_db", f"{measure.response_error(frequency, response, corner, gain, REFERENCE):.4f}"),
        ("code", f"{result.code:d}"),
        ("cm_err_mv", f"{1e3 * max(abs(error) for error in errors):.3f}"),
    ]
    if fixture.mode == TRACK:
        found = lock.judge(fixture.lock(), fixture.error_window)
        figures += [
            ("lock_error_pct", f"{found.error_pct:.4f}"),
            ("lock_margin_mv", f"{found.margin_mv:.1f}"),
            ("lock_reference_ua", f"{found.reference_ua:.3f}"),
        ]
    return figures


def run_lock(fixture):
    """The loop alone at code 16. Its state is retried with the solver aids while it misses the
    lock's windows; a state that still misses them after the last aid is reported as it stands,
    and the rows tune_lock, tune_lock_margin and tune_lock_reference judge it. Where a later aid's
    operating point does not converge, the last one that did is reported. A loop that feeds back
    positively parks at a bound with a large current error."""
    fixture.set_code(LOCK_CODE)
    try:
        fixture.solve(fixture.session.op)
    except SimulationError as error:
        if fixture.missed_plot is None:
            raise
        fixture.session.note(f"lock bench: {error}; the figures are those of {fixture.missed_plot}, "
                             f"the last operating point that converged, whose lock missed its windows")
        fixture.session.command(f"setplot {fixture.missed_plot}")
    found = fixture.lock()
    vb = float(fixture.session.vector("v(vb)")[0].real)
    return [
        ("error_pct", f"{found.error_pct:.4f}"),
        ("margin_mv", f"{found.margin_mv:.1f}"),
        ("reference_ua", f"{found.reference_ua:.3f}"),
        ("vb_v", f"{vb:.4f}"),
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


BENCHES = {"trim": run_trim, "trim_direct": run_trim, "lock": run_lock, "thd": run_thd, "noise": run_noise,
           "supply": run_supply}


def bench_mode(name, direct=False):
    """trim_direct is the trim in direct mode, the lock bench runs in tracking mode only, and
    every other bench in the mode asked for."""
    if name == "lock" and direct:
        raise BenchError("the lock bench runs in tracking mode only, since direct mode turns the master off")
    return DIRECT if direct or name == "trim_direct" else TRACK


def run(name, setting, root=ROOT, direct=False):
    """Build, load and run one bench in a fresh session; returns its figures."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name!r}; choose from {', '.join(BENCHES)}")
    mode = bench_mode(name, direct)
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
    if name == "lock":
        text = lock_deck(setting)
        nodes = {short: node.replace("xip.", "", 1) for short, node in lock.NODES.items()}
    else:
        text, nodes = deck(setting, root, name, signal, probes=name.startswith("trim"), mode=mode,
                           lock_probes=mode == TRACK), lock.NODES
    with Session(setting.folder, log=f"{name}.log", transient_op=True) as session:
        session.load_text(text, f"{name}.sp")
        start(session)
        return BENCHES[name](Fixture(session, setting.vddd, mode, lock_nodes=nodes,
                                     error_window=lock.window(setting.seed)))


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


def report(name, work, label=None):
    """Run work(setting) for the corner in SIGNOFF_* with ngspice's own output sent to a file, and
    print its figures as name = value; an error goes to stderr and gives exit status 1."""
    try:
        found = setting()
        os.makedirs(found.folder, exist_ok=True)
        with quiet_stdout(os.path.join(found.folder, f"{name}.stdout")):
            figures = work(found)
    except Exception as error:
        print(f"{label or name} bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures:
        print(f"{key} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(BENCHES))
    parser.add_argument("--direct", action="store_true", help="direct mode: vb from the dac's tap, master off")
    parser.add_argument("--root", default=ROOT, help="project root holding cells/ladder.sp and cells/waitra.sp")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)
    return report(args.name, lambda found: run(args.name, found, root, args.direct))


if __name__ == "__main__":
    sys.exit(main())
