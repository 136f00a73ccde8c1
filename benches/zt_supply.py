#!/usr/bin/env python3
"""zt_supply: Alnorm's transimpedance against VDDA at the code the on-chip search fuses at 3.3 V.

A command bench of the sign-off run (design review X1: a part trimmed on the tester at one VDDA and
run at another). For the corner it is called at (process, temperature and the corner's models from
$SIGNOFF_HEADER; the leaf blocks from $SIGNOFF_NETLIST):
  1. runs the trim deck's range 1 part (benches/trim.sp: the whole IP with its logic in d_cosim) at
     the corner's temperature with VDDA = 3.3 V, the tester's supply, whatever the corner's VDDA,
     and reads the code that the search found and the fuse holds;
  2. holds that code on D7..D0 in normal mode (benches/lib/normal_mode.spice) and takes the chord
     Zt = (VOUT(100 uA) - VOUT(0)) / 100 uA at VDDA 3.0, 3.3 and 3.6 V, one run each; each run's
     dark operating point is checked (every TG gate at the rail its bit sets, VOUT at VCM);
  3. prints shift_pct = the largest |Zt(V) / Zt(3.3 V) - 1| in %, each Zt and each signed shift,
     the VDDA of the worst, and the code.
The corner header sets VDDA as `.param vdd=...` (and the benches' VSA source and level-shifter
nodesets read {vdd}); this bench rewrites that one line. VDDD stays the corner's.
Exits non-zero when a simulation fails, a state is wrong or a figure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drift    # noqa: E402  (deck, run, spiceinit, the trim deck's range 1 part)
import measure  # noqa: E402  (the trim bench's own measurement, the state check)

V_TRIM = 3.3                # the tester's VDDA during the search, and the reference of the shift
VDDAS = [3.0, 3.3, 3.6]     # the specification's VDDA range and its middle
VDD_LINE = re.compile(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$")
TEMP_LINE = re.compile(r"(?m)^\.temp\s+(\S+)\s*$")


def with_vdda(header, vdda):
    """The corner header with its VDDA line `.param vdd=...` set to vdda; ValueError unless the
    header has exactly one such line."""
    new, n = VDD_LINE.subn(f".param vdd={vdda:g}", header)
    if n != 1:
        raise ValueError(f"the corner header has {n} '.param vdd=' lines, not one")
    return new


def header_temp(header):
    """The corner's temperature from the header's single `.temp` line."""
    temps = TEMP_LINE.findall(header)
    if len(temps) != 1:
        raise ValueError(f"the corner header has {len(temps)} '.temp' lines, not one")
    return float(temps[0])


def supply_shift_pct(vddas, zts, v_ref=V_TRIM):
    """(shift_pct, vdda_worst, shifts): the largest |Zt(V) / Zt(v_ref) - 1| in %, the VDDA where it
    is, and the signed shift at each VDDA in %. vddas and zts pair up; v_ref must be among vddas."""
    if len(vddas) != len(zts) or len(vddas) < 2:
        raise ValueError("need two or more (VDDA, Zt) pairs of equal length")
    if any(not z > 0 for z in zts):
        raise ValueError("a transimpedance is not positive")
    if v_ref not in vddas:
        raise ValueError(f"no Zt at the reference VDDA {v_ref} V")
    z_ref = zts[vddas.index(v_ref)]
    shifts = [(z / z_ref - 1) * 100.0 for z in zts]
    worst = max(range(len(zts)), key=lambda i: abs(shifts[i]))
    return abs(shifts[worst]), vddas[worst], shifts


NORMAL_BODY = """.include benches/lib/normal_mode.spice
IPD IIN 0 0
.control
set wr_singlescale
set wr_vecnames
save xdut.g7 xdut.g7b xdut.g6 xdut.g6b xdut.g5 xdut.g5b xdut.g4 xdut.g4b xdut.g3 xdut.g3b xdut.g2 xdut.g2b xdut.g1 xdut.g1b xdut.g0 xdut.g0b xdut.ten xdut.tenb xdut.rg xdut.rgb VDDA IIN xdut.s VCM VOUT
alterparam code = {code}
reset
alter ipd dc = 0
op
wrdata {state} v(xdut.g7) v(xdut.g7b) v(xdut.g6) v(xdut.g6b) v(xdut.g5) v(xdut.g5b) v(xdut.g4) v(xdut.g4b) v(xdut.g3) v(xdut.g3b) v(xdut.g2) v(xdut.g2b) v(xdut.g1) v(xdut.g1b) v(xdut.g0) v(xdut.g0b) v(xdut.ten) v(xdut.tenb) v(xdut.rg) v(xdut.rgb) v(VDDA) v(IIN) v(xdut.s) v(VCM) v(VOUT)
let v0 = v(VOUT)
alter ipd dc = 100u
op
let zt = (v(VOUT) - op1.v0) / 100u
echo "zt_ohm = $&zt"
.endc
.end
"""


def vtag(v):
    return f"{v:.1f}".replace(".", "v")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    temp = header_temp(header)
    drift.spiceinit(folder)
    drift.run(folder, "trim", drift.deck(f"Alnorm zt_supply: trim at VDDA {V_TRIM} V", with_vdda(header, V_TRIM),
                                         drift.range1_trim(drift.body_of("benches/trim.sp")), temp))
    trim = dict(measure.trim_figures(measure.read_table(os.path.join(folder, "trim_wave.txt"))))
    code = int(trim["code"])
    zts = []
    for v in VDDAS:
        name = f"normal_{vtag(v)}"
        state = f"state_{vtag(v)}.txt"
        figs = drift.run(folder, name, drift.deck(f"Alnorm zt_supply: normal mode at VDDA {v} V",
                                                  with_vdda(header, v),
                                                  NORMAL_BODY.format(code=code, state=state), temp))
        measure.check_state(os.path.join(folder, state), code)
        zts.append(drift.one(figs, "zt_ohm"))
    shift, v_worst, shifts = supply_shift_pct(VDDAS, zts)
    print(f"code = {code}")
    print(f"trim_zt_ohm = {trim['zt_ohm']:.6g}")
    for v, z, s in zip(VDDAS, zts, shifts):
        print(f"zt_{vtag(v)}_ohm = {z:.6g}")
        print(f"shift_{vtag(v)}_pct = {s:.6g}")
    print(f"vdda_worst_v = {v_worst:g}")
    print(f"shift_pct = {shift:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as e:
        print(f"zt_supply: {e}", file=sys.stderr)
        sys.exit(1)
