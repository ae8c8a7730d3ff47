v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bw_lna.sch           cascode RF stage with series stabiliser
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -700 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -280 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} 960 -450 0 0 {name=p4 lab=RFOUT}
C {devices/ipin.sym} 60 -160 0 0 {name=p5 lab=IBLNA}
C {devices/ipin.sym} 60 90 0 0 {name=p6 lab=SEARCH}

T {Input coupling and series stabiliser} 120 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -350 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
T {9.8 pF, its reactance} 40 -390 0 0 0.2 0.2 {}
T {would take gate voltage} 40 -375 0 0 0.2 0.2 {}
T {from the match} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -350 0 0 {name=R1
W=30
L=0.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l1 lab=VSS}
T {23.9 ohm, 1.8 times Rmin with 2 nH of} 390 -400 0 0 0.2 0.2 {}
T {ground return at slow_cold; its value} 390 -385 0 0 0.2 0.2 {}
T {follows the ground return, not the core} 390 -370 0 0 0.2 0.2 {}
N 60 -280 160 -280 {lab=RFIN}
N 160 -280 160 -320 {lab=RFIN}
N 160 -380 160 -420 {lab=coupled}
N 160 -420 230 -420 {lab=coupled}
N 230 -420 300 -420 {lab=coupled}
N 300 -420 300 -380 {lab=coupled}
C {devices/lab_wire.sym} 230 -420 0 0 {name=l2 lab=coupled}

T {Gate bias} 40 -230 0 0 0.4 0.4 {}
N 300 -320 300 -300 {lab=gate}
N 300 -300 360 -300 {lab=gate}
N 360 -300 420 -300 {lab=gate}
N 420 -300 680 -300 {lab=gate}
C {devices/lab_wire.sym} 360 -300 0 0 {name=l3 lab=gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -230 2 0 {name=R2
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l4 lab=VSS}
T {20 kohm, far above the gate reactance at 915 MHz} 460 -260 0 0 0.2 0.2 {}
T {and real enough to hold |S11| below 1 at 10 MHz} 460 -245 0 0 0.2 0.2 {}
N 420 -300 420 -260 {lab=gate}
N 420 -200 420 -160 {lab=IBLNA}
N 60 -160 420 -160 {lab=IBLNA}
N 420 -160 540 -160 {lab=IBLNA}
N 540 -160 600 -160 {lab=IBLNA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -130 0 0 {name=M0
L=0.35
W=5.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 560 -130 540 -130 {lab=IBLNA}
N 540 -130 540 -160 {lab=IBLNA}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l6 lab=VSS}
T {replica of M1, one 5.6 um finger} 720 -140 0 0 0.2 0.2 {}
T {against 70 of 5 um, 550 uA at tt} 720 -125 0 0 0.2 0.2 {}

T {Cascode stage} 700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=M1
L=0.35
W=350
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l8 lab=VSS}
T {550 uA, gm 10.7 mS, 0.56 pF of gate} 840 -310 0 0 0.2 0.2 {}
T {half the old width raises the match's Q and the gain} 840 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=M2
L=0.25
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l9 lab=VSS}
T {small, its drain capacitance limits the gain at 915 MHz} 840 -405 0 0 0.2 0.2 {}
T {and a smaller gm2 lowers Rmin at 2 nH} 840 -390 0 0 0.2 0.2 {}
N 720 -370 720 -350 {lab=middle}
N 720 -350 720 -330 {lab=middle}
C {devices/lab_wire.sym} 720 -350 0 1 {name=l10 lab=middle}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -520 0 0 {name=R3
L=13
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 700 -520 0 0 {name=l12 lab=VSS}
T {1.6 kohm, RFOUT near 0.9 V keeps} 840 -530 0 0 0.2 0.2 {}
T {the cascode saturated at 1.7 V} 840 -515 0 0 0.2 0.2 {}
N 720 -490 720 -450 {lab=RFOUT}
N 720 -450 720 -430 {lab=RFOUT}
N 720 -450 960 -450 {lab=RFOUT}

T {Cascode gate} 420 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -640 0 0 {name=R4
L=133
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 460 -640 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -520 0 0 {name=R5
L=190
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -490 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l16 lab=VSS}
T {0.59 VDDA, M1 drain near 0.2 V at slow_cold} 260 -600 0 0 0.2 0.2 {}
T {and M2 Vds 0.46 V at slow_hot} 260 -585 0 0 0.2 0.2 {}
N 480 -610 480 -580 {lab=cascode}
N 480 -580 480 -550 {lab=cascode}
N 480 -580 580 -580 {lab=cascode}
N 580 -580 640 -580 {lab=cascode}
N 640 -580 640 -400 {lab=cascode}
N 640 -400 680 -400 {lab=cascode}
C {devices/lab_wire.sym} 640 -580 0 1 {name=l17 lab=cascode}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -520 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 580 -580 580 -550 {lab=cascode}
C {devices/lab_pin.sym} 580 -490 0 1 {name=l18 lab=VSS}

T {Mute while SEARCH is high} 40 -60 0 0 0.4 0.4 {}
T {The stage is off during the trim search, so a carrier on the air cannot pin the code.} 40 -30 0 0 0.2 0.2 {}
N 60 90 240 90 {lab=SEARCH}
N 240 40 240 90 {lab=SEARCH}
N 240 90 240 140 {lab=SEARCH}
N 240 40 280 40 {lab=SEARCH}
N 240 140 280 140 {lab=SEARCH}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=M3
L=0.15
W=1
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
C {devices/lab_pin.sym} 320 10 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 320 40 0 1 {name=l20 lab=VDDA}
T {logic input inverter} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=M4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 320 140 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=VSS}
N 320 70 320 90 {lab=search_b}
N 320 90 320 110 {lab=search_b}
N 320 90 420 90 {lab=search_b}
N 420 90 500 90 {lab=search_b}
C {devices/lab_wire.sym} 420 90 0 0 {name=l23 lab=search_b}
N 500 40 500 90 {lab=search_b}
N 500 90 500 140 {lab=search_b}
N 500 40 540 40 {lab=search_b}
N 500 140 540 140 {lab=search_b}
C {sky130_fd_pr/pfet_01v8.sym} 560 40 0 0 {name=M5
L=0.15
W=1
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
C {devices/lab_pin.sym} 580 10 0 1 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 580 40 0 1 {name=l25 lab=VDDA}
T {second inverter, drives the switch} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=M6
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 580 140 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 170 0 1 {name=l27 lab=VSS}
N 580 70 580 90 {lab=mute}
N 580 90 580 110 {lab=mute}
N 580 90 700 90 {lab=mute}
N 700 90 780 90 {lab=mute}
C {devices/lab_wire.sym} 700 90 0 0 {name=l28 lab=mute}
C {sky130_fd_pr/nfet_01v8.sym} 800 90 0 0 {name=M7
L=0.15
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
C {devices/lab_pin.sym} 820 60 0 1 {name=l29 lab=cascode}
C {devices/lab_pin.sym} 820 90 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 820 120 0 1 {name=l31 lab=VSS}
T {pulls the cascode gate to VSS,} 900 70 0 0 0.2 0.2 {}
T {70 ns to recover through the divider} 900 85 0 0 0.2 0.2 {}
