# Leaf schematics from device tables

# Types out transconductor, cmfb and bias, each with its symbol, from the
# device tables below. Run it from the project root after changing a table.

import sys
HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {
 "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
 "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
 "rppd": {"P": (0, -30), "M": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym", "rppd": "sg13g2_pr/rppd.sym"}

def sch(title, ports, devices, notes):
    out = [HDR.rstrip("\n")]
    out.append("T {%s} -400 -340 0 0 0.4 0.4 {}" % title)
    out.append("T {Typed out by xschem/generate.py from its device table} -400 -305 0 0 0.2 0.2 {}")
    y = -280
    for i, (p, d) in enumerate(ports):
        kind = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (kind, y + 20 * i, i + 1, p))
    lab = 0
    for (name, kind, x, yy, nets, params, reason) in devices:
        if kind == "rppd":
            attr = "name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1" % (name, params["w"], params["l"], nets["B"])
        else:
            attr = "name=%s l=%s w=%s ng=%s m=1 model=sg13_lv_%s spiceprefix=X" % (name, params["l"], params["w"], params.get("ng", 1), kind)
        out.append("C {%s} %d %d 0 0 {%s}" % (SYM[kind], x, yy, attr))
        for pin, (dx, dy) in PINS[kind].items():
            lab += 1
            flip = 1 if dx < 0 else 0
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x + dx, yy + dy, flip, lab, nets[pin]))
        if reason:
            out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x + 90, yy - 30))
    for i, (x, yy, text) in enumerate(notes):
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x, yy))
    return "\n".join(out) + "\n"

