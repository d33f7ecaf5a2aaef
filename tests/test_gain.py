import math
import re

import numpy as np
import pytest

from make_cases import (
    CASES,
    F_IN_CONVERSION,
    F_IN_WAKEUP,
    F_OUT,
    NGSPICE_ASCII_GAIN_DB,
    NGSPICE_BINARY_GAIN_DB,
    RINGING_GAIN_DB,
    ngspice_like_times,
    ringing_record,
    step_settle_time,
)
from ophmix.gain import GainError, conversion, mode_change, tone_amplitude, wakeup, window_gain, worst_gain
from ophmix.rawfile import read_raw

LO = 2e9
PERIOD = 1 / F_OUT


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def db(ratio):
    return 20 * math.log10(ratio)


def times(stop, seed=1, max_step=25e-12, breakpoints=()):
    return ngspice_like_times(stop, max_step, seed, breakpoints)


def differential(time, amplitude, frequency=F_OUT, phase=0.0, common=1.2):
    half = sine(time, amplitude / 2, frequency, phase)
    return common + half, common - half


# synthetic IF tone against its known gain

@pytest.mark.parametrize(
    "if_amplitude, rf_amplitude, phase, seed",
    [(50e-3, 10e-3, 0.0, 1), (3e-3, 1e-3, 1.1, 2), (0.2, 5e-3, 2.5, 3), (10e-3, 20e-3, 4.0, 4)],
)
def test_if_tone_reads_its_gain(if_amplitude, rf_amplitude, phase, seed):
    time = times(4 * PERIOD, seed)
    if_p, if_n = differential(time, if_amplitude, phase=phase)

    # LO feedthrough and DC offset on the output must not count
    if_p = if_p + sine(time, 30e-3, LO) + 2e-3
    if_n = if_n + sine(time, 30e-3, LO, 0.4)
    rf_in = sine(time, rf_amplitude, F_IN_CONVERSION, phase / 3)

    reading = window_gain(time, if_p, if_n, rf_in, F_IN_CONVERSION, F_OUT, 0.0, 4)
    assert reading.gain_db == pytest.approx(db(if_amplitude / rf_amplitude), abs=0.1)


def test_amplitude_is_peak():
    time = times(3 * PERIOD, seed=5)
    amplitude = tone_amplitude(time, 0.3 * np.cos(2 * np.pi * F_OUT * time), F_OUT, 0.0, 3)
    assert amplitude == pytest.approx(0.3, rel=1e-4)


# tones that a bench meets at the wrong frequency

WRONG_TONES = [
    pytest.param(LO, id="lo_2ghz"),
    pytest.param(F_IN_CONVERSION, id="rf_2p02ghz"),
    pytest.param(2 * F_OUT, id="twice_if"),
    pytest.param(0.0, id="dc"),
    pytest.param(
        1.5 * F_OUT,
        id="not_harmonic_30mhz",
        marks=pytest.mark.xfail(
            strict=True,
            reason="a rectangular window of 5 IF periods leaks a 30 MHz tone (7.5 cycles) "
            "into the 20 MHz bin at about -18 dB",
        ),
    ),
]


@pytest.mark.parametrize("frequency", WRONG_TONES)
def test_wrong_frequency_reads_40_db_low(frequency):
    time = times(5 * PERIOD, seed=6)
    amplitude = 50e-3
    signal = np.full_like(time, amplitude) if frequency == 0 else sine(time, amplitude, frequency, 0.7)

    read = tone_amplitude(time, signal, F_OUT, 0.0, 5, highest=F_IN_CONVERSION)
    assert read == 0 or db(read / amplitude) <= -40


def test_right_frequency_reads_full_on_same_grid():
    time = times(5 * PERIOD, seed=6)
    read = tone_amplitude(time, sine(time, 50e-3, F_OUT, 0.7), F_OUT, 0.0, 5, highest=F_IN_CONVERSION)
    assert db(read / 50e-3) == pytest.approx(0.0, abs=0.01)


# worst of unequal readings, in both orders

