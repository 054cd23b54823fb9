"""model command bench: the Verilog-A model's parameters at a corner, and its figures.

signoff runs it from the project's root once a corner, with SIGNOFF_DIR (its work
folder), SIGNOFF_HEADER (models, .temp, .param vdd) and SIGNOFF_NETLIST (the listed
cells: the extracted tektrs_core and tektrs_drv). The model is models/tektrs_sw.va,
compiled by `make model` into build/model/tektrs_sw.osdi (--osdi), which each of the
model's decks loads itself: signoff's [spice] osdi reaches deck benches, not the decks
that a command writes.

1. Block simulations of the extracted core at this corner (transistors), never of the
   figure that the model is judged on:
   - core_y: an .sp point at 2.45 GHz of the core alone, its nodes P1, P2, P3, bw1,
     dnw1, bw2, dnw2 and sub as eight ports, g1, g2, vdnw, t0..t2 on ideal sources and
     vss the reference; Tx (g1 = g2 = VDD, the gate-on level behind Rg and Rgd) at
     code 0, Rx (gates at 0) at codes 0 and 7. Port 9 is C2 alone (the kit's MIM of
     tektrs_rf's size). The admittance matrix Y = (I - S)(I + S)^-1 / 50 gives each
     branch of the model: -Y_ij between two nodes, the row's sum from a node to vss.
   - switch_tran: the on switch's large-signal transient: the core in Tx with a 50 ohm
     source at P1, 50 ohm at P2, P3 and the substrate on vss, tektrs_rf's well diodes on
     the wells; a small level and LEVELS_EMF. Its compression at each level (the gain
     over whole periods from T_START, less the small level's) sets vk1: the model's
     tektrs_swtx in the same fixture is run at VK_GRID and vk1 is the value whose
     compression fits the transistors' in least squares (dB), interpolated in log vk.
   The passives outside the core (routes, buses, ground returns, L1 with its Q) are
   tektrs_rf's own elements, read from it.
2. The transistors' Tx loss: tx_sp's circuit (tektrs_rf and tektrs_drv, TX = 1, VDNW
   at 3.3 V) at 2.45 GHz at every substrate resistance RSUBS and trim code 0..7.
3. The model at the same points: il_err_db = the greatest abs(IL_model - IL_transistors)
   over them (the second review, case 4: an absolute difference); its compression
   from a transient of the whole model at PIN_DBM levels of available power (code 4,
   rsub 200 ohm): op1db_dbm, the output power where the gain is 1 dB below the small
   level's (whole periods from T_START, as tx_comp reads them).

Prints (name = number): il_err_db, il_model_db and il_tr_db (each the worst over the
points), op1db_dbm, comp18_db (the model's compression at 18 dBm output), and the fitted
parameters (ron1_ohm, coff1_ff, ron2_ohm, c_p3_ff, c_unit_ff, c2_ff, the wells' cpw*_ff
and cdn*_ff, the bias resistors' rb*_kohm and rd*_kohm at 2.45 GHz, vk1_v) and the
on switch's compression at each level, transistors and model (blk_comp_tr_db,
blk_comp_model_db, one value a level, in LEVELS_EMF order).
Writes in SIGNOFF_DIR, for the datasheet's plots (model only, code as stated):
    model_comp.csv   pin_dbm, pout_dbm, gain_db, comp_db   (Tx, code 4, rsub 200 ohm)
    model_band.csv   mode, code, f_hz, s11_db, s21_db, s31_db, s22_db, s32_db, s33_db
                     (Tx and Rx over 2.3-2.6 GHz, rsub 200 ohm, the code the model's
                     own trim picks, least |S33| at 2.45 GHz)
    model_switch.csv emf_v, pout_tr_dbm, comp_tr_db, comp_model_db
                     (the on switch's block: transistors, and the model at the grid's vk1
                     nearest the fit)
    model_params.csv name, value  (every parameter of the model card, SI units)
Exits 1 with a message when a simulation fails or a figure can't be read.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from tektrs import MeasurementError, command_environment, run_bench  # noqa: E402
from tektrs import ngspice                                          # noqa: E402
from tektrs.compression import fundamental, power_dbm, transducer_gain_db  # noqa: E402
from tektrs.netlist import inline, subckt_names                     # noqa: E402

F0 = 2.45e9
W0 = 2 * math.pi * F0
Z0 = 50.0
# The start of each deck's control section: one thread, wrdata with one time or
# frequency column and the vectors' names.
CONTROL_HEAD = (".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames")
# P1, P2 and P3 as the three ports of an .sp analysis, each in Z0.
PORTS3 = tuple(f"v{k} p{k} 0 dc 0 ac 1 portnum {k} z0 {Z0:g}" for k in (1, 2, 3))
VDNW = 3.3                                  # V: deep n-well bias at the pump's lower bound, as tx_sp
RSUBS = (20, 65, 200, 650, 2000, 6500)      # ohm: tx_sp's range; 200 is the estimate
RSUB_EST = 200
CODES = tuple(range(8))
COMP_CODE = 4                               # the middle code, as tx_comp
# The core's nodes that are the admittance measurement's ports, in port order.
PORTS = ("p1", "p2", "p3", "bw1", "dnw1", "bw2", "dnw2", "sub")
PORT_DC = {"dnw1": VDNW, "dnw2": VDNW}       # each port's source sits at its node's DC level
# The on switch's block transient: EMF levels (V peak) and timing.
SMALL_EMF = 0.5
LEVELS_EMF = (16.0, 25.0, 35.0)              # about 28, 31 and 34 dBm into 50 ohm
T_STOP = 12e-9
T_START = 6e-9                              # the window: whole periods from 6 ns (14 at 2.45 GHz)
T_STEP = 5e-12
VK_GRID = tuple(float(v) for v in np.geomspace(0.05, 200.0, 60))
# The whole model's compression sweep: available power at P1 (dBm).
PIN_DBM = tuple(float(p) for p in np.arange(0.0, 46.0, 1.0))
BAND = (2.3e9, 2.6e9, 31)

# tektrs_rf's passives that the model takes as they stand (element names in tektrs_rf).
RF_ELEMENTS = ("rw1", "rb1d", "cw1a", "cw1b", "rw2", "rb1s", "cw2a", "cw2b", "rw3", "cw3a", "cw3b",
               "rb2d", "rb2s", "rgm2", "rgc2")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(word):
    """A SPICE number with an optional scale suffix ('15.75f', '0.47', '3.25n', '2meg')."""
    match = _NUMBER.match(word.strip())
    if not match:
        raise MeasurementError(f"'{word}' is not a SPICE number")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)


def subckt_body(text, name):
    """The lines of .subckt NAME ... .ends in a netlist's text (continuations joined)."""
    lines, inside, body = [], False, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise MeasurementError(f"no .subckt {name} with its .ends in the netlist")


