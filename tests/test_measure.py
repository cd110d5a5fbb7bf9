"""Known answers for the measurement code"""

import numpy as np
import pytest

from etaq import measure


def sine_sum(time, parts):
    return sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in parts)


@pytest.fixture
def time():
    return np.linspace(0, 400e-9, 20001)


def test_tone_amplitude(time):
    wave = sine_sum(time, [(10e6, 0.3), (30e6, 0.01)])
    assert abs(measure.tone(time, wave, 10e6, 100e-9, 300e-9)) == pytest.approx(0.3, rel=1e-4)
    assert abs(measure.tone(time, wave, 30e6, 100e-9, 300e-9)) == pytest.approx(0.01, rel=1e-3)


def test_thd_known_harmonics(time):
    wave = sine_sum(time, [(10e6, 1.0), (20e6, 0.01), (30e6, 10**-2.5)])
    expected = 10 * np.log10(1e-4 + 1e-5)
    assert measure.thd_db(time, wave, 10e6, 100e-9, 300e-9) == pytest.approx(expected, abs=0.01)


def test_thd_of_clean_sine_is_very_low(time):
    wave = sine_sum(time, [(10e6, 0.15)])
    assert measure.thd_db(time, wave, 10e6, 100e-9, 300e-9) < -100


def test_thd_needs_whole_periods(time):
    wave = sine_sum(time, [(10e6, 1.0)])
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, wave, 10e6, 100e-9, 275e-9)


def test_gain_sign_and_order(time):
    source = sine_sum(time, [(37.5e6, 0.15)])
    output = 0.5 * source
    assert measure.gain_db(time, source, output, 37.5e6, 0, 320e-9) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.gain_db(time, output, source, 37.5e6, 0, 320e-9) == pytest.approx(6.0206, abs=1e-3)


def test_image_rejection_is_referred_to_the_source(time):
    source = sine_sum(time, [(150e6, 1.0), (600e6, 0.25)])
    output = sine_sum(time, [(150e6, 0.7), (600e6, 0.007)])
    expected = 20 * np.log10(0.7 / 1.0) - 20 * np.log10(0.007 / 0.25)
    assert measure.image_rejection_db(time, source, output, 150e6, 600e6, 0, 400e-9) == pytest.approx(expected, abs=0.01)
    assert measure.image_rejection_db(time, output, source, 150e6, 600e6, 0, 400e-9) == pytest.approx(-expected, abs=0.01)


def test_spectrum_bins(time):
    wave = 0.05 + sine_sum(time, [(10e6, 0.3), (30e6, 0.01)])
    frequency, amplitude = measure.spectrum(time, wave, 100e-9, 300e-9, points=4096)
    assert frequency[1] == pytest.approx(5e6) and len(frequency) == 2049
    assert amplitude[0] == pytest.approx(0.05, rel=1e-4)
    assert amplitude[2] == pytest.approx(0.3, rel=1e-4)
    assert amplitude[6] == pytest.approx(0.01, rel=1e-3)
    assert amplitude[6] == pytest.approx(abs(measure.tone(time, wave, 30e6, 100e-9, 300e-9)), rel=1e-6)
    assert max(amplitude[3], amplitude[4]) < 1e-5


def test_spectrum_window_outside_the_run(time):
    with pytest.raises(measure.MeasureError):
        measure.spectrum(time, np.sin(time), 300e-9, 500e-9)


def test_window_outside_the_run(time):
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.zeros_like(time), 10e6, 300e-9, 500e-9)


def test_garbled_waveform_fails(time):
    wave = sine_sum(time, [(10e6, 1.0)])
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, wave, 10e6, 100e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time[:-1], wave, 10e6, 100e-9, 300e-9)


def butterworth(frequency, corner, order):
    poles = [np.exp(1j * np.pi * (2 * k + order + 1) / (2 * order)) for k in range(order)]
    s = 1j * frequency / corner
    return 0.8 / np.prod([s - pole for pole in poles], axis=0) * np.prod([-pole for pole in poles])


def test_bandwidth_and_attenuation_of_butterworth():
    frequency = np.logspace(6, np.log10(3e9), 801)
    response = butterworth(frequency, 150e6, 4)
    assert measure.bandwidth_hz(frequency, response) == pytest.approx(150e6, rel=2e-3)
    assert measure.attenuation_db(frequency, response) == pytest.approx(10 * np.log10(1 + 4.0**8), abs=0.05)


