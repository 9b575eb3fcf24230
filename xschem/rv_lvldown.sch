v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
T {input inverter} 40 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2:1 P/N, both output edges key on INB} 130 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 120 -250 0 1 {name=l2 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2:1 P/N, both output edges key on INB} 130 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
N 0 -175 40 -175 {lab=IN}
N 40 -175 80 -175 {lab=IN}
C {lab_pin.sym} 0 -175 0 0 {name=l5 lab=IN}
N 80 -250 80 -175 {lab=IN}
N 80 -175 80 -100 {lab=IN}
N 120 -220 120 -175 {lab=INB}
N 120 -175 120 -130 {lab=INB}
N 120 -175 180 -175 {lab=INB}
N 180 -175 240 -175 {lab=INB}
C {lab_pin.sym} 180 -175 0 1 {name=l6 lab=INB}
T {pull-up and pull-down drawn alike} 300 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MUP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS pull-up, 3.3 V gate drive like the pull-down} 330 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -280 0 1 {name=l7 lab=VDDD}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same size as the pull-up for matched edges} 330 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l10 lab=VSS}
N 280 -250 200 -250 {lab=IN}
N 200 -250 200 -320 {lab=IN}
N 200 -320 40 -320 {lab=IN}
N 40 -320 40 -175 {lab=IN}
N 280 -100 240 -100 {lab=INB}
N 240 -100 240 -175 {lab=INB}
N 320 -220 320 -175 {lab=OUT}
N 320 -175 320 -130 {lab=OUT}
N 320 -175 400 -175 {lab=OUT}
C {lab_pin.sym} 400 -175 0 1 {name=l11 lab=OUT}
