import pytest

from wacbiasguard.spice import SpiceError
from wacbiasguard.trim import CODES, check_seed, deck, parse, with_mismatch, worst_error_pct


def log(errors, chosen, currents):
    lines = [f"search {code} {error}" for code, error in enumerate(errors)]
    lines.append(f"chosen {chosen}")
    lines += [f"output {index} {current:e}" for index, current in enumerate(currents, 1)]
    return "Circuit: trim\n" + "\n".join(lines) + "\n"


def test_worst_error_is_the_largest_distance_either_side():
    assert worst_error_pct([10e-6] * 7 + [10.5e-6]) == pytest.approx(5.0)
    assert worst_error_pct([9.2e-6] + [10.1e-6] * 7) == pytest.approx(8.0)
    assert worst_error_pct([10.1e-6] * 7 + [9.2e-6]) == pytest.approx(8.0)
    assert worst_error_pct([10.3e-6, 9.8e-6]) == pytest.approx(3.0)
    with pytest.raises(SpiceError):
        worst_error_pct([])


def test_parse_reads_a_search():
    errors = [abs(code - 20) + 0.5 for code in range(CODES)]
    currents = [10.01e-6, 9.99e-6, 10.02e-6, 10.0e-6, 9.98e-6, 10.0e-6, 10.03e-6, 10.0e-6]
    search, code, read = parse(log(errors, 20, currents))
    assert code == 20 and search[31] == pytest.approx(11.5)
    assert read == pytest.approx(currents)


def test_parse_takes_the_first_code_on_a_tie_and_refuses_a_wrong_choice():
    errors = [5.0] * CODES
    errors[7] = errors[9] = 1.0
    parse(log(errors, 7, [10e-6] * 8))
    with pytest.raises(SpiceError, match="chose code 9 where code 7"):
        parse(log(errors, 9, [10e-6] * 8))


@pytest.mark.parametrize(
    "text, message",
    [
        (log([1.0] * (CODES - 1), 0, [10e-6] * 8), "reported 31 of 32 codes"),
        (log([1.0] * CODES, 0, [10e-6] * 7), "7 of 8 output currents"),
        (log([1.0] * CODES, 0, [10e-6] * 8).replace("chosen 0", "chosen"), "did not report its code"),
        (log([1.0] * CODES, 0, [10e-6] * 8).replace("output 3 1", "output 3 x1"), "7 of 8 output currents"),
        ("", "reported 0 of 32 codes"),
    ],
)
def test_parse_refuses_missing_or_garbled_lines(text, message):
    with pytest.raises(SpiceError, match=message):
        parse(text)


def test_deck_trims_at_27_c_and_3v3_then_moves_to_the_point():
    text = deck("* models", "* cells", -40.0, 2.7)
    search = text.index("dc vcode 0 31 1")
    assert text.index("option temp = 27.0") < search < text.index("alter vsup dc = 2.7")
    assert "dc temp 27.0 -40.0 -6.7" in text
    assert ".subckt wacbiasguard " in text and ".include" not in text.split("* cells")[1].split(".control")[0].lower()
    same = deck("* models", "* cells", 27.0, 3.3)
    assert "dc temp 26.0 27.0 1" in same


MODELS = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss"""


def test_a_seed_switches_every_section_with_mismatch_models():
    text = with_mismatch(MODELS, 3)
    assert text.splitlines() == [
        ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch",
        ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch",
        ".lib /kit/models/cornerRES.lib res_wcs_mismatch",
        ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch",
        ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch",
        ".lib /kit/models/cornerDIO.lib dio_ss",
        ".option seed=3",
    ]
    assert with_mismatch(text.rsplit("\n", 1)[0], 4).count("_mismatch_mismatch") == 0
    for bad in (0, -2, "3"):
        with pytest.raises(SpiceError, match="mismatch seed"):
            with_mismatch(MODELS, bad)


def test_a_sample_from_signoff_must_carry_its_seed():
    header = with_mismatch(MODELS, 12) + "\n.temp -40\n"
    check_seed(header, "12")
    check_seed(MODELS, "")
    with pytest.raises(SpiceError, match="do not carry .option seed=7"):
        check_seed(header, "7")
    with pytest.raises(SpiceError, match="do not carry .option seed=1"):
        check_seed(header, "1")
    with pytest.raises(SpiceError, match="no mismatch section"):
        check_seed(MODELS + "\n.option seed=12", "12")
