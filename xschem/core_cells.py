#!/usr/bin/env python3
import sys
from pathlib import Path

from switches import GEOM as JUNCTION

# SIZES
# W and L in um, nf fingers. The reasons are printed beside each device.
SIZES = {
    "M1": dict(W=80, L=3, nf=8),
    "M2": dict(W=48, L=0.5, nf=6),
    "MH": dict(W=48, L=0.5, nf=6),
    "M3": dict(W=140, L=1.5, nf=14),
    "M4": dict(W=480, L=4, nf=48),
    "RZ": dict(L=7),
    "CC": dict(plates=8, side=32),
    "CIN": dict(side=16),
    "MNR": dict(W=40, nf=4),       # IBIAS unit, L of M4
    "MNRC": dict(W=10, L=0.5),
    "MCD": dict(W=1, L=5),
    "MP0": dict(W=10, L=1),
    "I3": 6,                       # I3 in IBIAS units
}

NOTES = {
    "M1": "input, bulk at A, L = 3 for gm1/gds1 near 180 at tt, W/L 27 keeps Vgs1 low for M4 at 0.8 V",
    "M11": "level shift, same device as M1 (I11 = I1)",
    "M2": "feedback device, six 8 um fingers, one matches M2R",
    "MH": "standard-Vt header, L = 0.5 keeps off leakage in the nA range at ff 105 C",
    "M3": "single device, W/L 93 for Vdsat near 0.15 V because Vsd3 = Vsg2",
    "M4": "I1 + I11, W/L 120 for Vdsat 0.07 V at ss -40 C, L = 4 sets gds4",
    "RZ": "Rz near 8.5 kohm, gm2 Rz near 5.5 at tt",
    "CC": "Cc, eight 2.07 pF plates, bottom plate at VDD",
    "CIN": "BUS shunt of 0.5 pF, with the 10 kohm source a pole near 25 MHz that damps the input resonance",
}

# P-WELL JUNCTION
# Estimated until the core is drawn: both input devices side by side with
# their taps, inside the n-well ring over deep n-well.
WELL_MARGIN = 1.5        # active to ring, each side
DIFFUSION = 0.29         # source and drain stripe, as in the MOS junction expressions
TAP_WIDTH = 1.0

# In the kit's combined models this diode is a subcircuit whose series
# resistance is 900e-12 ohm divided by the area, with the area in um2, so for
# the real area it falls to a few picoohm and ngspice settles on a false
# operating point at A (-19 mV of error at the pad, dc bench at tt). The
# instance therefore gets a token area and carries the bottom junction on the
# perimeter term: cj/cjsw is 1.04 um, and 0.91 um folds in the grading
# difference at 1.2 V of reverse bias.
BOTTOM_AS_PERIMETER = 0.91
TOKEN_AREA = 1e-12


def well_junction(device):
    finger = device["W"] / device["nf"]
    length = device["nf"] * device["L"] + (device["nf"] + 1) * DIFFUSION
    width = 2 * length + TAP_WIDTH + 4 * WELL_MARGIN
    height = finger + 2 * WELL_MARGIN
    return width * height, 2 * (width + height)


# SCHEMATIC TEXT
PR = "sky130_fd_pr/"
TERMINALS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "diode": {"d1": (0, -30), "d0": (0, 30)},
}
MOS_JUNCTION = JUNCTION.rstrip("\n")
PINS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def number(value):
    return f"{value:.6g}"


def mos(name, model, x, y, nets, W, L, nf=1, note=""):
    kind = "nmos" if model.startswith("nfet") else "pmos"
    body = (f"name={name}\nL={number(L)}\nW={number(W)}\nnf={nf}\nmult=1\n{MOS_JUNCTION}\n"
            f"model={model}\nspiceprefix=X\n")
    drain, gate, source, bulk = nets
    return (f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{{body}}}", kind,
            {"D": drain, "G": gate, "S": source, "B": bulk}, x, y, note)


def resistor(name, model, x, y, nets, L, note=""):
    body = f"name={name}\nL={number(L)}\nmodel={model}\nspiceprefix=X\nmult=1"
    plus, minus, bulk = nets
    return (f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{{body}}}", "res",
            {"P": plus, "M": minus, "B": bulk}, x, y, note)


def capacitor(name, x, y, nets, W, L, note=""):
    body = f"name={name} model=cap_mim_m3_1 W={number(W)} L={number(L)} MF=1 spiceprefix=X"
    top, bottom = nets
    return (f"C {{{PR}cap_mim_m3_1.sym}} {x} {y} 0 0 {{{body}}}", "cap",
            {"c0": top, "c1": bottom}, x, y, note)


