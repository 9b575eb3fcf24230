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
T {bias mirror and tail} 60 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -420 0 1 {name=MBOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum, parks the bias gate at VDDA when off} -60 -480 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -450 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 140 -420 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 100 -420 0 0 {name=l3 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -420 0 1 {name=MBD l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA reference, 5 um fingers like the tail} 80 -480 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -450 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 240 -420 0 0 {name=l5 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MTAIL l=2u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA tail, twenty 5 um fingers} 430 -480 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -450 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 420 -420 0 1 {name=l7 lab=VDDA}
N 280 -420 380 -420 {lab=IB}
N 240 -390 240 -360 {lab=IB}
N 240 -360 280 -360 {lab=IB}
N 280 -360 280 -420 {lab=IB}
N 100 -390 100 -360 {lab=IB}
N 100 -360 240 -360 {lab=IB}
C {lab_pin.sym} 100 -360 0 0 {name=l8 lab=IB}
T {input pair M1 M2, interdigitated} 600 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong inversion, with the 2:1 load trips near 90 mV} 50 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -250 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 320 -250 0 1 {name=l10 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -250 0 1 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong inversion, with the 2:1 load trips near 90 mV} 470 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -250 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 520 -250 0 0 {name=l12 lab=CT}
N 420 -390 420 -310 {lab=CT}
N 320 -310 420 -310 {lab=CT}
N 420 -310 520 -310 {lab=CT}
N 320 -310 320 -280 {lab=CT}
N 520 -310 520 -280 {lab=CT}
C {lab_pin.sym} 420 -310 0 1 {name=l13 lab=CT}
T {load quad MDA MXA MXB MDB, common centroid} 160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 1 {name=MDA l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs near 0.8 V at 50 uA, 2 um fingers as in the quad} 20 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -70 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MXA l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice the diode W, ratio 2 sets hysteresis} 330 -25 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -100 0 1 {name=MXB l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice the diode W, ratio 2 sets hysteresis} 510 -25 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -70 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 520 -100 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MDB l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs near 0.8 V at 50 uA, 2 um fingers as in the quad} 670 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -70 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l21 lab=VSS}
N 320 -220 320 -160 {lab=NA}
N 180 -160 220 -160 {lab=NA}
N 220 -160 240 -160 {lab=NA}
N 240 -160 320 -160 {lab=NA}
N 180 -130 180 -160 {lab=NA}
N 220 -100 220 -160 {lab=NA}
N 320 -130 320 -160 {lab=NA}
N 520 -220 520 -160 {lab=NB}
N 520 -160 600 -160 {lab=NB}
N 600 -160 620 -160 {lab=NB}
N 620 -160 660 -160 {lab=NB}
N 520 -130 520 -160 {lab=NB}
N 660 -130 660 -160 {lab=NB}
N 620 -100 620 -160 {lab=NB}
N 280 -100 280 -190 {lab=NB}
N 280 -190 600 -190 {lab=NB}
N 600 -190 600 -160 {lab=NB}
N 560 -100 560 -200 {lab=NA}
N 560 -200 240 -200 {lab=NA}
N 240 -200 240 -160 {lab=NA}
C {lab_pin.sym} 180 -160 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 660 -160 0 1 {name=l23 lab=NB}
T {output stage, MOA with MOB and MPD with MPO matched} 760 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MOB l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as the diode, 1:1 copy} 830 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -100 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 820 -70 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -250 0 1 {name=MPD l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide for a fast mirror pole} 660 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -280 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 820 -250 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -250 0 0 {name=MPO l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide for a fast mirror pole} 990 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -280 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 980 -250 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MOA l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as the diode, 1:1 copy} 990 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -100 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 980 -70 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 980 -100 0 1 {name=l33 lab=VSS}
N 820 -220 820 -180 {lab=PD}
N 820 -180 820 -130 {lab=PD}
N 820 -180 860 -180 {lab=PD}
N 860 -180 860 -250 {lab=PD}
N 860 -250 940 -250 {lab=PD}
C {lab_pin.sym} 860 -180 0 1 {name=l34 lab=PD}
N 980 -220 980 -175 {lab=O1}
N 980 -175 980 -130 {lab=O1}
N 980 -175 1030 -175 {lab=O1}
N 1030 -175 1080 -175 {lab=O1}
C {lab_pin.sym} 1030 -175 0 1 {name=l35 lab=O1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2:1 P/N for balanced edges} 1130 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -280 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 1120 -250 0 1 {name=l37 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2:1 P/N for balanced edges} 1130 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -70 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l39 lab=VSS}
N 1080 -250 1080 -175 {lab=O1}
N 1080 -175 1080 -100 {lab=O1}
N 1120 -220 1120 -175 {lab=O2}
N 1120 -175 1120 -130 {lab=O2}
N 1120 -175 1170 -175 {lab=O2}
N 1170 -175 1220 -175 {lab=O2}
C {lab_pin.sym} 1170 -175 0 1 {name=l40 lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -250 0 0 {name=MI2P l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2:1 P/N for balanced edges} 1270 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -280 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1260 -250 0 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -100 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2:1 P/N for balanced edges} 1270 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 -100 0 1 {name=l44 lab=VSS}
N 1220 -250 1220 -175 {lab=O2}
N 1220 -175 1220 -100 {lab=O2}
N 1260 -220 1260 -175 {lab=OUT}
N 1260 -175 1260 -130 {lab=OUT}
N 1260 -175 1340 -175 {lab=OUT}
C {lab_pin.sym} 1340 -175 0 1 {name=l45 lab=OUT}
T {enable, preset and power-down} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MENP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum, drives only gates} 130 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 170 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 120 200 0 1 {name=l47 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 350 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, drives only gates} 130 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 380 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 120 350 0 1 {name=l49 lab=VSS}
N 80 200 80 275 {lab=EN}
N 80 275 80 350 {lab=EN}
C {lab_pin.sym} 80 275 0 0 {name=l50 lab=EN}
N 120 230 120 275 {lab=ENB}
N 120 275 120 320 {lab=ENB}
N 120 275 180 275 {lab=ENB}
C {lab_pin.sym} 180 275 0 1 {name=l51 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 350 0 0 {name=MZA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, grounds NA when off} 370 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 320 0 1 {name=l52 lab=NA}
C {lab_pin.sym} 320 350 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 360 380 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 360 350 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 350 0 0 {name=MZB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, grounds NB when off} 530 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 320 0 1 {name=l56 lab=NB}
C {lab_pin.sym} 480 350 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 520 380 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 350 0 0 {name=MZO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, grounds O1 when off} 690 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 320 0 1 {name=l60 lab=O1}
C {lab_pin.sym} 640 350 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 680 380 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 680 350 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 350 0 0 {name=MPRE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {outruns M1 current, forces the NB state} 850 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 320 0 1 {name=l64 lab=NA}
C {lab_pin.sym} 800 350 0 0 {name=l65 lab=PRESET}
C {lab_pin.sym} 840 380 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 840 350 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 200 0 0 {name=MZP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum, parks the mirror gate when off} 1010 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 230 0 1 {name=l68 lab=PD}
C {lab_pin.sym} 960 200 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 1000 170 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 1000 200 0 1 {name=l71 lab=VDDA}
