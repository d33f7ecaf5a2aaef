import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import ngspice_like_times, raw_bytes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import two_tone  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[+-][0-9]+)?)$")
NAMES = ["time", "v(if_p)", "v(if_n)", "v(src)"]

# Every tone has its own amplitude, so a swapped tone moves some figure by 1 dB or more
TONE_DBM = -30.0
FUNDAMENTAL_20 = 90e-3
FUNDAMENTAL_25 = 70e-3
IM3_15 = 50e-6
IM3_30 = 120e-6


def load_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 2 / 10e3 / 1e-3)


EXPECTED = {
    "tone_dbm": TONE_DBM,
    "fundamental_20mhz_dbm": load_dbm(FUNDAMENTAL_20),
    "fundamental_25mhz_dbm": load_dbm(FUNDAMENTAL_25),
    "im3_15mhz_dbm": load_dbm(IM3_15),
    "im3_30mhz_dbm": load_dbm(IM3_30),
    "iip3_15mhz_dbm": TONE_DBM + 10 * math.log10(FUNDAMENTAL_20 / IM3_15),
    "iip3_30mhz_dbm": TONE_DBM + 10 * math.log10(FUNDAMENTAL_25 / IM3_30),
}
EXPECTED["iip3_dbm"] = min(EXPECTED["iip3_15mhz_dbm"], EXPECTED["iip3_30mhz_dbm"])


def record(seed=31, stop=220e-9, high_tone_dbm=TONE_DBM, im3_30=IM3_30, lo_leak=1e-3):
    """A macro started awake, settled from 15 ns with the IF a tenth of its level before, LO leaking to the IF."""
    time = ngspice_like_times(stop, 10e-12, seed, breakpoints=[15e-9])
    low_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))
    high_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (high_tone_dbm / 10))
    source = low_emf * np.sin(2 * np.pi * 2.02e9 * time) + high_emf * np.sin(2 * np.pi * 2.025e9 * time + 0.7)

    tones = (
        FUNDAMENTAL_20 * np.sin(2 * np.pi * 20e6 * time + 0.3)
        + FUNDAMENTAL_25 * np.sin(2 * np.pi * 25e6 * time + 1.1)
        + IM3_15 * np.sin(2 * np.pi * 15e6 * time + 2.0)
        + im3_30 * np.sin(2 * np.pi * 30e6 * time - 0.4)
        + 2e-3 * np.sin(2 * np.pi * 5e6 * time)
        + lo_leak * np.sin(2 * np.pi * 2e9 * time)
    )
    clamped = np.where(time < 15e-9, 0.1, 1.0)
    difference = clamped * tones
    return time, 1.3 + difference / 2, 1.3 - difference / 2, source


def write(path, columns, names=NAMES, **options):
    path.write_bytes(raw_bytes(names, columns, **options))
    return path


def run(arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "two_tone.py"), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(stdout):
    matches = [FIGURE.match(line) for line in stdout.splitlines()]
    assert matches and all(matches), stdout
    return {match.group(1): float(match.group(2)) for match in matches}


# known levels

def test_known_levels_binary(tmp_path):
    result = run(["--raw", str(write(tmp_path / "two_tone.raw", record()))])

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == list(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=0.1), name


def test_known_levels_ascii(tmp_path):
    path = write(tmp_path / "two_tone.raw", record(seed=32), binary=False)
    result = run(["--raw", str(path)])

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=0.1), name


def test_iip3_from_the_third_order_slope():
    # 5 dB more at the input moves each product 15 dB and each fundamental 5 dB
    time = ngspice_like_times(400e-9, 10e-12, 33)
    step = 10 ** (5 / 20)
    readings = []
    for scale in (1.0, step):
        emf = scale * math.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))
        source = emf * (np.sin(2 * np.pi * 2.02e9 * time) + np.sin(2 * np.pi * 2.025e9 * time))
        output = (
            scale * FUNDAMENTAL_20 * np.sin(2 * np.pi * 20e6 * time)
            + scale * FUNDAMENTAL_25 * np.sin(2 * np.pi * 25e6 * time)
            + scale**3 * IM3_15 * np.sin(2 * np.pi * 15e6 * time)
            + scale**3 * IM3_30 * np.sin(2 * np.pi * 30e6 * time)
        )
        readings.append(two_tone.two_tone(time, output, np.zeros_like(time), source))

    low, high = readings
    assert high.tone_dbm - low.tone_dbm == pytest.approx(5.0, abs=0.01)
    assert high.im3_low_dbm - low.im3_low_dbm == pytest.approx(15.0, abs=0.01)
    assert high.iip3_low_dbm == pytest.approx(low.iip3_low_dbm, abs=0.01)
    assert high.iip3_high_dbm == pytest.approx(low.iip3_high_dbm, abs=0.01)


