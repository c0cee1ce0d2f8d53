import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SYSTEM_PATH = "/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin"
VENV = f"{ROOT}/build/venv"

# the README's two commands and the other targets that run Python
PYTHON_TARGETS = ["bench", "test", "model", "datasheet", "counter-bench", "counter-flow", "substrate-compare", "crossings"]

# an interpreter and what it is asked to run
CALL = re.compile(r"'?(\S*python[\d.]*)'? +(-m +\S+|-c|\S+\.py)")


def clean_shell(home, **variables):
    return {"PATH": SYSTEM_PATH, "HOME": str(home), **variables}


def make(arguments, env, cwd=ROOT):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=cwd, env=env, capture_output=True, text=True, timeout=60)


def calls(text):
    """What make would run with Python, its messages left out."""
    text = re.sub(r'echo "[^"]*"', "", text)
    return [(match[1], " ".join(match[2].split())) for match in CALL.finditer(text)]


def test_python_targets_run_the_venv(tmp_path):
    for target in PYTHON_TARGETS:
        result = make(["-n", "-B", target], clean_shell(tmp_path))
        assert result.returncode == 0, result.stderr
        found = calls(result.stdout)

        # the venv is made from python3 and filled from requirements.txt, ahead of the rest
        assert found[:3] == [("python3", "-c"), ("python3", "-m venv"), (f"{VENV}/bin/python", "-m pip")], target
        assert "-m pip install --disable-pip-version-check -r requirements.txt" in result.stdout
        assert result.stdout.index("touch build/.requirements") < result.stdout.index("-m wacbiasguard")
        assert len(found) > 3
        for interpreter, program in found[3:]:
            assert interpreter == f"{VENV}/bin/python", (target, program)


def test_make_test_keeps_its_order(tmp_path):
    result = make(["-n", "-B", "test"], clean_shell(tmp_path))
    assert result.returncode == 0, result.stderr
    steps = ["wacbiasguard.tables", "wacbiasguard.rules", "wacbiasguard.extracted", "wacbiasguard.counter ",
             "wacbiasguard.substrate ", "-m pytest", "signoff run"]
    places = [result.stdout.index(step) for step in steps]
    assert places == sorted(places)
    # the sub-make of the substrate networks is handed the same venv
    assert result.stdout.count(f"{VENV}/bin/python -m wacbiasguard.substrate ") == 6
    assert result.stdout.count("-m pip install") == 1


def test_venv_bin_leads_the_exported_path(tmp_path):
    show = ["-s", "--eval", 'show: ; @echo "$$VENV $$PATH"', "show"]
    result = make(show, clean_shell(tmp_path))
    assert result.stdout.split() == [VENV, f"{VENV}/bin:{SYSTEM_PATH}"]

    # a venv handed down is used as it is, and not put on the path twice
    handed = str(tmp_path / "venv")
    result = make(show, clean_shell(tmp_path, VENV=handed, PATH=f"{handed}/bin:{SYSTEM_PATH}"))
    assert result.stdout.split() == [handed, f"{handed}/bin:{SYSTEM_PATH}"]
    result = make(["-n", "bench"], clean_shell(tmp_path, VENV=handed))
    assert calls(result.stdout) == [(f"{handed}/bin/python", "-m wacbiasguard.trim")]


def project_copy(folder):
    """The Makefile and requirements.txt alone, so that a venv is never made in the project's build."""
    folder.mkdir()
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, folder / name)
    return folder


def stand_in(case, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target)
    target.chmod(0o755)
    return target


def test_python_without_venv_fails_plainly(tmp_path):
    folder = project_copy(tmp_path / "project")
    python = stand_in("python_without_venv", tmp_path / "bin" / "python3")
    result = make(["venv", f"PYTHON={python}"], clean_shell(tmp_path), folder)
    assert result.returncode != 0
    assert f"error: {python} has no venv module with ensurepip" in result.stderr
    assert "install python3-venv" in result.stderr and "Traceback" not in result.stderr
    assert not (folder / "build" / "venv").exists() and not (folder / "build" / ".requirements").exists()

    result = make(["venv", f"PYTHON={tmp_path}/absent/python3"], clean_shell(tmp_path), folder)
    assert result.returncode != 0
    assert f"error: {tmp_path}/absent/python3 is not installed" in result.stderr


def test_pip_failure_fails_plainly(tmp_path):
    folder = project_copy(tmp_path / "project")
    stand_in("python_without_index", folder / "build" / "venv" / "bin" / "python")
    result = make(["venv"], clean_shell(tmp_path), folder)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    ours = next(index for index, line in enumerate(lines) if line.startswith("error: pip could not install requirements.txt"))
    assert "ERROR: No matching distribution found for numpy>=1.24" in lines[:ours]
    assert "Retrying" not in result.stderr + result.stdout
    assert not (folder / "build" / ".requirements").exists()

    # once it has worked, a second make installs nothing
    (folder / "build" / ".requirements").touch()
    result = make(["venv"], clean_shell(tmp_path), folder)
    assert result.returncode == 0 and "installing" not in result.stdout
