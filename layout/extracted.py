"""The tap array's own extracted netlist, made from Magic's.

Magic extracts the body of a drawn metal resistor as a net of its own, which the netlist then ties to ground through
a 1e15 ohm resistor, so the body's capacitance (the line's to its shield) reaches no device. Each such body is matched
to its resistor by the ends it couples to, and every capacitor on it is split in halves between them. Magic also lists
every finger as a device, about 1100 against the schematic's 170, which makes each run about five times slower, so
fingers in parallel become one device with m set to their count and their diffusion areas averaged. The kit's
mismatch reads the device's area times its mult, so mult is set to the same count: with m alone the fingers would
share the mismatch of a single finger.
"""

import re
import sys
from pathlib import Path

FLOATING = re.compile(r"^(Rfloat\S*)\s+(\S+)\s+0\s+\S+\s*$")
RESISTOR = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_m\d\b")
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


DEVICE = re.compile(r"^(X\S*)\s+(.*?)\s+(sky130_fd_pr__\S+)((?:\s+\S+=\S+)*)\s*$")
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if value < 0:
        raise NetlistError(f"capacitance {text!r} is negative")
    return value


def fold(lines):
    """The netlist's lines with every floating resistor body folded onto its resistor's ends."""
    floating = {}
    resistors = []
    capacitors = []
    for index, line in enumerate(lines):
        if match := FLOATING.match(line):
            floating[match.group(2)] = index
        elif match := RESISTOR.match(line):
            resistors.append((match.group(2), match.group(3)))
        elif line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"line {index + 1} is a capacitor that cannot be read: {line.strip()!r}")
            capacitors.append((index, match.group(1), match.group(2), match.group(3), farads(match.group(4))))
    if not floating:
        raise NetlistError("the netlist has no floating net, so there is no resistor body to fold")

    # Each body couples to the ends of its own resistor, but a body at the end of the line may reach only one of
    # them. Bodies that couple to both ends of exactly one free resistor are placed first, then those with one free
    # resistor on one of their ends, until every body has its resistor.
    coupled = {body: {b if a == body else a for _, _, a, b, _ in capacitors if body in (a, b)} for body in floating}
    ends = {}
    free = list(resistors)
    while len(ends) < len(floating):
        placed = False
        for body in floating:
            if body in ends:
                continue
            both = [pair for pair in free if pair[0] in coupled[body] and pair[1] in coupled[body]]
            one = [pair for pair in free if pair[0] in coupled[body] or pair[1] in coupled[body]]
            owner = both[0] if len(both) == 1 else one[0] if not both and len(one) == 1 else None
            if owner:
                ends[body] = owner
                free.remove(owner)
                placed = True
        if not placed:
            left = sorted(set(floating) - set(ends))
            raise NetlistError(f"floating nets {', '.join(left)} have no single metal resistor of their own")

    def sides(net):
        return [(end, 0.5) for end in ends[net]] if net in ends else [(net, 1.0)]

    folded = {}
    for index, name, a, b, value in capacitors:
        if a not in ends and b not in ends:
            continue
        pieces = [(first, second, value * share * part)
                  for first, share in sides(a) for second, part in sides(b) if first != second]
        folded[index] = [f"{name}_{count} {first} {second} {part:.6g}\n"
                         for count, (first, second, part) in enumerate(pieces)]

    result = []
    for index, line in enumerate(lines):
        if index in floating.values():
            continue
        result.extend(folded.get(index, [line]))
    return result


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([kKmMuUnNpPfF]?)", text)
    if not match:
        raise NetlistError(f"parameter value {text!r} is not a number")
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def merge_parallel(lines):
    """The netlist's lines with devices of equal model, size and terminals merged into one with m and mult set."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        terminals = match.group(2).split()
        model = match.group(3)
        parameters = dict(word.split("=", 1) for word in match.group(4).split())
        if "m" in parameters or "mult" in parameters:
            raise NetlistError(f"line {index + 1} already has m or mult set: {line.strip()!r}")
        if "fet" in model:
            if len(terminals) != 4:
                raise NetlistError(f"line {index + 1} is a transistor without four terminals: {line.strip()!r}")
            drain, gate, source, bulk = terminals
            terminals = [min(drain, source), gate, max(drain, source), bulk]
        size = tuple(sorted((name, value) for name, value in parameters.items() if name not in DIFFUSION))
        key = (model, tuple(terminals), size)
        if key not in groups:
            groups[key] = {"index": index, "name": match.group(1), "count": 0, **{name: 0.0 for name in DIFFUSION}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in DIFFUSION:
            group[name] += number(parameters.get(name, "0"))

    merged = {}
    for key in order:
        model, terminals, size = key
        group = groups[key]
        words = [group["name"], *terminals, model, *(f"{name}={value}" for name, value in size)]
        if "fet" in model:
            words += [f"{name}={group[name] / group['count']:.6g}" for name in DIFFUSION]
        words += [f"m={group['count']}", f"mult={group['count']}"]
        merged[group["index"]] = " ".join(words) + "\n"

    result = []
    for index, line in enumerate(lines):
        if index in merged:
            result.append(merged[index])
        elif not DEVICE.match(line):
            result.append(line)
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: extracted.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    try:
        lines = Path(arguments[0]).read_text().splitlines(keepends=True)
        result = merge_parallel(fold(lines))
    except (NetlistError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(arguments[1]).write_text("* written by layout/extracted.py from " + arguments[0] + "\n" + "".join(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
