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
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
L 7 -120 0 -100 0 {}
T {VDDA} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
L 7 -120 40 -100 40 {}
T {EN} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IB dir=inout}
L 7 -120 60 -100 60 {}
T {IB} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFP dir=in}
L 7 -120 80 -100 80 {}
T {VREFP} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VREFN dir=in}
L 7 -120 100 -100 100 {}
T {VREFN} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=REFSEL dir=in}
L 7 -120 120 -100 120 {}
T {REFSEL} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CLAMP dir=in}
L 7 -120 140 -100 140 {}
T {CLAMP} -95 135 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCM dir=out}
L 7 120 0 100 0 {}
T {VCM} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VINT dir=out}
L 7 120 20 100 20 {}
T {VINT} 95 15 0 1 0.15 0.15 {}
T {@symname} -60 185 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
