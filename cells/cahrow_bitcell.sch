v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cahrow_bitcell.sch   9T bit cell with stacked read port
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Latch} 60 -20 0 0 0.4 0.4 {}
T {Write access} 60 320 0 0 0.4 0.4 {}
T {Read port} 660 -20 0 0 0.4 0.4 {}
T {Long L weakens the pull-ups against the access devices
for write margin and cuts their leakage to 0.06 nA.} 140 40 0 0 0.2 0.2 {}
T {W 0.2 um leaks less than the 0.15 um minimum
(narrow-width effect). NMOS stay at L 0.13 um
because their leakage rises with L.} 140 200 0 0 0.2 0.2 {}
T {W x L 0.052 um2 bounds the write-margin sigma.
Wider access buys margin only at the cost of
leakage at half-supply bitlines.} 140 440 0 0 0.2 0.2 {}
T {W 0.5 um gives about 14 uA at ss, -40 C, 0.9 V
with RBL at 0.45 V, against 8 uA needed. The two
off devices leak 0.19 nA at ff, 85 C, 1.2 V.} 760 400 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=WWL}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=RWL}
C {iopin.sym} -320 -20 2 0 {name=p3 lab=WBL}
C {iopin.sym} -320 20 2 0 {name=p4 lab=WBLB}
C {iopin.sym} -320 60 2 0 {name=p5 lab=RBL}
C {iopin.sym} -320 100 2 0 {name=p6 lab=VDD}
C {iopin.sym} -320 140 2 0 {name=p7 lab=VSSC}
C {iopin.sym} -320 180 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPUQ
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 130 0 1 {name=l4 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MPDQ
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 190 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 220 0 0 {name=l6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPUQB
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l12 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MPDQB
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 220 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MAXQ
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 80 400 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 120 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l20 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MAXQB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 420 400 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 430 0 1 {name=l24 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MRDT
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 680 100 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 720 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l28 sig_type=std_logic lab=stack_upper}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MRDM
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 190 0 1 {name=l29 sig_type=std_logic lab=stack_upper}
C {lab_pin.sym} 680 220 0 0 {name=l30 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 720 220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l32 sig_type=std_logic lab=stack_lower}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MRDB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 310 0 1 {name=l33 sig_type=std_logic lab=stack_lower}
C {lab_pin.sym} 680 340 0 0 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 340 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 370 0 1 {name=l36 sig_type=std_logic lab=VSSC}
