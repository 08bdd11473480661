#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# amp_loop_gen.py: writes the amp_loop schematic
# ----------------------------------------------------------------------------------------------
"""Writes cells/amp_loop.sch from the device list below; the schematic is generated, so edit
this file and run `python3 cells/amp_loop_gen.py cells/amp_loop.sch`."""
import sys

P = dict(
    L_R=20, W_R=0.42,          # HP resistor devices
    W_H=15, W_C=10.5,                    # HP MIM side
    W_Q=2, L_Q=10,            # squarer units
    W_MS=20, L_MS=20, N_MS=2,         # signal mirror segments
    L_PR=17.5, N_PR=10, W_PR=2.25,          # reference stack
    K=4,                       # proportional gain
    W_PF=26.5,                 # deficit filter MIM side
    MXD=12,                    # VX diode units
    MIL2=3,                    # OTA up-rate divider
    W_TO=2,                    # OTA tail source width
    W_CA=71, W_CD=26, W_MH=34, N_ST=6, W_TH=1.3, W_TB=5,
    N_RR=16, L_AR=20, W_AR=4, N_RT=16, TAILG="IAMP", W_IX=1, W_BS=1, W_BK=2,
    W_GI=8, W_GL=6,            # guard buffer input and load widths
)
for a in sys.argv[2:]:
    k, v = a.split("=")
    if isinstance(P[k], str):
        P[k] = v
    else:
        P[k] = int(v) if v.lstrip("-").isdigit() else float(v)

PORTS = ["VDD", "VSS", "TEST", "DQP", "DQN", "BPP", "BPN", "LPP", "LPN", "VBPT", "IAMP", "VTQ", "VCM"]

devs = []   # (kind, name, W, L, mult, (d, g, s, b), text)


def m(kind, name, W, L, d, g, s, b, text="", mult=1):
    devs.append((kind, name, W, L, mult, (d, g, s, b), text))


def stack(kind, name, W, L, n, top, bottom, g, b, text, seg_text="segment"):
    """Series stack from top to bottom; for pfets top is the source side."""
    nodes = [top] + [f"{name}_{i}" for i in range(1, n)] + [bottom]
    for i in range(n):
        t = text if i == 0 else f"{seg_text} {i + 1} of {n}"
        if kind == "p":
            m("p", f"{name}_{i + 1}", W, L, nodes[i + 1], g, nodes[i], b, t)
        else:
            m("n", f"{name}_{i + 1}", W, L, nodes[i], g, nodes[i + 1], b, t)


caps = []   # (kind, name, value or (W, L), a, b, text)

# mode and crossbar
m("p", "MIP", 0.42, 0.5, "TESTB", "TEST", "VDD", "VDD", "TESTB inverter")
m("n", "MIN", 0.42, 0.5, "TESTB", "TEST", "VSS", "VSS", "TESTB inverter")
m("n", "MSN1", 0.42, 0.5, "DQP", "TESTB", "BPP", "VSS", "straight DQP-BPP, normal mode")
m("p", "MSP1", 0.42, 0.5, "BPP", "TEST", "DQP", "VDD", "PMOS half")
m("n", "MSN2", 0.42, 0.5, "DQN", "TESTB", "BPN", "VSS", "straight DQN-BPN")
m("p", "MSP2", 0.42, 0.5, "BPN", "TEST", "DQN", "VDD", "PMOS half")
m("n", "MXN1", 0.42, 0.5, "DQP", "TEST", "BPN", "VSS", "crossed DQP-BPN, test mode")
m("p", "MXP1", 0.42, 0.5, "BPN", "TESTB", "DQP", "VDD", "PMOS half")
m("n", "MXN2", 0.42, 0.5, "DQN", "TEST", "BPP", "VSS", "crossed DQN-BPP, test mode")
m("p", "MXP2", 0.42, 0.5, "BPP", "TESTB", "DQN", "VDD", "PMOS half")
m("n", "MVN", 0.42, 0.5, "VBPT", "TESTB", "VTQ", "VSS", "VTQ = VBPT in normal mode")
m("p", "MVP", 0.42, 0.5, "VTQ", "TEST", "VBPT", "VDD", "PMOS half")
m("p", "MTS", 1, 0.5, "STQ", "TESTB", "VDD", "VDD", "VTQ diode enable")
m("p", "MTQ", 1, 8, "VTQ", "VTQ", "STQ", "VDD", "tail-unit replica: gm_damp tail = 3 I_TQ")