@pytest.mark.parametrize("gains", [[12.5, 15.0], [15.0, 12.5]])
def test_worst_gain_is_the_lower(gains):
    assert worst_gain(gains) == 12.5


@pytest.mark.parametrize("gains", [[-math.inf, 15.0], [15.0, -math.inf]])
def test_worst_gain_with_no_tone(gains):
    assert worst_gain(gains) == -math.inf


@pytest.mark.parametrize("gains", [[math.nan, 15.0], [15.0, math.nan], []])
def test_worst_gain_refuses_nan_and_nothing(gains):
    with pytest.raises(GainError):
        worst_gain(gains)


def step_record(first_amplitude, second_amplitude, periods, split):
    time = times(periods * PERIOD, seed=7, breakpoints=[split * PERIOD])
    amplitude = np.where(time < split * PERIOD, first_amplitude, second_amplitude)
    half = amplitude / 2 * np.sin(2 * np.pi * F_OUT * time)
    return time, 1.2 + half, 1.2 - half, sine(time, 10e-3, F_IN_CONVERSION)


@pytest.mark.parametrize(
    "first, second, low_half",
    [(25e-3, 50e-3, "gain_first_db"), (50e-3, 25e-3, "gain_second_db")],
    ids=["unsettled", "collapsing"],
)
def test_conversion_reports_the_lower_half(first, second, low_half):
    result = conversion(*step_record(first, second, 4, 2))
    assert result.gain_db == getattr(result, low_half)
    assert result.gain_db == pytest.approx(db(25e-3 / 10e-3), abs=0.1)
    assert max(result.gain_first_db, result.gain_second_db) == pytest.approx(db(5.0), abs=0.1)


def test_conversion_odd_periods_split_two_and_three():
    result = conversion(*step_record(25e-3, 50e-3, 5, 2))
    assert result.periods == 5
    assert result.gain_first_db == pytest.approx(db(2.5), abs=0.1)
    assert result.gain_second_db == pytest.approx(db(5.0), abs=0.1)


def test_conversion_window_from_start():
    start = 30e-9
    time = times(start + 4 * PERIOD, seed=8, breakpoints=[start])
    if_p, if_n = differential(time, 50e-3)
    rf_in = sine(time, 10e-3, F_IN_CONVERSION)

    # a large transient before the start must not enter the window
    if_p = if_p + np.where(time < start, 0.3 * np.exp(-time / 5e-9), 0.0)

    result = conversion(time, if_p, if_n, rf_in, start=start)
    assert result.periods == 4
    assert result.gain_db == pytest.approx(db(5.0), abs=0.1)
    assert result.if_amplitude == pytest.approx(50e-3, rel=1e-3)
    assert result.rf_amplitude == pytest.approx(10e-3, rel=1e-3)


# known answers against a factor of 2 or a swapped sign

def test_tone_on_if_n_alone():
    time = times(2 * PERIOD, seed=9)
    if_p = np.full_like(time, 1.2)
    if_n = 1.2 + sine(time, 40e-3, F_OUT)
    reading = window_gain(time, if_p, if_n, sine(time, 10e-3, F_IN_CONVERSION), F_IN_CONVERSION, F_OUT, 0.0, 2)
    assert reading.gain_db == pytest.approx(db(4.0), abs=0.05)
    assert reading.if_amplitude == pytest.approx(40e-3, rel=1e-3)


def test_antiphase_sides_read_6_02_db():
    time = times(2 * PERIOD, seed=10)
    if_p = 1.2 + sine(time, 10e-3, F_OUT)
    if_n = 1.2 - sine(time, 10e-3, F_OUT)
    reading = window_gain(time, if_p, if_n, sine(time, 10e-3, F_IN_CONVERSION), F_IN_CONVERSION, F_OUT, 0.0, 2)
    assert reading.gain_db == pytest.approx(6.0206, abs=0.05)


def test_common_mode_reads_no_tone():
    time = times(2 * PERIOD, seed=11)
    side = 1.2 + sine(time, 10e-3, F_OUT)
    reading = window_gain(time, side, side.copy(), sine(time, 10e-3, F_IN_CONVERSION), F_IN_CONVERSION, F_OUT, 0.0, 2)
    assert reading.gain_db == -math.inf