def diode(name, model, x, y, nets, area, perimeter, note=""):
    body = f"name={name}\nmodel={model}\narea={area:.6g}\nperim={perimeter:.6g}\nspiceprefix=X"
    anode, cathode = nets
    return (f"C {{{PR}diode.sym}} {x} {y} 0 0 {{{body}}}", "diode",
            {"d0": anode, "d1": cathode}, x, y, note)


def write_schematic(path, pins, devices, texts):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (pin, direction) in enumerate(pins):
        lines.append(f"C {{devices/{PINS[direction]}.sym}} -400 {-600 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={pin}}}")
    label = 0
    for instance, kind, nets, x, y, note in devices:
        lines.append(instance)
        for terminal, net in nets.items():
            dx, dy = TERMINALS[kind][terminal]
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 70} {y + 20} 0 0 0.2 0.2 {{}}")
    for text, x, y in texts:
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.4 0.4 {{}}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_symbol(path, pins):
    height = 20 * len(pins) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "G {}", "V {}", "S {}", "E {}",
             "L 4 -130 -10 130 -10 {}", f"L 4 -130 {height - 10} 130 {height - 10} {{}}",
             f"L 4 -130 -10 -130 {height - 10} {{}}", f"L 4 130 -10 130 {height - 10} {{}}",
             f"T {{@symname}} -40 {height // 2 - 16} 0 0 0.3 0.3 {{}}",
             "T {@name} 135 -28 0 0 0.2 0.2 {}"]
    # xschem takes the subcircuit's port order from the order of these pins
    for index, (pin, direction) in enumerate(pins):
        y = 10 + 20 * index
        lines.append(f"B 5 -152.5 {y - 2.5} -147.5 {y + 2.5} {{name={pin} dir={direction}}}")
        lines.append(f"L 4 -150 {y} -130 {y} {{}}")
        lines.append(f"T {{{pin}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
    Path(path).write_text("\n".join(lines) + "\n")


# FOLLOWER
FOLLOWER_PINS = [("VDD", "inout"), ("VSS", "inout"), ("EN", "in"), ("BUS", "in"), ("B", "inout"),
                 ("G2", "in"), ("OUT", "out"), ("PAD", "in"), ("NBIAS", "in"), ("PBIAS", "in")]


def follower():
    s = SIZES
    m1, m2, m3, m4 = s["M1"], s["M2"], s["M3"], s["M4"]
    area, perimeter = well_junction(m1)
    devices = [
        mos("M1", "nfet_01v8_lvt", 0, 0, ("B", "BUS", "A", "A"), **m1, note=NOTES["M1"]),
        mos("M11", "nfet_01v8_lvt", 400, 0, ("OUT", "PAD", "A", "A"), **m1, note=NOTES["M11"]),
        diode("D1", "model__parasitic__diode_pw2dn", 800, 0, ("A", "VDD"), TOKEN_AREA,
              perimeter + BOTTOM_AS_PERIMETER * area,
              f"p-well of M1 and M11 to deep n-well, {area:.0f} um2 and {perimeter:.0f} um "
              "estimated until the core is drawn, bottom carried on the perimeter term"),
        mos("M2", "pfet_01v8_lvt", 0, -400, ("OUT", "G2", "S2", "VDD"), **m2, note=NOTES["M2"]),
        mos("MH", "pfet_01v8", 0, -700, ("S2", "ENB", "VDD", "VDD"), **s["MH"], note=NOTES["MH"]),
        mos("M3", "pfet_01v8", 400, -400, ("B", "PG3", "VDD", "VDD"), **m3, note=NOTES["M3"]),
        mos("M4", "nfet_01v8", 0, 400, ("A", "NG4", "VSS", "VSS"), **m4, note=NOTES["M4"]),
        resistor("RZ", "res_high_po_0p35", 800, -400, ("B", "NZ", "VSS"), s["RZ"]["L"], NOTES["RZ"]),
    ]
    plate = s["CC"]["side"]
    for index in range(s["CC"]["plates"]):
        devices.append(capacitor(f"CC{index + 1}", 1000 + 200 * index, -400, ("NZ", "VDD"), plate, plate,
                                 NOTES["CC"] if index == 0 else ""))
    devices.append(capacitor("CIN", 1000, 0, ("BUS", "VSS"), s["CIN"]["side"], s["CIN"]["side"], NOTES["CIN"]))
    devices += [
        mos("MS4", "nfet_01v8", 400, 400, ("NBIAS", "EN", "NG4", "VSS"), 10, 0.15,
            note="M4 gate switch, wide for low noise"),
        mos("MD4", "nfet_01v8", 800, 400, ("NG4", "ENB", "VSS", "VSS"), 1, 0.5, note="M4 off when disabled"),
        mos("MS3N", "nfet_01v8", 1200, 400, ("PBIAS", "EN", "PG3", "VSS"), 10, 0.15,
            note="M3 gate switch, wide for low noise"),
        mos("MS3P", "pfet_01v8", 1600, 400, ("PG3", "ENB", "PBIAS", "VDD"), 10, 0.15),
        mos("MU3", "pfet_01v8", 2000, 400, ("PG3", "EN", "VDD", "VDD"), 1, 0.5, note="M3 off when disabled"),
        mos("MIP", "pfet_01v8", 1200, -700, ("ENB", "EN", "VDD", "VDD"), 2, 0.15, note="enable inverter"),
        mos("MIN", "nfet_01v8", 1200, -1000, ("ENB", "EN", "VSS", "VSS"), 1, 0.15),
    ]
    return devices


# BIAS
BIAS_PINS = [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "inout"), ("PBIAS", "out")]


