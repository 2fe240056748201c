# ------------------------------------------------------------------------------------------------
# draw.py: rows of kit devices with channel routing, in Magic
# ------------------------------------------------------------------------------------------------
"""Draws cells/NAME.sp from the kit's Magic device generators into build/layout/NAME.gds."""
import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import floorplan  # noqa: E402

MAGIC_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic")
MAGICRC = os.path.join(MAGIC_TECH, "ihp-sg13g2.magicrc")

# ------------------------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------------------------
GRID          = 0.005
WIRE          = 0.20       # Metal2 drops, Metal3 tracks, via areas
SUPPLY_WIRE   = 0.60       # supply tracks and spines
CAP_END       = 0.15       # wire past a via centre
TRACK_PITCH   = 0.50
TRACK_MIN     = 1.00       # shortest track, for the Metal3 area rule
SPINE_PITCH   = 0.50
DROP_CLEAR    = 0.45       # centre to centre of two drops
CELL_GAP      = 2.50       # between device bounding boxes, wells included
CHANNEL_EDGE  = 1.00       # row top to first track, last track to next row
PATCH         = 0.34       # Metal1 pad under a via on a narrow contact
SEGMENT_MAX   = 50.0       # longest straight rppd segment
LEFT_MARGIN   = 3.00

VIA_STACK     = {"via4": 0.0, "via3": 0.6, "via2": 1.2}   # offsets of a Metal5 to Metal2 staircase


class DrawError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{snap(value):.3f}"


# ------------------------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nets: list
    values: dict

    def size(self, key, default=None):
        if key not in self.values:
            if default is None:
                raise DrawError(f"{self.name} has no {key}")
            return default
        value = number(self.values[key])
        return round(value * 1e6, 6) if key in ("w", "l") else value


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise DrawError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_subcircuits(path):
    if not os.path.exists(path):
        raise DrawError(f"{path} is missing")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:] if "=" not in w],
                                                             "elements": []})
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            nets = [w.lower() for w in words[1:] if "=" not in w]
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            current["elements"].append((words[0].lower(), nets[-1], nets[:-1], values))
        elif current is not None:
            raise DrawError(f"{path}: no drawing for the element {words[0]}")
    return circuits


KIT = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")


def flatten(circuits, top):
    """Devices of top with inner subcircuits expanded; inner nets and names joined by a dot."""
    if top not in circuits:
        raise DrawError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, mapping):
        for element, model, nets, values in circuits[name]["elements"]:
            outer = [mapping.get(net) or prefix + net for net in nets]
            if model in KIT:
                if number(values.get("m", "1")) != 1:
                    raise DrawError(f"{prefix}{element}: m = {values['m']} is not drawn; repeat the instance")
                devices.append(Device(prefix + element, model, outer, values))
            elif model in circuits:
                inner = circuits[model]["ports"]
                if len(inner) != len(outer):
                    raise DrawError(f"{prefix}{element}: {len(outer)} nodes for {model}")
                walk(model, prefix + element + ".", dict(zip(inner, outer)) | {"0": "0"})
            else:
                raise DrawError(f"{prefix}{element}: {model} is neither a kit device nor a subcircuit")

    ports = circuits[top]["ports"]
    walk(top, "", {port: port for port in ports})
    return ports, devices


# ------------------------------------------------------------------------------------------------
# Groups: what one generated cell holds
# ------------------------------------------------------------------------------------------------
@dataclass
class Finger:
    device: object          # Device, or None for a dummy
    flip: int               # 0: source left, 1: drain left
    net: str = ""           # the dummy's one net


@dataclass
class Group:
    name: str
    kind: str               # mos, rppd, cap
    devices: list
    fingers: list = field(default_factory=list)
    model: str = ""
    width: float = 0.0
    length: float = 0.0
    body: str = ""
    segments: int = 0
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    ends: tuple = ()
    unit: str = ""


def single_fingers(device):
    return [Finger(device, index % 2) for index in range(int(device.size("ng", 1)))]