def elements(body):
    """{element name (lower case): its words} of a subcircuit's body, comments left out."""
    found = {}
    for line in body:
        words = line.split()
        if words and not words[0].startswith("*"):
            found[words[0].lower()] = words
    return found


def rf_passives(rf_text):
    """The passives outside the core: routes, buses, ground returns, C2's instance, L1."""
    rf = elements(subckt_body(rf_text, "tektrs_rf"))
    missing = [name for name in RF_ELEMENTS + ("xc2", "xl1") if name not in rf]
    if missing:
        raise MeasurementError(f"tektrs_rf has no element {', '.join(missing)}: the model's RF path no longer "
                               "matches it (benches/model.py, RF_ELEMENTS)")
    values = {name: spice_number(rf[name][3]) for name in RF_ELEMENTS}
    c2 = rf["xc2"]
    if len(c2) < 4 or "cap_mim" not in c2[3]:
        raise MeasurementError(f"tektrs_rf's xc2 is not a MIM instance: {' '.join(c2)}")
    l1_subckt = rf["xl1"][-1].lower()
    l1 = elements(subckt_body(rf_text, l1_subckt))
    inductors = [w for name, w in l1.items() if name.startswith("l")]
    resistors = [w for name, w in l1.items() if name.startswith("r")]
    if len(inductors) != 1 or len(resistors) != 1:
        raise MeasurementError(f"{l1_subckt} is not one inductor with one series resistor")
    return values, " ".join(c2[3:]), spice_number(inductors[0][3]), spice_number(resistors[0][3])


def well_diodes(rf_text):
    """tektrs_rf's well-diode instance lines (xdp*), for the on switch's block."""
    rf = elements(subckt_body(rf_text, "tektrs_rf"))
    lines = [" ".join(words) for name, words in rf.items() if name.startswith("xdp")]
    if len(lines) != 4:
        raise MeasurementError(f"tektrs_rf has {len(lines)} well-diode instances (xdp*), not 4")
    return lines


