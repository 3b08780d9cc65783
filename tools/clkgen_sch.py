#!/usr/bin/env python3
# =============================================================================
# clkgen_sch.py  types out the gates of clkgen.sch
# =============================================================================
# Every gate is a static CMOS inverter, NAND2 or NOR2 at minimum or driver
# size, so the sheet is typed out here from the list of gates below. Run from
# the project root to rewrite the sheet.

import argparse
import pathlib

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
clkgen.sch  clock phases and reset release, typed out by tools/clkgen_sch.py
=====================================================} -200 -900 0 0 0.4 0.4 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=chop_en}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=rst}
C {opin.sym} -600 -550 0 0 {name=p6 lab=ip1}
C {opin.sym} -600 -520 0 0 {name=p7 lab=ip1b}
C {opin.sym} -600 -490 0 0 {name=p8 lab=ip2}
C {opin.sym} -600 -460 0 0 {name=p9 lab=ip2b}
C {opin.sym} -600 -430 0 0 {name=p10 lab=fp1}
C {opin.sym} -600 -400 0 0 {name=p11 lab=fp1b}
C {opin.sym} -600 -370 0 0 {name=p12 lab=fp2}
C {opin.sym} -600 -340 0 0 {name=p13 lab=fp2b}
C {opin.sym} -600 -310 0 0 {name=p14 lab=c1}
C {opin.sym} -600 -280 0 0 {name=p15 lab=c1b}
C {opin.sym} -600 -250 0 0 {name=p16 lab=c2}
C {opin.sym} -600 -220 0 0 {name=p17 lab=c2b}
C {opin.sym} -600 -190 0 0 {name=p18 lab=rstv}
C {opin.sym} -600 -160 0 0 {name=p19 lab=rstvb}
C {opin.sym} -600 -130 0 0 {name=p20 lab=rstf}
C {opin.sym} -600 -100 0 0 {name=p21 lab=rstfb}
T {Logic is NMOS W=0.42 and hvt PMOS W=0.84, L=0.15, unless marked. A pfet_01v8
leaks about 3.7 nA off at ff_hot against 25 pA for the hvt device, so no
standard PMOS is used. Avoid hvt W=0.42 L=0.5, which fails the ss model check.} 0 -720 0 0 0.25 0.25 {}
T {chop_en gates clk at MP3B, so no node toggles while chop_en is low. The
rst_hold latch clears only when ph1 is high and rst_b_dly has risen, so rstf
falls at least one delay stage after rstv even if rst is late on its edge.} 0 -600 0 0 0.25 0.25 {}
"""

AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
label_count = [0]

def lab(x, y, net, right=True):
    label_count[0] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count[0]} lab={net}}}\n"

def nfet(name, x, y, d, g, s, b, w, l):
    return (f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1\n{AD} model=nfet_01v8 spiceprefix=X}}\n"
            + lab(x + 20, y - 30, d) + lab(x - 20, y, g, False) + lab(x + 20, y + 30, s) + lab(x + 20, y, b))

def pfet(name, x, y, d, g, s, b, w, l):
    return (f"C {{sky130_fd_pr/pfet_01v8_hvt.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1\n{AD} model=pfet_01v8_hvt spiceprefix=X}}\n"
            + lab(x + 20, y - 30, s) + lab(x - 20, y, g, False) + lab(x + 20, y + 30, d) + lab(x + 20, y, b))

def text(x, y, t):
    return f"T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}\n"

def inv(g, x, y, a, out, note, wn=0.42, ln=0.15, wp=0.84, lp=0.15):
    return (text(x - 60, y - 200, note)
            + pfet(f"MP{g}", x, y - 80, out, a, "AVDD", "AVDD", wp, lp)
            + nfet(f"MN{g}", x, y + 80, out, a, "VSS", "VSS", wn, ln))

def nand2(g, x, y, a, b, out, note):
    mid = f"stack{g}"
    return (text(x - 60, y - 200, note)
            + pfet(f"MP{g}A", x, y - 80, out, a, "AVDD", "AVDD", 0.84, 0.15)
            + pfet(f"MP{g}B", x + 200, y - 80, out, b, "AVDD", "AVDD", 0.84, 0.15)
            + nfet(f"MN{g}A", x, y + 80, out, a, mid, "VSS", 0.84, 0.15)
            + nfet(f"MN{g}B", x + 200, y + 80, mid, b, "VSS", "VSS", 0.84, 0.15))

def nor2(g, x, y, a, b, out, note, lpa=0.15):
    mid = f"stack{g}"
    return (text(x - 60, y - 200, note)
            + pfet(f"MP{g}A", x, y - 80, out, a, mid, "AVDD", 1.68, lpa)
            + pfet(f"MP{g}B", x + 200, y - 80, mid, b, "AVDD", "AVDD", 1.68, 0.15)
            + nfet(f"MN{g}A", x, y + 80, out, a, "VSS", "VSS", 0.42, 0.15)
            + nfet(f"MN{g}B", x + 200, y + 80, out, b, "VSS", "VSS", 0.42, 0.15))

def cap(name, x, y, top, note):
    return (text(x - 60, y - 120, note)
            + f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}}\n"
            + lab(x, y - 30, top) + lab(x, y + 30, "VSS"))

def row_title(y, t):
    return f"T {{{t}}} -200 {y - 330} 0 0 0.3 0.3 {{}}\n"

DRIVE = dict(wn=0.84, wp=1.68)
out = []
P = 450   # gate pitch

# row 0: inputs
y = 0
out.append(row_title(y, "Inputs and clock gate"))
out.append(inv(1, 0, y, "chop_en", "enb", "L=1 hvt PMOS: DVDD-level input", lp=1))
out.append(inv(2, P, y, "enb", "en", "minimum"))
out.append(nor2(3, 2 * P, y, "clk", "enb", "clk_gb", "clock gate, L=1 on the clk PMOS", lpa=1))
out.append(inv(4, 4 * P, y, "clk_gb", "clk_g", "minimum"))
out.append(inv(5, 5 * P, y, "rst", "rst_b", "L=1 hvt PMOS: DVDD-level input", lp=1))

# row 1: non-overlapping phases
y = 700
out.append(row_title(y, "Non-overlapping phases"))
out.append(nor2(6, 0, y, "clk_gb", "ph2_dly", "ph1", "series PMOS 2x"))
out.append(nor2(7, 2 * P, y, "clk_g", "ph1_dly", "ph2", "series PMOS 2x"))
NONOVERLAP_L = 3


def delay_stage(g0, x, y, node, cap_name):
    """Four inverters and a delay load from node to node_dly."""
    parts = [inv(g0, x, y, node, f"{node}_x", "minimum")]
    x += P
    parts.append(inv(g0 + 1, x, y, f"{node}_x", f"{node}_slow",
                     f"L={NONOVERLAP_L} NMOS sets the non-overlap",
                     ln=NONOVERLAP_L, wp=0.42, lp=2))
    x += P
    parts.append(cap(cap_name, x, y, f"{node}_slow", "delay load"))
    x += P - 150
    parts.append(inv(g0 + 2, x, y, f"{node}_slow", f"{node}_y",
                     "L=1: less crowbar on slow edge", ln=1, lp=1))
    x += P
    parts.append(inv(g0 + 3, x, y, f"{node}_y", f"{node}_dly", "minimum"))
    x += P
    return parts, x


x = 4 * P
for phase, g0 in ((1, 8), (2, 12)):
    parts, x = delay_stage(g0, x, y, f"ph{phase}", f"CD{phase}")
    out.extend(parts)

# row 1b: phases of the feedback chopper
# The feedback chopper breaks only once the input chopper has made on the new
# phase (ipN high), so that the plates of Cin and Cf never float together.
# Gating ipN with phN keeps the pair's inputs from both going high in reset,
# where ip1 and ip2 are both on.
y = 7000
out.append(row_title(y, "Feedback chopper phases, after the input chopper makes"))
out.append(nand2(79, 0, y, "ph1", "ip1", "made1_b", "minimum, series NMOS 2x"))
out.append(inv(80, 2 * P, y, "made1_b", "made1", "minimum"))
out.append(nand2(81, 3 * P, y, "ph2", "ip2", "made2_b", "minimum, series NMOS 2x"))
out.append(inv(82, 5 * P, y, "made2_b", "made2", "minimum"))
out.append(nor2(83, 6 * P, y, "made2", "fph2_dly", "fph1", "series PMOS 2x"))
out.append(nor2(84, 8 * P, y, "made1", "fph1_dly", "fph2", "series PMOS 2x"))
x = 10 * P
for phase, g0 in ((1, 85), (2, 89)):
    parts, x = delay_stage(g0, x, y, f"fph{phase}", f"CD{phase + 3}")
    out.extend(parts)

# row 2: overlapping internal phases
y = 1400
out.append(row_title(y, "Overlapping phases of stage 1"))
out.append(nor2(16, 0, y, "clk_g", "c2b_dly", "c1b_int", "series PMOS 2x"))
out.append(nor2(17, 2 * P, y, "clk_gb", "c1b_dly", "c2b_int", "series PMOS 2x"))
x = 4 * P
for phase, g0 in ((1, 18), (2, 20)):
    out.append(inv(g0, x, y, f"c{phase}b_int", f"c{phase}b_x", "L=0.5 sets the overlap", ln=0.5, lp=0.5)); x += P
    out.append(inv(g0 + 1, x, y, f"c{phase}b_x", f"c{phase}b_dly", "L=0.5 sets the overlap", ln=0.5, lp=0.5)); x += P

# row 3: reset release
y = 2100
out.append(row_title(y, "Reset release"))
out.append(inv(22, 0, y, "rst_b", "rstv", "driver", **DRIVE))
out.append(inv(23, P, y, "rstv", "rstvb", "driver", **DRIVE))
out.append(inv(49, 2 * P, y, "rst_b", "rst_slow",
               "L=10 NMOS delays the release", ln=10, wp=0.42, lp=2))
out.append(cap("CD3", 3 * P, y, "rst_slow", "delay load"))
out.append(inv(50, 4 * P - 150, y, "rst_slow", "rst_b_dly",
               "L=1: less crowbar on slow edge", ln=1, lp=1))
out.append(nand2(24, 5 * P - 150, y, "ph1", "rst_b_dly", "release_b", "minimum, series NMOS 2x"))
out.append(nand2(25, 7 * P - 150, y, "rst_b", "rst_latch", "rst_hold", "minimum, series NMOS 2x"))
out.append(nand2(26, 9 * P - 150, y, "rst_hold", "release_b", "rst_latch", "minimum, series NMOS 2x"))
out.append(inv(27, 11 * P - 150, y, "rst_hold", "rst_hold_b", "minimum"))
out.append(inv(28, 12 * P - 150, y, "rst_hold_b", "rstf", "driver", **DRIVE))
out.append(inv(29, 13 * P - 150, y, "rstf", "rstfb", "driver", **DRIVE))
out.append(inv(30, 14 * P - 150, y, "rstfb", "rstf_dly", "minimum"))

# row 4: chopper phase gating
y = 2800
out.append(row_title(y, "Chopper phase gating"))
out.append(nand2(31, 0, y, "en", "ph1", "run1_b", "minimum, series NMOS 2x"))
out.append(nand2(32, 2 * P, y, "en", "ph2", "run2_b", "minimum, series NMOS 2x"))
out.append(nand2(33, 4 * P, y, "rst_hold_b", "run1_b", "ip1_int", "minimum, series NMOS 2x"))
out.append(nand2(34, 6 * P, y, "rst_hold_b", "run2_b", "ip2_int", "minimum, series NMOS 2x"))
out.append(nand2(93, 8 * P, y, "en", "fph1", "frun1_b", "minimum, series NMOS 2x"))
out.append(nand2(94, 10 * P, y, "en", "fph2", "frun2_b", "minimum, series NMOS 2x"))
out.append(nor2(35, 12 * P, y, "rstf_dly", "frun1_b", "fp1_int", "series PMOS 2x"))
out.append(nor2(36, 14 * P, y, "rstf_dly", "frun2_b", "fp2_int", "series PMOS 2x"))

# rows 5 to 8: ordered drivers of the bootstrapped choppers
# The complement px_b must fall before px rises and rise only after px has
# fallen. Otherwise the bottom-plate discharge device of chopper_tg is still
# on as the boost starts, and its threshold mismatch sets the charge that each
# edge leaves on the Cin plates.
g = 51
for row, phase in enumerate(("ip1", "ip2", "fp1", "fp2")):
    y = 3500 + 700 * row
    out.append(row_title(y, f"Ordered drivers of {phase} and {phase}b"))
    source = f"{phase}_int"
    x = 0
    out.append(inv(g, x, y, source, f"{phase}_off", "minimum")); x += P
    out.append(nor2(g + 1, x, y, source, phase, f"{phase}b_pre", "complement waits for the phase to fall")); x += 2 * P
    out.append(inv(g + 2, x, y, f"{phase}b_pre", f"{phase}b_x", "minimum")); x += P
    out.append(inv(g + 3, x, y, f"{phase}b_x", f"{phase}b", "driver", **DRIVE)); x += P
    out.append(nor2(g + 4, x, y, f"{phase}_off", f"{phase}b", f"{phase}_pre", "phase waits for the complement to fall")); x += 2 * P
    out.append(inv(g + 5, x, y, f"{phase}_pre", f"{phase}_x", "minimum")); x += P
    out.append(inv(g + 6, x, y, f"{phase}_x", phase, "driver", **DRIVE)); x += P
    g += 7

# row 9: drivers of the stage 1 choppers
y = 6300
out.append(row_title(y, "Output drivers of stage 1"))
pairs = [("c1b_int", "c1", "c1b"), ("c2b_int", "c2", "c2b")]
g = 45
x = 0
for source, first, second in pairs:
    out.append(inv(g, x, y, source, first, "driver", **DRIVE)); x += P
    out.append(inv(g + 1, x, y, first, second, "driver", **DRIVE)); x += P
    g += 2


def main():
    parser = argparse.ArgumentParser(description="type out clkgen.sch")
    parser.add_argument("--output", default="xschem/clkgen.sch")
    args = parser.parse_args()
    pathlib.Path(args.output).write_text(HEADER + "".join(out))


if __name__ == "__main__":
    main()