def test_window_start_is_honoured(tmp_path):
    # From 0 ns the window takes in the unsettled stretch and reads low
    path = write(tmp_path / "two_tone.raw", record())
    result = run(["--raw", str(path), "--start", "0"])

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fundamental_20mhz_dbm"] < EXPECTED["fundamental_20mhz_dbm"] - 1


# damaged or unusable records

def test_missing_file(tmp_path):
    result = run(["--raw", str(tmp_path / "absent.raw")])

    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.raw" in result.stderr


def test_no_raw_and_no_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert two_tone.main([]) != 0


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    whole = raw_bytes(NAMES, record(), binary=binary)
    path = tmp_path / "two_tone.raw"
    path.write_bytes(whole[: len(whole) * 2 // 3])
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "two_tone.raw"
    path.write_bytes(b"")
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_header(tmp_path):
    columns = record()
    text = raw_bytes(NAMES, columns).replace(f"No. Points: {len(columns[0])}".encode(), b"No. Points: many")
    path = tmp_path / "two_tone.raw"
    path.write_bytes(text)
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_source_vector(tmp_path):
    path = write(tmp_path / "two_tone.raw", record()[:3], names=NAMES[:3])
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert "v(src)" in result.stderr


def test_record_ends_inside_the_window(tmp_path):
    path = write(tmp_path / "two_tone.raw", record(stop=210e-9))
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert result.stdout == ""


def test_unequal_source_tones(tmp_path):
    path = write(tmp_path / "two_tone.raw", record(high_tone_dbm=TONE_DBM - 1))
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert "source tones" in result.stderr


def test_absent_product(tmp_path):
    # The LO is left out too: its spline residue would read as a product 200 dB down
    path = write(tmp_path / "two_tone.raw", record(im3_30=0.0, lo_leak=0.0))
    result = run(["--raw", str(path)])

    assert result.returncode != 0
    assert "no tone" in result.stderr


# a second record at another level gives the third-order slope

def scaled_record(scale, order=3, seed=34):
    """The record of a 4 dB louder run where the products grow as scale**order."""
    time, if_p, if_n, source = record(seed=seed)
    tones = (if_p - if_n)
    fundamentals = (FUNDAMENTAL_20 * np.sin(2 * np.pi * 20e6 * time + 0.3)
                    + FUNDAMENTAL_25 * np.sin(2 * np.pi * 25e6 * time + 1.1))
    products = tones - fundamentals
    scaled = np.where(time < 15e-9, 0.1, 1.0) * (scale * fundamentals) + scale**order * products
    return time, 1.3 + scaled / 2, 1.3 - scaled / 2, scale * source


@pytest.mark.parametrize("order, error", [(3, 0.0), (2.5, 0.5)])
def test_second_level_gives_the_slope(tmp_path, order, error):
    scale = 10 ** (4 / 20)
    path = tmp_path / "two_tone.raw"
    path.write_bytes(raw_bytes(NAMES, record()) + raw_bytes(NAMES, scaled_record(scale, order)))
    result = run(["--raw", str(path)])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iip3_dbm"] == pytest.approx(EXPECTED["iip3_dbm"], abs=0.1)
    assert values["check_tone_dbm"] == pytest.approx(TONE_DBM + 4, abs=0.01)
    assert values["im3_slope_error"] == pytest.approx(error, abs=0.05)


def test_levels_too_close_for_a_slope(tmp_path):
    path = tmp_path / "two_tone.raw"
    path.write_bytes(raw_bytes(NAMES, record()) + raw_bytes(NAMES, record(seed=35)))
    result = run(["--raw", str(path)])
    assert result.returncode != 0
    assert "too close for a slope" in result.stderr


def test_three_records_fail(tmp_path):
    path = tmp_path / "two_tone.raw"
    path.write_bytes(b"".join(raw_bytes(NAMES, record(seed=seed)) for seed in (36, 37, 38)))
    result = run(["--raw", str(path)])
    assert result.returncode != 0
    assert "holds 3 records" in result.stderr
