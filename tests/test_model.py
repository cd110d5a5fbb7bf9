"""Known answers for the model: nodal equations, closed form, agreement, parameter files and the yield draws"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from etaq import measure
from model import bench, nodal, params, yield_estimate
from model.params import ModelError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import make_banks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# The typical corner's parameter file, written by the model bench and copied here unchanged
FIXTURE = CASES / "model_typical.json"


@pytest.fixture(scope="module")
def typical():
    return params.load(FIXTURE)


# Closed form against the nodal equations (DR2)

def test_ssf_follows_gm_relation_not_capacitor_ratio():
    # gm1 = 2 mS, gm2 = 1 mS, C1 = 2 pF, C2 = 1 pF: omega0 = sqrt(2e-6 / 2e-24) = 1e9 rad/s,
    # Q = sqrt(gm1 C1 / (gm2 C2)) = 2, while the specification's 0.5 sqrt(C1/C2) gives 0.707
    gm1, gm2, c1, c2 = 2e-3, 1e-3, 2e-12, 1e-12
    frequency = np.logspace(6, 10, 400)
    fitted = nodal.fit_biquad(frequency, nodal.ideal_ssf(gm1, 0.0, gm2, c1, c2, frequency))
    closed = nodal.biquad_figures(gm1, gm2, c1, c2)
    assert closed["omega0"] == pytest.approx(1e9, rel=1e-9)
    assert closed["q"] == pytest.approx(2.0, rel=1e-9)
    assert closed["q_spec"] == pytest.approx(0.5 * math.sqrt(2), rel=1e-9)
    assert fitted["omega0"] == pytest.approx(1e9, rel=0.01)
    assert fitted["q"] == pytest.approx(2.0, rel=0.01)
    assert fitted["gain"] == pytest.approx(1.0, rel=0.01)


def test_ssf_q_moves_with_gm_ratio():
    # Doubling gm1 with C1 and C2 held raises Q by sqrt(2) and omega0 by sqrt(2); a factor of 2 would fail
    frequency = np.logspace(6, 10, 400)
    base = nodal.fit_biquad(frequency, nodal.ideal_ssf(1e-3, 0.0, 1e-3, 1e-12, 1e-12, frequency))
    double = nodal.fit_biquad(frequency, nodal.ideal_ssf(2e-3, 0.0, 1e-3, 1e-12, 1e-12, frequency))
    assert base["q"] == pytest.approx(1.0, rel=0.01)
    assert double["q"] / base["q"] == pytest.approx(math.sqrt(2), rel=0.01)
    assert double["omega0"] / base["omega0"] == pytest.approx(math.sqrt(2), rel=0.01)


def test_body_effect_adds_to_follower_gm():
    # A follower with its body on ground: gm1' = gm1 + gmb = 2 mS, so Q = 2 and the DC gain is gm1 / gm1' = 0.75
    frequency = np.logspace(6, 10, 400)
    fitted = nodal.fit_biquad(frequency, nodal.ideal_ssf(1.5e-3, 0.5e-3, 1e-3, 2e-12, 1e-12, frequency))
    assert fitted["q"] == pytest.approx(2.0, rel=0.01)
    assert fitted["gain"] == pytest.approx(0.75, rel=0.01)


def test_fit_refuses_a_high_pass():
    frequency = np.logspace(6, 10, 100)
    s = 2j * np.pi * frequency
    with pytest.raises(ModelError):
        nodal.fit_biquad(frequency, s / (s + 1e9))


# Nodal solution

def two_pole(frequency, pole_hz):
    """Two equal real poles, buffered by an ideal transconductor: 1 / (1 + s/p)^2."""
    network = nodal.Network(2 * np.pi * frequency, nodes=("in", "a", "b"))
    conductance, capacitance = 1e-3, 1e-3 / (2 * np.pi * pole_hz)
    network.conductance("in", None, 1.0)
    for node in ("a", "b"):
        network.conductance(node, None, conductance)
        network.capacitor(node, None, capacitance)
    network.mosfet(nodal.ideal_device(conductance), "a", "in", None, None)
    network.mosfet(nodal.ideal_device(conductance), "b", "a", None, None)
    nodes = network.solve({"in": 1.0})
    return nodes["b"] / nodes["in"]


def test_two_pole_bandwidth():
    # Two equal poles at 1 GHz: |H| = 1/2 at f = p sqrt(sqrt(2) - 1) = 643.6 MHz
    frequency = nodal.sweep()
    transfer = two_pole(frequency, 1e9)
    assert abs(transfer[0]) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(transfer[0]) == pytest.approx(0.0, abs=0.02)
    from etaq import measure
    assert measure.bandwidth_hz(frequency, transfer) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=0.002)


def test_singular_network_fails():
    network = nodal.Network(2 * np.pi * np.array([1e6]), nodes=("in", "floating"))
    network.conductance("in", None, 1.0)
    with pytest.raises(ModelError):
        network.solve({"in": 1.0})


def test_channel_at_typical_matches_its_run(typical):
    # The fixture is a typical run's parameter file; that run printed bw_code8_mhz = 146.21 and gain_db = -2.364
    found = nodal.responses(typical)
    results, widths = nodal.figures(found)
    assert results["bw_code8_mhz"] == pytest.approx(146.21, rel=0.002)
    assert results["gain_db"] == pytest.approx(-2.364, abs=0.01)
    assert all(widths[code] > widths[code + 1] for code in range(15))


def test_wrong_code_fails(typical):
    with pytest.raises(ModelError):
        nodal.response(typical, 16, [1e6])


# Agreement and ripple

def test_bw_error_takes_the_worst_in_both_orders():
    model = {0: 110e6, 1: 200e6, 2: 100e6}
    transistors = {0: 100e6, 1: 200e6, 2: 105e6}
    assert nodal.bw_error_pct(model, transistors) == pytest.approx(10.0)
    swapped = {0: 100e6, 1: 200e6, 2: 110e6}, {0: 105e6, 1: 200e6, 2: 100e6}
    assert nodal.bw_error_pct(*swapped) == pytest.approx(10.0)
    reversed_order = {code: model[code] for code in (2, 1, 0)}
    assert nodal.bw_error_pct(reversed_order, transistors) == pytest.approx(10.0)


def test_bw_error_sign_does_not_matter():
    assert nodal.bw_error_pct({0: 90e6}, {0: 100e6}) == pytest.approx(10.0)
    assert nodal.bw_error_pct({0: 110e6}, {0: 100e6}) == pytest.approx(10.0)


def test_bw_error_needs_the_same_codes():
    with pytest.raises(ModelError):
        nodal.bw_error_pct({0: 1e8, 1: 1e8}, {0: 1e8})
    with pytest.raises(ModelError):
        nodal.bw_error_pct({0: float("nan")}, {0: 1e8})


def test_ripple_of_a_peaked_biquad():
    # Q = 2 peaks at 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 6.30 dB above the DC gain, and the 10 MHz
    # reference already stands 0.076 dB above DC, so the peaking over the reference is 6.225 dB
    frequency = np.logspace(6, 9.5, 20000)
    s = 2j * np.pi * frequency
    omega0 = 2 * np.pi * 100e6
    transfer = 1 / (1 + s / (omega0 * 2) + (s / omega0) ** 2)
    reference = 1 / abs(1 - 0.01 + 0.1j / 2)
    peaking, droop = nodal.ripple_db(frequency, transfer)
    assert peaking == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16) / reference), abs=0.005)
    # The droop counts the band below the reference too: DC stands 0.076 dB under the 10 MHz gain
    assert droop == pytest.approx(20 * math.log10(reference), abs=0.005)


# Parameter files

def test_parameter_file_round_trip(typical, tmp_path):
    params.save(typical, tmp_path / "model.json")
    assert params.load(tmp_path / "model.json") == typical


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        params.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(FIXTURE.read_text()[:500])
    with pytest.raises(ModelError, match="not JSON"):
        params.load(path)


@pytest.mark.parametrize("damage", ["no_device", "string_gm", "nan_gm", "short_bank"])
def test_damaged_parameter_file_fails(damage, tmp_path):
    data = json.loads(FIXTURE.read_text())
    if damage == "no_device":
        del data["devices"]["m2p"]
    elif damage == "string_gm":
        data["devices"]["m1n"]["gm"] = "1.6m"
    elif damage == "nan_gm":
        data["devices"]["m1n"]["gm"] = float("nan")
    else:
        data["banks"]["n"]["c1"].pop()
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        params.load(path)


# Simulator output

def test_printed_values():
    text = "m1n_gm = 1.602678e-03\nz_xx_code3 = 2.5e+02,-1.5e+03\nNo. of Data Rows : 1\nlevel_x = -4.2e-01\n"
    values = bench.printed(text)
    assert values["m1n_gm"] == pytest.approx(1.602678e-3)
    assert values["z_xx_code3"] == complex(250, -1500)
    assert values["level_x"] == pytest.approx(-0.42)
    assert bench.value(values, "z_xx_code3", complex) == complex(250, -1500)
    with pytest.raises(ModelError):
        bench.value(values, "m2n_gm")
    with pytest.raises(ModelError):
        bench.value(values, "z_xx_code3")


def test_pi_branches_of_a_known_network():
    # 1 pF across, 2 pF from a and 3 pF from b to ground, at 1 GHz
    omega = 2 * np.pi * 1e9
    across, left, right = 1e-12, 2e-12, 3e-12
    matrix = 1j * omega * np.array([[across + left, -across], [-across, across + right]])
    found = bench.pi_branches(matrix, omega, ("across", "left", "right"))
    assert found["across"]["c"] == pytest.approx(1e-12)
    assert found["left"]["c"] == pytest.approx(2e-12)
    assert found["right"]["c"] == pytest.approx(3e-12)


def test_bank_units_read_from_the_netlist():
    # The bank file holds what its table in spice/make_banks.py says
    text = (Path(__file__).resolve().parent.parent / "spice" / "bank_p_c2.spice").read_text()
    table = make_banks.BANKS["bank_p_c2"]
    units, name = bench.bank_units(text, "bank_p_c2")
    assert units == {"fixed": table["fixed"], "per_lsb": table["lsb"], "area_um2": pytest.approx(table["unit"] ** 2)}
    assert name.startswith("xcf")


def test_bench_without_its_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1


# Yield

KIT = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("pmos", "delvto"): 0.0022,
       ("pmos", "factuo"): 0.0033, "mim": 0.01}


def test_kit_coefficients_read(tmp_path):
    folder = tmp_path / yield_estimate.MODELS
    folder.mkdir(parents=True)
    (folder / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n.param sg13g2_lv_pmos_factuo_mm = 0.0033\n")
    (folder / "capacitors_mod_mismatch.lib").write_text(".param cap_carea_mm = agauss(1, 0.01, 1)\n")
    assert yield_estimate.kit_coefficients(tmp_path) == KIT


def test_kit_coefficients_missing_fail(tmp_path):
    with pytest.raises(ModelError):
        yield_estimate.kit_coefficients(tmp_path)
    with pytest.raises(ModelError):
        yield_estimate.kit_coefficients(None)
    folder = tmp_path / yield_estimate.MODELS
    folder.mkdir(parents=True)
    (folder / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    (folder / "capacitors_mod_mismatch.lib").write_text(".param cap_carea_mm = agauss(1, 0.01, 1)\n")
    with pytest.raises(ModelError):
        yield_estimate.kit_coefficients(tmp_path)


def test_sigma_scales_with_area(typical):
    # A device of w l m = 1 um2 takes the coefficient itself; four times the area halves it
    model = copy.deepcopy(typical)
    model["devices"]["m1n"].update(w=1e-6, l=1e-6, mult=1.0)
    model["devices"]["m2n"].update(w=2e-6, l=2e-6, mult=1.0)
    found = yield_estimate.sigmas(model, KIT)
    assert found["m1n"] == pytest.approx((0.0039, 0.005))
    assert found["m2n"] == pytest.approx((0.00195, 0.0025))


def test_bank_draw_spread():
    # 16 fixed units of 4 um2 at 1 % per um: one sigma of the fixed part is 0.5 % sqrt(16) of a unit = 2 % of a unit
    units = {"fixed": 16, "per_lsb": 1, "area_um2": 4.0, "unit_f": 1.0}
    changes = yield_estimate.draw_bank(np.random.default_rng(3), units, 0.01, 20000)
    assert np.std(changes[0]) == pytest.approx(0.02, rel=0.03)
    # Code 15 adds 15 more units: sqrt(31) units of 0.5 %
    assert np.std(changes[15]) == pytest.approx(0.005 * math.sqrt(31), rel=0.03)


def test_current_mirror_sign(typical):
    # A stronger M3n (current factor up 1 %) pushes more current into M1n, and a higher M3n threshold less
    zero = {name: (np.zeros((1, 1)), np.zeros((1, 1))) for name in yield_estimate.KINDS}
    shared = {name: zero[name] for name in yield_estimate.SHARED}
    half = {name: zero[name] for name in yield_estimate.HALF}
    stronger = dict(half, m3n=(np.zeros((1, 1)), np.full((1, 1), 0.01)))
    higher = dict(half, m3n=(np.full((1, 1), 0.01), np.zeros((1, 1))))
    assert yield_estimate.currents(typical, shared, stronger)["m1n"][0, 0] > 0
    assert yield_estimate.currents(typical, shared, higher)["m1n"][0, 0] < 0
    assert yield_estimate.currents(typical, shared, half)["m1n"][0, 0] == 0


def test_no_mismatch_gives_the_nominal(typical):
    quiet = dict.fromkeys(KIT, 0.0)
    _, bandwidth, gain = yield_estimate.sample_figures(typical, 3, 1, quiet)
    widths = nodal.bandwidths(nodal.responses(typical))
    nominal = widths[min(widths, key=lambda code: abs(widths[code] - 150e6))]
    assert bandwidth == pytest.approx([nominal] * 3, rel=1e-9)
    assert gain == pytest.approx([gain[0]] * 3, abs=1e-9)


def test_spread_doubles_with_coefficients(typical):
    # The spread is small enough to be linear, so doubling every coefficient doubles the gain's sigma
    doubled = {key: 2 * number for key, number in KIT.items()}
    _, _, gain = yield_estimate.sample_figures(typical, 60, 5, KIT)
    _, _, gain2 = yield_estimate.sample_figures(typical, 60, 5, doubled)
    assert np.std(gain2) / np.std(gain) == pytest.approx(2.0, rel=0.1)


def test_limits_missing_fail(tmp_path):
    with pytest.raises(ModelError):
        yield_estimate.limits(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "mismatch_bandwidth"\nmin = 135\n')
    with pytest.raises(ModelError):
        yield_estimate.limits(path)


def test_yield_bound_of_all_passing():
    # 1,000 passes of 1,000: the 95 % lower bound is 0.05^(1/1000) = 99.70 %
    assert yield_estimate.yield_lower_bound(1000, 1000) == pytest.approx(0.05 ** 0.001, rel=1e-9)
    assert yield_estimate.yield_lower_bound(0, 1000) == 0.0
    assert yield_estimate.yield_lower_bound(500, 1000) < 0.5
    with pytest.raises(ModelError):
        yield_estimate.yield_lower_bound(1001, 1000)


def test_margin_and_normal_fit_take_the_nearer_limit_in_both_orders():
    # Mean 150, sigma 1: 15 sigmas to either limit of 135 to 165; mean 160: 5 sigmas to the upper limit
    spread = np.array([-1.0, 1.0]) / np.std([-1.0, 1.0], ddof=1)
    assert yield_estimate.margin_sigma(160 + spread, 135, 165) == pytest.approx(5.0)
    assert yield_estimate.margin_sigma(140 + spread, 135, 165) == pytest.approx(5.0)
    assert yield_estimate.gauss_fail(163 + spread, 135, 165) == pytest.approx(0.02275, rel=1e-3)
    assert yield_estimate.gauss_fail(137 + spread, 135, 165) == pytest.approx(0.02275, rel=1e-3)
    with pytest.raises(ModelError):
        yield_estimate.margin_sigma(np.array([150.0, 150.0]), 135, 165)


# Image rejection and noise

def test_image_rejection_of_a_known_response():
    # 0.5 at 150 MHz and 0.005 at 600 MHz: the image falls 40 dB further than the tone; swapped, -40 dB
    frequency = nodal.sweep()
    transfer = np.where(frequency < 300e6, 0.5, 0.005) + 0j
    assert nodal.image_rejection_db(frequency, transfer) == pytest.approx(40.0, abs=1e-6)
    swapped = np.where(frequency < 300e6, 0.005, 0.5) + 0j
    assert nodal.image_rejection_db(frequency, swapped) == pytest.approx(-40.0, abs=1e-6)
    assert nodal.image_rejection_db(frequency, np.full(len(frequency), 0.01 + 0j)) == pytest.approx(0.0, abs=1e-9)


def test_resistor_noise_through_an_rc():
    # 1 kohm with 1 pF at 300 K has its pole at 159 MHz, so from 1 kHz to 1 MHz the density is 4 k T R
    frequency = np.logspace(3, 6, 301)
    network = nodal.Network(2 * np.pi * frequency, nodes=("a",), temperature_c=300 - 273.15)
    network.conductance("a", None, 1e-3, "r")
    network.capacitor("a", None, 1e-12)
    density = network.noise_at("a")["r"]
    assert density == pytest.approx(np.full(len(frequency), 4 * nodal.BOLTZMANN * 300 * 1e3), rel=1e-6)
    # 1 kHz to 1 MHz of 4 k T R: sqrt(4 k T R * 999 kHz) = 4.07 uV
    assert nodal.integrated_uvrms(frequency, density) == pytest.approx(
        np.sqrt(4 * nodal.BOLTZMANN * 300 * 1e3 * 999e3) * 1e6, rel=1e-4)


def test_transistor_noise_reaches_the_output_through_its_transimpedance():
    # A channel noise current of 1e-22 A2/Hz into 2 kohm (1 kohm at each end, noiseless) gives 1e-22 * 1e6 V2/Hz
    # at the drain; its flicker part of 1e-16 A2/Hz at 1 Hz doubles the density at 1 MHz
    frequency = np.array([1e6, 1e8])
    network = nodal.Network(2 * np.pi * frequency, nodes=("d",), temperature_c=27.0)
    network.admittance("d", None, 1e-3 + 0 * network.omega)
    op = nodal.ideal_device(0.0)
    op.update(sid=1e-22, sfl=1e-16)
    network.mosfet(op, "d", None, None, None, "m")
    density = network.noise_at("d")["m"]
    assert density == pytest.approx([2e-16, 1.01e-16], rel=1e-9)


def test_network_without_temperature_is_silent():
    network = nodal.Network(2 * np.pi * np.array([1e6]), nodes=("a",))
    network.conductance("a", None, 1e-3, "r")
    assert network.noise == []


def test_integration_refuses_bad_input():
    with pytest.raises(ModelError):
        nodal.integrated_uvrms([1e6, 2e6], [1e-18])
    with pytest.raises(ModelError):
        nodal.integrated_uvrms([2e6, 1e6], [1e-18, 1e-18])
    with pytest.raises(ModelError):
        nodal.integrated_uvrms([1e6, 2e6], [1e-18, -1e-18])


def test_channel_noise_at_typical_matches_its_run(typical):
    # The typical run printed noise_uvrms = 157.6 from the same parameters
    total, parts = nodal.noise(typical)
    assert total == pytest.approx(157.6, rel=0.002)
    assert total ** 2 == pytest.approx(sum(part ** 2 for part in parts.values()), rel=1e-9)


# Degeneration

def test_degenerated_follower_moves_omega0_and_q_as_the_closed_form_says():
    # gm1 = 4 mS behind 250 ohm gives gm1 / (1 + gm1 Rs) = 2 mS; with gm2 = 1 mS, C1 = 2 pF and C2 = 1 pF
    # that is omega0 = 1e9 rad/s and Q = 2, where the bare 4 mS follower gives sqrt(2) times both
    gm1, rs, gm2, c1, c2 = 4e-3, 250.0, 1e-3, 2e-12, 1e-12
    frequency = np.logspace(6, 10, 400)
    bare = nodal.fit_biquad(frequency, nodal.ideal_ssf(gm1, 0.0, gm2, c1, c2, frequency))
    fitted = nodal.fit_biquad(frequency, nodal.ideal_ssf(gm1, 0.0, gm2, c1, c2, frequency, degeneration_ohm=rs))
    gm, _ = nodal.degenerated(gm1, 0.0, {"g": 1 / rs})
    closed = nodal.biquad_figures(gm, gm2, c1, c2)
    assert gm == pytest.approx(2e-3, rel=1e-12)
    assert closed["omega0"] == pytest.approx(1e9, rel=1e-9) and closed["q"] == pytest.approx(2.0, rel=1e-9)
    assert fitted["omega0"] == pytest.approx(1e9, rel=0.01)
    assert fitted["q"] == pytest.approx(2.0, rel=0.01)
    assert bare["omega0"] / fitted["omega0"] == pytest.approx(math.sqrt(2), rel=0.01)


def test_degeneration_divides_gm_and_gmb_alike():
    # gm' = gm + gmb = 2 mS behind 500 ohm: both fall by 1 + 2 mS * 500 ohm = 2, so the DC gain gm / gm' holds
    gm, gmb = nodal.degenerated(1.5e-3, 0.5e-3, {"g": 2e-3})
    assert (gm, gmb) == (pytest.approx(0.75e-3), pytest.approx(0.25e-3))
    assert nodal.degenerated(1.5e-3, 0.5e-3, None) == (1.5e-3, 0.5e-3)


def with_degeneration(model, biquad, ohms):
    found = copy.deepcopy(model)
    found["degeneration"][biquad] = {"g": 1 / ohms, "c_across": 0.0, "c_source": 0.0, "c_out": 0.0}
    return params.check(found)


def test_channel_stamps_degeneration(typical):
    # A milliohm changes nothing; 300 ohm behind M1p lowers its gm, so the bandwidth falls, biquad_p's f0 lies
    # below its f0 with 200 ohm, and its closed-form f0 falls by the square root of 1 + gm1p Rs
    frequency = nodal.sweep()
    bare = copy.deepcopy(typical)
    bare["degeneration"] = {"n": None, "p": None}
    plain = nodal.response(bare, 8, frequency)
    assert np.allclose(nodal.response(with_degeneration(bare, "p", 1e-3), 8, frequency), plain, rtol=1e-4)
    assert np.allclose(nodal.response(with_degeneration(bare, "n", 1e-3), 8, frequency), plain, rtol=1e-4)
    model = with_degeneration(bare, "p", 300.0)
    assert measure.bandwidth_hz(frequency, nodal.response(model, 8, frequency)) < measure.bandwidth_hz(frequency, plain)
    assert nodal.sections(model)["p"][0] < nodal.sections(with_degeneration(bare, "p", 200.0))["p"][0]
    scale = 1 + typical["devices"]["m1p"]["gm"] * 300.0
    ratio = nodal.closed_form(bare)["p"]["omega0"] / nodal.closed_form(model)["p"]["omega0"]
    assert ratio == pytest.approx(math.sqrt(scale), rel=1e-9)


def test_degeneration_must_be_positive(typical):
    with pytest.raises(ModelError):
        with_degeneration(typical, "n", -100.0)
    data = json.loads(FIXTURE.read_text())
    del data["degeneration"]["p"]
    with pytest.raises(ModelError):
        params.check(data)


SSF_P_DEGENERATED = """.subckt ssf_p vdd vss in out xd xg vbn vbp
xm1 xd in source source sg13_lv_pmos w=54u l=0.2u
xdegen source out vss rppd w=1u l=2u
xm2 out xg vss vss sg13_lv_nmos w=64u l=0.8u
.ends
.subckt ssf_n vdd vss in out xd xg vbp
xm1 xd in out vss sg13_lv_nmos w=24u l=0.3u
.ends
"""


def test_operating_point_deck_copies_the_degeneration():
    assert bench.degenerated_halves(SSF_P_DEGENERATED) == ["p"]
    lines = bench.degeneration_copies(SSF_P_DEGENERATED, "p")
    assert "xdegenps degenpsa degenpsb 0 rppd w=1u l=2u" in lines
    assert "xdegenpo degenpoa degenpob 0 rppd w=1u l=2u" in lines
    assert "alter vdegenpsa dc = $&level_degenp_source" in bench.degeneration_lines("p")
    assert "let level_degenp_source = v(xsecond.source)" in bench.degeneration_lines("p")


def test_degeneration_read_from_its_two_drives():
    # 1 kohm with 2 fF across it, 5 fF at the source end and 3 fF at the output end
    omega = 2 * np.pi * bench.FREQUENCY
    g, across, source, out = 1e-3, 2e-15, 5e-15, 3e-15
    values = {
        "degenp_sa": complex(g, omega * (across + source)), "degenp_sb": complex(-g, -omega * across),
        "degenp_oa": complex(-g, -omega * across), "degenp_ob": complex(g, omega * (across + out)),
    }
    found = bench.degeneration_from(values, "p")
    assert found == {"g": pytest.approx(g), "c_across": pytest.approx(across), "c_source": pytest.approx(source),
                     "c_out": pytest.approx(out)}
    assert bench.degeneration_from(values, "n") is None
    del values["degenp_ob"]
    with pytest.raises(ModelError):
        bench.degeneration_from(values, "p")


def test_section_peaking_at_typical(typical):
    # The typical run printed peaking_n_db = 0.058, peaking_p_db = 0.162 and peaking_db = 0.164 at code 8
    found = nodal.section_peaking(typical, 8)
    assert found["n"] == pytest.approx(0.058, abs=0.002)
    assert found["p"] == pytest.approx(0.162, abs=0.002)
    assert found["channel"] == pytest.approx(0.164, abs=0.002)


def test_x_capacitance_reads_the_default_code(typical):
    model = copy.deepcopy(typical)
    for code, entry in enumerate(model["banks"]["n"]["x"]):
        entry["c"] = (100 + code) * 1e-15
    for code, entry in enumerate(model["banks"]["p"]["c2_x"]):
        entry["c"] = (200 + 2 * code) * 1e-15
    found = bench.x_capacitance(model)
    assert found["x_n_ff"] == pytest.approx(108)
    assert found["x_p_ff"] == pytest.approx(216)


def test_x_capacitance_without_banks_fails(typical):
    model = copy.deepcopy(typical)
    del model["banks"]["n"]["x"]
    with pytest.raises(KeyError):
        bench.x_capacitance(model)


# Two-ports of the drawn cores

def two_port_values(own, rest, ports, codes=None):
    """Printed half impedances of a two-port whose admittance is own + rest, as the decks print them."""
    found = {}
    for code in [None] if codes is None else codes:
        impedance = np.linalg.inv(own + (rest if codes is None else rest[code]))
        suffix = "" if code is None else f"_code{code}"
        for row, node in enumerate(ports):
            for column, port in enumerate(ports):
                found[f"z_{node}{port}{suffix}"] = complex(impedance[row, column])
    return found


def pi(omega, across, a, b, coupling=0.0):
    """Admittance of a pi of capacitors, with an antisymmetric coupling from a to b."""
    return 1j * omega * np.array([[a + across, -across - coupling], [-across + coupling, b + across]])


def test_biquad_p_core_gives_back_its_banks(typical):
    # C2 of 300 fF plus 2 fF a code, x' shunt 250 fF, output shunt 600 fF plus 25 fF a code, and 1 fF of coupling
    omega = 2 * np.pi * bench.FREQUENCY
    own = nodal.ssf_p_two_port(typical, bench.FREQUENCY)
    rest = {code: pi(omega, (300 + 2 * code) * 1e-15, 250e-15, (600 + 25 * code) * 1e-15, 1e-15) for code in range(16)}
    banks = bench.banks_p_from(two_port_values(own, rest, "xo", range(16)), typical)
    assert banks["c2"][4]["c"] == pytest.approx(308e-15, rel=1e-6)
    assert banks["c2_x"][4]["c"] == pytest.approx(250e-15, rel=1e-6)
    assert banks["c1"][4]["c"] == pytest.approx(700e-15, rel=1e-6)
    assert banks["c2_out"][4] == {"c": 0.0, "g": 0.0}
    assert banks["coupling"][4]["c"] == pytest.approx(1e-15, rel=1e-6)


def test_biquad_p_core_needs_every_code(typical):
    omega = 2 * np.pi * bench.FREQUENCY
    own = nodal.ssf_p_two_port(typical, bench.FREQUENCY)
    values = two_port_values(own, {code: pi(omega, 3e-13, 2e-13, 6e-13) for code in range(16)}, "xo", range(16))
    del values["z_ox_code15"]
    with pytest.raises(ModelError):
        bench.banks_p_from(values, typical)


def test_buffer_gives_back_its_well_and_wiring(typical):
    # 80 fF of well at the output, 20 fF of wiring at the input, 5 fF across; swapping in and out must show
    omega = 2 * np.pi * bench.FREQUENCY
    own = nodal.buffer_two_port(typical, bench.FREQUENCY)
    found = bench.buffer_from(two_port_values(own, pi(omega, 5e-15, 20e-15, 80e-15), "io"), typical)
    assert found["out"]["c"] == pytest.approx(80e-15, rel=1e-6)
    assert found["in"]["c"] == pytest.approx(20e-15, rel=1e-6)
    assert found["across"]["c"] == pytest.approx(5e-15, rel=1e-6)


def test_buffer_with_a_garbled_value_fails(typical):
    omega = 2 * np.pi * bench.FREQUENCY
    own = nodal.buffer_two_port(typical, bench.FREQUENCY)
    values = two_port_values(own, pi(omega, 5e-15, 20e-15, 80e-15), "io")
    values["z_oi"] = float("nan")
    with pytest.raises(ModelError):
        bench.buffer_from(values, typical)
