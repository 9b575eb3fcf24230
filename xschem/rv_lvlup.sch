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
T {Input inverter (VDDD)} -120 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter at VDDD, thin oxide sees 1.2 V only} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter pull-down} 30 280 0 0 0.15 0.15 {}
N 20 100 20 70 {}
N 20 240 20 270 {}
N 20 130 20 170 {}
N 20 170 20 210 {}
N -20 100 -40 100 {}
N -40 100 -40 170 {}
N -40 170 -40 240 {}
N -40 240 -20 240 {}
N -80 170 -40 170 {}
C {lab_pin.sym} -80 170 0 0 {name=l1 sig_type=std_logic lab=IN}
N 20 170 100 170 {}
C {lab_pin.sym} 100 170 0 1 {name=l2 sig_type=std_logic lab=IN_N}
N 20 70 20 40 {}
C {lab_pin.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=VDDD}
T {Latch} 480 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled load, long and narrow so M3 wins} 270 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 1 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled load, same as M5} 970 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, wide to beat M5 with 1.08 V of gate drive at ss 0 C} 270 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 1 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, same as M3 for equal edges} 930 280 0 0 0.15 0.15 {}
N 620 0 620 -30 {}
N 880 0 880 -30 {}
N 620 240 620 270 {}
N 880 240 880 270 {}
N 620 30 620 80 {}
N 620 80 620 210 {}
N 880 30 880 130 {}
N 880 130 880 210 {}
N 620 80 740 80 {}
N 740 80 740 50 {}
N 740 50 960 50 {}
N 960 50 960 0 {}
N 960 0 920 0 {}
N 880 130 760 130 {}
N 760 130 760 150 {}
N 760 150 540 150 {}
N 540 150 540 0 {}
N 540 0 580 0 {}
C {lab_pin.sym} 620 80 0 0 {name=l4 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 880 130 0 1 {name=l5 sig_type=std_logic lab=RIGHT}
N 580 240 540 240 {}
C {lab_pin.sym} 540 240 0 0 {name=l6 sig_type=std_logic lab=IN}
N 920 240 960 240 {}
C {lab_pin.sym} 960 240 0 1 {name=l7 sig_type=std_logic lab=IN_N}
T {Output inverters} 1080 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output buffer, keeps the load off the latch} 1230 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output buffer pull-down} 1230 280 0 0 0.15 0.15 {}
N 1220 100 1220 70 {}
N 1220 240 1220 270 {}
N 1220 130 1220 170 {}
N 1220 170 1220 210 {}
N 1180 100 1160 100 {}
N 1160 100 1160 170 {}
N 1160 170 1160 240 {}
N 1160 240 1180 240 {}
N 1120 170 1160 170 {}
C {lab_pin.sym} 1120 170 0 0 {name=l8 sig_type=std_logic lab=LEFT}
N 1220 170 1300 170 {}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {complement buffer, same as M7} 1530 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {complement buffer pull-down} 1530 280 0 0 0.15 0.15 {}
N 1520 100 1520 70 {}
N 1520 240 1520 270 {}
N 1520 130 1520 170 {}
N 1520 170 1520 210 {}
N 1480 100 1460 100 {}
N 1460 100 1460 170 {}
N 1460 170 1460 240 {}
N 1460 240 1480 240 {}
N 1420 170 1460 170 {}
C {lab_pin.sym} 1420 170 0 0 {name=l10 sig_type=std_logic lab=RIGHT}
N 1520 170 1600 170 {}
C {lab_pin.sym} 1600 170 0 1 {name=l11 sig_type=std_logic lab=OUTB}
N 620 -30 620 -60 {}
N 880 -30 880 -60 {}
N 1220 70 1220 -60 {}
N 1520 70 1520 -60 {}
N 620 -60 880 -60 {}
N 880 -60 1220 -60 {}
N 1220 -60 1520 -60 {}
C {lab_pin.sym} 620 -60 0 0 {name=l12 sig_type=std_logic lab=VDDA}
N 20 270 20 330 {}
N 620 270 620 330 {}
N 880 270 880 330 {}
N 1220 270 1220 330 {}
N 1520 270 1520 330 {}
N 20 330 620 330 {}
N 620 330 880 330 {}
N 880 330 1220 330 {}
N 1220 330 1520 330 {}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 420 0 0 {name=CWL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 390 0 0 {name=lw1 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 700 450 0 0 {name=lw2 sig_type=std_logic lab=VSS}
T {estimated wiring of the latch node, which a schematic would leave with no linear capacitance} 730 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 420 0 0 {name=CWR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 390 0 0 {name=lw3 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 880 450 0 0 {name=lw4 sig_type=std_logic lab=VSS}
