"""Merged extracted netlist: Magic's MOS fingers back into one device each."""
import re
import sys

MOS = re.compile(r"sg13_(hv|lv)_(n|p)mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
# A floating net (a resistor body's own node, held by capacitors alone) is tied to ground through
# 1 TOhm, not the 1e15 Ohm that the extraction writes: with 1e15 Ohm the operating point fails gmin
# and source stepping. So is the net of a dummy resistor, shorted head to head (tie_dummy_nets).
RFLOAT = re.compile(r"^(Rfloat\S*\s+\S+\s+0\s+)1e15\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter (1.9p, 10u, 0.28749n)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def read_lines(path):
    """The netlist's lines with '+' continuations joined."""
    with open(path) as f:
        raw = f.read().split("\n")
    lines = []
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.rstrip())
    return lines


# Magic writes a MOS a finger. Fingers of one model and length with the same gate and bulk, and the
# same two diffusion nets (either way round), are one device of the schematic: one line with w and
# the junction areas and perimeters summed and ng the finger count. A dummy, every terminal on one
# net, is dropped, as LVS drops it. Every other line (capacitors, resistors, the MIM) is kept as it
# is, so the wiring capacitance stays whole.
def merge(lines):
    """The merged lines, and (fingers read, devices written, dummies dropped)."""
    out, groups, order = [], {}, []
    fingers = dummies = 0
    in_sub = False
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            in_sub = True
        if not (in_sub and tok and tok[0][0] in "Xx" and len(tok) > 5 and MOS.match(tok[5])):
            if tok and tok[0].lower() == ".ends":
                for key in order:
                    out.append(device_line(key, groups[key]))
                groups, order = {}, []
            out.append(RFLOAT.sub(r"\g<1>1e12", ln))
            continue
        d, g, s, b, model = tok[1:6]
        params = {}
        for p in tok[6:]:
            if "=" not in p:
                raise ValueError(f"garbled device line: {ln!r}")
            k, v = p.split("=", 1)
            params[k.lower()] = v
        if "w" not in params or "l" not in params:
            raise ValueError(f"device without w or l: {ln!r}")
        fingers += 1
        if d == g == s == b:
            dummies += 1
            continue
        flip = s < d
        if flip:
            d, s = s, d
            for a, c in (("ad", "as"), ("pd", "ps")):
                if a in params or c in params:
                    params[a], params[c] = params.get(c, "0"), params.get(a, "0")
        key = (d, g, s, b, model, params["l"])
        if key not in groups:
            groups[key] = {"name": tok[0], "n": 0, **{k: 0.0 for k in SUMMED}, "rest": {}}
            order.append(key)
        grp = groups[key]
        grp["n"] += int(value(params.get("ng", "1")))
        for k in SUMMED:
            grp[k] += value(params.get(k, "0"))
        grp["rest"].update({k: v for k, v in params.items() if k not in SUMMED + ("l", "ng")})
    if groups:
        raise ValueError("a device lies outside .subckt ... .ends")
    devices = sum(1 for ln in out if ln.split() and ln.split()[0][0] in "Xx"
                  and len(ln.split()) > 5 and MOS.match(ln.split()[5]))
    return out, (fingers, devices, dummies)


def tie_dummy_nets(lines):
    """Lines with a 1 TOhm tie added before .ends for each net that only shorted dummy resistors
    (both ends on one net) and capacitors hold."""
    held, dummy_nets = set(), []
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0][0] not in "XxRr" or len(tok) < 3:
            continue
        if tok[0][0] in "Xx" and not MOS.match(tok[5] if len(tok) > 5 else "") and tok[1] == tok[2]:
            if tok[1] not in dummy_nets:
                dummy_nets.append(tok[1])
            continue
        held.update(t for t in tok[1:5] if "=" not in t)
    ties = [f"Rfloat_dummy{i} {net} 0 1e12" for i, net in enumerate(n for n in dummy_nets if n not in held)]
    end = max(i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].lower() == ".ends")
    return lines[:end] + ties + lines[end:]


def device_line(key, grp):
    d, g, s, b, model, length = key
    parts = [grp["name"], d, g, s, b, model, f"w={grp['w'] * 1e6:.6g}u", f"l={length}", f"ng={grp['n']}"]
    for k in ("ad", "as", "pd", "ps"):
        if grp[k] > 0:
            parts.append(f"{k}={grp[k]:.6g}")
    parts += [f"{k}={v}" for k, v in sorted(grp["rest"].items())]
    return " ".join(parts)


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        lines = read_lines(argv[1])
        if not any(ln.split() and ln.split()[0].lower() == ".subckt" for ln in lines):
            raise ValueError(f"{argv[1]}: no .subckt")
        out, (fingers, devices, dummies) = merge(lines)
        out = tie_dummy_nets(out)
    except (OSError, ValueError) as e:
        print(f"merge: {e}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge: {argv[1]}: no MOS finger", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* merged from {argv[1]} by layout/merge.py: MOS fingers as one device each\n")
        f.write("\n".join(out) + "\n")
    print(f"merge: {fingers} fingers, {dummies} dummies dropped, {devices} devices written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
