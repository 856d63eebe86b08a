"""Writes the xschem schematics of the row and column periphery: rowdrv, coldrv, wdrv and pchg."""
import sys

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.texts = []
        self.label = 0
        self.pin = 0

    def lab(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def port(self, kind, net, y):
        self.pin += 1
        self.lines.append(f"C {{{kind}.sym}} -200 {y} 0 0 {{name=p{self.pin} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, w, l, note, ng=1):
        bulk = "VSS" if kind == "nmos" else "VDD"
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bottom, True)
        self.lab(x + 20, y, bulk, True)
        self.texts.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")

    def group(self, text, x, y):
        self.texts.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path):
        with open(path, "w") as out:
            out.write(HEAD)
            out.write("\n".join(self.texts + self.lines) + "\n")


def ports(sheet, spec):
    y = -1000
    for kind, net in spec:
        sheet.port(kind, net, y)
        y += 30


def rowdrv(path):
    s = Sheet()
    # WL's last stage runs from its own pin, tied to VDD in the macro, so that the write
    # trip point can be taken with WL underdriven by a driver that is otherwise unchanged
    ports(s, [("ipin", "row_sel"), ("ipin", "wlen"), ("ipin", "rwlen"), ("opin", "WL"), ("opin", "RWL"),
              ("iopin", "VDD"), ("iopin", "VWL"), ("iopin", "VSS")])
    for col, (en, line, nb, mid, supply) in enumerate([("wlen", "WL", "wlb", "wln", "VWL"),
                                                      ("rwlen", "RWL", "rwlb", "rwln", "VDD")]):
        x = col * 1200
        n = col * 6
        s.group(f"{line} gate and driver", x, -700)
        s.mos("pmos", f"M{n+1}", x, -500, nb, "row_sel", "VDD", PR["nand_p"], 0.13, "nand pull-up, on when idle")
        s.mos("pmos", f"M{n+2}", x + 300, -500, nb, en, "VDD", PR["nand_p"], 0.13, "nand pull-up, on when idle")
        s.mos("nmos", f"M{n+3}", x, -250, nb, en, mid, PR["nand_n"], 0.13, "strobe next to the output")
        s.mos("nmos", f"M{n+4}", x, -50, mid, "row_sel", "VSS", PR["nand_n"], 0.13, "stacked, off when idle")
        s.mos("pmos", f"M{n+5}", x + 600, -500, line, nb, supply, PR["drv_p"], PR["drv_pl"], PR["drv_pnote"], PR["drv_ng"])
        s.mos("nmos", f"M{n+6}", x + 600, -250, line, nb, "VSS", PR["drv_n"], 0.13, PR["drv_nnote"])
    s.write(path)


def coldrv(path):
    s = Sheet()
    ports(s, [("ipin", "word_sel"), ("ipin", "wwlen"), ("ipin", "rgnden"), ("opin", "WWL"), ("opin", "RGND"),
              ("iopin", "VDD"), ("iopin", "VSS")])
    s.group("WWL gate and driver", 0, -700)
    s.mos("pmos", "M1", 0, -500, "wwlb", "word_sel", "VDD", PC["nand_p"], 0.13, "nand pull-up, on when idle")
    s.mos("pmos", "M2", 300, -500, "wwlb", "wwlen", "VDD", PC["nand_p"], 0.13, "nand pull-up, on when idle")
    s.mos("nmos", "M3", 0, -250, "wwlb", "wwlen", "wwln", PC["nand_n"], 0.13, "strobe next to the output")
    s.mos("nmos", "M4", 0, -50, "wwln", "word_sel", "VSS", PC["nand_n"], 0.13, "stacked, off when idle")
    s.mos("pmos", "M5", 600, -500, "WWL", "wwlb", "VDD", PC["drv_p"], PC["drv_pl"], PC["drv_pnote"], PC["drv_ng"])
    s.mos("nmos", "M6", 600, -250, "WWL", "wwlb", "VSS", PC["drv_n"], 0.13, PC["drv_nnote"])
    s.group("RGND sink, a nand gate driven from the ports", 1200, -700)
    s.mos("pmos", "M7", 1200, -500, "RGND", "word_sel", "VDD", PC["hold_p"], 0.13, "holds RGND of unselected words")
    s.mos("pmos", "M8", 1500, -500, "RGND", "rgnden", "VDD", PC["rise_p"], 0.13, "raises RGND after the read")
    s.mos("nmos", "M9", 1200, -250, "RGND", "word_sel", "rgs", PC["sink_n"], 0.13, PC["sink_nnote"], PC["sink_ng"])
    s.mos("nmos", "M10", 1200, -50, "rgs", "rgnden", "VSS", PC["sink_n"], 0.13, PC["sink_nnote"], PC["sink_ng"])
    s.write(path)


