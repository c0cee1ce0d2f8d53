import math

import pytest

from wacbiasguard import spice
from wacbiasguard.spice import SpiceError
from wacbiasguard.tables import WIDTH_UM, rows_from_data
from wacbiasguard.trim import complete


def test_rows_from_data_known_answers():
    # pmos sweep: negative vgs and ids, a leakage point that is dropped
    text = "-0.1 -1e-15 -0.1 1e-14 -0.1 1e-16 -0.1 1e-15\n-1.0 -20e-6 -1.0 200e-6 -1.0 2e-6 -1.0 10e-15\n"
    (row,) = rows_from_data(text, "tt", "pmos", 1.0)
    assert row["vgs_v"] == pytest.approx(1.0)
    assert row["id_per_w_ua_um"] == pytest.approx(20.0 / WIDTH_UM)
    assert row["gm_id_per_v"] == pytest.approx(10.0)
    assert row["gain_gm_gds"] == pytest.approx(100.0)
    assert row["ft_mhz"] == pytest.approx(200e-6 / (2 * math.pi * 10e-15) / 1e6)


@pytest.mark.parametrize("text", ["1 2 3\n", "1 2 3 4 5 6 7 x\n"])
def test_rows_from_data_refuses_garbled_lines(text):
    with pytest.raises(SpiceError):
        rows_from_data(text, "tt", "nmos", 1.0)


def test_corners_and_bad_corner_names():
    assert spice.corner("slow") == spice.CORNERS["slow"]
    assert spice.CORNERS["slow"]["temp"] == -40 and spice.CORNERS["fast"]["vdd"] == 3.6
    for name in ("hot", "typical", "TT", ""):
        with pytest.raises(SpiceError, match=f"unknown corner '{name}'"):
            spice.corner(name)


def test_model_lines_need_the_kit(monkeypatch, tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(SpiceError, match="holds no ihp-sg13g2 folder"):
        spice.model_lines("tt")

    ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ngspice.mkdir(parents=True)
    with pytest.raises(SpiceError, match="models are not under"):
        spice.model_lines("tt")

    (ngspice / "models").mkdir()
    (ngspice / "models" / "cornerMOShv.lib").write_text("* stand-in\n")
    (ngspice / "osdi").mkdir()
    (ngspice / "osdi" / "psp103.osdi").write_text("")
    with pytest.raises(SpiceError, match="OSDI models mosvar.osdi, psp103_nqs.osdi, r3_cmc.osdi are not under"):
        spice.spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()

    for name in spice.OSDI:
        (ngspice / "osdi" / name).write_text("")
    assert spice.model_lines("tt").startswith(f".lib {ngspice / 'models'}/cornerMOSlv.lib mos_tt")
    spice.spiceinit(tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.model_lines("tt")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.kit_folder()


def test_complete_adds_only_the_blocks_that_are_missing():
    text = complete(".subckt core na nb\n.ends core\n")
    assert text.count(".subckt core") == 1
    for block in ("generator", "opamp", "startup", "mirror", "trim"):
        assert f".subckt {block} " in text
    assert ".include" not in text.lower()
