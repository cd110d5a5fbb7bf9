"""Linearity bench on known waveforms, netlists and its deck"""

import numpy as np
import pytest

from etaq import linearity
from etaq.measure import MeasureError

CODE = 7
TIME = np.linspace(0, 281e-9, 10001)
VECTORS = {
    "m1n": ["@n.xdut.xfirst.x1.nsg13_lv_nmos[ids]", "@n.xdut.xfirst.x2.nsg13_lv_nmos[ids]"],
    "m2n": ["@n.xdut.xfirst.x3.nsg13_lv_nmos[ids]"],
    "m1p": ["@n.xdut.xsecond.xhalfp.xm1.nsg13_lv_pmos[ids]"],
    "m2p": ["@n.xdut.xsecond.xhalfp.xm2.nsg13_lv_nmos[ids]"],
}
REST = {"m1n": 50e-6, "m2n": 130e-6, "m1p": 70e-6, "m2p": 160e-6}
SWING = {"m1n": 0.8, "m2n": 0.3, "m1p": 0.6, "m2p": 0.2}


def sines(parts):
    return sum(amplitude * np.sin(2 * np.pi * frequency * TIME) for frequency, amplitude in parts)


def write_table(path, columns):
    text = " " + " ".join(columns) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(list(columns.values())))
    path.write_text(text + "\n")


def code_columns(code, rows):
    columns = {"v(vdd)": np.full(rows, 1.2)}
    for bit in (3, 2, 1, 0):
        columns[f"v(d{bit})"] = np.full(rows, 1.2 * (code >> bit & 1))
    return columns


def write_run(folder, name, output, source, code=CODE, currents=None):
    columns = {"time": TIME, **code_columns(code, len(TIME))}
    columns.update({"v(outp)": 0.3 + output / 2, "v(outn)": 0.3 - output / 2,
                    "v(dacp)": 0.7 + source / 2, "v(dacn)": 0.7 - source / 2})
    columns.update(currents or {})
    write_table(folder / f"{name}.txt", columns)


def write_folder(folder, product=1e-3, gain_150=0.4):
    """Five runs of known IM3 and compression, and the currents at rest with one finger of M1n split in two."""
    tone = 0.1
    for name, first, second, _, _ in linearity.RUNS[:4]:
        parts = [(first, tone), (second, tone / 2), (2 * first - second, product)]
        write_run(folder, name, sines(parts), sines([(first, 0.15), (second, 0.15)]),
                  currents=currents() if name == linearity.SWING_RUN else None)
    write_run(folder, "tone_150", sines([(150e6, 0.3 * gain_150)]), sines([(150e6, 0.3)]))
    rest = code_columns(CODE, 1)
    for device, vectors in VECTORS.items():
        for vector in vectors:
            rest[vector] = np.array([REST[device] / len(vectors)])
    write_table(folder / f"{linearity.REST}.txt", rest)


def currents():
    found = {}
    for device, vectors in VECTORS.items():
        wave = REST[device] * (1 + SWING[device] * np.sin(2 * np.pi * 130e6 * TIME))
        for vector in vectors:
            found[vector] = wave / len(vectors)
    return found


def flat_responses(gain=0.5):
    frequency = np.logspace(6, np.log10(3e9), 301)
    return {CODE: (frequency, gain + 0 * frequency)}


def test_figures_of_known_runs(tmp_path):
    print("linearity: figures of five known runs")
    write_folder(tmp_path)
    results = linearity.figures(tmp_path, flat_responses(0.5), CODE, VECTORS)

    # The product is referred to the weaker tone, 0.05
    for name in linearity.IM3:
        assert results[name] == pytest.approx(20 * np.log10(1e-3 / 0.05), abs=0.01)

    # A small-signal gain of 0.5 and a large-signal gain of 0.4 compress by 1.94 dB
    assert results["compression_db"] == pytest.approx(20 * np.log10(0.5 / 0.4), abs=0.01)
    assert results["best_code"] == CODE
    for device, expected in SWING.items():
        assert results[f"swing_{device}"] == pytest.approx(expected, rel=1e-3)


