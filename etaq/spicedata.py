"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path, min_rows=2):
    """{name: array} from a file that wrdata wrote with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under one name, and comes back complex.
    An operating point gives a single row, so it is read with min_rows=1.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    # Pair the columns of complex vectors
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def instances(text, subckt):
    """{instance: (nodes, model, parameters)} of one subcircuit in a SPICE netlist, all in lower case."""
    lines, inside, found = [], False, {}
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif inside:
            positional = [word for word in words if "=" not in word]
            found[words[0]] = (positional[1:-1], positional[-1], " ".join(word for word in words if "=" in word))
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    return found
