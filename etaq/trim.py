"""Trim search: the channel's response at every code, and the code nearest 150 MHz"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spicedata import column, read_table

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CODE = 8
CODES = range(16)
LEVELS = ("biquad_n", "biquad_p")


def drawn_levels(netlist):
    """Levels that the cell netlist already holds, extracted from their layout."""
    text = Path(netlist).read_text().lower()
    return {name for name in LEVELS if f".subckt {name} " in text}


def deck(header, netlist, drawn=()):
    lines = [
        "* Etaq trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    lines += [f'.include "{ROOT}/spice/{name}.spice"' for name in LEVELS if name not in drawn]
    lines += [
        f'.include "{ROOT}/spice/etaq.spice"',
        f'.include "{ROOT}/benches/channel.inc"',
        "vsupply vdd 0 {vdd}",
        "vdacp dacp common dc 0 ac 0.5",
        "vdacn dacn common dc 0 ac -0.5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
        "op",
        "wrdata rest.txt v(outp) v(outn)",
    ]
    for code in CODES:
        lines += [f"alter ecode{bit} gain={code >> bit & 1}" for bit in range(4)]
        lines += ["ac dec 100 1meg 3g", f"wrdata code{code}.txt v(outp) v(outn)"]
    return "\n".join(lines + [".endc", ".end", ""])


def responses(folder):
    """{code: (frequency, differential response)} from the files that the deck wrote."""
    found = {}
    for code in CODES:
        path = folder / f"code{code}.txt"
        table = read_table(path)
        found[code] = (column(table, "frequency", path), column(table, "v(outp)", path) - column(table, "v(outn)", path))
    return found


def offset_mv(folder):
    """Differential output at rest, at the default code, in mV."""
    path = folder / "rest.txt"
    table = read_table(path, min_rows=1)
    return 1e3 * float(column(table, "v(outp)", path)[0] - column(table, "v(outn)", path)[0])


def figures(found):
    bandwidths = {code: measure.bandwidth_hz(*response) for code, response in found.items()}
    best = measure.best_code(bandwidths)
    return {
        "bw_mhz": bandwidths[best] / 1e6,
        "atten_db": measure.attenuation_db(*found[best]),
        "peaking_db": measure.peaking_db(*found[best]),
        "gain_db": 20 * np.log10(measure.magnitude_at(*found[DEFAULT_CODE], 10e6)),
        "best_code": best,
        "bw_default_mhz": bandwidths[DEFAULT_CODE] / 1e6,
        "bw_code0_mhz": bandwidths[0] / 1e6,
        "bw_code15_mhz": bandwidths[15] / 1e6,
        "atten_default_db": measure.attenuation_db(*found[DEFAULT_CODE]),
    }


def environment():
    """(run folder, kit header, cell netlist) that signoff hands a command bench, or None after an error line."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the cells", file=sys.stderr)
        return None
    return folder, header, netlist


def run_deck(folder, name, text):
    """Write NAME.sp into the folder, run ngspice on it there and keep its output in NAME.log.

    Returns the output, or raises measure.MeasureError if ngspice failed or reported an error.
    """
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or "Error" in output:
        raise measure.MeasureError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return output


def main():
    found = environment()
    if found is None:
        return 1
    folder, header, netlist = found

    # Simulate all 16 codes in one run, so one mismatch draw serves them all
    print("trim: simulating 16 codes", file=sys.stderr)
    try:
        run_deck(folder, "trim", deck(header, netlist, drawn_levels(netlist)))
        results = figures(responses(folder))
        results["offset_mv"] = offset_mv(folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
