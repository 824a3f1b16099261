v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_pseudores_filter.sym  filter pseudo-resistor symbol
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
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
