#!/usr/bin/env python3
"""Merge a drawn cell's parallel MOS fingers into one instance each, with m set to their count.

Magic writes every gate finger of a drawn cell as its own instance: the bias cell's mirrors,
drawn finger by finger with dummies at the row ends, come out as 113 MOS instances where the
schematic has 18. Fingers that share all four nets, the model and every size are in parallel
and alike, so one instance with m equal to their count carries the same current and charge.
The kit's MOS subcircuits pass m to the model as its multiplier and scale the threshold and
mobility mismatch by 1/sqrt(m w l), the spread of the fingers' sum. Their 3 nm width and
length mismatch is drawn once an instance and not scaled, so a merged device carries it at
full size where separate fingers would average it: the merge overstates that small term.
Parallel fingers' mismatch against each other changes nothing, since only their sum reaches
the circuit. Wiring capacitors, resistors, working HBTs and every other line pass through
unchanged.

Only exact copies merge: a finger with other drain and source areas (the row's end fingers)
or its drain and source exchanged stays apart. The input is Magic's netlist of one cell,
written by `signoff extract -D merged= signoff/CELL.toml CELL`; the output is generated,
lives in build/merged and is not committed.

An npn13g2 with all four terminals on one net is a dummy, and it is given selft=0. With the
kit's self-heating on, a dummy at zero bias can take NaN in its thermal network, and in some
mismatch draws the operating point then fails (one of 30 samples at ss_hot did). The dummies stay
in the netlist because ngspice draws mismatch per instance in netlist order, and deleting one
would move the draws of the devices after it.
"""

import argparse
import re
import sys

# The kit's MOS subcircuits, each with an m parameter that multiplies the device
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_TERMINALS = 4

# The kit's HBT, whose self-heating the parameter selft switches
HBT_MODEL = "npn13g2"
HBT_TERMINALS = 4


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined onto the line they continue."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1]:
                raise NetlistError(f"line {number}: a continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def split_instance(number, line):
    """An X line as (name, nets, model, sizes), where sizes are the key=value words but m."""
    words = line.split()
    first_size = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional, sizes = words[1:first_size], words[first_size:]
    if len(positional) < 2:
        raise NetlistError(f"line {number}: an instance with no nets or no subcircuit: {line}")
    if any("=" not in word for word in sizes):
        raise NetlistError(f"line {number}: a net after a parameter: {line}")
    nets, model = positional[:-1], positional[-1]
    multiplier = 1.0
    kept = []
    for word in sizes:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: a parameter without a name or a value: {word}")
        if key.lower() == "m":
            try:
                multiplier = float(value)
            except ValueError:
                raise NetlistError(f"line {number}: m is not a number: {word}") from None
        else:
            kept.append(word)
    return words[0], nets, model, kept, multiplier


def merge(text):
    """The netlist with each set of alike parallel MOS fingers merged; returns (text, before, after)."""
    out = []
    groups = {}
    inside = False
    seen_subckt = False
    before = after = 0
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: .subckt inside .subckt")
            inside, seen_subckt, groups = True, True, {}
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            inside = False
            out.append(line)
            continue
        if inside and lowered.startswith("x"):
            name, nets, model, sizes, multiplier = split_instance(number, line)
            if model.lower() in MOS_MODELS:
                if len(nets) != MOS_TERMINALS:
                    raise NetlistError(f"line {number}: a MOS with {len(nets)} nets, not 4: {line}")
                before += 1
                key = (tuple(nets), model.lower(), tuple(sorted(sizes)))
                if key in groups:
                    groups[key]["m"] += multiplier
                    continue
                after += 1
                groups[key] = {"m": multiplier, "name": name, "nets": nets, "model": model, "sizes": sizes}
                out.append(groups[key])
                continue
        out.append(line)
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    lines = []
    for item in out:
        if isinstance(item, dict):
            words = [item["name"], *item["nets"], item["model"], *item["sizes"]]
            if item["m"] != 1:
                words.append(f"m={item['m']:g}")
            lines.append(" ".join(words))
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, after


def inert_dummies(text):
    """The netlist with selft=0 on every npn13g2 whose terminals share one net; returns (text, count).

    A dummy that already carries selft keeps one, set to 0. Every other line is left as it was."""
    out = []
    inside = False
    count = 0
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and lowered.startswith("x"):
            _, nets, model, _, _ = split_instance(number, line)
            if model.lower() == HBT_MODEL:
                if len(nets) != HBT_TERMINALS:
                    raise NetlistError(f"line {number}: an npn13g2 with {len(nets)} nets, not 4: {line}")
                if len(set(nets)) == 1:
                    words = line.split()
                    kept = [word for word in words if word.partition("=")[0].lower() != "selft"]
                    out.append(" ".join(kept + ["selft=0"]))
                    count += 1
                    continue
        out.append(line)
    return "\n".join(out) + "\n", count


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(word):
    """A SPICE value such as 3.3e-17, 12.5f or 2meg, in base units."""
    found = NUMBER.match(word)
    if not found:
        raise ValueError(word)
    value = float(found.group(1))
    return value * SCALE[found.group(2).lower()] if found.group(2) else value


def ground_coupling(text, below, ground="gnd"):
    """Each wiring capacitor under `below` farads between two signal nets replaced by the
    same capacitor from each net to ground; returns (text, moved).

    The sequencer's cells give the whole macro over three thousand coupling capacitors under
    0.1 fF, 4 % of its capacitance, and their off-diagonal terms slow its transient about
    threefold. Each net keeps its own capacitance, and only couplings under the threshold
    lose their path between the nets."""
    out = []
    moved = 0
    ports = None
    for number, line in logical_lines(text):
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            ports = words[2:]
            if ground not in ports:
                raise NetlistError(f"line {number}: the subcircuit has no port {ground}")
        if ports is not None and words and words[0][:1] in "cC" and not lowered.startswith(".subckt"):
            if len(words) < 4:
                raise NetlistError(f"line {number}: a capacitor without two nets and a value: {line}")
            name, first, second, value = words[:4]
            try:
                farads = spice_number(value)
            except ValueError:
                raise NetlistError(f"line {number}: a capacitor value that is not a number: {value}") from None
            if ground not in (first, second) and first != second and farads < below:
                out.append(f"{name}_a {first} {ground} {value}")
                out.append(f"{name}_b {second} {ground} {value}")
                moved += 1
                continue
        out.append(line)
    if ports is None:
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(out) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's netlist of one drawn cell")
    parser.add_argument("merged", help="where to write the netlist with merged fingers")
    parser.add_argument("--ground-coupling-below", type=float, metavar="FARADS",
                        help="move wiring capacitors under this value between two nets to ground")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        merged, before, after = merge(text)
        merged, inert = inert_dummies(merged)
        dummies = f"{inert} npn13g2 {'dummy' if inert == 1 else 'dummies'}"
        moved = None
        if args.ground_coupling_below is not None:
            merged, moved = ground_coupling(merged, args.ground_coupling_below)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = (
        f"* Generated by scripts/merge_fingers.py from {args.extracted}: alike parallel MOS fingers\n"
        f"* merged, {before} MOS instances into {after}; rebuilt by make, not committed\n"
        f"* {dummies} with all terminals on one net given selft=0\n"
    )
    if moved is not None:
        header += f"* {moved} coupling capacitors under {args.ground_coupling_below:g} F moved to ground\n"
    with open(args.merged, "w") as handle:
        handle.write(header + merged)
    print(f"{args.merged}: {before} MOS instances merged into {after}, {dummies} made inert"
          + (f", {moved} coupling capacitors moved to ground" if moved is not None else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
