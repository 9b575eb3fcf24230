v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PRESET}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MENP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {minimum, drives only gates} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {minimum, drives only gates} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MBD l=2u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {10 uA reference, 10 units of 1 uA} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDA}
T {minimum, parks the bias gate at VDDA when off} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MTAIL l=2u w=1u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=CT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDA}
T {100 uA tail} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=CT}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=CT}
T {strong inversion, with the 2:1 load sets 75 mV hysteresis} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=NB}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=CT}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=CT}
T {strong inversion, with the 2:1 load sets 75 mV hysteresis} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MDA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l29 lab=NA}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=NA}
C {lab_pin.sym} 320 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 240 0 0 {name=l32 lab=VSS}
T {Vgs near 0.8 V at 50 uA} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MDB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 580 240 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l36 lab=VSS}
T {Vgs near 0.8 V at 50 uA} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MXA l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l37 lab=NA}
C {lab_pin.sym} 880 240 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 920 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 240 0 0 {name=l40 lab=VSS}
T {twice the diode W, ratio 2 sets hysteresis} 940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MXB l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 1180 240 0 0 {name=l42 lab=NA}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=VSS}
T {twice the diode W, ratio 2 sets hysteresis} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=MOB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 1480 240 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l48 lab=VSS}
T {same as the diode, 1:1 copy} 1540 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPD l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l49 lab=PD}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=VDDA}
T {wide for a fast mirror pole} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 480 0 0 {name=MPO l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l53 lab=O1}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 320 450 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 320 480 0 0 {name=l56 lab=VDDA}
T {wide for a fast mirror pole} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MOA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l57 lab=O1}
C {lab_pin.sym} 580 480 0 0 {name=l58 lab=NA}
C {lab_pin.sym} 620 510 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l60 lab=VSS}
T {same as the diode, 1:1 copy} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=MPRE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l61 lab=NA}
C {lab_pin.sym} 880 480 0 0 {name=l62 lab=PRESET}
C {lab_pin.sym} 920 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 480 0 0 {name=l64 lab=VSS}
T {outruns M1 current, forces the NB state} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MZA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l65 lab=NA}
C {lab_pin.sym} 1180 480 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1220 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l68 lab=VSS}
T {minimum, grounds NA when off} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MZB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 1480 480 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1520 510 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 480 0 0 {name=l72 lab=VSS}
T {minimum, grounds NB when off} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MZO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=O1}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=VSS}
T {minimum, grounds O1 when off} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 720 0 0 {name=MZP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l77 lab=PD}
C {lab_pin.sym} 280 720 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 320 690 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 320 720 0 0 {name=l80 lab=VDDA}
T {minimum, parks the mirror gate when off} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 720 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l81 lab=O2}
C {lab_pin.sym} 580 720 0 0 {name=l82 lab=O1}
C {lab_pin.sym} 620 690 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 620 720 0 0 {name=l84 lab=VDDA}
T {2:1 P/N for balanced edges} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 720 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l85 lab=O2}
C {lab_pin.sym} 880 720 0 0 {name=l86 lab=O1}
C {lab_pin.sym} 920 750 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 920 720 0 0 {name=l88 lab=VSS}
T {2:1 P/N for balanced edges} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 720 0 0 {name=MI2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l89 lab=OUT}
C {lab_pin.sym} 1180 720 0 0 {name=l90 lab=O2}
C {lab_pin.sym} 1220 690 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 1220 720 0 0 {name=l92 lab=VDDA}
T {2:1 P/N for balanced edges} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 720 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 1480 720 0 0 {name=l94 lab=O2}
C {lab_pin.sym} 1520 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 720 0 0 {name=l96 lab=VSS}
T {2:1 P/N for balanced edges} 1540 650 0 0 0.2 0.2 {}