def test_bandwidth_of_first_order():
    frequency = np.logspace(6, 10, 801)
    response = 1 / (1 + 1j * frequency / 100e6)
    # The reference at 10 MHz already sits 0.04 dB down
    assert measure.bandwidth_hz(frequency, response) == pytest.approx(100e6 * np.sqrt(1.02), rel=2e-3)


def test_bandwidth_outside_sweep_fails():
    frequency = np.logspace(6, 8, 201)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 1e9))


def test_best_code_in_both_orders():
    assert measure.best_code({0: 180e6, 1: 153e6, 2: 149e6}) == 2
    assert measure.best_code({0: 149e6, 1: 153e6, 2: 180e6}) == 0
    assert measure.best_code({2: 149e6, 1: 153e6, 0: 180e6}) == 2
    assert measure.best_code({5: 153e6, 6: 147e6}) == 5
    with pytest.raises(measure.MeasureError):
        measure.best_code({})


def probe_runs(forward, reverse, admittance_x, admittance_y):
    """Tian's two runs on a loop whose x side sees -Yx vx + G vy and whose y side sees -Yy vy + H vx."""
    total = admittance_x + admittance_y - forward - reverse
    v1 = (admittance_y - forward) / total
    i1 = (admittance_y - reverse) * v1 - admittance_y
    v2 = 1 / total
    i2 = (admittance_y - reverse) * v2
    return (v1, i1), (v2, i2)


def test_tian_loop_gain_matches_the_loaded_loop():
    frequency = np.logspace(5, 10, 11)
    s = 2j * np.pi * frequency
    forward = -2e-3 + 0 * s
    admittance_x, admittance_y = 1e-5 + s * 1e-13, s * 2e-13
    gain = measure.tian_loop_gain(*probe_runs(forward, 0 * s, admittance_x, admittance_y))
    np.testing.assert_allclose(gain, -forward / (admittance_x + admittance_y), rtol=1e-9)
    assert gain[0].real > 0


def test_tian_loop_gain_with_reverse_transfer():
    s = 2j * np.pi * np.logspace(5, 10, 11)
    forward, reverse = -2e-3 + 0 * s, 1e-5 + s * 1e-14
    admittance_x, admittance_y = 1e-5 + s * 1e-13, s * 2e-13
    gain = measure.tian_loop_gain(*probe_runs(forward, reverse, admittance_x, admittance_y))
    np.testing.assert_allclose(gain, -(forward + reverse) / (admittance_x + admittance_y), rtol=1e-9)


def test_phase_margin_of_integrator_and_two_pole_loop():
    frequency = np.logspace(5, 11, 6001)
    unity = 100e6
    integrator = unity / (1j * frequency)
    assert measure.phase_margin_deg(frequency, integrator) == pytest.approx(90, abs=0.05)
    two_pole = integrator / (1 + 1j * frequency / unity)
    assert measure.phase_margin_deg(frequency, two_pole) == pytest.approx(180 - 90 - np.degrees(np.arctan(0.78615)), abs=0.05)


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.5])
    early_good = magnitude * np.exp(1j * np.radians([-100, -100, -150, -150, -150]))
    early_bad = magnitude * np.exp(1j * np.radians([-150, -150, -100, -100, -100]))
    assert measure.phase_margin_deg(frequency, early_good) == pytest.approx(30)
    assert measure.phase_margin_deg(frequency, early_bad) == pytest.approx(30)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, 0.5 / (1 + 1j * frequency / 1e7))


# Peaking

def biquad(frequency, f0, q):
    s = 1j * frequency / f0
    return 1 / (1 + s / q + s**2)


def test_peaking_of_a_biquad_with_q_of_one():
    # Q = 1 peaks at 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 1.249 dB; at f0 = 1 GHz the 10 MHz gain is the DC gain
    frequency = np.logspace(6, np.log10(3e9), 3001)
    assert measure.peaking_db(frequency, biquad(frequency, 1e9, 1.0)) == pytest.approx(1.249, abs=0.005)


