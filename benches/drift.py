#!/usr/bin/env python3
"""drift: Alnorm's transimpedance drift at the code the on-chip search finds at 27 C.

A command bench of the sign-off run. For the corner it is called at (process, supply and the
corner's models from $SIGNOFF_HEADER; the leaf blocks from $SIGNOFF_NETLIST):
  1. runs the trim deck (benches/trim.sp: the whole IP with its logic in d_cosim) at 27 C and
     reads the code that the search found and the fuse holds;
  2. holds that code on D7..D0 in normal mode (benches/lib/normal_mode.spice) and takes the chord
     Zt = (VOUT(100 uA) - VOUT(0)) / 100 uA from -40 to 125 C, in range 1 and then in range 2
     (RANGE high, the same code: Zt2, about 2.5 kOhm);
  3. prints pp_pct = (max Zt - min Zt) / Zt(27 C) * 100, with the code and the extremes, and
     range 2's pp2_pct the same way.
Exits non-zero when a simulation fails or a figure is missing.
The matrix and the op-amp run as their extracted netlists inside the top ($SIGNOFF_NETLIST).
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  (the trim bench's own measurement)
TEMPS = [-40, -20, 0, 20, 27, 42.5, 60, 80, 100, 125]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of an ngspice log, as a dict of lists of floats, in order.

    A line that looks like a figure but whose value is no number raises ValueError."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip().strip('"'))
        if not m:
            continue
        name, value = m.groups()
        try:
            out.setdefault(name, []).append(float(value))
        except ValueError:
            raise ValueError(f"figure {name} has no number: {line.strip()!r}") from None
    return out


def one(figs, name):
    """The single value printed under name; a missing or repeated figure raises ValueError."""
    vals = figs.get(name, [])
    if len(vals) != 1:
        raise ValueError(f"expected one value of {name}, found {len(vals)}")
    return vals[0]


def drift_pp_pct(temps, zts, t_ref=27.0):
    """Peak-to-peak drift of Zt over temperature, in % of Zt at t_ref, and the temperatures of
    the lowest and the highest Zt. temps and zts pair up; t_ref must be among temps."""
    if len(temps) != len(zts) or len(temps) < 2:
        raise ValueError("need two or more (temperature, Zt) pairs of equal length")
    if any(z <= 0 for z in zts):
        raise ValueError("a transimpedance is not positive")
    if t_ref not in temps:
        raise ValueError(f"no Zt at the reference temperature {t_ref}")
    z_ref = zts[temps.index(t_ref)]
    i_min = min(range(len(zts)), key=lambda i: zts[i])
    i_max = max(range(len(zts)), key=lambda i: zts[i])
    return (zts[i_max] - zts[i_min]) / z_ref * 100.0, temps[i_min], temps[i_max]


def spiceinit(folder):
    """ngspice's start-up file for the kit's compiled models, one thread a run."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {os.path.join(osdi, m)}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


# the logic's compiled image in a d_cosim model line; ngspice lowercases a .model line's strings,
# so the deck names a copy in the run folder (lowercase, relative), never the project's own path
COSIM_ARG = re.compile(r'sim_args=\["\$ROOT/build/cosim/([a-z0-9_]+\.vvp)"\]')
COSIM_LOCAL = re.compile(r'sim_args=\["\./([a-z0-9_]+\.vvp)"\]')


def deck(title, header, body, temp):
    """A deck: title, the corner's header at temperature temp, the leaf blocks, the body with
    its project paths made absolute, and the logic's image named as a copy in the run folder
    (run() makes the copy)."""
    head = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
    body = COSIM_ARG.sub(r'sim_args=["./\1"]', body)
    body = body.replace(".include ip/", f".include {ROOT}/ip/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    body = body.replace("$ROOT/", f"{ROOT}/")
    return f"{title}\n{head}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}"


def copy_cosim(folder, text):
    """Copies each logic image that the deck names (./NAME.vvp) from build/cosim into folder;
    FileNotFoundError when one is not built (make cosim)."""
    for name in sorted(set(COSIM_LOCAL.findall(text))):
        src = os.path.join(ROOT, "build", "cosim", name)
        if not os.path.isfile(src):
            raise FileNotFoundError(f"{src} is not built: run make cosim")
        shutil.copyfile(src, os.path.join(folder, name))


def body_of(path):
    """A bench deck without its title line."""
    with open(os.path.join(ROOT, path)) as f:
        return f.read().split("\n", 1)[1]


def range1_trim(body):
    """The trim deck's body ending after its range 1 chords (52 us): the search, the fused code and
    Zt in range 1, without range 2's phases."""
    new, n = re.subn(r"(?m)^tran 5n 66u 0 20n$", "tran 5n 52u 0 20n", body)
    if n != 1:
        raise ValueError("the trim deck has no single 'tran 5n 66u 0 20n' line")
    return new


def run_failed(returncode, log):
    """True when an ngspice batch run failed: its exit code, an error line, an aborted or
    interrupted analysis, or d_cosim's Icarus unable to open the logic's image (ngspice then goes on
    with the logic's outputs at 0)."""
    return returncode != 0 or bool(
        re.search(r"(?im)^\s*error|simulation interrupted|aborted|unable to open", log))


def run(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    copy_cosim(folder, text)
    with open(path, "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    log = res.stdout + res.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if run_failed(res.returncode, log):
        raise RuntimeError(f"ngspice failed in {name}: see {path[:-3]}.log")
    return figures(log)


NORMAL_BODY = """.include benches/lib/normal_mode.spice
IPD IIN 0 0
.control
save VOUT
alterparam code = {code}
alterparam range_mode = {range_mode}
reset
{steps}
.endc
.end
"""
STEP = """option temp={t}
alter ipd dc = 0
op
let v0 = v(VOUT)
alter ipd dc = 100u
op
let zt = (v(VOUT) - op{n0}.v0) / 100u
echo "zt_ohm = $&zt"
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    spiceinit(folder)
    run(folder, "trim27", deck("Alnorm drift: trim at 27 C", header,
                              range1_trim(body_of("benches/trim.sp")), 27))
    trim = dict(measure.trim_figures(measure.read_table(os.path.join(folder, "trim_wave.txt"))))
    code = int(trim["code"])
    # each temperature runs two operating points: op1, op2 for the first, op3, op4 ...
    steps = "".join(STEP.format(t=t, n0=2 * i + 1) for i, t in enumerate(TEMPS))
    print(f"code = {code}")
    # range 1 (names as before), then range 2 at the same code (names with a 2)
    for range_mode, tag in ((0, ""), (1, "2")):
        normal = run(folder, f"normal{tag}",
                     deck(f"Alnorm drift: normal mode over temperature, range {range_mode + 1}", header,
                          NORMAL_BODY.format(code=code, range_mode=range_mode, steps=steps), 27))
        zts = normal.get("zt_ohm", [])
        if len(zts) != len(TEMPS):
            raise RuntimeError(f"range {range_mode + 1}: expected {len(TEMPS)} values of zt_ohm, found {len(zts)}")
        pp, t_lo, t_hi = drift_pp_pct(TEMPS, zts)
        print(f"zt{tag}27_ohm = {zts[TEMPS.index(27)]:.6g}")
        print(f"zt{tag}_cold_ohm = {zts[0]:.6g}")
        print(f"zt{tag}_hot_ohm = {zts[-1]:.6g}")
        print(f"t_zt{tag}_min_c = {t_lo:g}")
        print(f"t_zt{tag}_max_c = {t_hi:g}")
        print(f"pp{tag}_pct = {pp:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as e:
        print(f"drift: {e}", file=sys.stderr)
        sys.exit(1)
