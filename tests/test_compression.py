import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import ngspice_like_times, raw_bytes
from ophmix.compression import CompressionError, compression_point, read_level

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[+-][0-9]+)?)$")
NAMES = ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(src)"]
LEVELS_DBM = [-40, -30, -27, -24, -22, -20, -18, -16, -14, -12]

# cubic transfer: IF amplitude = GAIN * (emf - K3 * emf^3)
GAIN = 5.0
K3 = 20.0


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic_transfer_db(dbm):
    amplitude = emf(dbm)
    return 20 * math.log10(GAIN * (amplitude - K3 * amplitude**3) / amplitude)


def cubic_point_dbm():
    # 1 - K3 e^2 = 10^(-1/20)
    squared = (1 - 10 ** (-1 / 20)) / K3
    return 10 * math.log10(squared / (8 * 50 * 1e-3))


def test_cubic_point_within_a_tenth_of_a_db():
    point = compression_point(LEVELS_DBM, [cubic_transfer_db(level) for level in LEVELS_DBM])
    assert point == pytest.approx(cubic_point_dbm(), abs=0.1)
    assert -22 < cubic_point_dbm() < -16


def test_levels_in_either_order():
    forward = compression_point(LEVELS_DBM, [cubic_transfer_db(level) for level in LEVELS_DBM])
    levels = LEVELS_DBM[::-1]
    backward = compression_point(levels, [cubic_transfer_db(level) for level in levels])
    assert forward == pytest.approx(backward, abs=1e-9)


def test_a_gain_twice_as_high_gives_the_same_point():
    transfers = [cubic_transfer_db(level) + 6.02 for level in LEVELS_DBM]
    assert compression_point(LEVELS_DBM, transfers) == pytest.approx(cubic_point_dbm(), abs=0.1)


def test_stronger_cubic_compresses_earlier():
    weak = compression_point(LEVELS_DBM, [cubic_transfer_db(level) for level in LEVELS_DBM])
    levels = LEVELS_DBM[:-1]
    strong = [20 * math.log10(1 - 2 * K3 * emf(level) ** 2) for level in levels]
    assert compression_point(levels, strong) == pytest.approx(weak - 3.01, abs=0.1)


def test_never_compresses_fails():
    with pytest.raises(CompressionError, match="never falls"):
        compression_point(LEVELS_DBM, [19.1 - 0.05 * index for index in range(len(LEVELS_DBM))])


def test_starts_compressed_fails():
    # the same cubic read only from 4 dB under its compression point
    levels = [-24, -22, -20, -18, -16]
    with pytest.raises(CompressionError, match="starts compressed"):
        compression_point(levels, [cubic_transfer_db(level) for level in levels])


@pytest.mark.parametrize(
    "levels, transfers, message",
    [
        ([-40, -30], [19.0, 17.0], "at least three"),
        ([-40, -30, -30], [19.0, 18.9, 17.0], "share one input power"),
        ([-40, -30, -20], [19.0, math.nan, 17.0], "not a finite number"),
        ([-40, -30, -20], [19.0, 18.9], "differ in number"),
    ],
)
def test_garbled_readings_fail(levels, transfers, message):
    with pytest.raises(CompressionError, match=message):
        compression_point(levels, transfers)


def level_columns(dbm, seed, stop=120e-9, common=1.3):
    time = ngspice_like_times(stop, 10e-12, seed)
    source_amplitude = emf(dbm)
    pin = 0.52 * source_amplitude * np.sin(2 * np.pi * 2.02e9 * time)
    source = source_amplitude * np.sin(2 * np.pi * 2.02e9 * time + 0.2)
    if_amplitude = GAIN * (source_amplitude - K3 * source_amplitude**3)
    difference = if_amplitude * np.sin(2 * np.pi * 20e6 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 2e9 * time)
    return [time, common + difference / 2, common - difference / 2, pin, source]


def write_record(path, levels, binary=True):
    data = b"".join(
        raw_bytes(NAMES, level_columns(level, seed=index + 3, common=1.3 - 0.002 * index), binary=binary)
        for index, level in enumerate(levels)
    )
    path.write_bytes(data)
    return path


