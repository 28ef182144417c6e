import numpy as np
import pytest

from measure.records import MeasurementError
import re

from measure.stress import (CASES, DITHER, STIMULUS, WARM_UP, WINDOWS_OF, devices, parse, stimulus, stress_deck,
                            window_of, windows, worst_case, worst_pair)

NETLIST = """
.subckt boot VDD VSS IN G
XM1 G VDD mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XC1 mid IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
C1 mid VSS 10f
.ends
.subckt top VDD VSS A B
x1 VDD VSS A gate boot
x2 VDD VSS B gate2 boot
.ends
xstage vdd 0 a b top
xload a 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
"""


def test_hierarchy_resolves_terminals():
    found = devices(*parse(NETLIST), "xstage")
    names = {name: nodes for name, cell, nodes in found}
    assert names["xstage.x1.xm1"] == ["xstage.gate", "vdd", "xstage.x1.mid", "0"]
    assert names["xstage.x2.xc1"] == ["xstage.x2.mid", "b"]
    assert "xload" not in names


def record_with(first, second):
    time = np.linspace(0, 1, 5)
    record = {"time": time}
    for node in ("vdd", "a", "b", "xstage.gate", "xstage.gate2", "xstage.x1.mid", "xstage.x2.mid"):
        record[f"v({node})"] = np.full_like(time, 1.0)
    record["v(xstage.gate)"] = np.array([1.0, 1.0, first, 1.0, 1.0])
    record["v(xstage.gate2)"] = np.array([1.0, second, 1.0, 1.0, 1.0])
    return record


def test_worst_pair_in_either_order():
    found = devices(*parse(NETLIST), "xstage")
    value, where = worst_pair(found, record_with(3.2, 2.5))
    assert value == pytest.approx(3.2)
    assert "xstage.x1.xm1" in where
    value, where = worst_pair(found, record_with(2.5, 3.2))
    assert value == pytest.approx(3.2)
    assert "xstage.x2.xm1" in where


def test_missing_node_fails():
    found = devices(*parse(NETLIST), "xstage")
    record = record_with(1.0, 1.0)
    del record["v(xstage.x2.mid)"]
    with pytest.raises(MeasurementError):
        worst_pair(found, record)


def test_unterminated_subcircuit_fails():
    with pytest.raises(MeasurementError):
        parse(".subckt a x y\nr1 x y 1k\n")


