v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_switch.sym  transmission gate symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
L 4 -80 0 -60 0 {}
T {A} -56 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
L 4 80 0 60 0 {}
T {B} 56 -6 0 1 0.2 0.2 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=EN dir=in}
L 4 -40 -40 -40 -20 {}
T {EN} -38 -18 0 0 0.2 0.2 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
L 4 -20 -40 -20 -20 {}
T {VDD} -18 -18 0 0 0.2 0.2 {}
B 5 -42.5 37.5 -37.5 42.5 {name=VSS dir=inout}
L 4 -40 40 -40 20 {}
T {VSS} -38 6 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
