#!/usr/bin/env python3
"""trim_vref: the on-chip search with the comparator undecided at the last step.

A command bench of the sign-off run. At the corner it is called at:
  1. runs the trim deck (benches/trim.sp) as it is and reads VOUT - VREF at the comparator's
     sampling of the last trial (bit 0);
  2. runs it again five times with the tester's reference moved (vref_ofs) so that this last
     difference is 0, +0.05, -0.05, +0.5 and -0.5 mV;
  3. prints, for each of the five, the difference aimed at and the one the run met at its own last
     decision (an earlier decision may move with VREF, and then the last trial is another code),
     the code found and zt_err_pct. A code line left undecided or a search that did not finish
     fails the run.
Exits non-zero when a simulation fails or a figure is missing.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drift  # noqa: E402  (deck, run and spiceinit of the command benches)
import measure  # noqa: E402

TARGETS_MV = [0.0, 0.05, -0.05, 0.5, -0.5]


def vref_offset(vout_dec, vref_dec, target_v, ofs_now=0.0):
    """The reference offset that makes VOUT - VREF at the last decision equal target_v, from a run
    with offset ofs_now whose last decision saw vout_dec and vref_dec."""
    return ofs_now + (vout_dec - target_v) - vref_dec


def with_offset(body, ofs):
    new, n = re.subn(r"(?m)^\.param vref_ofs = \S+$", f".param vref_ofs = {ofs:.9g}", body)
    if n != 1:
        raise ValueError("the trim deck has no single '.param vref_ofs' line")
    return new


def one_trim(folder, name, header, body):
    drift.run(folder, name, drift.deck(f"Alnorm trim_vref: {name}", header, body,
                                       float(os.environ.get("SIGNOFF_TEMP", "27"))))
    tab = measure.read_table(os.path.join(folder, "trim_wave.txt"))
    figs = dict(measure.trim_figures(tab))
    vout, vref = measure.last_decision(tab)
    return figs, vout - vref


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    drift.spiceinit(folder)
    body = drift.range1_trim(drift.body_of("benches/trim.sp"))
    figs, diff0 = one_trim(folder, "trim_ref", header, body)
    tab = measure.read_table(os.path.join(folder, "trim_wave.txt"))
    vout_dec, vref_dec = measure.last_decision(tab)
    print(f"code_ref = {int(figs['code'])}")
    print(f"last_diff_ref_mv = {diff0 * 1e3:.6g}")
    for k, target_mv in enumerate(TARGETS_MV):
        ofs = vref_offset(vout_dec, vref_dec, target_mv * 1e-3)
        figs, diff = one_trim(folder, f"trim_case{k + 1}", header, with_offset(body, ofs))
        print(f"last_diff_target_mv = {target_mv:g}")
        print(f"last_diff_mv = {diff * 1e3:.6g}")
        print(f"code = {int(figs['code'])}")
        print(f"zt_err_pct = {figs['zt_err_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"trim_vref: {e}", file=sys.stderr)
        sys.exit(1)
