import os
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

FAKE_NGSPICE = """#!/bin/sh
delay=$(sed -n 's/^\\* sleep \\([0-9.]*\\)/\\1/p' "$2")
sleep "$delay"
echo "ngspice stand-in"
echo "value = $delay"
echo "niceness = $(nice)"
if grep -q '^\\* fail' "$2"; then echo "Error: planted failure"; exit 1; fi
"""


def run_tcl(tmp_path, body, timeout=20):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    runs = tmp_path / "runs"
    runs.mkdir(exist_ok=True)
    script = tmp_path / "bench.tcl"
    # other simulations on the machine must not hold these runs back
    script.write_text(f"source {ROOT / 'benches' / 'lib.tcl'}\nset tokla::cores 1000\n{body}\n")
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", SIGNOFF_DIR=str(runs),
               SIGNOFF_CORNER="tt", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    start = time.monotonic()
    result = subprocess.run(["tclsh", str(script)], env=env, capture_output=True, text=True,
                            timeout=timeout)
    return result, time.monotonic() - start


def run_equal_decks(tmp_path, count, seconds, settings):
    """count decks of the given length side by side, after the Tcl lines of settings; returns the wall time."""
    scripts = " ".join(f'{{tokla::simulate r{k} "* sleep {seconds}"}}' for k in range(count))
    result, elapsed = run_tcl(tmp_path, f"{settings}\ntokla::parallel {scripts}\nputs done")
    assert result.returncode == 0, result.stderr
    return elapsed


# CONCURRENT RUNS

def test_parallel_results_in_order_and_side_by_side(tmp_path):
    body = """
set r [tokla::parallel \\
    {tokla::value [tokla::simulate a "* sleep 1.2"] value} \\
    {tokla::simulate b "* sleep 0.4"; tokla::value [tokla::simulate c "* sleep 0.2"] value} \\
    {expr {7}}]
puts "results $r"
"""
    result, elapsed = run_tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert "results 1.2 0.2 7" in result.stdout
    # side by side the three runs take about as long as the longest
    assert elapsed < 1.2 + 0.4 + 0.2


def test_parallel_holds_the_job_limit(tmp_path):
    # four runs of 0.5 s, two at a time, take two rounds
    assert run_equal_decks(tmp_path, 4, 0.5, "set tokla::jobs 2") >= 1.0


def test_failed_run_inside_parallel_fails_the_bench(tmp_path):
    body = """
tokla::parallel {tokla::simulate bad "* sleep 0.1\\n* fail"} {tokla::simulate slow "* sleep 5"}
puts reached
"""
    result, elapsed = run_tcl(tmp_path, body)
    assert result.returncode != 0
    assert "planted failure" in result.stderr
    assert "reached" not in result.stdout
    assert elapsed < 4


def test_script_error_inside_parallel_fails_the_bench(tmp_path):
    body = """
tokla::parallel {tokla::simulate fine "* sleep 0.2"; no_such_command}
puts reached
"""
    result, _ = run_tcl(tmp_path, body)
    assert result.returncode != 0
    assert "no_such_command" in result.stderr
    assert "reached" not in result.stdout


def test_missing_value_fails(tmp_path):
    body = 'tokla::value [lindex [tokla::parallel {tokla::simulate a "* sleep 0.1"}] 0] other'
    result, _ = run_tcl(tmp_path, body)
    assert result.returncode != 0
    assert "no figure other" in result.stderr


def test_parallel_inside_parallel_fails(tmp_path):
    body = "tokla::parallel {tokla::parallel {expr 1}}\nputs reached"
    result, _ = run_tcl(tmp_path, body)
    assert result.returncode != 0
    assert "reached" not in result.stdout


def test_waiting_runs_keep_their_order(tmp_path):
    # a script that chains two runs must not take the slot of a run that waits
    body = """
set tokla::jobs 1
set order {}
tokla::parallel \\
    {tokla::simulate a "* sleep 0.2"; lappend ::order a; tokla::simulate c "* sleep 0.2"; lappend ::order c} \\
    {tokla::simulate b "* sleep 0.2"; lappend ::order b}
puts "order $order"
"""
    result, _ = run_tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert "order a b c" in result.stdout


def test_benches_run_below_the_loop_priority(tmp_path):
    body = """
set low [tokla::simulate a "* sleep 0.1"]
set tokla::niceness 0
lassign [tokla::parallel {tokla::simulate b "* sleep 0.1"}] normal
puts "niceness [expr {[tokla::value $low niceness] - [tokla::value $normal niceness]}]"
"""
    result, _ = run_tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert "niceness 10" in result.stdout


def test_a_full_machine_runs_one_at_a_time(tmp_path):
    # each run sees at least its own simulation on a one-core machine
    assert run_equal_decks(tmp_path, 3, 0.4, "set tokla::cores 1") >= 1.2


def test_a_bench_that_does_not_yield_keeps_its_jobs(tmp_path):
    assert run_equal_decks(tmp_path, 3, 0.4, "set tokla::cores 1\nset tokla::yields 0") < 1.0
