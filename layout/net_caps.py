# Ring output net capacitance

import re
import sys

OUTPUTS = [f"o{stage}{side}" for stage in range(1, 5) for side in "pn"]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


def value(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_of(node):
    """Output net that a node belongs to, counting an rc extraction's pieces (o1p__3) as the net."""
    base = node.lower().split("__")[0]
    return base if base in OUTPUTS else None


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"net_caps: cannot read {path}: {error.strerror}")

    totals = {net: 0.0 for net in OUTPUTS}
    seen = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if not words[0][0].isalpha() or len(words) < 3:
            raise SystemExit(f"net_caps: {path}:{number}: cannot parse '{line.strip()}'")
        if words[0][0].lower() != "c":
            continue

        # add one capacitor to the output nets on either end
        # Extra words such as m=2 would change the value, so they are refused rather than skipped.
        if len(words) != 4:
            raise SystemExit(f"net_caps: {path}:{number}: expected 'Cname node node value': '{line.strip()}'")
        try:
            farads = value(words[3])
        except ValueError:
            raise SystemExit(f"net_caps: {path}:{number}: cannot read the value '{words[3]}'")
        ends = [net_of(node) for node in words[1:3]]
        seen.update(net for net in ends if net)
        if ends[0] == ends[1]:
            continue
        for net in ends:
            if net:
                totals[net] += farads * 1e15

    missing = [net for net in OUTPUTS if net not in seen]
    if missing:
        raise SystemExit(f"net_caps: {path} has no capacitor on {', '.join(missing)}")
    return totals


def spread(totals):
    largest = max(totals, key=totals.get)
    smallest = min(totals, key=totals.get)
    return largest, smallest, totals[largest] - totals[smallest]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: net_caps.py NETLIST")
    path = sys.argv[1]
    totals = read(path)
    print(f"net_caps: {path}")
    for net in OUTPUTS:
        print(f"  {net:4s} {totals[net]:8.3f} fF")
    largest, smallest, difference = spread(totals)
    print(f"net_caps: spread {difference:.3f} fF, largest {largest}, smallest {smallest}")


if __name__ == "__main__":
    main()
