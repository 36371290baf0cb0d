"""Netlist rewriting: merged copies for runs without mismatch, threshold offsets for runs with it."""

import hashlib
import re

import numpy as np

SIGMA = 0.015


def _lines(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def _transistor(words):
    return bool(words) and words[0][0] in "Nn" and not any(word.lower().startswith("m=") for word in words)


def _gather(text, key):
    """Lines of text as (line, members), each set of lines with the same key within a subcircuit gathered
    under its first. key(words) gives None for a line that stands alone."""
    groups, first = [], {}
    for line in _lines(text):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            first = {}
        name = key(words)
        if name is not None and name in first:
            groups[first[name]][1].append(words)
            continue
        if name is not None:
            first[name] = len(groups)
        groups.append((line, [words]))
    return groups


def merge_parallel(text):
    """Merge transistor instances that share every terminal, model and size into one device with m.

    Repeated instances exist to average mismatch. In a run without mismatch they are exact copies,
    and BSIM-CMG scales every current and charge by m, so one device gives the same circuit at a
    fraction of the evaluation cost.
    """
    groups = _gather(text, lambda words: " ".join(words[1:]).lower() if _transistor(words) else None)
    return "\n".join(f"{line} m={len(members)}" if len(members) > 1 else line for line, members in groups)


def _shift(word):
    return word.lower().startswith("delvtrand=")


def _unshifted(words):
    """The instance's words without its threshold offset, or None for a line that is not a transistor."""
    if not (words and words[0][0] in "Nn"):
        return None
    if any(word.lower().startswith("m=") for word in words):
        raise ValueError(f"an instance to merge must stand alone: {' '.join(words)}")
    if sum(_shift(word) for word in words) > 1:
        raise ValueError(f"two offsets on one instance: {' '.join(words)}")
    return " ".join(word for word in words[1:] if not _shift(word)).lower()


def merge_mismatched(text):
    """Merge transistor instances that share every terminal, model and size into one device with m, whose
    threshold offset is the mean of theirs.

    Parallel units carry the sum of their currents, which to first order in the offsets is the current
    of one device at their mean offset, so a mismatched run keeps each die's offsets at a fraction of
    the evaluation cost. The second-order terms are left out.
    """
    out = []
    for line, members in _gather(text, _unshifted):
        words = members[0]
        if not (words and words[0][0] in "Nn"):
            out.append(line)
            continue
        shifts = [next((float(word.split("=", 1)[1]) for word in unit if _shift(word)), 0.0) for unit in members]
        count = f" m={len(shifts)}" if len(shifts) > 1 else ""
        merged = " ".join(word for word in words if not _shift(word)) + count
        out.append(f"{merged} delvtrand={float(np.mean(shifts)):.6f}" if any(shifts) else merged)
    return "\n".join(out)


def devices(text):
    """Transistor instances in a netlist, each counted with its multiplier."""
    total = 0
    for line in _lines(text):
        words = line.split()
        if words and words[0][0] in "Nn":
            factor = next((word.split("=", 1)[1] for word in words if word.lower().startswith("m=")), "1")
            total += int(float(factor))
    return total


def with_mismatch(text, seed, sigma=SIGMA):
    """Every transistor instance with its own threshold offset (delvtrand), normal with the given sigma in volts.

    The offsets are drawn in netlist order from the seed, so a seed always gives the same die. A
    subcircuit carries its offsets in its definition, so a deck must place each mismatched cell once.
    """
    generator = np.random.default_rng(seed)
    out = []
    for line in _lines(text):
        words = line.split()
        if words and words[0][0] in "Nn":
            if any(word.lower().startswith(("m=", "delvtrand=")) for word in words):
                raise ValueError(f"a mismatched instance must stand alone: {line.strip()}")
            line = f"{line} delvtrand={generator.normal(0.0, sigma):.6f}"
        out.append(line)
    return "\n".join(out)


def instance_seed(seed, cell, name):
    return int.from_bytes(hashlib.sha256(f"{seed} {cell} {name}".encode()).digest()[:8], "big")


def with_instance_mismatch(text, seed, sigma=SIGMA, cells=None, devices=None):
    """Every transistor instance with its own threshold offset, drawn from the die's seed, its cell and its name.

    Unlike with_mismatch, a die keeps the offset of every instance that a design change leaves in
    place. cells, a set of subcircuit names, limits the offsets to those subcircuits. devices maps a
    cell to a pattern, and limits that cell's offsets to the instances whose names match it.
    """
    lines, cell = [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        chosen = cells is None or cell in cells
        if chosen and devices and cell in devices:
            chosen = re.fullmatch(devices[cell], words[0]) is not None if words else False
        if words and words[0][0] in "Nn" and chosen:
            line = with_mismatch(line, instance_seed(seed, cell, words[0]), sigma)
        lines.append(line)
    return "\n".join(lines)
