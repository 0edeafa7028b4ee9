import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def tcl(tmp_path, body):
    """Runs Tcl lines after the bench library and the measurements; returns the process."""
    script = tmp_path / "startup_test.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'lib.tcl'}\n"
                      f"source {ROOT / 'benches' / 'measure.tcl'}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)


def value(tmp_path, body):
    result = tcl(tmp_path, f"puts [{body}]")
    assert result.returncode == 0, result.stderr
    return float(result.stdout.strip())


def fails(tmp_path, body, text):
    result = tcl(tmp_path, f"puts [{body}]")
    assert result.returncode == 1
    assert text in result.stderr


def write_wrdata(path, times, *columns):
    """A wrdata file: each column follows its own copy of the time."""
    with open(path, "w") as handle:
        for k, time in enumerate(times):
            handle.write(" ".join(f"{time:.9e} {column[k]:.9e}" for column in columns) + "\n")
    return path


# RELEASE OF FAST_START

def test_release_waits_for_synchroniser_and_settling(tmp_path):
    # vreg_ok halfway between edges 191 and 192: seen after two stages and one edge, then 16 cycles
    assert value(tmp_path, "tokla::measure::release_time 0.2e-6 20e-9 4.03e-6 2 16 25") \
        == pytest.approx(0.2e-6 + 210 * 20e-9, abs=1e-15)


def test_release_edge_counts_from_the_edge_before_vreg_ok(tmp_path):
    before = value(tmp_path, "tokla::measure::release_time 0 20e-9 [expr {40 * 20e-9 - 1e-12}] 2 16 25")
    after = value(tmp_path, "tokla::measure::release_time 0 20e-9 [expr {40 * 20e-9 + 1e-12}] 2 16 25")
    assert before == pytest.approx(58 * 20e-9, abs=1e-15)
    assert after == pytest.approx(59 * 20e-9, abs=1e-15)


def test_release_scales_with_the_settling_count(tmp_path):
    assert value(tmp_path, "tokla::measure::release_time 0 20e-9 2.01e-6 2 32 25") \
        == pytest.approx((100 + 3 + 32) * 20e-9, abs=1e-15)


def test_release_never_before_the_least_count(tmp_path):
    assert value(tmp_path, "tokla::measure::release_time 0.2e-6 20e-9 0.25e-6 2 16 25") \
        == pytest.approx(0.2e-6 + 25 * 20e-9, abs=1e-15)


def test_release_needs_vreg_ok_after_enable(tmp_path):
    fails(tmp_path, "tokla::measure::release_time 0.2e-6 20e-9 0.1e-6 2 16 25", "not after enable")


def test_release_rejects_a_garbled_time(tmp_path):
    fails(tmp_path, "tokla::measure::release_time 0.2e-6 20e-9 4.0e-6x 2 16 25", "not a number")


# SETTLING TIME

def exponential(final, start, tau, times):
    return [final + (start - final) * math.exp(-time / tau) for time in times]


def test_settling_of_an_exponential(tmp_path):
    times = [k * 1e-9 for k in range(2001)]
    path = write_wrdata(tmp_path / "rise.txt", times, exponential(1e-4, 0.5e-4, 100e-9, times))
    # 0.5 exp(-t / tau) = 1e-3 at t = tau ln 500
    assert value(tmp_path, f"tokla::measure::settling_time {path} 0 1e-4 1e-3 0") \
        == pytest.approx(100e-9 * math.log(500), abs=1e-10)


def test_settling_from_above_and_with_a_negative_final(tmp_path):
    times = [k * 1e-9 for k in range(2001)]
    above = write_wrdata(tmp_path / "fall.txt", times, exponential(1e-4, 1.5e-4, 100e-9, times))
    negative = write_wrdata(tmp_path / "negative.txt", times, exponential(-1e-4, -0.5e-4, 100e-9, times))
    for path in (above, negative):
        final = -1e-4 if path == negative else 1e-4
        assert value(tmp_path, f"tokla::measure::settling_time {path} 0 {final} 1e-3 0") \
            == pytest.approx(100e-9 * math.log(500), abs=1e-10)


