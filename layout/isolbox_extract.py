#!/usr/bin/env python3
"""Extraction of a drawn cell that holds isolbox p-wells

Magic extracts the devices and wiring of the flattened GDS, with each follower's body on its own isolated p-well,
but not the isolbox device itself, which models the p-well's junctions. The isolbox instances are therefore taken
from the schematic, with their nets, and added to Magic's netlist; the cell's LVS is not this script's to judge.

    python3 layout/isolbox_extract.py CELL SCHEMATIC OUT
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wiring import WiringError, subckt  # noqa: E402

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SCRIPT = """gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
cd {folder}
extract do local
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


def isolboxes(path, name, nets=None, prefix=""):
    """The isolbox instances under a .subckt, each as a line on the top level's nets."""
    ports, body = subckt(path, name)
    nets = nets or {port: port for port in ports}
    found = []
    for words in body:
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if not words[0].lower().startswith("x"):
            continue
        mapped = [nets.get(node, f"{prefix}{words[0]}_{node}") for node in plain[1:-1]]
        if model == "isolbox":
            sizes = " ".join(word for word in words if "=" in word)
            found.append(f"X{prefix}{words[0]} {' '.join(mapped)} isolbox {sizes}")
        elif (Path("spice") / f"{model}.spice").exists():
            inner, _ = subckt(Path("spice") / f"{model}.spice", model)
            found += isolboxes(Path("spice") / f"{model}.spice", model, dict(zip(inner, mapped)),
                               f"{prefix}{words[0]}_")
    return found


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    cell, schematic, out = arguments
    gds = Path(f"build/gds/{cell}.gds").resolve()
    if not gds.exists():
        print(f"isolbox_extract: error: {gds} is missing", file=sys.stderr)
        return 1
    try:
        ports, _ = subckt(schematic, cell)
        wells = isolboxes(schematic, cell)
    except WiringError as error:
        print(f"isolbox_extract: error: {error}", file=sys.stderr)
        return 1
    if not wells:
        print(f"isolbox_extract: error: {schematic} holds no isolbox under {cell}", file=sys.stderr)
        return 1

    # Extract the flattened cell
    with tempfile.TemporaryDirectory() as folder:
        tcl = Path(folder) / "extract.tcl"
        tcl.write_text(SCRIPT.format(gds=gds, cell=cell, folder=folder))
        rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
        print(f"isolbox_extract: extracting {cell} with Magic", file=sys.stderr)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=folder,
                             capture_output=True, text=True, timeout=900)
        flat = Path(folder) / f"{cell}_flat.spice"
        if run.returncode != 0 or not flat.exists():
            print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
            print(f"isolbox_extract: error: Magic wrote no netlist of {cell}", file=sys.stderr)
            return 1
        lines = flat.read_text().splitlines()

    # Wrap the flat netlist as the cell, with the wiring named as signoff names it
    body, count = [], 0
    for line in lines:
        if not line.strip() or line.startswith("*") or line.lower().startswith((".end", ".subckt")):
            continue
        match = re.match(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if match:
            body.append(f"Cw{count} {match[1]} {match[2]} {match[3]}")
            count += 1
        else:
            body.append(line)
    # Hold the pieces that only wiring capacitance reaches (poly under a resistor's ends, for example) at a
    # defined level, as signoff does for its own extractions, so that no operating point needs a fallback
    devices, wired = set(), set()
    for line in body:
        words = line.split()
        if words[0].startswith("Cw"):
            wired.update(words[1:3])
        else:
            devices.update([word for word in words[1:] if "=" not in word][:-1])
    floating = sorted(wired - devices - set(ports))
    body += [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(floating)]
    missing = [port for port in ports if not any(f" {port} " in f" {line} " for line in body)]
    if missing:
        print(f"isolbox_extract: error: Magic's netlist has no net {', '.join(missing)}", file=sys.stderr)
        return 1
    text = [f"* {cell}, extracted by Magic, with the isolbox instances of {schematic} added by "
            "layout/isolbox_extract.py", f".subckt {cell} {' '.join(ports)}", *body, *wells, f".ends {cell}", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    print(f"isolbox_extract: wrote {out}, {len(body) - count - len(floating)} devices, {count} wiring capacitors, "
          f"{len(floating)} floating pieces and {len(wells)} isolbox instances", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
