import shutil
import subprocess
from pathlib import Path

import pytest

from wacbiasguard import counter, counter_bench
from wacbiasguard.counter_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return (CASES / name).read_text()


def summaries(rtl_failures, gate_failures, rtl_unknown=0, gate_unknown=0):
    def one(failures, unknown):
        return {"bench": {"failures": failures}, "reset": {"unknown_outputs": unknown}}

    return {"rtl": one(rtl_failures, rtl_unknown), "gates": one(gate_failures, gate_unknown)}


# bench log
def test_clean_bench_log():
    summary = counter_bench.parse_bench(case("counter_bench_pass.log"))
    assert summary == {"checks": 613, "failures": 0, "wraps": 2, "mid_count_resets": 2}


def test_counter_that_stops_at_255_fails_every_cycle_until_reset():
    summary = counter_bench.parse_bench(case("counter_bench_stops_at_255.log"))
    assert summary["failures"] == 60


def test_failure_count_must_match_the_printed_failures():
    log = case("counter_bench_stops_at_255.log")
    first = log.index("FAIL")
    with pytest.raises(BenchError, match="counts 60 failures but printed 59"):
        counter_bench.parse_bench(log[:first] + log[log.index("\n", first) + 1:])


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda log: log.split("END")[0], "0 END lines"),
        (lambda log: log + log.splitlines()[0] + "\n", "2 END lines"),
        (lambda log: log.replace("failures=0", "failures=none"), "unreadable summary"),
        (lambda log: log.replace("checks=613", "checks=300"), "only 300 cycles"),
        (lambda log: log.replace("wraps=2", "wraps=1"), "1 wraps"),
        (lambda log: log.replace("mid_count_resets=2", "mid_count_resets=0"), "0 resets in mid-count"),
        (lambda log: "TIMEOUT at 10000000\n" + log, "time-out"),
        (lambda log: "", "0 END lines"),
    ],
)
def test_garbled_or_truncated_bench_log_fails(damage, message):
    with pytest.raises(BenchError, match=message):
        counter_bench.parse_bench(damage(case("counter_bench_pass.log")))


# reset test log
def test_clean_reset_log():
    summary = counter_bench.parse_reset(case("counter_reset_pass.log"))
    assert summary == {"samples": 40, "unknown_outputs": 0, "unknown_before_reset": 8}


def test_reset_that_misses_the_top_bit_leaves_every_bit_unknown():
    # bit 7 stays unknown, and count + 1 carries it into all eight bits
    assert counter_bench.parse_reset(case("counter_reset_lost_bit.log"))["unknown_outputs"] == 40 * 8


def test_unknown_bits_are_counted_one_by_one():
    log = (
        "UNKNOWN time=24000 count=x0000000\n"
        "UNKNOWN time=34000 count=1z0x0001\n"
        "END samples=40 unknown_outputs=3 unknown_before_reset=8\n"
    )
    assert counter_bench.parse_reset(log)["unknown_outputs"] == 3
    with pytest.raises(BenchError, match="counts 6 unknown bits but printed 3"):
        counter_bench.parse_reset(log.replace("unknown_outputs=3", "unknown_outputs=6"))


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda log: log.replace("unknown_before_reset=8", "unknown_before_reset=0"), "shows nothing about reset"),
        (lambda log: log.replace("samples=40", "samples=12"), "12 cycles"),
        (lambda log: log.replace("unknown_outputs=0 ", "unknown_outputs= "), "unreadable summary"),
        (lambda log: log.splitlines()[1], "0 END lines"),
    ],
)
def test_garbled_or_truncated_reset_log_fails(damage, message):
    with pytest.raises(BenchError, match=message):
        counter_bench.parse_reset(damage(case("counter_reset_pass.log")))


# totals over RTL and gates
@pytest.mark.parametrize("order", [("rtl", "gates"), ("gates", "rtl")])
def test_totals_add_both_netlists_in_either_order(order):
    results = summaries(2, 5, rtl_unknown=0, gate_unknown=3)
    ordered = {name: results[name] for name in order}
    assert counter_bench.combine(ordered) == {"failures": 7, "unknown_outputs": 3}
    swapped = summaries(5, 2, rtl_unknown=3, gate_unknown=0)
    assert counter_bench.combine({name: swapped[name] for name in order}) == {"failures": 7, "unknown_outputs": 3}


def test_totals_need_both_netlists():
    results = summaries(0, 0)
    results.pop("gates")
    with pytest.raises(BenchError, match="not for rtl, gates"):
        counter_bench.combine(results)


# tool and source failures
def test_missing_icarus_fails(tmp_path, monkeypatch):
    real = shutil.which
    monkeypatch.setattr(counter_bench.shutil, "which", lambda tool: None if tool == "iverilog" else real(tool))
    with pytest.raises(BenchError, match="iverilog is not installed"):
        counter_bench.simulate(tmp_path, "counter_tb", [counter_bench.BENCH, counter.RTL])


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "counter.sv"
    broken.write_text(counter.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog failed"):
        counter_bench.simulate(tmp_path / "run", "counter_tb", [counter_bench.BENCH, broken])


# end to end, about a second
def test_bench_passes_on_the_counter(tmp_path, monkeypatch):
    # a relative folder, as make counter-bench gives it
    monkeypatch.chdir(tmp_path)
    results = counter_bench.run("bench")
    for name in counter_bench.NETLISTS:
        assert results[name]["bench"] == {"checks": 613, "failures": 0, "wraps": 2, "mid_count_resets": 2}
        assert results[name]["reset"]["unknown_outputs"] == 0
        assert results[name]["reset"]["unknown_before_reset"] == 8
    assert "sg13g2_dfrbpq_1" in (tmp_path / "bench" / "synth" / counter.GATES).read_text()


def test_bench_catches_the_planted_counter_fault(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(counter.RTL, copy / "rtl" / "counter.sv")
    patch = ROOT / "tests" / "cases" / "faults" / "counter_stops_at_255.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    monkeypatch.setattr(counter, "RTL", copy / "rtl" / "counter.sv")

    results = counter_bench.run(tmp_path / "run")
    assert results["rtl"]["bench"]["failures"] == 60
    assert results["gates"]["bench"]["failures"] == 60
