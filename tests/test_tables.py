import shutil
from pathlib import Path

import pytest

from doc import tables
from doc.tables import Entry, Run, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"


def runs(folder=CASES):
    return {"tokla": Run(folder / "tokla" / "spec"), "osc_core": Run(folder / "osc_core" / "spec")}


def cells(entry, folder=CASES):
    return tables.evaluate(entry, runs(folder))


# VALUES FROM COMMAND.LOG

def test_single_value_per_corner():
    assert cells(Entry("low", "", "osc.fmin_mhz", 0, "osc")) == ["455", "417", "545", ""]
    assert cells(Entry("high", "", "osc.fmax_mhz", 1, "osc")) == ["1497.6", "1303.7", "1816.1", ""]


def test_range_over_channels():
    entry = Entry("bw", "", "model.bw_mhz", 2, "model", take="range")
    assert cells(entry)[:3] == ["2.05 to 2.21", "1.52 to 1.65", "2.58 to 2.74"]


# The worst channel is printed first, last or in between, depending on the corner
def test_worst_channel_wherever_it_is_printed():
    assert cells(Entry("pm", "", "model.pm_deg", 1, "model", take="min"))[:3] == ["64.4", "64.9", "63.5"]
    assert cells(Entry("hop", "", "model.hop_us", 2, "model", take="max"))[:3] == ["2.02", "2.56", "1.58"]


def test_corner_left_empty_on_purpose_needs_no_folder():
    entry = Entry("jitter", "", "noise.jitter_ps", 1, "noise", corners=("tt", "slow"))
    assert cells(entry) == ["26.5", "29.7", "", ""]


def test_core_configuration_run():
    assert cells(Entry("core", "", "osc_core:core.fmax_mhz", 0, "core")) == ["1297", "1304", "1814", ""]


def test_half_rounds_up_as_printed():
    assert cells(Entry("core", "", "osc_core:core.fmax_mhz", 1, "core"))[0] == "1296.9"


# LEAST MARGIN

def test_margin_of_max_rows_worst_last_and_first():
    assert cells(Entry("low", "", "range_low", 1, "osc", high=800, margin=1)) == \
        ["455.1", "417.3", "545.3", "254.7 (fast)"]
    assert cells(Entry("agree", "", "model_agreement", 1, "loop", high=20, margin=1))[3] == "11.5 (tt)"


def test_margin_of_min_rows_worst_in_between_and_first():
    assert cells(Entry("high", "", "range_high", 1, "osc", low=1000, margin=1))[3] == "303.7 (slow)"
    assert cells(Entry("core", "", "osc_core:core_range_high", 1, "core", low=1000, margin=1))[3] == "296.9 (tt)"
    entry = Entry("pm", "", "phase_margin", 1, "model", take="min", low=55, margin=1)
    assert cells(entry) == ["64.4", "64.9", "63.5", "8.5 (fast)"]


def test_margin_against_both_limits():
    entry = Entry("bw", "", "bandwidth", 2, "model", take="range", low=1.2, high=2.8, margin=3)
    assert cells(entry) == ["2.05 to 2.21", "1.52 to 1.65", "2.58 to 2.74", "0.064 (fast)"]


def test_missed_rows_of_both_senses():
    jitter = Entry("jitter", "", "jitter", 1, "noise", corners=("slow",), high=9, margin=1)
    assert cells(jitter) == ["", "29.7", "", "missed by 20.7 (slow)"]
    psrr = Entry("psrr", "", "psrr_stretch", 1, "model", low=40, margin=1)
    assert cells(psrr)[3] == "missed by 10.6 (fast)"


def test_mismatch_samples():
    entry = Entry("spur", "", "reference_spur_mismatch", 1, "spur", take="range", corners=("tt",), samples=5,
                  high=-35, margin=1)
    assert cells(entry) == ["-76.7 to -70.3", "", "", "35.3 (tt, sample 2)"]


def test_count_rows():
    assert cells(Entry("count", "", "loop_count", 0, "loop", high=0, margin="met")) == ["0", "0", "0", "met"]
    assert cells(Entry("sign", "", "loop_sign", 0, "loop", high=0, margin="met"))[3] == "missed by 1 (slow)"


def test_row_without_limit_has_no_margin():
    assert cells(Entry("fom", "", "jitter", 1, "noise", corners=("tt",))) == ["26.5", "", "", ""]


# WHAT MUST FAIL

def test_missing_figure():
    with pytest.raises(TableError, match="no figure fmid_mhz"):
        cells(Entry("mid", "", "osc.fmid_mhz", 0, "osc"))


def test_missing_corner_folder():
    with pytest.raises(TableError, match="noise/fast"):
        cells(Entry("jitter", "", "noise.jitter_ps", 1, "noise"))


def test_missing_values_row():
    with pytest.raises(TableError, match="no row jitter at fast"):
        cells(Entry("jitter", "", "jitter", 1, "noise", high=9, margin=1))


def test_two_values_where_one_is_expected():
    with pytest.raises(TableError, match="2 values"):
        cells(Entry("bw", "", "bandwidth", 2, "model"))


@pytest.mark.parametrize("text", ["4S5.1", "", "nan"])
def test_garbled_number(tmp_path, text):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    log = tmp_path / "tokla" / "spec" / "osc" / "slow" / "command.log"
    log.write_text(log.read_text().replace("fmin_mhz = 417.3", f"fmin_mhz = {text}"))
    with pytest.raises(TableError, match="fmin_mhz"):
        cells(Entry("low", "", "osc.fmin_mhz", 0, "osc"), tmp_path)


def test_garbled_values_row(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "tokla" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("range_low,fast,545.32", "range_low,fast,545.3.2"))
    with pytest.raises(TableError, match="range_low at fast"):
        cells(Entry("low", "", "range_low", 1, "osc", high=800, margin=1), tmp_path)


