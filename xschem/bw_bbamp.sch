v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bw_bbamp.sch         baseband amplifier, 20 dB, fully differential
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/bw_bbamp.py. Edit the device list there, not here.} -300 -160 0 0 0.3 0.3 {}
T {Bias} 840 -120 0 0 0.5 0.5 {}
T {IBBB diode, 10 uA, the loads' L} 1020 -20 0 0 0.25 0.25 {}
T {CMFB tail, equal to IBBB} 1020 120 0 0 0.25 0.25 {}
T {feeds the source diode, equal to IBBB} 1020 260 0 0 0.25 0.25 {}
T {diode, 1:3 to each second-stage source} 1020 400 0 0 0.25 0.25 {}
T {output common-mode reference, VDDA divided to about 1.1 V} 1020 540 0 0 0.25 0.25 {}
T {Feedback network} 1740 -120 0 0 0.5 0.5 {}
T {Nets sump, sumn and cmsense are probed by the loop bench, so keep their names.} 1740 -80 0 0 0.3 0.3 {}
T {30 k, with the 15 k detector source 45 k} 1920 -20 0 0 0.25 0.25 {}
T {450 k, ten times the input side for 20 dB} 1920 260 0 0 0.25 0.25 {}
T {wire load, estimate} 1920 540 0 0 0.25 0.25 {}
T {wire load, estimate} 1920 680 0 0 0.25 0.25 {}
T {First stage} 2640 -120 0 0 0.5 0.5 {}
T {tail 30 uA set by the CMFB, six times its diode, short and wide for a low Vdsat} 2820 -20 0 0 0.25 0.25 {}
T {lvt pmos pair runs on the 0.58 V detector common mode of slow_cold, well on the tail, 600 um2 for offset} 2820 120 0 0 0.25 0.25 {}
T {matched to M1} 2820 260 0 0 0.25 0.25 {}
T {15 uA load, L of 8 keeps its gm and offset share low} 2820 400 0 0 0.25 0.25 {}
T {matched to MN1} 2820 540 0 0 0.25 0.25 {}
T {Second stage} 3540 -120 0 0 0.5 0.5 {}
T {30 uA common source, short L for a far output pole} 3720 -20 0 0 0.25 0.25 {}
T {source, three times the pbias diode} 3720 260 0 0 0.25 0.25 {}
T {20 k nulling resistor puts the Miller zero in the left half plane, near the output pole} 3720 540 0 0 0.25 0.25 {}
T {Miller capacitor, 1 pF} 3720 820 0 0 0.25 0.25 {}
T {wire load, estimate} 3720 1100 0 0 0.25 0.25 {}
T {wire load, estimate} 3720 1240 0 0 0.25 0.25 {}
T {Common-mode feedback} 4440 -120 0 0 0.5 0.5 {}
T {as long as RFP, which the loop bench relies on} 4620 -20 0 0 0.25 0.25 {}
T {W/L of 1 keeps the CM error near 10 mV} 4620 260 0 0 0.25 0.25 {}
T {diode, 1:6 to the tail} 4620 540 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ENVP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=ENVN}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=BBP}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=BBN}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=IBBB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNB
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
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l1 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MNC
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
spiceprefix=X}
C {devices/lab_pin.sym} 920 110 0 0 {name=l5 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 880 140 0 1 {name=l6 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 920 170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=MNP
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
spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 280 0 1 {name=l10 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 920 310 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MPB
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
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 420 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 390 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 420 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 560 0 0 {name=RREFT
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 530 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 590 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 560 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 700 0 0 {name=RREFB
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l20 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 730 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 700 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RINP
L=29.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 sig_type=std_logic lab=ENVP}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 140 0 0 {name=RINN
L=29.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 110 0 0 {name=l26 sig_type=std_logic lab=ENVN}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l27 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1780 140 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 280 0 0 {name=RFP
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l29 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 1800 310 0 0 {name=l30 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1780 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 420 0 0 {name=RFN
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l32 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l33 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 560 0 0 {name=Cwsump
m=1
value=5f}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l35 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 700 0 0 {name=Cwsumn
m=1
value=5f}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l37 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MPT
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
spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l40 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 140 0 0 {name=M1
L=2
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2680 140 0 1 {name=l44 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2720 110 0 0 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2720 140 0 0 {name=l46 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 280 0 0 {name=M2
L=2
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 310 0 0 {name=l47 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2680 280 0 1 {name=l48 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l50 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2700 420 0 0 {name=MN1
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
spiceprefix=X}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2680 420 0 1 {name=l52 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 560 0 0 {name=MN2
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
spiceprefix=X}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l55 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2680 560 0 1 {name=l56 sig_type=std_logic lab=IBBB}
C {devices/lab_pin.sym} 2720 590 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 560 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN5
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
spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l59 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 140 0 0 {name=MN6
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
spiceprefix=X}
C {devices/lab_pin.sym} 3620 110 0 0 {name=l63 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 3580 140 0 1 {name=l64 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 140 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 280 0 0 {name=MP5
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
spiceprefix=X}
C {devices/lab_pin.sym} 3620 310 0 0 {name=l67 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 3580 280 0 1 {name=l68 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 250 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3620 280 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 420 0 0 {name=MP6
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
spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l71 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 3580 420 0 1 {name=l72 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l74 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 560 0 0 {name=RZP
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 530 0 0 {name=l75 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3600 590 0 0 {name=l76 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 3580 560 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 700 0 0 {name=RZN
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 670 0 0 {name=l78 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3600 730 0 0 {name=l79 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 3580 700 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 840 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 810 0 0 {name=l81 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 3600 870 0 0 {name=l82 sig_type=std_logic lab=BBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 980 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 950 0 0 {name=l83 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 3600 1010 0 0 {name=l84 sig_type=std_logic lab=BBN}
C {devices/capa.sym} 3600 1120 0 0 {name=CwBBP
m=1
value=10f}
C {devices/lab_pin.sym} 3600 1090 0 0 {name=l85 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 3600 1150 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3600 1260 0 0 {name=CwBBN
m=1
value=10f}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l87 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 3600 1290 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 0 0 0 {name=RCMP
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l89 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l90 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 140 0 0 {name=RCMN
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 110 0 0 {name=l92 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l93 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 4480 140 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 280 0 0 {name=MC1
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
spiceprefix=X}
C {devices/lab_pin.sym} 4520 250 0 0 {name=l95 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4480 280 0 1 {name=l96 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 4520 310 0 0 {name=l97 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 4520 280 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 420 0 0 {name=MC2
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
spiceprefix=X}
C {devices/lab_pin.sym} 4520 390 0 0 {name=l99 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 4480 420 0 1 {name=l100 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 4520 450 0 0 {name=l101 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 4520 420 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 560 0 0 {name=MPC1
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
spiceprefix=X}
C {devices/lab_pin.sym} 4520 590 0 0 {name=l103 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4480 560 0 1 {name=l104 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4520 530 0 0 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4520 560 0 0 {name=l106 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 700 0 0 {name=MPC2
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
spiceprefix=X}
C {devices/lab_pin.sym} 4520 730 0 0 {name=l107 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 4480 700 0 1 {name=l108 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 4520 670 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4520 700 0 0 {name=l110 sig_type=std_logic lab=VDDA}
