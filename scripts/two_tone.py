"""IF tone levels and IIP3 from the two-tone record of benches/two_tone.sp."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ophmix.gain import GainError, tone_amplitude  # noqa: E402
from ophmix.model import available_power_dbm  # noqa: E402
from ophmix.rawfile import RawFileError, read_plots, record_path  # noqa: E402

RF_LOW = 2.02e9
RF_HIGH = 2.025e9
LO = 2e9
IF_LOW = RF_LOW - LO
IF_HIGH = RF_HIGH - LO
IM3_LOW = 2 * IF_LOW - IF_HIGH
IM3_HIGH = 2 * IF_HIGH - IF_LOW

# 200 ns holds whole periods of every IF tone (3, 4, 5 and 6) and of both RF tones (404, 405)
WINDOW = 200e-9
START = 20e-9

SOURCE_OHMS = 50.0
LOAD_OHMS = 10e3

# The two tones come from one deck parameter, so any difference is damage to the record.
TONE_BALANCE_DB = 0.1

# A tone below this fraction of the signal's peak is rounding residue and counts as absent,
# as in ophmix.gain. An absent product would read as an infinite IIP3.
NO_TONE_FRACTION = 1e-12


@dataclass(frozen=True)
class TwoTone:
    tone_dbm: float
    fundamental_low_dbm: float
    fundamental_high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float

    @property
    def iip3_dbm(self):
        return min(self.iip3_low_dbm, self.iip3_high_dbm)


def _periods(frequency):
    count = frequency * WINDOW
    if abs(count - round(count)) > 1e-9:
        raise GainError(f"{WINDOW * 1e9:g} ns holds {count:.6g} periods of {frequency:.6g} Hz, not a whole number")
    return round(count)


def _dbm(power):
    if not power > 0:
        raise GainError("a tone reads zero, so its level in dBm is undefined")
    return 10 * math.log10(power / 1e-3)


def available_dbm(amplitude):
    """Available power of a source tone of this peak EMF behind 50 ohm."""
    if not amplitude > 0:
        raise GainError("a tone reads zero, so its level in dBm is undefined")
    return available_power_dbm(amplitude, SOURCE_OHMS)


def load_dbm(amplitude):
    """Power of a differential IF tone of this peak voltage in the 10 kohm next stage."""
    return _dbm(amplitude**2 / (2 * LOAD_OHMS))


def two_tone(time, if_p, if_n, source, start=START):
    time, if_p, if_n, source = (np.asarray(vector, dtype=np.float64) for vector in (time, if_p, if_n, source))
    output = if_p - if_n
    highest = RF_HIGH

    def amplitude(signal, frequency):
        reading = tone_amplitude(time, signal, frequency, start, _periods(frequency), highest)
        if not reading > NO_TONE_FRACTION * np.max(np.abs(signal)):
            raise GainError(f"no tone at {frequency:.6g} Hz in the window from {start * 1e9:.6g} ns")
        return reading

    # input tones at the source EMF
    source_low = available_dbm(amplitude(source, RF_LOW))
    source_high = available_dbm(amplitude(source, RF_HIGH))
    if abs(source_low - source_high) > TONE_BALANCE_DB:
        raise GainError(
            f"the source tones differ by {abs(source_low - source_high):.3g} dB "
            f"({source_low:.4g} and {source_high:.4g} dBm), so the record is not a two-tone run"
        )
    tone = (source_low + source_high) / 2

    # IF levels
    fundamental_low = load_dbm(amplitude(output, IF_LOW))
    fundamental_high = load_dbm(amplitude(output, IF_HIGH))
    im3_low = load_dbm(amplitude(output, IM3_LOW))
    im3_high = load_dbm(amplitude(output, IM3_HIGH))

    # Each product is set against the fundamental 5 MHz beside it, so little of the IF
    # load's roll-off between 15 and 30 MHz enters the reading.
    return TwoTone(
        tone_dbm=tone,
        fundamental_low_dbm=fundamental_low,
        fundamental_high_dbm=fundamental_high,
        im3_low_dbm=im3_low,
        im3_high_dbm=im3_high,
        iip3_low_dbm=tone + (fundamental_low - im3_low) / 2,
        iip3_high_dbm=tone + (fundamental_high - im3_high) / 2,
    )


def _figures(result):
    rows = [
        ("tone_dbm", result.tone_dbm),
        ("fundamental_20mhz_dbm", result.fundamental_low_dbm),
        ("fundamental_25mhz_dbm", result.fundamental_high_dbm),
        ("im3_15mhz_dbm", result.im3_low_dbm),
        ("im3_30mhz_dbm", result.im3_high_dbm),
        ("iip3_15mhz_dbm", result.iip3_low_dbm),
        ("iip3_30mhz_dbm", result.iip3_high_dbm),
        ("iip3_dbm", result.iip3_dbm),
    ]
    return [f"{name} = {value:.6g}" for name, value in rows]


def slope_figures(first, second):
    """Third-order slope between two levels, in dB of product per dB of tone, with its worst
    distance from the 3 of a cubic."""
    step = second.tone_dbm - first.tone_dbm
    if abs(step) < 1.0:
        raise GainError(f"the two levels are {abs(step):.3g} dB apart, too close for a slope")
    slopes = [(second.im3_low_dbm - first.im3_low_dbm) / step, (second.im3_high_dbm - first.im3_high_dbm) / step]
    return [
        f"check_tone_dbm = {second.tone_dbm:.6g}",
        f"check_iip3_dbm = {second.iip3_dbm:.6g}",
        f"im3_slope_15mhz = {slopes[0]:.6g}",
        f"im3_slope_30mhz = {slopes[1]:.6g}",
        f"im3_slope_error = {max(abs(slope - 3) for slope in slopes):.6g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 scripts/two_tone.py",
        description="Print the IF fundamental and third-order levels (dBm in 10 kohm) and IIP3 "
        "(dBm available at the source, per tone) from a two-tone raw file. A second record in "
        "the file, at another level, gives the third-order slope between the two.",
    )
    parser.add_argument("--raw", metavar="PATH", help="raw file (default $SIGNOFF_DIR/two_tone.raw)")
    parser.add_argument("--start", type=float, metavar="S", default=START, help=f"window start in s (default {START:g})")
    arguments = parser.parse_args(argv)

    try:
        path = record_path(arguments.raw, "two_tone.raw")
        plots = read_plots(path)
        if len(plots) > 2:
            raise GainError(f"{path} holds {len(plots)} records, where a run writes one or two")
        results = [two_tone(*[plot[name] for name in ("time", "v(if_p)", "v(if_n)", "v(src)")], start=arguments.start)
                   for plot in plots]
        lines = _figures(results[0])
        if len(results) == 2:
            lines += slope_figures(*results)
    except (GainError, RawFileError, OSError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
