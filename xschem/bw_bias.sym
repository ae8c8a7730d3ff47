v {xschem version=3.4.5 file_version=1.2
* ==========================================================================
* bw_bias.sym          beta-multiplier bias and trim reference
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
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=IBLNA dir=out}
T {IBLNA} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=IBDET dir=out}
T {IBDET} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=IBBB dir=out}
T {IBBB} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=IBCMP dir=out}
T {IBCMP} 95 54 0 1 0.2 0.2 {}
L 4 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ITRIM dir=out}
T {ITRIM} 95 74 0 1 0.2 0.2 {}
L 4 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=BIASOK dir=out}
T {BIASOK} 95 94 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
T {PD} -95 34 0 0 0.2 0.2 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
