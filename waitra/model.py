# ------------------------------------------------------------------------------------------------
# model.py: Verilog-A ota model, its fit and agreement bench
# ------------------------------------------------------------------------------------------------
"""Fits the Verilog-A ota model from block simulations at the corner given in SIGNOFF_*, and
compares the model filter with the transistor filter at the code that the transistor trim chose.

With --fit, only the block simulations and the fit run, and the model's figures are printed."""
import argparse
import dataclasses
import math
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import optimize

from waitra import bench, measure
from waitra.ngspice import Session, SimulationError

ROOT = bench.ROOT
SOURCE = os.path.join(ROOT, "model", "ota.va")
SUBCIRCUIT = os.path.join(ROOT, "model", "ota.sp")
MODULE = "waitra_ota"
CARD = "waitra_ota_fit"

# ------------------------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------------------------
CODES           = 2 ** bench.CODE_BITS
CENTRE_CODE     = 16
HD3_AMPLITUDE   = 0.15                  # V peak, differential

# ---- block simulations ----
VB_MARGIN       = 0.05                  # of the code range, below code 0 and above code 31
DC_POINTS       = 12                    # vb values of the gm and a3 sweeps
AC_POINTS       = 7                     # vb values of the AC runs
SWING           = 0.2                   # V, largest differential input of the dc sweeps
SWING_STEP      = 0.01                  # V
CMC_SWEEP       = (0.3, 1.5, 0.005)     # V, cmc of the held-output copy
CMC_REST        = 0.8                   # V, within 0.1 V of the balance at every corner
HOLD_STEP       = 0.05                  # V, held outputs about vcm
AC_SWEEP        = (20, 10e3, 10e6)      # points a decade, start and stop in Hz
FIT_BAND        = (100e3, 6e6)          # Hz, excess response
CAP_BAND        = (100e3, 3e6)          # Hz, pin capacitances, up to twice fc
GO_BAND         = (10e3, 100e3)         # Hz, output conductance

# ---- polynomial orders in vb ----
GM_ORDER        = 3
A3_ORDER        = 2
FP_ORDER        = 2
COUT_ORDER      = 2

# A fit further off than this is no description of the block, so the bench stops
GM_TOLERANCE    = 0.02                  # relative
PHASE_TOLERANCE = 1.0                   # degrees, excess response over the fit band

# ---- excess-response search ----
# POLE_SCALE keeps the unknowns of the joint fit near one
POLE_RANGE      = (2e6, 2e9)            # Hz
POLE_START_MAX  = 300e6                 # Hz
POLE_SCALE      = 1e7                   # Hz
GRID            = 48                    # trial values a search


class FitError(ValueError):
    """The block data cannot be fitted as asked."""


# ------------------------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------------------------
def _vector(values, name, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name} is not one vector, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


def polynomial(x, y, order, centre):
    """Least-squares coefficients c0..cN of y = sum c_k (x - centre)^k."""
    x, y = _vector(x, "x"), _vector(y, "y")
    if x.size != y.size:
        raise FitError(f"x has {x.size} points against {y.size} in y")
    if order < 0 or x.size <= order:
        raise FitError(f"{x.size} points cannot fix a polynomial of order {order}")
    if np.unique(x).size <= order:
        raise FitError(f"x holds {np.unique(x).size} distinct values, too few for order {order}")
    return poly.polyfit(x - centre, y, order)


def evaluate(coefficients, x, centre):
    return poly.polyval(np.asarray(x, dtype=float) - centre, coefficients)


def odd_fit(voltage, current, order=5):
    """gm and a3 of i = gm (v - a3 v^3 + ...) from a least-squares odd polynomial up to order."""
    voltage, current = _vector(voltage, "voltage"), _vector(current, "current")
    if voltage.size != current.size:
        raise FitError(f"voltage has {voltage.size} points against {current.size} in current")
    powers = list(range(1, order + 1, 2))
    if len(powers) < 2:
        raise FitError("the odd fit needs order 3 or more")
    if voltage.size <= len(powers):
        raise FitError(f"{voltage.size} points cannot fix {len(powers)} odd coefficients")
    if not (voltage.min() < 0 < voltage.max()):
        raise FitError("the sweep does not straddle zero input")
    matrix = np.column_stack([voltage ** power for power in powers])
    coefficients = np.linalg.lstsq(matrix, current, rcond=None)[0]
    gm = coefficients[0]
    if not gm > 0:
        raise FitError(f"the transconductance is {gm:.4g} S, not positive")
    return float(gm), float(-coefficients[1] / gm)


