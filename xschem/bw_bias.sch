v {xschem version=3.4.5 file_version=1.2
* ==========================================================================
* bw_bias.sch          beta-multiplier bias and trim reference
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/bw_bias.py. Edit the device table there, not here.} -200 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 60 0 0 {name=p3 lab=IBLNA}
C {opin.sym} -200 90 0 0 {name=p4 lab=IBDET}
C {opin.sym} -200 120 0 0 {name=p5 lab=IBBB}
C {opin.sym} -200 150 0 0 {name=p6 lab=IBCMP}
C {opin.sym} -200 180 0 0 {name=p7 lab=ITRIM}
C {opin.sym} -200 210 0 0 {name=p8 lab=BIASOK}
T {Beta multiplier} 0 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit, strong inversion at 1 uA} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2A
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=degeneration}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {K = 4, one unit each} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2B
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=degeneration}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2C
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=degeneration}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2D
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=degeneration}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 lab=degeneration}
C {lab_pin.sym} 1300 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=VSS}
T {150 kohm unit, gm = 1/R} 1280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M3
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 30 0 1 {name=l24 lab=nbias}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l27 lab=VDDA}
T {unit PMOS, 1 uA} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M4
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 30 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1840 0 0 1 {name=l31 lab=VDDA}
T {unit PMOS diode} 1800 50 0 0 0.2 0.2 {}
T {Bias outputs} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5
W=20
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l32 lab=IBLNA}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=VDDA}
T {10 units, 10 uA} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=M6
W=8
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 290 0 1 {name=l36 lab=IBDET}
C {lab_pin.sym} 240 260 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 280 260 0 1 {name=l39 lab=VDDA}
T {4 units, 4 uA, follower output resistance well under the baseband input resistors} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M7
W=20
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 290 0 1 {name=l40 lab=IBBB}
C {lab_pin.sym} 500 260 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 540 260 0 1 {name=l43 lab=VDDA}
T {10 units, 10 uA} 500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=M8
W=10
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 290 0 1 {name=l44 lab=IBCMP}
C {lab_pin.sym} 760 260 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 800 260 0 1 {name=l47 lab=VDDA}
T {5 units, 5 uA} 760 310 0 0 0.2 0.2 {}
C {capa.sym} 1040 260 0 0 {name=Cwpbias
m=1
value=30f}
C {lab_pin.sym} 1040 230 0 1 {name=l48 lab=pbias}
C {lab_pin.sym} 1040 290 0 1 {name=l49 lab=VSS}
T {wire load, estimate} 1020 310 0 0 0.2 0.2 {}
C {capa.sym} 1300 260 0 0 {name=Cwnbias
m=1
value=20f}
C {lab_pin.sym} 1300 230 0 1 {name=l50 lab=nbias}
C {lab_pin.sym} 1300 290 0 1 {name=l51 lab=VSS}
T {wire load, estimate} 1280 310 0 0 0.2 0.2 {}
C {capa.sym} 1560 260 0 0 {name=CwIBLNA
m=1
value=50f}
C {lab_pin.sym} 1560 230 0 1 {name=l52 lab=IBLNA}
C {lab_pin.sym} 1560 290 0 1 {name=l53 lab=VSS}
T {wire load, estimate} 1540 310 0 0 0.2 0.2 {}
C {capa.sym} 1820 260 0 0 {name=CwIBDET
m=1
value=50f}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=IBDET}
C {lab_pin.sym} 1820 290 0 1 {name=l55 lab=VSS}
T {wire load, estimate} 1800 310 0 0 0.2 0.2 {}
C {capa.sym} 2080 260 0 0 {name=CwIBBB
m=1
value=50f}
C {lab_pin.sym} 2080 230 0 1 {name=l56 lab=IBBB}
C {lab_pin.sym} 2080 290 0 1 {name=l57 lab=VSS}
T {wire load, estimate} 2060 310 0 0 0.2 0.2 {}
C {capa.sym} 2340 260 0 0 {name=CwIBCMP
m=1
value=50f}
C {lab_pin.sym} 2340 230 0 1 {name=l58 lab=IBCMP}
C {lab_pin.sym} 2340 290 0 1 {name=l59 lab=VSS}
T {wire load, estimate} 2320 310 0 0 0.2 0.2 {}
C {capa.sym} 2600 260 0 0 {name=CwITRIM
m=1
value=50f}
C {lab_pin.sym} 2600 230 0 1 {name=l60 lab=ITRIM}
C {lab_pin.sym} 2600 290 0 1 {name=l61 lab=VSS}
T {wire load, estimate} 2580 310 0 0 0.2 0.2 {}
T {Start-up} 0 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 1 {name=l62 lab=kick}
C {lab_pin.sym} -20 520 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 20 490 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l65 lab=VDDA}
T {weak pull-up, off once nbias is up} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=M10
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 490 0 1 {name=l66 lab=kick}
C {lab_pin.sym} 240 520 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 280 550 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 280 520 0 1 {name=l69 lab=VSS}
T {pulls kick low once started} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M11
W=0.5
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l70 lab=pbias}
C {lab_pin.sym} 500 520 0 0 {name=l71 lab=kick}
C {lab_pin.sym} 540 550 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 540 520 0 1 {name=l73 lab=VSS}
T {injector, long L limits overshoot} 500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 520 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 1 {name=l74 lab=kick}
C {lab_pin.sym} 780 550 0 1 {name=l75 lab=VDDA}
T {kick follows a fast VDDA step} 760 570 0 0 0.2 0.2 {}
T {Start detector} 0 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M12
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=unit}
C {lab_pin.sym} -20 780 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 20 810 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l79 lab=VSS}
T {copy of M1} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M13
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 810 0 1 {name=l80 lab=unit}
C {lab_pin.sym} 240 780 0 0 {name=l81 lab=unit}
C {lab_pin.sym} 280 750 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 280 780 0 1 {name=l83 lab=VDDA}
T {unit PMOS diode} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=M14
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 810 0 1 {name=l84 lab=sense}
C {lab_pin.sym} 500 780 0 0 {name=l85 lab=unit}
C {lab_pin.sym} 540 750 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 540 780 0 1 {name=l87 lab=VDDA}
T {2 units against the replica's 1, a margin for mismatch} 500 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=M15A
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 750 0 1 {name=l88 lab=sense}
C {lab_pin.sym} 760 780 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 800 810 0 1 {name=l90 lab=replica}
C {lab_pin.sym} 800 780 0 1 {name=l91 lab=VSS}
T {replica of M2A to M2D} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M15B
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l92 lab=sense}
C {lab_pin.sym} 1020 780 0 0 {name=l93 lab=nbias}
C {lab_pin.sym} 1060 810 0 1 {name=l94 lab=replica}
C {lab_pin.sym} 1060 780 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=M15C
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 750 0 1 {name=l96 lab=sense}
C {lab_pin.sym} 1280 780 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1320 810 0 1 {name=l98 lab=replica}
C {lab_pin.sym} 1320 780 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M15D
W=0.5
L=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 750 0 1 {name=l100 lab=sense}
C {lab_pin.sym} 1540 780 0 0 {name=l101 lab=nbias}
C {lab_pin.sym} 1580 810 0 1 {name=l102 lab=replica}
C {lab_pin.sym} 1580 780 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 780 0 0 {name=R2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1820 750 0 1 {name=l104 lab=replica}
C {lab_pin.sym} 1820 810 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1800 780 0 0 {name=l106 lab=VSS}
T {replica of R1} 1800 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=M16
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 750 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 2060 780 0 0 {name=l108 lab=kick}
C {lab_pin.sym} 2100 810 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2100 780 0 1 {name=l110 lab=VSS}
T {holds sense low while stuck} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 780 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 750 0 1 {name=l111 lab=unit}
C {lab_pin.sym} 2340 810 0 1 {name=l112 lab=VDDA}
T {keeps M14 off on a VDDA step} 2320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 780 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 750 0 1 {name=l113 lab=sense}
C {lab_pin.sym} 2600 810 0 1 {name=l114 lab=VSS}
T {BIASOK driver} 0 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M17
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l115 lab=sense_b}
C {lab_pin.sym} -20 1040 0 0 {name=l116 lab=sense}
C {lab_pin.sym} 20 1010 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l118 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M18
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 1010 0 1 {name=l119 lab=sense_b}
C {lab_pin.sym} 240 1040 0 0 {name=l120 lab=sense}
C {lab_pin.sym} 280 1070 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 280 1040 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M19
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 1070 0 1 {name=l123 lab=BIASOK}
C {lab_pin.sym} 500 1040 0 0 {name=l124 lab=sense_b}
C {lab_pin.sym} 540 1010 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 540 1040 0 1 {name=l126 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=M20
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1010 0 1 {name=l127 lab=BIASOK}
C {lab_pin.sym} 760 1040 0 0 {name=l128 lab=sense_b}
C {lab_pin.sym} 800 1070 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 800 1040 0 1 {name=l130 lab=VSS}
C {capa.sym} 1040 1040 0 0 {name=CwBIASOK
m=1
value=20f}
C {lab_pin.sym} 1040 1010 0 1 {name=l131 lab=BIASOK}
C {lab_pin.sym} 1040 1070 0 1 {name=l132 lab=VSS}
T {wire load, estimate} 1020 1090 0 0 0.2 0.2 {}
T {Trim unit reference} 0 1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M21
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 1 {name=l133 lab=tail}
C {lab_pin.sym} -20 1300 0 0 {name=l134 lab=pbias}
C {lab_pin.sym} 20 1270 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 20 1300 0 1 {name=l136 lab=VDDA}
T {1 uA tail} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1300 0 0 {name=M22
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 1330 0 1 {name=l137 lab=mirror}
C {lab_pin.sym} 240 1300 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 280 1270 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 280 1300 0 1 {name=l140 lab=VDDA}
T {large lvt pair, its offset adds to VT ln 8} 240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M23
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1330 0 1 {name=l141 lab=drive}
C {lab_pin.sym} 500 1300 0 0 {name=l142 lab=qa}
C {lab_pin.sym} 540 1270 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 540 1300 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=M24
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1270 0 1 {name=l145 lab=mirror}
C {lab_pin.sym} 760 1300 0 0 {name=l146 lab=mirror}
C {lab_pin.sym} 800 1330 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 800 1300 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M25
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1270 0 1 {name=l149 lab=drive}
C {lab_pin.sym} 1020 1300 0 0 {name=l150 lab=mirror}
C {lab_pin.sym} 1060 1330 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1060 1300 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1300 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l153 lab=drive}
C {lab_pin.sym} 1300 1330 0 1 {name=l154 lab=VDDA}
T {dominant pole of the loop} 1280 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=M26
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1330 0 1 {name=l155 lab=qa}
C {lab_pin.sym} 1540 1300 0 0 {name=l156 lab=drive}
C {lab_pin.sym} 1580 1270 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 1580 1300 0 1 {name=l158 lab=VDDA}
T {branch A, two long fingers for matching} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1300 0 0 {name=M28
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 1330 0 1 {name=l159 lab=qb}
C {lab_pin.sym} 1800 1300 0 0 {name=l160 lab=drive}
C {lab_pin.sym} 1840 1270 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 1840 1300 0 1 {name=l162 lab=VDDA}
T {branch B, matched to M26} 1800 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1300 0 0 {name=M27
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 1330 0 1 {name=l163 lab=ITRIM}
C {lab_pin.sym} 2060 1300 0 0 {name=l164 lab=drive}
C {lab_pin.sym} 2100 1270 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 2100 1300 0 1 {name=l166 lab=VDDA}
T {ITRIM, one finger of M26} 2060 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2340 1300 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 1330 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2320 1300 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 2360 1270 0 1 {name=l169 lab=qa}
T {one pnp} 2320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 1300 0 0 {name=R10
L=590
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 1270 0 1 {name=l170 lab=qa}
C {lab_pin.sym} 2600 1330 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2580 1300 0 0 {name=l172 lab=VSS}
T {CTAT share, VBE over R} 2580 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2860 1300 0 0 {name=R11
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2860 1270 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 2860 1330 0 1 {name=l174 lab=qe}
C {lab_pin.sym} 2840 1300 0 0 {name=l175 lab=VSS}
T {PTAT share, VT ln 8 over R} 2840 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 1300 0 0 {name=R12
L=590
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 1270 0 1 {name=l176 lab=qb}
C {lab_pin.sym} 3120 1330 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 3100 1300 0 0 {name=l178 lab=VSS}
T {matched to R10} 3100 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3380 1300 0 0 {name=Q2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 3400 1330 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 3360 1300 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 3400 1270 0 1 {name=l181 lab=qe}
T {eight pnp, separate draws} 3360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3640 1300 0 0 {name=Q3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 3660 1330 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 3620 1300 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3660 1270 0 1 {name=l184 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 3900 1300 0 0 {name=Q4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 3920 1330 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3880 1300 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 3920 1270 0 1 {name=l187 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 4160 1300 0 0 {name=Q5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 4180 1330 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 4140 1300 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 4180 1270 0 1 {name=l190 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 4420 1300 0 0 {name=Q6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 4440 1330 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 4400 1300 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 4440 1270 0 1 {name=l193 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 4680 1300 0 0 {name=Q7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 4700 1330 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 4660 1300 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 4700 1270 0 1 {name=l196 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 4940 1300 0 0 {name=Q8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 4960 1330 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 4920 1300 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 4960 1270 0 1 {name=l199 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 5200 1300 0 0 {name=Q9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {lab_pin.sym} 5220 1330 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 5180 1300 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 5220 1270 0 1 {name=l202 lab=qe}
C {sky130_fd_pr/pfet_01v8.sym} 5460 1300 0 0 {name=M29
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5480 1330 0 1 {name=l203 lab=qa}
C {lab_pin.sym} 5440 1300 0 0 {name=l204 lab=pbias}
C {lab_pin.sym} 5480 1270 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 5480 1300 0 1 {name=l206 lab=VDDA}
T {start-up leak into A, drives the loop out of zero current} 5440 1350 0 0 0.2 0.2 {}
