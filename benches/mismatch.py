"""Matched devices split into repeated instances, each with its own seeded threshold offset."""

import re
import zlib

import numpy as np

from measure import MeasureError

SIGMA = 10e-3
SEEDS = tuple(range(1, 31))

# Unit of each merged device, in fins, as spice/README.md states it. A device not listed is drawn as one
# instance, and still gets an offset of its own.
UNITS = {
    "clock_buffer": {"Nstage1n": 1, "Nstage1p": 1, "Nstage2n": 1, "Nstage2p": 1, "Nstage3n": 1, "Nstage3p": 1,
                     "Nstage4n": 2, "Nstage4p": 2},
    "comparator": {"Nprep": 1, "Npren": 1, "Nloadn": 1, "Nloadp": 1, "Ncrossn": 1, "Ncrossp": 1, "Ninp": 1,
                   "Ninn": 1, "Nlatx": 1, "Nlaty": 1, "Nlupx": 1, "Nlupy": 1},
    "vco_bias": {"Np_div": 1, "Nn_div": 1, "Nn_ref": 1, "Np_bp": 1, "Np_mirror": 1, "Nn_bn": 1},
    "charge_pump": {"NPin1": 1, "NPin2": 1, "NNld1": 1, "NNld2": 1, "NPmaster": 1, "NPru": 1, "NNrd": 1,
                    "NPu0": 1, "NPu1": 1, "NPu2": 1, "NPu3": 1, "NNn0": 1, "NNn1": 1, "NNn2": 1, "NNn3": 1,
                    "NPtb": 1, "NNtbd": 1, "NNrt": 1, "NPrl1": 1, "NPrl2": 1, "NPst2": 1, "NNnm": 1,
                    "NNfsb": 16, "NNfs0": 16, "NNfs1": 16, "NNfs2": 16, "NNfs3": 16, "NNft": 4, "NNra1": 1,
                    "NNra2": 1, "NNf1": 1, "NNf2": 1, "NPfl1": 1, "NPfl2": 1},
}

# Blocks drawn wholly of repeated units of this many fins, for every device not listed above
BLOCK_UNITS = {"dcc_adjust": 1}

# junction areas and perimeters scale with the fins
SCALED = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^(N\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)\s+(.*)$")


def subcircuit(netlist, name):
    """The lines of .subckt name through its .ends."""
    lines = netlist.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of subcircuit {name} in the netlist")
    for end in range(start[0], len(lines)):
        if re.match(r"(?i)^\.ends\b", lines[end]):
            return lines[start[0]:end + 1]
    raise MeasureError(f"subcircuit {name} has no .ends")


def number(text):
    """A SPICE number with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def offsets(block, seed, count, instance=""):
    """count threshold offsets of sigma SIGMA, fixed by the seed and the block's and instance's names."""
    generator = np.random.default_rng([seed, zlib.crc32(block.encode()), zlib.crc32(instance.encode())])
    return generator.normal(0.0, SIGMA, count)


def split(netlist, block, seed, name=None, instance=""):
    """The block's subcircuit with every listed device split into its units, every transistor instance with
    its own delvtrand, renamed to name (the block's own name by default). Two instances of a block on one die
    differ by their instance names."""
    lines = subcircuit(netlist, block)
    units = UNITS.get(block, {})
    devices = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            devices.append((line, None))
            continue
        device, *nodes, model, rest = match.groups()
        params = dict(word.split("=", 1) for word in rest.split("$")[0].split())
        fins = int(params["nfin"])
        unit = units.get(device, BLOCK_UNITS.get(block, fins))
        if fins % unit:
            raise MeasureError(f"{block} {device}: {fins} fins are not a whole number of {unit}-fin units")
        devices.append((line, (device, nodes, model, params, fins, unit)))
    unknown = set(units) - {device[0] for _, device in devices if device}
    if unknown:
        raise MeasureError(f"{block} has no device {', '.join(sorted(unknown))}")

    count = sum(device[4] // device[5] for _, device in devices if device)
    shifts = iter(offsets(block, seed, count, instance))
    out = []
    for line, device in devices:
        if device is None:
            if re.match(r"(?i)^\.(subckt|ends)\b", line) and name:
                line = re.sub(rf"(?i)\b{block}\b", name, line, count=1)
            out.append(line)
            continue
        device_name, nodes, model, params, fins, unit = device
        for k in range(fins // unit):
            words = dict(params, nfin=str(unit))
            for key in SCALED:
                if key in params:
                    words[key] = f"{number(params[key]) * unit / fins:.6g}"
            words["delvtrand"] = f"{next(shifts):.6g}"
            label = device_name if fins == unit else f"{device_name}_{k}"
            out.append(" ".join([label, *nodes, model, *(f"{key}={value}" for key, value in words.items())]))
    return "\n".join(out)


def split_tree(netlist, block, seed, name=None, instance=""):
    """The block split as split() does, and every subcircuit it instantiates split into a copy of its own for
    each instance, so that no two instances share an offset. Returns the copies' definitions ahead of the
    block's. One level deep, as the detector is drawn."""
    name = name or block
    top = split(netlist, block, seed, name, instance)
    children, out = [], []
    for line in top.splitlines():
        words = line.split()
        if not words or not words[0][:1].lower() == "x":
            out.append(line)
            continue
        if any("=" in word for word in words):
            raise MeasureError(f"{block} {words[0]}: parameters on a subcircuit instance can't be split")
        child = words[-1]
        copy = f"{name}_{words[0].lower()}"
        children.append(split(netlist, child, seed, copy, instance=f"{instance}/{block}/{words[0].lower()}"))
        out.append(" ".join([*words[:-1], copy]))
    return "\n".join([*children, *out])


def averaged(netlist, block, seed, name=None, instance=""):
    """The block's subcircuit with each device kept whole and given the mean of the offsets that split() draws
    for its units. Units in parallel share their gate and drain, so to first order in the offsets their
    current is that of one device at the mean offset. This keeps a wide block to one instance a device."""
    pieces = iter(line for line in split(netlist, block, seed, name, instance).splitlines() if DEVICE.match(line))
    out = []
    for line in subcircuit(netlist, block):
        match = DEVICE.match(line)
        if match is None:
            if re.match(r"(?i)^\.(subckt|ends)\b", line) and name:
                line = re.sub(rf"(?i)\b{block}\b", name, line, count=1)
            out.append(line)
            continue
        fins = int(re.search(r"\bnfin=(\d+)", line)[1])
        shifts, counted = [], 0
        while counted < fins:
            piece = next(pieces, None)
            if piece is None:
                raise MeasureError(f"{block} {match[1]}: fewer units than fins")
            counted += int(re.search(r"\bnfin=(\d+)", piece)[1])
            shifts.append(float(re.search(r"\bdelvtrand=(\S+)", piece)[1]))
        if counted != fins:
            raise MeasureError(f"{block} {match[1]}: units of {counted} fins for {fins}")
        out.append(f"{line.split('$')[0].rstrip()} delvtrand={np.mean(shifts):.6g}")
    return "\n".join(out)
