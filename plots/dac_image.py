"""DAC image spectrum

Generates doc/dac_image.png from the dac bench's dac_band_edge.txt (make plots).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

# Find etaq when run as plots/dac_image.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etaq import measure, post
from plots import canvas

SOFTWARE = "plots/dac_image.py"
SOURCE = "dac_band_edge.txt"
TONE, IMAGE = 150e6, 600e6

# Keep the bench's post window, 16 periods of the tone after 80 ns of settling
START, STOP = 80e-9, 186.66666667e-9
SPAN_MHZ, FLOOR_DBV = 2000, -120


def waves(folder):
    return post.waves(folder / SOURCE)


def figures(time, source, output):
    return {
        "image_rejection_db": measure.image_rejection_db(time, source, output, TONE, IMAGE, START, STOP),
        "source_image_dbc": 20 * np.log10(abs(measure.tone(time, source, IMAGE, START, STOP))
                                          / abs(measure.tone(time, source, TONE, START, STOP))),
        "output_image_dbc": 20 * np.log10(abs(measure.tone(time, output, IMAGE, START, STOP))
                                          / abs(measure.tone(time, output, TONE, START, STOP))),
        "tone_gain_db": measure.gain_db(time, source, output, TONE, START, STOP),
    }


def draw_spectrum(axes, time, value, label, image_dbc):
    frequency, amplitude = measure.spectrum(time, value, START, STOP)
    shown = frequency <= SPAN_MHZ * 1e6
    level = np.maximum(20 * np.log10(np.maximum(amplitude[shown], 1e-30)), FLOOR_DBV)
    axes.vlines(frequency[shown] * 1e-6, FLOOR_DBV, level, color="tab:blue", lw=1.0)

    # Mark the tone and its image
    tone_dbv = 20 * np.log10(abs(measure.tone(time, value, TONE, START, STOP)))
    image_dbv = 20 * np.log10(abs(measure.tone(time, value, IMAGE, START, STOP)))
    axes.plot([TONE * 1e-6, IMAGE * 1e-6], [tone_dbv, image_dbv], ls="none", marker="o", ms=4, mfc="none",
              color="tab:red")
    axes.annotate("tone", (TONE * 1e-6, tone_dbv), xytext=(8, 2), textcoords="offset points", fontsize=8,
                  color="tab:red")
    axes.annotate(f"image {image_dbc:.1f} dBc", (IMAGE * 1e-6, image_dbv), xytext=(8, 2),
                  textcoords="offset points", fontsize=8, color="tab:red")
    axes.text(0.99, 0.93, label, transform=axes.transAxes, ha="right", va="top", fontsize=9)
    axes.set_ylim(FLOOR_DBV, 10)
    axes.set_ylabel("Amplitude (dBV)")
    axes.grid(True, color="0.9", lw=0.6)


def draw(time, source, output, results, out, run):
    figure, (top, bottom) = canvas.new_figure(rows=2)

    draw_spectrum(top, time, source, "source (dacp \N{MINUS SIGN} dacn)", results["source_image_dbc"])
    draw_spectrum(bottom, time, output, "output (outp \N{MINUS SIGN} outn)", results["output_image_dbc"])
    bottom.set_xlim(0, SPAN_MHZ)
    bottom.set_xlabel("Frequency (MHz)")
    top.set_title(f"150 MHz tone at 750 MS/s, typical corner: image rejection {results['image_rejection_db']:.1f} dB",
                  fontsize=10)
    canvas.save(figure, out, SOFTWARE, f"from {SOURCE} in {run}, window {START:g} to {STOP:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the source and output spectra of the DAC transient.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the dac bench's run")
    parser.add_argument("--out", type=Path, default=Path("doc/dac_image.png"))
    args = parser.parse_args(argv)

    # Read the band-edge run and measure it
    try:
        if not args.run.is_dir():
            raise measure.MeasureError(f"run folder {args.run} is missing")
        time, source, output = waves(args.run)
        results = figures(time, source, output)
    except measure.MeasureError as error:
        print(f"dac_image: error: {error}", file=sys.stderr)
        return 1
    print(f"dac_image: image rejection {results['image_rejection_db']:.2f} dB, image "
          f"{results['source_image_dbc']:.2f} dBc at the source and {results['output_image_dbc']:.2f} dBc at the "
          f"output, tone gain {results['tone_gain_db']:.2f} dB")

    # Draw the plot
    draw(time, source, output, results, args.out, args.run)
    print(f"dac_image: wrote {args.out}, {args.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
