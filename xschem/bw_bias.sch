v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_bias.sch          beta-multiplier bias and trim reference
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -1260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -1200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -1170 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 1700 -970 0 0 {name=p3 lab=IBLNA}
C {devices/opin.sym} 1700 -850 0 0 {name=p4 lab=IBDET}
C {devices/opin.sym} 1700 -730 0 0 {name=p5 lab=IBBB}
C {devices/opin.sym} 1700 -610 0 0 {name=p6 lab=IBCMP}
C {devices/opin.sym} 1700 440 0 0 {name=p7 lab=ITRIM}
C {devices/opin.sym} 1700 -200 0 0 {name=p8 lab=BIASOK}
C {devices/ipin.sym} 60 -1140 0 0 {name=p9 lab=PD}

T {Beta multiplier} 560 -1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -770 0 1 {name=M1T[1:2]
L=6.25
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -690 0 1 {name=M1B[1:2]
L=6.25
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
C {devices/lab_pin.sym} 580 -770 0 0 {name=l1 lab=VSS}
N 580 -740 580 -720 {}
C {devices/lab_pin.sym} 580 -690 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l2 lab=VSS}
N 660 -770 660 -690 {lab=nbias}
N 620 -690 660 -690 {lab=nbias}
T {unit: 2 x 2 devices of W 0.5 L 6.25,} 400 -640 0 0 0.2 0.2 {}
T {strong inversion at 1 uA} 400 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -770 0 0 {name=M2T[1:8]
L=6.25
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -690 0 0 {name=M2B[1:8]
L=6.25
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
C {devices/lab_pin.sym} 820 -770 0 1 {name=l3 lab=VSS}
T {K = 4, 8 x 2 devices} 700 -840 0 0 0.2 0.2 {}
N 820 -740 820 -720 {}
C {devices/lab_pin.sym} 820 -690 0 1 {name=l103 lab=VSS}
N 740 -770 740 -690 {lab=nbias}
N 740 -690 780 -690 {lab=nbias}
N 820 -660 820 -645 {lab=degeneration}
N 820 -645 820 -630 {lab=degeneration}
C {devices/lab_wire.sym} 820 -645 0 1 {name=l4 lab=degeneration}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -600 0 0 {name=R1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l6 lab=VSS}
T {150 kohm unit, gm = 1/R} 850 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 1 {name=M3
L=8
W=8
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
C {devices/lab_pin.sym} 580 -1030 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l8 lab=VDDA}
T {unit PMOS W 8 L 8, 1 uA: mismatch} 420 -960 0 0 0.2 0.2 {}
T {here moves the core 3 times over} 420 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=M4
L=8
W=8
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
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l10 lab=VDDA}
T {unit PMOS diode} 850 -1060 0 0 0.2 0.2 {}
N 620 -1000 700 -1000 {lab=pbias}
N 700 -1000 780 -1000 {lab=pbias}
N 700 -1000 700 -920 {lab=pbias}
N 700 -920 760 -920 {lab=pbias}
N 760 -920 820 -920 {lab=pbias}
C {devices/lab_wire.sym} 760 -920 0 0 {name=l11 lab=pbias}
N 820 -970 820 -920 {lab=pbias}
N 820 -920 820 -800 {lab=pbias}
N 580 -970 580 -880 {lab=nbias}
N 580 -880 580 -800 {lab=nbias}
N 580 -880 620 -880 {lab=nbias}
N 620 -880 660 -880 {lab=nbias}
C {devices/lab_wire.sym} 620 -880 0 0 {name=l12 lab=nbias}
N 660 -880 660 -770 {lab=nbias}
N 620 -770 660 -770 {lab=nbias}
N 660 -770 740 -770 {lab=nbias}
N 740 -770 780 -770 {lab=nbias}

T {Bias outputs} 1000 -1140 0 0 0.4 0.4 {}
N 820 -920 880 -920 {lab=pbias}
N 880 -920 900 -920 {lab=pbias}
N 900 -920 900 -850 {lab=pbias}
N 900 -850 990 -850 {lab=pbias}
N 990 -850 990 -880 {lab=pbias}
N 990 -880 1000 -880 {lab=pbias}
N 960 -920 960 -760 {lab=pout}
N 960 -760 960 -700 {lab=pout}
N 960 -700 960 -640 {lab=pout}
C {devices/lab_wire.sym} 960 -700 0 0 {name=l104 lab=pout}
N 960 -640 960 -520 {lab=pout}
N 960 -520 1000 -520 {lab=pout}
N 960 -520 960 -470 {lab=pout}
N 960 -470 1040 -470 {lab=pout}
N 960 -1000 1000 -1000 {lab=pbias_lna}
N 960 -1030 960 -1000 {lab=pbias_lna}
N 960 -1000 960 -980 {lab=pbias_lna}
C {devices/lab_wire.sym} 980 -1000 0 0 {name=l99 lab=pbias_lna}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -950 0 0 {name=RFLT
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -950 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -1060 2 0 {name=CFLT model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -1090 0 1 {name=l101 lab=VSS}
T {RF stage's mirror gate filtered,} 760 -1125 0 0 0.2 0.2 {}
T {400 k and 2.4 pF, 1 us: the core's} 760 -1110 0 0 0.2 0.2 {}
T {noise would reach the detector.} 760 -1095 0 0 0.2 0.2 {}
T {To VSS, so the supply ramp pulls} 760 -1080 0 0 0.2 0.2 {}
T {pbias down and helps the start-up} 760 -1065 0 0 0.2 0.2 {}
N 960 -760 1000 -760 {lab=pout}
N 960 -640 1000 -640 {lab=pout}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1000 0 0 {name=M5
L=2
W=20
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
C {devices/lab_pin.sym} 1040 -1030 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1040 -1000 0 1 {name=l14 lab=VDDA}
T {10 units, 10 uA} 1160 -1010 0 0 0.2 0.2 {}
N 1040 -970 1500 -970 {lab=IBLNA}
N 1500 -970 1700 -970 {lab=IBLNA}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -880 0 0 {name=M6
L=8
W=32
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
C {devices/lab_pin.sym} 1040 -910 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1040 -880 0 1 {name=l16 lab=VDDA}
T {4 units, 4 uA, follower output resistance} 1160 -905 0 0 0.2 0.2 {}
T {well under the baseband input resistors} 1160 -890 0 0 0.2 0.2 {}
N 1040 -850 1500 -850 {lab=IBDET}
N 1500 -850 1700 -850 {lab=IBDET}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -760 0 0 {name=M7
L=2
W=20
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
C {devices/lab_pin.sym} 1040 -790 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1040 -760 0 1 {name=l18 lab=VDDA}
T {10 units, 10 uA} 1160 -770 0 0 0.2 0.2 {}
N 1040 -730 1500 -730 {lab=IBBB}
N 1500 -730 1700 -730 {lab=IBBB}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -640 0 0 {name=M8
L=2
W=10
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
C {devices/lab_pin.sym} 1040 -670 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1040 -640 0 1 {name=l20 lab=VDDA}
T {5 units, 5 uA} 1160 -650 0 0 0.2 0.2 {}
N 1040 -610 1500 -610 {lab=IBCMP}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -520 0 0 {name=M31
L=2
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
C {devices/lab_pin.sym} 1040 -550 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1040 -520 0 1 {name=l106 lab=VDDA}
N 1040 -490 1040 -470 {lab=pout}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -440 0 0 {name=M30T[1:2]
L=6.25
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
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l107 lab=nbias}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l108 lab=VSS}
N 1040 -410 1040 -390 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M30B[1:2]
L=6.25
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
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l111 lab=VSS}
T {copy of the core on the old W 2 L 2 unit for} 1080 -500 0 0 0.2 0.2 {}
T {IBLNA, IBBB, IBCMP and the trim tail, so} 1080 -485 0 0 0.2 0.2 {}
T {their gates stay out of the core loop} 1080 -470 0 0 0.2 0.2 {}
N 1500 -610 1700 -610 {lab=IBCMP}

T {Wire loads, estimates} 1520 -1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -890 0 0 {name=Cwpbias
m=1
value=30f}
C {devices/lab_pin.sym} 880 -860 0 1 {name=l21 lab=VSS}
N 580 -880 520 -880 {lab=nbias}
C {devices/capa.sym} 520 -850 0 0 {name=Cwnbias
m=1
value=20f}
C {devices/lab_pin.sym} 520 -820 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 1500 -940 0 0 {name=CwIBLNA
m=1
value=50f}
C {devices/lab_pin.sym} 1500 -910 0 1 {name=l23 lab=VSS}
C {devices/capa.sym} 1500 -820 0 0 {name=CwIBDET
m=1
value=50f}
C {devices/lab_pin.sym} 1500 -790 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 1500 -700 0 0 {name=CwIBBB
m=1
value=50f}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l25 lab=VSS}
C {devices/capa.sym} 1500 -580 0 0 {name=CwIBCMP
m=1
value=50f}
C {devices/lab_pin.sym} 1500 -550 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 1560 470 0 0 {name=CwITRIM
m=1
value=50f}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l27 lab=VSS}

T {Start-up} 160 -1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 1 {name=M9
L=20
W=0.5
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
C {devices/lab_pin.sym} 380 -1030 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l29 lab=VDDA}
T {weak pull-up, off once nbias is up} 230 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 1 {name=M10
L=1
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
C {devices/lab_pin.sym} 380 -800 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 380 -770 0 0 {name=l31 lab=VSS}
T {pulls kick low once started} 300 -750 0 0 0.2 0.2 {}
N 420 -1000 460 -1000 {lab=nbias}
N 460 -1000 460 -880 {lab=nbias}
N 460 -880 460 -800 {lab=nbias}
N 420 -800 460 -800 {lab=nbias}
N 460 -800 460 -760 {lab=nbias}
N 460 -760 500 -760 {lab=nbias}
N 500 -760 500 -740 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 480 -710 0 0 {name=MPD1
L=1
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
C {devices/lab_pin.sym} 460 -710 0 0 {name=l115 lab=PD}
C {devices/lab_pin.sym} 500 -710 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 500 -680 0 1 {name=l117 lab=VSS}
T {empties nbias in power-down, so} 430 -650 0 0 0.2 0.2 {}
T {M10 lets the kick fire on release} 430 -635 0 0 0.2 0.2 {}
N 460 -880 520 -880 {lab=nbias}
N 380 -970 380 -900 {lab=kick}
N 380 -900 380 -830 {lab=kick}
N 340 -900 380 -900 {lab=kick}
N 300 -900 340 -900 {lab=kick}
C {devices/lab_wire.sym} 340 -900 0 0 {name=l32 lab=kick}
N 300 -920 300 -900 {lab=kick}
N 300 -900 300 -700 {lab=kick}
N 240 -700 300 -700 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 220 -700 0 1 {name=M11
L=12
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
C {devices/lab_pin.sym} 200 -700 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l34 lab=VSS}
T {injector, long L limits overshoot} 120 -640 0 0 0.2 0.2 {}
N 700 -1080 700 -1000 {lab=pbias}
N 200 -1080 700 -1080 {lab=pbias}
N 100 -1080 200 -1080 {lab=pbias}
N 100 -1080 100 -610 {lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 120 -580 0 1 {name=M11B
L=12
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
C {devices/lab_pin.sym} 140 -580 0 1 {name=l118 lab=sense_b}
C {devices/lab_pin.sym} 100 -580 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 100 -550 0 0 {name=l120 lab=VSS}
T {injects until the detector sees the core} 0 -520 0 0 0.2 0.2 {}
T {running, whatever the kick's charge} 0 -505 0 0 0.2 0.2 {}
N 200 -1080 200 -730 {lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -950 2 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -980 0 0 {name=l35 lab=VDDA}
T {kick follows} 220 -880 0 0 0.2 0.2 {}
T {a fast VDDA step} 220 -865 0 0 0.2 0.2 {}

T {Start detector} 440 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -70 0 1 {name=M12
L=6.25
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
C {devices/lab_pin.sym} 620 -70 0 1 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l38 lab=VSS}
T {copy of M1} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 1 {name=M13
L=2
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
C {devices/lab_pin.sym} 580 -330 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l40 lab=VDDA}
T {unit PMOS diode} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M14
L=2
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l42 lab=VDDA}
T {2 units against the replica's 1,} 860 -370 0 0 0.2 0.2 {}
T {a margin for mismatch} 860 -355 0 0 0.2 0.2 {}
N 620 -300 680 -300 {lab=unit}
N 680 -300 780 -300 {lab=unit}
N 680 -320 680 -300 {lab=unit}
N 680 -300 680 -240 {lab=unit}
N 580 -240 630 -240 {lab=unit}
N 630 -240 680 -240 {lab=unit}
C {devices/lab_wire.sym} 630 -240 0 0 {name=l43 lab=unit}
N 580 -270 580 -240 {lab=unit}
N 580 -240 580 -100 {lab=unit}
C {sky130_fd_pr/nfet_01v8.sym} 800 -70 0 0 {name=M15A,M15B,M15C,M15D
L=6.25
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
C {devices/lab_pin.sym} 780 -70 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l45 lab=VSS}
T {replica of the M2 group} 850 -40 0 0 0.2 0.2 {}
N 820 -40 820 -10 {lab=replica}
N 820 -10 820 20 {lab=replica}
C {devices/lab_wire.sym} 820 -10 0 1 {name=l46 lab=replica}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 50 0 0 {name=R2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 50 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 80 0 1 {name=l48 lab=VSS}
T {replica of R1} 850 40 0 0 0.2 0.2 {}
N 820 -270 820 -200 {lab=sense}
N 820 -200 820 -100 {lab=sense}
N 820 -200 960 -200 {lab=sense}
N 960 -200 960 -100 {lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 940 -70 0 0 {name=M16
L=1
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
C {devices/lab_pin.sym} 920 -70 0 0 {name=l49 lab=kick}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 960 -40 0 1 {name=l51 lab=VSS}
T {holds sense low while stuck} 920 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -350 2 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l52 lab=VDDA}
T {keeps M14 off on a VDDA step} 700 -420 0 0 0.2 0.2 {}
N 960 -200 1060 -200 {lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -170 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l53 lab=VSS}

T {BIASOK driver} 1160 -400 0 0 0.4 0.4 {}
N 1060 -200 1110 -200 {lab=sense}
N 1110 -200 1120 -200 {lab=sense}
N 1120 -200 1160 -200 {lab=sense}
N 1120 -200 1120 -100 {lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -70 0 0 {name=MPD2
L=1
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
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l121 lab=PD}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l123 lab=VSS}
T {clears sense in power-down} 1060 10 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1110 -200 0 0 {name=l54 lab=sense}
N 1160 -260 1160 -200 {lab=sense}
N 1160 -200 1160 -140 {lab=sense}
N 1160 -260 1200 -260 {lab=sense}
N 1160 -140 1200 -140 {lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -260 0 0 {name=M17
L=0.5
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
C {devices/lab_pin.sym} 1240 -290 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 1240 -260 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -140 0 0 {name=M18
L=0.5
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
C {devices/lab_pin.sym} 1240 -140 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1240 -110 0 1 {name=l58 lab=VSS}
N 1240 -230 1240 -200 {lab=sense_b}
N 1240 -200 1240 -170 {lab=sense_b}
N 1240 -200 1280 -200 {lab=sense_b}
N 1280 -200 1320 -200 {lab=sense_b}
C {devices/lab_wire.sym} 1280 -200 0 0 {name=l59 lab=sense_b}
N 1320 -260 1320 -200 {lab=sense_b}
N 1320 -200 1320 -140 {lab=sense_b}
N 1320 -260 1360 -260 {lab=sense_b}
N 1320 -140 1360 -140 {lab=sense_b}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -260 0 0 {name=M19
L=0.5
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
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l60 lab=VDDA}
C {devices/lab_pin.sym} 1400 -260 0 1 {name=l61 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -140 0 0 {name=M20
L=0.5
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
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l63 lab=VSS}
N 1400 -230 1400 -200 {lab=BIASOK}
N 1400 -200 1400 -170 {lab=BIASOK}
N 1400 -200 1500 -200 {lab=BIASOK}
N 1500 -200 1560 -200 {lab=BIASOK}
N 1500 -200 1500 -100 {lab=BIASOK}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -70 0 0 {name=MPD3
L=1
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
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l124 lab=PD}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l126 lab=VSS}
T {holds the controller in reset while VDDA falls} 1440 10 0 0 0.2 0.2 {}
N 1560 -200 1700 -200 {lab=BIASOK}
C {devices/capa.sym} 1560 -170 0 0 {name=CwBIASOK
m=1
value=20f}
C {devices/lab_pin.sym} 1560 -140 0 1 {name=l64 lab=VSS}
T {wire load, estimate} 1590 -160 0 0 0.2 0.2 {}

T {Trim unit reference} 80 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 380 0 0 {name=M21
L=2
W=8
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
C {devices/lab_pin.sym} 900 380 0 0 {name=l65 lab=pout}
C {devices/lab_pin.sym} 940 350 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 940 380 0 1 {name=l67 lab=VDDA}
T {4 uA tail slews the branch gates} 1000 340 0 0 0.2 0.2 {}
N 940 410 940 440 {lab=tail}
N 840 440 890 440 {lab=tail}
N 890 440 940 440 {lab=tail}
N 940 440 1000 440 {lab=tail}
C {devices/lab_wire.sym} 890 440 0 0 {name=l68 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 500 0 0 {name=M22
L=8
W=40
nf=2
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
C {devices/lab_pin.sym} 840 500 0 1 {name=l69 lab=VDDA}
T {lvt pair, 0.6 mV sigma against VT ln 8,} 700 780 0 0 0.2 0.2 {}
T {small enough for qa and qb to start} 700 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 500 0 1 {name=M23
L=8
W=40
nf=2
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
C {devices/lab_pin.sym} 1000 500 0 0 {name=l70 lab=VDDA}
N 840 440 840 470 {lab=tail}
N 1000 440 1000 470 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 1 {name=M24
L=16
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
C {devices/lab_pin.sym} 840 620 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 840 650 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=M25
L=16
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
C {devices/lab_pin.sym} 1000 620 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l74 lab=VSS}
N 840 530 840 560 {lab=mirror}
N 840 560 840 590 {lab=mirror}
N 840 560 880 560 {lab=mirror}
N 880 560 920 560 {lab=mirror}
N 920 560 920 620 {lab=mirror}
N 880 620 920 620 {lab=mirror}
N 920 620 960 620 {lab=mirror}
C {devices/lab_wire.sym} 880 560 0 0 {name=l75 lab=mirror}
N 1000 530 1000 560 {lab=drive}
N 1000 560 1000 590 {lab=drive}
N 1000 560 1150 560 {lab=drive}
N 1150 560 1200 560 {lab=drive}
N 1200 500 1200 560 {lab=drive}
N 1200 300 1200 500 {lab=drive}
N 1200 500 1260 500 {lab=drive}
C {devices/lab_wire.sym} 1150 560 0 0 {name=l76 lab=drive}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 470 2 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l77 lab=VDDA}
T {dominant pole of the loop} 1290 480 0 0 0.2 0.2 {}
N 200 300 500 300 {lab=drive}
N 500 300 1200 300 {lab=drive}
N 1200 300 1400 300 {lab=drive}
N 200 300 200 380 {lab=drive}
N 500 300 500 380 {lab=drive}
N 1400 300 1400 380 {lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 220 380 0 0 {name=M26[1:2]
L=16
W=8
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
C {devices/lab_pin.sym} 240 350 0 1 {name=l78 lab=VDDA}
C {devices/lab_pin.sym} 240 380 0 1 {name=l79 lab=VDDA}
T {branch A, two units W 8 L 16} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 380 0 0 {name=M28[1:2]
L=16
W=8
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
C {devices/lab_pin.sym} 540 350 0 1 {name=l80 lab=VDDA}
C {devices/lab_pin.sym} 540 380 0 1 {name=l81 lab=VDDA}
T {branch B, matched to M26} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 380 0 0 {name=M27[1:4]
L=16
W=8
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
C {devices/lab_pin.sym} 1440 350 0 1 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} 1440 380 0 1 {name=l83 lab=VDDA}
T {ITRIM, four units, twice branch A} 1480 340 0 0 0.2 0.2 {}
N 1440 410 1440 440 {lab=ITRIM}
N 1440 440 1560 440 {lab=ITRIM}
N 1560 440 1700 440 {lab=ITRIM}
C {sky130_fd_pr/pnp_05v5.sym} 220 560 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 560 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 240 590 0 1 {name=l85 lab=VSS}
T {one pnp} 130 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 560 0 0 {name=R10
L=590
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 560 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 340 590 0 1 {name=l87 lab=VSS}
T {CTAT share, VBE over R} 280 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 520 0 0 {name=R11
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 520 0 0 {name=l88 lab=VSS}
T {PTAT share, VT ln 8 over R} 430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 560 0 0 {name=R12
L=590
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 560 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 640 590 0 1 {name=l90 lab=VSS}
T {matched to R10} 660 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 520 640 0 0 {name=Q2,Q3,Q4,Q5,Q6,Q7,Q8,Q9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 640 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 540 670 0 1 {name=l92 lab=VSS}
T {eight pnp, separate draws} 440 700 0 0 0.2 0.2 {}
N 540 550 540 580 {lab=qe}
N 540 580 540 610 {lab=qe}
C {devices/lab_wire.sym} 540 580 0 1 {name=l93 lab=qe}
C {sky130_fd_pr/pfet_01v8.sym} 120 380 0 0 {name=M29
L=8
W=0.5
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
C {devices/lab_pin.sym} 100 380 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 140 350 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 140 380 0 1 {name=l96 lab=VDDA}
T {start-up leak into A, drives} 20 250 0 0 0.2 0.2 {}
T {the loop out of zero current} 20 265 0 0 0.2 0.2 {}
N 240 410 240 460 {lab=qa}
N 140 410 140 460 {lab=qa}
N 140 460 240 460 {lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 40 380 0 0 {name=M32
L=4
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
C {devices/lab_pin.sym} 60 350 0 1 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 60 380 0 1 {name=l114 lab=VDDA}
N 60 410 60 460 {lab=qa}
N 60 460 140 460 {lab=qa}
T {M32 pulls A up while the reference carries} -240 200 0 0 0.2 0.2 {}
T {less than M34, from any state} -240 215 0 0 0.2 0.2 {}
N 20 380 -40 380 {lab=refok}
N -40 380 -40 425 {lab=refok}
N -40 425 -100 425 {lab=refok}
N -100 410 -100 425 {lab=refok}
N -100 425 -100 440 {lab=refok}
C {devices/lab_wire.sym} -70 425 0 0 {name=l115 lab=refok}
N 200 300 -160 300 {lab=drive}
N -160 300 -160 380 {lab=drive}
N -160 380 -140 380 {lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} -120 380 0 0 {name=M33
L=16
W=8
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
C {devices/lab_pin.sym} -100 350 0 1 {name=l116 lab=VDDA}
C {devices/lab_pin.sym} -100 380 0 1 {name=l117 lab=VDDA}
T {M33, one unit of A, senses the reference} -240 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 470 0 0 {name=M34T
L=6.25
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
C {devices/lab_pin.sym} -100 470 0 1 {name=l118 lab=VSS}
N -100 500 -100 530 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 560 0 0 {name=M34B
L=6.25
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
C {devices/lab_pin.sym} -100 560 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} -100 590 0 1 {name=l120 lab=VSS}
N -140 470 -160 470 {lab=nbias}
N -160 470 -160 560 {lab=nbias}
N -160 560 -140 560 {lab=nbias}
C {devices/lab_pin.sym} -160 520 0 0 {name=l121 lab=nbias}
T {M34, one core unit, trips at about half} -240 640 0 0 0.2 0.2 {}
T {the reference current at fast and hot,} -240 655 0 0 0.2 0.2 {}
T {where qb still keeps M22 and M23} -240 670 0 0 0.2 0.2 {}
T {out of triode} -240 685 0 0 0.2 0.2 {}
N 240 460 240 530 {lab=qa}
N 240 460 290 460 {lab=qa}
N 290 460 340 460 {lab=qa}
C {devices/lab_wire.sym} 290 460 0 0 {name=l97 lab=qa}
N 340 460 340 530 {lab=qa}
N 340 460 400 460 {lab=qa}
N 400 460 400 740 {lab=qa}
N 400 740 1100 740 {lab=qa}
N 1100 500 1100 740 {lab=qa}
N 1040 500 1100 500 {lab=qa}
N 540 410 540 460 {lab=qb}
N 540 460 540 490 {lab=qb}
N 540 460 590 460 {lab=qb}
N 590 460 640 460 {lab=qb}
C {devices/lab_wire.sym} 590 460 0 0 {name=l98 lab=qb}
N 640 460 640 530 {lab=qb}
N 640 460 720 460 {lab=qb}
N 720 460 720 500 {lab=qb}
N 720 500 800 500 {lab=qb}
