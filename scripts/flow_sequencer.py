#!/usr/bin/env python3
"""Take the wake-up sequencer through the stock OpenROAD flow and judge the routed design."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "scripts" / "flow"
DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCK = "ref_clk"
CLOCK_LOAD = ("sg13g2_lgcp_1", "CLK")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def last_count(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{source} has no line matching '{pattern}'")
    return int(found[-1])


def run(command, log, work, env):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error.strerror}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def environment():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Started from the project's make, ORFS would inherit its flags and job server
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # abc hangs where TMPDIR is long and TERM is unset or dumb
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def run_flow(work, env):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)

    command = [
        "make", "-f", f"{env['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={SETTINGS}/config.mk", f"FLOW_HOME={env['FLOW_HOME']}", f"WORK_HOME={work}",
    ]
    run(command, work / "flow.log", work, env)

    results = stage_folder(work, "results")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    read(stage_folder(work, "logs") / "6_report.log")


def violations(work):
    """Routing DRC markers left by the last detailed-route pass plus nets with antenna violations."""
    reports = stage_folder(work, "reports")
    route_log = stage_folder(work, "logs") / "5_2_route.log"
    text = read(route_log)

    # The marker file must agree with the router's own final count
    markers = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    routed = last_count(r"DRT-0199\]\s+Number of violations = (\d+)", text, route_log)
    if routed != markers:
        raise FlowError(f"{route_log} counts {routed} routing violations, 5_route_drc.rpt lists {markers}")

    # check_antennas after the last repair writes the report and logs its count
    read(reports / "drt_antennas.log")
    antennas = last_count(r"ANT-0002\] Found (\d+) net violations", text, route_log)
    return markers + antennas


def slack(work, corner, env):
    liberty = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"no Liberty file {liberty}")
    log = work / f"timing_{corner}.log"
    corner_env = dict(
        env,
        FLOW_RESULTS=str(stage_folder(work, "results")),
        FLOW_LIBERTY=str(liberty),
        FLOW_SDC=str(SETTINGS / "constraint.sdc"),
    )
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SETTINGS / "timing.tcl")],
        log, work, corner_env)
    text = read(log)

    # Every driver must carry the flow's extracted parasitics
    for kind in ("unannotated", "partially unannotated"):
        count = last_count(rf"^Found (\d+) {kind} drivers", text, log)
        if count:
            raise FlowError(f"{count} {kind} drivers at the {corner} corner, see {log}")

    figures = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack = (\S+)$", text, re.MULTILINE)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise FlowError(f"no {check} slack in {log}")
        # OpenSTA gives 1e30 where no path is timed
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{check} slack at the {corner} corner is {value}, so no path is timed")
        figures[f"{check}_slack_{corner}_ns"] = round(value, 4)
    return figures


def routed_netlist(work, env):
    path = work / f"{DESIGN}_routed.json"
    netlist_env = dict(env, FLOW_RESULTS=str(stage_folder(work, "results")), FLOW_NETLIST=str(path))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SETTINGS / "netlist.tcl")],
        work / "netlist.log", work, netlist_env)
    try:
        return path, json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")


def check_clock(netlist):
    module = netlist.get("modules", {}).get(DESIGN)
    if module is None:
        raise FlowError(f"the routed netlist has no module {DESIGN}")
    if CLOCK not in module["ports"]:
        raise FlowError(f"the routed netlist has no port {CLOCK}")
    bits = module["ports"][CLOCK]["bits"]
    sharing = [name for name, port in module["ports"].items() if name != CLOCK and port["bits"] == bits]
    loads = [
        (name, cell["type"], pin)
        for name, cell in sorted(module["cells"].items())
        for pin, connected in cell["connections"].items()
        if connected == bits
    ]
    if sharing or [(kind, pin) for _name, kind, pin in loads] != [CLOCK_LOAD]:
        found = [f"{name} ({kind}.{pin})" for name, kind, pin in loads] + [f"port {name}" for name in sharing]
        raise FlowError(f"{CLOCK} must reach {'.'.join(CLOCK_LOAD)} alone, the routed netlist has {', '.join(found)}")


def write_spice(netlist_path, output, ports_from, work):
    kit_spice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    odb = stage_folder(work, "results") / "6_final.odb"
    try:
        odb = odb.relative_to(ROOT)
    except ValueError:
        pass
    command = [
        sys.executable, str(ROOT / "scripts" / "netlist_spice.py"), str(netlist_path), str(kit_spice), str(output),
        "--top", DESIGN, "--clock", CLOCK, "--clock-load", ".".join(CLOCK_LOAD), "--ports-from", str(ports_from),
        "--source", f"{odb}, routed by scripts/flow_sequencer.py through OpenROAD-flow-scripts",
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(result.stderr.strip() or f"netlist_spice.py exited with {result.returncode}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="folder for every file of the flow")
    parser.add_argument("--spice", help="write the routed netlist here as a SPICE subcircuit")
    parser.add_argument("--ports-from", default=str(ROOT / "build" / "rtl" / f"{DESIGN}.json"),
                        help="synthesised yosys JSON netlist that sets the subcircuit's port order")
    args = parser.parse_args()

    work = Path(args.work).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        env = environment()
        run_flow(work, env)
        netlist_path, netlist = routed_netlist(work, env)
    except (FlowError, OSError) as error:
        print(f"flow_sequencer: {error}", file=sys.stderr)
        return 1

    # After a clock fault the figures are still read, so that the run shows them
    errors = []

    def attempt(step, *arguments):
        try:
            return step(*arguments)
        except FlowError as error:
            errors.append(str(error))
            return None

    attempt(check_clock, netlist)
    figures = {"violations": attempt(violations, work)}
    for corner in LIBERTY:
        figures.update(attempt(slack, work, corner, env) or {})
    if args.spice:
        attempt(write_spice, netlist_path, Path(args.spice).resolve(), args.ports_from, work)

    for name in ("violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        if figures.get(name) is not None:
            print(f"{name} = {figures[name]}")
    for error in errors:
        print(f"flow_sequencer: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
