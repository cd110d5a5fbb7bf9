"""Yield of the mismatch rows from the model, with the kit's mismatch coefficients"""

import argparse
import copy
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from etaq import measure

from . import nodal, params as parameters
from .params import CODES, ModelError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
LIMITS = ROOT / "signoff" / "etaq.limits.toml"
ROWS = {"bandwidth": "mismatch_bandwidth", "gain": "mismatch_gain"}
CHUNK = 100

KINDS = {
    "m1n": "nmos", "m2n": "nmos", "m3n": "pmos", "m4n": "pmos",
    "m1p": "pmos", "m2p": "nmos", "m3p": "nmos", "m4p": "pmos",
    "follower": "nmos", "sink": "nmos",
    "reference": "nmos", "mirror": "nmos", "reference_p": "pmos",
}
SHARED = ("reference", "mirror", "reference_p")
HALF = tuple(name for name in KINDS if name not in SHARED)

# Gate lines: vbn is the reference diode's, vbp the PMOS diode's, which the mirror feeds
ON_VBN = ("mirror", "m3p", "sink")
ON_VBP = ("m3n", "m4n", "m4p")


# Kit and limits

def kit_coefficients(pdk_root):
    """Threshold and current-factor mismatch of the lv devices, and the MIM area mismatch, as the kit gives them."""
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set, so the kit's mismatch coefficients cannot be read")
    folder = Path(pdk_root) / MODELS
    path = folder / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
            if not match:
                raise ModelError(f"{path} gives no sg13g2_lv_{kind}_{name}_mm")
            found[(kind, name)] = float(match.group(1))
    path = folder / "capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    match = re.search(r"cap_carea_mm\s*=\s*'?agauss\(\s*1\s*,\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise ModelError(f"{path} gives no cap_carea_mm")
    found["mim"] = float(match.group(1))
    return found


