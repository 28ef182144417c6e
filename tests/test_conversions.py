import numpy as np
import pytest

from measure.conversions import (after_lead_in, applied_dither, average_power, check_dither, conversion_table,
                                 dac_level, dither_sign_errors, dither_weight_errors, held_levels,
                                 reconstruction_errors, report_sine, sampling_delay, steps_plan, steps_sequences)
from measure.records import MeasurementError

VDD = 1.8
TFIRST = 30e-9
PERIOD = 50e-9


def stage_record(inputs, dither, gain=4.0, flip_dither=False, thresholds=(-0.5, -0.3, -0.1, 0.1, 0.3, 0.5),
                 span=0.8, weights=(25e-3, 12.5e-3, 6.25e-3)):
    """An ideal stage's record: code, dither bits and the residue at the amplifier's outputs per conversion."""
    count = len(inputs)
    time = np.arange(0, TFIRST + count * PERIOD + 10e-9, 0.1e-9)
    slot = np.clip(((time - TFIRST + 20e-9) // PERIOD).astype(int), 0, count - 1)
    phase = (time - TFIRST) % PERIOD
    record = {"time": time, "v(ckt)": np.where((time >= TFIRST) & (phase < 25.6e-9), 0.0, VDD),
              "v(ckb)": np.where((time >= TFIRST) & (phase > 0.4e-9) & (phase < 25e-9), VDD, 0.0)}
    vin = np.asarray(inputs, dtype=float)
    codes = np.array([sum(value > threshold for threshold in thresholds) for value in vin])
    signs = np.asarray(dither, dtype=float)
    s = np.where((codes > 0) & (codes < 6), signs @ np.asarray(weights) * span / 0.8, 0.0)
    if flip_dither:
        s = -s
    residue = gain * (vin - dac_level(codes, span) - s)
    record["v(vinp)"] = 0.9 + vin[slot] / 2
    record["v(vinn)"] = 0.9 - vin[slot] / 2
    record["v(vrefp)"] = np.full_like(time, 0.9 + span / 2)
    record["v(vrefn)"] = np.full_like(time, 0.9 - span / 2)
    for index in range(6):
        record[f"v(d{index})"] = np.where(codes[slot] > index, VDD, 0.0)
    for column, name in enumerate(("v(dith2)", "v(dith1)", "v(dith0)")):
        record[name] = np.where(signs[slot, column] > 0, VDD, 0.0)
    record["v(vresp)"] = 0.9 + residue[slot] / 2
    record["v(vresn)"] = 0.9 - residue[slot] / 2
    return record


def test_dac_levels_known():
    assert dac_level(range(7)) == pytest.approx([-0.625, -0.4, -0.2, 0.0, 0.2, 0.4, 0.625])


def test_input_at_every_dac_level_reconstructs_exactly():
    inputs = [-0.625, -0.4, -0.2, 0.0, 0.2, 0.4, 0.625]
    dither = [[1, -1, 1]] * len(inputs)
    # each input sits on its own code's DAC level, so only the dither is left in the residue
    table = conversion_table(stage_record(inputs, dither, thresholds=(-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)), VDD)
    assert list(table["code"]) == [0, 1, 2, 3, 4, 5, 6]
    assert np.allclose(table["vin"], inputs, atol=1e-9)
    inner = (table["code"] > 0) & (table["code"] < 6)
    assert np.allclose(table["residue"][inner], -4 * 18.75e-3)
    assert np.allclose(table["residue"][~inner], 0.0, atol=1e-12)
    assert np.max(np.abs(reconstruction_errors(table))) < 1e-9


def test_gain_error_shows_in_reconstruction():
    table = conversion_table(stage_record([0.09], [[1, 1, 1]], gain=4.4), VDD)
    # v = 0.09 - 0.04375, and a 10% gain error leaves a tenth of it
    assert 1e3 * reconstruction_errors(table)[0] == pytest.approx(-4.625, abs=0.01)


def test_swapped_dither_polarity_is_caught():
    inputs = [0.098, 0.098, -0.098, -0.098]
    dither = [[1, 1, 1], [-1, -1, -1]] * 2
    good = conversion_table(stage_record(inputs, dither), VDD)
    bad = conversion_table(stage_record(inputs, dither, flip_dither=True), VDD)
    assert dither_sign_errors(good) == (2, 0)
    assert dither_sign_errors(bad) == (2, 2)
    assert 1e3 * np.max(np.abs(reconstruction_errors(bad))) == pytest.approx(87.5, abs=0.01)


def test_dither_sign_pairs_in_either_order():
    inputs = [0.05, 0.05]
    first = conversion_table(stage_record(inputs, [[1, 1, 1], [-1, -1, -1]]), VDD)
    second = conversion_table(stage_record(inputs, [[-1, -1, -1], [1, 1, 1]]), VDD)
    assert dither_sign_errors(first) == dither_sign_errors(second) == (1, 0)


def test_end_codes_carry_no_dither():
    assert applied_dither([0, 3, 6], [[1, 1, 1]] * 3) == pytest.approx([0.0, 0.04375, 0.0])


def test_undecided_level_fails():
    record = stage_record([0.05], [[1, 1, 1]])
    record["v(d3)"] = np.full_like(record["time"], 0.9)
    with pytest.raises(MeasurementError):
        conversion_table(record, VDD)


def test_missing_vector_fails():
    record = stage_record([0.05], [[1, 1, 1]])
    del record["v(vresn)"]
    with pytest.raises(MeasurementError):
        conversion_table(record, VDD)


def test_average_power_known():
    time = np.linspace(0, 100e-9, 101)
    record = {"time": time}
    for pin, source, volts, amps in (("v(vdd)", "i(vsupply)", 1.8, 1e-3), ("v(vrefp)", "i(vrefp_src)", 1.3, 2e-4),
                                     ("v(vrefn)", "i(vrefn_src)", 0.5, -2e-4), ("v(vcm)", "i(vcm_src)", 0.9, 0.0)):
        record[pin] = np.full_like(time, volts)
        # a source delivering current into the stage reads negative in ngspice
        record[source] = np.full_like(time, -amps)
    assert average_power(record, 10e-9, 90e-9) == pytest.approx(1.8e-3 + 0.8 * 2e-4)


def test_reference_span_scales_the_dac_and_the_dither():
    inputs = [-0.4 * 0.795 / 0.8, 0.2 * 0.795 / 0.8 + 0.01]
    dither = [[1, -1, 1], [1, 1, -1]]
    table = conversion_table(stage_record(inputs, dither, span=0.795), VDD)
    assert table["span"] == pytest.approx([0.795, 0.795])
    assert np.max(np.abs(reconstruction_errors(table))) < 1e-9
    # read against the ideal 0.8 V the same conversions are off by the span's share of the DAC level
    table["span"] = np.array([0.8, 0.8])
    # 2.5 mV from the DAC level of -0.4 V, less 0.117 mV from the 18.75 mV of dither
    assert 1e3 * reconstruction_errors(table)[0] == pytest.approx(2.383, abs=1e-3)


def test_lead_in_is_dropped_and_a_lone_lead_in_fails():
    table = conversion_table(stage_record([0.05, 0.15, -0.15], [[1, 1, 1]] * 3), VDD)
    assert list(after_lead_in(table)["vin"]) == pytest.approx([0.15, -0.15])
    with pytest.raises(MeasurementError):
        after_lead_in(conversion_table(stage_record([0.05], [[1, 1, 1]]), VDD))


def test_dither_sequence_checked_word_by_word():
    words = [[0, 1, 1], [1, 0, 0], [1, 0, 1]]
    signs = [[2 * bit - 1 for bit in word] for word in words]
    table = conversion_table(stage_record([0.05, 0.05, 0.05], signs), VDD)
    check_dither(table, words)
    with pytest.raises(MeasurementError):
        check_dither(table, [[0, 1, 1], [1, 0, 0], [1, 1, 0]])
    with pytest.raises(MeasurementError):
        check_dither(table, words + [[0, 1, 0]])
    with pytest.raises(MeasurementError):
        check_dither(table, words[:2])


def test_swapped_dither_weights_are_caught():
    inputs = [0.05] * 4
    signs = [[-1, -1, -1], [1, -1, -1], [-1, 1, -1], [-1, -1, 1]]
    good = conversion_table(stage_record(inputs, signs), VDD)
    assert dither_weight_errors(good) == (3, 0)
    swapped = conversion_table(stage_record(inputs, signs, weights=(6.25e-3, 12.5e-3, 25e-3)), VDD)
    assert dither_weight_errors(swapped) == (3, 2)


def test_weights_need_every_bit_alone():
    table = conversion_table(stage_record([0.05] * 2, [[-1, -1, -1], [1, -1, -1]]), VDD)
    with pytest.raises(MeasurementError):
        dither_weight_errors(table)


def moving_record(inputs, delay):
    """The input moves through each sampling edge at 43 mV/ns with alternating sign, and the stage holds
    the value it has delay after the edge."""
    record = stage_record(inputs, [[1, -1, 1]] * len(inputs))
    time = record["time"]
    slot = np.clip(((time - TFIRST + 20e-9) // PERIOD).astype(int), 0, len(inputs) - 1)
    edges = conversion_table(record, VDD)["time"]
    slopes = np.where(np.arange(len(inputs)) % 2, 43e6, -43e6)
    moving = np.asarray(inputs)[slot] + slopes[slot] * (time - edges[slot] - delay)
    record["v(vinp)"] = 0.9 + moving / 2
    record["v(vinn)"] = 0.9 - moving / 2
    return record


def test_sampling_delay_known_and_its_sign():
    inputs = [0.02, 0.25, -0.22, 0.31, -0.05, 0.12, -0.33, 0.08]
    for delay in (180e-12, -120e-12):
        assert sampling_delay(moving_record(inputs, delay), VDD) == pytest.approx(delay, abs=2e-12)


def test_sampling_delay_off_the_search_fails():
    with pytest.raises(MeasurementError):
        sampling_delay(moving_record([0.02, 0.25, -0.22, 0.31], 3e-9), VDD)


def test_negative_residue_larger_than_positive_sets_the_peak():
    inputs = [0.05, 0.28, -0.29]
    table = after_lead_in(conversion_table(stage_record(inputs, [[1, 1, 1]] * 3), VDD))
    assert np.max(np.abs(table["residue"])) == pytest.approx(abs(table["residue"][1]))
    assert table["residue"][1] < 0 < table["residue"][0]
    table = after_lead_in(conversion_table(stage_record([0.05, -0.29, 0.28], [[1, 1, 1]] * 3), VDD))
    assert np.max(np.abs(table["residue"])) == pytest.approx(abs(table["residue"][0]))


def test_power_window_outside_the_record_fails():
    time = np.linspace(0, 100e-9, 101)
    record = {"time": time}
    for pin, source in (("v(vdd)", "i(vsupply)"), ("v(vrefp)", "i(vrefp_src)"), ("v(vrefn)", "i(vrefn_src)"),
                        ("v(vcm)", "i(vcm_src)")):
        record[pin] = np.full_like(time, 1.0)
        record[source] = np.full_like(time, -1e-3)
    with pytest.raises(MeasurementError):
        average_power(record, 50e-9, 120e-9)
    with pytest.raises(MeasurementError):
        average_power(record, 60e-9, 40e-9)


def test_power_window_reads_only_inside():
    time = np.linspace(0, 100e-9, 1001)
    record = {"time": time}
    for pin, source in (("v(vdd)", "i(vsupply)"), ("v(vrefp)", "i(vrefp_src)"), ("v(vrefn)", "i(vrefn_src)"),
                        ("v(vcm)", "i(vcm_src)")):
        record[pin] = np.full_like(time, 1.0)
        record[source] = np.zeros_like(time)
    record["i(vsupply)"] = np.where(time < 50e-9, -2e-3, -1e-3)
    assert average_power(record, 60e-9, 90e-9) == pytest.approx(1e-3)
    assert average_power(record, 10e-9, 40e-9) == pytest.approx(2e-3)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises((MeasurementError, OSError)):
        report_sine()


def test_steps_plan_probes_every_threshold_at_10_mv_and_each_bit_alone():
    conversions = [entry for deck, warm_up in steps_plan() for entry in deck[warm_up:]]
    levels = {round(level, 4) for level, _ in conversions}
    for threshold in (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5):
        assert round(threshold - 0.01, 4) in levels and round(threshold + 0.01, 4) in levels
    words = {word for _, word in conversions}
    assert {(1, 0, 0), (0, 1, 0), (0, 0, 1)} <= words


def test_held_levels_hold_through_each_edge():
    points = held_levels([0.1, 0.2, 0.3], 1.8)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    edges = TFIRST + np.arange(3) * PERIOD
    assert np.interp(edges, times, values) == pytest.approx([0.1, 0.2, 0.3])


def test_steps_decks_count_each_conversion_once_after_its_own_predecessor():
    plan = steps_plan()
    counted = [entry for deck, warm_up in plan for entry in deck[warm_up:]]
    assert counted == [entry for sequence in steps_sequences() for entry in sequence]
    assert max(len(deck) for deck, _ in plan) <= 11
    previous = None
    for deck, warm_up in plan:
        if warm_up == 2:
            assert deck[1] == previous
        previous = deck[-1]


def test_every_steps_deck_starts_with_the_lead_in():
    for deck, warm_up in steps_plan(per_deck=4):
        assert deck[0] == (0.0, (0, 0, 0))
        assert warm_up in (1, 2)
