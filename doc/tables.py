import argparse
import csv
import re
import sys
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")


class Entry(NamedTuple):
    label: str
    limit: str
    source: str                 # BENCH.FIGURE from command.log, or a row of values.csv; osc_core: for the core's run
    digits: int
    run: str
    take: str = "one"           # one, max, min, or range over what the corner printed
    corners: tuple = CORNERS    # the other corners are empty on purpose
    samples: int = 0            # mismatch samples, in the tt cell
    low: float = None
    high: float = None
    margin: object = None       # digits of the least margin, or "met" for a count
    cells: tuple = None         # tt, slow, fast and margin of a row that no run holds
    at: str = None              # the one folder of a bench without corners; {corner} in source names the column


# README, RESULTS

README_ROWS = [
    Entry("Lowest frequency, all bands (MHz)", "at most 800", "osc.fmin_mhz", 0,
          "osc bench, extracted core"),
    Entry("Highest frequency, all bands (MHz)", "at least 1000", "osc.fmax_mhz", 0,
          "osc bench, extracted core"),
    Entry("Least overlap of adjacent bands (%)", "at least 10", "osc.overlap_pct", 1,
          "osc bench, extracted core"),
    Entry("Least differential amplitude, ends of fine range (mV)", "", "osc.amp_min_mv", 0,
          "osc bench, extracted core"),
    Entry("Trim code that pll_control keeps on the transistors", "", "trim.kept_code", 0,
          "trim bench, extracted core"),
    Entry("Current from vreg at vmid, band 8 (mA)", "", "osc.ivreg_ma", 2,
          "osc bench, extracted core"),
    Entry("Change of vreg current over the control range, band 8 (uA)", "", "osc.ivreg_delta_ua", 0,
          "osc bench, extracted core"),
    Entry("Bandwidth (crossover), five channels (MHz)", "1.2 to 2.8", "model.bw_mhz", 2,
          "model bench: model, blocks with the extracted core", take="range"),
    Entry("Kvco/f of the five channels' bands (%/V)", "", "model.kvco_f_pct_v", 1,
          "model bench: blocks with the extracted core", take="range"),
    Entry("Icp R, pump current times filter resistor (mV)", "", "model.icp_r_mv", 0,
          "model bench: pump and filter on transistors", take="range"),
    Entry("Channels that the band search does not serve", "0 (own row)", "model.unserved_channels", 0,
          "model bench: search on the extracted core"),
    Entry("Phase margin, worst channel (deg)", "at least 55", "model.pm_deg", 1,
          "model bench: model, blocks with the extracted core", take="min"),
    Entry("Closed-loop -3 dB bandwidth (MHz)", "", "model.bw3db_mhz", 2,
          "model bench: model, blocks with the extracted core", take="range"),
    Entry("One-channel hop, worst of eight (us)", "at most 4", "model.hop_us", 2,
          "model bench: model, blocks with the extracted core", take="max"),
    Entry("Hop on a table from the other end of the temperature range, worst (us)", "at most 4 (own row)",
          "model.hop_stale_us", 2, "model bench: model, blocks with the extracted core", take="max"),
    Entry("Cold start (us)", "at most 20", "model.cold_start_us", 1,
          "model bench: model, blocks with the extracted core"),
    Entry("Ripple jitter, 20 mV pp at 10 MHz (ps pp)", "at most 15", "model.ripple_jitter_ps", 1,
          "model bench: model; regulator and oscillator on transistors, extracted core"),
    Entry("Regulator rejection at 10 MHz (dB)", "40 (stretch)", "model.psrr_db", 1,
          "model bench, schematic regulator"),
    Entry("Integrated jitter, 10 kHz to 25 MHz, worse of 800 and 1000 MHz (ps rms)", "at most 9 at slow (stretch 7)",
          "noise.jitter_ps", 1, "noise bench, estimate, extracted core", corners=("slow",)),
    Entry("Slow part of the oscillator's jitter, that channel (ps rms)", "",
          "noise.osc_slow_jitter_ps", 1, "noise bench, estimate, extracted core: slow part", corners=("slow",)),
    Entry("White part of the oscillator's jitter, that channel (ps rms)", "",
          "noise.osc_white_jitter_ps", 1, "noise bench, estimate, extracted core: white part", corners=("slow",)),
    Entry("Oscillator FoM at 1 MHz, worse of 800 and 1000 MHz (dBc/Hz)", "stretch, tt", "noise.fom_dbc_hz", 1,
          "noise bench, estimate, extracted core", corners=("tt", "slow")),
    Entry("Free-running phase noise at 1 MHz (dBc/Hz)", "", "noise.pn_1mhz_dbc_hz", 1,
          "noise bench, estimate, extracted core", corners=("tt", "slow")),
    Entry("Reference spur, worst sideband (dBc)", "at most -35", "spur.spur_dbc", 1,
          "spur bench: detector, pump, filter on transistors"),
    Entry("Band for N = 20 (code)", "", "loop.band", 0,
          "loop bench, extracted core"),
    Entry("Kvco of that band at vmid (MHz/V)", "", "loop.kvco_mhz_v", 0,
          "loop bench, extracted core"),
    Entry("Pump current up (uA)", "", "loop.icp_up_ua", 1,
          "loop bench, schematic"),
    Entry("Lock frequency error, last 25 cycles (ppm)", "at most 50", "loop.lock_ppm", 2,
          "loop bench, settling run"),
    Entry("Lock phase error, last 25 cycles (deg)", "at most 5", "loop.lock_deg", 3,
          "loop bench, settling run"),
    Entry("Settling to 5 degrees after preset release (us)", "", "loop.settle_us", 2,
          "loop bench, settling run"),
    Entry("Lock flag after preset release (us)", "", "loop.lock_us", 2,
          "loop bench, settling run"),
    Entry("Cycles without exactly N LO cycles", "0 (own row)", "loop.count_errors", 0,
          "loop bench, transistor run, extracted core"),
    Entry("Cycles whose correction has the wrong sign", "0 (own row)", "loop.wrong_sign", 0,
          "loop bench, transistor run, extracted core"),
    Entry("Model against transistors after a 4 degree step (% of step)", "at most 20", "loop.model_error_pct", 1,
          "loop bench, transistor run with the extracted core, and model"),
    Entry("Supply power in lock (mW)", "at most 24 at tt", "loop.power_mw", 2,
          "loop bench, transistor run, extracted core"),
    Entry("Divider periods of the wrong length, N = 16 to 20", "0 (own row)", "divider.count_errors", 0,
          "divider bench, schematic"),
    Entry("Highest frequency of the drawn core, all bands (MHz)", "at least 1000", "osc_core:core.fmax_mhz", 0,
          "core bench (signoff/osc_core.toml), extracted core"),
    Entry("Routing DRC and antenna violations of pll_control", "0", "flow.violations", 0,
          "flow bench, routed layout", corners=("tt",), at="tt"),
    Entry("Worst setup or hold slack of pll_control, 5 % derate (ns)", "at least 0", "flow.slack_{corner}_ns", 3,
          "flow bench, routed layout", corners=("slow", "fast"), at="tt"),
]