def limits(path=LIMITS):
    """(least, greatest) of each mismatch row, from the specification's limits."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        specification = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in specification.get("spec", [])}
    found = {}
    for figure, name in ROWS.items():
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise ModelError(f"{path} has no row {name} with min and max")
        found[figure] = (float(rows[name]["min"]), float(rows[name]["max"]))
    return found


# Draws

def sigmas(model, coefficients):
    """Standard deviation of threshold (V) and current factor (relative) of each device, by its area."""
    found = {}
    for name, kind in KINDS.items():
        device = model["devices"][name]
        root = np.sqrt(device["mult"] * device["l"] * device["w"] * 1e12)
        found[name] = (coefficients[(kind, "delvto")] / root, coefficients[(kind, "factuo")] / root)
    return found


def draw_devices(rng, spread, names, count):
    """{device: (threshold shifts, current-factor shifts)}, each shaped (count, 1)."""
    return {
        name: (rng.normal(0, spread[name][0], (count, 1)), rng.normal(0, spread[name][1], (count, 1)))
        for name in names
    }


def draw_bank(rng, units, sigma, count):
    """Capacitance change per code of one bank, shaped (count, 1) each, from independent unit draws."""
    spread = sigma / np.sqrt(units["area_um2"])
    fixed = rng.normal(0, spread, (count, int(units["fixed"]))).sum(axis=1)
    bits = [rng.normal(0, spread, (count, int(units["per_lsb"]) << bit)).sum(axis=1) for bit in range(4)]
    changes = []
    for code in range(CODES):
        total = fixed + sum(bits[bit] for bit in range(4) if code >> bit & 1)
        changes.append((units["unit_f"] * total)[:, None])
    return changes


# Propagation

def currents(model, shared, half):
    """Relative current change of each device of one half, to first order.

    A diode fixes its gate line from its own current, and each mirror carries its factor and its threshold
    against that line. ssf_n's divider takes M2n's gate voltage over its bottom resistor, so M2n's threshold
    moves current between the divider and M1n.
    """
    devices = model["devices"]
    slope = {name: devices[name]["gm"] / abs(devices[name]["ids"]) for name in KINDS}
    draws = {**shared, **half}
    relative = {}

    vbn = draws["reference"][0] - draws["reference"][1] / slope["reference"]
    for name in ON_VBN:
        relative[name] = draws[name][1] + slope[name] * (vbn - draws[name][0])
    vbp = draws["reference_p"][0] + (relative["mirror"] - draws["reference_p"][1]) / slope["reference_p"]
    for name in ON_VBP:
        relative[name] = draws[name][1] + slope[name] * (vbp - draws[name][0])

    # ssf_n: M2n carries M1n's current and M4n's, M1n carries M3n's less the divider's
    current = {name: abs(devices[name]["ids"]) for name in KINDS}
    bottom = model["divider"]["g_bottom"]
    gm2 = devices["m2n"]["gm"]
    change3, change4 = relative["m3n"] * current["m3n"], relative["m4n"] * current["m4n"]
    threshold2, factor2 = draws["m2n"]
    change2 = (change3 + change4 - bottom * (threshold2 - factor2 / slope["m2n"])) / (1 + bottom / gm2)
    relative["m2n"] = change2 / current["m2n"]
    relative["m1n"] = (change2 - change4) / current["m1n"]

    # ssf_p: M1p carries M3p's current, M2p the rest of M4p's; the buffer's follower carries the sink's
    relative["m1p"] = relative["m3p"]
    relative["m2p"] = (relative["m4p"] * current["m4p"] - relative["m3p"] * current["m3p"]) / current["m2p"]
    relative["follower"] = relative["sink"]
    return relative


def perturbed(model, shared, half, banks, bypass):
    """The model of one half with its mismatch, each changed figure shaped (samples, 1)."""
    result = copy.deepcopy(model)
    relative = currents(model, shared, half)
    for name in HALF:
        device, step = result["devices"][name], relative[name]
        exponent = model["devices"][name]["exponent"]
        factor = 1 + exponent * step + (1 - exponent) * half[name][1]
        device["gm"] = device["gm"] * factor
        device["gmb"] = device["gmb"] * factor
        device["gds"] = device["gds"] * (1 + step)
    for biquad in ("n", "p"):
        for name in ("c1", "c2"):
            for code in range(CODES):
                entry = result["banks"][biquad][name][code]
                entry["c"] = entry["c"] + banks[biquad][name][code]
    result["divider"]["c_bypass"] = result["divider"]["c_bypass"] * (1 + bypass)
    return result


# Figures

def sample_figures(model, samples, seed, coefficients):
    """Best code, its bandwidth (Hz) and the default code's 10 MHz gain (dB) of every sample."""
    rng = np.random.default_rng(seed)
    spread = sigmas(model, coefficients)
    bypass_spread = coefficients["mim"] / np.sqrt(model["divider"]["bypass_area_um2"])
    frequency = nodal.sweep()
    best, bandwidth, gain = [], [], []
    for start in range(0, samples, CHUNK):
        count = min(CHUNK, samples - start)
        shared = draw_devices(rng, spread, SHARED, count)
        halves = []
        for _ in range(2):
            half = draw_devices(rng, spread, HALF, count)
            banks = {
                biquad: {name: draw_bank(rng, model["units"][biquad][name], coefficients["mim"], count) for name in ("c1", "c2")}
                for biquad in ("n", "p")
            }
            bypass = rng.normal(0, bypass_spread, (count, 1))
            halves.append(perturbed(model, shared, half, banks, bypass))

        # Both halves, ac 0.5 and -0.5 as the trim bench drives them
        grid = np.broadcast_to(frequency, (count, len(frequency)))
        differential = {code: 0.5 * sum(nodal.response(half, code, grid) for half in halves) for code in range(CODES)}
        for sample in range(count):
            widths = {code: measure.bandwidth_hz(frequency, differential[code][sample]) for code in range(CODES)}
            code = measure.best_code(widths)
            best.append(code)
            bandwidth.append(widths[code])
            gain.append(20 * np.log10(measure.magnitude_at(frequency, differential[nodal.DEFAULT_CODE][sample], 10e6)))
    return np.array(best), np.array(bandwidth), np.array(gain)


