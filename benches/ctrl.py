#!/usr/bin/env python3
"""Command bench of the controller: its self-checking bench or its reset test in Icarus.

    benches/ctrl.py bench [--gates]   benches/ctrl_tb.sv: ctrl_fail_n, checks_n
    benches/ctrl.py reset [--gates]   benches/ctrl_reset_tb.sv, both power-ups:
                                      ctrl_reset_bad_n, ctrl_reset_samples_n

On the RTL (rtl/tektrs_ctrl.sv), or with --gates on the flow's final gate netlist
(build/flow/.../6_final.v, flow/run.sh) with the kit's cell models
(sky130_fd_sc_hd.v, functional, 0.1 ns a cell); the figures then end in _gates. Builds
in $SIGNOFF_DIR (or build/ctrl/). Prints the figures as "name = number" and exits
non-zero if a compile or a run fails, or a figure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl/tektrs_ctrl.sv")
GATES = os.path.join(ROOT, "build/flow/results/sky130hd/tektrs_ctrl/base/6_final.v")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def run(cmd, cwd):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
        raise SystemExit(f"ctrl: {' '.join(cmd[:2])} failed ({p.returncode})")
    return p.stdout


def main():
    args = sys.argv[1:]
    if not args or args[0] not in ("bench", "reset"):
        raise SystemExit(__doc__)
    which, gates = args[0], "--gates" in args
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/ctrl")
    os.makedirs(work, exist_ok=True)
    tb = os.path.join(ROOT, "benches", "ctrl_tb.sv" if which == "bench" else "ctrl_reset_tb.sv")
    if gates:
        if not os.path.exists(GATES):
            raise SystemExit(f"ctrl: {GATES} missing (run flow/run.sh first)")
        dut = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-I", CELLS,
               os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v"),
               GATES]
    else:
        dut = [RTL]
    vvp = os.path.join(work, f"ctrl_{which}{'_gates' if gates else ''}.vvp")
    run(["iverilog", "-g2012", "-o", vvp, tb] + dut, work)
    runs = [[]] if which == "bench" else [[], ["+stopped"]]
    totals = {}
    for plus in runs:
        out = run(["vvp", "-n", vvp] + plus, work)
        if "$finish called" not in out and "finish" not in out:
            raise SystemExit("ctrl: the simulation did not reach its end")
        for line in out.splitlines():
            if line.startswith(("FAIL", "BAD", "info:")):
                print(line)
        figs = dict(re.findall(r"^(\w+) = (\d+)$", out, re.M))
        names = (["ctrl_fail_n", "checks_n"] if which == "bench"
                 else ["ctrl_reset_bad_n", "ctrl_reset_samples_n"])
        for n in names:
            if n not in figs:
                raise SystemExit(f"ctrl: the run printed no {n}")
            totals[n] = totals.get(n, 0) + int(figs[n])
    suffix = "_gates" if gates else ""
    for n, v in totals.items():
        print(f"{n}{suffix} = {v}")


if __name__ == "__main__":
    main()