def interleave(counts):
    """A mirrored order of drain units, so each device's centroid is the group's."""
    halves = {name: count // 2 for name, count in counts.items()}
    first = []
    while any(halves.values()):
        for name in counts:
            if halves[name]:
                first.append(name)
                halves[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    return first + middle + first[::-1]


def mos_group(name, devices, substrate, order=None, dummies=False, ends=False, centroid=False):
    """Devices sharing one diffusion, in drain units (source, drain, source) on one source net.

    A device with an odd finger count has its fingers halved, or with ends, up to two such
    devices give their odd finger to an end of the row instead, which keeps long fingers whole.
    With centroid, fingers are split until every device has an even count of units (ABBA).
    """
    if len(devices) == 1 and order is None and not dummies:
        device = devices[0]
        return finish_mos(Group(name, "mos", devices, single_fingers(device)), substrate)
    sources = {device.nets[2] for device in devices}
    fingers_of = {device.name: int(device.size("ng", 1)) for device in devices}
    odd = [name for name, count in fingers_of.items() if count % 2]
    ends = ends and not order and not centroid and 0 < len(odd) <= 2
    split = 1 if ends else next(factor for factor in (1, 2, 4, 8) if all(
        count * factor % (4 if centroid else 2) == 0 for count in fingers_of.values()))
    widths = {snap(device.size("w") / (fingers_of[device.name] * split)) for device in devices}
    if len(sources) != 1 or len(widths) != 1 or len({(d.model, d.size("l"), d.nets[3]) for d in devices}) != 1:
        return None
    by_name = {device.name: device for device in devices}
    counts = {device.name: fingers_of[device.name] * split // 2 for device in devices}
    if order:
        units = list(order)
        if any(units.count(key) != counts[key] for key in counts):
            return None
    else:
        units = interleave(counts)
    source = sources.pop()
    fingers = [Finger(None, 0, source)] if dummies else []
    if ends:
        fingers.append(Finger(by_name[odd[0]], 1))
        units = units[::-1]
    for unit in units:
        fingers += [Finger(by_name[unit], 0), Finger(by_name[unit], 1)]
    if ends and len(odd) == 2:
        fingers.append(Finger(by_name[odd[1]], 0))
    if dummies:
        fingers.append(Finger(None, 0, source))
    return finish_mos(Group(name, "mos", devices, fingers, width=widths.pop()), substrate)


def finish_mos(group, substrate):
    first = group.devices[0]
    group.model = first.model
    group.length = first.size("l")
    group.body = first.nets[3]
    if not group.width:
        group.width = snap(first.size("w") / first.size("ng", 1))
    if group.model == "sg13_hv_nmos" and group.body != substrate:
        raise DrawError(f"{first.name}: an nMOS body on {group.body} needs an isolated well, which this script does not draw")
    strip_nets(group)
    return group


def strip_nets(group):
    """Net of every strip, left to right; a strip that two fingers share must agree."""
    strips = [None] * (len(group.fingers) + 1)
    for index, finger in enumerate(group.fingers):
        if finger.device is None:
            left = right = finger.net
        else:
            source, drain = finger.device.nets[2], finger.device.nets[0]
            left, right = (source, drain) if finger.flip == 0 else (drain, source)
        for at, net in ((index, left), (index + 1, right)):
            if strips[at] not in (None, net):
                raise DrawError(f"group {group.name}: strip {at} would join {strips[at]} and {net}")
            strips[at] = net
    group.strips = strips
    group.gates = [finger.net if finger.device is None else finger.device.nets[1] for finger in group.fingers]
    return strips


def cap_group(device):
    return Group(device.name, "cap", [device], width=device.size("w"), length=device.size("l"))


def rppd_chains(members, devices, ports, substrate):
    """Series strings of rppd among members, each drawn as one array of equal straight segments."""
    for device in members:
        if device.nets[2] != substrate:
            raise DrawError(f"{device.name}: the rppd body must be the substrate net {substrate}")
        if device.size("b", 0) != 0:
            raise DrawError(f"{device.name}: a bent rppd (b > 0) is not drawn; write it as straight segments")
    uses = {}
    for device in devices:
        ends = device.nets[:2] if device.model in ("rppd", "cap_cmim") else device.nets
        for net in ends:
            uses.setdefault(net, []).append(device)
    names = {device.name for device in members}

    def inner(net, device):
        users = uses.get(net, [])
        return (net not in ports and len(users) == 2 and all(user.name in names for user in users)
                and all(user.model == "rppd" for user in users)
                and math.isclose(users[0].size("w"), users[1].size("w"))
                and math.isclose(users[0].size("l"), users[1].size("l")))

    left, groups = list(members), []
    while left:
        start = next((d for d in left if not all(inner(net, d) for net in d.nets[:2])), left[0])
        outer = next((net for net in start.nets[:2] if not inner(net, start)), start.nets[0])
        chain, ends, device, net = [], [], start, outer
        while device is not None and device in left:
            left.remove(device)
            far = device.nets[1] if device.nets[0] == net else device.nets[0]
            chain.append(device)
            ends.append((net, far))
            net = far
            device = next((user for user in uses.get(far, []) if user is not device and user in left), None) \
                if inner(far, chain[-1]) else None
        length = chain[0].size("l")
        split = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
        group = Group("_".join(d.name for d in chain), "rppd", chain, width=chain[0].size("w"),
                      length=length / split, segments=split * len(chain))
        group.ends = (ends[0][0], ends[-1][1])
        groups.append(group)
    return groups


def build_groups(devices, plan, ports, substrate):
    """Rows of groups from the placement table; every device lands in exactly one group."""
    by_name = {device.name: device for device in devices}
    placed, rows = set(), []

    def matching(pattern):
        found = [name for name in by_name if fnmatch.fnmatchcase(name, pattern)]
        if not found:
            print(f"note: the table names {pattern}, which the netlist does not hold")
        return found

    for row in plan:
        groups = []
        for entry in row:
            spec = entry if isinstance(entry, dict) else {"devices": [entry]}
            names = [name for pattern in spec["devices"] for name in matching(pattern)]
            members = [by_name[name] for name in dict.fromkeys(names) if name not in placed]
            if not members:
                continue
            resistors = [d for d in members if d.model == "rppd"]
            groups += rppd_chains(resistors, devices, ports, substrate) if resistors else []
            groups += [cap_group(d) for d in members if d.model == "cap_cmim"]
            transistors = [d for d in members if d.model not in ("rppd", "cap_cmim")]
            if isinstance(entry, dict) and (len(transistors) > 1 or spec.get("order") or spec.get("dummies")):
                group = mos_group("_".join(d.name for d in transistors), transistors, substrate,
                                  spec.get("order"), spec.get("dummies", False), spec.get("ends", False),
                                  spec.get("centroid", False))
                if group is None:
                    print(f"note: {', '.join(d.name for d in transistors)} no longer share a diffusion; "
                          "each is drawn on its own")
                    groups += [mos_group(d.name, [d], substrate) for d in transistors]
                else:
                    groups.append(group)
            else:
                groups += [mos_group(d.name, [d], substrate) for d in transistors]
            placed.update(device.name for device in members)
        rows.append(groups)
    rest = [device for device in devices if device.name not in placed]
    for device in rest:
        print(f"note: {device.name} is not in the placement table; it is appended to the last row")
        if device.model == "rppd":
            rows[-1] += rppd_chains([device], devices, ports, substrate)
        else:
            rows[-1].append(cap_group(device) if device.model == "cap_cmim" else mos_group(device.name, [device], substrate))
    drawn = [device.name for row in rows for group in row for device in group.devices]
    if sorted(drawn) != sorted(by_name):
        raise DrawError("the rows do not hold every device exactly once")
    return rows


# ------------------------------------------------------------------------------------------------
# Generated cells and their geometry
# ------------------------------------------------------------------------------------------------
def generator_call(group):
    if group.kind == "mos":
        params = (f"w {group.width} l {group.length} nf {len(group.fingers)} m 1 guard 1 topc 1 botc 1 "
                  "viasrc 0 viadrn 0 viagate 0 doports 1")
        return group.model, params
    if group.kind == "rppd":
        return "rppd", f"w {group.width} l {snap(group.length)} nx {group.segments} m 1 guard 1 bar 0 vias 0 doports 1"
    return "cap_cmim", f"w {group.width} l {group.length} doports 1"


def read_mag(path):
    scale = 0.01
    layers, labels, layer = {}, [], None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "magscale":
                scale = 0.01 * int(words[1]) / int(words[2])
            elif words[0] == "<<":
                layer = words[1]
            elif words[0] == "rect" and layer not in ("checkpaint",):
                layers.setdefault(layer, []).append(tuple(int(v) * scale for v in words[1:5]))
            elif words[0] == "rlabel":
                labels.append((words[-1], words[1], int(words[2]) * scale, int(words[3]) * scale))
    return layers, labels


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


@dataclass
class Terminal:
    x: float
    y: float
    net: str
    via: str = "via1"       # the via that the drop starts on; "" when drawn with the cell
    jog: float = 0.0        # Metal2 run sideways before the drop rises


@dataclass
class Cell:
    group: Group
    unit: str
    box: tuple
    terminals: list
    paint: list              # (layer, x1, y1, x2, y2) relative to the cell
    origin: tuple = (0.0, 0.0)


def free_x(candidates, taken):
    for x in candidates:
        if all(abs(x - other) >= DROP_CLEAR for other in taken):
            return x
    raise DrawError(f"no free place for a drop on the guard ring among {taken}")


def ring_tap(layers, contact, net, taken, paint):
    """A via on the guard ring's top left corner, or else on its top side, clear of every drop."""
    rects = layers.get(contact, [])
    tops = [r for r in rects if (r[2] - r[0]) > (r[3] - r[1])]
    sides = [r for r in rects if (r[2] - r[0]) < (r[3] - r[1])]
    if not tops or not sides:
        raise DrawError(f"no {contact} guard ring found")
    top, left = max(tops, key=lambda r: r[1]), min(sides, key=lambda r: r[0])
    corner = (snap((left[0] + left[2]) / 2), snap((top[1] + top[3]) / 2))
    steps = int((top[2] - top[0] - 0.4) / 0.05)
    x = free_x([corner[0]] + [snap(top[0] + 0.2 + 0.05 * k) for k in range(steps)], taken)
    y = corner[1] if x == corner[0] else snap(top[1] + PATCH / 2)
    if x == corner[0]:
        paint.append(("metal1", x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2))
    else:
        paint.append(("metal1", x - PATCH / 2, top[1], x + PATCH / 2, top[1] + PATCH))
    return Terminal(x, y, net)


def mos_cell(group, unit, layers):
    contact = "hvndiffc" if group.model == "sg13_hv_nmos" else "hvpdiffc"
    strips = sorted(layers.get(contact, []), key=lambda r: r[0])
    diffusion_top = max(r[3] for r in strips)
    pads = sorted((r for r in layers.get("polycont", []) if r[1] > diffusion_top), key=lambda r: r[0])
    if len(strips) != len(group.strips) or len(pads) != len(group.fingers):
        raise DrawError(f"{unit}: the generator drew {len(strips)} strips and {len(pads)} gate contacts, "
                        f"not {len(group.strips)} and {len(group.fingers)}")
    terminals, paint = [], []
    for rect, net in zip(strips, group.strips):
        x = snap((rect[0] + rect[2]) / 2)
        y = snap(rect[3] - 0.25) if rect[3] - rect[1] > 0.5 else snap((rect[1] + rect[3]) / 2)
        paint.append(("metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2))
        terminals.append(Terminal(x, y, net))

    # The generator's gate pad is one contact high on long gates, too low for a via.
    for rect, net in zip(pads, group.gates):
        x, y = snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2)
        paint.append(("metal1", x - 0.2, y - 0.105, x + 0.2, y + 0.105))
        terminals.append(Terminal(x, y, net))
    ring = "hvpsubdiffcont" if group.model == "sg13_hv_nmos" else "hvnsubdiffcont"
    terminals.append(ring_tap(layers, ring, group.body, [t.x for t in terminals], paint))
    return terminals, paint


def rppd_cell(group, unit, layers, labels, substrate):
    heads = {}
    for text, layer, x, y in labels:
        match = re.fullmatch(r"R([12])(?:_(\d+))?", text)
        if match:
            rect = next(r for r in layers["polycont"] if r[0] <= x <= r[2] and r[1] <= y <= r[3])
            heads[(int(match[2] or 0), "top" if match[1] == "1" else "bottom")] = rect
    count = group.segments
    if len(heads) != 2 * count:
        raise DrawError(f"{unit}: {len(heads) // 2} segments found, not {count}")
    paint = []

    def pad(rect):
        middle = (rect[1] + rect[3]) / 2
        return (rect[0] - 0.05, middle - PATCH / 2, rect[2] + 0.05, middle + PATCH / 2)

    for index in range(count):
        for end in ("top", "bottom"):
            paint.append(("metal1", *pad(heads[(index, end)])))
    for index in range(count - 1):
        end = "bottom" if index % 2 == 0 else "top"
        left, right = pad(heads[(index, end)]), pad(heads[(index + 1, end)])
        paint.append(("metal1", left[0], left[1], right[2], left[3]))

    def centre(rect):
        return snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2)

    first = Terminal(*centre(heads[(0, "top")]), group.ends[0])
    last_end = "top" if count % 2 == 0 else "bottom"
    last = Terminal(*centre(heads[(count - 1, last_end)]), group.ends[1])

    # A bottom end rises beside its segment, clear of the top end's drop.
    if last_end == "bottom":
        head = heads[(count - 1, "bottom")]
        pitch = centre(heads[(1, "top")])[0] - first.x if count > 1 else head[2] - head[0] + 0.6
        last.jog = snap(pitch / 2)
    terminals = [first, last]
    terminals.append(ring_tap(layers, "psubdiffcont", substrate, [first.x, last.x + last.jog], paint))
    return terminals, paint


def cap_cell(group, unit, layers):
    plate = bounds(layers["metal5"])
    top_plate = bounds(layers["mimcapcontact"])
    device = group.devices[0]
    paint, terminals = [], []

    # bottom plate: Metal5 down to Metal2
    x, y = plate[0] + 1.0, plate[3] - 0.6
    paint += stack(x, y)
    terminals.append(Terminal(snap(x + VIA_STACK["via2"]), snap(y), device.nets[1], via=""))

    # top plate: TopMetal1 out past the plate, then down to Metal2
    x = snap((plate[0] + plate[2]) / 2 + 2.0)
    y = snap(plate[3] + 2.2)
    paint.append(("metal6", x - 1.0, top_plate[3] - 1.0, x + 1.0, plate[3] + 3.0))
    paint.append(("metal5", x - 0.6, y - 0.6, x + 1.4, y + 0.6))
    paint.append(("via5", x - 0.31, y - 0.31, x + 0.31, y + 0.31))
    paint += stack(x + 1.0, y)
    terminals.append(Terminal(snap(x + 1.0 + VIA_STACK["via2"]), y, device.nets[0], via=""))
    return terminals, paint


def stack(x, y):
    """Metal5 to Metal2 in a staircase of single vias, each landing on a pad of its own."""
    half = WIRE / 2
    paint = [("metal4", x - 0.25, y - 0.25, x + 0.85, y + 0.25),
             ("metal3", x + 0.35, y - 0.25, x + 1.45, y + 0.25)]
    for via, offset in VIA_STACK.items():
        paint.append((via, x + offset - half, y - half, x + offset + half, y + half))
    return paint


# ------------------------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------------------------
def run_magic(script, folder, name, new=()):
    path = os.path.join(folder, name + ".tcl")
    with open(path, "w") as handle:
        handle.write("crashbackups stop\n")
        handle.write("if {[catch {\n" + script + "\n} problem]} { puts \"DRAW FAILED: $problem\"; quit -noprompt }\n")
        handle.write("puts \"DRAW FINISHED\"\nquit -noprompt\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log).read()
    if result.returncode != 0 or "DRAW FINISHED" not in text:
        failure = re.findall(r"DRAW FAILED: .*", text) or text.strip().splitlines()[-3:]
        raise DrawError(f"magic failed in {path}: {' '.join(failure)}; see {log}")
    bad = [line for line in text.splitlines() if re.match(r"(Error|Unrecognized|Unknown)", line)
           or (re.match(r"Cell (\S+) couldn't be read", line) and line.split()[1] not in new)]
    if bad:
        raise DrawError(f"magic reported {bad[0]!r}; see {log}")
    return text


def generate(cell, rows, folder):
    units, script = {}, []
    for row in rows:
        for group in row:
            proc, params = generator_call(group)
            key = (proc, params)
            if key not in units:
                units[key] = f"{cell}_{proc.replace('sg13_hv_', '')}_{len(units)}"
                name = units[key]
                script.append(f"load {name}\nbox values 0 0 0 0\n"
                              f"sg13g2::{proc}_draw [dict merge [sg13g2::{proc}_defaults] {{{params}}}]\n"
                              f"save {name}")
            group.unit = units[key]
    run_magic("\n".join(script), folder, "units", new=set(units.values()))
    for name in units.values():
        if not os.path.exists(os.path.join(folder, name + ".mag")):
            raise DrawError(f"magic wrote no {name}.mag")
    return units


def describe(group, folder, substrate):
    layers, labels = read_mag(os.path.join(folder, group.unit + ".mag"))
    if group.kind == "mos":
        terminals, paint = mos_cell(group, group.unit, layers)
    elif group.kind == "rppd":
        terminals, paint = rppd_cell(group, group.unit, layers, labels, substrate)
    else:
        terminals, paint = cap_cell(group, group.unit, layers)
    box = bounds([r for name, rects in layers.items() for r in rects] + [p[1:] for p in paint])
    return Cell(group, group.unit, box, terminals, paint)


# ------------------------------------------------------------------------------------------------
# Placement and routing
# ------------------------------------------------------------------------------------------------
def lanes(nets, start, pitch, supplies):
    """Centre of each net's lane from start; a supply takes two lanes, so its wide wire keeps clear."""
    centres, at = {}, start
    for net in nets:
        slots = 2 if net in supplies else 1
        centres[net] = snap(at + pitch * (slots - 1) / 2)
        at += pitch * slots
    return centres, at


def lane_order(plan):
    """Sort key of lanes: the plan's positive-side nets first, its negative-side nets last in
    mirror order, every other net between them, so no lane of one side lies beside the other's."""
    positive, negative = plan.get("sides", ([], []))
    rank = {net: index for index, net in enumerate(positive)}
    rank.update({net: len(positive) + 1 + len(negative) - index for index, net in enumerate(negative)})
    return lambda net: (rank.get(net, len(positive)), net)


def route(ports, rows, folder, plan):
    substrate, supplies = plan["substrate"], set(plan["supplies"])
    order = lane_order(plan)
    placed = [[describe(group, folder, substrate) for group in row] for row in rows]
    channels = [sorted({t.net for one in row for t in one.terminals}, key=order) for row in placed]
    reach = {}
    for index, nets in enumerate(channels):
        for net in nets:
            reach.setdefault(net, []).append(index)
    for port in ports:
        if port not in reach:
            raise DrawError(f"the port {port} reaches no device")

    def width(net):
        return SUPPLY_WIRE if net in supplies else WIRE

    spine_x, right_of_spines = lanes(sorted((net for net, where in reach.items() if len(where) > 1), key=order),
                                     LEFT_MARGIN, SPINE_PITCH, supplies)
    x_start = snap(right_of_spines + 3.0)

    tcl, wires, track_y = [], [], {}
    y = 0.0
    for index, row in enumerate(placed):

        # cells left to right, bottoms on the row's base
        x, row_top = x_start, y
        for one in row:
            one.origin = (snap(x - one.box[0]), snap(y - one.box[1]))
            tcl.append(f"getcell {one.unit} child 0 0 parent {um(one.origin[0])} {um(one.origin[1])}")
            for layer, x1, y1, x2, y2 in one.paint:
                wires.append((layer, x1 + one.origin[0], y1 + one.origin[1], x2 + one.origin[0], y2 + one.origin[1]))
            x = one.origin[0] + one.box[2] + CELL_GAP
            row_top = max(row_top, one.origin[1] + one.box[3])

        # drops on Metal2 to one Metal3 track a net in the channel above
        centres, channel_top = lanes(channels[index], row_top + CHANNEL_EDGE, TRACK_PITCH, supplies)
        track_y.update({(index, net): centre for net, centre in centres.items()})
        spans = {}
        for one in row:
            for t in one.terminals:
                tx, ty = snap(t.x + one.origin[0]), snap(t.y + one.origin[1])
                top, rise, half = centres[t.net], snap(tx + t.jog), WIRE / 2
                if t.via:
                    wires.append((t.via, tx - half, ty - half, tx + half, ty + half))
                if t.jog:
                    wires.append(("metal2", tx - CAP_END, ty - half, rise + half, ty + half))
                wires.append(("metal2", rise - half, ty - CAP_END, rise + half, top + CAP_END))
                wires.append(("via2", rise - half, top - half, rise + half, top + half))
                spans.setdefault(t.net, []).append(rise)
        for net, xs in spans.items():
            xs = xs + ([spine_x[net]] if net in spine_x else [])
            top, half = centres[net], width(net) / 2
            left = min(xs) - max(CAP_END, half)
            right = max(max(xs) + max(CAP_END, half), left + TRACK_MIN)
            wires.append(("metal3", left, top - half, right, top + half))
            if net in spine_x:
                wires.append(("via2", spine_x[net] - WIRE / 2, top - WIRE / 2, spine_x[net] + WIRE / 2, top + WIRE / 2))
        y = snap(channel_top + CHANNEL_EDGE + 1.0)

    # spines join a net's tracks in every channel that it reaches
    for net, sx in spine_x.items():
        ys = [track_y[(index, net)] for index in reach[net]]
        half = width(net) / 2
        wires.append(("metal2", sx - half, min(ys) - max(CAP_END, half), sx + half, max(ys) + max(CAP_END, half)))

    for layer, x1, y1, x2, y2 in wires:
        tcl.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}\npaint {layer}")

    # each port labelled once, on its first track
    for port in ports:
        index = reach[port][0]
        top = track_y[(index, port)]
        xs = [snap(t.x + one.origin[0] + t.jog) for one in placed[index] for t in one.terminals if t.net == port]
        x = spine_x.get(port, min(xs))
        tcl.append(f"box values {um(x - 0.1)} {um(top - 0.1)} {um(x + 0.1)} {um(top + 0.1)}\n"
                   f"label {port} c metal3\nport make")
    return tcl


def draw(cell, plan, out):
    circuits = read_subcircuits(os.path.join(ROOT, "cells", f"{cell}.sp"))
    ports, devices = flatten(circuits, cell)
    substrate = plan["substrate"]
    rows = build_groups(devices, plan["rows"], ports, substrate)
    folder = os.path.join(out, cell)
    gds = os.path.join(out, f"{cell}.gds")

    # nothing of an earlier run may stand in for this one
    os.makedirs(folder, exist_ok=True)
    for old in [os.path.join(folder, name) for name in os.listdir(folder)] + [gds]:
        if old.endswith((".mag", ".ext", ".gds")) and os.path.exists(old):
            os.remove(old)

    generate(cell, rows, folder)
    tcl = route(ports, rows, folder, plan)
    magic_gds = os.path.join(folder, f"{cell}.magic.gds")
    script = [f"load {cell}", *tcl, f"save {cell}", f"gds write {magic_gds}"]
    run_magic("\n".join(script), folder, "top", new={cell})
    if not os.path.exists(magic_gds):
        raise DrawError(f"magic wrote no {magic_gds}")
    add_extblock(magic_gds, gds, cell)
    count = sum(len(group.devices) for row in rows for group in row)
    print(f"{cell}: {count} devices in {len(rows)} rows, written to {os.path.relpath(gds, ROOT)}")
    return gds


def add_extblock(source, target, cell):
    """Magic leaves EXTBlock (111/0) out of its GDS; it covers every rppd body (PolyRes, 128/0)."""
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell)
    if top is None:
        raise DrawError(f"{source} holds no cell {cell}")
    bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    top.shapes(layout.layer(111, 0)).insert(bodies.merged())
    layout.write(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells/NAME.sp to draw")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)
    try:
        for cell in args.cells:
            if cell not in floorplan.PLANS:
                raise DrawError(f"layout/floorplan.py has no plan for {cell}")
            draw(cell, floorplan.PLANS[cell], args.out)
    except DrawError as problem:
        print(f"draw: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
