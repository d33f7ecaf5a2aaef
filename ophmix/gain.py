"""Conversion gain and wake-up time from ngspice transient records."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ophmix.rawfile import RawFileError, read_raw, record_path

F_OUT = 20e6
F_IN_CONVERSION = 2.02e9
F_IN_WAKEUP = 1.02e9
SETTLE_DB = 1.0
SLIDE_STEP = 1e-9
NO_TONE_PRINTED = -999.0

POINTS_PER_PERIOD = 64
SPLINE_MARGIN = 8

# Windows and period counts are compared with this slack, in periods, so that a record
# ending exactly on a period boundary is not lost to rounding.
PERIOD_SLACK = 1e-6

# A tone below this fraction of the window's peak magnitude is rounding residue and
# counts as absent. Real tones, even a clamped output's, sit far above it.
NO_TONE_FRACTION = 1e-12

# A conversion window counts a tone only when its amplitude is at least this fraction
# (-60 dB) of the port's level, which is the amplitude of one tone carrying all of the
# port's power after the mean is removed. The wanted tones are the largest thing on their
# ports, and one 40 dB under a blocker must still count. An RF frequency that the bench
# does not drive reads 87 dB or more under the pin's level once the start-up has passed.
TONE_LEVEL_FRACTION = 1e-3

# The halves of the bench records agree within a few tenths of a dB. A tone doubling
# between them (6 dB) is an unsettled record and reads low, but halves this far apart
# hold no steady tone. A frequency that the bench does not drive reads that way, with
# the start-up transient in the first half and the interpolation floor in the second.
HALVES_APART_DB = 10.0


class GainError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    gain_db: float
    if_amplitude: float
    rf_amplitude: float
    if_level: float
    rf_level: float


@dataclass(frozen=True)
class Conversion:
    gain_db: float
    gain_first_db: float
    gain_second_db: float
    if_amplitude: float
    rf_amplitude: float
    start: float
    periods: int


@dataclass(frozen=True)
class Wakeup:
    wake_ns: float
    final_gain_db: float
    window_gains_db: tuple
    slid_gains_db: tuple
    step_ns: float


def _record(time, if_p, if_n, rf_in):
    time, if_p, if_n, rf_in = (np.asarray(vector, dtype=np.float64) for vector in (time, if_p, if_n, rf_in))
    if time.ndim != 1 or any(vector.shape != time.shape for vector in (if_p, if_n, rf_in)):
        raise GainError("time, if_p, if_n and rf_in must be vectors of the same length")
    if len(time) < 2:
        raise GainError("the record holds fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise GainError("time is not finite and increasing")
    return time, if_p - if_n, rf_in


def _check_number(value, label, positive=False):
    if not math.isfinite(value) or (positive and value <= 0):
        raise GainError(f"{label} {value} is not a {'positive ' if positive else ''}number")


def _resampled(time, signal, frequency, start, periods, highest):
    time = np.asarray(time, dtype=np.float64)
    signal = np.asarray(signal, dtype=np.float64)
    if time.shape != signal.shape or time.ndim != 1:
        raise GainError("time and signal must be vectors of the same length")
    _check_number(frequency, "tone frequency", positive=True)
    _check_number(start, "window start")
    _check_number(periods, "period count", positive=True)
    if periods != int(periods):
        raise GainError(f"window of {periods} periods is not a whole number of periods")
    periods = int(periods)
    highest = frequency if highest is None else max(frequency, highest)

    # window inside the record
    span = periods / frequency
    stop = start + span
    slack = PERIOD_SLACK / frequency
    if len(time) < 2 or start < time[0] - slack or stop > time[-1] + slack:
        raise GainError(
            f"window {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside the record "
            f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)"
        )

    # samples around the window
    first = max(np.searchsorted(time, start, side="right") - 1 - SPLINE_MARGIN, 0)
    last = min(np.searchsorted(time, stop, side="left") + 1 + SPLINE_MARGIN, len(time))
    times = time[first:last]
    values = signal[first:last]
    if np.any(np.diff(times) < 0):
        raise GainError("time does not increase monotonically")
    if not np.all(np.isfinite(values)):
        raise GainError("the signal holds non-finite samples in the window")

    # repeated time points, which the spline refuses
    keep = np.append(np.diff(times) > 0, True)
    times = times[keep]
    values = values[keep]
    if len(times) < 4:
        raise GainError("too few samples in the window")

    # uniform grid, no coarser than the simulator's own steps
    inside = np.count_nonzero((times >= start) & (times < stop))
    count = max(math.ceil(POINTS_PER_PERIOD * highest * span), inside, 4 * periods)
    grid = start + np.arange(count) * (span / count)
    return CubicSpline(times, values)(grid), periods


def _tone(time, signal, frequency, start, periods, highest=None):
    """Peak amplitude of the tone and the port's level, both in the window."""
    resampled, periods = _resampled(time, signal, frequency, start, periods, highest)

    # single-bin DFT over whole periods
    count = len(resampled)
    phase = 2 * np.pi * periods * np.arange(count) / count
    bin_value = np.sum(resampled * np.exp(-1j * phase)) * 2 / count
    level = math.sqrt(2) * np.std(resampled)
    return float(abs(bin_value)), float(level)


