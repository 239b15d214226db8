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
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=UP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=UPB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=DNB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IREF dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=DUMP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=TB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PG dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IBAND dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IBASE dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {UP} -75 -66 0 0 0.2 0.2 {}
T {UPB} -75 -46 0 0 0.2 0.2 {}
T {DN} -75 -26 0 0 0.2 0.2 {}
T {DNB} -75 -6 0 0 0.2 0.2 {}
T {IREF} -75 14 0 0 0.2 0.2 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
T {DUMP} 75 -46 0 1 0.2 0.2 {}
T {TB} 75 -26 0 1 0.2 0.2 {}
T {PG} 75 -6 0 1 0.2 0.2 {}
T {IBAND} 75 14 0 1 0.2 0.2 {}
T {IBASE} 75 34 0 1 0.2 0.2 {}
T {VDD} -75 34 0 0 0.2 0.2 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.25 0.25 {}
T {@name} 50 -105 0 0 0.2 0.2 {}
