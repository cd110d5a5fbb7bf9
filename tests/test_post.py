"""Bench post-processing on written waveforms"""

import numpy as np
import pytest

from etaq import post


def write_wave(path, time, plus, minus, source):
    rows = np.column_stack([time, 0.3 + plus, 0.3 + minus, 0.8 + source / 2, 0.8 - source / 2])
    header = " time v(outp) v(outn) v(dacp) v(dacn)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_thd_from_written_wave(tmp_path):
    time = np.linspace(0, 300e-9, 30001)
    fundamental = 0.1 * np.sin(2 * np.pi * 10e6 * time)
    second = 0.001 * np.sin(2 * np.pi * 20e6 * time)
    write_wave(tmp_path / "thd_wave.txt", time, (fundamental + second) / 2, -(fundamental - second) / 2, 2 * fundamental)
    # The even harmonic is common to both sides, so the differential output holds none
    assert post.thd(tmp_path, 10e6, 100e-9, 300e-9)["thd_db"] < -90
    write_wave(tmp_path / "thd_wave.txt", time, (fundamental + second) / 2, -(fundamental + second) / 2, 2 * fundamental)
    assert post.thd(tmp_path, 10e6, 100e-9, 300e-9)["thd_db"] == pytest.approx(-40, abs=0.01)


def test_dac_figures(tmp_path):
    time = np.linspace(0, 186.67e-9, 40001)
    for name, tone in (("dac_band_edge.txt", 150e6), ("dac_passband.txt", 37.5e6)):
        source = 0.15 * np.sin(2 * np.pi * tone * time) + 0.0375 * np.sin(2 * np.pi * 600e6 * time)
        output = 0.1 * np.sin(2 * np.pi * tone * time) + 0.0001 * np.sin(2 * np.pi * 600e6 * time)
        write_wave(tmp_path / name, time, output / 2, -output / 2, source)
    figures = post.dac(tmp_path, 80e-9, 80e-9 + 16 / 150e6)
    assert figures["tone_gain_db"] == pytest.approx(20 * np.log10(0.1 / 0.15), abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(20 * np.log10(0.1 / 0.15) - 20 * np.log10(0.0001 / 0.0375), abs=0.05)


def test_missing_wave_fails(tmp_path, capsys):
    assert post.main(["thd", "--folder", str(tmp_path), "--start", "100e-9", "--stop", "300e-9"]) == 1
    assert "missing" in capsys.readouterr().err


def test_loop_figures(tmp_path):
    frequency = np.logspace(5, 10, 501)
    s = 2j * np.pi * frequency
    for name in ("n", "p"):
        forward, admittance_x, admittance_y = -2e-3, 2e-5 + s * 1e-12, s * 0.5e-12
        total = admittance_x + admittance_y - forward
        runs = {"voltage": ((admittance_y - forward) / total, None), "current": (1 / total, None)}
        runs["voltage"] = (runs["voltage"][0], admittance_y * runs["voltage"][0] - admittance_y)
        runs["current"] = (runs["current"][0], admittance_y * runs["current"][0])
        for kind, (voltage, current) in runs.items():
            columns = [frequency, voltage.real, voltage.imag, current.real, current.imag]
            text = f" frequency v(x{name}) v(x{name}) i(vprobe_{name}) i(vprobe_{name})\n"
            text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
            (tmp_path / f"loop_{name}_{kind}.txt").write_text(text + "\n")
    figures = post.loop(tmp_path)

    # One pole at 2e-5 / 1.5e-12 with a DC loop gain of 100 gives 90 degrees
    assert figures["pm_n_deg"] == pytest.approx(90, abs=1)
    assert figures["loop_gain_n_10mhz_db"] == pytest.approx(20 * np.log10(2e-3 / abs(2e-5 + 2j * np.pi * 10e6 * 1.5e-12)), abs=0.05)
