v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 80 -40 60 -40 {}
L 4 -80 0 -60 0 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in sim_pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=GND dir=inout sim_pinnumber=3}
B 5 77.5 -2.5 82.5 2.5 {name=VSW dir=out sim_pinnumber=4}
B 5 77.5 17.5 82.5 22.5 {name=VB1 dir=out sim_pinnumber=5}
B 5 77.5 37.5 82.5 42.5 {name=VB2 dir=out sim_pinnumber=6}
T {VCC} 55 -46 0 1 0.2 0.2 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
T {GND} 55 -26 0 1 0.2 0.2 {}
T {VSW} 55 -6 0 1 0.2 0.2 {}
T {VB1} 55 14 0 1 0.2 0.2 {}
T {VB2} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
