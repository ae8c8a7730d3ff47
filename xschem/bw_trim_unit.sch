v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_trim_unit.sch     steered trim unit of the comparator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -120 0 0 {name=p1 lab=ON}
C {devices/iopin.sym} 620 -120 0 0 {name=p2 lab=OFF}
C {devices/ipin.sym} 100 -40 0 0 {name=p3 lab=STEER}
C {devices/ipin.sym} 640 -40 2 0 {name=p4 lab=STEER_B}
C {devices/ipin.sym} 100 100 0 0 {name=p5 lab=ITRIM}
C {devices/iopin.sym} 200 410 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MU1
L=20
W=0.6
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
C {devices/lab_pin.sym} 420 100 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MU2
L=20
W=0.6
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
C {devices/lab_pin.sym} 420 180 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MU3
L=20
W=0.6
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
C {devices/lab_pin.sym} 420 260 0 1 {name=l13 lab=VSS}
T {three devices in series act as W 0.6 L 60,} 480 80 0 0 0.2 0.2 {}
T {in strong inversion at 120 nA: a current} 480 95 0 0 0.2 0.2 {}
T {sigma near 0.45 %, the major carry near} 480 110 0 0 0.2 0.2 {}
T {0.03 step. W 0.6 keeps out of the bin} 480 125 0 0 0.2 0.2 {}
T {that stops at ss below W 0.55, and L 20 is} 480 140 0 0 0.2 0.2 {}
T {the longest the kit's model takes} 480 155 0 0 0.2 0.2 {}
N 100 100 360 100 {lab=ITRIM}
N 360 100 380 100 {lab=ITRIM}
N 360 180 380 180 {lab=ITRIM}
N 360 260 380 260 {lab=ITRIM}
N 360 100 360 260 {lab=ITRIM}
N 420 130 420 150 {}
N 420 210 420 230 {}
N 420 290 420 410 {lab=VSS}
N 200 410 420 410 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MSA
L=0.15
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
C {devices/lab_pin.sym} 320 -40 0 1 {name=l2 lab=VSS}
T {minimum switches steer the unit to ON or OFF} 240 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -40 0 1 {name=MSB
L=0.15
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
C {devices/lab_pin.sym} 500 -40 0 0 {name=l3 lab=VSS}
N 200 -120 320 -120 {lab=ON}
N 320 -120 320 -70 {lab=ON}
N 500 -70 500 -120 {lab=OFF}
N 500 -120 620 -120 {lab=OFF}
N 100 -40 280 -40 {lab=STEER}
N 540 -40 640 -40 {lab=STEER_B}
N 320 -10 320 20 {lab=tail}
N 320 20 370 20 {lab=tail}
N 370 20 420 20 {lab=tail}
N 420 20 500 20 {lab=tail}
N 500 -10 500 20 {lab=tail}
N 420 20 420 70 {lab=tail}
C {devices/lab_wire.sym} 370 20 0 0 {name=l4 lab=tail}
