"""Model records too long for CI: gain, noise and IIP3 over the band in both gain modes, noise over IF, LO feedthrough."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model
from .gain import GainError
from .model_bench import F_IF, SPICEINIT, BenchError, characterise, evaluate, evaluate_low, quad_parameters, rows, run_deck
from .rawfile import RawFileError

# LO from 0.68 to 2.98 GHz, so that the RF runs from 0.7 to 3 GHz
BAND_LO = (0.68e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9, 2.98e9)


def setup():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(SPICEINIT.format(models=models))
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def label(frequency):
    return f"{frequency / 1e9:.2f}".replace(".", "p") + "ghz"


def band(folder, header, netlist):
    lines = []
    for f_lo in BAND_LO:
        place = folder / label(f_lo + F_IF)
        place.mkdir(exist_ok=True)
        (place / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        blocks = characterise(place, header, netlist, f_lo, low_gain=True)
        figures, low = evaluate(blocks), evaluate_low(blocks)
        name = label(f_lo + F_IF)
        lines += [
            f"gain_{name}_db = {figures['gain_db']:.4f}",
            f"dsb_nf_{name}_db = {model.noise_figure_db(figures['nf_factor']):.4f}",
            f"iip3_{name}_dbm = {figures['iip3_dbm']:.3f}",
            f"gain_low_{name}_db = {low['gain_db']:.4f}",
            f"dsb_nf_low_{name}_db = {model.noise_figure_db(low['nf_factor']):.4f}",
            f"iip3_low_{name}_dbm = {low['iip3_dbm']:.3f}",
        ]
    return lines


def if_noise(folder, header, netlist):
    """DSB noise figure over the IF, with the IF-side noise and Z_IF at each frequency."""
    blocks = characterise(folder, header, netlist, distortion=False)
    output = (folder / "quad_block.log").read_text(errors="replace")
    spectrum = rows(output, "quad_if_spectrum", 3, "quad_block")
    impedance = rows(output, "if_z_spectrum", 3, "quad_block")
    # Z_IF onto the noise sweep's frequencies
    if spectrum[0, 0] < impedance[0, 0] * (1 - 1e-6) or spectrum[-1, 0] > impedance[-1, 0] * (1 + 1e-6):
        raise model.ModelError("quad_block: the IF noise sweep reaches outside the impedance sweep")
    scale = np.log(impedance[:, 0])
    z_re = np.interp(np.log(spectrum[:, 0]), scale, impedance[:, 1])
    z_im = np.interp(np.log(spectrum[:, 0]), scale, impedance[:, 2])

    time, lo = blocks["lo"]
    quad = blocks["quad"]
    coefficients = model.harmonic_coefficients(time, model.pair_transfer(lo, quad.pair_vt), blocks["f_lo"], range(1, 50, 2))
    weight = model.switching_weight(lo, quad.pair_vt)
    lines, figures = [], []
    for (frequency, total, switch), real, imaginary in zip(spectrum, z_re, z_im):
        quad.if_noise_total, quad.if_noise_switch, quad.z_if = total, switch, complex(real, imaginary)
        factor, _ = model.dsb_noise(blocks["lna"], quad, coefficients, weight)
        figures.append((frequency, model.noise_figure_db(factor)))
        lines.append(f"dsb_nf_{round(frequency)}hz_db = {model.noise_figure_db(factor):.4f}")

    # corner: where the figure stands 3 dB above its floor over the sweep
    floor = min(value for _, value in figures)
    below = [frequency for frequency, value in figures if value > floor + 3]
    corner = max(below) if below else figures[0][0]
    lines.append(f"dsb_nf_floor_db = {floor:.4f}")
    if not below:
        lines.append("the flicker corner lies at or under the sweep's first point")
    lines.append(f"flicker_corner_hz = {corner:.4g}")
    return lines


def lo_mismatch(folder, header, netlist):
    """LO feedthrough of one mismatch sample: the tails' difference commutated into Z_IF at the LO."""
    blocks = characterise(folder, header, netlist, distortion=False)
    output = (folder / "quad_block.log").read_text(errors="replace")
    tail_p, tail_n = rows(output, "quad_tails", 2, "quad_block")[-1]
    z_lo = rows(output, "if_z_lo", 1, "quad_block")[-1][0]
    time, lo = blocks["lo"]
    c1 = model.harmonic_coefficients(time, model.pair_transfer(lo, blocks["quad"].pair_vt), blocks["f_lo"], [1])[0]
    feedthrough = model.lo_feedthrough(tail_p, tail_n, c1, z_lo)
    return [
        f"tail_difference_ua = {(tail_p - tail_n) * 1e6:.4f}",
        f"lo_feedthrough_mv = {feedthrough * 1e3:.5f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophmix.model_records", description=__doc__)
    parser.add_argument("record", choices=("band", "if_noise", "lo_mismatch"))
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = setup()
        lines = {"band": band, "if_noise": if_noise, "lo_mismatch": lo_mismatch}[arguments.record](folder, header, netlist)
    except (BenchError, model.ModelError, GainError, RawFileError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
