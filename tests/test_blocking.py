import math

import numpy as np
import pytest

from make_cases import ngspice_like_times, raw_bytes
from ophmix.blocking import BlockingError, Level, desensitising_level, main, read_level

NAMES = ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(src)"]


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def columns(blocker_dbm, gain, seed, blocker_frequency=2.12e9):
    """A -50 dBm wanted converted with the given voltage gain over the pin, beside a blocker."""
    time = ngspice_like_times(120e-9, 10e-12, seed)
    wanted, blocker = emf(-50), emf(blocker_dbm)
    source = wanted * np.sin(2 * np.pi * 2.02e9 * time) + blocker * np.sin(2 * np.pi * blocker_frequency * time + 0.5)
    pin = 0.5 * source
    difference = gain * 0.5 * wanted * np.sin(2 * np.pi * 20e6 * time + 0.3) + 0.3 * blocker * np.sin(2 * np.pi * 120e6 * time)
    return [time, 1.3 + difference / 2, 1.3 - difference / 2, pin, source]


def test_level_reads_both_tones_and_the_gain():
    level = read_level(*columns(-20, 8.0, seed=3))
    assert level.blocker_dbm == pytest.approx(-20, abs=0.01)
    assert level.wanted_dbm == pytest.approx(-50, abs=0.01)
    assert level.gain_db == pytest.approx(20 * math.log10(8.0), abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_db_either_way(sign):
    gains = [10.0, 10.2, 10 + sign * 0.5, 10 + sign * 2.0]
    levels = [Level(dbm, -50, gain) for dbm, gain in zip([-60, -30, -20, -10], gains)]
    assert desensitising_level(levels) == pytest.approx(-20 + 10 * 0.5 / 1.5)
    assert desensitising_level(levels[::-1]) == pytest.approx(-20 + 10 * 0.5 / 1.5)


def test_never_moving_gives_none():
    levels = [Level(dbm, -50, 10.0 + 0.1 * index) for index, dbm in enumerate([-60, -30, -20])]
    assert desensitising_level(levels) is None


def test_one_level_fails():
    with pytest.raises(BlockingError, match="at least two"):
        desensitising_level([Level(-60, -50, 10.0)])


def test_blocker_off_the_grid_fails():
    with pytest.raises(BlockingError, match="not a whole number"):
        read_level(*columns(-20, 8.0, seed=4), f_blocker=2.11e9)


def write(path, plan):
    path.write_bytes(b"".join(raw_bytes(NAMES, columns(dbm, gain, seed)) for seed, (dbm, gain) in enumerate(plan, 5)))
    return path


def test_command_prints_each_mode(tmp_path, capsys):
    plan = [(-60, 8.0), (-30, 8.0), (-20, 7.0), (-60, 2.5), (-20, 2.5), (-10, 2.0)]
    path = write(tmp_path / "blocking.raw", plan)
    assert main(["--raw", str(path), "--levels", "3", "--low-levels", "3"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["blocker3_change_db"]) == pytest.approx(20 * math.log10(7 / 8), abs=0.02)
    assert float(lines["blocker_1db_dbm"]) == pytest.approx(-30 + 10 * 1 / 1.16, abs=0.1)
    assert float(lines["low_blocker_1db_dbm"]) == pytest.approx(-20 + 10 * 1 / 1.94, abs=0.1)


def test_command_refuses_a_short_record(tmp_path, capsys):
    path = write(tmp_path / "blocking.raw", [(-60, 8.0), (-30, 8.0)])
    assert main(["--raw", str(path), "--levels", "3", "--low-levels", "3"]) == 1
    assert "holds 2 levels where the deck steps 6" in capsys.readouterr().err
