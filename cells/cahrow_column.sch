v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cahrow_column.sch   Read column: precharge, keeper and sense inverter
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Precharge} 60 -20 0 0 0.4 0.4 {}
T {Keeper} 360 -20 0 0 0.4 0.4 {}
T {Sense inverter} 660 -20 0 0 0.4 0.4 {}
T {Restores 30 fF of RBL in well under a 10 ns phase.} 140 140 0 0 0.2 0.2 {}
T {L 2 um keeps it at 1.7 uA at sf, -40 C, 0.9 V,
a tenth of the 16 uA read current there, yet
hundreds of times the leakage of sixteen cells.} 440 140 0 0 0.2 0.2 {}
T {Wide PMOS over a narrow NMOS puts the trip at
0.51 V at sf, -40 C, 0.9 V, so a read is seen
early in the RBL fall. L 0.2 um cuts the PMOS off
current with RBL precharged from 3.89 to 0.98 nA
at ff, 85 C, 1.2 V and keeps that trip.} 740 260 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=PCH_B}
C {iopin.sym} -320 -60 2 0 {name=p2 lab=RBL}
C {opin.sym} -280 -20 0 0 {name=p3 lab=SO}
C {iopin.sym} -320 20 2 0 {name=p4 lab=VDD}
C {iopin.sym} -320 60 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPCH
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MKEEP
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 380 100 0 0 {name=l7 sig_type=std_logic lab=SO}
C {lab_pin.sym} 420 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MSENSEP
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 130 0 1 {name=l10 sig_type=std_logic lab=SO}
C {lab_pin.sym} 680 100 0 0 {name=l11 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 720 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MSENSEN
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 190 0 1 {name=l13 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 220 0 0 {name=l15 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 720 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
