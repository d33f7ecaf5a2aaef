"""Model bench: characterise the blocks at the corner, fit the model, run one transistor conversion."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import model
from .gain import GainError, conversion
from .rawfile import RawFileError, read_plots, read_raw

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("ptat_bias", "lna", "quad", "if_load", "level_shifter")
F_RF = 2.02e9
F_LO = 2.0e9
F_IF = 20e6
RF_POINTS = 4
HARMONICS = tuple(range(1, 50, 2))
LNA_LEVELS = (4e-3, 12e-3, 20e-3)
QUAD_LEVELS = (30e-6, 90e-6, 150e-6)
CONVERSION_START = 20e-9
NGSPICE_MINUTES = 40

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {models}/osdi/mosvar.osdi
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/psp103_nqs.osdi
osdi {models}/osdi/r3_cmc.osdi
"""


class BenchError(RuntimeError):
    pass


# Decks


def compose(deck, header, netlist):
    """The deck with the corner's header and cells in place of its own cell includes."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: no title line")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = match.group(1)
            leaf = Path(target).stem
            if target.startswith("circuits/") and leaf in LEAVES or target == "build/rtl/wake_sequencer.sp":
                continue
            line = f".include {ROOT / target}"
        body.append(line)
    return "\n".join(body) + "\n"


def set_parameters(text, parameters):
    """Give the deck's own .param defaults the values asked for; each must be there."""
    for name, value in parameters.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*\b{name}=)\S+")
        if not pattern.search(text):
            raise BenchError(f"the deck has no .param {name} to set")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", text)
    return text


def run_deck(name, deck, folder, header, netlist, parameters=None):
    """Run one deck in batch mode; fail on a non-zero exit or any ngspice error line."""
    text = set_parameters(compose(ROOT / deck, header, netlist), parameters or {})
    path = folder / f"{name}.sp"
    path.write_text(text)
    # ngspice's notes go to stderr and would split the printed lines, so it has a file of its own
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=folder,
                stdout=out,
                stderr=err,
                timeout=NGSPICE_MINUTES * 60,
            )
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    output = log.read_text(errors="replace")
    text = output + "\n" + notes.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|MIF-ERROR)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name}: {detail} (see {log})")
    return output


# Printed block results


