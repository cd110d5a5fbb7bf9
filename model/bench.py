"""Model bench: parameters from block simulations, the model at every code, and its agreement with the transistors"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from etaq import measure, spicedata, trim
from etaq.measure import MeasureError

from . import nodal, params as parameters
from .params import CODES, DEVICE_KEYS, DEVICES, ModelError

ROOT = Path(__file__).resolve().parent.parent

# Banks and passive parts are measured here, near the band edge
FREQUENCY = 150e6
SOURCE_OHM = 50.0
LOAD_F = 0.5e-12

# Current step of the reference for each device's gm exponent
STEP = 0.05

# Devices of the operating-point deck: instance path, and PSP device name inside the kit's subcircuit
OP_DEVICES = {
    "m1n": ("xfirst.xm1", "nsg13_lv_nmos"),
    "m2n": ("xfirst.xm2", "nsg13_lv_nmos"),
    "m3n": ("xfirst.xm3", "nsg13_lv_pmos"),
    "m4n": ("xfirst.xm4", "nsg13_lv_pmos"),
    "m1p": ("xsecond.xm1", "nsg13_lv_pmos"),
    "m2p": ("xsecond.xm2", "nsg13_lv_nmos"),
    "m3p": ("xsecond.xm3", "nsg13_lv_nmos"),
    "m4p": ("xsecond.xm4", "nsg13_lv_pmos"),
    "follower": ("xbuffer.xfollowerp", "nsg13_lv_nmos"),
    "sink": ("xbuffer.xsinkp", "nsg13_lv_nmos"),
    "reference": ("xbias.xdiode", "nsg13_lv_nmos"),
    "mirror": ("xbias.xsinkp", "nsg13_lv_nmos"),
    "reference_p": ("xbias.xdiodep", "nsg13_lv_pmos"),
}
PRINTED_KEYS = tuple(key for key in DEVICE_KEYS if key != "exponent")

# Estimated wire loads of the schematic levels, by file and instance, and the model node each loads
WIRES = {
    "etaq": {"xwire_inp": "in", "xwire_loopp": "x1", "xwire_firstp": "first", "xwire_secondp": "second",
             "xwire_outp": "out"},
}

# The channel's chain at DC, as spice/etaq.spice joins the blocks, one half of each
# bias and the buffer come from their schematics under their own names, because an extracted block's devices
# are renumbered and could not be probed.
CHAIN = """vsupply vdd 0 {vdd}
bref vdd iref i=20u tc1=3.332m
istep vdd iref dc 0
xbias vdd 0 iref vcm vbn vbp 0 bias_schematic
ecommon common 0 vcm 0 1
rsource common in 50
xfirst vdd 0 in first x1 x1 vbp ssf_n
xsecond vdd 0 first second x2 x2 vbn vbp ssf_p
xbuffer vdd 0 second second out spare vbn 0 buffer_schematic"""
SCHEMATIC_COPIES = ("bias", "buffer")


def chain():
    """The chain's lines, with the schematic copies of bias and the buffer."""
    lines = [CHAIN]
    for level in SCHEMATIC_COPIES:
        text = (ROOT / "spice" / f"{level}.spice").read_text()
        renamed = re.sub(rf"^(\.subckt|\.ends)\s+{level}\b", rf"\1 {level}_schematic", text, flags=re.M | re.I)
        if renamed.lower().count(f"{level}_schematic") != 2:
            raise ModelError(f"spice/{level}.spice does not hold one .subckt {level} with a named .ends")
        lines.append(renamed)
    return lines


# Netlists

def instances(text, subckt):
    """{instance: (nodes, model, parameters)} of one subcircuit in a SPICE netlist."""
    try:
        return spicedata.instances(text, subckt)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def instance(text, subckt, name):
    found = instances(text, subckt)
    if name not in found:
        raise ModelError(f"{subckt} has no instance {name}")
    return found[name]


def copy(text, subckt, name, new_name, nodes):
    """One instance of a subcircuit placed again on other nodes."""
    old_nodes, model, values = instance(text, subckt, name)
    if len(old_nodes) != len(nodes):
        raise ModelError(f"{subckt}.{name} has {len(old_nodes)} nodes, not {len(nodes)}")
    return f"{new_name} {' '.join(nodes)} {model} {values}"


