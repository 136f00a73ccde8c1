#!/usr/bin/env python3
"""logic: alnorm_ctrl's self-checking bench around the TIA model, its reset test and read mode
(read-back, the tester's verify in both ranges, read mode mid-search), in Icarus.

Compiles rtl/alnorm_ctrl.sv, model/alnorm_tia.sv and benches/logic/logic_tb.sv into $SIGNOFF_DIR
(build/logic when run by hand), runs it and prints its figures as `name = number`, each once, with
every listed miss. Exits non-zero on a missing tool or source, a compile error, a crash, or a log
without the bench's closing lines, or an input port of the logic or the model left floating.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/alnorm_ctrl.sv", "model/alnorm_tia.sv", "benches/logic/logic_tb.sv"]
FIGURES = ["checks", "searches", "saturated", "offset_moves", "fault_cases", "reset_cases",
           "reset_checks", "search_clocks_max", "model_rises", "rise_cases", "margin_min_uv",
           "readback_checks", "verify_cases", "read_cases", "failures", "reset_unknowns"]
COUNTS = {"failures": "logic_tb: miss ", "reset_unknowns": "logic_tb: reset unknown "}
CLOSING = "logic_tb: end"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def parse(text):
    """The bench's figures from its log, as a dict of floats.

    Every figure of FIGURES must be printed once, as a number, before the closing line, which must
    be the log's last line of the bench; failures and reset_unknowns must match the miss lines that
    name each case. Anything else raises ValueError."""
    lines = [line.rstrip() for line in text.splitlines()]
    bench = [line for line in lines if not line.startswith(("VCD ", "WARNING: "))
             and "$finish called" not in line]
    if CLOSING not in bench:
        raise ValueError("the bench's closing line is missing: it did not finish")
    if bench[-1] != CLOSING:
        raise ValueError(f"output after the closing line: {bench[-1]!r}")
    figures = {}
    for line in bench:
        m = FIGURE.match(line)
        if not m:
            if not line.startswith("logic_tb: ") and line.strip():
                raise ValueError(f"unparsed line: {line!r}")
            continue
        name, value = m.groups()
        if not NUMBER.match(value.strip()):
            raise ValueError(f"figure {name} has no number: {line!r}")
        if name in figures:
            raise ValueError(f"figure {name} printed twice")
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("figures missing: " + ", ".join(missing))
    for name, prefix in COUNTS.items():
        listed = sum(1 for line in bench if line.startswith(prefix))
        if listed != figures[name]:
            raise ValueError(f"{name} = {figures[name]:g} but {listed} lines list a case")
    if figures["checks"] <= 0 or figures["searches"] <= 0 or figures["reset_checks"] <= 0:
        raise ValueError("the bench ran no checks")
    if figures["readback_checks"] <= 0 or figures["verify_cases"] <= 0 or figures["read_cases"] <= 0:
        raise ValueError("the bench ran no read-mode checks")
    return figures


def misses(text):
    """The lines of the log that name a failed case."""
    return [line for line in text.splitlines() if line.startswith(tuple(COUNTS.values()))]


def build_and_run(folder):
    """Compile and run the bench in folder; returns its log. Raises RuntimeError when a tool or a
    source is missing, the compile fails or vvp stops with an error."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    for source in SOURCES:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise RuntimeError(f"source missing: {source}")
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "logic_tb.vvp")
    print("logic: compiling " + " ".join(SOURCES), flush=True)
    res = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp] + SOURCES, cwd=ROOT,
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise RuntimeError("compile failed:\n" + res.stdout + res.stderr)
    # a port of the logic or the model left untied floats: the bench would run on x or z
    dangling = [line for line in (res.stdout + res.stderr).splitlines() if "dangling input port" in line]
    if dangling:
        raise RuntimeError("an input left floating:\n" + "\n".join(dangling))
    print("logic: running the bench", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", vvp], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as proc:
        for line in proc.stdout:
            lines.append(line)
            # progress and misses as they come; the figures once, after the checks
            if line.startswith("logic_tb: ") and line.rstrip() != CLOSING:
                print(line, end="", flush=True)
    text = "".join(lines)
    with open(os.path.join(folder, "logic_tb.log"), "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise RuntimeError(f"vvp exited with {proc.returncode}:\n" + text[-2000:])
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    text = build_and_run(folder)
    figures = parse(text)
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:g}" if name == "margin_min_uv" else f"{name} = {int(value)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)
