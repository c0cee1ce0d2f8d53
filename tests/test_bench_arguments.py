import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wacbiasguard import trim
from wacbiasguard.trim import main, point_folder

ROOT = Path(__file__).resolve().parents[1]
CURRENTS = [10.02e-6, 9.99e-6, 10.0e-6, 10.01e-6, 9.97e-6, 10.0e-6, 10.03e-6, 10.0e-6]


@pytest.fixture
def by_hand(monkeypatch, tmp_path):
    """A run by hand with a fixed answer in place of ngspice, keeping every folder and deck it was given."""
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    runs = []

    def fake_run(folder, text):
        runs.append((Path(folder), text))
        return {}, 18, CURRENTS

    monkeypatch.setattr(trim, "run", fake_run)
    return runs, tmp_path


def outside_env():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


# refusals before any simulation
@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--vdd", "5"], "supply of 5 V lies outside the specification's range of 2.7 to 3.6 V"),
        (["--vdd=-3.3"], "supply of -3.3 V lies outside"),
        (["--vdd", "2.69"], "supply of 2.69 V lies outside"),
        (["--vdd", "3.61"], "supply of 3.61 V lies outside"),
        (["--temp", "300"], "temperature of 300 C lies outside the specification's range of -40 to 125 C"),
        (["--temp=-41"], "temperature of -41 C lies outside"),
        (["--temp", "125.5"], "temperature of 125.5 C lies outside"),
        (["--corner", "slow", "--vdd", "2.6", "--temp", "130"], "2.6 V lies outside .* and the temperature of 130 C"),
        (["--corner", "typical"], "unknown corner 'typical'"),
        (["--temp=-300", "--outside"], "below absolute zero"),
        (["--seed", "0"], "mismatch seed"),
    ],
)
def test_a_point_outside_the_ranges_or_a_wrong_name_is_refused(by_hand, capsys, arguments, message):
    runs, folder = by_hand
    assert main(arguments + ["--folder", str(folder / "bench")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err), captured.err
    assert runs == [] and not (folder / "bench").exists()


def test_the_refusal_names_the_way_to_run_the_point_anyway(by_hand, capsys):
    assert main(["--vdd", "5", "--folder", str(by_hand[1])]) == 1
    assert "Give --outside (OUTSIDE=1 to make)" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["abc", "nan", "NaN", "inf", "-inf", "1e400", "", "3,3", "3.3 V"])
@pytest.mark.parametrize("option", ["--vdd", "--temp"])
def test_a_value_that_is_not_a_finite_number_is_refused(by_hand, capsys, option, value):
    runs, folder = by_hand
    with pytest.raises(SystemExit) as stop:
        main([f"{option}={value}", "--folder", str(folder)])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert f"argument {option}: not a" in error and "number" in error
    assert runs == []