def wire_loads(texts):
    """{node: farads} of the estimated wire loads before the kit's scale, from the schematic levels."""
    loads = {node: 0.0 for node in parameters.WIRE_NODES}
    for level, wires in WIRES.items():
        for name, node in wires.items():
            _, model, values = instance(texts[level], level, name)
            match = re.search(r"\bc=([0-9.e+-]+)f\b", values)
            if model != "cparasitic" or not match:
                raise ModelError(f"{level}.{name} is not a cparasitic with c in fF")
            loads[node] += float(match.group(1)) * 1e-15
    return loads


BANKS = ("bank_n_c1", "bank_n_c2", "bank_p_c1", "bank_p_c2")

# Halves whose follower may carry a degeneration resistor, their instance in the chain, and M1's source inside
HALVES = {"n": ("ssf_n", "xfirst", "first"), "p": ("ssf_p", "xsecond", "second")}
DEGENERATION = "xdegen"
SUPPLIES = {"vss": "0", "vdd": "vdd"}


def degenerated_halves(text):
    """The biquads whose follower has a degeneration resistor in the netlist."""
    return [biquad for biquad, (cell, _, _) in HALVES.items() if DEGENERATION in instances(text, cell)]


def degeneration_copies(text, biquad):
    """Two copies of a half's degeneration resistor on their own sources, driven from the source end and then
    from the output end, each held at the chain's levels; the body stays on its supply."""
    cell = HALVES[biquad][0]
    nodes, _, _ = instance(text, cell, DEGENERATION)
    if len(nodes) != 3 or nodes[2] not in SUPPLIES:
        raise ModelError(f"{cell}.{DEGENERATION} must have two ends and its body on a supply")
    body = SUPPLIES[nodes[2]]
    lines = []
    for end, drive in (("s", (1, 0)), ("o", (0, 1))):
        name = f"degen{biquad}{end}"
        lines += [
            f"v{name}a {name}a 0 dc 0 ac {drive[0]}",
            f"v{name}b {name}b 0 dc 0 ac {drive[1]}",
            copy(text, cell, DEGENERATION, f"x{name}", [f"{name}a", f"{name}b", body]),
        ]
    return lines


def degeneration_lines(biquad):
    """Control lines that set the copies' levels after the operating point and print their admittances."""
    _, chain, out = HALVES[biquad]
    name = f"degen{biquad}"
    lines = [f"let level_{name}_source = v({chain}.source)", f"let level_{name}_out = v({out})"]
    for end in ("s", "o"):
        lines += [f"alter v{name}{end}a dc = $&level_{name}_source", f"alter v{name}{end}b dc = $&level_{name}_out"]
    return lines


def degeneration_prints(biquad):
    name = f"degen{biquad}"
    lines = [f"let {name}_{end}{side} = -i(v{name}{end}{side})" for end in ("s", "o") for side in ("a", "b")]
    return lines + [f"print {' '.join(f'{name}_{end}{side}' for end in ('s', 'o') for side in ('a', 'b'))}"]


def bank_units(text, bank):
    """Fixed units, units per LSB, area in um2 and the name of one fixed unit of a bank, from its subcircuit."""
    units = {name: entry for name, entry in instances(text, bank).items() if entry[1] == "cap_cmim"}
    fixed_units = [name for name, (nodes, _, _) in units.items() if nodes[1] == "bot"]
    fixed = len(fixed_units)
    per_bit = [sum(1 for nodes, _, _ in units.values() if nodes[1] == f"s{bit}") for bit in range(4)]
    if not fixed or per_bit != [per_bit[0] << bit for bit in range(4)]:
        raise ModelError(f"{bank} does not hold binary-weighted units")
    areas = set()
    for _, _, values in units.values():
        sizes = dict(pair.split("=") for pair in values.split())
        areas.add(round(_length_um(sizes["w"]) * _length_um(sizes["l"]), 6))
    if len(areas) != 1:
        raise ModelError(f"{bank} holds units of more than one size")
    return {"fixed": fixed, "per_lsb": per_bit[0], "area_um2": areas.pop()}, fixed_units[0]


