v {xschem version=3.4.5 file_version=1.2
* ==========================================================================
* bw_pwr.sym           power headers, PD buffer and output clamps
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
T {PD} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VDDA dir=inout}
T {VDDA} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VDDD dir=inout}
T {VDDD} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=READYI dir=in}
T {READYI} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=DOUTI dir=in}
T {DOUTI} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=WAKEI dir=in}
T {WAKEI} -95 134 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=READY dir=out}
T {READY} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=DOUT dir=out}
T {DOUT} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=WAKE dir=out}
T {WAKE} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=PDBIAS dir=out}
T {PDBIAS} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
