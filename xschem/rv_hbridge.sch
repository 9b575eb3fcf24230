v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=DIR}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=SINK}
C {iopin.sym} -400 0 0 0 {name=p6 lab=EXC_P}
C {iopin.sym} -400 40 0 0 {name=p7 lab=EXC_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPP l=0.45u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=EXC_P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GPP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {about 6 ohm, 0.15 V at 10.5 mA slow} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPN l=0.45u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=EXC_N}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GPN}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
T {same as MPP} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNP l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=EXC_P}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GNP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SINK}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {cascode, 0.1 V at 10.5 mA} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNN l=0.45u w=300u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=EXC_N}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GNN}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=SINK}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {same as MNP} 960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {enable complement} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDDA}
T {2x NMOS for balanced edges} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNDIR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=DIRB}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=DIR}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {direction complement} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPDIR l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=DIRB}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=DIR}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDDA}
T {2x NMOS for balanced edges} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNAPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=PPA}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 2420 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=VSS}
T {PMOS legs turn on as soon as EN falls} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MNBPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 lab=PPA}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=DIR}
C {lab_pin.sym} 2720 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=VSS}
T {NOR pull-down, small} 2760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPAPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l41 lab=pp_mid}
C {lab_pin.sym} 2980 0 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 3020 -30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=VDDA}
T {series pull-up, 4x} 3060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MPBPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l45 lab=PPA}
C {lab_pin.sym} 3280 0 0 0 {name=l46 lab=DIR}
C {lab_pin.sym} 3320 -30 0 0 {name=l47 lab=pp_mid}
C {lab_pin.sym} 3320 0 0 0 {name=l48 lab=VDDA}
T {series pull-up, 4x} 3360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNAPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l49 lab=PNA}
C {lab_pin.sym} -20 250 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 20 280 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l52 lab=VSS}
T {PMOS leg logic} 60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MNBPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l53 lab=PNA}
C {lab_pin.sym} 280 250 0 0 {name=l54 lab=DIRB}
C {lab_pin.sym} 320 280 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l56 lab=VSS}
T {NOR pull-down, small} 360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MPAPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l57 lab=pn_mid}
C {lab_pin.sym} 580 250 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 620 220 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 620 250 0 0 {name=l60 lab=VDDA}
T {series pull-up, 4x} 660 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MPBPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l61 lab=PNA}
C {lab_pin.sym} 880 250 0 0 {name=l62 lab=DIRB}
C {lab_pin.sym} 920 220 0 0 {name=l63 lab=pn_mid}
C {lab_pin.sym} 920 250 0 0 {name=l64 lab=VDDA}
T {series pull-up, 4x} 960 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNPP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l65 lab=PPB}
C {lab_pin.sym} 1180 250 0 0 {name=l66 lab=PPA}
C {lab_pin.sym} 1220 280 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l68 lab=VSS}
T {taper x4} 1260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MPPP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l69 lab=PPB}
C {lab_pin.sym} 1480 250 0 0 {name=l70 lab=PPA}
C {lab_pin.sym} 1520 220 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 1520 250 0 0 {name=l72 lab=VDDA}
T {2x NMOS for balanced edges} 1560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=MNPP2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l73 lab=GPP}
C {lab_pin.sym} 1780 250 0 0 {name=l74 lab=PPB}
C {lab_pin.sym} 1820 280 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 250 0 0 {name=l76 lab=VSS}
T {drives 2.5 pF} 1860 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 250 0 0 {name=MPPP2 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 280 0 0 {name=l77 lab=GPP}
C {lab_pin.sym} 2080 250 0 0 {name=l78 lab=PPB}
C {lab_pin.sym} 2120 220 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 2120 250 0 0 {name=l80 lab=VDDA}
T {2x NMOS for balanced edges} 2160 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=MNPN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l81 lab=PNB}
C {lab_pin.sym} 2380 250 0 0 {name=l82 lab=PNA}
C {lab_pin.sym} 2420 280 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 250 0 0 {name=l84 lab=VSS}
T {taper x4} 2460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=MPPN1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 280 0 0 {name=l85 lab=PNB}
C {lab_pin.sym} 2680 250 0 0 {name=l86 lab=PNA}
C {lab_pin.sym} 2720 220 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2720 250 0 0 {name=l88 lab=VDDA}
T {2x NMOS for balanced edges} 2760 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 250 0 0 {name=MNPN2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l89 lab=GPN}
C {lab_pin.sym} 2980 250 0 0 {name=l90 lab=PNB}
C {lab_pin.sym} 3020 280 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3020 250 0 0 {name=l92 lab=VSS}
T {drives 2.5 pF} 3060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 250 0 0 {name=MPPN2 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 280 0 0 {name=l93 lab=GPN}
C {lab_pin.sym} 3280 250 0 0 {name=l94 lab=PNB}
C {lab_pin.sym} 3320 220 0 0 {name=l95 lab=VDDA}
C {lab_pin.sym} 3320 250 0 0 {name=l96 lab=VDDA}
T {2x NMOS for balanced edges} 3360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MND1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l97 lab=END1}
C {lab_pin.sym} -20 500 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 20 530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l100 lab=VSS}
T {long L, about 25 ns into 1 pF} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MPD1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l101 lab=END1}
C {lab_pin.sym} 280 500 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 320 470 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 320 500 0 0 {name=l104 lab=VDDA}
T {2x NMOS for balanced edges} 360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CD1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l105 lab=END1}
C {lab_pin.sym} 600 530 0 0 {name=l106 lab=VSS}
T {1 pF delay load} 660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MND2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l107 lab=END2}
C {lab_pin.sym} 880 500 0 0 {name=l108 lab=END1}
C {lab_pin.sym} 920 530 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l110 lab=VSS}
T {delay chain} 960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPD2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l111 lab=END2}
C {lab_pin.sym} 1180 500 0 0 {name=l112 lab=END1}
C {lab_pin.sym} 1220 470 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 1220 500 0 0 {name=l114 lab=VDDA}
T {2x NMOS for balanced edges} 1260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CD2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l115 lab=END2}
C {lab_pin.sym} 1500 530 0 0 {name=l116 lab=VSS}
T {1 pF delay load} 1560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MND3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l117 lab=END3}
C {lab_pin.sym} 1780 500 0 0 {name=l118 lab=END2}
C {lab_pin.sym} 1820 530 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l120 lab=VSS}
T {delay chain} 1860 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MPD3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l121 lab=END3}
C {lab_pin.sym} 2080 500 0 0 {name=l122 lab=END2}
C {lab_pin.sym} 2120 470 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 2120 500 0 0 {name=l124 lab=VDDA}
T {2x NMOS for balanced edges} 2160 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CD3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l125 lab=END3}
C {lab_pin.sym} 2400 530 0 0 {name=l126 lab=VSS}
T {1 pF delay load} 2460 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=MND4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l127 lab=ENBD}
C {lab_pin.sym} 2680 500 0 0 {name=l128 lab=END3}
C {lab_pin.sym} 2720 530 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 2720 500 0 0 {name=l130 lab=VSS}
T {squares the slow edge} 2760 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=MPD4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l131 lab=ENBD}
C {lab_pin.sym} 2980 500 0 0 {name=l132 lab=END3}
C {lab_pin.sym} 3020 470 0 0 {name=l133 lab=VDDA}
C {lab_pin.sym} 3020 500 0 0 {name=l134 lab=VDDA}
T {2x NMOS for balanced edges} 3060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 500 0 0 {name=MNANP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 0 {name=l135 lab=NPA}
C {lab_pin.sym} 3280 500 0 0 {name=l136 lab=ENBD}
C {lab_pin.sym} 3320 530 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 3320 500 0 0 {name=l138 lab=VSS}
T {steering logic} 3360 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNBNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l139 lab=NPA}
C {lab_pin.sym} -20 750 0 0 {name=l140 lab=DIR}
C {lab_pin.sym} 20 780 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l142 lab=VSS}
T {NOR pull-down, small} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MPANP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l143 lab=np_mid}
C {lab_pin.sym} 280 750 0 0 {name=l144 lab=ENBD}
C {lab_pin.sym} 320 720 0 0 {name=l145 lab=VDDA}
C {lab_pin.sym} 320 750 0 0 {name=l146 lab=VDDA}
T {series pull-up, 4x} 360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPBNP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l147 lab=NPA}
C {lab_pin.sym} 580 750 0 0 {name=l148 lab=DIR}
C {lab_pin.sym} 620 720 0 0 {name=l149 lab=np_mid}
C {lab_pin.sym} 620 750 0 0 {name=l150 lab=VDDA}
T {series pull-up, 4x} 660 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNANN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l151 lab=NNA}
C {lab_pin.sym} 880 750 0 0 {name=l152 lab=ENBD}
C {lab_pin.sym} 920 780 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 920 750 0 0 {name=l154 lab=VSS}
T {steering logic} 960 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MNBNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l155 lab=NNA}
C {lab_pin.sym} 1180 750 0 0 {name=l156 lab=DIRB}
C {lab_pin.sym} 1220 780 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l158 lab=VSS}
T {NOR pull-down, small} 1260 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MPANN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l159 lab=nn_mid}
C {lab_pin.sym} 1480 750 0 0 {name=l160 lab=ENBD}
C {lab_pin.sym} 1520 720 0 0 {name=l161 lab=VDDA}
C {lab_pin.sym} 1520 750 0 0 {name=l162 lab=VDDA}
T {series pull-up, 4x} 1560 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MPBNN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l163 lab=NNA}
C {lab_pin.sym} 1780 750 0 0 {name=l164 lab=DIRB}
C {lab_pin.sym} 1820 720 0 0 {name=l165 lab=nn_mid}
C {lab_pin.sym} 1820 750 0 0 {name=l166 lab=VDDA}
T {series pull-up, 4x} 1860 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=MNNP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l167 lab=NPB}
C {lab_pin.sym} 2080 750 0 0 {name=l168 lab=NPA}
C {lab_pin.sym} 2120 780 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2120 750 0 0 {name=l170 lab=VSS}
T {taper} 2160 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 750 0 0 {name=MPNP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 0 {name=l171 lab=NPB}
C {lab_pin.sym} 2380 750 0 0 {name=l172 lab=NPA}
C {lab_pin.sym} 2420 720 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 2420 750 0 0 {name=l174 lab=VDDA}
T {2x NMOS for balanced edges} 2460 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 750 0 0 {name=MNNP2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 720 0 0 {name=l175 lab=GNP}
C {lab_pin.sym} 2680 750 0 0 {name=l176 lab=NPB}
C {lab_pin.sym} 2720 780 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2720 750 0 0 {name=l178 lab=VSS}
T {drives 1 pF} 2760 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 750 0 0 {name=MPNP2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 780 0 0 {name=l179 lab=GNP}
C {lab_pin.sym} 2980 750 0 0 {name=l180 lab=NPB}
C {lab_pin.sym} 3020 720 0 0 {name=l181 lab=VDDA}
C {lab_pin.sym} 3020 750 0 0 {name=l182 lab=VDDA}
T {2x NMOS for balanced edges} 3060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 750 0 0 {name=MNNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 0 {name=l183 lab=NNB}
C {lab_pin.sym} 3280 750 0 0 {name=l184 lab=NNA}
C {lab_pin.sym} 3320 780 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 3320 750 0 0 {name=l186 lab=VSS}
T {taper} 3360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPNN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l187 lab=NNB}
C {lab_pin.sym} -20 1000 0 0 {name=l188 lab=NNA}
C {lab_pin.sym} 20 970 0 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 20 1000 0 0 {name=l190 lab=VDDA}
T {2x NMOS for balanced edges} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MNNN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l191 lab=GNN}
C {lab_pin.sym} 280 1000 0 0 {name=l192 lab=NNB}
C {lab_pin.sym} 320 1030 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l194 lab=VSS}
T {drives 1 pF} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPNN2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l195 lab=GNN}
C {lab_pin.sym} 580 1000 0 0 {name=l196 lab=NNB}
C {lab_pin.sym} 620 970 0 0 {name=l197 lab=VDDA}
C {lab_pin.sym} 620 1000 0 0 {name=l198 lab=VDDA}
T {2x NMOS for balanced edges} 660 1040 0 0 0.15 0.15 {}