def hd3_dbc(a3, amplitude=HD3_AMPLITUDE):
    """Third harmonic of gm (v - a3 v^3) at a sine of the given peak, in dBc."""
    third = abs(a3) * amplitude ** 2 / 4
    first = abs(1 - 0.75 * a3 * amplitude ** 2)
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / first)


def excess(frequency, fp):
    """Excess response 1 / (1 + s / wp) of the model."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + s / (2 * np.pi * fp))


def _best_pole(s, ratio):
    """Pole time constant that best fits one ratio, by least squares of the relative complex error."""
    def cost(log_tau):
        rest = 1 / ((1 + s * math.exp(log_tau)) * ratio) - 1
        return float(np.sum(rest.real ** 2 + rest.imag ** 2))

    low, high = (math.log(1 / (2 * math.pi * f)) for f in POLE_RANGE[::-1])
    grid = np.linspace(low, high, GRID)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    found = optimize.minimize_scalar(cost, method="bounded",
                                     bounds=(grid[max(best - 1, 0)], grid[min(best + 1, GRID - 1)]),
                                     options={"xatol": 1e-6})
    return math.exp(found.x if found.fun <= costs[best] else grid[best])


def excess_fit(frequency, ratios):
    """fp of each curve, and the largest phase error in degrees.

    ratios holds one response a curve, each normalised to its low-frequency value."""
    frequency = _vector(frequency, "frequency")
    if frequency.size < 4 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency needs four or more positive, rising points")
    curves = [_vector(ratio, "ratio", complex_ok=True) for ratio in ratios]
    if not curves:
        raise FitError("no response to fit")
    for curve in curves:
        if curve.size != frequency.size:
            raise FitError(f"a response has {curve.size} points against {frequency.size} frequencies")
        if np.any(curve == 0):
            raise FitError("a response is zero at some frequency")
    s = 2j * np.pi * frequency

    poles, worst = [], 0.0
    for curve in curves:
        poles.append(1 / (2 * math.pi * _best_pole(s, curve)))
        error = excess(frequency, poles[-1]) / curve
        worst = max(worst, float(np.max(np.abs(np.degrees(np.angle(error))))))
    return np.array(poles), worst


def excess_polynomials(vb, frequency, ratios, centre, order=FP_ORDER):
    """fp(vb) as a polynomial about centre, fitted to every curve at once.

    A pole far above the band moves the phase little, so a polynomial through the pole of each
    curve would bend to fit poles that the response hardly shows; the joint fit starts there and
    moves the coefficients until the polynomial model itself fits. Returns the fp coefficients and
    the largest phase error in degrees.
    """
    vb = _vector(vb, "vb")
    if vb.size != len(ratios):
        raise FitError(f"{vb.size} vb values against {len(ratios)} responses")
    if vb.size <= order:
        raise FitError(f"{vb.size} responses cannot fix a polynomial of order {order}")
    poles, _ = excess_fit(frequency, ratios)
    frequency = _vector(frequency, "frequency")
    curves = [_vector(ratio, "ratio", complex_ok=True) for ratio in ratios]
    offset = vb - centre

    start = polynomial(vb, np.minimum(poles, POLE_START_MAX) / POLE_SCALE, order, centre)
    if np.any(poly.polyval(offset, start) <= 0):
        start = np.zeros(order + 1)
        start[0] = np.median(poles) / POLE_SCALE

    def residual(values):
        fp = poly.polyval(offset, values) * POLE_SCALE
        if np.any(fp <= 0):
            return np.full(2 * frequency.size * len(curves), 1e3)
        errors = [excess(frequency, fp[index]) / curve - 1 for index, curve in enumerate(curves)]
        return np.concatenate([part for error in errors for part in (error.real, error.imag)])

    found = optimize.least_squares(residual, start, max_nfev=400)
    values = found.x if found.cost <= 0.5 * float(residual(start) @ residual(start)) else start
    fp = poly.polyval(offset, values) * POLE_SCALE
    if np.any(fp <= 0):
        raise FitError("the fitted second pole is not positive at every vb")
    worst = max(float(np.max(np.abs(np.degrees(np.angle(excess(frequency, fp[index]) / curve)))))
                for index, curve in enumerate(curves))
    return values * POLE_SCALE, worst


def admittance_fit(frequency, admittance):
    """g and c of y = g + j w c as the means of Re(y) and Im(y) / w over the points given."""
    frequency = _vector(frequency, "frequency")
    admittance = _vector(admittance, "admittance", complex_ok=True)
    if frequency.size != admittance.size or frequency.size < 2:
        raise FitError("the admittance needs two or more points, one a frequency")
    if np.any(frequency <= 0):
        raise FitError("frequency must be positive")
    omega = 2 * np.pi * frequency
    return float(np.mean(admittance.real)), float(np.mean(admittance.imag / omega))


def balance(control, current, points=5):
    """Control voltage where the current crosses zero, and the slope there, from a local line."""
    control, current = _vector(control, "control"), _vector(current, "current")
    if control.size != current.size or control.size < points:
        raise FitError(f"the balance needs {points} or more points, one a control value")
    signs = np.flatnonzero(np.diff(np.sign(current)) != 0)
    if signs.size != 1:
        raise FitError(f"the current crosses zero {signs.size} times over the sweep, not once")
    index = int(signs[0])
    first = max(0, min(index - points // 2 + 1, control.size - points))
    slope, offset = np.polyfit(control[first:first + points], current[first:first + points], 1)
    if slope == 0:
        raise FitError("the current does not move with the control voltage")
    return float(-offset / slope), float(slope)


# ------------------------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------------------------
CONSTANTS = ("go", "cin", "gcm", "cmc0", "gocm", "vhold", "icm", "ccmc", "gib", "cvb")


@dataclass
class Fit:
    vbref: float
    gm: tuple
    a3: tuple
    fp: tuple
    cout: tuple
    go: float
    cin: float
    gcm: float
    cmc0: float
    gocm: float
    vhold: float
    icm: float
    ccmc: float
    gib: float
    cvb: float
    gm_error: float = 0.0
    phase_error: float = 0.0

    def at(self, vb):
        """The model's gm, a3, fp and cout at one vb."""
        return {name: float(evaluate(getattr(self, name), vb, self.vbref))
                for name in ("gm", "a3", "fp", "cout")}

    def parameters(self):
        values = {"vbref": self.vbref}
        for name in ("gm", "a3", "fp", "cout"):
            values.update({f"{name}{order}": float(value) for order, value in enumerate(getattr(self, name))})
        values.update({name: getattr(self, name) for name in CONSTANTS})
        return values

    def card(self, name=CARD):
        words = [f"{key}={value:.10g}" for key, value in self.parameters().items()]
        lines = [f".model {name} {MODULE}"] + ["+ " + " ".join(words[first:first + 6])
                                                for first in range(0, len(words), 6)]
        return "\n".join(lines) + "\n"


