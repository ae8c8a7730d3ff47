v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_bbamp.sch         baseband amplifier, 20 dB, fully differential
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 40 -1460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -1400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 -1370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -600 0 0 {name=p3 lab=ENVP}
C {devices/ipin.sym} 60 -500 0 0 {name=p4 lab=ENVN}
C {devices/opin.sym} 1760 -880 0 0 {name=p5 lab=BBP}
C {devices/opin.sym} 1760 -460 0 0 {name=p6 lab=BBN}
C {devices/iopin.sym} 60 -290 0 0 {name=p7 lab=IBBB}
T {Nets sump, sumn, tail and cmsense are probed by the loop bench, so keep their names.} 40 -1320 0 0 0.2 0.2 {}

T {Bias} 60 -360 0 0 0.4 0.4 {}
N 60 -290 180 -290 {lab=IBBB}
N 180 -290 260 -290 {lab=IBBB}
N 260 -290 460 -290 {lab=IBBB}
N 180 -290 180 -260 {lab=IBBB}
N 180 -260 180 -100 {lab=IBBB}
N 180 -100 180 60 {lab=IBBB}
N 180 -260 220 -260 {lab=IBBB}
N 180 -100 220 -100 {lab=IBBB}
N 180 60 220 60 {lab=IBBB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -260 0 0 {name=MNB
L=8
W=16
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
C {devices/lab_pin.sym} 260 -260 0 1 {name=l1 lab=VSS}
N 260 -230 270 -230 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -230 1 0 {name=RSB
L=96.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 330 -230 0 1 {name=l102 lab=VSS}
T {0.23 V of degeneration, the loads' ratio in length at one width} 340 -245 0 0 0.2 0.2 {}
T {IBBB diode, 10 uA, the loads' L} 320 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=MNC
L=8
W=16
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
C {devices/lab_pin.sym} 260 -100 0 1 {name=l3 lab=VSS}
N 260 -70 270 -70 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -70 1 0 {name=RSC
L=96.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 330 -70 0 1 {name=l104 lab=VSS}
N 260 -130 340 -130 {lab=cmtail}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l5 lab=cmtail}
T {CMFB tail, equal to IBBB} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MNP
L=8
W=16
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
C {devices/lab_pin.sym} 260 60 0 1 {name=l6 lab=VSS}
N 260 90 270 90 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 90 1 0 {name=RSP
L=96.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 330 90 0 1 {name=l106 lab=VSS}
T {feeds the source diode, equal to IBBB} 160 190 0 0 0.2 0.2 {}
N 260 30 300 30 {lab=pbias}
N 300 30 340 30 {lab=pbias}
C {devices/lab_wire.sym} 300 30 0 0 {name=l8 lab=pbias}
N 340 30 400 30 {lab=pbias}
N 340 0 340 30 {lab=pbias}
N 340 0 360 0 {lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=MPB
L=1
W=4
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
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 400 0 0 1 {name=l10 lab=VDDA}
T {diode, 1:3 to each second-stage source} 480 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -740 0 0 {name=RREFT
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1340 -740 0 0 {name=l12 lab=VSS}
T {output common-mode reference,} 1200 -820 0 0 0.2 0.2 {}
T {VDDA divided to about 1.1 V} 1200 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -600 0 0 {name=RREFB
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -600 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l14 lab=VSS}
N 1360 -710 1360 -640 {lab=vref}
N 1360 -640 1360 -630 {lab=vref}
N 1360 -640 1390 -640 {lab=vref}
N 1390 -640 1420 -640 {lab=vref}
C {devices/lab_wire.sym} 1390 -640 0 0 {name=l15 lab=vref}

T {Input and feedback resistors} 120 -1260 0 0 0.4 0.4 {}
N 60 -600 170 -600 {lab=ENVP}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -600 3 0 {name=RINP
L=29.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -580 0 0 {name=l16 lab=VSS}
T {30 k, with the 15 k detector source 45 k} 100 -650 0 0 0.2 0.2 {}
N 60 -500 170 -500 {lab=ENVN}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -500 3 0 {name=RINN
L=29.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l17 lab=VSS}
N 300 -1160 370 -1160 {lab=sump}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1160 1 0 {name=RFP
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1180 0 0 {name=l18 lab=VSS}
T {450 k, ten times the input side for 20 dB} 470 -1195 0 0 0.2 0.2 {}
N 430 -1160 1700 -1160 {lab=BBN}
N 320 -880 370 -880 {lab=sumn}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -880 1 0 {name=RFN
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l19 lab=VSS}
N 430 -880 1100 -880 {lab=BBP}
N 230 -600 260 -600 {lab=sump}
N 260 -600 300 -600 {lab=sump}
C {devices/lab_wire.sym} 260 -600 0 0 {name=l20 lab=sump}
N 300 -600 360 -600 {lab=sump}
N 300 -1160 300 -600 {lab=sump}
N 360 -600 480 -600 {lab=sump}
C {devices/capa.sym} 360 -630 2 0 {name=Cwsump
m=1
value=5f}
C {devices/lab_pin.sym} 360 -660 0 1 {name=l21 lab=VSS}
N 230 -500 260 -500 {lab=sumn}
N 260 -500 320 -500 {lab=sumn}
C {devices/lab_wire.sym} 260 -500 0 0 {name=l22 lab=sumn}
N 320 -880 320 -500 {lab=sumn}
N 320 -500 380 -500 {lab=sumn}
N 380 -500 640 -500 {lab=sumn}
N 640 -600 640 -500 {lab=sumn}
N 640 -600 680 -600 {lab=sumn}
C {devices/capa.sym} 380 -470 0 0 {name=Cwsumn
m=1
value=5f}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l23 lab=VSS}
T {wire loads, estimates} 390 -420 0 0 0.2 0.2 {}

T {First stage} 480 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -720 0 0 {name=MPT
L=0.5
W=48
nf=24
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
C {devices/lab_pin.sym} 580 -720 0 0 {name=l24 lab=cmfb}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l26 lab=VDDA}
T {tail 30 uA set by the CMFB, six times its diode,} 700 -800 0 0 0.2 0.2 {}
T {short and wide for a low Vdsat} 700 -785 0 0 0.2 0.2 {}
N 620 -690 620 -660 {lab=tail}
N 520 -660 560 -660 {lab=tail}
N 560 -660 620 -660 {lab=tail}
N 620 -660 670 -660 {lab=tail}
N 670 -660 720 -660 {lab=tail}
N 720 -660 760 -660 {lab=tail}
C {devices/lab_wire.sym} 670 -660 0 0 {name=l27 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=M1
L=2
W=600
nf=60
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
N 520 -660 520 -630 {lab=tail}
N 520 -600 560 -600 {lab=tail}
N 560 -660 560 -600 {lab=tail}
T {lvt pmos pair runs on the 0.52 V detector common mode} 480 -840 0 0 0.2 0.2 {}
T {of slow_cold, well on the tail, 1200 um2 for offset} 480 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=M2
L=2
W=600
nf=60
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
N 720 -660 720 -630 {lab=tail}
N 720 -600 760 -600 {lab=tail}
N 760 -660 760 -600 {lab=tail}
T {matched to M1} 780 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN1
L=8
W=24
nf=12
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
C {devices/lab_pin.sym} 520 -400 0 1 {name=l28 lab=VSS}
N 520 -370 530 -370 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -370 1 0 {name=RS1
L=65.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 590 -370 0 1 {name=l108 lab=VSS}
T {15 uA load, L of 8 keeps its gm and offset share low,} 830 -300 0 0 0.2 0.2 {}
T {RS1 cuts its noise current and offset by three} 830 -285 0 0 0.2 0.2 {}
T {and is 1.41 wide, as at 0.35 its own mismatch led the offset} 830 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MN2
L=8
W=24
nf=12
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
C {devices/lab_pin.sym} 720 -400 0 1 {name=l30 lab=VSS}
N 720 -370 730 -370 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -370 1 0 {name=RS2
L=65.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -390 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 790 -370 0 1 {name=l110 lab=VSS}
T {matched to MN1} 800 -350 0 0 0.2 0.2 {}
N 460 -290 460 -330 {lab=IBBB}
N 460 -330 460 -400 {lab=IBBB}
N 460 -400 480 -400 {lab=IBBB}
N 460 -330 660 -330 {lab=IBBB}
N 660 -330 660 -400 {lab=IBBB}
N 660 -400 680 -400 {lab=IBBB}
N 520 -570 520 -470 {lab=d1}
N 520 -470 520 -430 {lab=d1}
N 720 -570 720 -450 {lab=d2}
N 720 -450 720 -430 {lab=d2}

T {Second stage} 940 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MN5
L=0.5
W=12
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
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l33 lab=VSS}
T {30 uA common source,} 940 -340 0 0 0.2 0.2 {}
T {short L for a far output pole} 940 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=MN6
L=0.5
W=12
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
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MP5
L=1
W=12
nf=6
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
C {devices/lab_pin.sym} 980 -560 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l38 lab=VDDA}
T {source, three times the pbias diode} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -560 0 0 {name=MP6
L=1
W=12
nf=6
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
C {devices/lab_pin.sym} 1240 -560 0 0 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 1280 -590 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 1280 -560 0 1 {name=l41 lab=VDDA}
N 520 -470 600 -470 {lab=d1}
N 600 -470 760 -470 {lab=d1}
N 760 -470 940 -470 {lab=d1}
N 940 -470 940 -400 {lab=d1}
N 940 -400 980 -400 {lab=d1}
N 760 -520 760 -470 {lab=d1}
C {devices/lab_wire.sym} 600 -470 0 0 {name=l42 lab=d1}
C {sky130_fd_pr/res_high_po_0p35.sym} 790 -520 3 0 {name=RZP
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 790 -500 0 0 {name=l43 lab=VSS}
T {20 k nulling resistor puts the Miller zero} 740 -440 0 0 0.2 0.2 {}
T {in the left half plane, near the output pole} 740 -425 0 0 0.2 0.2 {}
N 720 -450 1120 -450 {lab=d2}
N 1120 -450 1160 -450 {lab=d2}
N 1160 -450 1200 -450 {lab=d2}
N 1200 -450 1200 -400 {lab=d2}
N 1200 -400 1240 -400 {lab=d2}
N 1120 -520 1120 -450 {lab=d2}
C {devices/lab_wire.sym} 1160 -450 0 0 {name=l44 lab=d2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 -520 3 0 {name=RZN
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -500 0 0 {name=l45 lab=VSS}
N 820 -520 850 -520 {lab=zp}
N 850 -520 870 -520 {lab=zp}
C {devices/lab_wire.sym} 850 -520 0 0 {name=l60 lab=zp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -520 3 0 {name=CCP model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
T {Miller capacitor, 2.18 pF, sets the 1.6 MHz bandwidth and the margin} 760 -580 0 0 0.2 0.2 {}
N 930 -520 960 -520 {lab=BBP}
N 960 -520 960 -480 {lab=BBP}
N 960 -480 1020 -480 {lab=BBP}
N 1180 -520 1200 -520 {lab=zn}
N 1200 -520 1220 -520 {lab=zn}
C {devices/lab_wire.sym} 1200 -520 0 0 {name=l61 lab=zn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -520 3 0 {name=CCN model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
N 1020 -530 1020 -480 {lab=BBP}
N 1020 -480 1020 -430 {lab=BBP}
N 1020 -480 1100 -480 {lab=BBP}
N 1100 -700 1100 -480 {lab=BBP}
N 1100 -880 1100 -700 {lab=BBP}
N 1100 -700 1140 -700 {lab=BBP}
C {devices/capa.sym} 1140 -670 0 0 {name=CwBBP
m=1
value=10f}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l46 lab=VSS}
N 1280 -530 1280 -520 {lab=BBN}
N 1280 -520 1280 -460 {lab=BBN}
N 1280 -460 1280 -430 {lab=BBN}
N 1280 -460 1340 -460 {lab=BBN}
C {devices/capa.sym} 1340 -430 0 0 {name=CwBBN
m=1
value=10f}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=l47 lab=VSS}

T {Common-mode feedback} 1420 -1260 0 0 0.4 0.4 {}
N 1100 -880 1640 -880 {lab=BBP}
N 1640 -880 1760 -880 {lab=BBP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -820 0 0 {name=RCMP
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -820 0 0 {name=l48 lab=VSS}
T {as long as RFP, which the loop bench relies on} 1440 -930 0 0 0.2 0.2 {}
N 1640 -880 1640 -850 {lab=BBP}
N 1340 -460 1640 -460 {lab=BBN}
N 1640 -460 1700 -460 {lab=BBN}
N 1700 -460 1760 -460 {lab=BBN}
N 1700 -1160 1700 -460 {lab=BBN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -560 2 0 {name=RCMN
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 -560 0 1 {name=l49 lab=VSS}
N 1640 -530 1640 -460 {lab=BBN}
N 1640 -790 1640 -700 {lab=cmsense}
N 1640 -700 1640 -640 {lab=cmsense}
N 1640 -640 1640 -590 {lab=cmsense}
C {devices/lab_wire.sym} 1640 -700 0 1 {name=l50 lab=cmsense}
N 1620 -640 1640 -640 {lab=cmsense}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 1 {name=MC1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -640 0 0 {name=l51 lab=VSS}
T {W/L of 1 keeps the CM error near 10 mV} 1420 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -640 0 0 {name=MC2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -640 0 1 {name=l52 lab=VSS}
N 1460 -610 1460 -580 {lab=cmtail}
N 1460 -580 1520 -580 {lab=cmtail}
N 1520 -580 1580 -580 {lab=cmtail}
N 1580 -580 1580 -610 {lab=cmtail}
C {devices/lab_wire.sym} 1520 -580 0 0 {name=l53 lab=cmtail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -760 0 0 {name=MPC1
L=0.5
W=8
nf=4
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
C {devices/lab_pin.sym} 1580 -790 0 1 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 1580 -760 0 1 {name=l55 lab=VDDA}
T {diode, 1:6 to the tail} 1580 -860 0 0 0.2 0.2 {}
N 1580 -730 1580 -700 {lab=cmfb}
N 1580 -700 1580 -670 {lab=cmfb}
N 1540 -760 1520 -760 {lab=cmfb}
N 1520 -760 1520 -700 {lab=cmfb}
N 1520 -700 1550 -700 {lab=cmfb}
N 1550 -700 1580 -700 {lab=cmfb}
C {devices/lab_wire.sym} 1550 -700 0 0 {name=l56 lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -760 0 0 {name=MPC2
L=0.5
W=8
nf=4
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
C {devices/lab_pin.sym} 1460 -790 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1460 -760 0 1 {name=l58 lab=VDDA}
N 1460 -730 1460 -700 {lab=cmref}
N 1460 -700 1460 -670 {lab=cmref}
N 1420 -760 1400 -760 {lab=cmref}
N 1400 -760 1400 -700 {lab=cmref}
N 1400 -700 1430 -700 {lab=cmref}
N 1430 -700 1460 -700 {lab=cmref}
C {devices/lab_wire.sym} 1430 -700 0 0 {name=l59 lab=cmref}

T {Search filter} 1900 -1460 0 0 0.4 0.4 {}
T {While SEARCH is high, CFP and CFN sit across RFP and RFN and narrow the band for the trim search.} 1900 -1420 0 0 0.2 0.2 {}
C {devices/ipin.sym} 1940 -1280 0 0 {name=p8 lab=SEARCH}
N 1940 -1280 2000 -1280 {lab=SEARCH}
N 2000 -1330 2000 -1280 {lab=SEARCH}
N 2000 -1280 2000 -1230 {lab=SEARCH}
N 2000 -1330 2040 -1330 {lab=SEARCH}
N 2000 -1230 2040 -1230 {lab=SEARCH}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -1330 0 0 {name=MPISEARCH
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
C {devices/lab_pin.sym} 2080 -1360 0 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 2080 -1330 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -1230 0 0 {name=MNISEARCH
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
C {devices/lab_pin.sym} 2080 -1230 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2080 -1200 0 1 {name=l114 lab=VSS}
N 2080 -1300 2080 -1280 {lab=search_n}
N 2080 -1280 2080 -1260 {lab=search_n}
N 2080 -1280 2130 -1280 {lab=search_n}
N 2130 -1280 2180 -1280 {lab=search_n}
C {devices/lab_wire.sym} 2130 -1280 0 0 {name=l115 lab=search_n}
N 2180 -1330 2180 -1280 {lab=search_n}
N 2180 -1280 2180 -1230 {lab=search_n}
N 2180 -1330 2220 -1330 {lab=search_n}
N 2180 -1230 2220 -1230 {lab=search_n}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1330 0 0 {name=MPBSEARCH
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
C {devices/lab_pin.sym} 2260 -1360 0 1 {name=l116 lab=VDDA}
C {devices/lab_pin.sym} 2260 -1330 0 1 {name=l117 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -1230 0 0 {name=MNBSEARCH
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
C {devices/lab_pin.sym} 2260 -1230 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 2260 -1200 0 1 {name=l119 lab=VSS}
N 2260 -1300 2260 -1280 {lab=search_p}
N 2260 -1280 2260 -1260 {lab=search_p}
N 2260 -1280 2340 -1280 {lab=search_p}
C {devices/lab_pin.sym} 2340 -1280 0 1 {name=l120 lab=search_p}
T {SEARCH enters on VDDA through two inverters} 2000 -1180 0 0 0.2 0.2 {}

N 2060 -1120 2120 -1120 {lab=sump}
C {devices/lab_pin.sym} 2060 -1120 0 0 {name=l121 lab=sump}
N 2120 -1120 2220 -1120 {lab=sump}
N 2120 -1120 2120 -1090 {lab=sump}
N 2220 -1120 2220 -1090 {lab=sump}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1060 0 0 {name=MNSP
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
C {devices/lab_pin.sym} 2080 -1060 0 0 {name=l122 lab=search_p}
C {devices/lab_pin.sym} 2120 -1060 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1060 0 0 {name=MPSP
L=0.15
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
C {devices/lab_pin.sym} 2180 -1060 0 0 {name=l124 lab=search_n}
C {devices/lab_pin.sym} 2220 -1060 0 1 {name=l125 lab=VDDA}
T {transmission gate, 0.9 to 6.7 k} 2060 -1150 0 0 0.2 0.2 {}
T {over the summing node's 0.55 to 1.18 V} 2060 -1135 0 0 0.2 0.2 {}
N 2120 -1030 2120 -1000 {lab=linkp}
N 2220 -1030 2220 -1000 {lab=linkp}
N 2120 -1000 2220 -1000 {lab=linkp}
N 2220 -1000 2290 -1000 {lab=linkp}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 -1000 1 0 {name=RDP
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 -1020 0 0 {name=l126 lab=VSS}
T {8 k holds the loop gain under 0 dB past the output pole} 2260 -1070 0 0 0.2 0.2 {}
T {with the capacitor in, phase margin over 75 deg} 2260 -1055 0 0 0.2 0.2 {}
N 2350 -1000 2420 -1000 {lab=platep}
N 2420 -1000 2600 -1000 {lab=platep}
C {devices/lab_wire.sym} 2560 -1000 0 0 {name=l127 lab=platep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 -1000 3 0 {name=CFP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 2660 -1000 2720 -1000 {lab=BBN}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l128 lab=BBN}
T {2 pF with RFP, a band near 160 kHz in search;} 2560 -1060 0 0 0.2 0.2 {}
T {more settles too slowly after the RF mute's kick} 2560 -1045 0 0 0.2 0.2 {}

N 2420 -1000 2420 -980 {lab=platep}
N 2420 -980 2540 -980 {lab=platep}
N 2420 -980 2420 -960 {lab=platep}
N 2540 -980 2540 -960 {lab=platep}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -930 0 0 {name=MNSS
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
C {devices/lab_pin.sym} 2380 -930 0 0 {name=l129 lab=search_n}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -930 0 0 {name=MPSS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -930 0 0 {name=l131 lab=search_p}
C {devices/lab_pin.sym} 2540 -930 0 1 {name=l132 lab=VDDA}
N 2420 -900 2420 -880 {lab=shortmid}
N 2540 -900 2540 -880 {lab=shortmid}
N 2420 -880 2540 -880 {lab=shortmid}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 -850 0 0 {name=RSS
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -850 0 0 {name=l133 lab=VSS}
N 2420 -820 2420 -740 {lab=platen}
T {In listen the free plates are shorted, so they sit at the output} 2600 -930 0 0 0.2 0.2 {}
T {common mode and only the summing nodes' small difference} 2600 -915 0 0 0.2 0.2 {}
T {lands on them at SEARCH. 20 k keeps the short off the listen loop.} 2600 -900 0 0 0.2 0.2 {}

N 2060 -860 2120 -860 {lab=sumn}
C {devices/lab_pin.sym} 2060 -860 0 0 {name=l134 lab=sumn}
N 2120 -860 2220 -860 {lab=sumn}
N 2120 -860 2120 -830 {lab=sumn}
N 2220 -860 2220 -830 {lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -800 0 0 {name=MNSN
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
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l135 lab=search_p}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MPSN
L=0.15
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
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l137 lab=search_n}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l138 lab=VDDA}
T {matched to MNSP and MPSP} 2060 -700 0 0 0.2 0.2 {}
N 2120 -770 2120 -740 {lab=linkn}
N 2220 -770 2220 -740 {lab=linkn}
N 2120 -740 2220 -740 {lab=linkn}
N 2220 -740 2290 -740 {lab=linkn}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 -740 1 0 {name=RDN
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 -760 0 0 {name=l139 lab=VSS}
N 2350 -740 2420 -740 {lab=platen}
N 2420 -740 2600 -740 {lab=platen}
C {devices/lab_wire.sym} 2560 -740 0 0 {name=l140 lab=platen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 -740 3 0 {name=CFN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 2660 -740 2720 -740 {lab=BBP}
C {devices/lab_pin.sym} 2720 -740 0 1 {name=l141 lab=BBP}
T {matched to RDP and CFP} 2560 -700 0 0 0.2 0.2 {}
