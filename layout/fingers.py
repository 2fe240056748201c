# ------------------------------------------------------------------------------------------------
# fingers.py: Magic's extracted netlist with each device's fingers merged into one instance
# ------------------------------------------------------------------------------------------------
"""Reads the netlist that `signoff extract` writes for a drawn cell (build/extracted/CELL.spice)
and writes the same netlist with the parallel fingers of each MOS device as one instance with m,
into build/layout/CELL.spice. This is the netlist that the sign-off configurations simulate.

Magic gives every gate stripe its own device, so a drawn ota holds about six times the devices
of its schematic, each with the PSP model's internal nodes, and the whole filter's Newton run
fails from a cold start. Fingers with the same model, gate, bulk, w, l and the same pair of
source and drain nets are one device electrically:

    I(m fingers) = m I(one finger)                       channel current, same bias
    as = sum(as_i) / m,  ps = sum(ps_i) / m   (each net)  junctions linear in area and perimeter
    sigma(delvto) = A / sqrt(m w l)                       the kit's mismatch, the fingers' mean

Source and drain areas are summed per net, since alternate fingers swap source and drain.
Every capacitor, resistor and other line is kept as Magic wrote it."""
import argparse
import os
import sys
from collections import OrderedDict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from waitra.ngspice import spice_number  # noqa: E402
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")


class FingerError(Exception):
    pass


def value(text):
    """A device parameter as a number; one that is no SPICE number fails."""
    number = spice_number(text)
    if number is None:
        raise FingerError(f"{text!r} is no number")
    return number


def joined(lines):
    """Lines with SPICE continuations (+) folded into the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def merge(text):
    """The netlist with MOS fingers merged; returns (text, fingers read, devices written)."""
    out, groups, fingers, devices = [], OrderedDict(), 0, 0
    for line in joined(text.splitlines(keepends=True)):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS:
            if words and words[0].lower() == ".ends":
                out += [device(key, group) for key, group in groups.items()]
                devices += len(groups)
                groups.clear()
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = OrderedDict()
        for word in words[6:]:
            if "=" not in word:
                raise FingerError(f"unparsed word {word!r} in: {line.strip()}")
            key, _, val = word.partition("=")
            params[key.lower()] = val
        if "m" in params or "ng" in params:
            raise FingerError(f"{name} already carries m or ng: {line.strip()}")
        missing = [key for key in ("w", "l") + AREAS if key not in params]
        if missing:
            raise FingerError(f"{name} has no {', '.join(missing)}: {line.strip()}")
        rest = tuple((key, val) for key, val in params.items() if key not in AREAS)
        key = (model, g, b, tuple(sorted((d, s))), rest)
        group = groups.setdefault(key, {"name": name, "m": 0, "area": {}, "perim": {}, "order": (d, s)})
        group["m"] += 1
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perim"][net] = group["perim"].get(net, 0.0) + value(params[perim])
        fingers += 1
    if groups:
        raise FingerError("devices after the last .ends")
    return "".join(out), fingers, devices


def device(key, group):
    """One instance line for a merged group: XM<first finger's name>."""
    model, g, b, _, rest = key
    d, s = group["order"]
    m = group["m"]
    if d == s:            # dummies and shorted devices: one net on both sides, split evenly
        ad = as_ = group["area"][d] / 2 / m
        pd = ps = group["perim"][d] / 2 / m
    else:
        ad, as_ = group["area"][d] / m, group["area"][s] / m
        pd, ps = group["perim"][d] / m, group["perim"][s] / m
    words = [f"XM{group['name'][1:]}", d, g, s, b, model]
    words += [f"{key}={val}" for key, val in rest]
    words += [f"ad={ad:.6g}", f"pd={pd:.6g}", f"as={as_:.6g}", f"ps={ps:.6g}", f"m={m}"]
    return " ".join(words) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for cell in args.cells:
        source = os.path.join(args.source, f"{cell}.spice")
        if not os.path.isfile(source):
            print(f"fingers: no extracted netlist {source}", file=sys.stderr)
            return 1
        with open(source) as handle:
            text = handle.read()
        try:
            merged, fingers, devices = merge(text)
        except FingerError as error:
            print(f"fingers: {source}: {error}", file=sys.stderr)
            return 1
        if not fingers:
            print(f"fingers: {source} holds no MOS device", file=sys.stderr)
            return 1
        target = os.path.join(args.out, f"{cell}.spice")
        with open(target, "w") as handle:
            handle.write(f"* generated by layout/fingers.py from {os.path.relpath(source, ROOT)}: "
                         f"{fingers} fingers as {devices} devices\n")
            handle.write(merged)
        print(f"{cell}: {fingers} fingers as {devices} devices -> {os.path.relpath(target, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
