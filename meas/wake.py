"""Wake-up time from enable: when each output stays within 1.56 mV of its final level.

Input: wake_samples.txt, lines `t vp vn` (seconds, volts), each output sampled once a clock period just before the
update edge, from before en rises to at least 1 us after it. --t-en is the time en crosses 50%.

Final level per output: the mean of the last 10 samples. It must not have moved more than 0.1 mV against the mean
of the 10 samples ending 200 ns earlier (the last sample at or before t_last - 200 ns), or the run has not settled
and the measurement fails. wake time per output: from t_en to the point after which every later sample stays within
1.56 mV of the final level; that point is interpolated linearly between the last sample outside the band and the
next one, where the deviation crosses the band's edge on the side it came from.

Prints wake_ns (the later of the two outputs), wake_p_ns, wake_n_ns, final_p_v, final_n_v.
A run shorter than t_en + 1 us, no sample before t_en, or an output that is never outside the band fails.

A second phase of en against clk (--late FILE, --t-en-late SECONDS: the same run with en at another time) is
measured by the same rules; wake_ns is then the later of the two runs, and wake_early_ns and wake_late_ns are
printed too (wake_p_ns .. final_n_v stay those of the first run).

After waking (second file, wake2_samples.txt, same columns): code 255 reaches the outputs at the update edge --t-step.
Each output's error at the end of that first period (the first sample after t_step) is taken against its settled
code-255 level (the mean of the run's last 10 samples, with the same 0.1 mV / 200 ns drift check), in single-ended
LSB = |settled level - last sample before t_step| / 127 (mid-code 128 to 255 moves each output by 127 LSB). vp must
rise and vn fall, or the outputs are swapped. Prints post_wake_error_lsb (the worse output), post_wake_p_lsb,
post_wake_n_lsb.

Usage: python3 meas/wake.py [wake_samples.txt] --t-en SECONDS [--post wake2_samples.txt] [--t-step SECONDS]
       [--t-en-late SECONDS [--late wake_late_samples.txt]]
With no samples path the files are read from $SIGNOFF_DIR (wake_late_samples.txt only with --t-en-late) and each
is required; with a path, the post-wake and second-phase figures are made only when --post and --late are given.
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.common import MeasError, check_time, default_path, read_table, run_main

FILE = "wake_samples.txt"
BAND = 1.56e-3          # V, per output (the wake row's band)
N_FINAL = 10            # samples in the final mean
DRIFT_SPAN = 200e-9     # s between the two means compared
DRIFT_MAX = 0.1e-3      # V
MIN_RUN = 1e-6          # s after t_en
FILE_POST = "wake2_samples.txt"
FILE_LATE = "wake_late_samples.txt"
T_STEP = 220e-9         # s: update edge at which code 255 reaches the outputs in benches/wake.sp run 2
POST_CODES = 127        # each output moves 127 LSB from mid-code 128 to 255


def final_level(t, v, name, path):
    """Mean of the last 10 samples; MeasError if it moved more than 0.1 mV over the last 200 ns."""
    final = float(np.mean(v[-N_FINAL:]))
    # the 10 samples ending at the last one at or before t_last - 200 ns (1% of a sample spacing of slack for
    # rounding of the written times)
    t_ref = t[-1] - DRIFT_SPAN + 0.01 * float(np.median(np.diff(t)))
    j = int(np.searchsorted(t, t_ref, side="right")) - 1
    if j + 1 < N_FINAL:
        raise MeasError(f"{path}: fewer than {N_FINAL} samples end 200 ns before the last one")
    earlier = float(np.mean(v[j + 1 - N_FINAL:j + 1]))
    if abs(final - earlier) > DRIFT_MAX:
        raise MeasError(f"{path}: {name} still drifts: final mean {final:.6f} V moved {(final - earlier) * 1e3:.3f} mV "
                        f"over the last 200 ns (limit {DRIFT_MAX * 1e3:.1f} mV); run longer")
    return final


def settle_time(t, v, t_en, name, path):
    """(time from t_en, final level) of one output's samples."""
    final = final_level(t, v, name, path)
    dev = v - final
    out = np.nonzero(np.abs(dev) > BAND)[0]
    if out.size == 0:
        raise MeasError(f"{path}: {name} is never outside the {BAND * 1e3:.2f} mV band: the run does not show a wake")
    i = int(out[-1])
    if i == len(t) - 1:
        raise MeasError(f"{path}: {name}'s last sample is outside the band")
    edge = np.sign(dev[i]) * BAND
    tx = t[i] + (edge - dev[i]) / (dev[i + 1] - dev[i]) * (t[i + 1] - t[i])
    if tx < t_en:
        raise MeasError(f"{path}: {name} is within the band before en rises ({tx * 1e9:.4g} ns < t_en "
                        f"{t_en * 1e9:.4g} ns): en time or samples wrong")
    return tx - t_en, final


