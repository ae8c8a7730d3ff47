v {xschem version=3.4.5 file_version=1.2
* ==========================================================================
* bw_pwr.sch           power headers, PD buffer and output clamps
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/bw_pwr.py. Edit the device table there, not here.} -200 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=PD}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VDDD}
C {ipin.sym} -200 150 0 0 {name=p6 lab=READYI}
C {ipin.sym} -200 180 0 0 {name=p7 lab=DOUTI}
C {ipin.sym} -200 210 0 0 {name=p8 lab=WAKEI}
C {opin.sym} -200 240 0 0 {name=p9 lab=READY}
C {opin.sym} -200 270 0 0 {name=p10 lab=DOUT}
C {opin.sym} -200 300 0 0 {name=p11 lab=WAKE}
T {Headers} 0 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=120
L=0.18
nf=24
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {L = 0.18 for leakage, 30 mV at 700 uA} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
W=16
L=0.18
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
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {logic header, 9 mV at 30 uA} 240 50 0 0 0.2 0.2 {}
C {capa.sym} 520 0 0 0 {name=Cwgate
m=1
value=20f}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=VSS}
T {wire load, estimate} 500 50 0 0 0.2 0.2 {}
T {Always-on PD buffer} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3
W=0.84
L=0.18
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
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=PD_b}
C {lab_pin.sym} -20 260 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M4
W=0.42
L=0.18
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
C {lab_pin.sym} 280 230 0 1 {name=l15 lab=PD_b}
C {lab_pin.sym} 240 260 0 0 {name=l16 lab=PD}
C {lab_pin.sym} 280 290 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 280 260 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M5
W=2
L=0.18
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
C {lab_pin.sym} 540 290 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 500 260 0 0 {name=l20 lab=PD_b}
C {lab_pin.sym} 540 230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 540 260 0 1 {name=l22 lab=VDD}
T {drives 0.3 pF of header gate} 500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=M6
W=1
L=0.18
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
C {lab_pin.sym} 800 230 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 760 260 0 0 {name=l24 lab=PD_b}
C {lab_pin.sym} 800 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l26 lab=VSS}
T {Output clamps} 0 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M7
W=0.84
L=0.18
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
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=ready_n}
C {lab_pin.sym} -20 520 0 0 {name=l28 lab=READYI}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l30 lab=VDD}
T {gated by PD_b, so a floating input draws nothing} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M8
W=0.84
L=0.18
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
C {lab_pin.sym} 280 550 0 1 {name=l31 lab=ready_n}
C {lab_pin.sym} 240 520 0 0 {name=l32 lab=PD_b}
C {lab_pin.sym} 280 490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 280 520 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M9
W=0.84
L=0.18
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
C {lab_pin.sym} 540 490 0 1 {name=l35 lab=ready_n}
C {lab_pin.sym} 500 520 0 0 {name=l36 lab=READYI}
C {lab_pin.sym} 540 550 0 1 {name=l37 lab=ready_stack}
C {lab_pin.sym} 540 520 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=M10
W=0.84
L=0.18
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
C {lab_pin.sym} 800 490 0 1 {name=l39 lab=ready_stack}
C {lab_pin.sym} 760 520 0 0 {name=l40 lab=PD_b}
C {lab_pin.sym} 800 550 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 800 520 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M11
W=4
L=0.18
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
C {lab_pin.sym} 1060 550 0 1 {name=l43 lab=READY}
C {lab_pin.sym} 1020 520 0 0 {name=l44 lab=ready_n}
C {lab_pin.sym} 1060 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l46 lab=VDD}
T {drives 1 pF of pad load} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=M12
W=2
L=0.18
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
C {lab_pin.sym} 1320 490 0 1 {name=l47 lab=READY}
C {lab_pin.sym} 1280 520 0 0 {name=l48 lab=ready_n}
C {lab_pin.sym} 1320 550 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 520 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M13
W=0.84
L=0.18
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
C {lab_pin.sym} 1580 550 0 1 {name=l51 lab=dout_n}
C {lab_pin.sym} 1540 520 0 0 {name=l52 lab=DOUTI}
C {lab_pin.sym} 1580 490 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 520 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 520 0 0 {name=M14
W=0.84
L=0.18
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
C {lab_pin.sym} 1840 550 0 1 {name=l55 lab=dout_n}
C {lab_pin.sym} 1800 520 0 0 {name=l56 lab=PD_b}
C {lab_pin.sym} 1840 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1840 520 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=M15
W=0.84
L=0.18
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
C {lab_pin.sym} 2100 490 0 1 {name=l59 lab=dout_n}
C {lab_pin.sym} 2060 520 0 0 {name=l60 lab=DOUTI}
C {lab_pin.sym} 2100 550 0 1 {name=l61 lab=dout_stack}
C {lab_pin.sym} 2100 520 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 520 0 0 {name=M16
W=0.84
L=0.18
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
C {lab_pin.sym} 2360 490 0 1 {name=l63 lab=dout_stack}
C {lab_pin.sym} 2320 520 0 0 {name=l64 lab=PD_b}
C {lab_pin.sym} 2360 550 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2360 520 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 520 0 0 {name=M17
W=4
L=0.18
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
C {lab_pin.sym} 2620 550 0 1 {name=l67 lab=DOUT}
C {lab_pin.sym} 2580 520 0 0 {name=l68 lab=dout_n}
C {lab_pin.sym} 2620 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2620 520 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 520 0 0 {name=M18
W=2
L=0.18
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
C {lab_pin.sym} 2880 490 0 1 {name=l71 lab=DOUT}
C {lab_pin.sym} 2840 520 0 0 {name=l72 lab=dout_n}
C {lab_pin.sym} 2880 550 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2880 520 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 520 0 0 {name=M19
W=0.84
L=0.18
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
C {lab_pin.sym} 3140 550 0 1 {name=l75 lab=wake_n}
C {lab_pin.sym} 3100 520 0 0 {name=l76 lab=WAKEI}
C {lab_pin.sym} 3140 490 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3140 520 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3380 520 0 0 {name=M20
W=0.84
L=0.18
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
C {lab_pin.sym} 3400 550 0 1 {name=l79 lab=wake_n}
C {lab_pin.sym} 3360 520 0 0 {name=l80 lab=PD_b}
C {lab_pin.sym} 3400 490 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3400 520 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 520 0 0 {name=M21
W=0.84
L=0.18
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
C {lab_pin.sym} 3660 490 0 1 {name=l83 lab=wake_n}
C {lab_pin.sym} 3620 520 0 0 {name=l84 lab=WAKEI}
C {lab_pin.sym} 3660 550 0 1 {name=l85 lab=wake_stack}
C {lab_pin.sym} 3660 520 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 520 0 0 {name=M22
W=0.84
L=0.18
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
C {lab_pin.sym} 3920 490 0 1 {name=l87 lab=wake_stack}
C {lab_pin.sym} 3880 520 0 0 {name=l88 lab=PD_b}
C {lab_pin.sym} 3920 550 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 3920 520 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4160 520 0 0 {name=M23
W=4
L=0.18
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
C {lab_pin.sym} 4180 550 0 1 {name=l91 lab=WAKE}
C {lab_pin.sym} 4140 520 0 0 {name=l92 lab=wake_n}
C {lab_pin.sym} 4180 490 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4180 520 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4420 520 0 0 {name=M24
W=2
L=0.18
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
C {lab_pin.sym} 4440 490 0 1 {name=l95 lab=WAKE}
C {lab_pin.sym} 4400 520 0 0 {name=l96 lab=wake_n}
C {lab_pin.sym} 4440 550 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4440 520 0 1 {name=l98 lab=VSS}