def _length_um(text):
    match = re.fullmatch(r"([0-9.e+-]+)(u?)", text)
    if not match:
        raise ModelError(f"cannot read the length {text}")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


# Decks

def _header(title, header, netlist, extra=()):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"'] + list(extra)


def _control(lines):
    return [".control", "set num_threads=1", "set numdgt=12"] + lines + [".endc", ".end", ""]


def _device_lines(suffix):
    lines = []
    for name, (path, psp) in OP_DEVICES.items():
        for key in PRINTED_KEYS:
            lines.append(f"let {name}_{key}{suffix} = @n.{path}.{psp}[{key}]")
        lines.append(f"print {' '.join(f'{name}_{key}{suffix}' for key in PRINTED_KEYS)}")
    return lines


def op_deck(header, netlist, text):
    """The chain's operating point, passive parts held at its levels, and a second point with more reference current."""
    copies = [
        "* Divider resistors and bypass cap of ssf_n at the chain's levels",
        "vshiftx shiftx 0 dc 0 ac 1",
        "vshiftxg shiftxg 0 dc 0 ac 0",
        copy(text, "ssf_n", "xshift", "xshiftx", ["shiftx", "shiftxg", "0"]),
        "vshiftgx shiftgx 0 dc 0 ac 0",
        "vshiftg shiftg 0 dc 0 ac 1",
        copy(text, "ssf_n", "xshift", "xshiftg", ["shiftgx", "shiftg", "0"]),
        "vbottomg bottomg 0 dc 0 ac 1",
        copy(text, "ssf_n", "xbottom", "xbottomg", ["bottomg", "0", "0"]),
        "vbypassx bypassx 0 dc 0 ac 1",
        "vbypassg bypassg 0 dc 0 ac 0",
        copy(text, "ssf_n", "xbypass", "xbypassx", ["bypassx", "bypassg"]),
        "* The corner's temperature, for the model's thermal noise",
        "btemper temper 0 v=temper",
        "vwireunit wireunit 0 dc 0 ac 1",
        "xwireunit wireunit 0 cparasitic c=1f",
        "* One MIM unit of each bank",
    ]
    for bank in BANKS:
        copies += [f"vunit_{bank} unit_{bank} 0 dc 0 ac 1", copy(text, bank, bank_units(text, bank)[1], f"xunit_{bank}", [f"unit_{bank}", "0"])]
    halves = degenerated_halves(text)
    if halves:
        copies.append("* Degeneration resistors of the followers at the chain's levels")
    for biquad in halves:
        copies += degeneration_copies(text, biquad)
    lines = ["op"] + _device_lines("")
    for biquad in halves:
        lines += degeneration_lines(biquad)
    lines += [
        "let level_x = v(x1)",
        "let level_gate = v(xfirst.gate)",
        "let level_out = v(out)",
        "let temperature = v(temper)",
        "print level_x level_gate level_out temperature",
        "alter vshiftx dc = $&level_x",
        "alter vshiftxg dc = $&level_gate",
        "alter vshiftgx dc = $&level_x",
        "alter vshiftg dc = $&level_gate",
        "alter vbottomg dc = $&level_gate",
        "alter vbypassx dc = $&level_x",
        "alter vbypassg dc = $&level_gate",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let shift_xx = -i(vshiftx)",
        "let shift_gx = -i(vshiftxg)",
        "let shift_gg = -i(vshiftg)",
        "let shift_xg = -i(vshiftgx)",
        "let bottom_gg = -i(vbottomg)",
        "let bypass_xx = -i(vbypassx)",
        "let wire_yy = -i(vwireunit)",
        "print shift_xx shift_gx shift_gg shift_xg bottom_gg bypass_xx wire_yy",
    ]
    for biquad in halves:
        lines += degeneration_prints(biquad)
    lines += [f"let unit_{bank}_yy = -i(vunit_{bank})" for bank in BANKS]
    lines += [
        f"print {' '.join(f'unit_{bank}_yy' for bank in BANKS)}",
        "setplot op1",
        f"let step_current = @n.xbias.xdiode.nsg13_lv_nmos[ids]*{STEP}",
        "alter istep dc = $&step_current",
        "op",
    ]
    lines += _device_lines("_step")
    return "\n".join(_header("Etaq model operating point", header, netlist, chain() + copies) + _control(lines))


