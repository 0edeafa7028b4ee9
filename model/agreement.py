import argparse
import sys

import numpy as np

from model.loop import LoopParams, agreement_pct, step_response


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


def model_error(p, tuning, measured_deg, before_deg, step_deg, offset_ppm):
    """Largest difference between the model's step response and the measured one, in % of the step.

    measured_deg holds the phase of every reference edge from the first one that carries the step, and
    before_deg the mean phase before it. step_deg is the change of the divider's phase against the
    reference (divider later positive).
    """
    measured_deg = np.asarray(measured_deg, dtype=float)
    model = step_response(p, len(measured_deg), step_deg, freq_offset_ppm=offset_ppm, tuning=tuning)
    return agreement_pct(model, measured_deg, step_deg, offset_deg=before_deg), model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement")
    parser.add_argument("cycles", help="cycle table of the transistor run")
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
    parser.add_argument("--table", help="CSV written with the measured and model phase after the step")
    args = parser.parse_args(argv)

    try:
        table = read_cycles(args.cycles)
        # Row k holds reference edge k + 1
        edges = table[:, 0].astype(int)
        phase = table[:, 3]
        before = phase[(edges >= 1) & (edges < args.step_cycle)]
        after = phase[edges >= args.step_cycle]
        if len(before) < 1 or len(after) < 2:
            raise AgreementError(f"step at edge {args.step_cycle} leaves too few cycles on one side")
        levels = [float(x) for x in args.levels.split()]
        frequencies = [float(x) for x in args.frequencies.split()]
        tuning = tuning_curve(levels, frequencies)
        kvco = float(tuning(args.vctrl + 0.01) - tuning(args.vctrl - 0.01)) / 0.02
        p = LoopParams(fref=args.fref, n=args.n, kvco=kvco, icp_up=args.icp_up, icp_dn=args.icp_dn,
                       r=args.r, c1=args.c1, c2=args.c2, delay=args.delay, tune_pole=args.tune_pole,
                       reset=args.reset)
        error, model = model_error(p, tuning, after, float(np.mean(before)), args.step, args.offset_ppm)
    except (AgreementError, ValueError) as failure:
        print(f"agreement: {failure}", file=sys.stderr)
        return 1

    if args.table:
        rows = np.column_stack((np.arange(len(after)), after - np.mean(before), model))
        np.savetxt(args.table, rows, delimiter=",", fmt=["%d", "%.5f", "%.5f"],
                   header="cycle_after_step,measured_deg,model_deg", comments="")
    print(f"model_error_pct = {error:.6g}")
    print(f"model_kvco_mhz_v = {kvco / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