@dataclass
class Blocks:
    """What the block simulations of one ota gave at one corner."""
    codes: np.ndarray
    dc_vb: np.ndarray
    gm: np.ndarray
    a3: np.ndarray
    ac_vb: np.ndarray
    frequency: np.ndarray
    ratios: list
    cout: np.ndarray
    go: np.ndarray
    cin: np.ndarray
    cmc0: float
    gcm: float
    gocm: float
    vhold: float
    icm: float
    ccmc: float
    gib: float
    cvb: float


def fit(blocks):
    centre = float(blocks.codes[CENTRE_CODE])
    gm = polynomial(blocks.dc_vb, blocks.gm, GM_ORDER, centre)
    gm_error = float(np.max(np.abs(evaluate(gm, blocks.dc_vb, centre) / blocks.gm - 1)))
    if gm_error > GM_TOLERANCE:
        raise FitError(f"the gm polynomial misses a point by {100 * gm_error:.2f} %")
    a3 = polynomial(blocks.dc_vb, blocks.a3, A3_ORDER, centre)

    band = (blocks.frequency >= FIT_BAND[0]) & (blocks.frequency <= FIT_BAND[1])
    fp, phase_error = excess_polynomials(blocks.ac_vb, blocks.frequency[band],
                                         [ratio[band] for ratio in blocks.ratios], centre)
    if phase_error > PHASE_TOLERANCE:
        raise FitError(f"the excess response misses the block by {phase_error:.2f} degrees")
    cout = polynomial(blocks.ac_vb, blocks.cout, COUT_ORDER, centre)
    return Fit(centre, tuple(gm), tuple(a3), tuple(fp), tuple(cout), float(np.mean(blocks.go)),
               float(np.mean(blocks.cin)), blocks.gcm, blocks.cmc0, blocks.gocm, blocks.vhold, blocks.icm,
               blocks.ccmc, blocks.gib, blocks.cvb, gm_error, phase_error)


