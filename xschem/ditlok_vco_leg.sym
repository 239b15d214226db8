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
L 4 -80 20 80 20 {}
L 4 -80 -60 -80 20 {}
L 4 80 -60 80 20 {}
L 4 100 -40 80 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SUM dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBAND dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BIT dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {SUM} 75 -46 0 1 0.2 0.2 {}
T {IBAND} -75 -46 0 0 0.2 0.2 {}
T {BIT} -75 -26 0 0 0.2 0.2 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} 50 -85 0 0 0.2 0.2 {}