def test_settling_takes_the_last_excursion_in_either_order(tmp_path):
    times = [k * 1e-9 for k in range(3001)]

    def bumps(first, second):
        # square bumps from 0.5 to 1 us and from 2 to 2.2 us
        return [1.0 + (first if 500e-9 <= time < 1000e-9 else second if 2000e-9 <= time < 2200e-9 else 0.0)
                for time in times]

    large_first = write_wrdata(tmp_path / "large_first.txt", times, bumps(0.01, 0.002))
    small_first = write_wrdata(tmp_path / "small_first.txt", times, bumps(0.002, 0.01))
    for path in (large_first, small_first):
        assert value(tmp_path, f"tokla::measure::settling_time {path} 0 1.0 1e-3 0") \
            == pytest.approx(2200e-9, abs=1.1e-9)


def test_settling_starts_at_from(tmp_path):
    times = [k * 1e-9 for k in range(2001)]
    path = write_wrdata(tmp_path / "rise.txt", times, exponential(1e-4, 0.5e-4, 100e-9, times))
    # already inside the band at 1 us
    assert value(tmp_path, f"tokla::measure::settling_time {path} 0 1e-4 1e-3 1e-6") \
        == pytest.approx(1e-6, abs=1e-15)


def test_settling_reads_the_chosen_column(tmp_path):
    times = [k * 1e-9 for k in range(2001)]
    path = write_wrdata(tmp_path / "two.txt", times, [1e-4] * len(times),
                        exponential(1e-4, 0.5e-4, 100e-9, times))
    assert value(tmp_path, f"tokla::measure::settling_time {path} 0 1e-4 1e-3 0") == 0.0
    assert value(tmp_path, f"tokla::measure::settling_time {path} 1 1e-4 1e-3 0") \
        == pytest.approx(100e-9 * math.log(500), abs=1e-10)


def test_settling_fails_when_the_run_ends_outside(tmp_path):
    times = [k * 1e-9 for k in range(301)]
    path = write_wrdata(tmp_path / "short.txt", times, exponential(1e-4, 0.5e-4, 100e-9, times))
    fails(tmp_path, f"tokla::measure::settling_time {path} 0 1e-4 1e-3 0", "from its final value")


def test_settling_fails_when_the_run_starts_late(tmp_path):
    times = [1e-6 + k * 1e-9 for k in range(100)]
    path = write_wrdata(tmp_path / "late.txt", times, [1e-4] * len(times))
    fails(tmp_path, f"tokla::measure::settling_time {path} 0 1e-4 1e-3 0.5e-6", "does not cover")


def test_settling_fails_on_a_garbled_file(tmp_path):
    fails(tmp_path, f"tokla::measure::settling_time {CASES / 'startup_garbled.txt'} 1 8.63e-5 1e-3 0",
          "unreadable line")
    fails(tmp_path, f"tokla::measure::settling_time {tmp_path / 'missing.txt'} 0 1e-4 1e-3 0", "no file")


# WORST DEVIATION

@pytest.mark.parametrize("values, expected", [
    ("100.1 99.85", -0.0015), ("99.85 100.1", -0.0015),
    ("99.9 100.15", 0.0015), ("100.15 99.9", 0.0015),
])
def test_worst_deviation_in_both_orders(tmp_path, values, expected):
    assert value(tmp_path, f"tokla::measure::worst_deviation 100.0 {{{values}}}") \
        == pytest.approx(expected, abs=1e-12)


def test_worst_deviation_fails_on_bad_input(tmp_path):
    fails(tmp_path, "tokla::measure::worst_deviation 100.0 {}", "no values")
    fails(tmp_path, "tokla::measure::worst_deviation 0 {1.0}", "no values")
    fails(tmp_path, "tokla::measure::worst_deviation 100.0 {100.1 failed}", "not a number")
    fails(tmp_path, "tokla::measure::worst_deviation 100.0 {100.1 nan}", "not a number")
