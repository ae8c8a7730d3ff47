v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bw_comp.sym          trimmed continuous-time comparator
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
B 4 -100 -20 100 300 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
L 4 -120 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDDD dir=inout}
L 4 -120 20 -100 20 {}
T {VDDD} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=BBP dir=in}
L 4 -120 60 -100 60 {}
T {BBP} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=BBN dir=in}
L 4 -120 80 -100 80 {}
T {BBN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM4 dir=in}
L 4 -120 100 -100 100 {}
T {TRIM4} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM3 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM3} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM2 dir=in}
L 4 -120 140 -100 140 {}
T {TRIM2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM1 dir=in}
L 4 -120 160 -100 160 {}
T {TRIM1} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM0 dir=in}
L 4 -120 180 -100 180 {}
T {TRIM0} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=SEARCH dir=in}
L 4 -120 200 -100 200 {}
T {SEARCH} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=THREN dir=in}
L 4 -120 220 -100 220 {}
T {THREN} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=CMP dir=out}
L 4 -120 240 -100 240 {}
T {CMP} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=IBCMP dir=inout}
L 4 -120 260 -100 260 {}
T {IBCMP} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=ITRIM dir=inout}
L 4 -120 280 -100 280 {}
T {ITRIM} -95 274 0 0 0.2 0.2 {}