def _code_lines(code, sources):
    """Set every code line of one code: sources are named with the bit at the end."""
    return [f"alter {sources}{bit} dc = {'$supply' if code >> bit & 1 else '0'}" for bit in range(4)]


def _current_drives(ports):
    """Opposite AC currents into the two halves at each port, off until a drive is altered on."""
    lines = []
    for port, (positive, negative) in ports.items():
        lines += [f"i{port}p 0 {positive} dc 0 ac 0", f"i{port}n {negative} 0 dc 0 ac 0"]
    return lines


def _two_port_lines(ports, code=None):
    """Drive each port of a differential two-port in turn and print the half impedances z_{node}{port}."""
    suffix = "" if code is None else f"_code{code}"
    lines = []
    for driven in ports:
        for port in ports:
            level = 1 if port == driven else 0
            lines += [f"alter @i{port}p[acmag] = {level}", f"alter @i{port}n[acmag] = {level}"]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        names = []
        for port, (positive, negative) in ports.items():
            names.append(f"z_{port}{driven}{suffix}")
            lines.append(f"let {names[-1]} = (v({positive}) - v({negative}))/2")
        lines.append(f"print {' '.join(names)}")
    return lines


def banks_p_deck(header, netlist, drawn):
    """biquad_p as the netlist holds it, in differential mode, driven by current at x' and then at out, its inputs
    held at biquad_n's output level with no signal."""
    extra = [] if "biquad_p" in drawn else [f'.include "{ROOT}/spice/biquad_p.spice"']
    ports = {"x": ("corexp", "corexn"), "o": ("coreoutp", "coreoutn")}
    extra += chain() + [
        "vcoreinp coreinp 0 dc 0",
        "vcoreinn coreinn 0 dc 0",
        "ecode3 d3 0 vdd 0 1",
        "ecode2 d2 0 vdd 0 0",
        "ecode1 d1 0 vdd 0 0",
        "ecode0 d0 0 vdd 0 0",
        "xcore vdd 0 coreinp coreinn coreoutp coreoutn vbn vbp d3 d2 d1 d0 corexp corexp corexn corexn biquad_p",
    ] + _current_drives(ports)
    lines = [
        "op",
        "let level_first = v(first)",
        "alter vcoreinp dc = $&level_first",
        "alter vcoreinn dc = $&level_first",
    ]
    for code in range(CODES):
        lines += [f"alter ecode{bit} gain={code >> bit & 1}" for bit in range(4)]
        lines += _two_port_lines(ports, code)
    return "\n".join(_header("Etaq model, biquad_p two-port", header, netlist, extra) + _control(lines))


def buffer_deck(header, netlist):
    """The buffer as the netlist holds it, in differential mode, driven by current at its input and then at its
    output, its inputs held at biquad_p's output level."""
    ports = {"i": ("bufinp", "bufinn"), "o": ("bufoutp", "bufoutn")}
    extra = chain() + [
        "vbufferp bufsourcep 0 dc 0",
        "vbuffern bufsourcen 0 dc 0",
        "* 1 Gohm feeds hold the level and leave the input's admittance as measured",
        "rbufferp bufsourcep bufinp 1g",
        "rbuffern bufsourcen bufinn 1g",
        "xcorebuffer vdd 0 bufinp bufinn bufoutp bufoutn vbn 0 buffer",
    ] + _current_drives(ports)
    lines = [
        "op",
        "let level_second = v(second)",
        "alter vbufferp dc = $&level_second",
        "alter vbuffern dc = $&level_second",
    ] + _two_port_lines(ports)
    return "\n".join(_header("Etaq model, buffer two-port", header, netlist, extra) + _control(lines))


