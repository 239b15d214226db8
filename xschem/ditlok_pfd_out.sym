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
ditlok_pfd_out.sym -- complementary pump switch driver
---------------------------------------------------------------} -60 -100 0 0 0.1 0.1 {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -55 -65 0 0 0.2 0.2 {}
T {@name} -55 45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
L 4 -80 -20 -60 -20 {}
T {IN} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
L 4 60 -20 80 -20 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTB dir=out}
L 4 60 0 80 0 {}
T {OUTB} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
