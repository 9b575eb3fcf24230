v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB_INT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB_VTOI}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB_PRE}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IB_CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=EN_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {enable inverter} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=EN_N}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {enable inverter pull-down} 230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=MIRROR}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {input switch, opens the IBIAS path when EN is low, 20 mV drop at 10 uA} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=MIRROR}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=EN_N}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {holds the mirror gate at VSS when EN is low} 630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=MIRROR}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {reference diode, 4u/4u for matching and a short channel-length error} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=IB_INT}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {output, same size as M5 for 10 uA} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=IB_VTOI}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=MIRROR}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VSS}
T {output, same size as M5 for 10 uA} 30 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=IB_PRE}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=MIRROR}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=VSS}
T {output, same size as M5 for 10 uA} 230 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=IB_CMP}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=MIRROR}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=VSS}
T {output, same size as M5 for 10 uA} 430 280 0 0 0.15 0.15 {}
