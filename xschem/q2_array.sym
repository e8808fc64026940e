v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=C dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=E dir=inout sim_pinnumber=3}
B 5 57.5 -2.5 62.5 2.5 {name=GND dir=inout sim_pinnumber=4}
T {C} 5 -55 0 0 0.2 0.2 {}
T {B} -55 -15 0 0 0.2 0.2 {}
T {E} 5 42.5 0 0 0.2 0.2 {}
T {GND} 42.5 -15 0 0 0.2 0.2 {}
T {@symname} -32.5 -20 0 0 0.2 0.2 {}
T {2 x Nx=10} -32.5 0 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
