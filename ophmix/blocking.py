"""Wanted-signal gain against a blocker's level, from a record of one plot a level in each mode."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .gain import F_OUT, GainError, tone_amplitude, window_gain
from .model import available_power_dbm
from .rawfile import RawFileError, read_plots, record_path

F_WANTED = 2.02e9
F_BLOCKER = 2.12e9
START = 20e-9
CHANGE_DB = 1.0


class BlockingError(GainError):
    pass


@dataclass(frozen=True)
class Level:
    blocker_dbm: float
    wanted_dbm: float
    gain_db: float


def read_level(time, if_p, if_n, rf_in, source, start=START, f_wanted=F_WANTED, f_blocker=F_BLOCKER, f_out=F_OUT):
    """Blocker and wanted levels at the source and the wanted's gain over the pin, over one IF period."""
    time, source = np.asarray(time, dtype=np.float64), np.asarray(source, dtype=np.float64)
    reading = window_gain(time, if_p, if_n, rf_in, f_wanted, f_out, start, 1)
    if not math.isfinite(reading.gain_db):
        raise BlockingError(f"no IF tone at {f_out:.6g} Hz from {start * 1e9:.6g} ns")
    levels = []
    for frequency in (f_blocker, f_wanted):
        periods = frequency / f_out
        if abs(periods - round(periods)) > 1e-6:
            raise BlockingError(f"one IF period holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
        amplitude = tone_amplitude(time, source, frequency, start, round(periods), max(f_blocker, f_wanted))
        if not amplitude > 0:
            raise BlockingError(f"no source tone at {frequency:.6g} Hz")
        levels.append(available_power_dbm(amplitude))
    return Level(blocker_dbm=levels[0], wanted_dbm=levels[1], gain_db=reading.gain_db)


def desensitising_level(levels, change_db=CHANGE_DB):
    """Blocker level at which the wanted's gain first moves change_db either way from the
    weakest blocker's, interpolated linearly in dBm; None where it never does."""
    levels = sorted(levels, key=lambda level: level.blocker_dbm)
    if len(levels) < 2:
        raise BlockingError(f"{len(levels)} levels, at least two are needed")
    if np.any(np.diff([level.blocker_dbm for level in levels]) < 0.01):
        raise BlockingError("two levels share one blocker power")
    reference = levels[0].gain_db
    changes = [abs(level.gain_db - reference) for level in levels]
    for index in range(1, len(levels)):
        if changes[index] >= change_db:
            share = (change_db - changes[index - 1]) / (changes[index] - changes[index - 1])
            low, high = levels[index - 1].blocker_dbm, levels[index].blocker_dbm
            return low + share * (high - low)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ophmix.blocking",
        description="Print the wanted signal's gain at each blocker level and, for each gain mode, "
        "the blocker level (dBm available at the source) at which that gain moves 1 dB.",
    )
    parser.add_argument("--raw", metavar="PATH", help="raw file (default $SIGNOFF_DIR/blocking.raw)")
    parser.add_argument("--levels", type=int, metavar="N", required=True, help="levels that the deck steps in high gain")
    parser.add_argument("--low-levels", type=int, metavar="N", required=True, help="levels that it steps in low gain, after them")
    arguments = parser.parse_args(argv)

    try:
        path = record_path(arguments.raw, "blocking.raw")
        plots = read_plots(path)
        expected = arguments.levels + arguments.low_levels
        if len(plots) != expected:
            raise BlockingError(f"{path} holds {len(plots)} levels where the deck steps {expected}")
        levels = [read_level(*[plot[name] for name in ("time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(src)")])
                  for plot in plots]
        modes = (("", levels[:arguments.levels]), ("low_", levels[arguments.levels:]))
        lines = []
        for prefix, mode_levels in modes:
            mode_levels = sorted(mode_levels, key=lambda level: level.blocker_dbm)
            reference = mode_levels[0].gain_db
            for number, level in enumerate(mode_levels, start=1):
                lines.append(f"{prefix}blocker{number}_dbm = {level.blocker_dbm:.6g}")
                lines.append(f"{prefix}blocker{number}_gain_db = {level.gain_db:.6g}")
                lines.append(f"{prefix}blocker{number}_change_db = {level.gain_db - reference:.6g}")
            point = desensitising_level(mode_levels)
            if point is None:
                print(f"blocking: {prefix or 'high_'}gain: the wanted's gain moves under {CHANGE_DB:g} dB up to "
                      f"{mode_levels[-1].blocker_dbm:.4g} dBm", file=sys.stderr)
            else:
                lines.append(f"{prefix}blocker_1db_dbm = {point:.6g}")
    except (GainError, RawFileError, OSError) as error:
        print(f"blocking: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
