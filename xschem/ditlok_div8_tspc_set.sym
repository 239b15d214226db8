v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_div8_tspc_set.sym -- TSPC flip-flop, inverting, resets high
---------------------------------------------------------------} -60 -120 0 0 0.1 0.1 {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -55 -85 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
L 4 -80 -40 -60 -40 {}
T {CLK} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
L 4 -80 -20 -60 -20 {}
T {D} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RSTB dir=in}
L 4 -80 0 -60 0 {}
T {RSTB} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Y dir=out}
L 4 60 -40 80 -40 {}
T {Y} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
