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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {minimum, drives only gates} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=EN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {minimum, drives only gates} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MBOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 580 0 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {parks the bias gate at VDDA when off} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBD l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VDDA}
T {10 uA reference} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MTAIL l=2u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDA}
T {150 uA input pair tail} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MTTAIL l=2u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=TTAIL}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=VDDA}
T {15 uA trim pair tail} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MBT l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=BTAIL}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VDDA}
T {10 uA bias buffer tail} 1840 -70 0 0 0.2 0.2 {}
N 880 0 880 60 {lab=IB}
N 1180 0 1180 60 {lab=IB}
N 1480 0 1480 60 {lab=IB}
N 1780 0 1780 60 {lab=IB}
N 880 60 1180 60 {lab=IB}
N 1180 60 1480 60 {lab=IB}
N 1480 60 1780 60 {lab=IB}
C {lab_pin.sym} 880 60 0 1 {name=l21 lab=IB}
N 920 -30 920 -50 {lab=VDDA}
N 1220 -30 1220 -50 {lab=VDDA}
N 1520 -30 1520 -50 {lab=VDDA}
N 1820 -30 1820 -50 {lab=VDDA}
N 920 -50 1220 -50 {lab=VDDA}
N 1220 -50 1520 -50 {lab=VDDA}
N 1520 -50 1820 -50 {lab=VDDA}
C {lab_pin.sym} 1820 -50 0 0 {name=l22 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M1A l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} -20 300 0 1 {name=l24 lab=INP}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=TAIL}
T {half of M1, weak inversion for gm} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=M2A l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 280 300 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=TAIL}
T {half of M2} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M2B l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 580 300 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 620 300 0 0 {name=l31 lab=TAIL}
T {half of M2} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M1B l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 880 300 0 1 {name=l33 lab=INP}
C {lab_pin.sym} 920 300 0 0 {name=l34 lab=TAIL}
T {half of M1} 940 230 0 0 0.2 0.2 {}
N 20 270 20 250 {lab=TAIL}
N 320 270 320 250 {lab=TAIL}
N 620 270 620 250 {lab=TAIL}
N 920 270 920 250 {lab=TAIL}
N 20 250 320 250 {lab=TAIL}
N 320 250 620 250 {lab=TAIL}
N 620 250 920 250 {lab=TAIL}
C {lab_pin.sym} 920 250 0 0 {name=l35 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 1180 300 0 1 {name=l37 lab=TRA}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=TTAIL}
T {1/20 of M1 at 1/10 current, gm ratio near 0.08} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 1480 300 0 1 {name=l40 lab=TRB}
C {lab_pin.sym} 1520 300 0 0 {name=l41 lab=TTAIL}
T {1/20 of M1 at 1/10 current} 1540 230 0 0 0.2 0.2 {}
N 1220 270 1220 250 {lab=TTAIL}
N 1520 270 1520 250 {lab=TTAIL}
N 1220 250 1520 250 {lab=TTAIL}
C {lab_pin.sym} 1520 250 0 0 {name=l42 lab=TTAIL}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLP1 w=1u l=21.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=OUTP}
T {upper half of 11.2 k, gm R near 10} 20 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RLN1 w=1u l=21.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l44 lab=OUTN}
T {upper half of 11.2 k} 320 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RLP2 w=1u l=21.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {lower half} 20 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RLN2 w=1u l=21.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {lower half} 320 630 0 0 0.2 0.2 {}
N 0 630 0 670 {lab=LP}
N 300 630 300 670 {lab=LN}
C {lab_pin.sym} 0 670 0 1 {name=l45 lab=LP}
C {lab_pin.sym} 300 670 0 1 {name=l46 lab=LN}
N 0 730 0 760 {lab=VSS}
N 300 730 300 760 {lab=VSS}
N 0 760 300 760 {lab=VSS}
C {lab_pin.sym} 300 760 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MU5A l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l48 lab=DS5}
C {lab_pin.sym} 20 900 0 0 {name=l49 lab=VDDA}
T {half of 32 uA} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MU4A l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l50 lab=DS4}
C {lab_pin.sym} 320 900 0 0 {name=l51 lab=VDDA}
T {half of 16 uA} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MU2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l52 lab=DS2}
C {lab_pin.sym} 620 900 0 0 {name=l53 lab=VDDA}
T {4 uA} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MU1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l54 lab=DS1}
C {lab_pin.sym} 920 900 0 0 {name=l55 lab=VDDA}
T {2 uA} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MU3 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l56 lab=DS3}
C {lab_pin.sym} 1220 900 0 0 {name=l57 lab=VDDA}
T {8 uA} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MU0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l58 lab=DS0}
C {lab_pin.sym} 1520 900 0 0 {name=l59 lab=VDDA}
T {1 uA} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=MUF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l60 lab=TRB}
C {lab_pin.sym} 1820 900 0 0 {name=l61 lab=VDDA}
T {extra 1 uA so code 32 is balanced} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MU4B l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l62 lab=DS4}
C {lab_pin.sym} 2120 900 0 0 {name=l63 lab=VDDA}
T {half of 16 uA} 2140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MU5B l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l64 lab=DS5}
C {lab_pin.sym} 2420 900 0 0 {name=l65 lab=VDDA}
T {half of 32 uA} 2440 830 0 0 0.2 0.2 {}
N -20 900 -20 960 {lab=IB}
N 280 900 280 960 {lab=IB}
N 580 900 580 960 {lab=IB}
N 880 900 880 960 {lab=IB}
N 1180 900 1180 960 {lab=IB}
N 1480 900 1480 960 {lab=IB}
N 1780 900 1780 960 {lab=IB}
N 2080 900 2080 960 {lab=IB}
N 2380 900 2380 960 {lab=IB}
N -20 960 280 960 {lab=IB}
N 280 960 580 960 {lab=IB}
N 580 960 880 960 {lab=IB}
N 880 960 1180 960 {lab=IB}
N 1180 960 1480 960 {lab=IB}
N 1480 960 1780 960 {lab=IB}
N 1780 960 2080 960 {lab=IB}
N 2080 960 2380 960 {lab=IB}
C {lab_pin.sym} -20 960 0 1 {name=l66 lab=IB}
N 20 870 20 850 {lab=VDDA}
N 320 870 320 850 {lab=VDDA}
N 620 870 620 850 {lab=VDDA}
N 920 870 920 850 {lab=VDDA}
N 1220 870 1220 850 {lab=VDDA}
N 1520 870 1520 850 {lab=VDDA}
N 1820 870 1820 850 {lab=VDDA}
N 2120 870 2120 850 {lab=VDDA}
N 2420 870 2420 850 {lab=VDDA}
N 20 850 320 850 {lab=VDDA}
N 320 850 620 850 {lab=VDDA}
N 620 850 920 850 {lab=VDDA}
N 920 850 1220 850 {lab=VDDA}
N 1220 850 1520 850 {lab=VDDA}
N 1520 850 1820 850 {lab=VDDA}
N 1820 850 2120 850 {lab=VDDA}
N 2120 850 2420 850 {lab=VDDA}
C {lab_pin.sym} 2420 850 0 0 {name=l67 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MSA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l68 lab=DS0}
C {lab_pin.sym} 20 1230 0 0 {name=l69 lab=TRA}
C {lab_pin.sym} -20 1200 0 1 {name=l70 lab=TB0}
C {lab_pin.sym} 20 1200 0 0 {name=l71 lab=VDDA}
T {switch, drop small at bit current} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MSB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l72 lab=DS0}
C {lab_pin.sym} 320 1230 0 0 {name=l73 lab=TRB}
C {lab_pin.sym} 280 1200 0 1 {name=l74 lab=TRIM0}
C {lab_pin.sym} 320 1200 0 0 {name=l75 lab=VDDA}
T {switch, drop small at bit current} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l76 lab=VDDA}
C {lab_pin.sym} 620 1230 0 0 {name=l77 lab=TB0}
C {lab_pin.sym} 580 1200 0 1 {name=l78 lab=TRIM0}
C {lab_pin.sym} 620 1200 0 0 {name=l79 lab=VDDA}
T {minimum, static trim bit} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l80 lab=TB0}
C {lab_pin.sym} 920 1230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 880 1200 0 1 {name=l82 lab=TRIM0}
C {lab_pin.sym} 920 1200 0 0 {name=l83 lab=VSS}
T {minimum, static trim bit} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MSA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l84 lab=DS1}
C {lab_pin.sym} 20 1470 0 0 {name=l85 lab=TRA}
C {lab_pin.sym} -20 1440 0 1 {name=l86 lab=TB1}
C {lab_pin.sym} 20 1440 0 0 {name=l87 lab=VDDA}
T {switch, drop small at bit current} 40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1440 0 0 {name=MSB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 0 {name=l88 lab=DS1}
C {lab_pin.sym} 320 1470 0 0 {name=l89 lab=TRB}
C {lab_pin.sym} 280 1440 0 1 {name=l90 lab=TRIM1}
C {lab_pin.sym} 320 1440 0 0 {name=l91 lab=VDDA}
T {switch, drop small at bit current} 340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1440 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 620 1470 0 0 {name=l93 lab=TB1}
C {lab_pin.sym} 580 1440 0 1 {name=l94 lab=TRIM1}
C {lab_pin.sym} 620 1440 0 0 {name=l95 lab=VDDA}
T {minimum, static trim bit} 640 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1440 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l96 lab=TB1}
C {lab_pin.sym} 920 1470 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 880 1440 0 1 {name=l98 lab=TRIM1}
C {lab_pin.sym} 920 1440 0 0 {name=l99 lab=VSS}
T {minimum, static trim bit} 940 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=MSA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l100 lab=DS2}
C {lab_pin.sym} 20 1710 0 0 {name=l101 lab=TRA}
C {lab_pin.sym} -20 1680 0 1 {name=l102 lab=TB2}
C {lab_pin.sym} 20 1680 0 0 {name=l103 lab=VDDA}
T {switch, drop small at bit current} 40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1680 0 0 {name=MSB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 0 {name=l104 lab=DS2}
C {lab_pin.sym} 320 1710 0 0 {name=l105 lab=TRB}
C {lab_pin.sym} 280 1680 0 1 {name=l106 lab=TRIM2}
C {lab_pin.sym} 320 1680 0 0 {name=l107 lab=VDDA}
T {switch, drop small at bit current} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1680 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l108 lab=VDDA}
C {lab_pin.sym} 620 1710 0 0 {name=l109 lab=TB2}
C {lab_pin.sym} 580 1680 0 1 {name=l110 lab=TRIM2}
C {lab_pin.sym} 620 1680 0 0 {name=l111 lab=VDDA}
T {minimum, static trim bit} 640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1680 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l112 lab=TB2}
C {lab_pin.sym} 920 1710 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 880 1680 0 1 {name=l114 lab=TRIM2}
C {lab_pin.sym} 920 1680 0 0 {name=l115 lab=VSS}
T {minimum, static trim bit} 940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MSA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l116 lab=DS3}
C {lab_pin.sym} 20 1950 0 0 {name=l117 lab=TRA}
C {lab_pin.sym} -20 1920 0 1 {name=l118 lab=TB3}
C {lab_pin.sym} 20 1920 0 0 {name=l119 lab=VDDA}
T {switch, drop small at bit current} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1920 0 0 {name=MSB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l120 lab=DS3}
C {lab_pin.sym} 320 1950 0 0 {name=l121 lab=TRB}
C {lab_pin.sym} 280 1920 0 1 {name=l122 lab=TRIM3}
C {lab_pin.sym} 320 1920 0 0 {name=l123 lab=VDDA}
T {switch, drop small at bit current} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1920 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l124 lab=VDDA}
C {lab_pin.sym} 620 1950 0 0 {name=l125 lab=TB3}
C {lab_pin.sym} 580 1920 0 1 {name=l126 lab=TRIM3}
C {lab_pin.sym} 620 1920 0 0 {name=l127 lab=VDDA}
T {minimum, static trim bit} 640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1920 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l128 lab=TB3}
C {lab_pin.sym} 920 1950 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 880 1920 0 1 {name=l130 lab=TRIM3}
C {lab_pin.sym} 920 1920 0 0 {name=l131 lab=VSS}
T {minimum, static trim bit} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=MSA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l132 lab=DS4}
C {lab_pin.sym} 20 2190 0 0 {name=l133 lab=TRA}
C {lab_pin.sym} -20 2160 0 1 {name=l134 lab=TB4}
C {lab_pin.sym} 20 2160 0 0 {name=l135 lab=VDDA}
T {switch, drop small at bit current} 40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2160 0 0 {name=MSB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2130 0 0 {name=l136 lab=DS4}
C {lab_pin.sym} 320 2190 0 0 {name=l137 lab=TRB}
C {lab_pin.sym} 280 2160 0 1 {name=l138 lab=TRIM4}
C {lab_pin.sym} 320 2160 0 0 {name=l139 lab=VDDA}
T {switch, drop small at bit current} 340 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2160 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l140 lab=VDDA}
C {lab_pin.sym} 620 2190 0 0 {name=l141 lab=TB4}
C {lab_pin.sym} 580 2160 0 1 {name=l142 lab=TRIM4}
C {lab_pin.sym} 620 2160 0 0 {name=l143 lab=VDDA}
T {minimum, static trim bit} 640 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2160 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l144 lab=TB4}
C {lab_pin.sym} 920 2190 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 880 2160 0 1 {name=l146 lab=TRIM4}
C {lab_pin.sym} 920 2160 0 0 {name=l147 lab=VSS}
T {minimum, static trim bit} 940 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MSA5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l148 lab=DS5}
C {lab_pin.sym} 20 2430 0 0 {name=l149 lab=TRA}
C {lab_pin.sym} -20 2400 0 1 {name=l150 lab=TB5}
C {lab_pin.sym} 20 2400 0 0 {name=l151 lab=VDDA}
T {switch, drop small at bit current} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2400 0 0 {name=MSB5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l152 lab=DS5}
C {lab_pin.sym} 320 2430 0 0 {name=l153 lab=TRB}
C {lab_pin.sym} 280 2400 0 1 {name=l154 lab=TRIM5}
C {lab_pin.sym} 320 2400 0 0 {name=l155 lab=VDDA}
T {switch, drop small at bit current} 340 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=MIP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l156 lab=VDDA}
C {lab_pin.sym} 620 2430 0 0 {name=l157 lab=TB5}
C {lab_pin.sym} 580 2400 0 1 {name=l158 lab=TRIM5}
C {lab_pin.sym} 620 2400 0 0 {name=l159 lab=VDDA}
T {minimum, static trim bit} 640 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=MIN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l160 lab=TB5}
C {lab_pin.sym} 920 2430 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 880 2400 0 1 {name=l162 lab=TRIM5}
C {lab_pin.sym} 920 2400 0 0 {name=l163 lab=VSS}
T {minimum, static trim bit} 940 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RTA w=2u l=12.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l164 lab=TRA}
T {1 uA gives 1.6 mV, 0.25 mV a code at the input} 1220 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RTB w=2u l=12.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l165 lab=TRB}
T {matched to RTA} 1520 1130 0 0 0.2 0.2 {}
N 1200 1230 1200 1250 {lab=TRC}
N 1500 1230 1500 1250 {lab=TRC}
N 1200 1250 1500 1250 {lab=TRC}
C {lab_pin.sym} 1500 1250 0 0 {name=l166 lab=TRC}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RTC w=1u l=59.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l167 lab=TRC}
C {lab_pin.sym} 1800 1230 0 0 {name=l168 lab=VSS}
T {64 uA lifts the trim gates near 1 V} 1820 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l169 lab=BX}
C {lab_pin.sym} 1180 1600 0 1 {name=l170 lab=VCMF}
C {lab_pin.sym} 1220 1600 0 0 {name=l171 lab=BTAIL}
T {10/1, its offset only moves the pickup common mode} 1240 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l172 lab=BOUT}
C {lab_pin.sym} 1480 1600 0 1 {name=l173 lab=BOUT}
C {lab_pin.sym} 1520 1600 0 0 {name=l174 lab=BTAIL}
T {feedback input, matched to MB1} 1540 1530 0 0 0.2 0.2 {}
N 1220 1570 1220 1550 {lab=BTAIL}
N 1520 1570 1520 1550 {lab=BTAIL}
N 1220 1550 1520 1550 {lab=BTAIL}
C {lab_pin.sym} 1520 1550 0 0 {name=l175 lab=BTAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=MBN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l176 lab=BX}
C {lab_pin.sym} 1220 1900 0 0 {name=l177 lab=VSS}
T {mirror, long for output resistance} 1240 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1900 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l178 lab=BOUT}
C {lab_pin.sym} 1520 1900 0 0 {name=l179 lab=VSS}
T {mirror} 1540 1830 0 0 0.2 0.2 {}
N 1180 1900 1180 1960 {lab=BX}
N 1480 1900 1480 1960 {lab=BX}
N 1180 1960 1480 1960 {lab=BX}
C {lab_pin.sym} 1180 1960 0 1 {name=l180 lab=BX}
N 1220 1930 1220 1990 {lab=VSS}
N 1520 1930 1520 1990 {lab=VSS}
N 1220 1990 1520 1990 {lab=VSS}
C {lab_pin.sym} 1520 1990 0 0 {name=l181 lab=VSS}
C {sg13g2_pr/rppd.sym} 1900 1900 0 0 {name=RVF w=1u l=38.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1870 0 0 {name=l182 lab=VCM}
C {lab_pin.sym} 1900 1930 0 0 {name=l183 lab=VCMF}
T {10 k with CVF keeps gate kickback off VCM} 1920 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1900 0 0 {name=CVF w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2100 1870 0 0 {name=l184 lab=VCMF}
C {lab_pin.sym} 2100 1930 0 0 {name=l185 lab=VSS}
T {1 pF, 60 times the input gate} 2120 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 1600 0 0 {name=RISO w=1u l=7.43u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1570 0 0 {name=l186 lab=BOUT}
C {lab_pin.sym} 1900 1630 0 0 {name=l187 lab=VBI}
T {2 k isolates the buffer from the pickup} 1920 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CISO w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l188 lab=VBI}
C {lab_pin.sym} 2100 1630 0 0 {name=l189 lab=VSS}
T {1.4 pF, the largest single MIM, holds VBI} 2120 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RBP w=1u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l190 lab=INP}
C {lab_pin.sym} 1200 2230 0 0 {name=l191 lab=VBI}
T {1 k damps the coil and input C resonance} 1220 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2200 0 0 {name=RBN w=1u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2170 0 0 {name=l192 lab=INN}
C {lab_pin.sym} 1500 2230 0 0 {name=l193 lab=VBI}
T {1 k damps the coil and input C resonance} 1520 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2200 0 0 {name=MPDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l194 lab=INP}
C {lab_pin.sym} 1820 2230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1780 2200 0 1 {name=l196 lab=ENB}
C {lab_pin.sym} 1820 2200 0 0 {name=l197 lab=VSS}
T {minimum, grounds the input when off} 1840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=MPDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 0 {name=l198 lab=INN}
C {lab_pin.sym} 2120 2230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2080 2200 0 1 {name=l200 lab=ENB}
C {lab_pin.sym} 2120 2200 0 0 {name=l201 lab=VSS}
T {minimum, grounds the input when off} 2140 2130 0 0 0.2 0.2 {}
