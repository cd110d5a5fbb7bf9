"""Wake-up from power-down

Draws the outputs and the gate lines of the wake bench's run (wake_wave.txt) against the time since pd fell.
"""

import argparse
import sys
from pathlib import Path

# Find etaq when run as plots/wake.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etaq import measure, post
from plots import canvas

SOFTWARE = "plots/wake.py"
SOURCE = "wake_wave.txt"

# Keep the bench's post window: the last 300 ns give the settled values
SETTLED = 300e-9
SPAN_NS = 700


def draw(since, diff, common, lines, figures, corner, out, run):
    """Outputs with their bands above, gate lines below, against the time since pd fell."""
    figure, (top, bottom) = canvas.new_figure(rows=2)
    shown = (since >= -50e-9) & (since <= SPAN_NS * 1e-9)
    nanoseconds = since[shown] * 1e9

    # Outputs, with the bands that end the wake-up
    top.plot(nanoseconds, diff[shown] * 1e3, color="tab:blue", lw=1.2, label="outp \N{MINUS SIGN} outn")
    top.plot(nanoseconds, common[shown] * 1e3, color="tab:orange", lw=1.2, label="common mode")
    for value, band, color in ((figures["settled_diff_mv"], 1, "tab:blue"), (figures["settled_cm_v"] * 1e3, 10, "tab:orange")):
        top.axhspan(value - band, value + band, color=color, alpha=0.2, lw=0)
    top.axvline(figures["wake_ns"], color="tab:red", lw=1.0, ls="--")
    top.annotate(f"{figures['wake_ns']:.0f} ns", (figures["wake_ns"], 0), xytext=(4, 4), textcoords="offset points",
                 fontsize=8, color="tab:red")
    top.set_ylabel("Output (mV)")
    top.legend(loc="center right", fontsize=8)
    top.grid(True, color="0.9", lw=0.6)

    # Gate lines
    for name, color in (("vbn", "tab:green"), ("vbp", "tab:purple")):
        bottom.plot(nanoseconds, lines[name][shown], color=color, lw=1.2, label=f"{name}, 1% at {figures[name + '_ns']:.0f} ns")
    bottom.set_ylabel("Gate line (V)")
    bottom.set_xlabel("Time since pd fell (ns)")
    bottom.set_xlim(-50, SPAN_NS)
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(True, color="0.9", lw=0.6)
    top.set_title(f"Wake-up from power-down, {corner} corner: {figures['wake_ns']:.0f} ns to 1 mV and 10 mV", fontsize=10)
    canvas.save(figure, out, SOFTWARE, f"from {SOURCE} in {run}, settled values over the last {SETTLED:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the outputs and gate lines of the wake-up run.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the wake bench's run")
    parser.add_argument("--corner", default="slow", help="corner of the run, for the title")
    parser.add_argument("--out", type=Path, default=Path("doc/wake.png"))
    args = parser.parse_args(argv)

    # Read the run and measure it as the bench does
    try:
        if not args.run.is_dir():
            raise measure.MeasureError(f"run folder {args.run} is missing")
        time, release, diff, common, lines = post.wake_waves(args.run)
        figures = post.wake_figures(time, release, diff, common, lines, SETTLED)
    except measure.MeasureError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1
    print(f"wake: {figures['wake_ns']:.1f} ns, differential {figures['wake_diff_ns']:.1f} ns, common mode "
          f"{figures['wake_cm_ns']:.1f} ns, vbn {figures['vbn_ns']:.1f} ns, vbp {figures['vbp_ns']:.1f} ns")

    # Draw the plot
    draw(time - release, diff, common, lines, figures, args.corner, args.out, args.run)
    print(f"wake: wrote {args.out}, {args.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
