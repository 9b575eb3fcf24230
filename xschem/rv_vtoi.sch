v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VINT}
C {ipin.sym} -400 0 0 0 {name=p6 lab=VCM}
C {ipin.sym} -400 40 0 0 {name=p7 lab=TRIM5}
C {ipin.sym} -400 80 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -400 160 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=TRIM0}
C {iopin.sym} -400 280 0 0 {name=p13 lab=SINK}
T {Bias and enable} -140 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA diode, long for mirror match} 30 40 0 0 0.15 0.15 {}
N 20 0 20 -30 {}
N -20 0 -60 0 {}
N -60 0 -60 80 {}
N 20 30 20 80 {}
N -60 80 20 80 {}
N 20 80 100 80 {}
C {lab_pin.sym} 100 80 0 1 {name=l1 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MBO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the bias gate high} 330 40 0 0 0.15 0.15 {}
N 320 0 320 -30 {}
N 280 0 240 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=EN}
N 320 30 320 80 {}
C {lab_pin.sym} 320 80 0 1 {name=l3 sig_type=std_logic lab=IB}
N 20 -30 20 -100 {}
N 320 -30 320 -100 {}
N 20 -100 320 -100 {}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 30 0 0 {name=MPEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2x NMOS for balanced edges} 730 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 170 0 0 {name=MNEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable complement} 730 210 0 0 0.15 0.15 {}
N 720 30 720 0 {}
N 720 170 720 200 {}
N 720 60 720 100 {}
N 720 100 720 140 {}
N 680 30 660 30 {}
N 660 30 660 100 {}
N 660 100 660 170 {}
N 660 170 680 170 {}
N 620 100 660 100 {}
C {lab_pin.sym} 620 100 0 0 {name=l5 sig_type=std_logic lab=EN}
N 720 100 800 100 {}
C {lab_pin.sym} 800 100 0 1 {name=l6 sig_type=std_logic lab=ENB}
N 720 0 720 -100 {}
N 720 200 720 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 30 0 0 {name=MPT0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 1130 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 170 0 0 {name=MNT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 1130 210 0 0 0.15 0.15 {}
N 1120 30 1120 0 {}
N 1120 170 1120 200 {}
N 1120 60 1120 100 {}
N 1120 100 1120 140 {}
N 1080 30 1060 30 {}
N 1060 30 1060 100 {}
N 1060 100 1060 170 {}
N 1060 170 1080 170 {}
N 1020 100 1060 100 {}
C {lab_pin.sym} 1020 100 0 0 {name=l7 sig_type=std_logic lab=TRIM0}
N 1120 100 1200 100 {}
C {lab_pin.sym} 1200 100 0 1 {name=l8 sig_type=std_logic lab=TRIMB0}
N 1120 0 1120 -100 {}
N 1120 200 1120 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 30 0 0 {name=MPT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 1530 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 170 0 0 {name=MNT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 1530 210 0 0 0.15 0.15 {}
N 1520 30 1520 0 {}
N 1520 170 1520 200 {}
N 1520 60 1520 100 {}
N 1520 100 1520 140 {}
N 1480 30 1460 30 {}
N 1460 30 1460 100 {}
N 1460 100 1460 170 {}
N 1460 170 1480 170 {}
N 1420 100 1460 100 {}
C {lab_pin.sym} 1420 100 0 0 {name=l9 sig_type=std_logic lab=TRIM1}
N 1520 100 1600 100 {}
C {lab_pin.sym} 1600 100 0 1 {name=l10 sig_type=std_logic lab=TRIMB1}
N 1520 0 1520 -100 {}
N 1520 200 1520 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 30 0 0 {name=MPT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 1930 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 170 0 0 {name=MNT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 1930 210 0 0 0.15 0.15 {}
N 1920 30 1920 0 {}
N 1920 170 1920 200 {}
N 1920 60 1920 100 {}
N 1920 100 1920 140 {}
N 1880 30 1860 30 {}
N 1860 30 1860 100 {}
N 1860 100 1860 170 {}
N 1860 170 1880 170 {}
N 1820 100 1860 100 {}
C {lab_pin.sym} 1820 100 0 0 {name=l11 sig_type=std_logic lab=TRIM2}
N 1920 100 2000 100 {}
C {lab_pin.sym} 2000 100 0 1 {name=l12 sig_type=std_logic lab=TRIMB2}
N 1920 0 1920 -100 {}
N 1920 200 1920 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 30 0 0 {name=MPT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 2330 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 170 0 0 {name=MNT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 2330 210 0 0 0.15 0.15 {}
N 2320 30 2320 0 {}
N 2320 170 2320 200 {}
N 2320 60 2320 100 {}
N 2320 100 2320 140 {}
N 2280 30 2260 30 {}
N 2260 30 2260 100 {}
N 2260 100 2260 170 {}
N 2260 170 2280 170 {}
N 2220 100 2260 100 {}
C {lab_pin.sym} 2220 100 0 0 {name=l13 sig_type=std_logic lab=TRIM3}
N 2320 100 2400 100 {}
C {lab_pin.sym} 2400 100 0 1 {name=l14 sig_type=std_logic lab=TRIMB3}
N 2320 0 2320 -100 {}
N 2320 200 2320 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 30 0 0 {name=MPT4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 2730 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 170 0 0 {name=MNT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 2730 210 0 0 0.15 0.15 {}
N 2720 30 2720 0 {}
N 2720 170 2720 200 {}
N 2720 60 2720 100 {}
N 2720 100 2720 140 {}
N 2680 30 2660 30 {}
N 2660 30 2660 100 {}
N 2660 100 2660 170 {}
N 2660 170 2680 170 {}
N 2620 100 2660 100 {}
C {lab_pin.sym} 2620 100 0 0 {name=l15 sig_type=std_logic lab=TRIM4}
N 2720 100 2800 100 {}
C {lab_pin.sym} 2800 100 0 1 {name=l16 sig_type=std_logic lab=TRIMB4}
N 2720 0 2720 -100 {}
N 2720 200 2720 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 30 0 0 {name=MPT5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim complement} 3130 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 170 0 0 {name=MNT5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim complement} 3130 210 0 0 0.15 0.15 {}
N 3120 30 3120 0 {}
N 3120 170 3120 200 {}
N 3120 60 3120 100 {}
N 3120 100 3120 140 {}
N 3080 30 3060 30 {}
N 3060 30 3060 100 {}
N 3060 100 3060 170 {}
N 3060 170 3080 170 {}
N 3020 100 3060 100 {}
C {lab_pin.sym} 3020 100 0 0 {name=l17 sig_type=std_logic lab=TRIM5}
N 3120 100 3200 100 {}
C {lab_pin.sym} 3200 100 0 1 {name=l18 sig_type=std_logic lab=TRIMB5}
N 3120 0 3120 -100 {}
N 3120 200 3120 300 {}
N 720 -100 1120 -100 {}
N 1120 -100 1520 -100 {}
N 1520 -100 1920 -100 {}
N 1920 -100 2320 -100 {}
N 2320 -100 2720 -100 {}
N 2720 -100 3120 -100 {}
N 720 300 1120 300 {}
N 1120 300 1520 300 {}
N 1520 300 1920 300 {}
N 1920 300 2320 300 {}
N 2320 300 2720 300 {}
N 2720 300 3120 300 {}
C {lab_pin.sym} 720 -100 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {VCM buffer, drives the N string} -140 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MTB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VCM buffer, 20 uA tail} 230 740 0 0 0.15 0.15 {}
N 220 700 220 670 {}
N 180 700 140 700 {}
C {lab_pin.sym} 140 700 0 0 {name=l21 sig_type=std_logic lab=IB}
N 220 730 220 770 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 830 0 0 {name=MIB1 l=3u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {large area for offset, 10 uA each} 130 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 830 0 1 {name=MIB2 l=3u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to the other input} 380 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 830 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 830 0 0 {name=l23 sig_type=std_logic lab=VDDA}
N 120 800 120 770 {}
N 320 800 320 770 {}
N 120 770 220 770 {}
N 220 770 320 770 {}
C {lab_pin.sym} 120 770 0 0 {name=l24 sig_type=std_logic lab=B_tail}
N 80 830 40 830 {}
C {lab_pin.sym} 40 830 0 0 {name=l25 sig_type=std_logic lab=VCMB}
N 360 830 400 830 {}
C {lab_pin.sym} 400 830 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1030 0 1 {name=MMB1 l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, at the current density of MCB} 10 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1030 0 0 {name=MMB2 l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched mirror} 330 1070 0 0 0.15 0.15 {}
N 120 1030 120 1060 {}
N 320 1030 320 1060 {}
N 120 860 120 940 {}
N 120 940 120 1000 {}
N 320 860 320 940 {}
N 320 940 320 1000 {}
N 160 1030 220 1030 {}
N 220 1030 280 1030 {}
N 120 940 220 940 {}
N 220 940 220 1030 {}
C {lab_pin.sym} 120 940 0 0 {name=l27 sig_type=std_logic lab=B_x1}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1030 0 0 {name=MOB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} -260 1090 0 0 0.15 0.15 {}
N -80 1030 -80 1060 {}
N -120 1030 -160 1030 {}
C {lab_pin.sym} -160 1030 0 0 {name=l28 sig_type=std_logic lab=ENB}
N -80 1000 -80 940 {}
N -80 940 120 940 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1030 0 0 {name=MOB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 470 1090 0 0 0.15 0.15 {}
N 460 1030 460 1060 {}
N 420 1030 400 1030 {}
C {lab_pin.sym} 400 1030 0 0 {name=l29 sig_type=std_logic lab=ENB}
N 460 1000 460 940 {}
N 320 940 460 940 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1030 0 0 {name=MCB l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {60 uA, feeds the string} 730 1070 0 0 0.15 0.15 {}
N 720 1030 720 1060 {}
N 680 1030 620 1030 {}
N 620 1030 620 940 {}
N 460 940 540 940 {}
N 540 940 620 940 {}
C {lab_pin.sym} 540 940 0 1 {name=l30 sig_type=std_logic lab=B_x2}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=MLB l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load} 730 740 0 0 0.15 0.15 {}
N 720 700 720 670 {}
N 680 700 640 700 {}
C {lab_pin.sym} 640 700 0 0 {name=l31 sig_type=std_logic lab=IB}
N 720 730 720 850 {}
N 720 850 720 1000 {}
C {sg13g2_pr/rppd.sym} 880 880 0 0 {name=RZB w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15.6 k, zero ahead of the long mirror's pole} 900 870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1030 0 0 {name=CCB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
T {3.7 pF Miller} 900 1020 0 0 0.15 0.15 {}
N 720 850 880 850 {}
N 880 910 880 1000 {}
C {lab_pin.sym} 880 910 0 1 {name=l32 sig_type=std_logic lab=B_z}
N 880 1060 880 1120 {}
N 880 1120 540 1120 {}
N 540 1120 540 940 {}
N 880 850 1000 850 {}
C {lab_pin.sym} 1000 850 0 1 {name=l33 sig_type=std_logic lab=VCMB}
N 220 670 220 620 {}
N 720 670 720 620 {}
N 220 620 720 620 {}
C {lab_pin.sym} 220 620 0 0 {name=l34 sig_type=std_logic lab=VDDA}
N -80 1060 -80 1180 {}
N 120 1060 120 1180 {}
N 320 1060 320 1180 {}
N 460 1060 460 1180 {}
N 720 1060 720 1180 {}
N -80 1180 120 1180 {}
N 120 1180 320 1180 {}
N 320 1180 460 1180 {}
N 460 1180 720 1180 {}
C {lab_pin.sym} -80 1180 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {Main OTA: taps in, output gate out} 1460 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MTM l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 uA tail} 1830 740 0 0 0.15 0.15 {}
N 1820 700 1820 670 {}
N 1780 700 1740 700 {}
C {lab_pin.sym} 1740 700 0 0 {name=l36 sig_type=std_logic lab=IB}
N 1820 730 1820 770 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 830 0 0 {name=MIM1 l=3u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA each, large area for offset} 1730 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 830 0 1 {name=MIM2 l=3u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to the other input} 1980 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 830 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1920 830 0 0 {name=l38 sig_type=std_logic lab=VDDA}
N 1720 800 1720 770 {}
N 1920 800 1920 770 {}
N 1720 770 1820 770 {}
N 1820 770 1920 770 {}
C {lab_pin.sym} 1720 770 0 0 {name=l39 sig_type=std_logic lab=M_tail}
N 1680 830 1640 830 {}
C {lab_pin.sym} 1640 830 0 0 {name=l40 sig_type=std_logic lab=TAPN}
N 1960 830 2000 830 {}
C {lab_pin.sym} 2000 830 0 1 {name=l41 sig_type=std_logic lab=TAPP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 1030 0 1 {name=MMM1 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, at the current density of MCM} 1610 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1030 0 0 {name=MMM2 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched mirror} 1930 1070 0 0 0.15 0.15 {}
N 1720 1030 1720 1060 {}
N 1920 1030 1920 1060 {}
N 1720 860 1720 940 {}
N 1720 940 1720 1000 {}
N 1920 860 1920 940 {}
N 1920 940 1920 1000 {}
N 1760 1030 1820 1030 {}
N 1820 1030 1880 1030 {}
N 1720 940 1820 940 {}
N 1820 940 1820 1030 {}
C {lab_pin.sym} 1720 940 0 0 {name=l42 sig_type=std_logic lab=M_x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1030 0 0 {name=MOM1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1340 1090 0 0 0.15 0.15 {}
N 1520 1030 1520 1060 {}
N 1480 1030 1440 1030 {}
C {lab_pin.sym} 1440 1030 0 0 {name=l43 sig_type=std_logic lab=ENB}
N 1520 1000 1520 940 {}
N 1520 940 1720 940 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1030 0 0 {name=MOM2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 2070 1090 0 0 0.15 0.15 {}
N 2060 1030 2060 1060 {}
N 2020 1030 2000 1030 {}
C {lab_pin.sym} 2000 1030 0 0 {name=l44 sig_type=std_logic lab=ENB}
N 2060 1000 2060 940 {}
N 1920 940 2060 940 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1030 0 0 {name=MCM l=1u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {180 uA, slews the big gate; short to keep M_x2 light} 2330 1070 0 0 0.15 0.15 {}
N 2320 1030 2320 1060 {}
N 2280 1030 2220 1030 {}
N 2220 1030 2220 940 {}
N 2060 940 2140 940 {}
N 2140 940 2220 940 {}
C {lab_pin.sym} 2140 940 0 1 {name=l45 sig_type=std_logic lab=M_x2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 700 0 0 {name=MLM l=2u w=180u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load, 180 uA for gain margin} 2330 740 0 0 0.15 0.15 {}
N 2320 700 2320 670 {}
N 2280 700 2240 700 {}
C {lab_pin.sym} 2240 700 0 0 {name=l46 sig_type=std_logic lab=IB}
N 2320 730 2320 850 {}
N 2320 850 2320 1000 {}
C {sg13g2_pr/rppd.sym} 2480 880 0 0 {name=RZM w=1u l=112u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {29.1 k, zero near 7 MHz leads the taps' gate pole} 2500 870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2480 1030 0 0 {name=CCM model=cap_cmim w=23.000u l=23.000u m=1 spiceprefix=X}
T {0.8 pF Miller} 2500 1020 0 0 0.15 0.15 {}
N 2320 850 2480 850 {}
N 2480 910 2480 1000 {}
C {lab_pin.sym} 2480 910 0 1 {name=l47 sig_type=std_logic lab=M_z}
N 2480 1060 2480 1120 {}
N 2480 1120 2140 1120 {}
N 2140 1120 2140 940 {}
N 2480 850 2600 850 {}
C {lab_pin.sym} 2600 850 0 1 {name=l48 sig_type=std_logic lab=GATE}
N 1820 670 1820 620 {}
N 2320 670 2320 620 {}
N 1820 620 2320 620 {}
C {lab_pin.sym} 1820 620 0 0 {name=l49 sig_type=std_logic lab=VDDA}
N 1520 1060 1520 1180 {}
N 1720 1060 1720 1180 {}
N 1920 1060 1920 1180 {}
N 2060 1060 2060 1180 {}
N 2320 1060 2320 1180 {}
N 1520 1180 1720 1180 {}
N 1720 1180 1920 1180 {}
N 1920 1180 2060 1180 {}
N 2060 1180 2320 1180 {}
C {lab_pin.sym} 1520 1180 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {Gate floor detector} 1600 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1500 0 0 {name=MPZ l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 nA load, trips near 5 uA in MX} 1730 1540 0 0 0.15 0.15 {}
N 1720 1500 1720 1470 {}
N 1680 1500 1640 1500 {}
C {lab_pin.sym} 1640 1500 0 0 {name=l51 sig_type=std_logic lab=IB}
N 1720 1470 1720 1430 {}
C {lab_pin.sym} 1720 1430 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1700 0 0 {name=MDZ l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MX replica at 1/40 of its width} 1730 1740 0 0 0.15 0.15 {}
N 1720 1700 1720 1730 {}
N 1680 1700 1640 1700 {}
C {lab_pin.sym} 1640 1700 0 0 {name=l53 sig_type=std_logic lab=GATE}
N 1720 1530 1720 1600 {}
N 1720 1600 1720 1670 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1700 0 0 {name=MOZ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 2030 1740 0 0 0.15 0.15 {}
N 2020 1700 2020 1730 {}
N 1980 1700 1960 1700 {}
C {lab_pin.sym} 1960 1700 0 0 {name=l54 sig_type=std_logic lab=ENB}
N 1720 1600 2020 1600 {}
N 2020 1600 2020 1670 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1700 0 0 {name=MQZ l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, leans on the first stage without railing it} 2330 1760 0 0 0.15 0.15 {}
N 2320 1700 2320 1730 {}
N 2020 1600 2240 1600 {}
N 2240 1600 2240 1700 {}
N 2240 1700 2280 1700 {}
N 2320 1670 2320 1600 {}
C {lab_pin.sym} 2320 1600 0 1 {name=l55 sig_type=std_logic lab=M_x2}
C {lab_pin.sym} 1720 1600 0 0 {name=l56 sig_type=std_logic lab=FLOOR}
N 1720 1730 1720 1800 {}
N 2020 1730 2020 1800 {}
N 2320 1730 2320 1800 {}
N 1720 1800 2020 1800 {}
N 2020 1800 2320 1800 {}
C {lab_pin.sym} 1720 1800 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {Output device and sense resistor} 2860 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 830 0 0 {name=MOG l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, MX decays in 25 ns after the bridge legs close} 3030 870 0 0 0.15 0.15 {}
N 3020 830 3020 860 {}
N 2980 830 2940 830 {}
C {lab_pin.sym} 2940 830 0 0 {name=l58 sig_type=std_logic lab=ENB}
N 3020 800 3020 760 {}
N 3020 760 3200 760 {}
C {lab_pin.sym} 3020 760 0 0 {name=l59 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 830 0 0 {name=MX l=0.45u w=1600u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3 V headroom at 10.5 mA} 3270 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 3260 830 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 3200 760 3200 830 {}
N 3200 830 3220 830 {}
N 3260 800 3260 700 {}
C {lab_pin.sym} 3260 700 0 1 {name=l61 sig_type=std_logic lab=SINK}
N 3260 860 3260 920 {}
C {sg13g2_pr/rppd.sym} 3260 980 0 0 {name=RS w=40u l=7.424u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm sense, 0.5 V at 10 mA} 3280 970 0 0 0.15 0.15 {}
N 3260 920 3260 950 {}
N 3260 920 3400 920 {}
C {lab_pin.sym} 3400 920 0 1 {name=l62 sig_type=std_logic lab=VS}
N 3020 860 3020 1100 {}
N 3260 1010 3260 1100 {}
N 3020 1100 3260 1100 {}
C {lab_pin.sym} 3020 1100 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {Start-up hold} 2860 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1500 0 0 {name=MHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {charges the hold while disabled} 3030 1540 0 0 0.15 0.15 {}
N 3020 1500 3020 1470 {}
N 2980 1500 2940 1500 {}
C {lab_pin.sym} 2940 1500 0 0 {name=l64 sig_type=std_logic lab=EN}
N 3020 1470 3020 1420 {}
N 3020 1530 3020 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3020 1730 0 0 {name=CH model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF} 3040 1740 0 0 0.15 0.15 {}
N 3020 1600 3020 1700 {}
C {lab_pin.sym} 3020 1600 0 0 {name=l65 sig_type=std_logic lab=HOLD}
N 3020 1600 3200 1600 {}
C {sg13g2_pr/rppd.sym} 3200 1670 0 0 {name=RH w=0.5u l=291.000u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {150 k, 0.3 us with CH} 3220 1640 0 0 0.15 0.15 {}
N 3200 1600 3200 1640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 1790 0 0 {name=MHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {waits for the bridge to lift SINK} 3210 1830 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 1790 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 3160 1790 3130 1790 {}
C {lab_pin.sym} 3130 1790 0 0 {name=l67 sig_type=std_logic lab=SINK}
N 3200 1700 3200 1760 {}
C {lab_pin.sym} 3200 1700 0 1 {name=l68 sig_type=std_logic lab=H_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 1920 0 0 {name=MHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no path from VDDA at power-down} 3210 1960 0 0 0.15 0.15 {}
N 3200 1920 3200 1950 {}
N 3200 1820 3200 1890 {}
C {lab_pin.sym} 3200 1820 0 1 {name=l69 sig_type=std_logic lab=H_s}
N 3160 1920 3130 1920 {}
C {lab_pin.sym} 3130 1920 0 0 {name=l70 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1500 0 0 {name=MHE l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {no path from VDDA at power-down} 3530 1540 0 0 0.15 0.15 {}
N 3520 1500 3520 1470 {}
N 3480 1500 3440 1500 {}
C {lab_pin.sym} 3440 1500 0 0 {name=l71 sig_type=std_logic lab=ENB}
N 3520 1470 3520 1420 {}
N 3020 1420 3520 1420 {}
C {lab_pin.sym} 3020 1420 0 0 {name=l72 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1670 0 0 {name=MHF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds M_x2 high, then lets it down with the hold} 3530 1710 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 1670 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 3520 1530 3520 1640 {}
C {lab_pin.sym} 3520 1530 0 1 {name=l74 sig_type=std_logic lab=H_f}
N 3200 1600 3420 1600 {}
N 3420 1600 3420 1670 {}
N 3420 1670 3480 1670 {}
N 3520 1700 3520 1790 {}
C {lab_pin.sym} 3520 1790 0 1 {name=l75 sig_type=std_logic lab=M_x2}
N 3020 1760 3020 2040 {}
N 3200 1950 3200 2040 {}
N 3020 2040 3200 2040 {}
C {lab_pin.sym} 3020 2040 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {P string} 300 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 2300 0 0 {name=RPT w=4u l=443.628u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {upper end, 4 um wide for ratio match} 240 2290 0 0 0.15 0.15 {}
N 500 2270 500 2240 {}
C {lab_pin.sym} 500 2240 0 0 {name=l77 sig_type=std_logic lab=VINT}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RPH0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 unit in when TRIM0 is low} 250 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2400 0 1 {name=MPH0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 2420 0 0 0.15 0.15 {}
N 500 2330 500 2350 {}
N 500 2350 500 2370 {}
C {lab_pin.sym} 500 2350 0 0 {name=l78 sig_type=std_logic lab=P_h0}
N 500 2350 740 2350 {}
N 740 2350 740 2370 {}
N 500 2430 500 2450 {}
N 740 2430 740 2450 {}
N 740 2450 500 2450 {}
C {lab_pin.sym} 740 2400 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 780 2400 820 2400 {}
C {lab_pin.sym} 820 2400 0 1 {name=l80 sig_type=std_logic lab=TRIM0}
C {sg13g2_pr/rppd.sym} 500 2540 0 0 {name=RPH1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 units in when TRIM1 is low} 250 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2540 0 1 {name=MPH1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 2560 0 0 0.15 0.15 {}
N 500 2450 500 2490 {}
N 500 2490 500 2510 {}
C {lab_pin.sym} 500 2490 0 0 {name=l81 sig_type=std_logic lab=P_h1}
N 500 2490 740 2490 {}
N 740 2490 740 2510 {}
N 500 2570 500 2590 {}
N 740 2570 740 2590 {}
N 740 2590 500 2590 {}
C {lab_pin.sym} 740 2540 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 780 2540 820 2540 {}
C {lab_pin.sym} 820 2540 0 1 {name=l83 sig_type=std_logic lab=TRIM1}
C {sg13g2_pr/rppd.sym} 500 2680 0 0 {name=RPH2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 units in when TRIM2 is low} 250 2685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2680 0 1 {name=MPH2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 2700 0 0 0.15 0.15 {}
N 500 2590 500 2630 {}
N 500 2630 500 2650 {}
C {lab_pin.sym} 500 2630 0 0 {name=l84 sig_type=std_logic lab=P_h2}
N 500 2630 740 2630 {}
N 740 2630 740 2650 {}
N 500 2710 500 2730 {}
N 740 2710 740 2730 {}
N 740 2730 500 2730 {}
C {lab_pin.sym} 740 2680 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 780 2680 820 2680 {}
C {lab_pin.sym} 820 2680 0 1 {name=l86 sig_type=std_logic lab=TRIM2}
C {sg13g2_pr/rppd.sym} 500 2820 0 0 {name=RPH3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8 units in when TRIM3 is low} 250 2825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2820 0 1 {name=MPH3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 2840 0 0 0.15 0.15 {}
N 500 2730 500 2770 {}
N 500 2770 500 2790 {}
C {lab_pin.sym} 500 2770 0 0 {name=l87 sig_type=std_logic lab=P_h3}
N 500 2770 740 2770 {}
N 740 2770 740 2790 {}
N 500 2850 500 2870 {}
N 740 2850 740 2870 {}
N 740 2870 500 2870 {}
C {lab_pin.sym} 740 2820 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 780 2820 820 2820 {}
C {lab_pin.sym} 820 2820 0 1 {name=l89 sig_type=std_logic lab=TRIM3}
C {sg13g2_pr/rppd.sym} 500 2960 0 0 {name=RPH4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 units in when TRIM4 is low} 250 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2960 0 1 {name=MPH4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 2980 0 0 0.15 0.15 {}
N 500 2870 500 2910 {}
N 500 2910 500 2930 {}
C {lab_pin.sym} 500 2910 0 0 {name=l90 sig_type=std_logic lab=P_h4}
N 500 2910 740 2910 {}
N 740 2910 740 2930 {}
N 500 2990 500 3010 {}
N 740 2990 740 3010 {}
N 740 3010 500 3010 {}
C {lab_pin.sym} 740 2960 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 780 2960 820 2960 {}
C {lab_pin.sym} 820 2960 0 1 {name=l92 sig_type=std_logic lab=TRIM4}
C {sg13g2_pr/rppd.sym} 500 3100 0 0 {name=RPH5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {32 units in when TRIM5 is low} 250 3105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3100 0 1 {name=MPH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3120 0 0 0.15 0.15 {}
N 500 3010 500 3050 {}
N 500 3050 500 3070 {}
C {lab_pin.sym} 500 3050 0 0 {name=l93 sig_type=std_logic lab=P_h5}
N 500 3050 740 3050 {}
N 740 3050 740 3070 {}
N 500 3130 500 3150 {}
N 740 3130 740 3150 {}
N 740 3150 500 3150 {}
C {lab_pin.sym} 740 3100 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 780 3100 820 3100 {}
C {lab_pin.sym} 820 3100 0 1 {name=l95 sig_type=std_logic lab=TRIM5}
C {sg13g2_pr/rppd.sym} 500 3240 0 0 {name=RPL5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {32 units in when TRIM5 is high} 250 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3240 0 1 {name=MPL5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3260 0 0 0.15 0.15 {}
N 500 3150 500 3190 {}
N 500 3190 500 3210 {}
N 500 3190 740 3190 {}
N 740 3190 740 3210 {}
N 500 3270 500 3290 {}
N 740 3270 740 3290 {}
N 740 3290 500 3290 {}
C {lab_pin.sym} 740 3240 0 0 {name=l96 sig_type=std_logic lab=VSS}
N 780 3240 820 3240 {}
C {lab_pin.sym} 820 3240 0 1 {name=l97 sig_type=std_logic lab=TRIMB5}
C {sg13g2_pr/rppd.sym} 500 3380 0 0 {name=RPL4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 units in when TRIM4 is high} 250 3385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3380 0 1 {name=MPL4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3400 0 0 0.15 0.15 {}
N 500 3290 500 3330 {}
N 500 3330 500 3350 {}
C {lab_pin.sym} 500 3330 0 0 {name=l98 sig_type=std_logic lab=P_l5}
N 500 3330 740 3330 {}
N 740 3330 740 3350 {}
N 500 3410 500 3430 {}
N 740 3410 740 3430 {}
N 740 3430 500 3430 {}
C {lab_pin.sym} 740 3380 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 780 3380 820 3380 {}
C {lab_pin.sym} 820 3380 0 1 {name=l100 sig_type=std_logic lab=TRIMB4}
C {sg13g2_pr/rppd.sym} 500 3520 0 0 {name=RPL3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8 units in when TRIM3 is high} 250 3525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3520 0 1 {name=MPL3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3540 0 0 0.15 0.15 {}
N 500 3430 500 3470 {}
N 500 3470 500 3490 {}
C {lab_pin.sym} 500 3470 0 0 {name=l101 sig_type=std_logic lab=P_l4}
N 500 3470 740 3470 {}
N 740 3470 740 3490 {}
N 500 3550 500 3570 {}
N 740 3550 740 3570 {}
N 740 3570 500 3570 {}
C {lab_pin.sym} 740 3520 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 780 3520 820 3520 {}
C {lab_pin.sym} 820 3520 0 1 {name=l103 sig_type=std_logic lab=TRIMB3}
C {sg13g2_pr/rppd.sym} 500 3660 0 0 {name=RPL2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 units in when TRIM2 is high} 250 3665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3660 0 1 {name=MPL2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3680 0 0 0.15 0.15 {}
N 500 3570 500 3610 {}
N 500 3610 500 3630 {}
C {lab_pin.sym} 500 3610 0 0 {name=l104 sig_type=std_logic lab=P_l3}
N 500 3610 740 3610 {}
N 740 3610 740 3630 {}
N 500 3690 500 3710 {}
N 740 3690 740 3710 {}
N 740 3710 500 3710 {}
C {lab_pin.sym} 740 3660 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 780 3660 820 3660 {}
C {lab_pin.sym} 820 3660 0 1 {name=l106 sig_type=std_logic lab=TRIMB2}
C {sg13g2_pr/rppd.sym} 500 3800 0 0 {name=RPL1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 units in when TRIM1 is high} 250 3805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3800 0 1 {name=MPL1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3820 0 0 0.15 0.15 {}
N 500 3710 500 3750 {}
N 500 3750 500 3770 {}
C {lab_pin.sym} 500 3750 0 0 {name=l107 sig_type=std_logic lab=P_l2}
N 500 3750 740 3750 {}
N 740 3750 740 3770 {}
N 500 3830 500 3850 {}
N 740 3830 740 3850 {}
N 740 3850 500 3850 {}
C {lab_pin.sym} 740 3800 0 0 {name=l108 sig_type=std_logic lab=VSS}
N 780 3800 820 3800 {}
C {lab_pin.sym} 820 3800 0 1 {name=l109 sig_type=std_logic lab=TRIMB1}
C {sg13g2_pr/rppd.sym} 500 3940 0 0 {name=RPL0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 unit in when TRIM0 is high} 250 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3940 0 1 {name=MPL0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 940 3960 0 0 0.15 0.15 {}
N 500 3850 500 3890 {}
N 500 3890 500 3910 {}
C {lab_pin.sym} 500 3890 0 0 {name=l110 sig_type=std_logic lab=P_l1}
N 500 3890 740 3890 {}
N 740 3890 740 3910 {}
N 500 3970 500 3990 {}
N 740 3970 740 3990 {}
N 740 3990 500 3990 {}
C {lab_pin.sym} 740 3940 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 780 3940 820 3940 {}
C {lab_pin.sym} 820 3940 0 1 {name=l112 sig_type=std_logic lab=TRIMB0}
C {sg13g2_pr/rppd.sym} 500 4100 0 0 {name=RPB w=4u l=483.389u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {lower end, 4 um wide for ratio match} 300 4105 0 0 0.15 0.15 {}
N 500 3990 500 4070 {}
C {lab_pin.sym} 500 4070 0 0 {name=l113 sig_type=std_logic lab=P_l0}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 4260 0 0 {name=MSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {string enable} 510 4300 0 0 0.15 0.15 {}
N 500 4130 500 4230 {}
C {lab_pin.sym} 500 4130 0 0 {name=l114 sig_type=std_logic lab=P_b}
N 460 4260 420 4260 {}
C {lab_pin.sym} 420 4260 0 0 {name=l115 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 4260 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 500 4290 500 4360 {}
C {lab_pin.sym} 500 4360 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 500 3150 80 3150 {}
C {lab_pin.sym} 80 3150 0 0 {name=l118 sig_type=std_logic lab=TAPP}
C {sg13g2_pr/cap_cmim.sym} 80 3050 0 0 {name=CFP model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {0.86 pF, against the tap pole of the large pair} -250 3050 0 0 0.15 0.15 {}
N 80 3080 80 3150 {}
N 80 3020 80 2950 {}
C {lab_pin.sym} 80 2950 0 0 {name=l119 sig_type=std_logic lab=VINT}
T {N string} 1600 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 2300 0 0 {name=RNT w=4u l=447.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {upper end, long by 0.3% of the string for the valley bias} 1540 2290 0 0 0.15 0.15 {}
N 1800 2270 1800 2240 {}
C {lab_pin.sym} 1800 2240 0 0 {name=l120 sig_type=std_logic lab=VCMB}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RNH0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 unit in when TRIM0 is low} 1550 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2400 0 1 {name=MNH0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 2420 0 0 0.15 0.15 {}
N 1800 2330 1800 2350 {}
N 1800 2350 1800 2370 {}
C {lab_pin.sym} 1800 2350 0 0 {name=l121 sig_type=std_logic lab=N_h0}
N 1800 2350 2040 2350 {}
N 2040 2350 2040 2370 {}
N 1800 2430 1800 2450 {}
N 2040 2430 2040 2450 {}
N 2040 2450 1800 2450 {}
C {lab_pin.sym} 2040 2400 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 2080 2400 2120 2400 {}
C {lab_pin.sym} 2120 2400 0 1 {name=l123 sig_type=std_logic lab=TRIM0}
C {sg13g2_pr/rppd.sym} 1800 2540 0 0 {name=RNH1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 units in when TRIM1 is low} 1550 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2540 0 1 {name=MNH1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 2560 0 0 0.15 0.15 {}
N 1800 2450 1800 2490 {}
N 1800 2490 1800 2510 {}
C {lab_pin.sym} 1800 2490 0 0 {name=l124 sig_type=std_logic lab=N_h1}
N 1800 2490 2040 2490 {}
N 2040 2490 2040 2510 {}
N 1800 2570 1800 2590 {}
N 2040 2570 2040 2590 {}
N 2040 2590 1800 2590 {}
C {lab_pin.sym} 2040 2540 0 0 {name=l125 sig_type=std_logic lab=VSS}
N 2080 2540 2120 2540 {}
C {lab_pin.sym} 2120 2540 0 1 {name=l126 sig_type=std_logic lab=TRIM1}
C {sg13g2_pr/rppd.sym} 1800 2680 0 0 {name=RNH2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 units in when TRIM2 is low} 1550 2685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2680 0 1 {name=MNH2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 2700 0 0 0.15 0.15 {}
N 1800 2590 1800 2630 {}
N 1800 2630 1800 2650 {}
C {lab_pin.sym} 1800 2630 0 0 {name=l127 sig_type=std_logic lab=N_h2}
N 1800 2630 2040 2630 {}
N 2040 2630 2040 2650 {}
N 1800 2710 1800 2730 {}
N 2040 2710 2040 2730 {}
N 2040 2730 1800 2730 {}
C {lab_pin.sym} 2040 2680 0 0 {name=l128 sig_type=std_logic lab=VSS}
N 2080 2680 2120 2680 {}
C {lab_pin.sym} 2120 2680 0 1 {name=l129 sig_type=std_logic lab=TRIM2}
C {sg13g2_pr/rppd.sym} 1800 2820 0 0 {name=RNH3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8 units in when TRIM3 is low} 1550 2825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2820 0 1 {name=MNH3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 2840 0 0 0.15 0.15 {}
N 1800 2730 1800 2770 {}
N 1800 2770 1800 2790 {}
C {lab_pin.sym} 1800 2770 0 0 {name=l130 sig_type=std_logic lab=N_h3}
N 1800 2770 2040 2770 {}
N 2040 2770 2040 2790 {}
N 1800 2850 1800 2870 {}
N 2040 2850 2040 2870 {}
N 2040 2870 1800 2870 {}
C {lab_pin.sym} 2040 2820 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 2080 2820 2120 2820 {}
C {lab_pin.sym} 2120 2820 0 1 {name=l132 sig_type=std_logic lab=TRIM3}
C {sg13g2_pr/rppd.sym} 1800 2960 0 0 {name=RNH4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 units in when TRIM4 is low} 1550 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2960 0 1 {name=MNH4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 2980 0 0 0.15 0.15 {}
N 1800 2870 1800 2910 {}
N 1800 2910 1800 2930 {}
C {lab_pin.sym} 1800 2910 0 0 {name=l133 sig_type=std_logic lab=N_h4}
N 1800 2910 2040 2910 {}
N 2040 2910 2040 2930 {}
N 1800 2990 1800 3010 {}
N 2040 2990 2040 3010 {}
N 2040 3010 1800 3010 {}
C {lab_pin.sym} 2040 2960 0 0 {name=l134 sig_type=std_logic lab=VSS}
N 2080 2960 2120 2960 {}
C {lab_pin.sym} 2120 2960 0 1 {name=l135 sig_type=std_logic lab=TRIM4}
C {sg13g2_pr/rppd.sym} 1800 3100 0 0 {name=RNH5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {32 units in when TRIM5 is low} 1550 3105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3100 0 1 {name=MNH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3120 0 0 0.15 0.15 {}
N 1800 3010 1800 3050 {}
N 1800 3050 1800 3070 {}
C {lab_pin.sym} 1800 3050 0 0 {name=l136 sig_type=std_logic lab=N_h5}
N 1800 3050 2040 3050 {}
N 2040 3050 2040 3070 {}
N 1800 3130 1800 3150 {}
N 2040 3130 2040 3150 {}
N 2040 3150 1800 3150 {}
C {lab_pin.sym} 2040 3100 0 0 {name=l137 sig_type=std_logic lab=VSS}
N 2080 3100 2120 3100 {}
C {lab_pin.sym} 2120 3100 0 1 {name=l138 sig_type=std_logic lab=TRIM5}
C {sg13g2_pr/rppd.sym} 1800 3240 0 0 {name=RNL5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {32 units in when TRIM5 is high} 1550 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3240 0 1 {name=MNL5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3260 0 0 0.15 0.15 {}
N 1800 3150 1800 3190 {}
N 1800 3190 1800 3210 {}
N 1800 3190 2040 3190 {}
N 2040 3190 2040 3210 {}
N 1800 3270 1800 3290 {}
N 2040 3270 2040 3290 {}
N 2040 3290 1800 3290 {}
C {lab_pin.sym} 2040 3240 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 2080 3240 2120 3240 {}
C {lab_pin.sym} 2120 3240 0 1 {name=l140 sig_type=std_logic lab=TRIMB5}
C {sg13g2_pr/rppd.sym} 1800 3380 0 0 {name=RNL4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 units in when TRIM4 is high} 1550 3385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3380 0 1 {name=MNL4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3400 0 0 0.15 0.15 {}
N 1800 3290 1800 3330 {}
N 1800 3330 1800 3350 {}
C {lab_pin.sym} 1800 3330 0 0 {name=l141 sig_type=std_logic lab=N_l5}
N 1800 3330 2040 3330 {}
N 2040 3330 2040 3350 {}
N 1800 3410 1800 3430 {}
N 2040 3410 2040 3430 {}
N 2040 3430 1800 3430 {}
C {lab_pin.sym} 2040 3380 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 2080 3380 2120 3380 {}
C {lab_pin.sym} 2120 3380 0 1 {name=l143 sig_type=std_logic lab=TRIMB4}
C {sg13g2_pr/rppd.sym} 1800 3520 0 0 {name=RNL3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8 units in when TRIM3 is high} 1550 3525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3520 0 1 {name=MNL3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3540 0 0 0.15 0.15 {}
N 1800 3430 1800 3470 {}
N 1800 3470 1800 3490 {}
C {lab_pin.sym} 1800 3470 0 0 {name=l144 sig_type=std_logic lab=N_l4}
N 1800 3470 2040 3470 {}
N 2040 3470 2040 3490 {}
N 1800 3550 1800 3570 {}
N 2040 3550 2040 3570 {}
N 2040 3570 1800 3570 {}
C {lab_pin.sym} 2040 3520 0 0 {name=l145 sig_type=std_logic lab=VSS}
N 2080 3520 2120 3520 {}
C {lab_pin.sym} 2120 3520 0 1 {name=l146 sig_type=std_logic lab=TRIMB3}
C {sg13g2_pr/rppd.sym} 1800 3660 0 0 {name=RNL2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 units in when TRIM2 is high} 1550 3665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3660 0 1 {name=MNL2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3680 0 0 0.15 0.15 {}
N 1800 3570 1800 3610 {}
N 1800 3610 1800 3630 {}
C {lab_pin.sym} 1800 3610 0 0 {name=l147 sig_type=std_logic lab=N_l3}
N 1800 3610 2040 3610 {}
N 2040 3610 2040 3630 {}
N 1800 3690 1800 3710 {}
N 2040 3690 2040 3710 {}
N 2040 3710 1800 3710 {}
C {lab_pin.sym} 2040 3660 0 0 {name=l148 sig_type=std_logic lab=VSS}
N 2080 3660 2120 3660 {}
C {lab_pin.sym} 2120 3660 0 1 {name=l149 sig_type=std_logic lab=TRIMB2}
C {sg13g2_pr/rppd.sym} 1800 3800 0 0 {name=RNL1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 units in when TRIM1 is high} 1550 3805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3800 0 1 {name=MNL1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3820 0 0 0.15 0.15 {}
N 1800 3710 1800 3750 {}
N 1800 3750 1800 3770 {}
C {lab_pin.sym} 1800 3750 0 0 {name=l150 sig_type=std_logic lab=N_l2}
N 1800 3750 2040 3750 {}
N 2040 3750 2040 3770 {}
N 1800 3830 1800 3850 {}
N 2040 3830 2040 3850 {}
N 2040 3850 1800 3850 {}
C {lab_pin.sym} 2040 3800 0 0 {name=l151 sig_type=std_logic lab=VSS}
N 2080 3800 2120 3800 {}
C {lab_pin.sym} 2120 3800 0 1 {name=l152 sig_type=std_logic lab=TRIMB1}
C {sg13g2_pr/rppd.sym} 1800 3940 0 0 {name=RNL0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 unit in when TRIM0 is high} 1550 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 3940 0 1 {name=MNL0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass, conductance scaled with the segment} 2240 3960 0 0 0.15 0.15 {}
N 1800 3850 1800 3890 {}
N 1800 3890 1800 3910 {}
C {lab_pin.sym} 1800 3890 0 0 {name=l153 sig_type=std_logic lab=N_l1}
N 1800 3890 2040 3890 {}
N 2040 3890 2040 3910 {}
N 1800 3970 1800 3990 {}
N 2040 3970 2040 3990 {}
N 2040 3990 1800 3990 {}
C {lab_pin.sym} 2040 3940 0 0 {name=l154 sig_type=std_logic lab=VSS}
N 2080 3940 2120 3940 {}
C {lab_pin.sym} 2120 3940 0 1 {name=l155 sig_type=std_logic lab=TRIMB0}
C {sg13g2_pr/rppd.sym} 1800 4100 0 0 {name=RNB w=4u l=483.389u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {lower end, 4 um wide for ratio match} 1600 4105 0 0 0.15 0.15 {}
N 1800 3990 1800 4070 {}
C {lab_pin.sym} 1800 4070 0 0 {name=l156 sig_type=std_logic lab=N_l0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 4260 0 0 {name=MSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched enable} 1810 4300 0 0 0.15 0.15 {}
N 1800 4130 1800 4230 {}
C {lab_pin.sym} 1800 4130 0 0 {name=l157 sig_type=std_logic lab=N_b}
N 1760 4260 1720 4260 {}
C {lab_pin.sym} 1720 4260 0 0 {name=l158 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1800 4260 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 1800 4290 1800 4360 {}
C {lab_pin.sym} 1800 4360 0 0 {name=l160 sig_type=std_logic lab=VS}
N 1800 3150 1380 3150 {}
C {lab_pin.sym} 1380 3150 0 0 {name=l161 sig_type=std_logic lab=TAPN}
C {sg13g2_pr/cap_cmim.sym} 1380 3050 0 0 {name=CFN model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {matched to CFP} 1050 3050 0 0 0.15 0.15 {}
N 1380 3080 1380 3150 {}
N 1380 3020 1380 2950 {}
C {lab_pin.sym} 1380 2950 0 0 {name=l162 sig_type=std_logic lab=VS}
C {sg13g2_pr/cap_cmim.sym} 2680 940 0 0 {name=CZB model=cap_cmim w=15.000u l=15.000u m=1 spiceprefix=X}
T {0.34 pF, ends RZM's lead near 16 MHz; bottom plate on GATE} 2700 930 0 0 0.15 0.15 {}
N 2680 880 2680 910 {}
C {lab_pin.sym} 2680 880 0 1 {name=l163 sig_type=std_logic lab=M_z}
N 2680 970 2680 1000 {}
C {lab_pin.sym} 2680 1000 0 1 {name=l164 sig_type=std_logic lab=GATE}
