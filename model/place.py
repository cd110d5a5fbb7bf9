"""Section placement: the channel's best code, peaking and attenuation over scaled C1 and C2 banks"""

import argparse
import copy
import itertools
import sys

import numpy as np

from etaq import measure

from . import nodal, params as parameters
from .params import CODES, ModelError

# Bank branches that each scale factor multiplies, capacitance and loss alike
# The x branches also hold the wiring, so they stay put.
SCALED = {
    ("n", "c1"): ("c1",),
    ("n", "c2"): ("c2",),
    ("p", "c1"): ("c1",),
    ("p", "c2"): ("c2",),
}
OPTIONS = {("n", "c1"): "c1_n", ("n", "c2"): "c2_n", ("p", "c1"): "c1_p", ("p", "c2"): "c2_p"}
PEAKING_GOAL, ATTENUATION_GOAL = 0.5, 42.0
COLUMNS = ("c1_n", "c2_n", "c1_p", "c2_p", "best_code", "bw_mhz", "peaking_db", "atten_db",
           "f0_n_mhz", "q_n", "f0_p_mhz", "q_p", "goal")


def factors(text):
    """Scale factors from a comma-separated list, each a positive number."""
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise ModelError(f"{text!r} is not a list of numbers") from None
    if not found or not all(np.isfinite(value) and value > 0 for value in found):
        raise ModelError(f"{text!r} must list positive factors")
    return found


def scaled(model, scales):
    """A copy of the parameters with each bank's branches multiplied by its factor at every code."""
    found = copy.deepcopy(model)
    for (biquad, bank), factor in scales.items():
        for name in SCALED[(biquad, bank)]:
            for entry in found["banks"][biquad][name]:
                entry["c"] *= factor
                entry["g"] *= factor
    return found


def placement(model, frequency=None):
    """Best code and its bandwidth, peaking and attenuation at 600 MHz, and each section's f0 and Q at code 8."""
    frequency = nodal.sweep() if frequency is None else frequency
    found = nodal.responses(model, frequency)
    best = measure.best_code(nodal.bandwidths(found))
    sections = nodal.sections(model, nodal.DEFAULT_CODE, frequency)
    result = {
        "best_code": best,
        "bw_mhz": measure.bandwidth_hz(*found[best]) / 1e6,
        "peaking_db": measure.peaking_db(*found[best]),
        "atten_db": measure.attenuation_db(*found[best]),
        "f0_n_mhz": sections["n"][0] / 1e6,
        "q_n": sections["n"][1],
        "f0_p_mhz": sections["p"][0] / 1e6,
        "q_p": sections["p"][1],
    }
    result["goal"] = result["peaking_db"] <= PEAKING_GOAL and result["atten_db"] >= ATTENUATION_GOAL
    return result


def table(model, choices):
    """One row per combination of factors, rows meeting both goals first, then by peaking and attenuation."""
    rows = []
    keys = list(OPTIONS)
    for combination in itertools.product(*(choices[key] for key in keys)):
        scales = dict(zip(keys, combination))
        row = {OPTIONS[key]: factor for key, factor in scales.items()}
        row.update(placement(scaled(model, scales)))
        rows.append(row)
    return sorted(rows, key=lambda row: (not row["goal"], row["peaking_db"], -row["atten_db"]))


def formatted(row):
    cells = []
    for column in COLUMNS:
        number = row[column]
        if column == "goal":
            cells.append("met" if number else "-")
        elif column == "best_code":
            cells.append(f"{number:d}")
        else:
            cells.append(f"{number:.3f}" if column.startswith("q_") else f"{number:.2f}")
    return "  ".join(f"{cell:>9}" for cell in cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve the model for every combination of C1 and C2 bank scales.")
    parser.add_argument("--params", required=True, help="model.json of a model bench run")
    for key, name in OPTIONS.items():
        parser.add_argument(f"--{name.replace('_', '-')}", default="1", help=f"factors of {key[1].upper()} of biquad_{key[0]}")
    args = parser.parse_args(argv)
    try:
        model = parameters.load(args.params)
        choices = {key: factors(getattr(args, name)) for key, name in OPTIONS.items()}
        count = int(np.prod([len(choice) for choice in choices.values()]))
        print(f"place: solving {count} combinations at {CODES} codes each", file=sys.stderr)
        rows = table(model, choices)
    except (ModelError, measure.MeasureError) as error:
        print(f"place: error: {error}", file=sys.stderr)
        return 1

    print(f"# {model['corner']}: goal is peaking at most {PEAKING_GOAL} dB and at least {ATTENUATION_GOAL} dB at 600 MHz,"
          " both at the best code")
    print("# sorted with the goal met first, then by peaking (rising) and attenuation (falling)")
    print("  ".join(f"{column:>9}" for column in COLUMNS))
    for row in rows:
        print(formatted(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
