v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L_d, load spiral: inductor2, 3 turns, w 10 um, d 220 um} -160 -160 0 0 0.4 0.4 {}
N 0 -30 0 -60 {lab=LA}
N -80 -60 0 -60 {lab=LA}
N 0 30 0 60 {lab=LB}
N -80 60 0 60 {lab=LB}
N 30 30 30 60 {lab=GND}
N 30 60 120 60 {lab=GND}
C {iopin.sym} -80 -60 0 1 {name=p1 lab=LA}
C {iopin.sym} -80 60 0 1 {name=p2 lab=LB}
C {iopin.sym} 120 60 0 0 {name=p3 lab=GND}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1
w=10e-6
s=2.1e-6
d=220e-6
nr_r=3
m=1
spiceprefix=X
}
