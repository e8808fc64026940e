v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -5 {}
L 4 0 5 0 40 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=PLUS dir=inout sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=MINUS dir=inout sim_pinnumber=2}
T {PLUS} 5 -37.5 0 0 0.2 0.2 {}
T {MINUS} 5 25 0 0 0.2 0.2 {}
T {@symname} 25 -15 0 0 0.2 0.2 {}
T {1.2 pF} 25 2.5 0 0 0.2 0.2 {}
T {@name} 25 -32.5 0 0 0.2 0.2 {}