# DATASHEET, PERFORMANCE

DATASHEET_ROWS = [
    Entry("Lowest frequency, all bands, MHz (range_low)", "at most 800", "range_low", 1,
          "osc bench, extracted core", high=800, margin=1),
    Entry("Highest frequency, all bands, MHz (range_high)", "at least 1000", "range_high", 1,
          "osc bench, extracted core", low=1000, margin=1),
    Entry("Least overlap of adjacent bands, % of a band's span (band_overlap)", "at least 10", "band_overlap", 1,
          "osc bench, extracted core", low=10, margin=1),
    Entry("Highest frequency, all bands, core configuration, MHz (core_range_high)", "at least 1000",
          "osc_core:core_range_high", 1, "core bench, extracted core", low=1000, margin=1),
    Entry("One-channel hop after a cold start, worst of eight, us (hop_lock)", "at most 4", "hop_lock", 2,
          "model bench, model", take="max", high=4, margin=2),
    Entry("One-channel hop on a table made at the other end of the temperature range, us (hop_stale)", "at most 4",
          "hop_stale", 2, "model bench, model", take="max", high=4, margin=2),
    Entry("Cold start, trim and band search included, us (cold_start)", "at most 20", "cold_start", 2,
          "model bench, model", high=20, margin=2),
    Entry("Bandwidth (open-loop crossover), five channels, MHz (bandwidth)", "1.2 to 2.8", "bandwidth", 2,
          "model bench, model", take="range", low=1.2, high=2.8, margin=3),
    Entry("Channels that the band search does not serve (band_search_served)", "0", "band_search_served", 0,
          "model bench, search on the extracted core", high=0, margin="met"),
    Entry("Trim code that pll_control keeps less the benches' code (trim_code)", "0", "trim_code", 0,
          "trim bench, pll_control on the extracted core", high=0, low=0, margin="met"),
    Entry("Phase margin, worst channel, degrees (phase_margin)", "at least 55", "phase_margin", 1,
          "model bench, model", take="min", low=55, margin=1),
    Entry("Integrated jitter, 10 kHz to 25 MHz, worse of 800 and 1000 MHz, ps rms (jitter)", "at most 9", "jitter", 1,
          "noise bench, estimate, extracted core", corners=("slow",), high=9, margin=1),
    Entry("Integrated jitter, stretch, ps rms (jitter_stretch)", "at most 7", "jitter_stretch", 1,
          "noise bench, estimate, extracted core", corners=("slow",), high=7, margin=1),
    Entry("Ripple jitter, 20 mV pp at 10 MHz on vdd, ps pp (ripple_jitter)", "at most 15", "ripple_jitter", 2,
          "model bench, regulator and oscillator on transistors with the model's loop transfer", high=15, margin=1),
    Entry("Regulator rejection at 10 MHz, dB (psrr_stretch)", "at least 40, stretch", "psrr_stretch", 1,
          "model bench, bias and regulator on transistors with a current sink at the oscillator's current",
          low=40, margin=1),
    Entry("Reference spur, worst sideband, no pump trim, dBc (reference_spur)", "at most -35", "reference_spur", 1,
          "spur bench, detector, pump and filter on transistors", high=-35, margin=1),
    Entry("Reference spur, five mismatch samples at tt, dBc (reference_spur_mismatch)", "at most -35",
          "reference_spur_mismatch", 1, "spur bench, as above", take="range", corners=("tt",), samples=5,
          high=-35, margin=1),
    Entry("Oscillator figure of merit at 1 MHz, worse of 800 and 1000 MHz, dBc/Hz (oscillator_fom)", "none, stretch",
          "oscillator_fom", 1, "noise bench, estimate, extracted core", corners=("tt",)),
    Entry("Lock frequency error, last 25 cycles, ppm (lock_tt_ppm, lock_ppm)", "at most 50", "lock_ppm", 2,
          "loop bench, settling run", high=50, margin=1),
    Entry("Lock phase error, last 25 cycles, degrees (lock_tt_deg, lock_deg)", "at most 5", "lock_deg", 3,
          "loop bench, settling run", high=5, margin=2),
    Entry("Reference cycles without exactly N LO cycles (loop_count)", "0", "loop_count", 0,
          "loop bench, transistor run, extracted core", high=0, margin="met"),
    Entry("Cycles whose pump charge does not act against the phase step (loop_sign)", "0", "loop_sign", 0,
          "loop bench, transistor run, extracted core", high=0, margin="met"),
    Entry("Model against transistors after a 4 degree step, % of the step (model_agreement)", "at most 20",
          "model_agreement", 1, "loop bench, transistor run and model", high=20, margin=1),
    Entry("Supply power in lock, mW (power)", "at most 24 at tt", "power", 2,
          "loop bench, transistor run, extracted core", corners=("tt",), high=24, margin=1),
    Entry("Divider periods of the wrong length, N = 16 to 20 (divider_count)", "0", "divider_count", 0,
          "divider bench, schematic", high=0, margin="met"),
    Entry("Failed checks of the logic bench, 53 cases (logic_bench)", "0", "logic_bench", 0,
          "logic bench, pll_control in Icarus around the model", corners=("tt",), high=0, margin="met"),
    Entry("Outputs unknown after reset (logic_reset)", "0", "logic_reset", 0,
          "logic bench, Icarus", corners=("tt",), high=0, margin="met"),
    Entry("Rises of lock between a taken channel request and its release (logic_hop_lock)", "0", "logic_hop_lock", 0,
          "logic bench, pll_control in Icarus around the model", corners=("tt",), high=0, margin="met"),
    Entry("Routing and antenna violations of the logic (flow_violations)", "0", "flow_violations", 0,
          "flow bench, routed layout", corners=("tt",), at="tt", high=0, margin="met"),
    Entry("Worst setup or hold slack at the slow corner, 5 % derate, ns (slack_slow)", "at least 0", "slack_slow", 3,
          "flow bench, routed layout, ss_100C_1v60", corners=("slow",), at="tt", low=0, margin=3),
    Entry("Worst setup or hold slack at the fast corner, 5 % derate, ns (slack_fast)", "at least 0", "slack_fast", 3,
          "flow bench, routed layout, ff_n40C_1v95", corners=("fast",), at="tt", low=0, margin=3),
]

