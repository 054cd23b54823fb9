#!/usr/bin/env python3
"""Generator: the controller's gate netlist into a transistor-level SPICE subcircuit.

Writes build/ctrl/tektrs_ctrl.spice, a generated file that is never committed: run
`tools/ctrl_spice.py` (or `make flow`) after the flow (flow/run.sh) to remake it.

It reads the flow's final gate netlist of tektrs_ctrl (6_final.v, the routed cells with
the clock tree and the flow's repair buffers; fill, tap and decap cells are not in it)
and writes

    .subckt tektrs_ctrl clk rst_n en tx dnw_ok dnw_hold pump_en tx1 tx2 ready vddd vss

with one instance of each cell, VPWR and VPB on vddd, VGND and VNB on vss, and each
cell's subcircuit copied from the kit's sky130_fd_sc_hd SPICE
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice). The kit's
cell netlists give no junction areas and ngspice would take them as zero, so each
transistor without them gets an estimate: as = ad = w x 0.29 um, ps = pd = 2 (w + 0.29)
um (a diffusion 0.29 um long beside the gate, as the project's own transistors).

Usage: tools/ctrl_spice.py [NETLIST.v] [OUT.spice]
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build/flow/results/sky130hd/tektrs_ctrl/base/6_final.v")
OUT = os.path.join(ROOT, "build/ctrl/tektrs_ctrl.spice")
PORTS = ["clk", "rst_n", "en", "tx", "dnw_ok", "dnw_hold", "pump_en", "tx1", "tx2", "ready"]
SUPPLY = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
SKIP = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|diode)")


def kit_cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    cells, name, body = {}, None, []
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                name, body = line.split()[1], [line]
            elif name:
                body.append(line)
                if line.lower().startswith(".ends"):
                    cells[name] = body
                    name = None
    return cells


def node(name):
    """A Verilog net name as a SPICE node: escaped names and bus bits made plain."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    # yosys' _NN_ and any name that does not start with a letter: n_ in front, so
    # that no node reads as ground ("0", "00")
    return name if re.match(r"[A-Za-z]", name) else "n" + name


def parse(path):
    text = open(path).read()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+tektrs_ctrl\b(.*?)endmodule", text, re.S)
    if not m:
        raise SystemExit(f"ctrl_spice: no module tektrs_ctrl in {path}")
    body = m.group(1)
    alias = {}
    for a, b in re.findall(r"assign\s+(\\?\S+)\s*=\s*(\\?\S+)\s*;", body):
        alias[node(a)] = b
    insts = []
    for cell, inst, conns in re.findall(
            r"(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = dict((p, n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns))
        insts.append((cell, node(inst), pins))
    return insts, alias


def net(n, alias):
    n = n.strip()
    if n in ("1'b1", "1'h1"):
        return "vddd"
    if n in ("1'b0", "1'h0"):
        return "vss"
    if n == "":
        return None
    return node(n)


def junctions(line):
    """Add as, ad, ps, pd to a kit transistor that lacks them."""
    if not re.match(r"^X\S*\s.*sky130_fd_pr__[np]fet", line) or " as=" in line:
        return line
    w = re.search(r"\bw=([0-9.e+-]+)u", line)
    if not w:
        return line
    wu = float(w.group(1)) * 1e-6  # the kit writes microns as 420000u = 0.42
    a, p = wu * 0.29, 2 * (wu + 0.29)
    return line.rstrip() + f" as={a:.4g} ad={a:.4g} ps={p:.4g} pd={p:.4g}\n"


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    out = sys.argv[2] if len(sys.argv) > 2 else OUT
    if not os.path.exists(src):
        raise SystemExit(f"ctrl_spice: {src} missing (run flow/run.sh first)")
    cells = kit_cells()
    insts, alias = parse(src)
    if not insts:
        raise SystemExit(f"ctrl_spice: no cells in {src}")
    used, lines, nets_floating = [], [], 0
    for cell, inst, pins in insts:
        if SKIP.match(cell):
            continue
        if cell not in cells:
            raise SystemExit(f"ctrl_spice: {cell} is not in the kit's SPICE")
        order = cells[cell][0].split()[2:]
        args = []
        for p in order:
            if p in SUPPLY:
                args.append(SUPPLY[p])
            elif p in pins and net(pins[p], alias):
                args.append(net(pins[p], alias))
            else:  # an unconnected output (conb's unused tie, for example)
                nets_floating += 1
                args.append(f"nc_{inst}_{p}")
        lines.append(f"x{inst} {' '.join(args)} {cell}\n")
        if cell not in used:
            used.append(cell)
    # assign a = b: a port that is a copy of another net
    for a, b in alias.items():
        lines.append(f"rassign_{a} {a} {net(b, alias)} 0.001\n")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write("* tektrs_ctrl in transistors: GENERATED by tools/ctrl_spice.py from the\n")
        f.write(f"* flow's gate netlist {os.path.relpath(src, ROOT)}; never committed.\n")
        f.write(f"* {len(lines)} cells of sky130_fd_sc_hd, the kit's cell netlists below\n")
        f.write("* (junction areas estimated where the kit gives none).\n")
        f.write(f".subckt tektrs_ctrl {' '.join(PORTS)} vddd vss\n")
        f.writelines(lines)
        f.write(".ends tektrs_ctrl\n\n")
        for cell in used:
            f.writelines(junctions(line) for line in cells[cell])
            f.write("\n")
    print(f"ctrl_spice: {out}: {len(lines)} cells, {len(used)} kinds, "
          f"{nets_floating} open pins")


if __name__ == "__main__":
    main()
