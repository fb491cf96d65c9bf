v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VREF dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -20 -60 0 0 0.2 0.2 {}
T {VDD} -55 -27 0 0 0.15 0.15 {}
T {VREF} 25 -7 0 0 0.15 0.15 {}
T {VSS} -55 13 0 0 0.15 0.15 {}
