import numpy as np
import pytest

from measure.gain_trim import choose_code, secant_gain
from measure.records import MeasurementError


def lookup(table):
    return lambda codes: [table[code] for code in codes]


def test_choose_code_known():
    gains = {code: 3.68 + 0.04 * code for code in range(16)}
    code, measured = choose_code(lookup(gains))
    assert code == 8
    assert len(measured) <= 4


def test_choose_code_walks_past_a_bad_guess():
    # a sagging curve puts the straight-line guess two codes off
    gains = {code: 3.7 + 0.5 * (code / 15) ** 2 for code in range(16)}
    code, _ = choose_code(lookup(gains))
    assert abs(gains[code] - 4.0) == min(abs(value - 4.0) for value in gains.values())


def test_choose_code_nearest_of_two():
    below = {code: 3.70 + 0.043 * code for code in range(16)}
    code, _ = choose_code(lookup(below))
    assert abs(below[code] - 4.0) == min(abs(value - 4.0) for value in below.values())


def test_choose_code_clips_at_the_ends():
    high = {code: 4.2 + 0.04 * code for code in range(16)}
    low = {code: 3.0 + 0.04 * code for code in range(16)}
    assert choose_code(lookup(high))[0] == 0
    assert choose_code(lookup(low))[0] == 15


def test_falling_gain_fails():
    falling = {code: 4.3 - 0.04 * code for code in range(16)}
    with pytest.raises(MeasurementError):
        choose_code(lookup(falling))


def test_secant_gain_known_and_guarded():
    table = {"vin": np.array([-0.08, 0.08]), "code": np.array([3, 3]),
             "signs": np.array([[1, -1, -1], [1, -1, -1]]), "residue": np.array([-0.32, 0.336])}
    assert secant_gain(table) == pytest.approx(4.1)
    table["code"] = np.array([3, 4])
    with pytest.raises(MeasurementError):
        secant_gain(table)


def test_nearest_code_in_either_direction():
    lower_nearer = {code: 3.705 + 0.04 * code for code in range(16)}
    upper_nearer = {code: 3.695 + 0.04 * code for code in range(16)}
    assert choose_code(lookup(lower_nearer))[0] == 7
    assert choose_code(lookup(upper_nearer))[0] == 8


def test_trim_parameters_known_and_guarded():
    from measure.gain_trim import trim_parameters
    assert trim_parameters(11) == ".param trim3=1 trim2=0 trim1=1 trim0=1\n"
    assert trim_parameters(4) == ".param trim3=0 trim2=1 trim1=0 trim0=0\n"
    for code in (-1, 16):
        with pytest.raises(MeasurementError):
            trim_parameters(code)


def test_gain_deck_centres_its_inputs_on_the_common_mode(monkeypatch):
    from measure import gain_trim, spice
    monkeypatch.setattr(spice, "header", lambda temp, vdd: f".temp {temp}\n.param vdd={vdd}\n")
    monkeypatch.setattr(spice, "netlist", lambda *files: "")
    deck = gain_trim.gain_deck(8, 27, 1.8, "trim_08", 0.95)
    # -80 mV then +80 mV differential about 0.95 V
    assert "vinp vinp_src 0 pwl(0 0.91 " in deck and " 0.99)" in deck
    assert "vinn vinn_src 0 pwl(0 0.99 " in deck and " 0.91)" in deck
    assert "pwl(0 0.86 " in gain_trim.gain_deck(8, 27, 1.8, "trim_08")
