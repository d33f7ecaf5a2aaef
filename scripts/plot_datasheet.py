#!/usr/bin/env python3
"""Datasheet curves from the benches' own output, written as small PNGs in doc/figures."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ophmix.gain import wakeup  # noqa: E402
from ophmix.rawfile import read_raw  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100

# Each curve is drawn at tt and at the corner where its row reads worst in sign-off
WORST = {"s11": "ss_hot", "lna_nf": "ss_hot", "wakeup": "ss_cold", "band": "ss_hot", "two_tone": "ss_cold",
         "compression": "ss_cold", "blocking": "ss_cold"}


def figures_of(path):
    """name = number lines of a bench's log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def need(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: {path} is missing; run the bench that writes it first")
    return path


def save(figure, name, out):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(out / name)


def s11(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["s11"], "C1")):
        network = skrf.Network(str(need(runs / "match" / corner / "match.s1p")))
        axes.plot(network.f / 1e9, network.s_db[:, 0, 0], color=color, label=corner)
    axes.axhline(-8, color="C3", linestyle="--", linewidth=1, label="limit, -8 dB")
    axes.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title="Input match, extracted")
    axes.legend(loc="center right")
    axes.grid(alpha=0.3)
    save(figure, "s11.png", out)


def lna_nf(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["lna_nf"], "C1")):
        data = np.loadtxt(need(runs / "lna_noise" / corner / "lna_nf_band.txt"))
        axes.plot(data[:, 0] / 1e9, data[:, 1], color=color, label=corner)
    axes.axhline(4, color="C3", linestyle="--", linewidth=1, label="limit at 2 GHz, 4 dB")
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="LNA noise figure from .noise, extracted")
    axes.set_ylim(0, 5)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, "lna_nf.png", out)


def wake(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["wakeup"], "C1")):
        plot = read_raw(need(runs / "wakeup" / corner / "wakeup.raw"))
        result = wakeup(plot["time"], plot["v(if_p)"], plot["v(if_n)"], plot["v(rf_in)"], 1.02e9, 20e6, 22e-9)
        ends = (np.arange(len(result.slid_gains_db)) * result.step_ns + 50.0)
        axes.plot(ends, result.slid_gains_db, color=color, label=f"{corner}, wake-up {result.wake_ns:.0f} ns")
        axes.axvline(result.wake_ns, color=color, linestyle=":", linewidth=1)
    axes.axvline(200, color="C3", linestyle="--", linewidth=1, label="limit, 200 ns")
    axes.set(xlabel="window end after enable (ns)", ylabel="gain over one IF period (dB)",
             title="Wake-up, count 5, extracted, with the sequencer")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "wakeup.png", out)


def band(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["band"], "C1")):
        found = figures_of(need(records / "band" / corner / "command.log"))
        for mode, style in (("", "o-"), ("low_", "s--")):
            points = sorted(
                (float(match.group(1).replace("p", ".")), value)
                for name, value in found.items()
                if (match := re.fullmatch(rf"gain_{mode}(\d+p\d+)ghz_db", name))
            )
            if not points:
                raise SystemExit(f"plot_datasheet: the band record at {corner} holds no {mode}gain figures")
            frequency, gain = zip(*points)
            axes.plot(frequency, gain, style, color=color, markersize=4,
                      label=f"{corner}, {'low' if mode else 'high'} gain")
    axes.axhline(14, color="C3", linestyle="--", linewidth=1, label="limit, 14 dB")
    axes.set(xlabel="RF frequency (GHz), IF 20 MHz", ylabel="conversion gain (dB)", title="Conversion gain, model")
    axes.set_ylim(0, 22)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "conversion_band.png", out)