MARKERS = tables.README_MARKERS


@pytest.mark.parametrize("text", [
    "before\nafter\n",
    f"{MARKERS[0]} -->\nold\n",
    f"old\n{MARKERS[1]}\n",
    f"{MARKERS[0]} -->\n{MARKERS[1]}\n{MARKERS[0]} -->\n{MARKERS[1]}\n",
    f"{MARKERS[1]}\nold\n{MARKERS[0]} -->\n",
])
def test_marker_pair_missing_doubled_or_swapped(text):
    with pytest.raises(TableError, match="needs one line"):
        tables.replace_region(text, MARKERS, ["new"], "results.md")


def test_region_replaced_between_markers():
    text = f"before\n{MARKERS[0]} from old -->\nold\n{MARKERS[1]}\nafter\n"
    assert tables.replace_region(text, MARKERS, ["new"], "results.md") == "before\nnew\nafter\n"


# WHOLE COMMAND

README_ROWS = [
    Entry("Lowest frequency (MHz)", "at most 800", "osc.fmin_mhz", 0, "osc bench"),
    Entry("Jitter (ps rms)", "at most 9 at slow", "noise.jitter_ps", 1, "noise bench", corners=("tt", "slow")),
    Entry("Slack (ns)", "at least 0", "flow.slack_{corner}_ns", 3, "flow bench", corners=("slow", "fast"), at="tt"),
]
DATASHEET_ROWS = [
    Entry("Lowest frequency, MHz (range_low)", "at most 800", "range_low", 1, "osc bench", high=800, margin=1),
    Entry("Slack, ns (slack_slow)", "at least 0", "slack_slow", 3, "flow bench", corners=("slow",), at="tt",
          low=0, margin=3),
]


@pytest.fixture
def documents(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "README_ROWS", README_ROWS)
    monkeypatch.setattr(tables, "DATASHEET_ROWS", DATASHEET_ROWS)
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def command(folder, *extra):
    return ["--readme", str(folder / "results.md"), "--datasheet", str(folder / "performance.rst"),
            str(folder / "tokla" / "spec"), str(folder / "osc_core" / "spec"), *extra]


def test_both_documents_written(documents):
    assert tables.main(command(documents, "--run-name", "CI run of 62da6d6")) == 0
    readme = (documents / "results.md").read_text()
    assert "| Lowest frequency (MHz) | at most 800 | 455 | 417 | 545 | osc bench |" in readme
    assert "| Jitter (ps rms) | at most 9 at slow | 26.5 | 29.7 |  | noise bench |" in readme
    assert "| Slack (ns) | at least 0 |  | 0.221 | 0.147 | flow bench |" in readme
    assert "comes from the CI run of 62da6d6, which is" in readme
    assert "osc_core/spec, CI run of 62da6d6; edit doc/tables.py" in readme
    assert "Old row" not in readme
    assert readme.startswith("# Results\n\n<!-- generated")
    assert readme.endswith(f"{MARKERS[1]}\n\nText after the table stays.\n")
    datasheet = (documents / "performance.rst").read_text()
    assert "   * - Lowest frequency, MHz (range_low)\n     - at most 800\n     - 455.1\n     - 417.3\n" \
           "     - 545.3\n     - 254.7 (fast)\n     - osc bench\n" in datasheet
    assert "   * - Slack, ns (slack_slow)\n     - at least 0\n     -\n     - 0.221\n     -\n     - 0.221 (slow)\n" \
           "     - flow bench\n" in datasheet
    assert "Old text" not in datasheet


def test_missing_figure_writes_nothing(documents, capsys):
    before = [(documents / name).read_bytes() for name in ("results.md", "performance.rst")]
    (documents / "tokla" / "spec" / "noise" / "slow" / "command.log").write_text("jitter_800_ps = 29.7\n")
    assert tables.main(command(documents, "--run-name", "CI run of 62da6d6")) == 1
    assert "no figure jitter_ps" in capsys.readouterr().err
    assert [(documents / name).read_bytes() for name in ("results.md", "performance.rst")] == before


def test_missing_marker_writes_neither_document(documents, capsys):
    before = (documents / "results.md").read_bytes()
    path = documents / "performance.rst"
    path.write_text(path.read_text().replace(tables.DATASHEET_MARKERS[1], ""))
    assert tables.main(command(documents, "--run-name", "CI run of 62da6d6")) == 1
    assert "performance.rst: needs one line" in capsys.readouterr().err
    assert (documents / "results.md").read_bytes() == before


def test_run_name_must_be_given(documents):
    assert tables.main(command(documents, "--run-name", " ")) == 1


# THE ENTRIES AGAINST THE DOCUMENTS

def region(path, markers):
    lines = path.read_text().split("\n")
    starts = [n for n, line in enumerate(lines) if line.startswith(markers[0])]
    ends = [n for n, line in enumerate(lines) if line == markers[1]]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0]
    return lines[starts[0]:ends[0]]


def test_readme_rows_match_the_entries():
    rows = [line.strip("| ").split(" | ") for line in region(ROOT / "README.md", MARKERS) if line.startswith("| ")]
    assert [(row[0], row[1], row[-1]) for row in rows[1:]] == \
        [(entry.label, entry.limit, entry.run) for entry in tables.README_ROWS]


def test_datasheet_rows_match_the_entries():
    rows = []
    for line in region(ROOT / "doc" / "datasheet.rst", tables.DATASHEET_MARKERS):
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    assert [(row[0], row[1], row[-1]) for row in rows[1:]] == \
        [(entry.label, entry.limit, entry.run) for entry in tables.DATASHEET_ROWS]
