"""Wiring capacitance of extracted nets"""

import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "layout" / "wiring.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_sums_every_wiring_capacitor_of_a_net_once():
    # 15 fF, 2 fF and 500 fF on xp, 15 fF, 0.3 fF and 4.5 fF on outp; the MIM, the MOS and C0 are no wiring
    result = run(CASES / "wiring_netlist.spice", "xp", "outp", "xgp")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["xp = 517.0", "outp = 19.8", "xgp = 0.0"]


@pytest.mark.parametrize("arguments", [
    (CASES / "wiring_netlist.spice", "xn"),
    (CASES / "wiring_garbled.spice", "xp"),
    (CASES / "absent_netlist.spice", "xp"),
    (CASES / "wiring_netlist.spice",),
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# Subcircuit reader and the isolbox instances of a schematic

sys.path.insert(0, str(SCRIPT.parent))
import isolbox_extract  # noqa: E402
import wiring  # noqa: E402


def test_subckt_reads_ports_and_statements():
    ports, body = wiring.subckt(CASES / "wiring_netlist.spice", "biquad_n")
    assert ports == ["vdd", "vss", "xp", "xgp", "outp"]
    assert [words[0] for words in body] == ["X0", "X1", "C0", "Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]
    assert body[-1] == ["Cw4", "outp", "vdd", "4.5fF"]


def test_subckt_that_is_absent_fails():
    with pytest.raises(wiring.WiringError):
        wiring.subckt(CASES / "wiring_netlist.spice", "biquad_p")


def test_isolboxes_of_the_channel_land_on_its_outputs(monkeypatch):
    # The buffer's two p-wells sit on the channel's outputs, their isolation on vdd and the substrate on vss
    monkeypatch.chdir(SCRIPT.parent.parent)
    found = isolbox_extract.isolboxes("spice/etaq.spice", "etaq")
    assert found == ["Xxbuffer_xwellp outp vdd vss isolbox w=12u l=12u",
                     "Xxbuffer_xwelln outn vdd vss isolbox w=12u l=12u"]
