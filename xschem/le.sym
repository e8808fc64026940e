v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -22.5 {}
L 4 0 22.5 0 40 {}
L 4 30 30 30 40 {}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=LA dir=inout sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=LB dir=inout sim_pinnumber=2}
B 5 27.5 37.5 32.5 42.5 {name=GND dir=inout sim_pinnumber=3}
T {LA} 5 -37.5 0 0 0.2 0.2 {}
T {LB} 5 25 0 0 0.2 0.2 {}
T {GND} 35 25 0 0 0.2 0.2 {}
T {@symname} 15 -15 0 0 0.2 0.2 {}
T {@name} 15 -32.5 0 0 0.2 0.2 {}
