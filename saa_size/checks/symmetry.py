import re
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnua]?)$")


class SymmetryError(ValueError):
    pass


def _value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise SymmetryError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_capacitances(text, where="netlist"):
    """Capacitance in farads between each pair of nets of an extracted netlist."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise SymmetryError(f"{where}:{number}: capacitor line '{line.strip()}' does not read 'C a b value'")
        _, a, b, value = words
        if a == b:
            continue
        key = frozenset((a, b))
        found[key] = found.get(key, 0.0) + _value(value, f"{where}:{number}")
    if not found:
        raise SymmetryError(f"{where}: no capacitor between two nets")
    return found


def worst_asymmetry(capacitances, exchange, floor=1e-17):
    """Largest relative difference between a net pair and its image under `exchange`.

    Pairs whose capacitance and image are both below `floor` are left out, and a pair without an
    image counts as fully unequal.
    """
    nets = {net for pair in capacitances for net in pair}
    for net in exchange:
        if net not in nets:
            raise SymmetryError(f"net {net} of the exchange is not in the netlist")
    mapping = dict(exchange)
    for a, b in list(exchange.items()):
        if mapping.setdefault(b, a) != a:
            raise SymmetryError(f"exchange maps {b} both to {mapping[b]} and back to {a}")
    worst = (0.0, None)
    for pair, value in capacitances.items():
        image = frozenset(mapping.get(net, net) for net in pair)
        other = capacitances.get(image, 0.0)
        if max(value, other) < floor:
            continue
        difference = abs(value - other) / max(value, other)
        if difference > worst[0]:
            worst = (difference, tuple(sorted(pair)))
    return worst


def check_file(path, exchange, limit):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path}: no extracted netlist")
    difference, pair = worst_asymmetry(read_capacitances(path.read_text(), str(path)), exchange)
    if difference > limit:
        raise SymmetryError(f"{path}: wiring between {pair[0]} and {pair[1]} differs from its image by {difference:.1%}")
    return difference