# TEXT AROUND THE TABLES

README_MARKERS = ("<!-- generated by doc/tables.py", "<!-- end of the table generated by doc/tables.py -->")
DATASHEET_MARKERS = (".. generated by doc/tables.py", ".. end of the table generated by doc/tables.py")

README_INTRO = """\
Every figure below comes from the {name}, which is `signoff run` on `signoff/tokla.toml`
and `signoff/osc_core.toml` in a clean clone with an empty HOME, as `.ci/run` makes it. The oscillator core is
drawn and every bench simulates its extraction (capacitance only), and the other blocks are schematics with
estimated wire loads. Loop figures marked model are from the phase-domain model with its parameters measured by the
same bench at the same corner. Jitter, phase noise and the figure of merit are estimates from simulated
sensitivities (the ISF) and device noise. Every bench runs the oscillator at the trim code that pll_control keeps on
the transistors (15 at every corner, trim bench) and starts it as the chip leaves it after fast_start. An empty cell
is a corner at which the bench does not run."""

DATASHEET_INTRO = """\
Every figure in this section comes from the {name}, extracted core, which is
``signoff run`` on each configuration in a clean clone. In that run the oscillator core is drawn and extracted
(capacitance only) in every bench, and the other blocks are schematics with junction areas and estimated wire
loads. Figures marked model come from the phase-domain model, whose parameters the model bench measured on the
same circuits at the same corner. Random jitter, phase noise and the figure of merit are estimates from simulated
sensitivities (the ISF from charge kicks) and device .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. Every bench runs the oscillator at the trim code that pll_control keeps on the
transistors (15 at every corner, trim bench) and starts it as the chip leaves it after fast_start.

The margin is the distance from the worst value to the limit, at the corner named. An empty cell is a corner at
which the row is not judged."""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class TableError(ValueError):
    pass