# non-uniform steps as ngspice takes them

def test_nonuniform_steps_agree_with_uniform():
    stop = 3 * PERIOD
    readings = []
    for time in (times(stop, seed=12, max_step=40e-12, breakpoints=[11e-9, 47e-9, 90e-9]), np.linspace(0, stop, 60001)):
        if_p, if_n = differential(time, 30e-3, phase=0.3)
        rf_in = sine(time, 7e-3, F_IN_CONVERSION, 1.0)
        readings.append(window_gain(time, if_p, if_n, rf_in, F_IN_CONVERSION, F_OUT, 0.0, 3).gain_db)
    assert readings[0] == pytest.approx(readings[1], abs=0.01)
    assert readings[1] == pytest.approx(db(30 / 7), abs=0.01)


def test_steps_are_really_nonuniform():
    steps = np.diff(times(2 * PERIOD, seed=12, max_step=40e-12, breakpoints=[11e-9]))
    assert steps.max() / steps.min() > 100


def test_repeated_time_points_are_taken():
    time = times(2 * PERIOD, seed=13)
    time = np.sort(np.concatenate([time, time[100:105]]))
    if_p, if_n = differential(time, 50e-3)
    reading = window_gain(time, if_p, if_n, sine(time, 10e-3, F_IN_CONVERSION), F_IN_CONVERSION, F_OUT, 0.0, 2)
    assert reading.gain_db == pytest.approx(db(5.0), abs=0.05)


def test_ngspice_record_reads_its_gain():
    plot = read_raw(CASES / "ngspice_binary.raw")
    result = conversion(plot["time"], plot["v(if_p)"], plot["v(if_n)"], plot["v(rf_in)"])
    assert result.periods == 2
    assert result.gain_db == pytest.approx(NGSPICE_BINARY_GAIN_DB, abs=0.1)


def test_ngspice_ascii_record_reads_its_gain():
    plot = read_raw(CASES / "ngspice_ascii.raw")
    vectors = [plot[name] for name in ("time", "v(if_p)", "v(if_n)", "v(rf_in)")]
    reading = window_gain(*vectors, F_IN_WAKEUP, F_OUT, 0.0, 1)
    assert reading.gain_db == pytest.approx(NGSPICE_ASCII_GAIN_DB, abs=0.1)


# measurement failures

def good_record(periods=2):
    time = times(periods * PERIOD, seed=14)
    if_p, if_n = differential(time, 50e-3)
    return time, if_p, if_n, sine(time, 10e-3, F_IN_CONVERSION)


def test_fewer_than_two_periods_fails():
    with pytest.raises(GainError, match="fewer than two"):
        conversion(*good_record(periods=1.5))


@pytest.mark.parametrize("rf_level", [0.0, 0.3], ids=["zero", "dc_only"])
def test_no_input_tone_fails(rf_level):
    time, if_p, if_n, _ = good_record()
    with pytest.raises(GainError, match="zero input amplitude"):
        conversion(time, if_p, if_n, np.full_like(time, rf_level))


def test_input_not_whole_periods_fails():
    with pytest.raises(GainError, match="not a whole number"):
        conversion(*good_record(), f_in=2.025e9)


def test_nan_sample_fails():
    time, if_p, if_n, rf_in = good_record()
    if_p[500] = math.nan
    with pytest.raises(GainError, match="non-finite"):
        conversion(time, if_p, if_n, rf_in)


def test_window_outside_record_fails():
    with pytest.raises(GainError, match="outside the record"):
        window_gain(*good_record(), F_IN_CONVERSION, F_OUT, -1e-9, 1)


def test_unequal_lengths_fail():
    time, if_p, if_n, rf_in = good_record()
    with pytest.raises(GainError, match="same length"):
        conversion(time, if_p[:-1], if_n, rf_in)


# tones that the record does not hold

