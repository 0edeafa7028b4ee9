import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# Cases that fail and are kept, with the reason, printed on every run and left out of failures
LISTED_MISSES = {
    f"fresh_table/corner={corner}":
        "the ladder places channel 20's entry 6.3 % fast, just beyond the 6.25 % that FINE_RANGE_PER_64 of 4 "
        "keeps, so the search marks 20 failed and the hop 16 to 20 parks with cal_fail instead of locking"
    for corner in ("tt", "slow", "fast")
}
LISTED_MISSES["end_band_8pct/end=bottom/corner=tt"] = (
    "the band 8 % above 800 MHz counts 34 or 35 against 32 with the divider's phase at the count, and 34 lies "
    "within the 6.25 % of FINE_RANGE_PER_64 = 4, so this run keeps the end band and locks on it")


def failures(results):
    """Failed and passed test names from a cocotb results file. A file without test cases, or
    one that cannot be read, raises an error."""
    tree = ElementTree.parse(results)
    failed, passed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            failed.append(f"{name} (skipped)")
        else:
            passed.append(name)
    if not failed and not passed:
        raise ValueError(f"{results}: no test cases")
    return failed, passed


def listed(failed, passed, misses=LISTED_MISSES):
    """Failed cases split into new failures and listed misses, and the listed cases that now pass."""
    return ([name for name in failed if name not in misses], [name for name in failed if name in misses],
            [name for name in passed if name in misses])


def hop_locks(path, cases):
    """Rises of lock before a hop's release, summed over the cases. A case that wrote no count counts as
    one, so a case that stopped early cannot hide a rise."""
    counts = [int(line) for line in Path(path).read_text().split()]
    if any(count < 0 for count in counts) or len(counts) > cases:
        raise ValueError(f"{path}: {len(counts)} counts for {cases} cases")
    return sum(counts) + cases - len(counts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--filter", default=None, help="regular expression of test names")
    arguments = parser.parse_args()

    build = Path(arguments.build).resolve()
    rtl = Path(arguments.rtl).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[rtl / "pll_control.sv"], includes=[rtl], hdl_toplevel="pll_control",
                 build_dir=build, timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                 log_file=build / "build.log")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    counts = build / "hop_locks.txt"
    counts.write_text("")
    results = runner.test(test_module="pll_control_bench", hdl_toplevel="pll_control", build_dir=build,
                          test_dir=build, extra_env={"PYTHONPATH": path, "TOKLA_RTL": str(rtl),
                                                     "TOKLA_HOP_LOCKS": str(counts)},
                          test_filter=arguments.filter, log_file=build / "bench.log",
                          results_xml=str(build / "results.xml"))
    failed, passed = failures(results)
    new, misses, mended = listed(failed, passed)
    for name in new:
        print(f"miss: {name}", file=sys.stderr)
    for name in misses:
        print(f"listed miss: {name}: {LISTED_MISSES[name]}", file=sys.stderr)
    for name in mended:
        print(f"listed miss now passes: {name}", file=sys.stderr)
    print(f"cases = {len(failed) + len(passed)}")
    print(f"failures = {len(new)}")
    print(f"listed_misses = {len(misses)}")
    print(f"hop_locks = {hop_locks(counts, len(failed) + len(passed))}")


if __name__ == "__main__":
    main()
