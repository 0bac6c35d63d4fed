v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {fill=false}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vcco dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=tap_a dir=out}
B 5 77.5 57.5 82.5 62.5 {name=tap_b dir=out}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {vcco} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {tap_a} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {tap_b} 55 54 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
