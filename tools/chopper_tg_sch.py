#!/usr/bin/env python3
# =============================================================================
# chopper_tg_sch.py  types out the four switches of chopper_tg.sch
# =============================================================================
# The first switch is written out by hand below as a template; the other three
# are the same devices moved to their own column, renamed, and wired to their
# own input, output and phase. Run from the project root to rewrite the sheet.

import argparse
import pathlib
import re

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
chopper_tg.sch  bootstrapped chopper, typed out by tools/chopper_tg_sch.py
=====================================================} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -560 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=a}
C {ipin.sym} -560 -270 0 0 {name=p4 lab=b}
C {opin.sym} -560 -240 0 0 {name=p5 lab=ya}
C {opin.sym} -560 -210 0 0 {name=p6 lab=yb}
C {ipin.sym} -560 -180 0 0 {name=p7 lab=p1}
C {ipin.sym} -560 -150 0 0 {name=p8 lab=p1b}
C {ipin.sym} -560 -120 0 0 {name=p9 lab=p2}
C {ipin.sym} -560 -90 0 0 {name=p10 lab=p2b}
T {Bodies: every NMOS at VSS and MP at AVDD, so no deep n-well is
needed. MCH and MTR share an n-well on the top plate, because the top
plate rises to the input plus AVDD.} 0 -380 0 0 0.25 0.25 {}
T {The gate node floats at the input plus 0.93 AVDD while the phase is
high. A switch held on through reset droops by about 40 mV in 100 us
at ff_hot. After a long hold it keeps at least a plain gate drive, and
it is fully boosted again from its next off phase.} 0 -290 0 0 0.25 0.25 {}
"""

# -----------------------------------------------------------------------------
# One switch
# -----------------------------------------------------------------------------
# X* are x coordinates relative to the switch column, K is the switch number,
# IN, OUT, P and PB its nets, and C_* the size comments of the first switch.

TEMPLATE = """T {switch K : IN to OUT, phase P} XA -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} XA 0 0 0 {name=MNK L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XB -30 0 1 {name=lK01 lab=OUT}
C {lab_pin.sym} XZ 0 0 0 {name=lK02 lab=gateK}
C {lab_pin.sym} XB 30 0 1 {name=lK03 lab=IN}
C {lab_pin.sym} XB 0 0 1 {name=lK04 lab=VSS}
T {C_MN} XT 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} XC 0 0 0 {name=MPK L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} XD -30 0 1 {name=lK05 lab=IN}
C {lab_pin.sym} XY 0 0 0 {name=lK06 lab=PB}
C {lab_pin.sym} XD 30 0 1 {name=lK07 lab=OUT}
C {lab_pin.sym} XD 0 0 1 {name=lK08 lab=AVDD}
T {C_MP} XU 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} XE 0 0 0 {name=CBK model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} XE -30 0 1 {name=lK09 lab=topK}
C {lab_pin.sym} XE 30 0 1 {name=lK10 lab=bottomK}
T {C_CB} XV 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} XF 0 0 0 {name=MCHK L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} XG -30 0 1 {name=lK11 lab=AVDD}
C {lab_pin.sym} XW 0 0 0 {name=lK12 lab=gateK}
C {lab_pin.sym} XG 30 0 1 {name=lK13 lab=topK}
C {lab_pin.sym} XG 0 0 1 {name=lK14 lab=topK}
T {C_MCH} XS 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} XA 400 0 0 {name=MTRK L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} XB 370 0 1 {name=lK15 lab=topK}
C {lab_pin.sym} XZ 400 0 0 {name=lK16 lab=pgateK}
C {lab_pin.sym} XB 430 0 1 {name=lK17 lab=gateK}
C {lab_pin.sym} XB 400 0 1 {name=lK18 lab=topK}
T {C_MTR} XT 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XC 400 0 0 {name=MBIK L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XD 370 0 1 {name=lK19 lab=bottomK}
C {lab_pin.sym} XY 400 0 0 {name=lK20 lab=gateK}
C {lab_pin.sym} XD 430 0 1 {name=lK21 lab=IN}
C {lab_pin.sym} XD 400 0 1 {name=lK22 lab=VSS}
T {C_MBI} XU 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XE 400 0 0 {name=MPGK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XH 370 0 1 {name=lK23 lab=pgateK}
C {lab_pin.sym} XX 400 0 0 {name=lK24 lab=gateK}
C {lab_pin.sym} XH 430 0 1 {name=lK25 lab=bottomK}
C {lab_pin.sym} XH 400 0 1 {name=lK26 lab=VSS}
T {C_MPG} XV 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XF 400 0 0 {name=MPEK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XG 370 0 1 {name=lK27 lab=pgateK}
C {lab_pin.sym} XW 400 0 0 {name=lK28 lab=P}
C {lab_pin.sym} XG 430 0 1 {name=lK29 lab=bottomK}
C {lab_pin.sym} XG 400 0 1 {name=lK30 lab=VSS}
T {C_MPE} XS 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} XA 800 0 0 {name=MPUK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} XB 770 0 1 {name=lK31 lab=AVDD}
C {lab_pin.sym} XZ 800 0 0 {name=lK32 lab=P}
C {lab_pin.sym} XB 830 0 1 {name=lK33 lab=pgateK}
C {lab_pin.sym} XB 800 0 1 {name=lK34 lab=AVDD}
T {C_MPU} XT 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XC 800 0 0 {name=MBDK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XD 770 0 1 {name=lK35 lab=bottomK}
C {lab_pin.sym} XY 800 0 0 {name=lK36 lab=PB}
C {lab_pin.sym} XD 830 0 1 {name=lK37 lab=VSS}
C {lab_pin.sym} XD 800 0 1 {name=lK38 lab=VSS}
T {C_MBD} XU 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XE 800 0 0 {name=MGCK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XH 770 0 1 {name=lK39 lab=cascodeK}
C {lab_pin.sym} XX 800 0 0 {name=lK40 lab=AVDD}
C {lab_pin.sym} XH 830 0 1 {name=lK41 lab=stackK}
C {lab_pin.sym} XH 800 0 1 {name=lK42 lab=VSS}
T {C_MGC} XV 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XF 800 0 0 {name=MGDK L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XG 770 0 1 {name=lK43 lab=stackK}
C {lab_pin.sym} XW 800 0 0 {name=lK44 lab=PB}
C {lab_pin.sym} XG 830 0 1 {name=lK45 lab=VSS}
C {lab_pin.sym} XG 800 0 1 {name=lK46 lab=VSS}
T {C_MGD} XS 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} XA 1200 0 0 {name=MGUK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} XB 1170 0 1 {name=lK47 lab=gateK}
C {lab_pin.sym} XZ 1200 0 0 {name=lK48 lab=topK}
C {lab_pin.sym} XB 1230 0 1 {name=lK49 lab=cascodeK}
C {lab_pin.sym} XB 1200 0 1 {name=lK50 lab=VSS}
T {C_MGU} XT 1250 0 0 0.2 0.2 {}
"""

COMMENTS = {
    "C_MN": "W=2: 0.77 kOhm worst (ss_hot),\nbody at VSS, Vgs held at 0.93 AVDD",
    "C_MP": "width of MN1 so that clock\nfeedthrough partly cancels",
    "C_CB": "8 x 8 um, 133 fF: the drawn gate\nwiring takes 10 fF of the boost",
    "C_MCH": "hvt, L=1: leaks little off the\ntop plate in a 100 us hold",
    "C_MTR": "hvt W=0.84: gate rises in ns,\nno leak from top plate when off",
    "C_MBI": "W=0.84: bottom plate follows\nthe input within the rise",
    "C_MPG": "minimum: holds MTR1 gate\nat the bottom plate",
    "C_MPE": "minimum: starts MTR1",
    "C_MPU": "minimum hvt: parks MTR1 off",
    "C_MBD": "minimum: empties bottom plate",
    "C_MGC": "minimum: lower cascode, keeps\nMGD1 below AVDD",
    "C_MGD": "L=0.5: low gate leakage\nwhile held on",
    "C_MGU": "upper cascode, gate on the top\nplate: MGC1 sees at most the input",
}

OFFSETS = {"XA": 0, "XB": 20, "XZ": -20, "XT": -60,
           "XC": 400, "XD": 420, "XY": 380, "XU": 340,
           "XE": 800, "XH": 820, "XX": 780, "XV": 740,
           "XF": 1200, "XG": 1220, "XW": 1180, "XS": 1140}

SWITCHES = [(1, 0, "a", "ya", "p1", "p1b"),
            (2, 1800, "b", "yb", "p1", "p1b"),
            (3, 3600, "a", "yb", "p2", "p2b"),
            (4, 5400, "b", "ya", "p2", "p2b")]


def switch(number, column, source, target, phase, phase_bar):
    text = TEMPLATE
    for key, offset in OFFSETS.items():
        text = text.replace(key, str(column + offset))
    text = text.replace("lab=PB}", f"lab={phase_bar}}}").replace("lab=P}", f"lab={phase}}}")
    text = text.replace("lab=IN}", f"lab={source}}}").replace("lab=OUT}", f"lab={target}}}")
    text = text.replace("switch K :", f"switch {number}:")
    text = text.replace("phase P}", f"phase {phase[1:]}}}")
    text = text.replace(": IN to OUT", f": {source} to {target}")
    text = re.sub(r"([a-zA-Z])K([ }0-9])", rf"\g<1>{number}\2", text)
    for key, comment in COMMENTS.items():
        device = key[2:]
        note = comment if number == 1 else f"as {device}1, matched"
        text = text.replace("{" + key + "}", "{" + note + "}")
    return text


def main():
    parser = argparse.ArgumentParser(description="type out chopper_tg.sch")
    parser.add_argument("--output", default="xschem/chopper_tg.sch")
    args = parser.parse_args()
    sheet = HEADER + "".join(switch(*item) for item in SWITCHES)
    pathlib.Path(args.output).write_text(sheet)


if __name__ == "__main__":
    main()
