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
T {Ports} 40 -960 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -740 0 0 {name=p3 lab=RFOUT}
C {devices/opin.sym} 1040 -270 0 0 {name=p4 lab=ENVP}
C {devices/opin.sym} 1040 -560 0 0 {name=p5 lab=ENVN}
C {devices/ipin.sym} 60 -120 0 0 {name=p6 lab=IBDET}

T {Input coupling} 120 -800 0 0 0.4 0.4 {}
N 60 -740 160 -740 {lab=RFOUT}
N 160 -740 160 -710 {lab=RFOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -680 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {1.37 pF, 11 times the} 40 -620 0 0 0.2 0.2 {}
T {follower gate, loses 0.9 dB} 40 -605 0 0 0.2 0.2 {}
N 160 -650 160 -330 {lab=signal}
N 160 -330 360 -330 {lab=signal}
N 360 -330 640 -330 {lab=signal}
C {devices/lab_wire.sym} 360 -330 0 0 {name=l1 lab=signal}

T {Gate bias} 300 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -860 0 0 {name=M5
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
C {devices/lab_pin.sym} 460 -890 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 460 -860 0 1 {name=l3 lab=VDDA}
T {2 uA deep in weak inversion, lifts bias} 600 -880 0 0 0.2 0.2 {}
T {by the nfet_01v8 followers' extra Vth} 600 -865 0 0 0.2 0.2 {}
N 420 -860 400 -860 {lab=bias}
N 400 -860 400 -810 {lab=bias}
N 400 -810 460 -810 {lab=bias}
N 460 -830 460 -810 {lab=bias}
N 460 -810 460 -780 {lab=bias}
N 360 -780 460 -780 {lab=bias}
N 460 -780 520 -780 {lab=bias}
N 520 -780 600 -780 {lab=bias}
N 600 -780 600 -750 {lab=bias}
N 360 -780 360 -750 {lab=bias}
N 520 -780 520 -750 {lab=bias}
C {devices/lab_wire.sym} 460 -780 0 1 {name=l4 lab=bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -720 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -690 0 1 {name=l22 lab=VSS}
T {0.4 pF beside M5's own 0.5 pF} 640 -740 0 0 0.2 0.2 {}
T {holds the carrier off the replica} 640 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -720 0 0 {name=R1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -720 0 0 {name=l5 lab=VSS}
T {11 kohm, gate corner near 11 MHz: RFOUT's} 220 -575 0 0 0.2 0.2 {}
T {noise and its own stay out of the baseband} 220 -560 0 0 0.2 0.2 {}
T {and the gate recovers in 15 ns} 220 -545 0 0 0.2 0.2 {}
N 360 -690 360 -330 {lab=signal}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -720 0 0 {name=R2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l6 lab=VSS}
T {equal to R1} 540 -680 0 0 0.2 0.2 {}
N 520 -690 520 -620 {lab=replica}
N 520 -620 580 -620 {lab=replica}
N 580 -620 640 -620 {lab=replica}
N 580 -620 580 -600 {lab=replica}
C {devices/lab_wire.sym} 580 -620 0 0 {name=l7 lab=replica}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -570 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l8 lab=VSS}
T {equal to C1, holds the replica} 400 -500 0 0 0.2 0.2 {}
T {gate at AC ground} 400 -485 0 0 0.2 0.2 {}

T {Followers and tails} 640 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -620 0 0 {name=M7
L=0.5
W=60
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
C {devices/lab_pin.sym} 680 -650 0 1 {name=l9 lab=VDDA}
T {matched to M6} 880 -660 0 0 0.2 0.2 {}
N 680 -620 720 -620 {lab=ENVN}
N 720 -620 720 -560 {lab=ENVN}
N 680 -590 680 -560 {lab=ENVN}
N 680 -560 680 -500 {lab=ENVN}
N 680 -560 720 -560 {lab=ENVN}
N 720 -560 840 -560 {lab=ENVN}
N 840 -560 1040 -560 {lab=ENVN}
C {sky130_fd_pr/nfet_01v8.sym} 660 -470 0 0 {name=M4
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
C {devices/lab_pin.sym} 680 -470 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 680 -440 0 1 {name=l11 lab=VSS}
T {matched to M3} 720 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -330 0 0 {name=M6
L=0.5
W=60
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
C {devices/lab_pin.sym} 680 -360 0 1 {name=l12 lab=VDDA}
T {nfet_01v8 for its lower Vth mismatch, 30 um2 for 0.61 mV sigma:} 880 -410 0 0 0.2 0.2 {}
T {the gate is most of RFOUT's load, so W 60 costs 1.2 dB of front gain against W 40} 880 -395 0 0 0.2 0.2 {}
T {W/L 120 for weak inversion, and a longer gate of the same area loads RFOUT no less} 880 -380 0 0 0.2 0.2 {}
T {body on source in deep n-well, so the law is n UT ln I0} 880 -365 0 0 0.2 0.2 {}
N 680 -330 720 -330 {lab=ENVP}
N 720 -330 720 -270 {lab=ENVP}
N 680 -300 680 -270 {lab=ENVP}
N 680 -270 680 -210 {lab=ENVP}
N 680 -270 720 -270 {lab=ENVP}
N 720 -270 840 -270 {lab=ENVP}
N 840 -270 1040 -270 {lab=ENVP}
C {sky130_fd_pr/nfet_01v8.sym} 660 -180 0 0 {name=M3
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
C {devices/lab_pin.sym} 680 -180 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l14 lab=VSS}
T {6 uA tail, 72 um2 keeps its share} 720 -130 0 0 0.2 0.2 {}
T {of offset near 0.2 mV} 720 -115 0 0 0.2 0.2 {}

T {Envelope filter} 840 -800 0 0 0.4 0.4 {}
N 840 -560 840 -540 {lab=ENVN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -510 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l15 lab=VSS}
T {equal to C3} 880 -465 0 0 0.2 0.2 {}
N 840 -270 840 -250 {lab=ENVP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -220 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l16 lab=VSS}
T {1.8 pF on 6 kohm, envelope} 880 -175 0 0 0.2 0.2 {}
T {pole near 15 MHz} 880 -160 0 0 0.2 0.2 {}

T {Tail mirror} 240 -200 0 0 0.4 0.4 {}
N 60 -120 260 -120 {lab=IBDET}
N 260 -120 320 -120 {lab=IBDET}
C {sky130_fd_pr/nfet_01v8.sym} 300 -90 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l18 lab=VSS}
T {4 uA in, long L for strong} 120 20 0 0 0.2 0.2 {}
T {inversion and matching} 120 35 0 0 0.2 0.2 {}
N 280 -90 260 -90 {lab=IBDET}
N 260 -90 260 -120 {lab=IBDET}
N 260 -90 260 -20 {lab=IBDET}
N 260 -20 420 -20 {lab=IBDET}
N 420 -20 600 -20 {lab=IBDET}
C {sky130_fd_pr/nfet_01v8.sym} 460 -90 0 0 {name=M2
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
C {devices/lab_pin.sym} 480 -120 0 1 {name=l19 lab=bias}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l21 lab=VSS}
T {2 uA for the bias diode} 400 20 0 0 0.2 0.2 {}
N 440 -90 420 -90 {lab=IBDET}
N 420 -90 420 -20 {lab=IBDET}
N 600 -20 600 -180 {lab=IBDET}
N 600 -180 640 -180 {lab=IBDET}
N 600 -180 600 -470 {lab=IBDET}
N 600 -470 640 -470 {lab=IBDET}