# ------------------------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------------------------
def expanded(path, depth=0):
    """The netlist text with every .include read in place."""
    if depth > 8:
        raise bench.BenchError(f"the includes nest too deep at {path}")
    if not os.path.isfile(path):
        raise bench.BenchError(f"the netlist {path} is missing")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                name = " ".join(words[1:]).strip("'\"")
                name = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
                lines.append(expanded(name, depth + 1))
            else:
                lines.append(line if line.endswith("\n") else line + "\n")
    return "".join(lines)


def without_cell(text, cell):
    """The netlist without every subcircuit named cell; at least one must be there. The sign-off
    netlist holds the ota twice since the tune cell came: the extracted one first, which ngspice
    keeps, and the schematic that signoff adds as the tune cell's own subcircuit."""
    kept, inside, found = [], False, 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, found + 1
            continue
        if inside:
            if head == ".ends":
                inside = False
            continue
        kept.append(line)
    if inside:
        raise bench.BenchError(f"the subcircuit {cell} has no .ends")
    if not found:
        raise bench.BenchError(f"the netlist holds no subcircuit named {cell}")
    return "".join(kept)


def model_setting(setting, fitted, folder):
    """The setting of the model filter: the cells of setting with the model for the ota."""
    text = without_cell(expanded(setting.netlist), "ota")
    path = os.path.join(folder, "model_cells.spice")
    with open(path, "w") as handle:
        handle.write(f"* cells of {setting.netlist} with the Verilog-A model for the ota\n")
        handle.write(text)
        handle.write(f"\n* ota model, fitted at corner {setting.corner or 'unnamed'}\n")
        handle.write(f".include {SUBCIRCUIT}\n")
        handle.write(fitted.card())
    return dataclasses.replace(setting, netlist=path)


def compile_model(folder):
    """OpenVAF's model/ota.va, compiled into the run folder."""
    output = os.path.join(folder, "ota.osdi")
    if os.path.exists(output):
        os.remove(output)
    try:
        done = subprocess.run(["openvaf", SOURCE, "-o", output], capture_output=True, text=True)
    except OSError as error:
        raise bench.BenchError(f"openvaf cannot run: {error}") from None
    if done.returncode != 0 or not os.path.isfile(output):
        raise bench.BenchError(f"openvaf failed on {SOURCE}: {(done.stderr or done.stdout).strip()[-400:]}")
    return output


def _head(setting, title):
    return [
        f"* waitra model bench: {title}, corner {setting.corner or 'unnamed'}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        ".option method=gear reltol=1e-4 klu",
        "",
    ]


