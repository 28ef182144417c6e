import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import transfer
from measure.records import MeasurementError

CASES = Path(__file__).parent / "cases"


def quintic(vin):
    return 4.2 * vin - 3.0 * vin ** 3 - 40.0 * vin ** 5


def sweep():
    return np.linspace(-0.24, 0.24, 121)


def test_pure_odd_quintic_has_no_knee():
    vin = sweep()
    assert transfer.knee_error(vin, quintic(vin)) < 1e-9


@pytest.mark.parametrize("dent", [1.5e-3, -1.5e-3])
def test_dent_at_zero_is_reported_whole(dent):
    # every odd basis function vanishes at zero, so the fit leaves a dent there untouched
    vin = sweep()
    residue = quintic(vin)
    residue[np.argmin(np.abs(vin))] += dent
    assert transfer.knee_error(vin, residue) == pytest.approx(1.5e-3, rel=1e-6)


def test_sweep_short_of_full_residue_fails():
    vin = np.linspace(-0.1, 0.1, 51)
    with pytest.raises(MeasurementError):
        transfer.knee_error(vin, quintic(vin))


def trim_record(gains):
    vin = np.tile([-0.002, 0.0, 0.002], len(gains))
    codes = np.repeat(np.arange(len(gains)), 3).astype(float)
    return vin, np.repeat(gains, 3) * vin, codes


def test_code_gains_known():
    gains = 4.0 * 1.01 ** np.arange(16)
    assert transfer.code_gains(*trim_record(gains)) == pytest.approx(gains, rel=1e-9)


def test_missing_code_fails():
    vin, residue, codes = trim_record(4.0 * 1.01 ** np.arange(16))
    keep = codes != 11
    with pytest.raises(MeasurementError):
        transfer.code_gains(vin[keep], residue[keep], codes[keep])


@pytest.mark.parametrize("large_at_top", [False, True])
def test_largest_step_in_either_order(large_at_top):
    steps = np.full(15, 1.005)
    steps[14 if large_at_top else 0] = 1.012
    gains = 4.0 * np.concatenate([[1.0], np.cumprod(steps)])
    figures = transfer.trim_figures(gains)
    assert figures["trim_step_max_pct"] == pytest.approx(1.2, rel=1e-6)
    assert figures["trim_step_min_pct"] == pytest.approx(0.5, rel=1e-6)


def test_trim_range_about_its_middle():
    # 3.68 to 4.32 is exactly 8% each side of 4.0
    gains = np.linspace(3.68, 4.32, 16)
    figures = transfer.trim_figures(gains)
    assert figures["trim_range_pct"] == pytest.approx(8.0, rel=1e-9)
    assert figures["trim_middle_gain"] == pytest.approx(4.0, rel=1e-12)


def test_falling_trim_has_negative_range():
    figures = transfer.trim_figures(np.linspace(4.32, 3.68, 16))
    assert figures["trim_range_pct"] == pytest.approx(-8.0, rel=1e-9)


@pytest.mark.parametrize("worst_code", [2, 13])
def test_drift_worst_code_in_either_order(worst_code):
    reference = 4.0 * 1.01 ** np.arange(16)
    gains = reference * 1.002
    gains[worst_code] = reference[worst_code] * (1 - 0.006)
    change, code = transfer.drift(gains, reference)
    assert change == pytest.approx(0.6, rel=1e-9)
    assert code == worst_code


def test_offset_known():
    vin = np.linspace(-0.02, 0.02, 21)
    crossing, slope = transfer.offset(vin, 4.1 * (vin - 1.5e-3))
    assert crossing == pytest.approx(1.5e-3, rel=1e-9)
    assert slope == pytest.approx(4.1, rel=1e-9)
    crossing, _ = transfer.offset(vin, 4.1 * (vin + 2.5e-3))
    assert crossing == pytest.approx(-2.5e-3, rel=1e-9)


@pytest.mark.parametrize("residue", [lambda v: 4.0 * (v - 0.03), lambda v: -4.0 * v, lambda v: 0 * v])
def test_offset_outside_sweep_or_without_gain_fails(residue):
    vin = np.linspace(-0.02, 0.02, 21)
    with pytest.raises(MeasurementError):
        transfer.offset(vin, residue(vin))


def test_garbled_record_fails(tmp_path, monkeypatch):
    vin = sweep()
    with open(tmp_path / "transfer.txt", "w") as handle:
        handle.write("v-sweep residue common vcmalevel\n")
        np.savetxt(handle, np.column_stack([vin, quintic(vin), np.full_like(vin, 1.1), np.full_like(vin, 1.0)]))
    shutil.copy(CASES / "transfer_garbled.txt", tmp_path / "trim.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        transfer.main()


def write_trim(path, vin, residue, codes, supply=None):
    with open(path, "w") as handle:
        if supply is None:
            handle.write("v-sweep residue trimcode\n")
            np.savetxt(handle, np.column_stack([vin, residue, codes]))
        else:
            handle.write("v-sweep residue trimcode supply\n")
            np.savetxt(handle, np.column_stack([vin, residue, codes, np.full_like(vin, supply)]))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    vin = sweep()
    common = 1.125 + 0.01 * vin ** 2
    with open(tmp_path / "transfer.txt", "w") as handle:
        handle.write("v-sweep residue common vcmalevel\n")
        np.savetxt(handle, np.column_stack([vin, quintic(vin), common, np.full_like(vin, 1.08)]))
    gains = 4.2 * 1.008 ** (np.arange(16) - 8)
    trim_vin, trim_residue, codes = trim_record(gains)
    write_trim(tmp_path / "trim.txt", trim_vin, trim_residue, codes)
    reference = gains.copy()
    reference[5] /= 1.003
    write_trim(tmp_path / "trim_reference.txt", *trim_record(reference), supply=1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transfer.main()
    transfer.main_drift()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["gain"] == pytest.approx(4.2, rel=1e-6)
    assert figures["knee_error_mv"] < 1e-6
    assert figures["output_common_mode_v"] == pytest.approx(1.125, abs=1e-6)
    assert figures["vcma_v"] == pytest.approx(1.08, abs=1e-6)
    assert figures["trim_step_max_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["trim_range_pct"] == pytest.approx(100 * (1.008 ** 15 - 1) / (1.008 ** 15 + 1), rel=1e-6)
    assert figures["gain_drift_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures["gain_drift_code"] == 5


def test_reference_at_the_wrong_supply_fails(tmp_path, monkeypatch):
    vin = sweep()
    with open(tmp_path / "transfer.txt", "w") as handle:
        handle.write("v-sweep residue common vcmalevel\n")
        np.savetxt(handle, np.column_stack([vin, quintic(vin), np.full_like(vin, 1.1), np.full_like(vin, 1.0)]))
    gains = 4.2 * 1.008 ** (np.arange(16) - 8)
    write_trim(tmp_path / "trim.txt", *trim_record(gains))
    write_trim(tmp_path / "trim_reference.txt", *trim_record(gains), supply=1.89)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        transfer.main_drift()


def test_offset_main(tmp_path, monkeypatch, capsys):
    vin = np.linspace(-0.02, 0.02, 21)
    with open(tmp_path / "offset.txt", "w") as handle:
        handle.write("v-sweep residue\n")
        np.savetxt(handle, np.column_stack([vin, 4.2 * (vin + 0.8e-3)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transfer.main_offset()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(-0.8, rel=1e-6)


def test_missing_offset_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        transfer.main_offset()
