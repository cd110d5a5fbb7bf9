"""Two-tone spectrum

Draws the output spectrum of the linearity bench's full-scale 130 and 140 MHz run (two_tone_130.txt).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

# Find etaq when run as plots/two_tone.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etaq import measure, post
from plots import canvas

SOFTWARE = "plots/two_tone.py"
SOURCE = "two_tone_130.txt"
FIRST, SECOND = 130e6, 140e6

# Keep the bench's window, 200 ns after 80 ns of settling
START, STOP = 80e-9, 280e-9
SPAN_MHZ, FLOOR_DBC = 450, -100


def output_wave(folder):
    time, _, output = post.waves(folder / SOURCE)
    return time, output


def products_dbc(time, output):
    """{frequency: level in dBc against the weaker tone} of both tones and both third-order products."""
    found = measure.intermodulation(time, output, FIRST, SECOND, START, STOP)
    weaker = min(found[FIRST], found[SECOND])
    if weaker == 0:
        raise measure.MeasureError("a tone is missing from the waveform")
    return {frequency: 20 * np.log10(max(amplitude, 1e-30) / weaker) for frequency, amplitude in found.items()}


def draw(time, output, levels, out, run):
    figure, axes = canvas.new_figure()

    # Draw every bin relative to the weaker tone
    frequency, amplitude = measure.spectrum(time, output, START, STOP)
    weaker = min(abs(measure.tone(time, output, tone, START, STOP)) for tone in (FIRST, SECOND))
    shown = (frequency > 0) & (frequency <= SPAN_MHZ * 1e6)
    level = np.maximum(20 * np.log10(np.maximum(amplitude[shown], 1e-30) / weaker), FLOOR_DBC)
    axes.vlines(frequency[shown] * 1e-6, FLOOR_DBC, level, color="tab:blue", lw=1.2)

    # Mark the tones and the third-order products
    # Label each pair's lower member on its left and the upper one on its right, so the labels stay apart
    for tone, dbc in levels.items():
        label = "tone" if tone in (FIRST, SECOND) else "IM3"
        lower = tone in (FIRST, 2 * FIRST - SECOND)
        axes.plot(tone * 1e-6, max(dbc, FLOOR_DBC), ls="none", marker="o", ms=4, mfc="none", color="tab:red")
        axes.annotate(f"{label} {dbc:.1f}", (tone * 1e-6, max(dbc, FLOOR_DBC)), xytext=(-6 if lower else 6, 4),
                      textcoords="offset points", ha="right" if lower else "left", fontsize=8, color="tab:red")

    worse = max(levels[2 * FIRST - SECOND], levels[2 * SECOND - FIRST])
    axes.set_xlim(0, SPAN_MHZ)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBc)")
    axes.set_title(f"130 and 140 MHz at 150 mVpp each: IM3 {worse:.1f} dBc", fontsize=10)
    axes.grid(True, color="0.9", lw=0.6)
    canvas.save(figure, out, SOFTWARE, f"from {SOURCE} in {run}, window {START:g} to {STOP:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the output spectrum of the full-scale two-tone run.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the linearity bench's run")
    parser.add_argument("--out", type=Path, default=Path("doc/two_tone.png"))
    args = parser.parse_args(argv)

    # Read the two-tone run and measure it
    try:
        if not args.run.is_dir():
            raise measure.MeasureError(f"run folder {args.run} is missing")
        time, output = output_wave(args.run)
        levels = products_dbc(time, output)
    except measure.MeasureError as error:
        print(f"two_tone: error: {error}", file=sys.stderr)
        return 1
    lower, upper = levels[2 * FIRST - SECOND], levels[2 * SECOND - FIRST]
    print(f"two_tone: IM3 {max(lower, upper):.2f} dBc, {lower:.2f} dBc at 120 MHz and {upper:.2f} dBc at 150 MHz")

    # Draw the plot
    draw(time, output, levels, args.out, args.run)
    print(f"two_tone: wrote {args.out}, {args.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
