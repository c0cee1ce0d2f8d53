import math

import numpy as np
import pytest

from wacbiasguard import model, model_bench
from wacbiasguard.model_bench import BenchError

HEADER = "\n".join(
    [
        ".lib /kit/models/cornerMOShv.lib mos_tt",
        ".lib /kit/models/cornerRES.lib res_typ",
        ".lib /kit/models/cornerHBT.lib hbt_typ",
        ".lib /kit/models/cornerDIO.lib dio_tt",
        ".option seed=1",
    ]
)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# set-up


def test_by_hand_a_missing_extracted_core_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "EXTRACTED", model_bench.ROOT / "build" / "no_such_core.spice")
    with pytest.raises(BenchError, match="make extract"):
        model_bench.hand_netlist()
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 1


def test_an_unknown_corner_fails_clearly(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main(["--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_mismatch_header_swaps_sections_and_fixes_the_seed():
    text = model_bench.with_mismatch(HEADER, 7)
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert text.count(".option seed") == 1 and text.endswith(".option seed=7")
    with pytest.raises(BenchError):
        model_bench.with_mismatch(".lib /kit/models/cornerDIO.lib dio_tt", 7)


def test_decks_drive_code_18_and_keep_noise_off_klu():
    devices = model_bench.devices_deck(HEADER, "* cells", 3.3)
    assert "Vbitc18_1 bitc18_1 0 3.3" in devices and "Vbitc18_4 bitc18_4 0 3.3" in devices
    assert "Vbitc18_0 bitc18_0 0 0" in devices and "Vbitc0_4 bitc0_4 0 0" in devices
    assert "Vbitc31_2 bitc31_2 0 3.3" in devices
    assert devices.count("npn13G2 selft=0") == 1 + len(model_bench.TRIM_CODES) * model.EMITTERS
    noise = model_bench.noise_deck(HEADER, "* cells", 3.3, 27.0)
    assert "Vsup avdd 0 dc 3.3 ac 1" in noise and ".option sparse" in noise
    assert "klu" not in noise.lower()
    whole = model_bench.whole_deck(HEADER, "* cells", 2.7)
    assert "dc temp 125 -40 -5" in whole and ".param code=18" in whole


# readers


def test_read_table_takes_named_columns(tmp_path):
    write_table(tmp_path / "t.data", ["temp-sweep", "a", "b"], [[1, 2, 3], [4, 5, 6]])
    table = model_bench.read_table(tmp_path / "t.data", ["b", "a"], 2)
    assert list(table["a"]) == [2, 5] and list(table["b"]) == [3, 6]


@pytest.mark.parametrize(
    "text, names, rows, message",
    [
        (None, ["a"], 1, "missing"),
        ("", ["a"], 1, "no data"),
        ("x a\n1 2\n", ["b"], 1, "lacks b"),
        ("x a\n1 2\n", ["a"], 2, "rows"),
        ("x a\n1 oops\n", ["a"], 1, "not numbers"),
        ("x a\n1 nan\n", ["a"], 1, "non-finite"),
        ("x a\n1 2\n3\n", ["a"], 2, "differ in length"),
    ],
)
def test_read_table_refuses_missing_or_garbled_files(tmp_path, text, names, rows, message):
    path = tmp_path / "t.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        model_bench.read_table(path, names, rows)


def test_lines_of_wants_every_line_and_only_numbers():
    log = "noise\nmirror 0 1.5 2\nother 3\nmirror 1 2.5 3e-6\n"
    assert model_bench.lines_of(log, "mirror", 2, 2).tolist() == [[1.5, 2.0], [2.5, 3e-6]]
    with pytest.raises(BenchError, match="1 of 2"):
        model_bench.lines_of("mirror 0 1 2\n", "mirror", 2, 2)
    with pytest.raises(BenchError, match="unparsed"):
        model_bench.lines_of("mirror 0 1 x\nmirror 1 1 2\n", "mirror", 2, 2)
    with pytest.raises(BenchError, match="unparsed"):
        model_bench.lines_of("mirror 0 1\nmirror 1 1 2\n", "mirror", 2, 2)


def mirror_log(leg_a=5e-6, outputs=10e-6, leg_b=5e-6, line=0.002, conductance=1e-10):
    working = [(-40.0, 5e-6, 0.7), (27.0, 5e-6, 0.65), (125.0, 5e-6, 0.55)]
    lines = []
    for index, _ in enumerate(working):
        values = [1.1, leg_a, leg_b] + [outputs] * model_bench.OUTPUTS + [1.2]
        lines.append(f"mirror {index} " + " ".join(f"{value:g}" for value in values))
    lines.append(f"terms 0 {line:g} {conductance:g}")
    return "\n".join(lines), working


def test_mirror_ratio_and_terms_are_read():
    log, working = mirror_log(leg_a=5e-6, outputs=10.2e-6, leg_b=4.9e-6)
    mirror = model_bench.read_mirror(log, working)
    assert mirror["ratio"] == pytest.approx([2.04] * 3)
    assert mirror["leg_ratio"] == pytest.approx([0.98] * 3)
    assert mirror["line_per_v"] == pytest.approx(0.002) and mirror["output_conductance"] == pytest.approx(1e-10)
    log, working = mirror_log(outputs=0.0)
    with pytest.raises(BenchError, match="zero or below"):
        model_bench.read_mirror(log, working)
    log, working = mirror_log()
    with pytest.raises(BenchError, match="terms"):
        model_bench.read_mirror(log.replace("terms 0", "term 0"), working)


def opamp_log(offsets, gain, residual=0.0):
    lines = []
    for index, offset in enumerate(offsets):
        shifted = offset + model_bench.GAIN_STEP / gain
        lines.append(f"opamp {index} {offset:.9e} {residual:g} {shifted:.9e} {residual:g}")
    lines.append(f"supply 0 {offsets[-1] + 2e-6 * model_bench.SUPPLY_STEP:.9e} 0")
    return "\n".join(lines)


def test_opamp_offset_and_gain_keep_their_sign():
    result = model_bench.read_opamp(opamp_log([80e-6, -120e-6], 1e5), 2)
    assert result["offsets"].tolist() == pytest.approx([80e-6, -120e-6])
    assert result["gains"].tolist() == pytest.approx([1e5, 1e5], rel=1e-6)
    assert result["offset_per_v"] == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(BenchError, match="sign"):
        model_bench.read_opamp(opamp_log([80e-6, 90e-6], -1e5), 2)
    with pytest.raises(BenchError, match="servo"):
        model_bench.read_opamp(opamp_log([80e-6, 90e-6], 1e5, residual=0.5), 2)


def test_whole_reference_is_sorted_by_temperature(tmp_path):
    temps = model_bench.TEMPS[::-1]
    rows = [[t] + [10e-6 + 1e-9 * t] * model_bench.OUTPUTS for t in temps]
    names = ["temp-sweep"] + [f"i(vs{index})" for index in range(1, model_bench.OUTPUTS + 1)]
    write_table(tmp_path / "whole.data", names, rows)
    currents = model_bench.read_whole(tmp_path)
    assert currents[0, 0] == pytest.approx(10e-6 - 40e-9)
    assert currents[-1, 7] == pytest.approx(10e-6 + 125e-9)
    write_table(tmp_path / "whole.data", names, [[t + 1] + row[1:] for t, row in zip(temps, rows)])
    with pytest.raises(BenchError, match="temperatures"):
        model_bench.read_whole(tmp_path)


def noise_files(folder, thermal=1e-9, solver="SPARSE 1.3", unit_density=9.13e-9):
    freq = np.logspace(0, 7, 71)
    density = 4e-12 * np.sqrt(1 + 2e3 / freq) / np.sqrt(1 + (freq / 1e7) ** 2)
    write_table(folder / "noise.data", ["frequency", "onoise_spectrum"], np.column_stack([freq, density]))
    (folder / "noise_totals.txt").write_text(
        "onoise_total = 7.0e-09\n"
        f"onoise_total_n.xdut.xblocks.xcore.x30.nr1_body thermal noise = {thermal:e}\n"
        "onoise_total_n.xdut.xblocks.xcore.x30.nr1_body 1/f noise = 1e-11\n"
        "onoise_total_n.xdut.xblocks.xmirror.xout1_main_a.nsg13_hv_pmos_flicker = 2e-9\n"
    )
    return f"Using {solver} as Direct Linear Solver\nunit_density {unit_density:g}\nunit_ohm 5036.21\n"


def test_noise_reads_white_level_corner_and_rppd_share(tmp_path):
    noise = model_bench.read_noise(tmp_path, noise_files(tmp_path), 27.0)
    assert noise["white"] == pytest.approx(4e-12, rel=0.03)
    assert noise["corner"] == pytest.approx(2e3, rel=0.05)
    assert noise["rppd_share"] == pytest.approx(1 / 7, rel=1e-6)
    assert noise["unit_ratio"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"thermal": 0.0}, "no noise"),
        ({"solver": "KLU"}, "SPARSE"),
        ({"unit_density": 0.0}, "4kTR"),
    ],
)
def test_noise_fails_when_resistors_are_silent_or_klu_is_used(tmp_path, changes, message):
    log = noise_files(tmp_path, **changes)
    with pytest.raises(BenchError, match=message):
        model_bench.read_noise(tmp_path, log, 27.0)


