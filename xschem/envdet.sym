v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 200 120 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VDD dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=VSS dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=PD dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=RFIN dir=in}
B 5 237.5 17.5 242.5 22.5 {name=VDET dir=out}
B 5 237.5 37.5 242.5 42.5 {name=VREP dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=IB dir=in}
L 4 -40 20 0 20 {}
T {VDD} 5 14 0 0 0.2 0.2 {}
L 4 -40 40 0 40 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
L 4 -40 60 0 60 {}
T {PD} 5 54 0 0 0.2 0.2 {}
L 4 -40 80 0 80 {}
T {RFIN} 5 74 0 0 0.2 0.2 {}
L 4 200 20 240 20 {}
T {VDET} 195 14 0 1 0.2 0.2 {}
L 4 200 40 240 40 {}
T {VREP} 195 34 0 1 0.2 0.2 {}
L 4 -40 100 0 100 {}
T {IB} 5 94 0 0 0.2 0.2 {}
T {@symname} 100.0 125 0 0 0.25 0.25 {}
T {@name} 100.0 -20 0 0 0.25 0.25 {}
