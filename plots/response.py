"""Channel response at every trim code

Generates doc/response.png from the trim bench's code0.txt to code15.txt (make plots).
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.ticker import ScalarFormatter

# Find etaq when run as plots/response.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etaq import measure, trim
from plots import canvas

SOFTWARE = "plots/response.py"
BAND_EDGE, IMAGE = 150e6, 600e6
BANDWIDTH_LIMITS = (135e6, 165e6)
ATTENUATION_LIMIT_DB = 36


def decibels(response):
    return 20 * np.log10(np.abs(response))


def draw(found, results, out, run):
    best = results["best_code"]
    reference_db = 20 * np.log10(measure.magnitude_at(*found[best], 10e6))
    figure, axes = canvas.new_figure()

    # Draw the row limits
    megahertz = 1e-6
    axes.axvspan(BANDWIDTH_LIMITS[0] * megahertz, BANDWIDTH_LIMITS[1] * megahertz, color="tab:green", alpha=0.12, lw=0)
    axes.axhline(reference_db - 3, color="0.6", lw=0.8, ls=":")
    axes.text(11, reference_db - 3.5, "-3 dB", fontsize=8, color="0.4", va="top")
    limit_db = reference_db - ATTENUATION_LIMIT_DB
    axes.plot([IMAGE * megahertz / 1.3, IMAGE * megahertz * 1.3], [limit_db, limit_db], color="tab:red", lw=1.2, alpha=0.6)
    axes.text(IMAGE * megahertz * 1.35, limit_db, f"limit, {ATTENUATION_LIMIT_DB} dB\nbelow 10 MHz",
              fontsize=8, color="tab:red", alpha=0.8, va="center")
    for frequency in (BAND_EDGE, IMAGE):
        axes.axvline(frequency * megahertz, color="0.5", lw=0.8, ls="--")
        axes.text(frequency * megahertz * 1.05, 3, f"{frequency * megahertz:.0f} MHz", fontsize=8, color="0.35", va="top")

    # Draw every code, then the default and best codes on top
    for code, (frequency, response) in found.items():
        if code not in (trim.DEFAULT_CODE, best):
            axes.plot(frequency * megahertz, decibels(response), color="0.75", lw=0.7)
    axes.plot([], [], color="0.75", lw=0.7, label="codes 0 to 15")
    frequency, response = found[trim.DEFAULT_CODE]
    axes.plot(frequency * megahertz, decibels(response), color="tab:blue", lw=1.4,
              label=f"code {trim.DEFAULT_CODE} (default), {results['bw_default_mhz']:.1f} MHz")
    if best != trim.DEFAULT_CODE:
        frequency, response = found[best]
        axes.plot(frequency * megahertz, decibels(response), color="tab:orange", lw=1.4,
                  label=f"code {best} (best), {results['bw_mhz']:.1f} MHz")

    axes.set_xscale("log")
    axes.set_xlim(10, 3000)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Typical corner: best code {best}, {results['bw_mhz']:.1f} MHz, "
                   f"{results['atten_db']:.1f} dB down at 600 MHz", fontsize=10)
    axes.grid(True, which="major", color="0.9", lw=0.6)
    axes.legend(loc="lower left", fontsize=8, frameon=False)
    canvas.save(figure, out, SOFTWARE, f"from code0.txt to code15.txt in {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the channel response at every trim code.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the trim bench's run")
    parser.add_argument("--out", type=Path, default=Path("doc/response.png"))
    args = parser.parse_args(argv)

    # Read the 16 responses
    try:
        if not args.run.is_dir():
            raise measure.MeasureError(f"run folder {args.run} is missing")
        found = trim.responses(args.run)
        results = trim.figures(found)
    except measure.MeasureError as error:
        print(f"response: error: {error}", file=sys.stderr)
        return 1
    print(f"response: best code {results['best_code']}, bandwidth {results['bw_mhz']:.2f} MHz, "
          f"{results['atten_db']:.2f} dB down at 600 MHz, gain {results['gain_db']:.2f} dB at 10 MHz at code "
          f"{trim.DEFAULT_CODE}")

    # Draw the plot
    draw(found, results, args.out, args.run)
    print(f"response: wrote {args.out}, {args.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
