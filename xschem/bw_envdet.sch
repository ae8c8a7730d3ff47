v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bw_envdet.sch        differential subthreshold source-follower detector
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -840 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -780 0 0 {name=p3 lab=RFOUT}
C {devices/opin.sym} 60 -750 0 0 {name=p4 lab=ENVP}
C {devices/opin.sym} 60 -720 0 0 {name=p5 lab=ENVN}
C {devices/ipin.sym} 60 -690 0 0 {name=p6 lab=IBDET}

T {Input coupling} 240 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -780 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l1 lab=RFOUT}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l2 lab=signal}
T {1.37 pF, 8 times the follower gate, loses 1 dB} 320 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -780 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l3 lab=replica}
C {devices/lab_pin.sym} 600 -750 0 0 {name=l4 lab=VSS}
T {equal to C1, holds the replica gate at AC ground} 620 -800 0 0 0.2 0.2 {}

T {Gate bias} 240 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -560 0 0 {name=M5
L=1
W=64
nf=8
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
C {devices/lab_pin.sym} 340 -590 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l7 lab=bias}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l8 lab=bias}
T {1 uA deep in weak inversion, lifts bias by the nfet_01v8 followers' extra Vth} 380 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -560 0 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -590 0 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l10 lab=signal}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l11 lab=VSS}
T {44 kohm, so the gate recovers in 60 ns after a burst} 620 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -560 0 0 {name=R2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -590 0 0 {name=l12 lab=bias}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l13 lab=replica}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l14 lab=VSS}
T {equal to R1} 920 -580 0 0 0.2 0.2 {}

T {Followers} 1100 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -780 0 0 {name=M6
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 1200 -810 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1160 -780 0 0 {name=l16 lab=signal}
C {devices/lab_pin.sym} 1200 -750 0 1 {name=l17 lab=ENVP}
C {devices/lab_pin.sym} 1200 -780 0 1 {name=l18 lab=ENVP}
T {nfet_01v8 for its lower Vth mismatch, 40 um2 for 0.5 mV sigma, W/L 160 for weak inversion} 1240 -800 0 0 0.2 0.2 {}
T {body on source in deep n-well, so the law is n UT ln I0} 1240 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -620 0 0 {name=M7
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1160 -620 0 0 {name=l20 lab=replica}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l21 lab=ENVN}
C {devices/lab_pin.sym} 1200 -620 0 1 {name=l22 lab=ENVN}
T {matched to M6} 1240 -640 0 0 0.2 0.2 {}

T {Tail mirror} 240 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -340 0 0 {name=M1
L=12
W=4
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
C {devices/lab_pin.sym} 340 -370 0 1 {name=l23 lab=IBDET}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l24 lab=IBDET}
C {devices/lab_pin.sym} 340 -310 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 340 -340 0 1 {name=l26 lab=VSS}
T {2 uA in, long L for strong inversion and matching} 380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -340 0 0 {name=M2
L=12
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
C {devices/lab_pin.sym} 640 -370 0 1 {name=l27 lab=bias}
C {devices/lab_pin.sym} 600 -340 0 0 {name=l28 lab=IBDET}
C {devices/lab_pin.sym} 640 -310 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 640 -340 0 1 {name=l30 lab=VSS}
T {1 uA for the bias diode} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -340 0 0 {name=M3
L=12
W=6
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
C {devices/lab_pin.sym} 940 -370 0 1 {name=l31 lab=ENVP}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l32 lab=IBDET}
C {devices/lab_pin.sym} 940 -310 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l34 lab=VSS}
T {3 uA tail, 72 um2 keeps its share of offset near 0.2 mV} 980 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -340 0 0 {name=M4
L=12
W=6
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
C {devices/lab_pin.sym} 1240 -370 0 1 {name=l35 lab=ENVN}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=l36 lab=IBDET}
C {devices/lab_pin.sym} 1240 -310 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1240 -340 0 1 {name=l38 lab=VSS}
T {matched to M3} 1280 -360 0 0 0.2 0.2 {}

T {Envelope filter} 240 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -140 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l39 lab=ENVP}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l40 lab=VSS}
T {1.8 pF on 12 kohm, envelope pole near 7.6 MHz} 320 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -140 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l41 lab=ENVN}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l42 lab=VSS}
T {equal to C3} 620 -160 0 0 0.2 0.2 {}
T {Wire loads} 240 40 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 120 0 0 {name=Cwsignal value=10f m=1}
C {devices/lab_pin.sym} 300 90 0 0 {name=l60 lab=signal}
C {devices/lab_pin.sym} 300 150 0 0 {name=l61 lab=VSS}
T {wire load, estimate} 320 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 120 0 0 {name=Cwreplica value=10f m=1}
C {devices/lab_pin.sym} 500 90 0 0 {name=l62 lab=replica}
C {devices/lab_pin.sym} 500 150 0 0 {name=l63 lab=VSS}
T {wire load, estimate} 520 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 120 0 0 {name=CwENVP value=20f m=1}
C {devices/lab_pin.sym} 700 90 0 0 {name=l64 lab=ENVP}
C {devices/lab_pin.sym} 700 150 0 0 {name=l65 lab=VSS}
T {wire load, estimate} 720 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 120 0 0 {name=CwENVN value=20f m=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=l66 lab=ENVN}
C {devices/lab_pin.sym} 900 150 0 0 {name=l67 lab=VSS}
T {wire load, estimate} 920 100 0 0 0.2 0.2 {}