def code_bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def s_names(n):
    return " ".join(f"s_{i}_{j}" for i in range(1, n + 1) for j in range(1, n + 1))


def s_matrix(vectors, n, k=0):
    return np.array([[vectors[f"s_{i}_{j}"][k] for j in range(1, n + 1)] for i in range(1, n + 1)])


def y_from_s(s):
    """Admittance matrix of an n-port from its S-matrix (all ports z0 = 50 ohm), symmetric part."""
    n = s.shape[0]
    ident = np.eye(n)
    if np.linalg.cond(ident + s) > 1e12:
        raise MeasurementError("I + S is singular: a port sits on a node shorted to vss")
    y = (ident - s) @ np.linalg.inv(ident + s) / Z0
    return (y + y.T) / 2


def branches(y):
    """{(i, j): admittance} of the network that y describes: -y_ij between nodes, row sums to the reference."""
    n = y.shape[0]
    out = {}
    for i in range(n):
        out[(i, None)] = complex(np.sum(y[i]))
        for j in range(i + 1, n):
            out[(i, j)] = complex(-y[i, j])
    return out


# The model's branch names and the ports (indices into PORTS; None: vss, the reference).
_I = {name: k for k, name in enumerate(PORTS)}
BRANCHES = {
    "ja1": ("p1", "bw1"), "jb1": ("p2", "bw1"), "pw1": ("bw1", "dnw1"), "rb1": ("bw1", None),
    "uw1": ("bw1", "sub"), "dn1": ("dnw1", "sub"), "rd1": ("dnw1", None), "da1": ("p1", "dnw1"),
    "db1": ("p2", "dnw1"), "sa1": ("p1", None), "sb1": ("p2", None), "ua1": ("p1", "sub"),
    "ub1": ("p2", "sub"),
    "j2": ("p3", "bw2"), "rb2": ("bw2", None), "pw2": ("bw2", "dnw2"), "dn2": ("dnw2", "sub"),
    "rd2": ("dnw2", None), "dc2": ("p3", "dnw2"), "uc": ("p3", "sub"), "uw2": ("bw2", "sub"),
    "us": ("sub", None),
}
CHANNEL1 = ("p1", "p2")
NODE_P3 = ("p3", None)


def key(pair):
    a, b = pair
    i, j = _I[a], (None if b is None else _I[b])
    return (i, j) if j is None or i < j else (j, i)


def fit_small_signal(y_tx, y_rx0, y_rx7):
    """The model's linear parameters from the core's admittance in Tx (code 0) and Rx (codes 0, 7)."""
    btx, brx, brx7 = branches(y_tx), branches(y_rx0), branches(y_rx7)
    p = {}
    for name, pair in BRANCHES.items():
        for state, b in (("tx", btx), ("rx", brx)):
            value = b[key(pair)]
            p[f"g_{name}_{state}"] = value.real
            p[f"c_{name}_{state}"] = value.imag / W0
    ch_on, ch_off = btx[key(CHANNEL1)], brx[key(CHANNEL1)]
    if not ch_on.real > 0:
        raise MeasurementError(f"M1's channel in Tx has no positive conductance ({ch_on:.4g} S)")
    p["ron1"] = 1 / ch_on.real
    p["con1"] = ch_on.imag / W0
    p["goff1"] = ch_off.real
    p["coff1"] = ch_off.imag / W0
    p3_tx, p3_rx, p3_rx7 = btx[key(NODE_P3)], brx[key(NODE_P3)], brx7[key(NODE_P3)]
    m2 = p3_tx - p3_rx
    if not m2.real > 0:
        raise MeasurementError(f"M2 on adds no conductance at P3 ({m2:.4g} S)")
    p["ron2"] = 1 / m2.real
    p["con2"] = m2.imag / W0
    p["g_p3"] = p3_rx.real
    p["c_p3"] = p3_rx.imag / W0
    step = (p3_rx7 - p3_rx) / 7
    p["g_u"] = step.real
    p["c_u"] = step.imag / W0
    used = {key(pair) for pair in list(BRANCHES.values()) + [CHANNEL1, NODE_P3]}
    left = max(abs(b[k]) for b in (btx, brx) for k in b if k not in used)
    return p, left


# --- decks ----------------------------------------------------------------------------

