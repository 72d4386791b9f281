#!/usr/bin/env python3
"""Write xschem/comparator.sch and .sym from a device table (scratch generator)."""
import sys

ROOT = sys.argv[1] if len(sys.argv) > 1 else "/work/main"
PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"),
         ("CLK", "ipin"), ("OUT", "opin")] + [(f"TRIM{k}", "ipin") for k in range(6)] + [("ICMP", "iopin")]

# design values
P = dict(
    wmain=64, lmain=1,          # input pair, 1 um fingers like the aux units
    waux=1, laux=1,             # aux unit device
    wtail=2, ltail=4,           # tail unit, 47 nA
    rl=107,                     # load, about 120 kOhm
    rdiv=1328, rs=48.2,         # divider, 0.6 uA, about 33 mV across RS
    cl=5,                       # 50 fF per output
)

devices = []  # (symbol, params, {pin: net}, note)


def mos(kind, name, d, g, s, b, w, l, note="", nf=1):
    model = kind
    sym = f"sky130_fd_pr/{kind}.sym"
    par = (f"name={name} L={l} W={w} nf={nf} "
           "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
           "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 mult=1 m=1 "
           f"model={model} spiceprefix=X")
    devices.append((sym, par, dict(D=d, G=g, S=s, B=b), note))


def res(name, p, m, l, note=""):
    par = f"name={name} L={l} model=res_high_po_0p35 spiceprefix=X mult=1"
    devices.append(("sky130_fd_pr/res_high_po_0p35.sym", par, dict(P=p, M=m, B="VSS"), note))


def cap(name, top, bot, w, note=""):
    par = f"name={name} model=cap_mim_m3_1 W={w} L={w} MF=1 spiceprefix=X"
    devices.append(("sky130_fd_pr/cap_mim_m3_1.sym", par, dict(c0=top, c1=bot), note))


def inv(name, a, y, wn=0.42, wp=0.84, note=""):
    mos("pfet_01v8", f"{name}P", y, a, "VDD", "VDD", wp, 0.15, note)
    mos("nfet_01v8", f"{name}N", y, a, "VSS", "VSS", wn, 0.15)


def nand(name, a, b, y):
    mos("pfet_01v8", f"{name}PA", y, a, "VDD", "VDD", 0.84, 0.15)
    mos("pfet_01v8", f"{name}PB", y, b, "VDD", "VDD", 0.84, 0.15)
    mos("nfet_01v8", f"{name}NA", y, a, f"{name.lower()}_mid", "VSS", 0.84, 0.15)
    mos("nfet_01v8", f"{name}NB", f"{name.lower()}_mid", b, "VSS", "VSS", 0.84, 0.15)


def nor(name, a, b, y):
    mos("pfet_01v8", f"{name}PA", f"{name.lower()}_mid", a, "VDD", "VDD", 1.68, 0.15)
    mos("pfet_01v8", f"{name}PB", y, b, f"{name.lower()}_mid", "VDD", 1.68, 0.15)
    mos("nfet_01v8", f"{name}NA", y, a, "VSS", "VSS", 0.42, 0.15)
    mos("nfet_01v8", f"{name}NB", y, b, "VSS", "VSS", 0.42, 0.15)


def tgate(name, x, y, ngate, pgate, note=""):
    mos("nfet_01v8_lvt", f"{name}N", x, ngate, y, "VSS", 0.42, 0.15, note)
    mos("pfet_01v8_lvt", f"{name}P", x, pgate, y, "VDD", 0.42, 0.35)


# bias
mos("pfet_01v8_lvt", "MP0", "ICMP", "ICMP", "VDD", "VDD", 8, 2, "ICMP diode, 2 uA, low Vt keeps it near VDD-0.6 V")
mos("pfet_01v8_lvt", "MP1", "NB", "ICMP", "VDD", "VDD", 3, 2, "0.75 uA")


def units(prefix, count, kind, d, g, s, w, l, note=""):
    # one instance per unit: the kit bins by total width, so a wide device would not match a unit
    for i in range(count):
        mos(kind, f"{prefix}_{i}", d, g, s, "VSS", w, l, note if i == 0 else "")


units("MN0", 16, "nfet_01v8", "NB", "NB", "VSS", P["wtail"], P["ltail"], "16 tail units, 47 nA each")

# preamp
units("MT", 64, "nfet_01v8", "TAIL", "NB", "VSS", P["wtail"], P["ltail"], "tail, 3 uA, 64 units")
units("M1", 64, "nfet_01v8_lvt", "PA", "INP", "TAIL", P["wmain"], P["lmain"],
      "input pair, 64 units a side, low Vt for CM down to 0.65 V at ss_cold")
units("M2", 64, "nfet_01v8_lvt", "PB", "INN", "TAIL", P["wmain"], P["lmain"])
res("RLA", "VDD", "PA", P["rl"], "120 kOhm, gain about 5")
res("RLB", "VDD", "PB", P["rl"])
cap("CLA", "PA", "VSS", P["cl"], "50 fF, noise bandwidth")
cap("CLB", "PB", "VSS", P["cl"])

# trim reference
res("RD1", "VDD", "VA", P["rdiv"], "divider, 0.6 uA")
res("RDS", "VA", "VB", P["rs"], "VA-VB = VDD/55")
res("RD2", "VB", "VSS", P["rdiv"])

