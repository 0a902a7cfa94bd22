# ==============================================================================
# netlist.py  Capacitors of a cell read from a SPICE netlist
# ==============================================================================
import re
from collections import defaultdict

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    """The netlist lacks a cell or holds a line that cannot be read."""


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _lines(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


class Capacitors:
    """MIM units (by width and length) and plain capacitors between net pairs."""

    def __init__(self):
        self.units = defaultdict(lambda: defaultdict(int))
        self.fixed = defaultdict(float)

    def sizes(self):
        return sorted({size for pair in self.units.values() for size in pair})

    def between(self, a, b, unit):
        """Capacitance from a to b, unit(width, length) giving one MIM unit."""
        pair = frozenset((a, b))
        return (sum(count * unit(*size) for size, count in self.units[pair].items())
                + self.fixed[pair])

    def around(self, net, unit, exclude=()):
        """Capacitance from net to every net not in exclude."""
        total = 0.0
        for pair in set(self.units) | set(self.fixed):
            if net in pair and len(pair) == 2 and not (pair - {net}) & set(exclude):
                (other,) = pair - {net}
                total += self.between(net, other, unit)
        return total


def capacitors(text, cell):
    """Capacitors of one subcircuit of a netlist."""
    lines = _lines(text)
    try:
        start = next(i for i, line in enumerate(lines)
                     if line.lower().split()[:2] == [".subckt", cell.lower()])
    except StopIteration:
        raise NetlistError(f"no subcircuit {cell} in the netlist") from None
    result = Capacitors()
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return result
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor line {line!r}")
            result.fixed[frozenset(words[1:3])] += value(words[3])
        elif kind == "x" and MIM in (word.lower() for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params or "m" in params or "mult" in params:
                raise NetlistError(f"cannot read the MIM line {line!r}")
            nets = words[1:3]
            if nets[0] != nets[1]:
                size = (value(params["w"]), value(params["l"]))
                result.units[frozenset(nets)][size] += 1
    raise NetlistError(f"subcircuit {cell} has no .ends")
