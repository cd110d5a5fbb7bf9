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


def write_loop(folder, name, code, frequency, second_pole=None):
    """Tian's two runs of a loop with a DC gain of 100, a pole at 2e-5 / 1.5e-12 and an optional second pole
    in its forward path, as ngspice writes them for one code."""
    s = 2j * np.pi * frequency
    forward = -2e-3 if second_pole is None else -2e-3 / (1 + s / second_pole)
    admittance_x, admittance_y = 2e-5 + s * 1e-12, s * 0.5e-12
    total = admittance_x + admittance_y - forward
    voltage = (admittance_y - forward) / total
    runs = {"voltage": (voltage, admittance_y * voltage - admittance_y), "current": (1 / total, admittance_y / total)}
    for kind, (node, current) in runs.items():
        columns = [frequency, node.real, node.imag, current.real, current.imag]
        text = f" frequency v(x{name}) v(x{name}) i(vprobe_{name}) i(vprobe_{name})\n"
        text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
        (folder / f"loop_{name}_{kind}_{code}.txt").write_text(text + "\n")


def two_pole_margin(second_pole):
    """Phase margin of 2e-3 / ((2e-5 + s 1.5e-12) (1 + s / second_pole)) from its closed form."""
    omega = np.logspace(6, 12, 600001)
    gain = 2e-3 / ((2e-5 + 1j * omega * 1.5e-12) * (1 + 1j * omega / second_pole))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))


def test_loop_figures(tmp_path):
    frequency = np.logspace(5, 10, 501)
    for name in ("n", "p"):
        for code in range(16):
            write_loop(tmp_path, name, code, frequency)
    figures = post.loop(tmp_path)

    # One pole at 2e-5 / 1.5e-12 with a DC loop gain of 100 gives 90 degrees
    assert figures["pm_n_deg"] == pytest.approx(90, abs=1)
    assert figures["pm_n_default_deg"] == pytest.approx(90, abs=1)
    assert figures["loop_gain_n_10mhz_db"] == pytest.approx(20 * np.log10(2e-3 / abs(2e-5 + 2j * np.pi * 10e6 * 1.5e-12)), abs=0.05)


def test_loop_takes_the_least_margin_over_the_codes_in_both_orders(tmp_path):
    frequency = np.logspace(5, 11, 1201)
    # A second pole at the crossing takes 45 degrees off, one four times higher about 18
    low, high = 9.4e8, 3.76e9
    assert two_pole_margin(low) == pytest.approx(45, abs=1)
    for worst, other in ((3, 12), (12, 3)):
        for code in range(16):
            write_loop(tmp_path, "n", code, frequency)
            pole = low if code == worst else high if code == other else None
            write_loop(tmp_path, "p", code, frequency, pole)
        figures = post.loop(tmp_path)
        assert figures["pm_p_deg"] == pytest.approx(two_pole_margin(low), abs=0.5)
        assert figures["pm_p_code"] == worst
        assert figures["pm_p_default_deg"] == pytest.approx(90, abs=1)
        assert figures["pm_n_deg"] == pytest.approx(90, abs=1)


def test_loop_needs_every_code(tmp_path, capsys):
    frequency = np.logspace(5, 10, 501)
    for name in ("n", "p"):
        for code in range(16):
            write_loop(tmp_path, name, code, frequency)
    (tmp_path / "loop_p_current_15.txt").unlink()
    assert post.main(["loop", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "loop_p_current_15.txt").write_text(" frequency v(xp) v(xp)\n1e5 0.1 0.2\n")
    assert post.main(["loop", "--folder", str(tmp_path)]) == 1


def write_wake(path, time, plus, minus, pd, lines=None):
    lines = lines if lines is not None else (np.minimum(time / 200e-9, 1) * 0.4, 1.2 - np.minimum(time / 200e-9, 1) * 0.6)
    rows = np.column_stack([time, plus, minus, pd, *lines])
    header = " time v(outp) v(outn) v(pd) v(xdut.vbn) v(xdut.vbp)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def steps(time, diff_tau, common_tau, release=100e-9):
    """Outputs that wake from vss to 0.3 V common mode and 0.1 V differential."""
    rise = lambda tau: np.where(time < release, 0.0, 1 - np.exp(-np.clip(time - release, 0, None) / tau))
    common, diff = 0.3 * rise(common_tau), 0.1 * rise(diff_tau)
    pd = np.interp(time, [0, release - 0.5e-9, release + 0.5e-9, time[-1]], [1.2, 1.2, 0, 0])
    return common + diff / 2, common - diff / 2, pd


def test_wake_takes_the_slower_output_in_both_orders(tmp_path):
    time = np.linspace(0, 2.1e-6, 4201)
    # The differential output settles to 1 mV in tau ln(100), the common mode to 10 mV in tau ln(30)
    for diff_tau, common_tau in ((60e-9, 30e-9), (30e-9, 60e-9)):
        write_wake(tmp_path / "wake_wave.txt", time, *steps(time, diff_tau, common_tau))
        figures = post.wake(tmp_path, 300e-9)
        expected = max(diff_tau * np.log(100), common_tau * np.log(30)) * 1e9
        assert figures["wake_ns"] == pytest.approx(expected, rel=0.01)
        assert figures["wake_diff_ns"] == pytest.approx(diff_tau * np.log(100) * 1e9, rel=0.01)
        assert figures["wake_cm_ns"] == pytest.approx(common_tau * np.log(30) * 1e9, rel=0.01)
        assert figures["settled_diff_mv"] == pytest.approx(100, abs=0.01)
        assert figures["settled_cm_v"] == pytest.approx(0.3, abs=1e-5)
        # The lines ramp for 200 ns from a release at 100 ns, and come within 1% 2 ns before the ramp's end
        assert figures["vbn_ns"] == pytest.approx(98, abs=0.5)


def test_wake_of_a_swapped_output_keeps_its_sign(tmp_path):
    time = np.linspace(0, 2.1e-6, 4201)
    plus, minus, pd = steps(time, 60e-9, 30e-9)
    write_wake(tmp_path / "wake_wave.txt", time, minus, plus, pd)
    assert post.wake(tmp_path, 300e-9)["settled_diff_mv"] == pytest.approx(-100, abs=0.01)


def test_wake_needs_a_release_and_its_waves(tmp_path, capsys):
    time = np.linspace(0, 2.1e-6, 4201)
    plus, minus, _ = steps(time, 60e-9, 30e-9)
    write_wake(tmp_path / "wake_wave.txt", time, plus, minus, np.full_like(time, 1.2))
    assert post.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "never falls" in capsys.readouterr().err
    (tmp_path / "wake_wave.txt").write_text(" time v(outp) v(outn) v(pd)\n0 0.1 0.1 1.2\n1e-9 0.1 nan 1.2\n")
    assert post.main(["wake", "--folder", str(tmp_path)]) == 1
    (tmp_path / "wake_wave.txt").unlink()
    assert post.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