def test_ringing_record_reads_its_gain():
    result = conversion(*ringing_record())
    assert result.gain_db == pytest.approx(RINGING_GAIN_DB, abs=0.1)
    assert result.gain_second_db == pytest.approx(RINGING_GAIN_DB, abs=0.01)


@pytest.mark.parametrize("f_in", [2.5e9, 2.04e9], ids=["2p5ghz", "next_bin"])
def test_wrong_input_frequency_fails(f_in):
    # the ring reads about 40 dB under the pin's level in the first half, so the second refuses
    message = re.escape(f"no input tone at {f_in:.6g} Hz on the RF pin from 50 ns to 100 ns")
    with pytest.raises(GainError, match=message):
        conversion(*ringing_record(), f_in=f_in)


@pytest.mark.parametrize("f_out", [2 * F_OUT, 3 * F_OUT], ids=["harmonic_40mhz", "60mhz"])
def test_wrong_output_frequency_fails(f_out):
    message = re.escape(f"no output tone at {f_out:.6g} Hz at the IF port from 0 ns to 50 ns")
    with pytest.raises(GainError, match=message):
        conversion(*ringing_record(), f_out=f_out)


@pytest.mark.parametrize("feedthrough", [0.0, 30e-3], ids=["flat", "lo_feedthrough_only"])
def test_dead_if_fails(feedthrough):
    time, _, _, rf_in = good_record()
    side = 1.2 + sine(time, 10e-3, F_OUT)
    with pytest.raises(GainError, match="no output tone at 2e[+]07 Hz at the IF port"):
        conversion(time, side + sine(time, feedthrough, LO), side.copy(), rf_in)


@pytest.mark.parametrize(
    "rf_blocker, if_blocker, if_amplitude",
    [
        ((1.0, 2.4e9), None, 50e-3),
        (None, (50e-3, LO), 0.5e-3),
        (None, (50e-3, 3 * F_OUT), 0.5e-3),
        ((1.0, 1.6e9), (50e-3, LO), 0.5e-3),
    ],
    ids=["rf_2p4ghz", "if_lo_feedthrough", "if_60mhz", "both"],
)
def test_tone_40_db_under_a_blocker_reads_its_gain(rf_blocker, if_blocker, if_amplitude):
    time = times(4 * PERIOD, seed=19)
    rf_in = sine(time, 10e-3, F_IN_CONVERSION)
    if_p, if_n = differential(time, if_amplitude)
    if rf_blocker is not None:
        rf_in = rf_in + sine(time, *rf_blocker, 0.5)
    if if_blocker is not None:
        blocker_p, blocker_n = differential(time, *if_blocker, 1.3, common=0.0)
        if_p, if_n = if_p + blocker_p, if_n + blocker_n

    result = conversion(time, if_p, if_n, rf_in)
    expected = db(if_amplitude / 10e-3)
    assert result.gain_first_db == pytest.approx(expected, abs=0.1)
    assert result.gain_second_db == pytest.approx(expected, abs=0.1)


def test_tone_70_db_under_a_blocker_fails():
    time = times(2 * PERIOD, seed=20)
    rf_in = sine(time, 0.1e-3, F_IN_CONVERSION) + sine(time, 0.316, 2.4e9)
    if_p, if_n = differential(time, 5e-3)
    with pytest.raises(GainError, match="no input tone .* 60 dB"):
        conversion(time, if_p, if_n, rf_in)


@pytest.mark.parametrize(
    "first, second, message",
    [(5e-3, 50e-3, "-6.021 and 13.98 dB, 20 dB apart"), (50e-3, 5e-3, "13.98 and -6.021 dB, 20 dB apart")],
    ids=["rising", "collapsing"],
)
def test_halves_20_db_apart_fail(first, second, message):
    with pytest.raises(GainError, match=re.escape(f"the two halves read {message}")):
        conversion(*step_record(first, second, 4, 2))


# wake-up

ENABLE = 7e-9


