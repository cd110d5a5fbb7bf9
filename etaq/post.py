"""Figures from the waveforms and sweeps that the benches write"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spicedata import column, read_table
from .trim import CODES, DEFAULT_CODE


def differential(table, path):
    """Time, source and output of a transient table that is already read, each differential."""
    time = column(table, "time", path)
    output = column(table, "v(outp)", path) - column(table, "v(outn)", path)
    source = column(table, "v(dacp)", path) - column(table, "v(dacn)", path)
    return time, source, output


def waves(path):
    """Time, source and output of a transient table, each differential."""
    return differential(read_table(path), path)


def thd(folder, tone, start, stop):
    time, _, output = waves(folder / "thd_wave.txt")
    return {"thd_db": measure.thd_db(time, output, tone, start, stop)}


def dac(folder, start, stop):
    time, source, output = waves(folder / "dac_band_edge.txt")

    # The fourth harmonic of the 150 MHz tone falls on its 600 MHz image, so only H2 and H3 are summed
    figures = {
        "image_rejection_db": measure.image_rejection_db(time, source, output, 150e6, 600e6, start, stop),
        "band_edge_thd_db": measure.thd_db(time, output, 150e6, start, stop, harmonics=3),
        "band_edge_gain_db": measure.gain_db(time, source, output, 150e6, start, stop),
    }
    time, source, output = waves(folder / "dac_passband.txt")
    figures["tone_gain_db"] = measure.gain_db(time, source, output, 37.5e6, start, stop)
    return figures


def loop_code(folder, name, code):
    """Phase margin in degrees and loop gain at 10 MHz in dB of one SSF loop at one code."""
    runs = []
    for kind in ("voltage", "current"):
        path = folder / f"loop_{name}_{kind}_{code}.txt"
        table = read_table(path)
        runs.append((column(table, f"v(x{name})", path), column(table, f"i(vprobe_{name})", path)))
        frequency = column(table, "frequency", path)
    gain = measure.tian_loop_gain(*runs)
    return measure.phase_margin_deg(frequency, gain), 20 * np.log10(measure.magnitude_at(frequency, gain, 10e6))


def loop(folder):
    """Least phase margin of each loop over every code, the code where it falls, and the default code's figures."""
    figures = {}
    for name in ("n", "p"):
        found = {code: loop_code(folder, name, code) for code in CODES}
        worst = min(CODES, key=lambda code: found[code][0])
        figures[f"pm_{name}_deg"] = found[worst][0]
        figures[f"pm_{name}_code"] = worst
        figures[f"pm_{name}_default_deg"] = found[DEFAULT_CODE][0]
        figures[f"loop_gain_{name}_10mhz_db"] = found[DEFAULT_CODE][1]
    return figures


def wake_waves(folder):
    """Time, pd's fall, differential and common-mode output, and the two gate lines of the wake bench's table."""
    path = folder / "wake_wave.txt"
    table = read_table(path)
    time = column(table, "time", path)
    release = measure.falling_edge(time, column(table, "v(pd)", path))
    plus, minus = column(table, "v(outp)", path), column(table, "v(outn)", path)
    lines = {line: column(table, f"v(xdut.{line})", path) for line in ("vbn", "vbp")}
    return time, release, plus - minus, (plus + minus) / 2, lines


def wake_figures(time, release, diff, common, lines, settled):
    """Wake-up from power-down: the time from pd's fall until the differential output stays within 1 mV
    and the common mode within 10 mV of their settled values, the slower of the two."""
    diff_s, diff_v = measure.settling_time(time, diff, 1e-3, release, settled)
    common_s, common_v = measure.settling_time(time, common, 10e-3, release, settled)
    figures = {
        "wake_ns": max(diff_s, common_s) * 1e9,
        "wake_diff_ns": diff_s * 1e9,
        "wake_cm_ns": common_s * 1e9,
        "settled_diff_mv": diff_v * 1e3,
        "settled_cm_v": common_v,
    }

    # Each gate line within 1% of its settled value, for the wake-up budget
    for line, value in lines.items():
        final = np.mean(value[time >= time[-1] - settled])
        figures[f"{line}_ns"] = measure.settling_time(time, value, 0.01 * abs(final), release, settled)[0] * 1e9
    return figures


def wake(folder, settled):
    return wake_figures(*wake_waves(folder), settled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("thd", "dac", "loop", "wake"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--tone", type=float, default=10e6)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=0.0)
    parser.add_argument("--settled", type=float, default=300e-9, help="last part of the run that gives the settled values, s")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.figure == "thd":
            figures = thd(folder, args.tone, args.start, args.stop)
        elif args.figure == "dac":
            figures = dac(folder, args.start, args.stop)
        elif args.figure == "wake":
            figures = wake(folder, args.settled)
        else:
            figures = loop(folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