def banks_n_deck(header, netlist, drawn):
    """biquad_n as the netlist holds it, in differential mode, driven by current at x and then at out, input grounded."""
    extra = [] if "biquad_n" in drawn else [f'.include "{ROOT}/spice/biquad_n.spice"']
    ports = {"x": ("loopp", "loopn"), "o": ("firstp", "firstn")}
    extra += [
        "vsupply vdd 0 {vdd}",
        "bref vdd iref i=20u tc1=3.332m",
        "xbias vdd 0 iref vcm vbn vbp 0 bias",
        "einp inp 0 vcm 0 1",
        "einn inn 0 vcm 0 1",
        "ecode3 d3 0 vdd 0 1",
        "ecode2 d2 0 vdd 0 0",
        "ecode1 d1 0 vdd 0 0",
        "ecode0 d0 0 vdd 0 0",
        "xfirst vdd 0 inp inn firstp firstn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n",
    ] + _current_drives(ports)
    lines = []
    for code in range(CODES):
        lines += [f"alter ecode{bit} gain={code >> bit & 1}" for bit in range(4)]
        lines += _two_port_lines(ports, code)
    return "\n".join(_header("Etaq model, biquad_n two-port", header, netlist, extra) + _control(lines))


# Simulation

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s*,\s*([-+0-9.eE]+))?\s*$")


