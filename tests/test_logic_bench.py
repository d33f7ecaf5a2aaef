import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


# Summary lines

def test_summary_read():
    log = "103.010 ns  count 0: ready early\nfailures = 12\n$finish called at 90670000 (1ps)\n"
    assert logic_bench.read_summary(log, "failures") == 12


def test_summary_zero_with_trailing_space():
    assert logic_bench.read_summary("reset_unknowns = 0 \n", "reset_unknowns") == 0


@pytest.mark.parametrize("log", [
    "",
    "$finish called at 90670000 (1ps)\n",
    "# failures = 0\n",
    "failures: 0\n",
    "failures_total = 0\n",
])
def test_summary_missing(log):
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.read_summary(log, "failures")


@pytest.mark.parametrize("value", ["", "x", "3x", "-1", "1.5", "nan", "0 0"])
def test_summary_garbled(value):
    with pytest.raises(logic_bench.BenchError, match="is not a count"):
        logic_bench.read_summary(f"failures = {value}\n", "failures")


def test_summary_repeated():
    with pytest.raises(logic_bench.BenchError, match="2 'failures = N' lines"):
        logic_bench.read_summary("failures = 0\nfailures = 0\n", "failures")


# Inputs and tools

def test_stale_netlist(tmp_path, monkeypatch):
    rtl = tmp_path / "wake_sequencer.sv"
    gates = tmp_path / "wake_sequencer.v"
    gates.write_text("")
    rtl.write_text("")
    os.utime(gates, (1000, 1000))
    monkeypatch.setattr(logic_bench, "RTL", rtl)
    monkeypatch.setattr(logic_bench, "GATES", gates)
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="older than"):
        logic_bench.check_inputs(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


def test_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "GATES", tmp_path / "wake_sequencer.v")
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="missing; run make sequencer"):
        logic_bench.check_inputs(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


def test_missing_tools_fail(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "iverilog and vvp not found" in done.stderr
    assert "failures =" not in done.stdout


# Simulations that never reach their summary

@pytest.mark.parametrize("body, complaint", [
    ("initial #5 $finish;", "no 'failures = N' line"),
    ("initial begin #5 $display(\"failures = 0\"); $fatal(1); end", "exited with 1"),
    ("initial begin #5 $display(\"failures = many\"); $finish; end", "is not a count"),
])
def test_unfinished_simulation_fails(tmp_path, body, complaint):
    testbench = tmp_path / "bench.sv"
    testbench.write_text(f"module bench;\n  {body}\nendmodule\n")
    stub = tmp_path / "stub.sv"
    stub.write_text("module stub;\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match=complaint):
        logic_bench.simulate(testbench, stub, [], tmp_path, "bench", "failures")


def test_compile_error_fails(tmp_path):
    testbench = tmp_path / "bench.sv"
    testbench.write_text("module bench;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog on bench.sv"):
        logic_bench.simulate(testbench, testbench, [], tmp_path, "bench", "failures")
