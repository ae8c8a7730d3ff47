v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bw_bbamp.sym         baseband amplifier, 20 dB, fully differential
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
B 4 -100 -20 100 160 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
L 4 -120 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ENVP dir=in}
L 4 -120 40 -100 40 {}
T {ENVP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ENVN dir=in}
L 4 -120 60 -100 60 {}
T {ENVN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=BBP dir=out}
L 4 -120 80 -100 80 {}
T {BBP} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=BBN dir=out}
L 4 -120 100 -100 100 {}
T {BBN} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IBBB dir=inout}
L 4 -120 120 -100 120 {}
T {IBBB} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SEARCH dir=in}
L 4 -120 140 -100 140 {}
T {SEARCH} -95 134 0 0 0.2 0.2 {}
