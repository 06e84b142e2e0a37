#!/usr/bin/env python3
"""Types out the phase_gen, level_shifter, power_stage and precharge schematics (labels only, no wires)."""
import os, re, sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem")
DEV = "/usr/local/share/xschem/xschem_library/devices"
HERE = sys.argv[1] if len(sys.argv) > 1 else "xschem"

def pins_of(sym):
    for base in (KIT, DEV, HERE):
        path = os.path.join(base, sym)
        if os.path.exists(path):
            break
    else:
        raise SystemExit("no symbol " + sym)
    pins = {}
    for line in open(path):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins

FET = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 mult=1 spiceprefix=X")

class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Typed out by xschem/type_schematics.py. Change the script and run it again, not this sheet.} -600 -400 0 0 0.3 0.3 {}"]
        self.n = 0
        self.labels = 0

    def place(self, sym, attrs, nets, note=None, cols=6):
        x = (self.n % cols) * 500
        y = (self.n // cols) * 400
        self.n += 1
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attrs))
        pins = pins_of(sym)
        for pin, net in nets.items():
            px, py = pins[pin]
            self.labels += 1
            self.lines.append("C {lab_pin.sym} %g %g 0 0 {name=l%d sig_type=std_logic lab=%s}"
                              % (x + px, y + py, self.labels, net))
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y + 50))

    def fet(self, name, kind, d, g, s, b, w, l, nf=1, note=None):
        model = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5", "nl": "nfet_01v8", "pl": "pfet_01v8"}[kind]
        attrs = "name=%s W=%g L=%g nf=%d model=%s %s" % (name, w, l, nf, model, FET)
        self.place("sky130_fd_pr/%s.sym" % model, attrs, {"D": d, "G": g, "S": s, "B": b}, note)

    def cell(self, name, cell, nets, note=None, vdd="VCTL", vss="VSS"):
        attrs = "name=%s VGND=%s VNB=%s VPB=%s VPWR=%s prefix=sky130_fd_sc_hd__" % (name, vss, vss, vdd, vdd)
        self.place("sky130_stdcells/%s.sym" % cell, attrs, nets, note)

    def cap(self, name, p, m, value, note):
        self.place("capa.sym", "name=%s value=%s m=1" % (name, value), {"p": p, "m": m}, note)

    def port(self, kind, name):
        x = -600
        y = self.labels_ports() * 40
        self.lines.append("C {%s.sym} %d %d 0 0 {name=p_%s lab=%s}" % (kind, x, y, name, name))

    def labels_ports(self):
        self.ports = getattr(self, "ports", 0) + 1
        return self.ports

    def text(self, s):
        self.lines.append("T {%s} -600 -300 0 0 0.3 0.3 {}" % s)

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")


def inverter(sh, name, a, y, wn, wp, vdd, note=None, kind=""):
    sh.fet(name + "n", "n" + kind, y, a, "VSS", "VSS", wn, 0.5 if not kind else 0.15, note=note)
    sh.fet(name + "p", "p" + kind, y, a, vdd, vdd, wp, 0.5 if not kind else 0.15)


# sizes
SW = dict(s1=20, s2=20, s3=32, s4=18)      # switch widths, um, L 0.5
S1NF, S2NF, S3NF, S4NF = 2, 2, 4, 2
DRV = [(0.75, 1.5), (2, 4)]                   # S1 and S2 driver taper, (Wn, Wp) um
DRVP = [(1, 2), (4, 8)]                       # S3 and S4
PRE_W = 100
PRE_NF = 10
PRE_L = 59.4


