v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_comp.sch          trimmed continuous-time comparator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -1460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -1400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -1370 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} 60 -1340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 60 -800 0 0 {name=p4 lab=BBP}
C {devices/ipin.sym} 60 -1160 0 0 {name=p5 lab=BBN}
C {devices/ipin.sym} 60 120 0 0 {name=p6 lab=TRIM4}
C {devices/ipin.sym} 60 380 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} 60 640 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} 60 900 0 0 {name=p9 lab=TRIM1}
C {devices/ipin.sym} 60 1160 0 0 {name=p10 lab=TRIM0}
C {devices/ipin.sym} 60 1420 0 0 {name=p11 lab=SEARCH}
C {devices/ipin.sym} 60 1680 0 0 {name=p12 lab=THREN}
C {devices/opin.sym} 1640 -850 0 0 {name=p13 lab=CMP}
C {devices/iopin.sym} 60 -740 0 0 {name=p14 lab=IBCMP}
C {devices/iopin.sym} 60 -210 0 0 {name=p15 lab=ITRIM}

T {Bias} 120 -640 0 0 0.4 0.4 {}
N 60 -740 260 -740 {lab=IBCMP}
N 260 -740 320 -740 {lab=IBCMP}
N 320 -740 400 -740 {lab=IBCMP}
N 320 -740 320 -710 {lab=IBCMP}
N 260 -740 260 -680 {lab=IBCMP}
N 260 -680 280 -680 {lab=IBCMP}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=MNB
L=16
W=16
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
C {devices/lab_pin.sym} 320 -680 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l2 lab=VSS}
T {IBCMP diode, 5 uA, large area for matching} 120 -600 0 0 0.2 0.2 {}
N 400 -740 400 -680 {lab=IBCMP}
N 400 -680 480 -680 {lab=IBCMP}
N 400 -680 400 -600 {lab=IBCMP}
N 400 -600 720 -600 {lab=IBCMP}
N 720 -600 720 -680 {lab=IBCMP}
N 720 -680 740 -680 {lab=IBCMP}
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MNTA
L=16
W=10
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
C {devices/lab_pin.sym} 520 -680 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l4 lab=VSS}
T {3 uA sinks, the trim units add about 2 uA a side} 440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -680 0 0 {name=MNTB
L=16
W=10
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
C {devices/lab_pin.sym} 780 -680 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 780 -650 0 1 {name=l6 lab=VSS}

T {Trim current} 40 -300 0 0 0.4 0.4 {}
N 60 -210 240 -210 {lab=ITRIM}
N 240 -390 240 -210 {lab=ITRIM}
N 240 -390 340 -390 {lab=ITRIM}
N 340 -390 420 -390 {lab=ITRIM}
N 340 -390 340 -360 {lab=ITRIM}
N 340 -360 340 -290 {lab=ITRIM}
N 340 -290 340 -220 {lab=ITRIM}
N 340 -360 380 -360 {lab=ITRIM}
N 340 -290 380 -290 {lab=ITRIM}
N 340 -220 380 -220 {lab=ITRIM}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MD1
L=20
W=22.2
nf=37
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
C {devices/lab_pin.sym} 420 -360 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -290 0 0 {name=MD2
L=20
W=22.2
nf=37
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
C {devices/lab_pin.sym} 420 -290 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MD3
L=20
W=22.2
nf=37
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
C {devices/lab_pin.sym} 420 -220 0 1 {name=l318 lab=VSS}
N 420 -330 420 -320 {}
N 420 -260 420 -250 {}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l300 lab=VSS}
T {ITRIM diode, the unit's stack with 37 fingers of} 480 -300 0 0 0.2 0.2 {}
T {its width, so each unit carries ITRIM/37} 480 -285 0 0 0.2 0.2 {}

T {Input stage} 440 -1260 0 0 0.4 0.4 {}
N 60 -800 380 -800 {lab=BBP}
N 380 -800 480 -800 {lab=BBP}
N 60 -1160 300 -1160 {lab=BBN}
N 300 -1160 700 -1160 {lab=BBN}
N 700 -1160 700 -800 {lab=BBN}
N 700 -800 740 -800 {lab=BBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -800 0 0 {name=M1
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 520 -800 0 1 {name=l9 lab=VSS}
T {lvt pair near weak inversion, its gm drops out} 100 -960 0 0 0.2 0.2 {}
T {of the step, sinks saturated from a 1.07 V input} 100 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -800 0 0 {name=M2
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 780 -800 0 1 {name=l10 lab=VSS}
T {matched to M1} 820 -780 0 0 0.2 0.2 {}
N 520 -770 520 -740 {lab=sa}
N 520 -740 520 -710 {lab=sa}
N 520 -740 570 -740 {lab=sa}
N 570 -740 620 -740 {lab=sa}
C {devices/lab_wire.sym} 570 -740 0 0 {name=l11 lab=sa}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -740 3 0 {name=RDA
L=58
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 650 -720 0 0 {name=l12 lab=VSS}
N 620 -740 620 -690 {lab=sa}
N 680 -740 680 -690 {lab=sb}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -690 3 0 {name=RDB
L=58
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 650 -670 0 0 {name=l301 lab=VSS}
T {the trim units steer into the} 540 -1025 0 0 0.2 0.2 {}
T {sources, so a step is one unit} 540 -1010 0 0 0.2 0.2 {}
T {through RDA and RDB, 4.3 mV} 540 -995 0 0 0.2 0.2 {}
N 680 -740 730 -740 {lab=sb}
N 730 -740 780 -740 {lab=sb}
C {devices/lab_wire.sym} 730 -740 0 0 {name=l13 lab=sb}
N 780 -770 780 -740 {lab=sb}
N 780 -740 780 -710 {lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -920 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -950 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 520 -920 0 1 {name=l15 lab=VDDA}
T {diode load, long for matching,} 220 -1010 0 0 0.2 0.2 {}
T {lvt for headroom} 220 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -920 0 0 {name=MP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -950 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 780 -920 0 1 {name=l17 lab=VDDA}
T {matched to MP1} 850 -900 0 0 0.2 0.2 {}
N 520 -890 520 -860 {lab=la}
N 520 -860 520 -830 {lab=la}
N 460 -860 520 -860 {lab=la}
N 460 -920 460 -860 {lab=la}
N 460 -920 480 -920 {lab=la}
N 460 -1040 460 -920 {lab=la}
N 460 -1040 600 -1040 {lab=la}
N 600 -1040 800 -1040 {lab=la}
N 800 -1040 1120 -1040 {lab=la}
C {devices/lab_wire.sym} 800 -1040 0 0 {name=l18 lab=la}
N 1120 -1040 1120 -920 {lab=la}
N 1120 -920 1140 -920 {lab=la}
N 780 -890 780 -860 {lab=lb}
N 780 -860 780 -830 {lab=lb}
N 720 -860 780 -860 {lab=lb}
N 720 -920 720 -860 {lab=lb}
N 720 -920 740 -920 {lab=lb}
N 720 -1000 720 -920 {lab=lb}
N 720 -1000 780 -1000 {lab=lb}
N 780 -1000 840 -1000 {lab=lb}
C {devices/lab_wire.sym} 780 -1000 0 0 {name=l19 lab=lb}
N 840 -1000 960 -1000 {lab=lb}
N 960 -1000 960 -920 {lab=lb}
N 960 -920 980 -920 {lab=lb}
C {devices/capa.sym} 600 -1070 2 0 {name=Cwla
m=1
value=10f}
C {devices/lab_pin.sym} 600 -1100 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 840 -970 0 0 {name=Cwlb
m=1
value=10f}
C {devices/lab_pin.sym} 840 -940 0 1 {name=l21 lab=VSS}
C {devices/capa.sym} 380 -830 2 0 {name=CwBBP
m=1
value=5f}
C {devices/lab_pin.sym} 380 -860 0 1 {name=l22 lab=VSS}
C {devices/capa.sym} 300 -1130 0 0 {name=CwBBN
m=1
value=5f}
C {devices/lab_pin.sym} 300 -1100 0 1 {name=l23 lab=VSS}
T {wire loads, estimates} 350 -1115 0 0 0.2 0.2 {}

T {Second stage and output} 960 -1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -920 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -950 0 1 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 1180 -920 0 1 {name=l25 lab=VDDA}
T {1:1 copy of the la load} 1150 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -920 0 0 {name=MP4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -950 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=l27 lab=VDDA}
T {1:1 copy of the lb load} 970 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -780 0 1 {name=MN3
L=8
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
C {devices/lab_pin.sym} 1020 -780 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l29 lab=VSS}
T {mirror folds the lb copy onto out,} 940 -720 0 0 0.2 0.2 {}
T {long for matching} 940 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -780 0 0 {name=MN4
L=8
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
C {devices/lab_pin.sym} 1180 -780 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1180 -750 0 1 {name=l31 lab=VSS}
T {matched to MN3} 1200 -720 0 0 0.2 0.2 {}
N 1020 -890 1020 -840 {lab=mir}
N 1020 -840 1020 -810 {lab=mir}
N 1020 -840 1060 -840 {lab=mir}
N 1060 -840 1100 -840 {lab=mir}
C {devices/lab_wire.sym} 1060 -840 0 0 {name=l32 lab=mir}
N 1100 -840 1100 -780 {lab=mir}
N 1060 -780 1100 -780 {lab=mir}
N 1100 -780 1140 -780 {lab=mir}
N 1180 -890 1180 -850 {lab=out}
N 1180 -850 1180 -810 {lab=out}
N 1180 -850 1220 -850 {lab=out}
N 1220 -850 1260 -850 {lab=out}
C {devices/lab_wire.sym} 1220 -850 0 0 {name=l33 lab=out}
N 1260 -910 1260 -850 {lab=out}
N 1260 -850 1260 -790 {lab=out}
N 1260 -910 1300 -910 {lab=out}
N 1260 -790 1300 -790 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -910 0 0 {name=MPO1
L=0.3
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
C {devices/lab_pin.sym} 1340 -940 0 1 {name=l34 lab=VDDD}
C {devices/lab_pin.sym} 1340 -910 0 1 {name=l35 lab=VDDD}
T {long L limits crowbar} 1300 -1000 0 0 0.2 0.2 {}
T {current at the trip} 1300 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -790 0 0 {name=MNO1
L=0.3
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
C {devices/lab_pin.sym} 1340 -790 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1340 -760 0 1 {name=l37 lab=VSS}
N 1340 -880 1340 -850 {lab=outn}
N 1340 -850 1340 -820 {lab=outn}
N 1340 -850 1380 -850 {lab=outn}
N 1380 -850 1420 -850 {lab=outn}
C {devices/lab_wire.sym} 1380 -850 0 0 {name=l38 lab=outn}
N 1420 -910 1420 -850 {lab=outn}
N 1420 -850 1420 -790 {lab=outn}
N 1420 -910 1460 -910 {lab=outn}
N 1420 -790 1460 -790 {lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -910 0 0 {name=MPO2
L=0.15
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
C {devices/lab_pin.sym} 1500 -940 0 1 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1500 -910 0 1 {name=l40 lab=VDDD}
T {last inverter on VDDD} 1460 -1000 0 0 0.2 0.2 {}
T {drives CMP rail to rail} 1460 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -790 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 1500 -790 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1500 -760 0 1 {name=l42 lab=VSS}
N 1500 -880 1500 -850 {lab=CMP}
N 1500 -850 1500 -820 {lab=CMP}
N 1500 -850 1640 -850 {lab=CMP}

T {Logic inputs} 100 -60 0 0 0.4 0.4 {}
T {minimum inverters give both phases} 100 0 0 0 0.2 0.2 {}
N 60 120 140 120 {lab=TRIM4}
N 140 60 140 120 {lab=TRIM4}
N 140 120 140 180 {lab=TRIM4}
N 140 60 180 60 {lab=TRIM4}
N 140 180 180 180 {lab=TRIM4}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MPITRIM4
L=0.15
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 220 60 0 1 {name=l102 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MNITRIM4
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
C {devices/lab_pin.sym} 220 180 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 210 0 1 {name=l104 lab=VSS}
N 220 90 220 120 {lab=trim4_n}
N 220 120 220 150 {lab=trim4_n}
N 220 120 260 120 {lab=trim4_n}
N 260 120 300 120 {lab=trim4_n}
N 300 60 300 120 {lab=trim4_n}
N 300 120 300 180 {lab=trim4_n}
N 300 60 340 60 {lab=trim4_n}
N 300 180 340 180 {lab=trim4_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 60 0 0 {name=MPBTRIM4
L=0.15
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
C {devices/lab_pin.sym} 380 30 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 380 60 0 1 {name=l106 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MNBTRIM4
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
C {devices/lab_pin.sym} 380 180 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 380 210 0 1 {name=l108 lab=VSS}
N 380 90 380 120 {lab=trim4_p}
N 380 120 380 150 {lab=trim4_p}
N 380 120 460 120 {lab=trim4_p}
N 460 80 460 120 {lab=trim4_p}
N 460 80 500 80 {lab=trim4_p}
N 500 80 540 80 {lab=trim4_p}
C {devices/lab_wire.sym} 500 80 0 0 {name=l109 lab=trim4_p}
N 260 120 260 240 {lab=trim4_n}
N 260 240 380 240 {lab=trim4_n}
N 380 240 520 240 {lab=trim4_n}
C {devices/lab_wire.sym} 380 240 0 0 {name=l110 lab=trim4_n}
N 520 120 520 240 {lab=trim4_n}
N 520 120 540 120 {lab=trim4_n}

N 60 380 140 380 {lab=TRIM3}
N 140 320 140 380 {lab=TRIM3}
N 140 380 140 440 {lab=TRIM3}
N 140 320 180 320 {lab=TRIM3}
N 140 440 180 440 {lab=TRIM3}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPITRIM3
L=0.15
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 220 320 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MNITRIM3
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
C {devices/lab_pin.sym} 220 440 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 220 470 0 1 {name=l114 lab=VSS}
N 220 350 220 380 {lab=trim3_n}
N 220 380 220 410 {lab=trim3_n}
N 220 380 260 380 {lab=trim3_n}
N 260 380 300 380 {lab=trim3_n}
N 300 320 300 380 {lab=trim3_n}
N 300 380 300 440 {lab=trim3_n}
N 300 320 340 320 {lab=trim3_n}
N 300 440 340 440 {lab=trim3_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MPBTRIM3
L=0.15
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
C {devices/lab_pin.sym} 380 290 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 380 320 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNBTRIM3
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
C {devices/lab_pin.sym} 380 440 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 380 470 0 1 {name=l118 lab=VSS}
N 380 350 380 380 {lab=trim3_p}
N 380 380 380 410 {lab=trim3_p}
N 380 380 460 380 {lab=trim3_p}
N 460 340 460 380 {lab=trim3_p}
N 460 340 500 340 {lab=trim3_p}
N 500 340 540 340 {lab=trim3_p}
C {devices/lab_wire.sym} 500 340 0 0 {name=l119 lab=trim3_p}
N 260 380 260 500 {lab=trim3_n}
N 260 500 380 500 {lab=trim3_n}
N 380 500 520 500 {lab=trim3_n}
C {devices/lab_wire.sym} 380 500 0 0 {name=l120 lab=trim3_n}
N 520 380 520 500 {lab=trim3_n}
N 520 380 540 380 {lab=trim3_n}

N 60 640 140 640 {lab=TRIM2}
N 140 580 140 640 {lab=TRIM2}
N 140 640 140 700 {lab=TRIM2}
N 140 580 180 580 {lab=TRIM2}
N 140 700 180 700 {lab=TRIM2}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MPITRIM2
L=0.15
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
C {devices/lab_pin.sym} 220 550 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 220 580 0 1 {name=l122 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNITRIM2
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
C {devices/lab_pin.sym} 220 700 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 730 0 1 {name=l124 lab=VSS}
N 220 610 220 640 {lab=trim2_n}
N 220 640 220 670 {lab=trim2_n}
N 220 640 260 640 {lab=trim2_n}
N 260 640 300 640 {lab=trim2_n}
N 300 580 300 640 {lab=trim2_n}
N 300 640 300 700 {lab=trim2_n}
N 300 580 340 580 {lab=trim2_n}
N 300 700 340 700 {lab=trim2_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 580 0 0 {name=MPBTRIM2
L=0.15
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
C {devices/lab_pin.sym} 380 550 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 380 580 0 1 {name=l126 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 700 0 0 {name=MNBTRIM2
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
C {devices/lab_pin.sym} 380 700 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 380 730 0 1 {name=l128 lab=VSS}
N 380 610 380 640 {lab=trim2_p}
N 380 640 380 670 {lab=trim2_p}
N 380 640 460 640 {lab=trim2_p}
N 460 600 460 640 {lab=trim2_p}
N 460 600 500 600 {lab=trim2_p}
N 500 600 540 600 {lab=trim2_p}
C {devices/lab_wire.sym} 500 600 0 0 {name=l129 lab=trim2_p}
N 260 640 260 760 {lab=trim2_n}
N 260 760 380 760 {lab=trim2_n}
N 380 760 520 760 {lab=trim2_n}
C {devices/lab_wire.sym} 380 760 0 0 {name=l130 lab=trim2_n}
N 520 640 520 760 {lab=trim2_n}
N 520 640 540 640 {lab=trim2_n}

N 60 900 140 900 {lab=TRIM1}
N 140 840 140 900 {lab=TRIM1}
N 140 900 140 960 {lab=TRIM1}
N 140 840 180 840 {lab=TRIM1}
N 140 960 180 960 {lab=TRIM1}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MPITRIM1
L=0.15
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
C {devices/lab_pin.sym} 220 810 0 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 220 840 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MNITRIM1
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
C {devices/lab_pin.sym} 220 960 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 220 990 0 1 {name=l134 lab=VSS}
N 220 870 220 900 {lab=trim1_n}
N 220 900 220 930 {lab=trim1_n}
N 220 900 260 900 {lab=trim1_n}
N 260 900 300 900 {lab=trim1_n}
N 300 840 300 900 {lab=trim1_n}
N 300 900 300 960 {lab=trim1_n}
N 300 840 340 840 {lab=trim1_n}
N 300 960 340 960 {lab=trim1_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=MPBTRIM1
L=0.15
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
C {devices/lab_pin.sym} 380 810 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 380 840 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MNBTRIM1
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
C {devices/lab_pin.sym} 380 960 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 380 990 0 1 {name=l138 lab=VSS}
N 380 870 380 900 {lab=trim1_p}
N 380 900 380 930 {lab=trim1_p}
N 380 900 460 900 {lab=trim1_p}
N 460 860 460 900 {lab=trim1_p}
N 460 860 500 860 {lab=trim1_p}
N 500 860 540 860 {lab=trim1_p}
C {devices/lab_wire.sym} 500 860 0 0 {name=l139 lab=trim1_p}
N 260 900 260 1020 {lab=trim1_n}
N 260 1020 380 1020 {lab=trim1_n}
N 380 1020 520 1020 {lab=trim1_n}
C {devices/lab_wire.sym} 380 1020 0 0 {name=l140 lab=trim1_n}
N 520 900 520 1020 {lab=trim1_n}
N 520 900 540 900 {lab=trim1_n}

N 60 1160 140 1160 {lab=TRIM0}
N 140 1100 140 1160 {lab=TRIM0}
N 140 1160 140 1220 {lab=TRIM0}
N 140 1100 180 1100 {lab=TRIM0}
N 140 1220 180 1220 {lab=TRIM0}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPITRIM0
L=0.15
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
C {devices/lab_pin.sym} 220 1070 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l142 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=MNITRIM0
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
C {devices/lab_pin.sym} 220 1220 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l144 lab=VSS}
N 220 1130 220 1160 {lab=trim0_n}
N 220 1160 220 1190 {lab=trim0_n}
N 220 1160 260 1160 {lab=trim0_n}
N 260 1160 300 1160 {lab=trim0_n}
N 300 1100 300 1160 {lab=trim0_n}
N 300 1160 300 1220 {lab=trim0_n}
N 300 1100 340 1100 {lab=trim0_n}
N 300 1220 340 1220 {lab=trim0_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=MPBTRIM0
L=0.15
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
C {devices/lab_pin.sym} 380 1070 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l146 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 1220 0 0 {name=MNBTRIM0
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
C {devices/lab_pin.sym} 380 1220 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 380 1250 0 1 {name=l148 lab=VSS}
N 380 1130 380 1160 {lab=trim0_p}
N 380 1160 380 1190 {lab=trim0_p}
N 380 1160 460 1160 {lab=trim0_p}
N 460 1120 460 1160 {lab=trim0_p}
N 460 1120 500 1120 {lab=trim0_p}
N 500 1120 540 1120 {lab=trim0_p}
C {devices/lab_wire.sym} 500 1120 0 0 {name=l149 lab=trim0_p}
N 260 1160 260 1280 {lab=trim0_n}
N 260 1280 380 1280 {lab=trim0_n}
N 380 1280 520 1280 {lab=trim0_n}
C {devices/lab_wire.sym} 380 1280 0 0 {name=l150 lab=trim0_n}
N 520 1160 520 1280 {lab=trim0_n}
N 520 1160 540 1160 {lab=trim0_n}

N 60 1420 140 1420 {lab=SEARCH}
N 140 1360 140 1420 {lab=SEARCH}
N 140 1420 140 1480 {lab=SEARCH}
N 140 1360 180 1360 {lab=SEARCH}
N 140 1480 180 1480 {lab=SEARCH}
C {sky130_fd_pr/pfet_01v8.sym} 200 1360 0 0 {name=MPISEARCH
L=0.15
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
C {devices/lab_pin.sym} 220 1330 0 1 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 220 1360 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=MNISEARCH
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
C {devices/lab_pin.sym} 220 1480 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l154 lab=VSS}
N 220 1390 220 1420 {lab=search_n}
N 220 1420 220 1450 {lab=search_n}
N 220 1420 260 1420 {lab=search_n}
N 260 1420 300 1420 {lab=search_n}
N 300 1360 300 1420 {lab=search_n}
N 300 1420 300 1480 {lab=search_n}
N 300 1360 340 1360 {lab=search_n}
N 300 1480 340 1480 {lab=search_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 1360 0 0 {name=MPBSEARCH
L=0.15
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
C {devices/lab_pin.sym} 380 1330 0 1 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} 380 1360 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 1480 0 0 {name=MNBSEARCH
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
C {devices/lab_pin.sym} 380 1480 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 380 1510 0 1 {name=l158 lab=VSS}
N 380 1390 380 1420 {lab=search_p}
N 380 1420 380 1450 {lab=search_p}
N 380 1420 460 1420 {lab=search_p}
N 460 1380 460 1420 {lab=search_p}
N 460 1380 500 1380 {lab=search_p}
N 500 1380 540 1380 {lab=search_p}
C {devices/lab_wire.sym} 500 1380 0 0 {name=l159 lab=search_p}
N 260 1420 260 1540 {lab=search_n}
N 260 1540 380 1540 {lab=search_n}
N 380 1540 520 1540 {lab=search_n}
C {devices/lab_wire.sym} 380 1540 0 0 {name=l160 lab=search_n}
N 520 1420 520 1540 {lab=search_n}
N 520 1420 540 1420 {lab=search_n}

N 60 1680 140 1680 {lab=THREN}
N 140 1620 140 1680 {lab=THREN}
N 140 1680 140 1740 {lab=THREN}
N 140 1620 180 1620 {lab=THREN}
N 140 1740 180 1740 {lab=THREN}
C {sky130_fd_pr/pfet_01v8.sym} 200 1620 0 0 {name=MPITHREN
L=0.15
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
C {devices/lab_pin.sym} 220 1590 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l162 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1740 0 0 {name=MNITHREN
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
C {devices/lab_pin.sym} 220 1740 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l164 lab=VSS}
N 220 1650 220 1680 {lab=thren_n}
N 220 1680 220 1710 {lab=thren_n}
N 220 1680 260 1680 {lab=thren_n}
N 260 1680 300 1680 {lab=thren_n}
N 300 1620 300 1680 {lab=thren_n}
N 300 1680 300 1740 {lab=thren_n}
N 300 1620 340 1620 {lab=thren_n}
N 300 1740 340 1740 {lab=thren_n}
C {sky130_fd_pr/pfet_01v8.sym} 360 1620 0 0 {name=MPBTHREN
L=0.15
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
C {devices/lab_pin.sym} 380 1590 0 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 380 1620 0 1 {name=l166 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 1740 0 0 {name=MNBTHREN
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
C {devices/lab_pin.sym} 380 1740 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 380 1770 0 1 {name=l168 lab=VSS}
N 380 1650 380 1680 {lab=thren_p}
N 380 1680 380 1710 {lab=thren_p}
N 380 1680 460 1680 {lab=thren_p}
N 460 1640 460 1680 {lab=thren_p}
N 460 1640 500 1640 {lab=thren_p}
N 500 1640 540 1640 {lab=thren_p}
C {devices/lab_wire.sym} 500 1640 0 0 {name=l169 lab=thren_p}
N 260 1680 260 1800 {lab=thren_n}
N 260 1800 380 1800 {lab=thren_n}
N 380 1800 520 1800 {lab=thren_n}
C {devices/lab_wire.sym} 380 1800 0 0 {name=l170 lab=thren_n}
N 520 1680 520 1800 {lab=thren_n}
N 520 1680 540 1680 {lab=thren_n}

T {Trim unit groups} 560 -60 0 0 0.4 0.4 {}
T {A high bit steers its group from sa to sb.} 560 -20 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 100 0 0 {name=XTRIM4[15:0]}
C {devices/lab_pin.sym} 600 20 0 0 {name=l201 lab=sb}
C {devices/lab_pin.sym} 640 20 0 1 {name=l202 lab=sa}
C {devices/lab_pin.sym} 600 180 0 0 {name=l203 lab=ITRIM}
C {devices/lab_pin.sym} 640 180 0 1 {name=l204 lab=VSS}
T {TRIM4 group, 16 units} 720 100 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 360 0 0 {name=XTRIM3[7:0]}
C {devices/lab_pin.sym} 600 280 0 0 {name=l205 lab=sb}
C {devices/lab_pin.sym} 640 280 0 1 {name=l206 lab=sa}
C {devices/lab_pin.sym} 600 440 0 0 {name=l207 lab=ITRIM}
C {devices/lab_pin.sym} 640 440 0 1 {name=l208 lab=VSS}
T {TRIM3 group, 8 units} 720 360 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 620 0 0 {name=XTRIM2[3:0]}
C {devices/lab_pin.sym} 600 540 0 0 {name=l209 lab=sb}
C {devices/lab_pin.sym} 640 540 0 1 {name=l210 lab=sa}
C {devices/lab_pin.sym} 600 700 0 0 {name=l211 lab=ITRIM}
C {devices/lab_pin.sym} 640 700 0 1 {name=l212 lab=VSS}
T {TRIM2 group, 4 units} 720 620 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 880 0 0 {name=XTRIM1[1:0]}
C {devices/lab_pin.sym} 600 800 0 0 {name=l213 lab=sb}
C {devices/lab_pin.sym} 640 800 0 1 {name=l214 lab=sa}
C {devices/lab_pin.sym} 600 960 0 0 {name=l215 lab=ITRIM}
C {devices/lab_pin.sym} 640 960 0 1 {name=l216 lab=VSS}
T {TRIM1 group, 2 units} 720 880 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 1140 0 0 {name=XTRIM0}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l217 lab=sb}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l218 lab=sa}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l219 lab=ITRIM}
C {devices/lab_pin.sym} 640 1220 0 1 {name=l220 lab=VSS}
T {TRIM0, 1 unit} 720 1140 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 1400 0 0 {name=XSEARCH}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l221 lab=sa}
C {devices/lab_pin.sym} 640 1320 0 1 {name=l222 lab=VDDA}
C {devices/lab_pin.sym} 600 1480 0 0 {name=l223 lab=ITRIM}
C {devices/lab_pin.sym} 640 1480 0 1 {name=l224 lab=VSS}
T {SEARCH unit, half a step,} 720 1400 0 0 0.2 0.2 {}
T {dumped to VDDA when low} 720 1415 0 0 0.2 0.2 {}
C {bw_trim_unit.sym} 620 1660 0 0 {name=XTHREN[3:0]}
C {devices/lab_pin.sym} 600 1580 0 0 {name=l225 lab=sb}
C {devices/lab_pin.sym} 640 1580 0 1 {name=l226 lab=VDDA}
C {devices/lab_pin.sym} 600 1740 0 0 {name=l227 lab=ITRIM}
C {devices/lab_pin.sym} 640 1740 0 1 {name=l228 lab=VSS}
T {THREN units, 2 steps, 5 sigma of noise} 720 1660 0 0 0.2 0.2 {}
T {over the residual aim} 720 1675 0 0 0.2 0.2 {}
