"""Linearity across the band: two-tone IM3, band-edge compression and follower current swing"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post, trim
from .spicedata import column, instances, read_table

ROOT = Path(__file__).resolve().parent.parent

# Transients, each (file, first tone, second tone, amplitude of each, per side)
# The single 150 MHz tone rides on the first slot, so the second slot is silent.
FULL, HALF = 37.5e-3, 18.75e-3
RUNS = (
    ("two_tone_50", 50e6, 60e6, FULL, FULL),
    ("two_tone_90", 90e6, 100e6, FULL, FULL),
    ("two_tone_130", 130e6, 140e6, FULL, FULL),
    ("two_tone_130_half", 130e6, 140e6, HALF, HALF),
    ("tone_150", 150e6, 150e6, 2 * FULL, 0.0),
)
IM3 = {"im3_50_dbc": "two_tone_50", "im3_90_dbc": "two_tone_90", "im3_130_dbc": "two_tone_130",
       "im3_130_half_dbc": "two_tone_130_half"}
SWING_RUN = "two_tone_130"
REST = "linearity_rest"

# Settle 80 ns, then measure 200 ns, which holds whole periods of every multiple of 5 MHz
START, STOP = 80e-9, 280e-9

# 20 ps moves no IM3 figure by more than 0.3 dB against 10 ps, at half the time
STEP = 20e-12

# Sections of the channel: level, its instance in etaq, and the nodes of its positive half
# A drawn level names the half's nodes by the level's own ports; a schematic one by the half's ports.
SECTIONS = {
    "n": ("biquad_n", "xfirst"),
    "p": ("biquad_p", "xsecond"),
}
DRAWN_NODES = {"gate": "inp", "x": "xp", "out": "outp", "ground": "vss"}
HALF_NODES = {"gate": "in", "x": "xd", "out": "out", "ground": "vss"}
KIT_DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}


# Devices

def fingers(text, subckt, prefix, nodes):
    """{"m1": [vector], "m2": [vector]} of one SSF half: the ids vectors of every finger of M1 and M2.

    M1 is the MOS whose gate is the input and one of whose channel ends is x, whatever lies at its source.
    M2 is the NMOS between the output and ground. An extracted finger may have its drain and source swapped,
    which needs no care, because PSP reports ids from whichever end is the drain at the time.
    """
    found = {"m1": [], "m2": []}
    for name, (terminals, model, _) in instances(text, subckt).items():
        if model not in KIT_DEVICES or len(terminals) != 4:
            continue
        drain, gate, source, _ = terminals
        vector = f"@n.{prefix}.{name}.{KIT_DEVICES[model]}[ids]"
        if gate == nodes["gate"] and nodes["x"] in (drain, source):
            found["m1"].append(vector)
        elif model == "sg13_lv_nmos" and {drain, source} == {nodes["out"], nodes["ground"]}:
            found["m2"].append(vector)
    for device, vectors in found.items():
        if not vectors:
            raise measure.MeasureError(f"{subckt} holds no {device.upper()} in the half at {prefix}")
    return found


def devices(netlist, drawn):
    """{"m1n": [vector], "m2n": ..., "m1p": ..., "m2p": ...} of the positive half of each section."""
    text = Path(netlist).read_text()
    found = {}
    for section, (level, instance) in SECTIONS.items():
        # A level run as a schematic may still sit in the cell netlist, so look for its half first
        level_text = text if level in drawn else (ROOT / "spice" / f"{level}.spice").read_text()
        half = instances(level_text, level).get("xhalfp")
        if half and half[1] not in KIT_DEVICES:
            halves = fingers(text, half[1], f"xdut.{instance}.xhalfp", HALF_NODES)
        else:
            halves = fingers(level_text, level, f"xdut.{instance}", DRAWN_NODES)
        found[f"m1{section}"], found[f"m2{section}"] = halves["m1"], halves["m2"]
    return found


# Deck

def _code_lines(code):
    return [f"alter ecode{bit} gain={code >> bit & 1}" for bit in range(4)]


def deck(header, netlist, code, vectors, drawn=(), step=STEP, runs=None, rest=True):
    """Transients at one code (all five unless runs names some), and an operating point with both tones silent
    for the currents at rest."""
    currents = " ".join(vector for group in vectors.values() for vector in group)
    levels = "v(vdd) v(d3) v(d2) v(d1) v(d0)"
    lines = [
        "* Etaq linearity, two tones across the band",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    lines += [f'.include "{ROOT}/spice/{name}.spice"' for name in trim.LEVELS if name not in drawn]
    lines += [
        f'.include "{ROOT}/spice/etaq.spice"',
        f'.include "{ROOT}/benches/channel.inc"',
        f'.include "{ROOT}/benches/dac_source.inc"',
        "vsupply vdd 0 {vdd}",
        ".param tone_a=130meg tone_b=140meg amplitude_a=0 amplitude_b=0",
        "xdac common dacp dacn dac_source amplitude={amplitude_a} tone={tone_a} amplitude2={amplitude_b} tone2={tone_b}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # Take the currents at rest at the same code
    if rest:
        lines += _code_lines(code)
        lines += ["op", f"wrdata {REST}.txt {levels} {currents}"]

    # Run every transient, setting the code again after each reset, which drops earlier alters
    stop = STOP + 1e-9
    for name, first, second, amplitude, amplitude2 in RUNS if runs is None else [run for run in RUNS if run[0] in runs]:
        kept = f"{levels} v(outp) v(outn) v(dacp) v(dacn)"
        if name == SWING_RUN:
            kept += f" {currents}"
        lines += [
            f"alterparam tone_a={first:g}",
            f"alterparam tone_b={second:g}",
            f"alterparam amplitude_a={amplitude:g}",
            f"alterparam amplitude_b={amplitude2:g}",
            "reset",
        ]
        lines += _code_lines(code)
        lines += [
            f"save {kept}",
            f"tran {step:g} {stop:g} {START - 1e-9:g} {step:g}",
            f"wrdata {name}.txt {kept}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# Figures

def code_of(table, path):
    """The trim code that the code lines held, read from their levels against half the supply."""
    supply = column(table, "v(vdd)", path)
    bits = [column(table, f"v(d{bit})", path) for bit in range(4)]
    code = {sum(1 << bit for bit in range(4) if bits[bit][row] > supply[row] / 2) for row in range(len(supply))}
    if len(code) != 1:
        raise measure.MeasureError(f"{path}: the code lines changed during the run")
    return code.pop()


def wave(folder, name, code):
    """Time, differential source and differential output of one transient, checked for its code."""
    path = folder / f"{name}.txt"
    table = read_table(path)
    ran = code_of(table, path)
    if ran != code:
        raise measure.MeasureError(f"{path} ran at code {ran}, not {code}")
    return (table,) + post.differential(table, path)


def swings(folder, vectors, code, table, time):
    """max |i - i_rest| / i_rest of each device group over the window of the swing run's table, i_rest from
    the operating point."""
    path = folder / f"{REST}.txt"
    rest = read_table(path, min_rows=1)
    if code_of(rest, path) != code:
        raise measure.MeasureError(f"{path} holds a different code from {code}")
    found = {}
    for device, group in vectors.items():
        at_rest = sum(float(column(rest, vector, path)[0]) for vector in group)
        current = sum(column(table, vector, folder / f"{SWING_RUN}.txt") for vector in group)
        found[f"swing_{device}"] = measure.swing(time, current, at_rest, START, STOP)
    return found


def figures(folder, found, code, vectors):
    """Every figure of the bench, from the trim responses and the transient files."""
    results, read = {}, {}
    for name, run in IM3.items():
        first, second = next((entry[1], entry[2]) for entry in RUNS if entry[0] == run)
        read[run] = wave(folder, run, code)
        _, time, _, output = read[run]
        results[name] = measure.im3_dbc(time, output, first, second, START, STOP)

    # Compression of the full-scale 150 MHz tone against the AC gain at the same code
    _, time, source, output = wave(folder, "tone_150", code)
    small = 20 * np.log10(measure.magnitude_at(*found[code], 150e6))
    results["compression_db"] = measure.compression_db(small, measure.gain_db(time, source, output, 150e6, START, STOP))

    results["best_code"] = code
    table, time, _, _ = read[SWING_RUN]
    results.update(swings(folder, vectors, code, table, time))
    return results


def main():
    found = trim.environment()
    if found is None:
        return 1
    folder, header, netlist = found
    drawn = trim.drawn_levels(netlist)
    try:
        # Find the best code with the trim bench's own deck
        print("linearity: simulating 16 codes", file=sys.stderr)
        trim.run_deck(folder, "trim", trim.deck(header, netlist, drawn))
        responses = trim.responses(folder)
        code = trim.figures(responses)["best_code"]

        # Run the five transients at that code, each in its own single-threaded ngspice, side by side
        vectors = devices(netlist, drawn)
        print(f"linearity: simulating five transients at code {code}", file=sys.stderr)
        decks = {f"linearity_{name}": deck(header, netlist, code, vectors, drawn, runs={name}, rest=name == SWING_RUN)
                 for name, *_ in RUNS}
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            for done in [pool.submit(trim.run_deck, folder, name, text) for name, text in decks.items()]:
                done.result()
        results = figures(folder, responses, code, vectors)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