# loop bias
m("n", "MNA", 1, 8, "IAMP", "IAMP", "VSS", "VSS", "IAMP diode, 5 nA")
m("n", "MNAoff", 0.42, 1, "IAMP", "TESTB", "VSS", "VSS", "IAMP held low in normal mode")
m("n", "MNB", 1, 8, "VPB", "IAMP", "VSS", "VSS", "5 nA into the PMOS bias diode")
m("p", "MPB", 1, 8, "VPB", "VPB", "VDD", "VDD", "PMOS bias diode")
m("p", "MPBoff", 0.42, 1, "VPB", "TEST", "VDD", "VDD", "VPB held high in normal mode")

# high-pass into the squarers
# Each input reaches its caps through a switch that is open in normal mode; the plate then
# sits at VCM, so that TEST's rise does not kick BP or LP.
for side, inp in (("BP", "BPP"), ("BN", "BPN"), ("LP", "LPP"), ("LN", "LPN")):
    first = side == "BP"
    m("p", f"MCS{side}", 0.42, 0.5, f"X{side}", "TESTB", inp, "VDD",
      "input switch, closed in test mode" if first else "")
    m("p", f"MCP{side}", 0.42, 0.5, f"X{side}", "TEST", "VCM", "VDD",
      "plate parked at VCM in normal mode" if first else "")
    caps.append(("mim", f"CH{side}", (P["W_H"], P["W_H"]), f"X{side}", f"H{side}",
                 "high-pass C, about 11 x the unit gate" if first else "high-pass C"))
# Each H node, and each replica gate node HR1..HR4, has the same resistor and
# switch devices, so that their junction currents move all eight nodes alike.
hnodes = [(f"H{x}", x) for x in ("BP", "BN", "LP", "LN")] + [(f"HR{i}", f"R{i}") for i in range(1, 5)]
for node, tag in hnodes:
    first = tag == "BP"
    stack("n", f"MRT{tag}", 0.5, 20, 2, node, "VBL", "VRBT", "VSS",
          "HP resistor in test mode, about 1 Gohm" if first else "HP resistor, test mode")
    m("n", f"MHS{tag}", 0.42, 0.5, node, "PLB", "VBL", "VSS", "H at VBL in normal mode and while the offset is stored" if first else "")
# HR1, HR2 carry BP's common mode, HR3, HR4 LP's: C_H/2 from each side of the pair
for i, (a, b) in enumerate((("XBP", "XBN"), ("XBP", "XBN"), ("XLP", "XLN"), ("XLP", "XLN")), start=1):
    caps.append(("mim", f"CR{i}P", (P["W_C"], P["W_C"]), a, f"HR{i}", "C_H/2: HR follows the common mode only" if i == 1 else ""))
    caps.append(("mim", f"CR{i}N", (P["W_C"], P["W_C"]), b, f"HR{i}", ""))
m("p", "MPBL", 1, 8, "VBL", "VBL", "VDD", "VDD", "local copy of VBPT: a tail unit at 5 nA")
m("n", "MNBL", 1, 8, "VBL", "IAMP", "VSS", "VSS", "5 nA, test mode only")
stack("n", "MNBK", P["W_BK"], 20, 2, "VBL", "VSS", "VAR", "VSS", "0.2 nA from the reset replica: VBL held near its test value in normal mode")
m("n", "MRBT", 1, 8, "VRBT", "VRBT", "VBL", "VSS", "gate bias of MRT, sourced from VBL: no current into VBPT")
stack("p", "MPRT", 0.5, 20, P["N_RT"], "VDD", "VRBT", "VPB", "VDD", "0.35 nA, test mode only")
m("n", "MRToff", 0.42, 1, "VRBT", "TESTB", "VSS", "VSS", "MRT off in normal mode")