def wake_record(amplitude_of, windows=6, seed=15):
    """IF amplitude set per window of one IF period after enable, exactly flat where zero."""
    edges = [ENABLE + index * PERIOD for index in range(windows)]
    time = times(ENABLE + windows * PERIOD, seed, max_step=50e-12, breakpoints=edges)
    amplitude = np.array([amplitude_of(moment - ENABLE) for moment in time])
    half = amplitude / 2 * np.sin(2 * np.pi * F_OUT * time)
    return time, 1.2 + half, 1.2 - half, sine(time, 10e-3, F_IN_WAKEUP)


ALIGNED_WINDOWS = (
    "written for windows aligned to enable; the window now slides from enable in 1 ns steps, "
    "and one that holds only a small part of the old level already reads within 1 dB"
)


@pytest.mark.xfail(strict=True, reason=ALIGNED_WINDOWS + " (reads 178 ns, not 200 ns)")
def test_wakeup_step():
    result = wakeup(*wake_record(lambda after: 50e-3 if after >= 130e-9 else 0.0), enable=ENABLE)
    assert result.wake_ns == pytest.approx(200.0)
    assert result.final_gain_db == pytest.approx(db(5.0), abs=0.1)
    assert result.window_gains_db[:2] == (-math.inf, -math.inf)
    assert len(result.window_gains_db) == 6


@pytest.mark.xfail(strict=True, reason=ALIGNED_WINDOWS + " (reads 148 ns, not 150 ns)")
def test_wakeup_overshoot_counts():
    result = wakeup(*wake_record(lambda after: 200e-3 if after < 100e-9 else 50e-3), enable=ENABLE)
    assert result.window_gains_db[1] == pytest.approx(db(20.0), abs=0.1)
    assert result.wake_ns == pytest.approx(150.0)


@pytest.mark.xfail(strict=True, reason=ALIGNED_WINDOWS + " (reads 279 ns, not 300 ns)")
def test_wakeup_late_dip_moves_the_answer():
    def amplitude(after):
        return 35e-3 if 200e-9 <= after < 250e-9 else 50e-3

    result = wakeup(*wake_record(amplitude, windows=8), enable=ENABLE)
    assert result.window_gains_db[4] == pytest.approx(db(3.5), abs=0.1)
    assert result.wake_ns == pytest.approx(300.0)


@pytest.mark.parametrize(
    "offset_db, wake_ns",
    [
        (0.9, 100.0),
        pytest.param(
            1.1, 150.0, marks=pytest.mark.xfail(strict=True, reason=ALIGNED_WINDOWS + " (reads 103 ns, not 150 ns)")
        ),
    ],
)
def test_wakeup_one_db_band(offset_db, wake_ns):
    def amplitude(after):
        if after < 50e-9:
            return 0.0
        if after < 100e-9:
            return 50e-3 * 10 ** (-offset_db / 20)
        return 50e-3

    result = wakeup(*wake_record(amplitude), enable=ENABLE)
    assert result.wake_ns == pytest.approx(wake_ns)


def test_wakeup_without_final_tone_fails():
    with pytest.raises(GainError, match="never settles"):
        wakeup(*wake_record(lambda after: 50e-3 if after < 200e-9 else 0.0), enable=ENABLE)


def test_wakeup_settling_only_in_last_window_fails():
    with pytest.raises(GainError, match="ends before it settles"):
        wakeup(*wake_record(lambda after: 50e-3 if after >= 250e-9 else 10e-3), enable=ENABLE)


def test_wakeup_short_record_fails():
    with pytest.raises(GainError, match="fewer than two"):
        wakeup(*wake_record(lambda after: 50e-3, windows=2), enable=ENABLE + 20e-9)


def test_wakeup_enable_before_record_fails():
    with pytest.raises(GainError, match="before the record"):
        wakeup(*wake_record(lambda after: 50e-3), enable=-1e-9)


# wake-up read over one IF period slid from enable

RAMP = 0.2e-9


