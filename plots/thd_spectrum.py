"""THD spectrum

Generates doc/thd_spectrum.png from the thd bench's thd_wave.txt (make plots).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

# Find etaq when run as plots/thd_spectrum.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etaq import measure, post
from plots import canvas

SOFTWARE = "plots/thd_spectrum.py"
SOURCE = "thd_wave.txt"
FUNDAMENTAL, HARMONICS = 10e6, 10

# Keep the bench's post window, two periods after 100 ns of settling
START, STOP = 100e-9, 300e-9
SPAN_MHZ, FLOOR_DBC = 110, -160


def output_wave(folder):
    time, _, output = post.waves(folder / SOURCE)
    return time, output


def harmonics_dbc(time, output):
    """{order: level in dBc} for harmonics 2 to HARMONICS."""
    fundamental = abs(measure.tone(time, output, FUNDAMENTAL, START, STOP))
    if fundamental == 0:
        raise measure.MeasureError("no fundamental")
    return {order: 20 * np.log10(max(abs(measure.tone(time, output, order * FUNDAMENTAL, START, STOP)), 1e-30)
                                 / fundamental)
            for order in range(2, HARMONICS + 1)}


def draw(time, output, thd, levels, out, run):
    figure, axes = canvas.new_figure()

    # Draw every bin relative to the fundamental
    frequency, amplitude = measure.spectrum(time, output, START, STOP)
    fundamental = abs(measure.tone(time, output, FUNDAMENTAL, START, STOP))
    shown = frequency <= SPAN_MHZ * 1e6
    level = np.maximum(20 * np.log10(np.maximum(amplitude[shown], 1e-30) / fundamental), FLOOR_DBC)
    axes.vlines(frequency[shown] * 1e-6, FLOOR_DBC, level, color="tab:blue", lw=1.2)

    # Mark the harmonics
    for order, dbc in levels.items():
        shown_dbc = max(dbc, FLOOR_DBC)
        axes.plot(order * FUNDAMENTAL * 1e-6, shown_dbc, ls="none", marker="o", ms=4, mfc="none", color="tab:red")
        axes.annotate(f"H{order}", (order * FUNDAMENTAL * 1e-6, shown_dbc), xytext=(0, 6), textcoords="offset points",
                      ha="center", fontsize=8, color="tab:red")

    axes.set_xlim(0, SPAN_MHZ)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBc)")
    axes.set_title(f"10 MHz at 300 mVpp, typical corner: THD {thd:.1f} dBc", fontsize=10)
    axes.grid(True, color="0.9", lw=0.6)
    canvas.save(figure, out, SOFTWARE, f"from {SOURCE} in {run}, window {START:g} to {STOP:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the output spectrum of the THD run.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the thd bench's run")
    parser.add_argument("--out", type=Path, default=Path("doc/thd_spectrum.png"))
    args = parser.parse_args(argv)

    # Read the THD run and measure it
    try:
        if not args.run.is_dir():
            raise measure.MeasureError(f"run folder {args.run} is missing")
        time, output = output_wave(args.run)
        thd = measure.thd_db(time, output, FUNDAMENTAL, START, STOP, harmonics=HARMONICS)
        levels = harmonics_dbc(time, output)
    except measure.MeasureError as error:
        print(f"thd_spectrum: error: {error}", file=sys.stderr)
        return 1
    strongest = max(levels, key=levels.get)
    print(f"thd_spectrum: THD {thd:.2f} dBc, strongest harmonic H{strongest} at {levels[strongest]:.2f} dBc")

    # Draw the plot
    draw(time, output, thd, levels, args.out, args.run)
    print(f"thd_spectrum: wrote {args.out}, {args.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