def bias():
    s = SIZES
    m2, m3 = s["M2"], s["M3"]
    length = s["M4"]["L"]
    unit = dict(W=s["MNR"]["W"], L=length, nf=s["MNR"]["nf"])
    finger = dict(W=m2["W"] / m2["nf"], L=m2["L"])
    header = dict(W=s["MH"]["W"] / s["MH"]["nf"], L=s["MH"]["L"])
    k = s["I3"]
    return [
        mos("MNR", "nfet_01v8", 0, 400, ("NR", "IBIAS", "VSS", "VSS"), **unit,
            note="IBIAS reference at M4 density"),
        mos("MNRC", "nfet_01v8", 0, 100, ("IBIAS", "VCN", "NR", "VSS"), **s["MNRC"], note="cascode"),
        mos("MCD", "nfet_01v8", 400, 100, ("VCN", "VCN", "VSS", "VSS"), **s["MCD"],
            note="VCN, puts NR near node A at 1 V input"),
        mos("MPV", "pfet_01v8", 400, -300, ("VCN", "PG", "VDD", "VDD"), **s["MP0"], note="feeds MCD"),
        mos("MP0", "pfet_01v8", 800, -300, ("PG", "PG", "VDD", "VDD"), **s["MP0"],
            note="PMOS reference for MPV"),
        mos("MNP", "nfet_01v8", 800, 400, ("PG", "IBIAS", "VSS", "VSS"), **unit, note="feeds MP0"),
        mos("MHR", "pfet_01v8", 1200, -700, ("S2R", "VSS", "VDD", "VDD"), **header, note="one header finger"),
        mos("M2R", "pfet_01v8_lvt", 1200, -400, ("X2R", "X2R", "S2R", "VDD"), **finger,
            note="one M2 finger, sets Vsg2"),
        mos("MCR", "pfet_01v8_lvt", 1200, -100, ("VC", "VC", "X2R", "VDD"), **finger, note="one MPC finger"),
        mos("MNVC", "nfet_01v8", 1200, 400, ("VC", "IBIAS", "VSS", "VSS"), **unit, note="replica stack sink"),
        mos("M3R", "pfet_01v8", 1600, -700, ("D3R", "PBIAS", "VDD", "VDD"), **m3,
            note="M3 reference, same device as M3"),
        mos("MPC", "pfet_01v8_lvt", 1600, -400, ("PBIAS", "VC", "D3R", "VDD"), **m2,
            note="holds D3R at VDD - Vsg2, the drain voltage of M3"),
        mos("MNGC", "nfet_01v8", 1600, 100, ("PBIAS", "VCN", "NG3", "VSS"),
            s["MNRC"]["W"] * k, s["MNRC"]["L"], k, note="cascode"),
        mos("MNG", "nfet_01v8", 1600, 400, ("NG3", "IBIAS", "VSS", "VSS"),
            unit["W"] * k, length, unit["nf"] * k, note=f"sets I3 = {k} IBIAS at M4 density"),
    ]


STAMP = [("Typed out by xschem/core_cells.py", -400, -800)]


def main(destination):
    destination = Path(destination)
    write_schematic(destination / "follower.sch", FOLLOWER_PINS, follower(), STAMP)
    write_symbol(destination / "follower.sym", FOLLOWER_PINS)
    write_schematic(destination / "bias.sch", BIAS_PINS, bias(), STAMP)
    write_symbol(destination / "bias.sym", BIAS_PINS)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
