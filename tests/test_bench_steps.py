import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tcl(body, tmp_path):
    """Runs body after the bench libraries, from the project root; returns stdout, or the failure text."""
    script = f"""
source {ROOT / 'benches' / 'lib.tcl'}
source {ROOT / 'benches' / 'measure.tcl'}
source {ROOT / 'benches' / 'phase_noise.tcl'}
if {{[catch {{
{body}
}} message]}} {{
    puts stderr $message
    exit 1
}}
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8"))
    if result.returncode != 0:
        return "failed: " + result.stderr + result.stdout
    return result.stdout.strip()


# FIGURE OF MERIT WITHOUT THE LOOP

@pytest.mark.parametrize("noise, f0, power, expected", [
    # -100 - 20 log(1000) + 10 log(1)
    (-100, 1e9, 1e-3, -160.0),
    # ten times the power costs 10 dB, and half the carrier gains 6.02 dB
    (-100, 1e9, 10e-3, -150.0),
    (-100, 0.5e9, 1e-3, -153.9794),
])
def test_free_fom_known_answers(tmp_path, noise, f0, power, expected):
    out = tcl(f"puts [tokla::noise::free_fom {noise} {f0} {power}]", tmp_path)
    assert float(out) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("noise, f0, power", [("abc", 1e9, 1e-3), (-100, 0, 1e-3), (-100, 1e9, 0),
                                              ("nan", 1e9, 1e-3)])
def test_free_fom_garbled_input_fails(tmp_path, noise, f0, power):
    out = tcl(f"puts [tokla::noise::free_fom {noise} {f0} {power}]", tmp_path)
    assert out.startswith("failed")


# RIPPLE RUN

# The start run's gate, so that no deck waits for a start run
GATE = "dict set tokla::measure::gates {} 0.7\n"

RIPPLE_STUB = GATE + """
proc tokla::measure::simulate {name body {mayfail {}}} {
    regexp {\\ntran (\\S+) (\\S+) (\\S+) (\\S+)\\n} $body -> step stop start maximum
    puts "step = $step"
    puts "stop = $stop"
    puts "start = $start"
    puts "maximum = $maximum"
    regexp {wrdata (\\S+) } $body -> file
    if {$::write_waveform} {
        set handle [open $file w]
        puts $handle "0 0 0 0"
        close $handle
    }
    return {}
}
"""


def ripple(tmp_path, frequency_hz, write=1):
    out = tcl(RIPPLE_STUB + f"set write_waveform {write}\n"
              f"tokla::measure::ripple model_ripple 8 0.846 {frequency_hz}", tmp_path)
    if out.startswith("failed"):
        return out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


@pytest.mark.parametrize("frequency_hz", [1e9, 0.8e9])
def test_ripple_step_gives_65_a_cycle(tmp_path, frequency_hz):
    deck = ripple(tmp_path, frequency_hz)
    assert deck["step"] == pytest.approx(1 / (65 * 1.03 * frequency_hz), rel=2e-3)
    assert deck["maximum"] == deck["step"]
    # one 10 MHz period written after 30 ns of start-up
    assert deck["start"] == pytest.approx(30e-9)
    assert deck["stop"] == pytest.approx(130e-9)


def test_ripple_without_a_waveform_fails(tmp_path):
    assert ripple(tmp_path, 1e9, write=0).startswith("failed")


def test_ripple_with_a_garbled_frequency_fails(tmp_path):
    assert ripple(tmp_path, "fast").startswith("failed")


# BAND COUNT WINDOWS

BANDS_STUB = GATE + """
proc tokla::measure::simulate {name body {mayfail {}}} {
    regexp {\\ntran \\S+ (\\S+)n } $body -> stop
    puts "stop = $stop"
    error "stopped after the deck"
}
"""


def band_stop(tmp_path, points, slowest=0.7):
    out = tcl(BANDS_STUB + f"set env(SIGNOFF_PROCESS) tt\n"
              f"catch {{tokla::measure::bands count {{{points}}} {{}} 3 {slowest}}}", tmp_path)
    if out.startswith("failed"):
        return out
    return float(out.split(" = ")[1])


def test_a_point_sizes_its_own_window(tmp_path):
    # band 8 expects 1400 / (1 + 0.904) MHz at tt, and a window holds four periods over the share
    period = (1 + 0.113 * 8) / 1400e6 * 1e9
    assert band_stop(tmp_path, "{8 0.85}") == pytest.approx(16 + 4 * period / 0.7, abs=2e-3)
    assert band_stop(tmp_path, "{8 0.85 0.9}") == pytest.approx(16 + 4 * period / 0.9, abs=2e-3)
    assert band_stop(tmp_path, "{8 0.85 0.9} {8 0.9}") == pytest.approx(21 + 4 * period / 0.9 + 4 * period / 0.7,
                                                                       abs=2e-3)


def test_a_first_point_away_from_vmid_starts_at_vmid(tmp_path):
    # 16 ns at vmid (0.846 V at 1.8 V), then 10 ns of settling for the step of more than 0.1 V
    period = (1 + 0.113 * 8) / 1400e6 * 1e9
    assert band_stop(tmp_path, "{8 0.45}") == pytest.approx(26 + 4 * period / 0.7, abs=2e-3)
    # 20 mV either side of vmid counts as vmid, and a step of 0.1 V or less settles in 5 ns
    assert band_stop(tmp_path, "{8 0.865}") == pytest.approx(16 + 4 * period / 0.7, abs=2e-3)
    assert band_stop(tmp_path, "{8 0.827}") == pytest.approx(16 + 4 * period / 0.7, abs=2e-3)
    assert band_stop(tmp_path, "{8 0.9}") == pytest.approx(21 + 4 * period / 0.7, abs=2e-3)


@pytest.mark.parametrize("share", ["0", "-0.5", "fast", "nan"])
def test_a_garbled_share_fails(tmp_path, share):
    assert str(band_stop(tmp_path, f"{{8 0.85 {share}}}")).startswith("failed")


# MISMATCH SAMPLE OR NOMINAL

def mismatch_run(tmp_path, header):
    path = tmp_path / "header.spice"
    if header is not None:
        path.write_text(header)
    return tcl(f"set env(SIGNOFF_HEADER) {path}\nputs [tokla::measure::mismatch_run]", tmp_path)


@pytest.mark.parametrize("header, expected", [
    ("* tt\n.param MC_MM_SWITCH=0\n.lib sky130.lib.spice tt\n", "0"),
    ("* tt sample 1\n.param MC_MM_SWITCH=1\n.lib sky130.lib.spice tt\n", "1"),
    ("* tt\n.param mc_mm_switch = 0\n", "0"),
    # 0.5 is not off, and a header without the switch is taken as a sample, which keeps the longer walk
    ("* tt\n.param MC_MM_SWITCH=0.5\n", "1"),
    ("* tt\n.param OTHER_MC_MM_SWITCH=0\n", "1"),
    ("* tt\n", "1"),
])
def test_mismatch_sample_from_the_header(tmp_path, header, expected):
    assert mismatch_run(tmp_path, header) == expected


def test_mismatch_without_a_header_fails(tmp_path):
    assert mismatch_run(tmp_path, None).startswith("failed")


# TRANSISTOR RUN START

def pll_start(tmp_path, offset, shift, lines):
    state = tmp_path / "state.ic"
    state.write_text("\n".join(lines) + "\n")
    out = tcl(f"""
