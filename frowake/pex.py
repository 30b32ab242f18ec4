# ==============================================================================
# pex.py  Simulation netlist from Magic's extraction of a cell
# ==============================================================================

import argparse
import sys
from collections import defaultdict

from frowake import measure
from frowake.post import spice_number

RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
DEVICE_MODELS = RESISTOR_MODELS | {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos",
                                   "cap_cmim", "npn13g2", "npn13g2l", "npn13g2v"}


class PexError(Exception):
    pass


def farads(text):
    try:
        return spice_number(text)
    except measure.MeasureError as error:
        raise PexError(f"capacitance {text!r} is not a number") from error


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def parse(text):
    """(header lines, subckt line, body lines, ends line) of the one subckt in text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PexError("the netlist must hold exactly one .subckt with its .ends")
    return lines[:starts[0]], lines[starts[0]], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def device_nets(line):
    fields = line.split()
    for position, field in enumerate(fields[1:], start=1):
        if field.lower() in DEVICE_MODELS:
            return fields[1:position], field.lower()
    raise PexError(f"no known device model in: {line}")


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

def fold(text, substrate="vss"):
    """Netlist text with every capacitance-only net folded onto the ends of its resistor.

    Magic gives each resistor body a net of its own that only capacitors reach,
    which the simulator sees as a floating node. Its capacitors are moved half
    to each end of the resistor whose ends couple to it most, as in a pi model.
    """
    header, subckt, body, tail = parse(text)
    ports = set(subckt.split()[2:])

    resistors = []
    device_on = set()
    capacitors = []
    holders = []
    others = []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            others.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise PexError(f"capacitor line not understood: {line}")
            capacitors.append((fields[0], fields[1], fields[2], farads(fields[3])))
        elif kind == "R" and len(fields) == 4 and fields[2] == "0":
            # a high-value holder that the extraction puts on each floating net
            holders.append((line, fields[1]))
        elif kind == "X":
            nets, model = device_nets(line)
            device_on.update(nets)
            if model in RESISTOR_MODELS:
                resistors.append((fields[0], nets[0], nets[1]))
            others.append(line)
        else:
            raise PexError(f"element not understood: {line}")

    floating = set()
    for _, first, second, _ in capacitors:
        for net in (first, second):
            if net not in device_on and net not in ports:
                floating.add(net)

    coupling = defaultdict(float)
    for _, first, second, value in capacitors:
        coupling[(first, second)] += value
        coupling[(second, first)] += value

    # Pairs are taken greedily, strongest first. Coupling to the substrate
    # net is left out, because every body has much the same, and shorted
    # dummies then take the bodies that are left, which lie at their ends'
    # potential.
    pairs = []
    for net in floating:
        for index, (_, one, two) in enumerate(resistors):
            score = sum(coupling[(net, end)] for end in {one, two} if end != substrate)
            pairs.append((score, net, index))
    pairs.sort(key=lambda pair: (-pair[0], pair[1], pair[2]))
    owner = {}
    names = {}
    used = set()
    for score, net, index in pairs:
        if net in owner or index in used:
            continue
        owner[net] = resistors[index][1:]
        names[net] = resistors[index][0]
        used.add(index)
    lost = sorted(floating - set(owner))
    if lost:
        raise PexError(f"nets {', '.join(lost)} are floating and no resistor is left for them")
    for line, net in holders:
        if net not in owner:
            others.append(line)

    folded = defaultdict(float)
    for _, first, second, value in capacitors:
        firsts = [(net, 0.5) for net in owner[first]] if first in owner else [(first, 1.0)]
        seconds = [(net, 0.5) for net in owner[second]] if second in owner else [(second, 1.0)]
        for one, share_one in firsts:
            for two, share_two in seconds:
                if one != two:
                    folded[tuple(sorted((one, two)))] += value * share_one * share_two

    lines = list(header)
    lines.append(f"* capacitance-only nets folded onto their resistors' ends: {len(owner)}")
    for net in sorted(owner):
        lines.append(f"* {net} onto {names[net]} ({owner[net][0]}, {owner[net][1]})")
    lines.append(subckt)
    lines += others
    for index, ((one, two), value) in enumerate(sorted(folded.items())):
        lines.append(f"Cf{index} {one} {two} {value:.6g}")
    lines += tail
    return "\n".join(lines) + "\n", len(owner), sum(value for _, _, _, value in capacitors), sum(folded.values())


# ------------------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------------------

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")


def mos_fields(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise PexError(f"MOS parameter not understood: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return fields[0], fields[1:5], fields[5].lower(), params


def merge_fingers(text):
    """Netlist text with parallel MOS fingers as one multi-finger device.

    Magic gives every drawn finger an instance of its own, so a DAC of 1 um
    fingers simulates as a hundred devices where the schematic has a dozen.
    Fingers with the same model, length, gate, bulk and pair of diffusion nets
    are one device with their widths, areas and perimeters summed and ng their
    count. The kit's mismatch scales with the total area, as for the average
    of the fingers. A device whose four terminals are on one net does nothing
    and is dropped. Returns the text, the fingers merged and the dummies dropped.
    """
    header, subckt, body, tail = parse(text)
    groups = {}
    order = []
    others = []
    dropped = 0
    for line in body:
        device = mos_fields(line) if line.strip() and not line.startswith("*") else None
        if device is None:
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if len({drain, gate, source, bulk}) == 1:
            dropped += 1
            continue
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, tuple(sorted((drain, source))), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for key in order:
        devices = groups[key]
        name, (drain, gate, source, bulk), model, params = devices[0]
        totals = defaultdict(float)
        fingers = 0
        for _, (d, _, s, _), _, each in devices:
            for side, net in (("d", d), ("s", s)):
                for kind in ("a", "p"):
                    text_value = each.get(f"{kind}{side}")
                    if text_value is not None:
                        totals[(kind, net)] += spice_number(text_value)
            totals["w"] += spice_number(each["w"])
            fingers += int(each.get("ng", "1"))
        fields = [name, drain, gate, source, bulk, model]
        for parameter, value in params.items():
            if parameter == "w":
                value = f"{totals['w']:.6g}"
            elif parameter in ("ad", "pd"):
                value = f"{totals[(parameter[0], drain)]:.6g}"
            elif parameter in ("as", "ps"):
                value = f"{totals[(parameter[0], source)]:.6g}"
            elif parameter == "ng":
                continue
            fields.append(f"{parameter}={value}")
        fields.append(f"ng={fingers}")
        merged.append(" ".join(fields))

    fingers_merged = sum(len(devices) for devices in groups.values()) - len(groups)
    lines = list(header) + [f"* parallel MOS fingers merged: {fingers_merged}, dummies dropped: {dropped}", subckt]
    lines += merged + others + list(tail)
    return "\n".join(lines) + "\n", fingers_merged, dropped


# ------------------------------------------------------------------------------
# Instance parameters that the layout cannot hold
# ------------------------------------------------------------------------------

def schematic_selft(text):
    """The selft setting that every npn13G2 of a schematic shares, or None if none sets it."""
    settings = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or not any(field.lower() == "npn13g2" for field in fields):
            continue
        found = [field.split("=", 1)[1] for field in fields if field.lower().startswith("selft=")]
        settings.add(found[0] if found else None)
    if len(settings) > 1:
        raise PexError(f"the schematic's npn13G2 disagree on selft: {sorted(map(str, settings))}")
    return settings.pop() if settings else None


def carry_selft(text, selft):
    """text with selft=VALUE on every npn13g2 instance that lacks a selft."""
    if selft is None:
        return text, 0
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and any(field.lower() == "npn13g2" for field in fields) \
                and not any(field.lower().startswith("selft=") for field in fields):
            line = f"{line} selft={selft}"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="frowake.pex")
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("schematic", help="the cell's schematic")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        with open(args.schematic) as handle:
            selft = schematic_selft(handle.read())
        result, count, before, after = fold(text)
        result, merged, dropped = merge_fingers(result)
        result, carried = carry_selft(result, selft)
    except (OSError, PexError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* Written by frowake.pex from {args.source} and {args.schematic}\n" + result)
    carried_text = f"selft={selft} set on {carried} npn13g2" if selft is not None else "no npn13g2 selft to carry"
    print(f"pex: {count} resistor bodies folded, {1e15 * before:.1f} fF before, "
          f"{1e15 * after:.1f} fF after; {merged} MOS fingers merged, {dropped} dummies dropped; "
          f"{carried_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
