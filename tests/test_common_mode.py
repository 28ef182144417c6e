import pytest

from measure import bisection, common_mode
from measure.records import MeasurementError
from test_bisection import CASES, bisection_columns, figures, write_columns

BASE_V = (4.1e-3, -2.3e-3, 0.6e-3, -0.6e-3, 2.2e-3, -3.9e-3)


def write_levels(folder, moves):
    """Bisection records at each common mode, with thresholds moved from BASE_V by moves[level] (volts)."""
    for level in common_mode.LEVELS_MV:
        shift = moves.get(level, (0.0,) * 6)
        thresholds = [nominal + base + move for nominal, base, move in zip(bisection.NOMINAL_V, BASE_V, shift)]
        write_columns(folder / f"bisection_{level}.txt", bisection_columns(thresholds))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_known_moves(run_folder, capsys):
    write_levels(run_folder, {850: (-3.2e-3, 0, 0, 0, 0, 1.1e-3), 950: (0, 0, 0.4e-3, 0, 0, 2.4e-3)})
    common_mode.main()
    printed = figures(capsys.readouterr().out)
    assert printed["shift_850_mv"] == pytest.approx(-3.2, abs=0.26)
    assert printed["shift_950_mv"] == pytest.approx(2.4, abs=0.26)
    assert printed["shift_mv"] == pytest.approx(3.2, abs=0.26)


@pytest.mark.parametrize("low, high", [(-6.0e-3, 2.0e-3), (2.0e-3, -6.0e-3)])
def test_largest_move_wins_at_either_end(run_folder, capsys, low, high):
    write_levels(run_folder, {850: (0, low, 0, 0, 0, 0), 950: (0, 0, 0, 0, high, 0)})
    common_mode.main()
    printed = figures(capsys.readouterr().out)
    assert printed["shift_mv"] == pytest.approx(6.0, abs=0.26)
    assert printed["shift_850_mv"] == pytest.approx(low * 1e3, abs=0.26)
    assert printed["shift_950_mv"] == pytest.approx(high * 1e3, abs=0.26)


def test_no_move_reads_zero(run_folder, capsys):
    write_levels(run_folder, {})
    common_mode.main()
    assert figures(capsys.readouterr().out)["shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_level_fails(run_folder):
    write_levels(run_folder, {})
    (run_folder / "bisection_950.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        common_mode.main()


def test_missing_reference_fails():
    with pytest.raises(MeasurementError, match="reference common mode"):
        common_mode.moves({850: {}, 950: {}})


def test_garbled_record_fails(run_folder):
    write_levels(run_folder, {})
    (run_folder / "bisection_850.txt").write_text((CASES / "bisection_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        common_mode.main()


def test_undecided_step_fails(run_folder):
    write_levels(run_folder, {})
    columns = bisection_columns([nominal + base for nominal, base in zip(bisection.NOMINAL_V, BASE_V)])
    columns["d4"][2] = 0.9
    write_columns(run_folder / "bisection_900.txt", columns)
    with pytest.raises(MeasurementError, match="no single decision"):
        common_mode.main()