def test_worst_pair_of_each_block():
    found = devices(*parse(NETLIST), "xstage")
    blocks = {}
    worst_pair(found, record_with(2.5, 3.2), blocks)
    assert blocks["xstage.x1"][0] == pytest.approx(2.5)
    assert blocks["xstage.x2"][0] == pytest.approx(3.2)
    blocks = {}
    worst_pair(found, record_with(3.2, 2.5), blocks)
    assert blocks["xstage.x1"][0] == pytest.approx(3.2)
    assert blocks["xstage.x2"][0] == pytest.approx(2.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(order):
    results = [("full_scale", 1.95, "xstage.x1.xm1 (a, b)"), ("over_range", 2.05, "xstage.x2.xm1 (c, d)")]
    if order:
        results.reverse()
    case, value, where = worst_case(results)
    assert case == "over_range"
    assert value == pytest.approx(2.05)
    assert "x2" in where


def test_no_case_fails():
    with pytest.raises(MeasurementError):
        worst_case([])


def test_over_range_stimulus_is_past_full_scale():
    amplitudes = {case: amplitude for case, _, amplitude in CASES}
    assert 2 * amplitudes["full_scale"] == pytest.approx(0.8)
    assert 2 * amplitudes["over_range"] == pytest.approx(0.9)
    text = STIMULUS.format(amplitude=amplitudes["over_range"], phase=0.0, dither=DITHER)
    assert "sin(0.9 0.45 " in text and "sin(0.9 -0.45 " in text


def test_windows_cover_the_record_once():
    plan = windows()
    starts = [shift + start for shift, start, _ in plan]
    stops = [shift + stop for shift, _, stop in plan]
    assert starts[0] == 0 and stops[-1] == pytest.approx(430e-9)
    assert starts[1:] == pytest.approx(stops[:-1])
    assert all(start == pytest.approx(WARM_UP) for _, start, _ in plan[1:])
    # at most 140 ns a deck, against 430 ns for one record
    assert max(stop for _, _, stop in plan) <= 140e-9 + 1e-15
    steps = windows(WINDOWS_OF["steps"])
    assert steps[-1][0] + steps[-1][2] == pytest.approx(260e-9)
    assert max(stop for _, _, stop in steps) <= 140e-9 + 1e-15


def test_window_off_the_dither_period_fails():
    with pytest.raises(MeasurementError):
        windows((0.0, 150e-9, 430e-9))


def test_shifted_deck_keeps_the_sine_phase(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    # 100 ns into the record the sine of 31/64 of the clock has turned 0.96875 times
    text = stress_deck("", "x", 0.4, 100e-9, 160e-9)
    assert "0 0 348.750000)" in text and "tran 20p 160.0n 0 20p" in text
    assert "pulse(0 {vdd} 10n" in text
    assert "0 0 0.000000)" in stress_deck("", "x", 0.4, 0.0, 160e-9)


def test_deck_resolves_20ps_edges_at_a_tight_tolerance(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = stress_deck("", "x", 0.4, 0.0, 140e-9)
    option = re.search(r"^option (.*)$", text, re.M).group(1).split()
    assert "reltol=1e-4" in option and "method=gear" in option
    tran = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()
    assert tran == ("20p", "140.0n", "0", "20p")


def test_window_reads_only_inside_and_a_short_record_fails():
    time = np.linspace(0, 100e-9, 11)
    record = {"time": time, "v(a)": np.arange(11.0)}
    inside = window_of(record, 60e-9, 100e-9)
    assert list(inside["v(a)"]) == [6.0, 7.0, 8.0, 9.0, 10.0]
    with pytest.raises(MeasurementError):
        window_of(record, 60e-9, 120e-9)


# the stage clocks' parameters: a sampling edge at 30 ns and every 50 ns after it
CLOCKS = {"tfirst": 30e-9, "period": 50e-9}


def pulse_of(text, source):
    """A pulse source's (v1, v2, delay, rise, fall, width, period) from a deck's text, its expressions evaluated."""
    match = re.search(rf"^{source} \S+ 0 pulse\((.*)\)$", text, re.M)
    assert match, f"no pulse source {source}"
    values = []
    for word in re.findall(r"\{[^}]*\}|\S+", match.group(1)):
        expression = re.sub(r"(\d)n\b", r"\1e-9", word.strip("{}"))
        values.append(float(eval(expression, {}, dict(CLOCKS))))
    return values


def pulse_at(pulse, time):
    low, high, delay, rise, fall, width, period = pulse
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


def test_steps_alternate_full_scale_every_conversion():
    text = stimulus("steps", 0.4, 0.0)
    vinp, vinn = pulse_of(text, "vinp"), pulse_of(text, "vinn")
    sampling = [30e-9 + k * 50e-9 for k in range(5)]
    differential = [pulse_at(vinp, time) - pulse_at(vinn, time) for time in sampling]
    assert differential == pytest.approx([-0.8, 0.8, -0.8, 0.8, -0.8])
    common = [(pulse_at(vinp, time) + pulse_at(vinn, time)) / 2 for time in sampling]
    assert common == pytest.approx([0.9] * 5)


def test_steps_start_early_in_the_track_phase_with_2ns_edges():
    vinp = pulse_of(stimulus("steps", 0.4, 0.0), "vinp")
    # the track phase of the first conversion starts 25.6 ns after its sampling edge at 30 ns
    assert vinp[2] == pytest.approx(57.1e-9)
    assert vinp[3] == pytest.approx(2e-9) and vinp[4] == pytest.approx(2e-9)
    # half-way up the first edge, and settled 1 ns after it ends
    assert pulse_at(vinp, 58.1e-9) == pytest.approx(0.9)
    assert pulse_at(vinp, 60.1e-9) == pytest.approx(1.3)
    # the next step, one conversion later, goes the other way
    assert pulse_at(vinp, 106.0e-9) == pytest.approx(1.3)
    assert pulse_at(vinp, 110.1e-9) == pytest.approx(0.5)


def test_steps_keep_their_phase_in_a_later_deck():
    assert stimulus("steps", 0.4, 200e-9).split("vdith")[0] == stimulus("steps", 0.4, 0.0).split("vdith")[0]
    with pytest.raises(MeasurementError):
        stimulus("steps", 0.4, 150e-9)


def test_unknown_stimulus_fails():
    with pytest.raises(MeasurementError):
        stimulus("chirp", 0.4, 0.0)


def test_every_case_has_windows():
    for case, kind, _ in CASES:
        assert windows(WINDOWS_OF[kind])
    assert [kind for _, kind, _ in CASES].count("steps") == 1
