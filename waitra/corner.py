# ------------------------------------------------------------------------------------------------
# corner.py: kit header for one locked corner
# ------------------------------------------------------------------------------------------------
"""Writes the model header of a corner in the form that the sign-off run gives its benches.

Block characterisation decks include this header, so a block bench run by hand sees the same
models, temperature and supplies as the sign-off run at that corner.
"""
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "waitra.limits.toml")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name, seed=None, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise KeyError(f"no corner {name!r} in {path}")
    return corner_header(table[name], seed)


def corner_header(corner, seed=None):
    """The header of a corner given as a locked file's [[corner]] table."""
    name = corner["name"]
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    suffix = "_mismatch" if seed is not None else ""
    models = os.path.expandvars(MODELS)
    lines = [
        f"* {name}" + (f" sample {seed}" if seed is not None else ""),
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.expandvars(OSDI)
    names = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in names]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--spiceinit", metavar="DIR", help="also write DIR/.spiceinit")
    args = parser.parse_args(argv)
    try:
        text = header(args.corner, args.seed)
    except KeyError as error:
        print(error, file=sys.stderr)
        return 2
    if args.spiceinit:
        with open(os.path.join(args.spiceinit, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
