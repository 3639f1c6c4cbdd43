v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 4 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PD dir=in}
L 4 -120 -20 -100 -20 {}
T {PD} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=LOGIC_WAKE dir=in}
L 4 -120 0 -100 0 {}
T {LOGIC_WAKE} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=LOGIC_SETTLE dir=in}
L 4 -120 20 -100 20 {}
T {LOGIC_SETTLE} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=LOGIC_DLY_RST dir=in}
L 4 -120 40 -100 40 {}
T {LOGIC_DLY_RST} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VDD_LOGIC dir=out}
L 4 100 -60 120 -60 {}
T {VDD_LOGIC} 95 -66 0 1 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=WAKE dir=out}
L 4 100 0 120 0 {}
T {WAKE} 95 -6 0 1 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=SETTLE dir=out}
L 4 100 20 120 20 {}
T {SETTLE} 95 14 0 1 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=DLY_RST dir=out}
L 4 100 40 120 40 {}
T {DLY_RST} 95 34 0 1 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