def test_noise_fails_without_its_files(tmp_path):
    log = noise_files(tmp_path)
    (tmp_path / "noise_totals.txt").unlink()
    with pytest.raises(BenchError, match="noise_totals"):
        model_bench.read_noise(tmp_path, log, 27.0)
    log = noise_files(tmp_path)
    (tmp_path / "noise.data").unlink()
    with pytest.raises(BenchError, match="noise.data"):
        model_bench.read_noise(tmp_path, log, 27.0)


def test_device_fit_recovers_units_and_switches(tmp_path):
    temps = model_bench.TEMPS
    law = model.Vbe(vg0_v=1.0, vbe0_v=0.7, eta=4.0, n0=1.02, n_tc=0.05, r_series_ohm=40.0)
    currents = np.tile(model_bench.NPN_STEP * np.arange(1, model_bench.NPN_POINTS + 1), temps.size)
    write_table(tmp_path / "npn.data", ["i(inpn)-sweep", "vbe_v"],
                np.column_stack([currents, law(currents, np.repeat(temps, model_bench.NPN_POINTS))]))
    unit = 5000 * (1 + 1e-4 * (temps - 27))
    columns, names = [temps, unit], ["temp-sweep", "unit_ohm"]
    for code in model_bench.TRIM_CODES:
        for name, section_unit, switch in (("r1", 290.0, 15.0), ("r2a", 2200.0, 70.0), ("r2b", 2200.0, 70.0)):
            section = model.Section(model.Poly([section_unit]), model.Poly([switch]))
            columns.append(np.full(temps.size, section.resistance(code, 27.0)))
            names.append(f"{name}_c{code}")
    write_table(tmp_path / "resistors.data", names, np.column_stack(columns))
    vbe, fitted_unit, sections, checks = model_bench.fit_devices(model_bench.read_devices(tmp_path))
    assert vbe.n0 == pytest.approx(1.02, rel=1e-6)
    assert fitted_unit(27.0) == pytest.approx(5000.0)
    assert sections["r1"].unit(27.0) == pytest.approx(290.0) and sections["r1"].switch(27.0) == pytest.approx(15.0)
    assert sections["r2a"].resistance(18, 27.0) == pytest.approx(13 * 2200.0 + 2 * 70.0)
    assert max(checks["section_error_pct"].values()) < 1e-9
    assert checks["vbe_residual_mv"] < 1e-6


