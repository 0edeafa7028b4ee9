import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def run_tcl(folder, script):
    path = folder / "bench.tcl"
    path.write_text(f"source {ROOT / 'benches' / 'lib.tcl'}\n"
                    f"source {ROOT / 'benches' / 'loop_blocks.tcl'}\n{script}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.71", SIGNOFF_CORNER="slow",
               SIGNOFF_PROCESS="ss")
    return subprocess.run(["tclsh", str(path)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def state_with(tmp_path, changes):
    text = (CASES / "start_state.ic").read_text()
    for node, value in changes.items():
        lines = [f".ic v({node}) = {value}" if line.startswith(f".ic v({node}) = ") else line
                 for line in text.splitlines()]
        assert lines != text.splitlines()
        text = "\n".join(lines) + "\n"
    path = tmp_path / "state.ic"
    path.write_text(text)
    return path


# SETTLED FILTERS

def test_settled_state_passes_with_its_largest_drop(tmp_path):
    result = run_tcl(tmp_path, f"loop::check_settled {CASES / 'start_state.ic'}")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["start_filter_mv"] == pytest.approx(0.00075, rel=1e-3)


@pytest.mark.parametrize("changes, expected_mv", [
    ({"xpll.vref": "1.367209870e+00", "xpll.xldo.ibf": "6.806410200e-01"}, 0.6),
    ({"xpll.vref": "1.367609870e+00", "xpll.xldo.ibf": "6.798410200e-01"}, 0.6),
])
def test_largest_drop_is_taken_in_either_order(tmp_path, changes, expected_mv):
    result = run_tcl(tmp_path, f"loop::check_settled {state_with(tmp_path, changes)}")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["start_filter_mv"] == pytest.approx(expected_mv, rel=1e-3)


@pytest.mark.parametrize("node, value, pair", [
    ("xpll.vref", "1.3400e+00", "xpll.xbias.t4 to xpll.vref"),
    ("xpll.xbias.ngf", "6.3212e-01", "xpll.xbias.ng to xpll.xbias.ngf"),
    ("xpll.xldo.ibf", "6.7844e-01", "xpll.ib_aux to xpll.xldo.ibf"),
])
def test_unsettled_filter_fails_and_names_it(tmp_path, node, value, pair):
    result = run_tcl(tmp_path, f"loop::check_settled {state_with(tmp_path, {node: value})}")

    assert result.returncode != 0
    assert pair in result.stderr
    assert figures(result.stdout)["start_filter_mv"] > 1.0


def test_missing_node_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("".join(line + "\n" for line in (CASES / "start_state.ic").read_text().splitlines()
                            if "xbias.ngf" not in line))
    result = run_tcl(tmp_path, f"loop::check_settled {path}")

    assert result.returncode != 0
    assert "xpll.xbias.ngf" in result.stderr


@pytest.mark.parametrize("text", ["", "* Recorded at simulation time: 4e-09\nic v(xpll.vref) 1.36\n"])
def test_garbled_or_empty_state_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    result = run_tcl(tmp_path, f"loop::check_settled {path}")

    assert result.returncode != 0
    assert "no node voltages" in result.stderr


def test_missing_state_file_fails(tmp_path):
    result = run_tcl(tmp_path, f"loop::check_settled {tmp_path / 'none.ic'}")

    assert result.returncode != 0


# NODE FILES

def test_node_sets_keep_every_node_and_value(tmp_path):
    result = run_tcl(tmp_path, f"""
set nodes [loop::read_nodes {CASES / 'start_state.ic'}]
loop::write_nodes {tmp_path / 'sets.inc'} $nodes
puts "count = [dict size $nodes]"
""")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["count"] == 8
    lines = (tmp_path / "sets.inc").read_text().splitlines()
    assert ".nodeset v(xpll.vref) = 1.367809120e+00" in lines
    assert ".nodeset v(xpll.xbias.xmn1.msky130_fd_pr__nfet_01v8#dbody) = 0.000000000e+00" in lines
    assert len(lines) == 8


# OPERATING POINT METHOD

@pytest.mark.parametrize("log, method", [
    ("op_log_newton.txt", 0),
    ("op_log_gmin.txt", 1),
    ("op_log_source.txt", 2),
    ("op_log_transient.txt", 3),
])
def test_operating_method_from_log(tmp_path, log, method):
    shutil.copy(CASES / log, tmp_path / "pll_op.log")
    result = run_tcl(tmp_path, 'puts "method = [loop::operating_method pll_op]"')

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["method"] == method


def test_unfinished_transient_operating_point_fails(tmp_path):
    shutil.copy(CASES / "op_log_transient_unfinished.txt", tmp_path / "pll_op.log")
    result = run_tcl(tmp_path, 'puts "method = [loop::operating_method pll_op]"')

    assert result.returncode != 0
    assert "did not finish" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_tcl(tmp_path, 'puts "method = [loop::operating_method pll_op]"')

    assert result.returncode != 0