def core_y_deck(header, cells, mim):
    """The core's admittance at 2.45 GHz in three states, and C2 alone (port 9)."""
    ports = [f"vp{k + 1} {node} 0 dc {PORT_DC.get(node, 0)} ac 1 portnum {k + 1} z0 {Z0:g}"
             for k, node in enumerate(PORTS)]
    n = len(PORTS) + 1
    states = (("tx0", 1, 0), ("rx0", 0, 0), ("rx7", 0, 7))
    control = list(CONTROL_HEAD)
    for name, gon, code in states:
        b0, b1, b2 = code_bits(code)
        control += [f"alterparam gon={gon}", f"alterparam b0={b0}", f"alterparam b1={b1}", f"alterparam b2={b2}",
                    "reset", f"sp lin 1 {F0:.6g} {F0:.6g}", f"wrdata core_y_{name}.txt {s_names(n)}", "destroy"]
    control.append(".endc")
    text = [f"* model: the core's admittance at 2.45 GHz (Tx code 0, Rx codes 0 and 7) and C2 alone",
            f'.include "{header}"', f'.include "{cells}"',
            ".param gon=1 b0=0 b1=0 b2=0",
            "vg1 g1 0 dc {gon*vdd}", "vg2 g2 0 dc {gon*vdd}",
            "vt0 t0 0 dc {b0*vdd}", "vt1 t1 0 dc {b1*vdd}", "vt2 t2 0 dc {b2*vdd}",
            f"vdnw vdnw 0 dc {VDNW}",
            "xcore p1 p2 p3 g1 g2 vdnw t0 t1 t2 bw1 dnw1 bw2 dnw2 sub 0 tektrs_core",
            *ports,
            f"xc2 c2t 0 {mim}",
            f"vp{n} c2t 0 dc 0 ac 1 portnum {n} z0 {Z0:g}",
            *control, ".end"]
    return "\n".join(text) + "\n", [f"core_y_{name}.txt" for name, _, _ in states], n


def switch_tran_deck(header, cells, diodes):
    """The on switch's large-signal transient: small level, then LEVELS_EMF."""
    control = [*CONTROL_HEAD, "option noinit"]
    results = []
    for k, emf in enumerate((SMALL_EMF,) + LEVELS_EMF):
        control += [f"alterparam aemf={emf}", "reset", f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
                    f"wrdata switch_tran_{k}.txt v(emf) v(b)", "destroy"]
        results.append(f"switch_tran_{k}.txt")
    control.append(".endc")
    text = ["* model: the on switch's large-signal transient (core in Tx, P1 driven, P2 loaded, P3 and sub on vss)",
            f'.include "{header}"', f'.include "{cells}"', f'.include "{ROOT / "models" / "well_diodes.spice"}"',
            ".param aemf=0.1 wellcj=0",
            "vg1 g1 0 dc {vdd}", "vg2 g2 0 dc {vdd}", f"vdnw vdnw 0 dc {VDNW}",
            "xcore a b 0 g1 g2 vdnw 0 0 0 bw1 dnw1 bw2 dnw2 0 0 tektrs_core",
            *[line.replace(" sub ", " 0 ") for line in diodes],
            f"vs emf 0 dc 0 sin(0 {{aemf}} {F0:.6g})", "rs emf a 50", "rl b 0 50",
            ".save v(emf) v(b)", *control, ".end"]
    return "\n".join(text) + "\n", results


def tr_loss_deck(header, cells, rf_inlined):
    """tx_sp's circuit at 2.45 GHz at every rsub and code."""
    control = list(CONTROL_HEAD)
    results = []
    for rsub in RSUBS:
        for code in CODES:
            b0, b1, b2 = code_bits(code)
            name = f"tr_r{rsub}_c{code}.txt"
            control += [f"alterparam rsubv={rsub}", f"alterparam b0={b0}", f"alterparam b1={b1}",
                        f"alterparam b2={b2}", "reset", f"sp lin 1 {F0:.6g} {F0:.6g}", f"wrdata {name} s_2_1",
                        "destroy"]
            results.append(name)
    control.append(".endc")
    text = ["* model: the transistors' Tx loss at 2.45 GHz (tx_sp's circuit) at every rsub and code",
            f'.include "{header}"', f'.include "{cells}"', rf_inlined,
            ".param rsubv=200 b0=0 b1=0 b2=0 wellcj=0",
            "vdd vdd 0 dc {vdd}", "vtx tx 0 dc {vdd}",
            "vt0 t0 0 dc {b0*vdd}", "vt1 t1 0 dc {b1*vdd}", "vt2 t2 0 dc {b2*vdd}",
            f"vdnw vdnw 0 dc {VDNW}",
            "xrf p1 p2 p3 g1 g2 vdnw t0 t1 t2 0 tektrs_rf rsub={rsubv} wellcj={wellcj}",
            "xdrv tx tx g1 g2 vdd 0 tektrs_drv",
            *PORTS3,
            *control, ".end"]
    return "\n".join(text) + "\n", results


