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
ditlok_div8_tspc_clr.sym -- TSPC flip-flop, inverting, resets low
---------------------------------------------------------------} -60 -130 0 0 0.1 0.1 {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
T {@symname} -55 -95 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=CLK dir=in}
L 4 -80 -50 -60 -50 {}
T {CLK} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=in}
L 4 -80 -30 -60 -30 {}
T {D} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RST dir=in}
L 4 -80 -10 -60 -10 {}
T {RST} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RSTB dir=in}
L 4 -80 10 -60 10 {}
T {RSTB} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=Y dir=out}
L 4 60 -50 80 -50 {}
T {Y} 55 -56 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 4 -80 30 -60 30 {}
T {VDD} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.2 0.2 {}
