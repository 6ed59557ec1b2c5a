v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cahrow_bitcell.sym   Symbol of the 9T bit cell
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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 0 100 0 {}
L 4 80 80 100 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WWL dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RWL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=WBL dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=WBLB dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=RBL dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VDD dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VSSC dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {WWL} -75 -87.5 0 0 0.2 0.2 {}
T {RWL} -75 -47.5 0 0 0.2 0.2 {}
T {WBL} -75 -7.5 0 0 0.2 0.2 {}
T {WBLB} -75 32.5 0 0 0.2 0.2 {}
T {RBL} -75 72.5 0 0 0.2 0.2 {}
T {VDD} 75 -87.5 0 1 0.2 0.2 {}
T {VSSC} 75 -7.5 0 1 0.2 0.2 {}
T {VSS} 75 72.5 0 1 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.25 0.25 {}
