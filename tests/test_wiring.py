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