source {ROOT / 'benches' / 'loop_blocks.tcl'}
set loop::start_gate_offset {offset}
set loop::start_gate_shift {shift}
set path [loop::pll_start {state} [dict create xpll.vctrl 0.9]]
set handle [open $path r]
puts [read $handle]
close $handle
""", tmp_path)
    return out


STATE = [".ic v(xpll.vctrl) = 0.85", ".ic v(xpll.xosc.ifix) = 0.6800", ".ic v(xpll.xosc.fixgate) = 0.6900"]


@pytest.mark.parametrize("offset, shift, expected", [
    # 0.68 - 1.7 mV, then less a pull of 0.4 mV that the start adds
    (-1.7e-3, 0.0, 0.6783),
    (-1.7e-3, 0.4e-3, 0.6779),
    (-1.7e-3, -0.4e-3, 0.6787),
])
def test_start_gate_follows_its_diode(tmp_path, offset, shift, expected):
    out = pll_start(tmp_path, offset, shift, STATE)
    lines = {line.split(") = ")[0]: line.split(") = ")[1] for line in out.splitlines() if ") = " in line}
    assert float(lines[".ic v(xpll.xosc.fixgate"]) == pytest.approx(expected, abs=1e-7)
    assert float(lines[".ic v(xpll.vctrl"]) == pytest.approx(0.9)


def test_start_without_the_diode_fails(tmp_path):
    out = pll_start(tmp_path, -1.7e-3, 0.0, [STATE[0], STATE[2]])
    assert out.startswith("failed") and "ifix" in out


def test_start_without_an_offset_keeps_the_gate(tmp_path):
    out = pll_start(tmp_path, '""', 0.0, STATE)
    assert ".ic v(xpll.xosc.fixgate) = 0.6900" in out


# REFERENCE OF THE TRANSISTOR RUNS

def rising_starts(tmp_path, first, last, shift, zero):
    out = tcl(f"""
