"""Wiring capacitance of extracted nets"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class WiringError(Exception):
    """An extracted netlist that cannot be read."""


def value(text):
    """A SPICE number, such as 2.5e-15, 2.5f or 2.5fF, in SI units."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise WiringError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def statements(path):
    """The netlist's statements as lists of words, with continuation lines joined and comments left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from error
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def subckt(path, name):
    """Ports of a .subckt and the statements inside it, as lists of words."""
    ports, body, inside = None, [], False
    for _, words in statements(path):
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = [word for word in words[2:] if "=" not in word] if inside else ports
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise WiringError(f"{path} holds no .subckt {name}")
    return ports, body


def wiring(path):
    """Wiring capacitance in fF of every net of an extracted netlist, from its Cw elements."""
    nets, total = set(), {}
    for number, words in statements(path):
        head = words[0].lower()
        if head == ".subckt":
            nets.update(word for word in words[2:] if "=" not in word)
        elif head.startswith("cw"):
            if len(words) < 4 or any("=" in word for word in words[1:4]):
                raise WiringError(f"{path}:{number}: a wiring capacitor needs two nets and a value")
            try:
                farads = value(words[3])
            except WiringError as error:
                raise WiringError(f"{path}:{number}: {error}") from error
            for net in dict.fromkeys(words[1:3]):
                total[net] = total.get(net, 0.0) + farads * 1e15
            nets.update(words[1:3])
        elif head[0] in "xcrmdq":
            plain = [word for word in words[1:] if "=" not in word]
            nets.update(plain[:2] if head[0] in "cr" else plain[:-1])
    return {net: total.get(net, 0.0) for net in nets}


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 layout/wiring.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        table = wiring(arguments[0])
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    missing = [net for net in arguments[1:] if net not in table]
    if missing:
        print(f"wiring: error: {', '.join(missing)} not in {arguments[0]}", file=sys.stderr)
        return 1
    for net in arguments[1:]:
        print(f"{net} = {table[net]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