# squarers and replica
# Tail units of MNA's size, so that I_T follows IAMP over temperature. Wider units run at a
# lower threshold and stay nearly flat from 0 to 70 C, which steepens the amplitude's rise.
for j in range(1, P["N_ST"] + 1):
    stack("n", f"MST{j}", 1, 8, 2, "SQ", "VSS", P["TAILG"], "VSS",
          f"squarer tail, {P['N_ST']} stacks: 3.3 x IAMP, 15 nA" if j == 1 else "")
for side in ("BP", "BN", "LP", "LN"):
    m("n", f"MQ{side}", P["W_Q"], P["L_Q"], "DS", f"H{side}", "SQ", "VSS",
      "squarer unit" if side == "BP" else "squarer unit")
for i in range(1, 5):
    m("n", f"MQR{i}", P["W_Q"], P["L_Q"], "P", f"HR{i}", "SQ", "VSS", "replica unit")
stack("p", "MPS", P["W_MS"], P["L_MS"], P["N_MS"], "VDD", "DS", "DS", "VDD", "signal diode")
stack("p", "MPSC", P["W_MS"], P["L_MS"], P["N_MS"], "VDD", "P", "DS", "VDD", "signal copy into P")
stack("n", "MNPR", P["W_PR"], P["L_PR"], P["N_PR"], "P", "PRS", "IAMP", "VSS", "amplitude reference")
m("n", "MNPRS", 0.42, 0.5, "PRS", "DT", "VSS", "VSS", "reference on after the offset is stored")
stack("n", "MNMB", 1, 20, 4, "P", "VSS", "IAMP", "VSS", "0.5 nA standing current for the memory")
m("p", "MCM", 1, 8, "CMD", "CMG", "VDD", "VDD", "offset memory, 5 units of MPP's size", mult=5)
m("p", "MCC", 1, 8, "P", "VPB", "CMD", "VDD", "memory cascode: MCM's drain stays put when P moves after AZ", mult=5)
# Memory T-switch. In hold, CMM and the switches' wells sit on CMB, a unity-gain copy of CMG,
# so that no junction or channel on CMG is biased. In normal mode CMG is held low through MCS2,
# so that every store settles from below, with MCM on hard.
m("p", "MCS1", 0.42, 0.5, "CMM", "AZB", "P", "CMB", "memory switch, P side, closed during AZ")
m("p", "MCS2", 0.42, 0.5, "CMG", "PL", "CMM", "CMB", "memory switch, CMG side, open in hold; minimum size: least charge onto CMG")
m("p", "MCG", 0.42, 0.5, "CMM", "PLB", "CMB", "CMB", "CMM onto the guard in hold")
m("n", "MCR", 0.42, 1, "CMM", "TESTB", "VSS", "VSS", "CMM and CMG low in normal mode")
m("n", "MGI", P["W_GI"], 16, "GD", "CMG", "GT", "VSS", "guard buffer input: offset sigma 0.8 mV at ff_hot")
m("n", "MGF", P["W_GI"], 16, "CMB", "CMB", "GT", "VSS", "feedback side, unity gain")
m("p", "MGL", P["W_GL"], 20, "GD", "GD", "VDD", "VDD", "mirror load, long: its mismatch adds little")
m("p", "MGO", P["W_GL"], 20, "CMB", "GD", "VDD", "VDD", "")
stack("n", "MGT", 1, 20, 4, "GT", "VSS", "IAMP", "VSS", "0.5 nA tail, test mode only")

