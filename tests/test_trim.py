"""Trim search on known responses"""

import numpy as np
import pytest

from etaq import trim
from etaq.measure import MeasureError


def response(corner, gain=0.8):
    frequency = np.logspace(6, np.log10(3e9), 501)
    s = 1j * frequency / corner
    return frequency, gain / (s**2 + 1.414 * s + 1) / (s**2 + 1.414 * s + 1)


def corners(top=200e6, step=0.04):
    """Each code lowers the corner frequency by a fixed share, as the banks do."""
    return {code: top / (1 + step * code) for code in trim.CODES}


def test_best_code_and_figures():
    found = {code: response(corner) for code, corner in corners().items()}
    figures = trim.figures(found)
    # Two Butterworth sections fall 3 dB at (sqrt(2) - 1) ** 0.25 of their corner
    shrink = (np.sqrt(2) - 1) ** 0.25
    assert figures["best_code"] == 2
    assert figures["bw_mhz"] == pytest.approx(200 / 1.08 * shrink, rel=0.003)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert figures["bw_code0_mhz"] > figures["bw_default_mhz"] > figures["bw_code15_mhz"]
    assert figures["atten_db"] > 30


def test_code_order_does_not_matter():
    found = {code: response(corner) for code, corner in corners().items()}
    backwards = dict(reversed(list(found.items())))
    assert trim.figures(backwards) == trim.figures(found)


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.responses(tmp_path)


def test_deck_sets_each_code():
    text = trim.deck("header.spice", "cells.spice")
    assert text.count("ac dec") == 16
    block = text.split("wrdata code7.txt")[0].split("wrdata code6.txt")[1]
    assert "alter ecode0 gain=1" in block and "alter ecode2 gain=1" in block and "alter ecode3 gain=0" in block
    assert '.include "cells.spice"' in text and '.include "header.spice"' in text


def test_command_without_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 1


def test_offset_sign_and_scale(tmp_path):
    (tmp_path / "rest.txt").write_text(" v(vdd) v(outp) v(outn)\n 1.2 0.3125 0.3100\n")
    assert trim.offset_mv(tmp_path) == pytest.approx(2.5, abs=1e-9)
    (tmp_path / "rest.txt").write_text(" v(vdd) v(outp) v(outn)\n 1.2 0.3100 0.3125\n")
    assert trim.offset_mv(tmp_path) == pytest.approx(-2.5, abs=1e-9)


@pytest.mark.parametrize("text", ["", " v(vdd) v(outp) v(outn)\n", " v(vdd) v(outp)\n 1.2 0.31\n", " v(vdd) v(outp) v(outn)\n 1.2 0.31 x\n"])
def test_bad_rest_point_fails(tmp_path, text):
    (tmp_path / "rest.txt").write_text(text)
    with pytest.raises(MeasureError):
        trim.offset_mv(tmp_path)


def test_deck_saves_the_rest_point():
    text = trim.deck("header.spice", "cells.spice")
    assert text.index("wrdata rest.txt") < text.index("alter ecode0")


def test_drawn_level_is_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT biquad_n vdd vss inp inn outp outn vbp d3 d2 d1 d0\n.ends\n")
    drawn = trim.drawn_levels(netlist)
    assert drawn == {"biquad_n"}
    text = trim.deck("header.spice", str(netlist), drawn)
    assert "spice/biquad_n.spice" not in text and "spice/biquad_p.spice" in text


def test_schematic_levels_are_included(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt bias vdd vss iref vcm vbn vbp\n.ends\n.subckt biquad_nx a\n.ends\n")
    text = trim.deck("header.spice", str(netlist), trim.drawn_levels(netlist))
    assert "spice/biquad_n.spice" in text and "spice/biquad_p.spice" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        trim.drawn_levels(tmp_path / "absent.spice")


def test_failed_deck_fails_and_keeps_its_log(tmp_path):
    # An instance of a subcircuit that no file defines: ngspice reports an error and the run must fail
    with pytest.raises(MeasureError, match="bad.sp"):
        trim.run_deck(tmp_path, "bad", "* bad deck\nx1 a 0 nosuch\n.end\n")
    assert (tmp_path / "bad.sp").is_file() and (tmp_path / "bad.log").read_text()


def test_good_deck_returns_its_output(tmp_path):
    deck = "* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = trim.run_deck(tmp_path, "good", deck)
    assert "v(b) = 7.500000e-01" in output


def test_peaking_at_the_best_code():
    # Two Butterworth sections do not peak; one section of Q 1 peaks a little under 1.249 dB,
    # because its 10 MHz gain already stands above its DC gain
    found = {code: response(corner) for code, corner in corners().items()}
    assert trim.figures(found)["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    frequency = np.logspace(6, np.log10(3e9), 2001)
    peaked = {}
    for code, corner in corners().items():
        s = 1j * frequency / corner
        peaked[code] = (frequency, 0.8 / (s**2 + s + 1))
    figures = trim.figures(peaked)
    assert 1.0 < figures["peaking_db"] < 1.25