def two_tone(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    lowest, highest = math.inf, -math.inf
    for corner, color in (("tt", "C0"), (WORST["two_tone"], "C1")):
        points = []
        for log in sorted((records / "two_tone").glob(f"{corner}_*/post.log")):
            found = figures_of(log)
            points.append((found["tone_dbm"], found["fundamental_20mhz_dbm"], found["im3_15mhz_dbm"]))
        if len(points) < 2:
            raise SystemExit(f"plot_datasheet: fewer than two two-tone levels were found at {corner}")
        points.sort()
        level, fundamental, im3 = (np.array(column) for column in zip(*points))

        # Extrapolation from the middle level, slopes 1 and 3. The lowest level's products
        # lie near the simulator's floor, and the highest is off the 1:3 slope.
        base = len(level) // 2
        iip3 = level[base] + (fundamental[base] - im3[base]) / 2
        oip3 = fundamental[base] + iip3 - level[base]
        line = np.linspace(level[0] - 10, iip3 + 2, 50)
        axes.plot(level, fundamental, "o", color=color, label=f"{corner}, fundamental at 20 MHz")
        axes.plot(level, im3, "s", color=color, label=f"{corner}, third order at 15 MHz, IIP3 {iip3:.1f} dBm")
        axes.plot(line, fundamental[base] + (line - level[base]), color=color, linewidth=1)
        axes.plot(line, im3[base] + 3 * (line - level[base]), color=color, linewidth=1)
        axes.plot([iip3], [oip3], "x", color="k")
        lowest, highest = min(lowest, min(im3)), max(highest, oip3)
    axes.set(xlabel="RF power per tone, available (dBm)", ylabel="IF power into 10 kohm (dBm)",
             title="Two tones, extracted")
    axes.set_ylim(lowest - 10, highest + 10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "two_tone.png", out)


def compression(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["compression"], "C1")):
        found = figures_of(need(runs / "compression" / corner / "post.log"))
        for mode, style, point in (("", "o-", "p1db_dbm"), ("low_", "s--", "p1db_low_dbm")):
            count = len([name for name in found if re.fullmatch(rf"{mode}level\d+_dbm", name)])
            if count < 3:
                raise SystemExit(f"plot_datasheet: fewer than three {mode}compression levels at {corner}")
            level = [found[f"{mode}level{number}_dbm"] for number in range(1, count + 1)]
            gain = [found[f"{mode}level{number}_gain_db"] for number in range(1, count + 1)]
            if point not in found:
                raise SystemExit(f"plot_datasheet: no {point} at {corner}")
            axes.plot(level, gain, style, color=color, markersize=3,
                      label=f"{corner}, {'low' if mode else 'high'} gain, P1dB {found[point]:.1f} dBm")
    axes.axvline(-24.6, color="k", linestyle="--", linewidth=1, label="least P1dB, -24.6 dBm")
    axes.axvline(-15, color="k", linestyle=":", linewidth=1, label="least low-gain P1dB, -15 dBm")
    axes.set(xlabel="RF power, available (dBm)", ylabel="conversion gain (dB)",
             title="Compression at 2.02 GHz, transistors")
    axes.legend(loc="lower left", fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, "compression.png", out)


def blocking(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in (("tt", "C0"), (WORST["blocking"], "C1")):
        found = figures_of(need(records / "blocking" / corner / "post.log"))
        for mode, style in (("", "o-"), ("low_", "s--")):
            count = len([name for name in found if re.fullmatch(rf"{mode}blocker\d+_dbm", name)])
            if count < 2:
                raise SystemExit(f"plot_datasheet: fewer than two {mode}blocking levels at {corner}")
            level = [found[f"{mode}blocker{number}_dbm"] for number in range(1, count + 1)]
            change = [found[f"{mode}blocker{number}_change_db"] for number in range(1, count + 1)]
            axes.plot(level, change, style, color=color, markersize=3,
                      label=f"{corner}, {'low' if mode else 'high'} gain")
    for bound in (-1, 1):
        axes.axhline(bound, color="k", linestyle="--", linewidth=1)
    axes.set(xlabel="blocker at 2.12 GHz, available (dBm)", ylabel="wanted gain change (dB)",
             title="Blocking, -50 dBm wanted at 2.02 GHz, transistors")
    axes.legend(loc="lower left", fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "blocking.png", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a signoff run or sim of signoff/ophmix.toml")
    parser.add_argument("--records", type=Path, required=True, help="spec folder of the model band record")
    parser.add_argument("--two-tone", type=Path, required=True, help="spec folder of the two-tone record")
    parser.add_argument("--blocking", type=Path, required=True, help="spec folder of the blocking record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in (s11, lna_nf, wake, compression):
        plot(arguments.runs, arguments.out)
    band(arguments.records, arguments.out)
    two_tone(arguments.two_tone, arguments.out)
    blocking(arguments.blocking, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
