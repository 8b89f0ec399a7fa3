#!/usr/bin/env python3
"""Finger merge of an extracted netlist"""

import argparse
import collections
import pathlib
import re
import sys

SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZES = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([kmunpf]?)", text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1))*SCALE[match.group(2)]


def transistor(words, where):
    """Terminals, model and sizes of one extracted MOS line, or None for
    another element."""
    if len(words) < 6 or not words[0][0] in "Xx" or "fet_" not in words[5]:
        return None
    sizes = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"{where}: {word!r} is not a name=value pair")
        sizes[name.lower()] = number(value, where)
    missing = [name for name in ("w", "l") + SIZES if name not in sizes]
    if missing:
        raise NetlistError(f"{where}: no {', '.join(missing)}")
    if set(sizes) - {"w", "l", *SIZES}:
        raise NetlistError(f"{where}: {', '.join(sorted(set(sizes) - {'w', 'l', *SIZES}))} not expected")
    return words[1:5], words[5], sizes


def merge(lines):
    """Lines of the netlist with the parallel fingers of each subcircuit's
    transistors in one instance. Fingers are parallel where drain and source
    (either way round, with their junction sizes), gate, bulk, model, width
    and length agree. The merged instance keeps the finger's width and the
    mean of its junction sizes, and gives the count as m, which multiplies
    it, and as mult, which the kit's models read for the spread of a mismatch
    sample. A device whose four terminals are one net carries no current or
    charge and is left out."""
    merged, groups, count, kept = [], collections.OrderedDict(), 0, 0
    inside = False
    for number_, line in enumerate(lines, 1):
        where = f"line {number_}"
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            for (drain, gate, source, bulk, model, width, length), fingers in groups.items():
                if drain == gate == source == bulk:
                    continue
                size = " ".join(f"{name}={sum(finger[name] for finger in fingers)/len(fingers):.6g}"
                                for name in SIZES)
                kept += 1
                merged.append(f"{fingers[0]['name']} {drain} {gate} {source} {bulk} {model} {size} "
                              f"w={width:.6g} l={length:.6g} mult={len(fingers)} m={len(fingers)}")
            groups.clear()
            inside = False
        found = transistor(words, where) if inside else None
        if found is None:
            merged.append(line)
            continue
        (drain, gate, source, bulk), model, sizes = found
        count += 1
        if source < drain:
            drain, source = source, drain
            sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
        key = (drain, gate, source, bulk, model, sizes["w"], sizes["l"])
        groups.setdefault(key, []).append({"name": words[0], **sizes})
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if count == 0:
        raise NetlistError("no transistor found")
    return merged, count, kept


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.source.is_file():
        raise NetlistError(f"{arguments.source} not found")
    lines = arguments.source.read_text().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        raise NetlistError(f"{arguments.source} is not a netlist extracted by Magic")
    merged, count, kept = merge(lines)
    header = [lines[0], f"* fingers merged by layout/merge_fingers.py, {count} fingers in {kept} instances"]
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text("\n".join(header + merged[1:]) + "\n")
    print(f"merge_fingers: {arguments.source.name}, {count} fingers in {kept} instances")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