def stepped_record(before, after, step_at, phase_at_step, stop, seed=16):
    """IF amplitude stepping at step_at after enable, tone phase phase_at_step at the step.

    The step is a 0.2 ns ramp centred on step_at, because a record that jumps between two
    close points makes the spline ring, which no simulator's record does.
    """
    ramp_start = ENABLE + step_at - RAMP / 2
    time = times(ENABLE + stop, seed, max_step=50e-12, breakpoints=[ENABLE, ramp_start, ramp_start + RAMP])
    amplitude = before + (after - before) * np.clip((time - ramp_start) / RAMP, 0.0, 1.0)
    half = amplitude / 2 * np.sin(2 * np.pi * F_OUT * (time - ENABLE - step_at) + phase_at_step)
    return time, 1.2 + half, 1.2 - half, sine(time, 10e-3, F_IN_WAKEUP)


@pytest.mark.parametrize("phase", [0.0, 0.6, 1.2, 1.8, 2.4, 3.0])
def test_wakeup_step_reads_the_step_plus_one_period(phase):
    step_at = 130e-9
    result = wakeup(*stepped_record(5e-3, 50e-3, step_at, phase, 6 * PERIOD), enable=ENABLE)

    # the window average lets a little of the old level in, depending on the IF phase
    expected = (step_at + step_settle_time(5e-3, 50e-3, phase)) * 1e9
    assert result.wake_ns == pytest.approx(expected, abs=result.step_ns)
    assert 130 + 0.7 * 50 < result.wake_ns <= 130 + 50 + result.step_ns
    assert result.final_gain_db == pytest.approx(db(5.0), abs=0.05)
    assert result.step_ns == pytest.approx(1.0)


@pytest.mark.xfail(
    strict=True,
    reason="a window holding a 20 dB step is within 1 dB once about 88 % of it lies after the "
    "step, so a 0.1 to 1 step reads 37 to 47 ns after the step, not one IF period after it",
)
def test_wakeup_step_reads_one_period_after_the_step():
    step_at = 130e-9
    result = wakeup(*stepped_record(5e-3, 50e-3, step_at, 0.0, 6 * PERIOD), enable=ENABLE)
    assert result.wake_ns == pytest.approx(130 + 50, abs=result.step_ns)


@pytest.mark.parametrize("phase", [0.0, 1.5])
def test_wakeup_step_moved_later_reads_later(phase):
    readings = []
    for step_at in (130e-9, 140e-9):
        readings.append(wakeup(*stepped_record(5e-3, 50e-3, step_at, phase, 6 * PERIOD), enable=ENABLE).wake_ns)
    assert readings[1] - readings[0] == pytest.approx(10.0, abs=1.0)


def test_wakeup_finer_step():
    step_at = 130e-9
    result = wakeup(*stepped_record(5e-3, 50e-3, step_at, 0.6, 6 * PERIOD), enable=ENABLE, step=0.3e-9)
    expected = (step_at + step_settle_time(5e-3, 50e-3, 0.6)) * 1e9
    assert result.step_ns <= 0.3
    assert result.wake_ns == pytest.approx(expected, abs=result.step_ns)


def test_wakeup_overshoot_reads_after_the_drop():
    step_at = 100e-9
    result = wakeup(*stepped_record(200e-3, 50e-3, step_at, 0.9, 6 * PERIOD), enable=ENABLE)
    expected = (step_at + step_settle_time(200e-3, 50e-3, 0.9)) * 1e9
    assert result.wake_ns == pytest.approx(expected, abs=result.step_ns)
    assert result.window_gains_db[0] == pytest.approx(db(20.0), abs=0.1)


@pytest.mark.parametrize("offset_db", [0.9, 1.1])
def test_wakeup_slid_one_db_band(offset_db):
    before = 50e-3 * 10 ** (-offset_db / 20)
    result = wakeup(*stepped_record(before, 50e-3, 100e-9, 2.0, 6 * PERIOD), enable=ENABLE)
    if offset_db < 1:
        assert result.wake_ns == pytest.approx(50.0)
    else:
        expected = (100e-9 + step_settle_time(before, 50e-3, 2.0)) * 1e9
        assert result.wake_ns == pytest.approx(expected, abs=result.step_ns)
        assert result.wake_ns > 100