def rows(output, key, width, source):
    """Lines 'key v1 v2 ...' of a block's output, as float rows of the given width."""
    found = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        if len(fields) != width + 1:
            raise model.ModelError(f"{source}: garbled line '{line.strip()}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise model.ModelError(f"{source}: garbled line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise model.ModelError(f"{source}: a value is not finite in '{line.strip()}'")
        found.append(values)
    if not found:
        raise model.ModelError(f"{source}: no '{key}' line in the simulation output")
    return np.array(found)


def by_index(table, count, source, key):
    if sorted(table[:, 0].astype(int)) != list(range(count)):
        raise model.ModelError(f"{source}: expected {count} '{key}' lines indexed 0 to {count - 1}")
    return table[np.argsort(table[:, 0])]


def lna_parameters(output, source="lna_block"):
    admittance = by_index(rows(output, "lna_y", 6, source), RF_POINTS, source, "lna_y")
    impedance = by_index(rows(output, "lna_z", 5, source), RF_POINTS, source, "lna_z")
    noise = by_index(rows(output, "lna_noise", 3, source), RF_POINTS, source, "lna_noise")
    return model.Lna(
        frequency=admittance[:, 1],
        y_cb=admittance[:, 2] + 1j * admittance[:, 3],
        y_ce=admittance[:, 4] + 1j * admittance[:, 5],
        z_cb=impedance[:, 1] + 1j * impedance[:, 2],
        z_ce=impedance[:, 3] + 1j * impedance[:, 4],
        noise_total=noise[:, 1],
        noise_source=noise[:, 2],
    )


def quad_parameters(output, source="quad_block"):
    transfer = by_index(rows(output, "quad_ac", 6, source), RF_POINTS, source, "quad_ac")
    rf_noise = by_index(rows(output, "quad_rf_noise", 3, source), RF_POINTS, source, "quad_rf_noise")
    if_noise = rows(output, "quad_if_noise", 2, source)[-1]
    z_if = rows(output, "if_z", 2, source)[-1]
    sweep = rows(output, "quad_dc", 2, source)
    vt, _, _ = model.fit_pair(sweep[:, 0], sweep[:, 1])
    return model.Quad(
        frequency=transfer[:, 1],
        alpha=transfer[:, 2] + 1j * transfer[:, 3],
        z_in=transfer[:, 4] + 1j * transfer[:, 5],
        rf_noise_total=rf_noise[:, 1],
        rf_noise_switch=rf_noise[:, 2],
        if_noise_total=float(if_noise[0]),
        if_noise_switch=float(if_noise[1]),
        z_if=complex(z_if[0], z_if[1]),
        pair_vt=vt,
    )


def lo_waveform(path):
    plot = read_raw(path)
    return np.asarray(plot["time"]), np.asarray(plot["v(xquad.bp)"]) - np.asarray(plot["v(xquad.bn)"])


def sweep_plots(path, count):
    plots = read_plots(path)
    if len(plots) != count:
        raise model.ModelError(f"{path}: {len(plots)} runs where {count} were expected")
    return plots


def tone_phasor(time, signal, frequency, start, periods, highest=None):
    """Complex amplitude of the tone at frequency over whole periods from start, phase from t = 0."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 4:
        raise model.ModelError("time and signal must be vectors of one length, four samples or more")
    if not np.all(np.isfinite(signal)):
        raise model.ModelError("the signal holds a value that is not a finite number")
    span = periods / frequency
    if start < time[0] - 1e-6 * span or start + span > time[-1] + 1e-6 * span:
        raise model.ModelError(
            f"window {start * 1e9:.6g} to {(start + span) * 1e9:.6g} ns lies outside the record "
            f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)"
        )
    keep = np.append(np.diff(time) > 0, True)
    inside = np.count_nonzero((time >= start) & (time < start + span))
    count = max(math.ceil(64 * max(frequency, highest or frequency) * span), inside, 64 * periods)
    grid = start + np.arange(count) * (span / count)
    values = CubicSpline(time[keep], signal[keep])(grid)
    return complex(np.mean(values * np.exp(-2j * np.pi * frequency * grid)) * 2)


def lna_cubic(path, f_rf=F_RF):
    """LNA differential short-circuit current over source EMF, phasors, four RF periods after 3 ns."""
    fundamentals = []
    for plot in sweep_plots(path, len(LNA_LEVELS)):
        difference = np.asarray(plot["i(vshort_cb)"]) - np.asarray(plot["i(vshort_ce)"])
        fundamentals.append(tone_phasor(plot["time"], difference, f_rf, 3e-9, 4))
    return model.fit_cubic(LNA_LEVELS, fundamentals)


def quad_cubic(path, f_rf=F_RF):
    """Quad IF phasor over the differential Norton current that drives it, one IF period after 25 ns.

    The Norton current stands for the LNA's short-circuit current, so the fit holds the pairs'
    pull on the LNA's load as well as the quad's own curve. The drive's phase is the same at
    every level, so the IF phasor's turn with level is the quad's AM-PM.
    """
    drives, outputs = [], []
    for level, plot in zip(QUAD_LEVELS, sweep_plots(path, len(QUAD_LEVELS))):
        voltage = np.asarray(plot["v(if_p)"]) - np.asarray(plot["v(if_n)"])
        drives.append(2 * level)
        outputs.append(tone_phasor(plot["time"], voltage, F_IF, 25e-9, 1, f_rf))
    return model.fit_cubic(drives, outputs)


def transfer_turn_deg(cubic, low, high):
    """Phase that a fitted transfer turns through from amplitude low to high."""
    b1, b3 = cubic
    return math.degrees(np.angle((b1 + 0.75 * b3 * high**2) / (b1 + 0.75 * b3 * low**2)))


# Bench


def characterise(folder, header, netlist, f_lo=F_LO, distortion=True, extra=None, low_gain=False):
    """Block parameters at one LO frequency, with the RF one IF above it.

    The block decks, and extra (a name and a function of no arguments) where given, run
    side by side, one ngspice each, so the bench takes as long as its longest deck. With
    low_gain, the LNA's decks run a second time with gain_low high.
    """
    f_rf = f_lo + F_IF
    both = {"f_rf": f_rf, "f_lo": f_lo}
    decks = {"lna_block": both, "quad_block": both, "quad_lo": {"f_lo": f_lo}}
    if distortion:
        decks.update({"lna_large": {"f_rf": f_rf}, "quad_large": both})
    if low_gain:
        decks["lna_block_low"] = {**both, "gain_mode": 1}
        if distortion:
            decks["lna_large_low"] = {"f_rf": f_rf, "gain_mode": 1}

    # the low-gain decks write raw files of the same names, so they run in a folder of their own
    low_folder = folder / "low_gain"
    if low_gain:
        low_folder.mkdir(exist_ok=True)
        (low_folder / ".spiceinit").write_text((folder / ".spiceinit").read_text())

    def run(name, parameters):
        if name.endswith("_low"):
            return run_deck(name[:-len("_low")], f"benches/model/{name[:-len('_low')]}.sp", low_folder, header, netlist,
                            parameters)
        return run_deck(name, f"benches/model/{name}.sp", folder, header, netlist, parameters)

    with ThreadPoolExecutor(max_workers=len(decks) + 1) as pool:
        futures = {name: pool.submit(run, name, parameters) for name, parameters in decks.items()}
        if extra is not None:
            futures[extra[0]] = pool.submit(extra[1])
        # every deck finishes before the first failure is raised, so no ngspice is left running
        wait(futures.values())
        outputs = {name: future.result() for name, future in futures.items()}

    blocks = {"f_lo": f_lo}
    blocks["lna"] = lna_parameters(outputs["lna_block"])
    blocks["quad"] = quad_parameters(outputs["quad_block"])
    blocks["tail"] = float(np.mean(rows(outputs["quad_block"], "quad_tails", 2, "quad_block")[-1]))
    blocks["lo"] = lo_waveform(folder / "quad_lo.raw")
    if distortion:
        blocks["lna_cubic"] = lna_cubic(folder / "lna_large.raw", f_rf)
        blocks["quad_cubic"] = quad_cubic(folder / "quad_large.raw", f_rf)
    if low_gain:
        blocks["lna_low"] = lna_parameters(outputs["lna_block_low"], "lna_block_low")
        if distortion:
            blocks["lna_cubic_low"] = lna_cubic(low_folder / "lna_large.raw", f_rf)
    if extra is not None:
        blocks[extra[0]] = outputs[extra[0]]
    return blocks


def transistor_conversion(folder, header, netlist, gain_mode=0):
    run_deck("conversion", "benches/conversion.sp", folder, header, netlist, {"gain_mode": gain_mode})
    plot = read_raw(folder / "conversion.raw")
    result = conversion(plot["time"], plot["v(if_p)"], plot["v(if_n)"], plot["v(rf_in)"], F_RF, F_IF, CONVERSION_START)
    return result.gain_db


def evaluate(blocks):
    """The model's figures from the characterised blocks."""
    lna, quad = blocks["lna"], blocks["quad"]
    time, lo = blocks["lo"]
    switching = model.pair_transfer(lo, quad.pair_vt)
    coefficients = model.harmonic_coefficients(time, switching, blocks["f_lo"], HARMONICS)
    gain_db = model.conversion_gain_db(lna, quad, coefficients[0])
    factor, terms = model.dsb_noise(lna, quad, coefficients, model.switching_weight(lo, quad.pair_vt))

    figures = {
        "gain_db": gain_db,
        "transition": coefficients[0] / (4 / math.pi),
        "pair_vt": quad.pair_vt,
        "nf_factor": factor,
        "terms": terms,
    }

    # The quad's cubic is fitted against the LNA's short-circuit current, so the LNA's
    # cubic goes straight into it.
    if "lna_cubic" in blocks:
        lna_cubic, quad_cubic = blocks["lna_cubic"], blocks["quad_cubic"]
        cascade = model.cascade_cubic(lna_cubic, quad_cubic)
        figures["iip3_dbm"] = model.available_power_dbm(model.iip3_amplitude(*cascade))
        figures["lna_iip3_dbm"] = model.available_power_dbm(model.iip3_amplitude(*lna_cubic))
        drives = 2 * np.asarray(QUAD_LEVELS)
        figures["quad_turn_deg"] = transfer_turn_deg(quad_cubic, drives[0], drives[-1])

        # each side's share of the LNA's current, into its own pair
        share_cb = abs(lna.y_cb[0]) / (abs(lna.y_cb[0]) + abs(lna.y_ce[0]))
        gm = abs(lna_cubic[0])
        # No row judges the model's compression point, so a circuit that never compresses
        # (a planted fault can make one) leaves the figure out and says why.
        try:
            figures["p1db_dbm"] = model.compression_point_dbm(
                gm * share_cb,
                gm * (1 - share_cb),
                blocks["tail"],
                abs(quad.z_in[0] / lna.z_cb[0]),
                abs(quad.z_in[0] / lna.z_ce[0]),
            )
        except model.ModelError as error:
            figures["p1db_missing"] = str(error)
    return figures


def evaluate_low(blocks):
    """The low-gain mode's figures: the high-gain blocks with the LNA's low-gain parameters."""
    low = dict(blocks)
    low["lna"] = blocks["lna_low"]
    if "lna_cubic_low" in blocks:
        low["lna_cubic"] = blocks["lna_cubic_low"]
    else:
        low.pop("lna_cubic", None)
    return evaluate(low)


def print_point(figures, name, what):
    """The compression point, or why a circuit that never compresses has none."""
    if "p1db_dbm" in figures:
        print(f"{name} = {figures['p1db_dbm']:.3f}")
    else:
        print(f"model_bench: no {what}: {figures['p1db_missing']}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophmix.model_bench", description=__doc__)
    parser.add_argument("--low-conversion", action="store_true",
                        help="run the transistor conversion with gain_low high as well, in a folder of its own")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        (folder / ".spiceinit").write_text(SPICEINIT.format(models=models))

        conversion_folder = folder / "low_gain_conversion"
        if arguments.low_conversion:
            conversion_folder.mkdir(exist_ok=True)
            (conversion_folder / ".spiceinit").write_text(SPICEINIT.format(models=models))

        def transistors():
            high = transistor_conversion(folder, header, netlist)
            low = transistor_conversion(conversion_folder, header, netlist, gain_mode=1) if arguments.low_conversion else None
            return high, low

        blocks = characterise(folder, header, netlist, extra=("transistor_db", transistors), low_gain=True)
        figures = evaluate(blocks)
        low_figures = evaluate_low(blocks)
    except (BenchError, model.ModelError, GainError, RawFileError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    transistor_db, transistor_low_db = blocks["transistor_db"]
    print(f"model_gain_db = {figures['gain_db']:.4f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    print(f"gain_error_db = {abs(figures['gain_db'] - transistor_db):.4f}")
    print(f"transition_loss_db = {-20 * math.log10(figures['transition']):.4f}")
    print(f"pair_vt_mv = {figures['pair_vt'] * 1e3:.3f}")
    print("dsb_nf_db below is an estimate from .noise: ngspice has no periodic noise analysis")
    print(f"dsb_nf_db = {model.noise_figure_db(figures['nf_factor']):.4f}")
    for name, value in figures["terms"].items():
        print(f"nf_term_{name} = {value:.4f}")
    print(f"lna_iip3_dbm = {figures['lna_iip3_dbm']:.3f}")
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    print(f"quad_turn_deg = {figures['quad_turn_deg']:.3f}")
    print_point(figures, "p1db_dbm", "compression point")

    # low gain
    print(f"model_gain_low_db = {low_figures['gain_db']:.4f}")
    print(f"model_gain_step_db = {figures['gain_db'] - low_figures['gain_db']:.4f}")
    print(f"dsb_nf_low_db = {model.noise_figure_db(low_figures['nf_factor']):.4f}")
    print(f"lna_iip3_low_dbm = {low_figures['lna_iip3_dbm']:.3f}")
    print(f"iip3_low_dbm = {low_figures['iip3_dbm']:.3f}")
    print_point(low_figures, "p1db_low_dbm", "low-gain compression point")
    if transistor_low_db is not None:
        print(f"transistor_gain_low_db = {transistor_low_db:.4f}")
        print(f"gain_error_low_db = {abs(low_figures['gain_db'] - transistor_low_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