# offset store window after TEST rises
stack("p", "MPD", 0.5, 20, 4, "VDD", "TD", "VPB", "VDD", "0.3 nA ramp into CD: AZ ends after the loop bias settles")
m("n", "MND", 0.42, 1, "TD", "TESTB", "VSS", "VSS", "TD reset in normal mode")
m("p", "MPI1", 0.42, 4, "TDB", "TD", "VDD", "VDD", "slow-input inverter, long L: little crossbar current")
m("n", "MNI1", 0.42, 4, "TDB", "TD", "VSS", "VSS", "")
m("p", "MPI2", 0.42, 0.5, "DT", "TDB", "VDD", "VDD", "DT: TEST delayed")
m("n", "MNI2", 0.42, 0.5, "DT", "TDB", "VSS", "VSS", "")
m("p", "MPN1", 0.42, 0.5, "AZB", "TEST", "VDD", "VDD", "AZB = NAND(TEST, TDB)")
m("p", "MPN2", 0.42, 0.5, "AZB", "TDB", "VDD", "VDD", "")
m("n", "MNN1", 0.42, 0.5, "AZB", "TEST", "AZM", "VSS", "")
m("n", "MNN2", 0.42, 0.5, "AZM", "TDB", "VSS", "VSS", "")
m("p", "MPI3", 0.42, 0.5, "AZ", "AZB", "VDD", "VDD", "AZ: high for the store window")
m("n", "MNI3", 0.42, 0.5, "AZ", "AZB", "VSS", "VSS", "")
m("p", "MPL1", 0.42, 0.5, "PLB", "TEST", "VDD", "VDD", "PLB = NAND(TEST, AZB): H nodes held at VBL")
m("p", "MPL2", 0.42, 0.5, "PLB", "AZB", "VDD", "VDD", "")
m("n", "MNL1", 0.42, 0.5, "PLB", "TEST", "PLM", "VSS", "")
m("n", "MNL2", 0.42, 0.5, "PLM", "AZB", "VSS", "VSS", "")

# proportional path
m("p", "MPPS", 0.42, 0.5, "PPS", "AZ", "VDD", "VDD", "deficit diode off during AZ")
m("p", "MPP", 1, 8, "P", "P", "PPS", "VDD", "deficit diode")

# deficit filter
# C_PF joins P only after the store window. On P during AZ it would slow the memory's settling
# and move the stored current by up to 8 %; it waits on VPB instead, close to P's value then.
m("p", "MFS", 0.42, 2, "PF", "PLB", "P", "VDD", "filter on P after the store window; L = 2 softens the step")
m("p", "MFC", 0.42, 2, "PF", "PL", "VPB", "VDD", "filter parked on VPB in normal mode and AZ")
m("p", "MPLI", 0.42, 0.5, "PL", "PLB", "VDD", "VDD", "PL = not PLB")
m("n", "MNLI", 0.42, 0.5, "PL", "PLB", "VSS", "VSS", "its pull-down, minimum size: static logic")
caps.append(("mim", "CPF", (P["W_PF"], P["W_PF"]), "PF", "VDD",
             "1.4 pF: P pole 1200 rad/s at lock, ripple at 12600"))

m("p", "MPPO", 1, 8, "Q", "P", "VDD", "VDD", f"proportional gain {P['K']}", mult=P["K"])
m("p", "MPBS", P["W_BS"], 8, "BS", "VPB", "VDD", "VDD", "growth boost, 5 nA")
m("p", "MPBW", 0.42, 0.5, "Q", "CMPBB", "BS", "VDD", "boost on while the deficit is over I_b: growth at the clamp")
m("p", "MPPB", 1, 8, "CMPB", "P", "VDD", "VDD", "deficit copy to the boost comparator")
m("n", "MNTB", P["W_TB"], 8, "CMPB", "NS", "VSS", "VSS", "I_b = 0.5 nA: the boost stops before C_PF's lag matters")
m("n", "MNBCL", 0.42, 1, "CMPB", "TESTB", "VSS", "VSS", "CMPB low in normal mode")
m("p", "MPBI", 0.42, 4, "CMPBB", "CMPB", "VDD", "VDD", "boost inverter, long L")
m("n", "MNBI", 0.42, 4, "CMPBB", "CMPB", "VSS", "VSS", "")
m("n", "MNQ", 1, 8, "Q", "Q", "QC", "VSS", "clamp diode")
m("n", "MNQCL", 1, 9, "QC", "IAMP", "VSS", "VSS", "clamp, 4.5 nA")
m("n", "MNQO", 1, 8, "VTQ", "Q", "PC", "VSS", "proportional current out of VTQ")
m("n", "MNPCL", 1, 9, "PC", "IAMP", "VSS", "VSS", "clamp, equal to MNQCL")

