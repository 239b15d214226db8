v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 40 80 40 {}
L 4 -80 -60 -80 40 {}
L 4 80 -60 80 40 {}
L 4 -100 -40 -80 -40 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCAL dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VREG dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VRS dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NBIAS dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VCAL} -75 -46 0 0 0.2 0.2 {}
T {VREG} 75 -46 0 1 0.2 0.2 {}
T {VRS} 75 -26 0 1 0.2 0.2 {}
T {NBIAS} -75 -26 0 0 0.2 0.2 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} 50 -85 0 0 0.2 0.2 {}
