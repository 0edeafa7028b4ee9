import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A divider that takes the code on its swallow sources at the start of every period, for the divider
# bench's decks. FAKE_DIVIDER sets a fault: "swap" exchanges bits 0 and 1, "late" adds a count at code 4,
# "empty" writes no waveform.
FAKE_NGSPICE = r'''#!PYTHON
import os
import re
import sys

deck = open(sys.argv[-1]).read()
fault = os.environ.get("FAKE_DIVIDER", "")
vdd = float(os.environ["SIGNOFF_VDD"])
path = re.search(r"^wrdata (\S+) v\(clk_div\)", deck, re.M).group(1)
stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
frequency = float(re.search(r"^vp source_p 0 sin\(\S+ \S+ (\S+)\)", deck, re.M).group(1))

steps = {}
for bit in range(3):
    text = re.search(rf"^vswallow{bit} swallow{bit} 0 pwl\((.*)\)", deck, re.M).group(1).split()
    steps[bit] = [(float(time), value != "0") for time, value in zip(text[::2], text[1::2])]


def code(time):
    bits = []
    for bit in range(3):
        level = False
        for at, value in steps[bit]:
            if at <= time:
                level = value
        bits.append(level)
    if fault == "swap":
        bits[0], bits[1] = bits[1], bits[0]
    value = sum(1 << bit for bit in range(3) if bits[bit])
    return value


lines = []
edge = 1e-9
while edge < stop:
    n = 16 + code(edge)
    if fault == "late" and n == 20 and frequency > 1.5e9:
        n = 21
    period = n / frequency
    for time, level in ((edge - 1e-12, 0.0), (edge + 1e-12, vdd),
                        (edge + period / 2 - 1e-12, vdd), (edge + period / 2 + 1e-12, 0.0)):
        if time < stop:
            lines.append(f"{time:.9e} {level:.6g}")
    edge += period
lines.append(f"{stop:.9e} {float(lines[-1].split()[1]):.6g}")
if fault != "empty":
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

print("ngspice stand-in")
if "meas tran lo_period" in deck:
    for name, value in (("lo_rise_at", 41e-9), ("lo_fall_at", 41.5e-9), ("lo_period", 10e-9),
                        ("lo_low_at", 40.98e-9), ("lo_high_at", 41.03e-9), ("lo_high_next", 42.03e-9),
                        ("i_buffer", -0.5e-3), ("i_buffer_reg", -0.1e-3), ("i_divider", -0.2e-3)):
        print(f"{name} = {value:e}")
'''


def run_bench(tmp_path, fault=""):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("PYTHON", sys.executable))
    fake.chmod(0o755)
    runs = tmp_path / "runs"
    runs.mkdir(exist_ok=True)
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", SIGNOFF_DIR=str(runs),
               SIGNOFF_CORNER="tt", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
               SIGNOFF_VDD="1.8", FAKE_DIVIDER=fault, PYTHON=sys.executable)
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "run.tcl"), "divider"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    decks = sorted(path.stem for path in runs.glob("*.sp"))
    return result, figures, decks


def test_right_divider_runs_every_deck_and_counts_no_error(tmp_path):
    result, figures, decks = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert decks == ["divider_codes_high", "divider_codes_low", "divider_n20"]
    assert figures["count_errors"] == 0
    assert [figures[f"n{n}_meas"] for n in range(16, 21)] == [16, 17, 18, 19, 20]
    assert figures["n_meas"] == 20
    assert abs(figures["lo_duty_pct"] - 50) < 1e-6
    assert abs(figures["lo_rise_ps"] - 50) < 1e-6
    assert abs(figures["ibuf_ma"] - 0.6) < 1e-9


def test_swapped_bits_stop_the_bench_after_the_first_codes(tmp_path):
    result, figures, decks = run_bench(tmp_path, "swap")
    assert result.returncode == 0, result.stderr
    assert decks == ["divider_codes_low"]
    assert figures["count_errors"] > 0
    assert figures["n16_meas"] == 16
    assert figures["n17_meas"] == 18
    assert "n18_meas" not in figures and "n_meas" not in figures
    assert "were not run" in result.stderr


def test_a_wrong_count_in_the_later_codes_is_counted_after_every_run(tmp_path):
    result, figures, decks = run_bench(tmp_path, "late")
    assert result.returncode == 0, result.stderr
    assert decks == ["divider_codes_high", "divider_codes_low", "divider_n20"]
    assert figures["count_errors"] > 0
    assert figures["n20_meas"] == 21
    assert figures["n17_meas"] == 17
    assert figures["n_meas"] == 20


def test_a_missing_waveform_fails_the_bench(tmp_path):
    result, figures, _ = run_bench(tmp_path, "empty")
    assert result.returncode != 0
    assert "count_errors" not in figures