def test_wakeup_late_dip_reads_after_it():
    def amplitude(after):
        return 35e-3 if 200e-9 <= after < 250e-9 else 50e-3

    result = wakeup(*wake_record(amplitude, windows=8), enable=ENABLE)
    assert 250 < result.wake_ns <= 300
    assert result.window_gains_db[4] == pytest.approx(db(3.5), abs=0.1)


def test_wakeup_aligned_windows_beside():
    result = wakeup(*stepped_record(0.0, 50e-3, 130e-9, 0.0, 6 * PERIOD), enable=ENABLE)
    assert len(result.window_gains_db) == 6
    assert result.window_gains_db[:2] == (-math.inf, -math.inf)
    assert result.window_gains_db[-1] == pytest.approx(db(5.0), abs=0.05)
    assert result.slid_gains_db[::50][:6] == result.window_gains_db


def test_wakeup_still_rising_fails():
    time = times(ENABLE + 6 * PERIOD, seed=17, max_step=50e-12)
    amplitude = 10e-3 * 10 ** (3 / 20 * (time - ENABLE) / PERIOD)
    half = amplitude / 2 * np.sin(2 * np.pi * F_OUT * time)
    with pytest.raises(GainError, match="before it settles"):
        wakeup(time, 1.2 + half, 1.2 - half, sine(time, 10e-3, F_IN_WAKEUP), enable=ENABLE)


def test_wakeup_settled_only_in_last_slid_window_fails():
    # an antiphase level 20 times larger, stepped at this phase, leaves only the last window in the band
    record = stepped_record(-1.0, 50e-3, 5 * PERIOD, 1.5, 6 * PERIOD)
    with pytest.raises(GainError, match="window ending 300 ns after enable.*ends before it settles"):
        wakeup(*record, enable=ENABLE)


def test_wakeup_step_must_be_positive():
    with pytest.raises(GainError, match="window step"):
        wakeup(*stepped_record(5e-3, 50e-3, 100e-9, 0.0, 4 * PERIOD), enable=ENABLE, step=0.0)


# gain-mode changes while awake

TO_LOW, TO_HIGH = 20e-9, 270e-9


def mode_record(low_from, high_from, seed=21):
    """IF amplitude 50 mV in high gain and 15 mV in low gain, each mode taking hold at the given times."""
    time = times(520e-9, seed, max_step=50e-12, breakpoints=[TO_LOW, TO_HIGH, low_from, high_from])
    amplitude = np.where((time >= low_from) & (time < high_from), 15e-3, 50e-3)
    half = amplitude / 2 * np.sin(2 * np.pi * F_OUT * time)
    return time, 1.2 + half, 1.2 - half, sine(time, 10e-3, F_IN_WAKEUP)


def test_mode_change_reads_both_ways_and_the_step():
    down, up = mode_change(*mode_record(TO_LOW, TO_HIGH), TO_LOW, TO_HIGH)
    assert down.wake_ns <= 50.0
    assert up.wake_ns <= 50.0
    assert down.final_gain_db == pytest.approx(db(1.5), abs=0.05)
    assert up.final_gain_db - down.final_gain_db == pytest.approx(db(50 / 15), abs=0.05)


@pytest.mark.parametrize("late_low, late_high", [(100e-9, 0.0), (0.0, 100e-9)])
def test_mode_change_late_side_reads_late(late_low, late_high):
    down, up = mode_change(*mode_record(TO_LOW + late_low, TO_HIGH + late_high), TO_LOW, TO_HIGH)
    slow, fast = (down, up) if late_low else (up, down)
    assert 100.0 <= slow.wake_ns <= 150.0
    assert fast.wake_ns <= 50.0


def test_mode_change_edges_out_of_order_fail():
    with pytest.raises(GainError, match="is not before"):
        mode_change(*mode_record(TO_LOW, TO_HIGH), TO_HIGH, TO_LOW)


def test_mode_change_record_ending_early_fails():
    time, if_p, if_n, rf_in = mode_record(TO_LOW, TO_HIGH)
    with pytest.raises(GainError, match="ends before"):
        mode_change(time, if_p, if_n, rf_in, TO_LOW, 600e-9)