def printed(text):
    """{name: value} of the values that print wrote, complex where it wrote two parts."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            real = float(match.group(2))
            values[match.group(1)] = complex(real, float(match.group(3))) if match.group(3) else real
    return values


def value(values, name, kind=float):
    if name not in values:
        raise ModelError(f"the simulation printed no {name}")
    found = values[name]
    if kind is float:
        if isinstance(found, complex) or not np.isfinite(found):
            raise ModelError(f"{name} is not a finite real number")
        return float(found)
    found = complex(found)
    if not np.isfinite(found):
        raise ModelError(f"{name} is not finite")
    return found


def simulate(folder, name, text):
    """Run one deck in the folder as the trim bench runs its own; its output, or ModelError."""
    print(f"model: simulating {name}", file=sys.stderr)
    try:
        return trim.run_deck(folder, name, text)
    except MeasureError as error:
        raise ModelError(str(error)) from None


# Parameters

def devices_from(values):
    devices = {}
    for name in OP_DEVICES:
        found = {key: value(values, f"{name}_{key}") for key in PRINTED_KEYS}
        stepped = {key: value(values, f"{name}_{key}_step") for key in ("ids", "gm")}
        current = np.log(abs(stepped["ids"] / found["ids"]))
        if abs(current) < 0.2 * STEP:
            raise ModelError(f"{name}'s current hardly moved with the reference, so its gm exponent is unknown")
        found["exponent"] = float(np.log(stepped["gm"] / found["gm"]) / current)
        devices[name] = found
    return devices


def passives_from(values):
    omega = 2 * np.pi * FREQUENCY
    shift_x = value(values, "shift_xx", complex)
    shift_gx = value(values, "shift_gx", complex)
    shift_g = value(values, "shift_gg", complex)
    shift_xg = value(values, "shift_xg", complex)
    bottom = value(values, "bottom_gg", complex)
    divider = {
        "g_shift": -shift_gx.real,
        "g_bottom": bottom.real,
        "c_shift_x": (shift_x + shift_gx).imag / omega,
        "c_shift_gate": (shift_g + shift_xg).imag / omega,
        "c_bottom_gate": bottom.imag / omega,
        "c_bypass": value(values, "bypass_xx", complex).imag / omega,
    }
    wire_scale = value(values, "wire_yy", complex).imag / omega / 1e-15
    return divider, wire_scale


def degeneration_from(values, biquad):
    """Conductance and capacitances of a degeneration resistor from its two drives, or None without one."""
    name = f"degen{biquad}"
    if f"{name}_sa" not in values:
        return None
    omega = 2 * np.pi * FREQUENCY
    source, out_from_source = value(values, f"{name}_sa", complex), value(values, f"{name}_sb", complex)
    source_from_out, out = value(values, f"{name}_oa", complex), value(values, f"{name}_ob", complex)
    return {
        "g": -out_from_source.real,
        "c_across": -out_from_source.imag / omega,
        "c_source": (source + out_from_source).imag / omega,
        "c_out": (out + source_from_out).imag / omega,
    }


def branch(admittance, omega):
    """Capacitance and loss conductance of one admittance at omega."""
    return {"c": admittance.imag / omega, "g": admittance.real}


def pi_branches(matrix, omega, names):
    """Branches of a pi network (a to b, a to ground, b to ground) from the reciprocal part of a 2x2 admittance.

    The shunts of a switched bank's pi can lose negative conductance, as any pi equivalent of a capacitor,
    switch and junction tee does, so no branch is forced into a series R and C.
    """
    across = -(matrix[0, 1] + matrix[1, 0]) / 2
    return {
        names[0]: branch(across, omega),
        names[1]: branch(matrix[0, 0] - across, omega),
        names[2]: branch(matrix[1, 1] - across, omega),
    }


def _impedance(values, ports, code=None):
    """The 2x2 half impedance matrix of a two-port from its printed z_{node}{port} values."""
    suffix = "" if code is None else f"_code{code}"
    return np.array([[value(values, f"z_{node}{port}{suffix}", complex) for port in ports] for node in ports])


def core_branches(values, own, shunt_x):
    """A core's banks and wiring per code: its two-port at (x, out) less the model's own devices, as a pi of
    C2 across, a shunt at x and C1 at out, and the antisymmetric rest as a coupling from x to out."""
    omega = 2 * np.pi * FREQUENCY
    banks = {"c1": [], "c2": [], shunt_x: [], "coupling": []}
    for code in range(CODES):
        rest = np.linalg.inv(_impedance(values, "xo", code)) - own
        for name, found in pi_branches(rest, omega, ("c2", shunt_x, "c1")).items():
            banks[name].append(found)
        banks["coupling"].append(branch((rest[1, 0] - rest[0, 1]) / 2, omega))
    return banks


def banks_p_from(values, model):
    """biquad_p's banks and wiring per code, from its core as a two-port at (x', out) less the model's own ssf_p,
    as biquad_n's are taken. C2's shunt at the output is part of C1 there."""
    banks = core_branches(values, nodal.ssf_p_two_port(model, FREQUENCY), "c2_x")
    banks["c2_out"] = [{"c": 0.0, "g": 0.0} for _ in range(CODES)]
    return banks


def buffer_from(values, model):
    """The buffer's well, switch and wiring, from the buffer as a two-port at (in, out) less its follower and
    sink."""
    omega = 2 * np.pi * FREQUENCY
    rest = np.linalg.inv(_impedance(values, "io")) - nodal.buffer_two_port(model, FREQUENCY)
    return pi_branches(rest, omega, ("across", "in", "out"))


def banks_n_from(values, model):
    """biquad_n's banks and wiring per code.

    The drawn core's banks cannot be simulated apart, so the whole core is measured as a two-port at (x, out)
    in differential mode, which counts the coupling between the halves, and the model's own ssf_n is taken
    off. What is left is the banks, the wiring and the switches, plus a small antisymmetric part that the
    drawn core's gate wiring adds to M2n's drive and that the model keeps as a coupling from x to out.
    """
    return core_branches(values, nodal.ssf_n_two_port(model, FREQUENCY), "x")


def build(folder, header, netlist):
    """Simulate the blocks and return the model's parameters."""
    text = Path(netlist).read_text()
    drawn = trim.drawn_levels(netlist)
    texts = {level: (ROOT / "spice" / f"{level}.spice").read_text() for level in WIRES}

    values = printed(simulate(folder, "op", op_deck(header, netlist, text)))
    devices = devices_from(values)
    divider, wire_scale = passives_from(values)
    units_f = {bank: value(values, f"unit_{bank}_yy", complex).imag / (2 * np.pi * FREQUENCY) for bank in BANKS}
    divider["bypass_area_um2"] = np.prod([_length_um(size) for size in re.findall(r"[wl]=(\S+)", instance(text, "ssf_n", "xbypass")[2])])
    model = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "frequency_hz": FREQUENCY,
        "source_ohm": SOURCE_OHM,
        "load_f": LOAD_F,
        "temperature_c": value(values, "temperature"),
        "devices": devices,
        "divider": divider,
        "wire_f": {node: farads * wire_scale for node, farads in wire_loads(texts).items()},
        "degeneration": {biquad: degeneration_from(values, biquad) for biquad in HALVES},
    }
    for biquad in degenerated_halves(text):
        if model["degeneration"][biquad] is None:
            raise ModelError(f"the simulation printed no admittance of biquad_{biquad}'s degeneration")

    values = printed(simulate(folder, "banks_p", banks_p_deck(header, netlist, drawn)))
    banks = {"p": banks_p_from(values, model)}
    values = printed(simulate(folder, "banks_n", banks_n_deck(header, netlist, drawn)))
    banks["n"] = banks_n_from(values, model)
    model["banks"] = banks
    values = printed(simulate(folder, "buffer", buffer_deck(header, netlist)))
    model["buffer"] = buffer_from(values, model)

    model["units"] = {"n": {}, "p": {}}
    for bank in BANKS:
        units, _ = bank_units(text, bank)
        units["unit_f"] = units_f[bank]
        _, biquad, name = bank.split("_")
        model["units"][biquad][name] = units
    return parameters.check(model)


