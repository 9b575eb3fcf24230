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
L 4 -100 280 100 280 {}
L 4 -100 -20 -100 280 {}
L 4 100 -20 100 280 {}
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
B 5 -122.5 77.5 -117.5 82.5 {name=VINT dir=in}
L 7 -120 80 -100 80 {}
T {VINT} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCM dir=in}
L 7 -120 100 -100 100 {}
T {VCM} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM5 dir=in}
L 7 -120 120 -100 120 {}
T {TRIM5} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM4 dir=in}
L 7 -120 140 -100 140 {}
T {TRIM4} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM3 dir=in}
L 7 -120 160 -100 160 {}
T {TRIM3} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM2 dir=in}
L 7 -120 180 -100 180 {}
T {TRIM2} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TRIM1 dir=in}
L 7 -120 200 -100 200 {}
T {TRIM1} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TRIM0 dir=in}
L 7 -120 220 -100 220 {}
T {TRIM0} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=SINK dir=inout}
L 7 -120 240 -100 240 {}
T {SINK} -95 235 0 0 0.15 0.15 {}
T {@symname} -60 285 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
