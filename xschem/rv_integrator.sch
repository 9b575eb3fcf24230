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
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -400 0 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -400 40 0 0 {name=p7 lab=REFSEL}
C {ipin.sym} -400 80 0 0 {name=p8 lab=CLAMP}
C {opin.sym} -400 120 0 0 {name=p9 lab=VCM}
C {opin.sym} -400 160 0 0 {name=p10 lab=VINT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {10 uA diode, long for mirror match} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MBO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
T {parks the bias gate high} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {enable complement} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDA}
T {2x NMOS for balanced edges} 960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MCA l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 lab=VINT}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=A_x2}
C {lab_pin.sym} 2720 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=VSS}
T {60 uA, drives the V-to-I string, 1 um long for a small gate on A_x2} 2760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MLA l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l41 lab=VINT}
C {lab_pin.sym} 2980 0 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 3020 -30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=VDDA}
T {60 uA load} 3060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=RZA w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 0 {name=l45 lab=VINT}
C {lab_pin.sym} 3300 30 0 0 {name=l46 lab=A_z}
T {about 2.5/gm of the shorter MCA, cancels the output pole} 3360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CCA model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l47 lab=A_z}
C {lab_pin.sym} 0 280 0 0 {name=l48 lab=A_x2}
T {2.2 pF Miller, sized with the pair gm} 60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MOA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l49 lab=A_x1}
C {lab_pin.sym} 280 250 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 320 280 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l52 lab=VSS}
T {power-down clamp} 360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MOA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l53 lab=A_x2}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 620 280 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l56 lab=VSS}
T {power-down clamp} 660 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CI model=cap_cmim w=81.5u l=81.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l57 lab=VINT}
C {lab_pin.sym} 900 280 0 0 {name=l58 lab=SUM}
T {10 pF integrating cap} 960 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=MCL l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l69 lab=VINT}
C {lab_pin.sym} 2080 250 0 0 {name=l70 lab=CLG}
C {lab_pin.sym} 2120 280 0 0 {name=l71 lab=SUM}
C {lab_pin.sym} 2120 250 0 0 {name=l72 lab=VSS}
T {clamp, settles CI in 3 ns} 2160 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CV model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l85 lab=VCM}
C {lab_pin.sym} 0 530 0 0 {name=l86 lab=VSS}
T {0.5 pF, with the pair gate VCM settles in 0.5 us at enable} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MOV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 280 500 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 320 530 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l90 lab=VSS}
T {VCM to ground in power-down} 360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MOI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l91 lab=VINT}
C {lab_pin.sym} 580 500 0 0 {name=l92 lab=ENB}
C {lab_pin.sym} 620 530 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l94 lab=VSS}
T {VINT to ground in power-down} 660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MNCL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l95 lab=CLAMPB}
C {lab_pin.sym} 880 500 0 0 {name=l96 lab=CLAMP}
C {lab_pin.sym} 920 530 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l98 lab=VSS}
T {clamp held closed while EN is low} 960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l99 lab=CLAMPB}
C {lab_pin.sym} 1180 500 0 0 {name=l100 lab=CLAMP}
C {lab_pin.sym} 1220 470 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 1220 500 0 0 {name=l102 lab=VDDA}
T {2x NMOS for balanced edges} 1260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MNACL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l103 lab=cl_mid}
C {lab_pin.sym} 1480 500 0 0 {name=l104 lab=EN}
C {lab_pin.sym} 1520 530 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l106 lab=VSS}
T {clamp gate} 1560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MNBCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l107 lab=CLG}
C {lab_pin.sym} 1780 500 0 0 {name=l108 lab=CLAMPB}
C {lab_pin.sym} 1820 530 0 0 {name=l109 lab=cl_mid}
C {lab_pin.sym} 1820 500 0 0 {name=l110 lab=VSS}
T {NAND series pull-down, 2x} 1860 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MPACL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l111 lab=CLG}
C {lab_pin.sym} 2080 500 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 2120 470 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 2120 500 0 0 {name=l114 lab=VDDA}
T {NAND pull-up} 2160 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 500 0 0 {name=MPBCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l115 lab=CLG}
C {lab_pin.sym} 2380 500 0 0 {name=l116 lab=CLAMPB}
C {lab_pin.sym} 2420 470 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 2420 500 0 0 {name=l118 lab=VDDA}
T {NAND pull-up} 2460 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=MNRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l119 lab=REFSELB}
C {lab_pin.sym} 2680 500 0 0 {name=l120 lab=REFSEL}
C {lab_pin.sym} 2720 530 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2720 500 0 0 {name=l122 lab=VSS}
T {both inputs open while clamped} 2760 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=MPRS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l123 lab=REFSELB}
C {lab_pin.sym} 2980 500 0 0 {name=l124 lab=REFSEL}
C {lab_pin.sym} 3020 470 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 3020 500 0 0 {name=l126 lab=VDDA}
T {2x NMOS for balanced edges} 3060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 500 0 0 {name=MNASN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 0 {name=l127 lab=SELN}
C {lab_pin.sym} 3280 500 0 0 {name=l128 lab=CLG}
C {lab_pin.sym} 3320 530 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 3320 500 0 0 {name=l130 lab=VSS}
T {VREFN select} 3360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNBSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l131 lab=SELN}
C {lab_pin.sym} -20 750 0 0 {name=l132 lab=REFSELB}
C {lab_pin.sym} 20 780 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l134 lab=VSS}
T {NOR pull-down, small} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MPASN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l135 lab=sn_mid}
C {lab_pin.sym} 280 750 0 0 {name=l136 lab=CLG}
C {lab_pin.sym} 320 720 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 320 750 0 0 {name=l138 lab=VDDA}
T {series pull-up, 4x} 360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPBSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l139 lab=SELN}
C {lab_pin.sym} 580 750 0 0 {name=l140 lab=REFSELB}
C {lab_pin.sym} 620 720 0 0 {name=l141 lab=sn_mid}
C {lab_pin.sym} 620 750 0 0 {name=l142 lab=VDDA}
T {series pull-up, 4x} 660 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNASP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l143 lab=SELP}
C {lab_pin.sym} 880 750 0 0 {name=l144 lab=CLG}
C {lab_pin.sym} 920 780 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 920 750 0 0 {name=l146 lab=VSS}
T {VREFP select} 960 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MNBSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l147 lab=SELP}
C {lab_pin.sym} 1180 750 0 0 {name=l148 lab=REFSEL}
C {lab_pin.sym} 1220 780 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l150 lab=VSS}
T {NOR pull-down, small} 1260 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MPASP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l151 lab=sp_mid}
C {lab_pin.sym} 1480 750 0 0 {name=l152 lab=CLG}
C {lab_pin.sym} 1520 720 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 1520 750 0 0 {name=l154 lab=VDDA}
T {series pull-up, 4x} 1560 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MPBSP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l155 lab=SELP}
C {lab_pin.sym} 1780 750 0 0 {name=l156 lab=REFSEL}
C {lab_pin.sym} 1820 720 0 0 {name=l157 lab=sp_mid}
C {lab_pin.sym} 1820 750 0 0 {name=l158 lab=VDDA}
T {series pull-up, 4x} 1860 790 0 0 0.15 0.15 {}
T {input pair and mirror} 0 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MTA l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=lg1 lab=VDDA}
C {lab_pin.sym} 180 1000 0 0 {name=lg2 lab=IB}
C {lab_pin.sym} 220 1000 0 0 {name=lg3 lab=VDDA}
T {60 uA tail} 260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MIA1 l=2u w=300u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1200 0 0 {name=lg4 lab=SUM}
C {lab_pin.sym} 120 1200 0 0 {name=lg5 lab=VDDA}
T {30 uA each, 600 um2 for offset, 4 fingers share their drains} -300 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MIA2 l=2u w=300u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=lg6 lab=VCM}
C {lab_pin.sym} 320 1200 0 0 {name=lg7 lab=VDDA}
T {matched to the other input} 360 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1400 0 0 {name=MMA1 l=8u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=lg8 lab=VSS}
C {lab_pin.sym} 120 1400 0 0 {name=lg9 lab=VSS}
T {density of MCA, 192 um2 for offset} -300 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MMA2 l=8u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1400 0 0 {name=lg10 lab=VSS}
T {matched mirror} 360 1440 0 0 0.15 0.15 {}
N 220 1030 220 1100 {lab=A_tail}
N 120 1170 120 1100 {lab=A_tail}
N 120 1100 220 1100 {lab=A_tail}
N 220 1100 320 1100 {lab=A_tail}
N 320 1100 320 1170 {lab=A_tail}
C {lab_pin.sym} 220 1100 0 0 {name=lg11 lab=A_tail}
N 120 1230 120 1300 {lab=A_x1}
N 120 1300 120 1370 {lab=A_x1}
N 80 1400 80 1300 {lab=A_x1}
N 80 1300 120 1300 {lab=A_x1}
N 280 1400 200 1400 {lab=A_x1}
N 200 1400 200 1300 {lab=A_x1}
N 200 1300 120 1300 {lab=A_x1}
C {lab_pin.sym} 200 1300 0 0 {name=lg12 lab=A_x1}
N 320 1230 320 1300 {lab=A_x2}
N 320 1300 320 1370 {lab=A_x2}
C {lab_pin.sym} 320 1300 0 0 {name=lg13 lab=A_x2}
N 120 1430 320 1430 {lab=VSS}
T {input resistor and reference switches} 700 920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 1150 0 0 {name=RI w=1u l=580.114u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1120 0 0 {name=lg14 lab=SUM}
T {150k, 2 uA at 0.3 V} 960 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MSN l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=lg15 lab=SELN}
C {lab_pin.sym} 820 1330 0 0 {name=lg16 lab=VREFN}
C {lab_pin.sym} 820 1300 0 0 {name=lg17 lab=VSS}
T {ramp up, Ron under 0.2% of RI} 400 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MSP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=lg18 lab=SELP}
C {lab_pin.sym} 1020 1330 0 0 {name=lg19 lab=VREFP}
C {lab_pin.sym} 1020 1300 0 0 {name=lg20 lab=VSS}
T {ramp down, same size as MSN} 1060 1340 0 0 0.15 0.15 {}
N 900 1180 900 1220 {lab=RIN}
N 900 1220 820 1220 {lab=RIN}
N 820 1220 820 1270 {lab=RIN}
N 900 1220 1020 1220 {lab=RIN}
N 1020 1220 1020 1270 {lab=RIN}
C {lab_pin.sym} 900 1220 0 0 {name=lg21 lab=RIN}
T {VCM divider} 1400 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1150 0 0 {name=MDP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 0 {name=lg22 lab=EN}
C {lab_pin.sym} 1420 1180 0 0 {name=lg23 lab=VREFP}
C {lab_pin.sym} 1420 1150 0 0 {name=lg24 lab=VSS}
T {divider enable, wide to keep VCM centred} 1000 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1150 0 0 {name=RDP w=1u l=193.326u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50k, 6 uA from the references, so VCM settles inside the start} 1660 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RDN w=1u l=193.326u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RDP} 1660 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1450 0 0 {name=MDN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 0 {name=lg25 lab=EN}
C {lab_pin.sym} 1420 1480 0 0 {name=lg26 lab=VREFN}
C {lab_pin.sym} 1420 1450 0 0 {name=lg27 lab=VSS}
T {same as MDP} 1000 1490 0 0 0.15 0.15 {}
N 1420 1120 1420 1080 {lab=DIVP}
N 1420 1080 1600 1080 {lab=DIVP}
N 1600 1080 1600 1120 {lab=DIVP}
C {lab_pin.sym} 1600 1080 0 0 {name=lg28 lab=DIVP}
N 1600 1180 1600 1225 {lab=VCM}
N 1600 1225 1600 1270 {lab=VCM}
C {lab_pin.sym} 1600 1225 0 0 {name=lg29 lab=VCM}
N 1600 1330 1600 1380 {lab=DIVN}
N 1600 1380 1420 1380 {lab=DIVN}
N 1420 1380 1420 1420 {lab=DIVN}
C {lab_pin.sym} 1600 1380 0 0 {name=lg30 lab=DIVN}
