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
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {input inverter at VDDD, thin oxide sees 1.2 V only} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=IN_N}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {input inverter pull-down} 230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=LEFT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {pull-down, wide to beat M5 with 1.08 V of gate drive at ss 0 C} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=RIGHT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IN_N}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {pull-down, same as M3 for equal edges} 630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=RIGHT}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=LEFT}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {cross-coupled load, long and narrow so M3 wins} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=LEFT}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=RIGHT}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
T {cross-coupled load, same as M5} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=LEFT}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDDA}
T {output buffer, keeps the load off the latch} 30 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=LEFT}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=VSS}
T {output buffer pull-down} 230 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=RIGHT}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=VDDA}
T {complement buffer, same as M7} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 580 240 0 0 {name=l38 lab=RIGHT}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=VSS}
T {complement buffer pull-down} 630 280 0 0 0.15 0.15 {}
