import math
import shutil
import subprocess

import numpy as np
import pytest

from wacbiasguard.loop import LoopError, phase_margin, read_probe, return_ratio
from wacbiasguard import loop

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 801)
    margin, crossing = phase_margin(frequency, two_pole(frequency))
    # |T| = 1 near 786 kHz for 60 dB with poles at 1 kHz and 1 MHz
    f = 786151.0
    assert abs(two_pole(np.array([f]))[0]) == pytest.approx(1.0, rel=1e-3)
    assert crossing == pytest.approx(f, rel=0.01)
    expected = 180 - math.degrees(math.atan(f / 1e3) + math.atan(f / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)


def test_margin_picks_the_first_crossing_and_sees_a_third_pole():
    frequency = np.logspace(1, 9, 801)
    gain = two_pole(frequency) / (1 + 1j * frequency / 2e6)
    margin, _ = phase_margin(frequency, gain)
    two, _ = phase_margin(frequency, two_pole(frequency))
    assert 25.0 < margin < two - 15.0


def test_positive_feedback_and_bad_data_fail():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(LoopError, match="never falls to unity"):
        phase_margin(frequency[:100], two_pole(frequency[:100]))
    with pytest.raises(LoopError, match="not above unity"):
        phase_margin(frequency, two_pole(frequency) / 1e4)
    with pytest.raises(LoopError):
        phase_margin(frequency[::-1], two_pole(frequency[::-1]))
    bad = two_pole(frequency)
    bad[5] = np.nan
    with pytest.raises(LoopError):
        phase_margin(frequency, bad)


def test_printed_figures_tell_negative_from_positive_feedback():
    frequency = np.logspace(1, 9, 801)
    figures = dict(line.split(" = ") for line in loop.figures(frequency, two_pole(frequency)) if " = " in line)
    assert float(figures["low_phase_deg"]) == pytest.approx(-math.degrees(math.atan(10 / 1e3)), abs=0.01)
    assert float(figures["phase_margin_deg"]) == pytest.approx(phase_margin(frequency, two_pole(frequency))[0], abs=1e-3)
    assert float(figures["dc_loop_gain_db"]) == pytest.approx(60.0, abs=0.01)

    lines = loop.figures(frequency, -two_pole(frequency))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert abs(float(figures["low_phase_deg"])) == pytest.approx(180 - math.degrees(math.atan(10 / 1e3)), abs=0.01)
    assert "phase_margin_deg" not in figures and "crossover_mhz" not in figures
    assert any(line.startswith("no phase margin") for line in lines)

    # a loop that lags by a quarter turn at the lowest point still counts as negative feedback
    lagging = two_pole(frequency) * np.exp(-1j * math.radians(80))
    assert "phase_margin_deg" in " ".join(loop.figures(frequency, lagging))
    with pytest.raises(LoopError):
        loop.figures(frequency[:1], two_pole(frequency[:1]))
    bad = two_pole(frequency)
    bad[0] = np.nan
    with pytest.raises(LoopError):
        loop.figures(frequency, bad)


def test_probe_on_a_known_loop(tmp_path):
    run_known_loop(tmp_path)
    frequency, vectors = read_probe(tmp_path / "tian.data")
    gain = return_ratio(*vectors)
    s = 2j * np.pi * frequency
    shunt = 1 / (1 / 10e3 + 1 / 10e3 + s * 31.831e-12)
    expected = 1e-3 * 1e6 / (1 + s * 1e6 * 159.155e-12) * 1e-3 * shunt
    assert gain == pytest.approx(expected, rel=1e-4)
    margin, _ = phase_margin(frequency, gain)
    check, _ = phase_margin(frequency, expected)
    assert margin == pytest.approx(check, abs=0.1)


def run_known_loop(folder):
    shutil.copy(CASES / "tian_loop.sp", folder)
    result = subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    run_known_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    frequency, _ = read_probe(tmp_path / "tian.data")
    s = 2j * np.pi * frequency
    shunt = 1 / (1 / 10e3 + 1 / 10e3 + s * 31.831e-12)
    expected, _ = phase_margin(frequency, 1e3 / (1 + s * 1e6 * 159.155e-12) * 1e-3 * shunt)
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected, abs=0.1)
    assert float(printed["dc_loop_gain_db"]) == pytest.approx(20 * math.log10(5000), abs=0.05)

    (tmp_path / "tian.data").write_text("frequency vx1 vx1\n1 2 3\n4 5 6\n")
    assert loop.main() == 1
    assert "are not" in capsys.readouterr().err
    (tmp_path / "tian.data").unlink()
    assert loop.main() == 1
    assert "missing" in capsys.readouterr().err
