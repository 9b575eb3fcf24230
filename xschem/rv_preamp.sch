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
C {iopin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM5}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TRIM3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=TRIM2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=TRIM1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=TRIM0}
C {opin.sym} -400 520 0 0 {name=p14 lab=OUTP}
C {opin.sym} -400 560 0 0 {name=p15 lab=OUTN}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MTAIL l=2u w=1u ng=1 m=150 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDA}
T {150 uA input pair tail} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MTTAIL l=2u w=1u ng=1 m=15 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=TTAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDDA}
T {15 uA trim pair tail} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=TAIL}
T {WL 80 um2, weak inversion for gm} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 240 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 320 210 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 320 240 0 0 {name=l32 lab=TAIL}
T {WL 80 um2, weak inversion for gm} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 240 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 580 240 0 0 {name=l34 lab=TRA}
C {lab_pin.sym} 620 210 0 0 {name=l35 lab=TTAIL}
C {lab_pin.sym} 620 240 0 0 {name=l36 lab=TTAIL}
T {1/10 of M1 W at 1/10 current, gm ratio 0.1} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 240 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 880 240 0 0 {name=l38 lab=TRB}
C {lab_pin.sym} 920 210 0 0 {name=l39 lab=TTAIL}
C {lab_pin.sym} 920 240 0 0 {name=l40 lab=TTAIL}
T {1/10 of M1 W at 1/10 current, gm ratio 0.1} 940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RLP w=1u l=42.81u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 1200 270 0 0 {name=l42 lab=VSS}
T {sets gm R near 10, output CM near 0.9 V} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 240 0 0 {name=RLN w=1u l=42.81u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 210 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 1500 270 0 0 {name=l44 lab=VSS}
T {sets gm R near 10, output CM near 0.9 V} 1540 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MU5 l=2u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l45 lab=DS5}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 20 450 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 20 480 0 0 {name=l48 lab=VDDA}
T {32 uA bit current} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 480 0 0 {name=MSA5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l49 lab=TRA}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=TB5}
C {lab_pin.sym} 320 450 0 0 {name=l51 lab=DS5}
C {lab_pin.sym} 320 480 0 0 {name=l52 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 480 0 0 {name=MSB5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l53 lab=TRB}
C {lab_pin.sym} 580 480 0 0 {name=l54 lab=TRIM5}
C {lab_pin.sym} 620 450 0 0 {name=l55 lab=DS5}
C {lab_pin.sym} 620 480 0 0 {name=l56 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MIP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l57 lab=TB5}
C {lab_pin.sym} 880 480 0 0 {name=l58 lab=TRIM5}
C {lab_pin.sym} 920 450 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 920 480 0 0 {name=l60 lab=VDDA}
T {minimum, static trim bit} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MIN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=TB5}
C {lab_pin.sym} 1180 480 0 0 {name=l62 lab=TRIM5}
C {lab_pin.sym} 1220 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=VSS}
T {minimum, static trim bit} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 480 0 0 {name=MU4 l=2u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l65 lab=DS4}
C {lab_pin.sym} 1480 480 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1520 450 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1520 480 0 0 {name=l68 lab=VDDA}
T {16 uA bit current} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MSA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=TRA}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=TB4}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=DS4}
C {lab_pin.sym} 20 720 0 0 {name=l72 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 720 0 0 {name=MSB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=TRB}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=TRIM4}
C {lab_pin.sym} 320 690 0 0 {name=l75 lab=DS4}
C {lab_pin.sym} 320 720 0 0 {name=l76 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 720 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l77 lab=TB4}
C {lab_pin.sym} 580 720 0 0 {name=l78 lab=TRIM4}
C {lab_pin.sym} 620 690 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 620 720 0 0 {name=l80 lab=VDDA}
T {minimum, static trim bit} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 720 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l81 lab=TB4}
C {lab_pin.sym} 880 720 0 0 {name=l82 lab=TRIM4}
C {lab_pin.sym} 920 750 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 920 720 0 0 {name=l84 lab=VSS}
T {minimum, static trim bit} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 720 0 0 {name=MU3 l=2u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l85 lab=DS3}
C {lab_pin.sym} 1180 720 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 1220 690 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 1220 720 0 0 {name=l88 lab=VDDA}
T {8 uA bit current} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 720 0 0 {name=MSA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l89 lab=TRA}
C {lab_pin.sym} 1480 720 0 0 {name=l90 lab=TB3}
C {lab_pin.sym} 1520 690 0 0 {name=l91 lab=DS3}
C {lab_pin.sym} 1520 720 0 0 {name=l92 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MSB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l93 lab=TRB}
C {lab_pin.sym} -20 960 0 0 {name=l94 lab=TRIM3}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=DS3}
C {lab_pin.sym} 20 960 0 0 {name=l96 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l97 lab=TB3}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=TRIM3}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 320 960 0 0 {name=l100 lab=VDDA}
T {minimum, static trim bit} 340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 960 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l101 lab=TB3}
C {lab_pin.sym} 580 960 0 0 {name=l102 lab=TRIM3}
C {lab_pin.sym} 620 990 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l104 lab=VSS}
T {minimum, static trim bit} 640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 960 0 0 {name=MU2 l=2u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 0 {name=l105 lab=DS2}
C {lab_pin.sym} 880 960 0 0 {name=l106 lab=IB}
C {lab_pin.sym} 920 930 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 920 960 0 0 {name=l108 lab=VDDA}
T {4 uA bit current} 940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 960 0 0 {name=MSA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l109 lab=TRA}
C {lab_pin.sym} 1180 960 0 0 {name=l110 lab=TB2}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=DS2}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 960 0 0 {name=MSB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 990 0 0 {name=l113 lab=TRB}
C {lab_pin.sym} 1480 960 0 0 {name=l114 lab=TRIM2}
C {lab_pin.sym} 1520 930 0 0 {name=l115 lab=DS2}
C {lab_pin.sym} 1520 960 0 0 {name=l116 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l117 lab=TB2}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=TRIM2}
C {lab_pin.sym} 20 1170 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=VDDA}
T {minimum, static trim bit} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l121 lab=TB2}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=TRIM2}
C {lab_pin.sym} 320 1230 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l124 lab=VSS}
T {minimum, static trim bit} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MU1 l=2u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l125 lab=DS1}
C {lab_pin.sym} 580 1200 0 0 {name=l126 lab=IB}
C {lab_pin.sym} 620 1170 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 620 1200 0 0 {name=l128 lab=VDDA}
T {2 uA bit current} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MSA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l129 lab=TRA}
C {lab_pin.sym} 880 1200 0 0 {name=l130 lab=TB1}
C {lab_pin.sym} 920 1170 0 0 {name=l131 lab=DS1}
C {lab_pin.sym} 920 1200 0 0 {name=l132 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MSB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l133 lab=TRB}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=TRIM1}
C {lab_pin.sym} 1220 1170 0 0 {name=l135 lab=DS1}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l137 lab=TB1}
C {lab_pin.sym} 1480 1200 0 0 {name=l138 lab=TRIM1}
C {lab_pin.sym} 1520 1170 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 1520 1200 0 0 {name=l140 lab=VDDA}
T {minimum, static trim bit} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l141 lab=TB1}
C {lab_pin.sym} -20 1440 0 0 {name=l142 lab=TRIM1}
C {lab_pin.sym} 20 1470 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l144 lab=VSS}
T {minimum, static trim bit} 40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1440 0 0 {name=MU0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l145 lab=DS0}
C {lab_pin.sym} 280 1440 0 0 {name=l146 lab=IB}
C {lab_pin.sym} 320 1410 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 320 1440 0 0 {name=l148 lab=VDDA}
T {1 uA bit current} 340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1440 0 0 {name=MSA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l149 lab=TRA}
C {lab_pin.sym} 580 1440 0 0 {name=l150 lab=TB0}
C {lab_pin.sym} 620 1410 0 0 {name=l151 lab=DS0}
C {lab_pin.sym} 620 1440 0 0 {name=l152 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 640 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1440 0 0 {name=MSB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l153 lab=TRB}
C {lab_pin.sym} 880 1440 0 0 {name=l154 lab=TRIM0}
C {lab_pin.sym} 920 1410 0 0 {name=l155 lab=DS0}
C {lab_pin.sym} 920 1440 0 0 {name=l156 lab=VDDA}
T {switch, ohmic drop negligible at bit current} 940 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1440 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l157 lab=TB0}
C {lab_pin.sym} 1180 1440 0 0 {name=l158 lab=TRIM0}
C {lab_pin.sym} 1220 1410 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1220 1440 0 0 {name=l160 lab=VDDA}
T {minimum, static trim bit} 1240 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1440 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 0 {name=l161 lab=TB0}
C {lab_pin.sym} 1480 1440 0 0 {name=l162 lab=TRIM0}
C {lab_pin.sym} 1520 1470 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1520 1440 0 0 {name=l164 lab=VSS}
T {minimum, static trim bit} 1540 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=MUF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l165 lab=TRB}
C {lab_pin.sym} -20 1680 0 0 {name=l166 lab=IB}
C {lab_pin.sym} 20 1650 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 20 1680 0 0 {name=l168 lab=VDDA}
T {one extra unit so code 32 is balanced} 40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1680 0 0 {name=RTA w=2u l=12.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1650 0 0 {name=l169 lab=TRA}
C {lab_pin.sym} 300 1710 0 0 {name=l170 lab=TRC}
T {1 uA gives 1.6 mV, 0.25 mV per code at the input} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1680 0 0 {name=RTB w=2u l=12.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1650 0 0 {name=l171 lab=TRB}
C {lab_pin.sym} 600 1710 0 0 {name=l172 lab=TRC}
T {1 uA gives 1.6 mV, 0.25 mV per code at the input} 640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1680 0 0 {name=RTC w=1u l=59.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1650 0 0 {name=l173 lab=TRC}
C {lab_pin.sym} 900 1710 0 0 {name=l174 lab=VSS}
T {64 uA lifts the trim gates near 1 V} 940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1680 0 0 {name=MVCM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l175 lab=VCM}
C {lab_pin.sym} 1180 1680 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 1220 1710 0 0 {name=l177 lab=VBI}
C {lab_pin.sym} 1220 1680 0 0 {name=l178 lab=VSS}
T {on with 2 V of drive, off when EN is low} 1240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1680 0 0 {name=RBP w=1u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1650 0 0 {name=l179 lab=INP}
C {lab_pin.sym} 1500 1710 0 0 {name=l180 lab=VBI}
T {1 k damps the coil and input C resonance} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RBN w=1u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l181 lab=INN}
C {lab_pin.sym} 0 1950 0 0 {name=l182 lab=VBI}
T {1 k damps the coil and input C resonance} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1920 0 0 {name=MPDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l183 lab=INP}
C {lab_pin.sym} 280 1920 0 0 {name=l184 lab=ENB}
C {lab_pin.sym} 320 1950 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 320 1920 0 0 {name=l186 lab=VSS}
T {minimum, grounds the input when off} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1920 0 0 {name=MPDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l187 lab=INN}
C {lab_pin.sym} 580 1920 0 0 {name=l188 lab=ENB}
C {lab_pin.sym} 620 1950 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 620 1920 0 0 {name=l190 lab=VSS}
T {minimum, grounds the input when off} 640 1850 0 0 0.2 0.2 {}