def datasheet(model):
    """f0 and Q of each biquad at the default code: closed form, the specification's Q, and two nodal solutions.

    The ideal solution holds the closed form's own inputs, so it shows which relation the circuit follows.
    The full solution holds every device and parasitic, each section loaded by the next.
    """
    closed, ideal, full = nodal.closed_form(model), nodal.ideal_sections(model), nodal.sections(model)
    results = {}
    for biquad in ("n", "p"):
        results[f"f0_{biquad}_mhz"] = closed[biquad]["omega0"] / (2 * np.pi * 1e6)
        results[f"q_{biquad}"] = closed[biquad]["q"]
        results[f"q_{biquad}_spec"] = closed[biquad]["q_spec"]
        results[f"q_{biquad}_ideal"] = ideal[biquad]["q"]
        results[f"f0_{biquad}_full_mhz"] = full[biquad][0] / 1e6
        results[f"q_{biquad}_full"] = full[biquad][1]
        holds = "Q = sqrt(gm1' C1/(gm2 C2))"
        if abs(ideal[biquad]["q"] - closed[biquad]["q_spec"]) < abs(ideal[biquad]["q"] - closed[biquad]["q"]):
            holds = "the specification's Q = 0.5 sqrt(C1/C2)"
        print(f"model: biquad_{biquad}'s nodal equations with ideal devices give Q {ideal[biquad]['q']:.3f}, "
              f"sqrt(gm1' C1/(gm2 C2)) gives {closed[biquad]['q']:.3f} and 0.5 sqrt(C1/C2) gives "
              f"{closed[biquad]['q_spec']:.3f}, so {holds} holds", file=sys.stderr)
    return results


def x_capacitance(model):
    """Capacitance at x and x' per half at the default code, in fF, other than the model's own ssf devices.

    Each is the x branch of its core's two-port: bottom plates, switches and the wiring, drawn or estimated.
    """
    code = nodal.DEFAULT_CODE
    return {
        "x_n_ff": model["banks"]["n"]["x"][code]["c"] * 1e15,
        "x_p_ff": model["banks"]["p"]["c2_x"][code]["c"] * 1e15,
    }


def peaking(model, widths):
    """Peaking of each section and of the channel at the default code and at the model's own best code."""
    best = measure.best_code(widths)
    results = {"best_code": best}
    for suffix, code in (("", nodal.DEFAULT_CODE), ("_best", best)):
        found = nodal.section_peaking(model, code)
        results[f"peaking_n{suffix}_db"] = found["n"]
        results[f"peaking_p{suffix}_db"] = found["p"]
        results[f"peaking{suffix}_db"] = found["channel"]
    return results


def main():
    found = trim.environment()
    if found is None:
        return 1
    folder, header, netlist = found
    try:
        model = build(folder, header, netlist)
        parameters.save(model, folder / "model.json")
        model = parameters.load(folder / "model.json")

        # Transistors: the trim bench's own deck
        drawn = trim.drawn_levels(netlist)
        simulate(folder, "trim", trim.deck(header, netlist, drawn))
        transistors = nodal.bandwidths(trim.responses(folder))

        results, widths = nodal.figures(nodal.responses(model), transistors)
        results.update(datasheet(model))
        results.update(peaking(model, widths))
        results.update(x_capacitance(model))
        total, parts = nodal.noise(model)
        results["noise_uvrms"] = total
        results.update({f"noise_{name}_uvrms": part for name, part in sorted(parts.items(), key=lambda item: -item[1])})
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, number in results.items():
        if not np.isfinite(number):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
