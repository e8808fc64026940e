v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2 array, 2 x npn13G2 Nx=10} -160 -200 0 0 0.4 0.4 {}
N 20 -30 20 -80 {lab=C}
N 20 30 20 80 {lab=E}
N -20 0 -120 0 {lab=B}
N 20 0 60 0 {lab=GND}
N 300 -30 300 -80 {lab=C}
N 300 30 300 80 {lab=E}
N 260 0 220 0 {lab=B}
N 300 0 340 0 {lab=GND}
N 20 -80 300 -80 {lab=C}
N 300 -80 380 -80 {lab=C}
N 20 80 300 80 {lab=E}
N 300 80 380 80 {lab=E}
C {iopin.sym} 380 -80 0 0 {name=p1 lab=C}
C {ipin.sym} -120 0 0 0 {name=p2 lab=B}
C {iopin.sym} 380 80 0 0 {name=p3 lab=E}
C {iopin.sym} -120 160 0 1 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 0 0 1 {name=l3 sig_type=std_logic lab=GND}