def model_card(name, module, params):
    words = [f".model {name} {module}"] + [f"+ {k}={v:.10g}" for k, v in params.items()]
    return "\n".join(words)


M1_KEYS = ("ron1", "con1", "vk1", "goff1", "coff1")


def m1_params(params):
    keep = {}
    for k, v in params.items():
        if k in M1_KEYS or (k.startswith(("g_", "c_")) and k.split("_")[1] in
                            {"ja1", "jb1", "pw1", "rb1", "uw1", "dn1", "rd1", "da1", "db1", "sa1", "sb1", "ua1", "ub1"}):
            keep[k] = v
    return keep


def tran_control(name, names):
    """The control section of the model's transients: the run, then v(eref) and names into name."""
    return [*CONTROL_HEAD, "option noinit", f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
            f"wrdata {name} v(eref) {' '.join(names)}", ".endc", ".end"]


def osdi_lines(osdi):
    return [f"pre_osdi {osdi}"]


def switch_model_deck(osdi, params):
    """tektrs_swtx in the on switch's fixture at VK_GRID x levels: one transient, a copy each."""
    lines = [f"* model: tektrs_swtx in the on switch's fixture, vk1 over its grid", ".control", *osdi_lines(osdi),
             ".endc"]
    names = []
    base = m1_params(params)
    for v, vk in enumerate(VK_GRID):
        lines.append(model_card(f"swtx{v}", "tektrs_swtx", {**base, "vk1": vk}))
    emfs = (SMALL_EMF,) + LEVELS_EMF
    for v in range(len(VK_GRID)):
        for k, emf in enumerate(emfs):
            tag = f"{v}_{k}"
            lines += [f"vs{tag} e{tag} 0 dc 0 sin(0 {emf} {F0:.6g})", f"rs{tag} e{tag} a{tag} 50",
                      f"n{tag} a{tag} b{tag} swtx{v} tx=1", f"rl{tag} b{tag} 0 50"]
            names.append(f"v(b{tag})")
    lines += [f"vref eref 0 dc 0 sin(0 1 {F0:.6g})", "rref eref 0 1"]
    lines += tran_control("switch_model.txt", names)
    return "\n".join(lines) + "\n", ["switch_model.txt"]


def ip_card(params):
    return model_card("tsw", "tektrs_sw", params)


def model_loss_deck(osdi, params):
    """The model's Tx loss at 2.45 GHz at every rsub and code; its Rx S33 at each code (rsub 200)."""
    control = list(CONTROL_HEAD)
    results = []
    for rsub in RSUBS:
        for code in CODES:
            name = f"ml_r{rsub}_c{code}.txt"
            control += [f"alterparam rsubv={rsub}", f"alterparam code={code}", "alterparam txon=1", "reset",
                        f"sp lin 1 {F0:.6g} {F0:.6g}", f"wrdata {name} s_2_1", "destroy"]
            results.append(name)
    for code in CODES:
        name = f"mrx_c{code}.txt"
        control += [f"alterparam rsubv={RSUB_EST}", f"alterparam code={code}", "alterparam txon=0", "reset",
                    f"sp lin 1 {F0:.6g} {F0:.6g}", f"wrdata {name} s_3_3", "destroy"]
        results.append(name)
    control.append(".endc")
    text = ["* model: the model's Tx loss at 2.45 GHz at every rsub and code, its Rx S33 by code",
            ".control", *osdi_lines(osdi), ".endc", ip_card(params),
            ".param rsubv=200 code=4 txon=1",
            "n1 p1 p2 p3 tsw tx={txon} code={code} rsub={rsubv}",
            *PORTS3, *control, ".end"]
    return "\n".join(text) + "\n", results


