#!/usr/bin/env python3
"""Controller through the stock sky130hd flow"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mysplin import flow  # noqa: E402

DESIGN = "mysplin_ctrl"
CONFIG = ROOT / "benches" / "flow" / "config.mk"
SDC = ROOT / "benches" / "flow" / f"{DESIGN}.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# Inputs change on about one clock in ten (the comparator once a decision, the map rarely)
INPUT_ACTIVITY = 0.1
POWER_MARGIN = 1.1


def run(command, log, cwd, env=None):
    print(f"flow: {' '.join(str(part) for part in command)}", file=sys.stderr)
    with open(log, "w") as handle:
        process = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise SystemExit(f"flow: {command[0]} exited with {process.returncode}, see {log}")
    return Path(log).read_text()


def sta_script(lib, netlist, spef, power):
    lines = [
        f"read_liberty {lib}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_spef {spef}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
    ]
    if power:
        lines += [f"set_power_activity -input -activity {INPUT_ACTIVITY}", "report_power -digits 4"]
    else:
        lines += ["report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4"]
    return "\n".join(lines) + "\n"


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    for tool in ("make", "openroad", "yosys", "sta"):
        if not shutil.which(tool):
            raise SystemExit(f"flow: missing tool {tool}")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise SystemExit("flow: FLOW_HOME does not hold the flow's Makefile")

    # place and route
    env = dict(os.environ, MYSPLIN_ROOT=str(ROOT), NUM_CORES=os.environ.get("FLOW_CORES", "1"))
    orfs = work / "orfs"
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}"],
        work / "orfs.log", work, env)
    results = orfs / "results" / "sky130hd" / DESIGN / "base"
    logs = orfs / "logs" / "sky130hd" / DESIGN / "base"
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef, logs / "5_2_route.json"):
        if not path.exists():
            raise SystemExit(f"flow: no {path}")

    violations = flow.route_violations((logs / "5_2_route.json").read_text())
    reset = flow.reset_flops(netlist.read_text())
    print(f"flow: RST_N reaches {', '.join(reset) or 'no flip-flop'} directly", file=sys.stderr)

    # timing, one corner loaded at a time
    setups, holds = [], []
    for corner, lib in CORNERS.items():
        script = work / f"sta_{corner}.tcl"
        script.write_text(sta_script(LIBERTY / lib, netlist, spef, power=False))
        report = run(["sta", "-no_init", "-exit", str(script)], work / f"sta_{corner}.log", work)
        setup, hold = flow.worst_slacks(report)
        print(f"flow: {corner} setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
        setups.append(setup)
        holds.append(hold)

    # power at tt
    script = work / "power_tt.tcl"
    script.write_text(sta_script(LIBERTY / TYPICAL, netlist, spef, power=True))
    power = flow.total_power_uw(run(["sta", "-no_init", "-exit", str(script)], work / "power_tt.log", work))
    counted = flow.deck_constant((ROOT / "benches" / "power.sp").read_text(), "controller_uw")
    print(f"flow: {power:.2f} uW at tt, the power bench counts {counted:g} uW", file=sys.stderr)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"reset_flops = {len(reset)}")
    print(f"controller_uw = {power:.3f}")
    if power > POWER_MARGIN * counted:
        raise SystemExit(f"flow: the routed controller draws {power:.2f} uW, more than the power bench's "
                         f"{counted:g} uW allows")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        raise SystemExit(f"flow: {error}")
