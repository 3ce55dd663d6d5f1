#!/usr/bin/env python3
# Types out xschem/mux.sch, mux.sym, padsw.sch and padsw.sym (labels at every pin).
# Usage: python3 xschem/switches.py xschem
import sys

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYMHEAD = ("v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
           "V {}\nS {}\nE {}\n")

GEOM = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
        "sa=0 sb=0 sd=0\n")


def fmt(v):
    return ("%g" % v)


class Sch:
    def __init__(self):
        self.lines = []

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append("N %s %s %s %s {lab=%s}" % (fmt(x1), fmt(y1), fmt(x2), fmt(y2), lab))

    def label(self, x, y, lab, right):
        # right: text to the right of the pin (flipped label)
        self.lines.append("C {lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (fmt(x), fmt(y), 1 if right else 0, len(self.lines), lab))

    def text(self, x, y, txt, size=0.25):
        self.lines.append("T {%s} %s %s 0 0 %g %g {}" % (txt, fmt(x), fmt(y), size, size))

    def mos(self, x, y, name, model, w, l, nf, d, g, s, b, note=None):
        pmos = model.startswith("pfet")
        self.lines.append("C {sky130_fd_pr/%s.sym} %s %s 0 0 {name=%s\nW=%g\nL=%g\nnf=%d\nmult=1\n%smodel=%s\nspiceprefix=X\n}"
                          % (model, fmt(x), fmt(y), name, w, l, nf, GEOM, model))
        top, bottom = (s, d) if pmos else (d, s)
        self.wire(x - 20, y, x - 60, y, g)
        self.label(x - 60, y, g, False)
        self.wire(x + 20, y - 30, x + 20, y - 50, top)
        self.label(x + 20, y - 50, top, True)
        self.wire(x + 20, y + 30, x + 20, y + 50, bottom)
        self.label(x + 20, y + 50, bottom, True)
        self.wire(x + 20, y, x + 50, y, b)
        self.label(x + 50, y, b, True)
        if note:
            self.text(x + 90, y - 20, note, 0.2)

    def pin(self, kind, x, y, lab):
        self.lines.append("C {%s.sym} %s %s 0 0 {name=p%d lab=%s}" % (kind, fmt(x), fmt(y), len(self.lines), lab))

    def dump(self):
        return HEAD + "\n".join(self.lines) + "\n"


def symbol(name, left, right):
    # left/right: lists of (pin, dir); pin order in the file sets the .subckt order
    rows = max(len(left), len(right))
    h = 20 * (rows + 1)
    out = [SYMHEAD.rstrip("\n")]
    out.append("L 4 -80 -%d 80 -%d {}" % (h // 2 + 10, h // 2 + 10))
    out.append("L 4 -80 %d 80 %d {}" % (h // 2 + 10, h // 2 + 10))
    out.append("L 4 -80 -%d -80 %d {}" % (h // 2 + 10, h // 2 + 10))
    out.append("L 4 80 -%d 80 %d {}" % (h // 2 + 10, h // 2 + 10))
    order = []
    for side, pins in (("l", left), ("r", right)):
        for i, (pin, direction) in enumerate(pins):
            order.append((side, i, pin, direction))
    body = []
    for side, i, pin, direction in order_by_ports(order):
        y = -h // 2 + 20 * (i + 1) - 10
        if side == "l":
            body.append("B 5 -102.5 %g -97.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, pin, direction))
            body.append("L 7 -100 %d -80 %d {}" % (y, y))
            body.append("T {%s} -75 %g 0 0 0.2 0.2 {}" % (pin, y - 6))
        else:
            body.append("B 5 97.5 %g 102.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, pin, direction))
            body.append("L 7 80 %d 100 %d {}" % (y, y))
            body.append("T {%s} 75 %g 0 1 0.2 0.2 {}" % (pin, y - 6))
    out.extend(body)
    out.append("T {@symname} 0 -%d 0 0 0.3 0.3 {hcenter=true}" % (h // 2 + 35))
    out.append("T {@name} 0 %d 0 0 0.3 0.3 {hcenter=true}" % (h // 2 + 15))
    return "\n".join(out) + "\n"


PORTS = []


def order_by_ports(order):
    return sorted(order, key=lambda o: PORTS.index(o[2]))


def mux():
    s = Sch()
    s.text(-300, -1100, "MUX", 0.5)
    s.text(-300, -1160, "Typed out by xschem/switches.py", 0.25)
    y = -900
    for i, p in enumerate(["VDD", "VSS"]):
        s.pin("iopin", -300, y + 30 * i, p)
    for i, p in enumerate(["IN0", "IN1", "IN2", "SENSE", "BUS"]):
        s.pin("iopin", -300, y + 90 + 30 * i, p)
    for i, p in enumerate(["SEL0", "SEL1", "SEL2", "SEL3", "PULLDOWN"]):
        s.pin("ipin", -300, y + 270 + 30 * i, p)

    inputs = ["IN0", "IN1", "IN2", "SENSE"]
    for k in range(4):
        x = 100 + 420 * k
        sel, seln = "SEL%d" % k, "SEL%d_N" % k
        s.text(x - 60, -1020, "CHANNEL %s" % inputs[k], 0.3)
        s.mos(x, -900, "MPI%d" % k, "pfet_01v8", 0.84, 0.15, 1, seln, sel, "VDD", "VDD",
              "minimum inverter, light SEL load" if k == 0 else None)
        s.mos(x, -760, "MNI%d" % k, "nfet_01v8", 0.42, 0.15, 1, seln, sel, "VSS", "VSS")
        s.mos(x, -560, "MP%d" % k, "pfet_01v8_lvt", 4, 0.35, 1, inputs[k], seln, "BUS", "VDD",
              "W 4: Ron under 6k at ss_cold, BUS settles in 30 ns" if k == 0 else None)
        s.mos(x, -400, "MN%d" % k, "nfet_01v8_lvt", 2, 0.5, 1, inputs[k], sel, "BUS", "VSS",
              "L 0.5 gives lower Ron than 0.15 near 0.8 V" if k == 0 else None)

    s.text(1780, -1020, "BUS PULL-DOWN", 0.3)
    s.mos(1800, -560, "MNPD", "nfet_01v8", 0.42, 1, 1, "BUS", "PULLDOWN", "VSS", "VSS",
          "standard Vt, L 1: pA of leakage from a live BUS")
    return s.dump()


def inverter(s, x, y, name, inp, out, wn, wp, note=None):
    s.mos(x, y, "MP" + name, "pfet_01v8", wp, 0.15, 1, out, inp, "VDD", "VDD", note)
    s.mos(x, y + 140, "MN" + name, "nfet_01v8", wn, 0.15, 1, out, inp, "VSS", "VSS")


def padsw():
    s = Sch()
    s.text(-300, -1100, "PAD SWITCHES", 0.5)
    s.text(-300, -1160, "Typed out by xschem/switches.py", 0.25)
    y = -900
    for i, p in enumerate(["VDD", "VSS", "OUT", "PAD", "BUS"]):
        s.pin("iopin", -300, y + 30 * i, p)
    for i, p in enumerate(["OBSERVE", "FORCE"]):
        s.pin("ipin", -300, y + 180 + 30 * i, p)

    for row, (ctl, a, b, wn, nfn, wp, nfp, tag, notes) in enumerate([
            ("OBSERVE", "OUT", "PAD", 60, 6, 100, 10, "OBSERVE",
             ("L 4 cuts leakage 700x for 11 to 15x Ron. W 100: 0.92k at 1.2 V ss_cold",
              "lvt NMOS leaks under 0.1 nA/um, so it is wide for 0.8 to 0.95 V")),
            ("FORCE", "PAD", "BUS", 40, 4, 40, 4, "FORCE",
             ("static use, Ron under 5k at ss_cold, 19 nA at ff_hot",
              None))]):
        x0 = 100
        y0 = -900 + 700 * row
        low = ctl + "_N"
        on = ctl + "_ON"
        off = ctl + "_OFF"
        s.text(x0 - 60, y0 - 120, "%s SWITCH" % ("OUTPUT" if row == 0 else "FORCE"), 0.3)
        inverter(s, x0, y0, tag[0] + "A", ctl, low, 0.42, 0.84,
                 "minimum input stage" if row == 0 else None)
        inverter(s, x0 + 420, y0, tag[0] + "B", low, on, 1, 2,
                 "buffers for the pF switch gates" if row == 0 else None)
        inverter(s, x0 + 840, y0, tag[0] + "C", on, off, 2, 4)
        s.mos(x0 + 1260, y0, "MP" + tag[0], "pfet_01v8_lvt", wp, 4, nfp, a, off, b, "VDD", notes[0])
        s.mos(x0 + 1260, y0 + 140, "MN" + tag[0], "nfet_01v8_lvt", wn, 0.5, nfn, a, on, b, "VSS", notes[1])
    return s.dump()


if __name__ == "__main__":
    root = sys.argv[1]
    PORTS[:] = ["VDD", "VSS", "IN0", "IN1", "IN2", "SENSE", "BUS", "SEL0", "SEL1", "SEL2", "SEL3", "PULLDOWN"]
    open(root + "/mux.sch", "w").write(mux())
    open(root + "/mux.sym", "w").write(symbol("mux",
        [("VDD", "inout"), ("VSS", "inout"), ("IN0", "inout"), ("IN1", "inout"), ("IN2", "inout"), ("SENSE", "inout")],
        [("BUS", "inout"), ("SEL0", "in"), ("SEL1", "in"), ("SEL2", "in"), ("SEL3", "in"), ("PULLDOWN", "in")]))
    PORTS[:] = ["VDD", "VSS", "OUT", "PAD", "BUS", "OBSERVE", "FORCE"]
    open(root + "/padsw.sch", "w").write(padsw())
    open(root + "/padsw.sym", "w").write(symbol("padsw",
        [("VDD", "inout"), ("VSS", "inout"), ("OUT", "inout"), ("OBSERVE", "in"), ("FORCE", "in")],
        [("PAD", "inout"), ("BUS", "inout")]))
