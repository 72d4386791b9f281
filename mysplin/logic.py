"""Logic testbench of the controller and the real-number model"""

import os
import re
import subprocess
import sys

SOURCES = ["rtl/mysplin_rnm.sv", "rtl/mysplin_model.sv", "rtl/mysplin_ctrl.sv", "benches/logic_tb.sv"]
GROUPS = ["reset", "sweep", "over_range", "map_change", "mid_reset", "release"]
TOTALS = ["checks", "failures", "unknown_outputs"]

GROUP_START = re.compile(r"group (\w+)$")
GROUP_END = re.compile(r"group (\w+) checks (\d+) failed (\d+)$")
TOTAL = re.compile(r"(\w+) = (\d+)$")
KNOWN = [
    re.compile(r"mysplin_model: ideal, no parameter file$"),
    re.compile(r"mysplin_model: parameters from \S+, seed -?\d+$"),
    re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+\w+\)$"),
    re.compile(r"VCD info: dumpfile \S+ opened for output\.$"),
]


def parse(text):
    """Failures, unknown outputs and checks of one bench log; anything unexpected raises"""
    totals = {}
    groups = {}
    fail_lines = 0
    unknown_lines = 0
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if done:
            if KNOWN[2].match(line):
                continue
            raise ValueError(f"line {number} after the end of the bench: {line}")
        if line.startswith("FAIL "):
            fail_lines += 1
        elif line.startswith("UNKNOWN "):
            unknown_lines += 1
        elif line == "logic_tb: done":
            done = True
        elif match := GROUP_END.match(line):
            name = match.group(1)
            if name in groups:
                raise ValueError(f"group {name} ends twice")
            groups[name] = (int(match.group(2)), int(match.group(3)))
        elif GROUP_START.match(line):
            pass
        elif match := TOTAL.match(line):
            name = match.group(1)
            if name not in TOTALS or name in totals:
                raise ValueError(f"line {number}: unexpected or repeated total: {line}")
            totals[name] = int(match.group(2))
        elif not any(pattern.match(line) for pattern in KNOWN):
            raise ValueError(f"line {number} not understood: {line}")
    if not done:
        raise ValueError("the bench did not reach its end")
    for name in TOTALS:
        if name not in totals:
            raise ValueError(f"no {name} total")
    for name in GROUPS:
        if name not in groups:
            raise ValueError(f"group {name} never ran")
        if groups[name][0] == 0:
            raise ValueError(f"group {name} made no check")
    if set(groups) != set(GROUPS):
        raise ValueError(f"unexpected groups: {sorted(set(groups) - set(GROUPS))}")
    if sum(checks for checks, _ in groups.values()) != totals["checks"]:
        raise ValueError("group checks do not add up to the total")
    if sum(failed for _, failed in groups.values()) != totals["failures"] or fail_lines != totals["failures"]:
        raise ValueError("failed checks do not match the failures total")
    if unknown_lines != totals["unknown_outputs"]:
        raise ValueError("unknown-output lines do not match their total")
    return totals, groups


def run(folder, sources=None):
    """Compile and run the bench in folder; returns the simulator's log text"""
    if sources is None:
        sources = SOURCES
    os.makedirs(folder, exist_ok=True)
    image = os.path.abspath(os.path.join(folder, "logic_tb.vvp"))
    compile_command = ["iverilog", "-g2012", "-o", image] + list(sources)
    print("logic: " + " ".join(compile_command), flush=True)
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    print("logic: vvp -n " + image, flush=True)
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout[-2000:]}{simulated.stderr}")
    if simulated.stderr.strip():
        raise RuntimeError(f"vvp wrote to its error stream:\n{simulated.stderr}")
    return simulated.stdout


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", os.path.join("build", "logic"))
    try:
        text = run(folder)
        totals, groups = parse(text)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2
    for line in text.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    for name in GROUPS:
        print(f"group {name}: {groups[name][0]} checks, {groups[name][1]} failed")
    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