def code_deck(setting):
    """dac, vb buffer and bias cell alone, for vb at every code."""
    lines = _head(setting, "vb against code")
    lines += [
        "* supplies and bench current",
        "vvdd      vdd    0      dc {vdd}",
        "vvddd     vddd   0      dc {vddd}",
        "vbench    vbench 0      {vdd}",
        "ibias     vbench ibias  10u",
        "",
        "* trim path as in the top level; vb loads gates only, so its dc value needs no ota",
        "xbias     ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias",
        "xdac      d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac",
        "xbuf      vdac   vb     vb     ib11   vdd    0      vbbuf",
        "cvb       vb     0      1p",
    ]
    lines += [f"rib{index:<6d}ib{index:<4d} 0      70k" for index in range(1, 11)]
    lines += ["", "* code inputs through 1 kOhm"]
    for bit in range(bench.CODE_BITS):
        lines += [f"vd{bit}       d{bit}s    0      dc 0", f"rd{bit}       d{bit}s    d{bit}     1k"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def block_deck(setting, vb):
    """One ota under its filter load, its outputs shorted."""
    lines = _head(setting, "one ota")
    lines[3] = ".option method=gear reltol=1e-6 klu"
    lines += [
        "* supplies and bias; reltol 1e-6, since the output is a small difference of large currents",
        "vvdd      vdd    0      dc {vdd}",
        "vcmsrc    vcm    0      dc 1.0",
        f"vvb       vb     0      dc {vb:.6f} ac 0",
    ]
    lines += [f"i{name:<8s} vdd    {name:<6s} 10u" for name in ("ibdut", "ibcmfb", "ibnext", "ibnextcm")]
    lines += [
        "",
        "* ---- device under test: inputs through 500 ohm a leg, outputs shorted by vshort ----",
        "vdiff     diff   0      dc 0 ac 1",
        "einp      srcp   vcm    diff   0      0.5",
        "einn      srcn   vcm    diff   0      -0.5",
        "rsrcp     srcp   inp    500",
        "rsrcn     srcn   inn    500",
        "vsinp     inp    pinp   dc 0",
        "vsinn     inn    pinn   dc 0",
        "vsoutp    outp   poutp  dc 0",
        "vsoutn    outn   poutn  dc 0",
        "vsvb      vb     pvb    dc 0",
        "xdut      pinp   pinn   poutp  poutn  pvb    cmc    ibdut  vdd    0      ota",
        "vshort    outp   outn   dc 0 ac 0",
        "",
        "* node load: its cmfb, the line-driver or grounded 2 pF, the next ota with its cmfb",
        "xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb",
        "cloadp    outp   0      2p",
        "cloadn    outn   0      2p",
        "xnext     outp   outn   nextp  nextn  vb     nextcmc ibnext vdd   0      ota",
        "xnextcmfb nextp  nextn  vcm    nextcmc ibnextcm vdd  0      cmfb",
        "cnextp    nextp  0      2p",
        "cnextn    nextn  0      2p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_deck(setting, vb):
    """One ota with both outputs held at vcm and cmc driven, for the output common mode."""
    lines = _head(setting, "one ota, outputs held")
    lines += [
        "* supplies and bias",
        "vvdd      vdd    0      dc {vdd}",
        "vcmsrc    vcm    0      dc 1.0",
        f"vvb       vb     0      dc {vb:.6f}",
        "ibhold    vdd    ibhold 10u",
        "",
        "* inputs at vcm through 500 ohm a leg, outputs at vcm plus vhold",
        "rholdp    vcm    hinp   500",
        "rholdn    vcm    hinn   500",
        "vhold     hold   vcm    dc 0",
        "vhoutp    hold   houtp  dc 0",
        "vhoutn    hold   houtn  dc 0",
        f"vcmc      hcmc   0      dc {CMC_REST:.3f} ac 0",
        "xhold     hinp   hinn   houtp  houtn  vb     hcmc   ibhold vdd    0      ota",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------------------------
def retried(session, run):
    """run(), retried with each of the trim bench's solver aids in turn where the operating point
    fails; an aid stays set for the analyses that follow, as in bench.Fixture."""
    for aid in (None,) + bench.SOLVER_AIDS:
        if aid:
            session.command(aid)
            session.note(f"retried after '{aid}'")
        try:
            return run()
        except SimulationError as error:
            if "operating point" not in str(error).lower() or aid == bench.SOLVER_AIDS[-1]:
                raise


def dc_sweep(session, source, start, stop, step, names):
    """The named vectors of a dc sweep of source from start to stop, one array each."""
    count = int(round(abs(stop - start) / step)) + 1
    before = session.plot()
    command = f"dc {source} {start:.6g} {stop:.6g} {math.copysign(step, stop - start):.6g}"
    retried(session, lambda: session.command(command))
    if session.plot() == before:
        raise SimulationError(f"the dc sweep of {source} made no new plot; see {session.log_path}")
    found = [session.vector(name).real for name in names]
    if any(vector.size != count for vector in found):
        raise SimulationError(f"the dc sweep of {source} gave {found[0].size} points, not {count}")
    return found


def outward_sweep(session, source, rest, low, high, step, names):
    """A dc sweep from low to high made as two sweeps that start at the rest point, where the
    operating point is easy to find, and not at an end of the range."""
    down = dc_sweep(session, source, rest, low, step, names)
    up = dc_sweep(session, source, rest, high, step, names)
    return [np.concatenate([lower[::-1], upper[1:]]) for lower, upper in zip(down, up)]


def code_voltages(setting, folder):
    """vb at codes 0 to 31 from the dac, vb buffer and bias cell."""
    values = np.zeros(CODES)
    with Session(folder, log="codes.log", transient_op=True) as session:
        session.load_text(code_deck(setting), "codes.sp")
        fixture = bench.Fixture(session, setting.vddd)
        for code in range(CODES):
            fixture.set_code(code)
            retried(session, session.op)
            values[code] = float(session.vector("v(vb)").real[0])
    if np.any(np.diff(values) <= 0):
        raise bench.BenchError("vb does not rise with the code: " + ", ".join(f"{value:.4f}" for value in values))
    return values


def characterise(setting, folder, codes):
    """gm and a3 from dc sweeps, the excess response and pin admittances from AC runs."""
    span = codes[-1] - codes[0]
    low, high = codes[0] - VB_MARGIN * span, codes[-1] + VB_MARGIN * span
    dc_vb = np.linspace(low, high, DC_POINTS)
    ac_vb = np.linspace(low, high, AC_POINTS)
    centre = float(codes[CENTRE_CODE])
    gm, a3 = np.zeros(DC_POINTS), np.zeros(DC_POINTS)
    ratios, cout, go, cin = [], np.zeros(AC_POINTS), np.zeros(AC_POINTS), np.zeros(AC_POINTS)

    with Session(folder, log="blocks.log", transient_op=True) as session:
        session.load_text(block_deck(setting, centre), "blocks.sp")
        retried(session, session.op)
        gib = 10e-6 / float(session.vector("v(ibdut)").real[0])

        # gm and a3, outputs shorted
        for index, vb in enumerate(dc_vb):
            session.alter("vvb", dc=vb)
            inp, inn, outp, outn = outward_sweep(session, "vdiff", 0.0, -SWING, SWING, SWING_STEP,
                                                 ("v(pinp)", "v(pinn)", "i(vsoutp)", "i(vsoutn)"))
            gm[index], a3[index] = odd_fit(inp - inn, (outn - outp) / 2)
        session.alter("vvb", dc=centre)

        # excess response, input and output admittance
        for index, vb in enumerate(ac_vb):
            session.alter("vvb", dc=vb)
            session.alter("vdiff", acmag=1)
            session.alter("vshort", acmag=0)
            retried(session, lambda: session.ac(*AC_SWEEP))
            frequency = session.vector("frequency").real
            drive = session.vector("v(pinp)") - session.vector("v(pinn)")
            transfer = (session.vector("i(vsoutn)") - session.vector("i(vsoutp)")) / 2 / drive
            ratios.append(transfer / transfer[0])
            band = (frequency >= CAP_BAND[0]) & (frequency <= CAP_BAND[1])
            inward = (session.vector("i(vsinp)") - session.vector("i(vsinn)")) / drive
            cin[index] = admittance_fit(frequency[band], inward[band])[1]

            session.alter("vdiff", acmag=0)
            session.alter("vshort", acmag=1)
            retried(session, lambda: session.ac(*AC_SWEEP))
            output = session.vector("v(outp)") - session.vector("v(outn)")
            inward = (session.vector("i(vsoutp)") - session.vector("i(vsoutn)")) / output
            cout[index] = admittance_fit(frequency[band], inward[band])[1]
            low = (frequency >= GO_BAND[0]) & (frequency <= GO_BAND[1])
            go[index] = admittance_fit(frequency[low], inward[low])[0]
        session.alter("vvb", dc=centre)
        session.alter("vdiff", acmag=0)
        session.alter("vvb", acmag=1)
        retried(session, lambda: session.ac(*AC_SWEEP))
        cvb = admittance_fit(frequency[band], session.vector("i(vsvb)")[band])[1]

    with Session(folder, log="hold.log", transient_op=True) as session:
        session.load_text(hold_deck(setting, centre), "hold.sp")

        # output common mode against cmc, outputs held at vcm
        control, outp, outn = outward_sweep(session, "vcmc", CMC_REST, *CMC_SWEEP,
                                            ("v(hcmc)", "i(vhoutp)", "i(vhoutn)"))
        inward = (outp + outn) / 2
        cmc0, gcm = balance(control, inward)
        icm = -float(inward[0])
        if not icm > 0:
            raise FitError(f"with cmc at {control[0]:.3f} V the output branch sinks {-icm * 1e6:.3g} uA")
        session.alter("vcmc", dc=cmc0)
        held, outp, outn = outward_sweep(session, "vhold", 0.0, -HOLD_STEP, HOLD_STEP, HOLD_STEP,
                                         ("v(houtp)", "i(vhoutp)", "i(vhoutn)"))
        inward = (outp + outn) / 2
        gocm = float((inward[-1] - inward[0]) / (held[-1] - held[0]))
        vhold = float(held[1])

        # cmc pin capacitance
        session.alter("vcmc", acmag=1)
        retried(session, lambda: session.ac(*AC_SWEEP))
        ccmc = admittance_fit(frequency[band], -session.vector("i(vcmc)")[band])[1]

    return Blocks(codes, dc_vb, gm, a3, ac_vb, frequency, ratios, cout, go, cin, cmc0, gcm, gocm, vhold, icm,
                  ccmc, gib, cvb)


def fitted(setting, folder):
    """vb at the codes, the block simulations and the fit, at the setting's corner."""
    codes = code_voltages(setting, folder)
    blocks = characterise(setting, folder, codes)
    result = fit(blocks)
    with open(os.path.join(folder, "ota_fit.spice"), "w") as handle:
        handle.write(f"* ota model fitted at corner {setting.corner or 'unnamed'} by python3 -m waitra.model\n")
        handle.write(result.card())
    return codes, blocks, result


# ------------------------------------------------------------------------------------------------
# Filters
# ------------------------------------------------------------------------------------------------
def transistor_trim(setting, root=ROOT):
    """The trim bench's own trim on the transistor filter: its code and corner frequency."""
    with Session(setting.folder, log="trim.log", transient_op=True) as session:
        session.load_text(bench.deck(setting, root, "trim", probes=True), "trim.sp")
        bench.start(session)
        result, (frequency, response) = bench.trimmed(bench.Fixture(session, setting.vddd))
    return result.code, measure.corner_frequency(frequency, response, bench.REFERENCE)


def model_corner(setting, osdi, code, root=ROOT):
    """fc of the model filter at one code, and vb there."""
    with Session(setting.folder, log="model_filter.log", transient_op=True) as session:
        session.command(f"osdi {osdi}")
        session.load_text(bench.deck(setting, root, "model filter", probes=True), "model_filter.sp")
        bench.start(session)
        fixture = bench.Fixture(session, setting.vddd)
        value = fixture.corner(code)
        session.op()
        vb = float(session.vector("v(xip.vb)").real[0])
    return value, vb


# ------------------------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------------------------
def model_figures(fitted_model, codes, vb):
    at = fitted_model.at(vb)
    poles = [fitted_model.at(value)["fp"] for value in np.linspace(codes[0], codes[-1], 32)]
    return [
        ("gm_model_us", f"{at['gm'] * 1e6:.3f}"),
        ("fp_model_mhz", f"{at['fp'] / 1e6:.2f}"),
        ("fp_model_min_mhz", f"{min(poles) / 1e6:.2f}"),
        ("hd3_model_dbc", f"{hd3_dbc(at['a3']):.2f}"),
        ("cout_model_ff", f"{at['cout'] * 1e15:.2f}"),
        ("go_model_ns", f"{fitted_model.go * 1e9:.3f}"),
        ("fit_gm_err_pct", f"{fitted_model.gm_error * 100:.3f}"),
        ("fit_phase_err_deg", f"{fitted_model.phase_error:.3f}"),
    ]


def run_fit(setting):
    codes, _, result = fitted(setting, setting.folder)
    figures = [("vb_code16_v", f"{codes[CENTRE_CODE]:.4f}"),
               ("gm_code16_us", f"{result.at(codes[CENTRE_CODE])['gm'] * 1e6:.3f}")]
    return figures + model_figures(result, codes, codes[CENTRE_CODE])


def run_agreement(setting, root=ROOT):
    codes, _, result = fitted(setting, setting.folder)
    osdi = compile_model(setting.folder)
    code, fc_transistor = transistor_trim(setting, root)
    fc_model, vb = model_corner(model_setting(setting, result, setting.folder), osdi, code, root)
    error = 100 * abs(fc_model - fc_transistor) / fc_transistor
    return [
        ("fc_err_pct", f"{error:.3f}"),
        ("fc_model_mhz", f"{fc_model / 1e6:.4f}"),
        ("fc_transistor_mhz", f"{fc_transistor / 1e6:.4f}"),
        ("code", f"{code:d}"),
        ("vb_model_v", f"{vb:.4f}"),
    ] + model_figures(result, codes, vb)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", action="store_true", help="block simulations and fit only")
    parser.add_argument("--root", default=ROOT, help="project root holding cells/ladder.sp and cells/waitra.sp")
    args = parser.parse_args(argv)
    name = "fit" if args.fit else "model"
    root = os.path.abspath(args.root)
    return bench.report(name, run_fit if args.fit else lambda found: run_agreement(found, root))


if __name__ == "__main__":
    sys.exit(main())
