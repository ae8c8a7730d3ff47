v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_pwr.sch           power headers, PD buffer and output clamps
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -400 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} 900 -430 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 900 -230 0 0 {name=p5 lab=VDDD}
C {devices/ipin.sym} 60 0 0 0 {name=p6 lab=READYI}
C {devices/ipin.sym} 60 350 0 0 {name=p7 lab=DOUTI}
C {devices/ipin.sym} 60 700 0 0 {name=p8 lab=WAKEI}
C {devices/opin.sym} 760 -20 0 0 {name=p9 lab=READY}
C {devices/opin.sym} 760 330 0 0 {name=p10 lab=DOUT}
C {devices/opin.sym} 760 680 0 0 {name=p11 lab=WAKE}
C {devices/opin.sym} 1200 -400 0 0 {name=p12 lab=PDBIAS}

T {Headers} 660 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -460 0 0 {name=M1
L=0.18
W=120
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
C {devices/lab_pin.sym} 760 -490 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 760 -460 0 1 {name=l2 lab=VDD}
T {L = 0.18 for leakage, 30 mV at 700 uA} 800 -540 0 0 0.2 0.2 {}
N 760 -430 900 -430 {lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 740 -260 0 0 {name=M2
L=0.18
W=16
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
C {devices/lab_pin.sym} 760 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 760 -260 0 1 {name=l4 lab=VDD}
T {logic header, 9 mV at 30 uA} 800 -340 0 0 0.2 0.2 {}
N 760 -230 900 -230 {lab=VDDD}
N 420 -400 500 -400 {lab=gate}
N 500 -400 580 -400 {lab=gate}
C {devices/lab_wire.sym} 500 -400 0 0 {name=l5 lab=gate}
N 580 -400 680 -400 {lab=gate}
N 680 -460 680 -400 {lab=gate}
N 680 -400 680 -260 {lab=gate}
N 680 -460 720 -460 {lab=gate}
N 680 -260 720 -260 {lab=gate}
C {devices/capa.sym} 580 -370 0 0 {name=Cwgate
m=1
value=20f}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l6 lab=VSS}
T {wire load, estimate} 530 -315 0 0 0.2 0.2 {}

T {Always-on PD buffer} 140 -600 0 0 0.4 0.4 {}
N 60 -400 180 -400 {lab=PD}
N 180 -460 180 -400 {lab=PD}
N 180 -400 180 -340 {lab=PD}
N 180 -460 220 -460 {lab=PD}
N 180 -340 220 -340 {lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -460 0 0 {name=M3
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 -490 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -340 0 0 {name=M4
L=0.18
W=0.42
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
C {devices/lab_pin.sym} 260 -340 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l10 lab=VSS}
N 260 -430 260 -400 {lab=PD_b}
N 260 -400 260 -370 {lab=PD_b}
N 260 -400 300 -400 {lab=PD_b}
N 300 -400 340 -400 {lab=PD_b}
C {devices/lab_wire.sym} 300 -400 0 0 {name=l11 lab=PD_b}
N 340 -460 340 -400 {lab=PD_b}
N 340 -400 340 -340 {lab=PD_b}
N 340 -460 380 -460 {lab=PD_b}
N 340 -340 380 -340 {lab=PD_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=M5
L=0.18
W=2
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
C {devices/lab_pin.sym} 420 -490 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l13 lab=VDD}
T {drives 0.3 pF of header gate} 340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M6
L=0.18
W=1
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
C {devices/lab_pin.sym} 420 -340 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l15 lab=VSS}
N 420 -430 420 -400 {lab=gate}
N 420 -400 420 -370 {lab=gate}

T {Bias reset} 980 -600 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l73 lab=PD_b}
N 960 -400 1000 -400 {lab=PD_b}
N 1000 -460 1000 -400 {lab=PD_b}
N 1000 -400 1000 -340 {lab=PD_b}
N 1000 -460 1040 -460 {lab=PD_b}
N 1000 -340 1040 -340 {lab=PD_b}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -460 0 0 {name=M31
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 1080 -490 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -340 0 0 {name=M32
L=0.18
W=0.42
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
C {devices/lab_pin.sym} 1080 -340 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1080 -310 0 1 {name=l77 lab=VSS}
N 1080 -430 1080 -400 {lab=PDBIAS}
N 1080 -400 1080 -370 {lab=PDBIAS}
N 1080 -400 1140 -400 {lab=PDBIAS}
N 1140 -400 1200 -400 {lab=PDBIAS}
C {devices/capa.sym} 1140 -370 0 0 {name=Cwpdbias
m=1
value=20f}
C {devices/lab_pin.sym} 1140 -340 0 1 {name=l78 lab=VSS}
T {PD for bw_bias, apart from the header gate} 980 -540 0 0 0.2 0.2 {}
T {so its load does not slow the headers} 980 -525 0 0 0.2 0.2 {}

T {Output clamps} 40 -200 0 0 0.4 0.4 {}
T {Each output is a NAND of its logic input and PD_b, so a floating input draws nothing in power-down.} 40 -170 0 0 0.2 0.2 {}
N 60 0 180 0 {lab=READYI}
N 180 -110 180 0 {lab=READYI}
N 180 0 180 20 {lab=READYI}
N 180 -110 220 -110 {lab=READYI}
N 180 20 220 20 {lab=READYI}
C {sky130_fd_pr/pfet_01v8.sym} 240 -110 0 0 {name=M7
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 -140 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -110 0 0 {name=M8
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 380 -110 0 0 {name=l18 lab=PD_b}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l20 lab=VDD}
N 260 -80 260 -50 {lab=ready_n}
N 420 -80 420 -50 {lab=ready_n}
N 260 -50 420 -50 {lab=ready_n}
N 260 -50 260 -10 {lab=ready_n}
C {sky130_fd_pr/nfet_01v8.sym} 240 20 0 0 {name=M9
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 20 0 1 {name=l21 lab=VSS}
N 260 50 260 70 {lab=ready_stack}
N 260 70 260 90 {lab=ready_stack}
C {devices/lab_wire.sym} 260 70 0 1 {name=l22 lab=ready_stack}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=M10
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 220 120 0 0 {name=l23 lab=PD_b}
C {devices/lab_pin.sym} 260 120 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 260 150 0 1 {name=l25 lab=VSS}
N 420 -50 480 -50 {lab=ready_n}
N 480 -50 540 -50 {lab=ready_n}
C {devices/lab_wire.sym} 480 -50 0 0 {name=l26 lab=ready_n}
N 540 -80 540 -50 {lab=ready_n}
N 540 -50 540 40 {lab=ready_n}
N 540 -80 580 -80 {lab=ready_n}
N 540 40 580 40 {lab=ready_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=M11
L=0.18
W=4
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
C {devices/lab_pin.sym} 620 -110 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l28 lab=VDD}
T {drives 1 pF of pad load} 680 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M12
L=0.18
W=2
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
C {devices/lab_pin.sym} 620 40 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 620 70 0 1 {name=l30 lab=VSS}
N 620 -50 620 -20 {lab=READY}
N 620 -20 620 10 {lab=READY}
N 620 -20 760 -20 {lab=READY}

N 60 350 180 350 {lab=DOUTI}
N 180 240 180 350 {lab=DOUTI}
N 180 350 180 370 {lab=DOUTI}
N 180 240 220 240 {lab=DOUTI}
N 180 370 220 370 {lab=DOUTI}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=M13
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 210 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 260 240 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M14
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 380 240 0 0 {name=l33 lab=PD_b}
C {devices/lab_pin.sym} 420 210 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 240 0 1 {name=l35 lab=VDD}
N 260 270 260 300 {lab=dout_n}
N 420 270 420 300 {lab=dout_n}
N 260 300 420 300 {lab=dout_n}
N 260 300 260 340 {lab=dout_n}
C {sky130_fd_pr/nfet_01v8.sym} 240 370 0 0 {name=M15
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 370 0 1 {name=l36 lab=VSS}
N 260 400 260 420 {lab=dout_stack}
N 260 420 260 440 {lab=dout_stack}
C {devices/lab_wire.sym} 260 420 0 1 {name=l37 lab=dout_stack}
C {sky130_fd_pr/nfet_01v8.sym} 240 470 0 0 {name=M16
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 220 470 0 0 {name=l38 lab=PD_b}
C {devices/lab_pin.sym} 260 470 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 500 0 1 {name=l40 lab=VSS}
N 420 300 480 300 {lab=dout_n}
N 480 300 540 300 {lab=dout_n}
C {devices/lab_wire.sym} 480 300 0 0 {name=l41 lab=dout_n}
N 540 270 540 300 {lab=dout_n}
N 540 300 540 390 {lab=dout_n}
N 540 270 580 270 {lab=dout_n}
N 540 390 580 390 {lab=dout_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 270 0 0 {name=M17
L=0.18
W=4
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
C {devices/lab_pin.sym} 620 240 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 390 0 0 {name=M18
L=0.18
W=2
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
C {devices/lab_pin.sym} 620 390 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 620 420 0 1 {name=l45 lab=VSS}
N 620 300 620 330 {lab=DOUT}
N 620 330 620 360 {lab=DOUT}
N 620 330 760 330 {lab=DOUT}

N 60 700 180 700 {lab=WAKEI}
N 180 590 180 700 {lab=WAKEI}
N 180 700 180 720 {lab=WAKEI}
N 180 590 220 590 {lab=WAKEI}
N 180 720 220 720 {lab=WAKEI}
C {sky130_fd_pr/pfet_01v8.sym} 240 590 0 0 {name=M19
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 560 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 260 590 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 590 0 0 {name=M20
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 380 590 0 0 {name=l48 lab=PD_b}
C {devices/lab_pin.sym} 420 560 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 420 590 0 1 {name=l50 lab=VDD}
N 260 620 260 650 {lab=wake_n}
N 420 620 420 650 {lab=wake_n}
N 260 650 420 650 {lab=wake_n}
N 260 650 260 690 {lab=wake_n}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=M21
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 260 720 0 1 {name=l51 lab=VSS}
N 260 750 260 770 {lab=wake_stack}
N 260 770 260 790 {lab=wake_stack}
C {devices/lab_wire.sym} 260 770 0 1 {name=l52 lab=wake_stack}
C {sky130_fd_pr/nfet_01v8.sym} 240 820 0 0 {name=M22
L=0.18
W=0.84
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
C {devices/lab_pin.sym} 220 820 0 0 {name=l53 lab=PD_b}
C {devices/lab_pin.sym} 260 820 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 260 850 0 1 {name=l55 lab=VSS}
N 420 650 480 650 {lab=wake_n}
N 480 650 540 650 {lab=wake_n}
C {devices/lab_wire.sym} 480 650 0 0 {name=l56 lab=wake_n}
N 540 620 540 650 {lab=wake_n}
N 540 650 540 740 {lab=wake_n}
N 540 620 580 620 {lab=wake_n}
N 540 740 580 740 {lab=wake_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=M23
L=0.18
W=4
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
C {devices/lab_pin.sym} 620 590 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 620 620 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 740 0 0 {name=M24
L=0.18
W=2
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
C {devices/lab_pin.sym} 620 740 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 770 0 1 {name=l60 lab=VSS}
N 620 650 620 680 {lab=WAKE}
N 620 680 620 710 {lab=WAKE}
N 620 680 760 680 {lab=WAKE}