# integral: C_A takes the deficit copy less I_x, only while the deficit is under I_th
stack("n", "MNT", 1, 20, 2, "VPS", "VSS", "IAMP", "VSS", "1 nA into VPS")
m("p", "MPTD", 4, 2, "VPS", "VPS", "VDD", "VDD", "integrator bias diode")
m("p", "MPToff", 0.42, 1, "VPS", "TEST", "VDD", "VDD", "VPS held high in normal mode")
m("p", "MPTO", 4, 20, "NS", "VPS", "VDD", "VDD", "0.1 nA into NS")
m("n", "MNTD", 1, 8, "NS", "NS", "VSS", "VSS", "integrator bias diode")
m("p", "MPPI", 1, 8, "UI", "P", "VDD", "VDD", "deficit copy, up into C_A")
m("p", "MSU", 0.42, 0.5, "VA", "CMPN", "UI", "VDD", "up switch")
m("n", "MIX", P["W_IX"], 8, "DX", "NS", "VSS", "VSS", "I_x = 0.1 nA, down from C_A")
m("n", "MSD", 0.42, 0.5, "VA", "CMPNB", "DX", "VSS", "down switch")
m("p", "MPPC", 1, 8, "CMPN", "P", "VDD", "VDD", "deficit copy to the window comparator")
m("n", "MNTH", P["W_TH"], 8, "CMPN", "NS", "VSS", "VSS", "I_th = 0.13 nA: C_A held while the deficit is larger")
m("n", "MNCL", 0.42, 1, "CMPN", "TESTB", "VSS", "VSS", "CMPN low in normal mode: no floating inverter input")
m("p", "MPCI", 0.42, 4, "CMPNB", "CMPN", "VDD", "VDD", "window inverter, long L")
m("n", "MNCI", 0.42, 4, "CMPNB", "CMPN", "VSS", "VSS", "")
stack("n", "MA", 1, 20, 4, "VTQ", "SA", "VA", "VSS", "integral current out of VTQ")
stack("n", "MACL", 1, 20, 2, "SA", "VSS", "IAMP", "VSS", "integral clamp")
stack("p", "MRR", 0.5, 20, P["N_RR"], "VDD", "VAR", "VBPT", "VDD", "reset replica feed")
stack("n", "MAR", P["W_AR"], P["L_AR"], 2, "VAR", "VSS", "VAR", "VSS", "reset replica diode, 8 x MA: I_A starts at 0.03 nA")
m("n", "MRSW", 0.42, 1, "VA", "TESTB", "VAR", "VSS", "C_A reset in normal mode")

caps.append(("mim", "CA", (P["W_CA"], P["W_CA"]), "VA", "VSS", "C_A"))
caps.append(("mim", "CD", (P["W_CD"], P["W_CD"]), "TD", "VSS", "store window, 1.75 to 2.0 ms"))
caps.append(("mim", "CMH", (P["W_MH"], P["W_MH"]), "CMG", "VDD", "memory hold, 2.3 pF: the store settles within AZ at ss_cold"))
caps.append(("mim", "CBL", (32, 32), "VBL", "VDD", "VBL decoupling, 2 pF"))

MOS_ATTR = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")


def fmt(v):
    return ("%g" % v)


out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
for i, p in enumerate(PORTS):
    out.append(f"C {{devices/iopin.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")
lab = [0]


def pin(x, y, net):
    lab[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")


items = [("mos",) + d for d in devs] + [("cap",) + c for c in caps]
for k, it in enumerate(items):
    x, y = 400 * (k % 6), 250 * (k // 6)
    if it[0] == "mos":
        _, kind, name, W, L, mult, (d, g, s, b), text = it
        sym = "pfet_01v8" if kind == "p" else "nfet_01v8"
        out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={fmt(L)} W={fmt(W)} nf=1 mult={mult}")
        out.append(MOS_ATTR.format(model=sym))
        pin(x - 20, y, g)
        pin(x + 20, y, b)
        if kind == "p":
            pin(x + 20, y - 30, s)
            pin(x + 20, y + 30, d)
        else:
            pin(x + 20, y - 30, d)
            pin(x + 20, y + 30, s)
    else:
        _, kind, name, val, a, b, text = it
        out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                   f"W={fmt(val[0])} L={fmt(val[1])} MF=1 spiceprefix=X}}")
        pin(x, y - 30, a)
        pin(x, y + 30, b)
    if text:
        out.append(f"T {{{text}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

open(sys.argv[1], "w").write("\n".join(out) + "\n")
print(f"{len(devs)} MOS, {len(caps)} caps", file=sys.stderr)
