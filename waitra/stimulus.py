# ------------------------------------------------------------------------------------------------
# stimulus.py: transmit-DAC staircase, trim register loads and mode as PWL sources
# ------------------------------------------------------------------------------------------------
"""Staircase of a sampled sine, as the transmit DAC drives the filter, and the host's loads of the
trim register and changes of the mode input for the function deck.

Sample n holds sin(2 pi f0 n / fs) from n/fs, and every step moves in a linear edge of the given
length at the start of its sample period, so each step is exactly one sample wide.
"""
import argparse
import math
import sys

RATE = 12e6
EDGE = 5e-9

# ---- trim register loads: (time of the first clock edge, code) ----
LOADS = ((60e-6, 15), (75e-6, 0), (90e-6, 31), (105e-6, 21), (125e-6, 10))
CODE_BITS     = 5
RESET_RELEASE = 12e-6        # s, rst_n rises after the 10 us supply ramp
CLOCK_PERIOD  = 100e-9       # s, three rising edges a load, high for half a period
CLOCK_EDGES   = 3
LOAD_LEAD     = 50e-9        # s, load rises before the first edge and falls with its clock
DATA_LEAD     = 100e-9       # s, d settles before the first edge
# Every register input edge is cut into pieces, each a breakpoint of its source, so that ngspice
# restarts its step at a tenth of a piece and crosses the cells' input thresholds in steps of
# 0.13 ns or less. Over one 5 ns ramp it took steps of 0.3 to 1 ns, a Newton iterate in the kit's
# models turned NaN there and the step fell to its floor ('timestep too small'). The waveform is
# the same linear ramp.
EDGE_PIECES   = 20
SUPPLY        = "vddd"
SUPPLY_RAMP   = 10e-6        # s, vddd from 0 V, as the function deck ramps it

# ---- mode input: (time the edge starts, track), at the last code loaded ----
# tracks rises with vddd and stays high until the first change
MODE_CHANGES  = ((145e-6, 0), (160e-6, 1))
FUNCTION_STOP = 180e-6       # s, end of the function deck's record


def staircase(frequency, stop, rate=RATE, edge=EDGE, amplitude=1.0, start=0.0):
    """PWL points (time, value) of the staircase from 0 to stop; zero before start."""
    if not (frequency > 0 and stop > 0 and rate > 0 and 0 < edge < 1 / rate):
        raise ValueError("staircase needs frequency, stop and rate above zero and an edge shorter "
                         "than one sample")
    points = [(0.0, 0.0)]
    level = 0.0
    count = int(math.floor(stop * rate + 1e-9))
    for index in range(count):
        time = index / rate
        value = 0.0 if time < start else amplitude * math.sin(2 * math.pi * frequency * time)
        if value != level:
            points.append((time, level))
            points.append((time + edge, value))
            level = value
    points.append((stop, level))
    return points


def pwl_card(name, plus, minus, points, other=""):
    """A SPICE voltage source card with the points, eight pairs a line, after any other values."""
    pairs = [f"{time:.9e} {value:.6f}" for time, value in points]
    lines = [" ".join(part for part in (name, plus, minus, other, "pwl(") if part)]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def ramp(start, rising, edge=EDGE, pieces=EDGE_PIECES, supply=SUPPLY):
    """PWL points (time, level) of one input edge from start, the levels as expressions of supply."""
    def level(fraction):
        share = fraction if rising else 1 - fraction
        return "0" if share == 0 else f"{{{supply}}}" if share == 1 else f"{{{supply}*{share:.4f}}}"
    return [(start + edge * step / pieces, level(step / pieces)) for step in range(pieces + 1)]


def logic_points(changes, edge=EDGE, pieces=EDGE_PIECES, supply=SUPPLY, rise=None):
    """PWL points of a logic input that starts low, or rises with the supply from 0 to rise and
    starts high, and takes each (time, high) in turn; a change to the level that the input
    already holds adds no edge."""
    points, high = [(0.0, "0")], False
    if rise:
        points, high = points + [(rise, f"{{{supply}}}")], True
    for start, target in sorted(changes):
        if bool(target) == high:
            continue
        if start <= points[-1][0]:
            raise ValueError(f"an edge at {start * 1e6:.4f} us starts before the last one ended")
        points.append((start, points[-1][1]))
        points += ramp(start, bool(target), edge, pieces, supply)[1:]
        high = bool(target)
    return points


def source_card(name, node, points):
    """A PWL card of logic points, six pairs a line."""
    pairs = [f"{time:.9e} {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("] + ["+ " + " ".join(pairs[first:first + 6])
                                        for first in range(0, len(pairs), 6)] + ["+ )"]
    return "\n".join(lines)


def register_sources(loads=LOADS, edge=EDGE, pieces=EDGE_PIECES, supply=SUPPLY):
    """Reset, clock, load and d sources of the trim register: rst_n rises once, and each code is
    set on d ahead of a burst of clock edges with load high over the first."""
    clock, load = [], []
    bits = [[] for _ in range(CODE_BITS)]
    for start, code in loads:
        if not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"code {code} does not fit {CODE_BITS} bits")
        for count in range(CLOCK_EDGES):
            clock += [(start + count * CLOCK_PERIOD, 1), (start + (count + 0.5) * CLOCK_PERIOD, 0)]
        load += [(start - LOAD_LEAD, 1), (start + 0.5 * CLOCK_PERIOD, 0)]
        for bit in range(CODE_BITS):
            bits[bit].append((start - DATA_LEAD, code >> bit & 1))
    cards = [("vrst", "rsts", [(RESET_RELEASE, 1)]), ("vclk", "clks", clock), ("vload", "loads", load)]
    cards += [(f"vr{bit}", f"rs{bit}", bits[bit]) for bit in range(CODE_BITS)]
    text = [source_card(name, node, logic_points(changes, edge, pieces, supply)) for name, node, changes in cards]
    return "\n".join(text) + "\n"


def mode_source(changes=MODE_CHANGES, edge=EDGE, pieces=EDGE_PIECES, supply=SUPPLY):
    """The host's mode source on tracks: up with vddd, then each (time, track) with the register's
    edges."""
    return source_card("vtrack", "tracks", logic_points(changes, edge, pieces, supply, rise=SUPPLY_RAMP)) + "\n"


def function_sources():
    """Every host source of the function deck: the trim register's inputs and the mode."""
    return register_sources() + mode_source()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--register", action="store_true",
                        help="write the trim register's loads and the mode changes of the function deck "
                             "in place of a staircase")
    parser.add_argument("--frequency", type=float, help="tone in Hz")
    parser.add_argument("--stop", type=float, help="end of the record in s")
    parser.add_argument("--amplitude", type=float, default=1.0, help="peak in V")
    parser.add_argument("--name", default="vsig")
    parser.add_argument("--node", default="sig")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m waitra.stimulus"] + (argv if argv is not None else sys.argv[1:]))
    if args.register:
        what, body = "trim register loads and mode changes", function_sources()
    else:
        if args.frequency is None or args.stop is None:
            parser.error("a staircase needs --frequency and --stop")
        what = "staircase"
        body = pwl_card(args.name, args.node, "0", staircase(args.frequency, args.stop, amplitude=args.amplitude))
    with open(args.out, "w") as handle:
        handle.write("* ----------------------------------------------------------------------\n")
        handle.write(f"* {args.out.split('/')[-1]}: {what}, generated by {command}\n")
        handle.write("* ----------------------------------------------------------------------\n")
        handle.write(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