def test_peaking_grows_with_q():
    frequency = np.logspace(6, np.log10(3e9), 3001)
    expected = 20 * np.log10(2 / np.sqrt(1 - 1 / 16))
    assert measure.peaking_db(frequency, biquad(frequency, 500e6, 2.0)) == pytest.approx(expected, abs=0.01)


def test_monotonic_and_flat_responses_do_not_peak():
    frequency = np.logspace(6, np.log10(3e9), 801)
    assert measure.peaking_db(frequency, butterworth(frequency, 150e6, 4)) == pytest.approx(0.0, abs=1e-9)
    assert measure.peaking_db(frequency, biquad(frequency, 150e6, 0.5)) == pytest.approx(0.0, abs=1e-9)
    assert measure.peaking_db(frequency, 0.8 + 0 * frequency) == pytest.approx(0.0, abs=1e-9)


def test_peaking_counts_only_the_band_above_the_reference():
    # A bump below 10 MHz and none above it
    frequency = np.logspace(6, np.log10(3e9), 801)
    response = butterworth(frequency, 150e6, 4) * np.where(frequency < 5e6, 1.5, 1.0)
    assert measure.peaking_db(frequency, response) == pytest.approx(0.0, abs=1e-9)


def test_garbled_response_fails():
    frequency = np.logspace(6, np.log10(3e9), 801)
    response = biquad(frequency, 1e9, 1.0)
    response[300] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(frequency, response)
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(frequency[:-1], biquad(frequency, 1e9, 1.0))
    with pytest.raises(measure.MeasureError):
        measure.peaking_db([], [])


# Two tones

@pytest.fixture
def two_tone_time():
    return np.linspace(0, 281e-9, 28101)


def test_im3_of_a_known_cubic(two_tone_time):
    # y = x + a x^3 with two tones of amplitude A: each product is 3/4 a A^3 and each tone A + 9/4 a A^3
    a, amplitude = -0.5, 0.15
    x = sine_sum(two_tone_time, [(130e6, amplitude), (140e6, amplitude)])
    y = x + a * x**3
    expected = 20 * np.log10(0.75 * abs(a) * amplitude**2 / (1 + 2.25 * a * amplitude**2))
    assert expected == pytest.approx(-41.25, abs=0.01)
    assert measure.im3_dbc(two_tone_time, y, 130e6, 140e6, 80e-9, 280e-9) == pytest.approx(expected, abs=0.1)
    assert measure.im3_dbc(two_tone_time, y, 140e6, 130e6, 80e-9, 280e-9) == pytest.approx(expected, abs=0.1)


def test_im3_takes_the_worse_product_in_both_orders(two_tone_time):
    tones = [(50e6, 0.1), (60e6, 0.1)]
    low = sine_sum(two_tone_time, tones + [(40e6, 1e-3), (70e6, 1e-4)])
    high = sine_sum(two_tone_time, tones + [(40e6, 1e-4), (70e6, 1e-3)])
    for wave in (low, high):
        assert measure.im3_dbc(two_tone_time, wave, 50e6, 60e6, 80e-9, 280e-9) == pytest.approx(-40.0, abs=0.01)


def test_im3_is_referred_to_the_weaker_tone(two_tone_time):
    product = [(120e6, 1e-3)]
    first_weak = sine_sum(two_tone_time, [(130e6, 0.05), (140e6, 0.1)] + product)
    second_weak = sine_sum(two_tone_time, [(130e6, 0.1), (140e6, 0.05)] + product)
    expected = 20 * np.log10(1e-3 / 0.05)
    assert measure.im3_dbc(two_tone_time, first_weak, 130e6, 140e6, 80e-9, 280e-9) == pytest.approx(expected, abs=0.01)
    assert measure.im3_dbc(two_tone_time, second_weak, 130e6, 140e6, 80e-9, 280e-9) == pytest.approx(expected, abs=0.01)


def test_im3_needs_whole_periods_and_both_tones(two_tone_time):
    wave = sine_sum(two_tone_time, [(130e6, 0.1), (140e6, 0.1)])
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(two_tone_time, wave, 130e6, 142e6, 80e-9, 280e-9)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(two_tone_time, wave, 130e6, 130e6, 80e-9, 280e-9)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(two_tone_time, 0 * wave, 130e6, 140e6, 80e-9, 280e-9)
    garbled = wave.copy()
    garbled[5000] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(two_tone_time, garbled, 130e6, 140e6, 80e-9, 280e-9)