@pytest.mark.parametrize(
    "arguments, point",
    [
        (["--corner", "slow", "--vdd", "2.7", "--temp=-40"], ("slow", -40.0, 2.7)),
        (["--corner", "fast", "--vdd", "3.6", "--temp", "125"], ("fast", 125.0, 3.6)),
        (["--corner", "slow"], ("slow", -40, 2.7)),
        ([], ("tt", 27, 3.3)),
    ],
)
def test_the_ends_of_the_ranges_run(by_hand, capsys, arguments, point):
    runs, folder = by_hand
    assert main(arguments + ["--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    name, temp, vdd = point
    assert lines[:3] == [f"corner = {name}", f"temp_c = {temp:g}", f"vdd_v = {vdd:g}"]
    assert not any(line.startswith("warning") for line in lines)
    assert len(runs) == 1 and runs[0][0] == point_folder(folder, name, temp, vdd)
    deck = runs[0][1].splitlines()
    assert f"alter vsup dc = {vdd}" in deck
    (sweep,) = [line for line in deck if line.startswith("dc temp")]
    assert float(sweep.split()[3]) == temp


def test_the_printout_names_the_point_ahead_of_the_outputs(by_hand, capsys):
    runs, folder = by_hand
    assert main(["--corner", "slow", "--temp=-40", "--vdd", "2.7", "--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == [
        "corner = slow",
        "temp_c = -40",
        "vdd_v = 2.7",
        "netlist = schematic cells of cells/",
        f"folder = {folder / 'slow_-40C_2.7V'}",
    ]
    assert lines[5:] == [f"out{index}_ua = {current * 1e6:.4f}" for index, current in enumerate(CURRENTS, 1)] + [
        "trim_code = 18",
        "out_error_pct = 0.3000",
    ]
    assert "mos_ss" in runs[0][1] and "mos_tt" not in runs[0][1]


def test_outside_runs_the_point_and_says_so(by_hand, capsys):
    runs, folder = by_hand
    assert main(["--vdd", "5", "--temp", "300", "--outside", "--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    warning = (
        "warning: the supply of 5 V lies outside the specification's range of 2.7 to 3.6 V and "
        "the temperature of 300 C lies outside the specification's range of -40 to 125 C"
    )
    assert lines[5] == warning and lines[-1] == warning
    assert "out_error_pct = 0.3000" in lines
    assert runs[0][0] == folder / "tt_300C_5V"


def test_a_netlist_replaces_its_own_blocks(by_hand, capsys):
    runs, folder = by_hand
    core = folder / "core_extracted.spice"
    core.write_text("* drawn core\n.subckt core na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring\n.ends core\n")
    assert main(["--netlist", str(core), "--folder", str(folder / "bench")]) == 0
    out = capsys.readouterr().out
    assert f"netlist = {core} (core), schematic cells of cells/ for the rest" in out
    (run_folder, text) = runs[0]
    assert run_folder == folder / "bench" / "tt_27C_3.3V_core_extracted"
    assert text.count(".subckt core ") == 1 and "* drawn core" in text and ".subckt mirror " in text


def test_a_netlist_that_is_missing_or_defines_no_block_is_refused(by_hand, capsys):
    runs, folder = by_hand
    assert main(["--netlist", str(folder / "none.spice"), "--folder", str(folder)]) == 1
    assert "does not exist" in capsys.readouterr().err
    other = folder / "other.spice"
    other.write_text(".subckt buffer a y\n.ends buffer\n")
    assert main(["--netlist", str(other), "--folder", str(folder)]) == 1
    assert "defines none of the blocks" in capsys.readouterr().err
    assert runs == []


# folder naming
def test_every_point_has_its_own_folder():
    assert point_folder("build/bench", "slow", -40, 2.7) == Path("build/bench/slow_-40C_2.7V")
    assert point_folder("build/bench", "tt", 27.0, 3.3) == point_folder("build/bench", "tt", 27, 3.3)
    assert point_folder("build/bench", "tt", -0.0, 3.3) == Path("build/bench/tt_0C_3.3V")
    assert point_folder("b", "fast", 125, 3.6, seed=3) == Path("b/fast_125C_3.6V/seed3")
    assert point_folder("b", "tt", 27, 3.3, "build/core_extracted.spice") == Path("b/tt_27C_3.3V_core_extracted")
    points = [(name, temp, vdd) for name in ("tt", "slow", "fast") for temp in (-40, 27, 125) for vdd in (2.7, 3.3, 3.6)]
    points += [("tt", 27, 3.31), ("tt", 27.5, 3.3), ("tt", -27, 3.3)]
    assert len({point_folder("b", *point) for point in points}) == len(points)


# signoff's command bench
def test_signoff_points_are_not_range_checked_and_print_as_before(by_hand, capsys, monkeypatch):
    runs, folder = by_hand
    header = folder / "header.spice"
    header.write_text(".lib /kit/models/cornerMOShv.lib mos_ff\n")
    netlist = folder / "netlist.spice"
    netlist.write_text(".subckt core na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "signoff"))
    monkeypatch.setenv("SIGNOFF_TEMP", "150")
    monkeypatch.setenv("SIGNOFF_VDD", "4")
    assert main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"out{index}_ua = {current * 1e6:.4f}" for index, current in enumerate(CURRENTS, 1)] + [
        "trim_code = 18",
        "out_error_pct = 0.3000",
    ]
    assert runs[0][0] == folder / "signoff"
    assert "alter vsup dc = 4.0" in runs[0][1] and "dc temp 27.0 150.0" in runs[0][1] and "mos_ff" in runs[0][1]

    monkeypatch.setenv("SIGNOFF_VDD", "abc")
    assert main([]) == 1
    assert "error:" in capsys.readouterr().err


# the module and make, as the user runs them
def run(command, env=None):
    return subprocess.run(command, cwd=ROOT, env=env or outside_env(), capture_output=True, text=True, timeout=60)


def test_the_module_refuses_an_outside_point_before_any_simulation(tmp_path):
    result = run([sys.executable, "-m", "wacbiasguard.trim", "--vdd", "5", "--folder", str(tmp_path / "bench")])
    assert result.returncode == 1 and result.stdout == ""
    assert "supply of 5 V lies outside" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "bench").exists()


@pytest.mark.parametrize(
    "variables, message",
    [
        (["VDD=5"], "supply of 5 V lies outside"),
        (["VDD=-3.3"], "supply of -3.3 V lies outside"),
        (["TEMP=300"], "temperature of 300 C lies outside"),
        (["VDD=abc"], "argument --vdd: not a number: 'abc'"),
        (["TEMP=nan"], "argument --temp: not a finite number: 'nan'"),
        (["VDD=inf"], "argument --vdd: not a finite number: 'inf'"),
        (["CORNER=typical"], "unknown corner 'typical'"),
        (["CORNER=slow", "TEMP=-40", "VDD=2.7 V"], "argument --vdd: not a number: '2.7 V'"),
        (["VDD=5", "OUTSIDE=yes"], "Give --outside \\(OUTSIDE=1 to make\\)"),
    ],
)
def test_make_bench_refuses_bad_input(variables, message):
    # -o keeps make from installing the Python packages again
    result = run(["make", "--no-print-directory", "-s", "-o", "build/.requirements", "bench", *variables])
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert "out1_ua" not in result.stdout and "Traceback" not in result.stderr


def test_make_bench_passes_outside_and_netlist_on():
    result = run(["make", "-n", "-o", "build/.requirements", "bench", "VDD=5", "OUTSIDE=1", "NETLIST=build/core_extracted.spice"])
    assert result.returncode == 0
    command = " ".join(result.stdout.split())
    assert "-m wacbiasguard.trim --corner='tt' --vdd='5' --outside --netlist='build/core_extracted.spice'" in command
    plain = run(["make", "-n", "-o", "build/.requirements", "bench", "CORNER=slow", "TEMP=-40", "VDD=2.7", "OUTSIDE=0"])
    assert "--corner='slow' --temp='-40' --vdd='2.7'" in plain.stdout and "--outside" not in plain.stdout


# the kit
def without_kit(root=None):
    env = outside_env()
    env.pop("PDK_ROOT", None)
    if root is not None:
        env["PDK_ROOT"] = str(root)
    return env


def test_tables_need_pdk_root(tmp_path):
    out = tmp_path / "tables"
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    cases = [
        (without_kit(), "PDK_ROOT is not set"),
        (without_kit(nokit), f"PDK_ROOT={nokit} holds no ihp-sg13g2 folder"),
        (without_kit(tmp_path / "missing"), "holds no ihp-sg13g2 folder"),
    ]
    for env, message in cases:
        result = run([sys.executable, "-m", "wacbiasguard.tables", "--out", str(out)], env)
        assert result.returncode == 1, result.stderr
        assert message in result.stderr and "Traceback" not in result.stderr
        assert not out.exists()

    (nokit / "ihp-sg13g2").mkdir()
    result = run([sys.executable, "-m", "wacbiasguard.tables", "--out", str(out)], without_kit(nokit))
    assert result.returncode == 1 and "ihp-sg13g2 models are not under" in result.stderr


def test_make_tables_without_pdk_root_fails_plainly():
    result = run(["make", "--no-print-directory", "-s", "-o", "build/.requirements", "tables"], without_kit())
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr and "Traceback" not in result.stderr


def test_bench_without_pdk_root_fails_plainly(tmp_path):
    result = run([sys.executable, "-m", "wacbiasguard.trim", "--folder", str(tmp_path)], without_kit(tmp_path / "nokit"))
    assert result.returncode == 1 and result.stdout == ""
    assert "holds no ihp-sg13g2 folder" in result.stderr
