"""Input 1 dB compression point from a conversion record stepped in RF level."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .gain import F_OUT, GainError, tone_amplitude, window_gain
from .model import available_power_dbm
from .rawfile import RawFileError, read_plots

F_IN = 2.02e9
START = 20e-9
PERIODS = 1
DROP_DB = 1.0

# A cubic is 0.1 dB down 10 dB under its compression point, so a lowest level any
# closer than that is no small-signal reference.
SMALL_SIGNAL_MARGIN_DB = 10.0


class CompressionError(GainError):
    pass


@dataclass(frozen=True)
class Level:
    available_dbm: float
    gain_db: float
    transfer_db: float
    if_common_v: float


def _finite(values, label):
    values = np.asarray(values, dtype=np.float64)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise CompressionError(f"{label} holds a value that is not a finite number")
    return values


def compression_point(available_dbm, transfer_db, drop_db=DROP_DB):
    """Available input power in dBm at which the transfer has fallen drop_db under its lowest level's.

    The transfer's amplitude ratio is interpolated linearly in input power between the two
    levels that straddle the drop, which is exact for a cubic.
    """
    available_dbm = _finite(available_dbm, "the input levels")
    transfer_db = _finite(transfer_db, "the transfer readings")
    if len(available_dbm) != len(transfer_db):
        raise CompressionError("input levels and transfer readings differ in number")
    if len(available_dbm) < 3:
        raise CompressionError(f"{len(available_dbm)} levels, at least three are needed")
    order = np.argsort(available_dbm)
    available_dbm, transfer_db = available_dbm[order], transfer_db[order]
    if np.any(np.diff(available_dbm) < 0.01):
        raise CompressionError("two levels share one input power")

    ratio = 10 ** ((transfer_db - transfer_db[0]) / 20)
    target = 10 ** (-drop_db / 20)
    below = np.nonzero(ratio < target)[0]
    if len(below) == 0:
        raise CompressionError(
            f"the transfer never falls {drop_db:g} dB up to {available_dbm[-1]:.4g} dBm, "
            "so the levels stop short of compression"
        )
    index = below[0]
    power = 10 ** (available_dbm / 10)
    share = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])
    point_dbm = 10 * math.log10(power[index - 1] + share * (power[index] - power[index - 1]))

    if point_dbm - available_dbm[0] < SMALL_SIGNAL_MARGIN_DB:
        raise CompressionError(
            f"the lowest level, {available_dbm[0]:.4g} dBm, lies within {SMALL_SIGNAL_MARGIN_DB:g} dB "
            f"of the compression point ({point_dbm:.4g} dBm), so the record starts compressed"
        )
    return point_dbm


def read_level(time, if_p, if_n, rf_in, source, start=START, periods=PERIODS, f_in=F_IN, f_out=F_OUT):
    """Input level, gain over the RF pin, transfer from the source EMF and IF common mode of one run."""
    time, if_p, if_n, rf_in, source = (np.asarray(vector, dtype=np.float64) for vector in (time, if_p, if_n, rf_in, source))
    reading = window_gain(time, if_p, if_n, rf_in, f_in, f_out, start, periods)
    if not math.isfinite(reading.gain_db):
        raise CompressionError(f"no IF tone at {f_out:.6g} Hz from {start * 1e9:.6g} ns")

    rf_periods = round(periods * f_in / f_out)
    emf = tone_amplitude(time, source, f_in, start, rf_periods, max(f_in, f_out))
    if not emf > 0:
        raise CompressionError(f"no source tone at {f_in:.6g} Hz from {start * 1e9:.6g} ns")

    stop = start + periods / f_out
    inside = (time >= start) & (time <= stop)
    common = (if_p[inside] + if_n[inside]) / 2
    if_common = float(np.trapezoid(common, time[inside]) / (time[inside][-1] - time[inside][0]))

    return Level(
        available_dbm=available_power_dbm(emf),
        gain_db=reading.gain_db,
        transfer_db=20 * math.log10(reading.if_amplitude / emf),
        if_common_v=if_common,
    )


def _load(path):
    plots = read_plots(path)
    names = ("time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(src)")
    return [[plot[name] for name in names] for plot in plots]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ophmix.compression",
        description="Print the gain and IF common mode at each RF level and the input 1 dB "
        "compression point (dBm available at the source) from a raw file of one plot a level.",
    )
    parser.add_argument("--raw", metavar="PATH", help="raw file (default $SIGNOFF_DIR/compression.raw)")
    parser.add_argument("--start", type=float, metavar="S", default=START, help=f"window start in s (default {START:g})")
    parser.add_argument("--periods", type=int, metavar="N", default=PERIODS, help=f"IF periods read (default {PERIODS})")
    parser.add_argument("--levels", type=int, metavar="N",
                        help="levels that the deck steps; a record of another number fails")
    arguments = parser.parse_args(argv)

    try:
        path = arguments.raw
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise CompressionError("SIGNOFF_DIR is not set and no --raw file was given")
            path = os.path.join(folder, "compression.raw")
        levels = [read_level(*vectors, start=arguments.start, periods=arguments.periods) for vectors in _load(path)]
        if not levels:
            raise CompressionError(f"{path} holds no plot")

        # A record cut at a plot boundary is a valid raw file with fewer levels
        if arguments.levels is not None and len(levels) != arguments.levels:
            raise CompressionError(f"{path} holds {len(levels)} levels where the deck steps {arguments.levels}")
        levels.sort(key=lambda level: level.available_dbm)
        point = compression_point([level.available_dbm for level in levels], [level.transfer_db for level in levels])
    except (GainError, RawFileError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    lines = []
    for number, level in enumerate(levels, start=1):
        lines.append(f"level{number}_dbm = {level.available_dbm:.6g}")
        lines.append(f"level{number}_gain_db = {level.gain_db:.6g}")
        lines.append(f"level{number}_if_common_v = {level.if_common_v:.6g}")
    lines.append(f"small_signal_gain_db = {levels[0].gain_db:.6g}")
    lines.append(f"p1db_dbm = {point:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