def test_compression_sign():
    assert measure.compression_db(-2.0, -3.0) == pytest.approx(1.0)
    assert measure.compression_db(-3.0, -2.0) == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_db(-2.0, float("nan"))


def test_swing_over_rest(two_tone_time):
    current = 1e-4 + 5e-5 * np.sin(2 * np.pi * 130e6 * two_tone_time)
    assert measure.swing(two_tone_time, current, 1e-4, 80e-9, 280e-9) == pytest.approx(0.5, rel=1e-3)
    assert measure.swing(two_tone_time, -current, -1e-4, 80e-9, 280e-9) == pytest.approx(0.5, rel=1e-3)

    # A spike before the window does not count, one inside it does
    current[1000] = 1e-3
    assert measure.swing(two_tone_time, current, 1e-4, 80e-9, 280e-9) == pytest.approx(0.5, rel=1e-3)
    current[20000] = 1e-3
    assert measure.swing(two_tone_time, current, 1e-4, 80e-9, 280e-9) == pytest.approx(9.0, rel=1e-6)


def test_swing_needs_a_rest_current_and_the_window(two_tone_time):
    current = 1e-4 + 0 * two_tone_time
    with pytest.raises(measure.MeasureError):
        measure.swing(two_tone_time, current, 0.0, 80e-9, 280e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing(two_tone_time, current, 1e-4, 80e-9, 300e-9)


# Mode changes

@pytest.fixture
def wake_time():
    return np.linspace(0, 2e-6, 4001)


def first_order(time, start, final, tau, initial=0.0):
    """A first-order step from initial to final that begins at start."""
    return np.where(time < start, initial, final + (initial - final) * np.exp(-np.clip(time - start, 0, None) / tau))


def test_falling_edge_of_a_ramp(wake_time):
    pd = np.interp(wake_time, [0, 100e-9, 110e-9, 2e-6], [1.2, 1.2, 0, 0])
    assert measure.falling_edge(wake_time, pd) == pytest.approx(105e-9, abs=1e-12)


def test_falling_edge_needs_a_fall(wake_time):
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(wake_time, np.full_like(wake_time, 1.2))
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(wake_time, np.zeros_like(wake_time))


def test_settling_time_of_a_first_order_step(wake_time):
    # Within 1 mV of a 100 mV step after tau ln(100), measured from the step
    wave = first_order(wake_time, 100e-9, 0.1, 50e-9)
    time, final = measure.settling_time(wake_time, wave, 1e-3, 100e-9, 300e-9)
    assert time == pytest.approx(50e-9 * np.log(100), rel=0.01)
    assert final == pytest.approx(0.1, abs=1e-6)


def test_settling_time_of_a_falling_step(wake_time):
    # A step down settles as a step up does, and its settled value keeps its sign
    wave = first_order(wake_time, 100e-9, -0.1, 50e-9, initial=0.2)
    time, final = measure.settling_time(wake_time, wave, 1e-3, 100e-9, 300e-9)
    assert time == pytest.approx(50e-9 * np.log(300), rel=0.01)
    assert final == pytest.approx(-0.1, abs=1e-6)


def test_settling_time_counts_a_late_excursion(wake_time):
    wave = first_order(wake_time, 100e-9, 0.1, 20e-9)
    wave[(wake_time > 900e-9) & (wake_time < 950e-9)] += 5e-3
    assert measure.settling_time(wake_time, wave, 1e-3, 100e-9, 300e-9)[0] == pytest.approx(850e-9, abs=1e-9)


def test_settling_time_needs_a_change_and_an_end(wake_time):
    with pytest.raises(measure.MeasureError, match="no change"):
        measure.settling_time(wake_time, np.full_like(wake_time, 0.1), 1e-3, 100e-9, 300e-9)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settling_time(wake_time, first_order(wake_time, 100e-9, 0.1, 1e-6), 1e-3, 100e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(wake_time, first_order(wake_time, 100e-9, 0.1, 50e-9), 1e-3, 100e-9, 2e-6)
    garbled = first_order(wake_time, 100e-9, 0.1, 50e-9)
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settling_time(wake_time, garbled, 1e-3, 100e-9, 300e-9)
