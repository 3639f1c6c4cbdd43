v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @cunit_l=20.29u @symname cunit_l=@cunit_l"
template="name=x1 cunit_l=20.29u"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PD dir=in}
L 4 -120 -40 -100 -40 {}
T {PD} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=DLY_RST dir=in}
L 4 -120 -20 -100 -20 {}
T {DLY_RST} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WTRIM0 dir=in}
L 4 -120 0 -100 0 {}
T {WTRIM0} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WTRIM1 dir=in}
L 4 -120 20 -100 20 {}
T {WTRIM1} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WTRIM2 dir=in}
L 4 -120 40 -100 40 {}
T {WTRIM2} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WTRIM3 dir=in}
L 4 -120 60 -100 60 {}
T {WTRIM3} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WTRIM4 dir=in}
L 4 -120 80 -100 80 {}
T {WTRIM4} -95 74 0 0 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=FIRE dir=out}
L 4 100 -80 120 -80 {}
T {FIRE} 95 -86 0 1 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IB dir=in}
L 4 100 -60 120 -60 {}
T {IB} 95 -66 0 1 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
