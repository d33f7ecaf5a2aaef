import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from make_cases import (
    CASES,
    NGSPICE_BINARY_GAIN_DB,
    WAKEUP_ENABLE,
    WAKEUP_GAIN_DB,
    WAKEUP_SLID_WAKE_NS,
    WAKEUP_WAKE_NS,
)
from ophmix.gain import main

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[+-][0-9]+)?)$")
CONVERSION_NAMES = ["gain_db", "gain_first_db", "gain_second_db", "if_amplitude_mv", "rf_amplitude_mv"]


def run(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "ophmix.gain", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), lines
    values = {match.group(1): float(match.group(2)) for match in matches}
    assert len(values) == len(lines)
    assert all(math.isfinite(value) for value in values.values())
    return [match.group(1) for match in matches], values


def run_in_process(arguments, capsys, monkeypatch, signoff_dir=None):
    if signoff_dir is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(signoff_dir))
    status = main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# good files

def test_conversion_from_signoff_dir(tmp_path):
    shutil.copyfile(CASES / "ngspice_binary.raw", tmp_path / "conversion.raw")
    result = run(["conversion"], signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    names, values = figures(result.stdout)
    assert names == CONVERSION_NAMES
    assert values["gain_db"] == pytest.approx(NGSPICE_BINARY_GAIN_DB, abs=0.1)
    assert values["gain_db"] == min(values["gain_first_db"], values["gain_second_db"])
    assert values["if_amplitude_mv"] == pytest.approx(50.0, rel=1e-3)
    assert values["rf_amplitude_mv"] == pytest.approx(10.0, rel=0.01)


def test_conversion_options(capsys, monkeypatch):
    raw = str(CASES / "ngspice_binary.raw")
    status, out, err = run_in_process(
        ["conversion", "--raw", raw, "--f-in", "2.02e9", "--f-out", "20e6", "--start", "0"], capsys, monkeypatch
    )
    assert status == 0, err
    assert figures(out)[1]["gain_db"] == pytest.approx(NGSPICE_BINARY_GAIN_DB, abs=0.1)

    # 75 ns from the start leaves one IF period
    status, out, err = run_in_process(["conversion", "--raw", raw, "--start", "25e-9"], capsys, monkeypatch)
    assert status != 0
    assert out == ""
    assert "fewer than two whole IF periods" in err


@pytest.mark.xfail(
    strict=True,
    reason="written for windows aligned to enable; the window now slides from enable in 1 ns steps "
    "and reads 117 ns, not 150 ns",
)
def test_wakeup_from_signoff_dir(tmp_path):
    shutil.copyfile(CASES / "synthetic_wakeup.raw", tmp_path / "wakeup.raw")
    result = run(["wakeup", "--enable", str(WAKEUP_ENABLE)], signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    names, values = figures(result.stdout)
    assert names == ["wake_ns", "final_gain_db"] + [f"window{index}_gain_db" for index in range(1, 5)]
    assert values["wake_ns"] == pytest.approx(WAKEUP_WAKE_NS)
    assert values["final_gain_db"] == pytest.approx(WAKEUP_GAIN_DB, abs=0.1)
    assert values["window1_gain_db"] == -999
    assert values["window4_gain_db"] == values["final_gain_db"]


def test_wakeup_slid_from_signoff_dir(tmp_path):
    shutil.copyfile(CASES / "synthetic_wakeup.raw", tmp_path / "wakeup.raw")
    result = run(["wakeup", "--enable", str(WAKEUP_ENABLE)], signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    names, values = figures(result.stdout)
    assert names == ["wake_ns", "final_gain_db"] + [f"window{index}_gain_db" for index in range(1, 5)]
    assert values["wake_ns"] == pytest.approx(WAKEUP_SLID_WAKE_NS, abs=1.0)
    assert values["final_gain_db"] == pytest.approx(WAKEUP_GAIN_DB, abs=0.1)
    assert values["window1_gain_db"] == -999
    assert values["window4_gain_db"] == values["final_gain_db"]


# broken files and settings

@pytest.mark.parametrize(
    "command, name, message",
    [
        ("conversion", "empty.raw", "the file is empty"),
        ("wakeup", "empty.raw", "the file is empty"),
        ("conversion", "truncated_binary.raw", "truncated"),
        ("wakeup", "truncated_ascii.raw", "truncated"),
        ("conversion", "bad_header.raw", "malformed header"),
        ("conversion", "missing_vector.raw", "no vector 'v(rf_in)'"),
        ("conversion", "ngspice_ac.raw", "complex data"),
        ("conversion", "ngspice_ascii.raw", "fewer than two whole IF periods"),
    ],
)
def test_broken_file_fails(command, name, message, capsys, monkeypatch):
    status, out, err = run_in_process([command, "--raw", str(CASES / name)], capsys, monkeypatch)
    assert status != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize(
    "option, value, message",
    [
        ("--f-in", "2.5e9", "no input tone at 2.5e+09 Hz on the RF pin from 50 ns to 100 ns"),
        ("--f-out", "40e6", "no output tone at 4e+07 Hz at the IF port from 0 ns to 50 ns"),
    ],
    ids=["f_in", "f_out"],
)
def test_wrong_tone_exit_status(option, value, message):
    raw = str(CASES / "ringing_conversion.raw")
    assert run(["conversion", "--raw", raw]).returncode == 0

    result = run(["conversion", "--raw", raw, option, value])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_broken_file_exit_status():
    result = run(["conversion", "--raw", str(CASES / "truncated_binary.raw")])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    status, out, err = run_in_process(["wakeup"], capsys, monkeypatch, signoff_dir=tmp_path)
    assert status != 0
    assert out == ""
    assert "wakeup.raw" in err


def test_no_signoff_dir_fails(capsys, monkeypatch):
    status, out, err = run_in_process(["conversion"], capsys, monkeypatch)
    assert status != 0
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_unsettled_wakeup_fails(capsys, monkeypatch):
    arguments = ["wakeup", "--raw", str(CASES / "unsettled_wakeup.raw")]
    status, out, err = run_in_process(arguments, capsys, monkeypatch)
    assert status != 0
    assert out == ""
    assert "before it settles" in err


def test_unknown_command_fails():
    result = run(["noise"])
    assert result.returncode != 0
    assert result.stdout == ""
