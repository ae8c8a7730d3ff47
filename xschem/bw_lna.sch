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
T {Ports} 40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -840 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -780 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} 60 -750 0 0 {name=p4 lab=RFOUT}
C {devices/ipin.sym} 60 -720 0 0 {name=p5 lab=IBLNA}
C {devices/ipin.sym} 60 -690 0 0 {name=p6 lab=SEARCH}

T {Input coupling and series stabiliser} 240 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -780 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l1 lab=coupled}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l2 lab=RFIN}
T {9.8 pF, its reactance would take gate voltage from the match} 320 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -620 0 0 {name=R1
W=30
L=0.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -650 0 0 {name=l3 lab=coupled}
C {devices/lab_pin.sym} 300 -590 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l5 lab=VSS}
T {21.7 ohm, 1.3 times Rmin with 2 nH of ground return at fast_cold} 320 -640 0 0 0.2 0.2 {}
T {its value follows the ground return, not the core} 320 -620 0 0 0.2 0.2 {}

T {Gate bias} 240 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -420 0 0 {name=M0
L=0.35
W=15
nf=3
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
C {devices/lab_pin.sym} 340 -450 0 1 {name=l6 lab=IBLNA}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l7 lab=IBLNA}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l9 lab=VSS}
T {replica of M1, 1:46.7 in 5 um fingers} 380 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -420 0 0 {name=R2
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l10 lab=IBLNA}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l12 lab=VSS}
T {20 kohm, far above the gate reactance at 915 MHz} 620 -440 0 0 0.2 0.2 {}
T {and real enough to hold |S11| below 1 at 10 MHz} 620 -420 0 0 0.2 0.2 {}

T {Cascode stage} 1000 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 -800 0 0 {name=R3
L=16
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l14 lab=RFOUT}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l15 lab=VSS}
T {1.9 kohm, RFOUT near 0.95 V keeps the cascode saturated at 1.7 V} 1120 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -660 0 0 {name=M2
L=0.25
W=50
nf=10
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
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l16 lab=RFOUT}
C {devices/lab_pin.sym} 1060 -660 0 0 {name=l17 lab=cascode}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l18 lab=middle}
C {devices/lab_pin.sym} 1100 -660 0 1 {name=l19 lab=VSS}
T {small, its drain capacitance limits the gain at 915 MHz} 1140 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -520 0 0 {name=M1
L=0.35
W=700
nf=140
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
C {devices/lab_pin.sym} 1100 -550 0 1 {name=l20 lab=middle}
C {devices/lab_pin.sym} 1060 -520 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1100 -520 0 1 {name=l23 lab=VSS}
T {425 uA near weak inversion, gm 9.4 mS} 1140 -540 0 0 0.2 0.2 {}
T {its gate capacitance gives the match its reactance} 1140 -520 0 0 0.2 0.2 {}

T {Cascode gate} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -320 0 0 {name=R4
L=140
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=l25 lab=cascode}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -220 0 0 {name=R5
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l27 lab=cascode}
C {devices/lab_pin.sym} 1100 -190 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l29 lab=VSS}
T {0.56 VDDA, M1 drain near 0.3 V and M2 Vds 0.64 V at 1.7 V} 1120 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -260 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l30 lab=cascode}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l31 lab=VSS}

T {Wire loads} 240 -300 0 0 0.4 0.4 {}
C {devices/capa.sym} 300 -220 0 0 {name=CwRFIN value=20f m=1}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l32 lab=RFIN}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l33 lab=VSS}
T {wire load, estimate} 320 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -220 0 0 {name=Cwgate value=10f m=1}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l34 lab=gate}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l35 lab=VSS}
T {wire load, estimate} 520 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -220 0 0 {name=CwRFOUT value=15f m=1}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l36 lab=RFOUT}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l37 lab=VSS}
T {wire load, estimate} 720 -240 0 0 0.2 0.2 {}

T {Mute while SEARCH is high} 240 -40 0 0 0.4 0.4 {}
T {The stage is off during the trim search, so a carrier on the air cannot pin the code.} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l80 lab=VDDA}
C {devices/lab_pin.sym} 280 100 0 0 {name=l81 lab=SEARCH}
C {devices/lab_pin.sym} 320 130 0 1 {name=l82 lab=search_b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l83 lab=VDDA}
T {logic input inverter} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l84 lab=search_b}
C {devices/lab_pin.sym} 280 200 0 0 {name=l85 lab=SEARCH}
C {devices/lab_pin.sym} 320 230 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 580 100 0 0 {name=l89 lab=search_b}
C {devices/lab_pin.sym} 620 130 0 1 {name=l90 lab=mute}
C {devices/lab_pin.sym} 620 100 0 1 {name=l91 lab=VDDA}
T {second inverter, drives the switch} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l92 lab=mute}
C {devices/lab_pin.sym} 580 200 0 0 {name=l93 lab=search_b}
C {devices/lab_pin.sym} 620 230 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M7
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
C {devices/lab_pin.sym} 920 120 0 1 {name=l96 lab=cascode}
C {devices/lab_pin.sym} 880 150 0 0 {name=l97 lab=mute}
C {devices/lab_pin.sym} 920 180 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l99 lab=VSS}
T {pulls the cascode gate to VSS, 70 ns to recover through the divider} 940 130 0 0 0.2 0.2 {}
