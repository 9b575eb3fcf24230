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
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TRIMB0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=TRIM0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {trim complement} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPT0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=TRIMB0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=TRIM0}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDDA}
T {trim complement} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=TRIMB1}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=TRIM1}
C {lab_pin.sym} 2420 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=VSS}
T {trim complement} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MPT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=TRIMB1}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=TRIM1}
C {lab_pin.sym} 2720 -30 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=VDDA}
T {trim complement} 2760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l49 lab=TRIMB2}
C {lab_pin.sym} -20 250 0 0 {name=l50 lab=TRIM2}
C {lab_pin.sym} 20 280 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l52 lab=VSS}
T {trim complement} 60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l53 lab=TRIMB2}
C {lab_pin.sym} 280 250 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 320 220 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 320 250 0 0 {name=l56 lab=VDDA}
T {trim complement} 360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l65 lab=TRIMB3}
C {lab_pin.sym} 1180 250 0 0 {name=l66 lab=TRIM3}
C {lab_pin.sym} 1220 280 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l68 lab=VSS}
T {trim complement} 1260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MPT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l69 lab=TRIMB3}
C {lab_pin.sym} 1480 250 0 0 {name=l70 lab=TRIM3}
C {lab_pin.sym} 1520 220 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 1520 250 0 0 {name=l72 lab=VDDA}
T {trim complement} 1560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=MNT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l81 lab=TRIMB4}
C {lab_pin.sym} 2380 250 0 0 {name=l82 lab=TRIM4}
C {lab_pin.sym} 2420 280 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 250 0 0 {name=l84 lab=VSS}
T {trim complement} 2460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=MPT4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 280 0 0 {name=l85 lab=TRIMB4}
C {lab_pin.sym} 2680 250 0 0 {name=l86 lab=TRIM4}
C {lab_pin.sym} 2720 220 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2720 250 0 0 {name=l88 lab=VDDA}
T {trim complement} 2760 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNT5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l97 lab=TRIMB5}
C {lab_pin.sym} -20 500 0 0 {name=l98 lab=TRIM5}
C {lab_pin.sym} 20 530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l100 lab=VSS}
T {trim complement} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MPT5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l101 lab=TRIMB5}
C {lab_pin.sym} 280 500 0 0 {name=l102 lab=TRIM5}
C {lab_pin.sym} 320 470 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 320 500 0 0 {name=l104 lab=VDDA}
T {trim complement} 360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MTB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l113 lab=B_tail}
C {lab_pin.sym} 1180 500 0 0 {name=l114 lab=IB}
C {lab_pin.sym} 1220 470 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 1220 500 0 0 {name=l116 lab=VDDA}
T {VCM buffer, 20 uA tail} 1260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MIB1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l117 lab=B_x1}
C {lab_pin.sym} 1480 500 0 0 {name=l118 lab=VCMB}
C {lab_pin.sym} 1520 470 0 0 {name=l119 lab=B_tail}
C {lab_pin.sym} 1520 500 0 0 {name=l120 lab=VDDA}
T {wide pair for offset} 1560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MIB2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l121 lab=B_x2}
C {lab_pin.sym} 1780 500 0 0 {name=l122 lab=VCM}
C {lab_pin.sym} 1820 470 0 0 {name=l123 lab=B_tail}
C {lab_pin.sym} 1820 500 0 0 {name=l124 lab=VDDA}
T {matched to the other input} 1860 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=MMB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l125 lab=B_x1}
C {lab_pin.sym} 2080 500 0 0 {name=l126 lab=B_x1}
C {lab_pin.sym} 2120 530 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 500 0 0 {name=l128 lab=VSS}
T {mirror} 2160 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MMB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l129 lab=B_x2}
C {lab_pin.sym} 2380 500 0 0 {name=l130 lab=B_x1}
C {lab_pin.sym} 2420 530 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 500 0 0 {name=l132 lab=VSS}
T {matched mirror} 2460 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=MCB l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l133 lab=VCMB}
C {lab_pin.sym} 2680 500 0 0 {name=l134 lab=B_x2}
C {lab_pin.sym} 2720 530 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2720 500 0 0 {name=l136 lab=VSS}
T {60 uA, feeds the string} 2760 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=MLB l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l137 lab=VCMB}
C {lab_pin.sym} 2980 500 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 3020 470 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 3020 500 0 0 {name=l140 lab=VDDA}
T {load} 3060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 500 0 0 {name=RZB w=1u l=7.468u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 470 0 0 {name=l141 lab=VCMB}
C {lab_pin.sym} 3300 530 0 0 {name=l142 lab=B_z}
T {zero nulling} 3360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CCB model=cap_cmim w=31.600u l=31.600u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l143 lab=B_z}
C {lab_pin.sym} 0 780 0 0 {name=l144 lab=B_x2}
T {1.5 pF Miller} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MOB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l145 lab=B_x1}
C {lab_pin.sym} 280 750 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 320 780 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 320 750 0 0 {name=l148 lab=VSS}
T {power-down clamp} 360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MOB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l149 lab=B_x2}
C {lab_pin.sym} 580 750 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 620 780 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 620 750 0 0 {name=l152 lab=VSS}
T {power-down clamp} 660 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MTM l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l153 lab=M_tail}
C {lab_pin.sym} 880 750 0 0 {name=l154 lab=IB}
C {lab_pin.sym} 920 720 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 920 750 0 0 {name=l156 lab=VDDA}
T {40 uA tail} 960 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MIM1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l157 lab=M_x1}
C {lab_pin.sym} 1180 750 0 0 {name=l158 lab=TAPN}
C {lab_pin.sym} 1220 720 0 0 {name=l159 lab=M_tail}
C {lab_pin.sym} 1220 750 0 0 {name=l160 lab=VDDA}
T {20 uA each, wide for offset} 1260 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MIM2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l161 lab=M_x2}
C {lab_pin.sym} 1480 750 0 0 {name=l162 lab=TAPP}
C {lab_pin.sym} 1520 720 0 0 {name=l163 lab=M_tail}
C {lab_pin.sym} 1520 750 0 0 {name=l164 lab=VDDA}
T {matched to the other input} 1560 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MMM1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l165 lab=M_x1}
C {lab_pin.sym} 1780 750 0 0 {name=l166 lab=M_x1}
C {lab_pin.sym} 1820 780 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 750 0 0 {name=l168 lab=VSS}
T {mirror, long L} 1860 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=MMM2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l169 lab=M_x2}
C {lab_pin.sym} 2080 750 0 0 {name=l170 lab=M_x1}
C {lab_pin.sym} 2120 780 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2120 750 0 0 {name=l172 lab=VSS}
T {matched mirror} 2160 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MCM l=2u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l173 lab=GATE}
C {lab_pin.sym} 2380 750 0 0 {name=l174 lab=M_x2}
C {lab_pin.sym} 2420 780 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2420 750 0 0 {name=l176 lab=VSS}
T {120 uA, slews the big gate} 2460 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 750 0 0 {name=MLM l=2u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 780 0 0 {name=l177 lab=GATE}
C {lab_pin.sym} 2680 750 0 0 {name=l178 lab=IB}
C {lab_pin.sym} 2720 720 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 2720 750 0 0 {name=l180 lab=VDDA}
T {load} 2760 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 750 0 0 {name=RZM w=1u l=5.533u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 720 0 0 {name=l181 lab=GATE}
C {lab_pin.sym} 3000 780 0 0 {name=l182 lab=M_z}
T {zero nulling} 3060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3300 750 0 0 {name=CCM model=cap_cmim w=23.000u l=23.000u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 720 0 0 {name=l183 lab=M_z}
C {lab_pin.sym} 3300 780 0 0 {name=l184 lab=M_x2}
T {0.8 pF Miller} 3360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MOM1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l185 lab=M_x1}
C {lab_pin.sym} -20 1000 0 0 {name=l186 lab=ENB}
C {lab_pin.sym} 20 1030 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l188 lab=VSS}
T {power-down clamp} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MOM2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l189 lab=M_x2}
C {lab_pin.sym} 280 1000 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 320 1030 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l192 lab=VSS}
T {power-down clamp} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MOG l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l193 lab=GATE}
C {lab_pin.sym} 580 1000 0 0 {name=l194 lab=ENB}
C {lab_pin.sym} 620 1030 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l196 lab=VSS}
T {weak, MX decays in 25 ns after the bridge legs close} 660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPZ l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l197 lab=FLOOR}
C {lab_pin.sym} 880 1000 0 0 {name=l198 lab=IB}
C {lab_pin.sym} 920 970 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 920 1000 0 0 {name=l200 lab=VDDA}
T {1 uA detector load} 960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MDZ l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l201 lab=FLOOR}
C {lab_pin.sym} 1180 1000 0 0 {name=l202 lab=GATE}
C {lab_pin.sym} 1220 1030 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l204 lab=VSS}
T {MX replica at 1/40 of its width} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MQZ l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l205 lab=M_x2}
C {lab_pin.sym} 1480 1000 0 0 {name=l206 lab=FLOOR}
C {lab_pin.sym} 1520 1030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l208 lab=VSS}
T {weak, leans on the first stage without railing it} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MOZ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l209 lab=FLOOR}
C {lab_pin.sym} 1780 1000 0 0 {name=l210 lab=ENB}
C {lab_pin.sym} 1820 1030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l212 lab=VSS}
T {power-down clamp} 1860 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MX l=0.45u w=1600u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l213 lab=SINK}
C {lab_pin.sym} 2080 1000 0 0 {name=l214 lab=GATE}
C {lab_pin.sym} 2120 1030 0 0 {name=l215 lab=VS}
C {lab_pin.sym} 2120 1000 0 0 {name=l216 lab=VSS}
T {0.3 V headroom at 10.5 mA} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RS w=40u l=7.424u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l217 lab=VS}
C {lab_pin.sym} 2400 1030 0 0 {name=l218 lab=VSS}
T {50 ohm sense, 0.5 V at 10 mA} 2460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1000 0 0 {name=MSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l219 lab=P_b}
C {lab_pin.sym} 2680 1000 0 0 {name=l220 lab=EN}
C {lab_pin.sym} 2720 1030 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 2720 1000 0 0 {name=l222 lab=VSS}
T {string enable} 2760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=RPB w=2u l=242.282u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l223 lab=P_l0}
C {lab_pin.sym} 3000 1030 0 0 {name=l224 lab=P_b}
T {lower end of the string} 3060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=RPT w=2u l=222.342u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2470 0 0 {name=l351 lab=VINT}
C {lab_pin.sym} 600 2530 0 0 {name=l352 lab=P_h0}
T {upper end of the string} 660 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2500 0 0 {name=MSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 0 {name=l353 lab=N_b}
C {lab_pin.sym} 880 2500 0 0 {name=l354 lab=EN}
C {lab_pin.sym} 920 2530 0 0 {name=l355 lab=VS}
C {lab_pin.sym} 920 2500 0 0 {name=l356 lab=VSS}
T {matched enable} 960 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2500 0 0 {name=RNB w=2u l=242.282u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2470 0 0 {name=l357 lab=N_l0}
C {lab_pin.sym} 1200 2530 0 0 {name=l358 lab=N_b}
T {lower end of the string} 1260 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 3750 0 0 {name=RNT w=2u l=225.812u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3720 0 0 {name=l485 lab=VCMB}
C {lab_pin.sym} 2400 3780 0 0 {name=l486 lab=N_h0}
T {upper end, long by 0.46% of the string for the valley bias} 2460 3790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 9000 0 0 {name=CFP model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 8970 0 0 {name=l1495 lab=VINT}
C {lab_pin.sym} 2700 9030 0 0 {name=l1496 lab=TAPP}
T {0.43 pF, cancels the tap pole at every code} 2760 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 9000 0 0 {name=CFN model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 8970 0 0 {name=l1497 lab=VS}
C {lab_pin.sym} 3000 9030 0 0 {name=l1498 lab=TAPN}
T {matched to CFP} 3060 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4000 0 0 {name=RPL0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l2000 lab=P_l1}
C {lab_pin.sym} 0 4030 0 0 {name=l2001 lab=P_l0}
T {1 unit in when TRIM0 is high} 60 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4000 0 0 {name=MPL0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3970 0 0 {name=l2002 lab=P_l1}
C {lab_pin.sym} 280 4000 0 0 {name=l2003 lab=TRIMB0}
C {lab_pin.sym} 320 4030 0 0 {name=l2004 lab=P_l0}
C {lab_pin.sym} 320 4000 0 0 {name=l2005 lab=VSS}
T {bypass, conductance scaled with the segment} 360 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 4000 0 0 {name=RPL1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3970 0 0 {name=l2006 lab=P_l2}
C {lab_pin.sym} 600 4030 0 0 {name=l2007 lab=P_l1}
T {2 units in when TRIM1 is high} 660 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4000 0 0 {name=MPL1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3970 0 0 {name=l2008 lab=P_l2}
C {lab_pin.sym} 880 4000 0 0 {name=l2009 lab=TRIMB1}
C {lab_pin.sym} 920 4030 0 0 {name=l2010 lab=P_l1}
C {lab_pin.sym} 920 4000 0 0 {name=l2011 lab=VSS}
T {bypass, conductance scaled with the segment} 960 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4000 0 0 {name=RPL2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3970 0 0 {name=l2012 lab=P_l3}
C {lab_pin.sym} 1200 4030 0 0 {name=l2013 lab=P_l2}
T {4 units in when TRIM2 is high} 1260 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4000 0 0 {name=MPL2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l2014 lab=P_l3}
C {lab_pin.sym} 1480 4000 0 0 {name=l2015 lab=TRIMB2}
C {lab_pin.sym} 1520 4030 0 0 {name=l2016 lab=P_l2}
C {lab_pin.sym} 1520 4000 0 0 {name=l2017 lab=VSS}
T {bypass, conductance scaled with the segment} 1560 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 4000 0 0 {name=RPL3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3970 0 0 {name=l2018 lab=P_l4}
C {lab_pin.sym} 1800 4030 0 0 {name=l2019 lab=P_l3}
T {8 units in when TRIM3 is high} 1860 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4000 0 0 {name=MPL3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3970 0 0 {name=l2020 lab=P_l4}
C {lab_pin.sym} 2080 4000 0 0 {name=l2021 lab=TRIMB3}
C {lab_pin.sym} 2120 4030 0 0 {name=l2022 lab=P_l3}
C {lab_pin.sym} 2120 4000 0 0 {name=l2023 lab=VSS}
T {bypass, conductance scaled with the segment} 2160 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 4000 0 0 {name=RPL4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3970 0 0 {name=l2024 lab=P_l5}
C {lab_pin.sym} 2400 4030 0 0 {name=l2025 lab=P_l4}
T {16 units in when TRIM4 is high} 2460 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 4000 0 0 {name=MPL4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3970 0 0 {name=l2026 lab=P_l5}
C {lab_pin.sym} 2680 4000 0 0 {name=l2027 lab=TRIMB4}
C {lab_pin.sym} 2720 4030 0 0 {name=l2028 lab=P_l4}
C {lab_pin.sym} 2720 4000 0 0 {name=l2029 lab=VSS}
T {bypass, conductance scaled with the segment} 2760 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 4000 0 0 {name=RPL5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3970 0 0 {name=l2030 lab=TAPP}
C {lab_pin.sym} 3000 4030 0 0 {name=l2031 lab=P_l5}
T {32 units in when TRIM5 is high} 3060 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 4000 0 0 {name=MPL5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 3970 0 0 {name=l2032 lab=TAPP}
C {lab_pin.sym} 3280 4000 0 0 {name=l2033 lab=TRIMB5}
C {lab_pin.sym} 3320 4030 0 0 {name=l2034 lab=P_l5}
C {lab_pin.sym} 3320 4000 0 0 {name=l2035 lab=VSS}
T {bypass, conductance scaled with the segment} 3360 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4250 0 0 {name=RPH5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4220 0 0 {name=l2036 lab=P_h5}
C {lab_pin.sym} 0 4280 0 0 {name=l2037 lab=TAPP}
T {32 units in when TRIM5 is low} 60 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4250 0 0 {name=MPH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4220 0 0 {name=l2038 lab=P_h5}
C {lab_pin.sym} 280 4250 0 0 {name=l2039 lab=TRIM5}
C {lab_pin.sym} 320 4280 0 0 {name=l2040 lab=TAPP}
C {lab_pin.sym} 320 4250 0 0 {name=l2041 lab=VSS}
T {bypass, conductance scaled with the segment} 360 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 4250 0 0 {name=RPH4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4220 0 0 {name=l2042 lab=P_h4}
C {lab_pin.sym} 600 4280 0 0 {name=l2043 lab=P_h5}
T {16 units in when TRIM4 is low} 660 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4250 0 0 {name=MPH4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4220 0 0 {name=l2044 lab=P_h4}
C {lab_pin.sym} 880 4250 0 0 {name=l2045 lab=TRIM4}
C {lab_pin.sym} 920 4280 0 0 {name=l2046 lab=P_h5}
C {lab_pin.sym} 920 4250 0 0 {name=l2047 lab=VSS}
T {bypass, conductance scaled with the segment} 960 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4250 0 0 {name=RPH3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4220 0 0 {name=l2048 lab=P_h3}
C {lab_pin.sym} 1200 4280 0 0 {name=l2049 lab=P_h4}
T {8 units in when TRIM3 is low} 1260 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4250 0 0 {name=MPH3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4220 0 0 {name=l2050 lab=P_h3}
C {lab_pin.sym} 1480 4250 0 0 {name=l2051 lab=TRIM3}
C {lab_pin.sym} 1520 4280 0 0 {name=l2052 lab=P_h4}
C {lab_pin.sym} 1520 4250 0 0 {name=l2053 lab=VSS}
T {bypass, conductance scaled with the segment} 1560 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 4250 0 0 {name=RPH2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4220 0 0 {name=l2054 lab=P_h2}
C {lab_pin.sym} 1800 4280 0 0 {name=l2055 lab=P_h3}
T {4 units in when TRIM2 is low} 1860 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4250 0 0 {name=MPH2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4220 0 0 {name=l2056 lab=P_h2}
C {lab_pin.sym} 2080 4250 0 0 {name=l2057 lab=TRIM2}
C {lab_pin.sym} 2120 4280 0 0 {name=l2058 lab=P_h3}
C {lab_pin.sym} 2120 4250 0 0 {name=l2059 lab=VSS}
T {bypass, conductance scaled with the segment} 2160 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 4250 0 0 {name=RPH1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 4220 0 0 {name=l2060 lab=P_h1}
C {lab_pin.sym} 2400 4280 0 0 {name=l2061 lab=P_h2}
T {2 units in when TRIM1 is low} 2460 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 4250 0 0 {name=MPH1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4220 0 0 {name=l2062 lab=P_h1}
C {lab_pin.sym} 2680 4250 0 0 {name=l2063 lab=TRIM1}
C {lab_pin.sym} 2720 4280 0 0 {name=l2064 lab=P_h2}
C {lab_pin.sym} 2720 4250 0 0 {name=l2065 lab=VSS}
T {bypass, conductance scaled with the segment} 2760 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 4250 0 0 {name=RPH0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4220 0 0 {name=l2066 lab=P_h0}
C {lab_pin.sym} 3000 4280 0 0 {name=l2067 lab=P_h1}
T {1 unit in when TRIM0 is low} 3060 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 4250 0 0 {name=MPH0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 4220 0 0 {name=l2068 lab=P_h0}
C {lab_pin.sym} 3280 4250 0 0 {name=l2069 lab=TRIM0}
C {lab_pin.sym} 3320 4280 0 0 {name=l2070 lab=P_h1}
C {lab_pin.sym} 3320 4250 0 0 {name=l2071 lab=VSS}
T {bypass, conductance scaled with the segment} 3360 4290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=RNL0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4470 0 0 {name=l2072 lab=N_l1}
C {lab_pin.sym} 0 4530 0 0 {name=l2073 lab=N_l0}
T {1 unit in when TRIM0 is high} 60 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4500 0 0 {name=MNL0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4470 0 0 {name=l2074 lab=N_l1}
C {lab_pin.sym} 280 4500 0 0 {name=l2075 lab=TRIMB0}
C {lab_pin.sym} 320 4530 0 0 {name=l2076 lab=N_l0}
C {lab_pin.sym} 320 4500 0 0 {name=l2077 lab=VSS}
T {bypass, conductance scaled with the segment} 360 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 4500 0 0 {name=RNL1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4470 0 0 {name=l2078 lab=N_l2}
C {lab_pin.sym} 600 4530 0 0 {name=l2079 lab=N_l1}
T {2 units in when TRIM1 is high} 660 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4500 0 0 {name=MNL1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4470 0 0 {name=l2080 lab=N_l2}
C {lab_pin.sym} 880 4500 0 0 {name=l2081 lab=TRIMB1}
C {lab_pin.sym} 920 4530 0 0 {name=l2082 lab=N_l1}
C {lab_pin.sym} 920 4500 0 0 {name=l2083 lab=VSS}
T {bypass, conductance scaled with the segment} 960 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4500 0 0 {name=RNL2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4470 0 0 {name=l2084 lab=N_l3}
C {lab_pin.sym} 1200 4530 0 0 {name=l2085 lab=N_l2}
T {4 units in when TRIM2 is high} 1260 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4500 0 0 {name=MNL2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4470 0 0 {name=l2086 lab=N_l3}
C {lab_pin.sym} 1480 4500 0 0 {name=l2087 lab=TRIMB2}
C {lab_pin.sym} 1520 4530 0 0 {name=l2088 lab=N_l2}
C {lab_pin.sym} 1520 4500 0 0 {name=l2089 lab=VSS}
T {bypass, conductance scaled with the segment} 1560 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 4500 0 0 {name=RNL3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4470 0 0 {name=l2090 lab=N_l4}
C {lab_pin.sym} 1800 4530 0 0 {name=l2091 lab=N_l3}
T {8 units in when TRIM3 is high} 1860 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4500 0 0 {name=MNL3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4470 0 0 {name=l2092 lab=N_l4}
C {lab_pin.sym} 2080 4500 0 0 {name=l2093 lab=TRIMB3}
C {lab_pin.sym} 2120 4530 0 0 {name=l2094 lab=N_l3}
C {lab_pin.sym} 2120 4500 0 0 {name=l2095 lab=VSS}
T {bypass, conductance scaled with the segment} 2160 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 4500 0 0 {name=RNL4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 4470 0 0 {name=l2096 lab=N_l5}
C {lab_pin.sym} 2400 4530 0 0 {name=l2097 lab=N_l4}
T {16 units in when TRIM4 is high} 2460 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 4500 0 0 {name=MNL4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4470 0 0 {name=l2098 lab=N_l5}
C {lab_pin.sym} 2680 4500 0 0 {name=l2099 lab=TRIMB4}
C {lab_pin.sym} 2720 4530 0 0 {name=l2100 lab=N_l4}
C {lab_pin.sym} 2720 4500 0 0 {name=l2101 lab=VSS}
T {bypass, conductance scaled with the segment} 2760 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 4500 0 0 {name=RNL5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4470 0 0 {name=l2102 lab=TAPN}
C {lab_pin.sym} 3000 4530 0 0 {name=l2103 lab=N_l5}
T {32 units in when TRIM5 is high} 3060 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 4500 0 0 {name=MNL5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 4470 0 0 {name=l2104 lab=TAPN}
C {lab_pin.sym} 3280 4500 0 0 {name=l2105 lab=TRIMB5}
C {lab_pin.sym} 3320 4530 0 0 {name=l2106 lab=N_l5}
C {lab_pin.sym} 3320 4500 0 0 {name=l2107 lab=VSS}
T {bypass, conductance scaled with the segment} 3360 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4750 0 0 {name=RNH5 w=2u l=121.279u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4720 0 0 {name=l2108 lab=N_h5}
C {lab_pin.sym} 0 4780 0 0 {name=l2109 lab=TAPN}
T {32 units in when TRIM5 is low} 60 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4750 0 0 {name=MNH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4720 0 0 {name=l2110 lab=N_h5}
C {lab_pin.sym} 280 4750 0 0 {name=l2111 lab=TRIM5}
C {lab_pin.sym} 320 4780 0 0 {name=l2112 lab=TAPN}
C {lab_pin.sym} 320 4750 0 0 {name=l2113 lab=VSS}
T {bypass, conductance scaled with the segment} 360 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 4750 0 0 {name=RNH4 w=2u l=60.524u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4720 0 0 {name=l2114 lab=N_h4}
C {lab_pin.sym} 600 4780 0 0 {name=l2115 lab=N_h5}
T {16 units in when TRIM4 is low} 660 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4750 0 0 {name=MNH4 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4720 0 0 {name=l2116 lab=N_h4}
C {lab_pin.sym} 880 4750 0 0 {name=l2117 lab=TRIM4}
C {lab_pin.sym} 920 4780 0 0 {name=l2118 lab=N_h5}
C {lab_pin.sym} 920 4750 0 0 {name=l2119 lab=VSS}
T {bypass, conductance scaled with the segment} 960 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4750 0 0 {name=RNH3 w=2u l=30.034u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4720 0 0 {name=l2120 lab=N_h3}
C {lab_pin.sym} 1200 4780 0 0 {name=l2121 lab=N_h4}
T {8 units in when TRIM3 is low} 1260 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4750 0 0 {name=MNH3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4720 0 0 {name=l2122 lab=N_h3}
C {lab_pin.sym} 1480 4750 0 0 {name=l2123 lab=TRIM3}
C {lab_pin.sym} 1520 4780 0 0 {name=l2124 lab=N_h4}
C {lab_pin.sym} 1520 4750 0 0 {name=l2125 lab=VSS}
T {bypass, conductance scaled with the segment} 1560 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 4750 0 0 {name=RNH2 w=2u l=14.870u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4720 0 0 {name=l2126 lab=N_h2}
C {lab_pin.sym} 1800 4780 0 0 {name=l2127 lab=N_h3}
T {4 units in when TRIM2 is low} 1860 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4750 0 0 {name=MNH2 l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4720 0 0 {name=l2128 lab=N_h2}
C {lab_pin.sym} 2080 4750 0 0 {name=l2129 lab=TRIM2}
C {lab_pin.sym} 2120 4780 0 0 {name=l2130 lab=N_h3}
C {lab_pin.sym} 2120 4750 0 0 {name=l2131 lab=VSS}
T {bypass, conductance scaled with the segment} 2160 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 4750 0 0 {name=RNH1 w=2u l=7.304u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 4720 0 0 {name=l2132 lab=N_h1}
C {lab_pin.sym} 2400 4780 0 0 {name=l2133 lab=N_h2}
T {2 units in when TRIM1 is low} 2460 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 4750 0 0 {name=MNH1 l=0.45u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4720 0 0 {name=l2134 lab=N_h1}
C {lab_pin.sym} 2680 4750 0 0 {name=l2135 lab=TRIM1}
C {lab_pin.sym} 2720 4780 0 0 {name=l2136 lab=N_h2}
C {lab_pin.sym} 2720 4750 0 0 {name=l2137 lab=VSS}
T {bypass, conductance scaled with the segment} 2760 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 4750 0 0 {name=RNH0 w=2u l=3.517u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4720 0 0 {name=l2138 lab=N_h0}
C {lab_pin.sym} 3000 4780 0 0 {name=l2139 lab=N_h1}
T {1 unit in when TRIM0 is low} 3060 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 4750 0 0 {name=MNH0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 4720 0 0 {name=l2140 lab=N_h0}
C {lab_pin.sym} 3280 4750 0 0 {name=l2141 lab=TRIM0}
C {lab_pin.sym} 3320 4780 0 0 {name=l2142 lab=N_h1}
C {lab_pin.sym} 3320 4750 0 0 {name=l2143 lab=VSS}
T {bypass, conductance scaled with the segment} 3360 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5500 0 0 {name=MHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5530 0 0 {name=l2144 lab=HOLD}
C {lab_pin.sym} -20 5500 0 0 {name=l2145 lab=EN}
C {lab_pin.sym} 20 5470 0 0 {name=l2146 lab=VDDA}
C {lab_pin.sym} 20 5500 0 0 {name=l2147 lab=VDDA}
T {charges the hold while disabled} 60 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 5500 0 0 {name=CH model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 5470 0 0 {name=l2148 lab=HOLD}
C {lab_pin.sym} 300 5530 0 0 {name=l2149 lab=VSS}
T {2 pF} 360 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 5500 0 0 {name=RH w=0.5u l=291.000u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 5470 0 0 {name=l2150 lab=HOLD}
C {lab_pin.sym} 600 5530 0 0 {name=l2151 lab=H_r}
T {150 k, 0.3 us with CH} 660 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5500 0 0 {name=MHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5470 0 0 {name=l2152 lab=H_r}
C {lab_pin.sym} 880 5500 0 0 {name=l2153 lab=SINK}
C {lab_pin.sym} 920 5530 0 0 {name=l2154 lab=H_s}
C {lab_pin.sym} 920 5500 0 0 {name=l2155 lab=VSS}
T {waits for the bridge to lift SINK} 960 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5500 0 0 {name=MHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5470 0 0 {name=l2156 lab=H_s}
C {lab_pin.sym} 1180 5500 0 0 {name=l2157 lab=EN}
C {lab_pin.sym} 1220 5530 0 0 {name=l2158 lab=VSS}
C {lab_pin.sym} 1220 5500 0 0 {name=l2159 lab=VSS}
T {no path from VDDA at power-down} 1260 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 5500 0 0 {name=MHE l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5530 0 0 {name=l2160 lab=H_f}
C {lab_pin.sym} 1480 5500 0 0 {name=l2161 lab=ENB}
C {lab_pin.sym} 1520 5470 0 0 {name=l2162 lab=VDDA}
C {lab_pin.sym} 1520 5500 0 0 {name=l2163 lab=VDDA}
T {no path from VDDA at power-down} 1560 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 5500 0 0 {name=MHF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5470 0 0 {name=l2164 lab=H_f}
C {lab_pin.sym} 1780 5500 0 0 {name=l2165 lab=HOLD}
C {lab_pin.sym} 1820 5530 0 0 {name=l2166 lab=M_x2}
C {lab_pin.sym} 1820 5500 0 0 {name=l2167 lab=VSS}
T {holds M_x2 high, then lets it down with the hold} 1860 5540 0 0 0.15 0.15 {}