def wake_time(path, t_en):
    """Figures of the wake measurement (dict name -> value); MeasError if the input can't decide them."""
    a = read_table(path, 3, min_rows=2 * N_FINAL)
    t, vp, vn = a[:, 0], a[:, 1], a[:, 2]
    check_time(t, path)
    if not t[0] < t_en:
        raise MeasError(f"{path}: first sample at {t[0] * 1e9:.4g} ns, not before t_en {t_en * 1e9:.4g} ns")
    if t[-1] < t_en + MIN_RUN:
        raise MeasError(f"{path}: the run ends at {t[-1] * 1e9:.4g} ns, shorter than t_en + 1 us "
                        f"({(t_en + MIN_RUN) * 1e9:.4g} ns)")
    wp, fp = settle_time(t, vp, t_en, "vp", path)
    wn, fn = settle_time(t, vn, t_en, "vn", path)
    return {
        "wake_ns": max(wp, wn) * 1e9,
        "wake_p_ns": wp * 1e9,
        "wake_n_ns": wn * 1e9,
        "final_p_v": fp,
        "final_n_v": fn,
    }


def post_wake_error(path, t_step=T_STEP):
    """Error after the first period at code 255, in single-ended LSB (dict name -> value)."""
    a = read_table(path, 3, min_rows=2 * N_FINAL)
    t, vp, vn = a[:, 0], a[:, 1], a[:, 2]
    check_time(t, path)
    before = np.nonzero(t < t_step)[0]
    after = np.nonzero(t > t_step)[0]
    if before.size == 0 or after.size == 0:
        raise MeasError(f"{path}: no sample before and after the code-255 edge at {t_step * 1e9:.4g} ns")
    if t[-1] < t_step + DRIFT_SPAN + 100e-9:
        raise MeasError(f"{path}: the run ends at {t[-1] * 1e9:.4g} ns, too soon after the code-255 edge")
    i0, i1 = int(before[-1]), int(after[0])
    out = {}
    for name, v, sign in (("p", vp, +1), ("n", vn, -1)):
        final = final_level(t, v, "v" + name, path)
        move = final - v[i0]
        if not sign * move > 0:
            raise MeasError(f"{path}: v{name} moves {move * 1e3:.4g} mV at code 255, expected a "
                            f"{'rise' if sign > 0 else 'fall'} (outputs swapped or no step)")
        lsb = abs(move) / POST_CODES
        out[f"post_wake_{name}_lsb"] = abs(v[i1] - final) / lsb
    return {"post_wake_error_lsb": max(out.values()), **out}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("path", nargs="?", help=f"samples file (default $SIGNOFF_DIR/{FILE})")
    p.add_argument("--t-en", type=float, required=True, help="time en crosses 50%%, in seconds")
    p.add_argument("--post", help=f"samples after waking with code 255 (default $SIGNOFF_DIR/{FILE_POST} when no "
                                   "samples path is given)")
    p.add_argument("--t-step", type=float, default=T_STEP, help="update edge at which code 255 reaches the outputs")
    p.add_argument("--late", help=f"samples of the run with en at its second phase (default $SIGNOFF_DIR/{FILE_LATE} "
                                   "when no samples path is given and --t-en-late is)")
    p.add_argument("--t-en-late", type=float, help="time en crosses 50%% in the second-phase run, in seconds")
    args = p.parse_args(argv)
    if args.late and args.t_en_late is None:
        p.error("--late needs --t-en-late")

    def figures():
        out = wake_time(args.path or default_path(FILE), args.t_en)
        late = args.late or (None if args.path or args.t_en_late is None else default_path(FILE_LATE))
        if late:
            second = wake_time(late, args.t_en_late)
            out["wake_early_ns"] = out["wake_ns"]
            out["wake_late_ns"] = second["wake_ns"]
            out["wake_ns"] = max(out["wake_early_ns"], out["wake_late_ns"])
        post = args.post or (None if args.path else default_path(FILE_POST))
        if post:
            out.update(post_wake_error(post, args.t_step))
        return out

    return run_main(figures)


if __name__ == "__main__":
    main()
