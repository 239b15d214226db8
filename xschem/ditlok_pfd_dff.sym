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
ditlok_pfd_dff.sym -- PFD flip-flop, D tied high
---------------------------------------------------------------} -60 -110 0 0 0.1 0.1 {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
T {@symname} -55 -75 0 0 0.2 0.2 {}
T {@name} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
L 4 -80 -30 -60 -30 {}
T {CLK} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLRB dir=in}
L 4 -80 -10 -60 -10 {}
T {CLRB} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
L 4 60 -30 80 -30 {}
T {Q} 55 -36 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