def model_band_deck(osdi, params, code):
    f1, f2, n = BAND
    control = list(CONTROL_HEAD)
    for mode, tx in (("tx", 1), ("rx", 0)):
        control += [f"alterparam txon={tx}", "reset", f"sp lin {n} {f1:.6g} {f2:.6g}",
                    f"wrdata band_{mode}.txt {s_names(3)}", "destroy"]
    control.append(".endc")
    text = ["* model: the model's S-parameters over 2.3-2.6 GHz, Tx and Rx", ".control", *osdi_lines(osdi), ".endc",
            ip_card(params), ".param txon=1",
            f"n1 p1 p2 p3 tsw tx={{txon}} code={code} rsub={RSUB_EST}",
            *PORTS3, *control, ".end"]
    return "\n".join(text) + "\n", ["band_tx.txt", "band_rx.txt"]


def emf_for(pin_dbm):
    """Peak EMF of a 50 ohm source whose available power is pin_dbm."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def model_comp_deck(osdi, params):
    """The whole model in Tx (code 4, rsub 200 ohm) at PIN_DBM: one transient, a copy each."""
    lines = ["* model: the model's Tx compression, a copy a level", ".control", *osdi_lines(osdi), ".endc",
             ip_card(params)]
    names = []
    for k, pin in enumerate(PIN_DBM):
        lines += [f"vs{k} e{k} 0 dc 0 sin(0 {emf_for(pin):.6g} {F0:.6g})", f"rs{k} e{k} p1_{k} 50",
                  f"n{k} p1_{k} p2_{k} p3_{k} tsw tx=1 code={COMP_CODE} rsub={RSUB_EST}",
                  f"rl{k} p2_{k} 0 50", f"rm{k} p3_{k} 0 50"]
        names.append(f"v(p2_{k})")
    lines += [f"vref eref 0 dc 0 sin(0 1 {F0:.6g})", "rref eref 0 1"]
    lines += tran_control("model_comp.txt", names)
    return "\n".join(lines) + "\n", ["model_comp.txt"]


def run(folder, name, text, results):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    ngspice.run(deck, results)


def s21_loss(folder, name):
    v = ngspice.read_wrdata(folder / name)
    (s21,) = v.need("s_2_1")
    if not np.iscomplexobj(s21) or abs(s21[0]) == 0:
        raise MeasurementError(f"{folder / name}: no complex S21")
    return -20 * math.log10(abs(s21[0]))


# --- arithmetic -----------------------------------------------------------------------

def gain_db(t, emf, out, t_start=T_START):
    return transducer_gain_db(fundamental(t, emf, F0, t_start), fundamental(t, out, F0, t_start))


def fit_vk(comp_tr, comp_model):
    """vk1 whose model compression fits the transistors' (least squares in dB, interpolated in log vk).

    comp_tr: the transistors' compression at each level; comp_model: an array (vk, level)."""
    comp_tr = np.asarray(comp_tr, dtype=float)
    comp_model = np.asarray(comp_model, dtype=float)
    logs = np.log(np.asarray(VK_GRID[:comp_model.shape[0]]))
    fine = np.linspace(logs[0], logs[-1], 2001)
    curves = np.array([np.interp(fine, logs, comp_model[:, k]) for k in range(comp_model.shape[1])]).T
    cost = np.sum((curves - comp_tr[None, :]) ** 2, axis=1)
    best = int(np.argmin(cost))
    if best in (0, len(fine) - 1):
        raise MeasurementError(f"the compression fit ends at the edge of the vk grid ({math.exp(fine[best]):.3g} V): "
                               f"transistors {', '.join(f'{c:.3f}' for c in comp_tr)} dB")
    return float(math.exp(fine[best]))


def op1db(pin, pout, gain):
    """Output power where the gain first falls 1 dB below the first (small) level's, interpolated."""
    pin, pout, gain = (np.asarray(x, dtype=float) for x in (pin, pout, gain))
    comp = gain[0] - gain
    over = np.flatnonzero(comp >= 1.0)
    if over.size == 0:
        raise MeasurementError(f"the model compresses by {comp.max():.3f} dB at most up to {pin[-1]:g} dBm in: "
                               "no 1 dB point in the sweep")
    k = int(over[0])
    if k == 0:
        raise MeasurementError("the sweep's first level is compressed by 1 dB already")
    x = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
    return float(pout[k - 1] + x * (pout[k] - pout[k - 1])), comp


