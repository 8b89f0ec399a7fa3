"""Largest noise contributors of the noise bench."""

import math
import os
import pathlib
import re
import sys

RANGES = ("low", "high")
SHOWN = 5
WRAPPER = "xdut.xopen."


class BadFile(Exception):
    pass


def read_plot(path):
    """Vectors of a one-point ASCII raw file, by name without v() or i()."""
    if not path.is_file():
        raise BadFile(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BadFile(f"{path} is empty")
    header = {}
    for number, line in enumerate(lines):
        key, _, rest = line.partition(":")
        if key == "Variables":
            break
        header[key] = rest.strip()
    else:
        raise BadFile(f"{path} has no variable list")
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise BadFile(f"{path} is not one real point of integrated noise")
    try:
        count = int(header["No. Variables"])
        names = [lines[number + 1 + index].split()[1] for index in range(count)]
        if lines[number + 1 + count].strip() != "Values:":
            raise ValueError
        words = " ".join(lines[number + 2 + count:]).split()
        if len(words) != count + 1 or words[0] != "0":
            raise ValueError
        values = [float(word) for word in words[1:]]
        if not all(math.isfinite(value) for value in values):
            raise ValueError
    except (KeyError, IndexError, ValueError):
        raise BadFile(f"{path} is garbled") from None
    plot = {}
    for name, value in zip(names, values):
        wrapped = re.fullmatch(r"[vi]\((.*)\)", name)
        plot[wrapped.group(1) if wrapped else name] = value
    return plot


def shorter_names(name):
    """The name with its last word dropped, at a dot or an underscore."""
    return [name[:name.rfind(mark)] for mark in "._" if mark in name]


def device_of(element):
    """The instance that an element belongs to. Each kit device is a subcircuit
    whose primitives (a poly resistor's head and body, or a MOSFET's model
    card) make up one device, so they are counted under the subcircuit's path."""
    words = element.split(".")
    if len(words) == 1:
        return element
    path = words[1:-1] if len(words[0]) == 1 else words[:-1]
    while path and not path[-1].startswith("x"):
        path.pop()
    device = ".".join(path) if path else element
    return device[len(WRAPPER):] if device.startswith(WRAPPER) else device


def contributions(plot, path):
    """Output noise power of every device, the total power and the ENC."""
    terms = {}
    for name, value in plot.items():
        if name.startswith("onoise_total"):
            terms[name[len("onoise_total"):].lstrip("._")] = value
    total = terms.pop("", None)
    enc = plot.get("enc")
    if total is None or enc is None:
        raise BadFile(f"{path} lacks onoise_total or enc")
    if total <= 0 or enc <= 0:
        raise BadFile(f"{path} holds a total of {total} V and an ENC of {enc} e")

    # sum the sources of every device
    parents = {shorter for name in terms for shorter in shorter_names(name) if shorter in terms}
    powers = {}
    for name, value in terms.items():
        if name in parents:
            continue
        element = name
        while element not in parents and any(shorter in parents for shorter in shorter_names(element)):
            element = next(shorter for shorter in shorter_names(element) if shorter in parents)
        device = device_of(element)
        powers[device] = powers.get(device, 0.0) + value * value

    # The sources must add up to the total, otherwise some were lost or counted twice.
    summed = sum(powers.values())
    if abs(summed / total**2 - 1) > 0.005:
        raise BadFile(f"{path} has sources that add up to {math.sqrt(summed):.4g} V, not {total:.4g} V")
    return powers, total * total, enc


def report(name, path):
    powers, total, enc = contributions(read_plot(path), path)
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    print(f"noise: {name} range, {enc:.0f} e rms, largest contributors")
    for device, power in ranked[:SHOWN]:
        share = power / total
        print(f"noise:   {device:<28} {100 * share:5.1f}% of the power  {enc * math.sqrt(share):6.0f} e")


def main(arguments):
    if arguments:
        files = [(pathlib.Path(argument).stem.removeprefix("noise_"), pathlib.Path(argument))
                 for argument in arguments]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise_rank: error, SIGNOFF_DIR is not set and no file was named", file=sys.stderr)
            return 2
        files = [(name, pathlib.Path(folder, f"noise_{name}.raw")) for name in RANGES]
    for name, path in files:
        try:
            report(name, path)
        except BadFile as problem:
            print(f"noise_rank: error, {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