def yield_lower_bound(passed, samples, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of the yield: with every sample passing it is (1 - confidence)^(1/n)."""
    if not 0 <= passed <= samples or samples < 1:
        raise ModelError(f"{passed} passes of {samples} samples is not a count")
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1 - confidence, passed, samples - passed + 1))


def margin_sigma(values, least, greatest):
    """Distance of the mean from the nearer limit, in standard deviations of the samples."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if not sigma > 0:
        raise ModelError("the samples do not spread, so no margin in sigmas exists")
    return min(mean - least, greatest - mean) / sigma


def gauss_fail(values, least, greatest):
    """Fraction outside the limits of a normal distribution with the samples' mean and deviation."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if not sigma > 0:
        raise ModelError("the samples do not spread, so no normal fit exists")
    return float(stats.norm.cdf(least, mean, sigma) + stats.norm.sf(greatest, mean, sigma))


def summary(model, samples, seed, coefficients, bounds):
    best, bandwidth, gain = sample_figures(model, samples, seed, coefficients)
    nominal = nodal.responses(model)
    widths = nodal.bandwidths(nominal)
    results = {
        "samples": samples,
        "seed": seed,
        "bw_nominal_mhz": widths[measure.best_code(widths)] / 1e6,
        "gain_nominal_db": 20 * np.log10(measure.magnitude_at(*nominal[nodal.DEFAULT_CODE], 10e6)),
    }
    for figure, values, scale, unit in (("bw", bandwidth, 1e6, "mhz"), ("gain", gain, 1, "db")):
        least, greatest = bounds["bandwidth" if figure == "bw" else "gain"]
        inside = (values / scale >= least) & (values / scale <= greatest)
        results[f"{figure}_yield_pct"] = 100 * inside.mean()
        results[f"{figure}_yield_low_pct"] = 100 * yield_lower_bound(int(inside.sum()), samples)
        results[f"{figure}_margin_sigma"] = margin_sigma(values / scale, least, greatest)
        results[f"{figure}_gauss_fail_ppm"] = 1e6 * gauss_fail(values / scale, least, greatest)
        results[f"{figure}_mean_{unit}"] = values.mean() / scale
        results[f"{figure}_std_{unit}"] = values.std(ddof=1) / scale
        results[f"{figure}_least_{unit}"] = values.min() / scale
        results[f"{figure}_greatest_{unit}"] = values.max() / scale
    codes, counts = np.unique(best, return_counts=True)
    return results, dict(zip(codes.tolist(), counts.tolist()))


def report(entries, bounds):
    """A short Markdown report of one or more conditions."""
    lines = [
        "# Model yield",
        "",
        "Each condition draws threshold and current-factor mismatch of every device and the area mismatch of every",
        "MIM unit from the kit's coefficients, and solves the model at every code of every sample. The bandwidth",
        f"row holds {bounds['bandwidth'][0]:g} to {bounds['bandwidth'][1]:g} MHz at the best code, and the gain row",
        f"{bounds['gain'][0]:g} to {bounds['gain'][1]:g} dB at 10 MHz at the default code.",
        "",
        "The yield's lower bound is one-sided Clopper-Pearson at 95 % confidence. The margin is the distance of the",
        "mean from the nearer limit in sample standard deviations, and the normal-fit loss is the fraction of a normal",
        "distribution with the samples' mean and deviation that falls outside the limits.",
        "",
        "| Parameters | Samples | Seed | Figure | Yield (%) | Lower bound (%) | Mean | Sigma | Least | Greatest "
        "| Margin (sigma) | Normal-fit loss (ppm) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for path, found, _ in entries:
        for figure, unit, digits in (("bw", "mhz", 2), ("gain", "db", 3)):
            name = "Bandwidth (MHz)" if figure == "bw" else "Gain (dB)"
            lines.append(
                f"| {path} | {found['samples']} | {found['seed']} | {name} | {found[f'{figure}_yield_pct']:.1f} "
                f"| {found[f'{figure}_yield_low_pct']:.2f} | {found[f'{figure}_mean_{unit}']:.{digits}f} "
                f"| {found[f'{figure}_std_{unit}']:.{digits + 1}f} | {found[f'{figure}_least_{unit}']:.{digits}f} "
                f"| {found[f'{figure}_greatest_{unit}']:.{digits}f} | {found[f'{figure}_margin_sigma']:.1f} "
                f"| {found[f'{figure}_gauss_fail_ppm']:.3g} |"
            )
    lines += ["", "Best codes, with the number of samples at each:", ""]
    for path, _, codes in entries:
        lines.append(f"- {path}: " + ", ".join(f"code {code} ({count})" for code, count in codes.items()))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", required=True, help="model parameter file, once per condition")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--report", help="write a Markdown report here")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("error: at least 2 samples are needed", file=sys.stderr)
        return 1

    entries = []
    try:
        models = [parameters.load(path) for path in args.params]
        coefficients = kit_coefficients(args.pdk_root)
        bounds = limits(args.limits)
        for path, model in zip(args.params, models):
            print(f"yield: {args.samples} samples from {path}", file=sys.stderr)
            found, codes = summary(model, args.samples, args.seed, coefficients, bounds)
            entries.append((path, found, codes))
            print(f"# {path}")
            for name, number in found.items():
                print(f"{name} = {number:.6g}")
    except (ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.report:
        Path(args.report).write_text(report(entries, bounds))
        print(f"yield: report in {args.report}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