def sym(cell, left, right, top, bottom):
    n = max(len(left), len(right))
    h = max(80, 20 * n + 20)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    out += ["L 4 -80 -%d 80 -%d {}" % (h, h), "L 4 80 -%d 80 %d {}" % (h, h),
            "L 4 80 %d -80 %d {}" % (h, h), "L 4 -80 %d -80 -%d {}" % (h, h)]
    pins, texts = [], []
    def place(names, side):
        for i, (p, d) in enumerate(names):
            y = -10 * (len(names) - 1) + 20 * i
            if side == "L":
                out.append("L 4 -100 %d -80 %d {}" % (y, y))
                pins.append((p, "B 5 -102.5 %.1f -97.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, d)))
                texts.append("T {%s} -75 %d 0 0 0.15 0.15 {}" % (p, y - 6))
            else:
                out.append("L 4 80 %d 100 %d {}" % (y, y))
                pins.append((p, "B 5 97.5 %.1f 102.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, d)))
                texts.append("T {%s} 75 %d 0 1 0.15 0.15 {}" % (p, y - 6))
    place(left, "L")
    place(right, "R")
    for (p, d), yy in ((top, -h), (bottom, h)):
        out.append("L 4 0 %d 0 %d {}" % (yy - 20 if yy < 0 else yy, yy if yy < 0 else yy + 20))
        yp = yy - 20 if yy < 0 else yy + 20
        pins.append((p, "B 5 -2.5 %.1f 2.5 %.1f {name=%s dir=%s}" % (yp - 2.5, yp + 2.5, p, d)))
        texts.append("T {%s} 4 %d 0 0 0.15 0.15 {}" % (p, yy + 4 if yy < 0 else yy - 16))
    return out, pins, texts

def write_sym(path, cell, order, left, right, top, bottom):
    out, pins, texts = sym(cell, left, right, top, bottom)
    byname = dict(pins)
    for p in order:
        out.append(byname[p])
    out.append("T {@symname} -40 -20 0 0 0.25 0.25 {}")
    out.append("T {@name} 85 -%d 0 0 0.2 0.2 {}" % (max(80, 20 * max(len(left), len(right)) + 20) - 5))
    out += texts
    open(path, "w").write("\n".join(out) + "\n")

X = "xschem/"


def write_cell(cell, title, ports, dev, notes, left, right):
    """Write a cell's schematic and its symbol, with vdd on top and vss below."""
    open(X + cell + ".sch", "w").write(sch(title, ports, dev, notes))
    write_sym(X + cell + ".sym", cell, [p for p, _ in ports], left, right, ("vdd", "inout"), ("vss", "inout"))


# transconductor
ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("cmc", "in"),
         ("vbn", "in"), ("vbp", "in"), ("vdd", "inout"), ("vss", "inout")]
N, P, R = "nmos", "pmos", "rppd"
dev = [
 ("MF1", P, 0, -200, dict(D="outn", G="vbp", S="vdd", B="vdd"), dict(w="81.6u", l="2u", ng=17),
  "Fixed load, 3.4 vbp references: 3/4 of the tail, plus the tails' higher Vds and the cross-coupled pair. Vdsat 0.22 V at ff, 164 um2 for offset"),
 ("MC1", P, 0, -80, dict(D="outn", G="cmc", S="vdd", B="vdd"), dict(w="12u", l="1u", ng=2),
  "Controlled load, half a cmfb diode, 1/4 of the load. L 1 um keeps the cmc pole near 100 MHz"),
 ("MF2", P, 700, -200, dict(D="outp", G="vbp", S="vdd", B="vdd"), dict(w="81.6u", l="2u", ng=17), ""),
 ("MC2", P, 700, -80, dict(D="outp", G="cmc", S="vdd", B="vdd"), dict(w="12u", l="1u", ng=2), ""),
 ("M1", N, 0, 60, dict(D="outn", G="inp", S="sp", B="vss"), dict(w="30u", l="0.5u", ng=8),
  "Input pair, gm 1.0 mS at 59 uA (gm/Id 18). 15 um2 for offset, L 0.5 um for the parasitic C"),
 ("M2", N, 700, 60, dict(D="outp", G="inn", S="sn", B="vss"), dict(w="30u", l="0.5u", ng=8), ""),
 ("RS", R, 350, 100, dict(P="sp", M="sn", B="vss"), dict(w="1u", l="32u"),
  "R_s 8.3 kOhm: T = gm R_s / 2 = 4.3, G = 195 uS at tt"),
 ("MT1", N, 0, 200, dict(D="sp", G="vbn", S="vss", B="vss"), dict(w="100u", l="2u", ng=20),
  "Tail, 4 bias references. W/L 50 for Vdsat 0.13 V, 200 um2 for offset"),
 ("MT2", N, 700, 200, dict(D="sn", G="vbn", S="vss", B="vss"), dict(w="100u", l="2u", ng=20), ""),
 ("MX1", N, 0, 340, dict(D="outp", G="outn", S="sx", B="vss"), dict(w="0.8u", l="2u", ng=1),
  "Cross-coupled pair, a negative conductance that cancels most of the output conductance, so the integrator gain is 44 or more in magnitude"),
 ("MX2", N, 700, 340, dict(D="outn", G="outp", S="sx", B="vss"), dict(w="0.8u", l="2u", ng=1), ""),
 ("MXT", N, 350, 460, dict(D="sx", G="vbn", S="vss", B="vss"), dict(w="5u", l="2u", ng=1),
  "2.8 uA at tt, 1.6 uA at slow. It mirrors vbn in weak inversion from a wider finger, so it does not keep the 8.4/25 ratio. The narrow pair sits in moderate inversion and stays linear for 200 mVpp, where a wide weak-inversion pair gave HD3 of -39.6 dBc"),
]
notes = [(-400, 520, "Source-degenerated transconductor. v(outp)-v(outn) rises with v(inp)-v(inn)"),
         (-400, 550, "Tails and fixed loads take their density from the bias cell, the controlled loads theirs from the cmfb diode")]
write_cell("transconductor", "Transconductor", ports, dev, notes,
           [("inp", "in"), ("inn", "in"), ("cmc", "in"), ("vbn", "in"), ("vbp", "in")],
           [("outp", "out"), ("outn", "out")])

# cmfb
ports = [("outp", "in"), ("outn", "in"), ("vcm", "in"), ("cmc", "out"), ("vbn", "in"), ("vdd", "inout"), ("vss", "inout")]
dev = [
 ("MPD", P, 0, -200, dict(D="da", G="da", S="vdd", B="vdd"), dict(w="24u", l="1u", ng=4),
  "Dummy diode, keeps both halves of each pair at the same Vds"),
 ("MPC", P, 700, -200, dict(D="cmc", G="cmc", S="vdd", B="vdd"), dict(w="24u", l="1u", ng=4),
  "cmc diode, twice a controlled load: the four controlled loads carry the 24 uA it carries"),
 ("MA1", N, 0, 0, dict(D="da", G="outp", S="ta", B="vss"), dict(w="7.5u", l="0.5u", ng=2),
  "Pairs at the input pair's density, so their tails sit at the main tails' Vds"),
 ("MA2", N, 250, 0, dict(D="cmc", G="vcm", S="ta", B="vss"), dict(w="7.5u", l="0.5u", ng=2), ""),
 ("MB1", N, 500, 0, dict(D="da", G="outn", S="tb", B="vss"), dict(w="7.5u", l="0.5u", ng=2), ""),
 ("MB2", N, 750, 0, dict(D="cmc", G="vcm", S="tb", B="vss"), dict(w="7.5u", l="0.5u", ng=2), ""),
 ("MTA", N, 100, 200, dict(D="ta", G="vbn", S="vss", B="vss"), dict(w="50u", l="2u", ng=10),
  "Two bias references each, 24.5 uA a pair at tt"),
 ("MTB", N, 600, 200, dict(D="tb", G="vbn", S="vss", B="vss"), dict(w="50u", l="2u", ng=10), ""),
]
notes = [(-400, 320, "Differential-difference amplifier. cmc rises with the output common mode"),
         (-400, 350, "At balance each pair splits evenly, and cmc sets each controlled load to half the diode current")]
write_cell("cmfb", "Common-mode feedback amplifier", ports, dev, notes,
           [("outp", "in"), ("outn", "in"), ("vcm", "in"), ("vbn", "in")],
           [("cmc", "out")])

# bias
ports = [("vbn", "out"), ("vbp", "out"), ("vdd", "inout"), ("vss", "inout")]
dev = [
 ("MPA", P, 0, -200, dict(D="vbn", G="vbp", S="vdd", B="vdd"), dict(w="24u", l="2u", ng=5),
  "Mirror, 48 um2 for matching"),
 ("MPB", P, 400, -200, dict(D="vbp", G="vbp", S="vdd", B="vdd"), dict(w="24u", l="2u", ng=5),
  "vbp reference at the loads' density (L 2 um)"),
 ("MN1", N, 0, 0, dict(D="vbn", G="vbn", S="vss", B="vss"), dict(w="25u", l="2u", ng=5),
  "vbn reference, a quarter tail at the tails' density, 50 um2 for matching"),
 ("MN2", N, 400, 0, dict(D="vbp", G="vbn", S="rb", B="vss"), dict(w="100u", l="2u", ng=20),
  "K = 4"),
 ("RB", R, 420, 150, dict(P="rb", M="vss", B="vss"), dict(w="1u", l="19u"),
  "5.0 kOhm sets 13.9 uA a branch at tt"),
 ("MS1", P, 900, -200, dict(D="st", G="vss", S="vdd", B="vdd"), dict(w="0.15u", l="20u", ng=1),
  "Start-up pull-up, well under 1 uA"),
 ("MS2", N, 900, 0, dict(D="st", G="vbn", S="vss", B="vss"), dict(w="10u", l="2u", ng=2),
  "Pulls st low once vbn is up, so MS3 turns off"),
 ("MS3", N, 900, 150, dict(D="vbp", G="st", S="vbn", B="vss"), dict(w="1u", l="1u", ng=1),
  "Start-up kick from vbp into vbn"),
]
notes = [(-400, 300, "Constant-gm reference. The start-up branch acts only while vbn is low")]
write_cell("bias", "Constant-gm bias", ports, dev, notes,
           [], [("vbn", "out"), ("vbp", "out")])
