v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -50 0 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 30 0 50 {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -15 -15 15 -15 {}
L 4 -15 -8 15 -8 {}
L 4 0 -30 0 -15 {}
L 4 0 -8 0 10 {}
L 4 -40 0 -10 10 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=phase dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=code dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=gnd dir=inout}
T {@symname} 45 -25 0 0 0.15 0.15 {}
T {@name} 45 5 0 0 0.2 0.2 {}
T {phase} 5 -45 0 0 0.1 0.1 {}
T {code} -58 -12 0 0 0.1 0.1 {}