source {ROOT / 'benches' / 'loop_blocks.tcl'}
puts [loop::reference_points 9.78e-9 {first} {last} 5 {shift} {zero}]
""", tmp_path)
    values = [float(x) for x in out.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0.0, 0.0)
    # Each edge is low, high 200 ps on, high half a period on and low 200 ps after that
    return [pairs[k][0] for k in range(1, len(pairs), 4)]


def test_reference_of_the_common_part_and_its_continuation(tmp_path):
    period, shift, fork = 20e-9, 2.2222e-10, 9.78e-9 + 4.75 * 20e-9
    common = rising_starts(tmp_path, 0, 5, shift, 0)
    stepped = rising_starts(tmp_path, 5, 12, shift, fork)
    unstepped = rising_starts(tmp_path, 5, 12, 0, fork)

    assert common == pytest.approx([9.78e-9 + k * period for k in range(5)], abs=1e-13)
    # Taken back to the whole run's time, within the source's 0.1 ps of rounding, only the stepped run's edges
    # move, by the step
    assert [t + fork for t in stepped] == pytest.approx([9.78e-9 + k * period + shift for k in range(5, 12)],
                                                          abs=1e-13)
    assert [t + fork for t in unstepped] == pytest.approx([9.78e-9 + k * period for k in range(5, 12)], abs=1e-13)
    assert max(common) + period / 2 + 200e-12 < fork < min(stepped + unstepped) + fork


# CHIP START

@pytest.mark.parametrize("diode, start, running, expected", [
    # the onset raises a held gate by 1.5 mV, so the decks start it 1.5 mV below the diode
    (0.7037, 0.7037, 0.7052, 0.7022),
    (0.7037, 0.7040, 0.7045, 0.7032),
])
def test_start_gate_is_the_diode_less_the_onset(tmp_path, diode, start, running, expected):
    out = tcl(f"puts [tokla::measure::start_gate_value {diode} {start} {running}]", tmp_path)
    assert float(out) == pytest.approx(expected, abs=1e-7)


@pytest.mark.parametrize("diode, start, running", [
    ("abc", 0.7, 0.71), (0.7037, 0.7052, 0.7037), (0.7037, 0.70, 0.75), (0.1, 0.1, 0.101), (0.7, "", 0.71),
])
def test_start_gate_of_a_garbled_or_stopped_run_fails(tmp_path, diode, start, running):
    out = tcl(f"puts [tokla::measure::start_gate_value {{{diode}}} {{{start}}} {{{running}}}]", tmp_path)
    assert out.startswith("failed")


def start_sources(tmp_path, kept, reset=15):
    return tcl(GATE + f"set tokla::measure::trim {kept}\nset tokla::measure::trim_reset {reset}\n"
               "puts [tokla::measure::start_sources]", tmp_path)


def test_start_holds_the_gate_and_kicks_the_tank(tmp_path):
    lines = start_sources(tmp_path, 15).splitlines()
    assert ".ic v(xosc.fixgate)=0.700000" in lines
    assert any(line.startswith("ikick 0 ap pulse(") for line in lines)
    # both tank nodes held together at 0.52 of vdd (1.8 V) for the operating point, never apart
    assert ".ic v(ap)=0.936 v(an)=0.936" in lines
    assert "vtrim3 trim3 0 {vdd}" in lines and "vtrim0 trim0 0 {vdd}" in lines


def test_start_moves_the_trim_from_reset_to_the_kept_code(tmp_path):
    lines = start_sources(tmp_path, 1).splitlines()
    # 15 to 1: bits 3 to 1 fall 1 ns in, bit 0 stays high
    assert "vtrim3 trim3 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in lines
    assert "vtrim1 trim1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in lines
    assert "vtrim0 trim0 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})" in lines
    lines = start_sources(tmp_path, 8, reset=7).splitlines()
    assert "vtrim3 trim3 0 pwl(0 0 1n 0 1.1n {vdd})" in lines
    assert "vtrim0 trim0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in lines
