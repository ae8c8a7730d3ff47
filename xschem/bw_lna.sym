v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bw_lna.sym           symbol of the cascode RF stage
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 -40 -60 -40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RFOUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBLNA dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SEARCH dir=in}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {VDDA} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {RFIN} -55 -10 0 0 0.15 0.15 {}
T {RFOUT} 55 -10 0 1 0.15 0.15 {}
T {IBLNA} -55 30 0 0 0.15 0.15 {}
T {SEARCH} -55 -50 0 0 0.15 0.15 {}
