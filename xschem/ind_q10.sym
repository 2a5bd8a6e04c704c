v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l"
template="name=X1 l=1n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {@name} 10 -20 0 0 0.2 0.2 {}
T {@l} 10 0 0 0 0.2 0.2 {}