def level_shifter():
    sh = Sheet()
    for kind, name in (("ipin", "IN"), ("opin", "OUT"), ("opin", "OUTB"),
                       ("iopin", "VCTL"), ("iopin", "VIN"), ("iopin", "VSS")):
        sh.port(kind, name)
    sh.fet("M1", "nl", "INB", "IN", "VSS", "VSS", 0.65, 0.15, note="input inverter, VCTL")
    sh.fet("M2", "pl", "INB", "IN", "VCTL", "VCTL", 1.0, 0.15)
    sh.fet("M3", "n", "OUTB", "IN", "VSS", "VSS", 4, 0.5,
           note="pull-downs sized to win at ss, -40 C, VCTL 1.62 V, VIN 3.6 V")
    sh.fet("M4", "n", "OUT", "INB", "VSS", "VSS", 4, 0.5)
    sh.fet("M5", "p", "x1", "IN", "VIN", "VIN", 1, 0.5,
           note="limiter gated by the input, weak on the side being pulled down")
    sh.fet("M6", "p", "OUTB", "OUT", "x1", "VIN", 1, 0.5, note="cross-coupled pair")
    sh.fet("M7", "p", "x2", "INB", "VIN", "VIN", 1, 0.5)
    sh.fet("M8", "p", "OUT", "OUTB", "x2", "VIN", 1, 0.5)
    sh.cap("Cwire_out", "OUT", "VSS", "1f", "estimate, wire to the next stage")
    sh.cap("Cwire_outb", "OUTB", "VSS", "1f", "estimate, wire to the next stage")
    sh.write(os.path.join(HERE, "level_shifter.sch"))

    sym = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VCTL dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VIN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT} 30 -25 0 0 0.15 0.15 {}
