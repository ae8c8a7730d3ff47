v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bw_trim_unit.sym     symbol of the steered trim unit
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
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=ON dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=OFF dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=STEER dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=STEER_B dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=ITRIM dir=in}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {ON} -35 -55 0 0 0.15 0.15 {}
T {OFF} 5 -55 0 0 0.15 0.15 {}
T {STEER} -55 -27 0 0 0.15 0.15 {}
T {STEER_B} -55 13 0 0 0.15 0.15 {}
T {ITRIM} -40 45 0 0 0.15 0.15 {}
T {VSS} 10 45 0 0 0.15 0.15 {}