# Figures stay decimal as printed, so that 1496.85 rounds to 1496.9 as it would by hand
def number(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise TableError(f"{what}: '{text}' is not a number") from None
    if not value.is_finite():
        raise TableError(f"{what}: '{text}' is not a finite number")
    return value


def rounded(value, digits):
    value = value.quantize(Decimal(1).scaleb(-digits), rounding=ROUND_HALF_UP)
    return f"{value.copy_abs() if value.is_zero() else value:f}"


# RUN FOLDERS

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.logs = {}
        self.rows = None

    def figure(self, bench, name, where):
        path = self.folder / bench / where.replace(" ", "_") / "command.log"
        if path not in self.logs:
            if not path.parent.is_dir():
                raise TableError(f"no bench corner folder {path.parent}")
            if not path.is_file():
                raise TableError(f"no {path}")
            figures = {}
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures.setdefault(match[1], []).append(match[2].strip())
            self.logs[path] = figures
        if name not in self.logs[path]:
            raise TableError(f"no figure {name} in {path}")
        return [number(text, f"{path}: {name}") for text in self.logs[path][name]]

    # values.csv writes a sample as "tt sample 2", and its folder is tt_sample_2
    def row(self, name, where):
        path = self.folder / "values.csv"
        if self.rows is None:
            if not path.is_file():
                raise TableError(f"no {path}")
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                missing = {"row", "where", "value"} - set(reader.fieldnames or ())
                if missing:
                    raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
                self.rows = [(line["row"], (line["where"] or "").strip().replace("_", " "), line["value"] or "")
                             for line in reader]
        found = [value for row, place, value in self.rows if row == name and place == where]
        if not found:
            raise TableError(f"no row {name} at {where} in {path}")
        return [number(text, f"{path}: {name} at {where}") for text in found]


def values(entry, runs, where):
    configuration, _, source = entry.source.rpartition(":")
    run = runs[configuration or "tokla"]
    source = source.replace("{corner}", where)
    place = entry.at or where
    if "." in source:
        bench, name = source.split(".", 1)
        return run.figure(bench, name, place)
    return run.row(source, place)


# CELLS AND MARGIN

def reduce(entry, numbers, corner):
    def text(value):
        return rounded(value, entry.digits)

    if entry.take == "one":
        if len(numbers) != 1:
            raise TableError(f"{entry.source} at {corner}: {len(numbers)} values where one is expected")
        return text(numbers[0])
    if entry.take == "max":
        return text(max(numbers))
    if entry.take == "min":
        return text(min(numbers))
    if entry.take != "range":
        raise TableError(f"{entry.label}: take is {entry.take}, not one, max, min or range")
    return f"{text(min(numbers))} to {text(max(numbers))}"


# Ties go to the first corner in the order tt, slow, fast
def least_margin(entry, points):
    if entry.margin is None:
        return ""
    distances = []
    for where, value in points:
        if entry.high is not None:
            distances.append((Decimal(str(entry.high)) - value, where))
        if entry.low is not None:
            distances.append((value - Decimal(str(entry.low)), where))
    distance, where = min(distances, key=lambda pair: pair[0])
    place = where.replace(" sample ", ", sample ")
    digits = entry.digits if entry.margin == "met" else entry.margin
    amount = rounded(abs(distance), digits)
    if distance < 0:
        return f"missed by {amount} ({place})"
    return "met" if entry.margin == "met" else f"{amount} ({place})"


def evaluate(entry, runs):
    if entry.source is None:
        return list(entry.cells)
    cells, points = [], []
    for corner in CORNERS:
        if corner not in entry.corners:
            cells.append("")
            continue
        places = [corner]
        if entry.samples and corner == "tt":
            places = [f"tt sample {n}" for n in range(1, entry.samples + 1)]
        found = [(where, value) for where in places for value in values(entry, runs, where)]
        cells.append(reduce(entry, [value for _, value in found], corner))
        points += found
    return cells + [least_margin(entry, points)]


def evaluate_all(entries, runs, errors):
    rows = []
    for entry in entries:
        try:
            rows.append((entry, evaluate(entry, runs)))
        except TableError as error:
            errors.append(str(error))
    return rows


# DOCUMENTS

def readme_region(rows, origin, name):
    lines = [f"{README_MARKERS[0]} from {origin}; edit doc/tables.py, not this table -->", ""]
    lines += README_INTRO.format(name=name).split("\n")
    lines += ["", "| Figure | Limit | tt | slow | fast | Run |", "|---|---|---|---|---|---|"]
    for entry, cells in rows:
        lines.append("| " + " | ".join([entry.label, entry.limit, *cells[:3], entry.run]) + " |")
    return lines + ["", README_MARKERS[1]]


def datasheet_region(rows, origin, name):
    lines = [f"{DATASHEET_MARKERS[0]} from {origin}; edit doc/tables.py, not this table", ""]
    lines += DATASHEET_INTRO.format(name=name).split("\n")
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 30 12 11 11 11 15 20", ""]
    header = ["Row", "Limit", *CORNERS, "Least margin", "Run"]
    for cells in [header] + [[entry.label, entry.limit, *cells, entry.run] for entry, cells in rows]:
        for column, cell in enumerate(cells):
            lead = "   * -" if column == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return lines + ["", DATASHEET_MARKERS[1]]


def replace_region(text, markers, region, path):
    lines = text.split("\n")
    starts = [n for n, line in enumerate(lines) if line.startswith(markers[0])]
    ends = [n for n, line in enumerate(lines) if line == markers[1]]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise TableError(f"{path}: needs one line starting '{markers[0]}' and after it one line '{markers[1]}'"
                         f" (found {len(starts)} and {len(ends)})")
    return "\n".join(lines[:starts[0]] + region + lines[ends[0] + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tables.py", description="results tables of the README and datasheet")
    parser.add_argument("run", nargs="?", default="build/signoff/tokla/spec", help="spec folder of signoff/tokla.toml")
    parser.add_argument("core_run", nargs="?", default="build/signoff/osc_core/spec",
                        help="spec folder of signoff/osc_core.toml")
    parser.add_argument("--run-name", required=True, help='which run the folders hold, e.g. "CI run of 62da6d6"')
    parser.add_argument("--readme", default=ROOT / "README.md")
    parser.add_argument("--datasheet", default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(argv)

    errors = []
    name = args.run_name.strip()
    if not name:
        errors.append("--run-name is empty")
    for folder in (args.run, args.core_run):
        if not Path(folder).is_dir():
            errors.append(f"no run folder {folder}")
    if errors:
        return fail(errors)

    runs = {"tokla": Run(args.run), "osc_core": Run(args.core_run)}
    origin = f"{args.run} and {args.core_run}, {name}"
    readme_rows = evaluate_all(README_ROWS, runs, errors)
    datasheet_rows = evaluate_all(DATASHEET_ROWS, runs, errors)

    # Both documents are made in memory first, so that a failure writes neither
    outputs = {}
    for path, markers, region in ((args.readme, README_MARKERS, readme_region(readme_rows, origin, name)),
                                  (args.datasheet, DATASHEET_MARKERS, datasheet_region(datasheet_rows, origin, name))):
        try:
            outputs[path] = replace_region(Path(path).read_text(), markers, region, path)
        except OSError as error:
            errors.append(f"cannot read {path}: {error.strerror}")
        except TableError as error:
            errors.append(str(error))
    if errors:
        return fail(errors)

    for path, text in outputs.items():
        Path(path).write_text(text)
        print(f"tables: wrote {path} from {origin}")
    return 0


def fail(errors):
    for error in dict.fromkeys(errors):
        print(f"tables: {error}", file=sys.stderr)
    print("tables: no file written", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