# trim pairs
for k in range(6):
    n = 2 ** k
    bit, bitb = f"TRIM{k}", f"TRIMB{k}"
    inv(f"MI{k}", bit, bitb, note=("trim complements" if k == 0 else ""))
    tgate(f"SA{k}H", "VA", f"GA{k}", bit, bitb, "gates swap, so the pair's own offset cancels" if k == 0 else "")
    tgate(f"SA{k}L", "VB", f"GA{k}", bitb, bit)
    tgate(f"SB{k}H", "VA", f"GB{k}", bitb, bit)
    tgate(f"SB{k}L", "VB", f"GB{k}", bit, bitb)
    units(f"MT{k}", n, "nfet_01v8", f"TK{k}", "NB", "VSS", P["wtail"], P["ltail"], f"bit {k}, {n} units" if k else "bit 0, one unit")
    units(f"MA{k}", n, "nfet_01v8_lvt", "PA", f"GA{k}", f"TK{k}", P["waux"], P["laux"],
          "same unit as M1, so gm/I matches" if k == 0 else "")
    units(f"MB{k}", n, "nfet_01v8_lvt", "PB", f"GB{k}", f"TK{k}", P["waux"], P["laux"])
units("MTF", 1, "nfet_01v8", "TKF", "NB", "VSS", P["wtail"], P["ltail"], "half step, centres code 32")
units("MAF", 1, "nfet_01v8_lvt", "PA", "VB", "TKF", P["waux"], P["laux"])
units("MBF", 1, "nfet_01v8_lvt", "PB", "VA", "TKF", P["waux"], P["laux"])

# latch
inv("MIC", "CLK", "CKB", wn=0.84, wp=1.68)
mos("nfet_01v8", "MS0", "SX", "CKB", "VSS", "VSS", 0.5, 0.5, "weak latch tail, slow integration before regeneration")
mos("nfet_01v8", "MS1", "SP", "PA", "SX", "VSS", 4, 0.5, "latch input, offset shrinks by the preamp gain")
mos("nfet_01v8", "MS2", "SQ", "PB", "SX", "VSS", 4, 0.5)
mos("nfet_01v8", "MS3", "LA", "LB", "SP", "VSS", 1, 0.15)
mos("nfet_01v8", "MS4", "LB", "LA", "SQ", "VSS", 1, 0.15)
mos("pfet_01v8", "MS5", "LA", "LB", "VDD", "VDD", 1, 0.15)
mos("pfet_01v8", "MS6", "LB", "LA", "VDD", "VDD", 1, 0.15)
mos("pfet_01v8", "MR1", "LA", "CKB", "VDD", "VDD", 0.42, 0.15, "reset while CLK is high")
mos("pfet_01v8", "MR2", "LB", "CKB", "VDD", "VDD", 0.42, 0.15)
mos("pfet_01v8", "MR3", "SP", "CKB", "VDD", "VDD", 0.42, 0.15)
mos("pfet_01v8", "MR4", "SQ", "CKB", "VDD", "VDD", 0.42, 0.15)

# set-reset output
inv("MBA", "LA", "RS", note="equal loads on the latch nodes whatever the stored state")
inv("MBB", "LB", "SS")
nor("XQ", "RS", "QB", "Q")
nor("XQB", "SS", "Q", "QB")
inv("MIO", "QB", "OUT", wn=0.84, wp=1.68)

PINS = {
    "nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pfet": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
    "res": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    "cap": dict(c0=(0, -30), c1=(0, 30)),
}


def kind(sym):
    for k in ("nfet", "pfet", "res", "cap"):
        if k in sym:
            return k
    raise ValueError(sym)


lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Comparator with offset trim} 0 -260 0 0 0.6 0.6 {}")
lines.append("T {Trim: each bit swaps the gates of its own pair between VA and VB. The step is "
             "VA-VB times the aux to main current ratio,\\n"
             "a resistor ratio of VDD and a mirror ratio, so it does not follow the bias current, "
             "Vt or mobility as a current injected over gm would.} 0 -200 0 0 0.3 0.3 {}")

lines.append("T {Simulate with reltol=1e-4 or tighter. At the default 1e-3 the latch can resolve\\n"
             "a 2 mV difference at INP-INN the wrong way, a numerical offset that no device causes.} 0 -120 0 0 0.3 0.3 {}")

# ports
for i, (name, sym) in enumerate(PORTS):
    lines.append(f"C {{{sym}.sym}} {-400} {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")

label = 0
col, row = 0, 0
for sym, par, pins, note in devices:
    x = 200 + col * 260
    y = row * 160
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{par}}}")
    for pin, net in pins.items():
        dx, dy = PINS[kind(sym)][pin]
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    if note:
        lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    col += 1
    if col == 16:
        col, row = 0, row + 1

open(f"{ROOT}/xschem/comparator.sch", "w").write("\n".join(lines) + "\n")

# symbol, pins in port order
sym = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
       "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
       "V {}", "S {}", "E {}"]
height = 20 * len(PORTS) + 20
sym.append(f"L 4 -80 -20 80 -20 {{}}")
sym.append(f"L 4 -80 {height} 80 {height} {{}}")
sym.append(f"L 4 -80 -20 -80 {height} {{}}")
sym.append(f"L 4 80 -20 80 {height} {{}}")
sym.append("T {@symname} -40 -40 0 0 0.3 0.3 {}")
sym.append("T {@name} -40 -60 0 0 0.2 0.2 {}")
left = [p for p in PORTS if p[0] != "OUT"]
for i, (name, kindp) in enumerate(PORTS):
    if name == "OUT":
        x, y, d = 100, 0, "out"
        sym.append(f"L 7 80 {y} 100 {y} {{}}")
        sym.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={name} dir={d}}}")
        sym.append(f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    else:
        y = left.index((name, kindp)) * 20
        d = "inout" if kindp == "iopin" else "in"
        sym.append(f"L 7 -100 {y} -80 {y} {{}}")
        sym.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={d}}}")
        sym.append(f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
open(f"{ROOT}/xschem/comparator.sym", "w").write("\n".join(sym) + "\n")
print(len(devices), "devices")
