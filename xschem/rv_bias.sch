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
T {Enable inverter} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable inverter pull-down} 30 280 0 0 0.15 0.15 {}
N 20 100 20 70 {}
N 20 240 20 270 {}
N 20 70 20 40 {}
C {lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=VDDA}
N 20 130 20 170 {}
N 20 170 20 210 {}
N -20 100 -40 100 {}
N -40 100 -40 170 {}
N -40 170 -40 240 {}
N -40 240 -20 240 {}
N -80 170 -40 170 {}
C {lab_pin.sym} -80 170 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 170 100 170 {}
C {lab_pin.sym} 100 170 0 1 {name=l3 sig_type=std_logic lab=EN_N}
T {Mirror} 240 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the mirror gate at VSS when EN is low} 290 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 240 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode, 4u/4u for matching and a short channel-length error} 530 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input switch, opens the IBIAS path when EN is low, 20 mV drop at 10 uA} 530 100 0 0 0.15 0.15 {}
N 280 240 280 270 {}
N 520 240 520 270 {}
C {lab_pin.sym} 520 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 240 240 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l5 sig_type=std_logic lab=EN_N}
N 480 60 440 60 {}
C {lab_pin.sym} 440 60 0 0 {name=l6 sig_type=std_logic lab=EN}
N 520 30 520 0 {}
C {lab_pin.sym} 520 0 0 1 {name=l7 sig_type=std_logic lab=IBIAS}
N 280 210 280 150 {}
N 520 90 520 150 {}
N 520 150 520 210 {}
N 480 240 460 240 {}
N 460 240 460 150 {}
C {lab_pin.sym} 280 150 0 0 {name=l8 sig_type=std_logic lab=MIRROR}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 240 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output, same size as M5 for 10 uA} 880 280 0 0 0.15 0.15 {}
N 870 240 870 270 {}
N 830 240 810 240 {}
N 810 240 810 150 {}
N 870 210 870 60 {}
C {lab_pin.sym} 870 60 0 1 {name=l9 sig_type=std_logic lab=IB_INT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 240 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output, same size as M5 for 10 uA} 1180 280 0 0 0.15 0.15 {}
N 1170 240 1170 270 {}
N 1130 240 1110 240 {}
N 1110 240 1110 150 {}
N 1170 210 1170 60 {}
C {lab_pin.sym} 1170 60 0 1 {name=l10 sig_type=std_logic lab=IB_VTOI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 240 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output, same size as M5 for 10 uA} 1480 280 0 0 0.15 0.15 {}
N 1470 240 1470 270 {}
N 1430 240 1410 240 {}
N 1410 240 1410 150 {}
N 1470 210 1470 60 {}
C {lab_pin.sym} 1470 60 0 1 {name=l11 sig_type=std_logic lab=IB_PRE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 240 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output, same size as M5 for 10 uA} 1780 280 0 0 0.15 0.15 {}
N 1770 240 1770 270 {}
N 1730 240 1710 240 {}
N 1710 240 1710 150 {}
N 1770 210 1770 60 {}
C {lab_pin.sym} 1770 60 0 1 {name=l12 sig_type=std_logic lab=IB_CMP}
N 280 150 460 150 {}
N 460 150 520 150 {}
N 520 150 810 150 {}
N 810 150 1110 150 {}
N 1110 150 1410 150 {}
N 1410 150 1710 150 {}
N 280 270 280 330 {}
N 520 270 520 330 {}
N 20 270 20 330 {}
N 870 270 870 330 {}
N 1170 270 1170 330 {}
N 1470 270 1470 330 {}
N 1770 270 1770 330 {}
N 20 330 280 330 {}
N 280 330 520 330 {}
N 520 330 870 330 {}
N 870 330 1170 330 {}
N 1170 330 1470 330 {}
N 1470 330 1770 330 {}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