def run(arguments):
    return subprocess.run(
        [sys.executable, "-m", "ophmix.compression", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(stdout):
    matches = [FIGURE.match(line) for line in stdout.splitlines()]
    assert matches and all(matches), stdout
    return {match.group(1): float(match.group(2)) for match in matches}


@pytest.mark.parametrize("binary", [True, False])
def test_record_of_one_plot_a_level(tmp_path, binary):
    result = run(["--raw", str(write_record(tmp_path / "compression.raw", LEVELS_DBM, binary))])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_dbm"] == pytest.approx(cubic_point_dbm(), abs=0.1)
    assert values["level1_dbm"] == pytest.approx(-40, abs=0.01)
    assert values["level10_dbm"] == pytest.approx(-12, abs=0.01)
    small_signal = cubic_transfer_db(-40) - 20 * math.log10(0.52)
    assert values["small_signal_gain_db"] == pytest.approx(small_signal, abs=0.01)
    assert values["level1_if_common_v"] == pytest.approx(1.3, abs=1e-4)
    assert values["level10_if_common_v"] == pytest.approx(1.282, abs=1e-4)


def test_read_level_gain_over_the_pin():
    level = read_level(*level_columns(-40, seed=9))
    assert level.gain_db == pytest.approx(cubic_transfer_db(-40) - 20 * math.log10(0.52), abs=0.01)
    assert level.transfer_db == pytest.approx(cubic_transfer_db(-40), abs=0.01)
    assert level.available_dbm == pytest.approx(-40, abs=0.01)


def test_record_that_stops_short_of_compression(tmp_path):
    result = run(["--raw", str(write_record(tmp_path / "compression.raw", [-40, -35, -30, -27]))])
    assert result.returncode != 0
    assert "never falls" in result.stderr


def test_truncated_record(tmp_path):
    whole = write_record(tmp_path / "whole.raw", LEVELS_DBM).read_bytes()
    path = tmp_path / "compression.raw"
    path.write_bytes(whole[: len(whole) - 5000])
    result = run(["--raw", str(path)])
    assert result.returncode != 0
    assert "compression:" in result.stderr


def test_empty_and_missing_files(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    for path in (empty, tmp_path / "absent.raw"):
        result = run(["--raw", str(path)])
        assert result.returncode != 0
        assert "compression:" in result.stderr


def test_record_shorter_than_the_window(tmp_path):
    path = tmp_path / "compression.raw"
    path.write_bytes(b"".join(raw_bytes(NAMES, level_columns(level, seed=5, stop=60e-9)) for level in LEVELS_DBM))
    result = run(["--raw", str(path)])
    assert result.returncode != 0


def test_record_cut_at_a_plot_boundary(tmp_path):
    # a whole number of plots is a valid raw file, so only the count the deck steps tells
    path = write_record(tmp_path / "compression.raw", LEVELS_DBM[:-2])
    short = run(["--raw", str(path), "--levels", str(len(LEVELS_DBM))])
    assert short.returncode != 0
    assert f"holds {len(LEVELS_DBM) - 2} levels where the deck steps {len(LEVELS_DBM)}" in short.stderr
    whole = run(["--raw", str(write_record(tmp_path / "whole.raw", LEVELS_DBM)), "--levels", str(len(LEVELS_DBM))])
    assert whole.returncode == 0, whole.stderr


# Two modes in one record: the low-gain mode 10 dB down with its own, weaker cubic
MODE_NAMES = NAMES + ["v(xcore.out_cb)", "v(xcore.xquad.ep)", "v(xcore.out_ce)", "v(xcore.xquad.en)",
                      "v(xrf.choke_mid)", "i(vcopy)"]
COPY_SIEMENS = 2 * np.pi * 2.02e9 * 5e-12
HIGH_DBM = [-40, -24, -21, -18, -15]
LOW_DBM = [-40, -15, -12, -9]
LOW_SCALE = 10 ** (-10 / 20)
LOW_K3 = K3 / 8


def mode_columns(dbm, seed, low, pair_siemens, cb_amps, common=1.3):
    time = ngspice_like_times(120e-9, 10e-12, seed)
    source_amplitude = emf(dbm)
    pin = 0.52 * source_amplitude * np.sin(2 * np.pi * 2.02e9 * time)
    source = source_amplitude * np.sin(2 * np.pi * 2.02e9 * time + 0.2)
    gain, k3 = (GAIN * LOW_SCALE, LOW_K3) if low else (GAIN, K3)
    if_amplitude = gain * (source_amplitude - k3 * source_amplitude**3)
    difference = if_amplitude * np.sin(2 * np.pi * 20e6 * time + 0.4)
    # each pair's capacitor carries pair_siemens per volt at the pin, the n side 5 % less
    across_p = pair_siemens * 0.52 * source_amplitude / COPY_SIEMENS * np.sin(2 * np.pi * 2.02e9 * time + 1.0)
    across_n = 0.95 * across_p
    copy = COPY_SIEMENS * 0.1 * np.sin(2 * np.pi * 2.02e9 * time + 0.3)
    return [time, common + difference / 2, common - difference / 2, pin, source,
            0.9 + across_p, 0.2 + 0 * time, 0.9 + across_n, 0.2 + 0 * time, 0.5 * cb_amps + 0 * time, copy]


def write_mode_record(path, high_common=1.3, low_common=1.29):
    plots = [mode_columns(level, index + 3, False, 14e-3, 0.51e-3, high_common) for index, level in enumerate(HIGH_DBM)]
    plots += [mode_columns(level, index + 30, True, 4.2e-3, 0.76e-3, low_common) for index, level in enumerate(LOW_DBM)]
    path.write_bytes(b"".join(raw_bytes(MODE_NAMES, columns) for columns in plots))
    return path


def low_cubic_point_dbm():
    squared = (1 - 10 ** (-1 / 20)) / LOW_K3
    return 10 * math.log10(squared / (8 * 50 * 1e-3))


def test_two_modes_give_the_step_the_currents_and_both_points(tmp_path):
    path = write_mode_record(tmp_path / "compression.raw")
    result = run(["--raw", str(path), "--levels", "5", "--low-levels", "4"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_step_db"] == pytest.approx(10.0, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(cubic_point_dbm(), abs=0.15)
    assert values["p1db_low_dbm"] == pytest.approx(low_cubic_point_dbm(), abs=0.15)
    assert values["if_common_step_mv"] == pytest.approx(10.0, abs=0.05)
    assert values["pair_current_ratio"] == pytest.approx(4.2 / 14, rel=1e-3)
    assert values["cb_current_ma"] == pytest.approx(0.51, rel=1e-3)
    assert values["cb_current_low_ma"] == pytest.approx(0.76, rel=1e-3)
    assert values["pair_p_15dbm_ma"] == pytest.approx(14 * 0.52 * emf(-15), rel=1e-3)
    assert values["pair_n_low_15dbm_ma"] == pytest.approx(0.95 * 4.2 * 0.52 * emf(-15), rel=1e-3)
    assert values["low_level4_dbm"] == pytest.approx(-9, abs=0.01)


def test_common_step_either_way(tmp_path):
    up = figures(run(["--raw", str(write_mode_record(tmp_path / "up.raw", 1.28, 1.31)), "--levels", "5",
                      "--low-levels", "4"]).stdout)
    assert up["if_common_step_mv"] == pytest.approx(30.0, abs=0.05)


def test_low_gain_short_of_compression_is_left_out(tmp_path):
    plots = [mode_columns(level, index + 3, False, 14e-3, 0.51e-3) for index, level in enumerate(HIGH_DBM)]
    plots += [mode_columns(level, index + 30, True, 4.2e-3, 0.76e-3) for index, level in enumerate([-40, -30, -25, -15])]
    path = tmp_path / "compression.raw"
    path.write_bytes(b"".join(raw_bytes(MODE_NAMES, columns) for columns in plots))
    result = run(["--raw", str(path), "--levels", "5", "--low-levels", "4"])
    assert result.returncode == 0, result.stderr
    assert "p1db_low_dbm" not in figures(result.stdout)
    assert "low gain" in result.stderr and "never falls" in result.stderr


def test_two_modes_without_the_current_level_fail(tmp_path):
    plots = [mode_columns(level, index + 3, False, 14e-3, 0.51e-3) for index, level in enumerate([-40, -24, -21, -18, -16])]
    plots += [mode_columns(level, index + 30, True, 4.2e-3, 0.76e-3) for index, level in enumerate(LOW_DBM)]
    path = tmp_path / "compression.raw"
    path.write_bytes(b"".join(raw_bytes(MODE_NAMES, columns) for columns in plots))
    result = run(["--raw", str(path), "--levels", "5", "--low-levels", "4"])
    assert result.returncode != 0
    assert "no level at -15 dBm" in result.stderr


def test_two_modes_without_the_pair_vectors_fail(tmp_path):
    path = write_record(tmp_path / "compression.raw", [-40, -20, -18, -16, -14, -40, -15, -12, -9])
    result = run(["--raw", str(path), "--levels", "5", "--low-levels", "4"])
    assert result.returncode != 0
    assert "no vector" in result.stderr


def test_low_levels_need_the_high_count(tmp_path):
    result = run(["--raw", str(write_mode_record(tmp_path / "compression.raw")), "--low-levels", "4"])
    assert result.returncode != 0
    assert "--low-levels needs --levels" in result.stderr
