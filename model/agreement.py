import argparse
import sys

import numpy as np

from model.edges import wrong_signs
from model.loop import LoopParams, TimeLoop, agreement_pct, lock_voltage, run


class AgreementError(ValueError):
    pass


def read_cycles(path):
    """The cycle table of the transistor run: cycle, time_s, lo_count, phase_deg, charge_c."""
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != 5:
        raise AgreementError(f"{path}: expected rows of five columns")
    if not np.all(np.isfinite(data)):
        raise AgreementError(f"{path}: non-finite value")
    return data


def tuning_curve(levels, frequencies):
    """Linear interpolation of the measured points, continued linearly beyond both ends."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) < 2 or levels.shape != frequencies.shape or np.any(np.diff(levels) <= 0):
        raise AgreementError("the tuning curve needs two or more rising levels, one frequency each")
    low = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    high = (frequencies[-1] - frequencies[-2]) / (levels[-1] - levels[-2])

    def tuning(v):
        v = np.asarray(v, dtype=float)
        inside = np.interp(v, levels, frequencies)
        below = frequencies[0] + low * (v - levels[0])
        above = frequencies[-1] + high * (v - levels[-1])
        return np.where(v < levels[0], below, np.where(v > levels[-1], above, inside))

    return tuning


def model_response(p, tuning, edges, step_cycle, step_deg, offset_ppm):
    """Phase (degrees) of the model at reference edges 0 to edges - 1.

    The loop starts in phase at edge 0 with its filter at rest at the voltage that gives offset_ppm, as the
    transistor run does, and the reference moves step_deg (divider later positive) from edge step_cycle on.
    """
    if not 0 < step_cycle < edges:
        raise AgreementError(f"step at edge {step_cycle} is outside the {edges} edges")
    vctrl = lock_voltage(tuning, p.n * p.fref * (1.0 + offset_ppm * 1e-6))
    loop = TimeLoop(p, tuning, vctrl=vctrl, phase_deg=0.0)
    before = run(loop, step_cycle)["phase_deg"]
    loop.step_reference(step_deg)
    after = run(loop, edges - step_cycle)["phase_deg"]
    return np.concatenate((before, after))


def measured_step(stepped_deg, unstepped_deg, step_cycle, step_deg, tolerance_pct=1.0):
    """Response to the step as the run with it less the run without it, edge by edge.

    Both arrays hold reference edges 1 on. The two runs share their start state and their reference up to
    the step, so they must agree before it within tolerance_pct of the step; a wider split means the two
    tables do not come from one pair of runs. Returns the difference and the widest split before the step.
    """
    stepped_deg = np.asarray(stepped_deg, dtype=float)
    unstepped_deg = np.asarray(unstepped_deg, dtype=float)
    if stepped_deg.ndim != 1 or stepped_deg.shape != unstepped_deg.shape:
        raise AgreementError(f"the runs with and without the step hold {stepped_deg.shape} and "
                             f"{unstepped_deg.shape} edges")
    if not 1 < step_cycle <= len(stepped_deg):
        raise AgreementError(f"step at edge {step_cycle} leaves too few cycles on one side")
    difference = stepped_deg - unstepped_deg
    split = float(np.max(np.abs(difference[:step_cycle - 1])))
    if split > tolerance_pct / 100.0 * abs(step_deg):
        raise AgreementError(f"the runs with and without the step are {split:.4g} degrees apart before it, "
                             "so they did not start from one state")
    return difference, split


def model_error(p, tuning, stepped_deg, unstepped_deg, step_cycle, step_deg, offset_ppm, skip=0):
    """Largest difference between the model's and the run's response to the step, in % of the step.

    The response is the stepped phase less the unstepped one at every edge, for the transistor runs and for
    the model alike, from skip cycles after the step on. Returns the error and the model's phases (stepped,
    unstepped and their difference, at edges 0 on).
    """
    measured, _ = measured_step(stepped_deg, unstepped_deg, step_cycle, step_deg)
    edges = len(measured) + 1
    first = step_cycle + skip
    if skip < 0 or first >= edges:
        raise AgreementError(f"no cycle is left {skip} cycles after the step at edge {step_cycle}")

    # The model runs the same pair from the same start, not the step from exact lock. Its detector, pump
    # mismatch and tuning curve are not linear, and the pair meets them at the state that the transistor runs
    # pass through. The two ways differ by under 0.02 degrees at 1000 ppm.
    stepped = model_response(p, tuning, edges, step_cycle, step_deg, offset_ppm)
    unstepped = model_response(p, tuning, edges, step_cycle, 0.0, offset_ppm)
    model = {"stepped": stepped, "unstepped": unstepped, "step": stepped - unstepped}
    error = agreement_pct(model["step"][first:], measured[first - 1:], step_deg)
    return error, model


def late_records(table, n, step_cycle, skip, least=3):
    """LO count errors and wrong-sign cycles from skip cycles after the step on.

    The cycle table's phase and charge are judged as the loop bench judges the whole run, against the
    mean of the cycles before the step, but a cycle counts as judged when its phase change is a quarter
    of the largest in this part, not of the largest after the step. Returns the count errors, wrong cycles
    and judged cycles.
    """
    table = np.asarray(table, dtype=float)
    # Row k holds reference edge k + 1, so the step is at row step_cycle - 1
    step_row = step_cycle - 1
    first = step_row + skip
    if skip < 1 or step_row < 2 or len(table) - first < least:
        raise AgreementError(f"fewer than {least} cycles from {skip} cycles after the step at edge {step_cycle}")
    keep = np.r_[0:step_row, first:len(table)]
    wrong, judged = wrong_signs(table[keep, 3], table[keep, 4], step_row)
    if judged < least:
        raise AgreementError(f"{judged} cycles from {skip} cycles after the step are large enough to judge")
    count_errors = int(np.count_nonzero(table[first:, 2] != n))
    return count_errors, wrong, judged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement")
    parser.add_argument("cycles", help="cycle table of the transistor run with the step")
    parser.add_argument("unstepped", help="cycle table of the transistor run without it, from the same start")
    parser.add_argument("--fref", type=float, default=50e6)
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--levels", required=True, help="control levels of the tuning curve (V)")
    parser.add_argument("--frequencies", required=True, help="LO frequency at each level (Hz)")
    parser.add_argument("--vctrl", type=float, required=True, help="control voltage in lock, for Kvco (V)")
    parser.add_argument("--icp-up", type=float, required=True)
    parser.add_argument("--icp-dn", type=float, required=True)
    parser.add_argument("--r", type=float, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--tune-pole", type=float, default=0.0)
    parser.add_argument("--reset", type=float, required=True)
    parser.add_argument("--step-cycle", type=int, required=True,
                        help="index of the first reference edge that carries the step")
    parser.add_argument("--step", type=float, required=True, help="phase step of the divider (degrees)")
    parser.add_argument("--offset-ppm", type=float, required=True, help="LO offset before the step")
    parser.add_argument("--lock-phase", type=float, required=True,
                        help="settled phase at which the runs' first edge was placed (degrees)")
    parser.add_argument("--late-from", type=int,
                        help="cycles after the step that the late figures leave out")
    parser.add_argument("--table", help="CSV written with the phases of both runs and the model every cycle")
    args = parser.parse_args(argv)

    try:
        table = read_cycles(args.cycles)
        unstepped_table = read_cycles(args.unstepped)
        # Row k holds reference edge k + 1
        edges = table[:, 0].astype(int)
        if not np.array_equal(edges, np.arange(1, len(edges) + 1)):
            raise AgreementError(f"{args.cycles}: the cycles do not run from 1 without a gap")
        if not np.array_equal(unstepped_table[:, 0].astype(int), edges):
            raise AgreementError(f"{args.unstepped}: the cycles are not those of {args.cycles}")
        phase = table[:, 3]
        unstepped = unstepped_table[:, 3]
        if not 1 < args.step_cycle < len(edges):
            raise AgreementError(f"step at edge {args.step_cycle} leaves too few cycles on one side")
        measured, split = measured_step(phase, unstepped, args.step_cycle, args.step)
        levels = [float(x) for x in args.levels.split()]
        frequencies = [float(x) for x in args.frequencies.split()]
        tuning = tuning_curve(levels, frequencies)
        kvco = float(tuning(args.vctrl + 0.01) - tuning(args.vctrl - 0.01)) / 0.02
        p = LoopParams(fref=args.fref, n=args.n, kvco=kvco, icp_up=args.icp_up, icp_dn=args.icp_dn,
                       r=args.r, c1=args.c1, c2=args.c2, delay=args.delay, tune_pole=args.tune_pole,
                       reset=args.reset)
        error, model = model_error(p, tuning, phase, unstepped, args.step_cycle, args.step, args.offset_ppm)
        late = {}
        if args.late_from is not None:
            late_error, _ = model_error(p, tuning, phase, unstepped, args.step_cycle, args.step,
                                        args.offset_ppm, skip=args.late_from)
            count_errors, wrong, judged = late_records(table, args.n, args.step_cycle, args.late_from)
            late = {"model_error_late_pct": late_error, "count_errors_late": count_errors,
                    "wrong_sign_late": wrong, "judged_late": judged}
    except (AgreementError, ValueError) as failure:
        print(f"agreement: {failure}", file=sys.stderr)
        return 1

    if args.table:
        rows = np.column_stack((edges, phase - args.lock_phase, unstepped - args.lock_phase, measured,
                                model["stepped"][1:], model["unstepped"][1:], model["step"][1:],
                                table[:, 2], table[:, 4] * 1e15))
        np.savetxt(args.table, rows, delimiter=",",
                   fmt=["%d"] + ["%.5f"] * 6 + ["%d", "%.3f"],
                   header="edge,stepped_deg,unstepped_deg,step_deg,model_stepped_deg,model_unstepped_deg,"
                          "model_step_deg,lo_count,charge_fc", comments="")
    print(f"model_error_pct = {error:.6g}")
    print(f"model_kvco_mhz_v = {kvco / 1e6:.6g}")
    # The common part that the difference takes off, in the run and in the model
    print(f"unstepped_drift_deg = {unstepped[-1] - unstepped[0]:.6g}")
    print(f"model_unstepped_drift_deg = {model['unstepped'][-1] - model['unstepped'][1]:.6g}")
    print(f"pre_step_split_deg = {split:.6g}")
    for name, value in late.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
