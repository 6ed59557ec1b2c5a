v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cahrow_column.sym   Symbol of the read column
* ------------------------------------------------------------------------------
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
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PCH_B dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RBL dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=SO dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {PCH_B} -75 -47.5 0 0 0.2 0.2 {}
T {RBL} -75 -7.5 0 0 0.2 0.2 {}
T {SO} 75 -7.5 0 1 0.2 0.2 {}
T {VDD} 75 -47.5 0 1 0.2 0.2 {}
T {VSS} 75 32.5 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