def tone_amplitude(time, signal, frequency, start, periods, highest=None):
    """Peak amplitude of the tone at frequency over [start, start + periods / frequency)."""
    return _tone(time, signal, frequency, start, periods, highest)[0]


def _has_tone(amplitude, samples):
    return amplitude > NO_TONE_FRACTION * np.max(np.abs(samples))


def _whole_periods(count, what):
    nearest = round(count)
    if nearest < 1 or abs(count - nearest) > PERIOD_SLACK * max(nearest, 1):
        raise GainError(f"the window holds {count:.6g} {what} periods, not a whole number")
    return nearest


def _window_samples(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return signal[inside] if np.any(inside) else signal


def window_gain(time, if_p, if_n, rf_in, f_in, f_out, start, periods):
    """Gain in dB and peak amplitudes over a window of whole IF periods.

    The gain is minus infinity when the IF carries no tone at all.
    """
    time, output, rf_in = _record(time, if_p, if_n, rf_in)
    _check_number(f_in, "input frequency", positive=True)
    _check_number(f_out, "output frequency", positive=True)
    _check_number(start, "window start")

    rf_periods = _whole_periods(periods * f_in / f_out, "RF")
    highest = max(f_in, f_out)
    if_amplitude, if_level = _tone(time, output, f_out, start, periods, highest)
    rf_amplitude, rf_level = _tone(time, rf_in, f_in, start, rf_periods, highest)

    stop = start + periods / f_out
    if not _has_tone(rf_amplitude, _window_samples(time, rf_in, start, stop)):
        raise GainError(
            f"no input tone at {f_in:.6g} Hz on the RF pin from {start * 1e9:.6g} ns "
            f"to {stop * 1e9:.6g} ns (zero input amplitude)"
        )
    if not _has_tone(if_amplitude, _window_samples(time, output, start, stop)):
        return Reading(-math.inf, if_amplitude, rf_amplitude, if_level, rf_level)
    return Reading(20 * math.log10(if_amplitude / rf_amplitude), if_amplitude, rf_amplitude, if_level, rf_level)


def worst_gain(gains):
    """The lowest of several gain readings in dB."""
    gains = [float(gain) for gain in gains]
    if not gains:
        raise GainError("no gain readings to compare")

    # min() passes a NaN through or not depending on where it stands
    if any(math.isnan(gain) for gain in gains):
        raise GainError("a gain reading is not a number")
    return min(gains)


def _record_periods(time, start, f_out):
    count = math.floor((time[-1] - start) * f_out + PERIOD_SLACK)
    if count < 2:
        raise GainError(
            f"fewer than two whole IF periods from {start * 1e9:.6g} ns to the end of the record"
        )
    return count


def _stands_out(amplitude, level):
    return amplitude > TONE_LEVEL_FRACTION * level


def _against(amplitude, level):
    return (
        f"it reads {amplitude * 1e3:.3g} mV against the {level * 1e3:.3g} mV level of the port, "
        f"and a tone must come within {-20 * math.log10(TONE_LEVEL_FRACTION):g} dB of it"
    )


def _check_tones(reading, f_in, f_out, start, stop):
    window = f"from {start * 1e9:.6g} ns to {stop * 1e9:.6g} ns"
    if not _stands_out(reading.rf_amplitude, reading.rf_level):
        raise GainError(
            f"no input tone at {f_in:.6g} Hz on the RF pin {window}: "
            + _against(reading.rf_amplitude, reading.rf_level)
        )

    # An IF of rounding residue alone reads minus infinity
    if reading.gain_db == -math.inf or not _stands_out(reading.if_amplitude, reading.if_level):
        raise GainError(
            f"no output tone at {f_out:.6g} Hz at the IF port {window}: "
            + _against(reading.if_amplitude, reading.if_level)
        )


def conversion(time, if_p, if_n, rf_in, f_in=F_IN_CONVERSION, f_out=F_OUT, start=None):
    """Conversion gain over the whole IF periods from start to the end of the record.

    The window is split into two halves of whole IF periods and the lower gain is
    reported, so a record that has not settled reads low. Both tones must stand out on
    their ports in each half, and the halves must agree within HALVES_APART_DB.
    """
    time = _record(time, if_p, if_n, rf_in)[0]
    _check_number(f_in, "input frequency", positive=True)
    _check_number(f_out, "output frequency", positive=True)
    start = float(time[0]) if start is None else float(start)
    _check_number(start, "window start")
    periods = _record_periods(time, start, f_out)

    first = periods // 2
    middle = start + first / f_out
    end = start + periods / f_out
    first_half = window_gain(time, if_p, if_n, rf_in, f_in, f_out, start, first)
    _check_tones(first_half, f_in, f_out, start, middle)
    second_half = window_gain(time, if_p, if_n, rf_in, f_in, f_out, middle, periods - first)
    _check_tones(second_half, f_in, f_out, middle, end)
    whole = window_gain(time, if_p, if_n, rf_in, f_in, f_out, start, periods)

    apart = abs(first_half.gain_db - second_half.gain_db)
    if apart > HALVES_APART_DB:
        raise GainError(
            f"the two halves read {first_half.gain_db:.4g} and {second_half.gain_db:.4g} dB, "
            f"{apart:.3g} dB apart, more than the {HALVES_APART_DB:g} dB that settling explains, "
            "so the record has not settled or holds no steady tones at these frequencies"
        )

    return Conversion(
        gain_db=worst_gain([first_half.gain_db, second_half.gain_db]),
        gain_first_db=first_half.gain_db,
        gain_second_db=second_half.gain_db,
        if_amplitude=whole.if_amplitude,
        rf_amplitude=whole.rf_amplitude,
        start=start,
        periods=periods,
    )


def wakeup(
    time, if_p, if_n, rf_in, f_in=F_IN_WAKEUP, f_out=F_OUT, enable=0.0, settle_db=SETTLE_DB, step=SLIDE_STEP
):
    """Wake-up time from the gain over one IF period, slid from enable in steps of at most step.

    wake_ns is the end of the earliest window from which every later window is within
    settle_db of the last one, counted from enable. The gains of the windows aligned to
    enable are returned beside it.
    """
    time = _record(time, if_p, if_n, rf_in)[0]
    _check_number(f_in, "input frequency", positive=True)
    _check_number(f_out, "output frequency", positive=True)
    _check_number(step, "window step", positive=True)
    enable = float(enable)
    _check_number(enable, "enable time")
    if enable < time[0]:
        raise GainError(f"enable at {enable * 1e9:.6g} ns is before the record starts")
    periods = _record_periods(time, enable, f_out)

    # window starts on a grid that holds the aligned windows
    per_period = math.ceil(1 / (f_out * step) - PERIOD_SLACK)
    span = (time[-1] - enable) * f_out
    count = math.floor((span - 1 + PERIOD_SLACK) * per_period) + 1
    starts = enable + np.arange(count) / (per_period * f_out)
    gains = [window_gain(time, if_p, if_n, rf_in, f_in, f_out, start, 1).gain_db for start in starts]
    aligned = tuple(gains[index * per_period] for index in range(periods))

    final = gains[-1]
    if not math.isfinite(final):
        raise GainError("the last IF period carries no tone, so the gain never settles")

    settled = count - 1
    while settled > 0 and abs(gains[settled - 1] - final) <= settle_db:
        settled -= 1

    # The last window agrees with itself, so one more whole IF period must confirm it.
    if count - 1 - settled < per_period:
        raise GainError(
            f"the gain is within {settle_db:g} dB of its final value only from the window "
            f"ending {(settled / per_period + 1) / f_out * 1e9:.6g} ns after enable, less than "
            "one IF period before the last, so the record ends before it settles"
        )

    return Wakeup(
        wake_ns=(settled / per_period + 1) / f_out * 1e9,
        final_gain_db=final,
        window_gains_db=aligned,
        slid_gains_db=tuple(gains),
        step_ns=1e9 / (per_period * f_out),
    )


# command line

def _printable(gain):
    return gain if gain > NO_TONE_PRINTED else NO_TONE_PRINTED


def _figure(name, value):
    return f"{name} = {value:.6g}"


def _load(arguments, default_name):
    plot = read_raw(record_path(arguments.raw, default_name))
    return [plot[name] for name in ("time", "v(if_p)", "v(if_n)", "v(rf_in)")]


def _run_conversion(arguments):
    time, if_p, if_n, rf_in = _load(arguments, "conversion.raw")
    result = conversion(time, if_p, if_n, rf_in, arguments.f_in, arguments.f_out, arguments.start)
    return [
        _figure("gain_db", _printable(result.gain_db)),
        _figure("gain_first_db", _printable(result.gain_first_db)),
        _figure("gain_second_db", _printable(result.gain_second_db)),
        _figure("if_amplitude_mv", result.if_amplitude * 1e3),
        _figure("rf_amplitude_mv", result.rf_amplitude * 1e3),
    ]


def mode_change(time, if_p, if_n, rf_in, to_low, to_high, f_in=F_IN_WAKEUP, f_out=F_OUT):
    """Settling times of the gain after the mode moves to low gain at to_low and back at to_high.

    Each change is read as a wake-up from its own edge, over the record up to the next edge
    or the end, so its final value is the gain just before the next change.
    """
    time = np.asarray(time, dtype=np.float64)
    _check_number(to_low, "low-gain edge")
    _check_number(to_high, "high-gain edge")
    if not to_low < to_high:
        raise GainError(f"the low-gain edge at {to_low * 1e9:.6g} ns is not before the high-gain one at {to_high * 1e9:.6g} ns")
    if to_high > time[-1]:
        raise GainError(f"the record ends before the high-gain edge at {to_high * 1e9:.6g} ns")
    first = time <= to_high
    second = time >= to_high
    vectors = [np.asarray(vector, dtype=np.float64) for vector in (if_p, if_n, rf_in)]
    down = wakeup(time[first], *[vector[first] for vector in vectors], f_in, f_out, to_low)
    up = wakeup(time[second], *[vector[second] for vector in vectors], f_in, f_out, to_high)
    return down, up


def _run_mode_change(arguments):
    time, if_p, if_n, rf_in = _load(arguments, "mode_change.raw")
    down, up = mode_change(time, if_p, if_n, rf_in, arguments.to_low, arguments.to_high, arguments.f_in, arguments.f_out)
    return [
        _figure("to_low_ns", down.wake_ns),
        _figure("to_high_ns", up.wake_ns),
        _figure("mode_change_ns", max(down.wake_ns, up.wake_ns)),
        _figure("low_gain_db", down.final_gain_db),
        _figure("high_gain_db", up.final_gain_db),
        _figure("gain_step_db", up.final_gain_db - down.final_gain_db),
    ]


def _run_wakeup(arguments):
    time, if_p, if_n, rf_in = _load(arguments, "wakeup.raw")
    result = wakeup(time, if_p, if_n, rf_in, arguments.f_in, arguments.f_out, arguments.enable)
    lines = [
        _figure("wake_ns", result.wake_ns),
        _figure("final_gain_db", result.final_gain_db),
    ]
    for index, gain in enumerate(result.window_gains_db, start=1):
        lines.append(_figure(f"window{index}_gain_db", _printable(gain)))
    return lines


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m ophmix.gain",
        description="Read conversion gain, wake-up time or gain-mode settling from an ngspice raw file.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    for name, default_f_in in (("conversion", F_IN_CONVERSION), ("wakeup", F_IN_WAKEUP), ("mode_change", F_IN_WAKEUP)):
        command = commands.add_parser(name)
        command.add_argument("--raw", metavar="PATH", help=f"raw file (default $SIGNOFF_DIR/{name}.raw)")
        command.add_argument("--f-in", type=float, metavar="HZ", default=default_f_in, help=f"RF tone in Hz (default {default_f_in:g})")
        command.add_argument("--f-out", type=float, metavar="HZ", default=F_OUT, help=f"IF tone in Hz (default {F_OUT:g})")
        if name == "conversion":
            command.add_argument("--start", type=float, metavar="S", help="window start in s (default: the record start)")
        elif name == "mode_change":
            command.add_argument("--to-low", type=float, metavar="S", required=True, help="time of gain_low's rising edge in s")
            command.add_argument("--to-high", type=float, metavar="S", required=True, help="time of its falling edge in s")
        else:
            command.add_argument("--enable", type=float, metavar="S", default=0.0, help="enable time in s (default 0)")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    run = {"conversion": _run_conversion, "wakeup": _run_wakeup, "mode_change": _run_mode_change}[arguments.command]
    try:
        lines = run(arguments)
    except (GainError, RawFileError, OSError) as error:
        print(f"ophmix.gain {arguments.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