def test_mismatch_lines_give_sigmas(tmp_path):
    rng = np.random.default_rng(3)
    lines = []
    for copy in range(model_bench.MIRROR_COPIES):
        outputs = 10e-6 * (1 + 0.003 * rng.standard_normal(model_bench.OUTPUTS))
        values = [5e-6, 5e-6] + outputs.tolist()
        lines.append(f"mirror {copy} " + " ".join(f"{value:.9e}" for value in values))
    for copy in range(model_bench.UNIT_COPIES):
        lines.append(f"unit {copy} {5000 * (1 + 0.004 * rng.standard_normal()):.6f}")
        lines.append(f"npn {copy} {0.7 + 0.002 * rng.standard_normal():.6f} {0.6:.6f}")
    for copy in range(model_bench.TRIM_COPIES):
        lines.append(f"section {copy} 3800 28600 28600")
    for copy in range(model_bench.CORE_COPIES):
        offset = 5e-4 * (1 if copy % 2 else -1)
        lines.append(f"offset {copy} {offset:g} {-offset:g}")
    sigmas, details = model_bench.read_mismatch("\n".join(lines), {"r1": 0.1, "r2a": 0.1, "r2b": 0.1})
    assert sigmas["output"] == pytest.approx(0.003, rel=0.2)
    assert details["unit_sigma_pct"] == pytest.approx(0.4, rel=0.3)
    assert sigmas["vbe_q1"] == pytest.approx(0.002, rel=0.3)
    assert sigmas["vbe_q2"] == 0.0
    assert sigmas["offset"] == pytest.approx(5e-4 * math.sqrt(8 / 7), rel=1e-6)
    with pytest.raises(BenchError, match="servo"):
        model_bench.read_mismatch("\n".join(lines).replace(f"offset 0 -0.0005 0.0005", "offset 0 -0.0005 0.5"),
                                  {"r1": 0.1, "r2a": 0.1, "r2b": 0.1})