def test_expansion_gives_negative_compression(tmp_path):
    print("linearity: a tone that grows at full scale")
    write_folder(tmp_path, gain_150=0.6)
    results = linearity.figures(tmp_path, flat_responses(0.5), CODE, VECTORS)
    assert results["compression_db"] == pytest.approx(20 * np.log10(0.5 / 0.6), abs=0.01)
    assert results["compression_db"] < 0


def test_run_at_another_code_fails(tmp_path):
    print("linearity: a run at the wrong code")
    write_folder(tmp_path)
    write_run(tmp_path, "two_tone_90", sines([(90e6, 0.1), (100e6, 0.1)]), sines([(90e6, 0.1)]), code=8)
    with pytest.raises(MeasureError, match="code 8"):
        linearity.figures(tmp_path, flat_responses(), CODE, VECTORS)


@pytest.mark.parametrize("name", [run[0] for run in linearity.RUNS] + [linearity.REST])
def test_missing_file_fails(tmp_path, name):
    print(f"linearity: {name} missing")
    write_folder(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        linearity.figures(tmp_path, flat_responses(), CODE, VECTORS)


@pytest.mark.parametrize("name", ["two_tone_130", "tone_150", linearity.REST])
def test_garbled_file_fails(tmp_path, name):
    print(f"linearity: {name} garbled")
    write_folder(tmp_path)
    path = tmp_path / f"{name}.txt"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        linearity.figures(tmp_path, flat_responses(), CODE, VECTORS)


def test_missing_current_fails(tmp_path):
    print("linearity: a finger's current missing")
    write_folder(tmp_path)
    vectors = {**VECTORS, "m2n": VECTORS["m2n"] + ["@n.xdut.xfirst.x9.nsg13_lv_nmos[ids]"]}
    with pytest.raises(MeasureError, match="x9"):
        linearity.figures(tmp_path, flat_responses(), CODE, vectors)


def test_deck_sets_the_code_and_runs_five_transients():
    print("linearity: deck at code 11")
    text = linearity.deck("header.spice", "cells.spice", 11, VECTORS)
    assert '.include "header.spice"' in text and '.include "cells.spice"' in text
    assert "benches/channel.inc" in text and "benches/dac_source.inc" in text
    assert text.count("\ntran ") == 5 and text.count("\nreset") == 5 and text.count("\nop\n") == 1

    # Every run, and the point at rest, sets the code after its reset
    blocks = text.split("\nreset")
    for block in [blocks[0]] + blocks[1:]:
        assert "alter ecode0 gain=1" in block and "alter ecode1 gain=1" in block
        assert "alter ecode2 gain=0" in block and "alter ecode3 gain=1" in block
    assert "set num_threads=1" in text

    # Tones and amplitudes of each run
    for name, first, second, amplitude, amplitude2 in linearity.RUNS:
        block = text.split(f"wrdata {name}.txt")[0].rsplit("alterparam tone_a", 1)[1]
        assert f"={first:g}\n" in block and f"tone_b={second:g}" in block
        assert f"amplitude_a={amplitude:g}" in block and f"amplitude_b={amplitude2:g}" in block
    assert "amplitude_a=0.0375" in text and "amplitude_a=0.01875" in text and "amplitude_a=0.075" in text

    # Settle 80 ns, keep 200 ns, and save the currents of the swing run only
    assert text.count("tran 2e-11 2.81e-07 7.9e-08 2e-11") == 5
    assert text.split("wrdata two_tone_130.txt")[1].split("\n")[0].count("[ids]") == 5
    assert "[ids]" not in text.split("wrdata two_tone_50.txt")[1].split("\n")[0]


def test_deck_includes_only_schematic_levels():
    text = linearity.deck("header.spice", "cells.spice", 7, VECTORS, drawn={"biquad_n"})
    assert "spice/biquad_n.spice" not in text and "spice/biquad_p.spice" in text


DRAWN = """* extracted
.subckt biquad_n vdd vss inp inn outp outn vbp d3 d2 d1 d0 xp xgp xn xgn
X1 xp inp outp vss sg13_lv_nmos w=3u l=0.3u
X2 outp inp xp vss sg13_lv_nmos w=3u l=0.3u
X3 xn inn outn vss sg13_lv_nmos w=3u l=0.3u
X4 outp xhalfp_gate vss vss sg13_lv_nmos w=3u l=0.13u
X5 vss xhalfp_gate outp vss sg13_lv_nmos w=3u l=0.13u
X6 xc2p_s0 xc2p_g0 outp vss sg13_lv_nmos w=1u l=0.5u
X7 vdd vbp xp vdd sg13_lv_pmos w=8u l=1u
X8 xp outp cap_cmim w=4.5u l=4.5u
.ends
.subckt ssf_p vdd vss in out xd xg vbn vbp
xm1 xd in source out sg13_lv_pmos w=54u l=0.2u
xdegen source out rppd w=1u l=2u
xm2 out xg vss vss sg13_lv_nmos w=64u l=0.8u
xm3 xd vbn vss vss sg13_lv_nmos w=28u l=1u
xm4 out vbp vdd vdd sg13_lv_pmos w=368u l=1u
.ends
"""


def test_devices_of_a_drawn_level(tmp_path):
    print("linearity: fingers of a drawn biquad_n and a degenerated ssf_p")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    found = linearity.devices(netlist, {"biquad_n"})
    assert found["m1n"] == ["@n.xdut.xfirst.x1.nsg13_lv_nmos[ids]", "@n.xdut.xfirst.x2.nsg13_lv_nmos[ids]"]
    assert found["m2n"] == ["@n.xdut.xfirst.x4.nsg13_lv_nmos[ids]", "@n.xdut.xfirst.x5.nsg13_lv_nmos[ids]"]
    assert found["m1p"] == ["@n.xdut.xsecond.xhalfp.xm1.nsg13_lv_pmos[ids]"]
    assert found["m2p"] == ["@n.xdut.xsecond.xhalfp.xm2.nsg13_lv_nmos[ids]"]


def test_devices_of_schematic_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    ssf_n = (linearity.ROOT / "spice" / "ssf_n.spice").read_text()
    netlist.write_text(ssf_n + DRAWN.split(".ends\n", 1)[1])
    found = linearity.devices(netlist, set())
    assert found["m1n"] == ["@n.xdut.xfirst.xhalfp.xm1.nsg13_lv_nmos[ids]"]
    assert found["m2n"] == ["@n.xdut.xfirst.xhalfp.xm2.nsg13_lv_nmos[ids]"]


def test_devices_of_a_schematic_level_in_the_cell_netlist(tmp_path):
    # Run with --schematic, the cell netlist holds biquad_n's schematic, which places its halves
    netlist = tmp_path / "cells.spice"
    biquad_n = (linearity.ROOT / "spice" / "biquad_n.spice").read_text()
    ssf_n = (linearity.ROOT / "spice" / "ssf_n.spice").read_text()
    netlist.write_text(biquad_n + ssf_n + DRAWN.split(".ends\n", 1)[1])
    found = linearity.devices(netlist, {"biquad_n"})
    assert found["m1n"] == ["@n.xdut.xfirst.xhalfp.xm1.nsg13_lv_nmos[ids]"]
    assert found["m2n"] == ["@n.xdut.xfirst.xhalfp.xm2.nsg13_lv_nmos[ids]"]


def test_half_without_its_follower_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN.replace("X1 xp inp", "X1 xq inp").replace("X2 outp inp xp", "X2 outp inp xq"))
    with pytest.raises(MeasureError, match="M1"):
        linearity.devices(netlist, {"biquad_n"})


def test_command_without_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 1


def test_deck_of_one_run_holds_that_run_alone():
    print("linearity: deck of the 150 MHz tone alone")
    text = linearity.deck("header.spice", "cells.spice", 11, VECTORS, runs={"tone_150"}, rest=False)
    assert text.count("\ntran ") == 1 and "wrdata tone_150.txt" in text
    assert "\nop\n" not in text
