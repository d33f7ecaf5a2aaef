"""Input 1 dB compression point from a conversion record stepped in RF level."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .gain import F_OUT, GainError, tone_amplitude, window_gain
from .model import available_power_dbm
from .rawfile import RawFileError, read_plots, record_path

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
    return plots, [[plot[name] for name in names] for plot in plots]


# The LNA side of each pair: its output, the emitter node behind the input capacitor
PAIRS = (("p", "v(xcore.out_cb)", "v(xcore.xquad.ep)"), ("n", "v(xcore.out_ce)", "v(xcore.xquad.en)"))
CAPACITOR_COPY = "i(vcopy)"
CAPACITOR_COPY_VOLTS = 0.1
CHOKE = "v(xrf.choke_mid)"
CHOKE_OHMS = 0.5


@dataclass(frozen=True)
class Currents:
    cb_ma: float
    pair_p_ma: float
    pair_n_ma: float
    pin_v: float


def read_currents(plot, start=START, periods=PERIODS, f_in=F_IN, f_out=F_OUT):
    """CB branch DC current, each pair's RF current and the pin amplitude over the window.

    A pair's current is the voltage across its input capacitor times the admittance of a
    copy of that capacitor, which the deck drives with CAPACITOR_COPY_VOLTS at f_in.
    """
    time = np.asarray(plot["time"], dtype=np.float64)
    rf_periods = round(periods * f_in / f_out)
    stop = start + periods / f_out
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CompressionError(f"the record ends before the window from {start * 1e9:.6g} ns")

    copy = tone_amplitude(time, np.asarray(plot[CAPACITOR_COPY], dtype=np.float64), f_in, start, rf_periods, f_in)
    if not copy > 0:
        raise CompressionError("the input capacitor's copy carries no current")
    admittance = copy / CAPACITOR_COPY_VOLTS

    pair = {}
    for side, output, emitter in PAIRS:
        across = np.asarray(plot[output], dtype=np.float64) - np.asarray(plot[emitter], dtype=np.float64)
        pair[side] = tone_amplitude(time, across, f_in, start, rf_periods, f_in) * admittance

    choke = np.asarray(plot[CHOKE], dtype=np.float64)[inside]
    cb = float(np.trapezoid(choke, time[inside]) / (time[inside][-1] - time[inside][0])) / CHOKE_OHMS
    pin = tone_amplitude(time, np.asarray(plot["v(rf_in)"], dtype=np.float64), f_in, start, rf_periods, f_in)
    return Currents(cb_ma=cb * 1e3, pair_p_ma=pair["p"] * 1e3, pair_n_ma=pair["n"] * 1e3, pin_v=pin)


def _level_at(levels, dbm, mode):
    for index, level in enumerate(levels):
        if abs(level.available_dbm - dbm) < 0.05:
            return index
    raise CompressionError(f"the {mode} record holds no level at {dbm:g} dBm")


def _mode_lines(prefix, levels):
    lines = []
    for number, level in enumerate(levels, start=1):
        lines.append(f"{prefix}level{number}_dbm = {level.available_dbm:.6g}")
        lines.append(f"{prefix}level{number}_gain_db = {level.gain_db:.6g}")
        lines.append(f"{prefix}level{number}_if_common_v = {level.if_common_v:.6g}")
    return lines


# the level at which each mode's currents are printed
CURRENT_LEVEL_DBM = -15.0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ophmix.compression",
        description="Print the gain and IF common mode at each RF level and the input 1 dB "
        "compression point (dBm available at the source) from a raw file of one plot a level. "
        "With --low-levels, the last plots are the low-gain mode's, and the gain step, the "
        "IF common-mode step and each mode's currents are printed too.",
    )
    parser.add_argument("--raw", metavar="PATH", help="raw file (default $SIGNOFF_DIR/compression.raw)")
    parser.add_argument("--start", type=float, metavar="S", default=START, help=f"window start in s (default {START:g})")
    parser.add_argument("--periods", type=int, metavar="N", default=PERIODS, help=f"IF periods read (default {PERIODS})")
    parser.add_argument("--levels", type=int, metavar="N",
                        help="levels that the deck steps (in high gain, with --low-levels); a record of another number fails")
    parser.add_argument("--low-levels", type=int, metavar="N",
                        help="levels that the deck steps in low gain, after the high-gain ones")
    arguments = parser.parse_args(argv)

    try:
        if arguments.low_levels is not None and (arguments.levels is None or arguments.low_levels < 2):
            raise CompressionError("--low-levels needs --levels and at least two low-gain levels")
        path = record_path(arguments.raw, "compression.raw")
        plots, records = _load(path)
        levels = [read_level(*vectors, start=arguments.start, periods=arguments.periods) for vectors in records]
        if not levels:
            raise CompressionError(f"{path} holds no plot")

        # A record cut at a plot boundary is a valid raw file with fewer levels
        expected = None if arguments.levels is None else arguments.levels + (arguments.low_levels or 0)
        if expected is not None and len(levels) != expected:
            raise CompressionError(f"{path} holds {len(levels)} levels where the deck steps {expected}")

        high = levels[:arguments.levels] if arguments.low_levels else levels
        high_order = sorted(range(len(high)), key=lambda index: high[index].available_dbm)
        high = [high[index] for index in high_order]
        point = compression_point([level.available_dbm for level in high], [level.transfer_db for level in high])
        lines = _mode_lines("", high)
        lines.append(f"small_signal_gain_db = {high[0].gain_db:.6g}")
        lines.append(f"p1db_dbm = {point:.6g}")

        if arguments.low_levels:
            low_plots = plots[arguments.levels:]
            low = levels[arguments.levels:]
            low_order = sorted(range(len(low)), key=lambda index: low[index].available_dbm)
            low = [low[index] for index in low_order]
            low_plots = [low_plots[index] for index in low_order]
            high_plots = [plots[:arguments.levels][index] for index in high_order]
            lines += _mode_lines("low_", low)
            lines.append(f"small_signal_gain_low_db = {low[0].gain_db:.6g}")
            lines.append(f"gain_step_db = {high[0].gain_db - low[0].gain_db:.6g}")
            lines.append(f"if_common_step_mv = {abs(high[0].if_common_v - low[0].if_common_v) * 1e3:.6g}")

            # Each pair's RF current per volt at the pin, small-signal, low gain over high
            small = {mode: read_currents(mode_plots[0], arguments.start, arguments.periods)
                     for mode, mode_plots in (("high", high_plots), ("low", low_plots))}
            ratios = [getattr(small["low"], side) / small["low"].pin_v / (getattr(small["high"], side) / small["high"].pin_v)
                      for side in ("pair_p_ma", "pair_n_ma")]
            lines.append(f"pair_current_ratio = {max(ratios):.6g}")

            for mode, mode_levels, mode_plots, suffix in (("high-gain", high, high_plots, ""),
                                                           ("low-gain", low, low_plots, "_low")):
                quiet = small["high" if suffix == "" else "low"]
                strong = read_currents(mode_plots[_level_at(mode_levels, CURRENT_LEVEL_DBM, mode)],
                                       arguments.start, arguments.periods)
                lines.append(f"cb_current{suffix}_ma = {quiet.cb_ma:.6g}")
                lines.append(f"cb_current{suffix}_15dbm_ma = {strong.cb_ma:.6g}")
                lines.append(f"pair_p{suffix}_15dbm_ma = {strong.pair_p_ma:.6g}")
                lines.append(f"pair_n{suffix}_15dbm_ma = {strong.pair_n_ma:.6g}")

            # Low gain is read for its compression point where the rows ask for it; elsewhere
            # it may still be short of 1 dB at the top level, which is printed and not a failure.
            try:
                low_point = compression_point([level.available_dbm for level in low], [level.transfer_db for level in low])
                lines.append(f"p1db_low_dbm = {low_point:.6g}")
            except CompressionError as error:
                print(f"compression: low gain: {error}", file=sys.stderr)
    except (GainError, RawFileError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
