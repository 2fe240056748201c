# ------------------------------------------------------------------------------------------------
# logic.py: Icarus bench of the trim register
# ------------------------------------------------------------------------------------------------
"""Compiles the trim register with its testbench in Icarus Verilog, runs it in $SIGNOFF_DIR and
prints `failures = N`. Any step that cannot run or be read prints nothing and exits 1."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/trim_reg.sv", "rtl/trim_reg_tb.sv")
TOP = "trim_reg_tb"
LOG = "logic.log"

# 2 checks with the clock stopped, then 4 a cycle over 2088 cycles (88 directed, 2000 random)
EXPECTED_CHECKS = 8354

SUMMARY = re.compile(r"trim_reg_tb: (\d+) failures? in (\d+) checks")
FAILURE = re.compile(r"trim_reg_tb: FAIL\b")


class LogicError(RuntimeError):
    """The bench cannot run, or its output cannot be read."""


# ------------------------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------------------------
def parse(text, expected_checks=EXPECTED_CHECKS):
    """Failures from the testbench's output: exactly one summary line, at least expected_checks
    checks, and one FAIL line for every failure counted."""
    lines = [line.strip() for line in text.splitlines()]
    summaries = [SUMMARY.fullmatch(line) for line in lines if line.startswith("trim_reg_tb:")
                 and not FAILURE.match(line)]
    if not summaries:
        raise LogicError("the testbench printed no summary line")
    if len(summaries) > 1:
        raise LogicError(f"the testbench printed {len(summaries)} summary lines, not one")
    if summaries[0] is None:
        raise LogicError("the testbench's summary line cannot be read")
    failures, checks = (int(group) for group in summaries[0].groups())
    if checks < expected_checks:
        raise LogicError(f"the testbench made {checks} checks, fewer than the {expected_checks} "
                         f"that it holds: it stopped early")
    listed = sum(1 for line in lines if FAILURE.match(line))
    if listed != failures:
        raise LogicError(f"the summary counts {failures} failures but {listed} were printed")
    return failures


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def step(command, log, folder):
    """Run one tool with its output appended to the log; returns its standard output."""
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    log.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr
              + f"exit status {result.returncode}\n\n")
    log.flush()
    if result.returncode != 0:
        raise LogicError(f"{os.path.basename(command[0])} exited with status {result.returncode} "
                         f"(log {log.name})")
    return result.stdout


def run(folder, root=ROOT, expected_checks=EXPECTED_CHECKS):
    """Compile and simulate in folder; returns the number of failures."""
    compiler, simulator = tool("iverilog"), tool("vvp")
    sources = [os.path.join(root, source) for source in SOURCES]
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"the source {path} is missing")

    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, TOP + ".vvp")
    if os.path.exists(image):
        os.remove(image)
    with open(os.path.join(folder, LOG), "w") as log:
        step([compiler, "-g2012", "-Wall", "-s", TOP, "-o", image] + sources, log, folder)
        output = step([simulator, "-n", image], log, folder)
    return parse(output, expected_checks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=ROOT, help="project root holding rtl/")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set")
        failures = run(os.path.abspath(folder), os.path.abspath(args.root))
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
