v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=PD dir=in}
L 4 -140 40 -100 40 {}
T {PD} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SETTLE dir=in}
L 4 -140 60 -100 60 {}
T {SETTLE} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VAMP dir=in}
L 4 -140 80 -100 80 {}
T {VAMP} -95 74 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=COMP dir=out}
L 4 100 0 140 0 {}
T {COMP} 95 -6 0 1 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=IB dir=in}
L 4 -140 100 -100 100 {}
T {IB} -95 94 0 0 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.25 0.25 {}
