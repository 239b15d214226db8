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
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 100 -50 80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=PG dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
T {INP} -75 -56 0 0 0.2 0.2 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
T {OUT} 75 -56 0 1 0.2 0.2 {}
T {TB} -75 -16 0 0 0.2 0.2 {}
T {PG} -75 4 0 0 0.2 0.2 {}
T {VDD} -75 24 0 0 0.2 0.2 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -80 -95 0 0 0.25 0.25 {}
T {@name} 50 -95 0 0 0.2 0.2 {}
