import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def band_range(ends):
    """tokla::measure::band_range on a Tcl list of band ends; returns its dict, or the failure text."""
    script = f"""
source {ROOT / 'benches' / 'lib.tcl'}
source {ROOT / 'benches' / 'measure.tcl'}
set range [tokla::measure::band_range {{{ends}}}]
foreach name {{fmin fmax overlap amplitude}} {{
    puts "$name = [dict get $range $name]"
}}
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=20)
    if result.returncode != 0:
        return result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


# Band 1 is 250 MHz wide and reaches 150 MHz into band 0, and band 2 reaches 100 MHz into band 1
THREE = "{0 900 1100 0.40 0.38} {1 800 1050 0.36 0.39} {2 700 900 0.41 0.37}"


def test_known_bands():
    range_ = band_range(THREE)
    assert range_["fmin"] == pytest.approx(700)
    assert range_["fmax"] == pytest.approx(1100)
    assert range_["amplitude"] == pytest.approx(0.36)
    # the wider span of both pairs is band 1's, so 0/1 share 150 / 250 = 60 % and 1/2 share 100 / 250 = 40 %
    assert range_["overlap"] == pytest.approx(40.0)


def test_least_overlap_in_either_pair():
    # 0/1 share 100 of 200 (50 %) and 1/2 share 100 of 300 (33 %), then the other way round
    last = band_range("{0 1000 1200 0.4 0.4} {1 900 1100 0.4 0.4} {2 700 1000 0.4 0.4}")
    first = band_range("{0 1000 1300 0.4 0.4} {1 900 1100 0.4 0.4} {2 800 1000 0.4 0.4}")
    assert last["overlap"] == pytest.approx(100 / 3)
    assert first["overlap"] == pytest.approx(100 / 3)


def test_order_of_the_list_does_not_matter():
    forward = band_range(THREE)
    backward = band_range(" ".join(reversed(THREE.replace("} {", "}|{").split("|"))))
    assert backward == forward


def test_worst_amplitude_at_either_end():
    low = band_range("{0 900 1100 0.30 0.40} {1 800 1000 0.40 0.40}")
    high = band_range("{0 900 1100 0.40 0.40} {1 800 1000 0.40 0.30}")
    assert low["amplitude"] == pytest.approx(0.30)
    assert high["amplitude"] == pytest.approx(0.30)


def test_bands_without_overlap_give_a_negative_share():
    range_ = band_range("{0 1000 1100 0.4 0.4} {1 850 950 0.4 0.4}")
    assert range_["overlap"] == pytest.approx(-50.0)


@pytest.mark.parametrize("ends, text", [
    ("{0 900 1100 0.4 0.4} {2 700 900 0.4 0.4}", "band 1 is missing"),
    ("{0 900 1100 0.4 0.4} {0 800 1000 0.4 0.4}", "given twice"),
    ("{0 900 1100 0.4 0.4} {1 800 failed 0.4 0.4}", "not a number"),
    ("{0 900 1100 0.4} {1 800 1000 0.4 0.4}", "two frequencies"),
    ("{0 900 1100 0.4 0.4}", "two or more"),
    ("{0 1100 900 0.4 0.4} {1 1000 800 0.4 0.4}", "do not tune upward"),
])
def test_garbled_ends_fail(ends, text):
    result = band_range(ends)
    assert isinstance(result, str)
    assert text in result