def at_output(pout, comp, target):
    """Compression at output power target, interpolated (pout rising)."""
    pout, comp = np.asarray(pout, dtype=float), np.asarray(comp, dtype=float)
    if not (pout[0] <= target <= pout[-1]) or np.any(np.diff(pout) <= 0):
        raise MeasurementError(f"{target} dBm is outside the sweep's output power, or the output does not rise")
    return float(np.interp(target, pout, comp))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "tektrs_sw.osdi"),
                        help="the compiled model (default: build/model/tektrs_sw.osdi, from `make model`)")
    parser.add_argument("--rf", default=str(ROOT / "ip" / "tektrs_rf.spice"), help="the rf level")
    args = parser.parse_args()
    osdi = Path(args.osdi).resolve()
    source = ROOT / "models" / "tektrs_sw.va"
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no compiled model; run `make model`")
    if source.is_file() and source.stat().st_mtime > osdi.stat().st_mtime:
        raise MeasurementError(f"{osdi} is older than {source}; run `make model`")
    folder, header, cells = command_environment("model")
    defined = subckt_names(cells.read_text(errors="replace"))
    for name in ("tektrs_core", "tektrs_drv"):
        if name not in defined:
            raise MeasurementError(f"{cells} defines no {name}; the bench lists it as a cell")
    rf_inlined = inline(Path(args.rf), drop=defined)
    passives, mim, l1, r_l1 = rf_passives(rf_inlined)
    diodes = well_diodes(rf_inlined)

    # 1. Block simulations of the extracted core.
    text, results, n = core_y_deck(header, cells, mim)
    run(folder, "core_y", text, results)
    y = {}
    for name in ("tx0", "rx0", "rx7"):
        s = s_matrix(ngspice.read_wrdata(folder / f"core_y_{name}.txt"), n)
        y[name] = y_from_s(s[:-1, :-1])
        c2 = complex(y_from_s(s[-1:, -1:])[0, 0])
    params, left = fit_small_signal(y["tx0"], y["rx0"], y["rx7"])
    params.update({
        "r_p1": passives["rw1"] + passives["rb1d"], "c_p1": passives["cw1a"] + passives["cw1b"],
        "r_p2": passives["rb1s"] + passives["rw2"], "c_p2": passives["cw2a"] + passives["cw2b"],
        "r_p3": passives["rw3"], "c_p3r": passives["cw3a"] + passives["cw3b"], "r_b2": passives["rb2d"],
        "r_gnd": passives["rb2s"] + passives["rgm2"], "r_c2": passives["rgc2"],
        "c_2": c2.imag / W0, "g_2": c2.real, "l1": l1, "r_l1": r_l1})

    text, results = switch_tran_deck(header, cells, diodes)
    run(folder, "switch_tran", text, results)
    emfs = (SMALL_EMF,) + LEVELS_EMF
    gains_tr, pout_tr = [], []
    for k in range(len(emfs)):
        v = ngspice.read_wrdata(folder / f"switch_tran_{k}.txt")
        t, e, b = v.need("time", "v(emf)", "v(b)")
        gains_tr.append(gain_db(t, e, b))
        pout_tr.append(power_dbm(fundamental(t, b, F0, T_START)))
    comp_tr = [gains_tr[0] - g for g in gains_tr[1:]]

    params["vk1"] = VK_GRID[-1]
    text, results = switch_model_deck(osdi, params)
    run(folder, "switch_model", text, results)
    v = ngspice.read_wrdata(folder / "switch_model.txt")
    t = v["time"]
    comp_grid = np.zeros((len(VK_GRID), len(LEVELS_EMF)))
    gain_small_model = []
    for g in range(len(VK_GRID)):
        gains = []
        for k, emf in enumerate(emfs):
            (out,) = v.need(f"v(b{g}_{k})")
            gains.append(transducer_gain_db(emf + 0j, fundamental(t, out, F0, T_START)))
        gain_small_model.append(gains[0])
        comp_grid[g] = [gains[0] - x for x in gains[1:]]
    params["vk1"] = fit_vk(comp_tr, comp_grid)

    # 2. The transistors' Tx loss (tx_sp's circuit).
    text, results = tr_loss_deck(header, cells, rf_inlined)
    run(folder, "tr_loss", text, results)
    il_tr = {(r, c): s21_loss(folder, f"tr_r{r}_c{c}.txt") for r in RSUBS for c in CODES}

    # 3. The model.
    (folder / "model_params.csv").write_text("name,value\n" + "".join(f"{k},{v:.10g}\n" for k, v in params.items()))
    text, results = model_loss_deck(osdi, params)
    run(folder, "model_loss", text, results)
    il_model = {(r, c): s21_loss(folder, f"ml_r{r}_c{c}.txt") for r in RSUBS for c in CODES}
    errors = {pt: abs(il_model[pt] - il_tr[pt]) for pt in il_tr}
    s33 = {}
    for code in CODES:
        (x,) = ngspice.read_wrdata(folder / f"mrx_c{code}.txt").need("s_3_3")
        s33[code] = abs(x[0])
    trim_code = min(CODES, key=lambda c: s33[c])

    text, results = model_band_deck(osdi, params, trim_code)
    run(folder, "model_band", text, results)
    rows = []
    for mode in ("tx", "rx"):
        v = ngspice.read_wrdata(folder / f"band_{mode}.txt")
        freq = v["frequency"]
        cols = [20 * np.log10(np.abs(v[f"s_{i}_{j}"])) for i, j in ((1, 1), (2, 1), (3, 1), (2, 2), (3, 2), (3, 3))]
        for k, f in enumerate(freq):
            rows.append(f"{mode},{trim_code},{f:.6g}," + ",".join(f"{c[k]:.4f}" for c in cols))
    (folder / "model_band.csv").write_text("mode,code,f_hz,s11_db,s21_db,s31_db,s22_db,s32_db,s33_db\n"
                                           + "\n".join(rows) + "\n")

    text, results = model_comp_deck(osdi, params)
    run(folder, "model_comp", text, results)
    v = ngspice.read_wrdata(folder / "model_comp.txt")
    t = v["time"]
    pout, gain = [], []
    for k, pin in enumerate(PIN_DBM):
        (out,) = v.need(f"v(p2_{k})")
        fo = fundamental(t, out, F0, T_START)
        pout.append(power_dbm(fo))
        gain.append(transducer_gain_db(emf_for(pin) + 0j, fo))
    op1, comp = op1db(PIN_DBM, pout, gain)
    comp18 = at_output(pout, comp, 18.0)
    (folder / "model_comp.csv").write_text(
        "pin_dbm,pout_dbm,gain_db,comp_db\n"
        + "".join(f"{p:.1f},{o:.4f},{g:.4f},{c:.4f}\n" for p, o, g, c in zip(PIN_DBM, pout, gain, comp)))
    vk_best = int(np.argmin(np.abs(np.log(np.array(VK_GRID)) - math.log(params["vk1"]))))
    (folder / "model_switch.csv").write_text(
        "emf_v,pout_tr_dbm,comp_tr_db,comp_model_db\n"
        + "".join(f"{e:g},{p:.4f},{c:.4f},{m:.4f}\n"
                  for e, p, c, m in zip(LEVELS_EMF, pout_tr[1:], comp_tr, comp_grid[vk_best])))

    worst = max(errors, key=errors.get)
    print(f"# largest branch left out of the model: {left:.3g} S; M1 block small-signal gain: transistors "
          f"{gains_tr[0]:.4f} dB, model {gain_small_model[vk_best]:.4f} dB; largest error at rsub {worst[0]} ohm, "
          f"code {worst[1]}; model trim pick (least |S33|) code {trim_code}", file=sys.stderr)
    figures = {
        "il_err_db": errors[worst],
        "il_model_db": max(il_model.values()),
        "il_tr_db": max(il_tr.values()),
        "op1db_dbm": op1,
        "comp18_db": comp18,
        "ron1_ohm": params["ron1"], "coff1_ff": params["coff1"] * 1e15,
        "ron2_ohm": params["ron2"], "c_p3_ff": params["c_p3"] * 1e15, "c_unit_ff": params["c_u"] * 1e15,
        "c2_ff": params["c_2"] * 1e15,
        "cpw1_ff": params["c_pw1_tx"] * 1e15, "cdn1_ff": params["c_dn1_tx"] * 1e15,
        "cpw2_ff": params["c_pw2_tx"] * 1e15, "cdn2_ff": params["c_dn2_tx"] * 1e15,
        "rb1_kohm": 1e-3 / params["g_rb1_tx"], "rd1_kohm": 1e-3 / params["g_rd1_tx"],
        "rb2_kohm": 1e-3 / params["g_rb2_tx"], "rd2_kohm": 1e-3 / params["g_rd2_tx"],
        "vk1_v": params["vk1"],
    }
    bad = [k for k, x in figures.items() if not math.isfinite(x)]
    if bad:
        raise MeasurementError(f"no finite value for {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for c in comp_tr:
        print(f"blk_comp_tr_db = {c:.4f}")
    for c in comp_grid[vk_best]:
        print(f"blk_comp_model_db = {c:.4f}")


if __name__ == "__main__":
    run_bench("model", main)
