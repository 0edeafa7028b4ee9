import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_tcl(tmp_path, body):
    script = tmp_path / "flow_test.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'flow.tcl'}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=20)


def tcl_result(tmp_path, expression):
    """Value of one Tcl expression after flow.tcl is sourced; a Tcl error fails the test."""
    result = run_tcl(tmp_path, f"puts [{expression}]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def tcl_error(tmp_path, expression):
    """Error message of a Tcl expression that must fail."""
    result = run_tcl(tmp_path, f"puts [{expression}]")
    assert result.returncode != 0, f"{expression} returned {result.stdout.strip()}"
    return result.stderr


def case(name):
    return f"[flow::read_text {CASES / name}]"


def text(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content)
    return f"[flow::read_text {path}]"


# ROUTING VIOLATIONS

def test_clean_route_counts_the_last_iteration(tmp_path):
    empty = text(tmp_path, "empty.rpt", "")
    assert tcl_result(tmp_path, f"flow::route_violations {case('flow_route_clean.txt')} {empty}") == "0"


def test_route_with_violations(tmp_path):
    expression = f"flow::route_violations {case('flow_route_dirty.txt')} {case('flow_route_dirty.rpt')}"
    assert tcl_result(tmp_path, expression) == "3"


def test_report_and_log_that_disagree_fail(tmp_path):
    empty = text(tmp_path, "empty.rpt", "")
    message = tcl_error(tmp_path, f"flow::route_violations {case('flow_route_dirty.txt')} {empty}")
    assert "lists 0 violations and the log 3" in message
    message = tcl_error(tmp_path, f"flow::route_violations {case('flow_route_clean.txt')} {case('flow_route_dirty.rpt')}")
    assert "lists 3 violations and the log 0" in message


@pytest.mark.parametrize("log, report", [
    ("Elapsed time: 0:00.66\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "Error: DRC report writer stopped\n"),
])
def test_garbled_route_reports_fail(tmp_path, log, report):
    expression = f"flow::route_violations {text(tmp_path, 'route.log', log)} {text(tmp_path, 'drc.rpt', report)}"
    tcl_error(tmp_path, expression)


def test_missing_drc_report_fails(tmp_path):
    assert "missing" in tcl_error(tmp_path, f"flow::read_text {tmp_path / 'nothing.rpt'}")


# ANTENNAS

def test_antenna_count_from_the_measurement(tmp_path):
    assert tcl_result(tmp_path, f"flow::antenna_violations {case('flow_measure_slow.txt')}") == "0"


def test_antenna_count_is_of_nets_not_pins(tmp_path):
    log = text(tmp_path, "ant.log", "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n")
    assert tcl_result(tmp_path, f"flow::antenna_violations {log}") == "2"


@pytest.mark.parametrize("content", [
    "",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_missing_or_repeated_antenna_count_fails(tmp_path, content):
    tcl_error(tmp_path, f"flow::antenna_violations {text(tmp_path, 'ant.log', content)}")


# SLACK

def test_slack_of_the_measurement(tmp_path):
    log = case("flow_measure_slow.txt")
    assert float(tcl_result(tmp_path, f"flow::worst_slack {log} max")) == pytest.approx(0.5503)
    assert float(tcl_result(tmp_path, f"flow::worst_slack {log} min")) == pytest.approx(0.2266)


def test_negative_slack_keeps_its_sign_and_size(tmp_path):
    log = text(tmp_path, "sta.log", "worst slack max -0.2500\nworst slack min 1.5e-1\n")
    assert float(tcl_result(tmp_path, f"flow::worst_slack {log} max")) == pytest.approx(-0.25)
    assert float(tcl_result(tmp_path, f"flow::worst_slack {log} min")) == pytest.approx(0.15)


@pytest.mark.parametrize("content", [
    "",
    "worst slack max INF\n",
    "worst slack max 0.3\nworst slack max 0.4\n",
    "worst slack min 0.3\n",
    "worst slack max 0.3 ns extra\n",
])
def test_missing_or_garbled_slack_fails(tmp_path, content):
    tcl_error(tmp_path, f"flow::worst_slack {text(tmp_path, 'sta.log', content)} max")


@pytest.mark.parametrize("pair", ["0.3 -0.1", "-0.1 0.3"])
def test_worst_of_two_slacks_in_either_order(tmp_path, pair):
    assert float(tcl_result(tmp_path, f"flow::worst {pair}")) == pytest.approx(-0.1)


def test_worst_of_nothing_fails(tmp_path):
    tcl_error(tmp_path, "flow::worst")


# OTHER FIGURES

def test_cells_and_areas(tmp_path):
    log = case("flow_measure_slow.txt")
    assert float(tcl_result(tmp_path, f"flow::value {log} cells")) == 2885
    assert float(tcl_result(tmp_path, f"flow::value {log} core_area_um2")) == pytest.approx(60245.28)
    tcl_error(tmp_path, f"flow::value {log} die_area_um2")


def test_wall_and_cpu_seconds(tmp_path):
    wall, cpu = tcl_result(tmp_path, 'flow::times "528.53 1377.35 17.34\n"').split()
    assert float(wall) == pytest.approx(528.53)
    assert float(cpu) == pytest.approx(1394.69)


def test_time_record_of_a_failed_command_fails(tmp_path):
    tcl_error(tmp_path, 'flow::times "Command exited with non-zero status 2\n4.10 3.90 0.20\n"')


# WHOLE SCRIPT

def test_script_without_the_flow_prints_no_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl")], capture_output=True, text=True,
                            env=environment, cwd=tmp_path, timeout=20)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert "=" not in result.stdout


# CORES

def run_cores(tmp_path, environment, drop=()):
    script = tmp_path / "cores.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'flow.tcl'}\nputs [flow::cores]\n")
    environment = {name: value for name, value in {**os.environ, **environment}.items() if name not in drop}
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=20, env=environment)


def test_cores_are_held_to_four(tmp_path):
    assert run_cores(tmp_path, {"NUM_CORES": "8"}).stdout.strip() == "4"
    assert run_cores(tmp_path, {"NUM_CORES": "2"}).stdout.strip() == "2"


def test_cores_ignore_the_thread_setting_of_signoff(tmp_path):
    result = run_cores(tmp_path, {"OMP_NUM_THREADS": "1"}, drop=("NUM_CORES",))
    machine = int(subprocess.run(["env", "-u", "OMP_NUM_THREADS", "nproc"], capture_output=True, text=True).stdout)
    assert result.stdout.strip() == str(min(machine, 4))


@pytest.mark.parametrize("count", ["0", "four", "-2"])
def test_a_garbled_core_count_fails(tmp_path, count):
    result = run_cores(tmp_path, {"NUM_CORES": count})
    assert result.returncode != 0
