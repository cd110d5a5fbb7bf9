"""Section placement on the typical parameter file"""

from pathlib import Path

import pytest

from model import nodal, params, place
from model.params import ModelError

FIXTURE = Path(__file__).resolve().parent / "cases" / "model_typical.json"


@pytest.fixture(scope="module")
def typical():
    return params.load(FIXTURE)


def test_unscaled_row_matches_the_model_run(typical):
    # The typical run printed best_code = 8 and peaking_best_db = 0.164, and f0 193.0 and 237.5 MHz at code 8
    print("place: unscaled typical parameters")
    row = place.placement(typical)
    assert row["best_code"] == 8
    assert row["peaking_db"] == pytest.approx(0.164, abs=0.002)
    assert row["f0_n_mhz"] == pytest.approx(192.99, abs=0.02) and row["f0_p_mhz"] == pytest.approx(237.51, abs=0.02)
    assert row["atten_db"] > 42 and row["goal"]


def test_scale_multiplies_only_its_own_branches(typical):
    model = place.scaled(typical, {("p", "c2"): 2.0, ("n", "c1"): 0.5})
    for code in (0, 8, 15):
        assert model["banks"]["p"]["c2"][code]["c"] == pytest.approx(2 * typical["banks"]["p"]["c2"][code]["c"])
        assert model["banks"]["p"]["c2_x"][code] == typical["banks"]["p"]["c2_x"][code]
        assert model["banks"]["n"]["c1"][code]["c"] == pytest.approx(0.5 * typical["banks"]["n"]["c1"][code]["c"])
        assert model["banks"]["n"]["c2"][code] == typical["banks"]["n"]["c2"][code]
        assert model["banks"]["p"]["c1"][code] == typical["banks"]["p"]["c1"][code]


def test_larger_c2_lowers_q_of_biquad_p(typical):
    # Q = sqrt(gm1 C1 / (gm2 C2)) falls with C2, and so does f0
    rows = {row["c2_p"]: row for row in place.table(typical, {**ones(), ("p", "c2"): [0.8, 1.25]})}
    assert rows[1.25]["q_p"] < rows[0.8]["q_p"] and rows[1.25]["f0_p_mhz"] < rows[0.8]["f0_p_mhz"]
    # biquad_n moves only through its load
    assert rows[1.25]["f0_n_mhz"] == pytest.approx(rows[0.8]["f0_n_mhz"], rel=0.01)


def ones():
    return {key: [1.0] for key in place.OPTIONS}


def test_command_prints_every_combination(capsys):
    assert place.main(["--params", str(FIXTURE), "--c1-n", "1,1.2", "--c2-p", "0.9,1,1.1"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines[0].split()[:4] == ["c1_n", "c2_n", "c1_p", "c2_p"] and len(lines) == 1 + 6
    peaking = [float(line.split()[6]) for line in lines[1:]]
    assert peaking == sorted(peaking)


@pytest.mark.parametrize("text", ["", "1,x", "0", "-1,1", "nan"])
def test_bad_factors_fail(text):
    with pytest.raises(ModelError):
        place.factors(text)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert place.main(["--params", str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().err