T {OUTB} 25 15 0 0 0.15 0.15 {}
"""
    open(os.path.join(HERE, "level_shifter.sym"), "w").write(sym)


def phase_gen():
    sh = Sheet()
    for kind, name in (("ipin", "CLK"), ("ipin", "CKE"), ("ipin", "RUN"), ("ipin", "PRE"),
                       ("ipin", "OUTP"), ("ipin", "OUTN"), ("opin", "DEC"), ("opin", "CCLK"),
                       ("opin", "SER"), ("opin", "SERB"), ("opin", "PAR"), ("opin", "PREH"),
                       ("iopin", "VCTL"), ("iopin", "VIN"), ("iopin", "VSS")):
        sh.port(kind, name)
    sh.text("Enables pass only while CLK is low. Each switch command is held until its own gate "
            "feedback confirms it, so a runt request still gives a whole pulse and the gap holds at the gates.")

    # enable latches and comparator clock
    sh.cell("x1", "dlxtn_1", {"D": "CKE", "GATE_N": "CLK", "Q": "ckel"}, "enable latches, open while CLK is low")
    sh.cell("x2", "dlxtn_1", {"D": "RUN", "GATE_N": "CLK", "Q": "runl"})
    sh.cell("x3", "dlxtn_1", {"D": "PRE", "GATE_N": "CLK", "Q": "prel"})
    sh.cell("x4", "and2_2", {"A": "CLK", "B": "ckel", "X": "CCLK"}, "comparator clock")

    # decision latch, cleared while the latched CKE is low
    sh.cell("x5", "or2b_1", {"A": "OUTN", "B_N": "ckel", "X": "dec_clear"}, "decision latch")
    sh.cell("x6", "nor2_1", {"A": "dec_clear", "B": "decb", "Y": "DEC"})
    sh.cell("x7", "nor2_1", {"A": "OUTP", "B": "DEC", "Y": "decb"})

    # request and precharge command
    sh.cell("x8", "and3_1", {"A": "runl", "B": "OUTN", "C": "CCLK", "X": "req"}, "pulse request")
    sh.cell("x9", "and2b_1", {"A_N": "DEC", "B": "prel", "X": "pre_cmd"}, "precharge ends at the first high decision")

    # gate feedback, VIN gates read on VCTL through thick oxide
    sh.fet("M1", "n", "fb_s1", "SERB", "VSS", "VSS", 1, 0.5, note="S1 gate feedback, high while S1 is on")
    sh.fet("M2", "p", "fb_s1", "SERB", "VCTL", "VCTL", 2, 0.5)
    sh.fet("M3", "n", "fb_s2", "SER", "VSS", "VSS", 1, 0.5, note="S2 gate feedback, high while S2 is off")
    sh.fet("M4", "p", "fb_s2", "SER", "VCTL", "VCTL", 2, 0.5)
    sh.fet("M5", "n", "fb_par", "PAR", "VSS", "VSS", 1, 0.5, note="S3 and S4 gate feedback, high while off")
    sh.fet("M6", "p", "fb_par", "PAR", "VCTL", "VCTL", 2, 0.5)
    sh.cap("Cwire_fb_s1", "SERB", "VSS", "5f", "estimate, feedback wire from the S1 driver")
    sh.cap("Cwire_fb_s2", "SER", "VSS", "5f", "estimate, feedback wire from the S2 driver")
    sh.cap("Cwire_fb_par", "PAR", "VSS", "5f", "estimate, feedback wire from the S3 and S4 driver")
    sh.cell("x10", "and2b_1", {"A_N": "fb_s1", "B": "fb_s2", "X": "ser_off"}, "both series gates off")
    sh.cell("x11", "and2b_1", {"A_N": "fb_s2", "B": "fb_s1", "X": "ser_on"}, "both series gates on")

    # series command, set after PAR is confirmed off, released only after SER is confirmed on
    # off confirmations delayed on the rising edge only, so the gap clears 1 ns at ff with the
    # feedback inverters tripping above 0.5 V; the falling edge must stay fast to block a new set
    for tag, sig in (("a", "fb_par"), ("b", "ser_off")):
        sh.cell("xd%s1" % tag, "clkdlybuf4s50_1", {"A": sig, "X": "%s_d1" % sig},
                "about 0.3 ns each at ff" if tag == "a" else None)
        sh.cell("xd%s2" % tag, "clkdlybuf4s50_1", {"A": "%s_d1" % sig, "X": "%s_d2" % sig})
        sh.cell("xd%s3" % tag, "and2_1", {"A": sig, "B": "%s_d2" % sig, "X": "%s_late" % sig})
    sh.cell("x12", "and4_1", {"A": "req", "B": "par_cmdb", "C": "fb_par_late", "D": "ser_off", "X": "ser_set"},
            "series command")
    sh.cell("x13", "and2b_1", {"A_N": "req", "B": "ser_on", "X": "ser_clear"})
    sh.cell("x14", "nor2_1", {"A": "ser_clear", "B": "ser_cmdb", "Y": "ser_cmd"})
    sh.cell("x15", "nor2_1", {"A": "ser_set", "B": "ser_cmd", "Y": "ser_cmdb"})

    # parallel command, set after SER is confirmed off, released only after PAR is confirmed on
    sh.cell("x16", "and4b_1", {"A_N": "req", "B": "ser_cmdb", "C": "ser_off_late", "D": "fb_par", "X": "par_set"},
            "parallel command")
    sh.cell("x17", "and2b_1", {"A_N": "fb_par", "B": "req", "X": "par_clear"})
    sh.cell("x18", "nor2_1", {"A": "par_clear", "B": "par_cmdb", "Y": "par_cmd"})
    sh.cell("x19", "nor2_1", {"A": "par_set", "B": "par_cmd", "Y": "par_cmdb"})
    sh.cell("x20", "and2_1", {"A": "ser_cmd", "B": "par_cmdb", "X": "ser_go"},
            "a series command waits while a parallel one stands")

    # level shifters
    for name, inp, out, outb in (("x21", "ser_go", "ls_ser", "ls_serb"),
                                 ("x22", "par_cmd", "ls_par", "ls_parb"),
                                 ("x23", "pre_cmd", "ls_pre", "ls_preb")):
        sh.place("level_shifter.sym", "name=%s" % name,
                 {"IN": inp, "OUT": out, "OUTB": outb, "VCTL": "VCTL", "VIN": "VIN", "VSS": "VSS"})

    # tapered drivers on VIN
    chains = (("S2", "ls_ser", "SER", DRV, "S2 gate driver, fanout near 4"),
              ("S1", "ls_serb", "SERB", DRV, "S1 gate driver, fanout near 4"),
              ("PAR", "ls_par", "PAR", DRVP, "S3 and S4 gate driver, fanout near 4"))
    for tag, start, end, taper, note in chains:
        node = start
        for i, (wn, wp) in enumerate(taper):
            nxt = end if i == len(taper) - 1 else "d%s_%d" % (tag.lower(), i)
            sh.fet("M%sn%d" % (tag, i), "n", nxt, node, "VSS", "VSS", wn, 0.5, note=note if i == 0 else None)
            sh.fet("M%sp%d" % (tag, i), "p", nxt, node, "VIN", "VIN", wp, 0.5)
            node = nxt
    sh.fet("MPREn", "n", "PREH", "ls_preb", "VSS", "VSS", 1, 0.5, note="PREH buffer")
    sh.fet("MPREp", "p", "PREH", "ls_preb", "VIN", "VIN", 2, 0.5)
    sh.write(os.path.join(HERE, "phase_gen.sch"))


def power_stage():
    sh = Sheet()
    for kind, name in (("ipin", "SER"), ("ipin", "SERB"), ("ipin", "PAR"),
                       ("iopin", "VIN"), ("iopin", "VOUT"), ("iopin", "VSS")):
        sh.port(kind, name)
    sh.fet("M1", "p", "top", "SERB", "VIN", "VIN", SW["s1"], 0.5, S1NF, note="S1, series phase")
    sh.fet("M2", "n", "bot", "SER", "VOUT", "VSS", SW["s2"], 0.5, S2NF, note="S2, series phase")
    sh.fet("M3", "n", "top", "PAR", "VOUT", "VSS", SW["s3"], 0.5, S3NF, note="S3, parallel phase")
    sh.fet("M4", "n", "bot", "PAR", "VSS", "VSS", SW["s4"], 0.5, S4NF, note="S4, parallel phase")
    sh.place("sky130_fd_pr/cap_mim_m3_1.sym",
             "name=CFLY[9:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X",
             {"c0": "top", "c1": "bot"}, "flying capacitor, 10 units of 2 pF, bottom plate on bot")
    sh.place("sky130_fd_pr/cap_mim_m3_1.sym",
             "name=COUT[399:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X",
             {"c0": "VOUT", "c1": "VSS"}, "output capacitor, 400 units of 2 pF")
    sh.cap("Cbottom_fly", "bot", "VSS", "2p",
           "estimate until extraction. Metal3 over field gives about 1 % of CFLY (12.4 aF/um2, 41 aF/um); 10 % covers the plate over routing and a shield")
    sh.cap("Cwire_top", "top", "VSS", "20f", "estimate, top plate routing")
    sh.write(os.path.join(HERE, "power_stage.sch"))


def precharge():
    sh = Sheet()
    for kind, name in (("ipin", "PREH"), ("iopin", "VIN"), ("iopin", "VOUT"), ("iopin", "VSS")):
        sh.port(kind, name)
    sh.fet("M1", "n", "gate", "PREH", "VSS", "VSS", 1, 0.5, note="gate driver")
    sh.fet("M2", "p", "gate", "PREH", "VIN", "VIN", 2, 0.5)
    sh.fet("M3", "p", "mid", "gate", "VIN", "VIN", PRE_W, 0.5, PRE_NF,
           note="switch, wide so its drop stays small against the resistor")
    sh.place("sky130_fd_pr/res_high_po.sym",
             "name=R1 W=5.73 L=%g model=res_high_po spiceprefix=X mult=1" % PRE_L,
             {"P": "mid", "M": "VOUT", "B": "VSS"}, "sets the precharge current")
    sh.cap("Cwire_mid", "mid", "VSS", "10f", "estimate, switch to resistor wire")
    sh.write(os.path.join(HERE, "precharge.sch"))


if __name__ == "__main__":
    level_shifter()
    phase_gen()
    power_stage()
    precharge()
