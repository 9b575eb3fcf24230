v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
L 7 -120 0 -100 0 {}
T {VDDA} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
L 7 -120 40 -100 40 {}
T {EN} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=DIR dir=in}
L 7 -120 60 -100 60 {}
T {DIR} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SINK dir=inout}
L 7 -120 80 -100 80 {}
T {SINK} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=EXC_P dir=inout}
L 7 -120 100 -100 100 {}
T {EXC_P} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=EXC_N dir=inout}
L 7 -120 120 -100 120 {}
T {EXC_N} -95 115 0 0 0.15 0.15 {}
T {@symname} -60 165 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
