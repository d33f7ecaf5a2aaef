import json
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def black_box_ports(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    output = tmp_path / "ophmix_core.json"
    script = f"read_slang {ROOT / 'rtl' / 'ophmix_core.sv'}; hierarchy -top ophmix_core; write_json {output}"
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    subprocess.run([yosys, "-q", "-p", script], check=True, env=environment, capture_output=True)
    module = json.loads(output.read_text())["modules"]["ophmix_core"]
    return module["attributes"], module["ports"]


def test_black_box_matches_the_analog_top(tmp_path):
    attributes, ports = black_box_ports(tmp_path)
    assert int(attributes["blackbox"], 2) == 1
    assert list(ports) == subcircuit_ports(ROOT / "circuits" / "ophmix_core.sp", "ophmix_core")
    assert all(len(port["bits"]) == 1 for port in ports.values())


def test_black_box_directions(tmp_path):
    _attributes, ports = black_box_ports(tmp_path)
    directions = {name: port["direction"] for name, port in ports.items()}
    logic_in = ["ref_clk", "enable", "rst_n", "count0", "count1", "count2", "count3", "gain_low"]
    assert all(directions[name] == "input" for name in logic_in)
    assert directions["ready"] == "output"
    analog = ["rf_in", "lo_p", "lo_n", "if_p", "if_n", "vcc", "vdd", "gnd"]
    assert all(directions[name] == "inout" for name in analog)
