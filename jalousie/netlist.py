"""Netlist rewriting for runs that carry no mismatch."""

import re


def _lines(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def _transistor(words):
    return bool(words) and words[0][0] in "Nn" and not any(word.lower().startswith("m=") for word in words)


def merge_parallel(text):
    """Merge transistor instances that share every terminal, model and size into one device with m.

    Repeated instances exist to average mismatch. In a run without mismatch they are exact copies,
    and BSIM-CMG scales every current and charge by m, so one device gives the same circuit at a
    fraction of the evaluation cost.
    """
    merged, counts, first = [], [], {}
    for line in _lines(text):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            first = {}
        key = " ".join(words[1:]).lower() if _transistor(words) else None
        if key is not None and key in first:
            counts[first[key]] += 1
            continue
        if key is not None:
            first[key] = len(merged)
        merged.append(line)
        counts.append(1)
    return "\n".join(f"{line} m={count}" if count > 1 else line for line, count in zip(merged, counts))


def devices(text):
    """Transistor instances in a netlist, each counted with its multiplier."""
    total = 0
    for line in _lines(text):
        words = line.split()
        if words and words[0][0] in "Nn":
            factor = next((word.split("=", 1)[1] for word in words if word.lower().startswith("m=")), "1")
            total += int(float(factor))
    return total
