#!/usr/bin/env python3
"""Wake-up sequencer testbench and reset test in Icarus, printed as figures for signoff.

Both testbenches run on the RTL and on the routed gate netlist, and each figure is the sum over the
two: failures of the self-checking testbench, and reset_unknowns of the reset test.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_sequencer.sv"
# the delivered logic: the stock flow's routed netlist, which make sequencer builds
GATES = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "wake_sequencer" / "base" / "6_final.v"
TESTBENCH = ROOT / "rtl" / "tb" / "wake_sequencer_tb.sv"
RESET_TESTBENCH = ROOT / "rtl" / "tb" / "wake_sequencer_reset_tb.sv"
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TOOLS = ("iverilog", "vvp")
SHOWN = 5


class BenchError(RuntimeError):
    pass


def read_summary(text, name):
    """The count on the one line 'name = N' of a simulation log."""
    found = re.findall(rf"(?m)^{re.escape(name)} =(.*)$", text)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name} = N' lines where one is expected")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} ={found[0]}' is not a count")
    return int(value)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not found on PATH")


def check_inputs(pdk_root):
    for path in (RTL, TESTBENCH, RESET_TESTBENCH):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    if not GATES.is_file():
        raise BenchError(f"{GATES.relative_to(ROOT)} is missing; run make sequencer")
    # A netlist older than the RTL would give figures of another design
    if GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{GATES.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)}; run make sequencer")
    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        if not (pdk_root / CELL_MODELS / name).is_file():
            raise BenchError(f"{pdk_root / CELL_MODELS / name} is missing")


def cell_models(pdk_root, work):
    """The kit's cell models, in a form that Icarus compiles.

    Icarus 13 stops at 'ifnone' ahead of an edge-sensitive path, so we drop that keyword in a copy.
    The path becomes unconditional, which changes nothing here, because Icarus ignores specify
    paths unless -gspecify is given.
    """
    source = pdk_root / CELL_MODELS
    cells = work / "sg13g2_stdcell.v"
    cells.write_text(re.sub(r"(?m)^[ \t]*ifnone[ \t]*$", "", (source / "sg13g2_stdcell.v").read_text()))
    return [source / "sg13g2_udp.v", cells]


def run_tool(command, log, what):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    log.write_text(done.stdout)
    if done.returncode:
        tail = "\n".join(done.stdout.strip().split("\n")[-SHOWN:])
        raise BenchError(f"{what} exited with {done.returncode}; see {log}\n{tail}")
    return done.stdout


def simulate(testbench, design, models, work, stem, summary):
    program = work / f"{stem}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(program), str(testbench), str(design), *map(str, models)],
             work / f"{stem}.compile.log", f"iverilog on {testbench.name} with {design.name}")
    log = work / f"{stem}.log"
    output = run_tool(["vvp", "-n", str(program)], log, f"vvp on {program.name}")
    try:
        count = read_summary(output, summary)
    except BenchError as error:
        raise BenchError(f"{log}: {error}, so the simulation did not reach its end") from None
    return count, output


def report(view, name, count, output):
    print(f"{view}, {name}: {count}")
    if count:
        for line in [line for line in output.split("\n") if " ns  " in line][:SHOWN]:
            print(f"  {line}")


def run(work, pdk_root):
    check_tools()
    check_inputs(pdk_root)
    models = cell_models(pdk_root, work)

    failures = unknowns = 0
    for view, stem, design in (("RTL", "rtl", RTL), ("gate netlist", "gates", GATES)):
        count, output = simulate(TESTBENCH, design, models, work, f"{stem}_tb", "failures")
        report(view, "testbench failures", count, output)
        failures += count
        count, output = simulate(RESET_TESTBENCH, design, models, work, f"{stem}_reset", "reset_unknowns")
        report(view, "unknown outputs in reset", count, output)
        unknowns += count

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


def main():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            run(work, pdk_root)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench-") as folder:
                run(Path(folder), pdk_root)
    except (BenchError, OSError) as problem:
        print(f"logic_bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
