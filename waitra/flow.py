# ------------------------------------------------------------------------------------------------
# flow.py: OpenROAD flow and timing of the trim register
# ------------------------------------------------------------------------------------------------
"""Runs the kit's stock OpenROAD flow on the trim register in $SIGNOFF_DIR, times the routed design
at the slow and fast Liberty corners with a 5 % derate and prints setup_slack_ns, hold_slack_ns and
violations. Any step that fails or cannot be read prints nothing and exits 1."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "trim_reg"
PLATFORM = "ihp-sg13g2"
SEED = 42
CORES = 2

# what the flow needs, copied from the repository into the run folder
COPIED = ("rtl/trim_reg.sv", "flow/config.mk", "flow/trim_reg.sdc", "flow/make_tracks.tcl",
          "flow/fastroute.tcl", "flow/fill.tcl", "flow/timing.tcl")
TOOLS = ("make", "yosys", "openroad", "klayout")

KIT_LIB = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")

# (corner, Liberty, path delay, figure, the reset check that must have been timed)
CORNERS = (
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "max", "setup_slack_ns", "recovery check"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "min", "hold_slack_ns", "removal check"),
)

WORST = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)")
VIOLATION = re.compile(r"violation type:")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
WARNING = re.compile(r"^\s*(\[?WARNING|Warning|\[?ERROR|Error)\b", re.MULTILINE)


class FlowError(RuntimeError):
    """A step of the flow failed, or a report is missing or cannot be read."""


# ------------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------------
def section(text, title):
    """The lines of a timing log between '---- title' and the next '----' title."""
    match = re.search(rf"^---- {re.escape(title)}\n(.*?)(?=^---- |\Z)", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError(f"the timing log has no section '{title}'")
    return match.group(1)


def timing_slack(text, delay, reset_check):
    """Worst slack in ns of one corner's timing log (timing.tcl) for path delay max or min.

    The log must hold no warning or error, an empty check_setup section, a timed reset path of
    the given check type and the worst slack line."""
    warning = WARNING.search(text)
    if warning:
        line = text[warning.start():].strip().splitlines()[0]
        raise FlowError(f"the timing log holds a warning or error: {line}")
    problems = section(text, "check_setup").strip()
    if problems:
        raise FlowError(f"check_setup reports {problems.splitlines()[0]}")
    reset = section(text, "reset paths")
    if reset_check not in reset:
        raise FlowError(f"no {reset_check} on the rst_n paths was timed")
    reset_slacks = [float(value) for value in SLACK.findall(reset)]
    if not reset_slacks:
        raise FlowError("the rst_n path report has no slack")
    worst = WORST.findall(section(text, "worst slack"))
    if len(worst) != 1 or worst[0][0] != delay:
        raise FlowError(f"the timing log has no single 'worst slack {delay}' line")
    return min([float(worst[0][1])] + reset_slacks)


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree
    with the count of its last iteration in the route log."""
    if report is None:
        raise FlowError("the detailed router wrote no DRC report")
    counted = len(VIOLATION.findall(report))
    iterations = ROUTER_COUNT.findall(log)
    if not iterations:
        raise FlowError("the route log gives no violation count")
    if int(iterations[-1]) != counted:
        raise FlowError(f"the DRC report lists {counted} violations, the router's last iteration "
                        f"{iterations[-1]}")
    return counted


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


# ------------------------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------------------------
def environment():
    """FLOW_HOME, PDK_ROOT and the tools that the flow calls."""
    found = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name, "")
        if not value or not os.path.isdir(value):
            raise FlowError(f"{name} is not set to a folder")
        found[name] = os.path.abspath(value)
    if not os.path.isfile(os.path.join(found["FLOW_HOME"], "Makefile")):
        raise FlowError(f"FLOW_HOME {found['FLOW_HOME']} holds no Makefile")
    for name in TOOLS:
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")
    return found


def run_logged(command, log_path, folder, extra=None):
    env = dict(os.environ, **(extra or {}))
    with open(log_path, "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{os.path.basename(command[0])} exited with status {result.returncode} "
                        f"(log {log_path})")


def copy_design(root, folder):
    """The RTL and the flow's files under folder/design, as they lie in the repository."""
    design = os.path.join(folder, "design")
    if os.path.exists(design):
        shutil.rmtree(design)
    for name in COPIED:
        source = os.path.join(root, name)
        if not os.path.isfile(source):
            raise FlowError(f"{source} is missing")
        target = os.path.join(design, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copyfile(source, target)
    return design


def run(folder, root=ROOT):
    """Flow, timing at both corners and the router's violations; returns the figures."""
    found = environment()
    os.makedirs(folder, exist_ok=True)
    design = copy_design(root, folder)
    work = os.path.join(folder, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)

    # ---- stock flow ----
    run_logged(["make", "-f", os.path.join(found["FLOW_HOME"], "Makefile"),
                f"DESIGN_CONFIG={os.path.join(design, 'flow', 'config.mk')}",
                f"WORK_HOME={work}", f"OR_SEED={SEED}", f"NUM_CORES={CORES}", "finish"],
               os.path.join(folder, "flow.log"), folder)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    odb, spef = os.path.join(results, "6_final.odb"), os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        if not os.path.isfile(path):
            raise FlowError(f"the flow wrote no {path}")

    # ---- timing, one corner a session ----
    figures = []
    for corner, liberty, delay, figure, reset_check in CORNERS:
        library = os.path.join(found["PDK_ROOT"], KIT_LIB, liberty)
        if not os.path.isfile(library):
            raise FlowError(f"the {corner} Liberty {library} is missing")
        log_path = os.path.join(folder, f"timing_{corner}.log")
        run_logged(["openroad", "-no_init", "-no_splash", "-exit",
                    os.path.join(design, "flow", "timing.tcl")], log_path, folder,
                   {"TIMING_LIB": library, "TIMING_ODB": odb, "TIMING_SPEF": spef,
                    "TIMING_SDC": os.path.join(design, "flow", "trim_reg.sdc"),
                    "TIMING_DELAY": delay})
        slack = timing_slack(read(log_path), delay, reset_check)
        figures.append((figure, f"{slack:.4f}"))

    # ---- routing ----
    report_path = os.path.join(reports, "5_route_drc.rpt")
    report = read(report_path) if os.path.isfile(report_path) else None
    violations = route_violations(report, read(os.path.join(logs, "5_2_route.log")))
    figures.append(("violations", f"{violations:d}"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=ROOT, help="project root holding rtl/ and flow/")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise FlowError("SIGNOFF_DIR is not set")
        figures = run(os.path.abspath(folder), os.path.abspath(args.root))
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
