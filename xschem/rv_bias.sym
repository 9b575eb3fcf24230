v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
L 4 -100 40 -80 40 {}
T {EN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=inout}
L 4 -100 60 -80 60 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IB_INT dir=inout}
L 4 -100 80 -80 80 {}
T {IB_INT} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IB_VTOI dir=inout}
L 4 -100 100 -80 100 {}
T {IB_VTOI} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IB_PRE dir=inout}
L 4 -100 120 -80 120 {}
T {IB_PRE} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IB_CMP dir=inout}
L 4 -100 140 -80 140 {}
T {IB_CMP} -75 134 0 0 0.2 0.2 {}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
