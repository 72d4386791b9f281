v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 300 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=in}
T {INP} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=in}
T {INN} -95 54 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CLK dir=in}
T {CLK} -95 74 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=OUT dir=out}
T {OUT} -95 94 0 0 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM0 dir=in}
T {TRIM0} -95 114 0 0 0.15 0.15 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM1 dir=in}
T {TRIM1} -95 134 0 0 0.15 0.15 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM2 dir=in}
T {TRIM2} -95 154 0 0 0.15 0.15 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM3 dir=in}
T {TRIM3} -95 174 0 0 0.15 0.15 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TRIM4 dir=in}
T {TRIM4} -95 194 0 0 0.15 0.15 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TRIM5 dir=in}
T {TRIM5} -95 214 0 0 0.15 0.15 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ICMP dir=in}
T {ICMP} -95 234 0 0 0.15 0.15 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=VREFP dir=in}
T {VREFP} -95 254 0 0 0.15 0.15 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=VREFN dir=in}
T {VREFN} -95 274 0 0 0.15 0.15 {}