def wdrv(path):
    s = Sheet()
    ports(s, [("ipin", "wdata"), ("ipin", "word_sel"), ("ipin", "wen"), ("iopin", "BL"), ("iopin", "BLB"),
              ("iopin", "VDD"), ("iopin", "VSS")])
    s.group("pull-up enable", 0, -1300)
    s.mos("pmos", "M1", 0, -1100, "enb", "word_sel", "VDD", 0.3, 0.13, "nand pull-up, on when idle")
    s.mos("pmos", "M2", 300, -1100, "enb", "wen", "VDD", 0.3, 0.13, "nand pull-up, on when idle")
    s.mos("nmos", "M3", 0, -850, "enb", "word_sel", "enn", PW["nand_n"], 0.13, "stacked, off when idle")
    s.mos("nmos", "M4", 0, -650, "enn", "wen", "VSS", PW["nand_n"], 0.13, "stacked, off when idle")
    s.group("data inverter", 1200, -1300)
    s.mos("pmos", "M5", 1200, -1100, "wdatab", "wdata", "VDD", PW["inv_p"], PW["inv_pl"], "long L against leakage, data is early")
    s.mos("nmos", "M6", 1200, -850, "wdatab", "wdata", "VSS", PW["inv_n"], 0.13, "least leaking width, data is early")
    s.group("pull-up, shared head", 0, -500)
    s.mos("pmos", "M7", 0, -300, "head", "enb", "VDD", PW["up_p"], 0.13, "off when idle, bitlines at VDD so no leakage")
    s.mos("pmos", "M8", 0, -50, "BL", "wdatab", "head", PW["up_p"], 0.13, "drives BL high for wdata 1")
    s.mos("pmos", "M9", 400, -50, "BLB", "wdata", "head", PW["up_p"], 0.13, "drives BLB high for wdata 0")
    s.group("pull-down, shared foot", 0, 200)
    s.mos("nmos", "M10", 0, 400, "BL", "wdatab", "foot", PW["dn_n"], 0.13, "pulls BL low for wdata 0")
    s.mos("nmos", "M11", 400, 400, "BLB", "wdata", "foot", PW["dn_n"], 0.13, "pulls BLB low for wdata 1")
    s.mos("nmos", "M12", 0, 650, "foot", "word_sel", "footw", PW["dn_n"], 0.13, "column select, stacked under the data pair")
    s.mos("nmos", "M13", 0, 900, "footw", "wen", "VSS", PW["dn_n"], 0.13, "strobe, switches the 35 fF line directly")
    s.write(path)


def pchg(path):
    s = Sheet()
    ports(s, [("ipin", "word_sel"), ("ipin", "rel"), ("ipin", "relw"), ("iopin", "BL"), ("iopin", "BLB"),
              ("iopin", "VDD"), ("iopin", "VSS")])
    for col, (en, line) in enumerate([("rel", "BL"), ("relw", "BLB")]):
        x = col * 800
        s.group(f"{line} precharge, off only for word_sel and {en}", x, -700)
        s.mos("pmos", f"M{2*col+1}", x, -500, line, "word_sel", "VDD", PP["hold_p"], 0.13, "holds the line of unselected words")
        s.mos("pmos", f"M{2*col+2}", x + 400, -500, line, en, "VDD", PP["pre_p"], 0.13, PP["pre_note"])
    s.write(path)



# sizes
PR = dict(nand_p=1.0, nand_n=1.2, drv_p=2.5, drv_pl=0.25, drv_n=1.0, drv_ng=1,
          drv_pnote="L=0.25u: off when idle, cuts leakage", drv_nnote="min L, on when idle")
PC = dict(nand_p=1.0, nand_n=1.2, drv_p=2.2, drv_pl=0.25, drv_n=1.1, drv_ng=1,
          drv_pnote="L=0.25u: off when idle, cuts leakage", drv_nnote="min L, on when idle",
          hold_p=0.5, rise_p=2.0, sink_n=5.0, sink_ng=4,
          sink_nnote="stacked pair, 4 fingers: 160 uA read under 50 mV, off when idle")
PW = dict(nand_n=0.3, inv_p=0.3, inv_pl=0.35, inv_n=0.2, up_p=1.5, dn_n=3.0)
PP = dict(hold_p=0.5, pre_p=3.0, pre_note="restores 35 fF to 10 mV in 2 ns")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "cells"
    rowdrv(f"{folder}/honbit_rowdrv.sch")
    coldrv(f"{folder}/honbit_coldrv.sch")
    wdrv(f"{folder}/honbit_wdrv.sch")
    pchg(f"{folder}/honbit_pchg.sch")
